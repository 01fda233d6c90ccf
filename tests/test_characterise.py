"""Characterisation runs and tables"""

import re
from contextlib import contextmanager
from itertools import product
from pathlib import Path

import pytest

from zone_knit import characterise
from zone_knit.cell import BuildError
from zone_knit.characterise import (FO4_LOAD, FO4_SLEW, SLEW_HIGH, SLEW_LOW, SLEWS_NS,
                                    START_NS, Arc, Deck, Event, Group, Logic, characterise_cell,
                                    drive_scale_pf, functions_of, input_scale_pf,
                                    load_corners, number, run_deck, table_point,
                                    Table, step_sources, timing_groups, unit_tau_ns,
                                    cell_logic)
from zone_knit.liberty import LibertyCell, TimingGroup, read_liberty
from zone_knit.netlist import read_netlist
from zone_knit.rules import load_rules
from zone_knit.spice import corner_lines, ports_of, run_ngspice

from library import extract_cells, pending_rows

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "sky130.rules"
CASES = ROOT / "tests" / "cases" / "characterise"
CORNERS = {corner.name: corner
           for corner in load_corners(ROOT / "signoff" / "zone_knit.limits.toml")}
TYPICAL = CORNERS["tt_025C_1v80"]
EXTRACTED_CELLS = ("INV_X1", "INV_X4", "AOI21_X1", "DCVSL_XOR2", "BUF_X4", "TIE")
INVERTING = {(False,): {"Y": True}, (True,): {"Y": False}}
PORTS = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]

# fast entry against a fine step: the step, and the agreement in ps or as a share
FINE_STEP_PS = 0.1
FAST_AGREEMENT_PS = 1.0
FAST_AGREEMENT_SHARE = 0.02
# a buffer's heavy-load edge against a fine step; a step sized for its input missed by 12 %
HEAVY_AGREEMENT_SHARE = 0.03
# energy of one DCVSL event against its own supply simulation
ENERGY_STEP_PS = 1.0
ENERGY_AGREEMENT = 0.10
ENERGY_POINT = (FO4_SLEW, FO4_LOAD)
# read the settled outputs just before the window ends, where a find at the last point fails
SETTLED_BEFORE_NS = 0.01
# whole committed tables against a fine step: the step, and the bound of each entry
TABLE_STEP_PS = 1.0
TABLE_BOUND_SHARE = 0.05
TABLE_BOUND_PS = 2.0
TABLE_CELLS = (("INV_X4", "ss_100C_1v60"),)
TABLE_MISS_KEY = "plan:fine_step:"
PENDING = ROOT / "signoff" / "pending"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def small_deck(netlist: Path, name: str, kind=Deck) -> Deck:
    """A deck of a one-input inverting cell at tt."""
    return kind(Logic(name, ["A"], ["Y"], {}, INVERTING), netlist, PORTS, TYPICAL, 0.001)


def failure(action) -> str:
    with pytest.raises(BuildError) as error:
        action()
    print(f"  raised: {error.value}")
    return str(error.value)


# numbers printed by ngspice

@pytest.mark.parametrize("text", ["nan", "NaN", "inf", "-inf", "abc", "1.2.3", ""])
def test_a_garbled_or_infinite_number_raises(text):
    print(f"reading {text!r}")
    message = failure(lambda: number(text, "INV_X1 at tt_025C_1v80, run e0_0_0"))
    assert "run e0_0_0" in message


def test_a_finite_number_is_read():
    print("reading 2.25107E-11")
    assert number("2.25107E-11", "here") == 2.25107e-11


# one table point over its side states

@pytest.mark.parametrize("order", [1, -1])
def test_a_point_keeps_the_slowest_delay_and_the_largest_transition_and_energy(order):
    # the slowest state has the faster edge and the smaller energy
    states = [(0.2406, 0.2400, 1.10), (0.2300, 0.2622, 1.25)][::order]
    print(f"side states {states}")
    assert table_point(states) == (0.2406, 0.2622, 1.25)


@pytest.mark.parametrize("order", [1, -1])
def test_a_point_takes_each_largest_from_the_state_that_has_it(order):
    states = [(0.30, 0.10, 2.0), (0.10, 0.30, 1.0), (0.20, 0.20, 3.0)][::order]
    assert table_point(states) == (0.30, 0.30, 3.0)


def test_a_point_without_side_states_raises():
    failure(lambda: table_point([]))


# the unit time constant that sizes each run

