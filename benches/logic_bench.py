# ----------------------------------------------------------------------
# logic_bench.py    controller around the model in Icarus
# ----------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes  # noqa: E402

CONTROLLER = ROOT / "rtl" / "logfoldsar_ctrl.sv"
MODEL = ROOT / "model" / "logfoldsar_model.sv"
TESTBENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
IDEAL_PARAMS = ROOT / "tests" / "cases" / "model_ideal.params"

# The whole plan runs in a few seconds; the time-out only guards
# against a hung simulator.
HANG_GUARD_S = 600
SHOWN_LINES = 40

UNARY = 32
SIGN_WEIGHT = 224
DRIVER_WEIGHTS = (32, 16, 8, 4, 2, 1)


class BenchError(RuntimeError):
    pass


def volts(value_lsb):
    return value_lsb * codes.LSB


# ----------------------------------------------------------------------
# Ideal converter
# ----------------------------------------------------------------------

def flash_state(vin_v):
    """Sign and thermometer (c1 .. c7) of an ideal flash."""
    value = vin_v / codes.LSB
    sign = int(value > 0)
    therm = tuple(int(value > 64 * j - 32) if sign else int(value > -(64 * j - 32))
                  for j in range(1, 8))
    return sign, therm


def forced_state(vin_v, forcing):
    """The flash state that the controller reads under a forcing."""
    sign, therm = flash_state(vin_v)
    if forcing.startswith("sign:"):
        sign = int(forcing[5:])
        value = vin_v / codes.LSB
        # the thermometer follows the reference set that the sign selects
        therm = tuple(int(value > 64 * j - 32) if sign else int(value > -(64 * j - 32))
                      for j in range(1, 8))
    elif forcing.startswith("therm"):
        match = re.fullmatch(r"therm([1-7]):([01])", forcing)
        if not match:
            raise BenchError(f"unknown forcing: {forcing}")
        therm = list(therm)
        therm[int(match.group(1)) - 1] = int(match.group(2))
        therm = tuple(therm)
    return sign, therm


def sar_code(vin_v, sign, therm, missed=None):
    """Corrected code of an ideal CDAC and comparator from a flash state,
    with SAR decision `missed` (0 for R) taken as 0."""
    value = vin_v / codes.LSB
    level = (SIGN_WEIGHT if sign else -SIGN_WEIGHT) + sum(UNARY if c else -UNARY for c in therm)
    part = 0
    for index in range(7):
        bit = 0 if index == missed else int(value > level)
        part += bit << (6 - index)
        if index < 6:
            level += DRIVER_WEIGHTS[index] if bit else -DRIVER_WEIGHTS[index]
    return 448 * sign + 64 * sum(therm) + part


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

@dataclass
class Step:
    kind: str
    name: str
    vin_v: float
    forcing: str
    want: str

    def line(self):
        return f"{self.kind:<13} {self.name:<34} {self.vin_v:+.9e} {self.forcing:<9} {self.want}"


class Plan:
    """Steps with their expected codes and frames.  RED is followed from
    step to step: set by a normal conversion that used the redundancy,
    cleared by a frame or a reset."""

    def __init__(self):
        self.steps = []
        self.red = False

    def convert(self, name, vin_v, forcing="-"):
        sign, therm = forced_state(vin_v, forcing)
        missed = int(forcing[5:]) if forcing.startswith("miss:") else None
        code = sar_code(vin_v, sign, therm, missed)
        if missed is None and code != codes.ideal_code(vin_v):
            raise BenchError(f"{name}: the forcing puts {vin_v / codes.LSB:+.2f} LSB out of the "
                             f"redundancy's reach (code {code})")
        self.red = self.red or codes.redundancy_used(code, sign, sum(therm))
        self.steps.append(Step("convert", name, vin_v, forcing, str(code)))
        return code

    def tester(self, name, vin_v, forcing="-"):
        if forcing.startswith("miss:") or forcing.startswith("ready:"):
            raise BenchError(f"{name}: a tester conversion makes no SAR decision")
        sign, therm = forced_state(vin_v, forcing)
        frame = str(sign) + "".join(str(therm[j - 1]) for j in range(7, 0, -1)) + str(int(self.red))
        self.red = False
        self.steps.append(Step("tester", name, vin_v, forcing, frame))
        return frame

    def reset(self, name, vin_v, at_ps, tester=False):
        limit = (12 if tester else 10) * 4000
        if not 0 <= at_ps < limit:
            raise BenchError(f"{name}: reset at {at_ps} ps is outside the conversion")
        self.red = False
        self.steps.append(Step("reset_tester" if tester else "reset", name, vin_v, "-", str(at_ps)))

    def text(self):
        header = ["# KIND NAME VIN_V FORCING WANT",
                  "# WANT: the code (convert), SIGN THERM[7:1] RED (tester),",
                  "# or the reset time in ps after the start (reset, reset_tester)"]
        return "\n".join(header + [step.line() for step in self.steps]) + "\n"


