"""Benches of the sampling path: output compliance and average transconductance of crobit_gm behind a real
crobit_sspd, its offset over mismatch seeds, and the sampler's own figures."""

import dataclasses
import math
from pathlib import Path

import numpy as np

from . import bias_bench, corners, measure, netlist, spice

F_REF = 250e6
T_REF = 1 / F_REF
FULL_CODE = 15
COMPLIANCE_TOLERANCE = 0.10
GATE_STEER = 0.068  # pair-gate step of the compliance bench, V, what 0.15 V of (vr - vs) gives through the coupling
STEP = 0.01  # input step of the transient benches, V
REFERENCE_KPD = 0.3  # V/rad, the lowest sampler gain
REFERENCE_FREQUENCY = 3.0e9  # Hz, the slowest channel
REF_EDGE = 1.0e-9  # first rising edge of the reference source
KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L"]
# The kit's BSIM-CMG limits none of its Newton steps. At ff_cold a step of 4 ps or more across the sampler's or
# the code drivers' edges sends some iterates to megavolts and then to nan, and ngspice retries from that nan.
MAX_STEP = "3p"  # transient step limit of the window benches
# Its 1 mOhm source and drain resistances leave the near-zero source currents with more roundoff than the default
# 1 pA abstol, and the step then collapsed for thousands of points where nothing moved. 10 pA against the
# microamperes measured.
TRANSIENT_OPTIONS = ".options method=trap rshunt=1e12 abstol=1e-11"
CODE_EDGE = 200e-12  # ramp of the code sources, so the code switches on the floating sink rails turn over several steps
LEAKAGE_FALLBACK = ".options rshunt=1e12 gmin=1e-9"  # operating point of the leakage deck where the plain one fails
TRANSFER_SPAN = 0.35  # V of (vr - vs) each side
TRANSFER_LEVELS = 15
COMPRESSION = 0.10
SMALL_SIGNAL = 0.06  # V of (vr - vs) within which the small-signal line is fitted


@dataclasses.dataclass(frozen=True)
class Sampler:
    delay: float  # reference rising edge at the sampler input to the pulse's falling edge, s
    width: float  # pulse width at vdd/2, s
    gap: float  # pulse falling edge to the window's rising edge, s
    window: float  # window width, s
    injection: dict  # {level in V: held value minus input, V} for a still input
    aperture: dict  # {slope in V/s: pulse falling edge minus the instant at which the input had the held value, s}


@dataclasses.dataclass(frozen=True)
class Offset:
    seed: int
    offset_mv: float  # the (vr - vs) at which the charge per cycle is zero
    error_ps: float  # magnitude of the static error it implies at 3.0 GHz and Kpd = 0.3 V/rad
    kcp: float  # average transconductance of the same run, A/V


# MEASUREMENTS

def reference_slope():
    """Slope of the sampled node at its crossing, V/s, for the reference Kpd and frequency."""
    return REFERENCE_KPD * 2 * math.pi * REFERENCE_FREQUENCY


def charge_per_cycle(t, i, t0, period, cycles):
    """Charge of i over each of cycles consecutive periods from t0, by the trapezoid rule on the samples and
    linear interpolation at the period boundaries."""
    t, i = measure._wave(t, i)
    t0, period = measure._finite("t0", t0), measure._finite("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period!r}")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    bounds = t0 + period * np.arange(int(cycles) + 1)
    if bounds[0] < t[0] or bounds[-1] > t[-1] * (1 + 1e-12):
        raise ValueError(f"the waveform ({t[0]:.4g} to {t[-1]:.4g} s) does not cover {bounds[0]:.4g} to {bounds[-1]:.4g} s")

    # cumulative charge at every sample, then read at the bounds
    cumulative = np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1]) * np.diff(t) / 2)])
    at_bounds = np.interp(bounds, t, cumulative) + _partial(t, i, bounds)
    return np.diff(at_bounds)


def _partial(t, i, bounds):
    """Correction to the linear interpolation of the cumulative charge inside the sample interval that holds each
    bound, so the trapezoid on the interpolated current is exact for a piecewise-linear i."""
    k = np.clip(np.searchsorted(t, bounds) - 1, 0, t.size - 2)
    h = t[k + 1] - t[k]
    x = (bounds - t[k]) / h
    # the exact integral of the linear current from t[k] to the bound, minus its linear share of the interval
    exact = h * (i[k] * x + (i[k + 1] - i[k]) * x * x / 2)
    linear = x * h * (i[k] + i[k + 1]) / 2
    return exact - linear


def window_means(t, v, starts, stops):
    """Mean of v over each window [start, stop]."""
    t, v = measure._wave(t, v)
    starts, stops = measure._array("starts", starts), measure._array("stops", stops)
    if starts.size != stops.size:
        raise ValueError(f"{starts.size} window starts and {stops.size} stops")
    if np.any(stops <= starts):
        raise ValueError("every window must end after it starts")
    if starts.min() < t[0] or stops.max() > t[-1]:
        raise ValueError("a window lies outside the waveform")
    cumulative = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)])
    area = (np.interp(stops, t, cumulative) + _partial(t, v, stops)) - (np.interp(starts, t, cumulative) + _partial(t, v, starts))
    return area / (stops - starts)


def charge_fit(charges, differences):
    """(slope in C/V, input offset in V) of the straight line through charge per cycle against (vr - vs). The
    offset is the (vr - vs) at which the charge is zero."""
    charges = measure._array("charges", charges, 3)
    differences = measure._array("differences", differences, 3)
    if charges.size != differences.size:
        raise ValueError(f"{charges.size} charges and {differences.size} input differences")
    if np.ptp(differences) < 1e-4:
        raise ValueError("the input differences span less than 0.1 mV, so no slope can be fitted")
    slope, intercept = np.polyfit(differences, charges, 1)
    residual = charges - (slope * differences + intercept)
    if np.sqrt(np.mean(residual ** 2)) > 0.1 * abs(slope) * np.ptp(differences):
        raise ValueError("the charge per cycle is not a straight line in (vr - vs)")
    if slope <= 0:
        raise ValueError(f"the charge falls as (vr - vs) rises (slope {slope:.4g} C/V): the output sign is reversed")
    return float(slope), float(-intercept / slope)


def compliance_range(v, source, sink, centre, tolerance=COMPLIANCE_TOLERANCE):
    """(v_low, v_high): the widest range around centre over which both the sourced current (positive) and the
    sunk current (negative) stay within tolerance of their values at centre. Ends are interpolated."""
    v = measure._array("v", v, 3)
    source, sink = measure._array("source", source, 3), measure._array("sink", sink, 3)
    if not v.size == source.size == sink.size:
        raise ValueError("v, source and sink differ in length")
    if np.any(np.diff(v) <= 0):
        raise ValueError("v must rise strictly")
    centre = measure._finite("centre", centre)
    if not v[0] < centre < v[-1]:
        raise ValueError(f"centre {centre} lies outside the sweep")
    full_source, full_sink = np.interp(centre, v, source), np.interp(centre, v, sink)
    if full_source <= 0 or full_sink >= 0:
        raise ValueError(f"the full-scale currents at centre have the wrong signs ({full_source:.4g} and {full_sink:.4g} A)")

    # margin of the worse direction: positive while both currents are within tolerance
    margin = np.minimum(tolerance - np.abs(source / full_source - 1), tolerance - np.abs(sink / full_sink - 1))
    k = int(np.searchsorted(v, centre))
    if margin[k] <= 0 or margin[k - 1] <= 0:
        raise ValueError("the currents already leave the tolerance next to centre")

    def edge(indices):
        previous = None
        for index in indices:
            if margin[index] <= 0:
                return float(np.interp(0.0, [margin[index], margin[previous]], [v[index], v[previous]]))
            previous = index
        raise ValueError("the currents stay within tolerance up to the end of the sweep, so it is too short")

    return edge(range(k - 1, -1, -1)), edge(range(k, v.size))


