import math

import numpy as np
import pytest

from crobit import gm_bench, spice

PERIOD = 4e-9


# CHARGE PER CYCLE

def test_charge_of_a_pulse_train():
    t = np.linspace(0, 5 * PERIOD, 20001)
    i = np.where(np.mod(t, PERIOD) < 1e-9, 1e-6, 0.0)
    charges = gm_bench.charge_per_cycle(t, i, 2e-9, PERIOD, 4)
    assert charges == pytest.approx(np.full(4, 1e-15), rel=2e-3)


def test_charge_ignores_a_whole_sine_and_keeps_the_mean():
    t = np.sort(np.random.default_rng(7).uniform(0, 3 * PERIOD, 5000))
    i = 2e-7 + 1e-6 * np.sin(2 * np.pi * t / PERIOD)
    charges = gm_bench.charge_per_cycle(t, i, 0.3e-9, PERIOD, 2)
    assert charges == pytest.approx(np.full(2, 2e-7 * PERIOD), rel=1e-3)


def test_charge_is_exact_for_a_ramp_cut_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    charges = gm_bench.charge_per_cycle(t, t.copy(), 0.5, 1.0, 2)
    assert charges == pytest.approx([1.0, 2.0])


def test_charge_keeps_the_sign_of_the_current():
    t = np.linspace(0, 2 * PERIOD, 801)
    assert gm_bench.charge_per_cycle(t, np.full(t.size, -3e-7), 0, PERIOD, 2) == pytest.approx([-1.2e-15, -1.2e-15])


@pytest.mark.parametrize("t, i, t0, cycles", [
    (np.array([0.0, 2e-9, 1e-9, 8e-9]), np.zeros(4), 0.0, 1),
    (np.linspace(0, 8e-9, 9), np.zeros(8), 0.0, 1),
    (np.linspace(0, 8e-9, 9), np.zeros(9), 1e-9, 2),
    (np.linspace(0, 8e-9, 9), np.zeros(9), 0.0, 0),
    (np.linspace(0, 8e-9, 9), np.full(9, np.nan), 0.0, 1),
    (None, np.zeros(9), 0.0, 1)])
def test_charge_refuses_garbled_input(t, i, t0, cycles):
    with pytest.raises(ValueError):
        gm_bench.charge_per_cycle(t, i, t0, PERIOD, cycles)


# WINDOW MEANS

def test_window_means_of_a_ramp_and_a_step():
    t = np.linspace(0, 10, 1001)
    assert gm_bench.window_means(t, t, [1, 4], [3, 8]) == pytest.approx([2, 6])
    step = np.where(t < 5, 0.0, 1.0)
    assert gm_bench.window_means(t, step, [4], [6]) == pytest.approx([0.5], abs=1e-2)


@pytest.mark.parametrize("starts, stops", [([3], [1]), ([1, 2], [3]), ([-1], [2]), ([1], [11])])
def test_window_means_refuse_bad_windows(starts, stops):
    t = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        gm_bench.window_means(t, t, starts, stops)


# CHARGE AGAINST INPUT

def test_fit_recovers_slope_and_offset():
    differences = np.array([10, -10, 5, -5, 10, -10]) * 1e-3
    charges = 40e-18 / 1e-3 * (differences - 3e-3)
    slope, offset = gm_bench.charge_fit(charges, differences)
    assert slope == pytest.approx(40e-15)
    assert offset == pytest.approx(3e-3)
    slope, offset = gm_bench.charge_fit(charges[::-1], differences[::-1])
    assert offset == pytest.approx(3e-3)


@pytest.mark.parametrize("charges, differences", [
    ([-1e-16, 1e-16, -5e-17], [0.01, -0.01, 0.005]),
    ([1e-16, 1e-16, 4e-16, 1e-16], [0.01, -0.01, 0.0, 0.005]),
    ([1e-16, 2e-16], [0.01, 0.02]),
    ([1e-16, 2e-16, 3e-16], [0.01, 0.02]),
    ([1e-16, 2e-16, 3e-16], [0.01, 0.01, 0.01]),
    ([1e-16, np.nan, 3e-16], [0.01, 0.02, 0.03])])
def test_fit_refuses_reversed_curved_or_short_data(charges, differences):
    with pytest.raises(ValueError):
        gm_bench.charge_fit(charges, differences)


# COMPLIANCE

def trapezoid(v, low, high, width=0.05):
    """1 at the middle, falling linearly to 0 over width below low and above high."""
    return np.clip(np.minimum((v - (low - width)) / width, ((high + width) - v) / width), 0, 1)


def test_compliance_of_known_edges_in_both_orders():
    v = np.linspace(0, 0.7, 701)
    # 10% down is a tenth of the way into each 50 mV ramp
    source, sink = 1e-6 * trapezoid(v, 0.15, 0.55), -1e-6 * trapezoid(v, 0.10, 0.60)
    low, high = gm_bench.compliance_range(v, source, sink, 0.35)
    assert low == pytest.approx(0.145, abs=1e-4) and high == pytest.approx(0.555, abs=1e-4)
    low, high = gm_bench.compliance_range(v, -sink, -source, 0.35)
    assert low == pytest.approx(0.145, abs=1e-4) and high == pytest.approx(0.555, abs=1e-4)


