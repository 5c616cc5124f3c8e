"""Rectifier and lowpass topology"""
from rufmatch.sizing import bandpass
from rufmatch.sizing.bandpass import HV, PMOS, mos

PORTS = ["vdd", "vss", "ibias", "bp", "out"]

# Devices that carry no saturated current at rest, with the reason; the headroom rule skips them
AT_REST = {
    "T5": "in triode at rest: T6 sources less than T5 sinks (the dead zone), so T5 holds the rectifier node low",
    "T7": "off at rest by the dead zone",
    "T8": "off at rest, copies T7",
    "MR0": "off at rest, carries T8's current only",
    "MR1": "off at rest, copies MR0",
}


def rectifier(v):
    """Devices of the half-wave rectifier from the design values v."""
    unit_p = v["pmos_unit"]
    return [
        # V-I stage: T5 copies T1 on its gate and source, T6 copies the bias
        mos("T5", HV, v["t1"], v["t5_units"], "r", "bp", "vss", "vss", "T1"),
        mos("T6", PMOS, unit_p, v["t6_units"], "p6", "ibias", "vdd", "vdd", "pmirror"),
        mos("T6C", PMOS, v["t6c"], 1, "r", "vpc", "p6", "vdd", "pcascode"),

        # rectifier diode T7 and its copy T8
        mos("T7", HV, v["t7"], 1, "r", "r", "vss", "vss", "rectify"),
        mos("T8", HV, v["t7"], v["t8_units"], "t", "r", "vss", "vss", "rectify"),

        # PMOS mirror that turns T8's current round into the output
        mos("MR0", PMOS, v["mr"], 1, "t", "t", "vdd", "vdd", "turn"),
        mos("MR1", PMOS, v["mr"], v["mr1_units"], "out", "t", "vdd", "vdd", "turn"),
    ]


def lowpass(v):
    """Devices and capacitor of the log-domain lowpass."""
    devices = [
        # keep-alive copy of the bias and the output device T9
        mos("MPK", PMOS, v["pmos_unit"], v["mpk_units"], "out", "ibias", "vdd", "vdd", "pmirror"),
        mos("T9", HV, v["t9"], v["t9_units"], "out", "out", "vss", "vss"),
    ]
    caps = [{"name": "CO", "plus": "out", "minus": "vss", "w": v["cap_unit"], "l": v["cap_unit"],
             "units": v["co_units"], "group": "caps"}]
    return devices, caps


# Devices whose units share one centroid in the channel: the bias copies share the diode's array
MATCHED = [["MP0", "MP1", "MP2", "MP3", "T6", "MPK"], ["MN0", "MN1"], ["T1", "T5"], ["T7", "T8"], ["MR0", "MR1"]]


def channel(v):
    """The whole channel: the bandpass, the rectifier and the lowpass on one bias diode."""
    first = bandpass.block(v)
    devices, caps = lowpass(v)
    return {"ports": PORTS, "devices": first["devices"] + rectifier(v) + devices, "caps": first["caps"] + caps,
            "matched": [list(names) for names in MATCHED]}


def currents(v):
    """Branch currents at rest that the mirror ratios set, in A."""
    first = bandpass.currents(v)
    unit = v["ibias"] / v["mp0_units"]
    return dict(first, I5=first["I_D0"] * v["t5_units"] / v["t1_units"], I6=unit * v["t6_units"],
                I_K=unit * v["mpk_units"])


# Bandpass devices that bias the rectifier and lowpass: the bias diode and the cascode chain
BIAS = ("MP0", "MP3", "MPC", "MNC", "MN2")


def driven(v):
    """The rectifier and lowpass with their bias, for benches that drive node 2 from a source."""
    bias = [d for d in bandpass.block(v)["devices"] if d["name"] in BIAS]
    devices, caps = lowpass(v)
    return {"ports": PORTS, "devices": bias + rectifier(v) + devices, "caps": caps}


FIRST_GUESS = {
    "t5_units": 3, "t6_units": 22,
    "t6c": {"w": 8.0, "l": 2.0},
    "t7": {"w": 0.5, "l": 1.0}, "t8_units": 1,
    "mr": {"w": 1.0, "l": 1.0}, "mr1_units": 1,
    "mpk_units": 1,
    "t9": {"w": 2.0, "l": 10.0, "series": 2}, "t9_units": 5,
    "co_units": 58,
    # wiring capacitance of the rectifier node to other nets, from the extracted channel; it slows the node's
    # rise to T7's turn-on each period, which the Verilog-A model keeps. tests/after_signoff/test_extracted_wiring.py
    # holds it within 25 % of the last sign-off run
    "wiring_r": 51e-15,
}
