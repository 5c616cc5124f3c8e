"""Figures of two sign-off runs side by side"""
import subprocess
import sys
from pathlib import Path

import pytest

from rufmatch import run_compare
from rufmatch.run_compare import CompareError, Figure

ROOT = Path(__file__).resolve().parent.parent


def figure(value, step=1e-10):
    return Figure(value, step)


def test_a_printed_number_keeps_its_last_digit():
    print("parsing 162.238, 1.2978E+08 and 6.99678")
    assert run_compare.parse("162.238") == Figure(162.238, 0.001)
    assert run_compare.parse("1.2978E+08") == Figure(1.2978e8, 1e4)
    assert run_compare.parse("6.99678").step == pytest.approx(1e-5)


@pytest.mark.parametrize("text", ["1.2.3", "e", "", "+-1"])
def test_a_garbled_number_fails(text):
    print(f"parsing {text!r}")
    with pytest.raises(CompareError):
        run_compare.parse(text)


def test_the_tolerances_against_worked_arithmetic():
    print("tolerances of a rest voltage, a current, a gain and a zero shift, against the arithmetic beside each")
    # 0.386 V: 2 (1 uV + 1e-5 x 0.386 V) = 9.72 uV
    assert run_compare.tolerance("out_v", figure(0.386), figure(0.386)) == pytest.approx(9.72e-6, rel=1e-4)
    # 6.997 nA: 2 (0.1 pA + 1e-5 x 6.997 nA) = 0.33994 pA
    assert run_compare.tolerance("iq_na", figure(6.997), figure(6.997)) == pytest.approx(3.3994e-4, rel=1e-4)
    # 1036.874 Hz: 2 (1e-5 + 0.1 pA / 0.2 nA) x 1036.874 Hz = 1.05761 Hz, and half of each last digit (0.001)
    assert run_compare.tolerance("f0_hz", Figure(1036.874, 0.001), Figure(1036.874, 0.001)) == \
        pytest.approx(1.05761 + 0.001, rel=1e-4)
    # 162.238 dB: 20 log10(1 + 2 (1e-5 + 0.1 pA / 0.2 nA)) = 0.0088551 dB, and half of each last digit (0.001)
    assert run_compare.tolerance("gain_db", Figure(162.238, 0.001), Figure(162.238, 0.001)) == \
        pytest.approx(0.0088551 + 0.001, rel=1e-4)
    # zero shift at a rest of 0.386 V and a tone shift of 50.8 mV: 100 x 9.72 uV / 50.8 mV = 0.019134 %
    assert run_compare.tolerance("zero_shift_pct", figure(2.0), figure(2.0), (0.386, 0.0508)) == \
        pytest.approx(0.019134, rel=1e-4)


# A netlist of three devices, two of them on pieces of the supply
NETLIST = """* extracted
.subckt channel vdd vss
X1 a b vdd__label0xt0 vdd sg13_hv_pmos w=2u l=10u
X2 c d e vss sg13_hv_nmos w=1u l=10u
X3 f g vdd
+ vdd sg13_hv_pmos w=2u l=10u
.ends channel
"""


def logs(tmp_path, side, runs):
    """A spec folder of command logs, one for each (bench, run) with its printed lines, beside the netlist."""
    folder = tmp_path / side
    for (bench, run), lines in runs.items():
        (folder / bench / run).mkdir(parents=True)
        (folder / bench / run / "command.log").write_text("powerup: a bench\n" + "".join(f"{l}\n" for l in lines))
        (folder / bench / run / "cells.spice").write_text(NETLIST)
    return folder


def test_the_supply_current_sums_the_devices_on_the_supply():
    print("counting the devices on the supply of a three-device netlist, and the tolerance over 220 devices")
    assert run_compare.supply_devices(NETLIST) == 2
    # 7.009 nA over 220 devices: 2 (220 x 0.1 pA + 1e-5 x 7.009 nA) = 44.14 pA
    assert run_compare.tolerance("iq_na", figure(7.009), figure(7.009), branches=220) == pytest.approx(0.04414, rel=1e-3)


@pytest.mark.parametrize("moved, agrees", [(0.99, True), (1.01, False)])
def test_a_difference_just_inside_and_just_past_its_tolerance(tmp_path, moved, agrees):
    print(f"comparing an out_v moved by {moved} of its tolerance")
    limit = run_compare.tolerance("out_v", Figure(0.4, 1e-10), Figure(0.4, 1e-10))
    before = logs(tmp_path, "before", {("op", "tt"): ["out_v = 0.400000000000"]})
    after = logs(tmp_path, "after", {("op", "tt"): [f"out_v = {0.4 + moved * limit:.12f}"]})
    rows, dropped = run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after))
    assert [row.agrees for row in rows] == [agrees] and dropped == []


