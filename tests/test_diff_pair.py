"""Common-centroid pair and the input pair"""
import json
import math
import os
import re
import subprocess
from fractions import Fraction

import klayout.db as db
import pytest

from blocks import input_pair as block_file
from conftest import ROOT
from rufmatch import tech
from rufmatch.netlist import subcircuit
from rufmatch.primitives.diff_pair import DiffPair, orders
from rufmatch import spice
from rufmatch.sizing import pair

# Tolerance of the centroid check, nm
GRID_STEP = 5


def build(tmp_path, pattern=None):
    """Draw input_pair from the sizing's block into tmp_path through KLayout and return the GDS path."""
    design = tmp_path / "design.json"
    design.write_text(json.dumps({"input_pair": pair.input_pair()}))
    out = tmp_path / f"input_pair_{pattern or 'default'}.gds"
    command = ["klayout", "-zz", "-rd", "block=input_pair", "-rd", f"design={design}", "-rd", f"out={out}"]
    if pattern:
        command += ["-rd", f"pattern={pattern}"]
    command += ["-r", "scripts/layout.py"]
    print("running", " ".join(command))
    env = dict(os.environ, KLAYOUT_PATH=str(tech.kit() / "libs.tech" / "klayout"))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert out.is_file() and out.stat().st_size > 0
    return out


def label_centroids(path):
    """Unit count and mean label position of each device, from the TEXT labels of the top cell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*tech.layer("TEXT"))
    spots = {}
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.text
            spots.setdefault(text.string, []).append((text.x, text.y))
    return {name: (len(xy), Fraction(sum(x for x, _ in xy), len(xy)), Fraction(sum(y for _, y in xy), len(xy)))
            for name, xy in spots.items()}


def test_cross_order_has_abba_over_baab_with_end_dummies():
    rows = orders("cross", "A", "B", 4)
    print(f"cross of 4 units each: {rows}")
    assert rows == [[None, "A", "B", "B", "A", None], [None, "B", "A", "A", "B", None]]

    # count each device's units per row
    for row in rows:
        assert row.count("A") == row.count("B") == 2


def test_every_pattern_draws_all_units_of_both_devices():
    units = pair.input_pair()["devices"][0]["units"]
    for pattern in ("cross", "abba", "interdigitated"):
        rows = orders(pattern, "M1", "M2", units)
        names = [name for row in rows for name in row]
        print(f"{pattern}: {rows}")
        assert names.count("M1") == names.count("M2") == units
        assert all(row[0] is None and row[-1] is None for row in rows)


def test_bad_patterns_fail():
    with pytest.raises(ValueError):
        orders("spiral", "A", "B", 4)
    with pytest.raises(ValueError):
        orders("cross", "A", "B", 3)
    with pytest.raises(ValueError):
        orders("abba", "A", "B", 3)
    with pytest.raises(ValueError):
        orders("interdigitated", "A", "B", 0)


def test_built_pair_centroids_coincide(tmp_path):
    found = label_centroids(build(tmp_path))
    units = pair.input_pair()["devices"][0]["units"]
    for name, (count, x, y) in sorted(found.items()):
        print(f"  {name}: {count} labels, centroid ({float(x):.1f}, {float(y):.1f}) nm")
    assert sorted(found) == ["M1", "M2"]
    assert found["M1"][0] == found["M2"][0] == units
    assert found["M1"][1:] == found["M2"][1:]


def test_built_interdigitated_pair_centroids_differ(tmp_path):
    found = label_centroids(build(tmp_path, "interdigitated"))
    distance = math.dist(found["M1"][1:], found["M2"][1:])
    print(f"  interdigitated: centroids {distance:.1f} nm apart")
    assert distance > GRID_STEP


def test_offset_sigma_against_hand_calculation():
    # read the coefficient from the kit's line, in V um
    text = (spice.model_dir() / "sg13g2_moslv_mismatch.lib").read_text()
    avt = float(re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", text).group(1)) * 1e3

    # take each unit's sigma, average the units of a device, then difference two devices
    block = pair.input_pair()
    device = block["devices"][0]
    unit_sigma = avt / math.sqrt(device["w"] * device["l"])
    device_sigma = unit_sigma / math.sqrt(device["units"])
    hand = math.sqrt(2) * device_sigma
    print(f"  {avt:.2f} mV um over {device['units']} units of {device['w']} / {device['l']} um: "
          f"unit {unit_sigma:.4f} mV, device {device_sigma:.4f} mV, pair {hand:.4f} mV; "
          f"sizing {block['offset_sigma_mv']:.4f} mV")
    assert block["offset_sigma_mv"] == pytest.approx(hand, rel=1e-9)

    # hold the margin, with the fewest units that keep it
    target = block["offset_share_mv"] / pair.SAMPLE_MARGIN
    assert block["offset_sigma_mv"] <= target
    fewer = device["units"] - pair.UNIT_STEP
    assert fewer < pair.UNIT_STEP or pair.offset_sigma(avt, device["w"], device["l"], fewer) > target


def test_sizing_without_the_kit_files_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        pair.input_pair(models=tmp_path)
    with pytest.raises(ValueError):
        pair.offset_sigma(3.9, 5.0, 3.0, 0)


def test_wrong_model_fails():
    block = pair.input_pair()
    for device in block["devices"]:
        device["model"] = "nokit_nmos"
    print("drawing and netlisting a pair of model nokit_nmos")
    with pytest.raises(ValueError, match="nokit_nmos"):
        DiffPair(db.Layout(), block["devices"])
    with pytest.raises(ValueError, match="nokit_nmos"):
        subcircuit("input_pair", block)


def test_unequal_devices_fail():
    for key, value in (("units", 6), ("w", 4.0), ("s", "other")):
        for index in (0, 1):
            block = pair.input_pair()
            block["devices"][index][key] = value
            print(f"drawing a pair with {key} of device {index + 1} set to {value}")
            with pytest.raises(ValueError):
                DiffPair(db.Layout(), block["devices"])


def test_design_without_the_pair_fails():
    with pytest.raises(KeyError, match="input_pair"):
        block_file.schematic({"bandpass": {}})
