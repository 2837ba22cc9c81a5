"""Closed sampling loop at N x 250 MHz: the split run of the transistor schematic at one corner, or with --whole the
whole transistor deck from a fifth of a period."""

import argparse
import dataclasses
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from crobit import (ROOT, behavioural, corners, gm_bench, insitu, loop_bench, loopeq, measure, model_fit, netlist,
                    pump_bench, spice, split)
from crobit.loop_bench import (C1_NODE, F_REF, LEAD_IN, PUMP_CODE, SAMPLED, SAMPLER, T_REF, VR, VS, VTUNE, errors_of, first_edge,
                               free_crossings, free_line, reference_pwl, sampling_instants)

PHASE_ERROR = 0.2  # of a VCO period, at the first sample of the settling run
SETTLE_WINDOW = 16  # reference cycles
SETTLE_TOLERANCE = 1.0e-12
# The settling run lasts this many times the model's count of cycles to lock. The model takes the block benches'
# gain, and the in-situ runs place the transistor loop's at 0.47 to 0.71 of it, so its integral tail is slower.
SETTLE_MARGIN = 3.0
SETTLE_LIMIT = 240  # reference cycles; tt, N = 12 met the lock criterion from 168 cycles on, run to 240
PRESET_AFTER = 0.3e-9  # preset run after its last reference edge, past the sampling pulse
PRESET_ATTEMPTS = 5  # three steps left 296 ppm at ff_cold and N = 24, where the band flattens
# A lead-in this far off takes a coarse step. It stays under the 3500 ppm at which a run's sampling error moves by a
# quarter of a 6.0 GHz period over the three cycles that its drift is read on, and above the sampler's pull: at
# ss_hot the sampled ring ran about 2000 ppm slower than its own lead-in on band 24 at 4.5 GHz.
COARSE_TOLERANCE = 3000e-6
COARSE_STEPS = 3
PRESET_SAMPLES = 4  # reference cycles of a preset run after the first; the first sample is left out of its drift
# The slice: its first sample left out, five cycles for the trend ahead of the step, six after it.
LOCK_CYCLES = 6  # slice samples ahead of the step
STEP_CYCLES = 6  # slice samples from the step on
TREND_FROM = 1  # first sample of the trend; the first meets a hold capacitor started from the operating point
# The integral tail's time constant is 50 to 72 cycles, so a slice that moves faster than this hides a few ps of
# static error under the lock criterion.
TREND_LIMIT = 0.01e-12  # s a cycle
PHASE_STEP = 3e-12  # reference delayed from sample LOCK_CYCLES on
SLICE_WORKERS = 4  # in-situ runs side by side
LEAK_RUN = "leak"
INSITU_NDIV = 24  # the model_agreement point, where the in-situ runs give the loop's own gain
ACT_AFTER_CLEAR = 0.2e-9  # act is read this long after clr falls
MODEL_LEAD = 12  # cycles of the model in lock ahead of the slice's
# The split deck's ring bounds the step to the whole deck's limit around each reference edge and through each track
# window, where larger steps stall the kit drivers and the sampler times the ring; between them the transient's
# limit is ten times as long. Over 41 cycles at tt, N = 12 (errors 66 ps down to 3.5 ps), the errors stayed within
# 0.01 ps of a run at 3 ps throughout, in 105 CPU s against 299 s; a 60 ps limit moved them by 0.05 to 0.15 ps.
SPLIT_STEP = 10 * loop_bench.MAX_STEP
PRESET_TOLERANCE = 90e-6  # under half the least capture reach over the points (note on capture)








def ring_counts(t, ring_node, divided, level, vdd):
    """Rising crossings of the ring node between successive rising edges of div."""
    ring = measure.crossings(t, ring_node, level, 1)
    edges = measure.crossings(t, divided, vdd / 2, 1)
    if edges.size < 2:
        raise spice.SimulationError(f"div rose {edges.size} times; at least 2 edges are needed to count")
    return np.array([int(np.sum((ring > a) & (ring <= b))) for a, b in zip(edges[:-1], edges[1:])])


