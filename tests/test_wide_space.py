"""Tests of layout/wide_space.py."""
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import wide_space  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "wide_space.py")
RULES = [("M1.e", (8, 0), 0.30, 1.0, 0.22), ("M1.f", (8, 0), 10.0, 10.0, 0.60)]
for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{n}.e", (layer, 0), 0.39, 1.0, 0.24), (f"M{n}.f", (layer, 0), 10.0, 10.0, 0.60)]


def layout(boxes):
    """Boxes (layer, x1, y1, x2, y2) in um, and a lone small box on each metal far away."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    for layer in (8, 10, 30, 50, 67):
        top.shapes(ly.layer(layer, 0)).insert(db.DBox(500, 500, 501, 501))
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(ly.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
    return ly


class Hits(unittest.TestCase):
    def test_wide_pair_too_close(self):
        # a 4 x 1.49 um Metal5 box 0.21 above a wide plate: M5.e, midway between them
        found = wide_space.hits(layout([(67, 0, -10, 4, 0), (67, 0, 0.21, 4, 1.7)]), RULES)
        self.assertEqual(found, [("M5.e", 2.0, 0.105, 0.21)])

    def test_either_order(self):
        # the narrow line first and then the wide one, below and above
        narrow_below = wide_space.hits(layout([(30, 0, 0, 5, 0.2), (30, 0, 0.43, 5, 0.93)]), RULES)
        narrow_above = wide_space.hits(layout([(30, 0, 0, 5, 0.5), (30, 0, 0.73, 5, 0.93)]), RULES)
        self.assertEqual(narrow_below, [("M3.e", 2.5, 0.315, 0.23)])
        self.assertEqual(narrow_above, [("M3.e", 2.5, 0.615, 0.23)])

    def test_at_the_limit_passes(self):
        self.assertEqual(wide_space.hits(layout([(67, 0, -10, 4, 0), (67, 0, 0.24, 4, 1.7)]), RULES), [])

    def test_only_wide_lines(self):
        # 0.4 and 0.5 um are wider than 0.39 (and narrower than twice it); 0.39 um is not
        for width in (0.4, 0.5):
            found = wide_space.hits(layout([(50, 0, 0, 5, width), (50, 0, width + 0.21, 5, width + 0.41)]), RULES)
            self.assertEqual([f[0] for f in found], ["M4.e"])
        self.assertEqual(wide_space.hits(layout([(50, 0, 0, 5, 0.39), (50, 0, 0.6, 5, 0.99)]), RULES), [])

    def test_run_length(self):
        # side by side over 0.9 um passes, over 1.2 um fails
        self.assertEqual(wide_space.hits(layout([(10, 0, 0, 5, 1), (10, 4.1, 1.21, 9, 2.21)]), RULES), [])
        self.assertEqual(wide_space.hits(layout([(10, 0, 0, 5, 1), (10, 3.8, 1.21, 9, 2.21)]), RULES),
                         [("M2.e", 4.4, 1.105, 0.21)])

    def test_metal1_values(self):
        # M1's own width and space: 0.35 um beside 0.2 um at 0.21 fails, at 0.22 passes
        self.assertEqual([f[0] for f in wide_space.hits(layout([(8, 0, 0, 5, 0.35), (8, 0, 0.56, 5, 0.76)]), RULES)],
                         ["M1.e"])
        self.assertEqual(wide_space.hits(layout([(8, 0, 0, 5, 0.35), (8, 0, 0.57, 5, 0.77)]), RULES), [])

    def test_plate_rule(self):
        # a 12 um plate 0.5 um from a line: M2.f over an 11 um run, not over 9 um, not beside a 9 um plate
        self.assertEqual(wide_space.hits(layout([(10, 0, 0, 12, 12), (10, 12.5, 0, 12.8, 11)]), RULES),
                         [("M2.f", 12.25, 5.5, 0.5)])
        self.assertEqual(wide_space.hits(layout([(10, 0, 0, 12, 12), (10, 12.5, 0, 12.8, 9)]), RULES), [])
        self.assertEqual(wide_space.hits(layout([(10, 0, 0, 9, 12), (10, 9.5, 0, 9.8, 11)]), RULES), [])

    def test_missing_metal_fails(self):
        ly = db.Layout()
        top = ly.create_cell("t")
        top.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
        with self.assertRaises(wide_space.CheckError):
            wide_space.hits(ly, RULES)


class Files(unittest.TestCase):
    def test_kit_values(self):
        if not os.environ.get("PDK_ROOT"):
            self.fail("PDK_ROOT is not set")
        rules = wide_space.kit_rules()
        self.assertIn(("M5.e", (67, 0), 0.39, 1.0, 0.24), rules)
        self.assertIn(("M1.e", (8, 0), 0.3, 1.0, 0.22), rules)
        self.assertEqual(len(rules), 10)

    def test_garbled_values_fail(self):
        path = os.path.join(tempfile.mkdtemp(), "rules.json")
        with open(path, "w") as fh:
            fh.write('{"drc_rules": {"M1_e": 0.22}}')
        with self.assertRaises(wide_space.CheckError):
            wide_space.kit_rules(path)

    def test_missing_gds_fails(self):
        with self.assertRaises(wide_space.CheckError):
            wide_space.check(os.path.join(tempfile.mkdtemp(), "none.gds"), RULES)

    def test_garbled_gds_fails(self):
        path = os.path.join(tempfile.mkdtemp(), "bad.gds")
        with open(path, "w") as fh:
            fh.write("not a layout\n")
        with self.assertRaises(wide_space.CheckError):
            wide_space.check(path, RULES)

    def test_command_exit_codes(self):
        folder = tempfile.mkdtemp()
        bad, good = os.path.join(folder, "bad.gds"), os.path.join(folder, "good.gds")
        layout([(67, 0, -10, 4, 0), (67, 0, 0.21, 4, 1.7)]).write(bad)
        layout([(67, 0, -10, 4, 0), (67, 0, 0.24, 4, 1.7)]).write(good)
        run = [subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
               for path in (bad, good, os.path.join(folder, "none.gds"))]
        self.assertEqual([r.returncode for r in run], [1, 0, 2])
        self.assertIn("M5.e: space 0.21 um at (2, 0.105)", run[0].stdout)
        self.assertTrue(run[1].stdout.rstrip().endswith(f"wide_space: PASS {good}"))


if __name__ == "__main__":
    unittest.main()
