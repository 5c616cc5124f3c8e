"""Wiring capacitance in an extracted netlist"""
import re

VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(text):
    """Every two-terminal C element of a netlist, as (node, node, farad)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        found.append((fields[1], fields[2], parse_value(fields[3])))
    return found


def piece_of(node, net):
    """True for a net and the pieces that extraction splits it into (net__...)."""
    return node == net or node.startswith(net + "__")


def node_capacitance(text, net):
    """Wiring capacitance from a net to every other net, and a table by other net."""
    total, table = 0.0, {}
    seen = False
    for a, b, value in capacitors(text):
        inside = piece_of(a, net), piece_of(b, net)
        seen = seen or any(inside)
        if inside[0] == inside[1]:
            continue
        other = b if inside[0] else a
        other = other.split("__")[0]
        total += value
        table[other] = table.get(other, 0.0) + value
    if not seen:
        raise ValueError(f"net {net} has no wiring capacitance in the netlist")
    return total, table
