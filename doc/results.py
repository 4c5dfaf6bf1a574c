#!/usr/bin/env python3
"""Write the README's results table from the sign-off runs of the schematic and extracted core."""
import csv
import math
import os
import re
import sys

CORNERS = ["tt", "ss_hot", "ff_hot", "ff_cold", "ff_cold_low"]
LABELS = {  # row: label, unit, limit
    "s21": ("S21, lowest 3.1-10.6 GHz", "dB", ">= 8"),
    "s11": ("S11, highest 3.1-10.6 GHz", "dB", "<= -7"),
    "nf": ("NF, highest 3.1-10.6 GHz", "dB", "<= 6"),
    "k": ("K, lowest 0.1-20 GHz", "", "> 1"),
    "delta": ("abs(delta), highest 0.1-20 GHz", "", "< 1"),
    "psr": ("supply to output, highest 1 MHz-10.6 GHz", "dB", "<= -12"),
    "p1db": ("input P1dB at 6 GHz", "dBm", ">= -20"),
    "power": ("supply power", "mW", "<= 20 (tt)"),
    "function": ("6 GHz tone gain from power-up", "dB", ">= 8"),
    "s21_mismatch": ("S21, lowest over 16 mismatch samples", "dB", ">= 8 (ss_hot)"),
    "p1db_mismatch": ("input P1dB over 8 mismatch samples", "dBm", ">= -20 (ff_cold_low)"),
    "model_s21": ("model S21 at 6 GHz against the transistors, abs. difference", "dB", "<= 1"),
    "nf_6g_stretch": ("NF at 6 GHz (stretch)", "dB", "<= 4.5 (tt)"),
    "s21_ripple": ("S21 ripple 3.1-10.6 GHz (own row at tt)", "dB", "<= 2 (tt), aim <= 3"),
    "s22": ("S22, highest 3.1-10.6 GHz (no row)", "dB", ""),
    "m1_headroom": ("M1 VDS - VDSAT (own row)", "mV", ">= 50"),
    "m2_headroom": ("M2 VDS - VDSAT (own row)", "mV", ">= 50"),
    "m3_headroom": ("M3 VDS - VDSAT (own row)", "mV", ">= 50"),
    "m4_headroom": ("M4 VDS - VDSAT (own row)", "mV", ">= 50"),
    "feed_headroom": ("XMPR VSD - VSDSAT (own row)", "mV", ">= 50"),
    "i_m1": ("M1 current (own row)", "mA", "2.55-3.45"),
    "i_m2": ("M2 current (own row)", "mA", "4.25-5.75"),
    "i_m3": ("follower current (own row)", "mA", "4.93-6.67"),
    "power_corners": ("supply power, every corner (own row)", "mW", "<= 20"),
    "step_6g": ("gain step at 6 GHz, high minus low gain (own row)", "dB", "10-14"),
    "step_flat": ("gain step's departure from its 6 GHz value, 3.1-10.6 GHz (own row)", "dB", "<= 1.5"),
    "s11_lg": ("low gain: S11, highest 3.1-10.6 GHz (own row)", "dB", "<= -7"),
    "k_lg": ("low gain: K, lowest 0.1-20 GHz (own row)", "", "> 1"),
    "delta_lg": ("low gain: abs(delta), highest 0.1-20 GHz (own row)", "", "< 1"),
    "nf_lg": ("low gain: NF, highest 3.1-10.6 GHz (own row)", "dB", "<= 15"),
    "psr_lg": ("low gain: supply to output, highest (own row)", "dB", "<= -12"),
    "p1db_lg": ("low gain: input P1dB at 6 GHz (own row)", "dBm", ">= -10"),
    "pd_current_tt": ("power-down: supply current beyond IBIAS (own row)", "uA", "<= 10 (tt)"),
    "pd_current": ("power-down: supply current beyond IBIAS, every corner (own row)", "uA", "<= 50"),
    "pd_open": ("power-down with EN open: supply current beyond IBIAS (own row)", "uA", "<= 50"),
    "pd_nodes": ("power-down: gate and bias nets, farthest from their rails (own row)", "mV", "<= 50"),
    "ibias_room": ("power-down: VDD - V(IBIAS) left to the reference (own row)", "V", ">= 0.3"),
    "wake_dev": ("wake: stage currents 1 us after EN rises, off settled (own row)", "%", "<= 2"),
    "wake_tone": ("wake: 6 GHz tone against the mode's ac gain (own row)", "dB", "<= 0.5"),
    "startup_dev": ("start-up: stage currents off a fast power-up (own row)", "%", "<= 2"),
    "startup_i_m1": ("start-up: M1 current (own row)", "mA", "2.55-3.45"),
    "startup_i_m2": ("start-up: M2 current (own row)", "mA", "4.25-5.75"),
    "startup_i_m3": ("start-up: follower current (own row)", "mA", "4.93-6.67"),
    "gs_settle": ("GS edge: 6 GHz envelope within 0.5 dB of the new mode (own row)", "ns", "<= 50"),
    "lg_power": ("low gain: supply power (no row)", "mW", ""),
    "en_pulldown": ("EN pull-down current at EN = 1 (no row)", "uA", ""),
    "nf_mismatch": ("NF, highest over 16 mismatch samples (own row)", "dB", "<= 6 (ss_hot)"),
    "pd_isolation": ("power-down: S21, highest 3.1-10.6 GHz (own row)", "dB", "<= -30"),
    "model_s21_lg": ("model S21 at 6 GHz in low gain against the transistors, abs. difference (own row)",
                     "dB", "<= 1"),
    "model_settle": ("model settle time minus the transistors', least of three edges (own row)", "ns", ">= 0"),
}
SKIP = {"function_tt"}  # the same figure as function, at tt alone
# rows printed at every corner from the sp bench's own figures, whatever corners a row judges
FIGURES = {"s21_ripple": ("sp", "s21_ripple_db"), "s22": ("sp", "s22_max_db"),
           "lg_power": ("wake", "lg_power_mw"), "en_pulldown": ("pd", "en_pulldown_ua")}
