"""Phase-noise and jitter estimate of the locked loop at one corner, from the ring's ISF, .noise at bias points
through the cycle and the linear loop equations. Every figure is an estimate."""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import ROOT, corners, fom, gm_bench, isf, loopeq, measure, netlist, ring_bench, spice
from .gmid import spice_number

TARGET = 6.0e9
F_REF = 250e6
BAND = (10e3, 100e6)  # integration band, Hz
OFFSETS = np.geomspace(1e3, 1e9, 241)  # spectra, Hz
LABEL = "estimate"

# LOOP DEFAULTS
KPD = 0.7  # V/rad
CROSSOVER = 6e6
R_FILTER, C1, C2 = 2.5e3, 80e-12, 2e-12
DELAY = 1e-9
WINDOW_DUTY = 0.5  # transconductor window, reference high phase
GM_CODE = 15

# KICKS
RING_KICKS = 40
GROUP = 4  # cycles from one ring kick to the next
LEAD = 10  # cycles before the first kick
RING_FRACTION = 0.01  # kick charge over C·vdd of the kicked node
PULSE = (0.2e-12, 0.8e-12, 1.0e-12)  # trapezoid corners after the kick time; its charge is I·0.8 ps
STEPS_PER_CYCLE = 200  # probe
KICK_STEPS = 100  # kick run, steps a cycle

# NOISE
BIAS_POINTS = 24
NOISE_GRID = "dec 4 1k 10g"
CAPACITANCE_EVERY = 4  # bias points
RING_NODES = ("ph0", "ph1", "ph2")
BUFFER_NODES = ("xbuffer.stage1", "xbuffer.stage2", "out")
HELD = RING_NODES + BUFFER_NODES
KICKED = 1  # ph1, the sampled node
PROBE_STOP = 6.0e-9
# The ring's period still rises for a few ns after its start, with a time constant near 1.5 ns. Read from 1 to 3 ns
# it was 0.33 % (tt) and 0.43 % (ss_hot) short of the kick run's, and at ss_hot the kicks then stepped by about 3/5
# of a cycle and bunched into five groups.
PROBE_SETTLE = 3.0e-9  # edges of the probe after this give its period
SHUNTS = (1e12, 1e10, 1e9)  # node shunts of the noise decks, tried in turn
START_LEVELS = ("0.1", ring_bench.HIGH_START)  # ph0 held for the operating point of the probe, tried in turn
SOURCES = ("ring", "bias", "sampler", "transconductor", "filter resistor", "buffer")


@dataclasses.dataclass(frozen=True)
class Loop:
    kpd: float  # V/rad
    kcp: float  # A/V
    kv: float  # rad/s/V
    r: float  # ohm
    c1: float  # F
    c2: float  # F
    delay: float = DELAY

    def equations(self):
        return loopeq.from_parts(self.kpd, self.kcp, self.kv, self.r, self.c1, self.c2, self.delay)


@dataclasses.dataclass
class Estimate:
    corner: str
    frequency: float  # Hz, the ring at the chosen band and vtune
    band: int
    vtune: float
    loop: Loop
    offsets: np.ndarray  # Hz
    spectra: dict  # source: one-sided phase density at the output, rad²/Hz
    free_running: dict  # ring and bias without the loop, rad²/Hz
    jitter_ps: float  # rms over BAND
    by_source_ps: dict
    shares: dict  # of the phase variance over BAND
    gamma_rms: float
    gamma_dc: float
    q_max: float  # C
    device_corner: float  # Hz, ISF-weighted 1/f corner of the ring devices
    flicker_corner: float  # Hz, (Γdc/Γrms)² times device_corner
    spectral_corner: float  # Hz, where the ring's flicker and white terms meet
    ring_power: float  # W
    figure_of_merit: float  # dB, free-running ring at 1 MHz
    gmid_check: dict  # ring white phase noise at 1 MHz, dBc/Hz: .noise against the gm/ID form
    details: dict = dataclasses.field(default_factory=dict)

    def phase_noise(self, source=None):
        """L(f) in dBc/Hz of one source, or of the total."""
        density = sum(self.spectra.values()) if source is None else self.spectra[source]
        return isf.dbc(density)

    def summary(self):
        lines = [f"jitter_ps = {self.jitter_ps:.4f}"]
        lines += [f"jitter_{name.replace(' ', '_')}_ps = {self.by_source_ps[name]:.4f}" for name in SOURCES]
        lines += [f"share_{name.replace(' ', '_')}_pct = {100 * self.shares[name]:.2f}" for name in SOURCES]
        lines += [f"frequency_ghz = {self.frequency / 1e9:.4f}", f"band = {self.band}", f"vtune_v = {self.vtune:.4f}",
                  f"kv_ghz_per_v = {self.loop.kv / 2 / math.pi / 1e9:.4f}", f"kcp_ua_per_v = {self.loop.kcp * 1e6:.3f}",
                  f"gamma_rms = {self.gamma_rms:.4f}", f"gamma_dc = {self.gamma_dc:.4f}",
                  f"q_max_fc = {self.q_max * 1e15:.2f}", f"device_corner_mhz = {self.device_corner / 1e6:.3f}",
                  f"flicker_corner_mhz = {self.flicker_corner / 1e6:.4f}",
                  f"spectral_corner_mhz = {self.spectral_corner / 1e6:.4f}",
                  f"ring_1mhz_dbc = {float(isf.dbc(np.interp(1e6, self.offsets, self.free_running['ring']))):.2f}",
                  f"bias_1mhz_dbc = {float(isf.dbc(np.interp(1e6, self.offsets, self.free_running['bias']))):.2f}",
                  f"ring_power_mw = {self.ring_power * 1e3:.3f}", f"ring_fom_db = {self.figure_of_merit:.2f}",
                  f"white_1mhz_noise_dbc = {self.gmid_check['noise']:.2f}",
                  f"white_1mhz_gmid_dbc = {self.gmid_check['gmid']:.2f}"]
        return "\n".join(lines)


# LOOP SHAPING

