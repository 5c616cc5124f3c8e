"""Design of the bandpass from measured device figures"""
import math
from pathlib import Path

import re

from rufmatch import spice
from rufmatch.sizing import devices, rectifier, sampling, transfer
from rufmatch.sizing.bandpass import block, currents

MISMATCH_FILES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib")


def mismatch_coefficients(models=None):
    """Threshold mismatch of one device, mV um, for each MOS model, read from the kit."""
    folder = Path(models) if models else spice.model_dir()
    table = {}
    for name in MISMATCH_FILES:
        path = folder / name
        if not path.is_file():
            raise spice.SpiceError(f"mismatch file {name} is missing")
        for match in re.finditer(r"^\.param\s+sg13g2_(\w+)_delvto_mm\s*=\s*([0-9.eE+-]+)", path.read_text(), re.M):
            table[f"sg13_{match.group(1)}"] = float(match.group(2)) * 1e3
    for model in ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_pmos"):
        if model not in table:
            raise spice.SpiceError(f"no mismatch coefficient for {model} in the kit")
    return table

TARGET_HZ = 1043.35
WINDOW_HZ = (886.85, 1199.85)
GAIN_SIGMA_DESIGN_DB = 0.5


def device_map(values):
    return {d["name"]: d for d in block(values)["devices"]}


def measure(values, corner, folder, temp=27, vdd=1.2):
    """Small-signal figures of the loop at one corner, from single-device sweeps."""
    folder = Path(folder)
    dev = device_map(values)
    cur = currents(values)
    vt = devices.thermal_voltage(temp)

    # T1 at I_D0 and the follower T2 at I_E0 above it
    t1 = devices.gate_sweep(dev["T1"], cur["I_D0"], corner, temp, folder / "t1", vd=0.15)
    v2 = t1["vgs"]
    t2 = devices.follower_kappa(dev["T2"], cur["I_E0"], corner, temp, folder / "t2", vsource=v2)
    v1 = v2 + t2["vgs"]

    # bias voltages from the diodes
    vsg = devices.diode_voltage(dev["MP0"], values["ibias"], corner, temp, folder / "mp0")
    vnc = devices.diode_voltage(dev["MNC"], cur["MNC"], corner, temp, folder / "mnc")
    vpc = devices.diode_voltage(dev["MPC"], cur["MNC"], corner, temp, folder / "mpc")
    vnb = devices.diode_voltage(dev["MN0"], cur["MN0"], corner, temp, folder / "mn0")
    slope_p = devices.gate_sweep(dev["MP0"], values["ibias"], corner, temp, folder / "np", vd=vsg)["n"]
    slope_n = devices.gate_sweep(dev["MN0"], cur["MN0"], corner, temp, folder / "nn", vd=vnb)["n"]

    # conductance at node 1: cascoded T1 below, cascoded PMOS source above
    stack = devices.placed(dev["T1"], d="x1", g="bp", s="0", b="0")
    stack += devices.placed(dev["T1C"], d="n1", g="vnc", s="x1", b="0")
    stack += devices.placed(dev["MP1"], d="p1", g="pg", s="vdd", b="vdd")
    stack += devices.placed(dev["MP1C"], d="n1", g="vpc", s="p1", b="vdd")
    stack += devices.placed(dev["T2"], d="vdd", g="n1", s="bp", b="0")
    node1 = devices.drain_conductance(stack, "n1", v1, corner, temp, folder / "g1",
                                      {"vdd": vdd, "bp": v2, "vnc": vnc, "pg": vdd - vsg, "vpc": vdd - vpc})

    # conductance at node 2 from the I_E0 sink
    sink = devices.placed(dev["MN1"], d="bp", g="nb", s="0", b="0")
    sink += devices.placed(dev["T1"], d="x1", g="bp", s="0", b="0")
    node2 = devices.drain_conductance(sink, "bp", v2, corner, temp, folder / "g2", {"nb": vnb, "x1": 0.15})

    # measure T5 of the rectifier apart, which shares node 2 with T1 in the channel; its drain rests low
    t5 = {d["name"]: d for d in rectifier.rectifier(values)}["T5"]
    rectifier_node2 = devices.drain_conductance(devices.placed(t5, d="x5", g="bp", s="0", b="0"), "bp", v2,
                                                corner, temp, folder / "t5", {"x5": 0.05})

    # capacitance of one MIM unit
    cap = {"w": values["cap_unit"], "l": values["cap_unit"]}
    unit = devices.unit_capacitance(cap, corner, temp, folder / "mim")

    return {"corner": corner, "temp": temp, "V_t": vt, "n1": t1["n"], "kappa": t2["kappa"], "m2": t2["source_n"],
            "g1": node1["g"], "g2": node2["g"], "cn1": node1["c"], "cn2": node2["c"], "cn2_t5": rectifier_node2["c"], "unit_cap": unit, "V2": v2, "V1": v1,
            "vsg0": vsg, "vnc": vnc, "vpc": vpc, "nbias": vnb, "slope_p": slope_p, "slope_n": slope_n,
            "avt": mismatch_coefficients()}


