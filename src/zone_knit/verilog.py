"""Verilog model"""

from __future__ import annotations

from itertools import product

import networkx as nx

from .cell import SUPPLY_PORTS, BuildError, Circuit
from .sizing import complement_pairs


LARGEST_TABLE = 10
LARGEST_FEEDBACK = 10
# the inputs whose every state the stage check walks
LARGEST_INPUTS = 16
SUPPLY_LEVELS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}


class Networks:
    """Pull-down and pull-up paths of every driven net, as the gate nets along each path."""

    def __init__(self, circuit: Circuit):
        self.circuit = circuit
        graphs = {"n": nx.MultiGraph(), "p": nx.MultiGraph()}
        for device in circuit.devices:
            graphs[device.kind].add_edge(device.drain, device.source, gate=device.gate)
        self.graphs = graphs
        # a stage output has both networks; a node inside a stack has one
        self.down: dict[str, list[list[str]]] = {}
        self.up: dict[str, list[list[str]]] = {}
        # a net with a network to one rail only: (pull-down paths, pull-up paths)
        self.one_sided: dict[str, tuple[list[list[str]], list[list[str]]]] = {}
        seen = set()
        for device in circuit.devices:
            for net in (device.drain, device.source):
                if net in SUPPLY_PORTS or net in seen:
                    continue
                seen.add(net)
                down = self.paths("n", net, "VGND")
                up = self.paths("p", net, "VPWR")
                if down and up:
                    self.down[net], self.up[net] = down, up
                elif down or up:
                    self.one_sided[net] = (down, up)
        self.driven = list(self.down)
        self.tied = self._tied(circuit)

    def _tied(self, circuit: Circuit) -> dict[str, bool]:
        """Nets that an output port or a gate reads, with a network to one rail only, whose
        gates are rails or other such nets: the outputs of a tie cell. Each is taken at the
        level of its own rail; check_stages refuses one whose network is then off."""
        read = {port.name for port in circuit.signal_ports} | {device.gate
                                                               for device in circuit.devices}
        tied = {net for net in self.one_sided if net in read}
        changed = True
        while changed:
            changed = False
            for net in sorted(tied):
                down, up = self.one_sided[net]
                if any(gate not in SUPPLY_LEVELS and gate not in tied
                       for path in down + up for gate in path):
                    tied.discard(net)
                    changed = True
        return {net: bool(self.one_sided[net][1]) for net in sorted(tied)}

    def tie_conducts(self, net: str, diode: bool = False) -> bool:
        """Whether a tied net's one network conducts with every tied net at its level. With
        diode, a device gated by the net itself conducts too: such a diode holds the net a
        threshold from its rail, which biases a gate but is no full level for an output."""
        values = dict(SUPPLY_LEVELS, **self.tied)
        down, up = self.one_sided[net]
        # an nfet conducts with its gate high, a pfet with its gate low
        return any(all(values[gate] == (kind == "n") or (diode and gate == net)
                       for gate in path)
                   for kind, paths in (("n", down), ("p", up)) for path in paths)

    def paths(self, kind: str, node: str, rail: str) -> list[list[str]]:
        """Gate nets along every simple path of one device kind from a node to its rail."""
        graph = self.graphs[kind]
        if node not in graph or rail not in graph:
            return []
        found = []
        for path in nx.all_simple_edge_paths(graph, node, rail):
            gates = sorted({graph.edges[edge]["gate"] for edge in path})
            if gates not in found:
                found.append(gates)
        return sorted(found)

    def pulls(self, net: str, values: dict[str, bool]) -> tuple[bool, bool]:
        """Whether the pull-down and the pull-up of a net conduct in a gate state."""
        pulled_down = any(all(values[gate] for gate in path) for path in self.down[net])
        pulled_up = any(all(not values[gate] for gate in path) for path in self.up[net])
        return pulled_down, pulled_up

    def gates(self, net: str) -> set[str]:
        """The gate nets of the stage that drives a net."""
        return {gate for path in self.down[net] + self.up[net] for gate in path}

    def stage_graph(self) -> nx.DiGraph:
        """An edge from each driven net to every stage that it gates."""
        graph = nx.DiGraph()
        graph.add_nodes_from(self.driven)
        for net in self.driven:
            for gate in self.gates(net):
                if gate in self.down:
                    graph.add_edge(gate, net)
        return graph

    def stages(self) -> list[tuple[list[str], bool]]:
        """Driven nets in an order where each stage follows those that drive its gates. The
        nets of a feedback loop come as one entry; the flag says whether an entry is a loop."""
        graph = self.stage_graph()
        condensed = nx.condensation(graph)
        members = {node: sorted(condensed.nodes[node]["members"]) for node in condensed}
        order = []
        for node in nx.lexicographical_topological_sort(condensed, key=lambda n: members[n]):
            nets = members[node]
            order.append((nets, len(nets) > 1 or graph.has_edge(nets[0], nets[0])))
        return order

    def loop_path(self, nets: list[str]) -> list[str]:
        """One cycle through a loop's nets, from its first net back to it."""
        graph = self.stage_graph().subgraph(nets)
        cycle = nx.find_cycle(graph, source=nets[0])
        return [first for first, _ in cycle] + [cycle[0][0]]

    def settle(self, inputs: dict[str, bool]) -> list[dict[str, bool]]:
        """Every stable state of the driven nets for one input state.

        Nets that the inputs decide are settled first; the rest (cross-coupled loads, say)
        are tried in every combination, and a combination stands where each net is driven
        to its own value by one network alone.
        """
        known: dict[str, bool] = dict(inputs, **self.tied)

        def on(path: list[str], kind: str, values: dict[str, bool]) -> bool | None:
            states = [values.get(gate) for gate in path]
            wanted = kind == "n"
            if all(state == wanted for state in states):
                return True
            if any(state is not None and state != wanted for state in states):
                return False
            return None

        # settle what the inputs decide
        changed = True
        while changed:
            changed = False
            for net in self.driven:
                if net in known:
                    continue
                down = [on(path, "n", known) for path in self.down[net]]
                up = [on(path, "p", known) for path in self.up[net]]
                if any(down) and all(state is False for state in up):
                    known[net], changed = False, True
                elif any(up) and all(state is False for state in down):
                    known[net], changed = True, True

        # try the rest in every combination
        open_nets = [net for net in self.driven if net not in known]
        if len(open_nets) > LARGEST_FEEDBACK:
            raise BuildError(f"{self.circuit.at(open_nets[0])}: "
                             f"{len(open_nets)} nets settle only together, over the "
                             f"{LARGEST_FEEDBACK} that the Verilog writer resolves")
        stable = []
        for bits in product((False, True), repeat=len(open_nets)):
            values = dict(known, **dict(zip(open_nets, bits)))
            if all(self.holds(net, values) for net in self.driven):
                stable.append(values)
        return stable

    def holds(self, net: str, values: dict[str, bool]) -> bool:
        pulled_down, pulled_up = self.pulls(net, values)
        return pulled_down != pulled_up and values[net] == pulled_up


