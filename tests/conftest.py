import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from atchain import draw, rules  # noqa: E402


@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


# RULE FILES

def needed_text():
    """The stored rules without their first line, which says what was cut from the kit's table."""
    first, body = (FIXTURES / "rules" / "sg13g2_needed.jsonc").read_text().split("\n", 1)
    assert first.startswith("// "), "the stored rules lack their first line"
    return body


@pytest.fixture(scope="session")
def needed_rules():
    """The needed rules as stored in tests/fixtures, keyed as in the deck (Gat_a)."""
    return json.loads(needed_text())["drc_rules"]


@pytest.fixture
def rule_file(tmp_path, needed_rules):
    """Write the stored rules with some values changed; None drops a rule."""
    def write(name, **changes):
        table = dict(needed_rules)
        for key, value in changes.items():
            if value is None:
                del table[key]
            else:
                table[key] = value
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps({"drc_rules": table}, indent=2))
        return path
    return write


@pytest.fixture(scope="session")
def kit_rules():
    return rules.load()


# DRAWN CELLS

@pytest.fixture(scope="session")
def dffr_drawing(kit_rules):
    return draw.compile_stick(ROOT / "cells" / "at_dffr_1.stick", ROOT / "spice" / "at_dffr_1.spice", kit_rules)


@pytest.fixture(scope="session")
def dffr_gds(dffr_drawing, tmp_path_factory):
    path = tmp_path_factory.mktemp("dffr") / "at_dffr_1.gds"
    draw.write(dffr_drawing, path)
    return path


@pytest.fixture(scope="session")
def inverter_gds(kit_rules, tmp_path_factory):
    drawing = draw.compile_stick(CASES / "inv.stick", CASES / "inv.spice", kit_rules)
    path = tmp_path_factory.mktemp("inv") / "at_inv_example.gds"
    draw.write(drawing, path)
    return path


# STAND-IN NGSPICE

@pytest.fixture
def crashing_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that dies with a segmentation fault."""
    fake = tmp_path / "bin"
    fake.mkdir()
    shutil.copy(CASES / "characterise" / "crash.sh", fake / "ngspice")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")

