# ----------------------------------------------------------------------
# channel.py    whole-channel deck with the controller in d_cosim
# ----------------------------------------------------------------------

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes, spice  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "logfoldsar_cosim.so"

# A transient of four conversions takes about 27 CPU minutes at tt, and CI
# runs many at once. The time-out only guards against a hung simulator.
HANG_GUARD_S = 5400
CORE = ROOT / "circuits" / "logfoldsar_core.sp"
FLASH = ROOT / "circuits" / "folding_flash.sp"

PERIOD = 4e-9
FIRST_EDGE = 1e-9
RESET_RELEASE = 2e-9
# two synchroniser edges, then the conversion starts on the third
START = FIRST_EDGE + 3 * PERIOD
CONVERSION = 10 * PERIOD
# The next input is applied 1 ns after track restarts, 7 ns before it is
# sampled.
INPUT_LEAD = PERIOD / 4
EDGE = 50e-12

# controller pins in the order of the d_cosim vectors, MSB first
CONTROL_IN = (["clk", "rst_n", "test", "sign"]
              + [f"therm{j}" for j in range(7, 0, -1)]
              + ["cmp_p", "cmp_n", "cmp_ready"])
CONTROL_OUT = (["track", "flash", "sar"]
               + [f"en{k}" for k in range(5, -1, -1)]
               + [f"up{k}" for k in range(5, -1, -1)]
               + [f"dout{k}" for k in range(9, -1, -1)]
               + ["drdy", "tdo", "tsync"])
TO_CORE = ["track", "flash", "sar"] + [f"en{k}" for k in range(5, -1, -1)] \
    + [f"up{k}" for k in range(5, -1, -1)]
FROM_CORE = ["sign"] + [f"therm{j}" for j in range(7, 0, -1)] + ["cmp_p", "cmp_n", "cmp_ready"]
DOUT = [f"dout{k}" for k in range(9, -1, -1)]
EVENTS = DOUT + ["drdy", "tdo", "tsync", "d_track"]
DAC_PINS = [f"en{k}" for k in range(6)] + [f"up{k}" for k in range(6)]

# Controller timing: input bridges, output ramps, and the extra hold of
# each output, so that a comparator edge reaches DAC_EN at VDD/2 after
# 0.15 + 0.7 + 0.1 / 2 = 0.9 ns, and a rising CLK edge reaches TRACK, FLASH
# and SAR after 0.15 + 1.05 + 0.1 / 2 = 1.25 ns (routed, slow corner, 5%
# derate: 0.83 and 1.22 ns, make flow, rounded up)
BRIDGE_IN_S = 0.15e-9
RAMP_OUT_S = 0.1e-9
DAC_HOLD_S = 0.7e-9
PHASE_HOLD_S = 1.05e-9

SAVED = ("v(vdd)", "i(vdd_src)", "v(vrefp_ideal)", "i(vvrefp_src)", "v(vcm_ideal)",
         "i(vvcm_src)", "v(ladp_ideal)", "i(vladp_src)", "v(ibias)", "v(xcore.sclk)")
SAVED += tuple(f"v(xcore.ready{j})" for j in range(1, 8))

# The controller's load on each core output (SIGN, THERM, CMP_*). The
# routed controller puts 1.4 to 5.7 fF of cell inputs and up to 13.6 fF
# of its own wiring on such a port (make flow, slow corner), and about
# 200 um of wire from the core adds 34.6 fF. One sg13g2_inv_1 and 50 fF
# stand in for that (datasheet, section 3.1).
LOAD_CELL = "sg13g2_inv_1"
LOAD_WIRE = "50f"


