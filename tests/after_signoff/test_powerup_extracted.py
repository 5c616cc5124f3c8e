"""Start-up of the extracted channel from power-up"""
from pathlib import Path

import pytest

from rufmatch import powerup
from rufmatch import spice

ROOT = Path(__file__).resolve().parents[2]

# Crossing of the start-up runs, as signoff names its op run there
CROSSING = "ss_temp_0_vdd_1.32"

# Supply ramps, and how long each run goes on after its ramp
RAMPS_S = (1e-6, 100e-6, 10e-3)
AFTER_S = 20e-3

# Largest distance of an end state from the solved point
IQ_REL = 0.01
NODE_V = 0.005

# Listed misses: start-ups that ngspice could not integrate on the extracted channel, with what it printed.
# A listed start-up that runs must reach the solved point like the others.
MISSES = {
    (10e-3, "ahead of the supply"): "ngspice stops with 'timestep too small' on ibias at 4.9 ms, while the bias "
                                     "sinks its full 1 nA and the supply is still near 0.6 V",
}

SUPPLY = "vdd vdd 0 pwl(0 0 {ramp} {vdd})"
BIAS = {"with the supply": "ibias ibias 0 pwl(0 0 {ramp} 1n)",
        "ahead of the supply": "ibias ibias 0 pwl(0 0 {ramp_bias} 1n)"}


def files_of(name):
    """Header and extracted netlist of the sign-off op run at a crossing."""
    folder = ROOT / "build" / "signoff" / "channel" / "spec" / "op" / name
    paths = folder / "header.spice", folder / "cells.spice"
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run signoff first")
    return paths


@pytest.fixture(scope="module")
def crossing():
    """Header and extracted netlist of the sign-off op run at the start-up crossing."""
    return files_of(CROSSING)


def start(case, crossing, folder):
    """End state of one start-up transient, printed as it comes."""
    ramp, bias = case
    circuit = [SUPPLY, BIAS[bias], "xdut vdd 0 ibias bp out channel", f".param ramp_bias={ramp / 10:g}"]
    deck = powerup.ramp_deck("* start-up", crossing, circuit, ramp=ramp, stop=ramp + AFTER_S)
    folder.mkdir(parents=True)
    powerup.write_init(folder)
    powerup.run(deck, folder, "ramp")
    end = powerup.last_point((folder / "ramp.raw").read_text())
    print(f"  ramp {ramp * 1e6:g} us, bias {bias}: after {(ramp + AFTER_S) * 1e3:g} ms "
          f"iq {-end['i(vdd)'] * 1e9:.4f} nA, bp {end['v(bp)']:.4f} V, n1 {end['v(xdut.n1)']:.4f} V, "
          f"ibias {end['v(ibias)']:.4f} V", flush=True)
    return end


def test_the_working_state_is_reached_from_power_up(crossing, tmp_path, listed_miss):
    print(f"solving the op bench at {CROSSING} by the sign-off method")
    figures = powerup.solve(ROOT / "benches" / "op.sp", *crossing, tmp_path / "op", "channel")
    solved = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}
    print(f"  solved: iq {solved['iq_na']:.4f} nA, bp {solved['bp_v']:.4f} V")

    # run every ramp with the bias rising with and ahead of the supply
    cases = [(ramp, bias) for ramp in RAMPS_S for bias in BIAS]

    def attempt(case):
        try:
            return start(case, crossing, tmp_path / f"{case[0]:g}_{case[1][:4]}")
        except powerup.PowerUpError as error:
            print(f"  ramp {case[0] * 1e6:g} us, bias {case[1]}: {error}", flush=True)
            return None

    ends = spice.parallel(attempt, cases)
    misses, failed = [], []
    for (ramp, bias), end in zip(cases, ends):
        if end is None:
            failed.append((ramp, bias))
        elif abs(-end["i(vdd)"] * 1e9 / solved["iq_na"] - 1) > IQ_REL or abs(end["v(bp)"] - solved["bp_v"]) > NODE_V:
            misses.append(f"ramp {ramp * 1e6:g} us, bias {bias}")
    for case, reason in MISSES.items():
        state = "" if case in failed else " (it ran this time)"
        listed_miss(f"start-up with ramp {case[0] * 1e6:g} us, bias {case[1]}{state}: {reason}")
    assert not misses, f"not at the solved point: {misses}"
    assert set(failed) <= set(MISSES), f"start-ups that did not run: {failed}"


