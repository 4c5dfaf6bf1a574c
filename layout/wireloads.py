#!/usr/bin/env python3
"""The schematic view's wire loads (ip/lna_wires.sp) from lna_core's extraction."""
import argparse
import re
import sys

CORE = "lna_core"
BLOCK_FILES = ["ip/lna_core.sp", "ip/lna_vddf.sp", "ip/lna_bias.sp", "ip/lna_cg.sp", "ip/lna_cs.sp",
               "ip/lna_sf.sp", "ip/lna_step.sp"]
GROUND = "VSS"
KEEP_FF = 0.5
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
FLOAT = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+\S+\s*$", re.IGNORECASE)


class WireError(Exception):
    pass


def suffix(name):
    return f"{name}_wires"


# ----------------------------------------------------------------------------- reading
def read_extracted(lines):
    """Capacitors [(a, b, farads)] and floating nets from Magic's flat netlist, net names as Magic
    writes them."""
    caps, floating, devices = [], set(), set()
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != CORE:
                raise WireError(f"line {number}: subcircuit {words[1]}, expected {CORE}")
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            m = CAP.match(line)
            if not m or float(m.group(3)) <= 0:
                raise WireError(f"line {number}: not a capacitor with a positive value: {line.strip()!r}")
            caps.append((m.group(1), m.group(2), float(m.group(3))))
        elif head.startswith("rfloat"):
            m = FLOAT.match(line)
            if not m:
                raise WireError(f"line {number}: not a floating-net resistor: {line.strip()!r}")
            floating.add(m.group(1))
        elif head.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            devices.update(nodes)
        else:
            raise WireError(f"line {number}: unexpected card: {line.strip()!r}")
    if not caps:
        raise WireError("no capacitor in the extracted netlist")
    if floating & devices:
        raise WireError(f"floating nets that touch a device: {sorted(floating & devices)}")
    return caps, floating


def read_blocks(texts):
    """{subcircuit: (ports, nets in order of appearance, [(instance, nodes, model)])}."""
    blocks = {}
    for source, text in texts:
        current = None
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                ports = words[2:]
                blocks[current] = (ports, list(ports), [])
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                plain = [i for i, w in enumerate(words) if "=" not in w]
                model = words[plain[-1]]
                nodes = words[1:plain[-1]]
                if not nodes:
                    raise WireError(f"{source}:{number}: instance without nodes")
                _, nets, instances = blocks[current]
                nets += [n for n in nodes if n not in nets]
                instances.append((words[0], nodes, model))
    return blocks


# ----------------------------------------------------------------------------- reduction
def eliminate(caps, floating):
    """The capacitors with every floating net taken out by the star-mesh transform, which is
    exact for a net that only capacitors touch: C_ab = C_a C_b / sum C."""
    caps = list(caps)
    for net in sorted(floating):
        star = [(b if a == net else a, c) for a, b, c in caps if net in (a, b)]
        caps = [(a, b, c) for a, b, c in caps if net not in (a, b)]
        total = sum(c for _, c in star)
        for i, (a, ca) in enumerate(star):
            for b, cb in star[i + 1:]:
                if a != b:
                    caps.append((a, b, ca * cb / total))
    return caps


