"""Placement of blocks in rows, rings and channels"""
import math

import klayout.db as db

from rufmatch import patterns, tech
from rufmatch.primitives.cap_array import VIA4_REACH, CapArray
from rufmatch.primitives.current_mirror import (GROUP_GAP, HV_MODELS, PMOS_MODELS, MosRow, UnitCell,
                                                mirror_group)
from rufmatch.primitives.guard_ring import BAND, Ring, stripe
from rufmatch.route import Channel, Pin, Sketch, TRACK_PITCH, channel_height, spine, track_order

SPINE_GAP = 1200

# Space between the NMOS ring and a cap array set beside the devices, in nm
ARRAY_GAP = 2000
GROUND_TAP_STEP = 10000

# Row widths to try, in nm
ROW_WIDTHS = tuple(range(50000, 170001, 5000))

# Empty spine slots on each side of a shield
SHIELD_SLOTS = 1


class Region:
    """Rows stacked top to bottom inside one tap ring, left-aligned. Between two rows, and between the ring
    and the first or last row, lies a channel when the facing edges have pins; where they have none the
    rows abut. Pins on the edge toward outside cross the ring into a channel beyond it. Each list in held
    names inner gaps that take the height of the tallest of them, with empty tracks on the side of fewer pins."""

    def __init__(self, name, kind, net, rows, outside, held=()):
        self.name, self.kind, self.net, self.outside = name, kind, net, outside
        if held and any(row.empty for row in rows):
            raise ValueError(f"region {name}: an empty row would shift the held gaps")
        self.rows = [row for row in rows if not row.empty]
        if not self.rows:
            raise ValueError(f"region {name} has no rows")
        self.outside_gap = 0 if outside == "top" else len(self.rows)
        self.held = [list(gaps) for gaps in held]
        for gaps in self.held:
            wrong = [gap for gap in gaps if not 0 < gap < len(self.rows)]
            if wrong:
                raise ValueError(f"region {name}: held gaps {wrong} are not between two rows")
        self.channels = {}
        self.offsets = []
        self.ring = None
        self.outer_pins = []

    def _gap_of(self, i, edge):
        """Gap index of row i's edge: gap i lies above row i."""
        return i if edge == "top" else i + 1

    def gap_nets(self):
        """Nets of each inner gap that has pins, by gap index."""
        nets = {}
        for i, row in enumerate(self.rows):
            for edge, pin in row.pins:
                gap = self._gap_of(i, edge)
                if gap != self.outside_gap:
                    nets.setdefault(gap, set()).add(pin.net)
        return nets

    def gap_sides(self):
        """Pin counts per net and channel side ('top' or 'bottom') of each inner gap, by gap index."""
        sides = {}
        for i, row in enumerate(self.rows):
            for edge, pin in row.pins:
                gap = self._gap_of(i, edge)
                if gap != self.outside_gap:
                    side = "bottom" if edge == "top" else "top"
                    count = sides.setdefault(gap, {}).setdefault(pin.net, {"top": 0, "bottom": 0})
                    count[side] += 1
        return sides

    def outer_nets(self):
        """Nets whose pins cross the ring toward outside."""
        i = 0 if self.outside == "top" else len(self.rows) - 1
        return {pin.net for edge, pin in self.rows[i].pins if edge == self.outside}

    def outer_sides(self):
        """Pin counts per net and side of the channel beyond the ring, for the pins that cross it."""
        i = 0 if self.outside == "top" else len(self.rows) - 1
        side = "bottom" if self.outside == "top" else "top"
        sides = {}
        for edge, pin in self.rows[i].pins:
            if edge == self.outside:
                sides.setdefault(pin.net, {"top": 0, "bottom": 0})[side] += 1
        return sides

    def padded(self, nets):
        """The nets of each gap in track order, a held gap filled with empty tracks to its tallest neighbour's count."""
        nets = {gap: list(order) for gap, order in nets.items()}
        sides = self.gap_sides()
        for gaps in self.held:
            tallest = max(len(nets.get(gap, [])) for gap in gaps)
            if not tallest:
                continue
            for gap in gaps:
                order = nets.get(gap, [])
                pad = [None] * (tallest - len(order))

                # keep the tracks near the side of most pins
                counts = sides.get(gap, {}).values()
                above = sum(count["top"] for count in counts)
                below = sum(count["bottom"] for count in counts)
                nets[gap] = pad + order if above > below else order + pad
        return nets

    def size(self, nets):
        """(width, height) of the ring's outer box, given the nets of the inner gaps."""
        width = max(row.box.width() for row in self.rows)
        heights = [channel_height(len(n)) for n in self.padded(nets).values()]
        return width + 2 * BAND, sum(row.box.height() for row in self.rows) + sum(heights) + 2 * BAND

    def place(self, sketch, left, top, nets):
        """Draw the region with its outer box's top-left corner at left, top; fill the channels and outer pins.
        nets maps each inner gap to its nets in track order."""
        nets = self.padded(nets)
        inner_left, y = left + BAND, top - BAND
        offsets = self.offsets = []
        for i in range(len(self.rows) + 1):
            if i in nets:
                channel = Channel(f"{self.name}.{i}")
                channel.place(y - channel_height(len(nets[i])), nets[i])
                self.channels[i] = channel
                y = channel.low
            if i == len(self.rows):
                break
            row = self.rows[i]
            dx, dy = inner_left - row.box.left, y - row.box.top
            offsets.append((dx, dy))
            sketch.add(row.sketch, dx, dy)
            y -= row.box.height()
        width, _ = self.size(nets)
        inner = db.Box(inner_left, y, left + width - BAND, top - BAND)
        self.ring = Ring(sketch, inner, self.kind, self.net)

        # run the rails as tap stripes
        for row, (dx, dy) in zip(self.rows, offsets):
            for edge, net, low, high in row.buses():
                if net != self.net:
                    raise ValueError(f"row {row.name}: rail {net} is not the ring's {self.net}")
                stripe(sketch, db.Box(inner.left, low + dy, inner.right, high + dy), self.kind, net)

        # hand each pin to its channel, or to the ring's outside
        for i, (row, (dx, dy)) in enumerate(zip(self.rows, offsets)):
            for edge, pin in row.moved_pins(dx, dy):
                gap = self._gap_of(i, edge)
                pin.side = "bottom" if edge == "top" else "top"
                if gap == self.outside_gap:
                    self.outer_pins.append(pin)
                else:
                    self.channels[gap].add(pin)
        return self.ring

    def labels(self):
        """(device, x, y) of each working unit's label, once placed."""
        if len(self.offsets) != len(self.rows):
            raise ValueError(f"region {self.name} is not placed")
        return [(device, x + dx, y + dy) for row, (dx, dy) in zip(self.rows, self.offsets)
                for device, x, y in row.labels()]


