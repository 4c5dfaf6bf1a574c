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


def read_columns(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The header must name the scale and then exactly `names`, in order (any names when None);
    returns a dict of lists keyed by the header's names."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as fh:
        lines = [line for line in fh if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if (header[0] not in ("time", "frequency") or len(set(header)) != len(header)
            or names is not None and header[1:] != list(names)):
        raise MeasureError(f"{path}: columns {header}, expected a scale and {names}")
    cols = {h: [] for h in header}
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(header):
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, expected {len(header)}")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number: {line.strip()!r}")
        if any(math.isnan(v) or math.isinf(v) for v in row):
            raise MeasureError(f"{path}:{n}: nan or inf")
        for h, v in zip(header, row):
            cols[h].append(v)
    if header[0] == "time":
        # ngspice may repeat a time point at a breakpoint or at the stop time; the first is kept
        keep = [0] + [i for i in range(1, len(cols["time"])) if cols["time"][i] != cols["time"][i - 1]]
        cols = {h: [v[i] for i in keep] for h, v in cols.items()}
    if len(cols[header[0]]) < 2:
        raise MeasureError(f"{path}: too few rows to measure")
    _check_sorted(cols[header[0]], path)
    return cols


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


# ----------------------------------------------------------------------------- gain step
def gain_step(freqs, s21_hg_db, s21_lg_db, band=(3.1e9, 10.6e9), f_ref=6e9):
    """High minus low gain at f_ref, and the largest distance of the step from it in the band."""
    if not len(freqs) == len(s21_hg_db) == len(s21_lg_db):
        raise MeasureError("gain step: sweeps of unequal length")
    step = [h - l for h, l in zip(s21_hg_db, s21_lg_db)]
    step_ref = interp(freqs, step, f_ref, "gain step")
    f_w, flat = worst(_band(freqs, [abs(x - step_ref) for x in step], *band, "gain step"), "max")
    return {"step_6g_db": step_ref, "step_flat_db": flat, "step_flat_f_ghz": f_w / 1e9}


# ----------------------------------------------------------------------------- waveforms
def crossing(t, v, level, rising, after=None):
    """Time of the first crossing of `level` (rising or falling) after `after`, interpolated."""
    _check_sorted(t, "crossing")
    start = t[0] if after is None else after
    for i in range(len(t) - 1):
        if t[i + 1] <= start:
            continue
        a, b = v[i] - level, v[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            tc = t[i] + (t[i + 1] - t[i]) * a / (a - b)
            if tc >= start:
                return tc
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.4g} after {start:.4g} s")


def _slice(t, v, t0, t1, what):
    """Points of v(t) on [t0, t1], the ends interpolated; the run must cover the window."""
    if not t1 > t0:
        raise MeasureError(f"{what}: empty window {t0:.4g}-{t1:.4g} s")
    _check_sorted(t, what)
    tol = 1e-9 * max(abs(t1), 1e-12)
    if t[0] > t0 + tol or t[-1] < t1 - tol:
        raise MeasureError(f"{what}: window {t0:.4g}-{t1:.4g} s outside the run "
                           f"{t[0]:.4g}-{t[-1]:.4g} s")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inner = [(x, y) for x, y in zip(t, v) if t0 < x < t1]
    xs = [t0] + [x for x, _ in inner] + [t1]
    ys = [interp(t, v, t0, what)] + [y for _, y in inner] + [interp(t, v, t1, what)]
    return xs, ys


def window_mean(t, v, t0, t1, what="mean"):
    """Time average of v over [t0, t1] (trapezoids)."""
    xs, ys = _slice(t, v, t0, t1, what)
    area = sum((xs[i + 1] - xs[i]) * (ys[i] + ys[i + 1]) / 2 for i in range(len(xs) - 1))
    return area / (t1 - t0)


def window_abs_max(t, v, t0, t1, what="abs max"):
    """Largest |v| over [t0, t1]."""
    return max(abs(y) for y in _slice(t, v, t0, t1, what)[1])


def deviation_pct(value, reference):
    """Signed deviation of value from a positive reference, in percent."""
    if not reference > 0:
        raise MeasureError(f"deviation from a reference of {reference:.4g}")
    return 100.0 * (value - reference) / reference


def largest_abs(named):
    """(name, value) of the largest |value| of a dict."""
    if not named:
        raise MeasureError("no values to choose from")
    return max(named.items(), key=lambda kv: abs(kv[1]))


def pd_current_ua(i_supply, i_reference=100e-6):
    """Supply current beyond the reference's, in uA; i_supply is the current drawn (positive)."""
    return (i_supply - i_reference) * 1e6


# ----------------------------------------------------------------------------- envelope
def envelope(t, v, f0, t0, t1):
    """Sliding one-period DFT of the f0 tone on [t0, t1]: (times, peak amplitudes).

    v is resampled linearly on 64 points a period; each amplitude covers the period whose last
    sample is at its time."""
    if f0 <= 0:
        raise MeasureError("envelope needs f0 > 0")
    n_per = 64
    dt = 1.0 / (n_per * f0)
    n = int(math.floor((t1 - t0) / dt + 1e-9)) + 1
    if n <= n_per:
        raise MeasureError(f"envelope window {t0:.4g}-{t1:.4g} s is shorter than one period")
    xs, ys = _slice(t, v, t0, t0 + (n - 1) * dt, "envelope")
    samples = []
    j = 0
    for i in range(n):
        ti = t0 + i * dt
        while j < len(xs) - 2 and xs[j + 1] < ti:
            j += 1
        samples.append(ys[j] + (ti - xs[j]) / (xs[j + 1] - xs[j]) * (ys[j + 1] - ys[j]))
    phasor = [cmath.exp(-2j * math.pi * k / n_per) for k in range(n_per)]
    acc = sum(samples[k] * phasor[k] for k in range(n_per))
    times, amps = [t0 + (n_per - 1) * dt], [2.0 * abs(acc) / n_per]
    for i in range(n_per, n):
        # the window moves one sample on; the phase factor repeats every period
        acc += (samples[i] - samples[i - n_per]) * phasor[i % n_per]
        times.append(t0 + i * dt)
        amps.append(2.0 * abs(acc) / n_per)
    return times, amps


def settle_time(times, values, target, tol, t_edge, min_record):
    """Time from t_edge after which values stay within tol of target.

    The record must run at least min_record past the edge and end within tol; the crossing out
    of the band is interpolated. 0 when every value from the edge on is within tol."""
    _check_sorted(times, "settle")
    if times[-1] < t_edge + min_record * (1 - 1e-9):
        raise MeasureError(f"record ends {times[-1] - t_edge:.4g} s after the edge, "
                           f"less than {min_record:.4g} s")
    after = [(x, y - target) for x, y in zip(times, values) if x >= t_edge]
    if abs(after[-1][1]) > tol:
        raise MeasureError(f"not within {tol} of {target:.4g} by the end of the record "
                           f"({after[-1][1]:+.4g} at {after[-1][0]:.4g} s)")
    last_out = None
    for i, (_, e) in enumerate(after):
        if abs(e) > tol:
            last_out = i
    if last_out is None:
        return 0.0
    (xa, ea), (xb, eb) = after[last_out], after[last_out + 1]
    a, b = abs(ea) - tol, abs(eb) - tol
    return xa + (xb - xa) * a / (a - b) - t_edge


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


SP_COLUMNS = ["real(s_1_1)", "imag(s_1_1)", "real(s_2_1)", "imag(s_2_1)",
              "real(s_1_2)", "imag(s_1_2)", "real(s_2_2)", "imag(s_2_2)"]


def _sp_file(path):
    cols = read_columns(path, SP_COLUMNS)
    s = [[complex(a, b) for a, b in zip(cols[f"real({n})"], cols[f"imag({n})"])]
         for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    return cols["frequency"], s


def bench_modes_sp(d):
    """sp_hg.txt and sp_lg.txt: the same sweep with GS = 0 and GS = 1."""
    f_hg, s_hg = _sp_file(os.path.join(d, "sp_hg.txt"))
    f_lg, s_lg = _sp_file(os.path.join(d, "sp_lg.txt"))
    if f_hg != f_lg:
        raise MeasureError("the high- and low-gain sweeps differ in frequency")
    hg, lg = sp_figures(f_hg, *s_hg), sp_figures(f_lg, *s_lg)
    out = gain_step(f_hg, [db20(abs(x)) for x in s_hg[1]], [db20(abs(x)) for x in s_lg[1]])
    out.update({"hg_s21_6g_db": hg["s21_6g_db"], "lg_s21_6g_db": lg["s21_6g_db"]})
    for name in ("s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max"):
        out["lg_" + name] = lg[name]
    return out


def bench_sp_pd(d):
    """sp_pd.txt: the sp sweep with EN = 0; S21 is then the isolation, so its highest is printed."""
    f, s = _sp_file(os.path.join(d, "sp_pd.txt"))
    out = sp_figures(f, *s)
    f_w, s21_max = worst(_band(f, [db20(abs(x)) for x in s[1]], 3.1e9, 10.6e9, "S21"), "max")
    out["s21_max_db"], out["s21_max_f_ghz"] = s21_max, f_w / 1e9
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


PD_COLUMNS = ["isup", "ien", "v(ibias)", "v(vdd)", "cmd"]
PD_ON = (100e-9, 1e-9)
PD_READ = (5e-6, 6e-6)


def _pd_entry(cols):
    """Time at which the bench's EN command falls, after it has risen with the supply."""
    t, cmd = cols["time"], cols["cmd"]
    half = max(cmd) / 2
    if not half > 0:
        raise MeasureError("the EN command never rises")
    return crossing(t, cmd, half, False, crossing(t, cmd, half, True))


def bench_pd(d):
    """pd_gs0.txt, pd_gs1.txt, pd_open.txt: power-down with GS = 0, GS = 1, and EN opened."""
    current, room, vib_pd = {}, {}, {}
    for run in ("gs0", "gs1", "open"):
        cols = read_columns(os.path.join(d, f"pd_{run}.txt"), PD_COLUMNS)
        t = cols["time"]
        t_off = _pd_entry(cols)
        t0, t1 = t_off + PD_READ[0], t_off + PD_READ[1]
        current[run] = pd_current_ua(window_mean(t, cols["isup"], t0, t1, "supply"))
        vib_pd[run] = window_mean(t, cols["v(ibias)"], t0, t1, "IBIAS")
        room[run] = window_mean(t, [a - b for a, b in zip(cols["v(vdd)"], cols["v(ibias)"])],
                                t0, t1, "IBIAS room")
        if run == "gs0":
            t0, t1 = t_off - PD_ON[0], t_off - PD_ON[1]
            pulldown = window_mean(t, cols["ien"], t0, t1, "EN") * 1e6
            vib_on = window_mean(t, cols["v(ibias)"], t0, t1, "IBIAS")
    return {
        "pd_current_ua": max(current["gs0"], current["gs1"]),
        "pd_current_gs0_ua": current["gs0"], "pd_current_gs1_ua": current["gs1"],
        "pd_current_open_ua": current["open"],
        "en_pulldown_ua": pulldown,
        "v_ibias_on_v": vib_on, "v_ibias_pd_v": max(vib_pd.values()),
        "ibias_room_pd_v": min(room.values()),
    }


def bench_pd_nodes(d):
    """pd_nodes_0.txt (GS = 0), _1 (GS = 1), _2 (EN opened): the EN command, then each net's
    distance from its rail, one column a net."""
    worst_mv = {}
    nets = None
    for run in (0, 1, 2):
        cols = read_columns(os.path.join(d, f"pd_nodes_{run}.txt"))
        names = [h for h in cols if h not in ("time", "cmd")]
        if "cmd" not in cols or not names:
            raise MeasureError(f"pd_nodes_{run}.txt: needs the column cmd and at least one net")
        if nets is not None and names != nets:
            raise MeasureError(f"pd_nodes_{run}.txt: nets {names}, the first run had {nets}")
        nets = names
        t_off = _pd_entry(cols)
        for net in nets:
            mv = 1e3 * window_abs_max(cols["time"], cols[net], t_off + PD_READ[0],
                                      t_off + PD_READ[1], net)
            worst_mv[net] = max(mv, worst_mv.get(net, mv))
    out = {f"{net}_mv": mv for net, mv in worst_mv.items()}
    out["pd_nodes_mv"] = worst(list(worst_mv.items()), "max")[1]
    return out


def _ac_gain_db(path, f0=6e9):
    cols = read_columns(path, ["s21_mag"])
    return interp(cols["frequency"], [db20(x) for x in cols["s21_mag"]], f0, path)


def _stage_currents(cols, t0, t1, low_gain):
    """M1, M2 and the follower: M1 from L_D1 in high gain, and in low gain from R_F1's current
    less M2's, since a gain-step leg may carry DC past L_D1."""
    t = cols["time"]
    i_m2 = window_mean(t, cols["ild2"], t0, t1, "L_D2")
    if low_gain:
        i_m1 = window_mean(t, cols["irf1"], t0, t1, "R_F1") - i_m2
    else:
        i_m1 = window_mean(t, cols["ild1"], t0, t1, "L_D1")
    return {"m1": i_m1, "m2": i_m2, "m3": window_mean(t, cols["irf2"], t0, t1, "R_F2")}


SETTLED_READ = 0.5e-6
WAKE_READ = (0.9e-6, 1.0e-6)
TONE_SKIP = 1e-9
TONE_PERIODS = 12


def _settled(d, gs):
    """Currents and supply power over the last SETTLED_READ of the long power-up in one mode."""
    cols = read_columns(os.path.join(d, f"settled_{gs}.txt"),
                        ["isup", "v(vdd)", "ild1", "ild2", "irf1", "irf2"])
    t = cols["time"]
    t1 = t[-1]
    if t1 < 4 * SETTLED_READ:
        raise MeasureError(f"settled_{gs}.txt: the run is too short to be read late")
    currents = _stage_currents(cols, t1 - SETTLED_READ, t1, gs == 1)
    power = window_mean(t, [i * v for i, v in zip(cols["isup"], cols["v(vdd)"])],
                        t1 - SETTLED_READ, t1, "power")
    return currents, power


def _tone_start(t, src, after):
    for x, y in zip(t, src):
        if x > after and y != 0:
            return x
    raise MeasureError(f"no tone after {after:.4g} s")


def bench_wake(d):
    """ac_0/1.txt: S21 at 6 GHz of each mode; settled_0/1.txt: long power-up in each mode;
    wake_1.txt: awake into low gain from GS = 0, wake_0.txt: into high gain from GS = 1."""
    out = {}
    parts = {}
    tone_err = {}
    for gs, mode in ((1, "lg"), (0, "hg")):
        ac_db = _ac_gain_db(os.path.join(d, f"ac_{gs}.txt"))
        ref, power = _settled(d, gs)
        cols = read_columns(os.path.join(d, f"wake_{gs}.txt"),
                            ["v(en)", "v(gs)", "v(src)", "v(p2)", "ild1", "ild2", "irf1", "irf2"])
        t, en = cols["time"], cols["v(en)"]
        half = max(en) / 2
        t_off = crossing(t, en, half, False, crossing(t, en, half, True))
        t_on = crossing(t, en, half, True, t_off)
        if (cols["v(gs)"][-1] > half) != (gs == 1):
            raise MeasureError(f"wake_{gs}.txt: GS ends in the wrong mode")
        now = _stage_currents(cols, t_on + WAKE_READ[0], t_on + WAKE_READ[1], gs == 1)
        for stage in now:
            parts[f"wake_{mode}_{stage}_pct"] = deviation_pct(now[stage], ref[stage])
            out[f"{mode}_i_{stage}_ma"] = ref[stage] * 1e3
        t_tone = _tone_start(t, cols["v(src)"], t_on)
        if t_tone < t_on + WAKE_READ[1]:
            raise MeasureError(f"wake_{gs}.txt: the tone starts before the currents are read")
        emf = tone_amplitude(t, cols["v(src)"], 6e9, t_tone + TONE_SKIP, TONE_PERIODS)
        vout = tone_amplitude(t, cols["v(p2)"], 6e9, t_tone + TONE_SKIP, TONE_PERIODS)
        tone_err[mode] = transducer_gain_db(vout, emf) - ac_db
        out[f"wake_tone_{mode}_err_db"] = tone_err[mode]
        if gs == 1:
            out["lg_power_mw"] = power * 1e3
    out["wake_dev_pct"] = abs(largest_abs(parts)[1])
    out["wake_tone_err_db"] = abs(largest_abs(tone_err)[1])
    out.update(parts)
    return out


SETTLE_TOL_DB = 0.5
SETTLE_RECORD = 55e-9
TONE_LEAD = 2e-9
BURST_END = 10e-12


def _burst(t, win, t_edge):
    """Start and end of the tone burst (the window mark's crossings) around an edge."""
    starts = []
    t_start = crossing(t, win, 0.5, True)
    while t_start < t_edge:
        starts.append(t_start)
        try:
            t_start = crossing(t, win, 0.5, True, t_start + 1e-12)
        except MeasureError:
            break
    if not starts:
        raise MeasureError(f"no tone burst before the edge at {t_edge:.4g} s")
    t_end = crossing(t, win, 0.5, False, starts[-1])
    if t_end < t_edge or t_edge - starts[-1] < TONE_LEAD:
        raise MeasureError(f"the edge at {t_edge:.4g} s is not {TONE_LEAD:.3g} s into its burst")
    return starts[-1], t_end


def bench_gs_settle(d):
    """ac_0/1.txt: S21 at 6 GHz of each mode; gs_settle.txt: GS up to low gain and back down,
    each edge inside a burst of the tone."""
    ac = {gs: _ac_gain_db(os.path.join(d, f"ac_{gs}.txt")) for gs in (0, 1)}
    cols = read_columns(os.path.join(d, "gs_settle.txt"), ["v(gs)", "v(win)", "v(src)", "v(p2)"])
    t, gs = cols["time"], cols["v(gs)"]
    half = max(gs) / 2
    t_lg = crossing(t, gs, half, True)
    t_hg = crossing(t, gs, half, False, t_lg)
    out = {}
    for mode, t_edge, new, old in (("lg", t_lg, 1, 0), ("hg", t_hg, 0, 1)):
        t_a, t_b = _burst(t, cols["v(win)"], t_edge)
        # the burst's first ns holds the tone's own start
        emf = tone_amplitude(t, cols["v(src)"], 6e9, t_a + TONE_SKIP, TONE_PERIODS)
        times, amps = envelope(t, cols["v(p2)"], 6e9, t_a + TONE_SKIP, t_b - BURST_END)
        gain = [transducer_gain_db(a, emf) for a in amps]
        out[f"settle_to_{mode}_ns"] = 1e9 * settle_time(times, gain, ac[new], SETTLE_TOL_DB,
                                                         t_edge, SETTLE_RECORD)
        out[f"before_to_{mode}_err_db"] = window_mean(times, gain, t_edge - 1e-9, t_edge) - ac[old]
    out["gs_settle_ns"] = max(out["settle_to_lg_ns"], out["settle_to_hg_ns"])
    out["hg_gain_6g_db"], out["lg_gain_6g_db"] = ac[0], ac[1]
    return out


STARTUP_READ = (4.5e-6, 5e-6)


def bench_startup(d):
    """startup_slow.txt: the slow start in high gain; startup_fast.txt: a fast power-up with EN
    on, read over its last SETTLED_READ."""
    names = ["v(en)", "ild1", "ild2", "irf2"]
    slow = read_columns(os.path.join(d, "startup_slow.txt"), names)
    fast = read_columns(os.path.join(d, "startup_fast.txt"), names)
    t = slow["time"]
    t_en = crossing(t, slow["v(en)"], max(slow["v(en)"]) / 2, True)
    t0, t1 = t_en + STARTUP_READ[0], t_en + STARTUP_READ[1]
    now = {"m1": window_mean(t, slow["ild1"], t0, t1, "L_D1"),
           "m2": window_mean(t, slow["ild2"], t0, t1, "L_D2"),
           "m3": window_mean(t, slow["irf2"], t0, t1, "R_F2")}
    tf = fast["time"]
    if tf[-1] < 4 * SETTLED_READ:
        raise MeasureError("startup_fast.txt: the run is too short to be read late")
    t0, t1 = tf[-1] - SETTLED_READ, tf[-1]
    ref = {"m1": window_mean(tf, fast["ild1"], t0, t1, "L_D1"),
           "m2": window_mean(tf, fast["ild2"], t0, t1, "L_D2"),
           "m3": window_mean(tf, fast["irf2"], t0, t1, "R_F2")}
    parts = {f"startup_{k}_pct": deviation_pct(now[k], ref[k]) for k in now}
    out = {"startup_dev_pct": abs(largest_abs(parts)[1])}
    out.update(parts)
    out.update({f"i_{k}_ma": now[k] * 1e3 for k in now})
    out.update({f"fast_i_{k}_ma": ref[k] * 1e3 for k in ref})
    return out


BENCHES = {"function": bench_function, "sp": bench_sp, "noise": bench_noise, "psr": bench_psr,
           "p1db": bench_p1db, "modes_sp": bench_modes_sp, "sp_pd": bench_sp_pd, "pd": bench_pd,
           "pd_nodes": bench_pd_nodes, "wake": bench_wake, "gs_settle": bench_gs_settle,
           "startup": bench_startup}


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
