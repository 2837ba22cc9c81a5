"""The model at one corner: block runs on the transistor schematic, the fits, the phase step on the band of every
channel, lock from reset on every channel with the shipped controller, and the jitter estimate at 6.0 GHz."""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import logic, model_loop
from crobit import ROOT, behavioural, corners, gm_bench, measure, model_fit, netlist, pump_bench, ring_bench, spice
from crobit.logic_sim import Cycles, TraceError, read_vcd

FIT_BLOCKS = ROOT / "model" / "crobit_model_fit.sp"
F_REF, T_REF = model_fit.F_REF, model_fit.T_REF
R_FILTER, C1, C2 = 2.5e3, 80e-12, 2e-12

# PHASE STEP
PHASE_STEP = 2e-12  # reference delay, well inside the transconductor's linear range on every band
STEP_LEAD = 24  # reference cycles in lock before the step
STEP_CYCLES = 250  # after it, enough to pass the settling check of step_response
STEP_MAX = 2e-12  # 0.2 to 0.6% on the first samples against 0.1 ps, far under the rows' margins
FIRST_EDGE = 2e-9

# LOCK FROM RESET
ACT_NARROW, ACT_WIDE = 80e-12, 350e-12  # design values of crobit_pump_beh, not measured here
LOCK_CYCLES = 1500  # 6 us, so a lock well past the 3 us row is still timed; each run stops soon after its lock
LOCK_TAIL = 2  # cycles run on after STATUS first reads locked


@dataclasses.dataclass
class Fits:
    limits: tuple
    form: model_fit.RingForm
    form_residual: float
    shapes: list  # (frequency, Shape) of the measured points at mid vtune
    kcp: dict
    gm_table: dict
    vlin: float
    transfer_code: int
    pump: model_fit.PumpFit
    leakage: float
    leakage_parts: dict

    def shape(self, frequency):
        return min(self.shapes, key=lambda item: abs(item[0] - frequency))[1]

    def band_fit(self, band, vtune):
        return self.form.band_fit(band, self.shape(self.form.band_frequency(band)), vtune)


class Clock:
    """CPU by part: of the child processes (ngspice, and the model compilers) and of the bench with them."""

    def __init__(self):
        self.parts, self.ngspice = {}, {}
        self.last = self.now()

    @staticmethod
    def now():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.now()
        own, children = (now[k] - self.last[k] for k in (0, 1))
        self.parts[name] = self.parts.get(name, 0.0) + own + children
        self.ngspice[name] = self.ngspice.get(name, 0.0) + children
        self.last = now


# BLOCK RUNS AND FITS

RING_OFFSETS = (-0.1, -0.05, 0.0, 0.05, 0.1)  # V about vdd/2, where the channels lock
GAIN_CHANNELS = (12, 18, 24)  # 3.0, 4.5 and 6.0 GHz
GAIN_STEP = 5e-3  # V each side of the lock point


def ring_points(limits, vdd):
    """Bands 8 and 28, near both ends of the channels, at both limits and at vdd/2 and four levels about it, and
    band 0 and the other band bits alone at vdd/2."""
    low, high = limits
    middle = vdd / 2
    levels = [low] + [middle + offset for offset in RING_OFFSETS if low < middle + offset < high] + [high]
    points = [(band, v) for band in (8, 28) for v in levels]
    return points + [(band, middle) for band in (0, 1, 2, 4, 16)]


