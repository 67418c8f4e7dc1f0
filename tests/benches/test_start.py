"""Start-up and wake bench measures."""

import math

import pytest

from tests.benches.deck import run

TAU = 2e-6
READY = TAU * math.log(100)
NOMINAL = dict(ref_off=0, out_shift=0)
SHORT_RAMP_PULSES = dict(big_start="2u", big_end="8u", late_start="30u", late_end="35u")
WAKE_PULSES = dict(big_start="22u", big_end="28u", late_start="35u", late_end="40u")


@pytest.mark.parametrize("tramp, pulses", [
    (1e-6, SHORT_RAMP_PULSES),
    (100e-6, dict(big_start="20u", big_end="80u", late_start="120u", late_end="125u")),
    (200e-6, dict(big_start="20u", big_end="80u", late_start="220u", late_end="225u")),
])
def test_startup(tmp_path, tramp, pulses):
    figures, _ = run("startup.sp", "start_stand_in.spice", tmp_path, tramp=tramp, **pulses, **NOMINAL)
    powered = tramp * 1.7 / 1.8
    # ready before the ramp ends (200 us) reads zero
    expected = max(0.0, 1e6 * (powered + READY - tramp))
    assert figures["t_ready_us"] == pytest.approx(expected, abs=0.05)
    assert figures["i_su_ua"] == pytest.approx(2.0, rel=0.02)


def test_startup_off_target_gives_no_figures(tmp_path):
    figures, log = run("startup.sp", "start_stand_in.spice", tmp_path, tramp="1u",
                       **SHORT_RAMP_PULSES, ref_off=0, out_shift=0.02)
    assert figures["off_mv"] == pytest.approx(20, abs=0.1)
    assert not {"t_ready_us", "i_su_ua"} & figures.keys()
    assert "no figures" in log


def test_wake(tmp_path):
    figures, _ = run("wake.sp", "start_stand_in.spice", tmp_path, **WAKE_PULSES, **NOMINAL)
    assert figures["i_ref_off_na"] < 0.01
    assert figures["t_ready_us"] == pytest.approx(1e6 * READY, abs=0.05)
    assert figures["i_su_ua"] == pytest.approx(2.0, rel=0.02)


def test_wake_from_a_running_reference_gives_no_figures(tmp_path):
    figures, log = run("wake.sp", "start_stand_in.spice", tmp_path, **WAKE_PULSES,
                       ref_off="50n", out_shift=0)
    assert figures["i_ref_off_na"] == pytest.approx(50, rel=0.02)
    assert not {"t_ready_us", "i_su_ua"} & figures.keys()
    assert "no figures" in log
