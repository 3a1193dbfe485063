import argparse
import collections
import itertools

import pytest

from atchain import cells, verilog
from atchain.characterise import __main__ as characterise
from atchain.characterise import arcs, constraints, corners, deck, liberty, ngspice, state
from conftest import CASES

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
LOG = (CASES / "characterise" / "measures.txt").read_text()


# NGSPICE LOGS

def test_measures_read():
    values = ngspice.measures(LOG, ["q_start_0", "q_delay_1", "q_end_2", "q_delay_0"], {"q_delay_0"})
    assert values["q_start_0"] == pytest.approx(4.275549e-05)
    assert values["q_delay_1"] == pytest.approx(1.031277e-10)
    assert values["q_end_2"] == pytest.approx(1.2)
    assert values["q_delay_0"] is None


def test_failed_measure_that_may_not_fail():
    with pytest.raises(ngspice.SimulationError, match="measure q_delay_0 failed"):
        ngspice.measures(LOG, ["q_delay_0"])


def test_missing_measure():
    with pytest.raises(ngspice.SimulationError, match="no measure q_delay_3"):
        ngspice.measures(LOG, ["q_delay_1", "q_delay_3"])


def test_garbled_value():
    garbled = LOG.replace("1.031277e-10", "1.03#277e-10")
    with pytest.raises(ngspice.SimulationError, match="q_delay_1 reads"):
        ngspice.measures(garbled, ["q_delay_1"])


def test_truncated_log():
    truncated = LOG[:LOG.index("No. of Data Rows")]
    with pytest.raises(ngspice.SimulationError, match="did not finish"):
        ngspice.measures(truncated, [])


def test_error_line():
    broken = LOG.replace("Using KLU as Direct Linear Solver", "Error: unknown subckt: x0 clk_0 at_dffr_9")
    assert broken != LOG
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.measures(broken, ["q_delay_1"])


def test_ngspice_crash(tmp_path, crashing_ngspice):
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
    assert arcs.energy(values, "rise", 0, 1.2, 0.0, 10.0, 1e5, 0.01, 1.2) == pytest.approx(0.0206)


def test_energy_takes_the_load_charge_of_its_window():
    # Q rose by 1.1 V of 1.2 within the window, so the supply gave the 10 fF load 13.2 fJ of it
    values = {"rise_charge_0": -30e-15}
    assert arcs.energy(values, "rise", 0, 1.2, 0.0, 10.0, 1e5, 0.01, 1.1) == pytest.approx(0.0218)


def test_settled_output_just_past_the_limit():
    arcs.check_level({"q_0": 1.2 * (1 - arcs.SETTLED) + 1e-6}, "q", 0, 1, TYPICAL, "case")
    with pytest.raises(arcs.ArcError, match="should be settled"):
        arcs.check_level({"q_0": 1.2 * (1 - arcs.SETTLED) - 1e-6}, "q", 0, 1, TYPICAL, "case")


@pytest.mark.parametrize("measure, level, moved", [("q_most", 0.12, False), ("q_most", 0.1201, True),
                                                    ("q_least", -0.12, False), ("q_least", -0.1201, True)])
def test_pins_deck_with_q_moved_just_past_a_tenth(measure, level, moved):
    decks = arcs.pin_decks(CELL, TYPICAL)
    results = {deck.run.name: collections.defaultdict(float) for deck in decks}
    results[decks[-1].run.name][f"{measure}_1"] = level
    if moved:
        with pytest.raises(arcs.ArcError, match=r"copy 1 \(D\): Q moved while D toggled"):
            arcs.pin_figures(CELL, TYPICAL, decks, results, 0.0)
    else:
        assert set(arcs.pin_figures(CELL, TYPICAL, decks, results, 0.0)) == set(CELL.inputs)


# PASS OR FAIL OF ONE COPY

def setup_plan(offset=50):
    table = constraints.Table("setup_rising", "D", "rise", "setup")
    return constraints.Plan(constraints.Point(table, 0.0186, 0.0186), constraints.Variant(1), offset)


def copy_values(delay_ns, end=1.2, start=0.0):
    return {"q_start_0": start, "q_end_0": end, "q_delay_0": None if delay_ns is None else delay_ns * 1e-9}


