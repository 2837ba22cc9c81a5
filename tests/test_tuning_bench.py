import pytest

from benches import tuning
from crobit import ring_bench
from crobit.ring_bench import Point


def _point(code, vtune, frequency):
    return Point(code, vtune, frequency, 1e-3, 1e-4, 1e10, 1e10)


def test_partial_ranges_pair_each_code_with_its_two_limits():
    points = [_point(29, 0.55, 6.4e9), _point(28, 0.18, 5.5e9), _point(29, 0.18, 5.9e9), _point(28, 0.55, 6.1e9)]
    ranges = tuning.partial_ranges(points, 0.18, 0.55)
    assert ranges == {28: (5.5e9, 6.1e9), 29: (5.9e9, 6.4e9)}
    # the band of 6.0 GHz with its centre nearest, as the whole sweep's figures pick it
    assert ring_bench.top_band(ranges) == 29  # centres 6.15 and 5.80 GHz


def test_partial_ranges_refuse_a_missing_limit_or_no_points():
    with pytest.raises(ValueError, match="band 29"):
        tuning.partial_ranges([_point(29, 0.18, 5.9e9), _point(28, 0.18, 5.5e9), _point(28, 0.55, 6.1e9)], 0.18, 0.55)
    with pytest.raises(ValueError):
        tuning.partial_ranges([], 0.18, 0.55)


def test_the_sweep_groups_cover_every_code_once_with_the_top_codes_first():
    codes = [code for group in tuning.SWEEP_GROUPS.values() for code in group]
    assert sorted(codes) == list(range(ring_bench.BANDS))
    assert list(tuning.SWEEP_GROUPS)[0] == "sweep_top" and max(tuning.SWEEP_GROUPS["sweep_top"]) == ring_bench.BANDS - 1
