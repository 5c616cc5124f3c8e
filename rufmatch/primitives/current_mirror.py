"""Current mirrors and rows of MOS units"""
import klayout.db as db

from rufmatch import patterns, tech
from rufmatch.route import Pin, Sketch, WIRE

PMOS_MODELS = {"sg13_lv_pmos", "sg13_hv_pmos"}
HV_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}

# Row spacing in nm. RAIL_CLEAR keeps a pmosHV's thick oxide, which reaches 0.62 um past its active
# area, 0.27 um from the tap stripe under the rail.
GROUP_GAP = 1500
OXIDE_GAP = 2500
GATE_COLUMN = 900
RAIL_CLEAR = 1300
RAIL_BUS = 400
PIN_CLEAR = 1050
PIN_OFFSET = 300
PAD_REACH = 450
OXIDE_BLOAT = (650, 400)
IMPLANT_BLOAT = (300, 300)


class UnitCell:
    """One kit MOS PCell variant and the facts the row needs from it."""

    cache = {}

    def __init__(self, layout, model, w, l, ng):
        if ng != 1:
            raise ValueError(f"ng={ng}: rows draw single-finger units only")
        self.model, self.w, self.l = model, tech.nm(w), tech.nm(l)
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        self.cell = layout.create_cell(tech.PCELLS[model], tech.LIBRARY, params)
        if self.cell is None:
            raise RuntimeError(f"no PCell {tech.PCELLS[model]} in {tech.LIBRARY}; is KLAYOUT_PATH the kit's klayout folder?")

        # measure the active area
        active = db.Region(self.cell.begin_shapes_rec(layout.layer(*tech.layer("Activ")))).bbox()
        if active.height() != self.w:
            raise ValueError(f"{model} w={w}: PCell active is {active.height()} nm wide")
        self.length = active.width()
        contacts = db.Region(self.cell.begin_shapes_rec(layout.layer(*tech.layer("Cont"))))
        if contacts.is_empty():
            raise ValueError(f"{model} w={w} l={l}: PCell drew no contacts")

        # measure the PCell's thick oxide past the active area
        oxide = db.Region(self.cell.begin_shapes_rec(layout.layer(*tech.layer("ThickGateOx")))).bbox()
        self.oxide = (0, 0) if oxide.empty() else (max(active.bottom - oxide.bottom, oxide.top - active.top),
                                                   max(active.left - oxide.left, oxide.right - active.right))

    @classmethod
    def get(cls, layout, model, w, l, ng=1):
        key = (id(layout), model, w, l, ng)
        if key not in cls.cache:
            cls.cache[key] = cls(layout, model, w, l, ng)
        return cls.cache[key]

    @property
    def hv(self):
        return self.model in HV_MODELS

    @property
    def pmos(self):
        return self.model in PMOS_MODELS


class Slot:
    """One unit in a row: a device's unit or series segment, or a dummy (device None, all terminals on tie)."""

    def __init__(self, unit, device, source, drain, gate, source_up, tie=None):
        self.unit, self.device = unit, device
        self.source, self.drain, self.gate = source, drain, gate
        self.source_up, self.tie = source_up, tie
        self.x = self.y = 0

    @property
    def dummy(self):
        return self.device is None

    def edge_net(self, edge):
        """Net on the 'top' or 'bottom' strip."""
        if self.dummy:
            return self.tie
        return self.source if (edge == "top") == self.source_up else self.drain


class Group:
    """Slots that share one gate strap, with series links between neighbours."""

    def __init__(self, name, slots, gate, links=()):
        self.name, self.slots, self.gate, self.links = name, slots, gate, list(links)


def _other(edge):
    return "bottom" if edge == "top" else "top"


