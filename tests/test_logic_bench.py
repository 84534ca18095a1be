# ----------------------------------------------------------------------
# test_logic_bench.py    controller bench plan, verdict and runner
# ----------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, Plan, volts  # noqa: E402
from measure import codes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------
# Ideal converter
# ----------------------------------------------------------------------

def test_flash_state_on_both_signs():
    assert logic_bench.flash_state(volts(100.3)) == (1, (1, 1, 0, 0, 0, 0, 0))
    assert logic_bench.flash_state(volts(-100.3)) == (0, (0, 0, 1, 1, 1, 1, 1))
    assert logic_bench.flash_state(volts(-0.4)) == (0, (1,) * 7)
    assert logic_bench.flash_state(volts(0.4)) == (1, (0,) * 7)


def test_sar_code_is_the_ideal_code_over_the_range():
    for tenth in range(-5119, 5120, 37):
        vin = volts(tenth / 10 + 0.01)
        sign, therm = logic_bench.flash_state(vin)
        assert logic_bench.sar_code(vin, sign, therm) == codes.ideal_code(vin)


def test_missed_decision_counts_zero_and_drives_down():
    def missed(value, decision):
        vin = volts(value)
        return logic_bench.sar_code(vin, *logic_bench.flash_state(vin), missed=decision)

    # R 0.3 LSB above its threshold: one LSB low; far above it: 63 at most
    assert missed(0.3, 0) == 511
    assert missed(20.3, 0) == 511
    assert missed(-20.3, 0) == codes.ideal_code(volts(-20.3))
    assert missed(24.3, 3) == 535
    assert missed(20.7, 6) == 532


def test_forced_sign_selects_the_other_reference_set():
    sign, therm = logic_bench.forced_state(volts(-10.4), "sign:1")
    assert (sign, therm) == (1, (0,) * 7)
    assert logic_bench.sar_code(volts(-10.4), sign, therm) == 501


def test_forced_comparator():
    assert logic_bench.forced_state(volts(60.3), "therm1:0") == (1, (0,) * 7)
    assert logic_bench.forced_state(volts(70.3), "therm2:1") == (1, (1, 1, 0, 0, 0, 0, 0))
    with pytest.raises(BenchError):
        logic_bench.forced_state(volts(70.3), "therm8:1")


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

def test_frame_order_and_red():
    plan = Plan()
    assert plan.tester("clear", volts(100.3)) == "100000110"
    plan.convert("wrong_sign", volts(-10.4), "sign:1")
    assert plan.tester("set", volts(-10.4)) == "011111111"
    assert plan.tester("shifted_out", volts(-10.4)) == "011111110"


def test_red_follows_the_interval_bounds():
    plan = Plan()
    plan.convert("part_64", volts(0.4), "sign:0")
    assert plan.tester("after_64", volts(0.4))[-1] == "1"
    plan.convert("part_63", volts(-0.4))
    assert plan.tester("after_63", volts(-0.4))[-1] == "0"
    plan.convert("plus_500", volts(500.2))
    assert plan.tester("after_500", volts(500.2))[-1] == "0"


def test_reset_clears_red():
    plan = Plan()
    plan.convert("wrong_sign", volts(-10.4), "sign:1")
    plan.reset("reset", volts(100.3), 21300)
    assert plan.tester("after", volts(100.3))[-1] == "0"
    with pytest.raises(BenchError):
        plan.reset("late", volts(100.3), 40000)


def test_forcing_beyond_the_redundancy_is_refused():
    with pytest.raises(BenchError):
        Plan().convert("far", volts(200.3), "therm1:0")


def test_whole_plan():
    plan = logic_bench.build_plan()
    kinds = [step.kind for step in plan.steps]
    names = [step.name for step in plan.steps]
    assert len(set(names)) == len(names)
    assert {"convert", "tester", "reset", "reset_tester"} <= set(kinds)
    for name, _ in codes.held_inputs():
        assert f"held_{name}" in names
    for step in plan.steps:
        assert " " not in step.name
        if step.kind == "tester":
            assert len(step.want) == 9 and set(step.want) <= {"0", "1"}
    after_ends = plan.steps[names.index("frame_after_the_ends")]
    assert after_ends.want == "1" + "1" * 7 + "0"


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

VERDICT = "steps = 12\nfailures = 3\nunknown_outputs = 5\n"


def test_verdict_known_answer():
    assert logic_bench.read_verdict("# FAIL x = 4\n" + VERDICT) == \
        {"steps": 12, "failures": 3, "unknown_outputs": 5}


