import dataclasses
import json
import math
import os
import re
import signal
import types
from pathlib import Path

import numpy as np
import pytest

from benches import logic, model
from crobit import model_fit, split

VDD = 0.7
CASES = Path(__file__).parent / "cases"
FORM = model_fit.RingForm(2.6e9, 0.35, 1.0e9, -0.3e9, 0.1e9, (-6e-12, -13e-12, -29e-12, -60e-12, -120e-12))
STEERED = model_fit.RingForm(2.6e9, 0.35, -0.5e9, 0.0, 0.0, (-6e-12, -13e-12, -29e-12, -60e-12, -120e-12), ksteer=3.1e9,
                             vsteer=0.352, wsteer=0.11, tfix=30e-12)
LEVELS = (0.16, 0.25, 0.3, 0.35, 0.4, 0.45, 0.545)


def form_points(form, bands=(8, 28), levels=LEVELS, single=(0, 1, 2, 4, 16)):
    rows = [(b, v, float(form.frequency(b, v))) for b in bands for v in levels]
    return rows + [(b, 0.35, float(form.frequency(b, 0.35))) for b in single]


# RING FORM

def test_ring_form_recovers_a_known_ring():
    form, residual = model_fit.fit_ring_form(form_points(STEERED), 0.35)
    assert residual < 1e-7
    assert form.f0 == pytest.approx(STEERED.f0, rel=1e-6)
    assert form.periods == pytest.approx(STEERED.periods, rel=1e-4)
    assert form.tfix == pytest.approx(30e-12, rel=1e-3)
    assert (form.ksteer, form.vsteer, form.wsteer) == pytest.approx((3.1e9, 0.352, 0.11), rel=1e-3)
    for band in (7, 22, 29):
        assert form.gain(band, 0.37) == pytest.approx(STEERED.gain(band, 0.37), rel=1e-4)


def test_ring_form_band_arithmetic():
    # band 5 sets bits 0 and 2
    assert FORM.band_frequency(5) == pytest.approx(1 / (1 / 2.6e9 - 6e-12 - 29e-12))
    assert FORM.frequency(0, 0.45) == pytest.approx(2.6e9 + 1e8 - 0.3e7 + 0.1e6)
    # with no untuned part Kv scales with the band, so band 31 gains more per volt than band 0
    assert FORM.gain(31, 0.35) / FORM.gain(0, 0.35) == pytest.approx(FORM.band_frequency(31) / 2.6e9)
    assert "tb4=-1.200000e-10" in FORM.parameters() and "f0=2.600000000e+09" in FORM.parameters()
    assert "tfix=3.000000e-11" in STEERED.parameters() and "wsteer=0.110000" in STEERED.parameters()


def test_untuned_part_lowers_kv_over_frequency_on_fast_bands():
    fast, slow = STEERED.band_frequency(31), STEERED.band_frequency(0)
    relative = (STEERED.gain(31, 0.35) / fast) / (STEERED.gain(0, 0.35) / slow)
    assert relative == pytest.approx((1 - 30e-12 * fast) / (1 - 30e-12 * slow), rel=1e-9)
    # with the tanh centred on v0 and no untuned part, band 0 gains kv + ksteer there
    centred = dataclasses.replace(STEERED, vsteer=0.35, tfix=0.0)
    assert centred.gain(0, 0.35) == pytest.approx(-0.5e9 + 3.1e9, rel=1e-12)
    assert centred.frequency(0, 0.35) == pytest.approx(2.6e9, rel=1e-12)


@pytest.mark.parametrize("band", [0, 13, 31])
def test_ring_form_gain_is_the_slope_of_its_frequency(band):
    for v in (0.2, 0.35, 0.41, 0.5):
        slope = (STEERED.frequency(band, v + 1e-6) - STEERED.frequency(band, v - 1e-6)) / 2e-6
        assert STEERED.gain(band, v) == pytest.approx(slope, rel=1e-6)


def test_ring_form_fits_the_measured_tt_points():
    rows = np.loadtxt(CASES / "model_ring_points_tt.csv", delimiter=",", skiprows=1)
    form, residual = model_fit.fit_ring_form(rows, 0.35)
    assert residual < 0.01
    assert form.f0 == pytest.approx(2.61e9, rel=0.01)
    # the transistor pair about the 6.0 GHz lock point, 5 mV each side of it, in the same run
    v = model_fit.vtune_for(form, 29, 6e9, (0.16, 0.545))
    assert v == pytest.approx(0.368, abs=0.005)
    assert float(form.gain(29, v)) == pytest.approx(4.61e9, rel=0.05)


@pytest.mark.parametrize("points", [
    form_points(STEERED, bands=(8, 12), single=(0, 1, 2, 4)),
    [row for row in form_points(STEERED) if row[0] != 0],
    form_points(STEERED, levels=(0.35,)),
    form_points(STEERED, bands=(8,)),
    form_points(STEERED, levels=(0.16, 0.35, 0.545)),
    [(b, v, -f) for b, v, f in form_points(STEERED)],
    [(b, v, math.nan) for b, v, f in form_points(STEERED)],
    [(b + 0.5, v, f) for b, v, f in form_points(STEERED)],
])
def test_ring_form_refuses_incomplete_or_garbled_points(points):
    with pytest.raises(ValueError):
        model_fit.fit_ring_form(points, 0.35)


def test_band_fit_is_the_band_linearised_at_the_lock_point():
    shape = model_fit.Shape(0.5, 0.4, 2.0, VDD)
    fit = STEERED.band_fit(31, shape, 0.38)
    assert isinstance(fit, split.RingFit)
    assert fit.f0 == pytest.approx(float(STEERED.frequency(31, 0.38)))
    assert fit.v0 == 0.38 and fit.kv2 == 0.0 and fit.kv3 == 0.0
    assert fit.gain(0.38) == pytest.approx(float(STEERED.gain(31, 0.38)))
    assert fit.sharp / math.tanh(fit.sharp) == pytest.approx(2.0, rel=1e-6)


# GAIN AT THE LOCK POINT

def test_gain_error_of_a_pair_in_both_orders():
    pair = [(29, v, float(STEERED.frequency(29, v))) for v in (0.365, 0.375)]
    measured, modelled, error = model_fit.gain_error(pair, STEERED)
    assert measured == pytest.approx(float(STEERED.gain(29, 0.37)), rel=1e-3)
    assert abs(error) < 1e-3
    assert model_fit.gain_error(pair[::-1], STEERED) == pytest.approx((measured, modelled, error))
    # a transistor ring with twice the gain shows the form 50% low
    double = [(29, 0.365, pair[0][2]), (29, 0.375, pair[0][2] + 2 * (pair[1][2] - pair[0][2]))]
    assert model_fit.gain_error(double, STEERED)[2] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("pair", [
    [(29, 0.365, 6.0e9)],
    [(29, 0.365, 6.0e9), (28, 0.375, 6.05e9)],
    [(29, 0.37, 6.0e9), (29, 0.37, 6.05e9)],
    [(29, 0.365, 6.05e9), (29, 0.375, 6.0e9)],
    [(29, 0.365, 6.0e9), (29, 0.375, math.nan)],
    [(29.5, 0.365, 6.0e9), (29.5, 0.375, 6.05e9)],
])
def test_gain_error_refuses_a_garbled_pair(pair):
    with pytest.raises(ValueError):
        model_fit.gain_error(pair, STEERED)


