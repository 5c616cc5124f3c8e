"""Input pair of the buffer"""


def schematic(design):
    """The NMOS input pair as sized in the design file."""
    if "input_pair" not in design:
        raise KeyError("the design file has no 'input_pair' block; the sizing writes it from "
                       "rufmatch.sizing.pair.input_pair()")
    return design["input_pair"]


def layout(design, out, pattern=None):
    """Draw the pair of the design file into the GDS file out and return its (width, height) in um.
    pattern overrides the design file's pattern ('cross', 'abba' or 'interdigitated')."""
    import klayout.db as db

    from rufmatch import tech
    from rufmatch.primitives.current_mirror import UnitCell
    from rufmatch.primitives.diff_pair import DiffPair

    block = schematic(design)
    pattern = pattern or block["pattern"]
    groups = block.get("matched", [])
    if len(groups) != 1 or len(groups[0]) != 2:
        raise ValueError(f"input_pair: one matched group of two devices expected, not {groups}")
    by_name = {device["name"]: device for device in block["devices"]}
    devices = [by_name[name] for name in groups[0]]

    # draw the pair
    UnitCell.cache.clear()
    layout_ = db.Layout()
    layout_.dbu = 0.001
    layout_.technology_name = tech.TECHNOLOGY
    top_cell = layout_.create_cell("input_pair")
    pair = DiffPair(layout_, devices, pattern).build()

    # label the ports
    for port in block["ports"]:
        if port not in pair.ports:
            raise ValueError(f"input_pair: port {port} is no net of the pair")
        metal, box = pair.ports[port]
        pair.sketch.label(metal, port, box)

    # write the cell
    pair.sketch.emit(top_cell)
    layout_.write(out)
    box = top_cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"layout: {out}: {pattern} pattern, {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    return width, height
