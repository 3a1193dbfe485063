from pathlib import Path

from ..characterise import corners
from ..pinaccess import floorplan
from .common import LEF_COMMAND, LIBERTY_COMMAND, duration, liberty_names, table, with_unit
from .library import function, pins

AREA_TOLERANCE = 0.01    # um², between the Liberty's area and the LEF's size


def function_section(entry, found):
    values = function(found[0], entry)
    for library in found[1:]:
        if function(library, entry) != values:
            raise library.error(f"the function differs from {found[0].name}")
    return [
        "## Function", "",
        f"{entry.function[0].upper()}{entry.function[1:]}. We compare it with {entry.nearest}, "
        "the nearest cell of the kit's sg13g2_stdcell.", "",
        *table(["Liberty", "Value"], [[name, f"`{value}`"] for name, value in values.items()]), "",
        f"From the cell table and `{LIBERTY_COMMAND}` ({liberty_names(found)}), which agree.", ""]


def pins_section(entry, found):
    columns = [pins(library, entry) for library in found]
    rows = []
    for pin in entry.pins:
        direction = columns[0][pin][0]
        rows.append([pin, direction] + ["-" if column[pin][1] is None else with_unit(column[pin][1], "fF")
                                        for column in columns])
    return [
        "## Pins", "",
        *table(["Pin", "Direction"] + [f"Capacitance, {library.corner}" for library in found], rows), "",
        f"From `{LIBERTY_COMMAND}` ({liberty_names(found)}). The capacitance is the greater of the rise and fall "
        f"capacitance, each the charge drawn through an input edge of {duration(corners.SLEWS[0] * 1000)} "
        "divided by VDD.", ""]


def area_section(entry, found, lef_path, cell_size):
    width = cell_size.width / 1000
    height = cell_size.height / 1000
    area = width * height
    for library in found:
        value = float(library.cell.attributes.get("area", "nan"))
        # rounded, so that a difference of exactly the tolerance passes on either side
        if not round(abs(value - area), 6) <= AREA_TOLERANCE:
            raise library.error(f"area {library.cell.attributes.get('area')} differs from the LEF's {area:.4f} um²")
    return [
        "## Area", "",
        *table(["Width", "Sites", "Height", "Area"],
               [[with_unit(width, "um"), str(cell_size.sites), with_unit(height, "um"), with_unit(area, "um²")]]), "",
        f"From `{LEF_COMMAND}` (lef/{Path(lef_path).name}), the macro's SIZE in {floorplan.SITE / 1000:.2f} um "
        "CoreSite sites. The Liberty's area agrees.", ""]
