"""Mismatch figures over many samples"""
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rufmatch import mc, records

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mc"
SIGNOFF = ROOT / "tests" / "fixtures" / "mc"
GAIN = mc.Row("gain_sigma", "ac", "gain_db", "sigma", None, 1.0, "dB", ("tt", "ss", "ff"), 40)
SHIFT = mc.Row("zero_shift", "shift", "zero_shift_pct", "3sigma", -10.0, 10.0, "%", ("tt", "ss", "ff"), 40)
TT = mc.Corner("tt", 27.0, 1.2)


def file(where, bench, seed, figures=None, error=None, corner="tt"):
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner, "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_SEED": str(seed), "RUFMATCH_RECORDS": str(where)}
    return records.write(bench, env, figures, error)


def analysis(row, values, corner="tt"):
    return mc.analyse(row, corner, values)


def test_chi_square_interval_of_forty_samples():
    # hand calculation: 39 degrees of freedom, chi-square 23.654 and 58.120 at 2.5 % and 97.5 %,
    # so sqrt(39 / 58.120) = 0.8192 and sqrt(39 / 23.654) = 1.2840
    print("95 % interval of a sigma of 1 from 40 samples")
    low, high = mc.sigma_interval(1.0, 40)
    print(f"  {low:.4f} to {high:.4f}")
    assert low == pytest.approx(0.8192, abs=2e-4) and high == pytest.approx(1.2840, abs=2e-4)


def test_the_interval_scales_with_sigma_and_narrows_with_count():
    print("intervals of sigma 0.2 at 40 and 300 samples")
    narrow, wide = mc.sigma_interval(0.2, 300), mc.sigma_interval(0.2, 40)
    assert wide == pytest.approx(tuple(0.2 * bound for bound in mc.sigma_interval(1.0, 40)))
    assert wide[0] < narrow[0] < 0.2 < narrow[1] < wide[1]


@pytest.mark.parametrize("factor, verdict", [(1 + 1e-6, "not shown"), (1 - 1e-6, "shown")])
def test_a_sigma_bound_just_past_the_limit_is_not_shown(factor, verdict):
    print(f"gain_sigma whose upper 95 % bound is {factor} of its 1 dB limit")
    sigma = factor * GAIN.maximum / mc.sigma_interval(1.0, 300)[1]
    interval = mc.sigma_interval(sigma, 300)
    print(f"  sigma {sigma:.6f} dB, interval {interval[0]:.6f} to {interval[1]:.6f} dB")
    assert mc.verdict(GAIN, interval=interval) == verdict


@pytest.mark.parametrize("low, high, verdict", [
    ((-9.0, -8.0), (8.0, 10.0001), "not shown"),
    ((-9.0, -8.0), (8.0, 9.9999), "shown"),
    ((-10.0001, -8.0), (8.0, 9.0), "not shown"),
    ((-9.9999, -8.0), (8.0, 9.0), "shown"),
])
def test_a_three_sigma_bound_just_past_a_limit_is_not_shown(low, high, verdict):
    print(f"zero_shift with bootstrap intervals {low} of mean - 3 sigma and {high} of mean + 3 sigma")
    assert mc.verdict(SHIFT, bootstrap=[low, high]) == verdict


@pytest.mark.parametrize("upper, verdict", [(8 / 3 + 1e-6, "not shown"), (8 / 3 - 1e-6, "shown")])
def test_a_three_sigma_row_is_held_to_the_upper_bound_of_sigma_too(upper, verdict):
    print(f"zero_shift of mean 2 % with narrow bootstrap intervals and an upper sigma bound of {upper:.7f} %")
    assert mc.verdict(SHIFT, (1.0, upper), [(-2.0, -1.0), (5.0, 6.0)], mean=2.0) == verdict


