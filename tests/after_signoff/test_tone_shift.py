"""Tone shift of the extracted channel against the sizing study"""
from pathlib import Path

import pytest

from rufmatch.views.compare import printed

ROOT = Path(__file__).resolve().parents[2]

# Largest ratio between the sign-off tone shift and the study's large-signal prediction, either way;
# it catches a factor of 2
BAND = 1.5


def test_printed_needs_one_finite_value(tmp_path):
    print("reading logs with no, two and one tone_shift_v")
    log = tmp_path / "command.log"
    for text in ("v0_nominal_v = 0.38\n", "tone_shift_v = 0.05\ntone_shift_v = 0.06\n", "tone_shift_v = nan\n"):
        log.write_text(text)
        with pytest.raises(ValueError, match="expected one finite tone_shift_v"):
            printed(log, "tone_shift_v")
    log.write_text("  nominal read from the cache\ntone_shift_v = 0.0508\n")
    assert printed(log, "tone_shift_v") == 0.0508


def test_tone_shift_at_tt_matches_the_large_signal_prediction(design):
    log = ROOT / "build" / "signoff" / "channel" / "spec" / "tone" / "tt" / "command.log"
    if not log.is_file():
        pytest.fail(f"{log.relative_to(ROOT)} is missing: run signoff first")
    print(f"reading the tone shift from {log.relative_to(ROOT)}")
    measured = printed(log, "tone_shift_v")
    predicted = design["predictions"]["tt"]["tone_shift_v"]
    ratio = measured / predicted
    print(f"  sign-off {measured * 1e3:.2f} mV, predicted {predicted * 1e3:.2f} mV, ratio {ratio:.3f}")
    assert measured > 0 and predicted > 0
    assert 1 / BAND <= ratio <= BAND
