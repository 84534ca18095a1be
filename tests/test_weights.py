# ----------------------------------------------------------------------
# test_weights.py    CDAC group weights from an extracted netlist
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.weights import (WeightError, capacitors, report, value, weights,
                             worst)

CASES = Path(__file__).parent / "cases"

# 1.15 um square cap_cmim: 1.5 fF/um2 x 1.3225 um2 + 40 aF/um x 4.6 um
UNIT_FF = 2.16775


# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------

def test_known_array():
    table = weights(capacitors(CASES / "weights_known.spice"))
    p, n = table["p"], table["n"]

    # 4.336 fF of wiring between top_p and ps, 1.084 fF on nu1
    assert p["ff"]["s"] == pytest.approx(224 * UNIT_FF + 4.336, rel=1e-9)
    assert p["unit_ff"] == pytest.approx((512 * UNIT_FF + 4.336) / 512, rel=1e-9)
    assert p["error_pct"]["s"] == pytest.approx(0.5003, abs=1e-3)
    assert p["error_pct"]["u1"] == pytest.approx(-0.3891, abs=1e-3)
    assert n["error_pct"]["u1"] == pytest.approx(1.4636, abs=1e-3)
    assert n["error_pct"]["s"] == pytest.approx(-0.0977, abs=1e-3)

    # ground on both sides of the element, 0 as ground, ps-ns not counted
    assert p["top_ground_ff"] == pytest.approx(60.0)
    assert n["top_ground_ff"] == pytest.approx(30.0)
    assert p["top_other_ff"] == pytest.approx(5.0)
    assert worst(table) == ("nu1", pytest.approx(1.4636, abs=1e-3))
    assert "worst group nu1" in report(table)


def test_continuation_and_units(tmp_path):
    text = (CASES / "weights_known.spice").read_text()
    text = text.replace("X0 top_p ps cap_cmim w=1.15u l=1.15u m=224",
                        "X0 top_p ps cap_cmim\n+ w=1.15u l=1.15u\n+ m=224")
    text = text.replace("Cw2 top_p vss 50f", "Cw2 top_p vss 0.05p")
    path = tmp_path / "continued.spice"
    path.write_text(text)
    table = weights(capacitors(path))
    assert table["p"]["ff"]["s"] == pytest.approx(224 * UNIT_FF + 4.336, rel=1e-9)
    assert table["p"]["top_ground_ff"] == pytest.approx(60.0)


def test_values():
    assert value("4.3f") == pytest.approx(4.3e-15)
    assert value("1.2e-13") == pytest.approx(1.2e-13)
    assert value("2MEG") == pytest.approx(2e6)
    assert value("1.15u") == pytest.approx(1.15e-6)


# ----------------------------------------------------------------------
# Wrong arrays
# ----------------------------------------------------------------------

def test_swapped_groups_caught():
    table = weights(capacitors(CASES / "weights_swapped.spice"))
    assert table["p"]["error_pct"]["b1"] == pytest.approx(100.0, abs=1e-6)
    assert table["p"]["error_pct"]["b2"] == pytest.approx(-50.0, abs=1e-6)
    assert table["n"]["error_pct"]["b1"] == pytest.approx(0.0, abs=1e-9)
    assert worst(table)[0] == "pb1"


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (3.0, -2.0)])
def test_worst_in_both_orders(first, second):
    table = {"p": {"error_pct": {"s": first, "u1": 0.1}},
             "n": {"error_pct": {"s": second, "u1": -0.1}}}
    assert worst(table) == ("ps", first)
    table = {"p": {"error_pct": {"s": second, "u1": 0.1}},
             "n": {"error_pct": {"s": first, "u1": -0.1}}}
    assert worst(table) == ("ns", first)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(WeightError, match="no netlist"):
        capacitors(tmp_path / "absent.spice")


def test_garbled_value_fails():
    with pytest.raises(WeightError, match="not a number"):
        capacitors(CASES / "weights_garbled.spice")


def test_missing_group_fails(tmp_path):
    text = (CASES / "weights_known.spice").read_text()
    path = tmp_path / "no_d.spice"
    path.write_text(text.replace("X14 top_p pd cap_cmim w=1.15u l=1.15u m=1\n", ""))
    with pytest.raises(WeightError, match="top_p and pd"):
        weights(capacitors(path))


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.end\n")
    with pytest.raises(WeightError, match="no capacitor"):
        capacitors(path)


# ----------------------------------------------------------------------
# One subcircuit of a larger netlist
# ----------------------------------------------------------------------

def test_array_alone_from_a_netlist_of_cells():
    path = CASES / "weights_two_cells.spice"
    # the comparator's 200 fF on each top plate counts only without cell
    assert weights(capacitors(path))["p"]["top_ground_ff"] == pytest.approx(260.0)
    table = weights(capacitors(path, cell="cdac_array"))
    assert table["p"]["top_ground_ff"] == pytest.approx(60.0)
    assert table["n"]["top_ground_ff"] == pytest.approx(30.0)
    assert table["p"]["ff"]["s"] == pytest.approx(224 * UNIT_FF + 4.336, rel=1e-9)


def test_missing_cell_fails():
    with pytest.raises(WeightError, match="0 complete definitions"):
        capacitors(CASES / "weights_known.spice", cell="nocell")


def test_cell_defined_twice_fails(tmp_path):
    text = (CASES / "weights_known.spice").read_text()
    path = tmp_path / "twice.spice"
    path.write_text(text + "\n" + text)
    with pytest.raises(WeightError, match="2 complete definitions"):
        capacitors(path, cell="cdac_array")
