"""Size-independent look-up table"""
import json
import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from . import SizerError, devices, pixel, spice
from .arguments import checked
from .devices import GATE_STEP, OVERLAP_GATE, PFET_VSD, VDS_TRIODE, VPIX_MAX, VSB
from .kit import DIODE, NFET, PFET, PREFIX, narrowest_limits
from .lookup_decks import (DIODE_KEYS, DIODE_UNBIASED, GMID_L, GMID_NAMES, GMID_VDS, GMID_VGS_STEP, GMID_W, KINDS,
                           MISMATCH_GATE, MISMATCH_GRID, MISMATCH_VSD, RESET_V, SWEEPS_PFET, TRIODE_KEYS,
                           TRIODE_L, TRIODE_W, analyse_gmid, analyse_mismatch, analyse_pixel, analyse_triode, gmid_deck,
                           grid, mismatch_deck, mismatch_decks, triode_deck)
from .sweeps import GMIN, extraction, field, first_failure, number, read_json, rounded, write_through

TABLE = Path("data/lookup.json")
GENERATOR = "pixel_sizer.lookup, generated file, do not edit"
COMMAND = "pixel-sizer lookup --corners all"
DIGITS = 5


# table assembly

def dumps(value, indent=0):
    """JSON with tables indented and every list on one line, so the big arrays stay compact."""
    if isinstance(value, dict):
        pad = " " * (indent + 2)
        items = [f"{pad}{json.dumps(key)}: {dumps(item, indent + 2)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * indent + "}"
    return json.dumps(value, separators=(",", ":"))


def conditions(vdd, mr_size):
    return {
        "vdd_v": vdd,
        "gmin_s": GMIN,
        "vds_triode_v": VDS_TRIODE,
        "gmid": {"W": GMID_W, "VSB": 0.0, "L": list(GMID_L), "VGS": grid(0.0, vdd, GMID_VGS_STEP), "VDS": list(GMID_VDS)},
        "triode": {"w_um": list(TRIODE_W), "l_um": list(TRIODE_L), "gate_step_v": GATE_STEP,
                   "fit_vsg_v": [round(vdd - VPIX_MAX, 6), vdd], "fit_vsd_v": list(PFET_VSD)},
        "reset_v": list(RESET_V),
        "vsb_v": list(VSB),
        "overlap_gate_v": list(OVERLAP_GATE),
        "mr_w_um": mr_size[0],
        "mr_l_um": mr_size[1],
        "vtn_w_um": devices.NFET_SIZE[0],
        "vtn_l_um": devices.NFET_SIZE[1],
        "mismatch": {"vsg_v": vdd, "vsb_v": 0.0, "vsd_v": list(MISMATCH_VSD), "gate_v": list(MISMATCH_GATE[:2]),
                     "gate_step_v": MISMATCH_GATE[2],
                     **{kind: {"w_um": list(widths), "l_um": list(lengths)}
                        for kind, (widths, lengths) in MISMATCH_GRID.items()}},
    }


