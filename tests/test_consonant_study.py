"""Consonant study: its records, sets and seeds"""
import pytest

from rufmatch import consonant_study as study_code
from rufmatch import records
from rufmatch.consonant_study import Point

COUNT = 3


def env(folder, corner):
    return {records.VARIABLE: str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_SEED": ""}


def file(folder, point, channel, reference, error=None):
    figures = None if error else {"channel_mean_v": channel, "reference_mean_v": reference}
    return records.write(study_code.BENCH, env(folder, point.corner), figures, error,
                         {"consonant": point.consonant, "level_db": point.level_db, "noise_seed": point.noise_seed})


def points():
    return [p for run in study_code.runs(COUNT) for p in run.points()]


def full(folder, means=lambda p: (0.010, 0.020)):
    for point in points():
        file(folder, point, *means(point))
    return study_code.load(folder, points())


def test_every_point_asked_for_is_read(tmp_path):
    study = full(tmp_path)
    print(f"{len(study)} points, problems: {study_code.failing(study)}")
    assert len(study) == 3 * COUNT * 2 + 3 * 4
    assert not study_code.failing(study)
    assert study_code.record_path(tmp_path, Point("ss", 2, -6.0, 1)).is_file()


def test_a_missing_unsolved_or_foreign_record_is_a_problem(tmp_path):
    study = full(tmp_path)
    missing, unsolved, foreign = Point("tt", 2, -6.0, 1), Point("ff", 1, 0.0, 3), Point("ss", 3, 0.0, 1)
    study_code.record_path(tmp_path, missing).unlink()
    file(tmp_path, unsolved, 0, 0, error="no solution")
    path = study_code.record_path(tmp_path, foreign)
    path.write_text(path.read_text().replace('"consonant": 3', '"consonant": 2'))
    problems = study_code.failing(study_code.load(tmp_path, points()))
    print("\n".join(problems))
    assert len(problems) == 3
    assert any(str(missing) in p and "no record" in p for p in problems)
    assert any(str(unsolved) in p and "unsolved" in p for p in problems)
    assert any(str(foreign) in p and "another point" in p for p in problems)


def test_a_garbled_record_is_a_problem(tmp_path):
    full(tmp_path)
    study_code.record_path(tmp_path, Point("tt", 1, 0.0, 1)).write_text("{ not json")
    problems = study_code.failing(study_code.load(tmp_path, points()))
    print("\n".join(problems))
    assert len(problems) == 1 and "cannot be read" in problems[0]


def test_the_set_deviation_takes_the_worst_consonant_in_either_order(tmp_path):
    def first(point):
        return (0.005, 0.020) if point.consonant == 1 else (0.018, 0.019)

    def last(point):
        return (0.005, 0.020) if point.consonant == COUNT else (0.018, 0.019)

    for name, means in (("first", first), ("last", last)):
        found = study_code.deviations(full(tmp_path / name, means), COUNT)
        print(f"worst consonant {name}: {found[('tt', 0.0)]:.3f} %")
        assert found[("tt", 0.0)] == pytest.approx(75.0)


def test_a_set_under_the_floor_has_no_deviation(tmp_path):
    floor = study_code.FLOOR_V
    study = full(tmp_path, lambda p: (0.0003, floor * 0.999) if p.level_db < 0 else (0.0003, floor * 1.001))
    found = study_code.deviations(study, COUNT)
    print(found)
    assert isinstance(found[("tt", 0.0)], float)
    assert "below the floor" in found[("tt", -6.0)]


def test_a_set_with_a_missing_consonant_has_no_deviation(tmp_path):
    full(tmp_path)
    study_code.record_path(tmp_path, Point("ff", 2, 0.0, 1)).unlink()
    found = study_code.deviations(study_code.load(tmp_path, points()), COUNT)
    print(found[("ff", 0.0)])
    assert found[("ff", 0.0)] == f"1 of {COUNT} consonants have no means"


def test_the_spread_over_seeds(tmp_path):
    study = full(tmp_path, lambda p: (0.010 + 0.001 * p.noise_seed, 0.020))
    values = study_code.spread(study)["ss"]
    print(values, study_code.statistics(list(values.values())))
    assert values == pytest.approx({s: 100 * (0.010 - 0.001 * s) / 0.020 for s in study_code.SEEDS})
    mean, least, greatest, sigma = study_code.statistics(list(values.values()))
    assert (least, greatest) == pytest.approx((25.0, 45.0)) and mean == pytest.approx(35.0)
    assert sigma == pytest.approx(7.905694, rel=1e-6)
    assert study_code.statistics([1.0, "no means"]) is None


def test_state_equation_one_is_linear_at_a_small_level(design):
    from rufmatch import consonants

    print("integrating (1) and its linear form under KA (initial) 40 dB below the tone's level, 15 ms")
    ka = consonants.find(consonants.read_table(), "KA (initial)")
    found = study_code.state_analysis(design, ka, "tt", level_db=-40.0, settle=0.005, window=0.01)
    print(f"  up {found['nonlinear_up_v'] * 1e6:.1f} uV against {found['linear_up_v'] * 1e6:.1f} uV, "
          f"down {found['nonlinear_down_v'] * 1e6:.1f} uV against {found['linear_down_v'] * 1e6:.1f} uV, "
          f"I7 {found['channel_i7_a']:.3g} A")
    assert found["nonlinear_up_v"] == pytest.approx(found["linear_up_v"], rel=0.02)
    assert found["nonlinear_down_v"] == pytest.approx(found["linear_down_v"], rel=0.02)
    assert found["channel_i7_a"] == 0 and found["current_deviation_pct"] is None


def test_the_page_holds_every_table(tmp_path):
    from rufmatch import consonants

    table = consonants.read_table()[:COUNT]
    study = full(tmp_path)
    analysis = {("tt", 0.0): {"nonlinear_up_v": 0.0135, "nonlinear_down_v": -0.0169, "linear_up_v": 0.0256,
                              "linear_down_v": -0.0261, "channel_i7_a": 2.7e-11, "reference_i7_a": 5.0e-11,
                              "current_deviation_pct": 46.0, "channel_out_v": 0.026, "reference_out_v": 0.039,
                              "output_deviation_pct": 33.2}}
    page = study_code.document(study, table, ".. notice", [("set", ["signoff", "sim"])], 5, analysis)
    print(page[:400])
    for title in ("Runs of this study", "deviation_pct of the whole set", "Rectified means at 0 dB",
                  "Rectified means at -6 dB", "over noise seeds", "State equation (1)"):
        assert title in page
    assert "KA (initial)" in page and "50.0" in page


def test_the_analysis_page_takes_the_worst_consonant(tmp_path):
    from rufmatch import consonants

    table = consonants.read_table()[:2]
    found = {}
    for corner in study_code.CORNERS:
        for k, consonant in enumerate(table):
            found[(corner, consonant.name)] = {"channel_out_v": 0.010 + 0.030 * k, "reference_out_v": 0.020,
                                               "nonlinear_up_v": 0.01, "nonlinear_down_v": -0.02,
                                               "linear_up_v": 0.02, "linear_down_v": -0.02}
    value = study_code.analysis_deviation(found, table, "ss")
    print(f"channel estimates 10 mV and 40 mV against 20 mV: {value:.1f} %")
    assert value == pytest.approx(100.0)
    page = study_code.analysis_page(found, table, ".. notice")
    assert "100.0" in page and "KA (tense)" in page
    for key in found:
        found[key]["reference_out_v"] = 0.0005
    assert "below the floor" in study_code.analysis_deviation(found, table, "tt")
