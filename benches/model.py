"""The model at one corner: block runs on the transistor schematic, the fits, the phase step on the band of every
channel, lock from reset on every channel with the shipped controller, and the jitter estimate at 6.0 GHz, each
part in worker processes of its own."""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

# One BLAS thread a process, set before numpy loads it: every worker's CPU is counted, and idle BLAS threads spin.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from benches import logic, model_loop
from crobit import ROOT, behavioural, bias_bench, corners, gm_bench, measure, model_fit, netlist, pump_bench, ring_bench, spice
from crobit.logic_sim import Cycles, TraceError, read_vcd

FIT_BLOCKS = ROOT / "model" / "crobit_model_fit.sp"
F_REF, T_REF = model_fit.F_REF, model_fit.T_REF
R_FILTER, C1, C2 = 2.5e3, 80e-12, 2e-12

# PHASE STEP
PHASE_STEP = 2e-12  # reference delay, well inside the transconductor's linear range on every band
STEP_LEAD = 24  # reference cycles in lock before the step
STEP_CYCLES = 250  # after it, enough to pass the settling check of step_response
STEP_MAX = 2e-12  # 0.2 to 0.6% on the first samples against 0.1 ps, far under the rows' margins
STEP_BETWEEN = 10e-12  # transient limit away from the reference edges and track windows
FINE_BEFORE = 30e-12  # the ring holds STEP_MAX from this far ahead of each reference edge
FINE_AFTER = 100e-12  # to at least this far behind it, past the track window and the gate's edge
FIRST_EDGE = 2e-9

# LOCK FROM RESET
ACT_NARROW, ACT_WIDE = 80e-12, 350e-12  # design values of crobit_pump_beh, not measured here
LOCK_CYCLES = 1500  # 6 us, so a lock well past the 3 us row is still timed; each run stops soon after its lock
LOCK_TAIL = 2  # cycles run on after STATUS first reads locked

# WORKERS
WORKERS = 4  # ngspice processes of one bench at once, so three corners and the loop bench fit 8 cores
INPUT, RESULT, LOG = "input.json", "result.json", "worker.log"
PARTS = ("bias", "compliance", "ring", "transconductor", "pump", "leakage", "ring_gain", "step", "lock", "jitter")
STEP_PART = ("bias", "compliance", "ring", "transconductor", "step")  # the step runs and every block run they need
LOCK_PART = ("pump", "leakage", "lock")


@dataclasses.dataclass
class Fits:
    limits: tuple
    form: model_fit.RingForm
    form_residual: float
    shapes: list  # (frequency, Shape) of the measured points at mid vtune
    kcp: dict
    gm_table: dict
    vlin: float  # None until the transfer has run
    transfer_code: int
    pump: model_fit.PumpFit = None  # the lock runs alone need the pump and the leakage
    leakage: float = None
    leakage_parts: dict = None

    def shape(self, frequency):
        return min(self.shapes, key=lambda item: abs(item[0] - frequency))[1]

    def band_fit(self, band, vtune):
        return self.form.band_fit(band, self.shape(self.form.band_frequency(band)), vtune)


def fits_record(fits):
    """Fits as JSON for a worker, keys as strings."""
    return {"limits": list(fits.limits), "form": dataclasses.asdict(fits.form), "residual": fits.form_residual,
            "shapes": [[frequency, dataclasses.asdict(shape)] for frequency, shape in fits.shapes],
            "kcp": {str(code): value for code, value in fits.kcp.items()},
            "gm_table": {str(band): code for band, code in fits.gm_table.items()}, "vlin": fits.vlin,
            "transfer_code": fits.transfer_code, "pump": dataclasses.asdict(fits.pump) if fits.pump else None,
            "leakage": fits.leakage, "leakage_parts": fits.leakage_parts}


def fits_from(record):
    form = dict(record["form"], periods=tuple(record["form"]["periods"]))
    return Fits(tuple(record["limits"]), model_fit.RingForm(**form), float(record["residual"]),
                [(float(frequency), model_fit.Shape(**shape)) for frequency, shape in record["shapes"]],
                {int(code): float(value) for code, value in record["kcp"].items()},
                {int(band): int(code) for band, code in record["gm_table"].items()},
                None if record["vlin"] is None else float(record["vlin"]),
                int(record["transfer_code"]), model_fit.PumpFit(**record["pump"]) if record["pump"] else None,
                record["leakage"], record["leakage_parts"])


# BLOCK RUNS AND FITS

# The Kcp run steps at most 6 ps, against 3 ps in crobit.gm_bench: the window and pulse edges are placed by the
# truncation error, and between them the 250 MHz reference sets the pace. It about halves the run's CPU and moved Kcp by
# 0.9% at most (tt, code 3). The transfer keeps 3 ps, because at 6 ps it lost the time step at ff_cold.
WINDOW_STEP = "6p"

RING_OFFSETS = (-0.1, -0.05, 0.0, 0.05, 0.1)  # V about vdd/2, where the channels lock
TUNED_BANDS = (8, 28)
BIT_BANDS = (0, 1, 2, 4, 16)
GAIN_CHANNELS = (12, 18, 24)  # 3.0, 4.5 and 6.0 GHz
GAIN_STEP = 5e-3  # V each side of the lock point


def ring_points(limits, vdd):
    """Bands 8 and 28, near both ends of the channels, at both limits and at vdd/2 and four levels about it, and
    band 0 and the other band bits alone at vdd/2."""
    low, high = limits
    middle = vdd / 2
    levels = [low] + [middle + offset for offset in RING_OFFSETS if low < middle + offset < high] + [high]
    points = [(band, v) for band in TUNED_BANDS for v in levels]
    return points + [(band, middle) for band in BIT_BANDS]


def vtune_limits(gm_limits, pump_limits, vdd):
    limits = (max(gm_limits[0], pump_limits[0]), min(gm_limits[1], pump_limits[1]))
    if not limits[0] < vdd / 2 < limits[1]:
        raise spice.SimulationError(f"the vtune limits {limits} do not hold vdd/2")
    return limits


def ring_sweep(corner, folder, header, cells, grid, bias_levels):
    """(band, vtune, frequency) of every point of grid on the transistor ring, and the Shape of each point at
    vdd/2 with its frequency."""
    # ph0 is held high for the operating point, because from the low side the bias filter is still settling when
    # the count ends and every point reads about 0.5% fast.
    points = ring_bench.sweep(corner, folder, header, cells, grid, start=ring_bench.HIGH_START, bias_hint=True,
                              bias_levels=bias_levels)
    shapes = []
    for index, (band, v) in enumerate(grid):
        if abs(v - corner.vdd / 2) < 1e-9:
            data = np.loadtxt(Path(folder) / f"{ring_bench.run_name(index)}.dat", ndmin=2)
            keep = data[:, 0] >= ring_bench.SETTLE
            shape, frequency = model_fit.waveform(data[keep, 0], data[keep, 1], corner.vdd)
            shapes.append([frequency, dataclasses.asdict(shape)])
    return {"points": [[p.code, p.vtune, p.frequency] for p in points], "shapes": shapes}


