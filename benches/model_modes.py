#!/usr/bin/env python3
"""Model bench of the modes: low gain, power-down and the mode times, fitted and compared."""
import importlib.util
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rfmeas  # noqa: E402
import rnmfit  # noqa: E402
from rfmeas import MeasureError  # noqa: E402
from rnmfit import FitError  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)
BenchError = model.BenchError

STATES = ("hg", "lg", "pd")
PINS = {"hg": (0, 1), "lg": (1, 1), "pd": (0, 0)}
# fewest poles first; a fit takes the first count that meets the bound and settles in time
FIT_POLES = (8, 10, 12)
# The low-gain fit with 8 poles can hold a real pole near 16 MHz of tiny residue, which would make
# every run of the model wait 150 ns to settle; more poles then fit without it.
FIT_SETTLE_SAMPLES = 4000
BAND = (3.1e9, 10.6e9)
BAND_SPACING = 100e6
# 76 tones at -80 dBm each stay far below the tanh's knee
BAND_TONE_DBM = -80.0
NOISE_SAMPLES = 2 ** 18
# the transistors' tone in the mode transients
SEQUENCE_DBM = -30.0
WAKE_RECORD = 450e-9
GS_RECORD = 21e-9
# the crossfade's start-up transient and the envelope's window sit inside this allowance
FADE_RETRIES = 3
FADE_PAD_NS = 0.2
TRAN_COLUMNS = ["v(en)", "v(gs)", "v(win)", "v(src)", "v(p2)"]


