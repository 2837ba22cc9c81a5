"""Loop gain in situ: the whole transistor deck at a loop point's lock state, vtune forced through 10 ohm, with
reference edges placed about the lock point. Gives Kpd·Kcp from the charge per window into vtune, the sampler's
phase loss and kick gain on the ring with the transconductor off, and the local Kv."""

import argparse
import dataclasses
import json
import math
import re
import sys
import functools
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import corners, loop_bench, measure, netlist, spice, split
from .loop_bench import C1_NODE, SAMPLED, SAMPLER, T_REF, VR, VS, VTUNE

RING_READ = "xtop.ph2"  # the divider's input, which the sampler does not load
FORCE_CURRENT = "i(vforce)"
# Sampling phase about the lock point, one a reference cycle in turn. Each kept sample has a different pair of
# its own phase and the phase of the sample before it, so that what a sample carries over from the last one can be
# told from what it takes from its own phase.
PLACEMENTS = (-3e-12, -3e-12, 3e-12, 3e-12)
CONDITIONING = 1  # first samples left out
KV_STEP = 5e-3
KV_STOP = 3.5e-9
KV_FROM = 1.5e-9  # the ring is read from here on, past the start from its operating point
HELD_AFTER = 20e-12  # held value read after the pulse edge, before the window opens
SPAN = 1.6e-9  # ring crossings fitted on either side of a sample
GUARD_BEFORE = 0.2e-9  # the pulse opens about 0.1 ns ahead of its falling edge
GUARD_AFTER = 0.3e-9
WINDOW_AFTER = 0.2e-9  # past the reference falling edge, where the window closes
BASELINE_GUARD = 0.1e-9


# MEASUREMENTS

def _times(name, values, minimum=1):
    values = measure._array(name, values, minimum)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return values


def _windows(t, current, edges, width, guard):
    """(charge from each edge over width, mean current of the low phase before that edge)."""
    t, current = measure._wave(t, current)
    edges = _times("edges", edges)
    width, guard = measure._finite("width", width), measure._finite("guard", guard)
    baseline_span = T_REF - width - 2 * guard
    if width <= 0 or baseline_span <= 0:
        raise ValueError(f"a window of {width:.3g} s leaves no baseline in a reference cycle")
    if np.any(np.diff(edges) < T_REF * 0.99):
        raise ValueError("the reference edges are closer than a reference period")
    if edges[0] - T_REF + width + guard < t[0] or edges[-1] + width > t[-1]:
        raise ValueError("the waveform does not cover every window and the baseline before it")
    cumulative = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(t) / 2)])

    def integral(a, b):
        return np.interp(b, t, cumulative) - np.interp(a, t, cumulative)

    low_from, low_to = edges - T_REF + width + guard, edges - guard
    return integral(edges, edges + width), integral(low_from, low_to) / (low_to - low_from)


def charge_per_window(t, current, edges, width=T_REF / 2 + WINDOW_AFTER, guard=BASELINE_GUARD):
    """Charge (C) that current delivers from each reference edge over width, less the mean current of the low phase
    before that edge times width, so that leakage and the ring's ripple on the forced node cancel."""
    charges, baseline = _windows(t, current, edges, width, guard)
    return charges - baseline * measure._finite("width", width)


def low_phase_current(t, current, edges, width=T_REF / 2 + WINDOW_AFTER, guard=BASELINE_GUARD):
    """Mean current (A) of the low phase before each reference edge, with the window closed: the leakage that the
    window's charge must balance over a whole reference cycle in lock."""
    return _windows(t, current, edges, width, guard)[1]