@dataclasses.dataclass(frozen=True)
class Transfer:
    differences: list  # (vr - vs) over each window, V
    charges: list  # charge into out per reference cycle, C
    kcp: float  # small-signal average transconductance, A/V
    offset: float  # (vr - vs) at zero charge on the small-signal line, V
    range_low: float  # linear range below zero at COMPRESSION, V (magnitude)
    range_high: float  # linear range above zero at COMPRESSION, V
    compressed_low: bool  # False when the sweep ended before the compression point
    compressed_high: bool
    saturated_low: float  # charge per cycle at the most negative (vr - vs), C
    saturated_high: float  # charge per cycle at the most positive (vr - vs), C


@dataclasses.dataclass(frozen=True)
class EndToEnd:
    slope: float  # ramp slope at the crossing, V/s
    ratio: float  # held-value change per second of crossing offset, over slope
    kcp: float  # charge per cycle per volt of ramp displacement (slope times offset), over the reference period, A/V
    kpd_kcp: float  # slope / (2 pi frequency) times kcp, A/rad, or nan when no frequency is given
    offsets: list  # crossing minus the mean sampling instant, timed from the reference, for each fitted cycle, s
    held: list  # held value minus vdd/2, V
    charges: list  # charge into out per reference cycle, C


def linear_fit(charges, differences, span=SMALL_SIGNAL):
    """(slope in C/V, charge at zero in C) of the straight line through the points with |difference| <= span."""
    charges = measure._array("charges", charges, 3)
    differences = measure._array("differences", differences, 3)
    if charges.size != differences.size:
        raise ValueError(f"{charges.size} charges and {differences.size} input differences")
    near = np.abs(differences) <= span
    if near.sum() < 3 or np.ptp(differences[near]) < span / 2:
        raise ValueError(f"fewer than three points within {span} V of zero, or too narrow a spread")
    slope, intercept = np.polyfit(differences[near], charges[near], 1)
    if slope <= 0:
        raise ValueError(f"the charge falls as (vr - vs) rises (slope {slope:.4g} C/V): the output sign is reversed")
    return float(slope), float(intercept)


def compression_edges(charges, differences, slope, intercept, compression=COMPRESSION, span=SMALL_SIGNAL):
    """((range below zero, compressed), (range above zero, compressed)): on each side, the first |difference|
    beyond span at which the charge, less its value at zero, falls short of the small-signal line by compression.
    The edge is interpolated; a side that never compresses reports its last point and False."""
    charges = measure._array("charges", charges, 3)
    differences = measure._array("differences", differences, 3)
    if charges.size != differences.size:
        raise ValueError(f"{charges.size} charges and {differences.size} input differences")
    edges = []
    for sign in (-1, 1):
        side = sign * differences > span
        if not side.any():
            raise ValueError(f"no point beyond {span} V on the {'negative' if sign < 0 else 'positive'} side")
        order = np.argsort(np.abs(differences[side]))
        magnitude = np.abs(differences[side])[order]
        gain = ((charges[side] - intercept) / (slope * differences[side]))[order]
        margin = gain - (1 - compression)
        below = np.flatnonzero(margin < 0)
        if below.size == 0:
            edges.append((float(magnitude[-1]), False))
        elif below[0] == 0:
            edges.append((float(span + (magnitude[0] - span) * 1 / (1 - margin[0] / compression)), True))
        else:
            k = below[0]
            edges.append((float(np.interp(0.0, [margin[k], margin[k - 1]], [magnitude[k], magnitude[k - 1]])), True))
    return edges[0], edges[1]


# DECKS

def _kit(cells):
    text = Path(cells).read_text().lower()
    missing = [name for name in KIT if f".subckt {name.lower()} " not in text]
    return netlist.kit_cells(missing) + "\n" if missing else ""


def _supplies():
    return ["vsup vdd 0 {vdd}", "vlow low 0 0", "vhigh hib 0 {vdd}",
            "xhigh 0 vdd low high INVx1_ASAP7_75t_L", "xlowd 0 vdd hib lowd INVx1_ASAP7_75t_L",
            "xbias vdd 0 high ibn ibp vmid crobit_bias"]


def _bias_start(corner, folder, header, cells, seed=None, bias_levels=None):
    """.ic lines that hold crobit_bias and its enable at their running levels for the operating point. From 0 V
    the output line needs about 50 ns at tt and 100 ns at ss_hot to settle, longer than these decks run, and the
    product waits 128 ns after enable before the loop uses the bias. The decks that use it must not run with uic,
    under which the bias left its .ic levels at the first time point and ibn fell to 0.2 V within 10 ps.
    bias_levels, from crobit.bias_bench.levels with the same seed, saves the run of the bias alone."""
    found = bias_bench.levels(corner, folder, header, cells, seed=seed, known=bias_levels)
    return [*bias_bench.start_lines(found), f".ic v(high)={corner.vdd:.6f}"]


def _deck_cells(cells, lumped):
    """(cells, fixed) of a deck: the row form, or with lumped (from crobit.lumping.lump at the path xbias) the bias's
    static rows as one instance each with their solved draws. The bias's start levels stay those of the row form,
    which the lumped bias meets within crobit.lumping.SHIFT_LIMIT."""
    return (cells, None) if lumped is None else (lumped.cells, lumped.fixed)


def _deck_draws(cells, lumped, loop, body, corner, instances=("xsspd", "xgm", "xbias")):
    """(cells, fixed) of a deck: those of _deck_cells with lumped, or with loop (a crobit.lumping.Lumped at the
    loop deck's bias) its cells and the loop deck's draws on instances (loop_draws)."""
    if loop is not None and lumped is not None:
        raise ValueError("give lumped or loop, not both")
    deck_cells, fixed = _deck_cells(cells, lumped if loop is None else loop)
    if loop is not None:
        fixed = loop_draws(body, Path(deck_cells).read_text(), corner, loop, instances)
    return deck_cells, fixed


def _code(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"the transconductor code must be an integer from 0 to 15, not {code!r}")
    return ["high" if (int(code) >> bit) & 1 else "lowd" for bit in range(4)]


def _reference(source=None, supply="vdd"):
    """The reference chain of every deck of this module: a source (a 250 MHz pulse unless given) through 100 ohm
    and two kit inverters on supply to ref."""
    high = T_REF / 2 - 20e-12
    source = source or f"pulse(0 {{vdd}} {REF_EDGE:.4e} 20p 20p {high:.6e} {T_REF:.6e})"
    return [f"vref refs 0 {source}", "rref refs refa 100",
            f"xrefa 0 {supply} refa refb INVx2_ASAP7_75t_L", f"xrefb 0 {supply} refb ref INVx2_ASAP7_75t_L"]


