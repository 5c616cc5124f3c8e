"""Shared fixtures"""
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "sizing" / "channel.json"


@pytest.fixture(scope="session")
def design():
    """The design file that make writes; a test that needs it fails without it."""
    if not DESIGN.is_file():
        pytest.fail(f"{DESIGN.relative_to(ROOT)} is missing: run make first")
    return json.loads(DESIGN.read_text())


@pytest.fixture
def run_folder(tmp_path):
    return tmp_path
