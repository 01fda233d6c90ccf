"""Rule table reader"""

from pathlib import Path

import pytest

from zone_knit.rules import REQUIRED, RuleError, load_rules, parse_rules

TABLE = Path(__file__).resolve().parents[1] / "rules" / "sky130.rules"


def table_text():
    return TABLE.read_text()


def test_table_reads_with_standard_cell_values():
    rules = load_rules(TABLE)
    assert rules["poly.2"] == 0.21
    assert rules["licon.11"] == 0.05
    assert rules.rule("licon.11", "all").value == 0.055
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
