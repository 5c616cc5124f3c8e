"""Power-up by a ramp, then Newton from its end"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rufmatch import powerup, records, run_compare
from rufmatch.powerup import PowerUpError
from rufmatch import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

RAW = """Title: * ramp
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\tv(n.xdut.x1.nsg13_hv_pmos#bi)\tvoltage
Values:
 0\t9.9e-03
\t0.51
\t0.52

 1\t1.0e-02
\t0.61
\t0.62

"""


def header(folder, corner="tt", temp=27, vdd=1.2):
    """A header as signoff writes it, for one corner."""
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n" + spice.header(corner, temp) + f".param vdd={vdd}\n")
    return path


def test_a_deck_splits_into_circuit_and_control():
    print("splitting the diode bench")
    title, circuit, control = powerup.split_deck((CASES / "diode_bench.sp").read_text())
    assert title == "* bias diode at rest"
    assert circuit[0].startswith("vdd ") and control[0] == "op"


@pytest.mark.parametrize("text, reason", [
    ("vdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n", "title"),
    ("* t\nvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})\n.end\n", "control"),
    ("* t\nvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})\n.control\nop\n.end\n", "control"),
    ("* t\nvdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n", "ramp"),
])
def test_a_deck_without_title_control_or_ramp_is_refused(text, reason):
    print(f"splitting a deck without its {reason}")
    with pytest.raises(PowerUpError):
        powerup.split_deck(text)


def test_the_solve_holds_ramped_sources_at_their_dc_value():
    print("dropping the ramps of the diode bench")
    _, circuit, _ = powerup.split_deck((CASES / "diode_bench.sp").read_text())
    held = powerup.held(circuit + ["iin 0 bp dc 0 sin(0 1n 1k)"])
    assert held[:2] == ["vdd vdd 0 dc {vdd}", "ibias ibias 0 dc 1n"]
    assert held[2:] == circuit[2:] + ["iin 0 bp dc 0 sin(0 1n 1k)"]


def test_a_ramped_source_without_a_dc_value_is_refused():
    print("splitting a deck whose supply ramps without a dc value")
    with pytest.raises(PowerUpError, match="dc value"):
        powerup.split_deck("* t\nvdd vdd 0 pwl(0 0 {ramp} {vdd})\n.control\nop\n.endc\n.end\n")


def test_the_last_point_of_a_raw_file_is_read():
    print("reading the last point of a raw file")
    point = powerup.last_point(RAW)
    assert point == {"time": 1.0e-2, "v(out)": 0.61, "v(n.xdut.x1.nsg13_hv_pmos#bi)": 0.62}


@pytest.mark.parametrize("text", ["", "garbage\n", RAW.replace("No. Variables: 3", "No. Variables: x"),
                                  RAW.rstrip().rsplit("\n", 1)[0] + "\n", RAW.replace("\t0.61", "\tnumber")])
def test_a_garbled_raw_file_is_refused(text):
    print(f"reading a raw file of {len(text)} characters that is cut or garbled")
    with pytest.raises(PowerUpError):
        powerup.last_point(text)


def test_nodesets_skip_device_nodes_and_time():
    print("writing nodesets from a point")
    lines = powerup.nodesets(powerup.last_point(RAW))
    assert lines == [".nodeset v(out)=0.61"]
    with pytest.raises(PowerUpError):
        powerup.nodesets({"time": 1.0, "i(vdd)": 1e-9})


def test_the_diode_is_found_with_drain_and_source_either_way():
    print("finding the diode-connected device of the test cell")
    text = (CASES / "diode_cell.spice").read_text()
    lines = powerup.diode_lines(text, "biascell", "ibias")
    assert "@n.xdut.xbottom.nsg13_hv_pmos[ids]" in lines[0]
    assert "xtop" not in lines[0]
    swapped = text.replace("Xbottom ibias__piece1 ibias mid", "Xbottom mid ibias ibias__piece1")
    assert "xbottom" in powerup.diode_lines(swapped, "biascell", "ibias")[0]


def test_a_net_without_a_diode_is_refused():
    print("looking for a diode on a net that has none, and in a cell that is not there")
    text = (CASES / "diode_cell.spice").read_text()
    with pytest.raises(PowerUpError):
        powerup.diode_lines(text, "biascell", "mid")
    with pytest.raises(PowerUpError):
        powerup.diode_lines(text, "nocell", "ibias")


def test_the_bandpass_bias_diode_has_ten_stacks():
    print("finding MP0 in the bandpass schematic")
    path = ROOT / "build" / "netlists" / "bandpass.spice"
    if not path.is_file():
        pytest.fail("build/netlists/bandpass.spice is missing: run make first")
    lines = powerup.diode_lines(path.read_text(), "bandpass", "ibias")
    assert lines[0].count("[ids]") == 10


def test_a_diode_solves_from_its_ramp_as_from_the_ladder(tmp_path):
    print("powering the test diode up, then solving it by Newton")
    figures = powerup.solve(CASES / "diode_bench.sp", header(tmp_path), CASES / "diode_cell.spice",
                            tmp_path / "ramp", "biascell", diode="ibias", cache=None)
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}
    print(f"  {values}")
    assert abs(values["bias_diode_na"] - 1.0) < 0.01

    # solve the same circuit by ngspice's own ladder
    _, circuit, _ = powerup.split_deck((CASES / "diode_bench.sp").read_text())
    deck = "* ladder\n" + header(tmp_path).read_text() + (CASES / "diode_cell.spice").read_text()
    deck += ".param ramp=1m\n" + "\n".join(circuit) + "\n.control\nop\necho \"ibias_v = $&v(ibias)\"\n.endc\n.end\n"
    ladder = spice.run(deck, tmp_path / "ladder", "ladder")
    print(f"  ladder: {ladder}")
    assert abs(values["ibias_v"] - ladder["ibias_v"]) < 1e-6


def test_a_transient_after_the_solve_keeps_the_supply(tmp_path):
    print("solving the test diode, then running a transient from the solved point")
    figures = powerup.solve(CASES / "diode_held_bench.sp", header(tmp_path), CASES / "diode_cell.spice",
                            tmp_path / "ramp", "biascell", cache=tmp_path / "cache")
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}
    print(f"  {values}")
    assert values["low_vdd_v"] == pytest.approx(1.2, abs=1e-9)
    assert values["moved_uv"] < 1.0


def test_a_bench_without_an_operating_point_fails(tmp_path):
    print("powering up a current source into a capacitor")
    with pytest.raises(PowerUpError) as error:
        powerup.solve(CASES / "no_solution_bench.sp", header(tmp_path), CASES / "diode_cell.spice",
                      tmp_path / "ramp", "biascell", cache=tmp_path / "cache")
    print(f"  {error.value}")
    assert "no solution by Newton from the end of any ramp: 10 ms" in str(error.value) and "; 40 ms:" in str(error.value)
    logs = list((tmp_path / "ramp").rglob("start.out"))
    assert logs and not any("Transient op started" in log.read_text() for log in logs)
    assert not list((tmp_path / "cache").glob("*.json"))


def driver(folder, *options, **env):
    """Run benches/powerup.py on the diode bench with the given signoff variables, filing records in the folder."""
    variables = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    variables.update({"RUFMATCH_RECORDS": str(folder / "records"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                      "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": ""})
    variables.update({k: str(v) for k, v in env.items()})
    return subprocess.run([sys.executable, str(ROOT / "benches" / "powerup.py"), str(CASES / "diode_bench.sp"),
                           "--cell", "biascell", "--diode", "ibias", *options], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=300)


def test_the_driver_prints_the_figures(tmp_path):
    print("running the power-up driver as signoff runs it")
    result = driver(tmp_path, SIGNOFF_HEADER=header(tmp_path), SIGNOFF_NETLIST=CASES / "diode_cell.spice",
                    SIGNOFF_DIR=tmp_path)
    print(f"  {result.stdout.strip()}")
    assert result.returncode == 0
    assert [line.split("=")[0].strip() for line in result.stdout.splitlines()] == ["ibias_v", "bias_diode_na"]


def test_the_driver_files_a_record_of_each_run(tmp_path):
    print("running the power-up driver once, then once on a missing netlist, and reading both records")
    assert driver(tmp_path, SIGNOFF_HEADER=header(tmp_path), SIGNOFF_NETLIST=CASES / "diode_cell.spice",
                  SIGNOFF_DIR=tmp_path).returncode == 0
    failed = driver(tmp_path, SIGNOFF_HEADER=header(tmp_path), SIGNOFF_NETLIST=tmp_path / "none.spice",
                    SIGNOFF_DIR=tmp_path, SIGNOFF_SEED="7")
    assert failed.returncode != 0
    solved, unsolved = (records.read(tmp_path / "records" / "diode_bench" / name)
                        for name in ("tt_temp27_vdd1.2_seednone.json", "tt_temp27_vdd1.2_seed7.json"))
    print(f"  nominal {solved['figures']}, seed 7: {unsolved['error']}")
    assert solved["solved"] and solved["seed"] is None and set(solved["figures"]) == {"ibias_v", "bias_diode_na"}
    assert not unsolved["solved"] and unsolved["seed"] == 7 and "none.spice" in unsolved["error"]


def test_the_driver_fails_where_no_record_can_be_filed(tmp_path):
    print("running the power-up driver without the corner's temperature")
    result = driver(tmp_path, SIGNOFF_HEADER=header(tmp_path), SIGNOFF_NETLIST=CASES / "diode_cell.spice",
                    SIGNOFF_DIR=tmp_path, SIGNOFF_TEMP="")
    print(f"  {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0 and result.stdout == "" and "no record of the run" in result.stderr


def test_the_driver_prints_the_small_diode_current_in_pa(tmp_path):
    print("running the power-up driver with the bias diode also printed in pA")
    result = driver(tmp_path, "--diode-pa", "ibias", SIGNOFF_HEADER=header(tmp_path),
                    SIGNOFF_NETLIST=CASES / "diode_cell.spice", SIGNOFF_DIR=tmp_path)
    print(f"  {result.stdout.strip()}")
    figures = records.parse_figures(result.stdout.splitlines())
    assert result.returncode == 0
    assert figures["ibias_diode_pa"] == pytest.approx(1e3 * figures["bias_diode_na"], rel=1e-6)


def test_the_driver_fails_without_its_inputs(tmp_path):
    print("running the power-up driver without its variables and with a missing netlist")
    assert driver(tmp_path).returncode != 0
    result = driver(tmp_path, SIGNOFF_HEADER=header(tmp_path), SIGNOFF_NETLIST=tmp_path / "none.spice",
                    SIGNOFF_DIR=tmp_path)
    print(f"  {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0 and result.stdout == ""


def sample_header(folder, number, corner="tt", temp=27):
    """A mismatch sample's header as signoff writes it."""
    path = folder / f"sample_{number}.spice"
    text = header(folder, corner, temp).read_text()
    text = text.replace(f"* {corner}\n", f"* {corner} sample {number}\n").replace(f"mos_{corner}\n", f"mos_{corner}_mismatch\n")
    path.write_text(text.replace(".param vdd", f".option seed={number}\n.param vdd"))
    return path


def diode(head, folder, cache):
    figures = powerup.solve(CASES / "diode_bench.sp", head, CASES / "diode_cell.spice", folder, "biascell",
                            diode="ibias", cache=cache)
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}


