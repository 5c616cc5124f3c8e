"""Power-up before an analysis"""
import re
from pathlib import Path

from rufmatch.sizing import spice
from rufmatch.sizing.spice import FIGURE, SpiceError

# Supply and bias ramp, the end of the ramp run and its longest step
RAMP_S = 1e-3
STOP_S = 10e-3
STEP_S = 50e-6

# Plain Newton only. Gmin stepping would throw the ramp's end state away, source stepping
# is no power-up of this testbench, and the transient stand-in is no solution at all.
NEWTON_ONLY = "optran 1 0 0 0 10u 0"

# Tolerances of the solved point. At ngspice's defaults Newton stops up to a millivolt short on
# the nanoampere nodes, and the ss centre frequency then moved by 0.9 % with the starting point.
SOLVE_OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-8"

# MOS subcircuits of the kit, each around one compiled device named n<model>
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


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
    return lines[0], circuit, control


def write_init(folder, lines=(NEWTON_ONLY,)):
    """The kit's init file beside the decks, printing ten digits, with the given lines."""
    spice.write_init(folder, ["set numdgt=10", *lines])


def run(deck, folder, name):
    """Run one deck in batch mode and return its output; refuse errors and the fallback."""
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
    """.nodeset lines for every circuit node of a point."""
    lines = []
    for name, value in point.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match:
            lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise PowerUpError("the ramp run recorded no node voltage")
    return lines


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


def diode_lines(text, cell, net, instance="xdut"):
    """Control lines that print the current of the diode-connected devices on a net, in nA."""
    def on_net(node):
        return node == net or node.startswith(net + "__")

    vectors = [f"abs(@n.{instance}.{name}.n{model}[ids])".lower()
               for name, model, drain, gate, source in cell_devices(text, cell)
               if on_net(gate) and (on_net(drain) or on_net(source))]
    if not vectors:
        raise PowerUpError(f"no diode-connected device on net {net} of {cell}")
    return [f"let bias_diode_na = ({' + '.join(vectors)})*1e9", 'echo "bias_diode_na = $&bias_diode_na"']


def solve(bench, header, netlist, folder, cell, diode=None):
    """Power the bench up by its ramp, then solve it by Newton from the ramp's end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, circuit, control = split_deck(Path(bench).read_text())
    includes = [Path(header).resolve(), Path(netlist).resolve()]
    write_init(folder)

    # ramp supply and bias from zero
    run(ramp_deck(title, includes, circuit), folder, "ramp")
    raw = folder / "ramp.raw"
    if not raw.is_file():
        raise PowerUpError("the ramp run wrote no raw file")
    point = last_point(raw.read_text())

    # solve from the ramp's end
    extra = diode_lines(Path(netlist).read_text(), cell, diode) if diode else []
    lines = [title, *(f".include {path}" for path in includes), f".param ramp={RAMP_S:g}", SOLVE_OPTIONS]
    lines += circuit + nodesets(point) + [".control", *control, *extra, ".endc", ".end"]
    output = run("\n".join(lines) + "\n", folder, "solve")

    # pass the figures on
    figures = [line.strip() for line in output.splitlines() if FIGURE.match(line)]
    if not figures:
        raise PowerUpError("the bench printed no figures")
    return figures
