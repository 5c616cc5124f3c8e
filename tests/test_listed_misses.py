"""The terminal summary of listed misses"""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CASE = '''
def test_a_case_made_to_miss(listed_miss):
    measured, limit = 1.23, 1.0
    listed_miss(f"planted gain sigma {measured} dB against {limit} dB")
    assert measured > limit


def test_a_case_that_meets_its_limit():
    assert 0.5 < 1.0
'''


def test_a_listed_miss_is_printed_in_the_summary_of_a_quiet_run(tmp_path):
    print("running pytest -q on a copy of the project's conftest and a case made to miss")
    shutil.copy(ROOT / "tests" / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_case.py").write_text(CASE)
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stderr
    section = next(index for index, line in enumerate(lines) if "listed misses" in line and "=" in line)
    assert "test_case.py::test_a_case_made_to_miss: planted gain sigma 1.23 dB against 1.0 dB" in lines[section + 1]
    assert lines[section + 2] == "1 listed misses"
    assert "2 passed" in lines[-1]
