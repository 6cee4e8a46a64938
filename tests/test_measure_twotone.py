# ----------------------------------------------------------------------------
# test_measure_twotone.py    Two-tone IIP3 script against known cubics
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import (figures, ngspice_grid, run_main,  # noqa: E402
                                run_module, token, write_tran)

from measure import MeasureError  # noqa: E402
from measure import twotone  # noqa: E402
from measure.twotone import analyse_twotone, twotone_figures  # noqa: E402

F1, F2, WINDOW = 1.80e9, 1.90e9, 10e-9
PHASE2 = 0.7                      # tone 2 starts at an arbitrary phase


def emf_peak(p_dbm):
    """EMF peak of available power p_dbm from 100 ohm: P = A^2 / (8 * 100)."""
    return math.sqrt(p_dbm_to_w(p_dbm) * 800.0)


def p_dbm_to_w(p_dbm):
    return 1e-3 * 10 ** (p_dbm / 10)


def iip3_of_cubic(a1, a3):
    """IIP3 (dBm): EMF amplitude at the intercept is sqrt(4/3 |a1/a3|)."""
    a_ip = math.sqrt(4.0 / 3.0 * abs(a1 / a3))
    return 10 * math.log10(a_ip ** 2 / 800.0 / 1e-3)


def a3_for_iip3(a1, iip3_dbm, sign=-1.0):
    return sign * 4.0 / 3.0 * a1 / emf_peak(iip3_dbm) ** 2


def tones(level, t):
    a = emf_peak(level)
    return a * (np.sin(2 * np.pi * F1 * t)
                + np.sin(2 * np.pi * F2 * t + PHASE2))


def write_twotone(folder, mode, level, a1=10.0, a3=-50.0, lin=None,
                  t_stop=12e-9, seed=None, drop=None, emf_gain2=1.0):
    """A two-tone record through y = a1 x + a3 x^3 on an ngspice-like grid.

    lin: the linear stand-in as a function of x (default a1 x).
    drop: a vector name to leave out.  emf_gain2: scale of the f2 EMF tone.
    """
    if seed is None:
        seed = int(-level) + 7
    t = ngspice_grid(t_stop, seed=seed)
    a = emf_peak(level)
    x = a * (np.sin(2 * np.pi * F1 * t)
             + emf_gain2 * np.sin(2 * np.pi * F2 * t + PHASE2))
    vecs = {"vout": a1 * x + a3 * x ** 3, "vemf": x,
            "vlin": lin(x) if lin else a1 * x}
    if drop:
        del vecs[drop]
    path = os.path.join(folder, f"twotone_{mode}_{token(level)}.dat")
    return write_tran(path, t, vecs)


# ----------------------------------------------------------------------------
# Known cubic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a1,a3", [(10.0, -50.0), (3.0, 0.9), (20.0, -2000.0)])
def test_cubic_iip3_within_0p1_db_on_nonuniform_grid(a1, a3):
    t = ngspice_grid(12e-9, seed=11)
    level = iip3_of_cubic(a1, a3) - 35.0
    x = tones(level, t)
    res = analyse_twotone(t, a1 * x + a3 * x ** 3, x, a1 * x, F1, F2, WINDOW)
    assert res["pin_dbm"] == pytest.approx(level, abs=0.01)
    assert res["iip3_dbm"] == pytest.approx(iip3_of_cubic(a1, a3), abs=0.1)
    # IM3 of a pure cubic at 35 dB below IIP3 is 70 dBc
    assert res["im3_dbc"] == pytest.approx(-70.0, abs=0.1)


