"""Pair offset under a threshold gradient"""
import argparse
import json
import math
import numbers
import sys
from pathlib import Path

from rufmatch.netlist import number
from rufmatch import spice

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "work" / "gradient"

# Threshold gradient, V per um, and the limit on the pair's input offset, V
GRADIENT = 1e-4
LIMIT = 1e-4

PAIR = ("M1", "M2")
AXES = ("x", "y")
VDD = 1.2

# Gate common mode and drain voltage of the testbench, V. The NMOS pair serves the upper part of the
# buffer's 0.2 V to 0.6 V input range and a PMOS pair the lower part; the drains sit where a mirror
# load one gate-source voltage from the far rail would hold them.
BIAS = {"nmos": {"common_mode": 0.5, "drain": 0.8},
        "pmos": {"common_mode": 0.3, "drain": 0.4}}

# Resolve a fraction of a microvolt. At 0.25 uA a side a microvolt moves a drain current by about
# 8 pA, so the current tolerance sits far below that and the voltage tolerance at a nanovolt. An
# abstol of 1e-15 A leaves the kit's PMOS without a solution on parts of the sweep.
OPTIONS = ".options reltol=1e-7 abstol=1e-14 vntol=1e-9\n"

# Sweeps of the differential gate voltage as (half range, step), V: the coarse one finds the
# crossing, the fine one about it places it by interpolation
COARSE = (0.1, 5e-4)
FINE = (1e-3, 2e-6)

# Agreement of a simulated offset with the centroid arithmetic
AGREEMENT = 0.10


class GradientError(RuntimeError):
    """A pair, a unit list or a run from which no offset can be found."""


def is_pmos(device):
    return "pmos" in device["model"]


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def unit_fields(unit):
    """Device name and gate centre in nm of a unit, given as an object or a (device, x, y) tuple."""
    if hasattr(unit, "device"):
        name, x, y = unit.device, getattr(unit, "x", None), getattr(unit, "y", None)
    elif isinstance(unit, (tuple, list)) and len(unit) == 3:
        name, x, y = unit
    else:
        raise GradientError(f"unit {unit!r} gives no device name and gate centre")
    for value in (x, y):
        if not is_number(value):
            raise GradientError(f"unit {unit!r} has no finite gate centre")
    if not isinstance(name, str):
        raise GradientError(f"unit {unit!r} names no device")
    return name, float(x), float(y)


def pair_devices(block):
    """M1 and M2 of a block, which must be equal single-segment devices on one source, and the tail current."""
    found = {device.get("name"): device for device in block.get("devices", [])}
    missing = [name for name in PAIR if name not in found]
    if missing:
        raise GradientError(f"the block has no device {', '.join(missing)}")
    first, second = (found[name] for name in PAIR)

    # refuse an unequal pair
    for key in ("model", "w", "l", "ng", "units", "series"):
        if first.get(key) != second.get(key):
            raise GradientError(f"M1 and M2 differ in {key} ({first.get(key)} and {second.get(key)})")
    if first.get("series", 1) != 1:
        raise GradientError(f"M1 has {first['series']} segments in series; the testbench draws one per unit")
    if first["s"] != second["s"]:
        raise GradientError(f"M1 and M2 have no common source ({first['s']} and {second['s']})")

    tail = block.get("tail_current")
    if not (is_number(tail) and tail > 0):
        raise GradientError(f"the block's tail current {tail!r} is not a positive number")
    return first, second, float(tail)


def positions(units, block):
    """Gate centres (x, y) in nm of the units of M1 and M2, counted against the block."""
    first, _, _ = pair_devices(block)
    places = {name: [] for name in PAIR}
    for unit in units:
        name, x, y = unit_fields(unit)
        if name not in places:
            raise GradientError(f"a unit of {name!r}, which is not a device of the pair")
        places[name].append((x, y))

    # require every unit of the design, and no more
    for name in PAIR:
        if len(places[name]) != first["units"]:
            raise GradientError(f"{name}: {len(places[name])} units in the list, {first['units']} in the design")
    return places


