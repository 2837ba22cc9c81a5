"""Each block's shortest bench at the crossings of the specification's ranges that the sign-off corners leave out:
python3 -m crobit.crossings CROSSING [--folder FOLDER] [--parts ...]."""

import argparse
import dataclasses
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import ROOT, corners, gm_bench, measure, mmd_bench, netlist, pump_bench, ring_bench, spice

RING_CODES = (0, 1, 29, 30, 31)
KCP_CODE = gm_bench.FULL_CODE
PARTS = ("bias", "ring", "sspd", "filter", "mmd", "pump", "gm")
FIN_VOLTS = 0.35  # drain of the mirror fins that read the bias lines


def crossings(table=None):
    """{name: Corner} of the crossings, built from the sign-off corners: ss cold, ff hot at the low supply, and the
    passives at both ends of their spread against each transistor corner at its own supply and temperature."""
    table = table or corners.corners()
    typical, slow, fast = table["tt"], table["ss_hot"], table["ff_cold"]
    low, high = fast.params["rscale"], slow.params["rscale"]
    if not (low < 1 < high and fast.params["cscale"] == low and slow.params["cscale"] == high):
        raise ValueError("the slow corner must carry the high passives and the fast corner the low ones")

    def passives(corner, scale, name):
        return dataclasses.replace(corner, name=name, params=dict(corner.params, rscale=scale, cscale=scale))

    found = [dataclasses.replace(slow, name="ss_cold", temp=fast.temp),
             dataclasses.replace(fast, name="ff_hot", temp=slow.temp, vdd=slow.vdd),
             passives(typical, low, "tt_rc_low"), passives(typical, high, "tt_rc_high"),
             passives(slow, low, "ss_hot_rc_low"), passives(fast, high, "ff_cold_rc_high")]
    return {corner.name: corner for corner in found}


# RING

def slow_bound(data, vdd, settle=ring_bench.SETTLE):
    """Upper bound in Hz on the frequency of a ring too slow for the tuning transient: n rising edges of ph1 in a
    window of length L mean f < (n + 1)/L. Columns as in ring_bench.point."""
    t = data[:, 0]
    keep = t >= settle
    if keep.sum() < 10:
        raise ValueError(f"the transient holds no samples after {settle:.3g} s")
    t, ph1, ibn = t[keep], data[keep, 1], data[keep, 4]
    if not 0.15 * vdd < ibn.mean() < 0.85 * vdd:
        raise ValueError(f"ibn sits at {ibn.mean():.3f} V, so the bias did not start")
    edges = measure.crossings(t, ph1, vdd / 2, 1).size
    if edges >= 3:
        raise ValueError(f"{edges} rising edges, enough to measure the frequency")
    return (edges + 1) / (t[-1] - t[0])


def ring_points(corner, folder, header, cells, grid):
    """(points measured, {(code, vtune): upper bound in Hz} of those too slow for the transient)."""
    folder = Path(folder)
    try:
        return ring_bench.sweep(corner, folder, header, cells, grid, name="crossing"), {}
    except ValueError:
        pass
    # every run reached its stop time, so each point is measured again on its own
    points, slow = [], {}
    for index, (code, vtune) in enumerate(grid):
        data = np.loadtxt(folder / f"{ring_bench.run_name(index)}.dat", ndmin=2)
        try:
            points.append(ring_bench.point(code, vtune, data, corner.vdd))
        except ValueError:
            slow[(code, vtune)] = slow_bound(data, corner.vdd)
    return points, slow


def ring_ranges(points, v_low, v_high):
    """{code: (f at v_low, f at v_high)} of the codes swept, each needing both limits."""
    table = {(p.code, round(p.vtune, 6)): p.frequency for p in points}
    codes = sorted({p.code for p in points})
    ranges = {}
    for code in codes:
        try:
            ranges[code] = (table[(code, round(v_low, 6))], table[(code, round(v_high, 6))])
        except KeyError as error:
            raise ValueError(f"band {code} lacks a point at vtune {error.args[0][1]} V") from error
    return ranges


