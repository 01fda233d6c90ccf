"""Verilog model from the switch network"""

from pathlib import Path

import pytest

from zone_knit.build import build_cell
from zone_knit.cell import BuildError
from zone_knit.liberty import SPECIFY_LIBERTY
from zone_knit.netlist import parse_netlist
from zone_knit.rules import load_rules
from zone_knit.verilog import minimised, write_verilog

from test_build import TABLE

ROOT = Path(__file__).resolve().parents[1]
HEADER = ".subckt {name} {ports} VPWR VGND VPB VNB\n"


def circuit(name, ports, devices):
    lines = [HEADER.format(name=name, ports=ports)]
    for number, (device, drain, gate, source, kind, width) in enumerate(devices):
        model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
        body = "VNB" if kind == "n" else "VPB"
        lines.append(f"{device} {drain} {gate} {source} {body} {model} w={width} l=0.15\n")
    lines.append(".ends\n")
    return parse_netlist("".join(lines), f"{name}.spice", load_rules(TABLE))


def assigns(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("assign")]


def nand_circuit():
    return circuit("NAND2", "A B Y", [("XMN0", "Y", "A", "n0", "n", 0.84),
                                      ("XMN1", "n0", "B", "VGND", "n", 0.84),
                                      ("XMP0", "Y", "A", "VPWR", "p", 1.2),
                                      ("XMP1", "Y", "B", "VPWR", "p", 1.2)])


def test_a_static_gate_keeps_its_readable_expression():
    nand = nand_circuit()
    print(assigns(write_verilog(nand)))
    assert assigns(write_verilog(nand)) == ["assign Y = ~(A & B);"]


def test_a_pullup_that_is_not_the_complement_is_refused_at_its_line():
    # a NAND pull-down under a NOR pull-up: at A=0, B=1 neither conducts
    broken = circuit("BROKEN", "A B Y", [("XMN0", "Y", "A", "n0", "n", 0.84),
                                         ("XMN1", "n0", "B", "VGND", "n", 0.84),
                                         ("XMP0", "Y", "A", "p0", "p", 2.4),
                                         ("XMP1", "p0", "B", "VPWR", "p", 2.4)])
    with pytest.raises(BuildError, match=r"BROKEN.spice:2: .*of Y are not complementary: "
                                         r"neither conducts at A=0, B=1"):
        write_verilog(broken)


def test_both_networks_conducting_is_refused_too():
    # at A=1, B=0 the nfet and the B pfet both conduct
    fight = circuit("FIGHT", "A B Y", [("XMN0", "Y", "A", "VGND", "n", 0.42),
                                     ("XMP0", "Y", "A", "VPWR", "p", 1.2),
                                     ("XMP1", "VPWR", "B", "Y", "p", 1.2)])
    with pytest.raises(BuildError, match="both conduct"):
        write_verilog(fight)


def test_a_cross_coupled_load_is_solved_with_its_feedback():
    # a differential buffer: each tree pulls one side down, the loads hold the other up
    buffer = circuit("DIFF", "A A_N Y Y_N", [
        ("XMN0", "X", "A", "VGND", "n", 0.84), ("XMN1", "X_N", "A_N", "VGND", "n", 0.84),
        ("XMN2", "Y_N", "X", "VGND", "n", 0.42), ("XMN3", "Y", "X_N", "VGND", "n", 0.42),
        ("XMP0", "X", "X_N", "VPWR", "p", 0.42), ("XMP1", "X_N", "X", "VPWR", "p", 0.42),
        ("XMP2", "Y_N", "X", "VPWR", "p", 1.2), ("XMP3", "Y", "X_N", "VPWR", "p", 1.2)])
    lines = assigns(write_verilog(buffer))
    print(lines)
    # with complementary inputs Y = ~A; with A = A_N the pair holds or fights, so X
    assert lines == ["assign Y = ((~A & A_N) | (A & ~A_N)) ? (~A) : 1'bx;",
                     "assign Y_N = ((~A & A_N) | (A & ~A_N)) ? (~A_N) : 1'bx;"]


