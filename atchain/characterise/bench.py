"""A deck of copies with the names of its measures, and a pool that runs decks one process each."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import deck, ngspice


@dataclass
class Run:
    name: str                     # run folder and deck title
    copies: list
    end: float                    # ns
    expected: list = field(default_factory=list)
    may_fail: set = field(default_factory=set)
    analysis: list = None         # lines in place of the transient
    finished: str = ngspice.TRANSIENT
    max_step: int = 100           # ps

    def add(self, copy):
        self.copies.append(copy)
        return len(self.copies) - 1

    def measure(self, index, line, may_fail=False):
        """Add a .meas line to a copy; {k} in it becomes the copy's index."""
        name = line.split()[2].format(k=index)
        self.copies[index].measure(line)
        self.expected.append(name)
        if may_fail:
            self.may_fail.add(name)
        return name


def workers():
    return max(1, len(os.sched_getaffinity(0)))


# every caller may queue decks; only this many ngspice processes run at once
_SLOTS = threading.BoundedSemaphore(workers())


def execute(run, cell, corner, netlist, folder):
    text = deck.text(f"{cell.name} {run.name} at {corner.name}", cell, netlist, corner, run.copies, run.end,
                     run.analysis, run.max_step)
    with _SLOTS:
        return ngspice.run(text, Path(folder) / run.name, run.expected, run.may_fail, run.finished)


def execute_all(runs, cell, corner, netlist, folder):
    """{run name: measures}, with as many processes at once as there are cores."""
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {run.name: pool.submit(execute, run, cell, corner, netlist, folder) for run in runs}
        return {name: future.result() for name, future in futures.items()}
