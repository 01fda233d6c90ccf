"""Kit cell comparison"""

import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from zone_knit.cell import BuildError, run_name, write_file  # noqa: E402
from zone_knit.characterise import Corner, load_corners  # noqa: E402
from zone_knit.lef import lef_size  # noqa: E402
from zone_knit.liberty import parse_numbers, read_liberty  # noqa: E402
from zone_knit.spice import (SUPPLY_NODES, corner_lines, pdk_file, ports_of,  # noqa: E402
                             run_ngspice)

COMMAND = "python studies/compare_kit.py"
REPORT = ROOT / "reports" / "characterisation.md"
WORK = ROOT / "build" / "compare_kit"
EXTRACTED = ROOT / "build" / "extracted"
OWN_CONFIG = "signoff/zone_knit.toml"
KIT_CONFIG = "signoff/kit.toml"
OWN_LIBERTY = "liberty/zk_{corner}.lib"
OWN_LEF = "lef/{cell}.lef"
KIT = "sky130_fd_sc_hd"
KIT_FOLDER = f"sky130A/libs.ref/{KIT}"
KIT_LIBERTY = f"lib/{KIT}__{{corner}}.lib"
KIT_LEF = f"lef/{KIT}.lef"

# FO4 bench source ramp and edge times (ns)
FANOUT = 4
SOURCE_RAMP_NS = 0.1
FIRST_EDGE_NS = 0.5
SECOND_EDGE_NS = 5.5
FO4_STOP_NS = 10.5

# capacitance bench ramp and edge times (ns)
CAPACITANCE_RAMP_NS = 0.2
CAPACITANCE_FIRST_NS = 0.5
CAPACITANCE_SECOND_NS = 3.0
CAPACITANCE_STOP_NS = 5.5

# leakage bench junction conductance floor (S)
LEAKAGE_GMIN = 1e-15

# how far past a rail a tie output may read before its operating point is refused (V)
RAIL_SLACK_V = 1e-3

SLEW_LOW, SLEW_HIGH = 0.2, 0.8


@dataclass(frozen=True)
class Gate:
    """A cell as the benches drive it: the measured input, its output and the side levels."""

    name: str
    pin: str
    output: str
    sides: dict[str, bool]
    inverting: bool
    inputs: tuple[str, ...]
    complements: dict[str, str] = field(default_factory=dict)

    @property
    def netlist(self) -> Path:
        return EXTRACTED / f"{self.name}.spice"

    def levels(self, state: dict[str, bool]) -> dict[str, bool]:
        """Every input level of a state of the primary inputs, complements included."""
        result = dict(state)
        for name, value in state.items():
            if name in self.complements:
                result[self.complements[name]] = not value
        return result

    def states(self) -> list[dict[str, bool]]:
        return [dict(zip(self.inputs, bits))
                for bits in product((False, True), repeat=len(self.inputs))]


DCVSL_PAIRS = {"A": "A_N", "B": "B_N", "Y": "Y_N"}
AOI22_SIDES = {"A2": True, "B1": True, "B2": False}
PAIRS = [
    (Gate("INV_X1", "A", "Y", {}, True, ("A",)),
     Gate(f"{KIT}__inv_1", "A", "Y", {}, True, ("A",))),
    (Gate("INV_X4", "A", "Y", {}, True, ("A",)),
     Gate(f"{KIT}__inv_4", "A", "Y", {}, True, ("A",))),
    (Gate("BUF_X4", "A", "Y", {}, False, ("A",)),
     Gate(f"{KIT}__buf_4", "A", "X", {}, False, ("A",))),
    (Gate("NAND2_X1", "A", "Y", {"B": True}, True, ("A", "B")),
     Gate(f"{KIT}__nand2_1", "A", "Y", {"B": True}, True, ("A", "B"))),
    (Gate("AOI21_X1", "A1", "Y", {"A2": True, "B": False}, True, ("A1", "A2", "B")),
     Gate(f"{KIT}__a21oi_1", "A1", "Y", {"A2": True, "B1": False}, True, ("A1", "A2", "B1"))),
    (Gate("AOI22_X1", "A1", "Y", AOI22_SIDES, True, ("A1", "A2", "B1", "B2")),
     Gate(f"{KIT}__a22oi_1", "A1", "Y", AOI22_SIDES, True, ("A1", "A2", "B1", "B2"))),
    (Gate("DCVSL_XOR2", "A", "Y", {"B": False}, False, ("A", "B"), DCVSL_PAIRS),
     Gate(f"{KIT}__xor2_1", "A", "X", {"B": False}, False, ("A", "B"))),
]


@dataclass(frozen=True)
class Tie:
    """A cell with no input, whose outputs hold vdd and ground."""

    name: str
    high: str
    low: str

    @property
    def netlist(self) -> Path:
        return EXTRACTED / f"{self.name}.spice"


TIES = [(Tie("TIE", "HI", "LO"), Tie(f"{KIT}__conb_1", "HI", "LO"))]


def kit_path(relative: str) -> Path:
    return pdk_file(f"{KIT_FOLDER}/{relative}", "kit view")


def extract():
    """Extract both sets of cells with RC, as the sign-off does for characterisation."""
    own_cells = [own.name for own, _ in PAIRS + TIES]
    missing = [name for name in own_cells
               if not (ROOT / "build" / "gds" / f"{name}.gds").is_file()]
    if missing:
        raise BuildError(f"no layout of {', '.join(missing)}; run make cells first")
    commands = [["signoff", "extract", OWN_CONFIG, *own_cells],
                ["signoff", "extract", KIT_CONFIG]]
    for command in commands:
        print(f"running {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise BuildError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")


# decks

def instance(name: str, gate: Gate | Tie, signals: dict[str, str], supplies=None) -> str:
    """One instance line; unnamed ports get an open node of their own."""
    supplies = supplies or SUPPLY_NODES
    nodes = []
    for port in ports_of(gate.netlist):
        if port in supplies:
            nodes.append(supplies[port])
        elif port in signals:
            nodes.append(signals[port])
        else:
            nodes.append(f"{name}_{port.lower()}")
    return f"{name} {' '.join(nodes)} {gate.name}"


