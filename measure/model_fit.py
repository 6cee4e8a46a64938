# ----------------------------------------------------------------------------
# model_fit.py    Behavioural model terms fitted to transistor records
# ----------------------------------------------------------------------------

import math
import os
from collections import namedtuple

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError
from .spectrum import (check_coherent, db20, phasor, read_ac, read_tran,
                       read_wrdata, uniform_window)
from .twotone import (LEVEL_MATCH_DB, analyse_file, measure_mode,
                      record_name)

# ----------------------------------------------------------------------------
# Model constants
# ----------------------------------------------------------------------------
F1              = 1.80e9
F2              = 1.90e9
WINDOW          = 10e-9
F_QUADRATURE_HZ = 1.85e9        # lna_model F_QUADRATURE_HZ
STEP_S          = 1e-12         # lna_model STEP_PS
F_ENVELOPE_HZ   = 100e6         # envelope corner, not fitted
F_GAIN_HZ       = 1.85e9        # a1 is fitted here exactly
FIT_BAND_HZ     = (0.3e9, 5.0e9)
CHECK_BAND_HZ   = (0.5e9, 2.5e9)
BOLTZMANN       = 1.380649e-23
T0              = 290.0
R_SOURCE        = 100.0

Poles = namedtuple("Poles", "f_highpass f_pole q_pole")
GainFit = namedtuple("GainFit", "a1 poles error_db")
TwoTone = namedtuple("TwoTone", "e1 e2 fund_lo fund_hi im3_lo im3_hi")
DistortionFit = namedtuple("DistortionFit", "a3 a5 m3 errors_db error_db")
BlockerFit = namedtuple("BlockerFit", "b3 c3 transistor_db model_db error_db")

# ----------------------------------------------------------------------------
# Blocker constants
# ----------------------------------------------------------------------------
# The stimulus of benches/model_desense.sp, which must agree with these.
F_WANTED        = 1.80e9
BLOCKERS_HZ     = (1.0e9, 2.4e9)
BLOCKER_DBM     = -10


# ----------------------------------------------------------------------------
# Responses of the model
# ----------------------------------------------------------------------------
# Those of its difference equations at the model's step, so that the model
# reproduces the fitted phasors and not merely their continuous-time limits.

def _unit_delay(f, step):
    return np.exp(-2j * np.pi * np.asarray(f, dtype=float) * step)


def highpass_response(f, f_highpass, step=STEP_S):
    """Bilinear first-order high-pass, corner f_highpass."""
    k = 2.0 / step
    wh = 2.0 * math.pi * f_highpass
    b0 = k / (k + wh)
    a1 = (k - wh) / (k + wh)
    z = _unit_delay(f, step)
    return b0 * (1.0 - z) / (1.0 - a1 * z)


def lowpass_response(f, f_pole, q_pole, step=STEP_S):
    """Bilinear second-order low-pass, f_pole and q_pole."""
    k = 2.0 / step
    wp = 2.0 * math.pi * f_pole
    norm = k * k + k * wp / q_pole + wp * wp
    b0 = wp * wp / norm
    a1 = 2.0 * (k * k - wp * wp) / norm
    a2 = -(k * k - k * wp / q_pole + wp * wp) / norm
    z = _unit_delay(f, step)
    return b0 * (1.0 + z) ** 2 / (1.0 - a1 * z - a2 * z * z)


def envelope_response(f, f_envelope, step=STEP_S):
    """Bilinear first-order low-pass of the envelope, corner f_envelope."""
    k = 2.0 / step
    we = 2.0 * math.pi * f_envelope
    b0 = we / (k + we)
    a1 = (k - we) / (k + we)
    z = _unit_delay(f, step)
    return b0 * (1.0 + z) / (1.0 - a1 * z)


def quadrature_response(f, f_quadrature=F_QUADRATURE_HZ, step=STEP_S):
    """Backward difference over w0 step: about j f / f_quadrature."""
    return (1.0 - _unit_delay(f, step)) / (2.0 * math.pi * f_quadrature
                                           * step)


def linear_response(f, poles, step=STEP_S):
    """HP times LP, without a1."""
    return (highpass_response(f, poles.f_highpass, step)
            * lowpass_response(f, poles.f_pole, poles.q_pole, step))


