"""Technology LEF"""

import re
import shutil
import subprocess

import pytest

from zone_knit.cell import BuildError
from zone_knit.rules import load_rules
from zone_knit.techcheck import compare_tech_lefs, kit_tech_lef, parse_tech_lef, read_tech_lef
from zone_knit.techlef import tech_lef

from test_build import ROOT, TABLE

KIT_LIKE = ROOT / "tests" / "cases" / "techlef" / "kit_like.tlef"


def layer_block(text, name):
    match = re.search(rf"^LAYER {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.S | re.M)
    assert match, name
    return match.group(1)


def test_layers_take_their_numbers_from_the_table():
    rules = load_rules(TABLE)
    text = tech_lef(rules)
    met1 = layer_block(text, "met1")
    print(met1)
    assert "PITCH 0.34 ;" in met1 and "OFFSET 0.17 ;" in met1
    assert "WIDTH 0.14 ;" in met1 and "WIDTH 0 0.14" in met1 and "WIDTH 3 0.28 ;" in met1
    assert "AREA 0.083 ;" in met1
    # li1's area rule needs its fourth decimal
    assert "AREA 0.0561 ;" in layer_block(text, "li1")
    assert "PITCH 0.46 ;" in layer_block(text, "met2") and "OFFSET 0.23 ;" in layer_block(text, "met2")
    via = layer_block(text, "via")
    assert "WIDTH 0.15 ;" in via and "ENCLOSURE BELOW 0.055 0.085 ;" in via

    # a changed entry moves the LEF with it
    wider = tech_lef(rules.replaced("m2.2", 0.2))
    assert "WIDTH 0 0.2" in layer_block(wider, "met2")
    assert wider != text


def test_fixed_vias_enclose_their_cuts_along_each_metal():
    text = tech_lef(load_rules(TABLE))
    via = re.search(r"^VIA M1M2_PR DEFAULT\n(.*?)^END M1M2_PR$", text, re.S | re.M).group(1)
    print(via)
    # met1 runs across the row, so its larger enclosure lies along x; met2 along y
    assert "LAYER met1 ;\n    RECT -0.16 -0.13 0.16 0.13 ;" in via
    assert "LAYER met2 ;\n    RECT -0.13 -0.16 0.13 0.16 ;" in via
    assert "VIARULE M1M2_PR_GEN GENERATE" in text and "SPACING 0.32 BY 0.32 ;" in text


def test_the_committed_lef_is_current():
    assert (ROOT / "lef" / "zk_tech.lef").read_text() == tech_lef(load_rules("rules/sky130.rules"))


@pytest.mark.tools
def test_openroad_reads_it_with_a_cell(tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {ROOT / 'lef' / 'zk_tech.lef'}\n"
                      f"read_lef {ROOT / 'lef' / 'INV_X1.lef'}\n"
                      "puts \"layers [llength [[[ord::get_db] getTech] getLayers]]\"\nexit\n")
    done = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True,
                          text=True)
    print(done.stdout[-800:], done.stderr[-800:])
    assert done.returncode == 0
    assert "layers 13" in done.stdout
    assert "ERROR" not in done.stdout + done.stderr


# li1, and met1 and met2 with the cut between them, in the forms that the generator writes
SMALL = """VERSION 5.8 ;
LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
  SPACING 0.17 ;
END li1
LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    WIDTH 3 0.28 ;
  AREA 0.083 ;
END met1
LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  SPACING 0.17 ;
  ENCLOSURE BELOW 0.055 0.085 ;
  ENCLOSURE ABOVE 0.055 0.085 ;
END via
LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACING 0.14 ;
END met2
VIA M1M2_PR DEFAULT
  LAYER met1 ;
    RECT -0.16 -0.13 0.16 0.13 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;
    RECT -0.13 -0.16 0.13 0.16 ;
END M1M2_PR
VIARULE M1M2_PR_GEN GENERATE
  LAYER met1 ;
    ENCLOSURE 0.085 0.055 ;
  LAYER met2 ;
    ENCLOSURE 0.055 0.085 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
    SPACING 0.32 BY 0.32 ;
END M1M2_PR_GEN
END LIBRARY
"""


