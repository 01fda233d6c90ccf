"""Cell characterisation"""

from __future__ import annotations

import os
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .build import cell_kind
from .cell import BuildError, Circuit, write_file
from .lef import lef_size
from .liberty import CellView, liberty_function, library_text
from .netlist import read_netlist
from .rules import load_rules
from .sizing import complement_pairs, input_states
from .spice import check_output, corner_lines, number, ports_of, run_batch
from .verilog import Networks, minimised, stage_functions

LIMITS = "signoff/zone_knit.limits.toml"
EXTRACTED = "build/extracted/{cell}.spice"
WORK = "build/char"

# table axes: input transition (20 % to 80 %) in ns, and load as a multiple of the cell's input
SLEWS_NS = tuple(round(0.01 * (150 ** (index / 6)), 6) for index in range(7))
LOAD_STEPS = (0.5, 1, 2, 4, 8, 16, 32)
FO4_LOAD = 3  # index of four times the load scale
FO4_SLEW = 2  # index of the transition nearest an FO4 edge
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# gate capacitance per um of gate width, for the load scale and the time windows only
GATE_FF_PER_UM = 1.5
# the time constant of a unit device at each process of the corners, for the time windows only
UNIT_TAU_PS = {"tt": 8.0, "ss": 16.0}
START_NS = 0.05
# the largest step of a transient, as a share of the output transition that its neighbours
# predict, and never under the least step
STEPS_PER_TRANSITION = 5
LEAST_STEP_PS = 4.0
WINDOW_TRANSITIONS = 6
WINDOW_FLOOR_NS = 0.5
CAPACITANCE_RAMP_NS = 0.2


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path: str | Path = LIMITS) -> list[Corner]:
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"{path}: cannot read the corners ({error})") from None
    corners = []
    for table in data.get("corner", []):
        try:
            corners.append(Corner(table["name"], table["process"], float(table["vdd"]),
                                  float(table["temp"])))
        except KeyError as error:
            raise BuildError(f"{path}: a corner has no {error.args[0]}") from None
    if not corners:
        raise BuildError(f"{path}: no [[corner]]")
    return corners


# the logic of a cell, from its schematic

@dataclass
class Logic:
    """Inputs, outputs and the settled outputs of every legal input state."""

    name: str
    inputs: list[str]
    outputs: list[str]
    complement: dict[str, str]  # input -> its complement input, both ways
    table: dict[tuple[bool, ...], dict[str, bool]]

    def legal(self) -> list[dict[str, bool]]:
        return [dict(zip(self.inputs, key)) for key in self.table]

    def out(self, state: dict[str, bool]) -> dict[str, bool]:
        return self.table[tuple(state[name] for name in self.inputs)]

    @property
    def primary(self) -> list[str]:
        """One input of each complementary pair, and every unpaired input."""
        return [name for name in self.inputs
                if name not in self.complement or not name.endswith("_N")]


def cell_logic(circuit: Circuit) -> Logic:
    inputs = [port.name for port in circuit.signal_ports if port.direction == "input"]
    outputs = [port.name for port in circuit.signal_ports if port.direction == "output"]
    complement = {}
    for name, other in complement_pairs(inputs):
        complement[name], complement[other] = other, name
    networks = Networks(circuit)
    table = {}
    for state in input_states(inputs):
        bits = tuple(state.values())
        stable = networks.settle(state)
        levels = {}
        for name in outputs:
            found = {values[name] for values in stable if name in values}
            if len(found) != 1:
                raise BuildError(f"{circuit.path}: output {name} does not settle at "
                                 + ", ".join(f"{key}={int(value)}" for key, value in state.items()))
            levels[name] = found.pop()
        table[bits] = levels
    return Logic(circuit.name, inputs, outputs, complement, table)


# the events to simulate

