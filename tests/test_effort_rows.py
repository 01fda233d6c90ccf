"""Logical effort report rows"""

import sys
from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.characterise import Corner, cell_logic
from zone_knit.effort import EDGES, H_STEPS, Line, Sweep, Unit, chains_of
from zone_knit.estimate import Estimate
from zone_knit.netlist import read_netlist
from zone_knit.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import logical_effort  # noqa: E402
from logical_effort import Subject  # noqa: E402

TT = Corner("tt_025C_1v80", "tt", 1.8, 25)

# default lines of every sweep: rising 20 h + 30 ps, falling 15 h + 25 ps
LINES = {"rise": (20.0, 30.0), "fall": (15.0, 25.0)}


def subject(name, library="zone-knit"):
    logic = cell_logic(read_netlist(ROOT / "cells" / f"{name}.spice", load_rules()))
    return Subject(library, name, logic, Path(f"{name}.spice"))


def sweep(slope, intercept, transition=50.0):
    return Sweep({h: slope * h + intercept for h in H_STEPS}, transition)


def sweeps_of(chains, changes=None):
    """A sweep of every chain, output and edge on the default lines, with some replaced."""
    sweeps = {(index, output, edge): sweep(*LINES[edge])
              for index, chain in enumerate(chains) for output in chain.outputs for edge in EDGES}
    sweeps.update(changes or {})
    return sweeps


def b_chains(chains):
    return [index for index, chain in enumerate(chains) if chain.pin == "B"]


def row_for(rows, pin, output, edge):
    found = [row for row in rows if (row.pin, row.output, row.edge) == (pin, output, edge)]
    assert len(found) == 1
    return found[0]


# the slowest side state and its line

@pytest.mark.parametrize("slow", [0, -1])
def test_the_row_takes_the_slowest_side_state_in_either_order(slow):
    # AOI21_X1's B passes both edges in three side states; one of them is 140 ps at h = 4
    # on its rising edge (25 h + 40) against 110 ps for the others (20 h + 30)
    own = subject("AOI21_X1")
    chains = chains_of(own.logic)
    index = b_chains(chains)[slow]
    print(f"the slow side state is {chains[index].side_words()}")
    rows = logical_effort.rows_of(own, chains,
                                  sweeps_of(chains, {(index, "Y", "rise"): sweep(25.0, 40.0)}))
    row = row_for(rows, "B", "Y", "rise")
    assert row.chain is chains[index]
    assert row.line.slope == pytest.approx(25.0)
    assert row.line.intercept == pytest.approx(40.0)
    assert len(row.fits) == 3 and row.misses == []


