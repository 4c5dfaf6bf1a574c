"""Tests of doc/compare.py."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import compare  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(rows):
    """A values.csv of s21, nf and p1db at the five corners from {row: [five values]}."""
    lines = [HEADER]
    for row, figures in rows.items():
        lines += [f"{row},{c},{v},dB,configured\n" for c, v in zip(compare.CORNERS, figures)]
    fd, path = tempfile.mkstemp(suffix=".csv")
    with os.fdopen(fd, "w") as fh:
        fh.writelines(lines)
    return path


SCHEMATIC = {"s21": [11.56, 9.32, 9.81, 13.22, 12.56], "nf": [4.76, 5.98, 5.32, 3.98, 4.05],
             "p1db": [-16.5, -16.0, -16.3, -17.2, -17.6]}
EXTRACTED = {"s21": [11.36, 9.26, 9.56, 13.14, 12.46], "nf": [4.67, 5.88, 5.23, 3.90, 3.97],
             "p1db": [-16.8, -16.2, -16.6, -17.5, -17.9]}


class Compare(unittest.TestCase):
    def run_pair(self, schematic, extracted):
        a, b = values(schematic), values(extracted)
        try:
            return compare.compare(compare.read(a), compare.read(b))
        finally:
            os.remove(a)
            os.remove(b)

    def test_known_differences(self):
        lines, outside = self.run_pair(SCHEMATIC, EXTRACTED)
        s21 = [l for l in lines if l.startswith("| S21") and "difference" in l][0]
        self.assertIn("| +0.20 | +0.06 | +0.25 | +0.08 | +0.10 |", s21)
        self.assertIn("+0.25 at ff_hot | 0.5 |", s21)
        self.assertEqual(outside, [])

    def test_sign_is_schematic_minus_extracted(self):
        lines, _ = self.run_pair(EXTRACTED, SCHEMATIC)
        nf = [l for l in lines if l.startswith("| NF") and "difference" in l][0]
        self.assertIn("| -0.09 | -0.10 | -0.09 | -0.08 | -0.08 |", nf)

    def test_largest_difference_in_both_orders(self):
        low = dict(EXTRACTED, nf=[4.67, 5.88, 5.23, 3.90, 3.97])
        for shift in ([0.1, -0.3, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, -0.3, 0.1]):
            high = dict(EXTRACTED, nf=[v + s for v, s in zip(low["nf"], shift)])
            lines, outside = self.run_pair(high, low)
            nf = [l for l in lines if l.startswith("| NF") and "difference" in l][0]
            corner = compare.CORNERS[shift.index(-0.3)]
            self.assertIn(f"-0.30 at {corner} | 0.2 |", nf)
            self.assertEqual([(r, c) for r, c, _ in outside], [("nf", corner)])

    def test_samples_are_left_out(self):
        path = values(SCHEMATIC)
        with open(path, "a") as fh:
            fh.write("s21,ss_hot sample 1,3.0,dB,configured\n")
        try:
            got = compare.read(path)
        finally:
            os.remove(path)
        self.assertEqual(got[("s21", "ss_hot")], 9.32)

    def test_missing_corner_fails(self):
        path = values({"s21": SCHEMATIC["s21"][:4], "nf": SCHEMATIC["nf"], "p1db": SCHEMATIC["p1db"]})
        try:
            with self.assertRaisesRegex(compare.CompareError, "no s21 at ff_cold_low"):
                compare.read(path)
        finally:
            os.remove(path)

    def test_garbled_value_fails(self):
        path = values(dict(SCHEMATIC, p1db=[-16.5, "nan", -16.3, -17.2, -17.6]))
        try:
            with self.assertRaises(compare.CompareError):
                compare.read(path)
        finally:
            os.remove(path)

    def test_missing_file_fails(self):
        r = subprocess.run([sys.executable, compare.__file__, "/nonexistent/values.csv",
                            "/nonexistent/other.csv"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 1)
        self.assertIn("missing", r.stderr)


if __name__ == "__main__":
    unittest.main()
