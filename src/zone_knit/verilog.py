"""Verilog model"""

from __future__ import annotations

import networkx as nx

from .cell import SUPPLY_PORTS, BuildError, Circuit


def conduction_paths(circuit: Circuit, kind: str, node: str, rail: str) -> list[list[str]]:
    """Gate nets along every simple path of one device kind from a node to its rail."""
    graph = nx.MultiGraph()
    for device in circuit.devices:
        if device.kind == kind:
            graph.add_edge(device.drain, device.source, gate=device.gate)
    if node not in graph or rail not in graph:
        return []
    paths = []
    for path in nx.all_simple_edge_paths(graph, node, rail):
        gates = sorted({graph.edges[edge]["gate"] for edge in path})
        if gates not in paths:
            paths.append(gates)
    return sorted(paths)


def stage_functions(circuit: Circuit) -> dict[str, str]:
    """Each driven net as the complement of its pull-down network, checked against the pull-up."""
    driven = []
    for device in circuit.devices:
        for net in (device.drain, device.source):
            if net not in SUPPLY_PORTS and net not in driven:
                down = conduction_paths(circuit, "n", net, "VGND")
                up = conduction_paths(circuit, "p", net, "VPWR")
                if down and up:
                    driven.append(net)
    functions = {}
    for net in driven:
        down = conduction_paths(circuit, "n", net, "VGND")
        terms = [" & ".join(gates) for gates in down]
        if len(terms) > 1:
            terms = [f"({term})" if len(gates) > 1 else term for term, gates in zip(terms, down)]
        functions[net] = "~(" + " | ".join(terms) + ")"
    return functions


def write_verilog(circuit: Circuit, source="") -> str:
    signals = circuit.signal_ports
    inputs = [port.name for port in signals if port.direction == "input"]
    outputs = [port.name for port in signals if port.direction == "output"]
    functions = stage_functions(circuit)
    for name in outputs:
        if name not in functions:
            raise BuildError(f"{circuit.path}: output {name} has no static CMOS stage")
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
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
