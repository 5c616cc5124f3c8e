"""Bias mirror copy ratio"""
import copy

from rufmatch.netlist import subcircuit
from rufmatch import spice
from rufmatch.sizing.bandpass import currents


def probed(block):
    """The block with zero-volt probes in the drains of the I_E0 mirror."""
    block = copy.deepcopy(block)
    for device in block["devices"]:
        if device["name"] == "MN0":
            device["d"] = "probe_diode"
            device["g"] = "nbias"
        if device["name"] == "MN1":
            device["d"] = "probe_sink"
    text = subcircuit("bandpass", block).replace(
        ".ends bandpass", "vdiode nbias probe_diode 0\nvsink bp probe_sink 0\n.ends bandpass")
    return text


def test_ie0_copy_ratio_at_ff(design, run_folder):
    values = design["values"]
    expected = values["mn1_units"] / values["mn0_units"]
    deck = "* mirror ratio\n" + spice.header("ff", 27)
    deck += probed(design["bandpass"])
    deck += "vdd vdd 0 1.2\nibias ibias 0 1n\nxdut vdd 0 ibias bp bandpass\n"
    deck += ".control\nop\n"
    deck += "echo \"diode = $&i(v.xdut.vdiode)\"\necho \"sink = $&i(v.xdut.vsink)\"\n.endc\n.end\n"
    print("running the bandpass at rest at ff")
    figures = spice.run(deck, run_folder, "mirror")
    ratio = figures["sink"] / figures["diode"]
    design_current = currents(values)["I_E0"]
    print(f"  I_E0 {figures['sink'] * 1e9:.4f} nA (design {design_current * 1e9:.4f}), ratio {ratio:.4f} (design {expected:.4f})")
    assert abs(ratio / expected - 1) <= 0.05
    assert abs(figures["sink"] / design_current - 1) <= 0.05