def fit_ring(sweeps, vdd):
    """(RingForm, largest residual, shapes) from the results of every ring sweep."""
    points = [tuple(point) for sweep in sweeps for point in sweep["points"]]
    form, residual = model_fit.fit_ring_form(points, vdd / 2)
    shapes = [(float(frequency), model_fit.Shape(**shape)) for sweep in sweeps for frequency, shape in sweep["shapes"]]
    if not shapes:
        raise ValueError("no ring point at vdd/2 gave a waveform")
    return form, residual, shapes


def six_code(form, table):
    """Band that the search keeps for 6.0 GHz and its transconductor code."""
    six = model_fit.search_band(form.band_frequency, 24 * F_REF)
    return table[six]


def leakage_runs(corner, folder, header, cells):
    """Currents out of vtune at vdd/2, the middle of the range over which the channels lock."""
    vdd = corner.vdd
    folder = Path(folder)
    ring_leak = ring_bench.leakage(corner, folder / "ring", header, cells, vdd / 2)
    # The disabled transconductor is left out: its figure is not used, and at ff_cold its operating point failed
    # after a minute of CPU before the fallback options solved the deck.
    blocks = gm_bench.leakage(corner, folder / "gm", header, cells, [vdd / 2], disabled=False)
    pump_leak = pump_bench.leakage_off(corner, folder / "pump", header, cells)
    return {"ring": ring_leak, "gm_parked": blocks["gm_parked"][0], "filter": blocks["filter"][0], "pump_off": pump_leak}


def fit_pump(currents, charges):
    errors = model_fit.ZONE_ERRORS * model_fit.ZONE_PASSES
    zone = model_fit.settled_dead_zone(errors, charges)
    # The act thresholds keep the behavioural pump's design values, because the searches of crobit.pump_bench
    # take several CPU minutes each at every corner.
    return model_fit.fit_pump(currents, zone, {"up": ACT_NARROW, "dn": ACT_NARROW}, {"up": ACT_WIDE, "dn": ACT_WIDE})


# LEAN BLOCKS

LEAN = ("crobit_sspd_beh", "crobit_gm_fixed_beh", "crobit_gm_table_beh", "crobit_pump_beh", "crobit_filter_beh")
LEAN_SOURCES = (behavioural.BLOCKS, FIT_BLOCKS, logic.HELPER)


def lean_name(name):
    return f"{name}_lean"


def lean_blocks(text, names, supply):
    """Copies of the named subcircuits, each called NAME_lean, whose B sources read the supply as a parameter and
    every node against ground. Each V(a,b) of a B source is differentiated at every iteration, and these took
    about 40% of a step run's CPU. The copies hold only in decks whose vss is 0 V and whose vdd is constant."""
    found = {}
    for name in names:
        block = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not block:
            continue
        lines = block.group(0).split("\n")
        lines[0] = re.sub(rf"(?i)^\.subckt\s+{name}\b", f".subckt {lean_name(name)}", lines[0]) + f" supply={supply:g}"
        lines[-1] = f".ends {lean_name(name)}"
        body = "\n".join(lines)
        body = re.sub(r"(?i)\bV\(\s*vdd\s*,\s*vss\s*\)", "supply", body)
        body = re.sub(r"(?i)\bV\(\s*(\w+)\s*,\s*vss\s*\)", r"V(\1)", body)
        if re.search(r"(?i)\bvss\s*\)", body):
            raise ValueError(f"{name} reads vss in a way that its lean copy would not follow")
        found[name] = body
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no subcircuit {', '.join(missing)} to copy")
    return "\n\n".join(found[name] for name in names) + "\n"


def lean_deck_blocks(folder, supply, includes):
    """A blocks file that includes the model's own files and adds the lean copies."""
    text = "\n".join(Path(path).read_text() for path in LEAN_SOURCES)
    path = Path(folder) / "blocks.sp"
    lines = [f'.include "{include}"' for include in includes]
    path.write_text("\n".join(lines) + "\n" + lean_blocks(text, LEAN, supply))
    return path


def use_lean(text):
    return re.sub(rf"\b({'|'.join(LEAN)})\b", lambda found: lean_name(found.group(1)), text)


# PHASE STEP ON EACH CHANNEL'S BAND

def channel_loop(fits, ndiv, corner):
    """Band, vtune and the linearised one-band ring at N x 250 MHz, with the table's Kcp."""
    target = ndiv * F_REF
    band = model_fit.search_band(fits.form.band_frequency, target)
    # The search may keep a band that reaches the target only past a vtune limit. The loop then locks on the
    # neighbour that holds it, as the logic's retries would.
    for candidate in (band, band - 1, band + 1):
        try:
            vtune = model_fit.vtune_for(fits.form, candidate, target, fits.limits)
        except ValueError:
            continue
        band = candidate
        break
    else:
        raise ValueError(f"no band around {band} reaches {target / 1e9:.3f} GHz within the vtune limits")
    fit = fits.band_fit(band, vtune)
    gain = fit.kv
    locked = dataclasses.replace(fit, f0=target)
    code = fits.gm_table[band]
    # the rising slope at the crossing over 2πf
    kpd = fit.swing * corner.vdd * fit.sharp / math.tanh(fit.sharp)
    return {"ndiv": ndiv, "band": band, "vtune": vtune, "fit": locked, "gm_code": code, "kcp": fits.kcp[code],
            "kv_hz": gain, "kpd": kpd}


def ring_gain(corner, folder, header, cells, fits, bias_levels):
    """The ring's Kv at the lock point of each GAIN_CHANNELS channel, from a transistor pair GAIN_STEP either side,
    against the fitted form's. {N: (band, vtune, transistor Kv, model Kv, error)}"""
    loops = {ndiv: channel_loop(fits, ndiv, corner) for ndiv in GAIN_CHANNELS}
    grid = [(loop["band"], loop["vtune"] + side * GAIN_STEP) for loop in loops.values() for side in (-1, 1)]
    points = ring_bench.sweep(corner, folder, header, cells, grid, name="gain", start=ring_bench.HIGH_START,
                              bias_hint=True, bias_levels=bias_levels)
    # a point rerun from the other start (its operating point failed) has its partner rerun from that start too,
    # because the pair's difference is far smaller than the gap between two starts' short runs
    for index in range(len(grid)):
        partner = index ^ 1
        if Path(folder, f"gain_retry{index:03d}.log").exists() and not Path(folder, f"gain_retry{partner:03d}.log").exists():
            points[partner], = ring_bench.sweep(corner, Path(folder) / f"partner{partner:03d}", header, cells,
                                                [grid[partner]], name="gain", start="0.1", bias_hint=True,
                                                bias_levels=bias_levels)
    found = {}
    for k, (ndiv, loop) in enumerate(loops.items()):
        pair = [(p.code, p.vtune, p.frequency) for p in points[2 * k:2 * k + 2]]
        found[ndiv] = (loop["band"], loop["vtune"], *model_fit.gain_error(pair, fits.form))
    return found


