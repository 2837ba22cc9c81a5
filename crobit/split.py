"""The split run of the loop bench: the ring and divider fitted as behavioural blocks, and the top level that puts
them in place of their transistor cells."""

import dataclasses
import math
import re

import numpy as np
from scipy.optimize import brentq

from . import ROOT

TOP = ROOT / "spice" / "crobit_top.sp"
SPLIT_TOP = "crobit_top_split"
SHARPEST = 20.0  # upper bound of the ring model's waveform parameter
TRACK_WINDOW = 63e-12  # crobit_sspd's track pulse at half the supply, tt
# ngspice names a node of a placed subcircuit by its instance and node, inside crobit_top_split as outside it, so
# the ring's track input joins the sampler's pulse by this name without a port on crobit_sspd
TRACK_NODE = "xsspd.pulse"


@dataclasses.dataclass(frozen=True)
class RingFit:
    f0: float  # Hz at v0
    v0: float  # V
    kv: float  # Hz/V
    kv2: float  # Hz/V^2
    kv3: float  # Hz/V^3
    middle: float  # mean level of the sampled node, share of the supply
    swing: float  # half its swing, share of the supply
    sharp: float  # waveform steepness that gives the measured rising slope

    def frequency(self, v):
        dv = np.asarray(v, dtype=float) - self.v0
        return self.f0 + self.kv * dv + self.kv2 * dv**2 + self.kv3 * dv**3

    def gain(self, v):
        dv = np.asarray(v, dtype=float) - self.v0
        return self.kv + 2 * self.kv2 * dv + 3 * self.kv3 * dv**2


def sharpness(slope, amplitude, frequency):
    """k of the shape tanh(k·sin θ)/tanh k whose rising slope at the mean, amplitude·2πf·k/tanh k, equals slope."""
    for name, value in (("slope", slope), ("amplitude", amplitude), ("frequency", frequency)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value!r}")
    ratio = slope / (amplitude * 2 * math.pi * frequency)
    if ratio < 1:
        raise ValueError(f"a slope of {slope:.4g} V/s is below that of a sine of the same swing and frequency")
    top = SHARPEST / math.tanh(SHARPEST)
    if ratio > top:
        raise ValueError(f"a slope of {slope:.4g} V/s needs a waveform steeper than k = {SHARPEST}")
    if ratio - 1 < 1e-9:
        return 1e-4
    return brentq(lambda k: k / math.tanh(k) - ratio, 1e-4, SHARPEST)


