"""Known-answer tests of benches/rfmeas.py."""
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


def write(path, rows):
    with open(path, "w") as fh:
        for r in rows:
            fh.write(" ".join(f"{v:.12e}" for v in r) + "\n")


class Stability(unittest.TestCase):
    def test_known_k_delta(self):
        # S11 = S22 = 0, S21 = 2, S12 = 0.1: delta = -0.2, K = (1 + 0.04) / (2 * 0.2) = 2.6
        k, d = rfmeas.stability(0, 2, 0.1, 0)
        self.assertAlmostEqual(k, 2.6, places=9)
        self.assertAlmostEqual(d, 0.2, places=9)

    def test_sign_of_delta_term(self):
        # S11 = 0.5, S22 = -0.5, S21 = 1, S12 = 0.25: delta = -0.25 - 0.25 = -0.5 (|delta| 0.5);
        # K = (1 - 0.25 - 0.25 + 0.25) / (2 * 0.25) = 1.5. A swapped sign in delta gives 0 and 1.0.
        k, d = rfmeas.stability(0.5, 1, 0.25, -0.5)
        self.assertAlmostEqual(d, 0.5, places=9)
        self.assertAlmostEqual(k, 1.5, places=9)

    def test_zero_reverse_gain_fails(self):
        with self.assertRaises(MeasureError):
            rfmeas.stability(0.1, 2, 0, 0.1)


def sweep(n=201, f0=0.05e9, f1=20e9):
    return [f0 + (f1 - f0) * i / (n - 1) for i in range(n)]


class SParameters(unittest.TestCase):
    def figures(self, s21_of_f):
        f = sweep()
        s11 = [0.2 + 0j for _ in f]
        s22 = [0.1j for _ in f]
        s12 = [0.01 + 0j for _ in f]
        s21 = [s21_of_f(x) for x in f]
        return rfmeas.sp_figures(f, s11, s21, s12, s22)

    def test_min_s21_rising(self):
        # |S21| = 2 at 3.1 GHz rising to 4: the lowest is 6.02 dB near 3.1 GHz
        out = self.figures(lambda x: 2 + 2 * (x - 3.1e9) / 7.5e9)
        self.assertAlmostEqual(out["s21_min_db"], 20 * math.log10(2), delta=0.1)
        self.assertLess(out["s21_min_f_ghz"], 3.2)
        self.assertAlmostEqual(out["s11_max_db"], 20 * math.log10(0.2), places=6)

    def test_min_s21_falling(self):
        # the same values in the other order: the lowest is near 10.6 GHz
        out = self.figures(lambda x: 4 - 2 * (x - 3.1e9) / 7.5e9)
        self.assertAlmostEqual(out["s21_min_db"], 20 * math.log10(2), delta=0.1)
        self.assertGreater(out["s21_min_f_ghz"], 10.5)

    def test_s21_at_6g(self):
        out = self.figures(lambda x: 3.0 - 0j)
        self.assertAlmostEqual(out["s21_6g_db"], 20 * math.log10(3), places=6)
        # K = (1 - 0.04 - 0.01 + |0.2*0.1j - 0.03|^2) / (2 * 0.03)
        d = abs(0.2 * 0.1j - 0.01 * 3)
        self.assertAlmostEqual(out["k_min"], (1 - 0.04 - 0.01 + d * d) / 0.06, places=6)

    def test_band_not_covered(self):
        f = [4e9 + i * 1e8 for i in range(50)]
        z = [0.1 + 0j] * 50
        with self.assertRaises(MeasureError):
            rfmeas.sp_figures(f, z, z, z, z)

    def test_unsorted_sweep(self):
        f = sweep()
        f[10], f[11] = f[11], f[10]
        z = [0.1 + 0j] * len(f)
        with self.assertRaises(MeasureError):
            rfmeas.sp_figures(f, z, z, z, z)


