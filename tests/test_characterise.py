import os
import shutil

import pytest

from atchain import cells, verilog
from atchain.characterise import arcs, constraints, corners, deck, liberty, ngspice, state
from conftest import CASES

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
LOG = (CASES / "characterise" / "measures.txt").read_text()


# NGSPICE LOGS

def test_measures_read():
    values = ngspice.measures(LOG, ["rise_delay_0", "rise_slew_0", "q_cross_0", "q_cross_1"], {"q_cross_1"})
    assert values["rise_delay_0"] == pytest.approx(2.215083e-10)
    assert values["q_cross_0"] == pytest.approx(4.57692e-09)
    assert values["q_cross_1"] is None


def test_failed_measure_that_may_not_fail():
    with pytest.raises(ngspice.SimulationError, match="measure q_cross_1 failed"):
        ngspice.measures(LOG, ["q_cross_1"])


def test_missing_measure():
    with pytest.raises(ngspice.SimulationError, match="no measure fall_delay_0"):
        ngspice.measures(LOG, ["rise_delay_0", "fall_delay_0"])


def test_garbled_value():
    garbled = LOG.replace("2.215083e-10", "2.21#083e-10")
    with pytest.raises(ngspice.SimulationError, match="rise_delay_0 reads"):
        ngspice.measures(garbled, ["rise_delay_0"])


def test_truncated_log():
    truncated = LOG[:LOG.index("No. of Data Rows")]
    with pytest.raises(ngspice.SimulationError, match="did not finish"):
        ngspice.measures(truncated, [])


def test_error_line():
    broken = LOG.replace("Initial Transient Solution", "Error: unknown subckt: x0 clk_0 at_dffr_9")
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.measures(broken, ["rise_delay_0"])


def test_ngspice_crash(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    shutil.copy(CASES / "characterise" / "crash.sh", fake / "ngspice")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ngspice.SimulationError, match="exited with -11"):
        ngspice.run("* deck\n.end\n", tmp_path / "run", ["rise_delay_0"])


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run("* deck\n.end\n", tmp_path / "run", [])


# STIMULI

def test_ramp_is_the_full_swing_of_the_twenty_to_eighty_time():
    wave = deck.Wave(0).to(1.0, 0.06, 1)
    assert wave.pwl(1.2) == "0n 0 0.95n 0 1.05n 1.2"


def test_overlapping_edges():
    with pytest.raises(ValueError, match="starts before"):
        deck.Wave(0).to(1.0, 0.3, 1).to(1.2, 0.3, 0).pwl(1.2)


def test_internal_nodes():
    assert arcs.internal_nodes(CASES / "characterise" / "netlist.spice", "latch") == ["n1", "mid"]


def test_internal_nodes_of_a_missing_cell():
    with pytest.raises(arcs.ArcError, match="no subcircuit at_dffr_1"):
        arcs.internal_nodes(CASES / "characterise" / "netlist.spice", "at_dffr_1")


def test_states_of_a_reset_flop():
    found = arcs.states(CELL)
    assert len(found) == 12
    assert {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 1} not in found


def test_preparation_loads_a_one_by_a_clock_pulse():
    waves, ready = state.prepare(CELL, 1)
    assert waves["CLK"].edges and waves["D"].level == 1
    assert ready > state.LOAD_EDGE + state.LOAD_HIGH
    waves, ready = state.prepare(CELL, 0)
    assert not waves["CLK"].edges and ready < state.LOAD_EDGE


# ENERGY

def test_energy_less_leakage_and_load():
    # 30 fC from 1.2 V over 10 ns with 100 nW of leakage and 10 fF charged: 36 - 1 - 14.4 fJ.
    values = {"rise_charge_0": -30e-15}
    assert arcs.energy(values, "rise", 0, 1.2, 0.0, 10.0, 1e5, 0.01) == pytest.approx(0.0206)


def test_settled_output_just_past_the_limit():
    arcs.check_level({"q_0": 1.2 * (1 - arcs.SETTLED) + 1e-6}, "q", 0, 1, TYPICAL, "case")
    with pytest.raises(arcs.ArcError, match="should be settled"):
        arcs.check_level({"q_0": 1.2 * (1 - arcs.SETTLED) - 1e-6}, "q", 0, 1, TYPICAL, "case")


# PASS OR FAIL OF ONE COPY

def setup_plan(offset=50):
    table = constraints.Table("setup_rising", "D", "rise", "setup")
    return constraints.Plan(constraints.Point(table, 0.0186, 0.0186), constraints.Variant(1), offset)


def copy_values(cross_ns, end=1.2, start=0.0):
    return {"q_start_0": start, "q_end_0": end, "q_cross_0": None if cross_ns is None else cross_ns * 1e-9}


