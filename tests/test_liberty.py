"""Liberty writer, reader and Verilog delays"""

import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.characterise import SLEWS_NS, Arc, CellData, Corner, Logic, Table
from zone_knit.liberty import (SPECIFY_LOAD, SPECIFY_SLEW, CellView, library_text, liberty_function,
                               read_liberty, specify_delays)

from library import library_cells, pending_rows

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "liberty" / "zk_tt_025C_1v80.lib"
VERILOG = ROOT / "verilog" / "NAND2_X1.v"
NEIGHBOUR = ROOT / "tests" / "faults" / "specify_neighbour.patch"
PENDING = ROOT / "signoff" / "pending"
UNCHARACTERISED_KEY = "plan:liberty:"
CORNER = Corner("tt_025C_1v80", "tt", 1.80, 25)
LOADS = (0.00125, 0.0025, 0.005, 0.01, 0.02, 0.04, 0.08)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
          "fall_energy")
# a cell_rise entry of ZK_NAND2 that appears exactly once in the written text
MARKED = (3, 3)
MARK = 0.4242

SPECIFY_LINE = re.compile(r"^\s*\((\w+) => (\w+)\) = \((\S+), (\S+)\);")
SPECIFY_NOTE = re.compile(r"at input transition (\S+) ns and load (\S+) pF "
                          r"\(index_1\[(\d+)\], index_2\[(\d+)\]\)")


# a small library from tables that the test writes

def table(base: float, slope: float, mark: float | None = None) -> Table:
    values = [[round(base + slope * (slew + 2 * load) + 0.0001 * slew * load, 6)
               for load in range(len(LOADS))] for slew in range(len(SLEWS_NS))]
    if mark is not None:
        values[MARKED[0]][MARKED[1]] = mark
    return Table(SLEWS_NS, LOADS, values)


def made_arc(pin: str, output: str, offset: float, mark: float | None = None) -> Arc:
    return Arc(pin, output, False, table(0.02 + offset, 0.011, mark), table(0.018 + offset, 0.009),
               table(0.015, 0.013), table(0.012, 0.010), table(0.0031, 0.0002),
               table(0.0027, 0.0001))


def small_library() -> dict[str, CellView]:
    inverter = Logic("ZK_INV", ["A"], ["Y"], {},
                     {(False,): {"Y": True}, (True,): {"Y": False}})
    nand = Logic("ZK_NAND2", ["A", "B"], ["Y"], {},
                 {(False, False): {"Y": True}, (False, True): {"Y": True},
                  (True, False): {"Y": True}, (True, True): {"Y": False}})
    inverter_data = CellData("ZK_INV", CORNER, inverter, [made_arc("A", "Y", 0.0)],
                             {"A": (0.00212, 0.00198)}, [({"A": False}, 0.58), ({"A": True}, 0.31)])
    nand_data = CellData("ZK_NAND2", CORNER, nand,
                         [made_arc("A", "Y", 0.001, MARK), made_arc("B", "Y", 0.004)],
                         {"A": (0.00301, 0.00296), "B": (0.00305, 0.00299)},
                         [(state, 0.4 + 0.1 * number) for number, state in
                          enumerate(nand.legal())])
    return {"ZK_INV": CellView(1.3800, "ZK_INV", {"Y": "!A"}, inverter_data),
            "ZK_NAND2": CellView(1.8400, "ZK_NAND2", {"Y": "!(A&B)"}, nand_data),
            "ZK_TAP": CellView(0.4600, "ZK_TAP", {}, None, "tap")}


def written(cells=None) -> str:
    return library_text("zk_tt_025C_1v80", CORNER, cells or small_library(), "hand-made tables")


def failure(action) -> str:
    with pytest.raises(BuildError) as error:
        action()
    print(f"  raised: {error.value}")
    return str(error.value)


