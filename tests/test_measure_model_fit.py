# ----------------------------------------------------------------------------
# test_measure_model_fit.py    Model term fits against known synthetic terms
# ----------------------------------------------------------------------------

import cmath
import math
import os
import shutil
import sys

import numpy as np
import pytest
from scipy.signal import lfilter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import write_ac, write_tran  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure import model_bench, model_fit  # noqa: E402
from measure.model_fit import Poles  # noqa: E402
from measure.spectrum import emf_for_dbm  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)),
                     "cases", "model")
STEP = 1e-12
STEPS = 30000
SWEEP = {"on": (-40, -30, -20, -10), "off": (-30, -20, -10)}


# ----------------------------------------------------------------------------
# Known terms and the model's own equations
# ----------------------------------------------------------------------------

def known_terms():
    """tests/cases/model/known_terms.txt as {mode: {name: value}}."""
    terms = {"on": {}, "off": {}}
    with open(os.path.join(CASES, "known_terms.txt")) as fh:
        for line in fh:
            if line.strip() and not line.startswith("#"):
                name, on, off = line.split()
                terms["on"][name], terms["off"][name] = float(on), float(off)
    return terms


def poles_of(terms):
    return Poles(terms["f_highpass_hz"], terms["f_pole_hz"], terms["q_pole"])


def model_output(x, terms, a3=None, a5=None, m3=0j, b3=0j, c3=0j):
    """lna_model's difference equations, noise off, on samples x.

    m3 is the envelope term of a model that declares it, with its corner
    at model_fit.F_ENVELOPE_HZ, and b3 and c3 its blocker terms.
    """
    a3 = complex(terms["a3i"], terms["a3q"]) if a3 is None else a3
    a5 = complex(terms["a5i"], terms["a5q"]) if a5 is None else a5
    k = 2.0 / STEP
    wh = 2 * math.pi * terms["f_highpass_hz"]
    u = lfilter([k / (k + wh), -k / (k + wh)], [1.0, -(k - wh) / (k + wh)], x)
    we = 2 * math.pi * model_fit.F_ENVELOPE_HZ
    envelope = lfilter([we / (k + we), we / (k + we)],
                       [1.0, -(k - we) / (k + we)], u * u)
    w0 = 2 * math.pi * model_fit.F_QUADRATURE_HZ
    cube, fifth, memory = u ** 3, u ** 5, u * envelope

    def quadrature(w):
        return np.diff(w, prepend=0.0) / (w0 * STEP)

    def lowpass(w):
        wp = 2 * math.pi * terms["f_pole_hz"]
        q = terms["q_pole"]
        norm = k * k + k * wp / q + wp * wp
        b0 = wp * wp / norm
        a1 = 2 * (k * k - wp * wp) / norm
        a2 = -(k * k - k * wp / q + wp * wp) / norm
        return lfilter([b0, 2 * b0, b0], [1.0, -a1, -a2], w)

    band = lowpass(u)
    slope = np.diff(band, prepend=0.0) / (w0 * STEP)
    curve = np.diff(slope, prepend=0.0) / (w0 * STEP)
    split, even = slope ** 2 - band ** 2, (band + curve) ** 2
    for _ in range(2):
        split = lfilter([we / (k + we), we / (k + we)],
                        [1.0, -(k - we) / (k + we)], split)
        even = lfilter([we / (k + we), we / (k + we)],
                       [1.0, -(k - we) / (k + we)], even)
    split, even = u * split, u * even
    v = (terms["gain"] * u
         + b3.real * split + b3.imag * quadrature(split)
         + c3.real * even + c3.imag * quadrature(even)
         + a3.real * cube + a3.imag * quadrature(cube)
         + m3.real * memory + m3.imag * quadrature(memory)
         + a5.real * fifth + a5.imag * quadrature(fifth))
    return lowpass(v)


def two_tones(level):
    t = np.arange(STEPS + 1) * STEP
    ramp = np.where(t < 8e-9, 0.5 * (1 - np.cos(np.pi * t / 8e-9)), 1.0)
    x = ramp * emf_for_dbm(level) * (np.sin(2 * np.pi * 1.80e9 * t)
                                     + np.sin(2 * np.pi * 1.90e9 * t))
    return t, x


