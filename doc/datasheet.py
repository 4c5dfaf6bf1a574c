#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from one set of sign-off runs (make datasheet)."""
import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import rfmeas  # noqa: E402
import compare  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_hot", "ff_cold", "ff_cold_low"]
RUNS = {  # run name: what its netlist is, the netlist column signoff writes for it
    "lna": ("extracted", "configured"),
    "lna_schematic": ("schematic", "schematic"),
    "lna_core": ("extracted", "layout"),
}
MODEL_FIGURES = ["s21_err_db", "model_s21_3g1_db", "model_s21_6g_db", "model_s21_10g6_db",
                 "model_nf_6g_db", "model_ip1db_dbm", "transistor_s21_3g1_db",
                 "transistor_s21_6g_db", "transistor_s21_10g6_db", "transistor_nf_6g_db",
                 "transistor_ip1db_dbm"]
MODEL_MODE_FIGURES = ["s21_lg_err_db", "settle_margin_ns", "lg_fit_poles", "pd_fit_poles",
                      "en_rise_ns", "gs_rise_ns", "gs_fall_ns",
                      "transistor_wake_ns", "model_wake_ns", "transistor_settle_lg_ns", "model_settle_lg_ns",
                      "transistor_settle_hg_ns", "model_settle_hg_ns"]
MODEL_MODE_FIGURES += [f"{state}_{kind}_s21_6g_db" for state in ("hg", "lg", "pd") for kind in ("model", "transistor")]
MODEL_MODE_FIGURES += [f"{state}_s21_band_err_db" for state in ("hg", "lg", "pd")]
MODEL_MODE_FIGURES += [f"{state}_{kind}_{name}" for state in ("hg", "lg") for kind in ("model", "transistor")
                       for name in ("nf_6g_db", "ip1db_dbm")]
LABELS = {  # row: parameter, conditions
    "s21": ("S21", "lowest, 3.1-10.6 GHz"),
    "s11": ("S11", "highest, 3.1-10.6 GHz"),
    "nf": ("Noise figure", "highest, 3.1-10.6 GHz, source at 290 K"),
    "k": ("Stability factor K", "lowest, 0.1-20 GHz"),
    "delta": ("abs(delta)", "highest, 0.1-20 GHz"),
    "psr": ("Supply to output gain", "highest, 1 MHz-10.6 GHz, into 50 ohm"),
    "p1db": ("Input P1dB", "6 GHz, transient power sweep"),
    "power": ("Supply power", "1.2 V, 27 C, tt, high gain, with the 100 uA reference"),
    "function_tt": ("6 GHz tone gain from power-up", "-30 dBm, typical corner alone"),
    "function": ("6 GHz tone gain from power-up", "-30 dBm, every corner"),
    "s21_mismatch": ("S21 over 16 mismatch samples", "lowest, 3.1-10.6 GHz, ss_hot"),
    "p1db_mismatch": ("Input P1dB over 8 mismatch samples", "6 GHz, ff_cold_low"),
    "model_s21": ("Model S21 error", "abs(model - transistors) at 6 GHz"),
    "nf_6g_stretch": ("Noise figure (stretch)", "6 GHz, tt"),
    "s21_ripple": ("S21 ripple", "highest minus lowest, 3.1-10.6 GHz, tt"),
    "m1_headroom": ("M1 VDS - VDSAT", "after power-up"),
    "m2_headroom": ("M2 VDS - VDSAT", "after power-up"),
    "m3_headroom": ("M3 VDS - VDSAT", "after power-up"),
    "m4_headroom": ("M4 VDS - VDSAT", "after power-up"),
    "feed_headroom": ("XMPR VSD - VSDSAT", "the replica's PMOS feed"),
    "i_m1": ("M1 current", "drain current"),
    "i_m2": ("M2 current", "drain current"),
    "i_m3": ("Follower current", "M4's drain current"),
    "power_corners": ("Supply power", "every corner, high gain"),
    "core_power": ("Supply power of the drawn core", "extracted, every corner, high gain"),
    "step_6g": ("Gain step", "S21 in high minus low gain, 6 GHz"),
    "step_flat": ("Gain step flatness", "largest departure from its 6 GHz value, 3.1-10.6 GHz"),
    "s11_lg": ("S11, low gain", "highest, 3.1-10.6 GHz"),
    "k_lg": ("Stability factor K, low gain", "lowest, 0.1-20 GHz"),
    "delta_lg": ("abs(delta), low gain", "highest, 0.1-20 GHz"),
    "nf_lg": ("Noise figure, low gain", "highest, 3.1-10.6 GHz, source at 290 K"),
    "psr_lg": ("Supply to output gain, low gain", "highest, 1 MHz-10.6 GHz, into 50 ohm"),
    "p1db_lg": ("Input P1dB, low gain", "6 GHz, drives up to +5 dBm"),
    "pd_current_tt": ("Power-down supply current", "beyond the 100 uA reference, EN low, tt"),
    "pd_current": ("Power-down supply current", "beyond the 100 uA reference, EN low, every corner"),
    "pd_open": ("Power-down supply current, EN open", "beyond the 100 uA reference"),
    "pd_nodes": ("Power-down gate and bias lines", "largest distance from the rail each is tied to"),
    "ibias_room": ("IBIAS room in power-down", "V(VDD) - V(IBIAS)"),
    "wake_dev": ("Wake, stage currents", "1 us after EN rises, against the settled mode"),
    "wake_tone": ("Wake, 6 GHz tone gain", "after the currents are read, against the mode's ac gain"),
    "startup_dev": ("Start-up, stage currents", "100 us supply ramp, then IBIAS and EN, against a fast power-up"),
    "startup_i_m1": ("Start-up, M1 current", "after the slow start"),
    "startup_i_m2": ("Start-up, M2 current", "after the slow start"),
    "startup_i_m3": ("Start-up, follower current", "after the slow start"),
    "gs_settle": ("GS edge settling", "6 GHz envelope within 0.5 dB of the new mode, either edge"),
    "nf_mismatch": ("Noise figure over 16 mismatch samples", "highest, 3.1-10.6 GHz, ss_hot"),
    "pd_isolation": ("S21 in power-down", "highest, 3.1-10.6 GHz"),
    "model_s21_lg": ("Model S21 error, low gain", "abs(model - transistors) at 6 GHz"),
    "model_settle": ("Model settle time margin", "model minus transistors, least of EN rising into high gain and both GS edges"),
}
FURTHER = [  # figure printed by a bench (no row at every corner), label, unit, bench
    ("s21_ripple_db", "S21 ripple, highest minus lowest 3.1-10.6 GHz", "dB", "sp"),
    ("s21_3g1_db", "S21 at 3.1 GHz", "dB", "sp"),
    ("s21_6g_db", "S21 at 6 GHz", "dB", "sp"),
    ("s21_10g6_db", "S21 at 10.6 GHz", "dB", "sp"),
    ("s22_max_db", "S22, highest 3.1-10.6 GHz", "dB", "sp"),
    ("nf_6g_db", "Noise figure at 6 GHz", "dB", "noise"),
    ("gain_small_db", "Transducer gain at 6 GHz, -44 dBm", "dB", "p1db"),
    ("cg_gain_6g_db", "RFIN to D1 (common gate) at 6 GHz", "dB", "sp"),
    ("cs_gain_6g_db", "D1 to D2 (gain stage) at 6 GHz", "dB", "sp"),
    ("sf_gain_6g_db", "D2 to RFOUT (follower) at 6 GHz", "dB", "sp"),
]
COLORS = {"tt": "#000000", "ss_hot": "#d62728", "ff_hot": "#9467bd", "ff_cold": "#2ca02c",
          "ff_cold_low": "#ff7f0e"}
AIMS = {"s21_ripple_db": 3.0, "s22_max_db": -8.0}  # the project's aims, shown and never judged
STRICT = {"sp.k_min", "sp.delta_max", "modes_sp.lg_k_min", "modes_sp.lg_delta_max"}  # K above 1, abs(delta) below 1
PNG_LIMIT = 80 * 1024
PASSED = {"pass": "passed", "fail": "failed", "n/a": "had nothing to judge"}
MODE_FIGURES = [  # bench, figure of its post.log, label, unit, rows that judge it
    ("modes_sp", "step_6g_db", "Gain step at 6 GHz, high minus low gain", "dB", ["step_6g"]),
    ("modes_sp", "step_flat_db", "Gain step, largest departure from its 6 GHz value, 3.1-10.6 GHz", "dB",
     ["step_flat"]),
    ("modes_sp", "lg_s21_6g_db", "S21 at 6 GHz, low gain", "dB", []),
    ("noise_lg", "nf_max_db", "Noise figure, highest 3.1-10.6 GHz, low gain", "dB", ["nf_lg"]),
    ("p1db_lg", "ip1db_dbm", "Input P1dB at 6 GHz, low gain", "dBm", ["p1db_lg"]),
    ("wake", "lg_power_mw", "Supply power in low gain, with the reference", "mW", []),
    ("pd", "pd_current_ua", "Power-down supply current beyond the reference, EN low", "uA",
     ["pd_current_tt", "pd_current"]),
    ("pd", "pd_current_open_ua", "Power-down supply current beyond the reference, EN open", "uA", ["pd_open"]),
    ("wake", "wake_dev_pct", "Stage currents 1 us after EN rises, against the settled mode", "%", ["wake_dev"]),
    ("wake", "wake_tone_err_db", "6 GHz tone gain after wake, against the mode's ac gain", "dB", ["wake_tone"]),
    ("gs_settle", "settle_to_lg_ns", "Settling after GS rises, into low gain", "ns", ["gs_settle"]),
    ("gs_settle", "settle_to_hg_ns", "Settling after GS falls, into high gain", "ns", ["gs_settle"]),
    ("pd", "en_pulldown_ua", "EN pull-down current at EN = 1", "uA", []),
]
WORST_OF = {"gs_settle_ns": ("settle_to_lg_ns", "settle_to_hg_ns")}  # bench figures that are the larger of two

