"""Large-signal dynamics of the bandpass"""
import math
from pathlib import Path

import numpy as np
import sympy as sp
from scipy import integrate, optimize

from rufmatch.netlist import subcircuit
from rufmatch import spice
from rufmatch.sizing import transfer

KEYS = ("C1", "C2", "I_D0", "I_E0", "n1", "m2", "V_t", "kappa", "g1", "g2")
POSITIVE = ("C1", "C2", "I_D0", "I_E0", "n1", "m2", "V_t", "kappa")

# Least real part of a hyperbolic eigenvalue, relative to its magnitude
HYPERBOLIC_LIMIT = 1e-6

CURRENTS = None
TRANSFER = None
DENOMINATOR = None


class ToneError(RuntimeError):
    """An integration that failed or did not reach a steady period."""


def checked(loop):
    """The loop values as floats; refuse a missing, non-finite or negative one."""
    values = {}
    for key in KEYS:
        if key not in loop:
            raise KeyError(f"loop value {key} is missing")
        value = float(loop[key])
        if not math.isfinite(value):
            raise ValueError(f"loop value {key} is not finite ({value})")
        if value < 0 or (key in POSITIVE and value == 0):
            raise ValueError(f"loop value {key} is out of range ({value})")
        values[key] = value
    return values


def currents(v1, v2, loop):
    """Current terms of state equation (1) into node 1 and node 2."""
    global CURRENTS
    if CURRENTS is None:
        symbols = (transfer.dv1, transfer.dv2, transfer.i_d0, transfer.i_e0,
                   transfer.n1, transfer.m2, transfer.vt, transfer.kappa)
        CURRENTS = sp.lambdify(symbols, transfer.state_equation(), "numpy")
    first, second = CURRENTS(np.asarray(v1, dtype=float), np.asarray(v2, dtype=float),
                             loop["I_D0"], loop["I_E0"], loop["n1"], loop["m2"], loop["V_t"], loop["kappa"])
    return first, second


def rates(v1, v2, loop, iin=0.0):
    """Time derivatives of the node deviations, in V/s."""
    loop = checked(loop)
    first, second = currents(v1, v2, loop)
    dv1 = (first - loop["g1"] * np.asarray(v1, dtype=float)) / loop["C1"]
    dv2 = (second - loop["g2"] * np.asarray(v2, dtype=float) + iin) / loop["C2"]
    return dv1, dv2


def equilibrium(loop, start=(0.02, -0.02), tolerance=1e-9):
    """Rest point of (1) with no input, and the largest net node current there (A).

    The search starts away from the origin on purpose, so that reaching it is a finding.
    """
    loop = checked(loop)

    # solve on node currents in units of I_E0
    def net(x):
        dv1, dv2 = rates(x[0], x[1], loop)
        return [dv1 * loop["C1"] / loop["I_E0"], dv2 * loop["C2"] / loop["I_E0"]]

    # A start far from rest overflows the exponentials; the search then fails and raises below.
    with np.errstate(over="ignore", invalid="ignore"):
        result = optimize.root(net, np.asarray(start, dtype=float), method="hybr", options={"xtol": 1e-14})
    point = np.asarray(result.x, dtype=float)
    residual = float(np.max(np.abs(net(point)))) * loop["I_E0"]
    if not result.success or not np.all(np.isfinite(point)) or not residual <= tolerance * loop["I_E0"]:
        raise ValueError(f"no rest point found from {start}: {result.message} (residual {residual:.3g} A)")
    return {"v1": float(point[0]), "v2": float(point[1]), "residual": residual}


def jacobian(loop, point=None, step=None):
    """Jacobian of the rates by central differences, at a point or at the rest point."""
    loop = checked(loop)
    if point is None:
        rest = equilibrium(loop)
        point = (rest["v1"], rest["v2"])
    step = step or 1e-4 * loop["V_t"]
    matrix = np.zeros((2, 2))
    for column in range(2):
        shift = np.zeros(2)
        shift[column] = step
        high = rates(point[0] + shift[0], point[1] + shift[1], loop)
        low = rates(point[0] - shift[0], point[1] - shift[1], loop)
        matrix[:, column] = (np.asarray(high) - np.asarray(low)) / (2 * step)
    return matrix


def eigenvalues(loop):
    return np.linalg.eigvals(jacobian(loop))


def hyperbolic_values(values, limit=HYPERBOLIC_LIMIT):
    """True when every eigenvalue has a real part that is not zero."""
    values = np.asarray(values, dtype=complex)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"eigenvalues are missing or not finite: {values}")
    return bool(np.all(np.abs(values.real) > limit * np.abs(values)))


def hyperbolic(loop):
    """Hartman's condition at the rest point: near it the nonlinear loop behaves as its linearisation."""
    return hyperbolic_values(eigenvalues(loop))