def doubled(values, corner, folder, temp=27):
    """Slope factors of T1 and of the follower T2 at twice their currents, as a channel at twice the bias runs
    them: T1's gate voltage rises with the current, and T2's source sits on it. With the figures at the design
    currents they give each device's specific current, which the Verilog-A model's cards need."""
    folder = Path(folder)
    dev = device_map(values)
    cur = currents(values)
    t1 = devices.gate_sweep(dev["T1"], 2 * cur["I_D0"], corner, temp, folder / "t1", vd=0.15)
    t2 = devices.follower_kappa(dev["T2"], 2 * cur["I_E0"], corner, temp, folder / "t2", vsource=t1["vgs"])
    return {"n1_doubled": t1["n"], "m2_doubled": t2["source_n"]}


def measure_corners(values, folder):
    """Figures at tt, ss and ff, one corner per core."""
    corners = ("tt", "ss", "ff")
    return dict(zip(corners, spice.parallel(lambda c: measure(values, c, Path(folder) / c), corners)))


def loop_values(values, figures, scale_d=1.0, scale_e=1.0):
    """Inputs of the transfer function for a design at one corner."""
    cur = currents(values)
    return {"C1": values["c1_units"] * figures["unit_cap"] + figures["cn1"] + values["wiring_n1"],
            "C2": values["c2_units"] * figures["unit_cap"] + figures["cn2"] + figures["cn2_t5"] + values["wiring_bp"],
            "I_D0": cur["I_D0"] * scale_d, "I_E0": cur["I_E0"] * scale_e,
            "n1": figures["n1"], "m2": figures["m2"], "V_t": figures["V_t"], "kappa": figures["kappa"],
            "g1": figures["g1"], "g2": figures["g2"]}


def bandpass_alone(figures):
    """Figures of the bandpass cell without the rectifier's T5 on node 2."""
    return dict(figures, cn2_t5=0.0)


def predict(values, figures):
    return transfer.figures(loop_values(values, figures))


def offsets(values, figures):
    """Sensitivity of ln I_D0 and ln I_E0 to each mirror device's threshold offset, per mV, and its sigma."""
    dev = device_map(values)
    vt_mv = figures["V_t"] * 1e3
    p, n = figures["slope_p"] * vt_mv, figures["slope_n"] * vt_mv
    rows = {
        "MP0": (-1 / p, -1 / p),
        "MP1": (1 / p, 0.0),
        "MP2": (0.0, 1 / p),
        "MN0": (0.0, -1 / n),
        "MN1": (0.0, 1 / n),
    }
    avt = figures["avt"]
    table = {}
    for name, (d, e) in rows.items():
        device = dev[name]
        area = device["w"] * device["l"] * device["units"] * device["series"]
        table[name] = {"d": d, "e": e, "sigma_mv": avt[device["model"]] / math.sqrt(area)}
    return table


def linear_gain_sigma(values, figures, step=0.01):
    """First-order sigma of the gain at the target frequency, in dB, and its slopes in ln I_D0 and ln I_E0."""
    def gain(scale_d, scale_e):
        loop = loop_values(values, figures, scale_d, scale_e)
        return 20 * math.log10(transfer.response([TARGET_HZ], loop)[0])

    # differentiate the gain in the log of each current
    slope_d = (gain(math.exp(step), 1) - gain(math.exp(-step), 1)) / (2 * step)
    slope_e = (gain(1, math.exp(step)) - gain(1, math.exp(-step))) / (2 * step)
    variance = sum(((slope_d * row["d"] + slope_e * row["e"]) * row["sigma_mv"]) ** 2
                   for row in offsets(values, figures).values())
    return math.sqrt(variance), {"dB_per_lnD": slope_d, "dB_per_lnE": slope_e}


def mim_parts(values, figures, coefficient):
    """MIM part of C1 and C2, F, and its relative sigma with every unit drawn on its own."""
    area = values["cap_unit"] ** 2
    return {name: {"farad": values[key] * figures["unit_cap"], "sigma": coefficient / math.sqrt(values[key] * area)}
            for name, key in (("C1", "c1_units"), ("C2", "c2_units"))}


def gain_sigma(values, figures, mim=None, count=sampling.SAMPLES, seed=sampling.SEED):
    """Sampled sigma of the gain at the target frequency over mismatch, in dB, with the linear figures beside it.

    The draws cover the threshold of every mirror device and the MIM units of C1 and C2.
    Threshold mismatch of T1 and T2 is left out, since it does not move gm in weak inversion.
    The kit's current-factor and width mismatch are left out too, since each adds well under
    1 % to the spread of the mirror currents that the threshold gives.
    """
    # read the MIM coefficient unless the caller holds it
    if mim is None:
        mim = sampling.mim_coefficient()

    # sample the loop, then keep the first-order figures for comparison
    drawn = sampling.sample_gain(loop_values(values, figures), offsets(values, figures),
                                 mim_parts(values, figures, mim), TARGET_HZ, count, seed)
    linear, slopes = linear_gain_sigma(values, figures)
    return drawn["sigma_db"], {**slopes, "gain_sigma_linear_db": linear, "gain_shift_db": drawn["shift_db"],
                               "gain_sigma_samples": drawn["samples"], "gain_sigma_seed": drawn["seed"]}


