# ----------------------------------------------------------------------------
# test_measure_acpr.py    Adjacent-channel ratio against known line spectra
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import figures, run_main, token, write_tran  # noqa

from measure import acpr  # noqa: E402
from measure.acpr import acpr_figures, acpr_results, analyse_acpr  # noqa

CARRIER, RATE, ROLL_OFF, SPACING = 1.85e9, 20e6, 0.35, 30e6
WINDOW = 1e-6                    # 1 MHz lines; the model's records use 50 us
SETTINGS = (CARRIER, RATE, ROLL_OFF, SPACING, WINDOW)
GAIN = 4.0


def lines_record(folder, mode, level, lower_dbc, upper_dbc, drop=None,
                 level_shift=0.0):
    """27 equal lines across the channel, one line in each adjacent channel.

    The EMF's mean available power is level (plus level_shift); the output
    is GAIN times the EMF plus the two adjacent lines at the given ratios
    to the output channel power. A uniform 50 ps grid, as the testbench
    writes.
    """
    t = np.arange(0, 1.2e-6 + 25e-12, 50e-12)
    offsets = np.arange(-13, 14) * 1e6
    mean_square = 4 * 100 * 1e-3 * 10 ** ((level + level_shift) / 10)
    a = math.sqrt(2 * mean_square / len(offsets))
    vemf = sum(a * np.cos(2 * np.pi * (CARRIER + f) * t + 0.3 * k)
               for k, f in enumerate(offsets))
    channel = len(offsets) * (GAIN * a) ** 2 / 2
    vout = GAIN * vemf
    for offset, dbc in ((-SPACING - 4e6, lower_dbc), (SPACING + 7e6,
                                                      upper_dbc)):
        b = math.sqrt(2 * channel * 10 ** (dbc / 10))
        vout = vout + b * np.sin(2 * np.pi * (CARRIER + offset) * t)
    vecs = {"vout": vout, "vemf": vemf}
    if drop:
        del vecs[drop]
    return write_tran(os.path.join(folder, f"qpsk_{mode}_{token(level)}.dat"),
                      t, vecs)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_channel_powers_and_ratios(tmp_path):
    lines_record(tmp_path, "on", -30, -60.0, -45.0)
    results = acpr_results(str(tmp_path), ["on"], [-30], *SETTINGS)
    fig = acpr_figures(results)
    assert fig["pin_on_m30_dbm"] == pytest.approx(-30.0, abs=0.01)
    # GAIN 4 on the EMF; the EMF's mean square over 100 ohm is 4x its
    # available power: Pout = Pin + 20 log 4 + 10 log 4
    assert fig["pout_on_m30_dbm"] == pytest.approx(
        -30.0 + 20 * math.log10(GAIN) + 10 * math.log10(4), abs=0.01)
    assert fig["acpr_lower_on_m30_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert fig["acpr_upper_on_m30_dbc"] == pytest.approx(-45.0, abs=0.01)
    assert fig["acpr_input_on_m30_dbc"] < -150


@pytest.mark.parametrize("lower,upper", [(-50.0, -40.0), (-40.0, -50.0)])
def test_acpr_is_the_larger_side_in_either_order(tmp_path, lower, upper):
    lines_record(tmp_path, "on", -15, lower, upper)
    results = acpr_results(str(tmp_path), ["on"], [-15], *SETTINGS)
    assert acpr_figures(results)["acpr_on_m15_dbc"] == pytest.approx(
        -40.0, abs=0.01)


def test_a_line_outside_both_channels_counts_nowhere(tmp_path):
    t = np.arange(0, 1.2e-6, 50e-12)
    x = np.cos(2 * np.pi * CARRIER * t)
    stray = 0.1 * np.cos(2 * np.pi * (CARRIER + 15e6) * t)
    res = analyse_acpr(t, x + stray, x, *SETTINGS)
    assert res["acpr_dbc"] < -150


# ----------------------------------------------------------------------------
# Command line and failures
# ----------------------------------------------------------------------------

def _argv(folder, *more):
    return ["--dir", str(folder), "--window", "1e-6", "--levels=-30,-15"] \
        + list(more)


@pytest.fixture
def pair(tmp_path):
    paths = [lines_record(tmp_path, "on", level, -70.0, -65.0)
             for level in (-30, -15)]
    return tmp_path, paths


def _fails(capsys, argv, match):
    status, out, err = run_main(acpr.main, argv, capsys)
    assert status != 0
    assert out == ""
    assert match in err, err


def test_cli_prints_and_writes_the_table(pair, capsys):
    folder, _ = pair
    table = folder / "spectrum.txt"
    status, out, err = run_main(acpr.main, _argv(folder, "--table",
                                                 str(table)), capsys)
    assert status == 0, err
    assert figures(out)["acpr_on_m15_dbc"] == pytest.approx(-65.0, abs=0.01)
    assert "lower dBc" in table.read_text()


def test_missing_record_fails(pair, capsys):
    folder, paths = pair
    os.remove(paths[1])
    _fails(capsys, _argv(folder), "missing record")


def test_garbled_line_fails(pair, capsys):
    folder, paths = pair
    lines = open(paths[0]).read().splitlines()
    lines[100] = lines[100] + " 1.0"
    open(paths[0], "w").write("\n".join(lines) + "\n")
    _fails(capsys, _argv(folder), ":101: 4 fields")


def test_missing_vector_fails(tmp_path, capsys):
    lines_record(tmp_path, "on", -30, -70.0, -70.0, drop="vemf")
    _fails(capsys, _argv(tmp_path, "--levels=-30"), "no vector 'vemf'")


def test_level_not_matching_the_name_fails(tmp_path, capsys):
    lines_record(tmp_path, "on", -30, -70.0, -70.0, level_shift=-3.0)
    _fails(capsys, _argv(tmp_path, "--levels=-30"), "does not match")


def test_incoherent_window_fails(pair, capsys):
    folder, _ = pair
    _fails(capsys, _argv(folder, "--window", "1.05e-6"), "not coherent")
