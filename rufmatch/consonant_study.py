"""Consonant study of the channel"""
import math
from dataclasses import dataclass
from pathlib import Path

from rufmatch import consonants, pages, records
from rufmatch.consonant_bench import FLOOR_V, SETTLE_S, WINDOW_S

CONFIG = "signoff/consonants.toml"
OUT = Path("build") / "consonants"
BENCH = "consonant"

CORNERS = ("tt", "ss", "ff")

# The tone's level, and a level just above the dead zone of T7
LEVELS_DB = (0.0, -6.0)

# Noise seeds of KA (initial) at the tone's level; seed 1 is the one of the whole set and of CI
SEEDS = (1, 2, 3, 4, 5)

# Temperature and supply of every corner of the study configuration
TEMP, VDD = 27.0, 1.2


@dataclass(frozen=True)
class Point:
    corner: str
    consonant: int
    level_db: float
    noise_seed: int

    def __str__(self):
        return f"{self.corner}, consonant {self.consonant}, {self.level_db:g} dB, seed {self.noise_seed}"


@dataclass(frozen=True)
class Run:
    """One signoff sim of the consonant bench over every crossing of its parameters."""
    name: str
    consonants: tuple
    levels: tuple
    seeds: tuple

    def points(self, corners=CORNERS):
        return [Point(c, k, float(level), s) for c in corners for k in self.consonants for level in self.levels
                for s in self.seeds]

    def command(self, jobs, config=CONFIG, out=OUT, corners=CORNERS):
        return ["signoff", "sim", config, BENCH, "--corner", ",".join(corners), "--samples", "0",
                "--at", "consonant=" + ",".join(str(k) for k in self.consonants),
                "--at", "level_db=" + ",".join(f"{level:g}" for level in self.levels),
                "--at", "noise_seed=" + ",".join(str(s) for s in self.seeds),
                "-j", str(jobs), "--out", str(Path(out) / "sim" / self.name)]


def runs(count):
    """The whole set at both levels with seed 1, then KA (initial) with the other seeds at the tone's level."""
    return (Run("set", tuple(range(1, count + 1)), LEVELS_DB, SEEDS[:1]),
            Run("seeds", (1,), LEVELS_DB[:1], SEEDS[1:]))


def record_path(folder, point):
    parameters = {"consonant": point.consonant, "level_db": point.level_db, "noise_seed": point.noise_seed}
    return Path(folder) / BENCH / records.name({"corner": point.corner, "temp": TEMP, "vdd": VDD, "seed": None,
                                                 "parameters": parameters})


@dataclass
class Result:
    """The means of one run, or why there are none."""
    channel_v: float = None
    reference_v: float = None
    problem: str = None


def load(folder, points):
    """The result at every point asked for; a missing, unreadable, foreign or unsolved record is a problem."""
    study = {}
    for point in points:
        path = record_path(folder, point)
        if not path.is_file():
            study[point] = Result(problem=f"no record {path.name}")
            continue
        try:
            record = records.read(path)
        except records.RecordError as error:
            study[point] = Result(problem=str(error))
            continue
        own = record.get("parameters", {})
        if (record["bench"], record["corner"]) != (BENCH, point.corner) or own != {
                "consonant": point.consonant, "level_db": point.level_db, "noise_seed": point.noise_seed}:
            study[point] = Result(problem=f"record {path.name} belongs to another point")
        elif not record["solved"]:
            study[point] = Result(problem=f"unsolved: {record['error']}")
        elif not all(name in record["figures"] for name in ("channel_mean_v", "reference_mean_v")):
            study[point] = Result(problem=f"record {path.name} lacks a rectified mean")
        else:
            study[point] = Result(record["figures"]["channel_mean_v"], record["figures"]["reference_mean_v"])
    return study


def failing(study):
    return [f"{point}: {result.problem}" for point, result in study.items() if result.problem]


def set_means(study, corner, level_db, seed=SEEDS[0]):
    """Both rectified means of each consonant of one set, by consonant number."""
    return {p.consonant: (r.channel_v, r.reference_v) for p, r in study.items()
            if (p.corner, p.level_db, p.noise_seed) == (corner, level_db, seed) and not r.problem}


def deviations(study, count):
    """deviation_pct of each whole set, by corner and level, or the reason it has none."""
    found = {}
    for corner in CORNERS:
        for level in LEVELS_DB:
            means = set_means(study, corner, level)
            if len(means) != count:
                found[(corner, level)] = f"{count - len(means)} of {count} consonants have no means"
                continue
            try:
                found[(corner, level)] = consonants.deviation(means, FLOOR_V)
            except consonants.ConsonantError as error:
                found[(corner, level)] = str(error)
    return found


