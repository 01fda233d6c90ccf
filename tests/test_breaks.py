"""Diffusion breaks and finger widths in the drawn cells"""

from collections import Counter
from pathlib import Path

import pytest

from zone_knit.build import build_cell
from zone_knit.cell import SUPPLY_PORTS, BuildError
from zone_knit.fold import fold
from zone_knit.netlist import read_netlist
from zone_knit.rules import load_rules
from zone_knit.template import make_template
from zone_knit.verilog import stage_functions

from library import library_cells, pending_rows, refused_gates
from layout_probe import diffusion_pieces, transistors, width_signature
from oracle import closed_form_breaks, dual_rows, least_breaks

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules" / "sky130.rules"
PENDING = ROOT / "signoff" / "pending"
MISS_KEY = "plan:breaks:"


LIBRARY = [ROOT / "cells" / f"{name}.spice" for name in library_cells()]
ORDER_CASES = sorted((ROOT / "tests" / "cases" / "order").glob("*.spice"))
GATES = sorted((ROOT / "tests" / "cases" / "gates").glob("*.spice"))

# Gates that the netlist reader or the stage check refuses are no break cases: the latch,
# three-state inverter and flip-flop of tests/cases/gates/refused.toml. None of the set is
# past a limit: INV_P32 (20 p fingers) and NAND6 (six nfets in series) sit exactly at the
# row and stack limits and are drawn.
REFUSED_GATES = refused_gates()

# Rows whose n and p devices do not pair by gate net, because a cross-coupled pfet load sits
# over nfets gated by the inputs, or a tie cell's pfet and nfet are gated by each other's
# output or by the opposite rails. Their columns must pair unlike gates, so the closed form is asserted on dual rows
# only, and these rows are checked against the search alone.
NOT_DUAL = {("DCVSL_XOR2", "n"), ("DCVSL_XOR2", "p"), ("DIFFBUF", "n"), ("DIFFBUF", "p"),
            ("TIE", "n"), ("TIE", "p"), ("TIE_X2", "n"), ("TIE_X2", "p"), ("TIE_RAIL", "n"),
            ("TIE_RAIL", "p")}


def scored(results, listed):
    """Misses without a row and rows over passing cases; either fails the test."""
    unlisted = sorted(name for name, (drawn, least) in results.items()
                      if drawn != least and name not in listed)
    stale = sorted(name for name in listed if name in results
                   and results[name][0] == results[name][1])
    return unlisted, stale


def reader_refusals(netlists):
    """Messages of the netlists that the netlist reader or the stage check refuses, by name."""
    rules = load_rules(TABLE)
    refused = {}
    for netlist in netlists:
        try:
            stage_functions(read_netlist(netlist, rules))
        except BuildError as error:
            refused[netlist.stem] = str(error)
    return refused


@pytest.fixture(scope="module")
def refusals():
    return reader_refusals(GATES)


@pytest.fixture(scope="module")
def cases(refusals):
    """Every netlist under test: library cells, order cases and the gates that are read."""
    netlists = LIBRARY + ORDER_CASES + [gate for gate in GATES if gate.stem not in refusals]
    names = Counter(netlist.stem for netlist in netlists)
    assert all(count == 1 for count in names.values()), f"repeated names: {names}"
    return netlists


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, cases):
    out = tmp_path_factory.mktemp("breaks")
    built = {}
    for netlist in cases:
        print(f"building {netlist.relative_to(ROOT)}")
        built[netlist.stem] = (netlist, build_cell(netlist, out, TABLE, log=lambda text: None))
    return built


def folded_rows(netlist):
    """The folded fingers of a netlist by row, and whether its two rows are dual."""
    rules = load_rules(TABLE)
    fingers = fold(read_netlist(netlist, rules), make_template(rules))
    rows = {row: [finger for finger in fingers if finger.kind == row] for row in ("n", "p")}
    return rows, dual_rows(fingers)


def oracle_breaks(netlist):
    rows, _ = folded_rows(netlist)
    return {row: least_breaks(fingers) for row, fingers in rows.items()}


def test_gates_past_a_limit_are_the_listed_ones(refusals):
    print(f"reading {len(GATES)} gates of tests/cases/gates")
    for name, message in refusals.items():
        print(f"{name}: refused: {message}")
    assert GATES, "no gate netlists in tests/cases/gates"
    assert set(refusals) == set(REFUSED_GATES), "refused gates differ from the listed ones"
    for name, message in REFUSED_GATES.items():
        assert message in refusals[name], name


def test_closed_form_gives_the_least_breaks_on_dual_rows(cases):
    checked = 0
    not_dual = set()
    for netlist in cases:
        rows, dual = folded_rows(netlist)
        for row, fingers in rows.items():
            name = netlist.stem
            if not dual:
                print(f"{name} {row}: not dual, search only")
                not_dual.add((name, row))
                continue
            closed, least = closed_form_breaks(fingers), least_breaks(fingers)
            print(f"{name} {row}: {len(fingers)} fingers, closed form {closed}, search {least}")
            assert closed == least, f"{name} {row}"
            checked += 1
    print(f"{checked} dual rows of {len(cases)} cells agree")
    assert not_dual == NOT_DUAL, "rows that are not dual differ from the listed ones"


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
    unlisted, stale = scored(results, pending_rows(PENDING.read_text(), MISS_KEY))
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
    assert pending_rows(text, MISS_KEY) == {"NAND5", "X"}
