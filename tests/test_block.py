"""Proving block netlist and tap distance"""

import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import make_block  # noqa: E402
import stream  # noqa: E402
import tap_distance  # noqa: E402

from library import library_cells  # noqa: E402
from zone_knit.template import LAYERS, ROUTING_LAYERS  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block"
FIXTURE_LEF = CASES / "cells.lef"
NETLIST = ROOT / "block" / "block.v"

# The placements are written here, not committed as .def files: DEF is a
# layout database. Coordinates are in DEF units (1000 per um).
NEAR = (  # row 0: GATE ends 14.99 um past the tap; row 1: WIDE spans the midpoint of a 29.98 um gap between taps
    (31000, 8160),
    [
        "tap_left TAP + FIXED ( 0 0 ) N",
        "fill FILL + PLACED ( 460 0 ) N",
        "gate GATE + PLACED ( 14070 0 ) N",
        "tap_start TAP + FIXED ( 0 4080 ) FS",
        "wide WIDE + PLACED ( 10000 4080 ) FS",
        "fill_far FILL + PLACED ( 29980 4080 ) FS",
        "tap_end TAP + FIXED ( 30440 4080 ) FS",
    ],
)
FAR = (  # GATE ends 15.01 um past the only tap in its row
    (16000, 4080),
    [
        "tap_left TAP + FIXED ( 0 0 ) N",
        "fill FILL + PLACED ( 15470 0 ) N",
        "gate GATE + PLACED ( 14090 0 ) N",
    ],
)


def def_text(name, placement, complete=True):
    (width, height), components = placement
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {name} ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {width} {height} ) ;",
        f"COMPONENTS {len(components)} ;",
    ]
    lines += [f"    - {component} ;" for component in components]
    if complete:
        lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def write_def(tmp_path, case):
    """Writes the named test placement to tmp_path; "missing" writes nothing."""
    path = tmp_path / f"{case}.def"
    if case == "near":
        path.write_text(def_text(case, NEAR))
    elif case == "far":
        path.write_text(def_text(case, FAR))
    elif case == "cut":  # stops inside COMPONENTS
        path.write_text(def_text(case, FAR, complete=False))
    elif case == "garbled":  # a letter O in a placement coordinate
        path.write_text(def_text(case, FAR).replace("14090", "14O90"))
    elif case != "missing":
        raise ValueError(case)
    return path

# fixture geometry (um): a 0.46 tap at x = 0, GATE 1.38 wide
TAP_RIGHT = 0.46
GATE_WIDTH = 1.38