def write_record(folder, mode, level, terms, a3=None, a5=None, m3=0j):
    t, x = two_tones(level)
    vout = model_output(x, terms, a3, a5, m3)
    vlin = model_output(x, terms, 0j, 0j)
    path = os.path.join(str(folder), model_fit.record_name(mode, level))
    return write_tran(path, t, {"vout": vout, "vemf": x, "vlin": vlin})


def phasors(folder, mode, terms, a3=None, a5=None, m3=0j):
    return [model_fit.twotone_phasors(write_record(folder, mode, level, terms,
                                                   a3, a5, m3))
            for level in SWEEP[mode]]


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_records")
    terms = known_terms()
    return folder, {mode: phasors(folder, mode, terms[mode])
                    for mode in ("on", "off")}


def close(fitted, known, db=0.1, degrees=2.0):
    ratio = fitted / known
    return (abs(20 * math.log10(abs(ratio))) <= db
            and abs(math.degrees(cmath.phase(ratio))) <= degrees)


# ----------------------------------------------------------------------------
# Cubic and quintic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["on", "off"])
def test_known_cubic_and_quintic_recovered(records, mode):
    terms = known_terms()[mode]
    fit = model_fit.fit_distortion(records[1][mode], poles_of(terms))
    assert close(fit.a3, complex(terms["a3i"], terms["a3q"]))
    assert close(fit.a5, complex(terms["a5i"], terms["a5q"]))
    assert fit.error_db < 0.01


def test_basis_reproduces_every_line(records):
    terms = known_terms()["on"]
    a3 = complex(terms["a3i"], terms["a3q"])
    a5 = complex(terms["a5i"], terms["a5q"])
    for rec in records[1]["on"]:
        for side, line in (("lo", rec.im3_lo), ("hi", rec.im3_hi)):
            model = model_fit.model_im3(poles_of(terms), a3, a5, rec.e1,
                                        rec.e2, side)
            assert close(model, line, db=0.001, degrees=0.01)


def test_sign_slip_is_caught(tmp_path):
    terms = known_terms()["on"]
    a3 = complex(terms["a3i"], terms["a3q"])
    slipped = phasors(tmp_path, "on", terms, a3=-a3)
    fit = model_fit.fit_distortion(slipped, poles_of(terms))
    assert close(fit.a3, -a3)
    assert not close(fit.a3, a3, db=3.0, degrees=90.0)


def test_factor_of_two_slip_is_caught(tmp_path):
    terms = known_terms()["on"]
    a3 = complex(terms["a3i"], terms["a3q"])
    slipped = phasors(tmp_path, "on", terms, a3=2 * a3)
    fit = model_fit.fit_distortion(slipped, poles_of(terms))
    assert close(fit.a3, 2 * a3)
    assert abs(20 * math.log10(abs(fit.a3 / a3))) == pytest.approx(6.02,
                                                                    abs=0.1)


def test_quadrature_sign_is_told_apart(tmp_path):
    terms = known_terms()["on"]
    a3 = complex(terms["a3i"], terms["a3q"])
    slipped = phasors(tmp_path, "on", terms, a3=a3.conjugate())
    fit = model_fit.fit_distortion(slipped, poles_of(terms))
    assert close(fit.a3, a3.conjugate())
    assert not close(fit.a3, a3)


def test_known_envelope_term_recovered(tmp_path):
    terms = known_terms()["on"]
    a3 = complex(terms["a3i"], terms["a3q"])
    a5 = complex(terms["a5i"], terms["a5q"])
    m3 = complex(-120.0, -50.0)
    lines = phasors(tmp_path, "on", terms, m3=m3)
    assert abs(lines[0].im3_hi) > 1.3 * abs(lines[0].im3_lo)
    fit = model_fit.fit_distortion(lines, poles_of(terms),
                                   f_envelope=model_fit.F_ENVELOPE_HZ)
    assert close(fit.a3, a3)
    assert close(fit.a5, a5)
    assert close(fit.m3, m3)
    # Without the term the lines' split is beyond the fit
    plain = model_fit.fit_distortion(lines, poles_of(terms))
    assert plain.error_db > 1.0


