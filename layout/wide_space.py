#!/usr/bin/env python3
"""Space beside wide metal, M1.e-f and Mn.e-f, which the kit's KLayout deck does not report."""
import json
import os
import sys

import klayout.db as db

# The deck checks these as a metal's separation from its own wide part, which KLayout answers
# with no pair at all, so they are checked here by space between edges instead.
METALS = [("M1", (8, 0), "M1"), ("M2", (10, 0), "Mn"), ("M3", (30, 0), "Mn"), ("M4", (50, 0), "Mn"),
          ("M5", (67, 0), "Mn")]
RULES_JSON = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                          "sg13g2_tech_default.json")


class CheckError(Exception):
    pass


def kit_rules(path=None):
    """[(rule, layer, width, run, space)] in um, from the kit's rule values."""
    if path is None:
        if not os.environ.get("PDK_ROOT"):
            raise CheckError("PDK_ROOT is not set")
        path = os.path.join(os.environ["PDK_ROOT"], RULES_JSON)
    try:
        with open(path) as fh:
            values = json.load(fh)["drc_rules"]
        rules = []
        for metal, layer, key in METALS:
            for suffix in ("e", "f"):
                k = f"{key}_{suffix}"
                rules.append((f"{metal}.{suffix}", layer, float(values[k + "_w"]), float(values[k + "_cr"]),
                              float(values[k])))
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise CheckError(f"kit rule values {path}: {err}") from err
    return rules


def hits(layout, rules):
    """[(rule, x, y, space)] in um, one for each pair of facing edges closer than the rule allows,
    where one edge bounds a part wider than the rule's width and the two run side by side for
    more than the rule's run."""
    top = layout.top_cells()
    if len(top) != 1:
        raise CheckError(f"{len(top)} top cells")
    top, dbu, found = top[0], layout.dbu, []
    for rule, (layer, datatype), width, run, space in rules:
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise CheckError(f"no {layer}/{datatype} ({rule.split('.')[0]}) in the layout")
        metal = db.Region(top.begin_shapes_rec(index))
        metal.merge()
        if metal.is_empty():
            raise CheckError(f"no shape on {layer}/{datatype} ({rule.split('.')[0]})")
        half = round(width / 2 / dbu)
        wide_edges = metal.sized(-half).sized(half).edges() & metal.edges()
        pairs = wide_edges.separation_check(metal.edges(), round(space / dbu), False, db.Metrics.Projection,
                                            None, round(run / dbu) + 1, None)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((str(pair.first.bbox()), str(pair.second.bbox()))))
            if key in seen:
                continue
            seen.add(key)
            centre = pair.bbox().center()
            found.append((rule, round(centre.x * dbu, 4), round(centre.y * dbu, 4),
                          round(pair.distance() * dbu, 4)))
    return sorted(found)


def check(gds, rules):
    if not os.path.isfile(gds):
        raise CheckError(f"missing {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise CheckError(f"{gds}: {err}") from err
    return hits(layout, rules)


def main(argv):
    if len(argv) != 2:
        print("usage: wide_space.py GDS", file=sys.stderr)
        return 2
    try:
        rules = kit_rules()
        found = check(argv[1], rules)
    except CheckError as err:
        print(f"wide_space: FAIL: {err}", file=sys.stderr)
        return 2
    for rule, x, y, space in found:
        print(f"{rule}: space {space:g} um at ({x:g}, {y:g})")
    for rule, _, width, run, space in rules:
        count = sum(1 for f in found if f[0] == rule)
        print(f"{rule} (space {space:g} um beside wider than {width:g} um over more than {run:g} um): "
              f"{count} violation{'s' if count != 1 else ''}")
    print(f"wide_space: {'FAIL' if found else 'PASS'} {argv[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
