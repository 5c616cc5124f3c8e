"""Comparison of the model with the extracted channel"""
import math

import pytest

from conftest import ROOT
from rufmatch.views import compare
from rufmatch.views.model import ModelError

CHANNEL = {"f0_hz": 1000.0, "q": 5.0, "peak_ohm": 1e8, "out_v": 0.4, "tone_shift_v": 0.05, "ripple_pct": 45.0,
           "iq_na": 7.0, "bp_v": 0.5}


def rows_by_name(model):
    return {row["figure"]: row for row in compare.compare(model, CHANNEL)}


def test_equal_figures_lie_within_every_band():
    print("comparing the extracted figures with themselves")
    rows = rows_by_name(dict(CHANNEL))
    assert all(row["within"] and row["difference"] == 0 for row in rows.values())
    assert list(rows) == ["f0_hz", "q", "peak_db", "out_v", "tone_shift_v", "ripple_pct", "iq_na", "bp_v"]


@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_its_band_is_out_and_just_inside_is_in(sign):
    steps = {
        "f0_hz": lambda past: CHANNEL["f0_hz"] * (1 + sign * (0.03 + past)),
        "q": lambda past: CHANNEL["q"] * (1 + sign * (0.05 + past)),
        "peak_db": lambda past: CHANNEL["peak_ohm"] * 10 ** (sign * (0.5 + past) / 20),
        "out_v": lambda past: CHANNEL["out_v"] + sign * (0.010 + past),
        "tone_shift_v": lambda past: CHANNEL["tone_shift_v"] * (1 + sign * (0.15 + past)),
        "ripple_pct": lambda past: CHANNEL["ripple_pct"] * (1 + sign * (0.20 + past)),
        "iq_na": lambda past: CHANNEL["iq_na"] * (1 + sign * (0.02 + past)),
        "bp_v": lambda past: CHANNEL["bp_v"] + sign * (0.010 + past),
    }
    for name, value in steps.items():
        key = "peak_ohm" if name == "peak_db" else name
        outside = rows_by_name(dict(CHANNEL, **{key: value(1e-4)}))[name]
        inside = rows_by_name(dict(CHANNEL, **{key: value(-1e-4)}))[name]
        print(f"  {name} {'above' if sign > 0 else 'below'}: {compare.describe(outside)}")
        assert not outside["within"] and inside["within"]
        assert math.copysign(1, outside["difference"]) == sign


def test_the_other_figures_stay_within_when_one_misses():
    print("moving f0 alone out of its band")
    rows = rows_by_name(dict(CHANNEL, f0_hz=1100.0))
    assert [name for name, row in rows.items() if not row["within"]] == ["f0_hz"]


def test_a_missing_or_non_finite_or_non_positive_figure_fails():
    print("comparing without Q, with a NaN rest output and with a negative peak")
    with pytest.raises(ModelError, match="q is missing"):
        compare.compare({k: v for k, v in CHANNEL.items() if k != "q"}, CHANNEL)
    with pytest.raises(ModelError, match="out_v is missing"):
        compare.compare(dict(CHANNEL, out_v=float("nan")), CHANNEL)
    with pytest.raises(ModelError, match="must be positive"):
        compare.compare(dict(CHANNEL, peak_ohm=-1e8), CHANNEL)


def test_describe_prints_both_values():
    line = compare.describe(rows_by_name(dict(CHANNEL, out_v=0.412))["out_v"])
    print(f"  {line}")
    assert "model 0.412 V" in line and "extracted 0.4 V" in line and "+12.000 mV" in line


def write_run(folder, values=None, logs=None):
    """A sign-off run folder with a values table and the three benches' logs at tt."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values if values is not None else
                                     "row,where,value,unit,netlist\ncentre_frequency,tt,1025.175,Hz,layout\n"
                                     "centre_frequency,ss,934.358,Hz,layout\nq,tt,5.33935,,layout\n")
    texts = {"ac": "peak_ohm = 1.32758E+08\nf0_hz               =  1.025175e+03\n",
             "op": "iq_na = 6.9963\nbp_v = 0.49786\nout_v = 0.386077\n",
             "tone": "  nominal read\ntone_shift_v = 0.0508208\nripple_pct = 45.27437585\n"}
    texts.update(logs or {})
    for bench, text in texts.items():
        (spec / bench / "tt").mkdir(parents=True)
        (spec / bench / "tt" / "command.log").write_text(text)


def test_the_extracted_figures_are_read_from_the_table_and_the_logs(tmp_path):
    write_run(tmp_path)
    found = compare.extracted(tmp_path, "tt")
    print(f"  read {found}")
    assert found == {"f0_hz": 1025.175, "q": 5.33935, "peak_ohm": 1.32758e8, "out_v": 0.386077, "iq_na": 6.9963,
                     "bp_v": 0.49786, "tone_shift_v": 0.0508208, "ripple_pct": 45.27437585}


@pytest.mark.parametrize("values,match", [
    ("row,where,value\ncentre_frequency,tt,1025\n", "expected one q at tt"),
    ("row,where,value\ncentre_frequency,tt,1025\ncentre_frequency,tt,1030\nq,tt,5.3\n", "one centre_frequency"),
    ("row,where,value\ncentre_frequency,tt,fast\nq,tt,5.3\n", "not a number"),
    ("row,value\ncentre_frequency,1025\n", "no row, where and value"),
])
def test_a_missing_repeated_or_garbled_table_value_fails(tmp_path, values, match):
    write_run(tmp_path, values=values)
    print(f"  reading a table that should fail with {match!r}")
    with pytest.raises(ModelError, match=match):
        compare.extracted(tmp_path, "tt")


@pytest.mark.parametrize("bench,text", [("ac", "f0_hz = 1025\n"),
                                        ("op", "iq_na = 7\nbp_v = 0.5\nout_v = 0.38\nout_v = 0.39\n"),
                                        ("tone", "tone_shift_v = nan\nripple_pct = 45\n")])
def test_a_missing_repeated_or_non_finite_logged_figure_fails(tmp_path, bench, text):
    write_run(tmp_path, logs={bench: text})
    print(f"  reading a {bench} log of {text.strip()!r}")
    with pytest.raises(ModelError, match="expected one finite"):
        compare.extracted(tmp_path, "tt")


def test_a_missing_log_or_table_fails(tmp_path):
    print("reading a run folder without its tone log, then without its table")
    write_run(tmp_path)
    (tmp_path / "spec" / "tone" / "tt" / "command.log").unlink()
    with pytest.raises(ModelError, match="is missing"):
        compare.extracted(tmp_path, "tt")
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(ModelError, match="is missing"):
        compare.extracted(tmp_path, "tt")


def test_the_bias_deck_changes_the_one_bias_line():
    text = (ROOT / "benches" / "ac.sp").read_text()
    deck = compare.bias_deck(text, 2e-9)
    print("writing the ac bench at 2 nA")
    assert "ibias ibias 0 dc 2e-09 pwl(0 0 {ramp} 2e-09)" in deck
    assert deck.replace("2e-09", "1n") == text
    with pytest.raises(ModelError, match="no single line"):
        compare.bias_deck(text.replace("dc 1n", "dc 1.5n"), 2e-9)
    line = "ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)\n"
    with pytest.raises(ModelError, match="no single line"):
        compare.bias_deck(text + line, 2e-9)
