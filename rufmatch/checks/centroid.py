"""Common-centroid check of built cells"""
import argparse
import collections
import dataclasses
import importlib
import itertools
import json
import math
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from rufmatch import tech

# Largest distance in nm between the centroids of two devices of one matched group: one grid step
TOLERANCE = 5

# Layout kind of each MOS model: (thick oxide, p channel)
KINDS = {"sg13_lv_nmos": (False, False), "sg13_hv_nmos": (True, False),
         "sg13_lv_pmos": (False, True), "sg13_hv_pmos": (True, True)}

# Words for the terminals in messages
TERMINALS = {"g": "gate", "d": "drain", "s": "source"}

# Purposes of a metal layer whose texts name nets of the cell
PORT_PURPOSES = ("drawing", "pin", "label")

# Width in nm of the strip beside a gate edge where its diffusion is probed. An even width puts the
# probe point on a whole nm inside the diffusion.
PROBE = 2


class CentroidError(RuntimeError):
    """A cell whose units cannot be read, or whose units disagree with its nets."""


@dataclasses.dataclass(frozen=True)
class Unit:
    """One unit or series segment of a device: its gate centre in nm, its kind and the nets at its terminals."""
    device: str
    label: str
    x: Fraction
    y: Fraction
    kind: str
    gate: str
    sides: tuple


@dataclasses.dataclass(frozen=True)
class Gate:
    """One gate region of the layout with its layout nets (cluster ids), before naming."""
    x: Fraction
    y: Fraction
    gate: int
    sides: tuple
    hv: bool
    pmos: bool
    label: str = None

    @property
    def dummy(self):
        return self.sides[0] == self.sides[1] == self.gate

    @property
    def kind(self):
        return kind_name(self.hv, self.pmos)

    @property
    def where(self):
        return f"{self.label or 'unlabelled gate'} at ({_nm(self.x)}, {_nm(self.y)}) nm"


@dataclasses.dataclass
class Chain:
    """Series segments joined by internal nets, and the two nets at its ends."""
    segments: list
    gate: int
    ends: tuple


@dataclasses.dataclass
class Wired:
    """Chains with one gate net and one pair of end nets: one device as wired."""
    chains: list
    label: str = None

    @property
    def segments(self):
        return [g for chain in self.chains for g in chain.segments]

    @property
    def gate(self):
        return self.chains[0].gate

    @property
    def ends(self):
        return self.chains[0].ends


@dataclasses.dataclass(frozen=True)
class Spread:
    """Worst centroid distance of one matched group and the two devices that give it."""
    group: tuple
    squared: Fraction
    pair: tuple

    @property
    def distance(self):
        return math.sqrt(self.squared)

    @property
    def passed(self):
        return self.squared <= TOLERANCE ** 2


def kind_name(hv, pmos):
    return f"{'hv' if hv else 'lv'} {'pmos' if pmos else 'nmos'}"


def _nm(value):
    return f"{float(value):g}"