def extract(corners="all", output=TABLE, work=Path("build/lookup"), jobs=2, report=print):
    """Run every sweep of the corners named and write the look-up table."""
    output, selected, reference, vdd, library = extraction(corners, output, jobs)
    work = Path(work).resolve()

    # read model limits, narrowest over sections
    limits = narrowest_limits(library, {corner.process for corner in selected} | {f"{reference.process}_mm"})
    mr_size = (limits[NFET]["w_min_um"], limits[NFET]["l_min_um"])

    # build every deck first, so each run's cost is known as its devices times its sweep points
    gate_points = round(vdd / GATE_STEP) + 1
    runs = []
    for kind, width, seed in mismatch_decks():
        points = len(grid(*MISMATCH_GATE)) + (len(MISMATCH_VSD) if kind == PFET else 0)
        runs.append((f"{reference.process}_mm/{kind}_w{width:g}", mismatch_deck(reference, library, kind, width, seed),
                     points, partial(analyse_mismatch, corner=reference, kind=kind, width=width)))
    for corner in selected:
        biases = [(bias, bias) for bias in RESET_V]
        runs += [
            (f"{corner.name}/triode", triode_deck(corner, library), gate_points, partial(analyse_triode, corner=corner)),
            (f"{corner.name}/pixel", devices.sweeps_deck(corner, library, SWEEPS_PFET, mr_size, biases), gate_points,
             partial(analyse_pixel, corner=corner, mr_size=mr_size)),
            (f"{corner.name}/gmid", gmid_deck(corner, library), len(grid(0.0, vdd, GMID_VGS_STEP)),
             partial(analyse_gmid, corner=corner)),
        ]
    runs.sort(key=lambda run: -run[1].count("\nx") * run[2])

    lock = threading.Lock()

    def say(line):
        with lock:
            report(line)

    def execute(label, deck, analyse):
        say(f"lookup: started {label}")
        start = time.monotonic()
        try:
            raw, _ = spice.run(deck, work / label, Path(label).name)
        except SizerError as error:
            raise SizerError(f"{label}: {error}") from None
        result = analyse(raw, run=label)
        say(f"lookup: finished {label} in {time.monotonic() - start:.1f} s")
        return result

    # start the longest run first
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {label: pool.submit(execute, label, deck, analyse) for label, deck, _, analyse in runs}
        first_failure(futures.values(), "look-up extraction")
    results = {label: future.result() for label, future in futures.items()}

    table = {
        "generator": GENERATOR,
        "command": COMMAND,
        "library": spice.KIT_LIBRARY,
        "conditions": conditions(vdd, mr_size),
        "devices": {kind: {"model": f"{PREFIX}{kind}", **limits[kind]} for kind in KINDS},
        "corners": {},
        "mismatch": {"section": f"{reference.process}_mm", "seed": devices.AVT_SEED, "samples": devices.AVT_SAMPLES,
                     "temp_c": reference.temp_c},
    }
    for kind in KINDS:
        decks = [(width, seed) for deck_kind, width, seed in mismatch_decks() if deck_kind == kind]
        rows = [results[f"{reference.process}_mm/{kind}_w{width:g}"] for width, _ in decks]
        table["mismatch"][kind] = {"seeds": [seed for _, seed in decks],
                                   **{key: [row[key] for row in rows] for key in rows[0]}}
    for corner in selected:
        gmid = results[f"{corner.name}/gmid"]
        biased = results[f"{corner.name}/pixel"]
        table["corners"][corner.name] = {
            "process": corner.process,
            "temp_c": corner.temp_c,
            PFET: {"gmid": gmid[PFET], "triode": results[f"{corner.name}/triode"]},
            NFET: {"gmid": gmid[NFET], **biased[NFET]},
            DIODE: biased[DIODE],
        }
    table = rounded(table, DIGITS)
    check(table, output)

    # write through a temporary file
    write_through(dumps(table) + "\n", output)
    return table


# loader

def text(table, key, path, source):
    value = field(table, key, path, source)
    if not isinstance(value, str):
        raise SizerError(f"{source}: field {f'{path}.{key}' if path else key} is not text")
    return value


def numbers(value, axes, path, source):
    """Check a nested list of numbers, one level for each axis given as (count, axis name)."""
    if not axes:
        number(value, path, source)
        return
    count, axis = axes[0]
    if not isinstance(value, list) or len(value) != count:
        raise SizerError(f"{source}: field {path} needs {count} values, one for each {axis}")
    for index, item in enumerate(value):
        numbers(item, axes[1:], f"{path}[{index}]", source)


def axis(mapping, key, path, source, positive=False):
    """A grid of at least two rising numbers, returned with its count and name for the arrays laid on it."""
    value = field(mapping, key, path, source)
    name = f"{path}.{key}"
    if not isinstance(value, list) or len(value) < 2:
        raise SizerError(f"{source}: field {name} is not a list of at least two points")
    numbers(value, [(len(value), "point")], name, source)
    if any(later <= earlier for earlier, later in zip(value, value[1:])) or (positive and value[0] <= 0):
        raise SizerError(f"{source}: field {name} does not rise strictly{' from above 0' if positive else ''}")
    return len(value), name


def scalars(mapping, keys, path, source):
    for key in keys:
        number(field(mapping, key, path, source), f"{path}.{key}", source)


