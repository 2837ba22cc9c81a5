import math

import numpy as np
import pytest

from crobit import split

VDD = 0.7


# WAVEFORM

@pytest.mark.parametrize("k", [0.5, 3.0, 12.0])
def test_sharpness_recovers_the_slope(k):
    amplitude, frequency = 0.3, 6e9
    slope = amplitude * 2 * math.pi * frequency * k / math.tanh(k)
    assert split.sharpness(slope, amplitude, frequency) == pytest.approx(k, rel=1e-6)


def test_sharpness_rises_with_the_slope():
    low = split.sharpness(2 * 0.3 * 2 * math.pi * 6e9, 0.3, 6e9)
    high = split.sharpness(4 * 0.3 * 2 * math.pi * 6e9, 0.3, 6e9)
    assert high > 2 * low * 0.9 and high > low


@pytest.mark.parametrize("slope, amplitude, frequency", [(0.5 * 0.3 * 2 * math.pi * 6e9, 0.3, 6e9),
                                                          (math.nan, 0.3, 6e9), (1e10, -0.3, 6e9),
                                                          (1e15, 0.3, 6e9)])
def test_sharpness_refuses_what_no_waveform_gives(slope, amplitude, frequency):
    with pytest.raises(ValueError):
        split.sharpness(slope, amplitude, frequency)


# FIT

def ring_points(volts, f0=5.0e9, kv=2.0e9, kv2=-1.0e9, kv3=0.5e9, v0=0.35):
    dv = np.asarray(volts) - v0
    return f0 + kv * dv + kv2 * dv**2 + kv3 * dv**3


def test_fit_recovers_a_cubic_in_any_order():
    volts = np.array([0.45, 0.2, 0.55, 0.3, 0.16])
    fit = split.fit_ring(volts, ring_points(volts), 0.35, 0.32, 0.02, 0.68, 25e9, VDD)
    assert (fit.f0, fit.kv, fit.kv2, fit.kv3) == pytest.approx((5.0e9, 2.0e9, -1.0e9, 0.5e9), rel=1e-6)
    assert fit.frequency(0.5) == pytest.approx(ring_points(0.5), rel=1e-9)
    assert fit.gain(0.35) == pytest.approx(2.0e9, rel=1e-6)
    assert fit.middle == pytest.approx(0.32 / VDD)
    assert fit.swing == pytest.approx(0.30 / VDD)


def test_fit_shift_moves_only_f0():
    volts = np.array([0.2, 0.35, 0.5])
    plain = split.fit_ring(volts, ring_points(volts, kv3=0), 0.35, 0.35, 0.0, 0.7, 25e9, VDD)
    raised = split.fit_ring(volts, ring_points(volts, kv3=0), 0.35, 0.35, 0.0, 0.7, 25e9, VDD, shift=3e6)
    assert raised.f0 - plain.f0 == pytest.approx(3e6, rel=1e-6)
    assert raised.kv == pytest.approx(plain.kv)


def test_fit_of_two_points_is_a_line():
    fit = split.fit_ring([0.2, 0.5], [4.0e9, 4.6e9], 0.35, 0.35, 0.0, 0.7, 25e9, VDD)
    assert fit.kv == pytest.approx(2.0e9) and fit.kv2 == 0 and fit.kv3 == 0
    assert fit.f0 == pytest.approx(4.3e9)


@pytest.mark.parametrize("volts, freqs", [([0.2, 0.5], [4.6e9, 4.0e9]), ([0.2], [4.0e9]), ([0.2, 0.2], [4e9, 4.1e9]),
                                          ([0.2, 0.5], [4.0e9]), ([0.2, math.nan], [4e9, 4.1e9])])
def test_fit_refuses_bad_tuning_points(volts, freqs):
    with pytest.raises(ValueError):
        split.fit_ring(volts, freqs, 0.35, 0.35, 0.0, 0.7, 25e9, VDD)


def test_fit_refuses_disordered_levels():
    with pytest.raises(ValueError):
        split.fit_ring([0.2, 0.5], [4.0e9, 4.6e9], 0.35, 0.8, 0.0, 0.7, 25e9, VDD)


# CROSSINGS

def test_rising_crossings_of_the_sampled_phase():
    fit = split.RingFit(6e9, 0.35, 2e9, 0, 0, 0.5, 0.45, 2.0)
    found = split.rising_crossings(fit, 0.0, 1e-9)
    assert found[0] == pytest.approx((2 / 3) / 6e9)
    assert np.diff(found) == pytest.approx(np.full(found.size - 1, 1 / 6e9))
    later = split.rising_crossings(fit, 0.0, 1e-9, phase0=0.25)
    assert later[0] == pytest.approx((2 / 3 - 0.25) / 6e9)