LOOP_BLOCKS = ("xring", "xsspd", "xgm", "xfilter")
LOOP_NODES = ("ph0", "ph1", "ph2", "phx", "vs", "vr", "gate", "vtune")
BEHAVIOURAL_RING = re.compile(r"^xring (\S+ \S+ \S+) \S+ (\S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+) crobit_ring_beh (.*)$")


def fine_after(frequency, before=FINE_BEFORE, least=FINE_AFTER):
    """Time behind each reference edge to which the step stays fine, so that the fine span about the edge holds a
    whole number of ring periods and reaches at least least past the edge."""
    if not (math.isfinite(frequency) and frequency > 0 and before >= 0 and least > 0):
        raise ValueError(f"need a positive ring frequency and span, not {frequency!r}, {before!r} and {least!r}")
    periods = math.ceil((before + least) * frequency - 1e-9)
    return periods / frequency - before


def bounded_ring(line, fine_step, fine_edge, fine_every, fine_before, fine_after):
    """The ring line of behavioural.loop_body as crobit_ring_va itself, with the sampler's track pulse on its track
    input and its step bound set. Its pull terms stay at zero, so only the time points change."""
    found = BEHAVIOURAL_RING.match(line)
    if not found:
        raise RuntimeError(f"behavioural.loop_body places its ring in a way that the step bound does not follow: {line}")
    if not (fine_step > 0 and fine_every > 0 and fine_before >= 0 and fine_after > 0):
        raise ValueError(f"the fine step, span and edge spacing must be positive, not {fine_step!r}, {fine_before!r}, "
                         f"{fine_after!r} and {fine_every!r}")
    supplies, phases, model = found.groups()
    return (f"nring {supplies} {phases} xsspd.trk crobit_ring_va {model} fine_step={fine_step:.3e} "
            f"fine_edge={fine_edge:.6e} fine_every={fine_every:.6e} fine_before={fine_before:.6e} "
            f"fine_after={fine_after:.9e}")


def channel_lines(corner, channel, vlin, phase0, suffix, enabled=True, bound=None):
    """One channel's loop with a suffix on its blocks and nodes: those of behavioural.loop_body around the
    shared supplies and reference. bound, {fine_step, fine_edge, fine_every} of crobit_ring_va, places the ring
    with its step bound."""
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    text = behavioural.loop_body(channel["fit"], corner.vdd, "* reference", model_fit.model_gm(channel["kcp"]), vlin,
                                 R_FILTER * rscale, C1 * cscale, C2 * cscale, channel["vtune"], phase0=phase0,
                                 enabled=enabled)
    lines = [line for line in text.split("\n") if line.startswith(("x", ".ic"))]
    if [line.split()[0] for line in lines] != [*LOOP_BLOCKS, ".ic"]:
        raise RuntimeError("behavioural.loop_body no longer gives the ring, sampler, transconductor and filter")
    if bound is not None:
        lines[0] = bounded_ring(lines[0], **bound)
    blocks = re.compile(rf"\b({'|'.join(('nring', *LOOP_BLOCKS))})\b")
    nodes = re.compile(rf"(?<![\w.=])({'|'.join(LOOP_NODES)})(?![\w=])")
    return [use_lean(nodes.sub(rf"\1_{suffix}", blocks.sub(rf"\1_{suffix}", line))) for line in lines]


def loops_body(corner, reference, loops, vlin, phases, enabled, bound=None):
    lines = [f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", reference, "rref ref_source ref 100"]
    for ndiv, channel in loops.items():
        lines += channel_lines(corner, channel, vlin, phases.get(ndiv, 0.0), f"n{ndiv}", enabled, bound)
    return "\n".join(lines)


def aperture(sample, level, fit, vdd):
    """Time from the sampling instant to where the placed ring's ph1 passes the held level, from the ring's own
    waveform about its rising crossing at the sample."""
    times = sample + np.linspace(-0.1, 0.1, 2001) / fit.f0
    # the one-band ring at its lock point, with its rising crossing of the middle level at the sample
    angle = np.sin(2 * np.pi * fit.f0 * (times - sample))
    shape = np.tanh(fit.sharp * angle) / np.tanh(fit.sharp) if fit.sharp > 0 else angle
    wave = (fit.middle + fit.swing * shape) * vdd
    if not wave[0] < level < wave[-1]:
        raise spice.SimulationError(f"the held level {level:.4f} V lies off the ring's edge at the sample")
    return float(np.interp(level, wave, times) - sample)


def sampling_instants(t, trk):
    samples = measure.crossings(t, trk, 0.5, -1)
    return samples[samples > FIRST_EDGE - T_REF / 2]


def channel_step(loop, errors, cycles):
    """StepResponse of one channel from the sampling errors of its step run, which must hold one sample for each
    reference edge and stay near its lock point."""
    if errors.size != cycles:
        raise spice.SimulationError(f"{errors.size} samples for {cycles} reference edges")
    limit = 0.1 / loop["fit"].f0
    if np.max(np.abs(errors)) > limit:
        raise spice.SimulationError(f"the loop left its lock point by {np.max(np.abs(errors)) * 1e12:.1f} ps")
    return model_loop.step_response(errors, STEP_LEAD, PHASE_STEP, T_REF)


WAVE = "wave.raw"


def read_raw(path, names):
    """The named vectors of an ngspice binary raw file of real data, as columns after its scale. A file that
    is short, complex or lacks a name fails."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    header = data[:marker].decode(errors="replace") if marker >= 0 else ""
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not (count and points and re.search(r"(?m)^Flags:\s*real\s*$", header)):
        raise spice.SimulationError(f"{path} is not a binary raw file of real vectors")
    count, points = int(count.group(1)), int(points.group(1))
    listed = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1])
    if len(listed) != count or len(data) - marker - 8 < 8 * count * points:
        raise spice.SimulationError(f"{path} holds fewer values than its header lists")
    missing = [name for name in names if name.lower() not in [entry.lower() for entry in listed]]
    if missing:
        raise spice.SimulationError(f"{path} has no vector {missing[0]}")
    table = np.frombuffer(data, "<f8", count * points, marker + 8).reshape(points, count)
    columns = [0] + [[entry.lower() for entry in listed].index(name.lower()) for name in names]
    table = table[:, columns]
    # a step cut at a breakpoint can repeat a time, and the last row of one time is the converged one
    return table[np.concatenate([np.diff(table[:, 0]) > 0, [True]])]


def step_deck(corner, folder, name, header, osdi, channel, vlin, reference, stop, phase0, enabled, node):
    """One channel's loop on the reference: time, track pulse and one node of the loop."""
    folder = Path(folder)
    track, wave = f"v(xsspd_n{channel['ndiv']}.trk)", f"v({node}_n{channel['ndiv']})"
    # The ring holds the step at STEP_MAX through every track window and about both edges of the reference, where
    # the sampler and the transconductor's gate switch. Between them only the ring's phase and the filter move, but
    # the sampler's averaging of ph1 (vr) integrates the coarse steps' error on the ring's waveform, which recurs
    # every reference cycle. A fine span of whole ring periods about each edge leaves each coarse span starting and
    # ending at the same ring phase, where that error cancels. With 280 ps spans at N = 18 the samples moved by up
    # to 3.6 fs and peaking by 0.45%, against 0.4 fs and 0.08% at most on every channel at three corners with whole
    # periods.
    frequency = channel["fit"].f0
    bound = {"fine_step": STEP_MAX, "fine_edge": FIRST_EDGE, "fine_every": T_REF / 2, "fine_before": FINE_BEFORE,
             "fine_after": fine_after(frequency)}
    # binary, so the rows are neither printed nor parsed as text
    control = [*behavioural.load_lines(osdi), f"save {track} {wave}",
               f"tran {STEP_MAX:.3e} {stop:.6e} 0 {STEP_BETWEEN:.3e} uic", "set filetype=binary",
               f"write {WAVE} {track} {wave}"]
    body = loops_body(corner, reference, {channel["ndiv"]: channel}, vlin, {channel["ndiv"]: phase0}, enabled,
                      bound)
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / WAVE).unlink(missing_ok=True)
    blocks = lean_deck_blocks(run, corner.vdd, [behavioural.BLOCKS])
    text = spice.deck(f"Crobit model phase step, {name}", header, blocks, body, control, run, corner=corner,
                      mismatch_on=False)
    spice.run(text, run, name)
    data = read_raw(run / WAVE, [track, wave])
    if data[-1, 0] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{run / name}: the transient stopped at {data[-1, 0]:.4g} s, short of "
                                    f"{stop:.4g} s")
    return data[:, 0], data[:, 1], data[:, 2]