@dataclass(frozen=True)
class Event:
    """One input edge, with its complement moving the other way, from one side state."""

    pin: str
    rising: bool
    side: tuple[tuple[str, bool], ...]

    def before(self, logic: Logic) -> dict[str, bool]:
        state = dict(self.side)
        state[self.pin] = not self.rising
        if self.pin in logic.complement:
            state[logic.complement[self.pin]] = self.rising
        return state

    def after(self, logic: Logic) -> dict[str, bool]:
        state = dict(self.side)
        state[self.pin] = self.rising
        if self.pin in logic.complement:
            state[logic.complement[self.pin]] = not self.rising
        return state


@dataclass
class Group:
    """A timing group: one related pin, one output and one sense, over its side states."""

    pin: str
    output: str
    positive: bool
    sides: list[tuple[tuple[str, bool], ...]] = field(default_factory=list)

    def event(self, side, output_rises: bool) -> Event:
        """The event of a side state that makes the output rise or fall."""
        return Event(self.pin, output_rises == self.positive, side)


def timing_groups(logic: Logic) -> list[Group]:
    groups: dict[tuple[str, str, bool], Group] = {}
    for pin in logic.inputs:
        others = [name for name in logic.inputs
                  if name != pin and name != logic.complement.get(pin)]
        for bits in product((False, True), repeat=len(others)):
            side = tuple(zip(others, bits))
            event = Event(pin, True, side)
            try:
                before, after = logic.out(event.before(logic)), logic.out(event.after(logic))
            except KeyError:
                continue  # an illegal side state
            for output in logic.outputs:
                if before[output] != after[output]:
                    key = (pin, output, after[output])
                    groups.setdefault(key, Group(pin, output, after[output])).sides.append(side)
    return list(groups.values())


def canonical(event: Event, logic: Logic) -> Event:
    """The same physical event named by the primary input of its pair."""
    if event.pin in logic.primary:
        return event
    return Event(logic.complement[event.pin], not event.rising, event.side)


# one ngspice deck for one cell at one corner

@dataclass
class Run:
    key: str
    event: Event | None
    slew_ns: float
    load_pf: float
    stop_ns: float


def gate_widths(circuit: Circuit) -> dict[str, float]:
    """The total gate width on each net, in um."""
    widths: dict[str, float] = {}
    for device in circuit.devices:
        widths[device.gate] = widths.get(device.gate, 0.0) + device.w
    return widths


def input_scale_pf(circuit: Circuit) -> float:
    """Gate capacitance of the widest input, from the schematic."""
    widths = gate_widths(circuit)
    inputs = [port.name for port in circuit.signal_ports if port.direction == "input"]
    if not inputs:
        raise BuildError(f"{circuit.path}: {circuit.name} has no input to characterise")
    return max(widths.get(name, 0.0) for name in inputs) * GATE_FF_PER_UM / 1000


def drive_scale_pf(circuit: Circuit) -> float:
    """Gate capacitance of the widest net that gates an output's own stage, or of the widest
    input where that is larger, which scales the loads and the time windows. A buffer's output
    stage is several times its input, so its tables reach the loads that it drives."""
    widths = gate_widths(circuit)
    outputs = {port.name for port in circuit.signal_ports if port.direction == "output"}
    stage = [device.gate for device in circuit.devices
             if device.drain in outputs or device.source in outputs]
    widest = max((widths[gate] for gate in stage), default=0.0) * GATE_FF_PER_UM / 1000
    return max(widest, input_scale_pf(circuit))


def unit_tau_ns(corner: Corner) -> float:
    """The unit time constant that sizes each transient; an unlisted process stops the run."""
    if corner.process not in UNIT_TAU_PS:
        raise BuildError(f"corner {corner.name}: process {corner.process!r} has no unit time "
                         f"constant to size the transients (known: {', '.join(UNIT_TAU_PS)})")
    return UNIT_TAU_PS[corner.process] / 1000


def expected_transition_ns(corner: Corner, load_pf: float, scale_pf: float) -> float:
    """A rough estimate of the output transition that the load sets, for each time window."""
    tau = unit_tau_ns(corner)
    return tau * (1 + load_pf / max(scale_pf, 1e-4)) * 2.5


