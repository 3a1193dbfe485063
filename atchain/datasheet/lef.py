from dataclasses import dataclass

from ..pinaccess import floorplan, macros
from .common import DatasheetError


@dataclass(frozen=True)
class Size:
    width: int       # nm
    height: int
    sites: int

    @property
    def area(self):
        return self.width * self.height / 1e6     # um²


def size(path, entry, name=None):
    """The SIZE of the cell's macro, or of the macro called name with the cell's pins."""
    name = name or entry.name
    try:
        found = macros.read(path, [name])
    except macros.MacroError as error:
        raise DatasheetError(str(error)) from None
    if name not in found:
        raise DatasheetError(f"{path}: no macro {name}")
    macro = found[name]
    if macro.height != floorplan.HEIGHT:
        raise DatasheetError(f"{path}: {name} is {macro.height / 1000:.3f} um high, "
                             f"not the row's {floorplan.HEIGHT / 1000:.2f} um")
    if macro.width % floorplan.SITE:
        raise DatasheetError(f"{path}: {name} is {macro.width / 1000:.3f} um wide, "
                             f"not a whole number of {floorplan.SITE / 1000:.2f} um sites")
    if sorted(macro.pins) != sorted(entry.pins):
        raise DatasheetError(f"{path}: {name} has pins {' '.join(macro.pins)}, "
                             f"the cell table says {' '.join(entry.pins)}")
    return Size(macro.width, macro.height, macro.width // floorplan.SITE)


def kit_size(path, entry):
    try:
        return size(path, entry, entry.nearest)
    except DatasheetError as error:
        raise DatasheetError(f"{error}, the nearest kit cell to {entry.name}") from None
