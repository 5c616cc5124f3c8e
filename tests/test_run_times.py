"""Where the time of a sign-off run goes"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rufmatch import run_times
from rufmatch.run_times import TimesError

ROOT = Path(__file__).resolve().parent.parent

# The lines of ngspice's 'rusage all' that the split reads, as ngspice 45 writes them
RUSAGE = """Total elapsed time (seconds) = 3.0
Netlist loading time = 0.25
Subckt and Param expansion time = 0.5
Netlist parsing time = 0.25
Total analysis time (seconds) = 1.5
Transient analysis time = 0
AC analysis time = 0.5
"""


def stamp(path, seconds, text=""):
    """Write a file and date it seconds after a fixed origin."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (1_800_000_000 + seconds, 1_800_000_000 + seconds))


def run_folder(folder, rusage=RUSAGE, log="  nominal abc read from the cache after waiting 0.3 s on its lock\n"):
    """A sample run: started at 0 s, its first deck a ramp from 1 s to 4 s, its solve from 4.5 s to 7.5 s,
    ended at 8 s."""
    stamp(folder / "command.log.cmd", 0, "cd . && bench\n")
    stamp(folder / "start" / ".spiceinit", 0)
    stamp(folder / "start" / "ramp.sp", 1)
    stamp(folder / "start" / "ramp.out", 4)
    stamp(folder / ".spiceinit", 0)
    stamp(folder / "solve.sp", 4.5)
    stamp(folder / "solve.out", 7.5)
    if rusage is not None:
        stamp(folder / "solve.rusage", 7.5, rusage)
    stamp(folder / "input" / "consonant.sp", 0.5, "* an input the bench writes, not a deck it runs\n")
    stamp(folder / "command.log", 8, log)
    return folder


def test_a_run_splits_as_the_arithmetic_of_its_file_times(tmp_path):
    print("splitting a sample run of 8 s: ramp 3 s, solve 3 s with 1 s loading, 1 s Newton and 0.5 s ac")
    run = run_times.read_run("ac", run_folder(tmp_path / "tt_sample_4"))
    assert run.kind == "sample" and run.seconds == pytest.approx(8)
    expected = {"ramp": 3, "parse": 1, "newton": 1, "analysis": 0.5, "solve": 0.5, "wait": 1, "other": 1}
    assert run.phases == pytest.approx(expected)
    assert run.locked == pytest.approx(0.3) and run.split


def test_a_run_without_resource_use_is_not_split(tmp_path):
    print("reading a run whose solve wrote no rusage file")
    run = run_times.read_run("ac", run_folder(tmp_path / "ss", rusage=None, log="peak = 1\n"))
    assert run.kind == "nominal" and not run.split and run.locked is None
    assert run.phases["solve"] == pytest.approx(3) and run.phases["newton"] == 0
    text = run_times.table([run], "one run")
    assert "(not split)" in text and "not recorded" in text


@pytest.mark.parametrize("name, kind", [("ff", "nominal"), ("tt_sample_40", "sample"),
                                        ("ss_temp_0_vdd_1.08", "crossing"), ("ss_temp_-40.0_vdd_1.2", "crossing")])
def test_run_folders_are_told_apart_by_name(name, kind):
    print(f"naming the kind of run folder {name}")
    assert run_times.kind_of(name) == kind


@pytest.mark.parametrize("name", ["tt_corner", "sample_1", "tt_temp_0"])
def test_a_folder_of_no_kind_fails(name):
    print(f"refusing run folder {name}")
    with pytest.raises(TimesError):
        run_times.kind_of(name)


@pytest.mark.parametrize("first, second", [(5.0, 9.0), (9.0, 5.0)])
def test_the_longest_run_is_picked_in_either_order(first, second):
    print(f"picking the longest of runs of {first} s and {second} s")
    runs = [run_times.Run("ac", "a", "sample", first), run_times.Run("ac", "b", "sample", second)]
    assert run_times.longest(runs).seconds == 9.0


@pytest.mark.parametrize("damage", ["no log", "no command", "no output", "log older", "rusage line", "rusage number"])
def test_a_damaged_run_fails(tmp_path, damage):
    print(f"reading a run with {damage}")
    folder = run_folder(tmp_path / "tt")
    if damage == "no log":
        (folder / "command.log").unlink()
    elif damage == "no command":
        (folder / "command.log.cmd").unlink()
    elif damage == "no output":
        (folder / "solve.out").unlink()
    elif damage == "log older":
        stamp(folder / "command.log.cmd", 9)
    elif damage == "rusage line":
        stamp(folder / "solve.rusage", 7.5, RUSAGE.replace("AC analysis time = 0.5\n", ""))
    else:
        stamp(folder / "solve.rusage", 7.5, RUSAGE.replace("AC analysis time = 0.5", "AC analysis time = n/a"))
    with pytest.raises(TimesError):
        run_times.read_run("ac", folder)


def test_a_spec_folder_without_runs_fails(tmp_path):
    print("reading an empty spec folder, a missing one and a bench without runs")
    with pytest.raises(TimesError):
        run_times.read_spec(tmp_path)
    with pytest.raises(TimesError):
        run_times.read_spec(tmp_path / "missing")
    (tmp_path / "ac").mkdir()
    with pytest.raises(TimesError):
        run_times.read_spec(tmp_path)


def test_the_script_writes_a_table_and_fails_on_a_bad_folder(tmp_path):
    print("running scripts/run_times.py on one bench of two runs, then on an empty folder")
    run_folder(tmp_path / "spec" / "ac" / "tt")
    run_folder(tmp_path / "spec" / "ac" / "tt_sample_1")
    out = tmp_path / "times.rst"
    script = [sys.executable, str(ROOT / "scripts" / "run_times.py")]
    subprocess.run([*script, "--run", "trial", str(tmp_path / "spec"), "--out", str(out)], check=True)
    text = out.read_text()
    assert text.startswith(".. Generated by scripts/run_times.py") and "trial" in text and "sample" in text
    (tmp_path / "empty").mkdir()
    result = subprocess.run([*script, "--run", "none", str(tmp_path / "empty")], capture_output=True, text=True)
    assert result.returncode != 0 and "holds no bench folder" in result.stderr
