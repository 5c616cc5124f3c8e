"""Mel centres"""
import pytest

from rufmatch.sizing import mel


def test_sixteen_centres_with_both_ends():
    centres = mel.centres()
    assert len(centres) == 16
    assert centres[0] == pytest.approx(200.0)
    assert centres[-1] == pytest.approx(4000.0)
    assert mel.nearest(centres) == pytest.approx(1043.35, abs=0.005)


def test_q_design_value():
    centres = mel.centres()
    assert mel.design_q(centres, 6) == pytest.approx(5.428, abs=0.0005)


@pytest.mark.parametrize("low, high, count", [(4000.0, 200.0, 16), (200.0, 4000.0, 1), (0.0, 4000.0, 16), (200.0, 4000.0, "16")])
def test_garbled_range_fails(low, high, count):
    with pytest.raises(ValueError):
        mel.centres(low, high, count)
