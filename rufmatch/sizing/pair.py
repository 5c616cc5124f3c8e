"""Input pair of the buffer"""
import math

from rufmatch.sizing.bandpass import mos
from rufmatch.sizing.design import mismatch_coefficients

PORTS = ["d1", "d2", "g1", "g2", "s", "b"]
MODEL = "sg13_lv_nmos"

# The NMOS pair gets a quarter of the variance of the 2 mV offset row (1 mV). Each of the buffer's four
# matched pairs gets as much: the NMOS and PMOS input pairs and the two load mirrors. Where one input pair
# steers alone, the other one's quarter is spare.
OFFSET_ROW_MV = 2.0
OFFSET_SHARE_MV = OFFSET_ROW_MV / 2

# Size for the share over 1.25: the sigma of 40 samples lies below 1.22 times the true sigma in 97.5 % of runs
SAMPLE_MARGIN = 1.25

# Tail current, A. It is a tenth of the 5 uA row. At 0.25 uA a side the pair runs in weak inversion
# (Id/gm near 32 mV), so a single stage on the 5 pF line has 7.8 uS over 5 pF, a 0.65 us time constant,
# 4 us to settle 0.4 V to 1 mV, and 4 us more to slew 0.4 V on the tail alone: 8 us of the 20 us row.
TAIL_CURRENT = 0.5e-6

# Unit size, um, and units per device in steps of four, two a row in each of the cross pattern's two rows
UNIT = {"w": 5.0, "l": 3.0}
UNIT_STEP = 4
MAX_UNITS = 64


def offset_sigma(avt, w, l, units):
    """Input offset sigma of a pair, mV, from the per-device threshold coefficient avt (mV um).

    The kit draws delvto for every instance with sigma avt/sqrt(m w l), so a device of units parallel
    instances has avt/sqrt(units w l), and the pair's difference is sqrt(2) times that. The kit's
    current-factor mismatch (0.5 % um) times Id/gm (32 mV) adds 0.16 mV um against 3.9, which is
    0.2 % of the variance, and is left out.
    """
    if min(w, l, units) <= 0:
        raise ValueError(f"pair of {units} units of {w} / {l} um has no area")
    return math.sqrt(2) * avt / math.sqrt(units * w * l)


def input_pair(models=None):
    """The buffer's NMOS input pair as a block dict."""
    avt = mismatch_coefficients(models)[MODEL]
    target = OFFSET_SHARE_MV / SAMPLE_MARGIN

    # take the fewest units that meet the target
    units = UNIT_STEP
    while offset_sigma(avt, UNIT["w"], UNIT["l"], units) > target:
        units += UNIT_STEP
        if units > MAX_UNITS:
            raise ValueError(f"no pair of up to {MAX_UNITS} units meets {target:.3f} mV")
    sigma = offset_sigma(avt, UNIT["w"], UNIT["l"], units)

    devices = [
        mos("M1", MODEL, UNIT, units, "d1", "g1", "s", "b", "pair"),
        mos("M2", MODEL, UNIT, units, "d2", "g2", "s", "b", "pair"),
    ]
    return {"ports": list(PORTS), "devices": devices, "caps": [], "matched": [["M1", "M2"]],
            "tail_current": TAIL_CURRENT, "pattern": "cross",
            "offset_sigma_mv": sigma, "offset_share_mv": OFFSET_SHARE_MV}
