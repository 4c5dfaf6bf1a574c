"""Known-answer tests of sweeps/run.py."""
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sweeps"))
import run  # noqa: E402
from run import SweepError  # noqa: E402

CASES = os.path.join(HERE, "cases")
GAIN_TWO = os.path.join(CASES, "sweeps_gain_two.params")
FS = 200e9


def noise(n, seed=7):
    return np.random.default_rng(seed).standard_normal(n)


def delayed(x, k, scale=1.0):
    """scale x[n - k], zero where that falls outside the record (k < 0 advances)."""
    y = np.zeros_like(x)
    if k >= 0:
        y[k:] = x[:len(x) - k]
    else:
        y[:k] = x[-k:]
    return scale * y


class Pulse(unittest.TestCase):
    def test_sigma_of_500_mhz(self):
        # sqrt(ln 10) / (pi 500 MHz) = 0.96612 ns
        self.assertAlmostEqual(run.gaussian_sigma(500e6) * 1e9, 0.96612, delta=1e-4)

    def test_spectrum_is_500_mhz_wide_at_minus_10_db(self):
        x = run.uwb_pulse(FS, 4e9, 500e6, 1e-3)
        n = 2 ** 20
        power = np.abs(np.fft.rfft(x, n)) ** 2
        f = np.fft.rfftfreq(n, 1 / FS)
        self.assertAlmostEqual(f[np.argmax(power)], 4e9, delta=2e6)
        above = f[power >= power.max() / 10]
        self.assertAlmostEqual(above[-1] - above[0], 500e6, delta=5e6)

    def test_bad_widths_fail(self):
        for call in (lambda: run.gaussian_sigma(0), lambda: run.uwb_pulse(FS, 120e9, 500e6, 1e-3)):
            with self.assertRaises(SweepError):
                call()


class Correlation(unittest.TestCase):
    def test_delayed_copy(self):
        x = noise(2000)
        value, lag = run.correlation_peak(x, delayed(x, 7, 0.5), FS)
        self.assertAlmostEqual(value, 1.0, delta=0.01)
        self.assertAlmostEqual(lag, 7 / FS, delta=1e-15)

    def test_inverted_copy_keeps_its_sign(self):
        x = noise(2000)
        value, lag = run.correlation_peak(x, delayed(x, 7, -2.0), FS)
        self.assertAlmostEqual(value, -1.0, delta=0.01)
        self.assertAlmostEqual(lag, 7 / FS, delta=1e-15)

    def test_earlier_output_gives_a_negative_lag(self):
        x = noise(2000)
        _, lag = run.correlation_peak(x, delayed(x, -5), FS)
        self.assertAlmostEqual(lag, -5 / FS, delta=1e-15)

    def test_half_the_energy_uncorrelated(self):
        # y = x + z with z orthogonal to x and as large: the peak is 1 / sqrt(2) at lag 0
        x = noise(4096, 1)
        z = noise(4096, 2)
        z -= x * np.dot(x, z) / np.dot(x, x)
        z *= math.sqrt(np.dot(x, x) / np.dot(z, z))
        value, lag = run.correlation_peak(x, x + z, FS)
        self.assertAlmostEqual(value, 1 / math.sqrt(2), delta=1e-9)
        self.assertEqual(lag, 0.0)

    def test_larger_echo_wins_both_orders(self):
        x = noise(3000)
        _, lag = run.correlation_peak(x, delayed(x, 3, 0.3) + delayed(x, 20, 0.8), FS)
        self.assertAlmostEqual(lag, 20 / FS, delta=1e-15)
        _, lag = run.correlation_peak(x, delayed(x, 3, 0.8) + delayed(x, 20, 0.3), FS)
        self.assertAlmostEqual(lag, 3 / FS, delta=1e-15)

    def test_bad_inputs_fail(self):
        x = noise(100)
        bad = x.copy()
        bad[50] = math.nan
        for call in (lambda: run.correlation_peak(x, x[:99], FS),
                     lambda: run.correlation_peak([], [], FS),
                     lambda: run.correlation_peak(x, bad, FS),
                     lambda: run.correlation_peak(x, ["a"] * 100, FS),
                     lambda: run.correlation_peak(x, np.zeros(100), FS),
                     lambda: run.correlation_peak(x, x, 0)):
            with self.assertRaises(SweepError):
                call()


