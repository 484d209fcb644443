# Modulator DC gain from the transistor bitstream

import os
import sys

import numpy as np

from jasclsdelta.bitstream import (MeasurementError, read_table, reset_jumps, sample_cycles, segments,
                                  unstable_cycles)
from jasclsdelta.sinc2 import SETTLE_CYCLES, dc_gain, resolution, weights

TABLE = "modulator_dc.txt"
CLOCK, DATA, INPUT, SCALE = "v(clk)", "v(dout)", "xin", "fs"
LATCH, LATCH_CLOCK = "v(xmod.q)", "v(xmod.cmp)"


def level_runs(path, vdd, settle=SETTLE_CYCLES):
    """Bits of the +x run and of the -x run after it, their levels and the unstable cycles."""
    table = read_table(path, [CLOCK, DATA, INPUT, SCALE])
    bits, levels = sample_cycles(table, CLOCK, DATA, vdd, select=INPUT)
    scale = float(np.median(table[SCALE]))
    if scale <= 0:
        raise MeasurementError(f"full scale {scale} V is not positive")
    levels = levels / scale

    # find the positive run and the negative run after it
    runs = segments(levels, 0.05)
    needed = settle + len(weights())
    for index in range(len(runs) - 1):
        (sign_a, first_a, length_a), (sign_b, first_b, length_b) = runs[index], runs[index + 1]
        if sign_a == 1 and sign_b == -1:
            break
    else:
        raise MeasurementError("no positive input run followed by a negative one")
    if min(length_a, length_b) < needed:
        raise MeasurementError(f"input runs of {length_a} and {length_b} cycles, need {needed}")

    positive = bits[first_a:first_a + length_a]
    negative = bits[first_b:first_b + length_b]
    high = float(np.median(levels[first_a:first_a + length_a]))
    low = float(np.median(levels[first_b:first_b + length_b]))
    if abs(high + low) > 0.01 * high:
        raise MeasurementError(f"input levels {high:.4f} and {low:.4f} FS are not symmetric")
    return positive, negative, high, low, unstable_cycles(table, CLOCK, DATA, vdd)


def measure(path, vdd):
    """Gain, offset and the two input levels of a +x then -x run."""
    positive, negative, high, low, unstable = level_runs(path, vdd)
    gain, offset = dc_gain(positive, negative, (high - low) / 2)
    return gain, offset, high, low, unstable


def latch_jumps(path, vdd):
    """Solver jumps of the comparator's SR latch, or None when the table lacks its nodes."""
    table = read_table(path, [CLOCK])
    if LATCH not in table or LATCH_CLOCK not in table:
        return None
    return reset_jumps(table, LATCH, LATCH_CLOCK, vdd)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"dc_post: reading {os.path.join(folder, TABLE)} at vdd {vdd} V")
    try:
        gain, offset, high, low, unstable = measure(os.path.join(folder, TABLE), vdd)
    except MeasurementError as error:
        print(f"dc_post: error: {error}", file=sys.stderr)
        return 1
    print(f"dc_post: input levels {high:+.4f} and {low:+.4f} FS")
    print(f"dc_post: weighted means {offset + gain * high:+.5f} and {offset + gain * low:+.5f} FS")
    print(f"dc_gain = {gain:.6f}")
    print(f"gain_error_pct = {abs(gain - 1) * 100:.4f}")
    print(f"offset_pct = {offset * 100:.4f}")
    print(f"gain_step_pct = {resolution() / (high - low) * 100:.4f}")
    print(f"unstable_cycles = {unstable}")
    jumps = latch_jumps(os.path.join(folder, TABLE), vdd)
    if jumps is not None:
        print(f"latch_jumps = {jumps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
