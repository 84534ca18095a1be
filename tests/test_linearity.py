# ----------------------------------------------------------------------
# test_linearity.py    DNL and INL from a code-density histogram
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.linearity import LinearityError, ramp_linearity, worst


def ramp(edges, hits=16):
    """Codes of a ramp through the given transition levels (LSB), hits
    samples a nominal LSB."""
    edges = np.asarray(edges)
    levels = np.arange(-2 * hits, int((edges[-1] + 2) * hits)) / hits
    return np.searchsorted(edges, levels, side="right")


def ideal_edges(bits=10):
    return np.arange(1, 2 ** bits, dtype=float)


def test_ideal_ramp_is_flat():
    result = ramp_linearity(ramp(ideal_edges()))
    assert result.hits_per_code == pytest.approx(16.0)
    assert np.max(np.abs(result.dnl)) < 1e-12
    assert np.max(np.abs(result.inl)) < 1e-12
    assert result.missing == []


def test_wide_and_missing_codes():
    edges = ideal_edges()
    # edge k leaves code k: code 299 half an LSB narrow, 300 half wide
    edges[299] -= 0.5
    # code 599 missing, 600 twice as wide
    edges[599] = edges[598]
    result = ramp_linearity(ramp(edges))
    assert result.dnl[298] == pytest.approx(-0.5, abs=0.01)
    assert result.dnl[299] == pytest.approx(0.5, abs=0.01)
    assert result.dnl[598] == pytest.approx(-1.0, abs=0.01)
    assert result.dnl[599] == pytest.approx(1.0, abs=0.01)
    assert result.missing == [599]
    assert result.worst_dnl() == pytest.approx(-1.0, abs=0.01)


def test_bow_gives_inl_with_its_sign():
    edges = ideal_edges()
    bow = 2.0 * np.sin(np.pi * np.arange(edges.size) / (edges.size - 1))
    result = ramp_linearity(ramp(edges + bow))
    assert result.worst_inl() == pytest.approx(2.0, abs=0.1)
    result = ramp_linearity(ramp(edges - bow))
    assert result.worst_inl() == pytest.approx(-2.0, abs=0.1)


def test_gain_error_leaves_no_inl():
    result = ramp_linearity(ramp(ideal_edges() * 1.03, hits=20))
    assert np.max(np.abs(result.inl)) < 0.1


def test_worst_keeps_the_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([0.7, -0.2, -0.5]) == 0.7


def test_ramp_short_of_an_end_fails():
    codes = ramp(ideal_edges())
    with pytest.raises(LinearityError, match="both ends"):
        ramp_linearity(codes[codes < 1023])


def test_sparse_or_garbled_codes_fail():
    with pytest.raises(LinearityError, match="hits a code"):
        ramp_linearity(ramp(ideal_edges(), hits=2))
    with pytest.raises(LinearityError):
        ramp_linearity(["0", "x", "1023"])
    with pytest.raises(LinearityError):
        ramp_linearity(np.array([0, 1.5, 1023]))
    with pytest.raises(LinearityError):
        ramp_linearity([])