OPEN_CYCLES = 1.5  # reference cycles of the open runs


def step_calibration(corner, folder, header, osdi, channel, vlin):
    """The first sampling instant. The sampler's track pulse follows the reference alone, so one open loop finds
    it for every channel."""
    calibration = model_loop.reference(corner.vdd, FIRST_EDGE, 2)
    t, trk, _ = step_deck(corner, folder, "calibration", header, osdi, channel, vlin, calibration,
                          FIRST_EDGE + OPEN_CYCLES * T_REF, 0.0, False, "ph1")
    samples = sampling_instants(t, trk)
    if samples.size < 1:
        raise spice.SimulationError(f"{folder}: the open loop never sampled")
    return float(samples[0])


def step_run(corner, folder, header, osdi, channel, vlin, sample):
    """StepResponse of one channel's loop, and its samples."""
    vdd = corner.vdd
    fit = channel["fit"]
    ndiv = channel["ndiv"]
    calibration = model_loop.reference(vdd, FIRST_EDGE, 2)

    # The held value belongs to an instant a fraction of a picosecond off the sampling instant, so a loop started
    # with its crossing on the sample would settle that far, with a tail as slow as the step's own. An open run
    # with the ring on the sample reads that offset, and the step run starts the ring at its lock point.
    placed = (2 / 3 - fit.f0 * sample) % 1
    t, _, vs = step_deck(corner, folder, f"aperture_n{ndiv}", header, osdi, channel, vlin, calibration,
                         FIRST_EDGE + OPEN_CYCLES * T_REF, placed, False, "vs")
    level = float(np.interp(sample + T_REF / 8, t, vs))
    phase = (placed - fit.f0 * aperture(sample, level, fit, vdd)) % 1

    cycles = STEP_LEAD + STEP_CYCLES
    reference = model_loop.reference(vdd, FIRST_EDGE, cycles + 1, STEP_LEAD, PHASE_STEP)
    stop = FIRST_EDGE + (cycles - 0.5) * T_REF
    name = f"step_n{ndiv}"
    t, trk, ph1 = step_deck(corner, folder, name, header, osdi, channel, vlin, reference, stop, phase, True, "ph1")
    own = sampling_instants(t, trk)
    errors = measure.sampling_error(own, t, ph1, fit.middle * vdd)
    # the waveform runs to tens of megabytes a channel, and the samples hold what the figures need
    np.savez(Path(folder) / name / "samples.npz", samples=own, errors=errors)
    (Path(folder) / name / WAVE).unlink()
    return channel_step(channel, errors, cycles)


# LOCK FROM RESET

def lock_body(case, corner, library, program, edges, fits):
    """The logic bench's deck with the fitted ring, divider, transconductor and pump, and the vtune leakage."""
    text = logic.body(case, corner, library, program, edges)
    band = model_fit.search_band(fits.form.band_frequency, case.ndiv * F_REF)
    shape = fits.shape(fits.form.band_frequency(band))
    sharp = shape.sharp_at(case.ndiv * F_REF)
    # An unmeasured code gets no Gm, so a loop that picks it cannot lock and the channel fails visibly.
    kcp = " ".join(f"k{code}={model_fit.model_gm(fits.kcp[code]) if code in fits.kcp else 0.0:.6e}"
                   for code in range(1, 16))
    replacements = {
        "xring": f"xring vdd vss vtune vss b0 b1 b2 b3 b4 ph0 ph1 ph2 phx crobit_ring_beh {fits.form.parameters()} "
                 f"sharp={sharp:.6f} middle={shape.middle:.6f} swing={shape.swing:.6f} phase0={case.phase0:.6f}",
        "xdiv": f"xdiv vdd vss ph0 divrst p0 p1 p2 p3 p4 div phx crobit_mmd_beh f0={fits.form.f0:.9e} "
                f"lag={case.lag:.6f}",
        "xgm": f"xgm vdd vss vs vr gate gmen vss g0 g1 g2 g3 vtune crobit_gm_table_beh {kcp} "
               f"vlinear={fits.vlin / behavioural.COMPRESSION_X:.6e}",
        "xpump": f"xpump vdd vss up dn pumpen dzw vss i0 i1 vtune act clr crobit_pump_beh {fits.pump.parameters()}",
    }
    for name, line in replacements.items():
        text, count = re.subn(rf"(?m)^{name} .*$", lambda _: line, text)
        if count != 1:
            raise RuntimeError(f"the logic bench's deck holds {count} lines of {name}, not one")
    return use_lean(text) + f"\nileak vtune vss dc {fits.leakage:.6e}", band


