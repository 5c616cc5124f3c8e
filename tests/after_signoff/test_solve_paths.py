"""The solved point of the extracted channel by the path of the sign-off benches and by the path before the cut"""
import re
from pathlib import Path

import pytest

from rufmatch import powerup, run_compare
from rufmatch import spice

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "channel" / "spec"
CORNER = (27.0, 1.2)

# Solve tolerances of every bench (powerup.SOLVE_OPTIONS). Two solutions that each stop within one tolerance of
# the circuit's may lie two apart.
RELTOL, VNTOL, ABSTOL = run_compare.RELTOL, run_compare.VNTOL, run_compare.ABSTOL_A

# The rectifier's turn-round node, which carries only T8's leakage at rest, so that abstol leaves its voltage free
# by abstol times its resistance to ground (about 0.8 Tohm at tt, so tens of millivolts)
FREE_NET = "xdut.t"

# Runs of the sign-off whose header and extracted netlist each case takes: the nominal of each corner, the two
# extreme crossings, the same crossings of the bias proportional to temperature, and a mismatch sample
CASES = [("op", "tt"), ("op", "ss"), ("op", "ff"), ("op", "ss_temp_0_vdd_1.08"), ("op", "ff_temp_70_vdd_1.32"),
         ("ac_ptat", "ss_temp_0_vdd_1.08"), ("ac_ptat", "ff_temp_70_vdd_1.32"), ("op", "tt_sample_1")]

# The mismatch sample's header comes from the ac bench's run of that sample, because the op bench has no samples
HEADER_OF = {("op", "tt_sample_1"): "ac"}

