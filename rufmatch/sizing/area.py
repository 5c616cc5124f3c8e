"""Area estimate of a block before layout"""
import math

from rufmatch.sizing import bank

# Calibration from the first bandpass layout (4081 um2 of gate area, 50 MIM units): its device rows
# spanned 12938 um2 of active extent, its ringed MIM array 12397 um2 over 84 places, and the cell,
# with rings, spines and labels, 15399 um2
ROW_FACTOR = 12938.0 / 4081.0
PLACE_UM2 = 12397.0 / 84
OVERHEAD = 15399.0 / 12938.0

# Dummy rings around the MIM array
RING = 1


def device_area(device):
    """Gate area of one device, every unit and series segment, um2."""
    return device["w"] * device["l"] * device["units"] * device["series"]


def gate_area(block):
    """Gate area of every device of a block, um2."""
    return sum(device_area(d) for d in block["devices"])


def estimate(block, side_um):
    """Cell area of a block whose MIM array lies over its device rows, um2, with its two parts."""
    units = sum(cap["units"] for cap in block.get("caps", []))
    if not (side_um > 0 and math.isfinite(side_um)):
        raise ValueError(f"the MIM unit side must be a positive length, not {side_um}")

    # scale the place with the unit side, keeping the calibration's spacing
    place = (math.sqrt(PLACE_UM2) - 10.0 + side_um) ** 2
    rows = ROW_FACTOR * gate_area(block) * OVERHEAD
    array = bank.array_area(units, RING, place) * OVERHEAD if units else 0.0
    return {"area_um2": max(rows, array), "device_area_um2": rows, "array_um2": array,
            "place_um2": place * OVERHEAD, "ring": RING}
