"""Fixtures of the checks that read a sign-off run"""
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "channel"


@pytest.fixture(scope="session")
def report():
    """The report of the last whole sign-off run; a missing or unreadable one fails."""
    path = RUN / "report.json"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run signoff first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{path.relative_to(ROOT)} is not readable: {error}")


@pytest.fixture(scope="session")
def design():
    path = ROOT / "build" / "sizing" / "channel.json"
    if not path.is_file():
        pytest.fail("build/sizing/channel.json is missing: run make first")
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def extracted_channel():
    """The channel netlist with parasitics that the sign-off benches simulated."""
    path = RUN / "netlists" / "channel.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run signoff first")
    return path.read_text()
