"""The closed sampling loop on the transistor schematic: preset from measured tuning, a phase error, and the
figures of lock, static error, reference spur, power and vtune leakage."""

import dataclasses
import math
import re
import sys
import threading

import numpy as np

from . import ROOT, behavioural, lumping, measure, spice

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
RING_KICK = "xtop.ph0"
RING_BIAS = "xtop.xring.ibf"

SPINE_F = 30e-15
PUMP_CODE = 3  # helper pump current code of the loop runs
R_FILTER, C1, C2 = 2.5e3, 80e-12, 2e-12


SHUNTS = (1e12, 1e10, 1e9)
_LOWEST_SHUNT = {}  # (run folder of a point, split deck): index in SHUNTS of the lowest shunt that a run without a start took
_LUMPING = threading.Lock()  # one solve of the bias's rows for runs started side by side
_PROBE = threading.Lock()  # one build of the divider probe for runs started side by side


@dataclasses.dataclass
class Setup:
    corner: object
    folder: object
    header: object
    cells: object
    lumped_bias: bool = False  # the bias's static rows as one instance each in the decks of this setup
    _lumped: dict = dataclasses.field(default_factory=dict, init=False, repr=False, compare=False)
    _probe: list = dataclasses.field(default_factory=list, init=False, repr=False, compare=False)

    def deck(self, title, body, control, seed=None):
        cells, fixed = self.cells, None
        if self.lumped_bias:
            lumped = self.bias_rows(seed)
            cells, fixed = lumped.cells, lumped.fixed
        if PROBE_MODEL in body:
            control = [*behavioural.load_lines(self.probe()), *control]
        return spice.deck(title, self.header, cells, body, control, self.folder, corner=self.corner, seed=seed,
                          fixed=fixed)

    def at(self, folder):
        """A setup of the same corner, header and cells whose runs go to folder, sharing the lumped rows and the
        probe's build."""
        other = dataclasses.replace(self, folder=folder)
        other._lumped, other._probe = self._lumped, self._probe
        return other

    def probe(self):
        with _PROBE:
            if not self._probe:
                self._probe.extend(behavioural.compile_models(self.folder / "probe",
                                                              (behavioural.PROBE, behavioural.REF_PROBE)))
            return self._probe

    def bias_rows(self, seed=None):
        """The bias's rows lumped at the corner and draw, solved once for each seed of the setup. The block benches
        take self.cells and keep the rows."""
        seed = self.corner.vt_seed if seed is None else int(seed)
        with _LUMPING:
            if seed not in self._lumped:
                self._lumped[seed] = lumping.lump(self.corner, self.folder, self.header, self.cells, seed)
            return self._lumped[seed]

    def ring_rows(self):
        """The bias's rows lumped for the ring's own decks at the corner's draw, or None where this setup keeps
        the rows."""
        from . import ring_bench

        if not self.lumped_bias:
            return None
        with _LUMPING:
            if "ring" not in self._lumped:
                self._lumped["ring"] = ring_bench.lumped_bias(self.corner, self.folder, self.header, self.cells)
            return self._lumped["ring"]


def bits(value, names):
    return {name: (int(value) >> k) & 1 for k, name in enumerate(names)}


def controls(band, gm_code, pump_code, ndiv, *, gm_on, pump_on, preset=0, dzw=1):
    if not 12 <= ndiv <= 24:
        raise ValueError(f"N = {ndiv} is outside 12 to 24")
    levels = {"en": 1, "preset": preset, "gmen": int(gm_on), "pumpen": int(pump_on), "dzw": dzw, "divrst": 0}
    levels |= bits(band, ["b0", "b1", "b2", "b3", "b4"]) | bits(gm_code, ["g0", "g1", "g2", "g3"])
    levels |= bits(pump_code, ["i0", "i1"]) | bits(ndiv, ["p0", "p1", "p2", "p3", "p4"])
    return levels


# DIVIDER PROBE
# At ff_cold the kit's BSIM-CMG sends the Newton iterates of a 3 ps step across the falling edge of div to nan,
# and no shorter retry recovers (note on the loop bench's run time). The probe senses the divider's clock, the
# stretch flop's input and div without loading them, and bounds the step from the rising clock edge that takes div
# low until div has fallen.
# At ff_cold, N = 12 the in-situ gain run failed the same way at 3 ps on the reference's rising edge with div high,
# where the PFD's flops reset, so a second probe senses the reference's first and last stage and div, and bounds
# the step while either stage is between the rails and div is high.
PROBE_MODEL = "crobit_div_probe"
REF_PROBE_MODEL = "crobit_ref_probe"
PROBE_STEP = 1e-12
PROBE_LINES = [f".model {PROBE_MODEL} {PROBE_MODEL}",
               f"nprobe vdd_ip 0 xtop.xmmd.ck xtop.xmmd.xst.x div {PROBE_MODEL} fine_step={PROBE_STEP:.1e}",
               f".model {REF_PROBE_MODEL} {REF_PROBE_MODEL}",
               f"nrefprobe vdd_ip 0 ref_a ref div {REF_PROBE_MODEL} fine_step={PROBE_STEP:.1e}"]


