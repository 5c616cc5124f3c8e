"""Netlist writer"""
import re

import pytest

from conftest import ROOT
from rufmatch import netlist


def test_no_written_device_is_longer_than_the_models_allow():
    files = sorted((ROOT / "build" / "netlists").glob("*.spice"))
    assert files, "no netlist was built"
    for path in files:
        print(f"reading {path.relative_to(ROOT)}")
        devices = 0
        for line in path.read_text().splitlines():
            if line.startswith("X") and ("nmos" in line or "pmos" in line):
                length = re.search(r"\bl=([0-9.]+)u", line)
                assert length, f"no length in {line}"
                assert float(length.group(1)) <= netlist.MAX_LENGTH
                devices += 1
        assert devices > 0


def device(**changes):
    base = {"name": "M", "model": "sg13_hv_nmos", "w": 1.0, "l": 10.0, "ng": 1, "units": 2,
            "series": 3, "d": "d", "g": "g", "s": "s", "b": "b"}
    base.update(changes)
    return base


def test_series_units_chain_from_source_to_drain():
    lines = netlist.unit_lines(device())
    assert len(lines) == 6
    assert lines[0].split()[1:4] == ["M_1_1", "g", "s"]
    assert lines[2].split()[1:4] == ["d", "g", "M_1_2"]


def test_segment_just_over_the_model_limit_fails():
    netlist.unit_lines(device(l=10.0))
    with pytest.raises(ValueError):
        netlist.unit_lines(device(l=10.01))


def test_unknown_model_fails():
    with pytest.raises(ValueError):
        netlist.unit_lines(device(model="nokit_nmos"))


def test_a_part_of_the_channel_keeps_its_own_groups(design):
    print("taking the rectifier's devices out of the design's channel")
    block = netlist.channel_part(design, ("T5", "T6", "T6C", "T7", "T8", "MR0", "MR1"),
                                 ["vdd", "vss", "ibias", "vpc", "bp", "out"])
    assert [d["name"] for d in block["devices"]] == ["T5", "T6", "T6C", "T7", "T8", "MR0", "MR1"]
    assert block["matched"] == [["T7", "T8"], ["MR0", "MR1"]] and block["caps"] == []


@pytest.mark.parametrize("names,ports,message", [
    (("T7", "NOKIT1"), ["r", "vss"], "no devices"),
    (("T7",), ["r", "vss", "out"], "reach no device"),
])
def test_a_part_with_a_missing_device_or_an_idle_port_fails(design, names, ports, message):
    print(f"taking {names} with ports {ports}")
    with pytest.raises(ValueError, match=message):
        netlist.channel_part(design, names, ports)
    with pytest.raises(KeyError, match="no 'channel' block"):
        netlist.channel_part({}, names, ports)
