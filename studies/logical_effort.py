"""Logical effort study"""

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "studies"))

from compare_kit import interpolate  # noqa: E402
from zone_knit.build import cell_kind, load_cell_list  # noqa: E402
from zone_knit.cell import BuildError, run_name, write_file  # noqa: E402
from zone_knit.characterise import Corner, Logic, cell_logic, load_corners  # noqa: E402
from zone_knit.effort import (EDGES, H_REFERENCE, H_STEPS, RESIDUAL_LIMIT,  # noqa: E402
                              RING_FANOUT, RING_LIMIT, Chain, Line, Rings, Sweep, Unit,
                              causing_input, chains_of, cross_check, fit_edges, fit_line,
                              full_state, run_chains, run_rings)
from zone_knit.estimate import estimate  # noqa: E402
from zone_knit.liberty import parse_numbers, read_liberty  # noqa: E402
from zone_knit.netlist import read_netlist  # noqa: E402
from zone_knit.rules import load_rules  # noqa: E402
from zone_knit.sizing import load_sizing  # noqa: E402
from zone_knit.spice import ports_of  # noqa: E402

COMMAND = "python studies/logical_effort.py"
REPORT = ROOT / "reports" / "logical_effort.md"
TIMES = ROOT / "benchmarks" / "logical_effort.md"
WORK = ROOT / "build" / "logical_effort"
PENDING = ROOT / "signoff" / "pending"
LIBERTY = ROOT / "liberty" / "zk_{corner}.lib"
UNIT_CELL = "INV_X1"
KIT = "sky130_fd_sc_hd"
MISS_ROW = "plan:effort:"

# the kit cell that matches each library cell, and the kit's name of each pin
MATCHES = {
    "INV_X1": ("inv_1", {"A": "A", "Y": "Y"}),
    "NAND2_X1": ("nand2_1", {"A": "A", "B": "B", "Y": "Y"}),
    "AOI21_X1": ("a21oi_1", {"A1": "A1", "A2": "A2", "B": "B1", "Y": "Y"}),
    "DCVSL_XOR2": ("xor2_1", {"A": "A", "B": "B", "Y": "X"}),
    "INV_X4": ("inv_4", {"A": "A", "Y": "Y"}),
    "BUF_X4": ("buf_4", {"A": "A", "Y": "X"}),
    "AOI22_X1": ("a22oi_1", {"A1": "A1", "A2": "A2", "B1": "B1", "B2": "B2", "Y": "Y"}),
    "TIE": ("conb_1", {"HI": "HI", "LO": "LO"}),
}


# the cells and their kit matches

@dataclass
class Subject:
    """A cell that the study sweeps: its library, name, logic and extracted netlist."""

    library: str  # "zone-knit" or the kit's name
    name: str
    logic: Logic
    netlist: Path
    schematic: Path | None = None
    names: dict[str, str] = field(default_factory=dict)  # the own cell's pin -> this cell's


def kit_logic(own: Logic, name: str, names: dict[str, str]) -> Logic:
    """The own cell's logic over its primary inputs, under the kit cell's pin names."""
    missing = [pin for pin in own.primary if pin not in names]
    if missing:
        raise BuildError(f"{own.name}: the kit match names no pin for {', '.join(missing)}")
    outputs = [output for output in own.outputs if output in names]
    if not outputs:
        raise BuildError(f"{own.name}: the kit match names none of its outputs")
    table = {}
    for bits in product((False, True), repeat=len(own.primary)):
        levels = own.out(full_state(own, dict(zip(own.primary, bits))))
        table[bits] = {names[output]: levels[output] for output in outputs}
    return Logic(name, [names[pin] for pin in own.primary], [names[out] for out in outputs],
                 {}, table)


