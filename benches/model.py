"""The model at one corner: block runs on the transistor schematic, the fits, the phase step on the band of every
channel, lock from reset on every channel with the shipped controller, and the jitter estimate at 6.0 GHz."""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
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
STEP_CYCLES = 150  # after it, enough to pass the settling check of step_response
STEP_MAX = 2e-12  # 0.2 to 0.6% on the first samples against 0.1 ps, far under the rows' margins
FIRST_EDGE = 2e-9

# LOCK FROM RESET
ACT_NARROW, ACT_WIDE = 80e-12, 350e-12  # design values of crobit_pump_beh, not measured here
LOCK_CYCLES = 1000  # 4 us, so a lock later than the 3 us row is still timed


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

    def band_fit(self, band):
        return self.form.band_fit(band, self.shape(self.form.band_frequency(band)))


class Clock:
    """CPU of this process and its children by part."""

    def __init__(self):
        self.parts = {}
        self.last = self.now()

    @staticmethod
    def now():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.now()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.last
        self.last = now


# BLOCK RUNS AND FITS

def ring_points(limits, vdd):
    """Bands 8 and 28, near both ends of the channels, at both limits and mid vtune, and band 0 and the other
    band bits alone at mid vtune."""
    low, high = limits
    middle = vdd / 2
    points = [(band, v) for band in (8, 28) for v in (low, middle, high)]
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
    points = ring_bench.sweep(corner, sweep_folder, header, cells, grid)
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
    charges, _ = pump_bench.comparisons(corner, folder / "pump_zone", header, cells, model_fit.ZONE_ERRORS, 1e-9,
                                        name="zone")
    zone = model_fit.dead_zone_from_charges(model_fit.ZONE_ERRORS, charges)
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
    fit = fits.band_fit(band)
    gain = float(fit.gain(vtune))
    locked = dataclasses.replace(fit, f0=target, v0=vtune, kv=gain, kv2=0.0, kv3=0.0)
    code = fits.gm_table[band]
    # the rising slope at the crossing over 2πf
    kpd = fit.swing * corner.vdd * fit.sharp / math.tanh(fit.sharp)
    return {"band": band, "vtune": vtune, "fit": locked, "gm_code": code, "kcp": fits.kcp[code], "kv_hz": gain,
            "kpd": kpd}


def step_run(corner, folder, header, osdi, channel, vlin):
    vdd = corner.vdd
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    fit, target = channel["fit"], channel["fit"].f0
    vectors = ["v(ph1)", "v(xsspd.trk)"]

    def simulate(name, reference, stop, phase0, enabled):
        body = behavioural.loop_body(fit, vdd, reference, model_fit.model_gm(channel["kcp"]), vlin,
                                     R_FILTER * rscale, C1 * cscale, C2 * cscale, channel["vtune"], phase0=phase0,
                                     enabled=enabled)
        control = [*behavioural.load_lines(osdi), "save " + " ".join(vectors),
                   f"tran {STEP_MAX:.3e} {stop:.6e} 0 {STEP_MAX:.3e} uic", "wrdata wave.dat " + " ".join(vectors)]
        text = spice.deck(f"Crobit model phase step, {name}", header, behavioural.BLOCKS, body, control,
                          folder / name, corner=corner, mismatch_on=False)
        data = spice.run(text, folder / name, name, stop=stop).data()
        return data[:, 0], data[:, 1], data[:, 2]

    # sampling instant with the loop open, then the ring placed on it
    cycles = STEP_LEAD + STEP_CYCLES
    calibration = model_loop.reference(vdd, FIRST_EDGE, 2)
    t, _, track = simulate("calibration", calibration, FIRST_EDGE + 1.5 * T_REF, 0.0, False)
    samples = measure.crossings(t, track, 0.5, -1)
    samples = samples[samples > FIRST_EDGE - T_REF / 2]
    if samples.size < 1:
        raise spice.SimulationError(f"{folder}: the open loop never sampled")
    phase0 = (2 / 3 - target * samples[0]) % 1
    reference = model_loop.reference(vdd, FIRST_EDGE, cycles + 1, STEP_LEAD, PHASE_STEP)
    stop = FIRST_EDGE + (cycles - 0.5) * T_REF
    t, ph1, track = simulate("step", reference, stop, phase0, True)
    samples = measure.crossings(t, track, 0.5, -1)
    samples = samples[samples > FIRST_EDGE - T_REF / 2]
    if samples.size != cycles:
        raise spice.SimulationError(f"{folder}: {samples.size} samples for {cycles} reference edges")
    errors = measure.sampling_error(samples, t, ph1, fit.middle * vdd)
    if np.max(np.abs(errors)) > 0.1 / target:
        raise spice.SimulationError(f"{folder}: the loop left its lock point by {np.max(np.abs(errors)) * 1e12:.1f} ps")
    return model_loop.step_response(errors, STEP_LEAD, PHASE_STEP, T_REF)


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


