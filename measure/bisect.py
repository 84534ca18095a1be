# ----------------------------------------------------------------------
# bisect.py    threshold search on a monotonic decision
# ----------------------------------------------------------------------

import numpy as np


class BracketError(ValueError):
    pass


def bisect_all(decide, low, high, steps, expect=None):
    """Bisect several independent thresholds with one decide call a step.

    decide takes an array of trial values and returns one boolean a
    value.  Each decision must differ between its two bracket ends.
    Without expect both ends are decided first.  With expect, the pair of
    decisions known at (low, high), the ends are decided only for the
    thresholds whose final bracket reaches one, which saves two calls.
    Returns the thresholds and the final lower and upper bracket ends.
    """
    low, high = _brackets(low, high, steps, 1)
    first_low, first_high = low.copy(), high.copy()

    if expect is None:
        at_low = _decisions(decide, low)
        at_high = _decisions(decide, high)
    else:
        if bool(expect[0]) == bool(expect[1]):
            raise ValueError("expected end decisions must differ")
        at_low = np.full(low.shape, bool(expect[0]))
        at_high = np.full(low.shape, bool(expect[1]))
    _check_ends(at_low, at_high, np.arange(low.size))

    for _ in range(int(steps)):
        middle = 0.5 * (low + high)
        below = _decisions(decide, middle) == at_low
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)

    if expect is not None:
        _confirm_ends(decide, first_low, first_high, low, high, at_low, at_high)
    return 0.5 * (low + high), low, high


def _brackets(low, high, steps, fewest):
    low = np.array(low, dtype=float, ndmin=1)
    high = np.array(high, dtype=float, ndmin=1)
    if low.shape != high.shape:
        raise BracketError("bracket ends differ in length")
    if steps < fewest or int(steps) != steps:
        raise ValueError(f"step count must be an integer of at least {fewest}, not {steps}")
    return low, high


def _check_ends(at_low, at_high, indices):
    same = indices[at_low[indices] == at_high[indices]]
    if same.size:
        raise BracketError(
            "decision equal at both bracket ends for index "
            + ", ".join(str(index) for index in same))


def _confirm_ends(decide, first_low, first_high, low, high, at_low, at_high):
    """Decide the original ends that a final bracket reached."""
    for ends, final, expected in ((first_low, low, at_low),
                                  (first_high, high, at_high)):
        reached = final == ends
        if not reached.any():
            continue
        trial = np.where(reached, ends, 0.5 * (low + high))
        wrong = reached & (_decisions(decide, trial) != expected)
        if wrong.any():
            raise BracketError(
                "decision equal at both bracket ends for index "
                + ", ".join(str(index) for index in np.flatnonzero(wrong)))


def bisect(decide, low, high, steps):
    """Bisect one threshold.  Returns it and the final (low, high)."""
    threshold, lows, highs = bisect_all(
        lambda values: [decide(float(values[0]))], [low], [high], steps)
    return float(threshold[0]), (float(lows[0]), float(highs[0]))


def _decisions(decide, values):
    result = np.array(decide(values.copy()), dtype=bool, ndmin=1)
    if result.shape != values.shape:
        raise ValueError(f"decide returned {result.size} decisions "
                         f"for {values.size} values")
    return result


def bisect_inside_out(decide, low, high, steps, expect):
    """bisect_all over (low, high) with steps and expect, one run fewer.

    The search starts on the middle half of each bracket with one step
    fewer, which keeps the grid.  An inner end that a final bracket
    reaches is decided once more, and a threshold found beyond it goes
    on in its outer quarter with two steps fewer.  With monotonic
    decisions the final brackets are those of bisect_all, whose second
    step only decides the quarter points.
    """
    low, high = _brackets(low, high, steps, 3)
    if bool(expect[0]) == bool(expect[1]):
        raise ValueError("expected end decisions must differ")
    at_low = np.full(low.shape, bool(expect[0]))
    at_high = np.full(low.shape, bool(expect[1]))
    centre, quarter = 0.5 * (low + high), 0.25 * (high - low)
    inner_low, inner_high = centre - quarter, centre + quarter

    lows, highs = inner_low.copy(), inner_high.copy()
    everyone = np.ones(low.shape, dtype=bool)
    for _ in range(int(steps) - 1):
        lows, highs = _step(decide, lows, highs, at_low, everyone)

    # an inner end reached is decided; the others wait at their middle
    reached_low, reached_high = lows == inner_low, highs == inner_high
    outer = np.zeros(low.shape, dtype=bool)
    if (reached_low | reached_high).any():
        trial = np.where(reached_low, inner_low,
                         np.where(reached_high, inner_high, 0.5 * (lows + highs)))
        decided = _decisions(decide, trial)
        beyond_low = reached_low & (decided == at_high)
        beyond_high = reached_high & (decided == at_low)
        outer = beyond_low | beyond_high
        lows = np.where(beyond_low, low, np.where(beyond_high, inner_high, lows))
        highs = np.where(beyond_low, inner_low, np.where(beyond_high, high, highs))

    if outer.any():
        for _ in range(int(steps) - 2):
            lows, highs = _step(decide, lows, highs, at_low, outer)
        _confirm_ends(decide, np.where(outer, low, np.nan), np.where(outer, high, np.nan),
                      lows, highs, at_low, at_high)
    return 0.5 * (lows + highs), lows, highs


def _step(decide, lows, highs, at_low, active):
    """One bisection step of the active thresholds.  The others are
    decided at their middle too, and keep their bracket."""
    middle = 0.5 * (lows + highs)
    below = _decisions(decide, middle) == at_low
    lows = np.where(active & below, middle, lows)
    highs = np.where(active & ~below, middle, highs)
    return lows, highs


def decided_bracket(trials):
    """The bracket that (value, decision) trials of a rising decision
    leave: the largest value decided low and the smallest decided high,
    each None where no trial decided that way."""
    lows, highs = [], []
    for value, decision in trials:
        if not isinstance(decision, (bool, np.bool_)):
            raise ValueError(f"decision at {value!r} is not a boolean: {decision!r}")
        (highs if decision else lows).append(float(value))
    if not lows and not highs:
        raise ValueError("no trials")
    low = max(lows) if lows else None
    high = min(highs) if highs else None
    if low is not None and high is not None and low > high:
        raise BracketError(f"decision not monotonic: low at {low:g}, high at {high:g}")
    return low, high
