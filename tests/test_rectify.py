"""Rectifier and lowpass design"""
import copy
import math

import numpy as np
import pytest

from rufmatch.netlist import subcircuit
from rufmatch import spice
from rufmatch.sizing import devices, rectifier, rectify
from rufmatch.sizing.design import mismatch_coefficients

TONE = {"out_early": 0.4400, "out_late": 0.4402, "out_max": 0.46, "out_min": 0.42,
        "i7_mean": 1e-10, "i8_mean": 2e-10, "r_max": 0.4}


def test_dead_zone_sigma_against_hand_calculation(design):
    values, figures = design["values"], design["figures"]["tt"]
    avt = mismatch_coefficients()
    dev = rectify.device_map(values)

    # add the two device differences in quadrature
    def sigma(name):
        d = dev[name]
        return avt[d["model"]] / math.sqrt(d["w"] * d["l"] * d["units"] * d["series"])
    vt = figures["V_t"] * 1e3
    hand = math.sqrt((sigma("MP1") ** 2 + sigma("T6") ** 2) / (figures["slope_p"] * vt) ** 2
                     + (sigma("T1") ** 2 + sigma("T5") ** 2) / (figures["n1"] * vt) ** 2)
    zone = rectify.dead_zone(values, figures)
    print(f"  dead zone {zone['d']:.4f}, sigma {zone['sigma']:.5f} (hand {hand:.5f}), {zone['sigmas']:.2f} sigma")
    assert zone["sigma"] == pytest.approx(hand, rel=1e-9)
    assert zone["sigmas"] >= rectify.DEAD_SIGMAS


def test_dead_zone_choice_just_past_the_limit(design):
    values, figures = design["values"], design["figures"]
    chosen = rectify.choose_dead_zone(values, figures)
    print(f"  T6 {chosen['t6_units']} units")
    assert chosen["t6_units"] == values["t6_units"]

    # one more T6 unit narrows the dead zone under the limit at some corner
    wider = dict(values, t6_units=values["t6_units"] + 1)
    assert min(rectify.dead_zone(wider, f)["sigmas"] for f in figures.values()) < rectify.DEAD_SIGMAS


def test_dead_zone_choice_takes_the_worst_corner_in_both_orders(design):
    values, figures = design["values"], design["figures"]

    # make one corner's slope factor small, so its sigma is the largest
    steep = dict(figures["ss"], n1=figures["ss"]["n1"] * 0.6)
    forward = rectify.choose_dead_zone(values, {"tt": figures["tt"], "ss": steep})
    backward = rectify.choose_dead_zone(values, {"ss": steep, "tt": figures["tt"]})
    alone = rectify.choose_dead_zone(values, {"ss": steep})
    print(f"  T6 {forward['t6_units']} and {backward['t6_units']} units, the steep corner alone {alone['t6_units']}")
    assert forward["t6_units"] == backward["t6_units"] == alone["t6_units"] < values["t6_units"]


