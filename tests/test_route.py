"""Channel router tests"""
import klayout.db as db
import pytest

from rufmatch import tech
from rufmatch.route import Channel, Pin, Sketch, channel_height, track_order


def merged(sketch, name):
    region = db.Region()
    for key, box, _ in sketch.boxes:
        if key == tech.layer(name):
            region.insert(box)
    return region.merged()


def test_channel_joins_pins_above_and_below():
    sketch = Sketch()
    channel = Channel("test")
    channel.place(0, ["a", "b"])
    channel.add(Pin("a", 0, 3000, "top", 2))
    channel.add(Pin("a", 4000, -1000, "bottom", 4))
    channel.add(Pin("b", 2000, 3000, "top", 2))
    channel.add(Pin("b", 2000, -1000, "bottom", 4))
    channel.draw(sketch, {})
    print(f"tracks: {channel.tracks}")

    # expect one Metal3 track per net, and no two nets touching on one layer
    assert merged(sketch, "Metal3").count() == 2
    for name in ("Metal2", "Metal3", "Metal4"):
        for key, box, net in sketch.boxes:
            if key == tech.layer(name):
                assert not sketch.clash(name, box, net), (name, box, net)


def test_single_pin_fails():
    sketch = Sketch()
    channel = Channel("test")
    channel.place(0, ["a"])
    channel.add(Pin("a", 0, 3000, "top", 2))
    with pytest.raises(ValueError):
        channel.draw(sketch, {})


def test_spine_counts_as_an_end():
    sketch = Sketch()
    channel = Channel("test")
    channel.place(0, ["a"])
    channel.add(Pin("a", 0, 3000, "top", 2))
    channel.draw(sketch, {"a": 5000})
    assert merged(sketch, "Metal3").bbox().right == 5150


def test_channel_height_grows_per_track():
    assert channel_height(2) - channel_height(1) == channel_height(3) - channel_height(2) > 0


def test_apart_nets_take_the_ends_with_space():
    sides = {"a": {"top": 2, "bottom": 0}, "b": {"top": 0, "bottom": 3}}
    order = track_order(["a", "b", "c", "d"], {"a", "b"}, sides)
    print(f"order: {order}")
    assert order == ["b", None, "c", "d", None, "a"]


def test_shield_joins_when_nothing_lies_between():
    order = track_order(["a", "b"], {"a", "b"}, {}, shield="g")
    assert order == ["a", None, "g", None, "b"]
    with pytest.raises(ValueError):
        track_order(["a", "b"], {"a", "b"}, {})


def test_empty_track_keeps_its_place():
    channel = Channel("test")
    channel.place(0, ["a", None, "b"])
    assert channel.tracks["b"] - channel.tracks["a"] == 2 * (channel_height(2) - channel_height(1))


def test_single_pin_runs_to_its_end():
    sketch = Sketch()
    channel = Channel("test")
    channel.place(0, ["a"])
    channel.add(Pin("a", 0, 3000, "top", 2))
    print("a single pin with an end at 5000 nm")
    channel.draw(sketch, {}, {"a": 5000})
    assert merged(sketch, "Metal3").bbox().right == 5150
    assert merged(sketch, "Via3").is_empty()


def test_end_leaves_a_track_of_two_pins_alone():
    sketch = Sketch()
    channel = Channel("test")
    channel.place(0, ["a"])
    channel.add(Pin("a", 0, 3000, "top", 2))
    channel.add(Pin("a", 2000, 3000, "top", 2))
    print("two pins and an end at 5000 nm")
    channel.draw(sketch, {}, {"a": 5000})
    assert merged(sketch, "Metal3").bbox().right == 2150


def test_sketch_writes_a_pad_drawn_twice_once():
    print("drawing one Metal2 pad twice and a via stack whose pads meet on Metal2, then writing the cell")
    sketch = Sketch()
    sketch.pad(2, 1000, 1000, 2, net="a")
    sketch.pad(2, 1000, 1000, 2, net="a")
    sketch.stack(5000, 1000, 1, 3, net="b")
    sketch.text("Metal2", "pin", "a", 1000, 1000)
    sketch.text("Metal2", "pin", "a", 1000, 1000)
    layout = db.Layout()
    cell = layout.create_cell("twice")
    sketch.emit(cell)

    # expect each pad once: the drawn one, and the two stack pads on Metal2 as one
    metal2 = layout.find_layer(*tech.layer("Metal2"))
    boxes = [shape.box for shape in cell.shapes(metal2).each()]
    print(f"Metal2 shapes written: {len(boxes)} of {sum(key == tech.layer('Metal2') for key, _, _ in sketch.boxes)} drawn")
    assert len(boxes) == len(set((b.left, b.bottom, b.right, b.top) for b in boxes)) == 2
    texts = layout.find_layer(*tech.layer("Metal2", "pin"))
    assert len(list(cell.shapes(texts).each(db.Shapes.STexts))) == 1
