# Model bench deck writer

import os

import pytest

from jasclsdelta.bitstream import MeasurementError
from jasclsdelta.model_bench import DC_CHANGES, DC_DECK, LEVEL_CYCLES, replay_inputs, write_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def body(folder, text):
    path = folder / "body.spice"
    path.write_text("Title\n" + text)
    return str(path)


def test_dc_deck_takes_every_change(corner):
    path = write_deck(ROOT, str(corner), "dc.spice", DC_DECK, replace=DC_CHANGES)
    lines = open(path).read().splitlines()
    for old, new in DC_CHANGES:
        assert lines.count(new) == 1
        assert old not in lines
    assert lines[0] == open(os.path.join(ROOT, DC_DECK)).readline().rstrip("\n")


def test_dc_deck_switches_after_one_level():
    # the input steps at the end of the first level, and the run ends half a cycle after the second
    switch, stop = DC_CHANGES[0][1].split()[1:]
    assert switch == f"tswitch={{(ramp+{LEVEL_CYCLES})*period}}"
    assert stop == f"tstop={{(ramp+{2 * LEVEL_CYCLES}.5)*period}}"


def test_replay_is_one_level_then_the_other():
    inputs = replay_inputs()
    assert len(inputs) == 2 * LEVEL_CYCLES
    assert set(inputs[:LEVEL_CYCLES]) == {0.25} and set(inputs[LEVEL_CYCLES:]) == {-0.25}


def test_missing_line_fails(corner):
    deck = body(corner, ".option klu method=gear trtol=7\n.end\n")
    with pytest.raises(MeasurementError, match="0 times"):
        write_deck(ROOT, str(corner), "dc.spice", deck, replace=DC_CHANGES[2:])


def test_repeated_line_fails(corner):
    deck = body(corner, f"{DC_CHANGES[2][0]}\n{DC_CHANGES[2][0]}\n.end\n")
    with pytest.raises(MeasurementError, match="2 times"):
        write_deck(ROOT, str(corner), "dc.spice", deck, replace=DC_CHANGES[2:])


def test_deck_without_changes_is_the_body(corner):
    deck = body(corner, ".param max_step=3n\n.end\n")
    lines = open(write_deck(ROOT, str(corner), "plain.spice", deck)).read().splitlines()
    assert lines[0] == "Title"
    assert lines[-2:] == [".param max_step=3n", ".end"]