def edited(old, new, text=SMALL):
    assert old in text, old
    return text.replace(old, new, 1)


def compare(ours, kit=SMALL):
    return compare_tech_lefs(parse_tech_lef(ours, "ours.lef"), parse_tech_lef(kit, "kit.lef"))


def test_equal_lefs_pass():
    compared = compare(SMALL)
    # li1 2, met1 4, via 4, met2 2, the fixed via 3 and the via rule 4
    assert len(compared) == 19


# each entry: a statement of SMALL, the same with a new value, the value, and the shortfall
# that a value 0.005 um under gives
STEPS = {
    "width": ("  WIDTH 0.14 ;\n  SPACINGTABLE", "  WIDTH {} ;\n  SPACINGTABLE", 0.14,
              "LAYER met1 WIDTH: ours {} (line 10) is under the kit's 0.14 (line 10)"),
    "area": ("AREA 0.083", "AREA {}", 0.083,
             "LAYER met1 AREA: ours {} (line 15) is under the kit's 0.083 (line 15)"),
    "spacing": ("    WIDTH 0 0.14\n", "    WIDTH 0 {}\n", 0.14,
                "LAYER met1 SPACING at width 0 and run 0: ours {} (line 11) is under the kit's 0.14"),
    "wide spacing": ("WIDTH 3 0.28", "WIDTH 3 {}", 0.28,
                     "LAYER met1 SPACING at width 3 and run 0: ours {} (line 11) is under the kit's 0.28"),
    "cut spacing": ("  SPACING 0.17 ;\n  ENCLOSURE", "  SPACING {} ;\n  ENCLOSURE", 0.17,
                    "LAYER via SPACING: ours {} (line 20) is under the kit's 0.17 (line 20)"),
    "enclosure": ("ENCLOSURE BELOW 0.055 0.085", "ENCLOSURE BELOW 0.085 {}", 0.055,
                  "LAYER via ENCLOSURE BELOW: ours {} 0.085 (line 21) is under the kit's 0.055 0.085"),
    "fixed via": ("RECT -0.16 -0.13 0.16 0.13", "RECT -0.16 -0.13 0.16 {}", 0.13,
                  "VIA M1M2_PR met1 ENCLOSURE: ours {} 0.085 (line 29) is under the kit's 0.055 0.085"),
    "via rule": ("ENCLOSURE 0.055 0.085 ;\n  LAYER via", "ENCLOSURE 0.055 {} ;\n  LAYER via", 0.085,
                 "VIARULE M1M2_PR_GEN met2 ENCLOSURE: ours 0.055 {} (line 41) is under the kit's 0.055 0.085"),
    "via rule pitch": ("SPACING 0.32 BY 0.32", "SPACING 0.32 BY {}", 0.32,
                       "VIARULE M1M2_PR_GEN via SPACING BY: ours {} 0.32 (line 44) is under the kit's 0.32 0.32"),
}


def stepped(name, value):
    old, new, _, _ = STEPS[name]
    return edited(old, new.format(f"{value:g}"))


@pytest.mark.parametrize("name", STEPS)
def test_a_value_0_005_um_under_the_kits_fails(name):
    _, _, value, shortfall = STEPS[name]
    under = round(value - 0.005, 3)
    # these two move one overhang of 0.055 um, and a pair is printed smaller side first
    named = {"fixed via": 0.05, "enclosure": 0.05}.get(name, under)
    print(f"{name}: ours {under}, kit {value}")
    with pytest.raises(BuildError) as error:
        compare(stepped(name, under))
    print(error.value)
    assert "ours.lef falls under kit.lef (shortfalls: 1)" in str(error.value)
    assert shortfall.format(f"{named:g}") in str(error.value)