def log(msg):
    print(f"model_modes: {msg}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------- fits
def fit_state(f, s21):
    """The vector fit of model.py with the fewest poles that meets its bound and settles."""
    sel = (f >= model.FIT_BAND[0] * (1 - 1e-9)) & (f <= model.FIT_BAND[1] * (1 + 1e-9))
    if not np.any(sel) or f[sel][0] > model.FIT_BAND[0] * (1 + 1e-9) or f[sel][-1] < model.FIT_BAND[1] * (1 - 1e-9):
        raise FitError("the S21 sweep does not cover the fit band")
    tried = []
    for n in FIT_POLES:
        d, poles, residues = rnmfit.vector_fit(f[sel], s21[sel], n)
        err = rnmfit.fit_error_db(f[sel], s21[sel], d, poles, residues)
        slowest = min(-p.real for p in poles)
        if err <= model.FIT_BOUND_DB and 15 * model.FS_HZ / slowest <= FIT_SETTLE_SAMPLES:
            return d, poles, residues, err
        tried.append(f"{n} poles: {err:.4f} dB, slowest pole {slowest:.4g} rad/s")
    raise FitError("no fit meets the bound and settles in time: " + "; ".join(tried))


# ----------------------------------------------------------------------------- transients
def mode_edges(t, en, gs):
    """EN's rise, then GS's rise and fall, each at half the supply."""
    half = max(en) / 2
    t_en = rfmeas.crossing(t, en, half, True)
    t_lg = rfmeas.crossing(t, gs, half, True, t_en)
    t_hg = rfmeas.crossing(t, gs, half, False, t_lg)
    return {"en": t_en, "lg": t_lg, "hg": t_hg}


def bursts(t, win):
    """(start, end) of every tone burst, from the window mark's crossings of 0.5."""
    out = []
    after = None
    while True:
        try:
            t_a = rfmeas.crossing(t, win, 0.5, True, after)
        except MeasureError:
            break
        t_b = rfmeas.crossing(t, win, 0.5, False, t_a)
        out.append((t_a, t_b))
        after = t_b
    if not out:
        raise MeasureError("no tone burst in the record")
    return out


def longest(windows):
    """Start of the longest burst, where the source's EMF is read."""
    return max(windows, key=lambda w: w[1] - w[0])[0]


def _part(t, v, t0, t1):
    """The samples that cover [t0, t1], with one to spare at each end."""
    i0 = max(int(np.searchsorted(t, t0)) - 2, 0)
    i1 = min(int(np.searchsorted(t, t1)) + 2, len(t))
    return list(t[i0:i1]), list(v[i0:i1])


def settle_times(t, v, emf, windows, edges, targets, records, f0=6e9):
    """Time after each edge from which the tone's envelope, read in the windows that end after
    it and before the next edge, stays within rfmeas.SETTLE_TOL_DB of targets[edge] (dB).

    t, v: the output record (numpy arrays); emf: the source's EMF (peak); windows: the bursts;
    edges: {name: time}; records: {name: shortest record after the edge}."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    order = sorted(edges, key=edges.get)
    out = {}
    for i, name in enumerate(order):
        t_next = edges[order[i + 1]] if i + 1 < len(order) else math.inf
        times, gains = [], []
        for t_a, t_b in windows:
            if not edges[name] < t_b <= t_next:
                continue
            # each burst's first ns holds the tone's own start
            t0, t1 = t_a + rfmeas.TONE_SKIP, t_b - rfmeas.BURST_END
            part_t, part_v = _part(t, v, t0, t1)
            x, amps = rfmeas.envelope(part_t, part_v, f0, t0, t1)
            times += x
            gains += [rfmeas.transducer_gain_db(a, emf) for a in amps]
        if not times:
            raise MeasureError(f"no tone burst after the {name} edge")
        out[name] = rfmeas.settle_time(times, gains, targets[name], rfmeas.SETTLE_TOL_DB,
                                       edges[name], records[name])
    return out


RECORDS = {"en": WAKE_RECORD, "lg": GS_RECORD, "hg": GS_RECORD}


def transistor_times(d):
    """ac_0/1.txt: 6 GHz S21 of each settled gain state; modes_tran.txt: the transient."""
    ac = {gs: rfmeas._ac_gain_db(os.path.join(d, f"ac_{gs}.txt")) for gs in (0, 1)}
    cols = rfmeas.read_columns(os.path.join(d, "modes_tran.txt"), TRAN_COLUMNS)
    t = cols["time"]
    edges = mode_edges(t, cols["v(en)"], cols["v(gs)"])
    windows = bursts(t, cols["v(win)"])
    emf = rfmeas.tone_amplitude(t, cols["v(src)"], 6e9, longest(windows) + rfmeas.TONE_SKIP,
                                rfmeas.TONE_PERIODS)
    times = settle_times(t, cols["v(p2)"], emf, windows, edges, {"en": ac[0], "lg": ac[1], "hg": ac[0]},
                         RECORDS)
    return times, edges, windows


def fade_fraction(h_old, h_new, tol_db=None, steps=100000):
    """Smallest w from which |(1 - w) h_old + w h_new| stays within tol_db of |h_new|: where a
    linear crossfade of two steady tones enters the settle band."""
    tol_db = rfmeas.SETTLE_TOL_DB if tol_db is None else tol_db
    if h_new == 0:
        raise MeasureError("the new state passes nothing")
    w = np.linspace(0.0, 1.0, steps + 1)
    err = np.abs(20 * np.log10(np.abs((1 - w) * h_old + w * h_new) / abs(h_new) + 1e-300))
    out = np.nonzero(err > tol_db)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == steps:
        raise MeasureError("the crossfade never settles")
    return float(w[out[-1] + 1])


TIME_TAGS = {"en": "wake", "lg": "settle_lg", "hg": "settle_hg"}


def settle_margin(tr_times, mo_times):
    """(change, model minus transistors) of the change with the smallest margin."""
    if set(tr_times) != set(mo_times):
        raise MeasureError(f"changes {sorted(tr_times)} and {sorted(mo_times)} differ")
    return rfmeas.worst([(name, mo_times[name] - tr_times[name]) for name in tr_times], "min")


# ----------------------------------------------------------------------------- model in Icarus
def band_freqs():
    n = int(round((BAND[1] - BAND[0]) / BAND_SPACING)) + 1
    return [BAND[0] + k * BAND_SPACING for k in range(n)]


def model_band(vvp, params, out, state):
    """The model's S21 at every band tone from one run of all of them at once."""
    freqs = band_freqs()
    gs, en = PINS[state]
    amp = rfmeas.dbm_to_emf(BAND_TONE_DBM) / 2
    if os.path.exists(out):
        os.remove(out)
    samples = model.settle_samples(params) + model.WINDOW
    model.run_vvp(["vvp", "-n", vvp, f"+lna_rnm_params={params['path']}", "+lna_rnm_noise=0",
                   f"+tb_freq={BAND[0]!r}", f"+tb_spacing={BAND_SPACING!r}", f"+tb_tones={len(freqs)}",
                   f"+tb_amp={amp!r}", f"+tb_gs={gs}", f"+tb_en={en}", f"+tb_samples={samples}",
                   f"+tb_out={out}"])
    rows = np.array(rfmeas.read_table(out, 2))
    if len(rows) != samples:
        raise BenchError(f"{out}: {len(rows)} samples, expected {samples}")
    return freqs, [rnmfit.tone_phasor(rows[-model.WINDOW:, 1], params["fs_hz"], f0)
                   / rnmfit.tone_phasor(rows[-model.WINDOW:, 0], params["fs_hz"], f0) for f0 in freqs]


def band_error_db(f_tr, s21_tr, freqs, s21_model):
    """Largest |20 log |model| - 20 log |transistors|| at the model's tones."""
    db_tr = [rfmeas.db20(abs(s)) for s in s21_tr]
    errs = [abs(rfmeas.db20(abs(s)) - rfmeas.interp(list(f_tr), db_tr, f0, "S21"))
            for f0, s in zip(freqs, s21_model)]
    return rfmeas.worst(list(zip(freqs, errs)), "max")


def run_sequence(vvp, params, out, edges, samples):
    """model/lna_rnm_tb.sv's mode sequence at the transistors' edges; returns times and rows."""
    if os.path.exists(out):
        os.remove(out)
    amp = rfmeas.dbm_to_emf(SEQUENCE_DBM) / 2
    stdout = model.run_vvp(["vvp", "-n", vvp, f"+lna_rnm_params={params['path']}", "+lna_rnm_noise=0",
                            "+tb_sequence=1", f"+tb_amp={amp!r}", f"+tb_t_en_ns={edges['en'] * 1e9!r}",
                            f"+tb_t_lg_ns={edges['lg'] * 1e9!r}", f"+tb_t_hg_ns={edges['hg'] * 1e9!r}",
                            f"+tb_samples={samples}", f"+tb_out={out}"])
    rows = np.array(rfmeas.read_table(out, 2))
    if len(rows) != samples:
        raise BenchError(f"{out}: {len(rows)} samples, expected {samples}")
    period = 1 / params["fs_hz"]
    return period * np.arange(1, samples + 1), rows, stdout


def model_times(vvp, params, out, edges, windows, targets, records=None):
    end = max(b for _, b in windows)
    samples = int(math.ceil(end * params["fs_hz"])) + 2
    t, rows, stdout = run_sequence(vvp, params, out, edges, samples)
    emf = 2 * rfmeas.tone_amplitude(list(t), list(rows[:, 0]), 6e9, longest(windows) + rfmeas.TONE_SKIP,
                                    rfmeas.TONE_PERIODS)
    return settle_times(t, rows[:, 1], emf, windows, edges, targets, records or RECORDS), stdout


# ----------------------------------------------------------------------------- bench
def write_modes(path, corner, fits, tr, fades, notes):
    hg = fits["hg"]
    modes = {"lg": {"d": fits["lg"][0], "poles": fits["lg"][1], "residues": fits["lg"][2],
                    "nf_db": tr["lg"]["transistor_nf_6g_db"], "ip1db_dbm": tr["lg"]["transistor_ip1db_dbm"],
                    "gs_rise_ns": fades["lg"], "gs_fall_ns": fades["hg"]},
             "pd": {"d": fits["pd"][0], "poles": fits["pd"][1], "residues": fits["pd"][2],
                    "en_rise_ns": fades["en"]}}
    rnmfit.write_params(path, corner, model.FS_HZ, hg[0], hg[1], hg[2], tr["hg"]["transistor_nf_6g_db"],
                        tr["hg"]["transistor_ip1db_dbm"], notes, "benches/model_modes.py", modes)


def main():
    d = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not d or not os.path.isdir(d) or not corner:
        log("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
        return 1
    d = os.path.abspath(d)
    fig = {}
    try:
        log(f"transistors at {corner}")
        model.run_transistors(d, "model_modes.sp")
        tr = {state: model.transistor_figures(os.path.join(d, state)) for state in ("hg", "lg")}
        sweeps = {state: model.read_s21(os.path.join(d, state)) for state in STATES}
        fits = {}
        for state in STATES:
            fits[state] = fit_state(*sweeps[state])
            fig[f"{state}_fit_err_db"] = fits[state][3]
            fig[f"{state}_fit_poles"] = rnmfit.pole_count(fits[state][1])
        log("mode transients")
        model.run_transistors(d, "model_modes_tran.sp")
        tr_times, edges, windows = transistor_times(d)

        # first parameter file, for the steady states: each fade as long as the transistors' settle
        params_path = os.path.join(d, "lna_rnm.params")
        described = model.netlist_description(os.environ["SIGNOFF_NETLIST"])
        notes = [f"core netlist: {described}"] if described else []
        for state in STATES:
            notes.append(f"{state}: {fig[f'{state}_fit_poles']} poles over 1-20 GHz, largest error "
                         f"{fig[f'{state}_fit_err_db']:.4f} dB")
        notes.append("transistors' settle within 0.5 dB of a 6 GHz tone: " + ", ".join(
            f"{name} {tr_times[name] * 1e9:.2f} ns" for name in ("en", "lg", "hg")))
        fades = {name: tr_times[name] * 1e9 for name in tr_times}
        write_modes(params_path, corner, fits, tr, fades, notes)

        log("model in Icarus")
        params = model.load_params(params_path)
        vvp = model.compile_model(d)
        out_file = os.path.join(d, "lna_rnm_run.txt")
        gains = {}
        for state in STATES:
            gs, en = PINS[state]
            gains[state] = model.model_gain(vvp, params, out_file, 6e9, model.TONE_DBM, gs, en)
            fig[f"{state}_model_s21_6g_db"] = rfmeas.db20(abs(gains[state]))
            f_tr, s_tr = sweeps[state]
            fig[f"{state}_transistor_s21_6g_db"] = rfmeas.interp(
                list(f_tr), [rfmeas.db20(abs(s)) for s in s_tr], 6e9, "S21")
            freqs, s_model = model_band(vvp, params, out_file, state)
            f_w, err = band_error_db(f_tr, s_tr, freqs, s_model)
            fig[f"{state}_s21_band_err_db"] = err
            fig[f"{state}_s21_band_err_f_ghz"] = f_w / 1e9
        for state in ("hg", "lg"):
            gs = PINS[state][0]
            fig[f"{state}_model_nf_6g_db"] = model.model_nf_db(vvp, params, out_file, gains[state],
                                                               NOISE_SAMPLES, gs)
            fig[f"{state}_model_ip1db_dbm"] = model.model_p1db(
                vvp, params, out_file, model.drives(os.path.join(d, state)), gs=gs)
            fig[f"{state}_transistor_nf_6g_db"] = tr[state]["transistor_nf_6g_db"]
            fig[f"{state}_transistor_ip1db_dbm"] = tr[state]["transistor_ip1db_dbm"]

        # Each fade is stretched so that its envelope enters the band no sooner than the
        # transistors' does, then checked by the sequence itself.
        olds = {"en": "pd", "lg": "hg", "hg": "lg"}
        news = {"en": "hg", "lg": "lg", "hg": "hg"}
        fractions = {name: fade_fraction(gains[olds[name]], gains[news[name]]) for name in olds}
        # A change that never leaves the band at 6 GHz fades over the transistors' time.
        fractions = {name: f if f > 0 else 1.0 for name, f in fractions.items()}
        fades = {name: (tr_times[name] * 1e9 + FADE_PAD_NS) / fractions[name] for name in olds}
        targets = {name: fig[f"{news[name]}_model_s21_6g_db"] for name in olds}
        seq_file = os.path.join(d, "lna_rnm_sequence.txt")
        notes.append("each fade stretched so that the envelope enters 0.5 dB no sooner than the "
                     "transistors' (en_rise_ns, gs_rise_ns, gs_fall_ns)")
        for attempt in range(FADE_RETRIES):
            write_modes(params_path, corner, fits, tr, fades, notes)
            params = model.load_params(params_path)
            mo_times, stdout = model_times(vvp, params, seq_file, edges, windows, targets)
            short = {name: tr_times[name] - mo_times[name] for name in olds if mo_times[name] < tr_times[name]}
            if not short or attempt == FADE_RETRIES - 1:
                break
            log(f"fade {attempt + 1} too short by " + ", ".join(f"{k} {v * 1e9:.3f} ns" for k, v in short.items()))
            for name, deficit in short.items():
                fades[name] += (deficit * 1e9 + FADE_PAD_NS) / fractions[name]
        with open(os.path.join(d, "lna_rnm_sequence.log"), "w") as fh:
            fh.write(stdout)
        worst_change, margin = settle_margin(tr_times, mo_times)
    except (BenchError, MeasureError, FitError, OSError, np.linalg.LinAlgError) as e:
        log(f"failed: {e}")
        return 1

    for name, tag in TIME_TAGS.items():
        fig[f"transistor_{tag}_ns"] = tr_times[name] * 1e9
        fig[f"model_{tag}_ns"] = mo_times[name] * 1e9
        fig[f"{tag}_margin_ns"] = (mo_times[name] - tr_times[name]) * 1e9
    fig["en_rise_ns"], fig["gs_rise_ns"], fig["gs_fall_ns"] = fades["en"], fades["lg"], fades["hg"]
    log(f"smallest settle margin after the {TIME_TAGS[worst_change]}")
    figures = {"s21_lg_err_db": abs(fig["lg_model_s21_6g_db"] - fig["lg_transistor_s21_6g_db"]),
               "settle_margin_ns": margin * 1e9}
    figures.update(fig)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
