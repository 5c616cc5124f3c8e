"""Consonant table, synthesiser, reference and deviation"""
import math

import numpy as np
import pytest
from scipy.signal import lfilter

from rufmatch import consonants, spice
from rufmatch.consonants import ConsonantError

KA = "KA (initial)"


def ka():
    return consonants.find(consonants.read_table(), KA)


def test_the_fixture_holds_twenty_consonants():
    table = consonants.read_table()
    print(f"read {len(table)} consonants: {', '.join(c.name for c in table)}")
    assert len(table) == 20
    assert len({c.name for c in table}) == 20
    assert all(3 <= len(c.formants) <= 5 for c in table)


def test_ka_initial_has_four_formants_and_no_f5():
    consonant = ka()
    print(f"{KA}: {consonant.formants}")
    assert [f for f, _, _ in consonant.formants] == [555, 1188, 3086, 3586]
    assert [b for _, b, _ in consonant.formants] == [314, 46, 203, 141]
    assert [g for _, _, g in consonant.formants] == [-0.86, 23.03, 8.74, 12.38]


def fixture_lines():
    return consonants.TABLE.read_text(encoding="utf-8").splitlines()


def test_a_garbled_line_fails(tmp_path):
    lines = fixture_lines()
    row = next(k for k, line in enumerate(lines) if line.startswith("DA (tense)"))
    for garbled in (lines[row].replace("1250", "12x0"), lines[row].rsplit("\t", 1)[0],
                    lines[row].replace("\t3016\t", "\t△\t"), lines[row].replace("141", "-141")):
        print(f"reading a table with the line {garbled!r}")
        path = tmp_path / "garbled.tsv"
        path.write_text("\n".join(lines[:row] + [garbled] + lines[row + 1:]) + "\n", encoding="utf-8")
        with pytest.raises(ConsonantError, match="line"):
            consonants.read_table(path)


def test_a_missing_or_headless_table_fails(tmp_path):
    print("reading a missing table, an empty one and one without its header")
    with pytest.raises(ConsonantError, match="cannot read"):
        consonants.read_table(tmp_path / "none.tsv")
    (tmp_path / "empty.tsv").write_text("")
    with pytest.raises(ConsonantError, match="header"):
        consonants.read_table(tmp_path / "empty.tsv")
    body = [line for line in fixture_lines() if not line.startswith("#")][1:]
    (tmp_path / "headless.tsv").write_text("\n".join(body) + "\n", encoding="utf-8")
    with pytest.raises(ConsonantError, match="header"):
        consonants.read_table(tmp_path / "headless.tsv")


def test_a_consonant_listed_twice_fails(tmp_path):
    lines = fixture_lines()
    print("reading a table with KA (initial) twice")
    path = tmp_path / "twice.tsv"
    path.write_text("\n".join(lines + [next(line for line in lines if line.startswith(KA))]) + "\n", encoding="utf-8")
    with pytest.raises(ConsonantError, match="twice"):
        consonants.read_table(path)


def edges(response, freqs):
    """Peak frequency and the -3 dB edges of a sampled magnitude, the edges interpolated linearly."""
    k = int(np.argmax(response))
    level = response[k] / math.sqrt(2)
    low = next(j for j in range(k, 0, -1) if response[j - 1] < level)
    high = next(j for j in range(k, len(response) - 1) if response[j + 1] < level)
    lower = np.interp(level, [response[low - 1], response[low]], [freqs[low - 1], freqs[low]])
    upper = np.interp(level, [response[high + 1], response[high]], [freqs[high + 1], freqs[high]])
    return freqs[k], lower, upper, response[k]


def test_each_resonator_of_ka_peaks_at_its_formant():
    rate = consonants.RATE_HZ
    impulse = np.zeros(int(2 * rate))
    impulse[0] = 1.0
    size = 2 ** 22
    freqs = np.fft.rfftfreq(size, 1 / rate)
    for freq, width, gain in ka().formants:
        response = np.abs(np.fft.rfft(lfilter(*consonants.resonator(freq, width, gain), impulse), size))
        peak, lower, upper, top = edges(response, freqs)
        print(f"  formant {freq:g} Hz, {width:g} Hz, {gain:g} dB: peak {peak:.2f} Hz, width {upper - lower:.2f} Hz, "
              f"gain {20 * math.log10(top):.3f} dB")
        assert peak == pytest.approx(freq, rel=0.01)
        assert upper - lower == pytest.approx(width, rel=0.05)
        assert 20 * math.log10(top) == pytest.approx(gain, abs=0.05)


