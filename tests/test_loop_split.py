import math

import numpy as np
import pytest

from benches import loop
from crobit import loop_bench, spice

VDD = 0.7
T_REF = 4e-9


def square(t, period, delay=0.0, duty=0.5):
    return np.where(((t - delay) / period) % 1 < duty, VDD, 0.0)


# DIVIDER COUNT

@pytest.mark.parametrize("ratio", [12, 24])
def test_ring_counts_find_the_ratio(ratio):
    ring_period = T_REF / ratio
    t = np.linspace(0, 5 * T_REF, 400001)
    ring = 0.35 + 0.3 * np.sin(2 * np.pi * t / ring_period)
    divided = square(t, T_REF, delay=0.3e-9, duty=2 / ratio)
    counts = loop.ring_counts(t, ring, divided, 0.35, VDD)
    assert counts.tolist() == [ratio] * 4


def test_ring_counts_see_a_wrong_ratio():
    t = np.linspace(0, 5 * T_REF, 400001)
    ring = 0.35 + 0.3 * np.sin(2 * np.pi * t * 25 / T_REF)
    counts = loop.ring_counts(t, ring, square(t, T_REF, 0.3e-9), 0.35, VDD)
    assert set(counts.tolist()) == {25}


def test_ring_counts_need_two_divided_edges():
    t = np.linspace(0, T_REF, 1001)
    with pytest.raises(spice.SimulationError):
        loop.ring_counts(t, np.sin(t * 1e10), np.zeros_like(t), 0.0, VDD)


# CAPTURE REACH

def test_capture_reach_is_crossover_times_linear_phase():
    kpd, kv = 0.7, 2 * math.pi * 2.0e9
    kcp = 2 * math.pi * 6e6 / (kpd * 2.5e3 * kv * 80 / 82)
    reach, fc = loop.capture_reach(kpd, kcp, kv, 0.2, 1.0, 1.0, 6e9)
    assert 5e6 < fc < 7.5e6
    assert reach == pytest.approx(fc * (0.2 / 0.7) / 6e9, rel=1e-9)
    wider, _ = loop.capture_reach(kpd, kcp, kv, 0.4, 1.0, 1.0, 6e9)
    assert wider == pytest.approx(2 * reach, rel=1e-9)
    slower, _ = loop.capture_reach(kpd, kcp, kv, 0.2, 1.0, 1.0, 3e9)
    assert slower == pytest.approx(2 * reach, rel=1e-9)


# STEP COMPARISON

def test_step_gap_of_equal_responses_is_zero():
    response = np.concatenate([np.full(4, 1e-12), 1e-12 + 3e-12 * np.exp(-np.arange(10) / 4)])
    assert loop.step_gap(response, response + 0.5e-12, 4, 3e-12) == pytest.approx(0.0, abs=1e-12)


def test_step_gap_takes_the_largest_share_of_the_step():
    base = np.concatenate([np.zeros(4), 3e-12 * np.exp(-np.arange(10) / 4)])
    other = base.copy()
    other[7] += 0.6e-12
    other[9] -= 0.3e-12
    assert loop.step_gap(base, other, 4, 3e-12) == pytest.approx(0.2)
    assert loop.step_gap(other, base, 4, 3e-12) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second, step", [(np.zeros(5), np.zeros(14), 3e-12), (np.zeros(14), np.zeros(14), 0.0),
                                                 (np.full(14, np.nan), np.zeros(14), 3e-12)])
def test_step_gap_refuses_short_or_garbled_responses(first, second, step):
    with pytest.raises(ValueError):
        loop.step_gap(first, second, 4, step)


# REFERENCE PLACEMENT

def test_first_edge_lands_the_sample_after_a_crossing():
    period = 1 / 6e9
    crossings = 0.1e-9 + period * np.arange(30)
    edge = loop_bench.first_edge(crossings, 5e-12, 40e-12, period)
    assert edge <= loop_bench.LEAD_IN and loop_bench.LEAD_IN - edge < period
    offsets = edge + 40e-12 - crossings
    assert np.min(np.abs(offsets - 5e-12)) == pytest.approx(0.0, abs=1e-15)


