"""Readers and deck writers of the model's speed and bank runs"""
import pytest

from rufmatch.views import speed
from rufmatch.views.speed import SpeedError

DECK = """* tone
vdd vdd 0 1.2
.control
let stop = 1e-3
tran 1e-5 $&stop 0 1e-5
print out_v
.endc
.end
"""

CARD = ".model bank_{i} rufmatch_channel\n+ vt=0.025\n"


def stamp(*nanoseconds):
    return "".join(f"{value} 1000 {k + 3}\n" for k, value in enumerate(nanoseconds))


def test_the_header_names_every_corner_file(tmp_path):
    for _, name, _ in speed.CORNER_LINES:
        (tmp_path / name).write_text("* model\n")
    text = speed.tt_header(tmp_path)
    print(text)
    assert text.startswith("* tt\n")
    assert f".lib {tmp_path / 'cornerMOSlv.lib'} mos_tt" in text
    assert f".lib {tmp_path / 'cornerDIO.lib'} dio_tt" in text
    assert f".include {tmp_path / 'sg13g2_bondpad.lib'}" in text
    assert text.count(".temp 27\n") == 1 and text.count(".param vdd=1.2\n") == 1


def test_a_missing_model_file_fails(tmp_path):
    for _, name, _ in speed.CORNER_LINES[1:]:
        (tmp_path / name).write_text("* model\n")
    with pytest.raises(SpeedError, match="cornerMOSlv.lib"):
        speed.tt_header(tmp_path)


def test_the_transient_is_paused_and_stamped():
    text = speed.stamped(DECK)
    print(text)
    lines = text.splitlines()
    tran = lines.index("tran 1e-5 $&stop 0 1e-5")
    assert lines[tran - 2:tran] == ["shell sh stamp.sh cpu_start.txt", "stop when time > 0"]
    assert lines[tran + 1:tran + 5] == ["shell sh stamp.sh cpu_first.txt", "delete all", "resume",
                                        "shell sh stamp.sh cpu_end.txt"]
    assert "rusage trantime" in lines and "rusage tranpoints" in lines and "print speed_end_s" in lines
    assert lines[-3:] == ["print out_v", ".endc", ".end"]


@pytest.mark.parametrize("deck, problem", [
    (DECK.replace("tran 1e-5", "op\n*"), "one transient line, this one has 0"),
    (DECK.replace("print out_v", "tran 1e-5 1e-3"), "one transient line, this one has 2"),
    (DECK.replace(".control\n", ""), "one .control section"),
    (DECK.replace("vdd vdd 0 1.2", "vdd vdd 0 1.2\n.control\n.endc"), "one .control section"),
])
def test_a_deck_without_one_transient_in_its_control_fails(deck, problem):
    with pytest.raises(SpeedError, match=problem):
        speed.stamped(deck)


def test_a_transient_outside_the_control_section_fails():
    deck = DECK.replace("vdd vdd 0 1.2", "tran 1e-5 1e-3").replace("tran 1e-5 $&stop 0 1e-5\n", "")
    with pytest.raises(SpeedError, match="outside"):
        speed.stamped(deck)


def test_a_stamp_sums_its_threads():
    assert speed.stamp_seconds(stamp(1_500_000_000, 250_000_000)) == pytest.approx(1.75)


@pytest.mark.parametrize("text", ["", "\n\n", "12 34\n", "12 34 5x\n", "1.5 3 4\n", "cat: no such file\n",
                                  stamp(10) + "garbled\n"])
def test_a_garbled_or_empty_stamp_fails(text):
    with pytest.raises(SpeedError):
        speed.stamp_seconds(text)


def test_the_spans_lie_between_the_stamps():
    operating, transient = speed.spans([1.0, 1.25, 4.0])
    assert operating == pytest.approx(0.25) and transient == pytest.approx(2.75)


@pytest.mark.parametrize("seconds", [[1.0, 1.0, 2.0], [1.0, 2.0, 2.0], [2.0, 1.0, 3.0], [1.0, 3.0, 2.0]])
def test_stamps_that_do_not_grow_fail(seconds):
    with pytest.raises(SpeedError, match="do not grow"):
        speed.spans(seconds)


def test_the_stamps_of_a_folder_are_read(tmp_path):
    for name, value in zip(speed.STAMPS, (100_000_000, 200_000_000, 1_200_000_000)):
        (tmp_path / name).write_text(stamp(value))
    assert speed.cpu_seconds(tmp_path) == pytest.approx((0.1, 1.0))


def test_a_missing_stamp_fails(tmp_path):
    for name in speed.STAMPS[:2]:
        (tmp_path / name).write_text(stamp(1))
    with pytest.raises(SpeedError, match="cpu_end.txt"):
        speed.cpu_seconds(tmp_path)


LOG = "No. of Data Rows : 3410\nTransient analysis time = 0.039303\nTransient timepoints = 3411\n"


