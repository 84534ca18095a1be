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

# A channel run takes about 5 CPU minutes, and CI runs many at once.  The
# time-out only guards against a hung simulator.
HANG_GUARD_S = 5400
CORE = ROOT / "circuits" / "logfoldsar_core.sp"

PERIOD = 4e-9
FIRST_EDGE = 1e-9
RESET_RELEASE = 2e-9
# two synchroniser edges, then the conversion starts on the third
START = FIRST_EDGE + 3 * PERIOD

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

SAVED = ("v(vdd)", "i(vdd_src)", "v(vrefp_ideal)", "i(vvrefp_src)", "v(vcm_ideal)",
         "i(vvcm_src)", "v(ladp_ideal)", "i(vladp_src)", "v(ibias)", "v(xcore.sclk)")
SAVED += tuple(f"v(xcore.ready{j})" for j in range(1, 8))

# references, each through its own 10 Ohm from an ideal source
REFERENCES = (("vrefp", "vrefp"), ("vrefn", "0"), ("vcm", "vcm"),
              ("ladp", "vrefp"), ("ladn", "0"))


def deck(context, vin_v, stop_s, test=False, probes="", title="channel", saves=()):
    """A transient deck of the channel holding a differential input."""
    save = ".save " + " ".join(SAVED + tuple(saves))
    vdd = context["vdd"]
    half = vdd / 2
    lines = [
        f"* {title}",
        f".include {context['header']}",
        f".include {context['netlist']}",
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
        "* held input through 50 Ohm a side",
        f"vinp_src inp_ideal 0 {{vcm + {vin_v / 2:.9g}}}",
        f"vinn_src inn_ideal 0 {{vcm - {vin_v / 2:.9g}}}",
        "rinp_src inp_ideal vinp 50",
        "rinn_src inn_ideal vinn 50",
        "",
        "* bench clock through 50 Ohm, 50 ps edges",
        f"vclk_src clk_ideal 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 50p 50p "
        f"{PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})",
        "rclk_src clk_ideal clk 50",
        f"vrst_src rst_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 50e-12:.4g} {{vdd}})",
        f"vtest_src test 0 {'{vdd}' if test else '0'}",
        "",
        "xcore vinp vinn vrefp vrefn vcm ladp ladn ibias clk",
        "+ " + " ".join(TO_CORE),
        "+ " + " ".join(FROM_CORE),
        "+ vdd 0 logfoldsar_core",
        "",
        "* controller: bridges of 0.2 ns, a latch and a buffer at ss",
        "aadc [" + " ".join(CONTROL_IN) + "] [" + " ".join("d_" + n for n in CONTROL_IN) + "] to_logic",
        f".model to_logic adc_bridge(in_low={half:.4g} in_high={half:.4g} "
        "rise_delay=0.15n fall_delay=0.15n)",
        "actl [" + " ".join("d_" + n for n in CONTROL_IN) + "] ["
        + " ".join(("d_" + n) if n in TO_CORE else n for n in CONTROL_OUT) + "] null ctrl",
        f'.model ctrl d_cosim simulation="{COSIM}" delay=1p',
        "adac [" + " ".join("d_" + n for n in TO_CORE) + "] [" + " ".join(TO_CORE) + "] to_core",
        f".model to_core dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=0.1n t_fall=0.1n)",
        "",
        "* 10 GOhm from every node to ground lets the operating point of the",
        "* floating plates, bootstraps and latches converge.",
        ".option rshunt=1e10",
        ".option method=gear reltol=1e-4",
        save,
        f".tran 50p {stop_s:.4g}",
        "",
        ".control",
        "set wr_singlescale",
        "run",
        f"eprint {' '.join(EVENTS)} > events.txt",
        probes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_parallel(jobs, workers=None):
    """Run (name, function) jobs, each an ngspice process of one thread."""
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function) for name, function in jobs}
        return {name: future.result() for name, future in futures.items()}


def report_cpu(bench):
    """CPU seconds of the simulator processes, as a comment line of the log."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {bench}: {used.ru_utime + used.ru_stime:.0f} s of simulator CPU")


def read_events(folder):
    path = Path(folder) / "events.txt"
    if not path.is_file():
        raise spice.SpiceError(f"no event listing in {folder}")
    return codes.parse_eprint(path.read_text(), EVENTS)