def test_first_edge_needs_crossings_up_to_the_lead_in():
    with pytest.raises(spice.SimulationError):
        loop_bench.first_edge(np.array([0.1e-9, 0.3e-9]), 5e-12, 40e-12, 1 / 6e9)


def test_first_edge_meets_the_divider_within_half_a_ring_period():
    period = 1 / 6e9
    crossings = 0.1e-9 + period * np.arange(60)
    for divided in (3.07e-9, 5.41e-9):
        edge = loop_bench.first_edge(crossings, 5e-12, 40e-12, period, divided)
        assert abs(edge - divided) <= period / 2
        assert np.min(np.abs(edge + 40e-12 - crossings - 5e-12)) == pytest.approx(0.0, abs=1e-15)
    # a divider edge later by a whole ring period moves the reference edge by one period, not a reference cycle
    later = loop_bench.first_edge(crossings, 5e-12, 40e-12, period, 3.07e-9 + period)
    assert later - loop_bench.first_edge(crossings, 5e-12, 40e-12, period, 3.07e-9) == pytest.approx(period, rel=1e-9)


def test_first_edge_refuses_an_early_or_uncovered_divider_edge():
    period = 1 / 6e9
    crossings = 0.1e-9 + period * np.arange(30)
    with pytest.raises(spice.SimulationError):
        loop_bench.first_edge(crossings, 5e-12, 40e-12, period, 1.0e-9)  # before the ring settles
    with pytest.raises(spice.SimulationError):
        loop_bench.first_edge(crossings, 5e-12, 40e-12, period, 9e-9)  # past the last crossing
    with pytest.raises(spice.SimulationError):
        loop_bench.first_edge(crossings, 5e-12, 40e-12, period, math.nan)


def test_clr_falls_where_the_deck_says():
    levels = loop_bench.controls(10, 3, 3, 24, gm_on=True, pump_on=False)
    text = loop_bench.body(levels, 4e-9)
    assert "vclr clr_b 0 pwl(0 0 6.000000e-09 0 6.020000e-09 {vdd})" in text
    assert " clr out div act crobit_top" in text
    given = loop_bench.body(levels, 1.0, reference="vref ref_source 0 0", clear_until=3.5e-9)
    assert "pwl(0 0 3.500000e-09 0 3.520000e-09 {vdd})" in given
    with pytest.raises(ValueError):
        loop_bench.body(levels, 1.0, reference="vref ref_source 0 0")


# SLICE TREND

def test_slice_trend_reads_a_slope_and_leaves_out_the_first_sample():
    errors = np.array([9.0, 1.0, 1.02, 1.04, 1.06, 1.08, 4.0, 3.0]) * 1e-12
    trend = loop.slice_trend(errors)
    assert trend.slope == pytest.approx(0.02e-12, rel=1e-6)
    assert trend.value == pytest.approx(1.0e-12, rel=1e-6)
    assert trend.error == pytest.approx(0.0, abs=1e-20)
    assert loop.slice_trend(-errors).slope == pytest.approx(-0.02e-12, rel=1e-6)


def test_slice_trend_error_grows_with_scatter():
    flat = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0]) * 1e-12
    rough = np.array([0.0, 1.0, 1.1, 0.9, 1.1, 0.9, 0.0]) * 1e-12
    assert loop.slice_trend(flat).error < 1e-20 < loop.slice_trend(rough).error


@pytest.mark.parametrize("errors", [[1e-12, 2e-12], [0.0, 1e-12, math.nan, 1e-12, 1e-12, 1e-12]])
def test_slice_trend_refuses_short_or_garbled_errors(errors):
    with pytest.raises(ValueError):
        loop.slice_trend(errors)


def test_reference_rises_at_each_edge():
    text = loop_bench.reference_pwl(VDD, [1e-9, 5e-9])
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    rising = [0.5 * (times[k] + times[k + 1]) for k in range(len(levels) - 1) if levels[k] == 0 and levels[k + 1] == VDD]
    assert rising == pytest.approx([1e-9 + 10e-12, 5e-9 + 10e-12])
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_controls_carry_the_ratio():
    levels = loop_bench.controls(5, 7, 3, 18, gm_on=True, pump_on=False)
    assert loop.ndiv_of(levels) == 18