def test_compliance_scales_with_neither_current():
    v = np.linspace(0, 0.7, 701)
    source, sink = 3e-6 * trapezoid(v, 0.2, 0.5), -0.5e-6 * trapezoid(v, 0.2, 0.5)
    assert gm_bench.compliance_range(v, source, sink, 0.35) == pytest.approx((0.195, 0.505), abs=1e-4)


def test_compliance_takes_the_first_exit_from_the_centre():
    v = np.linspace(0, 0.7, 701)
    source = 1e-6 * trapezoid(v, 0.15, 0.55)
    source[(v > 0.45) & (v < 0.47)] *= 0.5
    low, high = gm_bench.compliance_range(v, source, -source, 0.35)
    assert low == pytest.approx(0.145, abs=1e-4) and 0.449 < high < 0.452


@pytest.mark.parametrize("case", ["swapped", "centre", "short", "length", "flat"])
def test_compliance_refuses_garbled_sweeps(case):
    v = np.linspace(0, 0.7, 701)
    source, sink, centre = 1e-6 * trapezoid(v, 0.15, 0.55), -1e-6 * trapezoid(v, 0.15, 0.55), 0.35
    if case == "swapped":
        source, sink = sink, source
    elif case == "centre":
        centre = 0.8
    elif case == "short":
        keep = (v > 0.2) & (v < 0.5)
        v, source, sink = v[keep], source[keep], sink[keep]
    elif case == "length":
        sink = sink[:-1]
    elif case == "flat":
        v = np.concatenate([v[:10], v[9:]])
        source, sink = np.concatenate([source[:10], source[9:]]), np.concatenate([sink[:10], sink[9:]])
    with pytest.raises(ValueError):
        gm_bench.compliance_range(v, source, sink, centre)


# STIMULUS AND SCALES

def test_sampled_input_holds_its_average_and_its_steps():
    levels = [0.0, 0.01, -0.01, 0.005]
    text = gm_bench._sampled_input(0.7, levels)
    numbers = np.array(text.split(), dtype=float).reshape(-1, 2)
    t, v = numbers[:, 0], numbers[:, 1]
    assert np.all(np.diff(t) > 0)
    for k, level in enumerate(levels):
        start = gm_bench.REF_EDGE + k * gm_bench.T_REF - 0.6e-9
        grid = np.linspace(start, start + gm_bench.T_REF, 40001)
        assert np.mean(np.interp(grid, t, v)) == pytest.approx(0.35, abs=2e-6)
        edge = gm_bench.REF_EDGE + k * gm_bench.T_REF
        assert np.interp(edge + 0.1e-9, t, v) == pytest.approx(0.35 + level)


def test_reference_slope_is_that_of_kpd_at_three_gigahertz():
    assert gm_bench.reference_slope() == pytest.approx(0.3 * 2 * math.pi * 3e9)
    assert gm_bench.reference_slope() * 1e-12 == pytest.approx(5.655e-3, rel=1e-3)


@pytest.mark.parametrize("code", [-1, 16, 2.5, True, "3"])
def test_codes_outside_four_bits_are_refused(code):
    with pytest.raises(ValueError):
        gm_bench._code(code)


def test_code_bits_are_lsb_first():
    assert gm_bench._code(5) == ["high", "lowd", "high", "lowd"]


# CODE DRIVE

def test_static_codes_need_no_sources():
    lines, nets = gm_bench._code_drive([9, 9, 9])
    assert lines == [] and nets == ["high", "lowd", "lowd", "high"]


def test_changing_codes_drive_each_bit_through_an_inverter():
    lines, nets = gm_bench._code_drive([1, 1, 2, 2])
    assert nets == ["bit0", "bit1", "bit2", "bit3"]
    source = next(line for line in lines if line.startswith("vbit0 "))
    numbers = source[source.index("pwl(") + 4:-1].split()
    times = np.array(numbers[0::2], dtype=float)
    levels = numbers[1::2]
    switch = gm_bench.REF_EDGE + 2 * gm_bench.T_REF - 1.5e-9
    # bit 0 is high for code 1 and low for code 2, so its inverted source goes from 0 to vdd at the switch
    assert levels[0] == "{vdd*0}" and levels[-1] == "{vdd*1}"
    assert times[np.array(levels) == "{vdd*1}"].min() == pytest.approx(switch + gm_bench.CODE_EDGE)
    assert any(line.startswith("xbit0 0 vdd bit0_b bit0 ") for line in lines)


def test_code_drive_refuses_a_bad_code():
    with pytest.raises(ValueError):
        gm_bench._code_drive([1, 17])


# APERTURE

