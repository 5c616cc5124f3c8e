"""Bandpass transfer function from the state equation"""
import numpy as np
import sympy as sp

# symbols of the linearised state equation
s, c1, c2, gm1, gms, kappa, g1, g2 = sp.symbols("s C1 C2 gm1 gms kappa g1 g2", positive=True)
v1, v2, iin = sp.symbols("v1 v2 iin")
dv1, dv2 = sp.symbols("dv1 dv2")
n1, m2, vt, i_d0, i_e0 = sp.symbols("n1 m2 V_t I_D0 I_E0", positive=True)


def state_equation():
    """Large-signal state equation (1) in its MOS form: T1 a subthreshold NMOS, T2 an NMOS follower.

    m2 is the follower's source slope factor, which the kit's model puts slightly above 1.
    """
    return (
        i_d0 * (1 - sp.exp(dv2 / (n1 * vt))),
        i_e0 * (sp.exp((kappa * dv1 - dv2) / (m2 * vt)) - 1),
    )


def linearised():
    """Small-signal form (2): the Jacobian of (1) at the origin, with output conductances."""
    first, second = state_equation()
    node1 = sp.diff(first, dv1) * v1 + sp.diff(first, dv2) * v2 - g1 * v1
    node2 = sp.diff(second, dv1) * v1 + sp.diff(second, dv2) * v2 - g2 * v2
    return sp.simplify(node1.subs(dv1, 0).subs(dv2, 0)), sp.simplify(node2.subs(dv1, 0).subs(dv2, 0))


def transfer():
    """V2/Iin of the linearised loop, solved symbolically."""
    node1, node2 = linearised()
    solution = sp.solve([sp.Eq(s * c1 * v1, node1), sp.Eq(s * c2 * v2, node2 + iin)], [v1, v2], dict=True)[0]
    return sp.simplify(solution[v2] / iin)


def plain_transfer():
    """Transfer function (3) with the base current term gone and no output conductance."""
    h = transfer().subs({g1: 0, g2: 0, m2: 1})
    gm1_value = i_d0 / (n1 * vt)
    gms_value = i_e0 / vt
    target = s * c1 / (s**2 * c1 * c2 + s * gms_value * c1 + kappa * gm1_value * gms_value)
    return sp.simplify(h), sp.simplify(h - target) == 0


HFUNC = None


def response(freq, values):
    """|V2/Iin| at the frequencies, from the symbolic result."""
    global HFUNC
    if HFUNC is None:
        HFUNC = sp.lambdify((s, c1, c2, i_d0, i_e0, n1, m2, vt, kappa, g1, g2), transfer(), "numpy")
    jw = 2j * np.pi * np.asarray(freq, dtype=float)
    return np.abs(HFUNC(jw, values["C1"], values["C2"], values["I_D0"], values["I_E0"],
                        values["n1"], values["m2"], values["V_t"], values["kappa"], values["g1"], values["g2"]))


def figures(values, low=100.0, high=10000.0, points=20001, target_hz=1043.35):
    """Peak frequency, Q from the -3 dB points, peak gain and the gain at the target."""
    freq = np.logspace(np.log10(low), np.log10(high), points)
    gain = response(freq, values)
    peak = int(np.argmax(gain))
    if peak in (0, len(freq) - 1):
        raise ValueError("the response has no peak inside the sweep")

    # refine the peak on a parabola in log frequency
    x = np.log(freq[peak - 1:peak + 2])
    y = gain[peak - 1:peak + 2]
    a, b, _ = np.polyfit(x, y, 2)
    f0 = float(np.exp(-b / (2 * a)))
    peak_gain = float(response([f0], values)[0])

    # find the -3 dB edges by interpolation
    edge = peak_gain / np.sqrt(2)
    below = np.where(gain[:peak] < edge)[0]
    above = np.where(gain[peak:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise ValueError("the response has no -3 dB edge inside the sweep")
    i, j = below[-1], peak + above[0]
    low_edge = np.interp(edge, [gain[i], gain[i + 1]], [freq[i], freq[i + 1]])
    high_edge = np.interp(edge, [gain[j], gain[j - 1]], [freq[j], freq[j - 1]])
    return {
        "f0_hz": f0,
        "q": float(f0 / (high_edge - low_edge)),
        "peak_ohm": peak_gain,
        "gain_db": float(20 * np.log10(response([target_hz], values)[0])),
    }
