"""Known-answer tests of the power-down sweep's figures in benches/rfmeas.py (bench sp_pd)."""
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

FREQS = [50e6 + i * 50e6 for i in range(400)]  # the bench's sweep, 0.05 to 20 GHz


class PowerDown(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp(prefix="sp_pd_test_")

    def tearDown(self):
        shutil.rmtree(self.d)

    def write(self, s21, header=None):
        """sp_pd.txt with S11 = 0.9, S12 = 0.5 S21 and S22 = 0.95, and the given S21(f)."""
        names = header or " ".join(rfmeas.SP_COLUMNS)
        with open(os.path.join(self.d, "sp_pd.txt"), "w") as stream:
            stream.write(f"frequency {names}\n")
            for f in FREQS:
                x = s21(f)
                row = [f, 0.9, 0.0, x, 0.0, 0.5 * x, 0.0, 0.95, 0.0]
                stream.write(" ".join(f"{v:.12e}" for v in row) + "\n")

    def test_isolation_rising(self):
        # capacitive feedthrough: |S21| = 1e-3 f/GHz, so -39.49 dB at 10.6 GHz
        self.write(lambda f: 1e-3 * f / 1e9)
        out = rfmeas.bench_sp_pd(self.d)
        self.assertAlmostEqual(out["s21_max_db"], 20 * math.log10(10.6e-3), places=6)
        self.assertAlmostEqual(out["s21_max_f_ghz"], 10.6, places=6)
        self.assertAlmostEqual(out["s21_min_db"], 20 * math.log10(3.1e-3), places=6)

    def test_isolation_falling(self):
        # falling to 0.05 GHz short of the sweep's end: the highest is at 3.1 GHz, -35.42 dB
        self.write(lambda f: 1e-3 * (20.05e9 - f) / 1e9)
        out = rfmeas.bench_sp_pd(self.d)
        self.assertAlmostEqual(out["s21_max_db"], 20 * math.log10(16.95e-3), places=6)
        self.assertAlmostEqual(out["s21_max_f_ghz"], 3.1, places=6)

    def test_stability_figures(self):
        # S11 = 0.9, S22 = 0.95, S12 S21 = 0.5 x^2: K and |delta| as in the sp bench
        self.write(lambda f: 1e-3)
        out = rfmeas.bench_sp_pd(self.d)
        delta = 0.9 * 0.95 - 0.5e-6
        self.assertAlmostEqual(out["delta_max"], delta, places=9)
        self.assertAlmostEqual(out["k_min"], (1 - 0.81 - 0.9025 + delta ** 2) / (2 * 0.5e-6), places=3)

    def test_garbled_header_fails(self):
        self.write(lambda f: 1e-3, header="real(s_1_1) imag(s_1_1) real(s_1_2) imag(s_1_2) "
                                          "real(s_2_1) imag(s_2_1) real(s_2_2) imag(s_2_2)")
        with self.assertRaises(MeasureError):
            rfmeas.bench_sp_pd(self.d)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            rfmeas.bench_sp_pd(self.d)


if __name__ == "__main__":
    unittest.main()