@pytest.mark.parametrize("name", STEPS)
def test_a_value_0_005_um_over_the_kits_passes_in_either_file(name):
    _, _, value, _ = STEPS[name]
    over, under = round(value + 0.005, 3), round(value - 0.005, 3)
    print(f"{name}: ours {over} against the kit's {value}, then ours {value} against the kit's {under}")
    compare(stepped(name, over))
    compare(SMALL, kit=stepped(name, under))


FIXED_VIA = SMALL[SMALL.index("VIA M1M2_PR DEFAULT"):SMALL.index("VIARULE")]
VIA_RULE = SMALL[SMALL.index("VIARULE"):SMALL.index("END LIBRARY")]


@pytest.mark.parametrize("case, old, new, shortfall", [
    ("layer", SMALL[SMALL.index("LAYER li1"):SMALL.index("LAYER met1")], "",
     "LAYER li1: ours states none, the kit's is at line 2"),
    ("area", "  AREA 0.083 ;\n", "", "LAYER met1 AREA: ours states none, the kit's is 0.083 (line 15)"),
    ("wide row", "    WIDTH 0 0.14\n    WIDTH 3 0.28 ;", "    WIDTH 0 0.14 ;",
     "LAYER met1 SPACING at width 3 and run 0: ours 0.14 (line 11) is under the kit's 0.28"),
    ("spacing", "  SPACING 0.14 ;\nEND met2", "END met2",
     "LAYER met2 SPACING at width 0 and run 0: ours states none, the kit's is 0.14 (line 27)"),
    ("enclosure", "  ENCLOSURE ABOVE 0.055 0.085 ;\n", "",
     "LAYER via ENCLOSURE ABOVE: ours states none, the kit's is 0.055 0.085 (line 22)"),
    ("fixed via", FIXED_VIA, "", "VIA through via: ours states none, the kit's is M1M2_PR"),
    ("via rule", VIA_RULE, "", "VIARULE through via: ours states none, the kit's is M1M2_PR_GEN"),
])
def test_a_layer_or_statement_missing_from_ours_fails(case, old, new, shortfall):
    print(f"ours without the kit's {case}")
    with pytest.raises(BuildError) as error:
        compare(edited(old, new))
    print(error.value)
    assert shortfall in str(error.value)


def test_a_layer_the_kit_lacks_cannot_be_judged():
    kit = edited(SMALL[SMALL.index("LAYER li1"):SMALL.index("LAYER met1")], "")
    print("the kit without li1")
    with pytest.raises(BuildError, match="LAYER li1: the kit has no such layer, so ours cannot be judged"):
        compare(SMALL, kit=kit)


def test_a_kit_layer_without_rules_is_not_required():
    kit = edited("LAYER met1\n", "LAYER licon\n  TYPE CUT ;\nEND licon\nLAYER met1\n")
    compared = compare(SMALL, kit=kit)
    assert len(compared) == 19


@pytest.mark.parametrize("case, old, new, shortfalls", [
    ("a via onto another metal", "    RECT -0.075 -0.075 0.075 0.075 ;\n  LAYER met2 ;\n"
     "    RECT -0.13 -0.16 0.13 0.16 ;", "    RECT -0.075 -0.075 0.075 0.075 ;\n  LAYER li1 ;\n"
     "    RECT -0.13 -0.16 0.13 0.16 ;",
     ["VIA M1M2_PR li1 ENCLOSURE: no VIA of the kit through via states it",
      "VIA M1M2_PR met2 ENCLOSURE: ours states none, the kit's is stated by M1M2_PR"]),
    ("a layer of another type", "LAYER li1\n  TYPE ROUTING ;", "LAYER li1\n  TYPE CUT ;",
     ["LAYER li1: ours is TYPE CUT, the kit's ROUTING"]),
])
def test_a_via_or_layer_that_differs_in_kind_fails(case, old, new, shortfalls):
    print(f"ours with {case}")
    with pytest.raises(BuildError) as error:
        compare(edited(old, new))
    print(error.value)
    assert f"(shortfalls: {len(shortfalls)})" in str(error.value)
    for shortfall in shortfalls:
        assert shortfall in str(error.value)


