"""LEF macros as text: size, signal pins and pin boxes, and renamed copies with extra Metal2 obstructions."""

import hashlib
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

SUPPLY_USES = {"POWER", "GROUND"}
NUMBER = r"-?\d+(?:\.\d+)?"


class MacroError(Exception):
    pass


@dataclass
class Macro:
    name: str
    text: str              # from MACRO to END, as read
    width: int             # nm
    height: int
    pins: list             # signal pins, in LEF order
    boxes: dict = field(default_factory=dict)   # pin: [(left, bottom, right, top)] in nm, Metal1 only
    lef: str = ""          # the file it was read from, as named to read()
    sha256: str = ""       # of that file

    def copy(self, name, obstructions=()):
        """The macro renamed, with Metal2 obstruction boxes (nm, in its own coordinates) added."""
        body = re.sub(rf"^MACRO {re.escape(self.name)}\s*$", f"MACRO {name}", self.text, count=1, flags=re.M)
        body = re.sub(rf"^END {re.escape(self.name)}\s*$", f"END {name}", body, count=1, flags=re.M)
        if obstructions:
            rects = "".join(f"      RECT {microns(l)} {microns(b)} {microns(r)} {microns(t)} ;\n"
                            for l, b, r, t in obstructions)
            extra = f"    LAYER Metal2 ;\n{rects}"
            if re.search(r"^  OBS\s*$", body, re.M):
                body = re.sub(r"^(  OBS\s*\n)", lambda match: match[1] + extra, body, count=1, flags=re.M)
            else:
                body = re.sub(rf"^(END {re.escape(name)})\s*$", f"  OBS\n{extra}  END\n\\1", body, count=1, flags=re.M)
        return body


def microns(nm):
    return f"{nm / 1000:.3f}"


def nm(text):
    return round(float(text) * 1000)


def read(path, names):
    """{name: Macro} for the named macros of a LEF file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MacroError(f"{path}: cannot read ({error.strerror})") from None
    text = data.decode()
    digest = hashlib.sha256(data).hexdigest()
    found = {}
    for name in names:
        match = re.search(rf"^MACRO {re.escape(name)}\s*\n.*?^END {re.escape(name)}\s*$", text, re.M | re.S)
        if match:
            found[name] = replace(parse(match[0], name, path), lef=path.as_posix(), sha256=digest)
    return found


def parse(text, name, path):
    size = re.search(rf"^\s*SIZE ({NUMBER}) BY ({NUMBER}) ;", text, re.M)
    if not size:
        raise MacroError(f"{path}: macro {name} has no SIZE")
    pins, boxes = [], {}
    for match in re.finditer(r"^  PIN (\S+)\s*\n(.*?)^  END \1\s*$", text, re.M | re.S):
        pin, block = match[1], match[2]
        use = re.search(r"^\s*USE (\S+) ;", block, re.M)
        if use and use[1] in SUPPLY_USES:
            continue
        pins.append(pin)
        boxes[pin] = metal1_boxes(block)
        if not boxes[pin]:
            raise MacroError(f"{path}: pin {pin} of {name} has no Metal1 rectangle")
    if not pins:
        raise MacroError(f"{path}: macro {name} has no signal pin")
    return Macro(name, text, nm(size[1]), nm(size[2]), pins, boxes)


def metal1_boxes(block):
    boxes, layer = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal1":
            try:
                left, bottom, right, top = (nm(word) for word in words[1:5])
            except (ValueError, IndexError):
                raise MacroError(f"cannot read '{line.strip()}'") from None
            boxes.append((min(left, right), min(bottom, top), max(left, right), max(bottom, top)))
    return boxes