# WAVEFORM

def test_waveform_of_a_sine_and_a_steep_wave():
    t = np.linspace(0, 2e-9, 20001)
    sine = 0.3 + 0.2 * np.sin(2 * math.pi * 5e9 * t)
    shape, frequency = model_fit.waveform(t, sine, VDD)
    assert frequency == pytest.approx(5e9, rel=1e-4)
    assert shape.middle * VDD == pytest.approx(0.3, abs=1e-4)
    assert shape.swing * VDD == pytest.approx(0.2, rel=1e-3)
    assert shape.steepness == pytest.approx(1.0, rel=1e-3)
    steep = 0.3 + 0.2 * np.tanh(3 * np.sin(2 * math.pi * 5e9 * t)) / math.tanh(3)
    shape, _ = model_fit.waveform(t, steep, VDD)
    assert shape.steepness == pytest.approx(3 / math.tanh(3), rel=2e-3)


@pytest.mark.parametrize("v", [np.full(1000, 0.3), np.linspace(0, 0.7, 1000), np.r_[np.zeros(999), math.nan]])
def test_waveform_refuses_a_node_that_does_not_oscillate(v):
    with pytest.raises(ValueError):
        model_fit.waveform(np.linspace(0, 1e-9, 1000), v, VDD)


# BAND SEARCH AND TUNING

def linear_ring(code):
    return 3.0e9 + 0.1e9 * code


@pytest.mark.parametrize("target, band", [(3.0e9, 0), (3.26e9, 3), (3.24e9, 2), (6.1e9, 31), (4.5e9, 15),
                                          (9.0e9, 31)])
def test_search_keeps_the_nearest_band(target, band):
    assert model_fit.search_band(linear_ring, target) == band


def test_search_keeps_the_slower_band_on_a_tie():
    assert model_fit.search_band(linear_ring, 3.25e9) == 2


def test_search_follows_the_fitted_form():
    for ndiv in model_fit.CHANNELS:
        band = model_fit.search_band(FORM.band_frequency, ndiv * 250e6)
        nearest = min(range(32), key=lambda b: abs(FORM.band_frequency(b) - ndiv * 250e6))
        assert band == nearest


def test_vtune_for_a_target_and_outside_the_band():
    v = model_fit.vtune_for(FORM, 0, 2.7e9, (0.16, 0.545))
    assert float(FORM.frequency(0, v)) == pytest.approx(2.7e9, rel=1e-9)
    assert model_fit.vtune_for(FORM, 0, 2.7e9, (0.545, 0.16)) == pytest.approx(v)
    with pytest.raises(ValueError):
        model_fit.vtune_for(FORM, 0, 3.5e9, (0.16, 0.545))


# TRANSCONDUCTOR

def test_rtl_table_matches_the_logic_bench():
    table = model_fit.rtl_gm_table()
    assert table == {band: logic.gm_table(band) for band in range(32)}


RTL = """function automatic logic [3:0] gm_code_of(input logic [4:0] code);
    case (code)
        5'd0, 5'd1: return 4'd9;
        5'd2: return 4'd8;
        default: return 4'd3;
    endcase
endfunction"""


def test_rtl_table_reads_a_short_case():
    table = model_fit.rtl_gm_table(RTL)
    assert (table[0], table[1], table[2], table[3], table[31]) == (9, 9, 8, 3, 3)


@pytest.mark.parametrize("text", ["module x; endmodule", RTL.replace("default: return 4'd3;", ""),
                                  RTL.replace("5'd2:", "5'd1:"), RTL.replace("4'd8", "4'd0")])
def test_rtl_table_refuses_a_garbled_case(text):
    with pytest.raises(ValueError):
        model_fit.rtl_gm_table(text)


def test_kcp_checks():
    assert model_fit.check_kcp({6: 3e-6, 7: 3.7e-6, 8: 3.7e-6}, [8, 6, 7]) == {6: 3e-6, 7: 3.7e-6, 8: 3.7e-6}
    for table in ({6: 3e-6, 7: 3.7e-6}, {6: 3e-6, 7: -3.7e-6, 8: 4e-6}, {6: 3e-6, 7: math.nan, 8: 4e-6}):
        with pytest.raises(ValueError):
            model_fit.check_kcp(table, [6, 7, 8])


