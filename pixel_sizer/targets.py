"""Sizing targets"""
import math
from pathlib import Path

from . import SizerError
from .arguments import read_toml

TARGETS = Path("design/targets.toml")

# field: (least, greatest)
RANGES = {
    "fullscale_current_ua": (0.5, 2.0),
    "vcol": (2.8, 3.1),
    "integration_range_v": (1.6, 2.1),
    "c_col_pf": (0.01, 2.0),
    "pitch_um": (5.0, 15.0),
}

# goal: (row of the specification it tightens, greatest value allowed)
GOALS = {
    "fpn_pct": ("fpn", 1.5),
    "linearity_pct": ("linearity", 3.0),
}


def number(path, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizerError(f"{path}: field {field} is not a number ({value!r})")
    return float(value)


def read_goals(path, table):
    if not isinstance(table, dict):
        raise SizerError(f"{path}: [goals] is not a table")
    unknown = sorted(set(table) - set(GOALS))
    if unknown:
        raise SizerError(f"{path}: unknown goal {', '.join(unknown)}; the goals are {', '.join(GOALS)}")
    goals = {}
    for field, value in table.items():
        row, greatest = GOALS[field]
        value = number(path, f"goals.{field}", value)

        # a goal only tightens its row
        if not 0.0 < value <= greatest:
            raise SizerError(f"{path}: goal {field} = {value} must lie above 0 and at most the {row} row's "
                             f"limit of {greatest}, because a goal never loosens its row")
        goals[field] = value
    return goals


def read_targets(path=TARGETS):
    path = Path(path)
    table = read_toml(path, "targets file")

    unknown = sorted(set(table) - set(RANGES) - {"goals"})
    if unknown:
        raise SizerError(f"{path}: unknown field {', '.join(unknown)}")
    targets = {}
    for field, (least, greatest) in RANGES.items():
        if field not in table:
            raise SizerError(f"{path}: field {field} is missing")
        value = number(path, field, table[field])
        if not least <= value <= greatest:
            raise SizerError(f"{path}: field {field} = {value} is outside {least} to {greatest}")
        targets[field] = value
    targets["goals"] = read_goals(path, table.get("goals", {}))
    return targets