# ----------------------------------------------------------------------------
# Staged fit: third order from the low levels, a5 from the high ones
# ----------------------------------------------------------------------------

def staged(lines, terms, levels=SWEEP["on"], third=(-40, -30)):
    return model_fit.fit_distortion(lines, poles_of(terms), levels=levels,
                                    third_order_levels=third,
                                    f_envelope=model_fit.F_ENVELOPE_HZ)


def test_staged_fit_recovers_a_third_order_model(tmp_path):
    terms = known_terms()["on"]
    a3 = complex(terms["a3i"], terms["a3q"])
    m3 = complex(-120.0, -50.0)
    fit = staged(phasors(tmp_path, "on", terms, a5=0j, m3=m3), terms)
    assert close(fit.a3, a3)
    assert close(fit.m3, m3)
    # a5 moves the -10 dBm lines by under 0.01 dB
    assert abs(fit.a5) < 0.5
    assert fit.error_db < 0.01


def test_staged_fit_recovers_a5_from_the_high_levels(tmp_path):
    terms = known_terms()["on"]
    a5 = complex(terms["a5i"], terms["a5q"])
    fit = staged(phasors(tmp_path, "on", terms), terms)
    # a5 shifts the -30 dBm lines slightly, so the third order is near
    assert close(fit.a3, complex(terms["a3i"], terms["a3q"]), db=0.5,
                 degrees=5.0)
    assert close(fit.a5, a5, db=1.0, degrees=10.0)
    assert fit.error_db < 0.5


def test_staged_fit_catches_an_a5_sign_slip(tmp_path):
    terms = known_terms()["on"]
    a5 = complex(terms["a5i"], terms["a5q"])
    fit = staged(phasors(tmp_path, "on", terms, a5=-a5), terms)
    assert close(fit.a5, -a5, db=1.0, degrees=10.0)
    assert not close(fit.a5, a5, db=6.0, degrees=90.0)


def test_staged_fit_from_one_level_is_exact_there(tmp_path):
    terms = known_terms()["on"]
    lines = phasors(tmp_path, "on", terms, m3=complex(-120.0, -50.0))
    fit = staged(lines, terms, third=(-30,))
    at_30 = [abs(e[2]) for e in fit.errors_db if e[0] == 1]
    assert max(at_30) < 0.3
    assert fit.error_db < 1.0


def test_staged_fit_needs_its_levels(records):
    terms = known_terms()["on"]
    lines = records[1]["on"]
    with pytest.raises(MeasureError, match="one above"):
        staged(lines[:2], terms, levels=SWEEP["on"][:2])
    with pytest.raises(MeasureError, match="a record at each"):
        staged(lines, terms, third=(-35,))
    with pytest.raises(MeasureError, match="one level per record"):
        staged(lines, terms, levels=SWEEP["on"][:3])


@pytest.mark.parametrize("worse", [-40, -30])
def test_worst_level_is_the_lower_iip3(tmp_path, worse):
    base = dict(known_terms()["on"], a5i=0.0, a5q=0.0)
    for level in (-40, -30):
        # 6 dB more a3 at one level lowers its IIP3 by 3 dB
        scale = 2.0 if level == worse else 1.0
        terms = dict(base, a3i=scale * base["a3i"], a3q=scale * base["a3q"])
        write_record(tmp_path, "on", level, terms)
    assert model_fit.worst_level(str(tmp_path), "on", [-40, -30]) == worse
    assert model_fit.worst_level(str(tmp_path), "on", [-30, -40]) == worse


def test_one_level_cannot_separate_a3_from_a5(records):
    terms = known_terms()["on"]
    with pytest.raises(MeasureError):
        model_fit.fit_distortion(records[1]["on"][:1], poles_of(terms))


