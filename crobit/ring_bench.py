"""The ring with its loop loads: band sweeps at chosen vtune levels, the tuning figures, and the leakage of the
ring into vtune."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from . import bias_bench, lumping, measure, netlist, spice

BANDS = 32
BITS = ("b0", "b1", "b2", "b3", "b4")
WINDOW = (3.0e9, 6.0e9)
CHANNELS = tuple(n * 250e6 for n in range(12, 25))
TOP_CHANNEL = 6.0e9
SPINE_F = 30e-15
SOURCE_OHMS = 2.5e3  # vtune source, the loop filter's R
VTUNE_F = 2e-12  # the loop filter's C2 on vtune
STOP = 2.2e-9
SETTLE = 0.5e-9
MAX_STEP = 2e-12  # 50 steps a cycle up to 10 GHz
SLOW_STEP = 3e-12  # for the lower 16 codes, which stay under 6 GHz
FORCE_OHMS = 10  # vtune source of the drift and sensitivity runs
DRIFT_WINDOW = (10e-9, 60e-9)
DRIFT_STOP = 61e-9
SENSITIVITY_STEP = 2e-3  # V, each side of the bias line's operating point
SENSITIVITY_STOP = 6e-9
ENABLE_AT = 1e-9  # en rises in the start-up run
SEARCH_WAIT = 128e-9  # 32 reference cycles from en to the band search
SETTLED_SPAN = 8e-9  # frequency window that ends at the band search
POWER_UP_LEAD = 20e-9  # en held low after a start from 0 V, when the disabled operating point fails
BIAS_PATH = ("xbias",)  # the bias as body() places it


@dataclasses.dataclass(frozen=True)
class Point:
    code: int
    vtune: float
    frequency: float  # Hz
    ring_power: float  # W
    buffer_power: float  # W, buffer and spine
    rise_slope: float  # V/s at mid-swing of ph1
    fall_slope: float  # V/s, magnitude


# LOADS

def has_cell(cells_text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", cells_text) is not None


def loads(cells_text, divider_cell=False):
    """Deck lines for the ring's loads and a description of each. A sampler that is not in the netlist yet is
    replaced by a kit inverter of similar input size."""
    lines, used = [], {}

    # SPINE
    lines += ["xbuffer vdd_buf 0 ph0 out crobit_buffer", f"cspine out 0 {{{SPINE_F:.3e}*cscale}}"]
    used["ph0"] = "crobit_buffer into 30 fF spine"

    # SAMPLER
    # The reference is held low, so the sampling switch stays open and ph1 sees its off state and the RC average.
    if has_cell(cells_text, "crobit_sspd"):
        lines += ["xsspd vdd_aux 0 ref ph1 vs vr gate crobit_sspd", "xref_drive 0 vdd_aux ref_level ref INVx1_ASAP7_75t_L",
                  "vref_level ref_level 0 {vdd}"]
        used["ph1"] = "crobit_sspd vin, reference held low"
    else:
        lines += ["xsampler_load 0 vdd_aux ph1 sampler_out INVx1_ASAP7_75t_L"]
        used["ph1"] = "INVx1_ASAP7_75t_L in place of crobit_sspd"

    # DIVIDER
    # The divider's clock input is a two-fin inverter. The bench loads ph2 with INVx1_ASAP7_75t_L (three fins each
    # side) in its place, because the whole divider, static in reset, more than doubles the CPU time of every run
    # and its dynamic nodes slow every operating point. divider_cell=True places the real cell instead.
    if divider_cell:
        if not has_cell(cells_text, "crobit_mmd"):
            raise KeyError("the netlist has no crobit_mmd")
        lines += ["xmmd vdd_aux 0 ph2 divrst p0 p1 p2 p3 p4 div crobit_mmd",
                  "xdivrst_drive 0 vdd_aux divrst_level divrst INVx1_ASAP7_75t_L", "vdivrst_level divrst_level 0 0"]
        # N = 24
        for k, name in enumerate(("p0", "p1", "p2", "p3", "p4")):
            level = "0" if (24 >> k) & 1 else "{vdd}"
            lines += [f"x{name}_drive 0 vdd_aux {name}_level {name} INVx1_ASAP7_75t_L", f"v{name}_level {name}_level 0 {level}"]
        used["ph2"] = "crobit_mmd clk at N = 24, held in reset"
    else:
        lines += ["xdivider_load 0 vdd_aux ph2 divider_out INVx1_ASAP7_75t_L"]
        used["ph2"] = "INVx1_ASAP7_75t_L in place of the crobit_mmd clock input"
    return lines, used


def body(cells_text, vtune, start="0.1", divider_cell=False, source_ohms=SOURCE_OHMS, bias_offset=None,
         enable_at=None, bias_levels=None):
    """The ring, bias and loads, with separate supplies for the ring, the buffer and everything else. start is the
    level at which ph0 is held for the operating point. bias_offset (V) places a source in series with the bias
    line between the two cells. enable_at (s) holds en low until then, so the bias starts from its disabled state;
    otherwise en is high from the operating point on. bias_levels ({node: V}, from crobit.bias_bench.levels)
    replace the hint on the bias line with every level of the running bias."""
    # Without the shunts the operating point fails at ff_cold, where gmin and source stepping both give up. A
    # 1 TOhm shunt on every node moves no figure of this bench.
    lines = [".option method=trap rshunt=1e12", "vring vdd_ring 0 {vdd}", "vbuf vdd_buf 0 {vdd}", "vaux vdd_aux 0 {vdd}",
             "xbias vdd_aux 0 en ibn ibp vmid crobit_bias", "xen_drive 0 vdd_aux en_level en INVx1_ASAP7_75t_L",
             "ven_level en_level 0 0" if enable_at is None else
             f"ven_level en_level 0 pwl(0 {{vdd}} {enable_at:.6e} {{vdd}} {enable_at + 20e-12:.6e} 0)",
             f"xring vdd_ring 0 vtune {'ibn' if bias_offset is None else 'ibn_ring'} b0 b1 b2 b3 b4 ph0 ph1 ph2 crobit_ring"]
    if bias_offset is not None:
        lines.append(f"vbias_offset ibn_ring ibn {bias_offset:.6f}")

    # BAND BITS
    for name in BITS:
        lines += [f"x{name}_drive 0 vdd_aux {name}_level {name} INVx1_ASAP7_75t_L", f"v{name}_level {name}_level 0 {{vdd}}"]

    # VTUNE SOURCE
    lines += [f"vtune_source vtune_drive 0 {vtune:.6f}", f"rtune vtune_drive vtune {{{source_ohms:.6g}*rscale}}",
              f"ctune vtune 0 {{{VTUNE_F:.6g}*cscale}}"]

    load_lines, _ = loads(cells_text, divider_cell)
    lines += load_lines

    # START
    # A bench switch holds ph0 low for the operating point and opens 5 ps into the run. With the ring free at its
    # metastable point, or held by .ic, the operating point fails to converge at some codes at ff_cold.
    # The hint goes on xbias.core as well, the diode line of the bias core. With the hint on ibn alone the operating
    # point failed at ss_hot on one band.
    # A deck that starts disabled gets the disabled levels as its hint instead, because at ff_cold the operating
    # point failed from the enabled ones.
    # With those three hints alone, one point of the model bench's gain pairs failed at tt on the bias line with
    # its output filter (singular matrix at the filter switch's charge dummy). Every running level converged.
    hint = ".nodeset v(ibn)=0.35 v(ibp)=0.35 v(xbias.core)=0.35" if enable_at is None else \
        ".nodeset v(ibn)=0 v(xbias.core)=0"
    if bias_levels is not None and enable_at is None:
        hint = "\n".join(bias_bench.start_lines(bias_levels, ".nodeset"))
    lines += [hint, f"vstart start_level 0 {start}", "vhold hold 0 pwl(0 1 5p 1 10p 0)",
              "sstart ph0 start_level hold 0 starter", ".model starter sw vt=0.5 vh=0.1 ron=10 roff=1e12"]
    return "\n".join(lines)


def kit_cells(text, cells_text):
    """The kit cells that text places and the cells' netlist lacks, as deck text. Outside signoff the netlist holds
    only the kit cells that our own cells call."""
    placed = {line.split()[-1] for line in text.split("\n") if line[:1] in "xX"}
    missing = sorted(name for name in placed if netlist.KIT_CELL.fullmatch(name) and not has_cell(cells_text, name))
    return netlist.kit_cells(missing) + "\n" if missing else ""


def lumped_bias(corner, folder, header, cells):
    """The bias's rows as one instance each for the decks of this bench, solved at the corner's draw. The start
    from the disabled state keeps the rows, because the solved draws hold only at the running operating point."""
    return lumping.lump(corner, folder, header, cells, path=BIAS_PATH)


def run_name(index):
    return f"point{index:03d}"


POINT_VECTORS = "v(ph1) i(vring) i(vbuf) v(ibn)"


def control(points, vdd, mismatch=(), first=0):
    """One transient per (code, vtune): the bit levels are inverted by their kit drivers.

    Each run starts with reset and the mismatch draw again, because an operating point sought from the end of the
    last oscillation can fail to converge, and reset clears every alter."""
    lines = []
    for index, (code, vtune) in enumerate(points):
        if index:
            lines += ["reset", *mismatch]
        for k, name in enumerate(BITS):
            level = 0.0 if (code >> k) & 1 else vdd
            lines.append(f"alter v{name}_level dc={level:.6f}")
        step = MAX_STEP if code >= BANDS // 2 else SLOW_STEP
        # Only the written vectors are kept, which takes about 7% off each point's CPU and leaves every value as
        # it was.
        lines += [f"alter vtune_source dc={vtune:.6f}", f"save {POINT_VECTORS}", f"tran 1p {STOP:.4e} 0 {step:.1e}",
                  f"wrdata {run_name(first + index)}.dat {POINT_VECTORS}", "destroy all"]
    return lines


# MEASUREMENT

def slopes(t, v, level):
    """Mean dV/dt of v at its rising and falling crossings of level (the falling one as a magnitude)."""
    derivative = np.gradient(v, t)
    rise = measure.crossings(t, v, level, 1)
    fall = measure.crossings(t, v, level, -1)
    if rise.size == 0 or fall.size == 0:
        raise ValueError(f"v does not cross {level} V both ways")
    return float(np.mean(np.interp(rise, t, derivative))), float(-np.mean(np.interp(fall, t, derivative)))


def point(code, vtune, data, vdd, settle=SETTLE):
    """The figures of one transient, from columns time, ph1, i(vring), i(vbuf) and ibn."""
    t = data[:, 0]
    keep = t >= settle
    if keep.sum() < 10:
        raise ValueError(f"the transient holds no samples after {settle:.3g} s")
    t, ph1, ring, buffer, ibn = t[keep], data[keep, 1], data[keep, 2], data[keep, 3], data[keep, 4]
    if not 0.15 * vdd < ibn.mean() < 0.85 * vdd:
        raise ValueError(f"ibn sits at {ibn.mean():.3f} V, so the bias did not start")
    level = vdd / 2
    edges = measure.crossings(t, ph1, level, 1)
    frequency = measure.frequency(t, ph1, level)
    t0, t1 = edges[0], edges[-1]
    rise, fall = slopes(t, ph1, level)
    return Point(code, vtune, frequency, measure.supply_power(t, ring, vdd, t0, t1),
                 measure.supply_power(t, buffer, vdd, t0, t1), rise, fall)


def deck(corner, header, cells, points, folder, start="0.1", first=0, divider_cell=False, bias_levels=None,
         lumped=None):
    cells, fixed = (cells, None) if lumped is None else (lumped.cells, lumped.fixed)
    cells_text = Path(cells).read_text()
    lines = body(cells_text, points[0][1], start, divider_cell, bias_levels=bias_levels)
    lines = kit_cells(lines, cells_text) + lines
    title = f"ring tuning sweep, {corner.name}"
    draw = [line for line in spice.deck(title, header, cells, lines, [], folder, corner=corner, fixed=fixed).split("\n")
            if line.startswith("alter @")]
    return spice.deck(title, header, cells, lines, control(points, corner.vdd, draw, first), folder, corner=corner,
                      fixed=fixed)


def complete(folder, index):
    path = Path(folder) / f"{run_name(index)}.dat"
    return path.exists() and path.stat().st_size > 0 and np.loadtxt(path, ndmin=2)[-1, 0] >= STOP * (1 - 1e-6)


HIGH_START = "{vdd-0.1}"


def sweep(corner, folder, header, cells, points, name="tuning", divider_cell=False, start="0.1", bias_hint=False,
          bias_levels=None, lumped=None):
    """Run every (code, vtune) of points in one ngspice process and measure each. With bias_hint the operating
    point starts from every level of the running bias, found in a run of the bias alone unless bias_levels gives
    them. lumped (from lumped_bias) places the bias's rows as one instance each.

    A point whose operating point or transient fails is run once more on its own, with ph0 held at the other rail
    for the operating point; a second failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("point*.dat"):
        stale.unlink()
    levels = bias_bench.levels(corner, folder, header, cells, known=bias_levels) if bias_hint else None
    try:
        spice.run(deck(corner, header, cells, points, folder, start, divider_cell=divider_cell, bias_levels=levels,
                       lumped=lumped), folder, name)
    except spice.SimulationError:
        if all(complete(folder, index) for index in range(len(points))):
            raise
    other = "0.1" if start == HIGH_START else HIGH_START
    for index, (code, vtune) in enumerate(points):
        if not complete(folder, index):
            retry = deck(corner, header, cells, [(code, vtune)], folder, start=other, first=index,
                         divider_cell=divider_cell, bias_levels=levels, lumped=lumped)
            spice.run(retry, folder, f"{name}_retry{index:03d}")

    out = []
    for index, (code, vtune) in enumerate(points):
        if not complete(folder, index):
            raise spice.SimulationError(f"{run_name(index)} did not reach {STOP:.4g} s")
        out.append(point(code, vtune, np.loadtxt(folder / f"{run_name(index)}.dat", ndmin=2), corner.vdd))
    return out