@pytest.mark.parametrize("late, passed", [(-1e-6, True), (1e-6, False)])
def test_settling_window_edge(late, passed):
    window = 0.25
    values = copy_values(window + late)
    assert constraints.passes(CELL, TYPICAL, setup_plan(), 0, values, window) is passed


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
    values = copy_values(0.1, end=1.2 * share)
    assert constraints.passes(CELL, TYPICAL, setup_plan(), 0, values, 0.25) is passed


def test_copy_that_did_not_start_from_its_value():
    with pytest.raises(constraints.ConstraintError, match="starts with Q at 0.600 V"):
        constraints.passes(CELL, TYPICAL, setup_plan(), 0, copy_values(0.1, start=0.6), 0.2)


def test_settled_copy_without_a_crossing():
    with pytest.raises(constraints.ConstraintError, match="crossing was not measured"):
        constraints.passes(CELL, TYPICAL, setup_plan(), 0, copy_values(None), 0.2)


def test_unsettled_copy_fails_without_a_crossing():
    assert constraints.passes(CELL, TYPICAL, setup_plan(), 0, copy_values(None, end=0.0), 0.2) is False


def test_removal_copy_that_glitches():
    table = constraints.Table("removal_rising", "RESET_B", "rise", "removal")
    plan = constraints.Plan(constraints.Point(table, 0.0186, 0.0186), constraints.Variant(0), 50)
    quiet = {"q_start_0": 0.0, "q_end_0": 0.0, "q_peak_0": 0.5}
    assert constraints.passes(CELL, TYPICAL, plan, 0, quiet, 0.2)
    assert not constraints.passes(CELL, TYPICAL, plan, 0, quiet | {"q_peak_0": 0.7}, 0.2)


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
    plans = [(constraints.Plan(point, constraints.Variant(stored), offset), ok) for stored, offset, ok in results]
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


@pytest.mark.parametrize("slews, expected", [((0.0186, 0.3, 2.5074), 0.15), ((0.3, 0.0186, 2.5074), 0.5)])
def test_specify_reads_a_pulse_width_table_at_the_first_slew(slews, expected):
    library = liberty.parse('t () { lu_table_template (width_3) { variable_1 : constrained_pin_transition; '
                            'index_1 ("%s, %s, %s"); } '
                            'cell (c) { rise_constraint (width_3) { values ("0.15, 0.5, 4.2"); } } }' % slews)
    assert verilog.table_value(library, library.groups[1], "rise_constraint") == expected


def test_specify_pulse_width_table_short_of_its_indices():
    library = liberty.parse('t () { lu_table_template (width_3) { variable_1 : constrained_pin_transition; '
                            'index_1 ("0.0186, 0.3, 2.5074"); } '
                            'cell (c) { rise_constraint (width_3) { values ("0.15, 0.5"); } } }')
    with pytest.raises(liberty.LibertyError, match="2 rows for 3 indices"):
        verilog.table_value(library, library.groups[1], "rise_constraint")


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

    def simulate(cell, corner, netlist, folder, name, plans, delays, paired=False):
        return [plan.offset >= limits.get(plan.point, 37) for plan in plans]

    monkeypatch.setattr(constraints, "simulate", simulate)
    return limits


@pytest.mark.parametrize("table, decks", [
    (constraints.Table("removal_rising", "RESET_B", "rise", "removal"), [("check/0", 1), ("check/1", 1)]),
    (constraints.Table("setup_rising", "D", "rise", "setup"), [("check", 2)]),
])
def test_removal_copies_run_one_to_a_deck(monkeypatch, table, decks):
    seen = []
    monkeypatch.setattr(constraints, "deck", lambda cell, corner, name, plans: seen.append((name, len(plans))) or ("run", 0))
    monkeypatch.setattr(constraints, "execute", lambda run, cell, corner, netlist, folder: {})
    monkeypatch.setattr(constraints, "allowances", lambda corner, plans, values: [0.0] * len(plans))
    monkeypatch.setattr(constraints, "window", lambda cell, plan, delays: 0.1)
    monkeypatch.setattr(constraints, "passes", lambda cell, corner, plan, index, values, window: plan.offset == 40)
    plans = constraints.check_plans(CELL, {constraints.points(table)[0]: 40})
    assert constraints.simulate(CELL, TYPICAL, "net", "folder", "check", plans, {}, True) == [True, False]
    assert seen == decks