def test_three_samples_do_not_show_a_three_sigma_row():
    print("zero_shift of three samples 2 % apart, whose bootstrap lies inside the limits")
    found = analysis(SHIFT, [-2.0, 0.0, 2.0])
    print(f"  bootstrap {found.bootstrap}, sigma interval {found.interval}")
    assert found.bootstrap[0][0] > -10 and found.bootstrap[1][1] < 10 and found.verdict == "not shown"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_of_a_sigma_row(order):
    print(f"worst of tt (sigma 0.1) and ss (sigma 0.3), corners in order {order}")
    found = [analysis(GAIN, [0.0, 0.2], "tt"), analysis(GAIN, [0.0, 0.6], "ss")][::order]
    assert mc.worst(found).corner == "ss"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_of_a_three_sigma_row_is_the_least_margin(order):
    # tt reaches -9 below its mean, ss +8 above, so tt is the worst although ss has the greater mean
    print(f"worst of tt (mean - 3 sigma near -9) and ss (mean + 3 sigma near 8), corners in order {order}")
    tt = analysis(SHIFT, [-5.0, -5.0 + 8 / 3 * 2 ** 0.5], "tt")
    ss = analysis(SHIFT, [3.0, 3.0 + 2.5 / 3 * 2 ** 0.5], "ss")
    print(f"  tt {tt.statistic}, ss {ss.statistic}")
    assert mc.worst([tt, ss][::order]).corner == "tt"


def test_the_worst_of_no_corner_fails():
    print("worst of an empty list")
    with pytest.raises(mc.MonteCarloError):
        mc.worst([])


def refusal(where, count):
    """The text of the failure of a corner's samples."""
    with pytest.raises(mc.SampleError) as error:
        mc.samples("ac", "gain_db", TT, count, where)
    print(f"  {error.value}")
    return str(error.value)


def test_the_samples_of_a_corner_in_seed_order(tmp_path):
    print("three solved records filed in the order 3, 1, 2")
    for seed in (3, 1, 2):
        file(tmp_path, "ac", seed, {"gain_db": float(seed)})
    assert mc.samples("ac", "gain_db", TT, 3, tmp_path) == [1.0, 2.0, 3.0]


def test_a_missing_sample_fails_naming_it(tmp_path):
    print("two records where three are asked for")
    file(tmp_path, "ac", 1, {"gain_db": 1.0})
    file(tmp_path, "ac", 3, {"gain_db": 3.0})
    assert "tt sample 2 is missing" in refusal(tmp_path, 3)


def test_an_unsolved_sample_fails_naming_it(tmp_path):
    print("sample 2 of three filed without a solution")
    file(tmp_path, "ac", 1, {"gain_db": 1.0})
    file(tmp_path, "ac", 2, error="Newton did not converge from the ramp's end")
    file(tmp_path, "ac", 3, {"gain_db": 3.0})
    values, problems = mc.load_samples("ac", "gain_db", TT, 3, tmp_path)
    assert values == [1.0, 3.0] and [problem[:3] for problem in problems] == [("tt", 2, "did not solve")]
    assert "tt sample 2 did not solve: Newton did not converge" in refusal(tmp_path, 3)


@pytest.mark.parametrize("text", ["{", "[]", '{"bench": "ac"}'])
def test_a_garbled_sample_fails_naming_it(tmp_path, text):
    print(f"sample 2 of three holds {text!r}")
    for seed in (1, 2, 3):
        file(tmp_path, "ac", seed, {"gain_db": float(seed)})
    (tmp_path / "ac" / "tt_temp27_vdd1.2_seed2.json").write_text(text)
    assert "tt sample 2 is garbled" in refusal(tmp_path, 3)


def test_a_record_under_another_name_fails(tmp_path):
    print("the record of seed 1 copied to the name of seed 2")
    file(tmp_path, "ac", 1, {"gain_db": 1.0})
    shutil.copyfile(tmp_path / "ac" / "tt_temp27_vdd1.2_seed1.json", tmp_path / "ac" / "tt_temp27_vdd1.2_seed2.json")
    assert "tt sample 2 is garbled" in refusal(tmp_path, 2)


def test_a_sample_without_the_figure_fails(tmp_path):
    print("a solved record that lacks gain_db")
    file(tmp_path, "ac", 1, {"f0_hz": 1040.0})
    with pytest.raises(mc.SampleError, match="tt sample 1 is garbled"):
        mc.samples("ac", "gain_db", TT, 1, tmp_path)


def test_a_sample_that_was_not_asked_for_fails(tmp_path):
    print("four records where three are asked for")
    for seed in (1, 2, 3, 4):
        file(tmp_path, "ac", seed, {"gain_db": float(seed)})
    with pytest.raises(mc.SampleError, match="tt sample 4 was not asked for"):
        mc.samples("ac", "gain_db", TT, 3, tmp_path)


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_a_missing_values_file_fails(tmp_path):
    print("values.csv that signoff did not write")
    with pytest.raises(mc.MonteCarloError, match="cannot be read"):
        mc.signoff_values(tmp_path / "values.csv", GAIN, "tt", 3)


