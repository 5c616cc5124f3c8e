"""One record for each bench run"""
import json
import math
import os
from pathlib import Path

from rufmatch.nominal import write_record
from rufmatch.spice import parse_figures  # noqa: F401 (the benches read a run's figures from here)

ROOT = Path(__file__).resolve().parents[1]

# Folder of the records, unless the caller names another
DEFAULT = ROOT / "build" / "mc"
VARIABLE = "RUFMATCH_RECORDS"

# Fields of every record
FIELDS = ("bench", "corner", "process", "temp", "vdd", "seed", "solved", "figures", "error")


class RecordError(RuntimeError):
    """A record that cannot be written or read as a record."""


def folder(env=os.environ):
    """The records folder of this run."""
    return Path(env[VARIABLE]) if env.get(VARIABLE) else DEFAULT


def point(env):
    """Corner, process, temperature, supply and seed of a run, from the variables that signoff sets."""
    try:
        corner = env["SIGNOFF_CORNER"]
        temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise RecordError(f"no corner, temperature or supply of the run: {error}") from None
    if not corner:
        raise RecordError("SIGNOFF_CORNER is empty")
    seed = env.get("SIGNOFF_SEED") or None
    if seed is not None:
        try:
            seed = int(seed)
        except ValueError:
            raise RecordError(f"SIGNOFF_SEED is no whole number: {seed!r}") from None
    return {"corner": corner, "process": env.get("SIGNOFF_PROCESS", ""), "temp": temp, "vdd": vdd, "seed": seed}


def name(record):
    """File name of a record: corner, temperature, supply, seed and the run's own parameters, if any."""
    seed = "none" if record["seed"] is None else record["seed"]
    own = "".join(f"_{key}{value:g}" for key, value in sorted((record.get("parameters") or {}).items()))
    return f"{record['corner']}_temp{record['temp']:g}_vdd{record['vdd']:g}_seed{seed}{own}.json"


def write(bench, env=os.environ, figures=None, error=None, parameters=None):
    """File the record of one run under its bench; a run without figures is unsolved. parameters names what
    a bench's own choice of run (such as its input) adds to the corner and the seed."""
    record = {"bench": bench, **point(env), "solved": error is None and bool(figures),
              "figures": dict(figures or {}), "error": error}
    if parameters:
        record["parameters"] = dict(parameters)
    if not record["solved"] and not error:
        record["error"] = "the run printed no figures"
    path = folder(env) / bench / name(record)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_record(path, record)
    return path


def file(bench, env=os.environ, figures=None, error=None, parameters=None):
    """Write a run's record; return why it could not be written, or None."""
    try:
        write(bench, env, figures, error, parameters)
    except (RecordError, OSError) as problem:
        return f"no record of the run: {problem}"
    return None


def check(record):
    """Why a record cannot be used, or None."""
    if not isinstance(record, dict):
        return "is no record"
    missing = [field for field in FIELDS if field not in record]
    if missing:
        return f"lacks {', '.join(missing)}"
    if not isinstance(record["bench"], str) or not isinstance(record["corner"], str):
        return "has no bench or corner name"
    for field in ("temp", "vdd"):
        value = record[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return f"has no finite {field}"
    if record["seed"] is not None and (isinstance(record["seed"], bool) or not isinstance(record["seed"], int)):
        return f"has a seed that is no whole number: {record['seed']!r}"
    if not isinstance(record["solved"], bool) or not isinstance(record["figures"], dict):
        return "has no solved flag or figures"
    for key, value in record["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return f"has a figure {key} that is no finite number: {value!r}"
    own = record.get("parameters", {})
    if not isinstance(own, dict) or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                                        for v in own.values()):
        return f"has run parameters that are not finite numbers: {own!r}"
    if record["solved"] and not record["figures"]:
        return "is solved but has no figures"
    if not record["solved"] and not record["error"]:
        return "is unsolved but gives no error"
    return None


def read(path):
    """One record; refuse an unreadable file or a record that check refuses."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"record {path} cannot be read: {error}") from None
    problem = check(record)
    if problem:
        raise RecordError(f"record {path} {problem}")
    return record


def read_bench(bench, where=None):
    """Every record of a bench, in file-name order."""
    base = Path(where) if where else folder()
    return [read(path) for path in sorted((base / bench).glob("*.json"))]


def clear(bench, where=None):
    """Remove the records of a bench before a new set of runs."""
    base = Path(where) if where else folder()
    for path in (base / bench).glob("*.json"):
        path.unlink()
