"""Model cards and decks of the channel's Verilog-A model"""
import json
import math
import re
from pathlib import Path

from rufmatch import spice
from rufmatch.sizing.design import loop_values
from rufmatch.sizing.rectifier import currents

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "views" / "veriloga" / "channel.va"
DECKS = ROOT / "views" / "veriloga" / "decks"
MODULE = "rufmatch_channel"
CORNERS = ("tt", "ss", "ff")

# Design target of the tone, as the channel's tone bench drives it
TONE_HZ = 1043.35

# Parameters of a card, in the order of the model's declaration
PARAMETERS = ("vt", "ibias_nom", "np", "vsg0", "r_d0", "r_e0", "r_mn0", "r_nc", "r_5", "r_k", "r_8", "gain", "dead",
              "n1", "is1", "v20", "kappa", "m2", "is2", "v10", "g1", "g2", "n7", "vr7", "n9", "vout0",
              "c1", "c2", "cr", "co")

# Marks of a deck template that the runner fills; one left over is an error
MARK = re.compile(r"@([A-Z_]+)@")


class ModelError(ValueError):
    """A design file, card or deck that cannot make or run the model."""


def read_design(path):
    """The design file as a dict; a missing or garbled one fails."""
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read the design file {path}: {error.strerror}") from None
    except ValueError as error:
        raise ModelError(f"the design file {path} is not JSON: {error}") from None
    if not isinstance(design, dict):
        raise ModelError(f"the design file {path} holds no object")
    return design


def field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"the design file has no {where}{key}")
    return table[key]


def slope_growth(q):
    """Local slope factor over the weak-inversion one, at q = sqrt(I/Is) of the EKV law I = Is ln^2(1 + e^(x/2))."""
    return q / -math.expm1(-q)


def specific(slope, slope_doubled, current):
    """Weak-inversion slope factor and specific current of a device whose local slope factor is slope at current
    and slope_doubled at twice it. Under the EKV law the ratio of the two grows from 1 to sqrt(2) with I/Is."""
    values = (slope, slope_doubled, current)
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in values):
        raise ModelError(f"the slope factors and current of a specific current must be positive numbers: {values}")
    ratio = slope_doubled / slope
    if not 1.0 < ratio < math.sqrt(2.0):
        raise ModelError(f"the slope factor grows by {ratio:.6g} when the current doubles; the EKV law needs a "
                         f"growth between 1 and sqrt(2)")
    low, high = 1e-9, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if slope_growth(math.sqrt(2.0) * middle) / slope_growth(middle) < ratio:
            low = middle
        else:
            high = middle
    q = math.sqrt(low * high)
    return slope / slope_growth(q), current / q**2


def card(design, corner, bank=None):
    """Parameters of the model at one corner, from the sizing's values, its device survey at that corner and
    the rectifier's record. For a channel of the bank, bank is its row of the bank table, whose capacitor units
    and unit side replace the channel's; the unit's capacitance is scaled by its area, as the sizing scales it."""
    values = field(design, "values", "")
    figures = field(field(design, "figures", ""), corner, "figures of corner ")
    record = field(design, "rectifier", "")
    try:
        if bank is not None:
            values = dict(values, c1_units=bank["c1_units"], c2_units=bank["c2_units"], co_units=bank["co_units"])
            figures = dict(figures, unit_cap=figures["unit_cap"] * (bank["cap_unit_um"] / values["cap_unit"]) ** 2)
        loop = loop_values(values, figures)
        branch = currents(values)
        ibias = values["ibias"]
        params = {
            "vt": figures["V_t"], "ibias_nom": ibias,
            "np": figures["slope_p"], "vsg0": figures["vsg0"],
            "r_d0": branch["I_D0"] / ibias, "r_e0": branch["I_E0"] / ibias, "r_mn0": branch["MN0"] / ibias,
            "r_nc": branch["MNC"] / ibias, "r_5": values["t5_units"] / values["t1_units"],
            "r_k": branch["I_K"] / ibias, "r_8": float(values["t8_units"]),
            "gain": float(values["t8_units"] * values["mr1_units"]),
            "dead": record["dead_zone"][corner]["d"],
            "v20": figures["V2"], "kappa": figures["kappa"], "v10": figures["V1"],
            "g1": figures["g1"], "g2": figures["g2"],
            "n7": record["node"][corner]["n7"], "vr7": record["node"][corner]["vgs7"],
            "n9": record["n9"][corner], "vout0": record["t9_vgs"][corner],
            "c1": loop["C1"], "c2": loop["C2"], "cr": record["node"][corner]["cr_devices"] + values["wiring_r"],
            "co": values["co_units"] * figures["unit_cap"],
        }
        params["n1"], params["is1"] = specific(figures["n1"], figures["n1_doubled"], branch["I_D0"])
        params["m2"], params["is2"] = specific(figures["m2"], figures["m2_doubled"], branch["I_E0"])
    except (KeyError, TypeError) as error:
        raise ModelError(f"the design file lacks a value of the card at {corner}: {error}") from None
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"card parameter {name} at {corner} is not a finite number: {value!r}")
        if value < 0 or (value == 0 and name not in ("r_mn0", "r_nc", "r_8", "dead", "g1", "g2")):
            raise ModelError(f"card parameter {name} at {corner} is out of range: {value!r}")
    return params


