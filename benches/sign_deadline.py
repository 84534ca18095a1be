# ----------------------------------------------------------------------
# sign_deadline.py    sign decision at the fall of sclk, whole channel
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
import flash_alone as alone  # noqa: E402
from channel import codes, spice  # noqa: E402
from measure import deadline  # noqa: E402

DECISIVE_V = 20e-3

# Timed and placed inputs are negative, so that a sign left to the default
# (positive) is the wrong one and the redundancy has to cover it.
LARGE_V = -1e-3
SMALL_V = -31.6e-6
MARGIN = 50e-12

# sclk is CLK AND FLASH, high for half a clock from the rise at 8 ns
DEADLINE = channel.PERIOD / 2
CYCLES_PER_CONVERSION = round(channel.CONVERSION / channel.PERIOD)
FLASH_CYCLE = round((channel.START - channel.FIRST_EDGE) / channel.PERIOD) + 2

HELD = ("v(xcore.sclk)", "v(xcore.xflash.sign_raw)", "v(xcore.xflash.sign_raw_b)",
        "v(xcore.sel_h)", "v(xcore.sel_l)")


# ----------------------------------------------------------------------
# Decision time, sign comparator alone
# ----------------------------------------------------------------------

# The comparator samples through the channel's bootstrap and sees its own
# ladder taps. sclk stays high 3 ns, so that a decision past the channel's
# deadline is still timed.
def alone_delays(context, volts, tag):
    """sclk rise to the raw decision and to the held one (s)."""
    body = (alone.reference_lines()
            + alone.control_lines(1, ["sel_h"])
            + alone.input_lines("s", [0.45 + volts / 2], [0.45 - volts / 2])
            + ["XSIGN inp_s inn_s bootp_s bootn_s trk_b trk_e prep t16 t8 sclk prep",
               "+ raw_s rawb_s ready_s held_s heldb_s heldr_s vdd 0 sign_comparator",
               "* seven sel inverters and 40 fF of wiring on each held net",
               "Cheld held_s 0 90f",
               "Cheldb heldb_s 0 90f",
               "Cheldr heldr_s 0 10f"])
    start = alone.sample_ns(0, alone.TRACK_NS) + 1.0
    stop = alone.sample_ns(0, alone.TRACK_NS) + alone.SCLK_NS[1]
    control = [
        "let half = 0.5 * vecmax(v(vdd))",
        "let t_sclk = -1",
        "let t_raw = -1",
        "let t_held = -1",
        "* a decision is the difference of the two sides crossing VDD / 2",
        "let raw = abs(v(raw_s) - v(rawb_s))",
        "let held = abs(v(held_s) - v(heldb_s))",
        f"meas tran t_sclk when v(sclk) = $&half rise=1 td={start:.3f}n",
        f"meas tran t_raw when raw = $&half rise=1 td={start:.3f}n",
        f"meas tran t_held when held = $&half rise=1 td={start:.3f}n",
        "if t_sclk < 0 | t_raw < t_sclk | t_held < t_sclk",
        "  quit 1",
        "end",
        "let raw_ps = 1e12 * (t_raw - t_sclk)",
        "let held_ps = 1e12 * (t_held - t_sclk)",
        f"meas tran held_end find v(held_s) at={stop - 0.1:.3f}n",
        f"meas tran held_b_end find v(heldb_s) at={stop - 0.1:.3f}n",
        'echo "raw_ps = $&raw_ps"',
        'echo "held_ps = $&held_ps"',
        'echo "held_end = $&held_end"',
        'echo "held_b_end = $&held_b_end"',
    ]
    text = alone.deck(context["header"], context["netlist"], body, control, stop)
    text = text.replace("save v(trk) ", "save v(trk) v(vdd) v(sclk) v(raw_s) v(rawb_s) v(held_s) v(heldb_s) ")
    figures = spice.run_text(text, context["folder"] / "alone", name=f"{tag}.sp",
                             names=("raw_ps", "held_ps", "held_end", "held_b_end"),
                             timeout_s=channel.HANG_GUARD_S)
    half = context["vdd"] / 2
    ends = (figures["held_end"] > half, figures["held_b_end"] > half)
    if ends != (volts > 0, volts < 0):
        raise spice.SpiceError(f"alone run at {1e3 * volts:g} mV ends with held, held_b {ends}")
    return 1e-12 * figures["raw_ps"], 1e-12 * figures["held_ps"]


# ----------------------------------------------------------------------
# Conversions on the whole channel
# ----------------------------------------------------------------------

