#!/usr/bin/env python3
"""Every crossing of crossings/lna_crossings.toml through the benches, tabled in doc/crossings.md."""
import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import namedtuple

CONFIG = "crossings/lna_crossings.toml"
SCHEMATIC_CONFIG = "signoff/lna_schematic.toml"
OUT = "doc/crossings.md"
SUBSET_OUT = "build/crossings/crossings.md"
LOCKED = {"tt", "ss_hot", "ff_hot", "ff_cold", "ff_cold_low"}
RF_BENCHES = ["sp", "noise", "psr", "p1db", "function"]
SCHEMATIC_BENCHES = ["headroom"]
MODE_BENCHES = ["modes_sp", "noise_lg", "p1db_lg", "pd", "wake", "gs_settle"]
AXES = {"process": ["ss", "tt", "ff"], "vdd": [1.14, 1.26], "temp": [-40, 85],
        "res": ["bcs", "wcs"], "cap": ["bcs", "wcs"]}
GRID = math.prod(len(values) for values in AXES.values())

# judged: "limit" (its row's), "aim" (shown, never a miss) or "shown"; worse: the direction
# that the worst-crossing table looks for, or None
Column = namedtuple("Column", "bench figure heading digits judged worse")
RF_COLUMNS = [
    Column("sp", "s21_min_db", "S21 min (dB)", 2, "limit", "low"),
    Column("sp", "s21_ripple_db", "S21 ripple (dB)", 2, "aim", "high"),
    Column("sp", "s11_max_db", "S11 max (dB)", 1, "limit", "high"),
    Column("sp", "s22_max_db", "S22 max (dB)", 1, "aim", "high"),
    Column("noise", "nf_max_db", "NF max (dB)", 2, "limit", "high"),
    Column("sp", "k_min", "K min", 1, "limit", "low"),
    Column("sp", "delta_max", "abs(delta) max", 3, "limit", "high"),
    Column("psr", "psr_max_db", "PSR (dB)", 1, "limit", "high"),
    Column("p1db", "ip1db_dbm", "IP1dB (dBm)", 2, "limit", "low"),
    Column("function", "gain_db", "tone gain (dB)", 2, "limit", "low"),
]
SCHEMATIC_COLUMNS = [
    Column("headroom", "m1_margin_mv", "M1 (mV)", 0, "limit", "low"),
    Column("headroom", "m2_margin_mv", "M2 (mV)", 0, "limit", "low"),
    Column("headroom", "m3_margin_mv", "M3 (mV)", 0, "limit", "low"),
    Column("headroom", "m4_margin_mv", "M4 (mV)", 0, "limit", "low"),
    Column("headroom", "feed_margin_mv", "XMPR (mV)", 0, "limit", "low"),
    Column("headroom", "i_m1_ma", "M1 current (mA)", 2, "limit", None),
    Column("headroom", "rd1_drop_mv", "R_D1 drop (mV)", 0, "shown", "high"),
]
MODE_COLUMNS = [
    Column("modes_sp", "step_6g_db", "step at 6 GHz (dB)", 2, "limit", "low"),
    Column("modes_sp", "step_flat_db", "step flatness (dB)", 2, "limit", "high"),
    Column("modes_sp", "lg_s11_max_db", "low-gain S11 max (dB)", 1, "limit", "high"),
    Column("noise_lg", "nf_max_db", "low-gain NF max (dB)", 2, "limit", "high"),
    Column("p1db_lg", "ip1db_dbm", "low-gain IP1dB (dBm)", 2, "limit", "low"),
    Column("pd", "pd_current_ua", "power-down current (uA)", 3, "limit", "high"),
    Column("wake", "wake_dev_pct", "wake currents (%)", 3, "limit", "high"),
    Column("wake", "lg_power_mw", "low-gain power (mW)", 2, "shown", "high"),
    Column("gs_settle", "gs_settle_ns", "GS settle (ns)", 1, "limit", "high"),
]
AIMS = {"sp.s21_ripple_db": (None, 3.0), "sp.s22_max_db": (None, -8.0)}
# The specification asks for K above 1 and abs(delta) below 1, so equality misses
STRICT = {"sp.k_min", "sp.delta_max"}
LINE = re.compile(r"^(\w+) (\S+): (.*)$")
ITEM = re.compile(r"^(\w+)=(\S+)$")


class CrossingError(Exception):
    """A crossing, a limit or a figure is missing, garbled or disagrees with the configuration."""


def key(column):
    return f"{column.bench}.{column.figure}"


# ----------------------------------------------------------------------------- configuration
def read_toml(path):
    if not os.path.isfile(path):
        raise CrossingError(f"missing {path}")
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}")