def test_each_edge_takes_its_own_sweep_and_its_own_slowest_state():
    # the first B state is slowest when Y rises and the last when Y falls (18 h + 30, 102 ps
    # at h = 4 against 85 ps), and each row's line is that edge's sweep
    own = subject("AOI21_X1")
    chains = chains_of(own.logic)
    first, *_, last = b_chains(chains)
    rows = logical_effort.rows_of(own, chains, sweeps_of(chains, {
        (first, "Y", "rise"): sweep(25.0, 40.0), (last, "Y", "fall"): sweep(18.0, 30.0)}))
    rise, fall = row_for(rows, "B", "Y", "rise"), row_for(rows, "B", "Y", "fall")
    assert rise.chain is chains[first] and fall.chain is chains[last]
    assert (rise.line.slope, fall.line.slope) == pytest.approx((25.0, 18.0))
    assert (rise.line.intercept, fall.line.intercept) == pytest.approx((40.0, 30.0))
    a1 = row_for(rows, "A1", "Y", "fall")
    assert (a1.line.slope, a1.line.intercept) == pytest.approx(LINES["fall"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_fit_is_picked_in_either_order(order):
    chains = chains_of(subject("AOI21_X1").logic)
    fits = [logical_effort.Fit(chains[0], sweep(20.0, 30.0 + 10 * rank), None) for rank in order]
    assert logical_effort.slowest_fit(fits) is fits[order.index(1)]
    with pytest.raises(BuildError):
        logical_effort.slowest_fit([])


# every side state is judged

def test_a_bent_sweep_in_a_faster_side_state_is_a_miss_of_the_cell():
    # the sweep 40, 90, 95, 100, 60, 300 ps at A1=0, A2=1 is 100 ps at h = 4, under the
    # 110 ps of the other two states, so the row keeps a slower state's line
    own = subject("AOI21_X1")
    chains = chains_of(own.logic)
    index = next(number for number in b_chains(chains)
                 if chains[number].side == (("A1", False), ("A2", True)))
    bent = Sweep(dict(zip(H_STEPS, (40.0, 90.0, 95.0, 100.0, 60.0, 300.0))), 50.0)
    rows = logical_effort.rows_of(own, chains, sweeps_of(chains, {(index, "Y", "rise"): bent}))
    row = row_for(rows, "B", "Y", "rise")
    print("misses:", row.misses)
    assert row.chain is not chains[index] and row.line is not None
    assert len(row.misses) == 1
    assert "AOI21_X1 B to Y rise (A1=0, A2=1)" in row.misses[0]
    assert "falls from 100.00 ps at h = 4" in row.misses[0]
    assert all(not other.misses for other in rows if other is not row)


def test_a_slowest_state_that_misses_leaves_the_row_without_a_line():
    own = subject("NAND2_X1")
    chains = chains_of(own.logic)
    bent = sweep(20.0, 30.0)
    bent.delays_ps[1] += 2.0
    rows = logical_effort.rows_of(own, chains, sweeps_of(chains, {(0, "Y", "fall"): bent}))
    row = row_for(rows, chains[0].pin, "Y", "fall")
    assert row.line is None and len(row.misses) == 1 and "at h = 1" in row.misses[0]


# figures of a row

def test_fitted_gives_g_and_p_in_tau_with_their_errors():
    # 42 ps a unit of h over tau = 21 ps is g = 2; 21 ps is p = 1 tau and 1 / 0.9 = 1.11 p_inv;
    # errors of 0.21 and 0.42 ps are 0.010 and 0.020 tau
    line = Line(42.0, 21.0, 0.1, 0.001, 0.21, 0.42)
    assert logical_effort.fitted(line, Unit(21.0, 0.9)) == ("2.00 ± 0.010", "1.00 ± 0.020",
                                                            "1.11")
    assert logical_effort.fitted(None, Unit(21.0, 0.9)) == ("missed", "missed", "missed")


def test_a_table_row_prints_the_own_and_kit_figures():
    own, kit = subject("NAND2_X1"), subject("NAND2_X1", "sky130_fd_sc_hd")
    kit.name = "sky130_fd_sc_hd__nand2_1"
    chains = chains_of(own.logic)
    changes = {(0, "Y", "fall"): sweep(21.0, 31.5)}
    row = row_for(logical_effort.rows_of(own, chains, sweeps_of(chains, changes)),
                  chains[0].pin, "Y", "fall")
    match = row_for(logical_effort.rows_of(kit, chains, sweeps_of(chains, {
        (0, "Y", "fall"): sweep(40.0, 60.0)})), chains[0].pin, "Y", "fall")
    guess = Estimate(1.26, 2.0, False, ("Y",))
    text = logical_effort.table_row(own, row, guess, Unit(21.0, 0.9), kit, match,
                                    Unit(20.0, 1.0))
    print(text)
    # own: 21/21 = 1 tau, 31.5/21 = 1.5 tau = 1.67 p_inv; kit: 40/20 = 2, 60/20 = 3 tau
    assert text == (f"| NAND2_X1 | {chains[0].pin} | Y | fall | {chains[0].side_words()} | "
                    "1.26 | 2.00 | 1.00 ± 0.000 | 1.50 ± 0.000 | 1.67 | +0.00 ps (+0.0%) | "
                    "nand2_1 | 2.00 ± 0.000 | 3.00 ± 0.000 | 3.00 |")


def test_the_worked_example_multiplies_g_by_h():
    # g = 20/20 = 1 and p = 30/20 = 1.5 at h = 4: (1 x 4 + 1.5) x 20 ps = 110 ps, where
    # (g + p h) would give 140 ps
    own = subject("NAND2_X1")
    chains = chains_of(own.logic)
    index = next(number for number, chain in enumerate(chains) if chain.pin == "A")
    row = row_for(logical_effort.rows_of(own, chains, sweeps_of(chains, {
        (index, "Y", "fall"): sweep(20.0, 30.0)})), "A", "Y", "fall")
    units = {TT.name: {"zone-knit": ("INV_X1", Unit(20.0, 1.0))}}
    text = logical_effort.example_text({TT.name: (own, row)}, TT, units)
    print(text)
    assert text == ("For example, at tt_025C_1v80 the Y output of NAND2_X1 falls, after its A "
                    "input rises, into a load of 4 copies in (1.00 x 4 + 1.50) x 20.00 ps = "
                    "110 ps.")
    assert logical_effort.example_text({}, TT, units) == ""


# a DCVSL row against a Liberty whose delays are planes

SLEWS = (0.01, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.05)


def plane(offset):
    return lambda slew, load: offset + 0.5 * slew + 2 * load


def table(name, delay):
    rows = ", ".join(f'"{", ".join(f"{delay(slew, load):.6f}" for load in LOADS)}"'
                     for slew in SLEWS)
    return (f'{name} ("zk_3x3") {{ index_1 ("{", ".join(map(str, SLEWS))}"); '
            f'index_2 ("{", ".join(map(str, LOADS))}"); values ({rows}); }}\n')


def timing(related, sense="positive_unate"):
    return (f'timing () {{ related_pin : "{related}"; timing_sense : "{sense}";\n'
            + table("cell_rise", plane(0.05)) + table("cell_fall", plane(0.07)) + "}\n")


def dcvsl_library(arcs_to_y=None):
    pins = "".join(f'pin ("{name}") {{ direction : "input"; capacitance : {cap}; }}\n'
                   for name, cap in (("A", 0.003), ("A_N", 0.0028), ("B", 0.004),
                                     ("B_N", 0.0038)))
    arcs = timing("A") + timing("A_N") if arcs_to_y is None else arcs_to_y
    outputs = (f'pin ("Y") {{ direction : "output"; {arcs} }}\n'
               f'pin ("Y_N") {{ direction : "output"; {timing("A")} {timing("A_N")} }}\n')
    return f'library ("small") {{ cell ("DCVSL_XOR2") {{ {pins}{outputs} }} }}\n'


def dcvsl_row(tmp_path, text):
    (tmp_path / "zk_tt_025C_1v80.lib").write_text(text)
    own = subject("DCVSL_XOR2")
    chains = chains_of(own.logic)
    index = next(number for number, chain in enumerate(chains)
                 if chain.pin == "A" and chain.side == (("B", False),))
    rows = logical_effort.rows_of(own, chains, sweeps_of(chains, {
        (index, "Y", "rise"): sweep(30.0, 100.0, transition=150.0)}))
    return own, row_for(rows, "A", "Y", "rise"), tmp_path / "zk_{corner}.lib"


def test_the_liberty_arc_takes_four_copies_of_the_driven_pin(tmp_path):
    # Y drives A of the next stage: 4 x 3 fF = 12 fF. At 150 ps the rising table gives
    # 0.05 + 0.5 x 0.15 + 2 x 0.012 = 0.149 ns, where one copy would give 0.131 ns
    own, row, liberty = dcvsl_row(tmp_path, dcvsl_library())
    assert row.source == "A"
    arc, transition, load = logical_effort.liberty_arc(own, row, TT, liberty)
    assert (arc, transition, load) == pytest.approx((149.0, 150.0, 12.0))


def test_a_dcvsl_row_prints_the_chain_beside_the_arc(tmp_path):
    # the chain is 30 x 4 + 100 = 220 ps at h = 4, (220 - 149) / 149 = +47.7 % over the arc
    own, row, liberty = dcvsl_row(tmp_path, dcvsl_library())
    text = logical_effort.dcvsl_row(own, row, TT, liberty)
    print(text)
    assert text == ("| DCVSL_XOR2 | A | Y | rise | B=0 | A | 220.00 | 150.00 | 12.00 | 149.00 | "
                    "+47.7% |")


@pytest.mark.parametrize("arcs, message", [
    ("", "0 positive_unate arcs from A to Y"),
    (timing("A") + timing("A"), "2 positive_unate arcs from A to Y"),
    (timing("A", "negative_unate"), "0 positive_unate arcs from A to Y")])
def test_a_liberty_without_exactly_one_arc_fails(tmp_path, arcs, message):
    own, row, liberty = dcvsl_row(tmp_path, dcvsl_library(arcs))
    with pytest.raises(BuildError, match=message):
        logical_effort.liberty_arc(own, row, TT, liberty)


@pytest.mark.parametrize("change, message", [
    (("capacitance : 0.003;", ""), "no capacitance of pin A"),
    (('cell ("DCVSL_XOR2")', 'cell ("OTHER")'), "no cell DCVSL_XOR2"),
    (("capacitance : 0.003;", "capacitance : 0.0.3;"), "not a number"),
    (("library", "librar"), "does not begin with library")])
def test_a_garbled_or_missing_liberty_fails(tmp_path, change, message):
    own, row, liberty = dcvsl_row(tmp_path, dcvsl_library().replace(*change, 1))
    with pytest.raises(BuildError, match=message):
        logical_effort.liberty_arc(own, row, TT, liberty)


def test_an_absent_liberty_fails(tmp_path):
    own, row, _ = dcvsl_row(tmp_path, dcvsl_library())
    with pytest.raises(BuildError, match="cannot read"):
        logical_effort.liberty_arc(own, row, TT, tmp_path / "none_{corner}.lib")
