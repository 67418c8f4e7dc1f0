"""Buffer equations."""

from dataclasses import dataclass

import numpy as np

from model.extract import CAL_NODES, Cal, Curve, Level, cal_elements

_trapezoid = getattr(np, "trapezoid", None) or np.trapz

RS = 1e3            # the benches' source resistance into in
BAND_V = 0.2e-3     # 0.1% of the 200 mV step
EDGE_S = 1e-9       # the bench's input edge
WINDOW_S = 1e-6     # edge to the end of its half of the bench
SETTLED_S = 100e-9  # settled value: mean over the window's last 100 ns
MIRROR_FLOOR = 0.01 # least share of its resting current that sets the mirror's pole


# ---- small signal -------------------------------------------------------------

# the nodes: the follower's five, then teak_cal's where the top has it: the
# pair's inn behind the fb gate and the two latch inputs' far ends
IN, O1, Z, OUT, VBN = range(5)
INN, GI, GO = 5, 6, 7


def mirror(p: Level, s):
    return np.exp(-s * p.td) / (1 + s / p.pm)


def gd(p: Level, s):
    return p.gm1 / 2 * (1 + mirror(p, s)) - s * p.cx


def yvb(p: Level, s):
    return p.gbt + p.gmt / 2 * (1 - mirror(p, s))


def size(p: Level) -> int:
    return 5 if p.cal is None else 8


def gate_node(p: Level) -> int:
    """The node of the pair's inn gate: out itself, or inn behind teak_cal's fb gate."""
    return OUT if p.cal is None else INN


def cal_stamps(cal: Cal) -> tuple[np.ndarray, np.ndarray]:
    """teak_cal's conductance and capacitance matrices over the eight nodes:
    its fb and out pins are both on out, its in pin on in."""
    node = {"in": IN, "fb": OUT, "inn": INN, "out": OUT, "gi": GI, "go": GO}
    place = np.array([node[name] for name in CAL_NODES])

    def spread(m: np.ndarray) -> np.ndarray:
        full = np.zeros((8, 8))
        np.add.at(full, (place[:, None], place[None, :]), m)
        return full

    g, c = cal_elements(cal)
    return spread(g), spread(c)


def nodes(p: Level, s: complex) -> np.ndarray:
    """The node admittance matrix, rows and columns as the node numbers above,
    with the pair's inn gate open: its own load stays on its node."""
    m = np.zeros((size(p), size(p)), dtype=complex)
    n = gate_node(p)
    m[IN, IN] = 1 / RS + s * p.cii
    m[O1, [IN, O1, Z, VBN]] = [gd(p, s) + s * p.ccm, p.g1 + s * p.c1 + 1 / p.rz, -1 / p.rz, yvb(p, s)]
    m[Z, [O1, Z, OUT]] = [-1 / p.rz, 1 / p.rz + s * p.cc, -s * p.cc]
    m[OUT, [O1, Z, OUT, VBN]] = [p.gm7 - s * p.cff, -s * p.cc, p.g2 + s * total_out(p), p.gm8 - s * p.c23]
    m[VBN, [OUT, VBN]] = [-s * p.cob, p.gb + s * (p.cb + p.cob)]
    m[n, IN] += s * p.cfi
    m[n, n] += s * p.cin
    if p.cal is not None:
        g, c = cal_stamps(p.cal)
        m += g + s * c
    return m


def total_out(p: Level) -> float:
    """out to ground from the second stage, the load, Cc and cob; the pair's
    inn gate adds cin on its own node (out, or inn), teak_cal its stamps."""
    return p.c2 + p.cl + p.cc + p.cob


def fb_column(p: Level, s: complex) -> np.ndarray:
    """What the pair's inn gate adds to each row, per volt on it."""
    column = np.zeros(size(p), dtype=complex)
    column[IN] = s * p.cif
    column[O1] = -gd(p, s) + s * p.ccm
    return column


def loop_gain(p: Level, freq: np.ndarray) -> np.ndarray:
    """T(j 2 pi f) = -v(gate) / v(drive) with the source at 0: the loop
    broken at the pair's inn gate, its load kept on its node (out, or inn)."""
    t = np.empty(freq.shape, dtype=complex)
    for k, f in enumerate(freq):
        s = 2j * np.pi * f
        t[k] = -np.linalg.solve(nodes(p, s), -fb_column(p, s))[gate_node(p)]
    return t


