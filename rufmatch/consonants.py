"""Consonant inputs and the linear reference of the channel"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "fixtures" / "consonants.tsv"

# Columns of the formant table and the marks of a formant that was not found
COLUMNS = [f"{kind}{k} ({unit})" for kind, unit in (("F", "Hz"), ("B", "Hz"), ("G", "dB")) for k in range(1, 6)]
NOT_FOUND = ("△", "△△")

# Sample rate of the synthesiser, and the samples it runs before the kept part so that every resonator is
# already in its steady state when the input starts
RATE_HZ = 32000.0
PREROLL_S = 0.25


class ConsonantError(RuntimeError):
    """A formant table, an input or a set of means that cannot be used."""


@dataclass(frozen=True)
class Consonant:
    name: str
    formants: tuple  # (centre Hz, -3 dB width Hz, peak gain dB) of each formant found


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ConsonantError(f"{where}: {text!r} is neither a number nor a triangle") from None
    if not math.isfinite(value):
        raise ConsonantError(f"{where}: {text!r} is not finite")
    return value


def parse_row(cells, where):
    """One consonant from the 16 cells of a row."""
    if len(cells) != len(COLUMNS) + 1:
        raise ConsonantError(f"{where}: {len(cells)} cells, not {len(COLUMNS) + 1}")
    name, values = cells[0].strip(), [cell.strip() for cell in cells[1:]]
    if not name:
        raise ConsonantError(f"{where}: no consonant name")
    formants = []
    for k in range(5):
        triple = values[k], values[5 + k], values[10 + k]
        missing = [cell in NOT_FOUND for cell in triple]
        if all(missing):
            continue
        if any(missing):
            raise ConsonantError(f"{where}: formant {k + 1} of {name} is only partly marked as not found")
        freq, width, gain = (number(cell, f"{where}, formant {k + 1}") for cell in triple)
        if not (freq > 0 and width > 0):
            raise ConsonantError(f"{where}: formant {k + 1} of {name} has no positive centre and width")
        formants.append((freq, width, gain))
    if not formants:
        raise ConsonantError(f"{where}: {name} has no formant")
    return Consonant(name, tuple(formants))


def read_table(path=TABLE):
    """Every consonant of the formant table, in its order."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ConsonantError(f"cannot read the formant table: {error}") from None
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or body[0].split("\t") != ["consonant", *COLUMNS]:
        raise ConsonantError(f"{path}: the first line is not the formant table's header")
    table = [parse_row(line.split("\t"), f"{path}, line {lines.index(line) + 1}") for line in body[1:]]
    names = [c.name for c in table]
    if not table or len(set(names)) != len(names):
        raise ConsonantError(f"{path}: no rows, or a consonant listed twice")
    return table


def find(table, name):
    for consonant in table:
        if consonant.name == name:
            return consonant
    raise ConsonantError(f"no consonant {name!r} in the table")


def prewarp(freq, rate):
    return 2 * rate * math.tan(math.pi * freq / rate)


def resonator(freq, width, gain_db, rate=RATE_HZ):
    """Digital second-order bandpass with its peak at freq, its -3 dB edges width apart and its peak gain.

    The analog section g w s/(s^2 + w s + w0^2) goes through the bilinear transform. Its centre is prewarped to
    freq, and its width is chosen so that the digital edges, whose warped values multiply to the warped centre
    squared, lie width apart.
    """
    if not (0 < freq < rate / 2 and width > 0):
        raise ConsonantError(f"a resonator at {freq} Hz, {width} Hz wide does not fit under {rate / 2} Hz")
    centre = prewarp(freq, rate)

    # find the lower edge by bisection
    low, high = 0.0, freq
    for _ in range(200):
        edge = (low + high) / 2
        upper = math.atan(centre ** 2 / prewarp(edge, rate) / (2 * rate)) * rate / math.pi
        if upper - edge > width:
            low = edge
        else:
            high = edge
    lower = prewarp((low + high) / 2, rate)
    band = centre ** 2 / lower - lower

    # transform the analog section
    k = 2 * rate
    gain = 10 ** (gain_db / 20)
    b = np.array([gain * band * k, 0.0, -gain * band * k])
    a = np.array([k * k + band * k + centre ** 2, 2 * centre ** 2 - 2 * k * k, k * k - band * k + centre ** 2])
    return b / a[0], a / a[0]


