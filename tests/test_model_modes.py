"""Known-answer tests of the model's modes, their fits, their times and their bench."""
import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rfmeas  # noqa: E402
import rnmfit  # noqa: E402
from rfmeas import MeasureError  # noqa: E402
from rnmfit import FitError  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_modes_bench",
                                               os.path.join(ROOT, "benches", "model_modes.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
model = bench.model

GHZ = 2 * math.pi * 1e9
MODES = os.path.join(CASES, "lna_rnm_modes.params")
ONE_PAIR = os.path.join(CASES, "lna_rnm_one_pair.params")
# high gain at 6 GHz: (4 + j) / 2 + (4 - j) / (2 + 12j); low gain a quarter of it, power-down 1e-3
HG_6G = complex(73 / 37, 6 / 37)
UP, DOWN = 10 ** (0.5 / 20), 10 ** (-0.5 / 20)


def lines_of(path):
    with open(path) as fh:
        return fh.read().splitlines()


def write_lines(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


class Fade(unittest.TestCase):
    def test_in_phase_both_ways(self):
        # down to a quarter: (1 - w) + w / 4 <= 10^(0.5/20) / 4; up from a quarter: the mirror
        self.assertAlmostEqual(bench.fade_fraction(1.0, 0.25), (1 - UP / 4) / 0.75, places=4)
        self.assertAlmostEqual(bench.fade_fraction(0.25, 1.0), (DOWN - 0.25) / 0.75, places=4)

    def test_opposite_phase_and_from_silence(self):
        # |2w - 1| >= 10^(-0.5/20)
        self.assertAlmostEqual(bench.fade_fraction(-2j, 2j), (1 + DOWN) / 2, places=4)
        self.assertAlmostEqual(bench.fade_fraction(0.0, 3.0), DOWN, places=4)

    def test_inside_the_band_and_nothing_new(self):
        self.assertEqual(bench.fade_fraction(1.0, 1.02), 0.0)
        with self.assertRaises(MeasureError):
            bench.fade_fraction(1.0, 0.0)


def tone_record(steps, windows, f0=6e9, dt=2e-12):
    """Times and a 6 GHz tone whose amplitude is steps[i][1] from steps[i][0] on, sampled at dt
    inside the windows and at 1 ns outside them."""
    t = []
    edges = [0.0] + [x for w in windows for x in w] + [windows[-1][1] + 5e-9]
    for i in range(len(edges) - 1):
        inside = i % 2 == 1
        step = dt if inside else 1e-9
        n = max(int(round((edges[i + 1] - edges[i]) / step)), 1)
        t += list(edges[i] + (edges[i + 1] - edges[i]) * np.arange(n) / n)
    t = np.array(t + [edges[-1]])
    amp = np.zeros_like(t)
    for start, a in steps:
        amp[t >= start] = a
    return t, amp * np.sin(2 * math.pi * f0 * t)


class SettleTimes(unittest.TestCase):
    EDGES = {"en": 5e-9, "lg": 100e-9, "hg": 150e-9}
    WINDOWS = [(30e-9, 45e-9), (98e-9, 120e-9), (148e-9, 170e-9)]
    RECORDS = {"en": 9e-9, "lg": 15e-9, "hg": 15e-9}

    def test_steps_inside_windows(self):
        # amplitude 1e-3 (power-down), 3.1623 from 35.5 ns, 1 from 104 ns, 3.1623 from 157 ns; with
        # an EMF of 2 the gain is 20 log10 of the amplitude. A step enters 0.5 dB a fraction of the
        # one-period window after it: the crossfade's fraction.
        high = 10 ** 0.5
        t, v = tone_record([(0, 1e-3), (35.5e-9, high), (104e-9, 1.0), (157e-9, high)], self.WINDOWS)
        got = bench.settle_times(t, v, 2.0, self.WINDOWS, self.EDGES, {"en": 10, "lg": 0, "hg": 10},
                                 self.RECORDS)
        want = {"en": 30.5e-9 + bench.fade_fraction(1e-3, high) / 6e9,
                "lg": 4e-9 + bench.fade_fraction(high, 1.0) / 6e9,
                "hg": 7e-9 + bench.fade_fraction(1.0, high) / 6e9}
        for name in want:
            # a part-period window leaves a ripple of a few hundredths of a period
            self.assertAlmostEqual(got[name] * 1e9, want[name] * 1e9, delta=0.03, msg=name)

    def test_no_window_or_too_short_fails(self):
        t, v = tone_record([(0, 1.0)], self.WINDOWS)
        targets = {"en": 0, "lg": 0, "hg": 0}
        with self.assertRaises(MeasureError):
            bench.settle_times(t, v, 2.0, self.WINDOWS[1:], self.EDGES, targets, self.RECORDS)
        with self.assertRaises(MeasureError):
            bench.settle_times(t, v, 2.0, self.WINDOWS, self.EDGES, targets,
                               {"en": 60e-9, "lg": 15e-9, "hg": 15e-9})

    def test_margin_picks_the_smallest_both_orders(self):
        tr = {"en": 200e-9, "lg": 12e-9, "hg": 14e-9}
        for lg, hg, want in ((12.5e-9, 14.2e-9, ("hg", 0.2e-9)), (12.2e-9, 14.5e-9, ("lg", 0.2e-9)),
                             (11.0e-9, 14.5e-9, ("lg", -1e-9))):
            name, margin = bench.settle_margin(tr, {"en": 201e-9, "lg": lg, "hg": hg})
            self.assertEqual(name, want[0])
            self.assertAlmostEqual(margin, want[1], delta=1e-15)
        with self.assertRaises(MeasureError):
            bench.settle_margin(tr, {"en": 1e-9, "lg": 1e-9})


class Records(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.d)

    def test_edges_and_bursts(self):
        # 0.1 ns a sample: each step lies half a sample past its last low (or high) sample
        t = [i * 0.1e-9 for i in range(2000)]
        en = [1.2 if i > 50 else 0.0 for i in range(2000)]
        gs = [1.2 if 1000 < i <= 1500 else 0.0 for i in range(2000)]
        win = [1.0 if (200 < i <= 220 or 980 < i <= 1200) else 0.0 for i in range(2000)]
        edges = bench.mode_edges(t, en, gs)
        for name, want in (("en", 5.05e-9), ("lg", 100.05e-9), ("hg", 150.05e-9)):
            self.assertAlmostEqual(edges[name], want, delta=1e-12)
        got = bench.bursts(t, win)
        self.assertEqual(len(got), 2)
        self.assertAlmostEqual(got[1][0], 98.05e-9, delta=1e-12)
        self.assertAlmostEqual(got[1][1], 120.05e-9, delta=1e-12)
        self.assertAlmostEqual(bench.longest(got), 98.05e-9, delta=1e-12)
        with self.assertRaises(MeasureError):
            bench.mode_edges(t, en, [0.0] * len(t))
        with self.assertRaises(MeasureError):
            bench.bursts(t, [0.0] * len(t))

    def test_transistor_files_missing_or_garbled(self):
        with self.assertRaises(MeasureError):
            bench.transistor_times(self.d)
        for gs in (0, 1):
            write_lines(self.d, f"ac_{gs}.txt", ["frequency s21_mag", "5.9e9 2", "6.0e9 2", "6.1e9 2"])
        write_lines(self.d, "modes_tran.txt", ["time v(en) v(gs) v(src) v(p2)", "0 0 0 0 0", "1e-9 1 0 0 0"])
        with self.assertRaises(MeasureError):
            bench.transistor_times(self.d)

    def test_band_error_is_the_worst_tone_both_orders(self):
        f = np.linspace(1e9, 20e9, 191)
        s = np.full(len(f), 2.0 + 0j)
        freqs = [3.1e9, 6e9, 10.6e9]
        for a, b, want in ((0.3, -0.5, (10.6e9, 0.5)), (-0.5, 0.3, (3.1e9, 0.5))):
            model_s = [2 * 10 ** (a / 20), 2.0, 2 * 10 ** (b / 20)]
            got = bench.band_error_db(f, s, freqs, model_s)
            self.assertAlmostEqual(got[0], want[0])
            self.assertAlmostEqual(got[1], want[1], places=9)

    def test_band_tones(self):
        freqs = bench.band_freqs()
        self.assertEqual(len(freqs), 76)
        self.assertAlmostEqual(freqs[29], 6e9)
        self.assertAlmostEqual(freqs[-1], 10.6e9)


class Fits(unittest.TestCase):
    def test_fewest_poles_that_meet_the_bound(self):
        f = np.linspace(1e9, 20e9, 191)
        two = ([complex(-0.8, 3.0) * GHZ, complex(-1.5, 9.0) * GHZ],
               [complex(1.2, -0.7) * GHZ, complex(-2.0, 1.5) * GHZ])
        five = ([complex(-0.3, b) * GHZ for b in (2, 5, 8, 12, 16)],
                [complex(0.4, 0.1) * GHZ for _ in range(5)])
        for (poles, residues), want in ((two, 8), (five, 10)):
            h = rnmfit.response(f, 0.2, poles, residues)
            d, fp, fr, err = bench.fit_state(f, h)
            self.assertEqual(rnmfit.pole_count(fp), want)
            self.assertLess(err, model.FIT_BOUND_DB)

    def test_slow_pole_fails(self):
        # a real pole at 100 Mrad/s takes 30000 samples to decay by e^-15, more than the limit
        f = np.linspace(1e9, 20e9, 191)
        h = rnmfit.response(f, 0.2, [complex(-0.8, 3.0) * GHZ, complex(-1e8, 0)],
                            [complex(1.2, -0.7) * GHZ, complex(1e9, 0)])
        with self.assertRaisesRegex(FitError, r"slowest pole 1e\+08"):
            bench.fit_state(f, h)

    def test_bad_sweeps_fail(self):
        f = np.linspace(2e9, 20e9, 181)
        h = rnmfit.response(f, 0.2, [complex(-0.8, 3.0) * GHZ], [complex(1.2, -0.7) * GHZ])
        with self.assertRaises(FitError):
            bench.fit_state(f, h)
        f = np.linspace(1e9, 20e9, 191)
        noisy = np.random.default_rng(3).normal(1, 0.5, len(f)) + 0j
        with self.assertRaises(FitError):
            bench.fit_state(f, noisy)


class ParameterFile(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.d)

    def test_case_reads(self):
        p = rnmfit.read_params(MODES)
        self.assertEqual(p["lg"]["residues"], [complex(6283185307.1795865, 1570796326.7948965)])
        self.assertEqual((p["lg"]["gs_rise_ns"], p["lg"]["gs_fall_ns"], p["pd"]["en_rise_ns"]), (20, 10, 40))
        self.assertEqual(p["pd"]["d"], 0.001)
        self.assertNotIn("lg", rnmfit.read_params(ONE_PAIR))

    def test_round_trip_with_modes(self):
        p = rnmfit.read_params(MODES)
        modes = {m: p[m] for m in ("lg", "pd")}
        path = os.path.join(self.d, "x.params")
        rnmfit.write_params(path, "ff_hot", p["fs_hz"], p["d"], p["poles"], p["residues"], p["nf_db"],
                            p["ip1db_dbm"], ["a note"], "benches/model_modes.py", modes)
        with open(path) as fh:
            self.assertEqual(fh.readline(), "# generated by benches/model_modes.py at corner ff_hot\n")
        q = rnmfit.read_params(path)
        self.assertEqual(q["corner"], "ff_hot")
        for key in ("lg", "pd", "poles", "residues", "d"):
            self.assertEqual(q[key], p[key])

    def test_missing_or_garbled_mode_keys_fail(self):
        base = lines_of(MODES)
        cases = {"lg_d": [x for x in base if not x.startswith("lg_d ")],
                 "gs_fall_ns": [x for x in base if not x.startswith("gs_fall_ns")],
                 "en_rise_ns": [x for x in base if not x.startswith("en_rise_ns")],
                 "lg_p1": [x.replace("lg_p1_re -", "lg_p1_re ") for x in base],
                 "lg_p2_re": base + ["lg_p2_re -1"],
                 "lg_nf_db": [x.replace("lg_nf_db 12", "lg_nf_db -1") for x in base],
                 "gs_rise_ns": [x.replace("gs_rise_ns 20", "gs_rise_ns 20ns") for x in base]}
        for key, lines in cases.items():
            with self.subTest(key), self.assertRaisesRegex(FitError, key):
                rnmfit.read_params(write_lines(self.d, "p.params", lines))

    def test_merge(self):
        hg = write_lines(self.d, "hg.params", ["# generated by benches/model.py at corner tt", "# fit a"]
                         + lines_of(ONE_PAIR)[2:])
        modes_lines = ["# generated by benches/model_modes.py at corner tt"] + [
            x.replace("nf_db 6", "nf_db 5") if x.startswith("nf_db") else x for x in lines_of(MODES)[3:]]
        modes = write_lines(self.d, "modes.params", modes_lines)
        out = os.path.join(self.d, "out.params")
        rnmfit.merge_params(out, hg, modes)
        p = rnmfit.read_params(out)
        self.assertEqual(p["corner"], "tt")
        self.assertEqual(p["nf_db"], 6)
        self.assertEqual(p["pd"]["en_rise_ns"], 40)
        with open(out) as fh:
            head = fh.read()
        self.assertIn("make model-params", head.splitlines()[0])
        self.assertIn("# fit a", head)
        other = write_lines(self.d, "ss.params", [modes_lines[0].replace("tt", "ss_hot")] + modes_lines[1:])
        for bad in (other, hg):
            with self.assertRaises(FitError):
                rnmfit.merge_params(out, hg, bad)
        self.assertEqual(subprocess.run([sys.executable, os.path.join(ROOT, "model", "rnmfit.py"), "merge",
                                         out, hg, other], capture_output=True).returncode, 1)


X_TB = """`timescale 1fs/1fs
module x_tb;
  real rf_in, rf_out, vdd, ibias;
  logic gs, en;
  lna_rnm dut (.rf_in(rf_in), .rf_out(rf_out), .vdd(vdd), .ibias(ibias), .gs(gs), .en(en));
  initial begin
    rf_in = 0.0; vdd = 1.2; ibias = 100e-6; gs = 0; en = 1;
    #50000;
    if ($test$plusargs("gs_x")) gs = 1'bx;
    if ($test$plusargs("gs_z")) gs = 1'bz;
    if ($test$plusargs("en_x")) en = 1'bx;
    if ($test$plusargs("en_z")) en = 1'bz;
    #50000;
    $display("ran on");
    $finish;
  end
endmodule
"""


class Model(unittest.TestCase):
    """model/lna_rnm.sv in Icarus with its modes."""

    @classmethod
    def setUpClass(cls):
        cls.d = tempfile.mkdtemp()
        cls.vvp = model.compile_model(cls.d)
        cls.out = os.path.join(cls.d, "run.txt")
        cls.params = model.load_params(MODES)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d)

    def variant(self, drop=(), **changes):
        """A copy of the modes case without the keys in drop and with changed values: its path."""
        lines = [x for x in lines_of(MODES) if x.split()[:1] not in [[k] for k in drop]]
        for name, value in changes.items():
            lines = [f"{name} {value}" if x.split()[:1] == [name] else x for x in lines]
        return write_lines(self.d, "case.params", lines)

    def test_each_state_at_6g(self):
        hg = model.model_gain(self.vvp, self.params, self.out, 6e9, -60, 0, 1)
        lg = model.model_gain(self.vvp, self.params, self.out, 6e9, -60, 1, 1)
        pd = model.model_gain(self.vvp, self.params, self.out, 6e9, -60, 1, 0)
        self.assertAlmostEqual(20 * math.log10(abs(hg)), 20 * math.log10(abs(HG_6G)), delta=1e-3)
        self.assertAlmostEqual(20 * math.log10(abs(hg / lg)), 20 * math.log10(4), delta=1e-3)
        self.assertAlmostEqual(abs(np.angle(hg / lg)), 0, delta=1e-4)
        self.assertAlmostEqual(20 * math.log10(abs(pd)), -60, delta=1e-3)

    def test_band_tones_on_the_warped_axis(self):
        freqs, s = bench.model_band(self.vvp, self.params, self.out, "lg")
        want = rnmfit.response([6e9 * math.tan(math.pi * f / 2e11) / math.tan(math.pi * 6 / 200) for f in freqs],
                               0.0, self.params["lg"]["poles"], self.params["lg"]["residues"])
        err = np.max(np.abs(20 * np.log10(np.abs(s) / np.abs(want))))
        self.assertLess(err, 1e-3)

    def test_sequence_fades_over_the_keys(self):
        # gs_rise_ns 20 and gs_fall_ns 10 differ, so a swap or a factor of 2 shows
        edges = {"en": 5e-9, "lg": 100e-9, "hg": 150e-9}
        windows = [(1e-9, 98e-9), (98e-9, 148e-9), (148e-9, 180e-9)]
        gains = {s: model.model_gain(self.vvp, self.params, self.out, 6e9, -60, *bench.PINS[s])
                 for s in bench.STATES}
        targets = {"en": 20 * math.log10(abs(gains["hg"])), "lg": 20 * math.log10(abs(gains["lg"])),
                   "hg": 20 * math.log10(abs(gains["hg"]))}
        got, stdout = bench.model_times(self.vvp, self.params, self.out, edges, windows, targets,
                                        {"en": 80e-9, "lg": 40e-9, "hg": 25e-9})
        want = {"en": 40 * bench.fade_fraction(gains["pd"], gains["hg"]),
                "lg": 20 * bench.fade_fraction(gains["hg"], gains["lg"]),
                "hg": 10 * bench.fade_fraction(gains["lg"], gains["hg"])}
        for name in want:
            # the envelope's one-period window lags by up to 1/6 ns
            self.assertGreater(got[name] * 1e9, want[name] - 0.02, name)
            self.assertLess(got[name] * 1e9, want[name] + 0.2, name)
        lines = [x for x in stdout.splitlines() if x.startswith("lna_rnm_tb:")]
        self.assertEqual(len(lines), 4, stdout)
        self.assertIn("gain -60.0", lines[0])
        for line, name in zip(lines[1:], ("en", "lg", "hg")):
            after = float(line.split("after ")[1].split()[0])
            self.assertAlmostEqual(after, want[name], delta=0.6, msg=line)

    def test_gs_edge_during_a_wake_waits_for_it(self):
        # en rises at 5 ns and GS 10 ns later, a quarter into the 40 ns wake: low gain then fades
        # from the mix over the 30 ns left of the wake, longer than gs_rise_ns
        edges = {"en": 5e-9, "lg": 15e-9, "hg": 150e-9}
        windows = [(1e-9, 13e-9), (13e-9, 148e-9), (148e-9, 180e-9)]
        gains = {s: model.model_gain(self.vvp, self.params, self.out, 6e9, -60, *bench.PINS[s])
                 for s in bench.STATES}
        targets = {"lg": 20 * math.log10(abs(gains["lg"])), "hg": 20 * math.log10(abs(gains["hg"]))}
        t, rows, _ = bench.run_sequence(self.vvp, self.params, self.out, edges, 36000)
        # the wake never settles, so only the GS edges are read
        got = bench.settle_times(t, rows[:, 1], 2 * bench.rfmeas.tone_amplitude(
            list(t), list(rows[:, 0]), 6e9, 20e-9, 12), windows[1:], {"lg": 15e-9, "hg": 150e-9},
            targets, {"lg": 100e-9, "hg": 25e-9})
        want = 30 * bench.fade_fraction(0.75 * gains["pd"] + 0.25 * gains["hg"], gains["lg"])
        self.assertGreater(got["lg"] * 1e9, want - 0.02)
        self.assertLess(got["lg"] * 1e9, want + 0.2)

    def test_mode_keys_checked_when_first_selected(self):
        for drop, pins, key in ((("lg_d",), (1, 1), "lg_d"), (("gs_fall_ns",), (1, 1), "gs_fall_ns"),
                                (("en_rise_ns",), (0, 0), "en_rise_ns"),
                                (tuple(k for k in ("pd_d", "pd_sections", "pd_p1_re", "pd_p1_im", "pd_r1_re",
                                                   "pd_r1_im", "en_rise_ns")), (0, 0), "pd_d")):
            path = self.variant(drop)
            with self.subTest(key):
                # high gain runs from the same file
                model.run_model(self.vvp, path, self.out, 100, gs=0, en=1)
                with self.assertRaisesRegex(model.BenchError, key):
                    model.run_model(self.vvp, path, self.out, 100, gs=pins[0], en=pins[1])

    def test_unknown_mode_key_stops_the_model(self):
        lines = lines_of(MODES) + ["lg_p2_re -1"]
        path = write_lines(self.d, "extra.params", lines)
        model.run_model(self.vvp, path, self.out, 100)
        with self.assertRaisesRegex(model.BenchError, "lg_p2_re"):
            model.run_model(self.vvp, path, self.out, 100, gs=1)
        path = write_lines(self.d, "bad.params", lines_of(MODES) + ["lg_gain 3"])
        with self.assertRaisesRegex(model.BenchError, "lg_gain"):
            model.run_model(self.vvp, path, self.out, 100)

    def test_x_or_z_on_a_pin_stops_the_model(self):
        tb = write_lines(self.d, "x_tb.sv", X_TB.splitlines())
        vvp = os.path.join(self.d, "x_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "lna_rnm.sv"), tb],
                       check=True)
        for flag, pin in (("", None), ("gs_x", "gs is x"), ("gs_z", "gs is z"), ("en_x", "en is x"),
                          ("en_z", "en is z")):
            with self.subTest(flag):
                r = subprocess.run(["vvp", "-n", vvp, f"+lna_rnm_params={MODES}"] + ([f"+{flag}"] if flag else []),
                                   capture_output=True, text=True)
                if pin is None:
                    self.assertIn("ran on", r.stdout)
                    self.assertNotIn("FATAL", r.stdout)
                else:
                    self.assertIn("FATAL", r.stdout)
                    self.assertIn(pin, r.stdout)
                    self.assertNotIn("ran on", r.stdout)

    def test_power_down_is_silent_and_low_gain_has_its_noise(self):
        rows = model.run_model(self.vvp, MODES, self.out, 3000, noise=True, gs=0, en=0)
        self.assertTrue(np.all(rows[:, 1] == 0))
        # low gain with S21 = 1: the output is the input noise, (F - 1) k T0 R0 fs / 2 at F = 10^1.2;
        # 2^17 samples hold the variance to 0.4 % (1 sigma)
        path = self.variant(lg_d=1, lg_r1_re=0, lg_r1_im=0)
        rows = model.run_model(self.vvp, path, self.out, 2 ** 17, noise=True, gs=1)
        want = (10 ** 1.2 - 1) * 1.380649e-23 * 290 * 50 * 2e11 / 2
        self.assertAlmostEqual(np.var(rows[:, 1]) / want, 1.0, delta=0.015)

    def test_low_gain_compression(self):
        pins = [-44, -14, -12, -11, -10, -9, -8, -7, -6, -5]
        params = model.load_params(self.variant(lg_ip1db_dbm=-9))
        self.assertAlmostEqual(model.model_p1db(self.vvp, params, self.out, pins, gs=1), -9.0, delta=0.03)
        # high gain keeps its own, far above these drives
        with self.assertRaises(MeasureError):
            model.model_p1db(self.vvp, params, self.out, pins, gs=0)


class Bench(unittest.TestCase):
    def test_bench_without_its_inputs_fails(self):
        d = tempfile.mkdtemp()
        try:
            env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
            script = os.path.join(ROOT, "benches", "model_modes.py")
            for extra in ({}, {"SIGNOFF_DIR": d, "SIGNOFF_CORNER": "tt"},
                          {"SIGNOFF_DIR": d, "SIGNOFF_CORNER": "tt",
                           "SIGNOFF_HEADER": os.path.join(d, "none.spice"), "SIGNOFF_NETLIST": MODES}):
                r = subprocess.run([sys.executable, script], env={**env, **extra}, capture_output=True,
                                   text=True)
                self.assertNotEqual(r.returncode, 0)
                self.assertNotIn("=", r.stdout)
        finally:
            shutil.rmtree(d)

    def test_committed_parameters_hold_the_modes(self):
        p = rnmfit.read_params(os.path.join(ROOT, "model", "lna_rnm_tt.params"))
        self.assertEqual(p["corner"], "tt")
        for mode in ("lg", "pd"):
            self.assertIn(mode, p)
        for key in ("gs_rise_ns", "gs_fall_ns"):
            self.assertGreater(p["lg"][key], 0)
        self.assertGreater(p["pd"]["en_rise_ns"], 0)


if __name__ == "__main__":
    unittest.main()
