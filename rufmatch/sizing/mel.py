"""Mel-spaced centre frequencies"""
import math


def mel(freq):
    return 2595.0 * math.log10(1.0 + freq / 700.0)


def hertz(value):
    return 700.0 * (10.0 ** (value / 2595.0) - 1.0)


def centres(low=200.0, high=4000.0, count=16):
    """Centres spaced evenly in Mel from low to high, both ends included."""
    if not (isinstance(count, int) and count >= 2):
        raise ValueError(f"the channel count must be an integer of at least 2, not {count!r}")
    if not (0 < low < high):
        raise ValueError(f"the range must run upwards from above 0 Hz, not {low} to {high} Hz")
    top, bottom = mel(high), mel(low)
    step = (top - bottom) / (count - 1)
    return [hertz(bottom + k * step) for k in range(count)]


def nearest(freqs, target=1000.0):
    """The centre nearest a frequency."""
    return min(freqs, key=lambda f: abs(f - target))


def design_q(freqs, index):
    """Q that puts the -3 dB band on the channel's Mel band, half a spacing on each side."""
    step = (mel(freqs[-1]) - mel(freqs[0])) / (len(freqs) - 1)
    centre = mel(freqs[index])
    low, high = hertz(centre - step / 2), hertz(centre + step / 2)
    return freqs[index] / (high - low)
