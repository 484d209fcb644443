# SNDR attempts and long spectra on the model

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jasclsdelta import model_run  # noqa: E402
from jasclsdelta.bitstream import MeasurementError  # noqa: E402
from jasclsdelta.model_run import Parameters  # noqa: E402

NOMINAL = os.path.join(ROOT, "model", "parameters_tt.json")
# 1/g at the other corners, typed in from the model bench runs named in doc/sndr_attempts.rst
CORNER_G = {"ss_cold": 937, "ff_hot": 1106}
FOLDER = os.path.join(ROOT, "build", "sndr_study")
DOCUMENT = os.path.join(ROOT, "doc", "sndr_attempts.rst")
SEEDS = (1, 2, 3, 4)
SPECTRUM_POINTS = 262144
SPECTRUM_LEVELS = (-90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1, 0)
JOBS = 2


def say(message):
    print(f"sndr_study: {message}", flush=True)


def nominal():
    return Parameters.from_json(NOMINAL)


def no_leak(parameters):
    return parameters.replace(leak1_small=0.0, leak1_large=0.0, leak2_small=0.0, leak2_large=0.0)


def attempts():
    """Rows of the study: attempt, change from the nominal set, parameters."""
    base = nominal()
    rows = [
        ("bound", "ideal loop, g = 0", model_run.ideal(resonator=0.0)),
        ("bound", "ideal loop, g = 1/622 (zeros at 20 kHz/sqrt(3))", model_run.ideal(resonator=1 / 622)),
        ("bound", f"ideal loop, g = 1/{1 / base.resonator:.0f}", model_run.ideal(resonator=base.resonator)),
        ("nominal", f"none (g = 1/{1 / base.resonator:.0f})", base),
    ]
    for divisor, note in ((None, "no resonator"), (1300, ""), (CORNER_G["ff_hot"], "ff_hot"), (1000, ""), (800, ""),
                          (CORNER_G["ss_cold"], "ss_cold"), (700, ""), (576, "the single Cg before it was halved"),
                          (500, "")):
        change = "g = 0" if divisor is None else f"g = 1/{divisor}"
        rows.append(("a", change + (f" ({note})" if note else ""),
                     base.replace(resonator=0.0 if divisor is None else 1.0 / divisor)))
    for offset in (0.01, 0.05, 0.2):
        rows.append(("b", f"comparator offset {offset} FS", base.replace(offset=offset)))
    for hysteresis in (0.01, 0.05, 0.2):
        rows.append(("b", f"comparator hysteresis {hysteresis} FS", base.replace(hysteresis=hysteresis)))
    rows += [
        ("c", "no leakage", no_leak(base)),
        ("c", "no leakage, no clip", no_leak(base).replace(swing1=model_run.UNCLIPPED, swing2=model_run.UNCLIPPED)),
        ("c", "no leakage, no clip, no noise", no_leak(base).replace(
            swing1=model_run.UNCLIPPED, swing2=model_run.UNCLIPPED, noise1=0.0, noise2=0.0)),
        ("c", "no noise", base.replace(noise1=0.0, noise2=0.0)),
        ("c", "swing 2 FS", base.replace(swing1=2.0, swing2=2.0)),
        ("c", "pole error 1e-3 (60 dB)", base.replace(leak1_small=1e-3, leak1_large=1e-3,
                                                       leak2_small=1e-3, leak2_large=1e-3)),
    ]
    return rows


def draw(task):
    """SNDR of one parameter set, seed and tone bin at -6 dBFS."""
    parameters, seed, tone = task
    folder = os.path.join(FOLDER, f"worker{os.getpid()}")
    figures = model_run.sndr(parameters, folder, -6.0, tone, seed=seed, phase=(seed - 1) * math.pi / 4)
    return figures["sndr_db"]


def level_run(task):
    """Figures of one level on the long record, with the states' peaks."""
    parameters, level, tone = task
    folder = os.path.join(FOLDER, f"worker{os.getpid()}")
    try:
        figures = model_run.sndr(parameters, folder, level, tone, points=SPECTRUM_POINTS, states=True)
    except MeasurementError as error:
        return {"level_dbfs": level, "error": str(error)}
    return figures


