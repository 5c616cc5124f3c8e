"""Port lists of cells"""
import importlib
import re

# Directions a port may have; power and ground are the supplies
DIRECTIONS = ("input", "output", "inout", "power", "ground")

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class PortError(ValueError):
    """A port list that cannot serve a view."""


def check(ports):
    """Raise unless ports is a non-empty list of (name, direction) with distinct plain names and known
    directions; return it as a list of tuples."""
    if not isinstance(ports, (list, tuple)) or not ports:
        raise PortError("the port list is empty")
    checked = []
    for entry in ports:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise PortError(f"a port entry is not (name, direction): {entry!r}")
        name, direction = entry
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise PortError(f"a port name is not a plain name: {name!r}")
        if direction not in DIRECTIONS:
            raise PortError(f"port {name} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
        checked.append((name, direction))
    names = [name for name, _ in checked]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PortError(f"ports named twice: {' '.join(repeated)}")
    return checked


def subckt_ports(text, cell):
    """Port names of the .subckt line of cell in a netlist's text."""
    found = [words[2:] for words in (line.split() for line in text.splitlines())
             if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell]
    if len(found) != 1:
        raise PortError(f"the netlist has {len(found)} .subckt lines of {cell}, not one")
    return found[0]


def port_list(cell, design, netlist=None):
    """(name, direction) of each port of a block, in the order of the design file's ports, with the directions
    that the block file gives. Where the netlist text is given, its .subckt line must have the same order."""
    module = importlib.import_module(f"blocks.{cell}")
    names = module.schematic(design)["ports"]
    directions = getattr(module, "DIRECTIONS", None)
    if not isinstance(directions, dict):
        raise PortError(f"blocks/{cell}.py gives no DIRECTIONS of its ports")
    missing = [name for name in names if name not in directions]
    if missing:
        raise PortError(f"blocks/{cell}.py gives no direction of {' '.join(missing)}")
    extra = sorted(set(directions) - set(names))
    if extra:
        raise PortError(f"blocks/{cell}.py gives directions of {' '.join(extra)}, which are no ports")
    ports = check([(name, directions[name]) for name in names])
    if netlist is not None:
        order = subckt_ports(netlist, cell)
        if order != names:
            raise PortError(f"the .subckt line of {cell} orders its ports {' '.join(order)}, "
                            f"the design file {' '.join(names)}")
    return ports