def compliance(corner, folder, header, cells):
    """Output compliance of crobit_gm at full code: (v_low, v_high) in volts."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    # The coupling capacitors pass no DC, so the pair gates are driven through their internal nodes, each GATE_STEER
    # from the reset level vb.
    # the shunt lets the operating point converge at ff_cold; 1 pA at most per node against microamperes measured
    body = [".options rshunt=1e12", _kit(cells), *_supplies(), f"vvs vs 0 {vdd / 2:.6f}", f"vvr vr 0 {vdd / 2:.6f}",
            f"vout out 0 {vdd / 2:.6f}", "xgm vdd 0 vs vr high high ibn " + " ".join(_code(FULL_CODE)) + " out crobit_gm",
            "ega xgm.ga steer_a xgm.vb 0 1", "egb xgm.gb steer_b xgm.vb 0 1",
            "vsteer_a steer_a 0 0", "vsteer_b steer_b 0 0"]
    step = vdd / 350
    # one deck a direction: at ff_cold a second sweep in the same deck could not find its operating point
    currents = {}
    for name, sign in (("source", -1), ("sink", 1)):
        control = [f"alter vsteer_a dc={sign * GATE_STEER:.6f}", f"alter vsteer_b dc={-sign * GATE_STEER:.6f}",
                   f"dc vout 0 {vdd:.6f} {step:.6e}", f"wrdata {name}.dat i(vout)"]
        text = spice.deck(f"crobit_gm output compliance, {name}, {corner.name}", header, cells, "\n".join(body),
                          control, folder, corner=corner)
        currents[name] = spice.run(text, folder, f"compliance_{name}").data(name)
    source, sink = currents["source"], currents["sink"]
    if source.shape != sink.shape or source.shape[0] < 100:
        raise spice.SimulationError(f"{folder}: the output sweeps are short or unequal")
    # the source takes the current that the transconductor drives into out
    # compliance: both full-scale directions within 10% of their values at vdd/2
    return compliance_range(source[:, 0], source[:, 1], sink[:, 1], vdd / 2)


def _held_levels(step, repeat=3):
    """Input steps of the transient benches, in volts, each held for repeat cycles, and a mask of the cycles that
    follow a cycle at the same step. At low codes the mirrors do not settle within one window, so only those
    cycles are fitted."""
    levels, settled = [], []
    for value in (step, -step, step / 2):
        levels += [value] * repeat
        settled += [False] + [True] * (repeat - 1)
    return levels, np.array(settled)


def _sampled_input(vdd, levels):
    """PWL text of vin: flat at the mid level plus the step of each cycle from 0.5 ns before its reference edge
    until after the window closes, and a compensating step later in the cycle, so the average stays at the mid
    level and vr with it."""
    mid, points = vdd / 2, [(0.0, vdd / 2)]
    on_start, on_stop, back_start, back_stop = -0.5e-9, 2.2e-9, 2.35e-9, 3.35e-9
    ratio = (on_stop - on_start) / (back_stop - back_start)
    for k, level in enumerate(levels):
        edge = REF_EDGE + k * T_REF
        back = min(max(mid - level * ratio, 0.0), vdd)
        for start, stop, value in ((on_start, on_stop, mid + level), (back_start, back_stop, back)):
            points += [(edge + start, mid), (edge + start + 20e-12, value), (edge + stop, value), (edge + stop + 20e-12, mid)]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def _code_drive(codes):
    """Deck lines and net names for the code bits: static levels when the code never changes, otherwise each
    bit from a PWL source through a kit inverter, ramping from 1.5 ns before the reference edge of its cycle."""
    for code in codes:
        _code(code)
    if len(set(codes)) == 1:
        return [], _code(codes[0])
    lines, nets = [], []
    for bit in range(4):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for k in range(1, len(codes)):
            switch = REF_EDGE + k * T_REF - 1.5e-9
            points += [(switch, (codes[k - 1] >> bit) & 1), (switch + CODE_EDGE, (codes[k] >> bit) & 1)]
        # the source drives the complement, which the inverter turns back
        pwl = " ".join(f"{time:.6e} {{vdd*{1 - level}}}" for time, level in points)
        lines += [f"vbit{bit} bit{bit}_b 0 pwl({pwl})", f"xbit{bit} 0 vdd bit{bit}_b bit{bit} INVx1_ASAP7_75t_L"]
        nets.append(f"bit{bit}")
    return lines, nets


def distinct_times(data):
    """Rows of a wrdata table with every repeated time dropped but the last. Two steps closer than the printed
    digits come out with the same time."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[0] < 2:
        raise ValueError("need a table of at least two rows")
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    if np.any(np.diff(data[keep, 0]) < 0):
        raise ValueError("time runs backwards in the table")
    return data[keep]


def _window_run(corner, folder, header, cells, codes, levels, seed=None, name="window", vin=None,
                max_step=MAX_STEP, bias_levels=None, lumped=None):
    """A transient of crobit_sspd and crobit_gm with out held at vdd/2, one code and one input step per cycle:
    (charges, differences) of every cycle but the first."""
    vdd = corner.vdd
    cycles = len(codes)
    if len(levels) != cycles or cycles < 4:
        raise ValueError(f"need one input step per cycle and at least 4 cycles, not {len(levels)} steps and {cycles} codes")
    stop = REF_EDGE + cycles * T_REF - 0.3e-9
    drive, bits = _code_drive(codes)
    body = [_kit(cells), TRANSIENT_OPTIONS, *_supplies(), *_reference(), *drive,
            f"vin vin 0 pwl({vin or _sampled_input(vdd, levels)})",
            "xsspd vdd 0 ref vin vs vr gate crobit_sspd",
            f"vout out 0 {vdd / 2:.6f}",
            "xgm vdd 0 vs vr gate high ibn " + " ".join(bits) + " out crobit_gm",
            f".ic v(vr)={vdd / 2:.6f} v(vs)={vdd / 2:.6f}", *_bias_start(corner, folder, header, cells, seed, bias_levels)]
    vectors = ["v(ref)", "v(gate)", "v(vs)", "v(vr)", "i(vout)"]
    control = ["save " + " ".join(vectors), f"tran 1p {stop:.6e} 0 {max_step}", "wrdata wave.dat " + " ".join(vectors)]
    title = f"crobit_gm behind crobit_sspd, codes {min(codes)} to {max(codes)}, {corner.name}"
    deck_cells, fixed = _deck_cells(cells, lumped)
    text = spice.deck(title, header, deck_cells, "\n".join(body), control, folder, corner=corner, seed=seed, fixed=fixed)
    data = distinct_times(spice.run(text, folder, name, stop=stop).data())
    t, ref, gate, vs, vr, current = data.T
    # edges in the first half nanosecond are not cycles
    settled = REF_EDGE / 2
    edges = measure.crossings(t, ref, vdd / 2, 1)
    edges = edges[edges > settled]
    opens, closes = measure.crossings(t, gate, vdd / 2, 1), measure.crossings(t, gate, vdd / 2, -1)
    opens, closes = opens[opens > settled], closes[closes > settled]
    if edges.size != cycles or opens.size < cycles - 1:
        raise spice.SimulationError(f"{folder}: {edges.size} reference edges and {opens.size} windows in {cycles} cycles")

    # cycles from 0.5 ns before each reference edge, the first left out
    starts = edges[1:] - 0.5e-9
    if np.any(np.abs(np.diff(starts) - T_REF) > 1e-12):
        raise spice.SimulationError(f"{folder}: the reference edges are not {T_REF * 1e9:.1f} ns apart")
    charges = charge_per_cycle(t, current, starts[0], T_REF, starts.size)
    windows = [(o, c) for o in opens for c in closes[closes > o][:1] if o > starts[0]]
    if len(windows) != starts.size:
        raise spice.SimulationError(f"{folder}: {len(windows)} transconductor windows in {starts.size} cycles")
    differences = window_means(t, vr - vs, [w[0] for w in windows], [w[1] for w in windows])
    return charges, differences


def transconductance(corner, folder, header, cells, code):
    """Average transconductance Kcp of crobit_gm at a code behind crobit_sspd on a 250 MHz reference, A/V: the
    charge per reference cycle per volt of (vr - vs), over the reference period."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    _code(code)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if code == 0:
        return 0.0
    levels, settled = _held_levels(STEP)
    charges, differences = _window_run(corner, folder, header, cells, [code] * (len(levels) + 1), [0.0, *levels])
    slope, _ = charge_fit(charges[settled], differences[settled])
    return slope / T_REF


def transconductances(corner, folder, header, cells, codes):
    """{code: Kcp in A/V} for several codes in one run, five cycles a code. Kcp is not proportional to the code at
    the low end, where the mirrors settle more slowly than the window."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    codes = list(codes)
    for code in codes:
        _code(code)
    if not codes or 0 in codes:
        raise ValueError(f"the codes must be 1 to 15, and code 0 is off: {codes!r}")
    codes = [int(code) for code in codes]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # per code: two cycles at +STEP and three at -STEP, of which the second and the last two are fitted
    steps, fitted = [STEP, STEP, -STEP, -STEP, -STEP], np.array([False, True, False, True, True])
    sequence = [code for code in codes for _ in steps]
    charges, differences = _window_run(corner, folder, header, cells, [codes[0], *sequence], [0.0, *steps * len(codes)])
    table = {}
    for k, code in enumerate(codes):
        measured = slice(k * len(steps), (k + 1) * len(steps))
        slope, _ = charge_fit(charges[measured][fitted], differences[measured][fitted])
        table[code] = slope / T_REF
    return table


