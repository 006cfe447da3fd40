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