def test_a_small_library_reads_back(tmp_path):
    library = small_library()
    path = tmp_path / "small.lib"
    path.write_text(written(library))
    print(f"reading back {path}")
    cells = read_liberty(path)
    assert sorted(cells) == ["ZK_INV", "ZK_NAND2", "ZK_TAP"]

    for name, view in library.items():
        cell = cells[name]
        if view.data is None:
            assert cell.pins == {} and cell.timing == {}
            continue
        print(f"  {name}: pins {', '.join(cell.pins)}, "
              f"{sum(len(groups) for groups in cell.timing.values())} timing groups")
        for pin, (rise, fall) in view.data.capacitance.items():
            attributes = cell.pins[pin]
            assert attributes["direction"] == "input"
            assert float(attributes["rise_capacitance"]) == pytest.approx(rise, abs=5e-7)
            assert float(attributes["fall_capacitance"]) == pytest.approx(fall, abs=5e-7)
        assert cell.pins["Y"]["function"] == view.functions["Y"]

        # compare every delay and transition table entry by entry
        groups = {group.related_pin: group for group in cell.timing["Y"]}
        assert sorted(groups) == sorted(arc.pin for arc in view.data.arcs)
        for arc_data in view.data.arcs:
            group = groups[arc_data.pin]
            assert group.sense == "negative_unate"
            for table_name in TABLES[:4]:
                index_1, index_2, values = group.tables[table_name]
                expected = getattr(arc_data, table_name)
                assert index_1 == pytest.approx(expected.slews, abs=5e-7)
                assert index_2 == pytest.approx(expected.loads, abs=5e-7)
                for row, expected_row in zip(values, expected.values):
                    assert row == pytest.approx(expected_row, abs=5e-7)


# bad tables refused when written

def spoiled_library(change: str) -> dict[str, CellView]:
    library = copy.deepcopy(small_library())
    values = library["ZK_NAND2"].data.arcs[0].cell_rise.values
    row, column = MARKED
    if change == "short row":
        del values[row][-1]
    else:
        values[row][column] = float(change)
    return library


@pytest.mark.parametrize("change", ["short row", "nan", "inf", "-inf"])
def test_a_bad_table_is_refused_when_written(change):
    print(f"writing a library with a spoiled ZK_NAND2 cell_rise: {change}")
    message = failure(lambda: written(spoiled_library(change)))
    if change == "short row":
        assert "cell_rise" in message and "7 x 7" in message
    else:
        assert "not finite" in message


def test_a_bad_energy_table_is_refused_when_written():
    library = copy.deepcopy(small_library())
    library["ZK_INV"].data.arcs[0].fall_energy.values[0][0] = float("nan")
    print("writing a library whose ZK_INV fall energy holds nan")
    assert "not finite" in failure(lambda: written(library))


# bad files refused when read

def hand_edited(change: str) -> str:
    text = written()
    mark = f"{MARK:.6f}"
    assert text.count(mark) == 1
    if change == "short row":
        assert text.count(f"{mark}, ") == 1
        return text.replace(f"{mark}, ", "")
    if change == "missing brace":
        assert text.endswith("}\n")
        return text[:-2]
    if change == "stray brace in a cell":
        # close the first pin of ZK_INV twice, so that its other pins fall outside the cell
        start = text.index('  cell ("ZK_INV")')
        end = text.index("\n    }\n", text.index('pin ("A")', start)) + len("\n    }\n")
        return text[:end] + "    }\n" + text[end:]
    if change == "brace after the library":
        return text + "}\n"
    return text.replace(mark, change)


@pytest.mark.parametrize("change", ["short row", "nan", "inf", "abc", "missing brace",
                                    "stray brace in a cell", "brace after the library"])
def test_a_garbled_file_is_refused_when_read(tmp_path, change):
    path = tmp_path / "edited.lib"
    path.write_text(hand_edited(change))
    print(f"reading a library that the test edited: {change}")
    message = failure(lambda: read_liberty(path))
    assert str(path) in message


# Verilog specify delays against the typical Liberty