# Every size the design section quotes, as device lines of the block files at the run's commit
DESIGN_FACTS = [
    ("ip/lna.sp", r"\.subckt lna RFIN RFOUT VDD VSS IBIAS GS EN", 1),
    ("ip/lna_cg.sp", r"XM1_\d+ D1 VG1 SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0", 6),
    ("ip/lna_cg.sp", r"XM1_\d+ D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0", 14),
    ("ip/lna_cg.sp", r"XMD_\d+ SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0", 16),
    ("ip/lna_cg.sp", r"XCIN RFIN IN_A cap_cmim w=32u l=32u", 1),
    ("ip/lna_cg.sp", r"XRS LS_B VSS VSS rppd w=40u l=0.5u b=0", 1),
    ("ip/lna_cg.sp", r"XRD1 VDDL D1T VSS rppd w=8u l=5.4u b=0", 1),
    ("ip/lna_cg.sp", r"XCB\d VG1 VSS cap_cmim w=58u l=58u", 2),
    ("ip/lna_step.sp", r"XMPB\d NBI NPG VDD VDD sg13_lv_pmos w=150u l=1u ng=30 pre_layout=0", 4),
    ("ip/lna_step.sp", r"XMRB\d NBD NBI NBS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0", 4),
    ("ip/lna_step.sp", r"XCH\d VGH VSS cap_cmim w=58u l=58u", 2),
    ("ip/lna_step.sp", r"XCL VGL VSS cap_cmim w=58u l=58u", 1),
    ("ip/lna_step.sp", r"XCL[BHL] (NBI|VGH|VGL) (ENB|HGONB|LGONB) VSS VSS sg13_lv_nmos w=\d+u l=0.13u ng=1 pre_layout=0", 3),
    ("ip/lna_step.sp", r"XSW VDDL SWG VDDF VDDF sg13_lv_pmos w=800u l=0.13u ng=160 pre_layout=0", 1),
    ("ip/lna_step.sp", r"XRX VDDF VDDL VSS rppd w=4.5u l=2u b=0", 1),
    ("ip/lna_bias.sp", r"XMEN EN VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XMPU NPG ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XMCP NGP OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XMC[124] N(G1|B2|B4)I OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0", 3),
    ("ip/lna_cs.sp", r"XCc1 D1 G2 cap_cmim w=32u l=32u", 1),
    ("ip/lna_cs.sp", r"XRb2 VB2 G2 VSS rppd w=0.5u l=19u b=0", 1),
    ("ip/lna_cs.sp", r"XM2_\d+ D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0", 7),
    ("ip/lna_cs.sp", r"XRd2 VDDF D2T VSS rppd w=8u l=1.96u b=0", 1),
    ("ip/lna_sf.sp", r"XCc2 D2 G3 cap_cmim w=36.5u l=36.5u", 1),
    ("ip/lna_sf.sp", r"XRb3 VDDB G3 VSS rppd w=0.5u l=19u b=0", 1),
    ("ip/lna_sf.sp", r"XM3_\d+ VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0", 8),
    ("ip/lna_sf.sp", r"XM4 S3 VB4 VSS VSS sg13_lv_nmos w=156u l=0.2u ng=52 pre_layout=0", 1),
    ("ip/lna_sf.sp", r"XCout S3 RFOUT cap_cmim w=44.7u l=44.7u", 1),
    ("ip/lna_bias.sp", r"XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=2 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XMPR NG1I NPG VDD VDD sg13_lv_pmos w=150u l=1u ng=30 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XMP2 NB2I NPG VDD VDD sg13_lv_pmos w=100u l=1u ng=20 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XMP4 NB4I NPG VDD VDD sg13_lv_pmos w=50u l=1u ng=10 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XRR NRS VSS VSS rppd w=2u l=4.28u b=0", 1),
    ("ip/lna_bias.sp", r"XM2R NB2D NB2I VSS VSS sg13_lv_nmos w=1.38u l=0.13u ng=1 pre_layout=0", 1),
    ("ip/lna_bias.sp", r"XRF[124] \S+ \S+ VSS rppd w=0.5u l=3.84u b=0", 3),
    ("ip/lna_bias.sp", r"XCF[124] \S+ VSS cap_cmim w=58u l=58u", 3),
    ("ip/lna_vddf.sp", r"XRF1[A-Z] VDD VDDF VSS rppd w=10u l=1.0u b=0", 5),
    ("ip/lna_vddf.sp", r"XCF1[A-Z] VDDF VSS cap_cmim w=70u l=70u", 8),
    ("ip/lna_vddf.sp", r"XRF2[A-Z] VDD VDDB VSS rppd w=10u l=0.5u b=0", 4),
    ("ip/lna_vddf.sp", r"XCF2[A-Z] VDDB VSS cap_cmim w=66u l=66u", 6),
    ("ip/ind_q10.sp", r"R1 m b \{3.7699e9\*l\} tc1=0 tc2=0", 1),
]
COILS = {"L1": "xl1 IN_A SRC1", "L_s": "xls SRC1 LS_B", "L_D1": "xld1 D1T D1", "L_D2": "xld2 D2T D2"}


class DataError(Exception):
    """An input of the datasheet is missing, garbled or disagrees with the run."""


# ----------------------------------------------------------------------------- reading
def read_values(path):
    """[(row, corner, sample or None, value, unit, netlist)] from a values.csv."""
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    with open(path, newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DataError(f"{path}: not a values.csv header")
    out = []
    for n, rec in enumerate(records[1:], 2):
        if len(rec) != 5:
            raise DataError(f"{path}:{n}: {len(rec)} fields, expected 5")
        match = re.fullmatch(r"(\w+?)(?: sample (\d+))?", rec[1])
        if not match:
            raise DataError(f"{path}:{n}: unreadable place {rec[1]!r}")
        try:
            value = float(rec[2])
        except ValueError:
            raise DataError(f"{path}:{n}: not a number: {rec[2]!r}")
        if math.isnan(value) or math.isinf(value):
            raise DataError(f"{path}:{n}: nan or inf")
        sample = int(match[2]) if match[2] else None
        out.append((rec[0], match[1], sample, value, rec[3], rec[4]))
    return out


def summary(values, row):
    """Lowest, typical and highest value of one row, and where each extreme lies.

    Corner rows give min and max over their corners and typ at tt; mismatch rows give min and
    max over their samples and no typ."""
    mine = [v for v in values if v[0] == row]
    if not mine:
        return None
    low = min(mine, key=lambda v: v[3])
    high = max(mine, key=lambda v: v[3])
    typ = [v[3] for v in mine if v[1] == "tt" and v[2] is None]
    return {"min": low[3], "min_at": place(low), "max": high[3], "max_at": place(high),
            "typ": typ[0] if typ else None, "count": len(mine), "unit": mine[0][4],
            "samples": all(v[2] is not None for v in mine)}


def place(value):
    return value[1] + (f" sample {value[2]}" if value[2] is not None else "")


def corner_value(values, row, corner):
    found = [v[3] for v in values if v[0] == row and v[1] == corner and v[2] is None]
    if len(found) != 1:
        raise DataError(f"row {row} has {len(found)} values at {corner}, expected one")
    return found[0]


def read_figures(path, names):
    """{name: value} of the 'name = number' lines of a bench log, each name exactly once."""
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    found = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
            if not match or match[1] not in names:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise DataError(f"{path}: {match[1]} is not a number: {match[2]!r}")
            if math.isnan(value) or math.isinf(value):
                raise DataError(f"{path}: {match[1]} is nan or inf")
            if match[1] in found:
                raise DataError(f"{path}: {match[1]} is printed twice")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path}: no figure {', '.join(missing)}")
    return found


def read_lef_pins(path):
    """[(name, direction, use, layer, (x1, y1, x2, y2))] of a LEF macro's pins, in file order."""
    if not os.path.isfile(path):
        raise DataError(f"missing {path}; run make lef")
    with open(path) as stream:
        text = stream.read()
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not size:
        raise DataError(f"{path}: no SIZE")
    pins = []
    for name, body in re.findall(r"(?s)^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", body)
        use = re.search(r"USE\s+(\w+)\s*;", body)
        layers = re.findall(r"LAYER\s+(\S+)\s*;", body)
        rects = re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)
        if not direction or not use or len(layers) != 1 or len(rects) != 1:
            raise DataError(f"{path}: pin {name} needs one DIRECTION, USE, LAYER and RECT")
        try:
            box = tuple(float(v) for v in rects[0])
        except ValueError:
            raise DataError(f"{path}: pin {name} has a garbled RECT")
        pins.append((name, direction[1], use[1], layers[0], box))
    if not pins:
        raise DataError(f"{path}: no PIN")
    return (float(size[1]), float(size[2])), pins


def read_pending(path):
    """[(key, reason)] of a pending list, one 'KEY<tab>reason' a line."""
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    out = []
    with open(path) as stream:
        for n, line in enumerate(stream, 1):
            if not line.strip() or line.startswith("#"):
                continue
            key, tab, reason = line.rstrip("\n").partition("\t")
            if not tab or not key.strip() or not reason.strip() or " " in key:
                raise DataError(f"{path}:{n}: not 'KEY<tab>reason'")
            out.append((key, reason.strip()))
    return out


# ----------------------------------------------------------------------------- curves
def sp_curves(folder):
    """Frequency (Hz) and S21, S11, S22 in dB from an sp bench's sp.txt."""
    rows = rfmeas.read_table(os.path.join(folder, "sp.txt"), 16)
    freqs = [r[0] for r in rows]
    s11 = [complex(r[1], r[3]) for r in rows]
    s21 = [complex(r[5], r[7]) for r in rows]
    s12 = [complex(r[9], r[11]) for r in rows]
    s22 = [complex(r[13], r[15]) for r in rows]
    figures = rfmeas.sp_figures(freqs, s11, s21, s12, s22)
    curves = {"f": freqs, "s21": [rfmeas.db20(abs(s)) for s in s21],
              "s11": [rfmeas.db20(abs(s)) for s in s11], "s22": [rfmeas.db20(abs(s)) for s in s22]}
    return curves, figures


def noise_curve(folder):
    """Frequency (Hz) and NF (dB) from a noise bench's noise.txt."""
    rows = rfmeas.read_table(os.path.join(folder, "noise.txt"), 2)
    freqs, vn = [r[0] for r in rows], [r[1] for r in rows]
    return {"f": freqs, "nf": [rfmeas.nf_db(v) for v in vn]}, rfmeas.noise_figures(freqs, vn)


def psr_curve(folder):
    """Frequency (Hz) and supply-to-output gain (dB) from a psr bench's psr.txt."""
    rows = rfmeas.read_table(os.path.join(folder, "psr.txt"), 2)
    freqs, gain = [r[0] for r in rows], [r[1] for r in rows]
    return {"f": freqs, "psr": [rfmeas.db20(g) for g in gain]}, rfmeas.psr_figures(freqs, gain)