def test_aperture_of_a_late_and_an_early_sample():
    t = np.linspace(0, 100e-12, 1001)
    vin = 0.35 + 5.655e9 * (t - 50e-12)
    held = 0.35 - 5.655e9 * 2e-12
    assert gm_bench.aperture_of(t, vin, held, 50e-12, 20e-12) == pytest.approx(2e-12)
    assert gm_bench.aperture_of(t, vin, 0.35 + 5.655e9 * 3e-12, 50e-12, 20e-12) == pytest.approx(-3e-12)


@pytest.mark.parametrize("held, span", [(0.5, 20e-12), (0.35, 0.05e-12)])
def test_aperture_refuses_a_value_off_the_ramp(held, span):
    t = np.linspace(0, 100e-12, 1001)
    vin = 0.35 + 5.655e9 * (t - 50e-12)
    with pytest.raises(ValueError):
        gm_bench.aperture_of(t, vin, held, 50e-12, span)


def test_aperture_refuses_a_falling_input():
    t = np.linspace(0, 100e-12, 1001)
    with pytest.raises(ValueError):
        gm_bench.aperture_of(t, 0.35 - 5.655e9 * (t - 50e-12), 0.35, 50e-12, 20e-12)


def test_held_levels_fit_only_cycles_that_repeat_a_step():
    levels, settled = gm_bench._held_levels(0.01)
    assert levels == pytest.approx([0.01] * 3 + [-0.01] * 3 + [0.005] * 3)
    assert settled.tolist() == [False, True, True] * 3
    assert all(levels[k] == levels[k - 1] for k in np.flatnonzero(settled))


# TRANSFER

def soft_limit(differences, slope, limit):
    """Charge of a transconductor that saturates smoothly at limit: slope * d / (1 + (d * slope / limit)^4)^(1/4)."""
    d = np.asarray(differences, dtype=float)
    return slope * d / (1 + (np.abs(d) * slope / limit) ** 4) ** 0.25


def test_transfer_levels_alternate_and_cover_the_span():
    levels = gm_bench.transfer_levels()
    assert len(levels) == 15 and levels[0] == 0.0
    assert max(levels) == pytest.approx(0.35) and min(levels) == pytest.approx(-0.35)
    assert all(levels[k] == -levels[k + 1] for k in range(1, 15, 2))
    with pytest.raises(ValueError):
        gm_bench.transfer_levels(count=6)


def test_linear_fit_reads_slope_and_zero_charge():
    d = np.array(gm_bench.transfer_levels())
    q = 30e-15 * d + 0.2e-15
    slope, intercept = gm_bench.linear_fit(q, d)
    assert slope == pytest.approx(30e-15) and intercept == pytest.approx(0.2e-15)


def test_compression_edges_of_a_known_limit_in_both_orders():
    d = np.linspace(-0.35, 0.35, 71)
    # the soft limit falls 10 % short where (d slope / limit)^4 = 1/0.9^4 - 1
    slope = 30e-15
    edge = (1 / 0.9 ** 4 - 1) ** 0.25
    q = np.where(d > 0, soft_limit(d, slope, 0.25 * slope / edge), soft_limit(d, slope, 0.15 * slope / edge))
    (low, low_hit), (high, high_hit) = gm_bench.compression_edges(q, d, slope, 0.0)
    assert low == pytest.approx(0.15, abs=2e-3) and high == pytest.approx(0.25, abs=2e-3)
    assert low_hit and high_hit
    (low, _), (high, _) = gm_bench.compression_edges(q[::-1], d[::-1], slope, 0.0)
    assert low == pytest.approx(0.15, abs=2e-3) and high == pytest.approx(0.25, abs=2e-3)


def test_compression_edges_ignore_an_offset_and_report_an_open_side():
    d = np.linspace(-0.35, 0.35, 15)
    q = 30e-15 * d + 1e-15
    (low, low_hit), (high, high_hit) = gm_bench.compression_edges(q, d, 30e-15, 1e-15)
    assert (low, high) == pytest.approx((0.35, 0.35)) and not low_hit and not high_hit


def test_compression_edges_catch_a_halved_side():
    d = np.linspace(-0.35, 0.35, 15)
    q = np.where(d > 0, 15e-15 * d, 30e-15 * d)
    (low, low_hit), (high, high_hit) = gm_bench.compression_edges(q, d, 30e-15, 0.0)
    assert high_hit and high == pytest.approx(gm_bench.SMALL_SIGNAL + (0.1 - gm_bench.SMALL_SIGNAL) * 0.2) and not low_hit


@pytest.mark.parametrize("case", ["reversed", "short", "length", "nan"])
def test_transfer_arithmetic_refuses_garbled_data(case):
    d = np.array(gm_bench.transfer_levels())
    q = 30e-15 * d
    if case == "reversed":
        q = -q
    elif case == "short":
        d, q = d[:2], q[:2]
    elif case == "length":
        q = q[:-1]
    elif case == "nan":
        q = q.copy()
        q[3] = np.nan
    with pytest.raises(ValueError):
        gm_bench.linear_fit(q, d)


