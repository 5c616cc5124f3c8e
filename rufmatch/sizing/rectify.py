"""Rectifier and lowpass design"""
import copy
import math
from pathlib import Path

import numpy as np

from rufmatch.netlist import subcircuit
from rufmatch import spice
from rufmatch.sizing import devices, rectifier
from rufmatch.sizing.area import device_area
from rufmatch.sizing.design import mismatch_coefficients

# Least dead zone, in sigmas of ln(I6/I5) over mismatch
DEAD_SIGMAS = 4.0

# Lowpass cutoff at rest
CUTOFF_HZ = 50.0

# Design value of zero_shift at 3 sigma, half the row, in percent
ZERO_SHIFT_DESIGN_PCT = 5.0

# Largest threshold sigma of T9, mV
T9_SIGMA_MV = 0.5

# Lowest output at rest over the operating range; the buffer's input range starts at 0.2 V
OUT_LOWEST_V = 0.22

# Harmonics of the node 2 waveform that drive the transient
HARMONICS = 24

# Settling of the output mean between the last two windows of a tone run, relative to the shift
SETTLED = 0.01

# Conditions of the rest survey: corners by temperatures at the nominal supply
REST = [(c, t, 1.2) for c in ("tt", "ss", "ff") for t in (0, 27, 70)]


def device_map(values):
    return {d["name"]: d for d in rectifier.channel(values)["devices"]}


def threshold_sigma(device, avt):
    """Threshold sigma of a whole device, mV, from the kit's coefficient."""
    return avt[device["model"]] / math.sqrt(device_area(device))


def dead_zone(values, figures, avt=None):
    """Dead zone d = 1 - I6/I5 and the sigma of ln(I6/I5) over mismatch.

    ln I5 follows T1 against T5 (same gate and source) and the I_D0 copy MP1, ln I6 the copy T6;
    the diode MP0 is common to both and drops out, so each term is the difference of two devices.
    """
    avt = avt or mismatch_coefficients()
    dev = device_map(values)
    cur = rectifier.currents(values)
    vt_mv = figures["V_t"] * 1e3
    pmos = (threshold_sigma(dev["MP1"], avt) ** 2 + threshold_sigma(dev["T6"], avt) ** 2) / (figures["slope_p"] * vt_mv) ** 2
    nmos = (threshold_sigma(dev["T1"], avt) ** 2 + threshold_sigma(dev["T5"], avt) ** 2) / (figures["n1"] * vt_mv) ** 2
    sigma = math.sqrt(pmos + nmos)
    d = 1 - cur["I6"] / cur["I5"]
    return {"d": d, "sigma": sigma, "sigmas": d / sigma, "I5": cur["I5"], "I6": cur["I6"]}


def choose_dead_zone(values, by_corner, avt=None):
    """Most T6 units, so the narrowest dead zone, that keeps DEAD_SIGMAS at every corner."""
    unit = values["ibias"] / values["mp0_units"]
    top = math.floor(rectifier.currents(values)["I5"] / unit)
    for units in range(top, 0, -1):
        trial = dict(values, t6_units=units)
        if all(dead_zone(trial, f, avt)["sigmas"] >= DEAD_SIGMAS for f in by_corner.values()):
            return trial
    raise ValueError(f"no T6 of up to {top} units leaves a dead zone of {DEAD_SIGMAS:g} sigma")


def output_sigma(values, figures, n9, avt=None):
    """Sigma of the rest output over mismatch, V: T9's threshold and the I_K copy MPK against MP0."""
    avt = avt or mismatch_coefficients()
    dev = device_map(values)
    copy_mv = math.hypot(threshold_sigma(dev["MPK"], avt), threshold_sigma(dev["MP0"], avt)) * n9 / figures["slope_p"]
    return math.hypot(threshold_sigma(dev["T9"], avt), copy_mv) * 1e-3


def probed(block):
    """The subcircuit with zero-volt probes in the drains of T7 and T8."""
    block = copy.deepcopy(block)
    for device in block["devices"]:
        if device["name"] == "T7":
            device["d"] = "probe7"
        if device["name"] == "T8":
            device["d"] = "probe8"
    text = subcircuit("channel", block)
    return text.replace(".ends channel", "vprobe7 r probe7 0\nvprobe8 t probe8 0\n.ends channel")


