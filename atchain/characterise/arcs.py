"""Delay, slew and energy tables, pin capacitance and leakage."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import corners, ngspice, state
from .bench import Run
from .deck import Copy, Wave

SETTLE_NS = 0.6           # output settling after an edge, unloaded
SETTLE_NS_PER_PF = 16.0   # and per pF of load
SETTLED = 0.02            # share of the swing an output may still be from its rail before the next edge
GAP = 0.3                 # ns between a data edge and the clock edge that follows it in a delay deck
QUIET = 0.5               # ns between the copy's preparation and its first measured window
MAX_STEP = 10             # ps; a coarser step reads an output slew into 1 fF slow


class ArcError(Exception):
    pass


def settle(load):
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def levels(corner):
    vdd = corner.vdd
    return vdd * corners.DELAY_LEVEL, vdd * corners.SLEW_LOW, vdd * corners.SLEW_HIGH


def output_measures(run, index, sense, start, corner, prefix):
    """Delay from an input edge whose 50% point is at start, and the output's slew."""
    half, low, high = levels(corner)
    q = "v(q_{k})"
    run.measure(index, f".meas tran {prefix}_delay_{{k}} trig at={start:.6g}n targ {q} val={half:.6g} {sense}=1")
    if sense == "rise":
        run.measure(index, f".meas tran {prefix}_slew_{{k}} trig {q} val={low:.6g} rise=1 targ {q} val={high:.6g} rise=1")
    else:
        run.measure(index, f".meas tran {prefix}_slew_{{k}} trig {q} val={high:.6g} fall=1 targ {q} val={low:.6g} fall=1")


def supply_measures(run, index, start, stop, prefix):
    run.measure(index, f".meas tran {prefix}_charge_{{k}} integ i(vvdd_{{k}}) from={start:.6g}n to={stop:.6g}n")


def level_measure(run, index, time, name):
    run.measure(index, f".meas tran {name}_{{k}} find v(q_{{k}}) at={time:.6g}n")


def energy(values, prefix, index, vdd, start, stop, leakage, load=0.0, swing=0.0):
    """Internal energy in pJ: supply energy less the cell's mean leakage (pW) over the window, and less what
    the supply gave the load, C VDD times the swing (V) by which Q rose within the window.

    The load term is taken from the swing rather than as C VDD^2, because a heavy load is still short of its
    rail when the window ends, and the missing share of C VDD^2 is a large part of the internal energy."""
    supplied = -values[f"{prefix}_charge_{index}"] * vdd
    return (supplied - leakage * 1e-12 * (stop - start) * 1e-9 - load * 1e-12 * vdd * swing) * 1e12


def check_level(values, name, index, wanted, corner, what):
    value = values[f"{name}_{index}"]
    if abs(value - wanted * corner.vdd) > SETTLED * corner.vdd:
        raise ArcError(f"{what}: Q is {value:.3f} V where it should be settled at {wanted * corner.vdd:.3f} V")


@dataclass
class Table:
    """A delay deck's plan: the copies' (slew, load), or (side, slew, load), and their edge times."""
    run: Run
    points: list
    times: dict


# DECK GROUPS
# One deck per input slew and load group, each as long as its own ramp and load need. Loads of 64.8 fF
# and more drive output edges of 0.2 ns or longer, so their decks take a 20 ps step. The 1 fF decks give
# the constraint windows and keep the constraint decks' own step, because at the flattest constraint points
# a window 1 ps later moves the value by up to 20 ps.
LOAD_GROUPS = (((0.001, 0.0234, 0.039), MAX_STEP), ((0.0648, 0.108), 20), ((0.18, 0.3), 20))


def groups():
    """(slew, loads, step in ps) of every delay deck."""
    return [(slew, loads, step) for slew in corners.SLEWS for loads, step in LOAD_GROUPS]


def deck_name(kind, slew, loads):
    return f"{kind}/{slew:g}ns_{loads[0]:g}pF"


