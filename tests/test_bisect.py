# ----------------------------------------------------------------------
# test_bisect.py    threshold search checks
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.bisect import BracketError, bisect, bisect_all, bisect_inside_out, decided_bracket


def test_rising_decision_found_within_resolution():
    threshold, (low, high) = bisect(lambda x: x > 0.3937, 0.0, 1.0, 20)
    assert low <= 0.3937 <= high
    assert high - low == pytest.approx(2.0 ** -20)
    assert threshold == pytest.approx(0.3937, abs=1e-6)


def test_falling_decision_found_within_resolution():
    threshold, (low, high) = bisect(lambda x: x < 0.3937, 0.0, 1.0, 20)
    assert low <= 0.3937 <= high
    assert threshold == pytest.approx(0.3937, abs=1e-6)


def test_bracket_given_high_end_first():
    threshold, _ = bisect(lambda x: x > -0.25, 1.0, -1.0, 16)
    assert threshold == pytest.approx(-0.25, abs=1e-4)


def test_step_count_bounds_the_calls():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.6

    bisect(decide, 0.0, 1.0, 7)
    assert len(calls) == 7 + 2


def test_bracket_without_threshold_raises():
    with pytest.raises(BracketError):
        bisect(lambda x: x > 1.5, 0.0, 1.0, 10)
    with pytest.raises(BracketError):
        bisect(lambda x: x > -0.5, 0.0, 1.0, 10)


def test_many_thresholds_in_one_call_each_step():
    targets = np.array([0.05625, -0.39375, 0.39375, 0.73125])
    senses = np.array([1, -1, 1, -1])
    calls = []

    def decide(values):
        calls.append(values)
        return senses * (values - targets) > 0

    found, low, high = bisect_all(decide, [-1] * 4, [1] * 4, 18)
    assert np.allclose(found, targets, atol=1e-5)
    assert np.all((low <= targets) & (targets <= high))
    assert len(calls) == 18 + 2


def test_one_bad_bracket_among_many_names_it():
    with pytest.raises(BracketError, match="index 1"):
        bisect_all(lambda v: v > np.array([0.2, 2.0]), [0, 0], [1, 1], 5)


def test_wrong_decision_count_raises():
    with pytest.raises(ValueError):
        bisect_all(lambda v: [True], [0, 0], [1, 1], 5)


def test_step_count_must_be_positive_integer():
    with pytest.raises(ValueError):
        bisect(lambda x: x > 0.5, 0.0, 1.0, 0)
    with pytest.raises(ValueError):
        bisect(lambda x: x > 0.5, 0.0, 1.0, 2.5)


def test_known_end_decisions_skip_the_end_calls():
    calls = []

    def decide(values):
        calls.append(values)
        return values > 0.3937

    found, low, high = bisect_all(decide, [0.0], [1.0], 20, expect=(False, True))
    assert found[0] == pytest.approx(0.3937, abs=1e-6)
    assert len(calls) == 20


def test_known_end_decisions_falling_sense():
    found, _, _ = bisect_all(lambda v: v < 0.3937, [0.0], [1.0], 20,
                             expect=(True, False))
    assert found[0] == pytest.approx(0.3937, abs=1e-6)


def test_known_end_decisions_still_catch_a_bad_bracket():
    # threshold above the bracket: every step goes up, the top end is
    # then decided and found wrong
    with pytest.raises(BracketError, match="index 1"):
        bisect_all(lambda v: v > np.array([0.5, 1.5]), [0, 0], [1, 1], 8,
                   expect=(False, True))
    with pytest.raises(BracketError, match="index 0"):
        bisect_all(lambda v: v > np.array([-0.5, 0.5]), [0, 0], [1, 1], 8,
                   expect=(False, True))


# ----------------------------------------------------------------------
# Middle half first
# ----------------------------------------------------------------------

def counted(thresholds, rising=True):
    thresholds = np.array(thresholds, dtype=float)
    calls = []

    def decide(values):
        calls.append(values.copy())
        return values > thresholds if rising else values < thresholds
    return decide, calls


