"""xschem netlists of testbench schematics"""
import os
import shutil
import subprocess
from pathlib import Path

# The kit's xschem set-up reads the kit's name from PDK, so a shell set up for another kit gets its paths
KIT = "ihp-sg13g2"


class XschemError(RuntimeError):
    """A schematic that xschem cannot netlist."""


def netlist(schematic, folder, rcfile, home=None, timeout=120):
    """Netlist a schematic with xschem in batch mode into folder, and return the netlist's path. xschem writes
    no netlist where HOME has no .xschem folder, so home (default folder/home) gets one."""
    schematic, folder, rcfile = Path(schematic), Path(folder), Path(rcfile)
    for path in (schematic, rcfile):
        if not path.is_file():
            raise XschemError(f"{path} is missing")
    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on the path")
    home = Path(home) if home else folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{schematic.stem}.spice"
    out.unlink(missing_ok=True)

    # run xschem without a display
    env = dict(os.environ, HOME=str(home.resolve()), PDK=KIT)
    command = ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(rcfile.resolve()), "-o", str(folder.resolve()),
               str(schematic.resolve())]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=timeout)
    (folder / f"{schematic.stem}.xschem.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise XschemError(f"xschem exited {result.returncode} on {schematic}")
    if not out.is_file():
        raise XschemError(f"xschem wrote no netlist of {schematic}")

    # refuse a netlist with a missing symbol or an unevaluated code block
    text = out.read_text()
    for line in text.splitlines():
        if "IS MISSING" in line or line.strip() == "?":
            raise XschemError(f"the netlist of {schematic} has a broken line: {line.strip()}")
    return out