def lock_run(case, corner, folder, header, library, osdi, fits):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    edges = logic.reference_edges(case)
    program, addresses = logic.register_program(case, edges)
    (folder / "program.txt").write_text(program)
    stop = edges[case.cycles]
    dump = " ".join("d" + name for name in logic.OUTPUTS) + " dref ddiv dact"
    control = [*behavioural.load_lines(osdi), "save v(vtune)",
               f"tran 1n {stop:.6e} 0 {logic.MAX_STEP:.3e} uic",
               f"eprvcd {dump} > logic.vcd", "wrdata wave.dat v(vtune)"]
    cells = folder / "blocks.sp"
    cells.write_text(f'.include "{behavioural.BLOCKS}"\n.include "{logic.HELPER}"\n.include "{FIT_BLOCKS}"\n')
    body, band = lock_body(case, corner, library, folder / "program.txt", edges, fits)
    text = spice.deck(f"Crobit model lock from reset, {case.name}", header, cells, body, control, folder,
                      corner=corner, mismatch_on=False)
    vcd = folder / "logic.vcd"
    vcd.unlink(missing_ok=True)
    spice.run(text, folder, case.name, stop=stop)
    if not vcd.exists():
        raise spice.SimulationError(f"{case.name}: ngspice wrote no event dump")
    cycles = Cycles(read_vcd(vcd.read_text()), edges[:case.cycles] + T_REF / 4, addresses)
    status = cycles.status()
    release = 0.5 * (edges[logic.RESET_CYCLES] + edges[logic.RESET_CYCLES + 1])
    time = model_fit.lock_time(status["locked"], edges[:case.cycles], release)
    read, words = cycles.register(logic.ADDRESS["BAND"])
    chosen = (int(words[-1] & 31), int(words[-1] >> 5 & 15)) if read.size else (None, None)
    return {"lock_time_s": time, "band": chosen[0], "gm_code": chosen[1], "band_predicted": band,
            "cal_fail": int(np.max(status["cal_fail"])), "lost": int(np.max(status["lost"]))}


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

    # BANDWIDTH AND PEAKING
    steps, loops = {}, {}
    try:
        for ndiv in channels:
            loops[ndiv] = channel_loop(fits, ndiv, corner)
            steps[ndiv] = step_run(corner, folder / "step" / f"n{ndiv}", header, osdi, loops[ndiv], fits.vlin)
            print(f"# N = {ndiv}: band {loops[ndiv]['band']}, code {loops[ndiv]['gm_code']}, "
                  f"bandwidth {steps[ndiv].bandwidth / 1e6:.3f} MHz, peaking {steps[ndiv].peaking:.3f} dB", flush=True)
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
    locks = {}
    try:
        library = logic.build_logic(folder / "verilated")
        for ndiv in channels:
            case = logic.Case(f"lock_n{ndiv}", ndiv=ndiv, cycles=LOCK_CYCLES)
            locks[ndiv] = lock_run(case, corner, folder / "lock" / case.name, header, library, osdi, fits)
            print(f"# N = {ndiv}: locked after {locks[ndiv]['lock_time_s'] * 1e6:.3f} us on band "
                  f"{locks[ndiv]['band']}, code {locks[ndiv]['gm_code']}", flush=True)
        record["locks"] = locks
        slowest = model_fit.worst_of({n: lock["lock_time_s"] for n, lock in locks.items()}, "max")
        print(f"lock_time_us = {slowest[1] * 1e6:.4f}")
        print(f"lock_time_channel = {slowest[0]}")
    except (RuntimeError, ValueError, TraceError, OSError, spice.SimulationError) as error:
        record["locks"] = locks
        print(f"error: lock from reset failed: {error}", file=sys.stderr)
        missing.append("lock_time")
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
    for name, seconds in clock.parts.items():
        print(f"cpu_{name}_s = {seconds:.0f}")
    print(f"cpu_s = {sum(clock.parts.values()):.0f}")
    record["cpu_s"] = clock.parts
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    if missing:
        print(f"error: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
