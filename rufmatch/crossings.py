"""Crossing study of the channel"""
import math
import re
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from rufmatch import records
from rufmatch.pages import list_table

CONFIG = "signoff/crossings.toml"
OUT = Path("build") / "crossings"


class CrossingError(RuntimeError):
    """A study that cannot be read or judged."""


LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "channel.limits.toml"


def window(row, path=LIMITS):
    """The min and max of a row of the limits file."""
    try:
        entry = next(entry for entry in tomllib.loads(Path(path).read_text()).get("spec", [])
                     if entry.get("name") == row)
        return float(entry["min"]), float(entry["max"])
    except (OSError, tomllib.TOMLDecodeError, StopIteration, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"limits {path} give no window of {row}: {error!r}") from None


# Windows of the rows centre_frequency and q, both ends inside
F0_WINDOW_HZ = window("centre_frequency")
Q_WINDOW = window("q")

# The proportional bias is 1 nA at 27 C. The bench prints it to six digits, so a deviation beyond
# 1e-4 is a fault of the bench, not rounding.
BIAS_NA = 1.0
KELVIN = 273.15
REFERENCE_C = 27.0
BIAS_TOLERANCE = 1e-4

TEMPS = (0, 27, 70)
VDDS = (1.08, 1.2, 1.32)
PROCESS = ("tt", "ss", "ff")

# Figures that each bench must give where its record is solved
NEEDED = {"ac": ("f0_hz", "q"), "ac_ptat": ("f0_hz", "q", "bias_na"),
          "op": ("iq_na", "out_v", "r_diode_pa"), "tone": ("v0_nominal_v", "vtone_nominal_v", "ripple_pct"),
          "shift": ("v0_v", "v0_nominal_v", "vtone_nominal_v", "zero_shift_pct")}

# The tone bench refuses a nominal whose tone output does not lie above its rest output, and names both
REFUSAL = re.compile(r"tone output (\S+) V does not lie above the rest output (\S+) V")

# Rules of a stop
UNSOLVED = "no solved run"
NO_RECORD = "no usable record"
TONE_LOW = "tone output not above the rest output"
F0_OUT = "f0 outside its window with the proportional bias"
Q_OUT = "Q outside its window with the proportional bias"


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class Run:
    """One signoff sim of some benches at every crossing of its corners, temperatures and supplies."""
    name: str
    benches: tuple
    corners: tuple
    temps: tuple
    vdds: tuple

    def points(self):
        return [Point(c, float(t), float(v)) for c, t, v in product(self.corners, self.temps, self.vdds)]

    def command(self, jobs, config=CONFIG, out=OUT):
        return ["signoff", "sim", config, *self.benches, "--corner", ",".join(self.corners), "--samples", "0",
                "--at", "temp=" + ",".join(f"{t:g}" for t in self.temps),
                "--at", "vdd=" + ",".join(f"{v:g}" for v in self.vdds),
                "-j", str(jobs), "--out", str(Path(out) / "sim" / self.name)]


# The runs of the study. tt_bcs and tt_wcs also run at 27 C, where the ratio of their f0 is taken from.
RUNS = (
    Run("process", ("ac", "ac_ptat", "op", "tone"), PROCESS, TEMPS, VDDS),
    Run("passive", ("ac", "ac_ptat", "op"), ("ss_bcs", "ff_wcs"), (27,), (1.2,)),
    Run("tt_bcs", ("ac", "ac_ptat", "op"), ("tt_bcs",), (0, 27), (1.2,)),
    Run("tt_wcs", ("ac", "ac_ptat", "op"), ("tt_wcs",), (27, 70), (1.2,)),
    Run("shift_ss", ("shift",), ("ss",), (0,), (1.08,)),
    Run("shift_ff", ("shift",), ("ff",), (70,), (1.08,)),
)


@dataclass
class Result:
    """The record of one bench at one point, or why there is none."""
    record: dict = None
    problem: str = None

    @property
    def solved(self):
        return self.record is not None and self.record["solved"]

    def figure(self, name):
        return self.record["figures"][name] if self.solved else None


@dataclass(frozen=True)
class Stop:
    point: Point
    bench: str
    rule: str
    figure: str


@dataclass
class Study:
    """Results of every bench asked at every point, in the order of the runs."""
    results: dict = field(default_factory=dict)

    def points(self):
        return list(dict.fromkeys(point for point, bench in self.results))

    def get(self, point, bench):
        return self.results.get((point, bench))


