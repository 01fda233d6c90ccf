"""Technology LEF"""

import re
import shutil
import subprocess

import pytest

from zone_knit.rules import load_rules
from zone_knit.techlef import tech_lef

from test_build import ROOT, TABLE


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
