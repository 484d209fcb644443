# DC-test count from the transistor bitstream

import os
import sys

from jasclsdelta.bitstream import MeasurementError, read_table, sample_cycles, segments, unstable_cycles
from jasclsdelta.sinc2 import SETTLE_CYCLES, weighted_mean, weights

TABLE = "dc_test.txt"
CLOCK, DATA, SELECT = "v(clk)", "v(dout)", "v(dc_test)"
WAIT_CYCLES = 64
COUNT_CYCLES = 1024


def selected_bits(table, vdd):
    """Bits of the first run of cycles with the test select high."""
    bits, select = sample_cycles(table, CLOCK, DATA, vdd, select=SELECT)
    runs = [run for run in segments(select - vdd / 2, 0.1 * vdd) if run[0] == 1]
    if not runs:
        raise MeasurementError("the test select is never high")
    _, first, length = runs[0]
    return bits[first:first + length]


def count_ones(path, vdd, wait=WAIT_CYCLES, cycles=COUNT_CYCLES):
    """Ones on the bitstream over cycles, starting wait cycles after the test select rises."""
    table = read_table(path, [CLOCK, DATA, SELECT])
    bits = selected_bits(table, vdd)
    if len(bits) < wait + cycles:
        raise MeasurementError(f"test select high for {len(bits)} cycles, need {wait + cycles}")
    return int(bits[wait:wait + cycles].sum()), unstable_cycles(table, CLOCK, DATA, vdd)


def sinc2_count(path, vdd, settle=SETTLE_CYCLES, cycles=COUNT_CYCLES):
    """Sinc2-weighted share of ones after settle cycles of test select, scaled to a count of cycles.

    Also returns the exact count of ones over COUNT_CYCLES after WAIT_CYCLES when the
    select stays high that long (else None), and the unstable cycles of the whole run.
    """
    table = read_table(path, [CLOCK, DATA, SELECT])
    bits = selected_bits(table, vdd)
    share = (weighted_mean(bits, settle) + 1) / 2
    exact = None
    if len(bits) >= WAIT_CYCLES + COUNT_CYCLES:
        exact = int(bits[WAIT_CYCLES:WAIT_CYCLES + COUNT_CYCLES].sum())
    return cycles * share, exact, unstable_cycles(table, CLOCK, DATA, vdd)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"count_post: reading {os.path.join(folder, TABLE)} at vdd {vdd} V")
    try:
        count, exact, unstable = sinc2_count(os.path.join(folder, TABLE), vdd)
    except MeasurementError as error:
        print(f"count_post: error: {error}", file=sys.stderr)
        return 1
    print(f"count_post: sinc2 window of {len(weights())} cycles after {SETTLE_CYCLES} settling cycles")
    print(f"count = {count:.2f}")
    if exact is None:
        print(f"count_post: run too short for the {COUNT_CYCLES}-cycle count")
    else:
        print(f"counted_ones = {exact}")
    print(f"unstable_cycles = {unstable}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
