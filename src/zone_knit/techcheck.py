"""Technology LEF against the kit's"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .cell import BuildError
from .spice import number, pdk_file

KIT_TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

COMPARED_TYPES = ("ROUTING", "CUT")
# MINWIDTH falls back to WIDTH, as LEF reads a layer without one
VALUE_KEYWORDS = ("WIDTH", "MINWIDTH", "AREA", "MINENCLOSEDAREA")
SIDES = ("BELOW", "ABOVE")

# statements that are read and not compared: the track grid, electrical, antenna and density
# figures
LAYER_FIGURES = {"DIRECTION", "PITCH", "OFFSET", "THICKNESS", "EDGECAPACITANCE", "CAPACITANCE",
                 "RESISTANCE", "ANTENNAMODEL", "ANTENNADIFFSIDEAREARATIO",
                 "ANTENNADIFFAREARATIO", "DCCURRENTDENSITY", "ACCURRENTDENSITY",
                 "MAXIMUMDENSITY", "DENSITYCHECKWINDOW", "DENSITYCHECKSTEP", "PROPERTY"}
HEADER_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MANUFACTURINGGRID",
                     "USEMINSPACING"}
SITE_STATEMENTS = {"CLASS", "SYMMETRY", "SIZE"}
UNITS_STATEMENTS = {"DATABASE", "TIME", "CAPACITANCE", "RESISTANCE", "POWER", "CURRENT",
                    "VOLTAGE", "FREQUENCY"}

# Values that a fixed via's rectangles give carry float noise far below the 1 nm database
# unit, so comparisons allow this much.
TOLERANCE = 1e-6
DATABASE_UNIT = 0.001


@dataclass(frozen=True)
class Spacing:
    """A SPACING statement, or one cell of a SPACINGTABLE PARALLELRUNLENGTH."""

    value: float
    least_width: float
    most_width: float
    least_run: float
    line: int


@dataclass
class Layer:
    name: str
    line: int
    kind: str = ""
    values: dict[str, tuple[float, int]] = field(default_factory=dict)
    spacings: list[Spacing] = field(default_factory=list)
    # cells kept per table, since a lookup takes one table's last row and column that apply
    tables: list[list[Spacing]] = field(default_factory=list)
    enclosures: dict[str, list[tuple[tuple[float, float], int]]] = field(default_factory=dict)
    figures: set[str] = field(default_factory=set)

    def has_rules(self) -> bool:
        return bool(self.values or self.spacings or self.tables or self.enclosures)


@dataclass
class Via:
    """A fixed VIA or a VIARULE GENERATE, with each compared value as an ordered pair."""

    keyword: str
    name: str
    line: int
    cut: str
    values: dict[str, tuple[tuple[float, float], int]]


@dataclass
class TechLef:
    source: str
    layers: dict[str, Layer]
    vias: list[Via]


class Tokens:
    """Words of a LEF text with their line numbers, comments left out."""

    def __init__(self, text: str, source: str):
        self.source = source
        self.words: list[tuple[str, int]] = []
        for line_number, line in enumerate(text.splitlines(), 1):
            for match in re.finditer(r'"[^"]*"|\S+', line):
                if match.group().startswith("#"):
                    break
                self.words.append((match.group(), line_number))
        self.index = 0

    def peek(self) -> str | None:
        return self.words[self.index][0] if self.index < len(self.words) else None

    def next(self) -> tuple[str, int]:
        if self.index >= len(self.words):
            raise BuildError(f"{self.source}: ends without END LIBRARY")
        self.index += 1
        return self.words[self.index - 1]

    def statement(self, word: str, line: int) -> list[str]:
        """The words of a statement up to its semicolon."""
        words = [word]
        while True:
            if self.peek() in (None, "END"):
                raise BuildError(f"{self.source}:{line}: {' '.join(words)[:60]} has no ;")
            following, _ = self.next()
            if following == ";":
                return words
            words.append(following)

    def body(self, name: str):
        """Statements of a block up to END name, each with its line."""
        while True:
            word, line = self.next()
            if word == "END":
                closing, _ = self.next()
                if closing != name:
                    raise BuildError(f"{self.source}:{line}: END {closing} inside {name}")
                return
            yield self.statement(word, line), line


def read_spacing(words: list[str], where: str, line: int) -> list[Spacing]:
    if len(words) == 2:
        return [Spacing(number(words[1], where), 0.0, math.inf, 0.0, line)]
    if len(words) == 5 and words[2] == "RANGE":
        value, least, most = (number(words[index], where) for index in (1, 3, 4))
        return [Spacing(value, least, most, 0.0, line)]
    raise BuildError(f"{where}: {' '.join(words)} is not a SPACING form this check reads")


def read_table(words: list[str], where: str, line: int) -> list[Spacing]:
    """Cells of a SPACINGTABLE PARALLELRUNLENGTH, row by row."""
    unread = BuildError(f"{where}: {' '.join(words)[:80]} is not a SPACINGTABLE this check "
                        "reads")
    if len(words) < 2 or words[1] != "PARALLELRUNLENGTH" or "WIDTH" not in words:
        raise unread
    first = words.index("WIDTH")
    runs = [number(word, where) for word in words[2:first]]
    if not runs:
        raise unread

    # each row is WIDTH, the width and one spacing for every run length
    cells = []
    rest = words[first:]
    while rest:
        row, rest = rest[:len(runs) + 2], rest[len(runs) + 2:]
        if len(row) != len(runs) + 2 or row[0] != "WIDTH" or "WIDTH" in row[1:]:
            raise unread
        width = number(row[1], where)
        cells += [Spacing(number(spacing, where), width, math.inf, run, line)
                  for run, spacing in zip(runs, row[2:])]
    return cells


def read_layer(tokens: Tokens, name: str, line: int) -> Layer:
    layer = Layer(name, line)
    for words, at in tokens.body(name):
        keyword = words[0]
        where = f"{tokens.source}:{at}: LAYER {name} {keyword}"
        if keyword == "TYPE" and len(words) == 2:
            layer.kind = words[1]
        elif keyword in VALUE_KEYWORDS and len(words) == 2:
            if keyword in layer.values:
                raise BuildError(f"{where} repeats line {layer.values[keyword][1]}")
            layer.values[keyword] = (number(words[1], where), at)
        elif keyword == "SPACING":
            layer.spacings += read_spacing(words, where, at)
        elif keyword == "SPACINGTABLE":
            layer.tables.append(read_table(words, where, at))
        elif keyword == "ENCLOSURE" and len(words) == (4 if words[1:2] in (["BELOW"], ["ABOVE"])
                                                       else 3):
            sides = [words[1]] if len(words) == 4 else list(SIDES)
            pair = tuple(sorted(number(word, where) for word in words[-2:]))
            for side in sides:
                layer.enclosures.setdefault(side, []).append((pair, at))
        elif keyword in LAYER_FIGURES:
            layer.figures.add(keyword)
        else:
            raise BuildError(f"{where}: {' '.join(words)[:80]} is not a statement this check "
                             "reads")
    if not layer.kind:
        raise BuildError(f"{tokens.source}:{line}: LAYER {name} has no TYPE")
    return layer


def overhang(metal: tuple[float, ...], cut: tuple[float, ...]) -> tuple[float, float]:
    """The least overhang of a metal rectangle past a cut along x and along y."""
    x = min(cut[0] - metal[0], metal[2] - cut[2])
    y = min(cut[1] - metal[1], metal[3] - cut[3])
    return tuple(sorted((round(x, 6), round(y, 6))))


def read_via(tokens: Tokens, keyword: str, line: int, layers: dict[str, Layer]) -> Via:
    name, _ = tokens.next()
    generate = keyword == "VIARULE"
    if generate and tokens.next()[0] != "GENERATE":
        raise BuildError(f"{tokens.source}:{line}: VIARULE {name} is not a VIARULE GENERATE")
    if tokens.peek() == "DEFAULT":
        tokens.next()

    rects: dict[str, list[tuple[float, ...]]] = {}
    enclosures: dict[str, tuple[tuple[float, float], int]] = {}
    pitch = None
    current = None
    for words, at in tokens.body(name):
        where = f"{tokens.source}:{at}: {keyword} {name} {words[0]}"
        if words[0] == "LAYER" and len(words) == 2:
            current = words[1]
            if current not in layers:
                raise BuildError(f"{where} {current}: no such LAYER ahead of it")
            rects.setdefault(current, [])
        elif current and words[0] == "RECT" and len(words) == 5:
            rects[current].append(tuple(number(word, where) for word in words[1:]))
        elif current and generate and words[0] == "ENCLOSURE" and len(words) == 3:
            enclosures[current] = (tuple(sorted(number(word, where) for word in words[1:])), at)
        elif current and generate and words[0] == "SPACING" and words[2:3] == ["BY"] \
                and len(words) == 4:
            pitch = (tuple(sorted(number(words[index], where) for index in (1, 3))), at)
        elif current and words[0] == "RESISTANCE" and len(words) == 2:
            pass
        else:
            raise BuildError(f"{where}: {' '.join(words)[:80]} is not a statement this check "
                             "reads")

    # one cut between two metals, each drawn or enclosed once
    where = f"{tokens.source}:{line}: {keyword} {name}"
    cuts = [layer for layer in rects if layers[layer].kind == "CUT"]
    metals = [layer for layer in rects if layers[layer].kind != "CUT"]
    if len(cuts) != 1 or len(metals) != 2:
        raise BuildError(f"{where} has layers {', '.join(rects)}, not one cut between two others")
    cut = cuts[0]
    if len(rects[cut]) != 1:
        raise BuildError(f"{where} has {len(rects[cut])} RECTs on {cut}, not one")
    x0, y0, x1, y1 = rects[cut][0]
    values = {f"{cut} RECT": (tuple(sorted((round(x1 - x0, 6), round(y1 - y0, 6)))), line)}
    if generate:
        if pitch is None:
            raise BuildError(f"{where} has no SPACING BY on {cut}")
        values[f"{cut} SPACING BY"] = pitch
    for metal in metals:
        if generate:
            if metal not in enclosures or rects[metal]:
                raise BuildError(f"{where}: {metal} needs one ENCLOSURE and no RECT")
            values[f"{metal} ENCLOSURE"] = enclosures[metal]
        else:
            if len(rects[metal]) != 1:
                raise BuildError(f"{where} has {len(rects[metal])} RECTs on {metal}, not one")
            values[f"{metal} ENCLOSURE"] = (overhang(rects[metal][0], rects[cut][0]), line)
    return Via(keyword, name, line, cut, values)


def parse_tech_lef(text: str, source: str) -> TechLef:
    tokens = Tokens(text, source)
    layers: dict[str, Layer] = {}
    vias: list[Via] = []
    while True:
        word, line = tokens.next()
        if word == "END":
            closing, _ = tokens.next()
            if closing != "LIBRARY" or tokens.peek() is not None:
                raise BuildError(f"{source}:{line}: END {closing} where END LIBRARY ends the file")
            return TechLef(source, layers, vias)
        if word == "LAYER":
            name, _ = tokens.next()
            if name in layers:
                raise BuildError(f"{source}:{line}: LAYER {name} repeats line {layers[name].line}")
            layers[name] = read_layer(tokens, name, line)
        elif word in ("VIA", "VIARULE"):
            vias.append(read_via(tokens, word, line, layers))
        elif word in ("SITE", "UNITS", "PROPERTYDEFINITIONS"):
            name = tokens.next()[0] if word == "SITE" else word
            known = {"SITE": SITE_STATEMENTS, "UNITS": UNITS_STATEMENTS}.get(word)
            for words, at in tokens.body(name):
                if known is not None and words[0] not in known:
                    raise BuildError(f"{source}:{at}: {word} {' '.join(words)[:60]} is not a "
                                     "statement this check reads")
        elif word in HEADER_STATEMENTS:
            tokens.statement(word, line)
        else:
            raise BuildError(f"{source}:{line}: {word} is not a statement this check reads")


def read_tech_lef(path: Path | str) -> TechLef:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BuildError(f"{path}: cannot read ({error.strerror})") from None
    return parse_tech_lef(text, str(path))


def kit_tech_lef() -> Path:
    """The kit's nominal technology LEF under PDK_ROOT."""
    return pdk_file(KIT_TECH_LEF, "kit's technology LEF")


