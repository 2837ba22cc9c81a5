"""Impulse sensitivity of an oscillator from charge kicks, and the phase noise that a sensitivity gives with device
noise taken at bias points through the cycle. Every figure from here is an estimate."""

import dataclasses
import math

import numpy as np

from . import fom

GRID = 720  # points per cycle of the weighting integrals


# INPUT CHECKS

def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must hold at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _positive(name, value):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return value


# PHASE STEPS

def phase_steps(series, kicks, skip=1, minimum=2):
    """(phase, step) of every kick, both in radians.

    series holds arrays of edge times, one array per kind of edge (a rising and a falling crossing, or one per
    node). Around each kick the edges between the neighbouring kicks are fitted by one period, one offset per series
    and one time step at the kick, skipping `skip` edges of each series after it while the waveform recovers. The
    phase step is -2π·step/period, so a kick that advances the edges gives a positive step. The phase of a kick is
    its time after the last edge of the first series, over the period."""
    kicks = _vector("kicks", kicks, 2)
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise strictly")
    series = [_vector(f"edge series {k}", edges, 4) for k, edges in enumerate(series or [])]
    if not series:
        raise ValueError("no edge series given")
    for k, edges in enumerate(series):
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"edge series {k} must rise strictly")

    spacing = float(np.median(np.diff(kicks)))
    bounds = np.concatenate([[kicks[0] - spacing], kicks, [kicks[-1] + spacing]])
    phases, steps = [], []
    for index, kick in enumerate(kicks):
        rows, times = [], []
        for k, edges in enumerate(series):
            before = edges[(edges > bounds[index]) & (edges < kick)]
            after = edges[(edges > kick) & (edges < bounds[index + 2])]
            # the first edges after the previous kick and after this one still carry its transient
            if index > 0:
                before = before[skip:]
            after = after[skip:]
            if before.size < minimum or after.size < minimum:
                raise ValueError(f"kick {index} at {kick:.4g} s has too few clean edges around it in series {k}")
            for time, late in [(t, 0.0) for t in before] + [(t, 1.0) for t in after]:
                row = np.zeros(len(series) + 2)
                row[k], row[-1] = 1.0, late
                rows.append(row)
                times.append(time)
        # cycle numbers count from the first edge of each series in the window
        rows, times = np.array(rows), np.array(times)
        guess = np.median(np.concatenate([np.diff(edges[(edges > bounds[index]) & (edges < bounds[index + 2])])
                                          for edges in series]))
        for k in range(len(series)):
            mine = rows[:, k] == 1.0
            rows[mine, -2] = np.round((times[mine] - times[mine].min()) / guess)
        solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
        period, step = solution[-2], solution[-1]
        if not period > 0:
            raise ValueError(f"kick {index}: the fitted period is not positive")
        last = solution[0] + period * np.floor((kick - solution[0]) / period)
        phases.append(2 * math.pi * ((kick - last) / period % 1.0))
        steps.append(-2 * math.pi * step / period)
    return np.array(phases), np.array(steps)


# SENSITIVITY

@dataclasses.dataclass(frozen=True)
class Isf:
    phases: np.ndarray  # rad, rising, within one cycle
    sensitivity: np.ndarray  # phase step over injected charge, rad/C
    q_max: float  # charge swing of the kicked node, C

    @property
    def gamma(self):
        return self.sensitivity * self.q_max

    def on_grid(self, points=GRID, shift=0.0):
        """The sensitivity on a uniform grid of one cycle, shifted later by shift radians."""
        grid = (np.arange(points) * 2 * math.pi / points - shift) % (2 * math.pi)
        x = np.concatenate([self.phases - 2 * math.pi, self.phases, self.phases + 2 * math.pi])
        return np.interp(grid, x, np.tile(self.sensitivity, 3))

    def stats(self):
        """(Γdc, Γrms) of the normalised ISF."""
        return fom.isf_stats(self.on_grid() * self.q_max)


def from_steps(phases, steps, charge, q_max):
    """The ISF of kicks of one charge (C) at phases (rad), with q_max the charge swing of the node (C)."""
    phases, steps = _vector("phases", phases, 8), _vector("steps", steps, 8)
    if phases.size != steps.size:
        raise ValueError(f"phases and steps differ in length ({phases.size} and {steps.size})")
    charge = float(charge)
    if not math.isfinite(charge) or charge == 0:
        raise ValueError(f"the kick charge must be finite and non-zero, not {charge!r}")
    phases = np.mod(phases, 2 * math.pi)
    order = np.argsort(phases)
    phases, steps = phases[order], steps[order]
    if np.max(np.diff(np.concatenate([phases, [phases[0] + 2 * math.pi]]))) > math.pi / 4:
        raise ValueError("the kicks leave a gap of more than an eighth of the cycle")
    return Isf(phases, steps / charge, _positive("q_max", q_max))


