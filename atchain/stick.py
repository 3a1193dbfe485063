"""Stick diagram reader, for the grammar of the stick format note."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = {"p": "VDD", "n": "VSS"}
SHARED = "~"
EMPTY = "."
BREAK = "|"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
TOKEN = re.compile(r"\[[^\]]*\]|\S+")
COLUMN = re.compile(r"(\d+)([pn]?)$")
SHIFTS = {"left": -1, "right": 1}


class StickError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.line = line


@dataclass
class Gate:
    net: str
    instance: str
    line: int


@dataclass
class Row:
    side: str
    slots: list = field(default_factory=list)   # net, SHARED or EMPTY, one more than gates
    gates: list = field(default_factory=list)   # Gate, or None for a break
    line: int = 0
    slot_lines: list = field(default_factory=list)


@dataclass
class Contact:
    net: str
    column: int
    part: str      # "", "p" or "n"
    track: str
    line: int
    shift: int = 0   # -1 left, +1 right


@dataclass
class Strap:
    layer: str     # m1, m2, pin or via
    net: str
    elements: list
    line: int


@dataclass
class Stick:
    path: str
    name: str = ""
    sites: int = 0
    tracks: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    lines: dict = field(default_factory=dict)

    def fail(self, line, message):
        raise StickError(self.path, line, message)

    @property
    def columns(self):
        return len(self.rows["p"].gates)

    def gate(self, side, column):
        return self.rows[side].gates[column - 1]

    def parts(self, column):
        """The poly parts of a column: {"": net} when whole, else {"p": net, "n": net} for the rows that have a gate."""
        p, n = self.gate("p", column), self.gate("n", column)
        if p and n and p.net == n.net:
            return {"": p.net}
        return {side: gate.net for side, gate in (("p", p), ("n", n)) if gate}

    def jumpers(self):
        """{column: [Contact]} of the columns that have no gate in either row but carry poly contacts."""
        found = {}
        for contact in self.contacts:
            if not self.parts(contact.column):
                found.setdefault(contact.column, []).append(contact)
        return found

    def nets(self):
        found = set(SUPPLIES.values())
        for row in self.rows.values():
            found |= {slot for slot in row.slots if slot not in (SHARED, EMPTY)}
            found |= {gate.net for gate in row.gates if gate}
        return found


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(path, 0, f"cannot read ({error.strerror})") from None
    return parse(text, str(path))


def parse(text, path="<stick>"):
    stick = Stick(path)
    for number, raw in enumerate(text.splitlines(), 1):
        words = TOKEN.findall(raw.split("#", 1)[0])
        if not words:
            continue
        keyword, rest = words[0], words[1:]
        handler = HANDLERS.get(keyword)
        if not handler:
            stick.fail(number, f"unknown statement '{keyword}'")
        handler(stick, keyword, rest, number)
        stick.lines.setdefault(keyword, number)
    check(stick)
    return stick


# STATEMENTS

def cell(stick, keyword, words, line):
    if len(words) != 1 or not NAME.match(words[0]):
        stick.fail(line, "cell takes one name")
    stick.name = words[0]


def sites(stick, keyword, words, line):
    if len(words) != 1 or not words[0].isdigit() or int(words[0]) < 1:
        stick.fail(line, "sites takes a whole number")
    stick.sites = int(words[0])


def grid_nm(stick, word, line, what):
    """A length in um, as whole nm on the 5 nm drawing grid."""
    try:
        nm = float(word) * 1000
    except ValueError:
        nm = math.nan
    if not math.isfinite(nm):
        stick.fail(line, f"{what} '{word}' is not a number")
    if abs(nm - round(nm / 5) * 5) > 1e-6:
        stick.fail(line, f"{what} {word} is off the 5 nm grid")
    return round(nm)


def tracks(stick, keyword, words, line):
    if not words:
        stick.fail(line, "tracks takes their heights in um")
    heights = [grid_nm(stick, word, line, "track height") for word in words]
    if heights != sorted(set(heights)):
        stick.fail(line, "tracks must rise from bottom to top")
    stick.tracks = {f"t{number}": height for number, height in enumerate(heights, 1)}


def row(stick, keyword, words, line):
    side = keyword
    current = stick.rows.setdefault(side, Row(side, line=line))
    for word in words:
        expect_slot = len(current.slots) == len(current.gates)
        if word.startswith("["):
            inside = word[1:-1].split()
            if expect_slot:
                stick.fail(line, f"gate {word} where a slot was expected")
            if len(inside) != 2 or not all(NAME.match(part) for part in inside):
                stick.fail(line, f"gate {word} must be [NET INSTANCE]")
            current.gates.append(Gate(inside[0], inside[1], line))
        elif word == BREAK:
            if expect_slot:
                stick.fail(line, "break where a slot was expected")
            current.gates.append(None)
        else:
            if not expect_slot:
                stick.fail(line, f"slot '{word}' where a gate or break was expected")
            if word not in (SHARED, EMPTY) and not NAME.match(word):
                stick.fail(line, f"'{word}' is not a net name")
            current.slots.append(word)
            current.slot_lines.append(line)


def poly(stick, keyword, words, line):
    if len(words) not in (3, 4) or len(words) == 4 and words[3] not in SHIFTS:
        stick.fail(line, "poly takes NET COLUMN TRACK, and left or right to move the contact off the column")
    net, column, track = words[:3]
    match = COLUMN.match(column)
    if not match:
        stick.fail(line, f"'{column}' is not a column (such as 4, 4p or 4n)")
    shift = SHIFTS[words[3]] if len(words) == 4 else 0
    stick.contacts.append(Contact(net, int(match[1]), match[2], track, line, shift))


def strap(stick, keyword, words, line):
    if not words:
        stick.fail(line, f"{keyword} takes a net")
    if len(words) < 2:
        stick.fail(line, f"{keyword} {words[0]} has no shape")
    stick.straps.append(Strap(keyword, words[0], words[1:], line))


HANDLERS = {"cell": cell, "sites": sites, "tracks": tracks, "p": row, "n": row, "poly": poly,
            "m1": strap, "m2": strap, "pin": strap, "via": strap}


# STRUCTURE

def jumper(stick, contact, nets, contacted):
    """A contact on a column with no gate: one of the ends of a poly jumper."""
    if contact.part:
        stick.fail(contact.line, f"column {contact.column} has no gate, so it has no {contact.part} part")
    if contact.net not in nets:
        stick.fail(contact.line, f"unknown net {contact.net}")
    first = stick.jumpers()[contact.column][0]
    if contact.net != first.net:
        stick.fail(contact.line, f"jumper column {contact.column} carries {first.net} (line {first.line}), not {contact.net}")
    key = (contact.column, "", contact.track)
    if key in contacted:
        stick.fail(contact.line, f"column {contact.column} has a contact on {contact.track} already")
    contacted.add(key)


def check(stick):
    for keyword in ("cell", "sites", "tracks", "p", "n"):
        if keyword not in stick.lines:
            stick.fail(0, f"no '{keyword}' statement")
    for side, current in stick.rows.items():
        if len(current.slots) != len(current.gates) + 1:
            stick.fail(current.line, f"{side} row must end with a slot")
    p, n = stick.rows["p"], stick.rows["n"]
    if len(p.gates) != len(n.gates):
        stick.fail(n.slot_lines[-1], f"n row has {len(n.gates)} columns, p row (line {p.line}) has {len(p.gates)}")

    instances = {}
    for side, current in stick.rows.items():
        for index, gate in enumerate(current.gates):
            if gate and gate.instance in instances:
                stick.fail(gate.line, f"instance {gate.instance} is drawn twice")
            if gate:
                instances[gate.instance] = gate
        for index, slot in enumerate(current.slots):
            left = index >= 1 and current.gates[index - 1]
            right = index < len(current.gates) and current.gates[index]
            place, line = f"{side} slot {index}", current.slot_lines[index]
            if slot == SHARED and not (left and right):
                stick.fail(line, f"{place} is shared diffusion but lacks a gate on each side")
            if slot == EMPTY and (left or right):
                stick.fail(line, f"{place} is empty but touches a gate")
            if slot not in (SHARED, EMPTY) and not (left or right):
                stick.fail(line, f"{place} carries {slot} but touches no gate")

    nets = stick.nets()
    contacted = set()
    for contact in stick.contacts:
        if not 1 <= contact.column <= stick.columns:
            stick.fail(contact.line, f"there is no column {contact.column}")
        if contact.track not in stick.tracks:
            stick.fail(contact.line, f"unknown track {contact.track}")
        parts = stick.parts(contact.column)
        if not parts:
            jumper(stick, contact, nets, contacted)
            continue
        if contact.part not in parts:
            wanted = " or ".join(f"{contact.column}{part}" for part in parts)
            stick.fail(contact.line, f"column {contact.column}{contact.part} is not a poly part; use {wanted}")
        if parts[contact.part] != contact.net:
            stick.fail(contact.line, f"column {contact.column}{contact.part} carries {parts[contact.part]}, not {contact.net}")
        key = (contact.column, contact.part)
        if key in contacted:
            stick.fail(contact.line, f"column {contact.column}{contact.part} has a contact already")
        contacted.add(key)
    for column in range(1, stick.columns + 1):
        for part, net in stick.parts(column).items():
            if (column, part) not in contacted:
                gate = stick.gate(part or "p", column)
                stick.fail(gate.line, f"column {column}{part} ({net}) has no gate contact")
    for column, items in stick.jumpers().items():
        if len(items) < 2:
            stick.fail(items[0].line, f"column {column} has no gate, so its poly is a jumper and needs two contacts")

    for item in stick.straps:
        if item.net not in nets:
            stick.fail(item.line, f"unknown net {item.net}")
