import dataclasses
import math
import os
import shutil

import pytest

from atchain import cells, sta
from conftest import CASES

CELL = cells.cell("at_dffr_1")
FLOP = (CASES / "sta" / "flop.lib").read_text()
KIT = (CASES / "sta" / "kit.lib").read_text()
ORIGIN, LOG = (CASES / "sta" / "search.txt").read_text().split("\n", 1)
SETUP_FIRST = "setup of the first flip-flop's D"

# VALUES OF THE STORED CASES, ns
CLK_TO_Q = 0.2113          # at the inverter's 2 fF, the first point of the load table
SLOPE = 2.0                # ns/pF, of that table
INVERTER = 0.0377
SETUP = 0.0851
HIGH, LOW = 0.1207, 0.1411
D_CAP = 0.0021             # pF
KIT_CLK_TO_Q, KIT_SETUP, KIT_LOW = 0.1502, 0.0613, 0.1311


def changed(text, *pairs):
    for old, new in pairs:
        assert old in text, f"the stored case lacks {old}"
        text = text.replace(old, new)
    return text


def pulses(text, high, low):
    """Both pulse widths of the flop case changed at once, so that they can trade places."""
    text = changed(text, (f'values ("{HIGH}")', 'values ("HIGH")'), (f'values ("{LOW}")', 'values ("LOW")'))
    return changed(text, ('values ("HIGH")', f'values ("{high}")'), ('values ("LOW")', f'values ("{low}")'))


def write(tmp_path, flop=FLOP, kit=KIT):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "flop.lib").write_text(flop)
    (tmp_path / "kit.lib").write_text(kit)
    return [tmp_path / "kit.lib", tmp_path / "flop.lib"]


def ours(tmp_path, flop=FLOP, kit=KIT, **search):
    return sta.least_period(CELL, CELL.name, write(tmp_path, flop, kit), tmp_path / "run", **search)


def main(tmp_path, *extra, flop=FLOP, kit=KIT):
    write(tmp_path, flop, kit)
    return sta.main(["at_dffr_1", "--liberty", str(tmp_path / "flop.lib"), "--kit-liberty", str(tmp_path / "kit.lib"),
                     "--corners", "typ_1p20V_25C", "--out", str(tmp_path / "out"), *extra])


def fake_sta(tmp_path, monkeypatch, log, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "sta" / "sta.sh", folder / "sta")
    (tmp_path / "fake.txt").write_text(log)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STA_LOG", str(tmp_path / "fake.txt"))
    monkeypatch.setenv("STA_EXIT", str(code))


# THE CHECK THAT SETS THE PERIOD

def test_hand_sum(tmp_path):
    """CLK to Q, the inverter and setup against the search, and twice the longer pulse in the pulse case."""
    assert f'values ("{CLK_TO_Q}, {CLK_TO_Q + SLOPE * 0.1:.4f}")' in FLOP
    assert f'values ("{INVERTER}")' in KIT and f'values ("{SETUP}")' in FLOP
    period, by = ours(tmp_path / "setup")
    assert abs(period - (CLK_TO_Q + INVERTER + SETUP) * 1000) <= 2
    assert by == SETUP_FIRST

    period, by = ours(tmp_path / "pulse", pulses(FLOP, 0.1893, 0.1746))
    assert abs(period - 2 * 0.1893 * 1000) <= 2
    assert by == "min_pulse_width CLK high"


@pytest.mark.parametrize("high, low, least, by", [
    (HIGH, LOW, 335, SETUP_FIRST),                          # setup 334.1 ps, low pulse longer
    (LOW, HIGH, 335, SETUP_FIRST),                          # setup 334.1 ps, high pulse longer
    (0.1893, 0.1746, 379, "min_pulse_width CLK high"),      # 378.6 ps against 349.2
    (0.1746, 0.1893, 379, "min_pulse_width CLK low"),
])
def test_greater_need_sets_the_period(tmp_path, high, low, least, by):
    assert ours(tmp_path, pulses(FLOP, high, low)) == (least, by)