def compression_curve(folder, f0=6e9):
    """Input power (dBm), transducer gain (dB) and output power (dBm) at each drive of a p1db
    bench, measured as benches/rfmeas.py measures the row, and the input P1dB."""
    listing = os.path.join(folder, "p1db.txt")
    if not os.path.isfile(listing):
        raise DataError(f"missing {listing}")
    pins, gains = [], []
    with open(listing) as stream:
        for n, line in enumerate(stream, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3:
                raise DataError(f"{listing}:{n}: expected 'pin_dbm file t_start'")
            try:
                pin, t_start = float(parts[0]), float(parts[2])
            except ValueError:
                raise DataError(f"{listing}:{n}: not numbers: {line.strip()!r}")
            rows = rfmeas.read_table(os.path.join(folder, parts[1]), 2)
            amplitude = rfmeas.tone_amplitude([r[0] for r in rows], [r[1] for r in rows], f0, t_start, 12)
            pins.append(pin)
            gains.append(rfmeas.transducer_gain_db(amplitude, rfmeas.dbm_to_emf(pin)))
    curve = {"pin": pins, "gain": gains, "pout": [p + g for p, g in zip(pins, gains)]}
    return curve, rfmeas.p1db(pins, gains)


def modes_curves(folder):
    """Frequency (Hz) and S21 (dB) in high and low gain from a modes_sp bench's sp_hg.txt and
    sp_lg.txt, and the bench's step and low-gain S21 figures, measured as benches/rfmeas.py
    measures them."""
    sweeps = {}
    for mode in ("hg", "lg"):
        cols = rfmeas.read_columns(os.path.join(folder, f"sp_{mode}.txt"), rfmeas.SP_COLUMNS)
        sweeps[mode] = (cols["frequency"], [[complex(a, b) for a, b in zip(cols[f"real({n})"], cols[f"imag({n})"])]
                                            for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")])
    freqs = sweeps["hg"][0]
    if sweeps["lg"][0] != freqs:
        raise DataError(f"{folder}: the high- and low-gain sweeps differ in frequency")
    curves = {"f": freqs}
    for mode, (_, s) in sweeps.items():
        curves[mode] = [rfmeas.db20(abs(x)) for x in s[1]]
    figures = rfmeas.gain_step(freqs, curves["hg"], curves["lg"])
    figures["lg_s21_6g_db"] = rfmeas.sp_figures(freqs, *sweeps["lg"][1])["s21_6g_db"]
    return curves, figures


def bench_corners(specs, bench):
    """Corners a bench runs at: those of the rows that read it, every corner if none does."""
    wanted = set()
    for spec in specs:
        if spec.get("figure", "").split(".")[0] == bench:
            wanted |= set(spec.get("corners", CORNERS))
    return [corner for corner in CORNERS if corner in wanted] if wanted else list(CORNERS)


def mode_figures(run, specs):
    """{(bench, figure): {corner: value, or None where the bench does not run}} of the mode
    table, read from each bench's post.log and checked against the rows that judge it."""
    specs = {spec["name"]: spec for spec in specs}
    out = {}
    for bench in dict.fromkeys(entry[0] for entry in MODE_FIGURES):
        entries = [entry for entry in MODE_FIGURES if entry[0] == bench]
        judged = list(dict.fromkeys(row for entry in entries for row in entry[4]))
        for row in judged:
            if row not in specs:
                raise DataError(f"row {row} is not in signoff/{run.name}.toml")
            if row not in run.items:
                raise DataError(f"run {run.name}: report.json has no spec item {row}")
        names = [entry[1] for entry in entries]
        names += [name for name in dict.fromkeys(figure_name(specs[row]) for row in judged) if name not in names]
        corners = bench_corners(specs.values(), bench)
        read = {corner: read_figures(os.path.join(run.data(bench, corner), "post.log"), names) for corner in corners}
        for corner, found in read.items():
            for name, parts in WORST_OF.items():
                if name in found:
                    agree(max(found[part] for part in parts), found[name], f"{bench} at {corner}",
                          source=f"the larger of {' and '.join(parts)} is", against=f"{name} is")
        for row in judged:
            for corner in specs[row].get("corners", CORNERS):
                if corner not in read:
                    raise DataError(f"row {row} judges {corner}, where bench {bench} does not run")
                agree(read[corner][figure_name(specs[row])], corner_value(run.values, row, corner),
                      f"{row} at {corner}", source=f"spec/{bench}/{corner}/post.log gives")
        for entry in entries:
            out[(bench, entry[1])] = {corner: read[corner][entry[1]] if corner in read else None
                                      for corner in CORNERS}
    return out


def figure_name(spec):
    bench, dot, name = spec.get("figure", "").partition(".")
    if not dot or not bench or not name:
        raise DataError(f"row {spec['name']}: figure {spec.get('figure')!r} is not BENCH.NAME")
    return name


def spread(by_corner):
    """(lowest, its corner, highest, its corner) over the corners that have a value."""
    found = [(corner, value) for corner, value in by_corner.items() if value is not None]
    if not found:
        raise DataError("no corner has a value")
    low = min(found, key=lambda item: item[1])
    high = max(found, key=lambda item: item[1])
    return low[1], low[0], high[1], high[0]


def check_diagram(diagram, ports):
    """Stop unless the block diagram names every port of the top."""
    missing = [port for port in ports if not re.search(rf"(?<!\w){re.escape(port)}(?!\w)", diagram)]
    if missing:
        raise DataError(f"README.md's block diagram lacks the ports {', '.join(missing)} of lna")


def agree(got, want, what, tolerance=2e-3, source="the plotted data give", against="the run's row"):
    """Stop unless a figure measured from a plot's data, or printed by a bench, is the run's
    figure (values.csv keeps six digits)."""
    if abs(got - want) > tolerance * max(1.0, abs(want)):
        raise DataError(f"{what}: {source} {got:.6g}, {against} {want:.6g}")


# ----------------------------------------------------------------------------- the runs
class Run:
    def __init__(self, folder, name):
        self.name = name
        self.folder = os.path.join(folder, name)
        self.kind, column = RUNS[name]
        report_path = os.path.join(self.folder, "report.json")
        if not os.path.isfile(report_path):
            raise DataError(f"missing {report_path}")
        try:
            with open(report_path) as stream:
                self.report = json.load(stream)
        except json.JSONDecodeError as error:
            raise DataError(f"{report_path}: {error}")
        for key in ("verdict", "checks", "inputs"):
            if key not in self.report:
                raise DataError(f"{report_path}: no {key}")
        if "spec" not in self.report["checks"]:
            raise DataError(f"{report_path}: no spec check")
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report_path), datetime.timezone.utc)
        self.date = stamp.strftime("%Y-%m-%d %H:%M UTC")
        self.values = read_values(os.path.join(self.folder, "spec", "values.csv"))
        wrong = {v[5] for v in self.values} - {column}
        if wrong:
            raise DataError(f"run {name}: netlist {', '.join(sorted(wrong))} in values.csv, expected {column}")
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self.stretch = {}
        for note in self.report["checks"]["spec"].get("notes", []):
            match = re.match(r"stretch row (\w+), (\w+)", note)
            if match:
                self.stretch[match[1]] = match[2]

    def data(self, bench, corner):
        folder = os.path.join(self.folder, "spec", bench, corner)
        if not os.path.isdir(folder):
            raise DataError(f"run {self.name}: missing run folder spec/{bench}/{corner}")
        return folder

    def status(self, row):
        if row in self.stretch:
            return f"{self.stretch[row]} (stretch)"
        item = self.items.get(row)
        if item is None:
            raise DataError(f"run {self.name}: report.json has no spec item {row}")
        if item["status"] == "pass":
            return "met"
        return "missed, pending" if item.get("pending") else "missed"

    def where(self):
        return f"`{self.name}` ({self.kind}, run {self.date})"


def git(root, *args):
    done = subprocess.run(["git", "-C", root, *args], capture_output=True)
    if done.returncode:
        raise DataError(f"git -C {root} {' '.join(args)}: {done.stderr.decode().strip()}")
    return done.stdout.decode()


def changed_inputs(root, commit, runs):
    """Committed inputs of the runs whose recorded hash differs from the file at the commit."""
    changed = set()
    for run in runs:
        for path, digest in run.report["inputs"].items():
            path = os.path.normpath(path)
            if path.startswith("build" + os.sep):
                continue
            done = subprocess.run(["git", "-C", root, "show", f"{commit}:{path}"], capture_output=True)
            if done.returncode or hashlib.sha256(done.stdout).hexdigest() != digest:
                changed.add(path)
    return sorted(changed)


def block_file(root, commit, path):
    return git(root, "show", f"{commit}:{path}")


def check_design_text(root, commit):
    """Stop if a size the design section quotes is not in the block files of the run's commit."""
    for path, pattern, count in DESIGN_FACTS:
        lines = [" ".join(line.split()) for line in block_file(root, commit, path).splitlines()]
        found = sum(1 for line in lines if re.fullmatch(pattern, line))
        if found != count:
            raise DataError(f"design text: {path} at {commit} has {found} lines like "
                            f"{pattern!r}, the text quotes {count}")


def top_ports(root, commit):
    """Ports of lna in ip/lna.sp at the run's commit."""
    match = re.search(r"(?m)^\.subckt lna ((?:\w+ ?)+)$", block_file(root, commit, "ip/lna.sp"))
    if not match:
        raise DataError(f"ip/lna.sp at {commit}: no '.subckt lna' line")
    return match[1].split()


def model_ports(root, commit):
    """Ports of lna_rnm in model/lna_rnm.sv at the run's commit, which must take both mode inputs."""
    match = re.search(r"(?s)module lna_rnm \((.*?)\);", block_file(root, commit, "model/lna_rnm.sv"))
    if not match:
        raise DataError(f"model/lna_rnm.sv at {commit}: no 'module lna_rnm (...);'")
    ports = [declaration.split()[-1] for declaration in match[1].split(",") if declaration.strip()]
    if ports != ["rf_in", "rf_out", "vdd", "ibias", "gs", "en"]:
        raise DataError(f"model/lna_rnm.sv at {commit}: ports {ports}, which the model section does not describe")
    return ports


def coil_values(root, commit):
    """{coil: nH} from ip/lna.sp at the run's commit."""
    text = block_file(root, commit, "ip/lna.sp")
    out = {}
    for coil, head in COILS.items():
        match = re.search(rf"(?m)^{re.escape(head)} ind_q10 l=([\d.]+)n\s*$", text)
        if not match:
            raise DataError(f"ip/lna.sp at {commit}: no line '{head} ind_q10 l=...n'")
        out[coil] = float(match[1])
    return out


def locked_rows(root):
    """[(row, table)] of the locked limits file that signoff/lna.toml includes, and its corners."""
    config = read_toml(os.path.join(root, "signoff", "lna.toml"))
    if "include" not in config:
        raise DataError("signoff/lna.toml includes no limits file")
    lock = read_toml(os.path.join(root, config["include"]))
    if "spec" not in lock or "corner" not in lock:
        raise DataError(f"{config['include']}: no [[spec]] or [[corner]]")
    names = [c["name"] for c in lock["corner"]]
    if names != CORNERS:
        raise DataError(f"{config['include']}: corners {names}, the sheet is laid out for {CORNERS}")
    return lock["spec"], lock["corner"]


def own_rows(root, name):
    path = os.path.join(root, "signoff", f"{name}.toml")
    return {row["name"]: row for row in read_toml(path).get("spec", [])}


def read_toml(path):
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}")


# ----------------------------------------------------------------------------- formatting
def number(value, unit, row=""):
    if value is None:
        return "-"
    if row in ("delta", "delta_lg"):
        return f"{value:.3f}"
    if row in ("k", "k_lg"):
        return f"{value:.1f}"
    if row in ("model_s21", "model_s21_lg"):
        return f"{value:.5f}"
    if row == "model_settle":
        return f"{value:.3f}"
    if unit == "mV":
        return f"{value:.0f}"
    if unit == "uA":
        return f"{value:.3f}"
    return f"{value:.2f}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    strict = spec.get("figure") in STRICT
    if low is not None:
        return f"{'>' if strict else '>='} {low:g}"
    if high is not None:
        return f"{'<' if strict else '<='} {high:g}"
    raise DataError(f"row {spec['name']} has no limit")


def further_cell(value, name):
    text = f"{value:.2f}"
    return f"*{text}*" if name in AIMS and value > AIMS[name] else text


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def row_line(run, spec):
    """One line of a characteristics table, or None where the run has no such row."""
    name = spec["name"]
    if name not in run.items and name not in run.stretch:
        return None
    parameter, conditions = LABELS.get(name, (name, spec.get("about", "")))
    found = summary(run.values, name)
    unit = spec.get("unit", "")
    if found is None:
        cells = ["no figure", "-", "-"]
    elif found["samples"]:
        cells = [f"{number(found['min'], unit, name)} ({found['min_at']})", "-",
                 f"{number(found['max'], unit, name)} ({found['max_at']})"]
    elif found["count"] == 1:
        cells = ["-", number(found["typ"], unit, name) if found["typ"] is not None else
                 f"{number(found['min'], unit, name)} ({found['min_at']})", "-"]
    else:
        cells = [f"{number(found['min'], unit, name)} ({found['min_at']})",
                 number(found["typ"], unit, name),
                 f"{number(found['max'], unit, name)} ({found['max_at']})"]
    return [parameter, conditions, limit_text(spec), unit or "-", run.kind, *cells, run.status(name)]