# CLOCK TO OUTPUT
def clock_to_output(cell, corner, slew, loads, step=MAX_STEP, name=None):
    """Every copy loads a 1 at one clock edge and a 0 at the next, so one deck gives both senses."""
    ramp = corners.ramp(slew)
    fast = corners.ramp(state.FAST)
    wait = settle(max(loads))
    _, ready = state.prepare(cell, 0)
    rise = ready + QUIET + ramp / 2
    fall = rise + ramp / 2 + wait + fast / 2
    data = fall + fast + 0.05
    second = data + GAP + ramp / 2
    end = second + ramp / 2 + wait
    run = Run(name or deck_name("clk_q", slew, loads), [], end, max_step=step)
    points = [(slew, load) for load in loads]
    for _, load in points:
        waves, _ = state.prepare(cell, 0)
        waves[cell.clock] = Wave(0).to(rise, slew, 1).to(fall, state.FAST, 0).to(second, slew, 1)
        waves[state.DATA] = Wave(1).to(data, state.FAST, 0)
        index = run.add(Copy(waves, load))
        output_measures(run, index, "rise", rise, corner, "rise")
        output_measures(run, index, "fall", second, corner, "fall")
        supply_measures(run, index, rise - ramp / 2, fall - fast / 2, "rise")
        supply_measures(run, index, second - ramp / 2, end, "fall")
        level_measure(run, index, rise - ramp / 2, "q_first")
        level_measure(run, index, fall - fast / 2, "q_high")
        level_measure(run, index, end, "q_low")
    return Table(run, points, {"rise": rise, "fall": fall, "second": second, "end": end})


def clock_decks(cell, corner):
    return [clock_to_output(cell, corner, slew, loads, step) for slew, loads, step in groups()]


def clock_copies(cell, corner, table, values, leakage):
    """{(slew, load): {(kind, sense): figure}} of one clock deck."""
    found = {}
    times = table.times
    fast = corners.ramp(state.FAST)
    for index, (slew, load) in enumerate(table.points):
        what = f"{cell.name} {table.run.name} copy {index} (slew {slew} ns, load {load} pF)"
        check_level(values, "q_high", index, 1, corner, what)
        check_level(values, "q_low", index, 0, corner, what)
        half_ramp = corners.ramp(slew) / 2
        found[(slew, load)] = {
            ("delay", "rise"): values[f"rise_delay_{index}"] * 1e9,
            ("delay", "fall"): values[f"fall_delay_{index}"] * 1e9,
            ("slew", "rise"): values[f"rise_slew_{index}"] * 1e9,
            ("slew", "fall"): values[f"fall_slew_{index}"] * 1e9,
            ("energy", "rise"): energy(values, "rise", index, corner.vdd, times["rise"] - half_ramp,
                                       times["fall"] - fast / 2, leakage, load,
                                       values[f"q_high_{index}"] - values[f"q_first_{index}"]),
            ("energy", "fall"): energy(values, "fall", index, corner.vdd, times["second"] - half_ramp, times["end"],
                                       leakage),
        }
    return found


def clock_tables(cell, corner, decks, results, leakage):
    """{(kind, sense): 7 by 7 rows} for cell_rise, cell_fall, the transitions and the energies."""
    found = {}
    for table in decks:
        found |= clock_copies(cell, corner, table, results[table.run.name], leakage)
    return tables_of(found)


def tables_of(found):
    """7 by 7 rows of every figure of {(slew, load): {key: figure}}; every point must be there."""
    missing = [point for point in itertools.product(corners.SLEWS, corners.LOADS) if point not in found]
    if missing:
        raise ArcError(f"no copy gave the point at slew {missing[0][0]} ns and load {missing[0][1]} pF")
    keys = {key for figures in found.values() for key in figures}
    return {key: [[found[(slew, load)][key] for load in corners.LOADS] for slew in corners.SLEWS]
            for key in sorted(keys)}


# CONTROL TO OUTPUT
# RESET_B to Q depends on the levels of clock and data that the control edge meets. Every side state is
# simulated at the least load of each slew, each row of the table is taken from the slowest of them there,
# and a side state that comes within CLOSE of it is simulated again at the row's largest load. Where it is
# the slower one there, its whole row is simulated too and each point takes the slower of the two.
CLOSE = 0.15
PROBE_DELAY = 1.0   # ns that a control arc may take into the least load before its side states are known
LEAD_SIDES = 0.5    # ns after the preparation for clock and data to reach their side levels


def side_states(cell):
    """Levels of clock and data that a control edge may meet, as ((pin, level), ...)."""
    return [((cell.clock, clock), (state.DATA, data)) for clock in (0, 1) for data in (0, 1)]


