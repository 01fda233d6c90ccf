"""Liberty writer and reader"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .cell import BuildError
from .spice import number

LIBRARY_PREFIX = "zk"
TEMPLATE = "zk_7x7"


def fixed(value: float, where: str = "a Liberty value") -> str:
    if not math.isfinite(value):
        raise BuildError(f"{where}: {value} is not finite")
    text = f"{value:.6f}"
    return "0.000000" if text == "-0.000000" else text


def table_lines(name: str, table, indent: str, template: str = TEMPLATE,
                where: str = "") -> list[str]:
    rows = table.values
    label = f"{where} {name}".strip()
    if len(rows) != len(table.slews) or any(len(row) != len(table.loads) for row in rows):
        raise BuildError(f"{label}: the table is not {len(table.slews)} x {len(table.loads)}")
    for row in rows:
        for value in row:
            fixed(value, label)
    lines = [f'{indent}{name} ("{template}") {{',
             f'{indent}  index_1 ("{", ".join(fixed(value) for value in table.slews)}");',
             f'{indent}  index_2 ("{", ".join(fixed(value) for value in table.loads)}");',
             f"{indent}  values ( \\"]
    for number, row in enumerate(rows):
        end = ");" if number == len(rows) - 1 else ", \\"
        lines.append(f'{indent}    "{", ".join(fixed(value) for value in row)}"{end}')
    lines.append(f"{indent}}}")
    return lines


def condition(state: dict[str, bool]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def liberty_function(expression: str) -> str:
    """A Verilog expression such as ~((A & B) | C) in Liberty's form, !((A&B) | C); the
    constants 1'b1 and 1'b0 of a tie cell as 1 and 0."""
    constants = {"1'b1": "1", "1'b0": "0"}
    if expression in constants:
        return constants[expression]
    return expression.replace("~", "!").replace(" & ", "&")


@dataclass
class CellView:
    """What the writer needs of a cell beside its characterisation."""

    area: float
    footprint: str
    functions: dict[str, str]  # output -> Liberty function
    data: object = None  # characterise.CellData, or None for a cell with no logic
    kind: str = "logic"


def library_text(name: str, corner, cells: dict[str, CellView], source: str) -> str:
    lines = [f"/* {name}: written by zone-knit characterise from {source}.",
             "   Delays are from 50 % of the input to 50 % of the output, transitions from",
             "   20 % to 80 %, with a straight input ramp. Each table point holds the delay of",
             "   the slowest side state of its timing group, and the largest transition and",
             "   the largest internal energy over the same side states; an internal_power",
             "   group holds the larger energy of its pin's senses. Do not edit. */",
             f'library ("{name}") {{',
             '  technology ("cmos");', '  delay_model : "table_lookup";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
             '  capacitive_load_unit (1.0, "pf");',
             f"  nom_process : 1.0;", f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
             "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
             "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
             "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
             "  slew_derate_from_library : 1.0;",
             "  default_max_transition : 1.5;", "  default_fanout_load : 1.0;",
             "  default_inout_pin_cap : 0.0;", "  default_input_pin_cap : 0.0;",
             "  default_output_pin_cap : 0.0;", "  default_cell_leakage_power : 0.0;",
             "  default_leakage_power_density : 0.0;",
             f'  default_operating_conditions : "{corner.name}";',
             f'  operating_conditions ("{corner.name}") {{',
             f"    process : 1.0;", f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};", '    tree_type : "balanced_tree";', "  }",
             f'  voltage_map ("VPWR", {corner.vdd:g});', '  voltage_map ("VGND", 0.0);',
             f'  voltage_map ("VPB", {corner.vdd:g});', '  voltage_map ("VNB", 0.0);',
             f'  lu_table_template ("{TEMPLATE}") {{',
             '    variable_1 : "input_net_transition";',
             '    variable_2 : "total_output_net_capacitance";',
             '    index_1 ("1, 2, 3, 4, 5, 6, 7");', '    index_2 ("1, 2, 3, 4, 5, 6, 7");', "  }",
             f'  power_lut_template ("{TEMPLATE}") {{',
             '    variable_1 : "input_transition_time";',
             '    variable_2 : "total_output_net_capacitance";',
             '    index_1 ("1, 2, 3, 4, 5, 6, 7");', '    index_2 ("1, 2, 3, 4, 5, 6, 7");', "  }"]
    for cell_name in sorted(cells):
        lines += cell_lines(cell_name, cells[cell_name])
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_lines(name: str, view: CellView) -> list[str]:
    lines = [f'  cell ("{name}") {{', f"    area : {view.area:.4f};",
             f'    cell_footprint : "{view.footprint}";']
    data = view.data
    if view.kind in ("tap", "fill"):
        lines.append('    is_physical_only : true;')
    if data is not None and data.leakage:
        average = sum(value for _, value in data.leakage) / len(data.leakage)
        lines.append(f"    cell_leakage_power : {fixed(average)};")
        for state, value in data.leakage:
            # a cell with no input has one state, and its group needs no condition
            when = [f'      when : "{condition(state)}";'] if state else []
            lines += ["    leakage_power () {", *when, f"      value : {fixed(value)};", "    }"]

    # supplies
    lines += ['    pg_pin ("VPWR") {', '      pg_type : "primary_power";',
              '      voltage_name : "VPWR";']
    if data is not None:
        lines.append('      related_bias_pin : "VPB";')
    lines += ["    }", '    pg_pin ("VGND") {', '      pg_type : "primary_ground";',
              '      voltage_name : "VGND";']
    if data is not None:
        lines.append('      related_bias_pin : "VNB";')
    lines.append("    }")
    if data is not None:
        lines += ['    pg_pin ("VPB") {', '      pg_type : "nwell";',
                  '      physical_connection : "device_layer";', '      voltage_name : "VPB";',
                  "    }", '    pg_pin ("VNB") {', '      pg_type : "pwell";',
                  '      physical_connection : "device_layer";', '      voltage_name : "VNB";',
                  "    }"]
    if data is None:
        lines.append("  }")
        return lines

    # inputs
    for pin in data.logic.inputs:
        rise, fall = data.capacitance[pin]
        lines += [f'    pin ("{pin}") {{', '      direction : "input";',
                  f"      capacitance : {fixed(max(rise, fall))};",
                  f"      rise_capacitance : {fixed(rise)};",
                  f"      fall_capacitance : {fixed(fall)};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                  "    }"]

    # outputs, with a timing group for each related pin and sense
    for output in data.logic.outputs:
        lines += [f'    pin ("{output}") {{', '      direction : "output";',
                  f'      function : "{view.functions[output]}";',
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        arcs = [arc for arc in data.arcs if arc.output == output]
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";',
                      f'        timing_sense : "{"positive_unate" if arc.positive else "negative_unate"}";',
                      '        timing_type : "combinational";']
            for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                lines += table_lines(table_name, getattr(arc, table_name), "        ",
                                     where=f"{name} {arc.pin} to {output}")
            lines.append("      }")
        for pin in dict.fromkeys(arc.pin for arc in arcs):
            # the larger energy of the pin's senses
            rise = larger([arc.rise_energy for arc in arcs if arc.pin == pin])
            fall = larger([arc.fall_energy for arc in arcs if arc.pin == pin])
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            lines += table_lines("rise_power", rise, "        ", where=f"{name} {pin} to {output}")
            lines += table_lines("fall_power", fall, "        ", where=f"{name} {pin} to {output}")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def larger(tables: list):
    first = tables[0]
    values = [[max(table.values[row][column] for table in tables)
               for column in range(len(first.loads))] for row in range(len(first.slews))]
    return type(first)(first.slews, first.loads, values)


# reading back

@dataclass
class TimingGroup:
    related_pin: str
    sense: str
    tables: dict[str, tuple[list[float], list[float], list[list[float]]]] = field(
        default_factory=dict)


@dataclass
class LibertyCell:
    name: str
    pins: dict[str, dict] = field(default_factory=dict)
    timing: dict[str, list[TimingGroup]] = field(default_factory=dict)
    attributes: dict[str, str] = field(default_factory=dict)


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def parse_items(text: str, where: str) -> list:
    """Attributes and groups of Liberty text in order, as (name, value) pairs: a simple
    attribute's value is its text, a complex attribute's its arguments, and a group's
    (arguments, items). Comments and line continuations are dropped; garbled text raises."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    position = 0

    def take() -> str:
        nonlocal position
        if position >= len(tokens):
            raise BuildError(f"{where}: ends inside a group")
        position += 1
        return tokens[position - 1]

    def group(top: bool) -> list:
        """A group's items up to its '}', or the text's items up to its end."""
        items = []
        while True:
            if top and position == len(tokens):
                return items
            name = take()
            if name == "}":
                if top:
                    raise BuildError(f"{where}: a '}}' closes no group")
                return items
            following = take()
            if following == ":":
                value = take()
                end = take()
                if end != ";":
                    raise BuildError(f"{where}: expected ';' after {name} : {value}")
                items.append((name, value.strip('"')))
            elif following == "(":
                arguments = []
                token = take()
                while token != ")":
                    if token != ",":
                        arguments.append(token.strip('"'))
                    token = take()
                after = take()
                if after == "{":
                    items.append((name, (arguments, group(False))))
                elif after == ";":
                    items.append((name, arguments))
                else:
                    raise BuildError(f"{where}: unexpected {after!r} after {name}(...)")
            else:
                raise BuildError(f"{where}: unexpected {following!r} after {name}")

    return group(True)


