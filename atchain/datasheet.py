import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells, compare, verilog
from .characterise import corners, liberty, state
from .pinaccess import floorplan, macros, report

LIBERTY_COMMAND = "make liberty"
LEF_COMMAND = "make views"

# COMPARISON BENCH
CLOCK_SLEW = round(compare.SLEW * 1000, 1)     # ps, 20% to 80%
LOAD = round(compare.LOAD * 1000, 3)           # fF
PERIOD = compare.PERIOD              # ns
COMPARE_HEADER = ["corner", "figure", "ours", "kit", "ratio", "unit"]
LABELS = {
    "clk_q_rise": "CLK to Q, Q rising",
    "clk_q_fall": "CLK to Q, Q falling",
    "reset_q": "RESET_B to Q, Q falling",
    "energy": "energy per clock cycle, Q steady",
    "clk_cap": "CLK capacitance",
    "d_cap": "D capacitance",
    "reset_cap": "RESET_B capacitance",
    "leakage": "leakage",
}
FIGURES = {figure: (unit, LABELS[figure]) for figure, unit, _ in compare.FIGURES}
RATIO_TOLERANCE = 0.05   # a ratio further than this share from ours over the kit's makes the row garbled

# PRINTED PRECISION
DIGITS = {"ps": 1, "fJ": 2, "fF": 2, "nW": 3, "um": 2, "um²": 2, "ratio": 3}

# LIBERTY UNITS, as ps, fF, nW and V
TIME_UNITS = {"1ps": 1.0, "1ns": 1000.0}
CAPACITANCE_UNITS = {"1ff": 1.0, "1pf": 1000.0}
LEAKAGE_UNITS = {"1pw": 0.001, "1nw": 1.0, "1uw": 1000.0}
VOLTAGE_UNITS = {"1v": 1.0, "1mv": 0.001}

CONSTRAINT = re.compile(r"(setup|hold|recovery|removal)_(rising|falling)")
AREA_TOLERANCE = 0.01    # um², between the Liberty's area and the LEF's size
COUNTS = {"0": 0, "1": 1, "2+": 2}


class DatasheetError(Exception):
    pass


def read(path, what, hint=""):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror}){hint}") from None


def written_by(path, lines):
    match = re.fullmatch(r"# written by (.+)", lines[0].strip()) if lines else None
    if not match:
        raise DatasheetError(f"{path}: the first line must be '# written by COMMAND'")
    return match[1]


def fixed(value, unit):
    text = f"{value:.{DIGITS[unit]}f}"
    return text.lstrip("-") if float(text) == 0 else text


def with_unit(value, unit):
    return f"{fixed(value, unit)} {unit}"


def duration(ps):
    return with_unit(ps, "ps") if ps < 1000 else f"{ps / 1000:.3f} ns"