def crossings(config):
    """The crossing names of a configuration, checked to be every combination of AXES once."""
    names, seen = [], {}
    for corner in config.get("corner", []):
        name = corner["name"]
        if name in LOCKED:
            raise CrossingError(f"crossing {name} has a locked corner's name")
        point = tuple(corner.get(axis) for axis in AXES)
        if point in seen:
            raise CrossingError(f"crossings {seen[point]} and {name} are the same point")
        seen[point] = name
        names.append(name)
    wanted = set(itertools.product(*AXES.values()))
    if set(seen) != wanted:
        missing = sorted(wanted - set(seen), key=str)
        extra = sorted(set(seen) - wanted, key=str)
        raise CrossingError(f"crossings are not every combination of {', '.join(AXES)}: "
                            f"missing {missing}, not in the grid {extra}")
    return names


def row_limits(specs, source):
    """{BENCH.NAME: (min, max)} of the rows that hold at every corner."""
    out = {}
    for spec in specs:
        if "corners" in spec or "samples" in spec or spec.get("stretch"):
            continue
        bounds = (spec.get("min"), spec.get("max"))
        if bounds == (None, None):
            raise CrossingError(f"{source}: row {spec.get('name')} has no limit")
        if spec["figure"] in out and out[spec["figure"]] != bounds:
            raise CrossingError(f"{source}: two limits for {spec['figure']}")
        out[spec["figure"]] = bounds
    return out


def mode_limits(specs, source):
    """{BENCH.NAME: (min, max)} of the mode benches' rows. A row held at every corner wins over
    one held at a few (pd_current's 50 uA over pd_current_tt's 10 uA), and a row held at a few
    corners stands where there is no other (gs_settle): the crossings judge every one."""
    out, everywhere = {}, set()
    for spec in specs:
        figure = spec.get("figure", "")
        if figure.split(".")[0] not in MODE_BENCHES or "samples" in spec or spec.get("stretch"):
            continue
        bounds = (spec.get("min"), spec.get("max"))
        if bounds == (None, None):
            raise CrossingError(f"{source}: row {spec.get('name')} has no limit")
        if "corners" not in spec:
            if figure in everywhere and out[figure] != bounds:
                raise CrossingError(f"{source}: two limits for {figure}")
            out[figure] = bounds
            everywhere.add(figure)
        elif figure not in everywhere:
            out[figure] = bounds
    return out


def limits(config, schematic):
    """The limits of the locked rows that the configuration includes, and of the schematic
    configuration's own rows and mode rows, checked against the columns."""
    locked = row_limits(read_toml(config["include"])["spec"], config["include"])
    found = dict(locked)
    own = [spec for spec in schematic.get("spec", [])
           if spec.get("figure", "").split(".")[0] not in MODE_BENCHES]
    for figure, bounds in row_limits(own, SCHEMATIC_CONFIG).items():
        if found.setdefault(figure, bounds) != bounds:
            raise CrossingError(f"{SCHEMATIC_CONFIG}: {figure} disagrees with the lock")
    found |= mode_limits(schematic.get("spec", []), SCHEMATIC_CONFIG)
    check_columns(locked, found)
    return found


def check_columns(locked, found):
    """Stop where a judged column has no row, or a locked row of a bench that runs here has no
    column."""
    columns = {key(c): c for c in RF_COLUMNS + SCHEMATIC_COLUMNS + MODE_COLUMNS}
    for name, column in columns.items():
        if column.judged == "limit" and name not in found:
            raise CrossingError(f"column {name} has no row that holds at every corner")
        if column.judged == "aim" and name not in AIMS:
            raise CrossingError(f"column {name} has no aim")
    benches = set(RF_BENCHES + SCHEMATIC_BENCHES + MODE_BENCHES)
    for name in locked:
        if name.split(".")[0] in benches and name not in columns:
            raise CrossingError(f"locked row figure {name} has no column")


# ----------------------------------------------------------------------------- figures
def parse(text, benches, corners):
    """{(bench, corner): {name: value}} of signoff sim's 'bench corner: name=value, ...' lines
    for these benches and corners, and the lines that could not be read."""
    figures, problems = {}, []
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in benches or match[2] not in corners:
            continue
        where = (match[1], match[2])
        if where in figures:
            problems.append(f"{match[1]} at {match[2]}: printed twice")
            continue
        values = {}
        for item in match[3].split(", "):
            pair = ITEM.match(item.strip())
            try:
                value = float(pair[2]) if pair else math.nan
            except ValueError:
                value = math.nan
            if math.isnan(value) or math.isinf(value) or pair[1] in values:
                problems.append(f"{match[1]} at {match[2]}: unreadable {match[3]!r}")
                values = None
                break
            values[pair[1]] = value
        if values is not None:
            figures[where] = values
    return figures, problems


