import numpy as np
import pytest

from crobit import mmd_bench, pump_bench


# COMPLIANCE

def plateau(v, low=0.2, high=0.5, level=100e-6):
    """Flat between low and high, falling linearly to zero over 0.12 V outside, so the 10% edge lies 12 mV out."""
    drop = np.clip(np.maximum(low - v, v - high) / 0.12, 0, 1)
    return level * (1 - drop)


def test_within_finds_the_ten_percent_edges():
    v = np.round(np.arange(0, 0.7001, 0.005), 6)
    low, high = pump_bench.within(v, plateau(v), 0.35)
    assert low == pytest.approx(0.19, abs=1e-9)
    assert high == pytest.approx(0.51, abs=1e-9)


def test_within_follows_the_spread():
    v = np.round(np.arange(0, 0.7001, 0.005), 6)
    low, high = pump_bench.within(v, plateau(v), 0.35, spread=0.2)
    assert (low, high) == pytest.approx((0.18, 0.52), abs=1e-9)


def test_within_takes_a_sink_current_of_either_sign():
    v = np.round(np.arange(0, 0.7001, 0.005), 6)
    assert pump_bench.within(v, -plateau(v, 0.25, 0.45), 0.35) == pytest.approx((0.24, 0.46), abs=1e-9)


def test_within_stops_at_the_first_excursion():
    v = np.round(np.arange(0, 0.7001, 0.005), 6)
    i = plateau(v)
    i[v > 0.6] = 100e-6  # back in range beyond a gap, which must not count
    assert pump_bench.within(v, i, 0.35)[1] == pytest.approx(0.51, abs=1e-9)


@pytest.mark.parametrize("v, i, center", [
    (np.array([0.0, 0.2, 0.1, 0.3]), np.ones(4), 0.15),
    (np.linspace(0, 0.7, 8), np.r_[np.ones(7), np.nan], 0.35),
    (np.linspace(0, 0.7, 8), np.ones(8), 0.9),
    (np.linspace(0, 0.7, 8), np.zeros(8), 0.35),
    (np.linspace(0, 0.7, 8), np.ones(7), 0.35),
    (np.linspace(0, 0.7, 2), np.ones(2), 0.35),
])
def test_within_rejects_garbled_sweeps(v, i, center):
    with pytest.raises(ValueError):
        pump_bench.within(v, i, center)


def test_intersect_in_both_orders():
    assert pump_bench.intersect([(0.1, 0.6), (0.2, 0.5)]) == (0.2, 0.5)
    assert pump_bench.intersect([(0.2, 0.5), (0.1, 0.6)]) == (0.2, 0.5)
    assert pump_bench.intersect([(0.1, 0.5), (0.2, 0.6)]) == (0.2, 0.5)
    assert pump_bench.intersect([(0.2, 0.6), (0.1, 0.5)]) == (0.2, 0.5)


def test_intersect_rejects_disjoint_or_missing_ranges():
    with pytest.raises(ValueError):
        pump_bench.intersect([(0.1, 0.2), (0.3, 0.4)])
    with pytest.raises(ValueError):
        pump_bench.intersect([])


# THRESHOLDS

def errors_and_flags(up, dn):
    magnitudes = np.arange(10, 101, 10) * 1e-12
    errors = np.r_[magnitudes, -magnitudes]
    flags = np.r_[magnitudes >= up, magnitudes >= dn]
    return errors, flags


def test_threshold_keeps_each_sign_apart():
    found = pump_bench.threshold(*errors_and_flags(45e-12, 35e-12))
    assert found["up"] == pytest.approx(45e-12)
    assert found["dn"] == pytest.approx(35e-12)
    found = pump_bench.threshold(*errors_and_flags(35e-12, 75e-12))
    assert found["up"] == pytest.approx(35e-12)
    assert found["dn"] == pytest.approx(75e-12)


def test_threshold_ignores_the_order_of_the_runs():
    errors, flags = errors_and_flags(45e-12, 35e-12)
    order = np.random.default_rng(3).permutation(errors.size)
    assert pump_bench.threshold(errors[order], flags[order]) == pump_bench.threshold(errors, flags)


@pytest.mark.parametrize("change", ["flagged_everywhere", "never_flagged", "relapse", "one_sided", "short"])
def test_threshold_rejects_what_it_cannot_bracket(change):
    errors, flags = errors_and_flags(45e-12, 35e-12)
    if change == "flagged_everywhere":
        flags[:] = True
    elif change == "never_flagged":
        flags[errors > 0] = False
    elif change == "relapse":
        flags[np.isclose(errors, 80e-12)] = False
    elif change == "one_sided":
        errors, flags = errors[errors > 0], flags[errors > 0]
    else:
        flags = flags[:-1]
    with pytest.raises(ValueError):
        pump_bench.threshold(errors, flags)


def test_charges_of_a_known_pulse():
    t = np.linspace(0, 1e-9, 1001)
    i = np.where((t >= 0.2e-9) & (t < 0.25e-9), 100e-6, 0.0) - np.where((t >= 0.6e-9) & (t < 0.7e-9), 50e-6, 0.0)
    charge = pump_bench.charges(t, i, [0.1e-9, 0.5e-9], 0.3e-9)
    assert charge[0] == pytest.approx(5e-15, rel=0.03)
    assert charge[1] == pytest.approx(-5e-15, rel=0.03)
    with pytest.raises(ValueError):
        pump_bench.charges(t, i, [0.8e-9], 0.3e-9)


