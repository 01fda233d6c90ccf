"""LEF abstract"""

from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .cell import BuildError, Circuit, Placement, Rect, Route
from .spice import number as finite_number
from .template import HEIGHT, SITE_NAME, SITE_WIDTH, WELL_EDGE

LEF_LAYERS = ("li1", "met1")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "power": "INOUT", "ground": "INOUT",
              "nwell": "INOUT", "pwell": "INOUT"}
USES = {"input": "SIGNAL", "output": "SIGNAL", "power": "POWER", "ground": "GROUND",
        "nwell": "POWER", "pwell": "GROUND"}


def number(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rect_line(rect: Rect) -> str:
    return (f"        RECT {number(rect.x0)} {number(rect.y0)} "
            f"{number(rect.x1)} {number(rect.y1)} ;")


def outlines(rects: list[tuple]) -> list[list[tuple[float, float]]]:
    """Merged outlines of a net's rectangles on one layer, in a fixed order."""
    polygons = [gdstk.rectangle(rect[:2], rect[2:]) for rect in rects]
    merged = gdstk.boolean(polygons, [], "or", precision=1e-4)
    result = []
    for polygon in merged:
        points = [(round(x, 3), round(y, 3)) for x, y in polygon.points]
        start = points.index(min(points))
        result.append(points[start:] + points[:start])
    return sorted(result)


def shape_lines(rects: list[tuple]) -> list[str]:
    lines = []
    for points in outlines(rects):
        xs = sorted({x for x, _ in points})
        ys = sorted({y for _, y in points})
        if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
            lines.append(rect_line(Rect("", xs[0], ys[0], xs[1], ys[1])))
        else:
            coordinates = " ".join(f"{number(x)} {number(y)}" for x, y in points)
            lines.append(f"        POLYGON {coordinates} ;")
    return lines


# LEF classes of the cell kinds; OpenROAD's tapcell and filler placement look for these
CLASSES = {"logic": "CORE", "dcvsl": "CORE", "tie": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def write_lef(circuit: Circuit, placement: Placement, route: Route, source="",
              kind: str = "logic") -> str:
    width, height = placement.width, placement.height
    by_net: dict[str, dict[str, set]] = defaultdict(lambda: defaultdict(set))
    for rect in placement.shapes + route.shapes:
        if rect.layer in LEF_LAYERS and rect.net and "#" not in rect.net:
            by_net[rect.net][rect.layer].add((rect.x0, rect.y0, rect.x1, rect.y1))

    lines = [
        f"# {circuit.name}, written by zone-knit build from {source or 'its schematic'}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {circuit.name}",
        f"  CLASS {CLASSES[kind]} ;",
        f"  FOREIGN {circuit.name} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    ports = set(circuit.port_names)
    for port in circuit.ports:
        lines += [f"  PIN {port.name}",
                  f"    DIRECTION {DIRECTIONS[port.direction]} ;",
                  f"    USE {USES[port.direction]} ;"]
        if port.direction in ("power", "ground"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        if port.direction == "nwell":
            lines += ["      LAYER nwell ;",
                      rect_line(Rect("nwell", 0, WELL_EDGE, width, height))]
        elif port.direction == "pwell":
            lines += ["      LAYER pwell ;",
                      rect_line(Rect("pwell", 0, 0, width, WELL_EDGE))]
        for layer in LEF_LAYERS:
            rects = sorted(by_net[port.name][layer])
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += shape_lines(rects)
        lines += ["    END", f"  END {port.name}"]

    # every other li1 and met1 shape
    inner = [net for net in sorted(by_net) if net not in ports]
    if inner:
        lines.append("  OBS")
        for layer in LEF_LAYERS:
            rects = sorted(rect for net in inner for rect in by_net[net][layer])
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += shape_lines(rects)
        lines.append("  END")
    lines += [f"END {circuit.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_lines() -> list[str]:
    """The row site, for the site LEF and the technology LEF."""
    return [f"SITE {SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {number(SITE_WIDTH)} BY {number(HEIGHT)} ;", f"END {SITE_NAME}", ""]


def site_lef() -> str:
    return "\n".join(["# zk_site, written by zone-knit site", "VERSION 5.8 ;", *site_lines(),
                      "END LIBRARY", ""])


@dataclass(frozen=True)
class Abstract:
    """A macro's SIZE in um and its CLASS words, or None where it states no CLASS."""

    name: str
    width: float
    height: float
    kind: str | None


def macro_bodies(path: Path) -> list[tuple[str, str]]:
    """Name and text of every MACRO of a LEF, in file order."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BuildError(f"{path}: cannot read ({error.strerror})") from None
    bodies = []
    for head in re.finditer(r"^[ \t]*MACRO[ \t]+(\S+)[ \t]*$", text, re.M):
        name = head.group(1)
        end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$", re.M).search(text, head.end())
        if end is None:
            raise BuildError(f"{path}: MACRO {name} has no END {name}")
        bodies.append((name, text[head.end():end.start()]))
    if not bodies:
        raise BuildError(f"{path}: no MACRO")
    return bodies


def read_abstract(path: Path, name: str, body: str, need_class: bool = True) -> Abstract:
    """SIZE and CLASS of one macro body."""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if size is None:
        raise BuildError(f"{path}: MACRO {name} has no SIZE line")
    where = f"{path}: MACRO {name} has an unreadable SIZE {size.group(1)} BY {size.group(2)}"
    width, height = (finite_number(text, where) for text in size.groups())
    if width <= 0 or height <= 0:
        raise BuildError(f"{path}: MACRO {name} has a SIZE {size.group(1)} BY {size.group(2)}, "
                         "which is not positive")

    # take CLASS from ahead of the pins, since a PORT may state a CLASS of its own
    header = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
    kind = re.search(r"^\s*CLASS\s+([^;]+);", header, re.M)
    if kind is None and need_class:
        raise BuildError(f"{path}: MACRO {name} has no CLASS line")
    return Abstract(name, width, height, " ".join(kind.group(1).split()) if kind else None)


def lef_macros(path: Path) -> dict[str, Abstract]:
    """SIZE and CLASS of every MACRO of a LEF, each of which must state both."""
    return {name: read_abstract(path, name, body) for name, body in macro_bodies(path)}


def lef_size(path: Path, macro: str | None = None) -> tuple[float, float]:
    """Width and height from the SIZE of a LEF's first macro, or of the one named."""
    bodies = macro_bodies(path)
    if macro:
        bodies = [(name, body) for name, body in bodies if name == macro]
        if not bodies:
            raise BuildError(f"{path}: no MACRO {macro}")
    abstract = read_abstract(path, *bodies[0], need_class=False)
    return abstract.width, abstract.height
