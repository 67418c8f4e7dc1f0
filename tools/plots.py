"""Plots of the step and loop benches."""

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


def save(figure, png_path):
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    commands = {"step": step, "loop": loop}
    if len(sys.argv) != 4 or sys.argv[1] not in commands:
        raise SystemExit("usage: plots.py step|loop DATA PNG")
    commands[sys.argv[1]](sys.argv[2], sys.argv[3])