def sentence_list(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# LIBERTY

@dataclass
class Library:
    path: Path
    corner: str
    top: liberty.Group
    cell: liberty.Group
    time: float           # ps per unit
    capacitance: float    # fF per unit
    leakage: float        # nW per unit
    energy: float = 0.0   # fJ per unit of internal_power

    @property
    def name(self):
        return f"lib/{self.path.name}"

    def error(self, text):
        return DatasheetError(f"{self.path}: {self.cell.arguments[0]}: {text}")


def unit(path, top, attribute, table):
    value = top.attributes.get(attribute)
    key = "".join(value) if isinstance(value, list) else value
    key = (key or "").replace(" ", "").lower()
    if key not in table:
        raise DatasheetError(f"{path}: {attribute} is {value}, not one of {', '.join(table)}")
    return table[key]


def load_library(path, name):
    path = Path(path)
    text = read(path, "Liberty")
    try:
        top = liberty.parse(text)
        group = liberty.cell(top, name)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corner = top.attributes.get("default_operating_conditions")
    if corner not in corners.BY_NAME:
        raise DatasheetError(f"{path}: default_operating_conditions names no corner of the library ({corner})")
    capacitance = unit(path, top, "capacitive_load_unit", CAPACITANCE_UNITS)
    volts = unit(path, top, "voltage_unit", VOLTAGE_UNITS)
    return Library(path, corner, top, group, unit(path, top, "time_unit", TIME_UNITS), capacitance,
                   unit(path, top, "leakage_power_unit", LEAKAGE_UNITS), capacitance * volts ** 2)


def libraries(paths, name):
    """One library per corner of the corner list, in its order."""
    found = {}
    for path in paths:
        library = load_library(path, name)
        if library.corner in found:
            raise DatasheetError(f"{path}: a second Liberty of {library.corner}")
        found[library.corner] = library
    missing = [corner.name for corner in corners.CORNERS if corner.name not in found]
    if missing:
        raise DatasheetError(f"no Liberty given for {', '.join(missing)}")
    return [found[corner.name] for corner in corners.CORNERS]


def pin_group(library, pin):
    found = library.cell.find("pin", pin)
    if not found:
        raise library.error(f"no pin {pin}")
    return found[0]


def timings(group):
    return [entry for entry in group.groups if entry.kind == "timing"]


def arc(library, pin, related, timing_type):
    for entry in timings(pin_group(library, pin)):
        if entry.attributes.get("related_pin") == related and entry.attributes.get("timing_type") == timing_type:
            return entry
    raise library.error(f"no {timing_type} timing of {pin} on {related}")


def grid(library, group, kind, where):
    """(rows, index_1, index_2) of a table, in the library's units."""
    found = group.find(kind)
    if not found:
        raise library.error(f"{where}: no {kind} table")
    try:
        first, second = verilog.indices(library.top, found[0])
        rows = liberty.values(found[0])
    except liberty.LibertyError as error:
        raise library.error(f"{where}: {error}") from None
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise library.error(f"{where}: {kind} has {len(rows)} rows for {len(first)} by {len(second)} indices")
    return rows, first, second


def function(library, entry):
    """{attribute: value} of the ff group and the output's function, checked against the cell table."""
    found = library.cell.find("ff")
    if len(found) != 1:
        raise library.error(f"{len(found)} ff groups")
    ff = found[0]
    values = {"ff": ", ".join(ff.arguments)}
    values |= {name: ff.attributes[name] for name in ("next_state", "clocked_on", "clear", "preset")
               if name in ff.attributes}
    values[f"function of {entry.output}"] = pin_group(library, entry.output).attributes.get("function", "")
    table = {"next_state": entry.next_state, "clocked_on": entry.clock, "clear": entry.clear or None,
             "preset": entry.preset or None}
    for name, expected in table.items():
        if values.get(name) != expected:
            raise library.error(f"ff {name} is {values.get(name)}, the cell table says {expected}")
    return values


def pins(library, entry):
    """{pin: (direction, capacitance in fF or None)}."""
    found = {}
    for pin, direction in entry.directions().items():
        group = pin_group(library, pin)
        if group.attributes.get("direction") != direction.lower():
            raise library.error(f"pin {pin} is {group.attributes.get('direction')}, the cell table says {direction}")
        capacitance = None
        if direction == "INPUT":
            if "capacitance" not in group.attributes:
                raise library.error(f"pin {pin} has no capacitance")
            capacitance = float(group.attributes["capacitance"]) * library.capacitance
        found[pin] = (direction.lower(), capacitance)
    return found


@dataclass(frozen=True)
class Point:
    value: float      # ps
    slew: float       # ps
    load: float       # fF


def delay(library, group, kind, where):
    """A delay table's value at the index nearest 18.6 ps and the load nearest the bench's."""
    rows, slews, loads = grid(library, group, kind, where)
    row = verilog.nearest(slews, CLOCK_SLEW / library.time)
    column = verilog.nearest(loads, LOAD / library.capacitance)
    return Point(rows[row][column] * library.time, slews[row] * library.time, loads[column] * library.capacitance)


def delays(library, entry):
    """[(label, Point)] of CLK to Q on both edges and of each asynchronous control to Q."""
    clock_q = arc(library, entry.output, entry.clock, "rising_edge")
    found = [(f"{entry.clock} to {entry.output}, {entry.output} {edge}", delay(library, clock_q, kind, "CLK to Q"))
             for kind, edge in (("cell_rise", "rising"), ("cell_fall", "falling"))]
    for pin, _, forced in state.controls(entry):
        group = arc(library, entry.output, pin, "clear" if forced == 0 else "preset")
        edge = "falling" if forced == 0 else "rising"
        found.append((f"{pin} to {entry.output}, {entry.output} {edge}",
                      delay(library, group, f"cell_{'fall' if forced == 0 else 'rise'}", f"{pin} to Q")))
    return found


def pulse_widths(library, entry):
    """[(label, ps)] of every min_pulse_width. Both clock levels and each control's asserted level must be there."""
    found = []
    for pin in entry.inputs:
        for group in timings(pin_group(library, pin)):
            if group.attributes.get("timing_type") != "min_pulse_width":
                continue
            for sense, level in (("rise", "high"), ("fall", "low")):
                if group.find(f"{sense}_constraint"):
                    rows, _, _ = grid(library, group, f"{sense}_constraint", f"{pin} pulse width")
                    found.append((f"{pin} {level} pulse", rows[0][0] * library.time))
    needed = [f"{entry.clock} high pulse", f"{entry.clock} low pulse"]
    needed += [f"{pin} {'low' if level == 0 else 'high'} pulse" for pin, level, _ in state.controls(entry)]
    labels = [label for label, _ in found]
    for label in needed:
        if label not in labels:
            raise library.error(f"no minimum pulse width for the {label}")
    return found


@dataclass(frozen=True)
class Constraint:
    check: str
    pin: str           # the constrained pin and its edge
    points: tuple      # ps at the table's four corners: (first, first), (first, last), (last, first), (last, last)
    least: float
    greatest: float
    axes: tuple        # the table's index_1 and index_2, in ps


def constraint(library, group, kind, where):
    rows, first, second = grid(library, group, kind, where)
    scaled = [[value * library.time for value in row] for row in rows]
    flat = [value for row in scaled for value in row]
    return (scaled[0][0], scaled[0][-1], scaled[-1][0], scaled[-1][-1]), min(flat), max(flat), \
        (tuple(value * library.time for value in first), tuple(value * library.time for value in second))


def constraints(library, entry):
    """Every setup, hold, recovery and removal table of the cell, in pin order."""
    found = []
    for pin in entry.inputs:
        for group in timings(pin_group(library, pin)):
            match = CONSTRAINT.fullmatch(group.attributes.get("timing_type", ""))
            if not match:
                continue
            check = match[1] if match[2] == "rising" else f"{match[1]}, {group.attributes.get('related_pin')} falling"
            for sense, edge in (("rise", "rising"), ("fall", "falling")):
                if group.find(f"{sense}_constraint"):
                    where = f"{match[0]} {sense}_constraint of {pin}"
                    figures = constraint(library, group, f"{sense}_constraint", where)
                    found.append(Constraint(check, f"{pin} {edge}", *figures))
    needed = [(check, f"{state.DATA} {edge}") for check in ("setup", "hold") for edge in ("rising", "falling")]
    needed += [(check, f"{pin} {'rising' if level == 0 else 'falling'}")
               for pin, level, _ in state.controls(entry) for check in ("recovery", "removal")]
    keys = [(item.check, item.pin) for item in found]
    for check, pin in needed:
        if (check, pin) not in keys:
            raise library.error(f"no {check} table on {pin}")
    axes = {item.axes for item in found}
    if len(axes) > 1:
        raise library.error("the constraint tables have different indices")
    return found


def leakage(library):
    """(mean, greatest, the greatest's state, number of states), in nW, over the leakage_power groups."""
    states = []
    for group in library.cell.find("leakage_power"):
        when = group.attributes.get("when")
        try:
            value = float(group.attributes["value"]) * library.leakage
        except (KeyError, ValueError):
            raise library.error(f"leakage_power of {when} has no value") from None
        if not when:
            raise library.error("a leakage_power group has no state")
        states.append((value, when))
    if not states:
        raise library.error("no leakage_power state")
    greatest = max(states, key=lambda item: item[0])
    return sum(value for value, _ in states) / len(states), greatest[0], greatest[1], len(states)


# LEF

@dataclass(frozen=True)
class Size:
    width: int       # nm
    height: int
    sites: int


def size(path, entry):
    try:
        found = macros.read(path, [entry.name])
    except macros.MacroError as error:
        raise DatasheetError(str(error)) from None
    if entry.name not in found:
        raise DatasheetError(f"{path}: no macro {entry.name}")
    macro = found[entry.name]
    if macro.height != floorplan.HEIGHT:
        raise DatasheetError(f"{path}: {entry.name} is {macro.height / 1000:.3f} um high, "
                             f"not the row's {floorplan.HEIGHT / 1000:.2f} um")
    if macro.width % floorplan.SITE:
        raise DatasheetError(f"{path}: {entry.name} is {macro.width / 1000:.3f} um wide, "
                             f"not a whole number of {floorplan.SITE / 1000:.2f} um sites")
    if sorted(macro.pins) != sorted(entry.pins):
        raise DatasheetError(f"{path}: {entry.name} has pins {' '.join(macro.pins)}, "
                             f"the cell table says {' '.join(entry.pins)}")
    return Size(macro.width, macro.height, macro.width // floorplan.SITE)


# KIT COMPARISON

@dataclass(frozen=True)
class Comparison:
    command: str
    rows: dict       # (corner, figure): (ours, kit, ratio)


def comparison(path, corner_names):
    path = Path(path)
    lines = read(path, "kit comparison", "; make compare writes it").splitlines()
    command = written_by(path, lines)
    if len(lines) < 2 or lines[1].split("\t") != COMPARE_HEADER:
        raise DatasheetError(f"{path}: the second line must be the header {' '.join(COMPARE_HEADER)}, tab-separated")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = line.split("\t")

        def garbled(why):
            return DatasheetError(f"{path}, line {number}: {why}: '{line}'")

        if len(fields) != len(COMPARE_HEADER):
            raise garbled(f"{len(fields)} fields, not {len(COMPARE_HEADER)}")
        corner, figure, ours, kit, ratio, figure_unit = fields
        if corner not in corner_names:
            raise garbled(f"no corner {corner}")
        if figure not in FIGURES:
            raise garbled(f"no figure {figure}")
        if figure_unit != FIGURES[figure][0]:
            raise garbled(f"{figure} is in {FIGURES[figure][0]}, not {figure_unit}")
        try:
            ours, kit, ratio = (float(value) for value in (ours, kit, ratio))
        except ValueError:
            raise garbled("not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in (ours, kit, ratio)):
            raise garbled("every figure must be a positive number")
        if abs(ratio - ours / kit) > RATIO_TOLERANCE * ours / kit:
            raise garbled(f"the ratio is not ours over the kit's ({ours / kit:.3f})")
        if (corner, figure) in rows:
            raise garbled(f"a second row of {figure} at {corner}")
        rows[(corner, figure)] = (ours, kit, ratio)
    for corner in corner_names:
        for figure in FIGURES:
            if (corner, figure) not in rows:
                raise DatasheetError(f"{path}: no {figure} at {corner}")
    return Comparison(command, rows)


# PIN ACCESS

@dataclass(frozen=True)
class Access:
    path: Path
    command: str
    placements: int
    pins: dict       # pin: (fewest points, fewest tracks, placements under two points, placements under two tracks)


def access(path, cell, pins=None, full=False):
    """Fewest points and tracks of each pin over the report's placements; pins None takes the report's own."""
    path = Path(path)
    lines = read(path, "pin-access report").splitlines()
    command = written_by(path, lines)
    if len(lines) < 2 or not report.SOURCE.fullmatch(lines[1]):
        raise DatasheetError(f"{path}: the second line must be '{report.SOURCE_FORM}'")
    if len(lines) < 3 or lines[2].split("\t") != report.COLUMNS:
        raise DatasheetError(f"{path}: the third line must be the header {' '.join(report.COLUMNS)}")
    expected = {placement.name for placement in floorplan.placements(full)}
    found = {}
    for number, line in enumerate(lines[3:], 4):
        if not line.strip():
            continue
        fields = dict(zip(report.COLUMNS, line.split("\t")))
        placement = "/".join(fields.get(name, "") for name in ("orientation", "site", "row"))
        if len(line.split("\t")) != len(report.COLUMNS) or fields["cell"] != cell \
                or pins is not None and fields["pin"] not in pins or placement not in expected \
                or fields["points"] not in COUNTS or fields["tracks"] not in COUNTS:
            raise DatasheetError(f"{path}, line {number}: not a row of {cell} at one of the "
                                 f"{len(expected)} placements: '{line}'")
        counts = found.setdefault(fields["pin"], {})
        if placement in counts:
            raise DatasheetError(f"{path}, line {number}: a second row of {fields['pin']} at {placement}")
        counts[placement] = (COUNTS[fields["points"]], COUNTS[fields["tracks"]])
    summary = {}
    for pin in pins if pins is not None else list(found):
        counts = found.get(pin, {})
        if len(counts) != len(expected):
            raise DatasheetError(f"{path}: {cell} {pin} has rows at {len(counts)} of the {len(expected)} placements")
        points = [value for value, _ in counts.values()]
        tracks = [value for _, value in counts.values()]
        summary[pin] = (min(points), min(tracks), sum(value < 2 for value in points),
                        sum(value < 2 for value in tracks))
    if not summary:
        raise DatasheetError(f"{path}: no rows")
    return Access(path, command, len(expected), summary)


def count(value):
    return "2+" if value >= 2 else str(value)


# DATASHEET

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def liberty_names(found):
    return sentence_list([library.name for library in found])


def function_section(entry, found):
    values = function(found[0], entry)
    for library in found[1:]:
        if function(library, entry) != values:
            raise library.error(f"the function differs from {found[0].name}")
    return [
        "## Function", "",
        f"{entry.function[0].upper()}{entry.function[1:]}. We compare it with {entry.nearest}, "
        "the nearest cell of the kit's sg13g2_stdcell.", "",
        *table(["Liberty", "Value"], [[name, f"`{value}`"] for name, value in values.items()]), "",
        f"From the cell table and `{LIBERTY_COMMAND}` ({liberty_names(found)}), which agree.", ""]


def pins_section(entry, found):
    columns = [pins(library, entry) for library in found]
    rows = []
    for pin in entry.pins:
        direction = columns[0][pin][0]
        rows.append([pin, direction] + ["-" if column[pin][1] is None else with_unit(column[pin][1], "fF")
                                        for column in columns])
    return [
        "## Pins", "",
        *table(["Pin", "Direction"] + [f"Capacitance, {library.corner}" for library in found], rows), "",
        f"From `{LIBERTY_COMMAND}` ({liberty_names(found)}). The capacitance is the greater of the rise and fall "
        f"capacitance, each the charge drawn through an input edge of {duration(corners.SLEWS[0] * 1000)} "
        "divided by VDD.", ""]


def area_section(entry, found, lef_path, cell_size):
    width = cell_size.width / 1000
    height = cell_size.height / 1000
    area = width * height
    for library in found:
        value = float(library.cell.attributes.get("area", "nan"))
        # rounded, so that a difference of exactly the tolerance passes on either side
        if not round(abs(value - area), 6) <= AREA_TOLERANCE:
            raise library.error(f"area {library.cell.attributes.get('area')} differs from the LEF's {area:.4f} um²")
    return [
        "## Area", "",
        *table(["Width", "Sites", "Height", "Area"],
               [[with_unit(width, "um"), str(cell_size.sites), with_unit(height, "um"), with_unit(area, "um²")]]), "",
        f"From `{LEF_COMMAND}` (lef/{Path(lef_path).name}), the macro's SIZE in {floorplan.SITE / 1000:.2f} um "
        "CoreSite sites. The Liberty's area agrees.", ""]


def comparison_section(entry, found, compared):
    rows = []
    for library in found:
        for figure, (figure_unit, label) in FIGURES.items():
            ours, kit, ratio = compared.rows[(library.corner, figure)]
            rows.append([label[0].upper() + label[1:], library.corner, with_unit(ours, figure_unit),
                         with_unit(kit, figure_unit), fixed(ratio, "ratio")])
    return [
        f"## Comparison with {entry.nearest}", "",
        *table(["Figure", "Corner", entry.name, entry.nearest, "Ratio"], rows), "",
        f"From `{compared.command}` on the extracted netlists of both cells, with a clock slew of "
        f"{with_unit(CLOCK_SLEW, 'ps')} (20% to 80%), a load of {LOAD:g} fF and a clock period of {PERIOD:g} ns. "
        "CLK to Q is taken with D toggling every other cycle. RESET_B falls with the same slew while Q holds 1 "
        "and CLK is held, and RESET_B to Q is the greater of CLK held low and CLK held high. The energy is the supply energy per clock cycle "
        "with Q steady, the mean of Q held low and Q held high. The ratio is ours over the kit's.", ""]


def timing_section(entry, found):
    columns = [delays(library, entry) for library in found]
    points = {(point.slew, point.load) for column in columns for _, point in column}
    if len(points) != 1:
        raise DatasheetError(f"{liberty_names(found)}: the delay tables differ in their point nearest "
                             f"{CLOCK_SLEW} ps and {LOAD:g} fF")
    slew, load = points.pop()
    where = f"{duration(slew)}, {with_unit(load, 'fF')}"
    rows = [[label, where] + [with_unit(column[index][1].value, "ps") for column in columns]
            for index, (label, _) in enumerate(columns[0])]
    widths = [pulse_widths(library, entry) for library in found]
    if any([label for label, _ in column] != [label for label, _ in widths[0]] for column in widths):
        raise DatasheetError(f"{liberty_names(found)}: the pulse widths differ between the corners")
    rows += [[f"Minimum {label}", "scalar"] + [with_unit(column[index][1], "ps") for column in widths]
             for index, (label, _) in enumerate(widths[0])]
    return [
        "## Timing", "",
        *table(["Arc or check", "Table point"] + [library.corner for library in found], rows), "",
        f"From `{LIBERTY_COMMAND}` ({liberty_names(found)}). Delays are read at the table point of "
        f"{duration(slew)} input slew and {with_unit(load, 'fF')}, the load nearest the comparison's "
        f"{LOAD:g} fF, with no interpolation. A pulse width is a scalar, the greatest limit over the stored "
        "values, input levels and edge slews that the characterisation note lists.", ""]


def clock_energy(library, entry):
    """(internal energy of a rising and a falling CLK edge at the first slew, C V^2 of the pin), in fJ."""
    group = pin_group(library, entry.clock)
    found = group.find("internal_power")
    if not found:
        raise library.error(f"no internal_power on {entry.clock}")
    edges = []
    for kind in ("rise_power", "fall_power"):
        table = found[0].find(kind)
        if not table:
            raise library.error(f"no {kind} in the internal_power of {entry.clock}")
        try:
            edges.append(liberty.values(table[0])[0][0] * library.energy)
        except (liberty.LibertyError, IndexError):
            raise library.error(f"{kind} of {entry.clock} has no values") from None
    vdd = corners.corner(library.corner).vdd
    return edges[0], edges[1], pins(library, entry)[entry.clock][1] * vdd ** 2


def energy_section(entry, found):
    rows = []
    for library in found:
        rise, fall, pin = clock_energy(library, entry)
        rows.append([library.corner, with_unit(rise, "fJ"), with_unit(fall, "fJ"), with_unit(rise + fall, "fJ"),
                     with_unit(pin, "fJ")])
    return [
        "## Clock energy", "",
        *table(["Corner", f"{entry.clock} rising", f"{entry.clock} falling", "A clock cycle",
                f"{entry.clock} pin, C V^2"], rows), "",
        f"From `{LIBERTY_COMMAND}` ({liberty_names(found)}), the `internal_power` of {entry.clock} at "
        f"{duration(corners.SLEWS[0] * 1000)}, taken with D equal to Q, so that Q stays put. The last column is "
        f"the energy that the clock's driver spends on the pin's capacitance in a cycle, which the supply figures "
        "leave out.", ""]


def constraint_section(entry, found):
    lines = ["## Setup, hold, recovery and removal", ""]
    first = None
    for library in found:
        items = constraints(library, entry)
        first = first or items[0].axes
        if items[0].axes != first:
            raise library.error("the constraint tables have other indices than at the first corner")
        slews = (first[0][0], first[0][-1])
        clocks = (first[1][0], first[1][-1])
        header = ["Check", "Pin"] + [f"{duration(slew)}, {duration(clock)}" for slew in slews for clock in clocks]
        rows = [[item.check, item.pin] + [with_unit(value, "ps") for value in item.points]
                + [with_unit(item.least, "ps"), with_unit(item.greatest, "ps")] for item in items]
        lines += [f"### {library.corner}", "", *table(header + ["Least", "Greatest"], rows), "",
                  f"From `{LIBERTY_COMMAND}` ({library.name}).", ""]
    size_text = f"{len(first[0])} by {len(first[1])}"
    lines += [f"Each table is {size_text} over the slew of the constrained pin and the slew of CLK "
              f"({sentence_list([duration(value) for value in first[0]])}). The four middle columns are its "
              "corners, the constrained pin's slew first, and the last two are the least and greatest value over "
              "the whole table. A constraint is the least offset at which Q still reaches the right value within "
              "its settling window, as the characterisation note defines it.", ""]
    return lines


def leakage_section(found):
    rows = []
    states = set()
    for library in found:
        mean, greatest, when, number = leakage(library)
        states.add(number)
        rows.append([library.corner, with_unit(mean, "nW"), with_unit(greatest, "nW"), f"`{when}`"])
    if len(states) != 1:
        raise DatasheetError(f"{liberty_names(found)}: the corners have leakage for different numbers of states")
    return [
        "## Leakage", "",
        *table(["Corner", "Mean over the states", "Greatest state", "Its state"], rows), "",
        f"From `{LIBERTY_COMMAND}` ({liberty_names(found)}), the `leakage_power` of each of the {states.pop()} "
        "states of the inputs and the stored value, each solved as an operating point.", ""]


def access_section(entry, folder):
    folder = Path(folder)
    ours = access(folder / f"{entry.name}.tsv", entry.name, entry.pins)
    full = access(folder / "full" / f"{entry.name}.tsv", entry.name, entry.pins, full=True)
    kit = access(folder / "kit" / f"{entry.nearest}.tsv", entry.nearest)
    rows = []
    for pin in entry.pins:
        points, tracks, _, under = ours.pins[pin]
        full_points, full_tracks, _, full_under = full.pins[pin]
        rows.append([pin, count(points), count(tracks), count(full_points), count(full_tracks),
                     f"{under} of {ours.placements}, {full_under} of {full.placements}"])
    kit_rows = [[pin, count(points), count(tracks), f"{under} of {kit.placements}"]
                for pin, (points, tracks, under, _) in kit.pins.items()]
    return [
        "## Pin access", "",
        *table(["Pin", f"Fewest points, {ours.placements} placements", f"Fewest tracks, {ours.placements} placements",
                f"Fewest points, {full.placements} placements", f"Fewest tracks, {full.placements} placements",
                "Placements on one track or none"], rows), "",
        f"From `{ours.command}` ({ours.path.as_posix()}) and `{full.command}` ({full.path.as_posix()}). "
        "OpenROAD's `pin_access` runs on the Metal2 tracks of the ihp-sg13g2 platform, at seven offsets to the "
        "tracks in each of N, FN, FS and S, and at all four row phases in the full sweep. A point counts when its "
        "x lies on a Metal2 track. Points and tracks are counted up to two, so 2+ means two or more.", "",
        f"The kit's {entry.nearest} at the same {kit.placements} placements:", "",
        *table(["Pin", "Fewest points", "Fewest tracks", "Placements under two points"], kit_rows), "",
        f"From `{kit.command}` ({kit.path.as_posix()}).", ""]


def sheet(entry, liberty_paths, lef_folder, compare_folder, access_folder, command):
    if not entry.nearest:
        raise DatasheetError(f"{entry.name} names no nearest kit cell in the cell table")
    found = libraries(liberty_paths, entry.name)
    lef_path = Path(lef_folder) / f"{entry.name}.lef"
    cell_size = size(lef_path, entry)
    compared = comparison(Path(compare_folder) / f"{entry.name}.tsv", [library.corner for library in found])
    lines = [f"<!-- written by {command} from the cell table, the Liberty, the LEF, the kit comparison "
             "and the pin-access reports -->",
             f"# {entry.name}", ""]
    lines += function_section(entry, found)
    lines += pins_section(entry, found)
    lines += area_section(entry, found, lef_path, cell_size)
    lines += comparison_section(entry, found, compared)
    lines += timing_section(entry, found)
    lines += energy_section(entry, found)
    lines += constraint_section(entry, found)
    lines += leakage_section(found)
    lines += access_section(entry, access_folder)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", nargs="+", required=True, help="folders to write CELL.md into")
    parser.add_argument("--liberty", nargs="+",
                        default=[f"lib/atchain_{corner.name}.lib" for corner in corners.CORNERS],
                        help="one Liberty file per corner")
    parser.add_argument("--lef", default="lef", help="the folder of CELL.lef")
    parser.add_argument("--compare", default="build/compare", help="the folder of CELL.tsv from make compare")
    parser.add_argument("--pin-access", default="doc/pin-access",
                        help="the folder of the pin-access reports, with full/ and kit/ inside")
    parser.add_argument("--command", default="python -m atchain.datasheet", help="the command named in the files")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.cells:
            text = sheet(cells.cell(name), arguments.liberty, arguments.lef, arguments.compare,
                         arguments.pin_access, arguments.command)
            for folder in arguments.out:
                Path(folder).mkdir(parents=True, exist_ok=True)
                (Path(folder) / f"{name}.md").write_text(text)
    except (DatasheetError, KeyError, ValueError, OSError, liberty.LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
