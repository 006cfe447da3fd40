import math

import pytest

from wanswitch import drift


def record(levels):
    """A settled.json record: (level, runs) pairs, where 0 runs is a level from the staircase."""
    return {"settled": [{"level": level, "attempt": runs} for level, runs in levels], "unsettled": []}


def test_the_long_runs_start_at_the_plans_top_and_the_highest_settled_level():
    assert drift.default_levels(record([(10, 0), (12, 3), (14, 1), (16, 3), (17, 3)])) == [16, 17]


def test_a_sweep_that_stops_at_the_plans_top_gives_one_long_run():
    assert drift.default_levels(record([(12, 2), (14, 1), (16, 2)])) == [16]


def test_a_level_taken_from_the_staircase_has_no_state_to_start_from():
    assert drift.default_levels(record([(14, 0), (16, 0), (17, 2)])) == [17]
    with pytest.raises(ValueError):
        drift.default_levels(record([(14, 0), (16, 0)]))


def rows(loss):
    """Windows every 50 ns from 6 ns to 1000 ns with the given loss against time in ns."""
    times = [6 + index * (1000 - 6) / 20 for index in range(21)]
    return [{"ns": t, "loss": loss(t), "vb": 1.3, "rectified": 7e-6} for t in times]


def test_a_drift_that_decays_settles_with_its_own_time_constant():
    still, drift_rate, tau = drift.remaining(rows(lambda t: 2.66 + 0.04 * math.exp(-t / 300)),
                                             {"vb": 0.96}, {"vb": 3e4})
    assert tau == pytest.approx(300e-9, rel=0.05)
    assert drift_rate < 0 and -0.003 < still < 0


def test_a_drift_that_does_not_decay_falls_back_on_the_network():
    still, drift_rate, tau = drift.remaining(rows(lambda t: 2.7 - 1e-5 * t), {"vb": 0.96}, {"vb": 3e4})
    assert drift_rate == pytest.approx(-1e4, rel=1e-3)
    assert tau == 0.0 and still == 0.0
