#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flash_alone.py    flash comparator threshold by bisection
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.bisect import bisect_all
from measure.spice import SpiceError, bench_context, run_text

NOMINAL_MV = {j: 56.25 * (2 * j - 1) for j in range(1, 8)}
LADDER_TAPS = " ".join(f"t{k}" for k in range(3, 30))

# Bench timing (ns). Flash events count from the sampling instant, when
# trk_e falls at the end of track.
FIRST_START_NS = 1.0
TRACK_NS = 6.0
TRK_DELAY_NS = 0.15
PREP_DELAY_NS = 0.3
# sclk and sel stay high 1 ns longer than in the channel, so that a
# decision within a fraction of a mV of its threshold resolves at ss_cold
# before the reset
SCLK_NS = (2.0, 5.0)
SEL_NS = (2.6, 5.0)
READ_NS = 6.0
AFTER_SAMPLE_NS = 6.5
EDGE_NS = 0.05


# bench driver of one control line: an inverter pair
DRIVE = [
    ".subckt drive in out VDD VSS",
    "XMP1 mid in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "XMN1 mid in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
    "XMP2 out mid VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u",
    "XMN2 out mid VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    ".ends drive",
]


def conversion_ns(track_ns):
    return track_ns + AFTER_SAMPLE_NS


def sample_ns(index, track_ns):
    """Sampling instant of conversion index."""
    return FIRST_START_NS + index * conversion_ns(track_ns) + track_ns


def comparator_taps(j, sense):
    """Ladder taps (P, N) of comparator j for its positive or negative set."""
    high, low = 16 + (2 * j - 1), 16 - (2 * j - 1)
    return (high, low) if sense > 0 else (low, high)


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

def _pwl(edges, start_high):
    """PWL text for a logic wave from a list of switching times (ns)."""
    level = 1.0 if start_high else 0.0
    points = [(0.0, level)]
    for time in edges:
        points.append((time, level))
        level = 1.0 - level
        points.append((time + EDGE_NS, level))
    return " ".join(f"{t:.3f}n {{{v:g}*vdd}}" for t, v in points)


def control_lines(conversions, sel_fired, track_ns=TRACK_NS):
    """Control drivers for a run of conversions.

    sel_fired lists, for each conversion, which of sel_h and sel_l fires.
    """
    trk_e, trk, prep, sclk = [], [], [], []
    sel = {"sel_h": [], "sel_l": []}
    for index in range(conversions):
        sample = sample_ns(index, track_ns)
        start = sample - track_ns
        trk_e += [start, sample]
        trk += [start, sample + TRK_DELAY_NS]
        prep += [start - 0.1, sample + PREP_DELAY_NS]
        sclk += [sample + SCLK_NS[0], sample + SCLK_NS[1]]
        sel[sel_fired[index]] += [sample + SEL_NS[0], sample + SEL_NS[1]]

    waves = {
        "trk_e":  _pwl(trk_e, False),
        "trk":    _pwl(trk, False),
        "trk_b":  _pwl(trk, True),
        "prep":   _pwl(prep, True),
        "sclk":   _pwl(sclk, False),
        "sel_h":  _pwl(sel["sel_h"], False),
        "sel_l":  _pwl(sel["sel_l"], False),
    }
    lines = ["* control, each through its own inverter pair"] + DRIVE
    for name, wave in waves.items():
        lines.append(f"V{name} {name}_src 0 PWL({wave})")
        lines.append(f"XD{name} {name}_src {name} vdd 0 drive")
    lines.append("* hold follows prep: low during track only")
    lines.append("XDhold prep_src hold vdd 0 drive")
    return lines


def _centred_pwl(edges, start_high):
    """PWL text of a logic wave whose 50 ps edges are centred on the
    given times (ns)."""
    level = 1.0 if start_high else 0.0
    points = [(0.0, level)]
    for time in sorted(edges):
        points.append((time - EDGE_NS / 2, level))
        level = 1.0 - level
        points.append((time + EDGE_NS / 2, level))
    return " ".join(f"{t:.4f}n {{{v:g}*vdd}}" for t, v in points)


def replay_times(edges, conversions, sel_fired, track_ns=TRACK_NS):
    """Switching times (ns) of every control net for a run of conversions,
    replaying the edges of one block-run conversion (s from its start, as
    flash_edges.block_edges gives them).

    Track lasts track_ns from the rise of trk_e to its fall, and the other
    edges of the start of track keep their delay from that rise. The
    edges after sampling keep their delay from the fall of trk_e. SEL
    rises at the block run's SEL time and falls with the next fall of
    prep, as the held sign clears with hold.
    """
    track_rise, sample = edges["trk_e"]
    times = {"trk_e": [], "trk": [], "trk_b": [], "prep": [], "sclk": [],
             "sel_h": [], "sel_l": []}
    delay_ns = {name: (edges[name][0] - track_rise) * 1e9 for name in ("trk_e", "trk", "trk_b", "prep")}
    after_ns = {name: (edges[name][1] - sample) * 1e9 for name in ("trk_e", "trk", "trk_b", "prep")}
    sclk_ns = [(time - sample) * 1e9 for time in edges["sclk"]]
    sel_ns = (edges["sel"][0] - sample) * 1e9

    for index in range(conversions):
        start = sample_ns(index, track_ns) - track_ns
        for name in delay_ns:
            times[name] += [start + delay_ns[name], sample_ns(index, track_ns) + after_ns[name]]
        times["sclk"] += [sample_ns(index, track_ns) + value for value in sclk_ns]
        fall = sample_ns(index + 1, track_ns) - track_ns + delay_ns["prep"]
        sel = times[sel_fired[index]]
        sel.append(sample_ns(index, track_ns) + sel_ns)
        if index + 1 < conversions:
            sel.append(fall)
    return times


