"""The rounds of pin_access: the chosen point first, then again with earlier points or tracks blocked."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import floorplan

SCRIPT = Path(__file__).with_name("access.tcl")
TRACK_LIMIT = 2      # distinct tracks are counted up to this many
ROUND_LIMIT = 10     # rounds of pin_access per pin and placement
CHUNK = 16           # pins and placements in one floorplan


class AccessError(Exception):
    pass


@dataclass
class Platform:
    path: Path
    tech_lef: Path
    cell_lef: Path
    track_offset: int
    track_pitch: int
    wire: int        # Metal2 width, nm


@dataclass
class Search:
    """What the rounds found for one pin at one placement, in the cell's own coordinates."""
    points: list = field(default_factory=list)   # (x, y, on_track)
    tracks_done: bool = False    # no point is left off the tracks found so far
    exhausted: bool = False      # no point is left at all
    stopped: bool = False        # the round limit came first

    @property
    def on_track(self):
        return [(x, y) for x, y, on in self.points if on]

    @property
    def tracks(self):
        return sorted({x for x, _ in self.on_track})

    def finished(self):
        if self.exhausted:
            return True
        return len(self.on_track) >= 2 and (len(self.tracks) >= TRACK_LIMIT or self.tracks_done)

    def nothing_found(self):
        if self.on_track and not self.tracks_done:
            self.tracks_done = True
        else:
            self.exhausted = True


def platform(kit):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise AccessError("FLOW_HOME is not set, so the flow's platforms cannot be found")
    path = Path(home) / "platforms" / kit
    config = path / "config.mk"
    if not config.is_file():
        raise AccessError(f"no platform {kit} under {Path(home) / 'platforms'}")
    text = config.read_text()
    lefs = {}
    for name in ("TECH_LEF", "SC_LEF"):
        match = re.search(rf"^export {name}\s*\??=\s*\$\(PLATFORM_DIR\)/(\S+)", text, re.M)
        if not match:
            raise AccessError(f"{config}: no {name}")
        lefs[name] = path / match[1]
    offset, pitch = floorplan.metal2_tracks(path)
    return Platform(path, lefs["TECH_LEF"], lefs["SC_LEF"], offset, pitch, metal2_width(lefs["TECH_LEF"]))


def metal2_width(tech_lef):
    try:
        text = Path(tech_lef).read_text()
    except OSError as error:
        raise AccessError(f"{tech_lef}: cannot read ({error.strerror})") from None
    match = re.search(r"^LAYER Metal2\s*$.*?^\s*WIDTH\s+(\S+) ;.*?^END Metal2", text, re.M | re.S)
    if not match:
        raise AccessError(f"{tech_lef}: no Metal2 width")
    return round(float(match[1]) * 1000)


# COORDINATES

def to_cell(point, orientation, macro):
    """A point relative to the placed instance, in the cell's own coordinates."""
    x, y = point
    if orientation in ("FN", "S"):
        x = macro.width - x
    if orientation in ("FS", "S"):
        y = macro.height - y
    return x, y


def near(point, macro, pin, reach):
    """Whether a point lies on the pin or within reach of it. OpenROAD also offers points just off a
    pin whose via landing still overlaps it."""
    x, y = point
    return any(left - reach <= x <= right + reach and bottom - reach <= y <= top + reach
               for left, bottom, right, top in macro.boxes[pin])


def blockages(search, platform, macro):
    """Metal2 boxes that keep pin_access off what was found. While other tracks may remain, each found
    track is blocked over the cell's height. After that, only the landing of each point is blocked,
    which leaves the rest of its track open."""
    half = platform.wire // 2
    if search.tracks_done:
        return [(x - half, y - half, x + half, y + half) for x, y, _ in search.points]
    boxes = [(x - half, 0, x + half, macro.height) for x in search.tracks]
    return boxes + [(x - half, y - half, x + half, y + half) for x, y, on in search.points if not on]


# ONE RUN OF OPENROAD