def characterise(corner, folder, header, cells, clock):
    vdd = corner.vdd
    gm_limits = gm_bench.compliance(corner, folder / "gm_compliance", header, cells)
    pump_limits = pump_bench.compliance(corner, folder / "pump_compliance", header, cells)
    limits = (max(gm_limits[0], pump_limits[0]), min(gm_limits[1], pump_limits[1]))
    if not limits[0] < vdd / 2 < limits[1]:
        raise spice.SimulationError(f"the vtune limits {limits} do not hold vdd/2")
    clock.lap("compliance")

    # RING
    grid = ring_points(limits, vdd)
    sweep_folder = folder / "ring"
    # ph0 is held high for the operating point, because from the low side the bias filter is still settling when
    # the count ends and every point reads about 0.5% fast.
    points = ring_bench.sweep(corner, sweep_folder, header, cells, grid, start=ring_bench.HIGH_START)
    form, residual = model_fit.fit_ring_form([(p.code, p.vtune, p.frequency) for p in points], vdd / 2)
    shapes = []
    for index, (band, v) in enumerate(grid):
        if abs(v - vdd / 2) < 1e-9:
            data = np.loadtxt(sweep_folder / f"{ring_bench.run_name(index)}.dat", ndmin=2)
            keep = data[:, 0] >= ring_bench.SETTLE
            shape, frequency = model_fit.waveform(data[keep, 0], data[keep, 1], vdd)
            shapes.append((frequency, shape))
    clock.lap("ring")

    # TRANSCONDUCTOR
    table = model_fit.rtl_gm_table()
    codes = model_fit.needed_codes(form, table)
    kcp = model_fit.check_kcp(gm_bench.kcp_table(corner, folder / "gm_kcp", header, cells, codes), codes)
    six = model_fit.search_band(form.band_frequency, 24 * F_REF)
    transfer = gm_bench.transfer(corner, folder / "gm_transfer", header, cells, table[six])
    vlin = model_fit.linear_range(transfer)
    clock.lap("transconductor")

    # PUMP
    currents = pump_bench.currents(corner, folder / "pump_currents", header, cells)
    errors = model_fit.ZONE_ERRORS * model_fit.ZONE_PASSES
    charges, _ = pump_bench.comparisons(corner, folder / "pump_zone", header, cells, errors, 1e-9, name="zone")
    zone = model_fit.settled_dead_zone(errors, charges)
    # The act thresholds keep the behavioural pump's design values, because the searches of crobit.pump_bench
    # take several CPU minutes each at every corner.
    pump = model_fit.fit_pump(currents, zone, {"up": ACT_NARROW, "dn": ACT_NARROW}, {"up": ACT_WIDE, "dn": ACT_WIDE})
    clock.lap("pump")

    # VTUNE LEAKAGE
    # Taken at vdd/2, the middle of the range over which the channels lock.
    ring_leak = ring_bench.leakage(corner, folder / "ring_leak", header, cells, vdd / 2)
    blocks = gm_bench.leakage(corner, folder / "gm_leak", header, cells, [vdd / 2])
    pump_leak = pump_bench.leakage_off(corner, folder / "pump_leak", header, cells)
    parts = {"ring": ring_leak, "gm_parked": blocks["gm_parked"][0], "filter": blocks["filter"][0],
             "pump_off": pump_leak}
    leakage = model_fit.vtune_leakage(parts["ring"], parts["gm_parked"], parts["filter"], parts["pump_off"])
    clock.lap("leakage")
    return Fits(limits, form, residual, shapes, kcp, table, vlin, table[six], pump, leakage, parts)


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
    return {"band": band, "vtune": vtune, "fit": locked, "gm_code": code, "kcp": fits.kcp[code], "kv_hz": gain,
            "kpd": kpd}


def ring_gain(corner, folder, header, cells, fits):
    """The ring's Kv at the lock point of each GAIN_CHANNELS channel, from a transistor pair GAIN_STEP either side,
    against the fitted form's. {N: (band, vtune, transistor Kv, model Kv, error)}"""
    loops = {ndiv: channel_loop(fits, ndiv, corner) for ndiv in GAIN_CHANNELS}
    grid = [(loop["band"], loop["vtune"] + side * GAIN_STEP) for loop in loops.values() for side in (-1, 1)]
    points = ring_bench.sweep(corner, folder, header, cells, grid, name="gain", start=ring_bench.HIGH_START)
    # a point rerun from the other start (its operating point failed) has its partner rerun from that start too,
    # because the pair's difference is far smaller than the gap between two starts' short runs
    for index in range(len(grid)):
        partner = index ^ 1
        if Path(folder, f"gain_retry{index:03d}.log").exists() and not Path(folder, f"gain_retry{partner:03d}.log").exists():
            points[partner], = ring_bench.sweep(corner, Path(folder) / f"partner{partner:03d}", header, cells,
                                                [grid[partner]], name="gain", start="0.1")
    found = {}
    for k, (ndiv, loop) in enumerate(loops.items()):
        pair = [(p.code, p.vtune, p.frequency) for p in points[2 * k:2 * k + 2]]
        found[ndiv] = (loop["band"], loop["vtune"], *model_fit.gain_error(pair, fits.form))
    return found


LOOP_BLOCKS = ("xring", "xsspd", "xgm", "xfilter")
LOOP_NODES = ("ph0", "ph1", "ph2", "phx", "vs", "vr", "gate", "vtune")


