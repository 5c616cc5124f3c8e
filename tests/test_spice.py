"""ngspice runs"""
from pathlib import Path

import pytest

from rufmatch import spice

CASES = Path(__file__).resolve().parent / "cases"


def test_run_refuses_a_deck_without_an_operating_point(run_folder):
    print("running a current source into a capacitor, which ngspice would otherwise solve by a transient")
    with pytest.raises(spice.SpiceError):
        spice.run((CASES / "needs_fallback.sp").read_text(), run_folder, "fallback")
    log = (run_folder / "fallback.out").read_text()
    assert "Transient op started" not in log


def test_run_refuses_an_error_line(run_folder):
    print("running a deck that names a missing model")
    deck = "* missing model\nvdd a 0 1\nm1 a a 0 0 nomodel w=1u l=1u\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, run_folder, "missing")


def test_run_refuses_a_deck_without_figures(run_folder):
    print("running a deck that prints nothing")
    with pytest.raises(spice.SpiceError):
        spice.run("* quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", run_folder, "quiet")


def test_parallel_keeps_the_order_and_raises():
    print("mapping a function over items on every core")
    assert spice.parallel(lambda x: 2 * x, [3, 1, 2]) == [6, 2, 4]
    with pytest.raises(ZeroDivisionError):
        spice.parallel(lambda x: 1 / x, [1, 0, 2])
