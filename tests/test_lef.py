"""Reading a cell's size back from LEF"""

from pathlib import Path

import gdstk
import pytest

from zone_knit.build import build_cell
from zone_knit.cell import BuildError
from zone_knit.lef import lef_size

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
