"""Logical effort benches and fit"""

from __future__ import annotations

import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from .cell import BuildError
from .characterise import Corner, Logic, unit_tau_ns
from .sizing import complement_pairs
from .spice import SUPPLY_NODES, MeasureMissing, corner_lines, number, ports_of, run_ngspice

# sweep and fit
H_STEPS = (1, 2, 3, 4, 6, 8)
H_REFERENCE = 4  # picks the slowest side state and times the DCVSL rows
EDGES = ("rise", "fall")
RESIDUAL_LIMIT = 0.02

# chain: two stages shape the measured stage's input, two load it in turn
STAGES = 5
MEASURED = 3

# rings: five stages, the loaded one with three dummies a stage
RING_STAGES = 5
RING_FANOUT = 4
DUMMY_LEVELS = 3
RING_LIMIT = 0.03

# source, windows and steps
START_NS = 0.1
SOURCE_RAMP_NS = 0.02
LARGEST_STEP_PS = 4.0
# a chain runs with the short window first, and again with the long one where its last
# stage had not settled
WINDOW_UNITS = (5, 8)
RING_STAGE_UNITS = 20
RING_SETTLE_PERIODS = 3
RING_PERIODS = 2
SETTLED = 0.05
OPTIONS = "noinit"
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


# the cell as the bench instantiates it

def scaled_subckt(netlist: Path, name: str) -> str:
    """A copy of an extracted cell, named name, with a multiplier mm.

    The copy stands for mm copies in parallel with every node tied. ngspice does not pass
    an instance's m to devices that are instances of a model, so each device gets m={mm}
    and each resistor and capacitor is scaled in the copy.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BuildError(f"{netlist}: extracted netlist not found")
    lines: list[str] = []
    ports = None
    ended = False
    for count, line in enumerate(netlist.read_text().splitlines(), 1):
        words = line.split()
        where = f"{netlist}:{count}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if ended:
            raise BuildError(f"{where}: a line after .ends")
        if head == ".subckt":
            if ports is not None:
                raise BuildError(f"{where}: a second .subckt; the bench takes one cell a file")
            ports = words[2:]
            lines.append(f".subckt {name} {' '.join(ports)} mm=1")
        elif ports is None:
            raise BuildError(f"{where}: a line before .subckt")
        elif head == ".ends":
            lines.append(".ends")
            ended = True
        elif head.startswith("x"):
            if any(word.lower().startswith("m=") for word in words):
                raise BuildError(f"{where}: the device already has a multiplier")
            lines.append(f"{line.strip()} m={{mm}}")
        elif head[0] in "rc" and len(words) == 4:
            value = number(words[3], f"{where}: {words[0]}")
            operator = "/" if head[0] == "r" else "*"
            lines.append(f"{words[0]} {words[1]} {words[2]} {{{value!r}{operator}mm}}")
        else:
            raise BuildError(f"{where}: {words[0]} is not a device, resistor or capacitor "
                             f"line that the bench can scale")
    if ports is None or not ended:
        raise BuildError(f"{netlist}: no complete .subckt")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Chain:
    """A chain of copies of one cell: the pin under test, the side levels and the links."""

    pin: str
    side: tuple[tuple[str, bool], ...]
    links: tuple[tuple[str, str], ...]  # (output of a stage, input of the next)

    @property
    def outputs(self) -> list[str]:
        return [output for output, _ in self.links]

    def side_words(self) -> str:
        return ", ".join(f"{name}={int(level)}" for name, level in self.side) or "none"


def output_pairs(logic: Logic) -> dict[str, str]:
    pairs = {}
    for name, other in complement_pairs(logic.outputs):
        pairs[name], pairs[other] = other, name
    return pairs


def full_state(logic: Logic, levels: dict[str, bool]) -> dict[str, bool]:
    """Every input level from the primary inputs' levels."""
    state = dict(levels)
    for name, level in levels.items():
        if name in logic.complement:
            state[logic.complement[name]] = not level
    return state