def replay_lines(edges, conversions, sel_fired, track_ns=TRACK_NS):
    """Control drivers on the edges of a block run, each net from a bench
    source through its own inverter pair."""
    times = replay_times(edges, conversions, sel_fired, track_ns)
    lines = ["* control on the block run's edges, each through its own inverter pair"] + DRIVE
    for name, wave in times.items():
        lines.append(f"V{name} {name}_src 0 PWL({_centred_pwl(wave, name in ('trk_b', 'prep'))})")
        lines.append(f"XD{name} {name}_src {name} vdd 0 drive")
    return lines


def read_ns(edges, index, track_ns=TRACK_NS):
    """Read instant of conversion index (ns): the block run's read edge
    after its sampling instant."""
    return sample_ns(index, track_ns) + (edges["read"][0] - edges["trk_e"][1]) * 1e9


def sclk_fall_ns(edges, index, track_ns=TRACK_NS):
    return sample_ns(index, track_ns) + (edges["sclk"][1] - edges["trk_e"][1]) * 1e9


def reference_lines():
    return [
        "* references, each through its own 10 ohm",
        "Vladp ladp_src 0 0.9",
        "Rladp ladp_src ladp 10",
        "Vladn ladn_src 0 0",
        "Rladn ladn_src ladn 10",
        "Vdd vdd 0 {vdd}",
        f"XLAD ladp ladn {LADDER_TAPS} 0 ladder",
    ]


def input_lines(tag, volts_p, volts_n, track_ns=TRACK_NS):
    """Held differential input of one comparator, one value a conversion,
    with the channel's bootstrap block on each side."""
    lines = []
    for side, volts in (("p", volts_p), ("n", volts_n)):
        points = [(0.0, volts[0])]
        for index in range(1, len(volts)):
            # change while the samplers are off the input
            change = sample_ns(index, track_ns) - track_ns - 0.5
            points += [(change, volts[index - 1]), (change + EDGE_NS, volts[index])]
        wave = " ".join(f"{t:.3f}n {v:.7f}" for t, v in points)
        lines.append(f"Vin{side}_{tag} in{side}_{tag}_src 0 PWL({wave})")
        lines.append(f"Rin{side}_{tag} in{side}_{tag}_src in{side}_{tag} 50")
        lines.append(f"XBOOT{side}_{tag} in{side}_{tag} boot{side}_{tag} trk vdd 0 bootstrap")
    return lines


def flash_instance(tag, j):
    taps = [comparator_taps(j, +1)[0], comparator_taps(j, +1)[1],
            comparator_taps(j, -1)[0], comparator_taps(j, -1)[1]]
    refs = " ".join(f"t{k}" for k in taps)
    return [
        f"XF{tag} inp_{tag} inn_{tag} bootp_{tag} bootn_{tag} trk_b trk_e prep",
        f"+ {refs} t8 sel_h sel_l hold out_{tag} outb_{tag} ready_{tag} vdd 0 flash_comparator",
        "* cdac_driver inputs",
        f"Cout_{tag} out_{tag} 0 10f",
        f"Coutb_{tag} outb_{tag} 0 10f",
        f"Cready_{tag} ready_{tag} 0 10f",
    ]


def decision_lines(tag, conversions, out="out", out_b="outb",
                   track_ns=TRACK_NS, read_ns=READ_NS):
    """Read both outputs after each flash and print them."""
    lines = []
    for index in range(conversions):
        time = sample_ns(index, track_ns) + read_ns
        for net in (out, out_b):
            name = f"{net}_{tag}_{index}"
            lines += [
                f"let {name} = -9",
                f"meas tran {name} find v({net}_{tag}) at={time:.3f}n",
                f"if {name} < -1",
                "  quit 1",
                "end",
                f'echo "{name} = $&{name}"',
            ]
    return lines


