"""Design-rule table"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .cell import BuildError

DEFAULT_PATH = "rules/sky130.rules"
SCOPES = ("all", "sc")
KINDS = ("width", "spacing", "enclosure", "extension", "area")

# rules that the template, placer and router read
REQUIRED = (
    "nwell.1", "difftap.1", "difftap.2", "difftap.3", "difftap.8", "difftap.9", "difftap.10",
    "difftap.11", "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "npc.1", "npc.2", "npc.4",
    "nsd.1", "nsd.2", "nsd.5a", "nsd.5b", "nsd.7", "psd.1", "psd.2", "psd.5a", "psd.5b",
    "psd.7",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.9",
    "licon.11", "licon.13", "licon.14", "licon.15", "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2", "ct.4", "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    # read by the technology LEF
    "m1.3b", "m1.7", "via.1a", "via.2", "via.4a", "via.5a", "m2.1", "m2.2", "m2.3b", "m2.4",
    "m2.5", "m2.6", "m2.7", "via2.1a", "via2.2", "via2.4", "via2.4a", "m3.1", "m3.2", "m3.3d", "m3.4", "m3.6",
    "via3.1", "via3.2", "via3.4", "via3.5", "m4.1", "m4.2", "m4.3", "m4.4a", "m4.5b",
    "via4.1", "via4.2", "via4.4", "m5.1", "m5.2", "m5.3", "m5.4",
)


class RuleError(BuildError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    scope: str
    layers: tuple[str, ...]
    kind: str
    value: float
    section: str
    line: int


class RuleTable:
    def __init__(self, rules: list[Rule], path: str):
        self.path = path
        self._rules: dict[tuple[str, str], Rule] = {}
        for rule in rules:
            key = (rule.name, rule.scope)
            if key in self._rules:
                first = self._rules[key].line
                raise RuleError(f"{path}:{rule.line}: rule {rule.name} ({rule.scope}) "
                                f"repeats line {first}")
            self._rules[key] = rule
        for name in REQUIRED:
            if (name, "all") not in self._rules and (name, "sc") not in self._rules:
                raise RuleError(f"{path}: rule {name} is missing")

    def rule(self, name: str, scope: str | None = None) -> Rule:
        """The rule under scope, or the standard-cell value where the table has one."""
        scopes = (scope,) if scope else ("sc", "all")
        for candidate in scopes:
            if (name, candidate) in self._rules:
                return self._rules[(name, candidate)]
        raise RuleError(f"{self.path}: rule {name} is missing")

    def __getitem__(self, name: str) -> float:
        return self.rule(name).value

    def __contains__(self, name: str) -> bool:
        return any((name, scope) in self._rules for scope in SCOPES)

    def __iter__(self):
        return iter(self._rules.values())

    def replaced(self, name: str, value: float, scope: str = "all") -> "RuleTable":
        """A copy with one value changed, for studies and tests."""
        old = self.rule(name, scope)
        rules = [rule for rule in self if rule is not old]
        rules.append(Rule(old.name, old.scope, old.layers, old.kind, value, old.section, old.line))
        return RuleTable(rules, self.path)


def parse_rules(text: str, path: str = "<text>") -> RuleTable:
    rules = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split(None, 5)
        if len(fields) < 6:
            raise RuleError(f"{path}:{number}: expected name, scope, layers, kind, value "
                            f"and section: {raw.strip()!r}")
        name, scope, layers, kind, value, section = fields
        if scope not in SCOPES:
            raise RuleError(f"{path}:{number}: unknown scope {scope!r}")
        if kind not in KINDS:
            raise RuleError(f"{path}:{number}: unknown kind {kind!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise RuleError(f"{path}:{number}: value {value!r} is not a number") from None
        if number_value < 0:
            raise RuleError(f"{path}:{number}: negative value {value}")
        rules.append(Rule(name, scope, tuple(layers.split(",")), kind, number_value,
                          section.strip(), number))
    return RuleTable(rules, path)


def default_table() -> Path:
    """The rule table in the working folder, else the one beside the package's source."""
    local = Path(DEFAULT_PATH)
    if local.is_file():
        return local
    shipped = Path(__file__).resolve().parents[2] / DEFAULT_PATH
    if shipped.is_file():
        return shipped
    raise RuleError(f"no {DEFAULT_PATH} in {Path.cwd()} or beside the zone_knit package; "
                    f"name the table with --rules")


def load_rules(path: str | Path | None = None) -> RuleTable:
    path = default_table() if path is None else Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    return parse_rules(text, str(path))
