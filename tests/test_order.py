"""Folding and gate order"""

import pytest

from zone_knit.cell import BuildError, Finger
from zone_knit.fold import split_width
from zone_knit.order import order_columns, row_breaks


def finger(kind, gate, left, right, w=0.42):
    return Finger(f"M{gate}{kind}", kind, gate, left, right, w)


def quiet(text):
    pass


def test_split_width_sums_exactly_on_the_grid():
    widths = split_width(2.27, 1.625, 0.42)
    assert widths == [1.135, 1.135]
    widths = split_width(2.275, 1.625, 0.42)
    assert sum(widths) == pytest.approx(2.275) and len(widths) == 2
    assert all(round(w / 0.005) == pytest.approx(w / 0.005) for w in widths)


def test_split_width_refuses_fingers_under_the_least_width():
    with pytest.raises(BuildError, match="cannot be split"):
        split_width(0.5, 0.3, 0.36)


def test_row_breaks_counts_unshared_neighbours():
    a = finger("n", "A", "Y", "x")
    b = finger("n", "B", "x", "VGND")
    assert row_breaks([a, b]) == 0
    assert row_breaks([b, a]) == 1
    assert row_breaks([a.flipped(), b]) == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_nand_order_has_no_break_in_either_input_order(reverse):
    fingers = [finger("n", "A", "Y", "n0"), finger("n", "B", "n0", "VGND"),
               finger("p", "A", "Y", "VPWR"), finger("p", "B", "Y", "VPWR")]
    if reverse:
        fingers.reverse()
    columns = order_columns(fingers, log=quiet)
    assert row_breaks([column.n for column in columns]) == 0
    assert row_breaks([column.p for column in columns]) == 0
    # the output contacts lie one column apart, not across the whole row
    p_nets = [columns[0].p.left, columns[0].p.right, columns[1].p.right]
    assert p_nets == ["VPWR", "Y", "VPWR"]


def test_order_stops_above_the_exact_limit():
    fingers = [finger("n", f"G{index}", f"a{index}", f"a{index + 1}") for index in range(7)]
    with pytest.raises(BuildError, match="exact order search"):
        order_columns(fingers, log=quiet)
