"""Sizing with ngspice checks"""
from pathlib import Path

from . import SizerError, candidate, paramfile, sizing
from .corners import select
from .worst import read_limits

CHECK_FOLDER = Path("build/size")
ATTEMPTS = 2


def departure(measurement, params, table, corner):
    """The look-up prediction's departure from one step-9 measurement, in %, as the margins table takes it."""
    tool, spice = sizing.tool_figure(measurement.row, measurement, params, table, corner)
    return abs(tool - spice) / abs(spice) * 100.0


def rescaled(margins, found, measured, params, table, corners, attempt):
    """The margins with each missed row's margin set to its measured departure plus the extra points."""
    margins = dict(margins)
    for miss in found:
        (measurement,) = [line for line in measured.values() if line.row == miss.row and line.where == miss.where]
        error = departure(measurement, params, table, corners[measurement.corner])
        pct = round(error + sizing.EXTRA_POINTS, 2)
        if pct > margins[miss.row].pct:
            margins[miss.row] = sizing.Margin(pct, f"step 9 of this sizing, candidate {attempt}: {error:.2f} % at "
                                                   f"{measurement.where}")
    return margins


def better(row, first, second):
    """The figure nearer the inside of its row."""
    if row.greatest is not None and row.least is None:
        return min(first, second)
    if row.least is not None and row.greatest is None:
        return max(first, second)
    middle = (row.least + row.greatest) / 2.0
    return min(first, second, key=lambda value: abs(value - middle))


def size(targets, table, layout, limits, inputs, folder=CHECK_FOLDER, jobs=4, checks=True, report=print):
    """Steps 1 to 8, then step 9's checks of the candidate in ngspice; returns the parameter file's text.

    A row that misses in step 9 has its margin rescaled by the measured error, and steps 1 to 8 run once
    more. A second miss stops the sizer with the row, its corner and the better of the two figures.
    """
    margins = dict(sizing.MARGINS)
    _, rows = read_limits(limits)
    corners = {corner.name: corner for corner in select("all", limits)}
    figures = {}
    for attempt in range(1, ATTEMPTS + 1):
        sizer = sizing.Sizer(targets, table, layout, limits, margins=margins, report=report)
        design = sizer.size()
        text = paramfile.text(design, inputs, sizer.sections())
        if not checks:
            return text

        # step 9 on a candidate of its own
        report(f"pixel-sizer: step 9: candidate {attempt} in {Path(folder) / f'candidate{attempt}'}")
        (Path(folder) / f"candidate{attempt}").mkdir(parents=True, exist_ok=True)
        path, _ = paramfile.write(text, Path(folder) / f"candidate{attempt}")
        candidate.netlist(path, path.parent)
        measured = candidate.measure(path, path.parent, sizer.step_corner, jobs=jobs, report=report, limits=limits,
                                     settle_corner=sizer.settle_corner, column_load=sizer.column_load)
        params = sizer.values(design)
        for measurement in measured.values():
            error = departure(measurement, params, table, corners[measurement.corner])
            report(f"pixel-sizer: step 9: {measurement.row} {measurement.value:.5g} at {measurement.where}, "
                   f"{error:.2f} % from the look-up prediction")
        found = candidate.misses(measured, rows)
        for miss in found:
            earlier = figures.get(miss.row)
            figures[miss.row] = miss.value if earlier is None else better(rows[miss.row], earlier, miss.value)
        if not found:
            return text
        if attempt == ATTEMPTS:
            miss = found[0]
            raise SizerError(f"step 9: {miss.row} misses again at {miss.where} with its margin rescaled: best figure "
                             f"{figures[miss.row]:.5g} against {miss.bound:g}; design/params.tcl is left as it was")
        report(f"pixel-sizer: step 9: {', '.join(f'{miss.row} misses at {miss.where} ({miss.value:.5g})' for miss in found)}; "
               "rescaling the margin and sizing once more")
        margins = rescaled(margins, found, measured, params, table, corners, attempt)
    raise SizerError("step 9 ran no candidate")
