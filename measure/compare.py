# ----------------------------------------------------------------------
# compare.py    two runs of the channel benches side by side
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.codes import LSB
from measure.deadline import DeadlineError, read_waves

# wave.txt of the conversion bench: top_p, top_n, sarclk, sclk
WAVE_COLUMNS = 4
CODE_LINE = re.compile(r"^#\s+(\S+)\s+vin\s+\S+\s+\S+\s+code\s+(\d+)\b")
# the top plates are read this long before sarclk crosses half its swing
LEAD_S = 10e-12


class CompareError(ValueError):
    pass


# ----------------------------------------------------------------------
# Top-plate difference before each comparison
# ----------------------------------------------------------------------

def rising_crossings(time, wave, level):
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise CompareError("time and wave differ in length")
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def plate_before_comparisons(time, top_p, top_n, clock, lead_s=LEAD_S):
    """Instants of every rising clock edge and top_p - top_n at lead_s
    before each (V)."""
    clock = np.asarray(clock, float)
    if clock.size == 0 or not np.all(np.isfinite(clock)):
        raise CompareError("clock wave is empty or not a number")
    edges = rising_crossings(time, clock, 0.5 * float(np.max(clock)))
    if edges.size == 0:
        raise CompareError("no rising clock edge")
    difference = np.asarray(top_p, float) - np.asarray(top_n, float)
    return edges, np.interp(edges - lead_s, np.asarray(time, float), difference)


def step_left_at_comparison(time, top_p, top_n, clock, enable, start, lead_s=LEAD_S):
    """Top-plate difference still to settle at the first comparison after
    start (V): top_p - top_n lead_s before that clock edge, less the same
    lead_s before the first rising edge of enable after it, the edge that
    starts the comparison's own step."""
    time = np.asarray(time, float)
    waves = [np.asarray(wave, float) for wave in (top_p, top_n, clock, enable)]
    for wave in waves:
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise CompareError("a wave differs in length from time or is not a number")
    top_p, top_n, clock, enable = waves
    edges = rising_crossings(time, clock, 0.5 * float(np.max(clock)))
    edges = edges[edges > start]
    if edges.size == 0:
        raise CompareError(f"no rising clock edge after {start:.4g} s")
    steps = rising_crossings(time, enable, 0.5 * float(np.max(enable)))
    steps = steps[steps > edges[0]]
    if steps.size == 0:
        raise CompareError(f"no step after the comparison at {edges[0]:.4g} s")
    difference = top_p - top_n
    at_edge, before_step = np.interp([edges[0] - lead_s, steps[0] - lead_s], time, difference)
    return float(at_edge - before_step)


def plate_shift(reference, candidate):
    """Largest change (V) of the plate difference before a comparison
    between two (edges, values) pairs, which must hold the same edges."""
    (edges_a, values_a), (edges_b, values_b) = reference, candidate
    if edges_a.size != edges_b.size:
        raise CompareError(f"{edges_a.size} comparisons against {edges_b.size}")
    return float(np.max(np.abs(values_b - values_a)))


# ----------------------------------------------------------------------
# Codes printed by the bench
# ----------------------------------------------------------------------

def printed_codes(text):
    """Codes by input name from the lines the conversion bench prints."""
    found = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if match:
            found[match.group(1)] = int(match.group(2))
    if not found:
        raise CompareError("no code lines")
    return found


# ----------------------------------------------------------------------
# Two run folders
# ----------------------------------------------------------------------

def compare_folders(reference, candidate):
    """Code changes and the largest plate shift (V) of two conversion runs,
    each the folder of one corner."""
    reference, candidate = Path(reference), Path(candidate)
    logs = [folder / "command.log" for folder in (reference, candidate)]
    for log in logs:
        if not log.is_file():
            raise CompareError(f"no bench log at {log}")
    codes = [printed_codes(log.read_text()) for log in logs]
    if set(codes[0]) != set(codes[1]):
        raise CompareError("the runs converted different inputs")
    changed = {name: (codes[0][name], codes[1][name])
               for name in codes[0] if codes[0][name] != codes[1][name]}

    waves = sorted(path.relative_to(reference) for path in reference.glob("*/wave.txt"))
    if not waves:
        raise CompareError(f"no wave.txt under {reference}")
    shift = 0.0
    count = 0
    for relative in waves:
        pairs = []
        for folder in (reference, candidate):
            try:
                time, (top_p, top_n, sarclk, _) = read_waves(folder / relative, WAVE_COLUMNS)
            except DeadlineError as error:
                raise CompareError(str(error)) from None
            pairs.append(plate_before_comparisons(time, top_p, top_n, sarclk))
        shift = max(shift, plate_shift(*pairs))
        count += pairs[0][0].size
    return codes[1], changed, shift, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes and top plates of two conversion runs")
    parser.add_argument("reference", help="folder of one corner of the reference run")
    parser.add_argument("candidate", help="the same corner of the run compared with it")
    args = parser.parse_args(argv)
    try:
        codes, changed, shift, count = compare_folders(args.reference, args.candidate)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print("codes: " + ", ".join(f"{name} {code}" for name, code in codes.items()))
    for name, (before, after) in changed.items():
        print(f"code changed: {name} {before} -> {after}")
    print(f"comparisons: {count}")
    print(f"largest plate shift: {1e6 * shift:.2f} uV ({shift / LSB:.4f} LSB)")
    return 1 if changed else 0


if __name__ == "__main__":
    sys.exit(main())
