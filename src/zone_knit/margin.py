"""DCVSL margin bench"""

from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from .cell import BuildError, write_file
from .sizing import CellSpec, Network, legal_states, load_cell
from .spice import SUPPLY_NODES, check_output, corner_lines, number, ports_of, run_batch

DECK = "benches/dcvsl_margin.sp"
STEPS = 10
START_NS = 1.0
RAMP_PS = 50
# long enough for a slow overturn near the threshold, so that the search finds the static level
END_NS = 21.0
SETTLED_NS = 20.5


@dataclass
class Case:
    tree: str  # "true" or "false"
    path: frozenset[str]
    before: dict[str, bool]
    after: dict[str, bool]

    @property
    def rises(self) -> bool:
        """The function output rises when a path of the true tree turns on."""
        return self.tree == "true"


def tree_paths(network: Network) -> list[frozenset[str]]:
    """Gate sets of every path through a series-parallel tree."""
    if not network.op:
        return [frozenset([network.name])]
    if network.op == "|":
        return [path for child in network.children for path in tree_paths(child)]
    found = [frozenset()]
    for child in network.children:
        found = [path | more for path, more in product(found, tree_paths(child))]
    return found


def cases(spec: CellSpec) -> list[Case]:
    """Each tree path, turned on from every legal state in which the other tree conducts."""
    trees = {"true": spec.stages[0].pulldown, "false": spec.stages[1].pulldown}
    found = []
    for tree, network in trees.items():
        other = trees["false" if tree == "true" else "true"]
        for path in tree_paths(network):
            for before in legal_states(spec.inputs):
                if not other.conducts(before):
                    continue
                after = dict(before)
                for name in path:
                    after[name] = True
                    complement = name[:-2] if name.endswith("_N") else f"{name}_N"
                    after[complement] = False
                if after != before and network.conducts(after):
                    found.append(Case(tree, path, before, after))
    return found


def figure_name(spec: CellSpec) -> str:
    base = spec.name.lower()
    base = base[len("dcvsl_"):] if base.startswith("dcvsl_") else base
    return f"{base}_gate_fraction"


def source_line(name: str, node: str, case: int, start: bool, end: bool, lowered: bool) -> str:
    """A behavioural source for one input: full swing, or the case's lowered high level."""
    high = f"v(lev{case})" if lowered else "v(vpwr)"
    ramp = f"min(max((time - {START_NS}n) / {RAMP_PS}p, 0), 1)"
    if start and end:
        value = high
    elif end:
        value = f"{high} * {ramp}"
    elif start:
        value = f"v(vpwr) * (1 - {ramp})"
    else:
        value = "0"
    return f"b_{name.lower()}_{case} {node} 0 v = {value}"


def cell_section(spec: CellSpec, ports: list[str], first: int) -> tuple[list[str], list[Case]]:
    found = cases(spec)
    lines = []
    outputs = spec.outputs
    for offset, case in enumerate(found):
        number = first + offset
        path = " ".join(sorted(case.path))
        before = " ".join(f"{name}={int(case.before[name])}" for name in spec.inputs)
        lines += ["", f"* {spec.name} case {number}: path {path} of the {case.tree} tree, "
                      f"from {before}"]
        lines.append(f"vlev{number} lev{number} 0 dc {{vdd}}")
        nodes = {}
        for name in spec.inputs:
            node = f"{name.lower()}_{number}"
            nodes[name] = node
            lowered = name in case.path
            lines.append(source_line(name, node, number, case.before[name], case.after[name],
                                     lowered))
        for name in outputs:
            nodes[name] = f"{name.lower()}_{number}"
        connections = " ".join(nodes.get(port, SUPPLY_NODES.get(port, "")) for port in ports)
        if "" in connections.split(" "):
            raise BuildError(f"{spec.name}: a port of the schematic has no node in the bench")
        lines.append(f"x{number} {connections} {spec.name}")
    return lines, found


def control(groups: list[tuple[CellSpec, list[Case], int]], total: int) -> list[str]:
    """The search: every case at once, halving each case's interval for a fixed count."""
    lines = ["", ".control", "set num_threads=1",
             f"let low = vector({total}) * 0", f"let high = vector({total}) * 0",
             "let step = 0",
             f"while step < {STEPS + 1}"]

    # run at the supply first, then at the middle of each case's interval
    for number in range(total):
        lines += ["  if step > 0",
                  f"    let value = (low[{number}] + high[{number}]) / 2",
                  f"    alter vlev{number} dc = $&value",
                  "  end"]
    lines += [f"  tran 5p {END_NS}n 0 20p",
              f"  meas tran supply find v(vpwr) at={SETTLED_NS}n"]

    # see which cases overturned, and narrow their intervals
    for spec, found, first in groups:
        true_output, false_output = (name.lower() for name in spec.outputs)
        for offset, case in enumerate(found):
            number = first + offset
            up, down = ((true_output, false_output) if case.rises
                        else (false_output, true_output))
            lines += [f"  meas tran up{number} find v({up}_{number}) at={SETTLED_NS}n",
                      f"  meas tran down{number} find v({down}_{number}) at={SETTLED_NS}n",
                      f"  if step = 0",
                      f"    let high[{number}] = supply",
                      f"    let low[{number}] = 0",
                      f"    if up{number} < supply / 2 | down{number} > supply / 2",
                      f"      echo \"case {number} does not overturn at full swing\"",
                      f"      let low[{number}] = supply",
                      "    end",
                      "  else",
                      f"    if up{number} > supply / 2 & down{number} < supply / 2",
                      f"      let high[{number}] = (low[{number}] + high[{number}]) / 2",
                      "    else",
                      f"      let low[{number}] = (low[{number}] + high[{number}]) / 2",
                      "    end",
                      "  end"]
    lines += ["  let step = step + 1", "end"]

    # report each cell's highest level over its cases, as a share of the supply
    for spec, found, first in groups:
        name = figure_name(spec)
        lines.append(f"let {name} = 0")
        for offset, case in enumerate(found):
            number = first + offset
            share = f"high[{number}] / supply"
            lines += [f"if low[{number}] >= supply", f"  let {name} = 1", "end",
                      f"if {share} > {name}", f"  let {name} = {share}", "end",
                      f"let case{number} = {share}",
                      f"echo \"{spec.name} case {number} level = $&case{number}\""]
        lines.append(f"echo \"{name} = $&{name}\"")
    lines += [".endc", ".end"]
    return lines


