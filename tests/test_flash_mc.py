# ----------------------------------------------------------------------
# test_flash_mc.py    mismatch bench: replay, reads and session
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flash_alone  # noqa: E402
import flash_mc  # noqa: E402
from measure.spice import SpiceError  # noqa: E402

# one block-run conversion (s from its start), ss_cold-like
EDGES = {
    "trk_e": [-1.55e-9, 6.47e-9],
    "trk":   [-0.72e-9, 7.14e-9],
    "trk_b": [-0.76e-9, 7.12e-9],
    "prep":  [-1.17e-9, 7.48e-9],
    "sclk":  [8.14e-9, 10.16e-9],
    "sel":   [9.19e-9],
    "read":  [12.03e-9],
}

DIVIDER = """divider session
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.end
"""


# ----------------------------------------------------------------------
# Replayed edges
# ----------------------------------------------------------------------

def test_replay_keeps_track_and_delays():
    times = flash_alone.replay_times(EDGES, 2, ["sel_h", "sel_l"], track_ns=6.0)
    for index in range(2):
        sample = flash_alone.sample_ns(index, 6.0)
        rise, fall = times["trk_e"][2 * index: 2 * index + 2]
        assert fall - rise == pytest.approx(6.0)
        assert fall == pytest.approx(sample)
        assert times["prep"][2 * index] - rise == pytest.approx(0.38)
        assert times["prep"][2 * index + 1] - sample == pytest.approx(1.01)
        assert times["sclk"][2 * index] - sample == pytest.approx(1.67)
    # SEL_H rises in the first conversion and clears with the next prep
    sample = flash_alone.sample_ns(0, 6.0)
    assert times["sel_h"] == pytest.approx([sample + 2.72, times["prep"][2]])
    assert times["sel_l"] == pytest.approx([flash_alone.sample_ns(1, 6.0) + 2.72])
    assert flash_alone.read_ns(EDGES, 1, 6.0) - flash_alone.sample_ns(1, 6.0) == pytest.approx(5.56)


# ----------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------

def test_sar_decision_reads_regeneration_as_low():
    assert flash_mc.sar_decision({"outp_r_0": 1.08, "outn_r_0": 0.0}, 1.08) is True
    assert flash_mc.sar_decision({"outp_r_0": 0.0, "outn_r_0": 1.08}, 1.08) is False
    assert flash_mc.sar_decision({"outp_r_0": 1.08, "outn_r_0": 1.08}, 1.08) is False
    with pytest.raises(SpiceError):
        flash_mc.sar_decision({"outp_r_0": 0.0, "outn_r_0": 0.0}, 1.08)


@pytest.mark.parametrize("errors, expected", [
    ([50.0, -20.0], 100 * 52.0 / 112.5),   # sign worst, first
    ([-20.0, 50.0], 100 * 52.0 / 56.25),   # flash worst, second
])
def test_range_used_takes_the_worst_in_either_order(errors, expected):
    assert flash_mc.range_used_pct(errors, ["sign", "c1_pos"], -2.0) == pytest.approx(expected)
    assert flash_mc.range_used_pct(errors[::-1], ["c1_pos", "sign"], -2.0) == pytest.approx(
        100 * 52.0 / (112.5 if errors[0] == 50.0 else 56.25))


def test_alter_lines_repeat_the_deck_inputs():
    names, nominal = flash_mc.thresholds(True)
    trial = dict(zip(names, nominal / 1000.0))
    deck = flash_mc.deck("header.spice", "cells.spice", EDGES, trial, True)
    for line in flash_mc.alter_lines(trial, True):
        if "[pwl]" in line:
            source = line.split("@")[1].split("[")[0]
            points = line.split("[ ")[1].split(" ]")[0]
            deck_line = next(text for text in deck.splitlines() if text.lower().startswith(source + " "))
            assert [float(word.rstrip("n")) for word in points.split()] == pytest.approx(
                [float(word.rstrip("n")) for word in deck_line.split("PWL(")[1].rstrip(")").split()])


# ----------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------

def test_session_runs_and_fails_on_errors(tmp_path):
    session = flash_mc.Session(DIVIDER, tmp_path)
    try:
        output = session.command(["op", "let vb = v(b)", 'echo "vb = $&vb"'])
        assert "vb = 0.9" in output
        output = session.command(["alter v1 dc = 2.4", "op", "let vb = v(b)", 'echo "vb = $&vb"'])
        assert "vb = 1.8" in output
        # more than a pipe holds in both directions at once
        output = session.command([f"echo line {index} of a long list" for index in range(5000)])
        assert "line 4999 of a long list" in output
        with pytest.raises(SpiceError):
            session.command(["no_such_thing"])
        with pytest.raises(SpiceError):
            session.command(["quit"])
    finally:
        session.close()
