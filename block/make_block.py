"""Proving block netlist"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from functools import cache
from pathlib import Path

from zone_knit.build import load_cell_list
from zone_knit.netlist import read_netlist
from zone_knit.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "block" / "block.v"
COMMAND = "python block/make_block.py"
MODULE = "block"

# the lecture's register-file loads, in unit transistor widths
WORD_LINE_UNITS = 96
ADDRESS_UNITS = 10
INVERTER_UNITS = 3

# the lecture's NAND2-INV-NAND2-INV row, Decoder: Comparison. The slides' text layer drops the digits 1 and 2
# (6/9, 9.7); 16/9 and 19.7 are the values that agree with its H, B and P.
LECTURE_STAGES = 4
LECTURE_EFFORT = Fraction(16, 9)
LECTURE_BRANCHING = 8
LECTURE_ELECTRICAL = 9.6
LECTURE_PARASITIC = 6
LECTURE_DELAY = 19.7
LECTURE = "Lecture 8: Combinational Circuit Design (McDermott, UT Austin)"

# seven data bits, so the parity tree's eighth leaf is tied to 0
DATA_BITS = 7
WORD_DRIVER = "INV_X4"
TIE_CELL = "TIE"


class Netlist:
    def __init__(self):
        self.inputs, self.outputs, self.wires, self.instances = [], [], [], []

    def instance(self, cell, name, pins):
        self.instances.append((cell, name, pins))

    def text(self):
        lines = [f"// Written by `{COMMAND}`. Do not edit.", f"module {MODULE} ("]
        ports = [f"  input {declared}" for declared in self.inputs] + [f"  output {declared}" for declared in self.outputs]
        lines += [",\n".join(ports), ");", ""]
        lines += [f"  wire {declared};" for declared in self.wires] + [""]
        for cell, name, pins in self.instances:
            connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {cell} {name} ({connections});")
        lines += ["endmodule", ""]
        return "\n".join(lines)


def decoder(netlist):
    netlist.inputs += ["[3:0] address", "[3:0] address_n"]
    netlist.outputs.append("[15:0] word")
    netlist.wires += ["[3:0] low_n", "[3:0] low", "[3:0] high_n", "[3:0] high", "[15:0] word_n"]

    # predecode each address pair
    for half, first in (("low", 0), ("high", 2)):
        for line in range(4):
            literal = [f"address[{first + bit}]" if line >> bit & 1 else f"address_n[{first + bit}]" for bit in (0, 1)]
            netlist.instance("NAND2_X1", f"{half}_nand{line}", {"A": literal[0], "B": literal[1], "Y": f"{half}_n[{line}]"})
            netlist.instance("INV_X1", f"{half}_inverter{line}", {"A": f"{half}_n[{line}]", "Y": f"{half}[{line}]"})

    # combine the halves and drive the word lines
    for word in range(16):
        netlist.instance("NAND2_X1", f"word_nand{word}", {"A": f"low[{word % 4}]", "B": f"high[{word // 4}]", "Y": f"word_n[{word}]"})
        netlist.instance(WORD_DRIVER, f"word_driver{word}", {"A": f"word_n[{word}]", "Y": f"word[{word}]"})


def parity(netlist):
    netlist.inputs += [f"[{DATA_BITS - 1}:0] data", f"[{DATA_BITS - 1}:0] data_n", "enable", "clear"]
    netlist.outputs.append("parity_n")
    netlist.wires += ["tie_high", "tie_low", "[3:0] pair", "[3:0] pair_n", "[1:0] quad", "[1:0] quad_n", "odd", "odd_n",
                      "parity_unbuffered_n"]

    # tie the spare leaf to 0: LO on the true input, HI on the complement
    netlist.instance(TIE_CELL, "parity_tie", {"HI": "tie_high", "LO": "tie_low"})
    level = [(f"data[{bit}]", f"data_n[{bit}]") for bit in range(DATA_BITS)] + [("tie_low", "tie_high")]

    # build the XOR tree on true and complement rails
    number = 0
    for target in ("pair", "quad", "odd"):
        width = len(level) // 2
        outputs = [(target, f"{target}_n")] if width == 1 else [(f"{target}[{index}]", f"{target}_n[{index}]") for index in range(width)]
        for (left, left_n), (right, right_n), (true, false) in zip(level[0::2], level[1::2], outputs):
            pins = {"A": left, "A_N": left_n, "B": right, "B_N": right_n, "Y": true, "Y_N": false}
            netlist.instance("DCVSL_XOR2", f"parity_xor{number}", pins)
            number += 1
        level = outputs

    # gate the parity, parity_n = !(odd & enable | clear), and buffer it
    netlist.instance("AOI21_X1", "parity_gate", {"A1": "odd", "A2": "enable", "B": "clear", "Y": "parity_unbuffered_n"})
    netlist.instance("BUF_X4", "parity_buffer", {"A": "parity_unbuffered_n", "Y": "parity_n"})


def multiplexer(netlist):
    netlist.inputs += ["select", "[1:0] mux_data"]
    netlist.outputs.append("mux_n")
    netlist.wires += ["select_n", "mux_unbuffered_n"]

    # invert the select
    netlist.instance("INV_X1", "select_inverter", {"A": "select", "Y": "select_n"})

    # put the select literals on the inner inputs, since select_n arrives an inverter late
    pins = {"A1": "select", "A2": "mux_data[1]", "B1": "select_n", "B2": "mux_data[0]", "Y": "mux_unbuffered_n"}
    netlist.instance("AOI22_X1", "multiplexer", pins)
    netlist.instance("BUF_X4", "multiplexer_buffer", {"A": "mux_unbuffered_n", "Y": "mux_n"})


def build():
    netlist = Netlist()
    decoder(netlist)
    parity(netlist)
    multiplexer(netlist)
    return netlist


def logic_cells():
    """The cells of signoff/cells.toml that hold a transistor."""
    return [name for name in load_cell_list(ROOT / "signoff" / "cells.toml") if devices(name)]


@cache
def circuit(cell):
    """cells/CELL.spice, as the generator reads it."""
    return read_netlist(ROOT / "cells" / f"{cell}.spice", load_rules(ROOT / "rules" / "sky130.rules"))


def devices(cell):
    return circuit(cell).devices


def signal_pins(cell):
    """Direction of each signal pin: "input" if it reaches gates only, else "output"."""
    return {port.name: port.direction for port in circuit(cell).ports if port.direction in ("input", "output")}


def bits(declared):
    """The one-bit nets of a declaration such as "[3:0] address"."""
    match = re.fullmatch(r"(?:\[(\d+):(\d+)\]\s+)?(\w+)", declared)
    if not match:
        raise ValueError(f"unreadable declaration {declared!r}")
    if match[1] is None:
        return [match[3]]
    return [f"{match[3]}[{bit}]" for bit in range(int(match[2]), int(match[1]) + 1)]


def connection_problems(netlist):
    """Inputs left open, floating or on a constant, nets with two drivers, undriven outputs, TIE levels on ports."""
    inputs = {net for declared in netlist.inputs for net in bits(declared)}
    outputs = {net for declared in netlist.outputs for net in bits(declared)}
    declared = inputs | outputs | {net for wire in netlist.wires for net in bits(wire)}
    drivers = {net: ["an input port"] for net in inputs}
    readers, tied, problems = {}, set(), []

    # sort every pin into drivers and readers
    for cell, name, pins in netlist.instances:
        directions = signal_pins(cell)
        problems += [f"{name}.{pin} ({cell}) is left open" for pin, direction in directions.items()
                     if direction == "input" and pin not in pins]
        for pin, net in pins.items():
            if pin not in directions:
                problems.append(f"{name} ({cell}) has no signal pin {pin}")
            elif net not in declared:
                problems.append(f"{name}.{pin} is on {net}, which is neither a port nor a wire of the block")
            elif directions[pin] == "output":
                drivers.setdefault(net, []).append(f"{name}.{pin}")
                if cell == TIE_CELL:
                    tied.add(net)
            else:
                readers.setdefault(net, []).append(f"{name}.{pin}")

    # judge each net
    problems += [f"{net} is driven by {' and '.join(sources)}" for net, sources in drivers.items() if len(sources) > 1]
    problems += [f"{net} is read by {', '.join(pins)} and driven by nothing" for net, pins in readers.items() if net not in drivers]
    problems += [f"the output port {net} is driven by nothing" for net in sorted(outputs) if net not in drivers]
    problems += [f"the TIE level {net} reaches the output port {net}" for net in sorted(tied & outputs)]
    return problems


def gate_width(cell, pin):
    return sum(device.w for device in devices(cell) if device.gate == pin)


def widths(cell, kind):
    """Widths of the nfets (kind "n") or pfets ("p"), in um."""
    return sorted(device.w for device in devices(cell) if device.kind == kind)


def drives_as_inverter(cell, nfets, pfets):
    """Whether a cell's nfets and pfets are the given multiples of INV_X1's widths."""
    unit = {kind: widths("INV_X1", kind)[0] for kind in "np"}
    for kind, factors in (("n", nfets), ("p", pfets)):
        found = widths(cell, kind)
        if len(found) != len(factors) or not all(math.isclose(width, factor * unit[kind], rel_tol=1e-9)
                                                 for width, factor in zip(found, sorted(factors))):
            return False
    return True


@dataclass
class Stage:
    gate: str
    load: str
    effort: float
    single: float


@dataclass
class PathEffort:
    nand: float
    driver: float
    word_line: float
    address_units: float
    figures: dict
    stages: list
    delay: float
    single_delay: float


def path_effort():
    """Logical effort of the decoder path from the cells' gate widths, beside the lecture's."""
    inverter = gate_width("INV_X1", "A")

    # check that NAND2_X1 drives as INV_X1 and INV_X4 as four of them, which the stage efforts assume
    if not drives_as_inverter("NAND2_X1", [2, 2], [1, 1]):
        sys.exit("NAND2_X1 no longer drives as INV_X1; the logical effort below assumes it does")
    if not drives_as_inverter(WORD_DRIVER, [4], [4]):
        sys.exit(f"{WORD_DRIVER} is no longer four INV_X1 in parallel; the logical effort below assumes it is")
    nand = gate_width("NAND2_X1", "A") / inverter
    driver = gate_width(WORD_DRIVER, "A") / inverter

    # path figures at the lecture's loads and at the block's own address load, two NAND2_X1 inputs
    word_line = WORD_LINE_UNITS / INVERTER_UNITS
    address_units = 2 * nand * INVERTER_UNITS
    stages = 4
    # each address literal feeds two predecode NAND2s, each predecode line four word NAND2s
    branching = 2 * 4
    effort = nand ** 2
    lecture_effort = float(LECTURE_EFFORT)
    figures = {"G": (effort, effort, lecture_effort), "B": (branching, branching, LECTURE_BRANCHING),
               "H": (WORD_LINE_UNITS / ADDRESS_UNITS, WORD_LINE_UNITS / address_units, LECTURE_ELECTRICAL)}
    figures["F"] = tuple(g * b * h for g, b, h in zip(figures["G"], figures["B"], figures["H"]))
    figures["N"] = (stages, stages, LECTURE_STAGES)
    figures["f"] = tuple(value ** (1 / stages) for value in figures["F"])
    figures["D"] = (stages * figures["f"][0] + LECTURE_PARASITIC, stages * figures["f"][1] + LECTURE_PARASITIC, LECTURE_DELAY)

    # take each stage's effort g C_load / C_in, in INV_X1 inputs: gate, g, load text, then C_in and C_load as sized and at X1
    path = [
        ("NAND2_X1", nand, "one INV_X1 input", (nand, 1), (nand, 1)),
        ("INV_X1", 1, "four NAND2_X1 inputs", (1, 4 * nand), (1, 4 * nand)),
        ("NAND2_X1", nand, f"one {WORD_DRIVER} input (one INV_X1 input at X1)", (nand, driver), (nand, 1)),
        (f"{WORD_DRIVER} (INV_X1 at X1)", 1, f"the word line, {WORD_LINE_UNITS} units", (driver, word_line), (1, word_line)),
    ]
    rows = [Stage(gate, load, logical * sized[1] / sized[0], logical * single[1] / single[0])
            for gate, logical, load, sized, single in path]
    delay = sum(row.effort for row in rows) + LECTURE_PARASITIC
    single_delay = sum(row.single for row in rows) + LECTURE_PARASITIC
    return PathEffort(nand, driver, word_line, address_units, figures, rows, delay, single_delay)


def print_effort():
    effort = path_effort()
    print(f"decoder path NAND2-INV-NAND2-{WORD_DRIVER}, beside {LECTURE}, Decoder: Comparison")
    print(f"loads: a word line is {effort.word_line:.0f} INV_X1 inputs ({WORD_LINE_UNITS} units); an address input "
          f"may present {ADDRESS_UNITS} units and presents {effort.address_units:.2f} (two NAND2_X1 inputs)")
    print(f"from gate widths: a NAND2_X1 input is {effort.nand:.3f} INV_X1 inputs (the lecture's unit gate: 4/3), "
          f"an {WORD_DRIVER} input {effort.driver:.3f}")
    rows = [("logical effort G", "G"), ("branching effort B", "B"), ("electrical effort H", "H"), ("path effort F", "F"),
            ("stages N", "N"), ("best stage effort f", "f"), ("delay N f + P, P = 6", "D")]
    print(f"  {'figure':<22} {'lecture loads':>13} {'as sized':>9} {'lecture':>8}")
    for label, key in rows:
        loads, sized, lecture = effort.figures[key]
        shown = "16/9" if key == "G" else f"{lecture:.3g}"
        print(f"  {label:<22} {loads:13.3g} {sized:9.3g} {shown:>8}")
    print("  the lecture's F and f follow from its G, B and H")
    print("stage efforts g h of the block's sizes, beside every gate at X1")
    for number, stage in enumerate(effort.stages, 1):
        print(f"  {number} {stage.gate:<22} {stage.load:<46} {stage.effort:6.2f} {stage.single:6.2f}")
    print(f"  delay, sum of stage efforts + P = {LECTURE_PARASITIC}: {effort.delay:.1f} with {WORD_DRIVER}, "
          f"{effort.single_delay:.1f} with every gate at X1")
    return effort


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    # build and check cell use and connections
    netlist = build()
    used = {cell for cell, _, _ in netlist.instances}
    if missing := [cell for cell in logic_cells() if cell not in used]:
        sys.exit(f"the block leaves out {', '.join(missing)}")
    if problems := connection_problems(netlist):
        sys.exit("the block's connections are wrong:\n  " + "\n  ".join(problems))
    print(f"{len(netlist.instances)} instances of {', '.join(sorted(used))}; every input is driven")

    print_effort()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(netlist.text())
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
