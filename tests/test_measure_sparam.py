# ----------------------------------------------------------------------------
# test_measure_sparam.py    S-parameter script against known two-ports
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import (figures, run_main, run_module,  # noqa: E402
                                write_ac)

from measure import MeasureError, sparam  # noqa: E402
from measure.sparam import sparam_figures, worse  # noqa: E402

Z0 = 100.0
GRID = np.logspace(8, 10, 401)        # 0.1 to 10 GHz; 0.5, 2.5 GHz not on it


def write_sparam(folder, mode, freq, z, swap=False, negate_z21=False):
    """The two Z-injection records of a Z matrix (n, 2, 2)."""
    z = np.array(z, dtype=complex)
    if negate_z21:
        z[:, 1, 0] *= -1
    p1 = {"v1": z[:, 0, 0], "v2": z[:, 1, 0]}
    p2 = {"v1": z[:, 0, 1], "v2": z[:, 1, 1]}
    if swap:
        p1, p2 = p2, p1
    write_ac(os.path.join(folder, f"sparam_{mode}_port1.dat"), freq, p1)
    write_ac(os.path.join(folder, f"sparam_{mode}_port2.dat"), freq, p2)


# ----------------------------------------------------------------------------
# Known two-ports
# ----------------------------------------------------------------------------

# Asymmetric resistive T pad: 30 ohm series at port 1, 70 ohm series at
# port 2, 50 ohm shunt.  Z11 = 80, Z22 = 120, Z12 = Z21 = 50.
RA, RB, RC = 30.0, 70.0, 50.0


def t_pad_z(freq):
    z = np.empty((len(freq), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 1] = RA + RC, RB + RC
    z[:, 0, 1] = z[:, 1, 0] = RC
    return z


def t_pad_expected():
    """S11, S22, S21 of the pad from its circuit, then K and |Delta|."""
    par = lambda a, b: a * b / (a + b)  # noqa: E731
    zin1 = RA + par(RC, RB + Z0)        # 68.636 ohm
    zin2 = RB + par(RC, RA + Z0)
    s11 = (zin1 - Z0) / (zin1 + Z0)
    s22 = (zin2 - Z0) / (zin2 + Z0)
    # S21 = 2 V2 / Vs: source Vs and Z0 at port 1, Z0 load at port 2
    v_mid = 1.0 * par(RC, RB + Z0) / (Z0 + RA + par(RC, RB + Z0))
    s21 = 2 * v_mid * Z0 / (RB + Z0)
    delta = s11 * s22 - s21 * s21
    k = (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * s21 ** 2)
    return {"s11_max_db": 20 * math.log10(abs(s11)), "k_min": k,
            "delta_max": abs(delta), "s21_min_db": 20 * math.log10(abs(s21))}


def active_z(freq):
    """A frequency-dependent, non-reciprocal two-port (an amplifier-like
    transimpedance -400 ohm forward, 8 ohm + 1 nH reverse)."""
    w = 2 * np.pi * np.asarray(freq)
    z = np.empty((len(w), 2, 2), dtype=complex)
    z[:, 0, 0] = 60.0 + 1 / (1j * w * 2e-12)
    z[:, 0, 1] = 8.0 + 1j * w * 1e-9
    z[:, 1, 0] = -400.0 / (1 + 1j * w / (2 * np.pi * 4e9))
    z[:, 1, 1] = 90.0 + 1j * w * 3e-9
    return z


def figures_by_formula(freq, z):
    """The four figures from S = (Z - Z0)(Z + Z0)^-1 on a dense grid."""
    eye = np.eye(2)
    s = np.linalg.solve((z + Z0 * eye).transpose(0, 2, 1),
                        (z - Z0 * eye).transpose(0, 2, 1)).transpose(0, 2, 1)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))
    band = (freq >= 0.5e9) & (freq <= 2.5e9)
    return {"s11_max_db": 20 * np.log10(abs(s11[band])).max(),
            "k_min": k.min(), "delta_max": delta.max(),
            "s21_min_db": 20 * np.log10(abs(s21[band])).min()}


DENSE = np.logspace(8, 10, 40001)
TOL = {"s11_max_db": 0.01, "k_min": 1e-3, "delta_max": 1e-3,
       "s21_min_db": 0.01}


def assert_figures(got, expected, tol=TOL):
    assert list(got) == ["s11_max_db", "k_min", "delta_max", "s21_min_db"]
    for name in expected:
        assert got[name] == pytest.approx(expected[name], abs=tol[name]), name


def test_t_pad_formula_agrees_with_matrix_formula():
    # The hand formula and the matrix formula agree: the references are sound
    exp = t_pad_expected()
    assert exp["s11_max_db"] == pytest.approx(
        20 * math.log10(31.364 / 168.636), abs=1e-3)
    assert_figures(figures_by_formula(GRID, t_pad_z(GRID)), exp,
                   tol={n: 1e-9 for n in TOL})


def test_cli_t_pad(tmp_path):
    write_sparam(tmp_path, "on", GRID, t_pad_z(GRID))
    run = run_module("sparam", ["--dir", str(tmp_path), "--modes", "on"])
    assert run.returncode == 0, run.stderr
    exp = t_pad_expected()
    # printed to six significant digits
    assert_figures(figures(run.stdout), exp,
                   tol={n: 1e-4 * max(1.0, abs(exp[n])) for n in TOL})
    assert exp["k_min"] > 1 and exp["delta_max"] < 1