# KCP TABLE

def test_kcp_from_pairs_per_code():
    codes = [15, 2]
    d = np.array([-0.05, 0.05, -0.05, 0.05])
    q = np.array([-0.05 * 30e-15, 0.05 * 30e-15, -0.05 * 4e-15, 0.05 * 4e-15]) + 0.1e-15
    table = gm_bench.kcp_from_pairs(codes, q, d)
    assert table[15] == pytest.approx(30e-15 / 4e-9) and table[2] == pytest.approx(4e-15 / 4e-9)


@pytest.mark.parametrize("case", ["count", "reversed", "flat"])
def test_kcp_from_pairs_refuses_bad_pairs(case):
    codes, d, q = [15], np.array([-0.05, 0.05]), np.array([-1.5e-15, 1.5e-15])
    if case == "count":
        codes = [15, 8]
    elif case == "reversed":
        q = -q
    elif case == "flat":
        d = np.array([0.05, 0.05])
    with pytest.raises(ValueError):
        gm_bench.kcp_from_pairs(codes, q, d)


def test_kcp_plan_fits_no_cycle_that_follows_a_code_change():
    sequence, levels, fitted = gm_bench.kcp_plan([8, 2, 15])
    step = gm_bench.KCP_STEP
    assert sequence == [8, 8, 8, 8, 8, 2, 2, 2, 15, 15, 15]
    assert levels == [0.0, 0.0, 0.0, -step, step, 0.0, -step, step, 0.0, -step, step]
    # fitted covers every cycle but the first, which _window_run leaves out
    assert len(fitted) == len(sequence) - 1
    after = np.array(sequence[1:]) != np.array(sequence[:-1])
    assert fitted.sum() == 6 and not np.any(fitted & after)
    assert np.array(levels[1:])[fitted].tolist() == [-step, step] * 3


def test_window_benches_keep_their_step_and_current_tolerance():
    step = float(gm_bench.MAX_STEP.rstrip("p")) * 1e-12
    assert 0 < step <= 3e-12
    options = dict(item.split("=") for item in gm_bench.TRANSIENT_OPTIONS.split()[1:])
    assert options["method"] == "trap" and float(options["abstol"]) <= 1e-11


# END TO END

def test_end_to_end_gain_of_a_known_sampler():
    slope = 35e9
    offsets = np.linspace(-2e-12, 2e-12, 5)
    held = -0.9 * slope * offsets  # charge sharing keeps nine tenths of the sample
    charges = 7e-6 * 4e-9 * (-held) + 0.05e-15
    result = gm_bench.end_to_end_gain(slope, offsets, held, charges, 6e9)
    assert result.ratio == pytest.approx(0.9)
    assert result.kcp == pytest.approx(0.9 * 7e-6)
    assert result.kpd_kcp == pytest.approx(slope / (2 * math.pi * 6e9) * 0.9 * 7e-6)
    assert math.isnan(gm_bench.end_to_end_gain(slope, offsets, held, charges).kpd_kcp)


@pytest.mark.parametrize("case", ["held", "charge", "length", "still", "bent", "missed"])
def test_end_to_end_gain_refuses_wrong_signs_and_garbled_input(case):
    offsets = np.linspace(-2e-12, 2e-12, 5)
    held, charges = -35e9 * offsets, 28e-15 * 35e9 * offsets
    if case == "held":
        held = -held
    elif case == "bent":
        held = held.copy()
        held[-1] = held[-2] + 0.01
    elif case == "missed":
        held = 0.1 - 0.2 * 35e9 * offsets
    elif case == "charge":
        charges = -charges
    elif case == "length":
        charges = charges[:-1]
    elif case == "still":
        offsets = np.zeros(5)
    with pytest.raises(ValueError):
        gm_bench.end_to_end_gain(35e9, offsets, held, charges)


def test_end_to_end_input_crosses_mid_rail_at_each_crossing():
    crossings = [1.07e-9, 5.07e-9]
    text = gm_bench._end_to_end_input(0.7, crossings, 35e9)
    numbers = np.array(text.split(), dtype=float).reshape(-1, 2)
    t, v = numbers[:, 0], numbers[:, 1]
    assert np.all(np.diff(t) > 0)
    for cross in crossings:
        assert np.interp(cross, t, v) == pytest.approx(0.35)
        assert np.interp(cross + 1e-12, t, v) - np.interp(cross, t, v) == pytest.approx(0.035, rel=1e-3)


def test_edge_delay_of_known_edges():
    t = np.linspace(0, 13e-9, 13001)
    phase = np.mod(t - gm_bench.REF_EDGE, gm_bench.T_REF)
    pulse = np.where((phase > 0.01e-9) & (phase < 0.07e-9) & (t > gm_bench.REF_EDGE), 0.7, 0.0)
    assert gm_bench.edge_delay(t, pulse, 0.7, 3) == pytest.approx(70e-12, abs=2e-12)
    late = np.where((phase > 0.01e-9) & (phase < 0.09e-9) & (t > gm_bench.REF_EDGE), 0.7, 0.0)
    assert gm_bench.edge_delay(t, late, 0.7, 3) == pytest.approx(90e-12, abs=2e-12)
    with pytest.raises(gm_bench.spice.SimulationError):
        gm_bench.edge_delay(t, pulse, 0.7, 4)