# ----------------------------------------------------------------------------- plots
def plots(out, label, sp, noise, psr, compression, modes, limits):
    os.environ.setdefault("MPLCONFIGDIR", os.path.join(HERE, "..", "build", "mplconfig"))
    try:
        import matplotlib
    except ImportError:
        raise DataError("matplotlib is not installed: make datasheet installs it under build/pylib")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.1,
                         "legend.fontsize": 7})
    written = []

    def figure(panels=1):
        fig, axes = plt.subplots(1, panels, figsize=(6.4, 4.2), dpi=100, squeeze=False)
        return fig, list(axes[0])

    def finish(fig, name, title):
        fig.suptitle(title, fontsize=9)
        fig.text(0.01, 0.01, label, fontsize=6.5, color="#444444")
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        path = os.path.join(out, f"datasheet_{name}.png.new")
        fig.savefig(path, dpi=100, format="png", metadata={"Software": None})
        plt.close(fig)
        quantize(path)
        size = os.path.getsize(path)
        if size > PNG_LIMIT:
            raise DataError(f"{path}: {size} bytes, over {PNG_LIMIT}")
        written.append((path, size))

    def band(ax):
        ax.axvspan(3.1, 10.6, color="#bbbbbb", alpha=0.25, lw=0)

    # S21
    fig, (ax,) = figure()
    band(ax)
    for corner in CORNERS:
        c = sp[corner]
        ax.plot([f / 1e9 for f in c["f"]], c["s21"], color=COLORS[corner], label=corner)
    ax.hlines(limits["s21"], 3.1, 10.6, colors="#7f0000", linestyles="--", label=f"limit {limits['s21']:g} dB")
    ax.set(xlim=(0, 20), ylim=(-10, 25), xlabel="frequency (GHz)", ylabel="S21 (dB)")
    ax.legend(loc="lower center", ncol=3)
    finish(fig, "s21", "S21 at the five corners (band 3.1-10.6 GHz shaded)")

    # S11 and S22
    fig, axes = figure(2)
    for ax, key, name in ((axes[0], "s11", "S11"), (axes[1], "s22", "S22")):
        band(ax)
        for corner in CORNERS:
            c = sp[corner]
            ax.plot([f / 1e9 for f in c["f"]], c[key], color=COLORS[corner], label=corner)
        ax.set(xlim=(0, 20), ylim=(-25, 0), xlabel="frequency (GHz)", ylabel=f"{name} (dB)")
    axes[0].hlines(limits["s11"], 3.1, 10.6, colors="#7f0000", linestyles="--", label=f"limit {limits['s11']:g} dB")
    axes[0].legend(loc="lower right")
    finish(fig, "s11_s22", "Input and output reflection at the five corners")

    # noise figure
    fig, (ax,) = figure()
    for corner in CORNERS:
        c = noise[corner]
        ax.plot([f / 1e9 for f in c["f"]], c["nf"], color=COLORS[corner], label=corner)
    ax.axhline(limits["nf"], color="#7f0000", ls="--", label=f"limit {limits['nf']:g} dB")
    ax.plot([6.0], [limits["nf_6g_stretch"]], marker="v", color="#7f0000", ls="none",
            label=f"stretch {limits['nf_6g_stretch']:g} dB at 6 GHz, tt")
    ax.set(xlim=(3.1, 10.6), ylim=(0, 7), xlabel="frequency (GHz)", ylabel="noise figure (dB)")
    ax.legend(loc="lower right", ncol=2)
    finish(fig, "nf", "Noise figure at the five corners")

    # compression at 6 GHz
    fig, (ax,) = figure()
    for corner in CORNERS:
        c, point = compression[corner]
        ax.plot(c["pin"], c["gain"], color=COLORS[corner], marker=".", ms=3, label=f"{corner}, IP1dB {point:.2f} dBm")
        ax.plot([point], [c["gain"][0] - 1], marker="o", mfc="none", color=COLORS[corner], ls="none")
    ax.axvline(limits["p1db"], color="#7f0000", ls="--", label=f"limit {limits['p1db']:g} dBm")
    ax.set(xlabel="available input power (dBm)", ylabel="transducer gain at 6 GHz (dB)")
    ax.legend(loc="lower left")
    finish(fig, "p1db", "Compression at 6 GHz at the five corners (circles: 1 dB points)")

    # supply rejection
    fig, (ax,) = figure()
    for corner in CORNERS:
        c = psr[corner]
        ax.semilogx([f / 1e9 for f in c["f"]], c["psr"], color=COLORS[corner], label=corner)
    ax.axhline(limits["psr"], color="#7f0000", ls="--", label=f"limit {limits['psr']:g} dB")
    ax.set(xlim=(1e-3, 10.6), xlabel="frequency (GHz)", ylabel="|v(RFOUT) / v(VDD)| (dB)")
    ax.legend(loc="lower right", ncol=2)
    finish(fig, "psr", "Supply to output gain into 50 ohm at the five corners")

    # S21 of both gains
    fig, (ax,) = figure()
    band(ax)
    for corner in CORNERS:
        c = modes[corner]
        f = [x / 1e9 for x in c["f"]]
        ax.plot(f, c["hg"], color=COLORS[corner], label=corner)
        ax.plot(f, c["lg"], color=COLORS[corner], ls="--")
    ax.set(xlim=(0, 20), ylim=(-20, 25), xlabel="frequency (GHz)", ylabel="S21 (dB)")
    ax.add_artist(ax.legend(loc="lower center", ncol=3))
    styles = [ax.plot([], [], color="#444444", ls=ls)[0] for ls in ("-", "--")]
    ax.legend(styles, ["high gain, GS = 0", "low gain, GS = 1"], loc="lower right")
    finish(fig, "modes_s21", "S21 in high and low gain at the five corners (band 3.1-10.6 GHz shaded)")
    return written


def quantize(path):
    """Rewrite a plot as a 64-colour palette PNG, which keeps it a few tens of kB."""
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    small.save(path, format="PNG", optimize=True)


# ----------------------------------------------------------------------------- the sheet
def write_sheet(context):
    c = context
    x, s, core = c["runs"]["lna"], c["runs"]["lna_schematic"], c["runs"]["lna_core"]
    v = c["figures"]
    coils = c["coils"]
    commit = c["commit_text"]
    out = []
    add = out.append

    add(f"<!-- generated by doc/datasheet.py from the sign-off runs lna, lna_schematic and lna_core "
        f"of commit {c['commit']} ({x.date}); do not edit by hand -->")
    add("# watchband-lna datasheet\n")
    add("The watchband-lna is a 3.1-10.6 GHz ultra-wideband low-noise amplifier on IHP SG13G2, a hard "
        "block in front of an ultra-wideband receiver whose digital baseband shares the die. It runs "
        "from one 1.2 V supply and uses sg13_lv MOS devices, rppd resistors and cap_cmim capacitors "
        "only. The input is a common-gate stage with a T-match, followed by a common-source gain stage "
        "with a shunt-peaked load and a source-follower buffer into 50 ohm. A mirror bias takes a "
        "100 uA reference, and RC filters clean the stages' supplies. The four inductors are lumped "
        "Q = 10 coils outside the drawn core, which contains everything else. Two CMOS inputs from "
        "the baseband set the mode: GS selects a low gain, and EN powers the block down.\n")
    add("```\n" + c["diagram"].strip("\n") + "\n```")
    add("Square brackets mark the inductors outside the core. Both RF ports are AC-coupled inside "
        "the block, so no DC flows into the source or the load.\n")
    add(f"Every measured figure on this sheet comes from the sign-off runs of commit {commit}: {x.where()} "
        f"on the extracted core with its wiring scaled by cap_cpara and the four inductor models, "
        f"{s.where()} on the schematic at the extraction's pre_layout = 0 with its wire loads per net, "
        f"and {core.where()} for the drawn core's DRC, LVS and extraction. Their verdicts were "
        f"SIGNOFF {x.report['verdict']}, SIGNOFF {s.report['verdict']} and SIGNOFF {core.report['verdict']}.\n")

    # pins
    add("## Pins\n")
    add(table(["Pin", "Direction", "Function", "DC level", "Notes"], [
        ["RFIN", "input", "RF input, 50 ohm", "set by the source", "C_in (1.54 pF) inside blocks DC"],
        ["RFOUT", "output", "RF output into 50 ohm", "set by the load", "C_out (3.0 pF) inside blocks DC"],
        ["VDD", "supply", "1.2 V supply", "1.14-1.26 V", "filtered inside for the gain stages and the follower"],
        ["VSS", "ground", "ground and substrate", "0 V", "sources of M2 and M4, R_s and every bypass"],
        ["IBIAS", "input", "bias reference, sinks 100 uA", "one NMOS VGS above VSS",
         "fed from an external 100 uA source, counted in the supply power, still sunk in power-down"],
        ["GS", "input", "gain step, 1 = low gain", "0 or VDD (1.2 V CMOS)",
         "must be driven, as an open GS is not a supported state"],
        ["EN", "input", "enable, 1 = on, 0 = power-down", "0 or VDD (1.2 V CMOS)",
         "fails safe, as a weak pull-down in the core holds an open pin, or a driver whose supply is "
         f"off, at power-down. At EN = 1 it sinks {pulldown_text(c)}"],
    ]) + "\n")

    # operating conditions
    add("## Operating conditions\n")
    add(table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply VDD", "1.14", "1.2", "1.26", "V"],
        ["Temperature", "-40", "27", "85", "C"],
        ["IBIAS reference, sunk", "-", "100", "-", "uA"],
        ["Source and load resistance", "-", "50", "-", "ohm"],
        ["Pad capacitance, RFIN and RFOUT each", "-", "60", "-", "fF"],
    ]) + "\n")
    add("The four coils are placed outside the core. Each is modelled as its inductance in series "
        "with 3.77 ohm/nH, which gives Q = 10 at 6 GHz and is also its DC resistance.\n")
    add(table(["Coil", "Between", "Value (nH)", "Role"], [
        ["L1", "IN_A, SRC1", f"{coils['L1']:g}", "series line of the T-match"],
        ["L_s", "SRC1, LS_B", f"{coils['L_s']:g}", "shunt of the T-match, with R_s to VSS"],
        ["L_D1", "D1T, D1", f"{coils['L_D1']:g}", "peaking of the common-gate load"],
        ["L_D2", "D2T, D2", f"{coils['L_D2']:g}", "peaking of the gain stage, near 10 GHz"],
    ]) + "\n")
    add("The limits hold at five corners, which bound this amplifier in high gain:\n")
    add(table(["Corner", "Process", "VDD (V)", "Temperature (C)", "rppd, cap_cmim", "Binds"], [
        [k["name"], k["process"], f"{k['vdd']:g}", f"{k['temp']:g}", k.get("res", "typical"), CORNER_ROLE[k["name"]]]
        for k in c["corners"]]) + "\n")
    add("In low gain the noise figure is highest at ss, 1.14 V, 85 C with typical or wcs rppd and "
        "cap_cmim, where it misses 15 dB (see Known limits).\n")

    # electrical characteristics
    add("## Electrical characteristics\n")
    add(f"Min and max are taken over the five corners, or over the mismatch samples where the row "
        f"has them, with the corner or sample in parentheses. Typ is the typical corner. A row "
        f"judged at one corner shows its single value. Every row in this section is judged in high "
        f"gain with EN = 1, unless its parameter names a mode. Runs: {x.where()} and {s.where()}, "
        f"commit {commit}.\n")
    lines = []
    for spec in c["locked"]:
        if spec["name"] == "model_s21" and c["no_model"]:
            continue
        for run in (x, s):
            line = row_line(run, spec)
            if line:
                lines.append(line)
    add(table(["Parameter", "Conditions", "Limit", "Unit", "Netlist", "Min", "Typ (tt)", "Max", "Status"], lines) + "\n")
    if c["no_model"]:
        add("The real-number model's figures are not in this run. The sheet was generated with "
            "--no-model, so the model's agreement row and the model section are left out.\n")

    add("The project holds itself to rows beyond the specification. Gain flatness is judged on the "
        "extracted core. The gain step, the low gain, power-down, wake from power-down, start-up "
        "from a slow supply and settling after a GS edge are judged on both netlists (see Modes). "
        "Headroom, stage currents, supply power at every corner, and the power-down lines and "
        "IBIAS room are judged on the schematic, where devices and inner nets can be probed. "
        f"Runs: {x.where()}, {s.where()} and {core.where()}, commit {commit}.\n")
    lines = []
    for run in (x, s, core):
        specs = own_rows(c["root"], run.name)
        for name in run.items:
            if name in c["locked_names"] or name == "corners":
                continue
            if name not in specs:
                raise DataError(f"row {name} of run {run.name} is not in signoff/{run.name}.toml")
            lines.append(row_line(run, specs[name]))
    add(table(["Parameter", "Conditions", "Limit", "Unit", "Netlist", "Min", "Typ (tt)", "Max", "Status"], lines) + "\n")

    add(f"Further figures of the same benches are printed for each corner. The S21 ripple is "
        f"judged at tt alone by its row above, and at every corner it and S22 are shown against "
        f"the project's aims ({AIMS['s21_ripple_db']:g} dB and {AIMS['s22_max_db']:g} dB), which "
        f"judge nothing. A figure beyond its aim is in italics. The other figures carry no limit. "
        f"Run: {x.where()}, commit {commit}.\n")
    lines = [[label, unit, f"<= {AIMS[name]:g}" if name in AIMS else "-"] +
             [further_cell(v["further"][corner][name], name) for corner in CORNERS]
             for name, label, unit, _ in FURTHER]
    lines.append(["Supply current in high gain, with the reference", "mA", "-", f"{v['power']['i_total_ma']:.2f}",
                  "-", "-", "-", "-"])
    add(table(["Figure", "Unit", "Aim", *CORNERS], lines) + "\n")

    add(modes_section(c))

    if not c["no_model"]:
        add(model_section(c))

    add(views_section(c))

    # plots
    add("## Plots\n")
    add(f"Every curve below is from {x.where()}, commit {commit}, at the five corners. Each is "
        "measured from its bench's own data files with the benches' measurement code, and gives "
        "the row figures above at every corner.\n")
    add("![S21 against frequency](datasheet_s21.png)\n")
    add("![S11 and S22 against frequency](datasheet_s11_s22.png)\n")
    add("![Noise figure against frequency](datasheet_nf.png)\n")
    add("The compression curve plots the transducer gain of a 6 GHz tone against its available input "
        "power, from the same short transients that give the P1dB row.\n")
    add("![Gain against input power at 6 GHz](datasheet_p1db.png)\n")
    add("![Supply to output gain against frequency](datasheet_psr.png)\n")
    add("The mode plot gives S21 in both gains from the modes_sp bench, whose two sweeps give the "
        "gain-step rows and the low-gain S21 in Modes.\n")
    add("![S21 in high and low gain against frequency](datasheet_modes_s21.png)\n")

    # layout
    add("## Layout\n")
    add(f"The drawn core measures {core.report['figures']['lna_core.area_um2'] / 1e6:.3f} mm2 and "
        f"carries {core.report['figures']['lna_core.wiring_fF']:.0f} fF of extracted wiring. In "
        f"{core.where()} {c['drc']} and {c['lvs']}. The picture is the layout drawn by "
        f"`make png`, as committed in {c['picture_commit']}.{redrawn_text(c)}\n")
    add("![The drawn core](lna_core.png)\n")

    add(design_section(c))
    add(limits_section(c))
    add(comparison_section(c))
    return "\n".join(out).rstrip("\n") + "\n"


