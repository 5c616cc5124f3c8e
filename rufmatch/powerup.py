"""Power-up before an analysis"""
import functools
import hashlib
import math
import re
import subprocess
import tomllib
from decimal import ROUND_DOWN, Decimal
from pathlib import Path

from rufmatch import nominal
from rufmatch.nominal import note
from rufmatch import spice
from rufmatch.spice import FIGURE, SpiceError

# Supply and bias ramp, the ends of the ramp runs and their longest step. The slow nodes of the rectifier
# and lowpass (Co at 0.1 nA) can still be far from rest at 10 ms, so a run whose Newton solve fails from there
# ramps again for 40 ms.
RAMP_S = 1e-3
STOP_S = 10e-3
STOPS_S = (STOP_S, 40e-3)
STEP_S = 50e-6

# Nominal points shared by the runs of one corner
CACHE = Path(__file__).resolve().parents[1] / "build" / "cache" / "start"

# Node voltages of a raw file
NODE = re.compile(r"v\(([^()#]+)\)")

# Plain Newton only. Gmin stepping would throw the ramp's end state away, source stepping
# is no power-up of this testbench, and the transient stand-in is no solution at all.
NEWTON_ONLY = "optran 1 0 0 0 10u 0"

# Tolerances of the solved point. At ngspice's defaults Newton stops up to a millivolt short on
# the nanoampere nodes, and the ss centre frequency then moved by 0.9 % with the starting point.
# abstol is 0.1 pA, because each kit MIM unit puts 55 mOhm beside nanoampere devices, and at 1 fA
# the rounding on those nodes kept Newton circling at the solution of the whole channel.
SOLVE_OPTIONS = ".options reltol=1e-5 abstol=1e-13 vntol=1e-6"

# MOS subcircuits of the kit, each around one compiled device named n<model>
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# The ramp of a source. The solve deck drops it, because a transient after the solve would
# restart the ramp from zero at its first step.
RAMP_WAVE = re.compile(r"\s+pwl\s*\([^()]*\{ramp\}[^()]*\)", re.IGNORECASE)

# Largest steps of the DC sweeps that carry a corner's nominal point to a crossing
SWEEP_V = 0.02
SWEEP_C = 3.0

# The supply source of a bench, held at {vdd}
SUPPLY = re.compile(r"^\s*(v\S*)\s.*\sdc\s+\{vdd\}", re.IGNORECASE)

# Temperature and supply lines of a header as signoff writes them
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class PowerUpError(RuntimeError):
    """A bench that could not be powered up and solved."""


def split_deck(text):
    """Title, circuit lines and control lines of a bench deck."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise PowerUpError("a bench deck starts with its title line")
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif word == ".end":
            break
        elif inside:
            control.append(line)
        else:
            circuit.append(line)
    if inside or not control:
        raise PowerUpError("a bench deck needs one closed .control section")
    if not any("{ramp}" in line for line in circuit):
        raise PowerUpError("a bench deck needs sources that ramp over {ramp}")
    for line in circuit:
        if RAMP_WAVE.search(line) and not re.search(r"\sdc\s", line, re.IGNORECASE):
            raise PowerUpError(f"a ramped source needs the dc value it is held at: {line.strip()}")
    return lines[0], circuit, control


def held(circuit):
    """Circuit lines with every ramped source held at its dc value."""
    return [RAMP_WAVE.sub("", line) for line in circuit]


def write_init(folder, lines=(NEWTON_ONLY,)):
    """The kit's init file beside the decks, printing ten digits, with the given lines."""
    spice.write_init(folder, ["set numdgt=10", *lines])


def run(deck, folder, name):
    """Run one deck in batch mode and return its output; refuse errors and the fallback. The deck ends its
    control section by writing ngspice's resource use to NAME.rusage, which scripts/run_times.py reads."""
    head, end, tail = deck.rpartition("\n.endc\n")
    if end:
        deck = f"{head}\nrusage all > {name}.rusage{end}{tail}"
    try:
        return spice.execute(deck, folder, name, timeout=1800)
    except SpiceError as error:
        raise PowerUpError(str(error)) from None


