import math
from dataclasses import dataclass
from pathlib import Path

from .common import DatasheetError, read, written_by

COMPARE_HEADER = ["corner", "figure", "ours", "kit", "ratio", "unit"]
STA_HEADER = COMPARE_HEADER + ["ours_set_by", "kit_set_by"]
RATIO_TOLERANCE = 0.05   # a ratio further than this share from ours over the kit's makes the row garbled

# UNITS, the printed unit first
PS = {"ps": 1.0}
TIME = {"ps": 1.0, "ns": 1000.0}
FJ = {"fJ": 1.0}
ENERGY = {"fJ": 1.0, "pJ": 1000.0}
FF = {"fF": 1.0}
NW = {"nW": 1.0}


@dataclass(frozen=True)
class Kind:
    what: str
    bench: str           # the command that writes the table
    header: list
    figures: dict        # figure: {unit in the table: factor to the printed unit}
    optional: tuple = ()  # figures that the table may leave out, at every corner together


COMPARE = Kind("kit comparison", "make compare", COMPARE_HEADER,
               {"clk_q_rise": PS, "clk_q_fall": PS, "energy": FJ, "clk_cap": FF, "d_cap": FF, "leakage": NW,
                "reset_q": PS, "reset_cap": FF},
               optional=("reset_q", "reset_cap"))
PERIOD = Kind("loop period table", "make period", COMPARE_HEADER, {"least_period": TIME, "loop_energy": ENERGY})
STA = Kind("OpenSTA period table", "make sta", STA_HEADER, {"least_period_sta": TIME})


@dataclass(frozen=True)
class Row:
    ours: float          # in the printed unit
    kit: float
    ratio: float
    set_by: tuple = ()   # (ours, kit), the checks that set an OpenSTA period


@dataclass(frozen=True)
class Table:
    path: Path
    kind: Kind
    command: str
    rows: dict           # (corner, figure): Row

    def has(self, figure):
        return any(key[1] == figure for key in self.rows)

    def unit(self, figure):
        return next(iter(self.kind.figures[figure]))


def bench_table(path, kind, corner_names):
    path = Path(path)
    lines = read(path, kind.what, f"; {kind.bench} writes it").splitlines()
    command = written_by(path, lines)
    if len(lines) < 2 or lines[1].split("\t") != kind.header:
        raise DatasheetError(f"{path}: the second line must be the header {' '.join(kind.header)}, tab-separated")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = line.split("\t")

        def garbled(why):
            return DatasheetError(f"{path}, line {number}: {why}: '{line}'")

        if len(fields) != len(kind.header):
            raise garbled(f"{len(fields)} fields, not {len(kind.header)}")
        corner, figure, ours, kit, ratio, figure_unit = fields[:6]
        if corner not in corner_names:
            raise garbled(f"no corner {corner}")
        if figure not in kind.figures:
            raise garbled(f"no figure {figure}")
        units = kind.figures[figure]
        if figure_unit not in units:
            raise garbled(f"{figure} is in {' or '.join(units)}, not {figure_unit}")
        try:
            ours, kit, ratio = (float(value) for value in (ours, kit, ratio))
        except ValueError:
            raise garbled("not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in (ours, kit, ratio)):
            raise garbled("every figure must be a positive number")
        if abs(ratio - ours / kit) > RATIO_TOLERANCE * ours / kit:
            raise garbled(f"the ratio is not ours over the kit's ({ours / kit:.3f})")
        set_by = tuple(field.strip() for field in fields[6:])
        if not all(set_by):
            raise garbled("a period names no check that sets it")
        if (corner, figure) in rows:
            raise garbled(f"a second row of {figure} at {corner}")
        factor = units[figure_unit]
        rows[(corner, figure)] = Row(ours * factor, kit * factor, ratio, set_by)
    for figure in kind.figures:
        present = [corner for corner in corner_names if (corner, figure) in rows]
        if figure in kind.optional and not present:
            continue
        for corner in corner_names:
            if corner not in present:
                raise DatasheetError(f"{path}: no {figure} at {corner}")
    return Table(path, kind, command, rows)


def comparison(path, corner_names):
    return bench_table(path, COMPARE, corner_names)


def loop_period(path, corner_names):
    return bench_table(path, PERIOD, corner_names)


def sta_period(path, corner_names):
    return bench_table(path, STA, corner_names)