def modes_section(c):
    x = c["runs"]["lna"]
    specs, modes = c["mode_specs"], c["modes"]
    states = table(["EN", "GS", "Mode", "What runs"], [
        ["1", "0", "high gain", "every stage, with all 20 M1 units on VG1 and VGH and R_D1's supply VDDL tied "
         "to VDDF by XSW"],
        ["1", "1", "low gain", "6 M1 units on VG1 and 16 dump units on VGL at the input, VDDL fed through R_X, "
         "the rest as in high gain"],
        ["0", "either", "power-down", "no stage current, every bias line clamped to VSS, IBIAS still sinking "
         "its reference"],
        ["open", "either", "power-down", "as EN = 0, held there by the pull-down on EN"],
    ])
    lines, partial = [], {}
    for bench, name, label, unit, rows in MODE_FIGURES:
        values = modes[(bench, name)]
        shown = [corner for corner in CORNERS if values[corner] is not None]
        if len(shown) < len(CORNERS):
            partial[bench] = shown
        lines.append([label, unit, mode_limit(rows, specs, shown)] +
                     [number(values[corner], unit) for corner in CORNERS] + [mode_status(x, rows)])
    notes = "".join(f"The {bench} bench runs at {words(shown)} only, the corners of its row, so the other "
                    "corners show '-'. " for bench, shown in partial.items())
    return unwrap(f"""## Modes

Two 1.2 V CMOS inputs from the baseband set the mode. The specification's rows above are judged in
high gain with EN = 1.

{states}

The gain step steers the signal current of the common-gate stage. M1's 20 units share SRC1, 6 of
them on VG1 and 14 on VGH. In low gain VGH is pulled to VSS, and 16 dump units on VGL take their
place at SRC1. The dump units are common-gate devices too, so the input stays matched, but their
drains go to VDDL, the bypassed supply of R_D1, and only the 6 units left on VG1 deliver signal
current into D1. In high gain the switch XSW ties VDDL to VDDF. In low gain XSW is open and VDDL
is fed through R_X (131 ohm), which carries the current of M1 and the dump and drops about what
R_D1 no longer does, so D1 keeps its DC level and C_c1 does not kick G2 at the edge. VGH and VGL
come from a replica of four M1 units at 600 uA in lna_step, switched by a decode of EN and GS, and
each is clamped to VSS while its mode is off.

Power-down stops every stage current at the mirror. With EN = 0, NPG is pulled to VDD, so the
PMOS mirror and every feed on NPG stop together, the gain step's replica among them. XMNP's gate is
switched from IBIAS to VSS, and clamps hold the lines of VG1's replica and of the M2 and M4 copies
at VSS. The reference diode stays on IBIAS, so the external source can keep sinking its 100 uA.
EN is pulled down by XMEN, an NMOS of 0.15 um by 10 um with its gate on VDD, so an open pin, or a
driver whose own supply is off, reads as power-down. While EN = 1 the pull-down draws its current
from the driver. When EN rises, the mirror and the bias filters return.

The figures below are from {x.where()}, commit {c['commit_text']}, on the extracted core with the
four inductor models. Each is read from its bench's log. A figure that a row judges is checked
against that row's value at every corner, and the status column gives the row's status. The power-down currents are the supply current beyond the 100 uA
reference, printed as they come, so a leakage of a few nA can show as a small negative number.
{notes}The headroom and stage-current rows are judged in high gain only. The low-gain S11,
stability and supply-rejection rows, the start-up rows and the schematic's power-down rows are in
the table of the project's own rows above.

{table(["Figure", "Unit", "Limit", *CORNERS, "Status"], lines)}
""")


def model_section(c):
    x, m, mm = c["runs"]["lna"], c["figures"]["model"], c["figures"]["model_modes"]
    ports = table(["Port", "Type", "Function"], [
        ["rf_in", "real, input", "incident wave at RFIN, in volts across 50 ohm"],
        ["rf_out", "real, output", "wave into a 50 ohm load at RFOUT"],
        ["vdd", "real, input", "supply in volts; below 1.0 V the output is 0"],
        ["ibias", "real, input", "reference current in amperes; below 50 uA the output is 0"],
        ["gs", "logic, input", "1 = low gain, as the core's GS"],
        ["en", "logic, input", "1 = on, 0 = power-down, as the core's EN"],
    ])
    states = table(["en", "gs", "State", "Keys", "Fitted from"], [
        ["1", "0", "high gain", "fs_hz, d, sections, p/r pairs, nf_db, ip1db_dbm", "the bench model"],
        ["1", "1", "low gain", "the same with lg_, and gs_rise_ns, gs_fall_ns", "the bench model_modes"],
        ["0", "either", "power-down", "pd_d, pd_sections, pd_ p/r pairs, and en_rise_ns", "the bench model_modes"],
    ])
    lines = []
    for label, key, unit in (("S21 at 3.1 GHz", "s21_3g1_db", "dB"), ("S21 at 6 GHz", "s21_6g_db", "dB"),
                             ("S21 at 10.6 GHz", "s21_10g6_db", "dB"), ("Noise figure at 6 GHz", "nf_6g_db", "dB"),
                             ("Input P1dB at 6 GHz", "ip1db_dbm", "dBm")):
        lines.append([label, "model", unit] + [f"{m[k]['model_' + key]:.2f}" for k in CORNERS])
        lines.append([label, "extracted", unit] + [f"{m[k]['transistor_' + key]:.2f}" for k in CORNERS])
    lines.append(["abs(model - transistors) S21 at 6 GHz", "model", "dB"] + [f"{m[k]['s21_err_db']:.5f}" for k in CORNERS])
    high = table(["Figure", "Netlist", "Unit", *CORNERS], lines)
    lines = []
    for label, key, unit, digits in (("S21 at 6 GHz, low gain", "lg_{}_s21_6g_db", "dB", 2),
                                     ("S21 at 6 GHz, power-down", "pd_{}_s21_6g_db", "dB", 2),
                                     ("Noise figure at 6 GHz, low gain", "lg_{}_nf_6g_db", "dB", 2),
                                     ("Input P1dB at 6 GHz, low gain", "lg_{}_ip1db_dbm", "dBm", 2),
                                     ("Wake after en rises", "{}_wake_ns", "ns", 1),
                                     ("Settling after gs rises", "{}_settle_lg_ns", "ns", 2),
                                     ("Settling after gs falls", "{}_settle_hg_ns", "ns", 2)):
        for kind, netlist in (("model", "model"), ("transistor", "extracted")):
            lines.append([label, netlist, unit] + [f"{mm[k][key.format(kind)]:.{digits}f}" for k in CORNERS])
    for label, key in (("Largest abs(model - transistors) S21, 3.1-10.6 GHz, high gain", "hg_s21_band_err_db"),
                       ("The same, low gain", "lg_s21_band_err_db"), ("The same, power-down", "pd_s21_band_err_db")):
        lines.append([label, "model", "dB"] + [f"{mm[k][key]:.3f}" for k in CORNERS])
    lines.append(["abs(model - transistors) S21 at 6 GHz, low gain", "model", "dB"] +
                 [f"{mm[k]['s21_lg_err_db']:.5f}" for k in CORNERS])
    lines.append(["Model settle time minus the transistors', least of the three changes", "model", "ns"] +
                 [f"{mm[k]['settle_margin_ns']:.3f}" for k in CORNERS])
    modes = table(["Figure", "Netlist", "Unit", *CORNERS], lines)
    fades = table(["Fade", *CORNERS], [
        [label] + [f"{mm[k][key]:.1f} ns" for k in CORNERS]
        for label, key in (("en_rise_ns", "en_rise_ns"), ("gs_rise_ns", "gs_rise_ns"), ("gs_fall_ns", "gs_fall_ns"))])
    return unwrap(f"""## Real-number model

The real-number model (model/lna_rnm.sv) stands for the LNA from RFIN to RFOUT in the receiver's
simulations. It samples rf_in at 200 GS/s, adds the input-referred noise of the state's NF,
filters the sum with the state's fitted S21 (a rational function as parallel second-order
sections), and limits the output with a tanh whose knee gives the state's IP1dB at 6 GHz.
Power-down has the fitted S21 of the powered-down core, its isolation, and no noise. The model
reads its parameter file at start (+lna_rnm_params=FILE, default model/lna_rnm_tt.params) and
checks the keys of each state when that state is first selected, so a file with high gain only
still runs a receiver that never steps its gain. An x or z on gs or en stops the simulation.

{ports}

{states}

A change of state crossfades linearly from the old state's output to the new one's. The GS fades
and the wake into high gain are stretched so that the 6 GHz envelope enters 0.5 dB of the new
gain no sooner than the extracted core's, which the model_settle row checks at every corner.
The fades at each corner:

{fades}

The model's parameters at every corner come from its two command benches, which make their own
transistor runs at that corner: the bench model fits high gain and judges the locked model_s21
row, and the bench model_modes fits low gain and power-down and measures the times. `make
model-params` merges the two at tt into model/lna_rnm_tt.params. Figures marked model come from
the model in Icarus Verilog, the others from the extracted core. Run: {x.where()}, commit
{c['commit_text']}.

{high}

{modes}

The model's noise figure is its parameter, the transistors' NF. The bench model_modes measures it
from a record of 2^18 samples with the same seed at every corner, and that record reads 0.3 dB
high at each, while the bench model's 2^20 samples read within 0.05 dB. The model leaves out the
following:

- The powered-down state begins at once when en falls, because the transistors' fall is not measured.
- The wake is measured into high gain and used for a wake into low gain too, so after en rises
  the model reaches its low gain sooner than the transistors do.
- The crossfade is linear in amplitude, so only the time at which the envelope enters 0.5 dB
  matches the transistors, not the envelope's shape.
- The pins are read once a sample (5 ps).
- Noise and compression are taken at 6 GHz only, and compression is a tanh with no phase.
""") + "\n"


