"""Paper design of the channel bank"""
import math

import pytest

from rufmatch.sizing import bank, mel

# Round values near those of the reference channel
REFERENCE = {
    "f_ref_hz": 1043.35, "ibias_a": 1e-9,
    "currents_a": {"I_D0": 2.5e-9, "I_E0": 0.2e-9, "I_K": 0.1e-9},
    "iq_a": 8e-9, "c1_units": 10, "c2_units": 40, "co_units": 58,
    "cap_unit_um": 10.0, "unit_cap_f": 0.152e-12, "fc_hz": 50.0,
    "device_area_um2": 15000.0, "place_um2": 150.0, "dummy_ring": 1,
}
CENTRES = mel.centres()
Q_DESIGN = mel.design_q(CENTRES, 6)


def rows_for(reference=REFERENCE, centres=CENTRES):
    print(f"building the bank of {len(centres)} channels")
    return bank.table(centres, Q_DESIGN, reference)


def test_sixteen_rows_and_the_reference_row():
    rows = rows_for()
    assert len(rows) == 16
    row = rows[6]
    print(f"  reference row: {row['centre_hz']:.2f} Hz, ibias {row['ibias_a'] * 1e9:.4f} nA, "
          f"area {row['area_um2']:.0f} um2, floor {row['floor']}")
    assert row["centre_hz"] == pytest.approx(REFERENCE["f_ref_hz"], abs=0.005)
    assert row["floor"] == "both"
    assert row["ibias_a"] == pytest.approx(REFERENCE["ibias_a"], rel=1e-6)
    for name, value in REFERENCE["currents_a"].items():
        assert row["currents_a"][name] == pytest.approx(value, rel=1e-6)
    assert (row["c1_units"], row["c2_units"], row["co_units"]) == (10, 40, 58)
    assert row["cap_unit_um"] == REFERENCE["cap_unit_um"]
    assert row["c1_f"] == pytest.approx(10 * REFERENCE["unit_cap_f"])
    assert row["co_f"] == pytest.approx(58 * REFERENCE["unit_cap_f"])
    assert row["fc_hz"] == pytest.approx(REFERENCE["fc_hz"], rel=1e-6)
    assert row["iq_a"] == pytest.approx(REFERENCE["iq_a"], rel=1e-6)

    # check the area against its formula: 108 units on 11 by 10 places, one dummy ring
    assert row["area_um2"] == pytest.approx(13 * 12 * 150.0)
    assert row["q_own"] == pytest.approx(5.428, abs=0.0005)


def test_scaling_law_holds_and_the_trim_lands_each_centre():
    rows = rows_for()
    law = REFERENCE["f_ref_hz"] * 10 * REFERENCE["unit_cap_f"] / REFERENCE["ibias_a"]
    for row in rows:
        error = row["centre_hz"] * row["c1_f"] / row["ibias_a"] / law - 1
        print(f"  channel {row['index']}: {row['centre_hz']:.1f} Hz, C1 {row['c1_units']} units of "
              f"{row['cap_unit_um']:.2f} um, ibias {row['ibias_a'] * 1e9:.3f} nA, error {100 * error:+.3f} %")
        assert abs(error) <= 0.005
        assert row["c2_f"] == pytest.approx(4 * row["c1_f"])
        assert row["currents_a"]["I_D0"] / row["currents_a"]["I_E0"] == pytest.approx(12.5)

        # hold both floors
        assert row["ibias_a"] >= REFERENCE["ibias_a"] * (1 - 1e-6)
        assert row["c1_units"] >= REFERENCE["c1_units"]
        assert round(row["cap_unit_um"] * 100) == pytest.approx(row["cap_unit_um"] * 100, abs=1e-6)
    assert [row["floor"] for row in rows[:6]] == ["ibias"] * 6
    assert [row["floor"] for row in rows[7:]] == ["C1"] * 9


@pytest.mark.parametrize("row_name, key, argument", [("area", "area_um2", "area_max_um2"),
                                                     ("quiescent_current", "iq_a", "iq_max_a")])
def test_channel_just_past_each_row_is_flagged(row_name, key, argument):
    rows = rows_for()
    worst = max(rows, key=lambda r: r[key])
    value = worst[key]
    print(f"  {row_name}: worst channel {worst['index']} at {value:.4g}")

    # put the limit just under and just over the worst value
    past = bank.limits(rows, **{argument: value * (1 - 1e-6)})
    inside = bank.limits(rows, **{argument: value * (1 + 1e-6)})
    assert past["rows"][row_name]["over"] == [worst["index"]]
    assert past["channels"][worst["index"]][row_name] == "over"
    assert inside["rows"][row_name]["over"] == []
    assert inside["channels"][worst["index"]][row_name] == "tight"

    # put the tight share just under and just over the worst value
    near = bank.limits(rows, **{argument: value / 0.8 * (1 - 1e-6)})
    clear = bank.limits(rows, **{argument: value / 0.8 * (1 + 1e-6)})
    assert near["channels"][worst["index"]][row_name] == "tight"
    assert clear["channels"][worst["index"]][row_name] is None


