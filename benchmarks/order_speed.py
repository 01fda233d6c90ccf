"""Build and oracle timing"""

import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "tests")]

from oracle import least_breaks  # noqa: E402
from zone_knit.build import build_cell  # noqa: E402
from zone_knit.fold import fold  # noqa: E402
from zone_knit.netlist import read_netlist  # noqa: E402
from zone_knit.rules import load_rules  # noqa: E402
from zone_knit.template import make_template  # noqa: E402

TABLE = ROOT / "rules" / "sky130.rules"
CELLS = [ROOT / "cells" / "AOI21_X1.spice", ROOT / "tests" / "cases" / "order" / "NAND5.spice"]
REPEATS = 3
GOAL_SECONDS = 1.0


def cpu_seconds(action) -> float:
    """The least processor time of a few runs, so that one slow run does not count."""
    spent = []
    for _ in range(REPEATS):
        started = time.process_time()
        action()
        spent.append(time.process_time() - started)
    return min(spent)


def main() -> int:
    rules = load_rules(TABLE)
    template = make_template(rules)
    print(f"seconds of one core, least of {REPEATS} runs; goal {GOAL_SECONDS:.1f} s a cell")

    # time the builds
    with tempfile.TemporaryDirectory() as out:
        for netlist in CELLS:
            seconds = cpu_seconds(lambda: build_cell(netlist, out, TABLE, log=lambda text: None))
            verdict = "within" if seconds < GOAL_SECONDS else "over"
            print(f"  zone-knit build {netlist.stem:10s} {seconds:6.3f} s  ({verdict} the goal)")

    # time the oracle on the largest row of the cases
    largest = []
    for netlist in CELLS:
        fingers = fold(read_netlist(netlist, rules), template)
        for row in ("n", "p"):
            members = [finger for finger in fingers if finger.kind == row]
            if len(members) > len(largest):
                largest, where = members, f"{netlist.stem} {row} row"
    seconds = cpu_seconds(lambda: least_breaks(largest))
    print(f"  oracle on the {where}, {len(largest)} fingers: {seconds:6.3f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
