# ----------------------------------------------------------------------
# test_flow.py    slack and violations of the routed controller
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.flow import FlowError, route_violations, sections, summary

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.log").read_text()
METRICS = (CASES / "flow_route.json").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------

def test_known_report():
    figures = summary(TIMING)
    assert figures["setup_slack_ns"] == pytest.approx(0.044, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.123, abs=1e-9)
    assert figures["setup_corner"] == "slow"
    assert figures["hold_corner"] == "fast"
    assert figures["ready_to_dac_ns"] == pytest.approx(0.834, abs=1e-9)
    assert figures["ready_endpoint"] == "DAC_EN[0]"


def test_violated_slack_keeps_its_sign():
    text = replaced(TIMING, "0.044   slack (MET)", "-0.044   slack (VIOLATED)")
    text = replaced(text, "worst slack max 0.044", "worst slack max -0.044")
    assert summary(text)["setup_slack_ns"] == pytest.approx(-0.044, abs=1e-9)


def test_known_route():
    # 3 DRC errors and 2 antenna nets at the last check
    assert route_violations(METRICS, ROUTE_LOG) == 5


# ----------------------------------------------------------------------
# Worst of two corners, in both orders
# ----------------------------------------------------------------------

def test_setup_worst_at_the_fast_corner():
    text = replaced(TIMING, "0.462   slack (MET)", "0.021   slack (MET)")
    text = replaced(text, "worst slack max 0.044", "worst slack max 0.021")
    figures = summary(text)
    assert figures["setup_slack_ns"] == pytest.approx(0.021, abs=1e-9)
    assert figures["setup_corner"] == "fast"


def test_hold_worst_at_the_slow_corner():
    text = replaced(TIMING, "0.268   slack (MET)", "0.101   slack (MET)")
    text = replaced(text, "worst slack min 0.123", "worst slack min 0.101")
    figures = summary(text)
    assert figures["hold_slack_ns"] == pytest.approx(0.101, abs=1e-9)
    assert figures["hold_corner"] == "slow"


def test_ready_path_counts_in_setup():
    text = replaced(TIMING, "0.066   slack (MET)", "0.012   slack (MET)")
    text = replaced(text, "worst slack max 0.044", "worst slack max 0.012")
    assert summary(text)["setup_slack_ns"] == pytest.approx(0.012, abs=1e-9)


# ----------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------

def test_no_ready_path_fails():
    head, _ = TIMING.split("=== ready to dac slow")
    with pytest.raises(FlowError, match="no path from CMP_READY"):
        summary(head + "=== ready to dac slow\nNo paths found.\n")


def test_ready_path_from_another_clock_fails():
    text = replaced(TIMING, "flip-flop clocked by cmp_ready)\nEndpoint: DAC_EN[0]",
                    "flip-flop clocked by clk)\nEndpoint: DAC_EN[0]")
    with pytest.raises(FlowError, match="not cmp_ready"):
        summary(text)


def test_ready_path_without_the_port_fails():
    text = replaced(TIMING, "^ CMP_READY (in)", "^ CMP_P (in)")
    with pytest.raises(FlowError, match="does not pass CMP_READY"):
        summary(text)


def test_ready_path_to_dac_up_fails():
    text = replaced(TIMING, "Endpoint: DAC_EN[0] (output port)", "Endpoint: DAC_UP[0] (output port)")
    with pytest.raises(FlowError, match="not at one DAC_EN"):
        summary(text)


def test_missing_section_fails():
    text = TIMING.replace("=== hold fast", "=== hold quick")
    with pytest.raises(FlowError, match="no section hold fast"):
        summary(text)


def test_garbled_slack_fails():
    text = replaced(TIMING, "0.462   slack (MET)", "0.4x2   slack (MET)")
    with pytest.raises(FlowError, match="not a number"):
        summary(text)


def test_disagreeing_worst_slack_fails():
    text = replaced(TIMING, "worst slack max 0.044", "worst slack max 0.144")
    with pytest.raises(FlowError, match="reported"):
        summary(text)


def test_check_setup_warning_fails():
    text = replaced(TIMING, "=== check_setup\n",
                    "=== check_setup\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(FlowError, match="unconstrained"):
        summary(text)


def test_empty_report_fails():
    assert sections("") == {}
    with pytest.raises(FlowError):
        summary("")


def test_route_without_drc_count_fails():
    with pytest.raises(FlowError, match="drc_errors"):
        route_violations('{"detailedroute__route__wirelength": 11020}', ROUTE_LOG)


def test_route_with_garbled_metrics_fails():
    with pytest.raises(FlowError, match="not JSON"):
        route_violations(METRICS[:40], ROUTE_LOG)
    with pytest.raises(FlowError, match="not a count"):
        route_violations('{"detailedroute__route__drc_errors": "ERR"}', ROUTE_LOG)


def test_route_without_antenna_check_fails():
    with pytest.raises(FlowError, match="antenna"):
        route_violations(METRICS, "[INFO DRT-0199]   Number of violations = 3.\n")
