"""Setup, hold, recovery, removal and pulse width: copies that pass or fail at an offset, in decks of each point."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from typing import NamedTuple

from . import corners, state
from .bench import Run, execute
from .deck import Copy, Wave

PUSHOUT = 0.25       # Q may cross 50% this share of the fastest CLK to Q delay later than its own
RAIL = 0.1           # share of the swing Q may be from its rail at the end of the window
SETTLE_WINDOW = 1.5  # ns that Q must hold after the last ramp ends
LEAD = 0.3           # ns between the preparation and the first stimulus edge
SAFE = 0.5           # ns of setup and hold that are never in question
HIGH = 0.6           # ns the clock stays at its rail before a low pulse
SWEEP = 1            # copies per point and level of a full search
CHECK_ROUNDS = 24    # check decks per point in a full search
COPY_LIMIT = 400     # copies per point in a full search
WIDEN = 3            # times a search range may be widened
NOISE = 0.0005       # ns; a crossing moves a little with the other copies of its deck, so the committed
                     # copy may cross this late and the tighter one must cross this much later, or less
                     # where the pair crosses closer together than this
MAX_STEP = 10        # ps, the step of the 1 fF delay decks that give the windows


class ConstraintError(Exception):
    pass


class StaleError(ConstraintError):
    """Committed values that do not bracket, one line each."""
    def __init__(self, lines):
        self.lines = list(lines)
        super().__init__("; ".join(self.lines))


@dataclass(frozen=True)
class Table:
    timing_type: str     # Liberty timing_type
    pin: str             # constrained pin
    sense: str           # rise_constraint or fall_constraint
    kind: str            # setup hold recovery removal high low control

    @property
    def name(self):
        return f"{self.timing_type}_{self.pin}_{self.sense}"

    @property
    def pulse(self):
        return self.timing_type == "min_pulse_width"


@dataclass(frozen=True)
class Point:
    table: Table
    slew: float          # constrained pin, ns
    related: float       # clock, ns

    def label(self, cell):
        if self.table.pulse:
            return f"{cell.name} {self.table.name} at {self.table.pin} slew {self.slew} ns"
        return f"{cell.name} {self.table.name} at {self.table.pin} slew {self.slew} ns, clock slew {self.related} ns"


def tables(cell):
    control, asserted, _ = state.control(cell)
    release = "rise" if asserted == 0 else "fall"
    assertion = "fall" if asserted == 0 else "rise"
    clock = cell.clock
    return [
        Table("setup_rising", state.DATA, "rise", "setup"),
        Table("setup_rising", state.DATA, "fall", "setup"),
        Table("hold_rising", state.DATA, "rise", "hold"),
        Table("hold_rising", state.DATA, "fall", "hold"),
        Table("recovery_rising", control, release, "recovery"),
        Table("removal_rising", control, release, "removal"),
        Table("min_pulse_width", clock, "rise", "high"),
        Table("min_pulse_width", clock, "fall", "low"),
        Table("min_pulse_width", control, assertion, "control"),
    ]


def points(table):
    if table.pulse:
        return [Point(table, slew, slew) for slew in corners.CONSTRAINT_SLEWS]
    return [Point(table, slew, related) for slew in corners.CONSTRAINT_SLEWS for related in corners.CONSTRAINT_SLEWS]


class Variant(NamedTuple):
    stored: int          # value the copy must end up holding
    side: tuple = ()     # (pin, level) of the other inputs during a control pulse


def variants(cell, table):
    """The copies of one offset: a removal copy keeps the forced value, and a pulse width is taken at both
    stored values, and for a control pulse at every level of clock and data."""
    _, _, forced = state.control(cell)
    if table.kind == "setup":
        return [Variant(1 if table.sense == "rise" else 0)]
    if table.kind == "hold":
        return [Variant(0 if table.sense == "rise" else 1)]
    if table.kind == "recovery":
        return [Variant(1 - forced)]
    if table.kind == "removal":
        return [Variant(forced)]
    if table.kind == "control":
        return [Variant(forced, ((cell.clock, clock), (state.DATA, data))) for clock in (0, 1) for data in (0, 1)]
    return [Variant(stored) for stored in (0, 1)]


def smallest(point):
    """The least offset in ps a copy can be drawn at, or None where any offset can. A pulse cannot be
    narrower than its own full ramp at the point's slew."""
    if not point.table.pulse:
        return None
    return math.ceil(corners.ramp(point.slew) * 1000) + 1


