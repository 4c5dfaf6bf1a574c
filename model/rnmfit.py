"""Fit, parameter file and spectra of the LNA's real-number model (model/lna_rnm.sv)."""
import math
import sys

import numpy as np

F_SCALE = 2 * math.pi * 1e9


class FitError(Exception):
    """A fit, a parameter file or a spectrum could not be made from the given data."""


# ----------------------------------------------------------------------------- vector fit
def _check_response(freqs, h):
    f = np.asarray(freqs, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 8:
        raise FitError("the fit needs at least 8 frequencies and one response value for each")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)):
        raise FitError("nan or inf in the response to fit")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("fit frequencies must be positive and strictly increasing")
    if np.any(h == 0):
        raise FitError("the response to fit is zero at some frequency")
    return f, h


def _basis(s, poles):
    """Real-coefficient basis: 1/(s-a) for a real pole; for a pair, 1/(s-a) + 1/(s-a*) and
    j/(s-a) - j/(s-a*)."""
    cols = []
    for a in poles:
        if a.imag == 0:
            cols.append(1 / (s - a))
        else:
            cols.append(1 / (s - a) + 1 / (s - a.conjugate()))
            cols.append(1j / (s - a) - 1j / (s - a.conjugate()))
    return np.array(cols).T


def _split_poles(eig):
    """Poles as real ones and the upper member of each pair, every one made stable."""
    out = []
    for a in eig:
        a = complex(-abs(a.real), a.imag)
        if abs(a.imag) <= 1e-9 * abs(a):
            out.append(complex(a.real, 0.0))
        elif a.imag > 0:
            out.append(a)
    return sorted(out, key=lambda p: (p.imag, p.real))


def _solve(a, b):
    x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]),
                            rcond=None)
    return x


def _residues(poles, x):
    out, i = [], 0
    for a in poles:
        if a.imag == 0:
            out.append(complex(x[i], 0.0))
            i += 1
        else:
            out.append(complex(x[i], x[i + 1]))
            i += 2
    return out