def fit_ring(volts, freqs, v0, level, low, high, slope, vdd, shift=0.0):
    """The ring model of one band: a polynomial of at most third order through the measured (vtune, frequency)
    points, about v0, raised by shift (Hz), and the waveform of the sampled node."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.shape != freqs.shape:
        raise ValueError("need at least two (vtune, frequency) points of equal count")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("the tuning points must be finite")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("the frequency must rise with vtune at distinct vtune points")
    if not low < level < high <= vdd * 1.2 or low < -0.2 * vdd:
        raise ValueError(f"the sampled node's levels are not ordered: low {low}, mean {level}, high {high}")
    degree = min(3, volts.size - 1)
    coefficients = np.polyfit(volts - v0, freqs, degree)[::-1]
    coefficients = np.concatenate([coefficients, np.zeros(4 - coefficients.size)])
    f0 = float(coefficients[0] + shift)
    amplitude = min(level - low, high - level)
    return RingFit(f0, float(v0), float(coefficients[1]), float(coefficients[2]), float(coefficients[3]),
                   level / vdd, amplitude / vdd, sharpness(slope, amplitude, f0))


def rising_crossings(fit, start, stop, phase0=0.0):
    """Rising crossings of the model's sampled node (ph1, four thirds of π behind ph0) at its mean level between
    start and stop, while the model runs at f0 with no excess phase."""
    first = math.ceil(fit.f0 * start + phase0 - 2 / 3)
    last = math.floor(fit.f0 * stop + phase0 - 2 / 3)
    return (np.arange(first, last + 1) + 2 / 3 - phase0) / fit.f0


def split_top(fit, lag, phase0=0.0, pump_leakage=0.0, top_text=None, loss=0.0, kick=0.0, kick_last=0.0,
              window=TRACK_WINDOW, fine_step=0.0, fine_edge=0.0, fine_every=2e-9):
    """crobit_top with the ring and divider replaced by their fitted models, the helper's PFD and pump by the
    model's, and the output buffer left out, as the subcircuit crobit_top_split. phase0 (cycles) sets the ring's phase at t = 0, the divider's
    rising edges come where f0·t + phx - lag is a whole number of N cycles, and pump_leakage (A, positive raises
    vtune) stands for the disabled transistor pump. The ring's track input is the sampler's pulse, and each track
    window of width window (s) delays the ring by loss (s, at zero timing error) plus kick times the window's timing
    error from the rising crossing of ph1 plus kick_last times that of the window before. With fine_step (s) set,
    the ring bounds the time step to it around the reference edges, the first at fine_edge and then every
    fine_every (s), and through each track window, and the transient's own limit holds between them."""
    for name, value in (("loss", loss), ("kick", kick), ("kick_last", kick_last), ("window", window),
                        ("fine_step", fine_step), ("fine_edge", fine_edge), ("fine_every", fine_every)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, not {value!r}")
    if window <= 0:
        raise ValueError(f"the track window must be positive, not {window!r}")
    if fine_step < 0 or fine_every <= 0:
        raise ValueError(f"the fine step must be at least 0 and its edges positive apart, not {fine_step!r} every "
                         f"{fine_every!r}")
    text = TOP.read_text() if top_text is None else top_text
    ring = re.compile(r"(?im)^xring\s+vdd\s+vss\s+vtune\s+ibn\s+(b0\s+b1\s+b2\s+b3\s+b4\s+ph0\s+ph1\s+ph2)\s+crobit_ring\s*$")
    sampler = re.compile(r"(?im)^xsspd\s+vdd\s+vss\s+ref\s+ph1\s+vs\s+vr\s+gate\s+crobit_sspd\s*$")
    divider = re.compile(r"(?im)^(xmmd\s+vdd\s+vss\s+ph2\s+divrst\s+p0\s+p1\s+p2\s+p3\s+p4\s+div)\s+crobit_mmd\s*$")
    pfd = re.compile(r"(?im)^(xpfd\s+vdd\s+vss\s+ref\s+div\s+up\s+dn)\s+crobit_pfd\s*$")
    pump = re.compile(r"(?im)^(xpump\s+vdd\s+vss\s+up\s+dn\s+pumpen\s+dzw\s+ibn\s+i0\s+i1\s+vtune\s+act\s+clr)\s+crobit_pump\s*$")
    buffer = re.compile(r"(?im)^xbuffer\s+vdd\s+vss\s+ph0\s+out\s+crobit_buffer\s*$")
    head = re.compile(r"(?im)^\.subckt\s+crobit_top\b")
    for pattern, name in ((ring, "ring"), (sampler, "sampler"), (divider, "divider"), (pfd, "PFD"), (pump, "pump"),
                          (buffer, "buffer"), (head, "subcircuit line")):
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"the top level must hold exactly one {name} as crobit_top places it")
    model = (f"f0={fit.f0:.9e} v0={fit.v0:.6f} kv={fit.kv:.6e} kv2={fit.kv2:.6e} kv3={fit.kv3:.6e} "
             f"sharp={fit.sharp:.6f} middle={fit.middle:.6f} swing={fit.swing:.6f} phase0={phase0:.9f}")
    pull = f"loss={loss:.6e} kick={kick:.6e} kick_last={kick_last:.6e} window={window:.6e}"
    if fine_step > 0:
        pull += f" fine_step={fine_step:.3e} fine_edge={fine_edge:.6e} fine_every={fine_every:.6e}"
    # the Verilog-A ring is placed without crobit_ring_beh, which has no track input
    text = ring.sub(lambda m: f"nring vdd vss vtune {m.group(1)} phx {TRACK_NODE} crobit_ring_va {model} {pull}", text)
    text = divider.sub(lambda m: f"{m.group(1)} phx crobit_mmd_beh f0={fit.f0:.9e} lag={lag:.6f}", text)
    text = pfd.sub(lambda m: f"{m.group(1)} crobit_pfd_beh", text)
    text = pump.sub(lambda m: f"{m.group(1)} crobit_pump_beh\nileak vss vtune {pump_leakage:.6e}", text)
    # The fitted ring drives ph0 as an ideal source and the supply is ideal, so nothing of the buffer reaches the
    # loop, and it took about a third of the settling run's CPU.
    text = buffer.sub("", text)
    text = head.sub(f".subckt {SPLIT_TOP}", text)
    return text.replace(".ends crobit_top", f".ends {SPLIT_TOP}")
