"""Guard-ring check tests"""
import math
import shutil

import klayout.db as db
import pytest

from conftest import ROOT
from rufmatch import tech
from rufmatch.checks import guard_ring
from rufmatch.checks.guard_ring import GuardRingError
from rufmatch.primitives.guard_ring import BAND, Ring, _spots as spots, contact_pitch, stripe
from rufmatch.route import Sketch

BUILT = ("bandpass", "input_pair", "channel", "rectifier", "lowpass")

# Inner box of a test ring and the unit inside it, in nm
INNER = db.Box(0, 0, 8000, 4000)
UNIT = (4000, 2000)


def unit(sketch, x, y, pmos=False):
    """A MOS unit: a gate across an active area, with pSD over a p unit."""
    sketch.box("Activ", x - 600, y - 300, x + 600, y + 300)
    sketch.box("GatPoly", x - 100, y - 500, x + 100, y + 500)
    if pmos:
        sketch.box("pSD", x - 800, y - 500, x + 800, y + 500)


def write(sketch, path, drop=lambda key, box: False):
    """Write the sketch as one cell, leaving out the boxes that drop picks."""
    sketch.boxes = [(key, box, net) for key, box, net in sketch.boxes if not drop(key, box)]
    layout = db.Layout()
    layout.dbu = 0.001
    sketch.emit(layout.create_cell("test"))
    layout.write(str(path))
    return path


