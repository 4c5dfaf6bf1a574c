#!/usr/bin/env python3
"""Read back the Touchstone files of make s2p with scikit-rf, against the figures of their run."""
import argparse
import csv
import math
import os
import re
import sys
import unittest

import numpy
import skrf

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "views"))
import s2p  # noqa: E402

BAND = (3.1e9, 10.6e9)
K_BAND = (0.1e9, 20e9)
# the benches print six significant digits, and values.csv keeps them
DIGITS = 6

# state: {figure: (the bench's printed name, the row that judges it or None)}
FIGURES = {
    "high_gain": {"s21_min": ("s21_min_db", "s21"), "s11_max": ("s11_max_db", "s11"),
                  "k_min": ("k_min", "k"), "delta_max": ("delta_max", "delta")},
    "low_gain": {"s21_min": ("lg_s21_min_db", None), "s11_max": ("lg_s11_max_db", "s11_lg"),
                 "k_min": ("lg_k_min", "k_lg"), "delta_max": ("lg_delta_max", "delta_lg")},
    "power_down": {"s21_min": ("s21_min_db", None), "s11_max": ("s11_max_db", None),
                   "k_min": ("k_min", None), "delta_max": ("delta_max", None),
                   "s21_max": ("s21_max_db", "pd_isolation")},
}


def band(freqs, lo, hi):
    """Points in [lo, hi], with the benches' tolerance of 1e-6 of the upper end."""
    tol = 1e-6 * hi
    if freqs[0] > lo + tol or freqs[-1] < hi - tol:
        raise AssertionError(f"the sweep {freqs[0]:.4g}-{freqs[-1]:.4g} Hz does not cover {lo:.4g}-{hi:.4g} Hz")
    return (freqs >= lo - tol) & (freqs <= hi + tol)


def recompute(network):
    f = network.f
    s21, s11 = network.s_db[:, 1, 0], network.s_db[:, 0, 0]
    s = network.s
    delta = numpy.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    inside, wide = band(f, *BAND), band(f, *K_BAND)
    return {"s21_min": s21[inside].min(), "s21_max": s21[inside].max(), "s11_max": s11[inside].max(),
            "k_min": network.stability[wide].min(), "delta_max": delta[wide].max()}


def printed_equal(value, text):
    """True when value, printed as the run printed its figures, reads as text."""
    return float(f"{value:.{DIGITS}g}") == float(text)


def post_figures(path):
    """{name: text} of the 'name = number' lines of a bench's post.log."""
    if not os.path.isfile(path):
        raise AssertionError(f"missing {path}")
    found = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                found[match[1]] = match[2]
    return found


def row_values(path):
    """{(row, corner): text} of a values.csv, corner values only (no mismatch samples)."""
    if not os.path.isfile(path):
        raise AssertionError(f"missing {path}")
    with open(path, newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise AssertionError(f"{path}: not a values.csv header")
    return {(r[0], r[1]): r[2] for r in records[1:] if len(r) == 5 and " " not in r[1]}


class ReadBack(unittest.TestCase):
    run_folder = "build/signoff/lna"
    folder = "build/s2p"

    def test_every_file(self):
        rows = row_values(os.path.join(self.run_folder, "spec", "values.csv"))
        corners = s2p.locked_corners()
        expected = {s2p.file_name(c, state) for c in corners for state in s2p.STATES}
        present = {n for n in os.listdir(self.folder) if n.endswith(".s2p")} if os.path.isdir(self.folder) else set()
        self.assertEqual(present, expected, f"the .s2p files in {self.folder}")
        checked = 0
        for corner in corners:
            for state, (bench, *_) in s2p.STATES.items():
                name = s2p.file_name(corner, state)
                with self.subTest(file=name):
                    network = skrf.Network(os.path.join(self.folder, name))
                    self.assertEqual(network.nports, 2)
                    self.assertTrue(numpy.all(network.z0 == 50), "a port is not referred to 50 ohm")
                    got = recompute(network)
                    printed = post_figures(os.path.join(self.run_folder, "spec", bench, corner, "post.log"))
                    for key, (figure, row) in FIGURES[state].items():
                        self.assertIn(figure, printed, f"{bench} at {corner} printed no {figure}")
                        self.assertTrue(printed_equal(got[key], printed[figure]),
                                        f"{name}: {key} {got[key]:.9g}, {bench} printed {figure} = {printed[figure]}")
                        if row:
                            self.assertIn((row, corner), rows, f"values.csv has no row {row} at {corner}")
                            self.assertTrue(printed_equal(got[key], rows[row, corner]),
                                            f"{name}: {key} {got[key]:.9g}, row {row} = {rows[row, corner]}")
                        checked += 1
        self.assertGreater(checked, 0)
        print(f"\n{checked} figures of {len(expected)} files checked against {self.run_folder}", file=sys.stderr)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/lna")
    parser.add_argument("--s2p", default="build/s2p")
    args = parser.parse_args(argv[1:])
    ReadBack.run_folder, ReadBack.folder = args.run, args.s2p
    suite = unittest.TestLoader().loadTestsFromTestCase(ReadBack)
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    return 0 if result.wasSuccessful() else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
