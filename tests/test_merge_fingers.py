# Finger merge of an extracted netlist

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def devices(lines):
    """Device cards by name, each as its nodes and model and its parameters."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "XC":
            nodes = [field for field in fields[1:] if "=" not in field]
            params = dict(field.split("=") for field in fields[1:] if "=" in field)
            found[fields[0]] = (nodes, {name: float(value) for name, value in params.items()})
    return found


@pytest.fixture
def merged():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.readlines())


def test_counts(merged):
    _, counts, uneven = merged
    assert counts == {"transistors": 7, "merged": 4, "mim": 2, "capacitors": 2}
    assert uneven == []


def test_reversed_finger_swaps_junctions(merged):
    lines, _, _ = merged
    nodes, params = devices(lines)["X0"]
    assert nodes[:4] == ["out", "inp", "tail", "vss"]
    assert params["w"] == pytest.approx(6)
    assert params["l"] == pytest.approx(0.5)
    assert params["ad"] == pytest.approx(0.9 + 0.9 + 0.45)
    assert params["as"] == pytest.approx(0.45 + 0.45 + 0.45)
    assert params["pd"] == pytest.approx(4.9 + 4.9 + 2.45)
    assert params["ps"] == pytest.approx(2.45 + 2.45 + 2.45)
    assert params["nf"] == 3


def test_other_length_and_gate_stay_apart(merged):
    lines, _, _ = merged
    found = devices(lines)
    assert found["X3"][1]["w"] == pytest.approx(2)
    assert found["X4"][1]["w"] == pytest.approx(4)
    assert found["X5"][1]["w"] == pytest.approx(8)
    assert found["X5"][1]["nf"] == 2
    assert "nf" not in found["X3"][1] and "nf" not in found["X4"][1]
    assert "X1" not in found and "X2" not in found and "X6" not in found


def test_capacitors_and_mim_kept(merged):
    lines, _, _ = merged
    for name in ("X7", "X8", "C0", "C1"):
        assert any(line.startswith(name + " ") for line in lines), name
    assert "C1 inp out 2.25e-16" in lines


def test_unequal_fingers_named():
    with open(CASE) as handle:
        lines = [line.replace("w=2 l=1", "w=3 l=0.5") for line in handle]
    _, counts, uneven = merge_fingers.merge(lines)
    assert counts["merged"] == 3
    assert uneven == ["X0"]


def test_bad_line_fails(tmp_path):
    with open(CASE) as handle:
        text = handle.read()
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace("C1 inp out 2.25e-16", "R1 inp out 100"))
    (tmp_path / "out.spice").write_text("* older netlist\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_fingers.py"),
                             str(bad), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "bad.spice:14: cannot parse 'R1 inp out 100'" in result.stderr
    assert not (tmp_path / "out.spice").exists()
