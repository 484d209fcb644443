# Model runner known answers

import dataclasses
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from jasclsdelta import model_run
from jasclsdelta.bitstream import MeasurementError
from jasclsdelta.model_run import ModelError, Parameters, dynamic_range, full_scale, simulate, sine_input, sndr
from jasclsdelta.sinc2 import dc_gain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def sv_defaults(name):
    """Real parameter defaults of a SystemVerilog file."""
    with open(os.path.join(ROOT, "model", name)) as handle:
        text = handle.read()
    values = {}
    for key, expression in re.findall(r"parameter real (\w+) = ([^,\n]+)", text):
        values[key.lower()] = eval(expression.replace("1.0 / ", "1.0/"))
    return values


def test_defaults_match_the_model_and_testbench():
    defaults = dataclasses.asdict(Parameters())
    for name in ("modulator.sv", "model_tb.sv"):
        values = sv_defaults(name)
        values.pop("period", None)
        assert values == pytest.approx(defaults), name


def test_json_round_trip_and_refusals(tmp_path):
    parameters = Parameters(resonator=1 / 576, swing1=1.5, noise1=2e-4)
    path = tmp_path / "parameters.json"
    parameters.to_json(path)
    assert Parameters.from_json(str(path)) == parameters
    assert Parameters.from_json(parameters.to_json()) == parameters
    assert Parameters.from_json({"swing2": 1.25}).swing2 == 1.25
    with pytest.raises(ModelError, match="unknown parameter"):
        Parameters.from_json('{"resonater": 0.002}')
    with pytest.raises(ModelError, match="not a finite number"):
        Parameters.from_json('{"noise1": "2e-4"}')
    with pytest.raises(ModelError, match="cannot read"):
        Parameters.from_json(str(tmp_path / "none.json"))
    assert issubclass(ModelError, MeasurementError)


def test_odd_bins_near_1_khz():
    assert model_run.odd_bins(65536) == (25, 27)
    assert model_run.odd_bins(262144) == (103, 101)


def test_sine_input_is_coherent_after_settling():
    x = sine_input(-6.0, 25, 4096, 1024)
    assert len(x) == 5120
    assert np.max(np.abs(x)) == pytest.approx(10 ** (-6 / 20), rel=1e-3)
    assert x[1024] == 0.0
    spectrum = np.abs(np.fft.rfft(x[1024:]))
    assert np.argmax(spectrum) == 25
    assert spectrum[24] < 1e-9 * spectrum[25]


@needs_icarus
@pytest.mark.parametrize("resonator, low, high", [(0.0, 69.0, 70.5), (1 / 600, 73.0, 74.0)])
def test_ideal_loop_at_minus_6_dbfs(tmp_path, resonator, low, high):
    # one tone moves by about 0.5 dB from bin to bin, so the figure is the mean of two
    runs = [sndr(model_run.ideal(resonator=resonator), tmp_path, -6.0, tone) for tone in (25, 27)]
    mean = float(np.mean([figures["sndr_db"] for figures in runs]))
    print(f"test_model_run: ideal loop, g = {resonator:.5f}: SNDR {mean:.2f} dB")
    assert low <= mean <= high
    for figures in runs:
        assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.1)


@needs_icarus
def test_dc_replay_gain(tmp_path):
    inputs = np.concatenate([np.full(200, 0.25), np.full(200, -0.25)])
    bits = simulate(Parameters(), inputs, 0, tmp_path)
    gain, offset = dc_gain(bits[:200], bits[200:], 0.25)
    print(f"test_model_run: DC gain {gain:.5f}, offset {offset:+.5f} FS")
    assert gain == pytest.approx(1.0, abs=0.005)


@needs_icarus
def test_dc_test_input_replaces_x(tmp_path):
    bits = simulate(Parameters(dc_test_level=-0.5), np.full(1088, 0.9), 1, tmp_path)
    assert np.sum(bits[64:]) == pytest.approx(256, abs=2)


