import math

import numpy as np
import pytest

from crobit import ring_bench
from crobit.ring_bench import Point

V_LOW, V_HIGH = 0.17, 0.53


def geometric(step=1.05, fine=1.12, start=2.0e9):
    """Bands spaced by step, each tuning over fine, so every overlap is fine/step - 1."""
    return {code: (start * step**code, start * step**code * fine) for code in range(ring_bench.BANDS)}


# FIGURES

def test_figures_of_evenly_spaced_bands():
    ranges = geometric()
    result = ring_bench.figures(ranges, V_LOW, V_HIGH)
    assert result["f_low_ghz"] == pytest.approx(2.0)
    assert result["f_high_ghz"] == pytest.approx(2.0 * 1.05**31 * 1.12)
    assert result["overlap_min_pct"] == pytest.approx((1.12 / 1.05 - 1) * 100)
    slowest = min(code for code, (low, high) in ranges.items() if high >= 3.0e9)
    fastest = max(code for code, (low, high) in ranges.items() if low <= 6.0e9)
    assert result["kv_min_ghz_per_v"] == pytest.approx(ranges[slowest][0] * 0.12 / (V_HIGH - V_LOW) / 1e9)
    assert result["kv_max_ghz_per_v"] == pytest.approx(ranges[fastest][0] * 0.12 / (V_HIGH - V_LOW) / 1e9)


@pytest.mark.parametrize("narrow, wide", [(12, 16), (16, 12)])
def test_the_least_overlap_wins_in_either_order(narrow, wide):
    ranges = geometric()
    low, high = ranges[narrow]
    ranges[narrow] = (low, ranges[narrow + 1][0] * 1.02)
    low, high = ranges[wide]
    ranges[wide] = (low, ranges[wide + 1][0] * 1.04)
    result = ring_bench.figures(ranges, V_LOW, V_HIGH)
    assert result["overlap_min_pct"] == pytest.approx(2.0)
    assert result["overlap_worst_code"] == narrow


def test_a_gap_inside_the_window_is_negative():
    ranges = geometric()
    low, _ = ranges[14]
    ranges[14] = (low, ranges[15][0] * 0.97)
    assert ring_bench.figures(ranges, V_LOW, V_HIGH)["overlap_min_pct"] == pytest.approx(-3.0)


def test_a_gap_across_the_window_edge_counts():
    ranges = geometric()
    # band 8 tops out under 3.0 GHz and band 9 starts above it
    ranges[8] = (2.80e9, 2.98e9)
    ranges[9] = (3.02e9, 3.30e9)
    result = ring_bench.figures(ranges, V_LOW, V_HIGH)
    assert result["overlap_min_pct"] == pytest.approx((2.98 / 3.02 - 1) * 100)


def test_a_gap_above_the_window_is_ignored():
    ranges = geometric()
    top = max(code for code, (low, _) in ranges.items() if low <= 6.0e9)
    low, _ = ranges[top + 2]
    ranges[top + 2] = (low, ranges[top + 3][0] * 0.9)
    assert ring_bench.figures(ranges, V_LOW, V_HIGH)["overlap_min_pct"] == pytest.approx((1.12 / 1.05 - 1) * 100)


def test_figures_refuse_bad_input():
    ranges = geometric()
    with pytest.raises(ValueError):
        ring_bench.figures({code: value for code, value in ranges.items() if code != 7}, V_LOW, V_HIGH)
    with pytest.raises(ValueError):
        ring_bench.figures(ranges, V_HIGH, V_LOW)
    broken = dict(ranges)
    broken[3] = (math.nan, 3e9)
    with pytest.raises(ValueError):
        ring_bench.figures(broken, V_LOW, V_HIGH)
    with pytest.raises(ValueError):
        ring_bench.figures(geometric(start=8e9), V_LOW, V_HIGH)


def test_kv_of_the_band_that_holds_six_gigahertz():
    ranges = geometric()
    result = ring_bench.figures(ranges, V_LOW, V_HIGH)
    code = result["kv_6g_code"]
    low, high = ranges[code]
    assert low <= 6.0e9 <= high
    others = [c for c, (lo, hi) in ranges.items() if lo <= 6.0e9 <= hi and c != code]
    assert others and all(abs((lo + hi) / 2 - 6.0e9) > abs((low + high) / 2 - 6.0e9) for lo, hi in
                          (ranges[c] for c in others))
    assert result["kv_6g_ghz_per_v"] == pytest.approx((high - low) / (V_HIGH - V_LOW) / 1e9)


