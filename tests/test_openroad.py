"""OpenROAD reads the channel's LEF with the kit's technology LEF"""
import pytest

from conftest import ROOT
from rufmatch import tech
from rufmatch.views.lef import read_cell
from rufmatch.views.openroad import ReaderError, read_macro
from rufmatch.views.ports import port_list

LEF = ROOT / "views" / "lef" / "channel.lef"
GDS = ROOT / "build" / "gds" / "channel.gds"


def test_openroad_reads_the_channel(design, tmp_path):
    print(f"OpenROAD reads the kit's technology LEF, then {LEF.relative_to(ROOT)}")
    macro = read_macro(LEF, "channel", tmp_path)
    print(f"  macro channel {macro['width_um']:g} by {macro['height_um']:g} um, pins "
          + ", ".join(" ".join(pin) for pin in macro["pins"]))

    # hold the size to the GDS boundary within one grid step
    layout, cell = read_cell(GDS, "channel")
    box = cell.bbox()
    step = tech.grid() / 1000
    print(f"  GDS boundary {box.width() / 1000:g} by {box.height() / 1000:g} um, grid {step:g} um")
    assert abs(macro["width_um"] - box.width() / 1000) <= step
    assert abs(macro["height_um"] - box.height() / 1000) <= step

    # hold the pins to the port list
    ports = port_list("channel", design)
    assert sorted(name for name, *_ in macro["pins"]) == sorted(name for name, _ in ports)
    uses = {name: use for name, _, use in macro["pins"]}
    assert uses["vdd"] == "POWER" and uses["vss"] == "GROUND"


def test_a_pin_on_an_unknown_layer_fails(tmp_path):
    print("OpenROAD reads a copy of the channel's LEF whose ibias pin lies on Metal9")
    text = LEF.read_text()
    start = text.index("LAYER", text.index("  PIN ibias"))
    end = text.index(";", start)
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:start] + "LAYER Metal9 " + text[end:])
    with pytest.raises(ReaderError, match="Metal9") as error:
        read_macro(bad, "channel", tmp_path / "run")
    print(f"  refused: {error.value}")


def test_a_missing_lef_or_macro_fails(tmp_path):
    print("OpenROAD reads a LEF that is missing, and the channel's LEF for a macro it does not hold")
    with pytest.raises(ReaderError, match="missing"):
        read_macro(tmp_path / "none.lef", "channel", tmp_path / "missing")
    with pytest.raises(ReaderError) as error:
        read_macro(LEF, "other", tmp_path / "other")
    print(f"  refused: {error.value}")
