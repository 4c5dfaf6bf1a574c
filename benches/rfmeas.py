#!/usr/bin/env python3
"""Figures of the LNA benches from the tables their decks write; prints name = number."""
import cmath
import math
import os
import sys

K_BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(Exception):
    """A figure could not be measured from the given data."""


# ----------------------------------------------------------------------------- reading
def read_table(path, ncols):
    """Rows of floats from an ngspice wrdata file with `ncols` numbers a row.

    wrdata writes each vector as a (scale, value) pair; the caller picks the columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != ncols:
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, expected {ncols}")
            try:
                row = [float(p) for p in parts]
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()!r}")
            if any(math.isnan(v) or math.isinf(v) for v in row):
                raise MeasureError(f"{path}:{n}: nan or inf")
            rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return rows


def _check_sorted(x, what):
    for a, b in zip(x, x[1:]):
        if not b > a:
            raise MeasureError(f"{what}: the sweep is not strictly increasing")


def _band(freqs, values, f_lo, f_hi, what):
    """Values whose frequency lies in [f_lo, f_hi]; the sweep must cover both ends."""
    _check_sorted(freqs, what)
    tol = 1e-6 * f_hi
    if freqs[0] > f_lo + tol or freqs[-1] < f_hi - tol:
        raise MeasureError(f"{what}: sweep {freqs[0]:.4g}-{freqs[-1]:.4g} Hz does not cover "
                           f"{f_lo:.4g}-{f_hi:.4g} Hz")
    sel = [(f, v) for f, v in zip(freqs, values) if f_lo - tol <= f <= f_hi + tol]
    if len(sel) < 2:
        raise MeasureError(f"{what}: fewer than two points in {f_lo:.4g}-{f_hi:.4g} Hz")
    return sel


def interp(x, y, x0, what="interp"):
    """Linear interpolation of y(x) at x0, inside the sweep only."""
    _check_sorted(x, what)
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{what}: {x0:.4g} outside {x[0]:.4g}-{x[-1]:.4g}")
    for i in range(len(x) - 1):
        if x[i] <= x0 <= x[i + 1]:
            t = (x0 - x[i]) / (x[i + 1] - x[i])
            return y[i] + t * (y[i + 1] - y[i])
    raise MeasureError(f"{what}: {x0} not bracketed")


def worst(pairs, pick):
    """(x, value) of the largest (pick='max') or smallest (pick='min') value."""
    if not pairs:
        raise MeasureError("no values to choose from")
    if pick == "max":
        return max(pairs, key=lambda p: p[1])
    if pick == "min":
        return min(pairs, key=lambda p: p[1])
    raise MeasureError(f"unknown pick {pick!r}")


def db20(x):
    if x <= 0:
        raise MeasureError(f"db20 of {x}")
    return 20.0 * math.log10(x)


# ----------------------------------------------------------------------------- S-parameters
def stability(s11, s21, s12, s22):
    """(K, |delta|) of a two-port."""
    delta = s11 * s22 - s12 * s21
    den = 2.0 * abs(s12 * s21)
    if den == 0:
        raise MeasureError("K undefined: S12 S21 = 0")
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / den
    return k, abs(delta)


def sp_figures(freqs, s11, s21, s12, s22, band=(3.1e9, 10.6e9), kband=(0.1e9, 20e9)):
    """The sp bench's figures from complex S-parameter lists over a frequency sweep."""
    n = len(freqs)
    if not (len(s11) == len(s21) == len(s12) == len(s22) == n):
        raise MeasureError("S-parameter vectors of unequal length")
    s21db = [db20(abs(s)) for s in s21]
    s11db = [db20(abs(s)) for s in s11]
    s22db = [db20(abs(s)) for s in s22]
    f_s21, s21_min = worst(_band(freqs, s21db, *band, "S21"), "min")
    f_s21x, s21_max = worst(_band(freqs, s21db, *band, "S21"), "max")
    f_s11, s11_max = worst(_band(freqs, s11db, *band, "S11"), "max")
    _, s22_max = worst(_band(freqs, s22db, *band, "S22"), "max")
    kd = [stability(a, b, c, d) for a, b, c, d in zip(s11, s21, s12, s22)]
    f_k, k_min = worst(_band(freqs, [k for k, _ in kd], *kband, "K"), "min")
    f_d, d_max = worst(_band(freqs, [d for _, d in kd], *kband, "delta"), "max")
    return {
        "s21_min_db": s21_min, "s21_min_f_ghz": f_s21 / 1e9,
        "s21_ripple_db": s21_max - s21_min,
        "s21_3g1_db": interp(freqs, s21db, 3.1e9, "S21"),
        "s21_6g_db": interp(freqs, s21db, 6.0e9, "S21"),
        "s21_10g6_db": interp(freqs, s21db, 10.6e9, "S21"),
        "s11_max_db": s11_max, "s11_max_f_ghz": f_s11 / 1e9,
        "s22_max_db": s22_max,
        "k_min": k_min, "k_min_f_ghz": f_k / 1e9,
        "delta_max": d_max, "delta_max_f_ghz": f_d / 1e9,
    }