def read_layout(path):
    """The klayout Layout of a GDS file; refuses a missing file or one that is not GDS."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such GDS file")

    # check the GDS header record before klayout guesses at another format
    head = path.read_bytes()[:4]
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise CentroidError(f"{path}: not a GDS file (no header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: cannot read the GDS ({error})") from None
    return layout


def top_cell(layout, path, cell=None):
    """The named cell, or the one top cell."""
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise CentroidError(f"{path}: no cell {cell}")
        return found
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{path}: {len(tops)} top cells ({', '.join(c.name for c in tops)}), need one")
    return tops[0]


def top_texts(layout, cell, pair):
    """(string, point) of the texts on one layer in the cell itself, not in its children."""
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(index).each(db.Shapes.STexts)]


def flat(layout, cell, name):
    """One kit drawing layer of the cell and all its children as a merged flat Region."""
    index = layout.find_layer(*tech.layer(name))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def inside_point(polygon):
    """A point inside a polygon, from its decomposition into trapezoids."""
    for part in polygon.decompose_trapezoids():
        point = part.bbox().center()
        if polygon.inside(point):
            return point
    raise CentroidError(f"no inner point found in the polygon at {polygon.bbox()}")


def extract(layout, cell):
    """Gate regions of the cell with their nets and kind, and (text, net, where) of each port text."""
    # read the texts first: the kit PCells hold texts of their own, which the flat layers would take in
    labels = top_texts(layout, cell, tech.layer("TEXT"))
    ports = []
    for name in tech.METALS:
        for purpose in PORT_PURPOSES:
            ports += [(text, point, name) for text, point in top_texts(layout, cell, tech.layer(name, purpose))]

    # build the conductors
    activ, poly = flat(layout, cell, "Activ"), flat(layout, cell, "GatPoly")
    regions = {"diffusion": activ - poly, "GatPoly": poly, "Cont": flat(layout, cell, "Cont")}
    for name in tech.METALS + [c for c in tech.CUTS if c]:
        regions[name] = flat(layout, cell, name)
    gates = (activ & poly).merged()

    # join them as the kit stacks them
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in regions.items():
        l2n.register(region, name)
        l2n.connect(region)
    for layer in ("diffusion", "GatPoly", "Metal1"):
        l2n.connect(regions["Cont"], regions[layer])
    for below, above, via in zip(tech.METALS, tech.METALS[1:], tech.CUTS[1:]):
        l2n.connect(regions[via], regions[below])
        l2n.connect(regions[via], regions[above])
    l2n.extract_netlist()

    def net_at(region, point):
        net = l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    # read the oxide, well and implant that set each gate's kind
    oxide, well, implant = (flat(layout, cell, n) for n in ("ThickGateOx", "NWell", "pSD"))

    found, polygons = [], []
    for polygon in gates.each():
        box = polygon.bbox()
        x, y = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
        where = f"gate at ({_nm(x)}, {_nm(y)}) nm"
        single = db.Region(polygon)

        # probe the gate, and the diffusion in a thin strip along each side of it
        gate = net_at(regions["GatPoly"], inside_point(polygon))
        strips = ((single.sized(PROBE) - single) & regions["diffusion"]).merged()
        if strips.count() != 2:
            raise CentroidError(f"{where}: {strips.count()} diffusion sides, a MOS gate has two")
        sides = tuple(net_at(regions["diffusion"], inside_point(strip)) for strip in strips.each())
        if gate is None or None in sides:
            raise CentroidError(f"{where}: no net found on its gate or diffusion")

        # tell hv from lv and p from n
        hv = not (single & oxide).is_empty()
        in_well, in_implant = not (single & well).is_empty(), not (strips & implant).is_empty()
        if in_well != in_implant:
            raise CentroidError(f"{where}: {'in NWell without pSD' if in_well else 'under pSD outside NWell'}")
        found.append(Gate(x, y, gate, sides, hv, in_well))
        polygons.append(polygon)

    # put each unit label on the gate under it
    for text, point in labels:
        under = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
        if not under:
            raise CentroidError(f"label {text} at ({point.x}, {point.y}) nm lies over no gate")
        i = under[0]
        if found[i].label is not None:
            raise CentroidError(f"{found[i].where}: a second label {text} on the same gate")
        found[i] = dataclasses.replace(found[i], label=text)

    # find the net under each port text
    named = []
    for text, point, metal in ports:
        net = net_at(regions[metal], point)
        where = f"port label {text} on {metal} at ({point.x}, {point.y}) nm"
        if net is None:
            raise CentroidError(f"{where} lies over no {metal}")
        named.append((text, net, where))
    return found, named


def chains_of(working, dummies, ports):
    """Join series segments into chains. An internal net touches the diffusion of exactly two segments
    on one gate net and nothing else: no gate, no dummy, no port label. Two segments whose other sides
    share a net too are in parallel, not in series, so their common net is no internal net."""
    touches = collections.defaultdict(list)
    for i, g in enumerate(working):
        for side in g.sides:
            touches[side].append(i)
    busy = {g.gate for g in working} | {n for g in dummies for n in (g.gate, *g.sides)} | {n for _, n, _ in ports}

    # find the internal nets
    def far_side(i, net):
        a, b = working[i].sides
        return b if a == net else a

    internal = {net for net, users in touches.items()
                if len(users) == 2 and users[0] != users[1] and net not in busy
                and working[users[0]].gate == working[users[1]].gate
                and far_side(users[0], net) != far_side(users[1], net)}

    # join segments over internal nets
    parent = list(range(len(working)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for net in internal:
        a, b = touches[net]
        parent[root(a)] = root(b)
    members = collections.defaultdict(list)
    for i in range(len(working)):
        members[root(i)].append(working[i])

    # collapse each chain to its gate and end nets
    chains = []
    for segments in members.values():
        ends = [side for g in segments for side in g.sides if side not in internal]
        if len(ends) != 2:
            raise CentroidError(f"{segments[0].where}: its series segments close into a ring")
        chains.append(Chain(segments, segments[0].gate, tuple(sorted(ends))))
    return chains


def wired_devices(chains):
    """Classes of chains with one gate net and one pair of end nets, each labelled by its units."""
    classes = {}
    for chain in chains:
        classes.setdefault((chain.gate, chain.ends), Wired([])).chains.append(chain)

    # give each class the one label all its units carry
    for wired in classes.values():
        counts = collections.Counter(g.label for g in wired.segments)
        label = sorted(counts, key=lambda name: (-counts[name], name))[0]
        if len(counts) > 1:
            odd = next(g for g in wired.segments if g.label != label)
            raise CentroidError(f"unit {odd.where} is wired as one device with the units labelled {label}: "
                                f"gate on net#{wired.gate}, ends on net#{wired.ends[0]} and net#{wired.ends[1]}")
        wired.label = label

    # refuse one label on two devices as wired
    by_label = collections.defaultdict(list)
    for wired in classes.values():
        by_label[wired.label].append(wired)
    for label, found in by_label.items():
        if len(found) > 1:
            first, second = (w.segments[0] for w in found[:2])
            raise CentroidError(f"units labelled {label} are wired as {len(found)} devices: {first.where} and "
                                f"{second.where} differ in gate net or end nets")
    return sorted(classes.values(), key=lambda w: w.label)


def orientations(wired, device):
    """The (terminal, schematic net, layout net) triples of a wired device for each way round of its ends."""
    a, b = wired.ends
    ways = [(("g", device["g"], wired.gate), ("d", device["d"], a), ("s", device["s"], b)),
            (("g", device["g"], wired.gate), ("d", device["d"], b), ("s", device["s"], a))]
    return ways[:1] if a == b else ways


def bind(mapping, triples, origin):
    """A copy of the mapping with the triples added, or None and why they do not fit."""
    forward, backward, source = dict(mapping[0]), dict(mapping[1]), dict(mapping[2])

    def by(schematic):
        who, terminal = source[schematic]
        if who == origin:
            return f"its own {TERMINALS[terminal]}"
        return f"{who} ({TERMINALS[terminal]})" if terminal else who

    for terminal, schematic, net in triples:
        want = f"{terminal}={schematic} on net#{net}" if terminal else f"{schematic} on net#{net}"
        if forward.setdefault(schematic, net) != net:
            return None, f"{want}, but {schematic} is net#{forward[schematic]} by {by(schematic)}"
        if backward.setdefault(net, schematic) != schematic:
            return None, f"{want}, but net#{net} is {backward[net]} by {by(backward[net])}"
        source.setdefault(schematic, (origin, terminal))
    return (forward, backward, source), None


def map_nets(classes, devices, ports):
    """One mapping of schematic nets to layout nets for every wired device and port label at once."""
    mapping = ({}, {}, {})
    for text, net, where in ports:
        mapping, problem = bind(mapping, [(None, text, net)], where)
        if problem:
            raise CentroidError(f"{where}: {problem}")

    # search the ways round of every device, most constrained first
    deepest = {"depth": -1, "message": None}

    def search(pending, mapping):
        if not pending:
            return mapping
        choices = []
        for wired in pending:
            device = devices[wired.label]
            tried = [bind(mapping, triples, f"the units labelled {wired.label}")
                     for triples in orientations(wired, device)]
            fits = [bound for bound, _ in tried if bound]
            if not fits:
                depth = len(classes) - len(pending)
                if depth > deepest["depth"]:
                    unit = wired.segments[0]
                    deepest.update(depth=depth, message=(
                        f"unit {unit.where}: its nets say gate net#{wired.gate}, ends net#{wired.ends[0]} and "
                        f"net#{wired.ends[1]}; {wired.label} has g={device['g']} d={device['d']} s={device['s']}: "
                        f"{' / '.join(dict.fromkeys(problem for _, problem in tried))}"))
                return None
            choices.append((len(fits), wired, fits))
        _, wired, fits = min(choices, key=lambda c: c[0])
        rest = [w for w in pending if w is not wired]
        for bound in fits:
            found = search(rest, bound)
            if found:
                return found
        return None

    found = search(classes, mapping)
    if found is None:
        raise CentroidError(deepest["message"])
    return found


def name_units(gates, ports, block):
    """Name each unit's device from its nets, and refuse any disagreement with its label."""
    devices = {d["name"]: d for d in block["devices"]}

    # sort out dummies, unlabelled gates and unknown labels
    for g in gates:
        if g.label is None and not g.dummy:
            raise CentroidError(f"{g.where}: a working gate without a unit label")
        if g.label is not None and g.label not in devices:
            raise CentroidError(f"unit {g.where}: the label names no device of the block")
        if g.label is not None and g.dummy:
            raise CentroidError(f"unit {g.where}: a labelled unit wired as a dummy (gate, drain and source on one net)")
    working = [g for g in gates if not g.dummy]
    dummies = [g for g in gates if g.dummy]
    for text, _, where in ports:
        if text not in block_nets(block):
            raise CentroidError(f"{where}: names no net of the block")

    # collapse series chains and class them by their nets
    chains = chains_of(working, dummies, ports)
    classes = wired_devices(chains)

    # hold each wired device to its labelled device's count and kind
    for wired in classes:
        device = devices[wired.label]
        series = device.get("series", 1)
        first = wired.segments[0]
        if any(len(chain.segments) != series for chain in wired.chains):
            odd = next(chain for chain in wired.chains if len(chain.segments) != series)
            raise CentroidError(f"unit {odd.segments[0].where}: a chain of {len(odd.segments)} segments, "
                                f"{wired.label} has series={series}")
        if len(wired.segments) != device["units"] * series:
            raise CentroidError(f"unit {first.where}: {len(wired.segments)} segments wired as {wired.label}, "
                                f"it has {device['units']} units x {series} in series")
        want = kind_name(*KINDS[device["model"]])
        for g in wired.segments:
            if g.kind != want:
                raise CentroidError(f"unit {g.where}: drawn as {g.kind}, {wired.label} is {device['model']}")

    # map the schematic's nets onto the layout's
    _, backward, _ = map_nets(classes, devices, ports)

    def net_name(net):
        return backward.get(net, f"net#{net}")

    units = [Unit(wired.label, g.label, g.x, g.y, g.kind, net_name(g.gate), tuple(net_name(s) for s in g.sides))
             for wired in classes for g in wired.segments]
    return units, dummies