def build_plan():
    plan = Plan()

    # held inputs of the conversion bench
    for name, vin_v in codes.held_inputs():
        plan.convert(f"held_{name}", vin_v)

    # ends of the range, with RED clear
    plan.convert("minus_full_scale", -codes.VREF)
    plan.convert("plus_full_scale", codes.VREF)
    for value in (-511.6, 511.6, -500.2, 500.2):
        plan.convert(f"end_{value:+.1f}", volts(value))
    plan.tester("frame_after_the_ends", volts(500.2))

    # sweep, and both sides of every flash threshold
    # every 7 LSB, at four places within the LSB
    for index, value in enumerate(range(-515, 515, 7)):
        value += (0.13, 0.37, 0.61, 0.85)[index % 4]
        plan.convert(f"sweep_{value:+.2f}", volts(value))
    for name, threshold in codes.THRESHOLDS_LSB.items():
        for side in (-0.4, 0.4):
            plan.convert(f"threshold_{name}{side:+.1f}", volts(threshold + side))

    # tester frames of every thermometer state on both signs
    for ones in range(8):
        for sign in (1, -1):
            plan.tester(f"frame_{ones}_ones_{'plus' if sign > 0 else 'minus'}",
                        volts(sign * (64 * ones - 32 + 20.3) if ones else sign * 10.3))
    plan.tester("frame_comparator_4_forced_high", volts(200.3), "therm4:1")
    plan.tester("frame_sign_forced_low", volts(50.3), "sign:0")

    # RED at the bounds of the nominal interval of each flash state
    bounds = [
        ("sign_1_ones_0_part_64", 0.4, "-"),
        ("sign_1_ones_0_part_95", 31.6, "-"),
        ("sign_1_ones_0_part_63", -0.6, "sign:1"),
        ("sign_1_ones_0_part_96", 32.4, "therm1:0"),
        ("sign_0_ones_7_part_32", -31.6, "-"),
        ("sign_0_ones_7_part_63", -0.4, "-"),
        ("sign_0_ones_7_part_31", -32.4, "therm1:1"),
        ("sign_0_ones_7_part_64", 0.4, "sign:0"),
        ("sign_0_ones_0_part_95", -416.4, "-"),
        ("sign_0_ones_0_part_96", -415.6, "therm7:0"),
        ("sign_1_ones_7_part_32", 416.4, "-"),
        ("sign_1_ones_7_part_31", 415.6, "therm7:1"),
        ("sign_1_ones_2_part_32", 96.4, "-"),
        ("sign_1_ones_2_part_95", 159.6, "-"),
        ("sign_1_ones_2_part_31", 95.6, "therm2:1"),
        ("sign_1_ones_2_part_96", 160.4, "therm3:0"),
        ("sign_0_ones_4_part_32", -223.6, "-"),
        ("sign_0_ones_4_part_95", -160.4, "-"),
        ("sign_0_ones_4_part_31", -224.4, "therm4:1"),
        ("sign_0_ones_4_part_96", -159.6, "therm3:0"),
    ]
    for name, value, forcing in bounds:
        plan.convert(f"bound_{name}", volts(value), forcing)
        plan.tester(f"frame_after_{name}", volts(value))

    # sign and flash errors that the redundancy corrects
    plan.convert("wrong_sign_at_-10.4", volts(-10.4), "sign:1")
    plan.tester("red_after_a_wrong_sign", volts(-10.4))
    plan.tester("red_cleared_when_shifted_out", volts(-10.4))
    plan.convert("wrong_sign_at_+10.4", volts(10.4), "sign:0")
    plan.convert("c1_low_at_+60.3", volts(60.3), "therm1:0")
    plan.convert("c2_high_at_+70.3", volts(70.3), "therm2:1")
    plan.convert("c3_low_at_-140.3", volts(-140.3), "therm3:0")
    plan.tester("red_after_flash_errors", volts(-140.3))

    # missed SAR decisions, taken as 0
    missed = [
        ("r_missed_0.3_above_its_threshold", 0.3, 0),
        ("r_missed_20.3_above_its_threshold", 20.3, 0),
        ("r_missed_with_decision_0", -20.3, 0),
        ("b4_missed_near_its_threshold", 16.4, 1),
        ("b2_missed_near_its_threshold", 24.3, 3),
        ("b2_missed_at_-45.7", -45.7, 3),
        ("b0_missed_near_its_threshold", 21.3, 5),
        ("l_missed_with_decision_1", 20.7, 6),
    ]
    for name, value, decision in missed:
        plan.convert(name, volts(value), f"miss:{decision}")
        plan.tester(f"frame_after_{name}", volts(value))
    plan.convert("after_the_missed_decisions", volts(20.3))

    # ready with no delay after the clock edge
    for name, vin_v in codes.held_inputs():
        plan.convert(f"zero_delay_{name}", vin_v, "ready:0")
    for value in (-300.7, 123.4, 500.2):
        plan.convert(f"zero_delay_{value:+.1f}", volts(value), "ready:0")

    # reset in a conversion, then the next one must be right
    plan.convert("red_before_reset", volts(-10.4), "sign:1")
    plan.reset("reset_in_the_sar_phase", volts(100.3), 21300)
    plan.convert("after_reset_in_the_sar_phase", volts(100.3))
    plan.tester("red_cleared_by_reset", volts(100.3))
    plan.convert("red_before_tester_reset", volts(10.4), "sign:0")
    plan.reset("reset_in_the_frame", volts(-300.7), 25300, tester=True)
    plan.tester("frame_after_reset_in_the_frame", volts(-300.7))
    plan.reset("reset_in_the_flash_clock", volts(-0.3), 9100)
    plan.convert("after_reset_in_the_flash_clock", volts(-0.3))
    plan.reset("reset_in_track", volts(250.9), 1300)
    plan.convert("after_reset_in_track", volts(250.9))
    plan.reset("reset_at_the_last_decision", volts(-250.9), 37100)
    plan.convert("after_reset_at_the_last_decision", volts(-250.9))
    return plan


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