def centred_target(values, by_corner):
    """Typical f0 that leaves equal log margins to the window at ss and ff."""
    f = {c: predict(values, by_corner[c])["f0_hz"] for c in ("tt", "ss", "ff")}
    low, high = WINDOW_HZ
    return math.sqrt(low * high * f["tt"] ** 2 / (f["ss"] * f["ff"])), f


def cap_side_for(values, figures, f_target, low=4.0, high=30.0):
    """MIM unit side, on the 10 nm grid, that puts the predicted f0 on the target."""
    def f0(side):
        scaled = dict(figures, unit_cap=figures["unit_cap"] * (side / values["cap_unit"]) ** 2)
        return transfer.figures(loop_values(values, scaled))["f0_hz"]
    if not f0(high) < f_target < f0(low):
        raise ValueError(f"no MIM unit between {low} and {high} um puts f0 on {f_target:.1f} Hz")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if f0(middle) > f_target:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high), 2)


def choose_loop(values, figures, q_design, f_target, span=range(12, 49)):
    """I_D0 units for the Q design value, then the MIM unit that puts f0 on the target.

    C2 is four times C1, as in the first estimate, so that Q is set by the current ratio alone.
    The side search scales the measured unit by area alone, so the rounds of design()
    repeat it on the unit measured at the new side until it settles.
    """
    best = None
    for mp1 in span:
        trial = dict(values, mp1_units=mp1)
        q = transfer.figures(loop_values(trial, figures))["q"]
        if best is None or abs(math.log(q / q_design)) < best[0]:
            best = (abs(math.log(q / q_design)), mp1)
    chosen = dict(values, mp1_units=best[1])
    chosen["cap_unit"] = cap_side_for(chosen, figures, f_target)
    return chosen


def mirror_area(values):
    """Gate area of the two matched mirrors, um2."""
    dev = device_map(values)
    return sum(d["w"] * d["l"] * d["units"] * d["series"] for name, d in dev.items()
               if d["group"] in ("pmirror", "nmirror"))


def size_mirror(values, by_corner, limit=GAIN_SIGMA_DESIGN_DB, most=40, stacks=range(1, 5)):
    """Least mirror area, over PMOS unit stacks and I_E0 mirror units (diode twice the output),
    that keeps the sampled gain sigma within the design value at every corner.

    Every trial draws the same numbers (one seed), so the sigma falls smoothly with the mirror
    size and the first passing unit count of each stack is the least one.
    """
    mim = sampling.mim_coefficient()
    best = None
    for series in stacks:
        for units in range(1, most + 1):
            trial = dict(values, mn1_units=units, mn0_units=2 * units,
                         pmos_unit=dict(values["pmos_unit"], series=series))
            sigmas = {c: gain_sigma(trial, f, mim)[0] for c, f in by_corner.items()}
            if max(sigmas.values()) <= limit:
                if best is None or mirror_area(trial) < best[0]:
                    best = (mirror_area(trial), trial, sigmas)
                break
    if best is None:
        raise ValueError(f"no mirror of up to {most} units meets {limit} dB")
    return best[1], best[2]


def design(values, q_design, folder, rounds=4):
    """Alternate measurement and choice until the integer design settles."""
    history = []
    for round_index in range(rounds):
        by_corner = measure_corners(values, Path(folder) / f"round{round_index}")
        f_target, _ = centred_target(values, by_corner)
        chosen = choose_loop(values, by_corner["tt"], q_design, f_target)
        chosen, sigmas = size_mirror(chosen, by_corner)
        history.append({"f_target_hz": f_target, "mp1_units": chosen["mp1_units"], "cap_unit": chosen["cap_unit"],
                        "mn1_units": chosen["mn1_units"], "pmos_series": chosen["pmos_unit"]["series"],
                        "mirror_area_um2": mirror_area(chosen)})
        print(f"sizing round {round_index}: target {f_target:.1f} Hz, MP1 {chosen['mp1_units']}, "
              f"MIM unit {chosen['cap_unit']} um, MN1 {chosen['mn1_units']}, "
              f"PMOS unit stack {chosen['pmos_unit']['series']}, mirror area {mirror_area(chosen):.0f} um2")
        settled = chosen == values
        values = chosen
        if settled:
            break
    by_corner = measure_corners(values, Path(folder) / "final")
    return values, by_corner, history
