"""The controller's transconductor table: a code for each band that holds the closed-loop bandwidth and peaking of
every channel on that band inside the rows, at every corner, on the loop's own gain and on the model's."""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

from . import ROOT, corners, loop_bench, loopeq, model_fit

LOW, HIGH = 4e6, 20e6  # closed-loop bandwidth, Hz
PEAKING = 2.0  # dB
DELAY = 1e-9  # charge delivery after the sample
CODES = range(2, 15)  # every pick keeps a code on both sides
SPARE = 1.5  # margin past which a band adds nothing to a table's score
BANDS = 32


@dataclasses.dataclass(frozen=True)
class Case:
    """One channel on one band at one corner, with Kpd·Kcp measured at one code."""
    corner: str
    ndiv: int
    band: int
    code: int  # code of the measured Kpd·Kcp
    kpd_kcp: float  # A/rad
    kv: float  # Hz/V at the lock point
    source: str  # the run that gave it


def figures(case, code, kcp):
    """(bandwidth in Hz, peaking in dB) of the case at another code, Kpd·Kcp scaled by the corner's {code: Kcp}."""
    if case.code not in kcp or code not in kcp:
        raise ValueError(f"no Kcp of code {case.code} or {code} at {case.corner}")
    corner = corners.corner(case.corner)
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    # Kpd·Kcp is measured as one figure, so it enters as Kpd with Kcp at one
    loop = loopeq.from_parts(case.kpd_kcp * kcp[code] / kcp[case.code], 1.0, 2 * math.pi * case.kv,
                             loop_bench.R_FILTER * rscale, loop_bench.C1 * cscale, loop_bench.C2 * cscale, DELAY)
    return loopeq.bandwidth(loop), loopeq.peaking(loop)


def margin(bandwidth, peaking):
    """How far inside the rows: the smaller of bandwidth over LOW and HIGH over bandwidth, above one inside. Past
    HIGH or the peaking limit it is minus infinity, because every channel meets both on the loop's own gain and a
    pick must not trade a new miss for a smaller one at LOW, which no table meets at ss_hot."""
    if not (math.isfinite(bandwidth) and bandwidth > 0 and math.isfinite(peaking)):
        raise ValueError(f"bandwidth {bandwidth!r} and peaking {peaking!r} must be finite, the bandwidth positive")
    return -math.inf if peaking > PEAKING or bandwidth > HIGH else min(bandwidth / LOW, HIGH / bandwidth)


def band_scores(cases, kcps, codes=CODES, hard=()):
    """{band: {code: margin}}, the worst margin over the cases on each band at each code; a band with no case takes
    every code at infinity. A case whose source is in hard only bars a code that puts it outside the rows."""
    scores = {band: {code: math.inf for code in codes} for band in range(BANDS)}
    for case in cases:
        model_fit.check_band(case.band)
        for code in codes:
            value = margin(*figures(case, code, kcps[case.corner]))
            if case.source in hard:
                value = math.inf if value >= 1 else -math.inf
            scores[case.band][code] = min(scores[case.band][code], value)
    return scores


def pick(scores, runs, codes=CODES):
    """(worst margin, {band: code}) of the best table whose code never rises towards the faster bands and changes at
    most runs − 1 times. Of tables with the same worst margin, the one with the larger sum of log margins over the
    other bands (each taken up to SPARE) is kept."""
    codes = sorted(codes)
    if runs < 1 or not codes:
        raise ValueError("need at least one run and one code")

    def value(band, code):
        score = scores[band][code]
        return score, math.log(min(score, SPARE)) if score > 0 else -math.inf

    # best[(code, used)] = ((worst margin, sum of logs), table), the last band at code after used runs
    best = {(code, 1): (value(0, code), [code]) for code in codes}
    for band in range(1, BANDS):
        step = {}
        for (code, used), ((worst, total), table) in best.items():
            for following in codes:
                count = used + (following != code)
                if following > code or count > runs:
                    continue
                score, log = value(band, following)
                candidate = (min(worst, score), total + log)
                key = (following, count)
                if key not in step or candidate > step[key][0]:
                    step[key] = (candidate, table + [following])
        best = step
    (worst, _), table = max(best.values(), key=lambda item: item[0])
    return worst, dict(enumerate(table))


def cases_of_loop(record, source="loop_gain"):
    """Cases of a benches.loop_gain record (loop_gain.json)."""
    return [Case(record["corner"], int(ndiv), int(point["band"]), int(point["gm_code"]), float(point["kpd_kcp"]),
                 float(point["kv"]), source) for ndiv, point in record["points"].items()]


def cases_of_model(record, source="model"):
    """Cases of a benches.model record (model.json): the model's Kpd times the table's Kcp, and its Kv."""
    return [Case(record["corner"], int(ndiv), int(channel["band"]), int(channel["gm_code"]),
                 float(channel["kpd"]) * float(channel["kcp"]), float(channel["kv_hz"]), source)
            for ndiv, channel in record["channels"].items()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", nargs="+", type=Path, default=[], help="loop_gain.json of benches.loop_gain")
    parser.add_argument("--model", nargs="+", type=Path, default=[], help="model.json of benches.model")
    parser.add_argument("--kcp", type=Path, required=True, help="{corner: {code: Kcp}} in JSON")
    parser.add_argument("--runs", type=int, default=4, help="most runs of one code")
    parser.add_argument("--hard", nargs="*", default=["model"], help="sources whose cases only bar codes")
    args = parser.parse_args()

    kcps = {corner: {int(code): float(value) for code, value in table.items()}
            for corner, table in json.loads(args.kcp.read_text()).items()}
    cases = [case for path in args.loop for case in cases_of_loop(json.loads(path.read_text()))]
    cases += [case for path in args.model for case in cases_of_model(json.loads(path.read_text()))]
    codes = [code for code in CODES if all(code in table for table in kcps.values())]
    scores = band_scores(cases, kcps, codes, hard=tuple(args.hard))
    present = model_fit.rtl_gm_table(ROOT / "rtl" / "crobit_logic.sv")
    now = min(scores[band][code] for band, code in present.items())
    print(f"table in the RTL: worst margin {now:.3f}")
    for runs in range(1, args.runs + 1):
        worst, table = pick(scores, runs, codes)
        groups, first = [], 0
        for band in range(1, BANDS + 1):
            if band == BANDS or table[band] != table[first]:
                groups.append(f"{table[first]} on {first}-{band - 1}")
                first = band
        print(f"{runs} runs: worst margin {worst:.3f}: {', '.join(groups)}")
    worst, table = pick(scores, args.runs, codes)
    for case in sorted(cases, key=lambda case: (case.source, case.corner, case.ndiv)):
        bandwidth, peaking = figures(case, table[case.band], kcps[case.corner])
        print(f"# {case.source} {case.corner} N = {case.ndiv}: band {case.band}, code {table[case.band]}, "
              f"{bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