def step_sources(name: str, slew_index: int,
                 load_index: int) -> tuple[str | None, tuple[str, str] | None]:
    """The run of the same event whose output transition sets a table point's step, and the
    two runs whose ratio grows it. A point follows the next lighter load on its row, grown as
    the two lighter loads grew, or at the second load as the row above grew. The lightest
    load follows the next faster input, grown as the two faster inputs grew. The fastest,
    lightest point takes the least step, so that no event's tables depend on the events
    before it."""
    def key(slew: int, load: int) -> str:
        return f"{name}_{slew}_{load}"

    if load_index > 1:
        return key(slew_index, load_index - 1), (key(slew_index, load_index - 1),
                                                 key(slew_index, load_index - 2))
    if load_index == 1:
        growth = (key(slew_index - 1, 1), key(slew_index - 1, 0)) if slew_index else None
        return key(slew_index, 0), growth
    if slew_index > 1:
        return key(slew_index - 1, 0), (key(slew_index - 1, 0), key(slew_index - 2, 0))
    if slew_index == 1:
        return key(0, 0), None
    return None, None


class Deck:
    """The ngspice deck of one cell at one corner, built run by run."""

    def __init__(self, logic: Logic, netlist: Path, ports: list[str], corner: Corner,
                 scale_pf: float):
        self.logic = logic
        self.corner = corner
        self.scale_pf = scale_pf
        self.runs: list[Run] = []
        self.commands: list[str] = []
        self.edges: set[str] = set()
        vdd = corner.vdd
        self.lines = [f"* {logic.name} at {corner.name}", *corner_lines(corner.process),
                      f".temp {corner.temp:g}", f'.include "{netlist.resolve()}"',
                      f"vvpwr vpwr 0 {vdd:g}", f"vvpb vpb 0 {vdd:g}"]

        # each input: a straight ramp from a pulse source, which gives ngspice its corners
        for name in logic.inputs:
            self.lines.append(f"vin_{self.node(name)} {self.node(name)} 0 "
                              f"pulse(0 0 {START_NS}n 10p 10p 1u 2u)")
        for name in logic.outputs:
            self.lines.append(f"cload_{self.node(name)} {self.node(name)} 0 1f")
        nodes = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpb", "VNB": "0"}
        connections = []
        for port in ports:
            if port in nodes:
                connections.append(nodes[port])
            elif port in logic.inputs or port in logic.outputs:
                connections.append(self.node(port))
            else:
                raise BuildError(f"{netlist}: port {port} is neither a supply nor a pin")
        self.lines.append(f"xdut {' '.join(connections)} {logic.name}")

        # keep only what the measures read, so that each run stays as quick as the first
        saved = [f"v({self.node(name)})" for name in logic.inputs + logic.outputs]
        saved += [f"i(vin_{self.node(name)})" for name in logic.inputs]
        self.lines.append(".save " + " ".join(saved + ["i(vvpwr)", "i(vvpb)"]))

    @staticmethod
    def node(name: str) -> str:
        return f"p_{name.lower()}"

    def set_state(self, before: dict[str, bool], after: dict[str, bool], ramp_ns: float):
        vdd = self.corner.vdd
        for name in self.logic.inputs:
            self.commands.append(
                f"alter @vin_{self.node(name)}[pulse] = [ {vdd * before[name]:g} "
                f"{vdd * after[name]:g} {START_NS}n {ramp_ns:.6g}n {ramp_ns:.6g}n 1u 2u ]")

    def set_loads(self, load_pf: float):
        for name in self.logic.outputs:
            self.commands.append(f"alter cload_{self.node(name)} = {load_pf * 1e-12:.6e}")

    def add_step(self, follows: str | None, growth: tuple[str, str] | None):
        """Set the largest step to a share of the output transition that earlier runs predict:
        the transition of the run it follows, times the ratio of two others' where growth names
        them. The ratio is held to 2, each load's ratio to the last, which can only shorten the
        step. A run that follows none takes the least step."""
        least = LEAST_STEP_PS * 1e-12
        if follows is None:
            self.commands.append(f"let largest = {least:g}")
            return
        named = [follows, *(growth or ())]
        if any(key not in self.edges for key in named):
            raise BuildError(f"{self.logic.name}: a run's step follows a run that is not "
                             f"before it in the deck ({', '.join(named)})")
        self.commands.append(f"let edge = $edge_{follows}")
        if growth:
            self.commands += [f"let growth = $edge_{growth[0]} / $edge_{growth[1]}",
                              "if growth > 2", "let growth = 2", "end",
                              "let edge = edge * growth"]
        self.commands += [f"let largest = edge / {STEPS_PER_TRANSITION}",
                          f"if largest < {least:g}", f"let largest = {least:g}", "end"]

    def add_timing(self, key: str, event: Event, slew_ns: float, load_pf: float,
                   follows: str | None = None, growth: tuple[str, str] | None = None):
        """One transient: delay and transition of every output that switches, and supply
        charge, with its largest step from the runs that it follows (add_step)."""
        logic, vdd = self.logic, self.corner.vdd
        before, after = event.before(logic), event.after(logic)
        ramp_ns = slew_ns / (SLEW_HIGH - SLEW_LOW)
        expected = expected_transition_ns(self.corner, load_pf, self.scale_pf)
        stop = START_NS + ramp_ns + WINDOW_TRANSITIONS * expected + WINDOW_FLOOR_NS
        self.runs.append(Run(key, event, slew_ns, load_pf, stop))
        self.commands.append(f"echo \"R {key}\"")
        self.set_state(before, after, ramp_ns)
        self.set_loads(load_pf)
        self.add_step(follows, growth)
        self.commands += ["let print_step = largest / 10",
                          f"tran $&print_step {stop:.6g}n 0 $&largest"]

        # measure each output that switches, from the switching input's half level
        pin = self.node(event.pin)
        edge = "rise" if event.rising else "fall"
        echo = [f"T {key}"]
        before_out, after_out = logic.out(before), logic.out(after)
        switching = []
        for name in logic.outputs:
            if before_out[name] == after_out[name]:
                continue
            out = self.node(name)
            sense = "rise" if after_out[name] else "fall"
            first, second = (SLEW_LOW, SLEW_HIGH) if after_out[name] else (SLEW_HIGH, SLEW_LOW)
            # an output may waver while a slow input passes, so its last crossing counts
            self.commands += [
                f"meas tran d_{out} trig v({pin}) val={vdd / 2:g} {edge}=1 "
                f"targ v({out}) val={vdd / 2:g} {sense}=last",
                f"meas tran t_{out} trig v({out}) val={vdd * first:g} {sense}=last "
                f"targ v({out}) val={vdd * second:g} {sense}=last"]
            echo += [f"{name} $&d_{out} $&t_{out}"]
            switching.append(out)
        self.commands += [f"meas tran q_vpwr integ i(vvpwr) from=0 to={stop:.6g}n",
                          f"meas tran q_vpb integ i(vvpb) from=0 to={stop:.6g}n"]
        echo.append("supply $&q_vpwr $&q_vpb step $&largest")

        # keep the fastest output edge for the runs that follow
        if switching:
            self.commands.append(f"let edge = t_{switching[0]}")
            for out in switching[1:]:
                self.commands += [f"if t_{out} < edge", f"let edge = t_{out}", "end"]
            self.commands.append(f"set edge_{key} = \"$&edge\"")
            self.edges.add(key)
        self.commands += ["echo \"" + " ".join(echo) + "\"", "destroy all"]

    def add_leakage(self, key: str, state: dict[str, bool]):
        self.commands.append(f"echo \"R {key}\"")
        self.set_state(state, state, 1e-3)
        self.commands += ["op", f"let ivpwr = vvpwr#branch", f"let ivpb = vvpb#branch",
                          f"echo \"L {key} $&ivpwr $&ivpb\""]

    def add_capacitance(self, key: str, event: Event):
        """Charge into one input over a full swing, its complement moving the other way."""
        logic = self.logic
        self.commands.append(f"echo \"R {key}\"")
        self.set_state(event.before(logic), event.after(logic), CAPACITANCE_RAMP_NS)
        self.set_loads(0.0)
        stop = START_NS + CAPACITANCE_RAMP_NS + 1.0
        self.commands += [f"tran 1p {stop:.6g}n 0 5p",
                          f"meas tran q_in integ i(vin_{self.node(event.pin)}) from=0 "
                          f"to={stop:.6g}n",
                          f"echo \"C {key} $&q_in\"", "destroy all"]

    def text(self) -> str:
        # noinit keeps each transient from printing its starting solution; trtol=1 in place of
        # ngspice's 7 keeps the steps short enough for the supply charge into a heavy load
        return "\n".join(self.lines + ["", ".option noinit trtol=1", ".control",
                                       "set num_threads=1",
                                       *self.commands, ".endc", ".end"]) + "\n"


