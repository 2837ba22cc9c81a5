import math
from types import SimpleNamespace

import numpy as np
import pytest

from crobit import insitu, spice

T_REF = 4e-9
PERIOD = 1 / 6e9


# CHARGE PER WINDOW

def window_current(t, edges, charges, baseline=50e-9, width=2e-9):
    """A baseline with ripple, and a rectangular window of the given charge from 0.2 ns after each edge."""
    current = baseline + 20e-9 * np.sin(2 * np.pi * t / PERIOD)
    for edge, charge in zip(edges, charges):
        inside = (t >= edge + 0.2e-9) & (t < edge + 0.2e-9 + width - 0.4e-9)
        current = current + np.where(inside, charge / (width - 0.4e-9), 0.0)
    return current


def test_charge_per_window_reads_each_window():
    t = np.linspace(0, 15e-9, 150001)
    edges = np.array([4e-9, 8e-9, 12e-9]) - 0.1e-9
    charges = np.array([2e-15, -1e-15, 0.5e-15])
    got = insitu.charge_per_window(t, window_current(t, edges, charges), edges)
    assert got == pytest.approx(charges, abs=0.02e-15)


def test_charge_per_window_keeps_sign_and_scale():
    t = np.linspace(0, 10e-9, 100001)
    edges = np.array([4e-9, 8e-9]) - 0.2e-9
    one = insitu.charge_per_window(t, window_current(t, edges, [1e-15, 1e-15]), edges)
    two = insitu.charge_per_window(t, window_current(t, edges, [-2e-15, -2e-15]), edges)
    assert two == pytest.approx(-2 * one, rel=0.02)


def test_charge_per_window_needs_the_baseline_and_the_window():
    t = np.linspace(0, 10e-9, 10001)
    current = np.zeros_like(t)
    with pytest.raises(ValueError):
        insitu.charge_per_window(t, current, [1e-9])  # no low phase before it
    with pytest.raises(ValueError):
        insitu.charge_per_window(t, current, [9e-9])  # window past the end
    with pytest.raises(ValueError):
        insitu.charge_per_window(t, current, [4e-9, 6e-9])  # closer than a period
    with pytest.raises(ValueError):
        insitu.charge_per_window(t, np.where(t > 5e-9, np.nan, 0.0), [5e-9])
    with pytest.raises(ValueError):
        insitu.charge_per_window(t[::-1], current, [5e-9])
    with pytest.raises(ValueError):
        insitu.charge_per_window(t, current, None)


# RING PHASE SHIFT

def ring_crossings(samples, shifts, stop=14e-9, drift=0.0):
    """Rising crossings of a ring whose period grows by drift (s/s), each delayed by every shift before it."""
    n = np.arange(int(stop / PERIOD))
    times = n * PERIOD + 0.5 * drift * (n * PERIOD) ** 2
    for sample, shift in zip(samples, shifts):
        times = np.where(times > sample, times + shift, times)
    return times


def test_phase_shifts_read_each_sample():
    samples = np.array([4.05e-9, 8.07e-9, 12.02e-9])
    shifts = np.array([0.2e-12, -0.1e-12, 0.4e-12])
    got = insitu.phase_shifts(ring_crossings(samples, shifts), samples)
    assert got == pytest.approx(shifts, abs=0.002e-12)


def test_phase_shifts_ignore_a_steady_drift():
    samples = np.array([4.05e-9, 8.07e-9, 12.02e-9])
    shifts = np.array([0.2e-12, 0.2e-12, 0.2e-12])
    # 20 ppm/ns of drift, as the ring showed while its bias settled
    crossings = ring_crossings(samples, shifts, drift=20e-6 / 1e-9)
    got = insitu.phase_shifts(crossings, samples)
    assert got == pytest.approx(shifts, abs=0.01e-12)