def closed(p: Level, s: complex) -> np.ndarray:
    """The follower's node matrix with the loop closed."""
    m = nodes(p, s)
    m[:, gate_node(p)] += fb_column(p, s)
    return m


def follower_gain(p: Level, freq: np.ndarray) -> np.ndarray:
    """H = vo / vs of the closed follower."""
    h = np.empty(freq.shape, dtype=complex)
    drive = np.zeros(size(p), dtype=complex)
    drive[IN] = 1 / RS
    for k, f in enumerate(freq):
        s = 2j * np.pi * f
        h[k] = np.linalg.solve(closed(p, s), drive)[OUT]
    return h


@dataclass
class Margins:
    a0_db: float
    ugf_hz: float
    pm_deg: float


def margins(freq: np.ndarray, t: np.ndarray) -> Margins:
    """DC gain (first point), first fall of |T| through 1, and 180 + phase there.

    The phase is continuous from the first point, which must lie within 90
    degrees of zero (negative feedback), as in the loop bench.
    """
    if freq.ndim != 1 or freq.shape != t.shape or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise ValueError("margins: frequencies must rise, one per loop-gain point")
    db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) >= 90:
        raise ValueError("margins: the loop is not negative feedback at its first point")
    below = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if below.size == 0:
        raise ValueError("margins: |T| never falls through 1")
    k = int(below[0])
    share = db[k] / (db[k] - db[k + 1])
    logf = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    ph = phase[k] + share * (phase[k + 1] - phase[k])
    return Margins(a0_db=float(db[0]), ugf_hz=float(10 ** logf), pm_deg=float(180 + ph))


LOOP_FREQ = np.logspace(-1, 9, 1001)


def static_error(a0_db: float) -> float:
    """The follower's static gain error, 1 / (1 + A0), with A0 from its dB figure."""
    return 1 / (1 + 10 ** (a0_db / 20))


def worst_margins(levels: list[Level]) -> Margins:
    """The worst gain, UGF and phase margin over the input levels, as the loop bench takes them."""
    if not levels:
        raise ValueError("worst_margins: no levels")
    each = [margins(LOOP_FREQ, loop_gain(p, LOOP_FREQ)) for p in levels]
    return Margins(
        a0_db=min(m.a0_db for m in each),
        ugf_hz=min(m.ugf_hz for m in each),
        pm_deg=min(m.pm_deg for m in each),
    )


# ---- noise --------------------------------------------------------------------

def input_noise(p: Level, freq: np.ndarray, e_ota: np.ndarray, i_cs: np.ndarray, i_bias: np.ndarray) -> np.ndarray:
    """Input-referred noise density of the follower, V/rtHz.

    e_ota: the first stage's noise referred to its input; i_cs: the second
    stage's noise current at out; i_bias: the bias block's at vbn. The two
    currents reach out through the closed loop and are divided by vo/vs.
    teak_cal's resistors add no noise here (its fb gate, a few hundred Ohm
    in series with the pair's inn, would add about 2 nV/rtHz in quadrature).
    """
    if not (freq.shape == e_ota.shape == i_cs.shape == i_bias.shape):
        raise ValueError("input_noise: one density per frequency")
    en = np.empty(freq.shape)
    for k, f in enumerate(freq):
        s = 2j * np.pi * f
        z = np.linalg.inv(closed(p, s))
        h = z[OUT, IN] / RS
        out = abs(z[OUT, OUT]) ** 2 * i_cs[k] ** 2 + abs(z[OUT, VBN]) ** 2 * i_bias[k] ** 2
        en[k] = np.sqrt(e_ota[k] ** 2 + out / abs(h) ** 2)
    return en


def integrated(freq: np.ndarray, density: np.ndarray) -> float:
    """sqrt of the integral of density^2 over freq (trapezoids in f)."""
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("integrated: frequencies must rise")
    d2 = density ** 2
    return float(np.sqrt(np.sum((d2[1:] + d2[:-1]) / 2 * np.diff(freq))))