def spacing_at(layer: Layer, width: float, run: float) -> tuple[float, int] | None:
    """The largest spacing that any statement asks of a wire width and parallel run length."""
    found = [(rule.value, rule.line) for rule in layer.spacings
             if rule.least_width - TOLERANCE <= width <= rule.most_width + TOLERANCE]
    for table in layer.tables:
        cells = [cell for cell in table if cell.least_width <= width + TOLERANCE
                 and cell.least_run <= run + TOLERANCE]
        if cells:
            row = max(cell.least_width for cell in cells)
            column = max(cell.least_run for cell in cells)
            found += [(cell.value, cell.line) for cell in cells
                      if (cell.least_width, cell.least_run) == (row, column)]
    return max(found) if found else None


def spacing_points(*layers: Layer) -> list[tuple[float, float]]:
    """Each width and run length at which a spacing of either layer steps."""
    widths, runs = {0.0}, {0.0}
    for layer in layers:
        for rule in layer.spacings + [cell for table in layer.tables for cell in table]:
            widths.add(rule.least_width)
            runs.add(rule.least_run)
            # a RANGE stops applying one database unit past its end
            if math.isfinite(rule.most_width):
                widths.add(rule.most_width + DATABASE_UNIT)
    return [(width, run) for width in sorted(widths) for run in sorted(runs)]