def check(table, source):
    """Check a look-up table against its schema and raise SizerError naming the first bad field."""
    for key in ("generator", "command", "library"):
        text(table, key, "", source)

    # check the grids
    conditions = field(table, "conditions", "", source)
    scalars(conditions, ("vdd_v", "gmin_s", "vds_triode_v", "mr_w_um", "mr_l_um", "vtn_w_um", "vtn_l_um"), "conditions", source)
    resets = axis(conditions, "reset_v", "conditions", source)
    vsb = axis(conditions, "vsb_v", "conditions", source)
    gates = axis(conditions, "overlap_gate_v", "conditions", source)
    gmid = field(conditions, "gmid", "conditions", source)
    scalars(gmid, ("W", "VSB"), "conditions.gmid", source)
    gmid_axes = [axis(gmid, "L", "conditions.gmid", source, positive=True), axis(gmid, "VGS", "conditions.gmid", source),
                 axis(gmid, "VDS", "conditions.gmid", source)]
    triode = field(conditions, "triode", "conditions", source)
    triode_axes = [axis(triode, key, "conditions.triode", source, positive=True) for key in ("w_um", "l_um")]
    scalars(triode, ("gate_step_v",), "conditions.triode", source)
    numbers(field(triode, "fit_vsg_v", "conditions.triode", source), [(2, "window end")], "conditions.triode.fit_vsg_v", source)
    axis(triode, "fit_vsd_v", "conditions.triode", source)
    spread = field(conditions, "mismatch", "conditions", source)
    scalars(spread, ("vsg_v", "vsb_v", "gate_step_v"), "conditions.mismatch", source)
    numbers(field(spread, "gate_v", "conditions.mismatch", source), [(2, "window end")], "conditions.mismatch.gate_v", source)
    drains = axis(spread, "vsd_v", "conditions.mismatch", source)
    sizes = {kind: [axis(field(spread, kind, "conditions.mismatch", source), key, f"conditions.mismatch.{kind}", source,
                         positive=True) for key in ("w_um", "l_um")] for kind in KINDS}

    devices_entry = field(table, "devices", "", source)
    for kind in KINDS:
        text(field(devices_entry, kind, "devices", source), "model", f"devices.{kind}", source)
        scalars(devices_entry[kind], ("w_min_um", "w_max_um", "l_min_um", "l_max_um"), f"devices.{kind}", source)

    # check each corner's arrays against the grids
    corners = field(table, "corners", "", source)
    if not isinstance(corners, dict) or not corners:
        raise SizerError(f"{source}: field corners holds no corner")
    for name, entry in corners.items():
        prefix = f"corners.{name}"
        text(entry, "process", prefix, source)
        scalars(entry, ("temp_c",), prefix, source)
        for kind in KINDS:
            block = field(field(entry, kind, prefix, source), "gmid", f"{prefix}.{kind}", source)
            for quantity in GMID_NAMES:
                numbers(field(block, quantity, f"{prefix}.{kind}.gmid", source), gmid_axes,
                        f"{prefix}.{kind}.gmid.{quantity}", source)
        fit = field(entry[PFET], "triode", f"{prefix}.{PFET}", source)
        scalars(fit, ("cox_f_m2",), f"{prefix}.{PFET}.triode", source)
        for key in TRIODE_KEYS:
            numbers(field(fit, key, f"{prefix}.{PFET}.triode", source), triode_axes, f"{prefix}.{PFET}.triode.{key}", source)
        nfet = entry[NFET]
        for key, axes in (("vt_vsb_v", [vsb]), ("cox_f_m2", []), ("cgd_f_um", [resets, gates]), ("i_off_a", [resets])):
            numbers(field(nfet, key, f"{prefix}.{NFET}", source), axes, f"{prefix}.{NFET}.{key}", source)
        diode = field(entry, DIODE, prefix, source)
        for key in DIODE_KEYS + DIODE_UNBIASED:
            numbers(field(diode, key, f"{prefix}.{DIODE}", source), [resets] if key in DIODE_KEYS else [],
                    f"{prefix}.{DIODE}.{key}", source)

    mismatch = field(table, "mismatch", "", source)
    text(mismatch, "section", "mismatch", source)
    for key in ("seed", "samples"):
        number(field(mismatch, key, "mismatch", source), f"mismatch.{key}", source, int)
    scalars(mismatch, ("temp_c",), "mismatch", source)
    for kind in KINDS:
        entry = field(mismatch, kind, "mismatch", source)
        seeds = field(entry, "seeds", f"mismatch.{kind}", source)
        numbers(seeds, sizes[kind][:1], f"mismatch.{kind}.seeds", source)
        for index, seed in enumerate(seeds):
            number(seed, f"mismatch.{kind}.seeds[{index}]", source, int)
        keys = ("vt_v", "avt_v_um") + (("i_a", "di_dvt_a_v") if kind == PFET else ())
        for key in keys:
            axes = sizes[kind] + ([drains] if key in ("i_a", "di_dvt_a_v") else [])
            numbers(field(entry, key, f"mismatch.{kind}", source), axes, f"mismatch.{kind}.{key}", source)
    return table


def load(path=TABLE):
    """Read and check a look-up table."""
    path = Path(path)
    return check(read_json(path, "look-up table", "pixel-sizer lookup"), path)


# accessors