def kcp_for_crossover(fc, kpd, kv, r, c1, c2, delay=DELAY):
    """The Kcp (A/V) whose loop crosses over at fc, with the filter pole included."""
    fc = isf._positive("fc", fc)

    def miss(log_kcp):
        return math.log(loopeq.crossover(loopeq.from_parts(kpd, math.exp(log_kcp), kv, r, c1, c2, delay)) / fc)

    return math.exp(brentq(miss, math.log(1e-9), math.log(1.0), xtol=1e-12))


def transfers(loop, offsets):
    """|transfer|² to the output phase of each loop source: the VCO's own phase, a sampled voltage (V), a
    transconductor current (A) and the filter resistor's noise voltage (V)."""
    equations = loop.equations()
    offsets = np.asarray(offsets, dtype=float)
    s = 2j * np.pi * offsets
    open_loop = equations.open_loop(offsets)
    error = 1 / (1 + open_loop)
    closed = open_loop * error
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    return {"vco": np.abs(error) ** 2, "sampler": np.abs(closed / loop.kpd) ** 2,
            "transconductor": np.abs(closed / (loop.kpd * loop.kcp)) ** 2,
            "filter resistor": np.abs(divider * loop.kv / s * error) ** 2}


def sampler_density(offsets, hold, average_r, average_c, temp, f_ref=F_REF):
    """One-sided voltage density (V²/Hz) of the sampler: kT/C of the hold capacitor, sampled and held once a
    reference cycle, and the thermal noise of the RC average that sets vr."""
    kt = fom.BOLTZMANN * (float(temp) + 273.15)
    hold, average_r, average_c = (isf._positive(name, value) for name, value in
                                  (("hold", hold), ("average_r", average_r), ("average_c", average_c)))
    offsets = np.asarray(offsets, dtype=float)
    sampled = 2 * kt / hold / f_ref * np.sinc(offsets / f_ref) ** 2
    averaged = 4 * kt * average_r / (1 + (2 * np.pi * offsets * average_r * average_c) ** 2)
    return sampled + averaged


def transconductor_density(offsets, white, flicker, gm_on, kcp, duty=WINDOW_DUTY):
    """One-sided output current density (A²/Hz) of the gated transconductor at an average gain kcp, from its
    enabled noise white + flicker/f at gm_on. Its units scale with the code, so both parts follow Kcp/Gm, and the
    window passes duty of the white part and duty² of the slow flicker."""
    ratio = isf._positive("kcp", kcp) / isf._positive("gm_on", gm_on)
    if not (math.isfinite(white) and white >= 0 and math.isfinite(flicker) and flicker >= 0):
        raise ValueError("the transconductor noise parts must be finite and not negative")
    offsets = np.asarray(offsets, dtype=float)
    return ratio * (white + duty * flicker / offsets)


def combine(offsets, free_running, buffer, sampler, transconductor, loop, temp, band=BAND, carrier=TARGET):
    """Output spectra by source, rms jitter (ps) in total and by source, and shares of the variance."""
    gains = transfers(loop, offsets)
    kt = fom.BOLTZMANN * (float(temp) + 273.15)
    spectra = {"ring": free_running["ring"] * gains["vco"], "bias": free_running["bias"] * gains["vco"],
               "sampler": sampler * gains["sampler"], "transconductor": transconductor * gains["transconductor"],
               "filter resistor": 4 * kt * loop.r * gains["filter resistor"],
               "buffer": np.asarray(buffer, dtype=float) * np.ones_like(offsets)}
    variance = {name: isf.integrate(offsets, density, *band) for name, density in spectra.items()}
    total = sum(variance.values())
    if not total > 0:
        raise ValueError("the spectra integrate to no noise")
    scale = 1e12 / (2 * math.pi * carrier)
    return (spectra, math.sqrt(total) * scale, {name: math.sqrt(value) * scale for name, value in variance.items()},
            {name: value / total for name, value in variance.items()})


def worst(estimates):
    """The estimate with the largest total jitter."""
    if not estimates:
        raise ValueError("no estimates to pick from")
    for estimate in estimates:
        if not math.isfinite(estimate.jitter_ps):
            raise ValueError(f"{estimate.corner} has no finite jitter")
    return max(estimates, key=lambda estimate: estimate.jitter_ps)


# PLOT

