"""Crossing study of the channel"""
import json
import re
import shutil
from pathlib import Path

import pytest

from rufmatch import crossings, records, shift, spice
from rufmatch.crossings import Point, Run

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "crossings"

# The committed case is the single run
#   RUFMATCH_RECORDS=build/probe/case_records signoff sim signoff/crossings.toml ac_ptat op --corner ss
#       --samples 0 --at temp=70 --at vdd=1.32 -j 2 --out build/probe/case
# with its two records and an excerpt of each bench's command.log
CASE_POINT = Point("ss", 70.0, 1.32)
CASE_RUN = Run("case", ("ac_ptat", "op"), ("ss",), (70,), (1.32,))

# One point with every bench of the study's first run
POINT = Point("tt", 0.0, 1.08)
REFERENCE = Point("tt", 27.0, 1.08)
RUN = Run("one", ("ac", "ac_ptat", "op", "tone"), ("tt",), (0, 27), (1.08,))

AC = {"f0_hz": 1122.0, "q": 5.4, "peak_ohm": 1.3e8}
OP = {"iq_na": 6.99, "out_v": 0.43, "r_diode_pa": 0.001, "bias_diode_na": 1.0}
TONE = {"v0_nominal_v": 0.43, "vtone_nominal_v": 0.48, "tone_shift_v": 0.05, "moved_pct": 0.01, "ripple_pct": 45.0}


def ptat(point, **figures):
    return {"f0_hz": 1026.0, "q": 5.37, "bias_na": crossings.expected_bias_na(point.temp), **figures}


def env(where, point):
    return {"SIGNOFF_CORNER": point.corner, "SIGNOFF_PROCESS": point.corner[:2], "SIGNOFF_TEMP": f"{point.temp:g}",
            "SIGNOFF_VDD": f"{point.vdd:g}", "SIGNOFF_SEED": "", records.VARIABLE: str(where)}


def file(where, point, bench, figures=None, error=None):
    return records.write(bench, env(where, point), figures, error)


def filed(where, changes=None):
    """Records of every bench of RUN at both points, with some replaced as (figures, error)."""
    changes = changes or {}
    for point in RUN.points():
        for bench, figures in (("ac", AC), ("ac_ptat", ptat(point)), ("op", OP), ("tone", TONE)):
            figures, error = changes.get((point, bench), (figures, None))
            file(where, point, bench, figures, error)
    return crossings.load(where, [RUN])


def rules(stops, point=POINT):
    return [(stop.bench, stop.rule) for stop in stops if stop.point == point]


def test_a_point_inside_every_window_does_not_stop(tmp_path):
    print("judging tt 0 C 1.08 V with every figure inside its window")
    study = filed(tmp_path)
    assert crossings.judge(study) == [] and crossings.failing(study) == [] and crossings.bias_faults(study) == []


@pytest.mark.parametrize("figure, value, stops", [
    ("f0_hz", 886.84, True), ("f0_hz", 886.86, False), ("f0_hz", 1199.86, True), ("f0_hz", 1199.84, False),
    ("q", 4.342, True), ("q", 4.344, False), ("q", 6.514, True), ("q", 6.512, False)])
def test_ptat_window_edges(tmp_path, figure, value, stops):
    print(f"judging a PTAT {figure} of {value}")
    study = filed(tmp_path, {(POINT, "ac_ptat"): (ptat(POINT, **{figure: value}), None)})
    found = rules(crossings.judge(study))
    print(f"  {found}")
    rule = crossings.F0_OUT if figure == "f0_hz" else crossings.Q_OUT
    assert found == ([("ac_ptat", rule)] if stops else [])


