import numpy as np
import pytest

from benches import gain_ladder
from crobit import gm_bench


def test_each_step_adds_one_change_to_the_one_before():
    slope, vtune = 25e9, 0.431
    seen = [gain_ladder.settings(step, slope, vtune) for step in gain_ladder.STEPS[:-1]]
    assert seen[0] == {"shape": False, "swing": gm_bench.END_TO_END_SWING, "loop": False, "out_level": None,
                       "alternate": False}
    assert seen[1]["loop"] and not seen[2]["loop"]  # ramp_draw alone takes the loop's draws on the ramp
    for before, after in zip(seen[2:], seen[3:]):
        assert sum(before[key] != after[key] for key in before) == 1
    assert seen[3]["swing"] == pytest.approx(3e-12 * slope)
    assert seen[5]["out_level"] == vtune
    for step in ("ramp2", "ring"):  # the ring step is a run of its own, not a setting of the end-to-end bench
        with pytest.raises(ValueError):
            gain_ladder.settings(step, slope, vtune)


def test_ratios_put_the_in_situ_figure_over_each_step():
    shares = gain_ladder.ratios({"ramp": 0.6438e-6, "alternate": 0.5019e-6}, 0.4412e-6)
    assert shares["ramp"] == pytest.approx(0.6853, abs=1e-4)
    assert shares["alternate"] == pytest.approx(0.8791, abs=1e-4)
    with pytest.raises(ValueError):
        gain_ladder.ratios({"ramp": 0.6e-6}, float("nan"))


def test_free_record_takes_the_last_free_run_and_refuses_a_missing_one(tmp_path):
    for k, value in ((0, 0.1), (2, 0.3), (10, 0.5)):
        (tmp_path / f"tune28_{k}").mkdir()
        t = np.linspace(0, 2e-9, 21)
        np.savetxt(tmp_path / f"tune28_{k}" / "wave.dat", np.column_stack([t, np.full_like(t, value)]))
    t, v = gain_ladder.free_record(tmp_path, 28)
    assert np.all(v == 0.5) and t.min() > 0.8e-9
    with pytest.raises(FileNotFoundError):
        gain_ladder.free_record(tmp_path, 27)
