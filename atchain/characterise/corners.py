"""Corners, table indices and the kit's model files."""

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str          # section mos_PROCESS of cornerMOSlv.lib
    vdd: float
    temp: float


CORNERS = [
    Corner("typ_1p20V_25C", "tt", 1.20, 25),
    Corner("slow_1p08V_125C", "ss", 1.08, 125),
]

BY_NAME = {corner.name: corner for corner in CORNERS}

# TABLE INDICES, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.3, 2.5074)
CONSTRAINT_LOAD = 0.001

# THRESHOLDS, shares of the swing
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


def ramp(slew):
    """Full-swing time of a straight ramp whose 20-80% time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def corner(name):
    if name not in BY_NAME:
        raise KeyError(f"no corner {name}; the corners are {', '.join(BY_NAME)}")
    return BY_NAME[name]


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KeyError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOSlv.lib").is_file():
        raise KeyError(f"no cornerMOSlv.lib under {path / 'models'}")
    return path