def phase_shifts(crossings, samples, span=SPAN, before=GUARD_BEFORE, after=GUARD_AFTER):
    """Shift (s) of the ring's rising crossings at each sample: the straight line through the crossings over span
    after the sample, less that through the crossings over span before it, both taken at the sample. Positive when
    the ring comes later, so it lost phase. Two lines of equal span cancel a steady drift of the ring's frequency,
    which a line extrapolated from one side would read as a shift."""
    crossings = _times("crossings", crossings, 8)
    samples = _times("samples", samples)
    span, before, after = (measure._finite(name, value) for name, value in
                           (("span", span), ("before", before), ("after", after)))
    if span <= 0 or before < 0 or after < 0:
        raise ValueError("span must be positive and the guards not negative")
    if np.any(np.diff(samples) < span + before + after):
        raise ValueError("the samples are closer than the spans around them")
    period = float(np.median(np.diff(crossings)))
    shifts = []
    for sample in samples:
        lines = []
        for low, high in ((sample - before - span, sample - before), (sample + after, sample + after + span)):
            inside = (crossings >= low) & (crossings <= high)
            if inside.sum() < 4:
                raise ValueError(f"{inside.sum()} ring crossings from {low:.4g} to {high:.4g} s; 4 are needed")
            # whole periods from the first crossing, so a crossing left out between the spans cannot slip a count
            index = np.round((crossings[inside] - crossings[0]) / period)
            if np.any(np.diff(index) != 1):
                raise ValueError(f"the ring crossings from {low:.4g} to {high:.4g} s are not one a period")
            lines.append(np.polyfit(index, crossings[inside], 1))
        (slope_before, first_before), (slope_after, first_after) = lines
        at = (sample - first_before) / slope_before
        shifts.append(first_after + slope_after * at - (first_before + slope_before * at))
    return np.array(shifts)


@dataclasses.dataclass(frozen=True)
class Line:
    slope: float
    value: float  # at the reference abscissa
    residual: float  # rms about the line


def line_at(x, y, at, name):
    """Straight line through (x, y), given at x = at, from points that spread in x."""
    x, y = measure._array(f"{name} abscissa", x, 2), measure._array(name, y, 2)
    if x.size != y.size:
        raise ValueError(f"{name}: {x.size} abscissae and {y.size} values")
    if np.ptp(x) <= 0:
        raise ValueError(f"{name}: the points do not spread")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return Line(float(slope), float(slope * measure._finite("at", at) + intercept), float(np.sqrt(np.mean(residual**2))))


@dataclasses.dataclass(frozen=True)
class Plane:
    value: float  # with this and the last sample at the lock point
    own: float  # per unit of the sample's own phase
    last: float  # per unit of the last sample's phase

    @property
    def steady(self):
        """Gain for a phase that holds from one sample to the next."""
        return self.own + self.last


def plane_at(own, last, values, at, name):
    """values = value + own·(x - at) + last·(y - at) through three or more samples at phases x after phases y."""
    own, last = measure._array(f"{name} phases", own, 3), measure._array(f"{name} last phases", last, 3)
    values = measure._array(name, values, 3)
    if not own.size == last.size == values.size:
        raise ValueError(f"{name}: {own.size} phases, {last.size} last phases and {values.size} values")
    matrix = np.column_stack([np.ones(own.size), own - at, last - at])
    scale = np.array([1.0, max(float(np.ptp(own)), 1e-300), max(float(np.ptp(last)), 1e-300)])
    if np.linalg.svd(matrix / scale, compute_uv=False).min() < 0.02:
        raise ValueError(f"{name}: the samples do not separate their own phase from the last one's")
    value, gain_own, gain_last = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return Plane(float(value), float(gain_own), float(gain_last))


def local_gain(volts, freqs):
    """Kv (Hz/V) and the frequency at the middle from two or more runs at different vtune."""
    volts, freqs = measure._array("volts", volts, 2), measure._array("freqs", freqs, 2)
    if volts.size != freqs.size or np.ptp(volts) <= 0:
        raise ValueError("need as many frequencies as distinct vtune values")
    if np.any(freqs <= 0):
        raise ValueError("the frequencies must be positive")
    line = line_at(volts, freqs, float(np.mean(volts)), "frequency")
    if line.slope <= 0:
        raise ValueError(f"the frequency falls as vtune rises ({line.slope:.4g} Hz/V)")
    return line.slope, line.value


def ring_frequency(crossings, start, stop):
    """Mean frequency over the rising crossings between start and stop, from their straight line."""
    crossings = _times("crossings", crossings, 2)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} ring crossings from {start:.4g} to {stop:.4g} s; 4 are needed")
    return 1 / float(np.polyfit(np.arange(inside.size), inside, 1)[0])


