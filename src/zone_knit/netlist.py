"""Netlist reader"""

from __future__ import annotations

import math
import re
from decimal import Decimal
from pathlib import Path

import networkx as nx

from .cell import (NFET_MODELS, PFET_MODELS, RAILS, BuildError, Circuit, Device, Port,
                   device_model)
from .rules import RuleTable
from .template import make_template

SUPPLY_DIRECTIONS = {"VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
BODY_NETS = {"n": "VNB", "p": "VPB"}
KIND_NAMES = {"n": "nfet", "p": "pfet"}
SUPPLY_REASONS = {
    "VPWR": "VPWR and VGND must be ports of a cell with devices",
    "VGND": "VPWR and VGND must be ports of a cell with devices",
    "VNB": "the nfet bodies must be on VNB",
    "VPB": "the pfet bodies must be on VPB",
}

GRID_NM = 5
TOLERANCE = 1e-6

# layout limits
MAX_ROW_FINGERS = 20
MAX_STACK = 6
STACK_RAILS = {"n": "VGND", "p": "VPWR"}

# dot-cards that may sit inside the subckt without meaning anything to the cell
IGNORED_CARDS = (".option", ".options", ".include", ".inc")
COUNT_KEYS = ("nf", "m", "mult")
DEVICE_FIELDS = "NAME DRAIN GATE SOURCE BODY MODEL w=W l=L"

# SPICE numbers, read in um as under .option scale=1e-6
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
LONG_SUFFIXES = {"meg": Decimal("1e6"), "mil": Decimal("25.4e-6")}
SUFFIXES = {"t": Decimal("1e12"), "g": Decimal("1e9"), "k": Decimal("1e3"), "m": Decimal("1e-3"),
            "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"),
            "f": Decimal("1e-15")}
PLAIN_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)")

# names that reach the LEF and the Verilog
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
VERILOG_KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config
    deassign default defparam design disable edge else end endcase endconfig endfunction
    endgenerate endmodule endprimitive endspecify endtable endtask event for force forever
    fork function generate genvar highz0 highz1 if ifnone incdir include initial inout input
    instance integer join large liblist library localparam macromodule medium module nand
    negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge
    primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
    realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled
    signed small specify specparam strong0 strong1 supply0 supply1 table task time tran
    tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand
    weak0 weak1 while wire wor xnor xor
