"""Tests of crossings/run.py."""
import importlib.util
import itertools
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")

# sweeps/run.py is also a module named run, so this one is loaded under its own name
_spec = importlib.util.spec_from_file_location("crossings_run", os.path.join(HERE, "..", "crossings", "run.py"))
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)
CrossingError = run.CrossingError


def column(figure):
    return next(c for c in run.RF_COLUMNS + run.SCHEMATIC_COLUMNS if c.figure == figure)


def full_grid():
    points = itertools.product(*run.AXES.values())
    return [dict(zip(run.AXES, point), name=f"x_{n}") for n, point in enumerate(points)]


class Parse(unittest.TestCase):
    def test_good_lines(self):
        text = ("sp x_a: s21_min_db=9.5, k_min=40.2\n"
                "noise x_a: nf_max_db=-1.5e-1\n"
                "row s21, met: 9.5 dB (at least 8) at x_a\n"
                "sp x_other: s21_min_db=1\n")
        figures, problems = run.parse(text, ["sp", "noise"], ["x_a"])
        self.assertEqual(problems, [])
        self.assertEqual(figures, {("sp", "x_a"): {"s21_min_db": 9.5, "k_min": 40.2},
                                   ("noise", "x_a"): {"nf_max_db": -0.15}})

    def test_garbled_lines(self):
        for line in ("sp x_a: s21_min_db=9.O5", "sp x_a: s21_min_db=nan", "sp x_a: s21_min_db",
                     "sp x_a: k_min=1, k_min=2", "sp x_a: "):
            figures, problems = run.parse(line + "\n", ["sp"], ["x_a"])
            self.assertEqual(len(problems), 1, line)
            self.assertNotIn(("sp", "x_a"), figures, line)

    def test_printed_twice(self):
        figures, problems = run.parse("sp x_a: k_min=40\nsp x_a: k_min=0.5\n", ["sp"], ["x_a"])
        self.assertEqual(len(problems), 1)


class Judge(unittest.TestCase):
    def test_bounds(self):
        self.assertTrue(run.judge(8.0, (8, None)))
        self.assertFalse(run.judge(7.99, (8, None)))
        self.assertTrue(run.judge(-7.0, (None, -7)))
        self.assertFalse(run.judge(-6.9, (None, -7)))
        self.assertFalse(run.judge(4.1, (2.975, 4.025)))
        self.assertFalse(run.judge(2.9, (2.975, 4.025)))

    def test_k_and_delta_strict(self):
        found = {"sp.k_min": (1, None), "sp.delta_max": (None, 1)}
        self.assertEqual(run.cell(1.0, column("k_min"), found)[1], "miss")
        self.assertEqual(run.cell(1.05, column("k_min"), found)[1], "ok")
        self.assertEqual(run.cell(1.0, column("delta_max"), found)[1], "miss")
        self.assertEqual(run.cell(0.995, column("delta_max"), found)[1], "ok")

    def test_aim_is_never_a_miss(self):
        self.assertEqual(run.cell(-5.1, column("s22_max_db"), {})[1], "aim")
        self.assertEqual(run.cell(4.6, column("s21_ripple_db"), {})[1], "aim")
        self.assertEqual(run.cell(2.9, column("s21_ripple_db"), {})[1], "ok")


class Worst(unittest.TestCase):
    def test_low_column_both_orders(self):
        figures = {("sp", "x_a"): {"s21_min_db": 9.0}, ("sp", "x_b"): {"s21_min_db": 7.7}}
        for corners in (["x_a", "x_b"], ["x_b", "x_a"]):
            self.assertEqual(run.worst(figures, corners, column("s21_min_db")), (7.7, "x_b"))

    def test_high_column_both_orders(self):
        figures = {("noise", "x_a"): {"nf_max_db": 5.9}, ("noise", "x_b"): {"nf_max_db": 4.6}}
        for corners in (["x_a", "x_b"], ["x_b", "x_a"]):
            self.assertEqual(run.worst(figures, corners, column("nf_max_db")), (5.9, "x_a"))

    def test_tie_takes_the_first(self):
        figures = {("sp", "x_a"): {"k_min": 40.0}, ("sp", "x_b"): {"k_min": 40.0}}
        self.assertEqual(run.worst(figures, ["x_b", "x_a"], column("k_min"))[1], "x_b")
        self.assertEqual(run.worst(figures, ["x_a", "x_b"], column("k_min"))[1], "x_a")


