"""How a copy gets its stored value before the stimulus, and the other inputs' levels."""

import itertools
import re

from . import corners
from .deck import Wave

RELEASE = 0.05      # ns, the asynchronous control is released after the DC solution
LOAD_EDGE = 0.2     # ns, the clock edge that loads a 1 where the control leaves a 0
LOAD_HIGH = 0.6     # ns, how long that clock stays high
FAST = corners.SLEWS[0]
DATA = "D"


def evaluate(expression, levels):
    """A cell table function with levels {name: 0 or 1}. Python's ~ & ^ | bind as the table's ! & ^ | do."""
    return eval(expression.replace("!", "~"), {}, dict(levels)) & 1


def controls(cell):
    """(pin, level that asserts it, stored value it forces) of each asynchronous control, clear first."""
    found = []
    for expression, value in ((cell.clear, 0), (cell.preset, 1)):
        if expression:
            match = re.fullmatch(r"(!?)(\w+)", expression)
            if not match:
                raise ValueError(f"{cell.name}: cannot read control '{expression}'")
            found.append((match[2], 0 if match[1] else 1, value))
    return found


def control(cell):
    """The control that prepares every copy."""
    found = controls(cell)
    if not found:
        raise ValueError(f"{cell.name} has no asynchronous control")
    return found[0]


def sides(cell, data=DATA):
    """Levels of the inputs other than clock, data and controls under which the next state is the data input."""
    fixed = {cell.clock, data} | {control(cell)[0]} | {pin for pin, _, _ in extra_controls(cell)}
    others = [pin for pin in cell.inputs if pin not in fixed]
    for levels in itertools.product((0, 1), repeat=len(others)):
        chosen = dict(zip(others, levels))
        if all(evaluate(cell.next_state, chosen | {data: value, "IQ": 1 - value}) == value for value in (0, 1)):
            return chosen
    raise ValueError(f"no levels of {', '.join(others)} make {cell.name} load {data}")


def extra_controls(cell):
    """Controls past the first, held released."""
    return controls(cell)[1:]


def prepare(cell, stored):
    """Waves that leave the copy holding stored with the clock low, and the time from which it does.

    The control is asserted for the DC solution, which fixes every node, and released at RELEASE.
    Where it forces the other value, a clock pulse loads stored through the data input."""
    pin, asserted, forced = control(cell)
    waves = {pin: Wave(asserted).to(RELEASE, FAST, 1 - asserted)}
    for other, level, _ in extra_controls(cell):
        waves[other] = Wave(1 - level)
    for other, level in sides(cell).items():
        waves[other] = Wave(level)
    clock = Wave(0)
    data = Wave(stored)
    ready = RELEASE + corners.ramp(FAST)
    if forced != stored:
        clock.to(LOAD_EDGE, FAST, 1).to(LOAD_EDGE + LOAD_HIGH, FAST, 0)
        ready = LOAD_EDGE + LOAD_HIGH + corners.ramp(FAST)
    waves[cell.clock] = clock
    waves[DATA] = data
    return waves, ready
