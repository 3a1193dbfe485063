import os
from pathlib import Path

import klayout.db as db
import pytest

from atchain import measure
from atchain import template as tp


def kit_like(path, nwell_bottoms):
    """A GDS of one boundary cell per NWell bottom given, 0.96 um wide."""
    layout = db.Layout()
    layout.dbu = 0.001
    for number, bottom in enumerate(nwell_bottoms):
        cell = layout.create_cell(f"at_probe_{number}")
        cell.shapes(layout.layer(*tp.BOUNDARY)).insert(db.Box(0, 0, 960, tp.HEIGHT))
        cell.shapes(layout.layer(*tp.NWELL)).insert(db.Box(-240, bottom, 1200, 4170))
    layout.write(str(path))
    return path


# KIT FACTS

def test_template_uses_the_measured_kit_values():
    cells, found = measure.facts(Path(os.environ["PDK_ROOT"]) / measure.GDS)
    assert cells == 84
    common = {name: counts.most_common(1)[0][0] for name, counts in found.items()}
    assert common["height"] == tp.HEIGHT
    assert common["nwell_bottom"] == tp.NWELL_BOTTOM
    assert common["nwell_top"] == tp.NWELL_TOP
    assert common["nwell_overhang"] == tp.NWELL_OVERHANG
    assert common["psd_bottom"] == tp.PSD_BOTTOM
    assert common["psd_top"] == tp.PSD_TOP
    assert common["tap_psd_half"] == tp.TAP_PSD_HALF
    assert common["implant_overhang"] == tp.IMPLANT_OVERHANG
    assert common["vss_tap"] == (-tp.TAP_HALF, tp.TAP_HALF)
    assert common["vdd_tap"] == (tp.HEIGHT - tp.TAP_HALF, tp.HEIGHT + tp.TAP_HALF)


# MOST COMMON VALUE

@pytest.mark.parametrize("bottoms, expected", [([1750, 1750, 1740], 1750), ([1740, 1750, 1740], 1740)])
def test_most_common_value_wins_in_either_order(tmp_path, bottoms, expected):
    cells, found = measure.facts(kit_like(tmp_path / "kit.gds", bottoms))
    assert cells == 3
    assert found["nwell_bottom"].most_common(1)[0][0] == expected


# BAD INPUT

def test_missing_gds_fails(tmp_path, capsys):
    assert measure.main(["--gds", str(tmp_path / "absent.gds")]) == 1
    assert "measure:" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    assert measure.main(["--gds", str(path)]) == 1
    assert "measure:" in capsys.readouterr().err


def test_gds_without_boundaries_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("at_probe").shapes(layout.layer(*tp.NWELL)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no cell has a boundary"):
        measure.facts(path)
