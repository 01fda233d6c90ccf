"""Logical effort fit, chains and cross-check"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from zone_knit.cell import BuildError
from zone_knit.characterise import Corner, cell_logic
from zone_knit.effort import (EDGES, H_STEPS, RESIDUAL_LIMIT, RING_LIMIT, SETTLED, Line, Rings,
                              Unit, causing_input, chains_of, cross_check, fit_line, measure_name,
                              read_chains, read_rings, scaled_subckt, worst_point)
from zone_knit.netlist import read_netlist
from zone_knit.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import logical_effort  # noqa: E402

TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


def logic_of(name):
    return cell_logic(read_netlist(ROOT / "cells" / f"{name}.spice", load_rules()))


def on_line(slope, intercept, changes=None):
    delays = {h: slope * h + intercept for h in H_STEPS}
    delays.update(changes or {})
    return delays


# the fit

def test_a_straight_sweep_gives_its_line():
    print("fitting d = 21 h + 19")
    line = fit_line(on_line(21.0, 19.0), "inverter")
    assert line.slope == pytest.approx(21.0)
    assert line.intercept == pytest.approx(19.0)
    assert abs(line.residual) < 1e-9
    assert line.at(4) == pytest.approx(103.0)


def test_the_fit_agrees_with_numpy():
    print("comparing the fit with numpy.polyfit on a bent sweep")
    delays = on_line(30.0, 90.0, {1: 121.0, 8: 335.0})
    line = fit_line(delays, "bent")
    slope, intercept = np.polyfit(H_STEPS, [delays[h] for h in H_STEPS], 1)
    assert line.slope == pytest.approx(slope)
    assert line.intercept == pytest.approx(intercept)


def test_a_sweep_with_a_missing_point_stops():
    delays = on_line(21.0, 19.0)
    del delays[6]
    with pytest.raises(BuildError, match="no delay at h = 6"):
        fit_line(delays, "inverter")


def test_a_point_outside_the_sweep_stops():
    with pytest.raises(BuildError, match="outside the sweep"):
        fit_line(on_line(21.0, 19.0, {5: 124.0}), "inverter")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -5.0])
def test_a_delay_that_is_not_a_positive_number_stops(value):
    with pytest.raises(BuildError, match="the delay at h = 3"):
        fit_line(on_line(21.0, 19.0, {3: value}), "inverter")


@pytest.mark.parametrize("later", [81.9, 82.0])
def test_a_delay_that_falls_or_stays_as_h_rises_stops(later):
    # 82 ps at h = 3 against 82 ps or less at h = 4
    with pytest.raises(BuildError, match="falls from 82.00 ps at h = 3"):
        fit_line(on_line(21.0, 19.0, {3: 82.0, 4: later}), "inverter")


def residual_share(bump: float) -> float:
    """The largest residual for its own point's delay when h = 1 moves by bump."""
    delays = on_line(10.0, 20.0, {1: 30.0 + bump})
    slope, intercept = np.polyfit(H_STEPS, [delays[h] for h in H_STEPS], 1)
    return max(abs(delays[h] - slope * h - intercept) / delays[h] for h in H_STEPS)


def bump_for(share: float) -> float:
    """The bump at h = 1 whose worst residual is share of its own point's delay."""
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if residual_share(middle) < share else (low, middle)
    return (low + high) / 2


def test_a_residual_just_under_the_limit_passes():
    bump = bump_for(RESIDUAL_LIMIT * 0.99)
    print(f"a bump of {bump:.3f} ps at h = 1 leaves a residual of 1.98 % of that point's delay")
    line = fit_line(on_line(10.0, 20.0, {1: 30.0 + bump}), "bent")
    assert abs(line.residual_share) == pytest.approx(RESIDUAL_LIMIT * 0.99)


