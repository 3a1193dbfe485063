import dataclasses
import os
import re
import shutil

import pytest

from atchain import cells, compare, period
from atchain.characterise import corners, ngspice
from conftest import CASES

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
STUBS = str(CASES / "compare" / "{cell}.spice")
LOG = (CASES / "period" / "loop.txt").read_text()
SHORT = (CASES / "period" / "short.txt").read_text()
SAMPLED = [name for pair in period.sample_names("p0") for name in pair]
MEASURED = ngspice.measures(LOG, SAMPLED + ["supply_p0"])


def threshold(least, tried=None):
    """A stand-in for the simulator: a loop passes from least ps upwards."""
    def simulate(number, periods):
        if tried is not None:
            tried.append((number, periods))
        return {value: value >= least for value in periods}
    return simulate


def fake_ngspice(tmp_path, monkeypatch, log=LOG, short=SHORT, ours=458, kit=336):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "period" / "ngspice.sh", folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for name, text in (("PERIOD_LOG", log), ("PERIOD_SHORT", short)):
        (tmp_path / f"{name}.txt").write_text(text)
        monkeypatch.setenv(name, str(tmp_path / f"{name}.txt"))
    monkeypatch.setenv("PERIOD_OURS", str(ours))
    monkeypatch.setenv("PERIOD_KIT", str(kit))


def run(tmp_path, *extra):
    return period.main(["at_dffr_1", "--netlist", STUBS, "--out", str(tmp_path / "out"),
                        "--corners", "typ_1p20V_25C", "--command", "make period", *extra])


# SEARCH WITH A STAND-IN SIMULATOR

@pytest.mark.parametrize("loops", [1, 3])
@pytest.mark.parametrize("least, found", [(458, 458), (457, 458), (1000, 1000), (1002, 1002), (998, 998),
                                          (102, 102), (2000, 2000)])
def test_least_period_passes_and_2_ps_less_fails(loops, least, found):
    tried = []
    assert period.search(threshold(least, tried), loops=loops) == found
    simulated = [value for _, periods in tried for value in periods]
    assert found in simulated and found - 2 in simulated
    assert tried[0] == (1, [1000])


@pytest.mark.parametrize("loops", [1, 3])
def test_every_pass_point_closes_within_its_rounds(loops):
    limit = period.rounds(loops=loops)
    for least in range(period.LOWEST + period.GRID, period.HIGHEST + 1, period.GRID):
        tried = []
        assert period.search(threshold(least, tried), loops=loops) == least
        assert len(tried) <= limit
        assert all(len(periods) <= loops for _, periods in tried)


def rounds_taken(least):
    tried = []
    period.search(threshold(least, tried))
    return len(tried)


def test_search_that_needs_one_round_more_than_it_may_take(monkeypatch):
    limit = period.rounds()
    least = next(value for value in range(period.LOWEST + period.GRID, period.HIGHEST + 1, period.GRID)
                 if rounds_taken(value) == limit)
    monkeypatch.setattr(period, "rounds", lambda *arguments: limit - 1)
    with pytest.raises(period.PeriodError, match=f"did not close in {limit - 1} rounds"):
        period.search(threshold(least))


def test_range_in_which_nothing_passes():
    with pytest.raises(period.PeriodError, match="no period in the range passes: the loop fails at 2000 ps"):
        period.search(threshold(2002))


def test_range_in_which_everything_passes():
    with pytest.raises(period.PeriodError, match="passes at 100 ps"):
        period.search(threshold(100))


def test_a_pass_below_a_failure_is_not_taken():
    # With three loops a round, 1250 ps passes in the round in which 1500 ps fails.
    def simulate(number, periods):
        return {value: value >= 1600 or 1100 <= value < 1300 for value in periods}
    assert period.search(simulate, loops=3) == 1600


@pytest.mark.parametrize("results", [{200: False, 300: True}, {300: True, 200: False}])
def test_bracket_in_either_order(results):
    assert period.bracket(results, 50, 1000) == (200, 300)


@pytest.mark.parametrize("results, expected", [({150: True, 200: False, 300: True}, (200, 300)),
                                               ({300: True, 200: False, 150: True}, (200, 300)),
                                               ({250: False, 200: False, 300: True}, (250, 300)),
                                               ({300: True, 400: True}, (50, 300)),
                                               ({}, (50, 1000))])
def test_bracket_takes_the_longest_failure(results, expected):
    assert period.bracket(results, 50, 1000) == expected


