#!/usr/bin/env python3
"""Longer records through the real-number model, outside CI; writes doc/sweeps.md."""
import datetime
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rfmeas  # noqa: E402
import rnmfit  # noqa: E402
from rfmeas import MeasureError  # noqa: E402
from rnmfit import FitError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_hot", "ff_cold", "ff_cold_low"]
FIT_DIR = os.path.join("build", "sweeps", "fit")
FIT_COMMAND = ["signoff", "sim", "signoff/lna.toml", "model", "--corner", ",".join(CORNERS),
               "-j", "2", "--out", FIT_DIR]
WORK_DIR = os.path.join(ROOT, "build", "sweeps", "runs")
DOC = os.path.join(ROOT, "doc", "sweeps.md")
SOURCES = [os.path.join(ROOT, "model", "lna_rnm.sv"),
           os.path.join(ROOT, "sweeps", "lna_rnm_record_tb.sv")]
BAND = (3.1e9, 10.6e9)

# ultra-wideband pulses: Gaussian envelope, -10 dB full width of the power spectrum
PULSE_CARRIERS = (4e9, 8e9)
PULSE_BW_10DB = 500e6
PULSE_PEAK_DBM = -40.0
PULSE_SIGMAS = 5.0

# group delay: a short baseband Gaussian, its response divided by its spectrum
PROBE_SIGMA_S = 15e-12
PROBE_PEAK_V = 1e-3
PROBE_MIN_SAMPLES = 2 ** 14

# compression across the band
P1DB_FREQS = [BAND[0] + k * (BAND[1] - BAND[0]) / 8 for k in range(9)]
P1DB_PINS = [float(p) for p in range(-40, -3)]
P1DB_PERIODS = 12

# samples for the slowest pole to decay by e^-15, and a cap on any one record
SETTLE_DECAYS = 15.0
MAX_SAMPLES = 4_000_000


class SweepError(Exception):
    """A run of the model or a sweep's figure could not be made."""


# ----------------------------------------------------------------------------- measurement
def _record(x, what):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise SweepError(f"{what}: not a list of numbers")
    if x.ndim != 1 or len(x) < 2:
        raise SweepError(f"{what}: too few samples")
    if not np.all(np.isfinite(x)):
        raise SweepError(f"{what}: nan or inf in the samples")
    return x


def gaussian_sigma(bw_10db):
    """Envelope sigma (s) of exp(-t^2 / 2 sigma^2) whose power spectrum is bw_10db wide (full
    width) at -10 dB: |G(f)|^2 falls as exp(-(2 pi sigma f)^2)."""
    if not bw_10db > 0:
        raise SweepError("the pulse bandwidth must be positive")
    return math.sqrt(math.log(10.0)) / (math.pi * bw_10db)


def uwb_pulse(fs, carrier, bw_10db, peak, sigmas=PULSE_SIGMAS):
    """Samples of peak exp(-t^2 / 2 sigma^2) cos(2 pi carrier t), centred sigmas sigma from the
    start and as far from the end."""
    sigma = gaussian_sigma(bw_10db)
    if not 0 < carrier < fs / 2:
        raise SweepError(f"carrier {carrier} Hz outside 0 to fs / 2")
    n = int(math.ceil(2 * sigmas * sigma * fs)) + 1
    t = np.arange(n) / fs - sigmas * sigma
    return peak * np.exp(-0.5 * (t / sigma) ** 2) * np.cos(2 * math.pi * carrier * t)


def correlation_peak(x, y, fs):
    """Peak of the normalised cross-correlation sum x[n] y[n + k] / sqrt(sum x^2 sum y^2).

    Returns (value, lag in s) at the largest magnitude; a positive lag means y comes later, and
    the value keeps its sign, so an inverted copy gives -1."""
    x, y = _record(x, "correlation input"), _record(y, "correlation output")
    if len(x) != len(y):
        raise SweepError(f"correlation: {len(x)} input and {len(y)} output samples")
    if not fs > 0:
        raise SweepError("correlation: the sample rate must be positive")
    norm = math.sqrt(float(np.sum(x * x)) * float(np.sum(y * y)))
    if norm == 0:
        raise SweepError("correlation: a record is all zero")
    r = np.correlate(y, x, mode="full") / norm
    k = int(np.argmax(np.abs(r)))
    return float(r[k]), (k - (len(x) - 1)) / fs


