"""Closed sampling loop at N x 250 MHz on the transistor schematic."""

import argparse
import dataclasses
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from crobit import ROOT, corners, gm_bench, loop_bench, measure, netlist, pump_bench, spice
from crobit.loop_bench import C1_NODE, F_REF, SAMPLED, SAMPLER, T_REF, VR, VS, VTUNE

PHASE_ERROR = 0.22  # of a VCO period, at the first sample
SETTLE_WINDOW = 16  # reference cycles
SETTLE_TOLERANCE = 1.0e-12
SPUR_CYCLES = 32
PUMP_CODE = 3
RING_SETTLE = 40e-9
PRESET_TOLERANCE = 0.6e-3
CLOSED_NS = {24: 200, 12: 240}


@dataclasses.dataclass
class Setup:
    corner: corners.Corner
    folder: Path
    header: Path
    cells: Path

    def deck(self, title, body, control, seed=None):
        return spice.deck(title, self.header, self.cells, body, control, self.folder, corner=self.corner, seed=seed)


def sampling_instants(t, pulse, vdd):
    """The sampler opens on the falling edge of its pulse."""
    return measure.crossings(t, pulse, vdd / 2, -1)


def closed_loop(setup, levels, ref_delay, initial, stop, name):
    vectors = [f"v({SAMPLED})", f"v({SAMPLER})", "v(out)", f"v({VTUNE})", "i(vip)"]
    return loop_bench.run(setup, name, stop, vectors, lambda shunt, kick: loop_bench.body(levels, ref_delay, initial=initial, shunt=shunt, kick=kick))


def errors_of(data, level, vdd):
    t = data[:, 0]
    samples = sampling_instants(t, data[:, 2], vdd)
    samples = samples[samples > t[0] + 0.5e-9]
    return samples, measure.sampling_error(samples, t, data[:, 1], level)


