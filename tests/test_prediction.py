"""Sizing prediction against ngspice"""
import copy

import pytest

from conftest import ROOT
from rufmatch import spice
from rufmatch.sizing import simulate

BENCH = ROOT / "benches" / "ac.sp"


def test_prediction_matches_schematic_at_tt(design, run_folder):
    values = design["values"]

    # add the sizing's wiring allowance to the schematic, so that both see the same capacitance
    wiring = f"cwiring1 n1 vss {values['wiring_n1']:.4e}\ncwiring2 bp vss {values['wiring_bp']:.4e}\n"
    deck = simulate.bench_deck(design["channel"], "channel", BENCH).replace(".ends channel", wiring + ".ends channel")
    print("running the ac bench on the channel schematic with its wiring allowance at tt")
    simulated = spice.run(deck, run_folder, "ac")
    predicted = design["predictions"]["tt"]
    for key in simulate.TOLERANCE:
        print(f"  {key}: predicted {predicted[key]:.4g}, simulated {simulated[key]:.4g}")
    assert simulate.misses(predicted, simulated) == {}


def test_swapped_capacitors_are_caught(design, run_folder):
    block = copy.deepcopy(design["channel"])
    caps = {c["name"]: c for c in block["caps"]}
    caps["C1"]["plus"], caps["C2"]["plus"] = caps["C2"]["plus"], caps["C1"]["plus"]
    print("running the ac bench on the channel with C1 and C2 swapped")
    simulated = simulate.run_bench(block, "channel", BENCH, run_folder)
    assert "q" in simulate.misses(design["predictions"]["tt"], simulated)


def test_doubled_bias_current_is_caught(design, run_folder):
    block = copy.deepcopy(design["channel"])
    mirror = {d["name"]: d for d in block["devices"]}
    mirror["MN1"]["units"] *= 2
    print("running the ac bench on the channel with I_E0 doubled")
    simulated = simulate.run_bench(block, "channel", BENCH, run_folder)
    assert simulate.misses(design["predictions"]["tt"], simulated)


def test_misses_just_past_each_tolerance():
    simulated = {"f0_hz": 1000.0, "q": 5.0, "peak_ohm": 1e8}
    for key, limit in simulate.TOLERANCE.items():
        inside = dict(simulated, **{key: simulated[key] * (1 + limit * 0.99)})
        outside_high = dict(simulated, **{key: simulated[key] * (1 + limit * 1.01)})
        outside_low = dict(simulated, **{key: simulated[key] * (1 - limit * 1.01)})
        assert simulate.misses(inside, simulated) == {}
        assert list(simulate.misses(outside_high, simulated)) == [key]
        assert list(simulate.misses(outside_low, simulated)) == [key]


def test_misses_refuses_missing_or_garbled_figures():
    simulated = {"f0_hz": 1000.0, "q": 5.0, "peak_ohm": 1e8}
    with pytest.raises(KeyError):
        simulate.misses({"f0_hz": 1000.0, "q": 5.0}, simulated)
    with pytest.raises(ValueError):
        simulate.misses(dict(simulated, q=float("nan")), simulated)
    with pytest.raises(ValueError):
        simulate.misses(simulated, dict(simulated, f0_hz=-1.0))
