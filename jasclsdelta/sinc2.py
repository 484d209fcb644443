# Sinc2-weighted DC gain of a bitstream

import numpy as np

from jasclsdelta.bitstream import MeasurementError

DECIMATION = 80
SETTLE_CYCLES = 40


def weights(decimation=DECIMATION):
    """Triangle 1, 2, ..., D, D, ..., 1 over 2D cycles: the sinc2 window of a D-cycle boxcar pair."""
    rise = np.arange(1, decimation + 1, dtype=float)
    return np.concatenate([rise, rise[::-1]])


def weighted_mean(bits, first=0, decimation=DECIMATION):
    """Sinc2-weighted mean of a 0/1 bitstream in full-scale units (-1 to +1), from cycle first."""
    window = weights(decimation)
    bits = np.asarray(bits)
    if first < 0 or first + len(window) > len(bits):
        raise MeasurementError(
            f"need {len(window)} cycles from cycle {first}, the stream has {len(bits)}"
        )
    chunk = bits[first:first + len(window)]
    if not np.all((chunk == 0) | (chunk == 1)):
        raise MeasurementError("bitstream holds values other than 0 and 1")
    return float(np.dot(window, 2.0 * chunk - 1.0) / window.sum())


def dc_gain(positive, negative, level, settle=SETTLE_CYCLES, decimation=DECIMATION):
    """Gain and offset from two segments taken at +level and -level full scale.

    The gain is the difference of the two weighted means over 2*level, so an offset
    cancels; the offset is their average. Both are in full-scale units.
    """
    if level <= 0:
        raise MeasurementError(f"input level must be positive, got {level}")
    high = weighted_mean(positive, settle, decimation)
    low = weighted_mean(negative, settle, decimation)
    return (high - low) / (2 * level), (high + low) / 2


def resolution(decimation=DECIMATION):
    """Smallest change of the weighted mean: one end bit of the window flipped."""
    window = weights(decimation)
    return 2 * window.min() / window.sum()
