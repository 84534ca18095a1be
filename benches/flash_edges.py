# ----------------------------------------------------------------------
# flash_edges.py    flash phase edges from a clock gating block run
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
import flash_direct  # noqa: E402
from measure import spice  # noqa: E402


# comparator 4's positive threshold, so the sign is decided at once
SIGN_INPUT_V = 0.39375

# A rising CLK edge reaches TRACK, FLASH and SAR at VDD/2 after the input
# bridge, the controller's hold and half the output ramp (benches/channel.py).
PHASE_DELAY_S = channel.BRIDGE_IN_S + channel.PHASE_HOLD_S + channel.RAMP_OUT_S / 2
PHASE_RAMP_S = channel.RAMP_OUT_S

# Block run timing. Cycle 0 rises at FIRST_EDGE and sets TRACK half a clock
# ahead, cycle 1 starts the conversion as channel.START does.
FIRST_EDGE_S = 1e-9
START_S = FIRST_EDGE_S + channel.PERIOD
STOP_S = START_S + 3.05 * channel.PERIOD

# Phase nets of the flash with their level in reset, and the order of
# their two edges in one conversion (as flash_direct.PHASES)
PHASES = (("trk_e", 0), ("trk", 0), ("trk_b", 1), ("prep", 1), ("sclk", 0))


# ----------------------------------------------------------------------
# Loads of the channel
# ----------------------------------------------------------------------

# Each gated net carries the core's wire capacitor and the gates that the
# channel hangs on it outside the clock gating and the sign detector. The
# gates are summed from circuits/*.sp and placed as lumped devices of the
# same length, so the kit gives their capacitance at the corner and bias.
# Inverter inputs become one inverter of the summed widths with its output
# open, which keeps the Miller share of the gate-drain overlap. Switch
# gates keep their channel ends on the node that the channel ties them to.
WIRES = (("trk_e", "100f"), ("trk_b", "100f"), ("trk", "20f"), ("prep", "150f"),
         ("t8", "50f"), ("boot_p", "60f"), ("boot_n", "60f"),
         ("sel_h", "60f"), ("sel_l", "60f"))

# net, kind, channel end, width (um), length (um), where the gates are
SWITCH_GATES = (
    ("trk_e",  "nmos", "vtop", 2 * 40.0, 0.13, "two CDAC top switches"),
    ("trk_e",  "nmos", "vtop", 28 * 0.5,  0.13, "28 flash top switches"),
    ("trk_b",  "pmos", "vinp", 35.75,    0.13, "15 CDAC sampler PMOS, P side"),
    ("trk_b",  "pmos", "vinn", 35.75,    0.13, "15 CDAC sampler PMOS, N side"),
    ("trk_b",  "pmos", "vinp", 14 * 0.9, 0.13, "14 flash sampler PMOS, P side"),
    ("trk_b",  "pmos", "vinn", 14 * 0.9, 0.13, "14 flash sampler PMOS, N side"),
    ("boot_p", "nmos", "vinp", 35.75,    0.13, "15 CDAC sampler NMOS, P side"),
    ("boot_n", "nmos", "vinn", 35.75,    0.13, "15 CDAC sampler NMOS, N side"),
)

# net, PMOS width, NMOS width (um), length (um), where the gates are
INVERTER_GATES = (
    ("prep",       28.0, 28.0, 0.13, "prep and hold gates of 7 flash comparators"),
    ("prep",        2.1,  2.1, 0.26, "prep delay inverters of 7 flash comparators"),
    ("sel_h",      20.0, 17.0, 0.13, "7 sel inverters, the S drivers' hi and lo inputs and the SIGN buffer"),
    ("sel_l",      20.0, 17.0, 0.13, "7 sel inverters, the S drivers' hi and lo inputs and its balance"),
)


