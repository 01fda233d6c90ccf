"""Gate column order"""

import time

import pytest

from zone_knit.cell import Finger
from zone_knit import order
from zone_knit.order import EXACT_FINGERS, column_cost, order_columns

from oracle import count_breaks, least_breaks


def finger(kind, gate, left, right, w=0.42, device=None, index=0):
    return Finger(device or f"M{gate}{kind}", kind, gate, left, right, w, index)


def folded(kind, device, gate, source, drain, count, w=1.2):
    return [finger(kind, gate, *((source, drain) if index % 2 == 0 else (drain, source)),
                   w=w, device=device, index=index) for index in range(count)]


def quiet(text):
    pass


def rows(columns):
    return ([column.n for column in columns], [column.p for column in columns])


def check_columns(columns, fingers):
    """Every finger exactly once, and no column without a finger."""
    placed = [finger for column in columns for finger in (column.n, column.p) if finger]
    assert sorted((f.device, f.index) for f in placed) == sorted(
        (f.device, f.index) for f in fingers)
    assert all(column.n is not None or column.p is not None for column in columns)


def test_count_breaks_counts_unshared_neighbours():
    a = finger("n", "A", "Y", "x")
    b = finger("n", "B", "x", "VGND")
    assert count_breaks([a, b]) == 0
    assert count_breaks([b, a]) == 1
    assert count_breaks([a.flipped(), b]) == 1


def test_an_empty_column_between_ends_of_one_net_is_bridged():
    a = finger("n", "A", "Y", "x")
    b = finger("n", "B", "x", "VGND")
    c = finger("n", "C", "Y", "VGND")
    assert count_breaks([None, a, None, b, None]) == 0
    assert count_breaks([a, None, c]) == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_nand_order_has_no_break_in_either_input_order(reverse):
    fingers = [finger("n", "A", "Y", "n0"), finger("n", "B", "n0", "VGND"),
               finger("p", "A", "Y", "VPWR"), finger("p", "B", "Y", "VPWR")]
    if reverse:
        fingers.reverse()
    columns = order_columns(fingers, log=quiet)
    check_columns(columns, fingers)
    n_row, p_row = rows(columns)
    assert count_breaks(n_row) == 0 and count_breaks(p_row) == 0
    # the output contacts lie one column apart, not across the whole row
    assert [p_row[0].left, p_row[0].right, p_row[1].right] == ["VPWR", "Y", "VPWR"]


def aoi21_fingers():
    fingers = [finger("n", "A1", "Y", "n0", 0.84), finger("n", "A2", "n0", "VGND", 0.84),
               finger("n", "B", "Y", "VGND", 0.42)]
    fingers += folded("p", "P0", "A1", "p0", "Y", 2)
    fingers += folded("p", "P1", "A2", "p0", "Y", 2)
    fingers += folded("p", "P2", "B", "VPWR", "p0", 2)
    return fingers


def test_aoi21_with_folded_pullup_has_no_break():
    fingers = aoi21_fingers()
    columns = order_columns(fingers, log=quiet)
    check_columns(columns, fingers)
    n_row, p_row = rows(columns)
    print("n:", [f and f.gate for f in n_row], "p:", [f and f.gate for f in p_row])
    assert len(columns) == 6
    assert count_breaks(n_row) == 0 and count_breaks(p_row) == 0
    # every n finger shares its column with a p finger of the same gate
    assert all(column.p is not None and column.p.gate == column.n.gate
               for column in columns if column.n is not None)


def test_a_mirrored_order_reads_the_same_columns_from_the_other_end():
    fingers = aoi21_fingers()
    columns = order_columns(fingers, log=quiet)
    mirror = order.mirrored(columns)
    n_row, p_row = rows(mirror)
    print("n:", [f and (f.left, f.gate, f.right) for f in n_row])
    check_columns(mirror, fingers)
    assert column_cost(mirror) == column_cost(columns)
    assert [column.p.gate for column in mirror] == [column.p.gate for column in columns][::-1]
    # each finger turns round, so neighbours still share their diffusion
    first, last = columns[0].p, mirror[-1].p
    assert (last.left, last.right) == (first.right, first.left)
    assert order.mirrored(mirror) == columns


