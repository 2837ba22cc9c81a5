"""Characterisation of crobit_pump: output compliance, currents per code, dead zone, act thresholds and off leakage."""

import functools
import math

from pathlib import Path

import numpy as np

from . import bias_bench, corners, netlist, spice

CODES = (0, 1, 2, 3)  # i1 i0
LARGEST = 3
SPREAD = 0.10  # compliance keeps each current within this share of its value at vdd/2
SWEEP_STEP = 5e-3  # V
EDGE = 20e-12
Q_MIN = 0.3e-15  # C per comparison that counts as delivered charge, about 2 ps of the largest current
KIT = ("INVx1_ASAP7_75t_L",)
OWN = ("crobit_pump", "crobit_pfd", "crobit_bias")

# coarse and fine grids of phase error, seconds
DEAD_ZONE_GRID = (10e-12, 100e-12, 10e-12)
NARROW_GRID = (20e-12, 140e-12, 10e-12)
WIDE_GRID = (150e-12, 750e-12, 50e-12)
FINE_STEPS = 5

RAMP = 0.5e-9  # supply ramp of the comparison decks
SETTLE = 2.0e-9  # from the end of the ramp to the first comparison


class BenchError(RuntimeError):
    pass


# MEASUREMENTS ON RESULTS

def within(v, i, center, spread=SPREAD):
    """(low, high): the contiguous range of v around center over which i stays within spread of its value at
    center. v must rise strictly and cover center."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 3:
        raise ValueError("v and i must be one-dimensional, of equal length and at least 3 long")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("v and i must be finite")
    if np.any(np.diff(v) <= 0):
        raise ValueError("v must rise strictly")
    if not v[0] <= center <= v[-1]:
        raise ValueError(f"the sweep ({v[0]:.3g} to {v[-1]:.3g} V) does not cover {center:.3g} V")
    reference = float(np.interp(center, v, i))
    if reference == 0:
        raise ValueError("the current at the center is zero")
    inside = np.abs(i / reference - 1) <= spread
    k = int(np.argmin(np.abs(v - center)))
    if not inside[k]:
        raise ValueError("the current next to the center already differs by more than the spread")
    low, high = k, k
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < v.size - 1 and inside[high + 1]:
        high += 1
    return float(v[low]), float(v[high])


def intersect(ranges):
    """(low, high) common to every (low, high) range given."""
    ranges = [(float(low), float(high)) for low, high in ranges]
    if not ranges:
        raise ValueError("no ranges to intersect")
    low, high = max(low for low, _ in ranges), min(high for _, high in ranges)
    if low >= high:
        raise ValueError(f"the ranges {ranges} have no common part")
    return low, high


def threshold(errors, flags):
    """{"up": t, "dn": t}: for each sign of the phase error, the midpoint between the largest magnitude left
    unflagged and the smallest one flagged. Positive errors (ref first) drive up. Flags must switch once,
    from unflagged to flagged, as the magnitude grows."""
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if errors.ndim != 1 or errors.shape != flags.shape:
        raise ValueError("errors and flags must be one-dimensional and of equal length")
    found = {}
    for side, sign in (("up", 1), ("dn", -1)):
        chosen = errors * sign > 0
        magnitude, flag = np.abs(errors[chosen]), flags[chosen]
        order = np.argsort(magnitude)
        magnitude, flag = magnitude[order], flag[order]
        if magnitude.size < 2 or np.any(np.diff(magnitude) <= 0):
            raise ValueError(f"need at least two distinct {side} errors")
        if flag[0] or not flag[-1]:
            raise ValueError(f"the {side} threshold lies outside {magnitude[0]:.3g} to {magnitude[-1]:.3g} s")
        first = int(np.argmax(flag))
        if not np.all(flag[first:]):
            raise ValueError(f"the {side} flags do not switch once as the error grows")
        found[side] = float(magnitude[first - 1] + magnitude[first]) / 2
    return found


def charges(t, i, starts, length):
    """Charge of i over [start, start + length) for each start, by the trapezoid rule."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    out = []
    for start in starts:
        if start < t[0] or start + length > t[-1]:
            raise ValueError(f"the window at {start:.4g} s lies outside the waveform")
        inside = (t > start) & (t < start + length)
        times = np.concatenate([[start], t[inside], [start + length]])
        values = np.interp(times, t, i)
        out.append(float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2))
    return np.array(out)


# DECKS

_corner = spice.corner_of
_paths = spice.run_paths
_require = functools.partial(spice.require_cells, error=BenchError)
_pwl = spice.pwl


