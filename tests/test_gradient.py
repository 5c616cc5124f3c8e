"""Pair offset under a threshold gradient"""
import json
import os
import subprocess
import sys
from fractions import Fraction
from types import SimpleNamespace

import pytest

from conftest import ROOT
from rufmatch.checks import gradient
from rufmatch.checks.gradient import GradientError
from rufmatch import spice
from rufmatch.sizing.bandpass import mos

# Unit pitch along a row and between rows of the synthetic layouts, in nm
PITCH = 6000
ROW_PITCH = 8000

GDS = ROOT / "build" / "gds" / "input_pair.gds"


def pair_block(units, model="sg13_lv_nmos"):
    """A synthetic input pair of equal devices at the buffer's tail current."""
    size = {"w": 5.0, "l": 3.0}
    devices = [mos("M1", model, size, units, "d1", "g1", "s", "b", "pair"),
               mos("M2", model, size, units, "d2", "g2", "s", "b", "pair")]
    return {"ports": ["d1", "d2", "g1", "g2", "s", "b"], "devices": devices, "caps": [],
            "matched": [["M1", "M2"]], "tail_current": 0.5e-6, "pattern": "cross"}


def row(order, axis, pitch=PITCH, across=0):
    """Units of a row in the order given (A for M1, B for M2), laid along axis x or y."""
    names = {"A": "M1", "B": "M2"}
    if axis == "x":
        return [(names[c], k * pitch, across) for k, c in enumerate(order)]
    return [(names[c], across, k * pitch) for k, c in enumerate(order)]


def simulate(units, block, axis, folder, **options):
    value = gradient.offset(units, block, axis, folder=folder / axis, **options)
    arithmetic = gradient.centroid_offset(units, block, axis)
    print(f"  {axis}: offset {value * 1e6:+.4f} uV, centroid arithmetic {arithmetic * 1e6:+.4f} uV")
    return value, arithmetic


def test_abab_offset_follows_the_centroid_distance(tmp_path):
    block = pair_block(4)

    # M1 lies one pitch behind M2 along x, so its threshold is lower
    print(f"running ABABABAB at {PITCH / 1000:g} um along x")
    value, arithmetic = simulate(row("ABABABAB", "x"), block, "x", tmp_path / "row")
    assert arithmetic == pytest.approx(-gradient.GRADIENT * PITCH / 1000, rel=1e-12)
    assert value < 0
    assert gradient.agrees(value, arithmetic)
    for wrong in (2 * value, value / 2, -value):
        assert not gradient.agrees(wrong, arithmetic)

    # M1 lies one pitch ahead of M2 along y, so its threshold is higher
    print(f"running BABABABA at {PITCH / 1000:g} um along y")
    value, arithmetic = simulate(row("BABABABA", "y"), block, "y", tmp_path / "column")
    assert arithmetic == pytest.approx(gradient.GRADIENT * PITCH / 1000, rel=1e-12)
    assert value > 0
    assert gradient.agrees(value, arithmetic)
    for wrong in (2 * value, value / 2, -value):
        assert not gradient.agrees(wrong, arithmetic)

    # a column sees no gradient across it
    across, _ = simulate(row("BABABABA", "y"), block, "x", tmp_path / "column")
    assert abs(across) < 1e-6


def test_abab_sign_turns_for_pmos(tmp_path):
    block = pair_block(4, "sg13_lv_pmos")
    print(f"running a PMOS ABABABAB at {PITCH / 1000:g} um along x")
    value, arithmetic = simulate(row("ABABABAB", "x"), block, "x", tmp_path)
    assert arithmetic == pytest.approx(gradient.GRADIENT * PITCH / 1000, rel=1e-12)
    assert value > 0
    assert gradient.agrees(value, arithmetic)


