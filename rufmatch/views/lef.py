"""LEF abstracts of built cells"""
import klayout.db as db

from rufmatch import tech
from rufmatch.checks.centroid import CentroidError, flat, read_layout, top_cell, top_texts
from rufmatch.views.ports import check

# Routing and cut layers of the kit's technology LEF, from the bottom up
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# LEF direction and use of each port direction
DIRECTION = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"), "inout": ("INOUT", "SIGNAL"),
             "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


class LefError(ValueError):
    """A cell whose abstract cannot be written."""


def read_cell(gds, cell):
    """The layout and the named cell of a GDS file."""
    try:
        layout = read_layout(gds)
        return layout, top_cell(layout, gds, cell)
    except CentroidError as error:
        raise LefError(str(error)) from None


def labels(layout, cell, ports):
    """(metal, point) of every label of each port: texts on a metal's pin or text purpose in the top cell."""
    found = {name: [] for name in ports}
    for metal in METALS:
        for purpose in ("pin", "text"):
            for string, where in top_texts(layout, cell, tech.layer(metal, purpose)):
                if string in found:
                    found[string].append((metal, db.Point(where.x, where.y)))
    return found


def rectangles(polygons):
    """Boxes that tile a merged Manhattan region exactly."""
    boxes = []
    for polygon in polygons.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"a shape at {piece.bbox()} is not Manhattan")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def abstract(gds, cell, ports):
    """The LEF text of cell in the GDS file: the cell's boundary as SIZE, one PIN for each of ports (a list of
    (name, direction)) with the metal under its labels, and one OBS rectangle over each merged region of the
    other metal and of every via."""
    ports = check(ports)
    layout, top = read_cell(gds, cell)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{gds} has a database unit of {layout.dbu} um, not 1 nm")
    boundary = top.bbox()
    if boundary.empty():
        raise LefError(f"cell {cell} in {gds} is empty")

    # find the metal under each port's labels
    metal = {name: flat(layout, top, name) for name in METALS}
    found = labels(layout, top, [name for name, _ in ports])
    pins = {}
    for name, _ in ports:
        if not found[name]:
            raise LefError(f"port {name} has no label on a metal in cell {cell}")
        shapes = {}
        for layer, point in found[name]:
            touched = metal[layer].interacting(db.Region(db.Box(point, point).enlarged(1)))
            if touched.is_empty():
                raise LefError(f"the label of port {name} at ({point.x / 1000:g}, {point.y / 1000:g}) um "
                               f"lies over no {layer}")
            shapes[layer] = shapes.get(layer, db.Region()) + touched
        pins[name] = {layer: shapes[layer].merged() for layer in METALS if layer in shapes}

    # obstruct the rest of the metal and every via
    obstructions = []
    for layer in METALS + VIAS:
        rest = metal[layer] if layer in metal else flat(layout, top, layer)
        for shapes in pins.values():
            if layer in shapes:
                rest = rest - shapes[layer]
        boxes = sorted((polygon.bbox() for polygon in rest.merged().each()),
                       key=lambda box: (box.bottom, box.left, box.top, box.right))
        # refuse a rectangle that would cover a pin, because a router could not reach that pin
        for name, shapes in pins.items():
            covered = shapes[layer] & db.Region(boxes) if layer in shapes else db.Region()
            if not covered.is_empty():
                raise LefError(f"an obstruction on {layer} around {covered.bbox()} covers pin {name}")
        if boxes:
            obstructions.append((layer, boxes))

    # write the macro
    def um(value):
        return f"{value / 1000:.3f}"

    def rect(box, indent):
        return f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell}",
             "  CLASS BLOCK ;", f"  ORIGIN {um(-boundary.left)} {um(-boundary.bottom)} ;", f"  FOREIGN {cell} ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;"]
    for name, direction in ports:
        lef_direction, use = DIRECTION[direction]
        lines += [f"  PIN {name}", f"    DIRECTION {lef_direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, shapes in pins[name].items():
            lines.append(f"      LAYER {layer} ;")
            lines += [rect(box, "        ") for box in rectangles(shapes)]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for layer, boxes in obstructions:
            lines.append(f"    LAYER {layer} ;")
            lines += [rect(box, "      ") for box in boxes]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
