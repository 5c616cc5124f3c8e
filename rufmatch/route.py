"""Sketches, vias and a channel router"""
import itertools

import klayout.db as db

from rufmatch import tech

# Routing sizes in nm
WIRE = 300
PAD_LONG = 500
TRACK_PITCH = 600
TRACK_MARGIN = 450


class Sketch:
    """Shapes in local nm coordinates, each box with an optional net, emitted later at an offset."""

    def __init__(self):
        self.boxes = []
        self.texts = []
        self.instances = []
        self.by_layer = {}

    def _keep(self, key, box, net):
        self.boxes.append((key, box, net))
        self.by_layer.setdefault(key, []).append((box, net))

    def box(self, name, x1, y1, x2, y2, purpose="drawing", net=None):
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        if x1 == x2 or y1 == y2:
            raise ValueError(f"empty {name} box at {x1},{y1}")
        self._keep(tech.layer(name, purpose), db.Box(x1, y1, x2, y2), net)

    def text(self, name, purpose, string, x, y):
        self.texts.append((tech.layer(name, purpose), string, int(x), int(y)))

    def place(self, cell, trans):
        self.instances.append((cell.cell_index(), trans))

    def label(self, name, string, box):
        """A pin box on a metal's pin purpose with its text at the centre."""
        self.box(name, box.left, box.bottom, box.right, box.top, purpose="pin")
        self.text(name, "pin", string, box.center().x, box.center().y)

    def cut(self, level, x, y, net=None, pads=True, wide=False):
        """One cut under metal level (2..6) at x, y, with pads on the metals above and below."""
        size = tech.cut(level)[0]
        name = tech.CUTS[level - 1]
        half = size // 2
        self.box(name, x - half, y - half, x - half + size, y - half + size, net=net)
        if pads:
            for metal in (level - 1, level):
                self.pad(metal, x, y, level, net=net, wide=wide)

    def pad(self, metal, x, y, cut_level, net=None, wide=False):
        """A metal pad that covers the cut under cut_level at x, y."""
        size = tech.cut(cut_level)[0]
        if cut_level == 6:
            cover = tech.cut(6)[2] if metal == 5 else tech.cut_cover(6)[0]
            side = max(size + 2 * cover, tech.metal(metal)[0])
            half = tech.snap(side // 2)
            self.box(tech.METALS[metal - 1], x - half, y - half, x + half, y + half, net=net)
            return
        cover = max(tech.cut(cut_level)[3], tech.cut_cover(cut_level)[1])
        short = tech.snap(max(WIRE, size + 2 * cover) // 2)
        long = tech.snap(PAD_LONG // 2)
        dx, dy = (long, short) if wide else (short, long)
        self.box(tech.METALS[metal - 1], x - dx, y - dy, x + dx, y + dy, net=net)

    def stack(self, x, y, low, high, net=None, wide=False):
        """Cuts and pads from metal low up to metal high at x, y."""
        for level in range(low + 1, high + 1):
            self.cut(level, x, y, net=net, wide=wide)

    def stack_clear(self, x, y, low, high, net, wide=False):
        """Whether a stack from metal low to high at x, y keeps its space to other nets' metal."""
        trial = Sketch()
        trial.stack(x, y, low, high, net=net, wide=wide)
        for key, box, _ in trial.boxes:
            name = next((metal for metal in tech.METALS if tech.layer(metal) == key), None)
            if name and self.clash(name, box, net):
                return False
        return True

    def add(self, other, dx=0, dy=0):
        """Copy another sketch in, moved by dx, dy."""
        move = db.Trans(int(dx), int(dy))
        for key, box, net in other.boxes:
            self._keep(key, box.moved(int(dx), int(dy)), net)
        for key, string, x, y in other.texts:
            self.texts.append((key, string, x + int(dx), y + int(dy)))
        for index, trans in other.instances:
            self.instances.append((index, move * trans))

    def clash(self, name, box, net, space=None, purpose="drawing"):
        """Boxes on a layer closer than space to box that belong to another or to no net."""
        key = tech.layer(name, purpose)
        level = tech.METALS.index(name) + 1 if name in tech.METALS else None
        if space is None:
            space = tech.metal(level)[1] if level else 0
        grown = box.enlarged(space - 1, space - 1)
        return [other for other, net_other in self.by_layer.get(key, [])
                if (net is None or net_other != net) and other.overlaps(grown)]

    def emit(self, cell):
        """Write the shapes and instances into a KLayout cell."""
        layout = cell.layout()
        indexes = {}

        def index(key):
            if key not in indexes:
                indexes[key] = layout.layer(*key)
            return indexes[key]

        # write a shape drawn more than once (the pads of a via stack) only the first time
        written = set()
        for key, box, _ in self.boxes:
            if (key, box.left, box.bottom, box.right, box.top) not in written:
                written.add((key, box.left, box.bottom, box.right, box.top))
                cell.shapes(index(key)).insert(box)
        for key, string, x, y in dict.fromkeys(self.texts):
            cell.shapes(index(key)).insert(db.Text(string, db.Trans(x, y)))
        for cell_index, trans in self.instances:
            cell.insert(db.CellInstArray(cell_index, trans))


def channel_height(count):
    """Height of a channel of count tracks."""
    return 2 * TRACK_MARGIN + max(count - 1, 0) * TRACK_PITCH


class Pin:
    """A connection point: net, x, y, side of the channel it lies on ('top' or 'bottom'), and its metal level."""

    def __init__(self, net, x, y, side, level):
        self.net, self.x, self.y, self.side, self.level = net, int(x), int(y), side, level

    def moved(self, dx, dy):
        return Pin(self.net, self.x + dx, self.y + dy, self.side, self.level)

    def __repr__(self):
        return f"Pin({self.net} {self.side} {self.x},{self.y} M{self.level})"


class Channel:
    """A horizontal routing channel: one Metal3 track per net, Metal2 stubs down from pins above, Metal4 stubs up from pins below."""

    def __init__(self, name):
        self.name = name
        self.pins = []
        self.tracks = {}
        self.low = None

    def add(self, pin):
        self.pins.append(pin)

    def place(self, low, nets):
        """Put one track per net from y = low upwards, in the given order; a None leaves its track empty."""
        self.low = low
        self.tracks = {net: low + TRACK_MARGIN + i * TRACK_PITCH for i, net in enumerate(nets) if net is not None}

    def draw(self, sketch, spines, ends=None):
        """Draw tracks, stubs and vias; spines maps nets to the x of their vertical Metal4 spine, and ends maps
        nets to the x where their track ends without a via when it has a single pin and no spine (a port)."""
        half = WIRE // 2
        ends = ends or {}
        for net, y in self.tracks.items():
            pins = [pin for pin in self.pins if pin.net == net]
            xs = [pin.x for pin in pins] + ([spines[net]] if net in spines else [])
            if len(xs) == 1 and net in ends:
                xs.append(ends[net])
            if len(xs) < 2 and net not in spines:
                raise ValueError(f"channel {self.name}: net {net} has a single pin")
            track = db.Box(min(xs) - half, y - half, max(xs) + half, y + half)

            # check the track against other nets' Metal3
            if sketch.clash("Metal3", track, net):
                raise ValueError(f"channel {self.name}: track {net} at y={y} clashes on Metal3")
            sketch.box("Metal3", track.left, track.bottom, track.right, track.top, net=net)

            # connect each pin with a stub
            for pin in pins:
                self.stub(sketch, pin, y)
            if net in spines:
                sketch.cut(4, spines[net], y, net=net, pads=False)

    def stub(self, sketch, pin, y):
        half = WIRE // 2
        long = PAD_LONG // 2
        if pin.side == "top":
            # come down on Metal2, from the pin's metal
            if pin.level == 1:
                sketch.cut(2, pin.x, pin.y, net=pin.net, pads=False)
            elif pin.level > 2:
                for level in range(pin.level, 2, -1):
                    sketch.cut(level, pin.x, pin.y, net=pin.net)
            top, bottom = max(pin.y + long, y + half), min(y - half, pin.y - long)
            stub = db.Box(pin.x - half, bottom, pin.x + half, top)
            layer, via = "Metal2", 3
        else:
            # come up on Metal4
            for level in range(pin.level + 1, 5):
                sketch.cut(level, pin.x, pin.y, net=pin.net, pads=False)
                if level < 4:
                    sketch.pad(level, pin.x, pin.y, level, net=pin.net)
                    sketch.pad(level, pin.x, pin.y, level + 1, net=pin.net)
            bottom, top = min(pin.y - long, y - half), max(y + half, pin.y + long)
            stub = db.Box(pin.x - half, bottom, pin.x + half, top)
            layer, via = "Metal4", 4
        if sketch.clash(layer, stub, pin.net):
            raise ValueError(f"channel {self.name}: stub of {pin} clashes on {layer}")
        sketch.box(layer, stub.left, stub.bottom, stub.right, stub.top, net=pin.net)
        sketch.cut(via, pin.x, y, net=pin.net, pads=False)


def track_order(nets, apart, sides, shield=None):
    """Nets of a channel in track order from the bottom, None for an empty track. Nets in apart go to the ends
    with other nets between, ordered so that their stubs cross each other's tracks least, and an empty track
    beside each; sides maps a net to its pin count per side. When no other net lies between, shield does."""
    kept = sorted(net for net in nets if net in apart)
    rest = sorted(net for net in nets if net not in apart)
    if not kept:
        return rest
    if len(rest) < len(kept) - 1 and shield is not None and shield not in nets:
        rest.append(shield)
    if len(rest) < len(kept) - 1:
        raise ValueError(f"nets {kept} need {len(kept) - 1} tracks between them, the channel has {rest}")

    # put a lone kept net on the side of most of its pins
    if len(kept) == 1:
        count = sides.get(kept[0], {})
        result = rest + kept if count.get("top", 0) > count.get("bottom", 0) else kept + rest
    else:
        # count stubs of a kept net that cross another kept net's track
        def crossings(order):
            last = len(order) - 1
            return sum(sides.get(net, {}).get("top", 0) * (last - i) + sides.get(net, {}).get("bottom", 0) * i
                       for i, net in enumerate(order))

        best = min(itertools.permutations(kept), key=crossings)

        # deal the other nets into the spaces between
        spaces = len(best) - 1
        result = [best[0]]
        for i in range(spaces):
            result += rest[len(rest) * i // spaces:len(rest) * (i + 1) // spaces] + [best[i + 1]]

    # leave an empty track beside each kept net
    spaced = []
    for i, net in enumerate(result):
        if i and (net in apart or result[i - 1] in apart):
            spaced.append(None)
        spaced.append(net)
    return spaced


def spine(sketch, net, x, ys, extra=()):
    """A vertical Metal4 line at x through the track heights ys of one net."""
    half = WIRE // 2
    low, high = min(list(ys) + list(extra)), max(list(ys) + list(extra))
    line = db.Box(x - half, low - half, x + half, high + half)
    if sketch.clash("Metal4", line, net):
        raise ValueError(f"spine {net} at x={x} clashes on Metal4")
    sketch.box("Metal4", line.left, line.bottom, line.right, line.top, net=net)
