"""Plots of the step and loop benches and of the drawn blocks."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

EDGES = [(1.0005e-6, 1.1), (2.0005e-6, 0.9)]
BAND = 0.2e-3


def load(path, columns):
    """Read a wrdata file; every vector comes as a pair of columns."""
    print(f"reading {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or len(data) < 50:
        raise SystemExit(f"{path}: expected {columns} wrdata vectors")
    return data


def step(data_path, png_path):
    data = load(data_path, 1)
    time, out = data[:, 0], data[:, 1]
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.2))
    axes[0].plot(time * 1e6, out)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("out (V)")
    axes[0].set_title("0.9 to 1.1 V and back")

    # zoom each edge onto the 0.2 mV band around its settled value
    for axis, (edge, level) in zip(axes[1:], EDGES):
        window = (time >= edge) & (time < edge + 0.9e-6)
        settled = out[(time >= edge + 0.9e-6) & (time < edge + 1.0e-6)].mean()
        axis.plot((time[window] - edge) * 1e9, (out[window] - settled) * 1e3)
        for bound in (BAND, -BAND):
            axis.axhline(bound * 1e3, color="grey", linestyle="--")
        axis.set_ylim(-1, 1)
        axis.set_xlim(0, 300)
        axis.set_xlabel("time from edge (ns)")
        axis.set_ylabel("out - settled (mV)")
        axis.set_title(f"edge to {level} V, band 0.2 mV")
    save(figure, png_path)


def loop(data_path, png_path):
    data = load(data_path, 2)
    frequency, gain_db, phase = data[:, 0], data[:, 1], data[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.semilogx(frequency, gain_db)
    top.axhline(0, color="grey", linestyle="--")
    top.set_ylabel("|T| (dB)")
    top.set_title("follower loop gain, in = 1.0 V, 2 pF")
    bottom.semilogx(frequency, phase)
    bottom.axhline(-180, color="grey", linestyle="--")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    save(figure, png_path)


# drawing layers, bottom first: (layer, datatype), colour, label
LAYERS = [
    ((64, 20), "#d8d8a0", "nwell"),
    ((65, 20), "#3caa3c", "diff"),
    ((65, 44), "#1e6e1e", "tap"),
    ((66, 20), "#d03030", "poly"),
    ((66, 13), "#ff9020", "poly resistor"),
    ((67, 20), "#9060c0", "li"),
    ((68, 20), "#3070e0", "met1"),
    ((69, 20), "#e040e0", "met2"),
    ((70, 20), "#30c0c0", "met3"),
    ((71, 20), "#c0a030", "met4"),
]


def layout(gds_path, png_path):
    import gdstk
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    print(f"reading {gds_path}")
    library = gdstk.read_gds(gds_path)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{gds_path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    polygons = top.get_polygons()
    if not polygons:
        raise SystemExit(f"{gds_path}: top cell {top.name} is empty")

    figure, axis = plt.subplots(figsize=(7, 7))
    handles = []
    for key, colour, label in LAYERS:
        shapes = [shape.points for shape in polygons if (shape.layer, shape.datatype) == key]
        if not shapes:
            continue
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, alpha=0.45, linewidths=0.2))
        handles.append(Patch(color=colour, alpha=0.6, label=label))
    (x0, y0), (x1, y1) = top.bounding_box()
    axis.set_xlim(x0 - 1, x1 + 1)
    axis.set_ylim(y0 - 1, y1 + 1)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    save(figure, png_path)


def save(figure, png_path):
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    commands = {"step": step, "loop": loop, "layout": layout}
    if len(sys.argv) != 4 or sys.argv[1] not in commands:
        raise SystemExit("usage: plots.py step|loop|layout DATA PNG")
    commands[sys.argv[1]](sys.argv[2], sys.argv[3])
