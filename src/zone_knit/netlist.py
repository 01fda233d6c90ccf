"""Netlist reader"""

from __future__ import annotations

import re
from pathlib import Path

from .cell import NFET_MODELS, PFET_MODELS, BuildError, Circuit, Device, Port, device_model
from .rules import RuleTable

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

# dot-cards that may sit inside the subckt without meaning anything to the cell
IGNORED_CARDS = (".option", ".options", ".include", ".inc")
COUNT_KEYS = ("nf", "m", "mult")
DEVICE_FIELDS = "NAME DRAIN GATE SOURCE BODY MODEL w=W l=L"

LENGTH = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:([eE][+-]?\d+)|([uU]))?")
COUNT = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def read_netlist(path: str | Path, rules: RuleTable) -> Circuit:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BuildError(f"{path}: cannot read the netlist ({error.strerror})") from None
    return parse_netlist(text, path, rules)


def parse_netlist(text: str, path: str | Path, rules: RuleTable) -> Circuit:
    path = str(path)

    def fail(line: int, reason: str) -> BuildError:
        return BuildError(f"{path}:{line}: {reason}")

    lines = _logical_lines(text, fail)
    header_line, name, port_names, body = _find_subckt(lines, fail)

    # read every device line
    devices = []
    first_lines: dict[str, int] = {}
    for number, fields in body:
        device = _device(number, fields, rules, fail)
        if device.name in first_lines:
            raise fail(number, f"device {device.name} repeats line {first_lines[device.name]}")
        first_lines[device.name] = number
        devices.append(device)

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

    # check for floating gates
    diffusion = {device.drain for device in devices} | {device.source for device in devices}
    for device in devices:
        if device.gate not in port_names and device.gate not in diffusion:
            raise fail(device.line, f"the gate of {device.name} is on {device.gate}, which is "
                                    f"floating: neither a port nor the drain or source of a device")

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


def _header(number: int, fields: list[str], fail) -> tuple[str, list[str]]:
    if len(fields) < 2:
        raise fail(number, ".subckt without a name")
    name, port_names = fields[1], fields[2:]
    for port_name in port_names:
        if "=" in port_name:
            raise fail(number, f"parameter {port_name} on the .subckt line is not supported")
        if port_names.count(port_name) > 1:
            raise fail(number, f"port {port_name} is listed twice")
    return name, port_names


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
        if not COUNT.fullmatch(params[key]):
            raise fail(number, f"{name}: {key}={params[key]!r} is not a number")
        if float(params[key]) != 1:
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
                           f"L = {poly_width:g} um (poly.1a)")
    scope = "sc" if kind == "n" else "all"
    minimum = rules.rule("difftap.2", scope).value
    if width < minimum - TOLERANCE:
        raise fail(number, f"{name}: {kind_name} W = {width:g} um is under the minimum of "
                           f"{minimum:g} um (difftap.2)")
    nanometres = width * 1000
    if abs(nanometres - round(nanometres)) > 1e-3 or round(nanometres) % GRID_NM:
        raise fail(number, f"{name}: W = {width:g} um is off the {GRID_NM} nm grid")

    # check the body
    if body != BODY_NETS[kind]:
        raise fail(number, f"{name}: the {kind_name} body is on {body}, but every "
                           f"{kind_name} body must be on {BODY_NETS[kind]}")

    # name the nfet model by width, whichever name it came with
    model = device_model(kind, width, rules.rule("difftap.2", "all").value)

    return Device(name, kind, model, drain, gate, source, body, width, length, number)


def _length(number: int, name: str, key: str, params: dict[str, str], fail) -> float:
    """A width or length in um: plain or with a u suffix in um, with an exponent in metres."""
    if key not in params:
        raise fail(number, f"{name}: no {key}= parameter; expected {DEVICE_FIELDS}")
    text = params[key]
    match = LENGTH.fullmatch(text)
    if not match:
        raise fail(number, f"{name}: {key}={text!r} is not a number")
    mantissa, exponent, _ = match.groups()
    if exponent:
        return round(float(mantissa + exponent) * 1e6, 6)
    return round(float(mantissa), 6)

