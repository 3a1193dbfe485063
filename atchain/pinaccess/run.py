"""The rounds of pin_access: the chosen point first, then again with earlier points or tracks blocked."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import floorplan

SCRIPT = Path(__file__).with_name("access.tcl")
TRACK_LIMIT = 2      # distinct tracks are counted up to this many
ROUND_LIMIT = 10     # rounds of pin_access per pin and placement
OPENDB_ORIENTATIONS = {"N": "R0", "FN": "MY", "FS": "MX", "S": "R180"}
LEF_HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'

# pin_access spends much of its time in malloc and free. A deeper per-thread cache in glibc shortens it
# and changes no result.
MALLOC = "glibc.malloc.tcache_count=65535"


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
    calls: int = 0               # pin_access calls made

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


# OPENROAD PROCESSES

class Worker:
    """One OpenROAD process that reads the platform once and answers one pin at a time."""

    def __init__(self, folder, platform, def_path):
        self.folder = folder.resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        read_end, write_end = os.pipe()
        tunables = ":".join(filter(None, [os.environ.get("GLIBC_TUNABLES"), MALLOC]))
        environment = dict(os.environ, PA_PLATFORM=str(platform.path), PA_DEF=str(Path(def_path).resolve()),
                           PA_LEFS=f"{platform.tech_lef} {platform.cell_lef}", PA_ANSWERS=f"/dev/fd/{write_end}",
                           GLIBC_TUNABLES=tunables)
        command = ["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
        self.log = open(self.folder / "openroad.log", "w")
        try:
            self.process = subprocess.Popen(command, cwd=self.folder, env=environment, stdin=subprocess.PIPE,
                                            stdout=self.log, stderr=subprocess.STDOUT, pass_fds=(write_end,),
                                            text=True)
        finally:
            os.close(write_end)
        self.answers = os.fdopen(read_end)

    def ask(self, name, lef_text, orientation, spot, pin):
        """The answer lines for instance NAME of the master in lef_text, placed at spot with only pin connected."""
        lef = self.folder / f"{name}.lef"
        lef.write_text(lef_text)
        try:
            self.process.stdin.write(f"{name} {lef} {OPENDB_ORIENTATIONS[orientation]} {spot[0]} {spot[1]} {pin}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.failed()
        lines = []
        for line in self.answers:
            if line.split() == ["end", name]:
                return lines
            lines.append(line)
        self.failed()

    def failed(self):
        code = self.process.wait()
        tail = "\n".join((self.folder / "openroad.log").read_text().splitlines()[-5:])
        raise AccessError(f"openroad stopped in {self.folder} (exit {code}) before it answered:\n{tail}")

    def close(self):
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self.process.wait()
        self.answers.close()
        self.log.close()
        return code


def parse_point(lines, name, pin, where):
    """(x, y) or None from the answer lines of one instance, which must hold exactly one line."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) == 5 and words[0] == "ap" and re.fullmatch(r"-?\d+", words[3]) and re.fullmatch(r"-?\d+", words[4]):
            point = int(words[3]), int(words[4])
        elif len(words) == 3 and words[0] == "none":
            point = None
        else:
            raise AccessError(f"{where}: cannot read '{line.strip()}'")
        if words[1:3] != [name, pin]:
            raise AccessError(f"{where}: {words[1]}/{words[2]} is not the pin asked, {name}/{pin}")
        found.append(point)
    if not found:
        raise AccessError(f"{where}: no answer for {name}/{pin}")
    if len(found) > 1:
        raise AccessError(f"{where}: {name}/{pin} has two access points")
    return found[0]


def located(point, unit, spots, macros, platform):
    cell, pin, placement = unit
    local = to_cell(point, placement.orientation, macros[cell])
    if not near(local, macros[cell], pin, platform.track_pitch // 2):
        raise AccessError(f"{cell} {pin} {placement.name}: access point {local} lies off the pin")
    on_track = (spots[unit][0] + point[0] - platform.track_offset) % platform.track_pitch == 0
    return local + (on_track,)


# ROUNDS

def run_rounds(worker, number, unit, search, macros, platform, spots):
    """Every round of one unit on one worker, until its search is finished or the round limit."""
    cell, pin, placement = unit
    macro = macros[cell]
    for round_number in range(1, ROUND_LIMIT + 1):
        name = f"u{number}r{round_number}"
        lef_text = LEF_HEADER + macro.copy(f"pa_{name}", blockages(search, platform, macro)) + "\nEND LIBRARY\n"
        lines = worker.ask(name, lef_text, placement.orientation, spots[unit], pin)
        point = parse_point(lines, name, pin, worker.folder / "openroad.log")
        search.calls += 1
        if point is None:
            search.nothing_found()
        else:
            search.points.append(located(point, unit, spots, macros, platform))
        if search.finished():
            return
    search.stopped = True


def search(units, macros, platform, folder, jobs):
    """{unit: Search} for units of (cell, pin, placement). Each of up to jobs OpenROAD processes takes
    the next unit and runs all its rounds, so no process waits for a round of the others."""
    searches = {unit: Search() for unit in units}
    spots, die = floorplan.place(sorted(units, key=lambda unit: (unit[2].row_index, unit)),
                                 {cell: macro.width for cell, macro in macros.items()})
    folder.mkdir(parents=True, exist_ok=True)
    def_path = folder / "floorplan.def"
    def_path.write_text(floorplan.def_text(spots, die))
    queue = list(enumerate(units))
    lock = threading.Lock()
    failures = []

    def serve(worker_number):
        worker = Worker(folder / f"worker{worker_number}", platform, def_path)
        try:
            while not failures:
                with lock:
                    if not queue:
                        break
                    number, unit = queue.pop(0)
                run_rounds(worker, number, unit, searches[unit], macros, platform, spots)
        except AccessError as error:
            failures.append(error)
        finally:
            code = worker.close()
        if code != 0 and not failures:
            failures.append(AccessError(f"openroad ended in {worker.folder} with exit {code}"))

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(serve, range(min(jobs, len(units)))))
    if failures:
        raise failures[0]
    return searches