def transfer_levels(span=TRANSFER_SPAN, count=TRANSFER_LEVELS):
    """(vr - vs) of each cycle: zero, then alternating signs of rising magnitude, so vr stays near its mean."""
    if count < 5 or count % 2 == 0:
        raise ValueError(f"the level count must be odd and at least 5, not {count!r}")
    steps = np.linspace(0, span, count // 2 + 1)[1:]
    return [0.0] + [float(sign * step) for step in steps for sign in (1, -1)]


def transfer(corner, folder, header, cells, code, max_step=MAX_STEP, bias_levels=None, lumped=None):
    """Charge per reference cycle against (vr - vs) over +-TRANSFER_SPAN at one code, with the small-signal Kcp,
    the linear range on each side and the saturated charge. lumped places the bias's rows as one instance each."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    _code(code)
    if code == 0:
        raise ValueError("code 0 is off")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    differences = transfer_levels()
    # vs is vin at the sample, so vin steps by minus the wanted (vr - vs)
    levels = [0.0] + [-value for value in differences]
    charges, measured = _window_run(corner, folder, header, cells, [code] * len(levels), levels, name="transfer",
                                    max_step=max_step, bias_levels=bias_levels, lumped=lumped)
    slope, intercept = linear_fit(charges, measured)
    (low, compressed_low), (high, compressed_high) = compression_edges(charges, measured, slope, intercept)
    return Transfer(measured.tolist(), charges.tolist(), slope / T_REF, -intercept / slope, low, high, compressed_low,
                    compressed_high, float(charges[np.argmin(measured)]), float(charges[np.argmax(measured)]))


def narrower_side(result):
    """The smaller of a Transfer's two linear ranges, V. A side that never compressed counts with its last point."""
    low, high = float(result.range_low), float(result.range_high)
    if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
        raise ValueError(f"the transfer gives no linear range ({low}, {high})")
    return min(low, high)


def linear_range(corner, folder, header, cells, code, lumped=None):
    """Linear range of crobit_gm at a code, the narrower side of its transfer at COMPRESSION, V."""
    return narrower_side(transfer(corner, folder, header, cells, code, lumped=lumped))

KCP_STEP = 0.05  # (vr - vs) of the Kcp table, V, inside the linear range


def kcp_table(corner, folder, header, cells, codes, max_step=MAX_STEP, bias_levels=None):
    """{code: Kcp in A/V}, each code measured in two cycles at +-KCP_STEP after a cycle of its own at zero input.
    The input network is reset between windows, but the side-A mirror of a low code is still settling in the
    first window after a change: code 2 read 0.58 uS after code 8 at ff_cold, against 1.32 uS on its own."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    codes = list(codes)
    for code in codes:
        _code(code)
    if not codes or 0 in codes:
        raise ValueError(f"the codes must be 1 to 15, and code 0 is off: {codes!r}")
    codes = [int(code) for code in codes]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sequence, levels, fitted = kcp_plan(codes)
    charges, differences = _window_run(corner, folder, header, cells, sequence, levels, name="kcp", max_step=max_step,
                                       bias_levels=bias_levels)
    return kcp_from_pairs(codes, charges[fitted], differences[fitted])


def kcp_plan(codes):
    """(code of each cycle, input step of each cycle, mask of the fitted cycles among all but the first) for
    kcp_table: a first cycle that _window_run leaves out and a second at zero input, then per code one cycle at
    zero and a pair at -KCP_STEP and +KCP_STEP. At ss_hot the first code still read 17 % low with one cycle
    fewer, because the bias was settling from the start."""
    per_code = [0.0, -KCP_STEP, KCP_STEP]
    sequence = [codes[0], codes[0]] + [code for code in codes for _ in per_code]
    levels = [0.0, 0.0] + per_code * len(codes)
    fitted = np.array([False] + [False, True, True] * len(codes))
    return sequence, levels, fitted


def kcp_from_pairs(codes, charges, differences):
    """{code: Kcp} from two cycles per code, in order: the charge difference over the input difference, over the
    reference period."""
    charges = measure._array("charges", charges, 2)
    differences = measure._array("differences", differences, 2)
    if charges.size != differences.size or charges.size != 2 * len(codes):
        raise ValueError(f"{charges.size} charges and {differences.size} differences for {len(codes)} codes")
    table = {}
    for k, code in enumerate(codes):
        spread = differences[2 * k + 1] - differences[2 * k]
        if abs(spread) < 1e-3:
            raise ValueError(f"code {code}: the two cycles differ by {spread * 1e3:.3f} mV of input")
        kcp = (charges[2 * k + 1] - charges[2 * k]) / spread / T_REF
        if kcp <= 0:
            raise ValueError(f"code {code}: the charge falls as (vr - vs) rises: the output sign is reversed")
        table[code] = float(kcp)
    return table


END_TO_END_SWING = 0.02  # held-value offsets of the end-to-end ramps, V each side, so the gain is the local one
END_TO_END_POINTS = 5


def pulse_delay(corner, folder, header, cells, cycles=3, lumped=None, loop=None):
    """Mean delay from the rising edge of the reference source to the pulse's falling edge, s, with vin still.
    loop, as in end_to_end, gives the deck the loop deck's draws."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    stop = REF_EDGE + cycles * T_REF - 0.3e-9
    body = [_kit(cells), TRANSIENT_OPTIONS, *_supplies(), *_reference(), f"vin vin 0 {vdd / 2:.6f}",
            "xsspd vdd 0 ref vin vs vr gate crobit_sspd",
            "xgm vdd 0 vs vr gate high ibn high high high high gm_out crobit_gm", f"vgm gm_out 0 {vdd / 2:.6f}",
            f".ic v(vr)={vdd / 2:.6f} v(vs)={vdd / 2:.6f}"]
    vectors = ["v(ref)", "v(xsspd.pulse)"]
    control = ["save " + " ".join(vectors), f"tran 0.5p {stop:.6e} 0 {MAX_STEP} uic", "wrdata wave.dat " + " ".join(vectors)]
    deck_cells, fixed = _deck_draws(cells, lumped, loop, "\n".join(body), corner)
    text = spice.deck(f"crobit_sspd pulse delay, {corner.name}", header, deck_cells, "\n".join(body), control, folder,
                      corner=corner, fixed=fixed)
    data = distinct_times(spice.run(text, folder, "delay", stop=stop).data())
    return edge_delay(data[:, 0], data[:, 2], vdd, cycles)


def edge_delay(t, pulse, vdd, cycles):
    """Mean of the pulse falling edge minus the rising edge of the reference source in the same cycle, over every
    cycle but the first. The source edge, not the ref node behind the kit inverters, is what the stimulus is timed
    from."""
    falls = measure.crossings(t, pulse, vdd / 2, -1)
    falls = falls[falls > REF_EDGE / 2]
    if falls.size != cycles:
        raise spice.SimulationError(f"{falls.size} pulses in {cycles} cycles")
    delays = falls - (REF_EDGE + T_REF * np.arange(cycles))
    if np.any(delays <= 0) or np.any(delays > 0.5e-9):
        raise spice.SimulationError(f"pulse delays of {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    return float(np.mean(delays[1:]))


def _end_to_end_input(vdd, crossings, slope, swing=0.15, shape=None):
    """PWL text of vin: a rise through vdd/2 at each crossing with the given slope, held high through the
    window, then low for as long, so the average stays at vdd/2. With shape (a RingShape), vin is instead that
    period repeated, its rising crossing at each crossing, from 1.9 ns before it to 2.0 ns after, so the sampler
    sees the ring's own waveform around the window."""
    if shape is not None:
        return _shaped_input(crossings, shape)
    span = swing / slope
    points = [(0.0, vdd / 2 - swing)]
    for cross in crossings:
        points += [(cross - span, vdd / 2 - swing), (cross + span, vdd / 2 + swing),
                   (cross + 1.9e-9, vdd / 2 + swing), (cross + 1.95e-9, vdd / 2 - swing)]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


@dataclasses.dataclass(frozen=True)
class RingShape:
    period: float  # s
    times: tuple  # s from the rising crossing, -period/2 to period/2, the last left out
    values: tuple  # V
    level: float  # V, the crossing level


SHAPE_POINTS = 60  # samples of one period, 2.8 ps at 6 GHz, about the step limit: each is a breakpoint of the source
SHAPE_PERIOD_SPREAD = 0.02  # largest spread of the record's periods about their median, as a share


def ring_shape(t, v, level, points=SHAPE_POINTS):
    """One period of a free-running ring's node from a record of several periods: the period is the median of the
    rising crossings of level, and the period is taken about the crossing nearest the record's middle that has
    half a period of record on each side. A record whose periods spread by more than SHAPE_PERIOD_SPREAD does not
    run free and raises."""
    t, v = measure._array("t", t, 3), measure._array("v", v, 3)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise ValueError("the record's times must rise and match its values")
    rising = measure.crossings(t, v, float(level), 1)
    if rising.size < 3:
        raise ValueError(f"the record crosses {level:.3f} V upward {rising.size} times; it needs three or more")
    periods = np.diff(rising)
    period = float(np.median(periods))
    if np.max(np.abs(periods - period)) > SHAPE_PERIOD_SPREAD * period:
        raise ValueError(f"the record's periods spread from {periods.min() * 1e12:.2f} to {periods.max() * 1e12:.2f} ps")
    inside = rising[(rising - period / 2 >= t[0]) & (rising + period / 2 <= t[-1])]
    if inside.size == 0:
        raise ValueError("no rising crossing has half a period of record on each side")
    centre = inside[np.argmin(np.abs(inside - (t[0] + t[-1]) / 2))]
    times = np.linspace(-period / 2, period / 2, int(points), endpoint=False)
    return RingShape(period, tuple(times.tolist()), tuple(np.interp(centre + times, t, v).tolist()), float(level))


def _shaped_input(crossings, shape):
    times = np.asarray(shape.times)
    first = crossings[0] if len(crossings) else 0.0
    points = [(0.0, float(np.interp(-first, times, shape.values, period=shape.period)))]
    for k, cross in enumerate(crossings):
        start, stop = (0.0 if k == 0 else cross - 1.9e-9), cross + 2.0e-9
        for n in range(int(np.floor((start - cross) / shape.period)) - 1, int(np.ceil((stop - cross) / shape.period)) + 1):
            for time, value in zip(cross + n * shape.period + times, shape.values):
                if start <= time < stop and (not points or time > points[-1][0]):
                    points.append((float(time), value))
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def loop_draws(body, cells_text, corner, lumped, instances=("xsspd", "xgm", "xbias")):
    """fixed draws for a block deck whose instances of crobit_sspd, crobit_gm and crobit_bias stand for the loop
    deck's xtop.xsspd, xtop.xgm and xtop.xbias: each transistor takes the draw of its name under xtop, and the
    bias's lumped rows take the draws that lumped (solved at crobit.lumping.PATH, the loop deck's bias) holds. The
    draw is keyed by the flattened name, so without this a block bench measures another sample than the loop's."""
    from . import lumping, mismatch

    if tuple(lumping.PATH[:-1]) != ("xtop",):
        raise ValueError(f"the loop deck's bias is not under xtop but under {'.'.join(lumping.PATH)}")
    names = netlist.transistors(body, cells_text)
    fixed, placed = {}, set()
    for name in names:
        head, _, rest = name.partition(".")
        instance = rest.split(".")[0]
        if instance in instances:
            fixed[name] = mismatch.offset(f"{head}.xtop.{rest}", corner.vt_sigma, corner.vt_seed)
            placed.add(instance)
    if placed != set(instances):
        raise ValueError(f"the deck places no transistor under {', '.join(sorted(set(instances) - placed))}")
    rows = {}
    for name, value in lumped.fixed.items():
        head, _, rest = name.partition(".")
        if not rest.startswith("xtop.xbias."):
            raise ValueError(f"{name} is not a row of the loop deck's bias")
        rows[f"{head}.{rest[len('xtop.'):]}"] = value
    missing = sorted(set(rows) - set(names))
    if missing:
        raise ValueError(f"the deck places no {missing[0]}, a lumped row of the loop deck's bias")
    return fixed | rows


def end_to_end(corner, folder, header, cells, code, slope, frequency=None, lumped=None, shape=None,
               swing=END_TO_END_SWING, alternate=False, loop=None, out_level=None):
    """Gain from a ramp on vin through crobit_sspd and crobit_gm to the charge on out: the ramp crosses vdd/2 at
    END_TO_END_POINTS offsets around the mean sampling instant, one a cycle, timed from the reference. lumped places
    the bias's rows as one instance each in both decks.

    The other options drive sampler and transconductor closer to the loop (note on the loop gain in situ): shape
    (a RingShape) replaces the ramp by the ring's own waveform; swing (V at slope) sets the offsets each side;
    alternate takes them as -swing, +swing, -swing, ... so each sample follows one of the other sign, as the
    in-situ runs do; loop (a crobit.lumping.Lumped at the loop deck's bias) gives sampler, transconductor and bias
    the draws of the loop deck's own instances, in place of lumped (the bias's start levels stay those of the block
    deck's own draw, and the bias settles from them); out_level holds out at that voltage instead of vdd/2."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    _code(code)
    slope = measure._finite("slope", slope)
    if code == 0 or slope <= 0:
        raise ValueError(f"need a code from 1 to 15 and a positive slope, not {code!r} and {slope!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    if not swing > 0:
        raise ValueError(f"the swing must be positive, not {swing!r}")
    delay = pulse_delay(corner, folder / "delay", header, cells, lumped=lumped, loop=loop)
    if alternate:
        offsets = swing * np.where(np.arange(END_TO_END_POINTS) % 2, 1.0, -1.0) / slope
    else:
        offsets = np.linspace(-swing, swing, END_TO_END_POINTS) / slope
    # the first cycle, in which the sampler settles, is left out
    planned = [0.0, *offsets]
    crossings = [REF_EDGE + k * T_REF + delay + value for k, value in enumerate(planned)]
    cycles = len(planned)
    stop = REF_EDGE + cycles * T_REF - 0.3e-9
    bits = _code(code)
    body = [_kit(cells), TRANSIENT_OPTIONS, *_supplies(), *_reference(),
            f"vin vin 0 pwl({_end_to_end_input(vdd, crossings, slope, min(0.3, vdd / 2 - 0.03), shape)})",
            "xsspd vdd 0 ref vin vs vr gate crobit_sspd",
            f"vout out 0 {vdd / 2 if out_level is None else measure._finite('out_level', out_level):.6f}",
            "xgm vdd 0 vs vr gate high ibn " + " ".join(bits) + " out crobit_gm",
            f".ic v(vr)={vdd / 2:.6f} v(vs)={vdd / 2:.6f}", *_bias_start(corner, folder, header, cells)]
    vectors = ["v(ref)", "v(xsspd.pulse)", "v(vs)", "i(vout)"]
    control = ["save " + " ".join(vectors), f"tran 0.5p {stop:.6e} 0 {MAX_STEP}", "wrdata wave.dat " + " ".join(vectors)]
    deck_cells, fixed = _deck_draws(cells, lumped, loop, "\n".join(body), corner)
    text = spice.deck(f"crobit_sspd and crobit_gm end to end, {slope * 1e-9:.1f} V/ns, {corner.name}", header,
                      deck_cells, "\n".join(body), control, folder, corner=corner, fixed=fixed)
    data = distinct_times(spice.run(text, folder, "end_to_end", stop=stop).data())
    t, ref, pulse, vs, current = data.T
    edges = measure.crossings(t, ref, vdd / 2, 1)
    falls = measure.crossings(t, pulse, vdd / 2, -1)
    edges, falls = edges[edges > REF_EDGE / 2], falls[falls > REF_EDGE / 2]
    if edges.size != cycles or falls.size != cycles:
        raise spice.SimulationError(f"{folder}: {edges.size} reference edges and {falls.size} pulses in {cycles} cycles")
    charges = charge_per_cycle(t, current, edges[1] - 0.5e-9, T_REF, cycles - 1)
    held = np.interp(falls[1:] + 20e-12, t, vs) - vdd / 2
    # The pulse edge itself moves by up to a picosecond with the input level, through the switches' gates, so the
    # offsets are taken from the reference, which is what the loop's phase is measured against.
    return end_to_end_gain(slope, offsets, held, charges, frequency)


RING_LEAD = 3.0e-9  # first reference edge of the ring-driven run: the ring runs free from its operating point before it
RING_PLACEMENTS = (-3e-12, -3e-12, 3e-12, 3e-12)  # ring crossing minus pulse fall of each window, the in-situ runs'
RING_CONDITIONING = 1  # first windows left out, as in the in-situ runs
RING_INSTANCES = ("xsspd", "xgm", "xbias", "xring", "xbuffer")  # of the ring deck, as the loop deck places them


def ring_end_to_end(corner, folder, header, cells, band, vtune, code, placements=RING_PLACEMENTS, lumped=None,
                    loop=None):
    """Gain from the transistor ring's own phase through crobit_sspd and crobit_gm to the charge into vtune: the
    ring's deck of crobit.ring_bench (ring, bias, buffer into the spine, sampler, an inverter in place of the
    divider's input) at band with vtune forced through its FORCE_OHMS, and crobit_gm on it at code, its output on
    vtune as in the loop. A first run with the reference held low gives the ring's rising crossings of vdd/2; the
    second places one reference edge a cycle so that the sampler's pulse falls each placement (crossing minus
    fall) from a crossing. The offsets fitted are those of the second run itself, between the pulse's fall and the
    nearest rising crossing of the ring, which the sampler pulls. loop (a crobit.lumping.Lumped at the loop deck's
    bias) gives the ring, buffer, sampler, transconductor and bias the loop deck's draws, in place of lumped."""
    from . import ring_bench

    corner = corners.corner(corner) if isinstance(corner, str) else corner
    _code(code)
    placements = measure._array("placements", placements, RING_CONDITIONING + 2)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    cells_text = Path(_deck_cells(cells, lumped if loop is None else loop)[0]).read_text()
    delay = pulse_delay(corner, folder / "delay", header, cells, lumped=lumped, loop=loop)
    levels = bias_bench.levels(corner, folder, header, cells)
    stop = RING_LEAD + placements.size * T_REF - 0.3e-9

    def deck(name, edges, start):
        lines = ring_bench.body(cells_text, vtune, start=start, source_ohms=ring_bench.FORCE_OHMS,
                                bias_levels=levels).split("\n")
        # the reference reaches the sampler through the chain of the other benches of this module, from which
        # pulse_delay was measured, in place of the ring deck's inverter that holds it low
        drive = ["xref_drive 0 vdd_aux ref_level ref INVx1_ASAP7_75t_L", "vref_level ref_level 0 {vdd}"]
        if not all(line in lines for line in drive):
            raise spice.SimulationError("the ring's deck holds no reference drive to replace")
        lines = [line for line in lines if line not in drive]
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + 20e-12, vdd), (edge + T_REF / 2 - 20e-12, vdd), (edge + T_REF / 2, 0.0)]
        lines += _reference("pwl(" + " ".join(f"{a:.6e} {b:.6f}" for a, b in points) + ")", "vdd_aux")
        lines += ["vlow low 0 0", "vhigh hib 0 {vdd}", "xhigh 0 vdd_aux low high INVx1_ASAP7_75t_L",
                  "xlowd 0 vdd_aux hib lowd INVx1_ASAP7_75t_L",
                  "xgm vdd_aux 0 vs vr gate high ibn " + " ".join(_code(code)) + " vtune crobit_gm",
                  f".ic v(vr)={vdd / 2:.6f} v(vs)={vdd / 2:.6f}"]
        # the band bits: each bit's level source is low where the band's bit is set, since its drive inverts it
        for k, bit in enumerate(ring_bench.BITS):
            source = f"v{bit}_level {bit}_level 0 {{vdd}}"
            if source not in lines:
                raise spice.SimulationError(f"the ring's deck holds no level source of band bit {bit}")
            lines[lines.index(source)] = source.replace("{vdd}", "0") if (band >> k) & 1 else source
        body = "\n".join(lines)
        body = ring_bench.kit_cells(body, cells_text) + body
        deck_cells, fixed = _deck_draws(cells, lumped, loop, body, corner, RING_INSTANCES)
        vectors = ["v(ph1)", "v(xsspd.pulse)", "v(vs)", "i(vtune_source)"]
        control = ["save " + " ".join(vectors), f"tran 1p {stop:.6e} 0 {ring_bench.MAX_STEP:.1e}",
                   "wrdata wave.dat " + " ".join(vectors)]
        text = spice.deck(f"ring, crobit_sspd and crobit_gm, band {band}, {corner.name}", header, deck_cells, body,
                          control, folder / name, corner=corner, fixed=fixed)
        return distinct_times(spice.run(text, folder / name, name, stop=stop).data())

    # an operating point that fails with ph0 held low is tried with it held high, as the ring bench does; the
    # sampled run starts as the free run did, so that the ring's crossings are the same until the first window
    for start in ("0.1", ring_bench.HIGH_START):
        try:
            free = deck("free", [], start)
            break
        except spice.SimulationError:
            if start == ring_bench.HIGH_START:
                raise
    t, ph1 = free[:, 0], free[:, 1]
    crossings = measure.crossings(t, ph1, vdd / 2, 1)
    ring = crossings[crossings > 1.5e-9]
    frequency = measure.frequency(t[t > 1.5e-9], ph1[t > 1.5e-9], vdd / 2)
    slopes = [np.interp(c, t[1:], np.diff(ph1) / np.diff(t)) for c in ring]
    slope = float(np.median(slopes))
    edges = []
    for k, placement in enumerate(placements):
        wanted = RING_LEAD + k * T_REF + delay
        crossing = ring[np.argmin(np.abs(ring - wanted))]
        edges.append(crossing - placement - delay)
    data = deck("sampled", edges, start)
    return ring_gain(*data.T, edges, placements, slope, frequency, vdd), float(frequency)