# RUNS ON THE WHOLE DECK

@dataclasses.dataclass(frozen=True)
class Point:
    setup: object  # loop_bench.Setup of the loop point
    levels: dict  # control levels of lock, from loop_bench.controls
    vtune: float  # lock vtune
    start: object  # loop_bench.Start of the preset run
    crossings: object  # free-running rising crossings of ph1 (loop_bench.free_crossings)
    sampler_delay: float  # reference edge to sampling instant
    period: float  # of the channel
    lock_error: float  # sampling error that the settling run settled to
    level: float  # mean of ph1
    drift: float = 0.0  # sampling error gained per reference cycle with vtune forced, s
    divided: float = None  # first rising edge of div, which the first reference edge meets


@dataclasses.dataclass
class Samples:
    errors: list  # sampling error of each sample, s
    previous: list  # sampling error of the sample before it, s
    held: list  # held value, V
    at_sample: list  # ph1 at the sampling instant, V
    shifts: list  # shift of ph2's crossings at each sample, s
    charges: list  # charge per window into vtune, C (transconductor on only)
    leakage: list  # low-phase current ahead of each window, A (transconductor on only)
    cpu_s: float


@dataclasses.dataclass
class Ring:
    vtune: float
    frequency: float
    cpu_s: float


def run_cpu(folder, name):
    """ngspice CPU of every try of a run, from the cpu.txt that crobit.spice writes."""
    path = Path(folder) / "cpu.txt"
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    return sum(float(seconds) for label, seconds in (line.split() for line in path.read_text().split("\n") if line)
               if label == name)


def _initial(point, vtune):
    return {VTUNE: vtune, C1_NODE: vtune, VR: point.level, VS: point.level}


def reference_edges(point, placements=PLACEMENTS):
    """Reference edges, one a cycle, whose samples land at each placement from the lock point on the free-running
    ring, each cycle shortened by the drift so that the ring's own frequency offset does not add up."""
    first = loop_bench.first_edge(np.asarray(point.crossings), point.lock_error + placements[0], point.sampler_delay,
                                  point.period, point.divided)
    return np.array([first + k * (T_REF - point.drift) + placement - placements[0]
                     for k, placement in enumerate(placements)])


def window_run(point, name, gm_on, placements=PLACEMENTS):
    """The whole deck with vtune forced at lock and the reference placed about the lock point. The transconductor's
    window charge is read only with gm_on."""
    setup, vdd = point.setup, point.setup.corner.vdd
    edges = reference_edges(point, placements)
    stop = edges[-1] + T_REF / 2 + WINDOW_AFTER + 0.05e-9
    levels = dict(point.levels, gmen=int(gm_on))
    vectors = [f"v({SAMPLED})", f"v({SAMPLER})", f"v({VS})", f"v({RING_READ})", FORCE_CURRENT]
    reference = "vref ref_source 0 " + loop_bench.reference_pwl(vdd, edges)
    data, _ = loop_bench.run_started(setup, name, stop, vectors, lambda shunt, kick: loop_bench.body(
        levels, 1.0, vtune_force=point.vtune, initial=_initial(point, point.vtune), shunt=shunt, kick=kick,
        reference=reference, clear_until=edges[0] + T_REF / 2), start=point.start)
    t, ph1, pulse, vs, ph2, current = data.T
    samples, errors = loop_bench.errors_of(t, ph1, pulse, point.level, vdd, after=edges[0])
    if samples.size != edges.size:
        raise spice.SimulationError(f"{name}: {samples.size} samples after {edges.size} reference edges")
    if np.any(np.abs(samples - edges - point.sampler_delay) > 0.1 * T_REF):
        raise spice.SimulationError(f"{name}: a sample lies far from its reference edge plus the sampler delay")
    held = np.interp(samples + HELD_AFTER, t, vs)
    at_sample = np.interp(samples, t, ph1)
    ring = measure.crossings(t, ph2, float(np.mean(ph2[t > loop_bench.LEAD_IN / 2])), 1)
    shifts = phase_shifts(ring, samples[CONDITIONING:], span=min(SPAN, t[-1] - samples[-1] - GUARD_AFTER))
    shifts = np.concatenate([np.full(CONDITIONING, math.nan), shifts])
    charges = charge_per_window(t, current, edges) if gm_on else np.full(edges.size, math.nan)
    leakage = low_phase_current(t, current, edges) if gm_on else np.full(edges.size, math.nan)
    # The first sample meets a hold capacitor and a transconductor started from the operating point, and its
    # charge and kick differ from those of the next sample at the same phase, so it is left out.
    kept = slice(CONDITIONING, None)
    return Samples(errors[kept].tolist(), errors[CONDITIONING - 1:-1].tolist(), held[kept].tolist(), at_sample[kept].tolist(), shifts[kept].tolist(),
                   charges[kept].tolist(), leakage[kept].tolist(), run_cpu(setup.folder / name, name))


