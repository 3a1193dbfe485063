"""The cell table: every cell of the library, written once."""

import sys
from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str          # what the cell does, for datasheets
    next_state: str        # Liberty next_state, with IQ for the stored value
    clear: str = ""        # Liberty clear, active when true
    preset: str = ""       # Liberty preset, active when true
    nearest: str = ""      # the kit cell it is compared with
    release: str = "0.1"
    dynamic: bool = False
    clock: str = "CLK"

    @property
    def pins(self):
        return self.inputs + (self.output,)

    @property
    def ports(self):
        return self.pins + ("VDD", "VSS")

    def directions(self):
        return {pin: "INPUT" for pin in self.inputs} | {self.output: "OUTPUT"}


SCAN = "(SCD&SCE)|(D&!SCE)"
ENABLE = "(D&DE)|(IQ&!DE)"

CELLS = [
    Cell("at_dffr_1", ("CLK", "D", "RESET_B"), "Q",
         "D flip-flop, rising edge, asynchronous active-low reset",
         "D", clear="!RESET_B", nearest="sg13g2_dfrbpq_1"),
    Cell("at_sdffr_1", ("CLK", "D", "SCD", "SCE", "RESET_B"), "Q",
         "scan flip-flop with reset, SCE high selects SCD",
         SCAN, clear="!RESET_B", nearest="sg13g2_sdfrbpq_1"),
    Cell("at_edffr_1", ("CLK", "D", "DE", "RESET_B"), "Q",
         "D flip-flop with data enable (DE high loads D) and reset",
         ENABLE, clear="!RESET_B", nearest="sg13g2_sdfrbpq_1"),
    Cell("at_tspcr_1", ("CLK", "D", "RESET_B"), "Q",
         "true single-phase clock flip-flop with reset, sg13_lv devices",
         "D", clear="!RESET_B", nearest="sg13g2_dfrbpq_1", dynamic=True),
    Cell("at_dffr_2", ("CLK", "D", "RESET_B"), "Q",
         "at_dffr_1 with drive 2",
         "D", clear="!RESET_B", nearest="sg13g2_dfrbpq_2", release="0.2"),
    Cell("at_dffs_1", ("CLK", "D", "SET_B"), "Q",
         "D flip-flop with asynchronous active-low set",
         "D", preset="!SET_B", nearest="sg13g2_dfrbpq_1", release="0.2"),
    Cell("at_dffrs_1", ("CLK", "D", "RESET_B", "SET_B"), "Q",
         "D flip-flop with asynchronous set and reset, reset wins",
         "D", clear="!RESET_B", preset="!SET_B", nearest="sg13g2_sdfbbp_1", release="0.2"),
    Cell("at_sdffr_2", ("CLK", "D", "SCD", "SCE", "RESET_B"), "Q",
         "at_sdffr_1 with drive 2",
         SCAN, clear="!RESET_B", nearest="sg13g2_sdfrbpq_2", release="0.2"),
    Cell("at_sedffr_1", ("CLK", "D", "DE", "SCD", "SCE", "RESET_B"), "Q",
         "scan flip-flop with data enable and reset",
         f"(SCD&SCE)|(!SCE&({ENABLE}))", clear="!RESET_B", nearest="sg13g2_sdfrbpq_1", release="0.2"),
    Cell("at_tspcr_2", ("CLK", "D", "RESET_B"), "Q",
         "at_tspcr_1 with drive 2",
         "D", clear="!RESET_B", nearest="sg13g2_dfrbpq_2", release="0.2", dynamic=True),
]

BY_NAME = {entry.name: entry for entry in CELLS}


def cell(name):
    if name not in BY_NAME:
        raise KeyError(f"{name} is not in the cell table")
    return BY_NAME[name]


def main(argv):
    """python -m atchain.cells nearest CELL ...: the nearest kit cell of each cell, for the Makefile."""
    if len(argv) < 2 or argv[0] != "nearest":
        print("usage: python -m atchain.cells nearest CELL ...", file=sys.stderr)
        return 2
    try:
        kit = [cell(name).nearest for name in argv[1:]]
    except KeyError as error:
        print(f"cells: {error.args[0]}", file=sys.stderr)
        return 1
    lacking = [name for name, nearest in zip(argv[1:], kit) if not nearest]
    if lacking:
        print(f"cells: {' '.join(lacking)} names no nearest kit cell", file=sys.stderr)
        return 1
    print(" ".join(sorted(set(kit))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
