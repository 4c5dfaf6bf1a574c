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
            with open(path) as stream:
                text = stream.read().replace(",configured", f",{column}")
            with open(path, "w") as stream:
                stream.write(text)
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

    def test_model_ports(self):
        os.makedirs(os.path.join(self.d, "model"))
        header = "module lna_rnm (\n  input  real rf_in,\n  output real rf_out,\n  input  real vdd,\n  input  real ibias{}\n);\n"
        for extra in (",\n  input  logic gs,\n  input  logic en", "", ",\n  input  logic gs", ",\n  input  logic en,\n  input  logic gs"):
            with open(os.path.join(self.d, "model", "lna_rnm.sv"), "w") as stream:
                stream.write("// model\n" + header.format(extra) + "endmodule\n")
            git_commit(self.d, "model/lna_rnm.sv")
            commit = datasheet.git(self.d, "rev-parse", "HEAD").strip()
            if extra == ",\n  input  logic gs,\n  input  logic en":
                self.assertEqual(datasheet.model_ports(self.d, commit), ["rf_in", "rf_out", "vdd", "ibias", "gs", "en"])
            else:
                with self.assertRaises(DataError):
                    datasheet.model_ports(self.d, commit)

    def test_top_ports(self):
        with self.assertRaises(DataError):
            datasheet.top_ports(self.d, self.commit)
        with open(os.path.join(self.d, "ip", "lna.sp"), "w") as stream:
            stream.write(".subckt lna RFIN RFOUT VDD VSS IBIAS GS EN\n" + self.text + ".ends lna\n")
        git_commit(self.d, "ip/lna.sp")
        commit = datasheet.git(self.d, "rev-parse", "HEAD").strip()
        self.assertEqual(datasheet.top_ports(self.d, commit), ["RFIN", "RFOUT", "VDD", "VSS", "IBIAS", "GS", "EN"])

    def test_changed_inputs(self):
        class Recorded:
            def __init__(self, inputs):
                self.report = {"inputs": inputs}

        same = hashlib.sha256(self.text.encode()).hexdigest()
        runs = [Recorded({"benches/../ip/lna.sp": same, "build/gds/lna_core.gds": "0" * 64})]
        self.assertEqual(datasheet.changed_inputs(self.d, self.commit, runs), [])
        runs = [Recorded({"ip/lna.sp": "0" * 64, "ip/lna_cg.sp": same})]
        self.assertEqual(datasheet.changed_inputs(self.d, self.commit, runs), ["ip/lna.sp", "ip/lna_cg.sp"])


# ----------------------------------------------------------------------------- a whole sheet
ROOT = os.path.join(HERE, "..")
DIAGRAM = "RFIN ─ M1 ─ M2 ─ M3 ─ RFOUT\nVDD VSS\nIBIAS GS EN ─ bias and gain step\n"
MODE_POST = {  # bench: {figure: value at tt}; each corner adds its index times the step
    "modes_sp": None,
    "noise_lg": {"nf_max_db": 11.2},
    "p1db_lg": {"ip1db_dbm": -6.4},
    "wake": {"lg_power_mw": 17.6, "wake_dev_pct": 0.31, "wake_tone_err_db": 0.07},
    "pd": {"pd_current_ua": 0.0128, "pd_current_open_ua": -0.0284, "en_pulldown_ua": 2.319},
    "gs_settle": {"settle_to_lg_ns": 21.5, "settle_to_hg_ns": 33.0},
}


def git_commit(root, *paths):
    environment = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@localhost",
                       GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@localhost")
    for command in (["add", *paths], ["commit", "-q", "-m", "files"]):
        subprocess.run(["git", "-C", root, *command], check=True, env=environment)


def write_columns(path, scale, columns):
    with open(path, "w") as stream:
        stream.write(" ".join([scale, *columns]) + "\n")
        rows = zip(*columns.values())
        for x, row in zip(SWEEP, rows):
            stream.write(" ".join(f"{v:.12e}" for v in (x, *row)) + "\n")


SWEEP = [0.05e9 + i * 0.05e9 for i in range(400)]