def control_to_output(cell, corner, plan, name, step=MAX_STEP, delay=PROBE_DELAY):
    """A deck of copies given as (side, slew, load). Every copy holds the value that the control does not
    force, in its side state, and the control's edge forces it. Q settles from the later of the ramp's end
    and delay, the arc's delay at the least load in ns, after the edge."""
    pin, asserted, forced = state.control(cell)
    sense = "fall" if forced == 0 else "rise"
    longest = corners.ramp(max(slew for _, slew, _ in plan))
    wait = settle(max(load for _, _, load in plan))
    _, ready = state.prepare(cell, 1 - forced)
    sides_ready = ready + LEAD_SIDES
    edge = sides_ready + wait + longest / 2
    end = edge + max(longest / 2, delay) + wait
    run = Run(name, [], end, max_step=step)
    for side, slew, load in plan:
        waves, _ = state.prepare(cell, 1 - forced)
        levels = dict(side)
        if levels[cell.clock] != waves[cell.clock].final:
            waves[cell.clock].to(ready + 0.1, state.FAST, levels[cell.clock])
        if levels[state.DATA] != waves[state.DATA].final:
            waves[state.DATA].to(ready + 0.25, state.FAST, levels[state.DATA])
        waves[pin] = Wave(asserted).to(state.RELEASE, state.FAST, 1 - asserted).to(edge, slew, asserted)
        index = run.add(Copy(waves, load))
        start = edge - corners.ramp(slew) / 2
        output_measures(run, index, sense, edge, corner, sense)
        supply_measures(run, index, start, end, sense)
        level_measure(run, index, start, "q_before")
        level_measure(run, index, end, "q_after")
    return Table(run, list(plan), {"edge": edge, "end": end, "sense": sense, "pin": pin, "forced": forced})



def control_sense(cell):
    return "fall" if state.control(cell)[2] == 0 else "rise"


def side_decks(cell, corner):
    """Every side state at the least load, one deck per slew, at the least load's step."""
    load = corners.LOADS[0]
    step = next(step for loads, step in LOAD_GROUPS if load in loads)
    return [control_to_output(cell, corner, [(side, slew, load) for side in side_states(cell)],
                              deck_name("control_sides", slew, (load,)), step)
            for slew in corners.SLEWS]


@dataclass(frozen=True)
class Row:
    """The side states of one row of the control's table, from the side deck at the least load."""
    side: tuple          # the slowest
    near: tuple          # those within CLOSE of it
    delay: float         # ns, the slowest one's delay


def row_sides(copies, sense, close=CLOSE):
    """{slew: Row} at the least load of each slew."""
    load = corners.LOADS[0]
    chosen = {}
    for slew in sorted({slew for _, slew, _ in copies}):
        side = slowest(copies, (slew, load), sense)
        delay = copies[(side, slew, load)][("delay", sense)]
        near = tuple(other for other, other_slew, other_load in copies
                     if (other_slew, other_load) == (slew, load) and other != side
                     and copies[(other, slew, load)][("delay", sense)] >= (1 - close) * delay)
        chosen[slew] = Row(side, near, delay)
    return chosen


def control_decks(cell, corner, rows):
    """Each row's slowest side state at every load past the least, and its near sides at the largest load,
    in the decks of the clock arc's groups. rows is {slew: Row}."""
    decks = []
    heaviest = corners.LOADS[-1]
    for slew, loads, step in groups():
        row = rows[slew]
        # the least load is already in the side deck
        plan = [(row.side, slew, load) for load in loads if load != corners.LOADS[0]]
        if heaviest in loads:
            plan += [(other, slew, heaviest) for other in row.near]
        if not plan:
            continue
        decks.append(control_to_output(cell, corner, plan, deck_name("control_q", slew, loads), step, row.delay))
    return decks


def slower_rows(copies, rows, sense):
    """{slew: [sides]} whose copy at the largest load is slower than the row's own side there."""
    heaviest = corners.LOADS[-1]
    found = {}
    for slew, row in rows.items():
        delay = copies[(row.side, slew, heaviest)][("delay", sense)]
        slower = [other for other in row.near if copies[(other, slew, heaviest)][("delay", sense)] > delay]
        if slower:
            found[slew] = slower
    return found


def extra_decks(cell, corner, rows, slower):
    """Whole rows of the near sides that came out slower at the largest load, past the least load."""
    decks = []
    for slew, loads, step in groups():
        plan = [(side, slew, load) for side in slower.get(slew, []) for load in loads if load != corners.LOADS[0]]
        if plan:
            decks.append(control_to_output(cell, corner, plan, deck_name("control_extra", slew, loads), step,
                                           rows[slew].delay))
    return decks


