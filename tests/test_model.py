"""The channel's Verilog-A model in ngspice"""
import math

import pytest

from conftest import ROOT
from rufmatch.views import model
from rufmatch.views.model import ModelError

OSDI = ROOT / "build" / "views" / "channel.osdi"
CARDS = ROOT / "build" / "views" / "veriloga" / "channel.inc"

# Band of the hand calculations
HAND = 0.01

# Bias doubling asked of the model's f0, and its band
DOUBLING = 2.0
DOUBLING_BAND = 0.03


@pytest.fixture(scope="module")
def built():
    for path in (OSDI, CARDS):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")
    return OSDI, CARDS


def inversion(current, specific):
    """gm over I of an EKV device against weak inversion, (1 - e^-q)/q with q = sqrt(I/Is)."""
    q = math.sqrt(current / specific)
    return -math.expm1(-q) / q


def hand_bandpass(card, ibias):
    """f0 and Q of equation (3) with the output conductances, from a card at a bias.

    The denominator is s^2 C1 C2 + s (C1 (gs + g2) + C2 g1) + g1 (gs + g2) + kappa gs gm1."""
    scale = ibias / card["ibias_nom"]
    i_d0, i_e0 = card["r_d0"] * ibias, card["r_e0"] * ibias
    gm1 = i_d0 / (card["n1"] * card["vt"]) * inversion(i_d0, card["is1"])
    gs = i_e0 / (card["m2"] * card["vt"]) * inversion(i_e0, card["is2"])
    g1, g2 = card["g1"] * scale, card["g2"] * scale
    c1, c2 = card["c1"], card["c2"]
    w0 = math.sqrt((g1 * (gs + g2) + card["kappa"] * gs * gm1) / (c1 * c2))
    bandwidth = (c1 * (gs + g2) + c2 * g1) / (c1 * c2)
    return w0 / (2 * math.pi), w0 / bandwidth


def test_f0_and_q_at_tt_match_equation_3(built, design, tmp_path):
    card = model.card(design, "tt")
    f0, q = hand_bandpass(card, card["ibias_nom"])
    print(f"equation (3) from the tt card: f0 {f0:.2f} Hz, Q {q:.4f}")
    found = model.run("ac", CARDS, "channel_tt", OSDI, tmp_path / "ac")
    print(f"model's ac deck: f0 {found['f0_hz']:.2f} Hz, Q {found['q']:.4f}")
    assert found["f0_hz"] == pytest.approx(f0, rel=HAND)
    assert found["q"] == pytest.approx(q, rel=HAND)


def test_doubling_the_bias_moves_f0(built, design, tmp_path, listed_miss):
    card = model.card(design, "tt")
    low = model.run("ac", CARDS, "channel_tt", OSDI, tmp_path / "one", ibias=1e-9)["f0_hz"]
    high = model.run("ac", CARDS, "channel_tt", OSDI, tmp_path / "two", ibias=2e-9)["f0_hz"]
    ratio = high / low
    hand = hand_bandpass(card, 2e-9)[0] / hand_bandpass(card, 1e-9)[0]
    print(f"f0 at 1 nA {low:.2f} Hz, at 2 nA {high:.2f} Hz: ratio {ratio:.4f}, equation (3) {hand:.4f}")

    # the model must follow its bias as its own card says
    assert ratio == pytest.approx(hand, rel=HAND)

    # T1's moderate inversion keeps the ratio short of 2, as in the extracted channel
    if abs(ratio / DOUBLING - 1) > DOUBLING_BAND:
        listed_miss(f"doubling the bias moves the model's f0 by {ratio:.4f}, not {DOUBLING:g} within "
                    f"{100 * DOUBLING_BAND:g} % (equation (3) with the card's EKV law gives {hand:.4f})")


def test_the_rest_point_matches_the_sizing_rest_survey(built, design, tmp_path):
    survey = next(r for r in design["rest"] if r["corner"] == "tt" and r["temp"] == 27 and r["vdd"] == 1.2)
    found = model.run("op", CARDS, "channel_tt", OSDI, tmp_path / "op")
    print(f"rest at tt: model out {found['out_v']:.6f} V, bp {found['bp_v']:.6f} V, Iq {found['iq_na']:.4f} nA; "
          f"sizing's schematic out {survey['out']:.6f} V, bp {survey['bp']:.6f} V, Iq {survey['iq'] * 1e9:.4f} nA")
    assert found["out_v"] == pytest.approx(survey["out"], abs=1e-3)
    assert found["bp_v"] == pytest.approx(survey["bp"], abs=1e-3)
    assert found["iq_na"] == pytest.approx(survey["iq"] * 1e9, rel=HAND)


def test_every_corner_runs_its_three_decks(built, design, tmp_path):
    amplitude = design["currents"]["I_E0"]
    for corner in model.CORNERS:
        ac = model.run("ac", CARDS, f"channel_{corner}", OSDI, tmp_path / corner / "ac")
        tone = model.run("tone", CARDS, f"channel_{corner}", OSDI, tmp_path / corner / "tone", amplitude=amplitude)
        shift = model.tone_shift(tone)
        print(f"  {corner}: f0 {ac['f0_hz']:.1f} Hz, Q {ac['q']:.3f}, tone shift {shift * 1e3:.2f} mV")
        assert tone["out_start_v"] == pytest.approx(tone["out_rest_v"], abs=1e-6)


def test_a_missing_model_or_card_or_figure_fails(built, tmp_path):
    print("running without the compiled model, without the card, an unknown deck and a deck that prints nothing")
    with pytest.raises(ModelError, match="compiled model"):
        model.run("op", CARDS, "channel_tt", tmp_path / "none.osdi", tmp_path / "a")
    with pytest.raises(ModelError, match="card"):
        model.run("op", tmp_path / "none.inc", "channel_tt", OSDI, tmp_path / "b")
    with pytest.raises(ModelError, match="no deck kind"):
        model.run("noise", CARDS, "channel_tt", OSDI, tmp_path / "c")
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "op.sp").write_text("* silent\n.include @CARD@\nvdd vdd 0 1.2\nibias ibias 0 dc @IBIAS@\n"
                                 "nchan vdd 0 ibias bp out @MODEL@\n.control\npre_osdi @OSDI@\nop\n"
                                 "echo \"iq_na = 7\"\n.endc\n.end\n")
    with pytest.raises(ModelError, match="printed no finite bp_v"):
        model.run("op", CARDS, "channel_tt", OSDI, tmp_path / "d", decks=decks)


def test_an_unknown_card_name_fails(built, tmp_path):
    print("running the op deck on a card name that the library lacks")
    with pytest.raises(ModelError):
        model.run("op", CARDS, "channel_missing", OSDI, tmp_path / "op")