RING_TOLERANCE = 2e-12  # largest offset of a window from its placement; the sampler's pull moves the ring by less


def ring_gain(t, ph1, pulse, vs, current, edges, placements, slope, frequency, vdd):
    """EndToEnd of a ring-driven run from its waveforms: each window's offset is the ring's rising crossing of
    vdd/2 nearest the pulse's fall, minus that fall; its held value is vs 20 ps after the fall; its charge is that
    of current over the reference period from 0.5 ns before its edge. The first RING_CONDITIONING windows are left
    out. A window whose offset lies more than RING_TOLERANCE from its placement, or a pulse too many or too few,
    raises."""
    placements = measure._array("placements", placements, RING_CONDITIONING + 2)
    edges = measure._array("edges", edges, RING_CONDITIONING + 2)
    if edges.size != placements.size:
        raise ValueError(f"{edges.size} reference edges for {placements.size} placements")
    falls = measure.crossings(t, pulse, vdd / 2, -1)
    falls = falls[falls > edges[0] - 0.1e-9]
    if falls.size != placements.size:
        raise spice.SimulationError(f"{falls.size} pulses for {placements.size} placements")
    rising = measure.crossings(t, ph1, vdd / 2, 1)
    if rising.size < 2:
        raise spice.SimulationError("the ring does not run")
    offsets = np.array([rising[np.argmin(np.abs(rising - fall))] - fall for fall in falls])
    if np.any(np.abs(offsets - placements) > RING_TOLERANCE):
        raise spice.SimulationError(f"offsets of {np.round(offsets * 1e12, 2)} ps against placements of "
                                    f"{np.round(placements * 1e12, 2)} ps")
    held = np.interp(falls + 20e-12, t, vs) - vdd / 2
    charges = np.array([charge_per_cycle(t, current, edge - 0.5e-9, T_REF, 1)[0] for edge in edges])
    keep = slice(RING_CONDITIONING, None)
    return end_to_end_gain(slope, offsets[keep], held[keep], charges[keep], frequency)