""".split())


def read_netlist(path: str | Path, rules: RuleTable) -> Circuit:
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BuildError(f"{path}: cannot read the netlist ({error.strerror})") from None

    # refuse binary files at the line of the first bad byte
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise BuildError(f"{path}:{line}: not a text file (byte 0x{data[error.start]:02x} at "
                         f"offset {error.start} is not UTF-8)") from None
    if "\0" in text:
        offset = text.index("\0")
        line = text.count("\n", 0, offset) + 1
        raise BuildError(f"{path}:{line}: not a text file (NUL character at offset {offset})")
    return parse_netlist(text, path, rules)


def parse_netlist(text: str, path: str | Path, rules: RuleTable) -> Circuit:
    path = str(path)

    def fail(line: int, reason: str) -> BuildError:
        return BuildError(f"{path}:{line}: {reason}")

    lines = _logical_lines(text, fail)
    header_line, name, port_names, body = _find_subckt(lines, fail)

    # read every device line
    devices = []
    first_names: dict[str, tuple[str, int]] = {}
    spellings = {port_name.lower(): (port_name, header_line) for port_name in port_names}
    for number, fields in body:
        device = _device(number, fields, rules, fail)
        first_name, first_line = first_names.setdefault(device.name.lower(),
                                                        (device.name, number))
        if first_line != number:
            note = "" if first_name == device.name else f" ({first_name}); SPICE names ignore case"
            raise fail(number, f"device {device.name} repeats line {first_line}{note}")
        _check_nets(device, spellings, fail)
        devices.append(device)

    # check the layout limits
    if devices:
        _check_rows(devices, rules, fail)
    _check_stacks(devices, fail)

    # check the supplies
    kinds = {device.kind for device in devices}
    needed = []
    if devices:
        needed += ["VPWR", "VGND"]
    if "n" in kinds:
        needed.append("VNB")
    if "p" in kinds:
        needed.append("VPB")
    for supply in needed:
        if supply not in port_names:
            raise fail(header_line, f".subckt {name} has no {supply} port; "
                                    f"{SUPPLY_REASONS[supply]}")

    # check for nets that join nothing
    _check_lone_nets(devices, port_names, fail)
    diffusion = {device.drain for device in devices} | {device.source for device in devices}
    for device in devices:
        if device.gate not in port_names and device.gate not in diffusion:
            raise fail(device.line, f"the gate of {device.name} is on {device.gate}, which is "
                                    f"floating: neither a port nor the drain or source of a device")

    # check for pass gates, then that a port or a gate reads every stage output
    _check_pass_devices(devices, fail)
    _check_stage_outputs(devices, port_names, header_line, name, fail)

    # give each port a direction
    gates = {device.gate for device in devices}
    ports = []
    for port_name in port_names:
        if port_name in SUPPLY_DIRECTIONS:
            direction = SUPPLY_DIRECTIONS[port_name]
        elif port_name in diffusion:
            direction = "output"
        elif port_name in gates:
            direction = "input"
        else:
            raise fail(header_line, f"port {port_name} of .subckt {name} touches no device")
        ports.append(Port(port_name, direction))

    return Circuit(name, ports, devices, path)


def _logical_lines(text: str, fail) -> list[tuple[int, str]]:
    """Non-empty lines without comments, continuations joined, each with its first line number."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("*"):
            continue
        line = re.split(r"[$;]", line, maxsplit=1)[0].strip()
        if not line:
            continue

        # join a continuation to the line above it
        if line.startswith("+"):
            if not lines:
                raise fail(number, "continuation line with no line above it to continue")
            first, previous = lines[-1]
            lines[-1] = (first, f"{previous} {line[1:].strip()}")
            continue
        lines.append((number, line))

    # write "key = value" as one field
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def _find_subckt(lines, fail):
    header_line = 0
    ends_line = 0
    name = ""
    port_names: list[str] = []
    body: list[tuple[int, list[str]]] = []

    for number, line in lines:
        fields = line.split()
        card = fields[0].lower()
        inside = header_line and not ends_line

        # skip everything outside the subckt
        if not inside:
            if card == ".subckt":
                if header_line:
                    raise fail(number, f"a second .subckt after {name} (line {header_line}); "
                                       f"the file must hold exactly one")
                header_line = number
                name, port_names = _header(number, fields, fail)
            elif card == ".ends":
                raise fail(number, ".ends without a .subckt above it")
            elif card in (".option", ".options"):
                _check_option(number, fields, fail)
            continue

        # sort the lines inside
        if card == ".subckt":
            raise fail(number, f".subckt inside .subckt {name} (line {header_line}); "
                               f"the file must hold exactly one")
        if card == ".ends":
            if len(fields) > 1 and fields[1] != name:
                raise fail(number, f".ends {fields[1]} does not close .subckt {name}")
            ends_line = number
        elif card == ".end":
            raise fail(header_line, f".subckt {name} has no .ends before .end on line {number}")
        elif card in IGNORED_CARDS:
            _check_option(number, fields, fail)
            continue
        elif card[0] in "xm":
            body.append((number, fields))
        else:
            raise fail(number, f"not a device line, comment or known card: {line!r}")

    if not header_line:
        raise fail(1, "no .subckt in the file")
    if not ends_line:
        raise fail(header_line, f".subckt {name} has no .ends")
    return header_line, name, port_names, body


def _check_option(number: int, fields: list[str], fail) -> None:
    """Values are read in um, so a scale other than 1e-6 would change every size."""
    for field in fields[1:]:
        key, _, value = field.partition("=")
        if key.lower() != "scale":
            continue
        try:
            scale = spice_number(value)
        except ValueError:
            raise fail(number, f"scale={value!r} is not a number") from None
        if abs(scale - 1e-6) > 1e-12:
            raise fail(number, f"scale={value} is not supported; W and L are read in um, "
                               f"as under scale=1e-6")