def spread(study):
    """deviation_pct of KA (initial) alone at the tone's level for each seed, by corner."""
    found = {}
    for corner in CORNERS:
        values = {}
        for seed in SEEDS:
            means = set_means(study, corner, LEVELS_DB[0], seed).get(1)
            try:
                values[seed] = consonants.deviation({1: means}, FLOOR_V) if means else "no means"
            except consonants.ConsonantError as error:
                values[seed] = str(error)
        found[corner] = values
    return found


def statistics(values):
    """Mean, least, greatest and sample sigma of the numbers among values."""
    numbers = [v for v in values if isinstance(v, float)]
    if len(numbers) < 2:
        return None
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in numbers) / (len(numbers) - 1))
    return mean, min(numbers), max(numbers), sigma


def cell(value, digits=1):
    return f"{value:.{digits}f}" if isinstance(value, float) else f"none ({value})"


def analysis_table(study, analysis):
    """State equation (1) and its linear form under KA (initial), beside the bench's figures."""
    rows = []
    for (corner, level), found in analysis.items():
        means = set_means(study, corner, level).get(1)
        bench = f"{100 * abs(means[0] - means[1]) / means[1]:.1f}" if means and means[1] > 0 else "none"
        rows.append([corner, f"{level:g}",
                     f"{found['nonlinear_up_v'] * 1e3:.1f} / {found['nonlinear_down_v'] * 1e3:.1f}",
                     f"{found['linear_up_v'] * 1e3:.1f} / {found['linear_down_v'] * 1e3:.1f}",
                     f"{found['channel_i7_a'] * 1e12:.2f} / {found['reference_i7_a'] * 1e12:.2f}",
                     cell(found["current_deviation_pct"]),
                     f"{found['channel_out_v'] * 1e3:.2f} / {found['reference_out_v'] * 1e3:.2f}",
                     cell(found["output_deviation_pct"]), bench])
    return pages.list_table("State equation (1) under KA (initial), seed 1, against the bench",
                            ["corner", "level (dB)", "node 2 by (1), up / down (mV)", "node 2 linear (mV)",
                             "I7 mean, (1) / linear (pA)", "I7 deviation (%)", "output estimate (mV)",
                             "output estimate deviation (%)", "bench deviation (%)"], rows)


def document(study, table, notice, commands, jobs, analysis=None):
    """The generated page: runs, the means of each set, deviation_pct of each set and the spread over seeds."""
    names = [c.name for c in table]
    lines = [notice, ""]
    lines.append(pages.list_table("Runs of this study", ["run", "command"],
                                  [[name, f"``{' '.join(command)}``"] for name, command in commands]))
    lines.append(f"Each run averages the output from {SETTLE_S * 1e3:g} ms to {(SETTLE_S + WINDOW_S) * 1e3:g} ms "
                 f"after the input starts. The floor of the reference's largest mean is {FLOOR_V * 1e3:g} mV. "
                 f"``signoff sim`` ran with ``-j {jobs}``.\n")

    # deviation of each set
    found = deviations(study, len(table))
    rows = [[corner, cell(found[(corner, LEVELS_DB[0])]), cell(found[(corner, LEVELS_DB[1])])] for corner in CORNERS]
    lines.append(pages.list_table("deviation_pct of the whole set (%)",
                                  ["corner", f"{LEVELS_DB[0]:g} dB (the tone's level)", f"{LEVELS_DB[1]:g} dB"], rows))

    # means of each consonant
    for level in LEVELS_DB:
        header = ["consonant"] + [f"{corner} {what}" for corner in CORNERS
                                  for what in ("channel (mV)", "reference (mV)", "ratio")]
        rows = []
        for number, name in enumerate(names, 1):
            row = [name]
            for corner in CORNERS:
                means = set_means(study, corner, level).get(number)
                if means is None:
                    row += ["none", "none", "none"]
                    continue
                ratio = f"{means[0] / means[1]:.3f}" if means[1] > 0 else "none"
                row += [f"{means[0] * 1e3:.3f}", f"{means[1] * 1e3:.3f}", ratio]
            rows.append(row)
        lines.append(pages.list_table(f"Rectified means at {level:g} dB, seed {SEEDS[0]}", header, rows))

    # spread over seeds
    rows = []
    for corner, values in spread(study).items():
        summary = statistics(list(values.values()))
        row = [corner] + [cell(values[s]) for s in SEEDS]
        row += [f"{summary[0]:.1f}", f"{summary[1]:.1f} to {summary[2]:.1f}", f"{summary[3]:.1f}"] if summary else \
            ["none", "none", "none"]
        rows.append(row)
    lines.append(pages.list_table("deviation_pct of KA (initial) alone at the tone's level over noise seeds (%)",
                                  ["corner", *[f"seed {s}" for s in SEEDS], "mean", "range", "sigma"], rows))
    if analysis:
        lines.append(analysis_table(study, analysis))
    return "\n".join(lines)


