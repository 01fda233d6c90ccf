"""Device folding"""

import pytest

from zone_knit.cell import BuildError, Circuit, Device, Port
from zone_knit.fold import fold, split_width
from zone_knit.rules import load_rules
from zone_knit.template import make_template

from test_build import TABLE

N_BUDGET = 1.335


def on_grid(width):
    return abs(width / 0.005 - round(width / 0.005)) < 1e-6


def test_width_at_the_budget_is_one_finger():
    print(f"W = {N_BUDGET} um against a budget of {N_BUDGET} um")
    assert split_width(N_BUDGET, N_BUDGET, 0.36) == [N_BUDGET]


def test_five_nm_over_the_budget_is_two_fingers():
    widths = split_width(N_BUDGET + 0.005, N_BUDGET, 0.36)
    print(f"W = {N_BUDGET + 0.005} um gives {widths}")
    assert widths == [0.67, 0.67]


def test_an_equal_split_off_the_grid_stays_on_the_grid():
    # 2.275 / 2 = 1.1375 is off the 5 nm grid
    widths = split_width(2.275, 1.625, 0.42)
    print(f"W = 2.275 um gives {widths}")
    assert widths == [1.14, 1.135]
    assert sum(widths) == pytest.approx(2.275, abs=1e-9)
    assert all(on_grid(width) for width in widths)


def test_the_least_width_is_one_finger():
    assert split_width(0.36, N_BUDGET, 0.36) == [0.36]


def test_three_fingers_sum_exactly():
    widths = split_width(3.005, N_BUDGET, 0.36)
    print(f"W = 3.005 um gives {widths}")
    assert len(widths) == 3 and sum(widths) == pytest.approx(3.005, abs=1e-9)
    assert max(widths) - min(widths) <= 0.005 + 1e-9


def test_a_width_that_cannot_be_split_above_the_least_is_refused():
    # 0.6 um in a 0.5 um budget needs two fingers of 0.3 um, under 0.36 um
    with pytest.raises(BuildError, match="cannot be split into 2 fingers of at least 0.360"):
        split_width(0.6, 0.5, 0.36)


def test_fingers_of_a_device_share_source_and_drain_alternately():
    template = make_template(load_rules(TABLE))
    device = Device("XMP0", "p", "sky130_fd_pr__pfet_01v8", "Y", "A", "VPWR", "VPB",
                    4.0, 0.15, 3)
    circuit = Circuit("WIDE", [Port("A", "input"), Port("Y", "output")], [device], "WIDE.spice")
    fingers = fold(circuit, template)
    print("fingers:", [(finger.left, finger.right, finger.w) for finger in fingers])
    assert [(finger.left, finger.right) for finger in fingers] == [
        ("VPWR", "Y"), ("Y", "VPWR"), ("VPWR", "Y")]
    assert sum(finger.w for finger in fingers) == pytest.approx(4.0, abs=1e-9)
    assert all(finger.w <= template.p_budget + 1e-9 for finger in fingers)
    assert [finger.index for finger in fingers] == [0, 1, 2]
