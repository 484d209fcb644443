#!/usr/bin/env python3
# Crossings of the block benches

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

CONFIG = "scripts/crossings.toml"
BENCHES = ["comparator", "clockgen", "resonator", "ota_loop", "integrator"]
CORNERS = ["ss_hot_low", "ff_hot_low", "ff_cold_high", "ss_passives_low", "ff_passives_high"]
LOGS = "build/crossings"
TABLE = "doc/crossings.rst"
ROW = re.compile(r"^row (\S+), (met|missed|not met|failed)[^:]*: (\S+)")


def run(bench, corner):
    """Simulate one bench at one corner and keep its log."""
    log = os.path.join(LOGS, f"{bench}.{corner}.log")
    print(f"crossings: {bench} at {corner}", flush=True)
    with open(log, "w") as out:
        code = subprocess.call(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                               stdout=out, stderr=subprocess.STDOUT)
    return bench, corner, code


def rows(bench, corner):
    """Rows printed by one run: name, verdict and value."""
    log = os.path.join(LOGS, f"{bench}.{corner}.log")
    if not os.path.exists(log):
        return [("(no run)", "not run", "")]
    found = []
    for line in open(log):
        match = ROW.match(line.strip())
        if match:
            found.append(match.groups())
    return found or [("(no row printed)", "failed", "see the log")]


def write_table(commit):
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's bench was run at the corners below, which lie outside the three corners of CI,",
        "on the netlists that the modulator's configuration simulates (the drawn integrator from its",
        f"extraction, the other blocks on the schematic). The table was written by ``scripts/crossings.py``",
        f"from a run of commit {commit} (``make crossings``). Generated file: rerun the script to change it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Row",
        "     - Result",
        "     - Value",
    ]
    for bench in BENCHES:
        for corner in CORNERS:
            for name, verdict, value in rows(bench, corner):
                lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}",
                          f"     - {verdict}", f"     - {value}"]
    open(TABLE, "w").write("\n".join(lines) + "\n")
    print(f"crossings: wrote {TABLE}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the logs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    os.makedirs(LOGS, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"

    # run one corner at a time, so two runs never share a bench folder
    failed = 0
    if not args.table_only:
        for corner in CORNERS:
            with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
                for bench, where, code in pool.map(lambda b: run(b, corner), BENCHES):
                    if code:
                        print(f"crossings: {bench} at {where} exited with {code}")
                        failed += 1
    write_table(commit)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
