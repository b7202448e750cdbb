"""Corners of the specification"""
from dataclasses import dataclass
from pathlib import Path

from . import SizerError
from .arguments import read_toml

LIMITS = Path("signoff/column.limits.toml")
# resistor and capacitor corners, nominal where a corner names none
RESCAP_CORNERS = {"high": "high", "low": "low", None: "nom"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float
    cap: str = "nom"
    res: str = "nom"


def read_corners(path=LIMITS):
    table = read_toml(path, "specification file")
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                  RESCAP_CORNERS[entry.get("cap")], RESCAP_CORNERS[entry.get("res")]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizerError(f"{path}: corner entry {entry!r} lacks a field or has a bad one ({error!r})") from None
    if not corners:
        raise SizerError(f"{path}: no [[corner]] entries")
    return corners


def select(names, path=LIMITS):
    """Return the corners named, in the order given; 'all' gives every corner."""
    corners = read_corners(path)
    if names in (None, "all", ["all"]):
        return corners
    if isinstance(names, str):
        names = names.split(",")
    by_name = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise SizerError(f"unknown corner {', '.join(unknown)}; the specification has {', '.join(by_name)}")
    return [by_name[name] for name in names]