def test_an_unknown_process_stops_the_run(tmp_path):
    corner = characterise.Corner("nokit_025C_1v80", "nokit", 1.8, 25)
    message = failure(lambda: unit_tau_ns(corner))
    assert "'nokit'" in message and "nokit_025C_1v80" in message
    message = failure(lambda: characterise_cell(ROOT / "cells" / "INV_X1.spice",
                                                ROOT / "cells" / "INV_X1.spice", corner,
                                                tmp_path, RULES))
    assert "'nokit'" in message
    assert not (tmp_path / "deck.sp").exists()
    message = failure(lambda: characterise.characterise(["INV_X1"], [TYPICAL, corner],
                                                        out=tmp_path / "liberty"))
    assert "'nokit'" in message
    assert not (tmp_path / "liberty").exists()


def test_the_corners_of_the_specification_have_a_unit_time_constant():
    for corner in CORNERS.values():
        print(f"{corner.name}: {unit_tau_ns(corner) * 1000:g} ps")
        assert unit_tau_ns(corner) > 0


# run_deck on decks around small netlists

@pytest.mark.tools
def test_a_failed_measure_names_its_run(tmp_path):
    # the output of HALF_INV falls in the first and third runs and cannot rise in the second
    deck = small_deck(CASES / "half_inverter.spice", "HALF_INV")
    deck.add_timing("e0_0_0", Event("A", True, ()), SLEWS_NS[0], 0.002)
    deck.add_timing("e1_0_0", Event("A", False, ()), SLEWS_NS[0], 0.002)
    deck.add_timing("e0_1_0", Event("A", True, ()), SLEWS_NS[1], 0.002)
    print("running HALF_INV: three runs, the second of which cannot rise")
    message = failure(lambda: run_deck(deck, tmp_path))
    assert "failed" in message
    assert "e1_0_0" in message, "the message must name the run whose measure failed"


@pytest.mark.tools
def test_an_error_line_stops_the_deck(tmp_path):
    deck = small_deck(CASES / "missing_model.spice", "MISSING_MODEL")
    deck.add_timing("e0_0_0", Event("A", True, ()), SLEWS_NS[0], 0.002)
    print("running MISSING_MODEL, whose pull-down has no model")
    message = failure(lambda: run_deck(deck, tmp_path))
    assert "unknown subckt" in message
    assert "no_such_device" in message


class DeckWithBadLine(Deck):
    """A deck in which one run evaluates a vector that does not exist."""

    broken = "e1_0_0"

    def add_timing(self, key, event, slew_ns, load_pf):
        super().add_timing(key, event, slew_ns, load_pf)
        if key == self.broken:
            # put it before the run's echo, so that the run still prints its fields
            self.commands.insert(len(self.commands) - 2, "let broken = no_such_vector")


@pytest.mark.tools
def test_an_error_line_names_its_run(tmp_path):
    deck = small_deck(ROOT / "cells" / "INV_X1.spice", "INV_X1", DeckWithBadLine)
    for key, event, slew in (("e0_0_0", Event("A", True, ()), SLEWS_NS[0]),
                             ("e1_0_0", Event("A", False, ()), SLEWS_NS[0]),
                             ("e0_1_0", Event("A", True, ()), SLEWS_NS[1]),
                             ("e1_1_0", Event("A", False, ()), SLEWS_NS[1])):
        deck.add_timing(key, event, slew, 0.002)
    print("running INV_X1 with an error line in run e1_0_0 of four")
    message = failure(lambda: run_deck(deck, tmp_path))
    assert "no_such_vector" in message
    assert "e1_0_0" in message, "the message must name the run that printed the error"


@pytest.mark.tools
@pytest.mark.parametrize("change", ["dropped", "nan", "step nan", "step dropped"])
def test_a_missing_or_garbled_result_raises(tmp_path, monkeypatch, change):
    # run the real deck of INV_X1 on its schematic, then spoil one run's result
    def spoiled(deck, folder):
        printed = run_deck(deck, folder)
        assert "e0_3_3" in printed
        if change == "dropped":
            del printed["e0_3_3"]
        elif change == "nan":
            printed["e0_3_3"][1] = "nan"
        elif change == "step nan":
            printed["e0_3_3"][-1] = "nan"
        else:
            printed["e0_3_3"] = printed["e0_3_3"][:-2]
        print(f"  result of e0_3_3 {change}")
        return printed

    monkeypatch.setattr(characterise, "run_deck", spoiled)
    print(f"characterising INV_X1 on its schematic with the result of one run {change}")
    message = failure(lambda: characterise_cell(ROOT / "cells" / "INV_X1.spice",
                                                ROOT / "cells" / "INV_X1.spice", TYPICAL,
                                                tmp_path, RULES))
    if change == "dropped":
        assert "run e0_3_3 printed no result" in message
    elif change == "step dropped":
        assert "point 3,3" in message and "the step" in message
    else:
        assert "point 3,3" in message and "not a finite number" in message


