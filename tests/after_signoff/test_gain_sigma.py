"""Sampled gain sigma against the sign-off run"""
from pathlib import Path

import pytest

from rufmatch.sizing import sampling

ROOT = Path(__file__).resolve().parents[2]
VALUES = Path("build") / "signoff" / "channel" / "spec" / "values.csv"


def test_prediction_holds_the_signoff_sigma(design):
    # read the sign-off sigmas
    print(f"reading {VALUES}")
    try:
        measured = sampling.read_signoff(ROOT / VALUES)
    except sampling.SamplingError as error:
        pytest.fail(f"{VALUES}: {error}")

    # take the sizing's predictions for the cell that the run signs off, the bandpass without T5
    try:
        predicted = {c: design["cells"]["bandpass"][c]["gain_sigma_db"] for c in sampling.CORNERS}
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
    assert result["misses"] == {}