@pytest.mark.parametrize("codes", [(19, 20, 21), (21, 19, 20)])
def test_the_band_centred_on_six_gigahertz_wins_in_any_order(codes):
    # three bands hold 6.0 GHz; the one centred on it has neither the least nor the largest gain
    ranges = {code: (1.0e9 + 0.1e9 * code, 1.1e9 + 0.1e9 * code) for code in range(ring_bench.BANDS)}
    centred, narrow, wide = codes
    ranges[centred] = (5.8e9, 6.2e9)
    ranges[narrow] = (5.95e9, 6.15e9)
    ranges[wide] = (5.5e9, 6.3e9)
    assert ring_bench.top_band(ranges) == centred
    kv = ring_bench.figures(ranges, V_LOW, V_HIGH)["kv_6g_ghz_per_v"]
    assert kv == pytest.approx(0.4 / (V_HIGH - V_LOW))


def test_kv_range_counts_only_bands_that_hold_a_channel():
    ranges = geometric()
    # band 3 sits between two channels and holds neither
    ranges[3] = (3.05e9, 3.20e9)
    result = ring_bench.figures(ranges, V_LOW, V_HIGH)
    assert result["kv_min_ghz_per_v"] > 0.15 / (V_HIGH - V_LOW)


def test_kv_figures_in_gigahertz_per_volt():
    # every band tunes over 0.9 GHz across 0.36 V, so each Kv is 2.5 GHz/V
    ranges = {code: (2.5e9 + 0.15e9 * code, 3.4e9 + 0.15e9 * code) for code in range(ring_bench.BANDS)}
    result = ring_bench.figures(ranges, V_LOW, V_HIGH)
    for name in ("kv_6g_ghz_per_v", "kv_min_ghz_per_v", "kv_max_ghz_per_v"):
        assert result[name] == pytest.approx(2.5)


@pytest.mark.parametrize("steep, flat", [(10, 20), (20, 10)])
def test_kv_extremes_in_either_order(steep, flat):
    # every band tunes over 0.9 GHz except one steeper and one flatter band, both holding channels
    ranges = {code: (2.5e9 + 0.15e9 * code, 3.4e9 + 0.15e9 * code) for code in range(ring_bench.BANDS)}
    low, _ = ranges[steep]
    ranges[steep] = (low, low + 1.8e9)
    low, _ = ranges[flat]
    ranges[flat] = (low, low + 0.36e9)
    result = ring_bench.figures(ranges, V_LOW, V_HIGH)
    assert result["kv_max_ghz_per_v"] == pytest.approx(5.0)
    assert result["kv_min_ghz_per_v"] == pytest.approx(1.0)


def test_no_band_at_six_gigahertz_fails():
    ranges = geometric()
    for code, (low, high) in ranges.items():
        if low <= 6.0e9 <= high:
            ranges[code] = (low, 5.99e9) if low < 5.99e9 else (6.01e9, high)
    with pytest.raises(ValueError, match="6 GHz"):
        ring_bench.top_band(ranges)
    with pytest.raises(ValueError):
        ring_bench.figures(ranges, V_LOW, V_HIGH)


def test_band_ranges_need_both_limits():
    points = [Point(code, v, 1e9 * (code + 1) * (1 + v), 1e-3, 1e-4, 1e10, 1e10)
              for code in range(ring_bench.BANDS) for v in (V_LOW, V_HIGH)]
    ranges = ring_bench.band_ranges(points, V_LOW, V_HIGH)
    assert ranges[4] == pytest.approx((5e9 * (1 + V_LOW), 5e9 * (1 + V_HIGH)))
    with pytest.raises(ValueError):
        ring_bench.band_ranges(points[:-1], V_LOW, V_HIGH)


# WAVEFORMS

def sawtooth(t, period, rise_share, vdd=0.7):
    """Rises over rise_share of each period and falls over the rest, crossing vdd/2 once each way."""
    phase = np.mod(t, period) / period
    return np.where(phase < rise_share, phase / rise_share, (1 - phase) / (1 - rise_share)) * vdd


@pytest.mark.parametrize("rise_share", [0.2, 0.8])
def test_slopes_tell_the_edges_apart(rise_share):
    period, vdd = 200e-12, 0.7
    t = np.arange(0, 2e-9, 0.1e-12)
    rise, fall = ring_bench.slopes(t, sawtooth(t, period, rise_share), vdd / 2)
    assert rise == pytest.approx(vdd / (rise_share * period), rel=0.01)
    assert fall == pytest.approx(vdd / ((1 - rise_share) * period), rel=0.01)


