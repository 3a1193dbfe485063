import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells as cell_table
from .characterise import corners, state

KIT_LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
INVERTER = ("sg13g2_inv_1", "A", "Y")      # kit cell, input, output
FLOPS = ("first", "second")                # the second D is driven by the first Q, the first D through the inverter

# CONDITIONS
CLOCK_SLEW = 0.0186     # ns, 20 to 80%
SHORTEST = 1            # ps
LONGEST = 100000        # ps
FIGURE = "least_period_sta"
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ENDED = "search ended"


class StaError(Exception):
    pass


# LIBERTY
def kit_pattern():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StaError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return str(Path(root) / KIT_LIBERTY / "sg13g2_stdcell_{corner}.lib")


def liberty(pattern, corner, *names):
    """The Liberty of one corner, which must hold every cell of names."""
    path = Path(pattern.format(corner=corner.name))
    if not path.is_file():
        raise StaError(f"no Liberty {path}")
    text = path.read_text(errors="replace")
    for name in names:
        if not re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text):
            raise StaError(f"{path} holds no cell {name}")
    return path.resolve()


def kit_cell(cell):
    if not cell.nearest:
        raise StaError(f"{cell.name} names no nearest kit cell in the cell table")
    return cell.nearest


# LOOP
def tied(cell):
    """{pin: level} of the inputs held still: every asynchronous control released, and the levels that load D."""
    levels = {pin: 1 - asserted for pin, asserted, _ in state.controls(cell)}
    return levels | state.sides(cell)


def netlist(cell, name):
    inverter, given, taken = INVERTER
    inputs = {FLOPS[0]: "inverted", FLOPS[1]: "first_q"}
    lines = ["module loop (clk);", "  input clk;", "  wire first_q, second_q, inverted;"]
    for flop in FLOPS:
        pins = {cell.clock: "clk", state.DATA: inputs[flop], cell.output: f"{flop}_q"}
        pins |= {pin: f"1'b{level}" for pin, level in tied(cell).items()}
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {name} {flop} ({connections});")
    lines += [f"  {inverter} invert (.{given}(second_q), .{taken}(inverted));", "endmodule", ""]
    return "\n".join(lines)


def constraints():
    # OpenSTA 3.1.0 looks up a pulse-width table at the graph slew of the clock pin, which set_clock_transition
    # leaves at zero, so the port is given the same transition to have the tables read at 18.6 ps.
    return "\n".join([
        "# The period is set in ns by the search in loop.tcl before each read.",
        "create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports clk]",
        f"set_clock_transition {CLOCK_SLEW} [get_clocks clk]",
        f"set_input_transition {CLOCK_SLEW} [get_ports clk]",
        ""])


# Every slack reported here grows with the period or stays put. A setup check gains the whole step and either pulse
# half of it, while hold is taken against the launching edge itself. The whole picoseconds that pass therefore run
# from the least one upwards, so bisecting between a failing and a passing period ends on the least one, with the
# period 1 ps shorter failing. checked() judges every step of the log again.
SEARCH = """\
proc holds {{picoseconds}} {{
  global period
  set period [expr {{$picoseconds / 1000.0}}]
  read_sdc loop.sdc
  report_checks -path_delay min_max -format end -group_path_count 100 -endpoint_path_count 1 -digits 6 > checks.txt
  report_check_types -min_pulse_width -min_period -format end -max_count 100 -digits 6 >> checks.txt
  set file [open checks.txt]
  set text [read $file]
  close $file
  set held [expr {{![string match *VIOLATED* $text]}}]
  puts "checks at $picoseconds ps: $held"
  puts -nonewline $text
  return $held
}}

set failing {shortest}
set passing {longest}
if {{[holds $passing] && ![holds $failing]}} {{
  while {{$passing - $failing > 1}} {{
    set middle [expr {{($failing + $passing) / 2}}]
    if {{[holds $middle]}} {{
      set passing $middle
    }} else {{
      set failing $middle
    }}
  }}
}}
puts "{ended}"
"""


def script(libraries, shortest, longest):
    lines = [f"read_liberty {{{path}}}" for path in libraries]
    lines += ["set_cmd_units -time ns", "read_verilog loop.v", "link_design loop", ""]
    return "\n".join(lines) + SEARCH.format(shortest=shortest, longest=longest, ended=ENDED)


