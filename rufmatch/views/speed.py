"""Speed and bank runs of the channel model"""
import math
import re
import resource
import shutil
import subprocess
from pathlib import Path

from rufmatch import consonant_bench, consonants, powerup, shift, spice
from rufmatch.views import model

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "build" / "sizing" / "channel.json"
OSDI = ROOT / "build" / "views" / "channel.osdi"
CARDS = ROOT / "build" / "views" / "veriloga" / "channel.inc"
TONE_BENCH = ROOT / "benches" / "tone.sp"
CONFIG = ROOT / "signoff" / "channel.toml"
OUT = ROOT / "build" / "model_speed"

# Card of the model at tt, and the consonant of the bank
CARD = "channel_tt"
CONSONANT = "KA (initial)"

# Corner lines of a tt header, as signoff writes them
CORNER_LINES = (("lib", "cornerMOSlv.lib", "mos_tt"), ("lib", "cornerMOShv.lib", "mos_tt"),
                ("lib", "cornerRES.lib", "res_typ"), ("lib", "cornerCAP.lib", "cap_typ"),
                ("lib", "cornerHBT.lib", "hbt_typ"), ("lib", "cornerDIO.lib", "dio_tt"),
                ("include", "sg13g2_bondpad.lib", None))

# Tolerances of the bank, as the model's decks set them
BANK_OPTIONS = ".options reltol=1e-5 abstol=1e-15"

# Files of the CPU stamps: before the transient, after its first step, and at its end
STAMPS = ("cpu_start.txt", "cpu_first.txt", "cpu_end.txt")

# Find the ngspice process above the shell that ngspice's shell command starts, and copy the schedstat line of
# each of its threads, whose first field is the nanoseconds that thread ran on a processor. ngspice's own
# rusage times are elapsed seconds in this build, so they keep counting while another process holds the core.
STAMP_SCRIPT = """pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        cat /proc/$pid/task/*/schedstat > "$1"
        exit 0
    fi
    pid=$(sed 's/.*) //' /proc/$pid/stat | cut -d ' ' -f 2)
done
exit 1
"""

# A transient line of a control section
TRAN_LINE = re.compile(r"^\s*tran\s", re.IGNORECASE)

# Lines of ngspice's rusage on the transient: its elapsed seconds and its time points
USAGE = {"elapsed_s": "Transient analysis time", "points": "Transient timepoints"}

# Relative distance of the transient's last point from its stop time; the decks write the stop to six digits
END_TOLERANCE = 1e-5


class SpeedError(RuntimeError):
    """A run of the benchmark that cannot give its figures."""


def say(text):
    print(f"model-speed: {text}", flush=True)


def tt_header(models):
    """A header at tt, 27 C and 1.2 V on the kit's model folder; a missing model file fails."""
    lines = ["* tt"]
    for kind, name, section in CORNER_LINES:
        path = Path(models) / name
        if not path.is_file():
            raise SpeedError(f"model file {name} is missing from the kit")
        lines.append(f".lib {path} {section}" if kind == "lib" else f".include {path}")
    return "\n".join([*lines, ".temp 27", ".param vdd=1.2"]) + "\n"


def stamped(text):
    """A deck whose one transient pauses after its first step, with a CPU stamp before it, at the pause and at
    its end, then ngspice's rusage of it and its last time point."""
    lines = text.splitlines()
    control = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise SpeedError("a timed deck needs one .control section")
    found = [k for k, line in enumerate(lines) if TRAN_LINE.match(line)]
    if len(found) != 1:
        raise SpeedError(f"a timed deck needs one transient line, this one has {len(found)}")
    k = found[0]
    if k < control[0]:
        raise SpeedError("the transient line of a timed deck lies outside its .control section")

    # pause after the first step, which follows the transient's own operating point. delete all clears the
    # breakpoint, which would otherwise stop the resumed run again at its next step.
    timed = [f"shell sh stamp.sh {STAMPS[0]}", "stop when time > 0", lines[k], f"shell sh stamp.sh {STAMPS[1]}",
             "delete all", "resume", f"shell sh stamp.sh {STAMPS[2]}", "rusage trantime", "rusage tranpoints",
             "let speed_end_s = time[length(time)-1]", "print speed_end_s"]
    return "\n".join([*lines[:k], *timed, *lines[k + 1:]]) + "\n"


def stamp_seconds(text, where="a stamp"):
    """Processor seconds of every thread of a stamp; an empty or garbled stamp fails."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise SpeedError(f"{where} is empty")
    total = 0
    for row in rows:
        if len(row) != 3 or not all(field.isdigit() for field in row):
            raise SpeedError(f"{where} holds a line that is not a schedstat line: {' '.join(row)!r}")
        total += int(row[0])
    return total * 1e-9


def cpu_seconds(folder):
    """Processor seconds of a timed run's operating point and first step, and of the rest of its transient."""
    seconds = []
    for name in STAMPS:
        path = Path(folder) / name
        if not path.is_file():
            raise SpeedError(f"the run in {folder} wrote no CPU stamp {name}")
        seconds.append(stamp_seconds(path.read_text(), f"the stamp {path.name} of {folder}"))
    return spans(seconds)


