# ----------------------------------------------------------------------------
# test_measure_desense.py    Desensitisation script against known drops
# ----------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import (ROOT, emf_amplitude, figures,  # noqa: E402
                                ngspice_grid, run_main, run_module, token,
                                write_tran)

from measure import MeasureError  # noqa: E402
from measure import desense  # noqa: E402
from measure.desense import (analyse_desense, crossing,  # noqa: E402
                             desense_figures, desense_table, measure_mode)

F_WANTED, WINDOW = 1.80e9, 10e-9
GAIN = 4.1
RECORDS = os.path.join(ROOT, "tests", "cases", "records")


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def write_desense(folder, mode, f_blocker=None, level=None, drop_db=0.0,
                  wanted_dbm=-70.0, blocker_dbm=None, seed=3, drop=None):
    """A record whose wanted tone loses drop_db against the gain GAIN.

    The output also holds the amplified blocker and a third-order line at
    2 fb - fw, so that only the wanted tone's own bin carries the answer.
    blocker_dbm: the blocker's real level, if it differs from the name's.
    """
    t = ngspice_grid(12e-9, seed=seed)
    w = 2 * np.pi
    a = emf_amplitude(wanted_dbm)
    vemf = a * np.sin(w * F_WANTED * t)
    vout = GAIN * 10 ** (-drop_db / 20) * a * np.sin(w * F_WANTED * t + 0.4)
    if f_blocker is not None:
        b = emf_amplitude(level if blocker_dbm is None else blocker_dbm)
        vemf = vemf + b * np.sin(w * f_blocker * t + 1.1)
        vout = vout + GAIN * b * np.sin(w * f_blocker * t + 1.5)
        vout = vout + 1e-3 * np.cos(w * (2 * f_blocker - F_WANTED) * t)
    vecs = {"vout": vout, "vemf": vemf}
    if drop:
        del vecs[drop]
    if f_blocker is None:
        name = f"desense_{mode}_none.dat"
    else:
        name = f"desense_{mode}_{round(f_blocker / 1e6)}mhz_{token(level)}.dat"
    return write_tran(os.path.join(folder, name), t, vecs)