VERDICT_NAMES = ("steps", "failures", "unknown_outputs")
VERDICT = re.compile(r"^(\w+) = (.*)$")


def read_verdict(text):
    """The three counts that the testbench prints last, in any order."""
    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if not match or match.group(1) not in VERDICT_NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"garbled verdict line: {line!r}")
        found[name] = int(value)
    missing = [name for name in VERDICT_NAMES if name not in found]
    if missing:
        raise BenchError("no verdict for " + ", ".join(missing))
    return found


def detail_lines(text):
    return [line for line in text.splitlines()
            if line.startswith("# FAIL") or line.startswith("# UNKNOWN")]


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def compile_bench(folder, model=MODEL, controller=CONTROLLER, extra=()):
    """The testbench image.  Each extra source is one more top module,
    named as its file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed (Icarus Verilog)")
    sources = [Path(controller), Path(model), TESTBENCH] + [Path(source) for source in extra]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source: {source}")
    tops = ["-s", "logic_tb"]
    for source in extra:
        tops += ["-s", Path(source).stem]
    image = Path(folder).resolve() / "logic_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", *tops, "-o", str(image)] + [str(source) for source in sources],
                            capture_output=True, text=True, timeout=HANG_GUARD_S)
    if result.returncode != 0 or not image.is_file():
        raise BenchError("iverilog failed:\n" + (result.stdout + result.stderr)[-3000:])
    return image


def run_bench(image, plan_path, params=IDEAL_PARAMS):
    if not Path(params).is_file():
        raise BenchError(f"missing model parameters: {params}")
    result = subprocess.run(["vvp", "-n", str(Path(image).resolve()), f"+model_params={Path(params).resolve()}",
                             f"+plan={Path(plan_path).resolve()}"],
                            capture_output=True, text=True, timeout=HANG_GUARD_S,
                            cwd=Path(plan_path).parent)
    log = result.stdout + result.stderr
    (Path(plan_path).parent / "logic_tb.log").write_text(log)
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)", log, re.MULTILINE):
        raise BenchError(f"vvp failed (exit {result.returncode}):\n" + log[-3000:])
    return log


def judge(log, plan):
    verdict = read_verdict(log)
    if verdict["steps"] != len(plan.steps):
        raise BenchError(f"the testbench ran {verdict['steps']} of {len(plan.steps)} steps")
    details = detail_lines(log)
    if len(details) != verdict["failures"] + verdict["unknown_outputs"]:
        raise BenchError(f"{len(details)} failure lines for {verdict['failures']} failures and "
                         f"{verdict['unknown_outputs']} unknown outputs")
    return verdict, details


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)

    plan = build_plan()
    plan_path = folder / "plan.txt"
    plan_path.write_text(plan.text())

    image = compile_bench(folder)
    log = run_bench(image, plan_path)
    verdict, details = judge(log, plan)

    for line in details[:SHOWN_LINES]:
        print(line)
    if len(details) > SHOWN_LINES:
        print(f"# {len(details) - SHOWN_LINES} more in {folder / 'logic_tb.log'}")
    print(f"# {verdict['steps']} steps")
    print(f"failures = {verdict['failures']}")
    print(f"unknown_outputs = {verdict['unknown_outputs']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# logic_bench: {used.ru_utime + used.ru_stime:.1f} s of simulator CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, codes.CodeError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
