# ----------------------------------------------------------------------
# test_codes.py    ideal code, code error and event records
# ----------------------------------------------------------------------

import pytest

from measure import codes
from measure.codes import CodeError


def test_lsb_and_ideal_code():
    assert codes.LSB == pytest.approx(1.7578125e-3)
    assert codes.ideal_code(0.0) == 512
    assert codes.ideal_code(-1e-6) == 511
    assert codes.ideal_code(100.5 * codes.LSB) == 612
    assert codes.ideal_code(-100.5 * codes.LSB) == 411
    assert codes.ideal_code(2.0) == 1023
    assert codes.ideal_code(-2.0) == 0


def test_ideal_code_uses_the_reference():
    # half the reference halves the LSB: 0.1 V is 56.9 or 113.8 LSB
    assert codes.ideal_code(0.1) == 568
    assert codes.ideal_code(0.1, vref=0.45) == 625


def test_code_error_sign_and_size():
    vin = 50.2 * codes.LSB
    assert codes.code_error_lsb(564, vin) == 2
    assert codes.code_error_lsb(560, vin) == -2
    assert codes.code_error_lsb(562, vin) == 0


def test_worst_error_either_order():
    assert codes.worst_error([1, -3, 2]) == -3
    assert codes.worst_error([2, -3, 1][::-1]) == -3
    assert codes.worst_error([-1, 4]) == 4
    assert codes.worst_error([4, -1]) == 4


@pytest.mark.parametrize("bad", [None, -1, 1024, 3.5])
def test_code_error_refuses_garbage(bad):
    with pytest.raises(CodeError):
        codes.code_error_lsb(bad, 0.0)


def test_worst_error_refuses_empty():
    with pytest.raises(CodeError):
        codes.worst_error([])


def test_held_inputs():
    inputs = dict(codes.held_inputs())
    assert len(inputs) == 12
    assert inputs["sign-2.5"] == pytest.approx(-2.5 * codes.LSB)
    assert inputs["sign+3.5"] == pytest.approx(3.5 * codes.LSB)
    assert inputs["sign+4.3"] == pytest.approx(4.3 * codes.LSB)
    assert inputs["-T4-4.3"] == pytest.approx(-(224 + 4.3) * codes.LSB)
    assert inputs["+T7+4.3"] == pytest.approx((416 + 4.3) * codes.LSB)


def test_redundancy_at_the_ends_and_with_a_wrong_sign():
    # +500 LSB: perfect flash, SAR part 116 within 32..127
    assert not codes.redundancy_used(1012, 1, 7)
    # -FS and +FS
    assert not codes.redundancy_used(0, 0, 0)
    assert not codes.redundancy_used(1023, 1, 7)
    # -10 LSB decided with a wrong sign: SAR part 54 lies outside 64..95
    assert codes.redundancy_used(502, 1, 0)
    # the same code from a right sign uses no redundancy
    assert not codes.redundancy_used(502, 0, 7)


def test_split_code_refuses_a_mismatch():
    with pytest.raises(CodeError):
        codes.split_code(10, 1, 0)


LISTING = """
**** Results Data ****

Time or Step
drdy
o1
o0


0.000000000e+00    0s    0s    0s
1.300000000e-08    1s    1s    0s
1.700000000e-08    0s    1s    1s
"""


def test_parse_eprint_and_words():
    rows = codes.parse_eprint(LISTING, ["drdy", "o1", "o0"])
    assert codes.word_at(rows, ["o1", "o0"], 14e-9) == 2
    assert codes.word_at(rows, ["o1", "o0"], 20e-9) == 3
    assert codes.rising_edges(rows, "drdy") == [13e-9]


def test_parse_eprint_refuses_garbage():
    with pytest.raises(CodeError):
        codes.parse_eprint("nothing here", ["a"])
    with pytest.raises(CodeError):
        codes.parse_eprint(LISTING, ["drdy", "o1"])
    rows = codes.parse_eprint(LISTING.replace("0.000000000e+00    0s    0s    0s", "0.000000000e+00    Us    Us    Us"), ["drdy", "o1", "o0"])
    with pytest.raises(CodeError):
        codes.value_at(rows, "o0", 1e-9)