def ring_run(point, name, offset):
    """The whole deck with the reference held low and vtune forced offset from lock: the ring's frequency on ph2."""
    setup = point.setup
    vtune = point.vtune + offset
    data, _ = loop_bench.run_started(setup, name, KV_STOP, [f"v({RING_READ})"], lambda shunt, kick: loop_bench.body(
        point.levels, 1.0, vtune_force=vtune, initial=_initial(point, vtune), shunt=shunt, kick=kick), start=point.start)
    t, ph2 = data[:, 0], data[:, 1]
    level = float(np.mean(ph2[t > KV_FROM]))
    frequency = ring_frequency(measure.crossings(t, ph2, level, 1), KV_FROM, KV_STOP)
    return Ring(vtune, frequency, run_cpu(setup.folder / name, name))


GAIN_RUN = "insitu_gain"


def jobs(point):
    """(name, callable) of each run, independent of the others, so that a bench can run them side by side."""
    return [("insitu_gain", functools.partial(window_run, point, "insitu_gain", True)),
            ("insitu_kick", functools.partial(window_run, point, "insitu_kick", False)),
            ("insitu_kv_low", functools.partial(ring_run, point, "insitu_kv_low", -KV_STEP)),
            ("insitu_kv_high", functools.partial(ring_run, point, "insitu_kv_high", KV_STEP))]


# FIGURES

@dataclasses.dataclass
class Figures:
    kpd_kcp: float  # A/rad of VCO phase, for a phase that holds from sample to sample
    kpd: float  # V/rad, from the held values
    kcp: float  # A/V, average over the reference cycle, per held volt
    held_memory: float  # share of the held value's phase gain that comes from the last sample
    charge_memory: float  # the same for the window charge
    charge_zero: float  # sampling error (s) at which the charge over a cycle, leakage included, crosses zero
    loss: float  # ring phase lost per sample at the lock point, s, transconductor off
    kick_gain: float  # ring phase per sampling phase, per sample, transconductor off, phase held
    kick_own: float  # the part from the sample's own phase, which a step meets first
    kick_last: float  # the part from the last sample's phase
    loss_gm_on: float  # loss and kick gain with the transconductor on
    kick_gain_gm_on: float
    kv: float  # Hz/V
    frequency: float  # ring at lock vtune, no reference, Hz
    correction: float  # Kpd·Kcp·R·Kv·Tref, share of the sampling phase the loop removes a cycle
    pull_share: float  # kick gain over that correction
    ratios: dict
    errors_ps: dict
    cpu_s: dict


def charge_zero(point, gain):
    """Sampling error (s) at which the charge into vtune over a whole reference cycle is zero: the window's charge
    against the sample's own and the last sample's phase, plus the low-phase leakage over the cycle. This is where
    the transistor loop holds its phase with vtune at the forced value."""
    radians = 2 * math.pi / point.period
    own = np.asarray(gain.errors, dtype=float) * radians
    last = np.asarray(gain.previous, dtype=float) * radians
    cycle = np.asarray(gain.charges, dtype=float) + np.asarray(gain.leakage, dtype=float) * T_REF
    plane = plane_at(own, last, cycle, point.lock_error * radians, "charge over a cycle")
    if plane.steady >= 0:
        raise spice.SimulationError(f"the charge over a cycle ({plane.steady:.3g} C/rad) rises with a later sample")
    return point.lock_error - plane.value / (plane.steady * radians)


