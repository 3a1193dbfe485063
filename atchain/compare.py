import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from . import cells as cell_table
from .characterise import arcs, corners, ngspice, state
from .characterise.deck import Wave

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "compare"
KIT_LIBRARY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# CONDITIONS
SLEW = 0.0186         # ns, 20 to 80%, on CLK and D
LOAD = 0.006          # pF on Q
MAX_SLEW = 0.3        # ns, so that a data ramp ends well before the clock edge after it
PERIOD = 4.0          # ns
FIRST_EDGE = 2.0      # ns, 50% point of the first rising clock edge
EDGES = 7             # rising clock edges
RELEASE = 0.5         # ns, end of the start-up reset
CYCLES = (2, 6)       # the supply charge is taken from the start of cycle 2 to the start of cycle 6
SETTLE = 1.5          # ns after the last clock edge
HELD = 0.1            # share of the swing that a held Q may move
LEAKAGE_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))     # (CLK, Q), D equal to Q, control released

# FIGURES
FIGURES = (("clk_q_rise", "ps", 1), ("clk_q_fall", "ps", 1), ("reset_q", "ps", 1), ("energy", "fJ", 2),
           ("clk_cap", "fF", 2), ("d_cap", "fF", 2), ("reset_cap", "fF", 2),
           ("leakage", "nW", 3))     # name, unit, decimals
PARTS = (("energy_q_low", "fJ"), ("energy_q_high", "fJ"), ("reset_q_clk_low", "ps"), ("reset_q_clk_high", "ps"))


class CompareError(Exception):
    pass


# CELLS AND PORTS
def nearest(cell):
    """The cell's nearest kit cell, which the kit's library must hold."""
    if not cell.nearest:
        raise CompareError(f"{cell.name} names no nearest kit cell in the cell table")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's library cannot be read")
    library = Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise CompareError(f"no kit library at {library}")
    names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", library.read_text(errors="replace")))
    if cell.nearest not in names:
        raise CompareError(f"the kit's sg13g2_stdcell has no cell {cell.nearest}, which the cell table names "
                           f"as the nearest to {cell.name}")
    return cell.nearest


