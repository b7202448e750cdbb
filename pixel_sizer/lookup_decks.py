"""Look-up table decks"""
import math

import numpy as np

from . import SizerError, devices
from .devices import AC_FREQUENCY, COX_GATE, COX_SIZE, GATE_STEP, PFET_VSD, VDS_TRIODE, VPIX_MAX
from .kit import DIODE, NFET, PFET
from .sweeps import (deck_lines, fet_line, fit_columns, fit_mobility, oxide_capacitance, plot_of, probe, save_lines,
                     threshold, traces)

KINDS = (PFET, NFET)

# ngspice's HSPICE mode finds no model bin at exactly 20.2 um, so the longest device is drawn 0.1 nm short
LONGEST = 20.1999

# gm/ID sweeps: W sits inside one model bin of both devices, away from the nfet's bin edge at 5 um
GMID_W = 4.0
GMID_L = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, LONGEST)
GMID_VGS_STEP = 0.1
GMID_VDS = (0.05, 0.3, 0.8, 1.65)
GMID_PROBES = {"GM": "gm", "GMB": "gmbs", "GDS": "gds", "CGG": "cgg"}
GMID_NAMES = ("ID",) + tuple(GMID_PROBES)

# triode fit grid of the pfet
TRIODE_W = (0.42, 0.5, 0.64, 0.84, 1.0, 1.5)
TRIODE_L = (0.5, 0.6, 0.75, 1.0, 1.3, 1.7, 2.2, 3.0, 4.0, 5.6, 8.0, 12.0, LONGEST)
TRIODE_DRAINS = (VDS_TRIODE,) + PFET_VSD
TRIODE_KEYS = ("vt_v", "mu0_m2_v_s", "theta_1_v", "fit_rms_pct")

# reset biases; the sweeps deck also fits a pfet, whose fit is not kept
RESET_V = (1.4, 1.6, 1.8, 2.0, 2.2)
SWEEPS_PFET = (0.42, 8.0)
DIODE_KEYS = ("dark_a_um2", "dark_a_um", "cj_f_um2", "cjsw_f_um")
DIODE_UNBIASED = ("cj0_f_um2", "cjsw0_f_um")

# mismatch from tt_mm, one deck and one seed for each device and width, so no two decks share their draws
MISMATCH_GRID = {PFET: ((0.42, 0.84, 1.5), (0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 20.0)),
                 NFET: ((0.42, 1.0, 2.0, 4.0), (0.5, 1.0, 2.0, 4.0, 8.0))}
MISMATCH_GATE = (0.7, 1.7, 0.01)
MISMATCH_STEP = 0.03
MISMATCH_VSD = tuple(round(0.01 + MISMATCH_STEP * index, 6) for index in range(14))


def grid(start, stop, step):
    return [round(start + index * step, 6) for index in range(int(round((stop - start) / step)) + 1)]


def gmid_deck(corner, library):
    """Both devices at the reference width over the length grid and a few drain voltages, on one gate sweep."""
    vdd = corner.vdd
    lines = deck_lines(f"gm/ID sweeps at {corner.name}", library, corner.process, corner.temp_c)

    # drive the pfet gates as far below vdd as the nfet gates sit above 0 V
    lines += ["vg g 0 0", f"vdd vdd 0 {vdd:g}", "epg vdd pg g 0 1"]
    saves = ["v(g)"]
    for kind, gate, source in ((NFET, "g", "0"), (PFET, "pg", "vdd")):
        for row, length in enumerate(GMID_L):
            for column, vds in enumerate(GMID_VDS):
                name = f"{kind[0]}{row}_{column}"
                lines.append(f"v{name} d{name} 0 {vds if kind == NFET else vdd - vds:g}")
                lines.append(fet_line(name, f"d{name}", gate, source, source, kind, GMID_W, length))
                saves += [f"i(v{name})"] + [probe(name, kind, parameter) for parameter in GMID_PROBES.values()]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [f".dc vg 0 {vdd:g} {GMID_VGS_STEP:g}", ".end"]
    return "\n".join(lines) + "\n"


