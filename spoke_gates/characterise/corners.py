# Corners and table index

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "spoke_gates.limits.toml"

# kit's 7 by 7 index (ns, pF) and thresholds
TRANSITIONS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
MAX_TRANSITION = 2.5074
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_LEVEL = 0.5

MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return MODEL_SECTIONS[self.process]


def load(path=LIMITS):
    """Corners of the library specification, in its order."""
    with open(path, "rb") as stream:
        spec = tomllib.load(stream)
    found = []
    for entry in spec.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
        if entry["process"] not in MODEL_SECTIONS:
            raise ValueError(f"{path}: corner {entry['name']} names process {entry['process']!r}, "
                             f"which has no model section")
    if not found:
        raise ValueError(f"{path} holds no corner")
    return found

