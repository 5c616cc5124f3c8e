"""Shift and tone benches of the channel"""
import json
import math
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from rufmatch import powerup, shift
from rufmatch import spice
from rufmatch.shift import ShiftError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL = (CASES / "shift_ss.spice").read_text()
SAMPLE = (CASES / "shift_ss_sample_1.spice").read_text()

# Nominal figures of a fake simulator, near those of the channel at tt
REST_V = 0.386
TONE = {"out_start_v": REST_V, "out_early_v": 0.4434, "out_late_v": 0.4434, "out_max_v": 0.459, "out_min_v": 0.431}


def other_sample(text, number):
    """The same corner's header as signoff writes it for another sample."""
    return text.replace("* ss sample 1", f"* ss sample {number}").replace("seed=1", f"seed={number}")


def other_corner(text, corner, passive):
    return text.replace("mos_ss", f"mos_{corner}").replace("cap_wcs", f"cap_{passive}").replace(
        "res_wcs", f"res_{passive}").replace("dio_ss", f"dio_{corner}")


def key(header, netlist="* netlist\n", amplitude=2e-10):
    benches = ("* rest\n", shift.tone_text(shift.TONE_BENCH.read_text(), amplitude))
    return shift.cache_key(header, netlist, benches, ["# script\n"])


class Fake:
    """A simulator that counts its runs and prints the figures it is given."""

    def __init__(self, tone=None, rest=REST_V, sample=REST_V + 0.001, delay=0.0):
        self.tone, self.rest, self.sample, self.delay = dict(tone or TONE), rest, sample, delay
        self.runs = {"rest": 0, "sample": 0, "tone": 0}
        self.lock = threading.Lock()

    def __call__(self, bench, header, netlist, folder):
        assert Path(header).is_file() and Path(netlist).is_file()
        if Path(bench).name == "tone.sp":
            kind, lines = "tone", [f"{name} = {value!r}" for name, value in self.tone.items()]
            time.sleep(self.delay)
        elif "_mismatch" in Path(header).read_text():
            kind, lines = "sample", [f"out_v = {self.sample!r}", "bp_v = 0.5", "r_v = 0.05"]
        else:
            kind, lines = "rest", [f"out_v = {self.rest!r}", "bp_v = 0.5"]
        with self.lock:
            self.runs[kind] += 1
        return lines


@pytest.fixture
def place(tmp_path):
    """Header, netlist, design file, run folder and cache of one signoff run."""
    (tmp_path / "header.spice").write_text(SAMPLE)
    (tmp_path / "cells.spice").write_text("* netlist\n.subckt channel vdd vss ibias bp out\n.ends channel\n")
    (tmp_path / "channel.json").write_text(json.dumps({"currents": {"I_E0": 2e-10}}))
    (tmp_path / "run").mkdir()
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "ss", "SIGNOFF_SEED": "1"}
    return {"env": env, "cache": tmp_path / "cache", "design": tmp_path / "channel.json", "root": tmp_path}


def bench(place, name, fake, env=None):
    lines = shift.bench_lines(name, env or place["env"], run=fake, cache=place["cache"], design=place["design"])
    print(f"  {name}: {'; '.join(lines)}")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def cache_file(place):
    files = list(Path(place["cache"]).glob("*.json"))
    assert len(files) == 1
    return files[0]


def test_samples_of_one_corner_share_a_key():
    print("hashing two samples and the nominal header of ss")
    first, second = key(SAMPLE), key(other_sample(SAMPLE, 7))
    assert other_sample(SAMPLE, 7) != SAMPLE
    assert first == second == key(NOMINAL)


def test_two_corners_do_not_share_a_key():
    print("hashing the samples of ss and tt, and the nominal headers of ss and ff")
    assert key(SAMPLE) != key(other_corner(SAMPLE, "tt", "typ"))
    assert key(NOMINAL) != key(other_corner(NOMINAL, "ff", "bcs"))
    print("hashing ss at another temperature and supply")
    assert key(NOMINAL) != key(NOMINAL.replace(".temp 27", ".temp 70"))
    assert key(NOMINAL) != key(NOMINAL.replace(".param vdd=1.2", ".param vdd=1.08"))


def test_netlist_and_amplitude_enter_the_key():
    print("hashing another netlist and another tone amplitude")
    assert key(SAMPLE) != key(SAMPLE, netlist="* netlist\nC1 out 0 1p\n")
    assert key(SAMPLE) != key(SAMPLE, amplitude=4e-10)