def specify_mismatches(verilog: Path, liberty: Path, cell: str) -> list[str]:
    """Specify delays of a Verilog model that differ from the Liberty at the point that its
    note states, written as the Verilog writes them."""
    text = verilog.read_text()
    note = SPECIFY_NOTE.search(text)
    if note is None:
        return [f"{verilog}: no note of the Liberty point"]
    slew, load = float(note.group(1)), float(note.group(2))
    slew_index, load_index = int(note.group(3)), int(note.group(4))
    delays = [match.groups() for match in map(SPECIFY_LINE.match, text.splitlines()) if match]
    if not delays:
        return [f"{verilog}: no specify delays"]

    timing = read_liberty(liberty)[cell].timing
    mismatches = []
    for pin, output, rise, fall in delays:
        groups = [group for group in timing.get(output, []) if group.related_pin == pin]
        if not groups:
            mismatches.append(f"{pin} => {output}: no timing group in {liberty.name}")
            continue
        for group in groups:
            index_1, index_2, _ = group.tables["cell_rise"]
            point = (f"{index_1[slew_index]:g}", f"{index_2[load_index]:g}")
            if point != (f"{slew:g}", f"{load:g}"):
                mismatches.append(f"{pin} => {output}: the note's point {slew:g} ns, {load:g} pF "
                                  f"is not index_1[{slew_index}], index_2[{load_index}]")
        expected = [max(group.tables[name][2][slew_index][load_index] for group in groups)
                    for name in ("cell_rise", "cell_fall")]
        print(f"  {pin} => {output}: Verilog ({rise}, {fall}), Liberty "
              f"({expected[0]:.6f}, {expected[1]:.6f})")
        if (rise, fall) != tuple(f"{value:.4f}" for value in expected):
            mismatches.append(f"{pin} => {output}: ({rise}, {fall}) in the Verilog, "
                              f"({expected[0]:.4f}, {expected[1]:.4f}) in {liberty.name}")
    return mismatches


def test_specify_delays_match_the_typical_liberty():
    print(f"comparing {VERILOG.relative_to(ROOT)} with {LIBERTY.relative_to(ROOT)}")
    note = SPECIFY_NOTE.search(VERILOG.read_text())
    assert note is not None
    assert (int(note.group(3)), int(note.group(4))) == (SPECIFY_SLEW, SPECIFY_LOAD)
    assert specify_mismatches(VERILOG, LIBERTY, "NAND2_X1") == []


def test_a_delay_from_the_neighbouring_load_is_caught(tmp_path):
    copy_path = tmp_path / "verilog" / VERILOG.name
    copy_path.parent.mkdir()
    shutil.copy(VERILOG, copy_path)
    print(f"planting {NEIGHBOUR.name} in a copy of {VERILOG.relative_to(ROOT)}")
    subprocess.run(["patch", "-p1", "-s", "-i", str(NEIGHBOUR)], cwd=tmp_path, check=True)

    # check that the planted delay is the Liberty's own entry one load further on
    planted = [match.groups() for match in map(SPECIFY_LINE.match,
                                               copy_path.read_text().splitlines()) if match]
    group, = [group for group in read_liberty(LIBERTY)["NAND2_X1"].timing["Y"]
              if group.related_pin == "A"]
    neighbour = tuple(f"{group.tables[name][2][SPECIFY_SLEW][SPECIFY_LOAD + 1]:.4f}"
                      for name in ("cell_rise", "cell_fall"))
    assert ("A", "Y", *neighbour) in planted

    mismatches = specify_mismatches(copy_path, LIBERTY, "NAND2_X1")
    print("  " + "\n  ".join(mismatches))
    assert len(mismatches) == 1 and mismatches[0].startswith("A => Y:")


# Verilog delays from a small Liberty that the test writes

def specify_table(name: str, entry: float, rows: int = SPECIFY_SLEW + 1,
                  columns: int = SPECIFY_LOAD + 1, load_step: float = 0.01) -> str:
    """A delay table whose entry at the Verilog point is given; the rest lie far off, so a
    wrong entry shows."""
    values = [[9.0 + row + 0.1 * column for column in range(columns)] for row in range(rows)]
    if rows > SPECIFY_SLEW and columns > SPECIFY_LOAD:
        values[SPECIFY_SLEW][SPECIFY_LOAD] = entry
    index_1 = ", ".join(f"{0.01 * (row + 1):.6f}" for row in range(rows))
    index_2 = ", ".join(f"{load_step * (column + 1):.6f}" for column in range(columns))
    lines = ", \\\n".join(f'            "{", ".join(f"{value:.6f}" for value in row)}"'
                            for row in values)
    return (f'        {name} ("specify") {{\n          index_1 ("{index_1}");\n'
            f'          index_2 ("{index_2}");\n          values ( \\\n{lines});\n        }}\n')