def test_a_residual_just_past_the_limit_stops():
    bump = bump_for(RESIDUAL_LIMIT * 1.01)
    print(f"a bump of {bump:.3f} ps at h = 1 leaves a residual of 2.02 % of that point's delay")
    with pytest.raises(BuildError, match="at h = 1 lies .* over 2% of its delay"):
        fit_line(on_line(10.0, 20.0, {1: 30.0 + bump}), "bent")


def test_the_residual_is_judged_against_its_own_point():
    # a 1.5 ps bump leaves a residual of 0.853 ps at h = 1, 2.7 % of that 31.5 ps point, but
    # at h = 8 only 0.544 ps, 0.5 % of 101.5 ps, so only the first stops the fit; the old
    # limit, 2 % of the largest delay (2.03 ps), passed both
    fit_line(on_line(10.0, 20.0, {8: 101.5}), "bent at h = 8")
    with pytest.raises(BuildError, match="at h = 1 lies \\+0.85 ps \\(\\+2.7%\\)"):
        fit_line(on_line(10.0, 20.0, {1: 31.5}), "bent at h = 1")


@pytest.mark.parametrize("residuals, delays, worst", [
    ({1: 1.0, 8: -1.5}, {1: 40.0, 8: 120.0}, 1),
    ({8: -1.5, 1: 1.0}, {8: 120.0, 1: 40.0}, 1),
    ({1: 0.2, 8: -3.0}, {1: 40.0, 8: 120.0}, 8),
    ({8: -3.0, 1: 0.2}, {8: 120.0, 1: 40.0}, 8)])
def test_the_worst_point_is_the_largest_for_its_own_delay_in_either_order(residuals, delays,
                                                                          worst):
    # 1.0 ps of 40 ps (2.5 %) outweighs -1.5 ps of 120 ps (1.25 %), and -3.0 ps of 120 ps
    # (2.5 %) outweighs 0.2 ps of 40 ps (0.5 %)
    assert worst_point(residuals, delays) == worst


@pytest.mark.parametrize("residuals, delays", [({}, {}), ({1: 0.1}, {2: 30.0})])
def test_residuals_without_their_delays_raise(residuals, delays):
    with pytest.raises(BuildError):
        worst_point(residuals, delays)


def test_the_standard_errors_match_a_hand_calculation():
    # d = 100 h + 200 with +1 ps at h = 1 and -1 ps at h = 2. Over h = 1, 2, 3, 4, 6, 8 the
    # mean h is 4 and S_hh = 34. The bumps fit a slope of -1/34 and an intercept of 4/34, so
    # the residuals are (31, -36, -1, 0, 2, 4) / 34 ps and their squares sum to 2278/1156 ps^2.
    # Over 4 degrees of freedom s^2 = 0.492647, so the slope's error is sqrt(s^2 / 34) =
    # 0.120373 ps and the intercept's sqrt(s^2 (1/6 + 16/34)) = 0.560305 ps.
    line = fit_line(on_line(100.0, 200.0, {1: 301.0, 2: 399.0}), "bumped")
    print(f"slope {line.slope:.6f} +- {line.slope_error:.6f} ps, intercept "
          f"{line.intercept:.6f} +- {line.intercept_error:.6f} ps")
    assert line.slope == pytest.approx(100 - 1 / 34)
    assert line.intercept == pytest.approx(200 + 4 / 34)
    # the worst point is h = 1 (31/34 of 301 ps) and not the larger -36/34 of 399 ps at h = 2
    assert line.residual == pytest.approx(31 / 34)
    assert line.slope_error == pytest.approx(0.120373, abs=1e-6)
    assert line.intercept_error == pytest.approx(0.560305, abs=1e-6)

    # the same from the covariance matrix s^2 (X^T X)^-1
    design = np.column_stack([H_STEPS, np.ones(len(H_STEPS))])
    covariance = (2278 / 1156 / 4) * np.linalg.inv(design.T @ design)
    assert line.slope_error == pytest.approx(math.sqrt(covariance[0, 0]))
    assert line.intercept_error == pytest.approx(math.sqrt(covariance[1, 1]))