# FIGURES

def band_ranges(points, v_low, v_high):
    """{code: (f at v_low, f at v_high)} for every band, which must all be present."""
    table = {(p.code, round(p.vtune, 6)): p.frequency for p in points}
    ranges = {}
    for code in range(BANDS):
        try:
            ranges[code] = (table[(code, round(v_low, 6))], table[(code, round(v_high, 6))])
        except KeyError as error:
            raise ValueError(f"band {code} lacks a point at vtune {error.args[0][1]} V") from error
    return ranges


def holds(band, frequency):
    low, high = sorted(band)
    return low <= frequency <= high


def top_band(ranges, frequency=TOP_CHANNEL):
    """The band that holds frequency with the centre of its range nearest to it, as the band search would pick
    it from a count at mid vtune."""
    held = [code for code, band in ranges.items() if holds(band, frequency)]
    if not held:
        raise ValueError(f"no band holds {frequency / 1e9:.3g} GHz")
    return min(held, key=lambda code: (abs(sum(ranges[code]) / 2 - frequency), code))


def figures(ranges, v_low, v_high, window=WINDOW, channels=CHANNELS):
    """The tuning figures from {code: (f at v_low, f at v_high)} in Hz.

    A pair of adjacent codes counts for overlap when the span between the top of the slower band and the bottom of
    the faster one touches the window, so a gap at either end of the window is caught too. Kv counts every band
    that holds a channel."""
    if set(ranges) != set(range(BANDS)):
        raise ValueError(f"ranges must hold codes 0 to {BANDS - 1}")
    if not v_high > v_low:
        raise ValueError(f"the vtune limits are reversed or equal ({v_low} V, {v_high} V)")
    for code, (low, high) in ranges.items():
        if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
            raise ValueError(f"band {code} has no valid frequencies ({low}, {high})")
    bottom, top = window

    overlaps = {}
    for code in range(BANDS - 1):
        upper, lower = ranges[code][1], ranges[code + 1][0]
        if min(upper, lower) <= top and max(upper, lower) >= bottom:
            overlaps[code] = (upper - lower) / lower * 100
    if not overlaps:
        raise ValueError("no pair of adjacent bands reaches the window")

    kv = {code: (high - low) / (v_high - v_low) for code, (low, high) in ranges.items()
          if any(holds((low, high), channel) for channel in channels)}
    if not kv:
        raise ValueError("no band holds a channel")
    six = top_band(ranges)

    worst_pair, overlap = measure.worst(overlaps, "min")
    return {"f_low_ghz": min(low for low, _ in ranges.values()) / 1e9,
            "f_high_ghz": max(high for _, high in ranges.values()) / 1e9,
            "overlap_min_pct": overlap, "overlap_worst_code": worst_pair,
            "kv_6g_ghz_per_v": (ranges[six][1] - ranges[six][0]) / (v_high - v_low) / 1e9, "kv_6g_code": six,
            "kv_min_ghz_per_v": measure.worst(kv, "min")[1] / 1e9,
            "kv_max_ghz_per_v": measure.worst(kv, "max")[1] / 1e9}