def chains_of(logic: Logic) -> list[Chain]:
    """One chain for every primary pin, output and side state that passes the pin's edge."""
    outputs = output_pairs(logic)
    primary_outputs = [name for name in logic.outputs
                       if name not in outputs or not name.endswith("_N")]
    chains = []
    for pin in logic.primary:
        partner = logic.complement.get(pin)
        others = [name for name in logic.primary if name != pin]
        for output in primary_outputs:
            if partner and output not in outputs:
                raise BuildError(f"{logic.name}: pin {pin} has the complement {partner}, but "
                                 f"output {output} has none to drive it")
            links = ((output, pin),) + (((outputs[output], partner),) if partner else ())
            for bits in product((False, True), repeat=len(others)):
                side = tuple(zip(others, bits))
                low = logic.out(full_state(logic, {**dict(side), pin: False}))
                high = logic.out(full_state(logic, {**dict(side), pin: True}))
                if low[output] != high[output]:
                    chains.append(Chain(pin, side, links))
    if not chains:
        raise BuildError(f"{logic.name}: no input passes an edge to an output")
    return chains


def stage_edges(logic: Logic, chain: Chain, pin_rises: bool) -> dict[str, bool]:
    """The direction of every input and output of a stage that moves when its pin does."""
    before = logic.out(full_state(logic, {**dict(chain.side), chain.pin: not pin_rises}))
    after = logic.out(full_state(logic, {**dict(chain.side), chain.pin: pin_rises}))
    edges = {chain.pin: pin_rises}
    if chain.pin in logic.complement:
        edges[logic.complement[chain.pin]] = not pin_rises
    for name in logic.outputs:
        if before[name] != after[name]:
            edges[name] = after[name]
    return edges


def causing_input(logic: Logic, chain: Chain, output: str, rises: bool) -> tuple[str, bool, bool]:
    """The input from which an output edge is timed, its direction and whether the pin rises.

    A single input times every edge it makes. Of a complementary pair, the output edge is
    timed from the input that moves the same way, because the skew between the pair grows
    from stage to stage and only that delay is the same at every stage.
    """
    for pin_rises in (True, False):
        edges = stage_edges(logic, chain, pin_rises)
        if edges.get(output) != rises:
            continue
        partner = logic.complement.get(chain.pin)
        if partner is None:
            return chain.pin, pin_rises, pin_rises
        source = chain.pin if pin_rises == rises else partner
        return source, edges[source], pin_rises
    raise BuildError(f"{logic.name}: {output} never {'rises' if rises else 'falls'} with "
                     f"{chain.pin} at {chain.side_words()}")


# the chain deck of one cell at one corner

class Unsettled(BuildError):
    """The last stage of a chain had not settled when the window ended."""


def window_ns(corner: Corner, h: float, units: float = WINDOW_UNITS[-1]) -> float:
    """Time for every stage of the chain to settle after one source edge."""
    return STAGES * (h + 4) * units * unit_tau_ns(corner)


def node(chain_index: int, stage: int, port: str) -> str:
    return f"n{chain_index}_{stage}_{port.lower()}"


def measure_name(kind: str, chain_index: int, output: str, edge: str, h: float) -> str:
    return f"{kind}{chain_index}_{output.lower()}_{edge}_h{h:g}"