def _controls(vdd, levels, ramp=0.0, supply="vdd"):
    """Static controls, each from a kit inverter fed with the opposite level, rising with the supply."""
    lines = []
    for name, level in levels.items():
        value = vdd * (1 - level)
        source = f"pwl(0 0 {ramp:.6e} {value})" if ramp else f"{value}"
        lines += [f"V{name}n {name}n 0 {source}", f"X{name} 0 {supply} {name}n {name} INVx1_ASAP7_75t_L"]
    return lines


def _common(corner, en, code, dzw, shunt=1e12, ramp=0.0, bias_levels=None):
    """Supply, bias, controls and out. With bias_levels the bias runs from its own supply, held at those levels for
    the operating point, while the rest ramps up from 0 V."""
    vdd = corner.vdd
    # At -40 C the operating point of bias and pump does not converge without a shunt on every node. 1 Tohm
    # (0.4 pA at out) serves the static decks, and with the PFD's kit flip-flops it takes 10 Gohm (37 pA at
    # out, under 0.1 aC in a comparison).
    supply = f"pwl(0 0 {ramp:.6e} {vdd})" if ramp else f"{vdd}"
    lines = [f"Vsupply vdd 0 {supply}", f".option rshunt={shunt:g}"]
    controls = {"en": en, "i0": code & 1, "i1": code >> 1, "dzw": dzw}
    if bias_levels is None:
        lines.append("Xbias vdd 0 bias_en ibn ibp vmid crobit_bias")
        lines += _controls(vdd, {"bias_en": 1, **controls}, ramp)
    else:
        lines += [f"Vsupply_bias vdd_bias 0 {vdd}", "Xbias vdd_bias 0 bias_en ibn ibp vmid crobit_bias",
                  *_controls(vdd, {"bias_en": 1}, supply="vdd_bias"), *bias_bench.start_lines(bias_levels),
                  f".ic v(bias_en)={vdd:.6f}"]
        lines += _controls(vdd, controls, ramp)
    lines.append(f"Vout out 0 {vdd / 2}")
    return lines


def _static(corner, up, dn, en, code):
    lines = _common(corner, en, code, 0) + _controls(corner.vdd, {"up": up, "dn": dn, "clr": 1})
    lines.append("Xpump vdd 0 up dn en dzw ibn i0 i1 out act clr crobit_pump")
    return "\n".join(lines)


def _check_code(code):
    if code not in CODES:
        raise ValueError(f"code must be one of {CODES}, not {code!r}")


def sweep(corner, folder, header, cells, up, dn, code=LARGEST, name="sweep"):
    """(vout, current into out) with the pump held on, from near 0 to near vdd. The sweep starts at vdd/2, where
    the operating point converges at every corner, and runs outwards."""
    corner = _corner(corner)
    folder, header, cells = _paths(folder, header, cells)
    _check_code(code)
    if (up, dn) not in ((1, 0), (0, 1)):
        raise ValueError("hold exactly one of up and dn")
    _require(cells, OWN + KIT)
    vdd, parts = corner.vdd, []
    for part, (start, stop, step) in enumerate(((vdd / 2, SWEEP_STEP, -SWEEP_STEP), (vdd / 2, vdd - SWEEP_STEP, SWEEP_STEP))):
        control = [f"dc vout {start:.6g} {stop:.6g} {step:.6g}", f"wrdata {name}{part}.dat i(vout)"]
        text = spice.deck(f"crobit_pump output sweep, {corner.name}", header, cells, _static(corner, up, dn, 1, code),
                          control, folder, corner=corner)
        run = spice.run(text, folder, f"{name}{part}")
        table = run.data(f"{name}{part}")
        if table.shape[0] < 10 or table.shape[1] < 2:
            raise BenchError(f"{folder}/{name}{part}.dat holds {table.shape[0]} rows")
        parts.append(table)
    table = np.vstack([parts[0][::-1], parts[1][1:]])
    return table[:, 0], table[:, 1]


def currents(corner, folder, header, cells):
    """{code: (up, dn)}: magnitudes of the held currents at vdd/2, amperes."""
    corner = _corner(corner)
    folder, header, cells = _paths(folder, header, cells)
    _require(cells, OWN + KIT)
    found = {}
    for code in CODES:
        values = []
        for up, dn in ((1, 0), (0, 1)):
            control = ["op", "let held = i(vout)", "print held"]
            text = spice.deck(f"crobit_pump current, {corner.name}", header, cells, _static(corner, up, dn, 1, code),
                              control, folder, corner=corner)
            run = spice.run(text, folder, f"current_{code}_{'up' if up else 'dn'}")
            if "held" not in run.values:
                raise BenchError("the held current was not printed")
            # i(vout) is the current that the pump drives into out, so up is positive
            value = run.values["held"] * (1 if up else -1)
            if value <= 0:
                raise BenchError(f"code {code} {'up' if up else 'dn'} drives {value:.3g} A, of the wrong sign")
            values.append(value)
        found[code] = tuple(values)
    return found


