"""Rule table reader"""

from pathlib import Path

import pytest

from zone_knit.build import build_cell, load_cell_list
from zone_knit.rules import REQUIRED, RuleError, RuleTable, load_rules, parse_rules
from zone_knit.techlef import tech_lef
from zone_knit.template import make_template

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules" / "sky130.rules"


def table_text():
    return TABLE.read_text()


def test_table_reads_with_standard_cell_values():
    rules = load_rules(TABLE)
    assert rules["poly.2"] == 0.21
    assert rules["licon.11"] == 0.05
    with pytest.raises(RuleError, match="licon.11 is missing"):
        rules.rule("licon.11", "all")
    assert rules["difftap.2"] == 0.36
    assert rules.rule("difftap.2", "all").value == 0.42
    assert rules["licon.9"] == 0.11
    assert rules.rule("poly.2").section.startswith("Periphery rules")
    for name in REQUIRED:
        assert name in rules


def test_missing_entry_fails():
    text = "\n".join(line for line in table_text().splitlines()
                     if not line.startswith("licon.9 "))
    with pytest.raises(RuleError, match="licon.9 is missing"):
        parse_rules(text, "cut.rules")


def test_repeated_entry_fails_with_both_lines():
    text = table_text() + "poly.2        all    poly   spacing   0.21   Periphery rules, poly\n"
    with pytest.raises(RuleError, match=r"cut.rules:\d+: rule poly.2 \(all\) repeats line \d+"):
        parse_rules(text, "cut.rules")


@pytest.mark.parametrize("line, reason", [
    ("poly.2 all poly spacing", "expected name, scope"),
    ("poly.2x all poly spacing 0.2l Periphery rules, poly", "is not a number"),
    ("poly.2x core poly spacing 0.21 Periphery rules, poly", "unknown scope"),
    ("poly.2x all poly distance 0.21 Periphery rules, poly", "unknown kind"),
    ("poly.2x all poly spacing -0.21 Periphery rules, poly", "negative value"),
])
def test_unparsed_entry_fails_naming_the_line(line, reason):
    text = table_text() + line + "\n"
    number = len(text.splitlines())
    with pytest.raises(RuleError, match=rf"cut.rules:{number}: .*{reason}"):
        parse_rules(text, "cut.rules")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        load_rules(tmp_path / "none.rules")


def test_replaced_value_is_a_copy():
    rules = load_rules(TABLE)
    lowered = rules.replaced("poly.2", 0.17)
    assert lowered["poly.2"] == 0.17
    assert rules["poly.2"] == 0.21


def test_the_table_holds_exactly_the_rules_the_code_reads():
    table = load_rules(TABLE)
    names = {rule.name for rule in table}
    print(f"{len(names)} rules in the table, {len(REQUIRED)} required")
    assert names == set(REQUIRED)

    # each required rule is named in the code outside the table reader
    sources = "".join(path.read_text() for path in (ROOT / "src" / "zone_knit").glob("*.py")
                      if path.name != "rules.py")
    unread = [name for name in REQUIRED if f'"{name}"' not in sources]
    assert not unread, f"rules that no stage reads: {unread}"


def test_a_rule_missing_from_the_table_stops_the_reader():
    text = TABLE.read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("licon.13 "))
    with pytest.raises(RuleError, match="rule licon.13 is missing"):
        parse_rules(cut, "cut.rules")


# every entry is read

def test_every_entry_is_read_by_the_generator(tmp_path, monkeypatch):
    read = set()
    lookup = RuleTable.rule

    def recording(self, name, scope=None):
        found = lookup(self, name, scope)
        read.add((found.name, found.scope))
        return found

    monkeypatch.setattr(RuleTable, "rule", recording)
    rules = load_rules(TABLE)
    make_template(rules)
    tech_lef(rules)
    for name in load_cell_list(ROOT / "signoff" / "cells.toml"):
        print(f"building {name}")
        build_cell(ROOT / "cells" / f"{name}.spice", tmp_path, TABLE, log=lambda text: None)
    unread = {(rule.name, rule.scope) for rule in rules} - read
    print(f"{len(read)} entries read, unread: {sorted(unread)}")
    assert not unread
