# ----------------------------------------------------------------------------
# spectrum.py    Reading wrdata records, resampling and coherent lines
# ----------------------------------------------------------------------------

import io
import math
import os
import re

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError

# A finite decimal number as ngspice writes it (no '_', no nan or inf)
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

# Relative tolerance on "an integer number of cycles" and on window lengths.
COHERENCE_TOL = 1e-6

# Cap on the uniform samples of a window taken from the record's step.
MAX_SAMPLES = 1 << 21


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

class Record:
    """One wrdata record: a scale and named vectors (real or complex)."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __contains__(self, name):
        return name.lower() in self.vectors

    def vector(self, name):
        """The named vector; fail naming the file if it is absent."""
        try:
            return self.vectors[name.lower()]
        except KeyError:
            have = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector {name!r} "
                               f"(vectors: {have})") from None


def _columns(names, complex_pairs):
    """Header names after the scale -> (name, first column, is complex)."""
    out = []
    i = 0
    while i < len(names):
        name = names[i]
        if complex_pairs and i + 1 < len(names) and names[i + 1] == name:
            out.append((name, i, True))
            i += 2
        else:
            out.append((name, i, False))
            i += 1
    return out


def _parse_rows_slowly(path, rows, ncol):
    """Parse rows one by one, failing with the line number of a bad one."""
    out = []
    for line_no, line in rows:
        fields = line.split()
        if len(fields) != ncol:
            raise MeasureError(f"{path}:{line_no}: {len(fields)} fields, "
                               f"header has {ncol}")
        for x in fields:
            if not _NUMBER.match(x):
                what = "non-finite number" if x.lower().lstrip("+-") in \
                    ("nan", "inf", "infinity") else "non-numeric field"
                raise MeasureError(f"{path}:{line_no}: {what} {x!r} in "
                                   f"{line.strip()!r}")
        out.append([float(x) for x in fields])
    return np.array(out, dtype=float).reshape(len(out), ncol)


def _parse_rows(path, rows, ncol):
    """The data rows as an (n, ncol) array; fail on anything garbled.

    A fast parse first; if it fails, or yields a non-finite number, the
    slow parse finds the line and says what is wrong with it.
    """
    if len(rows) < 2:
        raise MeasureError(f"{path}: record has {len(rows)} data row(s)")
    try:
        text = io.StringIO("\n".join(line for _, line in rows))
        data = np.loadtxt(text, dtype=float, ndmin=2, comments=None)
        if data.shape == (len(rows), ncol) and np.all(np.isfinite(data)):
            return data
    except ValueError:
        pass
    data = _parse_rows_slowly(path, rows, ncol)
    if data.shape != (len(rows), ncol):     # cannot happen; be safe
        raise MeasureError(f"{path}: garbled record")
    return data


def read_wrdata(path):
    """Read a wrdata record; fail on anything garbled.

    The scale is the first column.  A scale named ``frequency`` makes an AC
    record, in which a repeated name marks a complex vector.  Every row must
    have as many numbers as the header has names, every number must be
    finite, the scale must not decrease, and there must be two rows at least.
    Names are compared in lower case (ngspice writes them so).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing record {path}")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    body = [(n + 1, line) for n, line in enumerate(lines) if line.strip()]
    if not body:
        raise MeasureError(f"{path}: empty record")
    head = body[0][1]
    names = head.split()
    try:
        float(names[0])
        raise MeasureError(f"{path}: no header line of vector names "
                           "(write the record with 'set wr_vecnames')")
    except ValueError:
        pass
    names = [n.lower() for n in names]
    scale_name = names[0]
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector")
    if scale_name in names[1:]:
        raise MeasureError(f"{path}: scale {scale_name!r} repeats in the "
                           "header (write the record with "
                           "'set wr_singlescale')")
    ncol = len(names)
    data = _parse_rows(path, body[1:], ncol)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale {scale_name!r} decreases")
    vectors = {}
    complex_pairs = scale_name == "frequency"
    for name, col, is_complex in _columns(names[1:], complex_pairs):
        if name in vectors:
            raise MeasureError(f"{path}: vector {name!r} appears twice")
        if is_complex:
            vectors[name] = data[:, 1 + col] + 1j * data[:, 2 + col]
        else:
            vectors[name] = data[:, 1 + col]
    return Record(path, scale_name, scale, vectors)


