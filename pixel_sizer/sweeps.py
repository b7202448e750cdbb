"""Sweep decks, raw files and fits"""
import json
import math
import os
import tempfile
from concurrent.futures import FIRST_EXCEPTION, wait
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import SizerError, spice
from .arguments import output_folder
from .corners import select
from .kit import PREFIX, section_lines

GMIN = 1e-18
COX_FLAT = 0.02


def fet_line(name, drain, gate, source, bulk, kind, width, length):
    # use the diffusion geometry of the kit's xschem symbols
    return (f"x{name} {drain} {gate} {source} {bulk} {PREFIX}{kind} w={width:g} l={length:g} nf=1 "
            f"ad={0.29 * width:g} as={0.29 * width:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g} "
            f"nrd={0.29 / width:g} nrs={0.29 / width:g}")


def deck_lines(title, library, section, temp_c):
    return [
        f"* {title}",
        *section_lines(library, section),
        f".temp {temp_c:g}",
        f".options gmin={GMIN:g}",
    ]


def save_lines(names):
    """Keep only the gate voltage and the source currents, so the raw file stays small."""
    names = ["v(g)"] + [f"i({name})" for name in names]
    return [".save " + " ".join(names[start:start + 12]) for start in range(0, len(names), 12)]


def probe(name, kind, parameter):
    return f"@m.x{name}.m{PREFIX}{kind}[{parameter}]"


def plot_of(raw, kind, run):
    for plot in raw.plots:
        if plot.get_plot_name().lower().startswith(kind):
            return plot
    raise SizerError(f"run {run}: the raw file holds no {kind} analysis")


def traces(plot, names, run):
    """Read the named traces in one pass, since spicelib otherwise reads the file once for each."""
    complex_data = plot.get_plot_name().lower().startswith("ac")
    known = set(plot.get_trace_names())
    missing = [name for name in names if name not in known]
    if missing:
        raise SizerError(f"run {run}: no trace {', '.join(missing)} in the raw file")
    plot.read_trace_data(list(names))
    return {name: np.asarray(plot.get_wave(name), dtype=complex if complex_data else float) for name in names}


def threshold(vgs, current, vds, run):
    """Vt by linear extrapolation at the gm peak, less half of Vds (magnitudes)."""
    order = np.argsort(vgs)
    vgs, current = vgs[order], np.abs(current[order])
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0 or peak in (0, len(vgs) - 1):
        raise SizerError(f"run {run}: no gm peak inside the gate sweep")
    return float(vgs[peak] - current[peak] / gm[peak] - vds / 2)


def fit_mobility(vgs, vds, current, vt, width, length, cox, run):
    """Fit mu0 and theta of the triode law on the points where the channel is not pinched off."""
    overdrive = vgs - vt
    keep = overdrive > vds
    if keep.sum() < 10:
        raise SizerError(f"run {run}: too few triode points for the mobility fit")
    overdrive, vds, current = overdrive[keep], vds[keep], np.abs(current[keep])
    shape = overdrive * vds - vds ** 2 / 2

    # Fit relative errors so the small currents near reset weigh as much as full scale.
    def residual(x):
        gain, theta = x
        return gain / (1 + theta * overdrive) * shape / current - 1

    start = float(np.median(current / shape))
    result = least_squares(residual, [start, 0.1], x_scale=[start, 0.1])
    if not result.success:
        raise SizerError(f"run {run}: mobility fit failed ({result.message})")
    gain, theta = result.x
    rms = float(np.sqrt(np.mean(result.fun ** 2)) * 100)
    return float(gain / (cox * width / length)), float(theta), rms


def fit_columns(vgs, currents, drains, low, high):
    """Stack the sweep points of several drain voltages inside one gate window."""
    window = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    vgs_points = np.concatenate([vgs[window]] * len(drains))
    vds_points = np.concatenate([np.full(window.sum(), vds) for vds in drains])
    current_points = np.concatenate([current[window] for current in currents])
    return vgs_points, vds_points, current_points


def oxide_capacitance(sweep, area, run):
    """Cox from the top of the gate-capacitance sweep, which must have flattened in strong inversion."""
    top, below = sweep[-1], sweep[-2]
    if not top > 0 or abs(top - below) > COX_FLAT * top:
        raise SizerError(f"run {run}: the gate capacitance is still changing at the top of the sweep "
                         f"({below:.4g} F, then {top:.4g} F), so it has not reached strong inversion")
    return float(top / area)


def run(deck, folder, name):
    try:
        raw, _ = spice.run(deck, folder, name)
    except SizerError as error:
        raise SizerError(f"{folder.name}: {error}") from None
    return raw


def rounded(value, digits=7):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    return value


def extraction(corners, output, jobs):
    """Check an extraction's arguments: the output path, the corners with tt beside them, their one supply and the kit."""
    if jobs < 1:
        raise SizerError(f"jobs must be at least 1, not {jobs}")
    output = Path(output)
    output_folder(output)
    selected = select(corners)
    reference = select(["tt"])[0]
    supplies = {corner.vdd for corner in selected + [reference]}
    if len(supplies) != 1:
        raise SizerError(f"the corners use different supplies ({sorted(supplies)}), but the table holds one set of conditions")
    return output, selected, reference, supplies.pop(), spice.kit_library()


def first_failure(futures, what):
    """Wait for the runs, and when any fails cancel those not started and raise the error of the first failed
    one in the order given, so the run named does not hang on which thread finished first."""
    futures = list(futures)
    done, pending = wait(futures, return_when=FIRST_EXCEPTION)
    if any(future.exception() is not None for future in done):
        # cancel the runs not started, and let the running ones end before one is named
        for other in pending:
            other.cancel()
        wait([future for future in futures if not future.cancelled()])
    for future in futures:
        if not future.cancelled() and future.exception() is not None:
            error = future.exception()
            if isinstance(error, SizerError):
                raise error
            raise SizerError(f"{what}: {error}") from error


def write_through(text, output):
    """Replace a file only once its new text is whole, so a failure leaves the old one."""
    output = Path(output)
    handle, temporary = tempfile.mkstemp(prefix=output.name, suffix=".tmp", dir=output.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, output)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# table checks

def number(value, field, source, kind=float):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizerError(f"{source}: field {field} is not a number")
    if not math.isfinite(value):
        raise SizerError(f"{source}: field {field} is not finite")
    if kind is int and value != int(value):
        raise SizerError(f"{source}: field {field} is not a whole number")
    return value


def field(mapping, key, path, source):
    if not isinstance(mapping, dict):
        raise SizerError(f"{source}: field {path or '(top level)'} is not a table")
    if key not in mapping:
        raise SizerError(f"{source}: missing field {path}.{key}" if path else f"{source}: missing field {key}")
    return mapping[key]


def check_entry(entry, keys, path, source):
    """Check one entry of model names and numbers."""
    for key in keys:
        value = field(entry, key, path, source)
        if key == "model":
            if not isinstance(value, str):
                raise SizerError(f"{source}: field {path}.model is not text")
        else:
            number(value, f"{path}.{key}", source)


def read_json(path, what, command):
    """Read a generated JSON table, or stop naming the file when it is missing, unreadable or garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizerError(f"{path}: the {what} is missing; run {command}") from None
    except OSError as error:
        raise SizerError(f"{path}: cannot read the {what} ({error.strerror})") from None

    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizerError(f"{path}: garbled JSON ({error})") from None
