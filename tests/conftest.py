"""Shared fixtures"""
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "sizing" / "channel.json"

# Listed misses of this session, printed again in the terminal summary, because pytest -q hides what a passing
# test prints
LISTED = []


@pytest.fixture(scope="session")
def design():
    """The design file that make writes; a test that needs it fails without it."""
    if not DESIGN.is_file():
        pytest.fail(f"{DESIGN.relative_to(ROOT)} is missing: run make first")
    return json.loads(DESIGN.read_text())


@pytest.fixture
def run_folder(tmp_path):
    return tmp_path


@pytest.fixture
def listed_miss(request):
    """Note a listed miss: printed at once and again in the terminal summary under the test's name."""
    def note(text):
        print(f"  listed miss: {text}")
        LISTED.append(f"{request.node.nodeid}: {text}")
    return note


def pytest_terminal_summary(terminalreporter):
    terminalreporter.section("listed misses")
    for line in LISTED:
        terminalreporter.write_line(line)
    terminalreporter.write_line(f"{len(LISTED)} listed misses")