# COPIES
@dataclass
class Plan:
    point: Point
    variant: Variant
    offset: int          # ps
    lead: float = 0.0    # ns from the preparation to the capture edge
    trail: float = 0.0   # ns from the capture edge to the last ramp's end

    @property
    def stored(self):
        return self.variant.stored

    @property
    def slews(self):
        """(constrained, related) slews in ns."""
        return self.point.slew, self.point.related


def extent(cell, plan):
    """(lead, trail) of a copy, in ns around its capture edge."""
    offset = plan.offset / 1000
    constrained, clock = (corners.ramp(slew) for slew in plan.slews)
    fast = corners.ramp(state.FAST)
    kind = plan.point.table.kind
    if kind in ("setup", "recovery"):
        return max(clock / 2, offset + constrained / 2), max(clock / 2, -offset + constrained / 2)
    if kind in ("hold", "removal"):
        return SAFE + fast + max(clock / 2, -offset + constrained / 2), max(clock / 2, offset + constrained / 2)
    if kind == "high":
        return SAFE + fast + clock / 2, offset + clock / 2
    if kind == "low":
        return 1.5 * clock + HIGH + offset, clock / 2
    return SAFE + 2 * fast + constrained / 2, offset + constrained / 2


def prepared(cell, plan):
    """The value a copy holds before its stimulus."""
    if plan.point.table.kind in ("recovery", "removal"):
        return state.control(cell)[2]
    return 1 - plan.stored


def build(cell, plan, capture):
    """The copy's waves with its capture edge (or the control's edge) at capture ns."""
    offset = plan.offset / 1000
    kind = plan.point.table.kind
    slew, related = plan.slews
    control, asserted, forced = state.control(cell)
    stored = plan.stored
    waves, ready = state.prepare(cell, prepared(cell, plan))
    early = ready + LEAD
    data, clock = waves[state.DATA], waves[cell.clock]
    if kind == "setup":
        data.to(capture - offset, slew, stored)
        clock.to(capture, related, 1)
    elif kind == "hold":
        data.to(early, state.FAST, stored).to(capture + offset, slew, 1 - stored)
        clock.to(capture, related, 1)
    elif kind in ("recovery", "removal"):
        waves[state.DATA] = Wave(1 - forced)
        release = capture - offset if kind == "recovery" else capture + offset
        waves[control] = Wave(asserted).to(release, slew, 1 - asserted)
        clock.to(capture, related, 1)
    elif kind == "high":
        data.to(early, state.FAST, stored)
        clock.to(capture, related, 1).to(capture + offset, related, 0)
    elif kind == "low":
        # Data moves only once the rising ramp has ended. At a 2.5 ns clock slew hold on D rising is 262 ps at
        # typ_1p20V_25C, so a move 0.25 ns after the 50% point would load the value before the low pulse.
        first = early + corners.ramp(related) / 2
        data.to(first + corners.ramp(related) / 2 + SAFE / 2, state.FAST, stored)
        clock.to(first, related, 1).to(capture - offset, related, 0).to(capture, related, 1)
    else:
        # clock first, so that a clock edge loads the held value before data moves
        levels = dict(plan.variant.side)
        if levels[cell.clock] != clock.final:
            clock.to(early, state.FAST, levels[cell.clock])
        if levels[state.DATA] != data.final:
            data.to(early + corners.ramp(state.FAST) + 0.1, state.FAST, levels[state.DATA])
        waves[control].to(capture, slew, asserted).to(capture + offset, slew, 1 - asserted)
    return Copy(waves, corners.CONSTRAINT_LOAD), ready