def setup_table():
    return constraints.Table("setup_rising", "D", "rise", "setup")


def test_committed_values_that_bracket(threshold):
    table = setup_table()
    values = {point: 37 for point in constraints.points(table)}
    outcome = constraints.confirm(CELL, TYPICAL, "net", "folder", table, values, {})
    assert outcome.copies == 18 and outcome.runs == 9


@pytest.mark.parametrize("value, words", [(38, "passes 1 ps tighter"), (36, "fails")])
def test_pair_missing_the_bracket_by_one_ps(threshold, value, words):
    table = setup_table()
    values = {point: 37 for point in constraints.points(table)}
    last = constraints.points(table)[-1]
    values[last] = value
    with pytest.raises(constraints.StaleError) as caught:
        constraints.confirm(CELL, TYPICAL, "net", "folder", table, values, {})
    assert caught.value.lines == [f"at_dffr_1 setup_rising_D_rise at D slew 2.5074 ns, clock slew 2.5074 ns "
                                  f"at typ_1p20V_25C: {value / 1000:.3f} ns {words}"]


def committed_everywhere(value):
    """value ps at every point of every table, or a pulse width's floor where that is more."""
    return {point: max(value, constraints.smallest(point) or value)
            for table in constraints.tables(CELL) for point in constraints.points(table)}


def test_stale_points_of_every_table_are_named(threshold):
    setup, hold = constraints.tables(CELL)[0], constraints.tables(CELL)[2]
    committed = committed_everywhere(37)
    loose, failing = constraints.points(setup)[0], constraints.points(hold)[4]
    committed[loose], committed[failing] = 40, 34
    with pytest.raises(constraints.StaleError) as caught:
        constraints.characterise(CELL, TYPICAL, "net", "folder", committed, {}, full=False)
    assert len(caught.value.lines) == 2
    assert any("setup_rising_D_rise at D slew 0.0186 ns, clock slew 0.0186 ns" in line and "passes 1 ps tighter"
               in line for line in caught.value.lines)
    assert any("hold_rising_D_rise at D slew 0.3 ns, clock slew 0.3 ns" in line and "fails" in line
               for line in caught.value.lines)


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


@pytest.mark.parametrize("above, gives_up", [(0, False), (1, True)])
def test_search_range_moved_three_times(threshold, above, gives_up):
    table = setup_table()
    point = constraints.points(table)[0]
    low, high = constraints.initial_range(point)
    span = high - low
    third = high + 14 * span     # the passing end after moves of 2, 4 and 8 spans
    threshold[point] = third + above
    if gives_up:
        with pytest.raises(constraints.ConstraintError, match="3 moves of the search range"):
            constraints.search(CELL, TYPICAL, "net", "folder", table, {}, {}, chosen=[point])
    else:
        outcome = constraints.search(CELL, TYPICAL, "net", "folder", table, {}, {}, chosen=[point])
        assert outcome.values[point] == third


@pytest.mark.parametrize("copies, stops", [(400, False), (401, True)])
def test_copy_limit_of_a_point(copies, stops):
    point = constraints.points(setup_table())[0]
    outcome = constraints.Outcome(copies=copies - 1)
    if stops:
        with pytest.raises(constraints.ConstraintError, match="passed 400 copies"):
            constraints.spend(CELL, TYPICAL, point, outcome, 1)
    else:
        constraints.spend(CELL, TYPICAL, point, outcome, 1)
        assert outcome.copies == 400


@pytest.mark.parametrize("failing, stops", [(23, False), (24, True)])
def test_check_rounds_of_a_point(threshold, monkeypatch, failing, stops):
    verdicts = ["fails"] * failing + [""]
    checked = []

    def check_point(cell, corner, netlist, folder, point, value, delays, outcome, name):
        checked.append(value)
        return verdicts[len(checked) - 1]

    monkeypatch.setattr(constraints, "check_point", check_point)
    point = constraints.points(setup_table())[0]
    threshold[point] = 37
    if stops:
        with pytest.raises(constraints.ConstraintError, match="after 24 rounds"):
            constraints.search_point(CELL, TYPICAL, "net", "folder", point, None, {}, constraints.Outcome())
        assert len(checked) == 24
    else:
        value = constraints.search_point(CELL, TYPICAL, "net", "folder", point, None, {}, constraints.Outcome())
        assert len(checked) == 24 and value == checked[-1] > 37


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