def views_section(c):
    x, s = c["runs"]["lna"], c["runs"]["lna_schematic"]
    (width, height), pins = c["lef"]
    pd = c["pd_sp"]
    views = table(["View", "Target", "Written to", "Made from"], [
        ["Real-number model", "`make model-params`", "model/lna_rnm_tt.params, beside model/lna_rnm.sv",
         "the transistor runs of the model and model_modes benches at tt"],
        ["Touchstone 1.1 files", "`make s2p [RUN=build/signoff]`", "build/s2p/lna_CORNER_STATE.s2p",
         "the sp, modes_sp and sp_pd runs of one sign-off run of signoff/lna.toml"],
        ["LEF abstract", "`make lef`", "build/lef/lna_core.lef", "the drawing, build/gds/lna_core.gds"],
        ["Schematic view", "`make wires`", "ip/lna_wires.sp, included by the block files",
         "Magic's extraction of the drawing"],
    ])
    pin_rows = [[name, use.lower(), direction.lower(), layer,
                 f"{box[0]:g}, {box[1]:g} to {box[2]:g}, {box[3]:g}"] for name, direction, use, layer, box in pins]
    pin_table = table(["Pin", "Use", "Direction", "Layer", "Box (um)"], pin_rows)
    schematic, extracted = c["compare"]
    compare_rows, outside = [], []
    for row, label, unit, aim in compare.FIGURES:
        differences = [schematic[(row, k)] - extracted[(row, k)] for k in CORNERS]
        largest = max(range(len(CORNERS)), key=lambda i: abs(differences[i]))
        compare_rows.append([f"{label} ({unit})", "schematic"] + [f"{schematic[(row, k)]:.2f}" for k in CORNERS] + ["", ""])
        compare_rows.append([f"{label} ({unit})", "extracted"] + [f"{extracted[(row, k)]:.2f}" for k in CORNERS] + ["", ""])
        compare_rows.append([f"{label} ({unit})", "difference"] + [f"{d:+.2f}" for d in differences] +
                            [f"{differences[largest]:+.2f} ({CORNERS[largest]})", f"{aim:g}"])
        outside += [f"{row} at {k} ({d:+.2f} {unit})" for k, d in zip(CORNERS, differences) if abs(d) > aim]
    fit = (f"The differences outside the aims are {words(outside)}." if outside else
           "Every difference is within its aim.")
    return unwrap(f"""## Views

The chip team integrates the core from the views below. Each is written by make from the sources,
and only the model's parameter file and the schematic's wire loads are committed.

{views}

### LEF abstract

The macro is a CLASS BLOCK of {width:g} by {height:g} um. Each port is a pin on the metal that
carries it in the drawing, and every other piece of drawn metal is an obstruction. The
obstructions follow the metal exactly, so they leave gaps above the RF nets, and the integration
should place a routing blockage over the whole block. The coil terminals are analog pins on
TopMetal1 along the lower edge, where the four inductors are placed.

{pin_table}

### Touchstone files

`make s2p` writes one file for each locked corner and state (high_gain, low_gain, power_down),
from 0.05 to 20 GHz in 50 ohm, with the benches' 60 fF pads included. Each file's header names
its corner, state, commit and run. A test reads every file back with scikit-rf after the sign-off
run and recomputes the lowest S21, the highest S11, the lowest K and the highest abs(delta), which
must equal the run's printed figures. In power-down the input is not matched (S11 is
{pd['s11_min']:.2f} to {pd['s11_max']:.2f} dB over the band and corners), so a stage ahead of the
LNA sees an open line. The isolation is {-pd['s21_max']:.1f} dB or more over the band, and is
judged by the pd_isolation row.

### Schematic view

The block files' transistors take pre_layout = 0, as the extraction writes them, and each net
carries the wire loads that the extraction finds for it, scaled by cap_cpara like the extracted
core (F30). The table gives the schematic's figures beside the extracted core's, from {s.where()}
and {x.where()}, commit {c['commit_text']}. The aims on the difference are 0.5 dB for S21 and
IP1dB and 0.2 dB for NF. {fit} The schematic reads a little more noise because the kit's RF model
gives each instance one gate resistance, and the block files write M1 and the dump units as
2-finger devices where the extraction writes each finger alone (F31).

{table(["Figure", "Netlist", *CORNERS, "Largest difference", "Aim"], compare_rows)}
""")


def mode_limit(rows, specs, shown):
    """The limits of a mode figure's rows, each with its corners where it judges fewer than shown."""
    parts = []
    for row in rows:
        spec = specs[row]
        corners = spec.get("corners", CORNERS)
        text = limit_text(spec)
        if set(corners) < set(shown):
            text += f" ({', '.join(corners)})"
        parts.append(text)
    return ", ".join(parts) or "-"


def mode_status(run, rows):
    found = [(row, run.status(row)) for row in rows]
    if not found:
        return "no row"
    if len({status for _, status in found}) == 1:
        return found[0][1]
    return ", ".join(f"{status} ({row})" for row, status in found)


def pulldown_text(c):
    low, low_at, high, high_at = spread(c["modes"][("pd", "en_pulldown_ua")])
    return f"{number(low, 'uA')} uA ({low_at}) to {number(high, 'uA')} uA ({high_at}) (extracted, Modes)"


def redrawn_text(c):
    if not c["redrawn"]:
        return ""
    return (f" The drawing has changed since, in {words(c['redrawn'])}, so the picture is older than "
            "the drawn core that the figures above come from.")


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


CORNER_ROLE = {
    "tt": "typical, supply power",
    "ss_hot": "lowest gain and bandwidth, highest noise",
    "ff_hot": "least input-stage headroom, slowest RCs",
    "ff_cold": "highest gain at 1.26 V, stability, supply rejection",
    "ff_cold_low": "highest gain at 1.14 V, compression",
}


