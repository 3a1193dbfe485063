import argparse
import sys
from pathlib import Path

from .. import cells
from ..characterise import corners, liberty
from . import access, characterisation, kit, overview
from .bench import comparison
from .common import DatasheetError
from .lef import size
from .library import libraries


def sheet(entry, liberty_paths, lef_folder, compare_folder, access_folder, command):
    if not entry.nearest:
        raise DatasheetError(f"{entry.name} names no nearest kit cell in the cell table")
    found = libraries(liberty_paths, entry.name)
    lef_path = Path(lef_folder) / f"{entry.name}.lef"
    cell_size = size(lef_path, entry)
    compared = comparison(Path(compare_folder) / f"{entry.name}.tsv", [library.corner for library in found])
    lines = [f"<!-- written by {command} from the cell table, the Liberty, the LEF, the kit comparison "
             "and the pin-access reports -->",
             f"# {entry.name}", ""]
    lines += overview.function_section(entry, found)
    lines += overview.pins_section(entry, found)
    lines += overview.area_section(entry, found, lef_path, cell_size)
    lines += kit.comparison_section(entry, found, compared)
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
    parser.add_argument("--pin-access", default="doc/pin-access",
                        help="the folder of the pin-access reports, with full/ and kit/ inside")
    parser.add_argument("--command", default="python -m atchain.datasheet", help="the command named in the files")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.cells:
            text = sheet(cells.cell(name), arguments.liberty, arguments.lef, arguments.compare,
                         arguments.pin_access, arguments.command)
            for folder in arguments.out:
                Path(folder).mkdir(parents=True, exist_ok=True)
                (Path(folder) / f"{name}.md").write_text(text)
    except (DatasheetError, KeyError, ValueError, OSError, liberty.LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0