@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("garbled", ["0.1.4", "nan"])
@pytest.mark.parametrize("old, new, where", [
    ("  WIDTH 0.14 ;\n  SPACINGTABLE", "  WIDTH {} ;\n  SPACINGTABLE", ":10: LAYER met1 WIDTH"),
    ("WIDTH 3 0.28", "WIDTH 3 {}", ":11: LAYER met1 SPACINGTABLE"),
    ("ENCLOSURE BELOW 0.055 0.085", "ENCLOSURE BELOW {} 0.085", ":21: LAYER via ENCLOSURE"),
    ("RECT -0.16 -0.13 0.16 0.13", "RECT -0.16 -0.13 {} 0.13", ":31: VIA M1M2_PR RECT"),
    ("SPACING 0.32 BY 0.32", "SPACING {} BY 0.32", ":44: VIARULE M1M2_PR_GEN SPACING"),
])
def test_a_garbled_number_fails_in_either_file(side, garbled, old, new, where):
    text = edited(old, new.format(garbled))
    print(f"{side}: {new.format(garbled)}")
    with pytest.raises(BuildError) as error:
        compare(text, SMALL) if side == "ours" else compare(SMALL, text)
    print(error.value)
    assert str(error.value).startswith(f"{side}.lef{where}")
    assert ("is not a finite number" if garbled == "nan" else "is not a number") in str(error.value)


@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("old, new, reason", [
    ("  SPACING 0.17 ;\n  ENCLOSURE", "  SPACING 0.17 ADJACENTCUTS 3 WITHIN 0.3 ;\n  ENCLOSURE",
     ":20: LAYER via SPACING: SPACING 0.17 ADJACENTCUTS 3 WITHIN 0.3 is not a SPACING form"),
    ("  AREA 0.083 ;\n", "  AREA 0.083 ;\n  MINSTEP 0.05 ;\n",
     ":16: LAYER met1 MINSTEP: MINSTEP 0.05 is not a statement this check reads"),
    ("    PARALLELRUNLENGTH 0\n", "    INFLUENCE\n", ":11: LAYER met1 SPACINGTABLE: SPACINGTABLE"),
    ("    WIDTH 3 0.28 ;", "    WIDTH 3 0.28 0.3 ;", ":11: LAYER met1 SPACINGTABLE: SPACINGTABLE"),
    ("  ENCLOSURE ABOVE 0.055 0.085 ;", "  ENCLOSURE ABOVE 0.055 0.085 WIDTH 1 ;",
     ":22: LAYER via ENCLOSURE: ENCLOSURE ABOVE"),
    ("  AREA 0.083 ;\n", "  AREA 0.083\n", ":15: AREA 0.083 has no ;"),
    ("END LIBRARY\n", "", ": ends without END LIBRARY"),
    ("VERSION 5.8 ;\n", "VERSION 5.8 ;\nNONDEFAULTRULE double\n",
     ":2: NONDEFAULTRULE is not a statement this check reads"),
    ("    RECT -0.16 -0.13 0.16 0.13 ;\n", "    POLYGON -0.16 -0.13 0.16 -0.13 0.16 0.13 ;\n",
     ":31: VIA M1M2_PR POLYGON: POLYGON"),
])
def test_an_unread_statement_fails_in_either_file(side, old, new, reason):
    text = edited(old, new)
    print(f"{side}: {new.strip()}")
    with pytest.raises(BuildError) as error:
        compare(text, SMALL) if side == "ours" else compare(SMALL, text)
    print(error.value)
    assert str(error.value).startswith(f"{side}.lef{reason}")


WIDE_TABLE = "  SPACINGTABLE\n    PARALLELRUNLENGTH 0\n    WIDTH 0 0.14\n    WIDTH 3 0.28 ;\n"