# the largest step of each run, from the runs before it

def step_of(printed, key: str) -> float:
    """The largest step that a run printed, in ps."""
    fields = printed[key]
    return number(fields[fields.index("step") + 1], key) * 1e12


def test_each_point_follows_its_lighter_or_faster_neighbour():
    expected = {
        (0, 0): (None, None),
        (0, 1): ("e1_0_0", None),
        (0, 2): ("e1_0_1", ("e1_0_1", "e1_0_0")),
        (0, 6): ("e1_0_5", ("e1_0_5", "e1_0_4")),
        (1, 0): ("e1_0_0", None),
        (1, 1): ("e1_1_0", ("e1_0_1", "e1_0_0")),
        (2, 0): ("e1_1_0", ("e1_1_0", "e1_0_0")),
        (6, 0): ("e1_5_0", ("e1_5_0", "e1_4_0")),
        (6, 1): ("e1_6_0", ("e1_5_1", "e1_5_0"))}
    for (slew_index, load_index), sources in expected.items():
        found = step_sources("e1", slew_index, load_index)
        print(f"e1 point {slew_index},{load_index}: follows {found[0]}, grown by {found[1]}")
        assert found == sources


def test_every_step_follows_runs_already_in_the_deck(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt INV_X1 A Y VPWR VGND VPB VNB\n.ends\n")
    deck = small_deck(netlist, "INV_X1")
    event = Event("A", False, ())
    deck.add_timing("e0_0_0", event, SLEWS_NS[0], 0.001)
    deck.add_timing("e0_0_1", event, SLEWS_NS[0], 0.002, "e0_0_0")
    text = deck.text()
    print("\n".join(line for line in text.splitlines() if "edge" in line or "largest" in line))
    assert "let largest = 4e-12" in text and "let edge = $edge_e0_0_0" in text
    assert 'set edge_e0_0_1 = "$&edge"' in text
    message = failure(lambda: deck.add_timing("e0_0_3", event, SLEWS_NS[0], 0.008, "e0_0_2",
                                              ("e0_0_2", "e0_0_1")))
    assert "e0_0_2" in message


@pytest.mark.tools
@pytest.mark.parametrize("first_ps, second_ps, step_ps", [
    (100.0, 51.0, 39.2157), (100.0, 49.0, 40.0),   # a growth just under 2, and just past it
    (100.0, 200.0, 10.0),                          # a falling transition shrinks the step
    (21.0, None, 4.2), (19.0, None, 4.0)])         # just over the least step, and just under
def test_ngspice_sets_each_step_from_the_edges_before_it(tmp_path, first_ps, second_ps,
                                                         step_ps):
    # give two earlier runs made-up edges, then run INV_X1's schematic once after them
    netlist = ROOT / "cells" / "INV_X1.spice"
    deck = Deck(Logic("INV_X1", ["A"], ["Y"], {}, INVERTING), netlist, ports_of(netlist),
                TYPICAL, 0.001)
    for key, edge_ps in (("first", first_ps), ("second", second_ps)):
        if edge_ps is not None:
            deck.commands.append(f'set edge_{key} = "{edge_ps * 1e-12:g}"')
            deck.edges.add(key)
    growth = ("first", "second") if second_ps is not None else None
    deck.add_timing("e0_0_0", Event("A", False, ()), SLEWS_NS[0], 0.001, "first", growth)
    printed = run_deck(deck, tmp_path)
    found = step_of(printed, "e0_0_0")
    print(f"edges {first_ps} and {second_ps} ps: step {found:.3f} ps, expected {step_ps} ps")
    assert found == pytest.approx(step_ps, rel=1e-4)


# the library cells, drawn and extracted

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Extracted netlists of the cells that these tests characterise, from a copy of the
    project."""
    return extract_cells(EXTRACTED_CELLS, tmp_path_factory.mktemp("project"))


@contextmanager
def watched():
    """Keep the deck and the printed results of each characterisation run inside."""
    seen = []

    def keeping(deck, folder):
        printed = run_deck(deck, folder)
        seen.append((deck, printed))
        return printed

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "run_deck", keeping)
        yield seen, patch


def characterised(extracted, name, corner, folder, groups=None):
    with watched() as (seen, patch):
        if groups:
            patch.setattr(characterise, "timing_groups", groups)
        print(f"characterising {name} at {corner.name}")
        data = characterise_cell(ROOT / "cells" / f"{name}.spice", extracted[name], corner,
                                 folder, RULES)
    (deck, printed), = seen
    return data, deck, printed


def run_of(deck, event, slew_index, load_index):
    found = [run for run in deck.runs if run.event == event
             and run.key.endswith(f"_{slew_index}_{load_index}")]
    assert len(found) == 1, f"{event} at {slew_index},{load_index}: {len(found)} runs"
    return found[0]


# slowest side state

def reversed_groups(logic):
    return [Group(group.pin, group.output, group.positive, group.sides[::-1])
            for group in timing_groups(logic)]


def b_sides(deck) -> list:
    """The side states of B's events, in the order of the deck."""
    return [run.event.side for run in deck.runs if run.event and run.event.pin == "B"
            and run.event.rising and run.key.endswith("_0_0")]


@pytest.mark.tools
def test_the_slowest_side_state_is_kept_in_either_order(extracted, tmp_path):
    forward = characterised(extracted, "AOI21_X1", TYPICAL, tmp_path / "forward")
    backward = characterised(extracted, "AOI21_X1", TYPICAL, tmp_path / "backward",
                             groups=reversed_groups)

    assert len(b_sides(forward[1])) == 3
    assert b_sides(backward[1]) == b_sides(forward[1])[::-1]

    other_edge = set()
    for label, (data, deck, printed) in (("forward", forward), ("backward", backward)):
        arc, = [arc for arc in data.arcs if arc.pin == "B"]
        sides = b_sides(deck)
        print(f"{label}: B arc over the side states "
              + ", ".join(" ".join(f"{name}={int(value)}" for name, value in side)
                          for side in sides))

        # B rising lowers Y (cell_fall), B falling raises it (cell_rise)
        for rising, delay_table, transition_table in ((True, arc.cell_fall, arc.fall_transition),
                                                      (False, arc.cell_rise, arc.rise_transition)):
            for slew_index in range(7):
                for load_index in range(7):
                    own = []
                    for side in sides:
                        run = run_of(deck, Event("B", rising, side), slew_index, load_index)
                        fields = printed[run.key]
                        assert fields[0] == "Y"
                        own.append((float(fields[1]) * 1e9, float(fields[2]) * 1e9))
                    kept = delay_table.at(slew_index, load_index)
                    delays = [delay for delay, _ in own]
                    if (slew_index, load_index) in ((0, 0), (3, 3), (6, 6)):
                        print(f"  B {'rise' if rising else 'fall'} at {slew_index},{load_index}: "
                              + ", ".join(f"{delay * 1000:.2f}" for delay in delays)
                              + f" ps, kept {kept * 1000:.2f} ps")
                    assert max(delays) - min(delays) > 1e-4, "side states give equal delays"
                    assert all(kept >= delay for delay in delays)
                    assert kept == pytest.approx(max(delays), rel=1e-9)

                    # the largest transition over the same states, not the slowest state's
                    transitions = [transition for _, transition in own]
                    assert transition_table.at(slew_index, load_index) == pytest.approx(
                        max(transitions), rel=1e-9)
                    slowest = transitions[delays.index(max(delays))]
                    if slowest < max(transitions):
                        other_edge.add((rising, slew_index, load_index))

    # at some points another state than the slowest gives the slowest edge
    print(f"{len(other_edge) // 2} points take their transition from another side state")
    assert other_edge

    # require the same tables whichever side state comes first
    print("comparing the tables of both orders")
    for first, second in zip(forward[0].arcs, backward[0].arcs):
        assert (first.pin, first.output, first.positive) == (second.pin, second.output,
                                                            second.positive)
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_energy", "fall_energy"):
            assert getattr(first, table).values == getattr(second, table).values, \
                f"{first.pin} -> {first.output} {table} depends on the order of the side states"


# the fastest entry against a fine step

def edge_deck(netlist: Path, cell: str, corner, slew_ns: float, load_pf: float, stop_ns: float,
              output_rises: bool) -> str:
    """A one-input cell with its input falling once, run at a fine largest step."""
    vdd = corner.vdd
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    nodes = {"A": "a", "Y": "y", "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    edge = "rise" if output_rises else "fall"
    first, second = (SLEW_LOW, SLEW_HIGH) if output_rises else (SLEW_HIGH, SLEW_LOW)
    return "\n".join([
        f"* {cell} falling input at a {FINE_STEP_PS} ps largest step",
        *corner_lines(corner.process),
        f".temp {corner.temp:g}",
        f'.include "{netlist}"',
        f"vsupply vpwr 0 {vdd:g}",
        f"vin a 0 pulse({vdd:g} 0 {START_NS}n {ramp:.6g}n {ramp:.6g}n 1u 2u)",
        f"cload y 0 {load_pf * 1e-12:.6e}",
        f"xdut {' '.join(nodes[port] for port in ports_of(netlist))} {cell}",
        f".tran {FINE_STEP_PS / 10:g}p {stop_ns:.6g}n 0 {FINE_STEP_PS:g}p",
        f".meas tran delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} {edge}=1",
        f".meas tran transition trig v(y) val={vdd * first:g} {edge}=1 "
        f"targ v(y) val={vdd * second:g} {edge}=1",
        ".end"]) + "\n"


def agrees(table_ps: float, fine_ps: float) -> bool:
    difference = abs(table_ps - fine_ps)
    return difference <= FAST_AGREEMENT_PS or difference <= FAST_AGREEMENT_SHARE * fine_ps


@pytest.mark.tools
def test_the_fastest_entry_agrees_with_a_fine_step(extracted, tmp_path):
    data, deck, printed = characterised(extracted, "INV_X1", TYPICAL, tmp_path / "table")
    arc, = data.arcs
    run = run_of(deck, Event("A", False, ()), 0, 0)
    print(f"table run {run.key}: slew {run.slew_ns} ns, load {run.load_pf} pF, "
          f"largest step {step_of(printed, run.key):g} ps, stop {run.stop_ns:.6g} ns")

    deck_text = edge_deck(extracted["INV_X1"], "INV_X1", TYPICAL, run.slew_ns, run.load_pf,
                          run.stop_ns, output_rises=True)
    fine = run_ngspice(deck_text, tmp_path / "fine")
    for name, table_ns, fine_s in (("cell_rise", arc.cell_rise.at(0, 0), fine["delay"]),
                                   ("rise_transition", arc.rise_transition.at(0, 0),
                                    fine["transition"])):
        table_ps, fine_ps = table_ns * 1000, fine_s * 1e12
        print(f"  {name} at 0,0: table {table_ps:.3f} ps, {FINE_STEP_PS} ps step "
              f"{fine_ps:.3f} ps, difference {table_ps - fine_ps:+.3f} ps "
              f"({(table_ps - fine_ps) / fine_ps:+.2%})")
        assert agrees(table_ps, fine_ps), f"{name} at 0,0 is off by more than " \
            f"{FAST_AGREEMENT_PS} ps and {FAST_AGREEMENT_SHARE:.0%}"


# DCVSL energy split

def xor_event_deck(netlist: Path, slew_ns: float, load_pf: float, stop_ns: float) -> str:
    """DCVSL_XOR2 with A rising and A_N falling at B = 0, one supply for VPWR and VPB."""
    vdd = TYPICAL.vdd
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    nodes = {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "Y": "y", "Y_N": "y_n",
             "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    return "\n".join([
        "* DCVSL_XOR2 supply energy of A rising at B = 0",
        *corner_lines(TYPICAL.process),
        f".temp {TYPICAL.temp:g}",
        f'.include "{netlist}"',
        f"vsupply vpwr 0 {vdd:g}",
        f"va a 0 pulse(0 {vdd:g} {START_NS}n {ramp:.6g}n {ramp:.6g}n 1u 2u)",
        f"va_n a_n 0 pulse({vdd:g} 0 {START_NS}n {ramp:.6g}n {ramp:.6g}n 1u 2u)",
        "vb b 0 0",
        f"vb_n b_n 0 {vdd:g}",
        f"cy y 0 {load_pf * 1e-12:.6e}",
        f"cy_n y_n 0 {load_pf * 1e-12:.6e}",
        f"xdut {' '.join(nodes[port] for port in ports_of(netlist))} DCVSL_XOR2",
        f".tran {ENERGY_STEP_PS / 10:g}p {stop_ns:.6g}n 0 {ENERGY_STEP_PS:g}p",
        f".meas tran charge integ i(vsupply) from=0 to={stop_ns:.6g}n",
        f".meas tran y_end find v(y) at={stop_ns - SETTLED_BEFORE_NS:.6g}n",
        f".meas tran y_n_end find v(y_n) at={stop_ns - SETTLED_BEFORE_NS:.6g}n",
        ".end"]) + "\n"


@pytest.mark.tools
def test_the_dcvsl_event_energy_is_counted_once(extracted, tmp_path):
    data, deck, _ = characterised(extracted, "DCVSL_XOR2", TYPICAL, tmp_path / "table")
    vdd = TYPICAL.vdd
    side = (("B", False), ("B_N", True))
    slew_index, load_index = ENERGY_POINT
    event = Event("A", True, side)
    run = run_of(deck, event, slew_index, load_index)
    print(f"event A rising, A_N falling at B=0, B_N=1: run {run.key} at point "
          f"{slew_index},{load_index} (slew {run.slew_ns} ns, load {run.load_pf} pF), "
          f"window 0 to {run.stop_ns:.6g} ns")

    # take the two outputs' shares from the tables that the Liberty writer receives
    rising, = [arc for arc in data.arcs if (arc.pin, arc.output, arc.positive) == ("A", "Y", True)]
    falling, = [arc for arc in data.arcs
                if (arc.pin, arc.output, arc.positive) == ("A", "Y_N", False)]
    assert rising.rise_energy.loads[load_index] == run.load_pf
    share_y = rising.rise_energy.at(slew_index, load_index) * 1e-12
    share_y_n = falling.fall_energy.at(slew_index, load_index) * 1e-12

    # add back the load and the leakage that the characteriser takes out
    load = run.load_pf * 1e-12 * vdd ** 2
    leakage = {frozenset(state.items()): nanowatts * 1e-9 for state, nanowatts in data.leakage}
    middle = START_NS + run.slew_ns / (SLEW_HIGH - SLEW_LOW) / 2
    before = leakage[frozenset(event.before(data.logic).items())]
    after = leakage[frozenset(event.after(data.logic).items())]
    leaked = before * middle * 1e-9 + after * (run.stop_ns - middle) * 1e-9

    # simulate the event on its own
    measures = run_ngspice(xor_event_deck(extracted["DCVSL_XOR2"], run.slew_ns, run.load_pf,
                                          run.stop_ns), tmp_path / "supply")
    assert measures["y_end"] > 0.95 * vdd and measures["y_n_end"] < 0.05 * vdd
    supply = -measures["charge"] * vdd

    once = share_y + share_y_n + load + leaked
    twice = 2 * share_y + 2 * share_y_n + load + leaked
    print(f"  Y share {share_y * 1e15:.3f} fJ, Y_N share {share_y_n * 1e15:.3f} fJ, "
          f"load {load * 1e15:.3f} fJ, leakage {leaked * 1e15:.5f} fJ")
    print(f"  supply simulation {supply * 1e15:.3f} fJ; counted once {once * 1e15:.3f} fJ "
          f"({once / supply - 1:+.2%}), counted twice {twice * 1e15:.3f} fJ "
          f"({twice / supply - 1:+.2%})")
    assert abs(once - supply) <= ENERGY_AGREEMENT * supply
    assert abs(twice - supply) > ENERGY_AGREEMENT * supply, \
        "counting the event twice must not agree with its supply energy"


# a buffer's output stage and a tie cell

def test_a_buffer_is_scaled_by_its_output_stage():
    rules = load_rules(RULES)
    buffer = read_netlist(ROOT / "cells" / "BUF_X4.spice", rules)
    inverter = read_netlist(ROOT / "cells" / "INV_X1.spice", rules)
    assert drive_scale_pf(buffer) == pytest.approx(4 * input_scale_pf(buffer))
    assert drive_scale_pf(inverter) == pytest.approx(input_scale_pf(inverter))


def test_liberty_functions_name_only_pins():
    rules = load_rules(RULES)
    for name, expected in (("BUF_X4", {"Y": "A"}), ("TIE", {"HI": "1", "LO": "0"}),
                           ("INV_X1", {"Y": "!(A)"})):
        circuit = read_netlist(ROOT / "cells" / f"{name}.spice", rules)
        assert functions_of(circuit, cell_logic(circuit)) == expected


@pytest.mark.tools
def test_a_buffer_edge_into_a_heavy_load_agrees_with_a_fine_step(extracted, tmp_path):
    # 16 times the load scale; with loads and steps scaled from the buffer's input, this
    # point (then 38.9 fF) missed the slew by 12 %
    slow = CORNERS["ss_100C_1v60"]
    data, deck, printed = characterised(extracted, "BUF_X4", slow, tmp_path / "table")
    arc, = data.arcs
    run = run_of(deck, Event("A", False, ()), 2, 5)
    print(f"table run {run.key}: slew {run.slew_ns} ns, load {run.load_pf} pF, "
          f"largest step {step_of(printed, run.key):g} ps, stop {run.stop_ns:.6g} ns")
    fine = run_ngspice(edge_deck(extracted["BUF_X4"], "BUF_X4", slow, run.slew_ns, run.load_pf,
                                 run.stop_ns, output_rises=False), tmp_path / "fine")
    for name, table_ns, fine_s in (("cell_fall", arc.cell_fall.at(2, 5), fine["delay"]),
                                   ("fall_transition", arc.fall_transition.at(2, 5),
                                    fine["transition"])):
        table_ps, fine_ps = table_ns * 1000, fine_s * 1e12
        print(f"  {name} at 2,5: table {table_ps:.3f} ps, fine {fine_ps:.3f} ps "
              f"({(table_ps - fine_ps) / fine_ps:+.2%})")
        assert abs(table_ps - fine_ps) <= HEAVY_AGREEMENT_SHARE * fine_ps, \
            f"{name} at 2,5 is off by more than {HEAVY_AGREEMENT_SHARE:.0%}"


@pytest.mark.tools
def test_a_tie_cell_has_one_leakage_state_and_no_arc(extracted, tmp_path):
    data, deck, printed = characterised(extracted, "TIE", TYPICAL, tmp_path / "tie")
    print(f"TIE leakage: {data.leakage}")
    assert data.arcs == [] and data.capacitance == {}
    (state, leakage), = data.leakage
    # both devices conduct and only gates hang on the outputs, so no channel leaks
    assert state == {} and abs(leakage) < 1e-3


# every delay and transition entry of a committed Liberty cell against a fine step

def fine_step_text(text: str) -> str:
    """A deck's text with the largest step of every transient set to TABLE_STEP_PS."""
    lines, changed = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"tran \S+ (\S+) 0 \S+", line.strip())
        if match:
            line = f"tran {TABLE_STEP_PS / 10:g}p {match.group(1)} 0 {TABLE_STEP_PS:g}p"
            changed += 1
        lines.append(line)
    assert changed, "the deck holds no transient to refine"
    return "\n".join(lines) + "\n"