# ----------------------------------------------------------------------------
# Gain and poles
# ----------------------------------------------------------------------------

def read_gain(path):
    """Frequency and complex gain of an AC record."""
    rec = read_ac(path, ("gain",))
    return rec.scale, rec.vector("gain")


def sweep_point(freq, gain, f):
    """Complex gain at f, which must be a point of the AC sweep."""
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - f)))
    if abs(freq[index] - f) > 1e-6 * f:
        raise MeasureError(f"{f:g} Hz is not a point of the AC sweep")
    return complex(gain[index])


def _gain_at(freq, gain, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside the AC sweep "
                           f"({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(f, freq, np.abs(gain)))


def _band(freq, band, what):
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"AC sweep has fewer than 5 points in the {what} "
                           f"band {band[0]:g} to {band[1]:g} Hz")
    return inside


def _a1_for(poles, freq, gain, step):
    target = _gain_at(freq, gain, F_GAIN_HZ)
    shape = abs(complex(linear_response(F_GAIN_HZ, poles, step)))
    return target / shape


def fit_gain(freq, gains, step=STEP_S):
    """a1 per mode and the shared poles from AC gains.

    gains: dict mode -> complex gain on freq.  a1 puts the model's gain
    exactly on the transistors' at F_GAIN_HZ; the poles minimise the dB error
    over FIT_BAND_HZ in every mode.  error_db is the worst dB error over
    CHECK_BAND_HZ.
    """
    freq = np.asarray(freq, dtype=float)
    fit_band = _band(freq, FIT_BAND_HZ, "fit")
    check_band = _band(freq, CHECK_BAND_HZ, "check")
    if not gains:
        raise MeasureError("no AC gain to fit")
    for mode, gain in gains.items():
        if np.any(np.abs(gain[fit_band]) <= 0):
            raise MeasureError(f"mode {mode}: AC gain is zero in the band")

    def errors(log_params, band):
        poles = Poles(*np.exp(log_params))
        shape = np.abs(linear_response(freq[band], poles, step))
        out = []
        for gain in gains.values():
            a1 = _a1_for(poles, freq, gain, step)
            out.append(20 * np.log10(a1 * shape / np.abs(gain[band])))
        return np.concatenate(out)

    best = None
    lower = np.log([1e6, 0.5e9, 0.1])
    upper = np.log([3e9, 200e9, 20.0])
    for f_highpass in (0.05e9, 0.3e9):
        for f_pole in (4e9, 10e9):
            for q_pole in (0.5, 1.2):
                start = np.log([f_highpass, f_pole, q_pole])
                result = least_squares(errors, start, args=(fit_band,),
                                       bounds=(lower, upper),
                                       x_scale=1.0, max_nfev=400)
                if best is None or result.cost < best.cost:
                    best = result
    poles = Poles(*np.exp(best.x))
    a1 = {mode: _a1_for(poles, freq, gain, step)
          for mode, gain in gains.items()}
    error_db = float(np.max(np.abs(errors(best.x, check_band))))
    return GainFit(a1, poles, error_db)


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

def noise_figure_db(path):
    """Largest NF (dB) over the frequencies of an EMF-referred noise record.

    NF = 10 log10(1 + vn^2 / (4 k T0 100 ohm)), the source being noiseless.
    """
    rec = read_wrdata(path)
    if rec.scale_name != "frequency":
        raise MeasureError(f"{path}: scale is {rec.scale_name!r}, "
                           "not 'frequency' (a noise record)")
    density = rec.vector("inoise_spectrum")
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasureError(f"{path}: inoise_spectrum must be a real, "
                           "non-negative density")
    nf = 10 * np.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * R_SOURCE))
    return float(np.max(nf))


# ----------------------------------------------------------------------------
# Two-tone phasors
# ----------------------------------------------------------------------------

