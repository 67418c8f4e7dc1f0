"""Model equations."""

from dataclasses import replace

import numpy as np
import pytest

from model import buffer
from tests.model.levels import faint_cal, linear, one_pole, saturating

TAU = 50e-9   # Cc / gm1 of one_pole()


def test_one_pole_follower_settles_in_tau_ln_1000():
    p = one_pole()
    rise = buffer.step(p, linear(p.gm1), linear(p.gm7), 0.9, 1.1)
    fall = buffer.step(p, linear(p.gm1), linear(p.gm7), 1.1, 0.9)
    expected = TAU * np.log(1000)
    assert buffer.settle_time(rise.t, rise.vo) == pytest.approx(expected, rel=0.03)
    assert buffer.settle_time(fall.t, fall.vo) == pytest.approx(expected, rel=0.03)
    # the output follows the source's direction: a swapped sign would run away or invert
    assert rise.vo[-1] == pytest.approx(1.1, abs=1e-3)
    assert fall.vo[-1] == pytest.approx(0.9, abs=1e-3)


def test_slew_phase_lasts_dv_over_sr():
    # the pair gives at most 1 uA into Cc = 1 pF: 1 V/us while vid > 50 mV
    p = one_pole()
    sr = 1e-6 / p.cc
    edge = buffer.step(p, saturating(p.gm1, 1e-6), linear(p.gm7), 0.9, 1.1)
    t20 = np.interp(0.92, edge.vo, edge.t)
    t100 = np.interp(1.00, edge.vo, edge.t)
    assert t100 - t20 == pytest.approx(0.08 / sr, rel=0.03)


def test_slew_down_is_as_fast_as_up():
    p = one_pole()
    edge = buffer.step(p, saturating(p.gm1, 1e-6), linear(p.gm7), 1.1, 0.9)
    t20 = np.interp(-1.08, -edge.vo, edge.t)
    t100 = np.interp(-1.00, -edge.vo, edge.t)
    assert t100 - t20 == pytest.approx(0.08e-6, rel=0.03)


def two_pole(a0: float, p1: float, p2: float, freq: np.ndarray) -> np.ndarray:
    s = 2j * np.pi * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def direct_margin(a0: float, p1: float, p2: float) -> tuple[float, float]:
    lo, hi = 1.0, 1e12
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        if a0 / np.sqrt((1 + (mid / p1) ** 2) * (1 + (mid / p2) ** 2)) > 1:
            lo = mid
        else:
            hi = mid
    wu = np.sqrt(lo * hi)
    return wu / (2 * np.pi), 180 - np.degrees(np.arctan(wu / p1) + np.arctan(wu / p2))


@pytest.mark.parametrize("p2", [2 * np.pi * 20e6, 2 * np.pi * 60e6])
def test_two_pole_margin_against_direct_evaluation(p2):
    a0, p1 = 1e4, 2 * np.pi * 1e3
    freq = np.logspace(0, 9, 2001)
    found = buffer.margins(freq, two_pole(a0, p1, p2, freq))
    ugf, pm = direct_margin(a0, p1, p2)
    assert found.a0_db == pytest.approx(80, abs=0.01)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.005)
    assert found.pm_deg == pytest.approx(pm, abs=0.3)


def test_positive_feedback_and_no_crossing_fail():
    freq = np.logspace(0, 9, 501)
    with pytest.raises(ValueError):
        buffer.margins(freq, -two_pole(1e4, 1e3, 1e8, freq))
    with pytest.raises(ValueError):
        buffer.margins(freq, two_pole(0.5, 1e3, 1e8, freq))
    with pytest.raises(ValueError):
        buffer.margins(freq[::-1], two_pole(1e4, 1e3, 1e8, freq))


def test_loop_gain_at_dc_is_the_two_stage_product():
    p = one_pole(g1=2e-6, g2=20e-6, gm7=1e-3, rz=1e3)
    t = buffer.loop_gain(p, np.array([0.01]))[0]
    assert t.real == pytest.approx(p.gm1 / p.g1 * p.gm7 / p.g2, rel=1e-3)
    assert abs(t.imag) < 1e-3 * t.real


