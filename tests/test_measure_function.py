# ----------------------------------------------------------------------------
# test_measure_function.py    Function script: gain, power, injected spurs
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import (figures, ngspice_grid, run_main,  # noqa: E402
                                run_module, write_tran)

from measure import function  # noqa: E402
from measure.function import function_figures  # noqa: E402

F = 1.8e9
GAIN_DB = 17.5
EMF = math.sqrt(1e-3 * 10 ** (-30 / 10) * 800.0)      # -30 dBm tone
OUT = EMF * 10 ** (GAIN_DB / 20)


def dbc(x):
    return OUT * 10 ** (x / 20)


def func_record(t, spurs=True):
    """A settled amplifier: gain 17.5 dB, harmonics at -35 and -40 dBc,
    spurs at 2.5 GHz (-60 dBc), 50 MHz (-70 dBc) and 25 GHz (-30 dBc, above
    the default --fmax), an enable transient that dies before the window,
    and supply ripple at the tone correlated between vdd and idd."""
    w = 2 * np.pi
    vemf = EMF * np.cos(w * F * t + 0.2)
    vout = (10 ** (GAIN_DB / 20) * vemf + 0.05
            + dbc(-40) * np.cos(w * 2 * F * t + 1.0)
            + dbc(-35) * np.sin(w * 3 * F * t)
            + 0.5 * np.exp(-t / 0.08e-9))
    if spurs:
        vout = (vout + dbc(-60) * np.cos(w * 2.5e9 * t + 0.3)
                + dbc(-70) * np.cos(w * 50e6 * t)
                + dbc(-30) * np.cos(w * 25e9 * t))
    idd = 0.012 + 0.002 * np.cos(w * F * t) + 0.05 * (t < 1e-9)
    vdd = 1.8 - 0.01 * np.cos(w * F * t)
    return {"vout": vout, "vemf": vemf, "idd": idd, "vdd": vdd}


def write_func(folder, t_stop=22e-9, drop=None, **changes):
    t = ngspice_grid(t_stop, seed=21)
    vecs = func_record(t)
    vecs.update(changes)
    if drop:
        del vecs[drop]
    return write_tran(os.path.join(folder, "func.dat"), t, vecs)


def test_cli_known_gain_power_spur(tmp_path):
    write_func(tmp_path)
    run = run_module("function", ["--dir", str(tmp_path), "--tone", "1.8e9",
                                  "--window", "20e-9", "--fmax", "20e9"])
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert list(fig) == ["gain_db", "power_mw", "spur_dbc"]
    assert fig["gain_db"] == pytest.approx(GAIN_DB, abs=1e-3)
    # mean(vdd) * mean(idd), not mean(vdd * idd) (21.59 mW)
    assert fig["power_mw"] == pytest.approx(21.6, abs=1e-3)
    assert fig["spur_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_spur_search_range_and_exclusions(tmp_path):
    write_func(tmp_path)
    # Up to 30 GHz the 25 GHz spur is the largest
    assert function_figures(str(tmp_path), F, 20e-9, 30e9)["spur_dbc"] == \
        pytest.approx(-30.0, abs=0.01)
    # Below 2.5 GHz only the 50 MHz spur is left
    assert function_figures(str(tmp_path), F, 20e-9, 2.4e9)["spur_dbc"] == \
        pytest.approx(-70.0, abs=0.01)
    # With no spur at all the figure is the method's floor, far below
    t = ngspice_grid(22e-9, seed=21)
    write_tran(os.path.join(tmp_path, "func.dat"), t,
               func_record(t, spurs=False))
    assert function_figures(str(tmp_path), F, 20e-9, 20e9)["spur_dbc"] < -120


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def _fails(capsys, argv, match):
    status, out, err = run_main(function.main, argv, capsys)
    assert status != 0
    assert out == ""
    assert match in err, err


def test_failures(tmp_path, capsys):
    argv = ["--dir", str(tmp_path)]
    _fails(capsys, argv, "missing record")
    write_func(tmp_path, drop="idd")
    _fails(capsys, argv, "no vector 'idd'")
    t = ngspice_grid(22e-9, seed=21)
    write_func(tmp_path, idd=-0.012 + 0 * t)
    _fails(capsys, argv, "idd")
    write_func(tmp_path, t_stop=19e-9)
    _fails(capsys, argv, "shorter than the window")
    path = write_func(tmp_path)
    lines = open(path).read().splitlines()
    lines[7] = lines[7] + " 1.0"
    open(path, "w").write("\n".join(lines) + "\n")
    _fails(capsys, argv, ":8: 6 fields, header has 5")
    write_func(tmp_path)
    _fails(capsys, argv + ["--window", "20.1e-9"], "not coherent")