def end_to_end_gain(slope, offsets, held, charges, frequency=None):
    """EndToEnd from the crossing offsets (crossing minus sampling instant, s), the held values (V about the mid
    level) and the charges per cycle (C). A later crossing holds a lower value, which raises (vr - vs) and the
    charge."""
    offsets = measure._array("offsets", offsets, 3)
    held, charges = measure._array("held", held, 3), measure._array("charges", charges, 3)
    if not offsets.size == held.size == charges.size:
        raise ValueError("offsets, held values and charges differ in length")
    if np.ptp(offsets) <= 0:
        raise ValueError("the crossing offsets do not spread")
    held_slope = np.polyfit(offsets, held, 1)[0]
    charge_slope = np.polyfit(offsets, charges, 1)[0]
    if held_slope >= 0:
        raise ValueError("the held value rises as the crossing comes later: the sampler does not follow the ramp")
    # cycles at the same offset (alternating offsets) are checked by their mean
    distinct, group = np.unique(np.round(offsets, 13), return_inverse=True)  # cycles within 0.1 ps count as one offset
    means = np.array([held[group == k].mean() for k in range(distinct.size)])
    if np.any(np.diff(means) >= 0):
        raise ValueError("the held value does not fall steadily as the crossing comes later")
    # a ramp placed off the sampling instant is held on its flat ends, where the held value hardly moves
    if np.ptp(held) < 0.5 * slope * np.ptp(offsets):
        raise ValueError(f"the held value spans {np.ptp(held) * 1e3:.1f} mV, under half of what the ramp moved: "
                         "the ramp missed the sampling instant")
    kcp = charge_slope / slope / T_REF
    if kcp <= 0:
        raise ValueError("the charge falls as the crossing comes later: the output sign is reversed")
    kpd_kcp = math.nan if frequency is None else slope / (2 * math.pi * measure._finite("frequency", frequency)) * kcp
    return EndToEnd(float(slope), float(-held_slope / slope), float(kcp), float(kpd_kcp), offsets.tolist(), held.tolist(),
                    charges.tolist())


