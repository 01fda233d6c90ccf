"""Size stage: cells/NAME.toml (name, drive, inputs latest-arriving first, outputs, [[stage]] with output, pulldown in & | ( ), optional pullup and drive; or kind = "tie", "tap" or "fill") to cells/NAME.spice"""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import product
from pathlib import Path

from .cell import SUPPLY_PORTS, BuildError, device_model, write_file
from .netlist import GRID_NM, identifier_problem
from .rules import RuleTable, load_rules
from .spice import bench_deck, run_ngspice


BENCH = "benches/pn_ratio.sp"
SIZING_PATH = "cells/sizing.toml"
REPORT_PATH = "reports/pn_ratio.md"
CORNER = "tt_025C_1v80"
PROCESS = "tt"

# ratio search
SWEEP = (2.0, 2.4, 2.8, 3.2, 3.6)
REFINE_STEPS = 6
CONVERGED = 0.002

CELL_KEYS = {"name", "kind", "drive", "inputs", "outputs", "stage"}
TAP_KEYS = {"name", "kind"}
FILL_KEYS = {"name", "kind", "sites"}
FILL_SITES = (1, 2, 4)
DCVSL_KEYS = {"name", "kind", "drive", "inputs", "outputs", "true", "false", "load_um"}
TIE_KEYS = {"name", "kind", "drive", "high", "low"}
# the two internal nodes of a DCVSL cell: pulled down when the function is true, or false
DCVSL_NODES = ("nt", "nf")
PFET_LEAST_UM = 0.42
STAGE_KEYS = {"output", "pulldown", "pullup", "drive"}
SIZING_KEYS = {"pn_ratio", "unit_nfet_um", "unit_pfet_um", "corner"}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


# series-parallel expressions

@dataclass(frozen=True)
class Network:
    """A leaf (op "") names one gate; "&" puts children in series, "|" in parallel."""

    op: str
    name: str = ""
    children: tuple["Network", ...] = ()

    def leaves(self) -> list[str]:
        if not self.op:
            return [self.name]
        return [name for child in self.children for name in child.leaves()]

    def conducts(self, values: dict[str, bool]) -> bool:
        if not self.op:
            return values[self.name]
        if self.op == "&":
            return all(child.conducts(values) for child in self.children)
        return any(child.conducts(values) for child in self.children)

    def depth(self) -> int:
        """Devices in series on the longest path through the network."""
        if not self.op:
            return 1
        if self.op == "&":
            return sum(child.depth() for child in self.children)
        return max(child.depth() for child in self.children)

    def __str__(self) -> str:
        if not self.op:
            return self.name
        parts = [f"({child})" if child.op else str(child) for child in self.children]
        return f" {self.op} ".join(parts)


def _joined(op: str, children: list[Network]) -> Network:
    if len(children) == 1:
        return children[0]
    flat = []
    for child in children:
        flat.extend(child.children if child.op == op else (child,))
    return Network(op, children=tuple(flat))


def parse_network(text: str) -> Network:
    """Parse an expression such as "(A1 & A2) | B"; & binds tighter than |."""
    tokens = []
    for match in TOKEN.finditer(text):
        if match.group(1):
            tokens.append(("name", match.group(1)))
        elif match.group(2):
            if match.group(2) not in "&|()":
                raise BuildError(f"unexpected {match.group(2)!r} in {text!r}")
            tokens.append((match.group(2), match.group(2)))
    position = 0

    def peek() -> str:
        return tokens[position][0] if position < len(tokens) else "end"

    def take(kind: str) -> str:
        nonlocal position
        if peek() != kind:
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise BuildError(f"expected {'a name' if kind == 'name' else repr(kind)} "
                             f"but found {found!r} in {text!r}")
        position += 1
        return tokens[position - 1][1]

    def parallel() -> Network:
        children = [series()]
        while peek() == "|":
            take("|")
            children.append(series())
        return _joined("|", children)

    def series() -> Network:
        children = [single()]
        while peek() == "&":
            take("&")
            children.append(single())
        return _joined("&", children)

    def single() -> Network:
        if peek() == "(":
            take("(")
            inner = parallel()
            take(")")
            return inner
        return Network("", take("name"))

    result = parallel()
    if peek() != "end":
        take("end")
    return result


