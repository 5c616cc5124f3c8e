"""Cochlear channel"""
import copy

PORTS = ["vdd", "vss", "ibias", "bp", "out"]

# Directions of the ports for the symbol and the LEF; bp takes the input current and carries the bandpass output
DIRECTIONS = {"vdd": "power", "vss": "ground", "ibias": "input", "bp": "inout", "out": "output"}

# Internal nets named in the layout: the rectifier node and the turn-round mirror's input
NAMED = ("r", "t")

# Row widths to try, in nm
ROW_WIDTHS = tuple(range(50000, 170001, 10000))


def schematic(design):
    """The bandpass, the rectifier and the lowpass on one bias diode, as sized in the design file."""
    if "channel" not in design:
        raise KeyError("the design file has no 'channel' block; the sizing writes it from "
                       "rufmatch.sizing.rectifier.channel()")
    block = copy.deepcopy(design["channel"])
    if block["ports"] != PORTS:
        raise ValueError(f"channel: ports {block['ports']} are not {PORTS}")
    return block


def layout(design, out, caps="over"):
    """Draw the channel of the design file into the GDS file out as one cell and return its (width, height) in um."""
    from rufmatch.place import draw_block

    return draw_block(schematic(design), "channel", out, caps=caps, widths=ROW_WIDTHS, names=NAMED)