def vtune_leakage(setup, levels, vtune, name, stop=3e-9):
    """Net current into vtune with both loops open, in the lock state: vtune is held by a source, the ring runs, the
    pump is disabled and the reference stays low, so the transconductor is gated off as between its windows."""
    data = loop_bench.run(setup, name, stop, ["i(vsense)"], lambda shunt, kick: loop_bench.body(
        levels, 1.0, initial={VTUNE: vtune, C1_NODE: vtune}, shunt=shunt, kick=kick) + f"vhold hold 0 {vtune:.6f}\nvsense hold {VTUNE} 0\n")
    t, i = data[:, 0], data[:, 1]
    keep = t > stop / 2
    # the source current flows from hold into vtune, so it is what the node leaks away
    return float(np.sum((i[keep][1:] + i[keep][:-1]) * np.diff(t[keep])) / 2 / (t[keep][-1] - t[keep][0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", 24)))
    parser.add_argument("--closed-ns", type=float, default=None, help="closed-loop time after the ring settles")
    parser.add_argument("--plot")
    args = parser.parse_args()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    corner = corners.corner(args.corner)
    ndiv, vdd = args.ndiv, corner.vdd
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / f"{corner.name}_n{ndiv}")
    folder.mkdir(parents=True, exist_ok=True)
    setup = Setup(corner, folder, corners.header_path(corner, folder), netlist.netlist_path(folder))
    target = ndiv * F_REF
    period = 1 / target

    # VTUNE LIMITS
    gm_limits = gm_bench.compliance(corner, folder / "gm_compliance", setup.header, setup.cells)
    pump_limits = pump_bench.compliance(corner, folder / "pump_compliance", setup.header, setup.cells)
    limits = (max(gm_limits[0], pump_limits[0]), min(gm_limits[1], pump_limits[1]))

    # BAND, VTUNE AND LOOP GAIN
    band, searched = loop_bench.pick_band(setup, target, ndiv, sum(limits) / 2)
    vtune, kv, ring, *_ = loop_bench.tune(setup, band, target, ndiv, limits, searched[band])
    kpd = ring.slope / (2 * math.pi * ring.frequency)
    kcp_full = gm_bench.transconductance(corner, folder / "gm_kcp", setup.header, setup.cells, 15)
    gm_code, kcp_needed = loop_bench.loop_gain_code(kpd, kv, {code: kcp_full * code / 15 for code in range(16)},
                                                    corner.params["rscale"])

    levels = loop_bench.controls(band, gm_code, PUMP_CODE, ndiv, gm_on=True, pump_on=False)

    # SETTLED FREQUENCY AND THE FIRST SAMPLE
    # The reference stays low for the first RING_SETTLE, so the transconductor is gated off while the ring's bias
    # filter and band plates settle from the operating point; the short runs above read about 0.5% fast.
    def probe(vtune_now, name):
        initial = {VTUNE: vtune_now, C1_NODE: vtune_now, VR: ring.level, VS: ring.level}
        data = closed_loop(setup, levels, RING_SETTLE + 0.5e-9, initial, RING_SETTLE + 3e-9, name)
        t = data[:, 0]
        keep = (t > RING_SETTLE / 2) & (t < RING_SETTLE)
        settled = measure.frequency(t[keep], data[keep, 1], ring.level)
        samples = sampling_instants(t, data[:, 2], vdd)
        first = measure.sampling_error(samples[:1], t, data[:, 1], ring.level)[0]
        return settled, first, initial

    settled, first, initial = probe(vtune, "probe_tune")
    vtune += (target - settled) / kv
    settled, first, initial = probe(vtune, "probe_phase")
    if abs(settled / target - 1) > PRESET_TOLERANCE:
        raise spice.SimulationError(f"the preset ring runs at {settled / 1e9:.5f} GHz, not within "
                                    f"{PRESET_TOLERANCE:.1e} of {target / 1e9:.4f} GHz")
    ref_delay = RING_SETTLE + 0.5e-9 + (PHASE_ERROR * period - first) % period

    # SETTLING RUN
    stop = RING_SETTLE + (args.closed_ns or CLOSED_NS[ndiv]) * 1e-9
    data = closed_loop(setup, levels, ref_delay, initial, stop, "closed")
    t = data[:, 0]
    samples, errors = errors_of(data, ring.level, vdd)
    if abs(errors[0]) < period / 5:
        raise spice.SimulationError(f"the first sample lies {errors[0] * 1e12:.2f} ps from its crossing, "
                                    f"less than a fifth of a VCO period")
    lock = measure.settled(errors, SETTLE_WINDOW, SETTLE_TOLERANCE)
    slips = int(np.sum(np.abs(np.diff(errors)) > period / 4))
    locked = lock.locked and slips == 0

    # SPUR AND POWER OVER THE LAST WHOLE REFERENCE CYCLES
    t0 = t[-1] - SPUR_CYCLES * T_REF
    t0 = samples[samples <= t0][-1] if np.any(samples <= t0) else t0
    spur = measure.spur_dbc(t, data[:, 3], F_REF, target, t0, SPUR_CYCLES)
    power = measure.supply_power(t, data[:, 5], vdd, t0, t0 + SPUR_CYCLES * T_REF)

    # LEAKAGE WITH THE LOOP OPEN
    leak = vtune_leakage(setup, levels, float(data[-1, 4]), "leak")

    record = {"corner": corner.name, "ndiv": ndiv, "band": band, "gm_code": gm_code, "vtune_v": vtune,
              "kv_hz_per_v": kv, "kpd_v_per_rad": kpd, "kcp_needed": kcp_needed, "kcp_full": kcp_full,
              "limits_v": limits, "first_error_ps": errors[0] * 1e12, "locked": bool(locked),
              "spur_dbc": spur, "power_mw": power * 1e3, "static_error_ps": lock.static_error * 1e12,
              "errors_ps": (errors * 1e12).tolist(), "samples_ns": (samples * 1e9).tolist(),
              "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started}
    (folder / "loop.json").write_text(json.dumps(record, indent=1))

    # static error, spur and power are figures of a locked loop, so an unlocked run leaves them out and its rows fail
    print(f"locked = {int(locked)}")
    if locked:
        print(f"static_error_ps = {abs(lock.static_error) * 1e12:.4f}")
        print(f"spur_dbc = {spur:.3f}")
        print(f"power_mw = {power * 1e3:.4f}")
    print(f"final_error_ps = {abs(errors[-1]) * 1e12:.4f}")
    print(f"error_spread_ps = {lock.spread * 1e12:.4f}")
    print(f"cycle_slips = {slips}")
    print(f"vtune_leak_na = {abs(leak) * 1e9:.4f}")
    print(f"band_code = {band}")
    print(f"gm_code = {gm_code}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"kpd_v_per_rad = {kpd:.4f}")
    print(f"initial_error_ps = {record['first_error_ps']:.3f}")
    print(f"preset_error_ppm = {(settled / target - 1) * 1e6:.1f}")
    print(f"ngspice_cpu_s = {record['cpu_s']:.0f}")

    if args.plot:
        from crobit import plots
        plots.lock_transient(record, corner.name, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