@pytest.mark.parametrize("first, second", [(1e-6, 5e-6), (5e-6, 1e-6)])
def test_the_worst_row_is_picked_in_either_order(first, second):
    print(f"picking the worst of differences {first} and {second} at one tolerance")
    rows = [run_compare.Row("op", "tt", "out_v", 0.4, 0.4 + first, 1e-5),
            run_compare.Row("op", "ss", "out_v", 0.4, 0.4 + second, 1e-5)]
    assert run_compare.worst(rows).difference == pytest.approx(5e-6)
    with pytest.raises(CompareError):
        run_compare.worst([])


def test_the_ac_samples_may_drop_their_sweep_figures_and_nothing_else(tmp_path):
    print("comparing an ac sample that stopped printing f0 and an ac nominal that stopped printing it")
    full = ["f0_hz = 1036.874", "q = 5.28153", "gain_db = 162.238"]
    before = logs(tmp_path, "before", {("ac", "tt_sample_1"): full, ("ac", "tt"): full})
    after = logs(tmp_path, "after", {("ac", "tt_sample_1"): ["gain_db = 162.238"], ("ac", "tt"): full})
    rows, dropped = run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after))
    assert dropped == [("ac", "tt_sample_1", "f0_hz"), ("ac", "tt_sample_1", "q")]
    after = logs(tmp_path, "after2", {("ac", "tt_sample_1"): full, ("ac", "tt"): ["gain_db = 162.238"]})
    with pytest.raises(CompareError, match="only before"):
        run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after))


def test_runs_that_differ_or_repeat_a_figure_fail(tmp_path):
    print("comparing runs held by one side, a log that prints a figure twice and an empty folder")
    before = logs(tmp_path, "before", {("op", "tt"): ["iq_na = 7"], ("op", "ss"): ["iq_na = 7"]})
    after = logs(tmp_path, "after", {("op", "tt"): ["iq_na = 7"]})
    with pytest.raises(CompareError, match="only one side"):
        run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after))
    with pytest.raises(CompareError, match="not counted"):
        run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(before))
    twice = logs(tmp_path, "twice", {("op", "tt"): ["iq_na = 7", "iq_na = 7.1"]})
    with pytest.raises(CompareError, match="twice"):
        run_compare.read_spec(twice)
    (tmp_path / "empty").mkdir()
    with pytest.raises(CompareError):
        run_compare.read_spec(tmp_path / "empty")


def test_the_script_fails_on_a_figure_outside_its_tolerance(tmp_path):
    print("running scripts/compare_runs.py on runs that agree, then on runs that do not")
    script = [sys.executable, str(ROOT / "scripts" / "compare_runs.py")]
    before = logs(tmp_path, "before", {("op", "tt"): ["iq_na = 6.99678"], ("ac", "tt_sample_1"): ["gain_db = 162.238"]})
    after = logs(tmp_path, "after", {("op", "tt"): ["iq_na = 6.99684"], ("ac", "tt_sample_1"): ["gain_db = 162.238"]})
    result = subprocess.run([*script, str(before), str(after)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0 and "0 outside" in result.stderr and "tt_sample_1" in result.stdout
    far = logs(tmp_path, "far", {("op", "tt"): ["iq_na = 7.1"], ("ac", "tt_sample_1"): ["gain_db = 162.238"]})
    result = subprocess.run([*script, str(before), str(far)], capture_output=True, text=True)
    assert result.returncode == 1 and "1 outside" in result.stderr and "Figures outside" in result.stdout


def test_a_second_earlier_run_widens_each_tolerance_by_its_own_distance(tmp_path):
    print("comparing iq_na moved by 0.5 pA, alone and beside a second earlier run 0.4 pA and 0.1 pA from the first")
    before = logs(tmp_path, "before", {("op", "ff"): ["iq_na = 7.009260"]})
    after = logs(tmp_path, "after", {("op", "ff"): ["iq_na = 7.008760"]})
    one = {("op", "ff"): 1}
    alone, _ = run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after), branches=one)
    assert not alone[0].agrees
    near = logs(tmp_path, "near", {("op", "ff"): ["iq_na = 7.009160"]})
    far = logs(tmp_path, "far", {("op", "ff"): ["iq_na = 7.008860"]})
    rows, _ = run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after),
                                  run_compare.read_spec(far), one)
    print(f"  tolerance alone {alone[0].limit:.3g} nA, beside the far run {rows[0].limit:.3g} nA")
    assert rows[0].agrees and rows[0].spread == pytest.approx(4e-4)
    rows, _ = run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after),
                                  run_compare.read_spec(near), one)
    assert not rows[0].agrees
    rows, _ = run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after), branches={("op", "ff"): 3})
    assert rows[0].agrees
    short = logs(tmp_path, "short", {("op", "tt"): ["iq_na = 7.0"]})
    with pytest.raises(CompareError):
        run_compare.compare(run_compare.read_spec(before), run_compare.read_spec(after), run_compare.read_spec(short),
                            one)