def dual(network: Network) -> Network:
    if not network.op:
        return network
    op = "|" if network.op == "&" else "&"
    return Network(op, children=tuple(dual(child) for child in network.children))


# cell description

@dataclass
class Stage:
    """One stage: a pull-down network and either its pull-up or a single pfet load."""

    output: str
    pulldown: Network
    pullup: Network | None
    drive: int
    load: tuple[str, int] | None = None  # the load's gate net and its width in nm
    tie: str = ""  # in a tie cell, the one device kind ("n" or "p") that drives the output


@dataclass
class CellSpec:
    name: str
    kind: str
    drive: int
    inputs: list[str]
    outputs: list[str]
    stages: list[Stage] = field(default_factory=list)

    @property
    def ports(self) -> list[str]:
        if self.kind in ("tap", "fill"):
            return ["VPWR", "VGND"]
        return [*self.inputs, *self.outputs, *SUPPLY_PORTS]


def load_cell(path: str | Path) -> CellSpec:
    path = Path(path)

    def fail(reason: str) -> BuildError:
        return BuildError(f"{path}: {reason}")

    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise fail(f"cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise fail(f"not valid TOML ({error})") from None

    # name and kind
    kind = data.get("kind", "logic")
    if kind not in ("logic", "tap", "fill", "dcvsl", "tie"):
        raise fail(f"kind must be \"logic\", \"dcvsl\", \"tie\", \"tap\" or \"fill\", "
                   f"not {kind!r}")
    allowed = {"tap": TAP_KEYS, "fill": FILL_KEYS, "dcvsl": DCVSL_KEYS,
               "tie": TIE_KEYS}.get(kind, CELL_KEYS)
    for key in data:
        if key not in allowed:
            raise fail(f"unknown key {key!r} in a {kind} cell")
    name = data.get("name")
    if not isinstance(name, str) or identifier_problem(name):
        raise fail("name must be a cell name such as \"NAND2_X1\"")
    if name != path.stem:
        raise fail(f"name {name!r} differs from the file name {path.name}")
    if kind == "tap":
        return CellSpec(name, kind, 0, [], [])
    if kind == "fill":
        if data.get("sites") not in FILL_SITES:
            raise fail(f"sites must be one of {', '.join(map(str, FILL_SITES))}")
        return CellSpec(name, kind, data["sites"], [], [])

    # drive and port lists
    drive = _drive(data.get("drive", 1), "drive", fail)
    if kind == "tie":
        return _tie(data, name, drive, fail)
    inputs = _names(data, "inputs", fail)
    outputs = _names(data, "outputs", fail)
    for net in inputs:
        if net in outputs:
            raise fail(f"{net} is both an input and an output")
    if kind == "dcvsl":
        return _dcvsl(data, name, drive, inputs, outputs, fail)

    # stages in order
    tables = data.get("stage")
    if not isinstance(tables, list) or not tables:
        raise fail("no [[stage]] table")
    stages = []
    known = set(inputs)
    for number, table in enumerate(tables, 1):
        where = f"stage {number}"
        for key in table:
            if key not in STAGE_KEYS:
                raise fail(f"{where}: unknown key {key!r}")
        output = table.get("output")
        if output is None:
            raise fail(f"{where} has no output")
        if not isinstance(output, str) or identifier_problem(output) or output in SUPPLY_PORTS:
            raise fail(f"{where}: output {output!r} is not a signal name")
        if output in known:
            raise fail(f"{where}: {output} is already driven or is an input")
        if "pulldown" not in table:
            raise fail(f"{where} has no pulldown")
        pulldown = _network(table["pulldown"], f"{where} pulldown", known, fail)
        if "pullup" in table:
            pullup = _network(table["pullup"], f"{where} pullup", known, fail)
            _check_complement(pulldown, pullup, where, inputs, stages, fail)
        else:
            pullup = dual(pulldown)
        stage_drive = _drive(table.get("drive", drive), f"{where} drive", fail)
        stages.append(Stage(output, pulldown, pullup, stage_drive))
        known.add(output)

    # every port and internal net is used
    driven = [stage.output for stage in stages]
    used = {name for stage in stages for name in stage.pulldown.leaves() + stage.pullup.leaves()}
    for net in outputs:
        if net not in driven:
            raise fail(f"output {net} is driven by no stage")
    for net in inputs:
        if net not in used:
            raise fail(f"input {net} is used in no network")
    for net in driven:
        if net not in outputs and net not in used:
            raise fail(f"stage output {net} is neither an output nor used by a later stage")
    return CellSpec(name, kind, drive, inputs, outputs, stages)


def complement_pairs(inputs: list[str]) -> list[tuple[str, str]]:
    """Inputs paired with their complements, written X and X_N."""
    return [(name, f"{name}_N") for name in inputs if f"{name}_N" in inputs]


def input_states(inputs: list[str]):
    """Every state of the inputs in which each pair X, X_N differs, in counting order."""
    pairs = complement_pairs(inputs)
    for bits in product((False, True), repeat=len(inputs)):
        state = dict(zip(inputs, bits))
        if all(state[true] != state[false] for true, false in pairs):
            yield state


def legal_states(inputs: list[str]):
    """Every input state in which each pair X, X_N differs."""
    pairs = complement_pairs(inputs)
    for bits in product((False, True), repeat=len(pairs)):
        values = {}
        for (true, false), bit in zip(pairs, bits):
            values[true], values[false] = bit, not bit
        yield values


def _dcvsl(data: dict, name: str, drive: int, inputs: list[str], outputs: list[str],
           fail) -> CellSpec:
    """Two complementary nmos trees under a cross-coupled pfet load, with an output inverter
    on each side: outputs[0] is the function and outputs[1] its complement."""
    paired = {net for pair in complement_pairs(inputs) for net in pair}
    if set(inputs) != paired:
        lonely = ", ".join(net for net in inputs if net not in paired)
        raise fail(f"every input of a dcvsl cell comes with its complement X_N: {lonely}")
    if len(outputs) != 2:
        raise fail("a dcvsl cell has two outputs, the function and its complement")
    for node in DCVSL_NODES:
        if node.lower() in {net.lower() for net in inputs + outputs}:
            raise fail(f"{node} names an internal node of a dcvsl cell")
    true = _network(data.get("true"), "true", set(inputs), fail)
    false = _network(data.get("false"), "false", set(inputs), fail)

    # the trees must not conduct together, nor both stay off, for legal inputs
    for values in legal_states(inputs):
        if true.conducts(values) == false.conducts(values):
            state = ", ".join(f"{net}={int(value)}" for net, value in values.items())
            raise fail(f"the true and false trees are not complementary at {state}")

    load = data.get("load_um")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or load < PFET_LEAST_UM:
        raise fail(f"load_um must be a pfet width of at least {PFET_LEAST_UM} um")
    load_nm = grid_nm(load)
    if abs(load_nm - load * 1000) > 1e-6:
        raise fail(f"load_um = {load} is off the {GRID_NM} nm grid")

    # the node pulled down by the true tree drives the function's inverter
    true_node, false_node = DCVSL_NODES
    stages = [Stage(true_node, true, None, drive, (false_node, load_nm)),
              Stage(false_node, false, None, drive, (true_node, load_nm)),
              Stage(outputs[0], Network("", true_node), Network("", true_node), drive),
              Stage(outputs[1], Network("", false_node), Network("", false_node), drive)]
    return CellSpec(name, "dcvsl", drive, inputs, outputs, stages)


def _tie(data: dict, name: str, drive: int, fail) -> CellSpec:
    """A tie cell: the high output through a pfet whose gate is the low output, and the low
    output through an nfet whose gate is the high output, so that no gate sits on a rail."""
    outputs = []
    for key in ("high", "low"):
        net = data.get(key)
        if not isinstance(net, str) or identifier_problem(net) or net in SUPPLY_PORTS:
            raise fail(f"{key} must name the {key} output, such as \"HI\" or \"LO\"")
        outputs.append(net)
    high, low = outputs
    if high == low:
        raise fail(f"high and low are both {high}")
    stages = [Stage(high, Network("", low), None, drive, tie="p"),
              Stage(low, Network("", high), None, drive, tie="n")]
    return CellSpec(name, "tie", drive, [], outputs, stages)


def _drive(value, where: str, fail) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise fail(f"{where} must be a whole number from 1, not {value!r}")
    return value


def _names(data: dict, key: str, fail) -> list[str]:
    names = data.get(key)
    if not isinstance(names, list) or not names:
        raise fail(f"{key} must be a list of signal names")
    for name in names:
        if not isinstance(name, str) or identifier_problem(name) or name in SUPPLY_PORTS:
            raise fail(f"{key}: {name!r} is not a signal name")
        if names.count(name) > 1:
            raise fail(f"{key}: {name} is listed twice")
    return list(names)


def _network(text, where: str, known: set[str], fail) -> Network:
    if not isinstance(text, str):
        raise fail(f"{where} must be a string")
    try:
        network = parse_network(text)
    except BuildError as error:
        raise fail(f"{where}: {error}") from None
    for name in network.leaves():
        if name not in known:
            raise fail(f"{where}: {name} is not an input or the output of an earlier stage")
    return network


def _check_complement(pulldown: Network, pullup: Network, where: str, inputs: list[str],
                      earlier: list[Stage], fail) -> None:
    """Refuse a pull-up that does not conduct exactly when the pull-down does not, in every
    input state (each pair X, X_N differing) with the earlier stages at the levels that state
    gives them. A pfet conducts with its gate low."""
    for state in input_states(inputs):
        values = dict(state)
        for stage in earlier:
            values[stage.output] = not stage.pulldown.conducts(values)
        low = {name: not value for name, value in values.items()}
        if pulldown.conducts(values) == pullup.conducts(low):
            used = set(pulldown.leaves()) | set(pullup.leaves())
            inner = ", ".join(f"{stage.output}={int(values[stage.output])}"
                              for stage in earlier if stage.output in used)
            levels = ", ".join(f"{name}={int(value)}" for name, value in state.items())
            raise fail(f"{where}: pullup and pulldown are not complementary at {levels}"
                       + (f" (so {inner})" if inner else ""))


# sizing table

@dataclass(frozen=True)
class Sizing:
    pn_ratio: float
    unit_nfet_um: float
    unit_pfet_um: float
    corner: str


def load_sizing(path: str | Path = SIZING_PATH) -> Sizing:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BuildError(f"{path}: cannot read ({error.strerror}); run zone-knit ratio") from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path}: not valid TOML ({error})") from None
    if set(data) != SIZING_KEYS:
        raise BuildError(f"{path}: keys must be exactly {', '.join(sorted(SIZING_KEYS))}")
    for key in SIZING_KEYS - {"corner"}:
        if isinstance(data[key], bool) or not isinstance(data[key], (int, float)) or data[key] <= 0:
            raise BuildError(f"{path}: {key} must be a positive number")
    return Sizing(float(data["pn_ratio"]), float(data["unit_nfet_um"]),
                  float(data["unit_pfet_um"]), str(data["corner"]))