def deck(cell, corner, name, plans):
    """One deck of copies whose capture edges share one time, as early as the slowest copy allows."""
    for plan in plans:
        plan.lead, plan.trail = extent(cell, plan)
    capture = max(state.prepare(cell, prepared(cell, plan))[1] + LEAD + plan.lead for plan in plans)
    end = capture + max(plan.trail for plan in plans) + SETTLE_WINDOW
    run = Run(name, [], end, max_step=MAX_STEP)
    half = corners.DELAY_LEVEL * corner.vdd
    for plan in plans:
        copy, ready = build(cell, plan, capture)
        index = run.add(copy)
        run.measure(index, f".meas tran q_start_{{k}} find v(q_{{k}}) at={ready + LEAD / 2:.6g}n")
        run.measure(index, f".meas tran q_end_{{k}} find v(q_{{k}}) at={end:.6g}n")
        if plan.point.table.kind == "removal":
            extreme = "max" if plan.stored == 0 else "min"
            start = capture - corners.ramp(plan.slews[1]) / 2
            run.measure(index, f".meas tran q_peak_{{k}} {extreme} v(q_{{k}}) from={start:.6g}n to={end:.6g}n")
        else:
            # timed from the capture edge, because an absolute time prints to 0.01 ps only
            run.measure(index, f".meas tran q_delay_{{k}} trig at={capture:.9g}n targ v(q_{{k}}) val={half:.6g} "
                        "cross=LAST", may_fail=True)
    return run, capture


def settled(corner, plan, index, values):
    return abs(values[f"q_end_{index}"] - plan.stored * corner.vdd) <= RAIL * corner.vdd


def passes(cell, corner, plan, index, values, window):
    """Whether copy index ended with its value in the window, the ns after capture by which Q must cross 50%."""
    vdd = corner.vdd
    start_level = plan.stored if plan.point.table.kind == "removal" else 1 - plan.stored
    start = values[f"q_start_{index}"]
    if abs(start - start_level * vdd) > RAIL * vdd:
        raise ConstraintError(f"{plan.point.label(cell)}: copy at {plan.offset} ps starts with Q at {start:.3f} V, "
                              f"not at its prepared {start_level}")
    ended = settled(corner, plan, index, values)
    if plan.point.table.kind == "removal":
        peak = values[f"q_peak_{index}"]
        return ended and (peak < vdd / 2 if plan.stored == 0 else peak > vdd / 2)
    delay = values[f"q_delay_{index}"]
    if not ended:
        return False
    if delay is None:
        raise ConstraintError(f"{plan.point.label(cell)}: copy at {plan.offset} ps ends at its value "
                              "but its 50% crossing was not measured")
    return delay * 1e9 <= window