RESULT = re.compile(r"^([TLC]) (\S+) (.*)$")
STARTED = re.compile(r"^R (\S+)$")


def run_deck(deck: Deck, folder: Path) -> dict[str, list[str]]:
    """Run a deck and return each run's printed fields; any error or failed measure stops it,
    naming the run in which it happened."""
    where = f"{deck.logic.name} at {deck.corner.name}"
    log = folder / "deck.log"
    output, status = run_batch(deck.text(), folder)

    check_output(output, status, f"{where} ({log})", run_start=STARTED)
    printed: dict[str, list[str]] = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if match:
            printed[match.group(2)] = match.group(3).split()
    return printed


# one cell at one corner

@dataclass
class Table:
    """A 7 x 7 table: input transition (ns) by load (pF)."""

    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: list[list[float]]

    def at(self, slew: int, load: int) -> float:
        return self.values[slew][load]


@dataclass
class Arc:
    pin: str
    output: str
    positive: bool
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_energy: Table  # pJ, internal energy of the event that raises the output
    fall_energy: Table


@dataclass
class CellData:
    name: str
    corner: Corner
    logic: Logic
    arcs: list[Arc]
    capacitance: dict[str, tuple[float, float]]  # pin -> (rise, fall) in pF
    leakage: list[tuple[dict[str, bool], float]]  # state, nW


