"""Router geometry"""

import klayout.db as db
import pytest

from zone_knit.cell import Rect
from zone_knit.route import LI, MET1, Geometry, RouteError, thin_area
from zone_knit.rules import load_rules

from test_build import TABLE


def test_bridges_fill_same_net_gaps_on_their_own_layer_only():
    geometry = Geometry(5.0, load_rules(TABLE))
    shapes = [Rect(LI, 1.0, 1.0, 1.2, 1.2, "A"), Rect(LI, 1.3, 1.0, 1.5, 1.2, "A"),
              Rect(MET1, 3.0, 1.0, 3.2, 1.2, "B"), Rect(MET1, 3.5, 1.0, 3.7, 1.2, "B")]
    for rect in shapes:
        geometry.add(rect, fixed=True)
    bridges = geometry.bridges(shapes, "CELL")
    print("bridges:", bridges)
    # the li1 gap of 0.1 um is under li.3 and is filled; the met1 gap of 0.3 um is legal
    assert [(rect.layer, rect.x0, rect.x1) for rect in bridges] == [(LI, 1.2, 1.3)]
    met1 = list(geometry.near(Rect(MET1, 1.0, 1.0, 1.5, 1.2, "C"), True))
    assert met1 == []


def test_a_contact_near_another_of_its_own_net_is_refused():
    geometry = Geometry(5.0, load_rules(TABLE))
    geometry.add(Rect("mcon", 1.0, 1.0, 1.17, 1.17, "A"), fixed=False)
    # same net, 0.1 um apart: the decks see no nets, so ct.2 applies
    assert geometry.check(Rect("mcon", 1.27, 1.0, 1.44, 1.17, "A"))[0] is False
    # the same square again is the same contact
    assert geometry.check(Rect("mcon", 1.0, 1.0, 1.17, 1.17, "A"))[0] is True
    # another net's routed contact only costs
    legal, crowded = geometry.check(Rect("mcon", 1.27, 1.0, 1.44, 1.17, "B"))
    assert legal and crowded == {"A"}


# joins of close shapes of one net

def faults(rects, width=0.14, spacing=0.14):
    """Width and spacing faults of the merged shapes, from KLayout's checks (in nm)."""
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(round(rect.x0 * 1000), round(rect.y0 * 1000),
                             round(rect.x1 * 1000), round(rect.y1 * 1000)))
    region.merge()
    narrow = region.width_check(round(width * 1000)).count()
    close = region.space_check(round(spacing * 1000)).count()
    return narrow, close


# met1 pairs of net A, each with the join that the rule gives (worked out from m1.1 = 0.14 um)
JOINS = [
    # beside a long face: the gap alone
    ((0.0, 0.0, 0.3, 0.14), (0.4, 0.0, 0.7, 0.14), (0.3, 0.0, 0.4, 0.14)),
    # beside a face of 0.04 um: 0.14 um into each shape, 0.14 um tall about the face
    ((0.0, 0.0, 0.3, 0.14), (0.4, 0.1, 0.7, 0.24), (0.16, 0.05, 0.54, 0.19)),
    # at a corner, as two via pads of XNOR2_PAIRED met: 0.14 um into each pad both ways
    ((1.005, 0.395, 1.295, 0.625), (1.34, 0.705, 1.57, 0.995), (1.155, 0.485, 1.48, 0.845)),
]


@pytest.mark.parametrize("first, second, expected", JOINS)
def test_a_join_leaves_nothing_narrow_in_either_order(first, second, expected):
    for one, two in ((first, second), (second, first)):
        geometry = Geometry(5.0, load_rules(TABLE))
        shapes = [Rect(MET1, *one, "A"), Rect(MET1, *two, "A")]
        for rect in shapes:
            geometry.add(rect, fixed=True)
        joins = geometry.bridges(shapes, "CELL")
        print(one, two, "->", joins)
        assert [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in joins] == [expected]
        assert faults(shapes) != (0, 0)
        assert faults(shapes + joins) == (0, 0)


def test_the_corner_fill_that_the_join_replaces_is_caught_by_the_second_check():
    # the 0.045 x 0.08 um rectangle between the pads' corners, which the router drew before
    pads = [Rect(MET1, 1.005, 0.395, 1.295, 0.625, "A"), Rect(MET1, 1.34, 0.705, 1.57, 0.995, "A")]
    narrow, _ = faults(pads + [Rect(MET1, 1.295, 0.625, 1.34, 0.705, "A")])
    assert narrow > 0


@pytest.mark.parametrize("top, blocked", [(0.48, True), (0.345, False)])
def test_a_join_that_another_net_blocks_is_a_route_error(top, blocked):
    geometry = Geometry(5.0, load_rules(TABLE))
    shapes = [Rect(MET1, 1.005, 0.395, 1.295, 0.625, "A"), Rect(MET1, 1.34, 0.705, 1.57, 0.995, "A")]
    for rect in shapes:
        geometry.add(rect, fixed=True)
    # net B under the upper pad, 0.145 um right of the lower one, is legal beside the pads;
    # the corner join reaches down to y = 0.485, so B's top at 0.48 is too close to it and a
    # top at 0.345 (0.14 um below) is not
    geometry.add(Rect(MET1, 1.44, 0.2, 1.58, top, "B"), fixed=True)
    assert all(geometry.check(rect)[0] for rect in shapes)
    if blocked:
        with pytest.raises(RouteError, match=r"CELL: cannot join two met1 shapes of net A"):
            geometry.bridges(shapes, "CELL")
    else:
        assert len(geometry.bridges(shapes, "CELL")) == 1


@pytest.mark.parametrize("right, expected", [(0.34, 0.0), (0.335, 0.135 * 0.6), (0.33, 0.13 * 0.6)])
def test_thin_area_counts_a_strip_just_under_the_width(right, expected):
    window = Rect(MET1, 0.0, 0.0, 1.0, 1.0)
    strip = Rect(MET1, 0.2, 0.2, right, 0.8, "A")
    assert thin_area([strip], 0.14, window) == pytest.approx(expected)


def test_thin_area_finds_the_neck_of_two_pads_at_a_corner_only_with_the_corner_fill():
    pads = [Rect(MET1, 1.005, 0.395, 1.295, 0.625, "A"), Rect(MET1, 1.34, 0.705, 1.57, 0.995, "A")]
    fill = Rect(MET1, 1.295, 0.625, 1.34, 0.705, "A")
    window = fill.grown(0.14)
    assert thin_area(pads, 0.14, window) == 0.0
    # the fill itself, 0.045 x 0.08 um, is reached by no square
    assert thin_area(pads + [fill], 0.14, window) == pytest.approx(0.045 * 0.08)
