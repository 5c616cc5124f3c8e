"""Transfer function of the bandpass"""
import math

import pytest

from rufmatch.sizing import transfer

TYPICAL = {"C1": 1.6e-12, "C2": 6.4e-12, "I_D0": 2.4e-9, "I_E0": 0.2e-9, "n1": 1.5, "m2": 1.0,
           "V_t": 0.02585, "kappa": 0.9, "g1": 0.0, "g2": 0.0}


def test_linearised_equation_gives_transfer_function_three():
    _, same = transfer.plain_transfer()
    assert same


def test_figures_match_the_closed_form():
    gm1 = TYPICAL["I_D0"] / (TYPICAL["n1"] * TYPICAL["V_t"])
    gm2 = TYPICAL["I_E0"] / TYPICAL["V_t"]
    f0 = math.sqrt(TYPICAL["kappa"] * gm1 * gm2 / (TYPICAL["C1"] * TYPICAL["C2"])) / (2 * math.pi)
    q = math.sqrt(TYPICAL["kappa"] * gm1 * TYPICAL["C2"] / (gm2 * TYPICAL["C1"]))
    figures = transfer.figures(TYPICAL)
    print(f"  f0 {figures['f0_hz']:.2f} Hz against {f0:.2f}, Q {figures['q']:.4f} against {q:.4f}")
    assert figures["f0_hz"] == pytest.approx(f0, rel=2e-3)
    assert figures["q"] == pytest.approx(q, rel=2e-3)
    assert figures["peak_ohm"] == pytest.approx(1 / gm2, rel=2e-3)


def test_output_conductance_lowers_q():
    damped = transfer.figures(dict(TYPICAL, g1=1e-9))
    assert damped["q"] < transfer.figures(TYPICAL)["q"]


def test_no_peak_in_the_sweep_fails():
    with pytest.raises(ValueError):
        transfer.figures(TYPICAL, low=2000.0, high=10000.0)
