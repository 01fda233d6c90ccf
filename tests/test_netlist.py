"""Netlist reader tests"""

import time
from pathlib import Path

import networkx as nx
import pytest

from zone_knit.build import build_cell
from zone_knit.cell import BuildError, Device
from zone_knit.fold import fold
from zone_knit.netlist import (MAX_ROW_FINGERS, MAX_STACK, VERILOG_KEYWORDS, deep_stack,
                               finger_count, parse_netlist, read_netlist, spice_number)
from zone_knit.rules import load_rules
from zone_knit.template import make_template
from zone_knit.verilog import write_verilog

from library import refused_gates

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
RULES_PATH = ROOT / "rules" / "sky130.rules"
RULES = load_rules(RULES_PATH)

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


def refused_path(path, start: str) -> str:
    """Read a netlist that must fail with a message that begins with start."""
    with pytest.raises(BuildError) as caught:
        read_netlist(path, RULES)
    message = str(caught.value)
    print(message)
    assert message.startswith(start)
    return message


def refused_file(name: str, *words: str) -> str:
    """Read a case that must fail on the line marked "$ refused", and return the message."""
    path = CASES / name
    marked = [number for number, line in enumerate(path.read_text().splitlines(), 1)
              if "$ refused" in line]
    assert len(marked) == 1, f"{name} must mark exactly one line"
    message = refused_path(path, f"{path}:{marked[0]}: ")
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
    path = CASES / "nand2_um.spice"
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


def test_nand2_in_metres_is_refused_now_that_numbers_are_in_um():
    # nand2.spice gives L=0.15u, which reads as 1.5e-07 um
    path = CASES / "nand2.spice"
    message = refused_path(path, f"{path}:8: XP1: L = 1.5e-07 um")
    assert "read in um" in message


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


# SPICE numbers in um

@pytest.mark.parametrize("text, value", [
    ("0.42", 0.42), ("4.2e-1", 0.42), ("1.5e-1", 0.15), ("4.2e0", 4.2), ("1e+06u", 1.0),
    (".5", 0.5), ("5.", 5.0), ("-2", -2.0), ("1t", 1e12), ("1G", 1e9), ("2meg", 2e6),
    ("2MEG", 2e6), ("3k", 3e3), ("1mil", 25.4e-6), ("840m", 0.84), ("0.42u", 4.2e-7),
    ("0.42um", 4.2e-7), ("1megohm", 1e6), ("7n", 7e-9), ("7p", 7e-12), ("7F", 7e-15)])
def test_spice_number(text, value):
    found = spice_number(text)
    print(f"{text} -> {found}")
    assert found == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["wn", "1x", "1e", "1.2.3", "", "u1", "1e400", "nan", "inf"])
def test_spice_number_refused(text):
    with pytest.raises(ValueError) as caught:
        spice_number(text)
    print(f"{text!r}: {caught.value}")


def test_numbers_case_widths():
    circuit = read_netlist(CASES / "numbers.spice", RULES)
    found = [(device.name, device.w, device.l) for device in circuit.devices]
    print(found)
    assert found == [("XP0", 4.2, 0.15), ("XN0", 0.42, 0.15), ("XP1", 1.0, 0.15),
                     ("XN1", 0.84, 0.15)]


@pytest.mark.parametrize("width, expected", [("4.2e-1", 0.42), ("4.2e0", 4.2), ("1e+06u", 1.0),
                                             ("420e-3", 0.42), ("0.42", 0.42)])
def test_width_forms(width, expected):
    circuit = parse_netlist(inverter(nw=width), "inline.spice", RULES)
    print(f"w={width} -> {circuit.devices[1].w} um")
    assert circuit.devices[1].w == expected


def test_width_with_u_suffix_is_read_in_um():
    refused_file("width_u_suffix.spice", "XN0", "4.2e-07 um", "under the minimum",
                 "read in um", "w=0.42u")


def test_width_with_unknown_suffix():
    refused_text(inverter(nw="0.42x"), 4, "XN0", "'0.42x'", "not a SPICE suffix")


def test_width_out_of_range():
    refused_text(inverter(nw="1e400"), 4, "XN0", "'1e400'", "out of range")