def chain_deck(logic: Logic, netlist: Path, chains: list[Chain], corner: Corner,
               subckt: Path, units: float = WINDOW_UNITS[-1]) -> str:
    """One deck that steps h with alterparam and times every chain at every step."""
    ports = ports_of(netlist)
    subckt.write_text(scaled_subckt(netlist, "zk_under_test"))
    vdd = corner.vdd
    lines = [f"* {logic.name} logical effort chains at {corner.name}",
             *corner_lines(corner.process), f".temp {corner.temp:g}",
             f'.include "{subckt.resolve()}"', f".param h={H_STEPS[0]}",
             f"vvpwr vpwr 0 {vdd:g}"]
    saved = []
    for index, chain in enumerate(chains):
        links = dict(chain.links)
        side = full_state(logic, dict(chain.side))

        # sources: the pin rises, its complement falls
        for output, input_name in chain.links:
            rises = input_name == chain.pin
            low, high = (0, vdd) if rises else (vdd, 0)
            lines.append(f"vs{index}_{output.lower()} {node(index, 0, output)} 0 "
                         f"pulse({low:g} {high:g} {START_NS}n 20p 20p 1n 2n)")

        # stages: stage k stands for h^(k-1) copies, each driving h copies of the next
        for stage in range(1, STAGES + 1):
            nets = []
            for port in ports:
                if port in SUPPLY_NODES:
                    nets.append(SUPPLY_NODES[port])
                elif port in logic.outputs:
                    nets.append(node(index, stage, port))
                elif port in links.values():
                    output = next(out for out, into in chain.links if into == port)
                    nets.append(node(index, stage - 1, output))
                elif port in side:
                    nets.append("vpwr" if side[port] else "0")
                else:
                    raise BuildError(f"{netlist}: port {port} is neither a supply nor a pin "
                                     f"of {logic.name}")
            copies = "1" if stage == 1 else f"{{h**{stage - 1}}}"
            lines.append(f"x{index}_{stage} {' '.join(nets)} zk_under_test mm={copies}")
        saved += [f"v({node(index, stage, output)})" for stage in (MEASURED - 1, MEASURED)
                  for output in links]
        saved += [f"v({node(index, STAGES, output)})" for output in links]
    lines.append(".save " + " ".join(dict.fromkeys(saved)))

    # step h; each step times both edges of every measured output
    half = vdd / 2
    commands = ["set num_threads=1"]
    for h in H_STEPS:
        window = window_ns(corner, h, units)
        stop = START_NS + 2 * window
        commands += [f"alterparam h={h}", "reset"]
        for index, chain in enumerate(chains):
            for output, input_name in chain.links:
                rises = input_name == chain.pin
                low, high = (0, vdd) if rises else (vdd, 0)
                commands.append(
                    f"alter @vs{index}_{output.lower()}[pulse] = [ {low:g} {high:g} "
                    f"{START_NS}n {SOURCE_RAMP_NS}n {SOURCE_RAMP_NS}n {window:.6g}n "
                    f"{4 * window:.6g}n ]")
        # run a little past the last check, which ngspice cannot read at the stop time
        commands.append(f"tran {LARGEST_STEP_PS / 10:g}p {stop + START_NS:.6g}n 0 "
                        f"{LARGEST_STEP_PS:g}p")
        for index, chain in enumerate(chains):
            for output in chain.outputs:
                for edge in EDGES:
                    source, source_rises, _ = causing_input(logic, chain, output, edge == "rise")
                    feeding = next(out for out, into in chain.links if into == source)
                    trigger = node(index, MEASURED - 1, feeding)
                    target = node(index, MEASURED, output)
                    direction = "rise" if source_rises else "fall"
                    first, second = ((SLEW_LOW, SLEW_HIGH) if source_rises
                                     else (SLEW_HIGH, SLEW_LOW))
                    commands += [
                        f"meas tran {measure_name('d', index, output, edge, h)} "
                        f"trig v({trigger}) val={half:g} {direction}=1 "
                        f"targ v({target}) val={half:g} {edge}=1",
                        f"meas tran {measure_name('s', index, output, edge, h)} "
                        f"trig v({trigger}) val={vdd * first:g} {direction}=1 "
                        f"targ v({trigger}) val={vdd * second:g} {direction}=1"]
                # the last stage must have settled before each source edge
                last = node(index, STAGES, output)
                commands += [
                    f"meas tran {measure_name('e', index, output, 'mid', h)} find v({last}) "
                    f"at={START_NS + window:.6g}n",
                    f"meas tran {measure_name('e', index, output, 'end', h)} find v({last}) "
                    f"at={stop:.6g}n"]
        commands.append("destroy all")
    return "\n".join(lines + ["", f".option {OPTIONS}", ".control", *commands, ".endc",
                              ".end"]) + "\n"


@dataclass
class Sweep:
    """The delays of one chain's output edge at every h, and its input transition at the
    reference h."""

    delays_ps: dict[float, float]
    input_transition_ps: float