def synthetic_project(d, diagram=DIAGRAM):
    """A project with the repository's block files and configurations, and a sign-off run of
    every bench the sheet reads, with rows made from the same data; returns (root, run)."""
    root, run = os.path.join(d, "project"), os.path.join(d, "project", "build", "signoff")
    for folder in ("ip", "signoff", "layout", "doc", "model"):
        os.makedirs(os.path.join(root, folder))
    shutil.copy(os.path.join(ROOT, "model", "lna_rnm.sv"), os.path.join(root, "model", "lna_rnm.sv"))
    for name in os.listdir(os.path.join(ROOT, "ip")):
        shutil.copy(os.path.join(ROOT, "ip", name), os.path.join(root, "ip", name))
    for name in ("lna.toml", "lna.limits.toml", "lna_schematic.toml", "lna_core.toml", "pending"):
        shutil.copy(os.path.join(ROOT, "signoff", name), os.path.join(root, "signoff", name))
    with open(os.path.join(root, "README.md"), "w") as stream:
        stream.write(f"# lna\n\n```\n{diagram}```\n")
    for name in ("layout/lna_core.py", "doc/lna_core.png"):
        with open(os.path.join(root, name), "w") as stream:
            stream.write("drawing\n")
    subprocess.run(["git", "init", "-q", root], check=True)
    git_commit(root, ".")
    os.makedirs(os.path.join(root, "build", "lef"))
    shutil.copy(os.path.join(CASES, "datasheet_small.lef"), os.path.join(root, "build", "lef", "lna_core.lef"))

    config = datasheet.read_toml(os.path.join(root, "signoff", "lna.toml"))
    locked = datasheet.read_toml(os.path.join(root, config["include"]))["spec"]
    for name, column in (("lna", "configured"), ("lna_schematic", "schematic"), ("lna_core", "layout")):
        specs = ([] if name == "lna_core" else locked) + list(datasheet.own_rows(root, name).values())
        figures = bench_data(os.path.join(run, name, "spec"), name)
        rows, items, notes = [], [], []
        for spec in specs:
            bench, _, figure = spec["figure"].partition(".")
            for corner in spec.get("corners", datasheet.CORNERS):
                value = figures.get((bench, corner), {}).get(figure, 1.0 + len(rows) * 0.01)
                places = [f" sample {n}" for n in range(1, spec["samples"] + 1)] if "samples" in spec else [""]
                rows += [f"{spec['name']},{corner}{p},{value:.6g},{spec.get('unit', '')},{column}" for p in places]
            if spec.get("stretch"):
                notes.append(f"stretch row {spec['name']}, met: 1 dB at tt")
            else:
                items.append({"name": spec["name"], "status": "pass"})
        with open(os.path.join(run, name, "spec", "values.csv"), "w") as stream:
            stream.write("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
        report = {"verdict": "PASS", "inputs": {}, "figures": {"lna_core.area_um2": 268800.0, "lna_core.wiring_fF": 2500.0},
                  "checks": {"spec": {"items": items, "notes": notes},
                             "drc": {"items": [{"name": "lna_core", "status": "pass", "text": "0 errors"}]},
                             "lvs": {"items": [{"name": "lna_core", "status": "pass", "text": "match"}]}}}
        with open(os.path.join(run, name, "report.json"), "w") as stream:
            json.dump(report, stream)
    return root, run


def bench_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    os.makedirs(folder, exist_ok=True)
    return folder


def post(folder, figures, name="post.log"):
    with open(os.path.join(folder, name), "a") as stream:
        stream.write("".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))


