"""Zero shift and ripple of the channel"""
import json
import math
import re
from pathlib import Path

from rufmatch import nominal, powerup
from rufmatch.nominal import has_mismatch, nominal_header, note, plain_header
from rufmatch import spice

ROOT = Path(__file__).resolve().parents[1]
REST_BENCH = ROOT / "benches" / "op.sp"
TONE_BENCH = ROOT / "benches" / "tone.sp"
DESIGN = ROOT / "build" / "sizing" / "channel.json"
CACHE = ROOT / "build" / "cache" / "shift"

# Code that writes the decks and reads the runs; a change to any of it renews the cache
SOURCES = (ROOT / "benches" / "shift.py", Path(__file__).resolve(), Path(powerup.__file__).resolve(),
           Path(spice.__file__).resolve())

# Settling of the output mean between the last two windows, as a fraction of the tone shift
SETTLED = 0.01

# Largest distance of the tone run's first point from the solved rest output
START_V = 1e-4

# Variables that signoff sets for every run of a command bench; a nominal run has no SIGNOFF_SEED
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")

# Figures of the two decks, and the fields of a cached nominal
REST_FIGURES = ("out_v",)
TONE_FIGURES = ("out_start_v", "out_early_v", "out_late_v", "out_max_v", "out_min_v")
RECORD = ("v0_v", *TONE_FIGURES)

# Figures of a sample at rest; the rectifier node shows whether T7 stays off behind the dead zone
SAMPLE_FIGURES = ("out_v", "r_v")

BENCHES = ("shift", "tone")

AMPLITUDE = re.compile(r"^\.param amplitude=\S+$", re.MULTILINE)


class ShiftError(RuntimeError):
    """A shift or tone run that cannot give its figure."""


def cache_key(header, netlist, benches, sources):
    """Hash of the plain header, the netlist without its comments, the bench decks and the code."""
    return nominal.key(plain_header(header), nominal.plain_netlist(netlist), *benches, *sources)


def tone_text(text, amplitude):
    """The tone deck with the design's amplitude."""
    if len(AMPLITUDE.findall(text)) != 1:
        raise ShiftError("the tone deck needs one line .param amplitude=...")
    return AMPLITUDE.sub(f".param amplitude={amplitude:.6g}", text)


def tone_amplitude(design):
    """I_E0 of the design file, the amplitude of the tone."""
    try:
        value = json.loads(Path(design).read_text())["currents"]["I_E0"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ShiftError(f"no currents.I_E0 in {design}: {error}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise ShiftError(f"currents.I_E0 of {design} is not a positive current: {value!r}")
    return float(value)


def figures(lines, names):
    """The named figures of a run's printed lines; refuse an unparsed, repeated, missing or non-finite one."""
    found = {}
    for line in lines:
        match = spice.FIGURE.match(line)
        if not match:
            raise ShiftError(f"unparsed line in a run's figures: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise ShiftError(f"figure {name} printed twice")
        found[name] = value
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise ShiftError(f"figure {name} is missing or not finite")
    return {name: found[name] for name in names}


def check_record(record):
    """Why a cached nominal cannot be used, or None."""
    for name in RECORD:
        value = record.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return f"has no finite {name}"
    return None


def judge(record):
    """Tone shift, ripple and settling of a nominal; refuse a wrong sign, an unsettled run or a wrong start."""
    v0, vtone = record["v0_v"], record["out_late_v"]
    if not vtone > v0:
        raise ShiftError(f"the nominal tone output {vtone:.10g} V does not lie above the rest output {v0:.10g} V")
    shift = vtone - v0
    moved = abs(record["out_late_v"] - record["out_early_v"]) / shift
    if not moved <= SETTLED:
        raise ShiftError(f"the tone output mean moved {100 * moved:.3g} % of the shift between the last two windows")
    start = abs(record["out_start_v"] - v0)
    if not start <= START_V:
        raise ShiftError(f"the tone run started {start * 1e6:.4g} uV away from the solved rest output")
    return {"v0_nominal_v": v0, "vtone_nominal_v": vtone, "tone_shift_v": shift, "moved_pct": 100 * moved,
            "ripple_pct": 100 * (record["out_max_v"] - record["out_min_v"]) / shift}


def simulate(bench, header, netlist, folder):
    """Power a channel bench up, solve it and return its printed figure lines."""
    return powerup.solve(bench, header, netlist, folder, "channel")


def nominal_run(header, netlist, folder, tone, key, cache, run):
    """Rest and tone of the nominal channel, from the cache or computed once."""
    def compute():
        work = Path(folder) / "nominal"
        work.mkdir(parents=True, exist_ok=True)
        plain = work / "header.spice"
        plain.write_text(nominal_header(header))
        deck = work / "tone.sp"
        deck.write_text(tone)
        note("  nominal rest")
        rest = figures(run(REST_BENCH, plain, netlist, work / "rest"), REST_FIGURES)
        note("  nominal tone")
        toned = figures(run(deck, plain, netlist, work / "tone"), TONE_FIGURES)
        return {"v0_v": rest["out_v"], **toned}

    try:
        return nominal.cached(cache, key, compute, check_record)
    except nominal.CacheError as error:
        raise ShiftError(str(error)) from None


def environment(env):
    missing = [name for name in VARIABLES if not env.get(name)]
    if missing:
        raise ShiftError(f"{', '.join(missing)} not set")
    return {name: env[name] for name in VARIABLES}


def bench_lines(bench, env, run=simulate, cache=CACHE, design=DESIGN):
    """The printed figures of the shift or tone bench for one signoff run."""
    if bench not in BENCHES:
        raise ShiftError(f"no bench {bench!r}; the benches are {', '.join(BENCHES)}")
    variables = environment(env)
    header_path, netlist, folder = (Path(variables[k]) for k in VARIABLES[:3])
    note(f"{bench}: {variables['SIGNOFF_CORNER']} seed {env.get('SIGNOFF_SEED') or 'none'} in {folder}")
    try:
        header = header_path.read_text()
        netlist_text = netlist.read_text()
        benches = REST_BENCH.read_text(), tone_text(TONE_BENCH.read_text(), tone_amplitude(design))
        sources = [path.read_text() for path in SOURCES]
    except OSError as error:
        raise ShiftError(f"cannot read an input: {error}") from None

    # take the nominal from the cache, then judge it
    key = cache_key(header, netlist_text, benches, [*sources, powerup.simulator()])
    tone = judge(nominal_run(header, netlist, folder, benches[1], key, cache, run))
    if bench == "tone":
        return [f"{name} = {tone[name]:.10g}" for name in
                ("v0_nominal_v", "vtone_nominal_v", "tone_shift_v", "moved_pct", "ripple_pct")]

    # solve the sample at rest; a header without mismatch is the nominal itself
    if has_mismatch(header):
        note("  rest of the sample")
        rest = figures(run(REST_BENCH, header_path, netlist, Path(folder) / "rest"), SAMPLE_FIGURES)
        v0, extra = rest["out_v"], {"r_v": rest["r_v"]}
    else:
        note("  no mismatch section, so the sample is the nominal")
        v0, extra = tone["v0_nominal_v"], {}
    zero_shift = 100 * (v0 - tone["v0_nominal_v"]) / tone["tone_shift_v"]
    values = {"v0_v": v0, **extra, "v0_nominal_v": tone["v0_nominal_v"], "vtone_nominal_v": tone["vtone_nominal_v"],
              "zero_shift_pct": zero_shift}
    return [f"{name} = {value:.10g}" for name, value in values.items()]
