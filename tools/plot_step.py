"""Plot of the follower step."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

EDGES = [(1.0005e-6, 1.1), (2.0005e-6, 0.9)]
BAND = 0.2e-3


def main(data_path, png_path):
    print(f"reading {data_path}")
    data = np.loadtxt(data_path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise SystemExit(f"{data_path}: expected columns time and v(out)")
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
        axis.axhline(BAND * 1e3, color="grey", linestyle="--")
        axis.axhline(-BAND * 1e3, color="grey", linestyle="--")
        axis.set_ylim(-1, 1)
        axis.set_xlim(0, 300)
        axis.set_xlabel("time from edge (ns)")
        axis.set_ylabel("out - settled (mV)")
        axis.set_title(f"edge to {level} V, band 0.2 mV")
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_step.py DATA PNG")
    main(sys.argv[1], sys.argv[2])