def _header(number: int, fields: list[str], fail) -> tuple[str, list[str]]:
    if len(fields) < 2:
        raise fail(number, ".subckt without a name")
    name, port_names = fields[1], fields[2:]
    problem = identifier_problem(name)
    if problem:
        raise fail(number, f"cell name {name!r} {problem}")

    # check each port name
    first_ports: dict[str, str] = {}
    for port_name in port_names:
        if "=" in port_name:
            raise fail(number, f"parameter {port_name} on the .subckt line is not supported")
        problem = identifier_problem(port_name)
        if problem:
            raise fail(number, f"port name {port_name!r} {problem}")
        first = first_ports.setdefault(port_name.lower(), port_name)
        if first == port_name and port_names.count(port_name) > 1:
            raise fail(number, f"port {port_name} is listed twice")
        if first != port_name:
            raise fail(number, f"ports {first} and {port_name} differ only in case; ngspice "
                               f"would join them, but the layout and Verilog would not")
    return name, port_names


def identifier_problem(name: str) -> str:
    """Why a name cannot be a LEF and Verilog identifier, or an empty string."""
    if not IDENTIFIER.fullmatch(name):
        return ("is not a legal LEF and Verilog identifier; it must match "
                "[A-Za-z_][A-Za-z0-9_]* in ASCII")
    if name in VERILOG_KEYWORDS:
        return "is a Verilog reserved word"
    return ""


def _check_nets(device: Device, spellings: dict[str, tuple[str, int]], fail) -> None:
    """Check the net names of one device against every spelling seen so far."""
    for net in (device.drain, device.gate, device.source, device.body):
        # a net may become a Verilog wire, and SPICE takes a net named 0 as ground
        problem = identifier_problem(net)
        if problem:
            raise fail(device.line, f"{device.name}: net name {net!r} {problem}")
        first, first_line = spellings.setdefault(net.lower(), (net, device.line))
        if first != net:
            raise fail(device.line, f"{device.name}: net {net} differs from net {first} "
                                    f"(line {first_line}) only in case; ngspice would join "
                                    f"them, but the layout and Verilog would not")

    # refuse shorted channels
    if device.drain == device.source:
        raise fail(device.line, f"{device.name}: drain and source are both on {device.drain}")
    if {device.drain, device.source} == set(RAILS):
        raise fail(device.line, f"{device.name} connects VPWR to VGND through its channel")


def _check_lone_nets(devices: list[Device], port_names: list[str], fail) -> None:
    """Refuse a net that is not a port and touches a single drain, gate or source."""
    touches: dict[str, list[tuple[Device, str]]] = {}
    for device in devices:
        for terminal, net in (("drain", device.drain), ("gate", device.gate),
                              ("source", device.source)):
            touches.setdefault(net, []).append((device, terminal))
    for net, found in touches.items():
        if len(found) == 1 and net not in port_names:
            device, terminal = found[0]
            raise fail(device.line, f"{device.name}: net {net} is not a port and no other "
                                    f"terminal touches it, so the {terminal} of {device.name} "
                                    f"connects to nothing; check the spelling of {net}")


def _check_pass_devices(devices: list[Device], fail) -> None:
    """Refuse a device whose channel joins two nets that each touch both an nfet and a pfet
    channel: in a static or DCVSL stage one end of every channel is a rail or a node inside
    one kind's stack, so such a device passes a signal, as a transmission gate does."""
    kinds: dict[str, set[str]] = {}
    for device in devices:
        for net in (device.drain, device.source):
            kinds.setdefault(net, set()).add(device.kind)
    mixed = {net for net, found in kinds.items() if found == {"n", "p"} and net not in RAILS}
    for device in devices:
        if device.drain in mixed and device.source in mixed:
            raise fail(device.line, f"{device.name} joins {device.drain} and {device.source} "
                                    f"through its channel, and both touch an nfet and a pfet: "
                                    f"a pass gate or transmission gate, which zone-knit does "
                                    f"not build yet")