# ---- offset -------------------------------------------------------------------

def offset_sigma(sigma_pair: float, sigma_mirror: float, gm1: float, gm3: float) -> float:
    """Input offset sigma of the pair and the mirror: each side's threshold
    mismatch is independent, sigma_dev per device, the mirror's referred to
    the input by gm3 / gm1 (gm1 of the whole pair is each device's gm)."""
    return float(np.sqrt(2 * sigma_pair ** 2 + 2 * (gm3 / gm1 * sigma_mirror) ** 2))


def pelgrom(slope_v_um: float, w_um: float, l_um: float) -> float:
    """Per-device threshold sigma of the kit: slope / sqrt(W L)."""
    return slope_v_um / np.sqrt(w_um * l_um)


# ---- step ---------------------------------------------------------------------

@dataclass
class Step:
    t: np.ndarray     # s, from the start of the edge
    vo: np.ndarray    # V, absolute


def _static(p: Level, pair: Curve, cs: Curve, vin: float) -> np.ndarray:
    """The settled state at source deviation vin, by bisection on v1: the node
    voltages (inn and the latch inputs' far ends at out and in), then m."""
    def residual(v1: float) -> tuple[float, float]:
        vo = -float(np.interp(v1, cs.x, cs.i)) / p.g2
        return float(np.interp(vin - vo, pair.x, pair.i)) + p.g1 * v1, vo

    lo, hi = cs.x[0], cs.x[-1]
    if residual(lo)[0] * residual(hi)[0] > 0:
        raise ValueError("step: no settled state within the second stage's DC table")
    for _ in range(100):
        mid = (lo + hi) / 2
        if residual(mid)[0] * residual(lo)[0] > 0:
            lo = mid
        else:
            hi = mid
    v1 = (lo + hi) / 2
    vo = residual(v1)[1]
    i2 = -float(np.interp(vin - vo, pair.x, pair.i)) / 2
    cal = [] if p.cal is None else [vo, vin, vo]
    return np.array([vin, v1, v1, vo, 0.0, *cal, i2])


def capacitances(p: Level) -> np.ndarray:
    """The capacitance matrix of the closed follower over its nodes, then the
    mirror's state m, whose row is 1 / pm: what multiplies d/dt in step()."""
    n, g = size(p), gate_node(p)
    e = np.zeros((n + 1, n + 1))
    e[IN, [IN, g]] += [p.cii, p.cif]
    e[O1, [IN, O1, g]] += [p.ccm - p.cx, p.c1, p.ccm + p.cx]
    e[Z, [Z, OUT]] += [p.cc, -p.cc]
    e[OUT, [O1, Z, OUT, VBN]] += [-p.cff, -p.cc, total_out(p), -p.c23]
    e[VBN, [OUT, VBN]] += [-p.cob, p.cb + p.cob]
    e[g, [IN, g]] += [p.cfi, p.cin]
    e[n, n] = 1 / p.pm
    if p.cal is not None:
        e[:n, :n] += cal_stamps(p.cal)[1]
    return e


