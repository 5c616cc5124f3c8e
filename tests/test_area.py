"""Area estimate"""
import math

import pytest

from rufmatch.sizing import area, bank

BLOCK = {"devices": [{"w": 2.0, "l": 10.0, "units": 10, "series": 3}, {"w": 1.0, "l": 10.0, "units": 9, "series": 1}],
         "caps": [{"units": 10}, {"units": 40}]}


def test_estimate_against_hand_calculation():
    gate = 2 * 10 * 10 * 3 + 1 * 10 * 9
    columns, rows = bank.grid(50, area.RING)
    place = area.PLACE_UM2 * area.OVERHEAD
    hand = max(area.ROW_FACTOR * gate * area.OVERHEAD, columns * rows * place)
    found = area.estimate(BLOCK, 10.0)
    print(f"  {found['area_um2']:.0f} um2 against {hand:.0f} um2 from the formula ({columns} x {rows} places)")
    assert found["area_um2"] == pytest.approx(hand, rel=1e-9)


def test_larger_part_sets_the_area_in_both_orders():
    rows_heavy = dict(BLOCK, devices=BLOCK["devices"] * 20)
    caps_heavy = dict(BLOCK, caps=BLOCK["caps"] * 20)
    for block in (rows_heavy, caps_heavy):
        found = area.estimate(block, 10.0)
        print(f"  rows {found['device_area_um2']:.0f}, array {found['array_um2']:.0f}, area {found['area_um2']:.0f}")
        assert found["area_um2"] == max(found["device_area_um2"], found["array_um2"])
    assert area.estimate(rows_heavy, 10.0)["area_um2"] == area.estimate(rows_heavy, 10.0)["device_area_um2"]
    assert area.estimate(caps_heavy, 10.0)["area_um2"] == area.estimate(caps_heavy, 10.0)["array_um2"]


@pytest.mark.parametrize("side", [0.0, -5.0, math.nan])
def test_garbled_unit_side_fails(side):
    print(f"estimating with a unit side of {side}")
    with pytest.raises(ValueError):
        area.estimate(BLOCK, side)


def test_missing_device_size_fails():
    print("estimating a block whose device has no width")
    with pytest.raises(KeyError):
        area.estimate({"devices": [{"l": 10.0, "units": 1, "series": 1}], "caps": []}, 10.0)