def plot(estimate, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for name in SOURCES:
        axis.semilogx(estimate.offsets, estimate.phase_noise(name), linewidth=1.0,
                      label=f"{name}, {estimate.by_source_ps[name]:.3f} ps")
    axis.semilogx(estimate.offsets, estimate.phase_noise(), color="black", linewidth=1.6,
                  label=f"total, {estimate.jitter_ps:.3f} ps rms")
    free = estimate.free_running["ring"] + estimate.free_running["bias"]
    axis.semilogx(estimate.offsets, isf.dbc(free), color="grey", linestyle="--", linewidth=0.8,
                  label="free-running ring and bias")
    for edge in BAND:
        axis.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
    axis.set_ylim(-180, -40)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {estimate.frequency / 1e9:.2f} GHz, {estimate.corner}: {LABEL} "
                   f"(ISF and .noise on the transistor schematic, loop equations)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# RING DECKS

def _cells_text(cells):
    return Path(cells).read_text()


def _ring_lines(cells, vtune, start=True, shunt=SHUNTS[0], level=START_LEVELS[0]):
    text = _cells_text(cells)
    lines = ring_bench.body(text, vtune, level).replace("rshunt=1e12", f"rshunt={shunt:.0e}")
    if not start:
        # the start switch would tie ph0 to its level through 10 ohm, which is noise on a held node
        lines = "\n".join(line for line in lines.split("\n") if not line.lower().startswith("sstart"))
    return ring_bench.kit_cells(lines, text) + lines


def _bits(band, vdd):
    return [f"alter v{name}_level dc={0.0 if (band >> k) & 1 else vdd:.6f}" for k, name in enumerate(ring_bench.BITS)]


def find_operating_point(corner, folder, header, cells, target=TARGET, limits=None):
    """(band, vtune, Kv in Hz/V, frequency) that give the target on the ring with its loads: a successive
    approximation on the band bits at mid vtune, the closer of the result and its faster neighbour, then five vtune
    levels of that band and a cubic spline through them."""
    low, high = limits or (0.25 * corner.vdd, 0.75 * corner.vdd)
    middle = 0.5 * (low + high)
    cache = {}

    def at(code):
        if code not in cache:
            point = ring_bench.sweep(corner, folder / f"band{code:02d}", header, cells, [(code, middle)])[0]
            cache[code] = point.frequency
        return cache[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if at(code | bit) <= target:
            code |= bit
    if code < ring_bench.BANDS - 1 and abs(at(code + 1) - target) < abs(at(code) - target):
        code += 1

    levels = np.linspace(low, high, 5)
    for _ in range(3):
        grid = [(code, float(v)) for v in levels]
        points = ring_bench.sweep(corner, folder / f"levels{code:02d}", header, cells, grid)
        f = np.array([p.frequency for p in points])
        if np.any(np.diff(f) <= 0):
            raise spice.SimulationError(f"band {code}: frequency does not rise with vtune ({f / 1e9} GHz)")
        if f[0] <= target <= f[-1]:
            spline = CubicSpline(levels, f)
            vtune = brentq(lambda v: spline(v) - target, low, high, xtol=1e-6)
            return code, float(vtune), float(spline(vtune, 1)), float(spline(vtune))
        code += 1 if target > f[-1] else -1
        if not 0 <= code < ring_bench.BANDS:
            break
    raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz between {low:.3f} and {high:.3f} V")


@dataclasses.dataclass
class Probe:
    time: np.ndarray
    waves: np.ndarray  # one row per held node
    period: float
    start: float  # a rising crossing of ph1 at mid level
    power: float  # ring supply, W
    level: str = START_LEVELS[0]  # where ph0 was held for the operating point


def probe(corner, folder, header, cells, band, vtune, period_guess):
    """One short run that gives the period, the ph1 edge grid and one cycle of every held node. A start whose
    operating point fails is tried again with ph0 held at the other rail, as crobit.ring_bench.sweep does; at
    ss_hot the low start failed on band 30."""
    step = period_guess / STEPS_PER_CYCLE
    vectors = " ".join(f"v({node})" for node in HELD) + " i(vring)"
    control = [*_bits(band, corner.vdd), f"save {vectors}", f"tran {step / 4:.3e} {PROBE_STOP:.4e} 0 {step:.3e}",
               f"wrdata probe.dat {vectors}"]
    for held in START_LEVELS:
        lines = _ring_lines(cells, vtune, level=held)
        text = spice.deck(f"ring probe, {corner.name}", header, cells, lines, control, folder, corner=corner)
        try:
            data = spice.run(text, folder, "probe", stop=PROBE_STOP, wave="probe").data("probe")
            break
        except spice.SimulationError as error:
            if held == START_LEVELS[-1] or not OP_FAILED.search(str(error)):
                raise
    t, waves = data[:, 0], data[:, 1:1 + len(HELD)].T
    level = corner.vdd / 2
    edges = measure.crossings(t, waves[KICKED], level, 1)
    edges = edges[edges > PROBE_SETTLE]
    if edges.size < 4:
        raise spice.SimulationError(f"the probe made {edges.size} cycles after {PROBE_SETTLE:.3g} s")
    period = float(np.polyfit(np.arange(edges.size), edges, 1)[0])
    power = measure.supply_power(t, data[:, 1 + len(HELD)], corner.vdd, edges[0], edges[-1])
    return Probe(t, waves, period, float(edges[-2]), power, held)


def held_levels(probe_run, points=BIAS_POINTS):
    """Node voltages (nodes × points) at evenly spaced phases of the last whole cycle, phase 0 at a ph1 rising edge."""
    times = probe_run.start + probe_run.period * np.arange(points) / points
    return np.array([np.interp(times, probe_run.time, wave) for wave in probe_run.waves])


# DEVICE NOISE

COMPONENT = re.compile(r"^\s*onoise_(\S+?)_1overf\s*:", re.M)
STAGE = re.compile(r"xring\.xstage(\d+)\.", re.I)
OP_FAILED = re.compile(r"op failed|operating point|gmin|source stepping|timestep too small", re.I)
OUTPUTS = ("ring", "buffer")


def _holds(levels):
    """Sources on the six nodes, the current of ph1 read through a 1 ohm CCVS, and the buffer nodes' currents
    summed through three in series, so both noise outputs are in A/√Hz."""
    lines = [".options sparse"]
    for index, (node, level) in enumerate(zip(HELD, levels)):
        lines.append(f"vhold{index} {node} 0 {level:.6f}" + (" ac 1" if index == KICKED else ""))
    lines += [f"hsense_ring sense_ring 0 vhold{KICKED} 1", "hsense_b0 sense_b0 0 vhold3 1",
              "hsense_b1 sense_b1 sense_b0 vhold4 1", "hsense_buffer sense_buffer sense_b1 vhold5 1"]
    return "\n".join(lines)


def _noise_names(corner, folder, header, cells, vtune, band, levels, shunt):
    """The devices that the noise runs list, and the operating point of the first bias point as start levels
    (see start_levels)."""
    lines = _ring_lines(cells, vtune, start=False, shunt=shunt)
    body = lines + "\n" + _holds(levels[:, 0])
    control = [*_bits(band, corner.vdd), "op", f"print all > {OP_LEVELS}",
               "noise v(sense_ring) vhold1 lin 1 1k 1k 1", "setplot noise1", "display"]
    Path(folder, OP_LEVELS).unlink(missing_ok=True)
    text = spice.deck(f"ring noise names, {corner.name}", header, cells, body, control, folder, corner=corner)
    log = spice.run(text, folder, "noise_names").log
    # kit cells hold resistors named with %, which ngspice reads as an operator; they sit inside the band-bit
    # drivers and are left out
    names = sorted(name for name in set(COMPONENT.findall(log)) if re.fullmatch(r"[\w.]+", name))
    if not names:
        raise spice.SimulationError("the noise run listed no device contributions")
    path = Path(folder, OP_LEVELS)
    if not path.is_file():
        raise spice.SimulationError("the noise names run printed no operating point")
    return names, start_levels(path.read_text())


OP_LEVELS = "op_levels.txt"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", re.M)


def start_levels(text):
    """{node: volts} from an ngspice "print all" of an operating point, for every node that keeps its level
    through the cycle: the held nodes, their sense outputs and the nodes of the ring stages are left out, and so
    are device-internal nodes and branch currents."""
    found = {}
    for name, value in VALUE_LINE.findall(text):
        lowered = name.lower()
        if lowered in HELD or lowered.startswith("sense_") or "xstage" in lowered:
            continue
        found[lowered] = float(value)
    if not found:
        raise ValueError("no node levels in the operating point")
    return found


def nodesets(levels, per_line=8):
    items = [f"v({node})={value:.6g}" for node, value in sorted(levels.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line))


def _noise_lines(cells, vtune, shunt, start):
    """The ring deck of the noise runs. Every operating point of a noise or AC analysis starts from scratch, and
    from zero it took gmin stepping, about 1.5 s of CPU each at ff_cold. With the bias and band nodes set to the
    first point's levels the Newton run converges directly in under 0.1 s, to the same point within 0.5 mV
    (the sampler's held node) and 0.3% of any device's noise."""
    lines = _ring_lines(cells, vtune, start=False, shunt=shunt)
    if not start:
        return lines
    kept = [line for line in lines.split("\n") if not line.lower().startswith(".nodeset")]
    return "\n".join(kept) + "\n" + nodesets(start)


@dataclasses.dataclass
class DeviceNoise:
    names: list
    frequencies: np.ndarray  # Hz
    total: np.ndarray  # A/√Hz, devices × outputs (ph1, buffer nodes) × bias points × frequencies
    flicker: np.ndarray  # the 1/f part of the same
    capacitance: dict  # F, by held node: ph1 at every CAPACITANCE_EVERY-th point, the others at the first
    ops: dict  # name: values at the bias points
    shunts: dict = None  # node shunt of each noise deck, by its first bias point


NOISE_CHUNK = 3  # bias points a noise deck, so a failed operating point reruns three points alone


def device_noise(corner, folder, header, cells, vtune, band, levels):
    """.noise of every device into ph1 and into the buffer nodes, at each bias point, with the six nodes held at
    their levels. Every analysis finds its own operating point, which costs most of the run, so there are two
    outputs a point: the stages are alike, and the ring's other nodes follow from ph1 by their delays.

    Some operating points fail with the 1 Tohm node shunts (at ff_cold, and at tt on one point), so each deck of
    NOISE_CHUNK points tries lower shunts in turn, and a failure costs that deck alone. At 1 Gohm a shunt's own
    noise is 1e-29 A²/Hz, far under any device's, and its conductance is under 1e-5 of a node's."""
    folder = Path(folder)
    points = levels.shape[1]
    names, start, parts, shunts = None, None, [], {}
    for first in range(0, points, NOISE_CHUNK):
        chunk = list(range(first, min(first + NOISE_CHUNK, points)))
        for shunt in SHUNTS:
            try:
                if names is None:
                    names, start = _noise_names(corner, folder, header, cells, vtune, band, levels, shunt)
                parts.append(_device_noise(corner, folder / f"points{first:02d}", header, cells, vtune, band, levels,
                                           chunk, shunt, names, start))
                shunts[first] = shunt
                break
            except spice.SimulationError as error:
                if shunt == SHUNTS[-1] or not OP_FAILED.search(str(error)):
                    raise
    return merge_noise(parts, shunts)


def merge_noise(parts, shunts):
    """One DeviceNoise from the decks of successive bias points, in order."""
    if not parts or any(part.names != parts[0].names for part in parts) or any(
            not np.array_equal(part.frequencies, parts[0].frequencies) for part in parts):
        raise spice.SimulationError("the noise decks list different devices or frequencies")
    total = np.concatenate([part.total for part in parts], axis=2)
    flicker = np.concatenate([part.flicker for part in parts], axis=2)
    capacitance = {index: np.concatenate([part.capacitance.get(index, np.zeros(0)) for part in parts])
                   for index in parts[0].capacitance}
    ops = {name: np.concatenate([part.ops[name] for part in parts]) for name in parts[0].ops}
    return DeviceNoise(parts[0].names, parts[0].frequencies, total, flicker, capacitance, ops, shunts)


def _device_noise(corner, folder, header, cells, vtune, band, levels, chunk, shunt, names, start=None):
    lines = _noise_lines(cells, vtune, shunt, start)
    body = lines + "\n" + _holds(levels[:, chunk[0]])
    vectors = [f"onoise_{name}" for name in names] + [f"onoise_{name}_1overf" for name in names]
    chunks = [vectors[k:k + 40] for k in range(0, len(vectors), 40)]
    switching = [f"n.xring.xstage{KICKED}.{device}" for device in ("npu", "npd")]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("noise_*.dat"):
        stale.unlink()

    def measured(point):
        return range(len(HELD)) if point == 0 else [KICKED] if point % CAPACITANCE_EVERY == 0 else []

    control = [*_bits(band, corner.vdd)]
    for point in chunk:
        control += [f"alter vhold{index} dc={levels[index, point]:.6f}" for index in range(len(HELD))]
        for output in OUTPUTS:
            control.append(f"noise v(sense_{output}) vhold{KICKED} {NOISE_GRID} 1")
            if output == "ring":
                for device in switching:
                    label = device.replace(".", "_")
                    control += [f"let {label}_gm_{point} = @{device}[gm]", f"let {label}_ids_{point} = @{device}[ids]",
                                f"print {label}_gm_{point} {label}_ids_{point}"]
            control.append("setplot noise1")
            control += [f"wrdata noise_{point:02d}_{output}_{part}.dat {' '.join(chunk_vectors)}"
                        for part, chunk_vectors in enumerate(chunks)]
            control.append("destroy all")

        # node capacitance from the imaginary part of the held source's current at 1 GHz
        for index in measured(point):
            control += [f"alter @vhold{j}[acmag]={1 if j == index else 0}" for j in range(len(HELD))]
            control += ["ac lin 1 1g 1g", f"let cap_{index}_{point} = abs(imag(i(vhold{index})))/(2*pi*1e9)",
                        f"print cap_{index}_{point}", "destroy all"]
        control += [f"alter @vhold{j}[acmag]={1 if j == KICKED else 0}" for j in range(len(HELD))]
    text = spice.deck(f"ring device noise at bias points, {corner.name}", header, cells, body, control, folder,
                      corner=corner)
    run = spice.run(text, folder, "noise")

    count = len(names)
    total = flicker = frequencies = None
    for slot_point, point in enumerate(chunk):
        for slot, output in enumerate(OUTPUTS):
            tables = [np.loadtxt(folder / f"noise_{point:02d}_{output}_{part}.dat", ndmin=2)
                      for part in range(len(chunks))]
            if frequencies is None:
                frequencies = tables[0][:, 0]
                total = np.zeros((count, len(OUTPUTS), len(chunk), frequencies.size))
                flicker = np.zeros_like(total)
            values = np.concatenate([table[:, 1:] for table in tables], axis=1)
            if values.shape != (frequencies.size, 2 * count):
                raise spice.SimulationError(f"noise point {point}, output {output}: {values.shape} values written")
            total[:, slot, slot_point, :] = values[:, :count].T
            flicker[:, slot, slot_point, :] = values[:, count:].T
    try:
        capacitance = {index: np.array([run.values[f"cap_{index}_{point}"] for point in chunk if index in measured(point)])
                       for index in range(len(HELD))}
        ops = {f"{device}[{field}]": np.array([run.values[f"{device.replace('.', '_')}_{field}_{point}"]
                                               for point in chunk])
               for device in switching for field in ("gm", "ids")}
    except KeyError as error:
        raise spice.SimulationError(f"the noise run printed no {error.args[0]}") from error
    if not (np.all(np.isfinite(total)) and all(np.all(value > 0) for value in capacitance.values())):
        raise spice.SimulationError("the noise run gave non-finite densities or no node capacitance")
    return DeviceNoise(names, frequencies, total, flicker, capacitance, ops, {chunk[0]: shunt})


def category(name):
    """The source that a device's noise belongs to, or None for the loop filter's R, a loop source of its own."""
    lowered = name.lower()
    if lowered in ("rtune", "vtune_source"):
        return None
    if ".xbias." in f".{lowered}" or lowered.endswith("xring.rfilt"):
        return "bias"
    return "ring"


def coupling(name):
    """How a device's current into ph1 stands for the whole ring: "stage" for a device of one stage, whose two
    copies in the other stages add their own power; "shared" for a device that feeds every stage at once (bias,
    band decode, drivers), whose three paths add coherently; "local" for a load of ph1 alone."""
    lowered = name.lower()
    if STAGE.search(lowered):
        return "stage"
    if "xring." in lowered or ".xbias." in f".{lowered}" or "_drive." in lowered:
        return "shared"
    return "local"


def buffer_node(name, cells_text):
    """Index among BUFFER_NODES of the node that a buffer device drives (its drain, or a capacitor's first node),
    or None for a device outside the buffer and spine."""
    lowered = name.lower()
    if lowered == "cspine":
        return BUFFER_NODES.index("out")
    if not lowered.split(".")[1:2] == ["xbuffer"]:
        return None
    element = lowered.split(".")[-1]
    bodies = netlist.subcircuits(cells_text)
    if "crobit_buffer" not in bodies:
        raise ValueError("the netlist has no crobit_buffer")
    ports = bodies["crobit_buffer"][0]
    for line in bodies["crobit_buffer"][1]:
        words = line.split()
        if words[0].lower() == element:
            node = words[1].lower()
            if node == ports[3].lower():
                return BUFFER_NODES.index("out")
            held = f"xbuffer.{node}"
            if held not in BUFFER_NODES:
                raise ValueError(f"buffer device {element} drives {node}, which the noise run does not hold")
            return BUFFER_NODES.index(held)
    raise ValueError(f"crobit_buffer has no element {element}")


# KICKS

GOLDEN = (math.sqrt(5) - 1) / 2


def kick_times(probe_run, kicks=RING_KICKS):
    """Ring kicks on ph1, one every GROUP cycles. Successive phases step by the golden ratio of a cycle, so the
    kicks stay spread over the cycle while the ring drifts slowly after its start."""
    cycles = [LEAD + k * GROUP + (k * GOLDEN) % 1.0 for k in range(kicks)]
    return probe_run.start + probe_run.period * np.array(cycles)


def _pwl(times, charge):
    current = charge / PULSE[1]
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + PULSE[0], current), (time + PULSE[1], current), (time + PULSE[2], 0.0)]
    pairs = [f"{time:.9e} {value:.6e}" for time, value in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)) + ")"


