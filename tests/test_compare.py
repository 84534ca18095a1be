# ----------------------------------------------------------------------
# test_compare.py    plate difference and codes of two runs
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.compare import (CompareError, compare_folders, plate_before_comparisons,
                             plate_shift, printed_codes, step_left_at_comparison)

LOG = """\
# sign-4.3   vin    -7.559 mV  code  507  ideal  507  error +0 LSB  power 771.2 uW
# sign+4.3   vin     7.559 mV  code  516  ideal  516  error +0 LSB  power 760.0 uW
# sign-4.3   model code  507  transistors  507  difference +0
error_lsb = 0
"""


def clocked_plates(slope=2.0, sign=1.0):
    # clock rises through 0.6 V at 1, 3 and 5 ns; plates differ by
    # slope * t volts per ns
    time = np.linspace(0, 6e-9, 6001)
    clock = np.where((time % 2e-9) >= 1e-9, 1.2, 0.0)
    top_p = 0.225 + sign * 0.5 * slope * time * 1e9 * 1e-3
    top_n = 0.225 - sign * 0.5 * slope * time * 1e9 * 1e-3
    return time, top_p, top_n, clock


def test_plate_difference_known_answer():
    time, top_p, top_n, clock = clocked_plates()
    edges, values = plate_before_comparisons(time, top_p, top_n, clock, lead_s=0.1e-9)
    assert edges == pytest.approx([1e-9, 3e-9, 5e-9], abs=1.1e-12)
    assert values == pytest.approx([1.8e-3, 5.8e-3, 9.8e-3], abs=2e-6)


def test_plate_difference_sign_follows_the_plates():
    time, top_p, top_n, clock = clocked_plates(sign=-1.0)
    _, values = plate_before_comparisons(time, top_p, top_n, clock, lead_s=0.1e-9)
    assert values == pytest.approx([-1.8e-3, -5.8e-3, -9.8e-3], abs=2e-6)


def test_plate_shift_is_the_largest_change_in_either_order():
    edges = np.array([1.0, 2.0, 3.0])
    first = (edges, np.array([0.0, 1e-3, 2e-3]))
    second = (edges, np.array([0.0, 1.2e-3, 1.9e-3]))
    assert plate_shift(first, second) == pytest.approx(0.2e-3)
    assert plate_shift(second, first) == pytest.approx(0.2e-3)


def test_plate_shift_needs_the_same_comparisons():
    with pytest.raises(CompareError):
        plate_shift((np.array([1.0, 2.0]), np.zeros(2)), (np.array([1.0]), np.zeros(1)))


def test_no_clock_edge_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(CompareError):
        plate_before_comparisons(time, time, time, np.zeros(11))


def test_printed_codes_known_answer():
    assert printed_codes(LOG) == {"sign-4.3": 507, "sign+4.3": 516}


def test_printed_codes_missing_fails():
    with pytest.raises(CompareError):
        printed_codes("error_lsb = 0\n# sign-4.3 model code 507\n")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(CompareError):
        compare_folders(tmp_path / "reference", tmp_path / "candidate")


def settling_plates(left=3e-3, settled=-2e-3):
    # the difference approaches settled with a 0.3 ns time constant and
    # holds left at the clock edge (12 ns); the step's enable rises at 13.5 ns
    # and its plates move at 13.6 ns
    time = np.linspace(0, 16e-9, 16001)
    clock = np.where((time >= 4e-9) & (time < 6e-9) | (time >= 12e-9), 1.08, 0.0)
    enable = np.where(time >= 13.5e-9, 1.08, 0.0)
    tail = left * np.exp(-(time - 12e-9) / 0.3e-9)
    difference = settled + np.where(time < 13.6e-9, tail, 0.02)
    return time, 0.225 + difference / 2, 0.225 - difference / 2, clock, enable


def test_step_left_known_answer():
    time, top_p, top_n, clock, enable = settling_plates()
    left = step_left_at_comparison(time, top_p, top_n, clock, enable, start=10e-9, lead_s=0.0)
    # 3 mV at 12 ns, 3 mV * exp(-5) still there at 13.5 ns
    assert left == pytest.approx(3e-3 * (1 - np.exp(-5.0)), abs=2e-5)


def test_step_left_follows_the_sign_in_both_orders():
    time, top_p, top_n, clock, enable = settling_plates(left=-3e-3, settled=2e-3)
    low = step_left_at_comparison(time, top_p, top_n, clock, enable, start=10e-9, lead_s=0.0)
    time, top_p, top_n, clock, enable = settling_plates(left=1e-3, settled=-4e-3)
    high = step_left_at_comparison(time, top_p, top_n, clock, enable, start=10e-9, lead_s=0.0)
    assert low == pytest.approx(-3e-3 * (1 - np.exp(-5.0)), abs=2e-5)
    assert high == pytest.approx(1e-3 * (1 - np.exp(-5.0)), abs=2e-5)


def test_step_left_takes_the_first_edge_after_start():
    time, top_p, top_n, clock, enable = settling_plates()
    # the clock edge at 4 ns lies before start and is not the comparison
    left = step_left_at_comparison(time, top_p, top_n, clock, enable, start=10e-9, lead_s=0.0)
    early = step_left_at_comparison(time, top_p, top_n, clock, enable, start=3e-9, lead_s=0.0)
    assert left != pytest.approx(early, abs=1e-4)


def test_step_left_without_a_step_fails():
    time, top_p, top_n, clock, enable = settling_plates()
    with pytest.raises(CompareError):
        step_left_at_comparison(time, top_p, top_n, clock, np.zeros_like(time), start=10e-9)


def test_step_left_with_a_garbled_wave_fails():
    time, top_p, top_n, clock, enable = settling_plates()
    top_p[100] = np.nan
    with pytest.raises(CompareError):
        step_left_at_comparison(time, top_p, top_n, clock, enable, start=10e-9)
    with pytest.raises(CompareError):
        step_left_at_comparison(time, top_p[:-1], top_n, clock, enable, start=10e-9)