def window_planes(point, gain):
    """Planes of the window charge (C) and the held value (V) against the sample's own and the last sample's phase
    (rad of VCO phase) about the lock point, from a window run with the transconductor on."""
    radians = 2 * math.pi / point.period
    own = np.asarray(gain.errors, dtype=float) * radians
    last = np.asarray(gain.previous, dtype=float) * radians
    lock = point.lock_error * radians
    charge = plane_at(own, last, gain.charges, lock, "charge")
    held = plane_at(own, last, gain.held, lock, "held value")
    if charge.steady >= 0 or held.steady <= 0:
        raise spice.SimulationError(f"the window charge ({charge.steady:.3g} C/rad) or the held value "
                                    f"({held.steady:.3g} V/rad) moves the wrong way with a later sample")
    return charge, held


def loop_gain(point, gain, low, high):
    """(Kpd·Kcp in A/rad for a phase held from sample to sample, local Kv in Hz/V, ring frequency at lock vtune) of
    the gain run and the two ring runs either side of lock vtune."""
    charge, _ = window_planes(point, gain)
    kv, frequency = local_gain([low.vtune, high.vtune], [low.frequency, high.frequency])
    return -charge.steady / T_REF, kv, frequency


def combine(point, results, model_kpd_kcp, model_kv):
    """Figures from the results of jobs(point), keyed by name, against the model's Kpd·Kcp (A/rad, the end-to-end
    figure) and Kv (Hz/V, the fitted ring's gain at lock)."""
    names = [name for name, _ in jobs(point)]
    missing = [name for name in names if name not in results]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    gain, kick, low, high = (results[name] for name in names)
    radians = 2 * math.pi / point.period  # rad of VCO phase per second of sampling error

    # charge and held value against sampling phase
    def phases(samples):
        return np.asarray(samples.errors, dtype=float) * radians, np.asarray(samples.previous, dtype=float) * radians

    charge, held = window_planes(point, gain)
    kpd_kcp = -charge.steady / T_REF
    zero = charge_zero(point, gain)

    # ring phase against sampling phase
    def shifts_of(samples):
        own_s, last_s = phases(samples)
        return plane_at(own_s / radians, last_s / radians, samples.shifts, point.lock_error, "ring shift")

    off, on = shifts_of(kick), shifts_of(gain)

    kv, f_lock = local_gain([low.vtune, high.vtune], [low.frequency, high.frequency])
    rscale = float(point.setup.corner.params["rscale"])
    correction = kpd_kcp * loop_bench.R_FILTER * rscale * 2 * math.pi * kv * T_REF
    model_correction = model_kpd_kcp * loop_bench.R_FILTER * rscale * 2 * math.pi * model_kv * T_REF
    ratios = {"kpd_kcp": kpd_kcp / model_kpd_kcp, "kv": kv / model_kv, "correction": correction / model_correction}
    return Figures(kpd_kcp, held.steady, -charge.steady / held.steady / T_REF, held.last / held.steady,
                   charge.last / charge.steady, zero, off.value, off.steady, off.own, off.last, on.value,
                   on.steady, kv, f_lock, correction, off.steady / correction, ratios,
                   {"gain": [e * 1e12 for e in gain.errors], "kick": [e * 1e12 for e in kick.errors]},
                   {name: results[name].cpu_s for name in names})


def measure_point(point, model_kpd_kcp, model_kv, workers=2):
    # One process a run, because crobit.spice reads each run's CPU from the children that ended in its process,
    # which in threads would charge a run with the CPU of the other runs that ended meanwhile.
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {name: pool.submit(job) for name, job in jobs(point)}
        results = {name: future.result() for name, future in futures.items()}
    return combine(point, results, model_kpd_kcp, model_kv), results


# POINT FROM A LOOP BENCH FOLDER

def _last_preset(folder):
    runs = sorted((path for path in Path(folder).glob("preset*") if (path / "wave.dat").exists()),
                  key=lambda path: int(re.sub(r"\D", "", path.name) or -1))
    if not runs:
        raise spice.SimulationError(f"{folder} holds no preset run")
    return runs[-1]