def test_width_off_grid_with_exponent():
    refused_text(inverter(nw="4.23e-1"), 4, "XN0", "0.423", "grid")


# file contents

def test_binary_file():
    path = CASES / "binary.spice"
    refused_path(path, f"{path}:1: not a text file")


def test_nul_in_text(tmp_path):
    path = tmp_path / "nul.spice"
    path.write_bytes(b"* inverter\n.subckt INV\x00 A Y VGND VNB VPB VPWR\n.ends\n")
    refused_path(path, f"{path}:2: not a text file")


def test_missing_file():
    path = CASES / "no_such_netlist.spice"
    refused_path(path, f"{path}: cannot read the netlist")


# names

def test_device_names_ignore_case():
    refused_file("device_case.spice", "xn0", "repeats line 5", "SPICE names ignore case")


def test_device_name_repeated():
    refused_text(inverter(card="XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"), 5,
                 "XN0", "repeats line 4")


def test_net_names_ignore_case():
    refused_file("net_case.spice", "XN0", "net y", "net Y", "only in case")


def test_internal_net_names_ignore_case():
    text = inverter().replace("XN0 Y A VGND", "XN0 Y A net1")
    text = text.replace(".ends", "XN1 NET1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                 "XN2 net1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                 ".ends")
    print(text)
    refused_text(text, 6, "XN1", "NET1", "net1", "(line 4)", "only in case")


def test_ports_that_differ_only_in_case():
    refused_text(inverter(ports="A Y y VGND VNB VPB VPWR"), 2, "Y", "y", "only in case")


def test_cell_name_outside_ascii():
    refused_file("cell_name_accent.spice", "INV\u00e9", "identifier")


def test_port_name_outside_ascii():
    refused_file("port_greek.spice", "A\u03b1", "identifier")


def test_port_name_with_leading_digit():
    refused_file("port_digit.spice", "'1A'", "identifier")


def test_port_named_after_a_keyword():
    refused_file("port_wire.spice", "'wire'", "Verilog reserved word")


@pytest.mark.parametrize("name", ["module", "endmodule", "uwire", "and", "1INV", "INV-1"])
def test_cell_name_refused(name):
    refused_text(inverter().replace(".subckt INV", f".subckt {name}"), 2, name, "cell name")


def test_keyword_list_is_complete():
    print(f"{len(VERILOG_KEYWORDS)} Verilog keywords")
    assert len(VERILOG_KEYWORDS) == 124
    assert {"module", "wire", "uwire", "pulsestyle_onevent", "noshowcancelled"} <= VERILOG_KEYWORDS


def test_internal_net_characters():
    refused_file("net_characters.spice", "XN0", "'net.1'", "[A-Za-z0-9_]")


def test_internal_net_named_zero():
    # SPICE takes a net named 0 as ground, and Verilog cannot name a wire 0
    refused_file("net_zero.spice", "XN0", "'0'", "identifier")


def test_a_scale_other_than_micrometres_is_refused():
    refused_file("option_scale.spice", "scale=1e-9", "read in um")


@pytest.mark.parametrize("scale", ["1e-6", "1u", "1e-06"])
def test_a_scale_of_micrometres_is_read(scale):
    text = inverter().replace(".subckt INV", f".option scale={scale}\n.subckt INV")
    circuit = parse_netlist(text, "scaled.spice", RULES)
    print(f"scale={scale}: {[device.w for device in circuit.devices]}")
    assert [device.w for device in circuit.devices]


# shorted channels

def test_drain_is_source():
    refused_file("drain_is_source.spice", "XN1", "net1", "drain and source")


def test_pfet_from_vgnd_to_vpwr():
    refused_file("vpwr_to_vgnd.spice", "XP1", "connects VPWR to VGND")


@pytest.mark.parametrize("model, body", [(NFET, "VNB"), (PFET, "VPB")])
@pytest.mark.parametrize("drain, source", [("VPWR", "VGND"), ("VGND", "VPWR")])
def test_channel_from_vpwr_to_vgnd(model, body, drain, source):
    card = f"XS {drain} A {source} {body} {model} w=0.42 l=0.15"
    refused_text(inverter(card=card), 5, "XS", "connects VPWR to VGND")