def design_section(c):
    x, s = c["runs"]["lna"], c["runs"]["lna_schematic"]
    v = c["figures"]
    st, hot, ffh = v["stages_tt"], v["headroom_hot"], v["headroom_ff_hot"]
    ht = v["headroom_tt"]
    coils = c["coils"]
    commit = c["commit_text"]
    psr_corner = max(CORNERS, key=lambda k: corner_value(x.values, "psr", k))
    nf_corner = max(CORNERS, key=lambda k: corner_value(x.values, "nf", k))
    text = unwrap(f"""## Design

This section walks through the circuit as built. Figures are from {x.where()} and
{s.where()}, commit {commit}. The design failures met on the way are kept in
[Design failures](failures.md) and the review findings in the [design review table](design_review.rst).

### Input stage and T-match

We use a common-gate input because it presents a resistive input of about 1/gm over a wide band,
so it matches the whole 3.1-10.6 GHz band without the gate resonance that a common-source input
needs. A plain common-gate stage only matches when M1's gm is near 20 mS, and that ties
both the gain and the noise figure to one value. The T-match removes that tie. M1's input
resistance, (r0 + Z_L)/(1 + gm1 r0), rises above 1/gm1 with the high load at D1, and the shunt
branch L_s + R_s, a parallel resistance R_p = R + (w L_s)^2 / R, brings the combination back to
50 ohm. L1 ({coils['L1']:g} nH) and C_in (1.54 pF) then set the band edges. R_p falls as w^2, so
the branch's noise binds at 3.1 GHz. With L_s = {coils['L_s']:g} nH and R_s = 5 ohm (R includes
the coil's own 24.7 ohm), R_p(3.1 GHz) is about 560 ohm and the branch adds about 0.09 to the
noise factor there.

M1 carries 3.0 mA in 20 instances of 2 x 2 um (80 um in all), 6 of them on VG1 and 14 on VGH, a
line that the gain step switches (Modes). The kit's RF model adds a fixed gate resistance of about
40 ohm to every instance whatever its finger count, so one 40-finger device added about 2 dB of
noise figure, while 20 instances bring it down to about 2 ohm (Design failures, F2). Each
instance is also the unit device of the replicas behind VG1 and VGH, so the mirrors see the true
mismatch. VG1 and VGH are each bypassed by 2 x 5.05 pF with no series resistor, because a
resistor's noise would reach a common-gate input almost in full.

The load R_D1 (184 ohm) with L_D1 ({coils['L_D1']:g} nH) carries the low band. R_D1 hangs from
VDDL, which the switch XSW ties to VDDF in high gain. R_D1 sets the
noise at 3.1 GHz, because its noise reaches the input through a common-gate stage almost in
full, so we kept it long and took M1's headroom at ff_hot (high rppd, the largest drop) from
M1's current instead: at 3.0 mA M1 keeps {ffh['m1_margin_mv']:.0f} mV over VDSAT there (F18).
D1 also carries the gate of the wide M2, so the stage falls towards the top of the band, and
L_D1 is smaller than before to keep it from peaking in the middle. At tt the stage gives {st['cg_gain_3g1_db']:.1f},
{st['cg_gain_6g_db']:.1f} and {st['cg_gain_10g6_db']:.1f} dB of voltage gain from RFIN to D1 at
3.1, 6 and 10.6 GHz (extracted).

### Gain stage

M2 (7 instances of 2 x 4 um, 56 um in all) carries 5.0 mA, about 89 uA/um. At half that width
and 4 mA it ran deep in velocity saturation (VDSAT 0.34 V), where its gm fell with temperature
and its current bought little gain, so S21 missed 8 dB at the slow, hot corner with low rppd
(F18). The wider device loads D1 more, which the retuned coils absorb. It is coupled through
C_c1 (1.54 pF) and biased from VB2 through R_b2 (9.8 kohm). Its load, R_D2 (73 ohm) with L_D2
({coils['L_D2']:g} nH), peaks near 10 GHz. The two stages are
stagger-tuned, so the common-gate stage carries the low band and the gain stage lifts the top:
at tt it gives {st['cs_gain_3g1_db']:.1f} dB at 3.1 GHz and {st['cs_gain_10g6_db']:.1f} dB at
10.6 GHz (extracted). The stagger leaves a mid-band peak, and the flatness row is open (see
Known limits).

### Output follower

M3 (8 instances of 5 x 2.4 um) follows D2 at 5.8 mA into 50 ohm through C_out (3.0 pF), with M4
(156 um, l = 0.2 um) as its sink. It loses {-st['sf_gain_6g_db']:.1f} dB at 6 GHz (tt,
extracted) but drives the load over the whole band without a coil. M4 was 390 um wide, and its
drain capacitance at RFOUT cost gain and output match, so it was narrowed to 156 um (F18). With
less gain in the middle of the band the follower no longer sets the compression point.

G3 is biased from the follower's own drain supply VDDB through R_b3 (9.8 kohm), so M3 runs at
VDS = VGS and M4 keeps all the headroom that is left. A diode stack hung from VDD carried 3 to
16 uA over the corners, tracked VGS3 badly and left M4 34 mV over VDSAT at ss_hot (F8). M4 is
short for a low VDSAT, and keeps {hot['m4_margin_mv']:.0f} mV at ss_hot.

### Bias

The 100 uA reference sunk at IBIAS feeds a diode of l = 2 um, which sends 50 uA into a PMOS
diode. PMOS copies of l = 1 um then feed one copy of each stage device, each held near its own
device's VDS. VG1 comes from a replica of one M1 unit fed with 150 uA (I1 / 20). Its source
resistor is 594 ohm, 20 times R_s plus L_s's DC resistance, because that resistance sits in
M1's source outside the core. The resistor must follow the coil: a sweep of L_s that left it at
the old value set VG1 low and showed headroom that was not there (F11). A resistor from the
replica's gate to its drain holds the drain near M1's VDS (F5). VB2 and VB4 come from copies of
M2 and M4 at 100 and 50 uA, whose widths were set in simulation (M2's copy is 1.38 um against a
plain ratio of 1.12 um, from the narrow-width effect). Every output of lna_bias has a 2 kohm,
5 pF filter (16 MHz), which settles within 0.3 us of power-up (F4). VGH and VGL come instead from
a second replica in lna_step, four M1 units fed with 600 uA from the same PMOS gate line NPG, and
are switched at each GS edge without a filter.

At tt the stage currents are {ht['i_m1_ma']:.2f}, {ht['i_m2_ma']:.2f} and {ht['i_m3_ma']:.2f} mA
against 3.0, 5.0 and 5.8 mA, and M1 carries {ht['m1_replica_ratio']:.2f} times 20 currents of VG1's replica
(schematic, headroom bench). These currents depart from the first budget of 2.0, 2.5 and 3.0 mA,
which gave 6.0 dB of S21 and 6.2 dB of noise figure at 10.6 GHz (F3). They are fixed by the
mirror and do not track temperature or rppd, because the currents buy little gain once M2 runs
at a moderate density (F18). The supply power in high gain stays at
{corner_value(x.values, 'power', 'tt'):.2f} mW at tt, within 20 mW.

### Supply filters

The baseband shares the die, so both supply branches are filtered. R_F1 (6.6 ohm, five 33 ohm
rppd sections) and C_F1 (58.8 pF) feed VDDF, the gain stages' loads (R_D1's through VDDL), with a corner near
410 MHz. R_F2 (5.0 ohm) and C_F2 (39.2 pF) feed VDDB, the follower's drain, near 810 MHz,
because M3's Cgd would otherwise carry raw VDD ripple into D2. The resistors are low because
at 1.14 V every millivolt they drop is taken from M1's headroom, and below the filters' corners
C_out and the coupling capacitors block the ripple instead. R_F1 was 4 ohm until the wider M2
raised the gain stage's gain below 1 GHz. VDDF's ripple reaches D2 both through R_D2 and through
D1 and M2, and at 4 ohm the supply then reached RFOUT at -12.2 dB near 750 MHz at one crossing
(F20). The worst supply-to-output gain is
{corner_value(x.values, 'psr', psr_corner):.1f} dB, at {v['psr_f_mhz']:.0f} MHz at {psr_corner}
(extracted), against -12 dB.

### Headroom at 1.14 V

At 1.14 V every stage is bound by headroom. The input stage has the least of it at ff_hot,
where the high rppd values give the largest load drop, while ss_hot takes the low values, which
give the lowest gain. At ff_hot M1's drain sits
{ffh['m1_vds'] * 1e3:.0f} mV above its source against a VDSAT of {ffh['m1_vdsat'] * 1e3:.0f} mV. At
ss_hot M4 keeps {hot['m4_margin_mv']:.0f} mV and the replica's PMOS feed {hot['feed_margin_mv']:.0f} mV
(schematic, headroom bench). The noise figure is worst at {nf_corner}
({corner_value(x.values, 'nf', nf_corner):.2f} dB extracted), where hot devices and the low gain
of the slow corner meet.

### Drawn core

The core is drawn with the RF nets short on the top metals, next to their coil pads, because the
first drawing lost 4 dB of S21 at ss_hot to wide Metal3 runs (F12). The extracted core has
{corner_value(x.values, 's21', 'ss_hot'):.2f} dB of lowest S21 at ss_hot against
{corner_value(s.values, 's21', 'ss_hot'):.2f} dB on the schematic, whose transistors take the
extraction's pre_layout = 0 and whose wire loads per net are taken from the extraction (F30). The input P1dB at ff_cold_low is
{corner_value(x.values, 'p1db', 'ff_cold_low'):.2f} dBm extracted against
{corner_value(s.values, 'p1db', 'ff_cold_low'):.2f} dBm on the schematic.
""")
    return text + "\n"


def limits_section(c):
    runs = c["runs"]
    specs = {spec["name"]: spec for spec in c["locked"]}
    for name in runs:
        specs.update({k: row for k, row in own_rows(c["root"], name).items() if k not in specs})
    rows, parts = [], []
    for key, reason in c["pending"]:
        pieces = key.split(":")
        if len(pieces) == 1:
            parts.append(f"- {key}: {reason.rstrip('.')}.")
            continue
        reason = sentence(reason)
        matched = [name for name in runs if fnmatch.fnmatch(name, pieces[0])]
        if len(pieces) != 3 or pieces[1] != "spec" or not matched:
            rows.append(f"- `{key}`, which has no figure in these runs: {reason}")
            continue
        for name in matched:
            run = runs[name]
            names = sorted({v[0] for v in run.values} | set(run.items) | set(run.stretch))
            for row in [r for r in names if fnmatch.fnmatch(r, pieces[2])] or [pieces[2]]:
                rows.append(f"- {pending_figure(run, row, specs.get(row))} (`{key}`). {reason}")
    text = ["## Known limits\n",
            f"These are the entries of the project's pending list at commit {c['commit_text']}, "
            "which CI prints with every run. Each row's figure is its worst in the runs above, "
            "followed by the reason the list gives.\n"]
    text += rows
    if parts:
        text += ["", "Parts not built yet, and cases open outside the locked corners:\n"] + parts
    return "\n".join(text) + "\n"


def pending_figure(run, row, spec):
    label = LABELS.get(row, (row, ""))[0]
    found = summary(run.values, row)
    if found is None:
        return f"{label}, {run.kind}: no figure in this run"
    worst = "min" if spec and "min" in spec else "max"
    unit = f" {found['unit']}" if found["unit"] else ""
    limit = f", against {limit_text(spec)}{unit}" if spec else ""
    return (f"{label}, {run.kind}: {number(found[worst], found['unit'], row)}{unit} "
            f"at {found[worst + '_at']}{limit}")


def sentence(text):
    text = text.strip()
    return text[0].upper() + text[1:] + ("" if text.endswith(".") else ".")


def comparison_section(c):
    x = c["runs"]["lna"]
    v = c["figures"]
    s21 = summary(x.values, "s21")
    nf = summary(x.values, "nf")
    s11 = summary(x.values, "s11")
    s22 = {k: v["further"][k]["s22_max_db"] for k in CORNERS}
    s22_worst = max(CORNERS, key=lambda k: s22[k])
    power = corner_value(x.values, "power", "tt")
    nf6 = corner_value(x.values, "nf_6g_stretch", "tt")
    tt = v["further"]["tt"]
    rows = [
        ["Process", "IHP SG13G2, sg13_lv MOS only", "130 nm CMOS", "180 nm CMOS"],
        ["Band (GHz)", "3.1-10.6", "3.1-10.6", "1.8-5.5 (3 dB)"],
        ["Gain (dB)", f"S21 {s21['typ']:.1f} lowest in band at tt, {s21['min']:.1f} at {s21['min_at']}",
         "S21 21.6 +- 1.02, 22.6 peak", "11-13 voltage gain, stated with a 6-8 dB buffer loss taken into account"],
        ["Noise figure (dB)", f"{nf['typ']:.2f} highest in band at tt, {nf['max']:.2f} at {nf['max_at']}, "
         f"{nf6:.2f} at 6 GHz at tt", "below 3.17 in band, 2.88 lowest", "5 lowest"],
        ["S11 (dB)", f"{s11['typ']:.1f} at tt, {s11['max']:.1f} at {s11['max_at']}", "below -15.58", "below -10"],
        ["S22 (dB)", f"{s22['tt']:.1f} at tt, {s22[s22_worst]:.1f} at {s22_worst}", "below -20", "not given"],
        ["Supply, power", f"1.2 V, {power:.1f} mW at tt in high gain", "1.2 V, 5.82 mW", "1.8 V, 1 mA (1.8 mW)"],
        ["Basis", "extracted core, typical and worst of five corners", "simulation, one condition",
         "simulation, one condition"],
    ]
    current = v["headroom_tt"]["i_m3_ma"]
    return unwrap(f"""## Comparison with published designs

Two published designs are close to this one. The first, "A High Gain and Low Noise UWB LNA for
3.1-10.6 GHz Wireless Application in 130 nm CMOS Technology", proposes the common-gate input
with a T-match that we adopted, and stacks its common-gate and common-source stages to share one
current. Its figures below are from its abstract, Section 3 (Simulation and Discussion) and
Table 1, simulated in 130 nm CMOS with no corners given. The second, "Design of Wideband Low
Noise Amplifier for Communication Applications", is a subthreshold wideband LNA in 180 nm CMOS
with current-reuse feed-forward noise cancelling, a low-power point for comparison. Its figures
are from its abstract, Section 3.1 (Impedance Matching) and Section 4 (Conclusion). Our column is
from {x.where()}, commit {c['commit_text']}. The published figures are those designs' own, not
this one's.

{table(["", "This design", "130 nm CG T-match UWB LNA", "180 nm subthreshold wideband LNA"], rows)}

At tt our lowest in-band S21 is {21.6 - s21['typ']:.1f} dB below the 130 nm design's mean gain, and
our supply power is {power / 5.82:.1f} times its power. Our follower into 50 ohm loses
{-tt['sf_gain_6g_db']:.1f} dB at 6 GHz and carries {current:.2f} mA (schematic) of the
{v['power']['i_total_ma']:.2f} mA supply current (extracted) at tt, and our output match is poorer. Our column gives
the typical corner and the worst of the five locked corners on the extracted core, where the
published figures are single simulated points.
""")


