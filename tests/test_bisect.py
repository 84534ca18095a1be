# ----------------------------------------------------------------------
# test_bisect.py    threshold search checks
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.bisect import BracketError, bisect, bisect_all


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
