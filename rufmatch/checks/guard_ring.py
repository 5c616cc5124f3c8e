"""Closed guard-ring check of built cells"""
import argparse
import collections
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from rufmatch import tech
from rufmatch.checks.centroid import CentroidError, flat, read_layout, top_cell, top_texts

# Largest distance in nm between the centres of two neighbouring contacts along a ring
MAX_PITCH = 2000

# Contacts ahead along a ring among which the nearest is sought: enough for two contact lines side by side
LOOKAHEAD = 8


class GuardRingError(RuntimeError):
    """A cell that cannot be read, or that holds no gate."""


@dataclasses.dataclass
class Gate:
    """One gate region, its kind and the unit label over it."""
    polygon: db.Polygon
    pmos: bool
    label: str = None

    @property
    def kind(self):
        return "pmos" if self.pmos else "nmos"

    @property
    def where(self):
        centre = self.polygon.bbox().center()
        return f"{self.kind} gate {self.label or '(dummy)'} at ({_um(centre.x)}, {_um(centre.y)}) um"


@dataclasses.dataclass
class Ring:
    """One merged tap polygon of a kind, what closes it and the gates in its holes."""
    kind: str
    tap: db.Polygon
    holes: list
    faults: list
    pitch: float = None
    gates: list = dataclasses.field(default_factory=list)

    @property
    def closed(self):
        return not self.faults

    @property
    def where(self):
        box = self.tap.bbox()
        return f"({_um(box.left)}, {_um(box.bottom)}; {_um(box.right)}, {_um(box.top)}) um"

    def devices(self):
        """The devices in the ring's holes with their unit counts, then the dummies."""
        counts = collections.Counter(g.label for g in self.gates if g.label)
        parts = [f"{name} x{counts[name]}" for name in sorted(counts)]
        dummies = sum(1 for g in self.gates if not g.label)
        if dummies:
            parts.append(f"{dummies} dummies")
        return ", ".join(parts) or "no gate"


@dataclasses.dataclass
class Report:
    """The rings of one cell and the gates left outside every closed ring."""
    cell: str
    rings: list
    gates: list
    outside: list

    @property
    def passed(self):
        return not self.outside


def _um(value):
    return f"{value / 1000:.3f}"


def hull(polygon):
    """The polygon with its holes filled."""
    filled = db.Polygon()
    filled.assign_hull(list(polygon.each_point_hull()))
    return filled


def fills_box(polygon):
    """Whether the polygon with its holes filled is its bounding box."""
    return (db.Region(hull(polygon)) ^ db.Region(polygon.bbox())).is_empty()


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]


def inside(polygon, holes):
    """The hole that holds all of the polygon, or None."""
    region = db.Region(polygon)
    return next((h for h in holes if (region - db.Region(h)).is_empty()), None)


def band_widths(box, holes):
    """Width of the outer band on each side: the distance from the edge to the nearest hole."""
    return {"left": min(h.bbox().left for h in holes) - box.left,
            "right": box.right - max(h.bbox().right for h in holes),
            "bottom": min(h.bbox().bottom for h in holes) - box.bottom,
            "top": box.top - max(h.bbox().top for h in holes)}


def outer_contacts(tap, holes, contacts):
    """Centres of the contacts over the outer band of a ring, in order along the band counter-clockwise
    from the bottom-left corner."""
    box = tap.bbox()
    bands = band_widths(box, holes)
    width, height = box.width(), box.height()
    found = []
    for contact in contacts.each():
        centre = contact.bbox().center()
        if not tap.inside(centre):
            continue

        # place the centre along the perimeter, on the side it lies nearest
        x, y = centre.x - box.left, centre.y - box.bottom
        sides = {"bottom": (y, x), "right": (width - x, width + y),
                 "top": (height - y, width + height + width - x), "left": (x, 2 * width + height + height - y)}
        side = min(sides, key=lambda s: (sides[s][0], s))
        if sides[side][0] < bands[side]:
            found.append((sides[side][1], centre.x, centre.y))
    return [(x, y) for _, x, y in sorted(found)]


def largest_gap(points):
    """The largest step in nm from a contact to its nearest contact ahead along a closed loop of contacts; infinite
    for fewer than two. Where a tap stripe abuts the outer band its contact line runs beside the ring's, so the
    nearest contact ahead is sought among the next few in loop order rather than the next one alone."""
    if len(points) < 2:
        return math.inf
    count = len(points)
    ahead = min(LOOKAHEAD, count - 1)
    return max(min(math.dist(points[i], points[(i + k) % count]) for k in range(1, ahead + 1))
               for i in range(count))