# ----------------------------------------------------------------------------
# Worst line and worst frequency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["lo", "hi"])
def test_worst_im3_error_is_the_disturbed_line(records, side):
    terms = known_terms()["on"]
    disturbed = list(records[1]["on"])
    rec = disturbed[1]
    factor = 10 ** (2.0 / 20)
    if side == "lo":
        disturbed[1] = rec._replace(im3_lo=rec.im3_lo * factor)
    else:
        disturbed[1] = rec._replace(im3_hi=rec.im3_hi * factor)
    fit = model_fit.fit_distortion(disturbed, poles_of(terms))
    worst = max(fit.errors_db, key=lambda e: abs(e[2]))
    assert worst[:2] == (1, side)
    assert fit.error_db == pytest.approx(abs(worst[2]))
    assert 0.5 < fit.error_db < 2.0


@pytest.mark.parametrize("name", ["noise_rising.dat", "noise_falling.dat"])
def test_noise_figure_takes_the_larger(name):
    assert model_fit.noise_figure_db(os.path.join(CASES, name)) == \
        pytest.approx(3.5, abs=1e-4)


# ----------------------------------------------------------------------------
# Gain and poles
# ----------------------------------------------------------------------------

def test_known_poles_and_gains_recovered(tmp_path):
    terms = known_terms()
    poles = poles_of(terms["on"])
    freq = np.linspace(0.1e9, 10e9, 991)
    shape = model_fit.linear_response(freq, poles) * np.exp(-2j * np.pi
                                                            * freq * 40e-12)
    gains = {}
    for mode in ("on", "off"):
        path = write_ac(str(tmp_path / f"model_ac_{mode}.dat"), freq,
                        {"gain": terms[mode]["gain"] * shape})
        freq_read, gains[mode] = model_fit.read_gain(path)
    fit = model_fit.fit_gain(freq_read, gains)
    for mode in ("on", "off"):
        assert fit.a1[mode] == pytest.approx(terms[mode]["gain"], rel=1e-3)
    assert fit.poles.f_highpass == pytest.approx(poles.f_highpass, rel=1e-2)
    assert fit.poles.f_pole == pytest.approx(poles.f_pole, rel=1e-2)
    assert fit.poles.q_pole == pytest.approx(poles.q_pole, rel=1e-2)
    assert fit.error_db < 0.01


@pytest.mark.parametrize("where", [0.6e9, 2.4e9])
def test_gain_error_is_the_worst_in_band(where):
    terms = known_terms()["on"]
    freq = np.linspace(0.1e9, 10e9, 991)
    gain = terms["gain"] * model_fit.linear_response(freq, poles_of(terms))
    bump = 1 + 0.1 * np.exp(-((freq - where) / 20e6) ** 2)
    fit = model_fit.fit_gain(freq, {"on": gain * bump})
    assert 0.5 < fit.error_db < 0.9


# ----------------------------------------------------------------------------
# IIP3
# ----------------------------------------------------------------------------

def test_iip3_of_known_cubic(tmp_path):
    terms = dict(known_terms()["on"], a3i=-50.0, a3q=0.0, a5i=0.0, a5q=0.0,
                 f_highpass_hz=1e6, f_pole_hz=1e12, q_pole=0.5)
    for level in (-40, -30):
        write_record(tmp_path, "on", level, terms)
    # EMF amplitude at the intercept is sqrt(4/3 a1 / |a3|)
    expected = 10 * math.log10(4 / 3 * 5.0 / 50.0 / 800.0 / 1e-3)
    iip3_two = model_fit.iip3_dbm(str(tmp_path), "on", [-40, -30])
    iip3_one = model_fit.iip3_dbm(str(tmp_path), "on", [-40])
    assert iip3_one == pytest.approx(expected, abs=0.1)
    assert iip3_two == pytest.approx(expected, abs=0.1)
    assert iip3_two <= iip3_one


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing record"):
        model_fit.twotone_phasors(str(tmp_path / "twotone_on_m40.dat"))
    with pytest.raises(MeasureError):
        model_fit.iip3_dbm(str(tmp_path), "on", [-40, -30])


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="vout"):
        model_fit.twotone_phasors(os.path.join(CASES, "missing_vector.dat"))


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match=":4:"):
        model_fit.twotone_phasors(os.path.join(CASES, "garbled_line.dat"))


