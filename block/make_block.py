"""Proving block netlist"""

import argparse
import re
import sys
from fractions import Fraction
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
        netlist.instance("INV_X1", f"word_driver{word}", {"A": f"word_n[{word}]", "Y": f"word[{word}]"})


def parity(netlist):
    netlist.inputs += ["[7:0] data", "[7:0] data_n", "enable", "clear"]
    netlist.outputs.append("parity_n")
    netlist.wires += ["[3:0] pair", "[3:0] pair_n", "[1:0] quad", "[1:0] quad_n", "odd", "odd_n"]

    # build the XOR tree on true and complement rails
    levels = [("data", 8), ("pair", 4), ("quad", 2), ("odd", 1)]
    number = 0
    for (source, width), (target, _) in zip(levels, levels[1:]):
        for index in range(width // 2):
            left, right = (f"{source}[{2 * index + side}]" for side in (0, 1))
            output = target if target == "odd" else f"{target}[{index}]"
            pins = {"A": left, "A_N": complement(left), "B": right, "B_N": complement(right),
                    "Y": output, "Y_N": complement(output)}
            netlist.instance("DCVSL_XOR2", f"parity_xor{number}", pins)
            number += 1

    # gate the parity: parity_n = !(odd & enable | clear)
    netlist.instance("AOI21_X1", "parity_gate", {"A1": "odd", "A2": "enable", "B": "clear", "Y": "parity_n"})


def complement(net):
    return re.sub(r"^(\w+)", r"\1_n", net)


def build():
    netlist = Netlist()
    decoder(netlist)
    parity(netlist)
    return netlist


def logic_cells():
    """The cells of signoff/cells.toml that hold a transistor."""
    return [name for name in load_cell_list(ROOT / "signoff" / "cells.toml") if devices(name)]


def devices(cell):
    """The devices of cells/CELL.spice, as the generator reads them."""
    return read_netlist(ROOT / "cells" / f"{cell}.spice",
                        load_rules(ROOT / "rules" / "sky130.rules")).devices


def gate_width(cell, pin):
    return sum(device.w for device in devices(cell) if device.gate == pin)


def widths(cell, kind):
    """Widths of the nfets (kind "n") or pfets ("p"), in um."""
    return sorted(device.w for device in devices(cell) if device.kind == kind)


def path_effort():
    """Logical effort figures of the decoder path, from the cells' gate widths and from the lecture."""
    inverter, nand = gate_width("INV_X1", "A"), gate_width("NAND2_X1", "A")

    # NAND2_X1 drives as INV_X1 only if its series nfets are twice as wide
    if widths("NAND2_X1", "n") != [2 * widths("INV_X1", "n")[0]] * 2 or widths("NAND2_X1", "p") != widths("INV_X1", "p") * 2:
        sys.exit("NAND2_X1 no longer drives as INV_X1; the logical effort below assumes it does")
    nand_effort = nand / inverter

    electrical = WORD_LINE_UNITS / ADDRESS_UNITS
    # each address literal feeds two predecode NAND2s, each predecode line four word NAND2s
    branching = 2 * 4
    stages = 4
    effort = nand_effort ** 2
    lecture_effort = float(LECTURE_EFFORT)
    figures = {"G": (effort, lecture_effort), "B": (branching, LECTURE_BRANCHING), "H": (electrical, LECTURE_ELECTRICAL)}
    figures["F"] = (effort * branching * electrical, lecture_effort * LECTURE_BRANCHING * LECTURE_ELECTRICAL)
    figures["N"] = (stages, LECTURE_STAGES)
    figures["f"] = tuple(value ** (1 / stages) for value in figures["F"])
    figures["D"] = (stages * figures["f"][0] + LECTURE_PARASITIC, LECTURE_DELAY)

    # add the delay with every gate at X1: NAND2 into INV, INV into four NAND2 inputs, INV into the word line
    word_line = WORD_LINE_UNITS / INVERTER_UNITS
    single = 1 + 4 * nand_effort + 1 + word_line + LECTURE_PARASITIC
    figures["D_X1"] = (single, None)
    return figures, nand_effort, word_line


def print_effort():
    figures, nand_effort, word_line = path_effort()
    print(f"decoder path NAND2-INV-NAND2-INV, beside {LECTURE}, Decoder: Comparison")
    print(f"loads: a word line is {word_line:.0f} INV_X1 inputs ({WORD_LINE_UNITS} units), "
          f"an address input may present {ADDRESS_UNITS / INVERTER_UNITS:.2f} ({ADDRESS_UNITS} units)")
    print(f"NAND2_X1 input: g = {nand_effort:.3f} from its gate widths (the lecture's unit gate: 4/3)")
    rows = [("logical effort", "G"), ("branching effort", "B"), ("electrical effort", "H"), ("path effort", "F"),
            ("stages", "N"), ("best stage effort", "f"), ("delay, P = 6", "D"), ("delay, every gate X1", "D_X1")]
    print(f"  {'figure':<22} {'block':>8} {'lecture':>8}")
    for label, key in rows:
        block, lecture = figures[key]
        shown = "-" if lecture is None else f"{lecture:8.3g}" if key != "G" else "16/9"
        print(f"  {label:<22} {block:8.3g} {shown:>8}")
    print("  the lecture's F and best stage effort follow from its G, B and H")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    # build and check cell use
    netlist = build()
    used = {cell for cell, _, _ in netlist.instances}
    if missing := [cell for cell in logic_cells() if cell not in used]:
        sys.exit(f"the block leaves out {', '.join(missing)}")
    print(f"{len(netlist.instances)} instances of {', '.join(sorted(used))}")

    print_effort()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(netlist.text())
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
