"""Consonant bench of the channel against its linear reference"""
import json
import math
from pathlib import Path

from rufmatch import consonants, powerup, shift, spice
from rufmatch.consonants import ConsonantError
from rufmatch.nominal import note
from rufmatch.shift import figures

ROOT = Path(__file__).resolve().parents[1]
AC_BENCH = ROOT / "benches" / "ac.sp"
REST_BENCH = ROOT / "benches" / "op.sp"
CONSONANT_BENCH = ROOT / "benches" / "consonant.sp"
DESIGN = ROOT / "build" / "sizing" / "channel.json"

# Consonant, noise seed and level of a run, unless the run's parameters name others
CONSONANT = 1
SEED = 1
LEVEL_DB = 0.0

# Settling time after the input starts, and the window over which each output is averaged
SETTLE_S = 0.02
WINDOW_S = 0.08

# Largest time step, as a fraction of the input's sample period. Against a run at a sixth of it, the rectified
# means came out 3.6 % low at one step a sample and 0.3 % low at a third of it.
STEPS = 3

# Least rectified mean of the reference over the set; below it both outputs are T7's leakage
FLOOR_V = 1e-3

# Figures of the ac run and of the consonant run
AC_FIGURES = ("f0_hz", "q", "peak_ohm")
RUN_FIGURES = ("out_rest_v", "ref_rest_v", "out_mean_v", "ref_mean_v", "out_first_v", "ref_first_v",
               "out_second_v", "ref_second_v", "lin_max_v", "lin_min_v", "bp_max_v", "bp_min_v", "rest_drift_uv")

# Run parameters that a study passes with --at, read from signoff's variables
PARAMETERS = {"consonant": "SIGNOFF_CONSONANT", "noise_seed": "SIGNOFF_NOISE_SEED", "level_db": "SIGNOFF_LEVEL_DB"}


class BenchError(RuntimeError):
    """A consonant run that cannot give its figures."""


def choice(env):
    """Consonant number (from 1), noise seed and level in dB of the run."""
    values = {"consonant": CONSONANT, "noise_seed": SEED, "level_db": LEVEL_DB}
    for name, variable in PARAMETERS.items():
        text = env.get(variable)
        if text is None or text == "":
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{variable} is not a number: {text!r}") from None
        if name != "level_db" and not value.is_integer():
            raise BenchError(f"{variable} is not a whole number: {text!r}")
        values[name] = value if name == "level_db" else int(value)
    if not math.isfinite(values["level_db"]):
        raise BenchError("the level is not finite")
    return values


def own_header(header, folder):
    """The run's header without the parameters that choose its input, written into the run's folder, so that
    every run of a corner shares the cached rest points of the ac and op benches."""
    names = tuple(PARAMETERS)
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the header: {error}") from None
    kept = [line for line in lines
            if not (line.lower().startswith(".param ") and line.split()[1].split("=")[0].lower() in names)]
    path = Path(folder) / "corner.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path


def deck_text(template, reference_lines, settle=SETTLE_S, window=WINDOW_S, rate=consonants.RATE_HZ):
    """The consonant deck with the reference and the run's times."""
    lines = template.splitlines()
    try:
        control = lines.index(".control")
    except ValueError:
        raise BenchError("the consonant deck has no .control line") from None
    circuit = ["* linear reference: ideal-transconductor bandpass", *reference_lines]
    times = [f"let step = {1 / (STEPS * rate):.10g}", f"let settle = {settle:.10g}",
             f"let middle = {settle + window / 2:.10g}", f"let stop = {settle + window:.10g}"]
    return "\n".join([*lines[:control], *circuit, "", lines[control], *times, *lines[control + 1:]]) + "\n"


def noise_lines(wave, rate=consonants.RATE_HZ):
    """The input current into bp, and the same current into the reference through a sensing source."""
    return [consonants.pwl_source("biin", "0", "sense", wave, rate), "vsense sense bp 0", "fref 0 lin vsense 1"]


def tone_lines(freq, amplitude):
    """A tone into bp and into the reference, silent at rest."""
    return [f"iin 0 sense dc 0 sin(0 {amplitude:.6e} {freq:.10g})", "vsense sense bp 0", "fref 0 lin vsense 1"]


# Nets of the rest point that the second channel and the reference take over
TWINS = {"bp": ("refbp", "rest", "track"), "ibias": ("biasref",), "out": ("refout",)}
REFERENCE_NETS = ("lin", "lint")


def doubled(nodes):
    """The solved rest point of one channel as the starting point of both, the reference at zero."""
    point = {}
    for name, value in nodes.items():
        net = name[2:-1]
        point[name] = value
        if net.startswith("xdut."):
            point[f"v(xref.{net[5:]})"] = value
        for twin in TWINS.get(net, ()):
            point[f"v({twin})"] = value
    if not all(f"v({net})" in point for net in ("bp", "ibias", "out", "vdd")):
        raise BenchError("the rest point lacks bp, ibias, out or vdd")
    point.update({f"v({net})": 0.0 for net in REFERENCE_NETS})
    return point


def rectified(run):
    """Rectified means of the two systems: each output's mean over the window above its own rest value."""
    return run["out_mean_v"] - run["out_rest_v"], run["ref_mean_v"] - run["ref_rest_v"]