def table_misses(cell: LibertyCell, arcs) -> tuple[list[str], tuple[float, str]]:
    """The delay and transition entries of a Liberty cell further than 5 % or 2 ps from the
    arcs' tables, and the worst entry as a share of its bound. A timing group or an arc
    without its partner, or indices that differ, raise."""
    groups = {(pin, group.related_pin, group.sense): group
              for pin, found in cell.timing.items() for group in found}
    wanted = {(arc.output, arc.pin, "positive_unate" if arc.positive else "negative_unate"): arc
              for arc in arcs}
    if set(groups) != set(wanted):
        raise BuildError(f"{cell.name}: timing groups {sorted(groups)} differ from the arcs "
                         f"{sorted(wanted)}")
    misses, worst = [], (-1.0, "")
    for key, arc in sorted(wanted.items()):
        for name in DELAY_TABLES:
            if name not in groups[key].tables:
                raise BuildError(f"{cell.name} {key[1]} to {key[0]}: no {name} table")
            slews, loads, values = groups[key].tables[name]
            table = getattr(arc, name)
            if (slews != pytest.approx(list(table.slews), abs=1e-6)
                    or loads != pytest.approx(list(table.loads), abs=1e-6)):
                raise BuildError(f"{cell.name} {key[1]} to {key[0]} {name}: indices differ")
            for slew_index, load_index in product(range(len(slews)), range(len(loads))):
                kept = values[slew_index][load_index] * 1000
                fine = table.at(slew_index, load_index) * 1000
                bound = max(TABLE_BOUND_SHARE * abs(fine), TABLE_BOUND_PS)
                text = (f"{cell.name} {key[1]} to {key[0]} {name} at {slew_index},{load_index}: "
                        f"Liberty {kept:.2f} ps, fine step {fine:.2f} ps "
                        f"({kept - fine:+.2f} ps against {bound:.2f} ps)")
                share = abs(kept - fine) / bound
                if share > worst[0]:
                    worst = (share, text)
                if share > 1:
                    misses.append(text)
    return misses, worst


