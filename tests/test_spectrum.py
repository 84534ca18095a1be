# ----------------------------------------------------------------------
# test_spectrum.py    sine spectrum checks
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.spectrum import (SpectrumError, analyse, analyse_codes, main, read_wrdata,
                              tone_phase)


SAMPLES = 4096
CYCLES = 1021


def tone(amplitude=1.0, cycles=CYCLES, samples=SAMPLES, phase=0.3):
    n = np.arange(samples)
    return amplitude * np.sin(2 * math.pi * cycles * n / samples + phase)


def with_harmonic(order, level_dbc, samples=SAMPLES, cycles=CYCLES):
    n = np.arange(samples)
    return tone(samples=samples, cycles=cycles) + 10 ** (level_dbc / 20) * np.sin(
        2 * math.pi * order * cycles * n / samples + 1.1)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("window", ["rect", "hann"])
def test_third_harmonic_at_minus_60(window):
    result = analyse(with_harmonic(3, -60.0), window=window)
    assert result.cycles == CYCLES
    assert result.hd(3) == pytest.approx(-60.0, abs=0.5)
    assert result.amplitude == pytest.approx(1.0, rel=0.01)


def test_third_harmonic_folds_past_nyquist():
    # 3 x 1021 lands beyond bin 2048 and folds to 4096 - 3063 = 1033
    result = analyse(with_harmonic(3, -50.0))
    assert result.hd(3) == pytest.approx(-50.0, abs=0.5)


def test_harmonics_are_told_apart():
    n = np.arange(SAMPLES)
    record = (tone() + 10 ** (-70 / 20) * np.sin(2 * math.pi * 2 * CYCLES * n / SAMPLES)
              + 10 ** (-55 / 20) * np.sin(2 * math.pi * 3 * CYCLES * n / SAMPLES))
    result = analyse(record)
    assert result.hd(2) == pytest.approx(-70.0, abs=0.5)
    assert result.hd(3) == pytest.approx(-55.0, abs=0.5)

    record = (tone() + 10 ** (-55 / 20) * np.sin(2 * math.pi * 2 * CYCLES * n / SAMPLES)
              + 10 ** (-70 / 20) * np.sin(2 * math.pi * 3 * CYCLES * n / SAMPLES))
    result = analyse(record)
    assert result.hd(2) == pytest.approx(-55.0, abs=0.5)
    assert result.hd(3) == pytest.approx(-70.0, abs=0.5)


@pytest.mark.parametrize("bits", [8, 10])
def test_quantised_sine_sndr(bits):
    step = 2.0 / 2 ** bits
    record = np.round(tone(amplitude=1.0 - step / 2) / step) * step
    ideal = 6.02 * bits + 1.76
    assert analyse(record).sndr_db == pytest.approx(ideal, abs=1.0)


def test_amplitude_scales():
    assert analyse(tone(amplitude=0.25)).amplitude == pytest.approx(0.25, rel=0.01)


def test_distortion_lowers_sndr():
    clean = analyse(with_harmonic(3, -80.0)).sndr_db
    dirty = analyse(with_harmonic(3, -40.0)).sndr_db
    assert dirty == pytest.approx(40.0, abs=0.5)
    assert clean > dirty + 30


# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

def test_short_record_raises():
    with pytest.raises(SpectrumError):
        analyse(tone(samples=32, cycles=5))


def test_nan_raises():
    record = tone()
    record[100] = np.nan
    with pytest.raises(SpectrumError):
        analyse(record)


def test_text_raises():
    with pytest.raises(SpectrumError):
        analyse(["0.1", "abc"] * 100)


def test_flat_record_raises():
    with pytest.raises(SpectrumError):
        analyse(np.full(SAMPLES, 0.45))


def test_incoherent_record_raises():
    n = np.arange(SAMPLES)
    record = np.sin(2 * math.pi * (CYCLES + 0.37) * n / SAMPLES)
    with pytest.raises(SpectrumError):
        analyse(record, window="rect")


