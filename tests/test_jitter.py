import math

import numpy as np
import pytest

from crobit import corners, fom, isf, jitter, measure

CARRIER = 6.0e9
PERIOD = 1 / CARRIER
Q_MAX = 60e-15


def shaped_isf(x):
    return 0.3 + np.cos(x) + 0.4 * np.sin(2 * x)


def edges_with_kicks(kicks, steps, period=PERIOD, offset=0.17e-12, count=400):
    """Rising edges of an ideal oscillator whose phase jumps by steps (rad) at the kick times. steps may be a
    function of the kick's phase after the last edge."""
    edges = offset + period * np.arange(count)
    phases, taken = [], []
    for index, kick in enumerate(kicks):
        last = edges[edges <= kick][-1]
        phase = 2 * math.pi * (kick - last) / period
        step = steps(phase) if callable(steps) else steps[index]
        edges[edges > kick] -= step / (2 * math.pi) * period
        phases.append(phase)
        taken.append(step)
    return edges, np.array(phases), np.array(taken)


# INTEGRATION

def test_white_and_lorentzian_integrals():
    offsets = np.geomspace(1e3, 1e9, 601)
    white = isf.integrate(offsets, np.full(offsets.size, 3e-12), *jitter.BAND)
    assert white == pytest.approx(3e-12 * (1e8 - 1e4), rel=1e-9)
    corner = 1e6
    lorentzian = 2e-10 / (1 + (offsets / corner) ** 2)
    exact = 2e-10 * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert isf.integrate(offsets, lorentzian, *jitter.BAND) == pytest.approx(exact, rel=2e-4)


def test_flat_phase_noise_gives_known_jitter():
    # -100 dBc/Hz from 10 kHz to 100 MHz at 6 GHz
    offsets = np.geomspace(1e3, 1e9, 241)
    density = np.full(offsets.size, 2e-10)
    assert isf.dbc(density)[0] == pytest.approx(-100.0)
    expected = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(3.751e-12, rel=1e-3)
    assert isf.rms_jitter(offsets, density, CARRIER, *jitter.BAND) == pytest.approx(expected, rel=1e-9)


# ISF FROM KICKS

def test_phase_steps_recover_a_known_isf():
    charge = 0.01 * Q_MAX
    # no kick lands just ahead of an edge, which an instant step would move ahead of the kick
    kicks = PERIOD * (10 + 4 * np.arange(40) + 0.01 + 0.97 * ((np.arange(40) * 0.618034) % 1.0))
    rising, phases, steps = edges_with_kicks(kicks, lambda x: shaped_isf(x) * charge / Q_MAX)
    falling = rising + 0.43 * PERIOD
    measured_phases, measured = isf.phase_steps([rising, falling], kicks)
    assert measured_phases == pytest.approx(phases, abs=1e-9)
    assert measured == pytest.approx(steps, abs=1e-12)

    result = isf.from_steps(measured_phases, measured, charge, Q_MAX)
    gamma_dc, gamma_rms = result.stats()
    assert gamma_dc == pytest.approx(0.3, abs=5e-3)
    assert gamma_rms == pytest.approx(math.sqrt(0.09 + 0.5 + 0.08), rel=5e-3)


def test_a_kick_that_delays_the_edges_is_a_negative_step():
    kicks = PERIOD * np.array([20.3, 24.3, 28.3])
    rising, _, _ = edges_with_kicks(kicks, [-0.02, 0.0, 0.01])
    _, steps = isf.phase_steps([rising], kicks)
    assert steps == pytest.approx([-0.02, 0.0, 0.01], abs=1e-12)
    assert rising[21] - rising[20] == pytest.approx(PERIOD * (1 + 0.02 / (2 * math.pi)))


def test_kicks_must_cover_the_cycle():
    with pytest.raises(ValueError, match="gap"):
        isf.from_steps(np.linspace(0, 3, 20), np.ones(20), 1e-16, Q_MAX)