def test_the_benches_of_one_corner_share_a_key():
    print("hashing the netlists that signoff writes for the shift and the tone bench of one corner")
    cells = ".subckt channel vdd vss ibias bp out\nC1 out 0 1p\n.ends channel\n"
    shifted = key(SAMPLE, netlist="* The cells of bench shift\n" + cells)
    assert shifted == key(NOMINAL, netlist="* The cells of bench tone\n" + cells)
    assert shifted != key(NOMINAL, netlist="* The cells of bench tone\n" + cells.replace("1p", "2p"))


def test_the_nominal_header_drops_only_the_mismatch():
    print("writing the nominal header of sample 1")
    nominal = shift.nominal_header(SAMPLE)
    assert "_mismatch" not in nominal and "* ss sample 1" in nominal and "seed=1" in nominal
    assert "mos_ss\n" in nominal and "hbt_typ\n" in nominal
    assert shift.has_mismatch(SAMPLE) and not shift.has_mismatch(NOMINAL)
    print("writing the plain header, without comment and seed")
    plain = shift.plain_header(SAMPLE)
    assert "*" not in plain and "seed" not in plain and ".temp 27" in plain


def test_a_seed_beside_other_options_is_dropped_alone():
    print("hashing a header whose seed shares its line with another option")
    header = SAMPLE.replace(".option seed=1", ".option seed=1 reltol=1e-5")
    assert ".option reltol=1e-5" in shift.plain_header(header)
    assert key(header) != key(SAMPLE)


def test_the_shift_of_a_sample_over_the_nominal_tone(place):
    print("running the shift bench of a sample on a fake simulator")
    fake = Fake()
    values = bench(place, "shift", fake)
    expected = 100 * 0.001 / (TONE["out_late_v"] - REST_V)
    assert values["zero_shift_pct"] == pytest.approx(expected, rel=1e-9)
    assert values["v0_v"] == REST_V + 0.001 and values["v0_nominal_v"] == REST_V
    assert fake.runs == {"rest": 1, "sample": 1, "tone": 1}


def test_a_sample_below_the_nominal_gives_a_negative_shift(place):
    print("running the shift bench of a sample that rests below the nominal")
    values = bench(place, "shift", Fake(sample=REST_V - 0.002))
    assert values["zero_shift_pct"] == pytest.approx(-100 * 0.002 / (TONE["out_late_v"] - REST_V), rel=1e-9)


def test_the_nominal_header_runs_no_sample(place):
    print("running the shift bench with the nominal header")
    Path(place["env"]["SIGNOFF_HEADER"]).write_text(NOMINAL)
    fake = Fake()
    values = bench(place, "shift", fake)
    assert values["zero_shift_pct"] == 0 and fake.runs == {"rest": 1, "sample": 0, "tone": 1}


def test_the_ripple_over_the_tone_shift(place):
    print("running the tone bench on a fake simulator")
    values = bench(place, "tone", Fake())
    shift_v = TONE["out_late_v"] - REST_V
    assert values["ripple_pct"] == pytest.approx(100 * (TONE["out_max_v"] - TONE["out_min_v"]) / shift_v, rel=1e-9)
    assert values["tone_shift_v"] == pytest.approx(shift_v, rel=1e-12)


@pytest.mark.parametrize("name", shift.BENCHES)
@pytest.mark.parametrize("offset, passes", [(0.0, False), (-1e-6, False), (1e-6, True)])
def test_the_tone_must_lie_above_the_rest(place, name, offset, passes):
    print(f"running {name} with the tone output {offset * 1e6:+g} uV from the rest output")
    tone = {name: REST_V + offset for name in TONE}
    fake = Fake(tone=tone)
    if passes:
        values = bench(place, name, fake)
        assert all(math.isfinite(value) for value in values.values())
    else:
        with pytest.raises(ShiftError, match="does not lie above"):
            bench(place, name, fake)


@pytest.mark.parametrize("moved, passes", [(0.0101, False), (0.0099, True), (-0.0101, False), (-0.0099, True)])
def test_a_tone_that_has_not_settled_fails(place, moved, passes):
    print(f"running the tone bench with the mean moved by {moved:+.2%} of the shift")
    shift_v = TONE["out_late_v"] - REST_V
    fake = Fake(tone=dict(TONE, out_early_v=TONE["out_late_v"] - moved * shift_v))
    if passes:
        assert bench(place, "tone", fake)["moved_pct"] == pytest.approx(100 * abs(moved), rel=1e-6)
    else:
        with pytest.raises(ShiftError, match="moved"):
            bench(place, "tone", fake)