def bench_data(spec, name):
    """Data files and logs of every bench the sheet reads, {(bench, corner): {figure: value}}."""
    out = {}
    for n, corner in enumerate(datasheet.CORNERS):
        gain = 4.0 + 0.25 * n
        folder = bench_folder(spec, "sp", corner)
        write(os.path.join(folder, "sp.txt"), [[f, 0.0, f, 0.1, f, gain * (1 + f / 1e11), f, 0.0, f, 0.01, f, 0.0,
                                                f, -0.3, f, 0.0] for f in SWEEP])
        _, figures = datasheet.sp_curves(folder)
        figures |= {f"{stage}_gain_{tag}_db": 1.0 + n for stage in ("cg", "cs", "sf") for tag in ("3g1", "6g", "10g6")}
        names = [f[0] for f in datasheet.FURTHER if f[3] == "sp"]
        names += [key for key in figures if "_gain_" in key and key not in names and corner == "tt"]
        post(folder, {key: figures[key] for key in names})
        out[("sp", corner)] = figures

        folder = bench_folder(spec, "noise", corner)
        vn = math.sqrt(K_T0_50 * (1 + 0.1 * n))
        write(os.path.join(folder, "noise.txt"), [[f, vn * (1 + f / 2e10)] for f in SWEEP])
        _, figures = datasheet.noise_curve(folder)
        post(folder, {"nf_6g_db": figures["nf_6g_db"]})
        out[("noise", corner)] = figures

        folder = bench_folder(spec, "psr", corner)
        write(os.path.join(folder, "psr.txt"), [[f, 0.05 + 0.01 * n + f / 1e12] for f in [1e6] + SWEEP[:212]])
        out[("psr", corner)] = datasheet.psr_curve(folder)[1]

        folder = bench_folder(spec, "p1db", corner)
        t = [x * 2e-12 for x in range(0, 1501)]
        with open(os.path.join(folder, "p1db.txt"), "w") as stream:
            for pin, drop in zip((-30, -25, -20, -15, -10), (0, 0, 0.5, 1.5, 3)):
                amplitude = datasheet.rfmeas.dbm_to_emf(pin) / 2 * 10 ** ((12 - n - drop) / 20)
                write(os.path.join(folder, f"p{pin}.txt"), [[x, amplitude * math.sin(2 * math.pi * 6e9 * x)] for x in t])
                stream.write(f"{pin} p{pin}.txt 0.5e-9\n")
        curve, point = datasheet.compression_curve(folder)
        post(folder, {"gain_small_db": curve["gain"][0]})
        out[("p1db", corner)] = {"ip1db_dbm": point}

        folder = bench_folder(spec, "model", corner)
        figures = {key: 0.5 + 0.1 * n for key in datasheet.MODEL_FIGURES}
        post(folder, figures, "command.log")
        out[("model", corner)] = figures

        folder = bench_folder(spec, "model_modes", corner)
        figures = {key: 2.0 + 0.1 * n for key in datasheet.MODEL_MODE_FIGURES}
        post(folder, figures, "command.log")
        out[("model_modes", corner)] = figures

        folder = bench_folder(spec, "modes_sp", corner)
        columns = {}
        for mode, s21 in (("hg", gain), ("lg", 1.0 + 0.05 * n)):
            s = {"s_1_1": 0.1j, "s_2_1": s21, "s_1_2": 0.01, "s_2_2": -0.3}
            values = {}
            for key, z in s.items():
                values[f"real({key})"] = [complex(z).real * (1 + (f > 8e9) * 0.05 * (mode == "lg"))
                                          if key == "s_2_1" else complex(z).real for f in SWEEP]
                values[f"imag({key})"] = [complex(z).imag] * len(SWEEP)
            write_columns(os.path.join(folder, f"sp_{mode}.txt"), "frequency", values)
            columns[mode] = values
        _, figures = datasheet.modes_curves(folder)
        post(folder, {key: figures[key] for key in ("step_6g_db", "step_flat_db", "lg_s21_6g_db")})
        out[("modes_sp", corner)] = figures

        # power-down: S11 0.95 and S21 rising from 0.001 to 0.004 over the sweep
        folder = bench_folder(spec, "sp_pd", corner)
        write_sp(os.path.join(folder, "sp_pd.txt"), lambda f: 0.001 * (1 + 3 * f / 20e9) * (1 + 0.1 * n), s11=0.95)
        figures = datasheet.rfmeas.bench_sp_pd(folder)
        post(folder, figures)
        out[("sp_pd", corner)] = figures

        for bench, figures in MODE_POST.items():
            if figures is None or bench == "gs_settle" and corner == "ff_cold_low":
                continue
            figures = {key: value + 0.1 * n for key, value in figures.items()}
            if bench == "gs_settle":
                figures["gs_settle_ns"] = max(figures["settle_to_lg_ns"], figures["settle_to_hg_ns"])
            post(bench_folder(spec, bench, corner), figures)
            out[(bench, corner)] = figures

        headroom = {"m1_vds": 0.3, "m1_vdsat": 0.2, "m1_margin_mv": 100 + n, "m4_margin_mv": 90, "feed_margin_mv": 160,
                    "i_m1_ma": 2.96, "i_m2_ma": 4.94, "i_m3_ma": 5.81, "m1_replica_ratio": 0.99}
        post(bench_folder(spec, "headroom", corner), headroom, "run.log")
        out[("headroom", corner)] = headroom
        post(bench_folder(spec, "power", corner), {"i_total_ma": 14.2, "power_mw": 17.0 + n}, "run.log")
        out[("power", corner)] = {"power_mw": 17.0 + n}
    return out