def test_samples_of_a_corner_start_from_one_nominal_point(tmp_path):
    print("solving two samples of tt and the nominal of ss with one cache")
    cache = tmp_path / "cache"
    first = diode(sample_header(tmp_path, 1), tmp_path / "one", cache)
    second = diode(sample_header(tmp_path, 2), tmp_path / "two", cache)
    print(f"  sample 1 {first}, sample 2 {second}")
    assert len(list(cache.glob("*.json"))) == 1
    assert list((tmp_path / "one").rglob("ramp.raw")) and not list((tmp_path / "two").rglob("ramp.raw"))
    assert first["ibias_v"] != second["ibias_v"]
    diode(header(tmp_path, "ss"), tmp_path / "ss", cache)
    assert len(list(cache.glob("*.json"))) == 2


def test_a_sample_solves_as_from_its_own_ramp(tmp_path):
    print("solving one sample from the nominal point and from its own ramp")
    shared = diode(sample_header(tmp_path, 3), tmp_path / "shared", tmp_path / "cache")
    own = diode(sample_header(tmp_path, 3), tmp_path / "own", None)
    print(f"  from the nominal {shared}, own ramp {own}")

    # Newton stops within reltol (1e-5) of 0.6 V of the solution, whichever side it comes from
    assert abs(shared["ibias_v"] - own["ibias_v"]) < 1e-5
    assert abs(shared["bias_diode_na"] - own["bias_diode_na"]) < 1e-3


