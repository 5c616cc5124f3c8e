"""Start-up from zero current"""
import pytest

from rufmatch.netlist import subcircuit
from rufmatch import spice
from rufmatch.sizing.headroom import operating_point

# Nets held at the zero-current state for the first iterations: NMOS gates low, PMOS gates high
ZERO_STATE = {"bp": 0.0, "n1": 0.0, "x1": 0.0, "nbias": 0.0, "vnc": 0.0, "vpc": "vdd", "p1": "vdd", "p2": "vdd", "ibias": "vdd"}


@pytest.mark.parametrize("corner, temp, vdd", [("ss", 0, 1.08), ("tt", 27, 1.2), ("ff", 70, 1.32)])
def test_bandpass_leaves_the_zero_current_state(design, run_folder, corner, temp, vdd):
    block = design["bandpass"]
    rest = operating_point(block, "bandpass", corner, temp, vdd, run_folder / "op")

    # solve again from the zero-current state
    hold = {net: (vdd if volts == "vdd" else volts) for net, volts in ZERO_STATE.items()}
    deck = "* start-up\n" + spice.header(corner, temp) + subcircuit("bandpass", block)
    deck += f"vdd vdd 0 {vdd}\nibias ibias 0 1n\nxdut vdd 0 ibias bp bandpass\n"
    deck += ".nodeset " + " ".join(f"v({net if net in block['ports'] else 'xdut.' + net})={volts}"
                                   for net, volts in hold.items()) + "\n"
    deck += ".control\nop\n"
    deck += "echo \"bp = $&v(bp)\"\necho \"n1 = $&v(xdut.n1)\"\necho \"vpc = $&v(xdut.vpc)\"\n.endc\n.end\n"
    print(f"solving the bandpass from the zero-current state at {corner}, {temp} C, {vdd} V")
    start = spice.run(deck, run_folder / "zero", "startup")
    for net in ("bp", "n1", "vpc"):
        print(f"  {net} {start[net]:.4f} V, rest {rest[net]:.4f} V")
        assert abs(start[net] - rest[net]) < 0.002