@pytest.mark.parametrize("late, passed", [(-1e-6, True), (1e-6, False)])
def test_settling_window_edge(late, passed):
    capture, window = 2.0, 0.25
    values = copy_values(capture + window + late)
    assert constraints.passes(CELL, TYPICAL, setup_plan(), 0, values, capture, window) is passed


def test_window_is_own_delay_and_a_share_of_the_fastest():
    # CLK to Q rise 0.2 ns at 18.6 ps and 0.6 ns at 2.5074 ns, 1 fF in the first column
    rows = [[0.2 + 0.4 * index / 6] + [9.0] * 6 for index in range(7)]
    delays = {("clock", "rise"): rows, ("clock", "fall"): [[9.0] * 7] * 7}
    slow = constraints.Plan(constraints.Point(setup_table(), 0.0186, 2.5074), constraints.Variant(1), 0)
    assert constraints.window(CELL, slow, delays) == pytest.approx(0.6 + constraints.PUSHOUT * 0.2)
    between = constraints.Plan(constraints.Point(setup_table(), 0.0186, 0.3), constraints.Variant(1), 0)
    expected = 0.2 + 0.4 * (2 + (0.3 - 0.174) / (0.3294 - 0.174)) / 6
    assert constraints.window(CELL, between, delays) == pytest.approx(expected + constraints.PUSHOUT * 0.2)


@pytest.mark.parametrize("share, passed", [(1 - constraints.RAIL + 0.001, True), (1 - constraints.RAIL - 0.001, False)])
def test_end_level_edge(share, passed):
    values = copy_values(2.1, end=1.2 * share)
    assert constraints.passes(CELL, TYPICAL, setup_plan(), 0, values, 2.0, 0.25) is passed


def test_copy_that_did_not_start_from_its_value():
    with pytest.raises(constraints.ConstraintError, match="starts with Q at 0.600 V"):
        constraints.passes(CELL, TYPICAL, setup_plan(), 0, copy_values(2.1, start=0.6), 2.0, 0.2)


def test_settled_copy_without_a_crossing():
    with pytest.raises(constraints.ConstraintError, match="crossing was not measured"):
        constraints.passes(CELL, TYPICAL, setup_plan(), 0, copy_values(None), 2.0, 0.2)


def test_unsettled_copy_fails_without_a_crossing():
    assert constraints.passes(CELL, TYPICAL, setup_plan(), 0, copy_values(None, end=0.0), 2.0, 0.2) is False


def test_removal_copy_that_glitches():
    table = constraints.Table("removal_rising", "RESET_B", "rise", "removal")
    plan = constraints.Plan(constraints.Point(table, 0.0186, 0.0186), constraints.Variant(0), 50)
    quiet = {"q_start_0": 0.0, "q_end_0": 0.0, "q_peak_0": 0.5}
    assert constraints.passes(CELL, TYPICAL, plan, 0, quiet, 2.0, 0.2)
    assert not constraints.passes(CELL, TYPICAL, plan, 0, quiet | {"q_peak_0": 0.7}, 2.0, 0.2)


def test_capture_follows_the_longest_lead():
    short, long = setup_plan(10), setup_plan(900)
    _, first = constraints.deck(CELL, TYPICAL, "case", [short, long])
    _, second = constraints.deck(CELL, TYPICAL, "case", [long, short])
    assert first == second
    assert first > 0.9


# PICKS

@pytest.mark.parametrize("tried, expected", [
    ([(0, False), (10, True), (20, True)], (0, 10)),
    ([(0, False), (5, True), (10, False), (20, True)], (10, 20)),
    ([(20, True), (10, False), (5, True), (0, False)], (10, 20)),
    ([(0, True), (10, True)], (None, 0)),
    ([(0, False), (10, False)], (10, None)),
])
def test_narrow(tried, expected):
    assert constraints.narrow(tried) == expected


@pytest.mark.parametrize("low, high", [(40, 55), (55, 40)])
def test_pulse_width_takes_the_worse_variant(low, high):
    point = "width"
    assert constraints.worst({(point, "zero"): low, (point, "one"): high}, point, ["zero", "one"]) == 55


def test_control_pulse_variants_cover_clock_and_data():
    table = constraints.Table("min_pulse_width", "RESET_B", "fall", "control")
    found = constraints.variants(CELL, table)
    assert {variant.side for variant in found} == {(("CLK", clock), ("D", data)) for clock in (0, 1) for data in (0, 1)}
    assert {variant.slew for variant in found} == set(constraints.WIDTH_SLEWS)
    assert {variant.stored for variant in found} == {0}


