"""The ac bench's sweep of a mismatch sample"""
import math
import re

import pytest

from conftest import ROOT
from rufmatch import spice
from rufmatch.sizing import simulate

BENCH = ROOT / "benches" / "ac.sp"

# The nominal's sweep and the target of the gain row, as the deck writes them
START_HZ, STOP_HZ, PER_DECADE, TARGET_HZ = 300.0, 4000.0, 200, 1043.35


def sweeps():
    """The nominal's ac line and the sample's, and the target of its meas line."""
    text = BENCH.read_text()
    nominal = re.findall(r"^\s*ac dec (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE)
    sample = re.findall(r"^\s*ac lin 3 (\S+) (\S+)\s*$", text, re.MULTILINE)
    target = re.findall(r"^\s*meas ac gain_at find gain at=(\S+)\s*$", text, re.MULTILINE)
    assert len(nominal) == 1 and len(sample) == 1 and len(target) == 1, "one sweep of each kind and one target"
    return nominal[0], [float(value) for value in sample[0]], float(target[0])


def test_the_sample_sweeps_the_two_nominal_points_around_the_target():
    nominal, (first, last), target = sweeps()
    print(f"reading the sweeps of {BENCH.name}: nominal {nominal}, sample lin 3 from {first} to {last} Hz")
    assert nominal == (str(PER_DECADE), f"{START_HZ:g}", "4k") and target == TARGET_HZ

    # ngspice spreads floor(200 log10(4000/300)) + 1 = 225 points evenly in log frequency over the whole range
    points = math.floor(PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1
    grid = [START_HZ * (STOP_HZ / START_HZ) ** (k / (points - 1)) for k in range(points)]
    k = max(index for index, f in enumerate(grid) if f <= TARGET_HZ)
    print(f"  {points} points; the target lies between point {k} ({grid[k]:.6f} Hz) and {k + 1} "
          f"({grid[k + 1]:.6f} Hz)")
    assert points == 225 and k == 107
    assert first == pytest.approx(grid[k], rel=1e-12)
    assert (last - first) / 2 == pytest.approx(grid[k + 1] - grid[k], rel=1e-9)


def test_a_sample_reads_the_gain_of_the_whole_sweep(design, tmp_path):
    print("running the ac bench on the channel schematic at tt, once as the nominal and once with sample set")
    deck = simulate.bench_deck(design["channel"], "channel", BENCH)
    whole = spice.run(deck, tmp_path / "nominal", "ac")
    sampled = spice.run(deck.replace(".control\n", ".control\nset sample\n", 1), tmp_path / "sample", "ac")
    print(f"  whole sweep: gain_at {whole['gain_at']:.7g} ohm, gain_db {whole['gain_db']}; "
          f"two points: gain_at {sampled['gain_at']:.7g} ohm, gain_db {sampled['gain_db']}")
    assert "f0_hz" in whole and "f0_hz" not in sampled and "q" not in sampled
    assert sampled["gain_at"] == pytest.approx(whole["gain_at"], rel=1e-6)
    assert sampled["gain_db"] == whole["gain_db"]