def test_loop_gain_ugf_is_gm1_over_cc():
    p = one_pole()
    m = buffer.margins(buffer.LOOP_FREQ, buffer.loop_gain(p, buffer.LOOP_FREQ))
    assert m.ugf_hz == pytest.approx(p.gm1 / p.cc / (2 * np.pi), rel=0.02)
    assert m.pm_deg > 85


def test_static_error_is_one_over_one_plus_a0():
    assert buffer.static_error(20 * np.log10(999)) == pytest.approx(1e-3, rel=1e-9)
    assert buffer.static_error(0.0) == pytest.approx(0.5, rel=1e-9)


def test_worst_margins_pick_the_worst_level_in_either_order():
    fast, slow = one_pole(gm1=40e-6), one_pole(gm1=20e-6)
    for order in ([fast, slow], [slow, fast]):
        m = buffer.worst_margins(order)
        assert m.ugf_hz == pytest.approx(20e-6 / 1e-12 / (2 * np.pi), rel=0.02)
    with pytest.raises(ValueError):
        buffer.worst_margins([])


def test_settle_time_of_an_exponential_from_the_edge_midpoint():
    t = np.linspace(0, 1e-6, 20001)
    tau = 20e-9
    after = np.clip(t - 0.5e-9, 0, None)
    for sign in (1, -1):
        v = 1.0 + sign * 0.2 * (1 - np.exp(-after / tau))
        assert buffer.settle_time(t, v) == pytest.approx(tau * np.log(1000), rel=0.002)


def test_settle_time_takes_the_last_exit():
    t = np.linspace(0, 1e-6, 20001)
    v = np.full(t.shape, 1.1)
    v[t < 10e-9] = 0.9
    v[(t > 300e-9) & (t < 301e-9)] = 1.101   # a late glitch out of the band
    assert buffer.settle_time(t, v) == pytest.approx(301e-9 - 0.5e-9, abs=0.1e-9)


def test_settle_time_rejects_garbled_records():
    t = np.linspace(0, 1e-6, 1001)
    v = 1 + 0 * t
    with pytest.raises(ValueError):
        buffer.settle_time(t[::-1], v)
    with pytest.raises(ValueError):
        buffer.settle_time(t, v[:-1])
    with pytest.raises(ValueError):
        buffer.settle_time(t[:50], v[:50])
    drifting = 1 + 1e-3 * np.sin(2 * np.pi * t / 50e-9)
    with pytest.raises(ValueError):
        buffer.settle_time(t, drifting)


def test_offset_sigma_adds_both_sides_of_pair_and_mirror():
    assert buffer.offset_sigma(1e-3, 2e-3, gm1=2e-4, gm3=1e-4) == pytest.approx(2e-3, rel=1e-9)
    assert buffer.offset_sigma(1e-3, 0.0, gm1=2e-4, gm3=1e-4) == pytest.approx(np.sqrt(2) * 1e-3)
    assert buffer.pelgrom(5.456e-3, 28, 3) == pytest.approx(5.456e-3 / np.sqrt(84))


def test_noise_integral_of_a_white_density():
    freq = np.linspace(0, 1e6, 1001)
    assert buffer.integrated(freq, np.full(freq.shape, 10e-9)) == pytest.approx(10e-9 * 1e3, rel=1e-9)
    with pytest.raises(ValueError):
        buffer.integrated(freq[::-1], np.full(freq.shape, 10e-9))


def test_input_noise_is_the_first_stage_alone_without_other_sources():
    p = one_pole()
    freq = np.array([1e3, 1e5])
    e = np.array([30e-9, 10e-9])
    zero = np.zeros(2)
    assert buffer.input_noise(p, freq, e, zero, zero) == pytest.approx(e, rel=1e-9)
    louder = buffer.input_noise(p, freq, e, np.full(2, 1e-9), zero)
    assert np.all(louder > e)
    with pytest.raises(ValueError):
        buffer.input_noise(p, freq, e[:1], zero, zero)


