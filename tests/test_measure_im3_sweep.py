# ----------------------------------------------------------------------------
# test_measure_im3_sweep.py    Two-tone sweep script against known cubics
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measure_synth import figures, run_main, run_module  # noqa: E402
from test_measure_twotone import (a3_for_iip3, emf_peak,  # noqa: E402
                                  write_twotone)

from measure import im3_sweep  # noqa: E402
from measure.im3_sweep import (im3_slope, measure_mode,  # noqa: E402
                               sweep_figures, sweep_table)

F1, F2, WINDOW = 1.80e9, 1.90e9, 10e-9

# Peak volts to dBm into 100 ohm differential: P = V^2 / 200 ohm
TO_DBM = -10 * math.log10(200 * 1e-3)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_output_lines_of_a_known_cubic(tmp_path):
    a1 = 10.0
    a3 = a3_for_iip3(a1, -5.0)
    levels = [-50, -46, -42]
    for level in levels:
        write_twotone(tmp_path, "on", level, a1, a3)
    rows, summary = measure_mode(str(tmp_path), "on", levels, F1, F2, WINDOW,
                                 -30)
    for row, level in zip(rows, levels):
        x = emf_peak(level)
        fundamental = a1 * x + a3 * 9 / 4 * x ** 3
        assert row["pout_dbm"] == pytest.approx(
            20 * math.log10(abs(fundamental)) + TO_DBM, abs=0.01)
        assert row["im3_dbm"] == pytest.approx(
            20 * math.log10(0.75 * abs(a3) * x ** 3) + TO_DBM, abs=0.01)
        assert row["iip3_dbm"] == pytest.approx(-5.0, abs=0.02)
    assert summary["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert summary["iip3_dbm"] == pytest.approx(-5.0, abs=0.02)


def test_slope_is_a_least_squares_fit():
    assert im3_slope([-50, -40, -30], [-150, -120, -90]) == pytest.approx(3)
    assert im3_slope([-50, -40, -30], [-150, -121, -90]) == pytest.approx(3)
    assert im3_slope([-50, -40], [-140, -120]) == pytest.approx(2)


# ----------------------------------------------------------------------------
# Worst-picking and the low levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("iip3_low,iip3_mid", [(-8.0, -3.0), (-3.0, -8.0)])
def test_iip3_is_the_lower_over_the_low_levels(tmp_path, iip3_low, iip3_mid):
    a1 = 10.0
    write_twotone(tmp_path, "on", -50, a1, a3_for_iip3(a1, iip3_low))
    write_twotone(tmp_path, "on", -40, a1, a3_for_iip3(a1, iip3_mid))
    # Above the slope's range: lower still, and left out of the IIP3
    write_twotone(tmp_path, "on", -20, a1, a3_for_iip3(a1, -12.0))
    rows, summary = measure_mode(str(tmp_path), "on", [-50, -40, -20], F1,
                                 F2, WINDOW, -30)
    assert summary["iip3_dbm"] == pytest.approx(min(iip3_low, iip3_mid),
                                                abs=0.05)
    assert rows[-1]["iip3_dbm"] < -12.0
    # The slope spans -50 to -40 alone: 3 + (IIP3 at -50 less at -40) / 5
    assert summary["im3_slope"] == pytest.approx(
        3.0 + 2 * (iip3_low - iip3_mid) / 10, abs=0.02)


def test_figures_and_table_name_both_modes(tmp_path):
    a1 = 10.0
    for level in (-50, -40):
        write_twotone(tmp_path, "on", level, a1, a3_for_iip3(a1, 2.0))
        write_twotone(tmp_path, "off", level, a1, a3_for_iip3(a1, -6.0, 1.0))
    results = {mode: measure_mode(str(tmp_path), mode, [-50, -40], F1, F2,
                                  WINDOW, -30) for mode in ("on", "off")}
    fig = sweep_figures(results)
    assert fig["iip3_on_dbm"] == pytest.approx(2.0, abs=0.05)
    assert fig["iip3_off_dbm"] == pytest.approx(-6.0, abs=0.05)
    assert fig["im3_off_m40_dbm"] - fig["im3_on_m40_dbm"] == pytest.approx(
        16.0, abs=0.05)
    text = sweep_table(results, F1, F2, -30, ["Command: test"])
    assert text.splitlines()[0] == "Command: test"
    assert "PD off: IIP3 -6.00 dBm" in text


def test_cli_prints_and_writes_the_table(tmp_path):
    for level in (-50, -40, -30):
        write_twotone(tmp_path, "on", level, 10.0, -50.0)
    table = tmp_path / "im3.txt"
    run = run_module("im3_sweep", ["--dir", str(tmp_path), "--modes", "on",
                                   "--levels=-50,-40,-30", "--table",
                                   str(table)])
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert fig["im3_slope_on"] == pytest.approx(3.0, abs=0.01)
    assert list(fig)[:3] == ["pout_on_m50_dbm", "im3_on_m50_dbm",
                             "iip3_on_m50_dbm"]
    assert "Pout on" in table.read_text()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def _fails(capsys, argv, match):
    status, out, err = run_main(im3_sweep.main, argv, capsys)
    assert status != 0
    assert out == ""
    assert match in err, err


@pytest.fixture
def pair(tmp_path):
    paths = [write_twotone(tmp_path, "on", level) for level in (-50, -40)]
    return tmp_path, paths


def test_missing_record_fails(pair, capsys):
    folder, paths = pair
    os.remove(paths[1])
    _fails(capsys, ["--dir", str(folder), "--modes", "on",
                    "--levels=-50,-40"], "missing record")


def test_garbled_line_fails(pair, capsys):
    folder, paths = pair
    lines = open(paths[0]).read().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    open(paths[0], "w").write("\n".join(lines) + "\n")
    _fails(capsys, ["--dir", str(folder), "--modes", "on",
                    "--levels=-50,-40"], ":3001: non-numeric")


def test_one_low_level_fails(pair, capsys):
    folder, _ = pair
    _fails(capsys, ["--dir", str(folder), "--modes", "on",
                    "--levels=-50,-40", "--slope-max", "-45"],
           "two low levels")