def test_a_cell_whose_output_never_settles_is_refused():
    # a cross-coupled pair with no tree: it only holds its state; the loop of two devices on
    # A gives the cell an input without a net on one terminal
    latch = circuit("HOLD", "A Y", [("XMP0", "Y", "X", "VPWR", "p", 0.42),
                                    ("XMN0", "Y", "X", "VGND", "n", 0.42),
                                    ("XMP1", "X", "Y", "VPWR", "p", 0.42),
                                    ("XMN1", "X", "Y", "VGND", "n", 0.42),
                                    ("XMN2", "n9", "A", "n8", "n", 0.42),
                                    ("XMN3", "n8", "A", "n9", "n", 0.42)])
    with pytest.raises(BuildError, match="output Y settles to no level"):
        write_verilog(latch)


@pytest.mark.parametrize("ones, free, expected", [
    (set(), set(), "1'b0"),
    ({0, 1, 2, 3}, set(), "1'b1"),
    ({1, 2}, set(), "(~A & B) | (A & ~B)"),
    ({3}, set(), "A & B"),
    ({1, 3}, set(), "B"),
    ({3}, {1}, "B"),
    ({0}, {1, 2, 3}, "1'b1"),
])
def test_the_minimiser(ones, free, expected):
    print(f"ones {sorted(ones)}, free {sorted(free)} -> {minimised(['A', 'B'], ones, free)}")
    assert minimised(["A", "B"], ones, free) == expected


# the specify block and its note

def stripped(text):
    return [line.strip() for line in text.splitlines()]


def test_the_note_stands_above_the_delays_or_alone():
    nand = nand_circuit()
    timing = {("B", "Y"): (0.11, 0.095), ("A", "Y"): (0.1, 0.09)}
    lines = stripped(write_verilog(nand, timing=timing, note="delays in ns from a test"))
    print("\n".join(lines))
    start = lines.index("specify")
    assert lines[start - 1:start + 4] == ["// delays in ns from a test", "specify",
                                          "(A => Y) = (0.1000, 0.0900);",
                                          "(B => Y) = (0.1100, 0.0950);", "endspecify"]

    note = "no specify block for NAND2, because test.lib does not hold it yet"
    lines = stripped(write_verilog(nand, note=note))
    print("\n".join(lines))
    assert f"// {note}" in lines
    assert "specify" not in lines and "endspecify" not in lines

    lines = stripped(write_verilog(nand))
    assert [line for line in lines if line.startswith("//")] == [
        "// NAND2, written by zone-knit build from its schematic"]


def build_logged(tmp_path, netlist="INV_X1"):
    logged = []
    paths = build_cell(ROOT / "cells" / f"{netlist}.spice", tmp_path / "out", TABLE,
                       log=logged.append)
    print("\n".join(logged))
    return paths, logged


@pytest.mark.parametrize("liberty", ["absent", "without the cell"])
def test_a_build_warns_of_a_cell_that_the_liberty_lacks(tmp_path, monkeypatch, liberty):
    monkeypatch.chdir(tmp_path)
    if liberty == "absent":
        expected = f"no specify block for INV_X1, because there is no {SPECIFY_LIBERTY} yet"
    else:
        path = tmp_path / SPECIFY_LIBERTY
        path.parent.mkdir(parents=True)
        path.write_text('library ("zk_tt_025C_1v80") {\n  cell ("OTHER") {\n  }\n}\n')
        expected = f"no specify block for INV_X1, because {SPECIFY_LIBERTY} does not hold it yet"
    print(f"building INV_X1 with the typical Liberty {liberty}")
    paths, logged = build_logged(tmp_path)
    assert f"  warning: {expected}" in logged
    lines = stripped(paths["verilog"].read_text())
    assert f"// {expected}" in lines and "specify" not in lines


def test_a_build_of_a_characterised_cell_has_delays_and_no_warning(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    print(f"building INV_X1 beside {SPECIFY_LIBERTY}")
    paths, logged = build_logged(tmp_path)
    assert not [line for line in logged if "warning" in line]
    lines = stripped(paths["verilog"].read_text())
    assert "specify" in lines and "(A => Y)" in "\n".join(lines)


def test_a_build_beside_a_garbled_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / SPECIFY_LIBERTY
    path.parent.mkdir(parents=True)
    path.write_text('library ("zk_tt_025C_1v80") {\n  cell ("INV_X1") {\n')
    print(f"building INV_X1 beside a {SPECIFY_LIBERTY} that ends inside a group")
    with pytest.raises(BuildError, match="ends inside a group") as error:
        build_logged(tmp_path)
    print(f"  raised: {error.value}")
    assert not (tmp_path / "out" / "verilog" / "INV_X1.v").exists()