def one_arc_table(values, pin="A", output="Y", positive=False):
    """An arc whose four delay tables hold the same values, in ns."""
    slews, loads = (0.01, 0.02), (0.001, 0.002)
    table = Table(slews, loads, values)
    return Arc(pin, output, positive, table, table, table, table, table, table)


def liberty_of(arc, change=None) -> LibertyCell:
    """A Liberty cell holding the arc's tables, with one table changed where asked."""
    group = TimingGroup(arc.pin, "positive_unate" if arc.positive else "negative_unate")
    for name in DELAY_TABLES:
        group.tables[name] = (list(arc.cell_rise.slews), list(arc.cell_rise.loads),
                              [list(row) for row in arc.cell_rise.values])
    if change:
        change(group)
    return LibertyCell("ZK_TEST", timing={arc.output: [group]})


@pytest.mark.parametrize("fine_ps, kept_ps, within", [
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 18.01, True), (20.0, 17.99, False),
    (200.0, 209.99, True), (200.0, 210.01, False), (200.0, 190.01, True), (200.0, 189.99, False)])
def test_a_table_entry_just_past_its_bound_is_a_miss(fine_ps, kept_ps, within):
    fine = one_arc_table([[fine_ps / 1000] * 2] * 2)
    kept = one_arc_table([[fine_ps / 1000, fine_ps / 1000], [fine_ps / 1000, kept_ps / 1000]])
    misses, (share, text) = table_misses(liberty_of(kept), [fine])
    print(f"fine {fine_ps} ps, Liberty {kept_ps} ps: {len(misses)} misses, worst {text}")
    assert (misses == []) == within
    assert "at 1,1" in text
    assert len(misses) == (0 if within else 4)  # one in each of the four tables


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_table_entry_is_the_larger_share_in_either_order(order):
    # 3 ps over 100 ps (0.6 of its bound) and 1.8 ps over 20 ps (0.9 of its bound)
    fine = [[0.100, 0.020][::order]] * 2
    kept = [[0.103, 0.0218][::order]] * 2
    misses, (share, text) = table_misses(liberty_of(one_arc_table(kept)), [one_arc_table(fine)])
    print(f"worst {share:.3f}: {text}")
    assert misses == [] and share == pytest.approx(0.9)
    assert "fine step 20.00 ps" in text


