"""Logic benches: the Icarus reset test (`reset`), and the self-checking bench (`bench`) that runs the verilated
controller in ngspice through d_cosim around the behavioural loop of model/."""

import argparse
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from crobit import ROOT, behavioural, corners, spice
from crobit.logic_sim import (ADDRESS, OUTPUTS, STATES, Check, Cycles, TraceError, expect, failures, read_vcd,
                              reset_unknowns, state_runs, within)

FOLDER = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_TEST = ROOT / "model" / "crobit_logic_reset.sv"
WRAPPER = ROOT / "model" / "crobit_logic_wrap.v"
HELPER = ROOT / "model" / "crobit_helper_beh.sp"

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12
FIRST_EDGE = 2e-9
MAX_STEP = 40e-12  # the ring and divider hold their phase on a node, so only the sampler feels the step
RESET_CYCLES = 3

# RING OF THE BENCH
# Band 0 runs at 2.6 GHz at vmid, and each code step takes 7.52 ps off the period (6.6 GHz at band 31). Kv is 0.38
# of the frequency per volt on every band, as on the fastest transistor band, so 2.3 GHz/V near 6.0 GHz.
BAND_ZERO = 2.6e9
PERIOD_STEP = -7.52e-12
KV_AT_BAND_ZERO = 0.38 * BAND_ZERO
GM_STEP = 9.4e-6 * 1.5 / 2.28 / 3  # Gm per code, for a 6 MHz crossover at the 6.0 GHz band's code


def rtl_parameter(name, source=ROOT / "rtl" / "crobit_logic.sv"):
    """Default of an integer parameter of the controller, so the checks follow the RTL."""
    found = re.findall(rf"(?m)^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", Path(source).read_text())
    if len(found) != 1:
        raise RuntimeError(f"{source} declares parameter {name} {len(found)} times")
    return int(found[0])


# CONTROLLER PARAMETERS THAT THE CHECKS USE
ACQUIRE_CYCLES = rtl_parameter("ACQUIRE_CYCLES")
WINDOW_CYCLES = rtl_parameter("WINDOW_CYCLES")


def band_frequency(code, band_zero=BAND_ZERO):
    return 1 / (1 / band_zero + PERIOD_STEP * code)


def nearest_band(ndiv, band_zero=BAND_ZERO):
    target = ndiv * F_REF
    return min(range(32), key=lambda code: abs(band_frequency(code, band_zero) - target))


def gm_table(code):
    """The controller's transconductor table, for the checks."""
    for last, value in [(17, 5), (26, 4), (31, 3)]:
        if code <= last:
            return value
    raise ValueError(f"no band {code}")


def pump_table(code):
    return 3 - (code >> 3)


# RESET TEST

