import math

import numpy as np
import pytest
from scipy.special import jv

from crobit import measure

PERIOD = 4e-9
EDGE = 20e-12
DELAY = 1.3e-9


def square(t, period=PERIOD, delay=DELAY, edge=EDGE, vdd=0.7):
    """Trapezoid clock, rising through vdd/2 at delay + k·period and falling half a period later."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def grid(stop=40e-9, step=1e-12):
    return np.arange(0, stop, step)


# CROSSINGS AND FREQUENCY

def test_rising_crossings_of_a_delayed_clock():
    t = grid()
    edges = measure.crossings(t, square(t), 0.35, 1)
    expected = DELAY + PERIOD * np.arange(edges.size)
    assert edges.size == 10
    assert np.max(np.abs(edges - expected)) < 0.05e-12


def test_falling_crossings_give_the_other_edge():
    t = grid()
    edges = measure.crossings(t, square(t), 0.35, -1)
    expected = DELAY + PERIOD / 2 + PERIOD * np.arange(edges.size)
    assert np.max(np.abs(edges - expected)) < 0.05e-12
    assert abs(edges[0] - measure.crossings(t, square(t), 0.35, 1)[0]) == pytest.approx(PERIOD / 2, rel=1e-4)


def test_crossings_interpolate_between_coarse_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, -1) == pytest.approx([1.75])


def test_frequency_of_a_sine():
    t = grid(10e-9, 1e-12)
    f = 3.1e9
    assert measure.frequency(t, 0.35 + 0.3 * np.sin(2 * np.pi * f * t), 0.35) == pytest.approx(f, rel=1e-5)


def test_frequency_of_a_clock():
    t = grid()
    assert measure.frequency(t, square(t), 0.35) == pytest.approx(1 / PERIOD, rel=1e-6)


def test_frequency_needs_three_rising_crossings():
    t = grid(6e-9)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency(t, square(t), 0.35)


# SAMPLING ERROR

def test_sampling_error_sign_and_size():
    t = grid()
    edges = DELAY + PERIOD * np.arange(1, 8)
    assert measure.sampling_error(edges + 7e-12, t, square(t), 0.35) == pytest.approx(np.full(7, 7e-12), abs=0.05e-12)
    assert measure.sampling_error(edges - 5e-12, t, square(t), 0.35) == pytest.approx(np.full(7, -5e-12), abs=0.05e-12)


def test_sampling_error_ignores_falling_edges():
    t = grid()
    falling = DELAY + PERIOD / 2 + PERIOD * np.arange(1, 4)
    error = measure.sampling_error(falling + 3e-12, t, square(t), 0.35)
    assert error == pytest.approx(np.full(3, -(PERIOD / 2 - 3e-12)), abs=0.05e-12)


def test_sampling_error_before_the_first_edge():
    t = grid()
    assert measure.sampling_error([DELAY - 40e-12], t, square(t), 0.35) == pytest.approx([-40e-12], abs=0.05e-12)


def test_sampling_error_refuses_samples_off_the_waveform():
    t = grid()
    with pytest.raises(ValueError, match="outside"):
        measure.sampling_error([41e-9], t, square(t), 0.35)
    with pytest.raises(ValueError, match="never rises"):
        measure.sampling_error([1e-9], t, np.zeros_like(t), 0.35)


# LOCK

def test_settled_on_a_quiet_offset():
    errors = np.concatenate([np.linspace(100e-12, 5e-12, 40), 3e-12 + 0.2e-12 * np.sin(np.arange(64))])
    lock = measure.settled(errors, 64, 1e-12)
    assert lock.locked
    assert lock.static_error == pytest.approx(3e-12, abs=0.02e-12)
    assert lock.spread == pytest.approx(0.4e-12, rel=0.02)


def test_settled_keeps_the_sign_of_the_offset():
    lock = measure.settled(np.full(32, -4e-12), 32, 1e-12)
    assert lock.locked and lock.static_error == pytest.approx(-4e-12)


def test_not_settled_while_drifting():
    errors = np.repeat([0, 0.6e-12], 32)
    lock = measure.settled(errors, 64, 1e-12)
    assert lock.spread < 1e-12
    assert lock.drift == pytest.approx(0.6e-12)
    assert not lock.locked
    assert measure.settled(errors[::-1], 64, 1e-12).locked is False


def test_not_settled_when_spread_too_wide():
    errors = 2e-12 * (-1.0) ** np.arange(64)
    lock = measure.settled(errors, 64, 1e-12)
    assert abs(lock.drift) < 1e-15
    assert not lock.locked


def test_not_settled_on_too_few_errors():
    lock = measure.settled(np.zeros(10), 64, 1e-12)
    assert not lock.locked and math.isnan(lock.static_error)


@pytest.mark.parametrize("errors, window, tolerance", [
    (None, 8, 1e-12), ([], 8, 1e-12), ([0, math.nan, 0], 2, 1e-12), ("garbled", 2, 1e-12),
    (np.zeros(8), 1, 1e-12), (np.zeros(8), 2.5, 1e-12), (np.zeros(8), 4, 0), (np.zeros(8), 4, math.inf)])
def test_settled_refuses_bad_input(errors, window, tolerance):
    with pytest.raises(ValueError):
        measure.settled(errors, window, tolerance)


# REFERENCE SPUR

F_REF = 250e6
F_CARRIER = 24 * F_REF


def tones(upper_dbc, lower_dbc, cycles=32, step=1e-12):
    t = np.arange(0, cycles / F_REF + 2e-9, step)
    upper, lower = 10 ** (upper_dbc / 20), 10 ** (lower_dbc / 20)
    v = 0.35 + 0.3 * (np.sin(2 * np.pi * F_CARRIER * t) + upper * np.sin(2 * np.pi * (F_CARRIER + F_REF) * t + 0.4)
                      + lower * np.sin(2 * np.pi * (F_CARRIER - F_REF) * t + 1.1))
    return t, v


@pytest.mark.parametrize("upper, lower", [(-30.0, -40.0), (-40.0, -30.0)])
def test_spur_takes_the_larger_sideband(upper, lower):
    t, v = tones(upper, lower)
    assert measure.spur_dbc(t, v, F_REF, F_CARRIER, 1e-9, 32) == pytest.approx(-30.0, abs=0.05)


def test_spur_of_a_phase_modulated_clock():
    # a clipped clock is a function of its phase alone, so its fundamental keeps the J1(beta)/J0(beta) sidebands
    beta = 0.04
    t = np.arange(0, 34 / F_REF, 0.5e-12)
    v = 0.7 * np.clip(0.5 + 3 * np.sin(2 * np.pi * F_CARRIER * t + beta * np.sin(2 * np.pi * F_REF * t)), 0, 1)
    expected = 20 * math.log10(jv(1, beta) / jv(0, beta))
    assert expected == pytest.approx(-34.0, abs=0.1)
    assert measure.spur_dbc(t, v, F_REF, F_CARRIER, 1e-9, 32) == pytest.approx(expected, abs=0.1)


def test_spur_finds_a_carrier_off_its_nominal_frequency():
    t, v = tones(-35.0, -50.0)
    assert measure.spur_dbc(t, v, F_REF, F_CARRIER + 0.3 * F_REF, 1e-9, 32) == pytest.approx(-35.0, abs=0.05)


def test_spur_fails_without_a_carrier():
    t, v = tones(-35.0, -50.0)
    with pytest.raises(ValueError, match="no carrier"):
        measure.spur_dbc(t, v, F_REF, F_CARRIER / 2, 1e-9, 32)
    with pytest.raises(ValueError, match="no carrier"):
        measure.spur_dbc(t, np.full_like(t, 0.35), F_REF, F_CARRIER, 1e-9, 32)


@pytest.mark.parametrize("f_ref, f_carrier, t0, cycles", [
    (F_REF, F_CARRIER, 1e-9, 40), (F_REF, F_CARRIER, -1e-9, 8), (F_REF, F_CARRIER, 1e-9, 2),
    (F_REF, F_CARRIER, 1e-9, 8.5), (0, F_CARRIER, 1e-9, 8), (F_REF, math.nan, 1e-9, 8), (F_REF, F_REF, 1e-9, 8)])
def test_spur_refuses_bad_settings(f_ref, f_carrier, t0, cycles):
    t, v = tones(-35.0, -50.0)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, f_ref, f_carrier, t0, cycles)


# SUPPLY POWER

def test_supply_power_of_a_ramp():
    t = np.linspace(0, 10e-9, 101)
    i = -2e-3 * t / 10e-9
    assert measure.supply_power(t, i, 0.7, 0, 10e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert measure.supply_power(t, i, 0.7, 5e-9, 10e-9) == pytest.approx(0.7 * 1.5e-3, rel=1e-9)
    assert measure.supply_power(t, i, 0.7, 2.55e-9, 7.55e-9) == pytest.approx(0.7 * 1.01e-3, rel=1e-9)


def test_supply_power_of_current_pulses():
    t = grid(8e-9, 1e-12)
    i = -1e-3 * square(t) / 0.7
    assert measure.supply_power(t, i, 0.7, DELAY, DELAY + PERIOD) == pytest.approx(0.35e-3, rel=1e-3)


def test_supply_power_refuses_a_reversed_source():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="absorbs"):
        measure.supply_power(t, np.full(11, 1e-3), 0.7, 0, 10e-9)


@pytest.mark.parametrize("t0, t1, vdd", [(0, 11e-9, 0.7), (-1e-9, 5e-9, 0.7), (5e-9, 5e-9, 0.7), (6e-9, 5e-9, 0.7),
                                         (0, 5e-9, 0), (0, 5e-9, math.nan)])
def test_supply_power_refuses_bad_windows(t0, t1, vdd):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.supply_power(t, np.full(11, -1e-3), vdd, t0, t1)


# WORST CASE

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_in_both_senses(values):
    assert measure.worst(values, "max") == (values.index(3.0), 3.0)
    assert measure.worst(values, "min") == (values.index(1.0), 1.0)


def test_worst_of_a_mapping_in_both_orders():
    assert measure.worst({"tt": -35.0, "ss_hot": -33.0}, "max") == ("ss_hot", -33.0)
    assert measure.worst({"ss_hot": -33.0, "tt": -35.0}, "max") == ("ss_hot", -33.0)
    assert measure.worst({"tt": 4.1, "ff_cold": 19.5}, "min") == ("tt", 4.1)
    assert measure.worst({"ff_cold": 19.5, "tt": 4.1}, "min") == ("tt", 4.1)


@pytest.mark.parametrize("values, sense", [([], "max"), (None, "min"), ([1.0, math.nan], "max"), (["x"], "max"),
                                           ([1.0], "largest")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(ValueError):
        measure.worst(values, sense)


# GARBLED WAVEFORMS

@pytest.mark.parametrize("t, v", [
    (None, [0, 1, 0]), ([0, 1, 2], None), ([], []), ([0.0], [0.0]), ([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]), ([0, 1, 2], [0, math.inf, 0]), ([0, math.nan, 2], [0, 1, 0]), ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
    (["a", "b", "c"], [0, 1, 0])])
def test_waveform_checks(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, 1)


@pytest.mark.parametrize("level, direction", [(math.nan, 1), (None, 1), (0.5, 0), (0.5, 2), (0.5, "rising")])
def test_crossing_settings_checks(level, direction):
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1, 0], level, direction)


# STEP DECAY

def test_step_decay_reads_a_known_geometric_decay():
    decay = measure.step_decay(3e-12 * 0.9 ** np.arange(7))
    assert decay.rate == pytest.approx(0.1, rel=1e-9)
    assert decay.error < 1e-9
    assert measure.step_decay(3e-12 * 0.8 ** np.arange(7)).rate == pytest.approx(0.2, rel=1e-9)


def test_step_decay_of_a_growing_error_is_negative():
    assert measure.step_decay(-2e-12 * 1.1 ** np.arange(6)).rate == pytest.approx(-0.1, rel=1e-9)


def test_step_decay_error_grows_with_scatter():
    clean = 3e-12 * 0.95 ** np.arange(7)
    noisy = clean + 0.2e-12 * np.array([1, -1, 1, -1, 1, -1, 1])
    assert measure.step_decay(noisy).error > 10 * measure.step_decay(clean).error


def test_step_decay_fails_on_missing_short_or_garbled_input():
    for bad in (None, [1.0, 0.9, 0.8], [1.0, np.nan, 0.8, 0.7], [0.0] * 5, "abc"):
        with pytest.raises(ValueError):
            measure.step_decay(bad)
