"""xschem symbols of cells"""
from rufmatch.views.ports import check

# Grid of the drawing: pin pitch, pin stub length and the space beside the names, in xschem units
PITCH = 40
STUB = 20
MARGIN = 20
CHAR = 10

VERSION = "xschem version=3.4.7 file_version=1.2"


def _spread(count, pitch=PITCH):
    """Offsets of count pins centred on zero."""
    return [round((i - (count - 1) / 2) * pitch) for i in range(count)]


def _pin(name, direction, x, y):
    """A pin box at x, y in xschem's form."""
    kind = {"input": "in", "output": "out"}.get(direction, "inout")
    return f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={kind}}}"


def symbol(cell, ports, note):
    """The text of an xschem subcircuit symbol of cell. Pins follow ports, a list of (name, direction), in
    that order; inputs and inouts are placed on the left, outputs on the right, power on top and ground at the
    bottom. note is the comment that says what wrote the symbol. The netlist includes the cell's subcircuit
    from the folder that the variable RUFMATCH_NETLISTS of the xschem set-up names."""
    ports = check(ports)
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    side_of = {"input": "left", "inout": "left", "output": "right", "power": "top", "ground": "bottom"}
    for name, direction in ports:
        sides[side_of[direction]].append(name)

    # size the body around the names, on the pin pitch
    def on_pitch(value):
        return -(-value // PITCH) * PITCH

    left, right = (max(map(len, sides[side]), default=0) for side in ("left", "right"))
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    columns = max(len(sides["top"]), len(sides["bottom"]), 1)
    half_width = max(2 * PITCH, on_pitch(left * CHAR + MARGIN + right * CHAR),
                     on_pitch((columns - 1) * PITCH // 2 + PITCH), on_pitch(len(cell) * CHAR // 2 + MARGIN))
    half_height = on_pitch((rows - 1) * PITCH // 2 + PITCH)

    # place each pin with its stub and name
    place = {}
    for name, y in zip(sides["left"], _spread(len(sides["left"]))):
        place[name] = (-half_width - STUB, y, f"L 4 {-half_width - STUB} {y} {-half_width} {y} {{}}",
                       f"T {{{name}}} {-half_width + 5} {y - 6} 0 0 0.2 0.2 {{}}")
    for name, y in zip(sides["right"], _spread(len(sides["right"]))):
        place[name] = (half_width + STUB, y, f"L 4 {half_width} {y} {half_width + STUB} {y} {{}}",
                       f"T {{{name}}} {half_width - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    for name, x in zip(sides["top"], _spread(len(sides["top"]))):
        place[name] = (x, -half_height - STUB, f"L 4 {x} {-half_height - STUB} {x} {-half_height} {{}}",
                       f"T {{{name}}} {x - 5 * len(name)} {-half_height + 4} 0 0 0.2 0.2 {{}}")
    for name, x in zip(sides["bottom"], _spread(len(sides["bottom"]))):
        place[name] = (x, half_height + STUB, f"L 4 {x} {half_height} {x} {half_height + STUB} {{}}",
                       f"T {{{name}}} {x - 5 * len(name)} {half_height - 16} 0 0 0.2 0.2 {{}}")

    # write the header, the subcircuit's lines and the body
    lines = [f"v {{{VERSION}", *(f"* {line}" for line in note.splitlines()), "}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"',
             f'spice_sym_def="tcleval(.include $::RUFMATCH_NETLISTS/{cell}.spice)"', "}",
             "V {}", "S {}", "E {}",
             f"P 4 5 {-half_width} {-half_height} {half_width} {-half_height} {half_width} {half_height} "
             f"{-half_width} {half_height} {-half_width} {-half_height} {{}}"]

    # write the pins in the order of the port list, which xschem's @pinlist follows where it cannot read the
    # included subcircuit's .subckt line
    for name, direction in ports:
        x, y, stub, text = place[name]
        lines += [stub, _pin(name, direction, x, y), text]
    lines += [f"T {{@symname}} {-half_width} {half_height + STUB + 5} 0 0 0.2 0.2 {{}}",
              f"T {{@name}} {-half_width} {-half_height - STUB - 25} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"