def kick_run(corner, folder, header, cells, band, vtune, probe_run, capacitance, kicks=RING_KICKS,
             steps=KICK_STEPS):
    """The ISF of ph1 from one transient with every kick. The kick charge is RING_FRACTION of C·vdd, and q_max is
    C times the node's swing, with C the node's mean capacitance at the bias points."""
    vdd = corner.vdd
    times = kick_times(probe_run, kicks)
    charge = RING_FRACTION * capacitance[KICKED] * vdd
    lines = _ring_lines(cells, vtune, level=probe_run.level) + f"\nikick 0 {HELD[KICKED]} {_pwl(times, charge)}"
    stop = times[-1] + (GROUP + 1) * probe_run.period
    step = probe_run.period / steps
    vectors = " ".join(f"v({node})" for node in RING_NODES)
    control = [*_bits(band, vdd), f"save {vectors}", f"tran {step / 4:.3e} {stop:.9e} 0 {step:.3e}",
               f"wrdata kicks.dat {vectors}"]
    text = spice.deck(f"ring kicks, {corner.name}", header, cells, lines, control, folder, corner=corner)
    data = spice.run(text, folder, "kicks", stop=stop, wave="kicks").data("kicks")
    t = data[:, 0]

    series = [measure.crossings(t, data[:, 1 + node], vdd / 2, direction) for node in (KICKED, 0, 2)
              for direction in (1, -1)]
    phases, steps = isf.phase_steps(series, times)
    swing = float(np.ptp(probe_run.waves[KICKED][probe_run.time > probe_run.start - probe_run.period]))
    ring_isf = isf.from_steps(phases, steps, charge, capacitance[KICKED] * swing)
    edges = series[0]
    return ring_isf, {"kick_charge_c": charge, "kick_frequency_hz": float((edges.size - 1) / (edges[-1] - edges[0])),
                      "kick_steps_rad": steps.tolist(), "kick_phases_rad": phases.tolist()}


