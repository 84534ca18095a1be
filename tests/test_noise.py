# ----------------------------------------------------------------------
# test_noise.py    noise integration and referral checks
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.noise import (NoiseError, comparator_noise, integrate, main,
                           read_noise_table, refer, window_bandwidth)


def single_pole(density, corner, points_per_decade=20):
    frequency = np.logspace(math.log10(corner) - 4, math.log10(corner) + 4,
                            8 * points_per_decade + 1)
    return frequency, density / np.sqrt(1 + (frequency / corner)**2)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_single_pole_band_gives_pi_over_two():
    density, corner = 20e-9, 1.5e9
    frequency, spectrum = single_pole(density, corner)
    expected = math.sqrt(math.pi / 2 * corner * density**2)
    assert integrate(frequency, spectrum) == pytest.approx(expected, rel=0.01)


def test_flat_band_gives_density_times_root_bandwidth():
    frequency = np.logspace(3, 9, 121)
    spectrum = np.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(1e6 - 2e3)
    assert integrate(frequency, spectrum, low=2e3, high=1e6) == \
        pytest.approx(expected, rel=0.01)


def test_gain_of_ten_divides_by_ten():
    assert refer(1e-3, 10) == pytest.approx(1e-4)
    assert refer(1e-3, -10) == pytest.approx(1e-4)


def test_comparator_adds_in_quadrature():
    assert comparator_noise(3e-3, 10, 4e-3) == pytest.approx(0.5e-3)
    assert comparator_noise(4e-3, 10, 3e-3) == pytest.approx(0.5e-3)


def test_window_bandwidth():
    assert window_bandwidth(100e-12) == pytest.approx(5e9)


def test_table_round_trip(tmp_path, capsys):
    frequency, spectrum = single_pole(20e-9, 1.5e9)
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([frequency, spectrum]))
    read_frequency, read_spectrum = read_noise_table(path)
    assert np.allclose(read_spectrum, spectrum)

    assert main(["noise", str(path), "5"]) == 0
    printed = capsys.readouterr().out
    expected = math.sqrt(math.pi / 2 * 1.5e9) * 20e-9 / 5 * 1000
    value = float(printed.split("=")[1])
    assert value == pytest.approx(expected, rel=0.01)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_table_raises(tmp_path):
    with pytest.raises(NoiseError):
        read_noise_table(tmp_path / "absent.txt")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-8\n1e4 nan-ish\n")
    with pytest.raises(NoiseError):
        read_noise_table(path)


def test_single_column_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3\n1e4\n")
    with pytest.raises(NoiseError):
        read_noise_table(path)


def test_falling_frequency_raises():
    with pytest.raises(NoiseError):
        integrate([1e6, 1e3], [1e-9, 1e-9])


def test_band_outside_table_raises():
    with pytest.raises(NoiseError):
        integrate([1e3, 1e6], [1e-9, 1e-9], high=1e7)


def test_zero_gain_raises():
    with pytest.raises(NoiseError):
        refer(1e-3, 0)


def test_command_fails_on_missing_table(tmp_path):
    assert main(["noise", str(tmp_path / "absent.txt"), "5"]) == 1