PAUSED = "doAnalyses: pause requested"


def run_errors(log):
    return [line.strip() for line in log.split("\n") if spice.ERROR.search(line) and line.strip() != PAUSED]


def run_to_lock(text, folder, name):
    """spice.run for a deck whose transient a stop condition may end early. ngspice reports that pause as it
    reports an analysis error, so that one line is let through and every other error still fails the run."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=spice.spiceinit(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = run_errors(log)
    if errors:
        raise spice.SimulationError(f"{path}: {errors[0]}")
    if done.returncode != 0:
        raise spice.SimulationError(f"{path}: ngspice exit code {done.returncode}")
    return spice.Run(folder, log, {}).data()[-1, 0]


def lock_run(case, corner, folder, header, library, osdi, fits):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    edges = logic.reference_edges(case)
    program, addresses = logic.register_program(case, edges)
    (folder / "program.txt").write_text(program)
    stop = edges[case.cycles]

    # The run ends LOCK_TAIL cycles after STATUS first reads locked. The CTRL write early in the run also
    # drives r0 high for a cycle, so the condition opens only after it. Both delays are equal, because with a
    # short fall the queued rise of that one-cycle pulse sometimes survived the fall and held the probe high.
    armed = edges[logic.RESET_CYCLES + 8]
    probe = [f".model lock_seen d_buffer rise_delay={LOCK_TAIL * T_REF:.4e} fall_delay={LOCK_TAIL * T_REF:.4e}",
             "Alockseen dr0 dlockseen lock_seen", "Alockprobe [dlockseen] [lockseen] logic_out"]
    dump = " ".join("d" + name for name in logic.OUTPUTS) + " dref ddiv dact"
    control = [*behavioural.load_lines(osdi), "save v(vtune) v(lockseen)",
               f"stop when time > {armed:.6e} when v(lockseen) > {corner.vdd / 2:.4f}",
               f"tran 1n {stop:.6e} 0 {logic.MAX_STEP:.3e} uic",
               f"eprvcd {dump} > logic.vcd", "wrdata wave.dat v(vtune)"]
    cells = lean_deck_blocks(folder, corner.vdd, [behavioural.BLOCKS, logic.HELPER, FIT_BLOCKS])
    body, band = lock_body(case, corner, library, folder / "program.txt", edges, fits)
    text = spice.deck(f"Crobit model lock from reset, {case.name}", header, cells, body + "\n" + "\n".join(probe),
                      control, folder, corner=corner, mismatch_on=False)
    vcd = folder / "logic.vcd"
    for stale in (vcd, folder / "wave.dat"):
        stale.unlink(missing_ok=True)
    end = run_to_lock(text, folder, case.name)
    if not vcd.exists():
        raise spice.SimulationError(f"{case.name}: ngspice wrote no event dump")

    # cycles read before the run ended, each a quarter cycle after its edge
    read = edges[:case.cycles] + T_REF / 4
    count = int(np.searchsorted(read, end, side="right"))
    if count < logic.RESET_CYCLES + 2:
        raise spice.SimulationError(f"{case.name}: the run ended at {end:.4g} s, before the controller left reset")
    cycles = Cycles(read_vcd(vcd.read_text()), read[:count], addresses[:count])
    status = cycles.status()
    release = 0.5 * (edges[logic.RESET_CYCLES] + edges[logic.RESET_CYCLES + 1])
    time = model_fit.lock_time(status["locked"], edges[:count], release)
    if not math.isfinite(time):
        # The last cycles read BAND, whose bit 0 can also end the run.
        raise spice.SimulationError(f"{case.name}: no lock read in {case.cycles} cycles (the run ended at "
                                    f"{end:.4g} s)")
    chosen = int(cycles.field("band")[-1]), int(cycles.field("gm_code")[-1])
    return {"lock_time_s": time, "band": chosen[0], "gm_code": chosen[1], "band_predicted": band,
            "cal_fail": int(np.max(status["cal_fail"])), "lost": int(np.max(status["lost"])), "end_s": float(end)}


# JITTER

KICK_STEPS = 50  # steps a cycle of the kick run, against 100 in the estimate alone; jitter moved by -1.0 to +1.8%


def jitter(corner, folder, header, cells, fits, channel):
    from crobit import jitter as estimate_jitter

    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    result = estimate_jitter.estimate(corner, folder, header, cells, kpd=channel["kpd"], kcp=channel["kcp"],
                                      kv=2 * math.pi * channel["kv_hz"], r=R_FILTER * rscale, c1=C1 * cscale,
                                      c2=C2 * cscale, band=channel["band"], vtune=channel["vtune"],
                                      limits=fits.limits, gm_code=channel["gm_code"], kick_steps=KICK_STEPS)
    if not (math.isfinite(result.jitter_ps) and result.jitter_ps > 0):
        raise RuntimeError(f"the jitter estimate returned {result.jitter_ps!r}")
    return result




# WORKERS

class WorkerError(RuntimeError):
    pass


@dataclasses.dataclass
class Task:
    name: str  # also the name of its run folder
    part: str  # the CPU figure that it counts in
    kind: str  # a key of KINDS
    needs: tuple = ()  # tasks whose results its inputs read
    inputs: object = None  # called with every result so far once the needs are met, gives the worker's job


def fork_worker(folder, env):
    """Run the job of folder in a child of this process, which has every module loaded already, in a session of
    its own. Its output goes to folder/worker.log."""
    for stream in (sys.stdout, sys.stderr):
        stream.flush()
    pid = os.fork()
    if pid:
        return pid
    code = 1
    try:
        for number in (signal.SIGTERM, signal.SIGHUP, signal.SIGINT):
            signal.signal(number, signal.SIG_DFL)
        os.setsid()
        os.environ.update(env)
        log = open(Path(folder) / LOG, "w", buffering=1)
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        sys.stdout = sys.stderr = log
        code = worker(folder)
    except BaseException:  # the child must end here whatever happens, never in the parent's code
        import traceback
        traceback.print_exc()
    finally:
        for stream in (sys.stdout, sys.stderr):
            stream.flush()
        os._exit(code)


def read_result(folder):
    path = Path(folder) / RESULT
    if not path.is_file():
        raise WorkerError(f"{path} was not written")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise WorkerError(f"{path} is garbled: {error}") from None
    if not isinstance(record, dict) or "result" not in record:
        raise WorkerError(f"{path} holds no result")
    return record["result"]


def last_line(path):
    lines = [line.strip() for line in Path(path).read_text(errors="replace").split("\n") if line.strip()]
    return lines[-1] if lines else "no output"


def run_tasks(tasks, folder, context, workers=WORKERS, launch=fork_worker):
    """Run every task in a worker process of its own, each in folder/NAME, starting them in the order given as
    soon as their needs have results and at most workers at once. ({name: result}, {name: reason},
    {name: CPU seconds of the worker and its children})."""
    folder = Path(folder)
    waiting = {task.name: task for task in tasks}
    if len(waiting) != len(tasks):
        raise ValueError("two tasks share a name")
    unknown = {need for task in tasks for need in task.needs} - set(waiting)
    if unknown:
        raise ValueError(f"tasks need {', '.join(sorted(unknown))}, which no task gives")
    results, failures, cpu, running = {}, {}, {}, {}
    env = {"OMP_NUM_THREADS": "1"}
    try:
        while waiting or running:
            for task in list(waiting.values()):
                if len(running) >= workers:
                    break
                failed = [need for need in task.needs if need in failures]
                if failed:
                    failures[task.name] = f"needs {failed[0]}, which failed"
                    del waiting[task.name]
                    continue
                if not all(need in results for need in task.needs):
                    continue
                del waiting[task.name]
                run = folder / task.name
                run.mkdir(parents=True, exist_ok=True)
                for stale in (run / RESULT, run / INPUT):
                    stale.unlink(missing_ok=True)
                try:
                    job = task.inputs(results) if task.inputs else {}
                    (run / INPUT).write_text(json.dumps({**context, "kind": task.kind, "job": job}, default=float))
                except Exception as error:  # a fit that fails in the parent fails the task that needed it
                    failures[task.name] = f"{type(error).__name__}: {error}"
                    continue
                running[launch(run, env)] = (task, run)
            if not running:
                break
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            task, run = running.pop(pid)
            code = os.waitstatus_to_exitcode(status)
            cpu[task.name] = usage.ru_utime + usage.ru_stime
            if code < 0:
                failures[task.name] = f"the worker was killed by signal {-code}"
            elif code != 0:
                failures[task.name] = f"{last_line(run / LOG)} (exit code {code}, see {run / LOG})"
            else:
                try:
                    results[task.name] = read_result(run)
                except WorkerError as error:
                    failures[task.name] = str(error)
    finally:
        for pid in running:
            try:
                os.killpg(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
            os.waitpid(pid, 0)
    for name in waiting:
        failures[name] = "its needs never finished"
    return results, failures, cpu


def worker(folder):
    """Run the job in folder/input.json and write folder/result.json, so that a worker that stops early leaves no
    result."""
    folder = Path(folder).resolve()
    record = json.loads((folder / INPUT).read_text())
    corner = corners.corner(record["corner"])
    result = KINDS[record["kind"]](corner, folder, Path(record["header"]), Path(record["cells"]), record["job"])
    partial = folder / (RESULT + ".part")
    partial.write_text(json.dumps({"result": result}, default=float))
    partial.replace(folder / RESULT)
    return 0


# WORKER KINDS

def work_bias(corner, folder, header, cells, job):
    return bias_bench.levels(corner, folder, header, cells)


def work_compliance(corner, folder, header, cells, job):
    bench = {"gm": gm_bench, "pump": pump_bench}[job["block"]]
    return list(bench.compliance(corner, folder, header, cells))


def work_ring(corner, folder, header, cells, job):
    return ring_sweep(corner, folder, header, cells, [tuple(point) for point in job["grid"]], job["bias"])


def window_run(run, *args, **options):
    """A transconductor window run of crobit.gm_bench at WINDOW_STEP, or again at the bench's own limit if its time
    step collapses."""
    try:
        return run(*args, max_step=WINDOW_STEP, **options)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return run(*args, **options)


def work_kcp(corner, folder, header, cells, job):
    table = window_run(gm_bench.kcp_table, corner, folder, header, cells, job["codes"], bias_levels=job["bias"])
    return {str(code): value for code, value in model_fit.check_kcp(table, job["codes"]).items()}


def work_transfer(corner, folder, header, cells, job):
    return model_fit.linear_range(gm_bench.transfer(corner, folder, header, cells, job["code"],
                                                    bias_levels=job["bias"]))


def work_pump_currents(corner, folder, header, cells, job):
    return {str(code): list(values) for code, values in pump_bench.currents(corner, folder, header, cells).items()}


def work_pump_zone(corner, folder, header, cells, job):
    errors = model_fit.ZONE_ERRORS * model_fit.ZONE_PASSES
    charges, _ = pump_bench.comparisons(corner, folder, header, cells, errors, 1e-9, name="zone",
                                        bias_levels=job["bias"])
    return [float(charge) for charge in charges]


def work_leakage(corner, folder, header, cells, job):
    return leakage_runs(corner, folder, header, cells)


def work_osdi(corner, folder, header, cells, job):
    return [str(path) for path in behavioural.compile_models(folder)]


def work_verilate(corner, folder, header, cells, job):
    return str(logic.build_logic(folder))


def work_ring_gain(corner, folder, header, cells, job):
    gains = ring_gain(corner, folder, header, cells, fits_from(job["fits"]), job["bias"])
    return {str(ndiv): list(gain) for ndiv, gain in gains.items()}


def work_calibration(corner, folder, header, cells, job):
    channel = channel_loop(fits_from(job["fits"]), job["ndiv"], corner)
    return step_calibration(corner, folder, header, job["osdi"], channel, job["fits"]["vlin"])


def work_step(corner, folder, header, cells, job):
    channel = channel_loop(fits_from(job["fits"]), job["ndiv"], corner)
    response = step_run(corner, folder, header, job["osdi"], channel, job["fits"]["vlin"], job["sample"])
    return {"bandwidth_hz": response.bandwidth, "peaking_db": response.peaking}


def work_lock(corner, folder, header, cells, job):
    case = logic.Case(f"lock_n{job['ndiv']}", ndiv=job["ndiv"], cycles=LOCK_CYCLES)
    return lock_run(case, corner, folder, header, Path(job["library"]), job["osdi"], fits_from(job["fits"]))


def work_jitter(corner, folder, header, cells, job):
    fits = fits_from(job["fits"])
    estimate = jitter(corner, folder, header, cells, fits, channel_loop(fits, 24, corner))
    return {"jitter_ps": estimate.jitter_ps, "summary": estimate.summary()}


KINDS = {"bias": work_bias, "compliance": work_compliance, "ring": work_ring, "kcp": work_kcp, "transfer": work_transfer,
         "pump_currents": work_pump_currents, "pump_zone": work_pump_zone, "leakage": work_leakage,
         "osdi": work_osdi, "verilate": work_verilate, "ring_gain": work_ring_gain, "calibration": work_calibration,
         "step": work_step, "lock": work_lock, "jitter": work_jitter}


# PLAN

BIAS = "bias_levels"
COMPLIANCE = ("gm_compliance", "pump_compliance")
RING = ("ring_bits", "ring_band8", "ring_band28")
TRANSCONDUCTOR = ("gm_kcp", "gm_transfer")
PUMP = ("pump_currents", "pump_zone")


class Plan:
    """The bench's tasks, and the fits that the parent makes from their results as they come in."""

    def __init__(self, corner, channels):
        self.corner, self.channels = corner, channels
        self.table = model_fit.rtl_gm_table()
        self.made = {}

    def limits(self, results):
        return vtune_limits(results["gm_compliance"], results["pump_compliance"], self.corner.vdd)

    def band_grid(self, results, band):
        return [point for point in ring_points(self.limits(results), self.corner.vdd) if point[0] == band]

    def ring(self, results):
        if "ring" not in self.made:
            self.made["ring"] = fit_ring([results[name] for name in RING], self.corner.vdd)
        return self.made["ring"]

    def codes(self):
        # every code of the controller's table, because the codes that the channels reach are known only after
        # the ring fit
        return sorted(set(self.table.values()))

    def fits(self, results, lock=False):
        form, residual, shapes = self.ring(results)
        kcp = {int(code): float(value) for code, value in results["gm_kcp"].items()}
        vlin = float(results["gm_transfer"]) if "gm_transfer" in results else None
        fits = Fits(self.limits(results), form, residual, shapes, kcp, self.table, vlin, six_code(form, self.table))
        if lock:
            if "pump" not in self.made:
                currents = {int(code): tuple(values) for code, values in results["pump_currents"].items()}
                self.made["pump"] = fit_pump(currents, results["pump_zone"])
            parts = results["leakage"]
            fits.pump = self.made["pump"]
            fits.leakage = model_fit.vtune_leakage(parts["ring"], parts["gm_parked"], parts["filter"], parts["pump_off"])
            fits.leakage_parts = parts
        return fits

    def tasks(self):
        vdd = self.corner.vdd
        first = min(self.channels)
        fitted = RING + ("gm_kcp",)
        step_needs = fitted + ("gm_transfer", "osdi")
        # the bias runs alone once, and every deck that places it starts from its levels
        tasks = [
            Task(BIAS, "bias", "bias"),
            Task("gm_compliance", "compliance", "compliance", inputs=lambda results: {"block": "gm"}),
            Task("pump_compliance", "compliance", "compliance", inputs=lambda results: {"block": "pump"}),
            Task("ring_bits", "ring", "ring", (BIAS,),
                 lambda results: {"grid": [(band, vdd / 2) for band in BIT_BANDS], "bias": results[BIAS]}),
            *[Task(f"ring_band{band}", "ring", "ring", (BIAS, *COMPLIANCE),
                   lambda results, band=band: {"grid": self.band_grid(results, band), "bias": results[BIAS]})
              for band in TUNED_BANDS],
            Task("gm_kcp", "transconductor", "kcp", (BIAS,),
                 lambda results: {"codes": self.codes(), "bias": results[BIAS]}),
            Task("gm_transfer", "transconductor", "transfer", (BIAS, *RING, *COMPLIANCE),
                 lambda results: {"code": six_code(self.ring(results)[0], self.table), "bias": results[BIAS]}),
            Task("osdi", "step", "osdi"),
            Task("jitter", "jitter", "jitter", fitted,
                 lambda results: {"fits": fits_record(self.fits(results))}),
            Task("step_calibration", "step", "calibration", step_needs,
                 lambda results: {"fits": fits_record(self.fits(results)), "ndiv": first, "osdi": results["osdi"]}),
            *[Task(f"step_n{ndiv}", "step", "step", step_needs + ("step_calibration",),
                   lambda results, ndiv=ndiv: {"fits": fits_record(self.fits(results)), "ndiv": ndiv,
                                               "osdi": results["osdi"], "sample": results["step_calibration"]})
              for ndiv in self.channels],
            Task("pump_currents", "pump", "pump_currents"),
            Task("pump_zone", "pump", "pump_zone", (BIAS,), lambda results: {"bias": results[BIAS]}),
            Task("leakage", "leakage", "leakage"),
            Task("verilate", "lock", "verilate"),
            *[Task(f"lock_n{ndiv}", "lock", "lock", step_needs + PUMP + ("leakage", "verilate"),
                   lambda results, ndiv=ndiv: {"fits": fits_record(self.fits(results, lock=True)), "ndiv": ndiv,
                                               "osdi": results["osdi"], "library": results["verilate"]})
              for ndiv in self.channels],
            Task("ring_gain", "ring_gain", "ring_gain", (BIAS, *fitted),
                 lambda results: {"fits": fits_record(self.fits(results)), "bias": results[BIAS]}),
        ]
        return tasks


