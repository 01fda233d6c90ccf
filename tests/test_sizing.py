"""Size stage and P/N ratio tests"""

import tomllib
from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.sizing import (Sizing, dual, load_cell, load_sizing, parse_network, size_cell,
                              size_devices, sizing_text)
from zone_knit.rules import load_rules
from zone_knit.spice import bench_deck, run_ngspice

from library import library_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
CELLS = ROOT / "cells"
SIZING = Sizing(2.5, 0.42, 1.05, "tt_025C_1v80")


def devices_of(path, sizing=SIZING):
    return {device.name: device for device in size_devices(load_cell(path), sizing)}


# expressions

def test_parser_and_dual():
    assert str(parse_network("A & B")) == "A & B"
    assert str(dual(parse_network("A & B"))) == "A | B"
    assert str(dual(parse_network("(A & B) | C"))) == "(A | B) & C"
    assert parse_network("A & B | C") == parse_network("(A & B) | C")
    assert str(parse_network("A & (B & C)")) == "A & B & C"
    assert parse_network("((A1 | A2) & B)").depth() == 2
    for text in ("A & | B", "(A & B", "A B", "A + B", ""):
        with pytest.raises(BuildError):
            parse_network(text)


# widths and order

def test_unit_widths():
    inverter = devices_of(CELLS / "INV_X1.toml")
    assert (inverter["XMN0"].width_nm, inverter["XMP0"].width_nm) == (420, 1050)

    nand2 = devices_of(CELLS / "NAND2_X1.toml")
    assert [nand2[name].width_nm for name in ("XMN0", "XMN1", "XMP0", "XMP1")] == \
        [840, 840, 1050, 1050]

    nand3 = devices_of(CASES / "NAND3_X1.toml")
    assert {nand3[f"XMN{index}"].width_nm for index in range(3)} == {1260}


def test_width_of_mixed_networks():
    aoi = devices_of(CASES / "AOI21_X2.toml")
    by_gate = {(device.kind, device.gate): device.width_nm for device in aoi.values()}
    assert by_gate == {("n", "A1"): 1680, ("n", "A2"): 1680, ("n", "B"): 840,
                       ("p", "A1"): 4200, ("p", "A2"): 4200, ("p", "B"): 4200}

    buffer = devices_of(CASES / "BUF_X4.toml")
    by_gate = {(device.kind, device.gate): device.width_nm for device in buffer.values()}
    assert by_gate == {("n", "A"): 420, ("n", "X_N"): 1680, ("p", "A"): 1050, ("p", "X_N"): 4200}


def test_latest_input_nearest_output():
    nand2 = devices_of(CELLS / "NAND2_X1.toml")
    assert (nand2["XMN0"].gate, nand2["XMN0"].drain) == ("A", "Y")
    assert (nand2["XMN1"].gate, nand2["XMN1"].source) == ("B", "VGND")
    assert nand2["XMN0"].source == nand2["XMN1"].drain == "n0"

    nand3 = devices_of(CASES / "NAND3_X1.toml")
    chain = [(nand3[f"XMN{index}"].drain, nand3[f"XMN{index}"].gate,
              nand3[f"XMN{index}"].source) for index in range(3)]
    assert chain == [("Y", "A", "n0"), ("n0", "B", "n1"), ("n1", "C", "VGND")]

    aoi = devices_of(CASES / "AOI21_X2.toml")
    pullup = [(device.drain, device.gate, device.source)
              for device in aoi.values() if device.kind == "p"]
    assert pullup == [("Y", "A1", "p0"), ("Y", "A2", "p0"), ("p0", "B", "VPWR")]


def test_special_nfet_below_bin():
    narrow = Sizing(2.5, 0.36, 0.9, "tt_025C_1v80")
    rules = load_rules(ROOT / "rules" / "sky130.rules")
    inverter = devices_of(CELLS / "INV_X1.toml", narrow)
    assert " sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in inverter["XMN0"].line(rules)
    nand = devices_of(CELLS / "NAND2_X1.toml", narrow)
    assert " sky130_fd_pr__nfet_01v8 w=0.72 l=0.15" in nand["XMN0"].line(rules)


# written schematics

def test_tap_has_no_devices(tmp_path):
    text = size_cell(CELLS / "TAP.toml", tmp_path / "TAP.spice", SIZING)
    body = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert body == [".subckt TAP VPWR VGND", ".ends"]


def test_a_tie_cell_gates_each_output_device_with_the_other_output(tmp_path):
    text = size_cell(CELLS / "TIE.toml", tmp_path / "TIE.spice", SIZING)
    body = [line.split()[:5] for line in text.splitlines() if line.startswith("X")]
    assert ".subckt TIE HI LO VPWR VGND VPB VNB" in text.splitlines()
    assert body == [["XMN0", "LO", "HI", "VGND", "VNB"], ["XMP0", "HI", "LO", "VPWR", "VPB"]]
    tie = devices_of(CELLS / "TIE.toml")
    assert (tie["XMN0"].width_nm, tie["XMP0"].width_nm) == (420, 1050)