def test_the_noise_driven_sum_has_its_rms():
    target = 0.2e-9 / math.sqrt(2)
    wave = consonants.synthesise(ka(), seed=1, duration=0.1, rms=target)
    rms = math.sqrt(np.mean(wave ** 2))
    print(f"sum of KA's resonators: {len(wave)} samples, rms {rms * 1e12:.3f} pA against {target * 1e12:.3f} pA")
    assert rms == pytest.approx(target, rel=0.01)
    again = consonants.synthesise(ka(), seed=1, duration=0.1, rms=target)
    other = consonants.synthesise(ka(), seed=2, duration=0.1, rms=target)
    assert np.array_equal(wave, again) and not np.array_equal(wave, other)


def test_a_resonator_above_half_the_rate_fails():
    print("a resonator at 20 kHz under a rate of 32 kHz")
    with pytest.raises(ConsonantError, match="does not fit"):
        consonants.resonator(20000, 100, 0)


def test_the_source_plays_the_samples_from_zero():
    line = consonants.pwl_source("biin", "0", "sense", [1e-10, -2e-10, 3e-10], rate=1000)
    print(line)
    values = line.split("pwl(time,", 1)[1].rstrip(")").replace("\n+", "").split(",")
    assert line.startswith("biin 0 sense i = pwl(time,")
    assert [float(v) for v in values] == [0, 0, 0.001, 1e-10, 0.002, -2e-10, 0.003, 3e-10]


def test_the_reference_follows_its_transfer_function(tmp_path):
    f0, q, peak = 1025.2, 5.339, 1.3276e8
    freqs = (600.0, f0, 1800.0)
    deck = ["* linear reference alone", "iin 0 lin dc 0 ac 1", *consonants.reference(f0, q, peak), ".control"]
    for name, freq in zip(("low", "mid", "high"), freqs):
        deck += [f"ac lin 1 {freq} {freq}", f"let {name} = abs(v(lin))", f"echo \"{name} = $&{name}\""]
    deck += [".endc", ".end"]
    print("running the reference in ngspice at 600 Hz, f0 and 1800 Hz")
    found = spice.run("\n".join(deck) + "\n", tmp_path)
    for name, freq in zip(("low", "mid", "high"), freqs):
        expected = consonants.response(f0, q, peak, freq)
        print(f"  {freq:g} Hz: {found[name] / 1e6:.4f} MOhm against {expected / 1e6:.4f} MOhm")
        assert found[name] == pytest.approx(expected, rel=0.01)


def test_the_reference_refuses_a_bad_figure():
    for figures in ((0, 5.3, 1e8), (1000, math.nan, 1e8), (1000, 5.3, -1e8), (1000, True, 1e8)):
        print(f"a reference of f0, Q, gain {figures}")
        with pytest.raises(ConsonantError, match="positive finite"):
            consonants.reference(*figures)


def test_deviation_takes_the_largest_difference_wherever_it_lies():
    floor = 1e-3
    first = {"a": (0.010, 0.020), "b": (0.018, 0.019), "c": (0.004, 0.005)}
    last = {"c": (0.004, 0.005), "b": (0.018, 0.019), "a": (0.010, 0.020)}
    print(f"largest difference first: {consonants.deviation(first, floor):.3f} %, "
          f"last: {consonants.deviation(last, floor):.3f} %")
    assert consonants.deviation(first, floor) == pytest.approx(50.0)
    assert consonants.deviation(last, floor) == pytest.approx(50.0)
    swapped = {"a": (0.020, 0.010), "b": (0.019, 0.019)}
    assert consonants.deviation(swapped, floor) == pytest.approx(100 * 0.010 / 0.019)


def test_deviation_refuses_a_reference_under_the_floor():
    floor = 1e-3
    print("largest reference mean just below the floor, then just above it")
    with pytest.raises(ConsonantError, match="below the floor"):
        consonants.deviation({"a": (0.0004, 0.000999), "b": (0.0001, 0.0002)}, floor)
    assert consonants.deviation({"a": (0.0004, 0.001001), "b": (0.0001, 0.0002)}, floor) == pytest.approx(
        100 * 0.000601 / 0.001001)


def test_deviation_refuses_garbled_means():
    for means in ({}, {"a": (0.01,)}, {"a": (0.01, math.nan)}, {"a": (0.01, "0.02")}):
        print(f"means {means}")
        with pytest.raises(ConsonantError):
            consonants.deviation(means, 1e-3)
