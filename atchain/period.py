import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from . import cells as cell_table
from . import compare
from .characterise import arcs, corners, ngspice, state
from .characterise.deck import Wave

TEMPLATE = compare.BENCHES / "loop.sp"
INVERTER = "sg13g2_inv_1"

# CONDITIONS
SLEW = compare.SLEW        # ns, 20 to 80%, on CLK
RELEASE = 0.1              # ns, 50% point of the control's release
FIRST_EDGE = 0.6           # ns, 50% point of the first rising clock edge
EDGES = 8                  # rising clock edges, with a sample ahead of each and one after the last
SHARE = 0.1                # of the swing, the farthest a sampled Q may be from its rail

# SEARCH
LOWEST = 100               # ps, the range searched
HIGHEST = 2000
GRID = 2                   # ps
# One loop a deck. The loops of a deck share its time points, so each costs more than its own process
# would, start-up included.
LOOPS = 1

# ENERGY
ENERGY_PERIOD = 1000       # ps, at which every cell works at every corner
ENERGY_CYCLES = (0, 8)     # samples that bound the averaged cycles

FIGURES = (("least_period", "ps", 1), ("loop_energy", "fJ", 2))     # name, unit, decimals


class PeriodError(Exception):
    pass


# KIT INVERTER
def inverter():
    """(the kit's sg13g2_inv_1 subcircuit, its wrapper's nodes in the order of its ports)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PeriodError("PDK_ROOT is not set, so the kit's library cannot be read")
    library = Path(root) / compare.KIT_LIBRARY
    if not library.is_file():
        raise PeriodError(f"no kit library at {library}")
    match = re.search(rf"(?ims)^\.subckt\s+{INVERTER}\s.*?^\.ends\b[^\n]*", library.read_text(errors="replace"))
    if not match:
        raise PeriodError(f"the kit's library {library} holds no {INVERTER}")
    ports = compare.subckt_ports(library, INVERTER)
    nodes = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    if sorted(ports) != sorted(nodes):
        raise PeriodError(f"{INVERTER} has ports {' '.join(ports)}, where the bench expects A Y VDD VSS")
    return match[0], [nodes[port] for port in ports]


# STIMULUS
def ramp():
    return corners.ramp(SLEW)


def rising(edge, period):
    """ns, the 50% point of a rising clock edge at period ps."""
    return FIRST_EDGE + edge * period / 1000


def sample(edge, period):
    """ns, the start of the ramp of a rising clock edge, at which both Q are read."""
    return rising(edge, period) - ramp() / 2


def end(period):
    return sample(EDGES, period) + 0.01


def counted(forced):
    """The (Q1, Q2) expected at each sample, from the reset state onwards."""
    found = [(forced, forced)]
    for _ in range(EDGES):
        first, second = found[-1]
        found.append((1 - second, first))
    return found


def loop_lines(label, period, cell, vdd):
    _, asserted, _ = state.control(cell)
    if period / 2000 - ramp() < 1e-6:
        raise PeriodError(f"a period of {period} ps leaves no flat part in a clock phase of {SLEW * 1000:g} ps slew")
    clock = Wave(0)
    for edge in range(EDGES):
        clock.to(rising(edge, period), SLEW, 1).to(rising(edge, period) + period / 2000, SLEW, 0)
    control = Wave(asserted).to(RELEASE, SLEW, 1 - asserted)
    return [f"* {label}: {period:g} ps",
            f"xfirst_{label} clk_{label} d_{label} control_{label} q1_{label} vdd_{label} 0 dut",
            f"xsecond_{label} clk_{label} q1_{label} control_{label} q2_{label} vdd_{label} 0 dut",
            f"xinverter_{label} q2_{label} d_{label} vdd_{label} 0 inverter",
            f"vvdd_{label} vdd_{label} 0 {vdd:.6g}",
            f"vclk_{label} clk_{label} 0 pwl({clock.pwl(vdd)})",
            f"vcontrol_{label} control_{label} 0 pwl({control.pwl(vdd)})",
            ""]


def sample_names(label):
    return [(f"q1_{label}_{edge}", f"q2_{label}_{edge}") for edge in range(EDGES + 1)]


# DECKS
def deck(cell, name, ports, header, netlist, corner, loops):
    """The text of one deck and the measures it prints. loops holds (label, period in ps, whether its
    supply charge is measured)."""
    body, samples, supply, expected = [], [], [], []
    inverter_text, inverter_ports = inverter()
    for label, period, energy in loops:
        body += loop_lines(label, period, cell, corner.vdd)
        for edge, names in enumerate(sample_names(label)):
            for node, measure in zip(("q1", "q2"), names):
                samples.append(f".meas tran {measure} find v({node}_{label}) at={sample(edge, period):.6g}n")
                expected.append(measure)
        if energy:
            start, stop = (sample(cycle, period) for cycle in ENERGY_CYCLES)
            supply.append(f".meas tran supply_{label} integ i(vvdd_{label}) from={start:.6g}n to={stop:.6g}n")
            expected.append(f"supply_{label}")
    beside = "" if name == cell.name else f" beside {cell.name}"
    text = Template(TEMPLATE.read_text()).substitute(
        title=f"{name} on the least-period bench{beside} at {corner.name}", header=header, netlist=netlist,
        ports=" ".join(ports), cell=name, inverter_ports=" ".join(inverter_ports), inverter=inverter_text,
        share=f"{SHARE * 100:g}", loops="\n".join(body).rstrip(), samples="\n".join(samples),
        supply="\n".join(supply) or "* none in this deck", end=f"{max(end(period) for _, period, _ in loops):.6g}",
        step=arcs.MAX_STEP)
    return text, expected


# JUDGEMENT
def miss(values, label, forced, vdd):
    """Where the loop label leaves its count, or None where it passes.

    A loop passes when, at every sample (the start of each rising clock ramp, and one period after the
    last), both Q are within SHARE of the swing of the rail that the count wants. The count starts from
    the reset state and goes 00, 10, 11, 01 for a clear."""
    for edge, ((first, second), names) in enumerate(zip(counted(forced), sample_names(label))):
        for number, wanted, measure in ((1, first, names[0]), (2, second, names[1])):
            value = values[measure]
            if abs(value - wanted * vdd) > SHARE * vdd:
                return f"Q{number} is {value:.3f} V at sample {edge}, where the count wants {wanted * vdd:.3f} V"
    return None


def loop_energy(charge, vdd):
    """fJ per clock cycle of the whole loop from its supply's charge over the averaged cycles."""
    return -charge * vdd / (ENERGY_CYCLES[1] - ENERGY_CYCLES[0]) * 1e15