# DRIFT AND BIAS SENSITIVITY

def drift(t, v, level, window=DRIFT_WINDOW):
    """Slope of the frequency of v over window, in ppm of its mean frequency per ns, from a parabola fitted to the
    count of rising crossings of level against time. The fit takes every edge, so interpolation errors of single
    edges do not add up as they would in cycle-to-cycle frequencies."""
    start, stop = window
    if not stop > start:
        raise ValueError(f"the drift window is reversed or empty ({start}, {stop})")
    edges = measure.crossings(t, v, level, 1)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 20:
        raise ValueError(f"{inside.size} rising edges inside the drift window, at least 20 are needed")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    if inside[0] - start > 2 * period or stop - inside[-1] > 2 * period:
        raise ValueError("the edges do not cover the drift window")
    centre = (start + stop) / 2
    scaled = (inside - centre) / (stop - start)
    curvature, slope, _ = np.polyfit(scaled, np.arange(inside.size, dtype=float), 2)
    frequency = slope / (stop - start)
    rate = 2 * curvature / (stop - start) ** 2
    return rate / frequency * 1e6 * 1e-9


def sensitivity(f_low, f_high, step):
    """Gain of the ring from its bias line in GHz/V, from the frequencies with the line offset by -step and +step."""
    values = [float(f_low), float(f_high), float(step)]
    if not all(math.isfinite(value) for value in values) or f_low <= 0 or f_high <= 0:
        raise ValueError(f"the frequencies must be positive ({f_low}, {f_high})")
    if not step > 0:
        raise ValueError(f"the step must be positive, not {step}")
    return (f_high - f_low) / (2 * step) / 1e9