def read_liberty(path: str | Path, names=None) -> dict[str, LibertyCell]:
    """The cells of a Liberty file, or only those in names, with their simple attributes,
    pins and delay tables; a garbled file raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BuildError(f"{path}: cannot read ({error.strerror})") from None
    items = parse_items(text, str(path))
    if not items or items[0][0] != "library" or not isinstance(items[0][1], tuple):
        raise BuildError(f"{path}: does not begin with library (...) {{")
    if len(items) > 1:
        raise BuildError(f"{path}: text after the library's closing brace")
    library = items[0][1][1]

    cells = {}
    for name, value in library:
        if name != "cell":
            continue
        arguments, body = value
        if names is not None and arguments[0] not in names:
            continue
        cell = LibertyCell(arguments[0])
        cell.attributes = {key: val for key, val in body if isinstance(val, str)}
        for item_name, item in body:
            if item_name != "pin":
                continue
            pin_name = item[0][0]
            attributes = {key: val for key, val in item[1] if isinstance(val, str)}
            cell.pins[pin_name] = attributes
            for timing_name, timing in item[1]:
                if timing_name != "timing":
                    continue
                entries = dict((key, val) for key, val in timing[1] if isinstance(val, str))
                found = TimingGroup(entries.get("related_pin", ""), entries.get("timing_sense", ""))
                for table_name, table in timing[1]:
                    if isinstance(table, tuple):
                        found.tables[table_name] = parse_table(path, cell.name, table[1])
                cell.timing.setdefault(pin_name, []).append(found)
        cells[cell.name] = cell
    return cells


def parse_numbers(text: str, where: str) -> list[float]:
    """The comma-separated numbers of a Liberty value; a garbled or non-finite one raises."""
    return [number(part.strip(), where) for part in text.split(",")]


def parse_table(path: Path, cell: str, body) -> tuple[list[float], list[float], list[list[float]]]:
    entries = dict(body)

    def numbers(text: str) -> list[float]:
        return parse_numbers(text, f"{path}: {cell}: a table")

    missing = [key for key in ("index_1", "index_2", "values") if key not in entries]
    if missing:
        raise BuildError(f"{path}: {cell}: a table has no {', '.join(missing)}; only two-index "
                         f"tables are read")
    index_1 = numbers(entries["index_1"][0])
    index_2 = numbers(entries["index_2"][0])
    rows = [numbers(row) for row in entries["values"]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise BuildError(f"{path}: {cell}: a table's values do not fit its indices")
    return index_1, index_2, rows


# the Verilog delays, from one point of the typical Liberty
SPECIFY_LIBERTY = "liberty/zk_tt_025C_1v80.lib"
SPECIFY_SLEW = 2  # index_1: the transition nearest an FO4 edge
SPECIFY_LOAD = 3  # index_2: four times the load scale


def specify_delays(cell: str, path: str | Path = SPECIFY_LIBERTY
                   ) -> tuple[dict[tuple[str, str], tuple[float, float]], str]:
    """Each input-to-output delay of a cell at the stated point, rise and fall, the larger
    of its timing groups, with the note that goes above them. Where the Liberty or the cell
    is not there yet, there are no delays and the note says why; a garbled Liberty raises."""
    path = Path(path)
    if not path.is_file():
        return {}, f"no specify block for {cell}, because there is no {path} yet"
    cells = read_liberty(path)
    if cell not in cells:
        return {}, f"no specify block for {cell}, because {path} does not hold it yet"

    # read each timing group at the point
    found: dict[tuple[str, str], list[tuple[float, float]]] = {}
    points = set()
    for output, groups in cells[cell].timing.items():
        for group in groups:
            if not group.related_pin:
                raise BuildError(f"{path}: {cell}: a timing group of {output} has no related_pin")
            where = f"{path}: {cell}: the timing group from {group.related_pin} to {output}"
            entries = []
            for name in ("cell_rise", "cell_fall"):
                if name not in group.tables:
                    raise BuildError(f"{where} has no {name}")
                index_1, index_2, values = group.tables[name]
                if len(index_1) <= SPECIFY_SLEW or len(index_2) <= SPECIFY_LOAD:
                    raise BuildError(f"{where}: {name} is {len(index_1)} x {len(index_2)}, "
                                     f"too small for index_1[{SPECIFY_SLEW}], "
                                     f"index_2[{SPECIFY_LOAD}]")
                points.add((index_1[SPECIFY_SLEW], index_2[SPECIFY_LOAD]))
                entries.append(values[SPECIFY_SLEW][SPECIFY_LOAD])
            found.setdefault((group.related_pin, output), []).append((entries[0], entries[1]))
    if not found:
        return {}, ""
    if len(points) > 1:
        listed = ", ".join(f"{slew:g} ns and {load:g} pF" for slew, load in sorted(points))
        raise BuildError(f"{path}: {cell}: the delay tables put index_1[{SPECIFY_SLEW}], "
                         f"index_2[{SPECIFY_LOAD}] at different points ({listed})")

    # keep the larger delay of the groups on one arc
    delays = {key: (max(rise for rise, _ in pairs), max(fall for _, fall in pairs))
              for key, pairs in found.items()}
    slew, load = points.pop()
    note = (f"delays in ns from {path.name} at input transition {slew:g} ns and load "
            f"{load:g} pF (index_1[{SPECIFY_SLEW}], index_2[{SPECIFY_LOAD}])")
    return delays, note