@pytest.mark.parametrize("planted, expected", [
    (1, ["ramp", "start", "solve", "solve"]),
    (2, ["ramp", "start", "solve", "solve", "ramp", "start", "solve"])])
def test_a_sample_that_fails_from_the_nominal_points_is_ramped(tmp_path, monkeypatch, planted, expected):
    print(f"failing the first {planted} solves of a sample")
    calls = []
    real = powerup.run

    def failing(deck, folder, name):
        calls.append((Path(folder).name, name))
        if name == "solve" and sum(1 for call in calls if call[1] == "solve") <= planted:
            raise PowerUpError("no convergence, as planted by the test")
        return real(deck, folder, name)

    monkeypatch.setattr(powerup, "run", failing)
    values = diode(sample_header(tmp_path, 4), tmp_path / "run", tmp_path / "cache")
    print(f"  runs {calls}")
    assert [name for _, name in calls] == expected
    assert abs(values["bias_diode_na"] - 1.0) < 0.01


def test_a_nominal_run_that_fails_from_both_points_fails(tmp_path, monkeypatch):
    print("failing every solve of a nominal run after its start is cached")
    diode(header(tmp_path), tmp_path / "first", tmp_path / "cache")
    real = powerup.run

    def failing(deck, folder, name):
        if name == "solve":
            raise PowerUpError("no convergence, as planted by the test")
        return real(deck, folder, name)

    monkeypatch.setattr(powerup, "run", failing)
    with pytest.raises(PowerUpError, match="no solution from the nominal starting points: no convergence, as planted"):
        diode(header(tmp_path), tmp_path / "second", tmp_path / "cache")
    assert not list((tmp_path / "second").rglob("ramp.raw"))


