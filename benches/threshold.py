# ----------------------------------------------------------------------
# threshold.py    comparator 4 threshold: direct, then in tester mode
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
import flash_direct  # noqa: E402
from channel import codes, spice  # noqa: E402
from measure import bisect  # noqa: E402

# A serial search of 4 mV either side of the direct threshold, 0.25 mV
# at the end. An end reached is decided too, and a wrong end fails.
BRACKET_MV = 4.0
STEPS = 5

# frame order after TSYNC: SIGN, THERM[7], ..., THERM[1], RED
FRAME_BIT = {"sign": 0, **{f"therm{j}": 8 - j for j in range(1, 8)}, "red": 8}
COMPARATOR = 4
NOMINAL_MV = 56.25 * (2 * COMPARATOR - 1)


def frame_bit(rows, name):
    # bit i leaves on the rising edge that ends clock 2 + i and is read
    # on the falling edge after it
    sample = channel.START + (3 + FRAME_BIT[name] + 0.5) * channel.PERIOD
    sync = codes.value_at(rows, "tsync", channel.START + 3.5 * channel.PERIOD)
    if sync != 1:
        raise spice.SpiceError("TSYNC is not high with the first frame bit")
    return codes.value_at(rows, "tdo", sample)


def tester_decision(context, vin_mv, step, probes="", names=(), saves=()):
    folder = context["folder"] / f"tester_{step:02d}"
    stop = channel.START + (4 + FRAME_BIT[f"therm{COMPARATOR}"]) * channel.PERIOD
    text = channel.deck(context, 1e-3 * vin_mv, stop, test=True, probes=probes, saves=saves,
                        title=f"tester mode at {vin_mv:.4f} mV", integration=channel.EDGES)
    figures = spice.run_text(text, folder, names=names, timeout_s=channel.HANG_GUARD_S)
    return frame_bit(channel.read_events(folder), f"therm{COMPARATOR}"), figures


def main():
    context = spice.bench_context()
    if not channel.COSIM.is_file():
        raise spice.SpiceError(f"controller not built: {channel.COSIM} (make cosim)")

    # The direct bench replays the phase edges of a tester-mode conversion
    # at the nominal threshold, so that the flash is fired as in the channel.
    probes, names, saves = flash_direct.edge_probes(context["vdd"])
    _, figures = tester_decision(context, NOMINAL_MV, 0, "\n".join(probes), names, saves)
    times, read_s = flash_direct.edges_from(figures, names)
    direct_mv = flash_direct.threshold_mv(context, times, read_s, context["folder"] / "direct",
                                          NOMINAL_MV)
    print(f"direct_threshold_mv = {direct_mv:.4f}")

    trials = []

    def decide(values_mv):
        vin_mv = float(values_mv[0])
        decision = bool(tester_decision(context, vin_mv, len(trials) + 1)[0])
        trials.append((vin_mv, decision))
        print(f"# tester mode at {vin_mv:.4f} mV: THERM[{COMPARATOR}] = {int(decision)}")
        return [decision]

    # THERM[4] is 0 below the threshold
    try:
        found, _, _ = bisect.bisect_all(decide, [direct_mv - BRACKET_MV], [direct_mv + BRACKET_MV],
                                        STEPS, expect=(False, True))
    except bisect.BracketError:
        low, high = bisect.decided_bracket(trials)
        if high is None:
            print(f"# THERM[{COMPARATOR}] is 0 up to {low:.4f} mV, {low - direct_mv:+.4f} mV "
                  f"from the direct threshold: the tester-mode threshold lies above the bracket")
        elif low is None:
            print(f"# THERM[{COMPARATOR}] is 1 down to {high:.4f} mV, {high - direct_mv:+.4f} mV "
                  f"from the direct threshold: the tester-mode threshold lies below the bracket")
        channel.report_cpu("threshold")
        raise
    tester_mv = float(found[0])

    print(f"tester_threshold_mv = {tester_mv:.4f}")
    print(f"delta_mv = {abs(tester_mv - direct_mv):.4f}")
    channel.report_cpu("threshold")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, codes.CodeError, bisect.BracketError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