def mirror_group(layout, name, devices, drain_side, dummies=1, bulk=None, rows=1, exact=False):
    """Units of devices that share one gate, in a centroid-balanced order with dummies at both ends; one Group
    per row. A unit of a series device is a chain of segments whose ends both land on the drain side when
    the count is even. exact puts every device's centroid on the array centre (exact_centroid_2d), which
    needs units of one size. A spare place inside the array is a dummy as wide as a unit. Dummies tie to the
    common source, else to bulk."""
    gates = {device["g"] for device in devices}
    if len(gates) != 1:
        raise ValueError(f"group {name}: devices do not share a gate: {sorted(gates)}")
    gate = gates.pop()
    sources = {device["s"] for device in devices}
    tie = sources.pop() if len(sources) == 1 else bulk
    counts = {device["name"]: device["units"] for device in devices}
    if exact:
        sizes = {(device["model"], device["w"], device["l"], device.get("ng", 1), device.get("series", 1))
                 for device in devices}
        if len(sizes) != 1:
            raise ValueError(f"group {name}: an exact centroid needs units of one size, not {sorted(sizes)}")
        orders = patterns.exact_centroid_2d(counts, rows, patterns.exact_shape(counts, rows))
    elif rows == 1:
        orders = [patterns.common_centroid(counts)]
    else:
        columns = -(-sum(counts.values()) // rows)
        orders = patterns.common_centroid_2d(counts, rows, columns)

    # expand each row's names into slots
    by_name = {device["name"]: device for device in devices}
    far = _other(drain_side)
    done, groups = {}, []
    for r, order in enumerate(orders):
        slots, links = [], []
        ends = [None] * dummies
        for place, item in enumerate(ends + list(order) + ends):
            device = by_name[item] if item else devices[0]
            unit = UnitCell.get(layout, device["model"], device["w"], device["l"], device.get("ng", 1))
            count = device.get("series", 1)
            if item is None:
                # fill a spare place inside the array with a whole unit's segments
                inside = dummies <= place < dummies + len(order)
                for _ in range(count if inside else 1):
                    slots.append(Slot(unit, None, tie, tie, tie, drain_side == "bottom", tie=tie))
                continue
            done[item] = u = done.get(item, 0) + 1
            nets = [device["s"]] + [f"{item}_{u}_{k}" for k in range(1, count)] + [device["d"]]
            for k in range(count):
                # alternate segment orientation
                if count % 2:
                    source_edge = far if k % 2 == 0 else drain_side
                else:
                    source_edge = drain_side if k % 2 == 0 else far
                if k:
                    links.append((len(slots) - 1, len(slots), source_edge))
                slots.append(Slot(unit, item, nets[k], nets[k + 1], device["g"], source_edge == "top"))
        groups.append(Group(name if len(orders) == 1 else f"{name}.{r + 1}", slots, gate, links))
    return groups


class MosRow:
    """Groups of MOS units side by side, gates along the middle, strips at the top and bottom edges.
    Strips on the rail net reach a Metal1 bus along their edge; the others get pins."""

    def __init__(self, name, drain_side, rail):
        self.name, self.drain_side, self.rail = name, drain_side, rail
        self.rails = {}
        self.groups = []
        self.sketch = Sketch()
        self.pins = []
        self.box = None

    def add(self, group):
        self.groups.append(group)

    @property
    def empty(self):
        return not self.groups

    def _align(self):
        return "top" if "top" in self.rails and "bottom" not in self.rails else "bottom"

    def _find_rails(self):
        """Edges where some strip is on the rail net, or the far edge when none is: every row gets a tap."""
        edges = set()
        for group in self.groups:
            linked = {(i, edge) for a, b, edge in group.links for i in (a, b)}
            for i, slot in enumerate(group.slots):
                for edge in ("bottom", "top"):
                    if not slot.dummy and (i, edge) not in linked and slot.edge_net(edge) == self.rail:
                        edges.add(edge)
        if not edges:
            edges.add(_other(self.drain_side))
        return {edge: self.rail for edge in sorted(edges)}

    def build(self):
        """Place and draw the row in its own coordinates; fills sketch, pins and box."""
        gap = slot_gap()
        self.rails = self._find_rails()

        # place slots left to right
        x, previous, risers = 0, None, {}
        for group in self.groups:
            if previous is not None:
                x += OXIDE_GAP if previous.slots[-1].unit.hv != group.slots[0].unit.hv else GROUP_GAP
            working = [i for i, slot in enumerate(group.slots) if not slot.dummy]
            for i, slot in enumerate(group.slots):
                slot.x = x
                x += slot.unit.w + gap
                if working and i == working[-1]:
                    risers[id(group)] = x + WIRE // 2
                    x += GATE_COLUMN
            x -= gap
            previous = group

        # line units up on the rail side
        slots = [slot for group in self.groups for slot in group.slots]
        tallest = max(slot.unit.length for slot in slots)
        for slot in slots:
            slot.y = tallest - slot.unit.length if self._align() == "top" else 0

        # set the edges
        low = min(slot.y for slot in slots) - (RAIL_CLEAR if "bottom" in self.rails else PIN_CLEAR)
        high = max(slot.y + slot.unit.length for slot in slots) + (RAIL_CLEAR if "top" in self.rails else PIN_CLEAR)
        right = max(max(slot.x + slot.unit.w + pad_geometry()["poly"] for slot in slots), max(risers.values(), default=0) + WIRE // 2)
        self.box = db.Box(-RAIL_CLEAR, low, right + RAIL_CLEAR, high)

        for group in self.groups:
            self._draw_group(group, risers.get(id(group)))
        self._draw_implants(slots)
        return self

    def _draw_group(self, group, riser):
        sketch = self.sketch
        linked = {}
        for a, b, edge in group.links:
            linked[(a, edge)] = linked[(b, edge)] = True
        for i, slot in enumerate(group.slots):
            self._draw_unit(slot, strap=not slot.dummy)
            for edge in ("bottom", "top"):
                if (i, edge) in linked:
                    continue
                if slot.dummy and edge != self._tie_edge(slot):
                    continue
                self._draw_edge(slot, edge)

        # join series neighbours on their shared edge
        for a, b, edge in group.links:
            first, second = group.slots[a], group.slots[b]
            net = first.drain
            if edge == "bottom":
                y1, y2 = first.y - 200, first.y + strip()[1]
            else:
                top = first.y + first.unit.length
                y1, y2 = top - strip()[1], top + 200
            sketch.box("Metal1", first.x, y1, second.x + second.unit.w, y2, net=net)

        # strap the gates and bring the strap to the drain side
        working = [slot for slot in group.slots if not slot.dummy]
        if not working:
            return
        yc = gate_centre(working[0])
        if any(gate_centre(slot) != yc for slot in working):
            raise ValueError(f"group {group.name}: units of one strap need one gate height")
        half = WIRE // 2
        first_via = working[0].x + working[0].unit.w + pad_geometry()["via"]
        sketch.box("Metal2", first_via - half, yc - half, riser + half, yc + half, net=group.gate)
        edge = self.drain_side
        if edge in self.rails and self.rails[edge] == group.gate:
            raise ValueError(f"group {group.name}: gate on the {edge} rail is not drawn")
        if edge == "bottom":
            pin_y = min(slot.y for slot in working) - PIN_OFFSET
            sketch.box("Metal2", riser - half, pin_y - 250, riser + half, yc + half, net=group.gate)
        else:
            pin_y = max(slot.y + slot.unit.length for slot in working) + PIN_OFFSET
            sketch.box("Metal2", riser - half, yc - half, riser + half, pin_y + 250, net=group.gate)
        self.pins.append((edge, Pin(group.gate, riser, pin_y, None, 2)))

    def _tie_edge(self, slot):
        for edge in (_other(self.drain_side), self.drain_side):
            if self.rails.get(edge) == slot.tie:
                return edge
        return self.drain_side

    def _draw_unit(self, slot, strap):
        sketch, unit = self.sketch, slot.unit
        w, length = unit.w, unit.length

        # place the PCell with its length along y
        if slot.source_up:
            trans = db.Trans(db.Trans.R270, slot.x, slot.y + length)
        else:
            trans = db.Trans(db.Trans.R90, slot.x + w, slot.y)
        sketch.place(unit.cell, trans)

        # add the gate contact beside the active area
        xr, yc = slot.x + w, gate_centre(slot)
        net = slot.gate if not slot.dummy else slot.tie
        gate_contact(sketch, xr, yc, net)
        if strap:
            sketch.cut(2, xr + pad_geometry()["via"], yc, net=net, pads=False)
        if slot.device:
            sketch.text("TEXT", "drawing", slot.device, centre_x(slot), yc)

        # tie a dummy's strips and gate together
        if slot.dummy:
            tie_dummy(sketch, slot.x, slot.y, w, length, net)

    def _draw_edge(self, slot, edge):
        """Bring one strip to its rail, or give it a pad and a pin."""
        sketch, unit = self.sketch, slot.unit
        net = slot.edge_net(edge)
        s1, s2 = strip()
        top = slot.y + unit.length
        if self.rails.get(edge) == net:
            if edge == "bottom":
                sketch.box("Metal1", slot.x, self.box.bottom, slot.x + unit.w, slot.y + s2, net=net)
            else:
                sketch.box("Metal1", slot.x, top - s2, slot.x + unit.w, self.box.top, net=net)
            return
        xc = centre_x(slot)
        half = 150 if unit.w <= 400 else 200
        if edge == "bottom":
            sketch.box("Metal1", xc - half, slot.y - PAD_REACH, xc + half, slot.y + s2, net=net)
            self.pins.append((edge, Pin(net, xc, slot.y - PIN_OFFSET, None, 1)))
        else:
            sketch.box("Metal1", xc - half, top - s2, xc + half, top + PAD_REACH, net=net)
            self.pins.append((edge, Pin(net, xc, top + PIN_OFFSET, None, 1)))

    def _draw_implants(self, slots):
        """Cover runs of thick-oxide units with ThickGateOx and runs of PMOS units with pSD."""
        for flag, name, bloat in ((lambda s: s.unit.hv, "ThickGateOx", OXIDE_BLOAT),
                                  (lambda s: s.unit.pmos, "pSD", IMPLANT_BLOAT)):
            run = []
            for slot in slots + [None]:
                if slot is not None and flag(slot) and (not run or slot.x - (run[-1].x + run[-1].unit.w) < OXIDE_GAP):
                    run.append(slot)
                    continue
                if run:
                    reach = [max(b, *(s.unit.oxide[i] for s in run)) if name == "ThickGateOx" else b
                             for i, b in enumerate(bloat)]
                    if reach[1] + tech.nm(tech.rule("TGO_b")) > RAIL_CLEAR - RAIL_BUS:
                        raise ValueError(f"row {self.name}: thick oxide reaches too near the rails")
                    x1 = run[0].x - reach[0]
                    x2 = run[-1].x + run[-1].unit.w + pad_geometry()["poly"] + reach[0]
                    y1 = min(s.y for s in run) - reach[1]
                    y2 = max(s.y + s.unit.length for s in run) + reach[1]
                    self.sketch.box(name, x1, y1, x2, y2)
                run = [slot] if slot is not None and flag(slot) else []

    def labels(self):
        """(device, x, y) of each working unit's label, at its gate centre, in row coordinates."""
        return [(slot.device, centre_x(slot), gate_centre(slot))
                for group in self.groups for slot in group.slots if not slot.dummy]

    def buses(self):
        """(edge, bottom, top) of the Metal1 rail bus along each rail edge, in row coordinates."""
        found = []
        for edge, net in self.rails.items():
            if edge == "bottom":
                found.append((edge, net, self.box.bottom, self.box.bottom + RAIL_BUS))
            else:
                found.append((edge, net, self.box.top - RAIL_BUS, self.box.top))
        return found

    def moved_pins(self, dx, dy):
        """Pins as (edge, Pin) moved by dx, dy."""
        return [(edge, pin.moved(dx, dy)) for edge, pin in self.pins]


def strip():
    """(low, high) y of a source/drain strip from its unit's active edge, in nm."""
    low = tech.nm(tech.rule("Cnt_c"))
    return low, low + tech.nm(tech.rule("Cnt_a"))


def gate_contact(sketch, xr, y, net):
    """Poly pad, contact and Metal1 of a gate beside the active area whose right edge is at xr."""
    geometry = pad_geometry()
    c = geometry["cont"]
    sketch.box("GatPoly", xr, y - geometry["poly_half"], xr + geometry["poly"], y + geometry["poly_half"])
    sketch.box("Cont", xr + geometry["cont_x"], y - c // 2, xr + geometry["cont_x"] + c, y + c // 2)
    sketch.box("Metal1", xr + geometry["m1_x1"], y - geometry["m1_half"], xr + geometry["m1_x2"],
               y + geometry["m1_half"], net=net)


def tie_dummy(sketch, x, y, w, length, net):
    """Metal1 that joins both strips of a dummy unit at x, y to its gate contact."""
    geometry = pad_geometry()
    s1, s2 = strip()
    top = y + length
    bar = x + w + geometry["m1_x2"]
    sketch.box("Metal1", x, y + s1, bar, y + s2, net=net)
    sketch.box("Metal1", x, top - s2, bar, top - s1, net=net)
    sketch.box("Metal1", x + w + geometry["m1_x1"], y + s1, bar, top - s1, net=net)


def centre_x(slot):
    return slot.x + (slot.unit.w // 2) // tech.grid() * tech.grid()


def gate_centre(slot):
    """Height of the gate centre: the middle of the active area."""
    return slot.y + (slot.unit.length // 2) // tech.grid() * tech.grid()


def pad_geometry():
    """Gate contact beside the active area, in nm from its right edge."""
    cont, poly_cover, to_active = tech.nm(tech.rule("Cnt_a")), tech.nm(tech.rule("Cnt_d")), tech.nm(tech.rule("Cnt_e"))
    m1_cover = tech.nm(tech.rule("M1_c1"))
    via = tech.cut(2)[0]
    cont_x = to_active
    poly = cont_x + cont + poly_cover
    m1_x1, m1_x2 = cont_x - m1_cover, cont_x + cont + m1_cover
    m1_width = m1_x2 - m1_x1
    m1_half = tech.snap(max(tech.min_area(1) / m1_width, cont + 2 * m1_cover, via + 2 * 50) / 2 + 25)
    return {"cont": cont, "cont_x": cont_x, "poly": poly, "poly_half": cont // 2 + poly_cover,
            "m1_x1": m1_x1, "m1_x2": m1_x2, "m1_half": m1_half, "via": tech.snap((m1_x1 + m1_x2) // 2)}


def slot_gap():
    """Space from one unit's active area to the next: gate contact, poly space and the next end cap."""
    geometry = pad_geometry()
    endcap = tech.nm(tech.rule("Gat_c"))
    return tech.snap(geometry["poly"] + tech.nm(tech.rule("Gat_b")) + endcap + 70)