# PHASE NOISE FROM THE ISF

def test_white_spectrum_matches_the_isf_expression():
    grid = 2 * math.pi * np.arange(isf.GRID) / isf.GRID
    gamma = shaped_isf(grid)
    white = 4e-23
    sensitivity = (gamma / Q_MAX)[None, :]
    offsets = np.array([1e5, 1e6, 1e7])
    base = np.sqrt(np.full((1, isf.GRID, offsets.size), white))
    top = np.sqrt(np.full((1, isf.GRID), white))
    spectrum = isf.oscillator_spectrum(offsets, sensitivity, base, top)
    _, gamma_rms = fom.isf_stats(gamma)
    expected = [fom.phase_noise_white(gamma_rms, white, Q_MAX, offset) for offset in offsets]
    assert isf.dbc(spectrum) == pytest.approx(expected, abs=1e-9)
    assert isf.dbc(spectrum)[0] - isf.dbc(spectrum)[1] == pytest.approx(20.0, abs=1e-9)


def test_flicker_corner_from_a_known_isf():
    grid = 2 * math.pi * np.arange(isf.GRID) / isf.GRID
    gamma = shaped_isf(grid)
    gamma_dc, gamma_rms = fom.isf_stats(gamma)
    white, device_corner = 4e-23, 20e6
    corner = fom.flicker_corner(gamma_dc, gamma_rms, device_corner)
    assert corner == pytest.approx(device_corner * 0.09 / 0.67, rel=1e-3)

    # at the 1/f³ corner the upconverted flicker equals the white term, so S·(2πf)² is twice the white part
    offsets = np.array([corner, 10 * corner])
    base = np.sqrt(white * (1 + device_corner / offsets))[None, None, :] * np.ones((1, isf.GRID, 1))
    top = np.sqrt(np.full((1, isf.GRID), white))
    spectrum = isf.oscillator_spectrum(offsets, (gamma / Q_MAX)[None, :], base, top)
    white_part = gamma_rms**2 * white / Q_MAX**2
    assert spectrum[0] * (2 * math.pi * corner) ** 2 == pytest.approx(2 * white_part, rel=1e-3)
    assert spectrum[1] * (2 * math.pi * 10 * corner) ** 2 == pytest.approx(1.1 * white_part, rel=1e-3)


