"""DCVSL_XOR2 load width study"""

import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from zone_knit.cell import BuildError, NFET, PFET, run_name, write_file  # noqa: E402
from zone_knit.margin import DECK, figure_name, simulate  # noqa: E402
from zone_knit.sizing import load_cell, load_sizing, size_cell  # noqa: E402
from zone_knit.spice import SUPPLY_NODES, corner_lines, ports_of, run_ngspice  # noqa: E402

CELL = "DCVSL_XOR2"
TOML = ROOT / "cells" / f"{CELL}.toml"
SIZING = ROOT / "cells" / "sizing.toml"
REPORT = ROOT / "reports" / "dcvsl.md"
COMMAND = "python studies/dcvsl_load.py"
SIGNOFF = ["signoff", "run", "signoff/zone_knit.toml", "--only", "spec"]
LIMITS = ROOT / "signoff" / "zone_knit.limits.toml"
SPEC_ROW = "dcvsl_xor2_overturn"
WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.84, 1.0, 1.2)

# corners of the sign-off limits
MARGIN_CORNER = ("ss", 1.60, 100)
DELAY_CORNER = ("tt", 1.80, 25)

# delay bench: input ramp, edge times, gate loads on Y
RAMP_PS = 50
RISE_NS = 1.0
FALL_NS = 4.0
END_NS = 7.0
LOADS = 4
LOAD_WORDS = "four"
LENGTH_UM = 0.15


def sized_copy(width: float, folder: Path) -> Path:
    """The cell sized with another load width, in a folder of its own."""
    folder.mkdir(parents=True)
    text = TOML.read_text()
    changed, count = re.subn(r"(?m)^load_um\s*=.*$", f"load_um = {width}", text)
    if count != 1:
        raise BuildError(f"{TOML}: expected exactly one load_um line, found {count}")

    # size beside a copy of the sizing table
    toml = folder / TOML.name
    toml.write_text(changed)
    shutil.copy(SIZING, folder / SIZING.name)
    netlist = folder / f"{CELL}.spice"
    size_cell(toml, netlist)
    return netlist


def delay_deck(netlist: Path) -> str:
    """A rising then falling with A_N opposite at B = 0, Y driving four unit inverters."""
    process, vdd, temp = DELAY_CORNER
    sizing = load_sizing(SIZING)
    ramp = RAMP_PS * 1e-3
    high, low = f"{vdd:g}", "0"
    rising = (f"pwl(0 {low} {RISE_NS}n {low} {RISE_NS + ramp:g}n {high} {FALL_NS}n {high} "
              f"{FALL_NS + ramp:g}n {low})")
    falling = (f"pwl(0 {high} {RISE_NS}n {high} {RISE_NS + ramp:g}n {low} {FALL_NS}n {low} "
               f"{FALL_NS + ramp:g}n {high})")
    nodes = {"A": "a", "A_N": "a_n", "B": "0", "B_N": "vpwr", "Y": "y", "Y_N": "y_n",
             **SUPPLY_NODES}
    connections = " ".join(nodes[port] for port in ports_of(netlist))
    lines = [f"* {CELL} delay at {process}, {vdd:g} V, {temp:g} C",
             *corner_lines(process),
             f".temp {temp:g}",
             f'.include "{netlist}"',
             f"vsup vpwr 0 {vdd:g}",
             f"va a 0 {rising}",
             f"va_n a_n 0 {falling}",
             f"x0 {connections} {CELL}"]

    # four unit inverters as the load on Y
    for index in range(LOADS):
        lines += [f"xload{index}n out{index} y 0 0 {NFET} w={sizing.unit_nfet_um:g} "
                  f"l={LENGTH_UM:g}",
                  f"xload{index}p out{index} y vpwr vpwr {PFET} w={sizing.unit_pfet_um:g} "
                  f"l={LENGTH_UM:g}"]
    half = vdd / 2
    lines += [f".tran 1p {END_NS:g}n 0 2p",
              f".meas tran rise trig v(a) val={half:g} rise=1 targ v(y) val={half:g} rise=1",
              f".meas tran fall trig v(a) val={half:g} fall=1 targ v(y) val={half:g} fall=1",
              ".end"]
    return "\n".join(lines) + "\n"


