"""Rule table: the kit's DRC values that drawing needs, and the values derived from them."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GRID = 0.005

# RULES READ FROM THE DECK
NEEDED = [
    "grid",
    "NW.a", "NW.c", "NW.d", "NW.e", "NW.f",
    "Act.a", "Act.b", "Act.c",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "Mn.c", "Mn.d", "Vn.c1",
]

# DERIVED VALUES
# The deck's table has no Mn.c1 (Metal2 endcap over Via1). Vn.c1 carries the same 0.05 um,
# and the maximal deck checks M2.c1 with that literal.
DERIVED = [
    ("gate_pitch", "Gat.a + 2 Cnt.f + Cnt.a",
     lambda r: r["Gat.a"] + 2 * r["Cnt.f"] + r["Cnt.a"]),
    ("contact_to_gate", "Cnt.f + Cnt.a / 2",
     lambda r: r["Cnt.f"] + r["Cnt.a"] / 2),
    ("diffusion_past_gate", "max(Act.c, Cnt.f + Cnt.a + Cnt.c)",
     lambda r: max(r["Act.c"], r["Cnt.f"] + r["Cnt.a"] + r["Cnt.c"])),
    ("diffusion_step", "Gat.d",
     lambda r: r["Gat.d"]),
    ("contact_pitch", "Cnt.a + Cnt.b",
     lambda r: r["Cnt.a"] + r["Cnt.b"]),
    ("contact_in_diffusion", "Cnt.a + 2 Cnt.c",
     lambda r: r["Cnt.a"] + 2 * r["Cnt.c"]),
    ("poly_pad", "Cnt.a + 2 Cnt.d",
     lambda r: r["Cnt.a"] + 2 * r["Cnt.d"]),
    ("poly_contact_to_diffusion", "Cnt.a / 2 + Cnt.e",
     lambda r: r["Cnt.a"] / 2 + r["Cnt.e"]),
    ("poly_endcap", "Gat.c",
     lambda r: r["Gat.c"]),
    ("m1_contact_side", "M1.c",
     lambda r: r["M1.c"]),
    ("m1_contact_end", "M1.c1",
     lambda r: r["M1.c1"]),
    ("m1_via_side", "V1.c",
     lambda r: r["V1.c"]),
    ("m1_via_end", "V1.c1",
     lambda r: r["V1.c1"]),
    ("m2_via_side", "Mn.c",
     lambda r: r["Mn.c"]),
    ("m2_via_end", "Vn.c1",
     lambda r: r["Vn.c1"]),
    ("m1_pitch", "M1.a + M1.b",
     lambda r: r["M1.a"] + r["M1.b"]),
    ("m1_rail_space", "M1.e",
     lambda r: r["M1.e"]),
    ("m2_pitch", "Mn.a + Mn.b",
     lambda r: r["Mn.a"] + r["Mn.b"]),
    ("via_pitch", "V1.a + V1.b",
     lambda r: r["V1.a"] + r["V1.b"]),
]


class RuleError(Exception):
    pass


def deck_path(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / kit / DECK


def up(value):
    """Round a least value up to the grid."""
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


class Rules:
    """Rule and derived values in um, looked up by name."""

    def __init__(self, values, derived):
        self.values = values
        self.derived = derived

    def __getitem__(self, name):
        if name in self.values:
            return self.values[name]
        return self.derived[name][0]

    def nm(self, name):
        return round(self[name] * 1000)

    def table(self):
        rows = ["name\tvalue_um\tfrom"]
        rows += [f"{name}\t{value:g}\tdeck" for name, value in self.values.items()]
        rows += [f"{name}\t{value:g}\t{formula}" for name, (value, formula) in self.derived.items()]
        return "\n".join(rows) + "\n"


def load(path=None, kit=KIT):
    path = Path(path) if path else deck_path(kit)
    if not path.is_file():
        raise RuleError(f"kit {kit}: no DRC rule table at {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: not a rule table ({error})") from None
    if not isinstance(table, dict):
        raise RuleError(f"{path}: drc_rules is not a table")

    values = {}
    for name in NEEDED:
        key = name.replace(".", "_")
        if key not in table:
            raise RuleError(f"{path}: rule {name} is missing")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise RuleError(f"{path}: rule {name} has no usable value ({value!r})")
        values[name] = float(value)
    if values["grid"] != GRID:
        raise RuleError(f"{path}: grid is {values['grid']} um, the drawing grid is {GRID} um")

    derived = {name: (up(formula(values)), text) for name, text, formula in DERIVED}
    return Rules(values, derived)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.rules")
    parser.add_argument("out", nargs="+", help="rule table files to write")
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args(argv)
    try:
        rules = load(kit=arguments.kit)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    text = f"# written by python -m atchain.rules from the kit's {DECK.rsplit('/', 1)[1]}\n" + rules.table()
    for out in arguments.out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