def rest(values, corner, temp, vdd, folder):
    """Rest point of the whole channel: node 2, the output, the rectifier node, I7 and the supply current."""
    deck = "* channel at rest\n" + spice.header(corner, temp) + probed(rectifier.channel(values))
    deck += f"vdd vdd 0 {vdd}\nibias ibias 0 {values['ibias']:.6e}\nxdut vdd 0 ibias bp out channel\n"
    deck += ".control\nop\n"
    deck += "let iq = -i(vdd)\nlet i7 = i(v.xdut.vprobe7)\nlet i8 = i(v.xdut.vprobe8)\n"
    for name, expression in (("bp", "v(bp)"), ("out", "v(out)"), ("r", "v(xdut.r)"), ("t", "v(xdut.t)"),
                             ("iq", "iq"), ("i7", "i7"), ("i8", "i8")):
        deck += f"echo \"{name} = $&{expression}\"\n"
    deck += ".endc\n.end\n"
    return spice.run(deck, folder, "rest")


def wave_source(v20, step, wave, freq, harmonics=HARMONICS):
    """A B source line for bp: the rest voltage plus the Fourier series of one period of node 2."""
    samples = np.asarray(wave, dtype=float)
    if not (len(samples) > 2 * harmonics and np.all(np.isfinite(samples))):
        raise ValueError(f"the node 2 period needs more than {2 * harmonics} finite samples")
    if not math.isclose(step * len(samples) * freq, 1.0, rel_tol=1e-6):
        raise ValueError("the node 2 samples do not span one period of the tone")
    coefficients = np.fft.rfft(samples) / len(samples)
    terms = [f"{v20:.7f}", f"{coefficients[0].real:.6e}"]
    for k in range(1, harmonics + 1):
        w = 2 * math.pi * k * freq
        terms.append(f"{2 * coefficients[k].real:.6e}*cos({w:.6f}*time)")
        terms.append(f"{-2 * coefficients[k].imag:.6e}*sin({w:.6f}*time)")
    return "bdrive bp 0 v = " + " + ".join(terms) + "\n"


def tone_deck(values, corner, v20, step, wave, freq, periods=30, steps=100, window=5, temp=27, vdd=1.2):
    """Transient of the rectifier and lowpass with node 2 driven by the given period."""
    period = 1.0 / freq
    stop = periods * period
    late, early = stop - window * period, stop - 2 * window * period
    deck = "* rectifier and lowpass under a tone\n" + spice.header(corner, temp) + probed(rectifier.driven(values))
    deck += f"vdd vdd 0 {vdd}\nibias ibias 0 {values['ibias']:.6e}\n" + wave_source(v20, step, wave, freq)
    deck += "xdut vdd 0 ibias bp out channel\n"
    deck += f".control\ntran {period / steps:.6e} {stop:.6e} 0 {period / steps:.6e}\n"

    # average the output in two windows, then the currents and extremes in the last
    span = f"from={late:.6e} to={stop:.6e}"
    deck += f"meas tran out_early avg v(out) from={early:.6e} to={late:.6e}\n"
    deck += f"meas tran out_late avg v(out) {span}\n"
    deck += f"meas tran out_max max v(out) {span}\nmeas tran out_min min v(out) {span}\n"
    deck += f"meas tran i7_mean avg i(v.xdut.vprobe7) {span}\nmeas tran i8_mean avg i(v.xdut.vprobe8) {span}\n"
    deck += f"meas tran r_max max v(xdut.r) {span}\n"
    for name in ("out_early", "out_late", "out_max", "out_min", "i7_mean", "i8_mean", "r_max"):
        deck += f"echo \"{name} = $&{name}\"\n"
    deck += ".endc\n.end\n"
    return deck


def settled_tone(figures, v0):
    """Tone shift, ripple and means of a tone run; refuse a run whose output mean still moves."""
    for key in ("out_early", "out_late", "out_max", "out_min", "i7_mean", "i8_mean", "r_max"):
        if key not in figures or not math.isfinite(figures[key]):
            raise spice.SpiceError(f"tone figure {key} is missing or not finite")
    shift = figures["out_late"] - v0
    if not shift > 0:
        raise spice.SpiceError(f"the output does not rise under the tone ({shift * 1e3:.3f} mV)")
    moved = abs(figures["out_late"] - figures["out_early"]) / shift
    if not moved <= SETTLED:
        raise spice.SpiceError(f"the output mean moved {moved:.2%} of the shift in the last window")
    return {"shift_v": shift, "ripple_pct": 100 * (figures["out_max"] - figures["out_min"]) / shift,
            "i7_mean_a": figures["i7_mean"], "i8_mean_a": figures["i8_mean"], "r_max_v": figures["r_max"],
            "moved": moved, "v0": v0, "vtone_v": figures["out_late"]}


