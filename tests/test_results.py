"""Tests of doc/results.py."""
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(lines):
    fd, path = tempfile.mkstemp(suffix=".csv")
    with os.fdopen(fd, "w") as fh:
        fh.write(HEADER + "".join(line + "\n" for line in lines))
    return path


class Worst(unittest.TestCase):
    def pick(self, lines):
        path = values(lines)
        try:
            got, _, _ = results.read(path)
        finally:
            os.remove(path)
        return got

    def test_lowest_s21_over_samples_both_orders(self):
        a = ["s21_mismatch,ss_hot sample 1,9.2,dB,configured",
             "s21_mismatch,ss_hot sample 2,8.6,dB,configured"]
        self.assertEqual(self.pick(a)[("s21_mismatch", "ss_hot")], 8.6)
        self.assertEqual(self.pick(a[::-1])[("s21_mismatch", "ss_hot")], 8.6)

    def test_highest_nf_over_samples_both_orders(self):
        a = ["nf,tt sample 1,4.1,dB,configured", "nf,tt sample 2,5.3,dB,configured"]
        self.assertEqual(self.pick(a)[("nf", "tt")], 5.3)
        self.assertEqual(self.pick(a[::-1])[("nf", "tt")], 5.3)

    def test_model_error_is_worst_when_largest(self):
        a = ["model_s21,tt,0.02,dB,configured", "model_s21,tt,0.4,dB,configured"]
        self.assertEqual(self.pick(a)[("model_s21", "tt")], 0.4)
        self.assertEqual(self.pick(a[::-1])[("model_s21", "tt")], 0.4)

    def test_corners_kept_apart(self):
        got = self.pick(["s21,tt,11.0,dB,configured", "s21,ss_hot,9.0,dB,configured"])
        self.assertEqual((got[("s21", "tt")], got[("s21", "ss_hot")]), (11.0, 9.0))

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            results.read(os.path.join(HERE, "cases", "no_such_values.csv"))

    def test_garbled_value_fails(self):
        path = values(["s21,tt,eleven,dB,configured"])
        try:
            with self.assertRaises(ValueError):
                results.read(path)
        finally:
            os.remove(path)


class Figures(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp(prefix="results_test_")
        self.values = os.path.join(self.d, "values.csv")
        with open(self.values, "w") as fh:
            fh.write(HEADER + "s21_ripple,tt,4.63,dB,configured\nk,tt,50.7,,configured\n")
        for n, corner in enumerate(results.CORNERS):
            self.log(corner, f"s21_ripple_db = {4.63 + n:g}\ns22_max_db = {-5.9 - n:g}\n")
            self.log(corner, f"lg_power_mw = {18.1 - n:g}\n", "wake")
            self.log(corner, f"en_pulldown_ua = {2.3 + n:g}\n", "pd")

    def tearDown(self):
        shutil.rmtree(self.d)

    def log(self, corner, text, bench="sp"):
        folder = os.path.join(self.d, bench, corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "post.log"), "w") as fh:
            fh.write(text)

    def test_every_corner(self):
        got = results.bench_figures(self.values, results.read(self.values)[0])
        self.assertEqual(got[("s21_ripple", "ff_cold_low")], 8.63)
        self.assertEqual(got[("s22", "ss_hot")], -6.9)
        self.assertEqual(got[("lg_power", "ff_cold")], 15.1)
        self.assertEqual(got[("en_pulldown", "tt")], 2.3)
        lines = results.table([("extracted", (got, set(), ["k", "s21_ripple"]))])
        self.assertIn("| S21 ripple 3.1-10.6 GHz (own row at tt) | <= 2 (tt), aim <= 3 dB | extracted | "
                      "4.63 | 5.63 | 6.63 | 7.63 | 8.63 |", lines)
        self.assertIn("| K, lowest 0.1-20 GHz | > 1 | extracted | 50.70 | - | - | - | - |", lines)
        self.assertIn("| S22, highest 3.1-10.6 GHz (no row) | aim <= -8 dB | extracted | "
                      "-5.90 | -6.90 | -7.90 | -8.90 | -9.90 |", lines)
        # a run without the ripple row shows the ripple against its aim alone
        lines = results.table([("schematic", (got, set(), ["k"]))])
        self.assertIn("| S21 ripple 3.1-10.6 GHz (own row at tt) | aim <= 3 dB | schematic | "
                      "4.63 | 5.63 | 6.63 | 7.63 | 8.63 |", lines)

    def test_missing_log(self):
        os.remove(os.path.join(self.d, "sp", "ff_hot", "post.log"))
        with self.assertRaises(SystemExit):
            results.bench_figures(self.values, {})

    def test_garbled_and_twice(self):
        for text in ("s21_ripple_db = 4.6e\ns22_max_db = -5.9\n", "s22_max_db = -5.9\n",
                     "s21_ripple_db = 4.6\ns21_ripple_db = 4.6\ns22_max_db = -5.9\n"):
            self.log("tt", text)
            with self.assertRaises(SystemExit):
                results.bench_figures(self.values, {})

    def test_disagrees_with_the_row(self):
        self.log("tt", "s21_ripple_db = 2.31\ns22_max_db = -5.9\n")
        with self.assertRaises(SystemExit):
            results.bench_figures(self.values, results.read(self.values)[0])