def test_model_waveform_crosses_where_predicted():
    """The shape of crobit_ring_va's ph1 rises through its mean at the predicted instants."""
    fit = split.RingFit(6e9, 0.35, 2e9, 0, 0, 0.5, 0.45, 2.0)
    t = np.linspace(0, 1e-9, 200001)
    theta = 2 * np.pi * (fit.f0 * t + 0.1)
    ph1 = np.tanh(fit.sharp * np.sin(theta - 4 * np.pi / 3))
    rising = t[1:][(ph1[:-1] < 0) & (ph1[1:] >= 0)]
    assert rising[:4] == pytest.approx(split.rising_crossings(fit, 0, 1e-9, 0.1)[:4], abs=1e-14)


# TOP LEVEL

def test_split_top_swaps_ring_and_divider():
    fit = split.RingFit(6e9, 0.35, 2e9, 0, 0, 0.5, 0.45, 2.0)
    text = split.split_top(fit, 12.5, 0.3, pump_leakage=-2e-10)
    assert ".subckt crobit_top_split" in text and ".ends crobit_top_split" in text
    assert [line for line in text.split("\n") if line.startswith("xpfd")][0].endswith(" crobit_pfd_beh")
    assert [line for line in text.split("\n") if line.startswith("xpump")][0].endswith(" crobit_pump_beh")
    assert "ileak vss vtune -2.000000e-10" in text
    ring = [line for line in text.split("\n") if line.startswith("nring")][0]
    divider = [line for line in text.split("\n") if line.startswith("xmmd")][0]
    assert ring.split()[12:15] == ["phx", "xsspd.pulse", "crobit_ring_va"] and "phase0=0.300000000" in ring
    assert "loss=0.000000e+00 kick=0.000000e+00 kick_last=0.000000e+00" in ring
    assert divider.split()[11:13] == ["phx", "crobit_mmd_beh"] and "lag=12.500000" in divider
    assert "crobit_ring\n" not in text and " crobit_mmd\n" not in text
    assert "crobit_buffer" not in text and "xsspd " in text and "xgm " in text and "xbias " in text


def test_split_top_passes_the_sampler_pull():
    fit = split.RingFit(6e9, 0.35, 2e9, 0, 0, 0.5, 0.45, 2.0)
    text = split.split_top(fit, 12.5, loss=0.28e-12, kick=0.0677, kick_last=-0.0436, window=63.2e-12)
    ring = [line for line in text.split("\n") if line.startswith("nring")][0]
    assert "loss=2.800000e-13 kick=6.770000e-02 kick_last=-4.360000e-02 window=6.320000e-11" in ring
    for bad in (dict(window=0.0), dict(window=-63e-12), dict(kick=math.nan), dict(loss=math.inf)):
        with pytest.raises(ValueError):
            split.split_top(fit, 12.5, **bad)


def test_split_top_passes_the_step_bound_only_when_set():
    fit = split.RingFit(6e9, 0.35, 2e9, 0, 0, 0.5, 0.45, 2.0)
    plain = [line for line in split.split_top(fit, 12.5).split("\n") if line.startswith("nring")][0]
    assert "fine_" not in plain
    text = split.split_top(fit, 12.5, fine_step=3e-12, fine_edge=2e-9, fine_every=2e-9)
    ring = [line for line in text.split("\n") if line.startswith("nring")][0]
    assert ring.endswith("fine_step=3.000e-12 fine_edge=2.000000e-09 fine_every=2.000000e-09")
    for bad in (dict(fine_step=-1e-12), dict(fine_step=3e-12, fine_every=0.0), dict(fine_edge=math.nan)):
        with pytest.raises(ValueError):
            split.split_top(fit, 12.5, **bad)


def test_split_top_needs_the_cells_it_replaces():
    fit = split.RingFit(6e9, 0.35, 2e9, 0, 0, 0.5, 0.45, 2.0)
    text = split.TOP.read_text().replace("crobit_mmd\n", "crobit_mmd_other\n")
    with pytest.raises(ValueError):
        split.split_top(fit, 0.0, top_text=text)
    with pytest.raises(ValueError, match="sampler"):
        split.split_top(fit, 0.0, top_text=split.TOP.read_text().replace("gate crobit_sspd", "gate crobit_sspd_other"))
    with pytest.raises(ValueError, match="buffer"):
        split.split_top(fit, 0.0, top_text=split.TOP.read_text().replace("ph0 out crobit_buffer", "ph1 out crobit_buffer"))
