"""The sampling loop closed on the behavioural blocks of model/ at 6.0 GHz: lock from a phase error, then the response
to a small reference phase step, beside the linear loop equations."""

import argparse
import dataclasses
import math
import resource
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from crobit import ROOT, behavioural, corners, loopeq, measure, spice
from crobit.behavioural import BLOCKS

FOLDER = ROOT / "build" / "model"

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12
NDIV = 24

# LOOP NUMBERS
R_FILTER, C1, C2 = 2.5e3, 80e-12, 2e-12
KV_HZ = 1.5e9  # Hz/V
CROSSOVER = 6e6

# RUN PLAN
MAX_STEP = 1e-12  # coarser steps let the sampler's aperture move with the ring phase
FIRST_EDGE = 2e-9
CALIBRATION_CYCLES = 8
LOCK_CYCLES = 300
RESPONSE_CYCLES = 400
INITIAL_ERROR = 0.225  # of a VCO period, after the rising crossing
PHASE_STEP = 5e-12
SETTLE_TOLERANCE = 1e-12
LOCK_WINDOW = 50


# MEASUREMENTS

@dataclasses.dataclass(frozen=True)
class StepResponse:
    bandwidth: float  # Hz
    peaking: float  # dB
    final: float  # last value of the normalised response
    response: np.ndarray  # output phase over the step, one value per reference cycle


def settle_time(times, errors, final, tolerance):
    """Time from the first sample to the sample after which every error stays within tolerance of final. inf when
    the last error is still outside."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.size < 2 or times.shape != errors.shape:
        raise ValueError("times and errors must be one-dimensional, of equal length and at least 2 long")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("times and errors must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise strictly")
    if not (math.isfinite(final) and math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"need a finite final value and a positive tolerance, not {final!r} and {tolerance!r}")
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        return math.inf
    return float(times[outside[-1] + 1] - times[0])


def step_response(errors, first, step, period, baseline_cycles=20):
    """Closed-loop bandwidth and peaking from the sampling errors around a reference phase step of size step (s,
    positive for a later reference) that the sample at index first sees first. The output phase is normalised to
    the step and its discrete derivative is transformed at every frequency, so the record must run until the
    response has settled."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a one-dimensional array of finite values")
    if not (math.isfinite(step) and step != 0 and math.isfinite(period) and period > 0):
        raise ValueError(f"need a non-zero step and a positive period, not {step!r} and {period!r}")
    if first < baseline_cycles or errors.size - first < 50:
        raise ValueError(f"need {baseline_cycles} samples before the step and 50 after it, not {first} and "
                         f"{errors.size - first}")

    baseline = errors[first - baseline_cycles:first].mean()
    response = 1 - (errors[first:] - baseline) / step
    if abs(response[0]) > 0.2:
        raise ValueError(f"the first sample after the step does not see the whole step (response {response[0]:.3f})")
    tail = response[-max(10, response.size // 10):]
    if abs(tail.mean() - 1) > 0.02 or np.ptp(tail) > 0.02:
        raise ValueError(f"the response has not settled at 1 (last tenth {tail.min():.3f} to {tail.max():.3f})")

    impulse = np.diff(np.concatenate([[0.0], response])) / response[-1]
    cycles = np.arange(impulse.size)

    def magnitude(f):
        return abs(np.sum(impulse * np.exp(-2j * np.pi * f * period * cycles)))

    frequencies = np.geomspace(0.2 / (impulse.size * period), 0.5 / period, 4000)
    gains = np.array([magnitude(f) for f in frequencies])
    level = 10 ** (-3 / 20)
    above = np.flatnonzero(gains >= level)
    if above.size == 0 or above[-1] == frequencies.size - 1:
        raise ValueError("the response has no -3 dB point below half the reference frequency")
    k = above[-1]
    bandwidth = brentq(lambda f: magnitude(f) - level, frequencies[k], frequencies[k + 1], xtol=1.0)
    peaking = 20 * math.log10(gains.max())
    return StepResponse(float(bandwidth), float(peaking), float(response[-1]), response)


def fit_loop(response, period, loop, offset):
    """Gain multiplier and delay of the linear loop whose step response, read offset after each sample, best matches
    the measured one."""
    response = np.asarray(response, dtype=float)

    def residual(x):
        trial = dataclasses.replace(loop, gain=loop.gain * x[0], delay=x[1] * 1e-9)
        return equation_step(trial, response.size, period, offset) - response

    fit = least_squares(residual, [1.0, loop.delay * 1e9], bounds=([0.1, 0.0], [10.0, period * 1e9]))
    return float(fit.x[0]), float(fit.x[1] * 1e-9)


def equation_step(loop, cycles, period, offset=0.0, oversample=64):
    """Unit step response of the linear closed loop at offset + k·period, k from 0."""
    if not 0 <= offset < period:
        raise ValueError(f"offset must lie within one period, not {offset!r}")
    points = 1 << int(math.ceil(math.log2(8 * cycles * oversample)))
    step = period / oversample
    frequencies = np.fft.rfftfreq(points, step)
    closed = np.concatenate([[1.0], loop.closed_loop(frequencies[1:])])
    response = np.concatenate([[0.0], np.cumsum(np.fft.irfft(closed, points))])
    times = offset + period * np.arange(cycles)
    return np.interp(times, step * np.arange(points + 1), response)


def tail(times, errors, start):
    """Time constant, amplitude and final value of a single exponential fitted to the errors from start on."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise ValueError("times and errors must be finite one-dimensional arrays of equal length")
    keep = times >= start
    if keep.sum() < 10:
        raise ValueError(f"{keep.sum()} samples after {start:.4g} s, at least 10 are needed")
    t, e = times[keep] - start, errors[keep]
    span = t[-1]

    # amplitude and final value are linear for a given time constant
    def solve(log_tau):
        basis = np.column_stack([np.exp(-t / math.exp(log_tau)), np.ones_like(t)])
        coefficients, *_ = np.linalg.lstsq(basis, e, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - e) ** 2))

    grid = np.linspace(math.log(span / 300), math.log(span * 3), 400)
    best = grid[int(np.argmin([solve(x)[1] for x in grid]))]
    found = minimize_scalar(lambda x: solve(x)[1], bounds=(best - 0.02, best + 0.02), method="bounded")
    if found.x - grid[0] < 0.05 or grid[-1] - found.x < 0.05:
        raise ValueError("the errors hold no exponential within the record")
    (amplitude, final), _ = solve(found.x)
    return float(math.exp(found.x)), float(amplitude), float(final)


def undershoot(errors, final):
    """Largest excursion past final on the side away from the first error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)) or not math.isfinite(final):
        raise ValueError("need at least two finite errors and a finite final value")
    side = np.sign(errors[0] - final)
    if side == 0:
        raise ValueError("the first error already sits at the final value")
    return float(max(0.0, np.max(-side * (errors - final))))