def ring_range(points, slow, v_low, v_high):
    """f_high_ghz, and f_low_ghz or, where a point at the low limit was too slow to measure, f_low_below_ghz: the
    least bound or frequency there, which f_low lies under."""
    def at(vtune, values):
        return [value for level, value in values if round(level, 6) == round(vtune, 6)]

    measured = [(p.vtune, p.frequency) for p in points]
    bounds = [(vtune, bound) for (_, vtune), bound in slow.items()]
    highs, lows, slow_lows = at(v_high, measured), at(v_low, measured), at(v_low, bounds)
    if not highs or not (lows or slow_lows):
        raise ValueError("no band was measured at one of the vtune limits")
    out = {"f_high_ghz": max(highs) / 1e9}
    if slow_lows:
        out["f_low_below_ghz"] = min(slow_lows + lows) / 1e9
    else:
        out["f_low_ghz"] = min(lows) / 1e9
    return out


def ring_figures(ranges, window=ring_bench.WINDOW):
    """Range and overlap figures of a subset of the bands, with the tuning bench's rule for which adjacent pairs
    count. f_low_ghz and f_high_ghz are the range rows only when codes 0 and 31 are in the subset."""
    if not ranges:
        raise ValueError("no bands to judge")
    for code, (low, high) in ranges.items():
        if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
            raise ValueError(f"band {code} has no valid frequencies ({low}, {high})")
    bottom, top = window
    overlaps = {}
    for code in sorted(ranges):
        if code + 1 not in ranges:
            continue
        upper, lower = ranges[code][1], ranges[code + 1][0]
        if min(upper, lower) <= top and max(upper, lower) >= bottom:
            overlaps[code] = (upper - lower) / lower * 100
    out = {"f_low_ghz": min(low for low, _ in ranges.values()) / 1e9,
           "f_high_ghz": max(high for _, high in ranges.values()) / 1e9,
           "overlap_pct": {f"{code}-{code + 1}": value for code, value in overlaps.items()}}
    if overlaps:
        pair, value = min(overlaps.items(), key=lambda item: item[1])
        out["overlap_min_pct"], out["overlap_worst_code"] = value, pair
    return out


# BIAS

def bias_deck(corner):
    vdd = corner.vdd
    return "\n".join([f"vdd vdd 0 {vdd:.6f}", "ven en 0 {vdd}", "xbias vdd 0 en ibn ibp vmid crobit_bias",
                      f"vnd nd 0 {FIN_VOLTS}", f"vpd pd 0 {FIN_VOLTS}",
                      "nfin_n nd ibn 0 0 nmos_lvt l=42n nfin=1", "nfin_p pd ibp vdd vdd pmos_lvt l=42n nfin=1",
                      ".nodeset v(ibn)=0.35 v(ibp)=0.35 v(xbias.core)=0.35", ".option rshunt=1e12"])


def bias_figures(values, vdd):
    """NMOS and PMOS mirror fin currents (A, magnitudes) and vmid less vdd/2 (V), from a run's printed values."""
    missing = [name for name in ("n_fin", "p_fin", "vmid") if name not in values]
    if missing:
        raise spice.SimulationError(f"the bias run printed no {', '.join(missing)}")
    # ngspice counts a source's current into its positive node, so the NMOS fin's reads negative
    n_fin, p_fin = -values["n_fin"], values["p_fin"]
    if n_fin <= 0 or p_fin <= 0:
        raise spice.SimulationError(f"mirror fin currents of the wrong sign ({n_fin:.3g}, {p_fin:.3g} A)")
    return {"n_fin_ua": n_fin * 1e6, "p_fin_ua": p_fin * 1e6, "vmid_offset_mv": (values["vmid"] - vdd / 2) * 1e3}


def bias_point(corner, folder, header, cells):
    """The bias lines read by one mirror fin each, without mismatch, as the design note quotes them."""
    folder, header, cells = spice.run_paths(folder, header, cells)
    spice.require_cells(cells, ["crobit_bias"])
    control = ["op", "let n_fin = i(vnd)", "let p_fin = i(vpd)", "let vmid = v(vmid)", "print n_fin p_fin vmid"]
    text = spice.deck(f"crobit_bias operating point, {corner.name}", header, cells, bias_deck(corner), control, folder,
                      corner=corner, mismatch_on=False)
    return bias_figures(spice.run(text, folder, "bias").values, corner.vdd)


# RUN

