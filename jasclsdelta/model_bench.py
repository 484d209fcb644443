# Model bench at one corner

import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from jasclsdelta import dc_post
from jasclsdelta.bitstream import MeasurementError
from jasclsdelta.model_run import Parameters, run_all, simulate
from jasclsdelta.sinc2 import dc_gain, resolution, weights

FULL_SCALE = 0.8
OSR = 64
BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITANCE = 1e-12
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

BLOCKS_DECK = "benches/model_blocks.spice"
NOISE_DECK = "benches/model_noise.spice"
DC_DECK = "benches/modulator_dc.spice"
SCHEMATIC_CELLS = ["sampling_branch", "comparator", "clockgen", "ota", "cls_feedback"]

# transistor DC run, which the model replays
RAMP_CYCLES = 8
SETTLE_CYCLES = 20
LEVEL_CYCLES = SETTLE_CYCLES + len(weights())
LEVEL = 0.25

# Shorten the modulator_dc bench's sequence and loosen its truncation error, to keep the model
# bench within 7 CPU-minutes a corner. The OTA's output common mode settles within 12 cycles of
# the first clock edge in the ota_loop bench, so 20 settling cycles a level do. trtol=30 cuts the
# Newton iterations by 16 % at ss_cold, the slowest corner. A step limit above 3 ns or trtol=35
# moved decisions or the DC gain.
DC_CHANGES = [
    (".param tswitch={(ramp+200)*period} tstop={(ramp+400.5)*period}",
     f".param tswitch={{(ramp+{LEVEL_CYCLES})*period}} tstop={{(ramp+{2 * LEVEL_CYCLES}.5)*period}}"),
    (".csparam tfrom={(ramp+40.25)*period}", f".csparam tfrom={{(ramp+{SETTLE_CYCLES}.25)*period}}"),
    (".option klu method=gear trtol=25 bypass=1", ".option klu method=gear trtol=30 bypass=1"),
]


def cpu_seconds():
    """CPU time of this script and every simulation that it has finished."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def log(message):
    print(f"model: {message}", flush=True)


def write_deck(root, folder, name, body, netlist=True, replace=()):
    """A deck from a bench body: its title, the corner's header, the cells, then the body.

    replace holds (old, new) pairs of whole lines, each of which must occur once in the body.
    """
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.path.join(root, body)) as handle:
        title, rest = handle.read().split("\n", 1)
    for old, new in replace:
        found = rest.split("\n").count(old)
        if found != 1:
            raise MeasurementError(f"{body} holds the line '{old}' {found} times, not once")
        rest = "\n".join(new if line == old else line for line in rest.split("\n"))
    lines = [title, f'.include "{header}"']
    if netlist:
        lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    lines += [f'.include "{os.path.join(root, "circuit", cell + ".spice")}"' for cell in SCHEMATIC_CELLS]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + rest.replace("$ROOT", root))
    return path


def run_spice(deck, folder, names):
    """Run ngspice on a deck and return the named figures that it printed."""
    log_path = deck[:-len(".spice")] + ".log"
    log(f"ngspice {os.path.basename(deck)}")
    with open(log_path, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    log(f"{os.path.basename(deck)} done, {cpu_seconds():.1f} CPU-seconds so far")
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code} on {deck}, see {log_path}")
    for marker in ("Error", "error:", "Simulation interrupted", "aborted"):
        if marker in text:
            raise MeasurementError(f"ngspice reported '{marker}' on {deck}, see {log_path}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasurementError(f"{deck} printed no value for {', '.join(missing)}, see {log_path}")
    return figures


def block_parameters(blocks, noise, temperature):
    """Model parameters in full-scale units from the block runs."""
    kelvin = temperature + 273.15
    gain = noise["noise_gain"]
    if not 0.2 < gain < 1.0:
        raise MeasurementError(f"gain from the references to the output is {gain:.3f}, not near 0.5")

    # Noise of the voltage across Cf, whose charge the integrator keeps, referred to the input
    # through the gain from the references. The wideband part is sampled once a cycle and folds
    # into the band, the in-band part (the OTA's flicker noise) lies there as it is, and the
    # model draws white noise with the same in-band power.
    wide = (noise["output_noise_wide"] / gain) ** 2
    band = (noise["output_noise_band"] / gain) ** 2
    # phase 1 sampling on Cs, both sides: 2kT/Cs differential
    sampling = 2 * BOLTZMANN * kelvin / SAMPLING_CAPACITANCE
    first_variance = sampling + wide + OSR * band
    second_variance = 2 * sampling

    swing = abs(blocks["swing"]) / FULL_SCALE
    parameters = Parameters(
        coefficient1=blocks["coefficient"],
        coefficient2=blocks["coefficient"],
        resonator=blocks["g"],
        leak1_small=blocks["alpha_small"],
        leak1_large=blocks["alpha_large"],
        leak2_small=blocks["alpha_second"],
        leak2_large=blocks["alpha_second"],
        state_small=abs(blocks["state_small"]) / FULL_SCALE,
        state_large=abs(blocks["state_large"]) / FULL_SCALE,
        swing1=swing,
        swing2=swing,
        noise1=math.sqrt(first_variance) / FULL_SCALE,
        noise2=math.sqrt(second_variance) / FULL_SCALE,
    )
    estimates = {
        "noise_sampling_v2": sampling,
        "noise_ota_wide_v2": wide,
        "noise_ota_band_v2": band,
        "noise_in_band_v2": first_variance / OSR,
    }
    return parameters, estimates


def replay_inputs():
    """Input of each model cycle in the transistor DC run's sequence, after the supply ramp."""
    return np.concatenate([np.full(LEVEL_CYCLES, LEVEL), np.full(LEVEL_CYCLES, -LEVEL)])