def missing(figures, corners, columns):
    """'crossing: BENCH.NAME' for every figure a column needs and the runs did not give."""
    return [f"{corner}: {key(c)}" for corner in corners for c in columns
            if c.figure not in figures.get((c.bench, corner), {})]


def judge(value, bounds, strict=False):
    low, high = bounds
    if low is not None and (value <= low if strict else value < low):
        return False
    if high is not None and (value >= high if strict else value > high):
        return False
    return True


def cell(value, column, found):
    """A table cell and 'miss', 'aim' (beyond the aim) or 'ok'."""
    text = f"{value:.{column.digits}f}"
    if column.judged == "limit" and not judge(value, found[key(column)], key(column) in STRICT):
        return f"**{text}** miss", "miss"
    if column.judged == "aim" and not judge(value, AIMS[key(column)]):
        return f"*{text}*", "aim"
    return text, "ok"


def worst(figures, corners, column):
    """The worst value of a column over the crossings and its crossing (the first on a tie)."""
    values = [(figures[(column.bench, corner)][column.figure], corner) for corner in corners]
    pick = min if column.worse == "low" else max
    value = pick(v for v, _ in values)
    return value, next(corner for v, corner in values if v == value)


# ----------------------------------------------------------------------------- the table
def bound_text(bounds, strict):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"{'>' if strict else '>='} {low:g}"
    return f"{'<' if strict else '<='} {high:g}"


def short(corner):
    return corner[2:] if corner.startswith("x_") else corner


def grid(columns, figures, corners, found):
    lines = ["| crossing | " + " | ".join(c.heading for c in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    counts = {"miss": 0, "aim": 0, "ok": 0}
    for corner in corners:
        cells = [cell(figures[(c.bench, corner)][c.figure], c, found) for c in columns]
        for _, status in cells:
            counts[status] += 1
        lines.append(f"| {short(corner)} | " + " | ".join(text for text, _ in cells) + " |")
    return lines, counts


def words(column, bounds, strict=False):
    """'S21 min >= 8 dB' from a column's heading and its bounds."""
    name, _, unit = column.heading.partition(" (")
    unit = unit.rstrip(")")
    return f"{name} {bound_text(bounds, strict)}" + (f" {unit}" if unit else "")


def table(figures, corners, commit, found):
    limit_words = ", ".join(words(c, found[key(c)], key(c) in STRICT)
                            for c in RF_COLUMNS if c.judged == "limit")
    margins = {found[key(c)] for c in SCHEMATIC_COLUMNS
               if c.judged == "limit" and c.figure.endswith("_margin_mv")}
    headroom_words = ", ".join(
        [f"headroom {bound_text(b, False)} mV" for b in sorted(margins, key=str)] +
        [words(c, found[key(c)]) for c in SCHEMATIC_COLUMNS
         if c.judged == "limit" and not c.figure.endswith("_margin_mv")])
    aim_words = " and ".join(words(c, AIMS[key(c)]) for c in RF_COLUMNS if c.judged == "aim")
    rf, rf_counts = grid(RF_COLUMNS, figures, corners, found)
    schematic, schematic_counts = grid(SCHEMATIC_COLUMNS, figures, corners, found)
    modes, mode_counts = grid(MODE_COLUMNS, figures, corners, found)
    mode_words = ", ".join(words(c, found[key(c)]) for c in MODE_COLUMNS if c.judged == "limit")
    misses = rf_counts["miss"] + schematic_counts["miss"] + mode_counts["miss"]
    text = [
        "# Crossings of the LNA",
        "",
        f"Generated by crossings/run.py (`make crossings`) on commit {commit}; do not edit.",
        "",
        f"The tables hold {len(corners)} of the {GRID} crossings of process (ss, tt, ff), supply "
        "(1.14, 1.26 V), temperature (-40, 85 C) and the rppd and cap_cmim corners (b: bcs, "
        "w: wcs), each run once without mismatch samples.",
        "",
        "## RF figures, extracted core",
        "",
        "The RF columns come from the extracted core: the project's extracted netlist of lna_core "
        "with its wiring scaled by cap_cpara, plus the four inductor models, through the benches "
        f"{', '.join(RF_BENCHES)}. A figure in bold misses its locked row ({limit_words}). The "
        f"ripple and S22 are compared with the project's aims ({aim_words}). A figure beyond its "
        "aim is in italics and is not counted as a miss.",
        "",
        *rf,
        "",
        "## Headroom, schematic",
        "",
        "The headroom columns come from the schematic (the block files with the extraction's wire "
        "loads), because the headroom bench probes devices by name. Headroom is VDS - VDSAT after "
        "power-up, M1's current is its peaking coil's, and the R_D1 drop is v(VDDF) - v(D1T) at "
        f"the same instant. A figure in bold misses its row ({headroom_words}).",
        "",
        *schematic,
        "",
        "## Modes, extracted core",
        "",
        "The mode columns come from the same extracted core through the benches "
        f"{', '.join(MODE_BENCHES)}: the gain step and low gain, power-down entered from settled "
        "high gain, wake into either mode, and the envelope of a 6 GHz tone after a GS edge. A "
        f"figure in bold misses its row ({mode_words}); each row is judged here at every "
        "crossing, also where the sign-off configuration holds it at a few corners.",
        "",
        *modes,
        "",
        "## Worst crossings",
        "",
        "| figure | limit | worst | crossing |",
        "|---|---|---|---|",
    ]
    for column in RF_COLUMNS + SCHEMATIC_COLUMNS + MODE_COLUMNS:
        if column.worse is None:
            continue
        value, corner = worst(figures, corners, column)
        name = key(column)
        bound = (bound_text(found[name], name in STRICT) if column.judged == "limit" else
                 f"{bound_text(AIMS[name], False)} (aim)" if column.judged == "aim" else "-")
        text.append(f"| {name} | {bound} | {value:.{column.digits}f} | {short(corner)} |")
    text += ["", f"Figures that miss their limit: {misses}. Ripple and S22 figures beyond their "
             f"aims: {rf_counts['aim']}.", ""]
    return "\n".join(text), misses


# ----------------------------------------------------------------------------- running
def simulate(benches, corners, jobs, out, schematic):
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0",
           "-j", str(jobs), "--out", out] + (["--schematic"] if schematic else [])
    print(" ".join(cmd), flush=True)
    done = subprocess.run(cmd, capture_output=True, text=True)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out + ".log", "w") as fh:
        fh.write(done.stdout + done.stderr)
    # signoff sim exits 1 when a locked row misses at a crossing, which is a result here
    if done.returncode not in (0, 1):
        raise CrossingError(f"signoff sim exited {done.returncode}: {done.stderr.strip()[-2000:]}")
    return parse(done.stdout, benches, corners)