def slowest_pole(loop):
    """Time constant of the slowest closed-loop pole, delay left out."""
    wz, wp = 2 * math.pi * loop.fz, 2 * math.pi * loop.fp
    roots = np.roots([1 / wp, 1, loop.gain, loop.gain * wz])
    return float(1 / np.min(np.abs(roots.real)))


# DECK

def reference(vdd, first_edge, cycles, step_cycle=None, step=0.0):
    """PWL of a 50% reference whose rising crossings lie at first_edge + k·T_REF, later by step from step_cycle
    on."""
    points = []
    for k in range(cycles):
        edge = first_edge + k * T_REF + (step if step_cycle is not None and k >= step_cycle else 0.0)
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + T_REF / 2 - EDGE / 2, vdd),
                   (edge + T_REF / 2 + EDGE / 2, 0.0)]
    pairs = [f"{t:.9e} {v:.4f}" for t, v in points]
    lines = ["vref ref_source 0 pwl(0 0"]
    lines += ["+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    lines.append("+ )")
    return "\n".join(lines)


def body(corner, reference_lines, gm, enabled):
    vdd = corner.vdd
    vmid = vdd / 2
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vmid vmid 0 {vdd/2}",
        f"ven en 0 {vdd if enabled else 0.0}",
        reference_lines,
        "rref ref_source ref 100",

        # bias inputs are unused by the behavioural blocks
        f"xring vdd vss vtune vss vss vss vss vss vss ph0 ph1 ph2 phx crobit_ring_beh f0={NDIV * F_REF:.6e} v0={vmid:.6f} "
        f"kv={KV_HZ:.6e}",
        "xsspd vdd vss ref ph1 vs vr gate crobit_sspd_beh ",
        f"xgm vdd vss vs vr gate en vss vss vss vss vss vtune crobit_gm_beh gm={gm:.6e}",
        f"xfilter vdd vss vtune vmid vss crobit_filter_beh r={R_FILTER * rscale:.6e} c1={C1 * cscale:.6e} "
        f"c2={C2 * cscale:.6e}",
        f".ic v(vtune)={vmid:.6f} v(xfilter.nc1)={vmid:.6f} v(vr)={vmid:.6f} v(vs)={vmid:.6f}",
    ]
    return "\n".join(lines)