def convert(context, tag, inputs):
    """Convert (name, vin, high time or None) back to back in one transient."""
    folder = context["folder"] / tag
    high_times = {FLASH_CYCLE + index * CYCLES_PER_CONVERSION: high
                  for index, (_, _, high) in enumerate(inputs) if high is not None}
    stop = channel.conversion_start(len(inputs)) + channel.PERIOD / 2
    text = channel.deck(context, [vin for _, vin, _ in inputs], stop,
                        probes="wrdata held.txt " + " ".join(HELD),
                        title="sign deadline: " + ", ".join(name for name, _, _ in inputs),
                        saves=HELD[1:], high_times=high_times or None)
    spice.run_text(text, folder, timeout_s=channel.HANG_GUARD_S)

    rows = channel.read_events(folder)
    time, (sclk, raw, raw_b, held, held_b) = deadline.read_waves(folder / "held.txt", len(HELD))
    half = context["vdd"] / 2
    results = []
    for index, (name, vin, _) in enumerate(inputs):
        start = channel.conversion_start(index)
        rise = deadline.crossing(time, sclk, half, start, start + channel.CONVERSION)
        if rise is None:
            raise spice.SpiceError(f"{tag}: no sclk in conversion {index}")
        fall = deadline.crossing(time, sclk, half, rise, rise + channel.PERIOD, rising=False)
        if fall is None:
            raise spice.SpiceError(f"{tag}: sclk does not fall in conversion {index}")
        late = rise + channel.PERIOD
        decided = deadline.crossing(time, abs(raw - raw_b), half, rise, late)
        helds = [deadline.crossing(time, wave, half, rise, late) for wave in (held, held_b)]
        set_at = [t for t in helds if t is not None]
        side = {(True, False): "held", (False, True): "held_b", (True, True): "both",
                (False, False): "neither"}[tuple(t is not None for t in helds)]
        code = channel.code_at_end(rows, index)
        results.append({
            "name": name, "vin": vin, "code": code,
            "error": codes.code_error_lsb(code, vin),
            "raw_to_fall_ps": None if decided is None else 1e12 * (fall - decided),
            "held_side": side,
            "held_after_fall_ps": 1e12 * (min(set_at) - fall) if set_at else None,
            "sclk_high_ps": 1e12 * (fall - rise),
        })
    return results, deadline.both_high(held, held_b, half)


def main():
    context = spice.bench_context()
    if not channel.COSIM.is_file():
        raise spice.SpiceError(f"controller not built: {channel.COSIM} (make cosim)")

    runs = {"positive": DECISIVE_V, "negative": -DECISIVE_V, "large": LARGE_V, "small": SMALL_V}
    timed = channel.run_parallel([(tag, lambda tag=tag, volts=volts: alone_delays(context, volts, tag))
                                  for tag, volts in runs.items()])
    print(f"sclk_to_held_ps = {1e12 * timed['positive'][1]:.1f}")
    print(f"sclk_to_held_b_ps = {1e12 * timed['negative'][1]:.1f}")

    tau = deadline.regeneration_tau(LARGE_V, timed["large"][0], SMALL_V, timed["small"][0])
    print(f"sign_tau_ps = {1e12 * tau:.1f}")
    band = deadline.placed_input(LARGE_V, timed["large"][0], tau, DEADLINE)
    print(f"# inputs under {1e6 * abs(band):.3g} uV decide after the fall (extrapolated)")
    print(f"sign_band_uv = {1e6 * abs(band):.4g}")
    placed = {}
    for name, target in (("before", DEADLINE - MARGIN), ("after", DEADLINE + MARGIN)):
        volts, high = deadline.place(tau, LARGE_V, timed["large"][0], SMALL_V, timed["small"][0],
                                     DEADLINE, target)
        placed[name] = (volts, high)
        how = "clock as usual" if high is None else f"flash clock high {1e12 * high:.0f} ps"
        print(f"# {name}: input {1e6 * volts:.3f} uV, {how}")
        print(f"sign_{name}_uv = {1e6 * volts:.4f}")

    groups = {
        "deadline_1": [("zero", 0.0, None), ("before",) + placed["before"]],
        "deadline_2": [("after",) + placed["after"], ("zero_again", 0.0, None)],
    }
    done = channel.run_parallel([(tag, lambda tag=tag, group=group: convert(context, tag, group))
                                 for tag, group in groups.items()])

    both = 0
    results = []
    for tag in groups:
        found, count = done[tag]
        results += found
        both += count
    for result in results:
        raw = result["raw_to_fall_ps"]
        raw_text = "no raw decision" if raw is None else f"raw decision {raw:+.0f} ps before the fall"
        held = result["held_after_fall_ps"]
        held_text = result["held_side"] + ("" if held is None else f" {held:+.0f} ps from the fall")
        print(f"# {result['name']:10s} vin {1e6 * result['vin']:9.3f} uV  code {result['code']:4d}  "
              f"ideal {codes.ideal_code(result['vin']):4d}  error {result['error']:+d} LSB  "
              f"{raw_text}, {held_text} (sclk high {result['sclk_high_ps']:.0f} ps)")
    zero = [result["error"] for result in results if result["vin"] == 0.0]
    print(f"sign_zero_error_lsb = {max(abs(error) for error in zero)}")
    print(f"sign_deadline_error_lsb = {max(abs(result['error']) for result in results)}")
    print(f"held_both_high = {both}")
    channel.report_cpu("sign_deadline")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, codes.CodeError, deadline.DeadlineError, ValueError) as error:
        print(f"sign_deadline: {error}", file=sys.stderr)
        sys.exit(1)