def test_verdict_in_either_order():
    swapped = "unknown_outputs = 5\nfailures = 3\nsteps = 12\n"
    assert logic_bench.read_verdict(swapped) == logic_bench.read_verdict(VERDICT)
    assert logic_bench.read_verdict("unknown_outputs = 3\nfailures = 5\nsteps = 12\n") == \
        {"steps": 12, "failures": 5, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    "steps = 12\nunknown_outputs = 5\n",
    "steps = 12\nfailures = 3\n",
    "steps = 12\nfailures = three\nunknown_outputs = 5\n",
    "steps = 12\nfailures = -1\nunknown_outputs = 5\n",
    "steps = 12\nfailures = 1.5\nunknown_outputs = 5\n",
    VERDICT + "failures = 0\n",
])
def test_missing_or_garbled_verdict_fails(text):
    with pytest.raises(BenchError):
        logic_bench.read_verdict(text)


def test_judge_counts_steps_and_lines():
    plan = Plan()
    plan.convert("one", volts(1.5))
    good = "# FAIL one: DRDY, expected 1, seen 0\nsteps = 1\nfailures = 1\nunknown_outputs = 0\n"
    verdict, details = logic_bench.judge(good, plan)
    assert verdict["failures"] == 1 and len(details) == 1
    with pytest.raises(BenchError):
        logic_bench.judge(good.replace("steps = 1", "steps = 0"), plan)
    with pytest.raises(BenchError):
        logic_bench.judge(good.replace("failures = 1", "failures = 2"), plan)


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed")
    return logic_bench.compile_bench(tmp_path_factory.mktemp("logic"))


def short_plan():
    plan = Plan()
    plan.convert("held", volts(-4.3))
    plan.convert("wrong_sign", volts(-10.4), "sign:1")
    plan.convert("missed_r", volts(0.3), "miss:0")
    plan.convert("zero_delay", volts(123.4), "ready:0")
    plan.tester("frame", volts(-10.4))
    plan.reset("reset", volts(100.3), 21300)
    plan.convert("after_reset", volts(100.3))
    return plan


def run_plan(image, folder, plan):
    path = folder / "plan.txt"
    path.write_text(plan.text())
    log = logic_bench.run_bench(image, path)
    return logic_bench.judge(log, plan)


def test_short_plan_passes(image, tmp_path):
    verdict, details = run_plan(image, tmp_path, short_plan())
    assert verdict == {"steps": 7, "failures": 0, "unknown_outputs": 0}, details


def test_wrong_code_is_caught_with_expected_and_seen(image, tmp_path):
    plan = short_plan()
    plan.steps[0].want = "500"
    verdict, details = run_plan(image, tmp_path, plan)
    assert verdict["failures"] == 2
    assert "code of held against the ideal code" in details[0]
    assert "expected 500, seen 507" in details[0]


def test_wrong_frame_is_caught(image, tmp_path):
    plan = short_plan()
    plan.steps[4].want = "011111110"
    verdict, details = run_plan(image, tmp_path, plan)
    assert verdict["failures"] == 1
    assert "frame bit 8" in details[0] and "expected 0, seen 1" in details[0]


# An unknown DRDY injected after a rising edge lasts to the next one,
# so exactly one edge sees it
def test_unknown_output_is_counted(tmp_path):
    image = logic_bench.compile_bench(tmp_path, extra=[CASES / "logic_unknown_drdy.sv"])
    plan = Plan()
    for value in (-4.3, 4.3, 100.3):
        plan.convert(f"held_{value}", volts(value))
    verdict, details = run_plan(image, tmp_path, plan)
    assert verdict["unknown_outputs"] == 1
    assert [line for line in details if line.startswith("# UNKNOWN")] == \
        ["# UNKNOWN DRDY at 84001 ps: 000000000x"]


def test_garbled_plan_fails(image, tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("convert held -7.5e-3 -\n")
    with pytest.raises(BenchError):
        logic_bench.run_bench(image, path)


def test_missing_model_or_parameters_fail(image, tmp_path):
    with pytest.raises(BenchError):
        logic_bench.compile_bench(tmp_path, model=tmp_path / "absent.sv")
    path = tmp_path / "plan.txt"
    path.write_text(short_plan().text())
    with pytest.raises(BenchError):
        logic_bench.run_bench(image, path, params=tmp_path / "absent.params")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError):
        logic_bench.compile_bench(tmp_path)