def cut(path, name, box):
    """Cut a box out of one layer of a written cell."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    index = layout.find_layer(*tech.layer(name))
    region = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    layout.write(str(path))


def contact_at(sketch, x, y):
    half = tech.nm(tech.rule("Cnt_a")) // 2
    sketch.box("Cont", x - half, y - half, x + half, y + half)


def is_contact(key, box):
    return key == tech.layer("Cont")


def run(path):
    report = guard_ring.check(path)
    for line in guard_ring.describe(report):
        print(line)
    return report


def ring_cell(tmp_path, name="ring.gds"):
    sketch = Sketch()
    ring = Ring(sketch, INNER, "ptap", "vss")
    unit(sketch, *UNIT)
    return sketch, ring, tmp_path / name


def test_closed_ptap_ring_around_an_nmos_unit_passes(tmp_path):
    print("checking a closed ptap ring around one NMOS unit")
    sketch, ring, path = ring_cell(tmp_path)
    report = run(write(sketch, path))
    assert report.passed
    assert [r.closed for r in report.rings] == [True]
    assert report.rings[0].pitch == ring.pitch()


@pytest.mark.parametrize("edge", ["bottom", "left"])
def test_band_cut_by_one_grid_step_fails(tmp_path, edge):
    print(f"cutting the ring's Activ across its {edge} band by one grid step")
    sketch, ring, path = ring_cell(tmp_path)
    write(sketch, path)
    band, step = ring.band(edge), tech.grid()
    x, y = band.center().x, band.center().y
    gap = (db.Box(x, band.bottom - 100, x + step, band.top + 100) if edge == "bottom"
           else db.Box(band.left - 100, y, band.right + 100, y + step))
    cut(path, "Activ", gap)
    report = run(path)
    assert not report.passed
    assert "open" in guard_ring.describe(report)[0]


def test_metal1_cut_over_a_whole_tap_fails(tmp_path):
    print("cutting the ring's Metal1 across its top band by one grid step, the tap left whole")
    sketch, ring, path = ring_cell(tmp_path)
    write(sketch, path)
    band = ring.band("top")
    x = band.center().x
    cut(path, "Metal1", db.Box(x, band.bottom - 100, x + tech.grid(), band.top + 100))
    report = run(path)
    assert not report.passed
    assert "Metal1 open" in guard_ring.describe(report)[0]


@pytest.mark.parametrize("gap, passes", [(2000, True), (2005, False)])
def test_contact_pitch_limit(tmp_path, gap, passes):
    print(f"leaving a gap of {gap} nm between two contacts of the bottom band")
    sketch, ring, path = ring_cell(tmp_path)
    y = ring.outer.bottom + BAND // 2
    start = spots(ring.outer.left + BAND // 2, ring.outer.right - BAND // 2)[4]

    # take out the contacts past start, then put one back at the gap
    def drop(key, box):
        return is_contact(key, box) and box.center().y == y and start < box.center().x < start + gap + 400

    write(sketch, path, drop)
    extra = Sketch()
    contact_at(extra, start + gap, y)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    extra.emit(cell)
    layout.write(str(path))

    report = run(path)
    assert report.rings[0].pitch == pytest.approx(gap)
    assert report.passed is passes


@pytest.mark.parametrize("order", ["open first", "gap first"])
def test_two_rings_with_different_faults_are_each_named(tmp_path, order):
    print(f"drawing an open ring and a ring without contacts over 2.4 um of a band, {order}")
    shift = INNER.width() + 4 * BAND
    sketches = {}
    for fault, dx in (("open", 0), ("gap", shift)):
        sketch = Sketch()
        ring = Ring(sketch, INNER.moved(dx, 0), "ptap", "vss")
        unit(sketch, UNIT[0] + dx, UNIT[1])
        if fault == "open":
            top = ring.band("top")
            sketch.boxes = [(k, b, n) for k, b, n in sketch.boxes if not (k == tech.layer("Activ") and b == top)]
        else:
            y, x0 = ring.outer.bottom + BAND // 2, ring.outer.left + BAND // 2 + 2000
            sketch.boxes = [(k, b, n) for k, b, n in sketch.boxes
                            if not (is_contact(k, b) and b.center().y == y and x0 < b.center().x < x0 + 2400)]
        sketches[fault] = sketch

    # draw them into one sketch in the order asked
    whole = Sketch()
    for fault in (("open", "gap") if order == "open first" else ("gap", "open")):
        whole.add(sketches[fault])
    report = run(write(whole, tmp_path / "two.gds"))
    lines = guard_ring.describe(report)
    left = next(line for line in lines if "ptap ring at (-0.600" in line)
    right = next(line for line in lines if f"ptap ring at ({(shift - BAND) / 1000:.3f}" in line)
    assert "open" in left and "contact gap" not in left
    assert "contact gap" in right and "open" not in right
    assert len(report.outside) == 2 and not report.passed


def test_two_rows_sharing_one_band_pass(tmp_path):
    print("drawing two rows in one ring with a tap stripe between them")
    sketch = Sketch()
    inner = db.Box(0, 0, 8000, 6000)
    Ring(sketch, inner, "ptap", "vss")
    stripe(sketch, db.Box(0, 2800, 8000, 3200), "ptap", "vss")
    unit(sketch, 4000, 1400)
    unit(sketch, 4000, 4600)
    report = run(write(sketch, tmp_path / "rows.gds"))
    assert report.passed
    assert len(report.rings) == 1 and len(report.rings[0].holes) == 2 and len(report.rings[0].gates) == 2


def test_pmos_unit_in_a_closed_ntap_ring_passes(tmp_path):
    print("drawing one PMOS unit in a closed ntap ring on its well")
    sketch = Sketch()
    Ring(sketch, INNER, "ntap", "vdd")
    unit(sketch, *UNIT, pmos=True)
    report = run(write(sketch, tmp_path / "pmos.gds"))
    assert report.passed
    assert report.rings[0].kind == "ntap" and report.gates[0].pmos


def test_pmos_unit_in_a_ptap_ring_fails(tmp_path):
    print("drawing one PMOS unit on a well of its own inside a ptap ring")
    sketch = Sketch()
    Ring(sketch, INNER, "ptap", "vss")
    unit(sketch, *UNIT, pmos=True)
    sketch.box("NWell", UNIT[0] - 1000, UNIT[1] - 800, UNIT[0] + 1000, UNIT[1] + 800)
    report = run(write(sketch, tmp_path / "pmos.gds"))
    assert not report.passed and report.outside[0].pmos


def test_nmos_unit_outside_every_ring_fails(tmp_path):
    print("drawing one NMOS unit in a ring and one beside it")
    sketch, ring, path = ring_cell(tmp_path)
    unit(sketch, INNER.right + 4000, 2000)
    report = run(write(sketch, path))
    assert not report.passed
    assert len(report.outside) == 1 and report.outside[0].polygon.bbox().center().x == INNER.right + 4000


def test_missing_garbled_and_gateless_cells_fail(tmp_path):
    print("checking a missing GDS, a garbled GDS, a truncated GDS and a cell with no gate")
    with pytest.raises(GuardRingError, match="no such GDS"):
        guard_ring.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a layout\n" * 10)
    with pytest.raises(GuardRingError, match="not a GDS"):
        guard_ring.check(garbled)
    sketch, ring, path = ring_cell(tmp_path)
    write(sketch, path)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(path.read_bytes()[:200])
    with pytest.raises(GuardRingError):
        guard_ring.check(truncated)
    empty = Sketch()
    Ring(empty, INNER, "ptap", "vss")
    with pytest.raises(GuardRingError, match="no gate"):
        guard_ring.check(write(empty, tmp_path / "empty.gds"))


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    print("running the command on a folder without the cell")
    assert guard_ring.main(["--gds-dir", str(tmp_path), "channel"]) == 1
    assert "guard ring: channel FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gap_picks_the_widest_step_in_either_order(order):
    print(f"finding the widest step of a loop of contacts, {'forwards' if order > 0 else 'backwards'}")
    bottom = [(x, 0) for x in (0, 400, 800, 2900, 3300, 3700)]
    right = [(4000, y) for y in range(0, 4000, 400)]
    top = [(x, 4000) for x in range(4000, 0, -400)]
    left = [(0, y) for y in range(4000, 0, -400)]
    points = (bottom + right + top + left)[::order]
    assert guard_ring.largest_gap(points) == 2100
    assert guard_ring.largest_gap(points[:1]) == math.inf


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")
    return path


@pytest.mark.parametrize("hole_gates", [True, False])
def test_channel_ring_cut_beside_a_hole_fails(tmp_path, hole_gates):
    print(f"cutting the channel's NMOS ring by one grid step beside a hole {'with' if hole_gates else 'without'} gates")
    path = shutil.copy(built("channel"), tmp_path / "channel.gds")
    report = guard_ring.check(path)
    ring = next(r for r in report.rings if r.kind == "ptap")
    hole = next(h for h in ring.holes
                if any(guard_ring.inside(g.polygon, [h]) is not None for g in ring.gates) == hole_gates)
    box, y = ring.tap.bbox(), hole.bbox().center().y
    print(f"  hole {hole.bbox()}, cut across the left band at y = {y} nm")
    cut(path, "Activ", db.Box(box.left - 100, y, hole.bbox().left, y + tech.grid()))
    after = run(path)
    assert not after.passed
    assert any(not g.pmos for g in after.outside)


def test_channel_ring_pitch_is_the_primitive_pitch():
    print("reading the largest contact pitch of the channel's NMOS ring")
    report = guard_ring.check(built("channel"))
    ring = next(r for r in report.rings if r.kind == "ptap")
    box = ring.tap.bbox()
    expected = max(contact_pitch(box.width()), contact_pitch(box.height()))
    print(f"  check {ring.pitch:.1f} nm, primitive {expected} nm for {box.width()} x {box.height()} nm")
    assert ring.pitch == expected


@pytest.mark.parametrize("name", BUILT)
def test_built_cells_pass(name):
    print(f"checking the built {name}")
    report = run(built(name))
    assert report.passed
