from dataclasses import dataclass
from pathlib import Path

from ..pinaccess import floorplan, report
from .common import DatasheetError, read, table, written_by

COUNTS = {"0": 0, "1": 1, "2+": 2}


@dataclass(frozen=True)
class Access:
    path: Path
    command: str
    placements: int
    pins: dict       # pin: (fewest points, fewest tracks, placements under two points, placements under two tracks)


def access(path, cell, pins=None, full=False):
    """Fewest points and tracks of each pin over the report's placements; pins None takes the report's own."""
    path = Path(path)
    lines = read(path, "pin-access report").splitlines()
    command = written_by(path, lines)
    if len(lines) < 2 or not report.SOURCE.fullmatch(lines[1]):
        raise DatasheetError(f"{path}: the second line must be '{report.SOURCE_FORM}'")
    if len(lines) < 3 or lines[2].split("\t") != report.COLUMNS:
        raise DatasheetError(f"{path}: the third line must be the header {' '.join(report.COLUMNS)}")
    expected = {placement.name for placement in floorplan.placements(full)}
    found = {}
    for number, line in enumerate(lines[3:], 4):
        if not line.strip():
            continue
        fields = dict(zip(report.COLUMNS, line.split("\t")))
        placement = "/".join(fields.get(name, "") for name in ("orientation", "site", "row"))
        if len(line.split("\t")) != len(report.COLUMNS) or fields["cell"] != cell \
                or pins is not None and fields["pin"] not in pins or placement not in expected \
                or fields["points"] not in COUNTS or fields["tracks"] not in COUNTS:
            raise DatasheetError(f"{path}, line {number}: not a row of {cell} at one of the "
                                 f"{len(expected)} placements: '{line}'")
        counts = found.setdefault(fields["pin"], {})
        if placement in counts:
            raise DatasheetError(f"{path}, line {number}: a second row of {fields['pin']} at {placement}")
        counts[placement] = (COUNTS[fields["points"]], COUNTS[fields["tracks"]])
    summary = {}
    for pin in pins if pins is not None else list(found):
        counts = found.get(pin, {})
        if len(counts) != len(expected):
            raise DatasheetError(f"{path}: {cell} {pin} has rows at {len(counts)} of the {len(expected)} placements")
        points = [value for value, _ in counts.values()]
        tracks = [value for _, value in counts.values()]
        summary[pin] = (min(points), min(tracks), sum(value < 2 for value in points),
                        sum(value < 2 for value in tracks))
    if not summary:
        raise DatasheetError(f"{path}: no rows")
    return Access(path, command, len(expected), summary)


def count(value):
    return "2+" if value >= 2 else str(value)


def access_section(entry, folder):
    folder = Path(folder)
    ours = access(folder / f"{entry.name}.tsv", entry.name, entry.pins)
    full = access(folder / "full" / f"{entry.name}.tsv", entry.name, entry.pins, full=True)
    kit = access(folder / "kit" / f"{entry.nearest}.tsv", entry.nearest)
    rows = []
    for pin in entry.pins:
        points, tracks, _, under = ours.pins[pin]
        full_points, full_tracks, _, full_under = full.pins[pin]
        rows.append([pin, count(points), count(tracks), count(full_points), count(full_tracks),
                     f"{under} of {ours.placements}, {full_under} of {full.placements}"])
    kit_rows = [[pin, count(points), count(tracks), f"{under} of {kit.placements}"]
                for pin, (points, tracks, under, _) in kit.pins.items()]
    return [
        "## Pin access", "",
        *table(["Pin", f"Fewest points, {ours.placements} placements", f"Fewest tracks, {ours.placements} placements",
                f"Fewest points, {full.placements} placements", f"Fewest tracks, {full.placements} placements",
                "Placements on one track or none"], rows), "",
        f"From `{ours.command}` ({ours.path.as_posix()}) and `{full.command}` ({full.path.as_posix()}). "
        "OpenROAD's `pin_access` runs on the Metal2 tracks of the ihp-sg13g2 platform, at seven offsets to the "
        "tracks in each of N, FN, FS and S, and at all four row phases in the full sweep. A point counts when its "
        "x lies on a Metal2 track. Points and tracks are counted up to two, so 2+ means two or more.", "",
        f"The kit's {entry.nearest} at the same {kit.placements} placements:", "",
        *table(["Pin", "Fewest points", "Fewest tracks", "Placements under two points"], kit_rows), "",
        f"From `{kit.command}` ({kit.path.as_posix()}).", ""]