def body(levels, ref_delay, vtune_force=None, initial=None, shunt=SHUNTS[0], kick=0.0, top=None, reference=None,
         clear_until=None, probe=True):
    """The deck around crobit_top, or around the text of another top level given as top: its own supply, control
    levels and reference through kit inverters, and the spine. reference replaces the source line of the
    reference, a pulse from ref_delay on. clr is high until clear_until and low after it, as the controller drives
    it: high until it watches act. With the pulse reference that is half a reference period past its first edge;
    a deck that gives its own reference gives clear_until too."""
    if clear_until is None:
        if reference is not None:
            raise ValueError("a deck with its own reference must say when clr falls")
        clear_until = ref_delay + T_REF / 2
    # A shunt on every node lets the operating point converge past the divider's and the transconductor's
    # high-impedance nodes. At 1 Gohm, the last one tried, it adds under 1 nA to any node.
    if top is None:
        lines, name = [f'.include "{ROOT / "spice" / "crobit_top.sp"}"'], "crobit_top"
    else:
        lines = [f'.include "{ROOT / "model" / "crobit_model.sp"}"', f'.include "{ROOT / "model" / "crobit_helper_beh.sp"}"',
                 top]
        name = re.search(r"(?im)^\.subckt\s+(\S+)", top).group(1)
    lines += [f".options method=trap rshunt={shunt:.0e}", "vip vdd_ip 0 {vdd}", "vdrv vdd_drv 0 {vdd}"]

    # CONTROL LEVELS
    # One kit inverter drives every control pin of each level: the pins are static, and a driver per pin would
    # only add devices to every time step of the long runs.
    # The 20 fF stand for the wiring of the logic's outputs.
    lines += ["vlevel_low low_b 0 0", "xlevel_high 0 vdd_drv low_b level_high INVx1_ASAP7_75t_L",
              "vlevel_high high_b 0 {vdd}", "xlevel_low 0 vdd_drv high_b level_low INVx1_ASAP7_75t_L",
              "clevel_high level_high 0 20f", "clevel_low level_low 0 20f"]

    # REFERENCE
    high = T_REF / 2 - 20e-12
    lines += [reference or f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {high:.6e} {T_REF:.6e})",
              "rref ref_source ref_a 100",
              "xref_a 0 vdd_drv ref_a ref_b INVx2_ASAP7_75t_L",
              "xref_b 0 vdd_drv ref_b ref INVx2_ASAP7_75t_L"]

    # PLL AND SPINE
    # The divider is held in reset through the operating point, because its dynamic nodes have none otherwise,
    # and released after 0.3 ns.
    lines += ["vdivrst divrst_b 0 pwl(0 0 300p 0 320p {vdd})", "xdivrst 0 vdd_drv divrst_b divrst INVx1_ASAP7_75t_L"]
    lines += [f"vclr clr_b 0 pwl(0 0 {clear_until:.6e} 0 {clear_until + 20e-12:.6e} {{vdd}})",
              "xclr 0 vdd_drv clr_b clr INVx1_ASAP7_75t_L"]
    pins = ["clr" if name == "clr" else "divrst" if name == "divrst" and not levels[name] else
            "level_high" if levels[name] else "level_low" for name in CONTROLS]
    lines.append("xtop vdd_ip 0 ref " + " ".join(pins) + f" out div act {name}")
    lines.append(f"cspine out 0 {{{SPINE_F:.3e}*cscale}}")
    if top is None and probe:
        lines += PROBE_LINES
    if vtune_force is not None:
        lines += [f"vforce vtune_source 0 {vtune_force:.6f}", f"rforce vtune_source {VTUNE} 10"]
    initial = {RING_KICK: kick} | (initial or {})
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    return "\n".join(lines) + "\n"


LEAD_IN = 4e-9  # transistor ring running before the first reference edge of a whole-deck run
MAX_STEP = 3e-12  # 55 points a cycle at 6 GHz; the runs placed on a preset run keep its limit, so presets and lock agree


