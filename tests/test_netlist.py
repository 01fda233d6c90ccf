"""Netlist reader tests"""

from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.netlist import parse_netlist, read_netlist
from zone_knit.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
RULES = load_rules(ROOT / "rules" / "sky130.rules")

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

INVERTER = """* inverter
.subckt INV {ports}
XP0 Y A VPWR VPB {pfet} w={pw} l=0.15 {extra}
XN0 Y A VGND {body} {nfet} w={nw} l=0.15
{card}
.ends
"""


def inverter(**changes) -> str:
    fields = dict(ports="A Y VGND VNB VPB VPWR", pfet=PFET, nfet=NFET, pw="0.42", nw="0.42",
                  body="VNB", extra="", card="")
    fields.update(changes)
    return INVERTER.format(**fields)


def refused_file(name: str, *words: str) -> str:
    """Read a case that must fail on the line marked "$ refused", and return the message."""
    path = CASES / name
    marked = [number for number, line in enumerate(path.read_text().splitlines(), 1)
              if "$ refused" in line]
    assert len(marked) == 1, f"{name} must mark exactly one line"
    with pytest.raises(BuildError) as caught:
        read_netlist(path, RULES)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}:{marked[0]}: ")
    for word in words:
        assert word in message
    return message


def refused_text(text: str, line: int, *words: str) -> str:
    with pytest.raises(BuildError) as caught:
        parse_netlist(text, "inline.spice", RULES)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"inline.spice:{line}: ")
    for word in words:
        assert word in message
    return message


# good netlist

def test_nand2_ports_and_devices():
    path = CASES / "nand2.spice"
    circuit = read_netlist(path, RULES)
    print(circuit)
    assert circuit.name == "NAND2_X1"
    assert circuit.path == str(path)
    assert [(port.name, port.direction) for port in circuit.ports] == [
        ("A", "input"), ("B", "input"), ("Y", "output"), ("VGND", "ground"),
        ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "power")]

    found = [(device.name, device.kind, device.model, device.drain, device.gate,
              device.source, device.body, device.w, device.l, device.line)
             for device in circuit.devices]
    assert found == [
        ("XP0", "p", PFET, "Y", "A", "VPWR", "VPB", 0.42, 0.15, 7),
        ("XP1", "p", PFET, "Y", "B", "VPWR", "VPB", 0.42, 0.15, 8),
        ("XN0", "n", NFET, "Y", "A", "net1", "VNB", 0.84, 0.15, 11),
        ("MN1", "n", NFET, "net1", "B", "VGND", "VNB", 0.84, 0.15, 13)]


def test_nfet_at_the_minimum_is_accepted():
    circuit = read_netlist(CASES / "nfet_036.spice", RULES)
    assert circuit.devices[1].w == 0.36


def test_pfet_at_the_minimum_is_accepted():
    circuit = parse_netlist(inverter(pw="0.42"), "inline.spice", RULES)
    assert circuit.devices[0].w == 0.42


def test_cell_without_devices():
    circuit = parse_netlist(".subckt FILL VGND VNB VPB VPWR\n.ends\n", "fill.spice", RULES)
    assert circuit.devices == []
    assert [port.direction for port in circuit.ports] == ["ground", "pwell", "nwell", "power"]


# nfet naming by width

@pytest.mark.parametrize("given", [NFET, SPECIAL_NFET])
@pytest.mark.parametrize("width, expected", [
    ("0.36", SPECIAL_NFET), ("0.415", SPECIAL_NFET), ("0.42", NFET)])
def test_nfet_named_by_width(given, width, expected):
    circuit = parse_netlist(inverter(nfet=given, nw=width), "inline.spice", RULES)
    nfet = circuit.devices[1]
    print(f"{given} w={width} -> {nfet.model}")
    assert nfet.kind == "n"
    assert nfet.model == expected


# refusals from case files

def test_unknown_model():
    refused_file("unknown_model.spice", "XN0", "sky130_fd_pr__nfet_01v8_lvt")


def test_length_016():
    refused_file("length_016.spice", "XP0", "0.16", "0.15")


def test_nfet_0355():
    refused_file("nfet_0355.spice", "XN0", "0.355", "0.36")


def test_pfet_0415():
    refused_file("pfet_0415.spice", "XP0", "0.415", "0.42")


def test_floating_gate():
    refused_file("floating_gate.spice", "XP1", "B", "floating")


def test_missing_vpwr():
    refused_file("missing_vpwr.spice", "VPWR")


def test_missing_vnb():
    refused_file("missing_vnb.spice", "VNB", "nfet")


def test_short_device_line():
    refused_file("short_device.spice", "XN0", "too few fields")


def test_width_not_a_number():
    refused_file("width_not_number.spice", "XN0", "'wn'", "not a number")


def test_missing_ends():
    refused_file("missing_ends.spice", "INV", ".ends")


def test_two_subckts():
    refused_file("two_subckts.spice", "second .subckt")


# refusals from inline netlists

def test_width_off_grid():
    refused_text(inverter(nw="0.423"), 4, "XN0", "grid")


def test_body_on_the_wrong_net():
    refused_text(inverter(body="VGND"), 4, "XN0", "VGND", "must be on VNB")


@pytest.mark.parametrize("extra", ["nf=2", "m=2", "mult=2"])
def test_multiplied_device(extra):
    refused_text(inverter(extra=extra), 3, "XP0", extra, "whole widths")


def test_port_that_touches_nothing():
    refused_text(inverter(ports="A Y Z VGND VNB VPB VPWR"), 2, "Z", "touches no device")


def test_unknown_card_inside():
    refused_text(inverter(card="R1 Y VGND 1k"), 5, "R1")


def test_no_subckt():
    refused_text("* empty deck\n.option scale=1u\n.end\n", 1, ".subckt")