def synthesise(consonant, seed, duration, rms, rate=RATE_HZ, preroll=PREROLL_S):
    """Seeded white noise through the consonant's resonators in parallel, summed and scaled to the given rms."""
    count = int(round(duration * rate))
    skip = int(round(preroll * rate))
    if count < 2 or not rms > 0:
        raise ConsonantError("an input needs two samples or more and a positive rms")
    noise = np.random.default_rng(seed).standard_normal(skip + count)
    total = sum(lfilter(*resonator(*formant, rate=rate), noise) for formant in consonant.formants)
    wave = total[skip:]
    return wave * (rms / math.sqrt(np.mean(wave ** 2)))


def pwl_source(name, plus, minus, wave, rate=RATE_HZ):
    """A behavioural current source that plays the samples, from zero at t = 0 to the first sample one step later.

    A pwl() of time in a B source sets no breakpoints, where a PWL source stops the transient at each of its
    points and took four times the time points. It is zero at rest, so the operating point is the channel's.
    """
    points = ["0,0"] + [f"{(k + 1) / rate:.9g},{value:.6e}" for k, value in enumerate(wave)]
    body = ",\n+ ".join(",".join(points[k:k + 6]) for k in range(0, len(points), 6))
    return f"{name} {plus} {minus} i = pwl(time,\n+ {body})"


def reference(f0, q, peak_ohm, node="lin", inner="lint", prefix="ref"):
    """Lines of an ideal-transconductor bandpass from the current into node to its voltage.

    Two integrators on equal capacitors: C dv/dt = i - v/R - gm u at node, C du/dt = gm v at inner, so
    v/i = (s/C)/(s^2 + s/(R C) + (gm/C)^2) with its peak R at w0 = gm/C and Q = gm R.
    """
    for value, what in ((f0, "centre"), (q, "Q"), (peak_ohm, "peak gain")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise ConsonantError(f"the reference needs a positive finite {what}, not {value!r}")
    gm = q / peak_ohm
    cap = gm / (2 * math.pi * f0)
    return [
        f"c{prefix}1 {node} 0 {cap:.10e}",
        f"g{prefix}loss {node} 0 {node} 0 {1 / peak_ohm:.10e}",
        f"g{prefix}back {node} 0 {inner} 0 {gm:.10e}",
        f"c{prefix}2 {inner} 0 {cap:.10e}",
        f"g{prefix}forward 0 {inner} {node} 0 {gm:.10e}",
    ]


def response(f0, q, peak_ohm, freq):
    """|v/i| of the reference at freq."""
    x = freq / f0 - f0 / freq
    return peak_ohm / math.sqrt(1 + (q * x) ** 2)


def deviation(means, floor):
    """Largest difference of the two systems' rectified means over the set, over the reference's largest mean, %.

    means maps each consonant to (channel mean, reference mean) in volts. A set whose reference never rises
    to the floor is refused, because both outputs then carry only T7's leakage.
    """
    if not means:
        raise ConsonantError("no rectified means to compare")
    for name, pair in means.items():
        if len(pair) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in pair):
            raise ConsonantError(f"the means of {name} are not two finite numbers: {pair!r}")
    largest = max(reference for _, reference in means.values())
    if not largest >= floor:
        raise ConsonantError(f"the reference's largest rectified mean {largest * 1e3:.4g} mV lies below the floor "
                             f"of {floor * 1e3:.4g} mV, so both outputs are T7 leakage")
    worst = max(abs(channel - reference) for channel, reference in means.values())
    return 100 * worst / largest