def test_noise_record_without_spectrum_fails():
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        model_fit.noise_figure_db(os.path.join(CASES,
                                              "noise_missing_vector.dat"))


def test_bench_fails_outside_the_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1


# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

def known_model():
    """Known PD-on terms as the bench's fits: terms, gain, a3 and a5."""
    assert shutil.which("iverilog") and shutil.which("vvp"), \
        "Icarus Verilog (iverilog, vvp) must be installed"
    terms = known_terms()["on"]
    gain = model_fit.GainFit({"on": terms["gain"], "off": terms["gain"]},
                             poles_of(terms), 0.0)
    return (terms, gain, complex(terms["a3i"], terms["a3q"]),
            complex(terms["a5i"], terms["a5q"]))


def test_icarus_model_reproduces_the_basis(tmp_path):
    terms, gain, a3, a5 = known_model()
    m3 = complex(-120.0, -50.0)
    fit = model_fit.DistortionFit(a3, a5, m3, [], 0.0)
    text = model_bench.terms_text(
        model_bench.model_terms(gain, {"on": fit, "off": fit},
                                {"on": 3.0, "off": 3.0},
                                model_fit.F_ENVELOPE_HZ), "tt")
    (tmp_path / "terms.svh").write_text(text)
    model_dir = model_bench.run_model(str(tmp_path), {"on": (-20,)})
    rec = model_fit.twotone_phasors(os.path.join(model_dir,
                                                 "twotone_on_m20.dat"))
    for side, line in (("lo", rec.im3_lo), ("hi", rec.im3_hi)):
        model = model_fit.model_im3(poles_of(terms), a3, a5, rec.e1, rec.e2,
                                    side, m3=m3,
                                    f_envelope=model_fit.F_ENVELOPE_HZ)
        assert close(model, line, db=0.001, degrees=0.01)


# ----------------------------------------------------------------------------
# Blocker term
# ----------------------------------------------------------------------------

def wanted_and_blocker(blocker_hz, level=-10.0):
    """The desense stimulus: -70 dBm at 1.80 GHz and one blocker."""
    t = np.arange(STEPS + 1) * STEP
    ramp = np.where(t < 8e-9, 0.5 * (1 - np.cos(np.pi * t / 8e-9)), 1.0)
    x = ramp * (emf_for_dbm(-70.0) * np.sin(2 * np.pi * 1.80e9 * t)
                + emf_for_dbm(level) * np.sin(2 * np.pi * blocker_hz * t))
    return t, x


# Ratios near the tt corner's: the model's with the blocker terms at 0, and
# its change per unit of b3i, b3q, c3i and c3q, at 1.0 and 2.4 GHz.
RATIO_ZERO = np.array([cmath.rect(0.818, math.radians(-10.1)),
                       cmath.rect(0.808, math.radians(-8.9))])
RATIO_SLOPES = np.array([[-4.3e-3 + 0.1e-3j, 4.3e-3 - 0.1e-3j],
                         [0.1e-3 - 4.2e-3j, -0.1e-3 + 4.2e-3j],
                         [3.1e-3 + 0.0e-3j, 3.0e-3 - 0.1e-3j],
                         [0.0e-3 + 3.0e-3j, 0.1e-3 + 3.1e-3j]])


def ratios_at(terms):
    return RATIO_ZERO + np.asarray(terms, dtype=float) @ RATIO_SLOPES


def units():
    return [ratios_at(row) for row in np.eye(4)]


@pytest.mark.parametrize("known", [(16.8, -23.0, -14.7, -52.5),
                                   (-30.0, 12.0, 45.0, -8.0)])