def state_key(state: dict[str, bool], logic: Logic) -> str:
    """A run's name for an input state, such as s0110; a cell with no input has the one s."""
    return "s" + "".join(str(int(state[name])) for name in logic.inputs)


def characterise_cell(schematic: str | Path, netlist: str | Path, corner: Corner,
                      folder: str | Path, rules_path: str | Path | None = None) -> CellData:
    schematic, netlist, folder = Path(schematic), Path(netlist), Path(folder)
    unit_tau_ns(corner)
    circuit = read_netlist(schematic, load_rules(rules_path))
    logic = cell_logic(circuit)
    groups = timing_groups(logic)
    # scale the loads to the output stage, which in a buffer is larger than the input; a
    # cell with no input (a tie cell) has no table to scale
    scale = drive_scale_pf(circuit) if logic.inputs else 0.0
    loads = tuple(round(scale * step, 7) for step in LOAD_STEPS)
    if not netlist.is_file():
        raise BuildError(f"{netlist}: extracted netlist not found; run signoff extract first")
    ports = ports_of(netlist)
    if ports != circuit.port_names:
        raise BuildError(f"{netlist}: ports {' '.join(ports)} differ from the schematic's "
                         f"{' '.join(circuit.port_names)}")
    deck = Deck(logic, netlist, ports, corner, scale)

    # every event that some group needs, once, named by the primary input of its pair
    events: dict[Event, str] = {}
    for group in groups:
        for side in group.sides:
            for rises in (True, False):
                event = canonical(group.event(side, rises), logic)
                events.setdefault(event, f"e{len(events)}")
    for event, name in events.items():
        for slew_index, slew in enumerate(SLEWS_NS):
            for load_index, load in enumerate(loads):
                deck.add_timing(f"{name}_{slew_index}_{load_index}", event, slew, load,
                                *step_sources(name, slew_index, load_index))
    for state in logic.legal():
        deck.add_leakage(state_key(state, logic), state)
    for pin in logic.inputs:
        group = next((group for group in groups if group.pin == pin), None)
        side = group.sides[0] if group else tuple(
            (name, False) for name in logic.inputs
            if name != pin and name != logic.complement.get(pin))
        for rising in (True, False):
            deck.add_capacitance(f"{pin}_{'rise' if rising else 'fall'}",
                                 Event(pin, rising, side))

    printed = run_deck(deck, folder)
    where = f"{logic.name} at {corner.name}"

    def fields(key: str) -> list[str]:
        if key not in printed:
            raise BuildError(f"{where}: run {key} printed no result ({folder / 'deck.log'})")
        return printed[key]

    # leakage of every legal state, in nW
    leakage = []
    power = {}
    for state in logic.legal():
        key = state_key(state, logic)
        current = sum(number(value, f"{where}, leakage {key}") for value in fields(key))
        power[key] = -current * corner.vdd * 1e9
        leakage.append((state, power[key]))

    # capacitance: charge over swing, in pF
    capacitance = {}
    for pin in logic.inputs:
        rise, fall = (abs(number(fields(f"{pin}_{edge}")[0], f"{where}, {pin} {edge}"))
                      / corner.vdd * 1e12 for edge in ("rise", "fall"))
        capacitance[pin] = (rise, fall)

    # timing runs: delay and transition of each output, internal energy of the event
    def measured(event: Event, slew_index: int, load_index: int):
        key = f"{events[canonical(event, logic)]}_{slew_index}_{load_index}"
        values = fields(key)
        label = f"{where}, {event.pin} {'rise' if event.rising else 'fall'} " \
                f"{dict(event.side)}, point {slew_index},{load_index}"
        outputs = {}
        index = 0
        while index < len(values) and values[index] != "supply":
            outputs[values[index]] = (number(values[index + 1], label) * 1e9,
                                      number(values[index + 2], label) * 1e9)
            index += 3
        if len(values) != index + 5 or values[index + 3] != "step":
            raise BuildError(f"{label}: expected the supply charges and the step in "
                             f"{' '.join(values)}")
        charge = number(values[index + 1], label) + number(values[index + 2], label)
        # refuse a garbled step, although the tables do not use it
        number(values[index + 4], label)
        run = next(run for run in deck.runs if run.key == key)
        slew, load = SLEWS_NS[slew_index], loads[load_index]
        middle = START_NS + slew / (SLEW_HIGH - SLEW_LOW) / 2
        before = power[state_key(event.before(logic), logic)] * 1e-9
        after = power[state_key(event.after(logic), logic)] * 1e-9
        leak = before * middle * 1e-9 + after * (run.stop_ns - middle) * 1e-9
        rising = [name for name in outputs if logic.out(event.after(logic))[name]]
        supply = -charge * corner.vdd
        internal = supply - leak - len(rising) * load * 1e-12 * corner.vdd ** 2
        # one event switching several outputs is shared among their tables
        return outputs, internal / max(len(outputs), 1) * 1e12

    arcs = []
    for group in groups:
        tables = {}
        for rises in (True, False):
            delay = [[0.0] * 7 for _ in range(7)]
            transition = [[0.0] * 7 for _ in range(7)]
            energy = [[0.0] * 7 for _ in range(7)]
            for slew_index, load_index in product(range(7), range(7)):
                # every side state at this point
                found = []
                for side in group.sides:
                    event = group.event(side, rises)
                    outputs, internal = measured(event, slew_index, load_index)
                    if group.output not in outputs:
                        raise BuildError(f"{where}: {group.output} did not switch for "
                                         f"{event.pin} from {dict(side)}")
                    found.append((*outputs[group.output], internal))
                point = table_point(found)
                delay[slew_index][load_index] = point[0]
                transition[slew_index][load_index] = point[1]
                energy[slew_index][load_index] = point[2]
            tables[rises] = (Table(SLEWS_NS, loads, delay), Table(SLEWS_NS, loads, transition),
                             Table(SLEWS_NS, loads, energy))
        arcs.append(Arc(group.pin, group.output, group.positive,
                        tables[True][0], tables[False][0], tables[True][1], tables[False][1],
                        tables[True][2], tables[False][2]))
    return CellData(logic.name, corner, logic, arcs, capacitance, leakage)