def ramp_deck(title, includes, circuit, ramp=RAMP_S, stop=STOP_S, step=STEP_S):
    """A transient from zero through the ramp, keeping the last few points.

    The run starts from all nodes at zero (uic), because ngspice would start it from an
    operating point at the sources' dc values. It integrates by Gear, because the trapezoidal
    rule stalled on the bias node of the extracted bandpass (timestep too small at ss, 0 C, 1.08 V).
    """
    lines = [f"{title} (power-up)", *(f".include {path}" for path in includes)]
    lines += [f".param ramp={ramp:g}", *circuit, ".control", "set filetype=ascii", "option method=gear"]
    lines += [f"tran {step:g} {stop:g} {stop - 2 * step:g} {step:g} uic", "write ramp.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_point(text):
    """Every vector of an ASCII raw file at its last point."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise PowerUpError("the ramp run wrote an unreadable raw file") from None
    if count < 2 or not values or len(values) % count:
        raise PowerUpError("the ramp run wrote a raw file with no whole point")
    return dict(zip(names, values[-count:]))


def nodesets(point):
    """.nodeset lines for one node of each net of a point.

    An extracted net is split into pieces NET__* joined by wire resistance, which carries at most nanoamperes
    and so holds the pieces within microvolts of each other. One nodeset on the net itself, or on its first
    piece where the net has no piece of its own name, gives Newton the same start. Each nodeset costs a pass
    over every node of the circuit in each held iteration of ngspice (its load zeroes the nodeset's row), so a
    nodeset on every piece of the extracted channel (1602 of 3742 nodes) made the solve 4 s of load where one
    for each net (372) takes 0.5 s."""
    chosen = {}
    for name, value in point.items():
        match = NODE.fullmatch(name)
        if match:
            node = match.group(1)
            net = node.split("__")[0]
            if net not in chosen or node == net:
                chosen[net] = (node, value)
    if not chosen:
        raise PowerUpError("the ramp run recorded no node voltage")
    return [f".nodeset v({node})={value:.9g}" for node, value in chosen.values()]


def cell_devices(text, cell):
    """MOS devices of a subcircuit as (name, model, drain, gate, source)."""
    joined = re.sub(r"\n\+", " ", text)
    devices, inside = [], False
    for line in joined.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x") and len(fields) > 5 and fields[5] in MOS_MODELS:
            devices.append((fields[0], fields[5], fields[1], fields[2], fields[3]))
    return devices


def diode_lines(text, cell, net, instance="xdut", figure="bias_diode_na", scale=1e9):
    """Control lines that print the current of the diode-connected devices on a net, by default in nA."""
    def on_net(node):
        return node == net or node.startswith(net + "__")

    vectors = [f"abs(@n.{instance}.{name}.n{model}[ids])".lower()
               for name, model, drain, gate, source in cell_devices(text, cell)
               if on_net(gate) and (on_net(drain) or on_net(source))]
    if not vectors:
        raise PowerUpError(f"no diode-connected device on net {net} of {cell}")
    return [f"let {figure} = ({' + '.join(vectors)})*{scale:g}", f'echo "{figure} = $&{figure}"']


def ramp_end(title, includes, circuit, folder, stop):
    """Every node of the bench at the end of a ramp run of the given length."""
    run(ramp_deck(title, includes, circuit, stop=stop), folder, "ramp")
    raw = folder / "ramp.raw"
    if not raw.is_file():
        raise PowerUpError("the ramp run wrote no raw file")
    return last_point(raw.read_text())


def solved_deck(title, includes, circuit, point, control):
    """A deck that solves the circuit by Newton from a point, sources held, then runs the control lines."""
    lines = [title, *(f".include {path}" for path in includes), f".param ramp={RAMP_S:g}", SOLVE_OPTIONS]
    lines += held(circuit) + nodesets(point) + [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_point(title, includes, circuit, folder):
    """The ramp's end from which Newton converged ('guess') and the solved point ('nodes'): from the end of a
    longer ramp where Newton does not converge from the first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    failures = []
    for stop in STOPS_S:
        point = ramp_end(title, includes, circuit, folder, stop)
        try:
            run(solved_deck(title, includes, circuit, point, ["set filetype=ascii", "op", "write solved.raw"]),
                folder, "start")
        except PowerUpError as error:
            failures.append(f"{stop * 1e3:g} ms: {error}")
            note(f"powerup: no solution from the end of a {stop * 1e3:g} ms ramp")
            continue
        solved = folder / "solved.raw"
        if not solved.is_file():
            raise PowerUpError("the solve wrote no raw file")
        return {"guess": {name: value for name, value in point.items() if NODE.fullmatch(name)},
                "nodes": {name: value for name, value in last_point(solved.read_text()).items() if NODE.fullmatch(name)}}
    raise PowerUpError("no solution by Newton from the end of any ramp: " + "; ".join(failures))


def check_start(record):
    """Why a cached start point cannot be used, or None."""
    for field in ("guess", "nodes"):
        nodes = record.get(field)
        if not isinstance(nodes, dict) or not nodes:
            return f"holds no node voltages under {field}"
        for name, value in nodes.items():
            if not NODE.fullmatch(str(name)) or isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                return f"holds a bad node voltage {name!r}: {value!r}"
    return None


def sweep_line(name, start, stop, largest):
    """A DC sweep from start to stop in equal steps no larger than largest. The step is written rounded toward
    zero, because ngspice drops a last point that lies past the stop by more than rounding."""
    steps = max(1, math.ceil(abs(stop - start) / largest - 1e-9))
    step = Decimal(repr((stop - start) / steps)).quantize(Decimal("1e-9"), rounding=ROUND_DOWN)
    return f"dc {name} {start:.10g} {stop:.10g} {step.normalize():f}"


def sweep_end(text, stop, span):
    """The nodes at the last point of a DC sweep's raw file, whose sweep value must lie at stop."""
    values = last_point(text)
    scale = next(iter(values))
    if abs(values[scale] - stop) > 1e-6 * max(span, 1e-3):
        raise PowerUpError(f"the sweep ended at {values[scale]:.9g}, not at {stop:.9g}")
    return {name: value for name, value in values.items() if name != scale and NODE.fullmatch(name)}


def follow(title, header_text, netlist, circuit, point, corner, folder):
    """A solved point carried from a corner's nominal conditions to the header's own: from the corner's solved
    point, a DC sweep of the supply at the corner's temperature, then one of the temperature at the header's
    supply, each point solved by Newton from the one before. Returns the last point of the last sweep."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    supplies = [match.group(1) for match in map(SUPPLY.match, circuit) if match]
    if len(supplies) != 1:
        raise PowerUpError(f"a crossing's sweep needs one supply source held at {{vdd}}, the bench has {len(supplies)}")
    temp, vdd = conditions(header_text)
    legs = []
    if abs(vdd - corner[1]) > 1e-12:
        legs.append(("supply", at_conditions(header_text, corner[0], vdd), supplies[0], corner[1], vdd, SWEEP_V))
    if abs(temp - corner[0]) > 1e-12:
        legs.append(("temperature", header_text, "temp", corner[0], temp, SWEEP_C))
    for name, text, source, start, stop, largest in legs:
        header = folder / f"{name}.spice"
        header.write_text(text)
        run(solved_deck(title, [header.resolve(), Path(netlist).resolve()], circuit, point,
                        ["set filetype=ascii", sweep_line(source, start, stop, largest), f"write {name}.raw"]),
            folder, name)
        raw = folder / f"{name}.raw"
        if not raw.is_file():
            raise PowerUpError(f"the {name} sweep wrote no raw file")
        point = sweep_end(raw.read_text(), stop, abs(stop - start))
    return point


def corner_conditions(path, name):
    """Temperature and supply of a named corner of a limits file."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PowerUpError(f"cannot read the corners of {path}: {error}") from None
    found = [corner for corner in corners if isinstance(corner, dict) and corner.get("name") == name]
    if len(found) != 1:
        raise PowerUpError(f"{path} has {len(found)} corners named {name!r}")
    values = found[0].get("temp"), found[0].get("vdd")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise PowerUpError(f"corner {name!r} of {path} has no numeric temp and vdd: {values!r}")
    return float(values[0]), float(values[1])


def conditions(text):
    """Temperature and supply of a header, from its one .temp line and its one .param vdd line."""
    found = {}
    for pattern, name in ((TEMP_LINE, "temp"), (VDD_LINE, "vdd")):
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise PowerUpError(f"a header needs one {'.temp' if name == 'temp' else '.param vdd='} line, "
                               f"this one has {len(matches)}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise PowerUpError(f"the {name} of a header is not a number: {matches[0]!r}") from None
    return found["temp"], found["vdd"]


def at_conditions(text, temp, vdd):
    """A header moved to another temperature and supply."""
    conditions(text)
    text = TEMP_LINE.sub(f".temp {temp:g}", text)
    return VDD_LINE.sub(f".param vdd={vdd:g}", text)


@functools.lru_cache(maxsize=1)
def simulator():
    """A fingerprint of the simulator and the kit's ngspice files (models, compiled devices, init file), so that
    a cached nominal goes stale when either changes in place."""
    try:
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.SubprocessError) as error:
        raise PowerUpError(f"cannot read the ngspice version: {error}") from None
    if "ngspice" not in version:
        raise PowerUpError("ngspice --version printed no version")
    folder = spice.kit_root() / "libs.tech" / "ngspice"
    digest = hashlib.sha256(version.encode())
    for path in sorted(p for p in folder.rglob("*") if p.is_file()):
        digest.update(str(path.relative_to(folder)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def nominal_start(title, circuit, header_text, netlist, folder, cache):
    """The solved point of the nominal circuit of a header's corner, from the cache or computed once. The key
    holds the header with its temperature and supply written one way, so that a crossing moved back to its
    corner finds the corner's own nominal."""
    header_text = at_conditions(header_text, *conditions(header_text))
    name = nominal.key(nominal.plain_header(header_text), nominal.plain_netlist(Path(netlist).read_text()),
                       "\n".join(circuit), Path(__file__).read_text(), simulator())

    def compute():
        work = Path(folder) / "nominal"
        work.mkdir(parents=True, exist_ok=True)
        plain = work / "header.spice"
        plain.write_text(nominal.nominal_header(header_text))
        return start_point(title, [plain.resolve(), Path(netlist).resolve()], circuit, work)

    try:
        return nominal.cached(cache, name, compute, check_start)
    except nominal.CacheError as error:
        raise PowerUpError(str(error)) from None


def solve(bench, header, netlist, folder, cell, diode=None, cache=CACHE, small=(), corner=None):
    """Solve a bench by Newton from the nominal point of its corner, then run its analysis.

    The nominal point of a corner is powered up by a ramp and solved once, and kept in the cache with the ramp's
    end that Newton converged from. A nominal run starts from that ramp's end, which repeats the converged
    solve, and then from the solved point. A mismatch sample starts from the solved point, then from the ramp's
    end. A crossing, a header whose temperature or supply differs from corner (the corner's own (temp, vdd)),
    starts from the solved nominal point of its corner carried to its own conditions by DC sweeps of the supply
    and the temperature (follow). A sample or crossing that converges from none of these
    is ramped and solved on its own. Without a cache every run ramps on its own. A mismatch sample runs the
    control lines with the variable sample set. The current of the diodes on each net of small is printed in pA
    as NET_diode_pa."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, circuit, control = split_deck(Path(bench).read_text())
    header_text = Path(header).read_text()
    includes = [Path(header).resolve(), Path(netlist).resolve()]
    text = Path(netlist).read_text()
    extra = diode_lines(text, cell, diode) if diode else []
    for net in small:
        extra += diode_lines(text, cell, net, figure=f"{net}_diode_pa", scale=1e12)
    write_init(folder)
    sample = nominal.has_mismatch(header_text)
    here = conditions(header_text)
    crossing = corner is not None and any(abs(a - b) > 1e-9 * max(1.0, abs(b)) for a, b in zip(here, corner))
    if sample:
        control = ["set sample", *control]

    # order the starting points
    if cache is None:
        start = start_point(title, includes, circuit, folder / "start")
        points = [start["guess"]]
    elif crossing:
        note(f"powerup: a crossing at {here[0]:g} C and {here[1]:g} V starts from the nominal of its corner at "
             f"{corner[0]:g} C and {corner[1]:g} V, swept to its own")
        start = nominal_start(title, circuit, at_conditions(header_text, *corner), netlist, folder, cache)
        try:
            points = [follow(title, header_text, netlist, circuit, start["nodes"], corner, folder / "follow")]
        except PowerUpError as error:
            note(f"powerup: the sweep from the corner's nominal failed: {error}")
            points = []
    else:
        start = nominal_start(title, circuit, header_text, netlist, folder, cache)
        points = [start["nodes"], start["guess"]] if sample else [start["guess"], start["nodes"]]

    # solve from each in turn, and ramp a sample or crossing on its own where none converges
    output, failures = None, []
    for point in points:
        try:
            output = run(solved_deck(title, includes, circuit, point, [*control, *extra]), folder, "solve")
            break
        except PowerUpError as error:
            failures.append(str(error))
            note("powerup: no solution from this starting point")
    if output is None:
        if cache is None or not (sample or crossing):
            raise PowerUpError("no solution from the nominal starting points: " + "; ".join(failures))
        note(f"powerup: the {'sample' if sample else 'crossing'} did not solve from the nominal points, "
             "so it is ramped on its own")
        start = start_point(title, includes, circuit, folder / "start")
        output = run(solved_deck(title, includes, circuit, start["guess"], [*control, *extra]), folder, "solve")

    # pass the figures on
    figures = [line.strip() for line in output.splitlines() if FIGURE.match(line)]
    if not figures:
        raise PowerUpError("the bench printed no figures")
    return figures