def test_known_blocker_terms_recovered(known):
    fit = model_fit.fit_blocker(ratios_at(known), ratios_at(np.zeros(4)),
                                units())
    assert fit.b3 == pytest.approx(complex(known[0], known[1]), rel=1e-6)
    assert fit.c3 == pytest.approx(complex(known[2], known[3]), rel=1e-6)
    assert fit.error_db < 1e-9
    drops = [-20 * math.log10(abs(r)) for r in ratios_at(known)]
    assert fit.transistor_db == pytest.approx(drops, abs=1e-9)
    assert fit.model_db == pytest.approx(drops, abs=1e-6)


def test_blocker_fit_gives_the_same_terms_in_either_order():
    known = (16.8, -23.0, -14.7, -52.5)
    forward = model_fit.fit_blocker(ratios_at(known), ratios_at(np.zeros(4)),
                                    units())
    backward = model_fit.fit_blocker(ratios_at(known)[::-1],
                                     ratios_at(np.zeros(4))[::-1],
                                     [unit[::-1] for unit in units()])
    assert forward.b3 == pytest.approx(backward.b3, rel=1e-9)
    assert forward.c3 == pytest.approx(backward.c3, rel=1e-9)
    assert forward.transistor_db == pytest.approx(
        backward.transistor_db[::-1], abs=1e-12)


def test_blocker_term_without_effect_fails():
    dead = units()
    dead[2] = ratios_at(np.zeros(4))
    with pytest.raises(MeasureError, match="no effect on the wanted tone"):
        model_fit.fit_blocker(ratios_at((1, 2, 3, 4)), ratios_at(np.zeros(4)),
                              dead)
    with pytest.raises(MeasureError, match="two blockers"):
        model_fit.fit_blocker(ratios_at((1, 2, 3, 4))[:1],
                              ratios_at(np.zeros(4))[:1],
                              [unit[:1] for unit in units()])


def test_wanted_gain_of_a_known_record(tmp_path):
    t, x = wanted_and_blocker(1.0e9)
    wanted = emf_for_dbm(-70.0) * np.sin(2 * np.pi * 1.80e9 * t
                                         + math.radians(30.0))
    blocker = x - emf_for_dbm(-70.0) * np.sin(2 * np.pi * 1.80e9 * t)
    path = write_tran(str(tmp_path / "known.dat"), t,
                      {"vout": 3.0 * wanted + 0.5 * blocker, "vemf": x})
    gain = model_fit.wanted_gain(path)
    assert abs(gain) == pytest.approx(3.0, rel=1e-3)
    assert math.degrees(cmath.phase(gain)) == pytest.approx(30.0, abs=0.1)


def test_wanted_gain_of_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing record"):
        model_fit.wanted_gain(str(tmp_path / "desense_on_none.dat"))
    with pytest.raises(MeasureError, match=":4:"):
        model_fit.wanted_gain(os.path.join(CASES, "garbled_line.dat"))


def test_gain_alone_is_the_ac_point():
    freq = np.linspace(0.1e9, 10e9, 991)
    gain = 2.0 * np.exp(-2j * np.pi * freq * 80e-12)
    index = int(np.argmin(np.abs(freq - 1.80e9)))
    gain[index] = cmath.rect(4.0, math.radians(-50.0))
    alone = model_fit.sweep_point(freq, gain, model_fit.F_WANTED)
    assert abs(alone) == pytest.approx(4.0, rel=1e-12)
    assert math.degrees(cmath.phase(alone)) == pytest.approx(-50.0, abs=1e-9)
    with pytest.raises(MeasureError, match="not a point of the AC sweep"):
        model_fit.sweep_point(freq, gain, 1.805e9)


def write_desense(folder, mode, blocker_hz, gain):
    """A desense record whose wanted tone has the complex gain given."""
    t, x = wanted_and_blocker(blocker_hz)
    wanted = emf_for_dbm(-70.0) * abs(gain) * np.sin(
        2 * np.pi * 1.80e9 * t + cmath.phase(gain))
    blocker = x - emf_for_dbm(-70.0) * np.sin(2 * np.pi * 1.80e9 * t)
    return write_tran(os.path.join(str(folder),
                                   model_fit.desense_name(mode, blocker_hz)),
                      t, {"vout": wanted + 0.5 * blocker, "vemf": x})


