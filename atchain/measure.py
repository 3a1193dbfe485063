"""Measure the row template of the kit's standard cells: wells, implants and taps, the most common value first."""

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from . import template as tp

GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def facts(path):
    """{fact: Counter of values in nm} over every kit cell that has a boundary."""
    layout = db.Layout()
    layout.read(str(path))
    found = {name: Counter() for name in ("height", "nwell_bottom", "nwell_top", "nwell_overhang", "psd_bottom",
                                          "psd_top", "tap_psd_half", "implant_overhang", "vss_tap", "vdd_tap")}
    cells = 0
    for cell in layout.each_cell():
        box = db.Region(cell.shapes(layout.layer(*tp.BOUNDARY))).bbox()
        if box.empty():
            continue
        cells += 1
        width = box.width()
        found["height"][box.height()] += 1
        for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*tp.NWELL))).merged().each():
            edge = polygon.bbox()
            found["nwell_bottom"][edge.bottom] += 1
            found["nwell_top"][edge.top] += 1
            found["nwell_overhang"][-edge.left] += 1
        for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*tp.PSD))).merged().each():
            edge = polygon.bbox()
            if edge.bottom < 0:
                found["tap_psd_half"][edge.top] += 1
            else:
                found["psd_bottom"][edge.bottom] += 1
                found["psd_top"][edge.top] += 1
            found["implant_overhang"][-edge.left] += 1
        for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*tp.ACTIV))).merged().each():
            edge = polygon.bbox()
            if edge.bottom < 0 and edge.width() == width:
                found["vss_tap"][(edge.bottom, edge.top)] += 1
            if edge.top > box.top and edge.width() == width:
                found["vdd_tap"][(edge.bottom, edge.top)] += 1
    if not cells:
        raise ValueError(f"{path}: no cell has a boundary on {tp.BOUNDARY}")
    return cells, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.measure")
    parser.add_argument("--gds", default=str(Path(os.environ.get("PDK_ROOT", "")) / GDS))
    arguments = parser.parse_args(argv)
    try:
        cells, found = facts(arguments.gds)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{cells} cells with a boundary in {arguments.gds}")
    print("fact\tvalue_nm\tcells\tother values")
    for name, counts in found.items():
        (value, count), *rest = counts.most_common()
        others = ", ".join(f"{other} ({number})" for other, number in rest[:4])
        print(f"{name}\t{value}\t{count}\t{others}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