def asked(runs=RUNS):
    """Every (point, bench) that the runs ask for, in order, each once."""
    pairs = []
    for run in runs:
        for point in run.points():
            pairs += [(point, bench) for bench in run.benches]
    repeated = {pair for pair in pairs if pairs.count(pair) > 1}
    if repeated:
        raise CrossingError("runs ask twice for " + ", ".join(f"{b} at {p}" for p, b in sorted(repeated, key=str)))
    return pairs


def record_path(where, point, bench):
    return Path(where) / bench / records.name({"corner": point.corner, "temp": point.temp, "vdd": point.vdd,
                                               "seed": None})


def read_one(where, point, bench):
    """The record of a bench at a point; a missing, garbled or foreign record gives a problem naming the point."""
    path = record_path(where, point, bench)
    if not path.is_file():
        return Result(problem=f"{bench} at {point}: no record {path.name}")
    try:
        record = records.read(path)
    except records.RecordError as error:
        return Result(problem=f"{bench} at {point}: {error}")
    if record["bench"] != bench or record["corner"] != point.corner or record["seed"] is not None \
            or not math.isclose(record["temp"], point.temp) or not math.isclose(record["vdd"], point.vdd):
        return Result(problem=f"{bench} at {point}: record {path.name} holds {record['bench']} at "
                              f"{record['corner']} {record['temp']:g} C {record['vdd']:g} V seed {record['seed']}")
    if record["solved"]:
        missing = [name for name in NEEDED.get(bench, ()) if name not in record["figures"]]
        if missing:
            return Result(problem=f"{bench} at {point}: record {path.name} lacks {', '.join(missing)}")
    return Result(record=record)


def load(where, runs=RUNS):
    """The study as filed in a records folder."""
    return Study({(point, bench): read_one(where, point, bench) for point, bench in asked(runs)})


def inside(value, window):
    low, high = window
    return low <= value <= high


def expected_bias_na(temp):
    """The proportional bias at a temperature in C, 1 nA at 27 C."""
    return BIAS_NA * (temp + KELVIN) / (REFERENCE_C + KELVIN)


def tone_levels(result):
    """Tone and rest output of a tone run, solved or refused for a tone output not above the rest output."""
    if result is None or result.record is None:
        return None
    if result.solved:
        return result.figure("vtone_nominal_v"), result.figure("v0_nominal_v")
    match = REFUSAL.search(result.record["error"] or "")
    return (float(match.group(1)), float(match.group(2))) if match else None


def judge_point(study, point):
    """Stops of one point, in the order of its benches."""
    stops = []
    for (where, bench), result in study.results.items():
        if where != point:
            continue
        if result.problem:
            stops.append(Stop(point, bench, NO_RECORD, result.problem))
            continue

        # judge the tone before the generic unsolved rule, because its refusal carries both levels
        if bench == "tone":
            levels = tone_levels(result)
            if levels is not None:
                tone, rest = levels
                if not tone > rest:
                    stops.append(Stop(point, bench, TONE_LOW, f"tone output {tone:.6f} V, rest output {rest:.6f} V"))
                continue
        if not result.solved:
            stops.append(Stop(point, bench, UNSOLVED, result.record["error"]))
            continue
        if bench == "ac_ptat":
            f0, q = result.figure("f0_hz"), result.figure("q")
            if not inside(f0, F0_WINDOW_HZ):
                stops.append(Stop(point, bench, F0_OUT, f"f0 {f0:.2f} Hz, window {F0_WINDOW_HZ[0]:g} to "
                                                        f"{F0_WINDOW_HZ[1]:g} Hz"))
            if not inside(q, Q_WINDOW):
                stops.append(Stop(point, bench, Q_OUT, f"Q {q:.4f}, window {Q_WINDOW[0]:g} to {Q_WINDOW[1]:g}"))
    return stops


def judge(study):
    """Every stop of the study, point by point."""
    return [stop for point in study.points() for stop in judge_point(study, point)]


def failing(study):
    """Benches at points without a usable or a solved record, each with its reason."""
    found = []
    for (point, bench), result in study.results.items():
        if result.problem:
            found.append(result.problem)
        elif not result.solved:
            found.append(f"{bench} at {point}: unsolved, {result.record['error']}")
    return found


def bias_faults(study):
    """Points where the proportional bias of the bench is not 1 nA x T/300.15 K."""
    faults = []
    for (point, bench), result in study.results.items():
        if bench != "ac_ptat" or not result.solved:
            continue
        printed, expected = result.figure("bias_na"), expected_bias_na(point.temp)
        if not abs(printed / expected - 1) <= BIAS_TOLERANCE:
            faults.append(f"ac_ptat at {point}: bias {printed:.6g} nA, expected {expected:.6g} nA")
    return faults


