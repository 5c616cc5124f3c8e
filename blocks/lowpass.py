"""Log-domain lowpass"""
from rufmatch.netlist import channel_part

PORTS = ["vdd", "vss", "ibias", "out"]

# keep-alive copy of the bias, output device and its capacitor
DEVICES = ("MPK", "T9", "CO")


def schematic(design):
    """The lowpass devices and Co as sized for the channel in the design file."""
    return channel_part(design, DEVICES, PORTS)


def layout(design, out, caps="over"):
    """Draw the lowpass into the GDS file out and return its (width, height) in um."""
    from rufmatch.place import draw_block

    return draw_block(schematic(design), "lowpass", out, caps=caps)
