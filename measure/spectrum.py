# ----------------------------------------------------------------------
# spectrum.py    harmonics and SNDR of a coherent sine record
# ----------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class SpectrumError(ValueError):
    pass


MIN_SAMPLES = 64

# A coherent record leaves its neighbour bins at the noise floor. Above
# this level the record is taken as cut off mid-cycle.
LEAKAGE_DBC = -40.0


@dataclass
class Spectrum:
    samples: int
    cycles: int
    window: str
    amplitude: float
    harmonics_dbc: dict = field(default_factory=dict)
    thd_db: float = 0.0
    sndr_db: float = 0.0

    def hd(self, order):
        return self.harmonics_dbc[order]


# ----------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------

def _check_record(record):
    try:
        data = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric: {error}") from None
    if data.ndim != 1:
        raise SpectrumError(f"record must be one column, got shape {data.shape}")
    if data.size < MIN_SAMPLES:
        raise SpectrumError(f"record has {data.size} samples, needs {MIN_SAMPLES}")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("record holds NaN or infinite samples")
    return data


def _fold(bin_index, samples):
    bin_index %= samples
    return min(bin_index, samples - bin_index)


def analyse(record, harmonics=7, window="rect", cycles=None):
    """Fundamental, harmonics in dBc, THD and SNDR of one sine record.

    window="rect" needs an exactly coherent record (integer cycles).
    window="hann" tolerates a near-coherent one and sums each tone over
    its main lobe.
    """
    data = _check_record(record)
    samples = data.size
    data = data - data.mean()

    if window == "rect":
        weights = np.ones(samples)
        lobe = 0
    elif window == "hann":
        weights = np.hanning(samples + 1)[:-1]
        lobe = 1
    else:
        raise SpectrumError(f"unknown window {window!r}")

    power = np.abs(np.fft.rfft(data * weights)) ** 2
    power[0] = 0.0
    half = power.size - 1
    if not np.any(power > 0):
        raise SpectrumError("record holds no signal")

    if cycles is None:
        cycles = int(np.argmax(power))
    if not 1 <= cycles < half:
        raise SpectrumError(f"fundamental bin {cycles} is out of range")

    def tone(bin_index):
        low = max(1, bin_index - lobe)
        high = min(half, bin_index + lobe)
        return float(power[low:high + 1].sum()), range(low, high + 1)

    signal, signal_bins = tone(cycles)

    if window == "rect":
        neighbours = [power[b] for b in (cycles - 1, cycles + 1) if 1 <= b <= half]
        if neighbours and 10 * math.log10(max(neighbours) / signal + 1e-300) > LEAKAGE_DBC:
            raise SpectrumError("record is not coherent: the tone leaks into its neighbour bins")

    used = set(signal_bins)
    harmonics_dbc = {}
    distortion = 0.0
    for order in range(2, harmonics + 1):
        bin_index = _fold(order * cycles, samples)
        if bin_index == 0 or bin_index in used:
            continue
        level, bins = tone(bin_index)
        used.update(bins)
        distortion += level
        harmonics_dbc[order] = 10 * math.log10(max(level, 1e-300) / signal)

    rest = float(power[1:].sum()) - signal
    if rest <= 0:
        rest = 1e-300 * signal

    gain = float(np.sum(weights ** 2)) / samples
    amplitude = 2 * math.sqrt(signal / gain) / samples

    return Spectrum(
        samples=samples,
        cycles=cycles,
        window=window,
        amplitude=amplitude,
        harmonics_dbc=harmonics_dbc,
        thd_db=10 * math.log10(max(distortion, 1e-300) / signal),
        sndr_db=10 * math.log10(signal / rest),
    )


def analyse_codes(codes, cycles, bits=10):
    """Spectrum of a converter's output codes for a coherent tone of known
    cycles. A code at either end of the range is taken as clipping."""
    data = _check_record(codes)
    if np.any(data != np.round(data)):
        raise SpectrumError("codes must be whole numbers")
    top = 2 ** bits - 1
    if data.min() < 0 or data.max() > top:
        raise SpectrumError(f"codes outside 0 to {top}")
    if data.min() == 0 or data.max() == top:
        raise SpectrumError("the tone reaches the end of the code range")
    result = analyse(data, cycles=cycles)
    if int(np.argmax(np.abs(np.fft.rfft(data - data.mean()))[1:])) + 1 != cycles:
        raise SpectrumError(f"the largest tone is not at bin {cycles}")
    return result


def tone_phase(record, times, frequency):
    """Phase (rad) and amplitude of the component at frequency, fitted by
    least squares as A sin(2 pi f t + phase) plus an offset."""
    data = _check_record(record)
    times = np.asarray(times, dtype=float)
    if times.shape != data.shape:
        raise SpectrumError(f"{times.size} times for {data.size} samples")
    if not frequency > 0:
        raise SpectrumError(f"frequency must be positive, not {frequency}")
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, data, rcond=None)
    amplitude = math.hypot(sine, cosine)
    if amplitude == 0:
        raise SpectrumError("record holds no component at that frequency")
    return math.atan2(cosine, sine), amplitude


# ----------------------------------------------------------------------
# Records written by ngspice
# ----------------------------------------------------------------------

def read_wrdata(path, column=1):
    """Column of a wrdata file: time and value pairs, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no record at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpectrumError(f"{path} is garbled: {error}") from None
    if table.shape[1] <= column:
        raise SpectrumError(f"{path} has {table.shape[1]} columns, needs {column + 1}")
    return table[:, column]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Harmonics of a coherent sine record")
    parser.add_argument("record", help="wrdata file; relative paths also tried in $SIGNOFF_DIR")
    parser.add_argument("--column", type=int, default=1)
    parser.add_argument("--window", default="rect", choices=("rect", "hann"))
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = parser.parse_args(argv)

    path = Path(args.record)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and not path.exists() and run_dir:
        path = Path(run_dir) / path

    try:
        result = analyse(read_wrdata(path, args.column), window=args.window)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for order in (2, 3, 5):
        if order in result.harmonics_dbc:
            print(f"{args.prefix}hd{order}_dbc = {result.harmonics_dbc[order]:.2f}")
    print(f"{args.prefix}thd_db = {result.thd_db:.2f}")
    print(f"{args.prefix}sndr_db = {result.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
