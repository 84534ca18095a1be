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
    low = np.array(low, dtype=float, ndmin=1)
    high = np.array(high, dtype=float, ndmin=1)
    if low.shape != high.shape:
        raise BracketError("bracket ends differ in length")
    if steps < 1 or int(steps) != steps:
        raise ValueError(f"step count must be a positive integer, not {steps}")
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


def bisect_ahead(decide_batch, low, high, steps, expect):
    """Bisect one threshold two steps at a time.

    decide_batch takes a list of trial values and returns one boolean a
    value, so that a caller can simulate them side by side.  Each batch
    holds the middle of the bracket and both quarter points, of which the
    next step needs one.  The decisions taken are those of bisect_all with
    the same arguments, so are the threshold and the final bracket ends.
    """
    first_low, first_high = float(low), float(high)
    width = first_high - first_low
    tolerance = 1e-9 * abs(width)
    known = []
    step = [0]

    def cached(value):
        for trial, decision in known:
            if abs(trial - value) <= tolerance:
                return decision
        return None

    def decide(values):
        value = float(values[0])
        inside = min(first_low, first_high) < value < max(first_low, first_high)
        decision = cached(value)
        if decision is None:
            trials = [value]
            if inside and step[0] + 1 < steps:
                quarter = 0.25 * width / 2.0 ** step[0]
                trials += [value - quarter, value + quarter]
            found = list(decide_batch(trials))
            if len(found) != len(trials):
                raise ValueError(f"decide_batch returned {len(found)} decisions "
                                 f"for {len(trials)} values")
            known.extend(zip(trials, (bool(x) for x in found)))
            decision = bool(found[0])
        if inside:
            step[0] += 1
        return [decision]

    threshold, lows, highs = bisect_all(decide, [first_low], [first_high], steps, expect=expect)
    return float(threshold[0]), (float(lows[0]), float(highs[0]))
