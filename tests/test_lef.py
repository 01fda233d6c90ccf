"""Reading a cell's size back from LEF"""

from pathlib import Path

import gdstk
import pytest

from zone_knit.build import build_cell
from zone_knit.cell import BuildError
from zone_knit.lef import lef_macros, lef_size

ROOT = Path(__file__).resolve().parents[1]

TWO_MACROS = {
    "WIDE": "MACRO WIDE\n  CLASS CORE ;\n  SIZE 1.38 BY 2.72 ;\nEND WIDE\n",
    "THIN": "MACRO THIN\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\nEND THIN\n",
}


@pytest.mark.parametrize("order", [("WIDE", "THIN"), ("THIN", "WIDE")])
def test_the_named_macro_is_read_in_either_order(tmp_path, order):
    path = tmp_path / "two.lef"
    macros = "".join(TWO_MACROS[name] for name in order)
    path.write_text(f"VERSION 5.8 ;\n{macros}END LIBRARY\n")
    print(f"macros in the order {order}")
    assert lef_size(path, "WIDE") == (1.38, 2.72)
    assert lef_size(path, "THIN") == (0.46, 2.72)
    assert lef_size(path) == ((1.38, 2.72) if order[0] == "WIDE" else (0.46, 2.72))


def test_a_built_cell_reads_back_its_drawn_size(tmp_path):
    paths = build_cell(ROOT / "cells" / "NAND2_X1.spice", tmp_path / "out",
                       ROOT / "rules" / "sky130.rules", log=lambda text: None)
    # the cell's prBoundary (235/4), which the n-well overhangs
    cell = gdstk.read_gds(str(paths["gds"])).top_level()[0]
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == (235, 4)]
    assert len(boxes) == 1
    (left, bottom), (right, top) = boxes[0]
    width, height = lef_size(paths["lef"])
    print(f"LEF {width} x {height}; GDS prBoundary {right - left:.3f} x {top - bottom:.3f}")
    assert (width, height) == (pytest.approx(right - left, abs=1e-6),
                               pytest.approx(top - bottom, abs=1e-6))


@pytest.mark.parametrize("case, reason", [
    ("missing", "cannot read"),
    ("no_size", "no SIZE line"),
    ("no_macro", "no MACRO GHOST"),
])
def test_a_missing_or_garbled_lef_raises(tmp_path, case, reason):
    path = tmp_path / "cell.lef"
    if case == "no_size":
        path.write_text(TWO_MACROS["WIDE"].replace("  SIZE 1.38 BY 2.72 ;\n", ""))
    elif case == "no_macro":
        path.write_text(TWO_MACROS["WIDE"])
    with pytest.raises(BuildError, match=reason):
        lef_size(path, "GHOST" if case == "no_macro" else None)


@pytest.mark.parametrize("order", [("WIDE", "THIN"), ("THIN", "WIDE")])
def test_every_macro_is_read_with_its_size_and_class(tmp_path, order):
    path = tmp_path / "two.lef"
    macros = "".join(TWO_MACROS[name] for name in order)
    path.write_text(f"VERSION 5.8 ;\n{macros}END LIBRARY\n")
    read = lef_macros(path)
    print(f"macros in the order {order}: {read}")
    assert list(read) == list(order)
    assert (read["WIDE"].width, read["WIDE"].height, read["WIDE"].kind) == (1.38, 2.72, "CORE")
    assert (read["THIN"].width, read["THIN"].height, read["THIN"].kind) == (0.46, 2.72, "CORE")


PORTED = ("MACRO PAD\n  CLASS PAD INOUT ;\n  SIZE 60 BY 200 ;\n  PIN IO\n    PORT\n"
          "      CLASS BUMP ;\n      LAYER met5 ;\n        RECT 0 0 60 60 ;\n    END\n  END IO\nEND PAD\n")


def test_the_class_is_the_macros_own_and_not_a_ports(tmp_path):
    path = tmp_path / "pad.lef"
    path.write_text(PORTED)
    kind = lef_macros(path)["PAD"].kind
    print(f"PAD is {kind}")
    assert kind == "PAD INOUT"

    # drop the macro's CLASS, leaving only the port's
    path.write_text(PORTED.replace("  CLASS PAD INOUT ;\n", ""))
    with pytest.raises(BuildError, match="MACRO PAD has no CLASS line"):
        lef_macros(path)


@pytest.mark.parametrize("case, reason", [
    ("missing", "cannot read"),
    ("no_size", "MACRO THIN has no SIZE line"),
    ("no_class", "MACRO THIN has no CLASS line"),
    ("no_macro", "no MACRO"),
    ("no_end", "MACRO THIN has no END THIN"),
    ("bad_size", "MACRO THIN has an unreadable SIZE 0.4G BY 2.72"),
])
def test_a_missing_or_garbled_lef_fails_the_macro_reader(tmp_path, case, reason):
    path = tmp_path / "cell.lef"
    text = TWO_MACROS["WIDE"] + TWO_MACROS["THIN"]
    edits = {"no_size": ("  SIZE 0.46 BY 2.72 ;\n", ""),
             "no_class": ("  CLASS CORE ;\n  SIZE 0.46", "  SIZE 0.46"),
             "no_end": ("END THIN\n", ""),
             "bad_size": ("SIZE 0.46", "SIZE 0.4G")}
    if case in edits:
        old, new = edits[case]
        assert old in text
        path.write_text(text.replace(old, new))
    elif case == "no_macro":
        path.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    print(f"{case}: expecting {reason!r}")
    with pytest.raises(BuildError, match=reason):
        lef_macros(path)


def test_the_size_reader_needs_no_class_and_refuses_a_garbled_size(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(TWO_MACROS["WIDE"].replace("  CLASS CORE ;\n", ""))
    size = lef_size(path)
    print(f"WIDE without a CLASS: {size}")
    assert size == (1.38, 2.72)
    path.write_text(TWO_MACROS["WIDE"].replace("SIZE 1.38", "SIZE 1,38"))
    with pytest.raises(BuildError, match="unreadable SIZE 1,38 BY 2.72"):
        lef_size(path)


@pytest.mark.parametrize("side", ["width", "height"])
@pytest.mark.parametrize("value, reason", [
    ("nan", "nan is not a finite number"),
    ("inf", "inf is not a finite number"),
    ("-1.38", "which is not positive"),
    ("0", "which is not positive"),
    ("0.1.4", "'0.1.4' is not a number"),
])
def test_a_size_that_is_not_finite_and_positive_is_refused(tmp_path, side, value, reason):
    size = f"SIZE {value} BY 2.72" if side == "width" else f"SIZE 1.38 BY {value}"
    path = tmp_path / "cell.lef"
    path.write_text(TWO_MACROS["WIDE"].replace("SIZE 1.38 BY 2.72", size))
    print(f"WIDE with {size}: expecting {reason!r}")
    for reader in (lef_size, lef_macros):
        with pytest.raises(BuildError) as error:
            reader(path)
        print(f"  {reader.__name__}: {error.value}")
        assert str(error.value).startswith(f"{path}: MACRO WIDE ")
        assert size in str(error.value) and reason in str(error.value)


def test_the_least_size_on_the_grid_is_read(tmp_path):
    # one 5 nm grid step past the refused 0
    path = tmp_path / "cell.lef"
    path.write_text(TWO_MACROS["THIN"].replace("SIZE 0.46 BY 2.72", "SIZE 0.005 BY 0.005"))
    size = lef_size(path)
    print(f"THIN with SIZE 0.005 BY 0.005: {size}")
    assert size == (0.005, 0.005)