@pytest.mark.parametrize("damage", ["garbled", "foreign key", "no nodes", "no guess", "bad voltage"])
def test_a_damaged_start_cache_fails(tmp_path, damage):
    print(f"solving a sample on a start cache with {damage}")
    cache = tmp_path / "cache"
    diode(sample_header(tmp_path, 1), tmp_path / "first", cache)
    path = next(cache.glob("*.json"))
    record = json.loads(path.read_text())
    if damage == "garbled":
        path.write_text(path.read_text()[:40])
    elif damage == "foreign key":
        path.write_text(json.dumps(dict(record, key="0" * 64)))
    elif damage == "no nodes":
        path.write_text(json.dumps(dict(record, nodes={})))
    elif damage == "no guess":
        path.write_text(json.dumps({k: v for k, v in record.items() if k != "guess"}))
    else:
        nodes = dict(record["nodes"])
        nodes[next(iter(nodes))] = "nan"
        path.write_text(json.dumps(dict(record, nodes=nodes)))
    with pytest.raises(PowerUpError, match="cache") as error:
        diode(sample_header(tmp_path, 2), tmp_path / "second", cache)
    print(f"  {error.value}")


def test_a_missing_start_cache_is_rebuilt(tmp_path):
    print("removing the start cache between two samples")
    cache = tmp_path / "cache"
    diode(sample_header(tmp_path, 1), tmp_path / "first", cache)
    next(cache.glob("*.json")).unlink()
    diode(sample_header(tmp_path, 2), tmp_path / "second", cache)
    assert list((tmp_path / "second").rglob("ramp.raw"))


