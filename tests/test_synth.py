"""Synthesis onto the library: mapping, cell check and equivalence proof"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "synth"
DESIGNS = ("adder4", "compare4")


def load_check():
    spec = importlib.util.spec_from_file_location("synth_check", ROOT / "synth" / "check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check = load_check()
SynthError = check.SynthError
LIBERTY = check.LIBERTY

FULL_ADDER = """module full_adder (input a, input b, input carry_in, output sum, output carry_out);
  assign {carry_out, sum} = a + b + carry_in;
endmodule
"""

# the full adder in nine NAND2_X1
FULL_ADDER_NETLIST = """module full_adder (a, b, carry_in, sum, carry_out);
  input a;
  input b;
  input carry_in;
  output sum;
  output carry_out;
  wire ab_n, a_n, b_n, half, half_c_n, half_n, c_n;
  NAND2_X1 g1 (.A(a), .B(b), .Y(ab_n));
  NAND2_X1 g2 (.A(a), .B(ab_n), .Y(a_n));
  NAND2_X1 g3 (.A(b), .B(ab_n), .Y(b_n));
  NAND2_X1 g4 (.A(a_n), .B(b_n), .Y(half));
  NAND2_X1 g5 (.A(half), .B(carry_in), .Y(half_c_n));
  NAND2_X1 g6 (.A(half), .B(half_c_n), .Y(half_n));
  NAND2_X1 g7 (.A(carry_in), .B(half_c_n), .Y(c_n));
  NAND2_X1 g8 (.A(half_n), .B(c_n), .Y(sum));
  NAND2_X1 carry (.A(ab_n), .B(half_c_n), .Y(carry_out));