@pytest.mark.parametrize("lines, words", [
    ([], "hold 0 lines"),
    (['gain_sigma,"tt, sigma of 2 samples",0.05,dB,layout'], "not the sigma of 3 samples"),
    (['gain_sigma,"tt, sigma of 3 samples",0.05,mV,layout'], "not the sigma of 3 samples"),
    (['gain_sigma,"tt, sigma of 3 samples",low,dB,layout'], "no number"),
    (['gain_sigma,"tt, sigma of 3 samples",1e999,dB,layout'], "no finite value"),
    (['gain_sigma,"tt, sigma of 3 samples",0.05,dB'], "has 4 fields"),
    (['gain_sigma,"tt, sigma of 3 samples",0.05,dB,layout'] * 2, "hold 2 lines"),
])
def test_a_values_file_without_the_row_fails(tmp_path, lines, words):
    print(f"values.csv holding {lines}")
    path = values_file(tmp_path / "values.csv", ['centre_frequency,tt,1040.2,Hz,layout', *lines])
    with pytest.raises(mc.MonteCarloError) as error:
        mc.signoff_values(path, GAIN, "tt", 3)
    print(f"  {error.value}")
    assert words in str(error.value)


def test_a_values_file_with_another_header_fails(tmp_path):
    print("values.csv with a changed header")
    path = tmp_path / "values.csv"
    path.write_text('name,where,value,unit,netlist\ngain_sigma,"tt, sigma of 3 samples",0.05,dB,layout\n')
    with pytest.raises(mc.MonteCarloError, match="header"):
        mc.signoff_values(path, GAIN, "tt", 3)


@pytest.mark.parametrize("shift, agrees", [(0.0, True), (4e-17, True), (4e-14, True), (1e-13, False),
                                           (-1e-13, False)])
def test_own_sigma_against_signoff_within_its_rounding(shift, agrees):
    print(f"own sigma 0.05106858133922603 against signoff's printed value moved by {shift}")
    own = [0.05106858133922603 + shift]
    theirs = [(0.05106858133922603, "0.05106858133922603")]
    if agrees:
        mc.compare(GAIN, "tt", own, theirs)
    else:
        with pytest.raises(mc.MonteCarloError, match="differ"):
            mc.compare(GAIN, "tt", own, theirs)


def test_the_bootstrap_repeats_with_its_seed():
    print("bootstrap of 40 spread values, twice")
    values = [0.1 * k - 2.0 for k in range(40)]
    first, second = mc.bootstrap(values), mc.bootstrap(values)
    print(f"  {first}")
    assert first == second
    mean, sigma = mc.summary(values)
    assert first[0][0] < mean - 3 * sigma < first[0][1] and first[1][0] < mean + 3 * sigma < first[1][1]


def test_the_bootstrap_against_the_normal_theory_interval():
    # hand calculation for normal samples: the standard error of mean + 3 sigma is
    # sigma sqrt(1/n + 9/(2 (n - 1))), 0.1355 sigma at n = 300, so the 95 % interval is 0.531 sigma wide
    # on each side; a factor of 2 or a swapped end would show
    print("bootstrap of mean +/- 3 sigma of 300 normal samples (numpy seed 3) against 1.96 standard errors")
    values = list(np.random.default_rng(3).normal(0.0, 2.0, 300))
    mean, sigma = mc.summary(values)
    error = sigma * math.sqrt(1 / 300 + 9 / (2 * 299))
    for (low, high), centre in zip(mc.bootstrap(values), (mean - 3 * sigma, mean + 3 * sigma)):
        print(f"  {low:.3f} to {high:.3f} about {centre:.3f}, normal theory +/- {1.96 * error:.3f}")
        assert low < centre < high
        assert (high - low) / 2 == pytest.approx(1.96 * error, rel=0.15)


@pytest.mark.parametrize("values", [[], [1.0]])
def test_a_sigma_of_fewer_than_two_samples_fails(values):
    print(f"sigma and bootstrap of {values}")
    with pytest.raises(mc.MonteCarloError):
        mc.summary(values)
    with pytest.raises(mc.MonteCarloError):
        mc.bootstrap(values)