def expression(paths: list[list[str]]) -> str:
    """The complement of a pull-down written as a sum of products."""
    terms = [" & ".join(gates) for gates in paths]
    if len(terms) > 1:
        terms = [f"({term})" if len(gates) > 1 else term for term, gates in zip(terms, paths)]
    return "~(" + " | ".join(terms) + ")"


def stage_functions(circuit: Circuit) -> dict[str, str] | None:
    """Each driven net as the complement of its pull-down, or None where stages form a
    feedback loop (a cross-coupled load, say); check_stages refuses what is not a cell."""
    networks = Networks(circuit)
    if check_stages(circuit, networks):
        return None
    functions = {net: "1'b1" if level else "1'b0" for net, level in networks.tied.items()}
    functions.update({net: expression(networks.down[net]) for net in networks.driven})
    return functions


def levels_text(state: dict[str, bool]) -> str:
    """A state as NAME=0, NAME=1, ... for a message."""
    return ", ".join(f"{name}={int(value)}" for name, value in state.items())


def check_stages(circuit: Circuit, networks: Networks) -> bool:
    """Walk every input state (each pair X, X_N differing) through the stages in order, with
    each stage's gates at the levels that the earlier stages give them, and refuse:
    - a stage outside a loop whose networks both conduct or both stay off in such a state;
    - a loop that holds more than one state, or settles to none, in such a state, since
      that is a latch or an oscillator (a loop net with neither network on keeps its level);
    - a loop whose stages are all complementary, which can only keep or lose a state.
    A loop through a ratioed stage that settles to one state in every input state (the
    cross-coupled load of a DCVSL cell) stands. Returns whether the cell has such a loop."""
    inputs = [port.name for port in circuit.signal_ports if port.direction == "input"]
    if len(inputs) > LARGEST_INPUTS:
        raise BuildError(f"{circuit.path}: {len(inputs)} inputs, over the {LARGEST_INPUTS} "
                         f"whose every state the stage check walks")
    order = networks.stages()
    for nets, looped in order:
        if looped and len(nets) > LARGEST_FEEDBACK:
            raise BuildError(f"{circuit.at(*nets)}: {len(nets)} nets settle only together, "
                             f"over the {LARGEST_FEEDBACK} that the Verilog writer resolves")
    # a tied net must conduct to its rail with every tied net at its level; a net that only
    # a diode holds may bias a gate inside the cell but not drive an output
    outputs = {port.name for port in circuit.signal_ports if port.direction == "output"}
    for net, level in networks.tied.items():
        if networks.tie_conducts(net, diode=net not in outputs):
            continue
        kind, rail = ("pull-up", "VPWR") if level else ("pull-down", "VGND")
        if networks.tie_conducts(net, diode=True):
            raise BuildError(f"{circuit.at(net)}: output {net} is held only by a device gated "
                             f"by {net} itself, a threshold from {rail}, which is no full "
                             f"level for an output", (net,))
        raise BuildError(f"{circuit.at(net)}: {net} has only a {kind}, whose gates are rails "
                         f"or tie outputs, and it is off with {net} at {rail}, so {net} "
                         f"floats", (net,))
    # every gate is an input, a rail, a tie output, or driven by this stage or an earlier one
    known = set(inputs) | set(SUPPLY_LEVELS) | set(networks.tied)
    for nets, _ in order:
        known.update(nets)
        for net in nets:
            for gate in sorted(networks.gates(net) - known):
                raise BuildError(f"{circuit.at(gate)}: {gate} gates the stage driving {net}, "
                                 f"but no stage drives {gate}: it lacks a pull-up or a "
                                 f"pull-down of its own and is not an input")
    # walk every state at once: bit s of a net's word is its level in input state s, which
    # counts with the first input as the highest bit
    count = 1 << len(inputs)
    full = (1 << count) - 1
    values = {name: _column(index, len(inputs)) for index, name in enumerate(inputs)}
    levels = dict(SUPPLY_LEVELS, **networks.tied)
    values.update({name: full if level else 0 for name, level in levels.items()})
    legal = full
    for true, false in complement_pairs(inputs):
        legal &= values[true] ^ values[false]

    def pulls(net: str, words: dict[str, int]) -> tuple[int, int]:
        down = up = 0
        for path in networks.down[net]:
            down |= _all(words[gate] for gate in path) & full
        for path in networks.up[net]:
            up |= _all(~words[gate] for gate in path) & full
        return down, up

    def state_of(index: int) -> dict[str, bool]:
        return {name: bool(index >> (len(inputs) - 1 - place) & 1)
                for place, name in enumerate(inputs)}

    has_loop = False
    for nets, looped in order:
        if not looped:
            net = nets[0]
            down, up = pulls(net, values)
            bad = ~(down ^ up) & legal
            if bad:
                index = (bad & -bad).bit_length() - 1
                state = state_of(index)
                levels = {name: bool(word >> index & 1) for name, word in values.items()}
                raise _stage_error(circuit, networks, net, state, levels, bool(down >> index & 1))
            values[net] = up
            continue
        # try each level of the loop's nets, and keep those that every stage holds: a net
        # holds a level that its one conducting network drives, or, with neither conducting,
        # any level, as its charge keeps it
        holds = []
        fights = 0
        settled = {net: 0 for net in nets}
        for bits in product((False, True), repeat=len(nets)):
            trial = dict(values, **{net: full if bit else 0 for net, bit in zip(nets, bits)})
            hold = legal
            for net in nets:
                down, up = pulls(net, trial)
                fights |= ~(down ^ up) & legal
                hold &= (down ^ up) & ~(trial[net] ^ up) | ~(down | up)
            holds.append(hold)
            for net in nets:
                settled[net] |= hold & trial[net]
        once = twice = 0
        for hold in holds:
            twice |= once & hold
            once |= hold
        bad = (legal & ~once | twice) & full
        if bad:
            index = (bad & -bad).bit_length() - 1
            found = sum(hold >> index & 1 for hold in holds)
            raise _loop_error(circuit, networks, nets, state_of(index), found)
        if not fights:
            path = " -> ".join(networks.loop_path(nets))
            raise BuildError(f"{circuit.at(*nets)}: the stages driving {', '.join(nets)} form "
                             f"a loop ({path}) of complementary stages, which keeps or loses "
                             f"a state rather than computing one; zone-knit builds "
                             f"combinational cells and does not build sequential cells yet",
                             tuple(nets))
        values.update(settled)
        has_loop = True
    return has_loop