AIMS = {"s21_ripple": "aim <= 3", "s22": "aim <= -8", "lg_power": "printed",
        "en_pulldown": "printed"}  # shown, never judged
OWN = {"s21_ripple", "m1_headroom", "m2_headroom", "m3_headroom", "m4_headroom", "feed_headroom",
       "i_m1", "i_m2", "i_m3", "power_corners", "lg_power", "en_pulldown"}
OWN |= {row for row in LABELS if row.endswith("_lg") or row.startswith(("step_", "pd_", "wake_",
                                                                           "startup_"))}
OWN |= {"ibias_room", "gs_settle", "nf_mismatch", "model_s21_lg", "model_settle"}
LOWER_IS_WORSE = {"s21", "k", "p1db", "function", "s21_mismatch", "p1db_mismatch", "k_lg",
                  "p1db_lg", "ibias_room", "model_settle"}
BEGIN = "<!-- results: generated by doc/results.py from sign-off runs; do not edit by hand -->"
END = "<!-- end of results -->"


def read(values_csv):
    """{(row, corner): worst value} and the netlist kinds named, from one values.csv."""
    if not os.path.isfile(values_csv):
        sys.exit(f"results.py: missing {values_csv}; run signoff first")
    got, nets, order = {}, set(), []
    with open(values_csv) as fh:
        for rec in csv.DictReader(fh):
            row = rec["row"]
            if row not in order:
                order.append(row)
            corner = rec["where"].split(" sample")[0]
            if not rec["value"]:
                continue
            v = float(rec["value"])
            key = (row, corner)
            if key in got:
                v = min(v, got[key]) if row in LOWER_IS_WORSE else max(v, got[key])
            got[key] = v
            nets.add(rec["netlist"])
    return got, nets, order


def bench_figures(values_csv, got):
    """The FIGURES rows at every corner, from each run's post.log of the bench, added to got;
    where values.csv has the same row at a corner, the two must agree."""
    folder = os.path.dirname(values_csv)
    for row, (bench, name) in FIGURES.items():
        for corner in CORNERS:
            log = os.path.join(folder, bench, corner, "post.log")
            if not os.path.isfile(log):
                sys.exit(f"results.py: missing {log}")
            with open(log) as fh:
                found = [m[2] for m in (re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line) for line in fh)
                         if m and m[1] == name]
            if len(found) != 1:
                sys.exit(f"results.py: {log} has {len(found)} lines of {name}, expected one")
            try:
                value = float(found[0])
            except ValueError:
                sys.exit(f"results.py: {log}: {name} is not a number: {found[0]!r}")
            if not math.isfinite(value):
                sys.exit(f"results.py: {log}: {name} is {value}")
            if (row, corner) in got and abs(got[(row, corner)] - value) > 1e-3 * max(1.0, abs(value)):
                sys.exit(f"results.py: {row} at {corner} is {got[(row, corner)]} in {values_csv} "
                         f"and {value} in {log}")
            got[(row, corner)] = value
    return got


def table(runs):
    lines = ["| row | limit | netlist | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    order = []
    for _, (_, _, o) in runs:
        order += [r for r in o if r not in order and r not in SKIP]
    order += [r for r in FIGURES if r not in order]
    for row in order:
        text, unit, limit = LABELS.get(row, (row, "", ""))
        for name, (got, _, judged) in runs:
            if not any((row, c) in got for c in CORNERS):
                continue
            shown = AIMS[row] if row in FIGURES and row not in judged else limit
            fmt = "{:.3f}" if row == "delta" else "{:.5f}" if row == "model_s21" else "{:.5f}" if row == "model_s21_lg" else "{:.3f}" if row == "model_settle" else "{:.2f}"
            cells = [fmt.format(got[(row, c)]) if (row, c) in got else "-" for c in CORNERS]
            u = f" {unit}" if unit else ""
            lines.append(f"| {text} | {shown}{u} | {name} | " + " | ".join(cells) + " |")
    return lines


def main(argv):
    schematic = argv[1] if len(argv) > 1 else "build/signoff/lna_schematic/spec/values.csv"
    extracted = argv[2] if len(argv) > 2 else "build/signoff/lna/spec/values.csv"
    readme = argv[3] if len(argv) > 3 else "README.md"
    runs = [("schematic", read(schematic)), ("extracted", read(extracted))]
    for name, (got, nets, _) in runs:
        if not got:
            sys.exit(f"results.py: no figure in the {name} run")
    for (_, (got, _, _)), path in zip(runs, (schematic, extracted)):
        bench_figures(path, got)
    for row in LABELS:
        if row in OWN or row in FIGURES:
            continue
        if not any((row, c) in runs[1][1][0] for c in CORNERS):
            sys.exit(f"results.py: locked row {row} has no extracted figure")
    text = open(readme).read()
    if BEGIN not in text or END not in text:
        sys.exit(f"results.py: {readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = "\n".join(table(runs))
    open(readme, "w").write(head + BEGIN + "\n" + body + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