def test_slopes_of_a_sine():
    frequency, amplitude = 5e9, 0.3
    t = np.arange(0, 2e-9, 0.1e-12)
    rise, fall = ring_bench.slopes(t, 0.35 + amplitude * np.sin(2 * np.pi * frequency * t), 0.35)
    assert rise == pytest.approx(amplitude * 2 * np.pi * frequency, rel=0.01)
    assert fall == pytest.approx(amplitude * 2 * np.pi * frequency, rel=0.01)


def transient(frequency=4e9, ring_current=-1.2e-3, buffer_current=-0.2e-3, ibn=0.37, vdd=0.7):
    t = np.arange(0, 3e-9, 1e-12)
    ph1 = vdd / 2 + 0.3 * np.sin(2 * np.pi * frequency * t)
    return np.column_stack([t, ph1, np.full_like(t, ring_current), np.full_like(t, buffer_current),
                            np.full_like(t, ibn)])


def test_point_measures_frequency_and_power():
    result = ring_bench.point(5, 0.3, transient(), 0.7)
    assert result.frequency == pytest.approx(4e9, rel=1e-3)
    assert result.ring_power == pytest.approx(0.84e-3, rel=1e-3)
    assert result.buffer_power == pytest.approx(0.14e-3, rel=1e-3)


def test_point_fails_when_the_bias_is_off():
    with pytest.raises(ValueError):
        ring_bench.point(5, 0.3, transient(ibn=0.0), 0.7)


def test_point_fails_on_a_flat_node():
    data = transient()
    data[:, 1] = 0.7
    with pytest.raises(ValueError):
        ring_bench.point(5, 0.3, data, 0.7)


# DRIFT AND BIAS SENSITIVITY

def chirp(rate_ppm_per_ns, frequency=6e9, stop=61e-9, centre=35e-9, vdd=0.7):
    """A sine whose frequency passes frequency at centre and moves by rate_ppm_per_ns throughout."""
    t = np.arange(0, stop, 1e-12)
    slope = frequency * rate_ppm_per_ns * 1e-6 / 1e-9
    phase = 2 * np.pi * (frequency * (t - centre) + slope * (t - centre) ** 2 / 2)
    return t, vdd / 2 + 0.3 * np.sin(phase)


@pytest.mark.parametrize("rate", [3.0, -1.2, 0.4])
def test_drift_of_a_chirp(rate):
    t, v = chirp(rate)
    assert ring_bench.drift(t, v, 0.35) == pytest.approx(rate, rel=0.02, abs=0.01)


def test_drift_of_a_steady_ring_is_nil():
    t, v = chirp(0.0)
    assert abs(ring_bench.drift(t, v, 0.35)) < 0.01


def test_drift_reads_only_its_window():
    # the frequency jumps by 2000 ppm at 5 ns, before the window opens
    t, v = chirp(1.0)
    early = t < 5e-9
    _, fast = chirp(1.0, frequency=6e9 * 1.002)
    v = np.where(early, fast, v)
    assert ring_bench.drift(t, v, 0.35) == pytest.approx(1.0, rel=0.02)


def test_drift_refuses_bad_input():
    t, v = chirp(1.0)
    with pytest.raises(ValueError):
        ring_bench.drift(t, v, 0.35, window=(60e-9, 10e-9))
    with pytest.raises(ValueError):
        ring_bench.drift(t[t < 40e-9], v[t < 40e-9], 0.35)
    with pytest.raises(ValueError):
        ring_bench.drift(t, np.full_like(t, 0.7), 0.35)
    broken = v.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        ring_bench.drift(t, broken, 0.35)


def test_sensitivity_in_gigahertz_per_volt():
    assert ring_bench.sensitivity(5.99e9, 6.01e9, 2e-3) == pytest.approx(5.0)
    assert ring_bench.sensitivity(6.01e9, 5.99e9, 2e-3) == pytest.approx(-5.0)
    assert ring_bench.sensitivity(5.99e9, 6.01e9, 1e-3) == pytest.approx(10.0)


@pytest.mark.parametrize("f_low, f_high, step", [(math.nan, 6e9, 2e-3), (0.0, 6e9, 2e-3), (5.99e9, 6.01e9, 0.0),
                                                 (5.99e9, 6.01e9, -2e-3)])
