"""Decks of many cell copies, each with its own sources, supply and load."""

from dataclasses import dataclass, field

from . import corners


@dataclass
class Wave:
    """An input that starts at a level (0 or 1) and moves by straight ramps, given by their 50% times in ns."""
    level: int
    edges: list = field(default_factory=list)     # (time_ns, slew_ns, level)

    def to(self, time, slew, level):
        self.edges.append((time, slew, level))
        return self

    @property
    def final(self):
        return self.edges[-1][2] if self.edges else self.level

    def pwl(self, vdd):
        points = [(0.0, self.level)]
        for time, slew, level in self.edges:
            half = corners.ramp(slew) / 2
            if time - half <= points[-1][0]:
                raise ValueError(f"edge at {time} ns starts before the one ahead of it ends")
            points += [(time - half, points[-1][1]), (time + half, level)]
        return " ".join(f"{time:.6g}n {level * vdd:.6g}" for time, level in points)


@dataclass
class Copy:
    """One instance of the cell with its inputs, its load on the output and its measure lines."""
    inputs: dict                  # pin -> Wave
    load: float = corners.CONSTRAINT_LOAD
    measures: list = field(default_factory=list)

    def measure(self, line):
        self.measures.append(line)


def node(pin, index):
    return f"{pin.lower()}_{index}"


def text(title, cell, netlist, corner, copies, end_ns, analysis=None, max_step=100):
    kit = corners.kit_ngspice()
    lines = [f"* {title}",
             f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
             f'.include "{netlist}"',
             f".temp {corner.temp}",
             ".option noinit klu method=gear reltol=1e-3 seed=1",
             ""]
    for index, copy in enumerate(copies):
        missing = set(cell.inputs) - set(copy.inputs)
        if missing:
            raise ValueError(f"copy {index} of {title} drives no {', '.join(sorted(missing))}")
        ports = [node(pin, index) for pin in cell.pins] + [f"vdd_{index}", "0"]
        lines.append(f"x{index} {' '.join(ports)} {cell.name}")
        lines.append(f"vvdd_{index} vdd_{index} 0 {corner.vdd}")
        for pin in cell.inputs:
            lines.append(f"v{node(pin, index)} {node(pin, index)} 0 pwl({copy.inputs[pin].pwl(corner.vdd)})")
        lines.append(f"cload_{index} {node(cell.output, index)} 0 {copy.load}p")
        lines += [line.format(k=index) for line in copy.measures]
        lines.append("")
    lines += analysis or [f".tran 10p {end_ns + 0.01:.6g}n 0 {max_step}p"]
    lines += [".end", ""]
    return "\n".join(lines)