def spine_positions(slots, left):
    """x of one vertical spine per net, in the given order from left rightwards; a None slot stays empty."""
    return {net: left + SPINE_GAP + i * TRACK_PITCH for i, net in enumerate(slots) if net is not None}


def draw_block(block, name, out, caps="over", widths=ROW_WIDTHS, names=()):
    """Draw a block (its ports, devices, caps and matched groups) as the top cell name into the GDS file out
    and return its (width, height) in um. caps 'over' lays the cap array over the device rows, 'beside'
    below them. Rows of each of widths are tried and the smallest cell is kept. Each internal net in names
    gets a text label on its track, so that the extracted netlist keeps its name."""
    if caps not in ("over", "beside"):
        raise ValueError(f"caps must be 'over' or 'beside', not {caps!r}")

    # check the nets to name
    nets = {device[terminal] for device in block["devices"] for terminal in "dgs"}
    for net in names:
        if net in block["ports"]:
            raise ValueError(f"net {net} is a port, not an internal net to name")
        if net not in nets:
            raise ValueError(f"net {net} reaches no device of {name}")
    if not widths:
        raise ValueError("no row width to try")
    best, seen = None, {}
    for row_width in widths:
        drawn = _draw(block, name, caps, row_width, names, seen)
        if isinstance(drawn, int):
            print(f"layout: rows of {row_width / 1000:.0f} um are those of {drawn / 1000:.0f} um")
            continue
        layout_, cell, area = drawn
        print(f"layout: rows of {row_width / 1000:.0f} um give {area / 1e6:.0f} um2")
        if best is None or area < best[2]:
            best = (layout_, cell, area, row_width)
    layout_, cell, area, row_width = best
    layout_.write(out)
    box = cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"layout: {out}: rows of {row_width / 1000:.0f} um, {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    return width, height