def decisions(figures, tag, conversions, vdd, out="out", out_b="outb",
              metastable=True):
    """Comparator decisions from printed outputs.

    Both outputs high is a fault.  Both low means the comparator had not
    decided when the bench read it, which at ss_cold happens within a
    fraction of a mV of the threshold.  With metastable set, that counts
    as low.  A comparator that never decides then fails the bracket check
    at the top end of its bisection.
    """
    result = []
    for index in range(conversions):
        high = figures[f"{out}_{tag}_{index}"] > vdd / 2
        other = figures[f"{out_b}_{tag}_{index}"] > vdd / 2
        if high and other:
            raise SpiceError(f"comparator {tag} in conversion {index}: "
                             f"{out} and {out_b} both high")
        if not (high or other) and not metastable:
            raise SpiceError(f"comparator {tag} undecided in conversion {index}")
        result.append(high)
    return result


def deck(header, netlist, body, control, stop_ns,
         options="method=gear reltol=1e-4"):
    return "\n".join(
        ["flash threshold bisection",
         f".include {header}",
         f".include {netlist}",
         "* rshunt gives the floating nodes of the idle latches an operating",
         "* point. Without it the op fails and leaves latches undefined.",
         f".option {options} rshunt=1e10",
         ""]
        + body
        + ["", ".control", "set noaskquit",
           f"save v(trk) {' '.join(save_list(control))}",
           f"tran 50p {stop_ns:.3f}n"]
        + control
        + [".endc", ".end", ""])


def save_list(control):
    nets = set()
    for line in control:
        if line.startswith("meas tran") and "find v(" in line:
            nets.add(line.split("find ")[1].split(" at=")[0])
    return sorted(nets)


# ----------------------------------------------------------------------
# Comparator 4 positive threshold
# ----------------------------------------------------------------------

def header_vdd(header):
    """Supply (V) from the .param vdd line of a corner header."""
    for line in Path(header).read_text().splitlines():
        words = line.lower().replace("=", " = ").split()
        if words[:1] == [".param"] and "vdd" in words:
            index = words.index("vdd")
            if words[index + 1] == "=":
                return float(words[index + 2])
    raise SpiceError(f"no vdd parameter in {header}")


def threshold_mv(header, netlist, workdir, vdd=None, j=4, span_mv=60.0,
                 steps=10, timeout_s=3600):
    """Positive threshold (mV) of flash comparator j on its own."""
    if vdd is None:
        vdd = header_vdd(header)
    nominal = NOMINAL_MV[j]
    calls = []

    def decide(trial_mv):
        volts = trial_mv[0] / 1000.0
        body = (reference_lines()
                + control_lines(1, ["sel_h"])
                + input_lines("a", [0.45 + volts / 2], [0.45 - volts / 2])
                + flash_instance("a", j))
        control = decision_lines("a", 1)
        stop = sample_ns(0, TRACK_NS) + READ_NS + 0.2
        calls.append(trial_mv[0])
        figures = run_text(deck(header, netlist, body, control, stop), workdir,
                           name=f"alone_{len(calls):02d}.sp",
                           timeout_s=timeout_s)
        return decisions(figures, "a", 1, vdd)

    found, _, _ = bisect_all(decide, [nominal - span_mv],
                             [nominal + span_mv], steps,
                             expect=(False, True))
    return float(found[0])


def decision_ns(header, netlist, workdir, input_mv, j=4, timeout_s=3600):
    """Delay (ns) from sel_h to the first output edge, both at VDD / 2."""
    volts = input_mv / 1000.0
    body = (reference_lines()
            + control_lines(1, ["sel_h"])
            + input_lines("a", [0.45 + volts / 2], [0.45 - volts / 2])
            + flash_instance("a", j))
    control = [
        "let vmid = 0.5 * vecmax(v(vdd))",
        "let t_sel = -1",
        "let t_out = -1",
        "* one of out and out_b rises, so their sum crosses once",
        "let either = v(out_a) + v(outb_a)",
        "meas tran t_sel when v(sel_h) = $&vmid rise=1",
        "meas tran t_out when either = $&vmid rise=1",
        "let delay = t_out - t_sel",
        "if t_sel < 0 | t_out < 0 | delay < 0",
        "  quit 1",
        "end",
        "let delay_ns = delay * 1e9",
        'echo "decision_ns = $&delay_ns"',
    ]
    text = deck(header, netlist, body, control, sample_ns(0, TRACK_NS) + READ_NS)
    text = text.replace("save v(trk) ", "save v(trk) v(vdd) v(sel_h) v(out_a) v(outb_a) ")
    figures = run_text(text, workdir, name="alone_delay.sp", names=["decision_ns"],
                       timeout_s=timeout_s)
    return figures["decision_ns"]


def main():
    context = bench_context()
    threshold = threshold_mv(context["header"], context["netlist"],
                             context["folder"])
    print(f"alone_threshold_mv = {threshold:.3f}")
    print(f"alone_offset_mv = {threshold - NOMINAL_MV[4]:.3f}")

    # 5 mV of overdrive, a decision near the threshold
    delay = decision_ns(context["header"], context["netlist"],
                        context["folder"], threshold + 5.0)
    print(f"alone_decision_ns = {delay:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"flash_alone failed: {error}", file=sys.stderr)
        sys.exit(1)
