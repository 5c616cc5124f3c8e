"""Sampled gain sigma and its comparison with sign-off"""
import math

import pytest

from rufmatch import spice
from rufmatch.sizing import sampling
from rufmatch.sizing.design import gain_sigma, mirror_area, size_mirror

# A loop near 1 kHz with a tone two decades below the peak, where the gain falls as 1/(I_D0 I_E0)
SKIRT = {"C1": 1.5e-12, "C2": 6e-12, "I_D0": 2.5e-9, "I_E0": 0.2e-9, "n1": 1.5, "m2": 1.0,
         "V_t": 0.02585, "kappa": 0.9, "g1": 0.0, "g2": 0.0}
SKIRT_HZ = 10.0
ROWS = {"A": {"d": 0.025, "e": 0.0, "sigma_mv": 0.3},
        "B": {"d": -0.025, "e": -0.025, "sigma_mv": 0.2},
        "C": {"d": 0.0, "e": 0.028, "sigma_mv": 0.33}}
CAPS = {"C1": {"farad": 1.5e-12, "sigma": 0.01}, "C2": {"farad": 6e-12, "sigma": 0.01}}

HEADER = "row,where,value,unit,netlist\n"
GOOD = {"tt": "0.0744", "ss": "0.2887", "ff": "0.4808"}


def signoff_file(folder, lines, header=HEADER):
    path = folder / "values.csv"
    path.write_text(header + "".join(lines))
    return path


def sigma_lines(values=GOOD, samples=40):
    lines = ["centre_frequency,tt,1026.234,Hz,layout\n"]
    lines += [f'gain_sigma,"{c}, sigma of {samples} samples",{v},dB,layout\n' for c, v in values.items()]
    return lines


def test_far_skirt_matches_the_hand_calculation():
    # sum each device's effect on ln(I_D0 I_E0), then add C1, which the skirt gain follows
    per_ln = 20 / math.log(10)
    spread = sum(((row["d"] + row["e"]) * row["sigma_mv"]) ** 2 for row in ROWS.values())
    hand = per_ln * math.sqrt(spread + CAPS["C1"]["sigma"] ** 2)

    print(f"sampling the made-up loop at {SKIRT_HZ} Hz, {sampling.SAMPLES} draws, seed {sampling.SEED}")
    drawn = sampling.sample_gain(SKIRT, ROWS, CAPS, SKIRT_HZ)
    print(f"  sampled {drawn['sigma_db']:.5f} dB, hand {hand:.5f} dB, mean shift {drawn['shift_db']:.5f} dB")

    # allow 4 standard errors of a sigma from the draws, and of their mean
    assert drawn["samples"] == sampling.SAMPLES
    assert drawn["sigma_db"] == pytest.approx(hand, rel=4 / math.sqrt(2 * (sampling.SAMPLES - 1)))
    assert abs(drawn["shift_db"]) < 4 * hand / math.sqrt(sampling.SAMPLES)


def test_same_seed_gives_the_same_draws():
    first = sampling.sample_gain(SKIRT, ROWS, CAPS, SKIRT_HZ, count=500, seed=7)
    again = sampling.sample_gain(SKIRT, dict(reversed(list(ROWS.items()))), CAPS, SKIRT_HZ, count=500, seed=7)
    other = sampling.sample_gain(SKIRT, ROWS, CAPS, SKIRT_HZ, count=500, seed=8)
    print(f"  seed 7 {first['sigma_db']:.5f} dB in both orders, seed 8 {other['sigma_db']:.5f} dB")
    assert first == again
    assert first["sigma_db"] != other["sigma_db"]


def test_sampled_sigma_at_tt_is_above_the_linear_one(design):
    print("sampling the design at tt")
    sampled, extra = gain_sigma(design["values"], design["figures"]["tt"])
    print(f"  sampled {sampled:.4f} dB, linear {extra['gain_sigma_linear_db']:.4f} dB, "
          f"mean shift {extra['gain_shift_db']:.4f} dB, {extra['gain_sigma_samples']} draws")
    assert sampled > extra["gain_sigma_linear_db"]


