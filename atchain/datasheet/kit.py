from dataclasses import dataclass
from pathlib import Path

from ..characterise import corners, state
from ..pinaccess import floorplan
from .common import (CLOCK_SLEW, FIRST_LOAD, FIRST_SLEW, LEF_COMMAND, LIBERTY_COMMAND, LOAD, PERIOD, DatasheetError,
                     duration, fixed, liberty_names, sentence_list, table, with_unit)
from .library import control_delay, first_constraints, pins, pulse_widths

LIBERTY_SOURCE = "Liberty of both cells"
LOSES = 1.0      # a ratio above this loses, since less is better for every figure of the table
NOT_A_WIN = "not a win"

# Liberty figures with a ratio below one that a bench of both cells extracted finds no win, by cell and figure
NO_WIN = {
    ("at_dffr_1", "Minimum CLK high pulse"):
        "On one bench with both cells extracted, at_dffr_1 needs a CLK high pulse no shorter than "
        "sg13g2_dfrbpq_1's under our own constraint rule, and a longer one under a 10% push-out rule. That bench is "
        "not in the project, and `make compare` times no pulse width.",
}


@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    ours: float
    kit: float
    unit: str
    source: str
    ratio: float | None     # None where the values give no ratio
    ours_note: str = ""
    kit_note: str = ""


def ratio_of(ours, kit):
    return ours / kit if ours > 0 and kit > 0 else None


def result(ratio, no_win=False):
    """The row's result. A figure of NO_WIN loses where its ratio does and is never a win."""
    if ratio is None:
        return "-"
    if round(ratio, 3) > LOSES:
        return "loses"
    return NOT_A_WIN if no_win else "wins"


def bench_row(label, corner, bench, figure):
    row = bench.rows[(corner, figure)]
    notes = [f"set by {check}" for check in row.set_by] or ["", ""]
    return Row(label, corner, row.ours, row.kit, bench.unit(figure), f"`{bench.command}`", row.ratio, *notes)


def liberty_row(label, corner, ours, kit, unit, source=LIBERTY_SOURCE):
    return Row(label, corner, ours, kit, unit, source, ratio_of(ours, kit))


# FIGURES OF ONE CORNER

def corner_rows(entry, ours, kit, compared, period, sta):
    corner = ours.corner
    vdd = corners.corner(corner).vdd
    control, level, forced = state.control(entry)
    released = "rising" if level == 0 else "falling"
    clock, output = entry.clock, entry.output
    rows = [bench_row(f"{clock} to {output}, {output} rising", corner, compared, "clk_q_rise"),
            bench_row(f"{clock} to {output}, {output} falling", corner, compared, "clk_q_fall"),
            bench_row("Least clock period of a two-flop loop, extracted", corner, period, "least_period"),
            bench_row("Least clock period of a two-flop loop, OpenSTA", corner, sta, "least_period_sta")]

    widths = [dict(pulse_widths(library, entry)) for library in (ours, kit)]
    for label in [f"{clock} high pulse", f"{clock} low pulse", f"{control} {'low' if level == 0 else 'high'} pulse"]:
        rows.append(liberty_row(f"Minimum {label}", corner, widths[0][label].value, widths[1][label].value, "ps"))

    checks = [first_constraints(library, entry) for library in (ours, kit)]
    for check, pin in [(check, f"{state.DATA} {edge}") for check in ("setup", "hold")
                       for edge in ("rising", "falling")] + [("recovery", f"{control} {released}"),
                                                             ("removal", f"{control} {released}")]:
        rows.append(liberty_row(f"{check.capitalize()}, {pin}", corner, checks[0][(check, pin)],
                                checks[1][(check, pin)], "ps"))

    label = f"{control} to {output}, {output} {'falling' if forced == 0 else 'rising'}"
    if compared.has("reset_q"):
        rows.append(bench_row(label, corner, compared, "reset_q"))
    else:
        rows.append(liberty_row(label, corner, control_delay(ours, entry), control_delay(kit, entry), "ps",
                                f"{LIBERTY_SOURCE}, {duration(FIRST_SLEW)}, {with_unit(FIRST_LOAD, 'fF')}"))

    rows += [bench_row(f"{clock} capacitance", corner, compared, "clk_cap"),
             bench_row(f"{state.DATA} capacitance", corner, compared, "d_cap")]
    if compared.has("reset_cap"):
        rows.append(bench_row(f"{control} capacitance", corner, compared, "reset_cap"))
    else:
        rows.append(liberty_row(f"{control} capacitance", corner, pins(ours, entry)[control][1],
                                pins(kit, entry)[control][1], "fF"))

    energy, clock_cap = compared.rows[(corner, "energy")], compared.rows[(corner, "clk_cap")]
    with_pin = (energy.ours + clock_cap.ours * vdd ** 2, energy.kit + clock_cap.kit * vdd ** 2)
    rows += [bench_row(f"Energy per clock cycle, {output} steady", corner, compared, "energy"),
             Row(f"Energy per clock cycle with the {clock} pin's C V^2", corner, *with_pin, "fJ",
                 f"`{compared.command}`", ratio_of(*with_pin)),
             bench_row("Energy per cycle of the two-flop loop", corner, period, "loop_energy"),
             bench_row("Leakage", corner, compared, "leakage")]
    return rows