class Noise(unittest.TestCase):
    def test_nf_3db(self):
        # added noise equal to the 50 ohm source's at 290 K: F = 2, 3.0103 dB
        vn = math.sqrt(4 * 1.380649e-23 * 290 * 50)
        self.assertAlmostEqual(rfmeas.nf_db(vn), 10 * math.log10(2), places=6)

    def test_nf_4x_power(self):
        # twice the noise voltage is four times the power: F = 5, 6.99 dB (a factor-2 slip gives 4.77)
        vn = 2 * math.sqrt(4 * 1.380649e-23 * 290 * 50)
        self.assertAlmostEqual(rfmeas.nf_db(vn), 10 * math.log10(5), places=6)

    def test_worst_both_orders(self):
        f = [3.0e9 + i * 0.1e9 for i in range(80)]
        base = math.sqrt(4 * 1.380649e-23 * 290 * 50)
        up = rfmeas.noise_figures(f, [base * (1 + i / 80) for i in range(80)])
        down = rfmeas.noise_figures(f, [base * (2 - i / 80) for i in range(80)])
        self.assertGreater(up["nf_max_f_ghz"], 10.5)
        self.assertLess(down["nf_max_f_ghz"], 3.2)
        # in band (3.1-10.6 GHz) the worst is i = 76 rising (1.95 base), i = 1 falling (1.9875 base)
        self.assertAlmostEqual(up["nf_max_db"], rfmeas.nf_db(1.95 * base), places=6)
        self.assertAlmostEqual(down["nf_max_db"], rfmeas.nf_db(1.9875 * base), places=6)

    def test_negative_noise_fails(self):
        with self.assertRaises(MeasureError):
            rfmeas.nf_db(-1e-9)


class Psr(unittest.TestCase):
    def test_worst_and_frequency_both_orders(self):
        f = [1e6 * 10 ** (i / 40) for i in range(165)]  # 1 MHz to 13 GHz
        g_up = [0.01 * (1 + i) for i in range(165)]
        g_dn = list(reversed(g_up))
        up = rfmeas.psr_figures(f, g_up)
        dn = rfmeas.psr_figures(f, g_dn)
        # the band stops at 10.6 GHz: the highest value in it
        inband = [g for x, g in zip(f, g_up) if x <= 10.6e9]
        self.assertAlmostEqual(up["psr_max_db"], 20 * math.log10(max(inband)), places=6)
        self.assertAlmostEqual(dn["psr_max_db"], 20 * math.log10(g_dn[0]), places=6)
        self.assertAlmostEqual(dn["psr_max_f_mhz"], 1.0, places=6)

    def test_zero_gain_fails(self):
        with self.assertRaises(MeasureError):
            rfmeas.psr_figures([1e6, 1e10, 2e10], [0.1, 0.0, 0.1])


class Tone(unittest.TestCase):
    def test_amplitude_with_dc_and_harmonic(self):
        f0 = 6e9
        t = [i * 0.7e-12 for i in range(6000)]
        v = [0.25 + 0.3 * math.sin(2 * math.pi * f0 * x + 0.4)
             + 0.05 * math.cos(4 * math.pi * f0 * x) for x in t]
        a = rfmeas.tone_amplitude(t, v, f0, 1e-9, 12)
        self.assertAlmostEqual(a, 0.3, delta=0.003)

    def test_window_outside_run(self):
        t = [i * 1e-12 for i in range(1000)]
        with self.assertRaises(MeasureError):
            rfmeas.tone_amplitude(t, [0.0] * 1000, 6e9, 0.5e-9, 12)

    def test_transducer_gain(self):
        # matched thru: Vout = Vs/2 gives 0 dB; Vout = Vs gives +6.02 dB
        self.assertAlmostEqual(rfmeas.transducer_gain_db(0.01, 0.02), 0.0, places=9)
        self.assertAlmostEqual(rfmeas.transducer_gain_db(0.02, 0.02), 20 * math.log10(2), places=9)

    def test_emf(self):
        # -30 dBm from 50 ohm: Pavail = Vs^2 / (8 R) = 1 uW, Vs = 20 mV
        self.assertAlmostEqual(rfmeas.dbm_to_emf(-30), 0.02, places=12)


