"""Shared cell data"""

from __future__ import annotations

from dataclasses import dataclass, field

SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")

# models the reader accepts, by device kind
NFET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8")
PFET_MODELS = ("sky130_fd_pr__pfet_01v8",)


class BuildError(Exception):
    """A cell that cannot be built; the message names the file, line and reason."""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # input, output, power, ground, nwell, pwell


@dataclass
class Device:
    name: str
    kind: str  # "n" or "p"
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float  # um
    l: float  # um
    line: int = 0


@dataclass
class Circuit:
    name: str
    ports: list[Port]
    devices: list[Device]
    path: str = ""

    def port(self, name: str) -> Port:
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(name)

    @property
    def port_names(self) -> list[str]:
        return [port.name for port in self.ports]

    @property
    def signal_ports(self) -> list[Port]:
        return [port for port in self.ports if port.name not in SUPPLY_PORTS]

    def nets(self) -> set[str]:
        found = set(self.port_names)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found


@dataclass
class Finger:
    """One drawn finger of a device; left and right are its diffusion nets."""

    device: str
    kind: str
    gate: str
    left: str
    right: str
    w: float
    index: int = 0

    def flipped(self) -> "Finger":
        return Finger(self.device, self.kind, self.gate, self.right, self.left, self.w, self.index)


@dataclass
class Column:
    """One gate column: at most one n finger and one p finger."""

    n: Finger | None = None
    p: Finger | None = None

    @property
    def shared_gate(self) -> bool:
        return self.n is not None and self.p is not None and self.n.gate == self.p.gate


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def __post_init__(self):
        self.x0, self.y0, self.x1, self.y1 = (round(value, 4) for value in
                                              (self.x0, self.y0, self.x1, self.y1))
        if self.x0 > self.x1:
            self.x0, self.x1 = self.x1, self.x0
        if self.y0 > self.y1:
            self.y0, self.y1 = self.y1, self.y0

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    def grown(self, margin: float) -> "Rect":
        return Rect(self.layer, self.x0 - margin, self.y0 - margin,
                    self.x1 + margin, self.y1 + margin, self.net)

    def overlaps(self, other: "Rect") -> bool:
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def distance(self, other: "Rect") -> float:
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return (dx * dx + dy * dy) ** 0.5


@dataclass
class Placement:
    """Drawn geometry before routing, in um, origin at the lower left corner."""

    name: str
    width: float
    height: float
    shapes: list[Rect] = field(default_factory=list)
    # terminals: net -> shapes on li1 that a route may connect to
    terminals: dict[str, list[Rect]] = field(default_factory=dict)
    columns: list[Column] = field(default_factory=list)


@dataclass
class Route:
    """Wires added by the router, and the pin shape of each signal port."""

    shapes: list[Rect] = field(default_factory=list)
    pins: dict[str, list[Rect]] = field(default_factory=dict)
    access: dict[str, tuple[float, float]] = field(default_factory=dict)
