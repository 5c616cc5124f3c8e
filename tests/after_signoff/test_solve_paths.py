"""The solved point of the extracted channel by the path of the sign-off benches and by the path before the cut"""
from pathlib import Path

import pytest

from rufmatch import powerup, run_compare
from rufmatch import spice

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "channel" / "spec"
CORNER = (27.0, 1.2)

# Solve tolerances of every bench (powerup.SOLVE_OPTIONS). Two solutions that each stop within one tolerance of
# the circuit's may lie two apart.
RELTOL, VNTOL, ABSTOL = 1e-5, 1e-6, 1e-13

# Runs of the sign-off whose header and extracted netlist each case takes: the nominal of each corner, the two
# extreme crossings, the same crossings of the bias proportional to temperature, and a mismatch sample
CASES = [("op", "tt"), ("op", "ss"), ("op", "ff"), ("op", "ss_temp_0_vdd_1.08"), ("op", "ff_temp_70_vdd_1.32"),
         ("ac_ptat", "ss_temp_0_vdd_1.08"), ("ac_ptat", "ff_temp_70_vdd_1.32"), ("op", "tt_sample_1")]

# The mismatch sample's header comes from the ac bench's run of that sample, because the op bench has no samples
HEADER_OF = {("op", "tt_sample_1"): "ac"}

# Crossings where a start from zero is hardest, at the low supply and both ends of the temperature range. Each is
# ramped from zero here and must reach the figures that the sign-off run printed from its swept start.
STARTS = [(bench, f"{corner}_temp_{temp}_vdd_1.08") for bench in ("op", "ac_ptat") for corner in ("tt", "ss", "ff")
          for temp in (0, 70)]


def old_nodesets(point):
    """The nodesets before the cut: every node of the point, each piece of each extracted net."""
    return [f".nodeset v({powerup.NODE.fullmatch(name).group(1)})={value:.9g}"
            for name, value in point.items() if powerup.NODE.fullmatch(name)]


def files(bench, run):
    folder = SPEC / HEADER_OF.get((bench, run), bench) / run
    paths = folder / "header.spice", folder / "cells.spice"
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run signoff first")
    return paths


