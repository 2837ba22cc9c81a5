import math

import numpy as np
import pytest
from scipy.stats import kstest

from crobit import mismatch

NAMES = [f"n.x{block}.xunit{unit}.nm{k}" for block in range(10) for unit in range(40) for k in range(50)]


def test_draw_is_stable_when_devices_are_added():
    alone = mismatch.draw(["n.x1.nm0", "n.x2.nm3"], 0.015, 1)
    more = mismatch.draw(["n.x0.nm9", "n.x2.nm3", "n.x7.nm1", "n.x1.nm0"], 0.015, 1)
    assert more["n.x1.nm0"] == alone["n.x1.nm0"] and more["n.x2.nm3"] == alone["n.x2.nm3"]
    assert len({*more.values()}) == 4


def test_draw_follows_the_flattened_name_in_any_case():
    assert mismatch.offset("N.X1.NM0", 0.015, 1) == mismatch.offset("n.x1.nm0", 0.015, 1)
    assert mismatch.offset("n.x1.nm0", 0.015, 1) != mismatch.offset("n.x1.nm1", 0.015, 1)


def test_draw_changes_with_the_seed():
    first, second = mismatch.draw(NAMES[:200], 0.015, 1), mismatch.draw(NAMES[:200], 0.015, 2)
    assert sum(first[name] != second[name] for name in first) == 200
    assert abs(np.corrcoef(list(first.values()), list(second.values()))[0, 1]) < 0.25
    assert mismatch.draw(NAMES[:200], 0.015, 1) == first


def test_draw_scales_with_sigma():
    assert mismatch.offset("n.x1.nm0", 0.030, 5) == pytest.approx(2 * mismatch.offset("n.x1.nm0", 0.015, 5))


@pytest.mark.parametrize("seed", [1, 7])
def test_spread_over_many_devices_matches_sigma(seed):
    values = np.array(list(mismatch.draw(NAMES, 0.015, seed).values()))
    assert values.size == 20000
    assert values.std() == pytest.approx(0.015, rel=0.03)
    assert abs(values.mean()) < 3 * 0.015 / math.sqrt(values.size)
    assert kstest(values / 0.015, "norm").pvalue > 0.001


def test_zero_sigma_gives_zeros():
    assert set(mismatch.draw(NAMES[:100], 0.0, 1).values()) == {0.0}


@pytest.mark.parametrize("sigma", [-0.015, math.nan, math.inf, "garbled"])
def test_bad_sigma_is_refused(sigma):
    with pytest.raises(ValueError):
        mismatch.draw(NAMES[:10], sigma, 1)


def test_top_hash_gives_a_finite_draw(monkeypatch):
    class Saturated:
        def __init__(self, data):
            pass

        def digest(self):
            return b"\xff" * 32

    monkeypatch.setattr(mismatch.hashlib, "sha256", Saturated)
    assert math.isfinite(mismatch.offset("n.x1.nm0", 0.015, 1))
    assert mismatch.offset("n.x1.nm0", 0.0, 1) == 0.0


def test_alter_lines():
    lines = mismatch.alter_lines({"n.x1.nm0": 0.0123, "n.x2.nm1": -0.004})
    assert lines == ["alter @n.x1.nm0[delvtrand]=1.230000e-02", "alter @n.x2.nm1[delvtrand]=-4.000000e-03"]