def test_cross_pattern_cancels_along_both_axes(tmp_path):
    block = pair_block(4)

    # give the units as objects with exact coordinates, as the layout reader does
    units = [SimpleNamespace(device=name, label=name, x=Fraction(x), y=Fraction(y))
             for name, x, y in row("ABBA", "x") + row("BAAB", "x", across=ROW_PITCH)]
    print(f"running ABBA over BAAB at {PITCH / 1000:g} um by {ROW_PITCH / 1000:g} um")
    for axis in gradient.AXES:
        value, arithmetic = simulate(units, block, axis, tmp_path)
        assert arithmetic == 0
        assert abs(value) < 1e-6


# Distance of M2 from M1 along x and y in nm, and the axis over the limit
LIMIT_CASES = [
    ((-1050, -950), "x"),
    ((-950, -1050), "y"),
    ((1050, 950), "x"),
    ((950, 1050), "y"),
]


@pytest.mark.parametrize("distance, over", LIMIT_CASES)
def test_offset_just_past_the_limit_fails(tmp_path, distance, over):
    block = pair_block(1)
    units = [("M1", 0, 0), ("M2", *distance)]
    print(f"running M1 at (0, 0) and M2 at {distance} nm")
    offsets = {}
    for axis in gradient.AXES:
        offsets[axis], arithmetic = simulate(units, block, axis, tmp_path)
        expected = -gradient.GRADIENT * distance[gradient.AXES.index(axis)] / 1000
        assert arithmetic == pytest.approx(expected, rel=1e-12)
        assert offsets[axis] == pytest.approx(expected, abs=1e-7)
    found = gradient.misses(offsets)
    print(f"  over the limit: {sorted(found)}")
    assert list(found) == [over]


def test_judge_just_past_the_limit():
    limit = gradient.LIMIT
    for values, over in (({"x": 1.05 * limit, "y": 0.95 * limit}, ["x"]),
                         ({"x": 0.95 * limit, "y": 1.05 * limit}, ["y"]),
                         ({"x": -1.05 * limit, "y": -0.95 * limit}, ["x"]),
                         ({"x": -0.95 * limit, "y": -1.05 * limit}, ["y"]),
                         ({"x": 0.95 * limit, "y": -0.95 * limit}, [])):
        print(f"judging {values}")
        assert list(gradient.misses(values)) == over


def test_judge_refuses_a_missing_offset():
    for values in ({}, {"x": float("nan")}, {"x": 0.0, "y": None}, {"x": 0.0, "y": float("inf")}):
        print(f"judging {values}")
        with pytest.raises(GradientError):
            gradient.misses(values)


def test_missing_model_folder_fails(tmp_path):
    print("running ABAB on a model folder that does not exist")
    with pytest.raises(spice.SpiceError):
        gradient.offset(row("ABAB", "x"), pair_block(2), "x", folder=tmp_path, models=tmp_path / "nokit")


def test_unknown_model_fails(tmp_path):
    print("running ABAB on the model nokit_nmos")
    with pytest.raises(spice.SpiceError):
        gradient.offset(row("ABAB", "x"), pair_block(2, "nokit_nmos"), "x", folder=tmp_path)


def test_garbled_units_fail(tmp_path):
    block = pair_block(2)
    garbled = {
        "no units of M2": [("M1", 0, 0), ("M1", 2000, 0)],
        "one unit short": row("ABA", "x"),
        "one unit over": row("ABABA", "x"),
        "a unit of M3": row("ABAB", "x") + [("M3", 0, 9000)],
        "a gate centre that is no number": row("ABA", "x") + [("M2", float("nan"), 0)],
        "a unit without a position": row("ABA", "x") + [("M2", 0)],
    }
    for case, units in garbled.items():
        print(f"running a unit list with {case}")
        with pytest.raises(GradientError):
            gradient.offset(units, block, "x", folder=tmp_path / "units")


