# ----------------------------------------------------------------------------
# test_layout_node_capacitance.py    Extracted capacitance sums on known netlists
# ----------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from node_capacitance import (NetlistError, main, node_table,  # noqa: E402
                              parse_value, read_capacitors)

CASES = os.path.join(ROOT, "tests", "cases", "layout")


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [
    ("10f", 10e-15), ("2.5e-15", 2.5e-15), ("0.02p", 20e-15), ("3MEG", 3e6),
    ("1m", 1e-3), (".5n", 0.5e-9), ("4fF", 4e-15)])
def test_values_keep_their_scale(text, farads):
    assert parse_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["tenf", "", "1.2.3f", "f"])
def test_garbled_value_fails(text):
    with pytest.raises(NetlistError):
        parse_value(text)


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def test_known_sums_per_node():
    table = node_table(read_capacitors(case("known.spice")))
    assert table["x"]["vss"] == pytest.approx(12.5e-15)
    assert table["x"]["in"] == pytest.approx(1.5e-15)
    assert sum(table["x"].values()) == pytest.approx(18e-15)
    assert sum(table["out"].values()) == pytest.approx(24e-15)
    assert sum(table["vss"].values()) == pytest.approx(32.5e-15)


def test_node_in_both_orders_of_its_lines():
    # C3 is x out 3f and C4 is out x 1f: each side sees both
    table = node_table(read_capacitors(case("known.spice")))
    assert table["x"]["out"] == pytest.approx(4e-15)
    assert table["out"]["x"] == pytest.approx(4e-15)


def test_device_lines_are_not_counted():
    table = node_table(read_capacitors(case("known.spice")))
    assert "gate" not in table


def test_report_names_the_total(capsys):
    assert main([case("known.spice"), "x"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "x"
    assert out[1].split()[:2] == ["vss", "12.50"]
    assert out[-1].split()[:2] == ["total", "18.00"]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing.spice", "garbled.spice", "badvalue.spice", "nocaps.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(NetlistError):
        read_capacitors(case(name))
    assert main([case(name)]) == 1


def test_unknown_node_fails():
    assert main([case("known.spice"), "y"]) == 1