VECTORS = ["v(ph1)", "v(xsspd.trk)", "v(gate)", "v(vtune)"]


def simulate(corner, folder, name, osdi, reference_lines, gm, enabled, stop):
    header = corners.header_path(corner, folder)
    control = [*behavioural.load_lines(osdi), "save " + " ".join(VECTORS),
               f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic", "wrdata wave.dat " + " ".join(VECTORS)]
    text = spice.deck(f"Crobit behavioural loop, {name}", header, BLOCKS, body(corner, reference_lines, gm, enabled),
                      control, folder, corner=corner, mismatch_on=False)
    run = spice.run(text, folder, name, stop=stop)
    table = run.data("wave")
    return {key: table[:, k] for k, key in enumerate(["t", "ph1", "trk", "gate", "vtune"])}


def sampling(wave, vdd):
    samples = measure.crossings(wave["t"], wave["trk"], 0.5, -1)
    return samples, measure.sampling_error(samples, wave["t"], wave["ph1"], vdd / 2)


def slope_at_crossings(t, v, times):
    """Slope of v at the given times, from the two samples that bracket each."""
    t, v, times = (np.asarray(x, dtype=float) for x in (t, v, times))
    if t.ndim != 1 or t.shape != v.shape or times.ndim != 1 or times.size == 0:
        raise ValueError("need a waveform of equal-length t and v and at least one time")
    if times.min() <= t[0] or times.max() >= t[-1]:
        raise ValueError("a time lies outside the waveform")
    k = np.searchsorted(t, times)
    return (v[k] - v[k - 1]) / (t[k] - t[k - 1])


def gate_timing(t, gate, samples, vdd):
    """Mean duty of the gate over a reference cycle and the mean delay of its centre after the sample before it."""
    rises = measure.crossings(t, gate, vdd / 2, 1)
    falls = measure.crossings(t, gate, vdd / 2, -1)
    if falls.size:
        rises = rises[(rises < falls[-1]) & (rises > np.min(samples))]
    if rises.size < 2:
        raise ValueError(f"{rises.size} whole gate pulses after the first sample, at least 2 are needed")
    falls = falls[np.searchsorted(falls, rises)]
    centres = (rises + falls) / 2
    previous = np.asarray(samples)[np.searchsorted(samples, centres) - 1]
    return float(np.mean(falls - rises) / T_REF), float(np.mean(centres - previous))


# BENCH

def gm_for_crossover(kpd):
    """Gm that puts the asymptotic crossover at CROSSOVER with Kcp = Gm/2."""
    return 2 * 2 * math.pi * CROSSOVER / (kpd * R_FILTER * 2 * math.pi * KV_HZ * C1 / (C1 + C2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    corner = corners.corner(args.corner)
    folder = FOLDER / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    osdi = behavioural.compile_models(folder)

    vdd = corner.vdd
    f_vco = NDIV * F_REF
    t_vco = 1 / f_vco
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    r, c1, c2 = R_FILTER * rscale, C1 * cscale, C2 * cscale

    # Gm follows 1/Rbias, and the bias resistor spreads like R
    gm = gm_for_crossover(vdd / 2) / rscale

    # CALIBRATION, LOOP OPEN
    # The ring runs at exactly N·f_ref here, so every sample must see the same error.
    cycles = CALIBRATION_CYCLES
    wave = simulate(corner, folder, "calibration", osdi, reference(vdd, FIRST_EDGE, cycles), gm, False,
                    FIRST_EDGE + (cycles - 0.5) * T_REF)
    samples, errors = sampling(wave, vdd)
    if samples.size != cycles or np.ptp(errors) > 0.05e-12:
        raise RuntimeError(f"open loop: {samples.size} samples for {cycles} edges, errors spread {np.ptp(errors):.3e} s")
    aperture = float(np.mean(samples - (FIRST_EDGE + T_REF * np.arange(cycles))))
    offset = (INITIAL_ERROR * t_vco - errors.mean()) % t_vco
    first_edge = FIRST_EDGE + offset

    # LOCK, THEN THE PHASE STEP
    cycles = LOCK_CYCLES + RESPONSE_CYCLES
    stop = first_edge + (cycles - 0.5) * T_REF
    wave = simulate(corner, folder, "loop", osdi, reference(vdd, first_edge, cycles, LOCK_CYCLES, PHASE_STEP), gm,
                    True, stop)
    samples, errors = sampling(wave, vdd)
    if samples.size != cycles:
        raise RuntimeError(f"{samples.size} samples for {cycles} reference edges")
    initial = errors[0] / t_vco
    if not 0.2 <= abs(initial) <= 0.25:
        raise RuntimeError(f"the first sample lies {initial:.3f} of a VCO period from the lock point")

    lock = measure.settled(errors[:LOCK_CYCLES], LOCK_WINDOW, SETTLE_TOLERANCE)
    settle = settle_time(samples[:LOCK_CYCLES], errors[:LOCK_CYCLES], lock.static_error, SETTLE_TOLERANCE)

    # The slow tail of the lock is still decaying when the step comes (0.05 ps at ss_hot), so its fitted
    # exponential is taken off every later error before the step response is read.
    elapsed = samples - samples[0]
    tail_start = 8 / (2 * math.pi * CROSSOVER)
    tail_time, tail_amplitude, _ = tail(elapsed[:LOCK_CYCLES], errors[:LOCK_CYCLES], tail_start)
    residue = np.where(elapsed >= tail_start, tail_amplitude * np.exp(-(elapsed - tail_start) / tail_time), 0.0)
    step = step_response(errors - residue, LOCK_CYCLES, PHASE_STEP, T_REF)

    # loop parts as simulated
    window = (samples > samples[LOCK_CYCLES - LOCK_WINDOW]) & (samples < samples[LOCK_CYCLES - 1])
    locked_samples = samples[window]
    crossings = locked_samples - errors[:LOCK_CYCLES][window[:LOCK_CYCLES]]
    slope = float(np.mean(slope_at_crossings(wave["t"], wave["ph1"], crossings)))
    kpd = slope / (2 * math.pi * f_vco)
    duty, delay = gate_timing(wave["t"], wave["gate"], samples, vdd)
    built = loopeq.from_parts(kpd, gm * duty, 2 * math.pi * KV_HZ, r, c1, c2, delay)
    design = loopeq.from_parts(vdd / 2, gm / 2, 2 * math.pi * KV_HZ, r, c1, c2, 1e-9)
    gap = np.max(np.abs(step.response - equation_step(built, step.response.size, T_REF)))
    gap_half = np.max(np.abs(step.response - equation_step(built, step.response.size, T_REF, T_REF / 2)))
    gain_ratio, fit_delay = fit_loop(step.response, T_REF, built, T_REF / 2)
    at_samples = np.interp(samples, wave["t"], wave["vtune"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime - start.ru_utime - start.ru_stime

    np.savez(folder / "loop.npz", samples=samples, errors=errors, response=step.response, vtune=at_samples)
    # the waveform runs to hundreds of megabytes, and the samples above hold what the figures need
    (folder / "wave.dat").unlink()
    figures = {
        "locked": int(lock.locked),
        "static_error_ps": abs(lock.static_error) * 1e12,
        "settle_ns": settle * 1e9,
        "initial_error_ps": errors[0] * 1e12,
        "initial_error_periods": initial,
        "bandwidth_mhz": step.bandwidth / 1e6,
        "peaking_db": step.peaking,
        "bandwidth_eq_mhz": loopeq.bandwidth(built) / 1e6,
        "peaking_eq_db": loopeq.peaking(built),
        "crossover_eq_mhz": loopeq.crossover(built) / 1e6,
        "phase_margin_eq_deg": loopeq.phase_margin(built),
        "bandwidth_design_mhz": loopeq.bandwidth(design) / 1e6,
        "peaking_design_db": loopeq.peaking(design),
        "step_gap_eq_pct": gap * 100,
        "step_gap_eq_half_pct": gap_half * 100,
        "tail_ns": tail_time * 1e9,
        "tail_eq_ns": slowest_pole(built) * 1e9,
        "tail_residue_ps": abs(residue[LOCK_CYCLES]) * 1e12,
        "undershoot_ps": undershoot(errors[:LOCK_CYCLES], lock.static_error) * 1e12,
        "vtune_excursion_mv": np.max(np.abs(at_samples[:LOCK_CYCLES] - vdd / 2)) * 1e3,
        "fit_gain_ratio": gain_ratio,
        "fit_delay_ns": fit_delay * 1e9,
        "gm_us": gm * 1e6,
        "kpd_v_per_rad": kpd,
        "gate_duty": duty,
        "charge_delay_ns": delay * 1e9,
        "aperture_ps": aperture * 1e12,
        "cpu_s": cpu_s,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


if __name__ == "__main__":
    main()
