import re

import pytest

from atchain import cells
from atchain.characterise import constraints, corners
from atchain.datasheet import library, writer

from conftest import ROOT

CELL = cells.cell("at_dffr_1")
SHEET = ROOT / "doc" / "cells" / "at_dffr_1.md"
CORNERS = [corner.name for corner in corners.CORNERS]
EXTRACTED = "Least clock period of a two-flop loop, extracted"
STA = "Least clock period of a two-flop loop, OpenSTA"


def sheet_period(figure, corner, text=None):
    """(ours, kit) in ps of one row of a datasheet's comparison, the committed one by default."""
    pattern = rf"^\| {re.escape(figure)} \| {corner} \| ([\d.]+) ps[^|]*\| ([\d.]+) ps"
    found = re.findall(pattern, SHEET.read_text() if text is None else text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} rows of {figure} at {corner}")
    return tuple(float(value) for value in found[0])


def inverter_delay(corner):
    """ps, the slower edge of the kit's sg13g2_inv_1 at 18.6 ps and 1 fF."""
    path = writer.kit_folder() / "lib" / f"sg13g2_stdcell_{corner}.lib"
    top = library.kit_top(path)
    inverter = library.with_units(path, top, top.find("cell", "sg13g2_inv_1")[0], corner, kit=True)
    group = library.arc(inverter, "Y", "A", "combinational")
    return max(library.delay_at(inverter, group, kind, "A to Y") for kind in ("cell_rise", "cell_fall"))


def clock_to_q(corner):
    """ps, the slower edge of our CLK to Q at 18.6 ps and 1 fF."""
    ours = library.load_library(ROOT / "lib" / f"atchain_{corner}.lib", CELL.name)
    return max(point.value for label, point in library.delays(ours, CELL) if label.startswith("CLK to Q"))


def push_out(corner):
    """ps by which a capture at its setup limit may delay CLK to Q, as the constraints are defined."""
    return constraints.PUSHOUT * clock_to_q(corner)


def hand_sum(corner):
    """ps, the greater of CLK to Q plus the inverter plus setup and twice the longer clock pulse, from our Liberty."""
    ours = library.load_library(ROOT / "lib" / f"atchain_{corner}.lib", CELL.name)
    clock_q = clock_to_q(corner)
    setup = max(value for (check, _), value in library.first_constraints(ours, CELL).items() if check == "setup")
    pulses = dict(library.pulse_widths(ours, CELL))
    longer = max(pulses["CLK high pulse"].value, pulses["CLK low pulse"].value)
    return max(clock_q + inverter_delay(corner) + setup, 2 * longer)


# OPENSTA AGAINST THE TRANSIENT
# Setup is the offset at which CLK to Q is pushed out by 25%, and OpenSTA adds the plain CLK to Q, so at the
# least period, where every flip-flop captures at its setup, OpenSTA may promise up to one push-out less than
# the extracted loop keeps.
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_period_is_short_of_the_transient_by_no_more_than_a_push_out(corner):
    transient, _ = sheet_period(EXTRACTED, corner)
    sta, _ = sheet_period(STA, corner)
    print(f"{corner}: transient {transient} ps, OpenSTA {sta} ps, push-out {push_out(corner):.1f} ps")
    assert keeps_within_a_push_out(transient, sta, push_out(corner))


def keeps_within_a_push_out(transient, sta, push):
    return sta >= transient - push


@pytest.mark.parametrize("sta, kept", [(238.0, True), (237.9, False), (300.0, True)])
def test_push_out_bound_at_its_limit(sta, kept):
    assert keeps_within_a_push_out(262.0, sta, 24.0) is kept


# HAND SUM
# The hand sum uses table points at 1 fF, lighter than the D pin and the inverter it drives, so it may be
# shorter than OpenSTA by the load's delay, and than the transient by that and a push-out; a factor of 2 in
# either figure falls outside both bounds.
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_period_matches_the_hand_sum(corner):
    sta, _ = sheet_period(STA, corner)
    assert hand_sum(corner) <= sta <= 1.15 * hand_sum(corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_transient_period_lies_within_the_hand_sum(corner):
    transient, _ = sheet_period(EXTRACTED, corner)
    assert 0.6 * hand_sum(corner) <= transient <= 1.15 * hand_sum(corner) + push_out(corner)


def test_inverter_delay_is_a_few_tens_of_picoseconds():
    assert 5 < inverter_delay("typ_1p20V_25C") < 60


def test_a_missing_row_fails():
    with pytest.raises(ValueError, match="0 rows"):
        sheet_period(EXTRACTED, "typ_1p20V_25C", text="| Area | both | 43.55 um² |\n")


def test_a_doubled_row_fails():
    row = f"| {EXTRACTED} | typ_1p20V_25C | 458.0 ps | 336.0 ps | 1.363 | loses | `make period` |\n"
    with pytest.raises(ValueError, match="2 rows"):
        sheet_period(EXTRACTED, "typ_1p20V_25C", text=row + row)


def test_a_garbled_value_fails():
    row = f"| {EXTRACTED} | typ_1p20V_25C | n/a | 336.0 ps | - | - | `make period` |\n"
    with pytest.raises(ValueError, match="0 rows"):
        sheet_period(EXTRACTED, "typ_1p20V_25C", text=row)


# AGAINST THE KIT
# signoff run cannot hold the OpenSTA figure as a spec row, because it is read from the Liberty and not from
# the extracted netlist, so this case stands in for it.
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_period_is_no_longer_than_the_kit(corner):
    ours, kit = sheet_period(STA, corner)
    assert ours <= kit