def test_netlists_that_differ_in_comments_share_a_start(tmp_path):
    print("solving one corner on two copies of the netlist that differ in their first comment only")
    cache = tmp_path / "cache"
    text = (CASES / "diode_cell.spice").read_text()
    for bench in ("ac", "op"):
        netlist = tmp_path / f"{bench}.spice"
        netlist.write_text(f"* The cells of bench {bench}\n" + text)
        powerup.solve(CASES / "diode_bench.sp", header(tmp_path), netlist, tmp_path / bench, "biascell", cache=cache)
    assert len(list(cache.glob("*.json"))) == 1
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace("Rpiece ibias ibias__piece1 10", "Rpiece ibias ibias__piece1 20"))
    powerup.solve(CASES / "diode_bench.sp", header(tmp_path), changed, tmp_path / "changed", "biascell", cache=cache)
    assert len(list(cache.glob("*.json"))) == 2


def test_the_simulator_fingerprint_follows_the_kit_files(tmp_path, monkeypatch):
    print("fingerprinting a copy of a kit's ngspice folder before and after one model file changes")
    models = tmp_path / "kit" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOShv.lib").write_text(".lib mos_tt\n.endl mos_tt\n")
    (models.parent / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path / "kit")
    powerup.simulator.cache_clear()
    first = powerup.simulator()
    powerup.simulator.cache_clear()
    assert powerup.simulator() == first
    (models / "cornerMOShv.lib").write_text(".lib mos_tt\n* changed\n.endl mos_tt\n")
    powerup.simulator.cache_clear()
    second = powerup.simulator()
    powerup.simulator.cache_clear()
    print(f"  {first[:12]} then {second[:12]}")
    assert second != first


def test_nodesets_keep_one_node_of_each_extracted_net():
    print("writing nodesets from a point whose nets are split into pieces")
    point = {"v(xdut.bp__label3xn5)": 0.49, "v(xdut.bp)": 0.5, "v(xdut.bp__label3xt0)": 0.51,
             "v(xdut.t__label6xt1)": 0.2, "v(xdut.t__label6xt2)": 0.21, "v(out)": 0.3, "i(vdd)": 1e-9}
    assert powerup.nodesets(point) == [".nodeset v(xdut.bp)=0.5", ".nodeset v(xdut.t__label6xt1)=0.2",
                                       ".nodeset v(out)=0.3"]


@pytest.mark.parametrize("text, expected", [(".temp 27\n.param vdd=1.2\n", (27.0, 1.2)),
                                            ("* c\n.TEMP -40\n.param vdd = 1.08\n", (-40.0, 1.08))])
def test_the_conditions_of_a_header_are_read(text, expected):
    print(f"reading the temperature and supply of {text!r}")
    assert powerup.conditions(text) == expected
    moved = powerup.at_conditions(text, 70, 1.32)
    print(f"  moved to 70 C and 1.32 V: {moved!r}")
    assert powerup.conditions(moved) == (70.0, 1.32)


@pytest.mark.parametrize("text", ["", ".param vdd=1.2\n", ".temp 27\n.temp 0\n.param vdd=1.2\n",
                                  ".temp 27\n.param vdd=high\n", ".temp warm\n.param vdd=1.2\n"])
def test_a_header_without_one_clear_temperature_and_supply_fails(text):
    print(f"refusing the header {text!r}")
    with pytest.raises(PowerUpError):
        powerup.conditions(text)