def control_copies(cell, corner, table, values, leakage):
    """{(side, slew, load): figures} of every copy."""
    found = {}
    sense, forced = table.times["sense"], table.times["forced"]
    for index, (side, slew, load) in enumerate(table.points):
        what = f"{cell.name} {table.run.name} copy {index} ({side_name(side)}, slew {slew} ns, load {load} pF)"
        check_level(values, "q_before", index, 1 - forced, corner, what)
        check_level(values, "q_after", index, forced, corner, what)
        start = table.times["edge"] - corners.ramp(slew) / 2
        found[(side, slew, load)] = {
            ("delay", sense): values[f"{sense}_delay_{index}"] * 1e9,
            ("slew", sense): values[f"{sense}_slew_{index}"] * 1e9,
            ("energy", sense): energy(values, sense, index, corner.vdd, start, table.times["end"], leakage,
                                      load if sense == "rise" else 0.0,
                                      values[f"q_after_{index}"] - values[f"q_before_{index}"]),
        }
    return found


def side_name(side):
    return " ".join(f"{pin}={level}" for pin, level in side)


def slowest(copies, point, sense):
    candidates = [side for side, slew, load in copies if (slew, load) == point]
    return max(candidates, key=lambda side: copies[(side, *point)][("delay", sense)])


def control_tables(cell, copies, sense):
    """7 by 7 tables of the control's arc, each point from the slowest side state simulated there."""
    found = {}
    for slew, load in itertools.product(corners.SLEWS, corners.LOADS):
        if not any((copy_slew, copy_load) == (slew, load) for _, copy_slew, copy_load in copies):
            continue
        found[(slew, load)] = copies[(slowest(copies, (slew, load), sense), slew, load)]
    return tables_of(found)


# INPUT PINS
HELD = 0.1      # share of the swing Q may move while an input toggles


def input_pins(cell, corner, slew):
    """Each input rises and falls at one slew with the output held, for its capacitance and its own energy."""
    ramp = corners.ramp(slew)
    _, ready = state.prepare(cell, 0)
    up = ready + QUIET + ramp / 2
    down = up + ramp + settle(0)
    end = down + ramp / 2 + settle(0)
    pin, asserted, forced = state.control(cell)
    run = Run(f"pins/{slew:g}ns", [], end, max_step=MAX_STEP)
    points = []
    for name in cell.inputs:
        waves, _ = state.prepare(cell, forced)
        if name == pin:
            waves[pin] = Wave(asserted).to(up, slew, 1 - asserted).to(down, slew, asserted)
        else:
            level = waves[name].level
            waves[name] = Wave(level).to(up, slew, 1 - level).to(down, slew, level)
        index = run.add(Copy(waves, corners.CONSTRAINT_LOAD))
        source = f"i(v{name.lower()}_{{k}})"
        first, second = ("rise", "fall") if waves[name].level == 0 else ("fall", "rise")
        for sense, start, stop in ((first, up - ramp / 2, down - ramp / 2), (second, down - ramp / 2, end)):
            run.measure(index, f".meas tran {sense}_input_{{k}} integ {source} from={start:.6g}n to={stop:.6g}n")
            supply_measures(run, index, start, stop, sense)
        run.measure(index, f".meas tran q_most_{{k}} max v(q_{{k}}) from={up - ramp / 2:.6g}n to={end:.6g}n")
        run.measure(index, f".meas tran q_least_{{k}} min v(q_{{k}}) from={up - ramp / 2:.6g}n to={end:.6g}n")
        points.append((name, slew, first, up - ramp / 2, down - ramp / 2, end))
    return Table(run, points, {"forced": forced})


def pin_decks(cell, corner):
    return [input_pins(cell, corner, slew) for slew in corners.SLEWS]


def pin_figures(cell, corner, decks, results, leakage):
    """{pin: {"capacitance": {sense: pF}, "energy": {sense: [pJ per slew]}}} from the decks of every slew."""
    found = {}
    for table in decks:
        values = results[table.run.name]
        rail = table.times["forced"] * corner.vdd
        for index, (name, slew, first, start, middle, stop) in enumerate(table.points):
            for measure in ("q_most", "q_least"):
                if abs(values[f"{measure}_{index}"] - rail) > HELD * corner.vdd:
                    raise ArcError(f"{cell.name} {table.run.name} copy {index} ({name}): Q moved while {name} toggled")
            second = "fall" if first == "rise" else "rise"
            for sense, begin, end in ((first, start, middle), (second, middle, stop)):
                charge = values[f"{sense}_input_{index}"]
                found[(name, slew, sense)] = ((-charge if sense == "rise" else charge) / corner.vdd * 1e12,
                                              energy(values, sense, index, corner.vdd, begin, end, leakage))
    figures = {}
    for name in cell.inputs:
        missing = [slew for slew in corners.SLEWS if (name, slew, "rise") not in found]
        if missing:
            raise ArcError(f"{cell.name}: no pins copy of {name} at slew {missing[0]} ns")
        figures[name] = {
            "capacitance": {sense: found[(name, corners.SLEWS[0], sense)][0] for sense in ("rise", "fall")},
            "energy": {sense: [found[(name, slew, sense)][1] for slew in corners.SLEWS] for sense in ("rise", "fall")},
        }
    return figures


