# ----------------------------------------------------------------------
# test_deadline.py    regeneration, placed inputs and held-latch waves
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure.deadline import (DeadlineError, both_high, crossing, place, placed_input, read_waves,
                              regeneration_tau)

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Regeneration time constant
# ----------------------------------------------------------------------

def test_tau_known_answer():
    # 100 ps an e-fold: a decade and a half costs 345.4 ps
    tau = regeneration_tau(-1e-3, 1.0e-9, -31.6e-6, 1.0e-9 + 100e-12 * math.log(1e-3 / 31.6e-6))
    assert tau == pytest.approx(100e-12, rel=1e-9)


def test_tau_takes_the_magnitude_of_either_sign():
    assert regeneration_tau(1e-3, 1e-9, 1e-4, 1.2e-9) == pytest.approx(
        regeneration_tau(-1e-3, 1e-9, -1e-4, 1.2e-9))


def test_tau_refuses_swapped_inputs_or_times():
    with pytest.raises(DeadlineError):
        regeneration_tau(1e-4, 1.2e-9, 1e-3, 1.0e-9)
    with pytest.raises(DeadlineError):
        regeneration_tau(1e-3, 1.2e-9, 1e-4, 1.0e-9)


def test_tau_refuses_a_missing_time():
    with pytest.raises(DeadlineError):
        regeneration_tau(1e-3, None, 1e-4, 1.2e-9)
    with pytest.raises(DeadlineError):
        regeneration_tau(1e-3, 1e-9, 1e-4, float("nan"))


# ----------------------------------------------------------------------
# Placed inputs
# ----------------------------------------------------------------------

def test_placed_input_known_answer():
    # two e-folds later than the 1 mV decision
    volts = placed_input(-1e-3, 1.0e-9, 100e-12, 1.2e-9)
    assert volts == pytest.approx(-1e-3 * math.exp(-2.0), rel=1e-9)
    assert placed_input(1e-3, 1.0e-9, 100e-12, 0.9e-9) == pytest.approx(1e-3 * math.e, rel=1e-9)


def test_placed_input_refuses_a_bad_tau():
    with pytest.raises(DeadlineError):
        placed_input(-1e-3, 1e-9, 0.0, 1.2e-9)
    with pytest.raises(DeadlineError):
        placed_input(-1e-3, 1e-9, -1e-10, 1.2e-9)


# ----------------------------------------------------------------------
# Held waves
# ----------------------------------------------------------------------

def test_both_high_known_count():
    time, (sclk, held, held_b) = read_waves(CASES / "held_waves.txt", 3)
    assert len(time) == 7
    # 0.65/0.80 and 0.90/1.10 are above 0.6; 1.20/0.20 and 0.50/0.90 are not
    assert both_high(held, held_b, 0.6) == 2
    assert both_high(held_b, held, 0.6) == 2
    assert both_high(held, held_b, 0.7) == 1


def test_both_high_refuses_unequal_waves():
    with pytest.raises(DeadlineError):
        both_high([1.0, 1.0], [1.0], 0.6)
    with pytest.raises(DeadlineError):
        both_high([], [], 0.6)
    with pytest.raises(DeadlineError):
        both_high([1.0, float("nan")], [1.0, 1.0], 0.6)


def test_missing_or_garbled_wave_file_fails(tmp_path):
    with pytest.raises(DeadlineError):
        read_waves(tmp_path / "none.txt", 3)
    with pytest.raises(DeadlineError):
        read_waves(CASES / "held_waves_garbled.txt", 3)
    # a missing net leaves a column out
    with pytest.raises(DeadlineError):
        read_waves(CASES / "held_waves.txt", 4)


def test_crossing_known_times():
    time, (sclk, held, held_b) = read_waves(CASES / "held_waves.txt", 3)
    assert crossing(time, held, 0.6, 0.0, 1e-9) == pytest.approx(2.857142857e-10)
    assert crossing(time, sclk, 0.6, 0.0, 1e-9, rising=False) == pytest.approx(2.5e-10)
    # held_b rises at 0.18 ns and again at 0.56 ns: the window picks one
    assert crossing(time, held_b, 0.6, 0.0, 1e-9) == pytest.approx(1.8333333e-10)
    assert crossing(time, held_b, 0.6, 5.1e-10, 1e-9) == pytest.approx(5.5714286e-10)
    assert crossing(time, held, 1.5, 0.0, 1e-9) is None


def test_crossing_refuses_unequal_lengths():
    with pytest.raises(DeadlineError):
        crossing(np.arange(3.0), np.arange(2.0), 0.5, 0.0, 3.0)


def test_place_inside_the_timed_range():
    # 1 mV at 1.0 ns, 100 ps an e-fold: 1.2 ns needs 135 uV
    volts, high = place(100e-12, -1e-3, 1.0e-9, -31.6e-6, 1.345e-9, 2e-9, 1.2e-9)
    assert volts == pytest.approx(-135.335e-6, rel=1e-4)
    assert high is None


def test_place_below_the_timed_range_moves_the_fall():
    # 2 ns is beyond the 31.6 uV decision at 1.345 ns: the clock falls
    # 50 ps after it, or 50 ps before it
    volts, high = place(100e-12, -1e-3, 1.0e-9, -31.6e-6, 1.345e-9, 2e-9, 1.95e-9)
    assert volts == -31.6e-6
    assert high == pytest.approx(1.395e-9)
    volts, high = place(100e-12, -1e-3, 1.0e-9, -31.6e-6, 1.345e-9, 2e-9, 2.05e-9)
    assert high == pytest.approx(1.295e-9)


def test_place_refuses_a_missing_time():
    with pytest.raises(DeadlineError):
        place(100e-12, -1e-3, 1.0e-9, -31.6e-6, float("nan"), 2e-9, 2.05e-9)
