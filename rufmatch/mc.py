"""Mismatch rows over many samples"""
import csv
import dataclasses
import json
import math
import re
import statistics
import tomllib
from pathlib import Path

import numpy as np
from scipy import stats

from rufmatch import records

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "channel.limits.toml"

# Rows of the specification that the mc run samples
ROWS = ("gain_sigma", "zero_shift")

CONFIDENCE = 0.95

# Resample with a fixed generator and count, so that a rerun gives the same interval
BOOTSTRAP_SEED = 16
RESAMPLES = 10000

# Relative difference that the order of summation can make between two computations of one statistic
SUMMATION = 1e-12

# Columns that signoff writes in spec/values.csv
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class MonteCarloError(RuntimeError):
    """A mismatch figure that cannot be computed or does not agree with signoff."""


class SampleError(MonteCarloError):
    """Samples that are missing, garbled or unsolved; problems holds (corner, seed, kind, text) of each."""

    def __init__(self, bench, problems):
        self.bench, self.problems = bench, list(problems)
        super().__init__(f"{bench}: " + "; ".join(describe(problem) for problem in self.problems))


def describe(problem):
    corner, seed, kind, text = problem
    where = " ".join(part for part in (corner, seed is not None and f"sample {seed}") if part)
    return f"{where} {kind}: {text}" if where else f"{kind}: {text}"


@dataclasses.dataclass(frozen=True)
class Row:
    """A mismatch row of the specification with its bench and limits."""

    name: str
    bench: str
    figure: str
    statistic: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    samples: int


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float


@dataclasses.dataclass
class Analysis:
    """The figures of one row at one corner."""

    row: Row
    corner: str
    values: list
    mean: float
    sigma: float
    interval: tuple
    statistic: list
    bootstrap: list
    verdict: str

    @property
    def count(self):
        return len(self.values)

    @property
    def margin(self):
        """Least distance of the statistic inside the row's limits; negative where it lies outside."""
        gaps = []
        if self.row.maximum is not None:
            gaps.append(self.row.maximum - max(self.statistic))
        if self.row.minimum is not None:
            gaps.append(min(self.statistic) - self.row.minimum)
        return min(gaps)


def read_limits(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"limits {path} cannot be read: {error}") from None


def rows(path=LIMITS, names=ROWS):
    """The named rows of the limits file, each with a sampled statistic."""
    limits = read_limits(path)
    found = {}
    for entry in limits.get("spec", []):
        if entry.get("name") in names:
            bench, _, figure = entry.get("figure", "").partition(".")
            if not figure or entry.get("statistic") not in ("sigma", "3sigma"):
                raise MonteCarloError(f"row {entry['name']} has no BENCH.FIGURE or no sigma or 3sigma statistic")
            if entry.get("min") is None and entry.get("max") is None:
                raise MonteCarloError(f"row {entry['name']} has no limit")
            found[entry["name"]] = Row(entry["name"], bench, figure, entry["statistic"], entry.get("min"),
                                       entry.get("max"), entry.get("unit", ""), tuple(entry.get("corners", ())),
                                       int(entry.get("samples", 0)))
    missing = [name for name in names if name not in found]
    if missing:
        raise MonteCarloError(f"limits {path} hold no row {', '.join(missing)}")
    return [found[name] for name in names]


def corners(path=LIMITS):
    """Temperature and supply of each corner of the limits file, by name."""
    try:
        return {entry["name"]: Corner(entry["name"], float(entry["temp"]), float(entry["vdd"]))
                for entry in read_limits(path).get("corner", [])}
    except (KeyError, TypeError, ValueError) as error:
        raise MonteCarloError(f"a corner of {path} lacks its name, temp or vdd: {error}") from None


