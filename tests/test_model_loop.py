import dataclasses
import math

import numpy as np
import pytest

from benches import model_loop
from crobit import loopeq

PERIOD = 4e-9
STEP = 5e-12


def second_order(zeta, fn, cycles=600):
    """Samples of the unit step response of wn²/(s² + 2ζwn·s + wn²), taken once a reference cycle."""
    wn = 2 * math.pi * fn
    t = np.arange(cycles) * PERIOD
    wd = wn * math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))


def errors_around(response, step=STEP, before=40, offset=-0.6e-12):
    """Sampling errors of a loop that holds offset, then sees a reference step and follows it with response."""
    return np.concatenate([np.full(before, offset), offset + step * (1 - response)])


def bandwidth_of(zeta, fn):
    return fn * math.sqrt(1 - 2 * zeta**2 + math.sqrt(4 * zeta**4 - 4 * zeta**2 + 2))


def peaking_of(zeta):
    return -20 * math.log10(2 * zeta * math.sqrt(1 - zeta**2))


# STEP RESPONSE

@pytest.mark.parametrize("zeta, fn", [(0.5, 5e6), (0.4, 2.5e6), (0.6, 10e6)])
def test_second_order_loop_gives_its_bandwidth_and_peaking(zeta, fn):
    found = model_loop.step_response(errors_around(second_order(zeta, fn)), 40, STEP, PERIOD)
    assert found.bandwidth == pytest.approx(bandwidth_of(zeta, fn), rel=0.01)
    assert found.peaking == pytest.approx(peaking_of(zeta), abs=0.05)


def test_faster_loop_reads_a_wider_bandwidth():
    slow = model_loop.step_response(errors_around(second_order(0.5, 4e6)), 40, STEP, PERIOD)
    fast = model_loop.step_response(errors_around(second_order(0.5, 8e6)), 40, STEP, PERIOD)
    assert fast.bandwidth / slow.bandwidth == pytest.approx(2, rel=0.02)


def test_a_negative_step_reads_the_same_loop():
    response = second_order(0.5, 5e6)
    found = model_loop.step_response(errors_around(response, step=-STEP), 40, -STEP, PERIOD)
    assert found.bandwidth == pytest.approx(bandwidth_of(0.5, 5e6), rel=0.01)


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(ValueError):
        model_loop.step_response(errors_around(second_order(0.5, 5e6)), 40, -STEP, PERIOD)


def test_step_index_one_cycle_late_fails():
    errors = errors_around(second_order(0.5, 5e6, cycles=600)[::1])
    with pytest.raises(ValueError):
        model_loop.step_response(errors, 38, STEP, PERIOD)


def test_unsettled_response_fails():
    with pytest.raises(ValueError):
        model_loop.step_response(errors_around(second_order(0.5, 0.2e6)), 40, STEP, PERIOD)


@pytest.mark.parametrize("errors", [None, [], "garbled", np.full(300, np.nan)])
def test_missing_or_garbled_errors_fail(errors):
    with pytest.raises((ValueError, TypeError)):
        model_loop.step_response(errors, 40, STEP, PERIOD)


def test_record_too_short_fails():
    with pytest.raises(ValueError):
        model_loop.step_response(errors_around(second_order(0.5, 5e6, cycles=30)), 40, STEP, PERIOD)


# LOOP FIT

@pytest.mark.parametrize("gain, delay", [(1.3, 0.6e-9), (0.7, 1.5e-9)])
def test_fit_recovers_gain_and_delay_of_a_linear_loop(gain, delay):
    loop = loopeq.from_crossover(6e6, 0.8e6, 33e6, 1e-9)
    truth = dataclasses.replace(loop, gain=loop.gain * gain, delay=delay)
    found = model_loop.fit_loop(model_loop.equation_step(truth, 400, PERIOD, PERIOD / 2), PERIOD, loop, PERIOD / 2)
    assert found[0] == pytest.approx(gain, rel=0.01)
    assert found[1] == pytest.approx(delay, abs=0.02e-9)