def test_the_corner_conditions_come_from_the_limits(tmp_path):
    print("reading corner tt of the channel's limits, then damaged limits")
    assert powerup.corner_conditions(ROOT / "signoff" / "channel.limits.toml", "tt") == (27.0, 1.2)
    limits = tmp_path / "limits.toml"
    for text in ('[[corner]]\nname = "tt"\ntemp = 27\n', '[[corner]]\nname = "tt"\ntemp = 27\nvdd = "1.2"\n',
                 '[[corner]]\nname = "tt"\ntemp = 27\nvdd = 1.2\n[[corner]]\nname = "tt"\ntemp = 0\nvdd = 1.2\n',
                 "[[corner]\n"):
        limits.write_text(text)
        with pytest.raises(PowerUpError):
            powerup.corner_conditions(limits, "tt")
    with pytest.raises(PowerUpError):
        powerup.corner_conditions(ROOT / "signoff" / "channel.limits.toml", "nokit")
    with pytest.raises(PowerUpError):
        powerup.corner_conditions(tmp_path / "missing.toml", "tt")


@pytest.mark.parametrize("start, stop, largest, expected", [
    (1.2, 1.32, 0.02, "dc vdd 1.2 1.32 0.02"), (1.2, 1.08, 0.02, "dc vdd 1.2 1.08 -0.019999999"),
    (27, 0, 3, "dc temp 27 0 -3"), (27, 70, 3, "dc temp 27 70 2.866666666"), (1.2, 1.21, 0.02, "dc vdd 1.2 1.21 0.01")])
def test_a_sweep_takes_equal_steps_no_larger_than_its_largest(start, stop, largest, expected):
    name = "temp" if largest == 3 else "vdd"
    print(f"sweeping {name} from {start} to {stop} in steps of at most {largest}")
    assert powerup.sweep_line(name, start, stop, largest) == expected


SWEEP_RAW = """Title: * sweep
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(out)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t1.3
\t0.41
\t-7e-09

 1\t{last}
\t0.42
\t-7e-09

"""


def test_a_sweep_ends_at_its_stop_and_drops_its_own_scale():
    print("reading the last point of a supply sweep that reaches 1.32 V, then of one that stops at 1.3 V")
    assert powerup.sweep_end(SWEEP_RAW.format(last="1.319999994"), 1.32, 0.12) == {"v(out)": 0.42}
    with pytest.raises(PowerUpError, match="ended at 1.3"):
        powerup.sweep_end(SWEEP_RAW.format(last="1.3"), 1.32, 0.12)


def crossing(tmp_path, cache, name="run"):
    """The diode bench at 70 C and 1.32 V, a crossing of corner tt (27 C, 1.2 V)."""
    figures = powerup.solve(CASES / "diode_bench.sp", header(tmp_path, temp=70, vdd=1.32), CASES / "diode_cell.spice",
                            tmp_path / name, "biascell", diode="ibias", cache=cache, corner=(27.0, 1.2))
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}


def test_a_crossing_is_swept_from_its_corners_nominal(tmp_path):
    print("solving the diode bench at 70 C and 1.32 V from the nominal of tt, then from its own ramp")
    swept = crossing(tmp_path, tmp_path / "cache")
    folder = tmp_path / "run"
    decks = sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*.sp"))
    print(f"  decks {decks}, figures {swept}")
    assert decks == ["follow/supply.sp", "follow/temperature.sp", "nominal/ramp.sp", "nominal/start.sp", "solve.sp"]
    assert ".temp 27\n" in (folder / "follow" / "supply.spice").read_text()
    ends = [powerup.last_point((folder / "follow" / f"{leg}.raw").read_text()) for leg in ("supply", "temperature")]
    print(f"  the supply sweep ends at {ends[0]['v(v-sweep)']:.9g} V and the temperature sweep at "
          f"{ends[1]['temp-sweep']:.9g} C")
    assert abs(ends[0]["v(v-sweep)"] - 1.32) < 1e-7 and abs(ends[1]["temp-sweep"] - 70) < 1e-6
    assert "v-sweep" not in (folder / "follow" / "temperature.sp").read_text()
    assert "dc vdd 1.2 1.32 0.02" in (folder / "follow" / "supply.sp").read_text()
    assert "dc temp 27 70" in (folder / "follow" / "temperature.sp").read_text()
    own = crossing(tmp_path, None, "own")
    print(f"  own ramp {own}")
    assert abs(swept["ibias_v"] - own["ibias_v"]) < 2 * (1e-6 + 1e-5 * abs(own["ibias_v"]))

    # a second crossing of the corner reads the nominal from the cache
    crossing(tmp_path, tmp_path / "cache", "again")
    assert not list((tmp_path / "again").rglob("ramp.sp"))