def check(def_path, capsys):
    code = tap_distance.main([str(def_path), "--lef", str(FIXTURE_LEF)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out + captured.err


def worst(def_path):
    macros = tap_distance.read_macros([FIXTURE_LEF])
    return tap_distance.worst_distance(tap_distance.read_placement(def_path, macros), macros)


def test_a_cell_at_14_99_um_from_its_tap_passes(tmp_path, capsys):
    gate = 14.07 + GATE_WIDTH - TAP_RIGHT
    wide = (30.44 - TAP_RIGHT) / 2
    distance, name, _ = worst(write_def(tmp_path, "near"))
    print(f"near.def: {name} at {distance:.4f} um; from the placed coordinates, GATE {gate:.4f} and WIDE {wide:.4f}")
    assert distance == pytest.approx(gate, abs=1e-9)
    assert distance == pytest.approx(wide, abs=1e-9)
    code, text = check(tmp_path / "near.def", capsys)
    assert code == 0 and "14.990 um" in text


def test_a_cell_at_15_01_um_from_its_tap_fails(tmp_path, capsys):
    expected = 14.09 + GATE_WIDTH - TAP_RIGHT
    distance, name, _ = worst(write_def(tmp_path, "far"))
    print(f"far.def: {name} at {distance:.4f} um; from the placed coordinates {expected:.4f}")
    assert name == "gate"
    assert distance == pytest.approx(expected, abs=1e-9)
    code, text = check(tmp_path / "far.def", capsys)
    assert code == 1 and "15.010 um" in text and "fail" in text


@pytest.mark.parametrize("case", ["cut", "garbled", "missing"])
def test_a_broken_or_missing_def_fails(case, tmp_path, capsys):
    path = write_def(tmp_path, case)
    if case == "missing":
        assert not path.exists()
    code, text = check(path, capsys)
    assert code == 1 and "tap_distance.py:" in text


def test_a_row_without_a_tap_fails(tmp_path, capsys):
    text = def_text("untapped", FAR).replace("COMPONENTS 3", "COMPONENTS 2")
    untapped = tmp_path / "untapped.def"
    untapped.write_text(re.sub(r"^\s*- tap_left .*\n", "", text, flags=re.M))
    code, text = check(untapped, capsys)
    assert code == 1 and "no tap" in text


def placed(name, master, left, row):
    """A component line with its left edge in um, in a row counted from 0 at y = 0."""
    orientation = "FS" if row % 2 else "N"
    return f"{name} {master} + PLACED ( {round(left * 1000)} {row * 4080} ) {orientation}"


def east_of(tap_left, distance):
    """Left edge of a GATE whose right edge is the distance in um past the tap's right edge."""
    return tap_left + TAP_RIGHT + distance - GATE_WIDTH


def judged(path, capsys, expected, verdict):
    """Require the farthest cell of a placement to be the expected one, with its verdict."""
    distance, name, _ = worst(path)
    print(f"  worst {name} at {distance:.4f} um")
    assert (name, distance) == (expected[0], pytest.approx(expected[1], abs=1e-9))
    code, text = check(path, capsys)
    assert f"{expected[0]} (GATE) at {expected[1]:.3f} um" in text and text.rstrip().endswith(verdict)
    assert code == (1 if verdict == "fail" else 0)


@pytest.mark.parametrize("listing", ["in row order", "reversed"])
@pytest.mark.parametrize("worse_row", [0, 1])
@pytest.mark.parametrize("worse, other, verdict", [(("gate_15_01", 15.01), ("gate_14_99", 14.99), "fail"),
                                                   (("gate_14_99", 14.99), ("gate_10_92", 10.92), "pass")])
def test_the_farthest_cell_of_two_rows_is_judged(tmp_path, capsys, worse, other, verdict, worse_row, listing):
    # put the worse row first or last, both in y and in the DEF
    rows = {worse_row: worse, 1 - worse_row: other}
    components = []
    for row in (0, 1):
        name, distance = rows[row]
        components += [placed(f"tap_{row}", "TAP", 0, row), placed(name, "GATE", east_of(0, distance), row)]
    if listing == "reversed":
        components.reverse()
    path = tmp_path / "two_rows.def"
    path.write_text(def_text("two_rows", ((31000, 8160), components)))

    print(f"rows {rows}, listed {listing}")
    judged(path, capsys, worse, verdict)


@pytest.mark.parametrize("listing", ["west first", "east first"])
@pytest.mark.parametrize("west, east, verdict", [(15.01, 14.99, "fail"), (14.99, 15.01, "fail"),
                                                 (14.99, 10.92, "pass"), (10.92, 14.99, "pass")])
def test_the_farthest_of_two_cells_in_one_row_is_judged(tmp_path, capsys, west, east, verdict, listing):
    tap_left = 15.45
    components = [placed("gate_west", "GATE", tap_left - west, 0), placed("tap_middle", "TAP", tap_left, 0),
                  placed("gate_east", "GATE", east_of(tap_left, east), 0)]
    if listing == "east first":
        components.reverse()
    path = tmp_path / "one_row.def"
    path.write_text(def_text("one_row", ((31000, 4080), components)))

    print(f"west {west} um, east {east} um, {listing}")
    judged(path, capsys, ("gate_west", west) if west > east else ("gate_east", east), verdict)


@pytest.mark.parametrize("case, reason", [
    ("missing", "cannot read"),
    ("no_size", "MACRO GATE has no SIZE line"),
    ("no_class", "MACRO GATE has no CLASS line"),
    ("no_macro", "no MACRO"),
])
def test_a_missing_or_garbled_lef_fails(tmp_path, capsys, case, reason):
    lef = tmp_path / "cells.lef"
    text = FIXTURE_LEF.read_text()
    if case == "no_size":
        assert "  SIZE 1.38 BY 4.08 ;\n" in text
        lef.write_text(text.replace("  SIZE 1.38 BY 4.08 ;\n", ""))
    elif case == "no_class":
        gate = "MACRO GATE\n  CLASS CORE ;\n"
        assert gate in text
        lef.write_text(text.replace(gate, "MACRO GATE\n"))
    elif case == "no_macro":
        lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    def_path = write_def(tmp_path, "near")
    code = tap_distance.main([str(def_path), "--lef", str(lef)])
    captured = capsys.readouterr()
    print(f"{case}: {captured.out}{captured.err}")
    assert code == 1 and captured.out == ""
    assert captured.err.startswith("tap_distance.py: ") and reason in captured.err


@pytest.mark.parametrize("side", ["width", "height"])
@pytest.mark.parametrize("value, reason", [
    ("nan", "nan is not a finite number"),
    ("inf", "inf is not a finite number"),
    ("-1.38", "which is not positive"),
    ("0", "which is not positive"),
])
def test_a_garbled_size_fails_the_15_01_um_placement(tmp_path, capsys, side, value, reason):
    gate = "  SIZE 1.38 BY 4.08 ;\nEND GATE"
    text = FIXTURE_LEF.read_text()
    assert gate in text
    size = f"SIZE {value} BY 4.08" if side == "width" else f"SIZE 1.38 BY {value}"
    lef = tmp_path / "cells.lef"
    lef.write_text(text.replace(gate, f"  {size} ;\nEND GATE"))

    code = tap_distance.main([str(write_def(tmp_path, "far")), "--lef", str(lef)])
    captured = capsys.readouterr()
    print(f"far.def with GATE {size}: {captured.out}{captured.err}")
    assert code == 1 and captured.out == ""
    assert captured.err.startswith(f"tap_distance.py: {lef}: MACRO GATE ")
    assert size in captured.err and reason in captured.err


def test_no_lef_at_all_fails():
    with pytest.raises(tap_distance.DistanceError, match="no LEF file given"):
        tap_distance.read_macros([])
    print("an empty LEF list is refused")


def test_the_stream_layer_map_reads_the_template_layers():
    lines = stream.layer_map().splitlines()
    print("\n".join(lines))
    assert not set(LAYERS) & set(ROUTING_LAYERS)
    assert not set(LAYERS.values()) & set(ROUTING_LAYERS.values())
    assert len(lines) == 1 + 3 * len(stream.METALS) + len(stream.CUTS)

    # spot the kit's numbers at both ends of the stack
    for line in ("DIEAREA ALL 235 4", "li1 NET,SPNET,VIA,PIN 67 20", "li1 PIN 67 16", "NAME li1/PIN 67 5",
                 "met2 NET,SPNET,VIA,PIN 69 20", "met5 PIN 72 16", "NAME met5/PIN 72 5",
                 "mcon NET,SPNET,VIA 67 44", "via NET,SPNET,VIA 68 44", "via4 NET,SPNET,VIA 71 44"):
        assert line in lines


@pytest.mark.parametrize("dropped", ["boundary", "met3.pin", "met5.label", "via2"])
def test_a_layer_missing_from_the_stream_map_fails(dropped):
    layers = {name: pair for name, pair in stream.GDS_LAYERS.items() if name != dropped}
    with pytest.raises(stream.StreamError, match=rf"no GDS layer for {re.escape(dropped)}$"):
        stream.layer_map(layers)
    print(f"a map without {dropped} is refused")


def test_block_v_is_what_the_generator_writes(tmp_path, capsys):
    written = tmp_path / "block.v"
    make_block.main(["--output", str(written)])
    print(capsys.readouterr().out)
    assert written.read_text() == NETLIST.read_text(), "block/block.v is stale: run python block/make_block.py"
    assert NETLIST.read_text().startswith("// Written by `python block/make_block.py`")


def instances(text):
    found = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$", text, re.M):
        if cell not in ("module", "input", "output", "wire"):
            found.append((cell, name, dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))))
    return found


