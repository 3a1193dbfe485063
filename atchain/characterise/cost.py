"""Cost of one constraint copy: a table's check deck against a deck of one point's pair alone, the point
whose deck runs longest, so that both decks simulate about the same time."""

import argparse
import sys
import time
from pathlib import Path

from .. import cells as cell_table
from . import arcs, bench, constraints, corners
from .__main__ import committed_values


def timed(run, cell, corner, netlist, folder, repeats):
    times = []
    for _ in range(repeats):
        start = time.monotonic()
        bench.execute(run, cell, corner, netlist, folder)
        times.append(time.monotonic() - start)
    return min(times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.characterise.cost")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=corners.CORNERS[0].name)
    parser.add_argument("--table", default="setup_rising_D_rise")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--committed", default="lib")
    parser.add_argument("--work", default="build/characterise/cost")
    parser.add_argument("--repeats", type=int, default=3)
    arguments = parser.parse_args(argv)

    cell = cell_table.cell(arguments.cell)
    corner = corners.corner(arguments.corner)
    netlist = Path(arguments.netlist.format(cell=cell.name)).resolve()
    table = next((entry for entry in constraints.tables(cell) if entry.name == arguments.table), None)
    committed = committed_values(arguments.committed, corner, cell)
    if table is None or not committed:
        print(f"cost: no table {arguments.table} or no committed Liberty for {cell.name} at {corner.name}")
        return 1
    clock = arcs.clock_to_output(cell, corner)
    tables = arcs.clock_tables(cell, corner, clock, bench.execute(clock.run, cell, corner, netlist, arguments.work), 0.0)
    delays = {("clock", sense): tables[("delay", sense)] for sense in ("rise", "fall")}
    values = {point: committed[point] for point in constraints.points(table)}
    whole = constraints.check_plans(cell, values)
    pairs = [constraints.check_plans(cell, {point: value}) for point, value in values.items()]
    pair = max(pairs, key=lambda plans: constraints.deck(cell, corner, "pair", plans)[0].end)
    seconds = {}
    for name, plans in (("pair", pair), ("table", whole)):
        run, _ = constraints.deck(cell, corner, f"{table.name}_{name}", plans)
        seconds[name] = timed(run, cell, corner, netlist, arguments.work, arguments.repeats)
        print(f"cost: {len(plans)} copies, {run.end:.1f} ns, in {seconds[name]:.2f} s")
    per_copy = (seconds["table"] - seconds["pair"]) / (len(whole) - len(pair))
    print(f"cost: {per_copy:.3f} s per copy, {seconds['pair'] - 2 * per_copy:.2f} s per process "
          f"({cell.name} {table.name} at {corner.name}, fastest of {arguments.repeats})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
