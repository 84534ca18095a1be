# ----------------------------------------------------------------------
# noise.py    noise spectrum integration and input referral
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np


class NoiseError(ValueError):
    pass


# ----------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------

def read_noise_table(path):
    """Frequency and density (V/sqrt(Hz)) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise table at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path} is not a numeric table: {error}") from error
    if data.shape[1] < 2:
        raise NoiseError(f"{path} has fewer than two columns")
    return check_spectrum(data[:, 0], data[:, 1])


def check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError("frequency and density differ in shape")
    if frequency.size < 2:
        raise NoiseError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("negative noise density")
    return frequency, density


# ----------------------------------------------------------------------
# Integration and referral
# ----------------------------------------------------------------------

def integrate(frequency, density, low=None, high=None):
    """RMS voltage of a density over [low, high], trapezoids in log f.

    Integrating S(f) f over ln f keeps a logarithmic sweep accurate where
    the spectrum rolls off.
    """
    frequency, density = check_spectrum(frequency, density)
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz is outside the table")

    inside = (frequency > low) & (frequency < high)
    log_f = np.concatenate(([math.log(low)], np.log(frequency[inside]),
                            [math.log(high)]))
    power = np.interp(log_f, np.log(frequency), density**2)
    integrand = power * np.exp(log_f)
    return math.sqrt(float(np.sum(np.diff(log_f)
                                  * (integrand[1:] + integrand[:-1]) / 2)))


def refer(output_rms, gain):
    """Output RMS voltage divided by a voltage gain (not its square)."""
    gain = abs(float(gain))
    if not math.isfinite(gain) or gain == 0:
        raise NoiseError(f"gain {gain} cannot refer noise to the input")
    if not math.isfinite(output_rms) or output_rms < 0:
        raise NoiseError(f"output noise {output_rms} is not a level")
    return output_rms / gain


def comparator_noise(preamp_output_rms, gain, latch_input_rms):
    """Preamplifier and latch noise at the comparator input, in volts."""
    preamp = refer(preamp_output_rms, gain)
    latch = refer(latch_input_rms, gain)
    return math.hypot(preamp, latch)


def window_bandwidth(integration_s):
    """Noise bandwidth of an integrator that runs for integration_s."""
    if not integration_s > 0:
        raise NoiseError("integration time must be positive")
    return 1 / (2 * integration_s)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.noise TABLE GAIN", file=sys.stderr)
        return 2
    try:
        frequency, density = read_noise_table(argv[1])
        noise = refer(integrate(frequency, density), float(argv[2]))
    except (NoiseError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"noise_mv = {noise * 1000:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
