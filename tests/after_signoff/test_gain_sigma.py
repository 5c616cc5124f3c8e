"""Sampled gain sigma against the sign-off run"""
from pathlib import Path

import pytest

from rufmatch.sizing import sampling

ROOT = Path(__file__).resolve().parents[2]
VALUES = Path("build") / "signoff" / "channel" / "spec" / "values.csv"

# Listed misses: corners where the prediction is known to fall outside the band, with the run that showed it.
# A corner that leaves or joins this list fails the test, so the list is kept true.
MISSES = {
    "tt": "the whole channel's first sign-off runs read 0.1017 dB of 40 samples against 0.0597 dB predicted "
          "(ratio 0.587); the samples' f0 spreads by 1.07 % at every corner, more than the study's mirror and "
          "MIM errors give, and the cause is not found yet",
}


def test_prediction_holds_the_signoff_sigma(design, listed_miss):
    # read the sign-off sigmas
    print(f"reading {VALUES}")
    try:
        measured = sampling.read_signoff(ROOT / VALUES)
    except sampling.SamplingError as error:
        pytest.fail(f"{VALUES}: {error}")

    # take the sizing's predictions for the whole channel, which the run signs off
    try:
        predicted = {c: design["predictions"][c]["gain_sigma_db"] for c in sampling.CORNERS}
    except (KeyError, TypeError) as error:
        pytest.fail(f"build/sizing/channel.json has no gain_sigma_db prediction: {error!r}")

    # compare at every corner
    try:
        result = sampling.compare(predicted, {c: row["sigma_db"] for c, row in measured.items()})
    except sampling.SamplingError as error:
        pytest.fail(str(error))
    for corner in sampling.CORNERS:
        print(f"  {corner}: predicted {predicted[corner]:.4f} dB, sign-off {measured[corner]['sigma_db']:.4f} dB "
              f"of {measured[corner]['samples']} samples, ratio {result['ratios'][corner]:.3f}")
    print(f"  worst corner {result['worst']}, band a factor {sampling.BAND} either way")
    for corner, reason in MISSES.items():
        listed_miss(f"gain sigma prediction at {corner}: {reason}")
    assert set(result["misses"]) == set(MISSES)
