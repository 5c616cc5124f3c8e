"""Block layout routine"""
import copy

import pytest

from rufmatch import place


def channel_block(design):
    """A copy of the channel's schematic from the design file."""
    if "channel" not in design:
        pytest.fail("the design file has no channel block")
    return copy.deepcopy(design["channel"])


def test_matched_group_split_over_layout_groups_fails(design, tmp_path):
    block = channel_block(design)
    for device in block["devices"]:
        if device["name"] == "T5":
            device["group"] = "T5"
    out = tmp_path / "channel.gds"
    print("draw the channel with T5 in a layout group of its own, apart from T1")
    with pytest.raises(ValueError, match="not one whole layout group"):
        place.draw_block(block, "channel", str(out), widths=(50000,))
    assert not out.exists()


def test_matched_group_of_part_of_a_layout_group_fails(design, tmp_path):
    block = channel_block(design)
    block["matched"][0] = ["MP0", "MP1", "MP2", "MP3", "T6"]
    print("draw the channel with MPK left out of the PMOS mirror's matched group")
    with pytest.raises(ValueError, match="not one whole layout group"):
        place.draw_block(block, "channel", str(tmp_path / "channel.gds"), widths=(50000,))


@pytest.mark.parametrize("name,bulk", [("MR1", "out"), ("T2", "bp")])
def test_two_bulk_nets_of_one_type_fail(design, tmp_path, name, bulk):
    block = channel_block(design)
    for device in block["devices"]:
        if device["name"] == name:
            device["b"] = bulk
    print(f"draw the channel with {name}'s bulk on {bulk}")
    with pytest.raises(ValueError, match="one bulk net per device type"):
        place.draw_block(block, "channel", str(tmp_path / "channel.gds"), widths=(50000,))


@pytest.mark.parametrize("net,message", [("bp", "is a port"), ("nokit_net", "reaches no device")])
def test_named_net_must_be_internal(design, tmp_path, net, message):
    print(f"name net {net} in the channel")
    with pytest.raises(ValueError, match=message):
        place.draw_block(channel_block(design), "channel", str(tmp_path / "channel.gds"), widths=(50000,),
                         names=("r", net))


def test_no_row_width_fails(design, tmp_path):
    print("draw the channel with no row width to try")
    with pytest.raises(ValueError, match="no row width"):
        place.draw_block(channel_block(design), "channel", str(tmp_path / "channel.gds"), widths=())


def test_mirror_row_count_moves_to_one_that_fills(design):
    devices = [d for d in channel_block(design)["devices"] if d["group"] == "pmirror"]
    counts = {d["name"]: d["units"] for d in devices}
    print(f"channel PMOS mirror {counts}: 11 rows has no exact array, 9 and 13 have")
    assert place.fillable_rows(counts, 11, True) == 9
    assert place.fillable_rows(counts, 9, True) == 9
    assert place.fillable_rows(counts, 13, True) == 13


@pytest.mark.parametrize("counts,rows", [({"A": 1, "B": 9}, 5), ({"A": 5, "B": 11}, 1)])
def test_mirror_row_count_takes_the_only_neighbour_that_fills(counts, rows):
    print(f"{counts} from 3 rows: only {rows} rows fill")
    assert place.fillable_rows(counts, 3, True) == rows


def test_mirror_no_row_count_fills():
    print("two lone units cannot both take the centre")
    with pytest.raises(ValueError, match="no exact array"):
        place.fillable_rows({"A": 1, "B": 1}, 1, True)


class Named:
    def __init__(self, name):
        self.name = name


class FakeRow:
    def __init__(self, *names):
        self.empty = False
        self.pins = []
        self.groups = [Named(name) for name in names]


def region(rows, held=()):
    return place.Region("test", "ptap", "vss", rows, "top", held)


def test_arrangement_tells_rows_apart():
    first = region([FakeRow("a.1", "b"), FakeRow("a.2")], [[1]])
    print("the same rows and held gaps give one key")
    assert place.arrangement([first]) == place.arrangement([region([FakeRow("a.1", "b"), FakeRow("a.2")], [[1]])])

    # expect a key apart for other orders, rows and held gaps
    others = [region([FakeRow("b", "a.1"), FakeRow("a.2")], [[1]]),
              region([FakeRow("a.2"), FakeRow("a.1", "b")], [[1]]),
              region([FakeRow("a.1"), FakeRow("a.2", "b")], [[1]]),
              region([FakeRow("a.1", "b"), FakeRow("a.2")])]
    for other in others:
        print(f"  rows {[[g.name for g in row.groups] for row in other.rows]}, held {other.held}")
        assert place.arrangement([first]) != place.arrangement([other])
        assert place.arrangement([first, other]) != place.arrangement([other, first])