def output_ports(text):
    ports = []
    for high, name in re.findall(r"^\s*output\s+(?:\[(\d+):0\]\s+)?(\w+)", text, re.M):
        ports += [name] if not high else [f"{name}[{bit}]" for bit in range(int(high) + 1)]
    return ports


def drivers(netlist):
    """The (cell, instance) that drives each net of a netlist."""
    return {net: (cell, name) for cell, name, pins in netlist for pin, net in pins.items() if pin in OUTPUTS}


def lef_class(cell):
    return re.search(r"^\s*CLASS\s+([^;]+);", (ROOT / "lef" / f"{cell}.lef").read_text(), re.M)[1].split()


def test_block_v_uses_every_logic_cell():
    logic = [cell for cell in library_cells() if lef_class(cell) == ["CORE"]]
    used = {cell for cell, _, _ in instances(NETLIST.read_text())}
    print(f"logic cells {logic}; block uses {sorted(used)}")
    assert logic and set(logic) <= used
    assert used <= set(library_cells())
    assert {"INV_X4", "BUF_X4", "AOI22_X1", "TIE"} <= set(logic)


def test_block_v_drives_words_with_inv_x4_and_outputs_with_buf_x4():
    text = NETLIST.read_text()
    netlist = instances(text)
    driven = drivers(netlist)
    pins = {name: pins for _, name, pins in netlist}
    for word in range(16):
        cell, name = driven[f"word[{word}]"]
        assert cell == "INV_X4" and driven[pins[name]["A"]][0] == "NAND2_X1"
    for port, gate in (("parity_n", "AOI21_X1"), ("mux_n", "AOI22_X1")):
        cell, name = driven[port]
        print(f"{port}: {cell} {name}, fed by {driven[pins[name]['A']]}")
        assert cell == "BUF_X4" and driven[pins[name]["A"]][0] == gate
    assert set(output_ports(text)) == {f"word[{word}]" for word in range(16)} | {"parity_n", "mux_n"}


