"""DCVSL margin bench tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit import margin
from zone_knit.margin import cases, highest_level, margin_deck, simulate
from zone_knit.sizing import load_cell
from zone_knit.spice import corner_lines, ports_of, run_ngspice

from library import extract_cells, stub_ngspice

ROOT = Path(__file__).resolve().parents[1]
TOML = ROOT / "cells" / "DCVSL_XOR2.toml"
SCHEMATIC = ROOT / "cells" / "DCVSL_XOR2.spice"
BENCH = ROOT / "benches" / "dcvsl_margin.sp"
STRONG_LOAD = ROOT / "tests" / "faults" / "dcvsl_strong_load.patch"
DEAD_PATH = ROOT / "tests" / "faults" / "dcvsl_dead_path.patch"
FIGURE = "xor2_gate_fraction"

# the sign-off's slow corner
PROCESS = "ss"
VDD = 1.60
TEMP = 100

# least rise of the figure under the strong load, and of a case counted as risen
FIGURE_RISE = 0.02
CASE_RISE = 0.01
# slow-ramp cross-check: agreement as a share of vdd, and the ramp's length
AGREEMENT = 0.03
RAMP_NS = 400



@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # run where the bench's relative cell paths resolve
    monkeypatch.chdir(ROOT)


def planted_copy(folder: Path, patch: Path) -> Path:
    """A copy of the schematic with one planted fault."""
    copy = folder / "cells" / SCHEMATIC.name
    copy.parent.mkdir(parents=True)
    shutil.copy(SCHEMATIC, copy)
    print(f"planting {patch.name} in a copy of the schematic")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    return copy


def run_bench(netlist: Path, folder: Path) -> tuple[float, dict[int, float]]:
    print(f"running the margin bench on {netlist} at {PROCESS}, {VDD} V, {TEMP} C")
    figures, levels = simulate(BENCH, [netlist], PROCESS, VDD, TEMP, folder)
    print(f"  {FIGURE} = {figures[FIGURE]:.4f}")
    return figures[FIGURE], levels


# case list

def test_xor2_cases_cover_every_path_from_the_other_tree():
    spec = load_cell(TOML)
    trees = {"true": spec.stages[0].pulldown, "false": spec.stages[1].pulldown}
    found = cases(spec)
    print(f"{len(found)} cases")
    assert len(found) == 8

    # two paths of each tree, each from two starting states
    paths = {(case.tree, case.path) for case in found}
    assert paths == {("true", frozenset({"A", "B_N"})), ("true", frozenset({"A_N", "B"})),
                     ("false", frozenset({"A", "B"})), ("false", frozenset({"A_N", "B_N"}))}
    for path in paths:
        assert sum((case.tree, case.path) == path for case in found) == 2

    # each path turns on from a state held by the other tree
    for case in found:
        other = "false" if case.tree == "true" else "true"
        assert all(case.after[name] for name in case.path)
        assert trees[other].conducts(case.before)
        assert not trees[case.tree].conducts(case.before)
        assert trees[case.tree].conducts(case.after)
        assert not trees[other].conducts(case.after)
        assert case.rises == (case.tree == "true")


# committed bench

def test_committed_bench_is_current():
    written = margin_deck([Path("cells/DCVSL_XOR2.toml")])
    print(f"comparing {BENCH.relative_to(ROOT)} with the generator's output")
    assert BENCH.read_text() == written, "rerun make bench"


# failing inputs

def test_a_missing_netlist_raises(tmp_path):
    with pytest.raises(BuildError, match="netlist not found"):
        simulate(BENCH, [tmp_path / "DCVSL_XOR2.spice"], PROCESS, VDD, TEMP, tmp_path / "run")


@pytest.mark.tools
def test_a_cell_that_never_overturns_raises(tmp_path):
    copy = planted_copy(tmp_path / "planted", DEAD_PATH)
    assert "XMN0 nt VGND n0" in copy.read_text()
    with pytest.raises(BuildError, match="does not overturn"):
        run_bench(copy, tmp_path / "run")


# the bench's printed levels, from a stub ngspice

def stub_levels(levels: dict[int, str], figure: str) -> str:
    lines = [f"DCVSL_XOR2 case {number} level = {level}" for number, level in levels.items()]
    return "\n".join(lines + [f"{FIGURE} = {figure}"]) + "\n"


def stub_run(tmp_path, monkeypatch, output: str):
    stub_ngspice(tmp_path / "bin", monkeypatch, output)
    monkeypatch.setattr(margin, "corner_lines", lambda process: [])
    netlist = tmp_path / "DCVSL_XOR2.spice"
    netlist.write_text("* stand-in netlist\n")
    return simulate(BENCH, [netlist], PROCESS, VDD, TEMP, tmp_path / "run")


@pytest.mark.parametrize("order", [(0.6, 0.7), (0.7, 0.6)])
def test_the_highest_level_is_the_figure_in_either_order(tmp_path, monkeypatch, order):
    levels = {number: "5.0e-01" for number in range(8)}
    levels[2], levels[5] = (f"{value:e}" for value in order)
    print(f"cases 2 and 5 at {order[0]} and {order[1]} of vdd")
    figures, found = stub_run(tmp_path, monkeypatch, stub_levels(levels, "7.0e-01"))
    assert figures[FIGURE] == 0.7
    assert (found[2], found[5]) == order
    assert highest_level(list(order)) == 0.7


def test_a_figure_below_the_highest_case_raises(tmp_path, monkeypatch):
    levels = {number: "5.0e-01" for number in range(8)}
    levels[2], levels[5] = "6.0e-01", "7.0e-01"
    with pytest.raises(BuildError, match="highest level"):
        stub_run(tmp_path, monkeypatch, stub_levels(levels, "6.0e-01"))


@pytest.mark.parametrize("offset", [1.01 * margin.FIGURE_TOLERANCE,
                                    -1.01 * margin.FIGURE_TOLERANCE])
def test_a_figure_just_past_the_tolerance_raises(tmp_path, monkeypatch, offset):
    levels = {number: "5.0e-01" for number in range(8)}
    levels[5] = "7.0e-01"
    print(f"a figure {offset:+.2e} from the highest case")
    with pytest.raises(BuildError, match="highest level"):
        stub_run(tmp_path, monkeypatch, stub_levels(levels, f"{0.7 + offset:.9e}"))


@pytest.mark.parametrize("offset", [0.99 * margin.FIGURE_TOLERANCE,
                                    -0.99 * margin.FIGURE_TOLERANCE])
def test_a_figure_just_inside_the_tolerance_passes(tmp_path, monkeypatch, offset):
    levels = {number: "5.0e-01" for number in range(8)}
    levels[5] = "7.0e-01"
    figures, _ = stub_run(tmp_path, monkeypatch, stub_levels(levels, f"{0.7 + offset:.9e}"))
    assert figures[FIGURE] == pytest.approx(0.7 + offset, abs=1e-12)


def test_a_case_with_no_level_raises(tmp_path, monkeypatch):
    levels = {number: "5.0e-01" for number in range(8) if number != 3}
    with pytest.raises(BuildError, match="case 3 printed no level"):
        stub_run(tmp_path, monkeypatch, stub_levels(levels, "5.0e-01"))


def test_a_case_of_another_bench_raises(tmp_path, monkeypatch):
    levels = {number: "5.0e-01" for number in range(9)}
    with pytest.raises(BuildError, match="does not hold"):
        stub_run(tmp_path, monkeypatch, stub_levels(levels, "5.0e-01"))


@pytest.mark.parametrize("where", ["case", "figure"])
def test_a_level_that_is_not_a_number_raises(tmp_path, monkeypatch, where):
    levels = {number: "5.0e-01" for number in range(8)}
    figure = "5.0e-01"
    if where == "case":
        levels[4] = "nan"
    else:
        figure = "nan"
    with pytest.raises(BuildError, match="not a finite number"):
        stub_run(tmp_path, monkeypatch, stub_levels(levels, figure))


def test_a_missing_figure_raises(tmp_path, monkeypatch):
    output = stub_levels({number: "5.0e-01" for number in range(8)}, "5.0e-01")
    output = "\n".join(line for line in output.splitlines() if FIGURE not in line) + "\n"
    with pytest.raises(BuildError, match=f"no value printed for {FIGURE}"):
        stub_run(tmp_path, monkeypatch, output)


def test_no_case_gives_no_figure():
    with pytest.raises(BuildError, match="at least one case"):
        highest_level([])


# planted strong load

@pytest.mark.tools
def test_a_strong_complement_load_raises_the_false_tree_cases(tmp_path):
    copy = planted_copy(tmp_path / "planted", STRONG_LOAD)
    loads = [line for line in copy.read_text().splitlines() if line.startswith("XMP1 ")]
    assert loads == ["XMP1 nf nt VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"]

    clean, clean_levels = run_bench(SCHEMATIC, tmp_path / "clean")
    planted, planted_levels = run_bench(copy, tmp_path / "strong_load")

    # compare case by case
    found = cases(load_cell(TOML))
    for number, case in enumerate(found):
        print(f"  case {number} ({case.tree} tree): {clean_levels[number]:.4f} -> "
              f"{planted_levels[number]:.4f}")
    assert planted - clean >= FIGURE_RISE
    risen = {number for number in clean_levels
             if planted_levels[number] - clean_levels[number] >= CASE_RISE}
    false_tree = {number for number, case in enumerate(found) if case.tree == "false"}

    # every false-tree case rises, including those of the path A_N & B_N that lowers only
    # complement inputs (Design review findings, First review, finding 4)
    assert risen == false_tree
    assert any(case.path == {"A_N", "B_N"} for case in (found[number] for number in risen))


# DC cross-check on the extracted cell

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """DCVSL_XOR2 drawn and extracted by the sign-off in a copy of the project."""
    return extract_cells(["DCVSL_XOR2"], tmp_path_factory.mktemp("project"))["DCVSL_XOR2"]


def ramp_deck(netlist: Path, number: int) -> str:
    """One case run once, with its lowered level rising slowly from 0 to vdd."""
    spec = load_cell(TOML)
    case = cases(spec)[number]
    up = (spec.outputs[0] if case.rises else spec.outputs[1]).lower()

    # hold the old state for 1 ns, then switch the other inputs and raise the path's slowly
    switch = "min(max((time - 1n) / 50p, 0), 1)"
    level = f"{VDD:g} * max(time - 1n, 0) / {RAMP_NS}n"
    nodes = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    sources = []
    for name in spec.inputs:
        node = name.lower()
        nodes[name] = node
        before = f"{VDD:g} * {int(case.before[name])}"
        if name in case.path:
            value = f"(time < 1n ? {before} : {level})"
        else:
            after = f"{VDD:g} * {int(case.after[name])}"
            value = f"{before} + ({after} - {before}) * {switch}"
        sources.append(f"b_{node} {node} 0 v = {value}")
    for name in spec.outputs:
        nodes[name] = name.lower()
    connections = " ".join(nodes[port] for port in ports_of(netlist))
    end = RAMP_NS + 1
    return "\n".join([
        f"* DCVSL_XOR2 case {number}: the lowered level ramped over {RAMP_NS} ns",
        *corner_lines(PROCESS),
        f".temp {TEMP:g}",
        f'.include "{netlist}"',
        f"vsup vpwr 0 {VDD:g}",
        *sources,
        f"x0 {connections} {spec.name}",
        f".tran 20p {end}n 0 200p",
        f".meas tran start find v({up}) at=0.9n",
        f".meas tran finish find v({up}) at={end - 0.5:g}n",
        f".meas tran flip when v({up})={VDD / 2:g} rise=1",
        ".end",
    ]) + "\n"


@pytest.mark.tools
def test_binding_case_agrees_with_a_slow_ramp(extracted, tmp_path):
    figure, levels = run_bench(extracted, tmp_path / "bench")
    number = max(levels, key=lambda key: levels[key])
    assert levels[number] == figure

    # run the binding case once more, its level rising slowly
    print(f"ramping case {number} on {extracted}")
    measures = run_ngspice(ramp_deck(extracted, number), tmp_path / "ramp")
    assert measures["start"] < VDD / 2 < measures["finish"]
    ramped = (measures["flip"] - 1e-9) / (RAMP_NS * 1e-9)
    print(f"case {number} at {PROCESS}: bench {levels[number]:.4f} of vdd, slow ramp flips "
          f"at {ramped:.4f}")
    assert abs(ramped - levels[number]) <= AGREEMENT
