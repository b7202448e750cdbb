"""Worst-corner report"""
import io
import itertools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from . import SizerError
from .arguments import read_toml
from .corners import LIMITS
from .params import DIGEST_NOTE, deck_digests

VALUES = Path("build/signoff/column/spec/values.csv")
PREDICTED = Path("design/predicted.csv")

# prediction column of each specification row and at-point
PREDICTIONS = {
    ("linearity", ""): "linearity_pct",
    ("integration_range", ""): "range_v",
    ("fullscale_current", ""): "i_fs_ua",
    ("conveyor_iq", ""): "iq_ua",
    ("rin_ratio", ""): "rin_ratio",
    ("fpn", ""): "fpn_pct",
    ("column_fpn", ""): "column_fpn",
    ("stability", "ccol=10f"): "overshoot_10f_pct",
    ("stability", "ccol=1p"): "overshoot_1p_pct",
    ("settling", ""): "settle_us",
    ("temporal_noise", ""): "vn_in_mv",
    ("dynamic_range", ""): "dr_db",
}

# Signoff measures these figures on a cell's bounding box, once and at no corner.
SIZES = ("area_um2", "width_um", "height_um")

VALUE_COLUMNS = ("row", "where", "value", "unit")
DIGEST = re.compile(rf"^# {DIGEST_NOTE} ([0-9a-f]{{12}})\b")


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    least: float | None
    greatest: float | None
    points: tuple
    corners: tuple

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.least is not None and self.greatest is not None:
            return f"{self.least:g} to {self.greatest:g}{unit}"
        if self.least is not None:
            return f"at least {self.least:g}{unit}"
        return f"at most {self.greatest:g}{unit}"


@dataclass(frozen=True)
class Worst:
    row: str
    where: str
    measured: float
    predicted: float
    column: str | None
    limit: str
    margin_pct: float
    error_pct: float
    status: str


def margins(row, values):
    """Margin of each value in % of the limit it comes closest to, negative past it."""
    # A two-limit row's worst is picked on these relative margins, so it can differ from signoff's
    # pick, which compares absolute ones.
    sides = []
    if row.least is not None:
        sides.append((values - row.least) / abs(row.least) * 100.0)
    if row.greatest is not None:
        sides.append((row.greatest - values) / abs(row.greatest) * 100.0)
    return pd.concat(sides, axis=1).min(axis=1)