def step_part(tasks):
    """The tasks of the step part alone: the block runs that the step runs need, and the step runs."""
    kept = [task for task in tasks if task.part in STEP_PART]
    names = {task.name for task in kept}
    outside = sorted({need for task in kept for need in task.needs} - names)
    if outside:
        raise ValueError(f"the step part needs {', '.join(outside)} from another part")
    return kept


def gathered(results, failures, names):
    """{key: result} of the named tasks in the order given, and the reasons of those that failed."""
    found, missing = {}, {}
    for key, name in names.items():
        if name in results:
            found[key] = results[name]
        else:
            missing[key] = failures.get(name, "it did not run")
    return found, missing


def part_cpu(cpu, tasks):
    spent = {part: 0.0 for part in PARTS}
    for task in tasks:
        spent[task.part] += cpu.get(task.name, 0.0)
    return spent


# FIGURES

def report_ring_gain(results, failures, record):
    if "ring_gain" not in results:
        print(f"error: ring gain check failed: {failures.get('ring_gain', 'it did not run')}", file=sys.stderr)
        return False
    gains = {int(ndiv): gain for ndiv, gain in results["ring_gain"].items()}
    for ndiv in sorted(gains):
        band, vtune, measured, modelled, error = gains[ndiv]
        print(f"# N = {ndiv}: band {band} at {vtune:.4f} V, Kv {measured / 1e9:.3f} GHz/V on the transistor ring "
              f"and {modelled / 1e9:.3f} GHz/V in the model ({100 * error:+.1f}%)")
    worst = model_fit.worst_of({ndiv: abs(gain[4]) for ndiv, gain in gains.items()}, "max")
    print(f"ring_gain_error_max_pct = {100 * worst[1]:.2f}")
    print(f"ring_gain_error_channel = {worst[0]}")
    record["ring_gain"] = {ndiv: dict(zip(("band", "vtune_v", "transistor_hz_per_v", "model_hz_per_v", "error"), gain))
                           for ndiv, gain in gains.items()}
    return True