class GroupDelay(unittest.TestCase):
    F = np.linspace(0.05e9, 20e9, 800)

    def test_pure_delay(self):
        f, tau = run.group_delay(self.F, np.exp(-2j * math.pi * self.F * 73e-12))
        self.assertTrue(np.allclose(tau, 73e-12, rtol=1e-9, atol=0))
        self.assertGreaterEqual(f[0], 3.1e9)
        self.assertLessEqual(f[-1], 10.6e9)

    def test_falling_delay_of_a_pole(self):
        # 1 / (1 + j f / fc): tau = (1 / 2 pi fc) / (1 + (f / fc)^2), falling over the band
        fc = 5e9
        f, tau = run.group_delay(self.F, 1 / (1 + 1j * self.F / fc))
        want = (1 / (2 * math.pi * fc)) / (1 + (f / fc) ** 2)
        self.assertTrue(np.allclose(tau, want, rtol=2e-3, atol=0))
        s, f_lo, lo, f_hi, hi = run.spread(f, tau)
        self.assertGreater(f_lo, 10.5e9)
        self.assertLess(f_hi, 3.2e9)
        self.assertAlmostEqual(s, hi - lo, delta=1e-18)
        self.assertGreater(s, 0)

    def test_rising_delay_of_a_pair(self):
        # 1 / (1 - u^2 + j u / Q), u = f / f0: tau = (1 / 2 pi f0) (1 + u^2) / Q / ((1 - u^2)^2 + (u / Q)^2)
        f0, q = 15e9, 1.0
        u = self.F / f0
        f, tau = run.group_delay(self.F, 1 / (1 - u ** 2 + 1j * u / q))
        v = f / f0
        want = (1 / (2 * math.pi * f0)) * (1 + v ** 2) / q / ((1 - v ** 2) ** 2 + (v / q) ** 2)
        self.assertTrue(np.allclose(tau, want, rtol=2e-3, atol=0))
        s, f_lo, lo, f_hi, hi = run.spread(f, tau)
        self.assertLess(f_lo, 3.2e9)
        self.assertGreater(f_hi, 10.5e9)
        self.assertAlmostEqual(s, want.max() - want.min(), delta=0.01 * s)

    def test_spread_both_orders(self):
        self.assertEqual(run.spread([1, 2, 3], [5, 1, 9]), (8.0, 2.0, 1.0, 3.0, 9.0))
        self.assertEqual(run.spread([1, 2, 3], [9, 1, 5]), (8.0, 2.0, 1.0, 1.0, 9.0))

    def test_delay_from_records(self):
        t = (np.arange(2 ** 14) - 100) / FS
        x = np.exp(-0.5 * (t / 15e-12) ** 2)
        freqs, h = run.transfer(x, delayed(x, 9, -3.0), FS)
        self.assertTrue(np.allclose(np.abs(h), 3.0, rtol=1e-6))
        _, tau = run.group_delay(freqs, h)
        self.assertTrue(np.allclose(tau, 9 / FS, rtol=1e-6, atol=0))

    def test_bad_inputs_fail(self):
        h = np.exp(-2j * math.pi * self.F * 50e-12)
        narrow = np.linspace(4e9, 20e9, 100)
        backwards = self.F[::-1]
        bad = h.copy()
        bad[10] = math.nan
        zero = h.copy()
        zero[300] = 0
        for call in (lambda: run.group_delay(narrow, np.ones(100)),
                     lambda: run.group_delay(backwards, h),
                     lambda: run.group_delay(self.F, bad),
                     lambda: run.group_delay(self.F, zero),
                     lambda: run.group_delay(self.F, h[:-1]),
                     lambda: run.transfer(np.ones(10), np.ones(9), FS),
                     lambda: run.transfer(np.ones(64), np.ones(64), FS),
                     lambda: run.spread([1, 2], [1]),
                     lambda: run.spread([], [])):
            with self.assertRaises(SweepError):
                call()


