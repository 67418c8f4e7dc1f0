"""Loop bench measures."""

import numpy as np
import pytest

from tests.benches.deck import run

LEVELS = {"lo": 0.9, "mid": 1.0, "hi": 1.1}


def loop_gain(frequency, gm):
    """Exact loop gain of loop_twopole.spice in the bench."""
    s = 2j * np.pi * frequency
    first = gm / (1 / 10e6 + s * 1.59155e-12)
    load = 1 / (1 / 1e6 + s * 2e-12)
    return first * load / (1e3 + load)


def expected(gm):
    frequency = np.logspace(-1, 9, 200001)
    gain = loop_gain(frequency, gm)
    magnitude = np.abs(gain)
    crossing = np.argmax(magnitude < 1)
    ugf = np.interp(0, -np.log(magnitude[crossing - 1:crossing + 1]),
                    frequency[crossing - 1:crossing + 1])
    phase = np.degrees(np.angle(loop_gain(ugf, gm)))
    return 20 * np.log10(magnitude[0]), ugf / 1e6, 180 + phase


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_worst_of_three_levels(tmp_path, slope):
    figures, _ = run("loop.sp", "loop_twopole.spice", tmp_path, gm_slope=slope)
    per_level = {name: expected(1e-4 * (1 + slope * (level - 1.0)))
                 for name, level in LEVELS.items()}
    for name, (a0, ugf, pm) in per_level.items():
        print(f"{name}: a0 {a0:.3f} dB, ugf {ugf:.4f} MHz, pm {pm:.3f} deg")
        assert figures[f"a0_{name}"] == pytest.approx(a0, abs=0.05)
        assert figures[f"ugf_{name}"] / 1e6 == pytest.approx(ugf, rel=0.005)
        assert figures[f"pm_{name}"] == pytest.approx(pm, abs=0.3)
    assert figures["a0_db"] == pytest.approx(min(v[0] for v in per_level.values()), abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(min(v[1] for v in per_level.values()), rel=0.005)
    assert figures["pm_deg"] == pytest.approx(min(v[2] for v in per_level.values()), abs=0.3)


def test_positive_feedback_gives_no_figures(tmp_path):
    figures, log = run("loop.sp", "loop_reversed.spice", tmp_path)
    assert not {"a0_db", "ugf_mhz", "pm_deg"} & figures.keys()
    assert "no figures" in log