def test_distinct_times_keeps_the_last_of_a_repeat():
    data = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 3.0], [2.0, 4.0]])
    assert gm_bench.distinct_times(data).tolist() == [[0.0, 1.0], [1.0, 3.0], [2.0, 4.0]]
    with pytest.raises(ValueError):
        gm_bench.distinct_times(np.array([[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]]))


def test_narrower_side_of_a_transfer_in_both_orders():
    d = np.linspace(-0.35, 0.35, 15)
    base = dict(differences=d.tolist(), charges=(30e-15 * d).tolist(), kcp=7.5e-6, offset=0.0, compressed_low=True,
                compressed_high=True, saturated_low=-9e-15, saturated_high=9e-15)
    assert gm_bench.narrower_side(gm_bench.Transfer(range_low=0.21, range_high=0.28, **base)) == pytest.approx(0.21)
    assert gm_bench.narrower_side(gm_bench.Transfer(range_low=0.28, range_high=0.21, **base)) == pytest.approx(0.21)
    with pytest.raises(ValueError):
        gm_bench.narrower_side(gm_bench.Transfer(range_low=math.nan, range_high=0.21, **base))


# LEAKAGE

def _leakage_log(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in zip(("i(vdis)", "i(vpark)", "i(vfil)"), values))


def test_leakage_retries_a_failed_operating_point_with_the_fallback(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, **_):
        decks.append(text)
        if len(decks) == 1:
            raise spice.SimulationError("leakage.sp: Error: The operating point could not be simulated successfully.")
        return spice.Run(folder, _leakage_log([2e-11, -3e-11, 4e-12]), {})

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, corner=None: body)
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    result = gm_bench.leakage("ff_cold", tmp_path, tmp_path / "header", tmp_path / "cells", [0.35])
    assert gm_bench.LEAKAGE_FALLBACK not in decks[0] and gm_bench.LEAKAGE_FALLBACK in decks[1]
    assert result["gm_disabled"] == [2e-11] and result["gm_parked"] == [-3e-11] and result["filter"] == [4e-12]
    assert result["options"] == gm_bench.LEAKAGE_FALLBACK


def test_leakage_raises_other_errors_and_a_second_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, corner=None: body)
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")

    def broken(text, folder, name, **_):
        raise spice.SimulationError("leakage.sp: Error: unknown subckt crobit_gm")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        gm_bench.leakage("tt", tmp_path, tmp_path / "header", tmp_path / "cells", [0.35])

    def never(text, folder, name, **_):
        raise spice.SimulationError("leakage.sp: Error: The operating point could not be simulated successfully.")

    monkeypatch.setattr(spice, "run", never)
    with pytest.raises(spice.SimulationError, match="operating point"):
        gm_bench.leakage("ff_cold", tmp_path, tmp_path / "header", tmp_path / "cells", [0.35])


def test_leakage_without_the_disabled_cell(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, **_):
        decks.append(text)
        return spice.Run(folder, "i(vpark) = -3.000000e-11\ni(vfil) = 4.000000e-12", {})

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, corner=None: body + "\n" +
                        "\n".join(control))
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    result = gm_bench.leakage("tt", tmp_path, tmp_path / "header", tmp_path / "cells", [0.35], disabled=False)
    assert "xdis" not in decks[0] and "vdis" not in decks[0] and "xpark" in decks[0]
    assert result["gm_disabled"] is None and result["gm_parked"] == [-3e-11] and result["filter"] == [4e-12]
    # a missing current fails the run
    monkeypatch.setattr(spice, "run", lambda text, folder, name, **_: spice.Run(
        folder, "i(vpark) = -3.000000e-11", {}))
    with pytest.raises(spice.SimulationError, match="1 leakage currents"):
        gm_bench.leakage("tt", tmp_path, tmp_path / "header", tmp_path / "cells", [0.35], disabled=False)


def test_leakage_refuses_a_missing_current(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, corner=None: body)
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    monkeypatch.setattr(spice, "run", lambda text, folder, name, **_: spice.Run(folder, _leakage_log([1e-11, 2e-11]), {}))
    with pytest.raises(spice.SimulationError, match="2 leakage currents"):
        gm_bench.leakage("tt", tmp_path, tmp_path / "header", tmp_path / "cells", [0.35])