def subjects(cells: list[str], netlists: Path, with_kit: bool = True) -> list[tuple]:
    """Every logic cell of the list with its kit match, or with None."""
    rules = load_rules(ROOT / "rules" / "sky130.rules")
    pairs = []
    for name in cells:
        schematic = ROOT / "cells" / f"{name}.spice"
        if cell_kind(schematic) in ("tap", "fill"):
            continue
        if name not in MATCHES:
            raise BuildError(f"{name} has no kit match in {COMMAND.split()[-1]}; add the "
                             f"{KIT} cell of the same function")
        logic = cell_logic(read_netlist(schematic, rules))
        if not logic.inputs:
            # a tie cell has no input to sweep
            continue
        own = Subject("zone-knit", name, logic, netlists / f"{name}.spice", schematic,
                      {pin: pin for pin in logic.inputs + logic.outputs})
        short, names = MATCHES[name]
        kit_name = f"{KIT}__{short}"
        kit = Subject(KIT, kit_name, kit_logic(logic, kit_name, names),
                      netlists / f"{kit_name}.spice", None, names) if with_kit else None
        for subject in (own, kit) if with_kit else (own,):
            if not subject.netlist.is_file():
                config = "signoff/zone_knit.toml" if subject is own else "signoff/kit.toml"
                raise BuildError(f"{subject.netlist}: not found; run signoff extract {config}")
            ports = ports_of(subject.netlist)
            absent = [pin for pin in subject.logic.inputs + subject.logic.outputs
                      if pin not in ports]
            if absent:
                raise BuildError(f"{subject.netlist}: no port {', '.join(absent)}")
        pairs.append((own, kit))
    if not pairs or pairs[0][0].name != UNIT_CELL:
        raise BuildError(f"the cell list must begin with {UNIT_CELL}, the unit of tau")
    return pairs


# the runs, one ngspice process a cell and corner

@dataclass
class Job:
    """The chains of one cell at one corner, or its rings; each chain runs alone."""

    subject: Subject
    corner: Corner
    rings: bool = False

    @property
    def folder(self) -> Path:
        kind = "rings" if self.rings else "chains"
        return WORK / kind / self.subject.name / self.corner.name

    @property
    def chains(self) -> list[Chain]:
        return [] if self.rings else chains_of(self.subject.logic)

    def cost(self) -> float:
        """A rough order for the pool: the largest runs first."""
        return self.subject.netlist.stat().st_size * (2 if "ss" in self.corner.name else 1)


def run_part(job: Job, index: int | None):
    """One ngspice process: the rings, or one chain, which runs in a deck of its own because
    a deck of every chain takes longer than the chains apart, all of them stepping at the
    pace of the fastest edge."""
    started = time.monotonic()
    if index is None:
        result = run_rings(job.subject.logic, job.subject.netlist, job.corner, job.folder)
    else:
        chain = job.chains[index]
        sweeps = run_chains(job.subject.logic, job.subject.netlist, [chain], job.corner,
                            job.folder / f"chain{index}")
        result = {(index, output, edge): sweep for (_, output, edge), sweep in sweeps.items()}
    return result, time.monotonic() - started


def run_all(jobs: list[Job], workers: int) -> list[tuple[object, float]]:
    """Every job's result (its chains and sweeps, or its rings) and the seconds of its runs."""
    parts = []
    for number, job in enumerate(jobs):
        if job.rings:
            parts.append((number, None, job.cost()))
        else:
            parts += [(number, index, job.cost()) for index in range(len(job.chains))]
    parts.sort(key=lambda part: -part[2])
    print(f"logical effort: {len(parts)} ngspice runs for {len(jobs)} cells and corners on {workers} "
          f"workers", flush=True)
    sweeps: list[dict] = [{} for _ in jobs]
    rings: list = [None] * len(jobs)
    seconds = [0.0] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_part, jobs[number], index) for number, index, _ in parts]
        for (number, index, _), future in zip(parts, futures):
            result, spent = future.result()
            job = jobs[number]
            seconds[number] += spent
            if index is None:
                rings[number] = result
                print(f"  {job.subject.name} rings at {job.corner.name}: {spent:.1f} s",
                      flush=True)
            else:
                sweeps[number].update(result)
                print(f"  {job.subject.name} chain {index} at {job.corner.name}: {spent:.1f} s",
                      flush=True)
    return [(rings[number] if job.rings else (job.chains, sweeps[number]), seconds[number])
            for number, job in enumerate(jobs)]


# rows of the report

@dataclass
class Fit:
    """The sweep of one side state and its line, or the reason it has none."""

    chain: Chain
    sweep: Sweep
    line: Line | None
    miss: str = ""