def run_openroad(folder, platform, lef_text, def_text):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.lef").write_text(lef_text)
    (folder / "floorplan.def").write_text(def_text)
    out = folder / "access.txt"
    out.unlink(missing_ok=True)
    environment = dict(os.environ, PA_PLATFORM=str(platform.path), PA_DEF=str(folder / "floorplan.def"),
                       PA_OUT=str(out), PA_LEFS=f"{platform.tech_lef} {platform.cell_lef} {folder / 'cells.lef'}")
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    with open(folder / "openroad.log", "w") as log:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode, (folder / "openroad.log").read_text(), out


def parse_points(out, names):
    """{instance: (x, y) or None} from the script's output; every connected instance must be there once."""
    try:
        lines = out.read_text().splitlines()
    except OSError:
        raise AccessError(f"{out}: pin_access ended without writing its access points") from None
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 5 and words[0] == "ap" and re.fullmatch(r"-?\d+", words[3]) and re.fullmatch(r"-?\d+", words[4]):
            point = int(words[3]), int(words[4])
        elif len(words) == 3 and words[0] == "none":
            point = None
        else:
            raise AccessError(f"{out}: cannot read '{line}'")
        name, pin = words[1], words[2]
        if name not in names or names[name] != pin:
            raise AccessError(f"{out}: {name}/{pin} is no pin of this floorplan")
        if name in found:
            raise AccessError(f"{out}: {name}/{pin} has two access points")
        found[name] = point
    missing = sorted(set(names) - set(found))
    if missing:
        raise AccessError(f"{out}: no line for {missing[0]}/{names[missing[0]]}")
    return found


def located(point, unit, spots, macros, platform):
    cell, pin, placement = unit
    local = to_cell(point, placement.orientation, macros[cell])
    if not near(local, macros[cell], pin, platform.track_pitch // 2):
        raise AccessError(f"{cell} {pin} {placement.name}: access point {local} lies off the pin")
    on_track = (spots[unit][0] + point[0] - platform.track_offset) % platform.track_pitch == 0
    return local + (on_track,)


def one_round(units, searches, macros, platform, folder):
    """{unit: (x, y, on_track) in the cell's own coordinates, or None where DRT-0073 found nothing}."""
    spots, die = floorplan.place(sorted(units, key=lambda unit: (unit[2].row_index, unit)),
                                 {cell: macro.width for cell, macro in macros.items()})
    names = {f"u{number}": unit for number, unit in enumerate(units)}
    masters, instances = [], {}
    for name, unit in names.items():
        cell, pin, placement = unit
        macro = macros[cell]
        masters.append(macro.copy(f"pa_{name}", blockages(searches[unit], platform, macro)))
        instances[name] = (f"pa_{name}", placement.orientation, pin, unit)
    lef_text = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n' + "\n".join(masters) + "\nEND LIBRARY\n"
    code, log, out = run_openroad(folder, platform, lef_text, floorplan.def_text(instances, spots, die))
    if code != 0:
        tail = "\n".join(log.splitlines()[-5:])
        raise AccessError(f"openroad failed in {folder} (exit {code}):\n{tail}")
    points = parse_points(out, {name: unit[1] for name, unit in names.items()})
    return {names[name]: located(point, names[name], spots, macros, platform) if point else None
            for name, point in points.items()}


def search(units, macros, platform, folder, jobs):
    """{unit: Search} for units of (cell, pin, placement), after as many rounds as they need. The
    floorplans of a round, CHUNK units each, share the jobs."""
    searches = {unit: Search() for unit in units}
    open_units = list(units)
    with ThreadPoolExecutor(jobs) as pool:
        for number in range(1, ROUND_LIMIT + 1):
            if not open_units:
                break
            chunks = [open_units[start:start + CHUNK] for start in range(0, len(open_units), CHUNK)]
            found = pool.map(lambda pair: one_round(pair[1], searches, macros, platform,
                                                    folder / f"round{number}" / f"floorplan{pair[0]}"),
                             enumerate(chunks))
            points = {unit: point for result in found for unit, point in result.items()}
            for unit in open_units:
                if points[unit] is None:
                    searches[unit].nothing_found()
                else:
                    searches[unit].points.append(points[unit])
            open_units = [unit for unit in open_units if not searches[unit].finished()]
    for unit in open_units:
        searches[unit].stopped = True
    return searches
