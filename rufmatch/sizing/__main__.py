"""Sizing entry point"""
import json
import sys
import time
from pathlib import Path

from rufmatch import spice
from rufmatch.sizing import area, bank, design, dynamics, headroom, mel, pair, rectifier, rectify
from rufmatch.sizing.bandpass import FIRST_GUESS, block, currents

# Conditions at which a short device refuses the design: every corner cold, nominal and hot, and the low supply cold
BINDING = [(c, t, 1.2) for c in ("tt", "ss", "ff") for t in (0, 27, 70)] + [("ss", 0, 1.08)]

# Conditions recorded for the study of the operating range
SURVEY = [(c, t, v) for c in ("tt", "ss", "ff") for t in (0, 27, 70) for v in (1.08, 1.32)
          if (c, t, v) != ("ss", 0, 1.08)]


def rows_of(prediction):
    """The specification's rows that each prediction serves."""
    return {"centre_frequency": prediction["f0_hz"], "q": prediction["q"],
            "quiescent_current": prediction["iq_na"], "gain_sigma": prediction["gain_sigma_db"],
            "zero_shift": prediction["zero_shift_pct"], "area": prediction["area_um2"],
            "lowpass_ripple": prediction["ripple_pct"]}


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/sizing/channel.json")
    runs = out.parent / "runs"
    start = time.time()

    # place the channel among the Mel centres
    centres = mel.centres()
    target = mel.nearest(centres)
    q_design = mel.design_q(centres, centres.index(target))
    print(f"sizing: channel at {target:.2f} Hz, Q design value {q_design:.3f}")

    # choose currents, capacitors and mirror sizes of the bandpass
    values, by_corner, history = design.design({**FIRST_GUESS, **rectifier.FIRST_GUESS}, q_design, runs)

    # survey T1 and T2 at twice their currents, for the specific currents of the Verilog-A model
    for corner, extra in zip(by_corner, spice.parallel(lambda c: design.doubled(values, c, runs / "doubled" / c),
                                                       by_corner)):
        by_corner[corner].update(extra)

    # study the loop under the full-scale centre tone
    studies = {}
    for corner, figures in by_corner.items():
        loop = design.loop_values(values, figures)
        studies[corner] = dynamics.study(loop, design.TARGET_HZ, currents(values)["I_E0"])
        print(f"dynamics {corner}: node 2 swing {studies[corner]['swing_up_v'] * 1e3:+.2f} / "
              f"{studies[corner]['swing_down_v'] * 1e3:+.2f} mV, linear {studies[corner]['linear_v'] * 1e3:.2f} mV, "
              f"eigenvalues {studies[corner]['eigenvalues'][0][0]:.1f} +- j{abs(studies[corner]['eigenvalues'][0][1]):.1f} /s")

    # choose the rectifier and the lowpass
    values, record = rectify.design(values, by_corner, studies, runs / "rectifier")

    # survey the rectifier node for the Verilog-A model
    record["node"] = dict(zip(by_corner, spice.parallel(
        lambda c: rectify.rectifier_node(values, by_corner[c], c, runs / "rectifier" / "node" / c), by_corner)))
    channel = rectifier.channel(values)

    # refuse a design without headroom
    report = headroom.check(channel, "channel", BINDING, runs / "headroom", skip=rectifier.AT_REST)
    survey = headroom.check(channel, "channel", SURVEY, runs / "survey", refuse=False, skip=rectifier.AT_REST)

    # survey the rest point: I7 against I_K, the output level and the supply current
    i_k = rectifier.currents(values)["I_K"]
    points = spice.parallel(lambda c: rectify.rest(values, *c, runs / "rest" / f"{c[0]}_{c[1]}C"), rectify.REST)
    rest = []
    for (corner, temp, vdd), point in zip(rectify.REST, points):
        rest.append({"corner": corner, "temp": temp, "vdd": vdd, **point, "i7_share": point["i7"] / i_k})
        print(f"rest {corner} {temp} C: output {point['out']:.3f} V, I7 {point['i7'] * 1e12:.3f} pA "
              f"({100 * point['i7'] / i_k:.3f} % of I_K), Iq {point['iq'] * 1e9:.2f} nA")

    # measure the lowpass cutoff at rest
    tt_rest = next(r for r in rest if r["corner"] == "tt" and r["temp"] == 27)
    cut = rectify.cutoff(values, "tt", tt_rest["bp"], runs / "cutoff")
    print(f"lowpass: cutoff at rest {cut['fc']:.1f} Hz")

    # record predictions for every corner
    size = area.estimate(channel, values["cap_unit"])
    predictions = {}
    for corner, figures in by_corner.items():
        fig = design.predict(values, figures)
        sigma, slopes = design.gain_sigma(values, figures)
        tone = record["tones"][corner]
        point = next(r for r in rest if r["corner"] == corner and r["temp"] == 27)
        spread = 100 * record["output_sigma_v"][corner] / tone["shift_v"]
        prediction = {**fig, "gain_sigma_db": sigma, **slopes,
                      "tone_shift_v": tone["shift_v"], "zero_shift_sigma_pct": spread,
                      "zero_shift_pct": 3 * spread, "ripple_pct": tone["ripple_pct"],
                      "i7_mean_a": tone["i7_mean_a"], "i7_quasi_static_a": tone["i7_quasi_static_a"],
                      "iq_na": point["iq"] * 1e9, "out_rest_v": point["out"], "area_um2": size["area_um2"]}
        prediction["rows"] = rows_of(prediction)
        predictions[corner] = prediction
        print(f"predicted {corner}: f0 {fig['f0_hz']:.1f} Hz, Q {fig['q']:.3f}, gain sigma {sigma:.3f} dB, "
              f"tone shift {tone['shift_v'] * 1e3:.1f} mV, zero_shift 3 sigma {3 * spread:.2f} %, "
              f"ripple {tone['ripple_pct']:.0f} %, Iq {point['iq'] * 1e9:.2f} nA, area {size['area_um2']:.0f} um2")

    # predict the bandpass cell as signed off alone, without T5 on node 2
    cells = {"bandpass": {}}
    for corner, figures in by_corner.items():
        alone = design.bandpass_alone(figures)
        sigma, slopes = design.gain_sigma(values, alone)
        cells["bandpass"][corner] = {**design.predict(values, alone), "gain_sigma_db": sigma, **slopes}
        print(f"predicted bandpass cell {corner}: f0 {cells['bandpass'][corner]['f0_hz']:.1f} Hz, "
              f"gain sigma {sigma:.3f} dB")

    # lay out the bank on paper from this channel
    reference = {
        "f_ref_hz": target, "ibias_a": values["ibias"],
        "currents_a": {k: v for k, v in rectifier.currents(values).items() if k in ("I_D0", "I_E0", "I5", "I6", "I_K")},
        "iq_a": tt_rest["iq"], "c1_units": values["c1_units"], "c2_units": values["c2_units"],
        "co_units": values["co_units"], "cap_unit_um": values["cap_unit"], "unit_cap_f": by_corner["tt"]["unit_cap"],
        "fc_hz": cut["fc"], "device_area_um2": size["device_area_um2"], "place_um2": size["place_um2"],
        "dummy_ring": size["ring"],
    }
    bank_rows = bank.table(centres, q_design, reference)
    bank_limits = bank.limits(bank_rows)

    result = {
        "generator": "python -m rufmatch.sizing",
        "centres_hz": centres, "target_hz": target, "q_design": q_design,
        "values": values, "currents": rectifier.currents(values), "history": history,
        "figures": by_corner, "dynamics": studies, "rectifier": record, "predictions": predictions, "cells": cells,
        "headroom": report, "survey": survey, "rest": rest, "cutoff_hz": cut["fc"], "area": size,
        "bank": bank_rows, "bank_limits": bank_limits,
        "bandpass": block(values), "channel": channel, "input_pair": pair.input_pair(),
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"sizing: {out} in {time.time() - start:.0f} s")


if __name__ == "__main__":
    main()