def pair_text(pair: tuple[float, ...]) -> str:
    return " ".join(f"{value:g}" for value in pair)


class Comparison:
    """Compared values and shortfalls of our technology LEF against the kit's."""

    def __init__(self, ours: TechLef, kit: TechLef, log):
        self.ours, self.kit, self.log = ours, kit, log
        self.compared: list[str] = []
        self.shortfalls: list[str] = []

    def falls_short(self, text: str) -> None:
        self.shortfalls.append(text)
        self.log(text)

    def judge(self, label: str, mine: tuple, theirs: tuple) -> None:
        """One value of ours, (value, line), against the kit's."""
        (value, line), (kit_value, kit_line) = mine, theirs
        self.compared.append(label)
        if value < kit_value - TOLERANCE:
            self.falls_short(f"{label}: ours {value:g} (line {line}) is under the kit's "
                             f"{kit_value:g} (line {kit_line})")
        else:
            self.log(f"{label}: ours {value:g} (line {line}), kit {kit_value:g} (line {kit_line})")

    def lacks(self, label: str, kit_text: str) -> None:
        self.falls_short(f"{label}: ours states none, the kit's is {kit_text}")

    def meet_any(self, label: str, mine: tuple, choices: list[tuple[tuple, str]]) -> None:
        """An ordered pair of ours, which must meet at least one of the kit's choices."""
        pair, where = mine
        self.compared.append(label)
        for kit_pair, kit_where in choices:
            if all(value >= kit_value - TOLERANCE for value, kit_value in zip(pair, kit_pair)):
                self.log(f"{label}: ours {pair_text(pair)} ({where}), "
                         f"kit {pair_text(kit_pair)} ({kit_where})")
                return
        kit_text = "; ".join(f"{pair_text(kit_pair)} ({kit_where})"
                             for kit_pair, kit_where in choices)
        self.falls_short(f"{label}: ours {pair_text(pair)} ({where}) is under the kit's {kit_text}")

    def layer(self, name: str) -> None:
        mine, theirs = self.ours.layers.get(name), self.kit.layers.get(name)
        if theirs is None:
            self.falls_short(f"LAYER {name}: the kit has no such layer, so ours cannot be judged")
            return
        if mine is None:
            if theirs.has_rules():
                self.lacks(f"LAYER {name}", f"at line {theirs.line}")
            else:
                self.log(f"LAYER {name}: not in ours, and the kit's states no rule")
            return
        if mine.kind != theirs.kind:
            self.falls_short(f"LAYER {name}: ours is TYPE {mine.kind}, the kit's {theirs.kind}")
            return

        # widths and areas
        for keyword in VALUE_KEYWORDS:
            fallback = "WIDTH" if keyword == "MINWIDTH" else keyword
            value = mine.values.get(keyword, mine.values.get(fallback))
            kit_value = theirs.values.get(keyword, theirs.values.get(fallback))
            stated = keyword in mine.values or keyword in theirs.values
            if kit_value is None or not stated:
                continue
            if value is None:
                self.lacks(f"LAYER {name} {keyword}", f"{kit_value[0]:g} (line {kit_value[1]})")
            else:
                self.judge(f"LAYER {name} {keyword}", value, kit_value)

        # spacings at every step of either file
        for width, run in spacing_points(mine, theirs):
            kit_value = spacing_at(theirs, width, run)
            if kit_value is None:
                continue
            label = (f"LAYER {name} SPACING" if mine.kind == "CUT"
                     else f"LAYER {name} SPACING at width {width:g} and run {run:g}")
            value = spacing_at(mine, width, run)
            if value is None:
                self.lacks(label, f"{kit_value[0]:g} (line {kit_value[1]})")
            else:
                self.judge(label, value, kit_value)

        # cut enclosures, each of ours meeting one of the kit's
        for side in SIDES:
            choices = [(pair, f"line {line}") for pair, line in theirs.enclosures.get(side, [])]
            if not choices:
                continue
            label = f"LAYER {name} ENCLOSURE {side}"
            if side not in mine.enclosures:
                self.lacks(label, "; ".join(f"{pair_text(pair)} ({where})"
                                            for pair, where in choices))
            for pair, line in mine.enclosures.get(side, []):
                self.meet_any(label, (pair, f"line {line}"), choices)

    def vias(self, keyword: str, cut: str) -> None:
        mine = [via for via in self.ours.vias if (via.keyword, via.cut) == (keyword, cut)]
        theirs = [via for via in self.kit.vias if (via.keyword, via.cut) == (keyword, cut)]
        if not theirs:
            if mine:
                self.log(f"{keyword} through {cut}: the kit has none to compare with")
            return
        if not mine:
            self.lacks(f"{keyword} through {cut}", ", ".join(via.name for via in theirs))
            return
        for via in mine:
            for item, (pair, line) in via.values.items():
                choices = [(kit_via.values[item][0],
                            f"{kit_via.name}, line {kit_via.values[item][1]}")
                           for kit_via in theirs if item in kit_via.values]
                label = f"{keyword} {via.name} {item}"
                if not choices:
                    self.falls_short(f"{label}: no {keyword} of the kit through {cut} states it")
                    continue
                self.meet_any(label, (pair, f"line {line}"), choices)
            kit_items = {item for kit_via in theirs for item in kit_via.values}
            for item in sorted(kit_items - set(via.values)):
                stating = [kit_via.name for kit_via in theirs if item in kit_via.values]
                self.lacks(f"{keyword} {via.name} {item}", f"stated by {', '.join(stating)}")