def read_tran(path, names):
    """Read a transient record holding at least the named real vectors."""
    rec = read_wrdata(path)
    if rec.scale_name != "time":
        raise MeasureError(f"{path}: scale is {rec.scale_name!r}, "
                           "not 'time' (a transient record)")
    for name in names:
        rec.vector(name)
    return rec


def read_ac(path, names):
    """Read an AC record holding at least the named complex vectors."""
    rec = read_wrdata(path)
    if rec.scale_name != "frequency":
        raise MeasureError(f"{path}: scale is {rec.scale_name!r}, "
                           "not 'frequency' (an AC record)")
    for name in names:
        if not np.iscomplexobj(rec.vector(name)):
            raise MeasureError(f"{path}: vector {name!r} is real "
                               "(one column); it must be complex")
    if np.any(np.diff(rec.scale) <= 0):
        raise MeasureError(f"{path}: frequency does not strictly increase")
    return rec


# ----------------------------------------------------------------------------
# Windows and resampling
# ----------------------------------------------------------------------------

def check_coherent(freqs, window):
    """Fail unless every frequency is an integer number of cycles in window."""
    for f in freqs:
        cycles = f * window
        if cycles < 0.5:
            raise MeasureError(f"window {window:g} s holds less than one "
                               f"cycle of {f:g} Hz")
        if abs(cycles - round(cycles)) > COHERENCE_TOL * max(1.0, abs(cycles)):
            raise MeasureError(f"window {window:g} s is not coherent with "
                               f"{f:g} Hz ({cycles:.6g} cycles)")


def uniform_window(t, ys, window, n=None, min_rate=0.0):
    """Resample the LAST `window` seconds of vectors ys onto a uniform grid.

    t    : time points (non-decreasing, non-uniform)
    ys   : list of real arrays on t
    n    : number of samples; default from the median step of the record in
           the window (at most MAX_SAMPLES), and more than 2 * min_rate *
           window, so that lines up to min_rate are below Nyquist
    Returns (tu, [yu...]) with tu[k] = t_end - window + k * window / n,
    k = 0..n-1 (the end point is left out, so a coherent window is periodic).
    """
    t = np.asarray(t, dtype=float)
    if not window > 0:
        raise MeasureError(f"window must be positive, got {window!r}")
    span = t[-1] - t[0]
    if span < window * (1 - COHERENCE_TOL):
        raise MeasureError(f"record spans {span:.6g} s, shorter than the "
                           f"window of {window:.6g} s")
    # Exact repeats of a time point (ngspice breakpoints): keep the last.
    keep = np.append(np.diff(t) > 0, True)
    t = t[keep]
    ys = [np.asarray(y, dtype=float)[keep] for y in ys]
    t_end = t[-1]
    t_start = t_end - window
    # Fit the spline on the window plus a few points before it.
    i0 = max(int(np.searchsorted(t, t_start, side="right")) - 4, 0)
    tw = t[i0:]
    if len(tw) < 4:
        raise MeasureError(f"window holds only {len(tw)} time points")
    if n is None:
        step = float(np.median(np.diff(tw)))
        n = min(int(math.ceil(window / step)), MAX_SAMPLES)
        n = max(n, int(math.ceil(2.0 * min_rate * window)) + 2, 64)
        n += n % 2
    tu = t_end - window + np.arange(n) * (window / n)
    out = [CubicSpline(tw, y[i0:])(tu) for y in ys]
    return tu, out


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