def reference(point):
    return Point(point.corner, REFERENCE_C, point.vdd)


def ratio(study, point, bench):
    """f0 over the f0 of the same corner and supply at 27 C, or the reason there is none."""
    here, there = study.get(point, bench), study.get(reference(point), bench)
    if here is None or not here.solved:
        return None, "not run" if here is None else "no record" if here.problem else "unsolved"
    if there is None:
        return None, "no 27 C run"
    if not there.solved:
        return None, "no 27 C record" if there.problem else "27 C unsolved"
    return here.figure("f0_hz") / there.figure("f0_hz"), None


def constant_misses(study):
    """Points where f0 or Q with the constant bias lies outside its window, with the proportional figures."""
    misses = []
    for point in study.points():
        result = study.get(point, "ac")
        if result is None or not result.solved:
            continue
        f0, q = result.figure("f0_hz"), result.figure("q")
        if inside(f0, F0_WINDOW_HZ) and inside(q, Q_WINDOW):
            continue
        misses.append({"point": point, "f0_hz": f0, "q": q, "ratio": ratio(study, point, "ac")[0],
                       "ptat": study.get(point, "ac_ptat")})
    return misses


def extremes(pairs):
    """Least and greatest of (value, point) pairs, skipping missing values; the first of equal values wins."""
    pairs = [(value, point) for value, point in pairs if value is not None]
    if not pairs:
        return None, None
    least = min(pairs, key=lambda pair: pair[0])
    greatest = max(pairs, key=lambda pair: pair[0])
    return least, greatest


def margin(value, window):
    """Relative distance to the nearer edge of a window, negative outside it."""
    low, high = window
    return min(value / low - 1, 1 - value / high)


def worst(pairs, window):
    """The (value, point) pair with the least margin to a window, or None."""
    pairs = [(value, point) for value, point in pairs if value is not None]
    return min(pairs, key=lambda pair: margin(pair[0], window)) if pairs else None


def column(study, bench, name):
    """(value, point) of one figure at every point that ran the bench."""
    return [(study.get(point, bench).figure(name), point) for point in study.points()
            if study.get(point, bench) is not None]


def ratios(study, bench):
    return [(ratio(study, point, bench)[0], point) for point in study.points() if study.get(point, bench)]


def cell(result, name, spec, scale=1.0):
    """A table cell of one figure: the value, or why there is none."""
    if result is None:
        return "not run"
    if result.problem:
        return "no record"
    if not result.solved:
        return "unsolved"
    return format(result.figure(name) * scale, spec)


def ratio_cell(study, point, bench):
    value, reason = ratio(study, point, bench)
    return reason if value is None else f"{value:.4f}"


def tone_cells(result):
    """Tone output and ripple, reading a refused tone's output from its error."""
    if result is not None and result.record is not None and not result.solved:
        levels = tone_levels(result)
        if levels is not None:
            return f"{levels[0]:.4f}", "refused"
    return cell(result, "vtone_nominal_v", ".4f"), cell(result, "ripple_pct", ".1f")


def where(point):
    return [point.corner, f"{point.temp:g}", f"{point.vdd:g}"]


def ac_table(study):
    rows = []
    for point in study.points():
        if study.get(point, "ac") is None and study.get(point, "ac_ptat") is None:
            continue
        constant, ptat = study.get(point, "ac"), study.get(point, "ac_ptat")
        rows.append([*where(point), cell(constant, "f0_hz", ".1f"), ratio_cell(study, point, "ac"),
                     cell(constant, "q", ".3f"), cell(ptat, "bias_na", ".4f"), cell(ptat, "f0_hz", ".1f"),
                     ratio_cell(study, point, "ac_ptat"), cell(ptat, "q", ".3f")])
    return list_table("Centre frequency and Q with a constant and a proportional bias",
                      ["corner", "temp (C)", "vdd (V)", "f0 (Hz)", "f0 / f0 at 27 C", "Q", "PTAT bias (nA)",
                       "PTAT f0 (Hz)", "PTAT f0 / f0 at 27 C", "PTAT Q"], rows)