def test_window_runs_take_a_step_limit_and_keep_their_own_by_default(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, **_):
        decks.append(text)
        raise spice.SimulationError("stop here")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, corner=None, seed=None, fixed=None:
                        "\n".join(control))
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    monkeypatch.setattr(gm_bench.bias_bench, "levels", lambda *args, **kwargs: {"ibn": 0.368})
    for call in (lambda **step: gm_bench.kcp_table("tt", tmp_path, "h", "c", [3, 4], **step),
                 lambda **step: gm_bench.transfer("tt", tmp_path, "h", "c", 3, **step)):
        for step, expected in (({}, f" 0 {gm_bench.MAX_STEP}"), ({"max_step": "6p"}, " 0 6p")):
            with pytest.raises(spice.SimulationError):
                call(**step)
            assert expected in decks[-1]
            # the bias starts from .ic levels, which it does not keep under uic
            assert "uic" not in decks[-1]


def test_window_runs_start_the_bias_at_its_running_levels(monkeypatch, tmp_path):
    decks, seeds = [], []

    def run(text, folder, name, **_):
        decks.append(text)
        raise spice.SimulationError("stop here")

    def levels(corner, folder, header, cells, seed=None, known=None):
        seeds.append(seed)
        return {"ibn": 0.368227, "xbias.quiet": 0.323048}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, corner=None, seed=None, fixed=None:
                        body)
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    monkeypatch.setattr(gm_bench.bias_bench, "levels", levels)
    with pytest.raises(spice.SimulationError):
        gm_bench._window_run(gm_bench.corners.corner("tt"), tmp_path, "h", "c", [3] * 4, [0.0] * 4, seed=7)
    assert ".ic v(ibn)=0.368227 v(xbias.quiet)=0.323048" in decks[-1].split("\n")
    assert ".ic v(high)=0.700000" in decks[-1].split("\n")
    # the levels come from the same mismatch draw as the deck
    assert seeds == [7]


def test_window_runs_take_levels_solved_once_without_running_the_bias_again(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, **_):
        decks.append(text)
        raise spice.SimulationError("stop here")

    def levels(*args, known=None, **kwargs):
        if known is None:
            raise AssertionError("the bias ran again")
        return known

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda title, header, cells, body, control, folder, corner=None, seed=None, fixed=None:
                        body)
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    monkeypatch.setattr(gm_bench.bias_bench, "levels", levels)
    shared = {"ibn": 0.368227, "xbias.quiet": 0.323048}
    for call in (lambda: gm_bench.kcp_table("tt", tmp_path, "h", "c", [3, 4], bias_levels=shared),
                 lambda: gm_bench.transfer("tt", tmp_path, "h", "c", 3, bias_levels=shared)):
        with pytest.raises(spice.SimulationError):
            call()
        assert ".ic v(ibn)=0.368227 v(xbias.quiet)=0.323048" in decks[-1].split("\n")


def test_lumped_decks_take_the_lumped_cells_and_their_draws_and_start_from_the_row_form(monkeypatch, tmp_path):
    from types import SimpleNamespace
    decks, bias_cells = [], []

    def run(text, folder, name, **_):
        raise spice.SimulationError("stop here")

    def deck(title, header, cells, body, control, folder, corner=None, seed=None, fixed=None):
        decks.append((cells, fixed))
        return body

    def levels(corner, folder, header, cells, seed=None, known=None):
        bias_cells.append(cells)
        return {"ibn": 0.368227}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", deck)
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    monkeypatch.setattr(gm_bench.bias_bench, "levels", levels)
    lumped = SimpleNamespace(cells="lumped.spice", fixed={"n.xbias.nrow1": 0.004})
    for call in (lambda **extra: gm_bench.transfer("tt", tmp_path, "h", "rows.spice", 3, **extra),
                 lambda **extra: gm_bench.pulse_delay("tt", tmp_path, "h", "rows.spice", **extra),
                 lambda **extra: gm_bench.end_to_end("tt", tmp_path, "h", "rows.spice", 3, 2e10, **extra)):
        with pytest.raises(spice.SimulationError):
            call()
        assert decks[-1] == ("rows.spice", None)
        with pytest.raises(spice.SimulationError):
            call(lumped=lumped)
        assert decks[-1] == ("lumped.spice", {"n.xbias.nrow1": 0.004})
    # the bias's start levels come from the row form in both
    assert set(bias_cells) == {"rows.spice"}


# END TO END DRIVEN AS THE LOOP DRIVES IT

def _sine(period=166.7e-12, periods=8, level=0.35, amplitude=0.33, delay=20e-12):
    t = np.linspace(0, periods * period, periods * 400 + 1)
    return t, level + amplitude * np.sin(2 * math.pi * (t - delay) / period)


def test_ring_shape_of_a_sine_starts_its_period_at_a_rising_crossing():
    period = 166.7e-12
    t, v = _sine(period)
    shape = gm_bench.ring_shape(t, v, 0.35)
    assert shape.period == pytest.approx(period, rel=1e-4)
    times, values = np.array(shape.times), np.array(shape.values)
    assert times[0] == pytest.approx(-period / 2) and times[-1] < period / 2
    # the crossing sits at time 0, rising, with the sine's slope there
    assert np.interp(0.0, times, values) == pytest.approx(0.35, abs=1e-3)
    slope = np.interp(1e-13, times, values) - np.interp(-1e-13, times, values)
    assert slope / 2e-13 == pytest.approx(0.33 * 2 * math.pi / period, rel=2e-2)
    # a falling crossing would put the minimum a quarter period after time 0
    assert times[np.argmax(values)] == pytest.approx(period / 4, abs=2e-12)


