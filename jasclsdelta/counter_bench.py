# Test counter benches in Icarus

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUNTER = "rtl/test_counter.sv"
MODEL = "model/modulator.sv"

# bench, its sources, its top module and the figure it must print
BENCHES = [
    ("counter_bench", [MODEL, COUNTER, "benches/test_counter_tb.sv"], "test_counter_tb", "failures"),
    ("counter_reset", [COUNTER, "benches/test_counter_reset_tb.sv"], "test_counter_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    """A bench that did not run to its end or printed no figure."""


def read_figure(text, name):
    """The one whole number that a bench printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} = ' line in the bench output")
    if len(values) > 1:
        raise BenchError(f"'{name} = ' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a whole number")
    return int(values[0])


def run_bench(name, sources, top, figure, folder, root=ROOT):
    """Compile and run one bench in folder, echo its lines, and return its figure."""
    program = os.path.join(folder, f"{name}.vvp")
    paths = [os.path.join(root, source) for source in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", program, *paths],
                              capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog stopped with exit code {compiled.returncode} on {name}")

    # echo the bench's lines but its figure, which is printed once at the end
    run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    for line in (run.stdout + run.stderr).splitlines():
        if not line.startswith(f"{figure} = "):
            print(line)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with exit code {run.returncode} on {name}")
    if "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"{name} ended without reaching its $finish")
    return read_figure(run.stdout, figure)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "counter")
    os.makedirs(folder, exist_ok=True)
    status = 0
    figures = []
    for name, sources, top, figure in BENCHES:
        print(f"counter: running {name} in {folder}", flush=True)
        try:
            figures.append((figure, run_bench(name, sources, top, figure, folder)))
        except (BenchError, OSError) as error:
            print(f"counter: error: {error}", file=sys.stderr)
            status = 1

    # print the figures together, after the benches' own lines
    for figure, value in figures:
        print(f"{figure} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