# ----------------------------------------------------------------------------- noise
def nf_db(vn, r0=50.0):
    """Noise figure in dB from the input-referred noise vn (V/rtHz) of a silent r0 source."""
    if vn < 0:
        raise MeasureError(f"negative noise density {vn}")
    return 10.0 * math.log10(1.0 + vn * vn / (4.0 * K_BOLTZMANN * T0 * r0))


def noise_figures(freqs, vn, band=(3.1e9, 10.6e9), r0=50.0):
    nf = [nf_db(v, r0) for v in vn]
    f_w, nf_max = worst(_band(freqs, nf, *band, "NF"), "max")
    return {
        "nf_max_db": nf_max, "nf_max_f_ghz": f_w / 1e9,
        "nf_3g1_db": interp(freqs, nf, 3.1e9, "NF"),
        "nf_6g_db": interp(freqs, nf, 6.0e9, "NF"),
        "nf_10g6_db": interp(freqs, nf, 10.6e9, "NF"),
    }


# ----------------------------------------------------------------------------- supply rejection
def psr_figures(freqs, gain, band=(1e6, 10.6e9)):
    """Worst supply-to-output gain (|vout/vdd|, linear) in dB and its frequency."""
    db = [db20(g) for g in gain]
    f_w, g_max = worst(_band(freqs, db, *band, "PSR"), "max")
    return {"psr_max_db": g_max, "psr_max_f_mhz": f_w / 1e6}


# ----------------------------------------------------------------------------- tones
def tone_amplitude(t, v, f0, t_start, n_periods):
    """Peak amplitude of the f0 component of v(t) over n_periods whole periods from t_start.

    v is resampled (linearly) on 64 points a period, then one DFT bin is taken."""
    if n_periods < 1 or f0 <= 0:
        raise MeasureError("tone_amplitude needs f0 > 0 and at least one period")
    _check_sorted(t, "time")
    t_end = t_start + n_periods / f0
    if t[0] > t_start or t[-1] < t_end * (1 - 1e-9):
        raise MeasureError(f"tone window {t_start:.4g}-{t_end:.4g} s outside the run "
                           f"{t[0]:.4g}-{t[-1]:.4g} s")
    npts = 64 * n_periods
    acc = 0j
    j = 0
    for i in range(npts):
        ti = t_start + i / (64.0 * f0)
        while j < len(t) - 2 and t[j + 1] < ti:
            j += 1
        vi = v[j] + (ti - t[j]) / (t[j + 1] - t[j]) * (v[j + 1] - v[j])
        acc += vi * cmath.exp(-2j * math.pi * i / 64.0)
    return 2.0 * abs(acc) / npts


def transducer_gain_db(vout_pk, vs_pk, r0=50.0, rl=50.0):
    if vout_pk <= 0 or vs_pk <= 0:
        raise MeasureError("transducer gain needs positive amplitudes")
    return 10.0 * math.log10((vout_pk ** 2 / (2 * rl)) / (vs_pk ** 2 / (8 * r0)))


def dbm_to_emf(p_dbm, r0=50.0):
    """Peak EMF of a source of r0 whose available power is p_dbm."""
    return math.sqrt(8.0 * r0 * 1e-3 * 10 ** (p_dbm / 10.0))


