"""Exact centroids of the bandpass mirrors"""
import collections
from pathlib import Path

import klayout.db as db
import pytest

from rufmatch import place, tech
from rufmatch.place import Region
from rufmatch.primitives import current_mirror
from rufmatch.primitives.current_mirror import PMOS_MODELS, mirror_group
from rufmatch.route import Pin, Sketch

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bandpass.gds"

# Source and drain reach of a stand-in unit past its gate length, in nm
END_REACH = 680


class StandIn:
    """A unit with the sizes the rows need, for use without the kit's PCells."""

    def __init__(self, model, w, l):
        self.model, self.w, self.l = model, tech.nm(w), tech.nm(l)
        self.length = self.l + END_REACH
        self.oxide = (0, 0)
        self.cell = self

    def cell_index(self):
        return 0

    @property
    def hv(self):
        return self.model in current_mirror.HV_MODELS

    @property
    def pmos(self):
        return self.model in PMOS_MODELS


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setattr(current_mirror.UnitCell, "get",
                        classmethod(lambda cls, layout, model, w, l, ng=1: StandIn(model, w, l)))


def centroids(labels):
    """Sums of x, y and the count of each device's label points."""
    found = {}
    for device, x, y in labels:
        entry = found.setdefault(device, [0, 0, 0])
        entry[0] += x
        entry[1] += y
        entry[2] += 1
    return found


def assert_one_centroid(labels, names):
    found = centroids(labels)
    x0, y0, n0 = found[names[0]]
    for name in names:
        x, y, n = found[name]
        print(f"  {name}: {n} units, centroid ({x / n:.3f}, {y / n:.3f}) nm")
        assert x * n0 == x0 * n and y * n0 == y0 * n, name


def assert_one_pitch(values, what):
    levels = sorted(set(values))
    steps = {b - a for a, b in zip(levels, levels[1:])}
    print(f"  {what}: {len(levels)} levels, steps {sorted(steps)} nm")
    assert len(steps) <= 1, what
    return levels


def placed_region(design, kind, row_width):
    """The bandpass region of one device kind, built with stand-in units and placed."""
    block = design["bandpass"]
    pmos = kind == "pmos"
    devices = [d for d in block["devices"] if (d["model"] in PMOS_MODELS) == pmos]
    rail = "vdd" if pmos else "vss"
    rows, held = place.device_rows(None, devices, rail, "bottom" if pmos else "top", row_width, block["matched"])
    region = Region(kind, "ntap" if pmos else "ptap", rail, rows, "bottom" if pmos else "top", held)
    region.place(Sketch(), 0, 0, {gap: sorted(nets) for gap, nets in region.gap_nets().items()})
    return region, held


@pytest.mark.parametrize("row_width", [55000, 85000, 140000])
def test_placed_mirror_rows_hold_one_centroid(design, stand_in, row_width):
    matched = design["bandpass"]["matched"]
    for kind in ("pmos", "nmos"):
        region, held = placed_region(design, kind, row_width)
        labels = region.labels()
        print(f"{kind} rows of {row_width / 1000:.0f} um: {len(region.rows)} rows, held gaps {held}")
        for names in matched:
            if {device for device, _, _ in labels} >= set(names):
                assert_one_centroid(labels, names)
                mirror = [(x, y) for device, x, y in labels if device in names]
                levels = assert_one_pitch([y for _, y in mirror], "rows")
                assert_one_pitch([x for x, _ in mirror], "segments")

                # expect an odd grid where a count is odd
                counts = {d["name"]: d["units"] for d in design["bandpass"]["devices"] if d["name"] in names}
                if any(n % 2 for n in counts.values()):
                    assert len(levels) % 2 == 1


def test_spare_places_are_whole_units(design, stand_in):
    devices = [d for d in design["bandpass"]["devices"] if d["group"] == "pmirror"]
    series = devices[0]["series"]
    groups = mirror_group(None, "pmirror", devices, "bottom", 1, "vdd", rows=5, exact=True)
    print(f"pmirror in 5 rows: {[len(group.slots) for group in groups]} slots")
    assert len({len(group.slots) for group in groups}) == 1

    # count the runs of dummy segments in each row: one segment at each end, whole units in between
    spare = 0
    for group in groups:
        flags = [slot.dummy for slot in group.slots]
        runs, length = [], 0
        for flag in flags + [False]:
            if flag:
                length += 1
            elif length:
                runs.append(length)
                length = 0
        print(f"  dummy runs {runs}")
        assert flags[0] and flags[-1]
        assert runs[0] % series == 1 and runs[-1] % series == 1
        assert all(run % series == 0 for run in runs[1:-1])
        spare += (sum(runs) - 2) // series
    assert spare == 5 * 9 - sum(d["units"] for d in devices)

    # expect every segment of every unit
    found = collections.Counter(slot.device for group in groups for slot in group.slots if not slot.dummy)
    assert found == {d["name"]: d["units"] * series for d in devices}