def test_round_without_a_result():
    with pytest.raises(period.PeriodError, match="round 1 gave no result at 1000 ps"):
        period.search(lambda number, periods: {})


@pytest.mark.parametrize("low, high", [(101, 2000), (100, 2001), (2000, 100), (100, 100)])
def test_range_off_the_grid_or_backwards(low, high):
    with pytest.raises(period.PeriodError, match="must run upwards"):
        period.search(threshold(500), low=low, high=high)


# COUNTING

def test_count_from_a_clear_and_from_a_preset():
    assert period.counted(0)[:6] == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0)]
    assert period.counted(1)[:6] == [(1, 1), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1)]
    assert len(period.counted(0)) == period.EDGES + 1 >= 9


def test_stored_loop_counts():
    assert period.miss(MEASURED, "p0", 0, 1.2) is None


def test_stored_loop_2_ps_short_of_its_least_period():
    values = ngspice.measures(SHORT, SAMPLED)
    assert period.miss(values, "p0", 0, 1.2) == "Q2 is 0.931 V at sample 6, where the count wants 1.200 V"


@pytest.mark.parametrize("stuck", [0.0, 1.2])
def test_loop_that_never_counts(stuck):
    values = MEASURED | {name: stuck for name in SAMPLED}
    assert period.miss(values, "p0", 0, 1.2) is not None


def test_second_copy_stuck():
    values = MEASURED | {name: 0.0 for name in SAMPLED if name.startswith("q2")}
    assert period.miss(values, "p0", 0, 1.2) == "Q2 is 0.000 V at sample 2, where the count wants 1.200 V"


def levels(states):
    values = {}
    for (first, second), (name_first, name_second) in zip(states, period.sample_names("p0")):
        values[name_first], values[name_second] = first * 1.2, second * 1.2
    return values


@pytest.mark.parametrize("states", [
    [(0, 0)] + period.counted(0)[:-1],                       # a cycle late
    period.counted(0)[1:] + [(1, 0)],                        # a cycle early
    [(second, first) for first, second in period.counted(0)],   # the copies' order swapped
    period.counted(0)[:5] + [(1, 0)] + period.counted(0)[5:-1],  # one sample repeated
    period.counted(1),                                        # counting from a preset
])
def test_loop_that_counts_wrongly(states):
    assert period.miss(levels(states), "p0", 0, 1.2) is not None


@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("past, passes", [(-0.001, True), (0.001, False)])
def test_q_just_past_its_share_of_the_swing(rail, past, passes):
    away = (period.SHARE + past) * 1.2
    states = period.counted(0)
    values = levels(states)
    edge = next(index for index, (first, _) in enumerate(states) if first == rail and index > 0)
    values[f"q1_p0_{edge}"] = rail * 1.2 + (away if rail == 0 else -away)
    assert (period.miss(values, "p0", 0, 1.2) is None) == passes


# ENERGY

def test_energy_of_the_stored_case():
    # The stored log's supply_p0 is -4.01716e-13 C over the 8 cycles of 1 ns from 0.5845 ns to 8.5845 ns.
    # At 1.2 V that is 4.82059e-13 J, or 60.26 fJ a cycle.
    assert MEASURED["supply_p0"] == pytest.approx(-4.01716e-13)
    assert period.loop_energy(MEASURED["supply_p0"], 1.2) == pytest.approx(60.257, abs=0.01)
    assert re.search(r"supply_p0\s+=\s+\S+ from=\s+5.84500e-10 to=\s+8.58450e-09", LOG)


def test_energy_that_is_not_positive(tmp_path, monkeypatch, capsys):
    backwards = LOG.replace("-4.01716e-13", "4.01716e-13")
    assert backwards != LOG
    fake_ngspice(tmp_path, monkeypatch, log=backwards)
    assert run(tmp_path) == 1
    assert "loop_energy is -60.2574 fJ" in capsys.readouterr().out


# RUNS THROUGH A STAND-IN NGSPICE

def test_table_through_the_search(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch)
    assert run(tmp_path) == 0
    assert "at_dffr_1 at typ_1p20V_25C, sg13g2_dfrbpq_1: 10 ngspice processes" in capsys.readouterr().out
    lines = (tmp_path / "out" / "at_dffr_1.tsv").read_text().splitlines()
    assert lines == ["# written by make period", "corner\tfigure\tours\tkit\tratio\tunit",
                     "typ_1p20V_25C\tleast_period\t458.0\t336.0\t1.363\tps",
                     "typ_1p20V_25C\tloop_energy\t60.26\t60.26\t1.000\tfJ"]


