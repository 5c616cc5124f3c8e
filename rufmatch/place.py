"""Placement of rows, rings and channels"""
import klayout.db as db

from rufmatch.primitives.guard_ring import BAND, Ring, stripe
from rufmatch.route import Channel, TRACK_PITCH, channel_height

SPINE_GAP = 1200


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