def run_chains(logic: Logic, netlist: Path, chains: list[Chain], corner: Corner,
               folder: Path) -> dict[tuple[int, str, str], Sweep]:
    """Run one cell's chains at one corner; the sweep of every chain, output and edge. Each
    window of WINDOW_UNITS is tried in turn until every measure is found and the last stage
    settles in every run; a slow cell can miss an edge in the short window."""
    folder = Path(folder)
    for units in WINDOW_UNITS:
        run = folder / f"window{units:g}"
        run.mkdir(parents=True, exist_ok=True)
        deck = chain_deck(logic, netlist, chains, corner, run / "cell.spice", units)
        where = f"{logic.name} at {corner.name} ({run / 'deck.log'})"
        try:
            return read_chains(logic, chains, corner, run_ngspice(deck, run), where)
        except (Unsettled, MeasureMissing) as error:
            if units == WINDOW_UNITS[-1]:
                raise
            print(f"  {error}; running again with a window of {WINDOW_UNITS[-1]:g} units",
                  flush=True)
    raise BuildError("no window to run")


def read_chains(logic: Logic, chains: list[Chain], corner: Corner,
                measures: dict[str, float], where: str) -> dict[tuple[int, str, str], Sweep]:
    def value(name: str) -> float:
        if name not in measures:
            raise BuildError(f"{where}: no measure {name}")
        return measures[name]

    sweeps = {}
    for index, chain in enumerate(chains):
        for output in chain.outputs:
            # the last stage sits at one of its rails before each edge
            for h in H_STEPS:
                for moment in ("mid", "end"):
                    level = value(measure_name("e", index, output, moment, h))
                    margin = SETTLED * corner.vdd
                    stage = (f"{where}: {output} of the last stage of chain {chain.pin} "
                             f"({chain.side_words()}) sits at {level:.3g} V at h = {h:g}")
                    if level < -margin or level > corner.vdd + margin:
                        raise BuildError(f"{stage}, outside its rails")
                    if min(level, corner.vdd - level) > margin:
                        raise Unsettled(f"{stage}; the window is too short")
            for edge in EDGES:
                delays = {h: value(measure_name("d", index, output, edge, h)) * 1e12
                          for h in H_STEPS}
                transition = value(measure_name("s", index, output, edge, H_REFERENCE)) * 1e12
                if not math.isfinite(transition) or transition <= 0:
                    raise BuildError(f"{where}: the input transition of {output} {edge} in "
                                     f"chain {chain.pin} ({chain.side_words()}) is "
                                     f"{transition:g} ps")
                sweeps[(index, output, edge)] = Sweep(delays, transition)
    return sweeps


# the fit

@dataclass(frozen=True)
class Line:
    """d = slope h + intercept, in ps, with the residual of the point that lies farthest from
    the line for its own delay, and the standard errors of slope and intercept."""

    slope: float
    intercept: float
    residual: float
    residual_share: float = 0.0
    slope_error: float = 0.0
    intercept_error: float = 0.0

    def at(self, h: float) -> float:
        return self.slope * h + self.intercept


def worst_point(residuals: dict[float, float], delays: dict[float, float]) -> float:
    """The h whose residual is largest for its own delay; the first of a tie."""
    if not residuals or set(residuals) != set(delays):
        raise BuildError("a fit needs a residual and a delay at every point")
    return max(residuals, key=lambda h: abs(residuals[h]) / delays[h])


