"""Proving block report"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

import make_block
import tap_distance
from zone_knit.cell import BuildError, run_name

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "block"
REPORT = ROOT / "reports" / "block.md"
COMMAND = "python block/report.py"

STEPS = {"read": "read the LEFs and the netlist, link", "floorplan": "floorplan, rows and tracks", "pins": "place the pins",
         "taps": "taps and end caps", "power": "power grid", "place": "global and detailed placement",
         "global_route": "global route", "detailed_route": "detailed route", "fill": "filler cells",
         "write": "write DEF and ODB"}
ROLES = {"INV_X1": "predecode inverters, select inverter", "INV_X4": "word-line drivers",
         "NAND2_X1": "predecode and word gates", "DCVSL_XOR2": "parity tree", "AOI21_X1": "parity enable and clear",
         "AOI22_X1": "2:1 multiplexer", "BUF_X4": "parity_n and mux_n drivers", "TIE": "the parity tree's spare leaf",
         "TAP": "taps and end caps", "FILL_X1": "fill", "FILL_X2": "fill", "FILL_X4": "fill"}


class ReportError(Exception):
    pass


def read_pairs(path):
    if not path.exists():
        raise ReportError(f"{path} is missing: run make block")
    pairs = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, value = line.partition(" ")
            pairs[key] = value.strip()
    return pairs


def def_section(text, name):
    body = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END\s+{name}", text, re.M | re.S)
    if not body:
        raise ReportError(f"the DEF has no {name} section")
    return [entry for entry in body[1].split(";") if entry.strip()]


def wire_length(text):
    """Length of the signal wiring in the DEF NETS section, in um."""
    scale = int(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)[1])
    total = 0
    for entry in def_section(text, "NETS"):
        for segment in re.split(r"\b(?:ROUTED|NEW)\b", entry)[1:]:
            points, last = [], None
            for x, y in re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", segment.split("RECT")[0]):
                point = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y))
                points.append(point)
                last = point
            total += sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(points, points[1:]))
    return total / scale


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def write(output):
    metrics, times = read_pairs(BUILD / "metrics.txt"), read_pairs(BUILD / "times.txt")
    def_path = BUILD / "block.def"
    if not def_path.exists():
        raise ReportError(f"{def_path} is missing: run make block")
    text = def_path.read_text()
    for key in ("core_area_um2", "utilisation", "target_utilisation", "route_violations", "openroad"):
        if key not in metrics:
            raise ReportError(f"build/block/metrics.txt has no {key}: the flow stopped early")
    if missing := [step for step in STEPS if step not in times]:
        raise ReportError(f"build/block/times.txt has no time for {', '.join(missing)}")

    run = run_name(ROOT)
    print(f"figures of {run}")
    counts = Counter(entry.split()[2] for entry in def_section(text, "COMPONENTS"))
    length = wire_length(text)
    macros = tap_distance.read_macros(tap_distance.library_lefs())
    distance, farthest_name, farthest_master = tap_distance.worst_distance(tap_distance.read_placement(def_path, macros), macros)
    effort = make_block.path_effort()
    tools = f"OpenROAD {metrics['openroad']} on {metrics.get('threads', '?')} threads"

    cell_rows = [(cell, counts[cell], macros[cell].kind, ROLES.get(cell, ""))
                 for cell in sorted(counts, key=lambda cell: (-counts[cell], cell))]
    cell_rows.append(("total", sum(counts.values()), "", ""))
    floor_rows = [
        ("core area", f"{float(metrics['core_area_um2']):.1f} um2"),
        ("rows x sites", f"{metrics.get('rows', '?')} x {metrics.get('sites', '?')} of zk_site"),
        ("utilisation (row cells, no taps or fill)", f"{100 * float(metrics['utilisation']):.1f}% (target {100 * float(metrics['target_utilisation']):.0f}%)"),
        ("signal wire length (DEF NETS)", f"{length:.1f} um"),
        ("detailed-route violations", metrics["route_violations"]),
        ("farthest cell from a tap in its row", f"{distance:.2f} um ({farthest_name}, {farthest_master}); limit 15 um"),
    ]
    effort_rows = []
    labels = [("logical effort G", "G"), ("branching effort B", "B"), ("electrical effort H", "H"), ("path effort F = GBH", "F"),
              ("stages N", "N"), ("best stage effort F^(1/N)", "f"), ("delay N F^(1/N) + P, P = 6", "D")]
    for label, key in labels:
        loads, sized, lecture = effort.figures[key]
        lecture_text = "16/9 (1.78)" if key == "G" else f"{lecture:.3g}"
        if key in ("F", "f"):
            lecture_text += " (from its G, B, H)"
        effort_rows.append((label, f"{loads:.3g}", f"{sized:.3g}", lecture_text))
    stage_rows = [(number, stage.gate, stage.load, f"{stage.effort:.2f}", f"{stage.single:.2f}")
                  for number, stage in enumerate(effort.stages, 1)]
    stage_rows.append(("", "", f"delay, sum of the stage efforts + P = {make_block.LECTURE_PARASITIC}",
                       f"{effort.delay:.1f}", f"{effort.single_delay:.1f}"))
    time_rows = [(step, STEPS[step], f"{float(times[step]):.2f}") for step in STEPS]
    time_rows.append(("total", "", f"{sum(float(times[step]) for step in STEPS):.2f}"))

    document = f"""# Proving block

The proving block places and routes every row cell of the library in one small design, so that the sign-off can check the cells in rows, beside taps and fill, with real wiring over them. It holds four circuits:

