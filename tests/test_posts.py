# Bench post scripts on synthetic tables

import os
import subprocess
import sys

import pytest

import numpy as np

from jasclsdelta.bitstream import MeasurementError, read_table, reset_jumps, unstable_cycles
from jasclsdelta.count_post import count_ones, sinc2_count
from jasclsdelta.dc_post import latch_jumps, level_runs, measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def test_dc_gain_of_known_table():
    gain, offset, high, low, unstable = measure(case("dc_gain_two.txt"), 1.8)
    assert unstable == 0
    assert high == pytest.approx(0.25) and low == pytest.approx(-0.25)
    assert gain == pytest.approx(2.0, abs=1e-12)
    assert offset == pytest.approx(0.0, abs=1e-12)


def test_wrong_supply_reads_the_wrong_half():
    # at 3.6 V the clock never crosses mid-supply
    with pytest.raises(MeasurementError, match="rising edges"):
        measure(case("dc_gain_two.txt"), 3.6)


def test_short_runs_fail():
    with pytest.raises(MeasurementError, match="need 200"):
        measure(case("dc_short.txt"), 1.8)


def test_shorter_settling_takes_shorter_runs():
    positive, negative, high, low, unstable = level_runs(case("dc_short.txt"), 1.8, settle=20)
    assert (len(positive), len(negative)) == (180, 181)
    with pytest.raises(MeasurementError, match="need 190"):
        level_runs(case("dc_short.txt"), 1.8, settle=30)


def test_garbled_row_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        measure(case("dc_garbled.txt"), 1.8)


def test_missing_table_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        measure(case("no_such_table.txt"), 1.8)


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="lacks the column"):
        count_ones(case("dc_gain_two.txt"), 1.8)


def test_count_skips_the_wait():
    assert count_ones(case("count_512.txt"), 1.8) == (512, 0)
    assert count_ones(case("count_512.txt"), 1.8, wait=0)[0] == 544


def test_sinc2_count_of_three_ones_in_four():
    count, exact, unstable = sinc2_count(case("count_768.txt"), 1.8)
    assert count == pytest.approx(768.0, abs=1e-9)
    assert exact is None and unstable == 0


def test_sinc2_count_scales_to_the_given_cycles():
    assert sinc2_count(case("count_768.txt"), 1.8, cycles=512)[0] == pytest.approx(384.0, abs=1e-9)


def test_sinc2_count_of_a_long_run_gives_the_exact_count_too():
    count, exact, _ = sinc2_count(case("count_512.txt"), 1.8)
    assert exact == 512
    # 24 ones before the 1100 pattern starts pull the estimate above 512
    assert 512 < count < 600


def test_sinc2_count_needs_the_window():
    with pytest.raises(MeasurementError, match="need 160 cycles"):
        sinc2_count(case("count_768.txt"), 1.8, settle=60)


def test_sinc2_count_fails_without_the_select():
    with pytest.raises(MeasurementError, match="lacks the column"):
        sinc2_count(case("dc_gain_two.txt"), 1.8)


def dense_table(dout_of_phase, cycles=8, points=400):
    """Clock and bitstream at many points a cycle; dout given as a function of the cycle time."""
    period = 390.625e-9
    time = np.arange(cycles * points) * period / points
    cycle_time = time / period
    clock = np.where(((cycle_time % 1) > 0.01) & ((cycle_time % 1) <= 0.5), 1.8, 0.0)
    return {"time": time, "v(clk)": clock, "v(dout)": dout_of_phase(cycle_time)}


def test_a_short_glitch_between_the_old_check_points_is_counted():
    # a 4 ns pulse at 0.95 of cycle 2 and another at 0.58 of cycle 5
    def dout(t):
        return np.where((np.abs(t - 2.95) < 0.005) | (np.abs(t - 5.58) < 0.005), 1.8, 0.0)
    assert unstable_cycles(dense_table(dout), "v(clk)", "v(dout)", 1.8) == 2


def test_a_change_in_the_clock_high_half_is_allowed():
    # new bits settle 0.2 of a cycle after each rising edge: 0, 1, 0, 1, ...
    def dout(t):
        return 1.8 * ((np.floor(t - 0.21) % 2) == 1)
    assert unstable_cycles(dense_table(dout), "v(clk)", "v(dout)", 1.8) == 0


def test_a_level_near_mid_supply_is_counted():
    def dout(t):
        return np.where((t > 3.6) & (t < 3.7), 0.8, 0.0)
    assert unstable_cycles(dense_table(dout), "v(clk)", "v(dout)", 1.8) == 1


def test_a_bit_that_changes_late_in_its_cycle_is_counted():
    # 32 points a cycle; the bit of cycle 3 flips at 0.8 of the cycle, between the two checks
    period, points = 390.625e-9, 32
    time = np.arange(8 * points) * period / points
    phase = (time / period) % 1
    clock = np.where((phase > 0.01) & (phase <= 0.5), 1.8, 0.0)
    dout = np.where((time > 3.8 * period) & (time < 4.05 * period), 1.8, 0.0)
    table = {"time": time, "v(clk)": clock, "v(dout)": dout}
    assert unstable_cycles(table, "v(clk)", "v(dout)", 1.8) == 1
    table["v(dout)"] = np.zeros_like(time)
    assert unstable_cycles(table, "v(clk)", "v(dout)", 1.8) == 0


def test_post_exits_nonzero_on_missing_table(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jasclsdelta.dc_post"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "gain_error_pct" not in result.stdout


def test_latch_jumps_count_only_while_the_comparator_resets():
    time = np.arange(12) * 1e-9
    clock = np.array([1.8] * 4 + [0.0] * 8)
    latch = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 0.9, 0.0, 0.0])
    table = {"time": time, "v(xmod.q)": latch, "v(xmod.cmp)": clock}
    # two decisions while clocked, one jump up in reset and one down through mid-supply (not a single step)
    assert reset_jumps(table, "v(xmod.q)", "v(xmod.cmp)", 1.8) == 1
    table["v(xmod.q)"] = latch[::-1].copy()
    table["v(xmod.cmp)"] = clock[::-1].copy()
    assert reset_jumps(table, "v(xmod.q)", "v(xmod.cmp)", 1.8) == 1


def test_latch_jumps_absent_without_the_latch_columns():
    assert latch_jumps(case("dc_gain_two.txt"), 1.8) is None