def test_garbled_pair_fails(tmp_path):
    units = row("ABAB", "x")
    unequal = pair_block(2)
    unequal["devices"][1]["w"] = 6.0
    no_tail = pair_block(2)
    del no_tail["tail_current"]
    no_m2 = pair_block(2)
    no_m2["devices"] = no_m2["devices"][:1]
    for case, block in (("unequal widths", unequal), ("no tail current", no_tail), ("no M2", no_m2)):
        print(f"running a pair with {case}")
        with pytest.raises(GradientError):
            gradient.offset(units, block, "x", folder=tmp_path / "pair")
    with pytest.raises(GradientError):
        gradient.offset(units, pair_block(2), "z", folder=tmp_path / "axis")


def test_offset_beyond_the_sweep_fails(tmp_path):
    print("running ABAB under 0.1 V/um, whose offset of 0.6 V lies beyond the sweep")
    with pytest.raises(GradientError, match="do not cross"):
        gradient.offset(row("ABAB", "x"), pair_block(2), "x", gradient=0.1, folder=tmp_path)


def test_command_fails_without_a_layout(tmp_path):
    (tmp_path / "channel.json").write_text(json.dumps({"input_pair": pair_block(4)}))
    line = command(tmp_path / "channel.json", tmp_path, tmp_path / "work")
    print(f"running {' '.join(line[1:])} on an empty layout folder")
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "input_pair.gds is missing" in result.stdout


def test_command_fails_on_a_missing_design_file(tmp_path):
    line = command(tmp_path / "channel.json", tmp_path, tmp_path / "work")
    print(f"running {' '.join(line[1:])} without a design file")
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1


def command(design_file, gds_dir, work):
    return [sys.executable, "-m", "rufmatch.checks.gradient", "--design", str(design_file),
            "--gds-dir", str(gds_dir), "--work", str(work), "input_pair"]


# Tests on the built input pair. They fail while its layout, the unit reader or the pair block is missing.

def pair_design(design):
    """The design file, given the sizing's input pair while it has none of its own."""
    if "input_pair" in design:
        return design
    from rufmatch.sizing.pair import input_pair
    print("  the design file has no input_pair: taking rufmatch.sizing.pair.input_pair()")
    return dict(design, input_pair=input_pair())


def test_built_cross_pair_stays_under_the_limit(design, tmp_path):
    from rufmatch.checks.centroid import read_units

    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing: build the input pair first"
    values = pair_design(design)
    block = values["input_pair"]
    units = read_units(GDS, block)
    print(f"running the built input pair, {len(units)} units")
    for axis in gradient.AXES:
        value, _ = simulate(units, block, axis, tmp_path / "units")
        assert abs(value) <= gradient.LIMIT

    # run the command on it
    (tmp_path / "channel.json").write_text(json.dumps(values))
    line = command(tmp_path / "channel.json", GDS.parent, tmp_path / "work")
    print(f"running {' '.join(line[1:])}")
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


def test_built_pair_drawn_abab_exceeds_the_limit(design, tmp_path):
    from rufmatch.checks.centroid import read_units

    # draw the pair of the design with its units in ABAB rows
    values = pair_design(design)
    (tmp_path / "channel.json").write_text(json.dumps(values))
    out = tmp_path / "input_pair.gds"
    klayout = ["klayout", "-zz", "-rd", "block=input_pair", "-rd", f"design={tmp_path / 'channel.json'}",
               "-rd", "pattern=interdigitated", "-rd", f"out={out}", "-r", str(ROOT / "scripts" / "layout.py")]
    print(f"running {' '.join(klayout)}")
    environment = dict(os.environ, KLAYOUT_PATH=str(spice.kit_root() / "libs.tech" / "klayout"))
    result = subprocess.run(klayout, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and out.is_file(), "KLayout drew no ABAB pair"

    # simulate along its rows
    block = values["input_pair"]
    units = read_units(out, block)
    print(f"running the ABAB input pair, {len(units)} units")
    value, arithmetic = simulate(units, block, "x", tmp_path / "units")
    assert abs(value) > gradient.LIMIT
    assert gradient.agrees(value, arithmetic)

    # run the command on it
    line = command(tmp_path / "channel.json", tmp_path, tmp_path / "work")
    print(f"running {' '.join(line[1:])}")
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "FAIL, offset along x" in result.stdout