def transfer(x, y, fs, f_max=1.2 * BAND[1]):
    """Bin frequencies up to f_max and Y(f) / X(f) there, by FFT of two records of one length.
    The input's spectrum must stay within 60 dB of its peak up to f_max."""
    x, y = _record(x, "transfer input"), _record(y, "transfer output")
    if len(x) != len(y):
        raise SweepError(f"transfer: {len(x)} input and {len(y)} output samples")
    if not fs > 0 or not 0 < f_max < fs / 2:
        raise SweepError("transfer: the sample rate must be positive and f_max below fs / 2")
    xs, ys = np.fft.rfft(x), np.fft.rfft(y)
    f = np.fft.rfftfreq(len(x), 1 / fs)
    sel = f <= f_max
    if np.min(np.abs(xs[sel])) < 1e-3 * np.max(np.abs(xs)):
        raise SweepError(f"transfer: the input has too little content below {f_max:.4g} Hz")
    return f[sel], ys[sel] / xs[sel]


def group_delay(freqs, h, band=BAND):
    """Frequencies inside band and the group delay -d(phase)/d(omega) (s) there, from a complex
    response h on strictly increasing frequencies (central differences of the unwrapped phase)."""
    f = _record(freqs, "group delay frequencies")
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape:
        raise SweepError("group delay: response and frequencies differ in length")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise SweepError("group delay: the response is zero, nan or inf somewhere")
    if np.any(np.diff(f) <= 0):
        raise SweepError("group delay: frequencies must be strictly increasing")
    tol = 1e-9 * band[1]
    if f[0] > band[0] - tol or f[-1] < band[1] + tol:
        raise SweepError(f"group delay: {f[0]:.4g}-{f[-1]:.4g} Hz does not reach past "
                         f"{band[0]:.4g}-{band[1]:.4g} Hz")
    tau = -np.gradient(np.unwrap(np.angle(h)), 2 * math.pi * f)
    sel = (f >= band[0] - tol) & (f <= band[1] + tol)
    if np.count_nonzero(sel) < 3:
        raise SweepError("group delay: fewer than three points in the band")
    return f[sel], tau[sel]


def spread(freqs, values):
    """(max - min, f of min, min, f of max, max) of values over freqs."""
    f, v = _record(freqs, "spread frequencies"), _record(values, "spread values")
    if len(f) != len(v):
        raise SweepError("spread: frequencies and values differ in length")
    i, j = int(np.argmin(v)), int(np.argmax(v))
    return float(v[j] - v[i]), float(f[i]), float(v[i]), float(f[j]), float(v[j])


def stepped_tone(fs, f0, amplitudes, hold, window):
    """One tone of steady phase whose amplitude steps through amplitudes, hold samples each; the
    last window samples of each hold are where it is read. Returns the samples and the first
    sample of each window."""
    if hold < window or window < 2:
        raise SweepError("stepped tone: the hold must cover the window")
    n = np.arange(hold * len(amplitudes))
    envelope = np.repeat(np.asarray(amplitudes, dtype=float), hold)
    starts = [k * hold + hold - window for k in range(len(amplitudes))]
    return envelope * np.sin(2 * math.pi * f0 * n / fs), starts


def stepped_gains(x, y, fs, f0, starts, periods):
    """Gain in dB, 20 log10 of the f0 amplitude of y over that of x, in each window."""
    x, y = _record(x, "stepped input"), _record(y, "stepped output")
    if len(x) != len(y):
        raise SweepError(f"stepped tone: {len(x)} input and {len(y)} output samples")
    t = np.arange(len(x)) / fs
    gains = []
    for start in starts:
        t0 = t[start]
        stop = min(len(x), start + int(math.ceil(periods * fs / f0)) + 2)
        ax = rfmeas.tone_amplitude(t[start:stop], x[start:stop], f0, t0, periods)
        ay = rfmeas.tone_amplitude(t[start:stop], y[start:stop], f0, t0, periods)
        if ax <= 0:
            raise SweepError("stepped tone: no input tone in a window")
        gains.append(rfmeas.db20(ay / ax))
    return gains