def _check_stage_outputs(devices: list[Device], port_names: list[str], header_line: int,
                         name: str, fail) -> None:
    """Refuse a net that a pull-up and a pull-down both reach, unless a port or a gate reads it."""
    # walk each rail's channels, stopping at the other rail
    reached = {}
    for kind, rail in STACK_RAILS.items():
        graph = channels(devices, kind)
        graph.remove_nodes_from([other for other in RAILS if other != rail])
        reached[kind] = nx.node_connected_component(graph, rail) if rail in graph else set()

    readers = set(port_names) | {device.gate for device in devices}
    for device in devices:
        for net in (device.drain, device.source):
            if net in reached["n"] and net in reached["p"] and net not in readers:
                raise fail(device.line, f"net {net} is a stage output, reached by a pull-up "
                                        f"and a pull-down, but neither a port of .subckt "
                                        f"{name} (line {header_line}) nor the gate of a "
                                        f"device, so nothing reads it")


def finger_count(width: float, budget: float) -> int:
    """Fingers of a device after folding, counted on the grid as the folding stage does."""
    grid = GRID_NM / 1000
    return math.ceil(round(width / grid) / math.floor(budget / grid + 1e-6))


def _check_rows(devices: list[Device], rules: RuleTable, fail) -> None:
    template = make_template(rules)
    budgets = {"n": template.n_budget, "p": template.p_budget}
    totals = {"n": 0, "p": 0}
    for device in devices:
        fingers = finger_count(device.w, budgets[device.kind])
        totals[device.kind] += fingers
        if totals[device.kind] > MAX_ROW_FINGERS:
            kind_name = KIND_NAMES[device.kind]
            own = "its 1 finger brings" if fingers == 1 else f"its {fingers} fingers bring"
            raise fail(device.line, f"{device.name}: {own} the {kind_name} row to "
                                    f"{totals[device.kind]} fingers after folding, over the "
                                    f"limit of {MAX_ROW_FINGERS} per row")


def channels(devices: list[Device], kind: str) -> nx.MultiGraph:
    """The channels of one kind of device, an edge from drain to source each."""
    graph = nx.MultiGraph()
    for device in devices:
        if device.kind == kind:
            graph.add_edge(device.drain, device.source, device=device)
    return graph


def _check_stacks(devices: list[Device], fail) -> None:
    for kind, rail in STACK_RAILS.items():
        graph = channels(devices, kind)
        if rail not in graph:
            continue
        chain = deep_stack(graph, rail)
        if chain:
            last, end = chain[-1]
            names = " ".join(device.name for device, _ in chain)
            raise fail(last.line, f"{last.name}: {len(chain)} {KIND_NAMES[kind]}s in series "
                                  f"from {rail} to {end} ({names}), over the limit of "
                                  f"{MAX_STACK} per stack")


def deep_stack(graph: nx.MultiGraph, rail: str) -> list[tuple[Device, str]]:
    """A chain of MAX_STACK + 1 devices in series from the rail, as (device, far net) pairs.

    The search stops at that depth and never passes through a rail. Of the chains found, the
    one whose last device comes first in the file is returned, and none if there is none.
    """
    found: list[tuple[Device, str]] = []
    chain: list[tuple[Device, str]] = []
    visited = {rail}

    def walk(net: str) -> None:
        nonlocal found
        if len(chain) > MAX_STACK:
            if not found or chain[-1][0].line < found[-1][0].line:
                found = list(chain)
            return
        if chain and net in RAILS:
            return
        for neighbour, edges in graph.adj[net].items():
            if neighbour in visited:
                continue
            device = min((data["device"] for data in edges.values()),
                         key=lambda parallel: parallel.line)
            visited.add(neighbour)
            chain.append((device, neighbour))
            walk(neighbour)
            chain.pop()
            visited.discard(neighbour)

    walk(rail)
    return found


