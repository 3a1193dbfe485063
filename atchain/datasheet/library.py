import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import verilog
from ..characterise import corners, liberty, state
from .common import CLOCK_SLEW, FIRST_LOAD, FIRST_SLEW, LOAD, DatasheetError, duration, read, with_unit

# LIBERTY UNITS, as ps, fF, nW and V
TIME_UNITS = {"1ps": 1.0, "1ns": 1000.0}
CAPACITANCE_UNITS = {"1ff": 1.0, "1pf": 1000.0}
LEAKAGE_UNITS = {"1pw": 0.001, "1nw": 1.0, "1uw": 1000.0}
VOLTAGE_UNITS = {"1v": 1.0, "1mv": 0.001}

CONSTRAINT = re.compile(r"(setup|hold|recovery|removal)_(rising|falling)")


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
    kit: bool = False

    @property
    def name(self):
        return self.path.name if self.kit else f"lib/{self.path.name}"

    def error(self, text):
        return DatasheetError(f"{self.path}: {self.cell.arguments[0]}: {text}")


def unit(path, top, attribute, table):
    value = top.attributes.get(attribute)
    key = "".join(value) if isinstance(value, list) else value
    key = (key or "").replace(" ", "").lower()
    if key not in table:
        raise DatasheetError(f"{path}: {attribute} is {value}, not one of {', '.join(table)}")
    return table[key]


def parsed(path, what):
    try:
        return liberty.parse(read(path, what))
    except liberty.LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None


def with_units(path, top, group, corner, kit=False):
    capacitance = unit(path, top, "capacitive_load_unit", CAPACITANCE_UNITS)
    volts = unit(path, top, "voltage_unit", VOLTAGE_UNITS)
    return Library(path, corner, top, group, unit(path, top, "time_unit", TIME_UNITS), capacitance,
                   unit(path, top, "leakage_power_unit", LEAKAGE_UNITS), capacitance * volts ** 2, kit)


def load_library(path, name):
    path = Path(path)
    top = parsed(path, "Liberty")
    try:
        group = liberty.cell(top, name)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corner = top.attributes.get("default_operating_conditions")
    if corner not in corners.BY_NAME:
        raise DatasheetError(f"{path}: default_operating_conditions names no corner of the library ({corner})")
    return with_units(path, top, group, corner)


@functools.lru_cache(maxsize=4)
def parsed_once(path, modified, length):
    return parsed(path, "kit's Liberty")


def kit_top(path):
    # The kit's files are large and never change, so each is parsed once a process, keyed by its time and size.
    try:
        status = path.stat()
    except OSError:
        return parsed(path, "kit's Liberty")
    return parsed_once(path, status.st_mtime_ns, status.st_size)


def kit_library(folder, entry, corner):
    """The nearest kit cell in the kit's own Liberty of the corner, sg13g2_stdcell_CORNER.lib."""
    path = Path(folder) / f"sg13g2_stdcell_{corner}.lib"
    top = kit_top(path)
    found = top.find("cell", entry.nearest)
    if not found:
        raise DatasheetError(f"{path}: the kit's Liberty holds no cell {entry.nearest}, which the cell table "
                             f"names as the nearest to {entry.name}")
    conditions = top.attributes.get("default_operating_conditions", "")
    if not conditions.endswith(corner):
        raise DatasheetError(f"{path}: default_operating_conditions is {conditions}, not of {corner}")
    return with_units(path, top, found[0], corner, kit=True)


def kit_libraries(folder, entry, found):
    return [kit_library(folder, entry, library.corner) for library in found]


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


def index_at(library, indices, wanted, scale, where, unit_name):
    """The position of wanted in a table's indices, which must hold it."""
    for position, value in enumerate(indices):
        if math.isclose(value * scale, wanted, rel_tol=1e-3):
            return position
    raise library.error(f"{where}: no index at {with_unit(wanted, unit_name)}")


def delay_at(library, group, kind, where, slew=FIRST_SLEW, load=FIRST_LOAD):
    """A delay table's value in ps at exactly the given slew and load, with no interpolation."""
    rows, slews, loads = grid(library, group, kind, where)
    row = index_at(library, slews, slew, library.time, f"{where}, {kind} slew", "ps")
    column = index_at(library, loads, load, library.capacitance, f"{where}, {kind} load", "fF")
    return rows[row][column] * library.time


def control_delay(library, entry):
    """ps from the first asynchronous control to the output, at 18.6 ps and 1 fF."""
    pin, _, forced = state.control(entry)
    group = arc(library, entry.output, pin, "clear" if forced == 0 else "preset")
    return delay_at(library, group, "cell_fall" if forced == 0 else "cell_rise", f"{pin} to {entry.output}")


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


@dataclass(frozen=True)
class Width:
    value: float      # ps
    point: str        # scalar, or the pin transition it is read at


def pulse_width(library, group, kind, where):
    """A min_pulse_width table, a scalar or indexed by the pin's transition alone, read at 18.6 ps."""
    table = group.find(kind)[0]
    try:
        first, second = verilog.indices(library.top, table)
        rows = liberty.values(table)
    except liberty.LibertyError as error:
        raise library.error(f"{where}: {error}") from None
    if table.arguments[:1] in ([], ["scalar"]):
        if len(rows) != 1 or len(rows[0]) != 1:
            raise library.error(f"{where}: a scalar {kind} with {sum(map(len, rows))} values")
        return Width(rows[0][0] * library.time, "scalar")
    if second != [0.0]:
        raise library.error(f"{where}: {kind} is indexed by more than the pin's transition")
    if len(rows) != 1 or len(rows[0]) != len(first):
        raise library.error(f"{where}: {kind} has {sum(map(len, rows))} values for {len(first)} indices")
    position = index_at(library, first, FIRST_SLEW, library.time, where, "ps")
    return Width(rows[0][position] * library.time, duration(first[position] * library.time))


def pulse_widths(library, entry):
    """[(label, Width)] of every min_pulse_width. Both clock levels and each control's asserted level must be there."""
    found = []
    for pin in entry.inputs:
        for group in timings(pin_group(library, pin)):
            if group.attributes.get("timing_type") != "min_pulse_width":
                continue
            for sense, level in (("rise", "high"), ("fall", "low")):
                if group.find(f"{sense}_constraint"):
                    label = f"{pin} {level} pulse"
                    if label in [item for item, _ in found]:
                        raise library.error(f"a second minimum pulse width for the {label}")
                    found.append((label, pulse_width(library, group, f"{sense}_constraint", f"{pin} pulse width")))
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


def first_constraints(library, entry):
    """{(check, pin): ps} of every constraint table at 18.6 ps on both the constrained pin and CLK."""
    items = constraints(library, entry)
    first, second = items[0].axes
    if not (math.isclose(first[0], FIRST_SLEW, rel_tol=1e-3) and math.isclose(second[0], FIRST_SLEW, rel_tol=1e-3)):
        raise library.error(f"the constraint tables start at {duration(first[0])} and {duration(second[0])}, "
                            f"not at {duration(FIRST_SLEW)} on both pins")
    found = {}
    for item in items:
        if (item.check, item.pin) in found:
            raise library.error(f"a second {item.check} table on {item.pin}")
        found[(item.check, item.pin)] = item.points[0]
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