class Grid(unittest.TestCase):
    def test_full_grid(self):
        self.assertEqual(len(run.crossings({"corner": full_grid()})), 48)

    def test_missing_point(self):
        with self.assertRaises(CrossingError):
            run.crossings({"corner": full_grid()[1:]})

    def test_doubled_point(self):
        corners = full_grid()
        corners[1] = dict(corners[0], name="x_1")
        with self.assertRaises(CrossingError):
            run.crossings({"corner": corners})

    def test_locked_name(self):
        corners = full_grid()
        corners[5]["name"] = "ff_hot"
        with self.assertRaises(CrossingError):
            run.crossings({"corner": corners})


MODE_ROWS = [
    {"name": "step_6g", "figure": "modes_sp.step_6g_db", "min": 10, "max": 14},
    {"name": "step_flat", "figure": "modes_sp.step_flat_db", "max": 1.5},
    {"name": "s11_lg", "figure": "modes_sp.lg_s11_max_db", "max": -7},
    {"name": "nf_lg", "figure": "noise_lg.nf_max_db", "max": 15},
    {"name": "p1db_lg", "figure": "p1db_lg.ip1db_dbm", "min": -10},
    {"name": "pd_current_tt", "figure": "pd.pd_current_ua", "max": 10, "corners": ["tt"]},
    {"name": "pd_current", "figure": "pd.pd_current_ua", "max": 50},
    {"name": "wake_dev", "figure": "wake.wake_dev_pct", "max": 2},
    {"name": "gs_settle", "figure": "gs_settle.gs_settle_ns", "max": 50, "corners": ["tt"]},
]


class Limits(unittest.TestCase):
    config = {"include": os.path.join(CASES, "crossings_limits.toml")}

    def test_mode_rows(self):
        for rows in (MODE_ROWS, MODE_ROWS[::-1]):
            found = run.limits(self.config, {"spec": rows})
            self.assertEqual(found["pd.pd_current_ua"], (None, 50))
            self.assertEqual(found["gs_settle.gs_settle_ns"], (None, 50))
            self.assertEqual(found["modes_sp.step_6g_db"], (10, 14))

    def test_mode_row_missing(self):
        with self.assertRaises(CrossingError):
            run.limits(self.config, {"spec": MODE_ROWS[1:]})

    def test_mode_row_without_limit(self):
        with self.assertRaises(CrossingError):
            run.mode_limits([{"name": "x", "figure": "pd.pd_current_ua"}], "test")

    def test_rows_at_every_corner(self):
        found = run.limits(self.config, {"spec": MODE_ROWS})
        self.assertEqual(found["sp.s21_min_db"], (8, None))
        self.assertEqual(found["sp.delta_max"], (None, 1))
        self.assertEqual(found["headroom.i_m1_ma"], (2.975, 4.025))
        self.assertNotIn("power.power_mw", found)
        self.assertNotIn("noise.nf_6g_db", found)

    def test_row_without_limit(self):
        with self.assertRaises(CrossingError):
            run.limits(self.config, {"spec": MODE_ROWS + [{"name": "drop", "figure": "headroom.rd1_drop_mv"}]})

    def test_disagrees_with_the_lock(self):
        with self.assertRaises(CrossingError):
            run.limits(self.config, {"spec": MODE_ROWS + [{"name": "s21", "figure": "sp.s21_min_db", "min": 9}]})

    def test_missing_file(self):
        with self.assertRaises(CrossingError):
            run.limits({"include": os.path.join(CASES, "no_such_limits.toml")}, {})


class Missing(unittest.TestCase):
    def test_absent_figure(self):
        columns = [column("s21_min_db"), column("k_min"), column("rd1_drop_mv")]
        figures = {("sp", "x_a"): {"s21_min_db": 9.0}}
        self.assertEqual(run.missing(figures, ["x_a"], columns),
                         ["x_a: sp.k_min", "x_a: headroom.rd1_drop_mv"])
        figures = {("sp", "x_a"): {"s21_min_db": 9.0, "k_min": 40.0},
                   ("headroom", "x_a"): {"rd1_drop_mv": 584.0}}
        self.assertEqual(run.missing(figures, ["x_a"], columns), [])
