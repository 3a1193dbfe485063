import dataclasses
import os
import re
import shutil

import pytest

from atchain import cells, compare
from atchain.characterise import arcs, bench, corners, liberty, ngspice, state
from conftest import CASES, ROOT
from test_crosscheck import first_value, group

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
STUBS = str(CASES / "compare" / "{cell}.spice")
LOG = (CASES / "compare" / "clock.txt").read_text()
MEASURED = ngspice.measures(LOG, compare.CLOCK_MEASURES)
RESET_LOG = (CASES / "compare" / "reset.txt").read_text()
RESET_MEASURED = ngspice.measures(RESET_LOG, compare.RESET_MEASURES)
NETLIST = ROOT / "build" / "extracted" / "at_dffr_1.spice"


def run(tmp_path, *extra):
    return compare.main(["at_dffr_1", "--netlist", STUBS, "--out", str(tmp_path / "out"),
                         "--corners", "typ_1p20V_25C", *extra])


def fake_ngspice(tmp_path, monkeypatch, script, log=None):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(script, folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    if log is not None:
        (tmp_path / "fake.log").write_text(log)
        monkeypatch.setenv("COMPARE_LOG", str(tmp_path / "fake.log"))


# INPUTS THAT MUST FAIL

def test_missing_kit_netlist(tmp_path, capsys):
    shutil.copy(CASES / "compare" / "at_dffr_1.spice", tmp_path)
    code = compare.main(["at_dffr_1", "--netlist", str(tmp_path / "{cell}.spice"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "signoff extract signoff/atchain.toml sg13g2_dfrbpq_1" in capsys.readouterr().out


def test_nearest_cell_that_the_kit_lacks():
    entry = dataclasses.replace(CELL, nearest="nokit")
    with pytest.raises(compare.CompareError, match="no cell nokit"):
        compare.netlists(entry, STUBS)


def test_failed_measure(tmp_path, monkeypatch, capsys):
    failed = LOG.replace("clk_q_rise          =  1.328424e-10 targ=  1.813284e-08 trig=  1.800000e-08",
                         "Error: measure  clk_q_rise  trig : out of interval\n"
                         " .meas tran clk_q_rise trig at=18n targ v(q_dq) val=0.6 rise=1 td=18n failed!")
    assert failed != LOG
    fake_ngspice(tmp_path, monkeypatch, CASES / "compare" / "ngspice.sh", failed)
    assert run(tmp_path) == 1
    assert "measure clk_q_rise failed" in capsys.readouterr().out


def logs_by_deck(tmp_path, monkeypatch, reset_log):
    """The stored clock log for the clock deck and reset_log for the reset deck."""
    folder = tmp_path / "logs"
    folder.mkdir()
    (folder / "clock.txt").write_text(LOG)
    (folder / "reset.txt").write_text(reset_log)
    fake_ngspice(tmp_path, monkeypatch, CASES / "compare" / "ngspice_by_deck.sh")
    monkeypatch.setenv("COMPARE_LOGS", str(folder))


def test_failed_reset_measure(tmp_path, monkeypatch, capsys):
    failed = RESET_LOG.replace("reset_q_clk_high    =  2.263650e-10 targ=  6.226365e-09 trig=  6.000000e-09",
                               "Error: measure  reset_q_clk_high  targ : out of interval\n"
                               " .meas tran reset_q_clk_high trig at=6n targ v(q_clk_high) val=0.6 fall=1 td=6n failed!")
    assert failed != RESET_LOG
    logs_by_deck(tmp_path, monkeypatch, failed)
    assert run(tmp_path) == 1
    assert "reset/deck.log: measure reset_q_clk_high failed" in capsys.readouterr().out


def test_missing_reset_measure(tmp_path, monkeypatch, capsys):
    lines = RESET_LOG.splitlines(keepends=True)
    missing = "".join(line for line in lines if not line.startswith("reset_q_clk_low "))
    assert len(missing) < len(RESET_LOG)
    logs_by_deck(tmp_path, monkeypatch, missing)
    assert run(tmp_path) == 1
    assert "reset/deck.log: no measure reset_q_clk_low" in capsys.readouterr().out


def test_garbled_reset_charge(tmp_path, monkeypatch, capsys):
    garbled = RESET_LOG.replace("6.88043e-15", "6.88#43e-15")
    assert garbled != RESET_LOG
    logs_by_deck(tmp_path, monkeypatch, garbled)
    assert run(tmp_path) == 1
    assert "measure reset_fall_charge reads" in capsys.readouterr().out


def test_garbled_log(tmp_path, monkeypatch, capsys):
    garbled = LOG.replace("-5.71085e-14", "-5.71#85e-14")
    assert garbled != LOG
    fake_ngspice(tmp_path, monkeypatch, CASES / "compare" / "ngspice.sh", garbled)
    assert run(tmp_path) == 1
    assert "measure supply_low reads" in capsys.readouterr().out


def test_truncated_log(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, CASES / "compare" / "ngspice.sh", LOG[:LOG.index("No. of Data Rows")])
    assert run(tmp_path) == 1
    assert "did not finish" in capsys.readouterr().out


def test_ngspice_crash(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, CASES / "characterise" / "crash.sh")
    assert run(tmp_path) == 1
    assert "exited with -11" in capsys.readouterr().out


def test_signoff_mode_without_its_variables(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert run(tmp_path, "--signoff") == 1
    assert "--signoff needs SIGNOFF_CORNER" in capsys.readouterr().out


@pytest.mark.parametrize("deck", [compare.stimulus, compare.reset_stimulus])
@pytest.mark.parametrize("slew, inside", [(0.3, True), (0.301, False), (0.001, True), (0.0, False), (-0.001, False)])
def test_slew_just_past_the_range(deck, slew, inside):
    if inside:
        deck(CELL, slew)
    else:
        with pytest.raises(compare.CompareError, match="outside the bench's range"):
            deck(CELL, slew)


# PORTS

def test_kit_ports_connected_by_name():
    ports = compare.subckt_ports(STUBS.format(cell="sg13g2_dfrbpq_1"), "sg13g2_dfrbpq_1")
    assert ports == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert compare.connections(CELL, ports, "sg13g2_dfrbpq_1") == ["q", "clk", "d", "control", "vdd", "vss"]


def test_kit_cell_without_our_control():
    with pytest.raises(compare.CompareError, match="no port RESET_B"):
        compare.connections(CELL, ["Q", "CLK", "D", "SET_B", "VDD", "VSS"], "other")


def test_kit_cell_with_a_port_we_lack():
    with pytest.raises(compare.CompareError, match="ports SCE"):
        compare.connections(CELL, ["Q", "CLK", "D", "RESET_B", "SCE", "VDD", "VSS"], "other")


# FIGURES

@pytest.mark.parametrize("ours, kit, expected", [(100.0, 200.0, 0.5), (200.0, 100.0, 2.0)])
def test_ratio_is_ours_over_the_kits(ours, kit, expected):
    rows = compare.compared({name: ours for name, _, _ in compare.FIGURES},
                            {name: kit for name, _, _ in compare.FIGURES})
    assert all(row == (ours, kit, pytest.approx(expected)) for row in rows.values())


@pytest.mark.parametrize("ours, kit", [(0.0, 1.0), (1.0, 0.0)])
def test_ratio_of_a_zero_figure(ours, kit):
    with pytest.raises(compare.CompareError, match="no ratio"):
        compare.ratio(ours, kit)


@pytest.mark.parametrize("low, high", [(-4e-14, -1.2e-13), (-1.2e-13, -4e-14)])
def test_energy_is_the_mean_of_q_low_and_q_high(low, high):
    figures = compare.clock_figures(MEASURED | {"supply_low": low, "supply_high": high}, 1.2, 0, "log")
    # Over 4 cycles at 1.2 V, 40 fC is 12 fJ a cycle and 120 fC is 36 fJ.
    assert figures["energy_q_low"] == pytest.approx(-low * 0.3e15)
    assert figures["energy_q_high"] == pytest.approx(-high * 0.3e15)
    assert figures["energy"] == pytest.approx(24.0)


@pytest.mark.parametrize("rise, fall", [(-2.4e-15, 3.6e-15), (-3.6e-15, 2.4e-15)])
def test_capacitance_is_the_greater_sense(rise, fall):
    assert compare.capacitance(rise, fall, 1.2) == pytest.approx(3.0)


def test_figures_of_the_stored_log():
    figures = compare.clock_figures(MEASURED, 1.2, 0, "log")
    assert figures["clk_q_rise"] == pytest.approx(132.8424)
    assert figures["clk_q_fall"] == pytest.approx(128.0327)
    assert figures["d_cap"] == pytest.approx(8.34027 / 1.2)


@pytest.mark.parametrize("measure, limit, words", [("q_low_most", compare.HELD, "held low"),
                                                    ("q_before_rise", arcs.SETTLED, "before Q rises")])
@pytest.mark.parametrize("past, passes", [(-0.001, True), (0.001, False)])
def test_q_level_just_past_its_limit(measure, limit, words, past, passes):
    values = MEASURED | {measure: (limit + past) * 1.2}
    if passes:
        compare.clock_figures(values, 1.2, 0, "log")
    else:
        with pytest.raises(compare.CompareError, match=words):
            compare.clock_figures(values, 1.2, 0, "log")


# RESET_B TO Q AND RESET_B CAPACITANCE

def test_reset_figures_of_the_stored_log():
    figures = compare.reset_figures(RESET_MEASURED, 1.2, 0, "log")
    assert figures["reset_q_clk_low"] == pytest.approx(203.6019)
    assert figures["reset_q_clk_high"] == pytest.approx(226.3650)
    assert figures["reset_q"] == pytest.approx(226.3650)
    assert figures["reset_cap"] == pytest.approx(6.88043 / 1.2)


@pytest.mark.parametrize("low, high", [(2.1e-10, 3.4e-10), (3.4e-10, 2.1e-10)])
def test_reset_q_is_the_greater_clock_level(low, high):
    figures = compare.reset_figures(RESET_MEASURED | {"reset_q_clk_low": low, "reset_q_clk_high": high},
                                    1.2, 0, "log")
    assert figures["reset_q"] == pytest.approx(340.0)
    assert (figures["reset_q_clk_low"], figures["reset_q_clk_high"]) == (pytest.approx(low * 1e12),
                                                                         pytest.approx(high * 1e12))


@pytest.mark.parametrize("rise, fall", [(-2.4e-15, 3.6e-15), (-3.6e-15, 2.4e-15)])
def test_reset_cap_is_the_greater_sense(rise, fall):
    values = RESET_MEASURED | {"reset_rise_charge": rise, "reset_fall_charge": fall}
    assert compare.reset_figures(values, 1.2, 0, "log")["reset_cap"] == pytest.approx(3.0)


@pytest.mark.parametrize("level", ["low", "high"])
def test_q_that_does_not_fall(level):
    values = RESET_MEASURED | {f"q_end_clk_{level}": 1.2}
    with pytest.raises(compare.CompareError, match=f"CLK held {level}, after the control is asserted"):
        compare.reset_figures(values, 1.2, 0, "log")


@pytest.mark.parametrize("measure, level, limit, words", [
    ("q_end_clk_high", 0, arcs.SETTLED, "CLK held high, after the control is asserted"),
    ("q_before_clk_low", 1, arcs.SETTLED, "CLK held low, before the control moves"),
    ("q_pin_most", 0, compare.HELD, "while the control toggles"),
])
@pytest.mark.parametrize("past, passes", [(-0.001, True), (0.001, False)])
def test_reset_q_level_just_past_its_limit(measure, level, limit, words, past, passes):
    share = limit + past
    values = RESET_MEASURED | {measure: (share if level == 0 else 1 - share) * 1.2}
    if passes:
        compare.reset_figures(values, 1.2, 0, "log")
    else:
        with pytest.raises(compare.CompareError, match=words):
            compare.reset_figures(values, 1.2, 0, "log")


def test_reset_deck_follows_the_control():
    # An active-high clear: the release is the falling edge of the pin, and Q still falls.
    entry = dataclasses.replace(CELL, clear="RESET_B")
    _, times = compare.reset_stimulus(entry, 0.0186)
    assert (times["fall_from"], times["rise_from"]) == (pytest.approx(1.9845), pytest.approx(3.9845))
    text, _ = compare.reset_deck(entry, CELL.name, ["clk", "d", "control", "q", "vdd", "vss"], "", "cell.spice",
                                 TYPICAL, 0.0186, 0.006)
    assert "targ v(q_clk_low) val=0.6 fall=1 td=6n" in text
    assert "vcontrol_clk_low control_clk_low 0 pwl(0n 1.2 0.4845n 1.2 0.5155n 0 5.9845n 0 6.0155n 1.2)" in text


def test_preset_deck_times_q_rising():
    entry = dataclasses.replace(CELL, clear="", preset="!SET_B")
    text, _ = compare.reset_deck(entry, CELL.name, ["clk", "d", "control", "q", "vdd", "vss"], "", "cell.spice",
                                 TYPICAL, 0.0186, 0.006)
    assert "targ v(q_clk_high) val=0.6 rise=1 td=6n" in text
    assert "vd_clk_high d_clk_high 0 pwl(0n 0)" in text


def figures_of(value):
    figures = {name: value for name, _, _ in compare.FIGURES}
    return figures | {name: value for name, _ in compare.PARTS}


@pytest.mark.parametrize("ours, kit, expected", [(300.0, 150.0, 2.0), (150.0, 300.0, 0.5)])
def test_printed_reset_lines(ours, kit, expected):
    mine, theirs = figures_of(ours), figures_of(kit)
    lines = compare.printed(mine, theirs, compare.compared(mine, theirs)).splitlines()
    assert f"reset_q_ps = {ours:g}" in lines
    assert f"kit_reset_q_ps = {kit:g}" in lines
    assert f"reset_q_ratio = {expected:g}" in lines
    assert f"reset_cap_ratio = {expected:g}" in lines
    assert f"reset_q_clk_low_ps = {ours:g}" in lines


def leakage_values(currents, levels=(0, 1, 0, 1)):
    values = {}
    for index, (current, level) in enumerate(zip(currents, levels)):
        values[f"leak{index}"] = current
        values[f"q_leak{index}"] = level * 1.2
    return values


def test_leakage_is_the_mean_of_its_states():
    values = leakage_values([-1e-10, -3e-10, -2e-10, -6e-10])
    assert compare.leakage_figure(values, 1.2, "log") == pytest.approx(0.36)


def test_leakage_state_that_lost_its_value():
    values = leakage_values([-1e-10] * 4, levels=(0, 0, 0, 1))
    with pytest.raises(compare.CompareError, match="CLK=0 Q=1"):
        compare.leakage_figure(values, 1.2, "log")


def test_table_format():
    rows = compare.compared({"clk_q_rise": 249.88, "clk_q_fall": 227.29, "reset_q": 351.26, "energy": 25.2253,
                             "clk_cap": 2.1575, "d_cap": 6.1557, "reset_cap": 3.1254, "leakage": 0.24668},
                            {"clk_q_rise": 150.32, "clk_q_fall": 160.43, "reset_q": 210.04, "energy": 21.9052,
                             "clk_cap": 3.2900, "d_cap": 2.0200, "reset_cap": 5.7100, "leakage": 0.41200})
    lines = compare.table([("typ_1p20V_25C", rows)], "make compare").splitlines()
    assert lines[:3] == ["# written by make compare", "corner\tfigure\tours\tkit\tratio\tunit",
                         "typ_1p20V_25C\tclk_q_rise\t249.9\t150.3\t1.662\tps"]
    assert [line.split("\t")[1] for line in lines[2:]] == ["clk_q_rise", "clk_q_fall", "reset_q", "energy", "clk_cap",
                                                           "d_cap", "reset_cap", "leakage"]
    assert lines[4] == "typ_1p20V_25C\treset_q\t351.3\t210.0\t1.672\tps"
    assert lines[5] == "typ_1p20V_25C\tenergy\t25.23\t21.91\t1.152\tfJ"
    assert lines[8] == "typ_1p20V_25C\treset_cap\t3.13\t5.71\t0.547\tfF"


# CROSS-CHECKS WITH NGSPICE

@pytest.fixture(scope="module")
def one_femtofarad(tmp_path_factory):
    """The bench on our extracted cell at the typical corner, 18.6 ps and 1 fF."""
    assert NETLIST.is_file(), f"{NETLIST} is built by make views"
    folder = tmp_path_factory.mktemp("compare")
    return compare.measure(CELL, CELL.name, NETLIST, TYPICAL, compare.kit_header(TYPICAL), folder, 0.0186, 0.001)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_clk_to_q_against_liberty(one_femtofarad, sense):
    library = liberty.parse((ROOT / "lib" / "atchain_typ_1p20V_25C.lib").read_text())
    arc = group(liberty.cell(library, CELL.name), "Q", related_pin="CLK")
    committed = first_value(arc, f"cell_{sense}") * 1000
    print(f"CLK to Q, Q {sense}: bench {one_femtofarad[f'clk_q_{sense}']:.2f} ps, cell_{sense} {committed:.2f} ps")
    assert one_femtofarad[f"clk_q_{sense}"] == pytest.approx(committed, abs=2)


CLOCK_NETS = {"CLK": 1, "clkn": -1}     # direction of each edge against CLK's
SUPPLIED = ("clkn",)                    # clock nets that the cell's own inverter charges from VDD


def wiring_capacitance(lines):
    """F switched from VDD once a cycle. At each rising edge of a net that the supply charges, a capacitor to
    a quiet net takes one swing, to a net that falls two swings, and to a net that rises none. The coupling
    between clkn and CLK therefore counts twice."""
    total = 0.0
    for words in lines:
        if words[0][0].lower() != "c":
            continue
        first, second, value = words[1], words[2], float(words[3])
        for near, far in ((first, second), (second, first)):
            if near in SUPPLIED:
                total += value * (1 - CLOCK_NETS[near] * CLOCK_NETS.get(far, 0))
    return total


def test_energy_against_hand_calculation(one_femtofarad, tmp_path):
    # With Q steady the load takes no charge, so the 1 fF run gives the same energy as the bench's 6 fF.
    lines = [line.split() for line in NETLIST.read_text().splitlines() if line.strip() and line[0] not in "*.+"]
    widths = {"nmos": 0.0, "pmos": 0.0}
    junctions, measures = [], []
    for words in lines:
        if words[0][0].lower() != "x":
            continue
        drain, gate, source, _, model = words[1:6]
        kind = "nmos" if "nmos" in model else "pmos"
        if gate in SUPPLIED:
            widths[kind] += float(re.search(r"\bw=([\d.]+)u", " ".join(words))[1])
        if {drain, source} & set(SUPPLIED):
            index = len(measures)
            rail = "0" if kind == "nmos" else "vdd"
            ends = [f"junction_{index}" if end in SUPPLIED else rail for end in (drain, source)]
            junctions += [f"xj{index} {ends[0]} {rail} {ends[1]} {rail} {model} {' '.join(words[6:])}",
                          f"vj{index} junction_{index} ramp 0"]
            measures.append(f".meas tran junction_{index}_charge integ i(vj{index}) from=0.9n to=3n")
    assert len(measures) == 2, "the clock inverter should drive clkn"

    models = corners.kit_ngspice() / "models" / "cornerMOSlv.lib"
    deck = (CASES / "compare" / "devices.sp").read_text().format(
        models=models, junctions="\n".join(junctions), measures="\n".join(measures))
    names = ["gate_n_charge", "gate_p_charge"] + [f"junction_{index}_charge" for index in range(len(measures))]
    charges = ngspice.run(deck, tmp_path / "devices", names)

    gates = (widths["nmos"] * abs(charges["gate_n_charge"]) + widths["pmos"] * abs(charges["gate_p_charge"])) / 1.2
    drains = sum(abs(charges[name]) for name in names[2:]) / 1.2
    wiring = wiring_capacitance(lines)
    switched = wiring + gates + drains
    print(f"hand calculation: wiring {wiring * 1e15:.2f} fF, gates {gates * 1e15:.2f} fF, "
          f"junctions {drains * 1e15:.2f} fF, {switched * 1.2 ** 2 * 1e15:.2f} fJ, bench {one_femtofarad['energy']:.2f} fJ")
    assert one_femtofarad["energy"] == pytest.approx(switched * 1.2 ** 2 * 1e15, rel=0.2)


# PIN CAPACITANCE AND LEAKAGE AGAINST THE LIBERTY
# The characteriser's pins and leakage decks are a second simulation of the same figures.

@pytest.mark.parametrize("pin, figure", [("CLK", "clk_cap"), ("D", "d_cap"), ("RESET_B", "reset_cap")])
def test_pin_capacitance_against_liberty(one_femtofarad, pin, figure):
    library = liberty.parse((ROOT / "lib" / "atchain_typ_1p20V_25C.lib").read_text())
    committed = float(liberty.cell(library, CELL.name).find("pin", pin)[0].attributes["capacitance"]) * 1000
    print(f"{pin} capacitance: bench {one_femtofarad[figure]:.3f} fF, Liberty {committed:.3f} fF")
    assert one_femtofarad[figure] == pytest.approx(committed, rel=0.05)


def test_reset_q_against_the_characteriser(one_femtofarad, tmp_path):
    # The Liberty keeps only the slowest of four side states, two of which (D low) the bench does not take,
    # so the characteriser's own control deck is run at the bench's two.
    sides = [((CELL.clock, level), (state.DATA, 1)) for level in (0, 1)]
    table = arcs.control_to_output(CELL, TYPICAL, [(side, 0.0186, 0.001) for side in sides], "control_sides")
    values = bench.execute(table.run, CELL, TYPICAL, NETLIST, tmp_path)
    for index, level in enumerate(("low", "high")):
        delay = values[f"fall_delay_{index}"] * 1e12
        print(f"RESET_B to Q, CLK {level}: bench {one_femtofarad[f'reset_q_clk_{level}']:.2f} ps, "
              f"control deck {delay:.2f} ps")
        assert one_femtofarad[f"reset_q_clk_{level}"] == pytest.approx(delay, abs=2)


def test_leakage_against_liberty(one_femtofarad):
    library = liberty.parse((ROOT / "lib" / "atchain_typ_1p20V_25C.lib").read_text())
    states = []
    for group in liberty.cell(library, CELL.name).find("leakage_power"):
        levels = {word.lstrip("!"): not word.startswith("!") for word in group.attributes["when"].split("&")}
        if levels["RESET_B"] and levels["D"] == levels["Q"]:
            states.append(float(group.attributes["value"]) / 1000)
    assert len(states) == len(compare.LEAKAGE_STATES)
    assert one_femtofarad["leakage"] == pytest.approx(sum(states) / len(states), rel=0.05)


def test_energy_against_liberty(one_femtofarad):
    # The CLK internal_power of a rising and a falling edge is the characteriser's cycle with Q held.
    library = liberty.parse((ROOT / "lib" / "atchain_typ_1p20V_25C.lib").read_text())
    power = liberty.cell(library, CELL.name).find("pin", "CLK")[0].find("internal_power")[0]
    cycle = sum(liberty.values(power.find(kind)[0])[0][0] for kind in ("rise_power", "fall_power")) * 1000
    print(f"energy: bench {one_femtofarad['energy']:.2f} fJ, CLK internal_power {cycle:.2f} fJ")
    assert one_femtofarad["energy"] == pytest.approx(cycle, rel=0.05)


# NEAREST KIT CELLS FOR THE MAKEFILE

def test_nearest_of_the_drawn_cells(capsys):
    assert cells.main(["nearest", "at_dffr_1", "at_tspcr_1"]) == 0
    assert capsys.readouterr().out.split() == ["sg13g2_dfrbpq_1"]


def test_nearest_of_an_unknown_cell(capsys):
    assert cells.main(["nearest", "nokit"]) == 1
    assert "nokit is not in the cell table" in capsys.readouterr().err


def test_nearest_of_a_cell_that_names_none(monkeypatch, capsys):
    monkeypatch.setitem(cells.BY_NAME, "at_bare_1", dataclasses.replace(CELL, name="at_bare_1", nearest=""))
    assert cells.main(["nearest", "at_dffr_1", "at_bare_1"]) == 1
    assert "at_bare_1 names no nearest kit cell" in capsys.readouterr().err
