# Model spectrum and SNDR plots for the datasheet

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jasclsdelta import model_run, spectrum  # noqa: E402
from jasclsdelta.bitstream import MeasurementError  # noqa: E402
from jasclsdelta.model_run import Parameters  # noqa: E402

LEVELS = (-90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1, 0)


def say(message):
    print(f"plot_model: {message}", flush=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_spectrum(parameters, folder, path):
    tone = model_run.odd_bins(model_run.POINTS, 1)[0]
    say(f"spectrum at -6 dBFS, tone bin {tone}")
    inputs = model_run.sine_input(-6.0, tone)
    bits = model_run.simulate(parameters, inputs, 0, folder)[model_run.SETTLE:]
    figures = spectrum.measure(bits, tone)
    power = spectrum.power_spectrum(bits)
    frequency = np.arange(len(power)) * spectrum.CLOCK / len(bits)

    # plot in dBFS a bin, 0 dBFS being a full-scale sine's power
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    shown = slice(1, None)
    axes.semilogx(frequency[shown], 10 * np.log10(power[shown] / 0.5 + 1e-30), linewidth=0.5, color="tab:blue")
    axes.axvspan(frequency[spectrum.FIRST_BIN], spectrum.BAND, color="tab:green", alpha=0.08)
    axes.axvline(spectrum.BAND, color="tab:green", linewidth=1.0, linestyle="--")
    axes.text(spectrum.BAND * 1.1, -25, "20 kHz", color="tab:green", fontsize=8)
    axes.set_xlim(frequency[1], spectrum.CLOCK / 2)
    axes.set_ylim(-150, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(f"Model output at -6 dBFS, {len(bits)}-point Hann FFT: SNDR {figures['sndr_db']:.1f} dB, "
                   f"HD3 {figures['hd3_dbc']:.0f} dBc", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    save(figure, path)


def plot_levels(parameters, folder, path):
    sets = (("model", parameters, "tab:blue"), ("ideal loop, same g", model_run.ideal(parameters), "tab:gray"))
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for label, chosen, colour in sets:
        levels, values = [], []
        for level in LEVELS:
            try:
                figures = model_run.sndr(chosen, folder, float(level))
            except MeasurementError as error:
                say(f"{label} at {level} dBFS: {error}")
                continue
            say(f"{label} at {level:+d} dBFS: SNDR {figures['sndr_db']:.2f} dB")
            levels.append(level)
            values.append(figures["sndr_db"])
        axes.plot(levels, values, marker="o", markersize=3, linewidth=1.0, color=colour, label=label)
    axes.plot([-6], [76], marker="x", color="tab:red", linestyle="none", label="specification, 76 dB at -6 dBFS")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(-92, 2)
    axes.set_ylim(-10, 85)
    axes.grid(True, linewidth=0.3, alpha=0.5)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title("Model SNDR against input level, 20 kHz band, OSR 64", fontsize=9)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Model spectrum and SNDR plots")
    parser.add_argument("--parameters", default=os.path.join(ROOT, "model", "parameters_tt.json"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "plot_model"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args()

    parameters = Parameters.from_json(options.parameters)
    say(f"parameters from {options.parameters}")
    plot_spectrum(parameters, options.folder, os.path.join(options.out, "model_spectrum.png"))
    plot_levels(parameters, options.folder, os.path.join(options.out, "model_sndr_level.png"))


if __name__ == "__main__":
    main()