# SEARCH
def grid_points(low, high):
    if low % GRID or high % GRID or not low < high:
        raise PeriodError(f"the range {low} to {high} ps must run upwards on the {GRID} ps grid")
    return low // GRID, high // GRID


def between(failing, passing, count):
    """Up to count grid points strictly between two, evenly spread."""
    gap = passing - failing
    count = min(count, gap - 1)
    return [failing + index * gap // (count + 1) for index in range(1, count + 1)]


def rounds(low=LOWEST, high=HIGHEST, loops=LOOPS, first=ENERGY_PERIOD):
    """The most rounds that a search over the range can take."""
    bottom, top = grid_points(low, high)
    gap, count = top - bottom, 0
    if low < first < high and first % GRID == 0:
        gap, count = max(first // GRID - bottom, top - first // GRID), 1
    while gap > 1:
        gap, count = -(-gap // (loops + 1)), count + 1
    return count + 1


def bracket(results, bottom, top):
    """The longest failing point and the shortest passing one above it, the ends of the range where none."""
    failing = max([point for point, passed in results.items() if not passed], default=bottom)
    passing = min([point for point, passed in results.items() if passed and point > failing], default=top)
    return failing, passing


def search(simulate, low=LOWEST, high=HIGHEST, loops=LOOPS, first=ENERGY_PERIOD):
    """The least period in ps on the GRID, by rounds of up to loops periods each.

    simulate(round, periods) gives {period: passed}. The first round runs first alone, where it lies inside
    the range. The bracket is the longest failing period so far and the shortest passing one above it, so a
    period that passes below one that fails is never taken. The ends of the range stand in the bracket
    untried, and are run only once the bracket has closed on them: high must pass and low must fail. The
    search ends when a passing and a failing period, both run, lie one grid step apart."""
    bottom, top = grid_points(low, high)
    results = {}
    limit = rounds(low, high, loops, first)
    for number in range(1, limit + 1):
        failing, passing = bracket(results, bottom, top)
        if passing - failing == 1:
            points = [point for point in (failing, passing) if point not in results]
            if not points:
                return passing * GRID
        elif number == 1 and low < first < high and first % GRID == 0:
            points = [first // GRID]
        else:
            points = between(failing, passing, loops)

        found = simulate(number, [point * GRID for point in points])
        missing = [point * GRID for point in points if point * GRID not in found]
        if missing:
            raise PeriodError(f"round {number} gave no result at {missing[0]} ps")
        results.update({point: bool(found[point * GRID]) for point in points})
        if results.get(top) is False:
            raise PeriodError(f"no period in the range passes: the loop fails at {high} ps")
        if results.get(bottom):
            raise PeriodError(f"the loop passes at {low} ps, the shortest period searched, so its least period "
                              f"is below the range")

    failing, passing = bracket(results, bottom, top)
    if passing - failing == 1 and failing in results and passing in results:
        return passing * GRID
    raise PeriodError(f"the search did not close in {limit} rounds")


# ONE CELL AT ONE CORNER
def measure(cell, name, netlist, corner, header, folder, low=LOWEST, high=HIGHEST, loops=LOOPS):
    """{least_period: ps, loop_energy: fJ, processes: count} of a loop of one cell, ours or the kit's.
    The loop at ENERGY_PERIOD, the search's first round, gives the energy and must count."""
    netlist = Path(netlist).resolve()
    ports = compare.connections(cell, compare.subckt_ports(netlist, name), name)
    _, _, forced = state.control(cell)
    what = f"{name} at {corner.name}"
    found = {"processes": 0}

    def simulate(number, periods):
        chosen = [(f"p{index}", period, period == ENERGY_PERIOD) for index, period in enumerate(periods)]
        text, expected = deck(cell, name, ports, header, netlist, corner, chosen)
        values = ngspice.run(text, Path(folder) / f"round{number}", expected)
        found["processes"] += 1
        passed = {}
        for label, period, energy in chosen:
            reason = miss(values, label, forced, corner.vdd)
            if energy and reason:
                raise PeriodError(f"the loop does not count at {ENERGY_PERIOD} ps, the period of its energy. {reason}")
            if energy:
                found["loop_energy"] = loop_energy(values[f"supply_{label}"], corner.vdd)
            passed[period] = reason is None
        return passed

    try:
        found["least_period"] = float(search(simulate, low, high, loops))
        if "loop_energy" not in found:
            raise PeriodError(f"no loop ran at {ENERGY_PERIOD} ps, so there is no energy figure")
        if not found["loop_energy"] > 0:
            raise PeriodError(f"loop_energy is {found['loop_energy']:.6g} fJ, and it can only be positive")
    except PeriodError as error:
        raise PeriodError(f"{what}: {error}") from None
    return found


def compared(ours, kit):
    return {figure: (ours[figure], kit[figure], compare.ratio(ours[figure], kit[figure])) for figure, _, _ in FIGURES}


# OUTPUT
def printed(rows):
    lines = []
    for figure, unit, _ in FIGURES:
        ours, kit, share = rows[figure]
        lines += [f"{figure}_{unit.lower()} = {ours:.6g}", f"kit_{figure}_{unit.lower()} = {kit:.6g}",
                  f"{figure}_ratio = {share:.6g}"]
    return "\n".join(lines) + "\n"


def table(results, command):
    lines = [f"# written by {command}", "\t".join(("corner", "figure", "ours", "kit", "ratio", "unit"))]
    for corner_name, rows in results:
        for figure, unit, decimals in FIGURES:
            ours, kit, share = rows[figure]
            lines.append(f"{corner_name}\t{figure}\t{ours:.{decimals}f}\t{kit:.{decimals}f}\t{share:.3f}\t{unit}")
    return "\n".join(lines) + "\n"


# RUNS
def under_signoff(cell, arguments):
    kit, theirs = compare.kit_netlist(cell, arguments.netlist)
    corner = compare.signoff_corner()
    ours = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not (ours and folder and header):
        raise PeriodError("--signoff needs SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_HEADER, which signoff run sets")
    header = f'.include "{header}"'
    mine = measure(cell, cell.name, ours, corner, header, Path(folder) / cell.name)
    theirs = measure(cell, kit, theirs, corner, header, Path(folder) / kit)
    sys.stdout.write(printed(compared(mine, theirs)))


def standalone(entries, arguments):
    """Every cell and its kit cell at every corner, two searches at once, and one table per cell."""
    chosen = [corners.corner(name) for name in arguments.corners]
    tasks = []
    for cell in entries:
        ours, kit, theirs = compare.netlists(cell, arguments.netlist)
        for corner in chosen:
            for name, netlist in ((cell.name, ours), (kit, theirs)):
                tasks.append((cell, name, netlist, corner, Path(arguments.out) / cell.name / corner.name / name))

    def task(cell, name, netlist, corner, folder):
        begun = time.monotonic()
        found = measure(cell, name, netlist, corner, compare.kit_header(corner), folder)
        print(f"period: {cell.name} at {corner.name}, {name}: {found['processes']} ngspice processes, "
              f"{time.monotonic() - begun:.1f} s", flush=True)
        return found

    workers = min(2, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(task, *entry) for entry in tasks]
        found = [future.result() for future in futures]

    figures = {(cell.name, name, corner.name): value for (cell, name, _, corner, _), value in zip(tasks, found)}
    for cell in entries:
        results = [(corner.name, compared(figures[(cell.name, cell.name, corner.name)],
                                          figures[(cell.name, cell.nearest, corner.name)])) for corner in chosen]
        path = Path(arguments.out) / f"{cell.name}.tsv"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(table(results, arguments.command))
        print(f"period: wrote {path}")


ERRORS = (PeriodError, compare.CompareError, ngspice.SimulationError, arcs.ArcError, KeyError, ValueError, OSError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.period")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--signoff", action="store_true",
                        help="one corner, with the header and netlist that signoff run gives, and figures on stdout")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in corners.CORNERS])
    parser.add_argument("--out", default="build/period")
    parser.add_argument("--command", default="python -m atchain.period")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        entries = [cell_table.cell(name) for name in arguments.cells]
        if arguments.signoff:
            if len(entries) != 1:
                raise PeriodError("--signoff takes exactly one cell, the bench's")
            under_signoff(entries[0], arguments)
        else:
            standalone(entries, arguments)
    except ERRORS as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"period: {message}", flush=True)
        return 1
    if not arguments.signoff:
        print(f"period: {time.monotonic() - start:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