@pytest.mark.parametrize("results, expected", [
    ([(0, 50, True), (1, 50, True), (0, 49, False), (1, 49, True)], (True, False)),
    ([(0, 50, True), (1, 50, True), (0, 49, True), (1, 49, False)], (True, False)),
    ([(0, 50, False), (1, 50, True), (0, 49, False), (1, 49, False)], (False, False)),
    ([(0, 50, True), (1, 50, False), (0, 49, False), (1, 49, False)], (False, False)),
    ([(0, 50, True), (1, 50, True), (0, 49, True), (1, 49, True)], (True, True)),
])
def test_bracket_over_variants(results, expected):
    table = constraints.Table("min_pulse_width", "CLK", "rise", "high")
    point = constraints.Point(table, 0.0186, 0.0186)
    plans = [(constraints.Plan(point, constraints.Variant(stored, 0.0186), offset), ok) for stored, offset, ok in results]
    assert constraints.bracket(CELL, point, 50, plans) == expected


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_pin_capacitance_is_the_greater_sense(rise, fall):
    text = "\n".join(liberty.cell_group(CELL, figures(capacitance={"rise": rise, "fall": fall})))
    assert "      capacitance : 0.003;" in text


@pytest.mark.parametrize("loads", [(0.001, 0.009), (0.009, 0.001)])
def test_specify_load_is_the_nearest(loads):
    library = liberty.parse('t () { cell (c) { cell_rise (x) { index_1 ("0.0186"); index_2 ("%s, %s"); '
                            'values ("1, 2"); } } }' % loads)
    expected = 1 if loads[0] == 0.009 else 2
    assert verilog.table_value(library, library.groups[0], "cell_rise") == expected


@pytest.mark.parametrize("slews", [(0.0186, 0.3), (0.3, 0.0186)])
def test_specify_takes_its_indices_from_the_template(slews):
    library = liberty.parse('t () { lu_table_template (c3) { index_1 ("%s, %s"); index_2 ("0.0186, 0.3"); } '
                            'cell (c) { rise_constraint (c3) { values ("1, 2", "3, 4"); } } }' % slews)
    expected = 1 if slews[0] == 0.0186 else 3
    assert verilog.table_value(library, library.groups[1], "rise_constraint") == expected


def test_specify_table_without_indices():
    library = liberty.parse('t () { cell (c) { rise_constraint (c3) { values ("1, 2"); } } }')
    with pytest.raises(liberty.LibertyError, match="no template c3"):
        verilog.table_value(library, library.groups[0], "rise_constraint")