def p1db(pin_dbm, gain_db):
    """Input 1 dB compression point: the first drive at which the gain has fallen 1 dB below
    the gain at the lowest drive, interpolated linearly between sweep points."""
    if len(pin_dbm) != len(gain_db) or len(pin_dbm) < 3:
        raise MeasureError("p1db needs at least three (pin, gain) points of equal count")
    _check_sorted(pin_dbm, "p1db drive")
    g0 = gain_db[0]
    target = g0 - 1.0
    for i in range(1, len(pin_dbm)):
        if gain_db[i] <= target:
            a, b = gain_db[i - 1], gain_db[i]
            return pin_dbm[i - 1] + (target - a) / (b - a) * (pin_dbm[i] - pin_dbm[i - 1])
    raise MeasureError(f"no 1 dB compression up to {pin_dbm[-1]} dBm")


# ----------------------------------------------------------------------------- bench entries
def _dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def bench_sp(d):
    rows = read_table(os.path.join(d, "sp.txt"), 16)
    f = [r[0] for r in rows]
    s = [[complex(r[2 * k + 1], r[2 * k + 3]) for k in (0, 2, 4, 6)] for r in rows]
    out = sp_figures(f, [x[0] for x in s], [x[1] for x in s], [x[2] for x in s], [x[3] for x in s])
    # stage gains from the ac run of the same deck (design aid): |v(D1)/v(RFIN)|, |v(D2)/v(D1)|,
    # |v(RFOUT)/v(D2)| at 3.1, 6 and 10.6 GHz
    rows = read_table(os.path.join(d, "stages.txt"), 8)
    f = [r[0] for r in rows]
    for name, col in (("cg", 1), ("cs", 3), ("sf", 5), ("pad", 7)):
        g = [db20(r[col]) for r in rows]
        for tag, f0 in (("3g1", 3.1e9), ("6g", 6e9), ("10g6", 10.6e9)):
            out[f"{name}_gain_{tag}_db"] = interp(f, g, f0, name)
    return out


def bench_noise(d):
    rows = read_table(os.path.join(d, "noise.txt"), 2)
    return noise_figures([r[0] for r in rows], [r[1] for r in rows])


def bench_psr(d):
    rows = read_table(os.path.join(d, "psr.txt"), 2)
    return psr_figures([r[0] for r in rows], [r[1] for r in rows])


def _tran(path):
    rows = read_table(path, 2)
    return [r[0] for r in rows], [r[1] for r in rows]


def bench_p1db(d, f0=6e9):
    """p1db.txt: lines 'pin_dbm file t_start' written by the deck, one transient per drive;
    each file holds time and v(RFOUT)."""
    listing = os.path.join(d, "p1db.txt")
    if not os.path.isfile(listing):
        raise MeasureError(f"missing {listing}")
    pins, gains = [], []
    with open(listing) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3:
                raise MeasureError(f"{listing}: bad line {line.strip()!r}")
            pin, fname, t_start = float(parts[0]), parts[1], float(parts[2])
            t, v = _tran(os.path.join(d, fname))
            amp = tone_amplitude(t, v, f0, t_start, 12)
            pins.append(pin)
            gains.append(transducer_gain_db(amp, dbm_to_emf(pin)))
    return {"ip1db_dbm": p1db(pins, gains), "gain_small_db": gains[0]}


def bench_function(d):
    """function_tone.txt: 'f0 pin_dbm t_start'; function.txt: time and v(RFOUT)."""
    cfg = os.path.join(d, "function_tone.txt")
    if not os.path.isfile(cfg):
        raise MeasureError(f"missing {cfg}")
    with open(cfg) as fh:
        parts = fh.read().split()
    if len(parts) != 3:
        raise MeasureError(f"{cfg}: expected 'f0 pin_dbm t_start'")
    try:
        f0, pin, t_start = (float(p) for p in parts)
    except ValueError:
        raise MeasureError(f"{cfg}: not numbers: {parts}")
    t, v = _tran(os.path.join(d, "function.txt"))
    amp = tone_amplitude(t, v, f0, t_start, 12)
    return {"gain_db": transducer_gain_db(amp, dbm_to_emf(pin)), "vout_pk_mv": amp * 1e3}


BENCHES = {"function": bench_function, "sp": bench_sp, "noise": bench_noise, "psr": bench_psr, "p1db": bench_p1db}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: rfmeas.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](_dir())
    except MeasureError as e:
        print(f"rfmeas {argv[1]}: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