def fit_line(delays: dict[float, float], where: str) -> Line:
    """A least-squares line through one sweep; a sweep that does not hold stops the fit."""
    missing = [h for h in H_STEPS if h not in delays]
    if missing:
        raise BuildError(f"{where}: no delay at h = {', '.join(f'{h:g}' for h in missing)}")
    extra = [h for h in delays if h not in H_STEPS]
    if extra:
        raise BuildError(f"{where}: a delay at h = {', '.join(f'{h:g}' for h in extra)}, "
                         f"outside the sweep")
    values = [delays[h] for h in H_STEPS]
    for h, delay in zip(H_STEPS, values):
        if not math.isfinite(delay) or delay <= 0:
            raise BuildError(f"{where}: the delay at h = {h:g} is {delay}")
    for (low, early), (high, late) in zip(zip(H_STEPS, values), zip(H_STEPS[1:], values[1:])):
        if late <= early:
            raise BuildError(f"{where}: the delay falls from {early:.2f} ps at h = {low:g} to "
                             f"{late:.2f} ps at h = {high:g}")

    # least squares
    count = len(H_STEPS)
    mean_h = sum(H_STEPS) / count
    mean_d = sum(values) / count
    spread = sum((h - mean_h) ** 2 for h in H_STEPS)
    slope = sum((h - mean_h) * (d - mean_d) for h, d in zip(H_STEPS, values)) / spread
    intercept = mean_d - slope * mean_h
    if intercept <= 0:
        raise BuildError(f"{where}: the line meets h = 0 at {intercept:.2f} ps, so p is not "
                         f"positive")

    # judge each point against its own delay
    residuals = {h: delays[h] - (slope * h + intercept) for h in H_STEPS}
    worst = worst_point(residuals, delays)
    share = residuals[worst] / delays[worst]
    if abs(share) > RESIDUAL_LIMIT:
        raise BuildError(f"{where}: the point at h = {worst:g} lies {residuals[worst]:+.2f} ps "
                         f"({share:+.1%}) from the line, over {RESIDUAL_LIMIT:.0%} of its delay "
                         f"of {delays[worst]:.2f} ps")

    # standard errors of slope and intercept, with four degrees of freedom
    variance = sum(value ** 2 for value in residuals.values()) / (count - 2)
    slope_error = math.sqrt(variance / spread)
    intercept_error = math.sqrt(variance * (1 / count + mean_h ** 2 / spread))
    return Line(slope, intercept, residuals[worst], share, slope_error, intercept_error)


def fit_edges(sweeps: dict[str, dict[float, float]], where: str) -> dict[str, Line]:
    """The line of each output edge."""
    return {edge: fit_line(sweeps[edge], f"{where}, {edge}") for edge in EDGES}


@dataclass(frozen=True)
class Unit:
    """tau and p_inv of a library, from its inverter's two lines."""

    tau_ps: float
    p_inv: float

    @classmethod
    def of(cls, lines: dict[str, Line]) -> "Unit":
        tau = sum(lines[edge].slope for edge in EDGES) / len(EDGES)
        parasitic = sum(lines[edge].intercept for edge in EDGES) / len(EDGES)
        if tau <= 0:
            raise BuildError(f"the inverter's slope is {tau:.3g} ps, so tau is not positive")
        if parasitic <= 0:
            raise BuildError(f"the inverter's intercept is {parasitic:.3g} ps, so p_inv is not "
                             f"positive")
        return cls(tau, parasitic / tau)


# the ring oscillators

