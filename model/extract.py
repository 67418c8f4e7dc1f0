"""Model parameters from the block runs."""

from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from model.spice import SpiceError, table

# ports in the order blocks_ac.sp writes them, and the sources it drives
PORTS = ("inp", "inn", "o1o", "o1c", "outc", "vbo", "vbc", "vbb", "vddo")
SOURCES = {
    "inp": "v_inp", "inn": "v_inn", "o1o": "v_o1o", "o1c": "v_o1c",
    "outc": "v_outc", "vbo": "v_vbo", "vbc": "v_vbc", "vbb": "v_vbb",
}
F_CAP = 1e6
F_MILLER = 3e6
FIT_BAND = (1e5, 3e8)
PM_GRID = (7, 9.5, 251)      # mirror pole search, log10 Hz
TD_GRID = (0.0, 3e-9, 301)   # mirror delay search, s
FIT_WORST = 0.01             # mean squared relative misfit allowed


@dataclass
class Cal:
    """teak_cal at its pins as the logic's reset leaves it (SI units): the
    closed fb gate joins fb (on out) to the pair's inn, and each latch input
    is a series resistor into a capacitor to ground behind it, on in and on
    out. The open in gate's coupling of in to inn is left out: cal_level
    checks that it is small."""

    gon: float       # fb gate conductance, fb to inn
    cfn: float       # fb to inn beside gon: negative, as a distributed RC line's -1/R + s C/6
                     # (mean of both directions: the kit's charge model is not reciprocal)
    cfb: float       # fb to ground (the gate's fb side), on out
    cnn: float       # inn to ground (the gate's inn side)
    ci0: float       # in to ground, beside its branch
    rbi: float       # in's latch branch: series resistance
    cbi: float       # in's latch branch: capacitance behind it
    co0: float       # out to ground, beside its branch
    rbo: float       # out's latch branch: series resistance
    cbo: float       # out's latch branch: capacitance behind it


@dataclass
class Level:
    """Small-signal parameters at one input level (SI units; rad/s for pm)."""

    vin: float
    vout: float
    vo1: float
    vbn: float
    it: float        # first-stage supply (tail) current
    gm1: float       # pair transconductance into an AC-shorted o1, at DC
    pm: float        # mirror pole (rad/s): gm1/2 reaches o1 through exp(-s td)/(1 + s/pm)
    td: float        # mirror delay (its cascode nodes)
    cx: float        # input-to-o1 feedthrough capacitance of the pair
    ccm: float       # common-mode input to o1 (current into o1 = s ccm vcm)
    g1: float        # first-stage conductance at o1
    gbt: float       # first stage: current into o1 per vbn volt at DC
    gmt: float       # tail current per vbn volt
    cin: float       # fb input capacitance, on out
    cii: float       # in input capacitance
    cif: float       # current into in per d(fb)/dt
    cfi: float       # current into fb per d(in)/dt
    rz: float        # Miller zero resistor
    cc: float        # Miller capacitor
    c1: float        # o1 to ground, both stages
    gm7: float       # second stage transconductance, o1 to out
    cff: float       # second stage: non-reciprocal o1-to-out capacitance
    g2: float        # second stage conductance at out
    c2: float        # out to ground, second stage, less cob
    gm8: float       # second stage sink: current into out per vbn volt
    c23: float       # out current per d(vbn)/dt beyond cob
    cob: float       # out to vbn
    gb: float        # conductance at vbn, all blocks
    cb: float        # vbn to ground, all blocks, less cob
    cl: float = 2e-12  # the column load this level drives
    cal: Cal | None = None  # teak_cal between fb and the pair's inn, where the top has it

    def as_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, values: dict) -> "Level":
        """A level as as_dict wrote it (model.json)."""
        values = dict(values)
        if values.get("cal") is not None:
            values["cal"] = Cal(**values["cal"])
        return cls(**values)


def admittances(folder: Path, ports: tuple[str, ...] = PORTS,
                sources: dict[str, str] = SOURCES) -> tuple[np.ndarray, dict[tuple[str, str], np.ndarray]]:
    """Frequencies and Y[port, source] from the y_<source>.txt files."""
    # Each port is driven through 1 F from its own source, so one AC run per
    # source is one column of Y; the source's own current is taken off.
    y: dict[tuple[str, str], np.ndarray] = {}
    freq = None
    for source, name in sources.items():
        data = table(folder / f"y_{name}.txt", 3 * len(ports), least_rows=40)
        if freq is None:
            freq = data[:, 0]
        elif data.shape[0] != freq.shape[0] or not np.allclose(data[:, 0], freq):
            raise SpiceError(f"y_{name}.txt: frequencies differ from the other columns")
        for k, port in enumerate(ports):
            if not np.allclose(data[:, 3 * k], freq):
                raise SpiceError(f"y_{name}.txt: column {3 * k} is not the frequency")
            y[(port, source)] = -(data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2])
    assert freq is not None
    if freq[0] > 2e3 or freq[-1] < 1e8:
        raise SpiceError("block AC run does not span 1 kHz to 100 MHz")
    return freq, y