def rest_table(study):
    rows = []
    for point in study.points():
        op, tone = study.get(point, "op"), study.get(point, "tone")
        if op is None and tone is None:
            continue
        rows.append([*where(point), cell(op, "iq_na", ".3f"), cell(op, "out_v", ".4f"), *tone_cells(tone),
                     cell(op, "r_diode_pa", ".4g")])
    return list_table("Rest point and the full-scale centre tone (nominal, constant bias)",
                      ["corner", "temp (C)", "vdd (V)", "Iq (nA)", "rest output (V)", "tone output (V)",
                       "ripple (%)", "T7 at rest (pA)"], rows)


def shift_table(study):
    rows = []
    for point in study.points():
        result = study.get(point, "shift")
        if result is None:
            continue
        rows.append([*where(point), cell(result, "v0_v", ".4f"), cell(result, "vtone_nominal_v", ".4f"),
                     cell(result, "zero_shift_pct", ".3f")])
    return list_table("Shift bench without mismatch", ["corner", "temp (C)", "vdd (V)", "rest output (V)",
                                                       "tone output (V)", "zero_shift (%)"], rows)


def range_table(study):
    figures = (("f0, constant bias (Hz)", column(study, "ac", "f0_hz"), ".1f"),
               ("f0 / f0 at 27 C, constant bias", ratios(study, "ac"), ".4f"),
               ("Q, constant bias", column(study, "ac", "q"), ".3f"),
               ("f0, PTAT bias (Hz)", column(study, "ac_ptat", "f0_hz"), ".1f"),
               ("f0 / f0 at 27 C, PTAT bias", ratios(study, "ac_ptat"), ".4f"),
               ("Q, PTAT bias", column(study, "ac_ptat", "q"), ".3f"),
               ("Iq (nA)", column(study, "op", "iq_na"), ".3f"),
               ("rest output (V)", column(study, "op", "out_v"), ".4f"),
               ("tone output (V)", column(study, "tone", "vtone_nominal_v"), ".4f"),
               ("ripple (%)", column(study, "tone", "ripple_pct"), ".1f"),
               ("T7 at rest (pA)", column(study, "op", "r_diode_pa"), ".4g"))
    rows = []
    for title, pairs, spec in figures:
        least, greatest = extremes(pairs)
        if least is None:
            rows.append([title, "none solved", "", "none solved", ""])
            continue
        rows.append([title, format(least[0], spec), str(least[1]), format(greatest[0], spec), str(greatest[1])])
    for title, bench, name, window, spec in (("PTAT f0 (Hz)", "ac_ptat", "f0_hz", F0_WINDOW_HZ, ".1f"),
                                             ("PTAT Q", "ac_ptat", "q", Q_WINDOW, ".3f")):
        pick = worst(column(study, bench, name), window)
        if pick is not None:
            rows.append([f"{title}, least margin to its window", format(pick[0], spec), str(pick[1]),
                         f"{100 * margin(pick[0], window):.1f} % margin", ""])
    return list_table("Range of each figure over the points", ["figure", "least", "at", "greatest", "at"], rows)


def stop_table(stops):
    if not stops:
        return "No point stops.\n"
    return list_table("Points where the channel stops", ["point", "bench", "rule", "figure"],
                      [[str(s.point), s.bench, s.rule, s.figure] for s in stops])


def miss_table(study):
    misses = constant_misses(study)
    if not misses:
        return "f0 and Q lie inside their windows with the constant bias at every point with a solved ac run.\n"
    rows = []
    for miss in misses:
        ptat = miss["ptat"]
        rows.append([str(miss["point"]), f"{miss['f0_hz']:.1f}",
                     "no 27 C run" if miss["ratio"] is None else f"{miss['ratio']:.4f}", f"{miss['q']:.3f}",
                     cell(ptat, "f0_hz", ".1f"), cell(ptat, "q", ".3f")])
    return list_table("Points outside a window with the constant bias, with the PTAT figures beside them",
                      ["point", "f0 (Hz)", "f0 / f0 at 27 C", "Q", "PTAT f0 (Hz)", "PTAT Q"], rows)


def run_table(commands):
    return list_table("Runs of this study", ["run", "command"],
                      [[name, "``" + " ".join(words) + "``"] for name, words in commands])


def document(study, notice, commands):
    """The generated page: the runs, the tables, the stops and the misses with a constant bias."""
    stops = judge(study)
    parts = [notice, run_table(commands), ac_table(study), rest_table(study), shift_table(study),
             range_table(study), stop_table(stops), miss_table(study)]
    faults = bias_faults(study)
    if faults:
        parts.append(list_table("Faults of the PTAT bench", ["fault"], [[text] for text in faults]))
    return "\n".join(parts)
