"""Kit rules and layers"""
import functools
import json
import math
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Kit cell names of the schematic's device models
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos",
          "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim"}
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# Metals from the bottom up, and the cut below each one
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]


def kit():
    """The kit's folder, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return folder


@functools.lru_cache(maxsize=None)
def rules():
    """The kit's technology parameters."""
    path = kit() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def rule(name):
    """One rule value, in um."""
    return float(rules()[name])


@functools.lru_cache(maxsize=None)
def layers():
    """Layer and datatype of every 'Name.purpose' in the kit's layer properties."""
    path = kit() / "libs.tech/klayout/tech/sg13g2.lyp"
    found = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source or "." not in name:
            continue
        number, datatype = source.split("@")[0].split("/")
        found[name.strip()] = (int(number), int(datatype))
    return found


def layer(name, purpose="drawing"):
    """(layer, datatype) of a kit layer, e.g. layer('Metal1', 'pin')."""
    key = f"{name}.{purpose}"
    if key not in layers():
        raise KeyError(f"no layer {key} in the kit's layer properties")
    return layers()[key]


def grid():
    """Manufacturing grid in nm."""
    return round(rule("grid") * 1000)


def nm(value):
    """A length in um as whole nm, rounded up onto the grid."""
    step = grid()
    return int(math.ceil(round(value * 1000, 3) / step - 1e-9)) * step


def snap(value):
    """A length in nm rounded up onto the grid."""
    step = grid()
    return -(-int(value) // step) * step


def metal(level):
    """(min width, min space) in nm of metal level 1..6."""
    if level == 1:
        return nm(rule("M1_a")), nm(rule("M1_b"))
    if level <= 5:
        return nm(rule("Mn_a")), nm(rule("Mn_b"))
    return nm(rule("TM1_a")), nm(rule("TM1_b"))


def min_area(level):
    """Minimum metal area in nm^2 of metal level 1..5."""
    return rule("M1_d" if level == 1 else "Mn_d") * 1e6


def cut(level):
    """(size, space, enclosure below, enclosure below on two opposite sides) in nm of the cut under metal level 2..6."""
    if level == 2:
        return nm(rule("V1_a")), nm(rule("V1_b")), nm(rule("V1_c")), nm(rule("V1_c1"))
    if level <= 5:
        return nm(rule("Vn_a")), nm(rule("Vn_b")), nm(rule("Vn_c")), nm(rule("Vn_c1"))
    return nm(rule("TV1_a")), nm(rule("TV1_b")), nm(rule("TV1_c")), nm(rule("TV1_c"))


def cut_cover(level):
    """(enclosure, enclosure on two opposite sides) in nm by metal level 2..6 of the cut under it."""
    if level <= 5:
        return nm(rule("Mn_c")), nm(rule("Mn_c1"))
    return nm(rule("TV1_d")), nm(rule("TV1_d"))