def test_rerun_is_identical(tmp_path):
    for name in library_cells():
        print(f"sizing {name} twice")
        first = tmp_path / "first.spice"
        second = tmp_path / "second.spice"
        size_cell(CELLS / f"{name}.toml", first)
        size_cell(CELLS / f"{name}.toml", second)
        assert first.read_bytes() == second.read_bytes()
        assert first.read_bytes() == (CELLS / f"{name}.spice").read_bytes()
        lines = first.read_text().splitlines()
        assert lines[0] == f"* {name}"
        assert f"`zone-knit size cells/{name}.toml`" in lines[1]


def test_port_order():
    text = (CELLS / "NAND2_X1.spice").read_text()
    assert ".subckt NAND2_X1 A B Y VPWR VGND VPB VNB" in text.splitlines()


@pytest.mark.parametrize("case, reason", [
    ("bad_unknown_key", "unknown key 'function'"),
    ("bad_missing_output", "has no output"),
    ("bad_unused_input", "input B is used in no network"),
    ("bad_expression", "stage 1 pulldown"),
    ("bad_pullup", "not complementary"),
    ("bad_pullup_swapped", "stage 2: pullup and pulldown are not complementary at A0=0, A1=1, "
                           "S=0 (so S_N=1)"),
    ("bad_tie_same", "high and low are both T"),
    ("bad_tie_rail", "high must name the high output"),
    ("bad_tie_inputs", "unknown key 'inputs' in a tie cell"),
])
def test_bad_toml_refused(tmp_path, case, reason):
    path = CASES / f"{case}.toml"
    with pytest.raises(BuildError) as error:
        size_cell(path, tmp_path / f"{case}.spice", SIZING)
    assert str(path) in str(error.value)
    assert reason in str(error.value)
    assert not (tmp_path / f"{case}.spice").exists()


def test_a_pullup_is_judged_where_earlier_stages_give_its_gates_their_levels(tmp_path):
    # S_N = 1 with S = 1 would leave neither network on, but the first stage never gives it
    path = CASES / "MUX2I_PAIRED.toml"
    size_cell(path, tmp_path / "MUX2I_PAIRED.spice", SIZING)
    devices = devices_of(path)
    print(sorted((device.name, device.gate, device.drain, device.source)
                 for device in devices.values()))
    pfet_gates = sorted(device.gate for device in devices.values() if device.kind == "p")
    assert pfet_gates == ["A0", "A1", "S", "S", "S_N"]


def test_a_written_pullup_conducts_with_its_gates_low():
    # the dual written out sizes as the library's NAND2, whose pull-up the sizer derives
    def pfets(path):
        return sorted((device.gate, device.width_nm, {device.drain, device.source} == {"Y", "VPWR"})
                      for device in devices_of(path).values() if device.kind == "p")

    print(pfets(CASES / "NAND2_PULLUP.toml"))
    assert pfets(CASES / "NAND2_PULLUP.toml") == pfets(CELLS / "NAND2_X1.toml")
    assert [gate for gate, _, _ in pfets(CASES / "NAND2_PULLUP.toml")] == ["A", "B"]


# P/N ratio

def test_sizing_file_follows_ratio():
    sizing = load_sizing(CELLS / "sizing.toml")
    assert (CELLS / "sizing.toml").read_text() == sizing_text(sizing.pn_ratio, 0.42)
    assert sizing.unit_pfet_um == pytest.approx(round(sizing.pn_ratio * 0.42 / 0.005) * 0.005)
    assert tomllib.loads((CELLS / "sizing.toml").read_text())["corner"] == "tt_025C_1v80"

    report = (ROOT / "reports" / "pn_ratio.md").read_text()
    assert f"is **{sizing.pn_ratio:.2f}**" in report
    assert "`zone-knit ratio`" in report.splitlines()[0]


@pytest.mark.tools
def test_ratio_balances_fo4_chain(tmp_path):
    ratio = load_sizing(CELLS / "sizing.toml").pn_ratio
    delays = {}
    for label, value in (("reported", ratio), ("half", ratio / 2)):
        deck = bench_deck(CASES / "fo4_chain.sp", "tt", {"ratio": value})
        delays[label] = run_ngspice(deck, tmp_path / label)
        print(f"FO4 chain at ratio {value:.3f}: rise {delays[label]['rise'] * 1e12:.2f} ps, "
              f"fall {delays[label]['fall'] * 1e12:.2f} ps")

    # equal edges at the reported ratio, and a slow rise at half of it
    reported = delays["reported"]
    mean = (reported["rise"] + reported["fall"]) / 2
    assert abs(reported["rise"] - reported["fall"]) < 0.10 * mean
    half = delays["half"]
    assert half["rise"] > 1.08 * half["fall"]


@pytest.mark.parametrize("inputs, output, reason", [
    ('["A", "wire"]', "Y", "inputs: 'wire' is not a signal name"),
    ('["A", "B\\n"]', "Y", "inputs: 'B\\n' is not a signal name"),
    ('["A", "B"]', "output", "outputs: 'output' is not a signal name"),
])
def test_a_verilog_word_or_trailing_newline_is_not_a_signal_name(tmp_path, inputs, output,
                                                                  reason):
    # the same names that the netlist reader refuses, refused before a schematic is written
    path = tmp_path / "NAND2_Q.toml"
    path.write_text(f'name = "NAND2_Q"\ninputs = {inputs}\noutputs = ["{output}"]\n\n'
                    f'[[stage]]\noutput = "{output}"\npulldown = "A & B"\n')
    with pytest.raises(BuildError) as error:
        load_cell(path)
    print(error.value)
    assert reason in str(error.value)
