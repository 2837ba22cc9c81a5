"""Figures of crobit_gm and crobit_sspd at one corner, as JSON: python3 -m crobit.gm_report FOLDER --corner tt,
with --seeds 1 2 ... for the offset sweep alone or --parts to run some parts into an existing report."""

import argparse
import dataclasses
import json
import resource
import sys
from pathlib import Path

from . import corners, gm_bench, netlist

SLOPES = {"6 GHz": (35e9, 6e9), "3 GHz": (gm_bench.reference_slope(), 3e9)}  # V/s at the crossing, ring frequency
LEAKAGE_VOLTS = (0.15, 0.25, 0.35, 0.45, 0.55)


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def _timed(costs, name, function, *arguments):
    start = _cpu()
    result = function(*arguments)
    costs[name] = round(_cpu() - start, 1)
    return result


def zero_charge(corner, folder, header, cells, code=gm_bench.FULL_CODE):
    """Charge into out per cycle at (vr - vs) = 0 with no mismatch, from a line through four cycles at 0 and
    +-KCP_STEP: what the window hands to out by itself. vin still at vdd/2 would not do, because the sampler's own
    injection leaves vs a few millivolts from vr."""
    quiet = dataclasses.replace(corner, params=dict(corner.params, vt_sigma=0.0))
    levels = [0.0, 0.0, -gm_bench.KCP_STEP, gm_bench.KCP_STEP, 0.0]
    charges, differences = gm_bench._window_run(quiet, folder, header, cells, [code] * len(levels), levels, name="zero")
    slope, offset = gm_bench.charge_fit(charges, differences)
    return -slope * offset


PARTS = ("transfer", "kcp", "end_to_end", "compliance", "leakage", "supply", "zero_charge", "sampler")


def report(corner, folder, parts=PARTS):
    """Each part's figures, added to FOLDER/report.json as soon as the part is done."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_path(corner, folder)
    cells = netlist.netlist_path(folder)
    path = folder / "report.json"
    out = json.loads(path.read_text()) if path.exists() else {}
    if out.get("corner", corner.name) != corner.name:
        raise ValueError(f"{path} belongs to {out['corner']}, not {corner.name}")
    out["corner"] = corner.name
    costs = out.setdefault("cpu_s", {})

    def save():
        path.write_text(json.dumps(out, indent=1, default=_plain) + "\n")

    if "transfer" in parts:
        for code in (15, 2):
            result = _timed(costs, f"transfer_{code}", gm_bench.transfer, corner, folder / f"transfer{code}", header,
                            cells, code)
            out[f"transfer_{code}"] = dataclasses.asdict(result)
            save()
    if "kcp" in parts:
        out["kcp"] = _timed(costs, "kcp_table", gm_bench.kcp_table, corner, folder / "kcp", header, cells,
                            range(15, 0, -1))
        save()
    if "end_to_end" in parts:
        for name, (slope, frequency) in SLOPES.items():
            result = _timed(costs, f"end_to_end_{name}", gm_bench.end_to_end, corner, folder / f"end_to_end_{name[0]}",
                            header, cells, 15, slope, frequency)
            out[f"end_to_end_{name}"] = dataclasses.asdict(result)
            save()
    if "compliance" in parts:
        out["compliance"] = _timed(costs, "compliance", gm_bench.compliance, corner, folder / "compliance", header, cells)
    if "leakage" in parts:
        out["leakage"] = _timed(costs, "leakage", gm_bench.leakage, corner, folder / "leakage", header, cells,
                                LEAKAGE_VOLTS)
        out["leakage_volts"] = list(LEAKAGE_VOLTS)
    if "supply" in parts:
        out["supply"] = _timed(costs, "supply", gm_bench.supply_current, corner, folder / "supply", header, cells)
    if "zero_charge" in parts:
        out["zero_charge"] = _timed(costs, "zero_charge", zero_charge, corner, folder / "zero", header, cells)
    save()
    if "sampler" in parts:
        sampler = _timed(costs, "sampler", gm_bench.sampler, corner, folder / "sampler", header, cells,
                         (-0.05, 0.0, 0.05), (gm_bench.reference_slope(), 35e9))
        out["sampler"] = {key: ({str(k): v for k, v in value.items()} if isinstance(value, dict) else value)
                          for key, value in dataclasses.asdict(sampler).items()}
        save()
    return out


def _plain(value):
    raise TypeError(f"{value!r} is not JSON")


def offsets(corner, folder, seeds):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_path(corner, folder)
    cells = netlist.netlist_path(folder)
    costs = {}
    results = _timed(costs, "offset_sweep", gm_bench.offset_sweep, corner, folder / "offset", header, cells, seeds)
    return {"corner": corner.name, "offsets": [dataclasses.asdict(result) for result in results], "cpu_s": costs}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise crobit_gm and crobit_sspd at one corner.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", type=int, nargs="+", help="run only the offset sweep, over these mismatch seeds")
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=PARTS)
    arguments = parser.parse_args(argv)
    if arguments.seeds:
        result = offsets(corners.corner(arguments.corner), arguments.folder, arguments.seeds)
        (Path(arguments.folder) / "offsets.json").write_text(json.dumps(result, indent=1) + "\n")
    else:
        result = report(corners.corner(arguments.corner), arguments.folder, arguments.parts)
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