def test_driven_chain_adds_white_phase_noise():
    # a sensitivity c over half the cycle: S = T²·mean(g²)·W
    c, white = 3e13, 1e-22
    sensitivity = np.where(np.arange(isf.GRID) < isf.GRID // 2, c, 0.0)[None, :]
    offsets = np.array([1e4, 1e7])
    base = np.sqrt(np.full((1, isf.GRID, 2), white))
    top = np.sqrt(np.full((1, isf.GRID), white))
    spectrum = isf.driven_spectrum(offsets, sensitivity, base, top, PERIOD)
    assert spectrum == pytest.approx(PERIOD**2 * c**2 * white / 2 * np.ones(2), rel=1e-9)


def test_grid_shift_moves_the_waveform_later():
    values = np.zeros(24)
    values[0] = 1.0
    shifted = jitter._on_grid(values, points=24, shift=2 * math.pi * 3 / 24)
    assert np.argmax(shifted) == 3
    assert jitter._on_grid(np.arange(4.0), points=8)[1] == pytest.approx(0.5)


def synthetic_probe(delays, period=PERIOD, vdd=0.7):
    """A probe of six nodes, each a smooth square wave of the period delayed by its own delay (s)."""
    t = np.linspace(0, 20 * period, 20 * 400 + 1)
    waves = np.array([vdd / 2 * (1 + np.tanh(8 * np.sin(2 * math.pi * (t - delay) / period))) for delay in delays])
    edges = measure.crossings(t, waves[jitter.KICKED], vdd / 2, 1)
    return jitter.Probe(t, waves, period, float(edges[-3]), 1e-3)


def test_ring_shifts_follow_the_edge_delays():
    probe = synthetic_probe([0.25 * PERIOD, 0.0, 0.6 * PERIOD, 0.0, 0.0, 0.0])
    assert jitter.ring_shifts(probe, 0.7) == pytest.approx([0.5 * math.pi, 0.0, 1.2 * math.pi], abs=1e-3)


def test_buffer_sensitivity_from_slopes():
    vdd, capacitance = 0.7, {3: 2e-15, 4: 5e-15, 5: 30e-15}
    probe = synthetic_probe([0.0] * 6, vdd=vdd)
    rows = jitter.buffer_sensitivity(probe, capacitance, vdd)
    grid = probe.start + PERIOD * np.arange(isf.GRID) / isf.GRID
    wave = np.interp(grid, probe.time, probe.waves[3])
    slope = np.gradient(wave, grid)
    crossing = int(np.argmin(np.abs(wave - vdd / 2) + 10 * (slope < 0)))
    expected = 2 * math.pi / PERIOD / (2e-15 * slope[crossing])
    assert rows[0, crossing] == pytest.approx(expected, rel=1e-6)
    # stage2 counts its falling edge with the opposite sign, and every node is zero away from its edge
    assert rows[1].min() < 0 and rows[1].max() == 0
    assert rows[0, (crossing + isf.GRID // 4) % isf.GRID] == 0


# LOOP SHAPING

def loop_at(kv=2 * math.pi * 2.5e9, kpd=0.7):
    kcp = jitter.kcp_for_crossover(jitter.CROSSOVER, kpd, kv, jitter.R_FILTER, jitter.C1, jitter.C2)
    return jitter.Loop(kpd, kcp, kv, jitter.R_FILTER, jitter.C1, jitter.C2)


def test_kcp_gives_the_crossover():
    loop = loop_at()
    assert jitter.loopeq.crossover(loop.equations()) == pytest.approx(6e6, rel=1e-6)
    asymptotic = 2 * math.pi * 6e6 / (0.7 * jitter.R_FILTER * loop.kv * 80 / 82)
    assert loop.kcp == pytest.approx(asymptotic, rel=0.25)
    assert loop_at(kv=2 * math.pi * 1.25e9).kcp == pytest.approx(2 * loop.kcp, rel=1e-6)


def test_loop_high_passes_the_ring_and_low_passes_the_sampler():
    loop = loop_at()
    gains = jitter.transfers(loop, np.array([1e4, 1e9]))
    assert gains["vco"][0] < 1e-5
    assert gains["vco"][1] == pytest.approx(1.0, abs=0.01)
    assert gains["sampler"][0] == pytest.approx(1 / 0.7**2, rel=1e-3)
    assert gains["sampler"][1] < 1e-3 / 0.7**2
    assert gains["transconductor"][0] == pytest.approx(1 / (0.7 * loop.kcp) ** 2, rel=1e-3)
    # far above crossover the resistor's noise reaches vtune through C1/(C1+C2+sR·C1·C2) and is integrated by Kv
    s = 2j * math.pi * 1e9
    expected = abs(jitter.C1 / (jitter.C1 + jitter.C2 + s * jitter.R_FILTER * jitter.C1 * jitter.C2) * loop.kv / s) ** 2
    assert gains["filter resistor"][1] == pytest.approx(expected, rel=0.01)


def test_sampler_density_is_sampled_kt_over_c_plus_the_average():
    kt = fom.BOLTZMANN * 300.15
    low = jitter.sampler_density(np.array([1.0]), 2e-15, 1.5e6, 100e-15, 27.0)[0]
    assert low == pytest.approx(2 * kt / 2e-15 / 250e6 + 4 * kt * 1.5e6, rel=1e-6)
    high = jitter.sampler_density(np.array([50e6]), 2e-15, 1.5e6, 100e-15, 27.0)[0]
    assert high < 2 * kt / 2e-15 / 250e6


def test_transconductor_noise_follows_kcp_and_the_window():
    white = jitter.transconductor_density(np.array([1e9]), 1e-26, 0.0, 2e-6, 1e-6)
    assert white[0] == pytest.approx(0.5e-26)
    assert jitter.transconductor_density(np.array([1e9]), 1e-26, 0.0, 2e-6, 2e-6)[0] == pytest.approx(1e-26)
    flicker = jitter.transconductor_density(np.array([1e3]), 0.0, 1e-20, 2e-6, 2e-6)
    assert flicker[0] == pytest.approx(0.5 * 1e-20 / 1e3)


def test_combine_splits_the_jitter_by_source():
    offsets = jitter.OFFSETS
    loop = loop_at()
    zeros = np.zeros(offsets.size)
    buffer = np.full(offsets.size, 2e-14)
    spectra, total, by_source, shares = jitter.combine(offsets, {"ring": zeros, "bias": zeros}, buffer, zeros, zeros,
                                                       loop, -273.15)
    expected = math.sqrt(2e-14 * (1e8 - 1e4)) / (2 * math.pi * CARRIER) * 1e12
    assert total == pytest.approx(expected, rel=1e-6)
    assert by_source["buffer"] == pytest.approx(expected, rel=1e-6)
    assert shares["buffer"] == pytest.approx(1.0)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_fit_flicker_recovers_its_parts():
    frequencies = np.geomspace(1e3, 1e8, 21)
    white, flicker = jitter.fit_flicker(frequencies, 1e-24 + 3e-18 / frequencies)
    assert white == pytest.approx(1e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


# NETLIST AND DEVICES

CELLS = """.subckt crobit_sspd vdd vss ref vin vs vr gate
Chold vs vss {2f*cscale}
Rav vin vr {1.5meg*rscale}
.ends crobit_sspd
.subckt crobit_buffer vdd vss in out
Np1 stage1 in vdd vdd pmos_lvt l=21n nfin=10
Nn2 stage2 stage1 vss vss nmos_lvt l=21n nfin=16
Np3 out stage2 vdd vdd pmos_lvt l=21n nfin=64
.ends crobit_buffer
"""


def test_element_values_carry_the_corner_scale():
    hot = corners.corner("ss_hot")
    assert jitter.element_value(CELLS, "crobit_sspd", "Chold", hot) == pytest.approx(2e-15 * 1.2)
    assert jitter.element_value(CELLS, "crobit_sspd", "Rav", corners.corner("ff_cold")) == pytest.approx(1.5e6 * 0.8)


def test_devices_are_sorted_into_sources():
    assert jitter.category("n.xring.xstage1.npu") == "ring"
    assert jitter.category("n.xbias.nref0") == "bias"
    assert jitter.category("r.xring.rfilt") == "bias"
    assert jitter.category("rtune") is None
    assert jitter.coupling("n.xring.xstage2.nfix1") == "stage"
    assert jitter.coupling("r.xring.rfilt") == "shared"
    assert jitter.coupling("r.xsspd.rav") == "local"
    assert jitter.buffer_node("n.xbuffer.np1", CELLS) == 0
    assert jitter.buffer_node("n.xbuffer.nn2", CELLS) == 1
    assert jitter.buffer_node("n.xbuffer.np3", CELLS) == 2
    assert jitter.buffer_node("cspine", CELLS) == 2
    assert jitter.buffer_node("n.xring.xstage0.npu", CELLS) is None


# WORST CORNER

def test_worst_corner_in_both_orders():
    low, high = _stub("tt", 1.2), _stub("ss_hot", 2.5)
    assert jitter.worst([low, high]).corner == "ss_hot"
    assert jitter.worst([high, low]).corner == "ss_hot"


def _stub(name, value):
    return jitter.Estimate(name, CARRIER, 0, 0.3, None, None, {}, {}, value, {}, {}, 0, 0, 0, 0, 0, 0, 0, 0, {})


# BAD INPUT

@pytest.mark.parametrize("call", [
    lambda: isf.integrate([1e3, 1e4], [1.0, -1.0]),
    lambda: isf.integrate([1e4, 1e3], [1.0, 1.0]),
    lambda: isf.integrate(None, [1.0, 1.0]),
    lambda: isf.integrate(jitter.OFFSETS, np.ones(jitter.OFFSETS.size), 1.0, 1e8),
    lambda: isf.rms_jitter([1e3, 1e4], [1.0, 1.0], 0.0),
    lambda: isf.phase_steps([], [1e-9, 2e-9]),
    lambda: isf.phase_steps([np.arange(50) * PERIOD], [1e-9]),
    lambda: isf.phase_steps([np.arange(50) * PERIOD], [2e-9, 1e-9]),
    lambda: isf.phase_steps([np.arange(50) * PERIOD], [1e-9, 1.01e-9]),
    lambda: isf.from_steps(np.linspace(0, 6, 40), np.ones(39), 1e-16, Q_MAX),
    lambda: isf.from_steps(np.linspace(0, 6, 40), np.ones(40), 0.0, Q_MAX),
    lambda: isf.from_steps(np.linspace(0, 6, 40), [math.nan] * 40, 1e-16, Q_MAX),
    lambda: isf.oscillator_spectrum([1e6], np.ones((1, 8)), np.ones((1, 9, 1)), np.ones((1, 8))),
    lambda: isf.oscillator_spectrum([1e6], np.ones((1, 8)), -np.ones((1, 8, 1)), np.ones((1, 8))),
    lambda: jitter.kcp_for_crossover(-6e6, 0.7, 1e10, 2.5e3, 80e-12, 2e-12),
    lambda: jitter.sampler_density([1e6], 0.0, 1.5e6, 1e-13, 27.0),
    lambda: jitter.transconductor_density([1e6], -1e-26, 0.0, 1e-6, 1e-6),
    lambda: jitter.fit_flicker([1e3, 1e4, 1e5], [1e-24, 0.0, 1e-24]),
    lambda: jitter.element_value(CELLS, "crobit_sspd", "Cav", corners.corner("tt")),
    lambda: jitter.element_value(CELLS, "crobit_gm", "Chold", corners.corner("tt")),
    lambda: jitter.buffer_node("n.xbuffer.nq9", CELLS),
    lambda: jitter.worst([]),
    lambda: jitter.worst([_stub("tt", math.nan)])])
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


# PROBE START

def fake_probe_runs(monkeypatch, failure):
    """Probe decks that fail at the low start with failure and run at the high one, with the levels tried."""
    from crobit import ring_bench, spice
    tried = []
    monkeypatch.setattr(jitter, "_ring_lines", lambda cells, vtune, level="0.1", **_: f"* start {level}")
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, lines, control, folder, corner=None: lines)

    def run(text, folder, name, stop=None, wave="wave"):
        tried.append(text.split()[-1])
        if text.endswith(" 0.1"):
            raise spice.SimulationError(f"{folder}/probe.sp: {failure}")
        t = np.linspace(0, jitter.PROBE_STOP, 20001)
        waves = [0.35 + 0.3 * np.sin(2 * math.pi * CARRIER * t - k * 2 * math.pi / 3) for k in range(6)]
        np.savetxt(folder / "probe.dat", np.column_stack([t, *waves, np.full_like(t, -1e-3)]))
        return spice.Run(folder, "", {})

    monkeypatch.setattr(spice, "run", run)
    return tried, ring_bench.HIGH_START


def test_probe_falls_back_to_the_high_start_when_the_operating_point_fails(monkeypatch, tmp_path):
    tried, high = fake_probe_runs(monkeypatch, "Error: Transient op failed, timestep too small")
    found = jitter.probe(corners.corner("ss_hot"), tmp_path, tmp_path / "h", tmp_path / "c", 30, 0.3, PERIOD)
    assert tried == ["0.1", high] and found.level == high
    assert found.period == pytest.approx(PERIOD, rel=1e-4)


def test_probe_reads_the_period_after_the_ring_settles(monkeypatch, tmp_path):
    from crobit import spice
    monkeypatch.setattr(jitter, "_ring_lines", lambda cells, vtune, level="0.1", **_: "* ring")
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, lines, control, folder, corner=None: lines)
    early = PERIOD * 0.99

    def run(text, folder, name, stop=None, wave="wave"):
        t = np.linspace(0, jitter.PROBE_STOP, 60001)
        # 1 % fast until PROBE_SETTLE, at PERIOD after it, with the phase continuous
        phase = np.where(t < jitter.PROBE_SETTLE, t / early,
                         jitter.PROBE_SETTLE / early + (t - jitter.PROBE_SETTLE) / PERIOD)
        waves = [0.35 + 0.3 * np.sin(2 * math.pi * phase - k * 2 * math.pi / 3) for k in range(6)]
        np.savetxt(folder / "probe.dat", np.column_stack([t, *waves, np.full_like(t, -1e-3)]))
        return spice.Run(folder, "", {})

    monkeypatch.setattr(spice, "run", run)
    found = jitter.probe(corners.corner("tt"), tmp_path, tmp_path / "h", tmp_path / "c", 29, 0.35, PERIOD)
    assert found.period == pytest.approx(PERIOD, rel=2e-4)
    assert found.start > jitter.PROBE_SETTLE


def test_probe_does_not_hide_another_failure(monkeypatch, tmp_path):
    from crobit import spice
    tried, _ = fake_probe_runs(monkeypatch, "the transient stopped at 1e-9 s, short of 3e-9 s")
    with pytest.raises(spice.SimulationError):
        jitter.probe(corners.corner("ss_hot"), tmp_path, tmp_path / "h", tmp_path / "c", 30, 0.3, PERIOD)
    assert tried == ["0.1"]


# NOISE DECKS

def fake_noise_decks(monkeypatch, failing):
    calls = []
    monkeypatch.setattr(jitter, "_noise_names", lambda *args: (["a", "b"], {"ibn": 0.35}))

    def deck(corner, folder, header, cells, vtune, band, levels, chunk, shunt, names, start):
        assert start == {"ibn": 0.35}
        calls.append((chunk[0], shunt))
        if (chunk[0], shunt) in failing:
            raise jitter.spice.SimulationError(failing[(chunk[0], shunt)])
        total = np.zeros((2, 2, len(chunk), 3))
        total[:, :, :, :] = np.array(chunk)[None, None, :, None]
        capacitance = {index: np.full(sum(point % jitter.CAPACITANCE_EVERY == 0 for point in chunk), 1e-15)
                       for index in range(len(jitter.HELD))}
        ops = {"gm": np.array(chunk, dtype=float)}
        return jitter.DeviceNoise(names, np.array([1e3, 1e4, 1e5]), total, total / 2, capacitance, ops,
                                  {chunk[0]: shunt})

    monkeypatch.setattr(jitter, "_device_noise", deck)
    return calls


def test_a_noise_deck_whose_operating_point_fails_reruns_alone_at_the_next_shunt(monkeypatch, tmp_path):
    monkeypatch.setattr(jitter, "NOISE_CHUNK", 6)
    failing = {(6, 1e12): "NOISE operating point failed -"}
    calls = fake_noise_decks(monkeypatch, failing)
    levels = np.zeros((len(jitter.HELD), 24))
    noise = jitter.device_noise(corners.corner("tt"), tmp_path, "h", "c", 0.35, 29, levels)
    assert calls == [(0, 1e12), (6, 1e12), (6, 1e10), (12, 1e12), (18, 1e12)]
    assert noise.shunts == {0: 1e12, 6: 1e10, 12: 1e12, 18: 1e12}
    # the bias points come back in order
    assert noise.total.shape == (2, 2, 24, 3) and list(noise.total[0, 0, :, 0]) == list(range(24))
    assert list(noise.ops["gm"]) == list(range(24))
    assert noise.capacitance[jitter.KICKED].size == 6


def test_a_noise_deck_that_fails_otherwise_or_at_every_shunt_fails_the_estimate(monkeypatch, tmp_path):
    monkeypatch.setattr(jitter, "NOISE_CHUNK", 6)
    levels = np.zeros((len(jitter.HELD), 12))
    fake_noise_decks(monkeypatch, {(6, 1e12): "measure cap_1_8 found nothing"})
    with pytest.raises(jitter.spice.SimulationError):
        jitter.device_noise(corners.corner("tt"), tmp_path, "h", "c", 0.35, 29, levels)
    fake_noise_decks(monkeypatch, {(0, shunt): "NOISE operating point failed -" for shunt in jitter.SHUNTS})
    with pytest.raises(jitter.spice.SimulationError):
        jitter.device_noise(corners.corner("tt"), tmp_path, "h", "c", 0.35, 29, levels)


def test_noise_decks_of_different_devices_do_not_merge():
    part = jitter.DeviceNoise(["a"], np.array([1.0]), np.zeros((1, 2, 1, 1)), np.zeros((1, 2, 1, 1)), {}, {})
    other = jitter.DeviceNoise(["b"], np.array([1.0]), np.zeros((1, 2, 1, 1)), np.zeros((1, 2, 1, 1)), {}, {})
    with pytest.raises(jitter.spice.SimulationError):
        jitter.merge_noise([part, other], {})
    with pytest.raises(jitter.spice.SimulationError):
        jitter.merge_noise([], {})


# START LEVELS OF THE NOISE DECKS

PRINTED = """b0 = 8.5815113675e-08
ibn = 3.5559800000e-01
xbias.core = 3.9000000000e-01
xring.tail_a = 1.2000000000e-01
xring.xstage1.mid = 4.0000000000e-01
ph0 = 1.4823400000e-01
xbuffer.stage1 = 7.3229000000e-01
sense_ring = 1.0000000000e-04
n.xring.xstage1.npu#di = 7.0000000000e-01
vhold0#branch = -1.2000000000e-05
Note: Simulation executed from .control section
"""


def test_start_levels_keep_the_nodes_that_hold_through_the_cycle():
    levels = jitter.start_levels(PRINTED)
    assert levels == {"b0": pytest.approx(8.5815113675e-08), "ibn": pytest.approx(0.355598),
                      "xbias.core": pytest.approx(0.39), "xring.tail_a": pytest.approx(0.12)}
    with pytest.raises(ValueError):
        jitter.start_levels("Note: Simulation executed from .control section\n")


def test_noise_decks_carry_the_start_levels_in_place_of_the_ring_bench_hint(monkeypatch):
    body = "vdd vdd 0 0.7\n.nodeset v(ibn)=0.35 v(ibp)=0.35\nxring a b crobit_ring"
    monkeypatch.setattr(jitter, "_ring_lines", lambda cells, vtune, start=True, shunt=1e12: body)
    plain = jitter._noise_lines("cells", 0.35, 1e12, None)
    assert plain == body
    lines = jitter._noise_lines("cells", 0.35, 1e12, {f"n{k}": 0.1 * k for k in range(10)})
    nodesets = [line for line in lines.split("\n") if line.startswith(".nodeset")]
    assert "v(ibn)=0.35" not in lines and len(nodesets) == 2
    assert "v(n3)=0.3 " in nodesets[0] + " " and "v(n9)=0.9" in nodesets[1]