def subckt_ports(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise CompareError(f"{netlist} holds no subcircuit {name}")
    return [word for word in match[1].split() if "=" not in word and word.lower() != "params:"]


def connections(cell, ports, name):
    """The wrapper's node for each port of name, in the order of its .subckt line.

    Ports are matched by name, because the kit orders them otherwise (Q first). Inputs that the bench
    does not drive are tied to the levels under which the cell loads D."""
    pin, _, _ = state.control(cell)
    driven = {cell.clock: "clk", state.DATA: "d", pin: "control", cell.output: "q", "VDD": "vdd", "VSS": "vss"}
    tied = {other: "vdd" if level else "vss" for other, level in state.sides(cell).items()}
    for other, asserted, _ in state.extra_controls(cell):
        tied[other] = "vss" if asserted else "vdd"
    missing = [port for port in driven if port not in ports]
    if missing:
        raise CompareError(f"{name} has no port {' '.join(missing)}, so it cannot stand beside {cell.name}")
    unknown = [port for port in ports if port not in driven | tied]
    if unknown:
        raise CompareError(f"{name} has ports {' '.join(unknown)} that {cell.name} lacks, so their levels are unknown")
    return [(driven | tied)[port] for port in ports]


# STIMULUS
def rising(edge):
    return FIRST_EDGE + edge * PERIOD


def check_slew(slew):
    if not 0 < slew <= MAX_SLEW:
        raise CompareError(f"a slew of {slew} ns is outside the bench's range, above 0 and up to {MAX_SLEW} ns")


def stimulus(cell, slew):
    """{copy: {role: Wave}} of the clock deck and the times in ns that its measures use."""
    check_slew(slew)
    _, asserted, forced = state.control(cell)
    half_ramp = corners.ramp(slew) / 2
    ahead = PERIOD / 4

    control = Wave(asserted).to(RELEASE, slew, 1 - asserted)
    clock = Wave(0)
    for edge in range(EDGES):
        clock.to(rising(edge), slew, 1)
        if edge < EDGES - 1:
            clock.to(rising(edge) + PERIOD / 2, slew, 0)

    toggling = Wave(forced)
    for edge in range(EDGES):
        level = forced if (edge // 2) % 2 else 1 - forced
        if level != toggling.final:
            toggling.to(rising(edge) - ahead, slew, level)
    pulse = Wave(0).to(rising(2) - ahead, slew, 1).to(rising(3) - ahead, slew, 0)

    copies = {
        "dq": {"clk": clock, "d": toggling, "control": control},
        "low": {"clk": clock, "d": Wave(0), "control": control},
        "high": {"clk": clock, "d": Wave(1), "control": control},
        "d": {"clk": Wave(0), "d": pulse, "control": control},
    }

    # Q leaves the forced value at edge 4 and comes back at edge 6, the second time for each.
    away, back = rising(4), rising(6)
    rise_at, fall_at = (away, back) if forced == 0 else (back, away)
    times = {
        "rise_at": rise_at, "fall_at": fall_at, "before_rise": rise_at - ahead, "before_fall": fall_at - ahead,
        "cycles_from": rising(CYCLES[0]) - ahead, "cycles_to": rising(CYCLES[1]) - ahead,
        "clk_rise_from": rising(3) - half_ramp, "clk_fall_from": rising(3) + PERIOD / 2 - half_ramp,
        "clk_next_from": rising(4) - half_ramp,
        "d_rise_from": rising(2) - ahead - half_ramp, "d_fall_from": rising(3) - ahead - half_ramp,
        "d_next_from": rising(4) - ahead - half_ramp,
        "end": rising(EDGES - 1) + SETTLE,
    }
    return copies, times


def reset_stimulus(cell, slew):
    """{copy: {role: Wave}} of the reset deck and the times in ns that its measures use. The control is
    asserted where the second clock edge would be, with Q loaded at the first."""
    check_slew(slew)
    _, asserted, forced = state.control(cell)
    half_ramp = corners.ramp(slew) / 2
    edge = rising(1)
    held = 1 - forced

    control = Wave(asserted).to(RELEASE, slew, 1 - asserted).to(edge, slew, asserted)
    clock_low = Wave(0).to(rising(0), slew, 1).to(rising(0) + PERIOD / 2, slew, 0)
    clock_high = Wave(0).to(rising(0), slew, 1)
    toggled = Wave(asserted).to(rising(0), slew, 1 - asserted).to(rising(0) + PERIOD / 2, slew, asserted)
    copies = {
        "clk_low": {"clk": clock_low, "d": Wave(held), "control": control},
        "clk_high": {"clk": clock_high, "d": Wave(held), "control": control},
        "pin": {"clk": Wave(0), "d": Wave(forced), "control": toggled},
    }

    release = (rising(0) - half_ramp, rising(0) + PERIOD / 2 - half_ramp)
    assertion = (rising(0) + PERIOD / 2 - half_ramp, rising(1) - half_ramp)
    rise, fall = (release, assertion) if asserted == 0 else (assertion, release)
    times = {
        "edge": edge, "before": edge - PERIOD / 4, "end": edge + SETTLE,
        "rise_from": rise[0], "rise_to": rise[1], "fall_from": fall[0], "fall_to": fall[1],
        "pin_from": release[0], "pin_to": assertion[1],
    }
    return copies, times


def leakage_stimulus(cell, slew):
    """{copy: {role: Wave}} that leave each copy in its leakage state by the end of the states deck."""
    _, asserted, _ = state.control(cell)
    control = Wave(asserted).to(RELEASE, slew, 1 - asserted)
    copies = {}
    for index, (clock_level, stored) in enumerate(LEAKAGE_STATES):
        loading = Wave(0).to(rising(0), slew, 1)
        if clock_level == 0:
            loading.to(rising(0) + PERIOD / 2, slew, 0)
        copies[f"leak{index}"] = {"clk": loading, "d": Wave(stored), "control": control}
    return copies


def copy_lines(name, waves, load, vdd, steady=False):
    lines = [f"x{name} clk_{name} d_{name} control_{name} q_{name} vdd_{name} 0 dut",
             f"vvdd_{name} vdd_{name} 0 {vdd:.6g}"]
    for role in ("clk", "d", "control"):
        wave = waves[role]
        source = f"{wave.final * vdd:.6g}" if steady else f"pwl({wave.pwl(vdd)})"
        lines.append(f"v{role}_{name} {role}_{name} 0 {source}")
    lines.append(f"cload_{name} q_{name} 0 {load:.6g}p")
    return lines


# DECKS
CLOCK_MEASURES = ["clk_q_rise", "clk_q_fall", "q_before_rise", "q_before_fall", "q_end", "supply_low",
                  "supply_high", "q_low_most", "q_high_least", "clk_rise_charge", "clk_fall_charge",
                  "d_rise_charge", "d_fall_charge", "q_d_most", "q_d_least"]


def substitute(template, cell, name, ports, header, netlist, corner, copies, **fields):
    beside = "" if name == cell.name else f" beside {cell.name}"
    return Template((BENCHES / template).read_text()).substitute(
        fields, title=f"{name} on the kit comparison bench{beside} at {corner.name}", header=header,
        netlist=netlist, ports=" ".join(ports), cell=name, copies="\n".join(copies).rstrip())


def clock_deck(cell, name, ports, header, netlist, corner, slew, load):
    copies, times = stimulus(cell, slew)
    lines = []
    for copy, waves in copies.items():
        lines += copy_lines(copy, waves, load, corner.vdd) + [""]
    fields = {key: f"{value:.6g}" for key, value in times.items()}
    text = substitute("clock.sp", cell, name, ports, header, netlist, corner, lines, **fields,
                      half=f"{corner.vdd / 2:.6g}", step=arcs.MAX_STEP)
    return text, CLOCK_MEASURES


RESET_MEASURES = ["reset_q_clk_low", "reset_q_clk_high", "q_before_clk_low", "q_before_clk_high", "q_end_clk_low",
                  "q_end_clk_high", "reset_rise_charge", "reset_fall_charge", "q_pin_most", "q_pin_least"]


def reset_deck(cell, name, ports, header, netlist, corner, slew, load):
    copies, times = reset_stimulus(cell, slew)
    lines = []
    for copy, waves in copies.items():
        lines += copy_lines(copy, waves, load, corner.vdd) + [""]
    fields = {key: f"{value:.6g}" for key, value in times.items()}
    sense = "fall" if state.control(cell)[2] == 0 else "rise"
    text = substitute("reset.sp", cell, name, ports, header, netlist, corner, lines, **fields,
                      half=f"{corner.vdd / 2:.6g}", sense=sense, step=arcs.MAX_STEP)
    return text, RESET_MEASURES


def states_deck(cell, name, ports, header, netlist, corner, nodes, slew):
    lines, probes, expected = [], [], []
    end = rising(1)
    for copy, waves in leakage_stimulus(cell, slew).items():
        lines += copy_lines(copy, waves, 0.0, corner.vdd) + [""]
        for number, node in enumerate(nodes):
            probes.append(f".meas tran node{number}_{copy} find v(x{copy}.x1.{node}) at={end:.6g}n")
            expected.append(f"node{number}_{copy}")
    text = substitute("states.sp", cell, name, ports, header, netlist, corner, lines, nodes="\n".join(probes),
                      end=f"{end:.6g}")
    return text, expected


def leakage_deck(cell, name, ports, header, netlist, corner, nodes, voltages):
    lines, nodesets, lets, names = [], [], [], []
    released = 1 - state.control(cell)[1]
    for index, (clock_level, stored) in enumerate(LEAKAGE_STATES):
        copy = f"leak{index}"
        waves = {"clk": Wave(clock_level), "d": Wave(stored), "control": Wave(released)}
        lines += copy_lines(copy, waves, 0.0, corner.vdd, steady=True) + [""]
        for number, node in enumerate(nodes):
            nodesets.append(f".nodeset v(x{copy}.x1.{node})={voltages[f'node{number}_{copy}']:.6g}")
        lets += [f"let {copy} = i(vvdd_{copy})", f"let q_{copy} = v(q_{copy})"]
        names += [copy, f"q_{copy}"]
    text = substitute("leakage.sp", cell, name, ports, header, netlist, corner, lines, nodesets="\n".join(nodesets),
                      lets="\n".join(lets), names=" ".join(names))
    return text, names


# FIGURES
def settled(value, wanted, vdd, share, what):
    if abs(value - wanted * vdd) > share * vdd:
        raise CompareError(f"{what}: Q is {value:.3f} V where it should be at {wanted * vdd:.3f} V")


def capacitance(rise_charge, fall_charge, vdd):
    """fF, the greater of the two senses. The source gives negative charge while it pulls the pin up."""
    return max(-rise_charge, fall_charge) / vdd * 1e15


def cycle_energy(charge, vdd):
    """fJ per clock cycle from the supply's charge over the averaged cycles."""
    return -charge * vdd / (CYCLES[1] - CYCLES[0]) * 1e15


def clock_figures(values, vdd, forced, what):
    settled(values["q_before_rise"], 0, vdd, arcs.SETTLED, f"{what}, before Q rises")
    settled(values["q_before_fall"], 1, vdd, arcs.SETTLED, f"{what}, before Q falls")
    settled(values["q_end"], forced, vdd, arcs.SETTLED, f"{what}, at the end")
    settled(values["q_low_most"], 0, vdd, HELD, f"{what}, held low")
    settled(values["q_high_least"], 1, vdd, HELD, f"{what}, held high")
    for measure in ("q_d_most", "q_d_least"):
        settled(values[measure], forced, vdd, HELD, f"{what}, while D moves")
    low, high = cycle_energy(values["supply_low"], vdd), cycle_energy(values["supply_high"], vdd)
    return {
        "clk_q_rise": values["clk_q_rise"] * 1e12,
        "clk_q_fall": values["clk_q_fall"] * 1e12,
        "energy": (low + high) / 2,
        "energy_q_low": low,
        "energy_q_high": high,
        "clk_cap": capacitance(values["clk_rise_charge"], values["clk_fall_charge"], vdd),
        "d_cap": capacitance(values["d_rise_charge"], values["d_fall_charge"], vdd),
    }


def reset_figures(values, vdd, forced, what):
    for level in ("low", "high"):
        where = f"{what}, CLK held {level}"
        settled(values[f"q_before_clk_{level}"], 1 - forced, vdd, arcs.SETTLED, f"{where}, before the control moves")
        settled(values[f"q_end_clk_{level}"], forced, vdd, arcs.SETTLED, f"{where}, after the control is asserted")
    for measure in ("q_pin_most", "q_pin_least"):
        settled(values[measure], forced, vdd, HELD, f"{what}, while the control toggles")

    # The figure is the greater of the two clock levels, because which of them is slower depends on the
    # cell, the corner and the slew.
    low, high = values["reset_q_clk_low"] * 1e12, values["reset_q_clk_high"] * 1e12
    return {
        "reset_q": max(low, high),
        "reset_q_clk_low": low,
        "reset_q_clk_high": high,
        "reset_cap": capacitance(values["reset_rise_charge"], values["reset_fall_charge"], vdd),
    }


def leakage_figure(values, vdd, what):
    """nW, the mean of the leakage states."""
    found = []
    for index, (clock_level, stored) in enumerate(LEAKAGE_STATES):
        where = f"{what}, leakage state CLK={clock_level} Q={stored}"
        settled(values[f"q_leak{index}"], stored, vdd, arcs.SETTLED, where)
        found.append(-values[f"leak{index}"] * vdd * 1e9)
    return sum(found) / len(found)


def measure(cell, name, netlist, corner, header, folder, slew=SLEW, load=LOAD):
    """{figure: value} of one cell, ours or the kit's, at one corner: an ngspice process a deck, one after another."""
    netlist = Path(netlist).resolve()
    ports = connections(cell, subckt_ports(netlist, name), name)
    nodes = arcs.internal_nodes(netlist, name)
    what = f"{name} at {corner.name}"
    _, _, forced = state.control(cell)

    text, expected = clock_deck(cell, name, ports, header, netlist, corner, slew, load)
    figures = clock_figures(ngspice.run(text, Path(folder) / "clock", expected), corner.vdd, forced, what)

    text, expected = reset_deck(cell, name, ports, header, netlist, corner, slew, load)
    figures |= reset_figures(ngspice.run(text, Path(folder) / "reset", expected), corner.vdd, forced, what)

    text, expected = states_deck(cell, name, ports, header, netlist, corner, nodes, slew)
    voltages = ngspice.run(text, Path(folder) / "states", expected)
    text, expected = leakage_deck(cell, name, ports, header, netlist, corner, nodes, voltages)
    leakage = ngspice.run(text, Path(folder) / "leakage", expected, finished=ngspice.OPERATING_POINT)
    figures["leakage"] = leakage_figure(leakage, corner.vdd, what)

    for figure, value in figures.items():
        if not value > 0:
            raise CompareError(f"{what}: {figure} is {value:.6g}, and it can only be positive")
    return figures


def ratio(ours, kit):
    if not (ours > 0 and kit > 0):
        raise CompareError(f"no ratio of {ours:.6g} over {kit:.6g}: both must be positive")
    return ours / kit


def compared(ours, kit):
    """{figure: (ours, kit, ours over kit)}."""
    return {figure: (ours[figure], kit[figure], ratio(ours[figure], kit[figure])) for figure, _, _ in FIGURES}


# OUTPUT
def printed(ours, kit, rows):
    """name = number lines, as signoff reads them."""
    lines = []
    for figure, unit, _ in FIGURES:
        suffix = unit.lower()
        lines += [f"{figure}_{suffix} = {ours[figure]:.6g}", f"kit_{figure}_{suffix} = {kit[figure]:.6g}",
                  f"{figure}_ratio = {rows[figure][2]:.6g}"]
    for figure, unit in PARTS:
        lines += [f"{figure}_{unit.lower()} = {ours[figure]:.6g}", f"kit_{figure}_{unit.lower()} = {kit[figure]:.6g}"]
    return "\n".join(lines) + "\n"


def table(results, command):
    """The comparison table of one cell: results holds (corner name, rows) in corner order."""
    lines = [f"# written by {command}", "\t".join(("corner", "figure", "ours", "kit", "ratio", "unit"))]
    for corner_name, rows in results:
        for figure, unit, decimals in FIGURES:
            ours, kit, share = rows[figure]
            lines.append(f"{corner_name}\t{figure}\t{ours:.{decimals}f}\t{kit:.{decimals}f}\t{share:.3f}\t{unit}")
    return "\n".join(lines) + "\n"


# RUNS
def kit_header(corner):
    models = corners.kit_ngspice() / "models" / "cornerMOSlv.lib"
    return "\n".join([f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"])


def kit_netlist(cell, pattern):
    """(kit cell, its extracted netlist), which must exist."""
    kit = nearest(cell)
    path = Path(pattern.format(cell=kit))
    if not path.is_file():
        raise CompareError(f"no extracted netlist {path} of the kit cell {kit}. "
                           f"signoff extract signoff/atchain.toml {kit} writes it, as make compare does")
    return kit, path


def netlists(cell, pattern):
    """(our netlist, kit cell, kit netlist), each of which must exist."""
    kit, theirs = kit_netlist(cell, pattern)
    ours = Path(pattern.format(cell=cell.name))
    if not ours.is_file():
        raise CompareError(f"no extracted netlist {ours}, which make extract writes")
    return ours, kit, theirs


def signoff_corner():
    try:
        return corners.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                              float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise CompareError(f"--signoff needs {missing.args[0]}, which signoff run sets") from None


def under_signoff(cell, arguments):
    """One corner, the header and our netlist from signoff, figures on stdout."""
    kit, theirs = kit_netlist(cell, arguments.netlist)
    corner = signoff_corner()
    ours = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not (ours and folder and header):
        raise CompareError("--signoff needs SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_HEADER, which signoff run sets")
    header = f'.include "{header}"'
    mine = measure(cell, cell.name, ours, corner, header, Path(folder) / cell.name, arguments.slew, arguments.load)
    theirs = measure(cell, kit, theirs, corner, header, Path(folder) / kit, arguments.slew, arguments.load)
    sys.stdout.write(printed(mine, theirs, compared(mine, theirs)))


def standalone(entries, arguments):
    """Every cell at every corner, two ngspice processes at most at once, and one table per cell."""
    chosen = [corners.corner(name) for name in arguments.corners]
    tasks = []
    for cell in entries:
        ours, kit, theirs = netlists(cell, arguments.netlist)
        for corner in chosen:
            for name, netlist in ((cell.name, ours), (kit, theirs)):
                folder = Path(arguments.out) / cell.name / corner.name / name
                tasks.append((cell, name, netlist, corner, folder))

    def task(cell, name, netlist, corner, folder):
        begun = time.monotonic()
        found = measure(cell, name, netlist, corner, kit_header(corner), folder, arguments.slew, arguments.load)
        print(f"compare: {cell.name} at {corner.name}, {name}: 4 ngspice processes, "
              f"{time.monotonic() - begun:.1f} s", flush=True)
        return found

    workers = min(2, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(task, *entry) for entry in tasks]
        found = [future.result() for future in futures]

    figures = {(cell.name, name, corner.name): value for (cell, name, _, corner, _), value in zip(tasks, found)}
    for cell in entries:
        kit = cell.nearest
        results = [(corner.name, compared(figures[(cell.name, cell.name, corner.name)],
                                          figures[(cell.name, kit, corner.name)])) for corner in chosen]
        path = Path(arguments.out) / f"{cell.name}.tsv"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(table(results, arguments.command))
        print(f"compare: wrote {path}")


ERRORS = (CompareError, ngspice.SimulationError, arcs.ArcError, KeyError, ValueError, OSError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.compare")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--signoff", action="store_true",
                        help="one corner, with the header and netlist that signoff run gives, and figures on stdout")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in corners.CORNERS])
    parser.add_argument("--slew", type=float, default=SLEW, help="ns, 20 to 80%%")
    parser.add_argument("--load", type=float, default=LOAD, help="pF")
    parser.add_argument("--out", default="build/compare")
    parser.add_argument("--command", default="python -m atchain.compare")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        entries = [cell_table.cell(name) for name in arguments.cells]
        if arguments.signoff:
            if len(entries) != 1:
                raise CompareError("--signoff takes exactly one cell, the bench's")
            under_signoff(entries[0], arguments)
        else:
            standalone(entries, arguments)
    except ERRORS as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"compare: {message}", flush=True)
        return 1
    if not arguments.signoff:
        print(f"compare: {time.monotonic() - start:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