def reset_test(folder, sources=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = RTL if sources is None else sources
    if not sources:
        raise RuntimeError("no SystemVerilog in rtl/")
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(RESET_TEST)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed with exit code {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return reset_unknowns(ran.stdout)


# BENCH BUILD

def build_logic(folder):
    """The controller verilated into the shared library that d_cosim loads."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "crobit_logic_wrap.so"
    library.unlink(missing_ok=True)
    # vlnggen takes the first .v file for the library's name, and "--" keeps ngspice off Verilator's options
    done = subprocess.run(["ngspice", "vlnggen", "--", "--build-jobs", "1", "--top-module", "crobit_logic_wrap",
                           str(WRAPPER), *map(str, RTL)], capture_output=True, text=True, cwd=folder)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not library.exists():
        raise RuntimeError(f"vlnggen failed, see {folder / 'vlnggen.log'}:\n{done.stderr[-2000:]}")
    return library


# CASES

@dataclasses.dataclass
class Case:
    name: str
    ndiv: int = 24
    cycles: int = 1000
    manual_band: int | None = None  # CTRL written at start with manual mode and this band
    writes: list = dataclasses.field(default_factory=list)  # (cycle, CTRL word)
    band_zero: float = BAND_ZERO
    lag: float = 0.0  # divider edge after its counted ring edge, in ring cycles
    phase0: float = 0.0
    reference_change: tuple | None = None  # (cycle, new frequency)


def ctrl_word(ndiv, enable=1, manual_band=None, monitor=0):
    word = enable | (ndiv - 12) << 1 | monitor << 11
    if manual_band is not None:
        word |= manual_band << 5 | 1 << 10
    return word


def reference_edges(case):
    """Rising edges of the reference, with a change of frequency at a rising edge if the case asks for one."""
    edges = [FIRST_EDGE]
    while len(edges) < case.cycles + 2:
        period = T_REF
        if case.reference_change and len(edges) > case.reference_change[0]:
            period = 1 / case.reference_change[1]
        edges.append(edges[-1] + period)
    return np.array(edges)


def reference_source(edges, vdd):
    points = [(0.0, 0.0)]
    for k in range(len(edges) - 1):
        rise, half = edges[k], (edges[k + 1] - edges[k]) / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + half - EDGE / 2, vdd),
                   (rise + half + EDGE / 2, 0.0)]
    pairs = [f"{t:.9e} {v:.4f}" for t, v in points]
    lines = ["vref ref_source 0 pwl("]
    lines += ["+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    lines.append("+ )")
    return "\n".join(lines)


def register_program(case, edges):
    """d_source lines for reset, cmp and the register port, and the address read in each cycle. The port changes on
    falling edges of the reference, so each write is taken by exactly one rising edge. The address rests on STATUS,
    and on BAND for the last cycles."""
    falls = edges[:-1] + np.diff(edges) / 2
    writes = dict(case.writes)
    if case.manual_band is not None:
        writes.setdefault(RESET_CYCLES + 4, ctrl_word(case.ndiv, manual_band=case.manual_band))
    elif case.ndiv != 24:
        writes.setdefault(RESET_CYCLES + 4, ctrl_word(case.ndiv))

    def line(time, reset, write, address, data):
        bits = [reset, 0, write, address >> 1 & 1, address & 1] + [data >> k & 1 for k in range(11, -1, -1)]
        return f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits)

    # the address set at the falling edge of cycle k - 1 is read in cycle k
    addresses = np.full(case.cycles, ADDRESS["STATUS"])
    addresses[:RESET_CYCLES + 1] = -1
    addresses[case.cycles - 7:] = ADDRESS["BAND"]
    lines = [line(0.0, 1, 0, ADDRESS["STATUS"], 0)]
    for cycle in range(RESET_CYCLES, case.cycles - 1):
        time = falls[cycle]
        address = ADDRESS["BAND"] if cycle >= case.cycles - 8 else ADDRESS["STATUS"]
        if cycle in writes:
            lines.append(line(time, 0, 1, ADDRESS["CTRL"], writes[cycle]))
            addresses[cycle + 1] = -1
        elif cycle == RESET_CYCLES or cycle - 1 in writes or cycle == case.cycles - 8:
            lines.append(line(time, 0, 0, address, 0))
    return "\n".join(lines) + "\n", addresses


def body(case, corner, library, program, edges):
    vdd = corner.vdd
    vmid = vdd / 2
    rscale, cscale = float(corner.params["rscale"]), float(corner.params["cscale"])
    inputs = " ".join(["dref", "dreset", "ddiv", "dact", "dcmp", "dwrite", "da1", "da0"]
                      + [f"dw{k}" for k in range(11, -1, -1)])
    outputs = " ".join("d" + name for name in OUTPUTS)
    analog = " ".join(name for name in OUTPUTS if not name.startswith("r"))
    digital = " ".join("d" + name for name in OUTPUTS if not name.startswith("r"))
    periods = " ".join(f"tb{k}={PERIOD_STEP * 2 ** k:.6e}" for k in range(5))
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vmid vmid 0 {vdd/2}",
        reference_source(edges, vdd),
        "rref ref_source ref 100",

        "* LOGIC",
        f'.model logic_core d_cosim simulation="{library}" delay=1p',
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p",
        f".model logic_program d_source input_file=\"{program}\"",
        "Ain [ref div act] [dref ddiv dact] logic_in",
        "Aprogram [dreset dcmp dwrite da1 da0 " + " ".join(f"dw{k}" for k in range(11, -1, -1)) + "] logic_program",
        f"Alogic [{inputs}] [{outputs}] logic_core",
        f"Aout [{digital}] [{analog}] logic_out",

        "* LOOP",
        f"xring vdd vss vtune vss b0 b1 b2 b3 b4 ph0 ph1 ph2 phx crobit_ring_beh f0={case.band_zero:.6e} v0={vmid:.6f} "
        f"kv={KV_AT_BAND_ZERO:.6e} {periods} phase0={case.phase0:.6f}",
        f"xdiv vdd vss ph0 divrst p0 p1 p2 p3 p4 div phx crobit_mmd_beh f0={case.band_zero:.6e} lag={case.lag:.6f}",
        "xpfd vdd vss ref div up dn crobit_pfd_beh",
        "xpump vdd vss up dn pumpen dzw vss i0 i1 vtune act clr crobit_pump_beh",
        "xsspd vdd vss ref ph1 vs vr gate crobit_sspd_beh",
        f"xgm vdd vss vs vr gate gmen vss g0 g1 g2 g3 vtune crobit_gm_beh gm=0 gmstep={GM_STEP / rscale:.6e}",
        f"xfilter vdd vss vtune vmid preset crobit_filter_beh r={2.5e3 * rscale:.6e} c1={80e-12 * cscale:.6e} "
        f"c2={2e-12 * cscale:.6e}",
        f".ic v(vtune)={vmid:.6f} v(xfilter.nc1)={vmid:.6f} v(vr)={vmid:.6f} v(vs)={vmid:.6f}",
    ])


def simulate(case, corner, folder, library, osdi):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    edges = reference_edges(case)
    program, addresses = register_program(case, edges)
    (folder / "program.txt").write_text(program)
    stop = edges[case.cycles]
    header = corners.header_path(corner, folder)
    dump = " ".join("d" + name for name in OUTPUTS) + " dref ddiv dact"
    control = [*behavioural.load_lines(osdi), "save v(vtune)",
               f"tran 1n {stop:.6e} 0 {MAX_STEP:.3e} uic",
               f"meas tran vtune_end find v(vtune) at={stop * (1 - 1e-6):.6e}",
               f"eprvcd {dump} > logic.vcd",
               "linearize v(vtune)", "wrdata wave.dat v(vtune)"]
    cells = folder / "blocks.sp"
    cells.write_text(f'.include "{behavioural.BLOCKS}"\n.include "{HELPER}"\n')
    text = spice.deck(f"Crobit logic bench, {case.name}", header, cells,
                      body(case, corner, library, folder / "program.txt", edges), control, folder, corner=corner,
                      mismatch_on=False)
    vcd = folder / "logic.vcd"
    for stale in (vcd, folder / "wave.dat"):
        stale.unlink(missing_ok=True)
    spice.run(text, folder, case.name, stop=stop)
    if not vcd.exists():
        raise spice.SimulationError(f"{case.name}: ngspice wrote no event dump")
    signals = read_vcd(vcd.read_text())
    # outputs leave their flops a few picoseconds after the rising edge, so read them a quarter cycle later
    cycles = Cycles(signals, edges[:case.cycles] + T_REF / 4, addresses)
    return cycles, signals, edges


# CHECKS

def first(condition):
    found = np.flatnonzero(condition)
    return int(found[0]) if found.size else None


def final_status(cycles):
    """STATUS as read in the last cycle that read it."""
    table = cycles.status()
    read = np.flatnonzero(table["state"] >= 0)
    if read.size == 0:
        raise TraceError("STATUS was never read")
    last = int(read[-1])
    return {key: int(values[last]) for key, values in table.items()}, last


def band_read(cycles):
    read, words = cycles.register(ADDRESS["BAND"])
    if read.size == 0:
        raise TraceError("BAND was never read")
    return int(words[-1] & 31), int(words[-1] >> 5 & 15)


def lock_checks(case, cycles, edges, start=RESET_CYCLES, band_zero=BAND_ZERO):
    """A loop that ends in lock on the right channel, with the table's codes on its outputs, and its lock time from
    the cycle start."""
    status, last = final_status(cycles)
    band, gm_code = band_read(cycles)
    target = case.ndiv * F_REF
    # the two bands around the target are both acceptable, since the count resolves about one count in 64
    slower = max((c for c in range(32) if band_frequency(c, band_zero) <= target), default=0)
    faster = min(slower + 1, 31)
    locked_at = first((cycles.status()["locked"] == 1) & (np.arange(len(cycles)) > start))
    checks = [
        expect("locked", status["locked"], 1),
        expect("state", STATES.get(status["state"], "unknown"), "LOCKED"),
        expect("lost", status["lost"], 0),
        expect("cal_fail", status["cal_fail"], 0),
        Check("band", band in (case.manual_band,) if case.manual_band is not None else band in (slower, faster),
              f"{band} ({band_frequency(band, band_zero) / 1e9:.4f} GHz for {target / 1e9:.3f} GHz)"),
        expect("gm_code", gm_code, gm_table(band)),
        expect("gm_code_output", int(cycles.field("gm_code")[last]), gm_table(band)),
        expect("ratio", int(cycles.field("ratio")[last]), case.ndiv),
        expect("gmen", int(cycles.field("gmen")[last]), 1),
        expect("pumpen", int(cycles.field("pumpen")[last]), 0),
        expect("pump_code", int(cycles.field("pump_code")[last]), 0),
        expect("dzw", int(cycles.field("dzw")[last]), 1),
        expect("preset", int(cycles.field("preset")[last]), 0),
    ]
    if locked_at is None:
        checks.append(Check("lock_time", False, "never locked"))
    else:
        lock_time = edges[locked_at] - edges[start]
        checks.append(within("lock_time", lock_time * 1e6, 0, 3.0, " us"))
    return checks


def helper_codes_checks(cycles):
    """While the helper runs, its pump code is the table's for the band on the outputs."""
    helper = np.flatnonzero(cycles.status()["state"] == 4)
    if helper.size == 0:
        return [Check("helper_seen", False, "the helper never ran")]
    bands = cycles.field("band")[helper[1:]]
    codes = cycles.field("pump_code")[helper[1:]]
    wrong = sum(int(code) != pump_table(int(band)) for band, code in zip(bands, codes))
    return [expect("helper_pump_code_mismatches", wrong, 0),
            expect("helper_pumpen", int(np.min(cycles.field("pumpen")[helper[1:]])), 1)]


def check_lock(case, cycles, signals, edges):
    return lock_checks(case, cycles, edges) + helper_codes_checks(cycles)


def check_end_band(case, cycles, signals, edges):
    """Band 0 kept although it runs fast at vmid. How long the helper takes to pull vtune that far is the lock time
    row's, which the model bench judges at the corner that needs it, so it is printed here and not judged."""
    checks = lock_checks(case, cycles, edges, band_zero=case.band_zero)
    time = next(check for check in checks if check.name == "lock_time")
    shown = time.detail.split(" (want")[0]
    return [check for check in checks if check is not time] + [Check("lock_time_printed", True, f"{shown} (not judged)")]


def check_cal_fail(case, cycles, signals, edges):
    status, last = final_status(cycles)
    table = cycles.status()
    fail_at = first(table["state"] == 7)
    band, _ = band_read(cycles)
    checks = [
        expect("cal_fail", status["cal_fail"], 1),
        expect("state", STATES.get(status["state"], "unknown"), "FAIL"),
        expect("locked", status["locked"], 0),
        expect("band", band, 31),
        expect("gmen", int(cycles.field("gmen")[last]), 0),
        expect("pumpen", int(cycles.field("pumpen")[last]), 0),
        expect("preset", int(cycles.field("preset")[last]), 1),
        Check("reaches_fail", fail_at is not None, f"cycle {fail_at}"),
    ]
    if fail_at is not None:
        after = table["state"][fail_at:]
        checks.append(expect("leaves_fail", int(np.sum((after >= 0) & (after != 7))), 0))
    return checks


def div_offsets(signals, edges, start, stop):
    """Rising div edges from start to stop, each less its nearest rising reference edge, in seconds."""
    rises = signals["ddiv"].rises()
    rises = rises[(rises > edges[start]) & (rises < edges[stop])]
    if rises.size == 0:
        raise TraceError("no div edge in the window")
    nearest = edges[np.clip(np.searchsorted(edges, rises), 1, edges.size - 1)]
    earlier = edges[np.clip(np.searchsorted(edges, rises) - 1, 0, edges.size - 1)]
    return np.where(np.abs(rises - nearest) < np.abs(rises - earlier), rises - nearest, rises - earlier)


def check_boundary(case, cycles, signals, edges):
    checks = lock_checks(case, cycles, edges)
    table = cycles.status()
    locked_at = first(table["locked"] == 1)
    if locked_at is not None:
        offsets = div_offsets(signals, edges, locked_at, case.cycles - 8)
        windows = (case.cycles - 8 - locked_at) // WINDOW_CYCLES
        checks.append(within("windows_held", windows, 5, 1000))
        checks.append(Check("div_offset", True, f"{offsets.mean() * 1e12:+.1f} ps mean, "
                                               f"{np.ptp(offsets) * 1e12:.1f} ps spread"))
    return checks


def check_lasting_loss(case, cycles, signals, edges):
    table = cycles.status()
    change = case.reference_change[0]
    status, last = final_status(cycles)
    locked_before = bool(np.any(table["locked"][:change] == 1))
    lost_at = first((table["lost"] == 1) & (np.arange(len(cycles)) >= change))
    runs = state_runs(table["state"][change:])
    searches = sum(name == "SEARCH" for _, name in runs)
    return [
        expect("locked_before", locked_before, True),
        Check("lost_flagged", lost_at is not None and lost_at - change <= 16,
              f"{None if lost_at is None else lost_at - change} cycles after the change"),
        expect("search_reruns", searches, 1),
        expect("cal_fail", status["cal_fail"], 1),
        expect("state", STATES.get(status["state"], "unknown"), "FAIL"),
        expect("lost_sticky", status["lost"], 1),
        expect("gmen", int(cycles.field("gmen")[last]), 0),
        expect("pumpen", int(cycles.field("pumpen")[last]), 0),
    ]


def check_harmonic(case, cycles, signals, edges):
    table = cycles.status()
    change = case.reference_change[0]
    locked_before = bool(np.any(table["locked"][:change] == 1))
    act_rises = signals["dact"].rises()
    act_rises = act_rises[act_rises > edges[change]]
    act_cycles = None if act_rises.size == 0 else int(np.searchsorted(edges, act_rises[0]) - change)
    left_at = first((np.arange(len(cycles)) > change) & (table["state"] >= 0) & (table["state"] != 6))
    status, _ = final_status(cycles)
    return [
        expect("locked_before", locked_before, True),
        Check("act_within_4_cycles", act_cycles is not None and act_cycles <= 4, f"{act_cycles} cycles"),
        Check("loss_within_8_cycles", left_at is not None and left_at - change <= 8,
              f"{None if left_at is None else left_at - change} cycles"),
        expect("lost", status["lost"], 1),
    ]


def check_channel_write(case, cycles, signals, edges):
    write_cycle = case.writes[0][0]
    table = cycles.status()
    before = table["state"][write_cycle - 2]
    settle_at = first((np.arange(len(cycles)) > write_cycle) & (table["state"] == 2))
    final = dataclasses.replace(case, ndiv=(case.writes[0][1] >> 1 & 15) + 12, manual_band=None)
    return [
        expect("acquiring_at_write", STATES.get(int(before), "none"), "HELPER"),
        Check("restart", settle_at is not None and settle_at - write_cycle <= 3,
              f"SETTLE {None if settle_at is None else settle_at - write_cycle} cycles after the write"),
    ] + lock_checks(final, cycles, edges, start=write_cycle)


def check_timeout(case, cycles, signals, edges):
    table = cycles.status()
    runs = state_runs(table["state"])
    helper = [cycle for cycle, name in runs if name == "HELPER"]
    rerun = [cycle for cycle, name in runs if name == "SETTLE" and helper and cycle > helper[0]]
    checks = [Check("helper_started", bool(helper), f"cycle {helper[0] if helper else None}"),
              Check("search_rerun", bool(rerun), f"cycle {rerun[0] if rerun else None}"),
              expect("handoffs", sum(name == "LOCKING" for _, name in runs), 0)]
    if helper and rerun:
        # two timeouts in a row, then the rerun
        checks.append(within("cycles_to_rerun", rerun[0] - helper[0], 2 * ACQUIRE_CYCLES - 2, 2 * ACQUIRE_CYCLES + 2))
    status, _ = final_status(cycles)
    checks.append(expect("cal_fail", status["cal_fail"], 0))
    return checks


def cases():
    """The bench cases, with fixed seeds for the random ones."""
    draw = np.random.default_rng(20261222)
    boundary = [Case(f"boundary_{k}", ndiv=12, cycles=600, manual_band=nearest_band(12), lag=float(draw.uniform(-0.5, 0.5)),
                     phase0=float(draw.uniform(0, 1))) for k in range(2)]
    return [
        (Case("lock_n12", ndiv=12, cycles=850), check_lock),
        (Case("lock_n18", ndiv=18, cycles=850), check_lock),
        (Case("lock_n24", ndiv=24, cycles=850), check_lock),
        (Case("cal_fail", ndiv=24, cycles=520, band_zero=2.0e9), check_cal_fail),
        # band 0 runs two counts fast at vmid, past half a band step, and vtune must cover the rest (ff_cold, N = 12)
        (Case("end_band", ndiv=12, cycles=1300, band_zero=3.1e9), check_end_band),
        *[(case, check_boundary) for case in boundary],
        (Case("lasting_loss", ndiv=24, cycles=2400, reference_change=(800, 320e6)),
         check_lasting_loss),
        (Case("harmonic", ndiv=24, cycles=600, manual_band=nearest_band(24), reference_change=(480, 240e6)),
         check_harmonic),
        (Case("channel_write", ndiv=24, cycles=950, manual_band=nearest_band(24), writes=[(110, ctrl_word(18))]),
         check_channel_write),
        (Case("timeout", ndiv=24, cycles=1120, manual_band=0), check_timeout),
    ]


def run_bench(only=None):
    folder = FOLDER / "bench"
    # the bench has no process corner of its own, so outside signoff it runs at tt
    corner = corners.corner(os.environ.get("SIGNOFF_CORNER") or "tt")
    library = build_logic(folder / "verilated")
    osdi = behavioural.compile_models(folder / "osdi")
    chosen = [(case, check) for case, check in cases() if not only or case.name in only]
    if not chosen:
        raise RuntimeError(f"no case named {', '.join(only)}")
    total = 0
    lines = []
    for case, check in chosen:
        cycles, signals, edges = simulate(case, corner, folder / case.name, library, osdi)
        checks = check(case, cycles, signals, edges)
        missed = failures(checks)
        total += missed
        detail = "; ".join(f"{c.name} {'ok' if c.passed else 'MISS'} {c.detail}" for c in checks)
        lines.append(f"case {case.name}: {'pass' if missed == 0 else f'{missed} failed'} ({detail})")
        print(lines[-1], flush=True)
    print(f"failures = {total}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["reset", "bench", "all"])
    parser.add_argument("--case", action="append", help="run only the named case")
    args = parser.parse_args(argv)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if args.bench in ("reset", "all"):
            print(f"reset_unknown_outputs = {reset_test(FOLDER / 'reset')}")
        if args.bench in ("bench", "all"):
            run_bench(args.case)
    except (RuntimeError, TraceError, spice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