def test_pulse_width_of_a_known_trapezoid():
    t = np.linspace(0, 1e-9, 2001)
    v = 0.7 * np.clip(np.minimum((t - 0.2e-9) / 20e-12, (0.28e-9 - t) / 20e-12), 0, 1)
    assert pump_bench.pulse_width(t, v, 0.35) == pytest.approx(60e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        pump_bench.pulse_width(t, np.zeros_like(t), 0.35)
    with pytest.raises(ValueError):
        pump_bench.pulse_width(t, 0.7 * (t > 0.5e-9), 0.35)


# BIAS START

def test_comparison_supply_ramps_while_the_bias_starts_at_its_levels():
    from crobit import corners
    lines = pump_bench._common(corners.corner("tt"), 1, 3, 0, ramp=0.5e-9, bias_levels={"ibn": 0.368, "xbias.quiet": 0.323})
    assert "Vsupply vdd 0 pwl(0 0 5.000000e-10 0.7)" in lines
    assert "Vsupply_bias vdd_bias 0 0.7" in lines
    assert "Xbias vdd_bias 0 bias_en ibn ibp vmid crobit_bias" in lines
    assert "Xbias_en 0 vdd_bias bias_enn bias_en INVx1_ASAP7_75t_L" in lines
    assert ".ic v(ibn)=0.368 v(xbias.quiet)=0.323" in lines
    # every other control still rises with the ramped supply
    assert "Xen 0 vdd enn en INVx1_ASAP7_75t_L" in lines


def test_static_decks_keep_one_supply():
    from crobit import corners
    lines = pump_bench._common(corners.corner("tt"), 1, 3, 0)
    assert "Xbias vdd 0 bias_en ibn ibp vmid crobit_bias" in lines
    assert not any(line.startswith((".ic", "Vsupply_bias")) for line in lines)


# DIVIDER COUNT

def test_divides_accepts_whole_periods_only():
    assert mmd_bench.divides({24: np.array([24.0, 24.02]), 12: np.array([11.98])})
    assert not mmd_bench.divides({24: np.array([24.0, 12.0]), 12: np.array([12.0])})
    assert not mmd_bench.divides({24: np.array([24.0]), 12: np.array([6.0])})
    assert not mmd_bench.divides({24: np.array([23.0]), 12: np.array([12.0])})


def test_divides_counts_the_periods_it_needs():
    assert not mmd_bench.divides({24: np.array([]), 12: np.array([12.0])})
    assert not mmd_bench.divides({24: np.array([24.0]), 12: np.array([12.0])}, periods=2)
    with pytest.raises(ValueError):
        mmd_bench.divides({})


def test_segments_leave_room_for_the_first_edge():
    segments = mmd_bench._segments((24, 12), 10e9, 2)
    assert [ratio for ratio, _, _ in segments] == [24, 12]
    for ratio, release, end in segments:
        assert (end - release) * 10e9 == pytest.approx(2 * ratio + mmd_bench.LATENCY)
        assert (end - release) * 10e9 > 2 * ratio + 16.7
    assert segments[1][1] - segments[0][2] == pytest.approx(mmd_bench.HOLD)


def counting_below(limit, tried):
    """A stand-in for mmd_bench.count whose divider counts up to limit (Hz) and records every frequency tried."""
    def count(corner, folder, header, cells, frequency, name="count"):
        tried.append(frequency)
        good = frequency <= limit
        return {24: np.array([24.0 if good else 12.0]), 12: np.array([12.0])}, None, None
    return count


def test_max_count_takes_the_top_in_one_run(monkeypatch):
    tried = []
    monkeypatch.setattr(mmd_bench, "count", counting_below(20e9, tried))
    assert mmd_bench.max_count_hz("tt", None, None, None) == 16e9
    assert tried == [16e9]


@pytest.mark.parametrize("limit", [8e9, 9e9, 10e9, 11e9, 12e9, 14e9, 15e9])
def test_max_count_bisects_below_a_failed_top(monkeypatch, limit):
    tried = []
    monkeypatch.setattr(mmd_bench, "count", counting_below(limit, tried))
    expected = max(frequency for frequency in mmd_bench.FREQUENCIES if frequency <= limit)
    assert mmd_bench.max_count_hz("tt", None, None, None) == expected
    assert tried[0] == 16e9
    assert len(tried) <= 4


def test_max_count_fails_when_nothing_counts(monkeypatch):
    monkeypatch.setattr(mmd_bench, "count", counting_below(7e9, []))
    with pytest.raises(mmd_bench.CountError):
        mmd_bench.max_count_hz("tt", None, None, None)


def test_search_brackets_a_known_threshold():
    calls = []

    def measure(errors, name):
        calls.append(name)
        return [error >= 47e-12 if error > 0 else -error >= 31e-12 for error in errors]

    found = pump_bench._search(measure, pump_bench.DEAD_ZONE_GRID)
    assert calls == ["coarse", "fine"]
    assert found["up"] == pytest.approx(47e-12, abs=1e-12)
    assert found["dn"] == pytest.approx(31e-12, abs=1e-12)


# MISSING INPUTS

def test_benches_refuse_a_netlist_without_their_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt crobit_pfd vdd vss ref div up dn\n.ends\n")
    with pytest.raises(pump_bench.BenchError):
        pump_bench.leakage_off("tt", tmp_path / "run", tmp_path / "header.spice", cells)
    with pytest.raises(mmd_bench.CountError):
        mmd_bench.count("tt", tmp_path / "run", tmp_path / "header.spice", cells, 10e9)
    with pytest.raises(mmd_bench.CountError):
        mmd_bench.max_count_hz("tt", tmp_path / "run", tmp_path / "header.spice", tmp_path / "absent.spice")