def _mos(name, kind, drain, gate, source, width_um, length_um):
    bulk = "vdd" if kind == "pmos" else "0"
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width_um:.4g}u "
            f"l={length_um:.4g}u ng=1 as={area:.4g}p ad={area:.4g}p "
            f"ps={perimeter:.4g}u pd={perimeter:.4g}u")


def load_lines():
    lines = ["* wire capacitors of the core"]
    lines += [f"cw_{net} {net} 0 {value}" for net, value in WIRES]

    # The top switches' channel charge lands on top plates and taps that
    # are not in this deck, so their channel ends sit on an ideal VTOP.
    lines += ["* switch gates outside the block, channel ends on their node",
              "vvtop_load vtop 0 0.225"]
    for index, (net, kind, end, width, length, _) in enumerate(SWITCH_GATES):
        lines.append(_mos(f"xls{index}", kind, end, net, end, width, length))

    # The flash samplers take the rail through about 5 kOhm into 20 fF
    # each (circuits/flash_comparator.sp), seven in parallel here.
    for side in ("p", "n"):
        lines += [
            f"xlr_{side} boot_{side} lg_{side} 0 rppd w=3.5u l=10u b=0",
            f"xlc_{side} lg_{side} 0 cap_cmim w=9.52u l=9.52u",
            _mos(f"xlg_{side}", "nmos", f"vin{side}", f"lg_{side}", f"vin{side}", 25.2, 0.13),
        ]

    lines.append("* inverter inputs outside the block, outputs open")
    for index, (net, pmos, nmos, length, _) in enumerate(INVERTER_GATES):
        out = f"li{index}"
        lines += [_mos(f"xlip{index}", "pmos", out, net, "vdd", pmos, length),
                  _mos(f"xlin{index}", "nmos", out, net, "0", nmos, length)]
    return lines


# ----------------------------------------------------------------------
# Block deck
# ----------------------------------------------------------------------

def _includes(netlist):
    """The netlist, which must hold every cell of the block run."""
    text = Path(netlist).read_text().lower()
    missing = [cell for cell in ("clock_gate", "bootstrap", "ladder", "sign_comparator")
               if f".subckt {cell} " not in text]
    if missing:
        raise spice.SpiceError(f"{netlist} lacks " + ", ".join(missing))
    return [f".include {netlist}"]


def _clock_rise(cycle):
    """CLK at VDD/2 on the rise of cycle (s), between the 50 ps edges."""
    return FIRST_EDGE_S + cycle * channel.PERIOD + channel.EDGE / 2