def area_rows(own_size, kit_size):
    source = f"`{LEF_COMMAND}`, the kit's LEF"
    return [Row("Area", "both", own_size.area, kit_size.area, "um²", source, ratio_of(own_size.area, kit_size.area)),
            Row("Width in sites", "both", own_size.sites, kit_size.sites, "sites", source,
                ratio_of(own_size.sites, kit_size.sites))]


# SECTION

def value_text(value, unit, note):
    text = f"{value} sites" if unit == "sites" else with_unit(value, unit)
    return f"{text}, {note}" if note else text


def with_result(rows, outcome, no_win):
    """[(figure, [(corner, ratio)])] of the rows whose result is outcome, in the table's order."""
    found = {}
    for row in rows:
        if result(row.ratio, row.figure in no_win) == outcome:
            found.setdefault(row.figure, []).append((row.corner, row.ratio))
    return list(found.items())


def no_win_of(entry, rows):
    """{figure: what the bench found} of NO_WIN for this cell. A figure with no Liberty row fails."""
    found = {figure: text for (name, figure), text in NO_WIN.items() if name == entry.name}
    read = {row.figure for row in rows if row.source == LIBERTY_SOURCE}
    stale = sorted(set(found) - read)
    if stale:
        raise DatasheetError(f"{entry.name}: no Liberty row {', '.join(stale)} for the figures that are not a win")
    return found


def ratio_list(ratios):
    return sentence_list([f"{fixed(ratio, 'ratio')} at {corner}" for corner, ratio in ratios])


def comparison_section(entry, found, kits, compared, period, sta, lef_path, own_size, kit_lef, kit_size):
    per_corner = [corner_rows(entry, ours, kit, compared, period, sta) for ours, kit in zip(found, kits)]
    rows = [row for group in zip(*per_corner) for row in group] + area_rows(own_size, kit_size)
    no_win = no_win_of(entry, rows)
    printed = [[row.figure, row.corner, value_text(row.ours, row.unit, row.ours_note),
                value_text(row.kit, row.unit, row.kit_note), "-" if row.ratio is None else fixed(row.ratio, "ratio"),
                result(row.ratio, row.figure in no_win), row.source] for row in rows]

    lost = with_result(rows, "loses", no_win)
    if lost:
        summary = [f"The figures that lose to {entry.nearest}:", ""]
        summary += [f"- {figure}, {ratio_list(ratios)}" for figure, ratios in lost]
    else:
        summary = [f"No figure loses to {entry.nearest}."]
    for figure, ratios in with_result(rows, NOT_A_WIN, no_win):
        summary += ["", f"{figure} is {NOT_A_WIN}, though the two Liberty files give it {ratio_list(ratios)}. "
                        f"{no_win[figure]}"]
    without_ratio = any(row.ratio is None for row in rows)

    notes = [
        f"Rows from `{compared.command}` come from one ngspice bench on the extracted netlists of both cells, "
        f"with a clock slew of {with_unit(CLOCK_SLEW, 'ps')} (20% to 80%), a load of {LOAD:g} fF and a clock period "
        f"of {PERIOD:g} ns. CLK to Q is taken with D toggling every other cycle. The clock energy is the supply "
        "energy per clock cycle with Q steady, the mean of Q held low and Q held high. The row after it adds "
        f"the {entry.clock} capacitance of the same bench times VDD squared, which the clock's driver spends and "
        "the supply figure leaves out.",
        "",
        f"The least clock period is that of a loop of two flip-flops, one Q driving the next D, with a kit "
        f"inverter closing the loop. `{period.command}` ({period.path.as_posix()}) finds it in a transient of the "
        f"extracted netlists and gives the loop's energy per cycle, and `{sta.command}` ({sta.path.as_posix()}) "
        "finds it in OpenSTA with each cell's own Liberty and names the check that sets each period.",
        "",
        f"Rows from the {LIBERTY_SOURCE} are not from our bench. They are read from our Liberty "
        f"(`{LIBERTY_COMMAND}`, {liberty_names(found)}) and from the kit's own Liberty ({liberty_names(kits)}), "
        "whose tables do not re-simulate within 5% on our extraction, so these rows compare two characterisations. "
        f"Setup, hold, recovery and removal are read at {duration(FIRST_SLEW)} on both the constrained pin and "
        f"{entry.clock}. A pulse width is read at a pin transition of {duration(FIRST_SLEW)} where it is a table "
        "and taken as it stands where it is a scalar.",
        "",
        f"The area is the SIZE of both macros, ours from `{LEF_COMMAND}` (lef/{Path(lef_path).name}) and the kit's "
        f"from {Path(kit_lef).name}, in {floorplan.SITE / 1000:.2f} um CoreSite sites. The ratio is ours over the "
        f"kit's, and less is better for every figure, so a row loses where its ratio is above {LOSES:.3f}."]
    if without_ratio:
        notes[-1] += (" Where either value is zero or negative, as a constraint can be, a ratio means nothing, "
                      "so the ratio and the result are a dash.")
    return [
        f"## Comparison with {entry.nearest}", "",
        *table(["Figure", "Corner", entry.name, entry.nearest, "Ratio", "Result", "From"], printed), "",
        *notes, "",
        *summary, ""]
