"""Centroid check tests"""
import json
import random
import shutil
import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from conftest import ROOT
from rufmatch import tech
from rufmatch.checks import centroid
from rufmatch.checks.centroid import CentroidError, Unit

# Drawn unit in nm around its gate centre: active area, gate length, track pitch
ACTIVE = (600, 500)
GATE = 100
PITCH = 3000
TRACK_BOTTOM = 2000
TRACK_STEP = 400


def box(cell, layout, name, x1, y1, x2, y2, purpose="drawing"):
    cell.shapes(layout.layer(*tech.layer(name, purpose))).insert(db.Box(x1, y1, x2, y2))


def draw(path, units, ports=(), cell_name="cell"):
    """Write a GDS of simple MOS units. A unit is a dict with x (gate centre, y is 0), gate, left and right
    (net names), label (or None) and kind ('nmos', 'hv pmos', ...). Every net is a Metal2 track above the
    units; Metal1 risers reach it through Via1. A port is (text, net), written on Metal2.pin over its track."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    nets = []
    for unit in units:
        for net in (unit["gate"], unit["left"], unit["right"]):
            if net not in nets:
                nets.append(net)
    track = {net: TRACK_BOTTOM + i * TRACK_STEP for i, net in enumerate(nets)}
    top = TRACK_BOTTOM + len(nets) * TRACK_STEP
    left_end = min(u["x"] for u in units) - 2000
    right_end = max(u["x"] for u in units) + 2000

    # draw the tracks
    for net, y in track.items():
        box(cell, layout, "Metal2", left_end, y, right_end, y + 200)

    for unit in units:
        x = unit["x"]
        ax, ay = ACTIVE

        # draw the transistor and its gate pad
        box(cell, layout, "Activ", x - ax, -ay, x + ax, ay)
        box(cell, layout, "GatPoly", x - GATE, -ay - 200, x + GATE, ay + 400)
        box(cell, layout, "GatPoly", x - 200, ay + 300, x + 200, ay + 700)
        box(cell, layout, "Cont", x - 80, ay + 420, x + 80, ay + 580)
        for side in (-1, 1):
            box(cell, layout, "Cont", x + side * 430 - 80, -80, x + side * 430 + 80, 80)

        # raise each terminal to its track
        for net, xc, y0 in ((unit["left"], x - 430, -100), (unit["gate"], x, ay + 400), (unit["right"], x + 430, -100)):
            box(cell, layout, "Metal1", xc - 100, y0, xc + 100, top)
            box(cell, layout, "Via1", xc - 50, track[net] + 50, xc + 50, track[net] + 150)

        # mark the kind
        kind = unit.get("kind", "lv nmos")
        if kind.startswith("hv"):
            box(cell, layout, "ThickGateOx", x - ax - 300, -ay - 500, x + ax + 300, ay + 900)
        if kind.endswith("pmos"):
            box(cell, layout, "NWell", x - ax - 300, -ay - 500, x + ax + 300, ay + 900)
            box(cell, layout, "pSD", x - ax - 200, -ay - 300, x + ax + 200, ay + 300)
        if unit.get("label"):
            cell.shapes(layout.layer(*tech.layer("TEXT"))).insert(db.Text(unit["label"], db.Trans(x, unit.get("label_y", 0))))

    # write the port texts
    for text, net in ports:
        cell.shapes(layout.layer(*tech.layer("Metal2", "pin"))).insert(db.Text(text, db.Trans(left_end + 500, track[net] + 100)))
    layout.write(str(path))
    return path


def mos(name, d, g="g", s="s", units=2, series=1, model="sg13_lv_nmos"):
    return {"name": name, "model": model, "w": 1.0, "l": 0.2, "ng": 1, "units": units, "series": series,
            "d": d, "g": g, "s": s, "b": "s", "group": "test"}


def pair_block(units=2, matched=(("A", "B"),)):
    return {"ports": ["g", "s", "da", "db"], "devices": [mos("A", "da", units=units), mos("B", "db", units=units)],
            "caps": [], "matched": [list(group) for group in matched]}


def unit(label, x, drain, gate="g", source="s", **extra):
    return {"label": label, "x": x, "gate": gate, "left": source, "right": drain, **extra}


def dummy(x, net="s"):
    return {"label": None, "x": x, "gate": net, "left": net, "right": net}


def abba(shift=0, x0=0, names=("A", "B"), drains=("da", "db")):
    """Units A B B A at PITCH with dummies at both ends, the second B moved right by shift nm."""
    a, b = names
    return [dummy(x0 - PITCH),
            unit(a, x0, drains[0]), unit(b, x0 + PITCH, drains[1]),
            unit(b, x0 + 2 * PITCH + shift, drains[1]), unit(a, x0 + 3 * PITCH, drains[0]),
            dummy(x0 + 4 * PITCH)]


def test_pair_one_grid_step_apart_passes_two_steps_fail(tmp_path):
    for shift, passed in ((10, True), (20, False)):
        print(f"ABBA pair with one B unit moved {shift} nm: centroids {shift // 2} nm apart")
        path = draw(tmp_path / f"shift{shift}.gds", abba(shift))
        units = centroid.read_units(path, pair_block())
        [found] = centroid.check(units, pair_block())
        print(f"  worst {found.distance} nm between {found.pair}")
        assert found.squared == Fraction(shift // 2) ** 2
        assert found.pair == ("A", "B") and found.passed == passed


def test_cli_passes_and_fails_on_the_tolerance(tmp_path):
    (tmp_path / "design.json").write_text(json.dumps({"good": pair_block(), "bad": pair_block()}))
    draw(tmp_path / "good.gds", abba(10))
    draw(tmp_path / "bad.gds", abba(20))
    for cells, code in ((["good"], 0), (["bad"], 1), (["good", "bad"], 1)):
        print(f"running the command line on {cells}")
        result = subprocess.run([sys.executable, "-m", "rufmatch.checks.centroid", "--design", str(tmp_path / "design.json"),
                                 "--gds-dir", str(tmp_path), *cells], capture_output=True, text=True, cwd=ROOT)
        print(result.stdout + result.stderr)
        last = result.stdout.strip().splitlines()[-1]
        assert result.returncode == code
        if code == 0:
            assert last == "centroid: PASS"
        else:
            assert last.startswith("centroid: FAIL (bad A B: 10.000 nm between A and B")


def test_worst_group_in_both_orders(tmp_path):
    block = {"ports": [], "devices": [mos("A", "da"), mos("B", "db"), mos("C", "dc"), mos("D", "dd")], "caps": []}
    wide = abba(20, x0=0, names=("A", "B"), drains=("da", "db"))
    narrow = abba(10, x0=6 * PITCH, names=("C", "D"), drains=("dc", "dd"))
    narrow_first = abba(10, x0=0, names=("C", "D"), drains=("dc", "dd")) + abba(20, x0=6 * PITCH)
    for drawing, units in (("AB first", wide + narrow), ("CD first", narrow_first)):
        path = draw(tmp_path / "groups.gds", units)
        for matched in ([["A", "B"], ["C", "D"]], [["D", "C"], ["B", "A"]]):
            print(f"groups drawn {drawing}, matched {matched}")
            block["matched"] = matched
            spreads = centroid.check(centroid.read_units(path, block), block)
            worst = centroid.worst(spreads)
            print(f"  worst group {worst.group}: {worst.distance} nm between {worst.pair}")
            assert set(worst.group) == {"A", "B"} and worst.pair == ("A", "B") and worst.squared == 100


def test_worst_pair_of_a_group_in_both_orders():
    units = [Unit(name, name, Fraction(x), Fraction(0), "lv nmos", "g", ("s", "d")) for name, x in
             (("A", 0), ("B", 5), ("C", 20))]
    for group in (("A", "B", "C"), ("C", "B", "A")):
        found = centroid.spread(units, group)
        print(f"group {group}: worst {found.distance} nm between {found.pair}")
        assert found.pair == ("A", "C") and found.squared == 400


def test_abba_labels_on_abab_wiring_fail(tmp_path):
    print("units labelled A B B A, wired to da db da db")
    units = [dummy(-PITCH), unit("A", 0, "da"), unit("B", PITCH, "db"), unit("B", 2 * PITCH, "da"),
             unit("A", 3 * PITCH, "db"), dummy(4 * PITCH)]
    path = draw(tmp_path / "abab.gds", units)
    with pytest.raises(CentroidError, match="wired as one device") as error:
        centroid.read_units(path, pair_block())
    print(f"  {error.value}")


def test_abab_centroids_are_one_pitch_apart(tmp_path):
    print(f"A B A B at a pitch of {PITCH} nm: the centroids sit one pitch apart")
    units = [dummy(-PITCH), unit("A", 0, "da"), unit("B", PITCH, "db"), unit("A", 2 * PITCH, "da"),
             unit("B", 3 * PITCH, "db"), dummy(4 * PITCH)]
    found = centroid.read_units(draw(tmp_path / "abab.gds", units), pair_block())
    centres = centroid.centroids(found)
    [spread] = centroid.check(found, pair_block())
    print(f"  A at {tuple(map(float, centres['A']))}, B at {tuple(map(float, centres['B']))}, worst {spread.distance} nm")
    assert centres["A"] == (PITCH, 0) and centres["B"] == (2 * PITCH, 0)
    assert spread.squared == PITCH ** 2 and not spread.passed


def test_series_units_are_named_from_their_chain_ends(tmp_path):
    block = {"ports": ["g", "s", "da", "db"], "caps": [], "matched": [["A", "B"]],
             "devices": [mos("A", "da", units=2, series=2), mos("B", "db", units=2, series=2)]}

    # chain each unit from s through its own internal net to the drain
    def chain(label, x, drain, link):
        return [unit(label, x, link), unit(label, x + PITCH, drain, source=link)]

    units = ([dummy(-PITCH)] + chain("A", 0, "da", "a1") + chain("B", 2 * PITCH, "db", "b1")
             + chain("B", 4 * PITCH, "db", "b2") + chain("A", 6 * PITCH, "da", "a2") + [dummy(8 * PITCH)])
    # label the drains: a net that joins two segments of one gate and nothing else is a chain's inner net
    ports = [("da", "da"), ("db", "db")]
    print("two series devices of 2 units x 2 segments, A B B A by units, drains labelled")
    found = centroid.read_units(draw(tmp_path / "series.gds", units, ports), block)
    for u in found:
        print(f"  {u.device} at ({u.x}, {u.y}): gate {u.gate}, sides {u.sides}")
    assert sorted(u.device for u in found) == ["A"] * 4 + ["B"] * 4
    assert {u.gate for u in found} == {"g"}
    assert all(("s" in u.sides) != ("da" in u.sides or "db" in u.sides) for u in found)
    [spread] = centroid.check(found, block)
    assert spread.squared == 0

    # swap the labels of one chain: its ends still say A
    print("the same with the segments of one A chain labelled B")
    units[1]["label"] = units[2]["label"] = "B"
    with pytest.raises(CentroidError, match="wired as one device"):
        centroid.read_units(draw(tmp_path / "swapped.gds", units, ports), block)

    # draw one chain of three segments and one of one
    print("the same with chains of 3 and 1 segments")
    odd = ([dummy(-PITCH)] + chain("A", 0, "a2", "a1") + [unit("A", 2 * PITCH, "da", source="a2")]
           + chain("B", 3 * PITCH, "db", "b1") + chain("B", 5 * PITCH, "db", "b2")
           + [unit("A", 7 * PITCH, "da")] + [dummy(8 * PITCH)])
    with pytest.raises(CentroidError, match="chain of"):
        centroid.read_units(draw(tmp_path / "odd.gds", odd, ports), block)


def test_one_net_mapping_holds_for_all_devices(tmp_path):
    block = {"ports": ["g", "s", "dout"], "caps": [], "matched": [["A", "B"]],
             "devices": [mos("A", "g"), mos("B", "dout")]}

    # wire A as the diode
    good = [dummy(-PITCH), unit("A", 0, "g"), unit("B", PITCH, "dout"), unit("B", 2 * PITCH, "dout"),
            unit("A", 3 * PITCH, "g"), dummy(4 * PITCH)]
    print("a diode A and its mirror B, wired as labelled")
    found = centroid.read_units(draw(tmp_path / "good.gds", good, ports=[("dout", "dout"), ("s", "s")]), block)
    assert {(u.device, frozenset(u.sides)) for u in found} == {("A", frozenset("gs")), ("B", frozenset(["s", "dout"]))}

    # swap the labels of every unit: each class carries one label, but B is now the diode
    print("the same with the labels A and B swapped throughout")
    for u in good:
        if u["label"]:
            u["label"] = "B" if u["label"] == "A" else "A"
    with pytest.raises(CentroidError, match="unit [AB] at") as error:
        centroid.read_units(draw(tmp_path / "swapped.gds", good), block)
    print(f"  {error.value}")

    # put the port label of the output on the source
    print("a port label dout on the source track")
    for u in good:
        if u["label"]:
            u["label"] = "B" if u["label"] == "A" else "A"
    with pytest.raises(CentroidError, match="port label dout") as error:
        centroid.read_units(draw(tmp_path / "port.gds", good, ports=[("dout", "s")]), block)
    print(f"  {error.value}")


def test_unit_kind_must_match_its_model(tmp_path):
    block = pair_block()
    for device in block["devices"]:
        device["model"] = "sg13_hv_pmos"
    units = abba()
    print("units drawn as lv nmos, labelled hv pmos devices")
    with pytest.raises(CentroidError, match="drawn as lv nmos"):
        centroid.read_units(draw(tmp_path / "lv.gds", units), block)
    print("units drawn as hv pmos")
    for u in units:
        u["kind"] = "hv pmos"
    found = centroid.read_units(draw(tmp_path / "hv.gds", units), block)
    assert {u.kind for u in found} == {"hv pmos"}


def test_missing_and_garbled_gds_fail(tmp_path):
    print("a missing GDS")
    with pytest.raises(CentroidError, match="no such GDS"):
        centroid.read_units(tmp_path / "none.gds", pair_block())

    print("a GDS of random bytes")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(9).randbytes(4096))
    with pytest.raises(CentroidError, match="not a GDS"):
        centroid.read_units(garbled, pair_block())

    print("a GDS cut off halfway")
    whole = draw(tmp_path / "whole.gds", abba()).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(CentroidError, match="cannot read"):
        centroid.read_units(cut, pair_block())

    print("a GDS with two top cells")
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(CentroidError, match="2 top cells"):
        centroid.read_units(tmp_path / "two.gds", pair_block())


def test_labels_that_do_not_fit_fail(tmp_path):
    cases = [
        ("a working unit without a label", 2, {"label": None}, "without a unit label"),
        ("a label naming no device", 2, {"label": "Z"}, "names no device"),
        ("a label over no gate", 2, {"label_y": 800}, "lies over no gate"),
        ("a label on a dummy", 0, {"label": "A"}, "wired as a dummy"),
    ]
    for what, index, change, message in cases:
        print(what)
        units = abba()
        units[index].update(change)
        with pytest.raises(CentroidError, match=message) as error:
            centroid.read_units(draw(tmp_path / "case.gds", units), pair_block())
        print(f"  {error.value}")


def test_wired_devices_must_match_the_block(tmp_path):
    print("both devices labelled A")
    units = abba()
    for u in units:
        if u["label"] == "B":
            u["label"] = "A"
    with pytest.raises(CentroidError, match="units labelled A are wired as 2 devices") as error:
        centroid.read_units(draw(tmp_path / "one_label.gds", units), pair_block())
    print(f"  {error.value}")

    print("a block of 3 units per device against 2 drawn")
    with pytest.raises(CentroidError, match="2 segments wired as A, it has 3 units") as error:
        centroid.read_units(draw(tmp_path / "count.gds", abba()), pair_block(units=3))
    print(f"  {error.value}")


def test_a_block_without_matched_groups_fails(tmp_path):
    path = draw(tmp_path / "pair.gds", abba())
    block = pair_block()
    units = centroid.read_units(path, block)
    print("a block with an empty matched list")
    assert centroid.check(units, dict(block, matched=[])) == []
    print("a block without a matched key")
    del block["matched"]
    with pytest.raises(CentroidError, match="no 'matched' key"):
        centroid.check(units, block)


def test_cli_on_the_built_bandpass(tmp_path, design):
    source = ROOT / "build" / "gds" / "bandpass.gds"
    if not source.is_file():
        pytest.fail("build/gds/bandpass.gds is missing: run make first")
    shutil.copy(source, tmp_path / "bandpass.gds")
    print("running the command line on a copy of build/gds/bandpass.gds")
    result = subprocess.run([sys.executable, "-m", "rufmatch.checks.centroid", "--design", "build/sizing/channel.json",
                             "--gds-dir", str(tmp_path), "bandpass"], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    last = result.stdout.strip().splitlines()[-1]
    assert result.returncode == 0 and last == "centroid: PASS"
    assert "  MP0 MP1 MP2 MP3: worst 0.000 nm" in result.stdout and "  MN0 MN1: worst 0.000 nm" in result.stdout


def test_swapped_labels_in_the_built_bandpass_fail(tmp_path, design):
    source = ROOT / "build" / "gds" / "bandpass.gds"
    if not source.is_file():
        pytest.fail("build/gds/bandpass.gds is missing: run make first")
    layout = db.Layout()
    layout.read(str(source))
    texts = list(layout.top_cell().shapes(layout.find_layer(*tech.layer("TEXT"))).each(db.Shapes.STexts))
    first = next(t for t in texts if t.text_string == "MP1")
    second = next(t for t in texts if t.text_string == "MP2")
    first.text_string, second.text_string = "MP2", "MP1"
    layout.write(str(tmp_path / "bandpass.gds"))
    print("a copy of build/gds/bandpass.gds with one MP1 and one MP2 label swapped")
    with pytest.raises(CentroidError, match="wired as one device") as error:
        centroid.read_units(tmp_path / "bandpass.gds", design["bandpass"])
    print(f"  {error.value}")


def test_cells_are_read_through_their_block_files(tmp_path, design):
    print("a cell with no block file, and a design without the channel")
    with pytest.raises(CentroidError, match="no block nokit_cell, and no block file names it"):
        centroid.check_cell(design, "nokit_cell", tmp_path)
    with pytest.raises(CentroidError, match="the design has no block rectifier"):
        centroid.check_cell({k: v for k, v in design.items() if k != "channel"}, "rectifier", tmp_path)
    print("the rectifier's block holds the rectifier's own matched groups")
    block = centroid.block_of(design, "rectifier")
    assert block["matched"] == [["T7", "T8"], ["MR0", "MR1"]]
    assert centroid.block_of(design, "channel")["matched"][2] == ["T1", "T5"]


def test_a_block_file_that_cannot_import_fails(monkeypatch, design):
    print("a block file whose own import is missing is not read from the design instead")

    def broken(name):
        raise ModuleNotFoundError("No module named 'nokit_module'", name="nokit_module")

    monkeypatch.setattr(centroid.importlib, "import_module", broken)
    with pytest.raises(CentroidError, match="block file of channel cannot be imported"):
        centroid.block_of(design, "channel")