@pytest.mark.parametrize("change", ["no group", "no table", "other indices", "other sense"])
def test_a_liberty_cell_that_does_not_match_its_arcs_fails(change):
    arc = one_arc_table([[0.02, 0.03], [0.04, 0.05]])
    if change == "no group":
        cell = LibertyCell("ZK_TEST")
    elif change == "no table":
        cell = liberty_of(arc, lambda group: group.tables.pop("rise_transition"))
    elif change == "other indices":
        cell = liberty_of(arc, lambda group: group.tables.update(
            cell_fall=([0.01, 0.03], [0.001, 0.002], [[0.02, 0.03], [0.04, 0.05]])))
    else:
        cell = liberty_of(arc, lambda group: setattr(group, "sense", "positive_unate"))
    print(f"comparing a Liberty cell with {change}")
    failure(lambda: table_misses(cell, [arc]))


def test_a_garbled_liberty_fails_before_any_comparison(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("zk") {\n  cell ("INV_X4") {\n    pin ("Y") {\n')
    print(f"reading {path}")
    failure(lambda: read_liberty(path))
    failure(lambda: read_liberty(tmp_path / "missing.lib"))


def test_every_transient_of_a_deck_takes_the_fine_step():
    text = "* deck\n.control\ntran 0.4p 1.2n 0 4p\ntran $&print_step 3.5n 0 $&largest\n.endc\n"
    fine = fine_step_text(text)
    print(fine)
    assert fine.count(f"0 {TABLE_STEP_PS:g}p") == 2 and "largest" not in fine
    with pytest.raises(AssertionError):
        fine_step_text("* deck\n.control\nop\n.endc\n")


@pytest.mark.tools
@pytest.mark.parametrize("cell, corner", TABLE_CELLS)
def test_every_committed_delay_and_transition_lies_near_a_fine_step(extracted, tmp_path, cell,
                                                                   corner):
    with pytest.MonkeyPatch.context() as patch:
        text = Deck.text
        patch.setattr(Deck, "text", lambda deck: fine_step_text(text(deck)))
        data, deck, _ = characterised(extracted, cell, CORNERS[corner], tmp_path / "fine")
    liberty = read_liberty(ROOT / "liberty" / f"zk_{corner}.lib", {cell})
    assert cell in liberty, f"the committed {corner} Liberty holds no {cell}"
    misses, (share, text) = table_misses(liberty[cell], data.arcs)
    print(f"{cell} at {corner}: {len(misses)} entries past 5 % or 2 ps of a "
          f"{TABLE_STEP_PS:g} ps step; worst at {share:.2f} of its bound: {text}")
    for line in misses:
        print(f"  miss: {line}")

    # a miss stands only under its pending row, and a row stands only over a miss
    listed = pending_rows(PENDING.read_text(), TABLE_MISS_KEY)
    key = f"{cell}/{corner}"
    if misses:
        assert key in listed, f"misses without a {TABLE_MISS_KEY}{key} row in signoff/pending"
    else:
        assert key not in listed, f"{TABLE_MISS_KEY}{key} stands over a cell that passes"
