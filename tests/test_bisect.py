# ----------------------------------------------------------------------
# test_bisect.py    threshold search checks
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.bisect import BracketError, bisect, bisect_ahead, bisect_all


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
# Two steps a batch
# ----------------------------------------------------------------------

def serial_and_ahead(decide, low, high, steps, expect):
    batches = []

    def batch(values):
        batches.append(list(values))
        return [decide(value) for value in values]

    serial = bisect_all(lambda values: [decide(float(values[0]))], [low], [high], steps,
                        expect=expect)
    ahead = bisect_ahead(batch, low, high, steps, expect)
    return (float(serial[0][0]), (float(serial[1][0]), float(serial[2][0]))), ahead, batches


@pytest.mark.parametrize("threshold", [-5.93, -0.01, 0.0, 2.2, 5.99])
def test_ahead_equals_serial_rising(threshold):
    serial, ahead, batches = serial_and_ahead(lambda x: x > threshold, -6.0, 6.0, 6, (False, True))
    assert ahead == serial
    assert abs(ahead[0] - threshold) <= 12.0 / 2 ** 7 + 1e-12


def test_ahead_equals_serial_falling_and_reversed_bracket():
    serial, ahead, _ = serial_and_ahead(lambda x: x < 1.37, 6.0, -6.0, 6, (False, True))
    assert ahead == serial
    assert ahead[0] == pytest.approx(1.37, abs=12.0 / 2 ** 7)


def test_ahead_takes_three_values_a_batch_and_half_the_batches():
    _, _, batches = serial_and_ahead(lambda x: x > 0.4, -6.0, 6.0, 6, (False, True))
    assert [len(batch) for batch in batches] == [3, 3, 3]
    assert batches[0] == [0.0, -3.0, 3.0]


def test_ahead_odd_step_count_ends_with_a_single_value():
    serial, ahead, batches = serial_and_ahead(lambda x: x > 0.4, -6.0, 6.0, 5, (False, True))
    assert ahead == serial
    assert [len(batch) for batch in batches] == [3, 3, 1]


def test_ahead_checks_the_reached_end():
    with pytest.raises(BracketError):
        bisect_ahead(lambda values: [value > 9.0 for value in values], -6.0, 6.0, 6, (False, True))


def test_ahead_wrong_decision_count_raises():
    with pytest.raises(ValueError):
        bisect_ahead(lambda values: [True], -6.0, 6.0, 6, (False, True))
