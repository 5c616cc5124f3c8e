"""Bandpass section"""
import math

# Space between the NMOS ring and a cap array set beside the devices, in nm
ARRAY_GAP = 2000
GROUND_TAP_STEP = 10000

# Row widths to try, in nm
ROW_WIDTHS = tuple(range(50000, 170001, 5000))

# Empty spine slots on each side of a shield
SHIELD_SLOTS = 1


def schematic(design):
    """The bandpass devices and capacitors, as sized in the design file."""
    return design["bandpass"]


def layout(design, out, caps="over"):
    """Draw the bandpass of the design file into the GDS file out and return its (width, height) in um.
    caps 'over' lays the cap array over the device rows, 'beside' below them. Rows of several widths are
    tried and the smallest cell is kept."""
    best = None
    for row_width in ROW_WIDTHS:
        layout_, cell, area = _draw(design, caps, row_width)
        print(f"layout: rows of {row_width / 1000:.0f} um give {area / 1e6:.0f} um2")
        if best is None or area < best[2]:
            best = (layout_, cell, area, row_width)
    layout_, cell, area, row_width = best
    layout_.write(out)
    box = cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"layout: {out}: rows of {row_width / 1000:.0f} um, {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    return width, height


def _draw(design, caps, row_width):
    """One layout of the block for a row width: (layout, top cell, area in nm2)."""
    import klayout.db as db

    from rufmatch import tech
    from rufmatch.place import Region, spine_positions
    from rufmatch.primitives.current_mirror import PMOS_MODELS, UnitCell
    from rufmatch.primitives.guard_ring import BAND
    from rufmatch.route import Channel, Pin, Sketch, channel_height, spine, track_order

    if caps not in ("over", "beside"):
        raise ValueError(f"caps must be 'over' or 'beside', not {caps!r}")
    block = design["bandpass"]
    devices, cap_list = block["devices"], block.get("caps", [])
    UnitCell.cache.clear()
    layout_ = db.Layout()
    layout_.dbu = 0.001
    layout_.technology_name = tech.TECHNOLOGY
    top_cell = layout_.create_cell("bandpass")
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
    _check_matched(matched, devices)
    rows, held = _rows(layout_, pmos, vdd, "bottom", row_width, matched)
    upper = Region("pmos", "ntap", vdd, rows, "bottom", held)
    rows, held = _rows(layout_, nmos, vss, "top", row_width, matched)
    lower = Region("nmos", "ptap", vss, rows, "top", held)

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
    for channel in channels:
        channel.draw(sketch, {net: x for net, x in spines.items() if net in channel.tracks})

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
        holders = [c for c in channels if port in c.tracks]
        if not holders:
            raise ValueError(f"port {port} has no track to label")
        y = holders[0].tracks[port]
        xs = [pin.x for pin in holders[0].pins if pin.net == port]
        x = min(xs) if xs else spines[port]
        sketch.label("Metal3", port, db.Box(x - 150, y - 150, x + 450, y + 150))

    # check that the units of each matched group share one centroid
    _check_centroids(matched, [label for region in (upper, lower) for label in region.labels()])

    # write the shapes into the cell
    sketch.emit(top_cell)
    return layout_, top_cell, top_cell.bbox().area()


def mirror_rows(ratio, odd):
    """Rows for a mirror ratio times as long as a row: the nearest count, the nearest odd count (ties to more
    rows) when odd, and at least one."""
    if odd:
        return 2 * math.floor(max(ratio - 1, 0) / 2 + 0.5) + 1
    return max(1, round(ratio))


def _rows(layout_, devices, rail, drain_side, row_width, matched=()):
    """Built MosRows and the lists of gaps to hold at one height. A mirror too long for one row spreads over
    consecutive rows, first in each, and the gaps between those rows are held at one height so that its rows
    sit at one pitch. A matched mirror takes an odd number of rows when one of its counts is odd. The other
    groups are packed first-fit into rows of about row_width, beside a mirror part only where they leave the
    row's height and gate line unchanged."""
    from rufmatch.primitives.current_mirror import GROUP_GAP, HV_MODELS, mirror_group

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
    from rufmatch.primitives.current_mirror import MosRow

    row = MosRow(name, drain_side, rail)
    for group in groups:
        row.add(group)
    return row.build()


def _check_matched(matched, devices):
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


def _check_centroids(matched, labels):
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
    from rufmatch import patterns

    net_of = {cap["name"]: cap["plus"] for cap in caps}
    order = patterns.band_order({cap["name"]: cap["units"] for cap in caps})
    return list(dict.fromkeys(net_of[name] for name in reversed(order)))


def _cap_array(layout_, caps, ground, spines, mode, upper, lower):
    """The built array and its offset: landings under the cap spines, body over the rows or below them."""
    from rufmatch import tech
    from rufmatch.primitives.cap_array import VIA4_REACH, CapArray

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
