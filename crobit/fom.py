"""Oscillator figure of merit and the ISF expressions of phase noise."""

import math

import numpy as np


def _positive(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return value


def figure_of_merit(phase_noise, f0, offset, power):
    """FoM = -L(offset) + 20·log10(f0/offset) - 10·log10(P/1 mW), in dB. phase_noise in dBc/Hz, f0 and offset in
    Hz, power in W."""
    if phase_noise is None:
        raise ValueError("phase_noise is missing")
    phase_noise = float(phase_noise)
    # refuse a positive phase noise, because a dropped minus sign would add twice its size to the figure
    if not math.isfinite(phase_noise) or phase_noise >= 0:
        raise ValueError(f"phase noise must be negative in dBc/Hz, not {phase_noise!r}")
    f0, offset, power = _positive("f0", f0), _positive("offset", offset), _positive("power", power)
    if offset >= f0:
        raise ValueError(f"offset {offset:.4g} Hz must lie below the carrier {f0:.4g} Hz")
    return -phase_noise + 20 * math.log10(f0 / offset) - 10 * math.log10(power / 1e-3)


# ISF PHASE NOISE
# Every figure from these expressions is an estimate: ngspice devices are silent in a transient, so the ISF comes
# from charge kicks and the noise densities from .noise.

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def isf_stats(isf):
    """(Γdc, Γrms) of an ISF sampled uniformly over exactly one period."""
    if isf is None:
        raise ValueError("isf is missing")
    values = np.asarray(isf, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise ValueError("the ISF must be at least 8 finite samples of one period")
    return float(values.mean()), float(np.sqrt(np.mean(values**2)))


def flicker_corner(gamma_dc, gamma_rms, device_corner):
    """1/f³ corner of the phase noise, Hz, from the device's 1/f corner and (Γdc/Γrms)²."""
    gamma_dc = float(gamma_dc)
    if not math.isfinite(gamma_dc):
        raise ValueError(f"Γdc must be finite, not {gamma_dc!r}")
    return _positive("device_corner", device_corner) * (gamma_dc / _positive("gamma_rms", gamma_rms)) ** 2


def phase_noise_white(gamma_rms, noise, q_max, offset, sources=1):
    """L(offset) in dBc/Hz of the 1/f² region: sources·Γrms²·(i²/Δf) / (2·q_max²·Δω²). noise is the one-sided
    current density of one source (A²/Hz) and q_max the charge swing of its node (C)."""
    gamma_rms, noise, q_max = _positive("gamma_rms", gamma_rms), _positive("noise", noise), _positive("q_max", q_max)
    omega = 2 * math.pi * _positive("offset", offset)
    return 10 * math.log10(_count(sources) * gamma_rms**2 * noise / (2 * q_max**2 * omega**2))


def phase_noise_flicker(gamma_dc, noise, q_max, offset, device_corner, sources=1):
    """L(offset) in dBc/Hz of the 1/f³ region: sources·Γdc²·(i²/Δf)·(ω1/f/Δω) / (2·q_max²·Δω²), with noise the
    white density of one source and device_corner its 1/f corner (Hz)."""
    gamma_dc, noise, q_max = abs(float(gamma_dc)), _positive("noise", noise), _positive("q_max", q_max)
    if not math.isfinite(gamma_dc) or gamma_dc == 0:
        raise ValueError("a zero Γdc upconverts no flicker noise; use phase_noise_white alone")
    omega = 2 * math.pi * _positive("offset", offset)
    corner = 2 * math.pi * _positive("device_corner", device_corner)
    return 10 * math.log10(_count(sources) * gamma_dc**2 * noise * corner / (2 * q_max**2 * omega**3))


def _count(sources):
    if isinstance(sources, bool) or int(sources) != sources or sources < 1:
        raise ValueError(f"sources must be a whole number of at least 1, not {sources!r}")
    return int(sources)


# GM/ID FORM

def thermal_voltage(temp):
    kelvin = float(temp) + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature must be above absolute zero, not {temp!r} °C")
    return BOLTZMANN * kelvin / CHARGE


def inversion(gmid, slope=1.0, temp=27.0):
    """Inversion coefficient IC from gm/ID, by the EKV relation gm·n·UT/ID = 2/(1 + sqrt(1 + 4·IC))."""
    ratio = _positive("gmid", gmid) * _positive("slope", slope) * thermal_voltage(temp)
    if ratio >= 1:
        raise ValueError(f"gm/ID {gmid} exceeds the weak-inversion limit 1/(n·UT) = {1 / (ratio / gmid):.2f} per volt")
    return ((2 / ratio - 1) ** 2 - 1) / 4


def noise_factor(ic, slope=1.0):
    """Channel thermal-noise factor γ, from n/2 in weak inversion to 2n/3 in strong inversion."""
    ic = float(ic)
    if not math.isfinite(ic) or ic < 0:
        raise ValueError(f"IC must be a non-negative number, not {ic!r}")
    return _positive("slope", slope) * (0.5 + 2 / 3 * ic) / (1 + ic)


def drain_noise(gmid, current, slope=1.0, temp=27.0):
    """One-sided drain thermal-noise density 4kT·γ(IC)·(gm/ID)·ID, A²/Hz."""
    gamma = noise_factor(inversion(gmid, slope, temp), slope)
    return 4 * BOLTZMANN * (float(temp) + 273.15) * gamma * gmid * _positive("current", current)


def ring_phase_noise(gamma_rms, gmid, current, q_max, offset, sources, slope=1.0, temp=27.0):
    """White-region phase noise of a ring in gm/ID form: each of the sources is a device at gm/ID carrying current
    while it switches its node through q_max."""
    return phase_noise_white(gamma_rms, drain_noise(gmid, current, slope, temp), q_max, offset, sources)