def triode_deck(corner, library):
    """The pfet over the width and length grid at the fit drain voltages, and its gate capacitance for Cox.

    This deck and the mismatch decks hold hundreds of devices on shared nodes, which KLU solves about a
    third faster than ngspice's default solver.
    """
    vdd = corner.vdd
    lines = deck_lines(f"pfet triode sweeps at {corner.name}", library, corner.process, corner.temp_c)
    lines += [".options klu", "vg g 0 0", f"vdd vdd 0 {vdd:g}"]
    sources = []
    for row, width in enumerate(TRIODE_W):
        for column, length in enumerate(TRIODE_L):
            for index, vsd in enumerate(TRIODE_DRAINS):
                name = f"p{row}_{column}_{index}"
                lines.append(f"v{name} d{name} 0 {vdd - vsd:g}")
                lines.append(fet_line(name, f"d{name}", "g", "vdd", "vdd", PFET, width, length))
                sources.append(f"v{name}")

    # sweep gate capacitors into inversion
    for index, vgs in enumerate(COX_GATE):
        lines.append(f"vcp{index} cp{index} 0 dc {vdd - vgs:g} ac 1")
        lines.append(fet_line(f"cp{index}", "vdd", f"cp{index}", "vdd", "vdd", PFET, *COX_SIZE))
        sources.append(f"vcp{index}")
    lines += save_lines(sources)
    lines += [f".dc vg 0 {vdd:g} {GATE_STEP:g}", f".ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_decks():
    """Device, width and seed of each mismatch deck."""
    decks = [(kind, width) for kind, (widths, _) in MISMATCH_GRID.items() for width in widths]
    return [(kind, width, devices.AVT_SEED + index) for index, (kind, width) in enumerate(decks)]


def mismatch_deck(corner, library, kind, width, seed):
    """Independent instances of one device at one width and every length of its grid under the mismatch section.

    The gate sweep runs with every drain 50 mV from its source, for the thresholds. The pfet's second
    sweep moves the drains with the gate at 0 V, the pixel's full-scale Vsg, for each instance's current.
    """
    vdd = corner.vdd
    low, high, step = MISMATCH_GATE
    lines = deck_lines(f"threshold mismatch of {kind} at W = {width:g} um and {corner.name}", library,
                       f"{corner.process}_mm", corner.temp_c)

    lines.append(f".options seed={seed} klu")
    source = "vdd" if kind == PFET else "0"
    lines += ["vg g 0 0", f"vdd vdd 0 {vdd:g}", f"vd d 0 {vdd - VDS_TRIODE if kind == PFET else VDS_TRIODE:g}"]
    sources = []
    for column, length in enumerate(MISMATCH_GRID[kind][1]):
        for index in range(devices.AVT_SAMPLES):
            name = f"{kind[0]}{column}_{index}"
            lines.append(f"v{name} d d{name} 0")
            lines.append(fet_line(name, f"d{name}", "g", source, source, kind, width, length))
            sources.append(f"v{name}")
    lines += save_lines(sources) + [".save v(d)"]
    if kind == PFET:
        lines += [f".dc vg {vdd - high:g} {vdd - low:g} {step:g}",
                  f".dc vd {vdd - MISMATCH_VSD[-1]:g} {vdd - MISMATCH_VSD[0]:g} {MISMATCH_STEP:g}"]
    else:
        lines.append(f".dc vg {low:g} {high:g} {step:g}")
    return "\n".join(lines + [".end"]) + "\n"


# raw-file analysis

def analyse_gmid(raw, corner, run):
    sweep = plot_of(raw, "dc", run)
    names = ["v(g)"]
    for kind in KINDS:
        for row in range(len(GMID_L)):
            for column in range(len(GMID_VDS)):
                name = f"{kind[0]}{row}_{column}"
                names += [f"i(v{name})"] + [probe(name, kind, parameter) for parameter in GMID_PROBES.values()]
    data = traces(sweep, names, run)
    vgs = grid(0.0, corner.vdd, GMID_VGS_STEP)
    if len(data["v(g)"]) != len(vgs) or np.max(np.abs(data["v(g)"] - vgs)) > 1e-6:
        raise SizerError(f"run {run}: the gate sweep does not run 0 to {corner.vdd:g} V in {GMID_VGS_STEP:g} V steps")

    # take magnitudes per um of width, indexed [L][VGS][VDS]
    entry = {}
    for kind in KINDS:
        arrays = {}
        for quantity in GMID_NAMES:
            values = np.empty((len(GMID_L), len(vgs), len(GMID_VDS)))
            for row in range(len(GMID_L)):
                for column in range(len(GMID_VDS)):
                    name = f"{kind[0]}{row}_{column}"
                    trace = f"i(v{name})" if quantity == "ID" else probe(name, kind, GMID_PROBES[quantity])
                    values[row, :, column] = np.abs(data[trace]) / GMID_W
            arrays[quantity] = values.tolist()
        entry[kind] = arrays
    return entry


def analyse_triode(raw, corner, run):
    vdd = corner.vdd
    sweep, small = plot_of(raw, "dc", run), plot_of(raw, "ac", run)
    names = [f"i(vp{row}_{column}_{index})" for row in range(len(TRIODE_W)) for column in range(len(TRIODE_L))
             for index in range(len(TRIODE_DRAINS))]
    dc = traces(sweep, ["v(g)"] + names, run)
    capacitance = devices.capacitances(small, [f"vcp{index}" for index in range(len(COX_GATE))], run)
    cox = oxide_capacitance(list(capacitance.values()), COX_SIZE[0] * COX_SIZE[1] * 1e-12, run)

    # fit each size as devices.py fits M2
    vsg = vdd - dc["v(g)"]
    fits = {key: np.empty((len(TRIODE_W), len(TRIODE_L))) for key in TRIODE_KEYS}
    for row, width in enumerate(TRIODE_W):
        for column, length in enumerate(TRIODE_L):
            label = f"{run} at {width:g} x {length:g} um"
            currents = [dc[f"i(vp{row}_{column}_{index})"] for index in range(len(TRIODE_DRAINS))]
            vt = threshold(vsg, currents[0], VDS_TRIODE, label)
            points = fit_columns(vsg, currents[1:], PFET_VSD, vdd - VPIX_MAX, vdd)
            mu0, theta, rms = fit_mobility(*points, vt, width, length, cox, label)
            for key, value in zip(TRIODE_KEYS, (vt, mu0, theta, rms)):
                fits[key][row, column] = value
    return {"cox_f_m2": cox, **{key: value.tolist() for key, value in fits.items()}}


def analyse_pixel(raw, corner, mr_size, run):
    """VtN and Cox from the sweeps deck's fets, and MR and the photodiode at each reset bias."""
    fets = devices.analyse_sweeps(raw, corner, SWEEPS_PFET, mr_size, run)
    biased = [devices.reset_figures(raw, mr_size, position, run) for position in range(len(RESET_V))]
    nfet = {"vt_vsb_v": fets[NFET]["vt_vsb_v"], "cox_f_m2": fets[NFET]["cox_f_m2"],
            "cgd_f_um": [entry[NFET]["cgd_f_um"] for entry in biased],
            "i_off_a": [entry[NFET]["i_off_a"] for entry in biased]}
    diode = {key: [entry[DIODE][key] for entry in biased] for key in DIODE_KEYS}
    diode.update({key: biased[0][DIODE][key] for key in DIODE_UNBIASED})
    return {NFET: nfet, DIODE: diode}


def dc_sweeps(raw, run):
    """The gate sweep and the drain sweep of a mismatch run, told apart by which source moves."""
    plots = [plot for plot in raw.plots if plot.get_plot_name().lower().startswith("dc")]
    gate = [plot for plot in plots if np.ptp(traces(plot, ["v(g)"], run)["v(g)"]) > 0]
    drain = [plot for plot in plots if np.ptp(traces(plot, ["v(d)"], run)["v(d)"]) > 0]
    if len(gate) != 1 or len(drain) > 1:
        raise SizerError(f"run {run}: the raw file does not hold one gate sweep and at most one drain sweep")
    return gate[0], drain[0] if drain else None


def analyse_mismatch(raw, corner, kind, width, run):
    """Mean threshold and Avt at each length, and for the pfet the mean current and dI/dVt at each drain bias."""
    vdd = corner.vdd
    lengths = MISMATCH_GRID[kind][1]
    gate_plot, drain_plot = dc_sweeps(raw, run)
    if (kind == PFET) != (drain_plot is not None):
        raise SizerError(f"run {run}: a drain sweep is expected for the pfet only")
    names = [[f"i(v{kind[0]}{column}_{index})" for index in range(devices.AVT_SAMPLES)] for column in range(len(lengths))]
    flat = [name for column in names for name in column]
    data = traces(gate_plot, ["v(g)"] + flat, run)
    vgs = vdd - data["v(g)"] if kind == PFET else data["v(g)"]
    if kind == PFET:
        bias = traces(drain_plot, ["v(d)"] + flat, run)
        vsd = vdd - bias["v(d)"]
        picks = [int(np.argmin(np.abs(vsd - value))) for value in MISMATCH_VSD]
        if max(abs(vsd[pick] - value) for pick, value in zip(picks, MISMATCH_VSD)) > 1e-6:
            raise SizerError(f"run {run}: the drain sweep misses a source-drain voltage of {MISMATCH_VSD}")

    row = {"vt_v": [], "avt_v_um": [], "i_a": [], "di_dvt_a_v": []}
    for column, length in enumerate(lengths):
        spread = np.array([threshold(vgs, data[name], VDS_TRIODE, f"{run} at L = {length:g} um") for name in names[column]])
        row["vt_v"].append(float(np.mean(spread)))
        row["avt_v_um"].append(float(np.std(spread, ddof=1) * math.sqrt(width * length)))
        if kind == PFET:
            # regress each drain bias's current on threshold
            currents = [np.abs([bias[name][pick] for name in names[column]]) for pick in picks]
            row["i_a"].append([float(np.mean(current)) for current in currents])
            row["di_dvt_a_v"].append([float(np.polyfit(spread, current, 1)[0]) for current in currents])
    return row if kind == PFET else {key: row[key] for key in ("vt_v", "avt_v_um")}