def buffer_sensitivity(probe_run, capacitance, vdd, points=isf.GRID):
    """Phase of the output's rising edge per charge on each buffer node (rad/C on the grid), from the probe's own
    slopes: a charge q shifts a node's crossing by q/(C·|dv/dt|) while it is between 20 and 80 % of vdd on the
    edge that leads to the output's rise (stage1 rises, stage2 falls, out rises), and not at all elsewhere."""
    grid = probe_run.start + probe_run.period * np.arange(points) / points
    rows = []
    for node, direction in zip(range(3, 6), (1, -1, 1)):
        wave = np.interp(grid, probe_run.time, probe_run.waves[node])
        slope = np.gradient(np.interp(grid, probe_run.time, probe_run.waves[node]), grid)
        inside = (wave > 0.2 * vdd) & (wave < 0.8 * vdd) & (slope * direction > 0)
        if not inside.any():
            raise ValueError(f"{HELD[node]} makes no {'rising' if direction > 0 else 'falling'} edge in the probe")
        row = np.zeros(points)
        row[inside] = direction * 2 * math.pi / probe_run.period / (capacitance[node] * np.abs(slope[inside]))
        rows.append(row)
    return np.array(rows)


# TRANSCONDUCTOR NOISE

def transconductor_noise(corner, folder, header, cells, vtune, level, code=GM_CODE):
    """(white A²/Hz, flicker A² at 1 Hz, Gm in A/V) of crobit_gm enabled with its window open, with vs and vr held
    at the sampled node's mid level and out held at vtune. Gm is taken at 10 MHz, where an input coupled through
    capacitors passes. For the noise the pair's gates (ga, gb), which are reset before every window, are held by
    1 F, so the bleed resistors that keep them biased at DC add no noise that the reset would remove."""
    cells_text = _cells_text(cells)
    bodies = netlist.subcircuits(cells_text)
    if "crobit_gm" not in bodies:
        raise spice.SimulationError(f"{cells} defines no crobit_gm")
    nets = {word.lower() for line in bodies["crobit_gm"][1] for word in line.split()[1:]}
    gates = [net for net in ("ga", "gb") if net in nets]
    body = [".options sparse rshunt=1e12", gm_bench._kit(cells), *gm_bench._supplies(),
            f"vvs vs 0 {level:.6f} ac 1", f"vvr vr 0 {level:.6f}", f"vhout out 0 {vtune:.6f}", "hsense sense 0 vhout 1",
            "xgm vdd 0 vs vr high high ibn " + " ".join(gm_bench._code(code)) + " out crobit_gm"]
    body += [f"chold_{net} xgm.{net} 0 1e-24" for net in gates]
    control = ["ac lin 1 10meg 10meg", "let gm_on = abs(i(vhout))", "print gm_on"]
    control += [f"alter chold_{net} 1" for net in gates]
    control += ["noise v(sense) vvs dec 5 1k 100meg", "setplot noise1", "wrdata gm_noise.dat onoise_spectrum"]
    text = spice.deck(f"transconductor noise, {corner.name}", header, cells, "\n".join(body), control, folder,
                      corner=corner)
    run = spice.run(text, folder, "gm_noise")
    table = run.data("gm_noise")
    if "gm_on" not in run.values or not run.values["gm_on"] > 0:
        raise spice.SimulationError("the transconductor run printed no Gm")
    white, flicker = fit_flicker(table[:, 0], table[:, 1] ** 2)
    return white, flicker, run.values["gm_on"]


