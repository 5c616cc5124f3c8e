"""The symbol generator and the channel's port list"""
import re

import pytest

from conftest import ROOT
from rufmatch.views.ports import PortError, port_list, subckt_ports
from rufmatch.views.symbol import symbol

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$", re.MULTILINE)


def pins(text):
    """(name, dir, x, y) of each pin box, in the order of the file."""
    return [(name, kind, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
            for x1, y1, x2, y2, name, kind in PIN.findall(text)]


def test_three_ports_give_three_pins_in_their_order():
    ports = [("out", "output"), ("a", "input"), ("vdd", "power")]
    print(f"writing a symbol of {ports}")
    found = pins(symbol("tiny", ports, "test"))
    print(f"  pins {found}")
    assert [name for name, *_ in found] == ["out", "a", "vdd"]


def test_pins_sit_on_the_side_of_their_direction():
    ports = [("vdd", "power"), ("vss", "ground"), ("a", "input"), ("io", "inout"), ("y", "output")]
    print(f"placing the pins of {ports}")
    found = {name: (kind, x, y) for name, kind, x, y in pins(symbol("cell", ports, "test"))}
    print(f"  {found}")
    assert found["a"][1] < 0 and found["io"][1] < 0 and found["y"][1] > 0
    assert found["vdd"][2] < 0 and found["vss"][2] > 0 and found["vdd"][1] == found["vss"][1] == 0
    assert [found[name][0] for name in ("a", "io", "y", "vdd")] == ["in", "inout", "out", "inout"]


def test_the_kit_style_lines_and_the_note_are_written():
    print("reading the K block and the header of a symbol")
    text = symbol("cell", [("a", "input")], "written by a test")
    assert "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n" in text
    assert 'spice_sym_def="tcleval(.include $::RUFMATCH_NETLISTS/cell.spice)"' in text
    assert text.startswith("v {xschem version=") and "* written by a test\n}" in text


@pytest.mark.parametrize("ports", [[], None, [("a b", "input")], [("a",)], [("a", "sideways")],
                                   [("a", "input"), ("a", "output")], ["a"], [(1, "input")]])
def test_an_empty_or_garbled_port_list_fails(ports):
    print(f"writing a symbol of {ports!r}")
    with pytest.raises(PortError) as error:
        symbol("cell", ports, "test")
    print(f"  refused: {error.value}")


def test_the_channel_ports_follow_its_subckt_line(design):
    netlist = (ROOT / "build" / "netlists" / "channel.spice").read_text()
    ports = port_list("channel", design, netlist)
    print(f"channel ports {ports}, .subckt line {subckt_ports(netlist, 'channel')}")
    assert [name for name, _ in ports] == subckt_ports(netlist, "channel") == ["vdd", "vss", "ibias", "bp", "out"]


def test_a_subckt_line_in_another_order_fails(design):
    print("holding the channel's port list against a .subckt line with bp and out exchanged")
    netlist = ".subckt channel vdd vss ibias out bp\n.ends\n"
    with pytest.raises(PortError) as error:
        port_list("channel", design, netlist)
    print(f"  refused: {error.value}")
    with pytest.raises(PortError):
        subckt_ports("* no subcircuit\n", "channel")