@dataclass
class Row:
    """One pin, output and edge: the fit of every side state that passes the edge, and the
    slowest of them at the reference h, which the report gives."""

    pin: str
    output: str
    edge: str
    fits: list[Fit]
    slowest: Fit
    source: str

    @property
    def chain(self) -> Chain:
        return self.slowest.chain

    @property
    def sweep(self) -> Sweep:
        return self.slowest.sweep

    @property
    def line(self) -> Line | None:
        return self.slowest.line

    @property
    def misses(self) -> list[str]:
        return [fit.miss for fit in self.fits if fit.miss]


def slowest_fit(fits: list[Fit]) -> Fit:
    """The fit whose delay at the reference h is the largest; the first of a tie."""
    if not fits:
        raise BuildError("no side state to choose from")
    return max(fits, key=lambda fit: fit.sweep.delays_ps[H_REFERENCE])


def rows_of(subject: Subject, chains: list[Chain], sweeps: dict) -> list[Row]:
    rows = []
    groups: dict[tuple[str, str], list[int]] = {}
    for index, chain in enumerate(chains):
        for output in chain.outputs:
            groups.setdefault((chain.pin, output), []).append(index)
    for (pin, output), indices in groups.items():
        for edge in EDGES:
            # fit and judge every side state
            fits = []
            for index in indices:
                chain, sweep = chains[index], sweeps[(index, output, edge)]
                where = f"{subject.name} {pin} to {output} {edge} ({chain.side_words()})"
                try:
                    fits.append(Fit(chain, sweep, fit_line(sweep.delays_ps, where)))
                except BuildError as error:
                    fits.append(Fit(chain, sweep, None, str(error)))
            slowest = slowest_fit(fits)
            source, _, _ = causing_input(subject.logic, slowest.chain, output, edge == "rise")
            rows.append(Row(pin, output, edge, fits, slowest, source))
    return rows


def unit_of(subject: Subject, chains: list[Chain], sweeps: dict) -> tuple[dict[str, Line], Unit]:
    if len(chains) != 1:
        raise BuildError(f"{subject.name}: the unit inverter must have one chain")
    output = chains[0].outputs[0]
    lines = fit_edges({edge: sweeps[(0, output, edge)].delays_ps for edge in EDGES},
                      f"{subject.name}, the unit of tau")
    return lines, Unit.of(lines)


def cell_estimate(subject: Subject, row: Row, circuit, unit: tuple[float, float]):
    """The width-counting estimate of a row, from the schematic."""
    _, _, pin_rises = causing_input(subject.logic, row.chain, row.output, row.edge == "rise")
    side = dict(row.chain.side)
    before = full_state(subject.logic, {**side, row.pin: not pin_rises})
    after = full_state(subject.logic, {**side, row.pin: pin_rises})
    driven = dict(row.chain.links)[row.output]
    return estimate(circuit, driven, row.output, before, after, unit)


def liberty_arc(subject: Subject, row: Row, corner: Corner,
                liberty: Path = LIBERTY) -> tuple[float, float, float]:
    """The Liberty delay of a DCVSL row's arc from its causing input, at the chain's input
    transition and a load of four copies of the pin that the output drives, with that
    transition and load."""
    path = Path(str(liberty).format(corner=corner.name))
    cells = read_liberty(path, {subject.name})
    if subject.name not in cells:
        raise BuildError(f"{path}: no cell {subject.name}")
    cell = cells[subject.name]
    driven = dict(row.chain.links)[row.output]
    where = f"{path}: {subject.name}"
    if driven not in cell.pins or "capacitance" not in cell.pins[driven]:
        raise BuildError(f"{where}: no capacitance of pin {driven}")
    capacitance = parse_numbers(cell.pins[driven]["capacitance"], f"{where} {driven}")[0]
    load = H_REFERENCE * capacitance
    found = [group for group in cell.timing.get(row.output, [])
             if group.related_pin == row.source and group.sense == "positive_unate"]
    if len(found) != 1:
        raise BuildError(f"{where}: {len(found)} positive_unate arcs from {row.source} to "
                         f"{row.output}, expected one")
    table = f"cell_{row.edge}"
    if table not in found[0].tables:
        raise BuildError(f"{where}: no {table} from {row.source} to {row.output}")
    delay = interpolate(found[0].tables[table], row.sweep.input_transition_ps * 1e-3, load,
                        f"{where} {table}")
    return delay * 1e3, row.sweep.input_transition_ps, load * 1e3


