# ----------------------------------------------------------------------
# deadline.py    regeneration, placed inputs and held-latch waves
# ----------------------------------------------------------------------

import math

import numpy as np

from measure.spectrum import SpectrumError, read_wrdata


class DeadlineError(ValueError):
    pass


def _finite(*values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise DeadlineError(f"not a number: {value}")


# ----------------------------------------------------------------------
# Regeneration time constant and placed inputs
# ----------------------------------------------------------------------

def regeneration_tau(large_v, large_s, small_v, small_s):
    """Time constant (s) from decision times at two inputs of one sign."""
    _finite(large_v, large_s, small_v, small_s)
    if not 0 < abs(small_v) < abs(large_v):
        raise DeadlineError(f"inputs {small_v} and {large_v} V are not a small and a large one")
    if large_s <= 0 or small_s <= large_s:
        raise DeadlineError(f"decision times {large_s} and {small_s} s do not grow as the input falls")
    return (small_s - large_s) / math.log(abs(large_v) / abs(small_v))


def placed_input(reference_v, reference_s, tau_s, target_s):
    """Input of the reference's sign whose decision lands at target_s."""
    _finite(reference_v, reference_s, tau_s, target_s)
    if tau_s <= 0 or reference_v == 0:
        raise DeadlineError(f"no placement from {reference_v} V and tau {tau_s} s")
    return reference_v * math.exp(-(target_s - reference_s) / tau_s)


# ----------------------------------------------------------------------
# Waves of the held latch
# ----------------------------------------------------------------------

def read_waves(path, count):
    """Time and count value columns of a wrdata file (one time scale)."""
    try:
        columns = [read_wrdata(path, column) for column in range(count + 1)]
    except SpectrumError as error:
        raise DeadlineError(str(error)) from None
    if len(columns[0]) < 2 or np.any(np.diff(columns[0]) < 0):
        raise DeadlineError(f"{path}: time is not a rising scale")
    for column in columns:
        if not np.all(np.isfinite(column)):
            raise DeadlineError(f"{path}: a value is not a number")
    return columns[0], columns[1:]


def both_high(first, second, level):
    """Number of time points at which both waves are above level."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != second.shape or first.size == 0:
        raise DeadlineError(f"waves of {first.size} and {second.size} points")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise DeadlineError("a wave holds a value that is not a number")
    return int(np.count_nonzero((first > level) & (second > level)))


def crossing(time, wave, level, start, stop, rising=True):
    """First crossing of level between start and stop (s), or None."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise DeadlineError("time and wave differ in length")
    above = wave > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when <= stop:
            return float(when)
    return None


def place(tau_s, large_v, large_s, small_v, small_s, deadline_s, target_s):
    """Input and clock high time (None: as usual) for a decision at target_s.

    An input below the smaller timed one is never extrapolated to. That
    input is kept and the fall of the clock is moved to its decision.
    """
    volts = placed_input(large_v, large_s, tau_s, target_s)
    if abs(volts) >= abs(small_v):
        return volts, None
    _finite(small_s, deadline_s)
    return small_v, small_s + (deadline_s - target_s)