def settling(t, v, level, final, at=ENABLE_AT + SEARCH_WAIT, span=SETTLED_SPAN):
    """Offset in ppm of the frequency of v over the span that ends at at, from final (Hz)."""
    if not (math.isfinite(final) and final > 0):
        raise ValueError(f"the final frequency must be positive, not {final}")
    if not span > 0:
        raise ValueError(f"the span must be positive, not {span}")
    edges = measure.crossings(t, v, level, 1)
    inside = edges[(edges >= at - span) & (edges <= at)]
    if inside.size < 10:
        raise ValueError(f"{inside.size} rising edges in the {span:.3g} s before {at:.4g} s, at least 10 are needed")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    if inside[0] - (at - span) > 2 * period or at - inside[-1] > 2 * period:
        raise ValueError("the edges do not cover the settling window")
    return (1 / period / final - 1) * 1e6


SINGLE_VECTORS = "v(ph1) v(ibn)"


def _single_deck(corner, header, cells, code, vtune, folder, title, bias_offset, runs, start="0.1", enable_at=None,
                 power_up=False, lumped=None):
    """A deck on body() with vtune forced through FORCE_OHMS and one transient per (offset, stop, file) of runs.
    power_up starts every transient from 0 V on every node instead of an operating point."""
    cells, fixed = (cells, None) if lumped is None else (lumped.cells, lumped.fixed)
    cells_text = Path(cells).read_text()
    lines = body(cells_text, vtune, start=start, source_ohms=FORCE_OHMS, bias_offset=bias_offset, enable_at=enable_at)
    lines = kit_cells(lines, cells_text) + lines
    draw = [line for line in spice.deck(title, header, cells, lines, [], folder, corner=corner, fixed=fixed).split("\n")
            if line.startswith("alter @")]
    control = []
    for index, (offset, stop, name) in enumerate(runs):
        if index:
            control += ["reset", *draw]
        for k, bit in enumerate(BITS):
            level = 0.0 if (code >> k) & 1 else corner.vdd
            control.append(f"alter v{bit}_level dc={level:.6f}")
        if offset is not None:
            control.append(f"alter vbias_offset dc={offset:.6f}")
        # only the written vectors are kept, as in the sweep
        control += [f"save {SINGLE_VECTORS}", f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}{' uic' if power_up else ''}",
                    f"wrdata {name}.dat {SINGLE_VECTORS}", "destroy all"]
    return spice.deck(title, header, cells, lines, control, folder, corner=corner, fixed=fixed)


