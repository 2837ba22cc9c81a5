import math

import numpy as np
import pytest

from crobit import fom
from crobit.fom import figure_of_merit

# LC-VCO design optimization methodology based on the gm/ID ratio for nanometer CMOS technologies
# (Fiorelli, Peralías, Silveira), Table II: two LC VCOs at 400 kHz offset
PUBLISHED = [(2.16e9, -106.2, 0.53e-3, 183.6), (2.645e9, -106.4, 0.63e-3, 184.8)]


@pytest.mark.parametrize("f0, phase_noise, power, expected", PUBLISHED)
def test_published_lc_vcos(f0, phase_noise, power, expected):
    assert figure_of_merit(phase_noise, f0, 400e3, power) == pytest.approx(expected, abs=0.05)


def test_each_term_moves_the_figure_the_right_way():
    base = figure_of_merit(-106.2, 2.16e9, 400e3, 0.53e-3)
    assert figure_of_merit(-112.2, 2.16e9, 400e3, 0.53e-3) - base == pytest.approx(6.0)
    assert figure_of_merit(-106.2, 4.32e9, 400e3, 0.53e-3) - base == pytest.approx(20 * math.log10(2))
    assert figure_of_merit(-106.2, 2.16e9, 400e3, 1.06e-3) - base == pytest.approx(-10 * math.log10(2))
    assert figure_of_merit(-106.2, 2.16e9, 800e3, 0.53e-3) - base == pytest.approx(-20 * math.log10(2))


def test_phase_noise_with_a_dropped_sign_is_refused():
    with pytest.raises(ValueError, match="negative"):
        figure_of_merit(106.2, 2.16e9, 400e3, 0.53e-3)


@pytest.mark.parametrize("phase_noise, f0, offset, power", [
    (None, 2.16e9, 400e3, 0.53e-3), (-106.2, None, 400e3, 0.53e-3), (-106.2, 2.16e9, None, 0.53e-3),
    (-106.2, 2.16e9, 400e3, None), (math.nan, 2.16e9, 400e3, 0.53e-3), (-106.2, 2.16e9, 400e3, -0.53e-3),
    (-106.2, 2.16e9, 0, 0.53e-3), (-106.2, 400e3, 2.16e9, 0.53e-3), (-106.2, "2.16 GHz", 400e3, 0.53e-3)])
def test_missing_or_garbled_inputs_are_refused(phase_noise, f0, offset, power):
    with pytest.raises(ValueError):
        figure_of_merit(phase_noise, f0, offset, power)


# ISF PHASE NOISE

K_T_300 = 1.380649e-23 * 300.15


def test_isf_statistics_of_known_shapes():
    x = np.linspace(0, 2 * np.pi, 1000, endpoint=False)
    assert fom.isf_stats(np.cos(x)) == (pytest.approx(0, abs=1e-12), pytest.approx(1 / math.sqrt(2)))
    assert fom.isf_stats(0.5 + np.cos(x)) == (pytest.approx(0.5), pytest.approx(math.sqrt(0.75)))
    assert fom.isf_stats(-0.5 + np.cos(x))[0] == pytest.approx(-0.5)


def test_white_phase_noise_by_hand():
    # Γrms 0.5, 1e-24 A²/Hz, 1 fF swung through 0.7 V, 1 MHz offset
    expected = 10 * math.log10(0.25 * 1e-24 / (2 * (0.7e-15) ** 2 * (2 * math.pi * 1e6) ** 2))
    assert expected == pytest.approx(-81.9, abs=0.05)
    assert fom.phase_noise_white(0.5, 1e-24, 0.7e-15, 1e6) == pytest.approx(expected, abs=1e-9)
    assert fom.phase_noise_white(0.5, 1e-24, 0.7e-15, 1e6, sources=6) == pytest.approx(expected + 10 * math.log10(6))
    assert fom.phase_noise_white(1.0, 1e-24, 0.7e-15, 1e6) == pytest.approx(expected + 6.0206, abs=1e-3)
    assert fom.phase_noise_white(0.5, 1e-24, 0.7e-15, 10e6) == pytest.approx(expected - 20, abs=1e-9)