def twotone_phasors(path, f1=F1, f2=F2, window=WINDOW):
    """Output lines of a two-tone record, referred to the EMF tones.

    A fundamental is divided by its tone's phasor, the IM3 line at 2f1-f2
    by E1^2 conj(E2) and the one at 2f2-f1 by E2^2 conj(E1), so that the
    lines do not depend on the window's start.
    """
    f_lo, f_hi = 2 * f1 - f2, 2 * f2 - f1
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"tones must satisfy 0 < f1 < f2 < 2 f1 "
                           f"(f1 = {f1:g}, f2 = {f2:g})")
    check_coherent([f1, f2, f_lo, f_hi], window)
    rec = read_tran(path, ("vout", "vemf"))
    _, (out, emf) = uniform_window(rec.scale, [rec.vector("vout"),
                                               rec.vector("vemf")],
                                   window, min_rate=f_hi)
    e1, e2 = phasor(emf, f1, window), phasor(emf, f2, window)
    db20(e1, f"{path}: EMF tone at f1")
    db20(e2, f"{path}: EMF tone at f2")
    lines = {f: phasor(out, f, window) for f in (f1, f2, f_lo, f_hi)}
    for f, value in lines.items():
        db20(value, f"{path}: output line at {f:g} Hz")
    return TwoTone(e1, e2,
                   fund_lo=lines[f1] / e1,
                   fund_hi=lines[f2] / e2,
                   im3_lo=lines[f_lo] / (e1 ** 2 * np.conj(e2)),
                   im3_hi=lines[f_hi] / (e2 ** 2 * np.conj(e1)))


# ----------------------------------------------------------------------------
# Third and fifth orders
# ----------------------------------------------------------------------------

def im3_basis(poles, e1, e2, side, f1=F1, f2=F2,
              f_quadrature=F_QUADRATURE_HZ, step=STEP_S, f_envelope=None):
    """Referred IM3 line of the model per unit of (a3i, a3q, a5i, a5q).

    With U = HP X, the line at 2fa-fb of u^3 is (3/4) Ua^2 conj(Ub) and that
    of u^5 is (5/4 |Ua|^2 + 15/8 |Ub|^2) Ua^2 conj(Ub); the quadrature
    branch multiplies by D and the output by LP, both at 2fa-fb.  With
    f_envelope, (m3i, m3q) follow: the line of u s is
    (1/2 ENV(fa-fb) + 1/4 ENV(2fa)) Ua^2 conj(Ub).
    """
    if side == "lo":
        fa, fb, ea, eb = f1, f2, e1, e2
    elif side == "hi":
        fa, fb, ea, eb = f2, f1, e2, e1
    else:
        raise MeasureError(f"bad IM3 side {side!r}")
    f_line = 2 * fa - fb
    ha = complex(highpass_response(fa, poles.f_highpass, step))
    hb = complex(highpass_response(fb, poles.f_highpass, step))
    lp = complex(lowpass_response(f_line, poles.f_pole, poles.q_pole, step))
    d = complex(quadrature_response(f_line, f_quadrature, step))
    common = lp * ha ** 2 * np.conj(hb)
    third = 0.75 * common
    fifth = common * (1.25 * abs(ha * ea) ** 2 + 1.875 * abs(hb * eb) ** 2)
    if f_envelope is None:
        return np.array([third, third * d, fifth, fifth * d])
    memory = common * complex(0.5 * envelope_response(fa - fb, f_envelope,
                                                      step)
                              + 0.25 * envelope_response(2 * fa, f_envelope,
                                                         step))
    return np.array([third, third * d, fifth, fifth * d, memory, memory * d])


def model_im3(poles, a3, a5, e1, e2, side, m3=0j, **kwargs):
    """Referred IM3 line of the model for complex a3, a5 (and m3)."""
    basis = im3_basis(poles, e1, e2, side, **kwargs)
    terms = [a3.real, a3.imag, a5.real, a5.imag, m3.real, m3.imag]
    return complex(basis @ np.array(terms[:len(basis)]))


def _solve(rows, targets, count, what="the IM3 lines"):
    """Least squares of scaled real rows; every term must be determined."""
    matrix = np.array(rows)
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise MeasureError(f"a term has no effect on {what}")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, np.array(targets),
                                           rcond=None)
    if rank < count:
        raise MeasureError(f"the records do not separate the terms of {what}")
    return solution / scale