def run(setup, name, stop, vectors, make_body, prefix=(), step=None, first_step=None):
    """Run a deck whose body make_body(shunt, kick) writes. The operating point with the ring held in one state
    fails for some draws, so the other state and then lower node shunts are tried, in a fixed order. step is the
    transient's step limit and first_step, if given, its first step (the step limit otherwise)."""
    return run_started(setup, name, stop, vectors, make_body, prefix, step, first_step=first_step)[0]


@dataclasses.dataclass(frozen=True)
class Start:
    shunt: float
    kick: float
    nodes: dict  # the run's operating point, {node: volts}
    step: float = MAX_STEP  # the step limit it ran at


def nodeset_lines(nodes, body):
    """.nodeset lines for every node of nodes that the body's .ic leaves free."""
    fixed = {name.lower() for line in body.split("\n") if line.lower().startswith(".ic")
             for name in re.findall(r"v\(([^)]+)\)", line, re.I)}
    items = [f"v({node})={volts:.6g}" for node, volts in nodes.items() if node.lower() not in fixed]
    return "".join(".nodeset " + " ".join(items[k:k + 8]) + "\n" for k in range(0, len(items), 8))


def run_started(setup, name, stop, vectors, make_body, prefix=(), step=None, start=None, first_step=None):
    """(data, Start) of run. Given the Start of an earlier run, its kick and shunt are the only ones tried, and its
    operating point is the nodeset: the two kicks leave the ring half a period apart, and the shunts draw their
    current through the 2 MOhm bias filter (at ss_hot a slice whose operating point took 10 GOhm where its preset
    had 1 TOhm ran 3700 ppm slow), so runs whose reference edges were placed on another run's crossings must start
    as it did, at the same step limit, or fail. Without a start, every kick and shunt is tried from the highest shunt
    down that no earlier run of the point's deck fell below."""
    kind = (str(setup.folder), bool(prefix))  # the split deck's runs apart from the whole deck's
    if start is None:
        # a shunt whose operating point failed on an earlier run of this point is not tried again, because each
        # failure costs tens of CPU seconds on the whole deck (six of them at ff_cold, N = 12)
        kicks, shunts = (setup.corner.vdd, 0.0), SHUNTS[_LOWEST_SHUNT.get(kind, 0):]
    else:
        kicks, shunts = (start.kick,), (start.shunt,)
    starts = [(shunt, each) for shunt in shunts for each in kicks]
    limit = step or MAX_STEP
    first = limit if start is None else start.step
    for shunt, each in starts:
        body_text = make_body(shunt, each)
        if start is not None:
            body_text += nodeset_lines(start.nodes, body_text)
        # At ff_cold the kit's BSIM-CMG sent the whole deck's Newton iterates to nan at a 3 ps step limit (a preset
        # run stopped at 3.08 ns with the step collapsed) and ran through at 1.5 ps, so such a run is repeated once
        # at half the limit. The divider probe keeps such runs at 3 ps at ff_cold, and the rerun stays as the
        # safety net. A failed operating point goes to the next start instead.
        for tried in (first, first / 2) if first == limit else (first,):
            text = setup.deck(name, body_text, [*prefix, *transient(stop, vectors, tried, first_step=first_step)])
            try:
                done = spice.run(text, setup.folder / name, name, stop=stop)
            except spice.SimulationError as error:
                failed_op = "op failed" in str(error) or "operating point" in str(error)
                if not failed_op and "imestep too small" in str(error) and tried == limit:
                    continue
                if not failed_op or (shunt, each) == starts[-1]:
                    raise
                break
            if start is None:
                _LOWEST_SHUNT[kind] = max(_LOWEST_SHUNT.get(kind, 0), SHUNTS.index(shunt))
            print(f"{setup.corner.name} {name}: {stop * 1e9:.1f} ns at a {tried * 1e12:.2f} ps limit", file=sys.stderr,
                  flush=True)
            return done.data(transient=True), Start(shunt, each, spice.operating_point(done.log), tried)


def transient(stop, vectors, step=MAX_STEP, start=0.0, first_step=None):
    # no uic: the operating point settles the bias, and the initial conditions (ph0 among them) start the ring
    first = min(step, first_step or step)
    return ["save " + " ".join(vectors), f"tran {first:.3e} {stop:.6e} {start:.6e} {step:.3e}",
            "wrdata wave.dat " + " ".join(vectors)]


@dataclasses.dataclass
class Ring:
    frequency: float
    level: float  # mean of the sampled node
    slope: float  # its rising slope at that level, V/s
    low: float  # lowest and highest value of the sampled node
    high: float