def test_active_two_port_band_edges_and_orientation(tmp_path):
    exp = figures_by_formula(DENSE, active_z(DENSE))
    write_sparam(tmp_path, "on", GRID, active_z(GRID))
    got = sparam_figures(str(tmp_path), ["on"])
    assert_figures(got, exp)
    # On a coarse grid the band edges (where |S11| is greatest and |S21|
    # least) fall between grid points, far from either: they are
    # interpolated, not left out
    coarse = np.geomspace(1e8, 1e10, 30)
    write_sparam(tmp_path, "on", coarse, active_z(coarse))
    got = sparam_figures(str(tmp_path), ["on"])
    on_grid = figures_by_formula(coarse, active_z(coarse))
    for name in ("s11_max_db", "s21_min_db"):
        assert got[name] == pytest.approx(exp[name], abs=0.03)
        assert abs(on_grid[name] - exp[name]) > 0.3
    # A swapped port or a negated Z21 gives figures far from the right ones,
    # so either fault would be caught above
    for fault in ({"swap": True}, {"negate_z21": True}):
        write_sparam(tmp_path, "on", GRID, active_z(GRID), **fault)
        bad = sparam_figures(str(tmp_path), ["on"])
        assert any(abs(bad[n] - exp[n]) > 20 * TOL[n] for n in TOL), fault
    write_sparam(tmp_path, "on", GRID, active_z(GRID), swap=True)
    bad = sparam_figures(str(tmp_path), ["on"])
    assert abs(bad["s11_max_db"] - exp["s11_max_db"]) > 0.5


# ----------------------------------------------------------------------------
# Worse over the modes, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["on_is_pad", "off_is_pad"])
def test_worse_over_modes(tmp_path, order):
    pad, act = t_pad_expected(), figures_by_formula(DENSE, active_z(DENSE))
    if order == "on_is_pad":
        write_sparam(tmp_path, "on", GRID, t_pad_z(GRID))
        write_sparam(tmp_path, "off", GRID, active_z(GRID))
    else:
        write_sparam(tmp_path, "on", GRID, active_z(GRID))
        write_sparam(tmp_path, "off", GRID, t_pad_z(GRID))
    got = sparam_figures(str(tmp_path), ["on", "off"])
    assert_figures(got, {
        "s11_max_db": max(pad["s11_max_db"], act["s11_max_db"]),
        "k_min": min(pad["k_min"], act["k_min"]),
        "delta_max": max(pad["delta_max"], act["delta_max"]),
        "s21_min_db": min(pad["s21_min_db"], act["s21_min_db"])})


@pytest.mark.parametrize("worse_mode", ["on", "off"])
def test_worse_picks_each_figure(worse_mode):
    bad = {"s11_max_db": -5.0, "k_min": 0.8, "delta_max": 0.9,
           "s21_min_db": 8.0}
    good = {"s11_max_db": -12.0, "k_min": 1.5, "delta_max": 0.3,
            "s21_min_db": 14.0}
    per_mode = {"on": bad, "off": good} if worse_mode == "on" else \
        {"on": good, "off": bad}
    assert worse(per_mode) == bad


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def _fails(capsys, argv, match):
    status, out, err = run_main(sparam.main, argv, capsys)
    assert status != 0
    assert out == ""
    assert match in err, err


def test_grid_must_reach_0p1_and_10_ghz(tmp_path, capsys):
    short_low = np.logspace(np.log10(0.2e9), 10, 201)
    write_sparam(tmp_path, "on", short_low, t_pad_z(short_low))
    _fails(capsys, ["--dir", str(tmp_path), "--modes", "on"], "does not reach")
    short_high = np.logspace(8, np.log10(9e9), 201)
    write_sparam(tmp_path, "on", short_high, t_pad_z(short_high))
    _fails(capsys, ["--dir", str(tmp_path), "--modes", "on"], "does not reach")


def test_grids_must_match(tmp_path, capsys):
    write_sparam(tmp_path, "on", GRID, t_pad_z(GRID))
    other = np.logspace(8, 10, 301)
    write_ac(os.path.join(tmp_path, "sparam_on_port2.dat"), other,
             {"v1": t_pad_z(other)[:, 0, 1], "v2": t_pad_z(other)[:, 1, 1]})
    _fails(capsys, ["--dir", str(tmp_path), "--modes", "on"], "grids differ")


def test_missing_file_vector_garbled_real(tmp_path, capsys):
    write_sparam(tmp_path, "on", GRID, t_pad_z(GRID))
    _fails(capsys, ["--dir", str(tmp_path)], "sparam_off_port1.dat")
    p2 = os.path.join(tmp_path, "sparam_on_port2.dat")
    write_ac(p2, GRID, {"v1": t_pad_z(GRID)[:, 0, 1]})
    _fails(capsys, ["--dir", str(tmp_path), "--modes", "on"], "no vector 'v2'")
    write_ac(p2, GRID, {"v1": t_pad_z(GRID)[:, 0, 1],
                        "v2": np.abs(t_pad_z(GRID)[:, 1, 1])})
    _fails(capsys, ["--dir", str(tmp_path), "--modes", "on"], "is real")
    write_sparam(tmp_path, "on", GRID, t_pad_z(GRID))
    lines = open(p2).read().splitlines()
    lines[50] = lines[50][:40]
    open(p2, "w").write("\n".join(lines) + "\n")
    _fails(capsys, ["--dir", str(tmp_path), "--modes", "on"], ":51:")


def test_unilateral_two_port_has_no_k():
    z = t_pad_z(GRID)
    z[:, 0, 1] = 0.0
    z[:, 1, 0] = 0.0
    from measure.sparam import figures_from_s, s_from_z
    with pytest.raises(MeasureError, match="Rollett K is undefined"):
        figures_from_s(GRID, s_from_z(GRID, z))
