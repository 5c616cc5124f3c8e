"""Consonant bench against the sign-off run"""
import math
from pathlib import Path

import pytest

from rufmatch.spice import FIGURE

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "channel" / "spec"
CORNERS = ("tt", "ss", "ff")

# Agreement of the reference's figures with those of the ac bench: both come from the same deck on the same
# netlist, so only the printing rounds them
SAME = 1e-4

# The stretch row's limit, %
LIMIT_PCT = 20.0


def printed(path):
    """Every 'name = value' line of a bench's log; a missing log fails."""
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run signoff first")
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, path.read_text().splitlines()) if m}


@pytest.mark.parametrize("corner", CORNERS)
def test_the_reference_takes_the_ac_benchs_figures(corner):
    ac = printed(SPEC / "ac" / corner / "command.log")
    bench = printed(SPEC / "consonant" / corner / "command.log")
    print(f"{corner}: ac bench f0 {ac['f0_hz']:.2f} Hz, Q {ac['q']:.4f}, peak {ac['peak_ohm'] / 1e6:.3f} MOhm; "
          f"reference f0 {bench['ref_f0_hz']:.2f} Hz, Q {bench['ref_q']:.4f}, "
          f"peak {bench['ref_peak_ohm'] / 1e6:.3f} MOhm")
    for ours, theirs in (("ref_f0_hz", "f0_hz"), ("ref_q", "q"), ("ref_peak_ohm", "peak_ohm")):
        assert math.isclose(bench[ours], ac[theirs], rel_tol=SAME), (ours, bench[ours], ac[theirs])


def test_deviation_at_every_corner(listed_miss):
    found = {}
    for corner in CORNERS:
        bench = printed(SPEC / "consonant" / corner / "command.log")
        found[corner] = bench["deviation_pct"]
        print(f"  {corner}: channel {bench['channel_mean_v'] * 1e3:.3f} mV, reference "
              f"{bench['reference_mean_v'] * 1e3:.3f} mV, deviation {bench['deviation_pct']:.2f} %")
        assert bench["channel_mean_v"] < bench["reference_mean_v"]
    missed = {c: v for c, v in found.items() if v > LIMIT_PCT}
    if missed:
        listed_miss("consonant_agreement (stretch) unmet, deviation_pct " +
                    ", ".join(f"{v:.1f} % at {c}" for c, v in missed.items()) +
                    f" against {LIMIT_PCT:g} %; the loop compresses the node 2 swing (doc/consonants.rst)")
