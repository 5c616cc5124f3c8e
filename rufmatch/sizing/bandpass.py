"""Bandpass topology"""

PORTS = ["vdd", "vss", "ibias", "bp"]

# Bias PMOS are thick-oxide: a thin-oxide PMOS mirror of this area leaks several
# percent of the 1 nA bias through its gates, and its diode falls under 4 Vt when hot
PMOS, HV, LV = "sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_nmos"


def mos(name, model, size, units, d, g, s, b, group=None):
    return {"name": name, "model": model, "w": size["w"], "l": size["l"], "ng": size.get("ng", 1),
            "units": units, "series": size.get("series", 1), "d": d, "g": g, "s": s, "b": b,
            "group": group or name}


def block(v):
    """Devices and capacitors of the bandpass from the design values v."""
    unit_p, unit_n = v["pmos_unit"], v["nmos_unit"]
    devices = [
        # PMOS mirror from the bias input
        mos("MP0", PMOS, unit_p, v["mp0_units"], "ibias", "ibias", "vdd", "vdd", "pmirror"),
        mos("MP1", PMOS, unit_p, v["mp1_units"], "p1", "ibias", "vdd", "vdd", "pmirror"),
        mos("MP2", PMOS, unit_p, v["mp2_units"], "p2", "ibias", "vdd", "vdd", "pmirror"),
        mos("MP3", PMOS, unit_p, v["mp3_units"], "vnc", "ibias", "vdd", "vdd", "pmirror"),

        # PMOS cascodes; the cascode bias chain (MP3, MNC, MN2, MPC) has none, so it cannot rest at zero current
        mos("MP1C", PMOS, v["mp1c"], 1, "n1", "vpc", "p1", "vdd", "pcascode"),
        mos("MP2C", PMOS, v["mp2c"], 1, "nbias", "vpc", "p2", "vdd", "pcascode"),

        # PMOS cascode bias diode
        mos("MPC", PMOS, v["mpc"], 1, "vpc", "vpc", "vdd", "vdd", "pcasbias"),

        # NMOS mirror for I_E0
        mos("MN0", HV, unit_n, v["mn0_units"], "nbias", "nbias", "vss", "vss", "nmirror"),
        mos("MN1", HV, unit_n, v["mn1_units"], "bp", "nbias", "vss", "vss", "nmirror"),

        # NMOS cascode bias diode and its copy that feeds the PMOS one
        mos("MNC", HV, v["mnc"], 1, "vnc", "vnc", "vss", "vss", "ncasbias"),
        mos("MN2", HV, v["mnc"], 1, "vpc", "vnc", "vss", "vss", "ncasbias"),

        # loop: T1 with its cascode, and the follower T2
        mos("T1", HV, v["t1"], v["t1_units"], "x1", "bp", "vss", "vss"),
        mos("T1C", HV, v["t1c"], 1, "n1", "vnc", "x1", "vss"),
        mos("T2", LV, v["t2"], 1, "vdd", "n1", "bp", "vss"),
    ]
    cap = {"w": v["cap_unit"], "l": v["cap_unit"]}
    caps = [
        {"name": "C1", "plus": "n1", "minus": "vss", **cap, "units": v["c1_units"], "group": "caps"},
        {"name": "C2", "plus": "bp", "minus": "vss", **cap, "units": v["c2_units"], "group": "caps"},
    ]
    # mark the devices whose units must share one centroid
    matched = [["MP0", "MP1", "MP2", "MP3"], ["MN0", "MN1"]]
    return {"ports": PORTS, "devices": devices, "caps": caps, "matched": matched}


def currents(v):
    """Branch currents that the mirror ratios set, in A."""
    unit = v["ibias"] / v["mp0_units"]
    return {
        "I_D0": unit * v["mp1_units"],
        "MN0": unit * v["mp2_units"],
        "I_E0": unit * v["mp2_units"] * v["mn1_units"] / v["mn0_units"],
        "MNC": unit * v["mp3_units"],
    }


FIRST_GUESS = {
    "ibias": 1e-9,
    "pmos_unit": {"w": 2.0, "l": 10.0, "series": 2},
    "mp0_units": 10, "mp1_units": 24, "mp2_units": 4, "mp3_units": 5,
    "mp1c": {"w": 8.0, "l": 2.0}, "mp2c": {"w": 2.0, "l": 2.0},
    "mpc": {"w": 0.3, "l": 10.0, "series": 6},
    "nmos_unit": {"w": 5.0, "l": 10.0},
    "mn0_units": 8, "mn1_units": 4,
    "mnc": {"w": 0.3, "l": 10.0, "series": 6},
    # T1 is a square array of units so that its threshold sigma sets a narrow dead zone in the rectifier
    "t1": {"w": 1.0, "l": 10.0, "series": 3}, "t1_units": 3,
    "t1c": {"w": 4.0, "l": 1.0},
    "t2": {"w": 0.3, "l": 10.0},
    "cap_unit": 10.0, "c1_units": 10, "c2_units": 40,
    # wiring capacitance of node 1 and node 2 to other nets, from the extracted channel;
    # tests/after_signoff/test_extracted_wiring.py holds it within 25 % of the last sign-off run
    "wiring_n1": 60e-15, "wiring_bp": 171e-15,
}
