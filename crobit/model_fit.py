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
    """Band period 1/f0 + Σ bi·tbi, of which all but tfix is divided by 1 + p(vtune)/f0, as crobit_ring_va
    computes it, with p = kv·dv + kv2·dv² + kv3·dv³ + ksteer·wsteer·(tanh((vtune − vsteer)/wsteer) −
    tanh((v0 − vsteer)/wsteer)) and dv = vtune − v0."""
    f0: float  # Hz, band 0 at v0
    v0: float  # V
    kv: float  # Hz/V
    kv2: float  # Hz/V^2
    kv3: float  # Hz/V^3
    periods: tuple  # s, tb0..tb4
    ksteer: float = 0.0  # Hz/V, peak of the tanh term's slope
    vsteer: float = 0.35  # V
    wsteer: float = 0.1  # V
    tfix: float = 0.0  # s, untuned part of every period

    def band_period(self, band):
        check_band(band)
        period = 1 / self.f0 + sum(step for bit, step in enumerate(self.periods) if band >> bit & 1)
        if period <= 0:
            raise ValueError(f"band {band} has a period of {period:.4g} s")
        return period

    def band_frequency(self, band):
        return 1 / self.band_period(band)

    def tuning(self, v):
        """p(vtune) in Hz at band 0, and its slope in Hz/V."""
        v = np.asarray(v, dtype=float)
        dv = v - self.v0
        steer = np.tanh((v - self.vsteer) / self.wsteer)
        p = (self.kv * dv + self.kv2 * dv**2 + self.kv3 * dv**3
             + self.ksteer * self.wsteer * (steer - math.tanh((self.v0 - self.vsteer) / self.wsteer)))
        slope = self.kv + 2 * self.kv2 * dv + 3 * self.kv3 * dv**2 + self.ksteer * (1 - steer**2)
        return p, slope

    def ratio(self, v):
        return 1 + self.tuning(v)[0] / self.f0

    def frequency(self, band, v):
        return 1 / (self.tfix + (self.band_period(band) - self.tfix) / self.ratio(v))

    def gain(self, band, v):
        ratio = self.ratio(v)
        return (self.frequency(band, v) ** 2 * (self.band_period(band) - self.tfix) * self.tuning(v)[1]
                / (self.f0 * ratio**2))

    def parameters(self):
        """Instance parameters of crobit_ring_beh."""
        steps = " ".join(f"tb{bit}={step:.6e}" for bit, step in enumerate(self.periods))
        return (f"f0={self.f0:.9e} v0={self.v0:.6f} kv={self.kv:.6e} kv2={self.kv2:.6e} kv3={self.kv3:.6e} "
                f"ksteer={self.ksteer:.6e} vsteer={self.vsteer:.6f} wsteer={self.wsteer:.6f} tfix={self.tfix:.6e} "
                f"{steps}")

    def band_fit(self, band, shape, v):
        """The one-band ring of crobit.split, linear about vtune v, with the waveform of the sampled node."""
        f = float(self.frequency(band, v))
        return split.RingFit(f, float(v), float(self.gain(band, v)), 0.0, 0.0, shape.middle, shape.swing,
                             shape.sharp_at(f))


def check_band(band):
    if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"a band code runs from 0 to {BANDS - 1}, not {band!r}")


TUNED_LEVELS = 5  # vtune levels on each of two bands, one more than the tuning's kv, ksteer, vsteer and wsteer


