"""One ngspice process: its run folder, its deck and the measures in its log."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import corners

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|error on line|unknown subckt|"
                   r"could not find|singular matrix|no such file|fatal", re.I)


class SimulationError(Exception):
    pass


def spiceinit(kit):
    """The kit's .spiceinit with one thread, so that a run never takes a second core."""
    lines = (kit / ".spiceinit").read_text().splitlines()
    return "\n".join(lines + ["set num_threads=1", ""])


# Appended to every deck.log after ngspice's own output. The words before the = keep the measure reader
# from taking it for a measure.
CPU_LINE = "cpu time (seconds) ="

TRANSIENT = r"^\s*Measurements for Transient Analysis|^\s*No. of Data Rows"
OPERATING_POINT = r"^\s*operating point done"


def run(deck, folder, expected, may_fail=(), finished=TRANSIENT):
    """Run deck.sp in folder and return {measure: value}, None where a measure in may_fail failed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    kit = corners.kit_ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parents[2]), OMP_NUM_THREADS="1")
    log_path = folder / "deck.log"
    with open(log_path, "w") as log:
        with subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT) as process:
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    with open(log_path, "a") as log:
        if text and not text.endswith("\n"):
            log.write("\n")
        log.write(f"{CPU_LINE} {usage.ru_utime + usage.ru_stime:.3f}\n")
    if process.returncode != 0:
        raise SimulationError(f"{log_path}: ngspice exited with {process.returncode}")
    return measures(text, expected, may_fail, str(log_path), finished)


def measures(text, expected, may_fail=(), where="log", finished=TRANSIENT):
    """Read the named measures of an ngspice log. A missing, garbled or failed measure is an error."""
    for line in text.splitlines():
        if FATAL.search(line) or re.match(r"\s*error", line, re.I) and not re.match(r"\s*error: measure", line, re.I):
            raise SimulationError(f"{where}: {line.strip()}")
    if not re.search(finished, text, re.M):
        raise SimulationError(f"{where}: the analysis did not finish")
    found = {}
    failed = set(re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!", text, re.M | re.I))
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            name, value = match[1].lower(), match[2]
            if not re.fullmatch(NUMBER, value):
                raise SimulationError(f"{where}: measure {name} reads '{value}'")
            found[name] = float(value)
    values = {}
    for name in expected:
        if name in found:
            values[name] = found[name]
        elif name in failed and name in may_fail:
            values[name] = None
        elif name in failed:
            raise SimulationError(f"{where}: measure {name} failed")
        else:
            raise SimulationError(f"{where}: no measure {name}")
    return values
