"""Tap distance check"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zone_knit.build import load_cell_list
from zone_knit.cell import BuildError
from zone_knit.lef import lef_macros

ROOT = Path(__file__).resolve().parents[1]
LIMIT_UM = 15.0
TAP_CLASS = "WELLTAP"
FILL_CLASS = "SPACER"


class DistanceError(Exception):
    pass


@dataclass
class Placed:
    name: str
    master: str
    left: float
    bottom: float
    right: float
    top: float


def read_macros(paths):
    """Size and class of every MACRO in the LEF files, in um."""
    if not paths:
        raise DistanceError("no LEF file given")
    macros = {}
    for path in paths:
        try:
            macros.update(lef_macros(path))
        except BuildError as error:
            raise DistanceError(str(error)) from None
    return macros


def read_placement(path, macros):
    """Boxes of the placed components of a DEF, in um."""
    try:
        text = re.sub(r"#.*", "", Path(path).read_text(errors="replace"))
    except OSError as error:
        raise DistanceError(f"cannot read {path}: {error.strerror}") from error
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not units or not section or not re.search(r"^\s*END\s+DESIGN", text, re.M):
        raise DistanceError(f"{path} is not a whole DEF: no UNITS, COMPONENTS or END DESIGN")
    scale = int(units[1])

    placed = []
    entries = [entry for entry in section[2].split(";") if entry.strip()]
    if len(entries) != int(section[1]):
        raise DistanceError(f"{path}: COMPONENTS says {section[1]} and lists {len(entries)}")
    for entry in entries:
        head = re.match(r"\s*-\s+(\S+)\s+(\S+)", entry)
        where = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", entry)
        if not head:
            raise DistanceError(f"{path}: unreadable component {entry.strip()[:60]}")
        name, master = head[1], head[2]
        if not where:
            raise DistanceError(f"{path}: {name} has no readable PLACED or FIXED point")
        if master not in macros:
            raise DistanceError(f"{path}: {name} is a {master}, which no LEF holds")
        macro = macros[master]
        width, height = (macro.height, macro.width) if where[3] in ("E", "W", "FE", "FW") else (macro.width, macro.height)
        left, bottom = int(where[1]) / scale, int(where[2]) / scale
        placed.append(Placed(name, master, left, bottom, left + width, bottom + height))
    return placed


def farthest(left, right, taps):
    """Largest distance from a point of [left, right] to the nearest of the tap spans."""
    def nearest(x):
        return min(max(0.0, start - x, x - end) for start, end in taps)

    points = [left, right]
    ordered = sorted(taps)
    for (_, end), (start, _) in zip(ordered, ordered[1:]):
        middle = (end + start) / 2
        if left < middle < right:
            points.append(middle)
    return max(nearest(x) for x in points)


def worst_distance(placed, macros):
    """(distance in um, instance, master) of the cell farthest from a tap in its own row."""
    rows = {}
    for one in placed:
        rows.setdefault(round(one.bottom, 4), []).append(one)

    worst = None
    for bottom, members in sorted(rows.items()):
        taps = [(one.left, one.right) for one in members if TAP_CLASS in macros[one.master].kind]
        for one in members:
            kind = macros[one.master].kind
            if TAP_CLASS in kind or FILL_CLASS in kind:
                continue
            if not taps:
                raise DistanceError(f"the row at y = {bottom} um has {one.name} and no tap")
            distance = farthest(one.left, one.right, taps)
            if worst is None or distance > worst[0]:
                worst = (distance, one.name, one.master)
    if worst is None:
        raise DistanceError("no cell other than taps and fill is placed")
    return worst


def library_lefs(folder=ROOT / "build" / "lef"):
    """The LEF of every cell of signoff/cells.toml in a folder."""
    return [folder / f"{name}.lef" for name in load_cell_list(ROOT / "signoff" / "cells.toml")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", type=Path, nargs="?", default=ROOT / "build" / "block" / "block.def")
    parser.add_argument("--lef", type=Path, nargs="+", help="cell LEF files (default: build/lef of the library)")
    parser.add_argument("--limit", type=float, default=LIMIT_UM)
    arguments = parser.parse_args(argv)

    try:
        macros = read_macros(arguments.lef or library_lefs())
        placed = read_placement(arguments.def_path, macros)
        distance, name, master = worst_distance(placed, macros)
    except (DistanceError, OSError) as error:
        print(f"tap_distance.py: {error}", file=sys.stderr)
        return 1

    # judge against LU.2 and LU.3: diffusion within 15 um of a tap
    verdict = "pass" if distance <= arguments.limit else "fail"
    print(f"{arguments.def_path}: {len(placed)} instances; farthest from a tap in its row: "
          f"{name} ({master}) at {distance:.3f} um, limit {arguments.limit:g} um: {verdict}")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