def step(p: Level, pair: Curve, cs: Curve, v_from: float, v_to: float, dt_max: float = 0.05e-9) -> Step:
    """The follower's response to the bench's edge of the source from v_from
    to v_to (absolute volts) at the level p, whose operating point is at v_to."""
    n, g = size(p), gate_node(p)
    e_inv = np.linalg.inv(capacitances(p))
    g_cal = np.zeros((n, n)) if p.cal is None else cal_stamps(p.cal)[0]
    d0, d1 = v_from - p.vin, v_to - p.vin
    slope = (d1 - d0) / EDGE_S

    def source(t: float) -> float:
        return d0 + slope * min(max(t, 0.0), EDGE_S)

    def halves(x: np.ndarray) -> tuple[float, float]:
        ip = float(np.interp(x[IN] - x[g], pair.x, pair.i))
        return (p.gmt * x[VBN] + ip) / 2, (p.gmt * x[VBN] - ip) / 2

    def rhs(x: np.ndarray, t: float, i2_late: float) -> np.ndarray:
        vi, v1, vz, vo, vb = x[:5]
        m = x[n]
        i1, _ = halves(x)
        currents = np.zeros(n + 1)
        currents[:5] = [
            (source(t) - vi) / RS,
            -(i1 - m) - p.g1 * v1 - p.gbt * vb - (v1 - vz) / p.rz,
            (v1 - vz) / p.rz,
            -float(np.interp(v1, cs.x, cs.i)) - p.g2 * vo - p.gm8 * vb,
            -p.gb * vb,
        ]
        currents[:n] -= g_cal @ x[:n]
        currents[n] = np.sqrt(max(p.it / 2 + m, MIRROR_FLOOR * p.it / 2) / (p.it / 2)) * (i2_late - m)
        return e_inv @ currents

    x = _static(p, pair, cs, d0)
    i2_rest = halves(x)[1]
    # the fastest rate of the network, linearised where it starts (the delay
    # taken as none), sets the time step; the delay is a whole number of steps
    base = rhs(x, 2 * EDGE_S, i2_rest)
    jac = np.empty((n + 1, n + 1))
    for j, h in enumerate([1e-5] * n + [1e-9]):
        nudged = x.copy()
        nudged[j] += h
        jac[:, j] = (rhs(nudged, 2 * EDGE_S, halves(nudged)[1]) - base) / h
    rate = float(np.max(np.abs(np.linalg.eigvals(jac))))
    per_edge = max(int(np.ceil(EDGE_S / min(dt_max, 1.0 / rate))), 1)
    dt = EDGE_S / per_edge
    steps = int(round(WINDOW_S / dt))
    lag = p.td / dt

    history = np.full(steps + 2, i2_rest)   # i2 at each step, for the mirror's delay

    def late(t_index: float) -> float:
        """i2 at step t_index - lag, linear between stored steps; the rest state before 0."""
        back = t_index - lag
        if back <= 0:
            return i2_rest
        k = int(np.floor(back))
        share = back - k
        return float(history[k] + share * (history[k + 1] - history[k])) if share else float(history[k])

    t_out = np.empty(steps + 1)
    v_out = np.empty(steps + 1)
    t_out[0], v_out[0] = 0.0, x[OUT]
    history[0] = halves(x)[1]
    for k in range(steps):
        t = k * dt
        # a delay shorter than a step reads the step being taken: hold its start
        mid, end = (late(k + 0.5), late(k + 1.0)) if lag >= 1 else (history[k], history[k])
        k1 = rhs(x, t, late(k))
        k2 = rhs(x + dt / 2 * k1, t + dt / 2, mid)
        k3 = rhs(x + dt / 2 * k2, t + dt / 2, mid)
        k4 = rhs(x + dt * k3, t + dt, end)
        x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        history[k + 1] = halves(x)[1]
        t_out[k + 1], v_out[k + 1] = t + dt, x[OUT]
    if not np.all(np.isfinite(v_out)):
        raise ValueError("step: the model's output is not finite")
    return Step(t=t_out, vo=p.vout + v_out)


def settle_time(t: np.ndarray, v: np.ndarray, band: float = BAND_V) -> float:
    """0.1% settling as the step bench takes it: the settled value is the mean
    over the last 100 ns; the time is the last exit from the band around it,
    linearly interpolated, measured from the edge's midpoint (t = 0.5 ns)."""
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or np.any(np.diff(t) <= 0):
        raise ValueError("settle_time: times must rise, one per sample")
    if t[-1] - t[0] < SETTLED_S * 2:
        raise ValueError("settle_time: the record is too short for a settled value")
    tail = t >= t[-1] - SETTLED_S
    settled = float(_trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
    err = np.abs(v - settled) - band
    search = t <= t[-1] - SETTLED_S
    outside = np.nonzero((err[:-1] > 0) & (err[1:] <= 0) & search[1:])[0]
    if outside.size == 0:
        raise ValueError("settle_time: the output never enters the band from outside it")
    k = int(outside[-1])
    if np.any(err[k + 1:] > 0):
        raise ValueError("settle_time: the output leaves the band again and stays out")
    share = err[k] / (err[k] - err[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]) - EDGE_S / 2)
