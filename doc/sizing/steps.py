"""Times at which a cell's inner nodes cross half the supply in one clock-pulse copy, for the sizing note.

The copy is the characteriser's: the clock loads the other value, D then moves while the master is
closed, and the pulse under test writes it. A low pulse is timed from its falling edge, a high pulse
from its rising edge.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from atchain import cells, compare  # noqa: E402
from atchain.characterise import corners, ngspice  # noqa: E402
from atchain.characterise.deck import Wave  # noqa: E402

LOADED = 1.0          # ns, the clock edge that loads the other value
MOVED = 1.3           # ns, D moves to the value under test
EDGE = 3.0            # ns, the pulse's first edge
SETTLE = 1.5          # ns after the pulse
CROSSINGS = 2         # per node
NODE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class StepsError(Exception):
    pass


def waves(pulse, width, stored, slew):
    """(clock, data, reset) Waves and the ns of the pulse's two edges."""
    first, second = EDGE, EDGE + width
    clock = Wave(0).to(LOADED, slew, 1)
    if pulse == "low":
        clock.to(first, slew, 0).to(second, slew, 1)
    else:
        clock.to(LOADED + 0.5, slew, 0).to(first, slew, 1).to(second, slew, 0)
    data = Wave(1 - stored).to(MOVED if pulse == "low" else LOADED + 0.7, slew, stored)
    reset = Wave(0).to(0.3, slew, 1)
    return clock, data, reset, (first, second)


def deck(entry, netlist, corner, pulse, width, stored, nodes, slew):
    for name in nodes:
        if not NODE.fullmatch(name):
            raise StepsError(f"'{name}' is not a node name")
    ports = compare.subckt_ports(netlist, entry.name)
    clock, data, reset, (first, second) = waves(pulse, width, stored, slew)
    wired = {entry.clock: "clk", "D": "d", "RESET_B": "rb", entry.output: "q", "VDD": "vdd", "VSS": "0"}
    unknown = [port for port in ports if port not in wired]
    if unknown:
        raise StepsError(f"{entry.name} has ports {' '.join(unknown)} that this copy does not drive")
    end = second + SETTLE
    lines = [f"* {entry.name}, {pulse} clock pulse of {width * 1000:g} ps storing {stored}, at {corner.name}",
             compare.kit_header(corner), f'.include "{netlist}"',
             ".option noinit klu method=gear reltol=1e-3 seed=1",
             f"x1 {' '.join(wired[port] for port in ports)} {entry.name}",
             f"vvdd vdd 0 {corner.vdd:g}",
             f"vclk clk 0 pwl({clock.pwl(corner.vdd)})",
             f"vd d 0 pwl({data.pwl(corner.vdd)})",
             f"vrb rb 0 pwl({reset.pwl(corner.vdd)})",
             f"cq q 0 {corners.CONSTRAINT_LOAD}p"]
    expected = []
    start = first - corners.ramp(slew)
    for name in ["clk"] + nodes + ["q"]:
        probe = f"v({name})" if name in ("clk", "q") else f"v(x1.{name})"
        for crossing in range(1, CROSSINGS + 1):
            measure = f"{name.lower()}_{crossing}"
            lines.append(f".meas tran {measure} when {probe}={corner.vdd / 2:g} cross={crossing} td={start:.6g}n")
            expected.append(measure)
    lines.append(f".meas tran q_end find v(q) at={end - 0.01:.6g}n")
    lines += [f".tran 1p {end:.6g}n 0 2p", ".end", ""]
    return "\n".join(lines), expected, first


def table(values, nodes, origin, vdd, stored):
    """Markdown rows of each node's crossings in ps from origin, and whether Q ended at the stored value."""
    rows = ["| Node | First crossing | Second crossing |", "|---|---|---|"]
    for name in ["clk"] + nodes + ["q"]:
        cells_ = []
        for crossing in range(1, CROSSINGS + 1):
            value = values[f"{name.lower()}_{crossing}"]
            cells_.append("-" if value is None else f"{(value * 1e9 - origin) * 1000:.1f} ps")
        rows.append(f"| {name} | {' | '.join(cells_)} |")
    held = abs(values["q_end"] - stored * vdd) <= 0.1 * vdd
    rows.append("")
    rows.append(f"Q ends at {values['q_end']:.3f} V, {'the stored value' if held else 'not the stored value'}.")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/sizing/steps.py")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="at_dffr_1")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--pulse", choices=("low", "high"), required=True)
    parser.add_argument("--width", type=float, required=True, help="ps, 50% to 50%")
    parser.add_argument("--stored", type=int, choices=(0, 1), required=True)
    parser.add_argument("--nodes", required=True, help="inner nodes, comma-separated")
    parser.add_argument("--slew", type=float, default=compare.SLEW, help="ns, 20 to 80%%")
    parser.add_argument("--out", default="build/sizing/steps")
    arguments = parser.parse_args(argv)
    try:
        entry = cells.cell(arguments.cell)
        netlist = Path(arguments.netlist).resolve()
        if not netlist.is_file():
            raise StepsError(f"no netlist {netlist}")
        corner = corners.corner(arguments.corner)
        nodes = [name for name in arguments.nodes.split(",") if name]
        text, expected, origin = deck(entry, netlist, corner, arguments.pulse, arguments.width / 1000,
                                      arguments.stored, nodes, arguments.slew)
        may_fail = [name for name in expected if name != "q_end"]
        values = ngspice.run(text, arguments.out, expected + ["q_end"], may_fail=may_fail)
    except (StepsError, ngspice.SimulationError, KeyError, ValueError, OSError) as error:
        print(f"steps: {error.args[0] if isinstance(error, KeyError) else error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(values, nodes, origin, corner.vdd, arguments.stored))
    return 0


if __name__ == "__main__":
    sys.exit(main())
