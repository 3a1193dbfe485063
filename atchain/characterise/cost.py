import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import cells as cell_table
from . import bench, constraints, corners, liberty, ngspice

INSTANCE = re.compile(r"^x\d+ ", re.M)


class CostError(Exception):
    pass


# CPU-SECONDS FROM THE RUN FOLDERS

@dataclass
class Tally:
    seconds: float = 0.0   # CPU, user and system
    processes: int = 0
    copies: int = 0


def total(tallies):
    summed = Tally()
    for tally in tallies:
        summed.seconds += tally.seconds
        summed.processes += tally.processes
        summed.copies += tally.copies
    return summed


def cpu_seconds(folder):
    """The CPU time that ngspice.run appended to the folder's deck.log."""
    log = Path(folder) / "deck.log"
    if not log.is_file():
        raise CostError(f"{folder}: no deck.log")
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.lower().startswith("cpu time")]
    if not lines:
        raise CostError(f"{folder}: deck.log has no CPU time line")
    if len(lines) > 1:
        raise CostError(f"{folder}: deck.log has {len(lines)} CPU time lines")
    value = lines[0][len(ngspice.CPU_LINE):].strip()
    if not lines[0].startswith(ngspice.CPU_LINE + " ") or not re.fullmatch(r"\d+\.?\d*", value):
        raise CostError(f"{folder}: deck.log reads '{lines[0]}' for its CPU time")
    return float(value)


def place(folder):
    """(cell, corner, deck kind) of a run folder, from the corner folder in its path."""
    parts = Path(folder).resolve().parts
    for index in range(len(parts) - 1, 0, -1):
        if parts[index] in corners.BY_NAME:
            if index == len(parts) - 1:
                raise CostError(f"{folder}: a run folder directly in its corner folder has no deck kind")
            return parts[index - 1], parts[index], parts[index + 1]
    raise CostError(f"{folder}: no corner folder ({', '.join(corners.BY_NAME)}) in its path")


