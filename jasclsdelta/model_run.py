# Modulator model runs in Icarus

import argparse
import dataclasses
import json
import math
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from jasclsdelta import spectrum
from jasclsdelta.bitstream import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "modulator.sv"), os.path.join(ROOT, "model", "model_tb.sv")]
POINTS = 65536
SETTLE = 1024
FULL_SCALE_POWER = 0.5 * spectrum.FULL_SCALE ** 2
FULL_SCALE_LEVELS = (0.0, -1.0, -2.0, -3.0, -4.0, -5.0, -6.0)
UNCLIPPED = 1.0e9
TRACKING_DB = 0.5


class ModelError(MeasurementError):
    """A model run that could not be made or gave no usable output."""


@dataclass
class Parameters:
    """Model parameters in FS units (0.8 V differential), named as in modulator_model."""

    coefficient1: float = 0.5
    coefficient2: float = 0.5
    resonator: float = 1.0 / 650.0
    leak1_small: float = 0.0
    leak1_large: float = 0.0
    leak2_small: float = 0.0
    leak2_large: float = 0.0
    state_small: float = 0.25
    state_large: float = 1.375
    swing1: float = 2.0
    swing2: float = 2.0
    noise1: float = 0.0
    noise2: float = 0.0
    dc_test_level: float = 0.5
    offset: float = 0.0
    hysteresis: float = 0.0

    def to_json(self, path=None):
        """JSON text of the parameters, also written to path if one is given."""
        text = json.dumps(dataclasses.asdict(self), indent=2) + "\n"
        if path is not None:
            with open(path, "w") as handle:
                handle.write(text)
        return text

    @classmethod
    def from_json(cls, source):
        """Parameters from JSON text, a dict or a JSON file; missing fields keep their defaults."""
        if isinstance(source, dict):
            values = source
        else:
            text = str(source)
            if not text.lstrip().startswith("{"):
                try:
                    with open(text) as handle:
                        text = handle.read()
                except OSError as error:
                    raise ModelError(f"cannot read parameters {source}: {error.strerror}") from error
            try:
                values = json.loads(text)
            except json.JSONDecodeError as error:
                raise ModelError(f"parameters are not JSON: {error}") from error
        if not isinstance(values, dict):
            raise ModelError("parameters must be a JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameter(s): {', '.join(unknown)}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value!r}, not a finite number")
        return cls(**{name: float(value) for name, value in values.items()})

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def overrides(self):
        """iverilog -P options for every parameter."""
        options = []
        for field in dataclasses.fields(self):
            value = float(getattr(self, field.name))
            if not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not finite")
            options.append(f"-Pmodel_tb.{field.name.upper()}={value!r}")
        return options


def ideal(parameters=None, resonator=None):
    """The specified loop without leakage, noise or clipping, g from the parameters unless given."""
    if resonator is None:
        resonator = (parameters or Parameters()).resonator
    return Parameters(resonator=resonator, swing1=UNCLIPPED, swing2=UNCLIPPED)


def progress(message):
    print(f"model_run: {message}", flush=True)


