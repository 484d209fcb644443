# DC-test count from the transistor bitstream

import os
import sys

from jasclsdelta.bitstream import MeasurementError, read_table, sample_cycles, segments, unstable_cycles

TABLE = "dc_test.txt"
CLOCK, DATA, SELECT = "v(clk)", "v(dout)", "v(dc_test)"
WAIT_CYCLES = 64
COUNT_CYCLES = 1024


def count_ones(path, vdd, wait=WAIT_CYCLES, cycles=COUNT_CYCLES):
    """Ones on the bitstream over cycles, starting wait cycles after the test select rises."""
    table = read_table(path, [CLOCK, DATA, SELECT])
    bits, select = sample_cycles(table, CLOCK, DATA, vdd, select=SELECT)
    runs = [run for run in segments(select - vdd / 2, 0.1 * vdd) if run[0] == 1]
    if not runs:
        raise MeasurementError("the test select is never high")
    _, first, length = runs[0]
    if length < wait + cycles:
        raise MeasurementError(f"test select high for {length} cycles, need {wait + cycles}")
    return int(bits[first + wait:first + wait + cycles].sum()), unstable_cycles(table, CLOCK, DATA, vdd)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"count_post: reading {os.path.join(folder, TABLE)} at vdd {vdd} V")
    try:
        count, unstable = count_ones(os.path.join(folder, TABLE), vdd)
    except MeasurementError as error:
        print(f"count_post: error: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"count_error = {abs(count - 768)}")
    print(f"unstable_cycles = {unstable}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