def test_folded_series_devices_mirror_the_stack():
    # each series nfet of a NAND5 folded in two: Y A n0 B n1 C n2 D n3 E VGND E n3 ... A Y
    nets = ["Y", "n0", "n1", "n2", "n3", "VGND"]
    fingers = []
    for index, gate in enumerate("ABCDE"):
        fingers += folded("n", f"N{index}", gate, nets[index + 1], nets[index], 2, w=1.05)
        fingers.append(finger("p", gate, "VPWR", "Y", w=1.2, device=f"P{index}"))
    columns = order_columns(fingers, log=quiet)
    check_columns(columns, fingers)
    n_row, p_row = rows(columns)
    print("n:", [f and f.gate for f in n_row])
    assert len(columns) == 10
    assert count_breaks(n_row) == 0 and count_breaks(p_row) == 0


def test_order_does_not_follow_the_input_order():
    fingers = aoi21_fingers()
    first = order_columns(fingers, log=quiet)
    second = order_columns(list(reversed(fingers)), log=quiet)
    assert column_cost(first) == column_cost(second)


def chain(count):
    """A row of series devices with one parallel device on every node: 10 columns each row."""
    fingers = []
    for index in range(count):
        fingers.append(finger("n", f"G{index}", f"a{index}", f"a{index + 1}",
                              device=f"N{index}"))
        fingers.append(finger("p", f"G{index}", "VPWR" if index % 2 else "Y",
                              "Y" if index % 2 else "VPWR", device=f"P{index}"))
    return fingers


def test_ten_columns_are_searched_exactly_and_quickly():
    fingers = chain(10)
    notes = []
    started = time.perf_counter()
    columns = order_columns(fingers, log=notes.append)
    seconds = time.perf_counter() - started
    print(f"10 columns ordered in {seconds:.3f} s: {notes[-1]}")
    check_columns(columns, fingers)
    n_row, p_row = rows(columns)
    assert "exact" in notes[-1]
    assert count_breaks(n_row) == least_breaks([f for f in fingers if f.kind == "n"])
    assert count_breaks(p_row) == least_breaks([f for f in fingers if f.kind == "p"])
    assert seconds < 5


def test_past_the_exact_limit_the_search_says_so_and_keeps_the_fewest_breaks():
    fingers = chain(EXACT_FINGERS + 1)
    notes = []
    columns = order_columns(fingers, log=notes.append)
    print("\n".join(notes))
    check_columns(columns, fingers)
    assert any(f"past the exact search's {EXACT_FINGERS}" in note for note in notes)
    n_row, p_row = rows(columns)
    assert count_breaks(n_row) == least_breaks([f for f in fingers if f.kind == "n"])
    assert count_breaks(p_row) == least_breaks([f for f in fingers if f.kind == "p"])
    assert len(columns) == EXACT_FINGERS + 1


def test_the_euler_heuristic_takes_over_past_the_node_count(monkeypatch):
    monkeypatch.setattr(order, "SEARCH_NODES", 3)
    fingers = aoi21_fingers()
    notes = []
    columns = order_columns(fingers, log=notes.append)
    print("\n".join(notes))
    check_columns(columns, fingers)
    assert any("note: Euler heuristic" in note for note in notes)
    assert sum(count_breaks(row) for row in rows(columns)) == 0


def non_dual_fingers():
    """A tree of n devices beside p loads whose gates the tree never uses."""
    return [finger("n", "A", "X", "m", device="N0"), finger("n", "B", "m", "VGND", device="N1"),
            finger("n", "A_N", "X_N", "VGND", device="N2"),
            finger("p", "X_N", "X", "VPWR", device="P0"),
            finger("p", "X", "X_N", "VPWR", device="P1")]


def test_a_second_pad_level_pairs_unlike_gates_only_when_allowed():
    fingers = non_dual_fingers()
    single = order_columns(fingers, split_width=None, log=quiet)
    check_columns(single, fingers)
    assert all(column.n is None or column.p is None or column.shared_gate
               for column in single)
    assert len(single) == 5

    paired = order_columns(fingers, split_width=0.795, log=quiet)
    check_columns(paired, fingers)
    print("paired:", [(c.n and c.n.gate, c.p and c.p.gate) for c in paired])
    assert len(paired) == 3
    assert sum(count_breaks(row) for row in rows(paired)) == sum(
        count_breaks(row) for row in rows(single))


def test_a_second_pad_level_refuses_an_n_finger_over_its_budget():
    fingers = [finger("n", "A", "X", "VGND", w=0.8, device="N0"),
               finger("p", "B", "Y", "VPWR", device="P0")]
    columns = order_columns(fingers, split_width=0.795, log=quiet)
    assert len(columns) == 2