# LEAKAGE
def internal_nodes(netlist, name):
    """Nets of a subcircuit that are not its ports, in the order they first appear."""
    ports, nodes, inside = [], [], False
    for line in _logical_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].lower() in "xm":
            first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
            nodes += words[1:first_parameter - 1]
        elif inside and words[0][0].lower() in "crl":
            nodes += words[1:3]
    if not ports:
        raise ArcError(f"{netlist} holds no subcircuit {name}")
    return [node for node in dict.fromkeys(nodes) if node not in ports and node != "0"]


def _logical_lines(netlist):
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def states(cell):
    """Every input state with each stored value that the controls allow, as {pin: level} with Q."""
    pin, asserted, forced = state.control(cell)
    found = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        chosen = dict(zip(cell.inputs, levels))
        stored_values = [forced] if chosen[pin] == asserted else [0, 1]
        for stored in stored_values:
            found.append(chosen | {cell.output: stored})
    return found


def when(cell, levels):
    return "&".join(("" if levels[name] else "!") + name for name in cell.pins)


def leakage_states(cell, corner, nodes):
    """Each copy takes its stored value, then its inputs move to the state one at a time.

    A node that the state leaves floating drifts for microseconds, so the supply current at the end of
    this transient is not the leakage. The transient only gives every node's voltage for the operating point."""
    pin, asserted, forced = state.control(cell)
    _, ready = state.prepare(cell, 1 - forced)
    step = 0.3
    end = ready + step * (len(cell.inputs) + 1) + 1.0
    run = Run("leakage_states", [], end)
    chosen_states = states(cell)
    order = [cell.clock, state.DATA] + [other for other in cell.inputs if other not in (cell.clock, state.DATA)]
    for levels in chosen_states:
        waves, _ = state.prepare(cell, levels[cell.output])
        time = ready + step
        for name in order:
            if waves[name].final != levels[name]:
                waves[name].to(time, state.FAST, levels[name])
            time += step
        index = run.add(Copy(waves, corners.CONSTRAINT_LOAD))
        for number, node in enumerate(nodes):
            run.measure(index, f".meas tran node{number}_{{k}} find v(x{{k}}.{node}) at={end:.6g}n")
    return Table(run, chosen_states, {"end": end})


def leakage(cell, corner, states_table, values, nodes):
    """The operating point of every state, started from the node voltages that the transient left."""
    run = Run("leakage", [], 0.0, finished=ngspice.OPERATING_POINT)
    nodesets = []
    for index, levels in enumerate(states_table.points):
        waves = {name: Wave(levels[name]) for name in cell.inputs}
        run.add(Copy(waves, corners.CONSTRAINT_LOAD))
        for number, node in enumerate(nodes):
            nodesets.append(f".nodeset v(x{index}.{node})={values[f'node{number}_{index}']:.6g}")
    names = []
    for index in range(len(run.copies)):
        names += [f"leak_{index}", f"q_op_{index}"]
    run.expected = names
    lets = [f"let leak_{index} = i(vvdd_{index})\nlet q_op_{index} = v(q_{index})" for index in range(len(run.copies))]
    run.analysis = nodesets + [".control", "op", *lets, "print " + " ".join(names), "echo operating point done",
                               ".endc"]
    return Table(run, states_table.points, {})


def leakage_figures(cell, corner, table, values):
    """[(when, pW)] in the order of the states."""
    found = []
    for index, levels in enumerate(table.points):
        wanted = levels[cell.output] * corner.vdd
        if abs(values[f"q_op_{index}"] - wanted) > SETTLED * corner.vdd:
            raise ArcError(f"{cell.name} leakage state {when(cell, levels)}: Q is {values[f'q_op_{index}']:.3f} V "
                           "at the operating point")
        found.append((when(cell, levels), -values[f"leak_{index}"] * corner.vdd * 1e12))
    return found
