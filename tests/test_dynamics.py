"""Large-signal dynamics of the bandpass"""
import json
import time

import numpy as np
import pytest

from rufmatch.sizing import design as sizing
from rufmatch import spice
from rufmatch.sizing import dynamics

TONE_HZ = 1043.35


def loop_at(design, corner="tt"):
    return sizing.loop_values(design["values"], design["figures"][corner])


def test_rest_point_is_the_origin_and_hyperbolic_at_tt(design):
    loop = loop_at(design)
    print("searching the rest point at tt from (20 mV, -20 mV)")
    rest = dynamics.equilibrium(loop)
    values = dynamics.eigenvalues(loop)
    print(f"  rest ({rest['v1']:.3g}, {rest['v2']:.3g}) V, residual {rest['residual']:.3g} A, eigenvalues {values}")
    assert abs(rest["v1"]) < 1e-9 and abs(rest["v2"]) < 1e-9
    assert rest["residual"] <= 1e-9 * loop["I_E0"]
    assert np.all(values.real < 0)
    assert dynamics.hyperbolic(loop)


def test_rest_point_search_that_stalls_raises(design):
    loop = loop_at(design)
    for start in ((0.3, 0.3), (float("nan"), 0.0)):
        print(f"searching the rest point from {start}")
        with pytest.raises(ValueError):
            dynamics.equilibrium(loop, start=start)


def test_garbled_loop_values_are_refused(design):
    loop = loop_at(design)
    print("calling rates with a missing, a non-finite and a negative loop value")
    with pytest.raises(KeyError):
        dynamics.rates(0.0, 0.0, {k: v for k, v in loop.items() if k != "C2"})
    with pytest.raises(ValueError):
        dynamics.rates(0.0, 0.0, dict(loop, kappa=float("nan")))
    with pytest.raises(ValueError):
        dynamics.rates(0.0, 0.0, dict(loop, I_D0=-loop["I_D0"]))


def test_hyperbolic_limit_in_both_orders():
    limit = dynamics.HYPERBOLIC_LIMIT
    good = complex(-100.0, 6000.0)
    inside = complex(-1.01 * limit * 6000.0, 6000.0)
    outside = complex(-0.99 * limit * 6000.0, 6000.0)
    print("testing eigenvalue pairs just inside and just past the hyperbolic limit")
    assert dynamics.hyperbolic_values([good, inside])
    assert dynamics.hyperbolic_values([inside, good])
    assert not dynamics.hyperbolic_values([good, outside])
    assert not dynamics.hyperbolic_values([outside, good])
    with pytest.raises(ValueError):
        dynamics.hyperbolic_values([])
    with pytest.raises(ValueError):
        dynamics.hyperbolic_values([good, complex("nan")])


def test_transfer_function_three_matches_the_linearisation(design):
    for corner in ("tt", "ss", "ff"):
        print(f"comparing (3) with the numeric Jacobian at {corner}")
        errors = dynamics.check_three(loop_at(design, corner), np.logspace(2, 4, 81))
        print(f"  transfer error {errors['transfer_error']:.3g}, pole error {errors['pole_error']:.3g}")
        assert errors["transfer_error"] <= 1e-4
        assert errors["pole_error"] <= 1e-4


def test_check_three_refuses_a_bad_grid(design):
    loop = loop_at(design)
    print("calling check_three on an empty grid and on one with 0 Hz")
    with pytest.raises(ValueError):
        dynamics.check_three(loop, [])
    with pytest.raises(ValueError):
        dynamics.check_three(loop, [0.0, 1000.0])


def test_pole_error_takes_the_better_pairing_and_its_worst_pole():
    values = [complex(-500, 6000), complex(-500, -6000)]
    near = [complex(-500, 6000.6), complex(-500, -6006)]
    print("pairing roots with eigenvalues in both orders")
    assert dynamics.pole_error(near, values) == pytest.approx(6 / abs(values[1]))
    assert dynamics.pole_error(near[::-1], values) == pytest.approx(6 / abs(values[1]))
    assert dynamics.pole_error(near, values[::-1]) == pytest.approx(6 / abs(values[1]))
    with pytest.raises(ValueError):
        dynamics.pole_error(near[:1], values)


def test_small_tone_gives_the_linear_estimate(design):
    loop = loop_at(design)
    amplitude = loop["I_E0"] / 400
    print(f"integrating a {amplitude * 1e12:.2f} pA tone at {TONE_HZ} Hz at tt")
    start = time.time()
    wave = dynamics.tone(loop, TONE_HZ, amplitude, tolerance=1e-9)
    print(f"  up {wave['up'] * 1e6:.2f} uV, down {wave['down'] * 1e6:.2f} uV, linear {wave['linear'] * 1e6:.2f} uV, "
          f"{wave['periods']} periods, {time.time() - start:.1f} s")
    assert wave["up"] == pytest.approx(wave["linear"], rel=0.01)
    assert -wave["down"] == pytest.approx(wave["linear"], rel=0.01)


