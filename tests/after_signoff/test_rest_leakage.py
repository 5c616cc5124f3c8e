"""Rectifier diode at rest on the extracted channel"""
from pathlib import Path

import pytest

from rufmatch import powerup

ROOT = Path(__file__).resolve().parents[2]

# Hottest fast crossing of the op bench, where T7 leaks most
CROSSING = "ff_temp_70_vdd_1.2"

# Largest share of the keep-alive current that T7 may carry at rest
SHARE = 0.01


def rectifier_diode(text):
    """Control lines that print the current of the diode-connected device on net r, in pA; exactly one must exist."""
    def on_r(node):
        return node == "r" or node.startswith("r__")

    found = [(name, model) for name, model, drain, gate, source in powerup.cell_devices(text, "channel")
             if on_r(drain) and on_r(gate)]
    if len(found) != 1:
        raise ValueError(f"expected one diode-connected device on net r (T7), found {found}")
    name, model = found[0]
    return [f"let i7_pa = abs(@n.xdut.{name}.n{model}[ids])*1e12".lower(), 'echo "i7_pa = $&i7_pa"']


def test_rectifier_diode_finder_needs_exactly_one():
    print("a netlist with no diode on r, and one with two")
    none = ".subckt channel vdd vss ibias bp out\nX1 r bp vss vss sg13_hv_nmos w=1u l=1u\n.ends channel\n"
    two = ".subckt channel vdd vss ibias bp out\nX1 r r vss vss sg13_hv_nmos w=1u l=1u\n" \
          "X2 r__1 r vss vss sg13_hv_nmos w=1u l=1u\n.ends channel\n"
    for text in (none, two):
        with pytest.raises(ValueError, match="expected one diode-connected device on net r"):
            rectifier_diode(text)
    one = ".subckt channel vdd vss ibias bp out\nX7 r r vss vss sg13_hv_nmos w=1u l=1u\n.ends channel\n"
    assert rectifier_diode(one)[0] == "let i7_pa = abs(@n.xdut.x7.nsg13_hv_nmos[ids])*1e12"


def test_t7_is_off_at_rest_when_hot_and_fast(design, tmp_path):
    folder = ROOT / "build" / "signoff" / "channel" / "spec" / "op" / CROSSING
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run signoff first")

    # solve the op bench with T7's current added
    bench = (ROOT / "benches" / "op.sp").read_text()
    lines = rectifier_diode(netlist.read_text())
    deck = tmp_path / "op_i7.sp"
    deck.write_text(bench.replace(".endc", "\n".join(lines) + "\n.endc"))
    print(f"solving the op bench at {CROSSING} on the extracted channel with T7's current")
    figures = powerup.solve(deck, header, netlist, tmp_path / "run", "channel")
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures}

    # compare with the keep-alive current
    i_k = design["currents"]["I_K"]
    share = values["i7_pa"] * 1e-12 / i_k
    print(f"  I7 {values['i7_pa']:.4f} pA, I_K {i_k * 1e12:.1f} pA, share {100 * share:.3f} %, "
          f"output {values['out_v']:.4f} V")
    assert share < SHARE
