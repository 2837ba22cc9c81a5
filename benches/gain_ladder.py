"""Why the block bench's end-to-end Kpd·Kcp differs from the loop's own: a ladder of end-to-end runs from the block
bench as the loop bench runs it to the sampler and transconductor driven as the loop drives them, one change a
step, against the in-situ figure of the same loop point.

It reads a finished loop point (its loop.json, header, cells and its last free run of the whole deck) and runs
crobit_sspd and crobit_gm alone:

    python3 -m benches.gain_ladder build/loop/tt_ndiv_24

The steps, each adding one change to the one before unless it says otherwise:
    ramp          the block bench as the loop bench runs it: a 25 ps ramp, offsets of +-0.02 V at the ring's slope
    ramp_draw     the same with the loop deck's draws on sampler, transconductor and bias
    shape         the ring's own waveform, taken from the point's free run, in place of the ramp (own draws)
    shape_wide    offsets of +-3 ps, the in-situ runs' placements
    wide_draw     the loop deck's draws
    wide_vtune    out held at the channel's vtune instead of vdd/2
    alternate     offsets in the order -3, +3, -3, ... ps, each sample after one of the other sign
    ring          on its own, the transistor ring of the point's band at the channel's vtune drives the sampler
                  (crobit.ring_bench's deck, with the transconductor on vtune), windows at -3, -3, +3 and +3 ps
                  as in situ, with the loop deck's draws
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from crobit import corners, gm_bench, insitu, lumping, ring_bench, spice

WIDE = max(abs(p) for p in insitu.PLACEMENTS)  # s, the in-situ runs' sample placements
STEPS = ("ramp", "ramp_draw", "shape", "shape_wide", "wide_draw", "wide_vtune", "alternate", "ring")
WORKERS = 4


def free_record(point, band):
    """(t, v) of the sampled node from the point's last free run of the whole deck at its band."""
    runs = sorted(point.glob(f"tune{band:02d}_*/wave.dat"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not runs:
        raise FileNotFoundError(f"{point} holds no free run of band {band} (tune{band:02d}_*/wave.dat)")
    data = np.loadtxt(runs[-1], ndmin=2)
    if data.shape[1] < 2:
        raise ValueError(f"{runs[-1]} has no column of the sampled node")
    keep = data[:, 0] > 0.8e-9  # past the start from the operating point, as the loop bench reads it
    return data[keep, 0], data[keep, 1]


def settings(step, slope, vtune):
    """end_to_end keywords of a step of the ladder."""
    if step not in STEPS or step == "ring":
        raise ValueError(f"no end-to-end step {step!r}; the steps are {', '.join(STEPS[:-1])}")
    index = STEPS.index(step)
    options = {"shape": index >= 2, "swing": WIDE * slope if index >= 3 else gm_bench.END_TO_END_SWING,
               "loop": step == "ramp_draw" or index >= 4, "out_level": vtune if index >= 5 else None,
               "alternate": index >= 6}
    return options


def ratios(figures, insitu_kpd_kcp):
    """{step: in-situ Kpd·Kcp over the step's} for the steps that ran."""
    if not insitu_kpd_kcp > 0:
        raise ValueError(f"the in-situ Kpd·Kcp must be positive, not {insitu_kpd_kcp!r}")
    return {step: insitu_kpd_kcp / value for step, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("point", type=Path, help="a loop point's run folder, with loop.json and its in-situ figures")
    parser.add_argument("--out", type=Path, help="run folder (default POINT/gain_ladder)")
    parser.add_argument("--steps", nargs="+", default=list(STEPS), choices=STEPS)
    arguments = parser.parse_args(argv)

    point = arguments.point.resolve()
    record = json.loads((point / "loop.json").read_text())
    if "insitu" not in record:
        raise SystemExit(f"{point} ran no in-situ runs, which the loop bench runs at N = 24 only")
    corner = corners.corner(record["corner"])
    folder = (arguments.out or point / "gain_ladder").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = point / "header.spice", point / "cells.spice"
    slope, code = record["end_to_end"]["slope"], int(record["gm_code"])
    frequency = record["ndiv"] * gm_bench.F_REF
    t, v = free_record(point, int(record["band"]))
    shape = gm_bench.ring_shape(t, v, corner.vdd / 2)
    own = lumping.lump(corner, folder, header, cells, path=ring_bench.BIAS_PATH)
    loop = lumping.lump(corner, folder, header, cells)

    def job(step):
        if step == "ring":
            return gm_bench.ring_end_to_end(corner, folder / step, header, cells, int(record["band"]),
                                            record["vtune_channel_v"], code, loop=loop)[0]
        options = settings(step, slope, record["vtune_channel_v"])
        options["shape"] = shape if options["shape"] else None
        options["loop"] = loop if options["loop"] else None
        lumped = None if options["loop"] is not None else own
        return gm_bench.end_to_end(corner, folder / step, header, cells, code, slope, frequency, lumped=lumped,
                                   **options)

    results = spice.side_by_side({step: (lambda step=step: job(step)) for step in arguments.steps}, workers=WORKERS)
    figures = {step: result.kpd_kcp for step, result in results.items()}
    insitu_kpd_kcp = record["insitu"]["kpd_kcp"]
    shares = ratios(figures, insitu_kpd_kcp)
    print(f"{corner.name}, N = {record['ndiv']}, band {record['band']}, code {code}: ring period "
          f"{shape.period * 1e12:.2f} ps, in-situ Kpd·Kcp {insitu_kpd_kcp * 1e6:.4f} uA/rad")
    for step, result in results.items():
        print(f"{step:<11} Kpd·Kcp {result.kpd_kcp * 1e6:.4f} uA/rad, held per ring volt {result.ratio:.3f}, "
              f"in situ over it {shares[step]:.3f}")
    summary = {"corner": corner.name, "ndiv": record["ndiv"], "insitu_kpd_kcp": insitu_kpd_kcp,
               "period_s": shape.period, "steps": {step: {"kpd_kcp": r.kpd_kcp, "ratio": r.ratio, "kcp": r.kcp,
                                                          "insitu_over": shares[step]} for step, r in results.items()}}
    (folder / "gain_ladder.json").write_text(json.dumps(summary, indent=1))
    if not all(math.isfinite(value) for value in figures.values()):
        sys.exit("a step gave no finite Kpd·Kcp")


if __name__ == "__main__":
    main()
