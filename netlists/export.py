"""Write the SPICE view of each cell that has an Hdl21 module."""

import argparse
import importlib
import io
import sys
from pathlib import Path

import hdl21 as h

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from atchain import cells  # noqa: E402

sys.path.insert(0, str(HERE))


def netlist(name):
    module = getattr(importlib.import_module(name), name)
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    body = [line for line in buffer.getvalue().splitlines() if not line.startswith("* ") and line != "*"]
    header = f"* written by netlists/export.py from netlists/{name}.py (Hdl21 {h.__version__})"
    return "\n".join([header] + body).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="netlists/export.py")
    parser.add_argument("cells", nargs="*", help="cells to export; default every cell with a module")
    parser.add_argument("--out", nargs="+", required=True, help="folders to write CELL.spice into")
    arguments = parser.parse_args(argv)
    names = arguments.cells or [entry.name for entry in cells.CELLS if (HERE / f"{entry.name}.py").is_file()]
    for name in names:
        cells.cell(name)
        text = netlist(name)
        for folder in arguments.out:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / f"{name}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