def limit_value(path, name, entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizerError(f"{path}: spec {name}: field {key} is not a number ({value!r})")

    # Refuse a limit of 0, because the margin is given in % of the limit.
    if value == 0:
        raise SizerError(f"{path}: spec {name}: field {key} is 0, and the margin is given in % of the limit")
    return float(value)


def typical_corner(path, corners):
    for entry in corners:
        if entry.get("process") == "tt" and all(entry.get(key, "typ") == "typ" for key in ("res", "cap", "hbt")):
            return entry["name"]
    raise SizerError(f"{path}: a row with samples is judged at the typical corner, and no [[corner]] has process tt")


def read_limits(path=LIMITS):
    """Return the corner names and the specification rows by name."""
    path = Path(path)
    table = read_toml(path, "specification file")

    # read the corners
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SizerError(f"{path}: no [[corner]] entries")
    for entry in corners:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise SizerError(f"{path}: corner entry {entry!r} has no name")
    names = [entry["name"] for entry in corners]
    if len(set(names)) < len(names):
        raise SizerError(f"{path}: a corner name is given twice ({', '.join(names)})")

    # read the specification rows
    entries = table.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SizerError(f"{path}: no [[spec]] entries")
    rows = {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise SizerError(f"{path}: spec entry {entry!r} has no name")
        if name in rows:
            raise SizerError(f"{path}: spec {name} is given twice")
        least, greatest = limit_value(path, name, entry, "min"), limit_value(path, name, entry, "max")
        if least is None and greatest is None:
            raise SizerError(f"{path}: spec {name} has neither min nor max")
        if least is not None and greatest is not None and least > greatest:
            raise SizerError(f"{path}: spec {name} has min {least:g} above max {greatest:g}")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SizerError(f"{path}: spec {name}: field samples is not a count ({samples!r})")

        # choose the row's corners
        figure = str(entry.get("figure", ""))
        if figure.rpartition(".")[2].lower() in SIZES:
            row_corners = ()
        elif "corners" in entry:
            row_corners = tuple(entry["corners"]) if isinstance(entry["corners"], list) else (entry["corners"],)
            unknown = [corner for corner in row_corners if corner not in names]
            if unknown or not row_corners:
                raise SizerError(f"{path}: spec {name}: field corners names no corner of the [[corner]] entries "
                                 f"({', '.join(map(str, unknown))})")
        elif samples:
            row_corners = (typical_corner(path, corners),)
        else:
            row_corners = tuple(names)

        # expand the at table into points
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise SizerError(f"{path}: spec {name}: field at is not a table")
        settings = []
        for key in sorted(at, key=str.lower):
            values = at[key] if isinstance(at[key], list) else [at[key]]
            if not values:
                raise SizerError(f"{path}: spec {name}: at.{key} is an empty list")
            settings.append([f"{key}={value}".lower() for value in values])
        labels = [" ".join(combination) for combination in itertools.product(*settings)]
        points = tuple((corner, label) for corner in row_corners for label in labels)

        rows[name] = Row(name, str(entry.get("unit", "")), least, greatest, points, row_corners)
    return names, rows


def read_table(path, what, required, comments=False):
    """Read a CSV file as text fields, with the line number of each row in column 'line'."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizerError(f"{path}: the {what} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizerError(f"{path}: the {what} is unreadable ({error})") from None

    # skip the leading comment lines
    lines = text.splitlines()
    skipped = 0
    while comments and skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    if not "".join(lines[skipped:]).strip():
        raise SizerError(f"{path}: the {what} is empty")

    # Read the header as data, because pandas drops an extra field on the first line below a header.
    try:
        frame = pd.read_csv(io.StringIO(text), skiprows=skipped, header=None, dtype=str, keep_default_na=False,
                            skip_blank_lines=False)
    except (pd.errors.ParserError, ValueError) as error:
        raise SizerError(f"{path}: the {what} is garbled ({str(error).strip()})") from None
    frame = frame.apply(lambda column: column.str.strip())
    header = frame.iloc[0].tolist()
    lacking = [column for column in required if column not in header]
    if lacking:
        raise SizerError(f"{path}: the header on line {skipped + 1} lacks the column {', '.join(lacking)}")
    if len(set(header)) < len(header):
        raise SizerError(f"{path}: the header on line {skipped + 1} names a column twice")

    # Number each line before the blank ones are dropped.
    frame = frame.iloc[1:].set_axis(header, axis=1)
    frame["line"] = frame.index + skipped + 1
    frame = frame[(frame.drop(columns="line") != "").any(axis=1)]
    if frame.empty:
        raise SizerError(f"{path}: the {what} has a header and no lines below it")
    return frame


def number(path, line, field, text):
    """Return a field as a float, NaN when it is empty or not finite, or stop when it does not parse."""
    if not text:
        return math.nan
    try:
        value = float(text)
    except ValueError:
        raise SizerError(f"{path} line {line}: {field} {text!r} is not a number") from None
    return value if math.isfinite(value) else math.nan


def read_values(path, corners, rows):
    """Return one line per measured value: row, where, corner, point, value and line."""
    if not Path(path).exists():
        raise SizerError(f"{path}: the values file is missing, so no sign-off run has left its figures there; "
                         "run make signoff (signoff run signoff/column.toml), then make report")
    frame = read_table(path, "values file", VALUE_COLUMNS)

    records = []
    for line in frame.itertuples(index=False):
        if line.row not in rows:
            raise SizerError(f"{path} line {line.line}: unknown row {line.row!r}, not in the specification")
        row = rows[line.row]
        if line.unit != row.unit:
            raise SizerError(f"{path} line {line.line}: row {row.name} is in {line.unit!r}, "
                             f"and the specification gives {row.unit!r}")
        if not line.where:
            raise SizerError(f"{path} line {line.line}: row {row.name} has no where")
        value = number(path, line.line, f"the value of row {row.name}", line.value)

        # place a size row at no corner
        if not row.corners:
            records.append((row.name, line.where, None, "", value, line.line))
            continue

        # find the corner, then the at-point
        words = line.where.split(",")[0].split()
        corner = words[0]
        if corner not in corners:
            raise SizerError(f"{path} line {line.line}: where {line.where!r} names no corner of the specification "
                             f"({', '.join(corners)})")
        if corner not in row.corners:
            raise SizerError(f"{path} line {line.line}: row {row.name} is judged at {', '.join(row.corners)} only, "
                             f"and this line is at {corner}")
        point = " ".join(sorted(word.lower() for word in words[1:] if "=" in word))
        if (corner, point) not in row.points:
            known = sorted({label for _, label in row.points} - {""})
            raise SizerError(f"{path} line {line.line}: where {line.where!r} is not a point of row {row.name} "
                             f"({', '.join(known) or 'it has no at table'})")
        records.append((row.name, line.where, corner, point, value, line.line))

    measured = pd.DataFrame.from_records(records, columns=["row", "where", "corner", "point", "value", "line"])
    for name, lines in measured.groupby("row", sort=False):
        if lines["value"].isna().all():
            raise SizerError(f"{path}: row {name} has no numeric value at any where "
                             f"(lines {', '.join(map(str, lines['line']))})")
    return measured


def read_predicted(path, corners):
    """Return the predicted figures used by the report, one row per corner, NaN where a value is empty."""
    frame = read_table(path, "prediction table", ["corner"], comments=True)

    for line in frame.itertuples(index=False):
        if line.corner not in corners:
            raise SizerError(f"{path} line {line.line}: unknown corner {line.corner!r}, not in the specification")
    twice = frame[frame["corner"].duplicated()]
    if not twice.empty:
        first = twice.iloc[0]
        raise SizerError(f"{path} line {first['line']}: corner {first['corner']} is predicted twice")

    columns = [column for column in dict.fromkeys(PREDICTIONS.values()) if column in frame.columns]
    table = pd.DataFrame(index=frame["corner"].tolist(), columns=columns, dtype=float)
    for line in frame.to_dict("records"):
        for column in columns:
            table.loc[line["corner"], column] = number(path, line["line"], f"column {column}", line[column])
    return table


def predicted_design(path):
    """The design digest that a prediction table names in its comment lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizerError(f"{path}: the prediction table is unreadable ({error.strerror})") from None
    found = {match.group(1) for line in itertools.takewhile(lambda line: line.startswith("#"), lines)
             for match in [DIGEST.match(line)] if match}
    if not found:
        raise SizerError(f"{path}: no '# {DIGEST_NOTE}' line names the design it was predicted from; "
                         "write it again with pixel-sizer predict")
    if len(found) > 1:
        raise SizerError(f"{path}: the prediction table names {len(found)} designs ({', '.join(sorted(found))})")
    return found.pop()


def measured_design(values):
    """The design digest of the decks that the signoff run beside the values file ran."""
    folder = Path(values).parent
    decks = sorted(folder.glob("*/*/run.sp"))
    if not decks:
        raise SizerError(f"{folder}: the signoff run holds no deck (BENCH/POINT/run.sp), so the design it measured "
                         "is unknown")
    found = {}
    for deck in decks:
        digests = deck_digests(deck.read_text(errors="replace"))
        if len(digests) != 1:
            raise SizerError(f"{deck}: {len(digests) or 'no'} design digest lines, one expected; netlist the "
                             "testbenches with scripts/netlist.sh and run signoff again")
        found.setdefault(digests[0], deck)
    if len(found) > 1:
        raise SizerError(f"{folder}: the signoff run measured {len(found)} designs "
                         f"({', '.join(f'{digest} in {deck}' for digest, deck in found.items())})")
    return next(iter(found))


def same_design(values, predicted):
    """Stop when the values and the predictions come from two designs."""
    measured, guessed = measured_design(values), predicted_design(predicted)
    if measured != guessed:
        raise SizerError(f"{values} measured design {measured} and {predicted} predicts design {guessed}; "
                         "predict from the parameter file that was signed off, or sign off the predicted one")
    return measured


def label(corner, point):
    return f"{corner} {point}".strip()


def missing_points(row, wanted):
    """Name the missing points, a corner alone where every point of it is missing."""
    names = []
    for corner in row.corners:
        points = [point for where, point in row.points if where == corner]
        absent = [point for point in points if (corner, point) in wanted]
        if absent and absent == points:
            names.append(corner)
        else:
            names.extend(label(corner, point) for point in absent)
    return ", ".join(names)


def judge(row, lines, predicted):
    numbers = lines.dropna(subset=["value"])
    margin = margins(row, numbers["value"])
    worst = numbers.loc[margin.idxmin()]

    # look up the prediction at the worst point
    column = PREDICTIONS.get((row.name, worst["point"]))
    guess = math.nan
    if column and column in predicted.columns and worst["corner"] in predicted.index:
        guess = predicted.loc[worst["corner"], column]
    error = (guess - worst["value"]) / abs(worst["value"]) * 100.0 if worst["value"] else math.nan

    # name the points missing from either table
    measured = set(zip(numbers["corner"], numbers["point"]))
    missing = []
    unmeasured = {point for point in row.points if point not in measured}
    if unmeasured:
        missing.append(f"not measured at {missing_points(row, unmeasured)}")
    predicted_row = any(name == row.name for name, _ in PREDICTIONS)
    absent = sorted({PREDICTIONS.get((row.name, point)) for _, point in row.points} - set(predicted.columns) - {None})
    if predicted_row and absent:
        missing.append(f"not predicted (the predictions have no column {', '.join(absent)})")
    elif predicted_row:
        unpredicted = {(corner, point) for corner, point in row.points
                       if (row.name, point) not in PREDICTIONS or corner not in predicted.index
                       or math.isnan(predicted.loc[corner, PREDICTIONS[(row.name, point)]])}
        if unpredicted:
            missing.append(f"not predicted at {missing_points(row, unpredicted)}")

    status = "met" if margin.min() >= 0 else "missed"
    if missing:
        status = ("missed; " if status == "missed" else "") + "missing: " + "; ".join(missing)
    return Worst(row.name, worst["where"], float(worst["value"]), float(guess), column, row.limit,
                 float(margin.min()), float(error), status)


def worst_rows(values=VALUES, predicted=PREDICTED, limits=LIMITS):
    """Return the worst point of each measured row and the names of the rows not measured."""
    corners, rows = read_limits(limits)
    measured = read_values(values, corners, rows)
    predictions = read_predicted(predicted, corners)
    same_design(values, predicted)
    results = [judge(row, measured[measured["row"] == row.name], predictions)
               for row in rows.values() if (measured["row"] == row.name).any()]
    unmeasured = [name for name in rows if not (measured["row"] == name).any()]
    return results, unmeasured


def cell(value, form):
    return "" if math.isnan(value) else format(value, form)


def markdown(results, unmeasured):
    lines = ["| Row | Where | Measured | Predicted | Limit | Margin % | Error % | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result.column is None:
            guess = "not predicted"
        else:
            guess = cell(result.predicted, ".6g") or "missing"
        fields = [result.row, result.where, f"{result.measured:.6g}", guess, result.limit,
                  f"{result.margin_pct:+.2f}", cell(result.error_pct, "+.2f"), result.status]
        lines.append("| " + " | ".join(field.replace("|", r"\|") for field in fields) + " |")
    if unmeasured:
        lines += ["", f"Not measured: {', '.join(unmeasured)}."]
    return "\n".join(lines) + "\n"


def report(values=VALUES, predicted=PREDICTED, limits=LIMITS):
    return markdown(*worst_rows(values, predicted, limits))


def write_report(text, output, values):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(f"Generated by `pixel-sizer worst` from {values}.\n\n{text}")
    os.replace(partial, output)