def test_output_sigma_against_hand_calculation(design):
    values, figures = design["values"], design["figures"]["tt"]
    avt = mismatch_coefficients()["sg13_hv_nmos"], mismatch_coefficients()["sg13_hv_pmos"]
    n9 = design["rectifier"]["n9"]["tt"]
    t9, mpk, mp0 = (values["t9"]["w"] * values["t9"]["l"] * values["t9"]["series"] * values["t9_units"],
                    values["pmos_unit"]["w"] * values["pmos_unit"]["l"] * values["pmos_unit"]["series"] * values["mpk_units"],
                    values["pmos_unit"]["w"] * values["pmos_unit"]["l"] * values["pmos_unit"]["series"] * values["mp0_units"])
    hand = math.hypot(avt[0] / math.sqrt(t9), n9 / figures["slope_p"] * avt[1] * math.sqrt(1 / mpk + 1 / mp0)) * 1e-3
    found = rectify.output_sigma(values, figures, n9)
    print(f"  rest output sigma {found * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
    assert found == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("name", ["T9", "MPK"])
def test_output_sensitivities_against_a_threshold_shift(design, run_folder, name):
    values, figures = design["values"], design["figures"]["tt"]
    n9 = design["rectifier"]["n9"]["tt"]
    expected = {"T9": 1.0, "MPK": n9 / figures["slope_p"]}[name]

    # move the gate of the device against its own net, the way a threshold offset does
    block = copy.deepcopy(rectifier.channel(values))
    device = next(d for d in block["devices"] if d["name"] == name)
    net = device["g"]
    device["g"] = "shifted"
    delta = 1e-3 if name == "T9" else -1e-3

    # solve the rest point with and without the shift
    outputs = []
    for volts in (0.0, delta):
        deck = "* rest output shift\n" + spice.header("tt", 27)
        deck += subcircuit("channel", block).replace(".ends channel", f"vshift shifted {net} {volts}\n.ends channel")
        deck += f"vdd vdd 0 1.2\nibias ibias 0 {values['ibias']:.6e}\nxdut vdd 0 ibias bp out channel\n"
        deck += ".control\nop\nlet out_uv = v(out)*1e6\necho \"out_uv = $&out_uv\"\n.endc\n.end\n"
        print(f"running the channel at rest with {volts * 1e3:.0f} mV on the gate of {name}")
        outputs.append(spice.run(deck, run_folder / f"{name}_{volts}", "rest")["out_uv"])
    moved = abs(outputs[1] - outputs[0]) * 1e-6 / abs(delta)
    print(f"  the output moved {moved:.4f} V per V of {name}'s threshold, hand {expected:.4f}")
    assert moved == pytest.approx(expected, rel=0.1)


def test_settled_tone_refuses_a_garbled_or_falling_run():
    print("reading tone runs with a missing figure, a NaN, a falling output and a drifting mean")
    assert rectify.settled_tone(TONE, 0.40)["shift_v"] == pytest.approx(0.0402)
    with pytest.raises(spice.SpiceError):
        rectify.settled_tone({k: v for k, v in TONE.items() if k != "i7_mean"}, 0.40)
    with pytest.raises(spice.SpiceError):
        rectify.settled_tone(dict(TONE, out_max=float("nan")), 0.40)
    with pytest.raises(spice.SpiceError):
        rectify.settled_tone(TONE, 0.4402)
    with pytest.raises(spice.SpiceError):
        rectify.settled_tone(TONE, 0.45)


def test_settled_tone_just_past_the_settling_limit():
    shift = 0.04
    limit = rectify.SETTLED * shift
    inside = dict(TONE, out_late=0.44, out_early=0.44 - 0.99 * limit)
    outside = dict(TONE, out_late=0.44, out_early=0.44 + 1.01 * limit)
    print(f"  mean moved by 0.99 and 1.01 of the limit ({limit * 1e6:.0f} uV)")
    assert rectify.settled_tone(inside, 0.40)["moved"] < rectify.SETTLED
    with pytest.raises(spice.SpiceError):
        rectify.settled_tone(outside, 0.40)


def test_wave_source_repeats_the_period():
    freq, points = 1000.0, 200
    t = np.arange(points) / points / freq
    wave = 0.01 * np.sin(2 * np.pi * freq * t) - 0.004 * np.cos(4 * np.pi * freq * t) + 0.001
    line = rectify.wave_source(0.5, 1 / (points * freq), wave, freq, harmonics=6)
    print(f"  {line[:90]}...")

    # evaluate the source's expression at the sample times
    expression = line.split("=", 1)[1].replace("time", "t")
    rebuilt = eval(expression, {"cos": np.cos, "sin": np.sin, "t": t})
    assert np.max(np.abs(rebuilt - 0.5 - wave)) < 1e-8


def test_wave_source_refuses_a_garbled_period():
    freq, points = 1000.0, 200
    wave = np.zeros(points)
    print("writing sources from a short period, a NaN and a step that misses one period")
    with pytest.raises(ValueError):
        rectify.wave_source(0.5, 1 / (10 * freq), wave[:10], freq)
    with pytest.raises(ValueError):
        rectify.wave_source(0.5, 1 / (points * freq), np.where(np.arange(points) == 3, np.nan, wave), freq)
    with pytest.raises(ValueError):
        rectify.wave_source(0.5, 1 / (points * freq) * 1.01, wave, freq)


def test_slow_tone_follows_the_quasi_static_mean(design, run_folder):
    values, figures = design["values"], design["figures"]["tt"]
    freq, points = 10.0, 400
    swing = design["dynamics"]["tt"]["swing_down_v"]
    wave = swing * np.sin(2 * np.pi * np.arange(points) / points)
    rest = rectify.rest(values, "tt", 27, 1.2, run_folder / "rest")

    # drive node 2 at 10 Hz with the full-scale downward swing
    print(f"running the rectifier and lowpass at 10 Hz, node 2 swing {abs(swing) * 1e3:.2f} mV")
    deck = rectify.tone_deck(values, "tt", rest["bp"], 1 / (points * freq), wave, freq, periods=4, steps=2000, window=1)
    run = rectify.settled_tone(spice.run(deck, run_folder / "slow", "tone"), rest["out"])
    still = rectify.quasi_static(values, figures, wave)
    print(f"  mean I7 {run['i7_mean_a'] * 1e12:.2f} pA from the transient, {still * 1e12:.2f} pA quasi-static")
    assert run["i7_mean_a"] == pytest.approx(still, rel=0.25)


def test_tone_shift_against_the_output_law(design):
    values = design["values"]
    i_k = rectifier.currents(values)["I_K"]
    for corner, tone in design["rectifier"]["tones"].items():
        n9 = design["rectifier"]["n9"][corner]
        vt = design["figures"][corner]["V_t"]

        # take the output current from T8's mean through the turn-round mirror
        out = values["mr1_units"] * tone["i8_mean_a"]
        hand = n9 * vt * math.log1p(out / i_k)
        print(f"  {corner}: tone shift {tone['shift_v'] * 1e3:.2f} mV, n Vt ln(1 + {out / i_k:.2f}) {hand * 1e3:.2f} mV")
        assert tone["shift_v"] == pytest.approx(hand, rel=0.1)


def test_ripple_against_a_linear_output_node(design):
    values = design["values"]
    cur = rectifier.currents(values)
    for corner, tone in design["rectifier"]["tones"].items():
        figures = design["figures"][corner]
        study = design["dynamics"][corner]
        co = values["co_units"] * figures["unit_cap"]
        n_vt = design["rectifier"]["n9"][corner] * figures["V_t"]

        # take the output current from equation (4) through T8 and the turn-round mirror
        v2 = np.asarray(study["v2_v"])
        i7 = np.maximum(0.0, cur["I6"] - cur["I5"] * np.exp(v2 / (figures["n1"] * figures["V_t"])))
        out = rectify.gain(values) * i7

        # filter its harmonics by Co beside T9 at its mean current
        g = (cur["I_K"] + out.mean()) / n_vt
        harmonics = np.fft.rfft(out) / len(out)
        k = np.arange(len(harmonics))
        z = 1 / (g + 2j * np.pi * k * study["freq_hz"] * co)
        z[0] = 0
        wave = np.fft.irfft(harmonics * z * len(out), n=len(out))
        hand = wave.max() - wave.min()
        ripple = tone["ripple_pct"] * tone["shift_v"] / 100
        print(f"  {corner}: ripple {ripple * 1e3:.2f} mV from the transient, {hand * 1e3:.2f} mV from a linear output node")
        assert ripple == pytest.approx(hand, rel=0.25)


def test_cutoff_against_the_design_formula(design):
    values, figures = design["values"], design["figures"]["tt"]
    i_k = rectifier.currents(values)["I_K"]
    co = values["co_units"] * figures["unit_cap"]
    hand = i_k / (2 * math.pi * design["rectifier"]["n9"]["tt"] * figures["V_t"] * co)
    print(f"  cutoff at rest {design['cutoff_hz']:.2f} Hz from ngspice, {hand:.2f} Hz from I_K/(2 pi n Vt Co)")
    assert design["cutoff_hz"] == pytest.approx(hand, rel=0.1)


def test_i7_at_rest_under_one_percent_of_ik_at_ff_hot(design, run_folder):
    values = design["values"]
    i_k = rectifier.currents(values)["I_K"]
    print("running the channel schematic at rest at ff, 70 C")
    point = rectify.rest(values, "ff", 70, 1.2, run_folder)
    print(f"  I7 {point['i7'] * 1e12:.3f} pA against I_K {i_k * 1e12:.0f} pA, rectifier node {point['r'] * 1e3:.1f} mV")
    assert 0 <= point["i7"] < 0.01 * i_k


def test_quiescent_current_against_the_mirror_sum(design):
    cur = design["currents"]
    values = design["values"]

    # add every branch from the supply: bias, I_D0, the I_E0 diode, the cascode chain (twice), T2, T6 and I_K
    hand = values["ibias"] + cur["I_D0"] + cur["MN0"] + 2 * cur["MNC"] + cur["I_E0"] + cur["I6"] + cur["I_K"]
    for corner, prediction in design["predictions"].items():
        print(f"  {corner}: Iq {prediction['iq_na']:.3f} nA, mirror sum {hand * 1e9:.3f} nA")
        assert prediction["iq_na"] * 1e-9 == pytest.approx(hand, rel=0.05)


def test_t9_choice_keeps_sigma_and_output_just_past_each_limit(design):
    values = design["values"]
    unit = values["t9"]["w"] * values["t9"]["l"]
    n_vt = 0.04

    # start from the chosen shape: the output it gives sits exactly at the lowest level
    chosen, low = rectify.t9_for(values, rectify.OUT_LOWEST_V + 0.001, n_vt, unit)
    area = chosen["t9"]["series"] * chosen["t9_units"] * unit
    sigma = mismatch_coefficients()["sg13_hv_nmos"] / math.sqrt(area)
    print(f"  T9 {chosen['t9_units']} x {chosen['t9']['series']}, sigma {sigma:.3f} mV, lowest output {low:.3f} V")
    assert sigma <= rectify.T9_SIGMA_MV and low >= rectify.OUT_LOWEST_V
    with pytest.raises(ValueError):
        rectify.t9_for(values, rectify.OUT_LOWEST_V - 0.3, n_vt, unit)


def test_split_gain_keeps_the_product():
    for total in (1, 2, 3, 4, 7, 9, 12):
        t8, mr1 = rectify.split_gain(total)
        print(f"  gain {total}: T8 {t8}, MR1 {mr1}")
        assert t8 * mr1 >= total and t8 * mr1 < total + t8


def test_design_file_records_the_rectifier(design):
    values = design["values"]
    assert values["t5_units"] == values["t1_units"]
    for corner, prediction in design["predictions"].items():
        rows = prediction["rows"]
        print(f"  {corner}: " + ", ".join(f"{k} {v:.4g}" for k, v in rows.items()))
        assert set(rows) == {"centre_frequency", "q", "quiescent_current", "gain_sigma", "zero_shift", "area",
                             "lowpass_ripple"}
        assert rows["zero_shift"] <= rectify.ZERO_SHIFT_DESIGN_PCT
        assert design["rectifier"]["tones"][corner]["shift_v"] > 0


def test_gain_needed_follows_the_worst_corner_in_both_orders():
    i_k = 1e-10
    runs = {"tt": {"shift_v": 0.030, "i7_mean_a": 9e-11}, "ss": {"shift_v": 0.020, "i7_mean_a": 6e-11}}
    sigma = {"tt": 0.7e-3, "ss": 0.7e-3}
    forward = rectify.gain_needed(runs, sigma, i_k, 1)
    backward = rectify.gain_needed(dict(reversed(list(runs.items()))), sigma, i_k, 1)
    alone = rectify.gain_needed({"ss": runs["ss"]}, sigma, i_k, 1)
    print(f"  gain {forward} and {backward}, the weaker corner alone {alone}")
    assert forward == backward == alone

    # the gain found meets the design value and one less does not
    def worst(total):
        return max(rectify.zero_shift(sigma[c], r["shift_v"] * math.log1p(total * r["i7_mean_a"] / i_k)
                                      / math.log1p(r["i7_mean_a"] / i_k)) for c, r in runs.items())
    assert worst(forward) <= rectify.ZERO_SHIFT_DESIGN_PCT < worst(forward - 1)


def test_gain_needed_refuses_a_corner_that_cannot_meet_it():
    print("asking for a gain where the rest output spreads by 10 mV")
    runs = {"ss": {"shift_v": 0.020, "i7_mean_a": 6e-11}}
    with pytest.raises(ValueError):
        rectify.gain_needed(runs, {"ss": 10e-3}, 1e-10, 1)