@pytest.mark.parametrize("case", ["short", "chirp", "length", "flat"])
def test_ring_shape_refuses_a_record_that_does_not_run_free(case):
    t, v = _sine()
    if case == "short":
        t, v = t[:500], v[:500]
    elif case == "chirp":
        v = 0.35 + 0.33 * np.sin(2 * math.pi * t / 166.7e-12 * (1 + t / 2e-9))
    elif case == "length":
        v = v[:-1]
    elif case == "flat":
        v = np.full_like(t, 0.2)
    with pytest.raises(ValueError):
        gm_bench.ring_shape(t, v, 0.35)


def test_shaped_input_crosses_mid_rail_at_each_crossing_with_the_ring_slope():
    period = 166.7e-12
    shape = gm_bench.ring_shape(*_sine(period), 0.35)
    crossings = [1.07e-9, 5.0713e-9, 9.0689e-9]
    text = gm_bench._end_to_end_input(0.7, crossings, 12e9, 0.3, shape)
    numbers = np.array(text.split(), dtype=float).reshape(-1, 2)
    t, v = numbers[:, 0], numbers[:, 1]
    assert t[0] == 0 and np.all(np.diff(t) > 0)
    for cross in crossings:
        assert np.interp(cross, t, v) == pytest.approx(0.35, abs=2e-3)
        rise = (np.interp(cross + 1e-12, t, v) - np.interp(cross - 1e-12, t, v)) / 2e-12
        assert rise == pytest.approx(0.33 * 2 * math.pi / period, rel=3e-2)
        # a period later it crosses again, rising
        assert np.interp(cross + period, t, v) == pytest.approx(0.35, abs=2e-3)


CELLS = """.subckt crobit_sspd vdd vss ref vin vs vr gate
Nsw vs ref vin vss nmos_lvt l=21n nfin=2
.ends
.subckt crobit_gm vdd vss vs vr gate en ibn g0 g1 g2 g3 out
Nin out vs vss vss nmos_lvt l=21n nfin=2
.ends
.subckt crobit_bias vdd vss en ibn ibp vmid
Nrow1 ibn ibn vss vss nmos_lvt l=21n nfin=8
Nkick ibp en vss vss nmos_lvt l=21n nfin=1
.ends
"""
BODY = "\n".join(["xbias vdd 0 high ibn ibp vmid crobit_bias", "xsspd vdd 0 ref vin vs vr gate crobit_sspd",
                  "xgm vdd 0 vs vr gate high ibn g0 g1 g2 g3 out crobit_gm", "xother vdd 0 a b c d e crobit_sspd"])


def test_loop_draws_give_each_device_the_draw_of_its_name_in_the_loop_deck():
    from types import SimpleNamespace
    from crobit import corners, mismatch
    corner = corners.corner("tt")
    loop = SimpleNamespace(cells="c", fixed={"n.xtop.xbias.nrow1": 0.0042})
    fixed = gm_bench.loop_draws(BODY, CELLS, corner, loop)
    for name in ("n.xsspd.nsw", "n.xgm.nin", "n.xbias.nkick"):
        loop_name = name.replace("n.", "n.xtop.", 1)
        assert fixed[name] == mismatch.offset(loop_name, corner.vt_sigma, corner.vt_seed)
        assert fixed[name] != mismatch.offset(name, corner.vt_sigma, corner.vt_seed)
    # the lumped row takes its solved draw, and an instance that the loop deck does not hold keeps its own
    assert fixed["n.xbias.nrow1"] == 0.0042
    assert "n.xother.nsw" not in fixed


@pytest.mark.parametrize("case", ["row elsewhere", "row missing", "no transconductor"])
def test_loop_draws_refuse_rows_and_decks_that_do_not_match(case):
    from types import SimpleNamespace
    from crobit import corners
    body, fixed = BODY, {"n.xtop.xbias.nrow1": 0.0042}
    if case == "row elsewhere":
        fixed = {"n.xbias.nrow1": 0.0042}
    elif case == "row missing":
        fixed = {"n.xtop.xbias.nrow9": 0.0042}
    elif case == "no transconductor":
        body = "\n".join(line for line in BODY.split("\n") if not line.startswith("xgm"))
    with pytest.raises(ValueError):
        gm_bench.loop_draws(body, CELLS, corners.corner("tt"), SimpleNamespace(cells="c", fixed=fixed))


