# Spectrum known answers

import math
import os

import numpy as np
import pytest

from jasclsdelta.bitstream import MeasurementError
from jasclsdelta.spectrum import band_bin, levels, measure, power_spectrum, read_bits

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(points, bin_number, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(points) / points + phase)


def test_band_edge_bin():
    assert band_bin(65536) == 512
    assert band_bin(262144) == 2048
    assert band_bin(4096) == 32


def test_bits_map_to_full_scale():
    assert list(levels(np.array([0, 1, 1, 0]))) == [-1.0, 1.0, 1.0, -1.0]
    assert list(levels(np.array([0.0, 1.0]))) == [-1.0, 1.0]
    assert list(levels(np.array([0.5, -0.25]))) == [0.5, -0.25]


def test_sine_power_sums_over_its_bins():
    power = power_spectrum(tone(65536, 25, 1.0))
    assert np.sum(power[23:28]) == pytest.approx(0.5, rel=1e-9)
    assert power[25] == pytest.approx(1 / 3, rel=1e-9)
    assert power[24] == pytest.approx(1 / 12, rel=1e-9)
    assert np.sum(power[:20]) + np.sum(power[30:]) < 1e-20


def test_white_noise_sndr_from_variance_and_band():
    # 2**22 points put 32,761 noise bins in the band, so a draw spreads about 0.03 dB
    points, bin_number, amplitude, sigma = 2 ** 22, 1639, 0.5, 1e-3
    print("test_spectrum: white noise over", points, "points")
    noise = np.random.default_rng(7).normal(0.0, sigma, points)
    figures = measure(tone(points, bin_number, amplitude) + noise, bin_number)
    counted = (32768 - 3 + 1) - 5
    expected_noise = sigma ** 2 * 2 / points * counted
    expected = 10 * math.log10(amplitude ** 2 / 2 / expected_noise)
    assert figures["band_bins"] == (3, 32768)
    assert figures["tone_bin"] == bin_number
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["noise_v2"] == pytest.approx(expected_noise * 0.64, rel=0.025)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_band_twice_as_wide_would_fail():
    points, sigma = 2 ** 20, 1e-3
    noise = np.random.default_rng(3).normal(0.0, sigma, points)
    narrow = measure(tone(points, 409, 0.5) + noise, 409)
    wide = measure(tone(points, 409, 0.5) + noise, 409, band=40e3)
    assert narrow["sndr_db"] - wide["sndr_db"] == pytest.approx(10 * math.log10(2), abs=0.15)


def test_amplitude_twice_as_large_moves_sndr_by_6_db():
    noise = np.random.default_rng(5).normal(0.0, 1e-4, 65536)
    small = measure(tone(65536, 25, 0.25) + noise, 25)
    large = measure(tone(65536, 25, 0.5) + noise, 25)
    assert large["sndr_db"] - small["sndr_db"] == pytest.approx(6.02, abs=0.01)
    assert large["signal_fs2"] == pytest.approx(0.125, rel=1e-4)


@pytest.mark.parametrize("hd3", [-60.0, -85.0])
def test_known_third_harmonic(hd3):
    points = 65536
    sequence = tone(points, 25, 0.5) + tone(points, 75, 0.5 * 10 ** (hd3 / 20), 1.1)
    sequence += np.random.default_rng(1).normal(0.0, 1e-6, points)
    figures = measure(sequence, 25)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(-hd3, abs=0.1)


def test_second_harmonic_is_not_taken_for_the_third():
    points = 65536
    sequence = tone(points, 25, 0.5) + tone(points, 50, 0.5e-3) + tone(points, 75, 0.5e-4)
    figures = measure(sequence + np.random.default_rng(2).normal(0.0, 1e-7, points), 25)
    assert figures["hd3_dbc"] == pytest.approx(-80.0, abs=0.1)


def test_tone_found_without_its_bin():
    figures = measure(tone(65536, 27, 0.5) + np.random.default_rng(4).normal(0.0, 1e-4, 65536))
    assert figures["tone_bin"] == 27


@pytest.mark.parametrize("offset", [0.5, 0.3, 0.05, 0.01, 0.003])
def test_tone_off_its_bin_is_refused(offset):
    sequence = tone(65536, 25 + offset, 0.5) + np.random.default_rng(6).normal(0.0, 1e-5, 65536)
    with pytest.raises(MeasurementError, match="off its bin"):
        measure(sequence, 25)


def test_tone_bin_must_be_whole():
    with pytest.raises(MeasurementError, match="not a whole bin"):
        measure(tone(65536, 25, 0.5), 25.5)


def test_missing_bitstream_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        measure(os.path.join(CASES, "no_such_bits.txt"))


def test_empty_bitstream_fails():
    with pytest.raises(MeasurementError, match="empty"):
        read_bits(os.path.join(CASES, "bits_empty.txt"))
    with pytest.raises(MeasurementError, match="empty"):
        measure(np.array([], dtype=int))


def test_short_bitstream_fails():
    assert len(read_bits(os.path.join(CASES, "bits_short.txt"))) == 1000
    with pytest.raises(MeasurementError, match="1000 points"):
        measure(os.path.join(CASES, "bits_short.txt"))


@pytest.mark.parametrize("name, pattern", [("bits_garbled.txt", "bit 701 is '2'"), ("bits_letter.txt", "bit 901 is 'l'")])
def test_garbled_bitstream_file_fails(name, pattern):
    with pytest.raises(MeasurementError, match=pattern):
        measure(os.path.join(CASES, name))


def test_garbled_sequences_fail():
    with pytest.raises(MeasurementError, match="other than 0 and 1"):
        measure(np.array([0, 1, 2] * 1000))
    with pytest.raises(MeasurementError, match="not finite"):
        measure(np.concatenate([tone(4096, 25, 0.5), [math.nan]]))
    with pytest.raises(MeasurementError, match="not a sequence of numbers"):
        measure(["0", "1", "one"] * 1000)
