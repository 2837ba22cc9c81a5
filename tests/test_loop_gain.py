import math

import pytest

from benches import loop_gain
from crobit import corners

TABLE = {band: 5 if band < 16 else 4 if band < 24 else 3 for band in range(32)}


def test_code_runs_follow_the_table():
    assert loop_gain.code_runs(TABLE) == [(0, 15), (16, 23), (24, 31)]
    rising = dict(TABLE) | {band: 6 for band in range(8)}
    assert loop_gain.code_runs(rising) == [(0, 7), (8, 15), (16, 23), (24, 31)]
    alternating = {band: 5 + band % 2 for band in range(32)}
    assert len(loop_gain.code_runs(alternating)) == 32
    for broken in ({}, {band: 5 for band in range(1, 32)}, {0: 5, 2: 5}):
        with pytest.raises(ValueError):
            loop_gain.code_runs(broken)


def test_points_take_the_first_band_of_each_code_that_holds_a_channel():
    bands = {12: 11, 13: 14, 14: 16, 15: 18, 16: 20, 17: 21, 18: 23, 19: 24, 20: 25, 21: 27, 22: 28, 23: 29, 24: 30}
    assert loop_gain.points_of(bands, TABLE) == [12, 14, 19]
    assert loop_gain.points_of(bands, TABLE, last=True) == [12, 13, 14, 18, 19, 24]
    # a band that holds two channels gives its lowest, and a code with no channel gives none
    shared = {12: 17, 13: 17, 14: 25, 15: 26}
    assert loop_gain.points_of(shared, TABLE) == [12, 14]
    assert loop_gain.points_of(shared, TABLE, last=True) == [12, 14, 15]


def test_points_refuse_a_band_outside_the_table_and_no_channels():
    with pytest.raises(ValueError):
        loop_gain.points_of({12: 32}, TABLE)
    with pytest.raises(ValueError):
        loop_gain.points_of({}, TABLE)


def test_bandwidth_sits_near_one_and_a_half_crossovers_and_follows_the_gain():
    tt, ss_hot = corners.corner("tt"), corners.corner("ss_hot")
    kpd_kcp, kv = 0.3e-6, 4e9
    crossover = kpd_kcp * 2.5e3 * kv * 80 / 82  # Hz, at R·C scale 1
    bandwidth, peaking = loop_gain.loop_figures(kpd_kcp, kv, tt)
    assert 1.2 * crossover < bandwidth < 1.7 * crossover
    assert 0 < peaking < 2
    double, _ = loop_gain.loop_figures(2 * kpd_kcp, kv, tt)
    assert 1.6 < double / bandwidth < 2.4
    # R is 1.2 times larger at ss_hot, and Gm·R sets the crossover
    slow, _ = loop_gain.loop_figures(kpd_kcp, kv, ss_hot)
    assert slow / bandwidth == pytest.approx(1.2, rel=0.1)
    for bad in (0.0, -kpd_kcp, math.nan):
        with pytest.raises(ValueError):
            loop_gain.loop_figures(bad, kv, tt)


def test_folder_cpu_adds_every_run_and_refuses_a_garbled_line(tmp_path):
    (tmp_path / "n12" / "preset0").mkdir(parents=True)
    (tmp_path / "n12" / "preset0" / "cpu.txt").write_text("preset0 12.5\npreset0 3.5\n")
    (tmp_path / "gm_compliance").mkdir()
    (tmp_path / "gm_compliance" / "cpu.txt").write_text("compliance 4.0\n")
    assert loop_gain.folder_cpu(tmp_path) == pytest.approx(20.0)
    (tmp_path / "gm_compliance" / "cpu.txt").write_text("compliance four\n")
    with pytest.raises(ValueError):
        loop_gain.folder_cpu(tmp_path)
    (tmp_path / "gm_compliance" / "cpu.txt").write_text("compliance\n")
    with pytest.raises(ValueError):
        loop_gain.folder_cpu(tmp_path)