def read_rings(kind, taps, metal, contacts):
    """The rings of one kind, each with the faults that leave it open."""
    rings = []
    for tap in taps.each():
        holes = holes_of(tap)
        faults = []
        if not holes:
            faults.append("open: no hole")
        elif not fills_box(tap):
            faults.append("open: its outer band does not close (filled, it is not its bounding box)")

        # close the Metal1 over the tap the same way
        over = (metal & db.Region(tap)).merged()
        if over.count() != 1 or over[0].holes() == 0 or not fills_box(over[0]) or over[0].bbox() != tap.bbox():
            faults.append(f"Metal1 open over the tap ({over.count()} pieces)")

        # space the contacts of the outer band
        pitch = None
        if holes:
            pitch = largest_gap(outer_contacts(tap, holes, contacts))
            if pitch > MAX_PITCH:
                faults.append("no two contacts on its outer band" if math.isinf(pitch) else
                              f"contact gap {_um(pitch)} um over {_um(MAX_PITCH)} um")
        rings.append(Ring(kind, tap, holes, faults, pitch))
    return rings


def read_cell(path, cell_name=None):
    """The rings and gates of one built cell."""
    try:
        layout = read_layout(path)
        cell = top_cell(layout, path, cell_name)
    except CentroidError as error:
        raise GuardRingError(str(error)) from None

    # read the layers flat
    activ, poly, implant, well, metal, contacts = (flat(layout, cell, n) for n in
                                                    ("Activ", "GatPoly", "pSD", "NWell", "Metal1", "Cont"))
    gates = [Gate(p, not (db.Region(p) & well).is_empty()) for p in (activ & poly).merged().each()]
    if not gates:
        raise GuardRingError(f"{path}: cell {cell.name} has no gate (GatPoly over Activ)")

    # put each unit label on its gate
    for text, point in top_texts(layout, cell, tech.layer("TEXT")):
        for gate in gates:
            if gate.polygon.inside(point):
                gate.label = text

    # find the taps and their rings
    ptap = ((activ & implant) - well).merged()
    ntap = ((activ & well) - implant).merged()
    rings = read_rings("ptap", ptap, metal, contacts) + read_rings("ntap", ntap, metal, contacts)
    return cell.name, rings, gates


def check(path, cell_name=None):
    """Hold every NMOS gate in a closed ptap ring and every PMOS gate in a closed ntap ring."""
    name, rings, gates = read_cell(path, cell_name)
    outside = []
    for gate in gates:
        kind = "ntap" if gate.pmos else "ptap"
        holder = None
        for ring in rings:
            if ring.kind == kind and inside(gate.polygon, ring.holes) is not None:
                ring.gates.append(gate)
                holder = holder or (ring if ring.closed else None)
        if holder is None:
            outside.append(gate)
    return Report(name, rings, gates, outside)


def describe(report):
    """The lines that the check prints for one cell, its verdict last."""
    lines = []
    for ring in sorted(report.rings, key=lambda r: (r.kind, r.tap.bbox().left, r.tap.bbox().bottom)):
        pitch = "none" if ring.pitch is None or math.isinf(ring.pitch) else f"{_um(ring.pitch)} um"
        state = "closed" if ring.closed else "; ".join(ring.faults)
        lines.append(f"  {report.cell} {ring.kind} ring at {ring.where}: {ring.devices()}; "
                     f"largest contact pitch {pitch}; {state}")
    for gate in report.outside:
        lines.append(f"  {report.cell}: {gate.where} lies in no closed {'ntap' if gate.pmos else 'ptap'} ring")
    if report.passed:
        lines.append(f"guard ring: {report.cell} PASS, {len(report.gates)} gates in {len(report.rings)} tap regions")
    else:
        lines.append(f"guard ring: {report.cell} FAIL, {len(report.outside)} of {len(report.gates)} gates "
                     f"outside every closed ring")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rufmatch.checks.guard_ring",
                                     description="Hold every gate of built cells inside a closed tap ring.")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of the cells' GDS files")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    print(f"guard ring: closed ptap around NMOS, ntap around PMOS, Metal1 closed, contacts at most "
          f"{_um(MAX_PITCH)} um apart")

    # check every cell, then give one verdict. A cell that cannot be read, for any reason, fails.
    failed = []
    for name in args.cells:
        path = Path(args.gds_dir) / f"{name}.gds"
        try:
            report = check(path, name)
        except (RuntimeError, ValueError) as error:
            print(f"guard ring: {name} FAIL, {error}")
            failed.append(name)
            continue
        for line in describe(report):
            print(line)
        if not report.passed:
            failed.append(name)
    if failed:
        print(f"guard ring: FAIL ({', '.join(failed)})")
        return 1
    print("guard ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