# inside the middle half, next to both inner ends, in both outer quarters
# and next to both outer ends
SPREAD = [0.3, -12.0, 34.9, -34.9, 35.1, -35.1, 52.0, -60.0, 69.9, -69.9, 17.5]


def test_inside_out_equals_bisect_all():
    width = np.full(len(SPREAD), 70.0)
    decide, _ = counted(SPREAD)
    reference = bisect_all(decide, -width, width, 9, expect=(False, True))
    decide, _ = counted(SPREAD)
    found = bisect_inside_out(decide, -width, width, 9, expect=(False, True))
    for mine, theirs in zip(found, reference):
        assert np.array_equal(mine, theirs)
    assert np.all(np.abs(found[0] - SPREAD) <= 140.0 / 2 ** 10 + 1e-12)


def test_inside_out_equals_bisect_all_falling_and_reversed():
    decide, _ = counted([3.3, -40.0], rising=False)
    reference = bisect_all(decide, [70.0, 70.0], [-70.0, -70.0], 9, expect=(False, True))
    decide, _ = counted([3.3, -40.0], rising=False)
    found = bisect_inside_out(decide, [70.0, 70.0], [-70.0, -70.0], 9, expect=(False, True))
    assert np.array_equal(found[0], reference[0])


def test_inside_out_saves_one_run_inside_the_middle_half():
    decide, calls = counted([0.3, -12.0, 20.0])
    bisect_inside_out(decide, [-70.0] * 3, [70.0] * 3, 9, expect=(False, True))
    assert len(calls) == 8
    assert np.array_equal(calls[0], [0.0, 0.0, 0.0])


def test_inside_out_outer_threshold_costs_more_runs():
    decide, calls = counted([0.3, 52.0])
    found, _, _ = bisect_inside_out(decide, [-70.0] * 2, [70.0] * 2, 9, expect=(False, True))
    assert len(calls) == 8 + 1 + 7
    assert found[1] == pytest.approx(52.0, abs=140.0 / 2 ** 10)


def test_inside_out_beyond_the_bracket_raises():
    decide, _ = counted([0.0, 75.0])
    with pytest.raises(BracketError, match="index 1"):
        bisect_inside_out(decide, [-70.0] * 2, [70.0] * 2, 9, expect=(False, True))
    decide, _ = counted([-80.0, 0.0])
    with pytest.raises(BracketError, match="index 0"):
        bisect_inside_out(decide, [-70.0] * 2, [70.0] * 2, 9, expect=(False, True))


def test_inside_out_bad_arguments_raise():
    decide, _ = counted([0.0])
    with pytest.raises(ValueError):
        bisect_inside_out(decide, [-1.0], [1.0], 2, expect=(False, True))
    with pytest.raises(ValueError):
        bisect_inside_out(decide, [-1.0], [1.0], 9, expect=(True, True))
    with pytest.raises(ValueError):
        bisect_inside_out(lambda values: [True], [-1.0, -1.0], [1.0, 1.0], 9,
                          expect=(False, True))


# ----------------------------------------------------------------------
# Bracket left by the trials
# ----------------------------------------------------------------------

def test_decided_bracket_known_answer():
    trials = [(392.0, False), (394.0, True), (393.0, True), (392.5, False)]
    assert decided_bracket(trials) == (392.5, 393.0)


def test_decided_bracket_either_order():
    trials = [(1.0, False), (3.0, True), (2.0, False), (5.0, True)]
    assert decided_bracket(trials) == decided_bracket(trials[::-1]) == (2.0, 3.0)


def test_decided_bracket_one_sided():
    assert decided_bracket([(386.44, False), (382.44, False)]) == (386.44, None)
    assert decided_bracket([(-1.0, True), (-3.0, True)]) == (None, -3.0)


def test_decided_bracket_not_monotonic_raises():
    with pytest.raises(BracketError):
        decided_bracket([(1.0, True), (2.0, False)])


def test_decided_bracket_missing_or_garbled_raises():
    with pytest.raises(ValueError):
        decided_bracket([])
    with pytest.raises(ValueError):
        decided_bracket([(1.0, "1")])
