"""Known-answer tests of views/s2p.py, the Touchstone writer."""
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "views"))
import s2p  # noqa: E402
from s2p import S2pError  # noqa: E402

RUN = os.path.join(HERE, "cases", "s2p_run")
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def read_touchstone(path):
    """(comments, option line, [[numbers]]) of a Touchstone 1.1 file."""
    comments, option, rows = [], None, []
    with open(path) as stream:
        for line in stream:
            if line.startswith("!"):
                comments.append(line[1:].strip())
            elif line.startswith("#"):
                option = line.split()
            elif line.strip():
                rows.append([float(word) for word in line.split()])
    return comments, option, rows


class Writer(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.mkdtemp(prefix="s2p_test_")
        self.run_folder = os.path.join(self.scratch, "lna")
        shutil.copytree(RUN, self.run_folder)
        self.out = os.path.join(self.scratch, "s2p")

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def write(self):
        return s2p.write_all(self.run_folder, self.out, ["tt"], COMMIT)

    def data(self, bench, name):
        return os.path.join(self.run_folder, "spec", bench, "tt", name)

    def test_three_states(self):
        paths = self.write()
        self.assertEqual(sorted(os.path.basename(p) for p in paths),
                         ["lna_tt_high_gain.s2p", "lna_tt_low_gain.s2p", "lna_tt_power_down.s2p"])

    def test_high_gain_known_answer(self):
        # sp.txt pairs each vector with its frequency: S11, S21, S12, S22 in that order
        self.write()
        comments, option, rows = read_touchstone(os.path.join(self.out, "lna_tt_high_gain.s2p"))
        self.assertEqual(option, ["#", "HZ", "S", "RI", "R", "50"])
        self.assertEqual([r[0] for r in rows], [1e9, 2.5e9, 6e9, 10.6e9])
        self.assertEqual(rows[1][1:], [0.21, -0.12, 3.0, 0.4, 0.002, 0.0021, -0.3, 0.031])
        self.assertEqual(rows[3][3:7], [5.0, 0.2, 0.004, 0.0021])

    def test_named_columns_known_answer(self):
        # power-down: S21 and S12 differ in sign and size, so a swap shows
        self.write()
        _, _, rows = read_touchstone(os.path.join(self.out, "lna_tt_power_down.s2p"))
        self.assertEqual(rows[2], [6e9, 0.9, -0.3, 3e-4, 2e-5, -3e-5, 3e-4, 0.97, -0.18])
        _, _, rows = read_touchstone(os.path.join(self.out, "lna_tt_low_gain.s2p"))
        self.assertEqual(rows[3], [10.6e9, 0.2, 0.03, 0.75, -0.2, 0.0004, -0.0009, 0.25, -0.4])

    def test_header_names_corner_state_commit_run(self):
        self.write()
        comments, _, _ = read_touchstone(os.path.join(self.out, "lna_tt_low_gain.s2p"))
        text = "\n".join(comments)
        self.assertIn("corner tt: tt, 1.2 V, 27 C", text)
        self.assertIn("state low gain: EN = 1, GS = 1", text)
        self.assertIn(f"commit {COMMIT}", text)
        self.assertIn(f"run {self.run_folder} (no report.json", text)
        self.assertIn("extracted by the project", text)

    def test_garbled_number_fails(self):
        path = self.data("sp", "sp.txt")
        with open(path) as stream:
            text = stream.read()
        with open(path, "w") as stream:
            stream.write(text.replace("3.0000000000e+00", "3.O000000000e+00", 1))
        with self.assertRaises(S2pError):
            self.write()

    def test_frequency_columns_that_disagree_fail(self):
        path = self.data("sp", "sp.txt")
        with open(path) as stream:
            lines = stream.readlines()
        words = lines[2].split()
        words[6] = "6.0500000000e+09"
        lines[2] = " ".join(words) + "\n"
        with open(path, "w") as stream:
            stream.writelines(lines)
        with self.assertRaises(S2pError):
            self.write()

    def test_wrong_columns_fail(self):
        path = self.data("modes_sp", "sp_lg.txt")
        with open(path) as stream:
            text = stream.read()
        with open(path, "w") as stream:
            stream.write(text.replace("real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2)",
                                      "real(s_1_2) imag(s_1_2) real(s_2_1) imag(s_2_1)"))
        with self.assertRaises(S2pError):
            self.write()

    def test_missing_bench_writes_nothing(self):
        shutil.rmtree(os.path.join(self.run_folder, "spec", "sp_pd"))
        with self.assertRaises(S2pError):
            self.write()
        self.assertFalse(os.path.exists(self.out))

    def test_missing_corner_line_fails(self):
        os.remove(self.data("sp", "run.sp"))
        with self.assertRaises(S2pError):
            self.write()

    def test_stale_files_go(self):
        os.makedirs(self.out)
        with open(os.path.join(self.out, "lna_nokit_high_gain.s2p"), "w") as stream:
            stream.write("! stale\n")
        self.write()
        self.assertNotIn("lna_nokit_high_gain.s2p", os.listdir(self.out))

    def test_locked_corners(self):
        self.assertEqual(s2p.locked_corners(), ["tt", "ss_hot", "ff_hot", "ff_cold", "ff_cold_low"])


if __name__ == "__main__":
    unittest.main()