def test_sensitivity_refuses_bad_input(f_low, f_high, step):
    with pytest.raises(ValueError):
        ring_bench.sensitivity(f_low, f_high, step)


# START FROM ENABLE

def steady(frequency, stop=130e-9, vdd=0.7):
    t = np.arange(0, stop, 1e-12)
    return t, vdd / 2 + 0.3 * np.sin(2 * np.pi * frequency * t)


@pytest.mark.parametrize("offset", [100.0, -250.0])
def test_settling_in_ppm_of_the_final_frequency(offset):
    t, v = steady(6e9 * (1 + offset * 1e-6))
    assert ring_bench.settling(t, v, 0.35, 6e9) == pytest.approx(offset, abs=2.0)


def test_settling_reads_only_the_span_before_the_search():
    # 2000 ppm fast until 100 ns, then on frequency
    t, v = steady(6e9)
    _, fast = steady(6e9 * 1.002)
    v = np.where(t < 100e-9, fast, v)
    assert abs(ring_bench.settling(t, v, 0.35, 6e9)) < 2.0
    assert ring_bench.settling(t, v, 0.35, 6e9, at=99e-9) == pytest.approx(2000.0, abs=5.0)


def test_settling_refuses_bad_input():
    t, v = steady(6e9)
    with pytest.raises(ValueError):
        ring_bench.settling(t, v, 0.35, 0.0)
    with pytest.raises(ValueError):
        ring_bench.settling(t, v, 0.35, math.nan)
    with pytest.raises(ValueError):
        ring_bench.settling(t, v, 0.35, 6e9, span=-8e-9)
    with pytest.raises(ValueError):
        ring_bench.settling(t[t < 100e-9], v[t < 100e-9], 0.35, 6e9)
    with pytest.raises(ValueError):
        ring_bench.settling(t, np.full_like(t, 0.7), 0.35, 6e9)


# BIAS HINT

def test_body_hints_every_running_level_of_the_bias():
    levels = {"ibn": 0.368227, "xbias.quiet": 0.323048}
    text = ring_bench.body("", 0.35, bias_levels=levels)
    assert ".nodeset v(ibn)=0.368227 v(xbias.quiet)=0.323048" in text
    assert "v(ibn)=0.35 " not in text
    # a start from the disabled state keeps its own hint
    assert ".nodeset v(ibn)=0 v(xbias.core)=0" in ring_bench.body("", 0.35, bias_levels=levels, enable_at=1e-9)
    assert ".nodeset v(ibn)=0.35 v(ibp)=0.35 v(xbias.core)=0.35" in ring_bench.body("", 0.35)


def test_each_point_saves_exactly_the_vectors_that_it_writes():
    lines = ring_bench.control([(3, 0.3), (20, 0.35)], 0.7)
    saves = [line for line in lines if line.startswith("save ")]
    writes = [line for line in lines if line.startswith("wrdata ")]
    assert len(saves) == len(writes) == 2
    for save, write in zip(saves, writes):
        assert save.split()[1:] == write.split()[2:]
    for index, line in enumerate(lines):
        if line.startswith("tran "):
            assert lines[index - 1].startswith("save ")


def test_single_run_decks_keep_only_the_vectors_that_they_write(tmp_path, monkeypatch):
    from crobit import corners, spice
    made = []

    def deck(title, header, cells, body, control, folder, **options):
        made.append(control)
        return ""

    monkeypatch.setattr(spice, "deck", deck)
    monkeypatch.setattr(ring_bench, "body", lambda *args, **kwargs: "* ring")
    monkeypatch.setattr(ring_bench, "kit_cells", lambda lines, cells_text: "")
    cells = tmp_path / "rows.spice"
    cells.write_text("")
    ring_bench._single_deck(corners.corner("tt"), "header", cells, 29, 0.36, tmp_path, "gain", 0.0,
                            [(-2e-3, 6e-9, "bias_low"), (2e-3, 6e-9, "bias_high")])
    control = made[-1]
    saves = [k for k, line in enumerate(control) if line.startswith("save ")]
    trans = [k for k, line in enumerate(control) if line.startswith("tran ")]
    # one save line ahead of each transient, naming exactly what its wrdata writes
    assert len(saves) == len(trans) == 2 and all(t == s + 1 for s, t in zip(saves, trans))
    for name in ("bias_low", "bias_high"):
        line = next(line for line in control if line.startswith(f"wrdata {name}.dat "))
        assert line.split()[2:] == control[saves[0]].split()[1:] == ["v(ph1)", "v(ibn)"]