def _loaded(folder, name, stop):
    path = Path(folder) / f"{name}.dat"
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data[-1, 0] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{path} stops at {data[-1, 0]:.4g} s, short of {stop:.4g} s")
    return data


def _run_single(corner, header, cells, code, vtune, folder, title, bias_offset, runs, name, enable_at=None,
                lumped=None):
    """Run a _single_deck and load every file of runs. A deck whose operating point or transient fails is run once
    more with ph0 held at the other rail for the operating point, as the sweep does; a second failure raises."""
    folder = Path(folder)
    for start in ("0.1", HIGH_START):
        for _, _, file in runs:
            (folder / f"{file}.dat").unlink(missing_ok=True)
        text = _single_deck(corner, header, cells, code, vtune, folder, title, bias_offset, runs, start, enable_at,
                            lumped=lumped)
        try:
            spice.run(text, folder, name if start == "0.1" else f"{name}_retry")
            return [_loaded(folder, file, stop) for _, stop, file in runs]
        except spice.SimulationError:
            if start == HIGH_START:
                raise


def drift_run(corner, folder, header, cells, code, vtune, lumped=None):
    """Drift of the ring in ppm/ns over DRIFT_WINDOW after a start from the operating point, with vtune forced
    through FORCE_OHMS and nothing on the bias line, and the ring's mean frequency (Hz) over that window. The start
    switch on ph0 opens 10 ps into the run."""
    data, = _run_single(corner, header, cells, code, vtune, folder, f"ring drift, {corner.name}", None,
                        [(None, DRIFT_STOP, "drift")], "drift", lumped=lumped)
    keep = (data[:, 0] >= DRIFT_WINDOW[0]) & (data[:, 0] <= DRIFT_WINDOW[1])
    level = corner.vdd / 2
    return drift(data[:, 0], data[:, 1], level), measure.frequency(data[keep, 0], data[keep, 1], level)