def cpu_seconds():
    """CPU time of this process and its finished children."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH; install Icarus Verilog (scripts/install)")
    return path


def simulate(parameters, inputs, dc_test, folder, seed=1, states=False, name="model"):
    """Run the model once, one clock per input value, and return its bits.

    inputs is x in FS each cycle and dc_test a 0/1 bit each cycle (or one bit for
    all). The run's files are written in folder under the given name, so one folder
    runs one simulation of a name at a time. With states=True the states y1 and y2
    after each clock are returned as well, as an array of two columns.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0:
        raise ModelError("inputs must be a non-empty sequence of levels")
    if not np.all(np.isfinite(inputs)):
        raise ModelError("inputs hold values that are not finite")
    dc_test = np.broadcast_to(np.asarray(dc_test, dtype=int), inputs.shape)
    if not np.all((dc_test == 0) | (dc_test == 1)):
        raise ModelError("dc_test holds values other than 0 and 1")
    if int(seed) != seed or seed < 1:
        raise ModelError(f"seed must be a positive whole number, not {seed}")

    # write the input table
    os.makedirs(folder, exist_ok=True)
    input_path = os.path.join(folder, f"{name}_input.txt")
    output_path = os.path.join(folder, f"{name}_output.txt")
    states_path = os.path.join(folder, f"{name}_states.txt")
    program = os.path.join(folder, f"{name}_tb.vvp")
    for path in (output_path, states_path, program):
        if os.path.exists(path):
            os.remove(path)
    with open(input_path, "w") as handle:
        handle.write("".join(f"{level:.12e} {bit}\n" for level, bit in zip(inputs.tolist(), dc_test.tolist())))

    # compile with the parameters, then run
    command = [tool("iverilog"), "-g2012", "-o", program, *parameters.overrides(),
               f"-Pmodel_tb.SEED={int(seed)}", *SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed ({result.returncode}): {(result.stderr or result.stdout).strip()}")
    command = [tool("vvp"), "-n", program, f"+input={input_path}", f"+output={output_path}"]
    if states:
        command.append(f"+states={states_path}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise ModelError(f"vvp failed ({result.returncode}): {(result.stdout + result.stderr).strip()}")

    # read and check the output
    bits = spectrum.read_bits(output_path)
    if len(bits) != len(inputs):
        raise ModelError(f"the model wrote {len(bits)} bits for {len(inputs)} input cycles")
    if not states:
        return bits
    try:
        table = np.loadtxt(states_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the states in {states_path}: {error}") from error
    if table.shape != (len(inputs), 2) or not np.all(np.isfinite(table)):
        raise ModelError(f"the states table {states_path} has shape {table.shape}, expected ({len(inputs)}, 2)")
    return bits, table


def odd_bins(points=POINTS, count=2, frequency=1e3, clock=spectrum.CLOCK):
    """The count odd FFT bins nearest frequency, nearest first."""
    centre = frequency * points / clock
    candidates = range(1, int(centre) + 4 * count + 2, 2)
    return tuple(sorted(candidates, key=lambda candidate: (abs(candidate - centre), candidate))[:count])


def sine_input(level_dbfs=-6.0, tone_bin=None, points=POINTS, settle=SETTLE, phase=0.0):
    """x for every cycle of a coherent sine, settle cycles ahead of the points analysed.

    0 dBFS is an amplitude of 1 FS. The analysed points hold exactly tone_bin periods
    (by default on the odd bin nearest 1 kHz), and the sine runs on through the
    settling cycles ahead of them.
    """
    if tone_bin is None:
        tone_bin = odd_bins(points, 1)[0]
    amplitude = 10.0 ** (level_dbfs / 20.0)
    cycle = np.arange(settle + points) - settle
    return amplitude * np.sin(2.0 * np.pi * tone_bin * cycle / points + phase)


def sndr(parameters, folder, level_dbfs=-6.0, tone_bin=None, points=POINTS, settle=SETTLE,
         seed=1, phase=0.0, states=False, name="model"):
    """SNDR, HD3 and in-band noise of the model for one sine.

    Returns the figures of spectrum.measure with the in-band noise power as noise_v2
    (differential, FS = 0.8 V) and, with states=True, the largest |y1| and |y2| and
    whether either state reached its swing limit.
    """
    if tone_bin is None:
        tone_bin = odd_bins(points, 1)[0]
    inputs = sine_input(level_dbfs, tone_bin, points, settle, phase)
    run = simulate(parameters, inputs, 0, folder, seed=seed, states=states, name=name)
    bits = run[0] if states else run
    figures = spectrum.measure(bits[settle:], tone_bin)
    figures["level_dbfs"] = level_dbfs
    if states:
        peaks = np.max(np.abs(run[1]), axis=0)
        figures["y1_peak"], figures["y2_peak"] = float(peaks[0]), float(peaks[1])
        figures["clipped"] = bool(peaks[0] >= parameters.swing1 or peaks[1] >= parameters.swing2)
    return figures


def full_scale(parameters, folder, levels=FULL_SCALE_LEVELS, reference=None, points=POINTS,
               settle=SETTLE, report=progress, tracking_db=TRACKING_DB):
    """Largest listed level that the loop holds stable, and its figures.

    A level is held when the tone at the output lies within tracking_db of the input's
    level, so the loop still follows its input. Its integrators may reach their swing
    limit there, which is how the circuit bounds them, and the peaks are reported.
    reference holds the figures of a -6 dBFS run with states, made here if not given,
    and -6 dBFS must be held. The list is searched by halving, on the assumption that
    every level below a held one is held too, which takes three runs for the seven
    levels from 0 to -6 dBFS, or one when 0 dBFS is held.
    """
    if reference is None:
        reference = sndr(parameters, folder, -6.0, points=points, settle=settle, states=True)
    levels = sorted(levels)
    if reference["level_dbfs"] not in levels:
        raise ModelError(f"the levels {levels} do not hold the reference level {reference['level_dbfs']}")
    tried = {}

    def held(level):
        if level == reference["level_dbfs"]:
            figures = reference
        else:
            try:
                figures = sndr(parameters, folder, level, points=points, settle=settle, states=True)
            except MeasurementError as error:
                report(f"{level:+.0f} dBFS: not held ({error})")
                tried[level] = None
                return False
        good = abs(figures["signal_dbfs"] - level) <= tracking_db
        report(f"{level:+.0f} dBFS: tone at {figures['signal_dbfs']:+.2f} dBFS, SNDR {figures['sndr_db']:.2f} dB, "
               f"peaks y1 {figures['y1_peak']:.3f} y2 {figures['y2_peak']:.3f} FS"
               f"{', at the swing limit' if figures['clipped'] else ''}, {'held' if good else 'not held'}")
        tried[level] = figures if good else None
        return good

    # try full scale first, then halve between the highest held and the lowest lost index
    low = levels.index(reference["level_dbfs"])
    if not held(levels[low]):
        raise ModelError(f"the loop does not hold {levels[low]:+.0f} dBFS")
    if held(levels[-1]):
        return levels[-1], tried[levels[-1]]
    high = len(levels) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if held(levels[middle]):
            low = middle
        else:
            high = middle
    return levels[low], tried[levels[low]]


def dynamic_range(parameters, folder, seeds=(1, 2, 3, 4), bins=None, level_dbfs=-60.0,
                  full_scale_level=None, reference=None, points=POINTS, settle=SETTLE,
                  report=progress):
    """Full-scale sine power over the in-band noise at level_dbfs, averaged over seeds and bins.

    The full-scale power is that of a sine at the largest level that the loop holds (see
    full_scale), 0.32 V^2 at 0 dBFS. Every draw is one seed and one tone bin. A seed sets the noise
    generators and turns the sine's starting phase by 45 degrees a step, so that the
    draws differ on a noiseless loop as well. The noise of a draw leaves out the
    tone's five bins, as in spectrum.measure.
    """
    if bins is None:
        bins = odd_bins(points, 2)
    if full_scale_level is None:
        full_scale_level, _ = full_scale(parameters, folder, reference=reference, points=points,
                                         settle=settle, report=report)
    draws = []
    for seed in seeds:
        for tone in bins:
            figures = sndr(parameters, folder, level_dbfs, tone, points, settle, seed=seed,
                           phase=(seed - 1) * math.pi / 4.0)
            draws.append({"seed": seed, "tone_bin": tone, "noise_v2": figures["noise_v2"]})
            report(f"draw seed {seed} bin {tone}: floor {figures['noise_v2']:.3e} V^2")
    floor = float(np.mean([draw["noise_v2"] for draw in draws]))
    power = FULL_SCALE_POWER * 10.0 ** (full_scale_level / 10.0)
    return {
        "dr_db": 10.0 * math.log10(power / floor),
        "floor_v2": floor,
        "draws": draws,
        "full_scale_dbfs": full_scale_level,
        "full_scale_v2": power,
    }


def ideal_sndr(folder, parameters=None, resonator=None, level_dbfs=-6.0, tone_bin=None,
               points=POINTS, settle=SETTLE):
    """SNDR of the ideal loop (see ideal) under the same sine as sndr."""
    return sndr(ideal(parameters, resonator), folder, level_dbfs, tone_bin, points, settle, name="ideal")


def run_all(parameters, folder, report=progress):
    """Every model figure of one parameter set."""
    start = cpu_seconds()
    report(f"SNDR and HD3 at -6 dBFS in {folder}")
    main = sndr(parameters, folder, -6.0, states=True)
    report(f"SNDR {main['sndr_db']:.2f} dB, HD3 {main['hd3_dbc']:.1f} dBc, noise {main['noise_v2']:.3e} V^2")

    report("full-scale level")
    level, _ = full_scale(parameters, folder, reference=main, report=report)
    report(f"dynamic range at -60 dBFS, full scale {level:+.0f} dBFS")
    range_figures = dynamic_range(parameters, folder, full_scale_level=level, report=report)

    report("ideal loop")
    reference = ideal_sndr(folder, parameters)
    used = cpu_seconds() - start
    report(f"{used:.1f} CPU-seconds")
    return {
        "sndr_db": main["sndr_db"],
        "hd3_dbc": main["hd3_dbc"],
        "tone_bin": main["tone_bin"],
        "noise_v2": main["noise_v2"],
        "dr_db": range_figures["dr_db"],
        "dr_floor_v2": range_figures["floor_v2"],
        "dr_draws": range_figures["draws"],
        "full_scale_dbfs": level,
        "ideal_sndr_db": reference["sndr_db"],
        "cpu_seconds": used,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m jasclsdelta.model_run",
                                     description="Model SNDR, HD3 and DR for one parameter set")
    parser.add_argument("--parameters", help="parameters JSON file (defaults if left out)")
    parser.add_argument("--folder", default="build/model_run", help="run folder")
    options = parser.parse_args(arguments)

    try:
        parameters = Parameters.from_json(options.parameters) if options.parameters else Parameters()
        progress(f"parameters {json.dumps(dataclasses.asdict(parameters))}")
        figures = run_all(parameters, options.folder)
    except MeasurementError as error:
        print(f"model_run: error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.2f}")
    print(f"dr_db = {figures['dr_db']:.3f}")
    print(f"ideal_sndr_db = {figures['ideal_sndr_db']:.3f}")
    print(f"inband_noise_v2 = {figures['noise_v2']:.4e}")
    print(f"dr_floor_v2 = {figures['dr_floor_v2']:.4e}")
    print(f"full_scale_dbfs = {figures['full_scale_dbfs']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
