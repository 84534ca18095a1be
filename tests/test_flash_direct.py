# ----------------------------------------------------------------------
# test_flash_direct.py    edges and THERM read of the direct bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flash_direct  # noqa: E402
from measure.spice import SpiceError  # noqa: E402


def figures_for(shift=0.0):
    names = flash_direct.edge_probes(1.2)[1]
    figures = {}
    for index, label in enumerate(names):
        figures[label] = 10e-9 + index * 1e-9
    # second edge of each net after its first
    for name, _ in flash_direct.PHASES:
        first, second = [label for label in names if label.startswith(name + "_")
                         and label.rsplit("_", 1)[0] == name]
        figures[first], figures[second] = 11e-9 + shift, 19e-9
    figures["clk_read"] = 25e-9
    return names, figures


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------

def test_edges_in_order_and_read_instant():
    names, figures = figures_for()
    times, read = flash_direct.edges_from(figures, names)
    assert times["prep"] == [11e-9, 19e-9]
    assert read == 25e-9


def test_edges_out_of_order_fail():
    names, figures = figures_for(shift=9e-9)
    with pytest.raises(SpiceError):
        flash_direct.edges_from(figures, names)


def test_missing_edge_fails():
    names, figures = figures_for()
    del figures["sclk_fall"]
    with pytest.raises(SpiceError):
        flash_direct.edges_from(figures, names)


def test_phases_replayed_at_channel_times():
    times = {name: [11e-9, 19e-9] for name, _ in flash_direct.PHASES}
    lines = flash_direct.phase_lines(times, 10e-9)
    prep = next(line for line in lines if line.startswith("vprep_src"))
    # prep starts high and falls 1 ns after the shift, 50 ps edge about it
    assert "0 {1*vdd}" in prep
    assert "9.75e-10 {1*vdd} 1.025e-09 {0*vdd}" in prep


# ----------------------------------------------------------------------
# THERM as the controller reads it
# ----------------------------------------------------------------------

@pytest.mark.parametrize("therm, outb, expected", [
    (1.19, 0.01, True),
    (0.01, 1.19, False),
    # undecided at the read: the default 0
    (0.02, 0.03, False),
    (0.55, 0.61, False),
])
def test_decision_with_default(therm, outb, expected):
    figures = {"therm4_read": therm, "outb4_read": outb}
    assert flash_direct.decision(figures, 1.2) is expected


def test_both_outputs_high_fail():
    with pytest.raises(SpiceError):
        flash_direct.decision({"therm4_read": 1.1, "outb4_read": 0.9}, 1.2)


def test_unread_outputs_fail():
    with pytest.raises(SpiceError):
        flash_direct.decision({"therm4_read": -9, "outb4_read": 0.0}, 1.2)
