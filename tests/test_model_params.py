# ----------------------------------------------------------------------
# test_model_params.py    model parameters from block runs
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_params  # noqa: E402
from model_params import ParameterError  # noqa: E402
from measure import weights  # noqa: E402

UNIT_FF = 2.0


def array(ground_p=0.0, ground_n=0.0, cross=0.0, b4_p=16 * UNIT_FF, b4_n=16 * UNIT_FF):
    values = {}
    for side in "pn":
        for group, count in weights.GROUPS:
            values[f"cap_{side}_{group}_ff"] = count * UNIT_FF
    values.update(cap_p_b4_ff=b4_p, cap_n_b4_ff=b4_n, top_p_ground_ff=ground_p,
                  top_n_ground_ff=ground_n, top_cross_ff=cross)
    return values


# ----------------------------------------------------------------------
# Top-plate share
# ----------------------------------------------------------------------

def test_share_of_a_bare_array_is_one():
    assert model_params.top_share(array()) == pytest.approx(1.0, rel=1e-12)


def test_share_with_ground_and_cross_capacitance():
    # 1024 fF a side with 1024 fF to ground halves the step; 256 fF
    # between the plates takes 2 x 256 more from the difference
    assert model_params.top_share(array(1024, 1024)) == pytest.approx(0.5, rel=1e-9)
    assert model_params.top_share(array(0, 0, 256)) == pytest.approx(1024 / 1536, rel=1e-9)


def test_share_follows_the_b4_weight():
    # B4 at 40 fF a side: 0.9 V x 40 fF over 1032 fF against 16/512 x 0.9 V
    assert model_params.top_share(array(b4_p=40, b4_n=40)) == pytest.approx(40 / 1032 * 32, rel=1e-9)
    # 40 and 24 fF: each side's own swing
    expected = (0.45 * 40 / 1032 + 0.45 * 24 / 1016) / (16 * 0.9 / 512)
    assert model_params.top_share(array(b4_p=40, b4_n=24)) == pytest.approx(expected, rel=1e-9)


def test_load_brings_the_share_back():
    values = array(60, 45, 70)
    for share in (0.74, 0.70):
        load = model_params.comparator_load_ff(values, share)
        assert model_params.top_share(values, load) == pytest.approx(share, rel=1e-9)
    assert model_params.comparator_load_ff(array(), 0.5) == pytest.approx(1024, rel=1e-6)


def test_share_out_of_reach_fails():
    with pytest.raises(ParameterError):
        model_params.comparator_load_ff(array(100, 100), 0.99)
    with pytest.raises(ParameterError):
        model_params.comparator_load_ff(array(), 0.1)


# ----------------------------------------------------------------------
# SAR comparator offset and regeneration
# ----------------------------------------------------------------------

def test_offset_bracket_in_any_order():
    decisions = [(-0.3, False, 700), (0.5, True, 650), (0.1, False, 720), (0.2, True, 710)]
    assert model_params.offset_bracket(decisions) == (0.1, 0.2)
    assert model_params.offset_bracket(decisions[::-1]) == (0.1, 0.2)


def test_offset_bracket_needs_both_answers_in_order():
    with pytest.raises(ParameterError):
        model_params.offset_bracket([(0.1, True, 700), (0.2, True, 700)])
    with pytest.raises(ParameterError):
        model_params.offset_bracket([(0.1, True, 700), (0.2, False, 700)])


def test_regeneration_known_answer():
    # 600 ps at 1 mV, 50 ps more for each e-fold less input
    decisions = [(top, top > 0, 600 - 50 * math.log(abs(top)))
                 for top in (-3.0, -1.0, -0.3, 0.2, 0.5, 2.0)]
    delay, regen = model_params.regeneration(decisions, 0.0)
    assert delay == pytest.approx(600, rel=1e-9)
    assert regen == pytest.approx(50, rel=1e-9)


def test_regeneration_needs_slower_small_inputs():
    decisions = [(top, top > 0, 600 + 50 * math.log(abs(top))) for top in (-3.0, 0.2, 2.0)]
    with pytest.raises(ParameterError):
        model_params.regeneration(decisions, 0.0)
    with pytest.raises(ParameterError):
        model_params.regeneration([(1.0, True, 600), (-1.1, False, 610)], 0.0)


# ----------------------------------------------------------------------
# Deck reuse
# ----------------------------------------------------------------------

def test_circuit_lines_keep_the_circuit(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join([
        "bench title",
        ".include ../circuits/ladder.sp",
        ".include models.lib",
        ".subckt edge in out",
        "R1 in out 1k",
        ".ends edge",
        ".control",
        "tran 1p 1n",
        ".endc",
        ".end",
    ]))
    assert model_params.circuit_lines(deck) == [
        ".include models.lib", ".subckt edge in out", "R1 in out 1k", ".ends edge"]
