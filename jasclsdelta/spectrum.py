# Bitstream spectrum and SNDR

import math
import os

import numpy as np

from jasclsdelta.bitstream import MeasurementError

CLOCK = 2.56e6
BAND = 20e3
FULL_SCALE = 0.8
FIRST_BIN = 3
LOBE = 2
COHERENCE = 1e-3
MINIMUM_POINTS = 1024


def read_bits(path):
    """A 0/1 bitstream, one bit a line, from a file; lines that begin with # are skipped."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    fields = "".join(lines).split()
    if not fields:
        raise MeasurementError(f"{path} is empty")
    bad = [(number, field) for number, field in enumerate(fields, start=1) if field not in ("0", "1")]
    if bad:
        number, field = bad[0]
        raise MeasurementError(f"{path}: bit {number} is {field!r}, not 0 or 1 ({len(bad)} such)")
    return np.array(fields, dtype=int)


def levels(sequence):
    """Full-scale levels of a bitstream (0/1 to -1/+1), or a real sequence as it is.

    A sequence that holds nothing but 0 and 1, of any number type, is a bitstream. An
    integer sequence with other values is refused as a garbled bitstream, and anything
    else must be finite real numbers.
    """
    if isinstance(sequence, (str, os.PathLike)):
        return 2.0 * read_bits(sequence) - 1.0
    try:
        values = np.asarray(sequence)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"not a sequence of numbers ({error})") from error
    if values.ndim != 1:
        raise MeasurementError(f"expected one sequence, got an array of shape {values.shape}")
    if values.size == 0:
        raise MeasurementError("the sequence is empty")
    if values.dtype.kind in "biu":
        if not np.all((values == 0) | (values == 1)):
            raise MeasurementError("bitstream holds values other than 0 and 1")
        return 2.0 * values - 1.0
    try:
        values = values.astype(float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"not a sequence of numbers ({error})") from error
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the sequence holds values that are not finite")

    # a float 0/1 stream read from a file is still a bitstream, not a half-scale signal
    if np.all((values == 0) | (values == 1)):
        return 2.0 * values - 1.0
    return values


def band_bin(points, clock=CLOCK, band=BAND):
    """Last FFT bin inside the band."""
    return int(math.floor(points * band / clock + 1e-9))


def power_spectrum(sequence):
    """One-sided Hann-windowed power spectrum in FS^2 a bin.

    Scaled so that summing bins gives power: a coherent sine of amplitude A sums to
    A^2/2 over its bins and white noise of variance s^2 gives 2*s^2/N in every bin.
    """
    values = levels(sequence)
    points = len(values)
    window = np.hanning(points + 1)[:-1]
    spectrum = np.fft.rfft(values * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (points * np.sum(window ** 2))
    power[0] /= 2.0
    if points % 2 == 0:
        power[-1] /= 2.0
    return power


def tone_offset(power, tone):
    """Offset of a tone from its bin, in bins, from the Hann main lobe's three bins."""
    below, centre, above = np.sqrt(power[tone - 1:tone + 2])
    return 2.0 * (above - below) / (below + 2.0 * centre + above)


def measure(sequence, tone_bin=None, clock=CLOCK, band=BAND, first_bin=FIRST_BIN,
            minimum_points=MINIMUM_POINTS):
    """SNDR, HD3 and in-band noise of a sequence that carries one coherent sine.

    The sequence is a 0/1 bitstream (taken as -1/+1 FS) or real values in FS. Its
    length is the FFT length and its Hann-windowed spectrum is read from bin first_bin
    to the last bin at or below the band edge (bin = points*band/clock). The signal
    takes the tone bin and two bins either side, which is the Hann main lobe, and
    these five bins are left out of the noise without any correction for them. HD3
    compares the same five bins around three times the tone bin with the tone's.

    tone_bin defaults to the largest bin in the band, which must then stand 20 dB above
    the bins 3 to 10 away from it. A tone off its bin is refused, because its window
    leakage would be counted as noise. The offset is estimated from the three bins at
    the top of the main lobe (exact for a lone tone under a Hann window) and is refused
    above 1e-3 bin, or above ten times the relative amplitude of the largest bin 3 to
    10 away where that is larger. Leakage falls on those bins at about 0.04 times the
    offset, so an offset is always refused once its leakage stands above the noise
    there, and one that hides below the noise moves the noise figure by a negligible
    amount. Note that a modulator output at low levels carries close-in skirts that
    move the estimate by a few hundredths of a bin, which this limit allows.
    """
    values = levels(sequence)
    points = len(values)
    if points < minimum_points:
        raise MeasurementError(f"the sequence has {points} points, at least {minimum_points} are needed")
    power = power_spectrum(values)
    last = band_bin(points, clock, band)
    if last < first_bin + 4 * LOBE:
        raise MeasurementError(f"the band ends at bin {last}, too near bin {first_bin}")

    # find the tone
    if tone_bin is None:
        tone = first_bin + LOBE + int(np.argmax(power[first_bin + LOBE:last + 1 - LOBE]))
    else:
        if float(tone_bin) != int(tone_bin):
            raise MeasurementError(f"tone bin {tone_bin} is not a whole bin")
        tone = int(tone_bin)
    if tone - LOBE < first_bin or tone + LOBE > last:
        raise MeasurementError(f"tone bin {tone} lies outside bins {first_bin + LOBE} to {last - LOBE}")

    # refuse a tone off its bin
    signal_bins = np.arange(tone - LOBE, tone + LOBE + 1)
    signal = float(np.sum(power[signal_bins]))
    near = np.concatenate([power[max(tone - 10, first_bin):tone - LOBE], power[tone + LOBE + 1:tone + 11]])
    if power[tone] <= 0 or (tone_bin is None and np.max(near) >= power[tone] * 1e-2):
        raise MeasurementError(f"no tone stands out at bin {tone}")
    offset = tone_offset(power, tone)
    limit = max(COHERENCE, 10.0 * math.sqrt(np.max(near) / power[tone]))
    if abs(offset) > limit:
        raise MeasurementError(
            f"the tone at bin {tone} is {offset:+.4f} bin off its bin (limit {limit:.4f}); "
            "use a whole number of cycles in the record"
        )

    # sum noise and distortion in the band
    in_band = np.zeros(len(power), dtype=bool)
    in_band[first_bin:last + 1] = True
    in_band[signal_bins] = False
    noise = float(np.sum(power[in_band]))
    if noise <= 0:
        raise MeasurementError("no noise in the band; the sequence cannot be a modulator output")

    # take the third harmonic, folded if it lies above half the clock
    third = (3 * tone) % points
    third = min(third, points - third)
    if third - LOBE < 1 or third + LOBE >= len(power):
        raise MeasurementError(f"the third harmonic at bin {third} lies too near DC or half the clock")
    harmonic = float(np.sum(power[third - LOBE:third + LOBE + 1]))

    return {
        "sndr_db": 10.0 * math.log10(signal / noise),
        "hd3_dbc": 10.0 * math.log10(harmonic / signal) if harmonic > 0 else -math.inf,
        "tone_bin": tone,
        "tone_offset_bins": offset,
        "signal_fs2": signal,
        "noise_fs2": noise,
        "noise_v2": noise * FULL_SCALE ** 2,
        "signal_dbfs": 10.0 * math.log10(signal / 0.5),
        "band_bins": (first_bin, last),
        "points": points,
    }
