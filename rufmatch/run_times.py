"""Where the time of a sign-off run's benches goes"""
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from rufmatch.pages import list_table

# Kinds of run, from the folder names that signoff gives them
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
CROSSING = re.compile(r"^(\w+?)_temp_[-\d.]+_vdd_[\d.]+$")

# Decks that ramp the supply from zero; every other deck solves by Newton and runs its analysis
RAMPS = ("ramp",)

# The note of rufmatch.nominal on the time a run waited on a cache's lock
WAITED = re.compile(r"after waiting ([\d.]+) s on its lock")

# Lines of ngspice's 'rusage all' that the split reads, each a number of seconds
RUSAGE = {"load": ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time"),
          "total": ("Total analysis time (seconds)",),
          "ac": ("AC analysis time",),
          "tran": ("Transient analysis time",)}

KINDS = ("nominal", "sample", "crossing")
PHASES = ("ramp", "parse", "newton", "analysis", "solve", "wait", "other")


class TimesError(RuntimeError):
    """A run folder whose times cannot be read."""


@dataclass
class Run:
    """One run of a bench: its length and how it splits, in seconds."""
    bench: str
    name: str
    kind: str
    seconds: float
    phases: dict = field(default_factory=dict)
    split: bool = True
    locked: float = None


def kind_of(name):
    if SAMPLE.match(name):
        return "sample"
    if CROSSING.match(name):
        return "crossing"
    if re.fullmatch(r"\w+", name) and "_" not in name:
        return "nominal"
    raise TimesError(f"run folder {name!r} is no corner, sample or crossing")


def rusage(path):
    """The seconds of a rusage file by the names of RUSAGE; refuse a file that lacks one."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = value.strip()
    found = {}
    for key, names in RUSAGE.items():
        total = 0.0
        for name in names:
            if name not in values:
                raise TimesError(f"{path} has no line {name!r}")
            try:
                total += float(values[name])
            except ValueError:
                raise TimesError(f"{path} has no number in line {name!r}: {values[name]!r}") from None
        found[key] = total
    return found


def decks_of(folder):
    """The ngspice decks of a run: each NAME.sp in a folder that holds the init file ngspice reads beside it."""
    return sorted(deck for deck in Path(folder).rglob("*.sp") if (deck.parent / ".spiceinit").is_file())


def read_run(bench, folder):
    """The length of one run, from the times its command line and log were written, and its split by deck."""
    folder = Path(folder)
    command, log = folder / "command.log.cmd", folder / "command.log"
    for path in (command, log):
        if not path.is_file():
            raise TimesError(f"{path} is missing")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{log} is older than {command}")
    phases = dict.fromkeys(PHASES, 0.0)
    split = True
    decks = decks_of(folder)
    for deck in decks:
        out = deck.with_suffix(".out")
        if not out.is_file():
            raise TimesError(f"{deck} has no output beside it")
        length = max(0.0, out.stat().st_mtime - deck.stat().st_mtime)
        if deck.stem in RAMPS:
            phases["ramp"] += length
            continue
        usage = deck.with_suffix(".rusage")
        if usage.is_file():
            used = rusage(usage)
            analysis = used["ac"] + used["tran"]
            phases["parse"] += used["load"]
            phases["newton"] += max(0.0, used["total"] - analysis)
            phases["analysis"] += analysis
            phases["solve"] += max(0.0, length - used["load"] - used["total"])
        else:
            split = False
            phases["solve"] += length
    # the time before the first deck: the driver's start-up and any wait on a cache's lock
    written = [deck.stat().st_mtime for deck in decks]
    phases["wait"] = max(0.0, min(written) - command.stat().st_mtime) if written else seconds
    phases["other"] = max(0.0, seconds - sum(phases.values()))
    waits = WAITED.findall(log.read_text())
    locked = sum(float(value) for value in waits) if waits else None
    return Run(bench, folder.name, kind_of(folder.name), seconds, phases, split, locked)


def read_spec(folder):
    """Every run of every bench under a signoff spec folder."""
    folder = Path(folder)
    benches = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not benches:
        raise TimesError(f"{folder} holds no bench folder")
    runs = []
    for bench in benches:
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise TimesError(f"{bench} holds no run")
        runs += [read_run(bench.name, path) for path in folders]
    return runs


def longest(runs):
    """The longest of some runs."""
    return max(runs, key=lambda run: run.seconds)


def table(runs, title):
    """One row per bench and kind of run: count, mean and longest length, and the mean split."""
    rows = []
    for bench in sorted({run.bench for run in runs}):
        for kind in KINDS:
            chosen = [run for run in runs if run.bench == bench and run.kind == kind]
            if not chosen:
                continue
            split = all(run.split for run in chosen)
            worst = longest(chosen)
            means = {phase: statistics.fmean(run.phases[phase] for run in chosen) for phase in PHASES}
            cells = [bench, kind, str(len(chosen)), f"{statistics.fmean(run.seconds for run in chosen):.1f}",
                     f"{worst.seconds:.1f} ({worst.name})", f"{means['ramp']:.1f}"]
            if split:
                cells += [f"{means['parse']:.1f}", f"{means['newton']:.1f}", f"{means['analysis']:.1f}"]
            else:
                cells += ["", f"{means['parse'] + means['newton'] + means['analysis'] + means['solve']:.1f} "
                              "(not split)", ""]
            recorded = [run.locked for run in chosen if run.locked is not None]
            locked = f"{statistics.fmean(recorded):.1f}, longest {max(recorded):.1f}" if recorded else "not recorded"
            cells += [f"{means['wait']:.1f}", locked, f"{means['other'] + (means['solve'] if split else 0):.1f}",
                      f"{sum(run.seconds for run in chosen):.0f}"]
            rows.append(cells)
    header = ["bench", "runs", "count", "mean s", "longest s", "ramp s", "parse s", "Newton s", "analysis s",
              "before first deck s", "on a lock s", "rest s", "run-seconds"]
    return list_table(title, header, rows)
