from dataclasses import dataclass

from ..pinaccess import floorplan, macros
from .common import DatasheetError


@dataclass(frozen=True)
class Size:
    width: int       # nm
    height: int
    sites: int


def size(path, entry):
    try:
        found = macros.read(path, [entry.name])
    except macros.MacroError as error:
        raise DatasheetError(str(error)) from None
    if entry.name not in found:
        raise DatasheetError(f"{path}: no macro {entry.name}")
    macro = found[entry.name]
    if macro.height != floorplan.HEIGHT:
        raise DatasheetError(f"{path}: {entry.name} is {macro.height / 1000:.3f} um high, "
                             f"not the row's {floorplan.HEIGHT / 1000:.2f} um")
    if macro.width % floorplan.SITE:
        raise DatasheetError(f"{path}: {entry.name} is {macro.width / 1000:.3f} um wide, "
                             f"not a whole number of {floorplan.SITE / 1000:.2f} um sites")
    if sorted(macro.pins) != sorted(entry.pins):
        raise DatasheetError(f"{path}: {entry.name} has pins {' '.join(macro.pins)}, "
                             f"the cell table says {' '.join(entry.pins)}")
    return Size(macro.width, macro.height, macro.width // floorplan.SITE)
