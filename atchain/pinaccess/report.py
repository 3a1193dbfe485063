"""Rows of the pin-access report, and the judgement against the accepted misses."""

import csv
import hashlib
import io
import re
from dataclasses import dataclass
from pathlib import Path

from .floorplan import ORIENTATIONS, ROW_PHASES, SITE_PHASES, Placement
from .run import TRACK_LIMIT

COLUMNS = ["cell", "pin", "orientation", "site", "row", "access_x", "access_y", "points", "tracks", "note"]
MISS_COLUMNS = ["cell", "pin", "orientation", "site", "row", "reason"]
SHARE = 0.90   # of the library's signal pins, with two points at every placement
SOURCE = re.compile(r"# cell LEF (.+), sha256 ([0-9a-f]{64})")
SOURCE_FORM = "# cell LEF FILE, sha256 DIGEST"


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    placement: Placement
    first: tuple        # (x, y) nm of the first chosen point, or None when OpenROAD found none
    points: int         # on-track points, counted up to two
    tracks: int         # distinct tracks, counted up to TRACK_LIMIT
    note: str = ""

    def cells(self):
        x, y = ("-", "-") if self.first is None else (f"{self.first[0] / 1000:.3f}", f"{self.first[1] / 1000:.3f}")
        points = "2+" if self.points >= 2 else str(self.points)
        tracks = f"{TRACK_LIMIT}+" if self.tracks >= TRACK_LIMIT else str(self.tracks)
        return [self.cell, self.pin, self.placement.orientation, str(self.placement.site), str(self.placement.row),
                x, y, points, tracks, self.note or "-"]

    def line(self):
        return f"{self.cell} {self.pin} {self.placement.name}"


def row(cell, pin, placement, search):
    first = search.points[0][:2] if search.points else None
    note = "search stopped at the round limit" if search.stopped else ""
    return Row(cell, pin, placement, first, min(len(search.on_track), 2), min(len(search.tracks), TRACK_LIMIT), note)


# FILES

def write(rows, path, command, lef, sha256):
    """The report of one cell. Its second line names the LEF that held the cell and that file's sha256."""
    buffer = io.StringIO()
    buffer.write(f"# written by {command}\n")
    buffer.write(f"# cell LEF {lef}, sha256 {sha256}\n")
    writer = csv.writer(buffer, delimiter="\t", lineterminator="\n")
    writer.writerow(COLUMNS)
    for item in rows:
        writer.writerow(item.cells())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(buffer.getvalue())


def source(path):
    """(LEF, sha256) that a report names on its second line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].startswith("# written by "):
        raise ReportError(f"{path}: the first line must be '# written by COMMAND'")
    match = SOURCE.fullmatch(lines[1]) if len(lines) > 1 else None
    if not match:
        raise ReportError(f"{path}: the second line must be '{SOURCE_FORM}'")
    return match[1], match[2]


def check_source(path, lef):
    """Fails unless the report at path was made from a LEF equal to the file lef."""
    named, recorded = source(path)
    try:
        digest = hashlib.sha256(Path(lef).read_bytes()).hexdigest()
    except OSError as error:
        raise ReportError(f"{lef}: cannot read ({error.strerror})") from None
    if digest != recorded:
        raise ReportError(f"{path} was made from {named} (sha256 {recorded}), which differs from {lef} "
                          f"(sha256 {digest})")


def read_misses(path):
    """{(cell, pin, placement name): reason} from the list of accepted misses."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or body[0].split("\t") != MISS_COLUMNS:
        raise ReportError(f"{path}: the first line must be the header {' '.join(MISS_COLUMNS)}")
    misses = {}
    for number, line in enumerate(body[1:], 2):
        words = line.split("\t")
        if len(words) != len(MISS_COLUMNS) or not words[5].strip():
            raise ReportError(f"{path}: '{line}' needs {len(MISS_COLUMNS)} tab-separated fields and a reason")
        cell, pin, orientation, site, row_phase, reason = words
        if orientation not in ORIENTATIONS or site not in map(str, range(SITE_PHASES)) \
                or row_phase not in map(str, range(ROW_PHASES)):
            raise ReportError(f"{path}: '{line}' names no placement")
        key = (cell, pin, Placement(orientation, int(site), int(row_phase)).name)
        if key in misses:
            raise ReportError(f"{path}: {' '.join(key)} is listed twice")
        misses[key] = reason
    return misses


# JUDGEMENT

def judge(rows, misses):
    """Failure messages for the library's rows: a pin with no point on a track, an unlisted miss,
    a listed miss that now passes, and a share of passing pins under SHARE."""
    failures = []
    run = {(item.cell, item.pin, item.placement.name): item for item in rows}
    for item in rows:
        key = (item.cell, item.pin, item.placement.name)
        if item.points == 0:
            what = "no access point at all (DRT-0073)" if item.first is None else "no access point on a Metal2 track"
            failures.append(f"zero {item.line()}: {what}")
        elif item.points < 2 and key not in misses:
            failures.append(f"miss {item.line()}: one access point on a Metal2 track, not in the accepted misses")
    for key, reason in sorted(misses.items()):
        if key in run and run[key].points >= 2:
            failures.append(f"stale {' '.join(key)}: listed as a miss ({reason}) but has two access points")
    pins = {}
    for item in rows:
        pins.setdefault((item.cell, item.pin), []).append(item.points >= 2)
    passing = sum(all(results) for results in pins.values())
    if pins and passing < SHARE * len(pins):
        failures.append(f"share: {passing} of {len(pins)} signal pins have two access points at every placement, "
                        f"under {SHARE:.0%}")
    return failures


def summary(rows):
    """(cell, pin, fewest points, fewest tracks, placements under two) per pin, in row order."""
    pins = {}
    for item in rows:
        pins.setdefault((item.cell, item.pin), []).append(item)
    lines = []
    for (cell, pin), items in pins.items():
        fewest = min(items, key=lambda item: (item.points, item.tracks))
        lines.append((cell, pin, min(item.points for item in items), min(item.tracks for item in items),
                      sum(item.points < 2 for item in items), fewest.placement.name))
    return lines
