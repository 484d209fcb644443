# Sinc2 DC gain known answers

import numpy as np
import pytest

from jasclsdelta.bitstream import MeasurementError
from jasclsdelta.sinc2 import dc_gain, resolution, weighted_mean, weights


def test_window_is_the_160_cycle_triangle():
    window = weights()
    assert len(window) == 160
    assert window[0] == 1 and window[79] == 80 and window[80] == 80 and window[159] == 1
    assert window.sum() == 6480


def test_constant_streams_give_full_scale():
    assert weighted_mean(np.ones(160, int)) == 1.0
    assert weighted_mean(np.zeros(160, int)) == -1.0


def test_alternating_stream_gives_zero():
    assert weighted_mean(np.tile([1, 0], 80)) == pytest.approx(0.0, abs=1e-15)
    assert weighted_mean(np.tile([0, 1], 80)) == pytest.approx(0.0, abs=1e-15)


def test_three_of_four_by_hand():
    # zeros at k = 3, 7, ..., 159 carry weights 4 + 8 + ... + 80 = 840 and 77 + 73 + ... + 1 = 780
    expected = 1 - 2 * (840 + 780) / 6480
    assert expected == 0.5
    assert weighted_mean(np.tile([1, 1, 1, 0], 40)) == pytest.approx(expected, abs=1e-15)


def test_window_starts_after_settling():
    # 40 settling cycles of zeros, which the window must skip
    stream = np.concatenate([np.zeros(40, int), np.ones(160, int)])
    assert weighted_mean(stream, first=40) == 1.0
    # read from cycle 0, the zeros weigh 1 + 2 + ... + 40 = 820
    assert weighted_mean(stream, first=0) == pytest.approx(1 - 2 * 820 / 6480)


def test_gain_catches_factor_of_two_and_swapped_order():
    positive = np.tile([1, 1, 1, 0], 50)
    negative = np.tile([0, 0, 0, 1], 50)
    gain, offset = dc_gain(positive, negative, 0.25)
    assert gain == pytest.approx(2.0, abs=1e-12)
    assert offset == pytest.approx(0.0, abs=1e-12)
    swapped, _ = dc_gain(negative, positive, 0.25)
    assert swapped == pytest.approx(-2.0, abs=1e-12)
    half, _ = dc_gain(positive, negative, 0.5)
    assert half == pytest.approx(1.0, abs=1e-12)


def test_offset_is_the_average():
    positive = np.tile([1, 1, 1, 0], 50)
    gain, offset = dc_gain(positive, positive, 0.25)
    assert gain == 0.0
    assert offset == pytest.approx(0.5)


def test_resolution_is_one_end_bit():
    assert resolution() == pytest.approx(2 / 6480)


def test_short_stream_fails():
    with pytest.raises(MeasurementError, match="need 160 cycles"):
        weighted_mean(np.ones(199, int), first=40)


def test_non_binary_stream_fails():
    stream = np.ones(160)
    stream[7] = 0.5
    with pytest.raises(MeasurementError, match="other than 0 and 1"):
        weighted_mean(stream)


def test_zero_level_fails():
    with pytest.raises(MeasurementError, match="positive"):
        dc_gain(np.ones(200, int), np.zeros(200, int), 0)
