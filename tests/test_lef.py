"""The LEF writer on a cell drawn here"""
import klayout.db as db
import pytest

from rufmatch import tech
from rufmatch.views.lef import LefError, abstract

PORTS = [("a", "input"), ("b", "output")]


def draw(path, label_b=True, b_over_metal=True, hook=False, via=False):
    """A cell with pins a and b on Metal2 and an unlabelled Metal3 wire; hook adds a Metal2 wire bent round
    pin a, and via a Via2 where the wire crosses pin a."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    metal2 = layout.layer(*tech.layer("Metal2"))
    pin2 = layout.layer(*tech.layer("Metal2", "pin"))
    metal3 = layout.layer(*tech.layer("Metal3"))
    cell.shapes(metal2).insert(db.Box(0, 0, 2000, 500))
    cell.shapes(metal2).insert(db.Box(0, 3000, 2000, 3500))
    cell.shapes(metal3).insert(db.Box(500, -1000, 1000, 4000))
    if via:
        cell.shapes(layout.layer(*tech.layer("Via2"))).insert(db.Box(655, 155, 845, 345))
    if hook:
        for box in (db.Box(-1000, -1000, 3000, -500), db.Box(2500, -1000, 3000, 1000)):
            cell.shapes(metal2).insert(box)
    cell.shapes(pin2).insert(db.Text("a", db.Trans(db.Point(1000, 250))))
    if label_b:
        point = db.Point(1000, 3250) if b_over_metal else db.Point(1000, 2000)
        cell.shapes(pin2).insert(db.Text("b", db.Trans(point)))
    layout.write(str(path))
    return path


def test_two_pins_and_one_obstruction(tmp_path):
    print("writing the LEF of a cell with two labelled Metal2 pins and one Metal3 wire")
    text = abstract(draw(tmp_path / "tiny.gds"), "tiny", PORTS)
    print(text)
    assert text.count("  PIN ") == 2 and "  PIN a\n    DIRECTION INPUT ;" in text
    assert "  PIN b\n    DIRECTION OUTPUT ;" in text
    assert "LAYER Metal2 ;\n        RECT 0.000 0.000 2.000 0.500 ;" in text
    assert "LAYER Metal2 ;\n        RECT 0.000 3.000 2.000 3.500 ;" in text
    obstruction = text[text.index("  OBS"):]
    assert obstruction.count("LAYER") == 1 and obstruction.count("RECT") == 1
    assert "LAYER Metal3 ;\n      RECT 0.500 -1.000 1.000 4.000 ;" in obstruction

    # the boundary runs from (0, -1) to (2, 4) um
    assert "SIZE 2.000 BY 5.000 ;" in text and "ORIGIN 0.000 1.000 ;" in text


def test_a_via_is_obstructed(tmp_path):
    print("writing the LEF of the same cell with a Via2 between the Metal3 wire and pin a")
    text = abstract(draw(tmp_path / "tiny.gds", via=True), "tiny", PORTS)
    obstruction = text[text.index("  OBS"):]
    print(obstruction)
    assert "LAYER Via2 ;\n      RECT 0.655 0.155 0.845 0.345 ;" in obstruction
    assert obstruction.count("LAYER") == 2 and obstruction.count("RECT") == 2


def test_supplies_are_power_and_ground(tmp_path):
    print("writing the LEF of the same cell with a as power and b as ground")
    text = abstract(draw(tmp_path / "tiny.gds"), "tiny", [("a", "power"), ("b", "ground")])
    assert "PIN a\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "PIN b\n    DIRECTION INOUT ;\n    USE GROUND ;" in text


def test_a_label_over_no_metal_fails(tmp_path):
    print("writing the LEF of a cell whose label b lies between the wires")
    with pytest.raises(LefError, match="lies over no Metal2") as error:
        abstract(draw(tmp_path / "tiny.gds", b_over_metal=False), "tiny", PORTS)
    print(f"  refused: {error.value}")


def test_a_port_without_a_label_fails(tmp_path):
    print("writing the LEF of a cell with no label b")
    with pytest.raises(LefError, match="no label") as error:
        abstract(draw(tmp_path / "tiny.gds", label_b=False), "tiny", PORTS)
    print(f"  refused: {error.value}")


def test_an_obstruction_over_a_pin_fails(tmp_path):
    print("writing the LEF of a cell with a Metal2 wire bent round pin a, whose rectangle would cover it")
    with pytest.raises(LefError, match="covers pin a") as error:
        abstract(draw(tmp_path / "tiny.gds", hook=True), "tiny", PORTS)
    print(f"  refused: {error.value}")


def test_a_missing_or_unreadable_gds_fails(tmp_path):
    print("writing the LEF of a missing GDS, a garbled one and a GDS without the cell")
    with pytest.raises(LefError, match="no such GDS file"):
        abstract(tmp_path / "none.gds", "tiny", PORTS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n")
    with pytest.raises(LefError) as error:
        abstract(garbled, "tiny", PORTS)
    print(f"  garbled: {error.value}")
    with pytest.raises(LefError, match="no cell"):
        abstract(draw(tmp_path / "tiny.gds"), "other", PORTS)
