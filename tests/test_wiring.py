"""Wiring capacitance reader"""
import pytest

from rufmatch.sizing import wiring

NETLIST = """* extracted
.subckt cell a b vss
Cw0 a__x1 vss 10f
Cw1 b a 2.5e-15
Cw2 a__x1 a__x2 7f
Cw3 b__x3 vss 1e-14
.ends cell
"""


def test_capacitance_of_a_net_and_its_pieces():
    total, table = wiring.node_capacitance(NETLIST, "a")
    assert total == pytest.approx(12.5e-15)
    assert table["b"] == pytest.approx(2.5e-15)
    assert table["vss"] == pytest.approx(10e-15)


def test_coupling_is_the_same_from_both_sides():
    assert wiring.node_capacitance(NETLIST, "a")[1]["b"] == wiring.node_capacitance(NETLIST, "b")[1]["a"]


def test_a_missing_net_fails():
    with pytest.raises(ValueError):
        wiring.node_capacitance(NETLIST, "n1")


@pytest.mark.parametrize("line", ["Cw9 a vss", "Cw9 a vss tenfemto", "Cw9 a vss 1q"])
def test_a_garbled_capacitor_fails(line):
    with pytest.raises(ValueError):
        wiring.node_capacitance(NETLIST + line + "\n", "a")
