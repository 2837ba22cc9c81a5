"""Closed-loop bandwidth on the transistor loop's own gain at one corner: Kpd·Kcp and Kv measured on the whole deck
with vtune forced where the ring runs on the channel, on the first band of each transconductor code."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from benches.loop import on_channel, preset_ring
from crobit import ROOT, corners, gm_bench, insitu, loop_bench, loopeq, measure, model_fit, netlist, pump_bench, spice
from crobit.loop_bench import C1_NODE, F_REF, PUMP_CODE, VTUNE

DELAY = 1e-9  # charge delivery after the sample
WORKERS = 3  # points side by side
SEARCH_WORKERS = 6  # whole-deck runs of the band search at once
VMID = "xtop.vmid"
VMID_STOP = 1e-9
# the slowest band that a search reads runs at about 2.7 GHz at ss_hot, whose free run needs more than the 1.7 ns
# that a 2.5 ns run leaves after its start to give three crossings at its mean
SEARCH_STOP = 3e-9
# the divider's ratio in every search run, so that a band's run does not depend on which search asks for it first
SEARCH_NDIV = 18
RUNS = ("insitu_gain", "insitu_kv_low", "insitu_kv_high")


# POINTS

def code_runs(table):
    """[(first band, last band)] of each run of adjacent bands with one code, from {band: code}."""
    bands = sorted(table)
    if not bands or bands != list(range(len(bands))):
        raise ValueError("the table must give a code for every band from 0 up")
    runs, first = [], 0
    for band in bands[1:]:
        if table[band] != table[band - 1]:
            runs.append((first, band - 1))
            first = band
    return [*runs, (first, bands[-1])]


def points_of(bands, table, last=False):
    """Channels to measure, from {N: band} and the controller's {band: code}: on each run of one code, the lowest
    band that holds a channel, and with last also the highest, each with its lowest channel. The lowest channel
    lies on the lowest band of all, so it is always among them."""
    if not bands:
        raise ValueError("no channel has a band")
    held = {}
    for ndiv, band in sorted(bands.items()):
        if band not in table:
            raise ValueError(f"band {band} of N = {ndiv} has no code in the table")
        held.setdefault(band, ndiv)
    chosen = set()
    for first, final in code_runs(table):
        inside = [band for band in held if first <= band <= final]
        if inside:
            chosen.add(held[min(inside)])
            if last:
                chosen.add(held[max(inside)])
    return sorted(chosen)


# FIGURES

def loop_figures(kpd_kcp, kv, corner):
    """(closed-loop bandwidth in Hz, peaking in dB) of Kpd·Kcp (A/rad) and Kv (Hz/V) with the filter at the
    corner."""
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    # Kpd·Kcp is measured as one figure, so it enters as Kpd with Kcp at one
    loop = loopeq.from_parts(kpd_kcp, 1.0, 2 * math.pi * kv, loop_bench.R_FILTER * rscale, loop_bench.C1 * cscale,
                             loop_bench.C2 * cscale, DELAY)
    return loopeq.bandwidth(loop), loopeq.peaking(loop)


def folder_cpu(folder):
    """ngspice CPU of every run under folder, retries included, from the cpu.txt that crobit.spice writes."""
    total = 0.0
    for path in Path(folder).rglob("cpu.txt"):
        for line in path.read_text().split("\n"):
            if line.strip():
                _, seconds = line.split()
                total += float(seconds)
    return total


# BAND SEARCH ON THE WHOLE DECK
# The controller searches with vtune preset to vmid and counts the divided cycles of the whole ring. The ring's own
# deck, which the loop bench searches on, places other draws (they are keyed by the flattened name) and an inverter
# in place of the divider. At the same vtune its ring ran 3 to 6 % faster than the whole deck's at tt, and its picks
# locked up to 0.17 V above vmid, where the tuning curve flattens.

def vmid_level(setup):
    """(vmid of the whole deck's bias, where the preset holds vtune through the search, and the run's Start)."""
    vdd = setup.corner.vdd
    levels = loop_bench.controls(16, 8, 0, 18, gm_on=False, pump_on=False)
    data, start = loop_bench.run_started(setup, "vmid", VMID_STOP, [f"v({VMID})"], lambda shunt, kick: loop_bench.body(
        levels, 1.0, vtune_force=vdd / 2, initial={VTUNE: vdd / 2, C1_NODE: vdd / 2}, shunt=shunt, kick=kick))
    level = float(data[data[:, 0] > VMID_STOP / 2, 1].mean())
    if not 0.25 * vdd < level < 0.75 * vdd:
        raise spice.SimulationError(f"vmid reads {level:.4f} V at a supply of {vdd} V")
    return level, start


class WholeBands:
    """Frequency of each band on the whole deck with vtune forced at vmid, each band run once whatever the number
    of searches that read it, at most workers runs at once. Each run is tried first from the start of the vmid
    run, whose operating point differs only in the band bits, because the first operating point of a whole-deck
    run fails at ss_hot and ff_cold from most starts (note on the loop bench's run time)."""

    def __init__(self, setup, vmid, start, workers=SEARCH_WORKERS):
        self.setup, self.vmid, self.start = setup, vmid, start
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
        self.runs, self.lock = {}, threading.Lock()

    def frequency(self, band):
        with self.lock:
            if band not in self.runs:
                self.runs[band] = self.pool.submit(loop_bench.free_run, self.setup, band, self.vmid, SEARCH_NDIV,
                                                   f"search{band:02d}", SEARCH_STOP, start=self.start)
            run = self.runs[band]
        return run.result().frequency

    def measured(self):
        return {band: run.result().frequency for band, run in sorted(self.runs.items())}


def search_bands(setup, vmid, start, channels, workers=SEARCH_WORKERS):
    """({N: band} of the controller's search on the whole deck at vmid, {band: frequency} of the bands read)."""
    bands = WholeBands(setup, vmid, start, workers)
    try:
        picks = spice.side_by_side({ndiv: lambda ndiv=ndiv: loop_bench.search(bands.frequency, ndiv * F_REF)
                                    for ndiv in channels}, workers=len(channels))
        return picks, bands.measured()
    finally:
        bands.pool.shutdown()


# RUNS

@dataclasses.dataclass
class Result:
    ndiv: int
    band: int
    gm_code: int
    vtune: float  # where the ring runs on the channel
    preset_error: float  # share of the channel
    kpd_kcp: float  # A/rad
    kv: float  # Hz/V
    bandwidth: float  # Hz
    peaking: float  # dB
    cpu_s: float


def measure_channel(setup, ndiv, band, gm_code, limits, searched):
    """The whole deck at the channel: vtune tuned from searched, (vmid, frequency) of the band's search run, and
    preset as in the loop bench, then the gain run placed about the ring's crossing and the ring runs either side
    of the vtune where the ring runs on the channel."""
    corner, target = setup.corner, ndiv * F_REF
    vtune, kv, ring, f_sorted, v_sorted = loop_bench.tune_light(setup, band, target, ndiv, limits, known=searched)
    levels = loop_bench.controls(band, gm_code, PUMP_CODE, ndiv, gm_on=True, pump_on=False)
    preset = preset_ring(setup, levels, ring, vtune, kv, target)
    # the slope of the ring deck's curve, as tune_light steps on it
    gain = float(np.polynomial.Polynomial.fit(v_sorted, f_sorted, min(3, len(v_sorted) - 1)).deriv()(preset.vtune))
    if gain <= 0:
        raise spice.SimulationError(f"band {band}: Kv of the ring deck's curve reads {gain:.4g} Hz/V at "
                                    f"{preset.vtune:.4f} V")
    v_channel, drift = on_channel(preset.vtune, preset.frequency, preset.drift, gain, target)
    point = insitu.Point(setup, levels, v_channel, preset.start, preset.crossings_free, preset.sampler_delay,
                         1 / target, 0.0, ring.level, drift, preset.divided)
    runs = spice.side_by_side({name: job for name, job in insitu.jobs(point) if name in RUNS}, workers=len(RUNS))
    kpd_kcp, kv_local, _ = insitu.loop_gain(point, *(runs[name] for name in RUNS))
    bandwidth, peaking = loop_figures(kpd_kcp, kv_local, corner)
    result = Result(ndiv, band, gm_code, v_channel, preset.error, kpd_kcp, kv_local, bandwidth, peaking,
                    folder_cpu(setup.folder))
    (setup.folder / "point.json").write_text(json.dumps(dataclasses.asdict(result), indent=1, default=float))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name; under signoff SIGNOFF_CORNER")
    parser.add_argument("--last", action="store_true", help="also the last band of each code that holds a channel")
    parser.add_argument("--channels", type=int, nargs="+", metavar="N", help="these channels in place of the picks")
    parser.add_argument("--workers", type=int, default=WORKERS, help="points side by side")
    args = parser.parse_args()

    corner = corners.corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop_gain" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    setup = loop_bench.Setup(corner, folder, corners.header_path(corner, folder), netlist.netlist_path(folder),
                             lumped_bias=True)
    table = model_fit.rtl_gm_table()

    # VTUNE LIMITS AND BANDS
    blocks = spice.side_by_side({
        "gm": lambda: gm_bench.compliance(corner, folder / "gm_compliance", setup.header, setup.cells),
        "pump": lambda: pump_bench.compliance(corner, folder / "pump_compliance", setup.header, setup.cells)})
    limits = (max(blocks["gm"][0], blocks["pump"][0]), min(blocks["gm"][1], blocks["pump"][1]))
    vmid, start = vmid_level(setup)
    bands, measured = search_bands(setup, vmid, start, model_fit.CHANNELS)
    chosen = args.channels or points_of(bands, table, args.last)
    for ndiv in model_fit.CHANNELS:
        print(f"# N = {ndiv}: band {bands[ndiv]}, code {table[bands[ndiv]]}", file=sys.stderr, flush=True)

    # WHOLE DECK AT EACH POINT
    results = spice.side_by_side({ndiv: lambda ndiv=ndiv: measure_channel(
        setup.at(folder / f"n{ndiv}"), ndiv, bands[ndiv], table[bands[ndiv]], limits, (vmid, measured[bands[ndiv]]))
        for ndiv in chosen}, workers=args.workers)
    record = {"corner": corner.name, "limits_v": limits, "vmid_v": vmid, "bands": bands, "band_hz": measured,
              "points": {ndiv: dataclasses.asdict(result) for ndiv, result in results.items()}}
    (folder / "loop_gain.json").write_text(json.dumps(record, indent=1, default=float))

    for ndiv, result in results.items():
        print(f"# N = {ndiv}: band {result.band}, code {result.gm_code}, vtune {result.vtune:.4f} V, "
              f"Kpd·Kcp {result.kpd_kcp * 1e6:.4f} uA/rad, Kv {result.kv / 1e9:.3f} GHz/V, "
              f"bandwidth {result.bandwidth / 1e6:.3f} MHz, peaking {result.peaking:.3f} dB, "
              f"{result.cpu_s:.0f} CPU s")
    lowest = measure.worst({ndiv: result.bandwidth for ndiv, result in results.items()}, "min")
    highest = measure.worst({ndiv: result.bandwidth for ndiv, result in results.items()}, "max")
    peaking = measure.worst({ndiv: result.peaking for ndiv, result in results.items()}, "max")
    print(f"bandwidth_min_mhz = {lowest[1] / 1e6:.4f}")
    print(f"bandwidth_min_channel = {lowest[0]}")
    print(f"bandwidth_max_mhz = {highest[1] / 1e6:.4f}")
    print(f"bandwidth_max_channel = {highest[0]}")
    print(f"peaking_max_db = {peaking[1]:.4f}")
    for ndiv, result in results.items():
        print(f"kpd_kcp_n{ndiv}_ua_per_rad = {result.kpd_kcp * 1e6:.4f}")
        print(f"kv_n{ndiv}_ghz_per_v = {result.kv / 1e9:.4f}")
        print(f"ngspice_cpu_n{ndiv}_s = {result.cpu_s:.0f}")
    print(f"ngspice_cpu_s = {folder_cpu(folder):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
