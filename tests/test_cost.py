import re

import pytest

from atchain import cells
from atchain.characterise import bench, constraints, cost, ngspice
from conftest import CASES, ROOT

CELL = cells.cell("at_dffr_1")
LOG = (CASES / "characterise" / "measures.txt").read_text()
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


def deck_text(copies):
    lines = ["* at_dffr_1 stand-in deck", ".temp 25", "* x9 is a comment, not a copy"]
    for index in range(copies):
        lines += [f"x{index} clk_{index} d_{index} reset_b_{index} q_{index} vdd_{index} 0 at_dffr_1",
                  f"vvdd_{index} vdd_{index} 0 1.2"]
    return "\n".join(lines + [".tran 10p 5n", ".end", ""])


def run_folder(path, copies, seconds):
    path.mkdir(parents=True)
    (path / "deck.sp").write_text(deck_text(copies))
    (path / "deck.log").write_text(f"{LOG}\n{ngspice.CPU_LINE} {seconds:.3f}\n")
    return path


@pytest.fixture
def work(tmp_path):
    """Two corners of one cell, with a clock deck and a constraint table of two decks in each."""
    root = tmp_path / "characterise"
    cell = root / "at_dffr_1"
    run_folder(cell / TYPICAL / "clk_q", 2, 1.5)
    run_folder(cell / TYPICAL / "setup_rising_D_rise" / "check", 3, 0.25)
    run_folder(cell / TYPICAL / "setup_rising_D_rise" / "search0", 1, 0.5)
    run_folder(cell / SLOW / "clk_q", 2, 2.0)
    run_folder(cell / SLOW / "setup_rising_D_rise" / "check", 4, 0.75)
    return root


# SUMMARY OF THE RUN FOLDERS

def test_summary_adds_up_over_corners_and_decks(work):
    found = cost.summary(work)
    assert set(found) == {("at_dffr_1", TYPICAL), ("at_dffr_1", SLOW)}
    typical = found[("at_dffr_1", TYPICAL)]
    assert typical["clk_q"] == cost.Tally(1.5, 1, 2)
    assert typical["setup_rising_D_rise"] == cost.Tally(0.75, 2, 4)
    assert cost.total(typical.values()) == cost.Tally(2.25, 3, 6)
    assert cost.total(found[("at_dffr_1", SLOW)].values()) == cost.Tally(2.75, 2, 6)
    every = cost.total(tally for kinds in found.values() for tally in kinds.values())
    assert every == cost.Tally(5.0, 5, 12)


def test_summary_of_one_corner_folder(work):
    found = cost.summary(work / "at_dffr_1" / SLOW)
    assert set(found) == {("at_dffr_1", SLOW)}
    assert found[("at_dffr_1", SLOW)]["setup_rising_D_rise"] == cost.Tally(0.75, 1, 4)


def test_summary_command(work, capsys):
    assert cost.main(["summary", str(work)]) == 0
    printed = capsys.readouterr().out
    assert f"at_dffr_1 at {TYPICAL}" in printed and f"at_dffr_1 at {SLOW}" in printed
    assert "total: 5 ngspice processes, 12 copies, 5.00 CPU-seconds" in printed


def test_missing_log(work):
    folder = work / "at_dffr_1" / SLOW / "clk_q"
    (folder / "deck.log").unlink()
    with pytest.raises(cost.CostError, match=re.escape(f"{folder}: no deck.log")):
        cost.summary(work)


def test_log_without_cpu_line(work):
    folder = work / "at_dffr_1" / TYPICAL / "clk_q"
    (folder / "deck.log").write_text(LOG)
    with pytest.raises(cost.CostError, match=re.escape(f"{folder}: deck.log has no CPU time line")):
        cost.summary(work)


@pytest.mark.parametrize("value", ["1.2.3", "", "abc", "-1.0", "1.5 s"])
def test_garbled_cpu_line(work, value):
    folder = work / "at_dffr_1" / TYPICAL / "setup_rising_D_rise" / "check"
    (folder / "deck.log").write_text(f"{LOG}\n{ngspice.CPU_LINE} {value}\n")
    with pytest.raises(cost.CostError, match=re.escape(f"{folder}: deck.log reads")):
        cost.summary(work)


def test_two_cpu_lines(work):
    folder = work / "at_dffr_1" / SLOW / "clk_q"
    with open(folder / "deck.log", "a") as log:
        log.write(f"{ngspice.CPU_LINE} 0.500\n")
    with pytest.raises(cost.CostError, match=re.escape(f"{folder}: deck.log has 2 CPU time lines")):
        cost.summary(work)