def quasi_static(values, figures, wave):
    """Mean of I7 over the period if the rectifier node followed node 2 at once, as in equation (4)."""
    cur = rectifier.currents(values)
    v2 = np.asarray(wave, dtype=float)
    i7 = np.maximum(0.0, cur["I6"] - cur["I5"] * np.exp(v2 / (figures["n1"] * figures["V_t"])))
    return float(np.mean(i7))


def gain(values):
    """Current gain from T7 to the output node: T8 over T7, then the turn-round mirror."""
    return values["t8_units"] * values["mr1_units"]


def split_gain(total):
    """T8 and MR1 unit counts for a gain, both small, so neither node carries much capacitance."""
    t8 = max(1, round(math.sqrt(total)))
    return t8, math.ceil(total / t8)


def slope_t9(values, corner, folder, temp=27):
    """Slope factor and gate voltage of T9 at I_K."""
    dev = device_map(values)
    current = rectifier.currents(values)["I_K"]
    return devices.gate_sweep(dev["T9"], current, corner, temp, folder, vd=0.3)


def rectifier_node(values, figures, corner, folder, temp=27):
    """T7's gate voltage and slope factor at I_K, and the devices' capacitance on the rectifier node there.

    The node is held at T7's gate voltage, with node 2 at its rest level and the cascode at its bias."""
    dev = device_map(values)
    current = rectifier.currents(values)["I_K"]
    t7 = devices.gate_sweep(dev["T7"], current, corner, temp, Path(folder) / "t7", vd=0.3)
    lines = devices.placed(dev["T5"], d="r", g="bp", s="0", b="0")
    lines += devices.placed(dev["T6C"], d="r", g="vpc", s="p6", b="vdd")
    lines += devices.placed(dev["T7"], d="r", g="r", s="0", b="0")
    lines += devices.placed(dev["T8"], d="t", g="r", s="0", b="0")
    node = devices.drain_conductance(lines, "r", t7["vgs"], corner, temp, Path(folder) / "cr",
                                     {"vdd": 1.2, "bp": figures["V2"], "vpc": 1.2 - figures["vpc"], "p6": 1.1,
                                      "t": 1.1})
    return {"vgs7": t7["vgs"], "n7": t7["n"], "cr_devices": node["c"]}


def t9_for(values, rest_low, n9_vt, unit_area):
    """Least T9 array of square-ish series by parallel units that keeps its sigma and the lowest output.

    The rest output moves by n Vt ln of the W/L ratio, taken from one measured shape.
    """
    avt = mismatch_coefficients()["sg13_hv_nmos"]
    now = values["t9_units"] / values["t9"]["series"]
    best = None
    for series in range(1, 9):
        for units in range(1, 9):
            if avt / math.sqrt(unit_area * series * units) > T9_SIGMA_MV:
                continue
            low = rest_low + n9_vt * math.log(now / (units / series))
            if low < OUT_LOWEST_V:
                continue
            key = (series * units, abs(series - units))
            if best is None or key < best[0]:
                best = (key, series, units, low)
    if best is None:
        raise ValueError("no T9 array keeps both its sigma and the lowest rest output")
    _, series, units, low = best
    return dict(values, t9=dict(values["t9"], series=series), t9_units=units), low