def grid_nm(width_um: float) -> int:
    """Width in nm, rounded to the nearest grid point."""
    return int(round(Fraction(width_um).limit_denominator(10**6) * 1000 / GRID_NM)) * GRID_NM


def format_um(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


# transistor networks

@dataclass
class SizedDevice:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width_nm: int

    def line(self, rules: RuleTable) -> str:
        body = "VPB" if self.kind == "p" else "VNB"
        model = device_model(self.kind, self.width_nm / 1000, rules.rule("difftap.2", "all").value)
        return (f"{self.name} {self.drain} {self.gate} {self.source} {body} {model} "
                f"w={format_um(self.width_nm)} l={rules['poly.1a']:g}")


def size_devices(spec: CellSpec, sizing: Sizing) -> list[SizedDevice]:
    """Every device of the cell, nfets first, each named in order from the output down."""
    arrival = {name: index for index, name in enumerate(spec.inputs)}

    # later stage outputs arrive after every input
    for index, stage in enumerate(spec.stages):
        arrival[stage.output] = -1 - index

    taken = set(spec.ports) | {stage.output for stage in spec.stages}
    counters = {"n": 0, "p": 0}
    devices: dict[str, list[SizedDevice]] = {"n": [], "p": []}

    def internal(prefix: str) -> str:
        while f"{prefix}{counters[prefix]}" in taken:
            counters[prefix] += 1
        net = f"{prefix}{counters[prefix]}"
        taken.add(net)
        return net

    def place(network: Network, top: str, bottom: str, kind: str, unit_nm: int, outer: int):
        if not network.op:
            width = grid_nm(unit_nm * (outer + 1) / 1000)
            name = f"XM{kind.upper()}{len(devices[kind])}"
            devices[kind].append(SizedDevice(name, kind, top, network.name, bottom, width))
            return
        if network.op == "|":
            for child in network.children:
                place(child, top, bottom, kind, unit_nm, outer)
            return

        # series: the latest-arriving child sits nearest the output
        children = sorted(network.children,
                          key=lambda child: min(arrival[name] for name in child.leaves()))
        total = network.depth()
        upper = top
        for index, child in enumerate(children):
            lower = bottom if index == len(children) - 1 else internal(kind)
            place(child, upper, lower, kind, unit_nm, outer + total - child.depth())
            upper = lower

    for stage in spec.stages:
        unit_n = grid_nm(sizing.unit_nfet_um * stage.drive)
        unit_p = grid_nm(sizing.unit_pfet_um * stage.drive)
        if stage.tie:
            # one unit device from the output's own rail, gated by the other output
            rail, unit = ("VPWR", unit_p) if stage.tie == "p" else ("VGND", unit_n)
            place(stage.pulldown, stage.output, rail, stage.tie, unit, 0)
            continue
        place(stage.pulldown, stage.output, "VGND", "n", unit_n, 0)
        if stage.load is not None:
            gate, width = stage.load
            name = f"XMP{len(devices['p'])}"
            devices["p"].append(SizedDevice(name, "p", stage.output, gate, "VPWR", width))
        else:
            place(stage.pullup, stage.output, "VPWR", "p", unit_p, 0)
    return devices["n"] + devices["p"]


def cell_netlist(spec: CellSpec, sizing: Sizing, rules: RuleTable) -> str:
    lines = [f"* {spec.name}",
             f"* Generated by `zone-knit size cells/{spec.name}.toml` with the P/N ratio "
             f"{sizing.pn_ratio:.2f} of cells/sizing.toml ({sizing.corner}). Do not edit.",
             "",
             f".subckt {spec.name} {' '.join(spec.ports)}"]
    if spec.kind not in ("tap", "fill"):
        lines += [device.line(rules) for device in size_devices(spec, sizing)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def size_cell(toml_path: str | Path, out_path: str | Path,
              sizing: Sizing | str | Path | None = None, rules: str | Path | None = None) -> str:
    """Write the schematic of one cell; sizing defaults to sizing.toml beside the cell file."""
    toml_path = Path(toml_path)
    spec = load_cell(toml_path)
    if sizing is None:
        sizing = toml_path.parent / "sizing.toml"
    if not isinstance(sizing, Sizing):
        sizing = load_sizing(sizing)
    text = cell_netlist(spec, sizing, load_rules(rules))
    write_file(out_path, text, generated_by="zone-knit size")
    return text


# P/N ratio bench

@dataclass
class RatioPoint:
    ratio: float
    rise: float
    fall: float
    rise_transition: float
    fall_transition: float
    input_transition: float

    @property
    def imbalance(self) -> float:
        """ln(rise / fall): positive while the pull-up is the slower."""
        return math.log(self.rise / self.fall)


@dataclass
class RatioSweep:
    ratio: float
    points: list[RatioPoint]
    final: RatioPoint
    steps: int


def run_ratio_bench(ratio: float, folder: str | Path, bench: str | Path = BENCH) -> RatioPoint:
    deck = bench_deck(bench, PROCESS, {"ratio": ratio})
    measures = run_ngspice(deck, Path(folder) / f"ratio_{ratio:.4f}")
    point = RatioPoint(ratio, measures["rise"], measures["fall"],
                       measures["rise_transition"], measures["fall_transition"],
                       measures["input_transition"])
    print(f"  ratio {ratio:.4f}: rise {point.rise * 1e12:.2f} ps, "
          f"fall {point.fall * 1e12:.2f} ps", flush=True)
    return point


def _crossing(low: RatioPoint, high: RatioPoint) -> float:
    """Ratio where ln(rise / fall) reaches zero, interpolated in ln(ratio)."""
    share = low.imbalance / (low.imbalance - high.imbalance)
    return math.exp(math.log(low.ratio) + share * (math.log(high.ratio) - math.log(low.ratio)))


def sweep_pn_ratio(folder: str | Path, bench: str | Path = BENCH) -> RatioSweep:
    """Sweep the bench, then refine the crossing of the rise and fall delays."""
    print(f"P/N ratio from {bench} at {CORNER}", flush=True)
    points = [run_ratio_bench(ratio, folder, bench) for ratio in SWEEP]

    # bracket the crossing
    bracket = None
    for low, high in zip(points, points[1:]):
        if low.imbalance > 0 >= high.imbalance:
            bracket = [low, high]
            break
    if bracket is None:
        raise BuildError(f"{bench}: rise and fall delays do not cross between "
                         f"ratios {SWEEP[0]} and {SWEEP[-1]}")

    # refine by interpolation for a fixed number of steps
    estimate = _crossing(*bracket)
    for step in range(1, REFINE_STEPS + 1):
        point = run_ratio_bench(estimate, folder, bench)
        points.append(point)
        if point.imbalance > 0:
            bracket[0] = point
        else:
            bracket[1] = point
        if point.imbalance == 0:
            following = estimate
        else:
            following = _crossing(*bracket)
        if abs(following - estimate) < CONVERGED:
            estimate = following
            break
        estimate = following
    else:
        raise BuildError(f"{bench}: the ratio did not settle within {CONVERGED} "
                         f"in {REFINE_STEPS} steps")

    # delays at the rounded ratio
    ratio = round(estimate, 2)
    final = run_ratio_bench(ratio, folder, bench)
    return RatioSweep(ratio, points, final, step)


def measure_pn_ratio(folder: str | Path, bench: str | Path = BENCH) -> float:
    return sweep_pn_ratio(folder, bench).ratio


def unit_pfet_nm(ratio: float, unit_nfet_um: float) -> int:
    return grid_nm(float(Fraction(str(ratio)) * Fraction(str(unit_nfet_um))))


def sizing_text(ratio: float, unit_nfet_um: float) -> str:
    unit_n = grid_nm(unit_nfet_um)
    return "\n".join([
        "# Generated by `zone-knit ratio` from benches/pn_ratio.sp. Do not edit;",
        "# rerun the command, then `zone-knit size` on every cell.",
        f"pn_ratio = {ratio:.2f}",
        f"unit_nfet_um = {format_um(unit_n)}",
        f"unit_pfet_um = {format_um(unit_pfet_nm(ratio, unit_nfet_um))}",
        f"corner = \"{CORNER}\"",
    ]) + "\n"


def report_text(sweep: RatioSweep, unit_nfet_um: float) -> str:
    final = sweep.final
    unit_p = format_um(unit_pfet_nm(sweep.ratio, unit_nfet_um))
    rows = sorted({point.ratio: point for point in sweep.points + [final]}.values(),
                  key=lambda point: point.ratio)
    table = ["| Ratio | Rise delay (ps) | Fall delay (ps) | Rise / fall |",
             "|---|---|---|---|"]
    for point in rows:
        if point.ratio in SWEEP or point is final:
            table.append(f"| {point.ratio:.2f} | {point.rise * 1e12:.2f} | "
                         f"{point.fall * 1e12:.2f} | {point.rise / point.fall:.3f} |")
    lines = [
        "<!-- Generated by `zone-knit ratio`, together with cells/sizing.toml. Do not edit. -->",
        "",
        "# P/N ratio",
        "",
        f"The P/N ratio at {CORNER} is **{sweep.ratio:.2f}**. It was measured by "
        f"`zone-knit ratio`, which writes this page and cells/sizing.toml. The size stage "
        f"makes a unit pfet_01v8 {unit_p} um wide against the "
        f"{format_um(grid_nm(unit_nfet_um))} um unit nfet_01v8, so that a unit inverter has "
        "equal rise and fall delays.",
        "",
        f"At the ratio {sweep.ratio:.2f} the rise delay is {final.rise * 1e12:.2f} ps and the "
        f"fall delay is {final.fall * 1e12:.2f} ps. The output transitions (20 % to 80 %) "
        f"are {final.rise_transition * 1e12:.1f} ps rising and "
        f"{final.fall_transition * 1e12:.1f} ps falling.",
        "",
        "## Testbench",
        "",
        "benches/pn_ratio.sp holds an inverter with a 0.42 um sky130_fd_pr__nfet_01v8 and a "
        "sky130_fd_pr__pfet_01v8 `ratio` times as wide, both 0.15 um long, at tt, 1.80 V and "
        "25 C. The inverter drives four copies of itself, and each copy drives four more. "
        "A fanout of four is used as the load because it is the load the library is sized "
        "for, and four gates swamp the inverter's own drain capacitance, so the delay is set "
        "by the output resistance. Because the load inverters carry the same ratio, the load "
        "grows with the pfet exactly as it does in a real path, including the Miller charge "
        "of the load gates that a fixed capacitor would leave out.",
        "",
        "The input is a straight ramp with a transition of "
        f"{final.input_transition * 1e12:.1f} ps from 20 % to 80 %, close to the inverter's "
        "own FO4 output transition. Delays are taken from 50 % of the input to 50 % of the "
        "output, and the rise delay belongs to the rising output.",
        "",
        "## Search",
        "",
        f"The bench runs at the ratios {', '.join(f'{ratio:.1f}' for ratio in SWEEP)}. "
        "Between the two neighbouring ratios where the rise delay stops being the slower, "
        "ln(rise / fall) is interpolated linearly in ln(ratio), and the bench runs at each "
        f"estimate for at most {REFINE_STEPS} steps until two estimates agree within "
        f"{CONVERGED}. This measurement settled after {sweep.steps} "
        f"step{'s' if sweep.steps > 1 else ''}. The ratio is rounded to 0.01 and the bench "
        "runs once more at the rounded ratio for the delays above.",
        "",
        "Note that the ratio depends on the input ramp, and a faster ramp gives a lower ratio. "
        "The zone-knit architecture (section First release) expected a ratio near 2.7, and "
        f"this bench measures {sweep.ratio:.2f} with its FO4 load and ramp.",
        "",
        "## Results",
        "",
        *table,
        "",
        "You can rerun the measurement with `zone-knit ratio` from the repository root. "
        "Afterwards run `zone-knit size` on every cells/NAME.toml so that the schematics "
        "follow the new ratio.",
    ]
    return "\n".join(lines) + "\n"


def write_sizing(path: str | Path = SIZING_PATH, folder: str | Path = "build/ratio",
                 report: str | Path | None = REPORT_PATH, bench: str | Path = BENCH,
                 rules: str | Path | None = None) -> RatioSweep:
    """Measure the ratio and write sizing.toml and the report."""
    unit_nfet_um = load_rules(rules).rule("difftap.2", "all").value
    sweep = sweep_pn_ratio(folder, bench)
    write_file(path, sizing_text(sweep.ratio, unit_nfet_um), generated_by="zone-knit ratio")
    print(f"wrote {path}: pn_ratio = {sweep.ratio:.2f}")
    if report is not None:
        write_file(report, report_text(sweep, unit_nfet_um), generated_by="zone-knit ratio")
        print(f"wrote {report}")
    return sweep