def write_sweep(folder, mode, sweeps):
    """sweeps: {blocker Hz: {level: drop dB}} plus the wanted tone alone."""
    write_desense(folder, mode)
    for f_blocker, drops in sweeps.items():
        for level, drop in drops.items():
            write_desense(folder, mode, f_blocker, level, drop)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_gain_and_drop_of_one_record():
    t = ngspice_grid(12e-9, seed=4)
    a, b = emf_amplitude(-70.0), emf_amplitude(-20.0)
    vemf = a * np.sin(2 * np.pi * F_WANTED * t) \
        + b * np.sin(2 * np.pi * 2.4e9 * t)
    vout = 2.0 * a * np.sin(2 * np.pi * F_WANTED * t) \
        + 5.0 * b * np.sin(2 * np.pi * 2.4e9 * t)
    res = analyse_desense(t, vout, vemf, F_WANTED, 2.4e9, WINDOW)
    assert res["gain_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert res["wanted_dbm"] == pytest.approx(-70.0, abs=1e-3)
    assert res["blocker_dbm"] == pytest.approx(-20.0, abs=1e-3)


def test_known_drops_and_interpolated_levels(tmp_path):
    drops = {-20: 0.2, -18: 0.5, -16: 0.9, -14: 1.5, -12: 2.6, -10: 4.0}
    write_sweep(tmp_path, "on", {2.4e9: drops})
    res = measure_mode(str(tmp_path), "on", F_WANTED, -70.0, [2.4e9],
                       list(drops), WINDOW)
    fig = desense_figures({"on": res})
    assert fig["gain_on_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)
    for level, drop in drops.items():
        name = f"desense_on_2400mhz_{token(level)}_db"
        assert fig[name] == pytest.approx(drop, abs=1e-3)
    # 1 dB between -16 (0.9) and -14 (1.5); 3 dB between -12 (2.6) and -10
    assert fig["level_1db_on_2400mhz_dbm"] == pytest.approx(-16 + 2 / 6,
                                                            abs=1e-3)
    assert fig["level_3db_on_2400mhz_dbm"] == pytest.approx(-12 + 0.8 / 1.4,
                                                            abs=1e-3)


def test_model_records_match_the_cubic_by_hand():
    """Records written by the model's own testbench, noise off.

    The terms (tests/cases/records/terms.svh) are a pure cubic, so the
    wanted tone's fundamental is a1 + a3 (3/4 |A|^2 + 3/2 |B|^2), with a3
    complex at 1.80 GHz through the quadrature branch (a backward
    difference at 1 ps) and A, B after the input high-pass (bilinear).
    """
    step, a1, a3i, a3q = 1e-12, 4.0, -20.0, 5.0
    w0 = 2 * np.pi * 1.85e9

    def highpass(f):
        s = 1j * (2 / step) * np.tan(np.pi * f * step)
        return s / (s + 2 * np.pi * 0.15e9)

    quadrature = (1 - np.exp(-2j * np.pi * F_WANTED * step)) / (w0 * step)
    a3 = a3i + a3q * quadrature
    wanted = abs(emf_amplitude(-70.0) * highpass(F_WANTED)) ** 2
    alone = abs(a1 + a3 * 0.75 * wanted)
    folder = os.path.join(RECORDS, "desense")
    res = measure_mode(folder, "on", F_WANTED, -70.0, [1.0e9, 2.4e9],
                       [-20, -16, -12], WINDOW)
    for f_blocker in (1.0e9, 2.4e9):
        for level, drop in zip([-20, -16, -12],
                               res["blockers"][f_blocker]["drops_db"]):
            blocker = abs(emf_amplitude(level) * highpass(f_blocker)) ** 2
            loaded = abs(a1 + a3 * (0.75 * wanted + 1.5 * blocker))
            assert drop == pytest.approx(20 * math.log10(alone / loaded),
                                         abs=0.005)
    # The drop at -12 dBm is about 4 dB; twice or the negative would show
    assert 3.8 < res["blockers"][2.4e9]["drops_db"][-1] < 4.2


# ----------------------------------------------------------------------------
# Worst-picking and crossings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low,high", [(0.4, 1.2), (1.2, 0.4)])
def test_worst_is_the_larger_drop_in_either_order(tmp_path, low, high):
    write_sweep(tmp_path, "on", {1.0e9: {-20: low, -10: high},
                                 2.4e9: {-20: high, -10: low}})
    res = measure_mode(str(tmp_path), "on", F_WANTED, -70.0, [1.0e9, 2.4e9],
                       [-20, -10], WINDOW)
    fig = desense_figures({"on": res})
    assert fig["desense_worst_on_m20_db"] == pytest.approx(max(low, high),
                                                           abs=1e-3)
    assert fig["desense_worst_on_m10_db"] == pytest.approx(max(low, high),
                                                           abs=1e-3)


@pytest.mark.parametrize("drops,kind,level", [
    ([0.1, 0.3, 0.6], "above", -10),
    ([1.2, 2.0, 5.0], "below", -14),
    ([0.2, 0.8, 1.8], "at", -12 + 2 * 0.2 / 1.0),
])
def test_crossing_kinds(drops, kind, level):
    got_kind, got_level = crossing([-14, -12, -10], drops, 1.0)
    assert got_kind == kind
    assert got_level == pytest.approx(level)


def test_a_gain_rise_is_a_negative_drop(tmp_path):
    write_sweep(tmp_path, "on", {2.4e9: {-20: -0.5, -10: -1.5}})
    res = measure_mode(str(tmp_path), "on", F_WANTED, -70.0, [2.4e9],
                       [-20, -10], WINDOW)
    assert res["blockers"][2.4e9]["drops_db"] == pytest.approx([-0.5, -1.5],
                                                               abs=1e-3)
    assert res["blockers"][2.4e9]["crossings"][1.0][0] == "above"


def test_table_says_above_and_below(tmp_path):
    write_sweep(tmp_path, "on", {1.0e9: {-20: 0.1, -10: 0.2},
                                 2.4e9: {-20: 3.5, -10: 6.0}})
    res = measure_mode(str(tmp_path), "on", F_WANTED, -70.0, [1.0e9, 2.4e9],
                       [-20, -10], WINDOW)
    text = desense_table({"on": res}, F_WANTED, -70.0, ["Command: test"])
    assert text.startswith("Command: test\n")
    assert "PD on, blocker 1.00 GHz: 1 dB above -10 dBm, 3 dB above -10 dBm" \
        in text
    assert "PD on, blocker 2.40 GHz: 1 dB at or below -20 dBm" in text


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_two_modes_noise_shift_and_table(tmp_path):
    records, quiet = tmp_path / "records", tmp_path / "quiet"
    records.mkdir()
    quiet.mkdir()
    write_sweep(records, "on", {2.4e9: {-14: 0.6, -12: 1.4}})
    write_sweep(records, "off", {2.4e9: {-14: 0.9, -12: 2.0}})
    write_desense(quiet, "on", drop_db=0.05)
    write_desense(quiet, "off", drop_db=-0.02)
    table = tmp_path / "desense.txt"
    run = run_module("desense", ["--dir", str(records), "--reference-dir",
                                 str(quiet), "--blockers-hz", "2.4e9",
                                 "--levels=-14,-12", "--modes", "on,off",
                                 "--table", str(table)])
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert fig["noise_shift_on_db"] == pytest.approx(0.05, abs=1e-3)
    assert fig["noise_shift_off_db"] == pytest.approx(-0.02, abs=1e-3)
    assert fig["desense_off_2400mhz_m12_db"] == pytest.approx(2.0, abs=1e-3)
    assert fig["level_1db_on_2400mhz_dbm"] == pytest.approx(-13.0, abs=1e-3)
    assert fig["level_1db_off_2400mhz_dbm"] == pytest.approx(-14 + 2 / 11,
                                                             abs=1e-3)
    assert "level_3db_on_2400mhz_dbm" not in fig
    text = table.read_text()
    assert "PD on 2.40 GHz" in text and "PD off 2.40 GHz" in text


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def _fails(capsys, argv, match):
    status, out, err = run_main(desense.main, argv, capsys)
    assert status != 0
    assert out == ""
    assert match in err, err


@pytest.fixture
def sweep(tmp_path):
    write_sweep(tmp_path, "on", {2.4e9: {-20: 0.5, -10: 2.0}})
    return tmp_path


def _argv(folder, *more):
    return ["--dir", str(folder), "--blockers-hz", "2.4e9",
            "--levels=-20,-10"] + list(more)


def test_good_sweep_passes(sweep, capsys):
    status, out, err = run_main(desense.main, _argv(sweep), capsys)
    assert status == 0, err
    assert figures(out)["desense_on_2400mhz_m10_db"] == pytest.approx(
        2.0, abs=1e-3)


def test_missing_record_fails(sweep, capsys):
    os.remove(sweep / "desense_on_2400mhz_m10.dat")
    _fails(capsys, _argv(sweep), "missing record")


def test_missing_alone_record_fails(sweep, capsys):
    os.remove(sweep / "desense_on_none.dat")
    _fails(capsys, _argv(sweep), "desense_on_none.dat")


def test_garbled_case_record_fails(tmp_path, capsys):
    folder = os.path.join(RECORDS, "garbled")
    _fails(capsys, ["--dir", folder, "--blockers-hz", "2.4e9",
                    "--levels=-16"], "non-numeric field")
    shutil.copy(os.path.join(folder, "desense_on_none.dat"), tmp_path)
    _fails(capsys, ["--dir", str(tmp_path), "--blockers-hz", "2.4e9",
                    "--levels=-16"], "missing record")


def test_missing_vector_fails(tmp_path, capsys):
    write_desense(tmp_path, "on")
    write_desense(tmp_path, "on", 2.4e9, -20, drop="vemf")
    _fails(capsys, _argv(tmp_path, "--levels=-20"), "no vector 'vemf'")


def test_blocker_level_not_matching_the_name_fails(tmp_path, capsys):
    write_desense(tmp_path, "on")
    write_desense(tmp_path, "on", 2.4e9, -20, blocker_dbm=-24)
    _fails(capsys, _argv(tmp_path, "--levels=-20"), "does not match -20")


def test_wanted_level_not_matching_fails(sweep, capsys):
    _fails(capsys, _argv(sweep, "--wanted-dbm", "-60"),
           "does not match -60")


def test_incoherent_window_fails(sweep, capsys):
    _fails(capsys, _argv(sweep, "--window", "9.7e-9"), "not coherent")


def test_blocker_off_the_megahertz_grid_fails(sweep, capsys):
    _fails(capsys, _argv(sweep, "--blockers-hz", "2.4005e9"),
           "whole number of MHz")