def test_a_constant_bias_miss_is_listed_but_does_not_stop(tmp_path):
    print("judging a constant-bias f0 of 1274 Hz beside a PTAT f0 inside the window")
    study = filed(tmp_path, {(POINT, "ac"): ({**AC, "f0_hz": 1274.0}, None)})
    assert crossings.judge(study) == []
    misses = crossings.constant_misses(study)
    print(f"  {[(str(m['point']), m['f0_hz'], m['ratio']) for m in misses]}")
    assert [m["point"] for m in misses] == [POINT]
    assert misses[0]["ratio"] == pytest.approx(1274.0 / 1122.0)
    assert "1274.0" in crossings.miss_table(study) and "1026.0" in crossings.miss_table(study)


@pytest.mark.parametrize("tone, stops", [(0.43, True), (0.4299, True), (0.4301, False)])
def test_the_tone_output_must_lie_above_the_rest_output(tmp_path, tone, stops):
    print(f"judging a tone output of {tone} V over a rest output of 0.43 V")
    study = filed(tmp_path, {(POINT, "tone"): ({**TONE, "vtone_nominal_v": tone}, None)})
    found = rules(crossings.judge(study))
    print(f"  {found}")
    assert found == ([("tone", crossings.TONE_LOW)] if stops else [])


def test_a_refused_tone_stops_with_both_outputs(tmp_path):
    print("judging the record of a tone that the bench refused for an output below rest")
    record = {"v0_v": 0.43, "out_start_v": 0.43, "out_early_v": 0.4299, "out_late_v": 0.4299, "out_max_v": 0.431,
              "out_min_v": 0.429}
    with pytest.raises(shift.ShiftError) as refusal:
        shift.judge(record)
    print(f"  the bench says: {refusal.value}")
    study = filed(tmp_path, {(POINT, "tone"): (None, str(refusal.value))})
    stops = crossings.judge(study)
    print(f"  {[(s.rule, s.figure) for s in stops]}")
    assert rules(stops) == [("tone", crossings.TONE_LOW)]
    assert "0.429900" in stops[0].figure and "0.430000" in stops[0].figure
    assert "0.4299" in crossings.rest_table(study) and crossings.failing(study)


@pytest.mark.parametrize("bench", ["ac", "ac_ptat", "op", "tone"])
def test_an_unsolved_run_stops_and_fails_the_study(tmp_path, bench):
    print(f"judging an unsolved {bench} record")
    study = filed(tmp_path, {(POINT, bench): (None, "no solution by Newton from the end of any ramp")})
    assert rules(crossings.judge(study)) == [(bench, crossings.UNSOLVED)]
    failed = crossings.failing(study)
    print(f"  {failed}")
    assert len(failed) == 1 and str(POINT) in failed[0]


def test_a_missing_record_fails_naming_the_point(tmp_path):
    print("judging a study without the op record of tt 0 C 1.08 V")
    filed(tmp_path)
    (tmp_path / "op" / "tt_temp0_vdd1.08_seednone.json").unlink()
    study = crossings.load(tmp_path, [RUN])
    failed = crossings.failing(study)
    print(f"  {failed}")
    assert len(failed) == 1 and failed[0].startswith("op at tt 0 C 1.08 V: no record")
    assert rules(crossings.judge(study)) == [("op", crossings.NO_RECORD)]