def _at(freq: np.ndarray, values: np.ndarray, f: float) -> tuple[complex, float]:
    """The value at the AC point nearest f, and that point's angular frequency."""
    k = int(np.argmin(np.abs(np.log(freq / f))))
    if abs(np.log(freq[k] / f)) > 0.06:
        raise SpiceError(f"no AC point near {f:g} Hz")
    return complex(values[k]), float(2 * np.pi * freq[k])


def _cap(freq: np.ndarray, values: np.ndarray) -> float:
    """Im(Y) / w at F_CAP."""
    value, w = _at(freq, values, F_CAP)
    return value.imag / w


def fit_pair(freq: np.ndarray, gd: np.ndarray) -> tuple[float, float, float, float]:
    """gm1, pm, td, cx of Gd(s) = gm1/2 (1 + exp(-s td)/(1 + s/pm)) - s cx over FIT_BAND.

    gm1 is Gd at the lowest frequency; pm and td by a grid search, cx by
    least squares on the imaginary remainder, the error relative to |Gd|.
    """
    gm1 = float(gd[0].real)
    if not gm1 > 0:
        raise SpiceError(f"pair transconductance {gm1:g} S is not positive")
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    w = 2 * np.pi * freq[band]
    g = gd[band]
    poles = 2 * np.pi * np.logspace(*PM_GRID)
    delays = np.linspace(*TD_GRID)
    best = None
    for td in delays:
        path = np.exp(-1j * w * td) / (1 + 1j * np.outer(1 / poles, w))
        rest = g - gm1 / 2 * (1 + path)
        cx = -(rest.imag @ w) / (w @ w)
        error = np.sum(np.abs(rest + 1j * np.outer(cx, w)) ** 2 / np.abs(g) ** 2, axis=1)
        k = int(np.argmin(error))
        if best is None or error[k] < best[0]:
            best = (float(error[k]), float(poles[k]), float(td), float(cx[k]))
    assert best is not None
    error, pm, td, cx = best
    if pm <= poles[0] * 1.001 or pm >= poles[-1] * 0.999 or td >= delays[-1]:
        raise SpiceError(f"mirror pole {pm / 2 / np.pi:g} Hz or delay {td:g} s at the edge of the search")
    if error / w.size > FIT_WORST:
        raise SpiceError(f"the pair's transadmittance fits its form only to {np.sqrt(error / w.size):.1%}")
    return gm1, pm, td, cx


def level(freq: np.ndarray, y: dict, op: dict[str, float], cl: float) -> Level:
    """Parameters at one input level from its admittances and operating point,
    driving the column load cl."""
    def low(port: str, source: str) -> float:
        return float(y[(port, source)][0].real)

    def cap(port: str, source: str) -> float:
        return _cap(freq, y[(port, source)])

    gd = (y[("o1o", "inp")] - y[("o1o", "inn")]) / 2
    ycm = (y[("o1o", "inp")] + y[("o1o", "inn")]) / 2
    gm1, pm, td, cx = fit_pair(freq, gd)

    # Miller branch: -1/Y12 = Rz + 1/(s Cc)
    y12, w_mil = _at(freq, y[("o1c", "outc")], F_MILLER)
    z12 = -1 / y12
    rz, cc = z12.real, -1 / (w_mil * z12.imag)
    cob = -cap("vbc", "outc")
    c1c = _cap(freq, y[("o1c", "o1c")] + y[("o1c", "outc")])
    forward = y[("outc", "o1c")] - y[("o1c", "outc")]
    c2 = _cap(freq, y[("outc", "outc")] + y[("o1c", "outc")]) - cob
    vbn_sum = y[("vbo", "vbo")] + y[("vbc", "vbc")] + y[("vbb", "vbb")]

    found = Level(
        vin=op["op_vin"], vout=op["op_vout"], vo1=op["op_vo1"], vbn=op["op_vbn"], it=op["op_itail"],
        gm1=gm1, pm=pm, td=td, cx=cx,
        ccm=_cap(freq, ycm),
        g1=low("o1o", "o1o"),
        gbt=low("o1o", "vbo"),
        gmt=low("vddo", "vbo"),
        cin=cap("inn", "inn"),
        cii=cap("inp", "inp"),
        cif=cap("inp", "inn"),
        cfi=cap("inn", "inp"),
        rz=rz, cc=cc,
        c1=cap("o1o", "o1o") + c1c,
        gm7=float(forward[0].real),
        cff=-_cap(freq, forward),
        g2=low("outc", "outc"),
        c2=c2,
        gm8=low("outc", "vbc"),
        c23=-cap("outc", "vbc"),
        cob=cob,
        gb=float(vbn_sum[0].real),
        cb=_cap(freq, vbn_sum) - cob,
        cl=cl,
    )
    positive = ("cl", "it", "gm1", "g1", "gmt", "cin", "cii", "rz", "cc", "c1", "gm7", "g2", "c2", "gm8", "gb", "cb")
    bad = [name for name in positive if not getattr(found, name) > 0]
    if bad:
        raise SpiceError(f"block parameters not positive at in = {op['op_vin']:g} V: {', '.join(bad)}")
    return found


