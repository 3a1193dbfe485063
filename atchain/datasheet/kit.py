from .bench import FIGURES
from .common import CLOCK_SLEW, LOAD, PERIOD, fixed, table, with_unit


def comparison_section(entry, found, compared):
    rows = []
    for library in found:
        for figure, (figure_unit, label) in FIGURES.items():
            ours, kit, ratio = compared.rows[(library.corner, figure)]
            rows.append([label[0].upper() + label[1:], library.corner, with_unit(ours, figure_unit),
                         with_unit(kit, figure_unit), fixed(ratio, "ratio")])
    return [
        f"## Comparison with {entry.nearest}", "",
        *table(["Figure", "Corner", entry.name, entry.nearest, "Ratio"], rows), "",
        f"From `{compared.command}` on the extracted netlists of both cells, with a clock slew of "
        f"{with_unit(CLOCK_SLEW, 'ps')} (20% to 80%), a load of {LOAD:g} fF and a clock period of {PERIOD:g} ns. "
        "CLK to Q is taken with D toggling every other cycle. The energy is the supply energy per clock cycle "
        "with Q steady, the mean of Q held low and Q held high. The ratio is ours over the kit's.", ""]
