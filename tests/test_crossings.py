import numpy as np
import pytest

from crobit import corners, crossings, ring_bench, spice


# CROSSING CORNERS

def test_crossings_from_limits():
    table = crossings.crossings()
    assert set(table) == {"ss_cold", "ff_hot", "tt_rc_low", "tt_rc_high", "ss_hot_rc_low", "ff_cold_rc_high"}

    cold = table["ss_cold"]
    assert (cold.process, cold.vdd, cold.temp, cold.params["rscale"]) == ("ss", 0.665, -40, 1.2)
    hot = table["ff_hot"]
    assert (hot.process, hot.vdd, hot.temp, hot.params["cscale"]) == ("ff", 0.665, 125, 0.8)
    for name, process, vdd, temp, scale in (("tt_rc_low", "tt", 0.70, 27, 0.8), ("tt_rc_high", "tt", 0.70, 27, 1.2),
                                            ("ss_hot_rc_low", "ss", 0.665, 125, 0.8),
                                            ("ff_cold_rc_high", "ff", 0.735, -40, 1.2)):
        corner = table[name]
        assert (corner.process, corner.vdd, corner.temp) == (process, vdd, temp)
        assert corner.params["rscale"] == corner.params["cscale"] == scale
        assert corner.params["vt_seed"] == 1 and corner.params["cwire"] == 0.15e-15


def test_crossings_leave_limits_alone():
    crossings.crossings()
    assert corners.corners()["tt"].params["rscale"] == 1.0


def test_crossings_refuse_swapped_passives():
    table = corners.corners()
    swapped = dict(table, ss_hot=table["ff_cold"], ff_cold=table["ss_hot"])
    with pytest.raises(ValueError):
        crossings.crossings(swapped)


# RING FIGURES

def points(bands, v_low=0.2, v_high=0.5):
    return [ring_bench.Point(code, vtune, frequency, 0, 0, 0, 0) for code, (low, high) in bands.items()
            for vtune, frequency in ((v_low, low), (v_high, high))]


def test_ring_figures_known_answer():
    bands = {0: (2.5e9, 2.8e9), 1: (2.6e9, 2.9e9), 30: (5.6e9, 6.2e9), 31: (5.9e9, 6.6e9)}
    figures = crossings.ring_figures(crossings.ring_ranges(points(bands), 0.2, 0.5))
    assert figures["f_low_ghz"] == pytest.approx(2.5)
    assert figures["f_high_ghz"] == pytest.approx(6.6)
    # (0, 1) lies under 3 GHz and does not count
    assert set(figures["overlap_pct"]) == {"30-31"}
    assert figures["overlap_min_pct"] == pytest.approx((6.2 - 5.9) / 5.9 * 100)


def test_ring_figures_pairs_above_the_window_do_not_count():
    figures = crossings.ring_figures({30: (6.1e9, 6.6e9), 31: (6.3e9, 7.0e9)})
    assert figures["overlap_pct"] == {} and "overlap_min_pct" not in figures


def test_ring_figures_gap_and_worst_in_both_orders():
    low = {0: (2.9e9, 3.2e9), 1: (3.0e9, 3.3e9)}
    for top, worst in ((((5.0e9, 5.5e9), (5.39e9, 6.0e9), (5.7e9, 6.6e9)), 29),
                       (((5.0e9, 5.5e9), (5.23e9, 6.0e9), (5.88e9, 6.6e9)), 30)):
        bands = low | dict(zip((29, 30, 31), top))
        figures = crossings.ring_figures(crossings.ring_ranges(points(bands), 0.2, 0.5))
        assert figures["overlap_worst_code"] == worst
        upper, lower = bands[worst][1], bands[worst + 1][0]
        assert figures["overlap_min_pct"] == pytest.approx((upper - lower) / lower * 100)
    gap = crossings.ring_figures(crossings.ring_ranges(points({0: (3.0e9, 3.2e9), 1: (3.4e9, 3.6e9)}), 0.2, 0.5))
    assert gap["overlap_min_pct"] == pytest.approx(-0.2 / 3.4 * 100)