# teak_cal's ports in the order cal_ac.sp writes them, and the sources it drives
CAL_PORTS = ("in", "fb", "inn", "out")
CAL_SOURCES = {"in": "v_cin", "fb": "v_cfb", "inn": "v_cinn", "out": "v_cout"}
BRANCH_TAU = (-10, -6, 401)  # latch branch time constant search, log10 s
CAL_WORST = 0.02             # rms relative misfit allowed of each of teak_cal's fitted entries
# the band over which the fitted entries are checked: below 10 kHz each DC
# join's 1 MH takes a tenth of a latch input's admittance
CAL_CHECK = (1e4, 1e8)


def fit_branch(freq: np.ndarray, y: np.ndarray) -> tuple[float, float, float]:
    """c0, r, c of Y(s) = s c0 + s c / (1 + s r c) over FIT_BAND: a capacitor
    beside a resistor into a capacitor to ground.

    The time constant r c by a grid search; for each, c0 and c by least
    squares with each point's error relative to |Y|.
    """
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    s = 2j * np.pi * freq[band]
    target = y[band]
    weight = 1 / np.abs(target)
    best = None
    for tau in np.logspace(*BRANCH_TAU):
        basis = np.column_stack([s, s / (1 + s * tau)]) * weight[:, None]
        rows = np.concatenate([basis.real, basis.imag])
        rhs = np.concatenate([(target * weight).real, (target * weight).imag])
        (c0, c), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
        error = float(np.sum((rows @ np.array([c0, c]) - rhs) ** 2))
        if best is None or error < best[0]:
            best = (error, float(c0), float(c), float(tau))
    assert best is not None
    error, c0, c, tau = best
    if not (c0 > 0 and c > 0) or tau <= 10 ** BRANCH_TAU[0] * 1.001 or tau >= 10 ** BRANCH_TAU[1] * 0.999:
        raise SpiceError(f"no branch fits this admittance (c0 {c0:g} F, c {c:g} F, r c {tau:g} s)")
    if np.sqrt(error / s.size) > CAL_WORST:
        raise SpiceError(f"the branch fits its admittance only to {np.sqrt(error / s.size):.1%}")
    return c0, tau / c, c


# teak_cal's element nodes: its four pins, then the latch inputs' far ends
CAL_NODES = (*CAL_PORTS, "gi", "go")


def cal_elements(cal: Cal) -> tuple[np.ndarray, np.ndarray]:
    """teak_cal's conductance and capacitance matrices over CAL_NODES."""
    g, c = np.zeros((6, 6)), np.zeros((6, 6))
    at = {name: k for k, name in enumerate(CAL_NODES)}

    def between(m, a, b, value):
        i, j = at[a], at[b]
        m[i, i] += value
        m[j, j] += value
        m[i, j] -= value
        m[j, i] -= value

    between(g, "fb", "inn", cal.gon)
    between(c, "fb", "inn", cal.cfn)
    for node, value in (("fb", cal.cfb), ("inn", cal.cnn), ("in", cal.ci0), ("gi", cal.cbi),
                        ("out", cal.co0), ("go", cal.cbo)):
        c[at[node], at[node]] += value
    between(g, "in", "gi", 1 / cal.rbi)
    between(g, "out", "go", 1 / cal.rbo)
    return g, c