def card_text(name, params):
    """A .model line of the Verilog-A module with the parameters in their order."""
    lines = [f".model {name} {MODULE}"]
    lines += [f"+ {key}={params[key]:.7g}" for key in PARAMETERS]
    return "\n".join(lines) + "\n"


def cards(design, corners=CORNERS):
    """The cards of every corner, as one library text."""
    return "".join(card_text(f"channel_{corner}", card(design, corner)) for corner in corners)


def fill(template, marks):
    """A deck template with its marks filled; a mark without a value, or a value without a mark, fails."""
    found = set(MARK.findall(template))
    if found != set(marks):
        raise ModelError(f"the deck's marks {sorted(found)} are not the runner's {sorted(marks)}")
    return MARK.sub(lambda m: str(marks[m.group(1)]), template)


def deck(kind, card_path, model, osdi, ibias=1e-9, amplitude=None, freq=TONE_HZ, decks=DECKS):
    """The text of the model's ac, op or tone deck on a card."""
    path = Path(decks) / f"{kind}.sp"
    if not path.is_file():
        raise ModelError(f"no deck {path}")
    marks = {"CARD": Path(card_path).resolve(), "MODEL": model, "OSDI": Path(osdi).resolve(),
             "IBIAS": f"{ibias:.6g}"}
    if kind == "tone":
        if amplitude is None:
            raise ModelError("the tone deck needs an amplitude")
        marks.update(AMPLITUDE=f"{amplitude:.6g}", FREQ=f"{freq:.6g}")
    return fill(path.read_text(), marks)


# Figures that each deck must print
FIGURES = {"ac": ("peak_ohm", "f0_hz", "q"), "op": ("iq_na", "bp_v", "out_v"),
           "tone": ("out_rest_v", "out_start_v", "out_early_v", "out_late_v", "out_max_v", "out_min_v")}


def run(kind, card_path, model, osdi, folder, **options):
    """Run one deck of the model and return its figures; a missing or non-finite figure fails."""
    if kind not in FIGURES:
        raise ModelError(f"no deck kind {kind!r}; the kinds are {', '.join(FIGURES)}")
    if not Path(osdi).is_file():
        raise ModelError(f"the compiled model {osdi} is missing: run make first")
    if not Path(card_path).is_file():
        raise ModelError(f"the card {card_path} is missing: run make first")
    print(f"model: {kind} deck of {model} at {options.get('ibias', 1e-9):.3g} A in {folder}")
    try:
        found = spice.run(deck(kind, card_path, model, osdi, **options), folder, kind)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    for name in FIGURES[kind]:
        if name not in found or not math.isfinite(found[name]):
            raise ModelError(f"the {kind} deck of {model} printed no finite {name}")
    return {name: found[name] for name in FIGURES[kind]}


def tone_shift(figures, settled=0.01):
    """Tone shift of a tone run, the late mean less the rest output; refuse a run whose mean still moves."""
    shift = figures["out_late_v"] - figures["out_rest_v"]
    if not shift > 0:
        raise ModelError(f"the model's output does not rise under the tone ({shift * 1e3:.4g} mV)")
    moved = abs(figures["out_late_v"] - figures["out_early_v"]) / shift
    if not moved <= settled:
        raise ModelError(f"the model's output mean moved {100 * moved:.3g} % of the shift in the last window")
    return shift
