# Test counter through the stock OpenROAD flow

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "sky130hd/test_counter/base"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
DERATES = [r"set_timing_derate\s+-early\s+0\.95", r"set_timing_derate\s+-late\s+1\.05"]


class FlowError(Exception):
    """A flow step that failed, or a report that cannot be read."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def read_metric(path, name):
    """A whole-number metric from one of the flow's JSON logs."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict) or name not in metrics:
        raise FlowError(f"{path} has no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {name} is {value!r}, not a count")
    return value


def route_violations(logs):
    """Detailed router DRC errors plus nets that break the antenna rule after routing."""
    route = os.path.join(logs, "5_2_route.json")
    return (read_metric(route, "detailedroute__route__drc_errors")
            + read_metric(route, "detailedroute__antenna__violating__nets"))


def corner_slacks(path, corners=CORNERS):
    """Worst slack over the path groups, for setup and hold at each corner, from the corner report."""
    slacks = {}
    section = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"} or fields == ["Group", "Slack"]:
            continue
        if fields[0] == "corner":
            if len(fields) != 3 or fields[2] not in ("setup", "hold"):
                raise FlowError(f"{path} line {number}: garbled section '{line.strip()}'")
            section = (fields[1], fields[2])
            if section in slacks:
                raise FlowError(f"{path} line {number}: {fields[1]} {fields[2]} given twice")
            slacks[section] = []
            continue
        if section is None or len(fields) != 2:
            raise FlowError(f"{path} line {number}: garbled line '{line.strip()}'")
        try:
            slacks[section].append(float(fields[1]))
        except ValueError as error:
            raise FlowError(f"{path} line {number}: slack '{fields[1]}' is not a number") from error

    worst = {}
    for corner in corners:
        for check in ("setup", "hold"):
            values = slacks.get((corner, check))
            if not values:
                raise FlowError(f"{path} gives no {check} slack at the {corner} corner")
            worst[corner, check] = min(values)
    return worst


def check_derates(path):
    """Fail unless the flow's final constraints still hold the 5 % derates."""
    text = read_text(path)
    missing = [pattern for pattern in DERATES if not re.search(pattern, text)]
    if missing:
        raise FlowError(f"{path} lacks the derate(s) {', '.join(missing)}")


def run_flow(work, flow_home):
    """Run each stage of the flow into work, logging to flow.log there."""
    log = os.path.join(work, "flow.log")
    for stage in STAGES:
        start = time.monotonic()
        command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                   "NUM_CORES=1", stage]
        with open(log, "a") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        print(f"counter_flow: {stage} {'done' if result.returncode == 0 else 'FAILED'} "
              f"in {time.monotonic() - start:.0f} s", flush=True)
        if result.returncode != 0:
            raise FlowError(f"the flow's {stage} step stopped with exit code {result.returncode}, see {log}")


def check_tools():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow (ORFS) folder with its Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return flow_home


def measure(work):
    """Figures of a finished run in work."""
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    results = os.path.join(work, "results", DESIGN)
    check_derates(os.path.join(results, "6_final.sdc"))
    violations = route_violations(logs)
    slacks = corner_slacks(os.path.join(reports, "6_corners.rpt"))
    for (corner, check), slack in sorted(slacks.items()):
        print(f"counter_flow: {check} slack at {corner}: {slack:.4f} ns")
    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)
    return violations, setup, hold


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.join(folder, "counter_flow")
    status = 0
    try:
        flow_home = check_tools()

        # start from an empty folder, so that no stage is skipped as up to date
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        print(f"counter_flow: ORFS in {flow_home}, run in {work}", flush=True)
        run_flow(work, flow_home)
        violations, setup, hold = measure(work)
        print(f"route_violations = {violations}")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
    except FlowError as error:
        print(f"counter_flow: error: {error}", file=sys.stderr)
        status = 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