def _device(number: int, fields: list[str], rules: RuleTable, fail) -> Device:
    name = fields[0]

    # split the fields into nodes, model and parameters
    positional = []
    params: dict[str, str] = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            key = key.lower()
            if not key:
                raise fail(number, f"{name}: parameter {field!r} has no name")
            if key in params:
                raise fail(number, f"{name}: parameter {key} is given twice")
            params[key] = value
        elif params:
            raise fail(number, f"{name}: field {field!r} follows the parameters; "
                               f"expected {DEVICE_FIELDS}")
        else:
            positional.append(field)
    if len(positional) != 6:
        amount = "too few" if len(positional) < 6 else "too many"
        raise fail(number, f"{name}: {amount} fields before the parameters; "
                           f"expected {DEVICE_FIELDS}")
    _, drain, gate, source, body, model = positional

    # identify the model
    model = model.lower()
    if model in NFET_MODELS:
        kind = "n"
    elif model in PFET_MODELS:
        kind = "p"
    else:
        known = ", ".join(NFET_MODELS + PFET_MODELS)
        raise fail(number, f"{name}: unknown model {model}; expected one of {known}")

    # refuse fingers and multipliers
    for key in COUNT_KEYS:
        if key not in params:
            continue
        try:
            count = spice_number(params[key])
        except ValueError as error:
            raise fail(number, f"{name}: {key}={params[key]!r} is not a number ({error})") from None
        if count != 1:
            raise fail(number, f"{name}: {key}={params[key]} is not supported yet; give the "
                               f"whole width with nf=1 and m=1, because the folding stage "
                               f"takes whole widths")

    width = _length(number, name, "w", params, fail)
    length = _length(number, name, "l", params, fail)
    kind_name = KIND_NAMES[kind]

    # check L, W and the grid
    poly_width = rules["poly.1a"]
    if abs(length - poly_width) > TOLERANCE:
        raise fail(number, f"{name}: L = {length:g} um, but every device must have "
                           f"L = {poly_width:g} um (poly.1a){_unit_note('l', params)}")
    scope = "sc" if kind == "n" else "all"
    minimum = rules.rule("difftap.2", scope).value
    if width < minimum - TOLERANCE:
        raise fail(number, f"{name}: {kind_name} W = {width:g} um is under the minimum of "
                           f"{minimum:g} um (difftap.2){_unit_note('w', params)}")
    nanometres = width * 1000
    if abs(nanometres - round(nanometres)) > 1e-3 or round(nanometres) % GRID_NM:
        raise fail(number, f"{name}: W = {width:g} um is off the {GRID_NM} nm grid")
    width = round(nanometres) / 1000

    # check the body
    if body != BODY_NETS[kind]:
        raise fail(number, f"{name}: the {kind_name} body is on {body}, but every "
                           f"{kind_name} body must be on {BODY_NETS[kind]}")

    # name the nfet model by width, whichever name it came with
    model = device_model(kind, width, rules.rule("difftap.2", "all").value)

    return Device(name, kind, model, drain, gate, source, body, width, length, number)


def _length(number: int, name: str, key: str, params: dict[str, str], fail) -> float:
    if key not in params:
        raise fail(number, f"{name}: no {key}= parameter; expected {DEVICE_FIELDS}")
    try:
        return spice_number(params[key])
    except ValueError as error:
        raise fail(number, f"{name}: {key}={params[key]!r} is not a number ({error})") from None


def _unit_note(key: str, params: dict[str, str]) -> str:
    """Explain the unit when the value came with an exponent or a suffix."""
    text = params[key]
    if PLAIN_NUMBER.fullmatch(text):
        return ""
    return (f"; W and L are read in um, as in a netlist for .option scale=1e-6, so "
            f"{key}={text} is {spice_number(text):g} um")


def spice_number(text: str) -> float:
    """Read a SPICE number: mantissa, optional exponent, optional scale suffix.

    Letters after a known suffix are ignored, as SPICE ignores them (0.42um is 0.42u).
    """
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError("expected digits, an optional exponent and an optional suffix")
    digits, letters = match.groups()
    letters = letters.lower()

    # find the suffix
    scale = Decimal(1)
    if letters[:3] in LONG_SUFFIXES:
        scale = LONG_SUFFIXES[letters[:3]]
    elif letters:
        if letters[0] not in SUFFIXES:
            known = ", ".join(list(SUFFIXES) + list(LONG_SUFFIXES))
            raise ValueError(f"{letters[0]} is not a SPICE suffix; expected one of {known}")
        scale = SUFFIXES[letters[0]]

    # keep out values that a float cannot hold
    value = float(Decimal(digits) * scale)
    if not math.isfinite(value):
        raise ValueError("out of range")
    return value