def free_run(setup, band, vtune, ndiv, name, stop=2.5e-9, gm_code=8, start=None):
    """Frequency, mid level and slope of the sampled node with vtune forced through 10 ohm, so both loops are open.
    Every block runs as in lock, the transconductor into the forcing source, because sampler kick-back and
    divider load move the ring by more than the loop can pull in. start, the Start of another run of the deck,
    is tried first, and every start after it."""
    levels = controls(band, gm_code, 0, ndiv, gm_on=True, pump_on=False)

    def make_body(shunt, kick):
        return body(levels, 1e-9, vtune_force=vtune, initial={VTUNE: vtune, C1_NODE: vtune}, shunt=shunt, kick=kick)

    data = None
    if start is not None:
        try:
            data, _ = run_started(setup, name, stop, [f"v({SAMPLED})"], make_body, start=start)
        except spice.SimulationError as error:
            print(f"{setup.corner.name} {name}: {error}; tried again from every start", file=sys.stderr, flush=True)
    if data is None:
        data = run(setup, name, stop, [f"v({SAMPLED})"], make_body)
    t, v = data[:, 0], data[:, 1]
    keep = t > 0.8e-9
    t, v = t[keep], v[keep]
    rising = measure.crossings(t, v, float(v.mean()), 1)
    if rising.size < 4:
        raise spice.SimulationError(f"{name}: the ring made {rising.size} cycles; it does not oscillate")
    t, v = t[(t >= rising[0]) & (t <= rising[-1])], v[(t >= rising[0]) & (t <= rising[-1])]
    level = float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))
    edges = measure.crossings(t, v, level, 1)
    slopes = [np.interp(edge, t[1:], np.diff(v) / np.diff(t)) for edge in edges]
    return Ring(measure.frequency(t, v, level), level, float(np.median(slopes)), float(v.min()), float(v.max()))


# BAND AND VTUNE ON THE RING'S OWN DECK
# The ring with its loads (crobit.ring_bench) runs every band in one ngspice process for about the cost of one
# whole-deck run, so the band and the shape of its tuning curve come from it, and the whole deck only refines vtune.

TUNING_LEVELS = 5


def pick_band_light(setup, target, v_mid):
    """Successive approximation on the band bits at mid vtune, then the closer of the result and its faster
    neighbour, as the logic's band search does, on the ring's own deck. Only the bands that the search reads are
    run, one short deck each. Returns the band and {band: frequency} of the bands run."""
    from . import ring_bench

    measured = {}

    def frequency(code):
        if code not in measured:
            point, = ring_bench.sweep(setup.corner, setup.folder / "bands" / f"band{code:02d}", setup.header,
                                      setup.cells, [(code, v_mid)], name="bands", lumped=setup.ring_rows())
            measured[code] = point.frequency
        return measured[code]

    return search(frequency, target), measured


def search(frequency, target):
    """The band search on frequency(code), a function or a table."""
    read = frequency.__getitem__ if isinstance(frequency, dict) else frequency
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if read(code | bit) <= target:
            code |= bit
    if code < 31 and abs(read(code + 1) - target) < abs(read(code) - target):
        code += 1
    return code


def tune_light(setup, band, target, ndiv, limits, refinements=2, tolerance=100e-6, known=None):
    """vtune for the target on the whole deck by Newton steps on the band's curve from the ring's own deck, Kv
    there, the whole deck's waveform, and the ring deck's tuning points. known, (vtune, frequency) of a whole-deck
    run on the band, takes the first step from there, so the target need not lie on the ring deck's curve."""
    from . import ring_bench

    volts = np.linspace(limits[0], limits[1], TUNING_LEVELS)
    points = ring_bench.sweep(setup.corner, setup.folder / f"curve{band:02d}", setup.header, setup.cells,
                              [(band, float(v)) for v in volts], name="curve", lumped=setup.ring_rows())
    freqs = np.array([point.frequency for point in points])
    # from a known run only the slope at each step is needed, and at ff_cold the curve falls again at the top of
    # some bands (band 25: 5.890 GHz at 0.486 V, 5.879 GHz at 0.6025 V)
    if known is None and np.any(np.diff(freqs) <= 0):
        raise spice.SimulationError(f"band {band}: frequency does not rise with vtune ({freqs / 1e9} GHz)")
    if known is None and not freqs[0] <= target <= freqs[-1]:
        raise spice.SimulationError(f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz between the "
                                    f"vtune limits, not {target / 1e9:.4f} GHz")
    curve = np.polynomial.Polynomial.fit(volts, freqs, min(3, volts.size - 1))
    slope = curve.deriv()

    # Kv comes from the ring deck's curve: two whole-deck runs a few tenths of a millivolt apart differ by less
    # than their own read-out scatter, and gave Kv of the wrong sign at ss_hot
    if known is None:
        vtune = float(np.interp(target, freqs, volts))
    else:
        vtune = known[0] + (target - known[1]) / float(slope(known[0]))
    for step in range(refinements + 1):
        ring = free_run(setup, band, vtune, ndiv, f"tune{band:02d}_{step}")
        kv = float(slope(vtune))
        if kv <= 0:
            raise spice.SimulationError(f"band {band}: Kv reads {kv:.4g} Hz/V near {vtune:.4f} V")
        if abs(ring.frequency / target - 1) < tolerance or step == refinements:
            break
        vtune += (target - ring.frequency) / kv
    vtune += (target - ring.frequency) / kv
    return vtune, float(kv), ring, freqs, volts