def axis_index(axis):
    if axis not in AXES:
        raise GradientError(f"axis {axis!r} is neither x nor y")
    return AXES.index(axis)


def centroid_offset(units, block, axis, gradient=GRADIENT):
    """First-order offset Vg1 - Vg2 in V: the gradient times the distance between the two centroids.
    A rise in |Vt| asks for more gate drive, which is a higher gate on an NMOS and a lower one on a PMOS."""
    index = axis_index(axis)
    first, _, _ = pair_devices(block)
    places = positions(units, block)
    centroids = [sum(p[index] for p in places[name]) / len(places[name]) for name in PAIR]
    sign = -1 if is_pmos(first) else 1
    return sign * gradient * (centroids[0] - centroids[1]) / 1000


def deck(units, block, axis, gradient=GRADIENT, corner="tt", temp=27, models=None):
    """The testbench: one kit device per unit, each behind its own gate source, swept across the pair."""
    index = axis_index(axis)
    first, _, tail = pair_devices(block)
    places = positions(units, block)
    pmos = is_pmos(first)
    bias = BIAS["pmos" if pmos else "nmos"]
    text = f"* pair offset under a threshold gradient along {axis}\n"
    text += spice.header(corner, temp, models) + OPTIONS

    # supply and symmetric gate drive about the common mode
    text += f"vdd vdd 0 {VDD}\nvcm cm 0 {bias['common_mode']}\nvdiff diff 0 0\n"
    text += "egate1 g1 cm diff 0 0.5\negate2 g2 cm diff 0 -0.5\n"

    # drains held by sources that measure their currents
    text += f"vdrain1 d1 0 {bias['drain']}\nvdrain2 d2 0 {bias['drain']}\n"

    # ideal tail current at the common source
    text += f"itail vdd s {tail:.9e}\n" if pmos else f"itail s 0 {tail:.9e}\n"
    bulk = "vdd" if pmos else "0"

    # Shift each unit's |Vt| by the gradient from the middle of all units, so that the common mode
    # stays where it is stated. A higher |Vt| is a lower gate on an NMOS and a higher one on a PMOS.
    centre = sum(p[index] for name in PAIR for p in places[name]) / sum(len(places[name]) for name in PAIR)
    size = f"w={number(first['w'])} l={number(first['l'])} ng={first.get('ng', 1)}"
    for name, drain, gate in (("M1", "d1", "g1"), ("M2", "d2", "g2")):
        for k, place in enumerate(places[name], 1):
            shift = gradient * (place[index] - centre) / 1000
            added = shift if pmos else -shift
            text += f"vshift_{name}_{k} gate_{name}_{k} {gate} {added:.12e}\n"
            text += f"x{name}_{k} {drain} gate_{name}_{k} s {bulk} {first['model']} {size}\n"

    # find the crossing coarsely, then interpolate it on a fine sweep about it
    text += ".control\n"
    text += f"dc vdiff {-COARSE[0]} {COARSE[0]} {COARSE[1]}\n"
    text += "let unbalance = i(vdrain1) - i(vdrain2)\n"
    text += "meas dc coarse when unbalance=0\n"
    text += f"let low = coarse - {FINE[0]}\nlet high = coarse + {FINE[0]}\n"
    text += f"dc vdiff $&low $&high {FINE[1]}\n"
    text += "let unbalance = i(vdrain1) - i(vdrain2)\n"
    text += "meas dc offset when unbalance=0\n"
    text += ".endc\n.end\n"
    return text