def summary(folder):
    """{(cell, corner): {deck kind: Tally}} over every run folder (one holding a deck.sp) under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no such folder")
    runs = sorted(deck.parent for deck in folder.rglob("deck.sp"))
    if not runs:
        raise CostError(f"{folder}: no run folders, as no folder under it holds a deck.sp")

    found = {}
    problems = []
    for run in runs:
        try:
            cell, corner, kind = place(run)
            seconds = cpu_seconds(run)
        except CostError as error:
            problems.append(str(error))
            continue
        tally = found.setdefault((cell, corner), {}).setdefault(kind, Tally())
        tally.seconds += seconds
        tally.processes += 1
        tally.copies += len(INSTANCE.findall((run / "deck.sp").read_text(errors="replace")))

    # every bad folder is named at once, so that one pass over a build finds them all
    if problems:
        raise CostError("\n".join(problems))
    return found


def row(name, tally):
    return f"{name:<28} {tally.processes:>9} {tally.copies:>7} {tally.seconds:>12.2f}"


def report(found):
    lines = []
    for (cell, corner), kinds in sorted(found.items()):
        lines += [f"{cell} at {corner}", f"{'deck':<28} {'processes':>9} {'copies':>7} {'CPU-seconds':>12}"]
        lines += [row(kind, tally) for kind, tally in sorted(kinds.items())]
        lines += [row("all", total(kinds.values())), ""]
    every = total(tally for kinds in found.values() for tally in kinds.values())
    lines.append(f"total: {every.processes} ngspice processes, {every.copies} copies, {every.seconds:.2f} CPU-seconds")
    return "\n".join(lines)


def summary_main(argv):
    parser = argparse.ArgumentParser(prog="python -m atchain.characterise.cost summary",
                                     description="CPU-seconds, ngspice processes and copies per cell, corner and "
                                                 "deck kind, from the run folders' deck.log")
    parser.add_argument("folder", nargs="?", default="build/characterise",
                        help="the characteriser's work folder, or one cell's or corner's folder in it")
    arguments = parser.parse_args(argv)
    try:
        print(report(summary(arguments.folder)))
    except (CostError, OSError) as error:
        print(f"cost: {error}")
        return 1
    return 0


# COST OF ONE CONSTRAINT COPY

def timed(run, cell, corner, netlist, folder, repeats):
    times = []
    for _ in range(repeats):
        start = time.monotonic()
        bench.execute(run, cell, corner, netlist, folder)
        times.append(time.monotonic() - start)
    return min(times)


def copy_main(argv):
    """A table's check deck against a deck of one point's pair alone, the point whose deck runs longest, so
    that both decks simulate about the same time. The difference over the extra copies is the cost of one."""
    parser = argparse.ArgumentParser(prog="python -m atchain.characterise.cost",
                                     description="Cost of one constraint copy. Given 'summary FOLDER' in place "
                                                 "of a cell, it prints the CPU-seconds of the characteriser's "
                                                 "run folders.")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=corners.CORNERS[0].name)
    parser.add_argument("--table", default="setup_rising_D_rise")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--committed", default="lib")
    parser.add_argument("--work", default="build/cost")
    parser.add_argument("--repeats", type=int, default=3)
    arguments = parser.parse_args(argv)

    try:
        cell = cell_table.cell(arguments.cell)
        corner = corners.corner(arguments.corner)
    except KeyError as error:
        print(f"cost: {error.args[0]}")
        return 1
    known = constraints.tables(cell)
    table = next((entry for entry in known if entry.name == arguments.table), None)
    if table is None:
        print(f"cost: {cell.name} has no table {arguments.table}; its tables are "
              f"{', '.join(entry.name for entry in known)}")
        return 1

    try:
        committed = liberty.committed_values(arguments.committed, corner, cell)
    except liberty.LibertyError as error:
        print(f"cost: {error}")
        return 1
    if not committed:
        print(f"cost: no committed Liberty for {cell.name} at {corner.name} in {arguments.committed}")
        return 1
    missing = [point for point in constraints.points(table) if point not in committed]
    if missing:
        print(f"cost: {arguments.committed} holds no {table.name} of {cell.name} at {corner.name} in the form "
              "that the characteriser writes")
        return 1

    # Run folders go under CELL/CORNER, as the characteriser's do, and outside build/characterise, so that
    # a summary can read them and they are not counted with the characterisation.
    netlist = Path(arguments.netlist.format(cell=cell.name)).resolve()
    work = Path(arguments.work) / cell.name / corner.name
    library = liberty.parse((Path(arguments.committed) / f"atchain_{corner.name}.lib").read_text())
    delays = liberty.window_delays(library, cell, cell.name)
    values = {point: committed[point] for point in constraints.points(table)}
    whole = constraints.check_plans(cell, values)
    pairs = [constraints.check_plans(cell, {point: value}) for point, value in values.items()]
    pair = max(pairs, key=lambda plans: constraints.deck(cell, corner, "pair", plans)[0].end)

    seconds = {}
    for name, plans in (("pair", pair), ("table", whole)):
        run, _ = constraints.deck(cell, corner, f"{table.name}_{name}", plans)
        seconds[name] = timed(run, cell, corner, netlist, work, arguments.repeats)
        print(f"cost: {len(plans)} copies, {run.end:.1f} ns, in {seconds[name]:.2f} s")

    per_copy = (seconds["table"] - seconds["pair"]) / (len(whole) - len(pair))
    print(f"cost: {per_copy:.3f} s per copy, {seconds['pair'] - 2 * per_copy:.2f} s per process "
          f"({cell.name} {table.name} at {corner.name}, fastest of {arguments.repeats})")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["summary"]:
        return summary_main(argv[1:])
    return copy_main(argv)


if __name__ == "__main__":
    sys.exit(main())