def phasor(y, f, window):
    """Complex peak amplitude of the line at f in a uniform window y.

    Single-bin DFT, rectangular window: (2/N) sum y_k exp(-j 2 pi f k T/N),
    with the phase referred to the start of the window.  At f = 0 it is the
    mean.  Exact for a line that is coherent with the window.
    """
    y = np.asarray(y, dtype=float)
    n = len(y)
    if f == 0:
        return complex(np.mean(y))
    k = np.arange(n)
    rotor = np.exp(-2j * np.pi * f * window * k / n)
    return complex(2.0 / n * np.sum(y * rotor))


def amplitude(y, f, window):
    """Peak amplitude |phasor| of the line at f."""
    return abs(phasor(y, f, window))


def line_spectrum(y, window):
    """Full one-sided spectrum of a uniform window.

    Returns (freqs, amps): freqs[k] = k / window, amps the peak amplitude of
    each bin (the DC bin is the mean).
    """
    y = np.asarray(y, dtype=float)
    n = len(y)
    spec = np.fft.rfft(y) / n
    amps = 2.0 * np.abs(spec)
    amps[0] = abs(spec[0])
    if n % 2 == 0:
        amps[-1] = abs(spec[-1])
    freqs = np.arange(len(spec)) / window
    return freqs, amps


def db20(x, what="amplitude"):
    """20 log10 |x|; fail on zero."""
    x = abs(x)
    if not x > 0:
        raise MeasureError(f"{what} is zero; its level in dB is undefined")
    return 20.0 * math.log10(x)


def available_power_dbm(emf_peak, r_source=100.0):
    """Available power (dBm) of a tone of EMF peak amplitude from r_source."""
    if not emf_peak > 0:
        raise MeasureError("source EMF tone is zero; no input power")
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * r_source) / 1e-3)


def emf_for_dbm(p_dbm, r_source=100.0):
    """EMF peak amplitude whose available power is p_dbm (inverse of above)."""
    return math.sqrt(8.0 * r_source * 1e-3 * 10.0 ** (p_dbm / 10.0))


# ----------------------------------------------------------------------------
# Level names of the record files
# ----------------------------------------------------------------------------

def level_token(level_dbm):
    """File-name token of a whole-dBm level: -40 -> 'm40', 5 -> 'p5'."""
    if float(level_dbm) != round(float(level_dbm)):
        raise MeasureError(f"level {level_dbm!r} dBm is not a whole number")
    level = int(round(float(level_dbm)))
    return ("m" if level < 0 else "p") + str(abs(level))


def token_level(token):
    """Level (dBm) of a file-name token: 'm40' -> -40.0, 'p5' -> 5.0."""
    if not re.match(r"^[mp][0-9]+$", token):
        raise MeasureError(f"bad level token {token!r} "
                           "(expected e.g. m40 or p5)")
    value = float(token[1:])
    return -value if token[0] == "m" else value


def parse_levels(text):
    """Parse '--levels=-40,-30' into a list of whole dBm values (floats)."""
    try:
        levels = [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise MeasureError(f"bad --levels {text!r} "
                           "(expected dBm values, e.g. -40,-30)") from None
    whole = all(math.isfinite(v) and v == round(v) for v in levels)
    if not levels or not whole:
        raise MeasureError(f"bad --levels {text!r} (whole dBm values)")
    if len(set(levels)) != len(levels):
        raise MeasureError(f"--levels {text!r} repeats a level")
    return levels


def parse_modes(text):
    """Parse '--modes on,off' into a list of names."""
    modes = [m.strip() for m in text.split(",") if m.strip()]
    if not modes:
        raise MeasureError(f"bad --modes {text!r}")
    for m in modes:
        if not m.replace("_", "").isalnum():
            raise MeasureError(f"bad mode name {m!r}")
    if len(set(modes)) != len(modes):
        raise MeasureError(f"--modes {text!r} repeats a mode")
    return modes