def report_steps(results, failures, channels, loops, record):
    steps, missing = gathered(results, failures, {ndiv: f"step_n{ndiv}" for ndiv in channels})
    for ndiv in channels:
        if ndiv in missing:
            print(f"error: phase step failed on N = {ndiv}: {missing[ndiv]}", file=sys.stderr)
            continue
        print(f"# N = {ndiv}: band {loops[ndiv]['band']}, code {loops[ndiv]['gm_code']}, "
              f"bandwidth {steps[ndiv]['bandwidth_hz'] / 1e6:.3f} MHz, peaking {steps[ndiv]['peaking_db']:.3f} dB")
    record["steps"] = steps
    if missing:
        return False
    lowest = model_fit.worst_of({n: s["bandwidth_hz"] for n, s in steps.items()}, "min")
    highest = model_fit.worst_of({n: s["bandwidth_hz"] for n, s in steps.items()}, "max")
    peaking = model_fit.worst_of({n: s["peaking_db"] for n, s in steps.items()}, "max")
    print(f"bandwidth_min_mhz = {lowest[1] / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {highest[1] / 1e6:.4f}")
    print(f"peaking_max_db = {peaking[1]:.4f}")
    print(f"bandwidth_min_channel = {lowest[0]}")
    print(f"bandwidth_max_channel = {highest[0]}")
    print(f"peaking_max_channel = {peaking[0]}")
    return True


