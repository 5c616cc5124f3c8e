"""Device figures from short ngspice sweeps"""
import math
from pathlib import Path

from rufmatch.netlist import unit_lines
from rufmatch import spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def is_pmos(device):
    return "pmos" in device["model"]


def placed(device, **nets):
    """A copy of a device on other nets, one unit per line as in the block."""
    copy = dict(device)
    copy.update(nets)
    return "\n".join(unit_lines(copy)) + "\n"


def gate_sweep(device, current, corner, temp, folder, vd, vs=0.0, vb=0.0, vdd=1.2):
    """Gate voltage at a drain current and the subthreshold slope factor there.

    The device sits with fixed drain, source and bulk voltages. For a PMOS the
    voltages are taken from vdd downwards (vd = 0.3 means vdd - 0.3).
    """
    vt = thermal_voltage(temp)
    pmos = is_pmos(device)
    top = f"{vdd}" if pmos else "0"
    sign = -1 if pmos else 1

    # sweep the gate in fine steps
    deck = "* gate sweep\n" + spice.header(corner, temp)
    deck += f"vd d 0 {vdd - vd if pmos else vd}\n"
    deck += f"vs s 0 {vdd - vs if pmos else vs}\n"
    deck += f"vb b 0 {vdd - vb if pmos else vb}\n"
    deck += f"vg g 0 {top}\n"
    deck += placed(device, d="d", g="g", s="s", b="b", name="M")
    deck += ".control\n"
    deck += f"dc vg {vdd} 0 -0.0005\n" if pmos else f"dc vg 0 {vdd} 0.0005\n"
    deck += f"let id = {sign}*(-i(vd))\n"
    deck += f"meas dc vg_at when id={current:.6e}\n"
    deck += f"meas dc vg_up when id={current * 1.1:.6e}\n"
    deck += ".endc\n.end\n"
    figures = spice.run(deck, folder, "gate")
    vgate = figures["vg_at"]
    step = abs(figures["vg_up"] - vgate)
    if step <= 0:
        raise spice.SpiceError(f"{device['name']}: gate sweep gave no slope")

    # convert to source-referred values
    vgs = (vdd - vgate - vs) if pmos else (vgate - vs)
    slope = step / (vt * math.log(1.1))
    return {"vgs": vgs, "n": slope}


def follower_kappa(device, current, corner, temp, folder, vsource, vdd=1.2):
    """Gate coupling factor of a follower: gate over source transconductance."""
    vt = thermal_voltage(temp)
    gate = gate_sweep(device, current, corner, temp, Path(folder) / "gate", vd=vdd, vs=vsource)
    deck = "* source sweep\n" + spice.header(corner, temp)
    deck += f"vd d 0 {vdd}\nvg g 0 {gate['vgs'] + vsource}\nvs s 0 {vsource}\n"
    deck += placed(device, d="d", g="g", s="s", b="0", name="M")
    deck += ".control\n"
    deck += f"dc vs {vsource - 0.02} {vsource + 0.02} 0.0002\n"
    deck += "let id = i(vs)\n"
    deck += f"meas dc vs_at when id={current:.6e}\n"
    deck += f"meas dc vs_down when id={current / 1.1:.6e}\n"
    deck += ".endc\n.end\n"
    figures = spice.run(deck, Path(folder) / "source", "source")
    source_slope = abs(figures["vs_down"] - figures["vs_at"]) / (vt * math.log(1.1))
    return {"vgs": gate["vgs"], "kappa": source_slope / gate["n"], "source_n": source_slope}


def drain_conductance(lines, node, vnode, corner, temp, folder, supplies):
    """Small-signal conductance and capacitance into a node, with its other nodes held."""
    deck = "* drain sweep\n" + spice.header(corner, temp)
    for net, volts in supplies.items():
        deck += f"v{net} {net} 0 {volts}\n"
    deck += f"vnode {node} 0 dc {vnode} ac 1\n" + lines
    deck += ".control\n"
    deck += f"dc vnode {vnode - 0.01} {vnode + 0.01} 0.01\n"
    deck += "let inode = -i(vnode)\n"
    deck += "let g = (inode[2]-inode[0])/0.02\n"
    deck += "let idc = inode[1]\n"
    deck += "echo \"g = $&g\"\necho \"idc = $&idc\"\n"
    deck += "ac lin 1 1k 1k\n"
    deck += "let c = -imag(i(vnode))/(2*pi*1e3)\n"
    deck += "echo \"c = $&c\"\n"
    deck += ".endc\n.end\n"
    figures = spice.run(deck, folder, "drain")
    return figures


def diode_voltage(device, current, corner, temp, folder, vdd=1.2):
    """Gate voltage of a diode-connected device carrying a current (VSG for PMOS)."""
    pmos = is_pmos(device)
    deck = "* diode\n" + spice.header(corner, temp)
    deck += f"vdd vdd 0 {vdd}\n"
    if pmos:
        deck += f"idiode g 0 {current:.6e}\n" + placed(device, d="g", g="g", s="vdd", b="vdd", name="M")
    else:
        deck += f"idiode vdd g {current:.6e}\n" + placed(device, d="g", g="g", s="0", b="0", name="M")
    deck += ".control\nop\necho \"vg = $&v(g)\"\n.endc\n.end\n"
    volts = spice.run(deck, folder, "diode")["vg"]
    return vdd - volts if pmos else volts


def unit_capacitance(cap, corner, temp, folder):
    """Capacitance of one MIM unit at a corner, from an AC run of the kit's model."""
    deck = "* mim unit\n" + spice.header(corner, temp)
    deck += f"vac top 0 dc 0 ac 1\nXC top 0 cap_cmim w={cap['w']}u l={cap['l']}u\n"
    deck += ".control\nac lin 1 1k 1k\nlet c = abs(i(vac))/(2*pi*1e3)\necho \"c = $&c\"\n.endc\n.end\n"
    return spice.run(deck, folder, "mim")["c"]