@needs_icarus
def test_seed_and_states(tmp_path):
    parameters = Parameters(noise1=1e-2)
    inputs = np.zeros(2000)
    first, states = simulate(parameters, inputs, 0, tmp_path, seed=1, states=True)
    again = simulate(parameters, inputs, 0, tmp_path, seed=1)
    other = simulate(parameters, inputs, 0, tmp_path, seed=2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert states.shape == (2000, 2)
    assert states[0] == pytest.approx([-0.5, -0.5], abs=0.05)


@needs_icarus
def test_clipped_states_are_seen(tmp_path):
    figures = sndr(Parameters(swing1=1.0), tmp_path, -6.0, points=16384, states=True)
    assert figures["clipped"] and figures["y1_peak"] == pytest.approx(1.0)
    assert not sndr(Parameters(), tmp_path, -6.0, points=16384, states=True)["clipped"]


@needs_icarus
def test_dynamic_range_is_power_over_floor(tmp_path):
    figures = dynamic_range(Parameters(), tmp_path, seeds=(1,), bins=(7,), full_scale_level=-2.0,
                            points=16384, report=print)
    assert figures["full_scale_v2"] == pytest.approx(0.32 * 10 ** -0.2)
    assert figures["dr_db"] == pytest.approx(10 * math.log10(figures["full_scale_v2"] / figures["floor_v2"]))
    assert len(figures["draws"]) == 1


@pytest.mark.parametrize("edge", [-0.5, -2.5, -4.5, -5.5])
def test_full_scale_search_finds_the_highest_held_level(monkeypatch, edge):
    tried = []

    def fake(parameters, folder, level, **options):
        tried.append(level)
        signal = level if level <= edge else level - 2.0
        return {"level_dbfs": level, "signal_dbfs": signal, "sndr_db": 70.0, "clipped": False,
                "y1_peak": 1.0, "y2_peak": 1.0}

    monkeypatch.setattr(model_run, "sndr", fake)
    level, figures = full_scale(Parameters(), "unused", report=lambda message: None)
    assert level == math.floor(edge)
    assert figures["level_dbfs"] == level
    assert len(tried) <= 5


def test_full_scale_takes_zero_dbfs_when_held_at_the_swing_limit(monkeypatch):
    tried = []

    def fake(parameters, folder, level, **options):
        tried.append(level)
        return {"level_dbfs": level, "signal_dbfs": level - 0.04, "sndr_db": 43.0, "clipped": level == 0.0,
                "y1_peak": 1.8, "y2_peak": 2.5}

    monkeypatch.setattr(model_run, "sndr", fake)
    level, figures = full_scale(Parameters(), "unused", report=lambda message: None)
    assert level == 0.0
    assert tried == [-6.0, 0.0]


def test_full_scale_refuses_a_lost_reference(monkeypatch):
    monkeypatch.setattr(model_run, "sndr", lambda *arguments, **options: {
        "level_dbfs": -6.0, "signal_dbfs": -7.0, "sndr_db": 70.0, "clipped": False, "y1_peak": 1.5,
        "y2_peak": 1.0})
    with pytest.raises(ModelError, match="does not hold -6"):
        full_scale(Parameters(), "unused", report=lambda message: None)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog is not on PATH"):
        simulate(Parameters(), np.zeros(10), 0, tmp_path)


@needs_icarus
def test_failed_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "SOURCES", [str(tmp_path / "missing.sv")])
    with pytest.raises(ModelError, match="iverilog failed"):
        simulate(Parameters(), np.zeros(10), 0, tmp_path)


@needs_icarus
def test_short_output_fails(tmp_path, monkeypatch):
    # a vvp that writes one bit whatever the input
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    fake = tools / "vvp"
    fake.write_text('#!/bin/sh\nfor a; do case "$a" in +output=*) echo 1 > "${a#+output=}";; esac; done\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ModelError, match="wrote 1 bits for 10 input cycles"):
        simulate(Parameters(), np.zeros(10), 0, tmp_path / "run")


@needs_icarus
@pytest.mark.parametrize("name", ["model_input_garbled.txt", "model_input_text.txt"])
def test_garbled_input_line_stops_the_testbench(tmp_path, name):
    program = str(tmp_path / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program, *model_run.SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", program, f"+input={os.path.join(CASES, name)}",
                             f"+output={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 12 is not a level and a bit" in result.stdout + result.stderr


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ModelError, match="not finite"):
        simulate(Parameters(), np.array([0.0, math.inf]), 0, tmp_path)
    with pytest.raises(ModelError, match="dc_test"):
        simulate(Parameters(), np.zeros(4), [0, 1, 2, 0], tmp_path)
