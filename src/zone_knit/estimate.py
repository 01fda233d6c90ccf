"""Logical effort estimate"""

from __future__ import annotations

import math
from dataclasses import dataclass

import networkx as nx
import numpy as np

from .cell import BuildError, Circuit, Device
from .sizing import complement_pairs
from .verilog import SUPPLY_LEVELS, Networks, levels_text


@dataclass(frozen=True)
class Estimate:
    g: float  # logical effort, unit inverter = 1
    p: float  # parasitic delay in units of p_inv
    rising: bool
    path: tuple[str, ...]


def estimate(circuit: Circuit, pin: str, output: str, before: dict[str, bool],
             after: dict[str, bool], unit: tuple[float, float]) -> Estimate:
    where = circuit.path or circuit.name
    nfet, pfet = _unit(unit, where)
    ports = {port.name: port.direction for port in circuit.signal_ports}
    inputs = [name for name, direction in ports.items() if direction == "input"]
    for name, direction in ((pin, "input"), (output, "output")):
        if ports.get(name) != direction:
            raise BuildError(f"{where}: {name} is not an {direction} of {circuit.name}")

    # check the two input states
    complement = dict(complement_pairs(inputs))
    complement.update({other: name for name, other in complement.items()})
    moving = {pin, complement.get(pin, pin)}
    for label, state in (("before", before), ("after", after)):
        if not isinstance(state, dict):
            raise BuildError(f"{where}: the {label} state must map inputs to levels, not {state!r}")
        missing = [name for name in inputs if not isinstance(state.get(name), bool)]
        extra = sorted(set(state) - set(inputs))
        if missing or extra:
            raise BuildError(f"{where}: the {label} state must give every input of "
                             f"{circuit.name} a level of True or False and name nothing else "
                             f"(no level: {', '.join(missing) or 'none'}; "
                             f"not inputs: {', '.join(extra) or 'none'})")
        if pin in complement and state[pin] == state[complement[pin]]:
            raise BuildError(f"{where}: the {label} state gives {pin} and "
                             f"{complement[pin]} the same level")
    if before[pin] == after[pin]:
        raise BuildError(f"{where}: {pin} is {int(before[pin])} in both states, so it has no edge")
    held = [name for name in inputs if name not in moving and before[name] != after[name]]
    if held:
        raise BuildError(f"{where}: only {pin} and its complement may change between the "
                         f"states, not {', '.join(held)}")

    # check that every stage has both networks
    networks = Networks(circuit)
    needed = {device.gate for device in circuit.devices} | {output}
    for net in sorted(needed - set(inputs) - set(SUPPLY_LEVELS) - set(networks.down)):
        for kind, rail in (("n", "VGND"), ("p", "VPWR")):
            if not networks.paths(kind, net, rail):
                raise BuildError(f"{circuit.at(net)}: {net} has no {kind}fet path to {rail}, "
                                 f"so one of its edges has no conducting path", (net,))

    # settle both states
    start, end = (_settle(networks, state, where) for state in (before, after))
    if start[output] == end[output]:
        raise BuildError(f"{where}: {output} stays {int(end[output])} when {pin} changes "
                         f"from {levels_text(before)} to {levels_text(after)}", (output,))

    # follow the edge back to the pin
    stages: dict[str, list[Device]] = {}

    def trace(net: str, seen: frozenset[str]) -> list[str] | None:
        if net not in stages:
            stages[net] = _network(circuit, net, end)
        best = None
        for cause in sorted({device.gate for device in stages[net]}):
            if start[cause] == end[cause]:
                continue
            if cause in moving:
                found = [net]
            elif cause in networks.down and cause not in seen:
                earlier = trace(cause, seen | {net})
                found = earlier + [net] if earlier else None
            else:
                continue
            if found and (best is None or len(found) > len(best)):
                best = found
        return best

    path = trace(output, frozenset())
    if path is None:
        raise BuildError(f"{circuit.at(output)}: the edge of {output} at {levels_text(after)} "
                         f"does not lead back to {pin}", (output,))

    # weigh each stage against an unskewed inverter
    def equivalent(net: str) -> float:
        rising = end[net]
        width = _conductance(stages[net], net, "VPWR" if rising else "VGND")
        return width * (nfet + pfet) / (pfet if rising else nfet)

    def gate_width(net: str) -> float:
        return sum(device.w for device in circuit.devices if device.gate == net)

    def diffusion(net: str) -> float:
        return sum(device.w * ((device.drain == net) + (device.source == net))
                   for device in circuit.devices)

    # sum the parasitic delay
    load = equivalent(output)
    parasitic = diffusion(output) / load
    for net in path[:-1]:
        # A DCVSL node also fights its load pfet on a falling edge. Width counting has no term
        # for that, so the delay of such a node is underestimated.
        parasitic += (gate_width(net) + diffusion(net)) / equivalent(net)
    return Estimate(float(gate_width(pin) / load), float(parasitic), end[output], tuple(path))


def _unit(unit, where: str) -> tuple[float, float]:
    widths = tuple(unit) if isinstance(unit, (tuple, list)) else ()
    if len(widths) != 2 or not all(
            isinstance(width, (int, float)) and not isinstance(width, bool)
            and math.isfinite(width) and width > 0 for width in widths):
        raise BuildError(f"{where}: the unit inverter must be two positive widths in um "
                         f"(nfet, pfet), not {unit!r}")
    return float(widths[0]), float(widths[1])


def _settle(networks: Networks, state: dict[str, bool], where: str) -> dict[str, bool]:
    stable = networks.settle(dict(state, **SUPPLY_LEVELS))
    if len(stable) != 1:
        raise BuildError(f"{where}: at {levels_text(state)} the driven nets settle to "
                         f"{len(stable)} states, not exactly one")
    return stable[0]


def _network(circuit: Circuit, net: str, levels: dict[str, bool]) -> list[Device]:
    """The devices that conduct in a state and connect to a net short of its rail."""
    rising = levels[net]
    kind, rail = ("p", "VPWR") if rising else ("n", "VGND")

    # keep the devices that conduct
    graph = nx.MultiGraph()
    for device in circuit.devices:
        if device.kind == kind and levels[device.gate] != rising:
            graph.add_edge(device.drain, device.source, device=device)

    # find the part that reaches the net
    inner = graph.subgraph(set(graph) - {rail})
    reached = nx.node_connected_component(inner, net) if net in inner else {net}
    devices = [data["device"] for first, second, data in graph.edges(data=True)
               if first in reached or second in reached]
    if not any(rail in (device.drain, device.source) for device in devices):
        edge = "rising" if rising else "falling"
        raise BuildError(f"{circuit.at(net)}: the {edge} edge of {net} has no conducting "
                         f"{kind}fet path to {rail}", (net,))
    return devices


def _conductance(devices: list[Device], net: str, rail: str) -> float:
    """Conductance from a net to its rail by nodal analysis, each device weighed by its width."""
    nodes = sorted({end for device in devices for end in (device.drain, device.source)} - {rail})
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for device in devices:
        ends = [index[end] for end in (device.drain, device.source) if end != rail]
        for end in ends:
            laplacian[end, end] += device.w
        if len(ends) == 2:
            laplacian[ends[0], ends[1]] -= device.w
            laplacian[ends[1], ends[0]] -= device.w

    # drive one unit of current into the net
    current = np.zeros(len(nodes))
    current[index[net]] = 1.0
    return float(1.0 / np.linalg.solve(laplacian, current)[index[net]])