class Sheet(Scratch):
    def gather(self, **given):
        return self.gather_from(*synthetic_project(self.d, **given))

    def test_whole_sheet(self):
        sheet = datasheet.write_sheet(self.gather())
        self.assertIn("## Modes", sheet)
        self.assertLess(sheet.index("## Electrical characteristics"), sheet.index("## Modes"))
        self.assertLess(sheet.index("## Modes"), sheet.index("## Real-number model"))
        self.assertIn("| Settling after GS rises, into low gain | ns | <= 50 | 21.50 | 21.60 | 21.70 | 21.80 | - | met |",
                      sheet)
        self.assertIn("| Power-down supply current beyond the reference, EN low | uA | <= 10 (tt), <= 50 | "
                      "0.013 | 0.113 | 0.213 | 0.313 | 0.413 | met |", sheet)
        self.assertIn("| EN pull-down current at EN = 1 | uA | - | 2.319 | 2.419 | 2.519 | 2.619 | 2.719 | no row |", sheet)
        self.assertIn("At EN = 1 it sinks 2.319 uA (tt) to 2.719 uA (ff_cold_low) (extracted, Modes) |", sheet)
        self.assertIn("| GS | input |", sheet)
        self.assertIn("The gs_settle bench runs at tt, ss_hot, ff_hot and ff_cold only", sheet)
        self.assertIn("![S21 in high and low gain against frequency](datasheet_modes_s21.png)", sheet)
        # the step at tt: 20 log10(4) from a low gain of 1, which is 5 % higher above 8 GHz
        self.assertIn(f"| Gain step at 6 GHz, high minus low gain | dB | 10 to 14 | {20 * math.log10(4):.2f} |", sheet)
        self.assertIn(f"| Gain step, largest departure from its 6 GHz value, 3.1-10.6 GHz | dB | <= 1.5 | "
                      f"{20 * math.log10(1.05):.2f} |", sheet)
        self.assertNotIn("The drawing has changed since", sheet)
        self.assertLess(sheet.index("## Real-number model"), sheet.index("## Views"))
        self.assertIn("| Settling after gs falls | extracted | ns | 2.00 | 2.10 | 2.20 | 2.30 | 2.40 |", sheet)
        self.assertIn("| gs | logic, input | 1 = low gain, as the core's GS |", sheet)
        self.assertIn("| VDD | power | inout | TopMetal1 | 20, 22 to 36, 30 |", sheet)
        self.assertIn("CLASS BLOCK of 40 by 30 um", sheet)
        # power-down: S11 of 0.95 is -0.45 dB; the highest S21, 0.001 * 2.59 * 1.4 at ff_cold_low, is -48.8 dB
        self.assertIn("(S11 is -0.45 to -0.45 dB", sheet)
        self.assertIn(f"The isolation is {-20 * math.log10(0.001 * (1 + 3 * 10.6 / 20) * 1.4):.1f} dB or more", sheet)
        self.assertIn("| S21, lowest 3.1-10.6 GHz (dB) | difference | +0.00 |", sheet)

    def test_plotted_step_not_the_row(self):
        # a low-gain sweep 10 % higher at ff_hot than the one that gave the bench's rows
        root, run = synthetic_project(self.d)
        path = os.path.join(run, "lna", "spec", "modes_sp", "ff_hot", "sp_lg.txt")
        write_sp(path, lambda f: 1.1 * (1.1 if f <= 8e9 else 1.155))
        with self.assertRaises(DataError):
            self.gather_from(root, run)

    def gather_from(self, root, run):
        args = type("Args", (), {"run": run, "root": root, "commit": None, "no_model": False})()
        facts = datasheet.DESIGN_FACTS
        try:
            datasheet.DESIGN_FACTS = []
            return datasheet.gather(args)
        finally:
            datasheet.DESIGN_FACTS = facts

    def test_diagram_without_the_mode_pins(self):
        with self.assertRaises(DataError):
            self.gather(diagram="RFIN ─ M1 ─ RFOUT\nVDD VSS IBIAS\n")

    def test_mode_row_mismatch(self):
        # a post.log figure that is not its row's value must stop the sheet, either way round
        root, run = synthetic_project(self.d)
        x = datasheet.Run(run, "lna")
        specs = list(datasheet.own_rows(root, "lna").values())
        datasheet.mode_figures(x, specs)
        log = os.path.join(run, "lna", "spec", "wake", "ff_hot", "post.log")
        with open(log) as stream:
            text = stream.read()
        for wrong in ("wake_dev_pct = 0.62\n", "wake_dev_pct = -0.51\n"):
            with open(log, "w") as stream:
                stream.write(text.replace("wake_dev_pct = 0.51\n", wrong))
            with self.assertRaises(DataError):
                datasheet.mode_figures(x, specs)

    def test_picture_older_than_the_drawing(self):
        root, run = synthetic_project(self.d)
        with open(os.path.join(root, "layout", "lna_core.py"), "w") as stream:
            stream.write("drawing with the mode pins\n")
        git_commit(root, "layout/lna_core.py")
        drawn = datasheet.git(root, "rev-parse", "--short=7", "HEAD").strip()
        context = self.gather_from(root, run)
        self.assertEqual(context["redrawn"], [drawn])
        self.assertIn(f"The drawing has changed since, in {drawn}, so the picture is older", datasheet.write_sheet(context))

    def test_settle_not_the_larger(self):
        # gs_settle_ns must be the larger of the two edges' figures
        root, run = synthetic_project(self.d)
        log = os.path.join(run, "lna", "spec", "gs_settle", "ss_hot", "post.log")
        with open(log) as stream:
            text = stream.read()
        with open(log, "w") as stream:
            stream.write(text.replace("settle_to_hg_ns = 33.1\n", "settle_to_hg_ns = 30.1\n"))
        with self.assertRaises(DataError):
            datasheet.mode_figures(datasheet.Run(run, "lna"), list(datasheet.own_rows(root, "lna").values()))

    def test_row_without_its_value(self):
        root, run = synthetic_project(self.d)
        path = os.path.join(run, "lna", "spec", "values.csv")
        with open(path) as stream:
            lines = [line for line in stream if not line.startswith("p1db_lg,ff_hot,")]
        with open(path, "w") as stream:
            stream.writelines(lines)
        with self.assertRaises(DataError):
            datasheet.mode_figures(datasheet.Run(run, "lna"), list(datasheet.own_rows(root, "lna").values()))

    def test_log_garbled_or_missing(self):
        root, run = synthetic_project(self.d)
        x, specs = datasheet.Run(run, "lna"), list(datasheet.own_rows(root, "lna").values())
        log = os.path.join(run, "lna", "spec", "pd", "ff_cold", "post.log")
        with open(log) as stream:
            text = stream.read()
        with open(log, "w") as stream:
            stream.write(text.replace("en_pulldown_ua = 2.619", "en_pulldown_ua = 2.619uA"))
        with self.assertRaises(DataError):
            datasheet.mode_figures(x, specs)
        os.remove(log)
        with self.assertRaises(DataError):
            datasheet.mode_figures(x, specs)


