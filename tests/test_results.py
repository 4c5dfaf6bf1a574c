#!/usr/bin/env python3
"""Tests of doc/results.py."""
import os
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


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