def test_full_scale_tone_against_ngspice(design, run_folder):
    values = design["values"]

    # integrate the bandpass cell as simulated: no T5 on node 2, the wiring allowance added to both
    loop = sizing.loop_values(values, sizing.bandpass_alone(design["figures"]["tt"]))
    wiring = {"n1": values["wiring_n1"], "bp": values["wiring_bp"]}
    amplitude = loop["I_E0"]
    print(f"integrating the full-scale tone ({amplitude * 1e9:.2f} nA at {TONE_HZ} Hz) at tt")
    wave = dynamics.tone(loop, TONE_HZ, amplitude)
    print(f"  integration: up {wave['up'] * 1e3:.2f} mV, down {wave['down'] * 1e3:.2f} mV, "
          f"mean {wave['mean'] * 1e3:.2f} mV, linear estimate {wave['linear'] * 1e3:.2f} mV")

    print("running the tone transient on the bandpass schematic at tt, 27 C, 1.2 V")
    start = time.time()
    spice_wave = dynamics.transient_swing(design["bandpass"], TONE_HZ, amplitude, run_folder, wiring=wiring)
    print(f"  ngspice: up {spice_wave['up'] * 1e3:.2f} mV, down {spice_wave['down'] * 1e3:.2f} mV, "
          f"mean {spice_wave['mean'] * 1e3:.2f} mV, moved {spice_wave['moved']:.2g}, {time.time() - start:.0f} s")
    assert wave["up"] < wave["linear"] and -wave["down"] < wave["linear"]
    assert wave["up"] == pytest.approx(spice_wave["up"], rel=0.10)
    assert wave["down"] == pytest.approx(spice_wave["down"], rel=0.10)


def test_short_transient_is_not_settled(design, run_folder):
    print("running a six-period tone transient, which must not count as settled")
    with pytest.raises(spice.SpiceError, match="not settled"):
        dynamics.transient_swing(design["bandpass"], TONE_HZ, 0.2e-9, run_folder, periods=6, window=2)


def test_unsettled_tone_raises(design):
    loop = loop_at(design)
    print("integrating the full-scale tone with room for three periods")
    with pytest.raises(dynamics.ToneError, match="no steady period"):
        dynamics.tone(loop, TONE_HZ, loop["I_E0"], most=3)
    with pytest.raises(ValueError):
        dynamics.tone(loop, 0.0, loop["I_E0"])


def settled_figures(**changes):
    figures = {"rest_v": 0.5, "early_up_uv": 10000.0, "early_down_uv": -14000.0,
               "late_up_uv": 10000.0, "late_down_uv": -14000.0, "late_mean_uv": -900.0}
    return dict(figures, **changes)


def test_settled_swing_limit_in_both_orders():
    limit = dynamics.SETTLED
    print("testing the settling check just inside and just past its limit")
    assert dynamics.settled_swing(settled_figures())["up"] == pytest.approx(0.01)
    assert dynamics.settled_swing(settled_figures(early_up_uv=10000 * (1 + 0.99 * limit),
                                                  early_down_uv=-14000 * (1 - 0.5 * limit)))
    for changes in ({"early_up_uv": 10000 * (1 + 1.01 * limit), "early_down_uv": -14000 * (1 + 0.5 * limit)},
                    {"early_up_uv": 10000 * (1 + 0.5 * limit), "early_down_uv": -14000 * (1 + 1.01 * limit)}):
        with pytest.raises(spice.SpiceError):
            dynamics.settled_swing(settled_figures(**changes))


def test_settled_swing_refuses_missing_or_garbled_figures():
    print("testing the settling check on missing and garbled figures")
    figures = settled_figures()
    del figures["late_down_uv"]
    with pytest.raises(spice.SpiceError):
        dynamics.settled_swing(figures)
    with pytest.raises(spice.SpiceError):
        dynamics.settled_swing(settled_figures(late_up_uv=float("nan")))
    with pytest.raises(spice.SpiceError):
        dynamics.settled_swing(settled_figures(late_up_uv=-5.0))


def test_study_is_plain_values(design):
    loop = loop_at(design)
    print("running the study at tt")
    result = dynamics.study(loop, TONE_HZ, loop["I_E0"])
    text = json.dumps(result)
    print(f"  {len(text)} characters, swing {result['swing_up_v'] * 1e3:.2f} / {result['swing_down_v'] * 1e3:.2f} mV")
    assert len(result["v2_v"]) == 200 and result["hyperbolic"] is True
    assert result["v2_step_s"] * 200 == pytest.approx(1 / TONE_HZ)