def test_flicker_region_meets_the_white_region_at_the_corner():
    gamma_dc, gamma_rms, device_corner = 0.1, 0.6, 2e6
    corner = fom.flicker_corner(gamma_dc, gamma_rms, device_corner)
    assert corner == pytest.approx(2e6 / 36)
    white = fom.phase_noise_white(gamma_rms, 1e-24, 0.7e-15, corner)
    assert fom.phase_noise_flicker(gamma_dc, 1e-24, 0.7e-15, corner, device_corner) == pytest.approx(white, abs=1e-9)
    assert fom.phase_noise_flicker(gamma_dc, 1e-24, 0.7e-15, 10 * corner, device_corner) == pytest.approx(white - 30)
    assert fom.phase_noise_flicker(-gamma_dc, 1e-24, 0.7e-15, corner, device_corner) == pytest.approx(white)


def test_inversion_level_from_gmid():
    limit = 1 / fom.thermal_voltage(27.0)
    assert limit == pytest.approx(38.66, abs=0.01)
    assert fom.inversion(0.999999 * limit) == pytest.approx(0, abs=1e-5)
    assert fom.inversion(limit * 2 / (1 + math.sqrt(5))) == pytest.approx(1.0)
    assert fom.inversion(limit * 2 / (1 + math.sqrt(401))) == pytest.approx(100.0)
    assert fom.inversion(limit * 2 / (1 + math.sqrt(5)) / 1.2, slope=1.2) == pytest.approx(1.0)


def test_noise_factor_limits():
    assert fom.noise_factor(0.0) == pytest.approx(0.5)
    assert fom.noise_factor(1e9) == pytest.approx(2 / 3, rel=1e-6)
    assert fom.noise_factor(0.0, slope=1.3) == pytest.approx(0.65)


def test_drain_noise_in_weak_inversion_is_shot_noise():
    # gm/ID = 1/UT and γ = 1/2 make 4kT·γ·gm the 2qI of shot noise
    density = fom.drain_noise(0.99999 / fom.thermal_voltage(27.0), 1e-6)
    assert density == pytest.approx(2 * 1.602176634e-19 * 1e-6, rel=1e-4)


def test_ring_phase_noise_in_gmid_form():
    gm_id, current = 15.0, 100e-6
    ic = fom.inversion(gm_id)
    density = 4 * K_T_300 * fom.noise_factor(ic) * gm_id * current
    expected = fom.phase_noise_white(0.4, density, 2e-15 * 0.7, 1e6, sources=6)
    assert fom.ring_phase_noise(0.4, gm_id, current, 2e-15 * 0.7, 1e6, 6) == pytest.approx(expected)
    assert fom.ring_phase_noise(0.4, gm_id, 2 * current, 2e-15 * 0.7, 1e6, 6) == pytest.approx(expected + 3.0103, abs=1e-3)


@pytest.mark.parametrize("call", [
    lambda: fom.isf_stats(None), lambda: fom.isf_stats([1.0, math.nan] * 8), lambda: fom.isf_stats([1.0] * 4),
    lambda: fom.flicker_corner(0.1, 0, 1e6), lambda: fom.flicker_corner(math.nan, 0.5, 1e6),
    lambda: fom.phase_noise_white(0.5, -1e-24, 0.7e-15, 1e6), lambda: fom.phase_noise_white(0.5, 1e-24, 0.7e-15, 1e6, 0),
    lambda: fom.phase_noise_white(0.5, 1e-24, None, 1e6), lambda: fom.phase_noise_flicker(0, 1e-24, 0.7e-15, 1e6, 1e6),
    lambda: fom.inversion(45.0), lambda: fom.inversion(-5.0), lambda: fom.noise_factor(-1.0),
    lambda: fom.thermal_voltage(-300.0), lambda: fom.drain_noise(15.0, 0.0)])
def test_isf_inputs_are_checked(call):
    with pytest.raises(ValueError):
        call()
