"""Paper design of the channel bank"""
import math

from rufmatch.pages import list_table
from rufmatch.sizing import mel

AREA_MAX_UM2 = 40000.0
IQ_MAX_A = 100e-9

# The reference channel must be one of the bank's channels, within this share of its centre
REFERENCE_SPAN = 0.01

NUMBERS = ("f_ref_hz", "ibias_a", "iq_a", "cap_unit_um", "unit_cap_f", "fc_hz", "device_area_um2", "place_um2")
COUNTS = ("c1_units", "c2_units", "co_units")
CURRENTS = ("I_D0", "I_E0", "I_K")
ROW_NUMBERS = ("centre_hz", "ibias_a", "ibias_floor_a", "iq_a", "area_um2", "device_area_um2", "place_um2")
ROW_COUNTS = ("index", "c1_units", "c2_units", "co_units", "c1_floor_units", "ring")


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def whole(value, least=1):
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def check_reference(reference):
    """Refuse a reference with a missing, negative or garbled value."""
    if not isinstance(reference, dict):
        raise ValueError(f"the reference must be a dict, not {type(reference).__name__}")
    for key in NUMBERS + COUNTS + ("currents_a", "dummy_ring"):
        if key not in reference:
            raise ValueError(f"the reference has no {key}")
    for key in NUMBERS:
        if not positive(reference[key]):
            raise ValueError(f"reference {key} must be a positive number, not {reference[key]!r}")
    for key in COUNTS:
        if not whole(reference[key]):
            raise ValueError(f"reference {key} must be a whole number of at least 1, not {reference[key]!r}")
    if not whole(reference["dummy_ring"], least=0):
        raise ValueError(f"reference dummy_ring must be a whole number, not {reference['dummy_ring']!r}")

    # keep C2 a whole multiple of C1 so that rounding C1 keeps the capacitor ratio
    if reference["c2_units"] % reference["c1_units"]:
        raise ValueError(f"reference c2_units ({reference['c2_units']}) is not a whole multiple "
                         f"of c1_units ({reference['c1_units']})")
    if reference["place_um2"] < reference["cap_unit_um"] ** 2:
        raise ValueError(f"a place of {reference['place_um2']} um2 cannot hold a unit of "
                         f"{reference['cap_unit_um']} um side")

    currents = reference["currents_a"]
    if not isinstance(currents, dict):
        raise ValueError("reference currents_a must be a dict of name to ampere")
    for name in CURRENTS:
        if name not in currents:
            raise ValueError(f"reference currents_a has no {name}")
    for name, value in currents.items():
        if not positive(value):
            raise ValueError(f"reference current {name} must be a positive number, not {value!r}")


def check_centres(centres, q_design):
    if not isinstance(centres, (list, tuple)) or len(centres) < 2:
        raise ValueError("the bank needs a list of at least two centres")
    for centre in centres:
        if not positive(centre):
            raise ValueError(f"centre {centre!r} is not a positive frequency")
    for low, high in zip(centres, centres[1:]):
        if not high > low:
            raise ValueError(f"the centres must be rising, but {high} Hz follows {low} Hz")
    if not positive(q_design):
        raise ValueError(f"the Q design value must be a positive number, not {q_design!r}")


def grid(units, ring):
    """Columns and rows of a near-square array with a ring of dummy places."""
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    return columns + 2 * ring, rows + 2 * ring


def array_area(units, ring, place):
    columns, rows = grid(units, ring)
    return columns * rows * place


def channel(reference, index, centre, ibias, c1_units, co_farad):
    """Currents, capacitors, supply current and area of one channel at a bias current.

    C1 takes c1_units and the unit side is trimmed so that the scaling law puts the
    centre on its frequency. Co takes the whole number of trimmed units nearest co_farad.
    """
    scale = ibias / reference["ibias_a"]
    side_ref = reference["cap_unit_um"]
    c1_ref = reference["c1_units"] * reference["unit_cap_f"]
    ratio = reference["c2_units"] // reference["c1_units"]

    # trim the unit side on the 10 nm grid for the capacitance the centre needs
    need = c1_ref * scale * reference["f_ref_hz"] / centre
    side = round(side_ref * math.sqrt(need / (c1_units * reference["unit_cap_f"])), 2)
    unit = reference["unit_cap_f"] * (side / side_ref) ** 2

    # size the capacitors
    c1 = c1_units * unit
    c2 = ratio * c1_units * unit
    co_units = max(1, round(co_farad / unit))
    co = co_units * unit

    # place every unit with the same spacing as the reference
    place = (math.sqrt(reference["place_um2"]) - side_ref + side) ** 2
    units = c1_units + ratio * c1_units + co_units
    columns, rows = grid(units, reference["dummy_ring"])
    array = array_area(units, reference["dummy_ring"], place)

    return {
        "index": index, "centre_hz": centre, "ibias_a": ibias,
        "currents_a": {name: value * scale for name, value in reference["currents_a"].items()},
        "c1_units": c1_units, "c2_units": ratio * c1_units, "co_units": co_units,
        "cap_unit_um": side, "unit_cap_f": unit, "c1_f": c1, "c2_f": c2, "co_f": co,
        "centre_model_hz": reference["f_ref_hz"] * scale * c1_ref / c1,
        "fc_hz": reference["fc_hz"] * scale * reference["co_units"] * reference["unit_cap_f"] / co,
        "iq_a": reference["iq_a"] * scale,
        "array_places": [columns, rows], "array_um2": array, "place_um2": place,
        "ring": reference["dummy_ring"], "device_area_um2": reference["device_area_um2"],
        "area_um2": max(reference["device_area_um2"], array),
        "ibias_floor_a": reference["ibias_a"], "c1_floor_units": reference["c1_units"],
    }


