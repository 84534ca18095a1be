# ----------------------------------------------------------------------
# model_params.py    channel model parameters from block runs
# ----------------------------------------------------------------------

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import flash_alone  # noqa: E402
from measure import model, spectrum, spice, weights  # noqa: E402
from measure.bisect import bisect_all  # noqa: E402

BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23

# unit of the drawn array (a 1.15 um square cap_cmim), 1 % mismatch over sqrt(um2)
UNIT_AREA_UM2 = 1.15 * 1.15
CMIM_MISMATCH_PCT_UM = 1.0

# an assumption, not a block run
JITTER_PS = 1.0

TRACK_FREQUENCY = 12.4e6
TRACK_POINTS = 256
FLASH_SPAN_MV = 12.0
FLASH_STEPS = 5
DELAY_OVERDRIVES_MV = (10.0, 40.0)
HANG_GUARD_S = 1200


class ParameterError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Decks taken from the block benches
# ----------------------------------------------------------------------

def circuit_lines(deck):
    """The circuit of a bench deck: no title, no includes of the
    project's cells, no control block and no end card."""
    lines = []
    control = False
    for line in Path(deck).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if not control and word != ".end" and not (
                word.startswith(".include") and "circuits/" in word):
            lines.append(line)
        if word.startswith(".endc"):
            control = False
    return lines