def test_mirror_search_takes_the_least_passing_size(design):
    values, by_corner = design["values"], design["figures"]
    print("sizing the mirrors on the sampled sigma, corners in both orders")
    chosen, sigmas = size_mirror(values, by_corner)
    again, _ = size_mirror(values, dict(reversed(list(by_corner.items()))))
    print(f"  MN1 {chosen['mn1_units']}, PMOS stack {chosen['pmos_unit']['series']}, "
          f"area {mirror_area(chosen):.0f} um2, sigmas {', '.join(f'{c} {s:.4f}' for c, s in sigmas.items())}")
    assert again == chosen
    assert max(sigmas.values()) <= 0.5

    # one unit fewer on the same stack must miss
    units = chosen["mn1_units"] - 1
    smaller = dict(chosen, mn1_units=units, mn0_units=2 * units)
    worst = max(gain_sigma(smaller, f)[0] for f in by_corner.values())
    print(f"  MN1 {units}: worst sigma {worst:.4f} dB")
    assert worst > 0.5


def test_sigma_falls_as_the_mirror_grows(design):
    figures = design["figures"]["ff"]
    print("sampling ff over MN1 units 1 to 40")
    sigmas = []
    for units in range(1, 41):
        trial = dict(design["values"], mn1_units=units, mn0_units=2 * units)
        sigmas.append(gain_sigma(trial, figures)[0])
    print(f"  {sigmas[0]:.4f} dB at 1 unit, {sigmas[-1]:.4f} dB at 40")
    assert all(b < a for a, b in zip(sigmas, sigmas[1:]))


def test_kit_gives_a_mim_coefficient():
    coefficient = sampling.mim_coefficient()
    print(f"  MIM mismatch {coefficient * 100:.2f} % um")
    assert 0 < coefficient < 0.1


def test_missing_or_garbled_mim_file_fails(tmp_path):
    text = (spice.model_dir() / sampling.MIM_FILE).read_text()
    with pytest.raises(sampling.SamplingError):
        sampling.mim_coefficient(tmp_path)
    for old, new in (("agauss(1, 0.01,", "agauss(1, x.y,"), (".subckt cap_cmim", ".subckt cap_other"),
                     ("/sqrt(l*w*1e12)", "/sqrt(l*1e6)")):
        assert old in text
        (tmp_path / sampling.MIM_FILE).write_text(text.replace(old, new))
        print(f"  refusing the MIM file with {new!r}")
        with pytest.raises(sampling.SamplingError):
            sampling.mim_coefficient(tmp_path)


def test_garbled_draw_inputs_fail():
    bad = [dict(ROWS, A={"d": 0.025, "e": 0.0}),
           dict(ROWS, A={"d": 0.025, "e": 0.0, "sigma_mv": float("nan")}),
           dict(ROWS, A={"d": 0.025, "e": 0.0, "sigma_mv": -0.3}),
           {}]
    for rows in bad:
        with pytest.raises(sampling.SamplingError):
            sampling.sample_gain(SKIRT, rows, CAPS, SKIRT_HZ, count=100)
    with pytest.raises(sampling.SamplingError):
        sampling.sample_gain(SKIRT, ROWS, CAPS, SKIRT_HZ, count=1)
    with pytest.raises(sampling.SamplingError):
        sampling.sample_gain(SKIRT, ROWS, {"C3": CAPS["C1"]}, SKIRT_HZ, count=100)
    with pytest.raises(sampling.SamplingError):
        sampling.sample_gain(dict(SKIRT, I_D0=float("nan")), ROWS, CAPS, SKIRT_HZ, count=100)


