"""Diffusion break oracle tests"""

import random
import time

import pytest

from oracle import (brute_force_breaks, closed_form_breaks, count_breaks, dual_rows,
                    least_breaks, least_order)
from zone_knit.cell import Finger

NETS = ("VPWR", "Y", "n0", "n1", "n2")
SEED = 130
SMALL_ROWS = 200
LARGE_ROWS = 40


def finger(gate, left, right, index=0):
    return Finger(f"M{gate}", "p", gate, left, right, 0.42, index)


def random_row(generator, size):
    """Devices on nets from NETS, some folded into two or three fingers, in shuffled order."""
    fingers = []
    devices = 0
    while len(fingers) < size:
        fold = min(generator.choice((1, 1, 1, 2, 3)), size - len(fingers))
        left, right = generator.choice(NETS), generator.choice(NETS)
        for index in range(fold):
            drawn = Finger(f"M{devices}", "p", f"G{devices}", left, right, 0.42, index)
            fingers.append(drawn.flipped() if generator.random() < 0.5 else drawn)
        devices += 1
    generator.shuffle(fingers)
    return fingers


def random_rows(count, smallest, largest, seed):
    generator = random.Random(seed)
    return [random_row(generator, generator.randint(smallest, largest)) for _ in range(count)]


def describe(fingers):
    return " ".join(f"{item.device}:{item.left}-{item.right}" for item in fingers)


def greedy_breaks(fingers):
    """Start each piece at the first unused finger, then take the first one that continues it."""
    unused = list(fingers)
    pieces = 0
    right = None
    while unused:
        step = next((item for item in unused if right in (item.left, item.right)), None)
        if step is None:
            step = unused[0]
            right = step.right
            pieces += 1
        else:
            right = step.right if step.left == right else step.left
        unused.remove(step)
    return max(pieces - 1, 0)


# Each expected count follows from the rule that a piece of diffusion is a walk through the net
# graph that uses each finger once, and a connected part with 2k odd-degree nets needs k walks.
WORKED = [
    # NAND2 pull-up: A and B both join Y to VPWR, and VPWR-A-Y-B-VPWR shares both contacts
    ("nand2 pull-up", [finger("A", "Y", "VPWR"), finger("B", "VPWR", "Y")], 0),
    # NOR3 pull-up: the chain VPWR-A-n0-B-n1-C-Y is one piece
    ("nor3 pull-up", [finger("A", "VPWR", "n0"), finger("B", "n1", "n0"), finger("C", "Y", "n1")], 0),
    # three inverter pull-ups: VPWR has degree 3 and X, Y, Z degree 1, so two walks (X-VPWR-Y, Z-VPWR)
    ("three inverters", [finger("A", "VPWR", "X"), finger("B", "VPWR", "Y"), finger("C", "Z", "VPWR")], 1),
    # folded inverter: three fingers of one device give Y-VPWR-Y-VPWR with no break
    ("folded inverter", [finger("A", "Y", "VPWR", index) for index in range(3)], 0),
    # NAND2 pull-up beside a pass device between P and Q: the two parts share no net, one piece each
    ("two parts", [finger("A", "Y", "VPWR"), finger("B", "Y", "VPWR"), finger("T", "P", "Q")], 1),
]


@pytest.mark.parametrize("name, fingers, expected", WORKED, ids=[case[0] for case in WORKED])
def test_worked_rows_give_their_break_count(name, fingers, expected):
    print(f"{name}: {describe(fingers)} -> {expected} expected")
    assert least_breaks(fingers) == expected
    assert brute_force_breaks(fingers) == expected
    assert closed_form_breaks(fingers) == expected
    assert count_breaks(least_order(fingers)) == expected


def test_search_agrees_with_brute_force():
    rows = random_rows(SMALL_ROWS, 1, 7, SEED)
    print(f"comparing the search with brute force on {len(rows)} rows of 1 to 7 fingers")
    for fingers in rows:
        assert least_breaks(fingers) == brute_force_breaks(fingers), describe(fingers)


def test_closed_form_agrees_with_search():
    rows = random_rows(SMALL_ROWS, 1, 7, SEED) + random_rows(LARGE_ROWS, 8, 12, SEED + 1)
    print(f"comparing the closed form with the search on {len(rows)} rows of 1 to 12 fingers")
    for fingers in rows:
        assert closed_form_breaks(fingers) == least_breaks(fingers), describe(fingers)