# LOG
def named(kind, pin, edge=""):
    instance, pin = pin.split("/", 1)
    if kind in ("setup", "hold"):
        return f"{kind} of the {instance} flip-flop's {pin}"
    if kind == "pulse":
        return f"min_pulse_width {pin} {edge}"
    return f"min_period {pin}"


@dataclass(frozen=True)
class Check:
    kind: str            # setup, hold, pulse or period
    pin: str             # instance/pin
    edge: str            # high or low, for a pulse
    required: float      # ns
    slack: float         # ns
    met: bool

    @property
    def name(self):
        return named(self.kind, self.pin, self.edge)

    def need(self, period):
        """ps, the least period at which this check alone holds."""
        if self.kind == "setup":
            return period - self.slack * 1000
        if self.kind == "pulse":
            return 2 * self.required * 1000
        if self.kind == "period":
            return self.required * 1000
        return math.inf


STEP = re.compile(r"checks at (\d+) ps: ([01])")
GROUP = re.compile(r"(min_delay/hold|max_delay/setup) group \S+")
HEADER = re.compile(r"(Required|Actual|Min|Endpoint|Pin|Delay|Width|Period|Slack|\s)+")
ROW = re.compile(rf"(\S+/\S+)(?: \((\S+)\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)")


def reading(row, section):
    """The check of one report row, or None where the row does not fit its section."""
    pin, note, first, second, slack, status = row.groups()
    met = status == "MET"
    if section in ("setup", "hold"):
        return Check(section, pin, "", float(first), float(slack), met)
    if section == "pulse" and note in ("high", "low"):
        return Check(section, pin, note, float(first), float(slack), met)
    if section == "period" and note is None:
        return Check(section, pin, "", float(second), float(slack), met)      # the clock's period comes first
    return None


def parse(text, where):
    """{period in ps: (OpenSTA's verdict, [Check])}, one entry for each step of the search."""
    steps, checks, section = {}, None, None
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped == ENDED and number == len(lines):
            return steps
        if not stripped or set(stripped) == {"-"}:
            continue
        step = STEP.fullmatch(stripped)
        group = GROUP.fullmatch(stripped)
        row = ROW.fullmatch(stripped)
        check = reading(row, section) if row and section else None
        if step:
            checks, section = [], None
            steps[int(step[1])] = (step[2] == "1", checks)
        elif checks is None:
            raise StaError(f"{where} line {number} is not understood: {stripped}")
        elif group:
            section = "hold" if group[1].startswith("min") else "setup"
        elif HEADER.fullmatch(stripped):
            if "Width" in stripped:
                section = "pulse"
            elif "Period" in stripped:
                section = "period"
        elif check:
            checks.append(check)
        else:
            raise StaError(f"{where} line {number} is not understood: {stripped}")
    raise StaError(f"{where} ends before the search did, with no line '{ENDED}'")


def expected(cell):
    """(kind, pin, edge) of every check that the loop must show."""
    found = []
    for flop in FLOPS:
        found += [("setup", f"{flop}/{state.DATA}", ""), ("hold", f"{flop}/{state.DATA}", "")]
        found += [("pulse", f"{flop}/{cell.clock}", edge) for edge in ("high", "low")]
    return found


def checked(steps, cell, shortest, longest, where):
    """(least period in ps, the check that sets it) from the steps of one search."""
    if longest not in steps:
        raise StaError(f"{where} holds no step at the longest period, {longest} ps")
    for period, (verdict, checks) in steps.items():
        present = {(check.kind, check.pin, check.edge) for check in checks}
        for kind, pin, edge in expected(cell):
            if (kind, pin, edge) not in present:
                raise StaError(f"OpenSTA reports no {named(kind, pin, edge)} at {period} ps, so the loop cannot be "
                               f"judged ({where})")
        if verdict != all(check.met for check in checks):
            raise StaError(f"{where}: the verdict at {period} ps disagrees with its checks")

    held = sorted(period for period, (verdict, _) in steps.items() if verdict)
    failed = sorted(period for period, (verdict, _) in steps.items() if not verdict)
    if not steps[longest][0]:
        worst = min(steps[longest][1], key=lambda check: check.slack)
        raise StaError(f"no period up to {longest} ps passes: {worst.name} fails by {-worst.slack * 1000:.1f} ps "
                       f"({where})")
    if shortest in held:
        raise StaError(f"every check holds at {shortest} ps, the shortest period searched, so the least period "
                       f"lies below it ({where})")
    if failed and failed[-1] > held[0]:
        raise StaError(f"{where}: a check fails at {failed[-1]} ps but all hold at {held[0]} ps")
    least = held[0]
    if least - 1 not in failed:
        raise StaError(f"{where} holds no failing step at {least - 1} ps, 1 ps below the least period {least} ps")

    below = [check for check in steps[least - 1][1] if not check.met]
    greatest = max(check.need(least - 1) for check in below)
    names = []
    for check in below:
        if check.need(least - 1) >= greatest - 1e-3 and check.name not in names:
            names.append(check.name)
    return least, " and ".join(names)