def test_needed_codes_cover_both_neighbours():
    table = {band: 12 - band // 5 for band in range(32)}
    codes = model_fit.needed_codes(FORM, table, channels=(24,))
    band = model_fit.search_band(FORM.band_frequency, 6e9)
    assert codes == sorted({table[b] for b in (band - 1, band, band + 1) if b < 32})


def test_model_gm_opens_for_the_high_phase_less_the_pulse():
    assert model_fit.window_duty() == pytest.approx((2e-9 - 30e-12) / 4e-9)
    assert model_fit.model_gm(3e-6) == pytest.approx(3e-6 * 4e-9 / 1.97e-9)


class Transfer:
    def __init__(self, low, high):
        self.range_low, self.range_high = low, high


def test_linear_range_takes_the_smaller_side_in_both_orders():
    assert model_fit.linear_range(Transfer(0.30, 0.21)) == 0.21
    assert model_fit.linear_range(Transfer(0.21, 0.30)) == 0.21
    for low, high in ((0.0, 0.2), (0.2, math.nan), (-0.1, 0.2)):
        with pytest.raises(ValueError):
            model_fit.linear_range(Transfer(low, high))


# PUMP AND LEAKAGE

def test_pump_fit_recovers_a_straight_table():
    currents = {code: (80e-6 + 17e-6 * code, 80e-6 + 17e-6 * code) for code in range(4)}
    fit = model_fit.fit_pump(currents, {"up": 30e-12, "dn": 50e-12}, {"up": 70e-12, "dn": 90e-12},
                             {"up": 400e-12, "dn": 300e-12})
    assert (fit.ibase, fit.istep) == pytest.approx((80e-6, 17e-6))
    assert (fit.zone, fit.narrow, fit.wide) == pytest.approx((40e-12, 80e-12, 350e-12))
    assert "zone=4.0000e-11" in fit.parameters() and "istep=1.700000e-05" in fit.parameters()


@pytest.mark.parametrize("currents, zone", [
    ({code: (80e-6, 80e-6) for code in range(3)}, {"up": 40e-12, "dn": 40e-12}),
    ({code: (-80e-6, 80e-6) for code in range(4)}, {"up": 40e-12, "dn": 40e-12}),
    ({code: (80e-6, 80e-6) for code in range(4)}, {"up": 40e-12}),
    ({code: (80e-6, 80e-6) for code in range(4)}, {"up": 90e-12, "dn": 90e-12}),
])
def test_pump_fit_refuses_missing_or_misordered_values(currents, zone):
    with pytest.raises(ValueError):
        model_fit.fit_pump(currents, zone, {"up": 80e-12, "dn": 80e-12}, {"up": 350e-12, "dn": 350e-12})


def test_dead_zone_from_two_comparisons_a_side():
    errors = [60e-12, 100e-12, -60e-12, -100e-12]
    charges = [80e-6 * (60e-12 - 35e-12), 80e-6 * (100e-12 - 35e-12), -90e-6 * (60e-12 - 45e-12),
               -90e-6 * (100e-12 - 45e-12)]
    zone = model_fit.dead_zone_from_charges(errors, charges)
    assert zone == pytest.approx({"up": 35e-12, "dn": 45e-12})
    # the comparisons may come in any order
    order = [3, 0, 2, 1]
    assert model_fit.dead_zone_from_charges([errors[k] for k in order], [charges[k] for k in order]) == zone


@pytest.mark.parametrize("errors, charges", [
    ([60e-12, 100e-12, -60e-12, -100e-12], [2e-15, 5e-15, 2e-15, 5e-15]),  # dn side of the wrong sign
    ([60e-12, 100e-12, -60e-12, -100e-12], [5e-15, 2e-15, -2e-15, -5e-15]),  # up side shrinking
    ([60e-12, 60e-12, -60e-12, -100e-12], [2e-15, 2e-15, -2e-15, -5e-15]),
    ([60e-12, 100e-12, -60e-12], [2e-15, 5e-15, -2e-15]),
    ([60e-12, 100e-12, -60e-12, -100e-12], [2e-15, 5e-15, -2e-15, math.nan]),
])
def test_dead_zone_refuses_swapped_or_missing_comparisons(errors, charges):
    with pytest.raises(ValueError):
        model_fit.dead_zone_from_charges(errors, charges)


def test_dead_zone_at_a_fast_corner_reads_zero():
    # a dn line through (60 ps, 8.01 fC) and (100 ps, 13.17 fC) crosses zero 2.2 ps below zero error
    errors = [60e-12, 100e-12, -60e-12, -100e-12]
    slope = (13.165e-15 - 8.012e-15) / 40e-12
    charges = [7.146e-15, 12.028e-15, -8.012e-15, -13.165e-15]
    zone = model_fit.dead_zone_from_charges(errors, charges)
    assert zone["dn"] == 0.0 and zone["up"] == pytest.approx(60e-12 - 7.146e-15 / (4.882e-15 / 40e-12), rel=1e-6)
    assert 60e-12 - 8.012e-15 / slope == pytest.approx(-2.2e-12, abs=0.1e-12)
    fit = model_fit.fit_pump({code: (80e-6, 80e-6) for code in range(4)}, {"up": 0.0, "dn": 0.0},
                             {"up": 80e-12, "dn": 80e-12}, {"up": 350e-12, "dn": 350e-12})
    assert fit.zone == 0.0
    # a line that crosses well below zero error means charge without an error, and fails
    with pytest.raises(ValueError):
        model_fit.dead_zone_from_charges(errors, [7.146e-15, 12.028e-15, -9.0e-15, -13.165e-15])
    with pytest.raises(ValueError):
        model_fit.fit_pump({code: (80e-6, 80e-6) for code in range(4)}, {"up": -2e-12, "dn": 0.0},
                           {"up": 80e-12, "dn": 80e-12}, {"up": 350e-12, "dn": 350e-12})


def zone_passes(zones, current=80e-6):
    """Charges of one deck of passes over ZONE_ERRORS, each pass with its own (up, dn) zone."""
    out = []
    for up, dn in zones:
        out += [current * (60e-12 - up), current * (100e-12 - up), -current * (60e-12 - dn),
                -current * (100e-12 - dn)]
    return out


def test_settled_dead_zone_takes_the_last_pass():
    errors = model_fit.ZONE_ERRORS * 4
    # the first pass reads a zone twice as wide, as at tt
    charges = zone_passes([(39.3e-12, 17e-12), (20.5e-12, 8.5e-12), (19.4e-12, 8.2e-12), (19.3e-12, 8.2e-12)])
    assert model_fit.settled_dead_zone(errors, charges, passes=4) == pytest.approx({"up": 19.3e-12, "dn": 8.2e-12})
    assert model_fit.settled_dead_zone(errors[4:], charges[4:], passes=3) == pytest.approx(
        {"up": 19.3e-12, "dn": 8.2e-12})


@pytest.mark.parametrize("errors, charges", [
    (model_fit.ZONE_ERRORS * 4, zone_passes([(40e-12, 17e-12), (30e-12, 12e-12), (25e-12, 10e-12),
                                             (19.3e-12, 8.2e-12)])),
    (model_fit.ZONE_ERRORS * 4, zone_passes([(40e-12, 17e-12), (30e-12, 12e-12), (19.3e-12, 10e-12),
                                             (19.3e-12, 8.2e-12)])),
    (model_fit.ZONE_ERRORS * 3 + model_fit.ZONE_ERRORS[::-1], zone_passes([(20e-12, 8e-12)] * 4)),
    (model_fit.ZONE_ERRORS * 4, zone_passes([(20e-12, 8e-12)] * 4)[:-1]),
    (model_fit.ZONE_ERRORS, zone_passes([(20e-12, 8e-12)])),
])
def test_settled_dead_zone_refuses_an_unsettled_or_garbled_run(errors, charges):
    with pytest.raises(ValueError):
        model_fit.settled_dead_zone(errors, charges, passes=4)


def test_leakage_signs():
    # the pump drives into vtune and offsets what the other blocks draw
    assert model_fit.vtune_leakage(10e-9, 5e-9, 1e-9, 4e-9) == pytest.approx(12e-9)
    assert model_fit.vtune_leakage(0, 0, 0, 4e-9) == pytest.approx(-4e-9)
    with pytest.raises(ValueError):
        model_fit.vtune_leakage(math.inf, 0, 0, 0)


# RUN FIGURES

def test_lock_time_from_release():
    edges = 2e-9 + 4e-9 * np.arange(10)
    locked = np.array([0, 0, 0, 0, 0, 0, 1, 1, 0, 1])
    assert model_fit.lock_time(locked, edges, 16e-9) == pytest.approx(26e-9 - 16e-9)
    assert model_fit.lock_time(np.zeros(10), edges, 16e-9) == math.inf
    # a status still showing lock before the release does not count
    assert model_fit.lock_time(np.array([1, 1, 0, 0, 0, 0, 0, 0, 1, 0]), edges, 16e-9) == pytest.approx(18e-9)


@pytest.mark.parametrize("locked, edges, release", [(np.zeros(5), 4e-9 * np.arange(6), 1e-9),
                                                    (np.zeros(5), 4e-9 * np.arange(5), 30e-9),
                                                    (np.zeros(0), np.zeros(0), 0.0)])
def test_lock_time_refuses_a_garbled_record(locked, edges, release):
    with pytest.raises(ValueError):
        model_fit.lock_time(locked, edges, release)


def test_worst_picks_in_both_orders_and_fails_on_a_channel_that_never_locked():
    assert model_fit.worst_of({12: 2.1e-6, 24: 2.8e-6}, "max") == (24, 2.8e-6)
    assert model_fit.worst_of({12: 2.8e-6, 24: 2.1e-6}, "max") == (12, 2.8e-6)
    assert model_fit.worst_of({12: 5e6, 24: 9e6}, "min") == (12, 5e6)
    assert model_fit.worst_of({12: 9e6, 24: 5e6}, "min") == (24, 5e6)
    with pytest.raises(ValueError):
        model_fit.worst_of({12: 2.1e-6, 24: math.inf}, "max")
    with pytest.raises(ValueError):
        model_fit.worst_of({}, "max")


# LOCK DECK

def fits():
    shape = model_fit.Shape(0.5, 0.45, 2.0, VDD)
    pump = model_fit.PumpFit(80e-6, 17e-6, 40e-12, 80e-12, 350e-12)
    return model.Fits((0.16, 0.545), FORM, 0.001, [(3e9, shape), (6e9, shape)],
                      {2: 1.1e-6, 3: 1.6e-6, 4: 1.9e-6, 5: 2.4e-6, 6: 3e-6},
                      model_fit.rtl_gm_table(), 0.2, 6, pump, 20e-9, {})


def test_lock_deck_places_every_fitted_block_once(tmp_path):
    from crobit import corners
    case = logic.Case("lock_n24", ndiv=24, cycles=20)
    edges = logic.reference_edges(case)
    text, band = model.lock_body(case, corners.corner("tt"), tmp_path / "x.so", tmp_path / "program.txt", edges,
                                 fits())
    assert band == model_fit.search_band(FORM.band_frequency, 6e9)
    assert text.count("crobit_gm_table_beh") == 1 and "crobit_gm_beh" not in text
    assert f"k3={1.6e-6 / model_fit.window_duty():.6e}" in text and "k12=0.000000e+00" in text
    assert "tb4=-1.200000e-10" in text and "zone=4.0000e-11" in text
    assert "ileak vtune vss dc 2.000000e-08" in text


def test_lock_deck_refuses_a_bench_deck_it_does_not_recognise(tmp_path, monkeypatch):
    from crobit import corners
    monkeypatch.setattr(logic, "body", lambda *args: "xring a b c\n")
    case = logic.Case("lock_n24", ndiv=24, cycles=20)
    with pytest.raises(RuntimeError):
        model.lock_body(case, corners.corner("tt"), tmp_path / "x.so", tmp_path / "p.txt",
                        logic.reference_edges(case), fits())


def test_ring_points_carry_the_fit_and_stay_inside_the_limits():
    points = model.ring_points((0.16, 0.545), VDD)
    assert sorted({v for b, v in points if b == 28}) == pytest.approx([0.16, 0.25, 0.3, 0.35, 0.4, 0.45, 0.545])
    form, _ = model_fit.fit_ring_form([(b, v, float(STEERED.frequency(b, v))) for b, v in points], 0.35)
    assert form.gain(29, 0.37) == pytest.approx(STEERED.gain(29, 0.37), rel=1e-3)
    # a narrow range keeps only the levels inside it
    narrow = model.ring_points((0.27, 0.43), VDD)
    assert sorted({v for b, v in narrow if b == 8}) == pytest.approx([0.27, 0.3, 0.35, 0.4, 0.43])


def test_jitter_refuses_an_estimate_that_is_not_a_number(monkeypatch, tmp_path):
    from crobit import corners, jitter

    class Estimate:
        jitter_ps = math.nan

    monkeypatch.setattr(jitter, "estimate", lambda *args, **kwargs: Estimate())
    channel = {"kpd": 0.8, "kcp": 3e-6, "kv_hz": 2.3e9, "band": 29, "vtune": 0.37, "gm_code": 6}
    with pytest.raises(RuntimeError):
        model.jitter(corners.corner("tt"), tmp_path, tmp_path / "h", tmp_path / "c", fits(), channel)


def test_channel_loop_at_6ghz():
    from crobit import corners
    corner = corners.corner("tt")
    loop = model.channel_loop(fits(), 24, corner)
    assert loop["band"] == model_fit.search_band(FORM.band_frequency, 6e9)
    assert float(FORM.frequency(loop["band"], loop["vtune"])) == pytest.approx(6e9, rel=1e-9)
    assert loop["kv_hz"] == pytest.approx(float(FORM.gain(loop["band"], loop["vtune"])), rel=1e-9)
    assert loop["fit"].f0 == pytest.approx(6e9) and loop["fit"].kv2 == 0.0
    # Kpd is the rising slope at the crossing over 2πf: half swing times vdd times the steepness
    assert loop["kpd"] == pytest.approx(0.45 * corner.vdd * 2.0, rel=1e-6)
    assert loop["kcp"] == fits().kcp[loop["gm_code"]]



# DECKS OF SEVERAL CHANNELS

def test_channel_lines_keep_every_loop_apart():
    from crobit import corners
    corner = corners.corner("tt")
    loops = {ndiv: model.channel_loop(fits(), ndiv, corner) for ndiv in (12, 24)}
    text = model.loops_body(corner, "vref ref_source 0 0", loops, 0.2, {12: 0.25}, True)
    lines = text.split("\n")
    for ndiv in (12, 24):
        own = [line for line in lines if f"_n{ndiv}" in line]
        assert [line.split()[0] for line in own] == [f"{name}_n{ndiv}" for name in model.LOOP_BLOCKS] + [".ic"]
        assert f"ph1_n{ndiv} vs_n{ndiv} vr_n{ndiv} gate_n{ndiv}" in text
        assert f"v(xfilter_n{ndiv}.nc1)=" in text and f"v(vtune_n{ndiv})=" in text
    assert "phase0=0.250000000" in lines[[line.split()[0] for line in lines].index("xring_n12")]
    # supplies and reference stay shared
    assert text.count("vdd vss") == 6 and "ref ph1_n12" in text
    assert not any(node in text.split() for node in model.LOOP_NODES)
    # the loops keep one code and no preset, so they place the lean blocks
    assert text.count("crobit_gm_fixed_beh") == 2 and text.count("crobit_filter_rc_beh") == 2
    assert "crobit_gm_beh" not in text and "crobit_filter_beh" not in text


@pytest.mark.parametrize("ndiv, periods", [(12, 1), (18, 1), (24, 1)])
def test_fine_span_holds_whole_ring_periods_past_the_least(ndiv, periods):
    frequency = ndiv * model.F_REF
    after = model.fine_after(frequency)
    span = (model.FINE_BEFORE + after) * frequency
    assert span == pytest.approx(periods, abs=1e-9)
    assert after >= model.FINE_AFTER
    # 6.0 GHz: 30 ps before and 136.67 ps after the edge make one 166.67 ps period
    assert model.fine_after(6e9) == pytest.approx(136.667e-12, abs=0.01e-12)


def test_fine_span_grows_by_a_period_when_one_is_too_short():
    assert model.fine_after(10e9, before=30e-12, least=100e-12) == pytest.approx(170e-12, rel=1e-9)
    assert model.fine_after(10e9, before=30e-12, least=70e-12) == pytest.approx(70e-12, rel=1e-9)


@pytest.mark.parametrize("frequency, before, least", [(0.0, 30e-12, 1e-10), (-6e9, 30e-12, 1e-10),
                                                      (float("nan"), 30e-12, 1e-10), (6e9, -1e-12, 1e-10),
                                                      (6e9, 30e-12, 0.0)])
def test_fine_span_refuses_a_garbled_input(frequency, before, least):
    with pytest.raises(ValueError):
        model.fine_after(frequency, before, least)


def test_step_loops_place_the_ring_with_its_step_bound_and_no_pull():
    from crobit import corners
    corner = corners.corner("tt")
    loop = {24: model.channel_loop(fits(), 24, corner)}
    bound = {"fine_step": 2e-12, "fine_edge": 2e-9, "fine_every": 2e-9, "fine_before": 30e-12,
             "fine_after": model.fine_after(6e9)}
    plain = model.loops_body(corner, "vref ref_source 0 0", loop, 0.2, {24: 0.25}, True)
    text = model.loops_body(corner, "vref ref_source 0 0", loop, 0.2, {24: 0.25}, True, bound)
    ring = [line for line in text.split("\n") if line.startswith("nring_n24 ")]
    assert len(ring) == 1 and "xring" not in text
    nodes = ring[0].split(" crobit_ring_va ")[0].split()[1:]
    assert nodes == ["vdd", "vss", "vtune_n24", "vss", "vss", "vss", "vss", "vss", "ph0_n24", "ph1_n24", "ph2_n24",
                     "phx_n24", "xsspd_n24.trk"]
    assert "fine_step=2.000e-12 fine_edge=2.000000e-09 fine_every=2.000000e-09 fine_before=3.000000e-11" in ring[0]
    assert "fine_after=1.366666667e-10" in ring[0]
    assert not re.search(r"\b(loss|kick|kick_last)=", ring[0])
    # the ring's own parameters and every other line are those of the plain loop
    plain_ring = next(line for line in plain.split("\n") if line.startswith("xring_n24 "))
    assert plain_ring.split(" crobit_ring_beh ")[1] in ring[0]
    assert [line for line in plain.split("\n") if not line.startswith("xring")] == \
        [line for line in text.split("\n") if not line.startswith("nring")]


def test_step_bound_refuses_a_ring_line_it_does_not_recognise():
    bound = {"fine_step": 2e-12, "fine_edge": 2e-9, "fine_every": 2e-9, "fine_before": 30e-12, "fine_after": 1e-10}
    with pytest.raises(RuntimeError):
        model.bounded_ring("xring vdd vss vtune ph0 ph1 crobit_ring_beh f0=1e9", **bound)
    line = "xring vdd vss vtune vss vss vss vss vss vss ph0 ph1 ph2 phx crobit_ring_beh f0=1e9"
    with pytest.raises(ValueError):
        model.bounded_ring(line, **dict(bound, fine_step=0.0))


def test_an_open_loop_gets_no_transconductor_current():
    from crobit import corners
    corner = corners.corner("tt")
    loop = {24: model.channel_loop(fits(), 24, corner)}
    closed = model.loops_body(corner, "vref ref_source 0 0", loop, 0.2, {}, True)
    opened = model.loops_body(corner, "vref ref_source 0 0", loop, 0.2, {}, False)
    gm = f"gm={model_fit.model_gm(loop[24]['kcp']):.6e}"
    assert gm in closed and gm not in opened and "gm=0.000000e+00" in opened


# STEP OF ONE CHANNEL

def step_errors(cycles, excursion=0.0):
    """Sampling errors of a loop that follows a reference step with a first-order response of 20 cycles."""
    k = np.arange(cycles - model.STEP_LEAD)
    after = model.PHASE_STEP * np.exp(-(k + 1) / 20.0)
    errors = np.concatenate([np.full(model.STEP_LEAD, -0.3e-12), -0.3e-12 + after])
    errors[model.STEP_LEAD + 5] += excursion
    return errors


def test_channel_step_reads_the_response_of_its_own_samples():
    from crobit import corners
    loop = model.channel_loop(fits(), 24, corners.corner("tt"))
    cycles = model.STEP_LEAD + model.STEP_CYCLES
    found = model.channel_step(loop, step_errors(cycles), cycles)
    # one pole at exp(-1/20) a cycle: -3 dB near 1/(2π·20 cycles) = 2.0 MHz
    assert found.bandwidth == pytest.approx(-math.log(math.exp(-1 / 20)) / (2 * math.pi * model.T_REF), rel=0.05)
    assert found.peaking == pytest.approx(0.0, abs=0.05)


def test_channel_step_fails_on_a_missing_sample_or_a_lost_lock():
    from crobit import corners
    loop = model.channel_loop(fits(), 24, corners.corner("tt"))
    cycles = model.STEP_LEAD + model.STEP_CYCLES
    with pytest.raises(model.spice.SimulationError):
        model.channel_step(loop, step_errors(cycles)[:-1], cycles)
    with pytest.raises(model.spice.SimulationError):
        model.channel_step(loop, step_errors(cycles, excursion=0.2 / 6e9), cycles)


def test_only_the_stop_condition_passes_as_no_error():
    assert model.run_errors("doAnalyses: pause requested\ntran simulation interrupted\n") == []
    assert model.run_errors("doAnalyses: pause requested\nTimestep too small; time = 1e-9\n") == [
        "Timestep too small; time = 1e-9"]
    assert model.run_errors("doAnalyses: iteration limit reached\n") == ["doAnalyses: iteration limit reached"]


def test_aperture_reads_the_offset_of_the_held_level():
    from crobit import split
    fit = split.RingFit(6e9, 0.35, 2e9, 0.0, 0.0, 0.6, 0.4, 3.0)
    vdd, sample = 0.7, 2.03e-9

    def level_at(offset):
        angle = 2 * math.pi * fit.f0 * offset
        return (fit.middle + fit.swing * math.tanh(fit.sharp * math.sin(angle)) / math.tanh(fit.sharp)) * vdd

    for offset in (0.3e-12, -0.45e-12):
        assert model.aperture(sample, level_at(offset), fit, vdd) == pytest.approx(offset, abs=2e-15)
    assert model.aperture(sample, fit.middle * vdd, fit, vdd) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(model.spice.SimulationError):
        model.aperture(sample, 0.69, fit, vdd)


# RING GAIN PAIRS

def test_ring_gain_reruns_the_partner_of_a_retried_point_from_the_same_start(monkeypatch, tmp_path):
    from benches import model
    from crobit import ring_bench

    loops = {12: {"band": 3, "vtune": 0.30}, 18: {"band": 20, "vtune": 0.35}, 24: {"band": 28, "vtune": 0.33}}
    monkeypatch.setattr(model, "channel_loop", lambda fits, ndiv, corner: loops[ndiv])
    monkeypatch.setattr(model, "GAIN_CHANNELS", (12, 18, 24))
    calls = []

    levels = {"ibn": 0.31}

    def sweep(corner, folder, header, cells, points, name="tuning", divider_cell=False, start="0.1", bias_hint=False,
              bias_levels=None):
        assert bias_hint and bias_levels is levels
        calls.append((Path(folder).name, list(points), start))
        if len(calls) == 1:
            # the first point of N = 18 had its operating point fail and ran from the other start
            (Path(folder) / "gain_retry002.log").write_text("")
        offsets = [1e7 if start == "0.1" or (len(calls) == 1 and k == 2) else 0.0 for k in range(len(points))]
        return [ring_bench.Point(code, vtune, 1e9 * vtune + offset, *([0.0] * 4))
                for (code, vtune), offset in zip(points, offsets)]

    monkeypatch.setattr(ring_bench, "sweep", sweep)

    class Form:
        def gain(self, band, vtune):
            return 1e9

    found = model.ring_gain(None, tmp_path, None, None, types.SimpleNamespace(form=Form()), levels)
    assert calls[1] == ("partner003", [(20, 0.35 + model.GAIN_STEP)], "0.1")
    assert len(calls) == 2
    for ndiv in (12, 18, 24):
        assert found[ndiv][2] == pytest.approx(1e9, rel=1e-9)


# WORKERS

def fake_kind(corner, folder, header, cells, job):
    if job.get("action") == "fail":
        raise model.spice.SimulationError("the block run failed")
    if job.get("action") == "kill":
        os.kill(os.getpid(), signal.SIGKILL)
    if job.get("action") == "garble":
        (Path(folder) / model.RESULT).write_text('{"result": 3')
        os._exit(0)
    return job.get("value")


@pytest.fixture
def kinds(monkeypatch):
    monkeypatch.setitem(model.KINDS, "test", fake_kind)


def task(name, action=None, value=None, needs=(), inputs=None):
    return model.Task(name, "step", "test", needs, inputs or (lambda results: {"action": action, "value": value}))


CONTEXT = {"corner": "tt", "header": "header.spice", "cells": "cells.spice"}


def test_tasks_get_their_needs_and_a_failed_worker_fails_its_own_and_its_dependants(tmp_path, kinds):
    tasks = [task("first", value=3),
             task("second", needs=("first",), inputs=lambda results: {"value": results["first"] * 2}),
             task("failing", "fail"), task("after_failing", value=1, needs=("failing",)), task("killed", "kill"),
             task("garbled", "garble"), task("last", value=7)]
    results, failures, cpu = model.run_tasks(tasks, tmp_path, CONTEXT, workers=2)
    assert results == {"first": 3, "second": 6, "last": 7}
    assert "the block run failed" in failures["failing"]
    assert failures["after_failing"] == "needs failing, which failed"
    assert "signal 9" in failures["killed"]
    assert "garbled" in failures["garbled"]
    assert set(cpu) == {"first", "second", "failing", "killed", "garbled", "last"}
    assert all(seconds >= 0 for seconds in cpu.values())
    assert "SimulationError: the block run failed" in (tmp_path / "failing" / model.LOG).read_text()


def test_a_job_that_cannot_be_made_fails_its_task_alone(tmp_path, kinds):
    def broken(results):
        raise ValueError("the ring fit did not converge")

    tasks = [task("fit", inputs=broken), task("other", value=1)]
    results, failures, _ = model.run_tasks(tasks, tmp_path, CONTEXT, workers=1)
    assert results == {"other": 1} and "the ring fit did not converge" in failures["fit"]


def test_tasks_refuse_an_unknown_need_or_a_repeated_name(tmp_path):
    with pytest.raises(ValueError):
        model.run_tasks([task("a", needs=("nothing",))], tmp_path, CONTEXT)
    with pytest.raises(ValueError):
        model.run_tasks([task("a"), task("a")], tmp_path, CONTEXT)


def test_results_are_read_back_and_a_missing_or_garbled_file_fails(tmp_path):
    (tmp_path / model.RESULT).write_text('{"result": {"bandwidth_hz": 8e6}}')
    assert model.read_result(tmp_path) == {"bandwidth_hz": 8e6}
    for text in ('{"result": 3', '{"value": 3}', "[1, 2]", "\udcff"):
        (tmp_path / model.RESULT).write_text(text, errors="surrogateescape")
        with pytest.raises(model.WorkerError):
            model.read_result(tmp_path)
    (tmp_path / model.RESULT).unlink()
    with pytest.raises(model.WorkerError):
        model.read_result(tmp_path)


def test_a_worker_writes_its_result_only_when_its_job_ends(monkeypatch, tmp_path):
    (tmp_path / model.INPUT).write_text(json.dumps({"corner": "tt", "header": "h", "cells": "c", "kind": "test",
                                                    "job": {"value": 5}}))
    monkeypatch.setitem(model.KINDS, "test", lambda corner, folder, header, cells, job: job["value"] * 2)
    assert model.worker(tmp_path) == 0
    assert model.read_result(tmp_path) == 10

    (tmp_path / model.RESULT).unlink()

    def broken(corner, folder, header, cells, job):
        raise model.spice.SimulationError("timestep too small")

    monkeypatch.setitem(model.KINDS, "test", broken)
    with pytest.raises(model.spice.SimulationError):
        model.worker(tmp_path)
    assert not (tmp_path / model.RESULT).exists()


def test_results_are_gathered_in_channel_order_with_the_reasons_of_the_missing():
    results = {"step_n14": 3, "step_n12": 1}
    found, missing = model.gathered(results, {"step_n13": "timestep too small"},
                                    {12: "step_n12", 13: "step_n13", 14: "step_n14", 15: "step_n15"})
    assert list(found.items()) == [(12, 1), (14, 3)]
    assert missing == {13: "timestep too small", 15: "it did not run"}


def test_cpu_is_summed_by_part():
    tasks = [model.Task("ring_bits", "ring", "ring"), model.Task("ring_band8", "ring", "ring"),
             model.Task("step_n12", "step", "step"), model.Task("jitter", "jitter", "jitter")]
    spent = model.part_cpu({"ring_bits": 20.0, "ring_band8": 30.0, "step_n12": 8.0}, tasks)
    assert spent["ring"] == 50.0 and spent["step"] == 8.0 and spent["jitter"] == 0.0 and spent["lock"] == 0.0


def test_fits_survive_the_trip_to_a_worker():
    original = fits()
    back = model.fits_from(json.loads(json.dumps(model.fits_record(original))))
    assert back == original
    assert back.form.periods == FORM.periods and isinstance(back.form.periods, tuple)
    partial = dataclasses.replace(original, pump=None, leakage=None, leakage_parts=None, vlin=None)
    assert model.fits_from(json.loads(json.dumps(model.fits_record(partial)))) == partial


# FIGURES FROM THE WORKERS

def channel_steps(bandwidths):
    return {f"step_n{ndiv}": {"bandwidth_hz": value, "peaking_db": 0.5 + value / 1e8}
            for ndiv, value in bandwidths.items()}


def test_step_figures_pick_the_worst_channel_in_both_orders(capsys):
    from crobit import corners
    loops = {ndiv: model.channel_loop(fits(), ndiv, corners.corner("tt")) for ndiv in (12, 13)}
    for bandwidths, low, high in (({12: 7e6, 13: 9e6}, 12, 13), ({12: 9e6, 13: 7e6}, 13, 12)):
        record = {}
        assert model.report_steps(channel_steps(bandwidths), {}, [12, 13], loops, record)
        out = capsys.readouterr().out
        assert "bandwidth_min_mhz = 7.0000" in out and f"bandwidth_min_channel = {low}" in out
        assert "bandwidth_max_mhz = 9.0000" in out and f"bandwidth_max_channel = {high}" in out
        assert f"peaking_max_channel = {high}" in out
        assert list(record["steps"]) == [12, 13]


def test_a_channel_without_its_step_fails_the_bandwidth(capsys):
    from crobit import corners
    loops = {ndiv: model.channel_loop(fits(), ndiv, corners.corner("tt")) for ndiv in (12, 13)}
    record = {}
    assert not model.report_steps(channel_steps({12: 7e6}), {"step_n13": "worker killed"}, [12, 13], loops, record)
    captured = capsys.readouterr()
    assert "bandwidth_min_mhz" not in captured.out and "N = 13: worker killed" in captured.err


def test_jitter_fails_on_a_missing_or_garbled_result(capsys):
    assert model.report_jitter({"jitter": {"jitter_ps": 2.5, "summary": ""}}, {}, {})
    assert "jitter_ps = 2.5000" in capsys.readouterr().out
    for results in ({}, {"jitter": {"jitter_ps": math.nan, "summary": ""}}, {"jitter": {"summary": ""}},
                    {"jitter": {"jitter_ps": "2.5 ps", "summary": ""}}, {"jitter": [2.5]}):
        assert not model.report_jitter(results, {"jitter": "killed"}, {})
    assert "jitter_ps" not in capsys.readouterr().out


def test_locks_fail_when_one_channel_has_no_lock_time(capsys):
    lock = {"lock_time_s": 2.5e-6, "band": 7, "gm_code": 5}
    record = {}
    assert model.report_locks({"lock_n12": lock, "lock_n13": dict(lock, lock_time_s=2.9e-6)}, {}, [12, 13], record)
    assert "lock_time_us = 2.9000" in capsys.readouterr().out
    assert not model.report_locks({"lock_n12": lock}, {}, [12, 13], record)
    assert "lock_time_us" not in capsys.readouterr().out


# LEAN BLOCKS

def test_lean_copies_read_the_supply_as_a_parameter():
    from crobit import behavioural
    text = "\n".join(Path(path).read_text() for path in model.LEAN_SOURCES)
    lean = model.lean_blocks(text, model.LEAN, 0.665)
    for name in model.LEAN:
        assert f".subckt {name}_lean " in lean and f".ends {name}_lean" in lean
        original = re.search(rf"(?m)^\.subckt {name} (.*)$", text).group(1)
        copy = re.search(rf"(?m)^\.subckt {name}_lean (.*)$", lean).group(1)
        assert copy == original + " supply=0.665"
    assert ",vss)" not in lean and "V(vdd" not in lean
    assert "I=gon*V(trk)*(V(vin)-V(vs))" in lean and "(supply-0.05-V(out))" in lean
    with pytest.raises(ValueError):
        model.lean_blocks(text, ("crobit_nothing_beh",), 0.7)
    with pytest.raises(ValueError):
        model.lean_blocks(".subckt odd a vss\nBx a 0 V=V(vss)\n.ends\n", ("odd",), 0.7)


def test_lean_names_replace_whole_block_names_only():
    line = "xsspd vdd vss ref ph1 vs vr gate crobit_sspd_beh\nxgm a b crobit_gm_table_beh k3=1u"
    assert model.use_lean(line) == ("xsspd vdd vss ref ph1 vs vr gate crobit_sspd_beh_lean\n"
                                    "xgm a b crobit_gm_table_beh_lean k3=1u")
    assert model.use_lean("crobit_sspd_beh_lean") == "crobit_sspd_beh_lean"


# THE BENCH WITH A PART MISSING

def worker_results(form=STEERED):
    shape = {"middle": 0.6, "swing": 0.4, "steepness": 2.5, "vdd": VDD}
    rows = form_points(form)
    results = {"gm_compliance": [0.16, 0.56], "pump_compliance": [0.15, 0.545],
               "ring_bits": {"points": rows[14:], "shapes": [[2.6e9, shape], [4e9, shape]]},
               "ring_band8": {"points": rows[:7], "shapes": []}, "ring_band28": {"points": rows[7:14], "shapes": []},
               "gm_kcp": {"3": 0.65e-6, "4": 0.84e-6, "5": 1.02e-6}, "gm_transfer": 0.28,
               "jitter": {"jitter_ps": 2.44, "summary": "jitter_ps = 2.4400"},
               "ring_gain": {"12": [7, 0.35, 2.9e9, 2.92e9, 0.007], "24": [29, 0.34, 5.2e9, 5.23e9, 0.006]}}
    for ndiv in model_fit.CHANNELS:
        results[f"step_n{ndiv}"] = {"bandwidth_hz": 7e6 + 0.1e6 * ndiv, "peaking_db": 0.8}
        results[f"lock_n{ndiv}"] = {"lock_time_s": 2.3e-6 + 0.01e-6 * ndiv, "band": 7, "gm_code": 5}
    return results


def test_a_failed_part_leaves_the_others_printed_and_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    results = worker_results()
    del results["step_n17"], results["jitter"]
    failures = {"step_n17": "the worker was killed by signal 9", "jitter": "NOISE operating point failed"}
    monkeypatch.setattr(model, "run_tasks", lambda tasks, folder, context, workers: (
        results, failures, {task.name: 1.0 for task in tasks}))
    assert model.main(["--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert "lock_time_us = 2.5400" in captured.out and "lock_time_channel = 24" in captured.out
    assert "ring_gain_error_max_pct = 0.70" in captured.out
    assert "bandwidth_min_mhz" not in captured.out and "jitter_ps" not in captured.out
    assert "N = 17: the worker was killed by signal 9" in captured.err
    assert "no figure for bandwidth, jitter" in captured.err
    assert "cpu_step_part_s = " in captured.out and "cpu_s = " in captured.out
    record = json.loads((tmp_path / "model.json").read_text())
    assert record["failures"] == failures


def test_the_bench_passes_with_every_part(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(model, "run_tasks", lambda tasks, folder, context, workers: (
        worker_results(), {}, {task.name: 2.0 for task in tasks}))
    assert model.main(["--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "bandwidth_min_mhz = 8.2000" in out and "bandwidth_max_mhz = 9.4000" in out and "jitter_ps = 2.4400" in out
    tasks = model.Plan(model.corners.corner("tt"), list(model_fit.CHANNELS)).tasks()
    step_part = sum(2.0 for task in tasks if task.part in model.STEP_PART)
    assert f"cpu_step_part_s = {step_part:.0f}" in out


def test_the_plan_runs_every_channel_and_block_once():
    from crobit import corners
    tasks = model.Plan(corners.corner("tt"), list(model_fit.CHANNELS)).tasks()
    names = [task.name for task in tasks]
    assert len(set(names)) == len(names)
    for ndiv in model_fit.CHANNELS:
        assert f"step_n{ndiv}" in names and f"lock_n{ndiv}" in names
    needs = {task.name: set(task.needs) for task in tasks}
    # the step runs wait for no pump or lock task, and the jitter for no step
    assert not needs["step_n12"] & {"pump_currents", "pump_zone", "leakage", "verilate"}
    assert not needs["jitter"] & set(names[names.index("step_calibration"):])
    assert {"pump_zone", "leakage", "verilate", "gm_transfer"} <= needs["lock_n24"]


# BINARY WAVEFORMS

def raw_file(path, rows, names=("time", "v(trk)", "v(ph1)"), flags="real", cut=0):
    header = ["Title: * test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    values = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values[:len(values) - cut])
    return path


def test_read_raw_gives_the_named_columns_in_the_order_asked(tmp_path):
    from benches import model
    rows = [[0.0, 0.1, 0.7], [1e-12, 0.2, 0.6], [1e-12, 0.25, 0.55], [2e-12, 0.3, 0.5]]
    path = raw_file(tmp_path / "wave.raw", rows)
    table = model.read_raw(path, ["V(ph1)", "v(trk)"])
    # the repeated time keeps its last row
    assert table.tolist() == [[0.0, 0.7, 0.1], [1e-12, 0.55, 0.25], [2e-12, 0.5, 0.3]]


def test_read_raw_refuses_a_short_complex_or_incomplete_file(tmp_path):
    from benches import model
    rows = [[0.0, 0.1, 0.7], [1e-12, 0.2, 0.6]]
    with pytest.raises(model.spice.SimulationError):
        model.read_raw(raw_file(tmp_path / "short.raw", rows, cut=8), ["v(trk)"])
    with pytest.raises(model.spice.SimulationError):
        model.read_raw(raw_file(tmp_path / "complex.raw", rows, flags="complex"), ["v(trk)"])
    with pytest.raises(model.spice.SimulationError):
        model.read_raw(raw_file(tmp_path / "other.raw", rows), ["v(vs)"])
    (tmp_path / "text.raw").write_text("0 0.1 0.7\n")
    with pytest.raises(model.spice.SimulationError):
        model.read_raw(tmp_path / "text.raw", ["v(trk)"])


# TRANSCONDUCTOR WINDOW RUNS

def test_window_runs_fall_back_to_the_bench_limit_when_the_step_collapses():
    from benches import model
    calls = []

    def run(*args, max_step=None):
        calls.append(max_step)
        if max_step is not None:
            raise model.spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.0e-09")
        return args

    assert model.window_run(run, "corner", 3) == ("corner", 3)
    assert calls == [model.WINDOW_STEP, None]

    def broken(*args, max_step=None):
        raise model.spice.SimulationError("unknown subckt crobit_gm")

    with pytest.raises(model.spice.SimulationError, match="unknown subckt"):
        model.window_run(broken, "corner")


def test_the_bias_runs_once_and_every_deck_that_places_it_gets_its_levels():
    from crobit import corners
    plan = model.Plan(corners.corner("tt"), [12, 24])
    tasks = {task.name: task for task in plan.tasks()}
    placing = ("ring_bits", "ring_band8", "ring_band28", "gm_kcp", "gm_transfer", "pump_zone", "ring_gain")
    assert tasks[model.BIAS].needs == () and tasks[model.BIAS].part in model.STEP_PART
    for name in placing:
        assert model.BIAS in tasks[name].needs
    levels = {"ibn": 0.368227}
    for name in ("ring_bits", "gm_kcp", "pump_zone"):
        assert tasks[name].inputs({model.BIAS: levels})["bias"] is levels
    # the step and lock decks place no transistor bias
    assert not any(model.BIAS in task.needs for task in tasks.values() if task.kind in ("step", "lock", "jitter"))


def test_the_step_part_alone_runs_its_own_tasks_and_prints_its_own_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    ran = []

    def run_tasks(tasks, folder, context, workers):
        ran.extend(tasks)
        names = {task.name for task in tasks}
        return ({name: value for name, value in worker_results().items() if name in names}, {},
                {task.name: 2.0 for task in tasks})

    monkeypatch.setattr(model, "run_tasks", run_tasks)
    assert model.main(["--corner", "tt", "--step-only", "--workers", "1"]) == 0
    out = capsys.readouterr().out
    assert {task.part for task in ran} == set(model.STEP_PART)
    whole = model.Plan(model.corners.corner("tt"), list(model_fit.CHANNELS)).tasks()
    assert [task.name for task in ran] == [task.name for task in whole if task.part in model.STEP_PART]
    assert "bandwidth_min_mhz = 8.2000" in out and "bandwidth_max_mhz = 9.4000" in out and "peaking_max_db" in out
    assert f"cpu_step_part_s = {2.0 * len(ran):.0f}" in out
    for figure in ("lock_time_us", "jitter_ps", "ring_gain_error_max_pct", "cpu_lock_part_s", "cpu_jitter_s"):
        assert figure not in out
    assert json.loads((tmp_path / "model.json").read_text())["step_only"]


def test_the_step_part_fails_without_a_step_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    results = worker_results()
    del results["step_n20"]
    monkeypatch.setattr(model, "run_tasks", lambda tasks, folder, context, workers: (
        results, {"step_n20": "timestep too small"}, {task.name: 1.0 for task in tasks}))
    assert model.main(["--corner", "tt", "--step-only"]) == 1
    captured = capsys.readouterr()
    assert "bandwidth_min_mhz" not in captured.out and "no figure for bandwidth" in captured.err
    assert "lock_time" not in captured.err and "jitter" not in captured.err


def test_the_step_part_refuses_a_plan_that_needs_another_part():
    tasks = [model.Task("gm_kcp", "transconductor", "kcp"), model.Task("step_n12", "step", "step", ("gm_kcp",)),
             model.Task("lock_n12", "lock", "lock", ("gm_kcp",))]
    assert [task.name for task in model.step_part(tasks)] == ["gm_kcp", "step_n12"]
    with pytest.raises(ValueError):
        model.step_part(tasks + [model.Task("step_n13", "step", "step", ("pump_zone",)),
                                 model.Task("pump_zone", "pump", "pump_zone")])
    with pytest.raises(SystemExit):
        model.main(["--corner", "tt", "--step-only", "extra"])