def commit_text():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise CrossingError("not in a git checkout: no commit to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "benches", "layout", "crossings",
                            "signoff"], capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes in ip/, benches/, layout/, crossings/ or signoff/"
    return commit


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings/run.py")
    parser.add_argument("-j", "--jobs", type=int, default=6, help="cores for signoff sim")
    parser.add_argument("--only", help="these crossings, with commas between them (default: all)")
    parser.add_argument("--out", help=f"the table (default: {OUT}, or {SUBSET_OUT} with --only)")
    args = parser.parse_args(argv[1:])
    try:
        config = read_toml(CONFIG)
        names = crossings(config)
        found = limits(config, read_toml(SCHEMATIC_CONFIG))
        corners = names
        if args.only:
            wanted = [n if n.startswith("x_") else "x_" + n for n in args.only.split(",")]
            unknown = [n for n in wanted if n not in names]
            if unknown:
                raise CrossingError(f"no such crossing in {CONFIG}: {', '.join(unknown)}")
            if len(set(wanted)) != len(wanted):
                raise CrossingError("--only names a crossing twice")
            corners = wanted
        out = args.out or (SUBSET_OUT if args.only else OUT)
        commit = commit_text()
        figures, problems = simulate(RF_BENCHES, corners, args.jobs, "build/crossings/rf", False)
        more, more_problems = simulate(SCHEMATIC_BENCHES, corners, args.jobs,
                                       "build/crossings/headroom", True)
        figures.update(more)
        problems += more_problems
        more, more_problems = simulate(MODE_BENCHES, corners, args.jobs, "build/crossings/modes", False)
        figures.update(more)
        problems += more_problems
        lost = missing(figures, corners, RF_COLUMNS + SCHEMATIC_COLUMNS + MODE_COLUMNS)
        if problems or lost:
            for line in problems + [f"no figure at {item}" for item in lost]:
                print(f"crossings: {line}", file=sys.stderr)
            raise CrossingError(f"{len(problems)} unreadable lines and {len(lost)} missing "
                                f"figures; {out} not written (logs in build/crossings/)")
        text, misses = table(figures, corners, commit, found)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as fh:
        fh.write(text)
    print(f"{out}: {len(corners)} of {GRID} crossings, figures that miss their limit: {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