# ---- teak_cal between fb and the pair's inn -----------------------------------

def test_faint_cal_leaves_the_follower_as_it_was():
    base = one_pole(g1=2e-6, g2=20e-6, gm7=1e-3, rz=1e3, cin=0.2e-12, cfi=0.05e-12, cif=0.05e-12)
    with_cal = replace(base, cal=faint_cal())
    # the gate and the pair's 0.2 pF make a pole at 8 GHz
    freq = np.logspace(3, 7, 9)
    assert buffer.loop_gain(with_cal, freq) == pytest.approx(buffer.loop_gain(base, freq), rel=2e-3)
    edges = [buffer.step(p, linear(p.gm1), linear(p.gm7), 0.9, 1.1) for p in (base, with_cal)]
    times = [buffer.settle_time(edge.t, edge.vo) for edge in edges]
    assert times[1] == pytest.approx(times[0], rel=2e-3)


def test_the_pair_sees_out_through_the_fb_gate():
    # inn holds only the gate's 10 kOhm to out and 1 pF (with the pair's own
    # 0.2 pF): v(inn) / v(out) = gon / (gon + s 1.2 pF), and T reads v(inn)
    p = one_pole(cin=0.2e-12, cal=faint_cal(gon=1e-4, cnn=1e-12))
    for f in (1e5, 13.3e6, 1e8):
        s = 2j * np.pi * f
        x = np.linalg.solve(buffer.nodes(p, s), -buffer.fb_column(p, s))
        assert x[buffer.INN] / x[buffer.OUT] == pytest.approx(1e-4 / (1e-4 + s * 1.2e-12), rel=1e-6)
        assert buffer.loop_gain(p, np.array([f]))[0] == pytest.approx(-x[buffer.INN], rel=1e-9)


def test_the_latch_branch_on_in_loads_the_source():
    # in holds the source's 1 kOhm, cii and the branch (100 kOhm into 0.2 pF
    # beside 0.05 pF), and the pair's gate draws nothing from it here, so the
    # follower's gain changes by (1 + RS Y_base) / (1 + RS (Y_base + Y_branch))
    base = one_pole()
    p = replace(base, cal=faint_cal(ci0=0.05e-12, rbi=1e5, cbi=0.2e-12))
    freq = np.array([1e5, 1 / (2 * np.pi * 1e5 * 0.2e-12), 1e8])
    s = 2j * np.pi * freq
    y_base = s * base.cii
    y_branch = s * 0.05e-12 + s * 0.2e-12 / (1 + s * 1e5 * 0.2e-12)
    expected = (1 + buffer.RS * y_base) / (1 + buffer.RS * (y_base + y_branch))
    ratio = buffer.follower_gain(p, freq) / buffer.follower_gain(base, freq)
    assert ratio == pytest.approx(expected, rel=1e-5)


def test_the_step_capacitances_are_the_small_signal_ones():
    # with the mirror instant and no tail transconductance, the closed
    # network's d/ds is its capacitance matrix, which step() integrates
    p = one_pole(pm=1e15, gmt=0.0, cx=0.03e-12, ccm=0.02e-12, cin=0.2e-12, cfi=0.05e-12, cif=0.04e-12,
                 cff=0.1e-12, c23=0.2e-12, cob=0.03e-12,
                 cal=faint_cal(gon=4e-3, cfn=-0.1e-12, cfb=0.5e-12, cnn=0.5e-12, ci0=0.04e-12,
                               rbi=1e5, cbi=0.2e-12, co0=0.01e-12, rbo=1.1e5, cbo=0.2e-12))
    n = buffer.size(p)
    s0, s1 = 2j * np.pi * 1e3, 2j * np.pi * 2e3
    slope = (buffer.closed(p, s1) - buffer.closed(p, s0)) / (s1 - s0)
    assert slope.real == pytest.approx(buffer.capacitances(p)[:n, :n], abs=1e-18)
