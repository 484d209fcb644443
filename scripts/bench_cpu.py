#!/usr/bin/env python3
# CPU time of the calling ngspice run

import os
import sys


def ancestor(name):
    pid = os.getppid()
    for _ in range(8):
        with open(f"/proc/{pid}/comm") as handle:
            if handle.read().strip() == name:
                return pid
        with open(f"/proc/{pid}/stat") as handle:
            pid = int(handle.read().rsplit(")", 1)[1].split()[1])
        if pid <= 1:
            break
    return None


def main():
    # ngspice prints its analysis time as wall time, which grows when runs share a core
    pid = ancestor("ngspice")
    if pid is None:
        print("bench_cpu: no ngspice process above this one", file=sys.stderr)
        return 1
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    ticks = int(fields[11]) + int(fields[12])
    print(f"cpu_seconds = {ticks / os.sysconf('SC_CLK_TCK'):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
