# ----------------------------------------------------------------------
# test_ctrl.py    controller unit testbench in Icarus
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path_factory.mktemp("ctrl") / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "rtl" / "logfoldsar_ctrl.sv"),
                    str(ROOT / "tests" / "ctrl" / "ctrl_tb.sv")],
                   check=True, capture_output=True, text=True)
    return image


def run_bench(image, ready_delay_ps, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), f"+ready_delay_ps={ready_delay_ps}", *plusargs],
                            capture_output=True, text=True, timeout=120)
    match = re.search(r"^FAILURES = (\d+)$", result.stdout, re.MULTILINE)
    assert match, "the testbench printed no verdict:\n" + result.stdout[-2000:]
    return int(match.group(1)), result.stdout


# A comparator as slow as its 0.7 ns budget
def test_ready_after_the_comparison(simulation):
    failures, log = run_bench(simulation, 700)
    assert failures == 0, log


# Ready with no delay after the clock edge: a cycle that moved on the
# rising edge would let the next decision into the previous bit latch
def test_ready_with_no_delay(simulation):
    failures, log = run_bench(simulation, 0)
    assert failures == 0, log


# R and B2 decisions whose ready never rises: the bit must be driven down
# at the fall of its clock and counted as 0
def test_decision_never_ready(simulation):
    failures, log = run_bench(simulation, 700, "+miss=never")
    assert "miss=never" in log and failures == 0, log


# Ready 50 ps after the fall, with the true bit 1: too late to change it
def test_decision_after_the_fall(simulation):
    failures, log = run_bench(simulation, 700, "+miss=late", "+late_ps=50")
    assert "miss=late" in log and failures == 0, log