def compliance(corner, folder, header, cells):
    """(v_low, v_high): the output range over which both currents at the largest code stay within SPREAD of
    their values at vdd/2."""
    corner = _corner(corner)
    return intersect(within(*sweep(corner, folder, header, cells, up, dn, name=side), corner.vdd / 2)
                     for side, up, dn in (("up", 1, 0), ("dn", 0, 1)))


def leakage_off(corner, folder, header, cells):
    """Current that the disabled pump drives into out at vdd/2, amperes (positive raises out)."""
    corner = _corner(corner)
    folder, header, cells = _paths(folder, header, cells)
    _require(cells, OWN + KIT)
    control = ["op", "let leak = i(vout)", "print leak"]
    text = spice.deck(f"crobit_pump off leakage, {corner.name}", header, cells, _static(corner, 1, 0, 0, LARGEST),
                      control, folder, corner=corner)
    run = spice.run(text, folder, "leakage")
    if "leak" not in run.values:
        raise BenchError("the leakage was not printed")
    return run.values["leak"]


def comparisons(corner, folder, header, cells, errors, period, en=1, dzw=0, clear=False, name="compare", widths=False,
                seed=None, bias_levels=None):
    """(charge into out, act after) for each phase error in turn, through crobit_pfd. A positive error puts the
    reference edge first. With clear, clr pulses ahead of every comparison. With widths, a third list holds the
    (up, dn) pulse widths of each comparison. bias_levels, from crobit.bias_bench.levels with the same seed, saves
    the run of the bias alone."""
    corner = _corner(corner)
    folder, header, cells = _paths(folder, header, cells)
    _require(cells, OWN + KIT)
    errors = [float(error) for error in errors]
    if not errors or any(abs(error) > period / 3 for error in errors):
        raise ValueError("every error must stay under a third of the period")
    # Kit flip-flops and the act latch leave the operating point at ff_cold without convergence for some
    # mismatch draws, so the deck starts with every source at 0 V and ramps the supply in RAMP. clr is held until
    # just before the first comparison.
    # The bias keeps a supply of its own and starts at its running levels. From 0 V its output line took 50 ns at
    # tt and 100 ns at ss_hot to settle, and the pump's charge rose over every pass of the comparisons.
    vdd, lead = corner.vdd, RAMP + SETTLE

    # Sources feed kit inverters, so each carries the opposite level. The flip-flops power up in any state,
    # so one pair of coincident edges clears the PFD before the first comparison.
    flush = RAMP + 0.5e-9
    reference, divided, starts = [], [], []
    for points in (reference, divided):
        points += [(0.0, 0.0), (RAMP, vdd), (flush, vdd), (flush + EDGE, 0.0), (flush + 0.4e-9, 0.0),
                   (flush + 0.4e-9 + EDGE, vdd)]
    clear_points = [(0.0, 0.0), (lead - 0.3e-9, 0.0), (lead - 0.3e-9 + EDGE, vdd)]
    for k, error in enumerate(errors):
        start = lead + k * period
        first, second = (start, start + error) if error >= 0 else (start - error, start)
        fall = start + period / 2 + 0.2e-9
        for points, edge in ((reference, first), (divided, second)):
            points += [(edge, vdd), (edge + EDGE, 0.0), (fall, 0.0), (fall + EDGE, vdd)]
        if clear and k > 0:
            pulse = start - 0.35e-9
            clear_points += [(pulse, vdd), (pulse + EDGE, 0.0), (pulse + 0.15e-9, 0.0), (pulse + 0.15e-9 + EDGE, vdd)]
        starts.append(start)
    stop = starts[-1] + period

    running = bias_bench.levels(corner, folder, header, cells, seed=seed, known=bias_levels)
    lines = _common(corner, en, LARGEST, dzw, shunt=1e10, ramp=RAMP, bias_levels=running)
    lines += [f"Vrefn refn 0 {_pwl(reference)}", "Xref 0 vdd refn ref INVx1_ASAP7_75t_L",
              f"Vdivn divn 0 {_pwl(divided)}", "Xdiv 0 vdd divn div INVx1_ASAP7_75t_L",
              f"Vclrn clrn 0 {_pwl(clear_points)}", "Xclr 0 vdd clrn clr INVx1_ASAP7_75t_L",
              "Xpfd vdd 0 ref div up dn crobit_pfd",
              "Xpump vdd 0 up dn en dzw ibn i0 i1 out act clr crobit_pump", ".option method=trap"]
    # out sits on an ideal source, as it would on the 80 pF of the filter over a few ns
    vectors = "i(vout) v(act) v(up) v(dn)"
    control = [f"save {vectors}", f"tran 1p {stop:.6e} 0 2p", f"wrdata {name}.dat {vectors}"]
    text = spice.deck(f"crobit_pump comparisons, {corner.name}", header, cells, "\n".join(lines), control, folder,
                      corner=corner, seed=seed)
    run = spice.run(text, folder, name, stop=stop, wave=name)
    wave = run.data(name)
    if wave.shape[1] < 5:
        raise BenchError(f"{folder}/{name}.dat holds {wave.shape[1]} columns, not 5")
    charge = charges(wave[:, 0], wave[:, 1], [start - 0.2e-9 for start in starts], period - 0.2e-9)
    act = [float(np.interp(start + period - 0.45e-9, wave[:, 0], wave[:, 2])) > vdd / 2 for start in starts]
    if not widths:
        return charge, act
    found = []
    for start in starts:
        inside = (wave[:, 0] > start - 0.1e-9) & (wave[:, 0] < start + period / 2)
        found.append(tuple(pulse_width(wave[inside, 0], wave[inside, column], vdd / 2) for column in (3, 4)))
    return charge, act, found


