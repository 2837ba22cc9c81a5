"""The closed sampling loop on the transistor schematic: preset from measured tuning, a phase error, and the
figures of lock, static error, reference spur, power and vtune leakage."""

import dataclasses
import math

import numpy as np

from . import measure, spice

F_REF = 250e6
T_REF = 1 / F_REF
CONTROLS = ["en", "b0", "b1", "b2", "b3", "b4", "g0", "g1", "g2", "g3", "i0", "i1", "p0", "p1", "p2", "p3", "p4",
            "preset", "gmen", "pumpen", "dzw", "divrst", "clr"]

# inner nets the bench reads or presets
VTUNE = "xtop.vtune"
C1_NODE = "xtop.xfilter.nc1"
VR = "xtop.vr"
VS = "xtop.vs"
SAMPLER = "xtop.xsspd.pulse"
SAMPLED = "xtop.ph1"

SPINE_F = 30e-15
R_FILTER, C1, C2 = 2.5e3, 80e-12, 2e-12
CROSSOVER = 6e6


def bits(value, names):
    return {name: (int(value) >> k) & 1 for k, name in enumerate(names)}


def controls(band, gm_code, pump_code, ndiv, *, gm_on, pump_on, preset=0, dzw=1):
    if not 12 <= ndiv <= 24:
        raise ValueError(f"N = {ndiv} is outside 12 to 24")
    levels = {"en": 1, "preset": preset, "gmen": int(gm_on), "pumpen": int(pump_on), "dzw": dzw, "divrst": 0, "clr": 0}
    levels |= bits(band, ["b0", "b1", "b2", "b3", "b4"]) | bits(gm_code, ["g0", "g1", "g2", "g3"])
    levels |= bits(pump_code, ["i0", "i1"]) | bits(ndiv, ["p0", "p1", "p2", "p3", "p4"])
    return levels


def body(levels, ref_delay, vtune_force=None, initial=None):
    """The deck around crobit_top: its own supply, control levels and reference through kit inverters, and the spine."""
    lines = [".options method=trap", "vip vdd_ip 0 {vdd}", "vdrv vdd_drv 0 {vdd}"]

    # CONTROL LEVELS
    # One kit inverter drives every control pin of each level: the pins are static, and a driver per pin would
    # only add devices to every time step of the long runs.
    lines += ["vlevel_low low_b 0 0", "xlevel_high 0 vdd_drv low_b level_high INVx1_ASAP7_75t_L",
              "vlevel_high high_b 0 {vdd}", "xlevel_low 0 vdd_drv high_b level_low INVx1_ASAP7_75t_L"]

    # REFERENCE
    high = T_REF / 2 - 20e-12
    lines += [f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {high:.6e} {T_REF:.6e})",
              "rref ref_source ref_a 100",
              "xref_a 0 vdd_drv ref_a ref_b INVx2_ASAP7_75t_L",
              "xref_b 0 vdd_drv ref_b ref INVx2_ASAP7_75t_L"]

    # PLL AND SPINE
    pins = ["level_high" if levels[name] else "level_low" for name in CONTROLS]
    lines.append("xtop vdd_ip 0 ref " + " ".join(pins) + " out div act crobit_top")
    lines.append(f"cspine out 0 {{{SPINE_F:.3e}*cscale}}")
    if vtune_force is not None:
        lines += [f"vforce vtune_source 0 {vtune_force:.6f}", f"rforce vtune_source {VTUNE} 1k"]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    return "\n".join(lines) + "\n"


def transient(stop, vectors, step=1e-12, start=0.0):
    return ["save " + " ".join(vectors), f"tran {step:.3e} {stop:.6e} {start:.6e} {step:.3e} uic",
            "wrdata wave.dat " + " ".join(vectors)]


@dataclasses.dataclass
class Ring:
    frequency: float
    level: float  # mean of the sampled node
    slope: float  # its rising slope at that level, V/s


def free_run(setup, band, vtune, ndiv, name, stop=4e-9):
    """Frequency, mid level and slope of the sampled node with vtune forced and both loops open."""
    levels = controls(band, 0, 0, ndiv, gm_on=False, pump_on=False)
    text = setup.deck(name, body(levels, 1e-9, vtune_force=vtune, initial={VTUNE: vtune, C1_NODE: vtune}),
                      transient(stop, [f"v({SAMPLED})"]))
    data = spice.run(text, setup.folder / name, name, stop=stop).data()
    t, v = data[:, 0], data[:, 1]
    keep = t > stop / 3
    t, v = t[keep], v[keep]
    rising = measure.crossings(t, v, float(v.mean()), 1)
    if rising.size < 4:
        raise spice.SimulationError(f"{name}: the ring made {rising.size} cycles; it does not oscillate")
    t, v = t[(t >= rising[0]) & (t <= rising[-1])], v[(t >= rising[0]) & (t <= rising[-1])]
    level = float(np.trapz(v, t) / (t[-1] - t[0]))
    edges = measure.crossings(t, v, level, 1)
    slopes = [np.interp(edge, t[1:], np.diff(v) / np.diff(t)) for edge in edges]
    return Ring(measure.frequency(t, v, level), level, float(np.median(slopes)))


def pick_band(setup, target, ndiv, v_mid):
    """Successive approximation on the band bits at mid vtune, then the closer of the result and its faster
    neighbour, as the band search of the logic will do."""
    cache = {}

    def at(code):
        if code not in cache:
            cache[code] = free_run(setup, code, v_mid, ndiv, f"band{code:02d}").frequency
        return cache[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if at(code | bit) <= target:
            code |= bit
    if code < 31 and abs(at(code + 1) - target) < abs(at(code) - target):
        code += 1
    return code, cache


def tune(setup, band, target, ndiv, limits, points=5):
    """vtune for the target from a sweep between the limits, and Kv there."""
    volts = np.linspace(limits[0], limits[1], points)
    rings = [free_run(setup, band, float(v), ndiv, f"tune{band:02d}_{k}") for k, v in enumerate(volts)]
    freqs = np.array([ring.frequency for ring in rings])
    if np.any(np.diff(freqs) <= 0):
        raise spice.SimulationError(f"band {band}: frequency does not rise with vtune: {freqs / 1e9} GHz")
    if not freqs[0] <= target <= freqs[-1]:
        raise spice.SimulationError(f"band {band} spans {freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz, "
                                    f"not {target / 1e9:.3f} GHz")
    vtune = float(np.interp(target, freqs, volts))
    k = min(max(int(np.searchsorted(volts, vtune)), 1), points - 1)
    kv = float((freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1]))
    return vtune, kv, rings, freqs, volts


def loop_gain_code(kpd, kv_hz, kcp_per_code, rscale):
    """The transconductor code that puts the crossover nearest 6 MHz, from the loop equation
    wc = Kpd Kcp R Kv C1/(C1+C2)."""
    needed = 2 * math.pi * CROSSOVER / (kpd * R_FILTER * rscale * 2 * math.pi * kv_hz * C1 / (C1 + C2))
    codes = {code: kcp for code, kcp in kcp_per_code.items() if code > 0}
    return min(codes, key=lambda code: abs(math.log(codes[code] / needed))), needed
