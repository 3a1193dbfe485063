import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as cell_table
from ..pinaccess import macros
from . import arcs, bench, constraints, corners, cost, liberty, ngspice

ERRORS = (arcs.ArcError, constraints.ConstraintError, cost.CostError, liberty.LibertyError,
          ngspice.SimulationError, macros.MacroError, KeyError, ValueError, OSError)


def area(lef, name):
    """um2 from the cell's LEF, as the pin-access report reads it."""
    found = macros.read(lef, [name])
    if name not in found:
        raise KeyError(f"{lef} holds no macro {name}")
    return found[name].width * found[name].height / 1e6


def figures(cell, corner, netlist, lef, work, committed, full):
    folder = Path(work) / cell.name / corner.name
    nodes = arcs.internal_nodes(netlist, cell.name)
    sides = arcs.side_decks(cell, corner)
    pins = arcs.pin_decks(cell, corner)
    clock = arcs.clock_decks(cell, corner)
    states = arcs.leakage_states(cell, corner, nodes)
    results = bench.execute_all([deck.run for deck in sides + pins + clock + [states]], cell, corner, netlist, folder)

    sense = arcs.control_sense(cell)
    side_copies = {}
    for deck in sides:
        side_copies |= arcs.control_copies(cell, corner, deck, results[deck.run.name], 0.0)
    rows = arcs.row_sides(side_copies, sense)
    leak_table = arcs.leakage(cell, corner, states, results[states.run.name], nodes)
    control = arcs.control_decks(cell, corner, rows)
    results |= bench.execute_all([leak_table.run] + [deck.run for deck in control], cell, corner, netlist, folder)
    leakage = arcs.leakage_figures(cell, corner, leak_table, results[leak_table.run.name])
    mean = sum(value for _, value in leakage) / len(leakage)

    copies = {}
    for deck in control:
        copies |= arcs.control_copies(cell, corner, deck, results[deck.run.name], mean)
    extra = arcs.extra_decks(cell, corner, rows, arcs.slower_rows(copies, rows, sense))
    if extra:
        results |= bench.execute_all([deck.run for deck in extra], cell, corner, netlist, folder)
    for deck in sides + extra:
        copies |= arcs.control_copies(cell, corner, deck, results[deck.run.name], mean)
    control_tables = arcs.control_tables(cell, copies, sense)
    clock_tables = arcs.clock_tables(cell, corner, clock, results, mean)

    delays = {("clock", "rise"): clock_tables[("delay", "rise")], ("clock", "fall"): clock_tables[("delay", "fall")],
              ("control", sense): control_tables[("delay", sense)]}
    outcomes = constraints.characterise(cell, corner, netlist, folder, committed, delays, full)
    found = liberty.Figures(area(lef, cell.name), clock_tables, control_tables,
                            arcs.pin_figures(cell, corner, pins, results, mean), leakage)
    for outcome in outcomes.values():
        found.constraints.update(outcome.values)
    return found


def one_corner(corner, entries, arguments):
    """[(cell, Figures)] of one corner, the stale errors of its cells and the cost of each; the cells run one
    after another, the corners side by side, and a stale cell does not stop the next one."""
    written, stale, spent = [], [], []
    for cell in entries:
        netlist = Path(arguments.netlist.format(cell=cell.name))
        if not netlist.is_file():
            raise OSError(f"no extracted netlist {netlist}")
        begun = time.monotonic()
        committed = liberty.committed_values(arguments.committed, corner, cell)
        # the cost summary counts every run folder, so none may be left from an earlier run
        folder = Path(arguments.work) / cell.name / corner.name
        shutil.rmtree(folder, ignore_errors=True)
        try:
            found = figures(cell, corner, netlist.resolve(), arguments.lef.format(cell=cell.name), arguments.work,
                            committed, arguments.full)
        except constraints.StaleError as error:
            stale += error.lines
            continue
        written.append((cell, found))
        spent.append(cost.total(cost.summary(folder)[(cell.name, corner.name)].values()))
        print(f"characterise: {cell.name} at {corner.name}: {spent[-1].processes} ngspice processes, "
              f"{spent[-1].copies} copies, {spent[-1].seconds:.0f} CPU-seconds, {time.monotonic() - begun:.0f} s",
              flush=True)
    return written, stale, spent


def generator(arguments):
    """The Liberty's first line, which says where its constraints come from in either mode."""
    if arguments.full:
        return f"{arguments.command}, with each constraint of {arguments.committed}/ that did not bracket searched again"
    return f"{arguments.command}, with the constraints of {arguments.committed}/ each confirmed by its check deck"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in corners.CORNERS])
    parser.add_argument("--committed", default="lib", help="folder of the Liberty whose constraints are checked")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--full", action="store_true", help="search every constraint that does not bracket")
    parser.add_argument("--command", default="python -m atchain.characterise")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        chosen = [corners.corner(name) for name in arguments.corners]
        entries = [cell_table.cell(name) for name in arguments.cells]
        with ThreadPoolExecutor(len(chosen)) as pool:
            futures = {corner: pool.submit(one_corner, corner, entries, arguments) for corner in chosen}
            results = {corner: future.result() for corner, future in futures.items()}
        stale = [line for _, lines, _ in results.values() for line in lines]
        if stale:
            raise constraints.StaleError(stale)
        written = {corner: cells for corner, (cells, _, _) in results.items()}
        for corner in chosen:
            path = Path(arguments.out) / f"atchain_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.write(corner, written[corner], generator(arguments)))
    except constraints.StaleError as error:
        print(f"characterise: {len(error.lines)} stale constraints; run make characterise and make update, "
              "and commit lib/")
        for line in error.lines:
            print(f"  {line}")
        return 1
    except ERRORS as error:
        print(f"characterise: {error}")
        return 1
    spent = cost.total(tally for _, _, tallies in results.values() for tally in tallies)
    print(f"characterise: {spent.processes} ngspice processes, {spent.copies} copies, {spent.seconds:.0f} CPU-seconds, "
          f"{time.monotonic() - start:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
