"""Characterisation timing"""

import resource
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "tests")]

from library import extract_cells  # noqa: E402
from zone_knit.build import cell_kind, load_cell_list  # noqa: E402
from zone_knit.characterise import characterise_cell, load_corners  # noqa: E402
from zone_knit.spice import corner_lines, ports_of, run_ngspice  # noqa: E402

RULES = ROOT / "rules" / "sky130.rules"
REFERENCE_REPEATS = 3
GOAL_SECONDS = 20.0
# the FO4 reference: input ramp, window and largest step
REFERENCE_RAMP_NS = 0.05
REFERENCE_STOP_NS = 1.5
REFERENCE_STEP_PS = 4.0


def cpu_seconds() -> float:
    """Processor time of this process and of every child it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def timed(action):
    started_cpu, started_wall = cpu_seconds(), time.perf_counter()
    result = action()
    return result, cpu_seconds() - started_cpu, time.perf_counter() - started_wall


def fo4_deck(netlist: Path, corner) -> str:
    """INV_X1 driven by INV_X1 and loaded by four more, one transient."""
    ports = ports_of(netlist)

    def instance(name: str, a: str, y: str) -> str:
        nodes = {"A": a, "Y": y, "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
        return f"{name} {' '.join(nodes[port] for port in ports)} INV_X1"

    vdd = corner.vdd
    return "\n".join([
        "* INV_X1 FO4 transient",
        *corner_lines(corner.process),
        f".temp {corner.temp:g}",
        f'.include "{netlist}"',
        f"vsupply vpwr 0 {vdd:g}",
        f"vin in 0 pulse(0 {vdd:g} 0.05n {REFERENCE_RAMP_NS}n {REFERENCE_RAMP_NS}n 1u 2u)",
        instance("xshape", "in", "a"),
        instance("xdut", "a", "y"),
        *(instance(f"xload{number}", "y", f"out{number}") for number in range(4)),
        f".tran {REFERENCE_STEP_PS / 10:g}p {REFERENCE_STOP_NS}n 0 {REFERENCE_STEP_PS:g}p",
        f".meas tran delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
        ".end"]) + "\n"


def main() -> int:
    corners = load_corners(ROOT / "signoff" / "zone_knit.limits.toml")
    typical = next(corner for corner in corners if corner.process == "tt")
    cells = [name for name in load_cell_list(ROOT / "signoff" / "cells.toml")
             if cell_kind(ROOT / "cells" / f"{name}.spice") not in ("tap", "fill")]

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        print(f"drawing and extracting {', '.join(cells)}")
        netlists = extract_cells(cells, folder / "project", log=lambda text: None)

        # time the FO4 reference, least of a few runs
        deck = fo4_deck(netlists["INV_X1"], typical)
        spent = []
        for repeat in range(REFERENCE_REPEATS):
            measures, cpu, wall = timed(lambda: run_ngspice(deck, folder / f"fo4_{repeat}"))
            spent.append((cpu, wall))
        reference_cpu, reference_wall = min(spent)
        print(f"FO4 transient of INV_X1 at {typical.name}: delay "
              f"{measures['delay'] * 1e12:.1f} ps, {reference_cpu:.3f} s of one core "
              f"({reference_wall:.3f} s wall), least of {REFERENCE_REPEATS}")

        # time each cell at each corner, one process and one ngspice at a time
        print(f"\n{'cell':12s} {'corner':14s} {'transients':>10s} {'cpu s':>8s} {'wall s':>8s} "
              f"{'x FO4':>7s}")
        totals = {}
        for name in cells:
            for corner in corners:
                work = folder / "char" / name / corner.name
                data, cpu, wall = timed(lambda: characterise_cell(
                    ROOT / "cells" / f"{name}.spice", netlists[name], corner, work, RULES))
                runs = (work / "deck.sp").read_text().count("\ntran ")
                totals[name] = totals.get(name, 0.0) + cpu
                print(f"{name:12s} {corner.name:14s} {runs:10d} {cpu:8.2f} {wall:8.2f} "
                      f"{cpu / reference_cpu:7.1f}")

    # compare each cell's corners with the goal
    print(f"\nseconds of one core a cell over {len(corners)} corners; goal {GOAL_SECONDS:.0f} s")
    for name, total in totals.items():
        verdict = "within" if total < GOAL_SECONDS else "over"
        print(f"  {name:12s} {total:7.2f} s  ({verdict} the goal)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
