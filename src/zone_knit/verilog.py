"""Verilog model"""

from __future__ import annotations

from itertools import product

import networkx as nx

from .cell import SUPPLY_PORTS, BuildError, Circuit


LARGEST_TABLE = 10
LARGEST_FEEDBACK = 10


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
        self.driven = list(self.down)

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

    def counterexample(self, net: str) -> dict[str, bool] | None:
        """A gate state in which the pull-up and the pull-down both conduct or both do not."""
        down, up = self.down[net], self.up[net]
        names = sorted({name for path in down + up for name in path})
        if len(names) > LARGEST_TABLE:
            raise BuildError(f"{self.circuit.at(net)}: the stage driving {net} "
                             f"has {len(names)} gate nets, over the {LARGEST_TABLE} that the "
                             f"Verilog writer checks")
        for bits in product((False, True), repeat=len(names)):
            values = dict(zip(names, bits))
            pulled_down, pulled_up = self.pulls(net, values)
            if pulled_down == pulled_up:
                return values
        return None

    def pulls(self, net: str, values: dict[str, bool]) -> tuple[bool, bool]:
        """Whether the pull-down and the pull-up of a net conduct in a gate state."""
        pulled_down = any(all(values[gate] for gate in path) for path in self.down[net])
        pulled_up = any(all(not values[gate] for gate in path) for path in self.up[net])
        return pulled_down, pulled_up

    def looped(self) -> set[str]:
        """Driven nets that reach themselves through the gates of other stages."""
        graph = nx.DiGraph()
        for net in self.driven:
            for gate in {gate for path in self.down[net] + self.up[net] for gate in path}:
                if gate in self.down:
                    graph.add_edge(gate, net)
        return {net for cycle in nx.simple_cycles(graph) for net in cycle}

    def settle(self, inputs: dict[str, bool]) -> list[dict[str, bool]]:
        """Every stable state of the driven nets for one input state.

        Nets that the inputs decide are settled first; the rest (cross-coupled loads, say)
        are tried in every combination, and a combination stands where each net is driven
        to its own value by one network alone.
        """
        known: dict[str, bool] = dict(inputs)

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
    feedback loop (a cross-coupled load, say).

    A stage outside any loop whose networks both conduct or both stay off in some gate state
    is refused.
    """
    networks = Networks(circuit)
    looped = networks.looped()
    static = True
    for net in networks.driven:
        state = networks.counterexample(net)
        if state is None:
            continue
        if net not in looped:
            fault = "both conduct" if networks.pulls(net, state)[0] else "neither conducts"
            where = ", ".join(f"{name}={int(value)}" for name, value in state.items())
            raise BuildError(f"{circuit.at(net)}: the pull-up and pull-down "
                             f"of {net} are not complementary: {fault} at {where}")
        static = False

    # a loop of static stages holds state, which an assign cannot describe
    if not static or looped:
        return None
    return {net: expression(networks.down[net]) for net in networks.driven}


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