# Crossings where a start from zero is hardest, at the low supply and both ends of the temperature range. Each is
# ramped from zero here and must reach the figures that the sign-off run printed from its swept start. The cases
# above already ramp ss, 0 C, 1.08 V from zero and hold its point to the swept one.
STARTS = [(bench, f"{corner}_temp_{temp}_vdd_1.08") for bench in ("op", "ac_ptat") for corner in ("tt", "ss", "ff")
          for temp in (0, 70) if (bench, f"{corner}_temp_{temp}_vdd_1.08") not in CASES]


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
    """A copy of a bench deck that writes its solved point, then prints the resistance from the leakage net to
    ground there (z_ohm), from an ac run at 1 mHz with a unit current into the net and every other ac source off.
    The probe's source carries no dc current, so it leaves the operating point as it is."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    circuit, control = text[:text.index(".control")], text[text.index(".control"):]
    if bench == "ac_ptat":
        # the operating point of the ac bench, without its sweep
        control = ".control\nop\necho \"solved = 1\"\n.endc\n.end\n"
    circuit = re.sub(r"[ \t]ac[ \t]+\S+", "", circuit) + f"iprobe 0 {FREE_NET} dc 0 ac 1\n"
    probe = ("set filetype=ascii\nwrite solved.raw\nac lin 3 0.001 0.003\n"
             f"let z = abs(v({FREE_NET}))\nlet z0 = z[0]\necho \"z_ohm = $&z0\"\n.endc")
    path = folder / f"{bench}.sp"
    path.write_text(circuit + control.replace("\n.endc", "\n" + probe, 1))
    return path


def new_path(bench, run, folder, cache=None):
    """The solved point by the path of the sign-off benches, from the given cache or one of its own, and the
    resistance of the leakage net there."""
    header, netlist = files(bench, run)
    folder.mkdir(parents=True)
    figures = powerup.solve(writing(bench, folder), header, netlist, folder / "run", "channel",
                            cache=cache or folder / "cache", corner=CORNER)
    free = run_compare.read_log_lines(figures)["z_ohm"].value
    return powerup.last_point((folder / "run" / "solved.raw").read_text()), free


def old_path(bench, run, folder):
    """The solved point by the path before the cut: the run's own 10 ms ramp (40 ms where Newton does not converge
    from the first), then Newton; the caller swaps in the old nodesets."""
    header, netlist = files(bench, run)
    folder.mkdir(parents=True)
    title, circuit, _ = powerup.split_deck(writing(bench, folder).read_text())
    powerup.start_point(title, [header.resolve(), netlist.resolve()], circuit, folder)
    return powerup.last_point((folder / "solved.raw").read_text())


def supply_devices(bench, run):
    """How many MOS devices of the extracted channel have a terminal on the supply net."""
    _, netlist = files(bench, run)
    count = run_compare.supply_devices(netlist.read_text())
    if not count:
        pytest.fail(f"no MOS device on the supply in the netlist of {bench} at {run}")
    return count


def differences(new, old, free, devices):
    """The worst node and supply current differences, each over twice its solve tolerance. A node's tolerance is
    vntol and reltol, and on the net that carries only leakage at rest it adds abstol times the net's resistance
    to ground (free, in ohms), because there abstol bounds the current and leaves the voltage free. The supply
    current sums one branch of each of the given devices on the supply, each converged within abstol."""
    nodes = []
    for name in old:
        match = powerup.NODE.fullmatch(name)
        if match:
            if name not in new:
                pytest.fail(f"the solved points do not both hold {name}")
            loose = ABSTOL * free if match.group(1).split("__")[0] == FREE_NET else 0.0
            limit = 2 * (VNTOL + RELTOL * max(abs(new[name]), abs(old[name])) + loose)
            nodes.append((abs(new[name] - old[name]) / limit, name))
    if len(nodes) < 10:
        pytest.fail("the solved points hold fewer than ten nodes")
    limit = 2 * (devices * ABSTOL + RELTOL * abs(old["i(vdd)"]))
    return max(nodes), abs(new["i(vdd)"] - old["i(vdd)"]) / limit


@pytest.fixture(scope="module")
def old_points(tmp_path_factory):
    """The old path's solution of every case, run in parallel."""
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
    """The sign-off path's solution of every case and the resistance of the leakage net there, run in parallel."""
    base = tmp_path_factory.mktemp("new")

    # the cases of one corner share its nominal, as the runs of a sign-off do
    def solve(case):
        print(f"  sign-off path: {case[0]} at {case[1]}", flush=True)
        return new_path(*case, base / f"{case[0]}_{case[1]}", cache=base / "cache")

    return dict(zip(CASES, spice.parallel(solve, CASES)))


@pytest.mark.parametrize("case", CASES, ids=[f"{bench}-{run}" for bench, run in CASES])
def test_the_solved_point_is_the_old_paths(case, old_points, new_points):
    print(f"comparing {case[0]} at {case[1]} by the sign-off path with the path before the cut")
    new, free = new_points[case]
    old = old_points[case]
    devices = supply_devices(*case)
    (node, name), current = differences(new, old, free, devices)
    net = [n for n in old if powerup.NODE.fullmatch(n) and n.startswith(f"v({FREE_NET}")]
    moved = max(abs(new[n] - old[n]) for n in net)
    print(f"  worst node {name} at {node:.3f} of its tolerance ({new[name]:.7f} V against {old[name]:.7f} V); "
          f"net {FREE_NET} moved {moved * 1e6:.1f} uV at {free:.3g} ohm to ground; supply current at "
          f"{current:.3f} of its tolerance over {devices} devices (iq {-new['i(vdd)'] * 1e9:.6f} nA against "
          f"{-old['i(vdd)'] * 1e9:.6f} nA)")
    assert node <= 1 and current <= 1


def test_a_crossing_far_from_its_start_is_ramped_and_solves(old_points, tmp_path, monkeypatch):
    case = ("op", "ff_temp_70_vdd_1.32")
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
    new, free = new_path(*case, tmp_path / "new")
    print(f"  runs {calls}")
    assert calls[0] == "follow/supply" and "start/ramp" in calls and calls[-1] == "run/solve"
    (node, name), current = differences(new, old_points[case], free, supply_devices(*case))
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