def symbolic_parts():
    """Transfer function (3) with conductances and its denominator coefficients in s."""
    global TRANSFER, DENOMINATOR
    if TRANSFER is None:
        symbols = (transfer.s, transfer.c1, transfer.c2, transfer.i_d0, transfer.i_e0, transfer.n1,
                   transfer.m2, transfer.vt, transfer.kappa, transfer.g1, transfer.g2)
        h = transfer.transfer()
        _, denominator = sp.fraction(sp.together(h))
        coefficients = sp.Poly(sp.expand(denominator), transfer.s).all_coeffs()
        TRANSFER = sp.lambdify(symbols, h, "numpy")
        DENOMINATOR = sp.lambdify(symbols[1:], coefficients, "numpy")
    return TRANSFER, DENOMINATOR


def pole_error(roots, values):
    """Largest relative distance of the roots from the eigenvalues, over the better pairing."""
    roots = np.asarray(roots, dtype=complex)
    values = np.asarray(values, dtype=complex)
    if roots.shape != (2,) or values.shape != (2,):
        raise ValueError(f"two roots and two eigenvalues expected, not {roots.size} and {values.size}")
    if not (np.all(np.isfinite(roots)) and np.all(np.isfinite(values))):
        raise ValueError("roots or eigenvalues are not finite")

    # pair them both ways and keep the closer pairing
    worst = []
    for order in ((0, 1), (1, 0)):
        paired = values[list(order)]
        worst.append(float(np.max(np.abs(roots - paired) / np.abs(paired))))
    return min(worst)


def check_three(loop, freqs):
    """Largest relative errors of transfer function (3) against the numeric linearisation."""
    loop = checked(loop)
    h, denominator = symbolic_parts()
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("the frequency grid is empty or holds a frequency that is not positive")
    arguments = [loop[k] for k in KEYS]

    # evaluate (3) and e2^T (jwI - A)^-1 b on the grid
    matrix = jacobian(loop)
    drive = np.array([0.0, 1.0 / loop["C2"]])
    symbolic = np.asarray(h(2j * np.pi * freqs, *arguments), dtype=complex)
    numeric = np.array([np.linalg.solve(2j * np.pi * f * np.eye(2) - matrix, drive)[1] for f in freqs])
    transfer_error = float(np.max(np.abs(symbolic - numeric) / np.abs(symbolic)))

    # compare the poles of (3) with the eigenvalues
    roots = np.roots([complex(c) for c in denominator(*arguments)])
    return {"transfer_error": transfer_error, "pole_error": pole_error(roots, np.linalg.eigvals(matrix))}


def tone(loop, freq, amplitude, points=200, tolerance=2e-6, most=200, steps=200, fine=4000):
    """Steady period of (1) under a sine input current, integrated from rest.

    The run goes period by period until one repeats the last within the tolerance
    (volts, at the sample points) and raises when it has not after `most` periods.
    """
    loop = checked(loop)
    if not (freq > 0 and math.isfinite(freq) and math.isfinite(amplitude)):
        raise ValueError(f"frequency {freq} or amplitude {amplitude} is not usable")
    period = 1.0 / freq
    omega = 2 * np.pi * freq
    rest = equilibrium(loop)
    state = np.array([rest["v1"], rest["v2"]])

    # define the field and its Jacobian for the stiff solver
    def field(t, x):
        return np.array(rates(x[0], x[1], loop, amplitude * math.sin(omega * t)))

    def slope(t, x):
        return jacobian(loop, point=(x[0], x[1]))

    # integrate one period at a time
    samples = np.arange(points) / points
    previous = None
    for count in range(1, most + 1):
        start = (count - 1) * period
        solution = integrate.solve_ivp(field, (start, start + period), state, method="Radau", jac=slope,
                                       rtol=1e-9, atol=tolerance * 1e-3, max_step=period / steps,
                                       dense_output=True)
        if solution.status != 0:
            raise ToneError(f"integration failed in period {count}: {solution.message}")
        wave = solution.sol(start + samples * period)
        state = solution.y[:, -1]
        if previous is not None and np.max(np.abs(wave - previous)) < tolerance:
            break
        previous = wave
    else:
        raise ToneError(f"no steady period after {most} periods at {freq} Hz, {amplitude:.3g} A")

    # measure the swing of node 2 on a fine grid
    dense = solution.sol(start + np.arange(fine) / fine * period)[1] - rest["v2"]
    return {"t": samples * period, "v1": wave[0] - rest["v1"], "v2": wave[1] - rest["v2"],
            "up": float(np.max(dense)), "down": float(np.min(dense)), "mean": float(np.mean(dense)),
            "periods": count, "step": period / points,
            "linear": float(amplitude * transfer.response([freq], loop)[0])}