def test_every_tie_output_drives_only_gate_inputs():
    text = NETLIST.read_text()
    netlist = instances(text)
    ties = [pins for cell, _, pins in netlist if cell == "TIE"]
    assert ties
    for pins in ties:
        for level in ("HI", "LO"):
            net = pins[level]
            sinks = [(cell, pin) for cell, _, other in netlist for pin, on in other.items() if on == net and pin not in OUTPUTS]
            print(f"TIE {level} on {net} drives {sinks}")
            assert sinks and net not in output_ports(text)
            for cell, pin in sinks:
                touching = [device for device in make_block.devices(cell) if pin in (device.gate, device.drain, device.source)]
                assert touching and all(device.gate == pin and pin not in (device.drain, device.source) for device in touching)

    # check that no pin is on a constant or a rail
    nets = {net for _, _, pins in netlist for net in pins.values()}
    assert not [net for net in nets if "'" in net or net in ("VPWR", "VGND", "VPB", "VNB")]


def test_the_generated_block_has_every_input_driven():
    problems = make_block.connection_problems(make_block.build())
    print(problems or "no connection problems")
    assert problems == []


def small(pins, outputs=("y",), wires=("tie_high", "tie_low", "spare")):
    netlist = make_block.Netlist()
    netlist.inputs, netlist.outputs, netlist.wires = ["a"], list(outputs), list(wires)
    netlist.instance("TIE", "tie", {"HI": "tie_high", "LO": "tie_low"})
    netlist.instance("NAND2_X1", "gate", pins)
    return netlist


@pytest.mark.parametrize("case, pins, outputs, message", [
    ("open", {"A": "a", "Y": "y"}, ("y",), "gate.B (NAND2_X1) is left open"),
    ("constant", {"A": "a", "B": "1'b1", "Y": "y"}, ("y",), "gate.B is on 1'b1, which is neither a port nor a wire"),
    ("rail", {"A": "a", "B": "VPWR", "Y": "y"}, ("y",), "gate.B is on VPWR, which is neither a port nor a wire"),
    ("floating", {"A": "a", "B": "spare", "Y": "y"}, ("y",), "spare is read by gate.B and driven by nothing"),
    ("two drivers", {"A": "a", "B": "tie_high", "Y": "tie_low"}, ("y",), "tie_low is driven by tie.LO and gate.Y"),
    ("undriven output", {"A": "a", "B": "tie_high", "Y": "y"}, ("y", "z"), "the output port z is driven by nothing"),
    ("tie on a port", {"A": "a", "B": "tie_high", "Y": "y"}, ("y", "tie_low"), "the TIE level tie_low reaches the output port"),
])
def test_a_bad_connection_is_refused(case, pins, outputs, message):
    wires = ["tie_high", "spare"] + ([] if "tie_low" in outputs else ["tie_low"])
    problems = make_block.connection_problems(small(pins, outputs, wires))
    print(f"{case}: {problems}")
    assert any(message in problem for problem in problems)
    assert make_block.connection_problems(small({"A": "a", "B": "tie_high", "Y": "y"})) == []


