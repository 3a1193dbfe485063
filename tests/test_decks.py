import dataclasses

import pytest

from atchain import cells
from atchain.characterise import arcs, bench, corners
from conftest import ROOT

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
NETLIST = ROOT / "build" / "extracted" / "at_dffr_1.spice"
LEAST, LARGEST = corners.SLEWS[0], corners.SLEWS[-1]
POINTS = [(LEAST, corners.LOADS[0]), (LARGEST, corners.LOADS[0]), (LEAST, corners.LOADS[-1])]
# At 300 fF the internal energy is about 2% of what the supply gives, and moves by 1.2% (rise) and 2.3% (fall)
# between the deck's 20 ps step and the 10 ps of the copy alone, and by up to 1.5% again between 10 and 5 ps.
HEAVY = pytest.mark.xfail(reason="internal energy at 300 fF is not within 1% of the copy alone at 10 ps "
                                 "(characterisation note, section Benches)", strict=True)


def alone(table, index, name):
    """The deck of table with copy index alone, at 10 ps or the deck's own step where that is finer."""
    copy = table.run.copies[index]
    run = bench.Run(name, [copy], table.run.end, max_step=min(arcs.MAX_STEP, table.run.max_step))
    for line in copy.measures:
        run.expected.append(line.split()[2].format(k=0))
    return dataclasses.replace(table, run=run, points=[table.points[index]])


def execute(tables, folder):
    """The measures of each table's deck, the decks side by side."""
    assert NETLIST.is_file(), f"{NETLIST} is built by the views stage"
    results = bench.execute_all([table.run for table in tables], CELL, TYPICAL, NETLIST.resolve(), folder)
    return [results[table.run.name] for table in tables]


def close(found, alone_figures, what):
    """Delays and slews within 0.5 ps or 1%, energies and capacitances within 1%."""
    for key, value in found.items():
        reference = alone_figures[key]
        kind = key[0] if isinstance(key, tuple) else key
        bound = 0.01 * abs(reference)
        if kind in ("delay", "slew"):
            bound = max(bound, 0.0005)
        assert abs(value - reference) <= bound, f"{what} {key}: {value:.6g} in its deck, {reference:.6g} alone"


def deck_holding(decks, point):
    for table in decks:
        for index, entry in enumerate(table.points):
            if entry[-2:] == point:
                return table, index
    raise AssertionError(f"no deck holds {point}")


# CLOCK TO OUTPUT

@pytest.mark.parametrize("point", POINTS[:2] + [pytest.param(POINTS[2], marks=HEAVY)])
def test_clock_deck_against_one_copy(point, tmp_path):
    table, index = deck_holding(arcs.clock_decks(CELL, TYPICAL), point)
    single = alone(table, index, "alone")
    values, alone_values = execute([table, single], tmp_path)
    found = arcs.clock_copies(CELL, TYPICAL, table, values, 0.0)[point]
    reference = arcs.clock_copies(CELL, TYPICAL, single, alone_values, 0.0)[point]
    close(found, reference, f"clk_q at {point}")


# CONTROL TO OUTPUT

def control_deck(point):
    """The deck that gives the point in the characteriser, with the row's side taken as CLK=0 D=0."""
    side = arcs.side_states(CELL)[0]
    if point[1] == corners.LOADS[0]:
        return deck_holding([table for table in arcs.side_decks(CELL, TYPICAL) if table.points[0][1] == point[0]],
                            point)
    rows = {slew: arcs.Row(side, tuple(arcs.side_states(CELL)[1:2]), 0.4) for slew in corners.SLEWS}
    decks = arcs.control_decks(CELL, TYPICAL, rows)
    for table in decks:
        for index, entry in enumerate(table.points):
            if entry == (side, *point):
                return table, index
    raise AssertionError(f"no control deck holds {point}")


@pytest.mark.parametrize("point", POINTS)
def test_control_deck_against_one_copy(point, tmp_path):
    table, index = control_deck(point)
    single = alone(table, index, "alone")
    key = table.points[index]
    values, alone_values = execute([table, single], tmp_path)
    found = arcs.control_copies(CELL, TYPICAL, table, values, 0.0)[key]
    reference = arcs.control_copies(CELL, TYPICAL, single, alone_values, 0.0)[key]
    close(found, reference, f"control_q at {point}")


# INPUT PINS

@pytest.mark.parametrize("slew", [LEAST, LARGEST])
def test_pin_deck_against_one_copy(slew, tmp_path):
    table = arcs.input_pins(CELL, TYPICAL, slew)
    singles = [alone(table, index, f"alone_{pin}") for index, (pin, *_) in enumerate(table.points)]
    values, *alone_values = execute([table] + singles, tmp_path)
    for single, single_values in zip(singles, alone_values):
        pin = single.points[0][0]
        close(pin_figures(table, values, pin), pin_figures(single, single_values, pin), f"pins {pin} at {slew} ns")


def pin_figures(table, values, pin):
    """{(figure, sense): value} of one pin's copy."""
    index = [entry[0] for entry in table.points].index(pin)
    first = table.points[index][2]
    second = "fall" if first == "rise" else "rise"
    found = {}
    for sense in (first, second):
        charge = values[f"{sense}_input_{index}"]
        found[("capacitance", sense)] = abs(charge) / TYPICAL.vdd
        found[("energy", sense)] = -values[f"{sense}_charge_{index}"] * TYPICAL.vdd
    return found


def test_every_point_has_one_clock_deck():
    points = [point for table in arcs.clock_decks(CELL, TYPICAL) for point in table.points]
    assert sorted(points) == sorted((slew, load) for slew in corners.SLEWS for load in corners.LOADS)


def test_decks_take_the_step_of_their_load_group():
    steps = {0.001: 10, 0.0234: 10, 0.039: 10, 0.0648: 20, 0.108: 20, 0.18: 20, 0.3: 20}
    for table in arcs.clock_decks(CELL, TYPICAL):
        assert {steps[load] for _, load in table.points} == {table.run.max_step}, table.run.name
