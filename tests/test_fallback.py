"""Runs whose operating point came from the transient fallback"""
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from rufmatch.checks.fallback import FallbackError, check_file, check_log

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ngspice(deck, folder, init=()):
    """Run a deck with the given init lines and return exit code and log."""
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"{line}\n" for line in init))
    (folder / "run.sp").write_text((CASES / deck).read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def project_init():
    """The init lines that signoff adds to every run of the channel."""
    return tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())["spice"]["init"]


def test_a_deck_that_needs_the_fallback_fails(tmp_path):
    print("running a current source into a capacitor at ngspice's defaults")
    code, log = ngspice("needs_fallback.sp", tmp_path)
    assert code == 0
    with pytest.raises(FallbackError, match="transient snapshot"):
        check_file(tmp_path / "run.log")


def test_a_deck_that_solves_passes(tmp_path):
    print("running a divider at ngspice's defaults")
    code, log = ngspice("solves.sp", tmp_path)
    assert code == 0 and "v2 = 0.5" in log
    check_file(tmp_path / "run.log")


def test_the_project_settings_turn_the_fallback_into_an_error(tmp_path):
    print("running both decks with the init lines of signoff/channel.toml")
    code, log = ngspice("needs_fallback.sp", tmp_path, project_init())
    assert code != 0 and "Transient op started" not in log
    code, log = ngspice("solves.sp", tmp_path, project_init())
    assert code == 0 and "v2 = 0.5" in log


def test_a_missing_log_fails(tmp_path):
    print("reading a log that was never written")
    with pytest.raises(FallbackError, match="missing"):
        check_file(tmp_path / "run.log")


@pytest.mark.parametrize("content", [b"", b"   \n", b"\x00\x01binary\xff\xfe", b"Circuit: * x\n\x00\x00",
                                     b"Note: No compatibility mode selected!\n"])
def test_a_garbled_log_fails(tmp_path, content):
    print(f"reading a log of {len(content)} bytes that no ngspice run wrote")
    (tmp_path / "run.log").write_bytes(content)
    with pytest.raises(FallbackError):
        check_file(tmp_path / "run.log")


def test_every_spelling_of_the_notes_is_found():
    print("reading the transient notes in upper and lower case")
    for note in ("Note: Transient op started", "NOTE: TRANSIENT OP STARTED", "Note: Ramptime enabled"):
        with pytest.raises(FallbackError):
            check_log(f"Circuit: * deck\n{note}\n")
    check_log("Circuit: * deck\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_the_sizing_runs_use_the_same_setting():
    print("comparing the init line of the sizing's runs with signoff's")
    from rufmatch import spice
    assert project_init() == [spice.NO_FALLBACK]
