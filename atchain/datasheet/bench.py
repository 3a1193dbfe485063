import math
from dataclasses import dataclass
from pathlib import Path

from .. import compare
from .common import DatasheetError, read, written_by

COMPARE_HEADER = ["corner", "figure", "ours", "kit", "ratio", "unit"]
LABELS = {
    "clk_q_rise": "CLK to Q, Q rising",
    "clk_q_fall": "CLK to Q, Q falling",
    "energy": "energy per clock cycle, Q steady",
    "clk_cap": "CLK capacitance",
    "d_cap": "D capacitance",
    "leakage": "leakage",
}
FIGURES = {figure: (unit, LABELS[figure]) for figure, unit, _ in compare.FIGURES}
RATIO_TOLERANCE = 0.05   # a ratio further than this share from ours over the kit's makes the row garbled


@dataclass(frozen=True)
class Comparison:
    command: str
    rows: dict       # (corner, figure): (ours, kit, ratio)


def comparison(path, corner_names):
    path = Path(path)
    lines = read(path, "kit comparison", "; make compare writes it").splitlines()
    command = written_by(path, lines)
    if len(lines) < 2 or lines[1].split("\t") != COMPARE_HEADER:
        raise DatasheetError(f"{path}: the second line must be the header {' '.join(COMPARE_HEADER)}, tab-separated")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = line.split("\t")

        def garbled(why):
            return DatasheetError(f"{path}, line {number}: {why}: '{line}'")

        if len(fields) != len(COMPARE_HEADER):
            raise garbled(f"{len(fields)} fields, not {len(COMPARE_HEADER)}")
        corner, figure, ours, kit, ratio, figure_unit = fields
        if corner not in corner_names:
            raise garbled(f"no corner {corner}")
        if figure not in FIGURES:
            raise garbled(f"no figure {figure}")
        if figure_unit != FIGURES[figure][0]:
            raise garbled(f"{figure} is in {FIGURES[figure][0]}, not {figure_unit}")
        try:
            ours, kit, ratio = (float(value) for value in (ours, kit, ratio))
        except ValueError:
            raise garbled("not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in (ours, kit, ratio)):
            raise garbled("every figure must be a positive number")
        if abs(ratio - ours / kit) > RATIO_TOLERANCE * ours / kit:
            raise garbled(f"the ratio is not ours over the kit's ({ours / kit:.3f})")
        if (corner, figure) in rows:
            raise garbled(f"a second row of {figure} at {corner}")
        rows[(corner, figure)] = (ours, kit, ratio)
    for corner in corner_names:
        for figure in FIGURES:
            if (corner, figure) not in rows:
                raise DatasheetError(f"{path}: no {figure} at {corner}")
    return Comparison(command, rows)
