"""Counting tests of crobit_mmd: division ratio against input frequency, and its supply power."""

import functools
from pathlib import Path

import numpy as np

from . import corners, measure, netlist, spice

FREQUENCIES = (8e9, 9e9, 10e9, 11e9, 12e9, 14e9, 16e9)  # searched in this order of size, Hz
RATIOS = (24, 12)
EDGE = 20e-12  # edges of the reset and ratio sources
HOLD = 0.15e-9  # reset before each ratio
LATENCY = 18  # input cycles to the first edge after reset: about 8.5 below N = 16 and 16.7 from it
TOLERANCE = 0.25  # input cycles
KIT = ("INVx1_ASAP7_75t_L",)
OWN = ("crobit_mmd", "crobit_pfd")


class CountError(RuntimeError):
    pass


_corner = spice.corner_of
_paths = spice.run_paths
_require = functools.partial(spice.require_cells, error=CountError)
_pwl = spice.pwl


def _segments(ratios, frequency, periods):
    """(ratio, release, end) of each ratio in turn, each after its own reset."""
    segments, time = [], 0.0
    for ratio in ratios:
        release = time + HOLD
        end = release + (periods * ratio + LATENCY) / frequency
        segments.append((ratio, release, end))
        time = end
    return segments


def _body(corner, frequency, segments):
    vdd = corner.vdd

    # reset high from t = 0 and again ahead of each ratio; rstn feeds the kit inverter
    reset = [(0.0, 0.0)]
    for _, release, end in segments:
        reset += [(release - EDGE, 0.0), (release, vdd), (end - EDGE, vdd), (end, 0.0)]
    # a full-swing sine through a kit inverter gives ring-like edges and no breakpoints, which would cost
    # a third of the run time
    lines = [f"Vsupply vdd 0 {vdd}", f"Vmmd vmmd 0 {vdd}",
             f"Vsource source 0 sin({vdd / 2} {vdd / 2} {frequency})",
             "Xclock 0 vdd source clk INVx1_ASAP7_75t_L",
             f"Vrstn rstn 0 {_pwl(reset)}", "Xreset 0 vdd rstn rst INVx1_ASAP7_75t_L"]

    # ratio bits change while reset is held
    for bit in range(5):
        points = [(0.0, 0.0 if (segments[0][0] >> bit) & 1 else vdd)]
        for ratio, release, _ in segments:
            level = 0.0 if (ratio >> bit) & 1 else vdd
            change = release - HOLD / 2
            points += [(change, points[-1][1]), (change + EDGE, level)]
        lines += [f"Vpn{bit} pn{bit} 0 {_pwl(points)}", f"Xp{bit} 0 vdd pn{bit} p{bit} INVx1_ASAP7_75t_L"]

    # the PFD is the load, its reference input idle
    lines += ["Xmmd vmmd 0 clk rst p0 p1 p2 p3 p4 div crobit_mmd", "Xpfd vdd 0 0 div up dn crobit_pfd",
              ".option method=trap"]
    return "\n".join(lines)


def count(corner, folder, header, cells, frequency, ratios=RATIOS, periods=1, name="count"):
    """{ratio: periods of div in input cycles} and the run, for each ratio after its own reset."""
    corner = _corner(corner)
    if frequency <= 0 or not ratios or periods < 1:
        raise ValueError("need a positive frequency, at least one ratio and one period")
    if any(not 12 <= ratio <= 24 for ratio in ratios):
        raise ValueError(f"ratios must lie in 12 to 24, not {ratios}")
    folder, header, cells = _paths(folder, header, cells)
    _require(cells, OWN + KIT)

    segments = _segments(ratios, frequency, periods)
    stop = segments[-1][2]
    step = min(2e-12, 1 / (30 * frequency))
    # Counting needs 30 steps a cycle, not the 50 of a frequency measurement. Above 2 ps the kit
    # inverter at ff_cold can stop the run with a timestep too small.
    # TSPC nodes have no DC solution at ff_cold, so the run starts from uic with reset held
    # only the written vectors are kept
    control = ["save v(div) i(vmmd)", f"tran 1p {stop:.6e} 0 {step:.3e} uic", "wrdata wave.dat v(div) i(vmmd)"]
    text = spice.deck(f"crobit_mmd count at {frequency / 1e9:.3g} GHz, {corner.name}", header, cells,
                      _body(corner, frequency, segments), control, folder, corner=corner)
    run = spice.run(text, folder, name, stop=stop)
    wave = run.data("wave")
    if wave.shape[1] < 3:
        raise CountError(f"{folder}/wave.dat holds {wave.shape[1]} columns, not 3")
    edges = measure.crossings(wave[:, 0], wave[:, 1], corner.vdd / 2, 1)
    found = {}
    for ratio, release, end in segments:
        inside = edges[(edges > release) & (edges <= end)]
        found[ratio] = np.diff(inside) * frequency
    return found, run, segments


def divides(found, periods=1):
    """True when every ratio shows at least periods whole periods, each within TOLERANCE of the ratio."""
    if not found:
        raise ValueError("no counts to judge")
    return all(len(cycles) >= periods and np.all(np.abs(cycles - ratio) < TOLERANCE) for ratio, cycles in found.items())


def max_count_hz(corner, folder, header, cells):
    """The highest of FREQUENCIES at which crobit_mmd divides by 24 and by 12. The top of the list is tried first and
    the rest is bisected only when it fails. Each ratio gets one whole period after the first edge that follows its
    reset, which keeps a run near 20 s."""
    corner = _corner(corner)

    def counts(frequency):
        found, _, _ = count(corner, folder, header, cells, frequency, name=f"count_{frequency / 1e9:.0f}g")
        return divides(found)

    # The divider has counted at the top of the list at every corner, so one run usually settles it.
    if counts(FREQUENCIES[-1]):
        return FREQUENCIES[-1]
    low, high, best = 0, len(FREQUENCIES) - 2, None
    while low <= high:
        middle = (low + high) // 2
        if counts(FREQUENCIES[middle]):
            best, low = middle, middle + 1
        else:
            high = middle - 1
    if best is None:
        raise CountError(f"crobit_mmd miscounts at {FREQUENCIES[0] / 1e9:.3g} GHz, the lowest frequency searched, "
                         f"at {corner.name}")
    return FREQUENCIES[best]


def power(corner, folder, header, cells, frequency=6e9, ratio=24):
    """Supply power of crobit_mmd alone over whole output periods, in watts."""
    corner = _corner(corner)
    found, run, segments = count(corner, folder, header, cells, frequency, ratios=(ratio,), periods=3, name="power")
    if not divides(found, 3):
        raise CountError(f"crobit_mmd miscounts at {frequency / 1e9:.3g} GHz while its power is measured")
    wave = run.data("wave")
    edges = measure.crossings(wave[:, 0], wave[:, 1], corner.vdd / 2, 1)
    edges = edges[edges > segments[0][1]]
    return measure.supply_power(wave[:, 0], wave[:, 2], corner.vdd, edges[0], edges[-1])