def offset(units, block, axis, gradient=GRADIENT, corner="tt", temp=27, folder=None, models=None):
    """Input offset Vg1 - Vg2 in V at which the drain currents of M1 and M2 are equal, under a linear
    threshold gradient (V per um) along axis x or y."""
    folder = Path(folder) if folder else WORK / axis
    text = deck(units, block, axis, gradient, corner, temp, models)

    # run, and name a coarse sweep that ran through all its points without a crossing
    try:
        figures = spice.run(text, folder, "offset")
    except spice.SpiceError as error:
        log = folder / "offset.out"
        words = " ".join(log.read_text(errors="replace").split()) if log.is_file() else ""
        points = round(2 * COARSE[0] / COARSE[1]) + 1
        if f"No. of Data Rows : {points} meas dc coarse when unbalance=0 failed!" in words:
            raise GradientError(f"the currents do not cross within {COARSE[0] * 1e3:g} mV of zero "
                                f"({folder / 'offset.sp'})") from error
        raise

    # refuse a missing or stray figure
    value, coarse = figures.get("offset"), figures.get("coarse")
    if value is None or coarse is None or not (math.isfinite(value) and math.isfinite(coarse)):
        raise GradientError(f"no offset in {folder / 'offset.out'}")
    if abs(value - coarse) > FINE[0]:
        raise GradientError(f"the fine crossing {value:.6e} V lies outside its sweep about {coarse:.6e} V")
    return value


def agrees(simulated, arithmetic, tolerance=AGREEMENT):
    """True where a simulated offset lies within the tolerance of a nonzero centroid arithmetic."""
    if not (math.isfinite(simulated) and math.isfinite(arithmetic)) or arithmetic == 0:
        raise GradientError(f"no relative comparison of {simulated!r} with {arithmetic!r}")
    return abs(simulated - arithmetic) <= tolerance * abs(arithmetic)


def misses(offsets, limit=LIMIT):
    """The axes whose offset exceeds the limit in size; an offset that is not a number is refused."""
    if not offsets:
        raise GradientError("no offsets to judge")
    found = {}
    for axis, value in offsets.items():
        if not is_number(value):
            raise GradientError(f"offset along {axis} is not a number ({value!r})")
        if not abs(value) <= limit:
            found[axis] = value
    return found


def check(cell, design, gds_dir, work=WORK, corner="tt", temp=27):
    """Offsets of one built cell along x and y, printed beside the centroid arithmetic; the axes past the limit."""
    # read the layout only here, so that offset() runs on synthetic units without a GDS reader
    from rufmatch.checks.centroid import read_units

    if cell not in design:
        raise GradientError(f"the design file has no block {cell}")
    block = design[cell]
    gds = Path(gds_dir) / f"{cell}.gds"
    if not gds.is_file():
        raise GradientError(f"{gds} is missing")
    units = read_units(gds, block)

    # simulate each axis
    offsets = {}
    for axis in AXES:
        offsets[axis] = offset(units, block, axis, corner=corner, temp=temp, folder=Path(work) / cell / axis)
        arithmetic = centroid_offset(units, block, axis)
        print(f"{cell}: {axis}: offset {offsets[axis] * 1e6:+.4f} uV, centroid arithmetic {arithmetic * 1e6:+.4f} uV")
    return misses(offsets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rufmatch.checks.gradient",
                                     description="Input offset of a built pair under a linear threshold gradient")
    parser.add_argument("--design", required=True, help="design file, such as build/sizing/channel.json")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--work", default=str(WORK), help="folder for the ngspice runs")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    print(f"gradient: {GRADIENT * 1e3:g} mV/um along x and y, limit {LIMIT * 1e3:g} mV, {args.corner}, {args.temp:g} C")

    # read the design file
    try:
        design = json.loads(Path(args.design).read_text())
    except (OSError, ValueError) as error:
        print(f"gradient: FAIL, cannot read {args.design}: {error}")
        return 1

    # Judge every cell. Anything that stops a cell from running is a failure of that cell.
    failed = False
    for cell in args.cells:
        try:
            found = check(cell, design, args.gds_dir, args.work, args.corner, args.temp)
        except Exception as error:
            print(f"{cell}: FAIL, {type(error).__name__}: {error}")
            failed = True
            continue
        for axis, value in found.items():
            print(f"{cell}: FAIL, offset along {axis} is {value * 1e3:+.5f} mV, over {LIMIT * 1e3:g} mV")
        print(f"{cell}: {'FAIL' if found else 'pass'}")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