def _line_rows(records, poles, columns, held=None, **kwargs):
    """Rows and targets of both IM3 lines of each record.

    columns picks the basis terms to fit; held, a full term vector, is taken
    off each line first.  Each line is divided by its own size, so that
    every level counts alike in dB.
    """
    rows, targets = [], []
    for index, rec in records:
        for side in ("lo", "hi"):
            measured = rec.im3_lo if side == "lo" else rec.im3_hi
            size = abs(measured)
            if not size > 0:
                raise MeasureError(f"record {index}: IM3 line {side} is zero")
            basis = im3_basis(poles, rec.e1, rec.e2, side, **kwargs)
            target = measured
            if held is not None:
                target = measured - complex(basis @ held)
            basis = basis[columns] / size
            rows += [basis.real, basis.imag]
            targets += [target.real / size, target.imag / size]
    return rows, targets


def fit_distortion(records, poles, levels=None, third_order_levels=None,
                   **kwargs):
    """Complex a3 and a5 (and m3) of one mode from its two-tone records.

    Least squares over both IM3 lines of every record, each line's error
    divided by its own size, so that every level counts alike in dB.  m3 is
    fitted when f_envelope is given, else it is 0.

    With third_order_levels (and levels, one per record, in dBm per tone)
    the fit is staged: the third-order terms a3 and m3 come from the records
    at those levels with a5 = 0, and a5 from the records above them, with
    the third-order terms held.  The small-signal lines, and so the IIP3,
    then rest on third order alone, and a5 carries the large-signal lines.
    errors_db lists (record index, side, model dB - transistor dB) over
    every record.
    """
    envelope = kwargs.get("f_envelope") is not None
    count = 6 if envelope else 4
    third = [0, 1, 4, 5] if envelope else [0, 1]
    fifth = [2, 3]
    indexed = list(enumerate(records))
    if third_order_levels is None:
        if len(records) < 2:
            raise MeasureError("a3 and a5 need two levels at least")
        rows, targets = _line_rows(indexed, poles, list(range(count)),
                                   **kwargs)
        terms = _solve(rows, targets, count)
    else:
        if levels is None or len(levels) != len(records):
            raise MeasureError("a staged fit needs one level per record")
        top = max(third_order_levels)
        low = [(i, r) for (i, r), level in zip(indexed, levels)
               if level in third_order_levels]
        high = [(i, r) for (i, r), level in zip(indexed, levels)
                if level > top]
        if len(low) != len(set(third_order_levels)) or not high:
            raise MeasureError(f"a staged fit needs a record at each of "
                               f"{sorted(third_order_levels)} dBm and one "
                               f"above {top:g} dBm")
        terms = np.zeros(count)
        rows, targets = _line_rows(low, poles, third, **kwargs)
        terms[third] = _solve(rows, targets, len(third))
        rows, targets = _line_rows(high, poles, fifth, held=terms, **kwargs)
        terms[fifth] = _solve(rows, targets, len(fifth))
    a3, a5 = complex(terms[0], terms[1]), complex(terms[2], terms[3])
    m3 = complex(terms[4], terms[5]) if envelope else 0j
    errors = []
    for index, rec in indexed:
        for side in ("lo", "hi"):
            measured = rec.im3_lo if side == "lo" else rec.im3_hi
            model = model_im3(poles, a3, a5, rec.e1, rec.e2, side, m3=m3,
                              **kwargs)
            errors.append((index, side, db20(model) - db20(measured)))
    worst = max(abs(e[2]) for e in errors)
    return DistortionFit(a3, a5, m3, errors, worst)


# ----------------------------------------------------------------------------
# Blocker terms
# ----------------------------------------------------------------------------

def desense_name(mode, blocker_hz=None, level=BLOCKER_DBM):
    """Record name: desense_on_none.dat, desense_on_1000mhz_m10.dat."""
    if blocker_hz is None:
        return f"desense_{mode}_none.dat"
    mhz = blocker_hz / 1e6
    if not blocker_hz > 0 or abs(mhz - round(mhz)) > 1e-6 or level >= 0 \
            or level != int(level):
        raise MeasureError(f"no record name for a blocker of {level!r} dBm "
                           f"at {blocker_hz!r} Hz")
    return f"desense_{mode}_{int(round(mhz))}mhz_m{-int(level)}.dat"