# Crossings of the ladder comparison, and the listed misses where ngspice's own ladder does not converge
LADDER = ("tt_temp_27_vdd_1.2", CROSSING)
MISSED_LADDER = ("gmin and source stepping end in 'Too many iterations without convergence' on the extracted "
                 "channel, where they solved the bandpass alone; the start-up transients above compare the solved "
                 "point with an independent run instead")
LADDER_MISSES = {name: MISSED_LADDER for name in LADDER}


@pytest.mark.parametrize("name", LADDER)
def test_the_solved_point_is_the_ladders(name, tmp_path, listed_miss):
    crossing = files_of(name)
    print(f"solving the op bench at {name} by the ramp and by ngspice's own ladder")
    bench = ROOT / "benches" / "op.sp"
    figures = powerup.solve(bench, *crossing, tmp_path / "ramp", "channel", diode="ibias")
    ramped = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}

    # solve again from zero by gmin and source stepping, the fallback still off
    title, circuit, control = powerup.split_deck(bench.read_text())
    lines = [title, *(f".include {path.resolve()}" for path in crossing), ".param ramp=1m",
             powerup.SOLVE_OPTIONS, *circuit, ".control", *control, ".endc", ".end"]
    folder = tmp_path / "ladder"
    folder.mkdir()
    powerup.write_init(folder, lines=(spice.NO_FALLBACK,))
    print(f"  ramp then Newton: iq {ramped['iq_na']:.5f} nA, bp {ramped['bp_v']:.5f} V, "
          f"bias diode {ramped['bias_diode_na']:.5f} nA")
    # The ladder's own convergence on the extracted channel changes with small changes of the netlist (it
    # converged at ss, 0 C, 1.32 V in one clean-clone run and not in another), so a listed crossing may
    # either fail to converge, which is printed as the miss, or converge and then agree
    try:
        output = powerup.run("\n".join(lines) + "\n", folder, "ladder")
    except powerup.PowerUpError:
        if name not in LADDER_MISSES:
            raise
        listed_miss(f"ladder at {name}: {LADDER_MISSES[name]}")
        return
    ladder = {m.group(1): float(m.group(2)) for m in map(spice.FIGURE.match, output.splitlines()) if m}
    print(f"  ladder: iq {ladder['iq_na']:.5f} nA, bp {ladder['bp_v']:.5f} V")
    assert abs(ramped["iq_na"] / ladder["iq_na"] - 1) < 1e-4
    assert abs(ramped["bp_v"] - ladder["bp_v"]) < 1e-4

    # hold the diode to the bias it is fed, less leakage
    assert abs(ramped["bias_diode_na"] - 1.0) < 1e-3


@pytest.mark.parametrize("vdd", [1.2, 1.32])
def test_ss_with_bcs_caps_solves_cold(crossing, tmp_path, vdd):
    print(f"solving the op bench at ss with bcs MIM caps, 0 C and {vdd} V")
    text = crossing[0].read_text()
    if "cap_wcs" not in text or ".param vdd=1.32" not in text:
        pytest.fail(f"{crossing[0].relative_to(ROOT)} has no wcs cap line or no 1.32 V supply")
    header = tmp_path / "header.spice"
    header.write_text(text.replace("cap_wcs", "cap_bcs").replace(".param vdd=1.32", f".param vdd={vdd}"))
    figures = powerup.solve(ROOT / "benches" / "op.sp", header, crossing[1], tmp_path / "run", "channel",
                            diode="ibias")
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}
    print(f"  iq {values['iq_na']:.4f} nA, bp {values['bp_v']:.4f} V, bias diode {values['bias_diode_na']:.5f} nA")
    assert values["iq_na"] <= 100
    assert abs(values["bias_diode_na"] - 1.0) <= 0.01