# WEIGHTED SPECTRA
# The sensitivities are rad/C on the common grid, one row per held node. The noise amplitudes are square roots of
# one-sided current densities (A/√Hz) into each held node at each grid point: at each offset for the baseband
# term, and at the carrier for the part that sits near the harmonics.

def _weights(sensitivities, amplitudes):
    sensitivities = np.asarray(sensitivities, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if sensitivities.ndim != 2:
        raise ValueError("sensitivities must be nodes × grid")
    if amplitudes.shape[:2] != sensitivities.shape:
        raise ValueError(f"amplitudes of shape {amplitudes.shape} do not match sensitivities {sensitivities.shape}")
    if not (np.all(np.isfinite(sensitivities)) and np.all(np.isfinite(amplitudes))) or np.any(amplitudes < 0):
        raise ValueError("sensitivities and amplitudes must be finite, and amplitudes not negative")
    if amplitudes.ndim == 2:
        return np.sum(sensitivities * amplitudes, axis=0)
    return np.sum(sensitivities[:, :, None] * amplitudes, axis=0)


def weighted_terms(sensitivities, baseband, carrier):
    """(harmonic, baseband) terms in rad²/s: the variance over the cycle of Σ g·a at the carrier, and the square of
    its mean at each offset. The noise sources are taken to keep their sign through the cycle."""
    at_carrier = _weights(sensitivities, carrier)
    low = _weights(sensitivities, baseband)
    harmonic = float(np.mean(at_carrier**2) - np.mean(at_carrier) ** 2)
    return max(harmonic, 0.0), np.mean(low, axis=0) ** 2


def oscillator_spectrum(offsets, sensitivities, baseband, carrier):
    """One-sided phase-noise density (rad²/Hz) of a free-running oscillator: S = (harmonic + baseband)/(2πf)²."""
    offsets = _vector("offsets", offsets)
    harmonic, low = weighted_terms(sensitivities, baseband, carrier)
    return (harmonic + low) / (2 * math.pi * offsets) ** 2


def driven_spectrum(offsets, sensitivities, baseband, carrier, period):
    """One-sided phase-noise density (rad²/Hz) added by a driven chain whose edges come once a period:
    S = T²·(harmonic + baseband). The edge errors are independent from cycle to cycle for the white part."""
    offsets = _vector("offsets", offsets)
    period = _positive("period", period)
    harmonic, low = weighted_terms(sensitivities, baseband, carrier)
    return period**2 * (harmonic + low) * np.ones_like(offsets)


# INTEGRATION

def integrate(offsets, density, start=None, stop=None):
    """∫ density df between start and stop (the ends of offsets by default). Each interval is taken as a power
    law through its end points, which is exact for the white, 1/f² and 1/f³ parts of a phase-noise spectrum."""
    offsets, density = _vector("offsets", offsets, 2), _vector("density", density, 2)
    if offsets.size != density.size:
        raise ValueError(f"offsets and density differ in length ({offsets.size} and {density.size})")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ValueError("offsets must be positive and rise strictly")
    if np.any(density < 0):
        raise ValueError("a density cannot be negative")
    start = offsets[0] if start is None else _positive("start", start)
    stop = offsets[-1] if stop is None else _positive("stop", stop)
    if not offsets[0] * (1 - 1e-9) <= start < stop <= offsets[-1] * (1 + 1e-9):
        raise ValueError(f"{start:.4g} to {stop:.4g} Hz is not inside the offsets")

    keep = (offsets > start) & (offsets < stop)
    f = np.concatenate([[start], offsets[keep], [stop]])
    positive = np.all(density > 0)
    if positive:
        y = np.exp(np.interp(np.log(f), np.log(offsets), np.log(density)))
    else:
        y = np.interp(f, offsets, density)
    total = 0.0
    for f0, f1, y0, y1 in zip(f[:-1], f[1:], y[:-1], y[1:]):
        if y0 <= 0 or y1 <= 0:
            total += (y0 + y1) * (f1 - f0) / 2
            continue
        slope = math.log(y1 / y0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += y0 * f0 * math.log(f1 / f0)
        else:
            total += y0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(offsets, density, carrier, start=None, stop=None):
    """RMS jitter in seconds of a one-sided phase density (rad²/Hz) at the carrier frequency."""
    return math.sqrt(integrate(offsets, density, start, stop)) / (2 * math.pi * _positive("carrier", carrier))


def dbc(density):
    """L(f) in dBc/Hz of a one-sided phase density: L = S/2."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-300) / 2)