def test_every_bad_folder_is_named(work):
    first = work / "at_dffr_1" / TYPICAL / "clk_q"
    second = work / "at_dffr_1" / SLOW / "clk_q"
    (first / "deck.log").unlink()
    (second / "deck.log").unlink()
    with pytest.raises(cost.CostError) as caught:
        cost.summary(work)
    assert f"{first}: no deck.log" in str(caught.value) and f"{second}: no deck.log" in str(caught.value)


def test_empty_folder(tmp_path, capsys):
    (tmp_path / "characterise" / "at_dffr_1").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="no run folders"):
        cost.summary(tmp_path / "characterise")
    assert cost.main(["summary", str(tmp_path / "characterise")]) == 1
    printed = capsys.readouterr().out
    assert "no run folders" in printed and "total" not in printed


def test_missing_folder(tmp_path):
    with pytest.raises(cost.CostError, match="no such folder"):
        cost.summary(tmp_path / "nothing")


def test_run_folder_outside_a_corner(tmp_path):
    folder = run_folder(tmp_path / "characterise" / "at_dffr_1" / "clk_q", 2, 1.5)
    with pytest.raises(cost.CostError, match=re.escape(f"{folder}: no corner folder")):
        cost.summary(tmp_path / "characterise")


def test_run_folder_directly_in_a_corner(tmp_path):
    folder = run_folder(tmp_path / "at_dffr_1" / TYPICAL, 2, 1.5)
    with pytest.raises(cost.CostError, match="has no deck kind"):
        cost.summary(folder)


# CPU LINE OF A REAL RUN

def test_cpu_line_of_a_run(tmp_path):
    folder = tmp_path / "run"
    values = ngspice.run((CASES / "characterise" / "rc.sp").read_text(), folder, ["out_end"])
    assert values["out_end"] == pytest.approx(1.0, abs=0.02)
    text = (folder / "deck.log").read_text()
    assert text.splitlines()[-1].startswith(ngspice.CPU_LINE)
    assert 0 <= cost.cpu_seconds(folder) < 1
    with pytest.raises(ngspice.SimulationError, match="no measure cpu"):
        ngspice.measures(text, ["cpu"])


def test_cpu_line_after_a_crash(tmp_path, crashing_ngspice):
    with pytest.raises(ngspice.SimulationError, match="exited with -11"):
        ngspice.run("* deck\n.end\n", tmp_path / "run", [])
    assert cost.cpu_seconds(tmp_path / "run") >= 0


# COST OF ONE COPY, WITH NO NGSPICE RUN

class Simulated(Exception):
    pass


@pytest.fixture
def no_simulation(monkeypatch):
    def execute(run, cell, corner, netlist, folder):
        raise Simulated(run.name)

    monkeypatch.setattr(bench, "execute", execute)


@pytest.mark.parametrize("table", [table.name for table in constraints.tables(CELL) if table.pulse])
def test_copy_cost_takes_a_pulse_width_table(no_simulation, table):
    with pytest.raises(Simulated, match=f"{table}_pair"):
        cost.main(["at_dffr_1", "--table", table, "--committed", str(ROOT / "lib")])


def test_copy_cost_of_a_table_the_liberty_lacks(no_simulation, tmp_path, capsys):
    text = (ROOT / "lib" / f"atchain_{TYPICAL}.lib").read_text()
    start = text.index("rise_constraint (width_3)")
    (tmp_path / f"atchain_{TYPICAL}.lib").write_text(text[:start] + text[text.index("}", start) + 1:])
    assert cost.main(["at_dffr_1", "--table", "min_pulse_width_CLK_rise", "--committed", str(tmp_path)]) == 1
    assert "holds no min_pulse_width_CLK_rise of at_dffr_1" in capsys.readouterr().out


def test_copy_cost_takes_a_nine_point_table(no_simulation):
    with pytest.raises(Simulated, match="hold_rising_D_fall_pair"):
        cost.main(["at_dffr_1", "--table", "hold_rising_D_fall", "--committed", str(ROOT / "lib")])


def test_copy_cost_refuses_an_unknown_table(no_simulation, capsys):
    assert cost.main(["at_dffr_1", "--table", "setup_rising_Q_rise"]) == 1
    assert "has no table setup_rising_Q_rise" in capsys.readouterr().out


def test_copy_cost_without_a_committed_liberty(no_simulation, tmp_path, capsys):
    assert cost.main(["at_dffr_1", "--committed", str(tmp_path)]) == 1
    assert "no committed Liberty" in capsys.readouterr().out