def test_large_step_gap_is_a_share_of_the_first_error():
    errors = np.array([33.0, 30.0, 20.0, 10.0, 2.0])
    model = np.array([33.0, 29.0, 23.3, 10.0, 2.0, 1.0])
    assert loop.large_step_gap(errors, model) == pytest.approx(0.1)
    assert loop.large_step_gap(model, errors) == pytest.approx(0.1)
    assert loop.large_step_gap(-errors, -model) == pytest.approx(0.1)


@pytest.mark.parametrize("errors, model", [([1.0], [1.0, 2.0]), ([0.0, 1.0], [0.0, 1.0]), ([1.0, np.nan], [1.0, 2.0])])
def test_large_step_gap_refuses_short_or_garbled_transients(errors, model):
    with pytest.raises(ValueError):
        loop.large_step_gap(errors, model)


# BAND SEARCH

def test_search_picks_the_band_nearest_the_target():
    frequency = {code: 3.0e9 * (1 + 0.03 * code) for code in range(32)}
    assert loop_bench.search(frequency, 3.0e9 * (1 + 0.03 * 10.2)) == 10
    assert loop_bench.search(frequency, 3.0e9 * (1 + 0.03 * 10.8)) == 11
    assert loop_bench.search(frequency, 1e9) == 0
    assert loop_bench.search(frequency, 9e9) == 31


def test_search_on_a_function_reads_six_bands_at_most():
    read = []

    def frequency(code):
        read.append(code)
        return 3.0e9 * (1 + 0.03 * code)

    assert loop_bench.search(frequency, 3.0e9 * (1 + 0.03 * 21.3)) == 21
    assert set(read) == {16, 24, 20, 22, 21}


# PRESET DRIFT

def test_preset_drift_reads_a_fast_ring_and_leaves_out_the_first_sample():
    # a ring 250 ppm fast gains 1 ps a cycle against the 250 MHz reference; the first sample is off by its own kick
    errors = np.array([-5.0, 0.2, 1.2, 2.2]) * 1e-12
    assert loop.preset_drift(errors) == pytest.approx(1e-12, rel=1e-9)
    assert loop.preset_drift(errors) / loop.T_REF == pytest.approx(250e-6, rel=1e-9)
    assert loop.preset_drift(-errors) == pytest.approx(-1e-12, rel=1e-9)


@pytest.mark.parametrize("errors", [None, [1e-12, 2e-12], [0.0, 1e-12, float("nan")], "1 2 3"])
def test_preset_drift_refuses_short_or_garbled_errors(errors):
    with pytest.raises(ValueError):
        loop.preset_drift(errors)


def test_free_crossings_continue_the_line_past_the_sample():
    period = 1 / 6e9
    crossings = 1e-9 + period * np.arange(20)
    # the sampled crossing and those after it come late
    disturbed = np.where(crossings > 2.5e-9, crossings + 0.5e-12, crossings)
    free = loop_bench.free_crossings(disturbed, 2.5e-9, 4.2e-9)
    expected = crossings[crossings <= 4.2e-9]
    assert free.size == expected.size
    assert np.allclose(free, expected, atol=1e-15)
    assert free[-1] > 4.2e-9 - period


def test_free_crossings_need_four_before_the_sample():
    with pytest.raises(spice.SimulationError):
        loop_bench.free_crossings(np.array([1e-9, 1.2e-9, 1.4e-9, 3e-9]), 2e-9, 4e-9)


# RING START

OP_LOG = "Initial Transient Solution\n---\n\nNode   Voltage\n----   -------\nxtop.ph0   0.1\nxtop.xring.ibf   0.38\n\n"


class _Setup(loop_bench.Setup):
    def deck(self, title, body, control, seed=None):
        return body


def _runs(monkeypatch, failing):
    tried = []

    def run(text, folder, name, stop=None):
        tried.append(text)
        if text in failing:
            raise spice.SimulationError(f"{name}.sp: Error: The operating point could not be simulated successfully.")
        return spice.Run(folder, OP_LOG, {})

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice.Run, "data", lambda self, wave="wave", transient=False: np.zeros((2, 2)))
    return tried