def offset_sweep(corner, folder, header, cells, seeds, code=FULL_CODE):
    """Input-referred offset of crobit_gm behind crobit_sspd for each mismatch seed, at the corner's vt_sigma."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds given")
    results = []
    for seed in seeds:
        if isinstance(seed, bool) or int(seed) != seed:
            raise ValueError(f"a seed must be an integer, not {seed!r}")
        run_folder = folder / f"seed{int(seed)}"
        run_folder.mkdir(parents=True, exist_ok=True)
        levels, settled = _held_levels(STEP)
        charges, differences = _window_run(corner, run_folder, header, cells, [code] * (len(levels) + 1),
                                           [0.0, *levels], seed=int(seed))
        slope, offset = charge_fit(charges[settled], differences[settled])
        results.append(Offset(int(seed), offset * 1e3, abs(offset) / reference_slope() * 1e12, slope / T_REF))
    return results


def leakage(corner, folder, header, cells, volts, disabled=True):
    """Current that crobit_gm and crobit_filter draw from vtune while they are off, at each vtune in volts:
    {"gm_disabled": [...], "gm_parked": [...], "filter": [...]} in amperes, positive out of vtune. The
    transconductor is disabled (en low) or enabled between windows (gate low, vs = vr), the filter has its
    preset low and vmid from crobit_bias. Without disabled the deck leaves out the disabled cell, and
    "gm_disabled" is None."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    volts = measure._array("volts", volts)
    if volts.min() <= 0 or volts.max() >= corner.vdd:
        raise ValueError(f"vtune must lie between the rails, not {volts.min():.3f} to {volts.max():.3f} V")
    vdd = corner.vdd
    sources = ["vdis", "vpark", "vfil"] if disabled else ["vpark", "vfil"]
    body = [_kit(cells), *_supplies(), f"vvs vs 0 {vdd / 2:.6f}", f"vvr vr 0 {vdd / 2:.6f}",
            f"vdis vt_dis 0 {vdd / 2:.6f}", f"vpark vt_park 0 {vdd / 2:.6f}", f"vfil vt_fil 0 {vdd / 2:.6f}",
            "xdis vdd 0 vs vr lowd lowd ibn " + " ".join(_code(FULL_CODE)) + " vt_dis crobit_gm",
            "xpark vdd 0 vs vr lowd high ibn " + " ".join(_code(FULL_CODE)) + " vt_park crobit_gm",
            "xfil vdd 0 vt_fil vmid lowd crobit_filter"]
    if not disabled:
        body = [line for line in body if not line.startswith(("vdis ", "xdis "))]
    control = []
    for k, volt in enumerate(volts):
        control += [f"alter {source} dc={volt:.6f}" for source in sources]
        control += ["op", "print " + " ".join(f"i({source})" for source in sources)]
    # At ff_cold the operating point of the disabled cell, whose rails and gates float, fails on the kit's
    # BSIM-CMG. It is then solved with 1 nS of gmin and 1 TOhm node shunts, which moved the tt and ss_hot currents
    # by 15 % and 0.2 %. The shunts' own current reaches vtune (0.14 nA at 100 GOhm at ff_cold, scaling as
    # 1/R), so the ff_cold figure of about 25 pA holds some 14 pA of it and is an upper bound.
    for options in ("", LEAKAGE_FALLBACK):
        text = spice.deck(f"leakage into vtune, {corner.name}", header, cells, "\n".join([options, *body]), control,
                          folder, corner=corner)
        try:
            run = spice.run(text, folder, "leakage")
            break
        except spice.SimulationError as error:
            if options or "operating point" not in str(error) and "op failed" not in str(error):
                raise
    names = tuple(f"i({source})" for source in sources)
    found = [line.split("=")[1] for line in run.log.split("\n") if line.strip().startswith(names)]
    if len(found) != len(names) * volts.size:
        raise spice.SimulationError(f"{folder}: {len(found)} leakage currents printed, {len(names) * volts.size} "
                                    "expected")
    values = dict(zip(sources, np.array([float(value) for value in found]).reshape(volts.size, len(names)).T))
    # a source current is positive into its + node, which is what the block draws out of vtune
    return {"gm_disabled": values["vdis"].tolist() if disabled else None, "gm_parked": values["vpark"].tolist(),
            "filter": values["vfil"].tolist(), "options": options}


def supply_current(corner, folder, header, cells, code=FULL_CODE):
    """Current that crobit_gm draws from vdd with en high, (in the window, between windows) in amperes, with
    vs = vr at vdd/2 and out held there."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    body = [".options rshunt=1e12", _kit(cells), *_supplies(), "vgm vdd_gm 0 {vdd}", f"vvs vs 0 {vdd / 2:.6f}",
            f"vvr vr 0 {vdd / 2:.6f}", f"vout out 0 {vdd / 2:.6f}", f"vgate gate 0 {vdd:.6f}",
            "xgm vdd_gm 0 vs vr gate high ibn " + " ".join(_code(code)) + " out crobit_gm"]
    control = ["op", "print i(vgm)", "alter vgate dc=0", "op", "print i(vgm)"]
    text = spice.deck(f"crobit_gm supply current, {corner.name}", header, cells, "\n".join(body), control, folder,
                      corner=corner)
    run = spice.run(text, folder, "supply")
    found = [float(line.split("=")[1]) for line in run.log.split("\n") if line.strip().startswith("i(vgm)")]
    if len(found) != 2:
        raise spice.SimulationError(f"{folder}: {len(found)} supply currents printed, 2 expected")
    # the source delivers current out of its + node, which ngspice reports as negative
    return -found[0], -found[1]


def kickback(corner, folder, header, cells, band, vtune, cycles=16):
    """Reference spur of the free-running ring at a band and a held vtune, with crobit_sspd sampling ph1 and with
    its reference held low: (frequency in Hz, spur with the sampler running, spur with it idle), both in dBc.
    The ring drives crobit_buffer into the spine, and the transconductor loads vs and vr."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    if isinstance(band, bool) or int(band) != band or not 0 <= band <= 31:
        raise ValueError(f"band must be an integer from 0 to 31, not {band!r}")
    vtune = measure._finite("vtune", vtune)
    settle = 6e-9
    stop = REF_EDGE + settle + (cycles + 1) * T_REF
    results = []
    for name, reference in (("running", _reference()), ("idle", ["xrefb 0 vdd hib ref INVx2_ASAP7_75t_L"])):
        bits = ["high" if (int(band) >> bit) & 1 else "lowd" for bit in range(5)]
        body = [_kit(cells), ".options method=trap", *_supplies(), *reference,
                f"vtune vtune_source 0 {vtune:.6f}", "rtune vtune_source vtune 2.5k", "ctune vtune 0 {2p*cscale}",
                "xring vdd 0 vtune ibn " + " ".join(bits) + " ph0 ph1 ph2 crobit_ring",
                "xbuffer vdd 0 ph0 out crobit_buffer", "cspine out 0 {30f*cscale}",
                "xdivider_load 0 vdd ph2 ph2_load INVx2_ASAP7_75t_L",
                "xsspd vdd 0 ref ph1 vs vr gate crobit_sspd",
                "xgm vdd 0 vs vr gate lowd ibn lowd lowd lowd lowd vtune_gm crobit_gm",
                f"vgm vtune_gm 0 {vtune:.6f}",
                f".ic v(vtune)={vtune:.6f} v(vr)={corner.vdd / 2:.6f} v(ph0)=0 v(ph1)={corner.vdd:.6f}"]
        # no uic: the operating point holds ph0 and ph1 apart, so the ring starts at once
        control = ["save v(ph1)", f"tran 1p {stop:.6e} 0 1p", "wrdata wave.dat v(ph1)"]
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        text = spice.deck(f"sampler kick-back on the ring, {corner.name}", header, cells, "\n".join(body), control,
                          run_folder, corner=corner)
        data = spice.run(text, run_folder, "kickback", stop=stop).data()
        t, v = data[:, 0], data[:, 1]
        t0 = REF_EDGE + settle - 0.5e-9
        keep = t >= t0
        frequency = measure.frequency(t[keep], v[keep], corner.vdd / 2)
        results.append((frequency, measure.spur_dbc(t, v, F_REF, frequency, t0, cycles)))
    return results[0][0], results[0][1], results[1][1]