def device_kind(kind):
    if kind not in KINDS:
        raise SizerError(f"unknown device {kind}; the look-up table holds {', '.join(KINDS)}")
    return kind


def corner_entry(table, corner):
    corners = table["corners"]
    if corner not in corners:
        raise SizerError(f"unknown corner {corner}; the look-up table holds {', '.join(corners)}")
    return corners[corner]


def along(grid, values, place, smooth):
    """Values at one place on the first axis, by a monotone cubic or linearly."""
    if smooth:
        return PchipInterpolator(grid, values, axis=0)(place)
    upper = min(max(int(np.searchsorted(grid, place)), 1), len(grid) - 1)
    weight = (place - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return (1.0 - weight) * values[upper - 1] + weight * values[upper]


def interpolate(quantity, axes, values, logarithmic=False, smooth=()):
    """Interpolation on a grid given as (name, points, value, on log scale) for each axis.

    A point outside the grid stops with the quantity and the grid's range; positive values are
    interpolated as logarithms when asked, so currents that change by decades stay positive. When smooth
    names axes, the grid is reduced one axis at a time in the order given, those axes by a monotone cubic
    (PCHIP) and the others linearly.
    """
    coordinates, position = [], []
    for name, points, value, log_scale in axes:
        value = checked(f"{quantity} {name}", value)
        low, high = points[0], points[-1]
        slack = 1e-9 * max(abs(low), abs(high))
        if not low - slack <= value <= high + slack:
            raise SizerError(f"{quantity}: {name} = {value:g} lies outside the table's {low:g} to {high:g}")
        value = min(max(value, low), high)
        coordinates.append(np.log(points) if log_scale else np.asarray(points, dtype=float))
        position.append(math.log(value) if log_scale else value)
    values = np.asarray(values, dtype=float)
    logarithmic = logarithmic and bool(np.all(values > 0))
    values = np.log(values) if logarithmic else values
    if smooth:
        result = values
        for (name, *_), grid, place in zip(axes, coordinates, position):
            result = along(grid, result, place, name in smooth)
    else:
        result = RegularGridInterpolator(coordinates, values)([position])[0]
    return np.exp(result) if logarithmic else result


def limits(table, kind):
    """The model's W and L limits in um."""
    entry = table["devices"][device_kind(kind)]
    return {key: entry[key] for key in ("w_min_um", "w_max_um", "l_min_um", "l_max_um")}


def triode(table, corner, kind, w_um, l_um):
    """Threshold and triode mobility fit at one size, as devices.json's pfet entry holds them.

    mu0 and theta trade off in each fit, so the grid is interpolated in 1 / (mu0 Cox) and
    theta / (mu0 Cox), on which the predicted current depends linearly.
    """
    if kind == NFET:
        raise SizerError(f"the look-up table holds the triode fit for {PFET} only")
    fit = corner_entry(table, corner)[device_kind(kind)]["triode"]
    grids = table["conditions"]["triode"]
    axes = [("W", grids["w_um"], w_um, True), ("L", grids["l_um"], l_um, True)]
    cox = fit["cox_f_m2"]
    mu0, theta = np.asarray(fit["mu0_m2_v_s"]), np.asarray(fit["theta_1_v"])
    resistance = interpolate(f"{kind} triode fit", axes, 1.0 / (mu0 * cox))
    degradation = interpolate(f"{kind} triode fit", axes, theta / (mu0 * cox))
    return {
        "vt_v": float(interpolate(f"{kind} threshold", axes, fit["vt_v"])),
        "cox_f_m2": cox,
        "mu0_m2_v_s": float(1.0 / (resistance * cox)),
        "theta_1_v": float(degradation / resistance),
        "fit_w_um": float(w_um),
        "fit_l_um": float(l_um),
        "fit_rms_pct": float(interpolate(f"{kind} triode fit", axes, fit["fit_rms_pct"])),
    }


def nfet_pixel(table, corner, reset_v):
    """VtN against Vsb, Cox, and MR's overlap and leak with its drain and source at the reset level."""
    entry = corner_entry(table, corner)[NFET]
    conditions = table["conditions"]
    axes = [("reset level", conditions["reset_v"], reset_v, False)]
    return {
        "vt_v": entry["vt_vsb_v"][0],
        "vt_vsb_v": list(entry["vt_vsb_v"]),
        "cox_f_m2": entry["cox_f_m2"],
        "cgd_f_um": [float(value) for value in interpolate("MR overlap capacitance", axes, entry["cgd_f_um"])],
        "i_off_a": float(interpolate("MR leak", axes, entry["i_off_a"], logarithmic=True)),
        "vsb_v": list(conditions["vsb_v"]),
        "overlap_gate_v": list(conditions["overlap_gate_v"]),
    }


def diode(table, corner, reset_v):
    """Dark current and junction capacitance of the photodiode reverse-biased at the reset level, and unbiased."""
    entry = corner_entry(table, corner)[DIODE]
    axes = [("reset level", table["conditions"]["reset_v"], reset_v, False)]
    result = {key: float(interpolate(f"photodiode {key}", axes, entry[key], logarithmic=key.startswith("dark")))
              for key in DIODE_KEYS}
    result.update({key: entry[key] for key in DIODE_UNBIASED})
    return result


_RATIOS = {}


def ratio_grid(entry, conditions, widths, lengths):
    """The sensitivity ratio at each grid point, worked out once for each table entry."""
    cached = _RATIOS.get(id(entry))
    if cached is None or cached[0] is not entry:
        ratios = [[[pixel.sensitivity_ratio(entry["i_a"][row][column][index], entry["di_dvt_a_v"][row][column][index],
                                            conditions["vsg_v"], entry["vt_v"][row][column], vsd)
                    for index, vsd in enumerate(conditions["vsd_v"])] for column in range(lengths)]
                  for row in range(widths)]
        # the entry is held with its ratios, so its id cannot pass to another table while cached
        cached = _RATIOS[id(entry)] = (entry, ratios)
    return cached[1]


def mismatch_role(table, kind, w_um, l_um, vsd_v=None):
    """Mean threshold and Avt at one size from tt_mm, and for the pfet at a source-drain voltage the ratio
    of the kit's threshold sensitivity to eq. (2)'s at Vsg = vdd."""
    entry = table["mismatch"][device_kind(kind)]
    conditions = table["conditions"]["mismatch"]
    widths, lengths = conditions[kind]["w_um"], conditions[kind]["l_um"]
    axes = [("W", widths, w_um, True), ("L", lengths, l_um, True)]
    result = {"vt_v": float(interpolate(f"{kind} mismatch threshold", axes, entry["vt_v"])),
              "avt_v_um": float(interpolate(f"{kind} Avt", axes, entry["avt_v_um"]))}
    if vsd_v is None:
        return result
    if kind != PFET:
        raise SizerError(f"the look-up table holds the current's slope against the threshold for {PFET} only")

    drains = conditions["vsd_v"]
    ratios = ratio_grid(entry, conditions, len(widths), len(lengths))
    result["ratio"] = float(interpolate(f"{kind} threshold sensitivity ratio", axes + [("Vsd", drains, vsd_v, False)], ratios))
    return result


def avt(table, kind, w_um, l_um):
    """Avt in V um at one size, the size held at the edges of the mismatch grid.

    Over the grid Avt does not move with size beyond the scatter of its 300 draws (the pfet's 11.6 to
    13.5 mV um, the nfet's 7.7 to 8.9 mV um), so a device wider or longer than the grid takes the value at
    its edge.
    """
    grid = table["conditions"]["mismatch"][kind]
    w_um = min(max(w_um, min(grid["w_um"])), max(grid["w_um"]))
    l_um = min(max(l_um, min(grid["l_um"])), max(grid["l_um"]))
    key = (id(table), kind, w_um, l_um)
    hit = _AVT.get(key)
    if hit is None or hit[0] is not table:
        hit = _AVT[key] = (table, mismatch_role(table, kind, w_um, l_um)["avt_v_um"])
    return hit[1]


_AVT = {}


def gmid(table, corner, kind, quantity, l_um, vgs_v, vds_v):
    """One of ID, GM, GMB, GDS and CGG per um of width, magnitudes for the pfet, at Vsb = 0.

    VGS and VDS take a monotone cubic of the logarithm, VDS on a log scale. Linear steps read about 30 %
    low against ngspice in triode between the 0.05 and 0.3 V drain points, where the current grows nearly
    as Vds, and up to 8 % low near threshold between the 0.1 V gate points.
    """
    if quantity not in GMID_NAMES:
        raise SizerError(f"unknown gm/ID quantity {quantity}; the look-up table holds {', '.join(GMID_NAMES)}")
    values = corner_entry(table, corner)[device_kind(kind)]["gmid"][quantity]
    grids = table["conditions"]["gmid"]
    axes = [("L", grids["L"], l_um, True), ("VGS", grids["VGS"], vgs_v, False), ("VDS", grids["VDS"], vds_v, True)]
    return float(interpolate(f"{kind} {quantity}", axes, values, logarithmic=True, smooth=("VGS", "VDS")))
