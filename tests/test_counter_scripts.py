# Test counter bench and flow scripts on written reports

import os
import shutil

import pytest

from jasclsdelta.counter_bench import BenchError, read_figure, run_bench
from jasclsdelta.counter_flow import (DESIGN, FlowError, check_derates, corner_slacks, measure,
                                      route_violations)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def flow_folder(root, corners="flow_corners.rpt", route="flow_route.json", sdc="flow_final.sdc"):
    """A run folder laid out as the flow leaves it, holding the given cases."""
    for kind, source, name in [("reports", corners, "6_corners.rpt"), ("logs", route, "5_2_route.json"),
                               ("results", sdc, "6_final.sdc")]:
        folder = os.path.join(root, kind, DESIGN)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(case(source), os.path.join(folder, name))
    return str(root)


# Corner report
def test_corner_slacks_take_the_worst_group_in_either_order():
    slacks = corner_slacks(case("flow_corners.rpt"))
    assert slacks["slow", "setup"] == pytest.approx(167.1723)
    assert slacks["fast", "setup"] == pytest.approx(150.0713)
    assert slacks["slow", "hold"] == pytest.approx(0.0585)
    assert slacks["fast", "hold"] == pytest.approx(0.1098)


def test_measure_takes_the_worse_corner_for_setup_and_for_hold(tmp_path):
    violations, setup, hold = measure(flow_folder(tmp_path))
    assert violations == 3
    assert setup == pytest.approx(150.0713)
    assert hold == pytest.approx(0.0585)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        corner_slacks(case("flow_corners_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no hold slack at the fast corner"):
        corner_slacks(case("flow_corners_no_fast_hold.rpt"))


def test_garbled_section_fails():
    with pytest.raises(FlowError, match="garbled section"):
        corner_slacks(case("flow_corners_bad_section.rpt"))


def test_missing_corner_report_fails():
    with pytest.raises(FlowError, match="cannot read"):
        corner_slacks(case("no_such_report.rpt"))


def test_empty_corner_report_fails(tmp_path):
    empty = tmp_path / "6_corners.rpt"
    empty.write_text("")
    with pytest.raises(FlowError, match="no setup slack at the slow corner"):
        corner_slacks(str(empty))


# Routing metrics
def test_route_violations_add_drc_errors_and_antenna_nets(tmp_path):
    assert route_violations(os.path.join(flow_folder(tmp_path), "logs", DESIGN)) == 3


def test_clean_route_reads_zero(tmp_path):
    folder = flow_folder(tmp_path, route="flow_route_clean.json")
    assert route_violations(os.path.join(folder, "logs", DESIGN)) == 0


@pytest.mark.parametrize("route, message", [
    ("flow_route_cut.json", "not JSON"),
    ("flow_route_no_drc.json", "no metric detailedroute__route__drc_errors"),
    ("flow_route_text_value.json", "not a count"),
])
def test_bad_route_metrics_fail(tmp_path, route, message):
    folder = flow_folder(tmp_path, route=route)
    with pytest.raises(FlowError, match=message):
        route_violations(os.path.join(folder, "logs", DESIGN))


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        route_violations(str(tmp_path))


# Derates
def test_derates_found():
    check_derates(case("flow_final.sdc"))


def test_missing_late_derate_fails(tmp_path):
    with pytest.raises(FlowError, match="late"):
        check_derates(case("flow_final_no_derate.sdc"))
    with pytest.raises(FlowError, match="late"):
        measure(flow_folder(tmp_path, sdc="flow_final_no_derate.sdc"))


# Bench figures
def test_figure_read():
    assert read_figure("counter_bench: running\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize("text, message", [
    ("counter_bench: running\n", "no 'failures = ' line"),
    ("failures = 1x\n", "not a whole number"),
    ("failures = -1\n", "not a whole number"),
    ("failures = 0\nfailures = 3\n", "printed 2 times"),
    ("all_failures = 0\n", "no 'failures = ' line"),
])
def test_bad_figure_fails(text, message):
    with pytest.raises(BenchError, match=message):
        read_figure(text, "failures")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_garbled_bench_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="not a whole number"):
        run_bench("garbled", [case("bench_garbled_figure.sv")], "garbled_tb", "failures", str(tmp_path))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_bench_that_stops_early_fails(tmp_path):
    with pytest.raises(BenchError, match="fatal|exit code|\\$finish"):
        run_bench("fatal", [case("bench_fatal.sv")], "fatal_tb", "failures", str(tmp_path))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_bench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog stopped"):
        run_bench("missing", [case("no_such_bench.sv")], "missing_tb", "failures", str(tmp_path))