def block_deck(context, title, circuit, control):
    return "\n".join([title,
                      f".include {context['header']}",
                      f".include {context['netlist']}"]
                     + circuit
                     + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def run(context, name, text, names=()):
    return spice.run_text(text, context["folder"] / name, names=names, timeout_s=HANG_GUARD_S)


# ----------------------------------------------------------------------
# Extracted array
# ----------------------------------------------------------------------

def array_weights(netlist):
    table = weights.weights(weights.capacitors(netlist, cell="cdac_array"))
    values = {}
    for side in "pn":
        for group, _ in weights.GROUPS:
            values[f"cap_{side}_{group}_ff"] = table[side]["ff"][group]
    values["top_p_ground_ff"] = table["p"]["top_ground_ff"]
    values["top_n_ground_ff"] = table["n"]["top_ground_ff"]
    values["top_cross_ff"] = table["p"]["top_other_ff"]
    return values


def top_share(values, load_ff=0.0):
    """Share of a differential B4 step that reaches the comparator, as the
    model's charge equation gives it, with load_ff more on each top plate."""
    total = {}
    for side in "pn":
        total[side] = (sum(values[f"cap_{side}_{group}_ff"] for group, _ in weights.GROUPS)
                       + values[f"top_{side}_ground_ff"] + values["top_cross_ff"] + load_ff)
    cross = values["top_cross_ff"]
    charge_p = values["cap_p_b4_ff"] * 0.45
    charge_n = -values["cap_n_b4_ff"] * 0.45
    det = total["p"] * total["n"] - cross * cross
    swing_p = (charge_p * total["n"] + cross * charge_n) / det
    swing_n = (charge_n * total["p"] + cross * charge_p) / det
    return (swing_p - swing_n) / (16 * 0.9 / 512)


def comparator_load_ff(values, share):
    """Load on each top plate that brings the array's share to share."""
    low, high = 0.0, 5000.0
    if not top_share(values, high) < share <= top_share(values, low):
        raise ParameterError(f"top-plate share {share:.4f} out of reach of the extracted array "
                             f"({top_share(values, low):.4f} without load)")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if top_share(values, middle) > share:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------
# CDAC step
# ----------------------------------------------------------------------

# Lines of the settling bench that change. The sampling network is left
# out to keep the run short, because its switches are open through both
# steps. S and U are driven from the start, and R..D go to VCM at 1 ns
# with an edge of dac_mid, because the VCM legs' gates are only boosted on
# that edge. The top plates are released at 3 ns, B4 steps up at 6 ns and
# U1 to U3 swap their references at 10 ns (VREFP to VREFN on the P side),
# a flash step of 96 Cu that keeps both top plates inside the rails.
SAMPLING = re.compile(r"^(XBP|XBN|XFP|XFN|CFP|CFN|CWP|CWN|XSP|XSN)", re.IGNORECASE)
STEP_SOURCES = {
    "VTRKE":  "VTRKE  trk_e_s  0 pwl(0 {vdd} 3n {vdd} 3.05n 0)",
    "VMID":   "VMID   mid_s    0 pwl(0 0 1n 0 1.05n {vdd})",
    "VFLASH": "VFLASH flash_s  0 {vdd}",
    "VB4":    "VB4    b4_s     0 pwl(0 0 6n 0 6.05n {vdd})",
    "VCMPEN": "VCMPEN cmp_en_s 0 pwl(0 0 2n 0 2.05n {vdd})",
}
for unit in (1, 2, 3):
    STEP_SOURCES[f"XDPU{unit}"] = (f"XDPU{unit}  pu{unit}  en_flash swap_p swap_n vrefp vrefn vdd 0 plate_driver "
                                   "wp=2.6u  wn=0.65u wd=0.6u")
    STEP_SOURCES[f"XDNU{unit}"] = (f"XDNU{unit}  nu{unit}  en_flash swap_n swap_p vrefp vrefn vdd 0 plate_driver "
                                   "wp=2.6u  wn=0.65u wd=0.6u")
U_SWAP = [
    "VSWAPP swap_p_s 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)",
    "VSWAPN swap_n_s 0 pwl(0 0 10n 0 10.05n {vdd})",
    "XESWAPP swap_p_s swap_p vdd 0 edge",
    "XESWAPN swap_n_s swap_n vdd 0 edge",
]

# window (ns) of each step: its start, and where its final value is taken
STEPS = {"b4": (6.0, 9.5), "flash": (10.0, 13.5)}


def cdac_step(context):
    """B4 and U steps of the settling bench: the top-plate share and the
    settling of each driver set."""
    circuit = []
    for line in circuit_lines(BENCHES / "cdac_settle.sp"):
        name = line.split()[0] if line.strip() else ""
        if SAMPLING.match(name):
            continue
        circuit.append(STEP_SOURCES.get(name, line))
    missing = [name for name in STEP_SOURCES if not any(line.startswith(name + " ") for line in circuit)]
    if missing:
        raise ParameterError("settling bench has no " + ", ".join(missing))
    circuit += U_SWAP
    # Without the sampling switches the operating point failed at ss_cold
    # on the floating plates, as it does in the channel benches, which use
    # the same 10 GOhm from every node to ground.
    circuit.append(".option rshunt=1e10")

    control = [
        "tran 10p 14n 0 50p",
        "let lsb   = 0.9/512",
        "let half  = 0.5*lsb",
        "let vdiff = v(top_p) - v(top_n)",
        "let before = -10",
        "meas tran before avg vdiff from=5.5n to=5.9n",
    ]
    previous = "before"
    names = []
    for step, (begin, final) in STEPS.items():
        control += [
            f"let final_{step} = -10",
            f"meas tran final_{step} avg vdiff from={final}n to={final + 0.4:.1f}n",
            f"if {previous} < -5 or final_{step} < -5",
            f'  echo "cdac_step: {step} step not measured"',
            "  quit 1",
            "end",
            f"let err_{step} = abs(vdiff - final_{step})",
            f"let step_{step}_lsb = (final_{step} - {previous})/lsb",
            f'echo "step_{step}_lsb = $&step_{step}_lsb"',
        ]
        names.append(f"step_{step}_lsb")
        # last exits from 0.5 LSB and from 1 % of the step
        for label, level in (("settle", "half"), ("percent", f"0.01*abs(final_{step} - {previous})")):
            control += [
                f"let level = {level}",
                "let last = -1",
                f"meas tran last when err_{step}=$&level cross=last from={begin}n to={final + 0.4:.1f}n",
                "if last < 0",
                f'  echo "cdac_step: {step} step never within the {label} band"',
                "  quit 1",
                "end",
                f"let t_{label}_{step}_ns = last*1e9 - {begin}",
                f'echo "t_{label}_{step}_ns = $&t_{label}_{step}_ns"',
            ]
            names.append(f"t_{label}_{step}_ns")
        previous = f"final_{step}"
    text = block_deck(context, "model parameters: CDAC B4 and U steps", circuit, control)
    figures = run(context, "cdac_step", text, names=names)

    b4 = figures["step_b4_lsb"]
    if not 8.0 < b4 < 16.0:
        raise ParameterError(f"B4 step of {b4:.3f} LSB is not a 16 Cu step")
    result = {"share": b4 / 16.0}
    # The single pole that leaves 1 % of the step where the transistors
    # do. It follows their residue closely 1 to 2 ns after a step, where a
    # flash step meets the first SAR decision, and leaves less than they
    # do later, when the references' slow tail dominates.
    for step in STEPS:
        result[f"step_{step}_lsb"] = abs(figures[f"step_{step}_lsb"])
        result[f"t_settle_{step}_ns"] = figures[f"t_settle_{step}_ns"]
        result[f"{step}_settle_tau_ps"] = 1e3 * figures[f"t_percent_{step}_ns"] / math.log(100)
    return result


# ----------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------

def tracking(context):
    """Time constant and HD3 of the tracked full-scale sine."""
    circuit = [line for line in circuit_lines(BENCHES / "sampler.sp")
               if not line.lower().startswith(".param mode")]
    period = 1 / TRACK_FREQUENCY
    step = period / TRACK_POINTS
    first = 20e-9
    last = first + (TRACK_POINTS - 1) * step
    held = {side: "(" + " + ".join(f"{count}*v({side}{group})" for group, count in weights.GROUPS)
            + f")/512 - v(top_{side})" for side in ("p", "n")}
    control = [
        f"tran {step:.6g} {last:.6g} {first:.6g} {step / 4:.6g}",
        "linearize",
        f"let held = {held['p']} - ({held['n']})",
        f"if length(held) ne {TRACK_POINTS}",
        "  echo \"tracking: record has the wrong length\"",
        "  quit 1",
        "end",
        "wrdata track.txt held",
    ]
    circuit = [".param mode = 1"] + circuit
    run(context, "tracking", block_deck(context, "model parameters: tracked sine", circuit, control))

    record = spectrum.read_wrdata(context["folder"] / "tracking" / "track.txt")
    times = first + step * np.arange(TRACK_POINTS)
    # the sine starts at t_sine = 2 ns of the sampler deck
    phase, amplitude = spectrum.tone_phase(record, times - 2e-9, TRACK_FREQUENCY)
    result = spectrum.analyse(record)
    omega = 2 * math.pi * TRACK_FREQUENCY
    hd3 = 10 ** (result.hd(3) / 20)
    return {"track_tau_ps": 1e12 * math.tan(-phase) / omega,
            "hd3_dbc": result.hd(3),
            "amplitude_v": amplitude,
            # HD3 of a first-order track whose time constant rises by
            # spread at full scale is omega spread / 4
            "track_tau_spread_ps": 1e12 * 4 * hd3 / omega}


# ----------------------------------------------------------------------
# Ladder taps
# ----------------------------------------------------------------------

def ladder_taps(context):
    circuit = flash_alone.reference_lines()
    control = ["op"] + [f'echo "tap_{k}_v = $&v(t{k})"' for k in range(3, 30)]
    text = block_deck(context, "model parameters: ladder taps", circuit, control)
    names = tuple(f"tap_{k}_v" for k in range(3, 30))
    figures = run(context, "ladder", text, names=names)
    if not 0.0 < figures["tap_3_v"] < figures["tap_29_v"] < 0.9:
        raise ParameterError("ladder taps out of order")
    return {name: figures[name] for name in names}


# ----------------------------------------------------------------------
# Sign detector and flash comparator 4, alone
# ----------------------------------------------------------------------

# Sign clock to the held sign's ready, and SEL_H to comparator 4's
# decision (out), which moves its U capacitors
DELAY_NETS = ("v(vdd)", "v(sclk)", "v(held_ready_s)", "v(sel_h)", "v(out_h)")
DELAY_LINES = [
    "let vmid = 0.5*vecmax(v(vdd))",
    "let t_sclk = -1",
    "let t_sign = -1",
    "let t_sel = -1",
    "let t_flash = -1",
    "meas tran t_sclk when v(sclk)=$&vmid rise=1",
    "meas tran t_sign when v(held_ready_s)=$&vmid rise=1",
    "meas tran t_sel when v(sel_h)=$&vmid rise=1",
    "meas tran t_flash when v(out_h)=$&vmid rise=1",
    "let sign_delay_ps = -1",
    "let flash_delay_ps = -1",
    "if t_sclk > 0 and t_sign > t_sclk",
    "  let sign_delay_ps = 1e12*(t_sign - t_sclk)",
    "end",
    "if t_sel > 0 and t_flash > t_sel",
    "  let flash_delay_ps = 1e12*(t_flash - t_sel)",
    "end",
    'echo "sign_delay_ps = $&sign_delay_ps"',
    'echo "flash_delay_ps = $&flash_delay_ps"',
]


def flash_thresholds(context, taps):
    """Thresholds (mV) of the sign detector and of comparator 4 on its
    positive set, each on its own input, bisected together."""
    j = 4
    high, low = flash_alone.comparator_taps(j, +1)
    nominal = 1e3 * (taps[f"tap_{high}_v"] - taps[f"tap_{low}_v"])
    centres = np.array([0.0, nominal])
    calls = []

    def run_flash(trial_mv, delays=False):
        volts = [value / 1e3 for value in trial_mv]
        body = flash_alone.reference_lines() + flash_alone.control_lines(1, ["sel_h"])
        for tag, vin in zip(("s", "h"), volts):
            body += flash_alone.input_lines(tag, [0.45 + vin / 2], [0.45 - vin / 2])
        body += [
            "XS inp_s inn_s bootp_s bootn_s trk_b trk_e prep t16 t8",
            "+ sclk hold sign_s signb_s ready_s out_s outb_s held_ready_s vdd 0 sign_comparator",
            "Cout_s out_s 0 10f",
            "Coutb_s outb_s 0 10f",
        ] + flash_alone.flash_instance("h", j)
        control = flash_alone.decision_lines("s", 1) + flash_alone.decision_lines("h", 1)
        if delays:
            control += DELAY_LINES
        stop = flash_alone.sample_ns(0, flash_alone.TRACK_NS) + flash_alone.READ_NS + 0.2
        text = flash_alone.deck(context["header"], context["netlist"], body, control, stop)
        if delays:
            text = text.replace("save v(trk) ", "save v(trk) " + " ".join(DELAY_NETS) + " ", 1)
        calls.append(list(trial_mv))
        return spice.run_text(text, context["folder"] / "flash", name=f"flash_{len(calls):02d}.sp",
                              names=("sign_delay_ps", "flash_delay_ps") if delays else (),
                              timeout_s=HANG_GUARD_S)

    def decide(trial_mv):
        figures = run_flash(trial_mv)
        return np.array([flash_alone.decisions(figures, tag, 1, context["vdd"])[0]
                         for tag in ("s", "h")])

    found, _, _ = bisect_all(decide, centres - FLASH_SPAN_MV, centres + FLASH_SPAN_MV,
                             FLASH_STEPS, expect=(False, True))

    # decision delays 10 and 40 mV above each threshold, for the delay at
    # 10 mV and the regeneration time constant
    measured = {}
    for overdrive in DELAY_OVERDRIVES_MV:
        figures = run_flash(found + overdrive, delays=True)
        for name in ("sign_delay_ps", "flash_delay_ps"):
            if not figures[name] > 0:
                raise ParameterError(f"{name}: no decision {overdrive} mV above the threshold")
            measured[name, overdrive] = figures[name]
    near, far = DELAY_OVERDRIVES_MV
    delays = {}
    for block in ("sign", "flash"):
        delays[f"{block}_delay_ps"] = measured[f"{block}_delay_ps", near]
        delays[f"{block}_regen_ps"] = ((measured[f"{block}_delay_ps", near] - measured[f"{block}_delay_ps", far])
                                       / math.log(far / near))

    # The negative set is the positive one with its taps crossed on the
    # second input pair, so its offset is the mirror image. A seven-step
    # bisection of both sets at ss_hot gave +2.375 and -2.375 mV.
    offset = float(found[1]) - nominal
    return {"sign_offset_mv": float(found[0]),
            "flash_offset_pos_mv": offset,
            "flash_offset_neg_mv": -offset,
            **delays}


# ----------------------------------------------------------------------
# SAR comparator
# ----------------------------------------------------------------------

def comparator_noise(context):
    """Input-referred noise at the top plates, an estimate from .noise."""
    deck = BENCHES / "sar_noise.sp"
    circuit = circuit_lines(deck)
    text = Path(deck).read_text().splitlines()
    control = text[text.index(".control") + 1:text.index(".endc")]
    figures = run(context, "sar_noise",
                  block_deck(context, "model parameters: SAR comparator noise", circuit, control),
                  names=("noise_mv",))
    return {"sar_noise_uv": 1e3 * figures["noise_mv"]}


def comparator_offset(context):
    """Offset at the top plates and decision delay, from decisions on a
    ladder of inputs either side of zero, then on a finer ladder inside
    the bracket that the first one left."""
    wide = _comparator_levels(context, "offset_wide", [-3.5, 2.5, -1.5, 0.5, -0.5, 1.5, -2.5, 3.5])
    low, high = offset_bracket(wide)
    fine = list(np.linspace(low, high, 10)[1:-1])
    fine = _comparator_levels(context, "offset_fine", [fine[k] for k in (0, 7, 1, 6, 2, 5, 3, 4)])
    low, high = offset_bracket(wide + fine)
    offset = 0.5 * (low + high)
    delay, regen = regeneration(wide, offset)
    return {"sar_offset_mv": offset, "cmp_delay_ps": delay, "cmp_regen_ps": regen}


def offset_bracket(decisions):
    """The highest input (mV) decided low and the lowest decided high,
    from (input, high, delay) decisions."""
    above = [top for top, up, _ in decisions if up]
    below = [top for top, up, _ in decisions if not up]
    if not above or not below:
        raise ParameterError("SAR comparator decisions do not bracket its offset")
    low, high = max(below), min(above)
    if low >= high:
        raise ParameterError(f"SAR comparator decided high at {high:.4f} mV and low at {low:.4f} mV")
    return low, high


def regeneration(decisions, offset_mv):
    """Delay (ps) at 1 mV from the offset and its rise (ps) for each
    e-fold less input, fitted to (input, high, delay) decisions."""
    logs = [math.log(abs(top - offset_mv) / 1.0) for top, _, _ in decisions]
    if max(logs) - min(logs) < 1.0:
        raise ParameterError("decisions span too little input for a regeneration fit")
    slope, intercept = np.polyfit(logs, [delay for _, _, delay in decisions], 1)
    if not slope < 0:
        raise ParameterError("SAR comparator decisions are not slower for smaller inputs")
    return float(intercept), float(-slope)


def _comparator_levels(context, name, levels_mv):
    """Top-plate difference N - P (mV) at each decision, whether CMP_P was
    the answer, and the clock to ready delay (ps)."""
    count = len(levels_mv)
    bottom_p, bottom_n = ["0 {vcm}"], ["0 {vcm}"]
    for index, level in enumerate(levels_mv):
        # the P bottom plate carries -level/2: top_n - top_p follows +level
        edge = 11 + 4 * index
        previous = levels_mv[index - 1] if index else 0.0
        for source, sign in ((bottom_p, -1), (bottom_n, +1)):
            source += [f"{edge}n {{vcm+{sign * previous / 2e3:.7f}}}",
                       f"{edge + 0.05:.2f}n {{vcm+{sign * level / 2e3:.7f}}}"]
    circuit = []
    for line in circuit_lines(BENCHES / "sar_comparator_tran.sp"):
        if line.startswith("VBP"):
            circuit.append("VBP   bot_p_ideal 0 pwl(" + " ".join(bottom_p) + ")")
        elif line.startswith("VBN"):
            circuit.append("VBN   bot_n_ideal 0 pwl(" + " ".join(bottom_n) + ")")
        elif line.startswith("+") and circuit and circuit[-1].startswith(("VBP", "VBN")):
            continue
        elif line.startswith("VCLK"):
            circuit.append(f"VCLK  clk_in   0 pulse(0 {{vdd}} 12n {{tedge}} {{tedge}} 1.95n 4n {count})")
        elif line.startswith(("VTRK", "VEN")):
            # track once, and the preamplifier on through every decision
            circuit.append(line.replace(" 40n)", " 200n)").replace(" 32n ", " 100n "))
        else:
            circuit.append(line)
    stop = 12 + 4 * count
    control = [f"tran 10p {stop}n 0 20p", "let vmid = 0.5*v(vdd)[0]",
               "let dtop = v(top_n) - v(top_p)"]
    for index in range(count):
        edge = 12 + 4 * index
        control += [
            f"let top_{index} = -10",
            f"let out_{index} = -10",
            f"let ready_{index} = -1",
            f"meas tran top_{index} find dtop at={edge - 0.05:.2f}n",
            f"meas tran out_{index} find v(outn) at={edge + 1.8:.2f}n",
            f"meas tran ready_{index} when v(ready)=$&vmid rise=1 from={edge}n to={edge + 1.9:.2f}n",
            f"if top_{index} < -5 or out_{index} < -5 or ready_{index} < 0",
            f"  echo \"comparator: decision {index} not measured\"",
            "  quit 1",
            "end",
            f"let top_mv_{index} = 1e3*top_{index}",
            f"let delay_ps_{index} = 1e12*(ready_{index} - {edge}e-9)",
            f'echo "top_mv_{index} = $&top_mv_{index}"',
            f'echo "out_{index} = $&out_{index}"',
            f'echo "delay_ps_{index} = $&delay_ps_{index}"',
        ]
    names = []
    for index in range(count):
        names += [f"top_mv_{index}", f"out_{index}", f"delay_ps_{index}"]
    figures = run(context, name,
                  block_deck(context, "model parameters: SAR comparator offset", circuit, control),
                  names=names)
    vdd = context["vdd"]
    return [(figures[f"top_mv_{index}"], figures[f"out_{index}"] > vdd / 2,
             figures[f"delay_ps_{index}"]) for index in range(count)]


# ----------------------------------------------------------------------
# All parameters of one corner
# ----------------------------------------------------------------------

def parameters(context, seed=1):
    """Every model parameter at the bench's corner, with comment lines
    that say where each came from."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        step = pool.submit(cdac_step, context)
        track = pool.submit(tracking, context)
        taps = ladder_taps(context)
        noise = comparator_noise(context)
        offset = comparator_offset(context)
        flash = flash_thresholds(context, taps)
        step, track = step.result(), track.result()

    values = {"seed": seed, "vrefp_v": context["vrefp"], "vrefn_v": 0.0, "vcm_v": context["vcm"]}
    array = array_weights(context["netlist"])
    load = comparator_load_ff(array, step["share"])
    array["top_p_ground_ff"] += load
    array["top_n_ground_ff"] += load
    values.update(array)
    values["unit_mismatch_pct"] = CMIM_MISMATCH_PCT_UM / math.sqrt(UNIT_AREA_UM2)

    values["track_tau_ps"] = track["track_tau_ps"]
    values["track_tau_spread_ps"] = track["track_tau_spread_ps"]
    side_ff = (sum(array[f"cap_p_{group}_ff"] for group, _ in weights.GROUPS)
               + array["top_p_ground_ff"] + array["top_cross_ff"])
    kelvin = context["temp"] + 273.15
    # kT/C of each top plate at the comparator, referred to the input
    values["ktc_noise_uv"] = 1e6 * math.sqrt(2 * BOLTZMANN * kelvin / (side_ff * 1e-15)) / step["share"]
    values["jitter_ps"] = JITTER_PS
    values.update(taps)
    values.update(flash)
    values.update(offset)
    values.update(noise)
    values["flash_settle_tau_ps"] = step["flash_settle_tau_ps"]
    values["sar_settle_tau_ps"] = step["b4_settle_tau_ps"]

    comments = [
        f"block runs at {context['corner']}, {context['vdd']} V, {context['temp']} C",
        f"extracted array: top plates {array['top_p_ground_ff'] - load:.1f} and "
        f"{array['top_n_ground_ff'] - load:.1f} fF to ground, {array['top_cross_ff']:.1f} fF between",
        f"B4 step: share {step['share']:.4f}, so {load:.1f} fF of comparator and switch load "
        f"a top plate; 0.5 LSB after {step['t_settle_b4_ns']:.3f} ns (U1 to U3 {step['t_settle_flash_ns']:.3f} ns)",
        f"tracked sine: amplitude {track['amplitude_v']:.5f} V of 0.9, HD3 {track['hd3_dbc']:.1f} dBc",
        f"SAR comparator noise {noise['sar_noise_uv']:.1f} uV rms is an "
        "estimate from .noise",
        f"jitter {JITTER_PS} ps rms is an assumption",
    ]
    return values, comments


def write(context, path, seed=1):
    values, comments = parameters(context, seed)
    model.write_params(path, values, comments)
    return values, comments
