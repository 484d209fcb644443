# Integrator decay plot for the datasheet

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jasclsdelta.bitstream import MeasurementError, read_table  # noqa: E402

PERIOD = 390.625e-9
RAMP_CYCLES = 8
FIRST_CYCLE = 3


def main():
    parser = argparse.ArgumentParser(description="Held integrator states with CLS on and off")
    parser.add_argument("--table", default=os.path.join(
        ROOT, "build", "signoff", "jasclsdelta", "spec", "integrator", "tt", "integrator_decay.txt"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "integrator_decay.png"))
    options = parser.parse_args()

    # read the held states of the integrator bench
    print(f"plot_decay: reading {options.table}", flush=True)
    try:
        table = read_table(options.table, ["ya", "yc"])
    except MeasurementError as error:
        print(f"plot_decay: error: {error}", file=sys.stderr)
        return 1

    # sample each state at the end of phase 2 of every cycle
    cycles = np.arange(FIRST_CYCLE + 1, FIRST_CYCLE + 12)
    times = (RAMP_CYCLES + cycles + 1.25) * PERIOD - 2e-9
    if times[-1] > table["time"][-1]:
        print("plot_decay: error: the table ends before the first decay does", file=sys.stderr)
        return 1
    held = {name: np.interp(times, table["time"], table[name]) for name in ("ya", "yc")}

    # plot the change from the first held value in millivolts
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for name, label in (("ya", "CLS on"), ("yc", "CLS off")):
        axis.plot(cycles - cycles[0], (held[name] - held[name][0]) * 1e3, marker="o", label=label)
    axis.set_xlabel("clock cycles")
    axis.set_ylabel("change of held state (mV)")
    axis.set_title("1.1 V differential state, zero net input, tt")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(options.out, dpi=100)
    plt.close(figure)
    print(f"plot_decay: wrote {options.out} ({os.path.getsize(options.out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
