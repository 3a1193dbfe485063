import pytest

from atchain import cells
from atchain.characterise import constraints, corners, liberty
from conftest import ROOT

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
NETLIST = ROOT / "build" / "extracted" / "at_dffr_1.spice"

# One point per kind and edge. The hold point is the flattest of the table, where Q's crossing moves
# 0.05 ps per ps of offset.
CHOSEN = {
    "setup_rising_D_rise": (0.0186, 0.0186),
    "setup_rising_D_fall": (0.0186, 0.0186),
    "hold_rising_D_rise": (0.0186, 0.0186),
    "hold_rising_D_fall": (2.5074, 2.5074),
    "recovery_rising_RESET_B_rise": (0.3, 0.0186),
    "removal_rising_RESET_B_rise": (0.0186, 0.0186),
    "min_pulse_width_CLK_rise": (0.0186, 0.0186),
    "min_pulse_width_CLK_fall": (0.0186, 0.0186),
    "min_pulse_width_RESET_B_fall": (0.0186, 0.0186),
}


def chosen_points():
    found = []
    for table in constraints.tables(CELL):
        slews = CHOSEN[table.name]
        found += [point for point in constraints.points(table) if (point.slew, point.related) == slews]
    return found


def test_chosen_points_cover_every_kind_and_edge():
    points = chosen_points()
    assert len(points) == len(constraints.tables(CELL)) == len(CHOSEN)
    assert {(point.table.kind, point.table.sense) for point in points} == {
        (table.kind, table.sense) for table in constraints.tables(CELL)}


def test_search_from_nothing_lands_on_the_committed_values(tmp_path):
    """Each chosen point is searched with no committed value and confirmed in its own check deck, which is
    the deck that make liberty runs. It must give the value in lib/ to within 1 ps, because the check takes a
    value within one step of the pair's crossing of its limit, so two searches may end 1 ps apart."""
    assert NETLIST.is_file(), f"{NETLIST} is built by the views stage"
    library = liberty.parse((ROOT / "lib" / f"atchain_{TYPICAL.name}.lib").read_text())
    delays = liberty.window_delays(library, CELL, CELL.name)
    committed = liberty.committed_values(ROOT / "lib", TYPICAL, CELL)
    points = chosen_points()

    def one(point):
        return constraints.search(CELL, TYPICAL, NETLIST.resolve(), tmp_path, point.table, {}, delays, [point])

    found = constraints.in_parallel(one, points)
    different = [f"{point.label(CELL)}: {outcome.values[point]} ps from nothing, {committed[point]} ps in lib/"
                 for point, outcome in found.items() if abs(outcome.values[point] - committed[point]) > 1]
    assert not different, "; ".join(different)
