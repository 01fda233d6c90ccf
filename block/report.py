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
    figures, nand_effort, word_line = make_block.path_effort()
    tools = f"OpenROAD {metrics['openroad']} on {metrics.get('threads', '?')} threads"

    cell_rows = [(cell, counts[cell], macros[cell].kind) for cell in sorted(counts, key=lambda cell: (-counts[cell], cell))]
    cell_rows.append(("total", sum(counts.values()), ""))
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
              ("stages N", "N"), ("best stage effort F^(1/N)", "f"), ("delay N F^(1/N) + P, P = 6", "D"),
              ("delay with every gate at X1", "D_X1")]
    for label, key in labels:
        block, lecture = figures[key]
        lecture_text = "16/9 (1.78)" if key == "G" else "-" if lecture is None else f"{lecture:.3g}"
        if key in ("F", "f"):
            lecture_text += " (from its G, B, H)"
        effort_rows.append((label, f"{block:.3g}", lecture_text))
    time_rows = [(step, STEPS[step], f"{float(times[step]):.2f}") for step in STEPS]
    time_rows.append(("total", "", f"{sum(float(times[step]) for step in STEPS):.2f}"))

    document = f"""# Proving block

The proving block places and routes every row cell of the library in one small design, so that the sign-off can check the cells in rows, beside taps and fill, with real wiring over them. It holds three circuits:

- the 4:16 register-file decoder of the lecture example, with true and complementary address inputs, NAND2_X1 and INV_X1 predecoding each address pair, a NAND2_X1 for each word, and an INV_X1 driving each word line;
- an 8-input parity tree of seven DCVSL_XOR2 cells, fed with complementary data;
- an AOI21_X1 that gates the parity with an enable and a clear.

The netlist `block/block.v` is written by `python block/make_block.py`, which also prints the decoder's logical effort. `make block` draws the cells, runs `block/flow.tcl` in OpenROAD, streams the routed DEF into `build/block/block.gds` with `block/stream.py`, checks the tap distance with `block/tap_distance.py` and rewrites this report with `{COMMAND}`. Every output stays under `build/block/`. The sign-off's routed check reads `build/block/block.odb` and `build/block/block.gds`, so you must run `make block` before `make signoff`. Each table below names the run that made it by the commit that `make block` was run at.

## Ports

{table(["Port", "Direction", "Function"], [
        ("address[3:0], address_n[3:0]", "input", "word address, true and complement"),
        ("word[15:0]", "output", "word lines, word[i] high when address = i"),
        ("data[7:0], data_n[7:0]", "input", "parity data, true and complement"),
        ("enable", "input", "passes the parity"),
        ("clear", "input", "forces parity_n low"),
        ("parity_n", "output", "low while clear is high, or while enable is high and data has odd parity"),
    ])}

You must drive each complementary pair with exactly opposite levels, because the DCVSL_XOR2 inputs come in pairs.

## Layout

The flow reads the technology LEF and the cell LEFs from `build/lef`, puts the die corner at the origin and the rows in phase with the routing tracks (li1 and met2 on x = 0.23 + 0.46j, met1 on y = 0.17 + 0.34k), inserts TAP as the tap and end cap every 14 um, and builds met1 rails under the cells with met4 straps. Signals are routed on met1 to met5. li1 carries only the cell pins, which the router reaches through mcon. Global placement takes no seed and is deterministic, and the detailed router runs with seed 1 and at most 64 iterations.

Cells placed in {run}, {tools}:

{table(["Cell", "Instances", "LEF class"], cell_rows)}

Floorplan and routing of {run}:

{table(["Figure", "Value"], floor_rows)}

The tap distance is taken in each row, from every point of a cell's box to the nearest TAP box, and must not exceed 15 um (LU.2 and LU.3, which Magic also checks on the routed GDS).

## Decoder path effort

The decoder path is NAND2-INV-NAND2-INV. The block's figures, from `python block/make_block.py` in {run}, stand beside the row of the same design in Lecture 8: Combinational Circuit Design (McDermott, UT Austin), section Decoder: Comparison. The loads are the lecture's: a word line of 96 unit transistor widths ({word_line:.0f} INV_X1 inputs) against an address input that may present 10 ({10 / 3:.2f} INV_X1 inputs). The block's logical effort comes from the cells' gate widths, in which a NAND2_X1 input is {nand_effort:.3f} times an INV_X1 input (the lecture's unit gate has 4/3).

{table(["Figure", "Block", "Lecture"], effort_rows)}

The text copy of the slides drops the digits 1 and 2, so there the row reads 6/9 and 9.7. 16/9 and 19.7 are the values that agree with the slide's own H = 9.6, B = 8 and P = 6. The last row shows the cost of the INV_X1 word-line driver, which drives 32 times its own input, against the best stage effort of about 3.3.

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
