"""Headroom check of every device"""
from pathlib import Path

from rufmatch.netlist import subcircuit
from rufmatch import spice
from rufmatch.sizing.devices import thermal_voltage

# Least drain-source voltage, in thermal voltages, of a saturated device or mirror diode
MINIMUM_VT = 4.0


class HeadroomError(ValueError):
    """A design with a device too close to triode."""


def drain_source(block, voltages):
    """VDS of every device (VSD for PMOS), a series stack taken as one device."""
    table = {}
    for device in block["devices"]:
        for net in (device["d"], device["s"]):
            if net not in voltages:
                raise HeadroomError(f"{device['name']}: no voltage for net {net}")
        vds = voltages[device["d"]] - voltages[device["s"]]
        table[device["name"]] = -vds if "pmos" in device["model"] else vds
    return table


def shortfalls(table, temp):
    """Devices whose VDS is under the minimum at this temperature."""
    limit = MINIMUM_VT * thermal_voltage(temp)
    return {name: vds for name, vds in table.items() if not vds >= limit}


def operating_point(block, name, corner, temp, vdd, folder, ibias=1e-9):
    """Node voltages of a block at rest, with an ideal bias current."""
    nets = sorted({d[k] for d in block["devices"] for k in ("d", "g", "s")} - set(block["ports"]))
    deck = f"* {name} operating point\n" + spice.header(corner, temp)
    deck += subcircuit(name, block)
    deck += f"vdd vdd 0 {vdd}\nibias ibias 0 {ibias}\n"
    deck += f"xdut {' '.join('0' if p == 'vss' else p for p in block['ports'])} {name}\n"
    deck += ".control\nop\n"
    for net in block["ports"]:
        if net != "vss":
            deck += f"echo \"{net} = $&v({net})\"\n"
    for net in nets:
        deck += f"echo \"{net} = $&v(xdut.{net})\"\n"
    deck += ".endc\n.end\n"
    voltages = spice.run(deck, folder, "op")
    voltages["vss"] = 0.0
    return voltages


def check(block, name, conditions, folder, refuse=True, skip=()):
    """VDS of every device at each condition; refuse the design where one falls short.

    Devices in skip carry no saturated current at rest by design; their VDS is recorded, not held.
    """
    # solve every condition, one run per core
    def solve(condition):
        corner, temp, vdd = condition
        return operating_point(block, name, corner, temp, vdd, Path(folder) / f"{corner}_{temp}C_{vdd}V")
    solved = spice.parallel(solve, conditions)

    report = []
    for (corner, temp, vdd), voltages in zip(conditions, solved):
        every = drain_source(block, voltages)
        table = {device: vds for device, vds in every.items() if device not in skip}
        short = shortfalls(table, temp)
        least = min(table, key=table.get)
        report.append({"corner": corner, "temp": temp, "vdd": vdd,
                       "limit_v": MINIMUM_VT * thermal_voltage(temp),
                       "least_device": least, "least_v": table[least],
                       "short": short, "skipped": {device: every[device] for device in skip if device in every},
                       "nodes": voltages})
        print(f"headroom {corner} {temp} C {vdd} V: least {least} {table[least]:.3f} V"
              + (f", short: {', '.join(sorted(short))}" if short else ""))
        if short and refuse:
            raise HeadroomError(f"{name} at {corner}, {temp} C, {vdd} V: VDS under "
                                f"{MINIMUM_VT:g} Vt for " + ", ".join(f"{k} ({v:.3f} V)" for k, v in sorted(short.items())))
    return report
