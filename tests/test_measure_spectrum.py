# ----------------------------------------------------------------------------
# test_measure_spectrum.py    Record reading, resampling and coherent lines
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import CASES, ngspice_grid  # noqa: E402

from measure import MeasureError, format_figure  # noqa: E402
from measure.spectrum import (amplitude, available_power_dbm,  # noqa: E402
                              check_coherent, line_spectrum, phasor,
                              read_ac, read_tran, read_wrdata, token_level,
                              level_token, uniform_window)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_reads_ngspice_transient_record():
    rec = read_tran(os.path.join(CASES, "ngspice_tran.dat"),
                    ("vout", "vemf", "vlin"))
    assert rec.scale_name == "time"
    assert rec.scale[2] == 2e-14
    assert rec.vector("vemf")[2] == 4.15869028e-06
    assert not np.iscomplexobj(rec.vector("vout"))


def test_reads_ngspice_ac_record_complex_and_real():
    rec = read_ac(os.path.join(CASES, "ngspice_ac.dat"), ("v1", "v2"))
    assert list(rec.vectors) == ["v1", "v2", "vm(p2)"]
    assert rec.vector("v1")[0] == complex(4.11489273e+01, -1.06460256e+00)
    assert rec.vector("v2")[2] == complex(3.82290081e+00, -9.89058586e+00)
    assert not np.iscomplexobj(rec.vector("vm(p2)"))
    assert abs(abs(rec.vector("v2")[1]) - rec.vector("vm(p2)")[1]) < 1e-6


def test_real_vector_is_refused_where_complex_is_needed():
    with pytest.raises(MeasureError, match="real"):
        read_ac(os.path.join(CASES, "ngspice_ac.dat"), ("v1", "vm(p2)"))


def test_garbled_case_file_fails_naming_the_line():
    with pytest.raises(MeasureError,
                       match=r"garbled_tran\.dat:6: non-numeric"):
        read_wrdata(os.path.join(CASES, "garbled_tran.dat"))


BAD_RECORDS = {
    "short_row": " time vout\n 0.0 1.0\n 1e-12\n",
    "extra_field": " time vout\n 0.0 1.0\n 1e-12 2.0 3.0\n",
    "nan": " time vout\n 0.0 1.0\n 1e-12 nan\n",
    "inf": " time vout\n 0.0 1.0\n 1e-12 inf\n",
    "underscore": " time vout\n 0.0 1.0\n 1e-12 1_0\n",
    "comma": " time vout\n 0.0 1.0\n 1e-12 1,0\n",
    "no_header": " 0.0 1.0\n 1e-12 2.0\n",
    "one_row": " time vout\n 0.0 1.0\n",
    "empty": "",
    "time_goes_back": " time vout\n 0.0 1.0\n 2e-12 2.0\n 1e-12 2.0\n",
    "not_singlescale": " time vout time vemf\n 0 1 0 1\n 1e-12 1 1e-12 1\n",
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_bad_records_fail(tmp_path, case):
    path = tmp_path / "bad.dat"
    path.write_text(BAD_RECORDS[case])
    with pytest.raises(MeasureError):
        read_wrdata(str(path))


def test_missing_file_and_missing_vector_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing record"):
        read_wrdata(str(tmp_path / "nope.dat"))
    with pytest.raises(MeasureError, match="no vector 'vdd'"):
        read_tran(os.path.join(CASES, "ngspice_tran.dat"), ("vout", "vdd"))


def test_ac_record_is_not_a_transient():
    with pytest.raises(MeasureError, match="not 'time'"):
        read_tran(os.path.join(CASES, "ngspice_ac.dat"), ("v1",))


# ----------------------------------------------------------------------------
# Resampling and lines
# ----------------------------------------------------------------------------

def test_phasor_on_nonuniform_grid_is_exact():
    t = ngspice_grid(12e-9, seed=3)
    y = (0.7 * np.cos(2 * np.pi * 1.8e9 * t + 0.4)
         + 0.01 * np.sin(2 * np.pi * 5.4e9 * t) + 0.2)
    window = 10e-9
    _, (yu,) = uniform_window(t, [y], window)
    # Phase referred to the window start, t = 2 ns
    expected = 0.7 * np.exp(1j * (2 * np.pi * 1.8e9 * 2e-9 + 0.4))
    assert abs(phasor(yu, 1.8e9, window) - expected) < 1e-7
    assert abs(amplitude(yu, 5.4e9, window) - 0.01) < 1e-8
    assert abs(phasor(yu, 0, window) - 0.2) < 1e-8
    assert amplitude(yu, 3.6e9, window) < 1e-8


def test_window_is_the_last_part_of_the_record():
    t = ngspice_grid(12e-9, seed=4)
    y = np.where(t < 2e-9, 1.0, 0.0) * np.cos(2 * np.pi * 1e9 * t)
    _, (yu,) = uniform_window(t, [y], 9e-9)
    assert amplitude(yu, 1e9, 9e-9) < 1e-9


def test_record_shorter_than_window_fails():
    t = ngspice_grid(8e-9)
    with pytest.raises(MeasureError, match="shorter than the window"):
        uniform_window(t, [np.sin(t)], 10e-9)


def test_incoherent_window_fails():
    check_coherent([1.8e9, 1.9e9, 1.7e9, 2.0e9], 10e-9)
    with pytest.raises(MeasureError, match="not coherent"):
        check_coherent([1.85e9], 10e-9)


def test_line_spectrum_amplitudes():
    n, window = 1000, 10e-9
    tu = np.arange(n) * window / n
    y = (0.3 + 2.0 * np.cos(2 * np.pi * 1e9 * tu)
         + 0.05 * np.sin(2 * np.pi * 7e9 * tu))
    freqs, amps = line_spectrum(y, window)
    assert freqs[10] == pytest.approx(1e9)
    assert amps[0] == pytest.approx(0.3)
    assert amps[10] == pytest.approx(2.0)
    assert amps[70] == pytest.approx(0.05)
    others = np.delete(amps, [0, 10, 70])
    assert others.max() < 1e-12


def test_available_power_convention():
    # 1 V peak EMF from 100 ohm: 1/(8*100) W = 1.25 mW = 0.969 dBm
    assert available_power_dbm(1.0) == pytest.approx(10 * math.log10(1.25))
    assert available_power_dbm(math.sqrt(0.8)) == pytest.approx(0.0)


def test_level_tokens_and_figure_format():
    assert level_token(-40) == "m40" and level_token(5) == "p5"
    assert token_level("m46") == -46.0 and token_level("p5") == 5.0
    for bad in ("x40", "m4.5", "m", "m-4"):
        with pytest.raises(MeasureError):
            token_level(bad)
    with pytest.raises(MeasureError):
        level_token(-42.5)
    assert format_figure(-5.23) == "-5.23"
    assert format_figure(1.0) == "1.0"
    assert float(format_figure(0.000123456789)) == pytest.approx(0.000123457)