def study(loop, freq, amplitude, points=200):
    """Rest point, eigenvalues, the check of (3) and the steady tone, as plain values."""
    rest = equilibrium(loop)
    values = eigenvalues(loop)
    grid = np.logspace(np.log10(freq) - 1, np.log10(freq) + 1, 41)
    errors = check_three(loop, grid)
    wave = tone(loop, freq, amplitude, points=points)
    return {
        "equilibrium_v": [rest["v1"], rest["v2"]], "residual_a": rest["residual"],
        "eigenvalues": [[float(v.real), float(v.imag)] for v in values],
        "hyperbolic": hyperbolic_values(values),
        "transfer_error": errors["transfer_error"], "pole_error": errors["pole_error"],
        "freq_hz": float(freq), "amplitude_a": float(amplitude),
        "swing_up_v": wave["up"], "swing_down_v": wave["down"], "mean_v": wave["mean"],
        "linear_v": wave["linear"], "periods": wave["periods"],
        "v2_step_s": wave["step"], "v2_v": [float(v) for v in wave["v2"]],
    }


# Relative difference of the swing between the two transient windows that counts as settled
SETTLED = 0.01


def transient_deck(block, freq, amplitude, corner="tt", temp=27, vdd=1.2, periods=36, window=4, steps=200,
                   wiring=None):
    """Transient deck of the bandpass under a sine into bp, measuring the swing in two windows.

    wiring adds an ideal capacitor from each named net of the block to vss, in farad.
    """
    period = 1.0 / freq
    stop = periods * period
    early = (periods - 2 * window) * period
    late = (periods - window) * period
    extra = "".join(f"cwiring_{net} {net} vss {farad:.6e}\n" for net, farad in (wiring or {}).items())
    deck = "* bandpass tone transient\n" + spice.header(corner, temp)
    deck += subcircuit("bandpass", block).replace(".ends bandpass", extra + ".ends bandpass")
    deck += f"vdd vdd 0 {vdd}\nibias ibias 0 1n\n"
    deck += f"iin 0 bp sin(0 {amplitude:.6e} {freq:.6f})\n"
    deck += "xdut vdd 0 ibias bp bandpass\n"
    deck += ".control\n"

    # read the rest voltage of bp
    # The transient opens a plot of its own, so the sums after it name the rest vector by its plot, op1.
    deck += "op\nlet rest = v(bp)\necho \"rest_v = $&rest\"\n"

    # run the tone with a short maximum step
    deck += f"tran {period / steps:.6e} {stop:.6e} 0 {period / steps:.6e}\n"

    # print the swing from rest in uV, since echo keeps six digits of a plain voltage
    for name, begin, end in (("early", early, late), ("late", late, stop)):
        span = f"from={begin:.6e} to={end:.6e}"
        deck += f"meas tran {name}_max max v(bp) {span}\nmeas tran {name}_min min v(bp) {span}\n"
        deck += f"let {name}_up_uv = ({name}_max - op1.rest)*1e6\nlet {name}_down_uv = ({name}_min - op1.rest)*1e6\n"
        deck += f"echo \"{name}_up_uv = $&{name}_up_uv\"\necho \"{name}_down_uv = $&{name}_down_uv\"\n"
    deck += f"meas tran late_avg avg v(bp) from={late:.6e} to={stop:.6e}\n"
    deck += "let late_mean_uv = (late_avg - op1.rest)*1e6\necho \"late_mean_uv = $&late_mean_uv\"\n"
    deck += ".endc\n.end\n"
    return deck


def settled_swing(figures, limit=SETTLED):
    """Swing of bp up and down from rest in the last window (V); refuse a run that still moved."""
    keys = ("rest_v", "early_up_uv", "early_down_uv", "late_up_uv", "late_down_uv", "late_mean_uv")
    for key in keys:
        if key not in figures:
            raise spice.SpiceError(f"transient figure {key} is missing")
        if not math.isfinite(float(figures[key])):
            raise spice.SpiceError(f"transient figure {key} is not finite")
    up, down = figures["late_up_uv"] * 1e-6, figures["late_down_uv"] * 1e-6
    if not (up > 0 and down < 0):
        raise spice.SpiceError(f"bp does not swing both ways about rest ({up:.3g} V, {down:.3g} V)")

    # compare the last window with the one before it
    moved = max(abs(figures["early_up_uv"] - figures["late_up_uv"]) / figures["late_up_uv"],
                abs(figures["early_down_uv"] - figures["late_down_uv"]) / -figures["late_down_uv"])
    if not moved <= limit:
        raise spice.SpiceError(f"the transient has not settled: the swing moved {moved:.2%} in one window")
    return {"up": float(up), "down": float(down), "mean": float(figures["late_mean_uv"]) * 1e-6,
            "moved": float(moved), "rest": float(figures["rest_v"])}


def transient_swing(block, freq, amplitude, folder, corner="tt", temp=27, vdd=1.2, **options):
    """Settled swing of bp under a sine into bp, from an ngspice transient of the schematic."""
    deck = transient_deck(block, freq, amplitude, corner, temp, vdd, **options)
    return settled_swing(spice.run(deck, Path(folder), "tone"))