def test_figures_under_signoff(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, ours=750, kit=550)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("CORNER", "typ_1p20V_25C"), ("PROCESS", "tt"), ("VDD", "1.2"), ("TEMP", "25"),
                        ("NETLIST", STUBS.format(cell="at_dffr_1")), ("DIR", str(tmp_path / "run")),
                        ("HEADER", str(header))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert run(tmp_path, "--signoff") == 0
    out = capsys.readouterr().out
    assert out.splitlines()[:3] == ["least_period_ps = 750", "kit_least_period_ps = 550",
                                    "least_period_ratio = 1.36364"]
    assert "loop_energy_fj = 60.2574" in out and "loop_energy_ratio = 1" in out
    deck = (tmp_path / "run" / "sg13g2_dfrbpq_1" / "round1" / "deck.sp").read_text()
    assert f'.include "{header}"' in deck


def test_failed_measure(tmp_path, monkeypatch, capsys):
    failed = LOG.replace("q2_p0_4             =  1.537630e-05",
                         "Error: measure  q2_p0_4  find : out of interval\n"
                         " .meas tran q2_p0_4 find v(q2_p0) at=4.5845n failed!")
    assert failed != LOG
    fake_ngspice(tmp_path, monkeypatch, log=failed)
    assert run(tmp_path) == 1
    assert "measure q2_p0_4 failed" in capsys.readouterr().out


def test_garbled_log(tmp_path, monkeypatch, capsys):
    garbled = LOG.replace("6.536541e-06", "6.53#541e-06", 1)
    assert garbled != LOG
    fake_ngspice(tmp_path, monkeypatch, log=garbled)
    assert run(tmp_path) == 1
    assert "measure q1_p0_3 reads" in capsys.readouterr().out


def test_truncated_log(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log=LOG[:LOG.index("No. of Data Rows")])
    assert run(tmp_path) == 1
    assert "did not finish" in capsys.readouterr().out


def test_truncated_log_of_a_short_period(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, short=SHORT[:SHORT.index("q1_p0_5")])
    assert run(tmp_path) == 1
    assert "no measure q1_p0_5" in capsys.readouterr().out


def test_empty_log(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, log="")
    assert run(tmp_path) == 1
    assert "did not finish" in capsys.readouterr().out


