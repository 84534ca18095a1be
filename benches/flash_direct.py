# ----------------------------------------------------------------------
# flash_direct.py    folding flash on its ladder, channel edges replayed
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
import flash_alone  # noqa: E402
from channel import spice  # noqa: E402
from measure import bisect  # noqa: E402

# Phases that the clock gating block gives the flash, with their level
# before track starts (reset)
PHASES = (("trk_e", 0), ("trk", 0), ("trk_b", 1), ("prep", 1), ("sclk", 0))
SPAN_MV = 15.0
STEPS = 8
LADDER_TAPS = " ".join(f"t{k}" for k in range(3, 30))
FLASH_PORTS = ("vinp vinn boot_p boot_n trk_b trk_e prep sclk "
               "t3 t5 t7 t8 t9 t11 t13 t15 t16 t17 t19 t21 t23 t25 t27 t29 "
               "sign sign_b sign_ready " + " ".join(f"therm{j}" for j in range(1, 8)) + " "
               + " ".join(f"outb{j}" for j in range(1, 8)) + " "
               + " ".join(f"ready{j}" for j in range(1, 8)) + " vdd 0")
# start of the replayed track
LEAD_S = 1e-9


# ----------------------------------------------------------------------
# Edges of the first conversion, read from a channel transient
# ----------------------------------------------------------------------

def edge_probes(vdd):
    """meas lines for every phase edge of the first conversion and the
    clock edge on which the controller reads THERM."""
    start = channel.START
    middle = vdd / 2
    lines = []
    for name, before in PHASES:
        first, second = ("rise", "fall") if before == 0 else ("fall", "rise")
        for edge, window in ((first, start - 3 * channel.PERIOD / 4),
                             (second, start + channel.PERIOD)):
            label = f"{name}_{edge}"
            lines.append(f"meas tran {label} when v(xcore.{name})={middle:.4g} "
                         f"{edge}=1 td={window:.4g}")
    read = start + 2.75 * channel.PERIOD
    lines.append(f"meas tran clk_read when v(clk)={middle:.4g} rise=1 td={read:.4g}")
    names = [f"{name}_{edge}" for name, before in PHASES
             for edge in (("rise", "fall") if before == 0 else ("fall", "rise"))]
    names.append("clk_read")
    for label in names:
        lines.append(f'echo "{label} = $&{label}"')
    saves = tuple(f"v(xcore.{name})" for name, _ in PHASES) + ("v(clk)",)
    return lines, names, saves


def edges_from(figures, names):
    """Edge times (s) by net, in order, and the read instant."""
    missing = [label for label in names if label not in figures]
    if missing:
        raise spice.SpiceError("edges not measured: " + ", ".join(missing))
    times = {name: [] for name, _ in PHASES}
    for label in names[:-1]:
        net = label.rsplit("_", 1)[0]
        times[net].append(figures[label])
    for net, pair in times.items():
        if len(pair) != 2 or not pair[0] < pair[1]:
            raise spice.SpiceError(f"{net}: edges out of order ({pair[0]:.4g}, {pair[1]:.4g} s)")
    return times, figures["clk_read"]


# ----------------------------------------------------------------------
# Direct deck
# ----------------------------------------------------------------------

def phase_lines(times, shift):
    """Each phase from a bench source through an inverter pair, its edges
    at the channel's times less shift."""
    lines = ["* phases, each through its own inverter pair"] + flash_alone.DRIVE
    edge = channel.EDGE
    for name, before in PHASES:
        level = before
        points = [f"0 {{{level}*vdd}}"]
        for time in times[name]:
            middle = time - shift
            points.append(f"{middle - edge / 2:.6g} {{{level}*vdd}}")
            level = 1 - level
            points.append(f"{middle + edge / 2:.6g} {{{level}*vdd}}")
        lines.append(f"v{name}_src {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"xd{name} {name}_src {name} vdd 0 drive")
    return lines


def supply_lines():
    """Supply, and the ladder through 10 Ohm from each reference."""
    return [
        "vdd_src vdd 0 {vdd}",
        "vladp_src ladp_ideal 0 {vrefp}",
        "rladp_src ladp_ideal ladp 10",
        "vladn_src ladn_ideal 0 0",
        "rladn_src ladn_ideal ladn 10",
        f"xlad ladp ladn {LADDER_TAPS} 0 ladder",
    ]


def deck(context, vin_v, times, read_s, title):
    shift = times["trk_e"][0] - LEAD_S
    read = read_s - shift
    lines = [
        f"* {title}",
        f".include {context['header']}",
        f".include {context['netlist']}",
        f".include {channel.FLASH}",
        "",
        *supply_lines(),
        "",
        "* held input through 50 Ohm a side",
        f"vinp_src inp_ideal 0 {{vcm + {vin_v / 2:.9g}}}",
        f"vinn_src inn_ideal 0 {{vcm - {vin_v / 2:.9g}}}",
        "rinp_src inp_ideal vinp 50",
        "rinn_src inn_ideal vinn 50",
        "xbp vinp boot_p trk vdd 0 bootstrap",
        "xbn vinn boot_n trk vdd 0 bootstrap",
        "cw_boot_p boot_p 0 60f",
        "cw_boot_n boot_n 0 60f",
        "",
    ]
    lines += phase_lines(times, shift)
    lines += [
        "",
        f"xflash {FLASH_PORTS} folding_flash",
        "* plate-driver and controller inputs",
    ]
    for j in range(1, 8):
        lines += [f"ctherm{j} therm{j} 0 10f", f"coutb{j} outb{j} 0 10f", f"cready{j} ready{j} 0 10f"]
    lines += [
        "",
        ".option rshunt=1e10",
        ".option method=gear reltol=1e-4",
        ".save v(therm4) v(outb4)",
        f".tran 50p {read + 0.2e-9:.6g}",
        "",
        ".control",
        "run",
        "let therm4_read = -9",
        "let outb4_read = -9",
        f"meas tran therm4_read find v(therm4) at={read:.6g}",
        f"meas tran outb4_read find v(outb4) at={read:.6g}",
        'echo "therm4_read = $&therm4_read"',
        'echo "outb4_read = $&outb4_read"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decision(figures, vdd):
    """THERM[4] as the controller takes it: an output below half the
    supply, decided or not, reads 0."""
    high = figures["therm4_read"] > vdd / 2
    other = figures["outb4_read"] > vdd / 2
    if min(figures["therm4_read"], figures["outb4_read"]) < -1:
        raise spice.SpiceError("comparator 4 outputs were not read")
    if high and other:
        raise spice.SpiceError("comparator 4: out and out_b both high")
    return high


def threshold_mv(context, times, read_s, folder, nominal_mv):
    """Positive threshold (mV) of comparator 4 in the folding flash on its
    own ladder, fired by the sign detector on the channel's edges."""
    calls = []

    def decide(values):
        result = []
        for value in values:
            calls.append(float(value))
            text = deck(context, 1e-3 * float(value), times, read_s,
                        title=f"direct comparator 4 at {float(value):.4f} mV")
            figures = spice.run_text(text, folder, name=f"direct_{len(calls):02d}.sp",
                                     names=("therm4_read", "outb4_read"),
                                     timeout_s=channel.HANG_GUARD_S)
            result.append(decision(figures, context["vdd"]))
        return result

    found, _, _ = bisect.bisect_all(decide, [nominal_mv - SPAN_MV], [nominal_mv + SPAN_MV],
                                    STEPS, expect=(False, True))
    return float(found[0])