def measure(width: float, folder: Path) -> dict[str, float]:
    netlist = sized_copy(width, folder / "cell")

    # margin at the slow corner
    process, vdd, temp = MARGIN_CORNER
    figures, _ = simulate(ROOT / DECK, [netlist], process, vdd, temp, folder / "margin")
    margin = figures[figure_name(load_cell(TOML))]

    # delays at the typical corner
    delays = run_ngspice(delay_deck(netlist), folder / "delay")
    point = {"width": width, "margin": margin, "rise": delays["rise"] * 1e12,
             "fall": delays["fall"] * 1e12}
    print(f"  load {width:g} um: margin {margin:.3f} of vdd, rise {point['rise']:.1f} ps, "
          f"fall {point['fall']:.1f} ps", flush=True)
    return point


def signoff_figures() -> dict[str, float]:
    """The sign-off's spec row for the committed cell, per corner, on the extracted netlist."""
    print(f"running {' '.join(SIGNOFF)}", flush=True)
    result = subprocess.run(SIGNOFF, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    match = re.search(r"logs in (\S+)", output)
    if match is None:
        raise BuildError(f"{' '.join(SIGNOFF)} named no log folder:\n{output}")
    values = Path(match.group(1))
    if not values.is_absolute():
        values = ROOT / values
    values = values / "spec" / "values.csv"
    if not values.is_file():
        raise BuildError(f"{values}: not written; run make cells first\n{output}")

    # read the row's value at each corner
    found = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == SPEC_ROW:
                if row["netlist"] != "layout":
                    raise BuildError(f"{values}: {SPEC_ROW} at {row['where']} was measured on "
                                     f"the {row['netlist']}, not the extracted layout")
                found[row["where"]] = float(row["value"])
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        if corner not in found:
            raise BuildError(f"{values}: no value of {SPEC_ROW} at {corner}\n{output}")
        print(f"  {SPEC_ROW} at {corner}: {found[corner]:.3f} of vdd")
    return found


def spec_limit() -> float:
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == SPEC_ROW]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BuildError(f"{LIMITS}: expected one {SPEC_ROW} row with a max")
    return float(rows[0]["max"])


