#!/usr/bin/env python3
"""Print the schematic view's S21, NF and IP1dB beside the extracted core's, from one sign-off run."""
import csv
import math
import os
import sys

CORNERS = ["tt", "ss_hot", "ff_hot", "ff_cold", "ff_cold_low"]
FIGURES = [  # row, label, unit, aim on |schematic - extracted|
    ("s21", "S21, lowest 3.1-10.6 GHz", "dB", 0.5),
    ("nf", "NF, highest 3.1-10.6 GHz", "dB", 0.2),
    ("p1db", "input P1dB at 6 GHz", "dBm", 0.5),
]
HEADER = ["row", "where", "value", "unit", "netlist"]


class CompareError(Exception):
    pass


def read(path):
    """{(row, corner): value} of the rows in FIGURES at each corner, mismatch samples left out."""
    if not os.path.isfile(path):
        raise CompareError(f"missing {path}; run signoff first")
    wanted = {row for row, _, _, _ in FIGURES}
    got = {}
    with open(path, newline="") as fh:
        records = list(csv.reader(fh))
    if not records or records[0] != HEADER:
        raise CompareError(f"{path}: not a values.csv header")
    for number, rec in enumerate(records[1:], 2):
        if len(rec) != len(HEADER):
            raise CompareError(f"{path}:{number}: {len(rec)} fields, expected {len(HEADER)}")
        row, where, value = rec[0], rec[1], rec[2]
        if row not in wanted or " sample" in where:
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise CompareError(f"{path}:{number}: {row} at {where} is not a number: {value!r}")
        if not math.isfinite(number_value):
            raise CompareError(f"{path}:{number}: {row} at {where} is {value}")
        if (row, where) in got:
            raise CompareError(f"{path}:{number}: {row} at {where} twice")
        got[(row, where)] = number_value
    for row, _, _, _ in FIGURES:
        for corner in CORNERS:
            if (row, corner) not in got:
                raise CompareError(f"{path}: no {row} at {corner}")
    return got


def compare(schematic, extracted):
    """Lines of the table, and the (row, corner, difference) outside their aims."""
    lines = ["| figure | netlist | " + " | ".join(CORNERS) + " | largest difference | aim |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    outside = []
    for row, label, unit, aim in FIGURES:
        differences = [schematic[(row, c)] - extracted[(row, c)] for c in CORNERS]
        largest = max(range(len(CORNERS)), key=lambda i: abs(differences[i]))
        for name, got in (("schematic", schematic), ("extracted", extracted)):
            cells = " | ".join(f"{got[(row, c)]:.2f}" for c in CORNERS)
            lines.append(f"| {label} ({unit}) | {name} | {cells} | | |")
        cells = " | ".join(f"{d:+.2f}" for d in differences)
        lines.append(f"| {label} ({unit}) | difference | {cells} | "
                     f"{differences[largest]:+.2f} at {CORNERS[largest]} | {aim:g} |")
        outside += [(row, c, d) for c, d in zip(CORNERS, differences) if abs(d) > aim]
    return lines, outside


def main(argv):
    schematic = argv[1] if len(argv) > 1 else "build/signoff/lna_schematic/spec/values.csv"
    extracted = argv[2] if len(argv) > 2 else "build/signoff/lna/spec/values.csv"
    try:
        lines, outside = compare(read(schematic), read(extracted))
    except (OSError, CompareError) as e:
        print(f"compare.py: {e}", file=sys.stderr)
        return 1
    print(f"---- schematic ({schematic}) against the extracted core ({extracted})")
    print("\n".join(lines))
    if outside:
        print("outside the aims (printed, not judged): " +
              ", ".join(f"{row} at {corner} {d:+.2f}" for row, corner, d in outside))
    else:
        print("every difference within its aim")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
