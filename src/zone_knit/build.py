"""Cell build"""

from __future__ import annotations

import tomllib
from pathlib import Path

from . import draw, fold, lef, netlist, order, place, route, verilog
from .cell import BuildError, write_file
from .rules import DEFAULT_PATH, load_rules
from .template import make_template


def cell_kind(spice: Path) -> str:
    """The kind named in the cell's TOML beside the schematic, if there is one."""
    toml = spice.with_suffix(".toml")
    if toml.exists():
        with open(toml, "rb") as handle:
            return tomllib.load(handle).get("kind", "logic")
    return "logic"


# orders tried in turn while routing fails: fewest breaks first, then routing weighed in
ORDER_WEIGHTS = (None, (3, 2, 1), (1, 1, 1))


def place_and_route(circuit, fingers, template, rules, log):
    """The first gate order, from the fewest breaks on, that the router can finish."""
    failures = []
    for weights in ORDER_WEIGHTS:
        # the placer draws one pad level, so no column mixes an n and a p gate yet
        columns = order.order_columns(fingers, split_width=None, weights=weights, log=log)
        placement = place.place(circuit, columns, template, rules)
        log(f"  place: {placement.width:.2f} x {placement.height:.2f} um")
        try:
            return placement, route.route(placement, circuit, rules, log=log)
        except route.RouteError as error:
            log(f"  route: {error}; trying an order that weighs routing against breaks")
            failures.append(str(error))
    raise BuildError(f"{circuit.path}: {failures[-1]}, and no other order routes")


def build_cell(spice: str | Path, out: str | Path = "build", rules_path: str | Path = DEFAULT_PATH,
               log=print) -> dict[str, Path]:
    spice = Path(spice)
    out = Path(out)
    rules = load_rules(rules_path)
    template = make_template(rules)
    circuit = netlist.read_netlist(spice, rules)
    log(f"{circuit.name}: {len(circuit.devices)} devices from {spice}")

    if cell_kind(spice) == "tap":
        placement = place.place_tap(circuit, template, rules)
        log(f"  place: {placement.width:.2f} x {placement.height:.2f} um")
        wires = route.route(placement, circuit, rules, log=log)
    else:
        fingers = fold.fold(circuit, template)
        log(f"  fold: {len(fingers)} fingers")
        placement, wires = place_and_route(circuit, fingers, template, rules, log)

    paths = {
        "gds": out / "gds" / f"{circuit.name}.gds",
        "lef": out / "lef" / f"{circuit.name}.lef",
        "verilog": out / "verilog" / f"{circuit.name}.v",
    }
    cell = draw.layout(circuit, placement, wires)
    lef_text = lef.write_lef(circuit, placement, wires, source=spice)
    verilog_text = verilog.write_verilog(circuit, source=spice)
    draw.write_gds(cell, paths["gds"])
    write_file(paths["lef"], lef_text)
    write_file(paths["verilog"], verilog_text)
    log(f"  wrote {', '.join(str(path) for path in paths.values())}")
    return paths