def scopes(blocks):
    """{extracted net, lower case: (subcircuit, net name there)} for the core's nets and each
    block's own nets, and {(instance subcircuit, core net): port name} for the block ports."""
    if CORE not in blocks:
        raise WireError(f"no .subckt {CORE} in the block files")
    ports, nets, instances = blocks[CORE]
    where = {n.lower(): (CORE, n) for n in nets}
    reach = {}
    used = set()
    for name, nodes, model in instances:
        if model not in blocks:
            continue
        if model in used:
            raise WireError(f"{model} is placed twice in {CORE}; its wire loads would be shared")
        used.add(model)
        inner_ports, inner_nets, _ = blocks[model]
        if len(nodes) != len(inner_ports):
            raise WireError(f"{name}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
        for port, node in zip(inner_ports, nodes):
            reach.setdefault((model, node.lower()), port)
        for net in inner_nets:
            if net not in inner_ports:
                where[f"{name}_{net}".lower()] = (model, net)
    return where, reach


def place(caps, blocks, keep):
    """{subcircuit: ({net: ground F}, {(net, net): coupling F})}. A coupling of at least `keep`
    farads stays one where both nets are seen from one subcircuit; any other goes to ground on
    both sides, which is what it is against a quiet net."""
    where, reach = scopes(blocks)
    loads = {}

    def scope(net):
        if net == GROUND:
            return None
        if net.lower() not in where:
            raise WireError(f"extracted net {net} is no net of the block files")
        return where[net.lower()]

    def ground(owner, c):
        sub, net = owner
        grounds = loads.setdefault(sub, ({}, {}))[0]
        grounds[net] = grounds.get(net, 0.0) + c

    for a, b, c in caps:
        sa, sb = scope(a), scope(b)
        if sa is None or sb is None:
            ground(sa or sb, c)
            continue
        pair = None
        if sa[0] == sb[0]:
            pair = (sa[0], sa[1], sb[1])
        elif sa[0] == CORE and (sb[0], sa[1].lower()) in reach:
            pair = (sb[0], reach[(sb[0], sa[1].lower())], sb[1])
        elif sb[0] == CORE and (sa[0], sb[1].lower()) in reach:
            pair = (sa[0], sa[1], reach[(sa[0], sb[1].lower())])
        if pair and c >= keep and pair[1] != pair[2]:
            sub, x, y = pair
            key = tuple(sorted((x, y), key=lambda n: blocks[sub][1].index(n)))
            couplings = loads.setdefault(sub, ({}, {}))[1]
            couplings[key] = couplings.get(key, 0.0) + c
        else:
            ground(sa, c)
            ground(sb, c)
    return loads


# ----------------------------------------------------------------------------- writing
def ports_of(sub, blocks, load):
    grounds, couplings = load
    used = set(grounds) | {n for pair in couplings for n in pair} | {GROUND}
    return [n for n in blocks[sub][1] if n in used]


def femto(c):
    return f"{c * 1e15:.4g}f"


def write(loads, blocks, source, keep, extracted):
    text = [f"* generated by layout/wireloads.py from {source}; do not edit\n",
            f"* {len(extracted)} wiring capacitors, {sum(c for _, _, c in extracted) * 1e15:.1f} fF; "
            f"couplings under {keep * 1e15:g} fF and those between two blocks' own nets go to ground "
            f"on both sides; each follows cap_cpara, as in the extracted core\n"]
    order = [CORE] + [b for b in blocks if b != CORE and b in loads]
    for sub in order:
        if sub not in loads:
            continue
        grounds, couplings = loads[sub]
        nets = blocks[sub][1]
        text.append(f"\n.subckt {suffix(sub)} {' '.join(ports_of(sub, blocks, loads[sub]))}\n")
        for net in sorted(grounds, key=nets.index):
            text.append(f"Cg_{net} {net} {GROUND} {femto(grounds[net])} m={{cap_cpara}}\n")
        for (a, b) in sorted(couplings, key=lambda p: (nets.index(p[0]), nets.index(p[1]))):
            text.append(f"Cc_{a}_{b} {a} {b} {femto(couplings[(a, b)])} m={{cap_cpara}}\n")
        text.append(f".ends {suffix(sub)}\n")
    return "".join(text)


def check_instances(loads, blocks):
    """Messages for every subcircuit whose wire-load instance is missing or has other nodes."""
    problems = []
    for sub in blocks:
        wanted = ports_of(sub, blocks, loads[sub]) if sub in loads else None
        placed = [nodes for _, nodes, model in blocks[sub][2] if model == suffix(sub)]
        if wanted is None and placed:
            problems.append(f"{sub} places {suffix(sub)}, which has no loads")
        elif wanted is not None and placed != [wanted]:
            problems.append(f"{sub} needs one instance 'XW {' '.join(wanted)} {suffix(sub)}'")
    return problems


def generate(extracted_lines, block_texts, source, keep=KEEP_FF * 1e-15):
    caps, floating = read_extracted(extracted_lines)
    blocks = read_blocks(block_texts)
    loads = place(eliminate(caps, floating), blocks, keep)
    return write(loads, blocks, source, keep, caps), check_instances(loads, blocks)


def main(argv):
    parser = argparse.ArgumentParser(description="wire loads of lna_core from its extraction")
    parser.add_argument("extracted", help="Magic's netlist, build/extracted/lna_core.spice")
    parser.add_argument("out", help="the include, ip/lna_wires.sp")
    parser.add_argument("--check", action="store_true", help="fail if OUT differs from what would be written")
    parser.add_argument("--blocks", nargs="+", default=BLOCK_FILES, help="the block files")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.extracted) as fh:
            extracted = fh.readlines()
        texts = []
        for path in args.blocks:
            with open(path) as fh:
                texts.append((path, fh.read()))
        text, problems = generate(extracted, texts, args.extracted)
    except (OSError, WireError) as e:
        print(f"wireloads: {e}", file=sys.stderr)
        return 1
    for p in problems:
        print(f"wireloads: {p}", file=sys.stderr)
    if args.check:
        try:
            with open(args.out) as fh:
                same = fh.read() == text
        except OSError as e:
            print(f"wireloads: {e}", file=sys.stderr)
            return 1
        if not same:
            print(f"wireloads: {args.out} is not what the extraction gives; "
                  f"run python3 layout/wireloads.py {args.extracted} {args.out}", file=sys.stderr)
            return 1
        print(f"wireloads: {args.out} matches {args.extracted}")
        return 1 if problems else 0
    with open(args.out, "w") as fh:
        fh.write(text)
    print(f"wireloads: wrote {args.out}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
