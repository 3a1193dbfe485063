"""Liberty files of the library: written from the figures of a corner, and read back for their values."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, state
from .constraints import points, tables


class LibertyError(Exception):
    pass


@dataclass
class Figures:
    """What one corner's runs gave for one cell."""
    area: float
    clock: dict                  # (kind, sense) -> 7 by 7 rows: delay, slew, energy
    control: dict                # the same for the control's arc
    pins: dict                   # pin -> {"capacitance": {sense: pF}, "energy": {sense: [pJ per slew]}}
    leakage: list                # (when, pW)
    constraints: dict = field(default_factory=dict)    # Point -> ps


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  values ( \\']
    lines += [f"{pad}    {row(values)}{', ' if index < len(rows) - 1 else ' '}\\"
              for index, values in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def header(corner, command):
    indices = ", ".join(number(value) for value in corners.SLEWS)
    loads = ", ".join(number(value) for value in corners.LOADS)
    constraint = ", ".join(number(value) for value in corners.CONSTRAINT_SLEWS)
    return [
        f"/* written by {command} */",
        f"library (atchain_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{indices}");',
        f'    index_2 ("{loads}");',
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{indices}");',
        f'    index_2 ("{loads}");',
        "  }",
        "  power_lut_template (energy_7) {",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{indices}");',
        "  }",
        "  lu_table_template (constraint_3x3) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{constraint}");',
        f'    index_2 ("{constraint}");',
        "  }",
        "  lu_table_template (width_3) {",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{constraint}");',
        "  }",
    ]


def template(table_entry):
    return "width_3" if table_entry.pulse else "constraint_3x3"


def constraint_grid(values, table_entry):
    return [[values[point] / 1000 for point in points(table_entry) if point.slew == slew]
            for slew in corners.CONSTRAINT_SLEWS]


def cell_group(cell, figures):
    control, asserted, forced = state.control(cell)
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(figures.area)};"]
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value in figures.leakage) / len(figures.leakage))};")
    for when, value in figures.leakage:
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    controls = [f'      clear : "{cell.clear}";' if cell.clear else "", f'      preset : "{cell.preset}";' if cell.preset else ""]
    lines += ["    ff (IQ, IQN) {", f'      next_state : "{cell.next_state}";', f'      clocked_on : "{cell.clock}";']
    lines += [line for line in controls if line] + ["    }"]
    by_pin = {}
    for entry in tables(cell):
        by_pin.setdefault(entry.pin, []).append(entry)
    for pin in cell.inputs:
        capacitance = figures.pins[pin]["capacitance"]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == cell.clock:
            lines.append("      clock : true;")
        if pin == state.DATA:
            lines.append("      nextstate_type : data;")
        lines += [f"      capacitance : {number(max(capacitance.values()))};",
                  f"      rise_capacitance : {number(capacitance['rise'])};",
                  f"      fall_capacitance : {number(capacitance['fall'])};",
                  f"      max_transition : {number(max(corners.SLEWS))};"]
        grouped = {}
        for entry in by_pin.get(pin, []):
            grouped.setdefault(entry.timing_type, []).append(entry)
        for timing_type, entries in grouped.items():
            related = pin if timing_type == "min_pulse_width" else cell.clock
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {timing_type};"]
            for entry in entries:
                if entry.pulse:
                    grid = [[figures.constraints[point] / 1000 for point in points(entry)]]
                else:
                    grid = constraint_grid(figures.constraints, entry)
                lines += table(f"{entry.sense}_constraint", template(entry), grid, 8)
            lines.append("      }")
        energy = figures.pins[pin]["energy"]
        lines += ["      internal_power () {"]
        lines += table("rise_power", "energy_7", [energy["rise"]], 8)
        lines += table("fall_power", "energy_7", [energy["fall"]], 8)
        lines += ["      }", "    }"]
    output = cell.output
    sense = "fall" if forced == 0 else "rise"
    lines += [f"    pin ({output}) {{", "      direction : output;", '      function : "IQ";',
              f"      max_capacitance : {number(max(corners.LOADS))};",
              "      timing () {", f'        related_pin : "{cell.clock}";', "        timing_type : rising_edge;",
              "        timing_sense : non_unate;"]
    for kind, name in (("delay", "cell_rise"), ("slew", "rise_transition"), ("delay", "cell_fall"), ("slew", "fall_transition")):
        lines += table(name, "delay_7x7", figures.clock[(kind, "rise" if "rise" in name else "fall")], 8)
    lines += ["      }", "      timing () {", f'        related_pin : "{control}";',
              f"        timing_type : {'clear' if forced == 0 else 'preset'};",
              f"        timing_sense : {'positive_unate' if asserted == 0 else 'negative_unate'};"]
    lines += table(f"cell_{sense}", "delay_7x7", figures.control[("delay", sense)], 8)
    lines += table(f"{sense}_transition", "delay_7x7", figures.control[("slew", sense)], 8)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{cell.clock}";']
    lines += table("rise_power", "energy_7x7", figures.clock[("energy", "rise")], 8)
    lines += table("fall_power", "energy_7x7", figures.clock[("energy", "fall")], 8)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{control}";']
    lines += table(f"{sense}_power", "energy_7x7", figures.control[("energy", sense)], 8)
    lines += ["      }", "    }", "  }"]
    return lines