def test_run_started_keeps_a_given_ring_start_and_its_shunt(monkeypatch, tmp_path):
    from crobit import corners
    setup = _Setup(corners.corner("tt"), tmp_path, None, None)
    vdd = setup.corner.vdd
    tried = _runs(monkeypatch, set())
    start = loop_bench.Start(loop_bench.SHUNTS[1], 0.0, {})
    _, start = loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: f"{shunt:.0e} {kick}", start=start)
    assert (start.shunt, start.kick) == (loop_bench.SHUNTS[1], 0.0)
    assert tried == [f"{loop_bench.SHUNTS[1]:.0e} 0.0"]
    tried.clear()
    _, start = loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: f"{shunt:.0e} {kick}")
    assert (start.shunt, start.kick) == (loop_bench.SHUNTS[0], vdd) and len(tried) == 1
    assert start.nodes == {"xtop.ph0": 0.1, "xtop.xring.ibf": 0.38}


def test_run_started_fails_when_the_given_start_never_converges(monkeypatch, tmp_path):
    from crobit import corners
    setup = _Setup(corners.corner("tt"), tmp_path, None, None)
    _runs(monkeypatch, {f"{shunt:.0e} 0.0" for shunt in loop_bench.SHUNTS})
    with pytest.raises(spice.SimulationError, match="operating point"):
        loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: f"{shunt:.0e} {kick}",
                               start=loop_bench.Start(loop_bench.SHUNTS[0], 0.0, {}))


def test_run_started_repeats_a_stalled_transient_once_at_half_the_step(monkeypatch, tmp_path):
    from crobit import corners
    setup = _Setup(corners.corner("ff_cold"), tmp_path, None, None)
    steps, calls = [], []
    monkeypatch.setattr(loop_bench, "transient", lambda stop, vectors, step, first_step=None: [f"step {step}"])
    monkeypatch.setattr(setup.__class__, "deck", lambda self, title, body, control, seed=None: control[0])

    def run(text, folder, name, stop=None):
        steps.append(float(text.split()[1]))
        calls.append(name)
        if len(calls) == 1 or stalls:
            raise spice.SimulationError(f"{name}.sp: doAnalyses: TRAN:  Timestep too small; time = 3.0755e-09")
        return spice.Run(folder, OP_LOG, {})

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice.Run, "data", lambda self, wave="wave", transient=False: np.zeros((2, 2)))
    stalls = False
    _, start = loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: "",
                                      start=loop_bench.Start(loop_bench.SHUNTS[0], 0.0, {}))
    assert steps == [loop_bench.MAX_STEP, loop_bench.MAX_STEP / 2] and start.step == loop_bench.MAX_STEP / 2
    # a run placed on it keeps the halved limit and is not halved again
    steps.clear()
    loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: "", start=start)
    assert steps == [loop_bench.MAX_STEP / 2]
    steps.clear()
    stalls = True
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: "",
                               start=loop_bench.Start(loop_bench.SHUNTS[0], 0.0, {}))
    assert steps == [loop_bench.MAX_STEP, loop_bench.MAX_STEP / 2]


def test_run_started_moves_a_failed_operating_point_to_the_next_start_at_the_same_step(monkeypatch, tmp_path):
    from crobit import corners
    setup = _Setup(corners.corner("ff_cold"), tmp_path, None, None)
    vdd = setup.corner.vdd
    tried = []
    monkeypatch.setattr(loop_bench, "transient", lambda stop, vectors, step, first_step=None: [f"{step}"])
    monkeypatch.setattr(setup.__class__, "deck", lambda self, title, body, control, seed=None: f"{body} {control[0]}")

    def run(text, folder, name, stop=None):
        tried.append(text)
        if len(tried) == 1:
            raise spice.SimulationError(f"{name}.sp: Error: Transient op failed, timestep too small")
        return spice.Run(folder, OP_LOG, {})

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice.Run, "data", lambda self, wave="wave", transient=False: np.zeros((2, 2)))
    loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: f"{shunt:.0e} {kick}")
    step = loop_bench.MAX_STEP
    assert tried == [f"{loop_bench.SHUNTS[0]:.0e} {vdd} {step}", f"{loop_bench.SHUNTS[0]:.0e} 0.0 {step}"]


