"""Linear equations of the sampling loop in VCO phase: L(s) = Kpd·Kcp·Z(s)·Kv/s·exp(-s·delay), with Z(s) the filter
R in series with C1, and C2 across both."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar


@dataclasses.dataclass(frozen=True)
class Loop:
    gain: float  # Kpd·Kcp·R·Kv·C1/(C1+C2), rad/s
    fz: float  # filter zero, Hz
    fp: float  # C2 pole, Hz (inf without C2)
    delay: float  # charge delivery after the sample, s

    def __post_init__(self):
        for name in ("gain", "fz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.fp, (int, float)) and self.fp > self.fz):
            raise ValueError(f"fp must lie above fz ({self.fz:.4g} Hz), not {self.fp!r}")
        if not (isinstance(self.delay, (int, float)) and math.isfinite(self.delay) and self.delay >= 0):
            raise ValueError(f"delay must be a non-negative number, not {self.delay!r}")

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        pole = 1 if math.isinf(self.fp) else 1 + s / (2 * np.pi * self.fp)
        return self.gain * (s + 2 * np.pi * self.fz) / (s**2 * pole) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        open_loop = self.open_loop(f)
        return open_loop / (1 + open_loop)


# BUILDERS

def from_parts(kpd, kcp, kv, r, c1, c2, delay):
    """The loop of a sampler gain Kpd (V/rad), average transconductance Kcp (A/V), oscillator gain Kv (rad/s/V)
    and the filter R, C1, C2."""
    values = dict(kpd=kpd, kcp=kcp, kv=kv, r=r, c1=c1)
    for name, value in values.items():
        if not (math.isfinite(float(value)) and float(value) > 0):
            raise ValueError(f"{name} must be positive, not {value!r}")
    if not (math.isfinite(float(c2)) and float(c2) >= 0):
        raise ValueError(f"c2 must be zero or positive, not {c2!r}")
    fp = math.inf if c2 == 0 else (c1 + c2) / (2 * math.pi * r * c1 * c2)
    return Loop(kpd * kcp * kv * r * c1 / (c1 + c2), 1 / (2 * math.pi * r * c1), fp, delay)


def from_crossover(fc, fz, fp, delay, scale=1.0, gain=1.0):
    """The loop whose asymptotic crossover Kpd·Kcp·R·Kv·C1/(C1+C2) is fc at nominal gain. scale spreads R·C, so it
    moves fz and fp by 1/scale while Gm·R, and with it the crossover, stays. gain multiplies Kpd·Gm·Kv."""
    for name, value in dict(fc=fc, scale=scale, gain=gain).items():
        if not (math.isfinite(float(value)) and float(value) > 0):
            raise ValueError(f"{name} must be positive, not {value!r}")
    fp = math.inf if fp is None else fp / scale
    return Loop(2 * math.pi * fc * gain, fz / scale, fp, delay)


# FIGURES

def _span(loop):
    low = min(loop.fz, loop.gain / (2 * math.pi)) / 1e3
    high = max(loop.gain / (2 * math.pi), loop.fz) * 1e3
    return low, high


def crossover(loop):
    """Frequency where |L| falls through 1, in Hz. |L| falls monotonically, so there is exactly one."""
    low, high = _span(loop)
    return math.exp(brentq(lambda x: math.log(abs(loop.open_loop(math.exp(x)))), math.log(low), math.log(high), xtol=1e-12))


def phase_margin(loop):
    """180° plus the phase of L at crossover, in degrees, with the delay's phase unwrapped."""
    f = crossover(loop)
    s = 2j * math.pi * f
    pole = 1 if math.isinf(loop.fp) else 1 + s / (2 * math.pi * loop.fp)
    rational = (s + 2 * math.pi * loop.fz) / (s**2 * pole)
    return 180 + math.degrees(np.angle(rational) - 2 * math.pi * f * loop.delay)


def _grid(loop):
    low, high = _span(loop)
    return np.geomspace(low, high, 20001)


def peaking(loop):
    """Largest |H| in dB, H = L/(1+L)."""
    f = _grid(loop)
    magnitude = np.abs(loop.closed_loop(f))
    k = int(np.argmax(magnitude))
    k0, k1 = max(k - 1, 0), min(k + 1, f.size - 1)
    best = minimize_scalar(lambda x: -abs(loop.closed_loop(math.exp(x))), bounds=(math.log(f[k0]), math.log(f[k1])),
                           method="bounded", options={"xatol": 1e-10})
    return 20 * math.log10(max(magnitude[k], -best.fun))


def bandwidth(loop):
    """Highest frequency where |H| falls through -3 dB, in Hz."""
    f = _grid(loop)
    level = 10 ** (-3 / 20)
    above = np.flatnonzero(np.abs(loop.closed_loop(f)) >= level)
    if above.size == 0 or above[-1] == f.size - 1:
        raise ValueError("the closed loop has no -3 dB point in the searched span")
    k = above[-1]
    return math.exp(brentq(lambda x: abs(loop.closed_loop(math.exp(x))) - level, math.log(f[k]), math.log(f[k + 1]),
                           xtol=1e-12))