def test_greedy_order_pays_an_extra_break():
    # Greedy starts with A (Y to VPWR), runs B to n0 and C back to Y, then finds no finger at Y
    # and starts D on its own. The best order is X-D-VPWR-A-Y-C-n0-B-VPWR with no break.
    fingers = [finger("A", "Y", "VPWR"), finger("B", "VPWR", "n0"),
               finger("C", "n0", "Y"), finger("D", "VPWR", "X")]
    greedy, least = greedy_breaks(fingers), least_breaks(fingers)
    print(f"greedy order: {greedy} breaks, least: {least}")
    assert greedy == 1
    assert least == 0


def test_twelve_devices_search_in_under_a_second():
    generator = random.Random(SEED)
    nets = [f"n{index}" for index in range(12)]
    fingers = [Finger(f"M{index}", "p", f"G{index}", *generator.sample(nets, 2), 0.42)
               for index in range(12)]
    start = time.perf_counter()
    breaks = least_breaks(fingers)
    seconds = time.perf_counter() - start
    print(f"12 fingers of 12 devices: {breaks} breaks in {seconds:.3f} s")
    assert breaks == closed_form_breaks(fingers)
    assert seconds < 1.0


def test_least_order_uses_every_finger_once():
    rows = random_rows(SMALL_ROWS, 1, 7, SEED) + random_rows(LARGE_ROWS, 8, 12, SEED + 1)
    print(f"checking least_order on {len(rows)} rows")
    for fingers in rows:
        sequence = least_order(fingers)
        placed = sorted((item.device, item.index, frozenset((item.left, item.right)))
                        for item in sequence)
        given = sorted((item.device, item.index, frozenset((item.left, item.right)))
                       for item in fingers)
        assert placed == given, describe(fingers)
        assert count_breaks(sequence) == least_breaks(fingers), describe(sequence)


def test_rows_are_dual_when_n_and_p_devices_pair_by_gate():
    nand2 = [Finger("MN0", "n", "A", "Y", "n0", 0.42),
             Finger("MN1", "n", "B", "n0", "VGND", 0.42),
             Finger("MP0", "p", "A", "Y", "VPWR", 0.42),
             Finger("MP1", "p", "B", "VPWR", "Y", 0.42)]
    folded = ([Finger("MN0", "n", "A", "Y", "VGND", 0.9, index) for index in range(3)]
              + [Finger("MP0", "p", "A", "Y", "VPWR", 1.5, index) for index in range(2)])
    # a cross-coupled load: each pfet is gated by the other side, which no nfet takes
    latch = [Finger("MN0", "n", "A", "X", "VGND", 0.84),
             Finger("MN1", "n", "A_N", "X_N", "VGND", 0.84),
             Finger("MP0", "p", "X_N", "X", "VPWR", 0.42),
             Finger("MP1", "p", "X", "X_N", "VPWR", 0.42)]
    # a NAND2 pull-down under an inverter pull-up leaves B with no pfet
    unpaired = nand2[:3]
    for name, fingers, expected in (("nand2", nand2, True), ("folded inverter", folded, True),
                                    ("cross-coupled load", latch, False),
                                    ("unpaired gate", unpaired, False), ("empty", [], True)):
        print(f"{name}: dual {expected} expected")
        assert dual_rows(fingers) is expected, name


def test_bad_rows_are_refused():
    mixed = [finger("A", "Y", "VPWR", 0), finger("A", "Y", "n0", 1)]
    print(f"refusing a device on two net pairs: {describe(mixed)}")
    for function in (least_breaks, least_order, brute_force_breaks, closed_form_breaks):
        with pytest.raises(ValueError, match="MA"):
            function(mixed)

    chain = [finger(f"G{index}", f"a{index}", f"a{index + 1}") for index in range(8)]
    print("refusing brute force on 8 fingers")
    with pytest.raises(ValueError, match="brute force limit"):
        brute_force_breaks(chain)

    print("checking that an empty row has no break")
    assert least_breaks([]) == brute_force_breaks([]) == closed_form_breaks([]) == 0
    assert least_order([]) == []