def block_nets(block):
    """Every net name of the block: ports and device and capacitor terminals."""
    nets = set(block.get("ports", []))
    for device in block["devices"]:
        nets |= {device[t] for t in ("d", "g", "s", "b")}
    for cap in block.get("caps", []):
        nets |= {cap["plus"], cap["minus"]}
    return nets


def read_cell(gds_path, block, cell=None):
    """Units and dummies of a built cell, named from their nets."""
    layout = read_layout(gds_path)
    top = top_cell(layout, gds_path, cell)
    try:
        gates, ports = extract(layout, top)
        return name_units(gates, ports, block)
    except CentroidError as error:
        raise CentroidError(f"{gds_path}: {error}") from None


def read_units(gds_path, block, cell=None):
    """The units of every device of a built cell, each named from its nets."""
    return read_cell(gds_path, block, cell)[0]


def centroids(units):
    """Exact centroid in nm of each device: the mean of its units' gate centres."""
    sums = {}
    for unit in units:
        total = sums.setdefault(unit.device, [Fraction(0), Fraction(0), 0])
        total[0] += unit.x
        total[1] += unit.y
        total[2] += 1
    return {name: (x / n, y / n) for name, (x, y, n) in sums.items()}


def spread(units, group):
    """Worst squared centroid distance of one matched group and the device pair that gives it."""
    centres = centroids(units)
    missing = [name for name in group if name not in centres]
    if missing:
        raise CentroidError(f"matched group {' '.join(group)}: no units of {', '.join(missing)}")
    if len(set(group)) < 2:
        raise CentroidError(f"matched group {' '.join(group)}: needs two devices")

    # take pairs in name order, so that ties do not depend on the group's order
    worst = None
    for a, b in itertools.combinations(sorted(set(group)), 2):
        squared = (centres[a][0] - centres[b][0]) ** 2 + (centres[a][1] - centres[b][1]) ** 2
        if worst is None or squared > worst.squared:
            worst = Spread(tuple(group), squared, (a, b))
    return worst