@pytest.mark.parametrize("ours, kit, shortfall", [
    # the kit's own commented-out forms of met1's spacing
    (WIDE_TABLE, "  SPACING 0.14 ;\n  SPACING 0.28 RANGE 3.001 100 ;\n", None),
    # a range stops where the table goes on
    ("  SPACING 0.14 ;\n  SPACING 0.28 RANGE 3 100 ;\n", WIDE_TABLE,
     "SPACING at width 100.001 and run 0: ours 0.14 (line 11) is under the kit's 0.28"),
    # a wide row that starts later
    (WIDE_TABLE.replace("WIDTH 3 ", "WIDTH 3.5 "), WIDE_TABLE,
     "SPACING at width 3 and run 0: ours 0.14 (line 11) is under the kit's 0.28"),
    # a longer parallel run asks for more
    (WIDE_TABLE, WIDE_TABLE.replace("LENGTH 0\n", "LENGTH 0 1\n").replace("0.14\n", "0.14 0.14\n")
     .replace("0.28 ;", "0.28 0.3 ;"),
     "SPACING at width 3 and run 1: ours 0.28 (line 11) is under the kit's 0.3"),
])
def test_spacing_forms_are_compared_at_every_step_of_either(ours, kit, shortfall):
    ours_text, kit_text = edited(WIDE_TABLE, ours), edited(WIDE_TABLE, kit)
    print(f"ours:\n{ours}kit:\n{kit}")
    if shortfall is None:
        compare(ours_text, kit_text)
        return
    with pytest.raises(BuildError) as error:
        compare(ours_text, kit_text)
    print(error.value)
    assert f"LAYER met1 {shortfall}" in str(error.value)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
@pytest.mark.parametrize("file, spacings, verdict", [
    ("ours", ("0.1", "0.14"), "pass"),
    ("kit", ("0.14", "0.2"), "LAYER met2 SPACING at width 0 and run 0: ours 0.14 (line 27) is "
                              "under the kit's 0.2"),
])
def test_the_largest_of_several_spacings_is_taken(order, file, spacings, verdict):
    if order == "reversed":
        spacings = spacings[::-1]
    text = edited("  SPACING 0.14 ;\nEND met2", "".join(f"  SPACING {value} ;\n" for value in spacings)
                  + "END met2")
    print(f"{file} met2 spacings {spacings}")
    if verdict == "pass":
        compare(text, SMALL)
        return
    with pytest.raises(BuildError) as error:
        compare(SMALL, text)
    print(error.value)
    assert verdict in str(error.value)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
@pytest.mark.parametrize("ours, verdict", [("0.055 0.085", "pass"), ("0.085 0.085", "pass"),
                                           ("0.07 0.07", "fail"), ("0.05 0.1", "fail")])
def test_each_enclosure_of_ours_meets_one_of_the_kits(order, ours, verdict):
    alternatives = ["ENCLOSURE BELOW 0.055 0.085 ;", "ENCLOSURE BELOW 0.08 0.08 ;"]
    if order == "reversed":
        alternatives.reverse()
    kit = edited("ENCLOSURE BELOW 0.055 0.085 ;", "\n  ".join(alternatives))
    text = edited("ENCLOSURE BELOW 0.055 0.085", f"ENCLOSURE BELOW {ours}")
    print(f"ours {ours}, kit {alternatives}")
    if verdict == "pass":
        compare(text, kit)
        return
    with pytest.raises(BuildError) as error:
        compare(text, kit)
    print(error.value)
    assert f"LAYER via ENCLOSURE BELOW: ours {ours} (line 21) is under the kit's" in str(error.value)


@pytest.mark.parametrize("left, right, verdict", [(-0.17, 0.16, "pass"), (-0.16, 0.17, "pass"),
                                                  (-0.17, 0.155, "fail"), (-0.155, 0.17, "fail")])
def test_a_fixed_via_is_judged_by_its_least_overhang(left, right, verdict):
    text = edited("RECT -0.16 -0.13 0.16 0.13", f"RECT {left:g} -0.13 {right:g} 0.13")
    print(f"met1 of M1M2_PR from {left} to {right}")
    if verdict == "pass":
        compare(text)
        return
    with pytest.raises(BuildError) as error:
        compare(text)
    print(error.value)
    assert "VIA M1M2_PR met1 ENCLOSURE: ours 0.055 0.08 (line 29) is under the kit's 0.055 0.085" \
        in str(error.value)