@pytest.mark.parametrize("intercept", [-10.0, -0.01, 0.0])
def test_a_line_that_does_not_meet_h_0_above_zero_stops(intercept):
    # d = 20 h - 10 gave p = -10 ps; a line through the origin has no parasitic delay at all
    with pytest.raises(BuildError, match="so p is not positive"):
        fit_line(on_line(20.0, intercept), "inverter")


def test_a_line_just_above_zero_at_h_0_passes():
    assert fit_line(on_line(20.0, 0.01), "inverter").intercept == pytest.approx(0.01)


def test_tau_and_p_inv_come_from_both_edges_of_the_inverter():
    # tau = (20 + 22) / 2 = 21 ps, p_inv = (18 + 20) / 2 / 21 = 0.905
    unit = Unit.of({"rise": Line(20.0, 18.0, 0.0), "fall": Line(22.0, 20.0, 0.0)})
    assert unit.tau_ps == pytest.approx(21.0)
    assert unit.p_inv == pytest.approx(19.0 / 21.0)


def test_a_flat_inverter_gives_no_tau():
    with pytest.raises(BuildError, match="tau is not positive"):
        Unit.of({"rise": Line(0.0, 18.0, 0.0), "fall": Line(0.0, 20.0, 0.0)})


@pytest.mark.parametrize("fall", [-11.0, -10.01, -10.0])
def test_an_inverter_without_a_positive_intercept_gives_no_p_inv(fall):
    # intercepts of 10 ps and fall average 0 ps or less; -32 ps against 10 ps gave p_inv -0.52
    with pytest.raises(BuildError, match="p_inv is not positive"):
        Unit.of({"rise": Line(20.0, 10.0, 0.0), "fall": Line(22.0, fall, 0.0)})


def test_an_inverter_just_above_zero_p_inv_passes():
    unit = Unit.of({"rise": Line(20.0, 10.0, 0.0), "fall": Line(22.0, -9.98, 0.0)})
    assert unit.p_inv == pytest.approx(0.01 / 21)


# the cross-check

LINES = {"rise": Line(29.5, 24.4, 0.0), "fall": Line(33.0, 34.6, 0.0)}


def rings_from(lines, change=None):
    """Rings that agree with the lines exactly, with one figure scaled."""
    plain = {edge: lines[edge].at(1) for edge in EDGES}
    loaded = {edge: lines[edge].at(4) for edge in EDGES}
    if change:
        which, edge, factor = change
        (plain if which == "plain" else loaded)[edge] *= factor
    return Rings(plain, loaded)


def test_rings_that_match_the_fit_pass():
    assert all(item.holds for item in cross_check(LINES, rings_from(LINES)))