def test_exact_group_needs_one_unit_size(design, stand_in):
    devices = [dict(d) for d in design["bandpass"]["devices"] if d["group"] == "pmirror"]
    devices[-1]["series"] += 1
    with pytest.raises(ValueError):
        mirror_group(None, "pmirror", devices, "bottom", 1, "vdd", rows=5, exact=True)


@pytest.mark.parametrize("ratio,odd,rows", [(0.3, True, 1), (1.9, True, 1), (2.0, True, 3), (4.2, True, 5),
                                            (8.2, True, 9), (0.3, False, 1), (2.4, False, 2), (4.6, False, 5)])
def test_mirror_rows_take_odd_counts(ratio, odd, rows):
    assert place.mirror_rows(ratio, odd) == rows


class FakeRow:
    def __init__(self, pins):
        self.empty = False
        self.pins = pins


def test_held_gaps_take_the_tallest_height():
    rows = [FakeRow([("bottom", Pin(net, 0, 0, None, 1)) for net in nets]) for nets in (["a", "b", "c"], ["a"], [], [])]
    region = Region("test", "ntap", "vdd", rows, "bottom", held=[[1, 2]])
    padded = region.padded({1: ["a", "b", "c"], 2: ["a"]})
    print(f"padded tracks: {padded}")
    assert padded == {1: ["a", "b", "c"], 2: [None, None, "a"]}

    # expect an unheld gap and a gap without pins left alone or opened
    assert region.padded({1: ["a"], 2: ["a", "b"], 3: ["x"]}) == {1: [None, "a"], 2: ["a", "b"], 3: ["x"]}
    assert region.padded({1: ["a", "b"]}) == {1: ["a", "b"], 2: [None, None]}


def test_held_gap_outside_the_rows_fails():
    rows = [FakeRow([]), FakeRow([])]
    for gaps in ([0], [2], [1, 5]):
        with pytest.raises(ValueError):
            Region("test", "ntap", "vdd", rows, "bottom", held=[gaps])


@pytest.mark.parametrize("shift", [1, -1])
def test_centroid_check_catches_one_nm(shift):
    labels = [("A", 0, 0), ("A", 10, 10), ("B", 5, 5)]
    place.check_centroids([["A", "B"], ["B", "A"]], labels)
    moved = labels[:2] + [("B", 5 + shift, 5)]
    for names in (["A", "B"], ["B", "A"]):
        print(f"B moved by {shift} nm, group {names}")
        with pytest.raises(ValueError):
            place.check_centroids([names], moved)


def test_centroid_check_fails_without_units():
    with pytest.raises(ValueError):
        place.check_centroids([["A", "B"]], [("A", 0, 0)])


def test_matched_group_must_be_a_whole_layout_group(design):
    devices = design["bandpass"]["devices"]
    place.check_matched(design["bandpass"]["matched"], devices)
    for names in (["MP0", "MP1", "MP2"], ["MP0", "MP1", "MP2", "MP3", "MN0"], ["MP0", "MP1", "MP2", "MP3", "MX9"]):
        print(f"matched {names} must fail")
        with pytest.raises(ValueError):
            place.check_matched([names], devices)


def built_labels():
    """(device, x, y) of each unit label in the built bandpass, in nm."""
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run make first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    index = layout.find_layer(*tech.layer("TEXT"))
    assert index is not None, "no TEXT layer in the built bandpass"
    return [(shape.text.string, shape.text.x, shape.text.y) for shape in top.shapes(index).each() if shape.is_text()]


def test_built_mirrors_hold_one_centroid(design):
    labels = built_labels()
    block = design["bandpass"]
    series = {d["name"]: d["units"] * d.get("series", 1) for d in block["devices"]}
    print(f"built bandpass: {len(labels)} unit labels")
    for names in block["matched"]:
        found = centroids(labels)
        assert {name: found.get(name, [0, 0, 0])[2] for name in names} == {name: series[name] for name in names}
        assert_one_centroid(labels, names)


def test_built_mirrors_sit_on_one_grid(design):
    labels = built_labels()
    block = design["bandpass"]
    for names in block["matched"]:
        mirror = [(x, y) for device, x, y in labels if device in names]
        print(f"{' '.join(names)}:")
        rows = assert_one_pitch([y for _, y in mirror], "rows")
        segments = assert_one_pitch([x for x, _ in mirror], "segments")
        series = {d["series"] for d in block["devices"] if d["name"] in names}.pop()
        columns = (len(segments) + series - 1) // series
        print(f"  grid {len(rows)} x {columns} units")

        # expect odd rows and columns where a count is odd
        if any(d["units"] % 2 for d in block["devices"] if d["name"] in names):
            assert len(rows) % 2 == 1 and columns % 2 == 1
