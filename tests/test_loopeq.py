import math

import numpy as np
import pytest

from crobit import loopeq

FC, FZ, FP, DELAY = 6e6, 0.8e6, 33e6, 1e-9
SCALES = (0.64, 1.0, 1.44)


# EQUATIONS

def test_filter_parts_give_the_planned_zero_and_pole():
    loop = loopeq.from_parts(kpd=0.5, kcp=1e-3, kv=2 * math.pi * 1e9, r=2.5e3, c1=80e-12, c2=2e-12, delay=DELAY)
    assert loop.fz == pytest.approx(1 / (2 * math.pi * 2.5e3 * 80e-12))
    assert loop.fz == pytest.approx(0.8e6, rel=0.01)
    assert loop.fp == pytest.approx(32.6e6, rel=0.01)
    assert loop.gain == pytest.approx(0.5 * 1e-3 * 2 * math.pi * 1e9 * 2.5e3 * 80 / 82)


def test_open_loop_against_its_asymptotes():
    loop = loopeq.from_crossover(FC, FZ, None, 0.0)
    assert abs(loop.open_loop(6e6)) == pytest.approx(math.hypot(6, 0.8) / 6, rel=1e-9)
    assert abs(loop.open_loop(1e3)) == pytest.approx(FC * FZ / 1e3**2, rel=1e-3)
    assert np.angle(loop.open_loop(1e3), deg=True) == pytest.approx(-180 + math.degrees(math.atan(1e3 / FZ)), abs=1e-6)


def test_delay_costs_phase_only():
    bare, late = loopeq.from_crossover(FC, FZ, FP, 0.0), loopeq.from_crossover(FC, FZ, FP, 3e-9)
    assert loopeq.crossover(late) == pytest.approx(loopeq.crossover(bare), rel=1e-9)
    lost = 360 * loopeq.crossover(bare) * 3e-9
    assert loopeq.phase_margin(bare) - loopeq.phase_margin(late) == pytest.approx(lost, rel=1e-6)


def test_second_order_loop_known_answers():
    # no pole and no delay: crossover where (w^2/wc)^2 = w^2 + wz^2, and H has its textbook peaking
    loop = loopeq.from_crossover(FC, FZ, None, 0.0)
    wc, wz = 2 * math.pi * FC, 2 * math.pi * FZ
    w = math.sqrt((wc**2 + math.sqrt(wc**4 + 4 * wc**2 * wz**2)) / 2)
    assert loopeq.crossover(loop) == pytest.approx(w / (2 * math.pi), rel=1e-9)
    assert loopeq.phase_margin(loop) == pytest.approx(math.degrees(math.atan(w / wz)), rel=1e-9)
    f = np.geomspace(1e4, 1e9, 200001)
    h = np.abs(loop.open_loop(f) / (1 + loop.open_loop(f)))
    assert loopeq.peaking(loop) == pytest.approx(20 * math.log10(h.max()), abs=1e-4)
    assert loopeq.bandwidth(loop) == pytest.approx(f[np.flatnonzero(h >= 10 ** (-3 / 20))[-1]], rel=1e-3)


def test_more_gain_widens_the_bandwidth_and_lowers_peaking():
    low, high = loopeq.from_crossover(FC, FZ, FP, DELAY, gain=0.55), loopeq.from_crossover(FC, FZ, FP, DELAY, gain=1.8)
    assert loopeq.bandwidth(high) > 3 * loopeq.bandwidth(low)
    assert loopeq.peaking(high) < loopeq.peaking(low)


@pytest.mark.parametrize("arguments", [
    dict(fc=0, fz=FZ, fp=FP, delay=DELAY), dict(fc=FC, fz=-FZ, fp=FP, delay=DELAY), dict(fc=FC, fz=FZ, fp=0.5e6, delay=DELAY),
    dict(fc=FC, fz=FZ, fp=FP, delay=-1e-9), dict(fc=math.nan, fz=FZ, fp=FP, delay=DELAY),
    dict(fc=FC, fz=FZ, fp=FP, delay=DELAY, scale=0), dict(fc=FC, fz=FZ, fp=FP, delay=None)])
def test_bad_loops_are_refused(arguments):
    with pytest.raises((ValueError, TypeError)):
        loopeq.from_crossover(**arguments)


def test_bad_parts_are_refused():
    with pytest.raises(ValueError):
        loopeq.from_parts(kpd=0.5, kcp=1e-3, kv=6e9, r=-2.5e3, c1=80e-12, c2=2e-12, delay=DELAY)
    with pytest.raises(ValueError):
        loopeq.from_parts(kpd=0.5, kcp=1e-3, kv=6e9, r=2.5e3, c1=80e-12, c2=-2e-12, delay=DELAY)


# PLANNED LOOP

@pytest.mark.parametrize("scale", SCALES)
def test_planned_loop_at_every_rc_scale(scale):
    loop = loopeq.from_crossover(FC, FZ, FP, DELAY, scale=scale)
    assert loopeq.crossover(loop) == pytest.approx(FC, rel=0.05)
    assert loopeq.peaking(loop) <= 2.0
    assert loopeq.bandwidth(loop) / FC == pytest.approx(1.45, rel=0.05)
    assert loopeq.phase_margin(loop) > 60


@pytest.mark.xfail(strict=True, reason="at R·C scale 0.64 the equations give 1.22 dB of peaking at nominal gain")
def test_planned_peaking_at_nominal_gain():
    assert max(loopeq.peaking(loopeq.from_crossover(FC, FZ, FP, DELAY, scale=scale)) for scale in SCALES) <= 1.2


def test_gain_window_holds_bandwidth_and_peaking():
    bandwidths, peaks = [], []
    for gain in (0.55, 0.7, 1.0, 1.4, 1.8):
        for scale in (0.64, 0.8, 1.0, 1.2, 1.44):
            loop = loopeq.from_crossover(FC, FZ, FP, DELAY, scale=scale, gain=gain)
            bandwidths.append(loopeq.bandwidth(loop))
            peaks.append(loopeq.peaking(loop))
    assert 4e6 <= min(bandwidths) and max(bandwidths) <= 20e6
    assert max(peaks) <= 2.0


# FAILING CASE OF THE DESIGN REVIEW

def test_review_case_peaking():
    # C2 = C1/20 assumed (fp = 21·fz); no C2 pole gives 1.91 dB and the planned 33 MHz scaled by 1/0.64 gives 2.39 dB
    loop = loopeq.from_crossover(8.9e6, 3.1e6, 21 * 3.1e6, 3e-9)
    assert loopeq.peaking(loop) == pytest.approx(2.28, abs=0.05)
    assert loopeq.peaking(loop) > 2.0


def test_review_case_bandwidth():
    # reproduced at tt (fz = 2.0 MHz) with no C2 pole; the assumption of the peaking case gives 1.86·fc at ff_cold
    loop = loopeq.from_crossover(8.9e6, 2.0e6, None, 3e-9)
    assert loopeq.bandwidth(loop) / 8.9e6 == pytest.approx(1.47, abs=0.01)
    assert loopeq.bandwidth(loop) == pytest.approx(13.1e6, rel=0.01)
