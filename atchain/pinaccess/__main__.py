import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from .. import cells as cell_table
from . import floorplan, macros, report, run

ERRORS = (run.AccessError, macros.MacroError, floorplan.FloorplanError, report.ReportError)


def lookup(names, lefs, platform):
    """{cell: Macro}, our cells from the given LEF files and kit cells from the platform's cell LEF."""
    found = {}
    for path in lefs:
        for name, macro in macros.read(path, names).items():
            found.setdefault(name, macro)
    ours = [name for name in names if name in cell_table.BY_NAME and name not in found]
    if ours:
        raise macros.MacroError(f"no given LEF holds {', '.join(ours)}")
    kit = [name for name in names if name not in found]
    if kit:
        found.update(macros.read(platform.cell_lef, kit))
    missing = [name for name in names if name not in found]
    if missing:
        raise macros.MacroError(f"neither the given LEF files nor {platform.cell_lef} hold {', '.join(missing)}")
    return found


def lef_name(path):
    """A LEF under the flow is named from $FLOW_HOME, so that a committed report reads the same on every machine."""
    home = os.environ.get("FLOW_HOME")
    if home and Path(path).is_relative_to(home):
        return "$FLOW_HOME/" + Path(path).relative_to(home).as_posix()
    return Path(path).as_posix()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.pinaccess")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", nargs="*", default=[], help="LEF files that hold our cells")
    parser.add_argument("--out", required=True, help="folder for CELL.tsv")
    parser.add_argument("--work", default="build/pin-access/run", help="folders of the OpenROAD processes")
    parser.add_argument("--misses", help="the accepted misses; our cells are judged only when it is given")
    parser.add_argument("--full", action="store_true", help="all four row phases of each orientation")
    parser.add_argument("--kit", default="ihp-sg13g2", help="the flow's platform")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--command", default="python -m atchain.pinaccess", help="the command named in the files")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    work = Path(arguments.work)
    try:
        platform = run.platform(arguments.kit)
        found = lookup(arguments.cells, arguments.lef, platform)
        misses = report.read_misses(arguments.misses) if arguments.misses else None
        if shutil.which("openroad") is None:
            raise run.AccessError("openroad is not on PATH")
        units = [(cell, pin, placement) for cell in arguments.cells for pin in found[cell].pins
                 for placement in floorplan.placements(arguments.full)]
        shutil.rmtree(work, ignore_errors=True)
        searches = run.search(units, found, platform, work, max(1, arguments.jobs))
    except ERRORS as error:
        print(f"pin-access: {error}")
        return 1

    rows = {cell: [report.row(*unit, searches[unit]) for unit in units if unit[0] == cell] for cell in arguments.cells}
    for cell, cell_rows in rows.items():
        report.write(cell_rows, Path(arguments.out) / f"{cell}.tsv", arguments.command, lef_name(found[cell].lef),
                     found[cell].sha256)

    print(f"{'cell':<18} {'pin':<8} {'points':>6} {'tracks':>6} {'under 2':>7}  fewest at")
    for cell, pin, points, tracks, under, fewest in report.summary([item for items in rows.values() for item in items]):
        print(f"{cell:<18} {pin:<8} {points:>6} {tracks:>6} {under:>7}  {fewest}")
    calls = sum(search.calls for search in searches.values())
    processes = sum(1 for _ in work.glob("worker*"))
    print(f"pin-access: {len(units)} pins and placements, {calls} pin_access calls in {processes} OpenROAD processes, "
          f"{time.monotonic() - start:.0f} s")
    if misses is None:
        return 0

    ours = [item for cell, items in rows.items() if cell in cell_table.BY_NAME for item in items]
    failures = report.judge(ours, misses)
    for failure in failures:
        print(f"pin-access: {failure}")
    print("pin-access: " + ("FAIL" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