# row limit

def test_row_at_the_limit():
    circuit = read_netlist(CASES / "row_20.spice", RULES)
    fingers = fold(circuit, make_template(RULES))
    counts = {kind: sum(1 for finger in fingers if finger.kind == kind) for kind in "np"}
    print(f"fingers by row: {counts}")
    assert counts["n"] == MAX_ROW_FINGERS


def test_row_past_the_limit():
    refused_file("row_21.spice", "XN1", "nfet row", "21 fingers", "limit of 20")


def test_row_pushed_over_by_one_finger():
    card = f"XN9 Y A VGND VNB {NFET} w=0.42 l=0.15"
    text = inverter(nw="26.7", card=card)
    refused_text(text, 5, "XN9", "its 1 finger brings", "21 fingers")


def test_pfet_row_at_and_past_the_limit():
    parse_netlist(inverter(pw="32.5"), "inline.spice", RULES)
    refused_text(inverter(pw="32.505"), 3, "XP0", "pfet row", "21 fingers", "limit of 20")


@pytest.mark.parametrize("width, budget, count", [
    (1.335, 1.335, 1), (1.34, 1.335, 2), (13.35, 1.335, 10), (13.355, 1.335, 11),
    (1.625, 1.625, 1), (32.5, 1.625, 20), (0.36, 1.335, 1)])
def test_finger_count(width, budget, count):
    print(f"W = {width} um, budget {budget} um -> {finger_count(width, budget)} fingers")
    assert finger_count(width, budget) == count


# stack limit

def test_stack_at_the_limit():
    circuit = read_netlist(CASES / "stack_6.spice", RULES)
    print(f"{circuit.name}: {len(circuit.devices)} devices")
    assert len(circuit.devices) == 2 * MAX_STACK


def test_stack_past_the_limit():
    refused_file("stack_7.spice", "XN0", "7 nfets in series", "from VGND to Y", "limit of 6")


def nor(count: int, reverse: bool = False) -> str:
    """A NOR whose pfets are in series from VPWR to Y."""
    gates = [f"A{index}" for index in range(count)]
    lines = [f"XN{index} Y {gate} VGND VNB {NFET} w=0.42 l=0.15"
             for index, gate in enumerate(gates)]
    chain = []
    for index, gate in enumerate(gates):
        top = "VPWR" if index == 0 else f"net{index}"
        bottom = "Y" if index == count - 1 else f"net{index + 1}"
        chain.append(f"XP{index} {top} {gate} {bottom} VPB {PFET} w=0.42 l=0.15")
    if reverse:
        chain.reverse()
    return "\n".join([f".subckt NOR{count} {' '.join(gates)} Y VGND VNB VPB VPWR"] + lines
                     + chain + [".ends"]) + "\n"


def test_pfet_stack():
    parse_netlist(nor(6), "inline.spice", RULES)
    refused_text(nor(7), 15, "XP6", "7 pfets in series", "from VPWR to Y")


def test_stack_refused_at_its_far_device_in_any_file_order():
    # the refused device is the one seven steps from the rail, here the first pfet line
    refused_text(nor(7, reverse=True), 9, "XP6", "7 pfets in series")


def test_stack_stops_at_the_other_rail():
    lines = [".subckt PASS A Y VGND VNB VPB VPWR"]
    nets = ["VGND", "n1", "n2", "VPWR", "m1", "m2", "m3", "Y"]
    for index, (top, bottom) in enumerate(zip(nets, nets[1:])):
        lines.append(f"XN{index} {top} A {bottom} VNB {NFET} w=0.42 l=0.15")
    text = "\n".join(lines + [".ends"]) + "\n"
    print(text)
    circuit = parse_netlist(text, "inline.spice", RULES)
    assert len(circuit.devices) == 7


def dense_graph(nets: int, devices: int) -> nx.MultiGraph:
    """Every pair of nets joined once, then parallel devices, up to the given count."""
    names = ["VGND"] + [f"n{index}" for index in range(1, nets)]
    pairs = [(names[first], names[second])
             for first in range(nets) for second in range(first + 1, nets)]
    graph = nx.MultiGraph()
    for index in range(devices):
        drain, source = pairs[index % len(pairs)]
        device = Device(f"XN{index}", "n", NFET, drain, "A", source, "VNB", 0.42, 0.15,
                        index + 1)
        graph.add_edge(drain, source, device=device)
    return graph