@pytest.mark.parametrize("start, passes", [(1.01e-4, False), (-1.01e-4, False), (0.99e-4, True)])
def test_a_tone_that_starts_away_from_the_rest_fails(place, start, passes):
    print(f"running the tone bench started {start * 1e6:+g} uV from the solved rest")
    fake = Fake(tone=dict(TONE, out_start_v=REST_V + start))
    if passes:
        bench(place, "tone", fake)
    else:
        with pytest.raises(ShiftError, match="started"):
            bench(place, "tone", fake)


def test_a_missing_cache_is_built_once(place):
    print("running two samples on an empty cache")
    fake = Fake()
    bench(place, "shift", fake)
    Path(place["env"]["SIGNOFF_HEADER"]).write_text(other_sample(SAMPLE, 2))
    bench(place, "tone", fake)
    assert fake.runs == {"rest": 1, "sample": 1, "tone": 1}

    print("removing the cache file, then running again")
    cache_file(place).unlink()
    bench(place, "tone", fake)
    assert fake.runs["tone"] == 2 and cache_file(place).is_file()


@pytest.mark.parametrize("damage", ["stale key", "garbled", "missing field", "not finite", "text field", "no record"])
def test_a_damaged_cache_fails(place, damage):
    print(f"running on a cache file that has a {damage}")
    fake = Fake()
    bench(place, "shift", fake)
    path = cache_file(place)
    record = json.loads(path.read_text())
    if damage == "stale key":
        record["key"] = "0" * 64
        text = json.dumps(record)
    elif damage == "garbled":
        text = path.read_text()[:40]
    elif damage == "missing field":
        del record["out_late_v"]
        text = json.dumps(record)
    elif damage == "not finite":
        record["v0_v"] = float("nan")
        text = json.dumps(record)
    elif damage == "text field":
        record["out_max_v"] = "0.459"
        text = json.dumps(record)
    else:
        text = json.dumps([record])
    path.write_text(text)
    for name in shift.BENCHES:
        with pytest.raises(ShiftError, match="cache"):
            bench(place, name, fake)
    assert fake.runs["tone"] == 1


def test_a_failed_simulation_leaves_no_cache(place):
    print("running on a simulator that fails in the tone")

    def failing(bench, header, netlist, folder):
        if Path(bench).name == "tone.sp":
            raise powerup.PowerUpError("the tone run did not solve")
        return ["out_v = 0.386"]

    with pytest.raises(powerup.PowerUpError):
        bench(place, "tone", failing)
    assert not list(Path(place["cache"]).glob("*.json"))