# pending rows for fits that missed

def miss_rows(path: Path = PENDING) -> set[str]:
    if not path.is_file():
        raise BuildError(f"{path}: not found")
    found = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(MISS_ROW):
            found.add(words[0][len(MISS_ROW):])
    return found


def check_misses(missed: set[str], listed: set[str]) -> list[str]:
    """Problems with the pending rows of missed fits: a miss with no row, a row with no miss."""
    problems = [f"{name}: a fit missed, and signoff/pending has no row {MISS_ROW}{name}"
                for name in sorted(missed - listed)]
    problems += [f"{MISS_ROW}{name}: every fit of {name} holds, so the row must go"
                 for name in sorted(listed - missed)]
    return problems


# the report

def number(value: float, digits: int = 2) -> str:
    return f"{value:.{digits}f}"


def report_text(run: str, corners: list[Corner], units: dict, checks: dict, tables: dict,
                dcvsl: dict, misses: list[tuple[str, str, str]], example: str,
                untimed: list[str] = ()) -> str:
    lines = [
        "# Logical effort of the zone-knit cells",
        "",
        f"Generated by `{COMMAND}`. Do not edit; rerun the command.",
        "",
        "Use these figures to size a path with the method of Logical Effort: the delay of a "
        "stage is d = g h + p in units of tau, where h is the load over the input "
        "capacitance of the pin. Each g and p below comes from a sweep of the extracted cell "
        "(RC, `signoff extract`) in a chain of copies of itself, in which every stage drives "
        f"h copies of the same pin (h = {', '.join(f'{h:g}' for h in H_STEPS)}) and each "
        "copy drives h copies in turn, with the side inputs held at the levels that pass the "
        "edge. A line d = g h + p is fitted by least squares to each output edge of every "
        "side state that passes the edge, and every one of those sweeps must lie on its line "
        f"within {RESIDUAL_LIMIT:.0%} of each point's own delay; where more than one side "
        f"state passes the edge, the row gives the slowest at h = {H_REFERENCE}. tau is the "
        f"mean slope of {UNIT_CELL}'s two lines at that corner, and p is also given in units "
        f"of {UNIT_CELL}'s own p (p_inv), which is the unit of the lecture's catalog. Each g "
        "and p is printed with its standard error from the fit's residuals.",
        "",
        "Every point times a gate that toggles with each edge of the chain, so its internal "
        "stack nodes start from the charge that the previous edge left. A gate that has sat "
        "idle for long can be a few percent slower on its first edge, because a stack node "
        "between series devices has leaked towards the other rail.",
        "",
        "The estimate counts transistor widths in the schematic: g is the pin's gate width "
        "over that of the unskewed unit inverter that delivers the same current on the same "
        "edge, and p counts the drain widths on each stage output of the edge's path. Internal "
        "stack nodes are not counted, and a DCVSL node's fight with its load pfet has no term. "
        f"The kit's cells of the same function ({KIT}) are swept the same way and normalised "
        "by the kit inverter's own tau and p_inv.",
        "",
        "Rising and falling outputs are fitted apart, because the two edges of a cell can have "
        "quite different g. A DCVSL cell's output edge is timed from the input of its pair that "
        "moves the same way (the rising output from the rising input), because the skew between "
        "the two inputs grows from stage to stage and only that delay repeats at every stage. "
        "The falling input of a pair arrives after the rising one has begun to turn the cell "
        "over, so the fitted p of a DCVSL falling output is well under the estimate, which "
        "counts the whole path from the rising input.",
        "",
        "To size a path, take the row of the edge that the path makes at each stage (a falling "
        "output of an inverting stage follows a rising input), multiply g by the stage's h and "
        "add p, and convert with the tau of the corner. " + example,
        "",
    ]
    if untimed:
        names = ", ".join(untimed)
        kit = ", ".join(MATCHES[name][0] for name in untimed if name in MATCHES)
        lines += [f"{names} and {kit} have no input, so they have no g and p and are not "
                  "swept.", ""]
    lines += [
        "## Units",
        "",
        f"From {run}.",
        "",
        "| Corner | Library | Inverter | tau (ps) | p_inv (tau) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        for library, (name, unit) in units[corner.name].items():
            lines.append(f"| {corner.name} | {library} | {name} | {number(unit.tau_ps)} | "
                         f"{number(unit.p_inv)} |")
    lines += [
        "",
        "## Ring-oscillator cross-check",
        "",
        f"Two five-stage rings of {UNIT_CELL} check the fit edge by edge. In the loaded ring "
        f"each stage also drives {RING_FANOUT - 1} dummies, which drive copies in turn, so "
        f"each stage is the chain at h = {RING_FANOUT}; the plain ring is the chain at h = 1. "
        f"Every figure must agree within {RING_LIMIT * 100:g} %, and the study fails otherwise.",
        "",
        f"From {run}.",
        "",
        "| Corner | Check | Edge | Ring (ps) | Fit (ps) | Difference |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for item in checks[corner.name]:
            lines.append(f"| {corner.name} | {item.what} | {item.edge} | {number(item.ring_ps)} "
                         f"| {number(item.fit_ps)} | {item.error:+.1%} |")
    for corner in corners:
        lines += [
            "",
            f"## Cells at {corner.name}",
            "",
            f"From {run}. g and p are in units of tau, each with its standard error, p/p_inv "
            "is in units of the inverter's own p, and the residual is that of the point "
            "farthest from its line for its own delay, in ps and as a share of that delay.",
            "",
            "| Cell | Pin | Output | Edge | Side inputs | Estimate g | Estimate p/p_inv | g | "
            "p | p/p_inv | Residual | Kit cell | Kit g | Kit p | Kit p/p_inv |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        lines += tables[corner.name]
    lines += [
        "",
        "## DCVSL cells beside their Liberty arcs",
        "",
        "Liberty times a DCVSL arc with both inputs of the pair ramping together, as the "
        "sign-off simulates it. In a chain of DCVSL cells the two inputs arrive apart, so the "
        "chain's delay from the causing input is printed beside the arc from the same input, "
        "at the chain's own input transition and a load of four copies of the driven pin.",
    ]
    for corner in corners:
        lines += [
            "",
            f"From {run}, at {corner.name}.",
            "",
            "| Cell | Pin | Output | Edge | Side inputs | Timed from | "
            f"Chain at h = {H_REFERENCE} (ps) | "
            "Input transition (ps) | Load (fF) | Liberty arc (ps) | Difference |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        lines += dcvsl[corner.name]
    lines += ["", "## Fits that missed", ""]
    if misses:
        lines += [
            f"A sweep with a point farther from its line than {RESIDUAL_LIMIT:.0%} of that "
            "point's own delay, or any other fault that the fit refuses, gives no g and p, in "
            "whichever side state it lies. Each cell with such a sweep has its own row in "
            "signoff/pending.",
            "",
            "| Corner | Cell | Message |",
            "|---|---|---|",
        ]
        lines += [f"| {corner} | {name} | {miss} |" for corner, name, miss in misses]
    else:
        lines.append(f"Every sweep of every side state lies on its line within "
                     f"{RESIDUAL_LIMIT:.0%} of each point's own delay.")
    return "\n".join(lines) + "\n"


def times_text(run: str, workers: int, wall: float, jobs: list[Job], seconds: list[float]) -> str:
    lines = [
        "# Logical effort study: time per cell and corner",
        "",
        f"Generated by `{COMMAND}`. Do not edit; rerun the command.",
        "",
        f"From {run}, on {workers} workers: {wall:.0f} s of wall time in all. Each chain and "
        "each pair of rings is one ngspice process on one thread, and the seconds of a cell "
        "are the sum over its chains.",
        "",
        "| Cell | Runs | Corner | Seconds |",
        "|---|---|---|---|",
    ]
    for job, spent in zip(jobs, seconds):
        kind = "rings" if job.rings else "chains"
        lines.append(f"| {job.subject.name} | {kind} | {job.corner.name} | {spent:.1f} |")
    return "\n".join(lines) + "\n"


# the study

def main() -> int:
    parser = argparse.ArgumentParser(description="Logical effort of every cell, after extraction")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help=f"sweep these cells of the list and {UNIT_CELL} only, and write the "
                             f"report under build/")
    parser.add_argument("--cross-check-only", action="store_true",
                        help=f"sweep {UNIT_CELL} and run the rings only; write no report")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("-j must be 1 or more")
    started = time.monotonic()
    os.chdir(ROOT)
    try:
        corners = load_corners()
        cells = load_cell_list(ROOT / "signoff" / "cells.toml")
        if arguments.cross_check_only:
            cells = [UNIT_CELL]
        elif arguments.cells:
            unknown = [name for name in arguments.cells if name not in cells]
            if unknown:
                raise BuildError(f"{', '.join(unknown)}: not in signoff/cells.toml")
            cells = [name for name in cells if name == UNIT_CELL or name in arguments.cells]
        pairs = subjects(cells, arguments.netlists.resolve(), not arguments.cross_check_only)

        # every run: chains of each cell and its match, rings of the unit inverter
        jobs = []
        for corner in corners:
            for own, kit in pairs:
                jobs.append(Job(own, corner))
                if not arguments.cross_check_only:
                    jobs.append(Job(kit, corner))
            jobs.append(Job(pairs[0][0], corner, rings=True))
        results = run_all(jobs, arguments.jobs)
        found = {(job.subject.name, job.corner.name, job.rings): result
                 for job, (result, _) in zip(jobs, results)}

        # units and the cross-check
        units, checks, failed = {}, {}, []
        for corner in corners:
            units[corner.name] = {}
            for library, subject in (("zone-knit", pairs[0][0]), (KIT, pairs[0][1])):
                if arguments.cross_check_only and library == KIT:
                    continue
                chains, sweeps = found[(subject.name, corner.name, False)]
                lines, unit = unit_of(subject, chains, sweeps)
                units[corner.name][library] = (subject.name, unit)
                if library == "zone-knit":
                    rings: Rings = found[(subject.name, corner.name, True)]
                    checks[corner.name] = cross_check(lines, rings)
            for item in checks[corner.name]:
                print(f"  {corner.name}: {item.what}, {item.edge}: ring {item.ring_ps:.2f} ps, "
                      f"fit {item.fit_ps:.2f} ps, {item.error:+.2%}", flush=True)
                if not item.holds:
                    failed.append(f"{corner.name}: {item.what}, {item.edge}: ring "
                                  f"{item.ring_ps:.2f} ps against {item.fit_ps:.2f} ps "
                                  f"({item.error:+.1%}, limit {RING_LIMIT * 100:g} %)")
        if failed:
            print("logical effort: the ring cross-check failed:\n  " + "\n  ".join(failed))
            return 1
        if arguments.cross_check_only:
            print("logical effort: the ring cross-check holds at every corner")
            return 0

        # rows
        run = run_name(ROOT)
        sizing = load_sizing(ROOT / "cells" / "sizing.toml")
        unit_widths = (sizing.unit_nfet_um, sizing.unit_pfet_um)
        rules = load_rules(ROOT / "rules" / "sky130.rules")
        tables, dcvsl, misses, examples = {}, {}, [], {}
        for corner in corners:
            tables[corner.name], dcvsl[corner.name] = [], []
            own_unit, kit_unit = (units[corner.name][library][1] for library in ("zone-knit", KIT))
            for own, kit in pairs:
                own_rows = rows_of(own, *found[(own.name, corner.name, False)])
                kit_rows = rows_of(kit, *found[(kit.name, corner.name, False)])
                circuit = read_netlist(own.schematic, rules)
                for subject, rows in ((own, own_rows), (kit, kit_rows)):
                    misses += [(corner.name, subject.name, miss) for row in rows
                               for miss in row.misses]
                for row in own_rows:
                    guess = cell_estimate(own, row, circuit, unit_widths)
                    match = next((other for other in kit_rows
                                  if other.pin == kit.names.get(row.pin)
                                  and other.output == kit.names.get(row.output)
                                  and other.edge == row.edge), None)
                    tables[corner.name].append(table_row(own, row, guess, own_unit, kit, match,
                                                         kit_unit))
                    if row.line and row.edge == "fall" and own.name != UNIT_CELL:
                        examples.setdefault(corner.name, (own, row))
                    if cell_kind(own.schematic) == "dcvsl":
                        dcvsl[corner.name].append(dcvsl_row(own, row, corner))

        # misses stand only with their own pending rows
        for corner, name, miss in misses:
            print(f"  a fit missed at {corner}: {miss}")
        problems = check_misses({name for _, name, _ in misses}, miss_rows())
        if problems and not arguments.cells:
            print("logical effort: " + "\n  ".join(problems))
            return 1

        # report and times; a run on some cells writes them to its own folder
        report, times = (REPORT, TIMES) if not arguments.cells else (
            WORK / REPORT.name, WORK / f"times_{TIMES.name}")
        untimed = [name for name in cells if name not in {own.name for own, _ in pairs}
                   and cell_kind(ROOT / "cells" / f"{name}.spice") not in ("tap", "fill")]
        write_file(report, report_text(run, corners, units, checks, tables, dcvsl, misses,
                                       example_text(examples, corners[0], units), untimed),
                   generated_by=COMMAND)
        print(f"logical effort: wrote {report.relative_to(ROOT)}")
        wall = time.monotonic() - started
        write_file(times, times_text(run, arguments.jobs, wall, jobs,
                                     [spent for _, spent in results]), generated_by=COMMAND)
        print(f"logical effort: wrote {times.relative_to(ROOT)} ({wall:.0f} s)")
        return 0
    except BuildError as error:
        print(f"logical effort: {error}")
        return 1


def example_text(examples: dict, corner: Corner, units: dict) -> str:
    """A worked stage delay from the first falling row of a cell other than the inverter."""
    if corner.name not in examples:
        return ""
    subject, row = examples[corner.name]
    _, source_rises, _ = causing_input(subject.logic, row.chain, row.output, False)
    unit = units[corner.name]["zone-knit"][1]
    g, p = row.line.slope / unit.tau_ps, row.line.intercept / unit.tau_ps
    h = H_REFERENCE
    return (f"For example, at {corner.name} the {row.output} output of {subject.name} falls, "
            f"after its {row.source} input {'rises' if source_rises else 'falls'}, into a load "
            f"of {h} copies in ({g:.2f} x {h} + {p:.2f}) x {unit.tau_ps:.2f} ps = "
            f"{(g * h + p) * unit.tau_ps:.0f} ps.")


def fitted(line: Line | None, unit: Unit) -> tuple[str, str, str]:
    """g and p in units of tau, each with its standard error, and p in units of p_inv."""
    if line is None:
        return "missed", "missed", "missed"
    return (f"{line.slope / unit.tau_ps:.2f} ± {line.slope_error / unit.tau_ps:.3f}",
            f"{line.intercept / unit.tau_ps:.2f} ± {line.intercept_error / unit.tau_ps:.3f}",
            number(line.intercept / unit.tau_ps / unit.p_inv))


def table_row(own: Subject, row: Row, guess, own_unit: Unit, kit: Subject, match: Row | None,
              kit_unit: Unit) -> str:
    g, p, p_inv = fitted(row.line, own_unit)
    residual = (f"{row.line.residual:+.2f} ps ({row.line.residual_share:+.1%})" if row.line
                else "missed")
    if match is None:
        kit_cells = ["none", "", "", ""]
    else:
        kit_cells = [kit.name.removeprefix(f"{KIT}__"), *fitted(match.line, kit_unit)]
    return (f"| {own.name} | {row.pin} | {row.output} | {row.edge} | {row.chain.side_words()} "
            f"| {number(guess.g)} | {number(guess.p)} | {g} | {p} | {p_inv} | {residual} | "
            + " | ".join(kit_cells) + " |")


def dcvsl_row(own: Subject, row: Row, corner: Corner, liberty: Path = LIBERTY) -> str:
    arc, transition, load = liberty_arc(own, row, corner, liberty)
    chain = row.line.at(H_REFERENCE) if row.line else row.sweep.delays_ps[H_REFERENCE]
    label = number(chain) + ("" if row.line else " (measured; the fit missed)")
    return (f"| {own.name} | {row.pin} | {row.output} | {row.edge} | {row.chain.side_words()} "
            f"| {row.source} | {label} | {number(transition)} | {number(load)} | "
            f"{number(arc)} | {(chain - arc) / arc:+.1%} |")


if __name__ == "__main__":
    sys.exit(main())