def writing(bench, folder):
    """A copy of a bench deck that also writes its solved point."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if bench == "ac_ptat":
        # the operating point of the ac bench, without its sweep
        text = text[:text.index(".control")] + ".control\nop\necho \"solved = 1\"\n.endc\n.end\n"
    path = folder / f"{bench}.sp"
    path.write_text(text.replace("\n.endc", "\nset filetype=ascii\nwrite solved.raw\n.endc", 1))
    return path


def new_path(bench, run, folder, cache=None):
    """The solved point by the path of the sign-off benches, from the given cache or one of its own."""
    header, netlist = files(bench, run)
    folder.mkdir(parents=True)
    powerup.solve(writing(bench, folder), header, netlist, folder / "run", "channel", cache=cache or folder / "cache",
                  corner=CORNER)
    return powerup.last_point((folder / "run" / "solved.raw").read_text())


def old_path(bench, run, folder):
    """The solved point by the path before the cut, its own 10 ms ramp (40 ms where Newton does not converge from
    the first) and then Newton, and the same circuit solved again from that point; the caller swaps in the old
    nodesets."""
    header, netlist = files(bench, run)
    folder.mkdir(parents=True)
    title, circuit, _ = powerup.split_deck(writing(bench, folder).read_text())
    includes = [header.resolve(), netlist.resolve()]
    start = powerup.start_point(title, includes, circuit, folder)
    first = powerup.last_point((folder / "solved.raw").read_text())
    again = folder / "again"
    again.mkdir()
    powerup.write_init(again)
    powerup.run(powerup.solved_deck(title, includes, circuit, start["nodes"], ["set filetype=ascii", "op",
                                                                              "write solved.raw"]), again, "again")
    return first, powerup.last_point((again / "solved.raw").read_text())


def differences(new, old, spread):
    """The worst node and supply current differences, each over its tolerance. Two solutions that each lie within
    one band of the circuit's may lie two bands apart, and a band is the solve tolerance together with the
    distance between the old path's two solutions of the same circuit. That distance shows how far the
    tolerances leave a node free where the devices around it carry no more than abstol (the rectifier's
    turn-round node t at rest, fed by T8's leakage alone, where the two differ by up to 0.1 mV at ss and 0 C),
    and how far the supply current, a sum of many branches each converged to its own tolerance, moves with the
    starting point."""
    nodes = []
    for name in old:
        if powerup.NODE.fullmatch(name):
            if name not in new or name not in spread:
                pytest.fail(f"the solved points do not all hold {name}")
            limit = 2 * (VNTOL + RELTOL * max(abs(new[name]), abs(old[name])) + abs(spread[name] - old[name]))
            nodes.append((abs(new[name] - old[name]) / limit, name))
    if len(nodes) < 10:
        pytest.fail("the solved points hold fewer than ten nodes")
    limit = 2 * (ABSTOL + RELTOL * abs(old["i(vdd)"]) + abs(spread["i(vdd)"] - old["i(vdd)"]))
    return max(nodes), abs(new["i(vdd)"] - old["i(vdd)"]) / limit


@pytest.fixture(scope="module")
def old_points(tmp_path_factory):
    """The old path's two solutions of every case, run in parallel."""
    base = tmp_path_factory.mktemp("old")
    patch = pytest.MonkeyPatch()

    def solve(case):
        print(f"  old path: {case[0]} at {case[1]}", flush=True)
        return old_path(*case, base / f"{case[0]}_{case[1]}")

    # the old nodesets stand in while the old path's runs go, one ngspice run per core
    patch.setattr(powerup, "nodesets", old_nodesets)
    try:
        points = spice.parallel(solve, CASES)
    finally:
        patch.undo()
    return dict(zip(CASES, points))


@pytest.fixture(scope="module")
def new_points(tmp_path_factory):
    """The sign-off path's solution of every case, run in parallel."""
    base = tmp_path_factory.mktemp("new")

    # the cases of one corner share its nominal, as the runs of a sign-off do
    def solve(case):
        print(f"  sign-off path: {case[0]} at {case[1]}", flush=True)
        return new_path(*case, base / f"{case[0]}_{case[1]}", cache=base / "cache")

    return dict(zip(CASES, spice.parallel(solve, CASES)))


@pytest.mark.parametrize("case", CASES, ids=[f"{bench}-{run}" for bench, run in CASES])
def test_the_solved_point_is_the_old_paths(case, old_points, new_points):
    print(f"comparing {case[0]} at {case[1]} by the sign-off path with the path before the cut")
    new = new_points[case]
    old, spread = old_points[case]
    (node, name), current = differences(new, old, spread)
    print(f"  worst node {name} at {node:.3f} of its tolerance ({new[name]:.7f} V against {old[name]:.7f} V, "
          f"old path again {spread[name]:.7f} V), supply current at {current:.3f} of its tolerance; "
          f"iq {-new['i(vdd)'] * 1e9:.6f} nA against {-old['i(vdd)'] * 1e9:.6f} nA, old path again "
          f"{-spread['i(vdd)'] * 1e9:.6f} nA")
    assert node <= 1 and current <= 1


def test_a_crossing_far_from_its_start_is_ramped_and_solves(old_points, tmp_path, monkeypatch):
    case = ("op", "ss_temp_0_vdd_1.08")
    print(f"solving op at {case[1]} from a nominal start planted at 0 V on every node")
    calls = []
    real = powerup.run

    def counted(deck, folder, name):
        calls.append(f"{Path(folder).name}/{name}")
        return real(deck, folder, name)

    def far(*args):
        return {field: {name: 0.0 for name in ("v(vdd)", "v(bp)", "v(out)", "v(ibias)")}
                for field in ("guess", "nodes")}

    monkeypatch.setattr(powerup, "run", counted)
    monkeypatch.setattr(powerup, "nominal_start", far)
    new = new_path(*case, tmp_path / "new")
    print(f"  runs {calls}")
    assert calls[0] == "follow/supply" and "start/ramp" in calls and calls[-1] == "run/solve"
    old, spread = old_points[case]
    (node, name), current = differences(new, old, spread)
    print(f"  worst node {name} at {node:.3f} of its tolerance, supply current at {current:.3f}")
    assert node <= 1 and current <= 1


def printed(bench, run):
    """The figures that the sign-off run printed for a run."""
    log = SPEC / bench / run / "command.log"
    if not log.is_file():
        pytest.fail(f"{log.relative_to(ROOT)} is missing: run signoff first")
    return run_compare.read_log(log)


def test_each_hard_crossing_starts_from_zero_as_swept(tmp_path):
    print(f"ramping {len(STARTS)} crossings from zero and comparing their figures with the sign-off run's")

    def start(case):
        bench, run = case
        header, netlist = files(bench, run)
        figures = powerup.solve(ROOT / "benches" / f"{bench}.sp", header, netlist, tmp_path / f"{bench}_{run}",
                                "channel", diode="ibias" if bench == "op" else None, cache=None)
        found = run_compare.read_log_lines(figures)
        signed = printed(bench, run)
        rows = [run_compare.Row(bench, run, name, signed[name].value, found[name].value,
                                run_compare.tolerance(name, signed[name], found[name])) for name in signed]
        worst = run_compare.worst(rows)
        print(f"  {bench} at {run}: from zero {', '.join(f'{r.name} {r.after:.6g}' for r in rows)}; worst "
              f"{worst.name} {worst.difference:.3g} against {worst.limit:.3g}", flush=True)
        return [row for row in rows if not row.agrees]

    missed = [row for rows in spice.parallel(start, STARTS) for row in rows]
    assert not missed, f"figures from zero away from the swept ones: {missed}"
