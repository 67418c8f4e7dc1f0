"""Model records outside CI."""

import json
import sys
from pathlib import Path

import numpy as np

from model import bench, buffer
from model.spice import SpiceError

STEPS_MV = (50, 100, 200, 300, 400)
CENTRE = 1.0
NOISE_SPOTS = (10.0, 1e3, 1e5, 1e7)


def run_load(run: Path) -> float:
    """The column load that the model run took, from its model.json."""
    path = run / "model.json"
    if not path.is_file():
        raise SpiceError(f"missing {path}")
    try:
        return float(json.loads(path.read_text())["cload"])
    except (KeyError, ValueError, TypeError):
        raise SpiceError(f"{path}: no readable cload") from None


def settling(run: Path) -> list[tuple[int, float, float]]:
    cl = run_load(run)
    up = bench.read_level(run / "ac_1.1", cl)
    down = bench.read_level(run / "ac_0.9", cl)
    up_curves = bench.read_curves(run / "dc_1.1", up)
    down_curves = bench.read_curves(run / "dc_0.9", down)
    rows = []
    for size in STEPS_MV:
        low, high = CENTRE - size / 2000, CENTRE + size / 2000
        band = size * 1e-6
        rise = buffer.step(up, *up_curves, low, high)
        fall = buffer.step(down, *down_curves, high, low)
        rows.append((size, 1e9 * buffer.settle_time(rise.t, rise.vo, band),
                     1e9 * buffer.settle_time(fall.t, fall.vo, band)))
    return rows


def noise(run: Path) -> tuple[np.ndarray, np.ndarray, float, float]:
    path = run / "model_noise.txt"
    if not path.is_file():
        raise SpiceError(f"missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 50:
        raise SpiceError(f"{path}: expected 5 columns and at least 50 rows")
    freq, en = data[:, 0], data[:, 1]
    if freq[0] > 10.5 or freq[-1] < 0.99e8:
        raise SpiceError(f"{path}: does not span 10 Hz to 100 MHz")
    gain = np.abs(buffer.follower_gain(bench.read_level(run / "ac_1.0", run_load(run)), freq))
    return freq, en, buffer.integrated(freq, en), buffer.integrated(freq, en * gain)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m model.records RUN_FOLDER", file=sys.stderr)
        return 2
    run = Path(argv[0])
    print(f"model records from {run}")
    print("step_mv  settle_rise_ns  settle_fall_ns   (0.1% band, about 1.0 V)")
    for size, rise, fall in settling(run):
        print(f"{size:7d}  {rise:14.1f}  {fall:14.1f}")
    freq, en, total_in, total_out = noise(run)
    for spot in NOISE_SPOTS:
        density = float(np.exp(np.interp(np.log(spot), np.log(freq), np.log(en))))
        print(f"en at {spot:g} Hz = {density * 1e9:.2f} nV/rtHz")
    print(f"integrated input noise, 10 Hz to 100 MHz = {total_in * 1e6:.1f} uV rms")
    print(f"integrated output noise, 10 Hz to 100 MHz = {total_out * 1e6:.1f} uV rms")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpiceError, bench.BenchError, ValueError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