def _column(index: int, size: int) -> int:
    """The word of input index of size inputs: bit s is that input's level in state s."""
    half = 1 << (size - 1 - index)
    word, length = ((1 << half) - 1) << half, 2 * half
    while length < 1 << size:
        word |= word << length
        length *= 2
    return word


def _all(words) -> int:
    result = -1
    for word in words:
        result &= word
    return result


def _stage_error(circuit: Circuit, networks: Networks, net: str, state: dict[str, bool],
                 levels: dict[str, bool], pulled_down: bool) -> BuildError:
    """A stage outside a loop with both networks, or neither, conducting in a state."""
    fault = "both conduct" if pulled_down else "neither conducts"
    effect = "shorting VPWR to VGND" if pulled_down else f"so {net} floats"
    inner = {gate: levels[gate] for gate in sorted(networks.gates(net)) if gate not in state
             and gate not in SUPPLY_LEVELS}
    where = levels_text(state) + (f" (so {levels_text(inner)})" if inner else "")
    return BuildError(f"{circuit.at(net)}: the pull-up and pull-down of {net} are not "
                      f"complementary: {fault} at {where}, {effect}", (net,))


def _loop_error(circuit: Circuit, networks: Networks, nets: list[str],
                state: dict[str, bool], count: int) -> BuildError:
    path = " -> ".join(networks.loop_path(nets))
    if count:
        what = (f"holds {count} states at {levels_text(state)}: it is a latch or another "
                f"sequential cell")
    else:
        what = (f"settles to no state at {levels_text(state)}, so it oscillates or its "
                f"networks fight (an input that is always another's complement is named "
                f"X_N, so that states with both at one level are not judged)")
    return BuildError(f"{circuit.at(*nets)}: the stages driving {', '.join(nets)} form a "
                      f"loop ({path}) that {what}; zone-knit does not build sequential "
                      f"cells yet", tuple(nets))