# NOMINAL DELAYS
def interpolate(slews, values, slew):
    if slew <= slews[0]:
        return values[0]
    for index in range(1, len(slews)):
        if slew <= slews[index]:
            share = (slew - slews[index - 1]) / (slews[index] - slews[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(cell, plan, delays):
    """ns after the capture edge by which Q must cross 50%: the cell's own CLK or control to Q delay at the
    constraint load and the copy's slew, and PUSHOUT of that delay at the fastest slew.

    The margin is not a share of the delay at the copy's own slew, because at a 2.5 ns clock that would put
    the limit 170 ps into the latch's metastable tail, where no two decks agree on the crossing.
    delays is {("clock" or "control", sense): 7 by 7 rows} from the delay decks."""
    sense = "rise" if plan.stored == 1 else "fall"
    source = "control" if plan.point.table.kind == "control" else "clock"
    slew = plan.slews[0] if source == "control" else plan.slews[1]
    rows = delays[(source, sense)]
    column = corners.LOADS.index(corners.CONSTRAINT_LOAD)
    delay = interpolate(corners.SLEWS, [row[column] for row in rows], slew)
    return delay + PUSHOUT * rows[0][column]


# CHECK AND SEARCH
# Every point has decks of its own, so that a point's verdict depends on its own copies alone: the check deck
# (the committed value and 1 ps tighter for each variant) is the same in CI and at the end of a search.
@dataclass
class Outcome:
    runs: int = 0
    copies: int = 0
    values: dict = field(default_factory=dict)    # Point -> ps

    @classmethod
    def joined(cls, counts, values):
        """One table's outcome from the counts of its points."""
        return cls(sum(count.runs for count in counts), sum(count.copies for count in counts), values)


def point_folder(table, point):
    if table.pulse:
        return f"{table.name}/{point.slew:g}ns"
    return f"{table.name}/{point.slew:g}ns_{point.related:g}ns"


def allowances(corner, plans, values):
    """ns by which each copy's window is widened (narrowed where negative): NOISE for the committed copy of a
    check pair and -NOISE for the tighter one, or the pair's own crossing step where that is less.

    Where Q's crossing moves 0.05 ps per ps of offset (a 2.5 ns D slew), a fixed NOISE let values several ps
    from the limit bracket. Cut to the pair's step, the allowance is never more than about 1 ps of offset."""
    offsets = {(plan.point, plan.variant, plan.offset): index for index, plan in enumerate(plans)}
    found = []
    for index, plan in enumerate(plans):
        tighter = offsets.get((plan.point, plan.variant, plan.offset - 1))
        looser = offsets.get((plan.point, plan.variant, plan.offset + 1))
        committed, other = (index, tighter) if looser is None else (looser, index)
        allowance = NOISE
        if other is not None and all(settled(corner, plans[k], k, values) for k in (committed, other)):
            late, early = values.get(f"q_delay_{other}"), values.get(f"q_delay_{committed}")
            if late is not None and early is not None:
                allowance = min(NOISE, max(0.0, late - early) * 1e9)
        found.append(allowance if looser is None else -allowance)
    return found


def simulate(cell, corner, netlist, folder, name, plans, delays, paired=False):
    """Whether each copy passes. Paired plans are check pairs, whose windows take their allowances."""
    if len(plans) > 1 and all(plan.point.table.kind == "removal" for plan in plans):
        # A removal copy fails where the master resolves to the other value, an edge that a copy beside it in
        # one deck moves by about a picosecond, so each copy runs in a deck of its own.
        return [simulate(cell, corner, netlist, folder, f"{name}/{index}", [plan], delays)[0]
                for index, plan in enumerate(plans)]
    run, _ = deck(cell, corner, name, plans)
    values = execute(run, cell, corner, netlist, folder)
    slacks = allowances(corner, plans, values) if paired else [0.0] * len(plans)
    return [passes(cell, corner, plan, index, values, window(cell, plan, delays) + slack)
            for index, (plan, slack) in enumerate(zip(plans, slacks))]


def check_plans(cell, values):
    plans = []
    for point, value in values.items():
        for variant in variants(cell, point.table):
            plans.append(Plan(point, variant, value))
            if smallest(point) is None or value - 1 >= smallest(point):
                plans.append(Plan(point, variant, value - 1))
    return plans


def bracket(cell, point, value, results):
    """(holds, tighter passes) at value and value - 1 ps over the point's variants."""
    at_value = [ok for plan, ok in results if plan.point == point and plan.offset == value]
    tighter = [ok for plan, ok in results if plan.point == point and plan.offset == value - 1]
    return all(at_value), bool(tighter) and all(tighter)


def check_point(cell, corner, netlist, folder, point, value, delays, outcome, name="check"):
    """None if the point's pair brackets at value, else 'loose', 'fails' or 'short'. A pulse narrower than
    its own ramp cannot be drawn, so such a value is 'short' without a deck."""
    if smallest(point) is not None and value < smallest(point):
        return "short"
    plans = check_plans(cell, {point: value})
    deck_name = f"{point_folder(point.table, point)}/{name}"
    results = list(zip(plans, simulate(cell, corner, netlist, folder, deck_name, plans, delays, True)))
    outcome.runs += 1
    outcome.copies += len(plans)
    holds, tighter = bracket(cell, point, value, results)
    return None if holds and not tighter else ("fails" if not holds else "loose")


def in_parallel(work, items):
    """{item: work(item)} with a thread per item; the bench's slots bound the ngspice processes."""
    items = list(items)
    with ThreadPoolExecutor(max(1, len(items))) as pool:
        futures = {item: pool.submit(work, item) for item in items}
        return {item: future.result() for item, future in futures.items()}


def stale_line(cell, corner, point, value, verdict):
    result = "fails" if verdict == "fails" else "passes 1 ps tighter"
    if verdict == "short":
        result = f"is under the least pulse of its edges, {smallest(point) / 1000:.3f} ns"
    return f"{point.label(cell)} at {corner.name}: {value / 1000:.3f} ns {result}"


def confirm(cell, corner, netlist, folder, table, values, delays):
    """CI's check of committed values: a pair that does not bracket is a stale Liberty. Every point of the
    table is checked before the error names the stale ones."""
    counts = {point: Outcome() for point in values}
    verdicts = in_parallel(lambda point: check_point(cell, corner, netlist, folder, point, values[point], delays,
                                                     counts[point]),
                           values)
    outcome = Outcome.joined(counts.values(), dict(values))
    stale = [stale_line(cell, corner, point, values[point], verdict) for point, verdict in verdicts.items() if verdict]
    if stale:
        raise StaleError(stale)
    return outcome


def initial_range(point):
    if point.table.pulse:
        return smallest(point), smallest(point) + 1500
    span = round((corners.ramp(point.slew) + corners.ramp(point.related)) / 2 * 1000) + 500
    return -span, span + 500


def narrow(tried):
    """(largest failing offset, least passing offset above it) of [(offset, passed)]; None where there is none.
    A pass below a failure does not count, so a rare early pass cannot make a value too small."""
    failing = [offset for offset, ok in tried if not ok]
    largest = max(failing) if failing else None
    passing = [offset for offset, ok in tried if ok and (largest is None or offset > largest)]
    return largest, min(passing) if passing else None


def worst(found, point, point_variants):
    """A point's value: the greatest of its variants' least passing offsets."""
    return max(found[(point, variant)] for variant in point_variants)


def spend(cell, corner, point, outcome, copies):
    outcome.copies += copies
    if outcome.copies > COPY_LIMIT:
        raise ConstraintError(f"{point.label(cell)} at {corner.name}: the search passed {COPY_LIMIT} copies")


def sweep(cell, corner, netlist, folder, point, delays, outcome):
    """Least passing offset in ps of each variant of the point, by levels of SWEEP copies between a failing
    and a passing bound. A bound that turns out wrong moves the range, at most WIDEN times."""
    wanted = [(point, variant) for variant in variants(cell, point.table)]
    ranges = {key: initial_range(key[0]) for key in wanted}
    untried = {key: True for key in wanted}      # whether the bounds themselves still need copies
    moves = {key: 0 for key in wanted}
    known = {}
    level = 0
    while len(known) < len(wanted):
        open_keys = [key for key in wanted if key not in known]
        plans = []
        for key in open_keys:
            low, high = ranges[key]
            offsets = {low + (high - low) * step // (SWEEP + 1) for step in range(1, SWEEP + 1)} - {low, high}
            if untried[key]:
                offsets |= {low, high}
            plans += [Plan(key[0], key[1], offset) for offset in sorted(offsets)]
        spend(cell, corner, point, outcome, len(plans))
        results = simulate(cell, corner, netlist, folder, f"{point_folder(point.table, point)}/search{level}",
                           plans, delays)
        outcome.runs += 1
        level += 1
        for key in open_keys:
            tried = sorted((plan.offset, ok) for plan, ok in zip(plans, results) if (plan.point, plan.variant) == key)
            low, high = ranges[key]
            if not untried[key]:
                tried = [(low, False)] + tried + [(high, True)]
            untried[key] = False
            failing, passing = narrow(tried)
            if failing is None and low == smallest(key[0]):
                known[key] = low
            elif failing is None or passing is None:
                moves[key] += 1
                if moves[key] > WIDEN:
                    raise ConstraintError(f"{key[0].label(cell)}: no failing and passing offsets within "
                                          f"{WIDEN} moves of the search range")
                span = high - low
                ranges[key] = (low - 2 * span, low) if failing is None else (high, high + 2 * span)
                untried[key] = True
            else:
                ranges[key] = (failing, passing)
                if passing - failing <= 1:
                    known[key] = passing
        dominated(ranges, untried, known)
    return worst(known, point, variants(cell, point.table))


def dominated(ranges, untried, known):
    """A variant whose passing bound lies at or below another's failing bound, or another's found value,
    cannot give the point's value, which is the greatest over its variants, so its search ends there."""
    floor = max([ranges[key][0] + 1 for key in ranges if not untried[key] and key not in known] +
                list(known.values()), default=None)
    for key in ranges:
        if key not in known and not untried[key] and floor is not None and ranges[key][1] <= floor:
            known[key] = ranges[key][1]


def search_point(cell, corner, netlist, folder, point, committed, delays, outcome):
    """The point's value in ps, confirmed by its check deck: the committed value where it brackets,
    else a sweep from nothing and check rounds that move the value until it brackets."""
    if committed is not None and not check_point(cell, corner, netlist, folder, point, committed, delays,
                                                 outcome, "committed"):
        return committed
    value = sweep(cell, corner, netlist, folder, point, delays, outcome)
    step, move, turned = 1, 0, False
    for round_number in range(CHECK_ROUNDS):
        verdict = check_point(cell, corner, netlist, folder, point, value, delays, outcome, f"check{round_number}")
        if not verdict:
            return value
        direction = 1 if verdict == "fails" else -1
        if move == -direction:
            step, turned = max(1, step // 2), True
        elif move == direction and not turned:
            step *= 2
        move = direction
        value += direction * step
        if smallest(point) is not None:
            value = max(value, smallest(point))
    raise ConstraintError(f"{point.label(cell)} at {corner.name}: no value brackets in its check deck "
                          f"after {CHECK_ROUNDS} rounds")


def search(cell, corner, netlist, folder, table, committed, delays, chosen=None):
    """Values in ps for the table's points (or the chosen ones), each confirmed by its own check deck."""
    wanted = [point for point in points(table) if chosen is None or point in chosen]
    counts = {point: Outcome() for point in wanted}
    values = in_parallel(lambda point: search_point(cell, corner, netlist, folder, point, committed.get(point),
                                                    delays, counts[point]),
                         wanted)
    return Outcome.joined(counts.values(), values)


def characterise(cell, corner, netlist, folder, committed, delays, full):
    """{table: Outcome} for every constraint table; committed is {Point: ps}. In check mode every table is
    checked before a stale point stops the run, so that the error names them all."""
    def one(table):
        if full:
            return search(cell, corner, netlist, folder, table, committed, delays)
        missing = [point for point in points(table) if point not in committed]
        if missing:
            raise StaleError(f"{point.label(cell)} at {corner.name}: no committed value" for point in missing)
        values = {point: committed[point] for point in points(table)}
        return confirm(cell, corner, netlist, folder, table, values, delays)

    def guarded(table):
        try:
            return one(table)
        except StaleError as error:
            return error

    found = in_parallel(guarded, tables(cell))
    stale = [line for error in found.values() if isinstance(error, StaleError) for line in error.lines]
    if stale:
        raise StaleError(stale)
    return found
