"""Phase portraits of the bandpass

This script writes doc/figures/phase_large.png and doc/figures/phase_small.png,
which are committed as generated files.
"""
import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from scipy import integrate, linalg

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rufmatch.sizing import design as sizing
from rufmatch.sizing import dynamics

# Half widths of the two windows in V (node 1, node 2)
LARGE = (0.2, 0.1)
SMALL = (0.005, 0.001)

# Trajectory starts on an ellipse of this fraction of the window
START = 0.9
SPAN_S = 0.01


def starts(window, count):
    angles = 2 * np.pi * (np.arange(count) + 0.5) / count
    return [(START * window[0] * np.cos(a), START * window[1] * np.sin(a)) for a in angles]


def nonlinear_path(loop, start):
    """A trajectory of (1) with no input, from a start to near rest."""
    def field(t, x):
        return np.array(dynamics.rates(x[0], x[1], loop))

    def slope(t, x):
        return dynamics.jacobian(loop, point=(x[0], x[1]))

    solution = integrate.solve_ivp(field, (0.0, SPAN_S), np.asarray(start), method="Radau", jac=slope,
                                   rtol=1e-8, atol=1e-9, dense_output=True)
    if solution.status != 0:
        raise RuntimeError(f"trajectory from {start} failed: {solution.message}")
    times = np.concatenate([[0.0], np.geomspace(1e-9, SPAN_S, 2000)])
    return solution.sol(times)


def linear_path(matrix, start, span=SPAN_S / 2):
    """A trajectory of the linearised loop, exp(At) x0."""
    times = np.linspace(0.0, span, 1000)
    return np.array([linalg.expm(matrix * t) @ np.asarray(start) for t in times]).T


def draw(field, paths, window, title, out):
    """Streamlines of a field with trajectories over them, axes in mV."""
    v1 = np.linspace(-window[0], window[0], 60)
    v2 = np.linspace(-window[1], window[1], 60)
    grid1, grid2 = np.meshgrid(v1, v2)
    rate1, rate2 = field(grid1, grid2)

    # draw the streamlines, then the trajectories over them
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    axes.streamplot(v1 * 1e3, v2 * 1e3, rate1 * 1e3, rate2 * 1e3, color="0.55",
                    density=0.9, linewidth=0.6, arrowsize=0.8)
    for path in paths:
        axes.plot(path[0] * 1e3, path[1] * 1e3, color="tab:blue", linewidth=1.2)
        axes.plot(path[0][0] * 1e3, path[1][0] * 1e3, "o", color="tab:blue", markersize=3)
    axes.plot([0], [0], "o", color="black", markersize=5)
    axes.set_xlim(-window[0] * 1e3, window[0] * 1e3)
    axes.set_ylim(-window[1] * 1e3, window[1] * 1e3)
    axes.set_xlabel("node 1 deviation v1 (mV)")
    axes.set_ylabel("node 2 deviation v2 (mV)")
    axes.set_title(title)
    figure.tight_layout()

    # store the picture with a 64-colour palette to keep the committed file small
    out.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)
    print(f"phase portraits: {out} ({out.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", default="build/sizing/channel.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()

    # read the loop at the corner
    design = json.loads(Path(args.design).read_text())
    loop = sizing.loop_values(design["values"], design["figures"][args.corner])
    matrix = dynamics.jacobian(loop)
    print(f"phase portraits at {args.corner}: eigenvalues {np.linalg.eigvals(matrix)}")

    # draw the nonlinear field of (1) with no input
    print("integrating the large-signal trajectories")
    paths = [nonlinear_path(loop, start) for start in starts(LARGE, 8)]
    draw(lambda a, b: dynamics.rates(a, b, loop), paths, LARGE,
         f"Large signal, {args.corner} corner", Path(args.out) / "phase_large.png")

    # draw the linearised field A x near the origin
    def linear_field(a, b):
        return matrix[0, 0] * a + matrix[0, 1] * b, matrix[1, 0] * a + matrix[1, 1] * b

    # Draw two spirals only, since every linear trajectory is one spiral scaled and shifted in time.
    paths = [linear_path(matrix, start) for start in starts(SMALL, 2)]
    draw(linear_field, paths, SMALL, f"Small signal, {args.corner} corner", Path(args.out) / "phase_small.png")


if __name__ == "__main__":
    main()