@pytest.mark.parametrize("entry, old, new, shortfalls", [
    (None, None, None, []),
    ("via.2", "0.17", "0.165", ["LAYER via SPACING: ours 0.165 is under the kit's 0.17",
                                "VIARULE M1M2_PR_GEN via SPACING BY: ours 0.315 0.315 "
                                "is under the kit's 0.32 0.32"]),
    ("m3.2", "0.3", "0.295", ["LAYER met3 SPACING at width 0 and run 0: ours 0.295 is "
                              "under the kit's 0.3"]),
    # the cut's half width of 0.0975 um is written to the nearest nm, so its RECTs are 0.196 wide
    ("via3.1", "0.2", "0.195", ["LAYER via3 WIDTH: ours 0.195 is under the kit's 0.2",
                                "VIA M3M4_PR via3 RECT: ours 0.196 0.196 is under",
                                "VIARULE M3M4_PR_GEN via3 RECT: ours 0.196 0.196 is under",
                                "VIARULE M3M4_PR_GEN via3 SPACING BY: ours 0.395 0.395 is "
                                "under the kit's 0.4 0.4"]),
    ("via4.4", "0.19", "0.185", ["LAYER via4 ENCLOSURE BELOW: ours 0.185 0.185 is under "
                                 "the kit's 0.19 0.19",
                                 "VIA M4M5_PR met4 ENCLOSURE: ours 0.185 0.185 is under",
                                 "VIARULE M4M5_PR_GEN met4 ENCLOSURE: ours 0.185 0.185 is "
                                 "under"]),
])
def test_a_cut_in_the_rule_table_fails_against_the_kit_like_lef(tmp_path, entry, old, new, shortfalls):
    text = TABLE.read_text()
    if entry:
        line = re.compile(rf"^({re.escape(entry)}\s+all\s+\S+\s+\w+\s+){re.escape(old)}(\s)", re.M)
        assert len(line.findall(text)) == 1
        text = line.sub(rf"\g<1>{new}\g<2>", text)
    table = tmp_path / "cut.rules"
    table.write_text(text)
    lef = tmp_path / "zk_tech.lef"
    lef.write_text(tech_lef(load_rules(table)))
    print(f"{f'{entry} lowered to {new}' if entry else 'the table as committed'}: {lef} against "
          f"{KIT_LIKE.name}")

    if not shortfalls:
        compare_tech_lefs(read_tech_lef(lef), read_tech_lef(KIT_LIKE))
        return
    with pytest.raises(BuildError) as error:
        compare_tech_lefs(read_tech_lef(lef), read_tech_lef(KIT_LIKE))
    print(error.value)
    assert f"falls under {KIT_LIKE} (shortfalls: {len(shortfalls)})" in str(error.value)

    # the lines of the generated file move with the table, so they are left out
    found = re.sub(r" \(line \d+\)", "", str(error.value))
    for shortfall in shortfalls:
        assert shortfall in found


def test_a_missing_kit_file_or_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BuildError, match="PDK_ROOT is not set"):
        kit_tech_lef()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    print(f"PDK_ROOT at {tmp_path / 'nokit'}")
    with pytest.raises(BuildError, match="sky130_fd_sc_hd__nom.tlef: kit's technology LEF not found"):
        kit_tech_lef()


def kit_comparison(lef):
    kit = kit_tech_lef()
    print(f"{lef} against {kit}")
    compare_tech_lefs(read_tech_lef(lef), read_tech_lef(kit))


@pytest.mark.tools
def test_the_generated_tech_lef_meets_the_kits(tmp_path):
    lef = tmp_path / "zk_tech.lef"
    lef.write_text(tech_lef(load_rules(TABLE)))
    kit_comparison(lef)


@pytest.mark.tools
def test_the_committed_tech_lef_meets_the_kits():
    kit_comparison(ROOT / "lef" / "zk_tech.lef")