def compare_tech_lefs(ours: TechLef, kit: TechLef, log=print) -> list[str]:
    """Every width, spacing, area and enclosure of ours, which must equal or exceed the kit's.

    Statements pair by keyword on layers of the same name. Every spacing form of a layer is
    read as one spacing for each wire width and parallel run length, the largest that any of
    its statements asks for, and the two layers are compared at each width and run length
    where either steps. An enclosure is a pair of overhangs on opposite sides, taken smaller
    first whichever way it is drawn, and a cut's fixed vias and via rules are compared with
    the kit's through the same cut; each of ours must meet at least one of the kit's.
    """
    comparison = Comparison(ours, kit, log)
    log(f"comparing {ours.source} (ours) with {kit.source} (kit)")
    names = [name for name, layer in kit.layers.items() if layer.kind in COMPARED_TYPES]
    names += [name for name, layer in ours.layers.items()
              if layer.kind in COMPARED_TYPES and name not in names]
    for name in names:
        comparison.layer(name)
    for name in names:
        for keyword in ("VIA", "VIARULE"):
            comparison.vias(keyword, name)

    for name in names:
        figures = set().union(*(tech.layers[name].figures for tech in (ours, kit)
                                if name in tech.layers))
        if figures:
            log(f"LAYER {name}: not compared {', '.join(sorted(figures))}")
    log(f"{len(comparison.compared)} values compared, {len(comparison.shortfalls)} under the "
        "kit's or missing")
    if comparison.shortfalls:
        raise BuildError(f"{ours.source} falls under {kit.source} (shortfalls: "
                         f"{len(comparison.shortfalls)}):\n  " + "\n  ".join(comparison.shortfalls))
    return comparison.compared