def load_samples(bench, figure, corner, count, where=None):
    """Values of seeds 1..count at a corner, with the problem of each sample that gives none."""
    base = Path(where) if where else records.folder()
    expected = {records.name({"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd, "seed": seed}): seed
                for seed in range(1, count + 1)}
    values, problems = {}, []

    # list samples of this corner that were not asked for
    pattern = re.compile(rf"{re.escape(corner.name)}_temp[^_]+_vdd[^_]+_seed(\d+)\.json")
    for path in sorted((base / bench).glob(f"{corner.name}_*.json")):
        match = pattern.fullmatch(path.name)
        if match and path.name not in expected:
            problems.append((corner.name, int(match.group(1)), "was not asked for", f"{path.name} lies in {base / bench}"))

    # read each sample asked for
    for name, seed in expected.items():
        path = base / bench / name
        if not path.is_file():
            problems.append((corner.name, seed, "is missing", f"no record {path}"))
            continue
        try:
            record = records.read(path)
        except records.RecordError as error:
            problems.append((corner.name, seed, "is garbled", str(error)))
            continue
        if (record["bench"], record["corner"], record["seed"]) != (bench, corner.name, seed) or \
                (record["temp"], record["vdd"]) != (corner.temp, corner.vdd):
            problems.append((corner.name, seed, "is garbled", f"{path} holds the record of {record['bench']} at "
                             f"{record['corner']} {record['temp']:g} C {record['vdd']:g} V seed {record['seed']}"))
        elif not record["solved"]:
            problems.append((corner.name, seed, "did not solve", record["error"]))
        elif figure not in record["figures"]:
            problems.append((corner.name, seed, "is garbled", f"{path} has no figure {figure}"))
        else:
            values[seed] = float(record["figures"][figure])
    return [values[seed] for seed in sorted(values)], sorted(problems, key=lambda problem: problem[1])


def samples(bench, figure, corner, count, where=None):
    """Values of seeds 1..count at a corner; fail naming every sample that gives none."""
    values, problems = load_samples(bench, figure, corner, count, where)
    if problems:
        raise SampleError(bench, problems)
    return values


def rounding(text):
    """Half a unit in the last printed digit of a number."""
    match = re.fullmatch(r"[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?", text.strip())
    if not match or not (match.group(1) or match.group(2)):
        raise MonteCarloError(f"{text!r} is no number")
    try:
        return 0.5 * 10.0 ** (int(match.group(3) or 0) - len(match.group(2) or ""))
    except OverflowError:
        raise MonteCarloError(f"{text!r} is no finite number") from None


def signoff_values(path, row, corner, count):
    """The row's statistic at a corner from signoff's values.csv, as (value, printed text)."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise MonteCarloError(f"values {path} cannot be read: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise MonteCarloError(f"values {path} do not begin with the header {','.join(VALUES_HEADER)}")

    # pick the row's lines at the corner
    where = re.compile(rf"{re.escape(corner)}, {re.escape(row.statistic)} of (\d+) samples")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise MonteCarloError(f"values {path} line {number} has {len(line)} fields: {line}")
        if line[0] != row.name or not line[1].startswith(f"{corner},"):
            continue
        match = where.fullmatch(line[1])
        if not match or int(match.group(1)) != count or line[3] != row.unit:
            raise MonteCarloError(f"values {path} line {number} is not the {row.statistic} of {count} samples "
                                  f"in {row.unit} at {corner}: {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise MonteCarloError(f"values {path} line {number} has no number: {line[2]!r}") from None
        if not math.isfinite(value):
            raise MonteCarloError(f"values {path} line {number} has no finite value: {line[2]!r}")
        rounding(line[2])
        found.append((value, line[2]))
    wanted = 1 if row.statistic == "sigma" else 2
    if len(found) != wanted:
        raise MonteCarloError(f"values {path} hold {len(found)} lines of {row.name} at {corner}, not {wanted}")
    return found


def summary(values):
    """Mean and sample sigma (n - 1), as signoff computes them."""
    if len(values) < 2:
        raise MonteCarloError(f"a sigma needs 2 samples or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def sigma_interval(sigma, count, confidence=CONFIDENCE):
    """Chi-square interval of a sample sigma of count normal samples."""
    tail = (1 - confidence) / 2
    freedom = count - 1
    return (sigma * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def three_sigma(mean, sigma):
    return [mean - 3 * sigma, mean + 3 * sigma]


def bootstrap(values, confidence=CONFIDENCE, seed=BOOTSTRAP_SEED, resamples=RESAMPLES):
    """Percentile intervals of mean - 3 sigma and of mean + 3 sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MonteCarloError(f"a bootstrap needs 2 samples or more, not {values.size}")

    # draw every resample at once
    picks = np.random.default_rng(seed).integers(0, values.size, size=(resamples, values.size))
    drawn = values[picks]
    means, sigmas = drawn.mean(axis=1), drawn.std(axis=1, ddof=1)
    tail = (1 - confidence) / 2
    return [tuple(float(bound) for bound in np.quantile(ends, [tail, 1 - tail]))
            for ends in (means - 3 * sigmas, means + 3 * sigmas)]


def verdict(row, interval=None, bootstrap=None, mean=None):
    """"shown" where the whole confidence interval lies inside the row's limits, else "not shown"."""
    if row.statistic == "sigma":
        low, high = interval
    else:
        low, high = bootstrap[0][0], bootstrap[1][1]

        # widen to mean -/+ 3 times the upper bound of sigma, because a percentile bootstrap of few
        # samples is far too narrow
        if mean is not None and interval is not None:
            low, high = min(low, mean - 3 * interval[1]), max(high, mean + 3 * interval[1])
    inside = (row.minimum is None or low >= row.minimum) and (row.maximum is None or high <= row.maximum)
    return "shown" if inside else "not shown"


def compare(row, corner, own, theirs):
    """Fail where an own statistic and signoff's differ by more than values.csv's rounding."""
    for mine, (value, text) in zip(own, theirs):
        # allow 1e-12 of the value too, because another order of summation over hundreds of samples
        # moves the last digits
        allowed = rounding(text) + SUMMATION * max(abs(mine), abs(value))
        if abs(mine - value) > allowed:
            raise MonteCarloError(f"{row.name} at {corner}: own {row.statistic} {mine!r} and signoff's {text} "
                                  f"differ by {abs(mine - value):.3g}, more than {allowed:.3g}")


def analyse(row, corner, values, theirs=None):
    """Every figure of a row at a corner; with signoff's values, both must agree."""
    mean, sigma = summary(values)
    interval = sigma_interval(sigma, len(values))
    if row.statistic == "sigma":
        statistic, intervals = [sigma], []
    else:
        statistic, intervals = three_sigma(mean, sigma), bootstrap(values)
    if theirs is not None:
        compare(row, corner, statistic, theirs)
    return Analysis(row, corner, list(values), mean, sigma, interval, statistic, intervals,
                    verdict(row, interval, intervals, mean))


def exit_failures(rows, codes):
    """A failure of each row whose signoff sim exited non-zero, because a run that failed is never a pass."""
    return [(row.name, None, None, "failed", f"signoff sim of {row.bench} exited {codes[row.bench]}")
            for row in rows if codes.get(row.bench)]


def worst(analyses):
    """The analysis of the corner with the least margin to the limits; the first of equals."""
    if not analyses:
        raise MonteCarloError("no corner to choose the worst from")
    return min(analyses, key=lambda analysis: analysis.margin)


def last_signoff(report_path, values_path, row):
    """The row's statistic by corner in the last signoff run, from its values.csv, held to its report.json."""
    try:
        report = json.loads(Path(report_path).read_text())
        figure = float(report["figures"][f"spec.{row.name}"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MonteCarloError(f"report {report_path} gives no figure spec.{row.name}: {error!r}") from None
    found = {corner: [value for value, _ in signoff_values(values_path, row, corner, row.samples)]
             for corner in row.corners}

    # check that both files come from one run: the report holds the worst value of the table
    if not any(math.isclose(value, figure, rel_tol=1e-12) for values in found.values() for value in values):
        raise MonteCarloError(f"report {report_path} gives {row.name} = {figure!r}, which {values_path} "
                              "does not hold, so the two come from different runs")
    return found
