#!/usr/bin/env python3
# Integrator netlist for LVS

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["ota.spice", "sampling_branch.spice", "cls_feedback.spice", "integrator.spice"]
OUTPUT = os.path.join(ROOT, "build", "lvs", "integrator.spice")


def main():
    lines = ["* Integrator for LVS, without wire estimates"]
    dropped = 0
    for name in SOURCES:
        with open(os.path.join(ROOT, "circuit", name)) as handle:
            for line in handle:
                # drop the ideal wire-estimate capacitors, which no layout can match
                if re.match(r"\s*cw_", line, re.IGNORECASE):
                    dropped += 1
                    continue
                lines.append(line.rstrip("\n"))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"lvs_netlist: wrote {os.path.relpath(OUTPUT, ROOT)}, {dropped} wire estimates dropped")


if __name__ == "__main__":
    main()