def write_sp(path, s21, s11=0.1j):
    """A modes_sp sweep with S11 0.1j, S12 0.01, S22 -0.3 and S21 given as a function of f."""
    columns = {}
    for key, z in (("s_1_1", s11), ("s_2_1", None), ("s_1_2", 0.01), ("s_2_2", -0.3)):
        values = [complex(s21(f) if z is None else z) for f in SWEEP]
        columns[f"real({key})"] = [v.real for v in values]
        columns[f"imag({key})"] = [v.imag for v in values]
    write_columns(path, "frequency", columns)


class Modes(Scratch):
    def test_curves(self):
        # |S21| 4 in high gain; 1 in low gain up to 8 GHz, 0.5 above: a step of 12.04 dB at 6 GHz
        # that grows by 6.02 dB above 8 GHz, and a low-gain S21 of 0 dB at 6 GHz
        write_sp(os.path.join(self.d, "sp_hg.txt"), lambda f: 4.0)
        write_sp(os.path.join(self.d, "sp_lg.txt"), lambda f: -1.0 if f <= 8e9 else -0.5)
        curves, figures = datasheet.modes_curves(self.d)
        self.assertAlmostEqual(figures["step_6g_db"], 20 * math.log10(4), places=6)
        self.assertAlmostEqual(figures["step_flat_db"], 20 * math.log10(2), places=6)
        self.assertAlmostEqual(figures["lg_s21_6g_db"], 0.0, places=9)
        self.assertAlmostEqual(curves["hg"][10], 20 * math.log10(4), places=6)
        self.assertAlmostEqual(curves["lg"][SWEEP.index(9e9)], -20 * math.log10(2), places=6)
        self.assertEqual(curves["f"][0], 0.05e9)

    def test_curves_missing(self):
        write_sp(os.path.join(self.d, "sp_hg.txt"), lambda f: 4.0)
        with self.assertRaises(MeasureError):
            datasheet.modes_curves(self.d)

    def test_curves_garbled(self):
        write_sp(os.path.join(self.d, "sp_hg.txt"), lambda f: 4.0)
        write_sp(os.path.join(self.d, "sp_lg.txt"), lambda f: 1.0)
        path = os.path.join(self.d, "sp_lg.txt")
        with open(path) as stream:
            lines = stream.readlines()
        lines[5] = lines[5].replace("e+00", "e+0O", 1)
        with open(path, "w") as stream:
            stream.writelines(lines)
        with self.assertRaises(MeasureError):
            datasheet.modes_curves(self.d)

    def test_curves_without_header(self):
        # the files are written with wr_vecnames; a file without its header line must stop
        write(os.path.join(self.d, "sp_hg.txt"), [[f] + [0.5] * 8 for f in SWEEP])
        write_sp(os.path.join(self.d, "sp_lg.txt"), lambda f: 1.0)
        with self.assertRaises(MeasureError):
            datasheet.modes_curves(self.d)

    def test_bench_corners(self):
        specs = [{"name": "gs_settle", "figure": "gs_settle.gs_settle_ns", "corners": ["ff_cold", "tt"]},
                 {"name": "pd_current_tt", "figure": "pd.pd_current_ua", "corners": ["tt"]},
                 {"name": "pd_current", "figure": "pd.pd_current_ua"}]
        self.assertEqual(datasheet.bench_corners(specs, "gs_settle"), ["tt", "ff_cold"])
        self.assertEqual(datasheet.bench_corners(specs, "pd"), datasheet.CORNERS)
        self.assertEqual(datasheet.bench_corners(specs[:2], "pd"), ["tt"])
        self.assertEqual(datasheet.bench_corners(specs, "wake"), datasheet.CORNERS)

    def test_spread_both_orders(self):
        values = {"tt": 2.3, "ss_hot": 1.4, "ff_hot": None, "ff_cold": 3.7, "ff_cold_low": 3.1}
        self.assertEqual(datasheet.spread(values), (1.4, "ss_hot", 3.7, "ff_cold"))
        self.assertEqual(datasheet.spread(dict(reversed(list(values.items())))), (1.4, "ss_hot", 3.7, "ff_cold"))
        with self.assertRaises(DataError):
            datasheet.spread({"tt": None})

    def test_diagram(self):
        ports = ["RFIN", "RFOUT", "VDD", "VSS", "IBIAS", "GS", "EN"]
        datasheet.check_diagram(DIAGRAM, ports)
        # VDDEN and GSB hold the letters but are not the pins
        with self.assertRaises(DataError):
            datasheet.check_diagram("RFIN RFOUT VDD VSS IBIAS VDDEN GSB", ports)

    def test_limit_and_status(self):
        specs = {"pd_current_tt": {"name": "pd_current_tt", "figure": "pd.pd_current_ua", "max": 10, "corners": ["tt"]},
                 "pd_current": {"name": "pd_current", "figure": "pd.pd_current_ua", "max": 50},
                 "gs_settle": {"name": "gs_settle", "figure": "gs_settle.gs_settle_ns", "max": 50,
                               "corners": ["tt", "ss_hot", "ff_hot", "ff_cold"]}}
        self.assertEqual(datasheet.mode_limit(["pd_current_tt", "pd_current"], specs, datasheet.CORNERS),
                         "<= 10 (tt), <= 50")
        self.assertEqual(datasheet.mode_limit(["gs_settle"], specs, ["tt", "ss_hot", "ff_hot", "ff_cold"]), "<= 50")
        self.assertEqual(datasheet.mode_limit([], specs, datasheet.CORNERS), "-")

        class Ran:
            def status(self, row):
                return {"pd_current_tt": "met", "pd_current": "missed, pending"}[row]

        self.assertEqual(datasheet.mode_status(Ran(), ["pd_current_tt", "pd_current"]),
                         "met (pd_current_tt), missed, pending (pd_current)")
        self.assertEqual(datasheet.mode_status(Ran(), ["pd_current_tt"]), "met")
        self.assertEqual(datasheet.mode_status(Ran(), []), "no row")

    def test_number(self):
        self.assertEqual(datasheet.number(0.0128062, "uA"), "0.013")
        self.assertEqual(datasheet.number(-0.028416, "uA"), "-0.028")
        self.assertEqual(datasheet.number(1.93, "", "k_lg"), "1.9")
        self.assertEqual(datasheet.number(0.9871, "", "delta_lg"), "0.987")


