"""Consonant bench: its pieces, and the reference under the centre tone"""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from rufmatch import consonant_bench as bench
from rufmatch import powerup, spice
from rufmatch.consonant_bench import BenchError
from rufmatch.sizing import rectify

ROOT = Path(__file__).resolve().parent.parent

# Agreement of the reference's rectified mean with the sizing study's rectifier and lowpass
BAND = 0.10

# Settling time and window of the tone run in periods of f0; the window holds whole periods, because the ripple
# is about half the shift
SETTLE_PERIODS = 20
WINDOW_PERIODS = 6


def test_the_choice_defaults_to_ka_at_the_tone_level():
    picked = bench.choice({})
    print(f"no parameters: {picked}")
    assert picked == {"consonant": 1, "noise_seed": 1, "level_db": 0.0}
    picked = bench.choice({"SIGNOFF_CONSONANT": "7.0", "SIGNOFF_NOISE_SEED": "3", "SIGNOFF_LEVEL_DB": "-6.0"})
    print(f"consonant 7, seed 3, -6 dB: {picked}")
    assert picked == {"consonant": 7, "noise_seed": 3, "level_db": -6.0}


def test_a_garbled_choice_fails():
    for env in ({"SIGNOFF_CONSONANT": "seven"}, {"SIGNOFF_CONSONANT": "1.5"}, {"SIGNOFF_NOISE_SEED": "2.5"},
                {"SIGNOFF_LEVEL_DB": "nan"}, {"SIGNOFF_LEVEL_DB": "loud"}):
        print(f"parameters {env}")
        with pytest.raises(BenchError):
            bench.choice(env)


def test_a_consonant_outside_the_table_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CONSONANT": "21"}

    def never(*args):
        raise AssertionError("nothing may run for a consonant outside the table")

    print("consonant 21 of 20")
    with pytest.raises(BenchError, match="no consonant 21"):
        bench.measure(env, run=never)
    print("no header variable")
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bench.measure({"SIGNOFF_DIR": str(tmp_path)}, run=never)


def test_the_run_header_drops_only_the_input_choice(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt consonant=2.0\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n.param consonant=2.0\n"
                      ".param level_db=-6.0\n.param noise_seed=3\n")
    text = bench.own_header(header, tmp_path / "run").read_text()
    print(text)
    assert ".param vdd=1.2" in text and ".lib models mos_tt" in text
    assert "consonant=2.0\n" not in text.split("\n", 1)[1] and "level_db" not in text and "noise_seed" not in text
    with pytest.raises(BenchError, match="cannot read"):
        bench.own_header(tmp_path / "none.spice", tmp_path / "run")


def test_the_deck_gets_the_reference_and_the_times():
    template = "* title\nv1 a 0 1\n.control\ntran $&step $&stop 0 $&step\n.endc\n.end\n"
    text = bench.deck_text(template, ["cref1 lin 0 1p"], settle=0.02, window=0.08, rate=32000)
    print(text)
    lines = text.splitlines()
    assert lines.index("cref1 lin 0 1p") < lines.index(".control")
    assert "let step = 1.041666667e-05" in lines and "let middle = 0.06" in lines and "let stop = 0.1" in lines
    with pytest.raises(BenchError, match="no .control"):
        bench.deck_text("* title\n.end\n", [])


def test_the_rest_point_serves_both_channels():
    nodes = {"v(bp)": 0.5, "v(ibias)": 0.7, "v(out)": 0.39, "v(vdd)": 1.2, "v(xdut.n1)": 0.62}
    point = bench.doubled(nodes)
    print(point)
    assert point["v(xref.n1)"] == 0.62 and point["v(refbp)"] == 0.5 and point["v(rest)"] == 0.5
    assert point["v(biasref)"] == 0.7 and point["v(refout)"] == 0.39 and point["v(lin)"] == 0.0
    del nodes["v(out)"]
    with pytest.raises(BenchError, match="lacks"):
        bench.doubled(nodes)


def test_the_rectified_means_are_taken_from_each_rest():
    run = {"out_mean_v": 0.40, "out_rest_v": 0.386, "ref_mean_v": 0.41, "ref_rest_v": 0.385}
    channel, reference = bench.rectified(run)
    print(f"channel {channel * 1e3:.3f} mV, reference {reference * 1e3:.3f} mV")
    assert channel == pytest.approx(0.014) and reference == pytest.approx(0.025)


def schematic_header(folder):
    path = Path(folder) / "header.spice"
    path.write_text(spice.header("tt") + ".param vdd=1.2\n")
    return path


def test_the_reference_under_the_tone_matches_the_sizing_rectifier(design, tmp_path):
    """The reference channel under the shift bench's tone at f0 against the sizing study's rectifier and
    lowpass driven by the linear node 2 swing of that tone, both on the schematic at tt."""
    schematic = ROOT / "build" / "netlists" / "channel.spice"
    if not schematic.is_file():
        pytest.fail("build/netlists/channel.spice is missing: run make first")

    # give the bias node the wiring capacitance that the schematic lacks, without which the power-up ramp
    # stops with a time step too small on ibias
    netlist = tmp_path / "channel.spice"
    netlist.write_text(schematic.read_text().replace(".ends channel", "cwiring ibias vss 100f\n.ends channel"))
    header = schematic_header(tmp_path)
    amplitude = design["currents"]["I_E0"]

    # run both systems under the tone
    print("ac run and rest point of the schematic channel at tt")
    ac, point = bench.prepare(header, netlist, tmp_path / "bench", cache=tmp_path / "cache")
    print(f"  f0 {ac['f0_hz']:.2f} Hz, Q {ac['q']:.4f}, peak {ac['peak_ohm'] / 1e6:.3f} MOhm")
    print(f"both systems under a tone of {amplitude * 1e12:.0f} pA at f0")
    values = bench.compare(header, netlist, tmp_path / "bench", ac, point, bench.tone_lines(ac["f0_hz"], amplitude),
                           settle=SETTLE_PERIODS / ac["f0_hz"], window=WINDOW_PERIODS / ac["f0_hz"])
    print(f"  reference {values['reference_mean_v'] * 1e3:.3f} mV, transistor channel "
          f"{values['channel_mean_v'] * 1e3:.3f} mV (lower, because the loop compresses the swing)")

    # run the sizing study's rectifier and lowpass under the linear swing
    swing = amplitude * ac["peak_ohm"]
    steps = 100
    wave = swing * np.sin(2 * math.pi * np.arange(steps) / steps)
    print(f"sizing rectifier and lowpass under {swing * 1e3:.2f} mV at f0")
    rest = rectify.rest(design["values"], "tt", 27, 1.2, tmp_path / "sizing" / "rest")
    deck = rectify.tone_deck(design["values"], "tt", rest["bp"], 1 / (steps * ac["f0_hz"]), wave, ac["f0_hz"])
    tone = rectify.settled_tone(spice.run(deck, tmp_path / "sizing" / "tone", "tone"), rest["out"])
    ratio = values["reference_mean_v"] / tone["shift_v"]
    print(f"  sizing {tone['shift_v'] * 1e3:.3f} mV; reference over sizing {ratio:.4f}")
    assert abs(ratio - 1) <= BAND
    assert values["channel_mean_v"] < values["reference_mean_v"]