def timing_group(pin: str, rise: float, fall: float, **shape) -> str:
    return ("      timing () {\n"
            f'        related_pin : "{pin}";\n'
            '        timing_sense : "negative_unate";\n'
            + specify_table("cell_rise", rise, **shape) + specify_table("cell_fall", fall, **shape)
            + "      }\n")


def specify_liberty(tmp_path, *groups: str) -> Path:
    path = tmp_path / "specify.lib"
    path.write_text('library ("specify") {\n  cell ("ZK_NAND2") {\n'
                    '    pin ("A") {\n      direction : "input";\n    }\n'
                    '    pin ("B") {\n      direction : "input";\n    }\n'
                    '    pin ("Y") {\n      direction : "output";\n'
                    + "".join(groups) + "    }\n  }\n}\n")
    return path


@pytest.mark.parametrize("first, second, expected", [
    ((0.30, 0.20), (0.10, 0.05), (0.30, 0.20)),
    ((0.10, 0.05), (0.30, 0.20), (0.30, 0.20)),
    ((0.30, 0.05), (0.10, 0.20), (0.30, 0.20)),
    ((0.10, 0.20), (0.30, 0.05), (0.30, 0.20)),
    ((-0.02, -0.03), (-0.01, -0.04), (-0.01, -0.03)),
])
def test_specify_keeps_the_larger_delay_of_two_groups_on_a_pin(tmp_path, first, second,
                                                                expected):
    path = specify_liberty(tmp_path, timing_group("A", *first), timing_group("A", *second),
                           timing_group("B", 0.07, 0.06))
    print(f"two A => Y groups, (rise, fall) {first} and {second}")
    delays, note = specify_delays("ZK_NAND2", path)
    print(f"  {delays}; {note}")
    assert delays == {("A", "Y"): expected, ("B", "Y"): (0.07, 0.06)}
    assert note == (f"delays in ns from {path.name} at input transition 0.03 ns and load "
                    f"0.04 pF (index_1[{SPECIFY_SLEW}], index_2[{SPECIFY_LOAD}])")


def test_a_cell_that_the_liberty_lacks_has_a_note_instead_of_delays(tmp_path):
    path = specify_liberty(tmp_path, timing_group("A", 0.1, 0.1))
    print(f"asking {path.name} for ZK_NOR2, which it does not hold")
    assert specify_delays("ZK_NOR2", path) == (
        {}, f"no specify block for ZK_NOR2, because {path} does not hold it yet")

    missing = tmp_path / "absent.lib"
    print(f"asking {missing.name}, which does not exist, for ZK_NOR2")
    assert specify_delays("ZK_NOR2", missing) == (
        {}, f"no specify block for ZK_NOR2, because there is no {missing} yet")