def test_two_dimensional_raises():
    with pytest.raises(SpectrumError):
        analyse(np.zeros((SAMPLES, 2)))


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

def test_wrdata_round_trip(tmp_path, capsys):
    record = with_harmonic(3, -66.0, samples=1024, cycles=3)
    path = tmp_path / "track.txt"
    time = np.arange(record.size) * 1e-10
    np.savetxt(path, np.column_stack([time, record]))
    assert read_wrdata(path) == pytest.approx(record)

    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-66.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpectrumError):
        read_wrdata(tmp_path / "none.txt")
    assert main([str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "track.txt"
    path.write_text("0 0.1\n1e-10 0.2\n2e-10 oops\n")
    with pytest.raises(SpectrumError):
        read_wrdata(path)
    assert main([str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "track.txt"
    np.savetxt(path, np.arange(100.0))
    with pytest.raises(SpectrumError):
        read_wrdata(path, column=1)


# ----------------------------------------------------------------------
# Converter codes
# ----------------------------------------------------------------------

def codes_of(amplitude_dbfs, cycles=2031, samples=SAMPLES, bits=10):
    full = 2 ** (bits - 1)
    n = np.arange(samples)
    vin = full * 10 ** (amplitude_dbfs / 20) * np.sin(2 * math.pi * cycles * n / samples + 0.2)
    return np.floor(vin) + full


def test_ideal_codes_at_minus_one_dbfs():
    # 6.02 x 10 + 1.76 - 1 dB
    result = analyse_codes(codes_of(-1.0), 2031)
    assert result.sndr_db == pytest.approx(60.96, abs=0.3)
    assert result.amplitude == pytest.approx(512 * 10 ** (-1 / 20), rel=0.002)


def test_one_lsb_of_noise_on_the_codes():
    # quantisation 1/12 plus 1 LSB2 of noise: 11.1 dB less
    noise = np.random.default_rng(5).normal(0.0, 1.0, SAMPLES)
    result = analyse_codes(codes_of(-1.0) + np.round(noise), 2031)
    assert 60.96 - result.sndr_db == pytest.approx(11.1, abs=0.6)


def test_clipped_codes_fail():
    codes = np.clip(codes_of(0.5), 0, 1023)
    with pytest.raises(SpectrumError, match="end of the code range"):
        analyse_codes(codes, 2031)


def test_codes_out_of_range_or_fractional_fail():
    codes = codes_of(-1.0)
    with pytest.raises(SpectrumError, match="outside"):
        analyse_codes(codes + 600, 2031)
    with pytest.raises(SpectrumError, match="whole numbers"):
        analyse_codes(codes + 0.5, 2031)


def test_tone_at_another_bin_fails():
    with pytest.raises(SpectrumError):
        analyse_codes(codes_of(-1.0, cycles=1021), 2031)


# ----------------------------------------------------------------------
# Phase of a tone
# ----------------------------------------------------------------------

def test_phase_of_a_delayed_sine():
    frequency = 12.4e6
    times = np.arange(256) * (1 / frequency) / 256
    for delay in (200e-12, 400e-12):
        record = 0.9 * np.sin(2 * math.pi * frequency * (times - delay)) + 0.01
        phase, amplitude = tone_phase(record, times, frequency)
        assert -phase / (2 * math.pi * frequency) == pytest.approx(delay, rel=1e-6)
        assert amplitude == pytest.approx(0.9, rel=1e-9)


def test_phase_leads_with_a_negative_delay():
    frequency = 12.4e6
    times = np.arange(256) * (1 / frequency) / 256
    phase, _ = tone_phase(np.sin(2 * math.pi * frequency * times + 0.01), times, frequency)
    assert phase == pytest.approx(0.01, rel=1e-6)


def test_phase_needs_matching_times():
    with pytest.raises(SpectrumError):
        tone_phase(tone(samples=256), np.arange(128), 1e6)
    with pytest.raises(SpectrumError):
        tone_phase(np.zeros(256), np.arange(256) * 1e-9, 1e6)
