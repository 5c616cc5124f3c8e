"""Runs of the studies outside CI"""
import sys

import pytest

from rufmatch import studies


def test_a_run_is_echoed_logged_and_gives_its_status(tmp_path, capsys):
    said, watched = [], []
    status = studies.simulate("demo", [sys.executable, "-c", "print('one'); print('two'); raise SystemExit(3)"],
                              tmp_path / "logs" / "demo.log", None, said.append,
                              lambda done, start: watched.append(done.wait(30)))
    out = capsys.readouterr().out
    print(out, said)
    assert status == 3 and watched == [True]
    assert "  demo: one" in out and "  demo: two" in out
    assert (tmp_path / "logs" / "demo.log").read_text().splitlines()[1:] == ["one", "two"]
    assert said[-1].startswith("demo: exit 3 after")


def test_a_problem_or_a_failed_run_ends_the_study(capsys):
    said = []
    print("no problem and no failed run, then one problem, then one failed run")
    studies.conclude([], {"set": 0}, said.append, "demo", "all fine")
    assert said == ["all fine"]
    for problems, statuses in ((["tt: no record"], {"set": 0}), ([], {"set": 0, "seeds": 2})):
        said.clear()
        with pytest.raises(SystemExit, match="demo: 1 problems"):
            studies.conclude(problems, statuses, said.append, "demo", "all fine")
        assert said and said[0].startswith("FAIL")