def side_signals(gate: Gate) -> dict[str, str]:
    return {name: "vpwr" if value else "0" for name, value in gate.levels(gate.sides).items()}


def driven(gate: Gate, node: str, output: str | None = None) -> dict[str, str]:
    """Signals of an instance whose measured input (and its complement) sit on node."""
    signals = side_signals(gate)
    signals[gate.pin] = node
    if gate.pin in gate.complements:
        signals[gate.complements[gate.pin]] = f"{node}_n"
    if output:
        signals[gate.output] = output
        if gate.output in gate.complements:
            signals[gate.complements[gate.output]] = f"{output}_n"
    return signals


def header(title: str, gate: Gate | Tie, corner: Corner) -> list[str]:
    return [f"* {title}", *corner_lines(corner.process), f".temp {corner.temp:g}",
            f'.include "{gate.netlist}"', f"vvpwr vpwr 0 {corner.vdd:g}"]


def ramp_sources(name: str, node: str, gate: Gate, vdd: float, first: float, second: float,
                 ramp: float) -> list[str]:
    """A rising then falling full-swing ramp, and the opposite one on the complement."""
    def pwl(low, high):
        return (f"pwl(0 {low:g} {first:g}n {low:g} {first + ramp:g}n {high:g} "
                f"{second:g}n {high:g} {second + ramp:g}n {low:g})")

    lines = [f"{name} {node} 0 {pwl(0, vdd)}"]
    if gate.pin in gate.complements:
        lines.append(f"{name}_n {node}_n 0 {pwl(vdd, 0)}")
    return lines


