# ----------------------------------------------------------------------------
# test_measure_model_terms.py    Committed-terms and static-pin figures
# ----------------------------------------------------------------------------

import cmath
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import write_tran  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure import model_bench, model_fit  # noqa: E402
from measure.spectrum import emf_for_dbm  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
RECORD_TERMS = os.path.join(CASES, "records", "terms.svh")
STEP = 1e-12
STEPS = 30000


# ----------------------------------------------------------------------------
# Terms files
# ----------------------------------------------------------------------------

def test_terms_file_is_read():
    terms = model_bench.read_terms(RECORD_TERMS)
    assert terms["GAIN_ON"] == 4.0
    assert terms["A3I_ON"] == -20.0
    assert terms["A3Q_OFF"] == 5.0
    assert terms["F_HIGHPASS_HZ"] == pytest.approx(0.15e9)


def test_generated_terms_file_is_read(tmp_path):
    written = {"GAIN_ON": 4.4025, "A3I_ON": -9.7358, "GAIN_OFF": 4.3069,
               "F_POLE_HZ": 3.025e9}
    path = tmp_path / "tt.svh"
    path.write_text(model_bench.terms_text(written, "tt"))
    assert model_bench.read_terms(str(path)) == pytest.approx(written)


@pytest.mark.parametrize("text, message", [
    ("`define LNA_TERMS \\\n  .GAIN_ON (4.0), \\\n  .A3I_ON 5.0\n",
     ":3: unreadable term"),
    ("`define LNA_TERMS \\\n  .GAIN_ON (4.O), \\\n", ":2: unreadable value"),
    ("`define OTHER_TERMS \\\n  .GAIN_ON (4.0)\n", "no single"),
    ("`define LNA_TERMS\n\n", "holds no term"),
])
def test_garbled_terms_file_fails(tmp_path, text, message):
    path = tmp_path / "terms.svh"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model_bench.read_terms(str(path))


def test_missing_terms_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing terms file"):
        model_bench.read_terms(str(tmp_path / "tt.svh"))
    with pytest.raises(MeasureError, match="make model-terms"):
        model_bench.committed_terms("tt", str(tmp_path))


def test_every_committed_corner_is_readable():
    folder = model_bench.TERMS_DIR
    for name in sorted(os.listdir(folder)):
        terms = model_bench.read_terms(os.path.join(folder, name))
        assert terms["GAIN_ON"] > 0 and terms["GAIN_OFF"] > 0, name


# ----------------------------------------------------------------------------
# Gain that a terms file sets
# ----------------------------------------------------------------------------

def test_terms_gain_is_a1_through_the_poles():
    terms = {"GAIN_ON": 4.0, "GAIN_OFF": 2.0, "F_HIGHPASS_HZ": 0.2e9,
             "F_POLE_HZ": 3.0e9, "Q_POLE": 0.8}
    poles = model_fit.Poles(0.2e9, 3.0e9, 0.8)
    shape = complex(model_fit.linear_response(1.8e9, poles))
    assert model_bench.terms_gain(terms, "on") == pytest.approx(4.0 * shape)
    on = model_fit.db20(model_bench.terms_gain(terms, "on"))
    off = model_fit.db20(model_bench.terms_gain(terms, "off"))
    assert on - off == pytest.approx(20 * math.log10(2.0), abs=1e-9)


def test_terms_gain_without_its_terms_fails():
    with pytest.raises(MeasureError, match="GAIN_OFF"):
        model_bench.terms_gain({"GAIN_ON": 4.0, "F_HIGHPASS_HZ": 0.2e9,
                                "F_POLE_HZ": 3.0e9, "Q_POLE": 0.8}, "off")


# ----------------------------------------------------------------------------
# Static-pin record
# ----------------------------------------------------------------------------

GAIN_ON = cmath.rect(3.0, math.radians(-40.0))
GAIN_OFF = cmath.rect(1.5, math.radians(20.0))