@pytest.mark.parametrize("setup, low, by", [
    (0.0855, 0.1674, "min_pulse_width CLK low"),     # 334.5 and 334.8 ps, though setup misses by more at 334
    (0.0859, 0.1672, SETUP_FIRST),                   # 334.9 and 334.4 ps
])
def test_two_checks_fail_one_picosecond_shorter(tmp_path, setup, low, by):
    flop = changed(pulses(FLOP, HIGH, low), (f'values ("{SETUP}")', f'values ("{setup}")'))
    assert ours(tmp_path, flop) == (335, by)
    below = sta.parse((tmp_path / "run" / "sta.log").read_text(), "log")[334][1]
    assert {check.name for check in below if not check.met} == {SETUP_FIRST, "min_pulse_width CLK low"}


def test_second_flip_flop_sets_the_period(tmp_path):
    """A heavy D pin slows the first Q past the inverter path: 0.2113 + 0.1 + 0.0851 ns."""
    flop = changed(FLOP, (f"capacitance : {D_CAP};", "capacitance : 0.0521;"))
    assert ours(tmp_path, flop) == (397, "setup of the second flip-flop's D")


def test_min_period_attribute(tmp_path):
    flop = changed(FLOP, ("clock : true;", "clock : true;\n      min_period : 0.4512;"))
    assert ours(tmp_path, flop) == (452, "min_period CLK")


def test_kit_pulse_table_read_at_the_clock_transition(tmp_path):
    """263 ps from the low pulse at 18.6 ps. Read at a zero slew the table would give 235.5 ps, and setup 250."""
    assert abs((KIT_CLK_TO_Q + INVERTER + KIT_SETUP) * 1000 - 249.2) < 1e-6
    write(tmp_path)
    assert sta.least_period(CELL, "sg13g2_dfrbpq_1", [tmp_path / "kit.lib"], tmp_path / "run") == \
        (math.ceil(2 * KIT_LOW * 1000), "min_pulse_width CLK low")


def test_one_picosecond_shorter_fails(tmp_path):
    least, _ = ours(tmp_path / "search")
    assert ours(tmp_path / "pair", shortest=least - 1, longest=least) == (least, SETUP_FIRST)
    with pytest.raises(sta.StaError, match=f"no period up to {least - 1} ps passes: {SETUP_FIRST} fails by 0.1 ps"):
        ours(tmp_path / "below", shortest=least - 2, longest=least - 1)
    with pytest.raises(sta.StaError, match=f"every check holds at {least} ps"):
        ours(tmp_path / "above", shortest=least, longest=least + 1)


def test_table(tmp_path, capsys):
    assert main(tmp_path, "--command", "make sta") == 0
    lines = (tmp_path / "out" / "at_dffr_1.tsv").read_text().splitlines()
    assert lines[0] == "# written by make sta"
    assert lines[1].split("\t") == ["corner", "figure", "ours", "kit", "ratio", "unit", "ours_set_by", "kit_set_by"]
    assert lines[2].split("\t") == ["typ_1p20V_25C", "least_period_sta", "335.0", "263.0", "1.274", "ps",
                                    SETUP_FIRST, "min_pulse_width CLK low"]
    assert len(lines) == 3
    out = capsys.readouterr().out
    assert "at_dffr_1 at typ_1p20V_25C, at_dffr_1: 335 ps, set by setup" in out
    assert "at_dffr_1 at typ_1p20V_25C, sg13g2_dfrbpq_1: 263 ps, set by min_pulse_width CLK low" in out
    for name in ("at_dffr_1", "sg13g2_dfrbpq_1"):
        folder = tmp_path / "out" / "at_dffr_1" / "typ_1p20V_25C" / name
        assert {"loop.v", "loop.sdc", "loop.tcl", "sta.log"} <= {path.name for path in folder.iterdir()}


def test_stored_log(tmp_path, monkeypatch):
    assert ORIGIN.startswith("# written by sta")
    fake_sta(tmp_path, monkeypatch, LOG)
    assert ours(tmp_path, shortest=330, longest=340) == (335, SETUP_FIRST)


# INPUTS THAT MUST FAIL