def spans(seconds):
    """The two spans between three stamps, each of which must be positive."""
    start, first, end = seconds
    if not (first > start and end > first):
        raise SpeedError(f"the CPU stamps do not grow: {start:.6g}, {first:.6g}, {end:.6g} s")
    return first - start, end - first


def usage(text):
    """ngspice's elapsed seconds and time points of the one transient of a log."""
    found = {}
    for name, label in USAGE.items():
        values = re.findall(rf"^{label} = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise SpeedError(f"the log holds {len(values)} lines '{label} = ...', not one")
        found[name] = float(values[0])
    if not found["points"] > 0:
        raise SpeedError("the log shows a transient without time points")
    return found


def reached(end, stop):
    """Refuse a transient whose last point lies short of its stop time."""
    if not (math.isfinite(end) and stop > 0 and abs(end - stop) <= END_TOLERANCE * stop):
        raise SpeedError(f"the transient ended at {end:.9g} s, not at its stop {stop:.9g} s")


def printed(lines, names):
    """The named figures of printed 'name = value' lines; a repeated, missing or non-finite one fails."""
    try:
        return shift.figures([line.strip() for line in lines if spice.FIGURE.match(line)], names)
    except shift.ShiftError as error:
        raise SpeedError(str(error)) from None


def bank_deck(cards, ibias, source, osdi, step, settle, stop):
    """A deck of one model instance per card, each with its own bias sink and bp node, the first bp fed by
    source through a sensing source and the others by copies of its current, printing each output's rest value
    and its mean over the window from settle to stop."""
    if not cards or len(cards) != len(ibias):
        raise SpeedError(f"a bank needs one bias for each of its cards, not {len(ibias)} for {len(cards)}")
    if not (0 < step < settle < stop):
        raise SpeedError(f"a bank run needs 0 < step < settle < stop: {step!r}, {settle!r}, {stop!r}")
    for current in ibias:
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not (math.isfinite(current)
                                                                                     and current > 0):
            raise SpeedError(f"a bias of the bank is not a positive current: {current!r}")
    lines = [f"* bank of {len(cards)} channel models under one input", BANK_OPTIONS, "vdd vdd 0 1.2",
             source, "vsense sense bp0 0"]
    for i, (name, text) in enumerate(cards):
        lines += [text.rstrip("\n"), f"ibias{i} ibias{i} 0 dc {ibias[i]:.10g}",
                  f"nchan{i} vdd 0 ibias{i} bp{i} out{i} {name}"]
        if i:
            lines.append(f"f{i} 0 bp{i} vsense 1")
    lines += [".control", f"pre_osdi {Path(osdi).resolve()}", f"tran {step:.10g} {stop:.10g} 0 {step:.10g}"]

    # average each output less its rest value, because meas keeps seven digits of its result
    for i in range(len(cards)):
        lines += [f"let out_rest_{i} = v(out{i})[0]", f"let rise_{i} = v(out{i}) - out_rest_{i}",
                  f"meas tran out_rise_{i} avg rise_{i} from={settle:.10g} to={stop:.10g}",
                  f"print out_rest_{i}", f"print out_rise_{i}"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def bank_names(count):
    return [name for i in range(count) for name in (f"out_rest_{i}", f"out_rise_{i}")]


def fresh(folder):
    """An empty run folder, so that no stamp of an earlier run is read as this one's."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "stamp.sh").write_text(STAMP_SCRIPT)
    return folder


def need(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise SpeedError(f"{Path(path).relative_to(ROOT)} is missing: run make first")


def extract(out=OUT):
    """The extracted netlist of the channel, written by signoff into the benchmark's folder."""
    if shutil.which("signoff") is None:
        raise SpeedError("signoff is not on the path")
    # extract into the benchmark's folder, with signoff's logs beside it
    target = out / "extracted"
    command = ["signoff", "extract", str(CONFIG.relative_to(ROOT)), "channel", "--to",
               str(target.relative_to(ROOT)), "--out", str((out / "extract").relative_to(ROOT))]
    say(" ".join(command))
    result = subprocess.run(command, cwd=ROOT)
    netlist = target / "channel.spice"
    if result.returncode != 0:
        raise SpeedError(f"signoff extract failed (exit {result.returncode})")
    if not netlist.is_file():
        raise SpeedError(f"signoff extract wrote no {netlist.relative_to(ROOT)}")
    return netlist


def header(out=OUT):
    path = out / "header" / "tt.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(tt_header(spice.model_dir()))
    return path


def spice_run(deck, folder, name):
    """Run a deck on one thread in its folder, printing ten digits, and return ngspice's output."""
    spice.write_init(folder, [spice.NO_FALLBACK, "set numdgt=10"])
    try:
        return spice.execute(deck, folder, name)
    except spice.SpiceError as error:
        raise SpeedError(str(error)) from None


def model_tone(amplitude, out=OUT):
    """Figures, processor seconds and rusage of the model's tone at tt."""
    need(OSDI, CARDS)
    folder = fresh(out / "model")
    try:
        text = model.deck("tone", CARDS, CARD, OSDI, amplitude=amplitude)
    except model.ModelError as error:
        raise SpeedError(str(error)) from None
    say(f"ngspice: the model's tone deck ({CARD}) in {folder.relative_to(ROOT)}")
    output = spice_run(stamped(text), folder, "tone")
    found = printed(output.splitlines(), [*model.FIGURES["tone"], "speed_end_s"])
    return found, cpu_seconds(folder), usage(output)


def channel_tone(amplitude, netlist, header_path, out=OUT):
    """Figures, processor seconds and rusage of the extracted channel's tone bench at tt, ramped and solved on
    its own."""
    # write the bench at the design's amplitude, its transient stamped
    folder = fresh(out / "channel")
    bench = folder / "tone.sp"
    try:
        bench.write_text(stamped(shift.tone_text(TONE_BENCH.read_text(), amplitude)))
    except (OSError, shift.ShiftError) as error:
        raise SpeedError(f"cannot write the channel's tone bench: {error}") from None
    say(f"powerup: the channel's tone bench on {netlist.relative_to(ROOT)} in {folder.relative_to(ROOT)}")
    try:
        lines = powerup.solve(bench, header_path, netlist, folder, "channel", cache=None)
    except powerup.PowerUpError as error:
        raise SpeedError(str(error)) from None

    # read the figures, the stamps and the solve's log
    names = ("out_start_v", "out_early_v", "out_late_v", "out_max_v", "out_min_v", "speed_end_s")
    found = printed(lines, names)
    log = folder / "solve.out"
    if not log.is_file():
        raise SpeedError(f"the solve wrote no log {log.relative_to(ROOT)}")
    return found, cpu_seconds(folder), usage(log.read_text())


def bank_run(design, out=OUT):
    """Centre frequencies and rectified means of the bank under KA (initial) at tt, the processor seconds of its
    transient, its rusage, and the processor seconds of its whole ngspice run."""
    need(OSDI)
    # write a card and a bias for each channel of the bank
    rows = model.field(design, "bank", "")
    if not isinstance(rows, list) or not rows:
        raise SpeedError("the design file's bank is empty")
    try:
        cards = [(f"bank_{i}", model.card_text(f"bank_{i}", model.card(design, "tt", bank=row)))
                 for i, row in enumerate(rows)]
        ibias = [row["ibias_a"] for row in rows]
        centres = [float(row["centre_hz"]) for row in rows]
    except (model.ModelError, KeyError, TypeError, ValueError) as error:
        raise SpeedError(f"cannot make the bank's cards: {error}") from None

    # synthesise the consonant as the consonant bench does
    try:
        consonant = consonants.find(consonants.read_table(), CONSONANT)
        rms = shift.tone_amplitude(DESIGN) / math.sqrt(2) * 10 ** (consonant_bench.LEVEL_DB / 20)
        settle, window = consonant_bench.SETTLE_S, consonant_bench.WINDOW_S
        wave = consonants.synthesise(consonant, consonant_bench.SEED, settle + window, rms)
    except (consonants.ConsonantError, shift.ShiftError) as error:
        raise SpeedError(str(error)) from None
    source = consonants.pwl_source("biin", "0", "sense", wave)
    step = 1 / (consonant_bench.STEPS * consonants.RATE_HZ)
    deck = bank_deck(cards, ibias, source, OSDI, step, settle, settle + window)

    # run it from the operating point
    folder = fresh(out / "bank")
    say(f"ngspice: {len(cards)} models under {CONSONANT}, seed {consonant_bench.SEED}, {rms * 1e12:.1f} pA rms, "
        f"{settle * 1e3:g} ms settling and {window * 1e3:g} ms window, in {folder.relative_to(ROOT)}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice_run(stamped(deck), folder, "bank")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    whole = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    found = printed(output.splitlines(), [*bank_names(len(cards)), "speed_end_s"])
    reached(found["speed_end_s"], settle + window)
    return centres, [found[f"out_rise_{i}"] for i in range(len(cards))], cpu_seconds(folder), usage(output), whole