def table(centres, q_design, reference):
    """One row for each channel of the bank, on the floors of the reference channel.

    reference holds the reference channel's design:
      f_ref_hz         centre of the reference channel, Hz
      ibias_a          bias current into ibias, A (the floor of every channel)
      currents_a       branch currents by name, A, each a mirror ratio of ibias
                       (I_D0, I_E0 and I_K at least)
      iq_a             supply current of the whole channel at rest, A
      c1_units         MIM units of C1 (the floor of every channel)
      c2_units         MIM units of C2, a whole multiple of c1_units
      co_units         MIM units of the lowpass capacitor Co
      cap_unit_um      side of the square MIM unit, um
      unit_cap_f       capacitance of one unit, F
      fc_hz            lowpass cutoff at rest, Hz
      device_area_um2  area of the device rows of the reference layout, um2
      place_um2        area of one place of the MIM array, spacing included, um2
      dummy_ring       rings of dummy places around the array

    From the reference centre up, the capacitors stay those of the reference and
    ibias, every branch current and the lowpass cutoff scale with the centre. Below
    it, ibias stays and C1 takes the nearest whole number of units to the reference
    count times f_ref over the centre, C2 the same multiple of C1 as in the
    reference, and the unit side is trimmed on a 10 nm grid so that the centre lands
    on its frequency. Co keeps the reference capacitance in whole trimmed units.

    The model takes the capacitance of a unit as its area (side squared), and
    counts the capacitance of nodes 1 and 2 as MIM capacitance, which leaves out the
    device and wiring share (about 5 % of C1 in the reference). The device rows keep
    the reference sizes and area, and the supply current follows ibias, with no
    leakage. The area is the larger of the device rows and the MIM array over them,
    with no wiring channel or spacing around either.
    """
    check_reference(reference)
    check_centres(centres, q_design)

    # find the reference among the centres
    nearest = min(range(len(centres)), key=lambda k: abs(centres[k] - reference["f_ref_hz"]))
    if abs(centres[nearest] / reference["f_ref_hz"] - 1) > REFERENCE_SPAN:
        raise ValueError(f"the reference centre {reference['f_ref_hz']} Hz is not one of the bank's centres")

    rows = []
    co_ref = reference["co_units"] * reference["unit_cap_f"]
    for index, centre in enumerate(centres):
        if index >= nearest:
            # scale the currents with the centre
            ibias = reference["ibias_a"] * centre / reference["f_ref_hz"]
            row = channel(reference, index, centre, ibias, reference["c1_units"], co_ref)
            row["floor"] = "both" if index == nearest else "C1"
        else:
            # scale the capacitors with the centre
            units = max(reference["c1_units"], round(reference["c1_units"] * reference["f_ref_hz"] / centre))
            row = channel(reference, index, centre, reference["ibias_a"], units, co_ref)
            row["floor"] = "ibias"
        row["q_own"] = mel.design_q(list(centres), index)
        row["q_design"] = q_design
        row["cutoff_ratio"] = row["fc_hz"] / centre
        rows.append(row)

    # mark the rows near the specification at its own limits
    report = limits(rows)
    for row, flags in zip(rows, report["channels"]):
        row["limited_by"] = {name: flags[name] for name in ("area", "quiescent_current") if flags[name]}
        row["area_fit"] = flags["fit"]
    return rows


def check_rows(rows):
    if not isinstance(rows, (list, tuple)) or not rows:
        raise ValueError("the bank has no rows")
    for row in rows:
        if not isinstance(row, dict):
            raise ValueError(f"a row must be a dict, not {type(row).__name__}")
        for key in ROW_NUMBERS:
            if key not in row or not positive(row[key]):
                raise ValueError(f"row {row.get('index', '?')}: {key} must be a positive number, not {row.get(key)!r}")
        for key in ROW_COUNTS:
            least = 0 if key in ("index", "ring") else 1
            if key not in row or not whole(row[key], least):
                raise ValueError(f"row {row.get('index', '?')}: {key} must be a whole number, not {row.get(key)!r}")
    if len({row["index"] for row in rows}) != len(rows):
        raise ValueError("two rows have the same channel index")