# RUNS
def least_period(cell, name, libraries, folder, shortest=SHORTEST, longest=LONGEST):
    """(least period in ps, the check that sets it) of the loop of name, from one sta process in folder."""
    if not 0 < shortest < longest:
        raise StaError(f"the search needs 0 < shortest < longest, not {shortest} and {longest} ps")
    program = shutil.which("sta")
    if not program:
        raise StaError("no sta on PATH, so OpenSTA cannot time the loop")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.v").write_text(netlist(cell, name))
    (folder / "loop.sdc").write_text(constraints())
    (folder / "loop.tcl").write_text(script(libraries, shortest, longest))
    log = folder / "sta.log"
    with open(log, "w") as output:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", "loop.tcl"], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    said = re.search(r"(?m)^\s*((?:Error|Warning)\b.*)$", text)
    if said:
        raise StaError(f"OpenSTA: {said[1].strip()} ({log})")
    if done.returncode != 0:
        raise StaError(f"sta exited with {done.returncode} ({log})")
    return checked(parse(text, log), cell, shortest, longest, log)


def table(results, command):
    """The table of one cell: results holds (corner name, (ours, set by), (kit, set by)) in corner order."""
    lines = [f"# written by {command}",
             "\t".join(("corner", "figure", "ours", "kit", "ratio", "unit", "ours_set_by", "kit_set_by"))]
    for corner_name, (ours, ours_by), (kit, kit_by) in results:
        lines.append("\t".join((corner_name, FIGURE, f"{ours:.1f}", f"{kit:.1f}", f"{ours / kit:.3f}", "ps",
                                ours_by, kit_by)))
    return "\n".join(lines) + "\n"


def run(entries, arguments):
    chosen = [corners.corner(name) for name in arguments.corners]
    kit_liberty = arguments.kit_liberty or kit_pattern()
    for cell in entries:
        kit = kit_cell(cell)
        results = []
        for corner in chosen:
            inverter = liberty(kit_liberty, corner, INVERTER[0])
            loops = ((cell.name, [inverter, liberty(arguments.liberty, corner, cell.name)]),
                     (kit, [liberty(kit_liberty, corner, kit)]))
            found = []
            for name, libraries in loops:
                folder = Path(arguments.out) / cell.name / corner.name / name
                period, by = least_period(cell, name, libraries, folder, arguments.shortest, arguments.longest)
                print(f"sta: {cell.name} at {corner.name}, {name}: {period} ps, set by {by}", flush=True)
                found.append((period, by))
            results.append((corner.name, *found))
        path = Path(arguments.out) / f"{cell.name}.tsv"
        path.write_text(table(results, arguments.command))
        print(f"sta: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.sta")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in corners.CORNERS])
    parser.add_argument("--liberty", default="lib/atchain_{corner}.lib", help="our Liberty, {corner} for the corner")
    parser.add_argument("--kit-liberty", help="the kit's Liberty, {corner} for the corner; "
                                              "sg13g2_stdcell under $PDK_ROOT when not given")
    parser.add_argument("--shortest", type=int, default=SHORTEST, help="ps")
    parser.add_argument("--longest", type=int, default=LONGEST, help="ps")
    parser.add_argument("--out", default="build/sta")
    parser.add_argument("--command", default="python -m atchain.sta")
    arguments = parser.parse_args(argv)

    try:
        entries = [cell_table.cell(name) for name in arguments.cells]
        run(entries, arguments)
    except (StaError, KeyError, ValueError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"sta: {message}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
