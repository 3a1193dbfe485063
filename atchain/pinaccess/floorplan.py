"""Placements of a cell, and the floorplan with a spot for every pin and placement."""

import re
from dataclasses import dataclass
from pathlib import Path

SITE = 480
HEIGHT = 3780
ORIENTATIONS = ("N", "FN", "FS", "S")
SITE_PHASES = 7
ROW_PHASES = 4
GAP_SITES = 7
ROW_SPREAD = 9   # row j of the phase pattern sits at row 9 j: the same phase, with empty rows between


class FloorplanError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Placement:
    orientation: str
    site: int     # sites past a multiple of seven: the Metal2 tracks lie 0.06 um times this off the cell
    row: int      # which of the four rows of this orientation's kind within the eight-row pattern

    @property
    def name(self):
        return f"{self.orientation}/{self.site}/{self.row}"

    @property
    def row_index(self):
        """Row of the floorplan: N rows are even and FS rows odd, as rows alternate."""
        return ROW_SPREAD * (2 * self.row + (self.orientation in ("FS", "S")))

    def sort_key(self):
        return ORIENTATIONS.index(self.orientation), self.site, self.row


def placements(full=False):
    rows = range(ROW_PHASES) if full else range(1)
    return [Placement(orientation, site, row) for orientation in ORIENTATIONS
            for row in rows for site in range(SITE_PHASES)]


def metal2_tracks(platform):
    """(offset, pitch) in nm of the vertical Metal2 tracks that the platform's make_tracks.tcl sets."""
    path = Path(platform) / "make_tracks.tcl"
    try:
        text = path.read_text()
    except OSError as error:
        raise FloorplanError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(r"^make_tracks Metal2 .*-x_offset (\S+) .*-x_pitch (\S+)", text, re.M)
    if not match:
        raise FloorplanError(f"{path}: no Metal2 x tracks")
    return round(float(match[1]) * 1000), round(float(match[2]) * 1000)


def place(units, widths):
    """{unit: (x, y)} in nm for units of (cell, pin, placement), and the die's (width, height)."""
    cursor, spots = {}, {}
    for unit in units:
        cell, _, placement = unit
        index = placement.row_index
        start = cursor.get(index, 0)
        x_sites = start + placement.site
        spots[unit] = (x_sites * SITE, index * HEIGHT)
        end = x_sites + widths[cell] // SITE + GAP_SITES
        cursor[index] = -(-end // SITE_PHASES) * SITE_PHASES
    die_width = max(cursor.values(), default=0) * SITE
    die_height = (max(cursor, default=0) + 1) * HEIGHT
    return spots, (die_width, die_height)


def def_text(spots, die):
    """DEF of the die and the rows that the spots use, with no instance: the instances are made one at a time."""
    rows = sorted({y // HEIGHT for _, y in spots.values()})
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;"]
    for index in rows:
        orientation = "FS" if index % 2 else "N"
        lines.append(f"ROW row_{index} CoreSite 0 {index * HEIGHT} {orientation} DO {die[0] // SITE} BY 1 STEP {SITE} 0 ;")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"
