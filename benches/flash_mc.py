#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flash_mc.py    flash thresholds and SAR offset, one mismatch draw
# ----------------------------------------------------------------------

import os
import re
import resource
import select
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import flash_alone as alone  # noqa: E402
import flash_edges  # noqa: E402
from measure import spice  # noqa: E402
from measure.bisect import bisect_inside_out  # noqa: E402
from measure.spice import SpiceError, bench_context  # noqa: E402

FLASH_SPAN_MV = 70.0
SIGN_SPAN_MV = 150.0
SAR_SPAN_MV = 30.0
FLASH_RANGE_MV = 56.25
SIGN_RANGE_MV = 112.5
VTOP = 0.225
TRACK_NS = 6.0
CONVERSIONS = 2

# Nine bisection steps over each span, 0.273 mV over the flash span,
# started on the middle half so that the first quarter points are skipped
BISECT_STEPS = 9

# The samplers' gate rails come from the bootstrap block, with 6 ns of
# track. Trapezoidal at reltol 1e-3 put every threshold within 0.27 mV (one
# step) of gear at 1e-4 (ss_cold, no mismatch), at 42 % of the CPU. A
# bench source for the rails with 1.5 ns of track moved them by up to
# 8.5 mV.
OPTIONS = "reltol=1e-3"
MAX_STEP_NS = 0.05
SAR_CIRCUIT = Path(__file__).resolve().parent.parent / "circuits" / "sar_comparator.sp"

# The bench drives sel_h and sel_l itself, so that every comparator sees
# its own input. The sign outputs carry the seven sel inverters and 40 fF
# of wiring as a capacitor.
SEL_LOAD_FF = 90

# Guards a hung simulator only, results never depend on it
HANG_GUARD_S = 3600

# Lines that void a run in the session on top of spice.VOID
SESSION_VOID = re.compile(r"no such command|unknown parameter|cannot|not found|"
                          r"syntax error|aborted", re.IGNORECASE)


# ----------------------------------------------------------------------
# Threshold list
# ----------------------------------------------------------------------

def thresholds(with_sar):
    """Names and nominal values (mV) of every threshold in one run."""
    names, nominal = ["sign"], [0.0]
    for j in range(1, 8):
        names += [f"c{j}_pos", f"c{j}_neg"]
        nominal += [alone.NOMINAL_MV[j], -alone.NOMINAL_MV[j]]
    if with_sar:
        names.append("sar")
        nominal.append(0.0)
    return names, np.array(nominal)


def spans(names):
    return np.array([SIGN_SPAN_MV if name == "sign" else
                     SAR_SPAN_MV if name == "sar" else FLASH_SPAN_MV
                     for name in names])


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def input_points(volts, track_ns=TRACK_NS):
    """PWL points (ns, V) of one held input side, one value a conversion,
    changed while the samplers are off the input."""
    points = [(0.0, volts[0])]
    for index in range(1, len(volts)):
        change = alone.sample_ns(index, track_ns) - track_ns - 0.5
        points += [(change, volts[index - 1]), (change + alone.EDGE_NS, volts[index])]
    return points


def _pwl(points):
    return " ".join(f"{t:.3f}n {v:.7f}" for t, v in points)


def _input_lines(tag, sides):
    lines = []
    for side, volts in zip(("p", "n"), sides):
        lines += [
            f"Vin{side}_{tag} in{side}_{tag}_src 0 PWL({_pwl(input_points(volts))})",
            f"Rin{side}_{tag} in{side}_{tag}_src in{side}_{tag} 50",
            f"XBOOT{side}_{tag} in{side}_{tag} boot{side}_{tag} trk vdd 0 bootstrap",
        ]
    return lines


def input_sides(trial):
    """Input of every comparator tag by side, one value a conversion (V),
    from trial values by threshold name (V)."""
    sides = {"s": [[0.45 + trial["sign"] / 2] * CONVERSIONS,
                   [0.45 - trial["sign"] / 2] * CONVERSIONS]}
    for j in range(1, 8):
        volts = [trial[f"c{j}_pos"], trial[f"c{j}_neg"]]
        sides[f"f{j}"] = [[0.45 + v / 2 for v in volts], [0.45 - v / 2 for v in volts]]
    return sides