class Compression(unittest.TestCase):
    def test_tanh_gives_its_p1db(self):
        # y = S tanh(G x / S): the fundamental is 1 dB down where G A / S = 0.712697
        gain, f0 = 4.0, 3.1e9
        pins = [float(p) for p in range(-40, -3)]
        a1 = run.rfmeas.dbm_to_emf(-15.0) / 2
        sat = gain * a1 / 0.712697
        amps = [run.rfmeas.dbm_to_emf(p) / 2 for p in pins]
        window = int(math.ceil(12 * FS / f0)) + 2
        x, starts = run.stepped_tone(FS, f0, amps, window + 50, window)
        gains = run.stepped_gains(x, sat * np.tanh(gain * x / sat), FS, f0, starts, 12)
        self.assertAlmostEqual(gains[0], 20 * math.log10(gain), delta=0.01)
        self.assertAlmostEqual(run.rfmeas.p1db(pins, gains), -15.0, delta=0.1)

    def test_bad_inputs_fail(self):
        x, starts = run.stepped_tone(FS, 6e9, [1e-3, 2e-3], 500, 420)
        bad = x.copy()
        bad[3] = math.inf
        for call in (lambda: run.stepped_tone(FS, 6e9, [1e-3], 100, 200),
                     lambda: run.stepped_gains(x, x[:-1], FS, 6e9, starts, 12),
                     lambda: run.stepped_gains(x, bad, FS, 6e9, starts, 12),
                     lambda: run.stepped_gains(np.zeros(len(x)), x, FS, 6e9, starts, 12)):
            with self.assertRaises(SweepError):
                call()


class Testbench(unittest.TestCase):
    """sweeps/lna_rnm_record_tb.sv with model/lna_rnm.sv in Icarus."""

    @classmethod
    def setUpClass(cls):
        cls.d = tempfile.mkdtemp()
        cls.vvp = run.compile_tb(cls.d)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.d)

    def params(self, **changes):
        with open(GAIN_TWO) as fh:
            lines = fh.read().splitlines()
        for name, value in changes.items():
            lines = [f"{name} {value}" if x.split()[:1] == [name] else x for x in lines]
        path = os.path.join(self.d, "case.params")
        with open(path, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        return path

    def test_gain_of_two_without_delay(self):
        x = 1e-3 * noise(3000)
        y, fs = run.run_record(self.vvp, self.params(), x, self.d, "two")
        self.assertEqual(fs, 2e11)
        self.assertTrue(np.allclose(y, 2 * x, rtol=1e-6, atol=1e-12))
        value, lag = run.correlation_peak(x, y, fs)
        self.assertAlmostEqual(value, 1.0, delta=1e-6)
        self.assertEqual(lag, 0.0)

    def test_inverting_gain(self):
        x = 1e-3 * noise(500)
        y, _ = run.run_record(self.vvp, self.params(d=-2), x, self.d, "minus_two")
        self.assertTrue(np.allclose(y, -2 * x, rtol=1e-6, atol=1e-12))

    def test_garbled_or_missing_inputs_fail(self):
        garbled = os.path.join(self.d, "garbled_in.txt")
        with open(garbled, "w") as fh:
            fh.write("1e-3\n2e-3\nvolts\n3e-3\n")
        out = os.path.join(self.d, "garbled_out.txt")
        for call in (lambda: run.run_record(self.vvp, os.path.join(CASES, "lna_rnm_garbled.params"),
                                            np.ones(10) * 1e-3, self.d, "bad_params"),
                     lambda: run.run_record(self.vvp, os.path.join(self.d, "none.params"),
                                            np.ones(10) * 1e-3, self.d, "no_params"),
                     lambda: run.run_record(self.vvp, self.params(), [1e-3, math.nan], self.d, "nan"),
                     lambda: run.read_record(os.path.join(self.d, "none.txt"), 10)):
            with self.assertRaises(SweepError):
                call()
        run.subprocess.run(["vvp", "-n", self.vvp, f"+lna_rnm_params={self.params()}",
                            "+lna_rnm_noise=0", f"+rec_in={garbled}", f"+rec_out={out}"],
                           capture_output=True)
        with self.assertRaises(SweepError):
            run.read_record(out, 4)