# SETTLING

def test_settle_time_of_an_exponential():
    t = np.arange(400) * PERIOD
    errors = 30e-12 * np.exp(-t / 100e-9)
    settle = model_loop.settle_time(t, errors, 0.0, 1e-12)
    expected = 100e-9 * math.log(30)
    assert expected <= settle < expected + PERIOD


def test_settle_time_waits_for_a_late_excursion():
    t = np.arange(100) * PERIOD
    early = np.where(t < 20e-9, 5e-12, 0.0)
    late = early + np.where((t > 200e-9) & (t < 240e-9), -2e-12, 0.0)
    assert model_loop.settle_time(t, early, 0.0, 1e-12) == pytest.approx(20e-9)
    assert model_loop.settle_time(t, late, 0.0, 1e-12) == pytest.approx(240e-9)


def test_settle_time_is_taken_around_the_final_value():
    t = np.arange(100) * PERIOD
    errors = np.where(t < 40e-9, 0.0, 3e-12)
    assert model_loop.settle_time(t, errors, 3e-12, 1e-12) == pytest.approx(40e-9)
    assert model_loop.settle_time(t, errors, 0.0, 1e-12) == math.inf


@pytest.mark.parametrize("times, errors", [(None, None), ([0.0], [1e-12]), ([0.0, 1.0], [1e-12]),
                                           ([1.0, 0.0], [0.0, 0.0]), ([0.0, 1.0], [np.nan, 0.0])])
def test_settle_time_rejects_bad_input(times, errors):
    with pytest.raises((ValueError, TypeError)):
        model_loop.settle_time(times, errors, 0.0, 1e-12)


# LINEAR LOOP IN TIME

def test_equation_step_matches_the_rational_loop():
    signal = pytest.importorskip("scipy.signal")
    loop = loopeq.Loop(2 * math.pi * 6e6, 0.8e6, math.inf, 0.0)
    k, wz = loop.gain, 2 * math.pi * loop.fz
    t = np.arange(300) * PERIOD
    _, expected = signal.step(signal.lti([k, k * wz], [1, k, k * wz]), T=t)
    found = model_loop.equation_step(loop, 300, PERIOD)
    assert np.max(np.abs(found - expected)) < 0.003


def test_equation_step_follows_the_open_loop_until_the_delay_comes_round():
    loop = loopeq.Loop(2 * math.pi * 6e6, 0.8e6, math.inf, 2 * PERIOD)
    k, wz = loop.gain, 2 * math.pi * loop.fz

    # between one and two delays the loop still runs open: K·t + K·wz·t²/2, t from the first delay
    def open_loop(t):
        return k * t + k * wz * t**2 / 2

    found = model_loop.equation_step(loop, 50, PERIOD)
    assert np.max(np.abs(found[:3])) < 0.003
    assert found[3] == pytest.approx(open_loop(PERIOD), abs=0.003)
    assert found[4] == pytest.approx(open_loop(2 * PERIOD), abs=0.003)
    assert found[3] > 0.1


def test_equation_step_read_between_samples():
    loop = loopeq.from_crossover(6e6, 0.8e6, 33e6, 1e-9)
    halves = model_loop.equation_step(loop, 200, PERIOD / 2)
    assert np.max(np.abs(model_loop.equation_step(loop, 100, PERIOD, PERIOD / 2) - halves[1::2])) < 1e-3
    with pytest.raises(ValueError):
        model_loop.equation_step(loop, 100, PERIOD, PERIOD)


def test_slowest_pole_sits_near_the_zero():
    loop = loopeq.from_crossover(6e6, 0.8e6, 33e6, 0.0)
    tau = model_loop.slowest_pole(loop)
    wz = 2 * math.pi * 0.8e6
    # a type-2 loop with fz well below fc puts its slow pole a little above the zero
    assert 1 / (1.3 * wz) < tau < 1 / wz
    assert model_loop.slowest_pole(loopeq.from_crossover(6e6, 1.6e6, 33e6, 0.0)) < tau / 1.8


