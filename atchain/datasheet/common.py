import re
from pathlib import Path

from .. import compare
from ..characterise import corners

LIBERTY_COMMAND = "make liberty"
LEF_COMMAND = "make views"

# BENCH CONDITIONS
CLOCK_SLEW = round(compare.SLEW * 1000, 1)     # ps, 20% to 80%
LOAD = round(compare.LOAD * 1000, 3)           # fF
PERIOD = compare.PERIOD              # ns

# LIBERTY POINT OF THE KIT COMPARISON, the first index of both cells' tables
FIRST_SLEW = round(corners.SLEWS[0] * 1000, 1)     # ps
FIRST_LOAD = round(corners.LOADS[0] * 1000, 3)     # fF

# PRINTED PRECISION
DIGITS = {"ps": 1, "fJ": 2, "fF": 2, "nW": 3, "um": 2, "um²": 2, "ratio": 3}


class DatasheetError(Exception):
    pass


def read(path, what, hint=""):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror}){hint}") from None


def written_by(path, lines):
    match = re.fullmatch(r"# written by (.+)", lines[0].strip()) if lines else None
    if not match:
        raise DatasheetError(f"{path}: the first line must be '# written by COMMAND'")
    return match[1]


def fixed(value, unit):
    text = f"{value:.{DIGITS[unit]}f}"
    return text.lstrip("-") if float(text) == 0 else text


def with_unit(value, unit):
    return f"{fixed(value, unit)} {unit}"


def duration(ps):
    return with_unit(ps, "ps") if ps < 1000 else f"{ps / 1000:.3f} ns"


def sentence_list(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def liberty_names(found):
    return sentence_list([library.name for library in found])