@pytest.mark.parametrize("nets, deep", [(MAX_STACK + 1, False), (MAX_STACK + 3, True)])
def test_stack_search_is_fast_on_40_devices(nets, deep):
    graph = dense_graph(nets, 40)
    start = time.perf_counter()
    chain = deep_stack(graph, "VGND")
    seconds = time.perf_counter() - start
    print(f"{nets} nets, 40 devices: chain of {len(chain)} in {seconds:.3f} s")
    assert bool(chain) == deep
    if deep:
        assert len(chain) == MAX_STACK + 1
    assert seconds < 2


# nets on one terminal

def test_misspelt_rail_is_named_at_its_own_line():
    message = refused_file("misspelt_rail.spice", "XMN1", "net VGDN", "not a port",
                           "source of XMN1")
    assert "complementary" not in message


@pytest.mark.parametrize("terminal, card, device", [
    ("drain", f"XN1 n9 A VGND VNB {NFET} w=0.42 l=0.15", "XN1"),
    ("source", f"XN1 Y A n9 VNB {NFET} w=0.42 l=0.15", "XN1"),
    ("gate", f"XP1 Y n9 VPWR VPB {PFET} w=0.42 l=0.15", "XP1")])
def test_net_on_one_terminal(terminal, card, device):
    refused_text(inverter(card=card), 5, device, "net n9", f"{terminal} of {device}")


def test_gate_net_misspelt_on_one_gate():
    text = inverter().replace("XN0 Y A VGND", "XN0 Y AA VGND")
    refused_text(text, 4, "XN0", "net AA", "gate of XN0")


@pytest.mark.parametrize("first, second", [("n8", "n9"), ("n9", "n8")])
def test_first_net_on_one_terminal_in_file_order(first, second):
    card = (f"XN1 {first} A VGND VNB {NFET} w=0.42 l=0.15\n"
            f"XN2 {second} A VGND VNB {NFET} w=0.42 l=0.15")
    message = refused_text(inverter(card=card), 5, "XN1", f"net {first}")
    assert second not in message


def test_misspelt_rail_on_two_terminals_is_left_to_the_verilog_writer():
    # two terminals on VGDN pass the reader, and Y then has no pull-down
    text = (CASES / "misspelt_rail.spice").read_text().replace("XMN0 Y A VGND", "XMN0 Y A VGDN")
    circuit = parse_netlist(text, "inline.spice", RULES)
    with pytest.raises(BuildError) as caught:
        write_verilog(circuit)
    print(caught.value)
    assert "output Y has no static CMOS stage" in str(caught.value)


def test_tie_outputs_on_a_single_drain():
    circuit = read_netlist(CASES / "tie_single_drain.spice", RULES)
    print(circuit.ports)
    assert [(port.name, port.direction) for port in circuit.signal_ports] == [
        ("HI", "output"), ("LO", "output")]


def test_tie_with_a_diode_connected_node():
    circuit = read_netlist(CASES / "tie_diode.spice", RULES)
    print(circuit.ports)
    assert [(port.name, port.direction) for port in circuit.signal_ports] == [("HI", "output")]


def test_drain_and_gate_of_one_device_are_two_terminals():
    text = (CASES / "tie_diode.spice").read_text().replace(
        ".ends", f"XN1 net2 net2 VGND VNB {NFET} w=0.42 l=0.15\n.ends")
    circuit = parse_netlist(text, "inline.spice", RULES)
    assert [device.name for device in circuit.devices] == ["XN0", "XP0", "XN1"]


# stage outputs

def test_nor2_without_its_output():
    refused_file("nor2_no_output.spice", "net Y", "stage output", ".subckt NOR2 (line 2)",
                 "nor the gate of a device")