# A starting point far from rest: every node 1 kV below ground, from where the supply sweep does not converge
FAR_V = -1e3


def test_a_crossing_that_fails_from_a_far_point_is_ramped(tmp_path, monkeypatch):
    print("solving a crossing whose nominal start is planted far from rest, every node at 0 V")
    real = powerup.nominal_start

    def far(*args):
        start = real(*args)
        return {field: {name: FAR_V for name in start[field]} for field in ("guess", "nodes")}

    calls = []
    real_run = powerup.run

    def counted(deck, folder, name):
        calls.append(name)
        return real_run(deck, folder, name)

    monkeypatch.setattr(powerup, "nominal_start", far)
    monkeypatch.setattr(powerup, "run", counted)
    values = crossing(tmp_path, tmp_path / "cache")
    print(f"  runs {calls}, figures {values}")
    # the nominal's ramp and solve, the supply sweep that fails from the planted point, then the crossing's own ramp
    assert calls == ["ramp", "start", "supply", "ramp", "start", "solve"]
    assert (tmp_path / "run" / "start" / "ramp.sp").is_file()
    assert abs(values["bias_diode_na"] - 1.0) < 0.01


def test_a_crossing_that_solves_neither_way_fails(tmp_path, monkeypatch):
    print("failing every sweep and solve of a crossing, and its own ramp's")
    real = powerup.run

    def failing(deck, folder, name):
        if name in ("supply", "temperature", "solve") or (name == "start" and Path(folder).name == "start"):
            raise PowerUpError("no convergence, as planted by the test")
        return real(deck, folder, name)

    monkeypatch.setattr(powerup, "run", failing)
    with pytest.raises(PowerUpError, match="no solution by Newton from the end of any ramp"):
        crossing(tmp_path, tmp_path / "cache")


def test_a_sample_runs_its_control_with_the_variable_sample(tmp_path):
    print("solving a bench that echoes whether the variable sample is set, as nominal and as sample")
    bench = tmp_path / "bench.sp"
    bench.write_text((CASES / "diode_bench.sp").read_text().replace(
        'echo "ibias_v = $&v(ibias)"', 'echo "ibias_v = $&v(ibias)"\nif $?sample\n  echo "sampled = 1"\nelse\n'
        '  echo "sampled = 0"\nend'))
    for head, expected in ((header(tmp_path), "sampled = 0"), (sample_header(tmp_path, 5), "sampled = 1")):
        figures = powerup.solve(bench, head, CASES / "diode_cell.spice", tmp_path / head.stem, "biascell",
                                cache=tmp_path / "cache")
        print(f"  {head.name}: {figures}")
        assert expected in figures


def test_a_crossing_that_would_not_start_from_zero_is_told_apart_by_its_ramp(tmp_path):
    print("solving a reference that starts at 1.2 V but not at 1.08 V, at 0 C and 1.08 V, swept and from zero")
    head = tmp_path / "header.spice"
    head.write_text("* tt\n.temp 0\n.param vdd=1.08\n")

    def quiescent(corner, cache, name):
        figures = powerup.solve(CASES / "startup_reference_bench.sp", head, CASES / "startup_reference.spice",
                                tmp_path / name, "reference", cache=cache, corner=corner)
        return run_compare.read_log_lines(figures)["iq_na"]

    swept = quiescent((27.0, 1.2), tmp_path / "cache", "swept")
    ramped = quiescent(None, None, "ramped")
    print(f"  swept from the nominal {swept.value:.6g} nA, ramped from zero {ramped.value:.6g} nA")

    # the sweep carries the running state down to 1.08 V, where the chip would stay off
    assert swept.value > 100 * ramped.value
    assert abs(swept.value - ramped.value) > run_compare.tolerance("iq_na", swept, ramped)