def fit_ring_form(points, v0):
    """RingForm through (band, vtune, frequency) points, least squares on the relative frequency error, with kv2
    and kv3 at zero. Every band bit must be set in some point, band 0 must be measured, and two bands of
    different frequency need TUNED_LEVELS vtune levels each, since tfix is read from how their relative gain
    differs. Returns the form and the largest relative residual."""
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ValueError("points must be finite (band, vtune, frequency) rows")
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
    tuned = [band for band in np.unique(bands)
             if np.unique(np.round(rows[bands == band, 1], 6)).size >= TUNED_LEVELS]
    if len(tuned) < 2:
        raise ValueError(f"two bands need {TUNED_LEVELS} vtune levels each, {len(tuned)} have them")

    volts = rows[:, 1]
    low, high = float(volts.min()), float(volts.max())
    base = rows[(bands == 0)]
    f_guess = float(np.interp(v0, *zip(*sorted(zip(base[:, 1], base[:, 2]))))) if base.shape[0] > 1 else base[0, 2]
    # peak gain of a tanh about twice its average over the range, on the tuned band with the widest span
    span = max(tuned, key=lambda band: np.ptp(volts[bands == band]))
    mine = rows[bands == span]
    average = np.polyfit(mine[:, 1], mine[:, 2] / mine[:, 2].mean(), 1)[0]
    matrix = (bands[:, None] >> np.arange(BAND_BITS)) & 1

    # unknowns in GHz, ps, GHz/V and V, so the solver sees numbers near one
    def form_of(x):
        return RingForm(x[0] * 1e9, v0, x[7] * 1e9, 0.0, 0.0, tuple(x[1:6] * 1e-12), x[8] * 1e9, x[9], x[10],
                        x[6] * 1e-12)

    def misses(x):
        form = form_of(x)
        band_period = 1 / form.f0 + matrix @ np.asarray(form.periods)
        return 1 / (form.tfix + (band_period - form.tfix) / form.ratio(volts)) / rows[:, 2] - 1

    lower = [0.1, *[-1e3] * BAND_BITS, -100, -np.inf, 0.0, low - 0.3, 0.01]
    upper = [100, *[1e3] * BAND_BITS, 100, np.inf, np.inf, high + 0.3, 1.0]
    best = None
    # a tanh fit has more than one minimum, so three widths are tried
    for width in (0.5, 1.0, 2.0):
        steer = max(2 * average, 0.01) * f_guess / 1e9
        start = np.concatenate([[f_guess / 1e9], np.zeros(BAND_BITS), [0.0, 0.0, steer, v0, width * (high - low) / 4]])
        found = least_squares(misses, start, bounds=(lower, upper), x_scale="jac")
        if found.success and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise ValueError("the ring fit did not converge")
    return form_of(best.x), float(np.max(np.abs(misses(best.x))))


def gain_error(pair, form):
    """(measured, modelled, modelled/measured − 1) for two (band, vtune, frequency) rows on one band: the slope
    between them, and the form's gain at their middle."""
    rows = np.asarray(pair, dtype=float)
    if rows.shape != (2, 3) or not np.all(np.isfinite(rows)):
        raise ValueError("need two finite (band, vtune, frequency) rows")
    (band, v1, f1), (other, v2, f2) = rows
    if band != other:
        raise ValueError(f"the pair lies on bands {band:g} and {other:g}")
    check_band(band)
    if v1 == v2:
        raise ValueError(f"both points lie at {v1} V")
    measured = (f2 - f1) / (v2 - v1)
    if not measured > 0:
        raise ValueError(f"the frequency falls as vtune rises ({measured:.4g} Hz/V)")
    modelled = float(form.gain(int(band), 0.5 * (v1 + v2)))
    return float(measured), modelled, modelled / measured - 1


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
        if not (math.isfinite(value) and (value >= 0 if name == "dead zone" else value > 0)):
            raise ValueError(f"the {name} must be {'zero or more' if name == 'dead zone' else 'positive'}, "
                             f"not {value!r}")
        times.append(value)
    if not times[0] < times[1] < times[2]:
        raise ValueError("the dead zone, narrow and wide thresholds must rise in that order")
    return PumpFit(float(ibase), float(istep), *times)


ZONE_ERRORS = (60e-12, 100e-12, -60e-12, -100e-12)  # both above the dead zone on each side
ZONE_PASSES = 4  # runs of ZONE_ERRORS in one deck, of which the last is fitted
ZONE_REPEAT = 1e-12  # s, largest change of a side's zone between the last two passes
ZONE_FLOOR = 5e-12  # s, how far below zero error a charge line may cross and still read as no dead zone


def dead_zone_from_charges(errors, charges):
    """{"up": s, "dn": s}: the dead zone of each side from two comparisons above it, where the charge grows as
    I·(|error| - zone). A positive error puts the reference first and must deliver positive charge. A line that
    crosses zero charge at most ZONE_FLOOR below zero error gives a zone of zero, since the behavioural pump
    cannot deliver charge without an error."""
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
        if zone < -ZONE_FLOOR:
            raise ValueError(f"the {side} charges put the dead zone below zero ({zone:.3g} s)")
        found[side] = max(float(zone), 0.0)
    return found


def settled_dead_zone(errors, charges, passes=ZONE_PASSES, repeat=ZONE_REPEAT):
    """dead_zone_from_charges of the last of several passes over the same errors, checked against the pass before
    it, because the pump's charge is still rising over the first passes after the supply ramp."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if passes < 2 or errors.ndim != 1 or errors.size % passes or errors.shape != charges.shape:
        raise ValueError(f"need {passes} passes over the same errors, with one charge per error")
    size = errors.size // passes
    pattern = errors[:size]
    if not np.array_equal(errors, np.tile(pattern, passes)):
        raise ValueError("every pass must repeat the errors of the first")
    before = dead_zone_from_charges(pattern, charges[-2 * size:-size])
    last = dead_zone_from_charges(pattern, charges[-size:])
    for side in last:
        if abs(last[side] - before[side]) > repeat:
            raise ValueError(f"the {side} zone moved by {(last[side] - before[side]) * 1e12:.2f} ps between the "
                             f"last two passes")
    return last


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