def cal_admittance(cal: Cal, s: complex) -> np.ndarray:
    """teak_cal's admittance matrix at its pins (rows and columns as CAL_PORTS),
    its two inner nodes eliminated."""
    g, c = cal_elements(cal)
    y = g + s * c
    pins, inner = slice(0, len(CAL_PORTS)), slice(len(CAL_PORTS), None)
    return y[pins, pins] - y[pins, inner] @ np.linalg.solve(y[inner, inner], y[inner, pins])


def cal_level(freq: np.ndarray, y: dict) -> Cal:
    """teak_cal's elements from its admittances at one operating point; each
    entry of the fitted matrix must match the measured one over CAL_CHECK."""
    def cap(port: str, *sources: str) -> float:
        return _cap(freq, sum(y[(port, source)] for source in sources))

    gon = -float(y[("inn", "fb")][0].real)
    if not gon > 0:
        raise SpiceError(f"teak_cal's fb gate conductance {gon:g} S is not positive: the gate is not closed")
    ci0, rbi, cbi = fit_branch(freq, y[("in", "in")])
    co0, rbo, cbo = fit_branch(freq, y[("out", "out")])
    found = Cal(gon=gon, cfn=-(cap("inn", "fb") + cap("fb", "inn")) / 2, cfb=cap("fb", "fb", "inn"), cnn=cap("inn", "inn", "fb"),
                ci0=ci0, rbi=rbi, cbi=cbi, co0=co0, rbo=rbo, cbo=cbo)
    negative = [name for name, value in asdict(found).items() if value < 0 and name != "cfn"]
    if negative:
        raise SpiceError(f"teak_cal's elements negative: {', '.join(negative)}")
    band = (freq >= CAL_CHECK[0]) & (freq <= CAL_CHECK[1])
    fitted = np.array([cal_admittance(found, 2j * np.pi * f) for f in freq[band]])
    for i, port in enumerate(CAL_PORTS):
        for j, source in enumerate(CAL_PORTS):
            measured = y[(port, source)][band]
            if fitted[0, i, j] != 0:
                misfit = float(np.sqrt(np.mean(np.abs(fitted[:, i, j] - measured) ** 2 / np.abs(measured) ** 2)))
            else:
                # an entry the elements leave out must be small beside both pins' own
                scale = np.minimum(np.abs(y[(port, port)][band]), np.abs(y[(source, source)][band]))
                misfit = float(np.max(np.abs(measured) / scale))
            if misfit > CAL_WORST:
                raise SpiceError(f"teak_cal's Y[{port}, {source}] fits its elements only to {misfit:.1%}")
    return found


@dataclass
class Curve:
    """A block's DC current against one voltage, as a deviation from the operating point."""

    x: np.ndarray
    i: np.ndarray

    def __call__(self, v):
        if np.any(np.asarray(v) < self.x[0]) or np.any(np.asarray(v) > self.x[-1]):
            raise SpiceError(f"model left its DC table: {v} outside {self.x[0]:g} to {self.x[-1]:g} V")
        return np.interp(v, self.x, self.i)


def curve(path: Path, origin: float, span: float) -> Curve:
    """A wrdata DC sweep (voltage, current) shifted so that x = 0 and i = 0 at origin."""
    data = table(path, 2, least_rows=20)
    x = data[:, 0] - origin
    if np.any(np.diff(x) <= 0):
        raise SpiceError(f"{path}: sweep not increasing")
    if x[0] > -span * 0.98 or x[-1] < span * 0.98:
        raise SpiceError(f"{path}: sweep does not reach +-{span:g} V about {origin:g} V")
    i = data[:, 1] - np.interp(0.0, x, data[:, 1])
    return Curve(x=x, i=i)


def mirror_gm(path: Path, current: float) -> float:
    """gm where one mirror device carries current (a wrdata sweep of gate voltage, drain current)."""
    data = table(path, 2, least_rows=20)
    vg, idrain = data[:, 0], np.abs(data[:, 1])
    if np.any(np.diff(vg) <= 0):
        raise SpiceError(f"{path}: gate sweep not increasing")
    gm = -np.gradient(idrain, vg)
    # a PMOS with its source at vdd: current falls as the gate rises; take the
    # first crossing from the top of the sweep down
    above = np.nonzero(idrain >= current)[0]
    if above.size == 0 or above[-1] + 1 >= idrain.size or idrain[0] <= current:
        raise SpiceError(f"{path}: drain current never crosses {current:g} A")
    k = int(above[-1])
    share = (idrain[k] - current) / (idrain[k] - idrain[k + 1])
    found = float(gm[k] + share * (gm[k + 1] - gm[k]))
    if not found > 0:
        raise SpiceError(f"{path}: transconductance {found:g} S is not positive")
    return found