def design(values, by_corner, studies, folder):
    """Choose T6, T9, the gain to the output and Co; return the values and the record of the choice."""
    folder = Path(folder)
    avt = mismatch_coefficients()
    record = {}

    # set the dead zone
    values = choose_dead_zone(values, by_corner, avt)
    record["dead_zone"] = {c: dead_zone(values, f, avt) for c, f in by_corner.items()}
    print("rectifier: T6 " + str(values["t6_units"]) + " units, dead zone " + ", ".join(
        f"{c} {z['d']:.3f} ({z['sigmas']:.1f} sigma)" for c, z in record["dead_zone"].items()))

    # shape T9 for its sigma and the lowest rest output
    low = min(point["out"] for point in spice.parallel(lambda c: rest(values, c, 70, 1.2, folder / "t9" / c), ("ff", "tt")))
    slope = slope_t9(values, "ff", folder / "t9" / "slope", temp=70)
    unit_area = values["t9"]["w"] * values["t9"]["l"]
    values, predicted_low = t9_for(values, low, slope["n"] * devices.thermal_voltage(70), unit_area)
    print(f"lowpass: T9 {values['t9_units']} x {values['t9']['series']} units, rest output at ff and 70 C "
          f"about {predicted_low:.3f} V")

    # size Co for the cutoff at rest
    t9 = dict(zip(by_corner, spice.parallel(lambda c: slope_t9(values, c, folder / "n9" / c), by_corner)))
    n9 = {c: sweep["n"] for c, sweep in t9.items()}
    i_k = rectifier.currents(values)["I_K"]
    co = i_k / (2 * math.pi * n9["tt"] * by_corner["tt"]["V_t"] * CUTOFF_HZ)
    values = dict(values, co_units=max(1, round(co / by_corner["tt"]["unit_cap"])))
    print(f"lowpass: Co {values['co_units']} units ({co * 1e12:.2f} pF) for {CUTOFF_HZ:g} Hz at rest")

    # raise the gain until zero_shift meets its design value at every corner
    sigma = {c: output_sigma(values, f, n9[c], avt) for c, f in by_corner.items()}
    total = gain(values)
    for attempt in range(6):
        runs = tones(values, by_corner, studies, folder / f"gain{attempt}")
        worst = max(zero_shift(sigma[c], runs[c]["shift_v"]) for c in runs)
        print(f"rectifier: gain {total} (T8 {values['t8_units']}, MR1 {values['mr1_units']}), zero_shift "
              f"3 sigma up to {worst:.2f} %")
        if worst <= ZERO_SHIFT_DESIGN_PCT:
            break
        t8, mr1 = split_gain(gain_needed(runs, sigma, i_k, total))
        values = dict(values, t8_units=t8, mr1_units=mr1)
        total = gain(values)
    else:
        raise ValueError(f"no gain up to {total} brings zero_shift to {ZERO_SHIFT_DESIGN_PCT:g} %")

    record.update(n9=n9, t9_vgs={c: sweep["vgs"] for c, sweep in t9.items()}, output_sigma_v=sigma, gain=total,
                  co_f=co, tones=runs)
    return values, record


def zero_shift(sigma, shift):
    """zero_shift at 3 sigma, percent, of a rest output sigma and a tone shift."""
    return 300 * sigma / shift


def gain_needed(runs, sigma, i_k, total, most=64):
    """Least gain above total whose shift, growing as ln(1 + gain I7/I_K), meets the design value at every corner."""
    for need in range(total + 1, most + 1):
        scaled = {c: run["shift_v"] * math.log1p(need * run["i7_mean_a"] / i_k)
                  / math.log1p(total * run["i7_mean_a"] / i_k) for c, run in runs.items()}
        if all(zero_shift(sigma[c], scaled[c]) <= ZERO_SHIFT_DESIGN_PCT for c in runs):
            return need
    raise ValueError(f"no gain up to {most} brings zero_shift to {ZERO_SHIFT_DESIGN_PCT:g} %")


def tones(values, by_corner, studies, folder):
    """Tone run at each corner from its own node 2 period."""
    def one(corner):
        study = studies[corner]
        point = rest(values, corner, 27, 1.2, Path(folder) / corner / "rest")
        deck = tone_deck(values, corner, point["bp"], study["v2_step_s"], study["v2_v"], study["freq_hz"])
        run = settled_tone(spice.run(deck, Path(folder) / corner / "tone", "tone"), point["out"])
        run["i7_quasi_static_a"] = quasi_static(values, by_corner[corner], study["v2_v"])
        return run
    return dict(zip(by_corner, spice.parallel(one, by_corner)))


def cutoff(values, corner, v20, folder, temp=27):
    """Lowpass cutoff at rest from an AC run: the -3 dB point of the output impedance."""
    deck = "* lowpass cutoff\n" + spice.header(corner, temp) + subcircuit("channel", rectifier.driven(values))
    deck += f"vdd vdd 0 1.2\nibias ibias 0 {values['ibias']:.6e}\nvbp bp 0 {v20:.7f}\n"
    deck += "iac 0 out dc 0 ac 1\nxdut vdd 0 ibias bp out channel\n"
    deck += ".control\nac dec 100 0.1 10k\nlet z = abs(v(out))\n"
    deck += "meas ac z0 find z at=0.1\nlet edge = z0/sqrt(2)\nmeas ac fc when z=edge fall=1\n"
    deck += "echo \"fc = $&fc\"\necho \"z0 = $&z0\"\n.endc\n.end\n"
    return spice.run(deck, folder, "cutoff")
