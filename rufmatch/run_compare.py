"""Figures of two sign-off runs side by side"""
import math
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from rufmatch.powerup import MOS_MODELS
from rufmatch.run_times import kind_of
from rufmatch.spice import FIGURE

# Solve tolerances of every bench, and the smallest bias current that sets a small-signal figure (I_E0)
RELTOL, VNTOL, ABSTOL_A, SMALLEST_A = 1e-5, 1e-6, 1e-13, 0.2e-9

# The supply current, which sums a branch of every device on the supply
SUPPLY_FIGURE = "iq_na"

# Figures that a kind of run stopped printing on purpose, because no row reads them there
DROPPED = {("ac", "sample"): {"peak_ohm", "f0_hz", "low_hz", "high_hz", "q"}}


class CompareError(RuntimeError):
    """Two runs that cannot be compared."""


@dataclass
class Figure:
    """One printed figure: its value and the size of its last printed digit."""
    value: float
    step: float


def parse(text):
    """The figure of a printed number, with the unit of its last digit."""
    try:
        number = Decimal(text)
    except InvalidOperation:
        raise CompareError(f"no number: {text!r}") from None
    if not number.is_finite():
        raise CompareError(f"no finite number: {text!r}")
    return Figure(float(number), float(Decimal(1).scaleb(number.as_tuple().exponent)))


def read_log_lines(lines, where="a run"):
    """The figures of printed lines; a name printed twice fails."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise CompareError(f"{where} prints {match.group(1)} twice")
            figures[match.group(1)] = parse(match.group(2))
    return figures


def read_log(path):
    """The figures of a run's log."""
    return read_log_lines(Path(path).read_text().splitlines(), path)


def read_spec(folder):
    """Every run's figures under a signoff spec folder, by (bench, run)."""
    folder = Path(folder)
    runs = {}
    for log in sorted(folder.glob("*/*/command.log")):
        runs[(log.parent.parent.name, log.parent.name)] = read_log(log)
    if not runs:
        raise CompareError(f"{folder} holds no run log")
    return runs


def supply_devices(text, supply="vdd"):
    """How many MOS devices of a netlist have a terminal on the supply net or one of its pieces."""
    count = 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1].lower() == "x" and fields[5] in MOS_MODELS and any(
                node == supply or node.startswith(supply + "__") for node in fields[1:5]):
            count += 1
    return count


def tolerance(name, before, after, shift=None, branches=1):
    """How far two solutions of one circuit may set a figure apart: twice the solve tolerance of its kind, and
    half the last printed digit of each. A percentage of the tone shift (given as (rest, shift) in volts) moves
    by the tolerance of the rest output over the shift. A current that sums the branches of several devices,
    each converged within abstol, moves by abstol for each."""
    size = max(abs(before.value), abs(after.value))
    if name.endswith("_pct") and shift is not None:
        solve = 100 * 2 * (VNTOL + RELTOL * abs(shift[0])) / abs(shift[1])
    elif name.endswith("_v"):
        solve = 2 * (VNTOL + RELTOL * size)
    elif name.endswith("_na"):
        solve = 2 * (branches * ABSTOL_A * 1e9 + RELTOL * size)
    elif name.endswith("_pa"):
        solve = 2 * (ABSTOL_A * 1e12 + RELTOL * size)
    elif name.endswith("_db"):
        solve = 20 * math.log10(1 + 2 * (RELTOL + ABSTOL_A / SMALLEST_A))
    else:
        solve = 2 * (RELTOL + ABSTOL_A / SMALLEST_A) * size
    return solve + (before.step + after.step) / 2


def tone_shift(figures):
    """The rest output and the tone shift of a shift or tone run's figures, in volts, or None."""
    if "v0_nominal_v" in figures and "vtone_nominal_v" in figures:
        rest = figures["v0_nominal_v"].value
        shift = figures["vtone_nominal_v"].value - rest
        if shift > 0:
            return rest, shift
    return None


@dataclass
class Row:
    bench: str
    run: str
    name: str
    before: float
    after: float
    limit: float
    spread: float = None

    @property
    def difference(self):
        return self.after - self.before

    @property
    def agrees(self):
        return abs(self.difference) <= self.limit


def compare(before, after, again=None, branches=None):
    """Rows of every figure of every run in both, and the figures dropped on purpose; a run or figure that only
    one of them holds fails. Given a second run of the earlier kind (again), each figure may also move by as much
    as the two earlier runs put it apart, which is how far the path before the cut reproduces its own figure
    from one run to the next. branches gives, for each run that prints the supply current, how many devices
    that current sums; a run without it fails."""
    if set(before) != set(after) or (again is not None and set(again) != set(before)):
        only = sorted((set(before) ^ set(after)) | (set(before) ^ set(again or before)))
        raise CompareError(f"runs held by only one side: {only[:5]}{' ...' if len(only) > 5 else ''}")
    rows, dropped = [], []
    for key in sorted(before):
        bench, run = key
        allowed = DROPPED.get((bench, kind_of(run)), set())
        names = set(before[key]) | set(after[key])
        shift = tone_shift(before[key])
        for name in sorted(names):
            if name in before[key] and name in after[key]:
                old, new = before[key][name], after[key][name]
                count = 1
                if name == SUPPLY_FIGURE:
                    if not branches or not branches.get(key):
                        raise CompareError(f"{bench} {run} prints the supply current, and its devices are not counted")
                    count = branches[key]
                limit = tolerance(name, old, new, shift, count)
                spread = None
                if again is not None:
                    if name not in again[key]:
                        raise CompareError(f"{bench} {run} prints {name} only in the first earlier run")
                    spread = abs(again[key][name].value - old.value)
                    limit += spread
                rows.append(Row(bench, run, name, old.value, new.value, limit, spread))
            elif name in allowed and name not in after[key]:
                dropped.append((bench, run, name))
            else:
                side = "after" if name in after[key] else "before"
                raise CompareError(f"{bench} {run} prints {name} only {side} the cut")
    return rows, dropped


def worst(rows):
    """The row farthest outside, or nearest to, its limit."""
    if not rows:
        raise CompareError("no figure to compare")
    return max(rows, key=lambda row: abs(row.difference) / row.limit if row.limit > 0 else math.inf)
