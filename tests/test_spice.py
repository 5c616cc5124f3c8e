"""ngspice runs"""
import pytest

from rufmatch.sizing import spice

FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""

SOLVED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_fallback_is_found_in_a_log():
    print("reading a log with the transient fallback and one without it")
    assert spice.fell_back(FALLBACK)
    assert spice.fell_back(FALLBACK.upper())
    assert not spice.fell_back(SOLVED)
    assert not spice.fell_back("")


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