def pulse_width(t, v, level):
    """Time from the first rising to the first following falling crossing of level."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise ValueError(f"no rising crossing of {level} V")
    k = rising[0]
    up = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    falling = np.flatnonzero(above[k + 1:-1] & ~above[k + 2:]) + k + 1
    if falling.size == 0:
        raise ValueError(f"no falling crossing of {level} V after the rise")
    j = falling[0]
    down = t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    return float(down - up)


def reset_overlap(corner, folder, header, cells):
    """{error: (up width, dn width)} of crobit_pfd into the pump for errors of 0 and ±5 ps, seconds. At zero error
    both widths are the reset overlap."""
    corner = _corner(corner)
    errors = (0.0, 5e-12, -5e-12)
    _, _, found = comparisons(corner, folder, header, cells, errors, 1e-9, en=0, name="overlap", widths=True)
    return dict(zip(errors, found))


def _grid(low, high, step):
    count = int(round((high - low) / step)) + 1
    return [low + k * step for k in range(count)]


def _search(measure, coarse):
    """A coarse grid on both signs, then FINE_STEPS points strictly inside each bracket found. The bracket ends
    keep their coarse result, since a second run at an error right on the threshold may read either way."""
    magnitudes = _grid(*coarse)
    errors = magnitudes + [-m for m in magnitudes]
    coarse_found = threshold(errors, measure(errors, "coarse"))
    step = coarse[2]
    ends, fine = [], []
    for side, sign in (("up", 1), ("dn", -1)):
        low = coarse_found[side] - step / 2
        ends += [sign * low, sign * (low + step)]
        fine += [sign * (low + k * step / (FINE_STEPS + 1)) for k in range(1, FINE_STEPS + 1)]
    flags = list(measure(fine, "fine"))
    return threshold(ends + fine, [False, True, False, True] + flags)


def dead_zone(corner, folder, header, cells, seed=None):
    """{"up": s, "dn": s}: the phase error below which a comparison delivers no charge (under Q_MIN). seed
    replaces the corner's mismatch seed."""
    corner = _corner(corner)

    def delivered(errors, name):
        charge, _ = comparisons(corner, folder, header, cells, errors, 1e-9, name=f"dead_zone_{name}", seed=seed)
        # the wrong sign of charge means a swapped pump, which no threshold should hide
        wrong = [error for error, q in zip(errors, charge) if q * error < 0 and abs(q) >= Q_MIN]
        if wrong:
            raise BenchError(f"charge of the wrong sign at {wrong[0] * 1e12:.0f} ps")
        return [abs(q) >= Q_MIN for q in charge]

    return _search(delivered, DEAD_ZONE_GRID)


def act_threshold(corner, folder, header, cells, wide=False, seed=None):
    """{"up": s, "dn": s}: the phase error from which one comparison sets act, with the pump disabled as after
    the handoff. wide selects the zone under dzw."""
    corner = _corner(corner)
    period = 2.5e-9 if wide else 1.2e-9

    def sets(errors, name):
        _, act = comparisons(corner, folder, header, cells, errors, period, en=0, dzw=int(wide), clear=True,
                             name=f"act_{'wide' if wide else 'narrow'}_{name}", seed=seed)
        return act

    return _search(sets, WIDE_GRID if wide else NARROW_GRID)
