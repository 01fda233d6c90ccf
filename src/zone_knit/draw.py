"""GDS writer"""

from __future__ import annotations

import datetime
import os
from collections import defaultdict
from pathlib import Path

import gdstk

from .cell import Circuit, Placement, Rect, Route
from .template import HEIGHT, LAYERS, WELL_EDGE

# a fixed stamp keeps rebuilds byte-identical
TIMESTAMP = datetime.datetime(2000, 1, 1)
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "li1", "mcon", "met1",
         "areaid.sc", "boundary")


def merged(rects: list[Rect], layer: tuple[int, int]) -> list[gdstk.Polygon]:
    polygons = [gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)) for rect in rects]
    result = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=layer[0],
                           datatype=layer[1])
    return sorted(result, key=lambda polygon: tuple(polygon.bounding_box()[0]) + (polygon.area(),))


def layout(circuit: Circuit, placement: Placement, route: Route) -> gdstk.Cell:
    cell = gdstk.Cell(placement.name)
    by_layer: dict[str, list[Rect]] = defaultdict(list)
    for rect in placement.shapes + route.shapes:
        if rect.layer in LAYERS:
            by_layer[rect.layer].append(rect)
    for name in DRAWN:
        if by_layer[name]:
            cell.add(*merged(by_layer[name], LAYERS[name]))

    # signal pins on li1, with the label at the access point
    for net in sorted(route.pins):
        cell.add(*merged(route.pins[net], LAYERS["li1.pin"]))
        x, y = route.access[net]
        layer, texttype = LAYERS["li1.label"]
        cell.add(gdstk.Label(net, (x, y), layer=layer, texttype=texttype))

    # rails and bodies
    width = placement.width
    for rect in route.shapes:
        if rect.layer == "met1" and rect.net in ("VPWR", "VGND") and rect.x1 - rect.x0 >= width:
            cell.add(*merged([rect], LAYERS["met1.pin"]))
            layer, texttype = LAYERS["met1.label"]
            cell.add(gdstk.Label(rect.net, (width / 2, (rect.y0 + rect.y1) / 2),
                                 layer=layer, texttype=texttype))
    ports = set(circuit.port_names)
    if "VPB" in ports:
        layer, texttype = LAYERS["nwell.label"]
        cell.add(gdstk.Label("VPB", (width / 2, (WELL_EDGE + HEIGHT) / 2),
                             layer=layer, texttype=texttype))
    if "VNB" in ports:
        layer, texttype = LAYERS["pwell.label"]
        cell.add(gdstk.Label("VNB", (width / 2, WELL_EDGE / 2), layer=layer,
                             texttype=texttype))
    return cell


def write_gds(cell: gdstk.Cell, path: str | Path) -> None:
    """Write through a temporary name, so a failed build leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("zone_knit", unit=1e-6, precision=1e-9)
    library.add(cell)
    partial = path.with_name(path.name + ".partial")
    library.write_gds(str(partial), timestamp=TIMESTAMP)
    os.replace(partial, path)
