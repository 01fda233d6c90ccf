"""Diffusion breaks and finger widths in the drawn cells"""

from collections import Counter
from pathlib import Path

import pytest

from zone_knit.build import build_cell
from zone_knit.cell import SUPPLY_PORTS
from zone_knit.fold import fold
from zone_knit.netlist import read_netlist
from zone_knit.rules import load_rules
from zone_knit.template import make_template

from library import library_cells
from layout_probe import diffusion_pieces, transistors, width_signature
from oracle import least_breaks

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules" / "sky130.rules"
PENDING = ROOT / "signoff" / "pending"
MISS_KEY = "plan:breaks:"


NETLISTS = ([ROOT / "cells" / f"{name}.spice" for name in library_cells()]
            + sorted((ROOT / "tests" / "cases" / "order").glob("*.spice")))


def listed_misses(text):
    """Cell names of the plan:breaks rows of a pending list."""
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(MISS_KEY):
            names.add(words[0][len(MISS_KEY):])
    return names


def scored(results, listed):
    """Misses without a row and rows over passing cases; either fails the test."""
    unlisted = sorted(name for name, (drawn, least) in results.items()
                      if drawn != least and name not in listed)
    stale = sorted(name for name in listed if name in results
                   and results[name][0] == results[name][1])
    return unlisted, stale


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("breaks")
    built = {}
    for netlist in NETLISTS:
        print(f"building {netlist.relative_to(ROOT)}")
        built[netlist.stem] = (netlist, build_cell(netlist, out, TABLE, log=lambda text: None))
    return built


def oracle_breaks(netlist):
    rules = load_rules(TABLE)
    fingers = fold(read_netlist(netlist, rules), make_template(rules))
    return {row: least_breaks([finger for finger in fingers if finger.kind == row])
            for row in ("n", "p")}


def test_drawn_breaks_equal_the_oracle_or_are_listed(drawn):
    results = {}
    for name, (netlist, paths) in drawn.items():
        pieces = diffusion_pieces(paths["gds"])
        measured = {row: max(count - 1, 0) for row, count in pieces.items()}
        least = oracle_breaks(netlist)
        drawn_total, least_total = sum(measured.values()), sum(least.values())
        verdict = "equal" if measured == least else "MISS"
        print(f"{name}: drawn breaks n {measured['n']} p {measured['p']}, "
              f"oracle n {least['n']} p {least['p']}: {verdict}")
        for row in ("n", "p"):
            assert measured[row] >= least[row], f"{name}: fewer breaks than the oracle allows"
        results[name] = (drawn_total, least_total)
    unlisted, stale = scored(results, listed_misses(PENDING.read_text()))
    assert not unlisted, f"misses without a {MISS_KEY} row in signoff/pending: {unlisted}"
    assert not stale, f"{MISS_KEY} rows over cases that pass: {stale}"


def schematic_signature(netlist):
    """Summed W per (kind, gate, diffusion nets), internal nets written as '*'."""
    circuit = read_netlist(netlist, load_rules(TABLE))
    ports = set(circuit.port_names) - set(SUPPLY_PORTS) | {"VPWR", "VGND"}

    def name(net):
        return net if net in ports else "*"

    totals = Counter()
    for device in circuit.devices:
        key = (device.kind, name(device.gate),
               tuple(sorted((name(device.drain), name(device.source)))))
        totals[key] += device.w
    return Counter({key: round(total, 3) for key, total in totals.items()})


def anonymous(signature):
    def name(net):
        return "*" if net.startswith("$") else net

    totals = Counter()
    for (kind, gate, nets), width in signature.items():
        totals[(kind, name(gate), tuple(sorted(name(net) for net in nets)))] += width
    return Counter({key: round(total, 3) for key, total in totals.items()})


def test_drawn_finger_widths_sum_to_the_netlist_widths(drawn):
    for name, (netlist, paths) in drawn.items():
        records = transistors(paths["gds"])
        measured = anonymous(width_signature(records))
        expected = schematic_signature(netlist)
        print(f"{name}: {len(records)} fingers, {len(expected)} device groups")
        assert measured == expected, name


def test_scoring_catches_unlisted_misses_and_stale_rows():
    results = {"A": (1, 0), "B": (0, 0), "C": (2, 1)}
    assert scored(results, {"A", "C"}) == ([], [])
    assert scored(results, {"A"}) == (["C"], [])
    assert scored(results, {"A", "B", "C"}) == ([], ["B"])


def test_pending_rows_are_read_by_their_key():
    text = ("plan:breaks:NAND5   the order with the fewest breaks does not route\n"
            "zone_knit:liberty   no Liberty yet\n"
            "  plan:breaks:X  indented rows count too\n")
    assert listed_misses(text) == {"NAND5", "X"}
