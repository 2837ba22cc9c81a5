"""Measurements on sampled waveforms from the benches: time in seconds, voltage in volts, current in amperes."""

import dataclasses
import math

import numpy as np


@dataclasses.dataclass(frozen=True)
class Lock:
    locked: bool
    static_error: float  # mean of the window, seconds
    spread: float  # peak to peak over the window, seconds
    drift: float  # mean of the last half minus the first half, seconds


# INPUT CHECKS

def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, not {value!r}") from error
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def _array(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _wave(t, v, minimum=2):
    t = _array("t", t, minimum)
    v = _array("v", v, minimum)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must rise strictly")
    return t, v


def _direction(direction):
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 (rising) or -1 (falling), not {direction!r}")
    return direction


# EDGES AND FREQUENCY

def crossings(t, v, level, direction):
    """Times where v crosses level in the given direction, interpolated linearly between samples."""
    t, v = _wave(t, v)
    level = _finite("level", level)
    above = (v - level) * _direction(direction) >= 0
    k = np.flatnonzero(~above[:-1] & above[1:])
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def frequency(t, v, level):
    """Mean frequency from the first to the last rising crossing."""
    edges = crossings(t, v, level, 1)
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level} V, at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def sampling_error(samples, t, v, level):
    """For each sampling instant, the instant minus the nearest rising crossing of v (positive when the sample
    comes after the crossing)."""
    samples = _array("samples", samples)
    t, v = _wave(t, v)
    if samples.min() < t[0] or samples.max() > t[-1]:
        raise ValueError("a sampling instant lies outside the waveform")
    edges = crossings(t, v, level, 1)
    if edges.size == 0:
        raise ValueError(f"v never rises through {level} V")
    previous = np.clip(np.searchsorted(edges, samples), 1, edges.size) - 1
    following = np.minimum(previous + 1, edges.size - 1)
    late, early = samples - edges[previous], samples - edges[following]
    return np.where(np.abs(late) <= np.abs(early), late, early)


# LOCK

def settled(errors, window, tolerance):
    """Lock when the last window of errors spreads by at most tolerance peak to peak and the mean of its last half
    moves by less than tolerance/2 from the mean of its first half. Too few errors means no lock, and the figures
    are then NaN."""
    errors = _array("errors", errors)
    if isinstance(window, bool) or int(window) != window or window < 2:
        raise ValueError(f"window must be an integer of at least 2, not {window!r}")
    window = int(window)
    tolerance = _finite("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")
    if errors.size < window:
        return Lock(False, math.nan, math.nan, math.nan)

    last = errors[-window:]
    half = window // 2
    spread = float(np.ptp(last))
    drift = float(last[-half:].mean() - last[:half].mean())
    return Lock(bool(spread <= tolerance and abs(drift) < tolerance / 2), float(last.mean()), spread, drift)


# REFERENCE SPUR

def spur_dbc(t, v, f_ref, f_carrier, t0, cycles):
    """The larger reference sideband (f_carrier ± f_ref) relative to the carrier, in dBc."""
    t, v = _wave(t, v)
    f_ref = _finite("f_ref", f_ref)
    f_carrier = _finite("f_carrier", f_carrier)
    t0 = _finite("t0", t0)
    if f_ref <= 0 or f_carrier < 2 * f_ref:
        raise ValueError(f"need f_ref > 0 and f_carrier >= 2 f_ref, not f_ref={f_ref} and f_carrier={f_carrier}")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 4:
        raise ValueError(f"cycles must be an integer of at least 4, not {cycles!r}")
    cycles = int(cycles)
    t1 = t0 + cycles / f_ref
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise ValueError(f"the waveform ({t[0]:.4g} to {t[-1]:.4g} s) does not cover {t0:.4g} to {t1:.4g} s")

    # resample at the simulator's own step or finer
    inside = (t >= t0) & (t <= t1)
    step = float(np.median(np.diff(t[inside]))) if inside.sum() > 2 else float(np.median(np.diff(t)))
    per_cycle = max(min(int(math.ceil(1 / (f_ref * step))), 2**22 // cycles), int(math.ceil(16 * f_carrier / f_ref)))
    points = per_cycle * cycles
    grid = t0 + np.arange(points) / (points * f_ref / cycles)
    samples = np.interp(grid, t, v)

    # whole reference cycles, periodic Hann
    taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * taper))
    bin_hz = f_ref / cycles

    def line(k):
        return float(np.sum(spectrum[k - 1:k + 2] ** 2))

    low = int(math.ceil((f_carrier - f_ref / 2) / bin_hz))
    high = int(math.floor((f_carrier + f_ref / 2) / bin_hz))
    if high + cycles + 1 >= spectrum.size:
        raise ValueError("the carrier and its upper sideband lie above the resampled Nyquist frequency")
    carrier = low + int(np.argmax(spectrum[low:high + 1]))
    ac_power = float(np.sum(spectrum[1:] ** 2))
    # a peak at the edge of the search or under a tenth of the AC amplitude is no carrier
    if carrier in (low, high) or ac_power == 0 or line(carrier) < 0.01 * ac_power:
        raise ValueError(f"no carrier within {f_ref / 2:.4g} Hz of {f_carrier:.4g} Hz")
    sideband = max(line(carrier - cycles), line(carrier + cycles))
    if sideband == 0:
        return -math.inf
    return 10 * math.log10(sideband / line(carrier))


# POWER

def supply_power(t, i, vdd, t0, t1):
    """Average power drawn from a supply between t0 and t1. i is the ngspice source current, which flows into the
    source's + node, so a supply that delivers power shows a negative current."""
    t, i = _wave(t, i)
    vdd = _finite("vdd", vdd)
    t0, t1 = _finite("t0", t0), _finite("t1", t1)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"need {t[0]:.4g} <= t0 < t1 <= {t[-1]:.4g} s, not t0={t0:.4g} and t1={t1:.4g}")

    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    current = np.interp(times, t, i)
    mean = float(np.sum((current[1:] + current[:-1]) * np.diff(times)) / 2 / (t1 - t0))
    power = -mean * vdd
    # raise on a net inflow, because a reversed source would otherwise pass any power limit
    if power < 0:
        raise ValueError(f"the supply absorbs {-power:.4g} W on average; check the sign of the source current")
    return power


# STEP RESPONSE

@dataclasses.dataclass(frozen=True)
class Decay:
    rate: float  # share of the remaining error removed per cycle
    error: float  # standard error of rate from the fit's residuals


def step_decay(response):
    """Per-cycle decay of a step response d(k) = (1 - rate)^k d(0), fitted by least squares on
    d(k) - d(k+1) = rate·d(k) over every pair of successive samples. A response that grows gives a negative rate."""
    response = _array("response", response, 4)
    now, following = response[:-1], response[1:]
    weight = float(np.sum(now**2))
    if weight == 0:
        raise ValueError("the response is zero throughout")
    rate = float(np.sum(now * (now - following)) / weight)
    residuals = (now - following) - rate * now
    error = math.sqrt(float(np.sum(residuals**2)) / (now.size - 1) / weight)
    return Decay(rate, error)


# WORST CASE

def worst(values, sense):
    """(key, value) of the worst entry: the largest for sense "max", the smallest for "min". values is a mapping or
    a sequence (keys are then indices)."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if values is None:
        raise ValueError("values are missing")
    items = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick from")
    numbers = [(key, _finite(f"value {key!r}", value)) for key, value in items]
    pick = max if sense == "max" else min
    return pick(numbers, key=lambda item: item[1])
