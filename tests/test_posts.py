# Bench post scripts on synthetic tables

import os
import subprocess
import sys

import pytest

import numpy as np

from jasclsdelta.bitstream import MeasurementError, read_table, unstable_cycles
from jasclsdelta.count_post import count_ones
from jasclsdelta.dc_post import measure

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
