"""Probe cells for the drawing rules of the pin-access note: one Metal1 bar beside chosen Metal2 links."""

import argparse
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import floorplan, macros, report, run
from .macros import microns

WIDTH = 4320           # nm, nine sites
TRACK = 1860           # the bar's track, t4 of at_dffr_1
NEIGHBOURS = (1490, 2230)   # t3 and t5, each with a Metal1 wire across the cell
WIRE = 160             # Metal1 wire and bar height
LINK = 200             # Metal2 link width
LINK_SPAN = (485, 3295)     # a link from the n strap to the p strap, as in at_dffr_1
BAR = 600              # bar length in the link families
START = 1200           # left end of the bar at offset 0
OFFSETS = (0, 10, 20, 30, 40, 50)   # nm, across the 60 nm step between the site phases


class ProbeError(Exception):
    pass


@dataclass(frozen=True)
class Family:
    name: str
    measure: str       # what its value is
    values: tuple      # nm, rising


FAMILIES = (
    Family("bar", "bar length", (500, 520, 540, 560, 580, 600)),
    Family("beside", "gap from the bar's end to a link across its track", (300, 350, 400, 450)),
    Family("between", "gap between two links across the track, the bar running under both", (1350, 1400, 1450, 1500)),
    Family("short", "gap from the bar's edge down to a link that stops below it", (220, 240, 260, 280, 300)),
)
BY_NAME = {family.name: family for family in FAMILIES}


# GEOMETRY

def link(centre, bottom=LINK_SPAN[0], top=LINK_SPAN[1]):
    return centre - LINK // 2, bottom, centre + LINK // 2, top


def shapes(family, value, offset):
    """(bar, Metal2 links) in nm for one probe; every probe has the Metal1 neighbours too."""
    left = START + offset
    if family == "bar":
        return (left, left + value), []
    if family == "beside":
        centre = left - LINK // 2 - value
        return (left, left + BAR), [link(centre)]
    if family == "between":
        first = left + LINK // 2
        return (left, left + 2 * LINK + value), [link(first), link(first + LINK + value)]
    if family == "short":
        return (left, left + BAR), [link(left + BAR // 2, top=TRACK - WIRE // 2 - value)]
    raise ProbeError(f"no probe family {family}")


def name(family, value, offset):
    return f"at_probe_{family}_{value}_{offset}"


def probes():
    return [(family.name, value, offset) for family in FAMILIES for value in family.values for offset in OFFSETS]


def rect(box):
    return "RECT " + " ".join(microns(number) for number in box) + " ;"


def macro_text(family, value, offset):
    (left, right), links = shapes(family, value, offset)
    cell = name(family, value, offset)
    bar = (left, TRACK - WIRE // 2, right, TRACK + WIRE // 2)
    lines = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {microns(WIDTH)} BY {microns(floorplan.HEIGHT)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;",
             "  PIN A", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;",
             f"        {rect(bar)}", "    END", "  END A"]
    for pin, use, box in (("VDD", "POWER", (0, 3560, WIDTH, 4000)), ("VSS", "GROUND", (0, -220, WIDTH, 220))):
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                  "      LAYER Metal1 ;", f"        {rect(box)}", "    END", f"  END {pin}"]
    lines += ["  OBS", "    LAYER Metal1 ;"]
    lines += [f"      {rect((0, y - WIRE // 2, WIDTH, y + WIRE // 2))}" for y in NEIGHBOURS]
    if links:
        lines.append("    LAYER Metal2 ;")
        lines += [f"      {rect(box)}" for box in links]
    lines += ["  END", f"END {cell}", ""]
    return "\n".join(lines)


def lef_text(items):
    return run.LEF_HEADER + "\n".join(macro_text(*item) for item in items) + "\nEND LIBRARY\n"


# FIGURES

def passes(rows):
    """Whether a probe's rows have two tracks at every placement."""
    return bool(rows) and all(row.tracks >= 2 for row in rows)


def figure(results):
    """The least value from which every value passes at every offset, for {(value, offset): passed}.
    The sweep must bracket it: its least value fails at some offset and its greatest passes at all."""
    values = sorted({value for value, _ in results})
    if not values:
        raise ProbeError("no probe ran")
    failing = [value for value in values if not all(passed for (other, _), passed in results.items()
                                                     if other == value)]
    if not failing or failing[0] != values[0]:
        raise ProbeError(f"the least value {values[0]} nm already passes, so the sweep does not bracket the figure")
    if failing[-1] == values[-1]:
        raise ProbeError(f"the greatest value {values[-1]} nm still fails, so the sweep does not bracket the figure")
    return values[values.index(failing[-1]) + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.pinaccess.probes")
    parser.add_argument("--out", default="build/pin-access/probes", help="folder for probes.lef and the runs")
    parser.add_argument("--kit", default="ihp-sg13g2", help="the flow's platform")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    items = probes()
    try:
        platform = run.platform(arguments.kit)
        if shutil.which("openroad") is None:
            raise run.AccessError("openroad is not on PATH")
        out.mkdir(parents=True, exist_ok=True)
        lef = out / "probes.lef"
        lef.write_text(lef_text(items))
        found = macros.read(lef, [name(*item) for item in items])
        units = [(name(*item), "A", placement) for item in items for placement in floorplan.placements()]
        shutil.rmtree(out / "work", ignore_errors=True)
        searches = run.search(units, found, platform, out / "work", max(1, arguments.jobs))
    except (run.AccessError, macros.MacroError, floorplan.FloorplanError) as error:
        print(f"probes: {error}")
        return 1

    print(f"{'family':<8} {'value':>6}  {'offsets with two tracks everywhere':<36} fewest tracks")
    failures = []
    for family in FAMILIES:
        results = {}
        for value in family.values:
            fewest = 2
            for offset in OFFSETS:
                rows = [report.row(*unit, searches[unit]) for unit in units if unit[0] == name(family.name, value, offset)]
                results[(value, offset)] = passes(rows)
                fewest = min([fewest] + [row.tracks for row in rows])
            passed = sum(results[(value, offset)] for offset in OFFSETS)
            print(f"{family.name:<8} {microns(value):>6}  {f'{passed} of {len(OFFSETS)}':<36} {fewest}")
        try:
            print(f"probes: {family.name}: every offset passes from {microns(figure(results))} um ({family.measure})")
        except ProbeError as error:
            failures.append(f"{family.name}: {error}")
    for failure in failures:
        print(f"probes: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