def test_missing_liberty(tmp_path, capsys):
    write(tmp_path)
    assert sta.main(["at_dffr_1", "--liberty", str(tmp_path / "none_{corner}.lib"),
                     "--kit-liberty", str(tmp_path / "kit.lib"), "--out", str(tmp_path / "out")]) == 1
    assert "no Liberty" in capsys.readouterr().out
    assert not (tmp_path / "out" / "at_dffr_1.tsv").exists()


def test_missing_cell(tmp_path, capsys):
    assert main(tmp_path, flop=changed(FLOP, ("cell (at_dffr_1)", "cell (at_dffr_9)"))) == 1
    assert "flop.lib holds no cell at_dffr_1" in capsys.readouterr().out


def test_missing_inverter(tmp_path, capsys):
    assert main(tmp_path, kit=changed(KIT, ("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)"))) == 1
    assert "kit.lib holds no cell sg13g2_inv_1" in capsys.readouterr().out


def test_kit_cell_that_the_kit_lacks(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(cells.BY_NAME, "at_dffr_1", dataclasses.replace(CELL, nearest="nokit"))
    assert main(tmp_path) == 1
    assert "kit.lib holds no cell nokit" in capsys.readouterr().out


def test_no_kit_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(cells.BY_NAME, "at_dffr_1", dataclasses.replace(CELL, nearest=""))
    assert main(tmp_path) == 1
    assert "names no nearest kit cell" in capsys.readouterr().out


def test_missing_sta(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert main(tmp_path) == 1
    assert "no sta on PATH" in capsys.readouterr().out


def test_sta_error(tmp_path):
    with pytest.raises(sta.StaError, match="OpenSTA: Error: .*syntax error"):
        ours(tmp_path, changed(FLOP, ('values ("0.0851");', 'values ("0.0851";')))


def test_sta_warning(tmp_path):
    flop = changed(FLOP, ('related_pin : "CLK";\n        timing_type : hold_rising;', "timing_type : hold_rising;"))
    with pytest.raises(sta.StaError, match="OpenSTA: Warning .*missing related_pin"):
        ours(tmp_path, flop)


def test_missing_pulse_width(tmp_path):
    flop = changed(FLOP, (f'rise_constraint (scalar) {{\n          values ("{HIGH}");\n        }}\n', ""))
    with pytest.raises(sta.StaError, match="OpenSTA reports no min_pulse_width CLK high at 100000 ps"):
        ours(tmp_path, flop)


def test_hold_that_never_holds(tmp_path):
    flop = changed(FLOP, ('values ("0.0104");', 'values ("0.5");'))
    with pytest.raises(sta.StaError, match="no period up to 100000 ps passes: hold of the second flip-flop's D "
                                           "fails by 288.5 ps"):
        ours(tmp_path, flop)


def test_garbled_log(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, changed(LOG, ("0.211500    0.201100", "0.21#500    0.201100")))
    with pytest.raises(sta.StaError, match=r"line \d+ is not understood: second/D"):
        ours(tmp_path, shortest=330, longest=340)


def test_truncated_log(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, LOG[:LOG.index("checks at 334 ps")])
    with pytest.raises(sta.StaError, match="ends before the search did"):
        ours(tmp_path, shortest=330, longest=340)


def test_log_without_the_step_below(tmp_path, monkeypatch):
    start = LOG.index("checks at 334 ps")
    fake_sta(tmp_path, monkeypatch, LOG[:start] + LOG[LOG.index(sta.ENDED):])
    with pytest.raises(sta.StaError, match="no failing step at 334 ps"):
        ours(tmp_path, shortest=330, longest=340)


def test_verdict_against_its_checks(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, changed(LOG, ("checks at 335 ps: 1", "checks at 335 ps: 0")))
    with pytest.raises(sta.StaError, match="verdict at 335 ps disagrees"):
        ours(tmp_path, shortest=330, longest=340)


def test_failing_step_above_a_passing_one():
    steps = sta.parse(LOG, "log")
    steps[338] = steps[334]
    with pytest.raises(sta.StaError, match="a check fails at 338 ps but all hold at 335 ps"):
        sta.checked(steps, CELL, 330, 340, "log")


def test_sta_exit_code(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, LOG, code=3)
    with pytest.raises(sta.StaError, match="sta exited with 3"):
        ours(tmp_path, shortest=330, longest=340)
