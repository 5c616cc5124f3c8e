"""Common-centroid differential pairs"""
import klayout.db as db

from rufmatch import patterns, tech
from rufmatch.place import spine_positions
from rufmatch.primitives.current_mirror import (IMPLANT_BLOAT, OXIDE_BLOAT, PAD_REACH, PIN_CLEAR, PIN_OFFSET,
                                                RAIL_CLEAR, UnitCell, centre_x, gate_centre, gate_contact, pad_geometry,
                                                slot_gap, strip, tie_dummy)
from rufmatch.primitives.guard_ring import BAND, Ring
from rufmatch.route import WIRE, Channel, Pin, Sketch, channel_height, spine

MODELS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")

# Unit orders. Interdigitated (ABAB) is kept for the gradient test, which draws it to show that it fails.
PATTERNS = ("cross", "abba", "interdigitated")

# Sizes in nm
STRAP_OFFSET = 400
ROW_GAP = 600
BUS_DROP = 800
BUS_CLEAR = 1000
OXIDE_CLEAR = 600
LABEL_LENGTH = 600


def orders(pattern, first, second, units, dummies=1):
    """Rows of unit names from the top, each with dummies (None) at both ends.

    cross: one ABBA row over the same row with the names swapped (BAAB), so that each name has half its
    units in each row and both centroids coincide in x and y. abba: one row of ABBA repeated.
    interdigitated: one row dealt in turn (ABAB).
    """
    if pattern not in PATTERNS:
        raise ValueError(f"unknown pair pattern {pattern!r}: use one of {', '.join(PATTERNS)}")
    if units < 1 or units != int(units):
        raise ValueError(f"a pair needs a whole number of units per device, not {units}")
    if pattern != "interdigitated" and units % 2:
        raise ValueError(f"the {pattern} pattern needs an even unit count per device, not {units}")
    if pattern == "cross":
        top = _abba(first, second, units // 2)
        swap = {first: second, second: first}
        rows = [top, [swap[name] for name in top]]
    elif pattern == "abba":
        rows = [_abba(first, second, units)]
    else:
        rows = [patterns.interdigitated({first: units, second: units})]
    return [patterns.with_dummies(row, dummies) for row in rows]


def _abba(first, second, count):
    """One row of count units each: ABBA repeated, or for an odd count a row as near it as counts allow."""
    if count % 2:
        return patterns.common_centroid({first: count, second: count})
    return [first, second, second, first] * (count // 2)


class PairSlot:
    """One unit of the pair: a device's unit, or a dummy (device None)."""

    def __init__(self, device, unit, x, y):
        self.device, self.unit, self.x, self.y = device, unit, x, y
        self.gate = None

    @property
    def dummy(self):
        return self.device is None


class DiffPair:
    """Two equal devices with a common source inside a tap ring on their bulk. Each row has its drains on the
    edge away from the source bus, and they meet on Metal3 tracks in a channel beyond the row. Each device's
    gate strap runs on Metal2 through the gate contacts of its units. With two rows the source bus lies
    between them, and Metal4 spines right of the ring join the rows' drains and gates."""

    def __init__(self, layout, devices, pattern="cross", dummies=1):
        if len(devices) != 2:
            raise ValueError(f"a pair has two devices, not {len(devices)}")
        first, second = devices
        for device in devices:
            if device["model"] not in MODELS:
                raise ValueError(f"{device['name']}: model {device['model']!r} is not one of {', '.join(MODELS)}")
            if device.get("series", 1) != 1:
                raise ValueError(f"{device['name']}: series units are not drawn in a pair")
        for key in ("model", "w", "l", "ng", "units"):
            if first.get(key) != second.get(key):
                raise ValueError(f"pair {first['name']} {second['name']}: {key} differs")
        if first["s"] != second["s"] or first["b"] != second["b"]:
            raise ValueError(f"pair {first['name']} {second['name']}: source and bulk must be shared")
        nets = [first["d"], second["d"], first["g"], second["g"], first["s"], first["b"]]
        if len(set(nets)) != len(nets):
            raise ValueError(f"pair {first['name']} {second['name']}: drains, gates, source and bulk must be distinct nets {nets}")

        self.devices = {first["name"]: first, second["name"]: second}
        self.first, self.second = first, second
        self.source, self.bulk = first["s"], first["b"]
        self.names = orders(pattern, first["name"], second["name"], first["units"], dummies)
        self.unit = UnitCell.get(layout, first["model"], first["w"], first["l"], first.get("ng", 1))
        self.sketch = Sketch()
        self.ports = {}
        self.rows = []
        self.ring = None

    @property
    def pitch(self):
        return self.unit.w + slot_gap()

    def slots(self):
        return [slot for row in self.rows for slot in row]

    def working(self):
        return [slot for slot in self.slots() if not slot.dummy]

    def build(self):
        """Draw the pair in its own coordinates; fills sketch, ports and ring."""
        unit, length = self.unit, self.unit.length

        # place the rows: the top one with its drains up, a second with its drains down
        bases = [length + ROW_GAP, 0] if len(self.names) == 2 else [0]
        for names, base in zip(self.names, bases):
            self.rows.append([PairSlot(name, unit, i * self.pitch, base) for i, name in enumerate(names)])
        drains_up = [True, False][:len(self.rows)]

        for slot in self.slots():
            self._draw_unit(slot)
        bus = self._draw_source()
        channels = [self._drain_channel(row, up) for row, up in zip(self.rows, drains_up)]
        self._draw_implants()

        # close the ring around rows and channels
        slots = self.slots()
        reach = self._oxide_reach()
        side = max(RAIL_CLEAR, reach + OXIDE_CLEAR)
        left = min(slot.x for slot in slots) - side
        right = max(slot.x for slot in slots) + unit.w + pad_geometry()["poly"] + side
        top = channels[0].low + channel_height(len(channels[0].tracks))
        bottom = channels[1].low if len(channels) == 2 else bus.bottom - BUS_CLEAR
        kind = "ntap" if unit.pmos else "ptap"
        self.ring = Ring(self.sketch, db.Box(left, bottom, right, top), kind, self.bulk)
        self._tie_dummies()

        # route drains and gates, through spines when there are two rows
        gates = self._gate_straps()
        if len(self.rows) == 2:
            self._join_rows(channels, gates)
        else:
            for net, straps in gates.items():
                self._draw_strap(net, *straps[0])
            channels[0].draw(self.sketch, {})
        self._find_ports(channels, gates, bus)
        return self

    def _draw_unit(self, slot):
        sketch, unit = self.sketch, self.unit
        w, length = unit.w, unit.length
        geometry = pad_geometry()
        sketch.place(unit.cell, db.Trans(db.Trans.R90, slot.x + w, slot.y))
        xr, yc = slot.x + w, gate_centre(slot)

        # contact the gate beside the active area, at the height of its strap
        if slot.dummy:
            net, y = self.bulk, yc
        else:
            device = self.devices[slot.device]
            net = device["g"]
            y = yc + STRAP_OFFSET if device is self.first else yc - STRAP_OFFSET
            sketch.text("TEXT", "drawing", slot.device, centre_x(slot), yc)
        gate_contact(sketch, xr, y, net)
        if not slot.dummy:
            sketch.cut(2, xr + geometry["via"], y, net=net, pads=False)
            slot.gate = (net, xr + geometry["via"], y)
            return

        # tie a dummy's strips and gate together
        tie_dummy(sketch, slot.x, slot.y, w, length, net)

    def _draw_source(self):
        """One Metal1 bus over the source strips of every working unit: between the rows, or below one row."""
        working = self.working()
        x1 = min(slot.x for slot in working)
        x2 = max(slot.x for slot in working) + self.unit.w
        s2 = strip()[1]
        if len(self.rows) == 2:
            bus = db.Box(x1, self.unit.length - s2, x2, self.rows[0][0].y + s2)
        else:
            bus = db.Box(x1, -BUS_DROP, x2, s2)
        self.sketch.box("Metal1", bus.left, bus.bottom, bus.right, bus.top, net=self.source)
        return bus

    def _drain_channel(self, row, up):
        """Pads and pins on the drain edge of a row, and the channel of its drain tracks."""
        s2 = strip()[1]
        half = 150 if self.unit.w <= 400 else 200
        channel = Channel("drains up" if up else "drains down")
        for slot in row:
            if slot.dummy:
                continue
            net, xc = self.devices[slot.device]["d"], centre_x(slot)
            top = slot.y + self.unit.length
            if up:
                self.sketch.box("Metal1", xc - half, top - s2, xc + half, top + PAD_REACH, net=net)
                channel.add(Pin(net, xc, top + PIN_OFFSET, "bottom", 1))
            else:
                self.sketch.box("Metal1", xc - half, slot.y - PAD_REACH, xc + half, slot.y + s2, net=net)
                channel.add(Pin(net, xc, slot.y - PIN_OFFSET, "top", 1))
        nets = [self.first["d"], self.second["d"]]
        if up:
            channel.place(row[0].y + self.unit.length + PIN_CLEAR, nets)
        else:
            channel.place(row[0].y - PIN_CLEAR - channel_height(len(nets)), nets)
        return channel

    def _oxide_reach(self):
        """How far the implant or thick oxide reaches past the units in x, or zero."""
        reach = max(OXIDE_BLOAT[0], self.unit.oxide[0]) if self.unit.hv else 0
        return max(reach, self._implant_reach()[0]) if self.unit.pmos else reach

    def _draw_implants(self):
        """Cover all units with ThickGateOx when thick-oxide, and with pSD when PMOS."""
        slots = self.slots()
        x1 = min(slot.x for slot in slots)
        x2 = max(slot.x for slot in slots) + self.unit.w + pad_geometry()["poly"]
        y1 = min(slot.y for slot in slots)
        y2 = max(slot.y for slot in slots) + self.unit.length
        if self.unit.hv:
            reach = (self._oxide_reach(), max(OXIDE_BLOAT[1], self.unit.oxide[1]))
            self.sketch.box("ThickGateOx", x1 - reach[0], y1 - reach[1], x2 + reach[0], y2 + reach[1])
        if self.unit.pmos:
            reach = self._implant_reach()
            self.sketch.box("pSD", x1 - reach[0], y1 - reach[1], x2 + reach[0], y2 + reach[1])

    def _implant_reach(self):
        """pSD past the units in x and y: the usual bloat, or as far as the PCell's own pSD reaches, so that
        the two rows' implants leave no notch between them."""
        cell = self.unit.cell
        layout = cell.layout()
        active = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ")))).bbox()
        implant = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("pSD")))).bbox()
        if implant.empty():
            return IMPLANT_BLOAT
        return (max(IMPLANT_BLOAT[0], active.bottom - implant.bottom, implant.top - active.top),
                max(IMPLANT_BLOAT[1], active.left - implant.left, implant.right - active.right))

    def _tie_dummies(self):
        """Run each end dummy's strip on Metal1 into the ring beside it."""
        s1, s2 = strip()
        inner = self.ring.inner
        for row in self.rows:
            for slot, toward in ((row[0], "left"), (row[-1], "right")):
                if not slot.dummy:
                    continue
                if toward == "left":
                    x1, x2 = inner.left - BAND // 2, slot.x + s2
                else:
                    x1, x2 = slot.x + self.unit.w - s2, inner.right + BAND // 2
                self.sketch.box("Metal1", x1, slot.y + s1, x2, slot.y + s2, net=self.bulk)

    def _gate_straps(self):
        """Each gate net's vias per row, as {net: [(y, [x, ...]), ...]} from the top row down."""
        gates = {}
        for row in self.rows:
            found = {}
            for slot in row:
                if not slot.dummy:
                    net, x, y = slot.gate
                    found.setdefault(net, (y, []))[1].append(x)
            for net, (y, xs) in found.items():
                gates.setdefault(net, []).append((y, xs))
        return gates

    def _draw_strap(self, net, y, xs, end=None):
        half = WIRE // 2
        right = max(xs) if end is None else max(max(xs), end)
        self.sketch.box("Metal2", min(xs) - half, y - half, right + half, y + half, net=net)

    def _join_rows(self, channels, gates):
        """Spines right of the ring: drains through their tracks, gates through stacks at their strap ends."""
        drains = [self.first["d"], self.second["d"]]
        names = [self.first["g"], self.second["g"]]
        spines = spine_positions(drains + names, self.ring.outer.right)
        for channel in channels:
            channel.draw(self.sketch, {net: spines[net] for net in drains})
        for net in drains:
            spine(self.sketch, net, spines[net], [channel.tracks[net] for channel in channels])
        for net in names:
            for y, xs in gates[net]:
                self._draw_strap(net, y, xs, spines[net])
                self.sketch.stack(spines[net], y, 2, 4, net=net)
            spine(self.sketch, net, spines[net], [y for y, _ in gates[net]])

    def _find_ports(self, channels, gates, bus):
        """A metal and a box on it for each net: drains on their top track, gates on their top strap."""
        half = WIRE // 2
        for net, y in channels[0].tracks.items():
            x = min(pin.x for pin in channels[0].pins if pin.net == net)
            self.ports[net] = ("Metal3", db.Box(x - half, y - half, x + LABEL_LENGTH - half, y + half))
        for net, straps in gates.items():
            y, xs = straps[0]
            x = min(xs)
            self.ports[net] = ("Metal2", db.Box(x - half, y - half, x + LABEL_LENGTH - half, y + half))
        self.ports[self.source] = ("Metal1", db.Box(bus.left, bus.bottom, bus.left + 2 * LABEL_LENGTH, bus.top))
        band = self.ring.band("bottom")
        centre = band.center().x
        self.ports[self.bulk] = ("Metal1", db.Box(centre - LABEL_LENGTH, band.bottom, centre + LABEL_LENGTH, band.top))