def vector_fit(freqs, h, n_poles, iterations=30):
    """S(s) = d + sum of r_k / (s - p_k) (conjugates implied) fitted to h at s = j 2 pi f.

    Returns d, poles and residues in rad/s, each pole with Im >= 0 (Im > 0 stands for a pair).
    Relative weighting, so the error in dB is spread evenly over the band."""
    f, h = _check_response(freqs, h)
    if n_poles < 2 or n_poles % 2:
        raise FitError("the fit takes an even number of poles, at least 2")
    s = 1j * f * (2 * math.pi) / F_SCALE
    w = 1 / np.abs(h)
    f_lo, f_hi = f[0] / 1e9, f[-1] / 1e9
    imag = np.linspace(f_lo, f_hi, n_poles // 2)
    poles = [complex(-b / 100, b) for b in imag]

    # pole relocation
    for _ in range(iterations):
        phi = _basis(s, poles)
        n = phi.shape[1]
        a = np.hstack([phi, np.ones((len(s), 1)), -h[:, None] * phi]) * w[:, None]
        x = _solve(a, h * w)
        c_sigma = x[n + 1:]
        lam = np.zeros((n, n))
        b = np.zeros(n)
        i = 0
        for p in poles:
            if p.imag == 0:
                lam[i, i] = p.real
                b[i] = 1
                i += 1
            else:
                lam[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
                b[i] = 2
                i += 2
        poles = _split_poles(np.linalg.eigvals(lam - np.outer(b, c_sigma)))

    # residues with the poles held
    phi = _basis(s, poles)
    a = np.hstack([phi, np.ones((len(s), 1))]) * w[:, None]
    x = _solve(a, h * w)
    d = float(x[-1])
    residues = _residues(poles, x[:-1])
    return d, [p * F_SCALE for p in poles], [r * F_SCALE for r in residues]


def response(freqs, d, poles, residues):
    """The rational function at s = j 2 pi f."""
    s = 1j * 2 * math.pi * np.asarray(freqs, dtype=float)
    out = np.full(s.shape, complex(d))
    for p, r in zip(poles, residues):
        out = out + r / (s - p)
        if p.imag != 0:
            out = out + r.conjugate() / (s - p.conjugate())
    return out


def fit_error_db(freqs, h, d, poles, residues):
    """Largest |20 log10 |fit| - 20 log10 |h|| over the given frequencies."""
    f, h = _check_response(freqs, h)
    hf = response(f, d, poles, residues)
    if np.any(hf == 0):
        raise FitError("the fitted response is zero at some frequency")
    return float(np.max(np.abs(20 * np.log10(np.abs(hf)) - 20 * np.log10(np.abs(h)))))


def pole_count(poles):
    return sum(1 if p.imag == 0 else 2 for p in poles)


# ----------------------------------------------------------------------------- parameter file
MODE_PREFIX = {"lg": "lg_", "pd": "pd_"}
# the times each state reads when it is first selected, in ns
MODE_TIMES = {"lg": ("gs_rise_ns", "gs_fall_ns"), "pd": ("en_rise_ns",)}
FIT_NOTE = "# S21(s) = d + sum of r_k / (s - p_k), s in rad/s; Im p_k > 0 stands for a pair"
MAX_SECTIONS = 16


def section_names(k, prefix=""):
    return [f"{prefix}p{k}_re", f"{prefix}p{k}_im", f"{prefix}r{k}_re", f"{prefix}r{k}_im"]


def state_lines(prefix, d, poles, residues, nf_db=None, ip1db_dbm=None):
    lines = []
    if nf_db is not None:
        lines += [f"{prefix}nf_db {nf_db:.17g}", f"{prefix}ip1db_dbm {ip1db_dbm:.17g}"]
    lines += [f"{prefix}d {d:.17g}", f"{prefix}sections {len(poles)}"]
    for k, (p, r) in enumerate(zip(poles, residues), 1):
        for name, v in zip(section_names(k, prefix), (p.real, p.imag, r.real, r.imag)):
            lines.append(f"{name} {v:.17g}")
    return lines


def mode_lines(modes):
    """Keys of the low-gain and power-down states, each with the times it reads."""
    lines = []
    for mode in ("lg", "pd"):
        if mode not in modes:
            continue
        m = modes[mode]
        gain = mode == "lg"
        lines += state_lines(MODE_PREFIX[mode], m["d"], m["poles"], m["residues"],
                             m["nf_db"] if gain else None, m["ip1db_dbm"] if gain else None)
        lines += [f"{name} {m[name]:.17g}" for name in MODE_TIMES[mode]]
    return lines


def write_params(path, corner, fs_hz, d, poles, residues, nf_db, ip1db_dbm, notes=(),
                 generator="benches/model.py", modes=None):
    """The parameter file that model/lna_rnm.sv reads: 'name value' lines, '#' comments.
    modes, if given, holds 'lg' and 'pd' dicts of the same fields (pd without nf_db and
    ip1db_dbm) and the times of MODE_TIMES."""
    lines = [f"# generated by {generator} at corner {corner}"]
    lines += [f"# {n}" for n in notes]
    lines += [FIT_NOTE, f"fs_hz {fs_hz:.17g}", f"nf_db {nf_db:.17g}", f"ip1db_dbm {ip1db_dbm:.17g}",
              f"d {d:.17g}", f"sections {len(poles)}"]
    lines += state_lines("", d, poles, residues)[2:]
    lines += mode_lines(modes or {})
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def _read_lines(path):
    try:
        with open(path) as fh:
            text = fh.read().splitlines()
    except OSError as e:
        raise FitError(f"cannot read {path}: {e}")
    values, comments = {}, []
    for n, line in enumerate(text, 1):
        parts = line.split()
        if not parts:
            continue
        if parts[0].startswith("#"):
            comments.append(line)
            continue
        if len(parts) != 2:
            raise FitError(f"{path}:{n}: not a 'name value' line: {line!r}")
        try:
            v = float(parts[1])
        except ValueError:
            raise FitError(f"{path}:{n}: not a number: {line!r}")
        if not math.isfinite(v):
            raise FitError(f"{path}:{n}: nan or inf")
        if parts[0] in values:
            raise FitError(f"{path}: {parts[0]} given twice")
        values[parts[0]] = v
    return values, comments


def _corner(comments):
    if comments and comments[0].startswith("# generated by ") and " at corner " in comments[0]:
        return comments[0].split()[-1]
    return None


def read_params(path):
    """The parameter file as a dict (fs_hz, nf_db, ip1db_dbm, d, poles, residues, corner, and
    'lg' and 'pd' where the file holds them), with the checks that the model makes. A mode is
    read when any of its keys is present, and then every one of its keys must be."""
    values, comments = _read_lines(path)
    used = set()

    def take(name):
        if name not in values:
            raise FitError(f"{path}: parameter {name} missing")
        used.add(name)
        return values[name]

    def state(prefix):
        out = {"d": take(f"{prefix}d")}
        count = take(f"{prefix}sections")
        if count != int(count) or not 1 <= count <= MAX_SECTIONS:
            raise FitError(f"{path}: {prefix}sections must be a whole number from 1 to {MAX_SECTIONS}")
        poles, residues = [], []
        for k in range(1, int(count) + 1):
            pr, pi, rr, ri = (take(n) for n in section_names(k, prefix))
            if not pr < 0 or pi < 0:
                raise FitError(f"{path}: pole {prefix}p{k} must lie in the left half plane with Im >= 0")
            if pi == 0 and ri != 0:
                raise FitError(f"{path}: real pole {prefix}p{k} needs a real residue")
            poles.append(complex(pr, pi))
            residues.append(complex(rr, ri))
        out["poles"], out["residues"] = poles, residues
        return out

    def gain(prefix, out):
        out["nf_db"], out["ip1db_dbm"] = take(f"{prefix}nf_db"), take(f"{prefix}ip1db_dbm")
        if not out["nf_db"] >= 0:
            raise FitError(f"{path}: {prefix}nf_db must be at least 0")
        return out

    out = {"corner": _corner(comments), "fs_hz": take("fs_hz")}
    out.update(gain("", state("")))
    for mode, prefix in MODE_PREFIX.items():
        if not any(k.startswith(prefix) or k in MODE_TIMES[mode] for k in values):
            continue
        m = state(prefix)
        if mode == "lg":
            gain(prefix, m)
        for name in MODE_TIMES[mode]:
            m[name] = take(name)
            if not m[name] >= 0:
                raise FitError(f"{path}: {name} must be at least 0")
        out[mode] = m
    unknown = sorted(set(values) - used)
    if unknown:
        raise FitError(f"{path}: unknown parameter {unknown[0]}")
    if not out["fs_hz"] > 24e9:
        raise FitError(f"{path}: fs_hz must exceed 24 GHz")
    return out


def merge_params(path, hg_path, modes_path):
    """High gain from hg_path and the modes from modes_path, two files of one corner."""
    hg, modes = read_params(hg_path), read_params(modes_path)
    missing = [m for m in MODE_PREFIX if m not in modes]
    if missing:
        raise FitError(f"{modes_path}: no {missing[0]} keys")
    if hg["corner"] is None or hg["corner"] != modes["corner"]:
        raise FitError(f"{hg_path} is for corner {hg['corner']} and {modes_path} for {modes['corner']}")
    if hg["fs_hz"] != modes["fs_hz"]:
        raise FitError(f"{hg_path} and {modes_path} differ in fs_hz")
    notes = []
    for source in (hg_path, modes_path):
        comments = _read_lines(source)[1]
        notes += [f"from {comments[0][len('# generated by '):].split(' at corner ')[0]}:"]
        notes += [c[2:] for c in comments[1:] if c != FIT_NOTE]
    write_params(path, hg["corner"], hg["fs_hz"], hg["d"], hg["poles"], hg["residues"],
                 hg["nf_db"], hg["ip1db_dbm"], notes, "make model-params (model/rnmfit.py merge)",
                 {m: modes[m] for m in MODE_PREFIX})


# ----------------------------------------------------------------------------- spectra
def _samples(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise FitError(f"{what}: too few samples")
    if not np.all(np.isfinite(x)):
        raise FitError(f"{what}: nan or inf in the samples")
    return x


def tone_phasor(x, fs, f0):
    """Complex amplitude of the f0 component of uniform samples x (rate fs): a one-bin DFT over
    the whole record, which must hold a whole number of periods."""
    x = _samples(x, "tone")
    if not (fs > 0 and 0 < f0 < fs / 2):
        raise FitError(f"tone: f0 {f0} Hz must lie between 0 and fs / 2 = {fs / 2} Hz")
    periods = len(x) * f0 / fs
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise FitError(f"tone: {len(x)} samples hold {periods:.6g} periods, not a whole number")
    n = np.arange(len(x))
    return 2 * np.sum(x * np.exp(-2j * math.pi * f0 * n / fs)) / len(x)


def noise_density(x, fs, f_lo, f_hi, segment=1024):
    """Mean one-sided power density (V^2/Hz) of samples x over the bins from f_lo to f_hi:
    Hann-windowed segments, half overlapped, averaged."""
    x = _samples(x, "noise")
    if not (fs > 0 and 0 < f_lo < f_hi < fs / 2):
        raise FitError("noise: the band must lie between 0 and fs / 2")
    if len(x) < 4 * segment:
        raise FitError(f"noise: {len(x)} samples, fewer than four segments of {segment}")
    freqs, density = spectrum(x, fs, segment)
    sel = (freqs >= f_lo) & (freqs <= f_hi)
    if np.count_nonzero(sel) < 2:
        raise FitError("noise: fewer than two bins in the band")
    return float(np.mean(density[sel]))


def spectrum(x, fs, segment=1024):
    """Bin frequencies and one-sided power density (V^2/Hz), Welch's method."""
    x = _samples(x, "spectrum")
    if len(x) < segment:
        raise FitError("spectrum: fewer samples than one segment")
    window = np.hanning(segment)
    step = segment // 2
    acc = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(x) - segment + 1, step):
        part = x[start:start + segment]
        acc += np.abs(np.fft.rfft(part * window)) ** 2
        count += 1
    density = 2 * acc / count / (fs * np.sum(window ** 2))
    density[0] /= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / fs), density


def main(argv):
    if len(argv) != 5 or argv[1] != "merge":
        print("usage: rnmfit.py merge OUT HIGH_GAIN_PARAMS MODE_PARAMS", file=sys.stderr)
        return 2
    try:
        merge_params(argv[2], argv[3], argv[4])
    except FitError as e:
        print(f"rnmfit: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