def test_signoff_file_is_read(tmp_path):
    table = sampling.read_signoff(signoff_file(tmp_path, sigma_lines()))
    print(f"  {table}")
    assert {c: row["sigma_db"] for c, row in table.items()} == {c: float(v) for c, v in GOOD.items()}
    assert all(row["samples"] == 40 for row in table.values())


def test_missing_or_garbled_signoff_file_fails(tmp_path):
    with pytest.raises(sampling.SamplingError):
        sampling.read_signoff(tmp_path / "values.csv")
    cases = {
        "bad number": sigma_lines(dict(GOOD, ss="0.28x")),
        "nan": sigma_lines(dict(GOOD, ss="nan")),
        "zero": sigma_lines(dict(GOOD, ss="0")),
        "missing corner": sigma_lines({"tt": "0.0744", "ff": "0.4808"}),
        "second row": sigma_lines() + sigma_lines({"ff": "0.4808"})[1:],
        "unknown corner": sigma_lines(dict(GOOD, fs="0.3")),
        "wrong unit": [line.replace(",dB,", ",mdB,") for line in sigma_lines()],
        "unreadable where": [line.replace("sigma of", "sigma over") for line in sigma_lines()],
        "short line": sigma_lines() + ["gain_sigma,tt\n"],
        "too few samples": sigma_lines(samples=20),
    }
    for name, lines in cases.items():
        print(f"  refusing values.csv with {name}")
        with pytest.raises(sampling.SamplingError):
            sampling.read_signoff(signoff_file(tmp_path, lines))
    print("  refusing values.csv with a wrong header")
    with pytest.raises(sampling.SamplingError):
        sampling.read_signoff(signoff_file(tmp_path, sigma_lines(), header="row,where,value,unit\n"))
    print("  refusing values.csv that is not text")
    (tmp_path / "values.csv").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(sampling.SamplingError):
        sampling.read_signoff(tmp_path / "values.csv")


def test_compare_just_past_the_band():
    measured = {"tt": 0.1, "ss": 0.3, "ff": 0.5}
    for factor, missed in ((sampling.BAND * 0.99, False), (1 / (sampling.BAND * 0.99), False),
                           (sampling.BAND * 1.01, True), (1 / (sampling.BAND * 1.01), True)):
        predicted = dict(measured, ss=measured["ss"] * factor)
        result = sampling.compare(predicted, measured)
        print(f"  ss at {factor:.4f} of the measured sigma: misses {result['misses']}")
        assert list(result["misses"]) == (["ss"] if missed else [])


def test_compare_reports_the_same_worst_corner_in_both_orders():
    measured = {"tt": 0.1, "ss": 0.3, "ff": 0.5}
    predicted = {"tt": 0.1, "ss": 0.3 * 1.2, "ff": 0.5 / 1.3}
    forward = sampling.compare(predicted, measured)
    backward = sampling.compare(dict(reversed(list(predicted.items()))), dict(reversed(list(measured.items()))))
    print(f"  worst {forward['worst']} forward, {backward['worst']} backward")
    assert forward["worst"] == backward["worst"] == "ff"

    # swap the errors between the corners
    swapped = {"tt": 0.1, "ss": 0.3 / 1.3, "ff": 0.5 * 1.2}
    assert sampling.compare(swapped, measured)["worst"] == "ss"
    assert sampling.compare(dict(reversed(list(swapped.items()))), measured)["worst"] == "ss"


def test_compare_refuses_missing_or_garbled_figures():
    measured = {"tt": 0.1, "ss": 0.3, "ff": 0.5}
    for predicted in ({"tt": 0.1, "ss": 0.3}, dict(measured, ss=float("nan")), dict(measured, ss=0.0),
                      dict(measured, ss=-0.3), dict(measured, ss="0.3")):
        with pytest.raises(sampling.SamplingError):
            sampling.compare(predicted, measured)
    with pytest.raises(sampling.SamplingError):
        sampling.compare(measured, {"tt": 0.1, "ff": 0.5})