def test_a_given_start_sets_every_node_that_the_initial_conditions_leave_free(monkeypatch, tmp_path):
    from crobit import corners
    setup = _Setup(corners.corner("tt"), tmp_path, None, None)
    tried = _runs(monkeypatch, set())
    start = loop_bench.Start(loop_bench.SHUNTS[0], 0.0, {"xtop.ph0": 0.1, "xtop.xring.ibf": 0.38, "xtop.vtune": 0.3})
    loop_bench.run_started(setup, "x", 1e-9, [], lambda shunt, kick: f".ic v(xtop.vtune)=0.31 v(xtop.ph0)={kick}\n",
                           start=start)
    assert tried == [".ic v(xtop.vtune)=0.31 v(xtop.ph0)=0.0\n.nodeset v(xtop.xring.ibf)=0.38\n"]


def test_nodeset_lines_hold_eight_nodes_a_line():
    nodes = {f"n{k}": k / 10 for k in range(10)}
    lines = loop_bench.nodeset_lines(nodes, ".IC v(N3)=0\n").strip().split("\n")
    assert len(lines) == 2 and lines[0].count("v(") == 8 and "v(n3)" not in " ".join(lines)


def test_transient_starts_at_the_first_step_under_its_limit():
    plain = loop_bench.transient(1e-8, ["v(a)"], 3e-12)
    assert plain[1] == "tran 3.000e-12 1.000000e-08 0.000000e+00 3.000e-12"
    split_run = loop_bench.transient(1e-8, ["v(a)"], 30e-12, first_step=3e-12)
    assert split_run[1] == "tran 3.000e-12 1.000000e-08 0.000000e+00 3.000e-11"
    # a first step above the limit is held to the limit
    assert loop_bench.transient(1e-8, ["v(a)"], 3e-12, first_step=30e-12)[1] == plain[1]


# DIVIDER PROBE

def test_every_transistor_deck_holds_the_divider_probe():
    levels = loop_bench.controls(27, 3, 3, 24, gm_on=True, pump_on=False)
    text = loop_bench.body(levels, 4e-9)
    assert all(line in text.split("\n") for line in loop_bench.PROBE_LINES)
    # it senses the clock, the stretch flop and the output, on the same supply as the divider
    assert "nprobe vdd_ip 0 xtop.xmmd.ck xtop.xmmd.xst.x div crobit_div_probe" in text
    # and the reference's probe senses the first and last stage of the reference and div
    assert "nrefprobe vdd_ip 0 ref_a ref div crobit_ref_probe" in text
    assert "xref_a 0 vdd_drv ref_a ref_b INVx2_ASAP7_75t_L" in text and "xref_b 0 vdd_drv ref_b ref INVx2_ASAP7_75t_L" in text
    top = ".subckt split_top vdd vss\n.ends split_top"
    assert loop_bench.PROBE_MODEL not in loop_bench.body(levels, 4e-9, top=top)


def test_a_deck_with_the_probe_loads_it_ahead_of_the_netlist(monkeypatch, tmp_path):
    from crobit import corners
    decks = []
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, **_: decks.append(control))
    setup = loop_bench.Setup(corners.corner("tt"), tmp_path, None, None)
    levels = loop_bench.controls(27, 3, 3, 24, gm_on=True, pump_on=False)
    setup.deck("with", loop_bench.body(levels, 4e-9), ["tran 3p 1n"])
    setup.deck("without", loop_bench.body(levels, 4e-9, probe=False), ["tran 3p 1n"])
    loaded, plain = decks
    assert loaded[0].startswith("pre_osdi ") and loaded[0].endswith("crobit_div_probe.osdi")
    assert loaded[1].startswith("pre_osdi ") and loaded[1].endswith("crobit_ref_probe.osdi") and loaded[2:] == plain
    assert (tmp_path / "probe" / "crobit_div_probe.osdi").exists()
    assert (tmp_path / "probe" / "crobit_ref_probe.osdi").exists()