def _phase_wave(edges):
    """PWL of a controller phase from (CLK cycle, new level) pairs."""
    points, level = ["0 0"], 0
    for cycle, new in edges:
        middle = _clock_rise(cycle) + PHASE_DELAY_S
        points.append(f"{middle - PHASE_RAMP_S / 2:.6g} {{{level}*vdd}}")
        points.append(f"{middle + PHASE_RAMP_S / 2:.6g} {{{new}*vdd}}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def probes(vdd):
    """meas lines of every edge, the SEL rise and the read edge."""
    middle = f"{vdd / 2:.4g}"
    lines, names = [], []
    for name, before in PHASES:
        first, second = ("rise", "fall") if before == 0 else ("fall", "rise")
        for edge, window in ((first, START_S - 3 * channel.PERIOD / 4),
                             (second, START_S + channel.PERIOD)):
            label = f"{name}_{edge}"
            lines.append(f"meas tran {label} when v({name})={middle} {edge}=1 td={window:.4g}")
            names.append(label)
    lines.append(f"meas tran sel_rise when v(sel_h)={middle} rise=1 "
                 f"td={START_S + 2 * channel.PERIOD:.4g}")
    lines.append(f"meas tran clk_read when v(clk)={middle} rise=1 "
                 f"td={START_S + 2.75 * channel.PERIOD:.4g}")
    names += ["sel_rise", "clk_read"]
    lines += [f'echo "{label} = $&{label}"' for label in names]
    return lines, names


def deck(header, netlist, vdd):
    vin = SIGN_INPUT_V
    lines = [
        "flash edges: clock gating and sign detector",
        f".include {header}",
        *_includes(netlist),
        "",
        *flash_direct.supply_lines(),
        "",
        "* bench clock through 50 Ohm, 50 ps edges",
        f"vclk_src clk_ideal 0 pulse(0 {{vdd}} {FIRST_EDGE_S:.4g} {channel.EDGE:.4g} "
        f"{channel.EDGE:.4g} {channel.PERIOD / 2 - channel.EDGE:.4g} {channel.PERIOD:.4g})",
        "rclk_src clk_ideal clk 50",
        "",
        "* controller phases, set on the rise half a clock ahead",
        "vtrack_src track 0 " + _phase_wave(((0, 1), (2, 0))),
        "vflash_src flash 0 " + _phase_wave(((2, 1), (3, 0))),
        "vsar_src sar 0 " + _phase_wave(((3, 1),)),
        "",
        "* held input at comparator 4's threshold through 50 Ohm a side",
        f"vinp_src inp_ideal 0 {{vcm + {vin / 2:.9g}}}",
        f"vinn_src inn_ideal 0 {{vcm - {vin / 2:.9g}}}",
        "rinp_src inp_ideal vinp 50",
        "rinn_src inn_ideal vinn 50",
        "xbp vinp boot_p trk vdd 0 bootstrap",
        "xbn vinn boot_n trk vdd 0 bootstrap",
        "",
        "xcg clk track flash sar 0 0 0 0 0 0",
        "+ trk_e trk trk_b prep sclk sarclk pre_en dac_mid upb5 upb4 upb3 upb2 upb1 upb0",
        "+ vdd 0 clock_gate",
        "xsign vinp vinn boot_p boot_n trk_b trk_e prep t16 t8 sclk prep",
        "+ sign_raw sign_raw_b sign_raw_ready sel_h sel_l sel_ready vdd 0 sign_comparator",
        "",
    ]
    lines += load_lines()
    measures, names = probes(vdd)
    lines += [
        "",
        "* sarclk, pre_en, dac_mid and upb* stay open: they reach none of the",
        "* measured nets",
        ".option rshunt=1e10",
        ".option method=gear reltol=1e-4",
        ".save v(trk_e) v(trk) v(trk_b) v(prep) v(sclk) v(sel_h) v(clk)",
        f".tran 50p {STOP_S:.6g}",
        "",
        ".control",
        "run",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


# ----------------------------------------------------------------------
# Edge times
# ----------------------------------------------------------------------

def from_figures(figures, names, start_s):
    """Edge times by net in order (s, from the start of the conversion)."""
    missing = [label for label in names if label not in figures]
    if missing:
        raise spice.SpiceError("edges not measured: " + ", ".join(missing))
    times = {name: [] for name, _ in PHASES}
    for name, _ in PHASES:
        for label in names:
            if label.rsplit("_", 1)[0] == name:
                times[name].append(figures[label] - start_s)
    for net, pair in times.items():
        if len(pair) != 2 or not pair[0] < pair[1]:
            raise spice.SpiceError(f"{net}: edges out of order {pair}")
    times["sel"] = [figures["sel_rise"] - start_s]
    times["read"] = [figures["clk_read"] - start_s]
    if not times["sclk"][0] < times["sel"][0] < times["read"][0]:
        raise spice.SpiceError(f"SEL rise at {times['sel'][0]:.4g} s is outside the flash clock")
    return times


def block_edges(header, netlist, folder, vdd):
    """Phase edges, SEL rise and read instant of one conversion (s from
    its start), from a block run of the clock gating and sign detector."""
    text, names = deck(header, netlist, vdd)
    folder = Path(folder)
    figures = spice.run_text(text, folder, name="edges.sp", names=names,
                             timeout_s=channel.HANG_GUARD_S)
    return from_figures(figures, names, START_S)
