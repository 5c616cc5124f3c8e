"""Records of the bench runs"""
import json

import pytest

from rufmatch import records

ENV = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "0.0", "SIGNOFF_VDD": "1.08",
       "SIGNOFF_SEED": "12"}


def env(tmp_path, **changes):
    return {**ENV, "RUFMATCH_RECORDS": str(tmp_path), **changes}


def test_a_solved_run_is_filed_by_its_point(tmp_path):
    print("filing a solved shift run of ss, 0 C, 1.08 V, seed 12")
    path = records.write("shift", env(tmp_path), {"zero_shift_pct": -1.5, "v0_v": 0.43})
    print(f"  {path.relative_to(tmp_path)}")
    assert path == tmp_path / "shift" / "ss_temp0_vdd1.08_seed12.json"
    record = records.read(path)
    assert record["solved"] and record["error"] is None and record["seed"] == 12
    assert (record["temp"], record["vdd"]) == (0.0, 1.08) and record["figures"]["zero_shift_pct"] == -1.5
    assert records.read_bench("shift", tmp_path) == [record]


def test_a_nominal_run_has_no_seed(tmp_path):
    print("filing a run without SIGNOFF_SEED")
    path = records.write("ac", env(tmp_path, SIGNOFF_SEED=""), {"f0_hz": 1025.2})
    assert path.name == "ss_temp0_vdd1.08_seednone.json" and records.read(path)["seed"] is None


def test_a_run_of_a_bench_with_its_own_parameters_is_filed_under_them(tmp_path):
    print("filing two consonant runs of one corner that differ in their input")
    parameters = {"consonant": 3, "level_db": -6.0, "noise_seed": 1}
    path = records.write("consonant", env(tmp_path, SIGNOFF_SEED=""), {"channel_mean_v": 0.01}, None, parameters)
    other = records.write("consonant", env(tmp_path, SIGNOFF_SEED=""), {"channel_mean_v": 0.02}, None,
                          dict(parameters, consonant=4))
    print(f"  {path.name}, {other.name}")
    assert path.name == "ss_temp0_vdd1.08_seednone_consonant3_level_db-6_noise_seed1.json"
    assert records.read(path)["parameters"] == parameters and path != other


def test_a_record_with_garbled_parameters_is_refused(tmp_path):
    path = records.write("consonant", env(tmp_path), {"channel_mean_v": 0.01}, None, {"consonant": 3})
    for garbled in ('"consonant": "three"', '"consonant": NaN', '"consonant": true'):
        print(f"a record with parameters {{{garbled}}}")
        path.write_text(path.read_text().replace('"consonant": 3', garbled))
        with pytest.raises(records.RecordError, match="parameters"):
            records.read(path)
        path.write_text(path.read_text().replace(garbled, '"consonant": 3'))


@pytest.mark.parametrize("figures, error", [(None, "no solution"), ({}, None), ({"f0_hz": 1.0}, "late failure")])
def test_a_failed_run_is_filed_unsolved(tmp_path, figures, error):
    print(f"filing a run with figures {figures} and error {error!r}")
    record = records.read(records.write("ac", env(tmp_path), figures, error))
    print(f"  {record['error']}")
    assert not record["solved"] and record["error"]


def test_the_figures_of_printed_lines():
    print("parsing printed figure lines with a stray line between them")
    assert records.parse_figures(["f0_hz =  1.040274e+03", "powerup: note", "q = 5.25"]) == \
        {"f0_hz": 1040.274, "q": 5.25}


@pytest.mark.parametrize("change", [{"SIGNOFF_CORNER": ""}, {"SIGNOFF_TEMP": ""}, {"SIGNOFF_VDD": "high"},
                                    {"SIGNOFF_SEED": "seven"}])
def test_a_run_without_its_point_files_nothing(tmp_path, change):
    print(f"filing a run with {change}")
    with pytest.raises(records.RecordError) as error:
        records.write("ac", env(tmp_path, **change), {"f0_hz": 1.0})
    print(f"  {error.value}")
    assert not list(tmp_path.rglob("*.json"))
    assert "no record of the run" in records.file("ac", env(tmp_path, **change), {"f0_hz": 1.0})


def test_a_record_that_cannot_be_written_is_reported(tmp_path):
    print("filing a run where the records folder is a file")
    (tmp_path / "taken").write_text("")
    problem = records.file("ac", env(tmp_path, RUFMATCH_RECORDS=str(tmp_path / "taken")), {"f0_hz": 1.0})
    print(f"  {problem}")
    assert problem.startswith("no record of the run")
    assert records.file("ac", env(tmp_path), {"f0_hz": 1.0}) is None


@pytest.mark.parametrize("damage", ["garbled", "no seed field", "nan figure", "solved without figures",
                                    "unsolved without error", "text seed"])
def test_a_damaged_record_fails(tmp_path, damage):
    print(f"reading a record that is {damage}")
    path = records.write("ac", env(tmp_path), {"f0_hz": 1025.2})
    record = json.loads(path.read_text())
    if damage == "garbled":
        path.write_text(path.read_text()[:40])
    else:
        if damage == "no seed field":
            del record["seed"]
        elif damage == "nan figure":
            record["figures"]["f0_hz"] = float("nan")
        elif damage == "solved without figures":
            record["figures"] = {}
        elif damage == "unsolved without error":
            record["solved"] = False
        elif damage == "text seed":
            record["seed"] = "12"
        path.write_text(json.dumps(record))
    with pytest.raises(records.RecordError) as error:
        records.read(path)
    print(f"  {error.value}")
    assert path.name in str(error.value)


def test_clearing_removes_only_that_bench(tmp_path):
    print("clearing the ac records beside a shift record")
    records.write("ac", env(tmp_path), {"f0_hz": 1.0})
    records.write("shift", env(tmp_path), {"zero_shift_pct": 1.0})
    records.clear("ac", tmp_path)
    assert not records.read_bench("ac", tmp_path) and len(records.read_bench("shift", tmp_path)) == 1