def systems(deck, header, netlist, folder, point, drive):
    """Both systems under one input, from the given rest point of both channels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, circuit, control = powerup.split_deck(Path(deck).read_text())
    includes = [Path(header).resolve(), Path(netlist).resolve()]
    powerup.write_init(folder)

    # hold every node at the rest point for the transient's operating point, rather than only start Newton
    # there. The second channel's node 1 integrates any difference between its T1 and its I_D0 source, because
    # its bp is held, so Newton from the rest point circled on it (70 uV steps on the schematic at tt).
    deck = powerup.solved_deck(title, includes, [*circuit, *drive], point, control)
    deck = "\n".join(".ic " + line[len(".nodeset "):] if line.startswith(".nodeset ") else line
                     for line in deck.splitlines()) + "\n"
    output = powerup.run(deck, folder, "run")
    return figures([line.strip() for line in output.splitlines() if spice.FIGURE.match(line)], RUN_FIGURES)


def rest_point(header, netlist, folder, cache=powerup.CACHE):
    """The solved rest point of the channel from the op bench's nominal, computed once for each corner."""
    title, circuit, _ = powerup.split_deck(REST_BENCH.read_text())
    record = powerup.nominal_start(title, circuit, Path(header).read_text(), netlist, folder, cache)
    return doubled(record["nodes"])


def simulate(bench, header, netlist, folder, cache=powerup.CACHE):
    return powerup.solve(bench, header, netlist, folder, "channel", cache=cache)


def prepare(header, netlist, folder, run=simulate, cache=powerup.CACHE):
    """The reference's centre, Q and gain from an ac run of this netlist, and the rest point of both channels,
    which the op bench's nominal gives once for each corner."""
    note("  ac run of the channel")
    ac = figures(run(AC_BENCH, header, netlist, Path(folder) / "ac", cache), AC_FIGURES)
    note("  rest of the channel")
    return ac, rest_point(header, netlist, Path(folder) / "rest", cache)


def compare(header, netlist, folder, ac, point, drive, template=CONSONANT_BENCH, settle=SETTLE_S, window=WINDOW_S):
    """Figures of both systems under one input, with their rectified means and the ratio of the two."""
    folder = Path(folder)
    deck = folder / "consonant.sp"
    reference = consonants.reference(ac["f0_hz"], ac["q"], ac["peak_ohm"])
    deck.write_text(deck_text(Path(template).read_text(), reference, settle, window))
    result = systems(deck, header, netlist, folder / "run", point, drive)
    channel, reference = rectified(result)
    return {"ref_f0_hz": ac["f0_hz"], "ref_q": ac["q"], "ref_peak_ohm": ac["peak_ohm"], "rest_bp_v": point["v(bp)"],
            **result, "channel_mean_v": channel, "reference_mean_v": reference,
            "ratio": channel / reference if reference > 0 else None, "settle_s": settle, "window_s": window}


def measure(env, run=simulate, design=DESIGN, table=consonants.TABLE, template=CONSONANT_BENCH,
            cache=powerup.CACHE):
    """Every figure of one consonant run: the reference's f0, Q and gain, both rectified means and their ratio."""
    try:
        header, netlist, folder = (Path(env[k]) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    picked = choice(env)
    rows = consonants.read_table(table)
    if not 1 <= picked["consonant"] <= len(rows):
        raise BenchError(f"no consonant {picked['consonant']} in a table of {len(rows)}")
    consonant = rows[picked["consonant"] - 1]
    rms = shift.tone_amplitude(design) / math.sqrt(2) * 10 ** (picked["level_db"] / 20)
    note(f"consonant: {consonant.name}, seed {picked['noise_seed']}, {picked['level_db']:g} dB "
         f"({rms * 1e12:.1f} pA rms) at {env.get('SIGNOFF_CORNER')}")
    header = own_header(header, folder)
    ac, point = prepare(header, netlist, folder, run, cache)

    # run both systems under the consonant
    wave = consonants.synthesise(consonant, picked["noise_seed"], SETTLE_S + WINDOW_S, rms)
    note(f"  {consonant.name} through both systems, {SETTLE_S * 1e3:g} ms settling and {WINDOW_S * 1e3:g} ms window")
    values = compare(header, netlist, folder, ac, point, noise_lines(wave), template)
    return {"name": consonant.name, **picked, "input_rms_a": rms, **values, "floor_v": FLOOR_V}


def member(env):
    """Whether a study chose the consonant, so that the run is one member of the study's set."""
    return bool(env.get(PARAMETERS["consonant"]))


def bench_lines(env, run=simulate, **where):
    """The printed figures of one consonant run.

    A run on its own (KA (initial) at the tone's level, as CI runs it) is a set of one: it prints deviation_pct
    and refuses a reference under the floor. A member of a study's set prints its means only, because the study
    takes the deviation and the floor over the whole set."""
    try:
        values = measure(env, run, **where)
        if not member(env):
            values["deviation_pct"] = consonants.deviation(
                {values["name"]: (values["channel_mean_v"], values["reference_mean_v"])}, FLOOR_V)
    except (ConsonantError, shift.ShiftError) as error:
        raise BenchError(str(error)) from None
    (Path(env["SIGNOFF_DIR"]) / "consonant.json").write_text(json.dumps(values, indent=1) + "\n")
    names = ["channel_mean_v", "reference_mean_v", "ref_f0_hz", "ref_q", "ref_peak_ohm", "rest_bp_v", "out_rest_v",
             "ref_rest_v", "out_first_v", "out_second_v", "ref_first_v", "ref_second_v", "lin_max_v", "lin_min_v",
             "bp_max_v", "bp_min_v", "rest_drift_uv"]
    if "deviation_pct" in values:
        names = ["deviation_pct", "ratio", *names]
    return values, [f"{name} = {values[name]:.10g}" for name in names]
