"""Known-answer tests of doc/datasheet.py's reading, measuring and picking code."""
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import datasheet  # noqa: E402
from datasheet import DataError  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
K_T0_50 = 4 * 1.380649e-23 * 290.0 * 50.0


def write(path, rows):
    with open(path, "w") as stream:
        for row in rows:
            stream.write(" ".join(f"{v:.12e}" for v in row) + "\n")


class Scratch(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp(prefix="datasheet_test_")

    def tearDown(self):
        shutil.rmtree(self.d)


class Values(unittest.TestCase):
    def setUp(self):
        self.values = datasheet.read_values(os.path.join(CASES, "datasheet_values.csv"))

    def test_corner_row(self):
        found = datasheet.summary(self.values, "s21")
        self.assertEqual((found["min"], found["min_at"]), (9.08, "ss_hot"))
        self.assertEqual((found["max"], found["max_at"]), (12.46, "ff_cold"))
        self.assertEqual(found["typ"], 11.25)
        self.assertFalse(found["samples"])

    def test_both_orders(self):
        # the same values reversed must pick the same extremes
        found = datasheet.summary(list(reversed(self.values)), "s21")
        self.assertEqual((found["min"], found["min_at"], found["max"], found["max_at"]),
                         (9.08, "ss_hot", 12.46, "ff_cold"))

    def test_mismatch_row(self):
        found = datasheet.summary(self.values, "s21_mismatch")
        self.assertEqual((found["min"], found["min_at"]), (8.94, "ss_hot sample 2"))
        self.assertEqual((found["max"], found["max_at"]), (9.23, "ss_hot sample 3"))
        self.assertIsNone(found["typ"])
        self.assertTrue(found["samples"])

    def test_absent_row(self):
        self.assertIsNone(datasheet.summary(self.values, "nf"))

    def test_corner_value(self):
        self.assertEqual(datasheet.corner_value(self.values, "s21", "ff_hot"), 12.03)
        with self.assertRaises(DataError):
            datasheet.corner_value(self.values, "s21_mismatch", "ss_hot")
        with self.assertRaises(DataError):
            datasheet.corner_value(self.values, "nf", "tt")

    def test_garbled(self):
        with self.assertRaises(DataError):
            datasheet.read_values(os.path.join(CASES, "datasheet_garbled_values.csv"))

    def test_missing(self):
        with self.assertRaises(DataError):
            datasheet.read_values(os.path.join(CASES, "no_such_values.csv"))


class Limits(unittest.TestCase):
    def test_wording(self):
        # the specification asks for K above 1 and abs(delta) below 1; other rows include the bound
        self.assertEqual(datasheet.limit_text({"name": "k", "figure": "sp.k_min", "min": 1}), "> 1")
        self.assertEqual(datasheet.limit_text({"name": "delta", "figure": "sp.delta_max", "max": 1}), "< 1")
        self.assertEqual(datasheet.limit_text({"name": "s21", "figure": "sp.s21_min_db", "min": 8}), ">= 8")
        self.assertEqual(datasheet.limit_text({"name": "nf", "figure": "noise.nf_max_db", "max": 6}), "<= 6")
        with self.assertRaises(DataError):
            datasheet.limit_text({"name": "drop", "figure": "headroom.rd1_drop_mv"})

    def test_aims(self):
        self.assertEqual(datasheet.further_cell(-5.1, "s22_max_db"), "*-5.10*")
        self.assertEqual(datasheet.further_cell(-8.2, "s22_max_db"), "-8.20")
        self.assertEqual(datasheet.further_cell(4.63, "s21_ripple_db"), "*4.63*")
        self.assertEqual(datasheet.further_cell(2.5, "s21_ripple_db"), "2.50")
        self.assertEqual(datasheet.further_cell(11.7, "s21_6g_db"), "11.70")


class Texts(Scratch):
    def test_figures(self):
        got = datasheet.read_figures(os.path.join(CASES, "datasheet_model.log"),
                                     ["s21_err_db", "model_s21_6g_db", "i_vdd_avg"])
        self.assertEqual(got["s21_err_db"], 0.42)
        self.assertEqual(got["model_s21_6g_db"], 12.8)
        self.assertAlmostEqual(got["i_vdd_avg"], -1.45806e-2, places=12)

    def test_figure_missing(self):
        with self.assertRaises(DataError):
            datasheet.read_figures(os.path.join(CASES, "datasheet_model.log"), ["model_nf_6g_db"])

    def test_figure_twice(self):
        path = os.path.join(self.d, "command.log")
        with open(path, "w") as stream:
            stream.write("s21_err_db = 0.4\ns21_err_db = 0.5\n")
        with self.assertRaises(DataError):
            datasheet.read_figures(path, ["s21_err_db"])

    def test_figure_garbled(self):
        path = os.path.join(self.d, "command.log")
        with open(path, "w") as stream:
            stream.write("s21_err_db = 0.4dB\n")
        with self.assertRaises(DataError):
            datasheet.read_figures(path, ["s21_err_db"])

    def test_pending(self):
        got = datasheet.read_pending(os.path.join(CASES, "datasheet_pending"))
        self.assertEqual(got, [("lna:spec:p1db", "compression at ff_cold_low"),
                               ("model", "real-number model; not built")])

    def test_pending_garbled(self):
        path = os.path.join(self.d, "pending")
        with open(path, "w") as stream:
            stream.write("lna:spec:p1db compression without a tab\n")
        with self.assertRaises(DataError):
            datasheet.read_pending(path)


class Curves(Scratch):
    def test_sp(self):
        # S11 = 0.1j (-20 dB), S21 = 2 (+6.02 dB), S12 = 0.01, S22 = -0.5 (-6.02 dB): a swapped
        # column or a lost imaginary part moves one of them by far more than the tolerance
        freqs = [0.05e9 + i * 0.05e9 for i in range(400)]
        rows = [[f, 0.0, f, 0.1, f, 2.0, f, 0.0, f, 0.01, f, 0.0, f, -0.5, f, 0.0] for f in freqs]
        write(os.path.join(self.d, "sp.txt"), rows)
        curves, figures = datasheet.sp_curves(self.d)
        self.assertAlmostEqual(curves["s11"][10], -20.0, places=6)
        self.assertAlmostEqual(curves["s21"][10], 20 * math.log10(2), places=6)
        self.assertAlmostEqual(curves["s22"][10], 20 * math.log10(0.5), places=6)
        self.assertAlmostEqual(figures["s21_min_db"], 20 * math.log10(2), places=6)

    def test_sp_short_row(self):
        write(os.path.join(self.d, "sp.txt"), [[1e9] * 15, [2e9] * 15])
        with self.assertRaises(MeasureError):
            datasheet.sp_curves(self.d)

    def test_noise(self):
        # vn^2 = 4 k T0 50 doubles the noise: 3.01 dB; vn = 0 gives 0 dB
        vn = math.sqrt(K_T0_50)
        write(os.path.join(self.d, "noise.txt"), [[3.1e9, vn], [6e9, 0.0], [10.6e9, vn]])
        curves, figures = datasheet.noise_curve(self.d)
        self.assertAlmostEqual(curves["nf"][0], 10 * math.log10(2), places=6)
        self.assertAlmostEqual(curves["nf"][1], 0.0, places=9)
        self.assertAlmostEqual(figures["nf_max_db"], 10 * math.log10(2), places=6)

    def test_psr(self):
        write(os.path.join(self.d, "psr.txt"), [[1e6, 0.01], [1e9, 0.1], [10.6e9, 0.05]])
        curves, figures = datasheet.psr_curve(self.d)
        self.assertAlmostEqual(curves["psr"][1], -20.0, places=6)
        self.assertAlmostEqual(figures["psr_max_db"], -20.0, places=6)

    def test_psr_missing(self):
        with self.assertRaises(MeasureError):
            datasheet.psr_curve(self.d)


class Compression(Scratch):
    def tones(self, gains, pins=(-30, -25, -20, -15, -10)):
        t = [x * 1e-12 for x in range(0, 4001)]
        with open(os.path.join(self.d, "p1db.txt"), "w") as stream:
            for pin, gain in zip(pins, gains):
                # transducer gain G into 50 ohm from a 50 ohm source: Vout = EMF / 2 * 10^(G/20)
                amplitude = datasheet.rfmeas.dbm_to_emf(pin) / 2 * 10 ** (gain / 20)
                write(os.path.join(self.d, f"p{pin}.txt"), [[x, amplitude * math.sin(2 * math.pi * 6e9 * x)] for x in t])
                stream.write(f"{pin} p{pin}.txt 2e-9\n")

    def test_known_curve(self):
        self.tones([10, 10, 9.5, 8.5, 7])
        curve, point = datasheet.compression_curve(self.d)
        for got, want in zip(curve["gain"], [10, 10, 9.5, 8.5, 7]):
            self.assertAlmostEqual(got, want, delta=0.02)
        self.assertAlmostEqual(curve["pout"][2], -20 + 9.5, delta=0.02)
        self.assertAlmostEqual(point, -17.5, delta=0.05)

    def test_earlier_drop(self):
        # a gain that dips and recovers: the first 1 dB drop counts, between -25 and -20 dBm
        self.tones([10, 9.5, 8.5, 9.5, 10])
        _, point = datasheet.compression_curve(self.d)
        self.assertAlmostEqual(point, -22.5, delta=0.05)

    def test_missing_drive(self):
        with open(os.path.join(self.d, "p1db.txt"), "w") as stream:
            stream.write("-30 p-30.txt 2e-9\n")
        with self.assertRaises(MeasureError):
            datasheet.compression_curve(self.d)

    def test_garbled_listing(self):
        with open(os.path.join(self.d, "p1db.txt"), "w") as stream:
            stream.write("-30 p-30.txt\n")
        with self.assertRaises(DataError):
            datasheet.compression_curve(self.d)

    def test_missing_listing(self):
        with self.assertRaises(DataError):
            datasheet.compression_curve(self.d)


class Agreement(unittest.TestCase):
    def test_agree(self):
        datasheet.agree(9.08413, 9.0841, "S21")
        with self.assertRaises(DataError):
            datasheet.agree(-9.08, 9.08, "S21")
        with self.assertRaises(DataError):
            datasheet.agree(18.16, 9.08, "S21")


class Runs(Scratch):
    def run_folder(self, column="configured", items=None, notes=()):
        folder = os.path.join(self.d, "lna")
        os.makedirs(os.path.join(folder, "spec"))
        shutil.copy(os.path.join(CASES, "datasheet_values.csv"), os.path.join(folder, "spec", "values.csv"))
        if column != "configured":
            path = os.path.join(folder, "spec", "values.csv")
            text = open(path).read().replace(",configured", f",{column}")
            open(path, "w").write(text)
        report = {"verdict": "OPEN", "inputs": {}, "figures": {},
                  "checks": {"spec": {"items": items or [], "notes": list(notes)}}}
        with open(os.path.join(folder, "report.json"), "w") as stream:
            json.dump(report, stream)
        return folder

    def test_status(self):
        self.run_folder(items=[{"name": "s21", "status": "pass"},
                               {"name": "p1db", "status": "fail", "pending": "compression"},
                               {"name": "s11", "status": "fail"}],
                        notes=["stretch row nf_6g_stretch, met: 3.5 dB (at most 4.5) at tt"])
        run = datasheet.Run(self.d, "lna")
        self.assertEqual(run.status("s21"), "met")
        self.assertEqual(run.status("p1db"), "missed, pending")
        self.assertEqual(run.status("s11"), "missed")
        self.assertEqual(run.status("nf_6g_stretch"), "met (stretch)")
        with self.assertRaises(DataError):
            run.status("k")

    def test_wrong_netlist(self):
        # a schematic run in the extracted run's place must stop the sheet
        self.run_folder(column="schematic")
        with self.assertRaises(DataError):
            datasheet.Run(self.d, "lna")

    def test_missing_report(self):
        with self.assertRaises(DataError):
            datasheet.Run(self.d, "lna")

    def test_missing_bench_folder(self):
        self.run_folder()
        with self.assertRaises(DataError):
            datasheet.Run(self.d, "lna").data("sp", "tt")


class Commit(Scratch):
    def setUp(self):
        super().setUp()
        os.makedirs(os.path.join(self.d, "ip"))
        self.text = ("* lna\nxl1 IN_A SRC1 ind_q10 l=0.43n\nxls SRC1 LS_B ind_q10 l=5.8n\n"
                     "xld1 D1T D1 ind_q10 l=5.3n\nxld2 D2T D2 ind_q10 l=2.1n\n")
        with open(os.path.join(self.d, "ip", "lna.sp"), "w") as stream:
            stream.write(self.text)
        environment = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@localhost",
                           GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@localhost")
        for command in (["init", "-q"], ["add", "ip/lna.sp"], ["commit", "-q", "-m", "top"]):
            subprocess.run(["git", "-C", self.d, *command], check=True, env=environment)
        self.commit = datasheet.git(self.d, "rev-parse", "HEAD").strip()

    def test_coils(self):
        self.assertEqual(datasheet.coil_values(self.d, self.commit),
                         {"L1": 0.43, "L_s": 5.8, "L_D1": 5.3, "L_D2": 2.1})

    def test_coil_missing(self):
        with self.assertRaises(DataError):
            datasheet.coil_values(self.d, "0" * 40)

    def test_design_text(self):
        facts = datasheet.DESIGN_FACTS
        try:
            datasheet.DESIGN_FACTS = [("ip/lna.sp", r"xl\w* \S+ \S+ ind_q10 l=\S+", 4)]
            datasheet.check_design_text(self.d, self.commit)
            datasheet.DESIGN_FACTS = [("ip/lna.sp", r"xl\w* \S+ \S+ ind_q10 l=\S+", 3)]
            with self.assertRaises(DataError):
                datasheet.check_design_text(self.d, self.commit)
        finally:
            datasheet.DESIGN_FACTS = facts

    def test_changed_inputs(self):
        class Recorded:
            def __init__(self, inputs):
                self.report = {"inputs": inputs}

        same = hashlib.sha256(self.text.encode()).hexdigest()
        runs = [Recorded({"benches/../ip/lna.sp": same, "build/gds/lna_core.gds": "0" * 64})]
        self.assertEqual(datasheet.changed_inputs(self.d, self.commit, runs), [])
        runs = [Recorded({"ip/lna.sp": "0" * 64, "ip/lna_cg.sp": same})]
        self.assertEqual(datasheet.changed_inputs(self.d, self.commit, runs), ["ip/lna.sp", "ip/lna_cg.sp"])