def state_analysis(design, consonant, corner, seed=SEEDS[0], level_db=LEVELS_DB[0], settle=SETTLE_S,
                   window=WINDOW_S, rate=consonants.RATE_HZ):
    """State equation (1) of the corner's loop and its linear form, both driven by the consonant, and the
    rectifier current of (4) with the design's dead zone, averaged over the bench's window.

    The rectifier follows node 2 at once, as (4) has it. The output of the log-domain lowpass is estimated from
    the mean current alone, n9 Vt ln(1 + gain I7/I_K), which leaves out the ripple.
    """
    import numpy as np
    from scipy import integrate, signal

    from rufmatch.sizing import design as sizing, dynamics, rectifier, rectify

    values, figures = design["values"], design["figures"][corner]
    loop = dynamics.checked(sizing.loop_values(values, figures))
    rms = design["currents"]["I_E0"] / math.sqrt(2) * 10 ** (level_db / 20)
    wave = consonants.synthesise(consonant, seed, settle + window, rms, rate)
    times = np.arange(len(wave) + 1) / rate
    samples = np.concatenate([[0.0], wave])

    # integrate (1) from rest, the input between samples as the bench's source plays it
    def field(t, x):
        return np.array(dynamics.rates(x[0], x[1], loop, float(np.interp(t, times, samples))))

    def slope(t, x):
        return dynamics.jacobian(loop, point=(x[0], x[1]))

    step = 1 / (3 * rate)
    solution = integrate.solve_ivp(field, (0, times[-1]), [0.0, 0.0], method="Radau", jac=slope, rtol=1e-7,
                                   atol=1e-9, max_step=step, dense_output=True)
    if solution.status != 0:
        raise consonants.ConsonantError(f"state equation (1) did not integrate: {solution.message}")
    grid = np.arange(int(round(times[-1] / step))) * step
    nonlinear = solution.sol(grid)[1]

    # integrate the linear form about rest
    matrix = dynamics.jacobian(loop, point=(0.0, 0.0))
    _, linear, _ = signal.lsim((matrix, [[0.0], [1 / loop["C2"]]], [[0.0, 1.0]], [[0.0]]),
                               np.interp(grid, times, samples), grid)

    # rectify both swings as (4) does, and estimate the output of each
    currents = rectifier.currents(values)
    slope_v = figures["n1"] * figures["V_t"]
    kept = grid >= settle
    means = [float(np.mean(np.maximum(0.0, currents["I6"] - currents["I5"] * np.exp(v[kept] / slope_v))))
             for v in (nonlinear, linear)]
    gain, n9 = rectify.gain(values), design["rectifier"]["n9"][corner]
    outputs = [n9 * figures["V_t"] * math.log1p(gain * i / currents["I_K"]) for i in means]
    return {"nonlinear_up_v": float(nonlinear[kept].max()), "nonlinear_down_v": float(nonlinear[kept].min()),
            "linear_up_v": float(linear[kept].max()), "linear_down_v": float(linear[kept].min()),
            "channel_i7_a": means[0], "reference_i7_a": means[1],
            "current_deviation_pct": 100 * abs(means[0] - means[1]) / means[1] if means[1] > 0 else None,
            "channel_out_v": outputs[0], "reference_out_v": outputs[1],
            "output_deviation_pct": 100 * abs(outputs[0] - outputs[1]) / outputs[1] if outputs[1] > 0 else None}


def analysis_deviation(found, table, corner):
    """deviation_pct of the set from the output estimates of state_analysis at one corner, or why there is none."""
    means = {c.name: (found[(corner, c.name)]["channel_out_v"], found[(corner, c.name)]["reference_out_v"])
             for c in table}
    try:
        return consonants.deviation(means, FLOOR_V)
    except consonants.ConsonantError as error:
        return str(error)


def analysis_page(found, table, notice):
    """The generated page of state equation (1) under every consonant at the tone's level, seed 1."""
    lines = [notice, ""]
    header = ["consonant"] + [f"{corner} {what}" for corner in CORNERS for what in ("(1) (mV)", "linear (mV)")]
    rows = []
    for consonant in table:
        row = [consonant.name]
        for corner in CORNERS:
            result = found[(corner, consonant.name)]
            row += [f"{result['channel_out_v'] * 1e3:.2f}", f"{result['reference_out_v'] * 1e3:.2f}"]
        rows.append(row)
    rows.append(["deviation_pct of the set (%)"] + [item for corner in CORNERS
                                                   for item in (cell(analysis_deviation(found, table, corner)), "")])
    lines.append(pages.list_table("Output estimates from state equation (1) and from its linear form, the tone's "
                                  "level, seed 1", header, rows))
    rows = [[c.name] + [f"{found[('tt', c.name)][key] * 1e3:.1f}" for key in
                        ("nonlinear_up_v", "nonlinear_down_v", "linear_up_v", "linear_down_v")] for c in table]
    lines.append(pages.list_table("Node 2 at tt from state equation (1) and from its linear form (mV)",
                                  ["consonant", "(1) up", "(1) down", "linear up", "linear down"], rows))
    return "\n".join(lines)