def first_difference(model_bits, transistor_bits):
    """First cycle at which two bitstreams differ, or their common length."""
    length = min(len(model_bits), len(transistor_bits))
    differ = np.nonzero(np.asarray(model_bits[:length]) != np.asarray(transistor_bits[:length]))[0]
    return int(differ[0]) if len(differ) else length


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model: error: run this through signoff (SIGNOFF_DIR, _HEADER and _NETLIST unset)", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V, {temperature} C, in {folder}")

    try:
        # block runs
        blocks = run_spice(write_deck(root, folder, "blocks.spice", BLOCKS_DECK), folder,
                           ["alpha_large", "alpha_small", "alpha_second", "state_large", "state_small",
                            "swing", "coefficient", "g"])
        noise = run_spice(write_deck(root, folder, "noise.spice", NOISE_DECK, netlist=False), folder,
                          ["noise_gain", "output_noise_band", "output_noise_wide", "ota_input_noise_band"])
        parameters, estimates = block_parameters(blocks, noise, temperature)
        for name in ("alpha_large", "alpha_small", "alpha_second", "state_large", "state_small",
                     "swing_start", "swing", "coefficient", "g"):
            if name in blocks:
                print(f"block_{name} = {blocks[name]:.6g}")
        for name, value in estimates.items():
            print(f"{name} = {value:.4g}")
        print(f"noise_ota_input_band_v2 = {noise['ota_input_noise_band'] ** 2:.4g}")
        parameters.to_json(os.path.join(folder, "model_parameters.json"))
        log(f"parameters: {parameters}")

        # transistor DC run and its replay on the model
        run_spice(write_deck(root, folder, "modulator_dc.spice", DC_DECK, replace=DC_CHANGES),
                  folder, ["power_mw"])
        positive, negative, high, low, unstable = dc_post.level_runs(
            os.path.join(folder, "modulator_dc.txt"), vdd, SETTLE_CYCLES)
        transistor_gain, transistor_offset = dc_gain(positive, negative, (high - low) / 2, SETTLE_CYCLES)
        model_bits = simulate(parameters, replay_inputs(), 0, os.path.join(folder, "replay"), name="replay")
        model_gain, model_offset = dc_gain(model_bits[:LEVEL_CYCLES], model_bits[LEVEL_CYCLES:], LEVEL,
                                           SETTLE_CYCLES)
        transistor_bits = np.concatenate([positive[:LEVEL_CYCLES], negative[:LEVEL_CYCLES]])
        print(f"transistor_dc_gain = {transistor_gain:.6f}")
        print(f"transistor_unstable_cycles = {unstable}")
        print(f"model_dc_gain = {model_gain:.6f}")
        print(f"replay_first_difference_cycle = {first_difference(model_bits, transistor_bits)}")
        print(f"dc_gain_step_pct = {resolution() / (high - low) * 100:.4f}")
        print(f"dc_gain_difference_pct = {abs(model_gain - transistor_gain) * 100:.4f}")

        # spectra on the model
        figures = run_all(parameters, os.path.join(folder, "spectra"), report=log)
        for draw in figures["dr_draws"]:
            log(f"dynamic range draw, seed {draw['seed']}, bin {draw['tone_bin']}: floor {draw['noise_v2']:.3e} V^2")
        print(f"sndr_db = {figures['sndr_db']:.2f}")
        print(f"hd3_dbc = {figures['hd3_dbc']:.2f}")
        print(f"ideal_sndr_db = {figures['ideal_sndr_db']:.2f}")
        print(f"inband_noise_v2 = {figures['noise_v2']:.4g}")
        print(f"full_scale_dbfs = {figures['full_scale_dbfs']:.0f}")
        print(f"dr_floor_v2 = {figures['dr_floor_v2']:.4g}")
        print(f"dr_db = {figures['dr_db']:.2f}")
        floors = np.array([draw["noise_v2"] for draw in figures["dr_draws"]])
        spread = floors.std(ddof=1) / np.sqrt(len(floors)) / floors.mean()
        print(f"dr_standard_error_db = {10 * math.log10(1 + spread):.2f}")
    except (MeasurementError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