def deck(header, netlist, edges, trial, with_sar):
    """The search deck, inputs at the trial values (V by name). It holds
    no analysis: the session runs it once a trial."""
    body = alone.reference_lines() + alone.replay_lines(edges, CONVERSIONS, ["sel_h", "sel_l"], TRACK_NS)

    # Every device takes its mismatch draw in deck order, so the order
    # (hold driver, then each comparator after its bootstrap pair) is that
    # of the earlier bench, whose samples it repeats for every seed.
    body += ["* hold follows prep: low during track only",
             "XDhold prep_src hold vdd 0 drive"]
    sides = input_sides(trial)
    body += _input_lines("s", sides["s"])
    body += [
        "XSIGN inp_s inn_s bootp_s bootn_s trk_b trk_e prep t16 t8 sclk prep",
        "+ sign_s signb_s ready_s held_s heldb_s heldr_s vdd 0 sign_comparator",
        f"Csign sign_s 0 {SEL_LOAD_FF}f",
        f"Csignb signb_s 0 {SEL_LOAD_FF}f",
        "Cready_s ready_s 0 10f",
    ]
    for j in range(1, 8):
        body += _input_lines(f"f{j}", sides[f"f{j}"])
        body += alone.flash_instance(f"f{j}", j)

    if with_sar:
        volts = trial["sar"]
        body += [
            "* SAR comparator straight from a source around VTOP",
            f"Vsarp sarp_src 0 {VTOP + volts / 2:.7f}",
            "Rsarp sarp_src sarp 50",
            f"Vsarn sarn_src 0 {VTOP - volts / 2:.7f}",
            "Rsarn sarn_src sarn 50",
            "Ibias vdd ibias 10u",
            "XSAR sarp sarn sclk prep outp_r outn_r ready_r ibias vdd 0 sar_comparator",
            "Coutp_r outp_r 0 10f",
            "Coutn_r outn_r 0 10f",
            "Cready_r ready_r 0 10f",
        ]

    return "\n".join(
        ["flash thresholds, one mismatch draw",
         f".include {header}",
         f".include {netlist}",
         "* rshunt gives the floating nodes of the idle latches an operating",
         "* point. Without it the op fails and leaves latches undefined.",
         f".option {OPTIONS} rshunt=1e10",
         ""]
        + body
        + [".end", ""])


def alter_lines(trial, with_sar):
    lines = []
    for tag, (volts_p, volts_n) in input_sides(trial).items():
        for side, volts in (("p", volts_p), ("n", volts_n)):
            vector = " ".join(f"{t:.4f}n {v:.7f}" for t, v in input_points(volts))
            lines.append(f"alter @vin{side}_{tag}[pwl] = [ {vector} ]")
    if with_sar:
        lines.append(f"alter vsarp dc = {VTOP + trial['sar'] / 2:.7f}")
        lines.append(f"alter vsarn dc = {VTOP - trial['sar'] / 2:.7f}")
    return lines


# ----------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------

def decision_lines(names, edges, with_sar):
    """meas and echo lines of the decisions of one run. Each comparator is
    read at its conversion's read instant, the sign and the SAR comparator
    just before sclk falls, while they still hold."""
    reads = []
    sclk_read = alone.sclk_fall_ns(edges, 0, TRACK_NS) - 0.1
    reads.append(("sign_s_0", "signb_s_0", "sign_s", "signb_s", sclk_read))
    for j in range(1, 8):
        for index in range(CONVERSIONS):
            time = alone.read_ns(edges, index, TRACK_NS)
            reads.append((f"out_f{j}_{index}", f"outb_f{j}_{index}", f"out_f{j}", f"outb_f{j}", time))
    if with_sar:
        reads.append(("outp_r_0", "outn_r_0", "outp_r", "outn_r", sclk_read))

    lines = []
    for label_a, label_b, net_a, net_b, time in reads:
        for label, net in ((label_a, net_a), (label_b, net_b)):
            lines += [f"meas tran {label} find v({net}) at={time:.4f}n",
                      f'echo "{label} = $&{label}"']
    return lines, [label for read in reads for label in read[:2]]


def read_decisions(figures, names, vdd):
    result = []
    for name in names:
        if name == "sign":
            result += alone.decisions(figures, "s", 1, vdd, "sign", "signb")
        elif name == "sar":
            result.append(sar_decision(figures, vdd))
        else:
            j, sense = int(name[1]), name.split("_")[1]
            both = alone.decisions(figures, f"f{j}", 2, vdd)
            result.append(both[0] if sense == "pos" else both[1])
    return result


def sar_decision(figures, vdd):
    """The SAR comparator's decision. Its SR output has both sides high
    while the latch is still regenerating, which within a fraction of a
    mV of the threshold lasts past the read, so that counts as low as for
    the flash comparators."""
    high = figures["outp_r_0"] > vdd / 2
    other = figures["outn_r_0"] > vdd / 2
    if not (high or other):
        raise SpiceError("SAR comparator: outp and outn both low")
    return bool(high and not other)


def save_nodes(decision_labels):
    nets = {label.rsplit("_", 1)[0] for label in decision_labels}
    return [f"v({net})" for net in sorted(nets)]


# ----------------------------------------------------------------------
# Interactive session
# ----------------------------------------------------------------------

