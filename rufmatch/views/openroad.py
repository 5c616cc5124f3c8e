"""OpenROAD's reading of LEF abstracts"""
import re
import shutil
import subprocess
from pathlib import Path

from rufmatch import tech

# Lines that the script prints, and the reader's complaints
MACRO = re.compile(r"^macro (\S+) size (\S+) by (\S+) origin (-?\d+) (-?\d+) dbu (\d+)$")
PIN = re.compile(r"^pin (\S+) (\S+) (\S+) box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
COMPLAINT = re.compile(r"\[(WARNING|ERROR|CRITICAL)\b|^Error", re.IGNORECASE)


class ReaderError(RuntimeError):
    """A LEF that OpenROAD does not read cleanly."""


def technology_lef():
    """The kit's technology LEF."""
    return tech.kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def script(lefs, cell):
    """Tcl that reads the LEF files in order and prints the macro's size and pins."""
    lines = [f"read_lef {{{Path(path).resolve()}}}" for path in lefs]
    lines += [
        "set db [ord::get_db]",
        f"set master [$db findMaster {cell}]",
        f'if {{$master == "NULL"}} {{ puts "no macro {cell}"; exit 1 }}',
        "set dbu [[$db getTech] getDbUnitsPerMicron]",
        'puts "macro [$master getName] size [$master getWidth] by [$master getHeight] origin [$master getOrigin] '
        'dbu $dbu"',
        "foreach mterm [$master getMTerms] {",
        "  set box [$mterm getBBox]",
        '  puts "pin [$mterm getName] [$mterm getIoType] [$mterm getSigType] box [$box xMin] [$box yMin] '
        '[$box xMax] [$box yMax]"',
        "}",
    ]
    return "\n".join(lines) + "\n"


def read_macro(lef, cell, folder, timeout=120):
    """OpenROAD reads the kit's technology LEF and then lef. Return the 'width_um', 'height_um' and 'origin_um'
    of cell, its 'pins', each (name, direction, use, (left, bottom, right, top) in um in the LEF's coordinates)
    in the order OpenROAD lists them, and the reader's 'log'. Raise on a
    missing file, a warning or error of the reader, a failed run or output that does not parse."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (technology_lef(), Path(lef)):
        if not path.is_file():
            raise ReaderError(f"{path} is missing")
    if shutil.which("openroad") is None:
        raise ReaderError("openroad is not on the path")
    tcl = folder / "read_lef.tcl"
    tcl.write_text(script([technology_lef(), lef], cell))

    # run the reader
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "read_lef.log").write_text(log)
    complaints = [line for line in log.splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise ReaderError(f"OpenROAD complained reading {lef}: " + " | ".join(complaints[:5]))
    if result.returncode != 0:
        raise ReaderError(f"openroad exited {result.returncode} reading {lef}: {log.strip()[-300:]}")

    # parse the macro's lines
    macros = [MACRO.match(line) for line in log.splitlines() if MACRO.match(line)]
    if len(macros) != 1:
        raise ReaderError(f"OpenROAD printed {len(macros)} macro lines, not one")
    name, width, height, x, y, dbu = macros[0].groups()
    if name != cell:
        raise ReaderError(f"OpenROAD printed macro {name}, not {cell}")
    scale = int(dbu)
    pins = [(pin, direction, use, tuple(int(value) / scale for value in box))
            for pin, direction, use, *box in (PIN.match(line).groups() for line in log.splitlines() if PIN.match(line))]
    return {"width_um": int(width) / scale, "height_um": int(height) / scale,
            "origin_um": (int(x) / scale, int(y) / scale), "pins": pins, "log": log}