def margin_deck(tomls: list[Path]) -> str:
    groups = []
    body = []
    total = 0
    for toml in tomls:
        spec = load_cell(toml)
        if spec.kind != "dcvsl":
            raise BuildError(f"{toml}: the margin bench takes dcvsl cells, not {spec.kind}")
        ports = ports_of(toml.with_suffix(".spice"))
        lines, found = cell_section(spec, ports, total)
        if not found:
            raise BuildError(f"{toml}: no tree path can be turned on from a legal state")
        groups.append((spec, found, total))
        body += lines
        total += len(found)
    sources = ", ".join(str(toml) for toml in tomls)
    header = ["* DCVSL margin: the lowest input high level at which each tree path still "
              "overturns the load",
              f"* Generated by `zone-knit margin-bench` from {sources}. Do not edit.",
              "* Each case starts with the other tree on, then turns one path on with the "
              "path's inputs at a lowered",
              "* high level and every other input at full swing, and bisects that level "
              f"{STEPS} times.",
              "", "vsup vpwr 0 {vdd}"]
    return "\n".join(header + body + control(groups, total)) + "\n"


def write_margin_bench(tomls: list[str | Path], output: str | Path = DECK) -> None:
    text = margin_deck([Path(toml) for toml in tomls])
    write_file(output, text, generated_by="zone-knit margin-bench")
    print(f"wrote {output}")


# the figure and its highest case level are printed apart, each to the bench's precision
FIGURE_TOLERANCE = 1e-6
FIGURE_LINE = re.compile(r"^(\w+_gate_fraction) = (\S+)$")
CASE_LINE = re.compile(r"^(\w+) case (\d+) level = (\S+)$")


def simulate(bench: str | Path, netlists: list[str | Path], process: str, vdd: float,
             temp: float, folder: str | Path) -> tuple[dict[str, float], dict[int, float]]:
    """Run the bench on given cell netlists at one corner: the figures and each case's level.

    The sign-off runs the same deck on the extracted cells; this runs it on any netlist, for
    the project's own tests and studies.
    """
    path = Path(bench)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BuildError(f"{path}:1: a deck must begin with its title line")
    includes = []
    for netlist in netlists:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise BuildError(f"{netlist}: netlist not found")
        includes.append(f'.include "{netlist.resolve()}"')
    deck = "\n".join([lines[0], *corner_lines(process), f".param vdd={vdd:g}", f".temp {temp:g}",
                      *includes, *lines[1:]]) + "\n"

    # run and check every line
    folder = Path(folder)
    label = str(folder / "deck.sp")
    output, status = run_batch(deck, folder)
    check_output(output, status, label, refused=("does not overturn",))

    # read the figures and case levels
    figures: dict[str, float] = {}
    levels: dict[int, tuple[str, float]] = {}
    for line in output.splitlines():
        figure = FIGURE_LINE.match(line.strip())
        if figure:
            figures[figure.group(1)] = number(figure.group(2), f"{label}: {figure.group(1)}")
        case = CASE_LINE.match(line.strip())
        if case:
            levels[int(case.group(2))] = (case.group(1), number(
                case.group(3), f"{label}: {case.group(1)} case {case.group(2)}"))

    # check every case of every cell, and each figure against its highest case
    first = 0
    for spec in (load_cell(toml) for toml in bench_sources(path)):
        numbers = range(first, first + len(cases(spec)))
        for case in numbers:
            if case not in levels or levels[case][0] != spec.name:
                raise BuildError(f"{label}: {spec.name} case {case} printed no level")
        name = figure_name(spec)
        if name not in figures:
            raise BuildError(f"{label}: no value printed for {name}")
        highest = highest_level([levels[case][1] for case in numbers])
        if abs(figures[name] - highest) > FIGURE_TOLERANCE:
            raise BuildError(f"{label}: {name} = {figures[name]:g}, but the highest level of "
                             f"{spec.name}'s cases is {highest:g}")
        first = numbers.stop
    if set(levels) - set(range(first)):
        raise BuildError(f"{label}: levels printed for cases that the bench does not hold")
    return figures, {case: level for case, (_, level) in levels.items()}


def highest_level(levels: list[float]) -> float:
    """The figure of one cell: the highest lowered level over its cases."""
    if not levels:
        raise BuildError("a margin figure needs at least one case")
    return max(levels)


def bench_sources(bench: Path) -> list[Path]:
    """The cell descriptions that a generated bench names in its second line."""
    lines = bench.read_text().splitlines()
    match = re.search(r"from (.+)\. Do not edit", lines[1]) if len(lines) > 1 else None
    if not match:
        raise BuildError(f"{bench}:2: not written by zone-knit margin-bench")
    return [Path(name.strip()) for name in match.group(1).split(",")]