def report_text(points: list[dict[str, float]], chosen: float, signed: dict[str, float],
                run: str) -> str:
    limit = spec_limit()
    margin_process, margin_vdd, margin_temp = MARGIN_CORNER
    delay_process, delay_vdd, delay_temp = DELAY_CORNER
    sizing = load_sizing(SIZING)
    by_width = {point["width"]: point for point in points}
    mine = by_width[chosen]
    extraction = signed["ss_100C_1v60"] - mine["margin"]

    table = ["| Load width (um) | ss margin (share of vdd) | tt rise delay (ps) "
             "| tt fall delay (ps) |",
             "|---|---|---|---|"]
    for point in points:
        label = f"**{point['width']:.2f}** (chosen)" if point["width"] == chosen \
            else f"{point['width']:.2f}"
        table.append(f"| {label} | {point['margin']:.3f} | {point['rise']:.1f} | "
                     f"{point['fall']:.1f} |")

    # margin against the limit
    inside = [point for point in points if point["margin"] <= limit]
    outside = [point["width"] for point in points if point["margin"] > limit]
    margins = [point["margin"] for point in points]
    sentences = ["The load width is chosen for margin first and for speed second."]
    if margins == sorted(margins):
        sentences.append("The margin figure rises with every step in load width.")
    if outside:
        sentences.append(f"Widths up to {max(point['width'] for point in inside):.2f} um meet "
                         f"the {limit} limit at ss, and {min(outside):.2f} um and wider do not.")
    if mine["margin"] == min(margins):
        sentences.append(f"The chosen {chosen:.2f} um has the lowest figure, "
                         f"{limit - mine['margin']:.3f} of vdd inside the limit.")
    else:
        sentences.append(f"The chosen {chosen:.2f} um has the figure {mine['margin']:.3f}, "
                         f"{limit - mine['margin']:.3f} of vdd inside the limit.")

    # speed, by the slower edge
    def slower(point):
        return max(point["rise"], point["fall"])

    if all(point["fall"] > point["rise"] for point in points):
        sentences.append("The falling output is the slower edge at every width.")
    fastest = min(inside, key=slower)
    if fastest["width"] == chosen:
        sentences.append(f"Of the widths that meet the limit, {chosen:.2f} um is also the "
                         f"fastest, with its slower edge at {slower(mine):.1f} ps.")
    else:
        sentences.append(f"Of the widths that meet the limit, {fastest['width']:.2f} um has the "
                         f"fastest slower edge, {slower(fastest):.1f} ps against "
                         f"{slower(mine):.1f} ps at {chosen:.2f} um, but it is only "
                         f"{limit - fastest['margin']:.3f} of vdd inside the limit on the "
                         "schematic.")
        if limit - fastest["margin"] < extraction:
            sentences.append(f"That is less than the {extraction:.3f} of vdd by which "
                             "extraction raises the chosen cell's figure, and the chosen "
                             f"{chosen:.2f} um gives up {slower(mine) - slower(fastest):.1f} ps "
                             "to keep its margin.")

    lines = [
        f"<!-- Generated by `{COMMAND}`. Do not edit. -->",
        "",
        f"# {CELL} load width",
        "",
        f"{CELL} holds its state in two cross-coupled pfet loads, XMP0 on node nt and XMP1 on "
        "node nf, and each nmos tree must overturn the load on its node. A wider load makes "
        "the trees work harder, so the cell needs a higher input level to switch, and it "
        "changes the speed of both output edges. The committed cell uses "
        f"load_um = {chosen:g} in cells/{CELL}.toml, the narrowest pfet that the size stage "
        "allows.",
        "",
        "## Measurement",
        "",
        f"For each load width a copy of cells/{CELL}.toml with that load_um is sized by the "
        "size stage beside a copy of cells/sizing.toml, and the resulting schematic is "
        "simulated. Every figure in the table below comes from the schematic, without layout "
        f"parasitics. You can rerun the study with `{COMMAND}` from the repository root. "
        f"Every figure in this report comes from {run}.",
        "",
        f"The margin is the figure of the margin bench ({DECK}) at {margin_process}, "
        f"{margin_vdd:.2f} V and {margin_temp:g} C: the lowest input high level, as a share of "
        "vdd, at which every tree path still overturns the load. The sign-off limit is "
        f"{limit}, and a lower figure is better.",
        "",
        f"The delays are measured at {delay_process}, {delay_vdd:.2f} V and {delay_temp:g} C "
        f"with B at 0. A rises while A_N falls, both as straight {RAMP_PS} ps ramps, and then "
        f"both return. Y drives the gates of {LOAD_WORDS} unit inverters (nfet "
        f"{sizing.unit_nfet_um:g} um, pfet {sizing.unit_pfet_um:g} um). Each delay is taken "
        "from 50 % of A to 50 % of Y, so the rise delay belongs to the rising output and the "
        "fall delay to the falling output.",
        "",
        "## Results",
        "",
        *table,
        "",
        " ".join(sentences),
        "",
        "## Extracted figure",
        "",
        "The sign-off measures the same bench on the netlist extracted from the layout of the "
        f"committed cell. `{' '.join(SIGNOFF)}` gives {signed['ss_100C_1v60']:.3f} of vdd at "
        f"ss_100C_1v60 and {signed['tt_025C_1v80']:.3f} at tt_025C_1v80, against "
        f"{mine['margin']:.3f} on the schematic at ss. You must run `make cells` before the "
        "study, because the sign-off reads the drawn cells.",
    ]
    return "\n".join(lines) + "\n"


def main() -> int:
    os.chdir(ROOT)
    run = run_name(ROOT)
    with open(TOML, "rb") as handle:
        chosen = float(tomllib.load(handle)["load_um"])
    if chosen not in WIDTHS:
        raise BuildError(f"{TOML}: load_um = {chosen:g} is not among the widths of the study")

    # one ngspice run at a time
    print(f"{CELL} load widths {', '.join(f'{width:g}' for width in WIDTHS)} um", flush=True)
    with tempfile.TemporaryDirectory(prefix="dcvsl_load_") as folder:
        points = [measure(width, Path(folder) / f"load_{width:g}") for width in WIDTHS]

    signed = signoff_figures()
    write_file(REPORT, report_text(points, chosen, signed, run), generated_by=COMMAND)
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
