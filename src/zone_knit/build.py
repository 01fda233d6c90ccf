"""Cell build"""

from __future__ import annotations

import tomllib
from pathlib import Path

from . import draw, fold, lef, liberty, netlist, order, place, route, verilog
from .cell import BuildError, write_file
from .rules import load_rules
from .sizing import CellSpec, load_cell
from .template import make_template


# the library's cells, read by the Makefile, the sign-off, the characteriser and the block
CELL_LIST = "signoff/cells.toml"


def load_cell_list(path: str | Path = CELL_LIST) -> list[str]:
    try:
        with open(path, "rb") as handle:
            return list(tomllib.load(handle)["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BuildError(f"{path}: no cell list [library] cells ({error})") from None


def cell_spec(spice: Path) -> CellSpec | None:
    """The cell's description beside the schematic (NAME.toml), read and checked as the
    sizer reads it; None where there is none."""
    toml = spice.with_suffix(".toml")
    return load_cell(toml) if toml.exists() else None


def cell_kind(spice: Path) -> str:
    spec = cell_spec(spice)
    return spec.kind if spec else "logic"


# orders tried in turn while routing fails: fewest breaks first, then routing weighed in;
# each order is tried as found and then read from the other end
ORDER_WEIGHTS = (None, (3, 2, 1), (1, 1, 1))


def place_and_route(circuit, fingers, template, rules, log):
    """The first gate order, from the fewest breaks on, that the router can finish."""
    failures = []
    for weights in ORDER_WEIGHTS:
        # the placer draws one pad level, so no column mixes an n and a p gate yet
        found = order.order_columns(fingers, split_width=None, weights=weights, log=log)
        for columns, how in ((found, "as found"), (order.mirrored(found), "mirrored")):
            placement = place.place(circuit, columns, template, rules)
            log(f"  place: {placement.width:.2f} x {placement.height:.2f} um, order {how}")
            try:
                return placement, route.route(placement, circuit, rules, log=log)
            except route.RouteError as error:
                following = ("the same order mirrored" if how == "as found" else
                             "an order that weighs routing against breaks")
                log(f"  route: {error}; trying {following}")
                failures.append(error)
    raise BuildError(f"{failures[-1]}, and no other order routes", failures[-1].nets)


def subckt_line(spice: Path) -> int:
    for number, line in enumerate(spice.read_text().splitlines(), 1):
        if line.strip().lower().startswith(".subckt"):
            return number
    return 1


def view_paths(out: Path, name: str) -> dict[str, Path]:
    return {"gds": out / "gds" / f"{name}.gds",
            "lef": out / "lef" / f"{name}.lef",
            "verilog": out / "verilog" / f"{name}.v"}


def remove_views(spice: Path, out: Path) -> None:
    """Delete the views a netlist's cell had, named by its .subckt line or else its file."""
    names = {spice.stem}
    try:
        for line in spice.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1])
    except OSError:
        pass
    for name in names:
        for path in view_paths(out, name).values():
            path.unlink(missing_ok=True)


def build_cell(spice: str | Path, out: str | Path = "build",
               rules_path: str | Path | None = None, log=print) -> dict[str, Path]:
    """Draw one cell and write its views; a cell that fails leaves none of its views behind."""
    spice = Path(spice)
    out = Path(out)
    rules = load_rules(rules_path)
    template = make_template(rules)
    remove_views(spice, out)
    circuit = netlist.read_netlist(spice, rules)
    spec = cell_spec(spice)
    log(f"{circuit.name}: {len(circuit.devices)} devices from {spice}")
    paths = view_paths(out, circuit.name)
    try:
        return draw_views(spice, spec, circuit, rules, template, paths, log)
    except BuildError as error:
        for path in paths.values():
            path.unlink(missing_ok=True)
        message = str(error)
        if not message.startswith(str(spice)):
            line = circuit.first_line(*error.nets)
            message = f"{spice}:{line}: {message}" if line else f"{spice}: {message}"
        raise BuildError(message, error.nets) from None


def draw_views(spice: Path, spec: CellSpec | None, circuit, rules, template, paths,
               log) -> dict[str, Path]:
    kind = spec.kind if spec else "logic"
    if not circuit.devices and kind not in ("tap", "fill"):
        raise BuildError(f"{spice}:{subckt_line(spice)}: .subckt {circuit.name} has no devices; "
                         f"only a cell whose {spice.with_suffix('.toml').name} names kind = "
                         f"\"tap\" or \"fill\" may have none")
    # read the delays, and warn of a cell that the Liberty does not hold yet
    timing, note = liberty.specify_delays(circuit.name)
    if note and not timing:
        log(f"  warning: {note}")
    verilog_text = verilog.write_verilog(circuit, source=spice, timing=timing, note=note)

    if kind in ("tap", "fill"):
        # a fill's description keeps its width in sites as its drive
        placement = (place.place_tap(circuit, template, rules) if kind == "tap" else
                     place.place_fill(circuit, template, rules, spec.drive))
        log(f"  place: {placement.width:.2f} x {placement.height:.2f} um")
        wires = route.route(placement, circuit, rules, log=log)
    else:
        fingers = fold.fold(circuit, template)
        log(f"  fold: {len(fingers)} fingers")
        placement, wires = place_and_route(circuit, fingers, template, rules, log)

    cell = draw.layout(circuit, placement, wires)
    lef_text = lef.write_lef(circuit, placement, wires, source=spice, kind=kind)
    draw.write_gds(cell, paths["gds"])
    write_file(paths["lef"], lef_text)
    write_file(paths["verilog"], verilog_text)
    log(f"  wrote {', '.join(str(path) for path in paths.values())}")
    return paths