def matched_groups(block):
    """The block's matched groups; a block without them fails."""
    if "matched" not in block:
        raise CentroidError("the block has no 'matched' key (mark its matched groups, or give an empty list)")
    devices = {d["name"] for d in block["devices"]}
    for group in block["matched"]:
        unknown = [name for name in group if name not in devices]
        if unknown:
            raise CentroidError(f"matched group {' '.join(group)}: {', '.join(unknown)} not in the block")
    return [tuple(group) for group in block["matched"]]


def check(units, block):
    """Spread of every matched group of the block, in the block's order."""
    return [spread(units, group) for group in matched_groups(block)]


def worst(spreads):
    """The group with the largest worst distance; ties go to the group first in name order."""
    if not spreads:
        return None
    ordered = sorted(spreads, key=lambda s: sorted(s.group))
    return max(ordered, key=lambda s: s.squared)


def block_of(design, name):
    """The cell's schematic as its block file reads it from the design, so that a planted change reaches the check;
    a cell without a block file is the design's block of its name."""
    try:
        module = importlib.import_module(f"blocks.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"blocks.{name}":
            raise CentroidError(f"the block file of {name} cannot be imported ({error})") from None
        if name not in design:
            raise CentroidError(f"the design has no block {name}, and no block file names it") from None
        return design[name]
    try:
        return module.schematic(design)
    except KeyError as error:
        raise CentroidError(f"the design has no block {name} ({error})") from None


def check_cell(design, name, gds_dir):
    """Print and return the spreads of one cell's matched groups."""
    block = block_of(design, name)
    groups = matched_groups(block)
    path = Path(gds_dir) / f"{name}.gds"
    print(f"centroid: {name} from {path}, {len(groups)} matched groups")
    units, dummies = read_cell(path, block)
    print(f"  {len(units)} units of {len(centroids(units))} devices named from their nets, {len(dummies)} dummies")
    spreads = check(units, block)
    for s in spreads:
        print(f"  {' '.join(s.group)}: worst {s.distance:.3f} nm between {s.pair[0]} and {s.pair[1]} "
              f"({'pass' if s.passed else 'FAIL'})")
    if spreads:
        top = worst(spreads)
        print(f"  worst group {' '.join(top.group)}: {top.distance:.3f} nm between {top.pair[0]} and {top.pair[1]}")
    return spreads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rufmatch.checks.centroid",
                                     description="Hold the matched groups of built cells to one centroid.")
    parser.add_argument("--design", required=True, help="design file, e.g. build/sizing/channel.json")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of the cells' GDS files")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    print(f"centroid: tolerance {TOLERANCE} nm, design {args.design}")

    # read the design
    try:
        design = json.loads(Path(args.design).read_text())
    except (OSError, ValueError) as error:
        print(f"centroid: FAIL (cannot read the design: {error})")
        return 1

    # check every cell, then give one verdict. A cell that cannot be read, for any reason, fails.
    failures = []
    for name in args.cells:
        try:
            spreads = check_cell(design, name, args.gds_dir)
        except (RuntimeError, KeyError, TypeError, ValueError) as error:
            print(f"  {name}: {error}")
            failures.append(f"{name}: {error}")
            continue
        for s in spreads:
            if not s.passed:
                failures.append(f"{name} {' '.join(s.group)}: {s.distance:.3f} nm between {s.pair[0]} and "
                                f"{s.pair[1]}, over {TOLERANCE} nm")
    if failures:
        print(f"centroid: FAIL ({'; '.join(failures)})")
        return 1
    print("centroid: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