def stdcell_netlist():
    """The kit's SPICE netlist of its standard cells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise spice.SpiceError(f"no standard-cell netlist at {path}")
    return path


def controller_load_lines():
    lines = [f".include {stdcell_netlist()}"]
    for pin in FROM_CORE:
        lines += [f"xload_{pin} load_{pin} {pin} vdd 0 {LOAD_CELL}",
                  f"cload_{pin} {pin} 0 {LOAD_WIRE}"]
    return lines


# references, each through its own 10 Ohm from an ideal source
REFERENCES = (("vrefp", "vrefp"), ("vrefn", "0"), ("vcm", "vcm"),
              ("ladp", "vrefp"), ("ladn", "0"))

# Integration settings (options, xtrtol), each validated against gear at
# reltol 1e-4 (design notes 5.4). The XSPICE devices force trtol to 1 and
# ignore .option trtol, so only xtrtol raises it. With xtrtol 7 every code
# and top plate holds, but the gated phase edges move by up to 22 ps, so
# the tester-mode runs, whose threshold follows those edges, keep trtol 1.
CODES = ("method=gear reltol=1e-3", 7)
EDGES = ("method=gear reltol=1e-3", None)


def conversion_start(index):
    return START + index * CONVERSION


def input_wave(level, inputs):
    """The source value: a level, or a PWL that steps once a conversion."""
    if len(inputs) == 1:
        return f"{{{level(inputs[0])}}}"
    points = [f"0 {{{level(inputs[0])}}}"]
    for index in range(1, len(inputs)):
        edge = conversion_start(index) - INPUT_LEAD
        points.append(f"{edge:.6g} {{{level(inputs[index - 1])}}}")
        points.append(f"{edge + EDGE:.6g} {{{level(inputs[index])}}}")
    return "pwl(" + " ".join(points) + ")"


def clock_wave(stop_s, high_times):
    """The bench clock, with the high time of some cycles changed.  Times
    are between the 50% points of the 50 ps edges, and cycle n rises at
    FIRST_EDGE + n PERIOD."""
    if not high_times:
        return (f"pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} "
                f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})")
    points = ["0 0"]
    cycle = 0
    while FIRST_EDGE + cycle * PERIOD < stop_s:
        rise = FIRST_EDGE + cycle * PERIOD
        fall = rise + high_times.get(cycle, PERIOD / 2)
        if not EDGE < fall - rise < PERIOD - EDGE:
            raise ValueError(f"clock cycle {cycle}: high time {fall - rise:.4g} s")
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {{vdd}}",
                   f"{fall:.6g} {{vdd}}", f"{fall + EDGE:.6g} 0"]
        cycle += 1
    return "pwl(" + " ".join(points) + ")"


def deck(context, vin_v, stop_s, test=False, probes="", title="channel", saves=(),
         high_times=None, integration=CODES):
    """A transient deck of the channel holding one differential input, or
    converting a list of them back to back."""
    inputs = list(vin_v) if isinstance(vin_v, (list, tuple)) else [vin_v]
    save = ".save " + " ".join(SAVED + tuple(saves))
    vdd = context["vdd"]
    half = vdd / 2
    lines = [
        f"* {title}",
        f".include {context['header']}",
        f".include {context['netlist']}",
        f".include {FLASH}",
        f".include {CORE}",
        "",
        "* supplies and bench references",
        "vdd_src vdd 0 {vdd}",
    ]
    for pin, value in REFERENCES:
        level = {"vrefp": "{vrefp}", "vcm": "{vcm}", "0": "0"}[value]
        lines += [f"v{pin}_src {pin}_ideal 0 {level}",
                  f"r{pin}_src {pin}_ideal {pin} 10"]
    lines += [
        "iibias_src vdd ibias 10u",
        "",
        "* held inputs through 50 Ohm a side, 50 ps edges",
        "vinp_src inp_ideal 0 " + input_wave(lambda vin: f"vcm + {vin / 2:.9g}", inputs),
        "vinn_src inn_ideal 0 " + input_wave(lambda vin: f"vcm - {vin / 2:.9g}", inputs),
        "rinp_src inp_ideal vinp 50",
        "rinn_src inn_ideal vinn 50",
        "",
        "* bench clock through 50 Ohm, 50 ps edges",
        "vclk_src clk_ideal 0 " + clock_wave(stop_s, high_times),
        "rclk_src clk_ideal clk 50",
        f"vrst_src rst_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 50e-12:.4g} {{vdd}})",
        f"vtest_src test 0 {'{vdd}' if test else '0'}",
        "",
        "xcore vinp vinn vrefp vrefn vcm ladp ladn ibias clk",
        "+ " + " ".join(TO_CORE),
        "+ " + " ".join(FROM_CORE),
        "+ vdd 0 logfoldsar_core",
        "",
        "* the controller's inputs and their wiring on every core output",
        *controller_load_lines(),
        "",
        "* controller: its inputs through bridges of 0.15 ns and its outputs",
        "* with 0.1 ns ramps. DAC_EN and DAC_UP are held 0.7 ns longer and the",
        "* phases 1.05 ns, the routed slow-corner delays with a 5% derate",
        "* (make flow) rounded up. The phases lead by half a clock and pass",
        "* the clock gating's latches on the falling edge.",
        "aadc [" + " ".join(CONTROL_IN) + "] [" + " ".join("d_" + n for n in CONTROL_IN) + "] to_logic",
        f".model to_logic adc_bridge(in_low={half:.4g} in_high={half:.4g} "
        f"rise_delay={BRIDGE_IN_S:.4g} fall_delay={BRIDGE_IN_S:.4g})",
        "actl [" + " ".join("d_" + n for n in CONTROL_IN) + "] ["
        + " ".join(("d_" + n) if n in TO_CORE else n for n in CONTROL_OUT) + "] null ctrl",
        f'.model ctrl d_cosim simulation="{COSIM}" delay=1p',
    ]
    for name in TO_CORE:
        hold = "dac_hold" if name in DAC_PINS else "phase_hold"
        lines.append(f"ahold_{name} d_{name} d_{name}_late {hold}")
    lines += [
        f".model dac_hold d_buffer(rise_delay={DAC_HOLD_S:.4g} fall_delay={DAC_HOLD_S:.4g})",
        f".model phase_hold d_buffer(rise_delay={PHASE_HOLD_S:.4g} fall_delay={PHASE_HOLD_S:.4g})",
        "adac [" + " ".join("d_" + n + "_late" for n in TO_CORE)
        + "] [" + " ".join(TO_CORE) + "] to_core",
        f".model to_core dac_bridge(out_low=0 out_high={vdd:.4g} t_rise={RAMP_OUT_S:.4g} "
        f"t_fall={RAMP_OUT_S:.4g})",
        "",
        "* 10 GOhm from every node to ground lets the operating point of the",
        "* floating plates, bootstraps and latches converge.",
        ".option rshunt=1e10",
        f".option {integration[0]}",
        save,
        f".tran 50p {stop_s:.4g}",
        "",
        ".control",
        "set wr_singlescale",
        *([f"set xtrtol={integration[1]}"] if integration[1] else []),
        "run",
        f"eprint {' '.join(EVENTS)} > events.txt",
        probes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_parallel(jobs, workers=None):
    """Run (name, function) jobs, each an ngspice process of one thread."""
    workers = workers or min(len(jobs), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function) for name, function in jobs}
        return {name: future.result() for name, future in futures.items()}


def report_cpu(bench):
    """CPU seconds of the simulator processes, as a comment line of the log."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {bench}: {used.ru_utime + used.ru_stime:.0f} s of simulator CPU")


def code_at_end(rows, index):
    """DOUT of conversion index, read at the one DRDY strobe that ends it."""
    end = conversion_start(index + 1)
    own = [t for t in codes.rising_edges(rows, "drdy") if end - PERIOD / 2 < t < end + PERIOD / 2]
    if len(own) != 1:
        raise codes.CodeError(f"conversion {index}: {len(own)} DRDY strobes at its end")
    return codes.word_at(rows, DOUT, own[0] + 0.5e-9)


def read_events(folder):
    path = Path(folder) / "events.txt"
    if not path.is_file():
        raise spice.SpiceError(f"no event listing in {folder}")
    return codes.parse_eprint(path.read_text(), EVENTS)
