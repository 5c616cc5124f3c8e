"""Unit MIM capacitor array"""
import klayout.db as db

from rufmatch import patterns, tech
from rufmatch.route import Sketch, TRACK_PITCH

# Landing sizes in nm
PAD_WIDTH = 3000
PAD_HEIGHT = 2000
ISLAND = 620
VIA4_REACH = 250

# Side of a Metal5 strap between two bottom plates, in nm
STRAP = 1000


class CapArray:
    """Units of several caps in bands of whole rows: the smallest cap in the middle, each larger one split
    into a band above and a band below it, all inside a ring of dummy units. One TopMetal2 line per row joins
    the row's top plates, a TopMetal2 trunk joins the rows of a band, and the band's row nearest the middle
    runs right to a landing. Between bands of different nets lies a grounded TopMetal1 strip, so no plate of
    one net faces a plate or line of another. TopMetal1 bridges join the dummies' top plates and drop to
    Metal5 between them, so no ground metal lies over a signal plate.

    Metal5 fills the gaps between dummies only, which makes a ground frame under the ring. Elsewhere short
    straps at the ends of each gap join the bottom plates, because a Metal5 sheet under the gaps adds the
    fringe of every signal plate's edge to its net."""

    def __init__(self, layout, caps, ground, columns=None):
        self.caps, self.ground = caps, ground
        sizes = {(cap["w"], cap["l"]) for cap in caps}
        if len(sizes) != 1:
            raise ValueError(f"caps of one array need one unit size: {sorted(sizes)}")
        if any(cap["minus"] != ground for cap in caps):
            raise ValueError(f"every cap's minus must be {ground}")
        w, l = sizes.pop()
        self.cell = layout.create_cell(tech.PCELLS["cap_cmim"], tech.LIBRARY, {"w": f"{w:g}u", "l": f"{l:g}u"})
        if self.cell is None:
            raise RuntimeError(f"no PCell cmim in {tech.LIBRARY}; is KLAYOUT_PATH the kit's klayout folder?")

        # measure the unit
        def extent(name):
            return db.Region(self.cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).bbox()
        self.mim, self.plate, self.top = extent("MIM"), extent("Metal5"), extent("TopMetal1")

        # choose the pattern and ring it with dummies
        counts = {cap["name"]: cap["units"] for cap in caps}
        inner = columns or patterns.array_shape(sum(counts.values()))[1]
        self.grid = patterns.ringed(patterns.banded(counts, inner))
        loose = patterns.untied(self.grid)
        if loose:
            raise ValueError(f"dummies at {loose} of a {inner}-column cap array do not reach the ring")
        self.columns = len(self.grid[0])
        self.net_of = {cap["name"]: cap["plus"] for cap in caps}
        self.sketch = Sketch()
        self.ends = []
        self.gaps = []
        self.box = self.frame = None
        self.ground_rows = []

        # space the plates; a strip needs its width and a second space
        tm1_width, tm1_space = tech.metal(6)
        self.pitch = (tech.snap(self.top.width() + tm1_space), tech.snap(self.top.height() + tm1_space))
        self.strip_room = tm1_width + tm1_space
        self.line_width = max(tech.nm(tech.rule("TM2_a")), tech.nm(tech.rule("TV2_a")) + 2 * tech.nm(tech.rule("TV2_d")))
        self.line_offset = tech.snap(self.top.center().y - self.mim.bottom)

    @staticmethod
    def shapes(caps):
        """Candidate column counts inside the ring for the units of caps: those whose dummies reach the ring."""
        counts = {cap["name"]: cap["units"] for cap in caps}
        return [columns for columns in range(1, max(counts.values()) + 1)
                if not patterns.untied(patterns.ringed(patterns.banded(counts, columns)))]

    @property
    def dummy_places(self):
        return sum(row.count(patterns.DUMMY) for row in self.grid)

    def row_nets(self):
        """The net of each row, bottom row first; a row of dummies alone is on ground."""
        nets = []
        for r, row in enumerate(self.grid[::-1]):
            names = {name for name in row if name is not patterns.DUMMY}
            if len(names) > 1:
                raise ValueError(f"row {r} of the cap array holds {sorted(names)}, not one cap")
            nets.append(self.net_of[names.pop()] if names else self.ground)
        return nets

    def bands(self, nets):
        """(net, rows) of each run of neighbouring rows on one signal net, rows counted from the bottom."""
        found = []
        for r, net in enumerate(nets):
            if net == self.ground:
                continue
            if found and found[-1][0] == net and found[-1][1][-1] == r - 1:
                found[-1][1].append(r)
            else:
                found.append((net, [r]))
        return found

    def _trunk_column(self, rows):
        """The rightmost column that holds a unit of the band on each of rows."""
        grid = self.grid[::-1]
        for c in range(self.columns - 1, -1, -1):
            if all(grid[r][c] is not patterns.DUMMY for r in rows):
                return c
        raise ValueError(f"no column holds a unit on each of rows {rows}")

    def _split(self, low, high):
        """Whether two neighbouring rows of nets low and high need a ground strip between them."""
        return low != high and self.ground not in (low, high)

    def _straps(self, here, there):
        """Metal5 straps across the gap between two neighbouring bottom plates: one at each end of the gap, and
        more between them while a stretch of the gap would be long enough for the wide-metal space rule."""
        limit = tech.nm(tech.rule("Mn_f_cr"))
        beside = there.left > here.right
        low, high = (here.bottom, here.top) if beside else (here.left, here.right)
        count = 2
        while (high - low - count * STRAP) / (count - 1) >= limit:
            count += 1
        step = (high - low - STRAP) / (count - 1)
        for k in range(count):
            start = low + tech.snap(k * step) if k < count - 1 else high - STRAP
            if beside:
                self.sketch.box("Metal5", here.right - STRAP // 2, start, there.left + STRAP // 2, start + STRAP,
                                net=self.ground)
            else:
                self.sketch.box("Metal5", start, here.top - STRAP // 2, start + STRAP, there.bottom + STRAP // 2,
                                net=self.ground)

    def build(self):
        """Draw in local coordinates (the bottom-left place's MIM at the origin): units, Metal5 frame and straps,
        lines, trunks, pads, strips and the dummies' bridges. land() adds the Metal5 islands once the spines
        are known."""
        sketch = self.sketch
        columns = self.columns
        pitch_x, pitch_y = self.pitch
        mim, top, plate = self.mim, self.top, self.plate
        via2 = tech.nm(tech.rule("TV2_a"))
        via1, via1_cover, via1_top = tech.nm(tech.rule("TV1_a")), tech.nm(tech.rule("TV1_c")), tech.nm(tech.rule("TV1_d"))
        tm1_width, tm1_space = tech.metal(6)
        half_line = self.line_width // 2
        centre_x = tech.snap(mim.width() // 2)
        centre_y = tech.snap(top.center().y - mim.bottom)
        nets = self.row_nets()
        grid = self.grid[::-1]

        # stack the rows, with room for a strip where two signal nets meet
        bottoms, y = [], 0
        for r, net in enumerate(nets):
            if r and self._split(nets[r - 1], net):
                y += self.strip_room
            bottoms.append(y)
            y += pitch_y

        # place every unit
        for r in range(len(grid)):
            for c in range(columns):
                sketch.place(self.cell, db.Trans(c * pitch_x - mim.left, bottoms[r] - mim.bottom))

        # fill between dummies, strap the rest
        def bottom_plate(r, c):
            return db.Box(c * pitch_x + plate.left - mim.left, bottoms[r] + plate.bottom - mim.bottom,
                          c * pitch_x + plate.right - mim.left, bottoms[r] + plate.top - mim.bottom)

        for r, row in enumerate(grid):
            for c, name in enumerate(row):
                here = bottom_plate(r, c)
                for r2, c2 in ((r, c + 1), (r + 1, c)):
                    if r2 == len(grid) or c2 == columns:
                        continue
                    there = bottom_plate(r2, c2)
                    dummies = name is patterns.DUMMY and grid[r2][c2] is patterns.DUMMY
                    if dummies and r2 == r:
                        sketch.box("Metal5", here.right, here.bottom, there.left, here.top, net=self.ground)
                    elif dummies:
                        sketch.box("Metal5", here.left, here.top, here.right, there.bottom, net=self.ground)
                    elif r2 == r or not self._split(nets[r], nets[r2]):
                        self._straps(here, there)
        self.frame = bottom_plate(0, 0) + bottom_plate(len(grid) - 1, columns - 1)
        self.ground_rows = [bottom_plate(r, 0) + bottom_plate(r, columns - 1) for r in (0, len(grid) - 1)]

        # join each band, lead one row out
        plate_right = (columns - 1) * pitch_x + top.right - mim.left
        pad_left = plate_right + tm1_space
        via2_x = pad_left + tech.nm(tech.rule("TV2_c")) + via2 // 2
        via1_x = pad_left + PAD_WIDTH - via1_top - via1 // 2
        island_left = via1_x - via1 // 2 - via1_cover
        landing_left = via1_x + via1 // 2 + via1_cover + TRACK_PITCH // 2
        middle = (len(nets) - 1) / 2
        for net, rows in self.bands(nets):
            exit_row = min(rows, key=lambda r: abs(r - middle))
            for r in rows:
                y = bottoms[r] + self.line_offset
                xs = [c * pitch_x + centre_x for c, name in enumerate(grid[r]) if name is not patterns.DUMMY]
                for x in xs:
                    sketch.box("TopVia2", x - via2 // 2, y - via2 // 2, x + via2 // 2, y + via2 // 2, net=net)
                end = via2_x if r == exit_row else max(xs)
                sketch.box("TopMetal2", min(xs) - half_line, y - half_line, end + half_line, y + half_line, net=net)
            if len(rows) > 1:
                x = self._trunk_column(rows) * pitch_x + centre_x
                low, high = bottoms[rows[0]] + self.line_offset, bottoms[rows[-1]] + self.line_offset
                sketch.box("TopMetal2", x - half_line, low - half_line, x + half_line, high + half_line, net=net)

            # land the band on a pad
            y = bottoms[exit_row] + self.line_offset
            sketch.box("TopMetal1", pad_left, y - PAD_HEIGHT // 2, pad_left + PAD_WIDTH, y + PAD_HEIGHT // 2, net=net)
            sketch.box("TopVia2", via2_x - via2 // 2, y - via2 // 2, via2_x + via2 // 2, y + via2 // 2, net=net)
            sketch.box("TopVia1", via1_x - via1 // 2, y - via1 // 2, via1_x + via1 // 2, y + via1 // 2, net=net)
            self.ends.append((net, y, island_left, landing_left))

        # Lay a strip between bands without vias: the ring's bridges cross each strip at both ends and ground it.
        left = plate.left - mim.left
        for r in range(1, len(nets)):
            low = bottoms[r - 1] + top.top - mim.bottom
            high = bottoms[r] + top.bottom - mim.bottom
            self.gaps.append((low + high) // 2)
            if not self._split(nets[r - 1], nets[r]):
                continue
            strip = db.Box(left, low + tm1_space, plate_right, high - tm1_space)
            if strip.height() < tm1_width:
                raise ValueError(f"no room for a strip between rows {r - 1} and {r}")
            sketch.box("TopMetal1", strip.left, strip.bottom, strip.right, strip.top, net=self.ground)

        # bridge neighbouring dummies down to Metal5
        half_bridge = tech.snap(max(tm1_width, via1 + 2 * via1_top) // 2)
        for r, row in enumerate(grid):
            for c, name in enumerate(row):
                if name is not patterns.DUMMY:
                    continue
                x, y = c * pitch_x + centre_x, bottoms[r] + centre_y
                bridges = []
                if c + 1 < columns and row[c + 1] is patterns.DUMMY:
                    low, high = c * pitch_x + top.right - mim.left, (c + 1) * pitch_x + top.left - mim.left
                    bridges.append(db.Box(low, y - half_bridge, high, y + half_bridge))
                if r + 1 < len(grid) and grid[r + 1][c] is patterns.DUMMY:
                    low, high = bottoms[r] + top.top - mim.bottom, bottoms[r + 1] + top.bottom - mim.bottom
                    bridges.append(db.Box(x - half_bridge, low, x + half_bridge, high))
                for bridge in bridges:
                    sketch.box("TopMetal1", bridge.left, bridge.bottom, bridge.right, bridge.top, net=self.ground)
                    vx, vy = tech.snap(bridge.center().x), tech.snap(bridge.center().y)
                    sketch.box("TopVia1", vx - via1 // 2, vy - via1 // 2, vx + via1 // 2, vy + via1 // 2, net=self.ground)

        # offer the frame's ends for ground tabs too
        self.gaps = [self.frame.bottom + ISLAND // 2] + self.gaps + [self.frame.top - ISLAND // 2]
        self.box = db.Box(self.frame.left, self.frame.bottom, pad_left + PAD_WIDTH, self.frame.top)
        return self

    def land(self, sketch, dx, dy, spines):
        """Run each band's Metal5 island, moved by dx, dy, to its net's spine and drop a Via4 there.
        Return the landings as (net, y)."""
        landings = []
        for net, y, island_left, landing_left in self.ends:
            x, y = spines[net], y + dy
            if x < landing_left + dx:
                raise ValueError(f"spine {net} lies left of its cap landing")
            sketch.box("Metal5", island_left + dx, y - ISLAND // 2, x + VIA4_REACH, y + ISLAND // 2, net=net)
            sketch.cut(5, x, y, net=net, pads=False)
            landings.append((net, y))
        return landings

    def tie(self, sketch, dx, dy, x, low, high):
        """Join the Metal5 frame, moved by dx, dy, to a ground spine at x with Metal5 tabs at the gaps between
        rows from low to high, or at the nearest gap. Return the heights of the tabs."""
        gaps = [y + dy for y in self.gaps]
        ys = [y for y in gaps if low <= y <= high] or [min(gaps, key=lambda y: min(abs(y - low), abs(y - high)))]
        for y in ys:
            sketch.box("Metal5", self.frame.right + dx - 10, y - ISLAND // 2, x + VIA4_REACH, y + ISLAND // 2, net=self.ground)
            sketch.cut(5, x, y, net=self.ground, pads=False)
        return ys
