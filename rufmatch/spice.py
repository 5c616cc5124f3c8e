"""ngspice runs on the kit's models"""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rufmatch.checks.fallback import FallbackError, check_log

KIT = "ihp-sg13g2"

# Corners of the specification: MOS process and MIM corner
CORNERS = {
    "tt": ("tt", "typ"),
    "ss": ("ss", "wcs"),
    "ff": ("ff", "bcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed no figures."""


def parse_figures(lines):
    """Figures of printed 'name = value' lines, by name; other lines are left out."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# Switch off the transient stand-in, so that an operating point that does not solve is an error
NO_FALLBACK = "optran 1 1 1 0 10u 0"


def kit_root():
    """The kit's folder, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"kit folder {KIT} is missing under PDK_ROOT")
    return kit


def model_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def header(corner="tt", temp=27, models=None):
    """Model lines and temperature for one corner."""
    process, cap = CORNERS[corner]
    folder = Path(models) if models else model_dir()
    lines = []
    for name, section in (("cornerMOSlv.lib", f"mos_{process}"),
                          ("cornerMOShv.lib", f"mos_{process}"),
                          ("cornerCAP.lib", f"cap_{cap}")):
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"model file {name} is missing")
        lines.append(f".lib {path} {section}")
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def write_init(folder, lines=()):
    """The kit's init file beside the decks, on one thread, with the given lines."""
    init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (Path(folder) / ".spiceinit").write_text(init + "\n" + "\n".join(["set num_threads=1", *lines]) + "\n")


def execute(deck, folder, name, timeout=600):
    """Run one deck in batch mode beside its init file and return ngspice's standard output.
    Refuse a failed run, an error line and the transient fallback."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)

    # run ngspice
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")

    # refuse an operating point that is a transient snapshot, not a solution
    try:
        check_log(result.stdout + result.stderr, f"{folder / name}.sp")
    except FallbackError as error:
        raise SpiceError(str(error)) from None
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "gmin" not in line:
            raise SpiceError(f"ngspice reported an error in {folder / name}.sp: {line.strip()}")
    return result.stdout


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder and return the printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder, [NO_FALLBACK])
    output = execute(deck, folder, name)

    # collect the figures
    figures = parse_figures(output.splitlines())
    if not figures:
        raise SpiceError(f"ngspice printed no figures for {folder / name}.sp")
    return figures


def workers():
    """Cores this process may use; each ngspice run takes one."""
    return max(1, len(os.sched_getaffinity(0)))


def parallel(function, items):
    """function(item) for every item, one ngspice run per core at a time, results in order."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=min(workers(), max(1, len(items)))) as pool:
        return list(pool.map(function, items))