class LefPins(Scratch):
    def test_known_pins(self):
        size, pins = datasheet.read_lef_pins(os.path.join(CASES, "datasheet_small.lef"))
        self.assertEqual(size, (40.0, 30.0))
        self.assertEqual(pins, [("A", "INPUT", "SIGNAL", "Metal3", (0.0, 10.0, 4.0, 14.0)),
                                ("VDD", "INOUT", "POWER", "TopMetal1", (20.0, 22.0, 36.0, 30.0))])

    def test_missing_file(self):
        with self.assertRaises(DataError):
            datasheet.read_lef_pins(os.path.join(self.d, "none.lef"))

    def test_pin_without_use(self):
        with open(os.path.join(CASES, "datasheet_small.lef")) as stream:
            text = stream.read().replace("    USE POWER ;\n", "")
        path = os.path.join(self.d, "garbled.lef")
        with open(path, "w") as stream:
            stream.write(text)
        with self.assertRaises(DataError):
            datasheet.read_lef_pins(path)

    def test_garbled_rect(self):
        with open(os.path.join(CASES, "datasheet_small.lef")) as stream:
            text = stream.read().replace("RECT 0.000 10.000", "RECT 0.000 1O.000")
        path = os.path.join(self.d, "garbled.lef")
        with open(path, "w") as stream:
            stream.write(text)
        with self.assertRaises(DataError):
            datasheet.read_lef_pins(path)