def vtune_leakage(setup, levels, vtune, name, stop=3e-9):
    """Net current into vtune with both loops open, in the lock state: vtune is held by a source, the ring runs, the
    pump is disabled and the reference stays low, so the transconductor is gated off as between its windows."""
    data = run(setup, name, stop, ["i(vsense)"], lambda shunt, kick: body(
        levels, 1.0, initial={VTUNE: vtune, C1_NODE: vtune}, shunt=shunt, kick=kick)
        + f"vhold hold 0 {vtune:.6f}\nvsense hold {VTUNE} 0\n")
    t, i = data[:, 0], data[:, 1]
    keep = t > stop / 2
    # the source current flows from hold into vtune, so it is what the node leaks away
    return float(np.sum((i[keep][1:] + i[keep][:-1]) * np.diff(t[keep])) / 2 / (t[keep][-1] - t[keep][0]))


# REFERENCE PLACEMENT ON THE WHOLE DECK

def sampling_instants(t, pulse, vdd):
    """The sampler opens on the falling edge of its pulse."""
    return measure.crossings(t, pulse, vdd / 2, -1)


def reference_pwl(vdd, edges):
    """PWL text of a 50% reference whose 20 ps rising edges start at the given times, as a pulse source's delay
    does."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 20e-12, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + 20e-12, 0.0)]
    return spice.pwl(points)


def errors_of(t, sampled, pulse, level, vdd, after=0.0):
    samples = sampling_instants(t, pulse, vdd)
    samples = samples[samples > max(t[0] + 0.5e-9, after)]
    return samples, measure.sampling_error(samples, t, sampled, level)


def free_line(crossings, sample):
    """(before, period, first): the rising crossings before the sample and the straight line through them, the
    ring running free."""
    crossings = np.asarray(crossings, dtype=float)
    before = crossings[crossings < sample]
    if before.size < 4:
        raise spice.SimulationError(f"{before.size} crossings before the sample; 4 are needed")
    period, first = np.polyfit(np.arange(before.size), before, 1)
    return before, period, first


def free_crossings(crossings, sample, until):
    """Rising crossings of the free-running ring: those before the sample, and after them the straight line through
    them up to until. A sample placed on a crossing disturbs that crossing, and the later runs need the crossing
    that the ring would have made there without it."""
    before, slope, intercept = free_line(crossings, sample)
    later = intercept + slope * np.arange(before.size, before.size + math.ceil((until - before[-1]) / slope) + 1)
    return np.concatenate([before, later[later <= until]])


DIVIDED_FROM = 2e-9  # the ring has settled from its operating point by then


def first_edge(crossings, error, sampler_delay, period, divided=None):
    """The reference edge whose sample lands error after a crossing of the transistor ring, from the crossings of a
    preset run: the latest up to the end of the lead-in or, given the first rising edge of div, the one nearest to
    it. In lock the divider's edge lies within half a ring period of the reference edge, so the PFD's pulses stay
    under the wide act threshold, and a first reference edge that meets the divider's first edge starts the PFD in
    that state."""
    edges = np.asarray(crossings, dtype=float) + error - sampler_delay
    if divided is None:
        edges = edges[edges <= LEAD_IN]
        if edges.size == 0 or LEAD_IN - edges[-1] > 1.01 * period:
            raise spice.SimulationError("the preset run has no crossing to place the first reference edge on")
        return float(edges[-1])
    if not math.isfinite(divided) or divided < DIVIDED_FROM:
        raise spice.SimulationError(f"div first rose at {divided:.4g} s, before the ring settles at "
                                    f"{DIVIDED_FROM:.4g} s")
    nearest = edges[np.argmin(np.abs(edges - divided))]
    if abs(nearest - divided) > 0.51 * period:
        raise spice.SimulationError(f"the preset run's crossings end before div first rose at {divided:.4g} s")
    return float(nearest)