@pytest.mark.parametrize("damage", ["garbled", "another point", "no f0"])
def test_a_damaged_record_fails_naming_the_point(tmp_path, damage):
    print(f"judging a study whose ac record of tt 0 C 1.08 V is {damage}")
    filed(tmp_path)
    path = tmp_path / "ac" / "tt_temp0_vdd1.08_seednone.json"
    record = json.loads(path.read_text())
    if damage == "garbled":
        path.write_text(path.read_text()[:50])
    elif damage == "another point":
        path.write_text(json.dumps({**record, "temp": 70.0}))
    else:
        del record["figures"]["f0_hz"]
        path.write_text(json.dumps(record))
    failed = crossings.failing(crossings.load(tmp_path, [RUN]))
    print(f"  {failed}")
    assert len(failed) == 1 and failed[0].startswith("ac at tt 0 C 1.08 V:")


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    pairs = [(1026.0, POINT), (1018.8, REFERENCE), (None, Point("ss", 0.0, 1.2))][::order]
    print(f"picking the least and greatest of {[(v, str(p)) for v, p in pairs]}")
    least, greatest = crossings.extremes(pairs)
    assert least == (1018.8, REFERENCE) and greatest == (1026.0, POINT)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    pairs = [(1100.0, POINT), (900.0, REFERENCE), (1043.0, Point("ss", 0.0, 1.2))][::order]
    print(f"picking the least margin to 886.85..1199.85 Hz of {[(v, str(p)) for v, p in pairs]}")
    assert crossings.worst(pairs, crossings.F0_WINDOW_HZ) == (900.0, REFERENCE)
    assert crossings.worst([(1199.5, POINT), (887.5, REFERENCE)][::order], crossings.F0_WINDOW_HZ) == \
        (1199.5, POINT)


def test_the_ratio_uses_the_same_corner_and_supply_at_27_c(tmp_path):
    print("taking the f0 ratio of tt 0 C 1.08 V")
    study = filed(tmp_path, {(REFERENCE, "ac"): ({**AC, "f0_hz": 1000.0}, None)})
    assert crossings.ratio(study, POINT, "ac") == (pytest.approx(1.122), None)
    assert crossings.ratio(study, POINT, "ac_ptat") == (pytest.approx(1.0), None)
    lone = crossings.load(tmp_path, [Run("cold", ("ac",), ("tt",), (0,), (1.08,))])
    assert crossings.ratio(lone, POINT, "ac") == (None, "no 27 C run")


def test_a_wrong_ptat_bias_is_a_fault(tmp_path):
    print("judging a PTAT record whose bias is the constant 1 nA at 0 C")
    study = filed(tmp_path, {(POINT, "ac_ptat"): (ptat(POINT, bias_na=1.0), None)})
    faults = crossings.bias_faults(study)
    print(f"  {faults}")
    assert len(faults) == 1 and faults[0].startswith("ac_ptat at tt 0 C 1.08 V")


def test_a_point_asked_twice_is_refused():
    print("listing two runs that ask for the same bench at the same point")
    with pytest.raises(crossings.CrossingError, match="ac at tt 27 C 1.2 V"):
        crossings.asked([Run("a", ("ac",), ("tt",), (27,), (1.2,)), Run("b", ("ac", "op"), ("tt",), (27,), (1.2,))])


def test_the_runs_cover_the_crossings():
    print("checking the points that the study asks for")
    pairs = set(crossings.asked())
    for corner in ("tt", "ss", "ff"):
        for temp in (0, 27, 70):
            for vdd in (1.08, 1.2, 1.32):
                point = Point(corner, float(temp), vdd)
                assert {(point, b) for b in ("ac", "ac_ptat", "op", "tone")} <= pairs
    for point in (Point("ss_bcs", 27.0, 1.2), Point("ff_wcs", 27.0, 1.2), Point("tt_bcs", 0.0, 1.2),
                  Point("tt_wcs", 70.0, 1.2)):
        assert {(point, b) for b in ("ac", "ac_ptat", "op")} <= pairs
    for point in (Point("ss", 0.0, 1.08), Point("ff", 70.0, 1.08)):
        assert {(point, "tone"), (point, "shift")} <= pairs
    command = crossings.RUNS[0].command(3)
    print(f"  {' '.join(command)}")
    assert command[:3] == ["signoff", "sim", "signoff/crossings.toml"]
    assert command[-4:] == ["-j", "3", "--out", "build/crossings/sim/process"]
    assert "--samples" in command and command[command.index("--samples") + 1] == "0"