endmodule
"""
CARRY_GATE = "  NAND2_X1 carry (.A(ab_n), .B(half_c_n), .Y(carry_out));\n"
WRONG_CARRY_GATE = "  AOI21_X1 carry (.A1(ab_n), .A2(half_c_n), .B(carry_in), .Y(carry_out));\n"

# single cells, each of which a mapped netlist must not hold
REFUSED = {
    "DCVSL_XOR2": ("DCVSL_XOR2 gate (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n));",
                   "excluded from mapping because its inputs come in pairs"),
    "$_XOR_": ("\\$_XOR_ gate (.A(a), .B(b), .Y(y));", "not a library cell"),
    "TAP": ("TAP tap ();\n  INV_X1 gate (.A(a), .Y(y));", "a physical-only cell"),
    "MYSTERY_X1": ("MYSTERY_X1 gate (.A(a), .Y(y));", "not a library cell"),
}

SMALL_LIBERTY = """library ("small") {
  cell ("BUF_X1") {
    area : 4.0;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "FUNCTION";
    }
  }
}
"""


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def one_cell_netlist(folder: Path, body: str) -> Path:
    return write(folder, "one.v", "module one (a, a_n, b, b_n, y);\n"
                 "  input a, a_n, b, b_n;\n  output y;\n  wire y_n;\n"
                 f"  {body}\nendmodule\n")


def without_cell(text: str, name: str) -> str:
    """The Liberty text less the group of one cell."""
    start = text.index(f'  cell ("{name}")')
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[:start] + text[position + 1:].lstrip(" ").removeprefix("\n")
    raise ValueError(f"the group of {name} is not closed")


# library reading

def test_library_cells():
    library = check.read_library(LIBERTY)
    print("cells:", ", ".join(sorted(library)))
    check.check_functions(library)
    assert check.mappable_cells(library) == {"AOI21_X1", "AOI22_X1", "BUF_X4", "INV_X1",
                                             "INV_X4", "NAND2_X1", "TIE"}
    assert {"DCVSL_XOR2", "TAP", "FILL_X1", "FILL_X2", "FILL_X4"} <= set(library)
    assert library["TAP"].physical_only and not library["INV_X1"].physical_only
    assert check.has_buffer(library)


def test_buffer_function_of_its_input_is_read(tmp_path):
    library = check.read_library(write(tmp_path, "small.lib",
                                       SMALL_LIBERTY.replace("FUNCTION", "A")))
    check.check_functions(library)
    assert check.has_buffer(library)
    assert library["BUF_X1"].area == 4.0


def test_dont_use_cell_is_not_mappable(tmp_path):
    text = SMALL_LIBERTY.replace("FUNCTION", "A").replace("area : 4.0;",
                                                         "area : 4.0;\n    dont_use : true;")
    library = check.read_library(write(tmp_path, "small.lib", text))
    assert library["BUF_X1"].dont_use
    assert check.mappable_cells(library) == set()


def test_function_of_an_internal_net_is_refused(tmp_path):
    library = check.read_library(write(tmp_path, "small.lib",
                                       SMALL_LIBERTY.replace("FUNCTION", "!(X)")))
    assert not check.has_buffer(library)
    with pytest.raises(SynthError, match=r"BUF_X1: the function of Y, \"!\(X\)\", names X"):
        check.check_functions(library)


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "small.lib: cannot read"),
    (lambda text: text.replace("    area : 4.0;\n", "    area 4.0\n"), r"unexpected '4.0' after area"),
    (lambda text: text.rstrip().removesuffix("}"), "ends inside a group"),
    (lambda text: text + "}\n", "a '}' closes no group"),
    (lambda text: 'library ("empty") {\n}\n', "holds no cells"),
    (lambda text: text.replace("area : 4.0;", "area : four;"), "cell BUF_X1 has the area 'four'"),
])
def test_garbled_liberty_fails(tmp_path, change, message):
    path = tmp_path / "small.lib"
    text = change(SMALL_LIBERTY.replace("FUNCTION", "A"))
    if text is not None:
        path.write_text(text)
    with pytest.raises(SynthError, match=message):
        check.read_library(path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(SynthError, match="absent.v does not exist"):
        check.check_design([tmp_path / "absent.v"], "absent", tmp_path)


def test_missing_models_fail(tmp_path):
    source = write(tmp_path, "full_adder.v", FULL_ADDER)
    netlist = write(tmp_path, "full_adder.mapped.v", FULL_ADDER_NETLIST)
    (tmp_path / "models").mkdir()
    with pytest.raises(SynthError, match="no cell models"):
        check.prove([source], "full_adder", netlist, tmp_path / "models", tmp_path / "prove.log")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    netlist = write(tmp_path, "full_adder.mapped.v", FULL_ADDER_NETLIST)
    with pytest.raises(SynthError, match="yosys is not on PATH"):
        check.check_netlist(netlist, "full_adder", LIBERTY, tmp_path / "cells.log")


# mapping and proof of the cases

@pytest.mark.tools
@pytest.mark.parametrize("name", DESIGNS)
def test_case_maps_and_proves(tmp_path, name):
    result = check.check_design([CASES / f"{name}.v"], name, tmp_path)
    library = check.read_library(LIBERTY)
    assert result.cells and set(result.cells) <= check.mappable_cells(library)
    # stat's area against the cell counts times the Liberty areas
    summed = sum(count * library[cell].area for cell, count in result.cells.items())
    print(f"{name}: stat gives {result.area_um2:.3f} um2, the counts give {summed:.3f} um2")
    assert result.area_um2 == pytest.approx(summed, abs=1e-3)


@pytest.mark.tools
def test_constants_map_onto_tie(tmp_path):
    source = write(tmp_path, "constants.v", "module constants (input a, output y, output high, "
                   "output low);\n  assign y = ~a;\n  assign high = 1'b1;\n  assign low = 1'b0;\n"
                   "endmodule\n")
    result = check.check_design([source], "constants", tmp_path / "out")
    assert result.cells["TIE"] == 2


# failures that the check must catch

@pytest.mark.tools
def test_abc_crash_without_buffer(tmp_path):
    liberty = write(tmp_path, "no_buffer.lib", without_cell(LIBERTY.read_text(), "BUF_X4"))
    assert not check.has_buffer(check.read_library(liberty))
    with pytest.raises(SynthError, match=r"mapping adder4 onto no_buffer.lib failed: .*ABC.*"
                                         r"The Liberty holds no buffer"):
        check.check_design([CASES / "adder4.v"], "adder4", tmp_path / "out", liberty)


@pytest.mark.tools
def test_register_is_left_unmapped(tmp_path):
    source = write(tmp_path, "register.v", "module register (input clock, input [1:0] d, "
                   "output reg [1:0] q);\n  always @(posedge clock) q <= d;\nendmodule\n")
    with pytest.raises(SynthError, match=r"2 \$_DFF_P_ \(not a library cell\)"):
        check.check_design([source], "register", tmp_path / "out")


@pytest.mark.tools
@pytest.mark.parametrize("kind", REFUSED)
def test_refused_cell_in_netlist(tmp_path, kind):
    body, message = REFUSED[kind]
    netlist = one_cell_netlist(tmp_path, body)
    with pytest.raises(SynthError, match=re.escape(f"1 {kind} ({message})")):
        check.check_netlist(netlist, "one", LIBERTY, tmp_path / "cells.log")


@pytest.mark.tools
def test_constant_without_tie_is_refused(tmp_path):
    netlist = one_cell_netlist(tmp_path, "NAND2_X1 gate (.A(a), .B(1'b1), .Y(y));")
    with pytest.raises(SynthError, match="NAND2_X1 gate pin B is 1"):
        check.check_netlist(netlist, "one", LIBERTY, tmp_path / "cells.log")


@pytest.mark.tools
def test_hand_netlist_proves(tmp_path):
    source = write(tmp_path, "full_adder.v", FULL_ADDER)
    netlist = write(tmp_path, "full_adder.mapped.v", FULL_ADDER_NETLIST)
    assert check.prove([source], "full_adder", netlist, check.MODELS, tmp_path / "prove.log") == 2


@pytest.mark.tools
def test_wrong_gate_fails_proof(tmp_path):
    source = write(tmp_path, "full_adder.v", FULL_ADDER)
    netlist = write(tmp_path, "full_adder.mapped.v",
                    FULL_ADDER_NETLIST.replace(CARRY_GATE, WRONG_CARRY_GATE))
    assert WRONG_CARRY_GATE in netlist.read_text()
    with pytest.raises(SynthError, match="not proven equal to the source of full_adder at "
                                         "carry_out"):
        check.prove([source], "full_adder", netlist, check.MODELS, tmp_path / "prove.log")


@pytest.mark.tools
def test_swapped_cell_in_mapped_adder_fails_proof(tmp_path):
    result = check.check_design([CASES / "adder4.v"], "adder4", tmp_path)
    text = result.netlist.read_text()
    assert "  INV_X1 " in text
    swapped = write(tmp_path, "swapped.v", text.replace("  INV_X1 ", "  BUF_X4 ", 1))
    with pytest.raises(SynthError, match="not proven equal to the source of adder4"):
        check.prove([CASES / "adder4.v"], "adder4", swapped, check.MODELS,
                    tmp_path / "swapped.log")


@pytest.mark.tools
def test_garbled_design_fails(tmp_path):
    source = write(tmp_path, "broken.v", "module broken (input a, output y);\n  assign y = ~a\n"
                   "endmodule\n")
    with pytest.raises(SynthError, match=r"broken.v:3: ERROR: syntax error"):
        check.check_design([source], "broken", tmp_path / "out")


@pytest.mark.tools
def test_garbled_netlist_fails(tmp_path):
    netlist = write(tmp_path, "full_adder.mapped.v", FULL_ADDER_NETLIST.replace(");\n", ")\n", 1))
    with pytest.raises(SynthError, match="cannot read the netlist"):
        check.check_netlist(netlist, "full_adder", LIBERTY, tmp_path / "cells.log")


@pytest.mark.tools
def test_netlist_without_top_fails(tmp_path):
    netlist = write(tmp_path, "full_adder.mapped.v", FULL_ADDER_NETLIST)
    with pytest.raises(SynthError, match="holds no module adder4"):
        check.check_netlist(netlist, "adder4", LIBERTY, tmp_path / "cells.log")


@pytest.mark.tools
def test_design_without_outputs_fails(tmp_path):
    source = write(tmp_path, "sink.v", "module sink (input a, input b);\nendmodule\n")
    netlist = write(tmp_path, "sink.mapped.v", "module sink (a, b);\n  input a;\n  input b;\n"
                    "endmodule\n")
    with pytest.raises(SynthError, match="proof of sink did not finish"):
        check.prove([source], "sink", netlist, check.MODELS, tmp_path / "prove.log")