def test_waiting_runs_read_one_cache(place):
    print("starting four samples of one corner at once on a slow fake tone")
    fake = Fake(delay=0.3)
    results, errors = [], []

    def one(number):
        folder = place["root"] / f"sample_{number}"
        folder.mkdir()
        (folder / "header.spice").write_text(other_sample(SAMPLE, number))
        env = dict(place["env"], SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_DIR=str(folder),
                   SIGNOFF_SEED=str(number))
        try:
            results.append(bench(place, "shift", fake, env))
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=one, args=(number,)) for number in range(1, 5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    print(f"  runs: {fake.runs}")
    assert not errors and len(results) == 4
    assert fake.runs == {"rest": 1, "sample": 4, "tone": 1}
    assert len({result["vtone_nominal_v"] for result in results}) == 1


@pytest.mark.parametrize("missing", shift.VARIABLES)
def test_a_missing_variable_fails(place, missing):
    print(f"running without {missing}")
    env = {name: value for name, value in place["env"].items() if name != missing}
    with pytest.raises(ShiftError, match=missing):
        bench(place, "shift", Fake(), env)


@pytest.mark.parametrize("name", shift.BENCHES)
def test_a_nominal_run_needs_no_seed(place, name):
    print(f"running {name} as signoff runs a corner's nominal, with the nominal header and no SIGNOFF_SEED")
    Path(place["env"]["SIGNOFF_HEADER"]).write_text(NOMINAL)
    env = {key: value for key, value in place["env"].items() if key != "SIGNOFF_SEED"}
    values = bench(place, name, Fake(), env)
    assert values.get("zero_shift_pct", 0.0) == 0.0 and values["vtone_nominal_v"] > values["v0_nominal_v"]


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_a_missing_input_file_fails(place, variable):
    print(f"running with {variable} naming a file that is not there")
    env = dict(place["env"], **{variable: str(place["root"] / "none.spice")})
    with pytest.raises(ShiftError, match="cannot read"):
        bench(place, "shift", Fake(), env)


@pytest.mark.parametrize("lines", [["out_v = 0.386", "out_v = 0.387"], ["out_v = 0.38x"], ["bp_v = 0.5"], [],
                                   ["out_v = 1e999"]])
def test_an_unparsed_or_missing_figure_fails(place, lines):
    print(f"reading the rest figures from {lines}")
    with pytest.raises(ShiftError):
        shift.figures(lines, shift.REST_FIGURES)

    def run(bench, header, netlist, folder):
        return lines if Path(bench).name == "op.sp" else Fake()(bench, header, netlist, folder)

    with pytest.raises(ShiftError):
        bench(place, "shift", run)
    assert not list(Path(place["cache"]).glob("*.json"))


def test_a_sample_prints_its_rectifier_node_and_needs_it(place):
    print("running a sample that prints its rectifier node, then one that does not")
    values = bench(place, "shift", Fake())
    assert values["r_v"] == 0.05

    def run(bench_path, header, netlist, folder):
        lines = Fake()(bench_path, header, netlist, folder)
        return [line for line in lines if not line.startswith("r_v")] if "_mismatch" in Path(header).read_text() else lines

    with pytest.raises(ShiftError, match="r_v is missing"):
        bench(place, "shift", run)


@pytest.mark.parametrize("name", sorted(TONE))
def test_a_missing_tone_figure_fails(place, name):
    print(f"running a tone that does not print {name}")
    fake = Fake(tone={key: value for key, value in TONE.items() if key != name})
    with pytest.raises(ShiftError, match=name):
        bench(place, "tone", fake)


@pytest.mark.parametrize("design", ['{"currents": {}}', '{"currents": {"I_E0": -2e-10}}', '{"currents": {"I_E0": 0}}',
                                    '{"currents": {"I_E0": "2e-10"}}', "{", None])
def test_a_design_without_a_tone_amplitude_fails(place, design):
    print(f"reading the amplitude from {design}")
    if design is None:
        place["design"].unlink()
    else:
        place["design"].write_text(design)
    with pytest.raises(ShiftError, match="I_E0"):
        bench(place, "tone", Fake())


def test_the_tone_deck_takes_the_design_amplitude():
    print("writing the tone deck for 0.25 nA")
    text = shift.tone_text(shift.TONE_BENCH.read_text(), 2.5e-10)
    assert ".param amplitude=2.5e-10\n" in text
    with pytest.raises(ShiftError):
        shift.tone_text("* tone\n.control\n.endc\n", 2e-10)


def test_an_unknown_bench_fails(place):
    print("asking for a bench that does not exist")
    with pytest.raises(ShiftError):
        bench(place, "ripple", Fake())


def command(place, env):
    variables = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    variables.update(env, RUFMATCH_RECORDS=str(place["root"] / "records"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "shift.py"), "shift"], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=60)


def test_the_command_fails_without_its_inputs(place):
    print("running benches/shift.py without SIGNOFF_DIR and with a missing netlist")
    env = {k: v for k, v in place["env"].items() if k != "SIGNOFF_DIR"}
    result = command(place, env)
    print(f"  {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0 and result.stdout == ""
    result = command(place, dict(place["env"], SIGNOFF_NETLIST=str(place["root"] / "none.spice")))
    print(f"  {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0 and result.stdout == ""


def test_the_tone_output_rises_on_the_channel(tmp_path):
    print("solving the channel at tt at rest, then running a short tone from the solved point")
    schematic = ROOT / "build" / "netlists" / "channel.spice"
    if not schematic.is_file():
        pytest.fail("build/netlists/channel.spice is missing: run make first")

    # give the bias node some wiring capacitance, which the schematic lacks; without it the power-up ramp
    # stops with a time step too small on ibias
    netlist = tmp_path / "channel.spice"
    netlist.write_text(schematic.read_text().replace(".ends channel", "cwiring ibias vss 100f\n.ends channel"))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + spice.header("tt", 27) + ".option seed=1\n.param vdd=1.2\n")
    rest = shift.figures(shift.simulate(shift.REST_BENCH, header, netlist, tmp_path / "rest"), ("out_v",))

    # run six periods, the last two as windows
    text = shift.tone_text(shift.TONE_BENCH.read_text(), 2e-10)
    short = text.replace("periods=30 window=5", "periods=6 window=2")
    assert short != text
    (tmp_path / "tone.sp").write_text(short)
    tone = shift.figures(shift.simulate(tmp_path / "tone.sp", header, netlist, tmp_path / "tone"), shift.TONE_FIGURES)
    print(f"  rest {rest['out_v']:.6f} V, tone from {tone['out_start_v']:.6f} V "
          f"to a mean of {tone['out_late_v']:.6f} V")
    assert abs(tone["out_start_v"] - rest["out_v"]) <= shift.START_V
    assert tone["out_late_v"] > rest["out_v"] + 0.02
