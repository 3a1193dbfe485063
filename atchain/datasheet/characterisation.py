from ..characterise import corners
from .common import (CLOCK_SLEW, LIBERTY_COMMAND, LOAD, DatasheetError, duration, liberty_names,
                     sentence_list, table, with_unit)
from .library import clock_energy, constraints, delays, leakage, pulse_widths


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
    shape = [(label, width.point) for label, width in widths[0]]
    if any([(label, width.point) for label, width in column] != shape for column in widths):
        raise DatasheetError(f"{liberty_names(found)}: the pulse widths differ between the corners")
    rows += [[f"Minimum {label}", point] + [with_unit(column[index][1].value, "ps") for column in widths]
             for index, (label, point) in enumerate(shape)]
    if all(point == "scalar" for _, point in shape):
        widths_text = ("A pulse width is a scalar, the greatest limit over the stored values, input levels and "
                       "edge slews that the characterisation note lists.")
    else:
        widths_text = "A pulse width table is read at the pin transition in its row, with no interpolation."
    return [
        "## Timing", "",
        *table(["Arc or check", "Table point"] + [library.corner for library in found], rows), "",
        f"From `{LIBERTY_COMMAND}` ({liberty_names(found)}). Delays are read at the table point of "
        f"{duration(slew)} input slew and {with_unit(load, 'fF')}, the load nearest the comparison's "
        f"{LOAD:g} fF, with no interpolation. {widths_text}", ""]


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