@pytest.mark.parametrize("full, first", [
    (False, "/* written by make liberty, with the constraints of lib/ each confirmed by its check deck */"),
    (True, "/* written by make characterise, with each constraint of lib/ that did not bracket searched again */")])
def test_first_line_names_the_mode(full, first):
    command = "make characterise" if full else "make liberty"
    arguments = argparse.Namespace(command=command, committed="lib", full=full)
    text = liberty.write(TYPICAL, [(CELL, figures())], characterise.generator(arguments))
    assert text.splitlines()[0] == first


def test_garbled_liberty():
    text = liberty.write(TYPICAL, [(CELL, figures())], "make characterise").replace('"-0.02, -0.01, 0', '"-0.02, x, 0', 1)
    with pytest.raises(liberty.LibertyError, match="could not convert"):
        liberty.constraint_values(liberty.parse(text), CELL, "at_dffr_1")


def test_truncated_liberty():
    text = liberty.write(TYPICAL, [(CELL, figures())], "make characterise")
    with pytest.raises(liberty.LibertyError, match="ends early"):
        liberty.parse(text[: len(text) // 2])


def test_window_delays_read_back():
    found = figures()
    found.clock[("delay", "rise")] = [[0.1 + 0.01 * row] * 7 for row in range(7)]
    found.control[("delay", "fall")] = [[0.3 + 0.02 * row] * 7 for row in range(7)]
    library = liberty.parse(liberty.write(TYPICAL, [(CELL, found)], "make characterise"))
    delays = liberty.window_delays(library, CELL, "at_dffr_1")
    assert delays[("clock", "rise")][6][0] == pytest.approx(0.16)
    assert delays[("control", "fall")][3][0] == pytest.approx(0.36)
    assert set(delays) == {("clock", "rise"), ("clock", "fall"), ("control", "fall")}


def test_window_delays_without_the_control_arc():
    text = liberty.write(TYPICAL, [(CELL, figures())], "make characterise")
    text = text.replace('related_pin : "RESET_B";', 'related_pin : "SET_B";')
    with pytest.raises(liberty.LibertyError, match="no RESET_B cell_fall"):
        liberty.window_delays(liberty.parse(text), CELL, "at_dffr_1")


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
    row = arcs.row_sides(copies, "fall")[0.0186]
    assert row.side == (high if second > first else low)
    assert row.delay == max(first, second)


@pytest.mark.parametrize("share, near", [(1 - arcs.CLOSE + 0.001, True), (1 - arcs.CLOSE - 0.001, False)])
def test_near_side_just_past_the_limit(share, near):
    copies, low, high = side_copies(0.4, 0.4 * share)
    assert arcs.row_sides(copies, "fall")[0.0186] == arcs.Row(low, (high,) if near else (), 0.4)


@pytest.mark.parametrize("own, other", [(1.10, 1.12), (1.12, 1.10)])
def test_near_side_slower_at_the_largest_load(own, other):
    copies, low, high = side_copies(0.4, 0.38)
    heaviest = corners.LOADS[-1]
    copies[(low, 0.0186, heaviest)] = {("delay", "fall"): own}
    copies[(high, 0.0186, heaviest)] = {("delay", "fall"): other}
    rows = arcs.row_sides({key: value for key, value in copies.items() if key[2] == 0.001}, "fall")
    assert arcs.slower_rows(copies, rows, "fall") == ({0.0186: [high]} if other > own else {})


def test_control_table_takes_the_slower_side_at_each_point():
    low, high = (("CLK", 0), ("D", 0)), (("CLK", 1), ("D", 0))
    copies = {}
    for index, (slew, load) in enumerate(itertools.product(corners.SLEWS, corners.LOADS)):
        copies[(low, slew, load)] = {("delay", "fall"): 1.0 + index}
        if index % 2:
            copies[(high, slew, load)] = {("delay", "fall"): 1.5 + index}
    rows = arcs.control_tables(CELL, copies, "fall")[("delay", "fall")]
    flat = [value for row in rows for value in row]
    assert flat == [1.0 + index + (0.5 if index % 2 else 0) for index in range(49)]


def test_control_table_with_a_point_missing():
    copies = {((("CLK", 0), ("D", 0)), 0.0186, 0.001): {("delay", "fall"): 1.0}}
    with pytest.raises(arcs.ArcError, match="no copy gave the point"):
        arcs.control_tables(CELL, copies, "fall")


def test_side_states_of_a_reset_flop():
    assert len(arcs.side_states(CELL)) == 4


def test_check_takes_the_allowances(monkeypatch):
    seen = []

    def simulate(cell, corner, netlist, folder, name, plans, delays, paired=False):
        seen.append((paired, sorted(plan.offset for plan in plans)))
        return [True] * len(plans)

    monkeypatch.setattr(constraints, "simulate", simulate)
    point = constraints.points(setup_table())[0]
    constraints.check_point(CELL, TYPICAL, "net", "folder", point, 37, {}, constraints.Outcome())
    assert seen == [(True, [36, 37])]


def pair_values(committed_ps, tighter_ps, tighter_end=1.2):
    """q_delay of the committed copy (index 0) and the tighter one (index 1), in ps."""
    return {"q_end_0": 1.2, "q_end_1": tighter_end,
            "q_delay_0": None if committed_ps is None else committed_ps * 1e-12,
            "q_delay_1": None if tighter_ps is None else tighter_ps * 1e-12}


@pytest.mark.parametrize("step, allowance", [
    (2.0, constraints.NOISE),                                   # steep: the fixed allowance
    (0.05, 0.05e-3),                                            # flat: the pair's own step
    (constraints.NOISE * 1e3 - 0.001, constraints.NOISE - 1e-6),
    (constraints.NOISE * 1e3 + 0.001, constraints.NOISE),
    (-0.02, 0.0),                                               # the tighter copy crossed first
])
def test_allowance_follows_the_pair_step(step, allowance):
    plans = [setup_plan(865), setup_plan(864)]
    found = constraints.allowances(TYPICAL, plans, pair_values(460.0, 460.0 + step))
    assert found == pytest.approx([allowance, -allowance])


def test_allowance_in_either_order():
    plans = [setup_plan(864), setup_plan(865)]
    values = {"q_end_0": 1.2, "q_end_1": 1.2, "q_delay_0": 460.05e-12, "q_delay_1": 460.0e-12}
    assert constraints.allowances(TYPICAL, plans, values) == pytest.approx([-0.05e-3, 0.05e-3])


@pytest.mark.parametrize("values", [pair_values(460.0, None), pair_values(460.0, 460.05, tighter_end=0.0)])
def test_allowance_without_a_step(values):
    plans = [setup_plan(865), setup_plan(864)]
    assert constraints.allowances(TYPICAL, plans, values) == [constraints.NOISE, -constraints.NOISE]


def test_each_point_has_a_check_deck_of_its_own(monkeypatch):
    names = []

    def simulate(cell, corner, netlist, folder, name, plans, delays, paired=False):
        names.append((name, {plan.point for plan in plans}))
        return [plan.offset >= 37 for plan in plans]

    monkeypatch.setattr(constraints, "simulate", simulate)
    table = setup_table()
    constraints.confirm(CELL, TYPICAL, "net", "folder", table, {point: 37 for point in constraints.points(table)}, {})
    assert len(names) == 9 and all(len(points) == 1 for _, points in names)
    assert "setup_rising_D_rise/2.5074ns_0.3ns/check" in {name for name, _ in names}


# AREA

def test_area_from_the_lef():
    from atchain.characterise.__main__ import area
    from conftest import ROOT
    assert area(ROOT / "lef" / "at_dffr_1.lef", "at_dffr_1") == pytest.approx(9.12 * 3.78)  # 19 sites
    with pytest.raises(KeyError, match="holds no macro at_dffr_9"):
        area(ROOT / "lef" / "at_dffr_1.lef", "at_dffr_9")


# VARIANTS THAT CANNOT SET A PULSE WIDTH

@pytest.mark.parametrize("first, second", [((100, 200), (20, 90)), ((20, 90), (100, 200))])
def test_dominated_variant_ends_its_search(first, second):
    ranges = {"one": first, "two": second}
    known = {}
    constraints.dominated(ranges, {"one": False, "two": False}, known)
    lower = "two" if first[0] == 100 else "one"
    assert known == {lower: 90}


@pytest.mark.parametrize("high, ends", [(101, True), (102, False)])
def test_dominated_just_past_the_bound(high, ends):
    known = {}
    constraints.dominated({"one": (100, 200), "two": (20, high)}, {"one": False, "two": False}, known)
    assert known == ({"two": high} if ends else {})


def test_dominated_by_a_found_value():
    known = {"one": 150}
    constraints.dominated({"one": (149, 150), "two": (20, 150)}, {"one": False, "two": False}, known)
    assert known == {"one": 150, "two": 150}


def test_untried_range_is_never_dominated():
    known = {}
    constraints.dominated({"one": (100, 200), "two": (20, 90)}, {"one": False, "two": True}, known)
    assert known == {}


def test_pulse_width_search_takes_the_worst_variant(threshold, monkeypatch):
    table = constraints.Table("min_pulse_width", "RESET_B", "fall", "control")
    point = constraints.points(table)[0]
    limits = {variant: 300 + 17 * index for index, variant in enumerate(constraints.variants(CELL, table))}

    def simulate(cell, corner, netlist, folder, name, plans, delays, paired=False):
        return [plan.offset >= limits[plan.variant] for plan in plans]

    monkeypatch.setattr(constraints, "simulate", simulate)
    outcome = constraints.search(CELL, TYPICAL, "net", "folder", table, {}, {})
    assert outcome.values[point] == max(limits.values())
    assert [outcome.values[other] for other in constraints.points(table)[1:]] == [501, 4180]


# PULSE-WIDTH TABLES

def pulse_table(name="min_pulse_width_CLK_rise"):
    return next(table for table in constraints.tables(CELL) if table.name == name)


@pytest.mark.parametrize("name", ["min_pulse_width_CLK_rise", "min_pulse_width_CLK_fall",
                                  "min_pulse_width_RESET_B_fall"])
def test_pulse_width_points_and_their_floors(name):
    found = constraints.points(pulse_table(name))
    assert [(point.slew, point.related) for point in found] == [(slew, slew) for slew in corners.CONSTRAINT_SLEWS]
    assert [constraints.smallest(point) for point in found] == [32, 501, 4180]


@pytest.mark.parametrize("under, stale", [(0, False), (1, True)])
def test_pulse_width_at_its_floor_and_one_ps_under(threshold, under, stale):
    table = pulse_table()
    values = {point: constraints.smallest(point) for point in constraints.points(table)}
    threshold.update({point: 0 for point in values})
    last = constraints.points(table)[-1]
    values[last] -= under
    if stale:
        with pytest.raises(constraints.StaleError) as caught:
            constraints.confirm(CELL, TYPICAL, "net", "folder", table, values, {})
        assert caught.value.lines == ["at_dffr_1 min_pulse_width_CLK_rise at CLK slew 2.5074 ns at typ_1p20V_25C: "
                                      "4.179 ns is under the least pulse of its edges, 4.180 ns"]
    else:
        outcome = constraints.confirm(CELL, TYPICAL, "net", "folder", table, values, {})
        assert outcome.copies == 6 and outcome.runs == 3     # no tighter copy at a floor


@pytest.mark.parametrize("limit, words", [(502, "passes 1 ps tighter"), (504, "fails")])
def test_stale_line_names_a_pulse_width_point_at_its_slew(threshold, limit, words):
    table = pulse_table("min_pulse_width_RESET_B_fall")
    values = {point: constraints.smallest(point) for point in constraints.points(table)}
    threshold.update({point: 0 for point in values})
    middle = constraints.points(table)[1]
    values[middle], threshold[middle] = 503, limit
    with pytest.raises(constraints.StaleError) as caught:
        constraints.confirm(CELL, TYPICAL, "net", "folder", table, values, {})
    assert caught.value.lines == [f"at_dffr_1 min_pulse_width_RESET_B_fall at RESET_B slew 0.3 ns at typ_1p20V_25C: "
                                  f"0.503 ns {words}"]


def test_pulse_width_search_never_goes_under_a_floor(threshold, monkeypatch):
    checked = []

    def check_point(cell, corner, netlist, folder, point, value, delays, outcome, name):
        checked.append(value)
        return "loose"

    monkeypatch.setattr(constraints, "check_point", check_point)
    point = constraints.points(pulse_table())[1]
    threshold[point] = 510
    with pytest.raises(constraints.ConstraintError, match="after 24 rounds"):
        constraints.search_point(CELL, TYPICAL, "net", "folder", point, None, {}, constraints.Outcome())
    assert checked[0] == 510 and min(checked) == checked[-1] == 501


def pulse_figures():
    found = figures()
    for table in constraints.tables(CELL):
        if table.pulse:
            for point, value in zip(constraints.points(table), (173, 501, 4180)):
                found.constraints[point] = value
    return found


def test_liberty_pulse_width_table_text():
    text = liberty.write(TYPICAL, [(CELL, pulse_figures())], "make characterise")
    assert ("  lu_table_template (width_3) {\n"
            "    variable_1 : constrained_pin_transition;\n"
            '    index_1 ("0.0186, 0.3, 2.5074");\n'
            "  }\n") in text
    assert ("        timing_type : min_pulse_width;\n"
            "        rise_constraint (width_3) {\n"
            "          values ( \\\n"
            '            "0.173, 0.501, 4.18" \\\n'
            "          );\n"
            "        }\n") in text
    assert "(scalar)" not in text


def test_specify_takes_the_pulse_width_at_the_first_slew():
    library = liberty.parse(liberty.write(TYPICAL, [(CELL, pulse_figures())], "make characterise"))
    text = verilog.model(CELL, verilog.timing(library, CELL))
    for edge in ("posedge CLK", "negedge CLK", "negedge RESET_B"):
        assert f"$width({edge}, 0.173);" in text


def test_liberty_pulse_width_table_read_back():
    found = pulse_figures()
    library = liberty.parse(liberty.write(TYPICAL, [(CELL, found)], "make characterise"))
    values = liberty.constraint_values(library, CELL, "at_dffr_1")
    assert values == found.constraints
    assert [values[point] for point in constraints.points(pulse_table())] == [173, 501, 4180]


@pytest.mark.parametrize("garbled, words", [
    ('"0.173, x, 4.18"', "could not convert"),
    ('"0.173, 0.501"', "min_pulse_width_CLK_rise: rows of 2 values, not 1 of 3"),
    ('"0.173", "0.501", "4.18"', "min_pulse_width_CLK_rise: rows of 1, 1, 1 values, not 1 of 3"),
])
def test_garbled_pulse_width_table(garbled, words):
    text = liberty.write(TYPICAL, [(CELL, pulse_figures())], "make characterise")
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.constraint_values(liberty.parse(text.replace('"0.173, 0.501, 4.18"', garbled, 1)), CELL, "at_dffr_1")


def test_pulse_width_table_of_another_template():
    text = liberty.write(TYPICAL, [(CELL, pulse_figures())], "make characterise")
    text = text.replace("rise_constraint (width_3)", "rise_constraint (constraint_3x3)")
    with pytest.raises(liberty.LibertyError, match="min_pulse_width_CLK_rise: a table of template constraint_3x3"):
        liberty.constraint_values(liberty.parse(text), CELL, "at_dffr_1")


def without_clock_widths(text):
    start = text.index("        timing_type : min_pulse_width;")
    start = text.rindex("      timing () {", 0, start)
    return text[:start] + text[text.index("      internal_power", start):]


@pytest.mark.parametrize("form", ["missing", "scalar"])
def test_missing_pulse_width_table_is_named_by_the_check(tmp_path, threshold, form):
    text = liberty.write(TYPICAL, [(CELL, pulse_figures())], "make characterise")
    if form == "missing":
        text = without_clock_widths(text)
    else:
        text = text.replace('rise_constraint (width_3) {\n          values ( \\\n            "0.173, 0.501, 4.18" \\\n'
                            '          );', 'rise_constraint (scalar) {\n          values ("0.173");')
    (tmp_path / f"atchain_{TYPICAL.name}.lib").write_text(text)
    committed = liberty.committed_values(tmp_path, TYPICAL, CELL)
    gone = [point for point in constraints.points(pulse_table()) if point not in committed]
    assert len(gone) == 3
    with pytest.raises(constraints.StaleError) as caught:
        constraints.characterise(CELL, TYPICAL, "net", "folder", committed, {}, full=False)
    named = [line for line in caught.value.lines if "min_pulse_width_CLK_rise" in line]
    assert named == [f"{point.label(CELL)} at typ_1p20V_25C: no committed value" for point in gone]