def test_nor2_without_its_output_writes_nothing(tmp_path):
    with pytest.raises(BuildError) as caught:
        build_cell(CASES / "nor2_no_output.spice", tmp_path, RULES_PATH, log=print)
    print(caught.value)
    assert "stage output" in str(caught.value)
    assert list(tmp_path.rglob("*")) == []


def test_stage_output_read_by_a_gate():
    text = (ROOT / "tests" / "cases" / "gates" / "BUF2.spice").read_text()
    text = text.replace(".subckt BUF2 A X Y", ".subckt BUF2 A Y")
    circuit = parse_netlist(text, "inline.spice", RULES)
    print(circuit.ports)
    assert [(port.name, port.direction) for port in circuit.signal_ports] == [
        ("A", "input"), ("Y", "output")]


@pytest.mark.parametrize("first, second", [("Y1", "Y2"), ("Y2", "Y1")])
def test_first_unread_stage_output_in_file_order(first, second):
    lines = [".subckt TWO A VGND VNB VPB VPWR"]
    for net in (first, second):
        lines += [f"XP{net} {net} A VPWR VPB {PFET} w=0.42 l=0.15",
                  f"XN{net} {net} A VGND VNB {NFET} w=0.42 l=0.15"]
    text = "\n".join(lines + [".ends"]) + "\n"
    message = refused_text(text, 2, f"net {first}", "stage output")
    assert second not in message


def test_stage_output_walk_stops_at_the_other_rail():
    # Q reaches VGND through nfets only by way of VPWR, so no pull-down reaches it
    text = (".subckt ODD A VGND VNB VPB VPWR\n"
            f"XP0 Q A VPWR VPB {PFET} w=0.42 l=0.15\n"
            f"XN0 Q A VPWR VNB {NFET} w=0.42 l=0.15\n"
            f"XN1 VPWR A n1 VNB {NFET} w=0.42 l=0.15\n"
            f"XN2 n1 A VGND VNB {NFET} w=0.42 l=0.15\n"
            ".ends\n")
    circuit = parse_netlist(text, "inline.spice", RULES)
    assert len(circuit.devices) == 4


# the gates that must be refused are read in the break test and built in the build test
LIBRARY_NETLISTS = sorted(path.relative_to(ROOT) for folder in ("cells", "tests/cases/gates",
                                                                "tests/cases/order")
                          for path in (ROOT / folder).glob("*.spice")
                          if path.stem not in refused_gates())


@pytest.mark.parametrize("name", LIBRARY_NETLISTS, ids=str)
def test_every_library_and_gate_netlist_reads(name):
    circuit = read_netlist(ROOT / name, RULES)
    print(f"{name}: {len(circuit.devices)} devices, ports {circuit.port_names}")
    assert circuit.name


# refusals from case files

def test_unknown_model():
    refused_file("unknown_model.spice", "XN0", "sky130_fd_pr__nfet_01v8_lvt")


def test_length_016():
    refused_file("length_016.spice", "XP0", "0.16", "0.15")


def test_nfet_0355():
    refused_file("nfet_0355.spice", "XN0", "0.355", "0.36")


def test_transmission_gate():
    refused_file("transmission_gate.spice", "XMN1 joins Y and A0", "transmission gate",
                 "does not build yet")


def test_a_pass_device_is_named_only_where_both_ends_touch_both_kinds():
    # an nfet from Y to A0, where A0 also touches a pfet: refused; without that pfet, A0
    # touches an nfet alone, as a node inside a stack does, and the reader lets it by
    def mux(with_pfet):
        lines = [".subckt PASS A0 S Y VPWR VGND VPB VNB",
                 f"XMN0 Y S A0 VNB {NFET} w=0.42 l=0.15",
                 f"XMN1 A0 S VGND VNB {NFET} w=0.42 l=0.15",
                 f"XMP0 Y S VPWR VPB {PFET} w=0.84 l=0.15"]
        if with_pfet:
            lines.append(f"XMP1 A0 S VPWR VPB {PFET} w=0.84 l=0.15")
        return "\n".join(lines + [".ends", ""])

    with pytest.raises(BuildError, match="XMN0 joins Y and A0"):
        parse_netlist(mux(True), "inline.spice", RULES)
    assert len(parse_netlist(mux(False), "inline.spice", RULES).devices) == 3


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
