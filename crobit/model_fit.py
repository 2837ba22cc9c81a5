"""Fits of the model's blocks to their transistor benches at one corner, and the figures that the model bench reads
from its runs."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import ROOT, measure, split

F_REF = 250e6
T_REF = 1 / F_REF
BANDS = 32
BAND_BITS = 5
CHANNELS = tuple(range(12, 25))
SAMPLER_PULSE = 30e-12  # tpulse of crobit_sspd_beh, which shortens its transconductor window


# RING

@dataclasses.dataclass(frozen=True)
class RingForm:
    """Period 1/f0 + Σ bi·tbi of the band, times 1/(1 + p(vtune − v0)/f0) with p = kv·dv + kv2·dv² + kv3·dv³, as
    crobit_ring_va computes it."""
    f0: float  # Hz, band 0 at v0
    v0: float  # V
    kv: float  # Hz/V
    kv2: float  # Hz/V^2
    kv3: float  # Hz/V^3
    periods: tuple  # s, tb0..tb4

    def band_frequency(self, band):
        check_band(band)
        period = 1 / self.f0 + sum(step for bit, step in enumerate(self.periods) if band >> bit & 1)
        if period <= 0:
            raise ValueError(f"band {band} has a period of {period:.4g} s")
        return 1 / period

    def ratio(self, v):
        dv = np.asarray(v, dtype=float) - self.v0
        return 1 + (self.kv * dv + self.kv2 * dv**2 + self.kv3 * dv**3) / self.f0

    def frequency(self, band, v):
        return self.band_frequency(band) * self.ratio(v)

    def gain(self, band, v):
        dv = np.asarray(v, dtype=float) - self.v0
        return self.band_frequency(band) * (self.kv + 2 * self.kv2 * dv + 3 * self.kv3 * dv**2) / self.f0

    def parameters(self):
        """Instance parameters of crobit_ring_beh."""
        steps = " ".join(f"tb{bit}={step:.6e}" for bit, step in enumerate(self.periods))
        return (f"f0={self.f0:.9e} v0={self.v0:.6f} kv={self.kv:.6e} kv2={self.kv2:.6e} kv3={self.kv3:.6e} "
                f"{steps}")

    def band_fit(self, band, shape):
        """The one-band ring of crobit.split (a cubic about v0) with the waveform of the sampled node."""
        scale = self.band_frequency(band) / self.f0
        f0 = self.band_frequency(band)
        return split.RingFit(f0, self.v0, self.kv * scale, self.kv2 * scale, self.kv3 * scale, shape.middle,
                             shape.swing, shape.sharp_at(f0))


def check_band(band):
    if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"a band code runs from 0 to {BANDS - 1}, not {band!r}")


def fit_ring_form(points, v0, degree=2):
    """RingForm through (band, vtune, frequency) points, least squares on the relative frequency error. Every band
    bit must be set in some point, band 0 must be measured, and there must be more vtune levels than the
    polynomial's degree. Returns the form and the largest relative residual."""
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ValueError("points must be finite (band, vtune, frequency) rows")
    if not 1 <= degree <= 3:
        raise ValueError(f"the vtune polynomial has degree 1 to 3, not {degree}")
    bands = rows[:, 0].astype(int)
    if np.any(bands != rows[:, 0]) or np.any((bands < 0) | (bands >= BANDS)):
        raise ValueError("band codes must be whole numbers from 0 to 31")
    if np.any(rows[:, 2] <= 0):
        raise ValueError("frequencies must be positive")
    if not np.any(bands == 0):
        raise ValueError("band 0 must be measured")
    for bit in range(BAND_BITS):
        if not np.any(bands >> bit & 1):
            raise ValueError(f"no point sets band bit {bit}")
    if np.unique(np.round(rows[:, 1], 6)).size <= degree:
        raise ValueError(f"a polynomial of degree {degree} needs {degree + 1} vtune levels")
    unknowns = 1 + BAND_BITS + degree
    if rows.shape[0] < unknowns:
        raise ValueError(f"{rows.shape[0]} points for {unknowns} unknowns")

    base = rows[(bands == 0)]
    f_guess = float(np.interp(v0, *zip(*sorted(zip(base[:, 1], base[:, 2]))))) if base.shape[0] > 1 else base[0, 2]
    matrix = (bands[:, None] >> np.arange(BAND_BITS)) & 1

    # unknowns in GHz, ps and GHz/V^k, so the solver sees numbers near one
    def model(x):
        period = 1 / (x[0] * 1e9) + matrix @ (x[1:1 + BAND_BITS] * 1e-12)
        dv = rows[:, 1] - v0
        p = sum(x[1 + BAND_BITS + k] * 1e9 * dv ** (k + 1) for k in range(degree))
        return (1 + p / (x[0] * 1e9)) / period

    start = np.concatenate([[f_guess / 1e9], np.zeros(BAND_BITS), [0.3 * f_guess / 1e9], np.zeros(degree - 1)])
    found = least_squares(lambda x: model(x) / rows[:, 2] - 1, start, x_scale="jac")
    if not found.success:
        raise ValueError(f"the ring fit did not converge: {found.message}")
    x = found.x
    poly = [x[1 + BAND_BITS + k] * 1e9 for k in range(degree)] + [0.0] * (3 - degree)
    form = RingForm(float(x[0]) * 1e9, float(v0), *map(float, poly), tuple(float(t) * 1e-12 for t in x[1:1 + BAND_BITS]))
    residual = float(np.max(np.abs(model(x) / rows[:, 2] - 1)))
    return form, residual