def _ramps(vdd, falls, slope, swing=0.15):
    """PWL text of an input that crosses vdd/2 with the given slope at each instant in falls, and rests between."""
    span = swing / slope
    points = [(0.0, vdd / 2 - swing)]
    for fall in falls:
        points += [(fall - span, vdd / 2 - swing), (fall + span, vdd / 2 + swing), (fall + 1e-9, vdd / 2 + swing),
                   (fall + 1e-9 + 2 * span, vdd / 2 - swing)]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def aperture_of(t, vin, held, fall, span):
    """Pulse falling edge minus the instant, within span of it, at which the rising input had the held value."""
    t, vin = measure._wave(t, vin)
    inside = (t > fall - span) & (t < fall + span)
    if inside.sum() < 3 or np.any(np.diff(vin[inside]) <= 0):
        raise ValueError("the input does not rise steadily around the pulse edge")
    if not vin[inside][0] <= held <= vin[inside][-1]:
        raise ValueError(f"the held value {held:.4f} V lies outside the ramp around the pulse edge")
    return float(fall - np.interp(held, vin[inside], t[inside]))


def sampler(corner, folder, header, cells, offsets=(-0.05, 0.0, 0.05), slopes=(5.655e9, 20e9)):
    """Timing, charge injection and aperture of crobit_sspd, read 20 ps after each pulse, before the window
    opens. The transconductor loads vs and vr with its enable low."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    vdd = corner.vdd
    levels = [vdd / 2 + offset for offset in offsets]
    hold = 20e-12

    def run(name, vin, cycles):
        stop = REF_EDGE + cycles * T_REF - 0.3e-9
        body = [_kit(cells), TRANSIENT_OPTIONS, *_supplies(), *_reference(), f"vin vin 0 pwl({vin})",
                "xsspd vdd 0 ref vin vs vr gate crobit_sspd",
                "xgm vdd 0 vs vr gate lowd ibn lowd lowd lowd lowd gm_out crobit_gm", f"vgm gm_out 0 {vdd / 2:.6f}",
                f".ic v(vr)={vdd / 2:.6f} v(vs)={vdd / 2:.6f}"]
        vectors = ["v(ref)", "v(xsspd.pulse)", "v(gate)", "v(vs)", "v(vin)"]
        control = ["save " + " ".join(vectors), f"tran 0.5p {stop:.6e} 0 0.5p uic", "wrdata wave.dat " + " ".join(vectors)]
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        text = spice.deck(f"crobit_sspd {name}, {corner.name}", header, cells, "\n".join(body), control, run_folder,
                          corner=corner)
        data = spice.run(text, run_folder, name, stop=stop).data()
        t = data[:, 0]
        edges = measure.crossings(t, data[:, 1], vdd / 2, 1)
        rises, falls = measure.crossings(t, data[:, 2], vdd / 2, 1), measure.crossings(t, data[:, 3], vdd / 2, 1)
        edges, rises, falls = (x[x > REF_EDGE / 2] for x in (edges, rises, falls))
        ends = measure.crossings(t, data[:, 2], vdd / 2, -1)
        closes = measure.crossings(t, data[:, 3], vdd / 2, -1)
        if not edges.size == rises.size == cycles or ends[ends > REF_EDGE / 2].size != cycles:
            raise spice.SimulationError(f"{run_folder}: {edges.size} reference edges and {rises.size} pulses in {cycles} cycles")
        return t, data, edges, rises, ends[ends > REF_EDGE / 2], falls, closes[closes > REF_EDGE / 2]

    # still input, one level a cycle after a first cycle at mid level
    points = [(0.0, vdd / 2)]
    for k, level in enumerate([vdd / 2, *levels]):
        points += [(REF_EDGE + k * T_REF - 1.5e-9, level), (REF_EDGE + (k + 1) * T_REF - 1.5e-9 - 20e-12, level)]
    t, data, edges, rises, ends, opens, closes = run("still", " ".join(f"{a:.6e} {b:.6f}" for a, b in points), len(levels) + 1)
    held = np.interp(ends + hold, t, data[:, 4]) - np.interp(ends + hold, t, data[:, 5])
    injection = dict(zip(levels, held[1:1 + len(levels)].tolist()))
    delay = float(np.mean(ends - edges))
    width = float(np.mean(ends - rises))
    gap = float(np.mean(opens[:ends.size] - ends))
    window = float(np.mean(closes[:opens.size] - opens))

    # ramps through vdd/2 at the pulse's falling edge, timed from the still run
    aperture = {}
    for slope in slopes:
        falls = ends[0] + T_REF * np.arange(4)
        t, data, edges, rises, ends, *_ = run(f"ramp{slope * 1e-9:.2f}", _ramps(vdd, falls, slope), 4)
        values = [aperture_of(t, data[:, 5], np.interp(end + hold, t, data[:, 4]), end, 0.8 * 0.15 / slope) for end in ends[1:]]
        aperture[slope] = float(np.mean(values))
    return Sampler(delay, width, gap, window, injection, aperture)


def filter_preset(corner, folder, header, cells, hold=120e-9, after=20e-9):
    """crobit_filter from empty capacitors with the preset high and vmid from crobit_bias, then released:
    (time for vtune and the C1 node to come within 1 mV of vmid, vtune step at the release in volts)."""
    corner = corners.corner(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    release = REF_EDGE + hold
    stop = release + after
    body = [_kit(cells), ".options method=trap", *_supplies(),
            f"vpre preset_b 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})",
            "xpre 0 vdd preset_b preset INVx1_ASAP7_75t_L",
            "xfil vdd 0 vtune vmid preset crobit_filter",
            ".ic v(vtune)=0 v(xfil.nc1)=0"]
    vectors = ["v(vtune)", "v(xfil.nc1)", "v(vmid)"]
    control = ["save " + " ".join(vectors), f"tran 20p {stop:.6e} 0 20p uic", "wrdata wave.dat " + " ".join(vectors)]
    text = spice.deck(f"crobit_filter preset, {corner.name}", header, cells, "\n".join(body), control, folder, corner=corner)
    data = spice.run(text, folder, "preset", stop=stop).data()
    t, vtune, node, vmid = data.T
    before = t < release
    error = np.maximum(np.abs(vtune - vmid), np.abs(node - vmid))
    outside = np.flatnonzero(before & (error > 1e-3))
    if outside.size and t[outside[-1]] >= release - 1e-9:
        raise spice.SimulationError(f"{folder}: the preset leaves {error[before][-1] * 1e3:.2f} mV at the release")
    settle = float(t[outside[-1] + 1] if outside.size else t[0])
    step = float(np.interp(release + after * 0.9, t, vtune) - np.interp(release - 0.1e-9, t, vtune))
    return settle, step