def test_end_to_end_gain_of_alternating_offsets():
    slope = 25e9
    offsets = 3e-12 * np.array([-1, 1, -1, 1, -1])
    held = -1.2 * slope * offsets + np.array([0.0, 0.001, -0.001, 0.0, 0.0005])
    charges = 5e-7 * 4e-9 * 1.2 * slope * offsets
    result = gm_bench.end_to_end_gain(slope, offsets, held, charges, 6e9)
    assert result.ratio == pytest.approx(1.2, rel=2e-2)
    assert result.kcp == pytest.approx(5e-7 * 1.2)
    # the same cycles with the held values of the two signs swapped fail
    with pytest.raises(ValueError):
        gm_bench.end_to_end_gain(slope, offsets, -held, charges)


def test_end_to_end_with_the_loop_draws_places_them_on_both_decks(monkeypatch, tmp_path):
    from types import SimpleNamespace
    decks = []

    def run(text, folder, name, **_):
        raise spice.SimulationError("stop here")

    def deck(title, header, cells, body, control, folder, corner=None, seed=None, fixed=None):
        decks.append((title, cells, fixed))
        return body

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", deck)
    monkeypatch.setattr(gm_bench, "_kit", lambda cells: "* kit")
    monkeypatch.setattr(gm_bench, "loop_draws", lambda body, text, corner, loop, instances: {"drawn": body.count("crobit_")})
    cells = tmp_path / "lumped.spice"
    cells.write_text("* cells")
    loop = SimpleNamespace(cells=cells, fixed={"n.xtop.xbias.nrow1": 0.004})
    with pytest.raises(spice.SimulationError):
        gm_bench.pulse_delay("tt", tmp_path, "h", "rows.spice", loop=loop)
    assert decks[-1][1:] == (cells, {"drawn": 3})
    with pytest.raises(ValueError):
        gm_bench.end_to_end("tt", tmp_path, "h", "rows.spice", 3, 2e10, lumped=loop, loop=loop)
    with pytest.raises(ValueError):
        gm_bench.end_to_end("tt", tmp_path, "h", "rows.spice", 3, 2e10, swing=0.0)


def _ring_run(placements, gain=2e-4, drop=None):
    """Waveforms of a ring-driven run with a known answer: a 6 GHz ring, a pulse falling at each placement before
    a crossing, a held value of 1.2 times the ring's swing at that offset, and a charge of gain C/s times the
    offset."""
    vdd, period, slope = 0.7, 1 / 6e9, 0.33 * 2 * math.pi * 6e9
    t = np.arange(0, 3e-9 + len(placements) * 4e-9, 0.5e-12)
    ph1 = 0.35 + 0.33 * np.sin(2 * math.pi * t / period)
    edges, pulse = [], np.zeros_like(t)
    vs = np.full_like(t, 0.35)
    current = np.full_like(t, 1e-9)  # a steady leakage, which cancels in the fit
    for k, placement in enumerate(placements):
        crossing = (round((3e-9 + k * 4e-9 + 70e-12) / period)) * period
        fall = crossing - placement
        edge = fall - 70e-12
        edges.append(edge)
        if k != drop:
            near = (t > fall - 60e-12) & (t < fall + 10e-12)
            pulse[near] = vdd * np.clip((fall - t[near]) / 4e-12 + 0.5, 0, 1)  # falls through vdd/2 at fall
        vs[t >= fall] = 0.35 - 1.2 * slope * placement
        window = (t > edge + 0.1e-9) & (t < edge + 1.1e-9)
        current[window] += gain * placement / 1e-9
    return (t, ph1, pulse, vs, current), edges, slope


def test_ring_gain_of_a_known_run():
    placements = [-3e-12, -3e-12, 3e-12, 3e-12, -1e-12]
    waves, edges, slope = _ring_run(placements)
    result = gm_bench.ring_gain(*waves, edges, placements, slope, 6e9, 0.7)
    assert result.offsets == pytest.approx(placements[1:], abs=0.05e-12)
    assert result.ratio == pytest.approx(1.2, rel=2e-2)
    assert result.kpd_kcp == pytest.approx(2e-4 / (2 * math.pi * 6e9 * 4e-9), rel=2e-2)
    # the charge's sign swapped reads as a reversed output
    t, ph1, pulse, vs, current = waves
    with pytest.raises(ValueError):
        gm_bench.ring_gain(t, ph1, pulse, vs, 2e-9 - current, edges, placements, slope, 6e9, 0.7)


@pytest.mark.parametrize("case", ["missing pulse", "misplaced", "edges"])
def test_ring_gain_refuses_a_run_that_does_not_match_its_placements(case):
    placements = [-3e-12, -3e-12, 3e-12, 3e-12]
    waves, edges, slope = _ring_run(placements, drop=2 if case == "missing pulse" else None)
    if case == "misplaced":
        placements = [p + 5e-12 for p in placements]
    elif case == "edges":
        edges = edges[:-1]
    with pytest.raises((ValueError, gm_bench.spice.SimulationError)):
        gm_bench.ring_gain(*waves, edges, placements, slope, 6e9, 0.7)