@pytest.mark.parametrize("cell, kind, width", [("INV_X4", "p", 4.805), ("INV_X4", "n", 1.675), ("NAND2_X1", "n", 0.845)])
def test_a_driver_off_its_inverter_multiple_stops_the_path_effort(monkeypatch, cell, kind, width):
    drawn = make_block.devices

    def patched(name):
        found = drawn(name)
        if name != cell:
            return found
        first = next(device for device in found if device.kind == kind)
        return [replace(device, w=width) if device is first else device for device in found]

    monkeypatch.setattr(make_block, "devices", patched)
    with pytest.raises(SystemExit, match=f"^{cell} "):
        make_block.path_effort()
    print(f"{cell} with one {kind}fet at {width} um is refused")


def test_the_decoder_stage_efforts_give_the_path_effort():
    effort = make_block.path_effort()
    sized = [stage.effort for stage in effort.stages]
    print(f"stage efforts {sized}, F as sized {effort.figures['F'][1]:.3f}, delays {effort.delay:.2f} and {effort.single_delay:.2f}")
    assert math.prod(sized) == pytest.approx(effort.figures["F"][1])
    assert math.prod(stage.single for stage in effort.stages) == pytest.approx(effort.figures["F"][1])
    assert effort.driver == pytest.approx(4) and sized[-1] == pytest.approx(8)
    assert effort.figures["D"][1] <= effort.delay < effort.single_delay


# cell functions for a netlist evaluation
FUNCTIONS = {
    "INV_X1": lambda pins: {"Y": not pins["A"]},
    "INV_X4": lambda pins: {"Y": not pins["A"]},
    "BUF_X4": lambda pins: {"Y": pins["A"]},
    "NAND2_X1": lambda pins: {"Y": not (pins["A"] and pins["B"])},
    "AOI21_X1": lambda pins: {"Y": not (pins["A1"] and pins["A2"] or pins["B"])},
    "AOI22_X1": lambda pins: {"Y": not (pins["A1"] and pins["A2"] or pins["B1"] and pins["B2"])},
    "DCVSL_XOR2": lambda pins: {"Y": pins["A"] != pins["B"], "Y_N": pins["A"] == pins["B"]},
    "TIE": lambda pins: {"HI": True, "LO": False},
}
OUTPUTS = {"Y", "Y_N", "HI", "LO"}


def evaluate(netlist, values):
    values = dict(values)
    pending = list(netlist)
    while pending:
        ready = [one for one in pending if all(net in values for pin, net in one[2].items() if pin not in OUTPUTS)]
        assert ready, "the netlist has a loop or an undriven net"
        for one in ready:
            cell, _, pins = one
            if cell == "DCVSL_XOR2":
                assert values[pins["A"]] != values[pins["A_N"]] and values[pins["B"]] != values[pins["B_N"]]
            given = {pin: values[net] for pin, net in pins.items() if pin not in OUTPUTS}
            for pin, value in FUNCTIONS[cell](given).items():
                if pins.get(pin):
                    values[pins[pin]] = value
            pending.remove(one)
    return values


def bus(name, width, number):
    return {f"{name}[{bit}]": bool(number >> bit & 1) for bit in range(width)}


def quiet(address=0, data=0, select=False, choice=0):
    """Input levels of the block with the given address, data, select and multiplexer data."""
    bits = make_block.DATA_BITS
    return (bus("address", 4, address) | bus("address_n", 4, ~address) | bus("data", bits, data)
            | bus("data_n", bits, ~data) | bus("mux_data", 2, choice) | {"enable": True, "clear": False, "select": select})


def test_block_v_decodes_gates_the_parity_and_selects():
    netlist = instances(NETLIST.read_text())
    print(f"{len(netlist)} instances")
    for address in range(16):
        values = evaluate(netlist, quiet(address=address))
        assert [values[f"word[{word}]"] for word in range(16)] == [word == address for word in range(16)]
    words = 1 << make_block.DATA_BITS
    for data in range(words):
        for enable, clear in ((False, False), (True, False), (True, True)):
            values = evaluate(netlist, quiet(data=data) | {"enable": enable, "clear": clear})
            odd = bin(data).count("1") % 2 == 1
            assert values["parity_n"] == (not (odd and enable or clear)), f"data {data:0{make_block.DATA_BITS}b}"
    for select in (False, True):
        for choice in range(4):
            values = evaluate(netlist, quiet(select=select, choice=choice))
            assert values["mux_n"] == (not bool(choice >> select & 1)), f"select {select}, mux_data {choice:02b}"
    print(f"16 addresses, {words} data words with enable and clear, and 8 multiplexer states agree")
