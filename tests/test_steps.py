import importlib.util
import sys

import pytest

from atchain import cells
from atchain.characterise import corners

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("steps", ROOT / "doc" / "sizing" / "steps.py")
steps = importlib.util.module_from_spec(SPEC)
sys.modules["steps"] = steps
SPEC.loader.exec_module(steps)

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
NETLIST = ROOT / "spice" / "at_dffr_1.spice"


def values(**crossings):
    found = {f"{name}_{index}": None for name in ("clk", "mx", "q") for index in (1, 2)}
    found.update(crossings)
    found.setdefault("q_end", 1.2)
    return found


def test_low_pulse_is_timed_from_its_falling_edge():
    clock, data, _, (first, second) = steps.waves("low", 0.27, 1, 0.0186)
    assert [edge[2] for edge in clock.edges] == [1, 0, 1]
    assert clock.edges[1][0] == first and clock.edges[2][0] == pytest.approx(second)
    assert second - first == pytest.approx(0.27)
    assert data.level == 0 and data.final == 1


def test_high_pulse_is_timed_from_its_rising_edge():
    clock, data, _, (first, second) = steps.waves("high", 0.173, 0, 0.0186)
    assert [edge[2] for edge in clock.edges] == [1, 0, 1, 0]
    assert clock.edges[2][0] == first and clock.edges[3][0] == pytest.approx(second)
    assert data.level == 1 and data.final == 0


def test_deck_probes_each_inner_node_twice():
    text, expected, origin = steps.deck(CELL, NETLIST, TYPICAL, "low", 0.27, 1, ["mx", "m"], 0.0186)
    assert origin == steps.EDGE
    assert expected == ["clk_1", "clk_2", "mx_1", "mx_2", "m_1", "m_2", "q_1", "q_2"]
    assert ".meas tran mx_2 when v(x1.mx)=0.6 cross=2" in text
    assert ".meas tran q_1 when v(q)=0.6 cross=1" in text


def test_deck_refuses_a_garbled_node_name():
    with pytest.raises(steps.StepsError, match="not a node name"):
        steps.deck(CELL, NETLIST, TYPICAL, "low", 0.27, 1, ["m x"], 0.0186)


def test_table_gives_picoseconds_from_the_origin_and_a_dash_for_no_crossing():
    text = steps.table(values(clk_1=3.0e-9, clk_2=3.27e-9, mx_1=3.1743e-9, q_1=3.3974e-9), ["mx"], 3.0, 1.2, 1)
    assert "| clk | 0.0 ps | 270.0 ps |" in text
    assert "| mx | 174.3 ps | - |" in text
    assert "the stored value" in text.splitlines()[-1]


def test_table_says_when_q_lost_the_value():
    text = steps.table(values(q_end=0.5), ["mx"], 3.0, 1.2, 1)
    assert text.splitlines()[-1].endswith("not the stored value.")


def test_missing_netlist_fails(tmp_path, capsys):
    code = steps.main([str(tmp_path / "none.spice"), "--pulse", "low", "--width", "270", "--stored", "1",
                       "--nodes", "mx", "--out", str(tmp_path / "run")])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    code = steps.main([str(NETLIST), "--corner", "nokit", "--pulse", "low", "--width", "270", "--stored", "1",
                       "--nodes", "mx", "--out", str(tmp_path / "run")])
    assert code == 1
    assert "no corner nokit" in capsys.readouterr().err
