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


def card(name, d, g, s, ad, as_, pd, ps, l="0.13u"):
    return f"{name} {d} {g} {s} VSS sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} w=2u l={l} pre_layout=0\n"


class Merge(unittest.TestCase):
    def test_two_fingers_take_their_mean_junctions(self):
        lines = [".subckt a D G S VSS\n", card("X1", "D", "G", "S", "1p", "2p", "1u", "2u"),
                 card("X2", "D", "G", "S", "3p", "6p", "3u", "4u"), ".ends a\n"]
        out, fingers, devices = cpara.merge(lines)
        self.assertEqual((fingers, devices), (2, 1))
        self.assertEqual(out[1], "X1 D G S VSS sg13_lv_nmos ad=2e-12 as=4e-12 pd=2e-06 ps=3e-06 "
                                 "w=2u l=0.13u pre_layout=0 m=2\n")
        self.assertEqual(len(out), 3)

    def test_finger_the_other_way_round_in_both_orders(self):
        a = card("X1", "D", "G", "S", "1p", "2p", "1u", "2u")
        b = card("X2", "S", "G", "D", "3p", "5p", "3u", "5u")
        for first, second in ((a, b), (b, a)):
            out, fingers, devices = cpara.merge([first, second])
            self.assertEqual((fingers, devices), (2, 1))
            # b's drain is S: its ad joins the source side
            self.assertIn(" D G S VSS sg13_lv_nmos ad=3e-12 as=2.5e-12 pd=3e-06 ps=2.5e-06 ", out[0])
            self.assertTrue(out[0].endswith(" m=2\n"))

    def test_other_gate_or_length_stays_apart(self):
        lines = [card("X1", "D", "G", "S", "1p", "2p", "1u", "2u"),
                 card("X2", "D", "H", "S", "1p", "2p", "1u", "2u"),
                 card("X3", "D", "G", "S", "1p", "2p", "1u", "2u", l="0.2u")]
        out, fingers, devices = cpara.merge(lines)
        self.assertEqual((fingers, devices), (3, 3))
        self.assertEqual(out, lines)

    def test_garbled_or_incomplete_card_fails(self):
        for bad in ["X1 D G S VSS sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=2u l=0.13u\n",
                    "X1 D G S VSS sg13_lv_nmos pd=1u as=1p ps=1u w=2u l=0.13u\n",
                    "X1 D G S VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u m=2\n",
                    "X1 D G S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u\n"]:
            with self.assertRaises(cpara.NetlistError, msg=bad):
                cpara.merge([bad])

    def test_lone_device_passes_unchanged(self):
        with open(os.path.join(CASES, "extracted_small.spice")) as fh:
            lines = fh.readlines()
        out, fingers, devices = cpara.merge(lines)
        self.assertEqual((fingers, devices), (1, 1))
        self.assertEqual(out, lines)