class Session:
    """One ngspice process holding the deck, driven through a pipe, so
    that every run of the sample shares one parse and one mismatch draw."""

    def __init__(self, text, folder, name="search.sp"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if not (self.folder / ".spiceinit").is_file():
            spice.write_spiceinit(self.folder)
        (self.folder / name).write_text(text)
        self.log = open(self.folder / Path(name).with_suffix(".log"), "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.buffer = b""
        # the progress lines of an interactive run only fill the log
        self.command(["set norefvalue"])

    def command(self, lines):
        """Send lines, return what ngspice printed for them. Any error,
        a hang or an early exit fails the run."""
        self.count += 1
        mark = f"@@{self.count}"
        text = ("\n".join(lines + [f"echo {mark}"]) + "\n").encode()
        output = self._exchange(text, re.compile(rf"(?m)^{mark}\s*$".encode()))
        self.log.write(output)
        self.log.flush()
        spice.check_log(output)
        for line in output.splitlines():
            if SESSION_VOID.search(line):
                raise SpiceError(f"run voided: {line.strip()}")
        return output

    def _exchange(self, text, pattern):
        """Write text and read up to pattern at the same time. A long
        command list fills the pipe back from ngspice before it is sent,
        so writing it all first would stall both sides."""
        sink, source = self.process.stdin.fileno(), self.process.stdout.fileno()
        while True:
            found = pattern.search(self.buffer)
            if found and not text:
                output, self.buffer = self.buffer[:found.start()], self.buffer[found.end():]
                return output.decode(errors="replace")
            writers = [sink] if text else []
            ready, writable, _ = select.select([source], writers, [], HANG_GUARD_S)
            if not ready and not writable:
                self.process.kill()
                raise SpiceError(f"ngspice hung for {HANG_GUARD_S} s")
            if writable:
                try:
                    text = text[os.write(sink, text[:4096]):]
                except BrokenPipeError as error:
                    raise SpiceError("ngspice left the session") from error
            if ready:
                data = os.read(source, 65536)
                if not data:
                    tail = self.buffer.decode(errors="replace").splitlines()[-8:]
                    self.log.write(self.buffer.decode(errors="replace"))
                    raise SpiceError("ngspice exited in the session:\n" + "\n".join(tail))
                self.buffer += data

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.process.wait()
        self.log.close()


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

class Bench:
    """The search deck of one sample in one session."""

    def __init__(self, header, netlist, folder, vdd, with_sar):
        self.vdd = vdd
        self.with_sar = with_sar
        self.names, self.nominal = thresholds(with_sar)
        self.edges = flash_edges.block_edges(header, netlist, Path(folder) / "edges", vdd)
        trial = dict(zip(self.names, self.nominal / 1000.0))
        self.session = Session(deck(header, netlist, self.edges, trial, with_sar),
                               Path(folder) / "search")
        self.decision_control, self.decision_labels = decision_lines(self.names, self.edges, with_sar)
        self.stop_ns = alone.read_ns(self.edges, CONVERSIONS - 1, TRACK_NS) + 0.2
        self.session.command(["save " + " ".join(save_nodes(self.decision_labels))])
        self.runs = 0

    def run(self, trials_mv):
        """Decisions at one trial value a threshold (mV)."""
        self.runs += 1
        trial = dict(zip(self.names, np.asarray(trials_mv, float) / 1000.0))
        output = self.session.command(
            alter_lines(trial, self.with_sar)
            + [f"tran 50p {self.stop_ns:.4f}n 0 {MAX_STEP_NS:g}n"]
            + self.decision_control
            + ["destroy all"])
        if "No. of Data Rows" not in output:
            raise SpiceError(f"run {self.runs}: the transient did not finish")
        figures = spice.parse_figures(output, self.decision_labels)
        return read_decisions(figures, self.names, self.vdd)

    def close(self):
        self.session.close()


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def range_used_pct(errors_mv, names, sar_offset_mv):
    """Worst share of its correction range used by any threshold (%)."""
    worst = 0.0
    for name, error in zip(names, errors_mv):
        limit = SIGN_RANGE_MV if name == "sign" else FLASH_RANGE_MV
        worst = max(worst, 100.0 * (abs(error) + abs(sar_offset_mv)) / limit)
    return worst


def measure(header, netlist, folder, vdd, with_sar):
    """Threshold errors (mV) by name, and the number of runs."""
    bench = Bench(header, netlist, folder, vdd, with_sar)
    try:
        nominal = bench.nominal
        width = spans(bench.names)
        # every decision is low below its threshold and high above it
        found, _, _ = bisect_inside_out(bench.run, nominal - width, nominal + width,
                                        BISECT_STEPS, expect=(False, True))
    finally:
        bench.close()
    return dict(zip(bench.names, found - nominal)), bench.runs


def main():
    context = bench_context()
    vdd = alone.header_vdd(context["header"])
    with_sar = SAR_CIRCUIT.is_file()
    errors, runs = measure(context["header"], context["netlist"], context["folder"], vdd, with_sar)

    for name, error in errors.items():
        print(f"error_{name}_mv = {error:.3f}")
    print(f"offset_mv = {errors['c4_pos']:.3f}")

    if not with_sar:
        print("sar_offset_mv missing: no circuits/sar_comparator.sp", file=sys.stderr)
        sys.exit(1)
    flash = [name for name in errors if name != "sar"]
    used = range_used_pct([errors[name] for name in flash], flash, errors["sar"])
    print(f"sar_offset_mv = {errors['sar']:.3f}")
    print(f"range_used_pct = {used:.2f}")
    print(f"# flash_mc: {runs} runs")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flash_mc: {cpu.ru_utime + cpu.ru_stime:.0f} s of simulator CPU")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"flash_mc failed: {error}", file=sys.stderr)
        sys.exit(1)