def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def run(corner, folder, parts=PARTS):
    """Every part in turn, each saved to FOLDER/crossing.json with its CPU seconds as soon as it is done. A part
    that fails is recorded with its error, and the rest still run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_path(corner, folder)
    cells = netlist.netlist_path(folder)
    path = folder / "crossing.json"
    out = json.loads(path.read_text()) if path.exists() else {}
    out.update(corner=dataclasses.asdict(corner))
    costs, errors = out.setdefault("cpu_s", {}), out.setdefault("errors", {})

    def part(name, function, *arguments):
        start = _cpu()
        try:
            out[name] = function(*arguments)
            errors.pop(name, None)
        except (spice.SimulationError, ValueError, KeyError, RuntimeError, OSError) as error:
            errors[name] = f"{type(error).__name__}: {error}"
            out.pop(name, None)
        costs[name] = round(_cpu() - start, 1)
        path.write_text(json.dumps(out, indent=1) + "\n")
        return out.get(name)

    if "bias" in parts:
        part("bias", bias_point, corner, folder / "bias", header, cells)

    # vtune limits as the tuning bench takes them
    gm_limits = part("gm_compliance", gm_bench.compliance, corner, folder / "gm_compliance", header, cells)
    pump_limits = part("pump_compliance", pump_bench.compliance, corner, folder / "pump_compliance", header, cells)
    limits = (max(gm_limits[0], pump_limits[0]), min(gm_limits[1], pump_limits[1])) if gm_limits and pump_limits else None
    out["vtune_limits"] = limits

    if "ring" in parts and not limits:
        errors["ring"] = "no vtune limits, since a compliance run failed"
    if "ring" in parts and limits:
        def ring():
            grid = [(code, v) for code in RING_CODES for v in limits]
            points, slow = ring_points(corner, folder / "ring", header, cells, grid)
            measured = [p for p in points if all((p.code, v) not in slow for v in limits)]
            figures = ring_figures(ring_ranges(measured, *limits))
            del figures["f_low_ghz"], figures["f_high_ghz"]
            figures.update(ring_range(points, slow, *limits))
            figures["slow_below_ghz"] = {f"{code} at {v:.6f} V": bound / 1e9 for (code, v), bound in slow.items()}
            figures["points"] = [vars(p) for p in points]
            return figures
        part("ring", ring)
    if "sspd" in parts:
        part("pulse_delay_ps", lambda: gm_bench.pulse_delay(corner, folder / "sspd", header, cells) * 1e12)
    if "filter" in parts:
        part("filter_preset", lambda: dict(zip(("settle_ns", "release_step_mv"), [
            scale * value for scale, value in zip((1e9, 1e3), gm_bench.filter_preset(corner, folder / "filter", header, cells))])))
    if "mmd" in parts:
        part("mmd_max_count_ghz", lambda: mmd_bench.max_count_hz(corner, folder / "mmd", header, cells) / 1e9)
        fastest = out.get("ring", {}).get("f_high_ghz")
        if fastest:
            def count():
                found, _, _ = mmd_bench.count(corner, folder / "mmd_fastest", header, cells, fastest * 1e9, periods=2)
                return {"frequency_ghz": fastest, "divides": mmd_bench.divides(found, 2),
                        "periods": {str(ratio): cycles.tolist() for ratio, cycles in found.items()}}
            part("mmd_fastest", count)
    if "pump" in parts:
        part("pump_currents_ua", lambda: {str(code): [value * 1e6 for value in pair] for code, pair in
                                          pump_bench.currents(corner, folder / "pump_currents", header, cells).items()})
        part("pfd_overlap_ps", lambda: {f"{error * 1e12:+.0f}": [width * 1e12 for width in widths] for error, widths in
                                        pump_bench.reset_overlap(corner, folder / "pfd", header, cells).items()})
    if "gm" in parts:
        part("gm_kcp_us", lambda: gm_bench.transconductance(corner, folder / "gm_kcp", header, cells, KCP_CODE) * 1e6)
    return out


def main(argv=None):
    # the sign-off corners are accepted too, for figures from the same runs
    table = corners.corners() | crossings()
    parser = argparse.ArgumentParser(description="Run the block benches at one crossing of the corners.")
    parser.add_argument("crossing", choices=sorted(table))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=PARTS)
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build" / "crossings" / arguments.crossing
    result = run(table[arguments.crossing], folder, arguments.parts)
    print(json.dumps({key: value for key, value in result.items() if key != "ring"} |
                     {"ring": {key: value for key, value in result.get("ring", {}).items() if key != "points"}}, indent=1))
    return 1 if result["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
