"""Technology LEF"""

from __future__ import annotations

from dataclasses import dataclass

from .lef import number, site_lines
from .rules import RuleTable
from .template import SITE_WIDTH, TRACK_OFFSET, TRACK_PITCH, access_x

# routing above a row: li1 and met2 on the pin columns, met1 on the tracks, the rest on
# multiples of those
WIDE_METAL = 3.0
MANUFACTURING_GRID = 0.005


@dataclass(frozen=True)
class Metal:
    name: str
    direction: str
    pitch: tuple[float, ...]  # one value, or x and y
    offset: tuple[float, ...]
    width: str  # rule names
    spacing: str
    wide: str | None
    area: str
    hole: str | None = None  # least area that the metal may enclose


@dataclass(frozen=True)
class Cut:
    name: str
    below: str
    above: str
    width: str
    spacing: str
    below_enclosure: tuple[str, str]  # (all sides, two adjacent sides)
    above_enclosure: tuple[str, str]


def metals() -> list[Metal]:
    column, track = SITE_WIDTH, TRACK_PITCH
    first_column, first_track = access_x(0), TRACK_OFFSET
    return [
        # li1 runs both ways inside the cells: on the pin columns and on the met1 tracks
        Metal("li1", "VERTICAL", (column, track), (first_column, first_track), "li.1", "li.3",
              None, "li.6"),
        Metal("met1", "HORIZONTAL", (track,), (first_track,), "m1.1", "m1.2", "m1.3b", "m1.6",
              "m1.7"),
        Metal("met2", "VERTICAL", (column,), (first_column,), "m2.1", "m2.2", "m2.3b", "m2.6",
              "m2.7"),
        Metal("met3", "HORIZONTAL", (2 * track,), (2 * first_track,), "m3.1", "m3.2", "m3.3d",
              "m3.6"),
        Metal("met4", "VERTICAL", (2 * column,), (2 * first_column,), "m4.1", "m4.2", "m4.5b",
              "m4.4a"),
        Metal("met5", "HORIZONTAL", (10 * track,), (10 * first_track,), "m5.1", "m5.2", None,
              "m5.4"),
    ]


CUTS = [
    Cut("mcon", "li1", "met1", "ct.1", "ct.2", ("ct.4", "ct.4"), ("m1.4", "m1.5")),
    Cut("via", "met1", "met2", "via.1a", "via.2", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    Cut("via2", "met2", "met3", "via2.1a", "via2.2", ("via2.4", "via2.4a"), ("m3.4", "m3.4")),
    Cut("via3", "met3", "met4", "via3.1", "via3.2", ("via3.4", "via3.5"), ("m4.3", "m4.3")),
    Cut("via4", "met4", "met5", "via4.1", "via4.2", ("via4.4", "via4.4"), ("m5.3", "m5.3")),
]
VIA_NAMES = {"mcon": "L1M1_PR", "via": "M1M2_PR", "via2": "M2M3_PR", "via3": "M3M4_PR",
             "via4": "M4M5_PR"}


def metal_lines(metal: Metal, rules: RuleTable) -> list[str]:
    lines = [f"LAYER {metal.name}", "  TYPE ROUTING ;", f"  DIRECTION {metal.direction} ;"]
    lines += [f"  PITCH {' '.join(map(number, metal.pitch))} ;",
              f"  OFFSET {' '.join(map(number, metal.offset))} ;"]
    lines += [f"  WIDTH {number(rules[metal.width])} ;",
              "  SPACINGTABLE", "    PARALLELRUNLENGTH 0",
              f"    WIDTH 0 {number(rules[metal.spacing])}"]
    if metal.wide:
        lines.append(f"    WIDTH {number(WIDE_METAL)} {number(rules[metal.wide])}")
    lines[-1] += " ;"
    # areas need a fourth decimal: li.6 is 0.0561 um2
    area = f"{rules[metal.area]:.4f}".rstrip("0").rstrip(".")
    lines.append(f"  AREA {area} ;")
    if metal.hole:
        lines.append(f"  MINENCLOSEDAREA {number(rules[metal.hole])} ;")
    lines += [f"END {metal.name}", ""]
    return lines


def cut_lines(cut: Cut, rules: RuleTable) -> list[str]:
    below, below_two = (rules[name] for name in cut.below_enclosure)
    above, above_two = (rules[name] for name in cut.above_enclosure)
    return [f"LAYER {cut.name}", "  TYPE CUT ;", f"  WIDTH {number(rules[cut.width])} ;",
            f"  SPACING {number(rules[cut.spacing])} ;",
            f"  ENCLOSURE BELOW {number(below)} {number(below_two)} ;",
            f"  ENCLOSURE ABOVE {number(above)} {number(above_two)} ;",
            f"END {cut.name}", ""]


def enclosure_rect(half: float, enclosure: tuple[float, float], along: str) -> str:
    """The landing around a cut, the larger enclosure along the metal's direction."""
    small, large = enclosure
    x, y = (half + large, half + small) if along == "HORIZONTAL" else (half + small, half + large)
    return f"RECT {number(-x)} {number(-y)} {number(x)} {number(y)} ;"


def via_lines(cut: Cut, rules: RuleTable, directions: dict[str, str]) -> list[str]:
    name = VIA_NAMES[cut.name]
    half = rules[cut.width] / 2
    below = tuple(rules[rule] for rule in cut.below_enclosure)
    above = tuple(rules[rule] for rule in cut.above_enclosure)
    step = rules[cut.width] + rules[cut.spacing]
    return [f"VIA {name} DEFAULT",
            f"  LAYER {cut.below} ;", f"    {enclosure_rect(half, below, directions[cut.below])}",
            f"  LAYER {cut.name} ;", f"    RECT {number(-half)} {number(-half)} {number(half)} "
                                     f"{number(half)} ;",
            f"  LAYER {cut.above} ;", f"    {enclosure_rect(half, above, directions[cut.above])}",
            f"END {name}", "",
            f"VIARULE {name}_GEN GENERATE",
            f"  LAYER {cut.below} ;", f"    ENCLOSURE {number(below[1])} {number(below[0])} ;",
            f"  LAYER {cut.above} ;", f"    ENCLOSURE {number(above[1])} {number(above[0])} ;",
            f"  LAYER {cut.name} ;",
            f"    RECT {number(-half)} {number(-half)} {number(half)} {number(half)} ;",
            f"    SPACING {number(step)} BY {number(step)} ;",
            f"END {name}_GEN", ""]


def tech_lef(rules: RuleTable) -> str:
    directions = {metal.name: metal.direction for metal in metals()}
    lines = ["# zone-knit technology LEF, written by `zone-knit techlef` from the rule table "
             f"{rules.path}. Do not edit.", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MANUFACTURINGGRID {number(MANUFACTURING_GRID)} ;", "", *site_lines(),
             "LAYER nwell", "  TYPE MASTERSLICE ;", "END nwell", "",
             "LAYER pwell", "  TYPE MASTERSLICE ;", "END pwell", ""]
    layers = metals()
    for index, metal in enumerate(layers):
        lines += metal_lines(metal, rules)
        if index < len(CUTS):
            lines += cut_lines(CUTS[index], rules)
    for cut in CUTS:
        lines += via_lines(cut, rules, directions)
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
