"""Cards of the channel's Verilog-A model"""
import copy
import json
import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from rufmatch.views import model
from rufmatch.views.model import ModelError

PARAMETER = re.compile(r"^\s*parameter real (\w+)\s*=", re.MULTILINE)


def test_a_missing_or_garbled_design_file_fails(tmp_path):
    print("reading a missing design file, a garbled one and one without an object")
    with pytest.raises(ModelError, match="cannot read"):
        model.read_design(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"values": {"ibias": 1e-9')
    with pytest.raises(ModelError, match="not JSON"):
        model.read_design(garbled)
    garbled.write_text("[1, 2]")
    with pytest.raises(ModelError, match="no object"):
        model.read_design(garbled)


def test_a_corner_that_the_design_file_lacks_fails(design):
    print("asking for a card at sf, which the sizing does not survey")
    with pytest.raises(ModelError, match="figures of corner sf"):
        model.card(design, "sf")


def test_a_missing_or_garbled_value_fails(design):
    print("dropping T1's slope at twice its current, then making T9's level not a number")
    broken = copy.deepcopy(design)
    del broken["figures"]["tt"]["n1_doubled"]
    with pytest.raises(ModelError, match="lacks a value"):
        model.card(broken, "tt")
    broken = copy.deepcopy(design)
    broken["rectifier"]["t9_vgs"]["tt"] = float("nan")
    with pytest.raises(ModelError, match="vout0 at tt is not a finite number"):
        model.card(broken, "tt")


def test_capacitors_follow_the_mim_corner(design):
    cards = {corner: model.card(design, corner) for corner in model.CORNERS}
    for name in ("c1", "c2", "co"):
        values = {corner: cards[corner][name] for corner in model.CORNERS}
        print(f"  {name}: " + ", ".join(f"{corner} {value * 1e12:.4f} pF" for corner, value in values.items()))
        assert values["ss"] > values["tt"]
        assert values["ff"] < values["tt"]


def test_c1_holds_its_units_the_devices_and_the_wiring(design):
    values, figures = design["values"], design["figures"]["tt"]
    hand = values["c1_units"] * figures["unit_cap"] + figures["cn1"] + values["wiring_n1"]
    found = model.card(design, "tt")["c1"]
    print(f"C1 at tt: card {found * 1e12:.5f} pF, from its units, devices and wiring {hand * 1e12:.5f} pF")
    assert found == pytest.approx(hand, rel=1e-12)


def test_co_and_the_conductances_come_from_the_design_file(design):
    print("holding Co, g1 and g2 of every card to the design file")
    for corner in model.CORNERS:
        values, figures = design["values"], design["figures"][corner]
        found = model.card(design, corner)
        assert found["co"] == pytest.approx(values["co_units"] * figures["unit_cap"], rel=1e-12)
        assert (found["g1"], found["g2"]) == (figures["g1"], figures["g2"])
        print(f"  {corner}: Co {found['co'] * 1e12:.4f} pF, g1 {found['g1']:.4g} S, g2 {found['g2']:.4g} S")


def test_a_bank_row_scales_the_unit_by_its_area(design):
    row = dict(design["bank"][0])
    found = model.card(design, "tt", bank=row)
    unit = design["figures"]["tt"]["unit_cap"] * (row["cap_unit_um"] / design["values"]["cap_unit"]) ** 2
    print(f"bank channel 0: {row['c1_units']} units of {row['cap_unit_um']} um in C1, Co {row['co_units']} units")
    assert found["co"] == pytest.approx(row["co_units"] * unit, rel=1e-12)
    assert found["c1"] > model.card(design, "tt")["c1"]


def test_the_card_names_every_parameter_of_the_model_once():
    declared = PARAMETER.findall(model.SOURCE.read_text())
    print(f"{len(declared)} parameters declared in views/veriloga/channel.va")
    assert sorted(declared) == sorted(model.PARAMETERS)
    assert len(set(declared)) == len(declared)


def test_the_card_text_lists_the_parameters_in_order(design):
    text = model.card_text("channel_tt", model.card(design, "tt"))
    names = re.findall(r"^\+ (\w+)=", text, re.MULTILINE)
    print(f"card: {text.splitlines()[0]} and {len(names)} parameters")
    assert text.startswith(f".model channel_tt {model.MODULE}\n")
    assert names == list(model.PARAMETERS)


@pytest.mark.parametrize("slope,ratio", [(1.2, 0.05), (1.4, 0.5), (1.02, 3.0)])
def test_the_specific_current_is_recovered_from_two_slopes(slope, ratio):
    current = 2e-9
    specific = current / ratio
    local = [slope * model.slope_growth(math.sqrt(k * current / specific)) for k in (1, 2)]
    print(f"slope {slope}, I/Is {ratio}: local slopes {local[0]:.5f} and {local[1]:.5f}")
    found = model.specific(local[0], local[1], current)
    assert found[0] == pytest.approx(slope, rel=1e-6)
    assert found[1] == pytest.approx(specific, rel=1e-6)


def test_a_slope_that_does_not_grow_or_grows_too_fast_fails():
    print("fitting slopes that stay, fall, grow by sqrt(2) and are not numbers")
    for pair in ((1.5, 1.5), (1.5, 1.4), (1.0, math.sqrt(2.0))):
        with pytest.raises(ModelError, match="grows by"):
            model.specific(*pair, 1e-9)
    for pair in ((1.5, float("nan")), (-1.5, 1.6), (1.5, True)):
        with pytest.raises(ModelError, match="positive numbers"):
            model.specific(*pair, 1e-9)


def test_a_deck_mark_without_a_value_or_a_value_without_a_mark_fails():
    print("filling a deck with a mark too many and a mark too few")
    with pytest.raises(ModelError, match="marks"):
        model.fill("nchan vdd 0 ibias bp out @MODEL@ @CARD@\n", {"MODEL": "channel_tt"})
    with pytest.raises(ModelError, match="marks"):
        model.fill("nchan vdd 0 ibias bp out @MODEL@\n", {"MODEL": "channel_tt", "CARD": "card.inc"})
    assert model.fill("x @MODEL@\n", {"MODEL": "channel_tt"}) == "x channel_tt\n"


def test_the_tone_shift_refuses_a_falling_or_moving_output():
    rest = {"out_rest_v": 0.386, "out_early_v": 0.43, "out_late_v": 0.43}
    print("judging a settled tone, one below the rest and one still moving")
    assert model.tone_shift(rest) == pytest.approx(0.044)
    with pytest.raises(ModelError, match="does not rise"):
        model.tone_shift(dict(rest, out_late_v=0.38, out_early_v=0.38))
    with pytest.raises(ModelError, match="moved"):
        model.tone_shift(dict(rest, out_early_v=0.4295))


def test_the_script_writes_three_cards(tmp_path):
    out = tmp_path / "channel.inc"
    print("running scripts/model_card.py on the built design file")
    result = subprocess.run([sys.executable, "scripts/model_card.py", "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert re.findall(r"^\.model (\S+) ", out.read_text(), re.MULTILINE) == ["channel_tt", "channel_ss", "channel_ff"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"values": {}}))
    result = subprocess.run([sys.executable, "scripts/model_card.py", "--design", str(bad), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "model card:" in result.stderr
