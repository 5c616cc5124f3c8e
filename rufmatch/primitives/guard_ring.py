"""Guard rings"""
import klayout.db as db

from rufmatch import tech

# Ring sizes in nm
BAND = 600
CONTACT_PITCH = 400
PSD_COVER = 100
NWELL_COVER = 500


class Ring:
    """A closed tap ring whose inner edge is box: 'ptap' in the substrate or 'ntap' on an NWell that covers the ring."""

    def __init__(self, sketch, box, kind, net):
        if kind not in ("ptap", "ntap"):
            raise ValueError(f"unknown ring kind {kind}")
        self.inner, self.kind, self.net = box, kind, net
        self.outer = box.enlarged(BAND, BAND)
        self._draw(sketch)

    def band(self, edge):
        """The ring's band on one edge as a box."""
        o, i = self.outer, self.inner
        return {"bottom": db.Box(o.left, o.bottom, o.right, i.bottom),
                "top": db.Box(o.left, i.top, o.right, o.top),
                "left": db.Box(o.left, o.bottom, i.left, o.top),
                "right": db.Box(i.right, o.bottom, o.right, o.top)}[edge]

    def pitch(self):
        """The largest distance between neighbouring contact centres along the ring."""
        return max(contact_pitch(self.outer.width()), contact_pitch(self.outer.height()))

    def corner(self, edge):
        """A point on the band of an edge, over the right-hand corner."""
        band = self.band(edge)
        return self.outer.right - BAND // 2, band.center().y

    def _draw(self, sketch):
        # draw the four bands on Activ and Metal1
        for edge in ("bottom", "top", "left", "right"):
            band = self.band(edge)
            sketch.box("Activ", band.left, band.bottom, band.right, band.top)
            sketch.box("Metal1", band.left, band.bottom, band.right, band.top, net=self.net)

        # contact the bands all round
        size = tech.nm(tech.rule("Cnt_a"))
        half = size // 2
        o = self.outer
        centre = BAND // 2
        for y in (o.bottom + centre, o.top - centre):
            for x in _spots(o.left + centre, o.right - centre):
                sketch.box("Cont", x - half, y - half, x + half, y + half)
        for x in (o.left + centre, o.right - centre):
            for y in _spots(o.bottom + centre, o.top - centre)[1:-1]:
                sketch.box("Cont", x - half, y - half, x + half, y + half)

        # dope the ring, or put it on its well
        if self.kind == "ptap":
            outer, inner = self.outer.enlarged(PSD_COVER, PSD_COVER), self.inner.enlarged(-PSD_COVER, -PSD_COVER)
            for box in _frame(outer, inner):
                sketch.box("pSD", box.left, box.bottom, box.right, box.top)
        else:
            well = self.outer.enlarged(NWELL_COVER, NWELL_COVER)
            sketch.box("NWell", well.left, well.bottom, well.right, well.top)


def contact_pitch(length):
    """The largest distance between neighbouring contact centres along a band whose outer side has this length."""
    spots = _spots(BAND // 2, length - BAND // 2)
    return max((b - a for a, b in zip(spots, spots[1:])), default=0)


def _spots(start, end):
    """Evenly spread contact centres from start to end, at most CONTACT_PITCH apart, on the grid."""
    count = max(1, (end - start) // CONTACT_PITCH)
    step = tech.grid()
    return [start + ((end - start) * i // count) // step * step for i in range(count + 1)]


def _frame(outer, inner):
    """Four boxes that cover outer but not inner."""
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def stripe(sketch, box, kind, net):
    """A straight tap of the ring's kind on box: Activ and Metal1 with a row of contacts."""
    sketch.box("Activ", box.left, box.bottom, box.right, box.top)
    sketch.box("Metal1", box.left, box.bottom, box.right, box.top, net=net)
    size = tech.nm(tech.rule("Cnt_a"))
    half = size // 2
    y = box.center().y // tech.grid() * tech.grid()
    for x in _spots(box.left + 2 * half, box.right - 2 * half):
        sketch.box("Cont", x - half, y - half, x + half, y + half)
    if kind == "ptap":
        sketch.box("pSD", box.left, box.bottom - PSD_COVER // 2, box.right, box.top + PSD_COVER // 2)