def table_point(found: list[tuple[float, float, float]]) -> tuple[float, float, float]:
    """One table point from the delay, transition and energy of each side state.

    The delay is the slowest side state's. The transition and the energy are each the largest
    over the same states, because the slowest state is not always the one with the slowest
    edge or the most energy.
    """
    if not found:
        raise BuildError("a table point needs at least one side state")
    return (max(entry[0] for entry in found), max(entry[1] for entry in found),
            max(entry[2] for entry in found))


# the library

def library_kind(name: str) -> str:
    """The kind of a library cell, from its description in cells/."""
    return cell_kind(Path("cells") / f"{name}.spice")


def lef_area(name: str) -> float:
    """The area of the LEF just built, or else of the committed one."""
    path = next((folder / f"{name}.lef" for folder in (Path("build/lef"), Path("lef"))
                 if (folder / f"{name}.lef").is_file()), None)
    if path is None:
        raise BuildError(f"no LEF of {name} in build/lef or lef, so its area is unknown")
    width, height = lef_size(path)
    return width * height


def functions_of(circuit: Circuit, logic: Logic) -> dict[str, str]:
    """Liberty functions: the stage expression of an output whose stage reads only inputs,
    else the settled table over the primary inputs (a buffer's second stage reads the
    first stage's net, which Liberty does not know)."""
    static = stage_functions(circuit)
    result = {}
    for output in logic.outputs:
        if static is not None and output in static and set(
                re.findall(r"\b[A-Za-z_]\w*\b", static[output].replace("1'b", ""))) <= set(
                logic.inputs):
            result[output] = liberty_function(static[output])
            continue
        names = logic.primary
        ones = set()
        for state in logic.legal():
            if logic.out(state)[output]:
                ones.add(sum(state[name] << (len(names) - 1 - index)
                             for index, name in enumerate(names)))
        result[output] = liberty_function(minimised(names, ones, set()))
    return result


