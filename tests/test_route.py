"""Router geometry"""

from zone_knit.cell import Rect
from zone_knit.route import LI, MET1, Geometry
from zone_knit.rules import load_rules

from test_build import TABLE


def test_bridges_fill_same_net_gaps_on_their_own_layer_only():
    geometry = Geometry(5.0, load_rules(TABLE))
    shapes = [Rect(LI, 1.0, 1.0, 1.2, 1.2, "A"), Rect(LI, 1.3, 1.0, 1.5, 1.2, "A"),
              Rect(MET1, 3.0, 1.0, 3.2, 1.2, "B"), Rect(MET1, 3.5, 1.0, 3.7, 1.2, "B")]
    for rect in shapes:
        geometry.add(rect, fixed=True)
    bridges = geometry.bridges(shapes)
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
