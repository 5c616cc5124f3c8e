"""Half-wave rectifier"""
from rufmatch.netlist import channel_part

PORTS = ["vdd", "vss", "ibias", "vpc", "bp", "out"]

# V-I stage, rectifier diode and its copy, turn-round mirror
DEVICES = ("T5", "T6", "T6C", "T7", "T8", "MR0", "MR1")


def schematic(design):
    """The rectifier's devices as sized for the channel in the design file; the bias and cascode gates are ports."""
    return channel_part(design, DEVICES, PORTS)


def layout(design, out, caps="over"):
    """Draw the rectifier into the GDS file out and return its (width, height) in um."""
    from rufmatch.place import draw_block

    return draw_block(schematic(design), "rectifier", out, caps=caps)
