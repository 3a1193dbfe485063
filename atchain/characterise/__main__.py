import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as cell_table
from ..pinaccess import macros
from . import arcs, bench, constraints, corners, liberty, ngspice

ERRORS = (arcs.ArcError, constraints.ConstraintError, liberty.LibertyError, ngspice.SimulationError,
          macros.MacroError, KeyError, ValueError, OSError)


def area(lef, name):
    """um2 from the cell's LEF, as the pin-access report reads it."""
    found = macros.read(lef, [name])
    if name not in found:
        raise KeyError(f"{lef} holds no macro {name}")
    return found[name].width * found[name].height / 1e6


def committed_values(folder, corner, cell):
    path = Path(folder) / f"atchain_{corner.name}.lib"
    if not path.is_file():
        return {}
    library = liberty.parse(path.read_text())
    if not library.find("cell", cell.name):
        return {}
    return liberty.constraint_values(library, cell, cell.name)


PROBES = [(corners.SLEWS[0], corners.LOADS[0]), (corners.SLEWS[0], corners.LOADS[-1]),
          (corners.SLEWS[-1], corners.LOADS[0])]


def figures(cell, corner, netlist, lef, work, committed, full):
    folder = Path(work) / cell.name / corner.name
    nodes = arcs.internal_nodes(netlist, cell.name)
    probe = arcs.control_to_output(cell, corner, arcs.side_states(cell), PROBES, "control_sides")
    pins = arcs.input_pins(cell, corner)
    states = arcs.leakage_states(cell, corner, nodes)
    results = bench.execute_all([probe.run, pins.run, states.run], cell, corner, netlist, folder)
    leak_table = arcs.leakage(cell, corner, states, results[states.run.name], nodes)
    leakage = arcs.leakage_figures(cell, corner, leak_table,
                                   bench.execute(leak_table.run, cell, corner, netlist, folder))
    mean = sum(value for _, value in leakage) / len(leakage)

    sense = probe.times["sense"]
    sides = arcs.slowest_sides(arcs.control_copies(cell, corner, probe, results[probe.run.name], mean), sense)
    clock = arcs.clock_to_output(cell, corner)
    control = arcs.control_to_output(cell, corner, sides)
    results |= bench.execute_all([clock.run, control.run], cell, corner, netlist, folder)
    control_tables = arcs.control_tables(cell, arcs.control_copies(cell, corner, control,
                                                                   results[control.run.name], mean), sense)
    clock_tables = arcs.clock_tables(cell, corner, clock, results[clock.run.name], mean)

    delays = {("clock", "rise"): clock_tables[("delay", "rise")], ("clock", "fall"): clock_tables[("delay", "fall")],
              ("control", sense): control_tables[("delay", sense)]}
    outcomes = constraints.characterise(cell, corner, netlist, folder, committed, delays, full)
    found = liberty.Figures(area(lef, cell.name), clock_tables, control_tables,
                            arcs.pin_figures(cell, corner, pins, results[pins.run.name], mean), leakage)
    for outcome in outcomes.values():
        found.constraints.update(outcome.values)
    return found


def one_corner(corner, entries, arguments):
    """[(cell, Figures)] of one corner; the cells run one after another, the corners side by side."""
    written = []
    for cell in entries:
        netlist = Path(arguments.netlist.format(cell=cell.name))
        if not netlist.is_file():
            raise OSError(f"no extracted netlist {netlist}")
        begun = time.monotonic()
        committed = committed_values(arguments.committed, corner, cell)
        found = figures(cell, corner, netlist.resolve(), arguments.lef.format(cell=cell.name), arguments.work,
                        committed, arguments.full)
        written.append((cell, found))
        key = (cell.name, corner.name)
        print(f"characterise: {cell.name} at {corner.name}: {bench.PROCESSES[key]} ngspice processes, "
              f"{bench.COPIES[key]} copies, {time.monotonic() - begun:.0f} s", flush=True)
    return written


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
            written = {corner: future.result() for corner, future in futures.items()}
        for corner in chosen:
            path = Path(arguments.out) / f"atchain_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.write(corner, written[corner], arguments.command))
    except constraints.StaleError as error:
        print(f"characterise: {error}. Run make characterise and commit lib/.")
        return 1
    except ERRORS as error:
        print(f"characterise: {error}")
        return 1
    processes = sum(bench.PROCESSES.values())
    copies = sum(bench.COPIES.values())
    print(f"characterise: {processes} ngspice processes, {copies} copies, {time.monotonic() - start:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
