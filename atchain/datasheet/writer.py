import argparse
import os
import sys
from pathlib import Path

from .. import cells
from ..characterise import corners, liberty
from . import access, characterisation, kit, overview
from .bench import comparison, loop_period, sta_period
from .common import DatasheetError
from .lef import kit_size, size
from .library import kit_libraries, libraries

KIT = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found")
    return Path(root) / KIT


def sheet(entry, liberty_paths, lef_folder, compare_folder, access_folder, command, period_folder, sta_folder,
          kit_liberty=None, kit_lef=None):
    if not entry.nearest:
        raise DatasheetError(f"{entry.name} names no nearest kit cell in the cell table")
    kit_liberty = kit_liberty or kit_folder() / "lib"
    kit_lef = kit_lef or kit_folder() / "lef" / "sg13g2_stdcell.lef"
    found = libraries(liberty_paths, entry.name)
    lef_path = Path(lef_folder) / f"{entry.name}.lef"
    cell_size = size(lef_path, entry)
    names = [library.corner for library in found]
    compared = comparison(Path(compare_folder) / f"{entry.name}.tsv", names)
    period = loop_period(Path(period_folder) / f"{entry.name}.tsv", names)
    sta = sta_period(Path(sta_folder) / f"{entry.name}.tsv", names)
    kits = kit_libraries(kit_liberty, entry, found)
    nearest_size = kit_size(kit_lef, entry)
    lines = [f"<!-- written by {command} from the cell table, the Liberty, the LEF, the kit comparison, "
             "the loop period tables, the kit's Liberty and LEF and the pin-access reports -->",
             f"# {entry.name}", ""]
    lines += overview.function_section(entry, found)
    lines += overview.pins_section(entry, found)
    lines += overview.area_section(entry, found, lef_path, cell_size)
    lines += kit.comparison_section(entry, found, kits, compared, period, sta, lef_path, cell_size, kit_lef,
                                    nearest_size)
    lines += characterisation.timing_section(entry, found)
    lines += characterisation.energy_section(entry, found)
    lines += characterisation.constraint_section(entry, found)
    lines += characterisation.leakage_section(found)
    lines += access.access_section(entry, access_folder)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", nargs="+", required=True, help="folders to write CELL.md into")
    parser.add_argument("--liberty", nargs="+",
                        default=[f"lib/atchain_{corner.name}.lib" for corner in corners.CORNERS],
                        help="one Liberty file per corner")
    parser.add_argument("--lef", default="lef", help="the folder of CELL.lef")
    parser.add_argument("--compare", default="build/compare", help="the folder of CELL.tsv from make compare")
    parser.add_argument("--period", default="build/period", help="the folder of CELL.tsv from make period")
    parser.add_argument("--sta", default="build/sta", help="the folder of CELL.tsv from make sta")
    parser.add_argument("--kit-liberty", help="the folder of the kit's sg13g2_stdcell_CORNER.lib, "
                        "by default under PDK_ROOT")
    parser.add_argument("--kit-lef", help="the kit's sg13g2_stdcell.lef, by default under PDK_ROOT")
    parser.add_argument("--pin-access", default="doc/pin-access",
                        help="the folder of the pin-access reports, with full/ and kit/ inside")
    parser.add_argument("--command", default="python -m atchain.datasheet", help="the command named in the files")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.cells:
            text = sheet(cells.cell(name), arguments.liberty, arguments.lef, arguments.compare,
                         arguments.pin_access, arguments.command, arguments.period, arguments.sta,
                         arguments.kit_liberty, arguments.kit_lef)
            for folder in arguments.out:
                Path(folder).mkdir(parents=True, exist_ok=True)
                (Path(folder) / f"{name}.md").write_text(text)
    except (DatasheetError, KeyError, ValueError, OSError, liberty.LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0