# ----------------------------------------------------------------------------- model in Icarus
def compile_tb(folder):
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "lna_rnm_record_tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SOURCES, capture_output=True, text=True)
    if r.returncode != 0:
        raise SweepError(f"iverilog exited with {r.returncode}: {r.stderr.strip()}")
    return vvp


def run_record(vvp, params, x, folder, name, vdd=1.2, ibias=100e-6):
    """rf_out for the record x driven at rf_in, noise off; returns (y, fs of the model's clock)."""
    x = _record(x, "model input")
    if len(x) > MAX_SAMPLES:
        raise SweepError(f"{name}: {len(x)} samples, more than {MAX_SAMPLES}")
    path_in = os.path.join(folder, f"{name}_in.txt")
    path_out = os.path.join(folder, f"{name}_out.txt")
    np.savetxt(path_in, x, fmt="%.12e")
    if os.path.exists(path_out):
        os.remove(path_out)
    cmd = ["vvp", "-n", vvp, f"+lna_rnm_params={params}", "+lna_rnm_noise=0",
           f"+rec_in={path_in}", f"+rec_out={path_out}", f"+rec_vdd={vdd!r}",
           f"+rec_ibias={ibias!r}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout or "ERROR" in r.stdout:
        raise SweepError(f"{name}: vvp exited with {r.returncode}: {(r.stdout + r.stderr).strip()}")
    return read_record(path_out, len(x))


def read_record(path, samples):
    """The testbench's output: '# period_fs N', one rf_out a line, '# samples N'."""
    if not os.path.isfile(path):
        raise SweepError(f"missing model output {path}")
    with open(path) as fh:
        lines = [line.split() for line in fh if line.strip()]
    if len(lines) < 3 or lines[0][:2] != ["#", "period_fs"] or lines[-1][:2] != ["#", "samples"]:
        raise SweepError(f"{path}: header or trailer missing")
    try:
        period_fs = int(lines[0][2])
        count = int(lines[-1][2])
        y = np.array([float(parts[0]) for parts in lines[1:-1]])
    except (ValueError, IndexError):
        raise SweepError(f"{path}: not a number")
    if period_fs <= 0 or count != samples or len(y) != samples:
        raise SweepError(f"{path}: {len(y)} samples, expected {samples}")
    return _record(y, path), 1e15 / period_fs


def settle_samples(params, fs):
    slowest = min(-p.real for p in params["poles"])
    return int(math.ceil(SETTLE_DECAYS * fs / slowest))


def model_rate(params):
    """The model's clock runs on whole femtoseconds."""
    return 1e15 / round(1e15 / params["fs_hz"])


# ----------------------------------------------------------------------------- sweeps
def sweep_pulses(vvp, params, path, folder):
    fs = model_rate(params)
    tail = settle_samples(params, fs)
    out = {}
    for carrier in PULSE_CARRIERS:
        tag = f"{carrier / 1e9:g}g"
        try:
            peak = rfmeas.dbm_to_emf(PULSE_PEAK_DBM) / 2
            x = np.concatenate([uwb_pulse(fs, carrier, PULSE_BW_10DB, peak), np.zeros(tail)])
            y, fs_run = run_record(vvp, path, x, folder, f"pulse_{tag}")
            out[carrier] = correlation_peak(x, y, fs_run)
        except (SweepError, MeasureError, OSError) as e:
            out[carrier] = str(e)
    return out


def sweep_group_delay(vvp, params, path, folder):
    try:
        fs = model_rate(params)
        half = int(math.ceil(PULSE_SIGMAS * PROBE_SIGMA_S * fs))
        t = (np.arange(2 * half + 1) - half) / fs
        probe = PROBE_PEAK_V * np.exp(-0.5 * (t / PROBE_SIGMA_S) ** 2)
        tail = max(settle_samples(params, fs), PROBE_MIN_SAMPLES - len(probe))
        x = np.concatenate([probe, np.zeros(tail)])
        y, fs_run = run_record(vvp, path, x, folder, "group_delay")
        f, h = transfer(x, y, fs_run)
        f_band, tau = group_delay(f, h)
        return spread(f_band, tau)
    except (SweepError, MeasureError, OSError) as e:
        return str(e)


def sweep_p1db(vvp, params, path, folder):
    fs = model_rate(params)
    out = {}
    for f0 in P1DB_FREQS:
        try:
            window = int(math.ceil(P1DB_PERIODS * fs / f0)) + 2
            hold = settle_samples(params, fs) + window
            amps = [rfmeas.dbm_to_emf(p) / 2 for p in P1DB_PINS]
            x, starts = stepped_tone(fs, f0, amps, hold, window)
            y, fs_run = run_record(vvp, path, x, folder, f"p1db_{f0 / 1e6:.0f}m")
            gains = stepped_gains(x, y, fs_run, f0, starts, P1DB_PERIODS)
            out[f0] = (rfmeas.p1db(P1DB_PINS, gains), gains[0])
        except (SweepError, MeasureError, OSError) as e:
            out[f0] = str(e)
    return out


def params_path(corner):
    return os.path.join(ROOT, FIT_DIR, "spec", "model", corner, "lna_rnm.params")


def fit_corners():
    """The model bench at every corner; returns signoff's exit code and its last lines."""
    shutil.rmtree(os.path.join(ROOT, FIT_DIR), ignore_errors=True)
    r = subprocess.run(FIT_COMMAND, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, "build", "sweeps", "fit.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    return r.returncode, (r.stdout + r.stderr).strip().splitlines()[-3:]


def run_corner(vvp, corner):
    path = params_path(corner)
    if not os.path.isfile(path):
        return {"error": "the fit wrote no parameter file at this corner (build/sweeps/fit.log)"}
    try:
        params = rnmfit.read_params(path)
    except FitError as e:
        return {"error": str(e)}
    folder = os.path.join(WORK_DIR, corner)
    os.makedirs(folder, exist_ok=True)
    return {"pulses": sweep_pulses(vvp, params, path, folder),
            "group_delay": sweep_group_delay(vvp, params, path, folder),
            "p1db": sweep_p1db(vvp, params, path, folder)}


# ----------------------------------------------------------------------------- report
def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "unknown commit"
    dirty = git("diff-index", "--quiet", "HEAD", "--").returncode != 0
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


class Misses:
    """Figures that could not be measured: a short mark in the tables, each reason once below."""

    def __init__(self):
        self.reasons = []

    def mark(self, reason):
        if reason not in self.reasons:
            self.reasons.append(reason)
        return f"not measured [{self.reasons.index(reason) + 1}]"

    def lines(self):
        if not self.reasons:
            return []
        out = ["", "## Not measured", ""]
        return out + [f"{k}. {reason}" for k, reason in enumerate(self.reasons, 1)]


def write_doc(results, run):
    misses = Misses()

    def figure(corner, key, sub=None):
        """The result, or the corner's or the figure's reason as a string."""
        res = results[corner]
        if "error" in res:
            return f"{corner}: {res['error']}"
        value = res[key] if sub is None else res[key][sub]
        return f"{corner}: {value}" if isinstance(value, str) else value

    lines = ["<!-- generated by sweeps/run.py (make sweeps); do not edit by hand -->", "",
             "# Model sweeps", "",
             "These records are too long for CI, so they run through the real-number model "
             "(model/lna_rnm.sv in Icarus) instead of the transistors. Every figure on this page "
             "comes from the model, fitted by the model bench to the extracted core with its "
             "inductor models at each corner, with the model's noise off.", "",
             f"Run: commit {run['commit']}, {run['date']}, `{run['command']}`. The fit ran as "
             f"`{' '.join(FIT_COMMAND)}` (exit code {run['fit_code']}), at the corners "
             f"{', '.join(CORNERS)}.", ""]

    lines += ["## Ultra-wideband pulses", "",
              f"A Gaussian pulse {PULSE_BW_10DB / 1e6:g} MHz wide (full width of its power "
              f"spectrum at -10 dB, envelope sigma {gaussian_sigma(PULSE_BW_10DB) * 1e9:.3f} ns) "
              f"on each carrier, {PULSE_PEAK_DBM:g} dBm available at its peak. The figure is the "
              "peak of the normalised cross-correlation of RFOUT with RFIN, with its sign, and "
              "the lag at which it peaks (positive: the output comes later). The carrier's phase "
              "sets which cycle lines up best, so the lag lies within half a carrier period of "
              "the group delay at the carrier.", "",
              "| corner | carrier | peak correlation | lag (ps) | source |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        for carrier in PULSE_CARRIERS:
            value = figure(corner, "pulses", carrier)
            if isinstance(value, str):
                lines.append(f"| {corner} | {carrier / 1e9:g} GHz | {misses.mark(value)} | | model |")
            else:
                lines.append(f"| {corner} | {carrier / 1e9:g} GHz | {value[0]:.4f} | "
                             f"{value[1] * 1e12:.0f} | model |")

    lines += ["", "## Group delay", "",
              f"A baseband Gaussian (sigma {PROBE_SIGMA_S * 1e12:g} ps, {PROBE_PEAK_V * 1e3:g} mV "
              "peak) drives the model; the ratio of the output's spectrum to the input's gives "
              "S21, and the group delay is minus the slope of its unwrapped phase against angular "
              f"frequency, {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz. The spread is the highest "
              "minus the lowest.", "",
              "| corner | spread (ps) | lowest (ps) | at (GHz) | highest (ps) | at (GHz) | source |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        value = figure(corner, "group_delay")
        if isinstance(value, str):
            lines.append(f"| {corner} | {misses.mark(value)} | | | | | model |")
        else:
            s, f_lo, lo, f_hi, hi = value
            lines.append(f"| {corner} | {s * 1e12:.1f} | {lo * 1e12:.1f} | {f_lo / 1e9:.2f} | "
                         f"{hi * 1e12:.1f} | {f_hi / 1e9:.2f} | model |")

    lines += ["", "## Input P1dB across the band", "",
              f"A tone stepped from {P1DB_PINS[0]:g} to {P1DB_PINS[-1]:g} dBm in 1 dB steps at "
              "each frequency; the gain of each step comes from the tone's amplitude at RFOUT "
              f"against RFIN over {P1DB_PERIODS} periods after the step has settled, and P1dB is "
              "the drive at which it first falls 1 dB below the gain at the lowest drive. Figures "
              "in dBm, all from the model.", "",
              "| GHz | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for f0 in P1DB_FREQS:
        cells = []
        for corner in CORNERS:
            value = figure(corner, "p1db", f0)
            cells.append(misses.mark(value) if isinstance(value, str) else f"{value[0]:.2f}")
        lines.append(f"| {f0 / 1e9:.4f} | " + " | ".join(cells) + " |")

    lines += misses.lines()
    with open(DOC, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def count_failures(results):
    n = 0
    for res in results.values():
        if "error" in res:
            n += 1
            continue
        n += sum(isinstance(v, str) for v in res["pulses"].values())
        n += isinstance(res["group_delay"], str)
        n += sum(isinstance(v, str) for v in res["p1db"].values())
    return n


def main():
    os.chdir(ROOT)
    os.makedirs(WORK_DIR, exist_ok=True)
    run = {"commit": commit(), "command": "python3 sweeps/run.py",
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    print(f"sweeps: fit at {', '.join(CORNERS)}", flush=True)
    run["fit_code"], tail = fit_corners()
    if run["fit_code"] != 0:
        print("sweeps: the fit ended with exit code %d: %s" % (run["fit_code"], " / ".join(tail)))
    try:
        vvp = compile_tb(WORK_DIR)
    except SweepError as e:
        vvp = None
        print(f"sweeps: {e}")
    results = {}
    for corner in CORNERS:
        print(f"sweeps: model at {corner}", flush=True)
        results[corner] = run_corner(vvp, corner) if vvp else {"error": "the testbench did not compile"}
    write_doc(results, run)
    failures = count_failures(results)
    print(f"sweeps: wrote {os.path.relpath(DOC, ROOT)}; {failures} figures not measured")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
