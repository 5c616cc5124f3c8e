"""Project benches run on a schematic"""
from pathlib import Path

from rufmatch.netlist import subcircuit
from rufmatch.powerup import RAMP_S
from rufmatch import spice


def bench_deck(block, name, bench, corner="tt", temp=27, vdd=1.2, extra=""):
    """A bench deck with the kit's models and the block's subcircuit in place."""
    lines = Path(bench).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{bench} has no title line")
    body = "\n".join(lines[1:]).replace("{vdd}", f"{vdd}")
    head = spice.header(corner, temp) + f".param ramp={RAMP_S:g}\n"
    return lines[0] + "\n" + head + subcircuit(name, block) + extra + body + "\n"


def run_bench(block, name, bench, folder, corner="tt", temp=27, vdd=1.2, extra=""):
    """Figures that a bench prints for a schematic."""
    return spice.run(bench_deck(block, name, bench, corner, temp, vdd, extra), folder, Path(bench).stem)


# Relative tolerances of the prediction against simulation; each catches a factor of 2
# in a current and a swap of C1 and C2, which moves Q by a factor of 4
TOLERANCE = {"f0_hz": 0.05, "q": 0.10, "peak_ohm": 0.05}


def misses(predicted, simulated, tolerance=TOLERANCE):
    """Figures whose prediction lies outside the tolerance of the simulation."""
    found = {}
    for key, limit in tolerance.items():
        if key not in predicted or key not in simulated:
            raise KeyError(f"figure {key} is missing")
        p, s = float(predicted[key]), float(simulated[key])
        if not (s > 0 and p > 0):
            raise ValueError(f"figure {key} is not a positive number ({p}, {s})")
        error = abs(p - s) / s
        if not error <= limit:
            found[key] = error
    return found
