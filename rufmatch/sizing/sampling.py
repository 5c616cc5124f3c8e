"""Sampled gain spread over mismatch"""
import csv
import math
import re
from pathlib import Path

import numpy as np

from rufmatch import spice
from rufmatch.sizing import transfer

SAMPLES = 20000
SEED = 1
CORNERS = ("tt", "ss", "ff")
SIGNOFF_SAMPLES = 40
MIM_FILE = "capacitors_mod_mismatch.lib"

# Allow a factor 1.5 either way: a 40-sample sigma scatters by about 11 %, so 1.5 is over
# three of its standard errors and still well inside the factor of 2 the check must catch
BAND = 1.5

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\w+), sigma of (\d+) samples")


class SamplingError(ValueError):
    """A missing, garbled or incomplete input of the gain spread."""


def mim_coefficient(models=None):
    """Relative sigma of one MIM capacitor times the root of its area, um, read from the kit."""
    folder = Path(models) if models else spice.model_dir()
    path = folder / MIM_FILE
    if not path.is_file():
        raise SamplingError(f"MIM mismatch file {MIM_FILE} is missing")

    # find the cap_cmim draw
    body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\s+cap_cmim", path.read_text(), re.M | re.S | re.I)
    if body is None:
        raise SamplingError(f"no cap_cmim subcircuit in {MIM_FILE}")
    factor = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body.group(1))
    if factor is None:
        raise SamplingError(f"no cap_carea_mm draw in the cap_cmim subcircuit of {MIM_FILE}")

    # refuse a scaling other than the root of the area in um2, which the sigma below assumes
    if not re.search(r"\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)", body.group(1).replace(" ", "")):
        raise SamplingError(f"the cap_cmim draw of {MIM_FILE} is not scaled by the root of its area")
    try:
        value = float(factor.group(1))
    except ValueError:
        raise SamplingError(f"the cap_cmim draw of {MIM_FILE} has no number: {factor.group(1)!r}") from None
    if not math.isfinite(value) or value < 0:
        raise SamplingError(f"the cap_cmim draw of {MIM_FILE} has a bad sigma {value}")
    return value


def check_rows(rows):
    """Refuse an empty or garbled table of mirror offsets."""
    if not rows:
        raise SamplingError("no mirror devices to draw")
    for name, row in rows.items():
        for key in ("d", "e", "sigma_mv"):
            if key not in row:
                raise SamplingError(f"{name}: no {key} in the offset table")
            if not math.isfinite(row[key]):
                raise SamplingError(f"{name}: {key} is {row[key]}")
        if row["sigma_mv"] < 0:
            raise SamplingError(f"{name}: negative sigma {row['sigma_mv']} mV")


def sample_gain(loop, rows, caps, freq, count=SAMPLES, seed=SEED):
    """Sigma in dB of the gain at one frequency over mismatch draws, its mean shift from nominal and the count.

    rows holds, for each mirror device, its threshold sigma in mV and the change of ln I_D0 and
    ln I_E0 per mV. caps holds, for C1 and C2, the MIM part in farad and its relative sigma.
    """
    check_rows(rows)
    if count < 2:
        raise SamplingError(f"a sigma needs at least 2 samples, not {count}")
    for name, cap in caps.items():
        if name not in ("C1", "C2"):
            raise SamplingError(f"unknown capacitor {name}")
        if not (math.isfinite(cap["farad"]) and math.isfinite(cap["sigma"])) or cap["farad"] < 0 or cap["sigma"] < 0:
            raise SamplingError(f"{name}: bad MIM part {cap}")

    # draw the devices in name order, then the capacitors, so that every size sees the same numbers
    rng = np.random.default_rng(seed)
    names = sorted(rows)
    shifts = rng.standard_normal((count, len(names))) * np.array([rows[n]["sigma_mv"] for n in names])
    ln_d = shifts @ np.array([rows[n]["d"] for n in names])
    ln_e = shifts @ np.array([rows[n]["e"] for n in names])
    sampled = dict(loop, I_D0=loop["I_D0"] * np.exp(ln_d), I_E0=loop["I_E0"] * np.exp(ln_e))
    for name, draw in zip(sorted(caps), rng.standard_normal((len(caps), count))):
        sampled[name] = loop[name] + caps[name]["farad"] * caps[name]["sigma"] * draw

    # evaluate every draw at once
    gain = 20 * np.log10(transfer.response(freq, sampled))
    nominal = float(20 * np.log10(transfer.response(freq, loop)))
    if gain.shape != (count,) or not np.all(np.isfinite(gain)) or not math.isfinite(nominal):
        raise SamplingError(f"the gain at {freq} Hz is not finite for every draw")
    return {"sigma_db": float(np.std(gain, ddof=1)), "shift_db": float(np.mean(gain) - nominal),
            "samples": count, "seed": seed}


def read_signoff(path, least=SIGNOFF_SAMPLES):
    """Sigma in dB and sample count of the gain_sigma rows of a sign-off values.csv, by corner."""
    path = Path(path)
    if not path.is_file():
        raise SamplingError(f"{path.name} is missing")
    try:
        with path.open(newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SamplingError(f"{path.name} is not readable: {error}") from None
    if not lines or lines[0] != HEADER:
        raise SamplingError(f"{path.name} does not start with the header {','.join(HEADER)}")

    table = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise SamplingError(f"{path.name} line {number}: {len(line)} columns, not {len(HEADER)}")
        row, where, value, unit, _ = line
        if row != "gain_sigma":
            continue

        # take the corner and the count from the where column
        match = WHERE.fullmatch(where.strip())
        if match is None:
            raise SamplingError(f"{path.name} line {number}: unreadable where {where!r}")
        corner, samples = match.group(1), int(match.group(2))
        if corner not in CORNERS:
            raise SamplingError(f"{path.name} line {number}: unknown corner {corner!r}")
        if corner in table:
            raise SamplingError(f"{path.name} line {number}: a second row for {corner}")
        if unit != "dB":
            raise SamplingError(f"{path.name} line {number}: unit {unit!r}, not dB")
        try:
            sigma = float(value)
        except ValueError:
            raise SamplingError(f"{path.name} line {number}: no number in {value!r}") from None
        if not math.isfinite(sigma) or sigma <= 0:
            raise SamplingError(f"{path.name} line {number}: sigma {value} dB")
        if samples < least:
            raise SamplingError(f"{path.name} line {number}: {samples} samples, fewer than the {least} the band assumes")
        table[corner] = {"sigma_db": sigma, "samples": samples}

    missing = [c for c in CORNERS if c not in table]
    if missing:
        raise SamplingError(f"{path.name} has no gain_sigma row for {', '.join(missing)}")
    return table


def compare(predicted, measured, band=BAND):
    """Ratio of the predicted to the measured sigma at each corner, the worst corner and the misses."""
    ratios = {}
    for corner in CORNERS:
        if corner not in predicted or corner not in measured:
            raise SamplingError(f"no {corner} figure to compare")
        pair = (predicted[corner], measured[corner])
        if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in pair):
            raise SamplingError(f"{corner}: cannot compare sigmas {pair}")
        ratios[corner] = pair[0] / pair[1]

    # rank the corners by log error, in a fixed order so that the input order does not matter
    worst = max(CORNERS, key=lambda c: abs(math.log(ratios[c])))
    misses = {c: r for c, r in ratios.items() if not 1 / band <= r <= band}
    return {"ratios": ratios, "worst": worst, "misses": misses}