def write(corner, cells_figures, command):
    """The library text of one corner; cells_figures is [(cell, Figures)]."""
    lines = header(corner, command)
    for cell, figures in cells_figures:
        lines += cell_group(cell, figures)
    return "\n".join(lines + ["}", ""])


# READING
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].lstrip().startswith('"'):
                raise LibertyError("Liberty ends early, within a quoted string")
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty near '{text[position:position + 30]}'")
            break
        position = match.end()
        if match[1] or match[3]:
            continue
        found.append(match[2] or match[4] or match[5])
    return found


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, argument=None):
        return [group for group in self.groups if group.kind == kind and
                (argument is None or group.arguments[:1] == [argument])]


def parse(text):
    items = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise LibertyError("Liberty ends early")
        item = items[position]
        if expected and item != expected:
            raise LibertyError(f"expected '{expected}' in Liberty, found '{item}'")
        position += 1
        return item

    def arguments():
        take("(")
        found = []
        while items[position] != ")":
            item = take()
            if item != ",":
                found.append(item.strip('"'))
        take(")")
        return found

    def group(kind, args):
        entry = Group(kind, args)
        take("{")
        while position < len(items) and items[position] != "}":
            name = take()
            if items[position] == ":":
                take(":")
                value = take()
                if position < len(items) and items[position] == ";":
                    take(";")
                entry.attributes[name] = value.strip('"')
            else:
                args = arguments()
                if position < len(items) and items[position] == "{":
                    entry.groups.append(group(name, args))
                else:
                    if position < len(items) and items[position] == ";":
                        take(";")
                    entry.attributes[name] = args
        take("}")
        return entry

    kind = take()
    top = group(kind, arguments())
    if position != len(items):
        raise LibertyError("text follows the library group")
    return top


def values(group):
    rows = group.attributes.get("values")
    if rows is None:
        raise LibertyError(f"{group.kind} has no values")
    try:
        return [[float(value) for value in entry.split(",")] for entry in rows]
    except ValueError as error:
        raise LibertyError(f"{group.kind}: {error}") from None


def cell(library, name):
    found = library.find("cell", name)
    if not found:
        raise LibertyError(f"the Liberty holds no cell {name}")
    return found[0]


def committed_values(folder, corner, cell_entry):
    """{Point: ps} of the cell in the folder's Liberty of the corner; none where there is no file or cell.
    A table that is missing leaves its points out, so that the check names them and a search finds them."""
    path = Path(folder) / f"atchain_{corner.name}.lib"
    if not path.is_file():
        return {}
    library = parse(path.read_text())
    if not library.find("cell", cell_entry.name):
        return {}
    return constraint_values(library, cell_entry, cell_entry.name)


def constraint_values(library, cell_entry, name):
    """{Point: ps} of every constraint table that the cell's Liberty holds.

    A pulse width written as a scalar, the form this characteriser wrote before its table, counts as missing
    rather than garbled, so that make characterise can search it from a Liberty of that form."""
    group = cell(library, name)
    found = {}
    size = len(corners.CONSTRAINT_SLEWS)
    for entry in tables(cell_entry):
        pins = group.find("pin", entry.pin)
        for timing in pins[0].groups if pins else []:
            if timing.kind != "timing" or timing.attributes.get("timing_type") != entry.timing_type:
                continue
            for constraint in timing.find(f"{entry.sense}_constraint"):
                template_name = constraint.arguments[0] if constraint.arguments else "scalar"
                if entry.pulse and template_name == "scalar":
                    continue
                if template_name != template(entry):
                    raise LibertyError(f"{name} {entry.name}: a table of template {template_name}, "
                                       f"not {template(entry)}")
                grid = values(constraint)
                shape = [len(row_values) for row_values in grid]
                if shape != [size] * (1 if entry.pulse else size):
                    raise LibertyError(f"{name} {entry.name}: rows of {', '.join(map(str, shape))} values, "
                                       f"not {1 if entry.pulse else size} of {size}")
                flat = [value for row_values in grid for value in row_values]
                for point, value in zip(points(entry), flat):
                    found[point] = round(value * 1000)
    return found


def window_delays(library, cell_entry, name):
    """{("clock" or "control", sense): 7 by 7 rows} of the cell's delays to its output, as the constraint
    windows read them from the delay decks."""
    group = cell(library, name)
    pin, _, forced = state.control(cell_entry)
    wanted = {(cell_entry.clock, "cell_rise"): ("clock", "rise"), (cell_entry.clock, "cell_fall"): ("clock", "fall"),
              (pin, "cell_fall" if forced == 0 else "cell_rise"): ("control", "fall" if forced == 0 else "rise")}
    found = {}
    outputs = group.find("pin", cell_entry.output)
    for timing in outputs[0].groups if outputs else []:
        for (related, kind), key in wanted.items():
            if timing.kind == "timing" and timing.attributes.get("related_pin") == related and timing.find(kind):
                found[key] = values(timing.find(kind)[0])
    missing = [f"{related} {kind}" for (related, kind), key in wanted.items() if key not in found]
    if missing:
        raise LibertyError(f"{name}: no {', '.join(missing)} table on {cell_entry.output}")
    return found