def test_the_rows_of_the_specification():
    print("gain_sigma and zero_shift read from the limits")
    gain, shift = mc.rows()
    print(f"  {gain}\n  {shift}")
    assert (gain.bench, gain.figure, gain.statistic, gain.maximum) == ("ac", "gain_db", "sigma", 1.0)
    assert (shift.bench, shift.statistic, shift.minimum, shift.maximum) == ("shift", "3sigma", -10, 10)
    assert gain.corners == shift.corners == ("tt", "ss", "ff") and gain.samples == 40


@pytest.mark.parametrize("text", ["kind = ", '[[spec]]\nname = "gain_sigma"\nfigure = "ac.gain_db"\n'])
def test_limits_without_the_rows_fail(tmp_path, text):
    print(f"limits holding {text!r}")
    path = tmp_path / "channel.limits.toml"
    path.write_text(text)
    with pytest.raises(mc.MonteCarloError):
        mc.rows(path)


def case_records(tmp_path):
    where = tmp_path / "records"
    shutil.copytree(CASE / "records", where)
    return where


@pytest.mark.parametrize("row", [GAIN, SHIFT], ids=["gain_sigma", "zero_shift"])
def test_own_statistic_against_signoff_on_a_real_run(tmp_path, row):
    print(f"{row.name} of the committed 3-sample run at tt, ss and ff against its values.csv")
    where = case_records(tmp_path)
    for corner in mc.corners().values():
        values = mc.samples(row.bench, row.figure, corner, 3, where)
        theirs = mc.signoff_values(SIGNOFF / "values.csv", row, corner.name, 3)
        found = mc.analyse(row, corner.name, values, theirs)
        print(f"  {corner.name}: own {found.statistic}, signoff {[text for _, text in theirs]}")


def test_a_signoff_sim_that_exits_non_zero_fails():
    for codes in ({"ac": 1, "shift": 0}, {"ac": 0, "shift": 2}):
        print(f"exit status of each signoff sim: {codes}")
        failures = mc.exit_failures([GAIN, SHIFT], codes)
        print(f"  {failures}")
        bench = next(bench for bench, code in codes.items() if code)
        row = GAIN if bench == "ac" else SHIFT
        assert failures == [(row.name, None, None, "failed", f"signoff sim of {bench} exited {codes[bench]}")]
        assert mc.describe(failures[0][1:]) == f"failed: signoff sim of {bench} exited {codes[bench]}"
    print("every signoff sim exited 0, and --reuse ran none")
    assert mc.exit_failures([GAIN, SHIFT], {"ac": 0, "shift": 0}) == mc.exit_failures([GAIN, SHIFT], {}) == []


def script(tmp_path, where):
    """Run scripts/mc.py on the records of a folder, with the committed values and last sign-off run."""
    (where / "values").mkdir()
    for bench in ("ac", "shift"):
        shutil.copyfile(SIGNOFF / "values.csv", where / "values" / f"{bench}.csv")
    command = [sys.executable, str(ROOT / "scripts" / "mc.py"), "--reuse", "--samples", "3", "--last",
               str(SIGNOFF / "last"), "--table", str(tmp_path / "mc.rst"), "--figures", str(tmp_path)]
    env = {key: value for key, value in os.environ.items() if key != "RUFMATCH_RECORDS"}
    result = subprocess.run(command, capture_output=True, text=True, env={**env, "RUFMATCH_RECORDS": str(where)})
    print(result.stdout + result.stderr)
    return result


def test_the_script_on_a_real_run(tmp_path):
    print("scripts/mc.py --reuse --samples 3 on the committed run")
    result = script(tmp_path, case_records(tmp_path))
    assert result.returncode == 0
    table = (tmp_path / "mc.rst").read_text()
    assert "Generated by scripts/mc.py" in table and "Every sample solved." in table
    assert table.count("   * - tt") == 2 and (tmp_path / "mc_gain.png").stat().st_size > 0


def test_the_script_fails_naming_an_unsolved_sample(tmp_path):
    print("scripts/mc.py --reuse on the committed run with ff sample 2 of the shift bench unsolved")
    where = case_records(tmp_path)
    path = where / "shift" / "ff_temp27_vdd1.2_seed2.json"
    record = json.loads(path.read_text())
    path.write_text(json.dumps({**record, "solved": False, "figures": {}, "error": "no solution"}))
    result = script(tmp_path, where)
    assert result.returncode != 0 and "ff sample 2 did not solve" in result.stderr
    assert "* zero_shift at ff, sample 2: no solution" in (tmp_path / "mc.rst").read_text()