def sensitivity_run(corner, folder, header, cells, code, vtune, step=SENSITIVITY_STEP, lumped=None):
    """The ring's gain from its bias line (GHz/V), the line offset by a source between the bias and the ring."""
    runs = [(-step, SENSITIVITY_STOP, "bias_low"), (step, SENSITIVITY_STOP, "bias_high")]
    loaded = _run_single(corner, header, cells, code, vtune, folder, f"ring bias sensitivity, {corner.name}", 0.0, runs,
                         "sensitivity", lumped=lumped)
    frequencies = []
    for data in loaded:
        keep = data[:, 0] >= 2e-9
        frequencies.append(measure.frequency(data[keep, 0], data[keep, 1], corner.vdd / 2))
    return sensitivity(*frequencies, step)


def start_trace(corner, folder, header, cells, code, vtune):
    """Time, ph1 and the instant just before the band search of a ring started with en raised at ENABLE_AT from
    the disabled state and vtune forced through FORCE_OHMS.

    At ff_cold the disabled operating point can fail to converge, because the ring's nodes float with no bias. The
    run then starts from 0 V on every node with en low for POWER_UP_LEAD, which holds the cells' disabled levels
    before en rises."""
    title = f"ring start from enable, {corner.name}"
    stop = ENABLE_AT + SEARCH_WAIT + 0.2e-9
    try:
        data, = _run_single(corner, header, cells, code, vtune, folder, title, None, [(None, stop, "settling")],
                            "settling", enable_at=ENABLE_AT)
        return data[:, 0], data[:, 1], ENABLE_AT + SEARCH_WAIT
    except spice.SimulationError:
        pass
    stop = POWER_UP_LEAD + SEARCH_WAIT + 0.2e-9
    (Path(folder) / "settling.dat").unlink(missing_ok=True)
    text = _single_deck(corner, header, cells, code, vtune, folder, title, None, [(None, stop, "settling")],
                        enable_at=POWER_UP_LEAD, power_up=True)
    spice.run(text, folder, "settling_power_up")
    data = _loaded(folder, "settling", stop)
    return data[:, 0], data[:, 1], POWER_UP_LEAD + SEARCH_WAIT


# LEAKAGE

def leakage(corner, folder, header, cells, vtune):
    """Current that the ring draws from vtune at an operating point with the ring held still, in A."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [".option method=trap rshunt=1e12", "vdd vdd 0 {vdd}", "xbias vdd 0 en ibn ibp vmid crobit_bias", "ven en 0 {vdd}",
             "xring vdd 0 vtune ibn b0 b1 b2 b3 b4 ph0 ph1 ph2 crobit_ring", f"vtune_source vtune 0 {vtune:.6f}",
             ".nodeset v(ibn)=0.35 v(ibp)=0.35 v(xbias.core)=0.35"]
    lines += [f"v{name} {name} 0 0" for name in BITS]
    control = ["op", "let drawn_from_vtune = -i(vtune_source)", "print drawn_from_vtune"]
    text = spice.deck(f"ring leakage into vtune, {corner.name}", header, cells, "\n".join(lines), control, folder,
                      corner=corner)
    run = spice.run(text, folder, "leakage")
    if "drawn_from_vtune" not in run.values:
        raise spice.SimulationError("the leakage run printed no current")
    return run.values["drawn_from_vtune"]