def job(arguments):
    name, corner, folder = arguments
    return characterise_cell(Path("cells") / f"{name}.spice",
                             Path(EXTRACTED.format(cell=name)), corner, folder)


def characterise(cells: list[str], corners: list[Corner], out: str | Path = "build/liberty",
                 workers: int | None = None, log=print) -> list[Path]:
    """Characterise every cell at every corner and write one Liberty file a corner."""
    out = Path(out)
    for corner in corners:
        unit_tau_ns(corner)
    logic_cells = [name for name in cells if library_kind(name) not in ("tap", "fill")]
    jobs = [(name, corner, Path(WORK) / name / corner.name)
            for corner in corners for name in logic_cells]
    workers = workers or os.cpu_count() or 1
    log(f"characterise: {len(logic_cells)} cells at {len(corners)} corners, {workers} workers")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(job, jobs))
    found = {(data.name, data.corner.name): data for data in results}

    written = []
    rules = load_rules()
    for corner in corners:
        views = {}
        for name in cells:
            circuit = read_netlist(Path("cells") / f"{name}.spice", rules)
            footprint = re.sub(r"_X\d+$", "", name)
            data = found.get((name, corner.name))
            functions = functions_of(circuit, data.logic) if data else {}
            views[name] = CellView(lef_area(name), footprint, functions, data, library_kind(name))
        library = f"zk_{corner.name}"
        path = out / f"{library}.lib"
        write_file(path, library_text(library, corner, views, "build/extracted"))
        log(f"characterise: wrote {path}")
        written.append(path)
    return written