def unwrap(text):
    """Join the hard-wrapped lines of each plain paragraph, so every paragraph is one line."""
    blocks = []
    for block in text.split("\n\n"):
        if block.lstrip().startswith(("|", "#", "-", "```", "!")):
            blocks.append(block)
        else:
            blocks.append(" ".join(line.strip() for line in block.splitlines()))
    return "\n\n".join(blocks)


# ----------------------------------------------------------------------------- main
def gather(args):
    root = os.path.abspath(args.root or os.path.join(args.run, "..", ".."))
    runs = {name: Run(args.run, name) for name in RUNS}
    commit = git(root, "rev-parse", "--short=7", args.commit or "HEAD").strip()
    changed = changed_inputs(root, commit, runs.values())
    commit_text = commit + (f" (with {', '.join(changed)} changed from it)" if changed else "")
    if changed:
        print(f"datasheet: the runs read {', '.join(changed)} changed from commit {commit}", file=sys.stderr)
    check_design_text(root, commit)
    locked, corners = locked_rows(root)
    x, s, core = runs["lna"], runs["lna_schematic"], runs["lna_core"]

    for spec in locked:
        if spec["name"] == "model_s21" and args.no_model:
            continue
        if summary(x.values, spec["name"]) is None:
            raise DataError(f"locked row {spec['name']} has no figure in run lna")

    # curves, each checked against the run's row
    sp, noise, psr, compression, further = {}, {}, {}, {}, {}
    psr_f = {}
    for corner in CORNERS:
        curves, sp_figures = sp_curves(x.data("sp", corner))
        agree(sp_figures["s21_min_db"], corner_value(x.values, "s21", corner), f"S21 at {corner}")
        agree(sp_figures["s11_max_db"], corner_value(x.values, "s11", corner), f"S11 at {corner}")
        sp[corner] = curves
        curves, figures = noise_curve(x.data("noise", corner))
        agree(figures["nf_max_db"], corner_value(x.values, "nf", corner), f"NF at {corner}")
        noise[corner] = curves
        curves, figures = psr_curve(x.data("psr", corner))
        agree(figures["psr_max_db"], corner_value(x.values, "psr", corner), f"PSR at {corner}")
        psr[corner], psr_f[corner] = curves, figures["psr_max_f_mhz"]
        curve, point = compression_curve(x.data("p1db", corner))
        agree(point, corner_value(x.values, "p1db", corner), f"P1dB at {corner}")
        compression[corner] = (curve, point)
        further[corner] = {}
        for bench in ("sp", "noise", "p1db"):
            names = [name for name, _, _, b in FURTHER if b == bench]
            further[corner] |= read_figures(os.path.join(x.data(bench, corner), "post.log"), names)
        for name in AIMS:
            agree(sp_figures[name], further[corner][name], f"{name} at {corner}")
    agree(further["tt"]["s21_ripple_db"], corner_value(x.values, "s21_ripple", "tt"), "S21 ripple at tt")

    # modes: the table's figures from the benches' logs, and S21 of both gains against them
    specs = locked + list(own_rows(root, "lna").values())
    modes = mode_figures(x, specs)
    modes_sp = {}
    for corner in CORNERS:
        curves, step = modes_curves(x.data("modes_sp", corner))
        agree(step["step_6g_db"], corner_value(x.values, "step_6g", corner), f"gain step at {corner}")
        agree(step["step_flat_db"], corner_value(x.values, "step_flat", corner), f"gain step flatness at {corner}")
        agree(step["lg_s21_6g_db"], modes[("modes_sp", "lg_s21_6g_db")][corner], f"low-gain S21 at 6 GHz at {corner}",
              against="its post.log")
        modes_sp[corner] = curves

    # power-down S-parameters, checked against the isolation row
    pd_s11, pd_s21 = [], []
    for corner in CORNERS:
        freqs, sparams = rfmeas._sp_file(os.path.join(x.data("sp_pd", corner), "sp_pd.txt"))
        s11 = [v for _, v in rfmeas._band(freqs, [rfmeas.db20(abs(v)) for v in sparams[0]], 3.1e9, 10.6e9, "S11")]
        s21 = [v for _, v in rfmeas._band(freqs, [rfmeas.db20(abs(v)) for v in sparams[1]], 3.1e9, 10.6e9, "S21")]
        agree(max(s21), corner_value(x.values, "pd_isolation", corner), f"power-down S21 at {corner}")
        pd_s11 += s11
        pd_s21 += s21
    pd_sp = {"s11_min": min(pd_s11), "s11_max": max(pd_s11), "s21_max": max(pd_s21)}
    compare_pair = (compare.read(os.path.join(s.folder, "spec", "values.csv")),
                    compare.read(os.path.join(x.folder, "spec", "values.csv")))

    stage_names = [f"{stage}_gain_{tag}_db" for stage in ("cg", "cs", "sf") for tag in ("3g1", "6g", "10g6")]
    headroom_names = ["m1_vds", "m1_vdsat", "m1_margin_mv", "m4_margin_mv", "feed_margin_mv",
                      "i_m1_ma", "i_m2_ma", "i_m3_ma", "m1_replica_ratio"]
    figures = {
        "further": further,
        "stages_tt": read_figures(os.path.join(x.data("sp", "tt"), "post.log"), stage_names),
        "headroom_tt": read_figures(os.path.join(s.data("headroom", "tt"), "run.log"), headroom_names),
        "headroom_hot": read_figures(os.path.join(s.data("headroom", "ss_hot"), "run.log"), headroom_names),
        "headroom_ff_hot": read_figures(os.path.join(s.data("headroom", "ff_hot"), "run.log"), headroom_names),
        "power": read_figures(os.path.join(x.data("power", "tt"), "run.log"), ["i_total_ma"]),
    }
    psr_corner = max(CORNERS, key=lambda k: corner_value(x.values, "psr", k))
    figures["psr_f_mhz"] = psr_f[psr_corner]
    if not args.no_model:
        figures["model"] = {corner: read_figures(os.path.join(x.data("model", corner), "command.log"), MODEL_FIGURES)
                            for corner in CORNERS}
        for corner in CORNERS:
            agree(figures["model"][corner]["s21_err_db"], corner_value(x.values, "model_s21", corner),
                  f"model S21 error at {corner}")
        figures["model_modes"] = {corner: read_figures(os.path.join(x.data("model_modes", corner), "command.log"),
                                                       MODEL_MODE_FIGURES) for corner in CORNERS}
        for corner in CORNERS:
            agree(figures["model_modes"][corner]["s21_lg_err_db"], corner_value(x.values, "model_s21_lg", corner),
                  f"model low-gain S21 error at {corner}")
            agree(figures["model_modes"][corner]["settle_margin_ns"], corner_value(x.values, "model_settle", corner),
                  f"model settle margin at {corner}")

    drc = core.report["checks"].get("drc", {}).get("items", [])
    lvs = [item for item in core.report["checks"].get("lvs", {}).get("items", []) if item["name"] == "lna_core"]
    if not drc or not lvs:
        raise DataError("run lna_core has no drc or lvs item")
    if "lna_core.area_um2" not in core.report["figures"] or "lna_core.wiring_fF" not in core.report["figures"]:
        raise DataError("run lna_core has no area or wiring figure")
    readme = os.path.join(root, "README.md")
    if not os.path.isfile(readme):
        raise DataError(f"missing {readme}")
    with open(readme) as stream:
        blocks = re.findall(r"(?s)```\n(.*?)```", stream.read())
    diagram = [b for b in blocks if "RFIN" in b and "IBIAS" in b]
    if not diagram:
        raise DataError("README.md has no block diagram")
    check_diagram(diagram[0], top_ports(root, commit))
    picture = git(root, "log", "-1", "--format=%h", commit, "--", "doc/lna_core.png").strip()
    if not picture:
        raise DataError("doc/lna_core.png is not committed")
    if not git(root, "log", "-1", "--format=%h", commit, "--", "layout/lna_core.py").strip():
        raise DataError("layout/lna_core.py is not committed")
    redrawn = git(root, "log", "--format=%h", f"{picture}..{commit}", "--", "layout/lna_core.py").split()
    return {
        "root": root, "runs": runs, "commit": commit, "commit_text": commit_text,
        "no_model": args.no_model, "locked": locked, "locked_names": {spec["name"] for spec in locked},
        "corners": corners, "coils": coil_values(root, commit), "figures": figures,
        "pending": read_pending(os.path.join(root, "signoff", "pending")),
        "drc": " and ".join(f"DRC {PASSED.get(item['status'], item['status'])} ({item['text']})" for item in drc),
        "lvs": " and ".join(f"LVS {PASSED.get(item['status'], item['status'])} ({item['text']})" for item in lvs),
        "diagram": diagram[0],
        "picture_commit": picture,
        "redrawn": redrawn,
        "model_ports": [] if args.no_model else model_ports(root, commit),
        "modes": modes,
        "mode_specs": {spec["name"]: spec for spec in specs},
        "curves": (sp, noise, psr, compression, modes_sp),
        "lef": read_lef_pins(os.path.join(root, "build", "lef", "lna_core.lef")),
        "pd_sp": pd_sp,
        "compare": compare_pair,
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--run", default="build/signoff", help="folder of the runs lna, lna_schematic, lna_core")
    parser.add_argument("--root", help="the project those runs were made in (default: RUN/../..)")
    parser.add_argument("--commit", help="the commit of ROOT the runs were made at (default: its HEAD)")
    parser.add_argument("--out", default=HERE, help="where datasheet.md and the plots go")
    parser.add_argument("--no-model", action="store_true", help="leave out the model section")
    args = parser.parse_args(argv[1:])
    try:
        context = gather(args)
        x = context["runs"]["lna"]
        sheet = write_sheet(context)
        locked = {spec["name"]: spec for spec in context["locked"]}
        limits = {name: locked[name].get("min", locked[name].get("max")) for name in ("s21", "s11", "nf", "psr", "p1db", "nf_6g_stretch")}
        label = f"run lna (extracted core with inductor models), commit {context['commit_text']}, {x.date}"
        written = plots(args.out, label, *context["curves"], limits)
    except (DataError, rfmeas.MeasureError, compare.CompareError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        for name in os.listdir(args.out):
            if name.startswith("datasheet_") and name.endswith(".png.new"):
                os.remove(os.path.join(args.out, name))
        return 1

    # plots and sheet replaced together, only once every part was made
    for png, size in written:
        os.replace(png, png[:-len(".new")])
        print(f"{png[:-len('.new')]}: {size // 1024} kB")
    path = os.path.join(args.out, "datasheet.md")
    with open(path, "w") as stream:
        stream.write(sheet)
    print(f"{path}: from the runs in {args.run}, commit {context['commit_text']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
