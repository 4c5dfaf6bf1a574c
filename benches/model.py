#!/usr/bin/env python3
"""Model bench: the transistors at one corner, the real-number model fitted to them, both compared."""
import math
import os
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

FS_HZ = 200e9
FIT_POLES = 8
FIT_BAND = (1e9, 20e9)
FIT_BOUND_DB = 0.1
TONES = (("3g1", 3.1e9), ("6g", 6.0e9), ("10g6", 10.6e9))
# far below the tanh's knee, so the tones read the linear gain
TONE_DBM = -60.0
# 10 ns holds whole periods of all three tones at 200 GS/s
WINDOW = 2000
MAX_SETTLE = 100000
NOISE_SAMPLES = 2 ** 20
NOISE_BAND = (5.8e9, 6.2e9)
NOISE_SEGMENT = 4096
NOISE_SEED = 1
SOURCES = [os.path.join(ROOT, "model", "lna_rnm.sv"), os.path.join(ROOT, "model", "lna_rnm_tb.sv")]


class BenchError(Exception):
    """A simulation or a run of the model failed."""


def log(msg):
    print(f"model: {msg}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------- transistors
def write_deck(d, header, netlist, name="model_fit.sp"):
    with open(os.path.join(ROOT, "benches", name)) as fh:
        lines = fh.read().splitlines()
    includes = [f".include {header}", f".include {netlist}",
                f".include {os.path.join(ROOT, 'ip', 'ind_q10.sp')}",
                f".include {os.path.join(ROOT, 'ip', 'lna.sp')}"]
    path = os.path.join(d, name)
    with open(path, "w") as fh:
        fh.write("\n".join(lines[:1] + includes + lines[1:]) + "\n")
    return path


def check_spice_log(path):
    """ngspice goes on after many failures and exits 0, so its log is read for them."""
    if not os.path.isfile(path):
        raise BenchError(f"missing ngspice log {path}")
    with open(path, errors="replace") as fh:
        for line in fh:
            low = line.lower()
            if "error" in low or "aborted" in low or "too small" in low or "singular" in low:
                raise BenchError(f"{path}: {line.strip()}")


def run_transistors(d, name="model_fit.sp"):
    """One deck of benches/ on the core that signoff hands over, in d."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    for var, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not os.path.isfile(value):
            raise BenchError(f"{var} is not set to a file")
    write_deck(d, header, netlist, name)
    log_name = name[:-3] + ".log"
    r = subprocess.run(["ngspice", "-b", name, "-o", log_name], cwd=d,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if r.returncode != 0:
        raise BenchError(f"ngspice exited with {r.returncode}; see {d}/{log_name}")
    check_spice_log(os.path.join(d, log_name))


def netlist_description(path):
    """signoff's own words for the core it hands over, from the netlist's second comment line."""
    with open(path) as fh:
        head = [fh.readline() for _ in range(2)]
    return head[1][1:].strip() if head[1].startswith("*") else ""


def read_s21(d):
    rows = rfmeas.read_table(os.path.join(d, "s21.txt"), 3)
    return np.array([r[0] for r in rows]), np.array([complex(r[1], r[2]) for r in rows])


def drives(d):
    """The drives of the transistors' compression sweep, from the listing that the deck writes."""
    path = os.path.join(d, "p1db.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    pins = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            try:
                pins.append(float(parts[0]))
            except ValueError:
                raise MeasureError(f"{path}: bad line {line.strip()!r}")
    if len(pins) < 3:
        raise MeasureError(f"{path}: {len(pins)} drives, too few")
    return pins


def transistor_figures(d):
    f, s21 = read_s21(d)
    db = [rfmeas.db20(abs(s)) for s in s21]
    out = {f"transistor_s21_{tag}_db": rfmeas.interp(list(f), db, f0, "S21") for tag, f0 in TONES}
    out["transistor_nf_6g_db"] = rfmeas.bench_noise(d)["nf_6g_db"]
    out["transistor_ip1db_dbm"] = rfmeas.bench_p1db(d)["ip1db_dbm"]
    return out


# ----------------------------------------------------------------------------- fit
def fit(f, s21):
    sel = (f >= FIT_BAND[0] * (1 - 1e-9)) & (f <= FIT_BAND[1] * (1 + 1e-9))
    if f[sel][0] > FIT_BAND[0] * (1 + 1e-9) or f[sel][-1] < FIT_BAND[1] * (1 - 1e-9):
        raise FitError("the S21 sweep does not cover the fit band")
    d, poles, residues = rnmfit.vector_fit(f[sel], s21[sel], FIT_POLES)
    err = rnmfit.fit_error_db(f[sel], s21[sel], d, poles, residues)
    return d, poles, residues, err


# ----------------------------------------------------------------------------- model in Icarus
def compile_model(d):
    vvp = os.path.join(d, "lna_rnm_tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SOURCES, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"iverilog exited with {r.returncode}: {r.stderr.strip()}")
    return vvp


def run_vvp(cmd):
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout or "ERROR" in r.stdout:
        raise BenchError(f"vvp exited with {r.returncode}: {(r.stdout + r.stderr).strip()}")
    return r.stdout


def run_model(vvp, params, out, samples, freq=6e9, amp=0.0, noise=False, vdd=1.2, ibias=100e-6,
              seed=NOISE_SEED, gs=0, en=1):
    """One run of model/lna_rnm_tb.sv in one mode; returns rf_in and rf_out, one row a sample."""
    if os.path.exists(out):
        os.remove(out)
    run_vvp(["vvp", "-n", vvp, f"+lna_rnm_params={params}", f"+lna_rnm_noise={int(noise)}",
             f"+lna_rnm_seed={seed}", f"+tb_freq={freq!r}", f"+tb_amp={amp!r}", f"+tb_vdd={vdd!r}",
             f"+tb_ibias={ibias!r}", f"+tb_gs={gs}", f"+tb_en={en}", f"+tb_samples={samples}",
             f"+tb_out={out}"])
    rows = rfmeas.read_table(out, 2)
    if len(rows) != samples:
        raise BenchError(f"{out}: {len(rows)} samples, expected {samples}")
    return np.array(rows)


def settle_samples(params):
    """Samples for the slowest pole of any state in the file to decay by e^-15, at least one
    window."""
    poles = list(params["poles"])
    for mode in rnmfit.MODE_PREFIX:
        poles += params[mode]["poles"] if mode in params else []
    slowest = min(-p.real for p in poles)
    n = max(WINDOW, int(math.ceil(15 * params["fs_hz"] / slowest)))
    if n > MAX_SETTLE:
        raise BenchError(f"the slowest pole needs {n} samples to settle, more than {MAX_SETTLE}")
    return n


def model_gain(vvp, params, out, f0, pin_dbm, gs=0, en=1):
    """Complex rf_out / rf_in of a tone of available power pin_dbm, over the last window."""
    amp = rfmeas.dbm_to_emf(pin_dbm) / 2
    rows = run_model(vvp, params["path"], out, settle_samples(params) + WINDOW, f0, amp, gs=gs,
                     en=en)
    x = rnmfit.tone_phasor(rows[-WINDOW:, 0], params["fs_hz"], f0)
    y = rnmfit.tone_phasor(rows[-WINDOW:, 1], params["fs_hz"], f0)
    if abs(x) == 0:
        raise MeasureError("the model's input tone is zero")
    return y / x


def model_p1db(vvp, params, out, pins, f0=6e9, gs=0):
    # rf_out / rf_in is S21, so its square is the transducer gain
    gains = [rfmeas.db20(abs(model_gain(vvp, params, out, f0, pin, gs))) for pin in pins]
    return rfmeas.p1db(pins, gains)


def model_nf_db(vvp, params, out, s21_6g, samples=NOISE_SAMPLES, gs=0):
    """1 + output noise density near 6 GHz / (|S21|^2 k T0 R0), in dB; no input, noise on."""
    rows = run_model(vvp, params["path"], out, settle_samples(params) + samples, noise=True,
                     gs=gs)
    density = rnmfit.noise_density(rows[-samples:, 1], params["fs_hz"], *NOISE_BAND,
                                   NOISE_SEGMENT)
    # the source's EMF is twice the incident wave
    return rfmeas.nf_db(2 * math.sqrt(density / abs(s21_6g) ** 2))


def load_params(path):
    params = rnmfit.read_params(path)
    params["path"] = path
    return params


def model_figures(d, params_path, pins):
    params = load_params(params_path)
    vvp = compile_model(d)
    out_file = os.path.join(d, "lna_rnm_run.txt")
    out = {}
    gains = {}
    for tag, f0 in TONES:
        gains[tag] = model_gain(vvp, params, out_file, f0, TONE_DBM)
        out[f"model_s21_{tag}_db"] = rfmeas.db20(abs(gains[tag]))
    out["model_nf_6g_db"] = model_nf_db(vvp, params, out_file, gains["6g"])
    out["model_ip1db_dbm"] = model_p1db(vvp, params, out_file, pins)
    return out


# ----------------------------------------------------------------------------- bench
def main():
    d = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not d or not os.path.isdir(d) or not corner:
        log("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
        return 1
    d = os.path.abspath(d)
    try:
        log(f"transistors at {corner}")
        run_transistors(d)
        tr = transistor_figures(d)
        f, s21 = read_s21(d)
        dc, poles, residues, err = fit(f, s21)
        log(f"fit: {rnmfit.pole_count(poles)} poles, largest error {err:.4f} dB")
        if err > FIT_BOUND_DB:
            raise FitError(f"the fit misses S21 by {err:.4f} dB, more than {FIT_BOUND_DB} dB")
        params_path = os.path.join(d, "lna_rnm.params")
        notes = [f"transistors: S21 {tr['transistor_s21_6g_db']:.3f} dB at 6 GHz, "
                 f"NF {tr['transistor_nf_6g_db']:.3f} dB at 6 GHz, "
                 f"IP1dB {tr['transistor_ip1db_dbm']:.3f} dBm at 6 GHz",
                 f"fit: {rnmfit.pole_count(poles)} poles over 1-20 GHz, largest error {err:.4f} dB"]
        described = netlist_description(os.environ["SIGNOFF_NETLIST"])
        if described:
            notes.insert(0, f"core netlist: {described}")
        rnmfit.write_params(params_path, corner, FS_HZ, dc, poles, residues,
                            tr["transistor_nf_6g_db"], tr["transistor_ip1db_dbm"], notes)
        log("model in Icarus")
        mo = model_figures(d, params_path, drives(d))
    except (BenchError, MeasureError, FitError, OSError, np.linalg.LinAlgError) as e:
        log(f"failed: {e}")
        return 1

    figures = {"s21_err_db": abs(mo["model_s21_6g_db"] - tr["transistor_s21_6g_db"])}
    figures.update(mo)
    figures.update(tr)
    figures["fit_err_max_db"] = err
    figures["fit_poles"] = rnmfit.pole_count(poles)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
