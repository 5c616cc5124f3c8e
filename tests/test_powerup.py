"""Power-up by a ramp, then Newton from its end"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rufmatch import powerup
from rufmatch.powerup import PowerUpError
from rufmatch.sizing import spice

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
                            tmp_path / "ramp", "biascell", diode="ibias")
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


def test_a_bench_without_an_operating_point_fails(tmp_path):
    print("powering up a current source into a capacitor")
    with pytest.raises(PowerUpError) as error:
        powerup.solve(CASES / "no_solution_bench.sp", header(tmp_path), CASES / "diode_cell.spice",
                      tmp_path / "ramp", "biascell")
    print(f"  {error.value}")
    assert "Transient op started" not in (tmp_path / "ramp" / "solve.out").read_text()


def driver(folder, **env):
    """Run benches/powerup.py on the diode bench with the given signoff variables."""
    variables = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    variables.update({k: str(v) for k, v in env.items()})
    return subprocess.run([sys.executable, str(ROOT / "benches" / "powerup.py"), str(CASES / "diode_bench.sp"),
                           "--cell", "biascell", "--diode", "ibias"], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=300)


def test_the_driver_prints_the_figures(tmp_path):
    print("running the power-up driver as signoff runs it")
    result = driver(tmp_path, SIGNOFF_HEADER=header(tmp_path), SIGNOFF_NETLIST=CASES / "diode_cell.spice",
                    SIGNOFF_DIR=tmp_path)
    print(f"  {result.stdout.strip()}")
    assert result.returncode == 0
    assert [line.split("=")[0].strip() for line in result.stdout.splitlines()] == ["ibias_v", "bias_diode_na"]


def test_the_driver_fails_without_its_inputs(tmp_path):
    print("running the power-up driver without its variables and with a missing netlist")
    assert driver(tmp_path).returncode != 0
    result = driver(tmp_path, SIGNOFF_HEADER=header(tmp_path), SIGNOFF_NETLIST=tmp_path / "none.spice",
                    SIGNOFF_DIR=tmp_path)
    print(f"  {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0 and result.stdout == ""