def fit_area(row, area_max):
    """Largest bias current, with C1, C2 and Co cut in the same ratio, that fits the area row.

    The unit side stays, so the centre and the lowpass cutoff stay. None when not even
    one unit of C1 fits.
    """
    ratio = row["c2_units"] // row["c1_units"]
    for units in range(row["c1_units"] - 1, 0, -1):
        share = units / row["c1_units"]
        co_units = max(1, round(row["co_units"] * share))
        array = array_area(units + ratio * units + co_units, row["ring"], row["place_um2"])
        area = max(row["device_area_um2"], array)
        if area <= area_max:
            ibias = row["ibias_a"] * share
            breaks = [name for name, broken in (("ibias", ibias < row["ibias_floor_a"]),
                                                ("C1", units < row["c1_floor_units"])) if broken]
            return {"ibias_a": ibias, "c1_units": units, "c2_units": ratio * units, "co_units": co_units,
                    "area_um2": area, "breaks": breaks}
    return None


def limits(rows, area_max_um2=AREA_MAX_UM2, iq_max_a=IQ_MAX_A, tight=0.8):
    """Channels over the area and quiescent_current rows or within tight of them.

    A value over its limit is "over", one at tight times the limit or above is
    "tight". Each row names its worst channel, and a channel over the area row gets
    the bias current at which it would fit.
    """
    for name, value in (("area_max_um2", area_max_um2), ("iq_max_a", iq_max_a), ("tight", tight)):
        if not positive(value):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if not tight < 1:
        raise ValueError(f"tight must lie below 1, not {tight}")
    check_rows(rows)

    checks = {"area": ("area_um2", area_max_um2), "quiescent_current": ("iq_a", iq_max_a)}

    def status(value, limit):
        if value > limit:
            return "over"
        return "tight" if value >= tight * limit else None

    # judge each channel
    channels = []
    for row in sorted(rows, key=lambda r: r["index"]):
        flags = {"index": row["index"], "centre_hz": row["centre_hz"]}
        for name, (key, limit) in checks.items():
            flags[name] = status(row[key], limit)
        flags["fit"] = fit_area(row, area_max_um2) if flags["area"] == "over" else None
        channels.append(flags)

    # find the worst channel of each row; equal values go to the lower index
    summary = {}
    for name, (key, limit) in checks.items():
        worst = max(rows, key=lambda r: (r[key], -r["index"]))
        summary[name] = {
            "limit": limit,
            "worst": {"index": worst["index"], "centre_hz": worst["centre_hz"], "value": worst[key],
                      "share": worst[key] / limit},
            "over": [c["index"] for c in channels if c[name] == "over"],
            "tight": [c["index"] for c in channels if c[name] == "tight"],
        }
    return {"tight": tight, "rows": summary, "channels": channels}


def rst(rows):
    """The bank as a reStructuredText list-table."""
    check_rows(rows)
    header = ["channel", "centre (Hz)", "own Q", "Q design", "ibias (nA)", "I_D0 (nA)", "I_E0 (nA)",
              "I_K (nA)", "C1 units", "C2 units", "Co units", "MIM unit (um)", "C1 (pF)", "C2 (pF)",
              "Co (pF)", "cutoff (Hz)", "cutoff over centre (%)", "supply (nA)", "area (um2)", "floor",
              "rows near limit", "ibias to fit the area (nA)"]
    lines = []
    for row in sorted(rows, key=lambda r: r["index"]):
        currents = row["currents_a"]
        near = ", ".join(f"{name} {state}" for name, state in row.get("limited_by", {}).items()) or "none"
        fit = row.get("area_fit")
        fit_text = f"{fit['ibias_a'] * 1e9:.3f} ({fit['c1_units']} C1 units)" if fit else ""
        lines.append([row["index"], f"{row['centre_hz']:.1f}", f"{row['q_own']:.2f}", f"{row['q_design']:.3f}",
                      f"{row['ibias_a'] * 1e9:.3f}", f"{currents['I_D0'] * 1e9:.3f}", f"{currents['I_E0'] * 1e9:.3f}",
                      f"{currents['I_K'] * 1e9:.3f}", row["c1_units"], row["c2_units"], row["co_units"],
                      f"{row['cap_unit_um']:.2f}", f"{row['c1_f'] * 1e12:.2f}", f"{row['c2_f'] * 1e12:.2f}",
                      f"{row['co_f'] * 1e12:.2f}", f"{row['fc_hz']:.1f}", f"{100 * row['cutoff_ratio']:.1f}",
                      f"{row['iq_a'] * 1e9:.1f}", f"{row['area_um2']:.0f}", row["floor"], near, fit_text])
    return list_table("Paper design of the channel bank", header, lines)