def ring_deck(logic: Logic, netlist: Path, corner: Corner, subckt: Path) -> str:
    """A plain five-stage ring and one whose stages also drive three dummies, loaded in turn."""
    if len(logic.inputs) != 1 or len(logic.outputs) != 1:
        raise BuildError(f"{logic.name}: a ring needs a cell of one input and one output")
    pin, output = logic.inputs[0], logic.outputs[0]
    if logic.out({pin: True})[output] or not logic.out({pin: False})[output]:
        raise BuildError(f"{logic.name}: a ring needs an inverter")
    ports = ports_of(netlist)
    subckt.write_text(scaled_subckt(netlist, "zk_ring"))
    vdd = corner.vdd
    lines = [f"* {logic.name} ring oscillators at {corner.name}",
             *corner_lines(corner.process), f".temp {corner.temp:g}",
             f'.include "{subckt.resolve()}"', f"vvpwr vpwr 0 {vdd:g}"]

    def instance(name: str, into: str, out: str, copies: int) -> str:
        nets = [SUPPLY_NODES.get(port) or {pin: into, output: out}[port] for port in ports]
        return f"{name} {' '.join(nets)} zk_ring mm={copies}"

    for h in (1, RING_FANOUT):
        for stage in range(RING_STAGES):
            into, out = f"r{h}_{stage}", f"r{h}_{(stage + 1) % RING_STAGES}"
            lines.append(instance(f"x{h}_{stage}", into, out, 1))
            if h == 1:
                continue
            driver, copies = out, RING_FANOUT - 1
            for level in range(1, DUMMY_LEVELS + 1):
                dummy = f"d{h}_{stage}_{level}"
                lines.append(instance(f"xd{h}_{stage}_{level}", driver, dummy, copies))
                driver, copies = dummy, copies * RING_FANOUT
        lines.append(f".ic v(r{h}_0)=0")

    # time one stage's two edges after the rings have settled
    stage_ns = RING_STAGE_UNITS * unit_tau_ns(corner)
    period_ns = 2 * RING_STAGES * stage_ns
    settle = RING_SETTLE_PERIODS * period_ns
    stop = settle + RING_PERIODS * period_ns
    half = vdd / 2
    commands = ["set num_threads=1",
                f"tran {LARGEST_STEP_PS / 10:g}p {stop:.6g}n 0 {LARGEST_STEP_PS:g}p uic"]
    for h in (1, RING_FANOUT):
        into, out = f"r{h}_2", f"r{h}_3"
        commands += [
            f"meas tran a{h} when v({into})={half:g} fall=1 td={settle:.6g}n",
            f"meas tran b{h} when v({out})={half:g} rise=1 td=$&a{h}",
            f"meas tran c{h} when v({into})={half:g} rise=1 td=$&b{h}",
            f"meas tran e{h} when v({out})={half:g} fall=1 td=$&c{h}"]
    return "\n".join(lines + [".save " + " ".join(f"v(r{h}_{stage})" for h in (1, RING_FANOUT)
                                                 for stage in (2, 3)),
                              "", ".control", *commands, ".endc", ".end"]) + "\n"


@dataclass(frozen=True)
class Rings:
    """Stage delays of the plain ring (h = 1) and the loaded ring (h = 4), in ps."""

    plain: dict[str, float]
    loaded: dict[str, float]


def run_rings(logic: Logic, netlist: Path, corner: Corner, folder: Path) -> Rings:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    measures = run_ngspice(ring_deck(logic, netlist, corner, folder / "cell.spice"), folder)
    return read_rings(measures, f"{logic.name} rings at {corner.name}")


def read_rings(measures: dict[str, float], where: str) -> Rings:
    found = {}
    for h in (1, RING_FANOUT):
        missing = [name for name in (f"a{h}", f"b{h}", f"c{h}", f"e{h}") if name not in measures]
        if missing:
            raise BuildError(f"{where}: no measure {', '.join(missing)}")
        rise = (measures[f"b{h}"] - measures[f"a{h}"]) * 1e12
        fall = (measures[f"e{h}"] - measures[f"c{h}"]) * 1e12
        if rise <= 0 or fall <= 0:
            raise BuildError(f"{where}: a stage delay of the h = {h} ring is not positive")
        found[h] = {"rise": rise, "fall": fall}
    return Rings(found[1], found[RING_FANOUT])


@dataclass(frozen=True)
class Comparison:
    what: str
    edge: str
    ring_ps: float
    fit_ps: float

    @property
    def error(self) -> float:
        return (self.ring_ps - self.fit_ps) / self.fit_ps

    @property
    def holds(self) -> bool:
        return abs(self.error) <= RING_LIMIT


def cross_check(lines: dict[str, Line], rings: Rings) -> list[Comparison]:
    """Each edge of both rings against the fit: the loaded ring against the fit at h = 4, the
    plain ring against g + p, and the rings' difference over 3 against the slope."""
    comparisons = []
    span = RING_FANOUT - 1
    for edge in EDGES:
        line = lines[edge]
        comparisons += [
            Comparison("loaded ring against the fit at h = 4", edge, rings.loaded[edge],
                       line.at(RING_FANOUT)),
            Comparison("plain ring against g + p", edge, rings.plain[edge], line.at(1)),
            Comparison("ring difference over 3 against the slope", edge,
                       (rings.loaded[edge] - rings.plain[edge]) / span, line.slope)]
    return comparisons