def report_locks(results, failures, channels, record):
    locks, missing = gathered(results, failures, {ndiv: f"lock_n{ndiv}" for ndiv in channels})
    for ndiv in channels:
        if ndiv in missing:
            print(f"error: lock from reset failed on N = {ndiv}: {missing[ndiv]}", file=sys.stderr)
            continue
        print(f"# N = {ndiv}: locked after {locks[ndiv]['lock_time_s'] * 1e6:.3f} us on band {locks[ndiv]['band']}, "
              f"code {locks[ndiv]['gm_code']}")
    record["locks"] = locks
    if missing:
        return False
    slowest = model_fit.worst_of({n: lock["lock_time_s"] for n, lock in locks.items()}, "max")
    print(f"lock_time_us = {slowest[1] * 1e6:.4f}")
    print(f"lock_time_channel = {slowest[0]}")
    return True


def report_jitter(results, failures, record):
    try:
        if "jitter" not in results:
            raise WorkerError(failures.get("jitter", "it did not run"))
        value = float(results["jitter"]["jitter_ps"])
        if not (math.isfinite(value) and value > 0):
            raise WorkerError(f"the estimate gave {value!r}")
    except (WorkerError, KeyError, TypeError, ValueError) as error:
        print(f"error: jitter estimate failed: {error}", file=sys.stderr)
        return False
    print(f"jitter_ps = {value:.4f}")
    record["jitter"] = results["jitter"]["summary"]
    return True


def stop(number, frame):
    raise SystemExit(128 + number)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name; under signoff SIGNOFF_CORNER")
    parser.add_argument("--channels", type=int, nargs="+", default=list(model_fit.CHANNELS), metavar="N",
                        help="characterisation only: run these channels instead of N = 12 to 24")
    parser.add_argument("--workers", type=int, default=WORKERS, help="worker processes at once")
    parser.add_argument("--step-only", action="store_true",
                        help="run the step part alone and print its bandwidth and peaking")
    parser.add_argument("--worker", type=Path, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.worker:
        return worker(args.worker)
    started, wall = resource.getrusage(resource.RUSAGE_SELF), time.monotonic()
    # A bench stopped from outside stops its workers too, which run in sessions of their own.
    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, stop)

    corner = corners.corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model_bench" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_path(corner, folder).resolve()
    cells = netlist.netlist_path(folder).resolve()
    channels = sorted(set(args.channels))
    if not channels or any(n not in model_fit.CHANNELS for n in channels) or args.workers < 1:
        print(f"error: channels must lie in 12 to 24 and workers be at least 1, not {args.channels} and "
              f"{args.workers}", file=sys.stderr)
        return 1

    plan = Plan(corner, channels)
    tasks = step_part(plan.tasks()) if args.step_only else plan.tasks()
    context = {"corner": corner.name, "header": str(header), "cells": str(cells)}
    results, failures, cpu = run_tasks(tasks, folder, context, args.workers)
    for name, reason in failures.items():
        print(f"# {name} failed: {reason}", file=sys.stderr)

    record = {"corner": corner.name, "step_only": args.step_only, "failures": failures}
    missing = []
    loops = {}
    try:
        fits = plan.fits(results)
        loops = {ndiv: channel_loop(fits, ndiv, corner) for ndiv in channels}
        record["fits"] = fits_record(plan.fits(results, lock=True) if all(
            name in results for name in PUMP + ("leakage",)) else fits)
    except Exception as error:  # any missing block run or failed fit leaves the figures that need it unprinted
        print(f"error: block runs or fits failed: {type(error).__name__}: {error}", file=sys.stderr)
    record["channels"] = {n: {k: v for k, v in loop.items() if k != "fit"} | {"fit": dataclasses.asdict(loop["fit"])}
                          for n, loop in loops.items()}

    if not (args.step_only or report_ring_gain(results, failures, record)):
        missing.append("ring_gain")
    if not (loops and report_steps(results, failures, channels, loops, record)):
        missing.append("bandwidth")
    if not (args.step_only or report_locks(results, failures, channels, record)):
        missing.append("lock_time")
    if not (args.step_only or report_jitter(results, failures, record)):
        missing.append("jitter")

    if "fits" in record:
        print(f"ring_fit_residual_pct = {100 * record['fits']['residual']:.3f}")
        if record["fits"]["vlin"] is not None:
            print(f"linear_range_v = {record['fits']['vlin']:.4f}")
        if record["fits"]["leakage"] is not None:
            print(f"vtune_leakage_na = {record['fits']['leakage'] * 1e9:.3f}")

    # CPU
    spent = part_cpu(cpu, tasks)
    own = resource.getrusage(resource.RUSAGE_SELF)
    bench = own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
    for part in STEP_PART if args.step_only else PARTS:
        print(f"cpu_{part}_s = {spent[part]:.0f}")
    print(f"cpu_step_part_s = {sum(spent[part] for part in STEP_PART):.0f}")
    if not args.step_only:
        print(f"cpu_lock_part_s = {sum(spent[part] for part in LOCK_PART):.0f}")
    print(f"cpu_bench_s = {bench:.0f}")
    print(f"cpu_s = {bench + sum(cpu.values()):.0f}")
    print(f"wall_s = {time.monotonic() - wall:.0f}")
    record["cpu_s"] = {"tasks": cpu, "parts": spent, "bench": bench}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    if missing:
        print(f"error: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
