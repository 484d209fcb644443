# Bitstream from a transient table

import math

import numpy as np


class MeasurementError(Exception):
    """A table that cannot give a trustworthy measurement."""


def read_table(path, columns):
    """Read an ngspice wrdata table (single time scale, vector names on the first line)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasurementError(f"{path} is empty")

    names = lines[0].split()
    missing = [name for name in ["time", *columns] if name not in names]
    if missing:
        raise MeasurementError(f"{path} lacks the column(s) {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no data rows")

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase on every row")
    return table


def rising_edges(time, wave, threshold):
    """Times where wave crosses threshold upwards, linearly interpolated."""
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_cycles(table, clock, data, vdd, select=None, phase=0.75, margin=0.2, strict=True):
    """One bit a clock cycle, read from data at the given fraction of each cycle.

    Each rising clock edge starts a cycle. Phase 0.75 is the middle of
    the clock-low half, where the latched decision is stable. A sample that lies
    within margin*vdd of mid-supply is undecided and fails the measurement.
    Returns the bits and, if select names a column, that column's value at the
    start of each cycle.
    """
    time = table["time"]
    edges = rising_edges(time, table[clock], vdd / 2)
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} rising edges on {clock}")
    periods = np.diff(edges)
    nominal = np.median(periods)
    if np.any(np.abs(periods - nominal) > 0.05 * nominal):
        raise MeasurementError(f"{clock} period varies by more than 5%")

    # a cycle counts once its sample point lies inside the table
    edges = edges[edges + phase * nominal <= time[-1]]
    points = edges + phase * nominal
    levels = np.interp(points, time, table[data])
    if not strict:
        return levels, None
    low, high = (0.5 - margin) * vdd, (0.5 + margin) * vdd
    undecided = np.nonzero((levels > low) & (levels < high))[0]
    if len(undecided):
        first = undecided[0]
        raise MeasurementError(
            f"{len(undecided)} undecided sample(s) on {data}, first in cycle {first} "
            f"at {points[first] * 1e6:.4f} us ({levels[first]:.3f} V)"
        )
    bits = (levels >= high).astype(int)

    if select is None:
        return bits, None
    return bits, np.interp(edges, time, table[select])


def unstable_cycles(table, clock, data, vdd, early=0.625, late=0.875):
    """Cycles whose bit differs between two points of the clock-low half.

    A latched decision changes only just after the rising clock edge, so a bit that
    reads differently at the early and the late point changed inside the cycle.
    """
    early_levels, _ = sample_cycles(table, clock, data, vdd, phase=early, strict=False)
    late_levels, _ = sample_cycles(table, clock, data, vdd, phase=late, strict=False)
    count = min(len(early_levels), len(late_levels))

    # a level between the thresholds means the bit moved between two table points
    def logic(levels):
        return np.where(levels >= 0.7 * vdd, 1, np.where(levels <= 0.3 * vdd, 0, -1))

    early_bits, late_bits = logic(early_levels[:count]), logic(late_levels[:count])
    return int(np.sum((early_bits != late_bits) | (early_bits < 0) | (late_bits < 0)))


def segments(values, threshold):
    """Runs of consecutive cycles where values > threshold (sign +1) or < -threshold (sign -1).

    Returns (sign, first, length) for each run, in order.
    """
    sign = np.where(values > threshold, 1, np.where(values < -threshold, -1, 0))
    runs = []
    start = 0
    for index in range(1, len(sign) + 1):
        if index == len(sign) or sign[index] != sign[start]:
            if sign[start] != 0:
                runs.append((int(sign[start]), start, index - start))
            start = index
    return runs
