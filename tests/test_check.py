import pytest

from atchain import cells
from atchain.characterise import constraints, corners, liberty
from conftest import ROOT

CELL = cells.cell("at_dffr_1")
TYPICAL = corners.corner("typ_1p20V_25C")
NETLIST = ROOT / "build" / "extracted" / "at_dffr_1.spice"


@pytest.fixture(scope="module")
def typical():
    """(committed values, window delays) of the typical Liberty in lib/."""
    assert NETLIST.is_file(), f"{NETLIST} is built by the views stage"
    library = liberty.parse((ROOT / "lib" / f"atchain_{TYPICAL.name}.lib").read_text())
    return liberty.committed_values(ROOT / "lib", TYPICAL, CELL), liberty.window_delays(library, CELL, CELL.name)


def table(name):
    return next(entry for entry in constraints.tables(CELL) if entry.name == name)


def point(name, slew, related):
    return next(entry for entry in constraints.points(table(name)) if (entry.slew, entry.related) == (slew, related))


def stale_lines(values, names, delays, folder):
    lines = []
    for name in names:
        chosen = {entry: values[entry] for entry in constraints.points(table(name))}
        try:
            constraints.confirm(CELL, TYPICAL, NETLIST.resolve(), folder, table(name), chosen, delays)
        except constraints.StaleError as error:
            lines += error.lines
    return lines


def test_check_names_a_loose_setup_and_a_tight_hold(typical, tmp_path):
    committed, delays = typical
    loose = point("setup_rising_D_fall", 0.0186, 0.0186)
    tight = point("hold_rising_D_rise", 0.3, 0.0186)
    values = dict(committed)
    values[loose] += 3
    values[tight] -= 3
    lines = stale_lines(values, ["setup_rising_D_fall", "hold_rising_D_rise"], delays, tmp_path)
    assert len(lines) == 2, lines
    assert lines[0].startswith(f"{loose.label(CELL)} at {TYPICAL.name}: ") and lines[0].endswith("passes 1 ps tighter")
    assert lines[1].startswith(f"{tight.label(CELL)} at {TYPICAL.name}: ") and lines[1].endswith("fails")


def test_hold_four_ps_tight_at_the_largest_slews(typical, tmp_path):
    """A hold value 4 ps under its committed value at the largest slews must not bracket."""
    committed, delays = typical
    chosen = point("hold_rising_D_fall", 2.5074, 2.5074)
    verdict = constraints.check_point(CELL, TYPICAL, NETLIST.resolve(), tmp_path, chosen, committed[chosen] - 4,
                                      delays, constraints.Outcome())
    assert verdict == "fails"
