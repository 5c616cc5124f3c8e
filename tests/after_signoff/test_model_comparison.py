"""Verilog-A model against the extracted channel"""
import hashlib
import subprocess
from pathlib import Path

import pytest

from rufmatch import powerup, spice
from rufmatch.shift import tone_amplitude
from rufmatch.views import compare, model

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "channel"
DESIGN = ROOT / "build" / "sizing" / "channel.json"
NETLIST = "build/netlists/channel.spice"
OSDI = ROOT / "build" / "views" / "channel.osdi"
CARDS = ROOT / "build" / "views" / "veriloga" / "channel.inc"

# Other biases, with the channel's benches run at each and the figures compared. 2 nA is the second point of
# T1's and T2's fits, so 0.5 nA tries the laws where no survey point lies
BIASES = {2e-9: {"ac": ("f0_hz",), "op": ("out_v", "iq_na", "bp_v")}, 0.5e-9: {"ac": ("f0_hz",)}}


@pytest.fixture(scope="module")
def built(report):
    for path in (OSDI, CARDS):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")

    # refuse a sign-off run of another netlist
    signed = report.get("inputs", {}).get(NETLIST)
    here = hashlib.sha256((ROOT / NETLIST).read_bytes()).hexdigest()
    if signed != here:
        pytest.fail(f"the sign-off run signed {NETLIST} of hash {signed}, and the build holds {here}")


@pytest.fixture(scope="module")
def extracted_netlist(tmp_path_factory):
    print("extracting the channel with signoff extract")
    folder = tmp_path_factory.mktemp("extract")
    result = subprocess.run(["signoff", "extract", "signoff/channel.toml", "channel", "--to", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    netlist = folder / "channel.spice"
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract failed (exit {result.returncode}): "
                    f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


@pytest.mark.parametrize("corner", model.CORNERS)
def test_model_matches_the_extracted_channel(corner, built, tmp_path, listed_miss):
    print(f"reading the extracted channel's figures at {corner} from {RUN.relative_to(ROOT)}")
    channel = compare.extracted(RUN, corner)
    print(f"running the model's ac, op and tone decks on channel_{corner}")
    ours = compare.simulated(CARDS, f"channel_{corner}", OSDI, tmp_path, tone_amplitude(DESIGN))
    for row in compare.compare(ours, channel):
        line = compare.describe(row)
        print(f"  {corner} {line}")
        if not row["within"]:
            listed_miss(f"{corner} {line}")


@pytest.mark.parametrize("bias", list(BIASES), ids=[f"{b * 1e9:g}nA" for b in BIASES])
def test_model_follows_another_bias_as_the_extracted_channel(bias, built, extracted_netlist, tmp_path,
                                                             listed_miss):
    header = RUN / "spec" / "ac" / "tt" / "header.spice"
    if not header.is_file():
        pytest.fail(f"{header.relative_to(ROOT)} is missing: run signoff first")
    channel, ours = {}, {}
    for bench, names in BIASES[bias].items():
        # run the channel's bench at the bias with the sign-off run's tt header
        deck = tmp_path / f"{bench}.sp"
        deck.write_text(compare.bias_deck((ROOT / "benches" / f"{bench}.sp").read_text(), bias))
        print(f"solving the extracted channel's {bench} bench at {bias * 1e9:g} nA")
        lines = powerup.solve(deck, header, extracted_netlist, tmp_path / bench, "channel", cache=None)
        channel.update(spice.parse_figures(lines))

        # run the model's deck at the same bias
        ours.update(model.run(bench, CARDS, "channel_tt", OSDI, tmp_path / f"model_{bench}", ibias=bias))
        for row in compare.compare(ours, channel, names=names):
            line = compare.describe(row)
            print(f"  tt at {bias * 1e9:g} nA {line}")
            if not row["within"]:
                listed_miss(f"tt at {bias * 1e9:g} nA {line}")