def channel_lines(corner, channel, vlin, phase0, suffix, enabled=True):
    """One channel's loop with a suffix on its blocks and nodes: those of behavioural.loop_body around the
    shared supplies and reference."""
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    text = behavioural.loop_body(channel["fit"], corner.vdd, "* reference", model_fit.model_gm(channel["kcp"]), vlin,
                                 R_FILTER * rscale, C1 * cscale, C2 * cscale, channel["vtune"], phase0=phase0,
                                 enabled=enabled)
    lines = [line for line in text.split("\n") if line.startswith(("x", ".ic"))]
    if [line.split()[0] for line in lines] != [*LOOP_BLOCKS, ".ic"]:
        raise RuntimeError("behavioural.loop_body no longer gives the ring, sampler, transconductor and filter")
    blocks = re.compile(rf"\b({'|'.join(LOOP_BLOCKS)})\b")
    nodes = re.compile(rf"(?<![\w.=])({'|'.join(LOOP_NODES)})(?![\w=])")
    return [nodes.sub(rf"\1_{suffix}", blocks.sub(rf"\1_{suffix}", line)) for line in lines]


def loops_body(corner, reference, loops, vlin, phases, enabled):
    lines = [f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", reference, "rref ref_source ref 100"]
    for ndiv, channel in loops.items():
        lines += channel_lines(corner, channel, vlin, phases.get(ndiv, 0.0), f"n{ndiv}", enabled)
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


def step_runs(corner, folder, header, osdi, loops, vlin):
    """The phase step on every channel's loop, one deck a channel on the same reference. ({N: StepResponse},
    {N: reason}) with every channel that failed in the second."""
    vdd = corner.vdd
    first = min(loops)

    def simulate(name, reference, stop, ndiv, phase0, enabled, node):
        track, wave = f"v(xsspd_n{ndiv}.trk)", f"v({node}_n{ndiv})"
        control = [*behavioural.load_lines(osdi), f"save {track} {wave}",
                   f"tran {STEP_MAX:.3e} {stop:.6e} 0 {STEP_MAX:.3e} uic", f"wrdata wave.dat {track} {wave}"]
        body = loops_body(corner, reference, {ndiv: loops[ndiv]}, vlin, {ndiv: phase0}, enabled)
        text = spice.deck(f"Crobit model phase step, {name}", header, behavioural.BLOCKS, body, control,
                          folder / name, corner=corner, mismatch_on=False)
        data = spice.run(text, folder / name, name, stop=stop).data()
        return data[:, 0], data[:, 1], data[:, 2]

    # The sampler's track pulse follows the reference alone, so one open loop finds the sampling instant of all.
    calibration = model_loop.reference(vdd, FIRST_EDGE, 2)
    open_stop = FIRST_EDGE + 1.5 * T_REF
    t, trk, _ = simulate("calibration", calibration, open_stop, first, 0.0, False, "ph1")
    samples = sampling_instants(t, trk)
    if samples.size < 1:
        raise spice.SimulationError(f"{folder}: the open loop never sampled")
    sample = samples[0]

    cycles = STEP_LEAD + STEP_CYCLES
    reference = model_loop.reference(vdd, FIRST_EDGE, cycles + 1, STEP_LEAD, PHASE_STEP)
    stop = FIRST_EDGE + (cycles - 0.5) * T_REF
    responses, failures = {}, {}
    for ndiv, loop in loops.items():
        fit = loop["fit"]
        try:
            # The held value belongs to an instant a fraction of a picosecond off the sampling instant, so a loop
            # started with its crossing on the sample would settle that far, with a tail as slow as the step's
            # own. An open run with the ring on the sample reads that offset, and the step run starts the ring
            # at its lock point.
            placed = (2 / 3 - fit.f0 * sample) % 1
            t, _, vs = simulate(f"aperture_n{ndiv}", calibration, open_stop, ndiv, placed, False, "vs")
            level = float(np.interp(sample + T_REF / 8, t, vs))
            phase = (placed - fit.f0 * aperture(sample, level, fit, vdd)) % 1

            # A deck of its own for each loop, because a deck of 12 or 13 loops stalled at tt on the first
            # reference edge with no error.
            name = f"step_n{ndiv}"
            t, trk, ph1 = simulate(name, reference, stop, ndiv, phase, True, "ph1")
            own = sampling_instants(t, trk)
            errors = measure.sampling_error(own, t, ph1, fit.middle * vdd)
            # the waveform runs to tens of megabytes a channel, and the samples hold what the figures need
            np.savez(folder / name / "samples.npz", samples=own, errors=errors)
            (folder / name / "wave.dat").unlink()
            responses[ndiv] = channel_step(loop, errors, cycles)
        except (ValueError, spice.SimulationError) as error:
            failures[ndiv] = str(error)
    return responses, failures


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
    return text + f"\nileak vtune vss dc {fits.leakage:.6e}", band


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
    cells = folder / "blocks.sp"
    cells.write_text(f'.include "{behavioural.BLOCKS}"\n.include "{logic.HELPER}"\n.include "{FIT_BLOCKS}"\n')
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

def jitter(corner, folder, header, cells, fits, channel):
    from crobit import jitter as estimate_jitter

    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    result = estimate_jitter.estimate(corner, folder, header, cells, kpd=channel["kpd"], kcp=channel["kcp"],
                                      kv=2 * math.pi * channel["kv_hz"], r=R_FILTER * rscale, c1=C1 * cscale,
                                      c2=C2 * cscale, band=channel["band"], vtune=channel["vtune"],
                                      limits=fits.limits, gm_code=channel["gm_code"])
    if not (math.isfinite(result.jitter_ps) and result.jitter_ps > 0):
        raise RuntimeError(f"the jitter estimate returned {result.jitter_ps!r}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name; under signoff SIGNOFF_CORNER")
    parser.add_argument("--channels", type=int, nargs="+", default=list(model_fit.CHANNELS), metavar="N",
                        help="characterisation only: run these channels instead of N = 12 to 24")
    args = parser.parse_args(argv)
    clock = Clock()

    corner = corners.corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model_bench" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_path(corner, folder)
    cells = netlist.netlist_path(folder)
    channels = sorted(set(args.channels))
    if not channels or any(n not in model_fit.CHANNELS for n in channels):
        print(f"error: channels must lie in 12 to 24, not {args.channels}", file=sys.stderr)
        return 1
    record = {"corner": corner.name}
    missing = []

    try:
        fits = characterise(corner, folder / "blocks", header, cells, clock)
        osdi = behavioural.compile_models(folder / "osdi")
    except (RuntimeError, ValueError, KeyError, OSError, spice.SimulationError, pump_bench.BenchError) as error:
        print(f"error: block runs or fits failed: {error}", file=sys.stderr)
        return 1
    record["fits"] = {"limits_v": fits.limits, "ring": dataclasses.asdict(fits.form), "ring_residual": fits.form_residual,
                      "kcp_a_per_v": fits.kcp, "gm_table": fits.gm_table, "linear_range_v": fits.vlin,
                      "transfer_code": fits.transfer_code, "pump": dataclasses.asdict(fits.pump),
                      "vtune_leakage_a": fits.leakage, "leakage_parts_a": fits.leakage_parts,
                      "shapes": [(f, dataclasses.asdict(s)) for f, s in fits.shapes]}

    # RING GAIN AT THE LOCK POINT
    try:
        gains = ring_gain(corner, folder / "blocks" / "ring_gain", header, cells, fits)
        for ndiv, (band, vtune, measured, modelled, error) in gains.items():
            print(f"# N = {ndiv}: band {band} at {vtune:.4f} V, Kv {measured / 1e9:.3f} GHz/V on the transistor ring "
                  f"and {modelled / 1e9:.3f} GHz/V in the model ({100 * error:+.1f}%)", flush=True)
        worst = model_fit.worst_of({ndiv: abs(gain[4]) for ndiv, gain in gains.items()}, "max")
        print(f"ring_gain_error_max_pct = {100 * worst[1]:.2f}")
        print(f"ring_gain_error_channel = {worst[0]}")
        record["ring_gain"] = {ndiv: dict(zip(("band", "vtune_v", "transistor_hz_per_v", "model_hz_per_v", "error"),
                                              gain)) for ndiv, gain in gains.items()}
    except (RuntimeError, ValueError, spice.SimulationError) as error:
        print(f"error: ring gain check failed: {error}", file=sys.stderr)
        missing.append("ring_gain")
    clock.lap("ring_gain")

    # BANDWIDTH AND PEAKING
    steps, loops = {}, {}
    try:
        loops = {ndiv: channel_loop(fits, ndiv, corner) for ndiv in channels}
        steps, failures = step_runs(corner, folder / "step", header, osdi, loops, fits.vlin)
        for ndiv in channels:
            if ndiv in failures:
                print(f"error: phase step failed on N = {ndiv}: {failures[ndiv]}", file=sys.stderr)
                continue
            print(f"# N = {ndiv}: band {loops[ndiv]['band']}, code {loops[ndiv]['gm_code']}, "
                  f"bandwidth {steps[ndiv].bandwidth / 1e6:.3f} MHz, peaking {steps[ndiv].peaking:.3f} dB", flush=True)
        if failures:
            missing.append("bandwidth")
    except (RuntimeError, ValueError, spice.SimulationError) as error:
        print(f"error: phase step failed: {error}", file=sys.stderr)
        missing.append("bandwidth")
    clock.lap("step")
    record["channels"] = {n: {k: v for k, v in loop.items() if k != "fit"} | {"fit": dataclasses.asdict(loop["fit"])}
                          for n, loop in loops.items()}
    record["steps"] = {n: {"bandwidth_hz": s.bandwidth, "peaking_db": s.peaking} for n, s in steps.items()}
    if "bandwidth" not in missing:
        lowest = model_fit.worst_of({n: s.bandwidth for n, s in steps.items()}, "min")
        highest = model_fit.worst_of({n: s.bandwidth for n, s in steps.items()}, "max")
        peaking = model_fit.worst_of({n: s.peaking for n, s in steps.items()}, "max")
        print(f"bandwidth_min_mhz = {lowest[1] / 1e6:.4f}")
        print(f"bandwidth_max_mhz = {highest[1] / 1e6:.4f}")
        print(f"peaking_max_db = {peaking[1]:.4f}")
        print(f"bandwidth_min_channel = {lowest[0]}")
        print(f"bandwidth_max_channel = {highest[0]}")
        print(f"peaking_max_channel = {peaking[0]}")

    # LOCK FROM RESET
    locks, unlocked = {}, []
    try:
        library = logic.build_logic(folder / "verilated")
        for ndiv in channels:
            case = logic.Case(f"lock_n{ndiv}", ndiv=ndiv, cycles=LOCK_CYCLES)
            try:
                locks[ndiv] = lock_run(case, corner, folder / "lock" / case.name, header, library, osdi, fits)
            except (RuntimeError, ValueError, TraceError, OSError, spice.SimulationError) as error:
                print(f"error: lock from reset failed: {error}", file=sys.stderr)
                unlocked.append(ndiv)
                continue
            print(f"# N = {ndiv}: locked after {locks[ndiv]['lock_time_s'] * 1e6:.3f} us on band "
                  f"{locks[ndiv]['band']}, code {locks[ndiv]['gm_code']}", flush=True)
        if unlocked:
            raise RuntimeError(f"no lock time for N = {', '.join(map(str, unlocked))}")
        slowest = model_fit.worst_of({n: lock["lock_time_s"] for n, lock in locks.items()}, "max")
        print(f"lock_time_us = {slowest[1] * 1e6:.4f}")
        print(f"lock_time_channel = {slowest[0]}")
    except (RuntimeError, ValueError, TraceError, OSError, spice.SimulationError) as error:
        print(f"error: lock from reset failed: {error}", file=sys.stderr)
        missing.append("lock_time")
    record["locks"] = locks
    clock.lap("lock")

    # JITTER AT 6.0 GHZ
    try:
        loop = loops.get(24) or channel_loop(fits, 24, corner)
        estimate = jitter(corner, folder / "jitter", header, cells, fits, loop)
        print(f"jitter_ps = {estimate.jitter_ps:.4f}")
        record["jitter"] = estimate.summary()
    except Exception as error:  # a jitter module that is missing or broken must fail the figure, whatever it raised
        print(f"error: jitter estimate failed: {type(error).__name__}: {error}", file=sys.stderr)
        missing.append("jitter")
    clock.lap("jitter")

    print(f"ring_fit_residual_pct = {100 * fits.form_residual:.3f}")
    print(f"linear_range_v = {fits.vlin:.4f}")
    print(f"vtune_leakage_na = {fits.leakage * 1e9:.3f}")
    for name, seconds in clock.ngspice.items():
        print(f"ngspice_cpu_{name}_s = {seconds:.0f}")
    print(f"ngspice_cpu_s = {sum(clock.ngspice.values()):.0f}")
    print(f"cpu_s = {sum(clock.parts.values()):.0f}")
    record["cpu_s"] = clock.parts
    record["ngspice_cpu_s"] = clock.ngspice
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    if missing:
        print(f"error: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
