"""Headroom check"""
import math

import pytest

from rufmatch import spice
from rufmatch.sizing import headroom
from rufmatch.sizing.devices import thermal_voltage

BLOCK = {
    "ports": ["vdd", "vss"],
    "devices": [
        {"name": "MN", "model": "sg13_hv_nmos", "d": "a", "g": "a", "s": "vss"},
        {"name": "MP", "model": "sg13_lv_pmos", "d": "b", "g": "b", "s": "vdd"},
    ],
}


def table_for(vds_n, vsd_p):
    return headroom.drain_source(BLOCK, {"vss": 0.0, "vdd": 1.2, "a": vds_n, "b": 1.2 - vsd_p})


def test_just_past_four_thermal_voltages_in_each_direction():
    limit = headroom.MINIMUM_VT * thermal_voltage(27)
    assert headroom.shortfalls(table_for(limit + 1e-4, limit + 1e-4), 27) == {}
    assert set(headroom.shortfalls(table_for(limit - 1e-4, limit + 1e-4), 27)) == {"MN"}
    assert set(headroom.shortfalls(table_for(limit + 1e-4, limit - 1e-4), 27)) == {"MP"}


def test_limit_follows_temperature():
    vds = 4 * thermal_voltage(27) + 1e-3
    assert headroom.shortfalls(table_for(vds, 0.5), 27) == {}
    assert set(headroom.shortfalls(table_for(vds, 0.5), 70)) == {"MN"}


def test_garbled_voltage_fails():
    assert set(headroom.shortfalls(table_for(math.nan, 0.5), 27)) == {"MN"}


def test_missing_net_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.drain_source(BLOCK, {"vss": 0.0, "vdd": 1.2, "a": 0.3})


def test_missing_model_file_fails(tmp_path):
    print("asking for models in an empty folder")
    with pytest.raises(spice.SpiceError):
        spice.header("tt", 27, models=tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setattr(spice, "KIT", "nokit")
    with pytest.raises(spice.SpiceError):
        spice.header("tt", 27)


def test_design_file_records_headroom(design):
    for row in design["headroom"]:
        print(f"  {row['corner']} {row['temp']} C {row['vdd']} V: least {row['least_device']} {row['least_v']:.3f} V")
        assert row["short"] == {}
        assert row["least_v"] >= row["limit_v"]


def test_skipped_device_is_recorded_not_held(run_folder):
    print("checking a block whose off device sits at zero VDS, once held and once skipped")
    block = {"ports": ["vdd", "vss"],
             "devices": [{"name": "MN", "model": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "ng": 1, "units": 1,
                          "series": 1, "d": "vss", "g": "vss", "s": "vss", "b": "vss"},
                         {"name": "MP", "model": "sg13_hv_pmos", "w": 1.0, "l": 1.0, "ng": 1, "units": 1,
                          "series": 1, "d": "a", "g": "a", "s": "vdd", "b": "vdd"},
                         {"name": "MD", "model": "sg13_hv_nmos", "w": 1.0, "l": 1.0, "ng": 1, "units": 1,
                          "series": 1, "d": "a", "g": "a", "s": "vss", "b": "vss"}]}
    with pytest.raises(headroom.HeadroomError):
        headroom.check(block, "pair", [("tt", 27, 1.2)], run_folder / "held")
    report = headroom.check(block, "pair", [("tt", 27, 1.2)], run_folder / "skipped", skip=("MN",))
    print(f"  least held {report[0]['least_device']}, skipped {report[0]['skipped']}")
    assert report[0]["short"] == {} and report[0]["skipped"]["MN"] == 0.0


def test_design_file_holds_every_corner_cold_and_hot(design):
    seen = {(row["corner"], row["temp"], row["vdd"]) for row in design["headroom"]}
    for corner in ("tt", "ss", "ff"):
        for temp in (0, 27, 70):
            assert (corner, temp, 1.2) in seen
    assert ("ss", 0, 1.08) in seen
