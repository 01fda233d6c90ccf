"""Logical effort benches on an extracted inverter"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from library import extract_cells
from zone_knit.characterise import Corner
from zone_knit.effort import scaled_subckt
from zone_knit.spice import SUPPLY_NODES, corner_lines, ports_of, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
COPIES = 3

pytestmark = pytest.mark.tools


@pytest.fixture(scope="module")
def inverter(tmp_path_factory) -> Path:
    project = tmp_path_factory.mktemp("extracted")
    return extract_cells(["INV_X1"], project)["INV_X1"]


def instance(name: str, ports: list[str], into: str, out: str, cell: str, extra: str = "") -> str:
    nets = [SUPPLY_NODES.get(port) or {"A": into, "Y": out}[port] for port in ports]
    return f"{name} {' '.join(nets)} {cell} {extra}".rstrip()


def test_a_scaled_copy_loads_like_separate_copies(inverter, tmp_path):
    # one inverter drives three copies as one scaled instance, another three separate copies
    scaled = tmp_path / "scaled.spice"
    scaled.write_text(scaled_subckt(inverter, "zk_scaled"))
    ports = ports_of(inverter)
    lines = ["* scaled copies against separate copies", *corner_lines(TT.process),
             f".temp {TT.temp:g}", f'.include "{inverter}"', f'.include "{scaled}"',
             "vvpwr vpwr 0 1.8", "vin in 0 pulse(0 1.8 0.1n 50p 50p 1n 2n)",
             instance("xa", ports, "in", "ya", "INV_X1"),
             instance("xb", ports, "in", "yb", "INV_X1"),
             instance("xla", ports, "ya", "za", "zk_scaled", f"mm={COPIES}")]
    lines += [instance(f"xlb{copy}", ports, "yb", f"zb{copy}", "INV_X1") for copy in range(COPIES)]
    for label in ("a", "b"):
        lines += [f".meas tran fall_{label} trig v(in) val=0.9 rise=1 targ v(y{label}) val=0.9 "
                  f"fall=1",
                  f".meas tran rise_{label} trig v(in) val=0.9 fall=1 targ v(y{label}) val=0.9 "
                  f"rise=1"]
    lines += [".tran 0.1p 2.1n 0 1p", ".end"]
    print(f"timing INV_X1 into {COPIES} copies, scaled and separate")
    measures = run_ngspice("\n".join(lines) + "\n", tmp_path / "run")
    for edge in ("rise", "fall"):
        scaled_ps, separate_ps = measures[f"{edge}_a"] * 1e12, measures[f"{edge}_b"] * 1e12
        print(f"  {edge}: scaled {scaled_ps:.2f} ps, separate {separate_ps:.2f} ps")
        assert scaled_ps == pytest.approx(separate_ps, rel=0.002)


def project_copy(folder: Path) -> Path:
    copy = folder / "project"
    for name in ("src", "studies", "cells", "rules", "signoff"):
        shutil.copytree(ROOT / name, copy / name)
    return copy


def run_cross_check(copy: Path, netlist: Path) -> subprocess.CompletedProcess:
    netlists = copy / "extracted"
    netlists.mkdir()
    shutil.copy(netlist, netlists / netlist.name)
    command = [sys.executable, "studies/logical_effort.py", "--cross-check-only", "-j", "1",
               "--netlists", str(netlists)]
    print(f"running {' '.join(command[1:])} in {copy}")
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_the_cross_check_holds_on_the_clean_fit(inverter, tmp_path):
    result = run_cross_check(project_copy(tmp_path), inverter)
    assert result.returncode == 0
    assert "the ring cross-check holds at every corner" in result.stdout


@pytest.mark.parametrize("patch", ["effort_edges_swapped.patch", "effort_p_doubled.patch"])
def test_a_planted_fit_bug_fails_the_cross_check(inverter, tmp_path, patch):
    copy = project_copy(tmp_path)
    print(f"planting {patch} in a copy of the project")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    result = run_cross_check(copy, inverter)
    assert result.returncode == 1
    assert "the ring cross-check failed" in result.stdout


def test_the_chain_edges_match_the_liberty_transitions(inverter, tmp_path):
    # the input of the timed stage is the edge that the cell makes at h = 4, so at ss, where
    # the inverter's edges differ by about 15 %, it must match the Liberty transition of the
    # same edge at four loads and not the other edge's
    sys.path.insert(0, str(ROOT / "studies"))
    from compare_kit import interpolate
    from zone_knit.characterise import cell_logic
    from zone_knit.effort import chains_of, run_chains
    from zone_knit.liberty import parse_numbers, read_liberty
    from zone_knit.netlist import read_netlist
    from zone_knit.rules import load_rules

    corner = Corner("ss_100C_1v60", "ss", 1.6, 100)
    logic = cell_logic(read_netlist(ROOT / "cells" / "INV_X1.spice", load_rules()))
    chains = chains_of(logic)
    print(f"sweeping INV_X1 at {corner.name}")
    sweeps = run_chains(logic, inverter, chains, corner, tmp_path / "chains")
    cell = read_liberty(ROOT / "liberty" / f"zk_{corner.name}.lib", {"INV_X1"})["INV_X1"]
    load = 4 * parse_numbers(cell.pins["A"]["capacitance"], "INV_X1 A")[0]

    def liberty(table: str, slew_ps: float) -> float:
        return 1e3 * interpolate(cell.timing["Y"][0].tables[table], slew_ps * 1e-3, load, table)

    # the rising output's input is the falling edge of the stage before, and the other way
    falling_input = sweeps[(0, "Y", "rise")].input_transition_ps
    rising_input = sweeps[(0, "Y", "fall")].input_transition_ps
    expected_fall = liberty("fall_transition", rising_input)
    expected_rise = liberty("rise_transition", falling_input)
    print(f"  falling edge: chain {falling_input:.1f} ps, Liberty {expected_fall:.1f} ps")
    print(f"  rising edge: chain {rising_input:.1f} ps, Liberty {expected_rise:.1f} ps")
    assert falling_input == pytest.approx(expected_fall, rel=0.05)
    assert rising_input == pytest.approx(expected_rise, rel=0.05)
    assert abs(expected_fall - expected_rise) / expected_rise > 0.10


# a compound cell's row against a chain of separate instances

SEPARATE_H = 4
SEPARATE_STAGES = 5
SEPARATE_WINDOW_NS = 2.0


@pytest.fixture(scope="module")
def nand2(tmp_path_factory) -> Path:
    project = tmp_path_factory.mktemp("extracted_nand2")
    return extract_cells(["NAND2_X1"], project)["NAND2_X1"]


def separate_chain_deck(netlist: Path, pin: str, side: dict[str, bool]) -> str:
    """A chain of NAND2_X1 in which stage k holds h^(k-1) instances of their own, each driving
    h instances of the next stage, with no multiplier anywhere; stage 3 is timed."""
    ports = ports_of(netlist)
    start, ramp = 0.1, 0.02
    stop = start + 2 * SEPARATE_WINDOW_NS
    lines = ["* NAND2_X1 chain of separate instances", *corner_lines(TT.process),
             f".temp {TT.temp:g}", f'.include "{netlist}"', "vvpwr vpwr 0 1.8",
             f"vsource s1_0 0 pulse(0 1.8 {start}n {ramp}n {ramp}n {SEPARATE_WINDOW_NS}n "
             f"{4 * SEPARATE_WINDOW_NS}n)"]

    # stage k, instance j takes its input from instance j // h of stage k - 1
    for stage in range(1, SEPARATE_STAGES + 1):
        for copy in range(SEPARATE_H ** (stage - 1)):
            into = f"s{stage}_{copy}" if stage == 1 else f"y{stage - 1}_{copy // SEPARATE_H}"
            nets = []
            for port in ports:
                if port in SUPPLY_NODES:
                    nets.append(SUPPLY_NODES[port])
                elif port == pin:
                    nets.append(into)
                elif port == "Y":
                    nets.append(f"y{stage}_{copy}")
                else:
                    nets.append("vpwr" if side[port] else "0")
            lines.append(f"x{stage}_{copy} {' '.join(nets)} NAND2_X1")

    # stage 3 falls after the first source edge and rises after the second; KLU solves the
    # 341 instances in about 60 % of the default solver's time
    lines += [".save v(y2_0) v(y3_0) v(y5_0)", ".option klu", ".control", "set num_threads=1",
              f"tran 1p {stop + start:.6g}n 0 5p",
              "meas tran fall trig v(y2_0) val=0.9 rise=1 targ v(y3_0) val=0.9 fall=1",
              "meas tran rise trig v(y2_0) val=0.9 fall=1 targ v(y3_0) val=0.9 rise=1",
              f"meas tran settled_mid find v(y5_0) at={start + SEPARATE_WINDOW_NS:.6g}n",
              f"meas tran settled_end find v(y5_0) at={stop:.6g}n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_a_compound_row_agrees_with_a_chain_of_separate_instances(nand2, tmp_path):
    # the study's bench stands for h^(k-1) copies by a multiplier on one copy; here every copy
    # is an instance of its own, so the row's g h + p must hold without the multiplier
    from zone_knit.characterise import cell_logic
    from zone_knit.effort import EDGES, chains_of, fit_line, run_chains
    from zone_knit.netlist import read_netlist
    from zone_knit.rules import load_rules

    logic = cell_logic(read_netlist(ROOT / "cells" / "NAND2_X1.spice", load_rules()))
    chains = [chain for chain in chains_of(logic)
              if chain.pin == "B" and chain.side == (("A", True),)]
    assert len(chains) == 1
    print("sweeping NAND2_X1 pin B at A=1 with the study's chain")
    sweeps = run_chains(logic, nand2, chains, TT, tmp_path / "study")
    print(f"timing NAND2_X1 pin B at A=1 in a chain of {sum(4 ** k for k in range(5))} "
          f"separate instances at h = {SEPARATE_H}")
    measures = run_ngspice(separate_chain_deck(nand2, "B", {"A": True}), tmp_path / "separate")
    for moment in ("mid", "end"):
        level = measures[f"settled_{moment}"]
        assert min(level, 1.8 - level) < 0.05 * 1.8, f"the last stage sits at {level:.3f} V"
    for edge in EDGES:
        line = fit_line(sweeps[(0, "Y", edge)].delays_ps, f"NAND2_X1 B {edge}")
        row_ps, separate_ps = line.at(SEPARATE_H), measures[edge] * 1e12
        print(f"  {edge}: g h + p {row_ps:.2f} ps, separate instances {separate_ps:.2f} ps, "
              f"{(separate_ps - row_ps) / row_ps:+.2%}")
        assert separate_ps == pytest.approx(row_ps, rel=0.03)