def capture_reach(kpd, kcp, kv, vlin, rscale, cscale, frequency):
    """fc·φlin as a share of the carrier: the frequency error that the saturated proportional path can hold."""
    loop = loopeq.from_parts(kpd, kcp, kv, loop_bench.R_FILTER * rscale, loop_bench.C1 * cscale,
                             loop_bench.C2 * cscale, 1e-9)
    fc = loopeq.crossover(loop)
    return fc * (vlin / kpd) / frequency, fc


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--ndiv", type=int, default=corners.whole_number(os.environ.get("SIGNOFF_NDIV", "24")))
    parser.add_argument("--whole", action="store_true", help="the whole transistor deck from a fifth of a period")
    parser.add_argument("--cycles", type=int, default=None, help="closed-loop reference cycles of the long run")
    parser.add_argument("--plot")
    args = parser.parse_args()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    corner = corners.corner(args.corner)
    ndiv, vdd = args.ndiv, corner.vdd
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    mode = "whole" if args.whole else "split"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / f"{corner.name}_n{ndiv}_{mode}")
    folder.mkdir(parents=True, exist_ok=True)
    setup = loop_bench.Setup(corner, folder, corners.header_path(corner, folder), netlist.netlist_path(folder),
                             lumped_bias=True)
    target = ndiv * F_REF
    period = 1 / target
    cpu = {}

    def lap(name):
        cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started - sum(cpu.values())
        print(f"{corner.name}, N = {ndiv}: {name} done, {cpu[name]:.0f} CPU s", file=sys.stderr, flush=True)

    # BLOCK MEASUREMENTS
    blocks = spice.side_by_side({
        "gm": lambda: gm_bench.compliance(corner, folder / "gm_compliance", setup.header, setup.cells),
        "pump": lambda: pump_bench.compliance(corner, folder / "pump_compliance", setup.header, setup.cells),
        "leakage": lambda: pump_bench.leakage_off(corner, folder / "pump_leakage", setup.header, setup.cells)})
    gm_limits, pump_limits, pump_leakage = blocks["gm"], blocks["pump"], blocks["leakage"]
    limits = (max(gm_limits[0], pump_limits[0]), min(gm_limits[1], pump_limits[1]))
    lap("blocks")

    # BAND, VTUNE AND LOOP GAIN
    band, _ = loop_bench.pick_band_light(setup, target, sum(limits) / 2)
    # the controller's transconductor code for the band, so the loop runs as the product does
    gm_code = model_fit.rtl_gm_table()[band]
    # The transconductor's decks place the bias's static rows as one instance each with their solved draws, as the
    # ring's decks do. The linear range needs only the code, so it runs beside the tuning of the band.
    tuned = spice.side_by_side({
        "tune": lambda: loop_bench.tune_light(setup, band, target, ndiv, limits),
        "vlin": lambda: gm_bench.linear_range(corner, folder / "gm_transfer", setup.header, setup.cells, gm_code,
                                              lumped=setup.ring_rows())}, workers=2)
    (vtune, kv, ring, f_sorted, v_sorted), vlin = tuned["tune"], tuned["vlin"]
    kpd = ring.slope / (2 * math.pi * ring.frequency)
    e2e = gm_bench.end_to_end(corner, folder / "gm_end_to_end", setup.header, setup.cells, gm_code, ring.slope, target,
                              lumped=setup.ring_rows())
    reach, fc = capture_reach(kpd, e2e.kcp, 2 * math.pi * kv, vlin / e2e.ratio, rscale, cscale, target)
    levels = loop_bench.controls(band, gm_code, PUMP_CODE, ndiv, gm_on=True, pump_on=False)
    lap("tune")

    # PRESET
    preset = preset_ring(setup, levels, ring, vtune, kv, target)
    vtune, ring_start, crossings_free, sampler_delay = (preset.vtune, preset.start, preset.crossings_free,
                                                        preset.sampler_delay)
    divided, drift, preset_error, f_preset, f_free = (preset.divided, preset.drift, preset.error, preset.frequency,
                                                      preset.free_running)
    lap("preset")

    record = {"corner": corner.name, "ndiv": ndiv, "band": band, "gm_code": gm_code, "vtune_v": vtune,
              "kv_hz_per_v": kv, "kpd_v_per_rad": kpd, "end_to_end": vars(e2e),
              "limits_v": limits, "linear_range_v": vlin, "capture_reach_ppm": reach * 1e6, "crossover_hz": fc,
              "preset_error_ppm": preset_error * 1e6, "sampler_delay_s": sampler_delay,
              "pump_leakage_a": pump_leakage, "free_running_hz": f_free, "preset_drift_s": drift,
              "start_shunt_ohm": ring_start.shunt, "divided_s": divided, "sampled_level_v": ring.level,
              "preset_hz": f_preset}

    # FITTED RING AND THE MODEL'S LOCK TRANSIENT
    # The fit runs through the short tuning runs and is raised to the preset run's settled frequency. The long
    # runs last as many cycles as the model needs to meet the lock criterion from the same start, with margin.
    fit = split.fit_ring(v_sorted, f_sorted, vtune, ring.level, ring.low, ring.high, ring.slope, vdd)
    fit = split.fit_ring(v_sorted, f_sorted, vtune, ring.level, ring.low, ring.high, ring.slope, vdd,
                         shift=f_preset - fit.f0)
    osdi = behavioural.compile_models(folder / "osdi")
    model_errors, predicted = model_settle(setup, fit, e2e.kcp, vlin / e2e.ratio, osdi, SETTLE_LIMIT, period)
    if predicted is None:
        raise spice.SimulationError(f"the model does not meet the lock criterion within {SETTLE_LIMIT} cycles")
    cycles = args.cycles or min(math.ceil(SETTLE_MARGIN * predicted) + SETTLE_WINDOW // 2, SETTLE_LIMIT)
    record.update(fit=vars(fit), model_settle_errors_ps=(model_errors * 1e12).tolist(), model_settle_cycles=predicted,
                  cycles=cycles)
    lap("model")

    if args.whole:
        first = first_edge(crossings_free, PHASE_ERROR * period, sampler_delay, period, divided)
        figures = whole_deck(setup, levels, ring, vtune, first, target, cycles, record, ring_start)
        lap("whole")
    else:
        figures = split_run(setup, levels, ring, vtune, kv, fit, osdi, crossings_free, sampler_delay, target, cycles,
                            record, lap, ring_start)
    figures["large_step_gap_pct"] = 100 * large_step_gap(record["errors_ps"], model_errors * 1e12)
    figures["model_settle_cycles"] = predicted
    figures["run_cycles"] = cycles

    # LEAKAGE WITH THE LOOP OPEN
    # The split run has run it beside its in-situ runs; its CPU is moved out of theirs.
    if "vtune_leak_a" in record:
        leak = record["vtune_leak_a"]
        cpu["insitu"] -= record["leakage_cpu_s"]
        cpu["leakage"] = record["leakage_cpu_s"]
    else:
        leak = loop_bench.vtune_leakage(setup, levels, record["vtune_end_v"], LEAK_RUN)
        lap("leakage")
    record["cpu_s"] = cpu
    (folder / "loop.json").write_text(json.dumps(record, indent=1, default=float))

    locked = figures.pop("locked")
    # static error, spur and power are figures of a locked loop, so an unlocked run leaves them out and its rows fail
    print(f"locked = {int(locked)}")
    # model_agreement measures the gap between the two loops, so it is printed whenever the step ran
    if "step_error_pct" in figures:
        print(f"step_error_pct = {figures.pop('step_error_pct'):.4f}")
    for name in ("static_error_ps", "spur_dbc", "power_mw"):
        if locked and name in figures:
            print(f"{name} = {figures.pop(name):.4f}")
        figures.pop(name, None)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"vtune_leak_na = {abs(leak) * 1e9:.4f}")
    print(f"band_code = {band}")
    print(f"gm_code = {gm_code}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"kpd_v_per_rad = {kpd:.4f}")
    print(f"sampler_gain = {e2e.ratio:.4f}")
    print(f"kpd_kcp_ua_per_rad = {e2e.kpd_kcp * 1e6:.4f}")
    print(f"linear_range_v = {vlin:.4f}")
    print(f"capture_reach_ppm = {reach * 1e6:.1f}")
    print(f"preset_error_ppm = {abs(preset_error) * 1e6:.1f}")
    for name, seconds in cpu.items():
        print(f"ngspice_cpu_{name}_s = {seconds:.0f}")
    print(f"ngspice_cpu_s = {sum(cpu.values()):.0f}")

    if args.plot:
        from crobit import plots
        plots.lock_transient(record, corner.name, args.plot)
    return 0


@dataclasses.dataclass
class Preset:
    vtune: float
    start: object  # loop_bench.Start of the last preset run
    crossings_free: np.ndarray  # rising crossings of ph1 running free, up to the first sample and on its line
    sampler_delay: float  # reference edge to sampling instant
    divided: float  # first rising edge of div
    drift: float  # sampling error gained a cycle with vtune forced, s
    error: float  # share of the target
    frequency: float  # ring in lock, Hz
    free_running: float  # ring in the lead-in, Hz


def preset_ring(setup, levels, ring, vtune, kv, target):
    """vtune at which the whole deck's ring, sampled as in lock with vtune forced, runs within PRESET_TOLERANCE of
    the target, with the crossings and start that place the reference of later runs."""
    vdd, period = setup.corner.vdd, 1 / target
    # The transistor ring free-runs at the preset vtune through the lead-in of the long runs, then meets the
    # reference. The crossings before its first edge place the reference of the later runs, because they start
    # from the same operating point. A placement run only places the edge. Every later run samples the ring on its
    # rising crossing, as in lock, for PRESET_SAMPLES cycles with vtune forced, and the drift of the sampling error
    # from the second sample on gives the ring's frequency in lock, the sampler's and the window's kicks included.
    # A preset outside the tolerance takes another secant step, up to PRESET_ATTEMPTS runs that sample. A ring
    # more than COARSE_TOLERANCE off in its lead-in first takes steps on that free-running frequency, each with a
    # new placement run, because its sampling error would wrap round a period within the few samples of a run.
    edge, tried, ring_start, placed, sampled, coarse = LEAD_IN, [], None, False, 0, 0
    preset_initial = {VTUNE: vtune, C1_NODE: vtune, VR: ring.level, VS: ring.level}
    for attempt in range(PRESET_ATTEMPTS + COARSE_STEPS + 1):
        samples_wanted = PRESET_SAMPLES if placed else 1
        stop = edge + (samples_wanted - 1) * T_REF + PRESET_AFTER
        preset, ring_start = loop_bench.run_started(
            setup, f"preset{attempt}", stop, [f"v({SAMPLED})", f"v({SAMPLER})", "v(div)"],
            lambda shunt, kick: loop_bench.body(levels, edge, vtune_force=vtune, initial=preset_initial, shunt=shunt,
                                                kick=kick), start=ring_start)
        t_free, v_free = preset[:, 0], preset[:, 1]
        pulses = sampling_instants(t_free, preset[:, 2], vdd)
        pulses = pulses[pulses > edge]
        if pulses.size != samples_wanted:
            raise spice.SimulationError(f"the preset run sampled {pulses.size} times after its reference edge, "
                                        f"not {samples_wanted}")
        crossings = measure.crossings(t_free[t_free > 1.5e-9], v_free[t_free > 1.5e-9], ring.level, 1)
        sampler_delay = float(pulses[0] - edge)
        crossings_free = free_crossings(crossings, pulses[0], LEAD_IN + T_REF)
        f_free = 1 / free_line(crossings, pulses[0])[1]
        if abs(f_free / target - 1) > COARSE_TOLERANCE:
            if coarse == COARSE_STEPS:
                raise spice.SimulationError(f"the preset ring runs {(f_free / target - 1) * 1e6:.0f} ppm from "
                                            f"{target / 1e9:.4f} GHz in its lead-in after {coarse} coarse steps")
            vtune += (target - f_free) / kv
            preset_initial = {VTUNE: vtune, C1_NODE: vtune, VR: ring.level, VS: ring.level}
            edge, placed, coarse = LEAD_IN, False, coarse + 1
            continue
        if placed:
            _, errors = errors_of(t_free, v_free, preset[:, 2], ring.level, vdd, after=edge)
            drift = preset_drift(errors)
            preset_error = drift / T_REF
            f_preset = target * (1 + preset_error)
            sampled += 1
            if abs(preset_error) <= PRESET_TOLERANCE or sampled == PRESET_ATTEMPTS:
                break
            # later steps take the secant of the preset runs, because the ring deck's slope can be far off the
            # whole deck's on the steep part of a band (1.7 times at ss_hot on band 30)
            # a run that fell back to half the step limit reads the ring some hundred ppm off the runs before it
            # (470 against 510 ppm at ff_cold, N = 24, 0.6 mV lower), so the secant takes the last two runs at one
            # step limit, whose slope holds at the other
            tried.append((vtune, f_preset, ring_start.step))
            step_kv = kv
            pairs = [(a, b) for a, b in zip(tried[:-1], tried[1:]) if a[2] == b[2] and a[0] != b[0]]
            if pairs:
                (v_a, f_a, _), (v_b, f_b, _) = pairs[-1]
                secant = (f_b - f_a) / (v_b - v_a)
                step_kv = secant if secant > 0 else kv
            vtune += (target - f_preset) / step_kv
            preset_initial = {VTUNE: vtune, C1_NODE: vtune, VR: ring.level, VS: ring.level}
        edge, placed = first_edge(crossings_free, 0.0, sampler_delay, period), True
    if not placed or sampled == 0:
        raise spice.SimulationError("the preset ran out of runs before it sampled the ring")
    if abs(preset_error) > PRESET_TOLERANCE:
        raise spice.SimulationError(f"the preset ring runs {preset_error * 1e6:.0f} ppm from {target / 1e9:.4f} GHz, "
                                    f"outside {PRESET_TOLERANCE * 1e6:.0f} ppm")
    # the divider runs from its reset release whatever the reference does, so its first edge is the same in every
    # run that starts from the preset's operating point
    divided = measure.crossings(t_free, preset[:, 3], vdd / 2, 1)
    if divided.size == 0:
        raise spice.SimulationError("div did not rise in the last preset run")
    divided = float(divided[0])
    return Preset(vtune, ring_start, crossings_free, sampler_delay, divided, drift, preset_error, f_preset, f_free)


def on_channel(vtune, frequency, drift, gain, target):
    """(vtune, drift a cycle in s) where the ring runs on the target, from a preset at vtune whose ring ran at
    frequency and gained drift a cycle, on a local gain in Hz/V."""
    v_channel = vtune + (target - frequency) / gain
    return v_channel, drift + gain * (v_channel - vtune) / target * T_REF


def model_run(setup, fit, kcp, vlin, osdi, edges, first_error, vtune, name, pull=None):
    """Sampling errors of the model's loop around a fitted ring: behavioural sampler, the given Kcp and the
    linear range as the ring moves it at the sampler's input, and the filter at this corner. The ring is placed so
    that the first sample lands first_error after a rising crossing, with vtune and C1 starting at vtune. pull,
    {loss, kick, kick_last}, gives the ring the sampler's loss and pull over the behavioural track window."""
    corner, vdd = setup.corner, setup.corner.vdd
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    folder = setup.folder / "model"
    # the model's gate is open for the reference high phase less its pulse, so Gm = Kcp / duty
    gm = kcp / ((T_REF / 2 - 30e-12) / T_REF)
    run = dict(r=loop_bench.R_FILTER * rscale, c1=loop_bench.C1 * cscale, c2=loop_bench.C2 * cscale)
    vectors = ["v(ph1)", "v(xsspd.trk)"]
    reference = "vref ref_source 0 " + reference_pwl(vdd, edges)

    def simulate(label, stop, phase0, enabled, pull_terms):
        body = behavioural.loop_body(fit, vdd, reference, gm, vlin, vtune=vtune, phase0=phase0, enabled=enabled,
                                     pull=pull_terms, **run)
        control = [*behavioural.load_lines(osdi), "save " + " ".join(vectors),
                   f"tran 1e-12 {stop:.6e} 0 1e-12 uic", "wrdata wave.dat " + " ".join(vectors)]
        text = spice.deck(f"Crobit model loop, {label}", setup.header, behavioural.BLOCKS, body, control,
                          folder / label, corner=corner, mismatch_on=False)
        data = spice.run(text, folder / label, label, stop=stop).data()
        samples = measure.crossings(data[:, 0], data[:, 2], vdd / 4, -1)
        return data[:, 0], data[:, 1], data[:, 2], samples[samples > edges[0]]

    # the sampling instant with the loop open places the ring; until the loop acts it runs at f0 with no
    # excess phase, as split.rising_crossings assumes
    t, _, track, samples = simulate(f"{name}_calibration", edges[1] + 0.5e-9, 0.0, False, None)
    phase0 = (2 / 3 - fit.f0 * (samples[0] - first_error)) % 1
    pull_terms = None
    if pull is not None:
        # the ring reads the track window at half the supply
        opened = measure.crossings(t, track, vdd / 2, 1)
        closed = measure.crossings(t, track, vdd / 2, -1)
        closed = closed[closed > opened[0]]
        if opened.size == 0 or closed.size == 0:
            raise spice.SimulationError("the model's track window did not open and close in its calibration run")
        pull_terms = dict(pull, window=float(closed[0] - opened[0]))
    t, ph1, _, samples = simulate(name, edges[-1] + 0.5e-9, phase0, True, pull_terms)
    return measure.sampling_error(samples, t, ph1, fit.middle * vdd)


def model_step(setup, fit, kcp, vlin, target, osdi, edges_of_step, kv=None, pull=None, name="step"):
    """The model in lock and then given the slice's reference step. It gets MODEL_LEAD more cycles in lock, because
    it settles to its own static error from the first sample. kv replaces the fitted ring's gain at lock."""
    v_lock = float(fit.v0 + (target - fit.f0) / fit.kv)
    gain = float(fit.gain(v_lock)) if kv is None else kv
    lock_fit = dataclasses.replace(fit, f0=target, v0=v_lock, kv=gain, kv2=0.0, kv3=0.0)
    lead = 2e-9 + MODEL_LEAD * T_REF
    edges = np.concatenate([2e-9 + T_REF * np.arange(MODEL_LEAD), edges_of_step - edges_of_step[0] + lead])
    return model_run(setup, lock_fit, kcp, vlin, osdi, edges, 0.0, v_lock, name, pull=pull)[MODEL_LEAD:]


def model_settle(setup, fit, kcp, vlin, osdi, cycles, period):
    """The model from the settling run's preset and first error, and the count of samples after which it meets
    the lock criterion, or None."""
    edges = 2e-9 + T_REF * np.arange(cycles + 1)
    errors = model_run(setup, fit, kcp, vlin, osdi, edges, PHASE_ERROR * period, fit.v0, "settle")
    for count in range(SETTLE_WINDOW, errors.size + 1):
        if measure.settled(errors[:count], SETTLE_WINDOW, SETTLE_TOLERANCE).locked:
            return errors, count
    return errors, None


def step_gap(transistor, model, lock_cycles, step):
    """Largest gap between two responses to a step after lock_cycles samples in lock, as a share of the step.
    Each response is taken from its own mean before the step."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    count = min(transistor.size, model.size)
    if count < lock_cycles + 2 or lock_cycles < 1:
        raise ValueError(f"need at least {lock_cycles + 2} samples of each response and a cycle in lock")
    if not (np.all(np.isfinite(transistor[:count])) and np.all(np.isfinite(model[:count]))) or step == 0:
        raise ValueError("the responses must be finite and the step non-zero")
    normalise = [(r[lock_cycles:count] - r[:lock_cycles].mean()) / step for r in (transistor, model)]
    return float(np.max(np.abs(normalise[0] - normalise[1])))


def large_step_gap(errors, model):
    """Largest gap between two lock transients from the same first error, as a share of that error."""
    errors, model = np.asarray(errors, dtype=float), np.asarray(model, dtype=float)
    count = min(errors.size, model.size)
    if count < 2 or not (np.all(np.isfinite(errors[:count])) and np.all(np.isfinite(model[:count]))):
        raise ValueError("need two finite transients of at least two samples")
    if errors[0] == 0:
        raise ValueError("the transients start from no error")
    return float(np.max(np.abs(errors[:count] - model[:count])) / abs(errors[0]))




def preset_drift(errors):
    """Sampling error gained per reference cycle (s) over the samples of a preset run after its first, whose hold
    capacitor starts from the operating point rather than from the last sample. Positive when the ring runs fast."""
    errors = measure._array("errors", errors, 3)
    return float(np.polyfit(np.arange(errors.size - 1), errors[1:], 1)[0])






def split_run(setup, levels, ring, vtune, kv, fit, osdi, crossings_free, sampler_delay, target, cycles, record,
              lap, ring_start):
    vdd = setup.corner.vdd
    period = 1 / target
    load = behavioural.load_lines(osdi)
    middle = fit.middle * vdd
    initial = {VTUNE: vtune, C1_NODE: vtune, VR: middle, VS: middle}

    # CALIBRATION: sampling instants with the loop open
    start = 2e-9
    open_levels = dict(levels, gmen=0)
    leak = record["pump_leakage_a"]
    fine = dict(fine_step=loop_bench.MAX_STEP, fine_edge=start, fine_every=T_REF / 2)  # both edges of the reference
    top = split.split_top(fit, 0.0, pump_leakage=leak, **fine)
    data = loop_bench.run(setup, "calibration", start + 1.5e-9, [f"v({SAMPLER})"], lambda shunt, kick: loop_bench.body(
        open_levels, start, initial=initial, shunt=shunt, kick=kick, top=top), prefix=load, step=SPLIT_STEP,
        first_step=loop_bench.MAX_STEP)
    samples = sampling_instants(data[:, 0], data[:, 1], vdd)
    samples = samples[samples > start]
    if samples.size != 1:
        raise spice.SimulationError(f"the calibration run sampled {samples.size} times after its first edge, not once")

    # SETTLING RUN
    # The model's first rising crossing lies a fifth of a period before the first sample. The divider's edge is
    # placed on the reference edge, where the helper leaves it.
    ndiv = ndiv_of(levels)
    phase0 = (2 / 3 - fit.f0 * (samples[0] - PHASE_ERROR * period)) % 1
    top = split.split_top(fit, (fit.f0 * start) % ndiv, phase0, pump_leakage=leak, **fine)
    stop = start + (cycles + 0.6) * T_REF
    vectors = [f"v({SAMPLED})", f"v({SAMPLER})", f"v({VTUNE})", f"v({C1_NODE})", f"v({VR})", "v(div)", "v(act)"]
    data = loop_bench.run(setup, "settling", stop, vectors, lambda shunt, kick: loop_bench.body(
        levels, start, initial=initial, shunt=shunt, kick=kick, top=top), prefix=load, step=SPLIT_STEP,
        first_step=loop_bench.MAX_STEP)
    t = data[:, 0]
    samples, errors = errors_of(t, data[:, 1], data[:, 2], middle, vdd, after=start)
    lock, slips = judge_transient(errors, period)
    act_set = bool(np.max(data[t > start + T_REF / 2 + ACT_AFTER_CLEAR, 7]) > vdd / 2)
    last = t > t[-1] - T_REF
    end = {name: float(np.mean(data[last, k])) for name, k in ((VTUNE, 3), (C1_NODE, 4), (VR, 5))}
    record.update(errors_ps=(errors * 1e12).tolist(), settling_errors_ps=(errors * 1e12).tolist(),
                  settling_samples_ns=(samples * 1e9).tolist(), settling_static_ps=lock.static_error * 1e12,
                  settling_spread_ps=lock.spread * 1e12, settling_slips=slips, settling_act=act_set,
                  vtune_end_v=end[VTUNE])
    lap("settling")

    # EQUILIBRIUM OF THE TRANSISTOR LOOP
    # vtune where the transistor ring runs on the channel, from the preset run's frequency in lock, and the sampling
    # error at which the charge into vtune over a cycle, leakage included, is zero there. The in-situ runs hold
    # vtune at that value with the reference placed about the settling run's error, and the slice starts from the
    # zero that they give. At N = 24 the rest of the in-situ runs give the loop's own gain beside them.
    v_channel, drift = on_channel(vtune, record["preset_hz"], record["preset_drift_s"], float(fit.gain(vtune)),
                                  target)
    point = insitu.Point(setup, levels, v_channel, ring_start, crossings_free, sampler_delay, period, lock.static_error,
                         ring.level, drift, record["divided_s"])
    wanted = {name: job for name, job in insitu.jobs(point) if ndiv == INSITU_NDIV or name == insitu.GAIN_RUN}
    # the leakage run with both loops open needs only the settling run's end, so it runs beside them
    wanted[LEAK_RUN] = lambda: loop_bench.vtune_leakage(setup, levels, end[VTUNE], LEAK_RUN)
    runs = spice.side_by_side(wanted, workers=SLICE_WORKERS + 1)
    record["vtune_leak_a"] = runs.pop(LEAK_RUN)
    zero = insitu.charge_zero(point, runs[insitu.GAIN_RUN])
    gains = None
    if ndiv == INSITU_NDIV:
        gains = insitu.combine(point, runs, record["end_to_end"]["kpd_kcp"], float(fit.gain(v_channel)))
        record["insitu"] = dataclasses.asdict(gains)
    record.update(vtune_channel_v=v_channel, charge_zero_ps=zero * 1e12,
                  insitu_cpu_s={name: run.cpu_s for name, run in runs.items()})
    lap("insitu")
    # the leakage run's CPU, its retries included, is kept apart from the in-situ runs'
    record["leakage_cpu_s"] = insitu.run_cpu(setup.folder / LEAK_RUN, LEAK_RUN)

    # SLICE OF THE WHOLE TRANSISTOR DECK
    # The slice starts at that equilibrium, with its first reference edge on the divider's first edge as in lock,
    # and clr falls half a cycle later. Its first sample meets a hold capacitor and a transconductor started from
    # the operating point, so it is left out. The trend of the cycles ahead of the step shows whether the loop sits
    # at its own equilibrium. Where it does, the step response is read against the straight line through them;
    # where it does not, a twin of the same deck without the step runs after it and the response is the
    # difference of the two.
    first = first_edge(crossings_free, zero, sampler_delay, period, record["divided_s"])
    clear = first + T_REF / 2
    slice_initial = {VTUNE: v_channel, C1_NODE: v_channel, VR: ring.level, VS: ring.level}
    vectors = [f"v({SAMPLED})", f"v({SAMPLER})", f"v({VTUNE})", "v(out)", "i(vip)", "v(xtop.ph2)", "v(div)", "v(act)"]
    total = LOCK_CYCLES + STEP_CYCLES
    slice_stop = first + (total - 1) * T_REF + PHASE_STEP + 0.5e-9
    edges_of = {name: first + T_REF * np.arange(total + 1) + step * (np.arange(total + 1) >= LOCK_CYCLES)
                for name, step in (("slice", PHASE_STEP), ("twin", 0.0))}

    def slice_run(name):
        reference = "vref ref_source 0 " + reference_pwl(vdd, edges_of[name])
        data, _ = loop_bench.run_started(setup, name, slice_stop, vectors, lambda shunt, kick: loop_bench.body(
            levels, 1.0, initial=slice_initial, shunt=shunt, kick=kick, reference=reference, clear_until=clear),
            start=ring_start)
        t = data[:, 0]
        samples, errors = errors_of(t, data[:, 1], data[:, 2], ring.level, vdd, after=first)
        if errors.size < total:
            raise spice.SimulationError(f"the {name} sampled {errors.size} times, fewer than {total}")
        counts = ring_counts(t[t > first - T_REF / 2], data[t > first - T_REF / 2, 6],
                             data[t > first - T_REF / 2, 7], ring.level, vdd)
        act = bool(np.max(data[t > clear + ACT_AFTER_CLEAR, 8]) > vdd / 2)
        return t, data, samples[:total], errors[:total], counts, act

    t, data, samples, errors, counts, act_slice = slice_run("slice")
    trend = slice_trend(errors)
    before = np.arange(total)
    runs_slice = {"slice": counts}
    if abs(trend.slope) <= TREND_LIMIT:
        response = errors - (trend.value + trend.slope * (before - TREND_FROM))
        twin_act = False
    else:
        _, _, _, errors_twin, counts_twin, twin_act = slice_run("twin")
        runs_slice["twin"] = counts_twin
        response = errors - errors_twin
        response = response - np.mean(response[TREND_FROM:LOCK_CYCLES])
        record["twin_errors_ps"] = (errors_twin * 1e12).tolist()
    after = response[LOCK_CYCLES:]
    # the delayed reference samples later, so the error jumps up by the step and the loop must bring it back down
    decay = measure.step_decay(after)
    correction = bool(after[0] > 0 and decay.rate > decay.error)
    count_ok = all(c.size >= total - 2 and np.all(c[1:] == ndiv) for c in runs_slice.values())
    static = float(np.mean(errors[TREND_FROM:LOCK_CYCLES]))
    # spur and power over the cycles ahead of the step
    t0 = samples[TREND_FROM]
    spur = measure.spur_dbc(t, data[:, 4], F_REF, target, t0, LOCK_CYCLES - TREND_FROM)
    power = measure.supply_power(t, data[:, 5], vdd, t0, t0 + (LOCK_CYCLES - TREND_FROM) * T_REF)
    record.update(slice_errors_ps=(errors * 1e12).tolist(), slice_samples_ns=(samples * 1e9).tolist(),
                  slice_counts=counts.tolist(), slice_response_ps=(response * 1e12).tolist(),
                  slice_trend_ps=trend.slope * 1e12, slice_trend_error_ps=trend.error * 1e12,
                  slice_decay=decay.rate, slice_decay_error=decay.error, slice_correction=correction,
                  slice_act=act_slice or twin_act, slice_first_edge_s=first)
    lap("slice")

    figures = {}
    if ndiv == INSITU_NDIV:
        # model_agreement is judged on the model of record, whose Kpd·Kcp and Kv come from the block benches as in
        # the model bench. The model on the in-situ figures is printed beside it as the check on those figures.
        e2e = record["end_to_end"]
        vlin = record["linear_range_v"] / e2e["ratio"]
        edges = edges_of["slice"][TREND_FROM:total]
        pull = {"loss": 0.0, "kick": gains.kick_own, "kick_last": gains.kick_last}
        models = spice.side_by_side({
            "insitu": lambda: model_step(setup, fit, e2e["kcp"] * gains.ratios["kpd_kcp"], vlin, target, osdi, edges,
                                         kv=gains.kv, pull=pull, name="step_insitu"),
            "e2e": lambda: model_step(setup, fit, e2e["kcp"], vlin, target, osdi, edges)})
        lead = LOCK_CYCLES - TREND_FROM
        for label, model in models.items():
            gap = step_gap(response[TREND_FROM:], model, lead, PHASE_STEP)
            model_decay = measure.step_decay(model[lead:lead + STEP_CYCLES] - np.mean(model[:lead]))
            suffix = "" if label == "e2e" else "_insitu"
            record.update({f"model_errors{suffix}_ps": (model * 1e12).tolist(), f"step_gap{suffix}": gap,
                           f"model_decay{suffix}": model_decay.rate})
            figures[f"step_error{suffix}_pct"] = 100 * gap
            figures[f"model_decay{suffix}_per_cycle"] = model_decay.rate
        lap("model_step")
        figures |= {"kpd_kcp_insitu_ua_per_rad": gains.kpd_kcp * 1e6, "kv_insitu_ghz_per_v": gains.kv / 1e9,
                    "sampler_loss_ps": gains.loss * 1e12, "sampler_kick_gain": gains.kick_gain,
                    "sampler_kick_own": gains.kick_own, "sampler_pull_share": gains.pull_share,
                    "loop_correction_insitu": gains.correction,
                    **{f"insitu_ratio_{name}": value for name, value in gains.ratios.items()}}

    locked = (lock.locked and slips == 0 and not act_set and not (act_slice or twin_act) and correction and count_ok
              and abs(static) < period / 4)
    figures |= {"locked": locked, "spur_dbc": spur, "power_mw": power * 1e3,
                "slice_trend_ps_per_cycle": trend.slope * 1e12, "slice_trend_error_ps": trend.error * 1e12,
                "charge_zero_ps": zero * 1e12, "slice_static_ps": static * 1e12, "slice_twin": float("twin" in runs_slice),
                "slice_act": float(act_slice or twin_act),
                "settling_static_error_ps": abs(lock.static_error) * 1e12, "settling_spread_ps": lock.spread * 1e12,
                "settling_first_error_ps": record["settling_errors_ps"][0], "cycle_slips": slips,
                "slice_jump_ps": after[0] * 1e12, "slice_final_ps": after[-1] * 1e12,
                "slice_decay_per_cycle": decay.rate, "slice_decay_error": decay.error,
                "divider_count_min": float(min(c[1:].min() for c in runs_slice.values())),
                "divider_count_max": float(max(c[1:].max() for c in runs_slice.values()))}
    # the static error is a figure of a loop at its own equilibrium, so a slice still moving leaves it out
    if abs(trend.slope) <= TREND_LIMIT:
        figures["static_error_ps"] = abs(static) * 1e12
    return figures


@dataclasses.dataclass(frozen=True)
class Trend:
    slope: float  # s a cycle
    value: float  # s, at the first cycle of the fit
    error: float  # standard error of the slope, s a cycle


def slice_trend(errors, first=None, stop=None):
    """Straight line through the sampling errors from TREND_FROM up to the step, with its slope's standard error."""
    first = TREND_FROM if first is None else first
    stop = LOCK_CYCLES if stop is None else stop
    errors = measure._array("errors", errors, stop)
    y = errors[first:stop]
    if y.size < 3:
        raise ValueError(f"a trend needs three cycles ahead of the step, not {y.size}")
    x = np.arange(y.size, dtype=float)
    slope, value = np.polyfit(x, y, 1)
    residual = y - (value + slope * x)
    error = math.sqrt(float(np.sum(residual**2)) / (y.size - 2) / float(np.sum((x - x.mean())**2)))
    return Trend(float(slope), float(value), error)


def judge_transient(errors, period):
    """The lock criterion and the count of cycle slips of a transient that starts a fifth of a period out."""
    if abs(errors[0] / period - PHASE_ERROR) > 0.02:
        raise spice.SimulationError(f"the first sample lies {errors[0] * 1e12:.2f} ps from its crossing, not "
                                    f"{PHASE_ERROR} of a period")
    lock = measure.settled(errors, SETTLE_WINDOW, SETTLE_TOLERANCE)
    return lock, int(np.sum(np.abs(np.diff(errors)) > period / 4))


def ndiv_of(levels):
    return sum(levels[f"p{bit}"] << bit for bit in range(5))


def whole_deck(setup, levels, ring, vtune, first, target, cycles, record, ring_start):
    """The whole transistor deck from the preset, its first sample a fifth of a period after a crossing."""
    vdd, period = setup.corner.vdd, 1 / target
    stop = first + (cycles + 0.6) * T_REF
    initial = {VTUNE: vtune, C1_NODE: vtune, VR: ring.level, VS: ring.level}
    vectors = [f"v({SAMPLED})", f"v({SAMPLER})", f"v({VTUNE})", "v(out)", "i(vip)", "v(act)"]
    data, _ = loop_bench.run_started(setup, "whole", stop, vectors, lambda shunt, kick: loop_bench.body(
        levels, first, initial=initial, shunt=shunt, kick=kick), start=ring_start)
    t = data[:, 0]
    samples, errors = errors_of(t, data[:, 1], data[:, 2], ring.level, vdd, after=first)
    lock, slips = judge_transient(errors, period)
    act_set = bool(np.max(data[t > first + T_REF / 2 + ACT_AFTER_CLEAR, 6]) > vdd / 2)
    # the run's own end: the trend of its last lock window, which must lie within TREND_LIMIT for its error to be
    # the loop's static error
    trend = slice_trend(errors, errors.size - SETTLE_WINDOW, errors.size)
    t0 = samples[-SETTLE_WINDOW]
    spur = measure.spur_dbc(t, data[:, 4], F_REF, target, t0, SETTLE_WINDOW - 1)
    power = measure.supply_power(t, data[:, 5], vdd, t0, t0 + (SETTLE_WINDOW - 1) * T_REF)
    record.update(errors_ps=(errors * 1e12).tolist(), samples_ns=(samples * 1e9).tolist(),
                  vtune_end_v=float(np.mean(data[t > t[-1] - T_REF, 3])), locked=bool(lock.locked))
    locked = lock.locked and slips == 0 and not act_set
    return {"locked": locked, "static_error_ps": abs(lock.static_error) * 1e12, "spur_dbc": spur,
            "end_trend_ps_per_cycle": trend.slope * 1e12, "end_trend_error_ps": trend.error * 1e12,
            "act_set": float(act_set),
            "power_mw": power * 1e3, "first_error_ps": errors[0] * 1e12, "final_error_ps": abs(errors[-1]) * 1e12,
            "error_spread_ps": lock.spread * 1e12, "cycle_slips": slips}


if __name__ == "__main__":
    sys.exit(main())