- the 4:16 register-file decoder of the lecture example, with true and complementary address inputs, NAND2_X1 and INV_X1 predecoding each address pair, a NAND2_X1 for each word, and an INV_X4 driving each word line;
- an eight-leaf parity tree of seven DCVSL_XOR2 cells, fed with seven complementary data bits and a TIE on the eighth leaf;
- an AOI21_X1 that gates the parity with an enable and a clear, and a BUF_X4 that drives parity_n;
- the lecture's 2:1 multiplexer, an AOI22_X1 with an INV_X1 for the select complement, and a BUF_X4 that drives mux_n.

The netlist `block/block.v` is written by `python block/make_block.py`, which refuses a netlist that leaves out a logic cell of the library, leaves a cell input open or undriven, puts one on a constant or a rail, or drives a net twice. It also prints the decoder's logical effort. `make block` draws the cells, runs `block/flow.tcl` in OpenROAD, streams the routed DEF into `build/block/block.gds` with `block/stream.py`, checks the tap distance with `block/tap_distance.py` and rewrites this report with `{COMMAND}`. Every output stays under `build/block/`. The sign-off's routed check reads `build/block/block.odb` and `build/block/block.gds`, so you must run `make block` before `make signoff`. Each table below names the run that made it by the commit that `make block` was run at.

## Ports

{table(["Port", "Direction", "Function"], [
        ("address[3:0], address_n[3:0]", "input", "word address, true and complement"),
        ("word[15:0]", "output", "word lines, word[i] high when address = i"),
        (f"data[{make_block.DATA_BITS - 1}:0], data_n[{make_block.DATA_BITS - 1}:0]", "input", "parity data, true and complement"),
        ("enable", "input", "passes the parity"),
        ("clear", "input", "forces parity_n low"),
        ("parity_n", "output", "low while clear is high, or while enable is high and data has odd parity"),
        ("select", "input", "multiplexer select, mux_data[1] while high and mux_data[0] while low"),
        ("mux_data[1:0]", "input", "multiplexer data"),
        ("mux_n", "output", "complement of the selected mux_data bit"),
    ])}

You must drive each complementary pair with exactly opposite levels, because the DCVSL_XOR2 inputs come in pairs. The AOI22_X1 gives the complement of the selected bit, and BUF_X4 does not invert, so the multiplexer's port is mux_n. Both select literals are on the inner inputs (A1 and B1), because select_n arrives one inverter later than the data (Lecture 8: Combinational Circuit Design, Inner & Outer Inputs).

## Tied inputs

The parity tree has eight leaves and the block has seven data bits, so the eighth leaf is tied to 0. The TIE parity_tie drives B of parity_xor3 from its LO output and B_N from its HI output. A DCVSL pair must be exactly complementary, which the two outputs of one TIE always are, and the tied leaf keeps the tree at three even levels. These are the only constant inputs of the block. Each TIE output reaches one gate input and no port, and no cell input is connected to VPWR or VGND.

## Layout

The flow reads the technology LEF and the cell LEFs from `build/lef`, puts the die corner at the origin and the rows in phase with the routing tracks (li1 and met2 on x = 0.23 + 0.46j, met1 on y = 0.17 + 0.34k), inserts TAP as the tap and end cap every 14 um, and builds met1 rails under the cells with met4 straps. Signals are routed on met1 to met5. li1 carries only the cell pins, which the router reaches through mcon. Global placement takes no seed and is deterministic, and the detailed router runs with seed 1 and at most 64 iterations.

Cells placed in {run}, {tools}:

{table(["Cell", "Instances", "LEF class", "Use"], cell_rows)}

Floorplan and routing of {run}:

{table(["Figure", "Value"], floor_rows)}

The tap distance is taken in each row, from every point of a cell's box to the nearest TAP box, and must not exceed 15 um (LU.2 and LU.3, which Magic also checks on the routed GDS).

## Decoder path effort

The decoder path is NAND2-INV-NAND2-INV, with INV_X4 as the last stage. The block's figures, from `python block/make_block.py` in {run}, stand beside the row of the same design in Lecture 8: Combinational Circuit Design (McDermott, UT Austin), section Decoder: Comparison. The lecture's loads are a word line of 96 unit transistor widths ({effort.word_line:.0f} INV_X1 inputs) and an address input that may present 10. The block's address input presents two NAND2_X1 inputs ({effort.address_units:.2f} units), which gives the second column. Input capacitances come from the cells' gate widths, in which a NAND2_X1 input is {effort.nand:.3f} INV_X1 inputs (the lecture's unit gate has 4/3) and an INV_X4 input is {effort.driver:.3f}.

{table(["Figure", "Block, lecture's loads", "Block, as sized", "Lecture"], effort_rows)}

The text copy of the slides drops the digits 1 and 2, so there the row reads 6/9 and 9.7. 16/9 and 19.7 are the values that agree with the slide's own H = 9.6, B = 8 and P = 6.

The stage efforts g h that the block's sizes give, in {run}, are listed below beside the same path with every gate at X1 (an INV_X1 word-line driver). The parasitic delay P does not change with size.

{table(["Stage", "Gate", "Load", f"g h, {make_block.WORD_DRIVER} driver", "g h, every gate X1"], stage_rows)}

INV_X4 drives the word line at a stage effort of {effort.stages[-1].effort:.0f} where INV_X1 drove {effort.stages[-1].single:.0f}, and the path delay falls from {effort.single_delay:.1f} to {effort.delay:.1f}. With the block's own address load, even stage efforts of {effort.figures["f"][1]:.2f} would give {effort.figures["D"][1]:.1f}. The stages are uneven because every gate other than the word-line driver is X1.

## Runtimes

Step times of {run}, from `build/block/times.txt`:

{table(["Step", "Work", "Seconds"], time_rows)}
"""
    output.write_text(document)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.output)
    except (ReportError, BuildError, tap_distance.DistanceError) as error:
        sys.exit(f"report.py: {error}")


if __name__ == "__main__":
    main()