def wanted_gain(path, f_wanted=F_WANTED, blockers=BLOCKERS_HZ, window=WINDOW):
    """Complex gain of the wanted tone, its output line over its EMF line."""
    check_coherent([f_wanted] + list(blockers), window)
    rec = read_tran(path, ("vout", "vemf"))
    _, (out, emf) = uniform_window(rec.scale, [rec.vector("vout"),
                                               rec.vector("vemf")],
                                   window, min_rate=max([f_wanted]
                                                        + list(blockers)))
    source = phasor(emf, f_wanted, window)
    db20(source, f"{path}: EMF line of the wanted tone")
    gain = phasor(out, f_wanted, window) / source
    db20(gain, f"{path}: output line of the wanted tone")
    return gain


def fit_blocker(transistor, model_zero, model_units):
    """Complex b3 and c3 of one mode from the wanted's gain under each blocker.

    transistor and model_zero list, per blocker, the wanted tone's complex
    gain with the blocker over its gain alone, the transistors' and the
    model's with the blocker terms at 0; model_units lists the model's
    ratios with one of b3i, b3q, c3i and c3q at 1, in that order.  The
    model's wanted line is linear in the terms, so they solve
    r0 + sum_k t_k (r_k - r0) = r in least squares over the real and
    imaginary parts at every blocker, each blocker's error divided by its
    own size.  Two blockers determine the four terms exactly.  Drops are
    positive for a loss.
    """
    count = len(transistor)
    if not (count == len(model_zero) >= 2 and len(model_units) == 4
            and all(len(unit) == count for unit in model_units)):
        raise MeasureError("the blocker fit needs the transistors' and the "
                           "model's ratios at two blockers at least, and "
                           "the model's with each of four terms")
    target = np.array(transistor, dtype=complex)
    zero = np.array(model_zero, dtype=complex)
    target_db = np.array([-db20(r, "transistor gain ratio") for r in target])
    scale = np.abs(target)
    columns = []
    for unit in model_units:
        slope = (np.array(unit, dtype=complex) - zero) / scale
        columns.append(np.concatenate([slope.real, slope.imag]))
    wanted = (target - zero) / scale
    terms = _solve(np.array(columns).T,
                   np.concatenate([wanted.real, wanted.imag]), 4,
                   "the wanted tone")
    model = zero + np.array([np.array(unit, dtype=complex) - zero
                             for unit in model_units]).T @ terms
    model_db = np.array([-db20(r, "model gain ratio") for r in model])
    return BlockerFit(complex(terms[0], terms[1]), complex(terms[2], terms[3]),
                      tuple(target_db), tuple(model_db),
                      float(np.max(np.abs(model_db - target_db))))


# ----------------------------------------------------------------------------
# IIP3
# ----------------------------------------------------------------------------

def worst_level(folder, mode, levels, f1=F1, f2=F2, window=WINDOW):
    """The level, of levels, at which the records' IIP3 is lowest."""
    if not levels:
        raise MeasureError("no level to pick from")
    figures = [(iip3_dbm(folder, mode, [level], f1, f2, window), level)
               for level in levels]
    return min(figures)[1]


def iip3_dbm(folder, mode, levels, f1=F1, f2=F2, window=WINDOW):
    """The twotone bench's IIP3: lower over levels (one level allowed)."""
    if len(levels) >= 2:
        _, summary = measure_mode(folder, mode, levels, f1, f2, window)
        return summary["iip3_dbm"]
    if len(levels) != 1:
        raise MeasureError("IIP3 needs one level at least")
    path = os.path.join(folder, record_name(mode, levels[0]))
    result = analyse_file(path, f1, f2, window)
    if abs(result["pin_dbm"] - levels[0]) > LEVEL_MATCH_DB:
        raise MeasureError(f"{path}: measured Pin {result['pin_dbm']:.3f} "
                           f"dBm does not match the file's level "
                           f"{levels[0]:g} dBm")
    return result["iip3_dbm"]