def test_tail_of_a_slow_exponential_under_a_fast_one():
    t = np.arange(300) * PERIOD
    errors = -0.6e-12 - 3e-12 * np.exp(-t / 170e-9) + 30e-12 * np.exp(-t / 25e-9) * np.cos(t / 30e-9)
    tau, amplitude, final = model_loop.tail(t, errors, 250e-9)
    assert tau == pytest.approx(170e-9, rel=0.01)
    assert amplitude == pytest.approx(-3e-12 * math.exp(-250 / 170), rel=0.02)
    assert final == pytest.approx(-0.6e-12, abs=0.01e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_undershoot_of_a_ringing_decay(sign):
    t = np.arange(300) * PERIOD
    errors = sign * (0.3e-12 + 30e-12 * np.exp(-t / 60e-9) * np.cos(t / 60e-9))
    expected = 30e-12 * np.max(-np.exp(-t / 60e-9) * np.cos(t / 60e-9))
    assert model_loop.undershoot(errors, sign * 0.3e-12) == pytest.approx(expected, rel=1e-6)
    assert model_loop.undershoot(errors, sign * 0.3e-12) > 1e-12


def test_undershoot_of_a_plain_decay_is_zero():
    t = np.arange(100) * PERIOD
    assert model_loop.undershoot(20e-12 * np.exp(-t / 50e-9), 0.0) == 0.0
    with pytest.raises(ValueError):
        model_loop.undershoot([0.0, 0.0], 0.0)
    with pytest.raises(ValueError):
        model_loop.undershoot([1e-12, np.nan], 0.0)


def test_tail_without_an_exponential_fails():
    t = np.arange(300) * PERIOD
    with pytest.raises(ValueError):
        model_loop.tail(t, 1e-12 * t / t[-1], 100e-9)
    with pytest.raises(ValueError):
        model_loop.tail(t[:5], np.zeros(5), 0.0)


# LOOP PARTS

def test_slope_of_a_sine_at_its_rising_crossings():
    f, amplitude = 6e9, 0.35
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.35 + amplitude * np.sin(2 * np.pi * f * t)
    crossings = np.arange(1, 10) / f
    slopes = model_loop.slope_at_crossings(t, v, crossings)
    assert slopes / (2 * np.pi * f) == pytest.approx(np.full(9, amplitude), rel=1e-3)
    falling = model_loop.slope_at_crossings(t, v, crossings + 0.5 / f)
    assert np.all(falling < 0)


def test_slope_outside_the_waveform_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        model_loop.slope_at_crossings(t, t, [2e-9])
    with pytest.raises(ValueError):
        model_loop.slope_at_crossings(t, t[:-1], [0.5e-9])


def gate_wave(high, delay, cycles=6, vdd=0.7):
    """Gate pulses of width high that start delay after samples at k·PERIOD, with 10 ps edges."""
    t = np.arange(0, cycles * PERIOD, 1e-12)
    phase = np.mod(t, PERIOD) - delay
    v = vdd * np.clip(np.minimum(phase / 10e-12, (high - phase) / 10e-12), 0, 1)
    return t, v, np.arange(cycles) * PERIOD


@pytest.mark.parametrize("high, delay", [(1.96e-9, 5e-12), (1.0e-9, 0.5e-9)])
def test_gate_duty_and_charge_delay(high, delay):
    t, v, samples = gate_wave(high, delay)
    duty, centre = model_loop.gate_timing(t, v, samples, 0.7)
    assert duty == pytest.approx((high - 10e-12) / PERIOD, rel=1e-3)
    assert centre == pytest.approx(delay + high / 2, abs=1e-12)


def test_gate_that_never_opens_fails():
    t, v, samples = gate_wave(2e-9, 5e-12)
    with pytest.raises(ValueError):
        model_loop.gate_timing(t, np.zeros_like(v), samples, 0.7)