def minimised(names: list[str], ones: set[int], free: set[int]) -> str:
    """A sum of products for the rows in ones, using the rows in free where that helps."""
    if not ones:
        return "1'b0"
    size = len(names)
    if len(ones | free) == 1 << size:
        return "1'b1"

    # merge implicants until none combine, keeping the primes
    current = {(row, 0) for row in ones | free}
    primes = set()
    while current:
        merged = set()
        used = set()
        for first in current:
            for second in current:
                if first[1] != second[1] or first >= second:
                    continue
                differ = first[0] ^ second[0]
                if differ and not differ & (differ - 1):
                    merged.add((first[0] & ~differ, first[1] | differ))
                    used.update((first, second))
        primes |= current - used
        current = merged

    # cover the rows in ones, essential primes first, then the widest
    def covers(prime, row):
        return row & ~prime[1] == prime[0]

    ordered = sorted(primes, key=lambda prime: (-bin(prime[1]).count("1"), prime))
    left = set(ones)
    chosen = []
    for row in sorted(ones):
        owners = [prime for prime in ordered if covers(prime, row)]
        if len(owners) == 1 and owners[0] not in chosen:
            chosen.append(owners[0])
    for prime in chosen:
        left -= {row for row in left if covers(prime, row)}
    while left:
        prime = max(ordered, key=lambda prime: (sum(covers(prime, row) for row in left),
                                                bin(prime[1]).count("1")))
        chosen.append(prime)
        left -= {row for row in left if covers(prime, row)}

    terms = []
    for value, mask in sorted(chosen, key=lambda prime: ordered.index(prime)):
        literals = []
        for index, name in enumerate(names):
            bit = 1 << (size - 1 - index)
            if not mask & bit:
                literals.append(name if value & bit else f"~{name}")
        terms.append(literals)
    text = [" & ".join(literals) for literals in terms]
    if len(text) > 1:
        text = [f"({term})" if len(literals) > 1 else term
                for term, literals in zip(text, terms)]
    return " | ".join(text)


