# ----------------------------------------------------------------------------
# test_measure_p1db.py    1 dB compression script against known curves
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import (figures, ngspice_grid, run_main,  # noqa: E402
                                run_module, token, write_tran)

from measure import MeasureError, p1db  # noqa: E402
from measure.p1db import gain_point, p1db_from_sweep  # noqa: E402

TONE, WINDOW = 1.8e9, 10e-9


def emf_peak(p_dbm):
    """EMF peak of available power p_dbm from 100 ohm: P = A^2 / (8 * 100)."""
    return math.sqrt(1e-3 * 10 ** (p_dbm / 10) * 800.0)


def dbm_of_peak(a):
    return 10 * math.log10(a ** 2 / 800.0 / 1e-3)


def cubic(a1, a3):
    return lambda x: a1 * x + a3 * x ** 3


def record(level, dut, seed=1, t_stop=11e-9):
    t = ngspice_grid(t_stop, seed=seed)
    x = emf_peak(level) * np.cos(2 * np.pi * TONE * t + 0.3)
    return t, dut(x), x


def write_p1db(folder, level, dut, drop=None, t_stop=11e-9):
    t, y, x = record(level, dut, seed=int(abs(level) * 10) + 3, t_stop=t_stop)
    vecs = {"vout": y, "vemf": x}
    if drop:
        del vecs[drop]
    path = os.path.join(folder, f"p1db_{token(level)}.dat")
    return write_tran(path, t, vecs)


# Pure cubic, IIP3 = -5 dBm:
# P1dB = IIP3 + 10 log10(1 - 10^(-1/20)) = IIP3 - 9.64
A1 = 10.0
A3 = -4.0 / 3.0 * A1 / emf_peak(-5.0) ** 2
P1DB_CUBIC = -5.0 + 10 * math.log10(1 - 10 ** (-1 / 20))
CLI_LEVELS = (-40, -20, -16, -15, -14, -13)


def test_cubic_p1db_is_iip3_less_9p64():
    assert P1DB_CUBIC == pytest.approx(-14.636, abs=1e-3)
    a_1db = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(A1 / A3))
    assert dbm_of_peak(a_1db) == pytest.approx(P1DB_CUBIC, abs=1e-9)


def test_cli_cubic_p1db_within_0p1_db(tmp_path):
    for level in CLI_LEVELS:
        write_p1db(tmp_path, level, cubic(A1, A3))
    run = run_module("p1db", ["--dir", str(tmp_path), "--tone", "1.8e9",
                              "--window", "10e-9"])
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert list(fig) == ["p1db_dbm", "gain_small_signal_db"]
    assert fig["p1db_dbm"] == pytest.approx(P1DB_CUBIC, abs=0.1)
    assert fig["gain_small_signal_db"] == pytest.approx(20.0, abs=0.01)


def test_tanh_p1db_against_describing_function():
    a1, v0 = 4.0, 0.2
    dut = lambda x: a1 * v0 * np.tanh(x / v0)   # noqa: E731
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def gain_db(level):  # fundamental of tanh(A cos) by exact periodic sum
        a = emf_peak(level)
        b1 = 2 * np.mean(dut(a * np.cos(theta)) * np.cos(theta))
        return 20 * math.log10(b1 / a)

    levels = np.arange(-40.0, -5.0, 1.0)
    g0 = gain_db(levels[0])
    expected = brentq(lambda p: gain_db(p) - (g0 - 1), -40, -5)
    pins, gains = [], []
    for i, level in enumerate(levels):
        t, y, x = record(level, dut, seed=i)
        pin, gain = gain_point(t, y, x, TONE, WINDOW)
        assert pin == pytest.approx(level, abs=1e-6)
        assert gain == pytest.approx(gain_db(level), abs=1e-6)
        pins.append(pin)
        gains.append(gain)
    got, g_small = p1db_from_sweep(pins, gains)
    assert g_small == pytest.approx(20 * math.log10(a1), abs=0.01)
    assert got == pytest.approx(expected, abs=0.1)


def test_sweep_interpolation_and_first_crossing():
    pins = [-30.0, -20.0, -10.0, 0.0]
    assert p1db_from_sweep(pins, [20, 19.9, 19.5, 18.5]) == (-5.0, 20)
    # gain expansion first: the crossing is still where it first falls 1 dB
    p, _ = p1db_from_sweep(pins, [20, 20.5, 19.2, 18.9])
    assert p == pytest.approx(-10 + 10 * 0.2 / 0.3)
    p, _ = p1db_from_sweep(pins, [20, 18.8, 19.5, 18.5])
    assert p == pytest.approx(-30 + 10 / 1.2)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def _fails(capsys, argv, match):
    status, out, err = run_main(p1db.main, argv, capsys)
    assert status != 0
    assert out == ""
    assert match in err, err


def test_never_compressing_sweep_fails_naming_highest_level(tmp_path, capsys):
    for level in (-40, -30, -22):
        write_p1db(tmp_path, level, cubic(A1, A3))
    _fails(capsys, ["--dir", str(tmp_path)], "m22")
    with pytest.raises(MeasureError, match="never compresses"):
        p1db_from_sweep([-30, -20], [20.0, 19.5])


def test_missing_file_missing_vector_garbled_short(tmp_path, capsys):
    for level in (-40, -30):
        write_p1db(tmp_path, level, cubic(A1, A3))
    _fails(capsys, ["--dir", str(tmp_path), "--levels=-40,-30,-20"],
           "p1db_m20.dat")
    _fails(capsys, ["--dir", str(tmp_path / "none")], "does not exist")
    write_p1db(tmp_path, -20, cubic(A1, A3), drop="vemf")
    _fails(capsys, ["--dir", str(tmp_path)], "no vector 'vemf'")
    path = write_p1db(tmp_path, -20, cubic(A1, A3))
    lines = open(path).read().splitlines()
    lines[100] = lines[100].replace("e", "E+", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    _fails(capsys, ["--dir", str(tmp_path)], ":101: non-numeric")
    write_p1db(tmp_path, -20, cubic(A1, A3), t_stop=9.9e-9)
    _fails(capsys, ["--dir", str(tmp_path)], "shorter than the window")
