"""Tests of layout/cpara.py."""
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import cpara  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class Scale(unittest.TestCase):
    def test_known_netlist(self):
        with open(os.path.join(CASES, "extracted_small.spice")) as fh:
            lines, count = cpara.scale(fh.readlines())
        self.assertEqual(count, 3)
        text = "".join(lines)
        self.assertIn("Cw0 B D 9.33e-18 m={cap_cpara}\n", text)
        self.assertIn("Cw2 T VSS 2.87282e-15 m={cap_cpara}\n", text)
        # devices and the subcircuit lines pass unchanged
        self.assertIn("X3 T B cap_cmim l=10u w=10u\n", text)
        self.assertIn(".ends proto\n", text)

    def test_garbled_value_fails(self):
        lines = [".subckt a x y\n", "Cw0 x y 1.2e-15f\n", ".ends a\n"]
        with self.assertRaises(cpara.NetlistError):
            cpara.scale(lines)

    def test_negative_value_fails(self):
        with self.assertRaises(cpara.NetlistError):
            cpara.scale([".subckt a x y\n", "Cw0 x y -1e-15\n", ".ends a\n"])

    def test_no_capacitor_fails(self):
        with self.assertRaises(cpara.NetlistError):
            cpara.scale([".subckt a x y\n", "X1 x y rppd w=1u l=1u\n", ".ends a\n"])

    def test_missing_file_fails(self):
        out = os.path.join(tempfile.mkdtemp(), "out.spice")
        r = subprocess.run([sys.executable, cpara.__file__, "/nonexistent/x.spice", out],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 1)
        self.assertFalse(os.path.exists(out))