def point_of(folder, out, drift=None, shift=0.0):
    """The Point of a finished split run of benches.loop in folder, with its runs going to out. drift replaces the
    preset's drift (s a cycle), and shift moves the preset's crossings (s), for a deck whose ring runs otherwise
    than in the preset."""
    folder, out = Path(folder), Path(out)
    record = json.loads((folder / "loop.json").read_text())
    corner = corners.corner(record["corner"])
    out.mkdir(parents=True, exist_ok=True)
    setup = loop_bench.Setup(corner, out, corners.header_path(corner, out), netlist.netlist_path(out),
                             lumped_bias=True)
    levels = loop_bench.controls(record["band"], record["gm_code"], loop_bench.PUMP_CODE, record["ndiv"], gm_on=True,
                                 pump_on=False)
    vdd, period = corner.vdd, 1 / (record["ndiv"] * loop_bench.F_REF)
    fit = split.RingFit(**record["fit"])
    level = record["sampled_level_v"]

    preset = _last_preset(folder)
    deck = (preset / f"{preset.name}.sp").read_text()
    kick = float(re.search(rf"v\({loop_bench.RING_KICK}\)=([-+.\deE]+)", deck, re.I).group(1))
    step = float(re.search(r"(?m)^tran\s+(\S+)", deck).group(1))
    start = loop_bench.Start(record["start_shunt_ohm"], kick,
                             spice.operating_point((preset / f"{preset.name}.log").read_text()), step)
    data = np.loadtxt(preset / "wave.dat", ndmin=2)
    t, ph1, pulse = data[:, 0], data[:, 1], data[:, 2]
    crossings = measure.crossings(t[t > 1.5e-9], ph1[t > 1.5e-9], level, 1)
    sample = loop_bench.sampling_instants(t, pulse, vdd)[0]
    free = loop_bench.free_crossings(crossings, sample, loop_bench.LEAD_IN + loop_bench.T_REF)
    point = Point(setup, levels, record["vtune_channel_v"], start, (free + shift).tolist(), record["sampler_delay_s"],
                  period, record["settling_static_ps"] * 1e-12, level, 0.0 if drift is None else drift,
                  record["divided_s"] + shift)
    return point, record, fit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a finished split run of benches.loop")
    parser.add_argument("out", help="run folder of the in-situ runs")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--drift-ps", type=float, help="sampling error gained a cycle, in place of the preset's")
    parser.add_argument("--shift-ps", type=float, default=0.0, help="shift of the preset's crossings")
    args = parser.parse_args()
    drift = None if args.drift_ps is None else args.drift_ps * 1e-12
    point, record, fit = point_of(args.folder, args.out, drift, args.shift_ps * 1e-12)
    figures, results = measure_point(point, record["end_to_end"]["kpd_kcp"], float(fit.gain(point.vtune)),
                                     args.workers)
    report = {"figures": dataclasses.asdict(figures), "runs": {name: dataclasses.asdict(value)
                                                                for name, value in results.items()}}
    (Path(args.out) / "insitu.json").write_text(json.dumps(report, indent=1, default=float))
    print(f"kpd_kcp_insitu_ua_per_rad = {figures.kpd_kcp * 1e6:.4f}")
    print(f"kpd_insitu_v_per_rad = {figures.kpd:.4f}")
    print(f"kcp_insitu_ua_per_v = {figures.kcp * 1e6:.4f}")
    print(f"sampler_loss_ps = {figures.loss * 1e12:.4f}")
    print(f"sampler_kick_gain = {figures.kick_gain:.5f}")
    print(f"sampler_kick_own = {figures.kick_own:.5f}")
    print(f"held_memory = {figures.held_memory:.4f}")
    print(f"charge_memory = {figures.charge_memory:.4f}")
    print(f"kv_local_ghz_per_v = {figures.kv / 1e9:.4f}")
    print(f"loop_correction = {figures.correction:.5f}")
    print(f"sampler_pull_share = {figures.pull_share:.4f}")
    for name, value in figures.ratios.items():
        print(f"ratio_{name} = {value:.4f}")
    for name, seconds in figures.cpu_s.items():
        print(f"ngspice_cpu_{name}_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