@pytest.mark.parametrize("gains", [(3.0, 1.5), (1.5, 3.0)])
def test_gain_ratios_take_the_gain_alone_given(tmp_path, gains):
    for blocker_hz, size in zip(model_fit.BLOCKERS_HZ, gains):
        write_desense(tmp_path, "on", blocker_hz,
                      cmath.rect(size, math.radians(30.0)))
    alone = cmath.rect(6.0, math.radians(-10.0))
    ratios = model_bench.gain_ratios(str(tmp_path), "on", alone)
    for ratio, size in zip(ratios, gains):
        assert abs(ratio) == pytest.approx(size / 6.0, rel=1e-3)
        assert math.degrees(cmath.phase(ratio)) == pytest.approx(40.0,
                                                                 abs=0.1)
    # Without the gain alone, the record of the wanted tone alone is needed.
    with pytest.raises(MeasureError, match="missing record"):
        model_bench.gain_ratios(str(tmp_path), "on")


def test_gain_ratios_of_a_missing_or_garbled_record_fail(tmp_path):
    write_desense(tmp_path, "on", model_fit.BLOCKERS_HZ[0], 3.0)
    with pytest.raises(MeasureError, match="missing record"):
        model_bench.gain_ratios(str(tmp_path), "on", 6.0)
    shutil.copy(os.path.join(CASES, "garbled_line.dat"),
                tmp_path / model_fit.desense_name("on",
                                                  model_fit.BLOCKERS_HZ[1]))
    with pytest.raises(MeasureError, match=":4:"):
        model_bench.gain_ratios(str(tmp_path), "on", 6.0)


@pytest.mark.parametrize("on, off", [(-2.0, -5.5), (-5.5, -2.0)])
def test_model_lift_is_on_less_off(on, off):
    figures = model_bench.iip3_figures({"on": on, "off": off},
                                       {"on": on - 0.5, "off": off + 1.0})
    assert figures["model_iip3_lift_db"] == pytest.approx(on - off, abs=1e-12)
    assert figures["iip3_error_db"] == pytest.approx(0.5, abs=1e-12)
    assert figures["model_iip3_dbm"] == on
    assert figures["model_iip3_off_dbm"] == off


def test_desense_names():
    assert model_fit.desense_name("on") == "desense_on_none.dat"
    assert model_fit.desense_name("off", 2.4e9) == \
        "desense_off_2400mhz_m10.dat"
    with pytest.raises(MeasureError):
        model_fit.desense_name("on", 2.4e9, level=10)


def test_icarus_blocker_terms_follow_their_equations(tmp_path):
    terms, gain, a3, a5 = known_model()
    fit = model_fit.DistortionFit(a3, a5, 0j, [], 0.0)
    plain = model_bench.model_terms(gain, {"on": fit, "off": fit},
                                    {"on": 3.0, "off": 3.0},
                                    model_fit.F_ENVELOPE_HZ,
                                    {"on": (0j, 0j), "off": (0j, 0j)})
    units = {"B3I": (1.0, 0j), "B3Q": (1.0j, 0j), "C3I": (0j, 1.0),
             "C3Q": (0j, 1.0j)}
    for unit, (b3, c3) in units.items():
        run_dir = model_bench.run_model_desense(str(tmp_path), plain, "tt",
                                                unit)
        for blocker_hz in model_fit.BLOCKERS_HZ:
            t, x = wanted_and_blocker(blocker_hz)
            expected = {}
            for scale in (0.0, 1.0):
                path = write_tran(str(tmp_path / f"numpy_{scale:g}.dat"), t,
                                  {"vout": model_output(x, terms,
                                                        b3=scale * b3,
                                                        c3=scale * c3),
                                   "vemf": x})
                expected[scale] = model_fit.wanted_gain(path)
            icarus = model_fit.wanted_gain(os.path.join(
                run_dir, model_fit.desense_name("on", blocker_hz)))
            assert close(icarus, expected[1.0], db=0.001, degrees=0.01)
            # The term moves the wanted tone.
            assert abs(expected[1.0] - expected[0.0]) > \
                1e-3 * abs(expected[0.0])
