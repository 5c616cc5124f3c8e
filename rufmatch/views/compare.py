"""Model against the extracted channel"""
import csv
import math
import re
from pathlib import Path

from rufmatch.spice import FIGURE
from rufmatch.views.model import ModelError, run, tone_shift

# Bands of the comparison: how each figure is compared and how far the model may be. The last three are the
# project's own: the ripple holds Co, which no other figure sees, and the supply current and node 2's level are
# what a bank around the model reads
BANDS = {
    "f0_hz": ("relative", 0.03),
    "q": ("relative", 0.05),
    "peak_db": ("difference", 0.5),
    "out_v": ("difference", 0.010),
    "tone_shift_v": ("relative", 0.15),
    "ripple_pct": ("relative", 0.20),
    "iq_na": ("relative", 0.02),
    "bp_v": ("difference", 0.010),
}

# Rows of the sign-off's values table, and the benches whose logs print the other figures
ROWS = {"f0_hz": "centre_frequency", "q": "q"}
LOGS = {"peak_ohm": "ac", "out_v": "op", "iq_na": "op", "bp_v": "op", "tone_shift_v": "tone", "ripple_pct": "tone"}

# The bias line of the channel's ac bench, which the bias deck changes
BIAS_LINE = re.compile(r"^ibias ibias 0 dc 1n pwl\(0 0 \{ramp\} 1n\)$", re.MULTILINE)


def printed(path, name):
    """The one finite value printed under a name in a log; none, two or a non-finite one fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the log {path} is missing")
    values = [float(m.group(2)) for m in map(FIGURE.match, path.read_text().splitlines())
              if m and m.group(1) == name]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ModelError(f"{path}: expected one finite {name}, found {values}")
    return values[0]


def table_value(path, row, corner):
    """The value of one row at one corner in a sign-off values table; a missing, repeated or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the values table {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ModelError(f"{path} has no row, where and value columns")
        found = [entry["value"] for entry in reader if entry["row"] == row and entry["where"] == corner]
    if len(found) != 1:
        raise ModelError(f"{path}: expected one {row} at {corner}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{path}: {row} at {corner} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{path}: {row} at {corner} is not finite")
    return value


def extracted(run_folder, corner):
    """The extracted channel's figures at one corner from a sign-off run's folder."""
    spec = Path(run_folder) / "spec"
    figures = {name: table_value(spec / "values.csv", row, corner) for name, row in ROWS.items()}
    for name, bench in LOGS.items():
        figures[name] = printed(spec / bench / corner / "command.log", name)
    return figures


def simulated(card, model, osdi, folder, amplitude):
    """The model's figures at one card, from its ac, op and tone decks."""
    folder = Path(folder)
    figures = run("ac", card, model, osdi, folder / "ac")
    figures.update(run("op", card, model, osdi, folder / "op"))
    tone = run("tone", card, model, osdi, folder / "tone", amplitude=amplitude)
    figures["tone_shift_v"] = tone_shift(tone)
    figures["ripple_pct"] = 100 * (tone["out_max_v"] - tone["out_min_v"]) / figures["tone_shift_v"]
    return figures


def compare(model, channel, names=tuple(BANDS)):
    """One row for each named figure of the bands: both values, the difference in the band's measure, and whether
    the model lies within the band."""
    rows = []
    for name in names:
        kind, band = BANDS[name]
        if name == "peak_db":
            ours, theirs = model.get("peak_ohm"), channel.get("peak_ohm")
        else:
            ours, theirs = model.get(name), channel.get(name)
        for value in (ours, theirs):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"figure {name} is missing or not a finite number: {value!r}")
        if (kind == "relative" or name == "peak_db") and not (ours > 0 and theirs > 0):
            raise ModelError(f"figure {name} must be positive to compare: {ours!r}, {theirs!r}")
        if name == "peak_db":
            difference = 20 * math.log10(ours / theirs)
        elif kind == "relative":
            difference = ours / theirs - 1
        else:
            difference = ours - theirs
        rows.append({"figure": name, "model": ours, "extracted": theirs, "difference": difference, "band": band,
                     "kind": kind, "within": abs(difference) <= band})
    return rows


# Units of the relative figures, for the printed lines
UNITS = {"f0_hz": "Hz", "tone_shift_v": "V", "ripple_pct": "%", "iq_na": "nA"}


def describe(row):
    """One line of a comparison row."""
    if row["figure"] == "peak_db":
        values = f"model {row['model']:.6g} ohm, extracted {row['extracted']:.6g} ohm"
        spread = f"{row['difference']:+.3f} dB (band {row['band']:g} dB)"
    elif row["kind"] == "relative":
        unit = f" {UNITS[row['figure']]}" if row["figure"] in UNITS else ""
        values = f"model {row['model']:.6g}{unit}, extracted {row['extracted']:.6g}{unit}"
        spread = f"{100 * row['difference']:+.2f} % (band {100 * row['band']:g} %)"
    else:
        values = f"model {row['model']:.6g} V, extracted {row['extracted']:.6g} V"
        spread = f"{1e3 * row['difference']:+.3f} mV (band {1e3 * row['band']:g} mV)"
    return f"{row['figure']}: {values}, {spread}"


def bias_deck(text, ibias):
    """The channel's ac bench at another bias; the bench must hold its one 1 nA bias line."""
    if len(BIAS_LINE.findall(text)) != 1:
        raise ModelError("the ac bench has no single line 'ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)'")
    value = f"{ibias:.6g}"
    return BIAS_LINE.sub(f"ibias ibias 0 dc {value} pwl(0 0 {{ramp}} {value})", text)