def test_phase_shifts_need_crossings_on_both_sides():
    samples = np.array([4.05e-9])
    crossings = ring_crossings(samples, [0.0], stop=4.2e-9)
    with pytest.raises(ValueError):
        insitu.phase_shifts(crossings, samples)
    full = ring_crossings(samples, [0.0], stop=7e-9)
    gap = full[(full < 5e-9) | (full > 5.3e-9)]
    with pytest.raises(ValueError):
        insitu.phase_shifts(gap, samples)
    with pytest.raises(ValueError):
        insitu.phase_shifts(full[::-1], samples)
    with pytest.raises(ValueError):
        insitu.phase_shifts(full, [])


# LINES, FREQUENCY AND KV

def test_line_at_gives_slope_and_value():
    line = insitu.line_at([1.0, 2.0, 3.0], [3.0, 5.0, 7.0], 0.0, "test")
    assert (line.slope, line.value, line.residual) == pytest.approx((2.0, 1.0, 0.0), abs=1e-12)
    with pytest.raises(ValueError):
        insitu.line_at([1.0, 1.0], [1.0, 2.0], 0.0, "test")
    with pytest.raises(ValueError):
        insitu.line_at([1.0, 2.0], [1.0], 0.0, "test")


def test_ring_frequency_of_a_clean_ring():
    crossings = np.arange(30) * PERIOD + 3e-12
    assert insitu.ring_frequency(crossings, 1e-9, 4e-9) == pytest.approx(6e9, rel=1e-9)
    with pytest.raises(ValueError):
        insitu.ring_frequency(crossings, 10e-9, 12e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_local_gain_in_either_order(order):
    volts = np.array([0.295, 0.305])[::order]
    freqs = np.array([5.98e9, 6.03e9])[::order]
    kv, middle = insitu.local_gain(volts, freqs)
    assert kv == pytest.approx(5e9, rel=1e-9)
    assert middle == pytest.approx(6.005e9, rel=1e-9)


def test_local_gain_refuses_a_falling_or_missing_curve():
    with pytest.raises(ValueError):
        insitu.local_gain([0.295, 0.305], [6.03e9, 5.98e9])
    with pytest.raises(ValueError):
        insitu.local_gain([0.3, 0.3], [6e9, 6.01e9])
    with pytest.raises(ValueError):
        insitu.local_gain([0.3], [6e9])
    with pytest.raises(ValueError):
        insitu.local_gain(None, [6e9, 6.1e9])


# PLANE OF OWN AND LAST PHASE

def test_plane_separates_own_and_last_phase():
    own = np.array([-3.0, 3.0, 3.0])
    last = np.array([-3.0, -3.0, 3.0])
    values = 0.5 + 0.2 * own - 0.05 * last
    plane = insitu.plane_at(own, last, values, 0.0, "test")
    assert (plane.value, plane.own, plane.last) == pytest.approx((0.5, 0.2, -0.05), abs=1e-12)
    assert plane.steady == pytest.approx(0.15, abs=1e-12)
    shifted = insitu.plane_at(own + 1, last + 1, values, 1.0, "test")
    assert shifted.value == pytest.approx(0.5, abs=1e-12)


def test_plane_refuses_samples_that_do_not_separate():
    with pytest.raises(ValueError):
        insitu.plane_at([-3.0, 0.0, 3.0], [-3.0, 0.0, 3.0], [1.0, 2.0, 3.0], 0.0, "test")
    with pytest.raises(ValueError):
        insitu.plane_at([-3.0, 3.0], [-3.0, -3.0], [1.0, 2.0], 0.0, "test")
    with pytest.raises(ValueError):
        insitu.plane_at([-3.0, 3.0, 3.0], [-3.0, -3.0, 3.0], [1.0, math.nan, 2.0], 0.0, "test")


# COMBINED FIGURES

KPD_KCP = 0.9e-6  # A/rad
KPD = 0.7  # V/rad
KICK = 0.02
KICK_LAST = -0.005
LOSS = 0.15e-12
KV = 4e9
LOCK = -4e-12


def point():
    corner = SimpleNamespace(params={"rscale": 1.0}, vdd=0.7)
    return insitu.Point(SimpleNamespace(corner=corner), {}, 0.3, None, [], 95e-12, PERIOD, LOCK, 0.44)


def results(kpd_kcp=KPD_KCP, kick=KICK, kv=KV, memory=0.0, leakage=0.0):
    errors = LOCK + np.array([-2.8e-12, 3.4e-12, 3.1e-12])
    previous = LOCK + np.array([-3.2e-12, -2.8e-12, 3.4e-12])
    radians, last = 2 * math.pi * (errors - LOCK) / PERIOD, 2 * math.pi * (previous - LOCK) / PERIOD
    held = 0.44 + KPD * ((1 - memory) * radians + memory * last)
    charges = -kpd_kcp * T_REF * ((1 - memory) * radians + memory * last) + 1e-16
    shifts = LOSS + kick * (errors - LOCK) + KICK_LAST * (previous - LOCK)
    samples = insitu.Samples(errors.tolist(), previous.tolist(), held.tolist(), held.tolist(), shifts.tolist(),
                             charges.tolist(), [leakage] * 3, 100.0)
    off = insitu.Samples(errors.tolist(), previous.tolist(), held.tolist(), held.tolist(), shifts.tolist(),
                         [math.nan] * 3, [math.nan] * 3, 90.0)
    return {"insitu_gain": samples, "insitu_kick": off,
            "insitu_kv_low": insitu.Ring(0.295, 6e9 - kv * 5e-3, 20.0),
            "insitu_kv_high": insitu.Ring(0.305, 6e9 + kv * 5e-3, 21.0)}


def test_combine_recovers_the_parts():
    figures = insitu.combine(point(), results(), KPD_KCP, KV)
    assert figures.kpd_kcp == pytest.approx(KPD_KCP, rel=1e-6)
    assert figures.kpd == pytest.approx(KPD, rel=1e-6)
    assert figures.kcp == pytest.approx(KPD_KCP / KPD, rel=1e-6)
    assert figures.held_memory == pytest.approx(0.0, abs=1e-6)
    assert figures.loss == pytest.approx(LOSS, rel=1e-6)
    assert figures.kick_own == pytest.approx(KICK, rel=1e-6)
    assert figures.kick_gain == pytest.approx(KICK + KICK_LAST, rel=1e-6)
    assert figures.kv == pytest.approx(KV, rel=1e-6)
    correction = KPD_KCP * 2.5e3 * 2 * math.pi * KV * T_REF
    assert figures.correction == pytest.approx(correction, rel=1e-6)
    assert figures.pull_share == pytest.approx((KICK + KICK_LAST) / correction, rel=1e-6)
    assert figures.ratios == pytest.approx({"kpd_kcp": 1.0, "kv": 1.0, "correction": 1.0})
    assert figures.cpu_s["insitu_gain"] == 100.0


def test_charge_zero_lies_where_the_cycle_charge_vanishes():
    # the window charge is 1e-16 C at the lock error and falls by KPD_KCP·T_REF a radian, so it crosses zero later
    later = 1e-16 / (KPD_KCP * T_REF) * PERIOD / (2 * math.pi)
    assert insitu.charge_zero(point(), results()["insitu_gain"]) == pytest.approx(LOCK + later, rel=1e-6)
    assert insitu.combine(point(), results(), KPD_KCP, KV).charge_zero == pytest.approx(LOCK + later, rel=1e-6)
    # a leakage of -1e-16 C over a cycle cancels the offset, and twice that moves the zero as far the other way
    assert insitu.charge_zero(point(), results(leakage=-1e-16 / T_REF)["insitu_gain"]) == pytest.approx(LOCK, abs=1e-18)
    assert insitu.charge_zero(point(), results(leakage=-2e-16 / T_REF)["insitu_gain"]) == pytest.approx(
        LOCK - later, rel=1e-6)


def test_charge_zero_refuses_a_rising_or_garbled_charge():
    with pytest.raises(spice.SimulationError):
        insitu.charge_zero(point(), results(kpd_kcp=-KPD_KCP)["insitu_gain"])
    garbled = results()["insitu_gain"]
    garbled.leakage[0] = math.nan
    with pytest.raises(ValueError):
        insitu.charge_zero(point(), garbled)


def test_low_phase_current_reads_the_leakage():
    t = np.linspace(0, 12e-9, 120001)
    edges = [4e-9, 8e-9]
    current = window_current(t, edges, [1e-15, 1e-15], baseline=-3e-9)
    # the ring's 20 nA ripple leaves under 0.4 nA over the low phase
    assert insitu.low_phase_current(t, current, edges) == pytest.approx([-3e-9, -3e-9], abs=0.5e-9)
    assert insitu.charge_per_window(t, current, edges) == pytest.approx([1e-15, 1e-15], rel=1e-3)


def test_combine_sees_a_sample_that_keeps_the_last_one():
    figures = insitu.combine(point(), results(memory=0.25), KPD_KCP, KV)
    assert figures.held_memory == pytest.approx(0.25, rel=1e-6)
    assert figures.charge_memory == pytest.approx(0.25, rel=1e-6)
    assert figures.kpd_kcp == pytest.approx(KPD_KCP, rel=1e-6)


def test_combine_ratios_follow_a_factor_of_two():
    figures = insitu.combine(point(), results(kpd_kcp=KPD_KCP / 2, kv=2 * KV), KPD_KCP, KV)
    assert figures.ratios["kpd_kcp"] == pytest.approx(0.5, rel=1e-6)
    assert figures.ratios["kv"] == pytest.approx(2.0, rel=1e-6)
    assert figures.ratios["correction"] == pytest.approx(1.0, rel=1e-6)


def test_combine_keeps_the_sign_of_the_kick():
    figures = insitu.combine(point(), results(kick=-KICK), KPD_KCP, KV)
    assert figures.kick_gain == pytest.approx(-KICK + KICK_LAST, rel=1e-6)
    assert figures.pull_share < 0


def test_combine_refuses_a_reversed_or_missing_run():
    with pytest.raises(spice.SimulationError):
        insitu.combine(point(), results(kpd_kcp=-KPD_KCP), KPD_KCP, KV)
    partial = results()
    del partial["insitu_kv_high"]
    with pytest.raises(ValueError):
        insitu.combine(point(), partial, KPD_KCP, KV)
    garbled = results()
    garbled["insitu_gain"].charges[1] = math.nan
    with pytest.raises(ValueError):
        insitu.combine(point(), garbled, KPD_KCP, KV)


def test_combine_needs_spread_samples():
    same = results()
    same["insitu_gain"].errors = [LOCK] * 3
    same["insitu_gain"].previous = [LOCK] * 3
    with pytest.raises(ValueError):
        insitu.combine(point(), same, KPD_KCP, KV)


# PLACEMENT

def test_reference_edges_land_on_the_placements():
    crossings = np.arange(0, 4.2e-9, PERIOD) + 7e-12
    place = insitu.Point(None, {}, 0.3, None, crossings.tolist(), 95e-12, PERIOD, LOCK, 0.44)
    edges = insitu.reference_edges(place, (0.0, -3e-12, 3e-12))
    assert np.diff(edges) == pytest.approx([T_REF - 3e-12, T_REF + 6e-12], abs=1e-16)
    first_sample = edges[0] + 95e-12
    offset = (first_sample - 7e-12) % PERIOD
    assert min(offset, PERIOD - offset) == pytest.approx(abs(LOCK), abs=1e-16)


def test_reference_edges_follow_the_drift():
    crossings = np.arange(0, 4.2e-9, PERIOD) + 7e-12
    still = insitu.Point(None, {}, 0.3, None, crossings.tolist(), 95e-12, PERIOD, LOCK, 0.44)
    fast = insitu.Point(None, {}, 0.3, None, crossings.tolist(), 95e-12, PERIOD, LOCK, 0.44, drift=2e-12)
    gap = insitu.reference_edges(fast, (0.0, 0.0, 0.0)) - insitu.reference_edges(still, (0.0, 0.0, 0.0))
    # a ring that gains on the reference is met earlier each cycle
    assert gap == pytest.approx([0.0, -2e-12, -4e-12], abs=1e-16)
