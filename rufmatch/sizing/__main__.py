"""Sizing entry point"""
import json
import sys
import time
from pathlib import Path

from rufmatch.sizing import design, headroom, mel
from rufmatch.sizing.bandpass import FIRST_GUESS, block, currents

# Conditions at which a short device refuses the design
BINDING = [("tt", 27, 1.2), ("ss", 27, 1.2), ("ff", 27, 1.2), ("ss", 0, 1.08)]

# Conditions recorded for the study of the operating range
SURVEY = [(c, t, v) for c in ("tt", "ss", "ff") for t in (0, 70) for v in (1.08, 1.32)]


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/sizing/channel.json")
    runs = out.parent / "runs"
    start = time.time()

    # place the channel among the Mel centres
    centres = mel.centres()
    target = mel.nearest(centres)
    q_design = mel.design_q(centres, centres.index(target))
    print(f"sizing: channel at {target:.2f} Hz, Q design value {q_design:.3f}")

    # choose currents, capacitors and mirror sizes
    values, by_corner, history = design.design(dict(FIRST_GUESS), q_design, runs)
    bandpass = block(values)

    # refuse a design without headroom
    report = headroom.check(bandpass, "bandpass", BINDING, runs / "headroom")
    survey = headroom.check(bandpass, "bandpass", SURVEY, runs / "survey", refuse=False)

    # record predictions for every corner
    predictions = {}
    for corner, figures in by_corner.items():
        fig = design.predict(values, figures)
        sigma, slopes = design.gain_sigma(values, figures)
        predictions[corner] = {**fig, "gain_sigma_db": sigma, **slopes}
        print(f"predicted {corner}: f0 {fig['f0_hz']:.1f} Hz, Q {fig['q']:.3f}, "
              f"peak {fig['peak_ohm'] / 1e6:.1f} Mohm, gain sigma {sigma:.2f} dB")

    result = {
        "generator": "python -m rufmatch.sizing",
        "centres_hz": centres, "target_hz": target, "q_design": q_design,
        "values": values, "currents": currents(values), "history": history,
        "figures": by_corner, "predictions": predictions,
        "headroom": report, "survey": survey,
        "bandpass": bandpass,
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"sizing: {out} in {time.time() - start:.0f} s")


if __name__ == "__main__":
    main()
