"""Bandpass section"""


def schematic(design):
    """The bandpass devices and capacitors, as sized in the design file."""
    return design["bandpass"]


def layout(design, out, caps="over"):
    """Draw the bandpass of the design file into the GDS file out and return its (width, height) in um."""
    from rufmatch.place import draw_block

    return draw_block(schematic(design), "bandpass", out, caps=caps)