def pins_record(path, on=GAIN_ON, off=GAIN_OFF, f=1.8e9):
    """A tone of -40 dBm and each output at a known complex gain."""
    t = np.arange(STEPS + 1) * STEP
    amplitude = emf_for_dbm(-40.0)
    emf = amplitude * np.sin(2 * np.pi * f * t)

    def output(gain):
        return abs(gain) * amplitude * np.sin(2 * np.pi * f * t
                                              + cmath.phase(gain))
    return write_tran(str(path), t, {"vout_on": output(on),
                                     "vout_off": output(off), "vemf": emf})


def test_known_gains_recovered(tmp_path):
    gains = model_bench.pins_gains(pins_record(tmp_path / "pins.dat"))
    assert gains["on"] == pytest.approx(GAIN_ON, rel=1e-6)
    assert gains["off"] == pytest.approx(GAIN_OFF, rel=1e-6)


@pytest.mark.parametrize("path, message", [
    ("missing.dat", "missing record"),
    (os.path.join(CASES, "model", "garbled_line.dat"), ":4:"),
    (os.path.join(CASES, "model", "missing_vector.dat"), "vout_on"),
])
def test_missing_or_garbled_pins_record_fails(tmp_path, path, message):
    with pytest.raises(MeasureError, match=message):
        model_bench.pins_gains(str(tmp_path / path))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("on_error, off_error", [(0.5, 0.2), (0.2, 0.5)])
def test_pins_error_is_the_worse_mode(on_error, off_error):
    expected = {"on": 4.0 + 0j, "off": 2.0 + 0j}
    measured = {"on": 4.0 * 10 ** (-on_error / 20),
                "off": 2.0 * 10 ** (off_error / 20)}
    figures = model_bench.pins_figures(measured, expected)
    assert figures["pins_gain_error_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures["pins_gain_on_db"] == pytest.approx(
        20 * math.log10(4.0) - on_error, abs=1e-9)
    assert figures["pins_gain_off_db"] == pytest.approx(
        20 * math.log10(2.0) + off_error, abs=1e-9)


def test_silent_output_is_a_large_error():
    figures = model_bench.pins_figures({"on": 0j, "off": 2.0 + 0j},
                                       {"on": 4.0 + 0j, "off": 2.0 + 0j})
    assert figures["pins_gain_on_db"] == model_bench.GAIN_FLOOR_DB
    assert figures["pins_gain_error_db"] > 300


@pytest.mark.parametrize("on, off", [(-2.0, -7.5), (-7.5, -2.0)])
def test_terms_error_is_the_worse_mode(on, off):
    figures = model_bench.terms_figures({"on": on, "off": off},
                                        {"on": on + 0.4, "off": off - 2.5})
    assert figures["terms_iip3_error_on_db"] == pytest.approx(0.4)
    assert figures["terms_iip3_error_off_db"] == pytest.approx(2.5)
    assert figures["terms_iip3_error_db"] == pytest.approx(2.5)
    assert figures["terms_iip3_on_dbm"] == on
    assert figures["terms_iip3_off_dbm"] == off


# ----------------------------------------------------------------------------
# The model in Icarus, pins tied where declared
# ----------------------------------------------------------------------------

def test_icarus_model_with_tied_pins_gives_its_gain(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), \
        "Icarus Verilog (iverilog, vvp) must be installed"
    terms = {"GAIN_ON": 4.4, "GAIN_OFF": 2.2, "A3I_ON": -10.0,
             "A3I_OFF": -17.0, "NF_ON_DB": 3.8, "NF_OFF_DB": 3.8,
             "F_HIGHPASS_HZ": 0.19e9, "F_POLE_HZ": 3.0e9, "Q_POLE": 0.78}
    path = tmp_path / "tt.svh"
    path.write_text(model_bench.terms_text(terms, "tt"))
    gains = model_bench.pins_gains(model_bench.run_pins(str(tmp_path),
                                                        str(path)))
    expected = {mode: model_bench.terms_gain(terms, mode)
                for mode in ("on", "off")}
    figures = model_bench.pins_figures(gains, expected)
    assert figures["pins_gain_error_db"] < 0.01
    assert figures["pins_gain_on_db"] - figures["pins_gain_off_db"] == \
        pytest.approx(20 * math.log10(2.0), abs=0.01)