def test_worst_channel_is_the_same_in_both_orders():
    # raise the supply current so that the two highest channels break the current row
    rows = rows_for(dict(REFERENCE, iq_a=30e-9))
    for order in (rows, rows[::-1]):
        report = bank.limits(order)
        area, current = report["rows"]["area"], report["rows"]["quiescent_current"]
        print(f"  order from channel {order[0]['index']}: area over {area['over']}, worst {area['worst']['index']}; "
              f"current over {current['over']}, worst {current['worst']['index']}")
        assert area["over"] == [0, 1] and area["worst"]["index"] == 0
        assert current["over"] == [14, 15] and current["worst"]["index"] == 15
        assert rows[0]["area_um2"] != rows[1]["area_um2"]
        assert rows[14]["iq_a"] != rows[15]["iq_a"]


def test_channel_over_the_area_row_gets_the_bias_that_fits():
    rows = rows_for()
    report = bank.limits(rows)
    assert report["rows"]["area"]["over"]
    for index in report["rows"]["area"]["over"]:
        fit, row = report["channels"][index]["fit"], rows[index]
        print(f"  channel {index}: {row['area_um2']:.0f} um2 at {row['ibias_a'] * 1e9:.3f} nA, "
              f"fits at {fit['ibias_a'] * 1e9:.3f} nA with {fit['c1_units']} C1 units ({fit['area_um2']:.0f} um2)")
        assert fit["area_um2"] <= 40000
        assert fit["ibias_a"] < REFERENCE["ibias_a"]
        assert fit["breaks"] == ["ibias"]

        # check that one more unit of C1 would not fit
        units = fit["c1_units"] + 1
        co_units = round(row["co_units"] * units / row["c1_units"])
        assert bank.array_area(5 * units + co_units, 1, row["place_um2"]) > 40000
    assert all(c["fit"] is None for c in report["channels"] if c["area"] != "over")


def test_no_fit_when_the_device_rows_alone_are_too_large():
    rows = rows_for(dict(REFERENCE, device_area_um2=45000.0))
    report = bank.limits(rows)
    print(f"  area over {report['rows']['area']['over']}")
    assert len(report["rows"]["area"]["over"]) == 16
    assert all(c["fit"] is None for c in report["channels"])


def without(key):
    return {k: v for k, v in REFERENCE.items() if k != key}


@pytest.mark.parametrize("reference, centres, message", [
    (without("unit_cap_f"), CENTRES, "unit_cap_f"),
    (dict(REFERENCE, currents_a={"I_D0": 2.5e-9, "I_E0": -0.2e-9, "I_K": 0.1e-9}), CENTRES, "I_E0"),
    (dict(REFERENCE, currents_a={"I_D0": 2.5e-9, "I_E0": 0.2e-9}), CENTRES, "I_K"),
    (dict(REFERENCE, ibias_a=math.nan), CENTRES, "ibias_a"),
    (dict(REFERENCE, c1_units=10.0), CENTRES, "c1_units"),
    (dict(REFERENCE, c2_units=35), CENTRES, "multiple"),
    (REFERENCE, CENTRES[:5] + [CENTRES[6], CENTRES[5]] + CENTRES[7:], "rising"),
    (REFERENCE, [c * 1.05 for c in CENTRES], "not one of"),
])
def test_garbled_reference_fails(reference, centres, message):
    print(f"  expecting an error that names {message}")
    with pytest.raises(ValueError, match=message):
        bank.table(centres, Q_DESIGN, reference)


def test_garbled_rows_fail():
    rows = rows_for()
    broken = [dict(rows[0], iq_a=-1e-9)] + rows[1:]
    missing = [{k: v for k, v in rows[0].items() if k != "area_um2"}] + rows[1:]
    for garbled in (broken, missing, [], rows[:3] + rows[2:]):
        with pytest.raises(ValueError):
            bank.limits(garbled)
    with pytest.raises(ValueError):
        bank.limits(rows, tight=1.0)


def test_rst_has_one_line_a_channel():
    rows = rows_for()
    text = bank.rst(rows)
    items = [line for line in text.splitlines() if line.startswith("   * - ")]
    cells = text.count("\n     -") + len(items)
    print(f"  {len(items)} table rows, {cells} cells")
    assert text.startswith(".. list-table::")
    assert len(items) == 17
    assert cells == 17 * 22
    assert "area over" in text and "1043.4" in text