def test_missing_log(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nrm -f deck.log\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert run(tmp_path) == 1
    assert "deck.log" in capsys.readouterr().out


def test_timestep_too_small_is_a_failed_run_not_a_failing_period(tmp_path, monkeypatch, capsys):
    stopped = SHORT[:SHORT.index("No. of Data Rows")] + "\ntran: timestep too small; time = 4.21e-09, timestep = 1.25e-22: trouble with node \"q1_p0\"\n"
    fake_ngspice(tmp_path, monkeypatch, short=stopped)
    assert run(tmp_path) == 1
    out = capsys.readouterr().out
    assert "round3/deck.log: tran: timestep too small" in out
    assert not (tmp_path / "out" / "at_dffr_1.tsv").exists()


def test_ngspice_crash(tmp_path, crashing_ngspice, capsys):
    assert run(tmp_path) == 1
    assert "exited with -11" in capsys.readouterr().out


def test_loop_that_does_not_count_at_the_energy_period(tmp_path, monkeypatch, capsys):
    late = LOG.replace("q2_p0_6             =  1.200000e+00", "q2_p0_6             =  9.314616e-01")
    assert late != LOG
    fake_ngspice(tmp_path, monkeypatch, log=late)
    assert run(tmp_path) == 1
    assert "does not count at 1000 ps, the period of its energy. Q2 is 0.931 V at sample 6" in capsys.readouterr().out


# INPUTS THAT MUST FAIL

def test_missing_kit_netlist(tmp_path, capsys):
    shutil.copy(CASES / "compare" / "at_dffr_1.spice", tmp_path)
    code = period.main(["at_dffr_1", "--netlist", str(tmp_path / "{cell}.spice"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "signoff extract signoff/atchain.toml sg13g2_dfrbpq_1" in capsys.readouterr().out


def test_missing_kit_netlist_under_signoff(tmp_path, capsys):
    code = period.main(["at_dffr_1", "--signoff", "--netlist", str(tmp_path / "{cell}.spice")])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().out


def test_missing_netlist_of_our_cell(tmp_path, capsys):
    shutil.copy(CASES / "compare" / "sg13g2_dfrbpq_1.spice", tmp_path)
    code = period.main(["at_dffr_1", "--netlist", str(tmp_path / "{cell}.spice"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().out


def test_nearest_cell_that_the_kit_lacks(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(cells.BY_NAME, "at_dffr_1", dataclasses.replace(CELL, nearest="nokit"))
    assert run(tmp_path) == 1
    assert "no cell nokit" in capsys.readouterr().out


def test_signoff_mode_without_its_variables(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert run(tmp_path, "--signoff") == 1
    assert "--signoff needs SIGNOFF_CORNER" in capsys.readouterr().out


def test_kit_library_without_the_inverter(tmp_path, monkeypatch):
    library = tmp_path / compare.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(period.PeriodError, match="holds no sg13g2_inv_1"):
        period.inverter()


@pytest.mark.parametrize("value, inside", [(64, True), (62, False)])
def test_period_just_past_a_flat_clock_phase(value, inside):
    # A clock phase must outlast the 31 ps ramp of an 18.6 ps slew.
    if inside:
        period.loop_lines("p0", value, CELL, 1.2)
    else:
        with pytest.raises(period.PeriodError, match="no flat part"):
            period.loop_lines("p0", value, CELL, 1.2)


# DECKS

def two_loops(name="sg13g2_dfrbpq_1", netlist=None):
    netlist = netlist or STUBS.format(cell=name)
    ports = compare.connections(CELL, compare.subckt_ports(netlist, name), name)
    loops = [("p0", 1000, True), ("p1", 100, False)]
    return period.deck(CELL, name, ports, compare.kit_header(TYPICAL), netlist, TYPICAL, loops)


def test_kit_ports_by_name_and_loops_apart():
    text, expected = two_loops()
    assert "x1 q clk d control vdd vss sg13g2_dfrbpq_1" in text
    assert "x1 y a vdd vss sg13g2_inv_1" in text
    assert len(re.findall(r"(?m)^\.subckt sg13g2_inv_1 Y A VDD VSS$", text)) == 1
    for label in ("p0", "p1"):
        lines = [line.split() for line in text.splitlines() if re.match(rf"[xv]\w+_{label} ", line)]
        assert len(lines) == 6
        for words in lines:
            nodes = words[1:-1] if words[0][0] == "x" else words[1:3]
            assert all(node == "0" or node.endswith(f"_{label}") for node in nodes), words
    assert expected.count("supply_p0") == 1 and "supply_p1" not in expected
    assert len(expected) == 2 * 2 * (period.EDGES + 1) + 1
    assert "tran 10p 8.5945n 0 10p" in text


# ONE REAL RUN
# The kit's schematic of sg13g2_dfrbpq_1 at the typical corner: a loop at 1 ns beside one at 100 ps in one
# deck, and the 1 ns loop alone, so the two can be held against each other.

@pytest.fixture(scope="module")
def real_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("period")
    library = (corners.kit_ngspice().parents[2] / compare.KIT_LIBRARY).read_text()
    netlist = folder / "sg13g2_dfrbpq_1.spice"
    netlist.write_text(re.search(r"(?ms)^\.subckt sg13g2_dfrbpq_1 .*?^\.ends", library)[0] + "\n")
    text, expected = two_loops(netlist=netlist)
    shared = ngspice.run(text, folder / "shared", expected)
    ports = compare.connections(CELL, compare.subckt_ports(netlist, "sg13g2_dfrbpq_1"), "sg13g2_dfrbpq_1")
    text, expected = period.deck(CELL, "sg13g2_dfrbpq_1", ports, compare.kit_header(TYPICAL), netlist, TYPICAL,
                                 [("p0", 1000, True)])
    alone = ngspice.run(text, folder / "alone", expected)
    return shared, alone


def test_real_loop_counts_at_1_ns_and_not_at_100_ps(real_runs):
    shared, alone = real_runs
    assert period.miss(shared, "p0", 0, 1.2) is None
    assert period.miss(alone, "p0", 0, 1.2) is None
    assert period.miss(shared, "p1", 0, 1.2) is not None


def test_real_loop_is_not_loaded_by_its_neighbour(real_runs):
    shared, alone = real_runs
    energy = period.loop_energy(shared["supply_p0"], 1.2)
    print(f"loop energy: {energy:.3f} fJ beside a 100 ps loop, {period.loop_energy(alone['supply_p0'], 1.2):.3f} fJ "
          f"alone")
    assert energy == pytest.approx(period.loop_energy(alone["supply_p0"], 1.2), rel=0.005)
    assert energy > 0