@dataclasses.dataclass(frozen=True)
class Shape:
    """Waveform of the sampled node as shares of the supply, and its steepness against a sine."""
    middle: float
    swing: float
    steepness: float  # rising slope over (swing·vdd·2πf)
    vdd: float

    def sharp_at(self, frequency):
        amplitude = self.swing * self.vdd
        return split.sharpness(self.steepness * amplitude * 2 * math.pi * frequency, amplitude, frequency)


def waveform(t, v, vdd):
    """Shape of a free-running node from its trace over whole cycles: mean level, half the smaller of its two
    excursions, and the median rising slope at the mean, with its frequency."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ValueError("need a finite trace with rising time")
    rising = measure.crossings(t, v, float(v.mean()), 1)
    if rising.size < 3:
        raise ValueError(f"the node rose {rising.size} times, at least 3 whole cycles are needed")
    keep = (t >= rising[0]) & (t <= rising[-1])
    t, v = t[keep], v[keep]
    level = float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))
    edges = measure.crossings(t, v, level, 1)
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    slope = float(np.median(np.interp(edges, t[1:], np.diff(v) / np.diff(t))))
    amplitude = min(level - v.min(), v.max() - level)
    if amplitude <= 0:
        raise ValueError("the node does not swing about its mean")
    return Shape(level / vdd, amplitude / vdd, slope / (amplitude * 2 * math.pi * frequency), vdd), frequency


# BAND SEARCH AND TUNING

def search_band(frequency_of, target):
    """The band that the controller's search keeps: the bits from the top, a bit cleared when its band runs
    faster than the target, then the closer of the result and its faster neighbour (the slower one on a tie).
    At band 31 the band below is the neighbour."""
    code = 0
    for bit in reversed(range(BAND_BITS)):
        if frequency_of(code | 1 << bit) <= target:
            code |= 1 << bit
    other = code + 1 if code < BANDS - 1 else code - 1
    slower, faster = sorted((code, other))
    if abs(frequency_of(faster) - target) < abs(frequency_of(slower) - target):
        return faster
    return slower


def vtune_for(form, band, target, limits):
    """vtune at which the band runs at target, inside the limits."""
    low, high = sorted(limits)
    miss = lambda v: float(form.frequency(band, v)) - target
    if miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"band {band} spans {form.frequency(band, low) / 1e9:.4f} to "
                         f"{form.frequency(band, high) / 1e9:.4f} GHz, not {target / 1e9:.4f} GHz")
    return float(brentq(miss, low, high, xtol=1e-10))


# TRANSCONDUCTOR

GM_CASE = re.compile(r"function\s+automatic\s+logic\s*\[3:0\]\s*gm_code_of\b(.*?)endfunction", re.S)
CASE_ITEM = re.compile(r"^\s*((?:5'd\d+\s*,\s*)*5'd\d+|default)\s*:\s*return\s+4'd(\d+)\s*;", re.M)


def rtl_gm_table(source=ROOT / "rtl" / "crobit_logic.sv"):
    """{band: transconductor code} from the controller's gm_code_of, so the model runs the shipped table."""
    found = GM_CASE.search(Path(source).read_text() if isinstance(source, Path) else source)
    if not found:
        raise ValueError("the RTL holds no gm_code_of function")
    table, default = {}, None
    for labels, code in CASE_ITEM.findall(found.group(1)):
        if labels == "default":
            default = int(code)
            continue
        for label in re.findall(r"5'd(\d+)", labels):
            band = int(label)
            if band in table or band >= BANDS:
                raise ValueError(f"band {band} appears twice or lies outside 0 to 31")
            table[band] = int(code)
    for band in range(BANDS):
        if band not in table:
            if default is None:
                raise ValueError(f"gm_code_of gives no code for band {band}")
            table[band] = default
    if not all(1 <= code <= 15 for code in table.values()):
        raise ValueError("a transconductor code lies outside 1 to 15")
    return table


