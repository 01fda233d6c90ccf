"""Row template and finger budgets"""

from pathlib import Path

import pytest

from zone_knit.cell import BuildError
from zone_knit.cli import main
from zone_knit.fold import split_width
from zone_knit.rules import load_rules
from zone_knit.template import make_template, track_y

TABLE = Path(__file__).resolve().parents[1] / "rules" / "sky130.rules"


@pytest.fixture(scope="module")
def rules():
    return load_rules(TABLE)


def test_budgets_match_the_design_review(rules):
    template = make_template(rules)
    assert template.n_budget == pytest.approx(1.335)
    assert template.p_budget == pytest.approx(1.625)
    assert template.n_budget_two_level == pytest.approx(0.795)
    assert template.pad_licon_top == pytest.approx(2.04 - 0.11)
    assert template.n_diff_bottom == pytest.approx(0.235)
    assert template.p_diff_bottom == pytest.approx(2.22)


@pytest.mark.parametrize("name, step, budget", [
    ("licon.9", 0.005, "n_budget"),
    ("licon.14", 0.005, "n_budget"),
    ("npc.4", 0.1, "n_budget"),
    ("poly.8", 0.005, "n_budget"),
    ("poly.8", 0.005, "p_budget"),
    ("difftap.8", 0.005, "p_budget"),
    ("licon.8a", 0.005, "n_budget_two_level"),
])
def test_a_tighter_rule_shrinks_its_budget(rules, name, step, budget):
    before = getattr(make_template(rules), budget)
    after = getattr(make_template(rules.replaced(name, rules[name] + step)), budget)
    assert after < before


def test_finger_at_the_budget_and_just_past_it(rules):
    template = make_template(rules)
    assert split_width(template.n_budget, template.n_budget, template.nfet_min_w) == [1.335]
    assert len(split_width(template.n_budget + 0.005, template.n_budget,
                           template.nfet_min_w)) == 2
    assert split_width(template.p_budget, template.p_budget, template.pfet_min_w) == [1.625]
    assert len(split_width(template.p_budget + 0.005, template.p_budget,
                           template.pfet_min_w)) == 2


def test_budget_at_and_just_under_the_least_width(rules):
    # licon.9 at 1.085 um leaves the n finger exactly 0.36 um, and 5 nm more leaves 0.355 um
    template = make_template(rules.replaced("licon.9", 1.085))
    assert template.n_budget == pytest.approx(template.nfet_min_w)
    with pytest.raises(BuildError, match="n finger budget 0.355 um"):
        make_template(rules.replaced("licon.9", 1.09))


def test_template_command_prints_the_budgets(capsys):
    assert main(["--rules", str(TABLE), "template"]) == 0
    printed = capsys.readouterr().out
    assert "n finger budget, one pad level" in printed
    assert "1.335 um" in printed and "1.625 um" in printed


def test_one_li1_track_over_each_row_is_kept_clear_of_the_pads(rules):
    template = make_template(rules)
    li_half = rules["li.1"] / 2
    pad_li_bottom = template.pad_licon_bottom - rules["li.5"]
    pad_li_top = template.pad_licon_top + rules["li.5"]
    print(f"kept tracks: {template.n_wire_track} over n, {template.p_wire_track} over p")
    assert (template.n_wire_track, template.p_wire_track) == (3, 7)
    assert track_y(3) + li_half + rules["li.3"] <= pad_li_bottom
    assert track_y(4) + li_half + rules["li.3"] > pad_li_bottom
    assert track_y(7) - li_half - rules["li.3"] >= pad_li_top
    assert track_y(6) - li_half - rules["li.3"] < pad_li_top
    assert template.n_contact_li_top == pytest.approx(track_y(3) - li_half - rules["li.3"])

    # a wider li.3 moves the kept tracks away from the pads
    wider = make_template(rules.replaced("li.3", 0.5))
    assert (wider.n_wire_track, wider.p_wire_track) == (2, 8)


def drawn_nwell(gds):
    import gdstk

    from zone_knit.template import LAYERS

    cell = gdstk.read_gds(str(gds)).top_level()[0]
    wells = [polygon for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == LAYERS["nwell"]]
    assert len(wells) == 1
    return wells[0].bounding_box()


def test_the_nwell_overhang_follows_nwell1_on_the_drawn_tap(rules, tmp_path):
    from zone_knit.build import build_cell

    root = TABLE.parents[1]
    template = make_template(rules)
    print(f"overhang {template.nwell_overhang} um")
    assert template.nwell_overhang == pytest.approx((rules["nwell.1"] - 0.46) / 2)
    (x0, _), (x1, _) = drawn_nwell(build_cell(root / "cells" / "TAP.spice", tmp_path,
                                              TABLE, log=lambda text: None)["gds"])
    print(f"TAP n-well from {x0} to {x1} um")
    assert x1 - x0 == pytest.approx(rules["nwell.1"])

    # a wider nwell.1 widens the drawn n-well with it
    wider = rules.replaced("nwell.1", 1.0)
    table = tmp_path / "wider.rules"
    table.write_text("\n".join(f"{rule.name} {rule.scope} {','.join(rule.layers)} {rule.kind} "
                               f"{rule.value} {rule.section}" for rule in wider) + "\n")
    (x0, _), (x1, _) = drawn_nwell(build_cell(root / "cells" / "TAP.spice", tmp_path / "wider",
                                              table, log=lambda text: None)["gds"])
    assert x1 - x0 == pytest.approx(1.0)


def test_diffusion_keeps_its_implant_enclosure(rules):
    template = make_template(rules)
    assert template.side_margin >= rules["nsd.5a"] and template.side_margin >= rules["psd.5a"]
    assert template.n_diff_top <= template.well_edge - rules["nsd.5a"]
    assert template.p_diff_bottom >= template.well_edge + rules["psd.5a"]
    # a larger psd.5a moves the p diffusion up
    assert make_template(rules.replaced("psd.5a", 0.25)).p_diff_bottom == pytest.approx(2.29)