@pytest.mark.parametrize("expression, levels, value", [
    ("!A&B|C", {"A": 1, "B": 1, "C": 0}, 0),
    ("!A&B|C", {"A": 0, "B": 1, "C": 0}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
    ("(SCD&SCE)|(D&!SCE)", {"SCD": 0, "SCE": 0, "D": 1}, 1),
])
def test_cell_function_levels(expression, levels, value):
    assert state.evaluate(expression, levels) == value


# CONSTRAINT CHECK AND SEARCH, WITH A STAND-IN SIMULATOR

@pytest.fixture
def threshold(monkeypatch):
    """Copies pass from a given offset in ps up, per point; no ngspice runs."""
    limits = {}

    def simulate(cell, corner, netlist, folder, name, plans, delays, slacks=None):
        return [plan.offset >= limits.get(plan.point, 37) for plan in plans]

    monkeypatch.setattr(constraints, "simulate", simulate)
    return limits


def setup_table():
    return constraints.Table("setup_rising", "D", "rise", "setup")


def test_committed_values_that_bracket(threshold):
    table = setup_table()
    values = {point: 37 for point in constraints.points(table)}
    outcome = constraints.confirm(CELL, TYPICAL, "net", "folder", table, values, {})
    assert outcome.copies == 18 and outcome.runs == 1


@pytest.mark.parametrize("value, words", [(38, "passes 1 ps tighter"), (36, "fails")])
def test_pair_missing_the_bracket_by_one_ps(threshold, value, words):
    table = setup_table()
    values = {point: 37 for point in constraints.points(table)}
    last = constraints.points(table)[-1]
    values[last] = value
    with pytest.raises(constraints.StaleError) as caught:
        constraints.confirm(CELL, TYPICAL, "net", "folder", table, values, {})
    assert f"D slew 2.5074 ns, clock slew 2.5074 ns: {value / 1000:.3f} ns {words}" in str(caught.value)
    assert str(caught.value).count("at_dffr_1") == 1


def test_search_from_nothing(threshold):
    table = setup_table()
    points = constraints.points(table)
    threshold.update({point: 10 * index - 30 for index, point in enumerate(points)})
    outcome = constraints.search(CELL, TYPICAL, "net", "folder", table, {}, {})
    assert outcome.values == {point: 10 * index - 30 for index, point in enumerate(points)}


def test_search_moves_a_range_that_misses(threshold):
    table = setup_table()
    point = constraints.points(table)[0]
    low, high = constraints.initial_range(point)
    threshold[point] = high + 700
    outcome = constraints.search(CELL, TYPICAL, "net", "folder", table, {}, {})
    assert outcome.values[point] == high + 700


def test_search_gives_up_past_its_moves(threshold):
    table = setup_table()
    point = constraints.points(table)[0]
    threshold[point] = 10 ** 9
    with pytest.raises(constraints.ConstraintError, match="moves of the search range"):
        constraints.search(CELL, TYPICAL, "net", "folder", table, {}, {})


def test_missing_committed_value(threshold):
    with pytest.raises(constraints.StaleError, match="no committed value"):
        constraints.characterise(CELL, TYPICAL, "net", "folder", {}, {}, full=False)


# LIBERTY

def figures(capacitance=None):
    grid = [[0.1] * 7 for _ in range(7)]
    clock = {(kind, sense): grid for kind in ("delay", "slew", "energy") for sense in ("rise", "fall")}
    pins = {pin: {"capacitance": capacitance or {"rise": 0.002, "fall": 0.002},
                  "energy": {"rise": [0.01] * 7, "fall": [0.01] * 7}} for pin in CELL.inputs}
    found = liberty.Figures(41.7312, clock, clock, pins, [("!CLK&!D&!RESET_B&!Q", 200.0), ("CLK&D&RESET_B&Q", 300.0)])
    for table in constraints.tables(CELL):
        for index, point in enumerate(constraints.points(table)):
            found.constraints[point] = 10 * index - 20
    return found


def test_liberty_round_trip():
    text = liberty.write(TYPICAL, [(CELL, figures())], "make characterise")
    assert text.startswith("/* written by make characterise */")
    library = liberty.parse(text)
    assert library.find("cell", "at_dffr_1")[0].attributes["cell_leakage_power"] == "250"
    assert liberty.constraint_values(library, CELL, "at_dffr_1") == figures().constraints


def test_garbled_liberty():
    text = liberty.write(TYPICAL, [(CELL, figures())], "make characterise").replace('"-0.02, -0.01, 0', '"-0.02, x, 0', 1)
    with pytest.raises(liberty.LibertyError, match="could not convert"):
        liberty.constraint_values(liberty.parse(text), CELL, "at_dffr_1")


def test_truncated_liberty():
    text = liberty.write(TYPICAL, [(CELL, figures())], "make characterise")
    with pytest.raises(liberty.LibertyError, match="ends early"):
        liberty.parse(text[: len(text) // 2])


def test_specify_from_liberty():
    library = liberty.parse(liberty.write(TYPICAL, [(CELL, figures())], "make characterise"))
    text = verilog.model(CELL, verilog.timing(library, CELL))
    assert "(posedge CLK => (Q : D)) = (0.1, 0.1);" in text
    assert "$setuphold(posedge CLK, posedge D, -0.02, -0.02);" in text
    assert "$width(negedge RESET_B, -0.02);" in text


# SIDE STATES OF THE CONTROL ARC

def side_copies(first, second):
    low, high = (("CLK", 0), ("D", 0)), (("CLK", 1), ("D", 0))
    return {(low, 0.0186, 0.001): {("delay", "fall"): first, ("slew", "fall"): 0.05},
            (high, 0.0186, 0.001): {("delay", "fall"): second, ("slew", "fall"): 0.07}}, low, high


@pytest.mark.parametrize("first, second", [(0.40, 0.45), (0.45, 0.40)])
def test_slowest_side_state(first, second):
    copies, low, high = side_copies(first, second)
    assert arcs.slowest(copies, (0.0186, 0.001), "fall") == (high if second > first else low)
    assert arcs.slowest_sides(copies, "fall") == [high if second > first else low]


def test_side_states_of_a_reset_flop():
    assert len(arcs.side_states(CELL)) == 4


def test_check_widens_the_committed_copy_and_narrows_the_tighter(monkeypatch):
    seen = []

    def simulate(cell, corner, netlist, folder, name, plans, delays, slacks=None):
        seen.extend((plan.offset, slack) for plan, slack in zip(plans, slacks))
        return [True] * len(plans)

    monkeypatch.setattr(constraints, "simulate", simulate)
    table = setup_table()
    values = {point: 37 for point in constraints.points(table)}
    constraints.check(CELL, TYPICAL, "net", "folder", table, values, {}, constraints.Outcome())
    assert set(seen) == {(37, constraints.NOISE), (36, -constraints.NOISE)}


# AREA

def test_area_from_the_lef():
    from atchain.characterise.__main__ import area
    from conftest import ROOT
    assert area(ROOT / "lef" / "at_dffr_1.lef", "at_dffr_1") == pytest.approx(11.52 * 3.78)  # 24 sites
    with pytest.raises(KeyError, match="holds no macro at_dffr_9"):
        area(ROOT / "lef" / "at_dffr_1.lef", "at_dffr_9")