def test_the_study_configuration_stands_apart():
    print("reading signoff/crossings.toml")
    text = (ROOT / "signoff" / "crossings.toml").read_text()
    assert "include" not in re.sub(r"#.*", "", text) and "[[spec]]" not in text
    corners = dict(re.findall(r'name = "(\w+)"\nprocess = "(\w+)"', text))
    assert corners == {"tt": "tt", "ss": "ss", "ff": "ff", "ss_bcs": "ss", "ff_wcs": "ff", "tt_bcs": "tt",
                       "tt_wcs": "tt"}
    assert "--diode-pa r" in text


@pytest.mark.parametrize("temp", [0, 70])
def test_the_ptat_source_of_the_bench(tmp_path, temp):
    bench = (ROOT / "benches" / "ac_ptat.sp").read_text().splitlines()
    sources = [line for line in bench if line.split()[:1] in (["vptat"], ["bptat"])]
    control = [line for line in bench if "bias_na" in line]
    assert len(sources) == 2 and len(control) == 2
    deck = "\n".join(["* PTAT source of the ac_ptat bench", ".param ramp=1m", f".temp {temp}", *sources,
                      "rload ibias 0 1meg", ".control", "op", *control, ".endc", ".end"]) + "\n"
    print(f"running ngspice on the B source of benches/ac_ptat.sp alone at {temp} C:\n{deck}")
    figures = spice.run(deck, tmp_path)
    expected = 1.0 * (temp + 273.15) / 300.15
    print(f"  bias_na = {figures['bias_na']:.6g}, expected {expected:.6g}")
    assert figures["bias_na"] == pytest.approx(expected, rel=crossings.BIAS_TOLERANCE)
    assert crossings.expected_bias_na(temp) == pytest.approx(expected, rel=1e-12)


def logged(name):
    """Figures of a committed command.log excerpt."""
    return records.parse_figures((CASE / f"{name}_command.txt").read_text().splitlines())


def test_the_table_against_a_single_run(tmp_path):
    print(f"reading the committed records of the single run at {CASE_POINT}")
    for bench in CASE_RUN.benches:
        target = crossings.record_path(tmp_path, CASE_POINT, bench)
        target.parent.mkdir(parents=True)
        shutil.copy(CASE / f"{bench}.json", target)
    study = crossings.load(tmp_path, [CASE_RUN])
    assert crossings.failing(study) == [] and crossings.judge(study) == []
    ptat_run, op_run = logged("ac_ptat"), logged("op")
    print(f"  log: ac_ptat {ptat_run}")
    print(f"  log: op {op_run}")

    # find the point's row in each table
    def row(table):
        lines = table.splitlines()
        start = next(k for k in range(len(lines)) if lines[k] == "   * - ss" and lines[k + 1] == "     - 70"
                     and lines[k + 2] == "     - 1.32")
        return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start:start + 11]]

    ac = row(crossings.ac_table(study))
    print(f"  ac table: {ac[:10]}")
    assert ac[3:6] == ["not run", "not run", "not run"]
    assert ac[6:10] == [f"{ptat_run['bias_na']:.4f}", f"{ptat_run['f0_hz']:.1f}", "no 27 C run", f"{ptat_run['q']:.3f}"]
    rest = row(crossings.rest_table(study))
    print(f"  rest table: {rest[:8]}")
    assert rest[3:8] == [f"{op_run['iq_na']:.3f}", f"{op_run['out_v']:.4f}", "not run", "not run",
                         f"{op_run['r_diode_pa']:.4g}"]
    assert crossings.bias_faults(study) == []


def test_the_windows_come_from_the_limits():
    print("windows of centre_frequency and q read from the limits")
    assert crossings.F0_WINDOW_HZ == (886.85, 1199.85) and crossings.Q_WINDOW == (4.343, 6.513)


@pytest.mark.parametrize("text", ["kind = ", '[[spec]]\nname = "q"\nmax = 6.513\n', "[[spec"])
def test_limits_without_a_window_fail(tmp_path, text):
    print(f"limits holding {text!r}")
    path = tmp_path / "channel.limits.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.window("q", path)
