"""Hand-made model levels."""

import numpy as np

from model.extract import Cal, Curve, Level


def one_pole(**change) -> Level:
    """A two-stage loop whose second pole sits 250 times over its UGF:
    UGF gm1 / Cc = 2e7 rad/s (tau 50 ns), Rz = 1/gm7 cancels the Miller zero,
    the mirror and the input node are over a thousand times faster."""
    values = dict(
        vin=1.0, vout=1.0, vo1=1.0, vbn=0.7, it=40e-6,
        gm1=20e-6, pm=1e10, td=0.0, cx=0.0, ccm=0.0,
        g1=1e-9, gbt=0.0, gmt=1e-6, cin=0.0, cii=0.1e-12, cif=0.0, cfi=0.0,
        rz=100.0, cc=1e-12, c1=1e-12, gm7=10e-3, cff=0.0, g2=1e-6, c2=0.0,
        gm8=1e-6, c23=0.0, cob=0.0, gb=1e-3, cb=1e-12,
    )
    values.update(change)
    return Level(**values)


def linear(gm: float, span: float = 0.5, points: int = 2001) -> Curve:
    x = np.linspace(-span, span, points)
    return Curve(x=x, i=gm * x)


def saturating(gm: float, limit: float, span: float = 0.5, points: int = 2001) -> Curve:
    x = np.linspace(-span, span, points)
    return Curve(x=x, i=np.clip(gm * x, -limit, limit))


def faint_cal(**change) -> Cal:
    """teak_cal's elements all but absent: a 10 mS fb gate with no capacitance,
    latch branches of 1 GOhm into 1 aF."""
    values = dict(gon=1e-2, cfn=0.0, cfb=0.0, cnn=0.0, ci0=0.0, rbi=1e9, cbi=1e-18, co0=0.0, rbo=1e9, cbo=1e-18)
    values.update(change)
    return Cal(**values)