def test_ring_figures_swapped_limits_change_the_answer():
    bands = {30: (5.6e9, 6.2e9), 31: (5.9e9, 6.6e9)}
    straight = crossings.ring_figures(crossings.ring_ranges(points(bands), 0.2, 0.5))
    swapped = crossings.ring_figures(crossings.ring_ranges(points(bands), 0.5, 0.2))
    assert swapped["overlap_min_pct"] < 0 < straight["overlap_min_pct"]


def test_ring_figures_refuse_bad_input():
    with pytest.raises(ValueError):
        crossings.ring_ranges(points({0: (3e9, 3.2e9)})[:1], 0.2, 0.5)
    with pytest.raises(ValueError):
        crossings.ring_figures({})
    with pytest.raises(ValueError):
        crossings.ring_figures({0: (float("nan"), 3e9)})


# BIAS FIGURES

def test_bias_figures_known_answer():
    figures = crossings.bias_figures({"n_fin": -5.0e-6, "p_fin": 3.4e-6, "vmid": 0.345}, 0.70)
    assert figures["n_fin_ua"] == pytest.approx(5.0)
    assert figures["p_fin_ua"] == pytest.approx(3.4)
    assert figures["vmid_offset_mv"] == pytest.approx(-5.0)


def test_bias_figures_refuse_missing_or_wrong_sign():
    with pytest.raises(spice.SimulationError):
        crossings.bias_figures({"n_fin": -5e-6, "vmid": 0.35}, 0.70)
    with pytest.raises(spice.SimulationError):
        crossings.bias_figures({"n_fin": 5e-6, "p_fin": 3.4e-6, "vmid": 0.35}, 0.70)
    with pytest.raises(spice.SimulationError):
        crossings.bias_figures({"n_fin": -5e-6, "p_fin": -3.4e-6, "vmid": 0.35}, 0.70)


# SLOW RING

def ring_wave(frequency, vdd=0.7, stop=2.2e-9, ibn=0.35):
    t = np.linspace(0, stop, 4401)
    ph1 = vdd / 2 + vdd / 2 * np.sin(2 * np.pi * frequency * t)
    return np.column_stack([t, ph1, np.zeros_like(t), np.zeros_like(t), np.full_like(t, ibn)])


def test_slow_bound_known_answer():
    window = 2.2e-9 - 0.5e-9
    # 1.0 GHz gives rising crossings at 1 and 2 ns inside the window
    assert crossings.slow_bound(ring_wave(1.0e9), 0.7) == pytest.approx(3 / window, rel=1e-3)
    assert crossings.slow_bound(ring_wave(0.3e9), 0.7) == pytest.approx(1 / window, rel=1e-3)
    assert 1.2e9 < crossings.slow_bound(ring_wave(1.2e9), 0.7) < 3.0e9


def test_slow_bound_refuses_a_measurable_or_dead_ring():
    with pytest.raises(ValueError):
        crossings.slow_bound(ring_wave(3.0e9), 0.7)
    with pytest.raises(ValueError):
        crossings.slow_bound(ring_wave(1.0e9, ibn=0.02), 0.7)
    with pytest.raises(ValueError):
        crossings.slow_bound(ring_wave(1.0e9)[:5], 0.7)


def test_ring_range_with_slow_points():
    measured = points({0: (2.5e9, 2.8e9), 31: (6.3e9, 7.0e9)})
    assert crossings.ring_range(measured, {}, 0.2, 0.5) == {"f_high_ghz": pytest.approx(7.0),
                                                             "f_low_ghz": pytest.approx(2.5)}
    partial = [p for p in measured if not (p.code == 0 and p.vtune == 0.2)]
    figures = crossings.ring_range(partial, {(0, 0.2): 1.77e9}, 0.2, 0.5)
    assert figures == {"f_high_ghz": pytest.approx(7.0), "f_low_below_ghz": pytest.approx(1.77)}
    # a slow point at the high limit leaves the low figure measured
    assert crossings.ring_range(measured, {(1, 0.5): 1.77e9}, 0.2, 0.5)["f_low_ghz"] == pytest.approx(2.5)
    with pytest.raises(ValueError):
        crossings.ring_range([p for p in measured if p.vtune == 0.2], {}, 0.2, 0.5)
