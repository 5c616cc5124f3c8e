"""OpenROAD reads the channel's LEF with the kit's technology LEF"""
import pytest

from conftest import ROOT
from rufmatch import tech
from rufmatch.views.lef import labels, read_cell
from rufmatch.views.openroad import ReaderError, read_macro
from rufmatch.views.ports import port_list

LEF = ROOT / "views" / "lef" / "channel.lef"
GDS = ROOT / "build" / "gds" / "channel.gds"


def misplaced(macro, layout, cell):
    """What OpenROAD's reading puts elsewhere than the GDS: an origin off the boundary's corner by more than
    one grid step, or a label outside its pin's box."""
    faults = []
    box, step = cell.bbox(), tech.grid()
    x, y = macro["origin_um"]
    if abs(round(x * 1000) + box.left) > step or abs(round(y * 1000) + box.bottom) > step:
        faults.append(f"origin ({x:g}, {y:g}) um for a boundary from ({box.left / 1000:g}, {box.bottom / 1000:g}) um")
    boxes = {name: pin_box for name, _, _, pin_box in macro["pins"]}
    for name, found in labels(layout, cell, list(boxes)).items():
        left, bottom, right, top = boxes[name]
        for _, point in found:
            if not (left <= point.x / 1000 <= right and bottom <= point.y / 1000 <= top):
                faults.append(f"label {name} at ({point.x / 1000:g}, {point.y / 1000:g}) um outside {boxes[name]}")
    return faults


def test_openroad_reads_the_channel(design, tmp_path):
    print(f"OpenROAD reads the kit's technology LEF, then {LEF.relative_to(ROOT)}")
    macro = read_macro(LEF, "channel", tmp_path)
    print(f"  macro channel {macro['width_um']:g} by {macro['height_um']:g} um, origin {macro['origin_um']}, pins "
          + ", ".join(" ".join(pin[:3]) for pin in macro["pins"]))

    # hold the size to the GDS boundary within one grid step
    layout, cell = read_cell(GDS, "channel")
    box = cell.bbox()
    step = tech.grid() / 1000
    print(f"  GDS boundary {box.width() / 1000:g} by {box.height() / 1000:g} um, grid {step:g} um")
    assert abs(macro["width_um"] - box.width() / 1000) <= step
    assert abs(macro["height_um"] - box.height() / 1000) <= step

    # hold the origin to the boundary's corner and each pin to its labels
    faults = misplaced(macro, layout, cell)
    print(f"  misplaced: {faults or 'nothing'}")
    assert not faults

    # hold the pins to the port list
    ports = port_list("channel", design)
    assert sorted(name for name, *_ in macro["pins"]) == sorted(name for name, _ in ports)
    uses = {name: use for name, _, use, _ in macro["pins"]}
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


@pytest.mark.parametrize("origin, moved", [("0.000 0.000", True), ("1.290 242.620", True),
                                           ("1.285 242.615", False)])
def test_an_origin_off_the_boundary_fails(tmp_path, origin, moved):
    print(f"OpenROAD reads a copy of the channel's LEF with ORIGIN {origin}")
    text = LEF.read_text()
    start = text.index("  ORIGIN ")
    copy = tmp_path / "origin.lef"
    copy.write_text(text[:start] + f"  ORIGIN {origin} ;" + text[text.index("\n", start):])
    layout, cell = read_cell(GDS, "channel")
    faults = misplaced(read_macro(copy, "channel", tmp_path / "run"), layout, cell)
    print(f"  misplaced: {faults or 'nothing'}")
    assert bool(faults) == moved


def test_a_pin_moved_off_its_label_fails(tmp_path):
    print("OpenROAD reads a copy of the channel's LEF whose ibias pin is moved 1 um up")
    text = LEF.read_text()
    start = text.index("  PIN ibias")
    end = text.index("  END ibias", start)
    pin = text[start:end].splitlines(keepends=True)
    for i, line in enumerate(pin):
        if line.strip().startswith("RECT "):
            left, bottom, right, top = (float(value) for value in line.split()[1:5])
            pin[i] = line[:line.index("RECT")] + f"RECT {left:.3f} {bottom + 1:.3f} {right:.3f} {top + 1:.3f} ;\n"
    copy = tmp_path / "moved.lef"
    copy.write_text(text[:start] + "".join(pin) + text[end:])
    layout, cell = read_cell(GDS, "channel")
    faults = misplaced(read_macro(copy, "channel", tmp_path / "run"), layout, cell)
    print(f"  misplaced: {faults}")
    assert len(faults) == 1 and faults[0].startswith("label ibias")


def test_a_missing_lef_or_macro_fails(tmp_path):
    print("OpenROAD reads a LEF that is missing, and the channel's LEF for a macro it does not hold")
    with pytest.raises(ReaderError, match="missing"):
        read_macro(tmp_path / "none.lef", "channel", tmp_path / "missing")
    with pytest.raises(ReaderError) as error:
        read_macro(LEF, "other", tmp_path / "other")
    print(f"  refused: {error.value}")
