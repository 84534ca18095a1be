# ----------------------------------------------------------------------
# test_channel.py    channel deck sources and code read-out
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import channel  # noqa: E402
from measure.codes import CodeError  # noqa: E402


def pwl_points(text):
    body = re.fullmatch(r"pwl\((.*)\)", text).group(1)
    values = re.findall(r"\{[^}]*\}|\S+", body)
    return list(zip(values[0::2], values[1::2]))


# ----------------------------------------------------------------------
# Input source
# ----------------------------------------------------------------------

def test_one_input_is_a_level():
    assert channel.input_wave(lambda vin: f"vcm + {vin}", [0.25]) == "{vcm + 0.25}"


def test_inputs_step_in_track_before_each_conversion():
    points = pwl_points(channel.input_wave(lambda vin: f"{vin}", [0.1, -0.3, 0.2]))
    assert points[0] == ("0", "{0.1}")
    # 1 ns before conversion 1 starts at 53 ns, with a 50 ps edge
    assert float(points[1][0]) == pytest.approx(52e-9)
    assert points[1][1] == "{0.1}"
    assert float(points[2][0]) == pytest.approx(52.05e-9)
    assert points[2][1] == "{-0.3}"
    assert float(points[3][0]) == pytest.approx(92e-9)
    assert points[4][1] == "{0.2}"
    assert len(points) == 5


# ----------------------------------------------------------------------
# Clock source
# ----------------------------------------------------------------------

def high_time(points, cycle):
    rise = channel.FIRST_EDGE + cycle * channel.PERIOD
    times = [float(time) for time, _ in points]
    start = times.index(pytest.approx(rise))
    return times[start + 2] - times[start]


def test_clock_keeps_every_other_cycle():
    points = pwl_points(channel.clock_wave(40e-9, {6: 0.4e-9}))
    assert high_time(points, 6) == pytest.approx(0.4e-9)
    assert high_time(points, 5) == pytest.approx(2e-9)
    assert high_time(points, 7) == pytest.approx(2e-9)


def test_clock_refuses_a_high_time_beyond_the_period():
    with pytest.raises(ValueError):
        channel.clock_wave(40e-9, {6: 4.5e-9})
    with pytest.raises(ValueError):
        channel.clock_wave(40e-9, {6: 0.0})


# ----------------------------------------------------------------------
# Code read-out
# ----------------------------------------------------------------------

def event_rows(strobes):
    """DRDY strobes 4 ns long, DOUT set to 100 + n at strobe n."""
    rows = [(0.0, {**{bit: 0 for bit in channel.DOUT}, "drdy": 0})]
    for number, time in enumerate(strobes):
        word = 100 + number
        state = {bit: (word >> (9 - k)) & 1 for k, bit in enumerate(channel.DOUT)}
        rows.append((time, {**state, "drdy": 1}))
        rows.append((time + 4e-9, {**state, "drdy": 0}))
    return rows


def test_each_code_at_its_own_strobe():
    ends = [channel.conversion_start(n) + 0.15e-9 for n in (1, 2, 3)]
    rows = event_rows(ends)
    assert [channel.code_at_end(rows, n) for n in range(3)] == [100, 101, 102]


def test_a_missing_strobe_is_not_taken_from_the_next_conversion():
    rows = event_rows([channel.conversion_start(2) + 0.15e-9])
    assert channel.code_at_end(rows, 1) == 100
    with pytest.raises(CodeError):
        channel.code_at_end(rows, 0)


# ----------------------------------------------------------------------
# Integration setting
# ----------------------------------------------------------------------

CONTEXT = {"vdd": 1.2, "header": "corner.spice", "netlist": "cells.spice"}


def control_block(text):
    return text[text.index(".control"):text.index(".endc")]


def test_held_input_decks_raise_xtrtol_before_the_run():
    text = channel.deck(CONTEXT, 0.1, 20e-9)
    assert ".option method=gear reltol=1e-3" in text
    block = control_block(text)
    assert block.index("set xtrtol=7") < block.index("run")


def test_edge_decks_keep_trtol_at_one():
    text = channel.deck(CONTEXT, 0.1, 20e-9, integration=channel.EDGES)
    assert ".option method=gear reltol=1e-3" in text
    assert "xtrtol" not in text


# ----------------------------------------------------------------------
# Controller load
# ----------------------------------------------------------------------

def test_every_core_output_carries_the_controller_load():
    text = channel.deck(CONTEXT, 0.1, 20e-9)
    loads = re.findall(r"^xload_(\w+) load_\1 (\w+) vdd 0 sg13g2_inv_1$", text, re.MULTILINE)
    assert sorted(pin for pin, _ in loads) == sorted(channel.FROM_CORE)
    assert all(pin == net for pin, net in loads)
    for pin in channel.FROM_CORE:
        assert f"cload_{pin} {pin} 0 50f" in text
    assert "sg13g2_stdcell.spice" in text


def test_controller_load_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(channel.spice.SpiceError):
        channel.deck(CONTEXT, 0.1, 20e-9)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(channel.spice.SpiceError):
        channel.deck(CONTEXT, 0.1, 20e-9)