def test_a_cell_without_timing_groups_has_neither_delays_nor_note(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(written())
    print(f"asking {path.name} for ZK_TAP, which has no timing groups")
    assert specify_delays("ZK_TAP", path) == ({}, "")


@pytest.mark.parametrize("cell", ["ZK_INV", "ZK_NOR2"])
@pytest.mark.parametrize("change", ["short row", "abc", "nan", "missing brace"])
def test_a_garbled_liberty_still_fails_the_delays(tmp_path, change, cell):
    path = tmp_path / "edited.lib"
    path.write_text(hand_edited(change))
    print(f"asking a library that the test edited ({change}) for {cell}")
    assert str(path) in failure(lambda: specify_delays(cell, path))


@pytest.mark.parametrize("rows, columns", [(SPECIFY_SLEW, SPECIFY_LOAD + 1),
                                           (SPECIFY_SLEW + 1, SPECIFY_LOAD)])
def test_a_table_short_of_the_point_is_refused(tmp_path, rows, columns):
    path = specify_liberty(tmp_path, timing_group("A", 0.1, 0.1, rows=rows, columns=columns))
    print(f"asking for the delays of {rows} x {columns} tables")
    message = failure(lambda: specify_delays("ZK_NAND2", path))
    assert str(path) in message and f"is {rows} x {columns}, too small" in message


SPOILED_GROUPS = {
    "no cell_fall": ('cell_fall ("specify")', 'fall_transition ("specify")', "has no cell_fall"),
    "no related_pin": ('        related_pin : "A";\n', "", "has no related_pin"),
}


@pytest.mark.parametrize("change", SPOILED_GROUPS)
def test_a_group_without_what_the_delays_need_is_refused(tmp_path, change):
    old, new, expected = SPOILED_GROUPS[change]
    group = timing_group("A", 0.1, 0.1)
    assert group.count(old) == 1
    path = specify_liberty(tmp_path, group.replace(old, new))
    print(f"asking for the delays of a group with {change}")
    message = failure(lambda: specify_delays("ZK_NAND2", path))
    assert str(path) in message and expected in message


def test_groups_that_put_the_point_at_different_loads_are_refused(tmp_path):
    path = specify_liberty(tmp_path, timing_group("A", 0.1, 0.1),
                           timing_group("B", 0.1, 0.1, load_step=0.02))
    print("asking for the delays of two groups whose index_2 differ")
    message = failure(lambda: specify_delays("ZK_NAND2", path))
    assert "0.03 ns and 0.04 pF, 0.03 ns and 0.08 pF" in message


# pending rows of library cells that the typical Liberty does not hold yet

def unlisted_and_stale(cells, held, listed) -> tuple[list[str], list[str]]:
    """Cells outside the Liberty without a row, and rows of cells that it holds."""
    unlisted = sorted(cell for cell in cells if cell not in held and cell not in listed)
    stale = sorted(cell for cell in listed if cell in held)
    return unlisted, stale


def test_every_library_cell_outside_the_liberty_has_a_pending_row():
    cells = library_cells()
    held = set(read_liberty(LIBERTY))
    listed = pending_rows(PENDING.read_text(), UNCHARACTERISED_KEY)
    outside = sorted(set(cells) - held)
    print(f"{len(cells)} library cells, {len(outside)} outside {LIBERTY.name}: "
          f"{', '.join(outside) or 'none'}; rows for {', '.join(sorted(listed)) or 'none'}")
    assert cells
    unlisted, stale = unlisted_and_stale(cells, held, listed)
    assert not unlisted, f"cells without a {UNCHARACTERISED_KEY} row in signoff/pending: {unlisted}"
    assert not stale, f"{UNCHARACTERISED_KEY} rows of cells in {LIBERTY.name}: {stale}"


def test_the_rows_of_uncharacterised_cells_are_read_and_scored():
    text = ("plan:liberty:INV_X4   INV_X4 is not in liberty/zk_tt_025C_1v80.lib yet\n"
            "plan:cell:BUF_X4      not built: step 7\n"
            "  plan:liberty:NAND2_X1  indented rows count too\n")
    listed = pending_rows(text, UNCHARACTERISED_KEY)
    print(f"rows for {sorted(listed)}")
    assert listed == {"INV_X4", "NAND2_X1"}
    cells = ["INV_X1", "NAND2_X1", "INV_X4", "BUF_X4"]
    assert unlisted_and_stale(cells, {"INV_X1", "NAND2_X1"}, listed) == (["BUF_X4"], ["NAND2_X1"])
    assert unlisted_and_stale(cells, {"INV_X1"}, listed) == (["BUF_X4"], [])
    assert unlisted_and_stale(cells, {"INV_X1", "NAND2_X1", "INV_X4", "BUF_X4"}, set()) == ([], [])


def test_a_tie_cell_reads_back_with_constant_outputs_and_one_leakage(tmp_path):
    tie = Logic("ZK_TIE", [], ["HI", "LO"], {}, {(): {"HI": True, "LO": False}})
    library = {"ZK_TIE": CellView(1.38, "ZK_TIE", {"HI": "1", "LO": "0"},
                                  CellData("ZK_TIE", CORNER, tie, [], {}, [({}, 0.002)]), "tie")}
    text = written(library)
    # one state needs no condition
    assert "when" not in text and "cell_leakage_power : 0.002000;" in text
    path = tmp_path / "tie.lib"
    path.write_text(text)
    cell = read_liberty(path)["ZK_TIE"]
    assert (cell.pins["HI"]["function"], cell.pins["LO"]["function"]) == ("1", "0")
    assert cell.timing == {}
    assert liberty_function("1'b1") == "1" and liberty_function("1'b0") == "0"
