import dataclasses
import math

import pytest

from crobit import gm_table

KCP = {3: 0.65e-6, 4: 0.85e-6, 5: 1.05e-6, 6: 1.25e-6, 8: 1.7e-6}


def case(band=16, code=4, kpd_kcp=0.3e-6, kv=3e9, corner="tt", ndiv=15):
    return gm_table.Case(corner, ndiv, band, code, kpd_kcp, kv, "test")


def test_figures_scale_with_the_code_and_match_the_loop_bench():
    from benches import loop_gain
    from crobit import corners

    here, _ = gm_table.figures(case(), 4, KCP)
    assert here == pytest.approx(loop_gain.loop_figures(0.3e-6, 3e9, corners.corner("tt"))[0], rel=1e-9)
    double, _ = gm_table.figures(case(code=4), 8, KCP | {8: 2 * KCP[4]})
    assert 1.6 < double / here < 2.4
    lower, _ = gm_table.figures(case(code=5), 3, KCP)
    assert lower < here
    with pytest.raises(ValueError):
        gm_table.figures(case(code=7), 4, KCP)


def test_margin_takes_the_nearer_limit_and_refuses_peaking_and_garbage():
    assert gm_table.margin(8e6, 1.0) == pytest.approx(2.0)
    assert gm_table.margin(16e6, 1.0) == pytest.approx(1.25)
    assert gm_table.margin(3e6, 1.0) == pytest.approx(0.75)
    assert gm_table.margin(25e6, 1.0) == -math.inf
    assert gm_table.margin(8e6, 2.1) == -math.inf
    for bandwidth, peaking in ((0.0, 1.0), (-1e6, 1.0), (math.nan, 1.0), (8e6, math.nan)):
        with pytest.raises(ValueError):
            gm_table.margin(bandwidth, peaking)


def test_band_scores_keep_the_worst_case_in_either_order():
    weak, strong = case(kpd_kcp=0.15e-6), case(kpd_kcp=1.5e-6, ndiv=16)
    forward = gm_table.band_scores([weak, strong], {"tt": KCP}, codes=[4])
    backward = gm_table.band_scores([strong, weak], {"tt": KCP}, codes=[4])
    alone = [gm_table.band_scores([one], {"tt": KCP}, codes=[4])[16][4] for one in (weak, strong)]
    assert forward[16][4] == backward[16][4] == min(alone) < max(alone)
    assert forward[15][4] == math.inf
    with pytest.raises(ValueError):
        gm_table.band_scores([case(band=32)], {"tt": KCP}, codes=[4])


def test_pick_finds_the_falling_table_and_honours_the_run_count():
    codes = range(2, 9)
    # the slow half wants code 6, the fast half code 3, each losing a tenth a code away
    scores = {band: {code: 2.0 - 0.1 * abs(code - (6 if band < 16 else 3)) for code in codes} for band in range(32)}
    worst, table = gm_table.pick(scores, 2, codes)
    assert worst == pytest.approx(2.0)
    assert table == {band: 6 if band < 16 else 3 for band in range(32)}
    worst, table = gm_table.pick(scores, 1, codes)
    assert worst == pytest.approx(1.8) and len(set(table.values())) == 1
    # a rising table is never given
    rising = {band: {code: 2.0 - 0.1 * abs(code - (3 if band < 16 else 6)) for code in codes} for band in range(32)}
    _, table = gm_table.pick(rising, 4, codes)
    assert all(table[band + 1] <= table[band] for band in range(31))
    with pytest.raises(ValueError):
        gm_table.pick(scores, 0, codes)


def test_cases_read_both_records_and_refuse_a_missing_field():
    loop = {"corner": "ss_hot", "points": {"14": {"band": 16, "gm_code": 4, "kpd_kcp": 3.3e-7, "kv": 2.3e9}}}
    assert gm_table.cases_of_loop(loop) == [gm_table.Case("ss_hot", 14, 16, 4, 3.3e-7, 2.3e9, "loop_gain")]
    model = {"corner": "tt", "channels": {"24": {"band": 29, "gm_code": 3, "kpd": 0.75, "kcp": 6.4e-7, "kv_hz": 5.3e9}}}
    assert gm_table.cases_of_model(model)[0].kpd_kcp == pytest.approx(0.75 * 6.4e-7)
    del loop["points"]["14"]["kv"]
    with pytest.raises(KeyError):
        gm_table.cases_of_loop(loop)


def test_a_hard_case_bars_a_code_outside_the_rows_and_adds_nothing_inside():
    inside, outside = case(kpd_kcp=0.6e-6, ndiv=15), case(kpd_kcp=0.05e-6, ndiv=16)
    soft = gm_table.band_scores([inside], {"tt": KCP}, codes=[4])[16][4]
    hard = [dataclasses.replace(one, source="model") for one in (inside, outside)]
    assert gm_table.band_scores([inside, hard[0]], {"tt": KCP}, codes=[4], hard=("model",))[16][4] == soft
    assert gm_table.band_scores([inside, hard[1]], {"tt": KCP}, codes=[4], hard=("model",))[16][4] == -math.inf
