"""Band coverage, overlap and fine-tuning gain of the ring, loaded as in the loop, at one corner."""

import argparse
import functools
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from crobit import ROOT, corners, gm_bench, mmd_bench, netlist, pump_bench, ring_bench, spice

PLOT_POINTS = 5  # vtune levels per band on the plot, limits included
# the sweep's groups of codes, each one ngspice process, of about the same CPU (the upper codes run at 2 ps)
SWEEP_GROUPS = {"sweep_top": range(24, 32), "sweep_middle": range(16, 24), "sweep_low": range(0, 16)}
WORKERS = 4  # ngspice processes of the bench at once


def vtune_limits(corner, folder, header, cells):
    """The narrower of the transconductor's and the helper pump's output compliance."""
    for name in ("gm_compliance", "pump_compliance"):
        (folder / name).mkdir(exist_ok=True)
    gm_low, gm_high = gm_bench.compliance(corner, folder / "gm_compliance", header, cells)
    pump_low, pump_high = pump_bench.compliance(corner, folder / "pump_compliance", header, cells)
    return max(gm_low, pump_low), min(gm_high, pump_high)


def divider_limit(corner, folder, header, cells):
    (folder / "divider").mkdir(exist_ok=True)
    return mmd_bench.max_count_hz(corner, folder / "divider", header, cells)


def plot(points, corner, v_low, v_high, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    colors = plt.cm.viridis(np.linspace(0, 0.95, ring_bench.BANDS))
    for code in range(ring_bench.BANDS):
        band = sorted((p.vtune, p.frequency) for p in points if p.code == code)
        axis.plot([v for v, _ in band], [f / 1e9 for _, f in band], ".-", color=colors[code], linewidth=0.8,
                  markersize=3)
    for frequency in (3.0, 6.0):
        axis.axhline(frequency, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlim(v_low - 0.02, v_high + 0.02)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Ring tuning, bands 0 to 31, {corner.name}, transistor schematic")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name; under signoff SIGNOFF_CORNER")
    parser.add_argument("--plot", type=Path, help="also sweep inner vtune levels and draw the curves into this PNG")
    parser.add_argument("--vtune-limits", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="characterisation only: use these limits instead of the measured compliance")
    parser.add_argument("--divider-cell", action="store_true",
                        help="load ph2 with the whole divider in reset instead of an inverter of its input size")
    arguments = parser.parse_args(argv)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    corner = corners.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tuning" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_path(corner, folder)
    cells = netlist.netlist_path(folder)

    if arguments.vtune_limits:
        v_low, v_high = arguments.vtune_limits
    else:
        v_low, v_high = vtune_limits(corner, folder, header, cells)

    levels = [v_low, v_high]
    if arguments.plot:
        levels = list(np.linspace(v_low, v_high, PLOT_POINTS))
    # The bias's rows run as one instance each with solved draws, about half the CPU of the sweep.
    lumped = ring_bench.lumped_bias(corner, folder, header, cells)
    middle = (v_low + v_high) / 2

    # SWEEP, BIAS SENSITIVITY, DRIFT AND START
    # The sweep runs as three ngspice processes side by side, each in a folder of its own, beside the divider
    # search; each point starts from reset and its own draw, as in one process. Then the drift, bias gain and start
    # runs run side by side on the band that holds 6.0 GHz, at mid vtune forced through 10 ohm. The start run
    # raises en from the disabled state and compares the ring just before the band search with the drift run's
    # frequency. At most WORKERS processes run at once, as many as the bench ran before, because signoff runs the
    # three corners beside the loop points.
    first = spice.side_by_side({
        **{name: functools.partial(ring_bench.sweep, corner, folder / name, header, cells,
                                   [(code, float(v)) for code in codes for v in levels],
                                   divider_cell=arguments.divider_cell, lumped=lumped)
           for name, codes in SWEEP_GROUPS.items()},
        "divider": functools.partial(divider_limit, corner, folder, header, cells)}, workers=WORKERS)
    points = [point for name in SWEEP_GROUPS for point in first[name]]
    ranges = ring_bench.band_ranges(points, v_low, v_high)
    results = ring_bench.figures(ranges, v_low, v_high)
    record = {"corner": corner.name, "vtune_low_v": v_low, "vtune_high_v": v_high, "figures": results,
              "loads": ring_bench.loads(Path(cells).read_text(), arguments.divider_cell)[1], "points": [vars(p) for p in points]}
    (folder / "tuning.json").write_text(json.dumps(record, indent=1))
    if arguments.plot:
        plot(points, corner, v_low, v_high, arguments.plot)
    six = results["kv_6g_code"]
    runs = spice.side_by_side({
        "start": functools.partial(ring_bench.start_trace, corner, folder / "settling", header, cells, six, middle),
        "drift": functools.partial(ring_bench.drift_run, corner, folder / "drift", header, cells, six, middle,
                                   lumped=lumped),
        "sensitivity": functools.partial(ring_bench.sensitivity_run, corner, folder / "sensitivity", header, cells,
                                         six, middle, lumped=lumped)}, workers=WORKERS)
    div_limit = first["divider"]

    drift, final = runs["drift"]
    bias_gain = runs["sensitivity"]
    t, v, at = runs["start"]
    settling = ring_bench.settling(t, v, corner.vdd / 2, final, at=at)
    record["figures"] |= {"drift_ppm_per_ns": drift, "bias_sensitivity_ghz_per_v": bias_gain,
                          "start_offset_ppm": settling, "drift_frequency_ghz": final / 1e9}
    (folder / "tuning.json").write_text(json.dumps(record, indent=1))

    fastest = max(high for _, high in ranges.values())
    div_margin = div_limit / fastest

    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct"):
        print(f"{name} = {results[name]:.4f}")
    print(f"vtune_low_v = {v_low:.4f}")
    print(f"vtune_high_v = {v_high:.4f}")
    for name in ("kv_6g_ghz_per_v", "kv_min_ghz_per_v", "kv_max_ghz_per_v"):
        print(f"{name} = {results[name]:.4f}")
    print(f"kv_6g_code = {results['kv_6g_code']}")
    print(f"div_margin = {div_margin:.4f}")
    print(f"bias_sensitivity_ghz_per_v = {bias_gain:.4f}")
    print(f"drift_ppm_per_ns = {abs(drift):.4f}")
    print(f"start_offset_ppm = {abs(settling):.2f}")
    # every ngspice run is a child process that the bench waits for
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
