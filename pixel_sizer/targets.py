"""Sizing targets"""
import math
from pathlib import Path

from . import SizerError
from .arguments import read_toml

TARGETS = Path("design/targets.toml")

# field: (least, greatest); the reset level tops out at 2.1 V (design review R12)
RANGES = {
    "fullscale_current_ua": (0.5, 2.0),
    "vcol": (2.8, 3.1),
    "vreset": (1.6, 2.1),
    "integration_range_v": (1.6, 2.1),
    "c_col_pf": (0.01, 1.0),
}


def read_targets(path=TARGETS):
    path = Path(path)
    table = read_toml(path, "targets file")

    unknown = sorted(set(table) - set(RANGES))
    if unknown:
        raise SizerError(f"{path}: unknown field {', '.join(unknown)}")
    targets = {}
    for field, (least, greatest) in RANGES.items():
        if field not in table:
            raise SizerError(f"{path}: field {field} is missing")
        value = table[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizerError(f"{path}: field {field} is not a number ({value!r})")
        if not least <= value <= greatest:
            raise SizerError(f"{path}: field {field} = {value} is outside {least} to {greatest}")
        targets[field] = float(value)
    if targets["integration_range_v"] > targets["vreset"]:
        raise SizerError(
            f"{path}: field integration_range_v = {targets['integration_range_v']} is above "
            f"vreset = {targets['vreset']}, and the range runs from the reset level down to 0 V"
        )
    return targets