def test_cli_cubic_iip3_slope_and_levels(tmp_path):
    a1, a3 = 10.0, -50.0                      # IIP3 = -4.77 dBm
    for level in (-40, -30):
        write_twotone(tmp_path, "on", level, a1, a3)
    run = run_module("twotone", ["--dir", str(tmp_path), "--f1", "1.80e9",
                                 "--f2", "1.90e9", "--window", "10e-9",
                                 "--levels=-40,-30", "--modes", "on"])
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert list(fig) == ["iip3_dbm", "iip3_m40_dbm", "iip3_m30_dbm",
                         "im3_slope", "im3_floor_margin_db"]
    expected = iip3_of_cubic(a1, a3)
    assert fig["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert fig["iip3_m40_dbm"] == pytest.approx(expected, abs=0.02)
    # At -30 dBm the fundamental is compressed a little: lower IIP3
    assert fig["iip3_dbm"] == fig["iip3_m30_dbm"] < fig["iip3_m40_dbm"]
    assert fig["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert fig["im3_floor_margin_db"] > 60.0


# ----------------------------------------------------------------------------
# The method's IM3 floor
# ----------------------------------------------------------------------------

def test_linear_stand_in_floor_is_far_below_realistic_im3():
    t = ngspice_grid(12e-9, seed=5)
    x = tones(-40.0, t)
    a1, a3 = 10.0, a3_for_iip3(10.0, -5.0)     # realistic: IIP3 -5 dBm
    res = analyse_twotone(t, a1 * x + a3 * x ** 3, x, a1 * x, F1, F2, WINDOW)
    assert res["im3_dbc"] == pytest.approx(-70.0, abs=0.1)
    # The numerical floor of the method (non-uniform grid, 9-digit records
    # aside): far below -120 dBc, so at least 50 dB under the realistic IM3
    assert res["lin_im3_dbc"] < -120.0
    assert res["im3_dbc"] - res["lin_im3_dbc"] > 50.0


def test_floor_margin_measures_the_stand_in(tmp_path):
    # The DUT (IIP3 -5 dBm) is at -70 dBc at -40 dBm and -50 dBc at -30 dBm.
    # Stand-ins with their own IM3 at -90 dBc at both levels (IIP3 +5 dBm
    # at -40, +15 dBm at -30) leave margins of 20 and 40 dB: the least, 20.
    a1 = 10.0
    a3 = a3_for_iip3(a1, -5.0)
    for level, lin_iip3 in ((-40, 5.0), (-30, 15.0)):
        a3_lin = a3_for_iip3(a1, lin_iip3)
        write_twotone(tmp_path, "on", level, a1, a3,
                      lin=lambda x, c=a3_lin: a1 * x + c * x ** 3)
    fig = twotone_figures(str(tmp_path), ["on"], [-40, -30], F1, F2, WINDOW)
    assert fig["im3_floor_margin_db"] == pytest.approx(20.0, abs=0.1)


# ----------------------------------------------------------------------------
# Side of the IM3 product and worst-picking
# ----------------------------------------------------------------------------

def test_larger_product_and_same_side_fundamental():
    t = ngspice_grid(12e-9, seed=9)
    x = tones(-40.0, t)
    w = 2 * np.pi
    # Output lines: f1 at 1.0, f2 at 10^(-2/20) (2 dB lower), IM3 at
    # 2f1-f2 of 1e-4 and at 2f2-f1 of 3e-4 (the larger, on the f2 side).
    b2 = 10 ** (-2 / 20)
    vout = (np.cos(w * F1 * t) + b2 * np.cos(w * F2 * t)
            + 1e-4 * np.cos(w * (2 * F1 - F2) * t)
            + 3e-4 * np.cos(w * (2 * F2 - F1) * t + 1.0))
    res = analyse_twotone(t, vout, x, 10 * x, F1, F2, WINDOW)
    expected = -40.0 + (20 * math.log10(b2) - 20 * math.log10(3e-4)) / 2
    assert res["side"] == "hi"
    assert res["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert res["im3_dbc"] == pytest.approx(20 * math.log10(3e-4 / b2),
                                           abs=0.01)


@pytest.mark.parametrize("iip3_m40,iip3_m30", [(-8.0, -3.0), (-2.0, -6.0)])
def test_iip3_is_the_lower_over_levels(tmp_path, iip3_m40, iip3_m30):
    a1 = 10.0
    write_twotone(tmp_path, "on", -40, a1, a3_for_iip3(a1, iip3_m40))
    write_twotone(tmp_path, "on", -30, a1, a3_for_iip3(a1, iip3_m30))
    fig = twotone_figures(str(tmp_path), ["on"], [-40, -30], F1, F2, WINDOW)
    assert fig["iip3_m40_dbm"] == pytest.approx(iip3_m40, abs=0.1)
    assert fig["iip3_m30_dbm"] == pytest.approx(iip3_m30, abs=0.1)
    assert fig["iip3_dbm"] == min(fig["iip3_m40_dbm"], fig["iip3_m30_dbm"])
    assert fig["iip3_dbm"] == pytest.approx(min(iip3_m40, iip3_m30), abs=0.1)


def test_cli_pdlift_on_off(tmp_path, capsys):
    a1 = 10.0
    for level in (-46, -40):
        write_twotone(tmp_path, "on", level, a1, a3_for_iip3(a1, 2.0))
        write_twotone(tmp_path, "off", level, a1, a3_for_iip3(a1, -6.0, +1.0))
    status, out, err = run_main(twotone.main, ["--dir", str(tmp_path),
                                               "--levels=-46,-40",
                                               "--modes", "on,off"], capsys)
    assert status == 0, err
    fig = figures(out)
    assert fig["iip3_on_dbm"] == pytest.approx(2.0, abs=0.1)
    assert fig["iip3_off_dbm"] == pytest.approx(-6.0, abs=0.1)
    assert fig["iip3_lift_db"] == pytest.approx(
        fig["iip3_on_dbm"] - fig["iip3_off_dbm"], abs=1e-4)
    assert fig["iip3_lift_db"] == pytest.approx(8.0, abs=0.1)
    assert fig["iip3_on_m46_dbm"] > fig["iip3_off_m46_dbm"]
    assert "iip3_dbm" not in fig


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.fixture
def good_pair(tmp_path):
    paths = [write_twotone(tmp_path, "on", level) for level in (-40, -30)]
    return tmp_path, paths


def _fails(capsys, argv, match):
    status, out, err = run_main(twotone.main, argv, capsys)
    assert status != 0
    assert out == ""
    assert match in err, err


def test_good_pair_passes_in_process(good_pair, capsys):
    folder, _ = good_pair
    status, out, err = run_main(twotone.main, ["--dir", str(folder)], capsys)
    assert status == 0, err
    assert figures(out)["iip3_dbm"] == pytest.approx(iip3_of_cubic(10, -50),
                                                     abs=0.1)


def test_missing_file_fails(good_pair, capsys):
    folder, paths = good_pair
    os.remove(paths[1])
    _fails(capsys, ["--dir", str(folder)], "missing record")


def test_missing_level_in_levels_fails(good_pair, capsys):
    folder, _ = good_pair
    _fails(capsys, ["--dir", str(folder), "--levels=-40,-30,-20"],
           "twotone_on_m20.dat")


def test_missing_vector_fails(tmp_path, capsys):
    write_twotone(tmp_path, "on", -40)
    write_twotone(tmp_path, "on", -30, drop="vlin")
    _fails(capsys, ["--dir", str(tmp_path)], "no vector 'vlin'")


def test_garbled_line_fails(good_pair, capsys):
    folder, paths = good_pair
    lines = open(paths[0]).read().splitlines()
    lines[5000] = lines[5000][:30] + "x" + lines[5000][31:]
    open(paths[0], "w").write("\n".join(lines) + "\n")
    _fails(capsys, ["--dir", str(folder)], ":5001: non-numeric")


def test_truncated_line_fails(good_pair, capsys):
    folder, paths = good_pair
    text = open(paths[1]).read()
    open(paths[1], "w").write(text[:-20])      # last row cut short
    _fails(capsys, ["--dir", str(folder)], "fields, header has 4")


def test_too_short_record_fails(tmp_path, capsys):
    write_twotone(tmp_path, "on", -40)
    write_twotone(tmp_path, "on", -30, t_stop=9e-9)
    _fails(capsys, ["--dir", str(tmp_path)], "shorter than the window")


def test_unbalanced_tones_fail(tmp_path, capsys):
    write_twotone(tmp_path, "on", -40)
    write_twotone(tmp_path, "on", -30, emf_gain2=10 ** (0.15 / 20))
    _fails(capsys, ["--dir", str(tmp_path)], "EMF tones differ")


def test_level_not_matching_the_file_name_fails(tmp_path, capsys):
    write_twotone(tmp_path, "on", -40)
    path = write_twotone(tmp_path, "on", -34)
    os.rename(path, os.path.join(tmp_path, "twotone_on_m30.dat"))
    _fails(capsys, ["--dir", str(tmp_path)], "does not match the file's level")


def test_incoherent_window_fails(good_pair, capsys):
    folder, _ = good_pair
    _fails(capsys, ["--dir", str(folder), "--window", "9.5e-9"],
           "not coherent")


def test_single_level_fails(good_pair, capsys):
    folder, _ = good_pair
    _fails(capsys, ["--dir", str(folder), "--levels=-40"], "two levels")


def test_records_folder_from_environment(good_pair, tmp_path_factory,
                                        monkeypatch, capsys):
    folder, _ = good_pair
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status, out, err = run_main(twotone.main, [], capsys)
    assert status == 0, err
    assert "iip3_dbm = " in out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path_factory.mktemp("empty")))
    _fails(capsys, [], "missing record")
    monkeypatch.delenv("SIGNOFF_DIR")
    _fails(capsys, [], "SIGNOFF_DIR")


def test_zero_im3_is_an_error_not_a_figure():
    t = ngspice_grid(12e-9, seed=2)
    x = tones(-40.0, t)
    with pytest.raises(MeasureError):
        analyse_twotone(t, 0 * x, x, 10 * x, F1, F2, WINDOW)