@pytest.mark.parametrize("which", ["plain", "loaded"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("factor", [1 + RING_LIMIT * 1.05, 1 - RING_LIMIT * 1.05])
def test_a_ring_just_past_the_limit_fails(which, edge, factor):
    failed = [item for item in cross_check(LINES, rings_from(LINES, (which, edge, factor)))
              if not item.holds]
    assert failed and all(item.edge == edge for item in failed)


@pytest.mark.parametrize("which", ["plain", "loaded"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("factor", [1 + RING_LIMIT * 0.95, 1 - RING_LIMIT * 0.95])
def test_a_ring_just_inside_the_limit_passes(which, edge, factor):
    # the moved ring's own comparison and every comparison of the other edge hold; moving the
    # loaded ring also moves the rings' difference over 3 by more than the limit, so that
    # comparison is left out of the loaded case
    checks = cross_check(LINES, rings_from(LINES, (which, edge, factor)))
    own = "plain ring against g + p" if which == "plain" else "loaded ring against the fit at h = 4"
    assert all(item.holds for item in checks if item.edge != edge or item.what == own)
    if which == "plain":
        assert all(item.holds for item in checks)


def test_swapped_lines_fail_the_cross_check():
    # the ss inverter: the rise line against the fall ring differs by 14 to 22 %
    swapped = {"rise": LINES["fall"], "fall": LINES["rise"]}
    failed = [item for item in cross_check(swapped, rings_from(LINES)) if not item.holds]
    assert {item.edge for item in failed} == set(EDGES)


def test_a_doubled_p_fails_the_plain_ring():
    doubled = {edge: Line(line.slope, 2 * line.intercept, 0.0) for edge, line in LINES.items()}
    failed = [item for item in cross_check(doubled, rings_from(LINES)) if not item.holds]
    assert {item.what for item in failed} >= {"plain ring against g + p"}
    assert all(item.error < -0.3 for item in failed if "plain" in item.what)


def test_the_ring_difference_checks_the_slope():
    # a loaded ring 5 % fast moves (loaded - plain) / 3 by more than 3 %
    checks = cross_check(LINES, rings_from(LINES, ("loaded", "fall", 0.95)))
    failed = {item.what for item in checks if not item.holds}
    assert "ring difference over 3 against the slope" in failed


def test_rings_read_from_their_measures():
    measures = {"a1": 1.0e-9, "b1": 1.04e-9, "c1": 1.2e-9, "e1": 1.25e-9,
                "a4": 2.0e-9, "b4": 2.1e-9, "c4": 2.5e-9, "e4": 2.61e-9}
    rings = read_rings(measures, "rings")
    assert rings.plain["rise"] == pytest.approx(40.0)
    assert rings.plain["fall"] == pytest.approx(50.0)
    assert rings.loaded["rise"] == pytest.approx(100.0)
    assert rings.loaded["fall"] == pytest.approx(110.0)


def test_a_ring_with_a_missing_measure_fails():
    with pytest.raises(BuildError, match="no measure e4"):
        read_rings({"a1": 1e-9, "b1": 2e-9, "c1": 3e-9, "e1": 4e-9,
                    "a4": 1e-9, "b4": 2e-9, "c4": 3e-9}, "rings")


def test_a_ring_edge_that_is_not_positive_fails():
    with pytest.raises(BuildError, match="not positive"):
        read_rings({"a1": 1e-9, "b1": 1e-9, "c1": 3e-9, "e1": 4e-9,
                    "a4": 1e-9, "b4": 2e-9, "c4": 3e-9, "e4": 4e-9}, "rings")


# chains

def test_every_side_state_that_passes_an_edge_has_a_chain():
    chains = chains_of(logic_of("AOI21_X1"))
    found = sorted((chain.pin, chain.side) for chain in chains)
    print("AOI21_X1 chains:", found)
    assert found == [
        ("A1", (("A2", True), ("B", False))),
        ("A2", (("A1", True), ("B", False))),
        ("B", (("A1", False), ("A2", False))),
        ("B", (("A1", False), ("A2", True))),
        ("B", (("A1", True), ("A2", False)))]


def test_a_dcvsl_chain_drives_the_pair():
    chains = chains_of(logic_of("DCVSL_XOR2"))
    assert len(chains) == 4
    assert {chain.links for chain in chains} == {(("Y", "A"), ("Y_N", "A_N")),
                                                 (("Y", "B"), ("Y_N", "B_N"))}


@pytest.mark.parametrize("side, output, rises, source, source_rises", [
    (False, "Y", True, "A", True), (False, "Y", False, "A", False),
    (False, "Y_N", True, "A_N", True), (False, "Y_N", False, "A_N", False),
    (True, "Y", True, "A_N", True), (True, "Y", False, "A_N", False),
    (True, "Y_N", True, "A", True), (True, "Y_N", False, "A", False)])
def test_a_dcvsl_edge_is_timed_from_the_input_that_moves_the_same_way(side, output, rises,
                                                                       source, source_rises):
    logic = logic_of("DCVSL_XOR2")
    chain = next(chain for chain in chains_of(logic)
                 if chain.pin == "A" and chain.side == (("B", side),))
    found, direction, _ = causing_input(logic, chain, output, rises)
    assert (found, direction) == (source, source_rises)


@pytest.mark.parametrize("rises", [True, False])
def test_an_inverter_edge_is_timed_from_the_opposite_input_edge(rises):
    logic = logic_of("INV_X1")
    found, direction, pin_rises = causing_input(logic, chains_of(logic)[0], "Y", rises)
    assert (found, direction, pin_rises) == ("A", not rises, not rises)


def test_a_paired_pin_without_an_output_pair_stops():
    logic = logic_of("DCVSL_XOR2")
    logic.outputs.remove("Y_N")
    with pytest.raises(BuildError, match="has none to drive it"):
        chains_of(logic)


# chain measures

def chain_measures(logic, chains, change=None):
    measures = {}
    for index, chain in enumerate(chains):
        for output in chain.outputs:
            for h in H_STEPS:
                for edge in EDGES:
                    measures[measure_name("d", index, output, edge, h)] = (20 * h + 20) * 1e-12
                    measures[measure_name("s", index, output, edge, h)] = 50e-12
                measures[measure_name("e", index, output, "mid", h)] = 1.8
                measures[measure_name("e", index, output, "end", h)] = 0.0
    if change:
        name, value = change
        if value is None:
            del measures[name]
        else:
            measures[name] = value
    return measures


def test_chain_measures_give_each_sweep():
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    sweeps = read_chains(logic, chains, TT, chain_measures(logic, chains), "INV_X1")
    assert sweeps[(0, "Y", "rise")].delays_ps[8] == pytest.approx(180.0)
    assert sweeps[(0, "Y", "fall")].input_transition_ps == pytest.approx(50.0)


def test_a_missing_chain_measure_fails():
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    name = measure_name("d", 0, "Y", "fall", 6)
    with pytest.raises(BuildError, match=f"no measure {name}"):
        read_chains(logic, chains, TT, chain_measures(logic, chains, (name, None)), "INV_X1")


@pytest.mark.parametrize("level", [0.9, 1.8 * (1 - SETTLED) - 0.01, 1.8 * SETTLED + 0.01])
def test_a_last_stage_that_has_not_settled_fails(level):
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    name = measure_name("e", 0, "Y", "mid", 3)
    with pytest.raises(BuildError, match="the window is too short"):
        read_chains(logic, chains, TT, chain_measures(logic, chains, (name, level)), "INV_X1")


@pytest.mark.parametrize("settles", [(False, True), (True,)])
def test_a_chain_that_settles_late_runs_again_with_the_long_window(tmp_path, monkeypatch,
                                                                 settles):
    from zone_knit import effort
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    unsettled = (measure_name("e", 0, "Y", "mid", 8), 0.9)
    decks = []

    def fake_run(deck, folder):
        decks.append(deck)
        return chain_measures(logic, chains, None if settles[len(decks) - 1] else unsettled)

    monkeypatch.setattr(effort, "run_ngspice", fake_run)
    netlist = ROOT / "cells" / "INV_X1.spice"
    sweeps = effort.run_chains(logic, netlist, chains, TT, tmp_path)
    assert len(decks) == len(settles)
    # the window at h = 8 is that of the units of the last run
    units = effort.WINDOW_UNITS[len(settles) - 1]
    assert f"{effort.window_ns(TT, 8, units):.6g}n" in decks[-1]
    assert sweeps[(0, "Y", "rise")].delays_ps[8] == pytest.approx(180.0)


def test_a_measure_missing_in_the_short_window_runs_again(tmp_path, monkeypatch):
    from zone_knit import effort
    from zone_knit.spice import MeasureMissing
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    runs = []

    def fake_run(deck, folder):
        runs.append(folder)
        if len(runs) == 1:
            raise MeasureMissing(f"{folder}: measure d0_y_rise_h8 printed no value")
        return chain_measures(logic, chains)

    monkeypatch.setattr(effort, "run_ngspice", fake_run)
    sweeps = effort.run_chains(logic, ROOT / "cells" / "INV_X1.spice", chains, TT, tmp_path)
    assert [folder.name for folder in runs] == [f"window{units:g}"
                                                for units in effort.WINDOW_UNITS]
    assert sweeps[(0, "Y", "fall")].delays_ps[8] == pytest.approx(180.0)


def test_a_chain_unsettled_in_the_long_window_fails(tmp_path, monkeypatch):
    from zone_knit import effort
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    unsettled = (measure_name("e", 0, "Y", "end", 1), 0.9)
    runs = []
    monkeypatch.setattr(effort, "run_ngspice",
                        lambda deck, folder: runs.append(folder) or chain_measures(
                            logic, chains, unsettled))
    netlist = ROOT / "cells" / "INV_X1.spice"
    with pytest.raises(BuildError, match="the window is too short"):
        effort.run_chains(logic, netlist, chains, TT, tmp_path)
    assert len(runs) == len(effort.WINDOW_UNITS)


@pytest.mark.parametrize("level", [1.8 * SETTLED - 0.01, -1.8 * SETTLED + 0.01,
                                   1.8 * (1 - SETTLED) + 0.01, 1.8 * (1 + SETTLED) - 0.01])
def test_a_last_stage_just_inside_its_rail_passes(level):
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    name = measure_name("e", 0, "Y", "end", 3)
    read_chains(logic, chains, TT, chain_measures(logic, chains, (name, level)), "INV_X1")


@pytest.mark.parametrize("level", [-1.0, -1.8 * SETTLED - 0.01, 3.6, 1.8 * (1 + SETTLED) + 0.01])
def test_a_last_stage_outside_its_rails_fails(level):
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    name = measure_name("e", 0, "Y", "mid", 4)
    with pytest.raises(BuildError, match="outside its rails"):
        read_chains(logic, chains, TT, chain_measures(logic, chains, (name, level)), "INV_X1")


@pytest.mark.parametrize("transition", [0.0, -50e-12, math.nan, math.inf])
def test_an_input_transition_that_is_not_positive_fails(transition):
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    name = measure_name("s", 0, "Y", "rise", 4)
    with pytest.raises(BuildError, match="input transition of Y rise"):
        read_chains(logic, chains, TT, chain_measures(logic, chains, (name, transition)),
                    "INV_X1")


def test_the_least_positive_input_transition_passes():
    logic = logic_of("INV_X1")
    chains = chains_of(logic)
    name = measure_name("s", 0, "Y", "fall", 4)
    sweeps = read_chains(logic, chains, TT, chain_measures(logic, chains, (name, 1e-15)),
                         "INV_X1")
    assert sweeps[(0, "Y", "fall")].input_transition_ps == pytest.approx(0.001)


# the scaled netlist

EXTRACTED = """* CELL, extracted
.subckt CELL A Y VPWR VGND VPB VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 Y Y__t0 245.5
Cw0 A VNB 1.5e-17
.ends CELL
"""


def test_the_scaled_copy_multiplies_every_element(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(EXTRACTED)
    text = scaled_subckt(path, "copy")
    print(text)
    assert ".subckt copy A Y VPWR VGND VPB VNB mm=1" in text
    assert "w=1.2 l=0.15 m={mm}" in text
    assert "Rw0 Y Y__t0 {245.5/mm}" in text
    assert "Cw0 A VNB {1.5e-17*mm}" in text


@pytest.mark.parametrize("change, message", [
    (("Cw0 A VNB 1.5e-17\n", "Lw0 A VNB 1n\n"), "not a device, resistor or capacitor"),
    (("Cw0 A VNB 1.5e-17\n", "Cw0 A VNB\n+ 1.5e-17\n"), "not a device, resistor or capacitor"),
    (("l=0.15\nX1", "l=0.15 m=2\nX1"), "already has a multiplier"),
    (("245.5", "245.5.5"), "not a number"),
    (("245.5", "nan"), "not a finite number"),
    ((".ends CELL\n", ""), "no complete .subckt"),
    ((".subckt CELL", ".ends\n.subckt CELL"), "before .subckt"),
    ((".ends CELL\n", ".ends CELL\n.subckt OTHER A\n.ends\n"), "after .ends"),
])
def test_a_line_the_bench_cannot_scale_fails(tmp_path, change, message):
    path = tmp_path / "cell.spice"
    path.write_text(EXTRACTED.replace(*change, 1))
    with pytest.raises(BuildError, match=message):
        scaled_subckt(path, "copy")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match="not found"):
        scaled_subckt(tmp_path / "none.spice", "copy")


# the study's kit matches and pending rows

def test_the_kit_logic_renames_the_pins():
    logic = logical_effort.kit_logic(logic_of("AOI21_X1"), "kit_a21oi",
                                     {"A1": "A1", "A2": "A2", "B": "B1", "Y": "Y"})
    assert logic.inputs == ["A1", "A2", "B1"]
    assert logic.out({"A1": True, "A2": True, "B1": False}) == {"Y": False}
    assert logic.out({"A1": False, "A2": True, "B1": False}) == {"Y": True}


def test_the_kit_logic_of_a_dcvsl_cell_keeps_its_primary_inputs():
    logic = logical_effort.kit_logic(logic_of("DCVSL_XOR2"), "kit_xor2",
                                     {"A": "A", "B": "B", "Y": "X"})
    assert logic.inputs == ["A", "B"] and logic.outputs == ["X"]
    assert [logic.out({"A": a, "B": b})["X"] for a in (False, True) for b in (False, True)] \
        == [False, True, True, False]


def test_a_kit_match_without_a_pin_fails():
    with pytest.raises(BuildError, match="names no pin for B"):
        logical_effort.kit_logic(logic_of("AOI21_X1"), "kit", {"A1": "A1", "A2": "A2", "Y": "Y"})


def test_every_library_logic_cell_has_a_kit_match():
    from zone_knit.build import cell_kind, load_cell_list
    cells = load_cell_list(ROOT / "signoff" / "cells.toml")
    logic = [name for name in cells
             if cell_kind(ROOT / "cells" / f"{name}.spice") not in ("tap", "fill")]
    assert [name for name in logic if name not in logical_effort.MATCHES] == []


def test_a_miss_needs_its_row_and_a_row_needs_its_miss():
    assert logical_effort.check_misses({"DCVSL_XOR2"}, {"DCVSL_XOR2"}) == []
    unlisted = logical_effort.check_misses({"DCVSL_XOR2"}, set())
    assert len(unlisted) == 1 and "has no row plan:effort:DCVSL_XOR2" in unlisted[0]
    stale = logical_effort.check_misses(set(), {"NAND2_X1"})
    assert len(stale) == 1 and "every fit of NAND2_X1 holds" in stale[0]


def test_pending_rows_are_read_by_their_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:effort:DCVSL_XOR2   fits missed\nplan:study:other   reason\n")
    assert logical_effort.miss_rows(path) == {"DCVSL_XOR2"}
    with pytest.raises(BuildError, match="not found"):
        logical_effort.miss_rows(tmp_path / "none")


@pytest.mark.parametrize("patch", ["effort_edges_swapped.patch", "effort_p_doubled.patch"])
def test_each_fit_patch_applies_to_the_fit(tmp_path, patch):
    import shutil
    import subprocess
    print(f"applying {patch} to a copy of src/zone_knit/effort.py")
    copy = tmp_path / "src" / "zone_knit"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "src" / "zone_knit" / "effort.py", copy)
    patch_path = ROOT / "tests" / "faults" / patch
    assert patch_path.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch_path)], cwd=tmp_path, check=True)
    assert "deliberate test bug" in (copy / "effort.py").read_text()