def table_functions(circuit: Circuit, inputs: list[str], outputs: list[str]) -> dict[str, str]:
    """Outputs from every stable state of the switch network, X where they do not settle."""
    networks = Networks(circuit)
    if len(inputs) > LARGEST_TABLE:
        raise BuildError(f"{circuit.path}: {len(inputs)} inputs, over the {LARGEST_TABLE} "
                         f"that a truth table covers")
    ones: dict[str, set[int]] = {name: set() for name in outputs}
    settled: dict[str, set[int]] = {name: set() for name in outputs}
    for row in range(1 << len(inputs)):
        values = {name: bool(row >> (len(inputs) - 1 - index) & 1)
                  for index, name in enumerate(inputs)}
        stable = networks.settle(values)
        for name in outputs:
            levels = {state[name] for state in stable if name in state}
            if stable and len(levels) == 1:
                settled[name].add(row)
                if levels.pop():
                    ones[name].add(row)
    functions = {}
    every = set(range(1 << len(inputs)))
    for name in outputs:
        if not settled[name]:
            raise BuildError(f"{circuit.at(name)}: output {name} settles "
                             f"to no level in any input state")
        level = minimised(inputs, ones[name], every - settled[name])
        if settled[name] == every:
            functions[name] = level
        else:
            functions[name] = (f"({minimised(inputs, settled[name], set())}) ? ({level}) "
                               f": 1'bx")
    return functions


def write_verilog(circuit: Circuit, source="", timing: dict | None = None, note: str = "") -> str:
    """The model, with a specify block of (rise, fall) delays by (input, output) where given.
    The note goes above the block, or alone where there are no delays (to say why)."""
    signals = circuit.signal_ports
    inputs = [port.name for port in signals if port.direction == "input"]
    outputs = [port.name for port in signals if port.direction == "output"]
    functions = stage_functions(circuit)
    if functions is None:
        functions = table_functions(circuit, inputs, outputs)
    for name in outputs:
        if name not in functions:
            raise BuildError(f"{circuit.at(name)}: output {name} has no static CMOS stage")
    supplies = [name for name in circuit.port_names if name in SUPPLY_PORTS]

    lines = [f"// {circuit.name}, written by zone-knit build from {source or 'its schematic'}", "",
             "`timescale 1ns / 1ps", "`celldefine"]
    ports = ", ".join(port.name for port in signals)
    if supplies:
        separator = ", " if signals else ""
        ports += (f"\n`ifdef USE_POWER_PINS\n    {separator}" + ", ".join(supplies)
                  + "\n`endif\n")
    lines.append(f"module {circuit.name} ({ports});")
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"  inout {name};" for name in supplies]
        lines.append("`endif")
    internal = [net for net in functions if net not in outputs]
    lines += [f"  wire {net};" for net in internal]
    for net in internal + outputs:
        lines.append(f"  assign {net} = {functions[net]};")
    if timing:
        lines += [f"  // {note}", "  specify"]
        for (pin, output), (rise, fall) in sorted(timing.items()):
            lines.append(f"    ({pin} => {output}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    elif note:
        lines.append(f"  // {note}")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
