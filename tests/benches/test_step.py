"""Step bench measures."""

import math

import pytest

from tests.benches.deck import run

TAU = 10e-9
SETTLE_RC_NS = 1e9 * TAU * math.log(1000)


def test_rc_reads_its_time_constant(tmp_path):
    figures, _ = run("step.sp", "step_rc.spice", tmp_path)
    print(f"settle_ns = {figures['settle_ns']:.3f}, expected {SETTLE_RC_NS:.3f}")
    assert figures["settle_ns"] == pytest.approx(69.1, rel=0.01)
    assert figures["settle_rise_ns"] == pytest.approx(SETTLE_RC_NS, rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(SETTLE_RC_NS, rel=0.01)


def test_settled_offset_gives_no_figure(tmp_path):
    figures, log = run("step.sp", "step_rc_offset.spice", tmp_path)
    assert figures["off_high_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["off_low_mv"] == pytest.approx(3.0, abs=0.05)
    assert "settle_ns" not in figures
    assert "no settle_ns" in log