def fit_flicker(frequencies, density):
    """(white, flicker) of density ≈ white + flicker/f, fitted in relative error."""
    frequencies, density = isf._vector("frequencies", frequencies, 3), isf._vector("density", density, 3)
    if frequencies.size != density.size or np.any(density <= 0) or np.any(frequencies <= 0):
        raise ValueError("the density must be positive at positive frequencies, one value each")
    design = np.column_stack([np.ones_like(frequencies), 1 / frequencies]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


# NETLIST VALUES

def element_value(cells_text, cell, element, corner):
    """The value of a resistor or capacitor of a cell, with rscale or cscale applied, from text such as
    {2f*cscale}."""
    bodies = netlist.subcircuits(cells_text)
    if cell.lower() not in bodies:
        raise ValueError(f"the netlist has no {cell}")
    for line in bodies[cell.lower()][1]:
        words = line.split()
        if words[0].lower() == element.lower():
            match = re.fullmatch(r"\{?\s*([^*}\s]+)\s*(?:\*\s*(rscale|cscale))?\s*\}?", words[3], re.I)
            if not match:
                break
            value = spice_number(match.group(1))
            if match.group(2):
                value *= float(corner.params[match.group(2).lower()])
            return value
    raise ValueError(f"{cell} has no {element} with a plain value")


# ESTIMATE

def _grid_weights(count, points, shift=0.0):
    """Periodic linear interpolation from count evenly spaced phases onto points: (lower index, fraction)."""
    position = ((np.arange(points) * 2 * math.pi / points - shift) % (2 * math.pi)) / (2 * math.pi) * count
    lower = np.floor(position).astype(int) % count
    return lower, position - np.floor(position)


def _on_grid(values, points=isf.GRID, shift=0.0):
    """Values at evenly spaced bias phases on the last axis, resampled periodically onto the grid."""
    # Two neighbours a point, by indexing. The same product as an interpolation matrix went through BLAS, whose
    # threads spun on every core and gave the estimate's own process several times the CPU of one thread.
    values = np.asarray(values, dtype=float)
    lower, fraction = _grid_weights(values.shape[-1], points, shift)
    return values[..., lower] * (1 - fraction) + values[..., (lower + 1) % values.shape[-1]] * fraction


def _amplitudes(noise, device, slot, offsets, carrier, part="total", shifts=(0.0,)):
    """(baseband rows × grid × offsets, carrier rows × grid) amplitudes of one device into one output, A/√Hz, one
    row per shift of the bias phases."""
    values = (noise.total if part == "total" else noise.flicker)[device, slot]  # points × frequencies
    log_f = np.log(noise.frequencies)
    log_v = np.log(np.maximum(values, 1e-40))
    base = np.exp(np.array([np.interp(np.log(offsets), log_f, row) for row in log_v]))  # points × offsets
    top = np.exp(np.array([np.interp(math.log(carrier), log_f, row) for row in log_v]))  # points
    rows_base = np.array([_on_grid(base.T, shift=shift).T for shift in shifts])
    rows_top = np.array([_on_grid(top, shift=shift) for shift in shifts])
    return rows_base, rows_top


def ring_shifts(probe_run, vdd):
    """Delay of each ring node's rising edge after ph1's, in radians."""
    t = probe_run.time
    rising = measure.crossings(t, probe_run.waves[KICKED], vdd / 2, 1)
    shifts = []
    for node in range(3):
        edges = measure.crossings(t, probe_run.waves[node], vdd / 2, 1)
        edges = edges[edges > probe_run.start - 2 * probe_run.period]
        shifts.append(2 * math.pi * ((edges[0] - rising[rising <= edges[0]][-1]) / probe_run.period % 1.0))
    shifts[KICKED] = 0.0
    return np.array(shifts)


def spectra_from_noise(noise, ring_isf, shifts, buffer_g, cells_text, period, offsets=OFFSETS, reference=1e6):
    """Free-running ring and bias spectra, the buffer's added spectrum, the ISF²-weighted 1/f corner of the ring
    devices and the offset where the ring's upconverted flicker meets its white term."""
    carrier = 1 / period
    single = ring_isf.on_grid()[None, :]
    three = np.array([ring_isf.on_grid(shift=shift) for shift in shifts])
    free = {"ring": np.zeros_like(offsets), "bias": np.zeros_like(offsets)}
    buffer = np.zeros_like(offsets)
    white_term = flicker_term = white_weight = flicker_weight = 0.0
    for device, name in enumerate(noise.names):
        source = category(name)
        if source is None:
            continue
        kind = coupling(name)
        if kind == "shared":
            base, top = _amplitudes(noise, device, 0, offsets, carrier, shifts=shifts)
            part = isf.oscillator_spectrum(offsets, three, base, top)
        else:
            base, top = _amplitudes(noise, device, 0, offsets, carrier)
            part = isf.oscillator_spectrum(offsets, single, base, top) * (3 if kind == "stage" else 1)
        free[source] += part

        node = buffer_node(name, cells_text)
        if node is not None:
            base_b, top_b = _amplitudes(noise, device, 1, offsets, carrier)
            buffer += isf.driven_spectrum(offsets, buffer_g[node][None, :], base_b, top_b, period)
        if kind != "stage":
            continue

        # CORNER TERMS
        low, at_carrier = _amplitudes(noise, device, 0, np.array([reference]), carrier, part="flicker")
        thermal = np.sqrt(np.maximum(top**2 - at_carrier**2, 0.0))
        white_term += float(np.mean(np.sum(single * thermal, axis=0) ** 2))
        flicker_term += float(np.mean(np.sum(single * low[:, :, 0], axis=0)) ** 2)
        white_weight += float(np.mean(np.sum(single**2 * thermal**2, axis=0)))
        flicker_weight += float(np.mean(np.sum(single**2 * low[:, :, 0] ** 2, axis=0)))
    if not (white_weight > 0 and white_term > 0):
        raise ValueError("the ring devices show no thermal noise")
    # both flicker terms fall as 1/f, so each corner is its ratio at the reference offset times that offset
    return free, buffer, flicker_weight * reference / white_weight, flicker_term * reference / white_term


def gmid_check(noise, ring_isf, temp, period, offset=1e6):
    """White phase noise of the ring's switching devices at offset (dBc/Hz), once from their .noise thermal densities
    and once in gm/ID form, 4kT·γ(IC)·(gm/ID)·ID, at the same bias points. The three stages count alike."""
    carrier = 1 / period
    limit = 0.99 / fom.thermal_voltage(temp)
    points = noise.total.shape[2]
    from_noise, from_gmid = np.zeros(points), np.zeros(points)
    index = {name.lower(): k for k, name in enumerate(noise.names)}
    log_f = np.log(noise.frequencies)
    for device in ("npu", "npd"):
        name = f"n.xring.xstage{KICKED}.{device}"
        if name not in index:
            raise ValueError(f"the noise run has no {name}")
        k = index[name]
        total = np.array([np.interp(math.log(carrier), log_f, np.log(row)) for row in noise.total[k, 0]])
        flick = np.array([np.interp(math.log(carrier), log_f, np.log(np.maximum(row, 1e-40)))
                          for row in noise.flicker[k, 0]])
        from_noise += np.maximum(np.exp(2 * total) - np.exp(2 * flick), 0.0)
        gm, ids = noise.ops[f"{name}[gm]"], np.abs(noise.ops[f"{name}[ids]"])
        for point, (g, i) in enumerate(zip(gm, ids)):
            if i > 1e-9 and g > 0:
                from_gmid[point] += fom.drain_noise(min(g / i, limit), i, temp=temp)
    g2 = ring_isf.on_grid() ** 2
    results = {}
    for label, density in (("noise", from_noise), ("gmid", from_gmid)):
        value = 3 * float(np.mean(g2 * _on_grid(density))) / (2 * math.pi * offset) ** 2
        results[label] = float(isf.dbc(value))
    return results


def estimate(corner, folder, header, cells, kpd=KPD, kcp=None, kv=None, r=None, c1=None, c2=None, band=None,
             vtune=None, limits=None, gm_code=GM_CODE, kick_steps=KICK_STEPS):
    """The whole estimate at one corner. band and vtune are searched when not given; kv (rad/s/V) is measured
    when not given, and kcp is solved for a 6 MHz crossover when not given."""
    corner = spice.corner_of(corner)
    folder, header, cells = spice.run_paths(folder, header, cells)
    spice.require_cells(cells, ["crobit_ring", "crobit_bias", "crobit_buffer"])

    if band is None or vtune is None:
        band, vtune, kv_hz, frequency = find_operating_point(corner, folder / "search", header, cells, limits=limits)
    else:
        kv_hz, frequency = None, TARGET
    run = probe(corner, folder / "probe", header, cells, band, vtune, 1 / frequency)
    if kv is None:
        if kv_hz is None:
            raise ValueError("give kv with a preset band and vtune")
        kv = 2 * math.pi * kv_hz

    # loop numbers
    r = R_FILTER * float(corner.params["rscale"]) if r is None else r
    c1 = C1 * float(corner.params["cscale"]) if c1 is None else c1
    c2 = C2 * float(corner.params["cscale"]) if c2 is None else c2
    kcp = kcp_for_crossover(CROSSOVER, kpd, kv, r, c1, c2) if kcp is None else kcp
    loop = Loop(kpd, kcp, kv, r, c1, c2)

    # device noise and node capacitance at the bias points
    levels = held_levels(run)
    noise = device_noise(corner, folder / "noise", header, cells, vtune, band, levels)
    capacitance = {index: float(np.mean(values)) for index, values in noise.capacitance.items()}

    # ISF and buffer sensitivities
    ring_isf, kick_details = kick_run(corner, folder / "kicks", header, cells, band, vtune, run, capacitance,
                                      steps=kick_steps)
    buffer_g = buffer_sensitivity(run, capacitance, corner.vdd)
    cells_text = _cells_text(cells)
    free, buffer, device_corner, spectral_corner = spectra_from_noise(noise, ring_isf, ring_shifts(run, corner.vdd),
                                                                      buffer_g, cells_text, run.period)
    gamma_dc, gamma_rms = ring_isf.stats()

    # loop sources
    hold = element_value(cells_text, "crobit_sspd", "Chold", corner)
    average_r = element_value(cells_text, "crobit_sspd", "Rav", corner)
    average_c = element_value(cells_text, "crobit_sspd", "Cav", corner)
    sampler = sampler_density(OFFSETS, hold, average_r, average_c, corner.temp)
    level = float(np.mean(run.waves[KICKED]))
    white, flicker, gm_on = transconductor_noise(corner, folder / "gm", header, cells, vtune, level, gm_code)
    transconductor = transconductor_density(OFFSETS, white, flicker, gm_on, kcp)

    carrier = 1 / run.period
    spectra, jitter_ps, by_source, shares = combine(OFFSETS, free, buffer, sampler, transconductor, loop, corner.temp,
                                                    carrier=carrier)
    ring_1mhz = float(isf.dbc(np.interp(1e6, OFFSETS, free["ring"] + free["bias"])))
    details = {"capacitance_f": [capacitance[index] for index in range(len(HELD))], "hold_f": hold,
               "average_r": average_r, "average_c": average_c, "gm_white_a2_hz": white, "gm_flicker_a2": flicker,
               "gm_on_a_per_v": gm_on, "gm_code": gm_code, "noise_shunts_ohm": noise.shunts, **kick_details,
               "loop_bandwidth_hz": loopeq.bandwidth(loop.equations()), "peaking_db": loopeq.peaking(loop.equations())}
    return Estimate(corner.name, carrier, band, vtune, loop, OFFSETS, spectra, free, jitter_ps, by_source, shares,
                    gamma_rms, gamma_dc, ring_isf.q_max, device_corner,
                    fom.flicker_corner(gamma_dc, gamma_rms, device_corner), spectral_corner, run.power,
                    fom.figure_of_merit(ring_1mhz, carrier, 1e6, run.power), gmid_check(noise, ring_isf, corner.temp,
                                                                                     run.period), details)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase-noise and jitter estimate at 6.0 GHz at one corner.")
    parser.add_argument("--corner", help="corner name; under signoff SIGNOFF_CORNER")
    parser.add_argument("--plot", type=Path, help="PNG of phase noise by source")
    parser.add_argument("--kpd", type=float, default=KPD, help="sampler gain, V/rad")
    parser.add_argument("--kcp", type=float, help="average transconductance, A/V (default: 6 MHz crossover)")
    parser.add_argument("--kv", type=float, help="ring gain, Hz/V (default: measured)")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vtune", type=float)
    parser.add_argument("--vtune-limits", type=float, nargs=2, metavar=("LOW", "HIGH"))
    parser.add_argument("--folder", type=Path, help="run folder (default build/jitter/CORNER)")
    arguments = parser.parse_args(argv)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    corner = corners.corner(arguments.corner)
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "jitter" / corner.name)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_path(corner, folder)
    cells = netlist.netlist_path(folder)
    kv = None if arguments.kv is None else 2 * math.pi * arguments.kv
    result = estimate(corner, folder, header, cells, kpd=arguments.kpd, kcp=arguments.kcp, kv=kv, band=arguments.band,
                      vtune=arguments.vtune, limits=arguments.vtune_limits)
    if arguments.plot:
        plot(result, arguments.plot)
    record = {"label": LABEL, "summary": result.summary(), "offsets_hz": result.offsets.tolist(),
              "phase_noise_dbc": {name: result.phase_noise(name).tolist() for name in SOURCES},
              "details": result.details}
    (folder / "estimate.json").write_text(json.dumps(record, indent=1, default=float))
    print(f"# {LABEL}: ISF and .noise on the transistor schematic, loop equations; flicker from BSIM-CMG defaults")
    print(result.summary())
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