def fo4_deck(gate: Gate, corner: Corner) -> str:
    """Source ramp, a driver copy with a fanout of four, the cell, four copies as its load."""
    vdd = corner.vdd
    lines = header(f"{gate.name} FO4 at {corner.name}", gate, corner)
    lines += ramp_sources("vsource", "source", gate, vdd, FIRST_EDGE_NS, SECOND_EDGE_NS,
                          SOURCE_RAMP_NS)

    # place the driver, the cell and the loads
    lines.append(instance("xdriver", gate, driven(gate, "source", "in")))
    lines.append(instance("xcell", gate, driven(gate, "in", "out")))
    for index in range(1, FANOUT):
        lines.append(instance(f"xshape{index}", gate, driven(gate, "in")))
    for index in range(FANOUT):
        lines.append(instance(f"xload{index}", gate, driven(gate, "out")))

    # measure delays at half swing and input transitions from 20 % to 80 %
    half, low, high = vdd / 2, vdd * SLEW_LOW, vdd * SLEW_HIGH
    first = "fall" if gate.inverting else "rise"
    second = "rise" if gate.inverting else "fall"

    def slew(name, edge):
        start, end = (low, high) if edge == "rise" else (high, low)
        return (f".meas tran {name} trig v(in) val={start:g} {edge}=1 "
                f"targ v(in) val={end:g} {edge}=1")

    lines += [f".tran 1p {FO4_STOP_NS:g}n 0 2p",
              f".meas tran rise_delay trig v(in) val={half:g} cross=1 "
              f"targ v(out) val={half:g} rise=1",
              f".meas tran fall_delay trig v(in) val={half:g} cross=2 "
              f"targ v(out) val={half:g} fall=1",
              slew("rise_input_slew", first),
              slew("fall_input_slew", second)]

    # measure the complement's lag behind the measured input
    if gate.pin in gate.complements:
        lines += [f".meas tran rise_skew trig v(in) val={half:g} cross=1 "
                  f"targ v(in_n) val={half:g} cross=1",
                  f".meas tran fall_skew trig v(in) val={half:g} cross=2 "
                  f"targ v(in_n) val={half:g} cross=2"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def capacitance_deck(gate: Gate, corner: Corner) -> str:
    """Charge into the measured input over a rising and a falling ramp, outputs open."""
    lines = header(f"{gate.name} input capacitance at {corner.name}", gate, corner)
    lines += ramp_sources("vinput", "in", gate, corner.vdd, CAPACITANCE_FIRST_NS,
                          CAPACITANCE_SECOND_NS, CAPACITANCE_RAMP_NS)
    lines.append(instance("xcell", gate, driven(gate, "in")))
    middle = (CAPACITANCE_FIRST_NS + CAPACITANCE_RAMP_NS + CAPACITANCE_SECOND_NS) / 2
    lines += [f".tran 1p {CAPACITANCE_STOP_NS:g}n 0 2p",
              f".meas tran rise_charge integ i(vinput) from=0 to={middle:g}n",
              f".meas tran fall_charge integ i(vinput) from={middle:g}n "
              f"to={CAPACITANCE_STOP_NS:g}n",
              ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(gate: Gate, corner: Corner) -> str:
    """One copy a legal input state, each with its own supplies, read at the operating point."""
    lines = header(f"{gate.name} leakage at {corner.name}", gate, corner)
    measures = []
    for index, state in enumerate(gate.states()):
        supplies = {"VPWR": f"vpwr{index}", "VPB": f"vpb{index}", "VGND": "0", "VNB": "0"}
        lines += [f"vvpwr{index} vpwr{index} 0 {corner.vdd:g}",
                  f"vvpb{index} vpb{index} 0 {corner.vdd:g}"]
        signals = {name: "vpwr" if value else "0" for name, value in gate.levels(state).items()}
        lines.append(instance(f"xstate{index}", gate, signals, supplies))
        measures += [f".meas tran pwr{index} find i(vvpwr{index}) at=5p",
                     f".meas tran pb{index} find i(vvpb{index}) at=5p"]
    # The default gmin of 1e-12 S across each reverse-biased junction adds about 1.8 pA at
    # 1.8 V, more than a kit cell leaks, so it is lowered here; 1e-18 S gives the same figures.
    lines += [f".option gmin={LEAKAGE_GMIN:g}", ".tran 1p 10p", *measures, ".end"]
    return "\n".join(lines) + "\n"


def tie_deck(tie: Tie, corner: Corner) -> str:
    """The cell alone with its outputs open, read at the operating point."""
    lines = header(f"{tie.name} levels and leakage at {corner.name}", tie, corner)
    lines.append(f"vvpb vpb 0 {corner.vdd:g}")
    supplies = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
    lines.append(instance("xcell", tie, {tie.high: "high", tie.low: "low"}, supplies))

    # read the high output as its drop below vdd, which the printed digits of v(high) lose
    lines += [f".option gmin={LEAKAGE_GMIN:g}", ".tran 1p 10p",
              ".meas tran pwr find i(vvpwr) at=5p",
              ".meas tran pb find i(vvpb) at=5p",
              ".meas tran drop find par('v(vpwr)-v(high)') at=5p",
              ".meas tran low find v(low) at=5p",
              ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Figures:
    rise_ps: float
    fall_ps: float
    rise_input_ps: float
    fall_input_ps: float
    capacitance_ff: float
    leakage_pw: float
    states_pw: list[float] = field(default_factory=list)
    rise_skew_ps: float | None = None
    fall_skew_ps: float | None = None

    @property
    def fo4_ps(self) -> float:
        return (self.rise_ps + self.fall_ps) / 2


def measure(gate: Gate, corner: Corner) -> Figures:
    folder = WORK / corner.name / gate.name
    fo4 = run_ngspice(fo4_deck(gate, corner), folder / "fo4")
    charge = run_ngspice(capacitance_deck(gate, corner), folder / "capacitance")
    leakage = run_ngspice(leakage_deck(gate, corner), folder / "leakage")

    # divide charge by swing and average leakage over the states
    capacitance = (abs(charge["rise_charge"]) + abs(charge["fall_charge"])) / 2 / corner.vdd
    states = [-(leakage[f"pwr{index}"] + leakage[f"pb{index}"]) * corner.vdd * 1e12
              for index in range(len(gate.states()))]
    figures = Figures(fo4["rise_delay"] * 1e12, fo4["fall_delay"] * 1e12,
                      fo4["rise_input_slew"] * 1e12, fo4["fall_input_slew"] * 1e12,
                      capacitance * 1e15, sum(states) / len(states), states)
    if "rise_skew" in fo4:
        figures.rise_skew_ps = fo4["rise_skew"] * 1e12
        figures.fall_skew_ps = fo4["fall_skew"] * 1e12
    print(f"  {gate.name} at {corner.name}: FO4 {figures.fo4_ps:.1f} ps "
          f"(rise {figures.rise_ps:.1f}, fall {figures.fall_ps:.1f}), "
          f"{gate.pin} {figures.capacitance_ff:.2f} fF, leakage {figures.leakage_pw:.1f} pW",
          flush=True)
    return figures


@dataclass
class TieFigures:
    drop_v: float
    low_v: float
    leakage_pw: float
    vdd: float

    @property
    def high_v(self) -> float:
        return self.vdd - self.drop_v


def tie_figures(tie: Tie, corner: Corner, measures: dict[str, float], where: str) -> TieFigures:
    """Levels and leakage from the operating point; a missing, non-finite or off-rail value
    raises, because no operating point of the cell alone can give one."""
    for name in ("pwr", "pb", "drop", "low"):
        if name not in measures:
            raise BuildError(f"{where}: the operating point has no {name}")
        if not math.isfinite(measures[name]):
            raise BuildError(f"{where}: {name} is {measures[name]}, not a finite number")
    figures = TieFigures(measures["drop"], measures["low"],
                         -(measures["pwr"] + measures["pb"]) * corner.vdd * 1e12, corner.vdd)
    for pin, level in ((tie.high, figures.high_v), (tie.low, figures.low_v)):
        if not -RAIL_SLACK_V <= level <= corner.vdd + RAIL_SLACK_V:
            raise BuildError(f"{where}: {pin} at {level:g} V lies outside the supplies "
                             f"(0 to {corner.vdd:g} V)")
    return figures


def measure_tie(tie: Tie, corner: Corner) -> TieFigures:
    folder = WORK / corner.name / tie.name / "tie"
    measures = run_ngspice(tie_deck(tie, corner), folder)
    figures = tie_figures(tie, corner, measures, f"{folder / 'deck.sp'} ({tie.name})")
    print(f"  {tie.name} at {corner.name}: {tie.high} {figures.drop_v:.1g} V below vdd, "
          f"{tie.low} {figures.low_v:.1g} V, leakage {figures.leakage_pw:.1g} pW", flush=True)
    return figures


# Liberty

def nearest(index: list[float], value: float, where: str) -> int:
    """The position of the index entry nearest value on a log scale, the first of a tie."""
    if not index or value <= 0 or min(index) <= 0:
        raise BuildError(f"{where}: no entry of {index} is near {value:g} on a log scale")
    return min(range(len(index)), key=lambda position: abs(math.log(index[position] / value)))


def between(index: list[float], value: float, where: str) -> tuple[int, float]:
    """The lower of the two index entries around value, and the share of the way to the next;
    past either end, the end pair with a share below 0 or over 1."""
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise BuildError(f"{where}: {index} does not rise through two entries or more")
    lower = max(0, min(len(index) - 2, sum(entry <= value for entry in index) - 1))
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table, slew: float, load: float, where: str) -> float:
    """A two-index table at one point, bilinearly, and linearly past the table's edge."""
    slews, loads, rows = table
    low_row, row_share = between(slews, slew, f"{where}, index_1")
    low_column, column_share = between(loads, load, f"{where}, index_2")
    return sum(rows[low_row + down][low_column + right]
               * (row_share if down else 1 - row_share)
               * (column_share if right else 1 - column_share)
               for down in (0, 1) for right in (0, 1))


@dataclass
class LibertyPoint:
    delay_ps: float
    slew_ps: float
    load_ff: float
    interpolated_ps: float


@dataclass
class LibertyFigures:
    rise: LibertyPoint
    fall: LibertyPoint
    capacitance_ff: float
    leakage_pw: float


def single(attributes: dict[str, str], name: str, where: str) -> float:
    """The one number of a simple attribute; a missing, garbled or non-finite one raises."""
    if name not in attributes:
        raise BuildError(f"{where} has no {name}")
    values = parse_numbers(attributes[name], f"{where}: {name}")
    if len(values) != 1:
        raise BuildError(f"{where}: {name} holds {len(values)} numbers, not one")
    return values[0]


def liberty_figures(path: Path, gate: Gate, figures: Figures) -> LibertyFigures:
    """cell_rise and cell_fall at the table point nearest the FO4 run, pin capacitance, leakage."""
    cells = read_liberty(path, {gate.name})
    if gate.name not in cells:
        raise BuildError(f"{path}: no cell {gate.name}")
    cell = cells[gate.name]
    for pin in (gate.pin, gate.output):
        if pin not in cell.pins:
            raise BuildError(f"{path}: {gate.name} has no pin {pin}")

    # find the one arc of the measured edge
    sense = "negative_unate" if gate.inverting else "positive_unate"
    found = [group for group in cell.timing.get(gate.output, [])
             if group.related_pin == gate.pin and group.sense == sense]
    if len(found) != 1:
        raise BuildError(f"{path}: {gate.name} has {len(found)} {sense} arcs from {gate.pin} "
                         f"to {gate.output}, expected one")
    load_pf = FANOUT * figures.capacitance_ff * 1e-3

    def point(table: str, slew_ps: float) -> LibertyPoint:
        if table not in found[0].tables:
            raise BuildError(f"{path}: {gate.name} has no {table} from {gate.pin} to "
                             f"{gate.output}")
        slews, loads, rows = found[0].tables[table]
        where = f"{path}: {gate.name} {table} from {gate.pin} to {gate.output}"
        row = nearest(slews, slew_ps * 1e-3, f"{where}, index_1")
        column = nearest(loads, load_pf, f"{where}, index_2")

        interpolated = interpolate((slews, loads, rows), slew_ps * 1e-3, load_pf, where)
        return LibertyPoint(rows[row][column] * 1e3, slews[row] * 1e3, loads[column] * 1e3,
                            interpolated * 1e3)

    capacitance = single(cell.pins[gate.pin], "capacitance", f"{path}: {gate.name} {gate.pin}")
    leakage = single(cell.attributes, "cell_leakage_power", f"{path}: {gate.name}")
    return LibertyFigures(point("cell_rise", figures.rise_input_ps),
                          point("cell_fall", figures.fall_input_ps),
                          capacitance * 1e3, leakage * 1e3)


@dataclass
class TieLiberty:
    functions: dict[str, str]
    leakage_pw: float


def tie_liberty(path: Path, tie: Tie) -> TieLiberty:
    """The function of each output and the cell leakage of a cell with no input."""
    cells = read_liberty(path, {tie.name})
    if tie.name not in cells:
        raise BuildError(f"{path}: no cell {tie.name}")
    cell = cells[tie.name]
    functions = {}
    for pin in (tie.high, tie.low):
        if pin not in cell.pins:
            raise BuildError(f"{path}: {tie.name} has no pin {pin}")
        if "function" not in cell.pins[pin]:
            raise BuildError(f"{path}: {tie.name} {pin} has no function")
        functions[pin] = cell.pins[pin]["function"].strip()
    leakage = single(cell.attributes, "cell_leakage_power", f"{path}: {tie.name}")
    return TieLiberty(functions, leakage * 1e3)


# layout views

def pfet_models(gate: Gate) -> set[str]:
    found = set()
    for line in gate.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found.update(word for word in words if word.startswith("sky130_fd_pr__pfet"))
    return found


# report

def short(name: str) -> str:
    return name.removeprefix(f"{KIT}__")


def unsigned_zero(text: str) -> str:
    return text.lstrip("-") if float(text) == 0 else text


def figure(value: float) -> str:
    if abs(value) >= 100:
        return unsigned_zero(f"{value:.0f}")
    if abs(value) >= 10:
        return unsigned_zero(f"{value:.1f}")
    return unsigned_zero(f"{value:.2f}")


def listing(names: list[str]) -> str:
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def corner_words(corner: Corner) -> str:
    return f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)"


def side_words(gate: Gate) -> str:
    levels = gate.levels(gate.sides)
    if not levels:
        return "none"
    return ", ".join(f"{name} = {int(value)}" for name, value in levels.items())


def percent(value: float) -> str:
    return "0 %" if round(value) == 0 else f"{value:+.0f} %"


def percent_range(values: list[float]) -> str:
    low, high = min(values), max(values)
    if round(low) == round(high):
        return percent(low)
    return f"{percent(low)} to {percent(high)}"


def factor_range(values: list[float]) -> str:
    low, high = min(values), max(values)
    return f"{low:.0f} to {high:.0f} times" if round(low) != round(high) else f"{low:.0f} times"


def results_table(corner: Corner, results: dict) -> list[str]:
    lines = ["| Cell | Kit cell | FO4 delay, zone-knit (ps) | FO4 delay, kit (ps) "
             "| Input capacitance, zone-knit (fF) | Input capacitance, kit (fF) "
             "| Leakage, zone-knit (pW) | Leakage, kit (pW) |",
             "|---|---|---|---|---|---|---|---|"]
    for own, kit in PAIRS:
        mine, theirs = results[corner.name, own.name], results[corner.name, kit.name]
        lines.append(
            f"| {own.name} | {kit.name} "
            f"| {mine.fo4_ps:.1f} ({mine.rise_ps:.1f} / {mine.fall_ps:.1f}) "
            f"| {theirs.fo4_ps:.1f} ({theirs.rise_ps:.1f} / {theirs.fall_ps:.1f}) "
            f"| {mine.capacitance_ff:.2f} | {theirs.capacitance_ff:.2f} "
            f"| {figure(mine.leakage_pw)} | {figure(theirs.leakage_pw)} |")
    return lines


def results_sentences(corner: Corner, results: dict) -> str:
    delays, leakages = [], []
    for own, kit in PAIRS:
        mine, theirs = results[corner.name, own.name], results[corner.name, kit.name]
        delays.append((mine.fo4_ps / theirs.fo4_ps - 1) * 100)
        leakages.append(mine.leakage_pw / theirs.leakage_pw)
    faster = [own.name for (own, _), change in zip(PAIRS, delays) if change < 0]
    sentence = (f"At {corner.name} the zone-knit FO4 delay differs from the kit cell's by "
                f"{percent_range(delays)}")
    if faster and len(faster) < len(PAIRS):
        sentence += f", and it is shorter for {listing(faster)}"
    elif len(faster) == len(PAIRS):
        sentence += ", shorter for every pair"
    return (f"{sentence}. The zone-knit leakage is {factor_range(leakages)} the kit cell's.")


def tiny(value: float) -> str:
    return "0" if value == 0 else f"{value:.0e}"


def tie_table(corner: Corner, ties: dict) -> list[str]:
    high, low = TIES[0][0].high, TIES[0][0].low
    lines = [f"| Cell | Kit cell | {high}, zone-knit (V) | {high}, kit (V) | {low}, zone-knit (V) "
             f"| {low}, kit (V) | Leakage, zone-knit (pW) | Leakage, kit (pW) |",
             "|---|---|---|---|---|---|---|---|"]
    for own, kit in TIES:
        mine, theirs = ties[corner.name, own.name], ties[corner.name, kit.name]
        levels = [unsigned_zero(f"{value:.4f}")
                  for value in (mine.high_v, theirs.high_v, mine.low_v, theirs.low_v)]
        lines.append(f"| {own.name} | {kit.name} | {' | '.join(levels)} "
                     f"| {figure(mine.leakage_pw)} | {figure(theirs.leakage_pw)} |")
    return lines


def rail_distances(figures: list[TieFigures]) -> tuple[float, float, float]:
    """The greatest distance of a high output from vdd, of a low output from ground, and of
    the leakage from zero."""
    if not figures:
        raise BuildError("no tie figures to summarise")
    return (max(abs(found.drop_v) for found in figures),
            max(abs(found.low_v) for found in figures),
            max(abs(found.leakage_pw) for found in figures))


def tie_sentences(corners: list[Corner], ties: dict) -> str:
    cells = [tie.name for pair in TIES for tie in pair]
    high, low, leakage = rail_distances([ties[corner.name, name]
                                         for corner in corners for name in cells])
    pin_high, pin_low = TIES[0][0].high, TIES[0][0].low
    every = "both" if len(corners) == 2 else "all"
    return (f"At {every} corners {pin_high} of {listing([short(name) for name in cells])} lies "
            f"within {tiny(high)} V of vdd and {pin_low} within {tiny(low)} V of ground, so "
            f"both ties hold their levels. The supply current is at most {tiny(leakage)} pW in "
            "magnitude, which is the residue of the solver. TIE has no transistor that is off "
            "with a voltage across it, conb_1 has no transistor at all, and the extracted "
            "netlists hold no well diode, so the bench finds no leakage path in either cell.")


def cross_check_table(corner: Corner, results: dict, liberty: dict) -> list[str]:
    lines = ["| Cells | Output edge | zone-knit bench (ps) | zone-knit Liberty (ps) "
             "| Table point | Kit bench (ps) | Kit Liberty (ps) | Kit table point |",
             "|---|---|---|---|---|---|---|---|"]
    for own, kit in PAIRS:
        mine, theirs = results[corner.name, own.name], results[corner.name, kit.name]
        own_table, kit_table = liberty[corner.name, own.name], liberty[corner.name, kit.name]
        for edge in ("rise", "fall"):
            own_point, kit_point = getattr(own_table, edge), getattr(kit_table, edge)
            lines.append(
                f"| {own.name} / {short(kit.name)} | {edge} "
                f"| {getattr(mine, f'{edge}_ps'):.1f} | {own_point.delay_ps:.1f} "
                f"| {own_point.slew_ps:.0f} ps, {own_point.load_ff:.1f} fF "
                f"| {getattr(theirs, f'{edge}_ps'):.1f} | {kit_point.delay_ps:.1f} "
                f"| {kit_point.slew_ps:.0f} ps, {kit_point.load_ff:.1f} fF |")
    return lines


def static_table(corners: list[Corner], results: dict, liberty: dict, quantity: str) -> list[str]:
    """Bench beside Liberty for each pair; the leakage table also takes the tie cells, whose
    figures sit in the same dictionaries under their own names."""
    unit = "fF" if quantity == "capacitance_ff" else "pW"
    lines = [f"| Corner | Cells | zone-knit bench ({unit}) | zone-knit Liberty ({unit}) "
             f"| Kit bench ({unit}) | Kit Liberty ({unit}) |",
             "|---|---|---|---|---|---|"]
    pairs = PAIRS + TIES if quantity == "leakage_pw" else PAIRS
    for corner in corners:
        for own, kit in pairs:
            values = [getattr(table[corner.name, gate.name], quantity)
                      for gate in (own, kit) for table in (results, liberty)]
            lines.append(f"| {corner.name} | {own.name} / {short(kit.name)} | "
                         + " | ".join(figure(value) for value in values) + " |")
    return lines


def function_words(corners: list[Corner], tie_tables: dict) -> str:
    """What the Liberty files give as the functions of the tie outputs."""
    found = {}
    for own, kit in TIES:
        for source, tie in (("zone-knit", own), ("kit's", kit)):
            for corner in corners:
                functions = listing([f"{pin} = {function}" for pin, function
                                     in tie_tables[corner.name, tie.name].functions.items()])
                found.setdefault(functions, []).append(f"the {source} Liberty of "
                                                       f"{short(tie.name)} at {corner.name}")
    if len(found) == 1:
        return (f"Every Liberty file gives the tie outputs the functions "
                f"{next(iter(found))}.")
    sentences = []
    for functions, places in found.items():
        subject = listing(places)
        sentences.append(f"{subject[0].upper()}{subject[1:]} gives {functions}.")
    return " ".join(sentences)


def cross_check_sentences(corners: list[Corner], results: dict, liberty: dict) -> list[str]:
    static = [own for own, _ in PAIRS if own.pin not in own.complements]
    own_nearest, own_interpolated, kit_rise, kit_fall, kit_leakage = [], [], [], [], []
    for corner in corners:
        for own, kit in PAIRS:
            for edge in ("rise", "fall"):
                bench = getattr(results[corner.name, kit.name], f"{edge}_ps")
                table = getattr(liberty[corner.name, kit.name], edge).interpolated_ps
                (kit_rise if edge == "rise" else kit_fall).append((table / bench - 1) * 100)
                if own in static:
                    bench = getattr(results[corner.name, own.name], f"{edge}_ps")
                    point = getattr(liberty[corner.name, own.name], edge)
                    own_nearest.append((point.delay_ps / bench - 1) * 100)
                    own_interpolated.append((point.interpolated_ps / bench - 1) * 100)
            if corner.process == "ss":
                kit_leakage.append(liberty[corner.name, kit.name].leakage_pw
                                   / results[corner.name, kit.name].leakage_pw)
    kit_words = (f"Interpolated the same way, the kit's Liberty lies {percent_range(kit_rise)} "
                 f"from the bench for a rising output and {percent_range(kit_fall)} for a "
                 "falling one")
    if max(kit_rise) < 0:
        kit_words += (", so the extracted kit cells, simulated with the models of this PDK "
                      "release, pull up more slowly than the kit's own tables say")
    sentences = [
        f"At the nearest table point the zone-knit Liberty of "
        f"{listing([gate.name for gate in static])} lies {percent_range(own_nearest)} from the "
        "bench, mostly because the table point can be far from the run. Interpolated "
        "bilinearly to the bench's own input transition and load, it lies "
        f"{percent_range(own_interpolated)} from the bench.",
        kit_words + ".",
    ]
    if kit_leakage:
        sentences.append(f"At ss_100C_1v60 the kit's Liberty gives {factor_range(kit_leakage)} "
                         "the leakage that the bench finds for the same extracted kit cells.")
    return sentences


def pair_of(name: str) -> tuple[Gate, Gate]:
    found = [pair for pair in PAIRS if pair[0].name == name]
    if len(found) != 1:
        raise BuildError(f"{name} is not one of the compared cells")
    return found[0]


def drive_words(typical: Corner, results: dict) -> str:
    """What the FO4 load means for the 4x inverter and the buffer."""
    unit, kit_unit = pair_of("INV_X1")
    inverter, kit_inverter = pair_of("INV_X4")
    own_buffer, kit_buffer = pair_of("BUF_X4")

    # compare input capacitances and delays at the typical corner
    def capacitance(gate: Gate) -> float:
        return results[typical.name, gate.name].capacitance_ff

    def delay(gate: Gate) -> str:
        return f"{results[typical.name, gate.name].fo4_ps:.1f} ps"

    return (
        f"The FO4 bench keeps its definition for the 4x cells, so each one drives four copies "
        f"of itself. At {typical.name} the input of {inverter.name} takes "
        f"{capacitance(inverter) / capacitance(unit):.1f} times the capacitance of "
        f"{unit.name}'s, and that of {short(kit_inverter.name)} "
        f"{capacitance(kit_inverter) / capacitance(kit_unit):.1f} times "
        f"{short(kit_unit.name)}'s, so the load of a 4x inverter grows with its drive. The FO4 "
        f"delay of {inverter.name} is {delay(inverter)} against {delay(unit)} for {unit.name}, "
        f"and that of {short(kit_inverter.name)} {delay(kit_inverter)} against "
        f"{delay(kit_unit)} for {short(kit_unit.name)}. {own_buffer.name} and "
        f"{short(kit_buffer.name)} present only their first stage at A "
        f"({capacitance(own_buffer):.2f} fF and {capacitance(kit_buffer):.2f} fF), so each "
        "drives four inputs of about a unit inverter's size, and its FO4 delay is mostly the "
        "delay through its two stages at a light load. Neither figure shows what a 4x output "
        "stage gains at a fixed load. A non-inverting cell is timed from the rising input to "
        "the rising output and from the falling input to the falling output.")


def report_text(run: str, corners: list[Corner], results: dict, liberty: dict, ties: dict,
                tie_tables: dict) -> str:
    own_cells = [own.name for own, _ in PAIRS]
    kit_cells = [kit.name for _, kit in PAIRS]
    own_ties = [own.name for own, _ in TIES]
    kit_ties = [kit.name for _, kit in TIES]
    dcvsl = next(own for own, _ in PAIRS if own.pin in own.complements)
    xor = next(kit for own, kit in PAIRS if own is dcvsl)
    aoi22, a22oi = pair_of("AOI22_X1")
    typical = corners[0]

    # name the pull-up devices
    own_pfets = set().union(*(pfet_models(gate) for gate in (own for own, _ in PAIRS)))
    hvt = [kit.name for _, kit in PAIRS if any("hvt" in model for model in pfet_models(kit))]
    if len(hvt) == len(PAIRS):
        hvt_words = "every kit gate uses sky130_fd_pr__pfet_01v8_hvt"
    else:
        hvt_words = f"{listing(hvt)} use sky130_fd_pr__pfet_01v8_hvt"
    leakage_ratios = [results[typical.name, own.name].leakage_pw
                      / results[typical.name, kit.name].leakage_pw for own, kit in PAIRS]
    inverter, kit_inverter = (results[typical.name, gate.name] for gate in PAIRS[0])
    states_words = (f"In {PAIRS[0][0].name} at {typical.name} the state with A high, where the "
                    f"pfet is off, leaks {figure(inverter.states_pw[1])} pW, and the state with "
                    f"A low leaks {figure(inverter.states_pw[0])} pW. In "
                    f"{short(PAIRS[0][1].name)} the same states leak "
                    f"{figure(kit_inverter.states_pw[1])} pW and "
                    f"{figure(kit_inverter.states_pw[0])} pW.")

    # describe the DCVSL input pair's skew in the FO4 bench
    skew = results[typical.name, dcvsl.name]
    skew_words = (f"At {typical.name}, A_N crosses half swing {abs(skew.rise_skew_ps):.0f} ps "
                  f"{'after' if skew.rise_skew_ps > 0 else 'before'} A when A rises, and "
                  f"{abs(skew.fall_skew_ps):.0f} ps "
                  f"{'after' if skew.fall_skew_ps > 0 else 'before'} A when A falls.")

    sides = ["| Cell | Measured input | Side inputs | Kit cell | Measured input | Side inputs |",
             "|---|---|---|---|---|---|"]
    for own, kit in PAIRS:
        own_pin = f"{own.pin} with {own.complements[own.pin]}" if own.pin in own.complements \
            else own.pin
        sides.append(f"| {own.name} | {own_pin} | {side_words(own)} | {kit.name} | {kit.pin} "
                     f"| {side_words(kit)} |")

    # compare the tie leakage in the kit's Liberty with the bench
    conb = TIES[0][1]
    conb_liberty = " and ".join(f"{figure(tie_tables[corner.name, conb.name].leakage_pw)} pW "
                                f"at {corner.name}" for corner in corners)

    # size every cell from its LEF
    every = PAIRS + TIES
    heights = {lef_size(ROOT / OWN_LEF.format(cell=own.name))[1] for own, _ in every}
    kit_heights = {lef_size(kit_path(KIT_LEF), kit.name)[1] for _, kit in every}
    height_words = ""
    if len(heights) == 1 and len(kit_heights) == 1:
        height, kit_height = heights.pop(), kit_heights.pop()
        height_words = (f" The zone-knit row is {height:g} um high and the kit's "
                        f"{kit_height:g} um, which alone gives a factor of "
                        f"{height / kit_height:.2f} in area at equal width.")
    areas = ["| Cell | Size (um) | Area (um²) | Kit cell | Size (um) | Area (um²) "
             "| Area ratio |", "|---|---|---|---|---|---|---|"]
    for own, kit in every:
        width, height = lef_size(ROOT / OWN_LEF.format(cell=own.name))
        kit_width, kit_height = lef_size(kit_path(KIT_LEF), kit.name)
        areas.append(f"| {own.name} | {width:g} x {height:g} | {width * height:.2f} "
                     f"| {kit.name} | {kit_width:g} x {kit_height:g} "
                     f"| {kit_width * kit_height:.2f} "
                     f"| {width * height / (kit_width * kit_height):.2f} |")

    lines = [
        f"<!-- Generated by `{COMMAND}`. Do not edit. -->",
        "",
        "# Characterisation against the kit cells",
        "",
        f"The characterised zone-knit gates ({', '.join(own_cells)}) and the tie cell "
        f"{listing(own_ties)} are set beside the {KIT} cells of the same function "
        f"({', '.join(short(name) for name in kit_cells)}, and the tie cell "
        f"{listing([short(name) for name in kit_ties])}). Both sets are measured by the same "
        "benches on netlists extracted the same way, at "
        + " and ".join(corner_words(corner) for corner in corners) + ". Every bench figure "
        f"in this report comes from {run}, made with `{COMMAND}` from the repository root "
        "after `make cells`.",
        "",
        "## Netlists",
        "",
        "Every cell is simulated from the flat netlist that `signoff extract` writes to "
        "build/extracted/, with RC parasitics, which is the extraction that the sign-off "
        "requires for characterisation. The script extracts the zone-knit cells with "
        f"`signoff extract {OWN_CONFIG} {' '.join(own_cells + own_ties)}`, whose library sets "
        f"parasitics = \"rc\", and the kit cells with `signoff extract {KIT_CONFIG}`, which "
        "lists them with parasitics = \"rc\" as well. Note that a kit cell named on the "
        f"command line of {OWN_CONFIG} is extracted with capacitance only, because it is not "
        "one of that configuration's cells.",
        "",
        "The device models of each corner are the section of the combined library that "
        "zone_knit.spice.corner_lines loads, and every ngspice run is single-threaded. The "
        f"decks and logs are kept in {WORK.relative_to(ROOT)}/CORNER/CELL/.",
        "",
        "## Benches",
        "",
        f"The FO4 bench drives a copy of the cell from an ideal {SOURCE_RAMP_NS * 1000:.0f} ps "
        "ramp. That copy drives the measured cell and three more copies, so the measured cell "
        "receives the edge of a gate with a fanout of four. The measured cell drives four "
        "copies of itself on the measured input, and the outputs of the load copies are open. "
        "Every copy holds its side inputs at the levels below. Each delay is taken from 50 % "
        "of the measured cell's input to 50 % of its output. The FO4 delay is the mean of the "
        "rising and the falling output.",
        "",
        *sides,
        "",
        f"{aoi22.name} and {short(a22oi.name)} hold B1 = {int(aoi22.sides['B1'])} and "
        f"B2 = {int(aoi22.sides['B2'])}. B1 is the input next to Y in both pull-downs, so "
        "this joins the stack node of the B pair to Y, and it leaves one pfet of the B pair "
        "conducting. Of the three side states that let Y follow A1 it is therefore expected "
        "to be the slowest, which is the kind of state that the zone-knit characteriser "
        "writes in its tables (the slowest side state at each point).",
        "",
        drive_words(typical, results),
        "",
        f"In {dcvsl.name} the driver's Y and Y_N feed A and A_N, so the pair switches in the "
        "same event, and each load copy takes Y on A and Y_N on A_N. Y is loaded with four A "
        "inputs and Y_N with four A_N inputs. The driver's outputs do not cross at the same "
        "time, because one internal node is pulled down by its tree and the other is pulled "
        "up afterwards by its load pfet. "
        f"{skew_words} The {short(xor.name)} bench is the same with its A input, and its X "
        "is loaded with four A inputs.",
        "",
        "The input capacitance is the charge into the measured input over a full-swing "
        f"{CAPACITANCE_RAMP_NS * 1000:.0f} ps ramp, divided by vdd, as the mean of the rising "
        "and the falling ramp. The side inputs are at the same levels, a complement input "
        "ramps the other way, and the outputs are open.",
        "",
        "The leakage is the supply current (VPWR and VPB) times vdd at the operating point, "
        f"averaged over every input state, and over the four legal states of {dcvsl.name} "
        "(A_N = !A, B_N = !B). The leakage bench sets gmin to "
        f"{LEAKAGE_GMIN:g} S, because the default of 1e-12 S adds about 1.8 pA at every "
        "reverse-biased junction, which is more than the whole supply current of a kit cell at "
        "tt.",
        "",
        f"{listing(own_ties + [short(name) for name in kit_ties])} have no input, so the FO4 "
        "bench and the input capacitance do not apply to them. There is no input to drive "
        "with an edge and no input pin to charge, and each output only holds a level. TIE "
        "pulls HI up through a pfet gated by LO and LO down through an nfet gated by HI, and "
        "conb_1 ties HI to VPWR and LO to VGND through a poly resistor each. Their bench "
        "places one cell with its outputs open and reads at the operating point the supply "
        "current (VPWR and VPB) times vdd and the levels of HI and LO, with the gmin of the "
        "leakage bench. HI is read as its drop below vdd, because the printed digits of its "
        f"level cannot show that drop. A level more than {RAIL_SLACK_V * 1000:g} mV outside "
        "the supplies stops the run, because no operating point of the cell alone can give "
        "one.",
        "",
        "## Results",
        "",
        "Each FO4 entry gives the mean, followed by the rising and the falling output delay in "
        "parentheses. The second table of each corner holds the tie cells, with the levels of "
        "their open outputs at the operating point.",
        "",
    ]
    for corner in corners:
        lines += [f"### {corner_words(corner)}", "", *results_table(corner, results), "",
                  results_sentences(corner, results), "", *tie_table(corner, ties), ""]
    lines += [
        f"The pull-ups of the zone-knit cells are {', '.join(sorted(own_pfets))}, where "
        f"{hvt_words}. This explains the higher leakage of the zone-knit gates, "
        f"{factor_range(leakage_ratios)} that of the kit cell at {typical.name}. "
        f"{states_words}",
        "",
        tie_sentences(corners, ties),
        "",
        "## Liberty cross-check",
        "",
        "The zone-knit Liberty (liberty/zk_CORNER.lib) was written by the project's "
        "characteriser from the same extracted netlists. The kit's Liberty "
        f"({KIT_FOLDER}/{KIT_LIBERTY.format(corner='CORNER')} under PDK_ROOT) comes from "
        "the kit's own characterisation, not from this script. Each cell_rise and cell_fall "
        "value in the tables below is read at the table point nearest the FO4 run, without "
        "interpolation. The index_1 transition is the one nearest the input transition that "
        "the bench measures (20 % to 80 %), and the index_2 load is the one nearest four "
        "times the bench's input capacitance.",
        "",
    ]
    for corner in corners:
        lines += [f"### {corner.name}", "", *cross_check_table(corner, results, liberty), ""]
    lines += [
        " ".join(cross_check_sentences(corners, results, liberty)),
        "",
        f"The {dcvsl.name} rows differ from the bench for another reason. The characteriser "
        "ramps A and A_N at the same time, and its positive-unate arc from A is the one with "
        "B at 0, whereas the bench takes the pair from a copy of the cell, with the skew given "
        "above.",
        "",
        "The capacitance and leakage of the Liberty files sit beside the bench's below. The "
        "zone-knit Liberty gives the pin capacitance of the measured input and the mean "
        "leakage over the same states, measured with the default gmin.",
        "",
        *static_table(corners, results, liberty, "capacitance_ff"),
        "",
        *static_table(corners, {**results, **ties}, {**liberty, **tie_tables}, "leakage_pw"),
        "",
        f"The leakage table ends with the tie cells. The kit's Liberty gives {short(conb.name)} "
        f"{conb_liberty}, where the bench finds no leakage path in its extracted netlist. "
        + function_words(corners, tie_tables),
        "",
        "## Area",
        "",
        "The zone-knit size is the SIZE of the cell's LEF in lef/, and the kit's is the SIZE "
        f"of its macro in {KIT_FOLDER}/{KIT_LEF}.{height_words}",
        "",
        *areas,
    ]
    return "\n".join(lines) + "\n"


def main() -> int:
    os.chdir(ROOT)
    run = run_name(ROOT)
    corners = load_corners(ROOT / "signoff" / "zone_knit.limits.toml")
    extract()

    # measure both sets at every corner, one ngspice run at a time
    results: dict[tuple[str, str], Figures] = {}
    liberty: dict[tuple[str, str], LibertyFigures] = {}
    ties: dict[tuple[str, str], TieFigures] = {}
    tie_tables: dict[tuple[str, str], TieLiberty] = {}
    for corner in corners:
        print(f"{corner_words(corner)}", flush=True)
        own_liberty = ROOT / OWN_LIBERTY.format(corner=corner.name)
        kit_liberty = kit_path(KIT_LIBERTY.format(corner=corner.name))
        for own, kit in PAIRS:
            for gate, path in ((own, own_liberty), (kit, kit_liberty)):
                results[corner.name, gate.name] = measure(gate, corner)
                liberty[corner.name, gate.name] = liberty_figures(
                    path, gate, results[corner.name, gate.name])

        # measure the cells with no input on their own bench
        for own, kit in TIES:
            for tie, path in ((own, own_liberty), (kit, kit_liberty)):
                ties[corner.name, tie.name] = measure_tie(tie, corner)
                tie_tables[corner.name, tie.name] = tie_liberty(path, tie)

    write_file(REPORT, report_text(run, corners, results, liberty, ties, tie_tables),
               generated_by=COMMAND)
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except BuildError as error:
        print(f"compare_kit: {error}", file=sys.stderr)
        sys.exit(1)
