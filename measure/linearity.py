# ----------------------------------------------------------------------
# linearity.py    DNL and INL from a code-density histogram
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    dnl: np.ndarray          # of codes 1 to 2**bits - 2, in LSB
    inl: np.ndarray          # end-point INL of the same codes, in LSB
    hits_per_code: float
    missing: list

    def worst_dnl(self):
        return worst(self.dnl)

    def worst_inl(self):
        return worst(self.inl)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise LinearityError("no values to judge")
    return float(values[np.argmax(np.abs(values))])


def ramp_linearity(codes, bits=10, min_hits=4):
    """DNL and INL from the codes of a slow ramp that spans the whole range.

    The end codes collect the over- and under-range and are left out, so
    the inner codes share the ramp equally when the converter is ideal.
    INL is the upper edge of each code against the line through the
    first and last edge, so an offset and a gain error leave it at zero.
    """
    try:
        data = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"codes are not numeric: {error}") from None
    if data.ndim != 1 or data.size == 0:
        raise LinearityError("codes must be one non-empty column")
    if not np.all(np.isfinite(data)) or np.any(data != np.round(data)):
        raise LinearityError("codes must be whole numbers")
    top = 2 ** bits - 1
    if data.min() < 0 or data.max() > top:
        raise LinearityError(f"codes outside 0 to {top}")
    if data.min() != 0 or data.max() != top:
        raise LinearityError("the ramp does not reach both ends of the range")

    counts = np.bincount(data.astype(int), minlength=top + 1)[1:top]
    hits = counts.mean()
    if hits < min_hits:
        raise LinearityError(f"{hits:.1f} hits a code, needs {min_hits}")
    dnl = counts / hits - 1.0

    # the upper edge of each inner code against its place on the line
    # through the first and last edge, which the mean width puts there
    inl = np.cumsum(dnl)
    return Linearity(dnl=dnl, inl=inl, hits_per_code=float(hits),
                     missing=[int(code) + 1 for code in np.flatnonzero(counts == 0)])
