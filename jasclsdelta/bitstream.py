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


def unstable_cycles(table, clock, data, vdd, settled=0.5625, end=1.0):
    """Cycles in which data moves between the given fractions of the cycle.

    The held bit may change only in the clock-high half, while the decision is
    passed to the hold node. From settled (a little after the clock falls) until the
    next rising edge every table point must lie on one side, beyond 30 % of vdd from
    the rail opposite, so a glitch between sample points counts as well as a flip.
    Give the table at full resolution, not linearized, or short glitches are missed.
    """
    time, wave = table["time"], table[data]
    edges = rising_edges(time, table[clock], vdd / 2)
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} rising edges on {clock}")
    nominal = np.median(np.diff(edges))

    def logic(levels):
        return np.where(levels >= 0.7 * vdd, 1, np.where(levels <= 0.3 * vdd, 0, -1))

    count = 0
    for edge in edges:
        first, last = edge + settled * nominal, edge + end * nominal
        if last > time[-1]:
            break
        inside = (time > first) & (time < last)
        levels = logic(np.concatenate([[np.interp(first, time, wave)], wave[inside]]))
        if np.any(levels < 0) or np.any(levels != levels[0]):
            count += 1
    return count


def reset_jumps(table, latch, clock, vdd):
    """Changes of a latch output between two table points while its clock is low.

    The comparator's SR latch only holds while the comparator resets, so a change there
    is a solver jump on a bistable node, not a decision.
    """
    level, resetting = table[latch], table[clock] < vdd / 2
    logic = np.where(level >= 0.7 * vdd, 1, np.where(level <= 0.3 * vdd, 0, -1))
    held = resetting[:-1] & resetting[1:]
    moved = (logic[:-1] != logic[1:]) & (logic[:-1] >= 0) & (logic[1:] >= 0)
    return int(np.sum(held & moved))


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