def _draw(block, name, caps, row_width, names=(), seen=None):
    """One layout of the block for a row width: (layout, top cell, area in nm2). seen maps each arrangement
    of rows already drawn to its row width, which is returned in place of a second drawing."""
    devices, cap_list = block["devices"], block.get("caps", [])
    UnitCell.cache.clear()
    layout_ = db.Layout()
    layout_.dbu = 0.001
    layout_.technology_name = tech.TECHNOLOGY
    top_cell = layout_.create_cell(name)
    sketch = Sketch()

    # find the supplies from the bulks
    pmos = [d for d in devices if d["model"] in PMOS_MODELS]
    nmos = [d for d in devices if d["model"] not in PMOS_MODELS]
    bulks = {kind: {d["b"] for d in part} for kind, part in (("pmos", pmos), ("nmos", nmos))}
    if len(bulks["pmos"]) != 1 or len(bulks["nmos"]) != 1:
        raise ValueError(f"one bulk net per device type expected: {bulks}")
    vdd, vss = bulks["pmos"].pop(), bulks["nmos"].pop()

    # build the rows in their rings
    matched = block["matched"]
    check_matched(matched, devices)
    rows, held = device_rows(layout_, pmos, vdd, "bottom", row_width, matched)
    upper = Region("pmos", "ntap", vdd, rows, "bottom", held)
    rows, held = device_rows(layout_, nmos, vss, "top", row_width, matched)
    lower = Region("nmos", "ptap", vss, rows, "top", held)

    # skip an arrangement of rows already drawn, because the row width acts only through it
    if seen is not None:
        key = arrangement([upper, lower])
        if key in seen:
            return seen[key]
        seen[key] = row_width

    # collect the nets of every channel
    upper_nets, lower_nets = upper.gap_nets(), lower.gap_nets()
    main_nets = upper.outer_nets() | lower.outer_nets()
    for nets in list(upper_nets.values()) + list(lower_nets.values()):
        main_nets |= nets & {vdd, vss}
    counts = {}
    for nets in list(upper_nets.values()) + [main_nets] + list(lower_nets.values()):
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    cap_nets = _cap_nets(cap_list)
    spined = {net for net, count in counts.items() if count > 1} | set(cap_nets)

    # order the tracks so that cap nets never run side by side
    apart = set(cap_nets)
    orders = {}
    for region in (upper, lower):
        sides = region.gap_sides()
        orders[region.name] = {gap: track_order(n, apart, sides.get(gap, {}), region.net)
                               for gap, n in region.gap_nets().items()}
    main_sides = {}
    for region in (upper, lower):
        for net, count in region.outer_sides().items():
            total = main_sides.setdefault(net, {"top": 0, "bottom": 0})
            for side, n in count.items():
                total[side] += n
    main_order = track_order(main_nets, apart, main_sides, vss)

    # place regions and main channel
    upper.place(sketch, 0, 0, orders[upper.name])
    main = Channel("main")
    main.place(upper.ring.outer.bottom - channel_height(len(main_order)), main_order)
    lower.place(sketch, 0, main.low, orders[lower.name])
    for pin in upper.outer_pins + lower.outer_pins:
        main.add(pin)

    # tap the rings for the main channel
    for ring, edge, side in ((upper.ring, "bottom", "top"), (lower.ring, "top", "bottom")):
        if ring.net in main.tracks:
            x, y = ring.corner(edge)
            main.add(Pin(ring.net, x, y, side, 1))
            if ring.net not in main_nets:
                main.add(Pin(ring.net, ring.outer.left + BAND // 2, y, side, 1))

    # tie shield tracks to their ring at both ends
    for region, nets in ((upper, upper_nets), (lower, lower_nets)):
        for gap, channel in region.channels.items():
            if region.net in channel.tracks and region.net not in nets[gap]:
                y = channel.tracks[region.net]
                for x in (region.ring.outer.left + BAND // 2, region.ring.outer.right - BAND // 2):
                    channel.add(Pin(region.net, x, y, "top", 1))

    # set the spines: cap nets first, outermost band nearest the array, a ground shield between each two
    channels = list(upper.channels.values()) + [main] + list(lower.channels.values())
    right = max(upper.ring.outer.right, lower.ring.outer.right)
    slots = []
    for net in cap_nets:
        if slots:
            slots += [None] * (2 * SHIELD_SLOTS + 1)
        slots.append(net)
    spines = spine_positions(slots + sorted(spined - set(cap_nets)), right)

    # run a port of a single pin to the rings' right edge
    ends = {net: right - BAND // 2 for net in block["ports"] if net not in spines}
    for channel in channels:
        channel.draw(sketch, {net: x for net, x in spines.items() if net in channel.tracks}, ends)

    # set the cap array on the spines
    landings = []
    if cap_list:
        array, dx, dy = _cap_array(layout_, cap_list, vss, spines, caps, upper, lower)
        sketch.add(array.sketch, dx, dy)
        landings = array.land(sketch, dx, dy, spines)
        _ground_taps(sketch, lower.ring, [row.moved(dx, dy) for row in array.ground_rows])

    # draw the spines
    reach = {}
    for net, x in spines.items():
        ys = [c.tracks[net] for c in channels if net in c.tracks] + [y for n, y in landings if n == net]
        if len(ys) < 2:
            raise ValueError(f"spine {net} joins a single point")
        spine(sketch, net, x, ys)
        reach[net] = (min(ys), max(ys))

    # shield each two cap spines where they run side by side
    for first, second in zip(cap_nets, cap_nets[1:]):
        low, high = max(reach[first][0], reach[second][0]), min(reach[first][1], reach[second][1])
        if low > high:
            continue
        x = (spines[first] + spines[second]) // 2
        spine(sketch, vss, x, array.tie(sketch, dx, dy, x, low, high), extra=(low, high))

    # label the ports
    for port in block["ports"]:
        if port in (vdd, vss):
            ring = upper.ring if port == vdd else lower.ring
            band = ring.band("top" if port == vdd else "bottom")
            centre = band.center()
            sketch.label("Metal1", port, db.Box(centre.x - 500, band.bottom, centre.x + 500, band.top))
            continue
        x, y = _track_point(channels, spines, port)
        sketch.label("Metal3", port, db.Box(x - 150, y - 150, x + 450, y + 150))

    # name internal nets with a text that is no port
    for net in names:
        x, y = _track_point(channels, spines, net)
        sketch.text("Metal3", "text", net, x, y)

    # check that the units of each matched group share one centroid
    check_centroids(matched, [label for region in (upper, lower) for label in region.labels()])

    # write the shapes into the cell
    sketch.emit(top_cell)
    return layout_, top_cell, top_cell.bbox().area()


def arrangement(regions):
    """The groups of each row and the held gaps of each region, as a key that equal layouts share."""
    return tuple((tuple(tuple(group.name for group in row.groups) for row in region.rows),
                  tuple(tuple(gaps) for gaps in region.held)) for region in regions)


def _track_point(channels, spines, net):
    """A point on the first track of net: over its leftmost pin, or at its spine."""
    holders = [c for c in channels if net in c.tracks]
    if not holders:
        raise ValueError(f"net {net} has no track to label")
    y = holders[0].tracks[net]
    xs = [pin.x for pin in holders[0].pins if pin.net == net]
    return (min(xs) if xs else spines[net]), y


def mirror_rows(ratio, odd):
    """Rows for a mirror ratio times as long as a row: the nearest count, the nearest odd count (ties to more
    rows) when odd, and at least one."""
    if odd:
        return 2 * math.floor(max(ratio - 1, 0) / 2 + 0.5) + 1
    return max(1, round(ratio))


def fillable_rows(counts, rows, odd):
    """The row count nearest rows, fewer rows first on a tie, whose exact array exact_centroid_2d can fill;
    odd keeps the count odd."""
    step = 2 if odd else 1
    for distance in range(0, sum(counts.values()) + 1, step):
        for candidate in sorted({rows - distance, rows + distance}):
            if candidate < 1:
                continue
            try:
                patterns.exact_shape(counts, candidate)
            except ValueError:
                continue
            if candidate != rows:
                print(f"layout: no exact array of {rows} rows holds {counts}, {candidate} rows taken")
            return candidate
    raise ValueError(f"no exact array of any row count holds {counts}")


def device_rows(layout_, devices, rail, drain_side, row_width, matched=()):
    """Built MosRows and the lists of gaps to hold at one height. A mirror too long for one row spreads over
    consecutive rows, first in each, and the gaps between those rows are held at one height so that its rows
    sit at one pitch. A matched mirror takes an odd number of rows when one of its counts is odd. The other
    groups are packed first-fit into rows of about row_width, beside a mirror part only where they leave the
    row's height and gate line unchanged."""
    groups = {}
    for device in devices:
        groups.setdefault(device["group"], []).append(device)
    exact_names = {name for names in matched for name in names}

    def width(parts):
        return _row("trial", parts, drain_side, rail).box.width()

    def profile(parts):
        trial = _row("trial", parts, drain_side, rail)
        return trial.box.top, trial.box.bottom, tuple(slot.y for slot in parts[0].slots)

    # split long mirrors into rows of their own
    items, spreads = [], []
    for name, members in groups.items():
        dummies = 1 if len(members) > 1 else 0
        hv = members[0]["model"] in HV_MODELS
        exact = len(members) > 1 and all(device["name"] in exact_names for device in members)
        whole = mirror_group(layout_, name, members, drain_side, dummies, rail, exact=exact)
        odd = exact and any(device["units"] % 2 for device in members)
        count = mirror_rows(width(whole) / row_width, odd) if len(members) > 1 else 1
        if exact and count > 1:
            count = fillable_rows({device["name"]: device["units"] for device in members}, count, odd)
        if count == 1:
            items.append((width(whole), hv, whole))
            continue
        parts = mirror_group(layout_, name, members, drain_side, dummies, rail, rows=count, exact=exact)
        spreads.append([(hv, part) for part in parts])

    # open the rows of each spread mirror, its part first
    bins, held = [], []
    for parts in spreads:
        held.append(list(range(len(bins) + 1, len(bins) + len(parts))))
        for hv, part in parts:
            bins.append({"size": width([part]), "head": (hv, part), "parts": [], "profile": profile([part])})

    def ordered(entry, extra=()):
        parts = entry["parts"] + list(extra)
        if entry["head"] is None:
            return [part for hv, part in sorted(parts, key=lambda p: not p[0])]
        head_hv, head = entry["head"]
        return [head] + [part for hv, part in sorted(parts, key=lambda p: p[0] != head_hv)]

    # pack the items, widest first
    for size, hv, parts in sorted(items, key=lambda item: (-item[0], not item[1])):
        extra = [(hv, part) for part in parts]
        for entry in bins:
            if entry["size"] + GROUP_GAP + size > max(row_width, size):
                continue
            if entry["head"] is not None and profile(ordered(entry, extra)) != entry["profile"]:
                continue
            entry["size"] += GROUP_GAP + size
            entry["parts"] += extra
            break
        else:
            bins.append({"size": size, "head": None, "parts": extra, "profile": None})
    rows = [_row(f"row {i + 1}", ordered(entry), drain_side, rail) for i, entry in enumerate(bins)]
    return rows, held


def _row(name, groups, drain_side, rail):
    row = MosRow(name, drain_side, rail)
    for group in groups:
        row.add(group)
    return row.build()


def check_matched(matched, devices):
    """Each matched group must be a whole layout group, which is what the exact mirror pattern places."""
    group_of = {device["name"]: device["group"] for device in devices}
    for names in matched:
        missing = [name for name in names if name not in group_of]
        if missing:
            raise ValueError(f"matched group {names}: no devices {missing}")
        groups = {group_of[name] for name in names}
        members = {device["name"] for device in devices if device["group"] in groups}
        if len(groups) != 1 or members != set(names):
            raise ValueError(f"matched group {names} is not one whole layout group: {sorted(members)}")


def check_centroids(matched, labels):
    """Raise unless the label points of the devices of each matched group have one centroid, in exact integers."""
    for names in matched:
        sums = {name: [0, 0, 0] for name in names}
        for device, x, y in labels:
            if device in sums:
                sums[device][0] += x
                sums[device][1] += y
                sums[device][2] += 1
        empty = [name for name, (_, _, n) in sums.items() if not n]
        if empty:
            raise ValueError(f"matched group {names}: no units of {empty}")
        first = names[0]
        for name in names:
            (x1, y1, n1), (x2, y2, n2) = sums[first], sums[name]
            if x1 * n2 != x2 * n1 or y1 * n2 != y2 * n1:
                raise ValueError(f"matched group {names}: {name} has centroid ({x2 / n2:.1f}, {y2 / n2:.1f}) nm, "
                                 f"{first} ({x1 / n1:.1f}, {y1 / n1:.1f}) nm")


def _cap_nets(caps):
    """Nets of the caps, the outermost band's first."""
    net_of = {cap["name"]: cap["plus"] for cap in caps}
    order = patterns.band_order({cap["name"]: cap["units"] for cap in caps})
    return list(dict.fromkeys(net_of[name] for name in reversed(order)))


def _cap_array(layout_, caps, ground, spines, mode, upper, lower):
    """The built array and its offset: landings under the cap spines, body over the rows or below them."""
    first = min(spines[cap["plus"]] for cap in caps)
    devices = upper.ring.outer + lower.ring.outer

    def offset(array):
        dx = first - VIA4_REACH - array.ends[0][3]
        if mode == "over":
            dy = devices.center().y - array.box.center().y
        else:
            dy = lower.ring.outer.bottom - ARRAY_GAP - array.box.top
        return tech.snap(dx), tech.snap(dy)

    # try each column count and keep the smallest whole cell, then the fewest dummies
    best = None
    for columns in CapArray.shapes(caps):
        array = CapArray(layout_, caps, ground, columns).build()
        dx, dy = offset(array)
        key = ((devices + array.box.moved(dx, dy)).area(), array.dummy_places, len(array.grid))
        if best is None or key < best[0]:
            best = (key, array, dx, dy)
    _, array, dx, dy = best
    print(f"layout: cap array {len(array.grid)} x {array.columns} places, {array.dummy_places} dummies, {mode} the rows")
    return array, dx, dy


def _ground_taps(sketch, ring, rows):
    """Join the cap array's Metal5 to the ptap ring: via stacks along the ring's bottom band, and Metal5 to the
    nearer of rows, the Metal5 under the array's top and bottom rows of dummies."""
    band = ring.band("bottom")
    y = band.center().y
    row = min(rows, key=lambda box: 0 if box.bottom <= y <= box.top else min(abs(y - box.bottom), abs(y - box.top)))
    low, high = max(band.left, row.left) + 1000, min(band.right, row.right) - 1000
    if high < low:
        raise ValueError("the cap array does not reach over the ptap ring")
    placed = 0
    for x in range(low, high + 1, GROUND_TAP_STEP):
        if not sketch.stack_clear(x, y, 1, 5, ring.net, wide=True):
            continue
        sketch.stack(x, y, 1, 5, net=ring.net, wide=True)
        if not (row.bottom <= y <= row.top):
            edge = row.top if y > row.top else row.bottom
            sketch.box("Metal5", x - 300, min(y, edge), x + 300, max(y, edge), net=ring.net)
        placed += 1
    if not placed:
        raise ValueError("no free place for a ground tap on the ptap ring")