class P1db(unittest.TestCase):
    def test_known_knee(self):
        # gain 10 dB up to -20 dBm, then falling 0.5 dB/dB: 1 dB down at -18 dBm
        pins = [-30 + i for i in range(25)]
        gains = [10 - max(0, 0.5 * (p + 20)) for p in pins]
        self.assertAlmostEqual(rfmeas.p1db(pins, gains), -18.0, places=9)

    def test_first_crossing_counts(self):
        # a dip to 1.5 dB down at -22 dBm that recovers: the first crossing (-22.5) is taken
        pins = [-30, -25, -22, -20, -18, -15]
        gains = [10, 10, 8.5, 9.8, 9.5, 8.0]
        self.assertAlmostEqual(rfmeas.p1db(pins, gains), -25 + 3 * (1 / 1.5), places=9)

    def test_expansion_then_compression(self):
        # gain rises 0.5 dB first: the reference is still the lowest drive's gain
        pins = [-30, -20, -10, 0]
        gains = [10, 10.5, 9.5, 8.5]
        self.assertAlmostEqual(rfmeas.p1db(pins, gains), -10 + 10 * (0.5 / 1.0), places=9)

    def test_no_compression_fails(self):
        with self.assertRaises(MeasureError):
            rfmeas.p1db([-30, -20, -10], [10, 9.9, 9.8])


class Files(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.d)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            rfmeas.bench_noise(self.d)

    def test_garbled_file(self):
        shutil.copy(os.path.join(CASES, "garbled_noise.txt"), os.path.join(self.d, "noise.txt"))
        with self.assertRaises(MeasureError):
            rfmeas.bench_noise(self.d)

    def test_wrong_columns(self):
        write(os.path.join(self.d, "psr.txt"), [[1e6, 0.1, 3], [2e6, 0.1, 3]])
        with self.assertRaises(MeasureError):
            rfmeas.bench_psr(self.d)

    def test_nan_fails(self):
        with open(os.path.join(self.d, "psr.txt"), "w") as fh:
            fh.write("1e6 0.1\n1e10 nan\n2e10 0.1\n")
        with self.assertRaises(MeasureError):
            rfmeas.bench_psr(self.d)

    def test_noise_file_end_to_end(self):
        vn = math.sqrt(4 * 1.380649e-23 * 290 * 50)
        f = [3.1e9 + i * 0.1e9 for i in range(76)]
        write(os.path.join(self.d, "noise.txt"), [[x, vn] for x in f])
        out = rfmeas.bench_noise(self.d)
        self.assertAlmostEqual(out["nf_max_db"], 3.0103, places=3)

    def test_function_end_to_end(self):
        # 6 GHz tone of 40 mV peak out of a -30 dBm (20 mV EMF) source: +12.04 dB
        t = [x * 1e-12 for x in range(302000, 304100)]  # 302 to 304.1 ns, 1 ps steps
        v = [0.04 * math.sin(2 * math.pi * 6e9 * x) for x in t]
        write(os.path.join(self.d, "function.txt"), list(zip(t, v)))
        with open(os.path.join(self.d, "function_tone.txt"), "w") as fh:
            fh.write("6e9 -30 302e-9\n")
        out = rfmeas.bench_function(self.d)
        self.assertAlmostEqual(out["gain_db"], 20 * math.log10(4), delta=0.02)

    def test_p1db_end_to_end(self):
        # gain 10 dB, then 9.5 dB at -20 dBm and 8.5 dB at -15 dBm: 1 dB down at -17.5 dBm
        pins, gains = [-30, -25, -20, -15, -10], [10, 10, 9.5, 8.5, 7]
        t = [x * 1e-12 for x in range(0, 4001)]
        with open(os.path.join(self.d, "p1db.txt"), "w") as fh:
            for pin, g in zip(pins, gains):
                a = rfmeas.dbm_to_emf(pin) / 2 * 10 ** (g / 20)
                write(os.path.join(self.d, f"p{pin}.txt"), [[x, a * math.sin(2 * math.pi * 6e9 * x)] for x in t])
                fh.write(f"{pin} p{pin}.txt 2e-9\n")
        out = rfmeas.bench_p1db(self.d)
        self.assertAlmostEqual(out["ip1db_dbm"], -17.5, delta=0.05)
        self.assertAlmostEqual(out["gain_small_db"], 10, delta=0.05)

    def test_p1db_missing_drive_file(self):
        with open(os.path.join(self.d, "p1db.txt"), "w") as fh:
            fh.write("-30 p1db_-30.txt 2e-9\n")
        with self.assertRaises(MeasureError):
            rfmeas.bench_p1db(self.d)

    def test_p1db_listing_garbled(self):
        with open(os.path.join(self.d, "p1db.txt"), "w") as fh:
            fh.write("-30 p1db_-30.txt\n")
        with self.assertRaises(MeasureError):
            rfmeas.bench_p1db(self.d)