def test_the_elapsed_time_and_points_are_read():
    assert speed.usage(LOG) == {"elapsed_s": pytest.approx(0.039303), "points": 3411}


@pytest.mark.parametrize("log, problem", [
    ("No. of Data Rows : 3410\n", "0 lines 'Transient analysis time"),
    (LOG + "Transient analysis time = 2\n", "2 lines 'Transient analysis time"),
    (LOG.replace("0.039303", "fast"), "0 lines 'Transient analysis time"),
    (LOG.replace("= 3411", "= 3411 points"), "0 lines 'Transient timepoints"),
    (LOG.replace("= 3411", "= 0"), "without time points"),
])
def test_a_log_without_one_elapsed_time_or_count_fails(log, problem):
    with pytest.raises(SpeedError, match=problem):
        speed.usage(log)


def test_a_transient_at_its_stop_passes_and_one_short_of_it_fails():
    speed.reached(0.0287535, 30 / 1043.35)
    for end in (0.028, 0.0288, float("nan")):
        with pytest.raises(SpeedError, match="ended"):
            speed.reached(end, 30 / 1043.35)


def test_printed_figures_are_read_and_a_missing_or_repeated_one_fails():
    lines = ["Doing analysis at TEMP = 27.000000", "out_rest_0 = 3.86e-01",
             "out_rise_0 =  1.2e-03 from= 2e-02 to= 1e-01", "out_rise_0 = 1.2e-03"]
    assert speed.printed(lines, ["out_rest_0", "out_rise_0"]) == {"out_rest_0": 0.386, "out_rise_0": 0.0012}
    with pytest.raises(SpeedError, match="out_rest_1"):
        speed.printed(lines, ["out_rest_1"])
    with pytest.raises(SpeedError, match="twice"):
        speed.printed([*lines, "out_rest_0 = 0.4"], ["out_rest_0"])
    with pytest.raises(SpeedError, match="not finite"):
        speed.printed(["out_rest_0 = nan"], ["out_rest_0"])


def bank(count=3, **changes):
    values = dict(cards=[(f"bank_{i}", CARD.format(i=i)) for i in range(count)], ibias=[1e-9 * (i + 1) for i in
                  range(count)], source="biin 0 sense i = pwl(time, 0,0, 1e-5,1e-10)", osdi="channel.osdi",
                  step=1e-5, settle=0.02, stop=0.1)
    values.update(changes)
    return speed.bank_deck(**values)


def test_each_channel_of_the_bank_has_its_card_bias_and_bp_node():
    text = bank()
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[-2:] == [".endc", ".end"]
    assert lines.count("biin 0 sense i = pwl(time, 0,0, 1e-5,1e-10)") == 1
    assert "vsense sense bp0 0" in lines
    for i in range(3):
        assert f".model bank_{i} rufmatch_channel" in lines
        assert f"ibias{i} ibias{i} 0 dc {1e-9 * (i + 1):.10g}" in lines
        assert f"nchan{i} vdd 0 ibias{i} bp{i} out{i} bank_{i}" in lines
        assert f"meas tran out_rise_{i} avg rise_{i} from=0.02 to=0.1" in lines
        assert f"print out_rest_{i}" in lines and f"print out_rise_{i}" in lines
    assert [line for line in lines if line.startswith("f")] == ["f1 0 bp1 vsense 1", "f2 0 bp2 vsense 1"]
    assert "tran 1e-05 0.1 0 1e-05" in lines
    assert any(line.startswith("pre_osdi ") and line.endswith("channel.osdi") for line in lines)
    assert lines.index(".control") > max(k for k, line in enumerate(lines) if line.startswith("nchan"))


def test_the_bank_deck_takes_the_stamps():
    text = speed.stamped(bank())
    assert "stop when time > 0" in text and "shell sh stamp.sh cpu_end.txt" in text


@pytest.mark.parametrize("changes, problem", [
    ({"cards": []}, "one bias for each"),
    ({"ibias": [1e-9, 2e-9]}, "one bias for each"),
    ({"ibias": [1e-9, 0.0, 3e-9]}, "positive current"),
    ({"ibias": [1e-9, float("inf"), 3e-9]}, "positive current"),
    ({"ibias": [1e-9, True, 3e-9]}, "positive current"),
    ({"ibias": [1e-9, "1n", 3e-9]}, "positive current"),
    ({"settle": 0.2}, "step < settle < stop"),
    ({"step": 0.0}, "step < settle < stop"),
    ({"step": 0.05}, "step < settle < stop"),
])
def test_a_bank_with_missing_or_bad_values_fails(changes, problem):
    with pytest.raises(SpeedError, match=problem):
        bank(**changes)


def test_the_bank_names_pair_each_rest_with_its_rise():
    assert speed.bank_names(2) == ["out_rest_0", "out_rise_0", "out_rest_1", "out_rise_1"]