def check_kcp(kcp, codes):
    """{code: Kcp} for exactly the codes asked for, each positive. The binary weights need not rise in step (codes
    7 and 8 can read alike), so no order is imposed."""
    codes = sorted(set(codes))
    if sorted(kcp) != codes or not codes or not all(1 <= code <= 15 for code in codes):
        raise ValueError(f"Kcp is needed for codes {codes}, not {sorted(kcp)}")
    values = np.array([kcp[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("every Kcp must be positive")
    return {code: float(kcp[code]) for code in codes}


def needed_codes(form, table, channels=CHANNELS):
    """Transconductor codes of the band that each channel's search keeps and of both its neighbours, since the
    controller may keep either band around the target."""
    codes = set()
    for ndiv in channels:
        band = search_band(form.band_frequency, ndiv * F_REF)
        codes |= {table[b] for b in (band - 1, band, band + 1) if 0 <= b < BANDS}
    return sorted(codes)


def window_duty(pulse=SAMPLER_PULSE):
    """Share of the reference cycle in which the behavioural transconductor's window is open."""
    return (T_REF / 2 - pulse) / T_REF


def model_gm(kcp, pulse=SAMPLER_PULSE):
    """Gm of the behavioural transconductor that gives the measured average Kcp through its window."""
    return kcp / window_duty(pulse)


def linear_range(transfer):
    """The smaller side of the measured linear range (10% compression), V. A sweep that never compressed on a
    side gives only a lower bound, which is kept as the range."""
    low, high = float(transfer.range_low), float(transfer.range_high)
    if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
        raise ValueError(f"the transfer gives no linear range ({low}, {high})")
    return min(low, high)


# PUMP AND LEAKAGE

@dataclasses.dataclass(frozen=True)
class PumpFit:
    ibase: float  # A at code 0
    istep: float  # A a code
    zone: float  # s, dead zone
    narrow: float  # s, act threshold with the narrow zone
    wide: float  # s, act threshold under dzw

    def parameters(self):
        return (f"zone={self.zone:.4e} narrow={self.narrow:.4e} wide={self.wide:.4e} ibase={self.ibase:.6e} "
                f"istep={self.istep:.6e}")


def fit_pump(currents, zone, narrow, wide):
    """Straight line through the mean of the up and dn currents at codes 0 to 3, and each threshold as the mean
    of its two sides ({"up": s, "dn": s})."""
    if set(currents) != {0, 1, 2, 3}:
        raise ValueError(f"pump currents are needed at codes 0 to 3, not {sorted(currents)}")
    codes = np.arange(4)
    values = np.array([np.mean(currents[code]) for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("pump currents must be positive")
    istep, ibase = np.polyfit(codes, values, 1)
    times = []
    for name, sides in (("dead zone", zone), ("narrow threshold", narrow), ("wide threshold", wide)):
        if set(sides) != {"up", "dn"}:
            raise ValueError(f"the {name} needs its up and dn sides")
        value = 0.5 * (float(sides["up"]) + float(sides["dn"]))
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} must be positive, not {value!r}")
        times.append(value)
    if not times[0] < times[1] < times[2]:
        raise ValueError("the dead zone, narrow and wide thresholds must rise in that order")
    return PumpFit(float(ibase), float(istep), *times)


ZONE_ERRORS = (60e-12, 100e-12, -60e-12, -100e-12)  # both above the dead zone on each side


def dead_zone_from_charges(errors, charges):
    """{"up": s, "dn": s}: the dead zone of each side from two comparisons above it, where the charge grows as
    I·(|error| - zone). A positive error puts the reference first and must deliver positive charge."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or not np.all(np.isfinite(charges)):
        raise ValueError("need one finite charge per error")
    found = {}
    for side, sign in (("up", 1), ("dn", -1)):
        pick = np.flatnonzero(np.sign(errors) == sign)
        if pick.size != 2 or errors[pick[0]] == errors[pick[1]]:
            raise ValueError(f"the {side} side needs exactly two distinct errors")
        magnitudes, delivered = sign * errors[pick], sign * charges[pick]
        order = np.argsort(magnitudes)
        (e1, e2), (q1, q2) = magnitudes[order], delivered[order]
        if q1 <= 0 or q2 <= q1:
            raise ValueError(f"the {side} charges ({q1:.3g}, {q2:.3g} C) do not grow with the error")
        zone = e1 - q1 * (e2 - e1) / (q2 - q1)
        if zone < 0:
            raise ValueError(f"the {side} charges put the dead zone below zero ({zone:.3g} s)")
        found[side] = float(zone)
    return found


def vtune_leakage(ring, gm_parked, filter_off, pump_off):
    """Net current drawn out of vtune in lock, A: the ring and the parked transconductor and the filter draw
    (positive out of vtune), and the disabled pump drives (positive into vtune)."""
    values = [float(value) for value in (ring, gm_parked, filter_off, pump_off)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("every leakage must be finite")
    return values[0] + values[1] + values[2] - values[3]


# FIGURES OF THE RUNS

def lock_time(locked, edges, release):
    """Time from release to the reference edge of the first later cycle whose STATUS read locked, s, or inf when
    none did."""
    locked = np.asarray(locked)
    edges = np.asarray(edges, dtype=float)
    if locked.ndim != 1 or locked.size == 0 or edges.shape != locked.shape:
        raise ValueError("need one status and one reference edge per cycle")
    if not (math.isfinite(release) and edges[0] <= release < edges[-1]):
        raise ValueError(f"the release at {release!r} s lies outside the record")
    found = np.flatnonzero((locked == 1) & (edges > release))
    if found.size == 0:
        return math.inf
    return float(edges[found[0]] - release)


def worst_of(values, sense):
    """(key, value) of measure.worst, which also fails on an empty or non-finite set."""
    return measure.worst(values, sense)