def commit_label():
    """Short commit of HEAD, marked where sources differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    commit = git("rev-parse", "--short", "HEAD").stdout.strip() or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc").stdout.strip()
    return f"{commit} with local changes" if changed else commit


def write_section(name, lines, path=DOCUMENT):
    """Put lines between the document's generated markers of the given name."""
    begin, end = f".. generated {name}: begin", f".. generated {name}: end"
    with open(path) as handle:
        text = handle.read()
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"sndr_study: {path} has no section '{name}'")
    body = "\n".join([begin, "", *lines, "", end])
    with open(path, "w") as handle:
        handle.write(pattern.sub(lambda match: body, text))
    say(f"wrote the {name} section of {path}")


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def run_attempts(selected, write):
    rows = [row for row in attempts() if selected is None or row[0] in selected]
    bins = model_run.odd_bins(model_run.POINTS, 2)
    tasks = [(parameters, seed, tone) for _, _, parameters in rows for seed in SEEDS for tone in bins]
    say(f"{len(rows)} parameter sets, {len(tasks)} runs of {model_run.POINTS} points at -6 dBFS, {JOBS} at a time")
    results = []
    with ProcessPoolExecutor(JOBS) as pool:
        figures = pool.map(draw, tasks)
        per_row = len(SEEDS) * len(bins)
        for attempt, change, _ in rows:
            values = [next(figures) for _ in range(per_row)]
            results.append((attempt, change, np.mean(values), min(values), max(values)))
            say(f"({attempt}) {change}: {np.mean(values):.2f} dB ({min(values):.2f} to {max(values):.2f})")

    print()
    print(f"{'attempt':8} {'change from the nominal set':52} {'mean':>6} {'lowest':>7} {'highest':>7}")
    for attempt, change, mean, low, high in results:
        print(f"{attempt:8} {change:52} {mean:6.2f} {low:7.2f} {high:7.2f}")
    loop = [row for row in results if row[0] != "bound"]
    if loop:
        best = max(loop, key=lambda row: row[2])
        print(f"\nbest within the specified loop: ({best[0]}) {best[1]}, {best[2]:.2f} dB")

    if write:
        table = list_table(["Attempt", "Change from the nominal set", "SNDR, mean (dB)", "Lowest draw (dB)",
                            "Highest draw (dB)"],
                           [(attempt, change, f"{mean:.2f}", f"{low:.2f}", f"{high:.2f}")
                            for attempt, change, mean, low, high in results], widths=(8, 52, 12, 12, 12))
        note = (f"Written by ``make sndr-attempts`` on commit {commit_label()}. Each figure is the mean of "
                f"{len(tasks) // len(rows)} draws at -6 dBFS ({len(SEEDS)} seeds, tone bins "
                f"{bins[0]} and {bins[1]}, {model_run.POINTS} points after {model_run.SETTLE} settling cycles).")
        write_section("attempts", [note, "", *table])


def run_spectra(write):
    bins = model_run.odd_bins(SPECTRUM_POINTS, 1)
    tone = bins[0]
    sets = (("nominal", nominal()), ("ideal", model_run.ideal(nominal())))
    tasks = [(parameters, level, tone) for _, parameters in sets for level in SPECTRUM_LEVELS]
    say(f"{len(tasks)} runs of {SPECTRUM_POINTS} points on bin {tone}, {JOBS} at a time")
    with ProcessPoolExecutor(JOBS) as pool:
        results = list(pool.map(level_run, tasks))
    count = len(SPECTRUM_LEVELS)
    table = []
    print(f"\n{'level':>6} {'SNDR':>7} {'HD3':>7} {'noise V^2':>10} {'y1 peak':>8} {'y2 peak':>8} {'ideal':>7}")
    for index, level in enumerate(SPECTRUM_LEVELS):
        figures, reference = results[index], results[count + index]

        def sndr_text(run):
            return "failed" if "error" in run else f"{run['sndr_db']:.2f}"

        if "error" in figures:
            say(f"{level} dBFS: {figures['error']}")
            row = (f"{level}", "failed", "", "", "", "", sndr_text(reference))
        else:
            row = (f"{level}", sndr_text(figures), f"{figures['hd3_dbc']:.1f}", f"{figures['noise_v2']:.2e}",
                   f"{figures['y1_peak']:.3f}" + (" (clipped)" if figures["clipped"] else ""),
                   f"{figures['y2_peak']:.3f}", sndr_text(reference))
        table.append(row)
        print(" ".join(f"{cell:>10}" for cell in row))

    if write:
        lines = list_table(["Level (dBFS)", "SNDR (dB)", "HD3 (dBc)", "In-band noise (V^2)", "Peak |y1| (FS)",
                            "Peak |y2| (FS)", "Ideal loop SNDR (dB)"], table)
        note = (f"Written by ``make spectra`` on commit {commit_label()}, from the nominal set and the ideal loop "
                f"with the same g, {SPECTRUM_POINTS} points after {model_run.SETTLE} settling cycles, tone bin "
                f"{tone}, seed 1.")
        write_section("spectra", [note, "", *lines])


def main():
    parser = argparse.ArgumentParser(description="SNDR attempts and long spectra on the model")
    parser.add_argument("study", choices=["attempts", "spectra"])
    parser.add_argument("--attempt", action="append", choices=["bound", "nominal", "a", "b", "c"],
                        help="rows of one attempt only (repeatable)")
    parser.add_argument("--write", action="store_true", help=f"write the table into {os.path.relpath(DOCUMENT, ROOT)}")
    options = parser.parse_args()
    if options.study == "attempts":
        run_attempts(options.attempt, options.write)
    else:
        run_spectra(options.write)


if __name__ == "__main__":
    main()
