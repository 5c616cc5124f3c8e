"""The channel's symbol in its xschem testbench against the ac bench"""
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from rufmatch import spice
from rufmatch.powerup import SOLVE_OPTIONS
from rufmatch.views.xschem import XschemError, netlist

VIEWS = ROOT / "views" / "xschem"
NETLIST = ROOT / "build" / "views" / "xschem" / "channel_ac.spice"
CHANNEL = ROOT / "build" / "netlists" / "channel.spice"
BENCH = ROOT / "benches" / "ac.sp"

# Agreement of the symbol's testbench with the ac bench, and the least difference a moved pin must show
BAND = 0.001
FAR = 10 * BAND


def ac_bench(folder):
    """f0 and peak gain of the ac bench deck on the channel's schematic netlist at tt, 27 C and 1.2 V, solved
    at the power-up's tolerances by ngspice's own operating point. The power-up ramp stops with 'timestep too
    small' on the schematic's ibias node, which has no wiring capacitance."""
    lines = BENCH.read_text().splitlines()
    deck = "\n".join([lines[0], spice.header("tt", 27).rstrip(), ".param ramp=1m", SOLVE_OPTIONS,
                      f".include {CHANNEL}", *lines[1:]]).replace("{vdd}", "1.2") + "\n"
    return spice.run(deck, folder, "ac")


def symbol_bench(path, folder):
    """f0 and peak gain that the xschem netlist prints; where ngspice finds no f0 in the sweep, the figures
    printed before that and f0 as None."""
    try:
        return spice.run(Path(path).read_text(), folder, "channel_ac")
    except spice.SpiceError as error:
        printed = spice.parse_figures((Path(folder) / "channel_ac.out").read_text().splitlines())
        if "f0_hz" in printed or "peak_ohm" not in printed or "f0_hz" not in str(error):
            raise
        print(f"  ngspice: {error}")
        return {**printed, "f0_hz": None}


def difference(figures, reference):
    """Largest relative difference of f0 and peak gain; an f0 not found counts as infinite."""
    if figures["f0_hz"] is None:
        return float("inf")
    return max(abs(figures[key] / reference[key] - 1) for key in ("f0_hz", "peak_ohm"))


def show(name, figures):
    f0 = "none in the sweep" if figures["f0_hz"] is None else f"{figures['f0_hz']:.6g} Hz"
    print(f"  {name}: f0 {f0}, peak gain {figures['peak_ohm']:.6g} ohm")


def test_the_symbol_bench_agrees_with_the_ac_bench(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run make first")
    print(f"running {NETLIST.relative_to(ROOT)} and the ac bench on {CHANNEL.relative_to(ROOT)} at tt")
    reference = ac_bench(tmp_path / "bench")
    figures = symbol_bench(NETLIST, tmp_path / "symbol")
    show("ac bench", reference)
    show("symbol testbench", figures)
    print(f"  largest difference {difference(figures, reference):.2e}, band {BAND:g}")
    assert difference(figures, reference) <= BAND


def test_a_symbol_with_bp_and_out_exchanged_fails_the_band(tmp_path):
    print("netlisting a copy of the testbench whose symbol has the pins of bp and out exchanged")
    copy = tmp_path / "views" / "xschem"
    shutil.copytree(VIEWS, copy)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "netlists").symlink_to(CHANNEL.parent)

    # exchange the names of the two pins, each staying where it is drawn
    text = (copy / "channel.sym").read_text()
    names = re.findall(r"\{name=(bp|out) dir=\w+\}", text)
    assert sorted(names) == ["bp", "out"], f"the symbol has pins {names}"
    text = text.replace("{name=bp dir=inout}", "{name=@@ dir=out}").replace("{name=out dir=out}", "{name=bp dir=inout}")
    (copy / "channel.sym").write_text(text.replace("{name=@@ dir=out}", "{name=out dir=out}"))
    path = netlist(copy / "channel_ac.sch", tmp_path / "netlist", copy / "xschemrc")
    line = next(line for line in path.read_text().splitlines() if line.startswith("x1 "))
    print(f"  instance line: {line}")

    # run both
    reference = ac_bench(tmp_path / "bench")
    figures = symbol_bench(path, tmp_path / "symbol")
    show("ac bench", reference)
    show("exchanged symbol", figures)
    assert difference(figures, reference) > FAR


def test_a_missing_schematic_or_symbol_fails(tmp_path):
    print("netlisting a missing schematic, and a testbench whose symbol is missing")
    with pytest.raises(XschemError, match="missing"):
        netlist(tmp_path / "none.sch", tmp_path / "none", VIEWS / "xschemrc")
    copy = tmp_path / "views" / "xschem"
    shutil.copytree(VIEWS, copy)
    (copy / "channel.sym").unlink()
    with pytest.raises(XschemError) as error:
        netlist(copy / "channel_ac.sch", tmp_path / "netlist", copy / "xschemrc")
    print(f"  refused: {error.value}")


def test_a_set_up_without_the_netlist_folder_fails(tmp_path):
    print("netlisting the testbench with an xschem set-up that does not set RUFMATCH_NETLISTS")
    copy = tmp_path / "views" / "xschem"
    shutil.copytree(VIEWS, copy)
    text = (copy / "xschemrc").read_text()
    (copy / "xschemrc").write_text("\n".join(line for line in text.splitlines()
                                             if not line.startswith("set RUFMATCH_NETLISTS")) + "\n")
    with pytest.raises(XschemError, match="broken line") as error:
        netlist(copy / "channel_ac.sch", tmp_path / "netlist", copy / "xschemrc")
    print(f"  refused: {error.value}")
