"""Known-answer tests of the mode measurements in benches/rfmeas.py."""
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
F0 = 6e9


def write_columns(path, scale, columns):
    """A wrdata file as the decks write it: a header, then one row a point."""
    names = list(columns)
    with open(path, "w") as fh:
        fh.write(" ".join([scale] + names) + "\n")
        for i, x in enumerate(columns[names[0]][0]):
            fh.write(" ".join(f"{v:.12e}" for v in [x] + [columns[n][1][i] for n in names]) + "\n")


def table(t, **waves):
    """Columns sampled from functions of time, keyed by the deck's names (v_en is v(en))."""
    names = {k: (f"v({k[2:]})" if k.startswith("v_") else k) for k in waves}
    return {names[k]: (t, [f(x) for x in t]) for k, f in waves.items()}


def grid(*spans):
    """Times from (start, stop, step) spans, sorted and without repeats."""
    points = set()
    for start, stop, step in spans:
        n = int(round((stop - start) / step))
        points.update(round(start + i * step, 16) for i in range(n + 1))
    return sorted(points)


def tone(t, amplitude, t_on, f0=F0):
    return amplitude(t) * math.sin(2 * math.pi * f0 * (t - t_on)) if t >= t_on else 0.0


class Scratch(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp(prefix="modes_test_")

    def tearDown(self):
        shutil.rmtree(self.d)

    def path(self, name):
        return os.path.join(self.d, name)


# ----------------------------------------------------------------------------- gain step
class GainStep(unittest.TestCase):
    def sweep(self):
        return [3.0e9 + i * 0.05e9 for i in range(160)]

    def test_known_step_and_flatness(self):
        # low gain 12 dB below high gain, plus 0.8 dB at 10.6 GHz falling linearly to 0 at 6 GHz
        f = self.sweep()
        hg = [12.0 + 0.1 * i for i in range(len(f))]
        lg = [h - 12.0 - (0.8 * (x - 6e9) / 4.6e9 if x > 6e9 else 0) for h, x in zip(hg, f)]
        out = rfmeas.gain_step(f, hg, lg)
        self.assertAlmostEqual(out["step_6g_db"], 12.0, places=6)
        self.assertAlmostEqual(out["step_flat_db"], 0.8, places=6)
        self.assertAlmostEqual(out["step_flat_f_ghz"], 10.6, places=3)

    def test_swapped_modes_give_a_negative_step(self):
        f = self.sweep()
        out = rfmeas.gain_step(f, [0.0] * len(f), [12.0] * len(f))
        self.assertAlmostEqual(out["step_6g_db"], -12.0, places=9)

    def test_worst_both_orders(self):
        # the step is 0.5 dB larger at 3.1 GHz in one case and at 10.6 GHz in the other
        f = self.sweep()
        up = [12 + (0.5 if abs(x - 10.6e9) < 1 else 0) for x in f]
        down = [12 + (0.7 if abs(x - 3.1e9) < 1 else 0) for x in f]
        zero = [0.0] * len(f)
        a, b = rfmeas.gain_step(f, up, zero), rfmeas.gain_step(f, down, zero)
        self.assertAlmostEqual(a["step_flat_db"], 0.5, places=6)
        self.assertAlmostEqual(a["step_flat_f_ghz"], 10.6, places=3)
        self.assertAlmostEqual(b["step_flat_db"], 0.7, places=6)
        self.assertAlmostEqual(b["step_flat_f_ghz"], 3.1, places=3)

    def test_unequal_sweeps_fail(self):
        f = self.sweep()
        with self.assertRaises(MeasureError):
            rfmeas.gain_step(f, [0.0] * len(f), [0.0] * (len(f) - 1))

    def test_band_not_covered_fails(self):
        f = [4e9 + i * 0.1e9 for i in range(50)]
        with self.assertRaises(MeasureError):
            rfmeas.gain_step(f, [12.0] * 50, [0.0] * 50)


class ModesSp(Scratch):
    def write_sp(self, name, s21):
        f = [0.05e9 + i * 0.05e9 for i in range(400)]
        cols = {}
        for label, values in (("s_1_1", [0.2] * 400), ("s_2_1", [s21] * 400),
                              ("s_1_2", [0.001] * 400), ("s_2_2", [0.3j] * 400)):
            cols[f"real({label})"] = (f, [complex(v).real for v in values])
            cols[f"imag({label})"] = (f, [complex(v).imag for v in values])
        write_columns(self.path(name), "frequency", cols)

    def test_end_to_end(self):
        # |S21| 4 (12.04 dB) in high gain and 1 (0 dB) in low gain
        self.write_sp("sp_hg.txt", 4.0)
        self.write_sp("sp_lg.txt", -1.0)
        out = rfmeas.bench_modes_sp(self.d)
        self.assertAlmostEqual(out["step_6g_db"], 20 * math.log10(4), places=6)
        self.assertAlmostEqual(out["step_flat_db"], 0.0, places=6)
        self.assertAlmostEqual(out["lg_s21_6g_db"], 0.0, places=6)
        self.assertAlmostEqual(out["lg_s11_max_db"], 20 * math.log10(0.2), places=6)
        self.assertAlmostEqual(out["lg_s22_max_db"], 20 * math.log10(0.3), places=6)

    def test_missing_low_gain_fails(self):
        self.write_sp("sp_hg.txt", 4.0)
        with self.assertRaises(MeasureError):
            rfmeas.bench_modes_sp(self.d)

    def test_reordered_columns_fail(self):
        self.write_sp("sp_hg.txt", 4.0)
        self.write_sp("sp_lg.txt", 1.0)
        with open(self.path("sp_lg.txt")) as fh:
            lines = fh.readlines()
        lines[0] = lines[0].replace("real(s_2_1)", "tmp").replace("real(s_1_1)", "real(s_2_1)")
        lines[0] = lines[0].replace("tmp", "real(s_1_1)")
        with open(self.path("sp_lg.txt"), "w") as fh:
            fh.writelines(lines)
        with self.assertRaises(MeasureError):
            rfmeas.bench_modes_sp(self.d)


# ----------------------------------------------------------------------------- waveforms
class Waveforms(Scratch):
    def test_window_mean_of_a_ramp(self):
        t = [i * 1e-9 for i in range(101)]
        v = [2.0 * x / 1e-7 for x in t]
        # mean of 2 t / 100 ns over 20.5-60.5 ns: the value at 40.5 ns, 0.81
        self.assertAlmostEqual(rfmeas.window_mean(t, v, 20.5e-9, 60.5e-9), 0.81, places=9)

    def test_window_outside_run_fails(self):
        t = [i * 1e-9 for i in range(101)]
        with self.assertRaises(MeasureError):
            rfmeas.window_mean(t, [0.0] * 101, 50e-9, 101e-9)
        with self.assertRaises(MeasureError):
            rfmeas.window_mean(t, [0.0] * 101, 50e-9, 50e-9)

    def test_abs_max_sees_either_sign(self):
        t = [i * 1e-9 for i in range(11)]
        v = [0, 0.01, -0.03, 0.02, 0, 0, 0, 0.5, 0, 0, 0]
        self.assertAlmostEqual(rfmeas.window_abs_max(t, v, 0, 5e-9), 0.03, places=12)
        self.assertAlmostEqual(rfmeas.window_abs_max(t, [-x for x in v], 0, 5e-9), 0.03, places=12)

    def test_crossings(self):
        t = [0, 1e-9, 2e-9, 3e-9, 4e-9]
        v = [0, 1.2, 1.2, 0, 0]
        self.assertAlmostEqual(rfmeas.crossing(t, v, 0.6, True), 0.5e-9, places=18)
        self.assertAlmostEqual(rfmeas.crossing(t, v, 0.6, False), 2.5e-9, places=18)
        with self.assertRaises(MeasureError):
            rfmeas.crossing(t, v, 0.6, True, 1e-9)

    def test_duplicate_times_are_dropped(self):
        with open(self.path("a.txt"), "w") as fh:
            fh.write("time x\n0 1\n1e-9 2\n2e-9 3\n2e-9 3\n2e-9 3\n")
        cols = rfmeas.read_columns(self.path("a.txt"), ["x"])
        self.assertEqual(cols["time"], [0, 1e-9, 2e-9])

    def test_garbled_files_fail(self):
        for text in ("time x\n0 1\n2e-9 2\n1e-9 3\n",     # time runs back
                     "time x\n0 1\n1e-9 two\n",           # not a number
                     "time y\n0 1\n1e-9 2\n",             # wrong column
                     "time x\n0 1\n1e-9 nan\n",           # nan
                     "0 1\n1e-9 2\n"):                    # no header
            with open(self.path("a.txt"), "w") as fh:
                fh.write(text)
            with self.assertRaises(MeasureError, msg=text):
                rfmeas.read_columns(self.path("a.txt"), ["x"])


class Deviations(unittest.TestCase):
    def test_known_deviations(self):
        self.assertAlmostEqual(rfmeas.deviation_pct(3.03e-3, 3.0e-3), 1.0, places=9)
        self.assertAlmostEqual(rfmeas.deviation_pct(2.97e-3, 3.0e-3), -1.0, places=9)

    def test_zero_reference_fails(self):
        with self.assertRaises(MeasureError):
            rfmeas.deviation_pct(1e-3, 0.0)

    def test_largest_abs_both_orders(self):
        parts = {"m1": 0.5, "m2": -1.5, "m3": 1.0}
        self.assertEqual(rfmeas.largest_abs(parts), ("m2", -1.5))
        self.assertEqual(rfmeas.largest_abs(dict(reversed(list(parts.items())))), ("m2", -1.5))
        with self.assertRaises(MeasureError):
            rfmeas.largest_abs({})

    def test_pd_current(self):
        self.assertAlmostEqual(rfmeas.pd_current_ua(110e-6), 10.0, places=9)
        self.assertAlmostEqual(rfmeas.pd_current_ua(95e-6), -5.0, places=9)


# ----------------------------------------------------------------------------- envelope and settling
def stepped_tone(t_edge, before, after, overshoot, tau):
    """Amplitude before the edge, then after * (1 + overshoot e^-(t - t_edge)/tau)."""
    def amplitude(t):
        if t < t_edge:
            return before
        return after * (1 + overshoot * math.exp(-(t - t_edge) / tau))
    return amplitude


class Envelope(unittest.TestCase):
    def test_amplitude_with_offset(self):
        t = [i * 2e-12 for i in range(5001)]
        v = [0.3 + 0.05 * math.sin(2 * math.pi * F0 * x + 1.0) for x in t]
        times, amps = rfmeas.envelope(t, v, F0, 0.1e-9, 9.9e-9)
        self.assertTrue(all(abs(a - 0.05) < 2e-4 for a in amps))
        self.assertAlmostEqual(times[0], 0.1e-9 + 63 / (64 * F0), places=15)

    def test_short_window_fails(self):
        t = [i * 2e-12 for i in range(5001)]
        with self.assertRaises(MeasureError):
            rfmeas.envelope(t, [0.0] * 5001, F0, 1e-9, 1.1e-9)
        with self.assertRaises(MeasureError):
            rfmeas.envelope(t, [0.0] * 5001, F0, 5e-9, 11e-9)


class Settle(unittest.TestCase):
    def settle_ns(self, before, after, overshoot, tau, tol=0.5):
        t_edge = 10e-9
        t = grid((0, 90e-9, 2e-12))
        amplitude = stepped_tone(t_edge, before, after, overshoot, tau)
        v = [amplitude(x) * math.sin(2 * math.pi * F0 * x) for x in t]
        times, amps = rfmeas.envelope(t, v, F0, 1e-9, 90e-9)
        db = [20 * math.log10(a) for a in amps]
        return 1e9 * rfmeas.settle_time(times, db, 20 * math.log10(after), tol, t_edge, 55e-9)

    def test_step_down_with_tail(self):
        # 12 dB down, arriving 6 dB high and decaying with 10 ns:
        # 20 log10(1 + e^-x/10ns) = 0.5 dB at x = 10 ns ln(1 / (10^0.025 - 1)) = 28.26 ns
        self.assertAlmostEqual(self.settle_ns(0.4, 0.1, 1.0, 10e-9), 28.26, delta=0.3)

    def test_step_up_from_below(self):
        # 12 dB up, arriving 50 % low, tail of 5 ns: 20 log10(1 - 0.5 e^-x/5ns) = -0.5 dB at 11.0 ns
        expected = 5.0 * math.log(0.5 / (1 - 10 ** (-0.5 / 20)))
        self.assertAlmostEqual(self.settle_ns(0.1, 0.4, -0.5, 5e-9), expected, delta=0.3)

    def test_clean_step_settles_at_once(self):
        # no tail: within the band once the one-period window has passed the edge
        got = self.settle_ns(0.4, 0.1, 0.0, 10e-9)
        self.assertLess(got, 1e9 / F0 + 0.01)

    def test_no_step_is_zero(self):
        self.assertEqual(self.settle_ns(0.1, 0.1, 0.0, 10e-9), 0.0)

    def test_never_settled_fails(self):
        # a 200 ns tail is still 4.5 dB high at the end of the record
        with self.assertRaises(MeasureError):
            self.settle_ns(0.4, 0.1, 1.0, 200e-9)

    def test_short_record_fails(self):
        times = [i * 1e-9 for i in range(50)]
        with self.assertRaises(MeasureError):
            rfmeas.settle_time(times, [0.0] * 50, 0.0, 0.5, 10e-9, 55e-9)


# ----------------------------------------------------------------------------- bench files
def edge(t, t0, width):
    """0 before t0, rising linearly to 1 over width."""
    return min(1.0, max(0.0, (t - t0) / width))


def pd_waves(i_on, i_off, t_off=1e-6, pulldown=2e-6, vib_on=0.67, vib_off=0.9):
    """One run of the pd deck: supply current, EN source current, IBIAS, VDD and the command,
    which rises with the supply and falls over 100 ps from t_off."""
    up = lambda t: edge(t, 5e-9, 20e-9)
    on = lambda t: t < t_off
    return dict(
        isup=lambda t: i_on * up(t) if on(t) else i_off,
        ien=lambda t: pulldown * up(t) if on(t) else 0.0,
        v_ibias=lambda t: vib_on * up(t) if on(t) else vib_off,
        v_vdd=lambda t: 1.2 * up(t),
        cmd=lambda t: 1.2 * up(t) * (1 - edge(t, t_off, 100e-12)))


PD_GRID = ((0, 7.1e-6, 10e-9), (0.999e-6, 1.001e-6, 10e-12))


class Pd(Scratch):
    def write_runs(self, off_gs0, off_gs1, off_open):
        t = grid(*PD_GRID)
        for run, off in (("gs0", off_gs0), ("gs1", off_gs1), ("open", off_open)):
            write_columns(self.path(f"pd_{run}.txt"), "time", table(t, **pd_waves(14e-3, off)))

    def test_known_currents(self):
        self.write_runs(110e-6, 150e-6, 104e-6)
        out = rfmeas.bench_pd(self.d)
        self.assertAlmostEqual(out["pd_current_gs0_ua"], 10.0, places=6)
        self.assertAlmostEqual(out["pd_current_gs1_ua"], 50.0, places=6)
        self.assertAlmostEqual(out["pd_current_open_ua"], 4.0, places=6)
        self.assertAlmostEqual(out["pd_current_ua"], 50.0, places=6)
        self.assertAlmostEqual(out["en_pulldown_ua"], 2.0, places=6)
        self.assertAlmostEqual(out["v_ibias_on_v"], 0.67, places=6)
        self.assertAlmostEqual(out["v_ibias_pd_v"], 0.9, places=6)
        self.assertAlmostEqual(out["ibias_room_pd_v"], 0.3, places=6)

    def test_larger_run_either_order(self):
        self.write_runs(150e-6, 110e-6, 104e-6)
        self.assertAlmostEqual(rfmeas.bench_pd(self.d)["pd_current_ua"], 50.0, places=6)

    def test_read_5_to_6_us_after_entry(self):
        # 1 mA decaying with 2 us from EN's fall: the mean over 5-6 us after the command's
        # midpoint (50 ps after t_off) is 10 + 1000 * 2 (e^-2.500025 - e^-3.000025) = 74.57 uA
        t = grid(*PD_GRID)
        waves = pd_waves(14e-3, 0)
        waves["isup"] = lambda x: 14e-3 if x < 1e-6 else 110e-6 + 1e-3 * math.exp(-(x - 1e-6) / 2e-6)
        for run in ("gs0", "gs1", "open"):
            write_columns(self.path(f"pd_{run}.txt"), "time", table(t, **waves))
        expected = 10 + 2e3 * (math.exp(-5.00005 / 2) - math.exp(-6.00005 / 2))
        self.assertAlmostEqual(rfmeas.bench_pd(self.d)["pd_current_ua"], expected, delta=0.05)

    def test_missing_run_fails(self):
        self.write_runs(110e-6, 150e-6, 104e-6)
        os.remove(self.path("pd_open.txt"))
        with self.assertRaises(MeasureError):
            rfmeas.bench_pd(self.d)

    def test_short_run_fails(self):
        t = grid((0, 6.5e-6, 10e-9), PD_GRID[1])
        for run in ("gs0", "gs1", "open"):
            write_columns(self.path(f"pd_{run}.txt"), "time", table(t, **pd_waves(14e-3, 110e-6)))
        with self.assertRaises(MeasureError):
            rfmeas.bench_pd(self.d)

    def test_en_never_falls_fails(self):
        t = grid(*PD_GRID)
        waves = pd_waves(14e-3, 110e-6, t_off=1.0)
        for run in ("gs0", "gs1", "open"):
            write_columns(self.path(f"pd_{run}.txt"), "time", table(t, **waves))
        with self.assertRaises(MeasureError):
            rfmeas.bench_pd(self.d)


class PdNodes(Scratch):
    def write_runs(self, peaks, nets=("npg", "vg1", "g3")):
        t = grid(*PD_GRID)
        cmd = pd_waves(0, 0)["cmd"]
        for run, peak in enumerate(peaks):
            waves = {"cmd": cmd}
            for n, net in enumerate(nets):
                # large before the window, then a bump of peak[n] inside 6-7 us
                waves[net] = (lambda p: lambda x: 0.7 if x < 2e-6 else (p if abs(x - 6.5e-6) < 5e-9 else 0.001))(peak[n])
            write_columns(self.path(f"pd_nodes_{run}.txt"), "time", table(t, **waves))

    def test_worst_net_and_run(self):
        self.write_runs([(0.002, -0.030, 0.001), (0.004, 0.010, 0.0), (0.001, 0.0, 0.020)])
        out = rfmeas.bench_pd_nodes(self.d)
        self.assertAlmostEqual(out["npg_mv"], 4.0, places=6)
        self.assertAlmostEqual(out["vg1_mv"], 30.0, places=6)
        self.assertAlmostEqual(out["g3_mv"], 20.0, places=6)
        self.assertAlmostEqual(out["pd_nodes_mv"], 30.0, places=6)

    def test_worst_other_order(self):
        self.write_runs([(0.001, 0.0, 0.020), (0.004, 0.010, 0.0), (0.002, -0.030, 0.001)])
        self.assertAlmostEqual(rfmeas.bench_pd_nodes(self.d)["pd_nodes_mv"], 30.0, places=6)

    def test_runs_with_other_nets_fail(self):
        self.write_runs([(0.002, 0.03, 0.001)] * 3)
        t = grid(*PD_GRID)
        write_columns(self.path("pd_nodes_2.txt"), "time",
                      table(t, cmd=pd_waves(0, 0)["cmd"], npg=lambda x: 0.0))
        with self.assertRaises(MeasureError):
            rfmeas.bench_pd_nodes(self.d)

    def test_no_net_fails(self):
        t = grid(*PD_GRID)
        for run in range(3):
            write_columns(self.path(f"pd_nodes_{run}.txt"), "time", table(t, cmd=pd_waves(0, 0)["cmd"]))
        with self.assertRaises(MeasureError):
            rfmeas.bench_pd_nodes(self.d)


def write_ac(path, gain_db):
    f = [5.9e9, 6.0e9, 6.1e9]
    write_columns(path, "frequency", {"s21_mag": (f, [10 ** (gain_db / 20)] * 3)})


class Wake(Scratch):
    def settled(self, gs, m1, m2, m3, steered=0.0):
        # a leg that steers part of M1's current to VDDF takes it past L_D1, not past R_F1
        t = grid((0, 5e-6, 10e-9))
        write_columns(self.path(f"settled_{gs}.txt"), "time", table(
            t, isup=lambda x: 0.014, v_vdd=lambda x: 1.2, ild1=lambda x: m1 - steered,
            ild2=lambda x: m2, irf1=lambda x: m1 + m2, irf2=lambda x: m3))

    def wake(self, gs, m1, m2, m3, gain_db, steered=0.0):
        t_off, t_on, t_tone = 1e-6, 6e-6, 7.001e-6
        t = grid((0, 7e-6, 10e-9), (t_off - 1e-9, t_off + 1e-9, 10e-12),
                 (t_on - 1e-9, t_on + 1e-9, 10e-12), (t_tone - 1e-9, t_tone + 3.1e-9, 2e-12))
        en = lambda x: 1.2 * (edge(x, 5e-9, 20e-9) - edge(x, t_off, 100e-12) + edge(x, t_on, 100e-12))
        emf = 0.02
        out = emf / 2 * 10 ** (gain_db / 20)
        write_columns(self.path(f"wake_{gs}.txt"), "time", table(
            t, v_en=en, v_gs=lambda x: (1.2 * gs if x > t_on else 1.2 * (1 - gs)),
            v_src=lambda x: tone(x, lambda _: emf, t_tone), v_p2=lambda x: tone(x, lambda _: out, t_tone),
            ild1=lambda x: m1 - steered, ild2=lambda x: m2, irf1=lambda x: m1 + m2,
            irf2=lambda x: m3))

    def test_known_deviations_and_tone(self):
        write_ac(self.path("ac_0.txt"), 12.0)
        write_ac(self.path("ac_1.txt"), 0.0)
        # low gain steers 1 mA of M1 past L_D1, so L_D1 reads 2 mA where M1 carries 3;
        # M1 is 1 % low on waking, M3 3 % high
        self.settled(0, 3.0e-3, 5.0e-3, 5.8e-3)
        self.settled(1, 3.0e-3, 5.0e-3, 5.8e-3, steered=1e-3)
        self.wake(0, 3.0e-3, 4.9e-3, 5.8e-3, 12.2)
        self.wake(1, 2.97e-3, 5.0e-3, 5.974e-3, -0.3, steered=0.8e-3)
        out = rfmeas.bench_wake(self.d)
        self.assertAlmostEqual(out["wake_lg_m1_pct"], -1.0, places=4)
        self.assertAlmostEqual(out["wake_lg_m3_pct"], 3.0, places=4)
        self.assertAlmostEqual(out["wake_hg_m2_pct"], -2.0, places=4)
        self.assertAlmostEqual(out["wake_dev_pct"], 3.0, places=4)
        self.assertAlmostEqual(out["lg_i_m1_ma"], 3.0, places=6)
        self.assertAlmostEqual(out["wake_tone_hg_err_db"], 0.2, delta=0.01)
        self.assertAlmostEqual(out["wake_tone_lg_err_db"], -0.3, delta=0.01)
        self.assertAlmostEqual(out["wake_tone_err_db"], 0.3, delta=0.01)
        self.assertAlmostEqual(out["lg_power_mw"], 16.8, places=6)

    def test_worst_other_order(self):
        write_ac(self.path("ac_0.txt"), 12.0)
        write_ac(self.path("ac_1.txt"), 0.0)
        self.settled(0, 3.0e-3, 5.0e-3, 5.8e-3)
        self.settled(1, 3.0e-3, 5.0e-3, 5.8e-3)
        self.wake(0, 3.0e-3, 5.15e-3, 5.8e-3, 12.4)
        self.wake(1, 3.03e-3, 5.0e-3, 5.8e-3, 0.1)
        out = rfmeas.bench_wake(self.d)
        self.assertAlmostEqual(out["wake_dev_pct"], 3.0, places=4)
        self.assertAlmostEqual(out["wake_tone_err_db"], 0.4, delta=0.01)

    def test_missing_reference_fails(self):
        write_ac(self.path("ac_0.txt"), 12.0)
        write_ac(self.path("ac_1.txt"), 0.0)
        self.settled(0, 3.0e-3, 5.0e-3, 5.8e-3)
        self.wake(0, 3.0e-3, 5.0e-3, 5.8e-3, 12.0)
        self.wake(1, 3.0e-3, 5.0e-3, 5.8e-3, 0.0)
        with self.assertRaises(MeasureError):
            rfmeas.bench_wake(self.d)


class GsSettle(Scratch):
    def write(self, tau_lg, tau_hg, gain_hg=12.0, gain_lg=0.0):
        write_ac(self.path("ac_0.txt"), gain_hg)
        write_ac(self.path("ac_1.txt"), gain_lg)
        t_lg, t_hg, lead, span = 1e-6, 1.5e-6, 3e-9, 60e-9
        t = grid((0, 1.558e-6, 10e-9), (t_lg - lead - 10e-12, t_lg - lead + span + 10e-12, 1e-12),
                 (t_hg - lead - 10e-12, t_hg - lead + span + 10e-12, 1e-12))
        emf = 0.02
        hg, lg = emf / 2 * 10 ** (gain_hg / 20), emf / 2 * 10 ** (gain_lg / 20)
        # arriving at the new level with the old one's excess, then decaying
        to_lg = stepped_tone(t_lg, hg, lg, hg / lg - 1, tau_lg)
        to_hg = stepped_tone(t_hg, lg, hg, lg / hg - 1, tau_hg)
        bursts = ((t_lg - lead, t_lg - lead + span, to_lg), (t_hg - lead, t_hg - lead + span, to_hg))

        def burst(x, out):
            for a, b, amplitude in bursts:
                if a <= x <= b:
                    return tone(x, amplitude if out else (lambda _: emf), a)
            return 0.0
        write_columns(self.path("gs_settle.txt"), "time", table(
            t, v_gs=lambda x: 1.2 if t_lg < x < t_hg else 0.0,
            v_win=lambda x: sum(edge(x, a, 1e-12) - edge(x, b, 1e-12) for a, b, _ in bursts),
            v_src=lambda x: burst(x, False), v_p2=lambda x: burst(x, True)))

    def expected_ns(self, overshoot, tau):
        return 1e9 * tau * math.log(abs(overshoot) / abs(10 ** (math.copysign(0.5, overshoot) / 20) - 1))

    def test_known_settle_times(self):
        # 12 dB step: down, arriving 4x high (tau 5 ns); up, arriving 4x low (tau 8 ns)
        self.write(5e-9, 8e-9)
        out = rfmeas.bench_gs_settle(self.d)
        lg = self.expected_ns(10 ** 0.6 - 1, 5e-9)
        hg = self.expected_ns(10 ** -0.6 - 1, 8e-9)
        self.assertAlmostEqual(out["settle_to_lg_ns"], lg, delta=0.3)
        self.assertAlmostEqual(out["settle_to_hg_ns"], hg, delta=0.3)
        self.assertAlmostEqual(out["gs_settle_ns"], max(lg, hg), delta=0.3)
        self.assertAlmostEqual(out["before_to_lg_err_db"], 0.0, delta=0.01)

    def test_larger_either_order(self):
        self.write(8e-9, 5e-9)
        out = rfmeas.bench_gs_settle(self.d)
        self.assertAlmostEqual(out["gs_settle_ns"], self.expected_ns(10 ** 0.6 - 1, 8e-9), delta=0.3)

    def test_reference_from_the_new_mode(self):
        # an ac reference 1 dB off in low gain leaves the envelope outside the band: no figure
        self.write(5e-9, 8e-9, gain_lg=0.0)
        write_ac(self.path("ac_1.txt"), 1.0)
        with self.assertRaises(MeasureError):
            rfmeas.bench_gs_settle(self.d)

    def test_missing_reference_fails(self):
        self.write(5e-9, 8e-9)
        os.remove(self.path("ac_0.txt"))
        with self.assertRaises(MeasureError):
            rfmeas.bench_gs_settle(self.d)


class Startup(Scratch):
    def write(self, slow, fast, t_en=130e-6, t_end=135.2e-6):
        names = ("ild1", "ild2", "irf2")
        t = grid((0, t_end, 100e-9), (t_en - 1e-9, t_en + 1e-9, 50e-12))
        write_columns(self.path("startup_slow.txt"), "time", table(
            t, v_en=lambda x: 1.2 if x > t_en else 0.0,
            **{n: (lambda v: lambda x: v if x > t_en else 0.0)(v) for n, v in zip(names, slow)}))
        t = grid((0, 5e-6, 10e-9))
        write_columns(self.path("startup_fast.txt"), "time", table(
            t, v_en=lambda x: 1.2, **{n: (lambda v: lambda x: v)(v) for n, v in zip(names, fast)}))

    def test_known_deviation(self):
        self.write((3.06e-3, 5.0e-3, 5.8e-3), (3.0e-3, 5.05e-3, 5.8e-3))
        out = rfmeas.bench_startup(self.d)
        self.assertAlmostEqual(out["startup_m1_pct"], 2.0, places=6)
        self.assertAlmostEqual(out["startup_m2_pct"], 100 * (5.0 / 5.05 - 1), places=6)
        self.assertAlmostEqual(out["startup_dev_pct"], 2.0, places=6)
        self.assertAlmostEqual(out["i_m1_ma"], 3.06, places=6)
        self.assertAlmostEqual(out["i_m3_ma"], 5.8, places=6)

    def test_en_never_rises_fails(self):
        self.write((3e-3, 5e-3, 5.8e-3), (3e-3, 5e-3, 5.8e-3), t_en=200e-6)
        with self.assertRaises(MeasureError):
            rfmeas.bench_startup(self.d)

    def test_read_window_past_the_run_fails(self):
        self.write((3e-3, 5e-3, 5.8e-3), (3e-3, 5e-3, 5.8e-3), t_end=134e-6)
        with self.assertRaises(MeasureError):
            rfmeas.bench_startup(self.d)


if __name__ == "__main__":
    unittest.main()
