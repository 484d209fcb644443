# Modulator netlist wiring

import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cards(path):
    """SPICE cards of a file with continuation lines joined and comments dropped."""
    joined = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].rstrip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return [card.split() for card in joined]


def subckt_ports(path, name):
    for card in cards(path):
        if card[0].lower() == ".subckt" and card[1] == name:
            return [field for field in card[2:] if "=" not in field]
    raise AssertionError(f"no subcircuit {name} in {path}")


def instance(path, name):
    """Port map of one instance line, by the subcircuit's own port names."""
    for card in cards(path):
        if card[0] == name:
            subckt = card[-1]
            ports = subckt_ports(os.path.join(ROOT, "circuit", f"{subckt}.spice"), subckt)
            nets = card[1:-1]
            assert len(nets) == len(ports), f"{name} has {len(nets)} nets for {len(ports)} ports"
            return dict(zip(ports, nets))
    raise AssertionError(f"no instance {name} in {path}")


@pytest.fixture(scope="module")
def modulator():
    return os.path.join(ROOT, "circuit", "modulator.spice")


def test_resonator_is_crossed_from_the_second_integrator(modulator):
    first = instance(modulator, "xint1")
    second = instance(modulator, "xint2")
    assert first["resp"] == second["outn"]
    assert first["resn"] == second["outp"]


def test_second_integrator_has_no_resonator_or_test_input(modulator):
    second = instance(modulator, "xint2")
    assert second["resp"] == second["resn"] == second["vcm"]
    assert second["tst"] == second["vss"]
    assert second["tstb"] == second["vdd"]
    assert second["smp"] == instance(modulator, "xclk")["p1d"]


def test_loop_feeds_forward_in_phase(modulator):
    first = instance(modulator, "xint1")
    second = instance(modulator, "xint2")
    quantizer = instance(modulator, "xcmp")
    assert (second["inp"], second["inn"]) == (first["outp"], first["outn"])
    assert (quantizer["inp"], quantizer["inn"]) == (second["outp"], second["outn"])
    assert quantizer["q"] != instance(modulator, "xclk")["q"]


def device(path, name):
    """Drain, gate, source and body of one MOSFET instance."""
    for card in cards(path):
        if card[0] == name:
            return card[1:5]
    raise AssertionError(f"no device {name} in {path}")


def test_dac_and_dout_share_one_held_bit(modulator):
    decision = instance(modulator, "xcmp")["q"]
    clock = instance(modulator, "xclk")
    held = clock["q"]
    for name, gate in [("xholdn", clock["p1"]), ("xholdp", clock["p1b"])]:
        drain, control, source, _ = device(modulator, name)
        assert {drain, source} == {decision, held}
        assert control == gate
    assert device(modulator, "xo1n")[1] == device(modulator, "xo1p")[1] == held
    # nothing else may drive the held node, or it would no longer be a plain sampled node
    drivers = [card[0] for card in cards(modulator)
               if card[0].startswith("x") and len(card) > 5 and held in (card[1], card[3])]
    assert sorted(drivers) == ["xholdn", "xholdp"]
