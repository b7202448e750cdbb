"""Device table extraction"""
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import SizerError, spice
from .kit import DIODE, NFET, PFET, PREFIX, mim_model, narrowest_limits
from .params import PARAMS, read_params
from .sweeps import (GMIN, check_entry, deck_lines, extraction, first_failure, fet_line, field, fit_columns, fit_mobility, number,
                     oxide_capacitance, plot_of, probe, read_json, rounded, run, save_lines, threshold, traces,
                     write_through)

KINDS = (PFET, NFET, DIODE)

TABLE = Path("data/devices.json")
GENERATOR = "pixel_sizer.devices, generated file, do not edit"
COMMAND = "pixel-sizer extract --corners all"

# sweep conditions, voltages in V and sizes (width, length) in um
VDS_TRIODE = 0.05
VSB = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5)
GATE_STEP = 0.002
VPIX_MAX = 2.1
PFET_VSD = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)
NFET_VGS = (1.5, 3.3)
NFET_VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
NFET_SIZE = (1.0, 1.0)
COX_SIZE = (10.0, 10.0)
COX_GATE = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0, 3.3)
AC_FREQUENCY = 1e6

# MR held off, and the photodiode reverse-biased, at the parameter file's reset level
OVERLAP_GATE = (0.0, 0.5, 1.0, 1.5, 2.0, 2.25, 2.5, 2.75, 3.0)

# one square, one strip and one large square, so area and perimeter separate
DIODE_SHAPES = ((50.0, 50.0), (1.0, 500.0), (200.0, 200.0))

# mismatch sample at tt
AVT_SAMPLES = 300
AVT_SEED = 20240611
NFET_AVT_SIZE = (1.0, 1.0)

# conveyor operating points: MF at a few currents, the rest at the bias that design/params.tcl sets
MF_CURRENTS = (0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6)
MF_GATE_CURRENT = 1e-6
PIXEL_PARAMS = ("vreset", "mr_w", "mr_l", "m2_w", "m2_l", "m3_w", "m3_l")
CONVEYOR_PARAMS = ("vcol", "cv_ibias", "cv_bias_w", "cv_bias_l", "cv_tail_n", "cv_sink_n", "cv_pair_w", "cv_pair_l",
                   "cv_load_w", "cv_load_l", "cv_drive_w", "cv_drive_l", "cv_mf_w", "cv_mf_l", "cv_std_w",
                   "cv_std_l", "cv_std_n")
CONVEYOR_KEYS = ("i_tail_a", "i_sink_a", "i_leg_a", "i_std_a", "gm_pair_s", "gds_pair_s", "gds_load_s", "gm_drive_s",
                 "gds_drive_s", "gds_sink_s", "gds_std_s", "v_tail_v", "v_mirror_v", "v_gate_v")
MF_KEYS = ("mf_gm_s", "mf_gmb_s", "mf_gds_s", "mf_vsg_v")

# drain current noise of one device of each role: thermal and flicker at the first frequency, and the flicker slope
NOISE_HZ = (1e3, 1e6)
NOISE_ROLES = ("bias", "tail", "pair", "load", "drive", "sink", "leg", "diode", "source")
NOISE_KINDS = (NFET, NFET, NFET, PFET, PFET, NFET, NFET, PFET, PFET)
NOISE_KEYS = ("gm_s", "cgg_f", "sid_a2_hz", "sfl_a2_hz", "ef")
MF_NOISE_KEYS = ("mf_sid_a2_hz", "mf_sfl_a2_hz", "mf_ef")
MIM_KEYS = ("ca_f_um2", "dw_um")

CONDITION_KEYS = ("vds_triode_v", "vsb_v", "fit_vsg_v", "fit_vsd_v", "diode_reverse_v", "gmin_s", "reset_bias_v",
                  "overlap_gate_v", "mr_w_um", "mr_l_um", "mf_i_a", "noise_hz")
DEVICE_KEYS = ("model", "w_min_um", "w_max_um", "l_min_um", "l_max_um")
FET_KEYS = ("vt_v", "cox_f_m2", "mu0_m2_v_s", "theta_1_v", "fit_w_um", "fit_l_um", "fit_rms_pct")
NFET_KEYS = ("vt_vsb_v", "cgd_f_um", "i_off_a")
DIODE_KEYS = ("dark_a_um2", "dark_a_um", "cj_f_um2", "cjsw_f_um", "cj0_f_um2", "cjsw0_f_um")
MISMATCH_ROLES = ("m2", "m3", "nfet")
ROLE_KEYS = ("model", "w_um", "l_um", "vt_v", "avt_v_um")
BIAS_KEYS = ("vsg_v", "vsd_v", "vsb_v", "i_a", "di_dvt_a_v")

def bias_tag(index):
    """Name part of the MR and photodiode devices at the reset bias of that position; the first has none."""
    return f"r{index}_" if index else ""


def sweeps_deck(corner, library, m2_size, mr_size, biases):
    """Every sweep of one corner on one gate sweep, plus the capacitances from one AC point.

    MR and the photodiodes are repeated for each pair of MR reset level and diode reverse bias in biases.
    """
    vdd = corner.vdd
    lines = deck_lines(f"device sweeps at {corner.name}", library, corner.process, corner.temp_c)
    lines += ["vg g 0 0", f"vdd vdd 0 {vdd:g}"]
    sources = []

    # bias pfets at M2's size
    for index, vsd in enumerate((VDS_TRIODE,) + PFET_VSD):
        lines.append(f"vpd{index} pd{index} 0 {vdd - vsd:g}")
        lines.append(fet_line(f"p{index}", f"pd{index}", "g", "vdd", "vdd", PFET, *m2_size))
        sources.append(f"vpd{index}")

    # lower the nfet bulk below the source
    for index, vsb in enumerate(VSB):
        lines.append(f"vnb{index} nb{index} 0 {0.0 - vsb:g}")
        lines.append(f"vnbd{index} nbd{index} 0 {VDS_TRIODE:g}")
        lines.append(fet_line(f"nb{index}", f"nbd{index}", "g", "0", f"nb{index}", NFET, *NFET_SIZE))
        sources.append(f"vnbd{index}")

    # bias nfets at the fit drain voltages
    for index, vds in enumerate(NFET_VDS):
        lines.append(f"vnd{index} nd{index} 0 {vds:g}")
        lines.append(fet_line(f"n{index}", f"nd{index}", "g", "0", "0", NFET, *NFET_SIZE))
        sources.append(f"vnd{index}")

    # sweep gate capacitors into inversion
    for index, vgs in enumerate(COX_GATE):
        lines.append(f"vcp{index} cp{index} 0 dc {vdd - vgs:g} ac 1")
        lines.append(fet_line(f"cp{index}", "vdd", f"cp{index}", "vdd", "vdd", PFET, *COX_SIZE))
        lines.append(f"vcn{index} cn{index} 0 dc {vgs:g} ac 1")
        lines.append(fet_line(f"cn{index}", "0", f"cn{index}", "0", "0", NFET, *COX_SIZE))
        sources += [f"vcp{index}", f"vcn{index}"]

    for position, (reset_v, diode_v) in enumerate(biases):
        tag = bias_tag(position)

        # hold MR off at the reset level
        for index, vg in enumerate(OVERLAP_GATE):
            lines.append(f"vog{tag}{index} og{tag}{index} 0 dc {vg:g} ac 1")
            lines.append(f"vod{tag}{index} od{tag}{index} 0 {reset_v:g}")
            lines.append(f"vos{tag}{index} os{tag}{index} 0 {reset_v:g}")
            lines.append(fet_line(f"ov{tag}{index}", f"od{tag}{index}", f"og{tag}{index}", f"os{tag}{index}", "0", NFET,
                                  *mr_size))
            sources.append(f"vod{tag}{index}")

        # leak MR into a pixel at 0 V
        lines.append(f"vlk{tag} lk{tag} 0 {reset_v:g}")
        lines.append(f"vls{tag} ls{tag} 0 0")
        lines.append(fet_line(f"lk{tag}", f"lk{tag}", "g", f"ls{tag}", "0", NFET, *mr_size))
        sources.append(f"vls{tag}")

        # bias photodiodes at reset and full scale
        for index, (width, length) in enumerate(DIODE_SHAPES):
            for name, bias in ((f"k{tag}{index}", diode_v), (f"z{tag}{index}", 0.0)):
                lines.append(f"v{name} {name} 0 dc {bias:g} ac 1")
                lines.append(f"xd{name} 0 {name} {PREFIX}{DIODE} area={width * length:g} perim={2 * (width + length):g}")
                sources.append(f"v{name}")

    lines += save_lines(sources)
    lines += [f".dc vg 0 {vdd:g} {GATE_STEP:g}", f".ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", ".end"]
    return "\n".join(lines) + "\n"


def conveyor_deck(corner, library, p):
    """The conveyor cut open at MF's gate: each stage biased as in the loop, for currents and small-signal figures.

    X and VREF both sit at vcol. MF is diode-connected at each current of MF_CURRENTS, and the second stage's
    drain follows MF's gate at MF_GATE_CURRENT.
    """
    vdd = corner.vdd
    ibias = p["cv_ibias"] * 1e-6
    unit = (p["cv_bias_w"], p["cv_bias_l"])
    pair = (p["cv_pair_w"], p["cv_pair_l"])
    load = (p["cv_load_w"], p["cv_load_l"])
    drive = (p["cv_drive_w"], p["cv_drive_l"])
    feedback = (p["cv_mf_w"], p["cv_mf_l"])
    standing = (p["cv_std_w"], p["cv_std_l"])
    lines = deck_lines(f"conveyor operating points at {corner.name}", library, corner.process, corner.temp_c)
    lines += [f"vdd vdd 0 {vdd:g} ac 1", f"vref ref 0 {p['vcol']:g}", f"ib vdd nb {ibias:g}"]
    lines.append(fet_line("b", "nb", "nb", "0", "0", NFET, *unit))

    # first-stage half at half the ideal tail current
    lines.append(fet_line("l", "mir", "mir", "vdd", "vdd", PFET, *load))
    lines.append(fet_line("p", "mir", "ref", "tail", "0", NFET, *pair))
    lines.append(f"it tail 0 {ibias * p['cv_tail_n'] / 2:g}")

    # tail units at the pair's source
    lines.append("et td 0 tail 0 1")
    for index in range(int(p["cv_tail_n"])):
        lines.append(f"vt{index} td t{index} 0")
        lines.append(fet_line(f"t{index}", f"t{index}", "nb", "0", "0", NFET, *unit))

    # MF diode-connected from X at each current
    for index, current in enumerate(MF_CURRENTS):
        lines.append(fet_line(f"f{index}", f"g{index}", f"g{index}", "ref", "vdd", PFET, *feedback))
        lines.append(f"if{index} g{index} 0 {current:g}")
    gate = MF_CURRENTS.index(MF_GATE_CURRENT)

    # second stage with its drain at MF's gate
    lines.append(f"eg gc 0 g{gate} 0 1")
    lines.append(fet_line("dd", "dg", "dg", "vdd", "vdd", PFET, *drive))
    lines.append(f"idd dg 0 {ibias * p['cv_sink_n']:g}")
    lines.append(fet_line("d", "gc", "dg", "vdd", "vdd", PFET, *drive))
    for index in range(int(p["cv_sink_n"])):
        lines.append(f"vk{index} gc k{index} 0")
        lines.append(fet_line(f"k{index}", f"k{index}", "nb", "0", "0", NFET, *unit))

    # standing current: leg, diode and sources into X
    lines.append("vg pbias pg 0")
    lines.append(fet_line("g", "pg", "nb", "0", "0", NFET, *unit))
    lines.append(fet_line("m", "pbias", "pbias", "vdd", "vdd", PFET, *standing))
    for index in range(int(p["cv_std_n"])):
        lines.append(f"vs{index} s{index} ref 0")
        lines.append(fet_line(f"s{index}", f"s{index}", "pbias", "vdd", "vdd", PFET, *standing))

    # add a twin of each device for its noise: the same gate and source, its drain held at a copy of the drain node
    # through a sense source, so its own noise current is all that flows there
    places = [(unit, "nb", "nb", "0", "0"), (unit, "tail", "nb", "0", "0"), (pair, "mir", "ref", "td", "0"),
              (load, "mir", "mir", "vdd", "vdd"), (drive, "gc", "dg", "vdd", "vdd"), (unit, "gc", "nb", "0", "0"),
              (unit, "pbias", "nb", "0", "0"), (standing, "pbias", "pbias", "vdd", "vdd"),
              (standing, "ref", "pbias", "vdd", "vdd")]
    twins = [(role, kind, *place) for role, kind, place in zip(NOISE_ROLES, NOISE_KINDS, places)]
    twins += [(f"mf{index}", PFET, feedback, f"g{index}", f"g{index}", "ref", "vdd")
              for index in range(len(MF_CURRENTS))]
    total = "0"
    for role, kind, size, drain, twin_gate, source, bulk in twins:
        lines += [f"ez{role} cz{role} 0 {drain} 0 1", f"vz{role} cz{role} dz{role} 0",
                  fet_line(f"z{role}", f"dz{role}", twin_gate, source, bulk, kind, *size),
                  f"hz{role} nz{role} {total} vz{role} 1"]
        total = f"nz{role}"

    saves = ["v(tail)", "v(mir)", f"v(g{gate})"]
    saves += [probe("p", NFET, "gm"), probe("p", NFET, "gds"), probe("l", PFET, "gds"), probe("d", PFET, "gm"),
              probe("d", PFET, "gds")]
    saves += [probe(f"k{index}", NFET, "gds") for index in range(int(p["cv_sink_n"]))]
    saves += [probe(f"s{index}", PFET, "gds") for index in range(int(p["cv_std_n"]))]
    for index in range(len(MF_CURRENTS)):
        saves += [f"v(g{index})", probe(f"f{index}", PFET, "gm"), probe(f"f{index}", PFET, "gmbs"),
                  probe(f"f{index}", PFET, "gds")]
    saves += [f"i(vt{index})" for index in range(int(p["cv_tail_n"]))]
    saves += [f"i(vk{index})" for index in range(int(p["cv_sink_n"]))]
    saves += [f"i(vs{index})" for index in range(int(p["cv_std_n"]))] + ["i(vg)"]
    saves += [probe(f"z{role}", kind, parameter) for role, kind in zip(NOISE_ROLES, NOISE_KINDS)
              for parameter in ("gm", "cgg")]
    # keep every default vector as well, because a .save list alone drops each device's noise from .noise, and
    # refer the noise to vdd, the one source with an AC value
    lines += [".save all"] + [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [".op", f".noise v({total}) vdd lin 2 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g} 1", ".end"]
    return "\n".join(lines) + "\n"


def twin_noise(raw, kinds, run):
    """Thermal and flicker noise of each twin's drain current, in A^2/Hz, and the flicker's slope against frequency.

    The kit's thermal noise turns negative in deep triode, where ngspice reports nan, so it stops there.
    """
    spectra = plot_of(raw, "noise spectral", run)
    names = {role: f"onoise.m.xz{role}.m{PREFIX}{kind}" for role, kind in kinds.items()}
    data = traces(spectra, [f"{name}.{part}" for name in names.values() for part in ("id", "1overf")], run)
    figures = {}
    for role, name in names.items():
        thermal, low, high = data[f"{name}.id"][0] ** 2, data[f"{name}.1overf"][0] ** 2, data[f"{name}.1overf"][1] ** 2
        if not (thermal > 0 and low > 0 and high > 0):
            raise SizerError(f"run {run}: the noise of {role} is not positive ({thermal:.3g}, {low:.3g}, {high:.3g})")
        figures[role] = (float(thermal), float(low), math.log(low / high) / math.log(NOISE_HZ[1] / NOISE_HZ[0]))
    return figures


def analyse_conveyor(raw, corner, p, run):
    point = plot_of(raw, "operating", run)
    tails, sinks, sources = (range(int(p[name])) for name in ("cv_tail_n", "cv_sink_n", "cv_std_n"))
    gate = MF_CURRENTS.index(MF_GATE_CURRENT)
    names = ["v(tail)", "v(mir)", f"v(g{gate})", probe("p", NFET, "gm"), probe("p", NFET, "gds"),
             probe("l", PFET, "gds"), probe("d", PFET, "gm"), probe("d", PFET, "gds"), "i(vg)"]
    names += [probe(f"k{index}", NFET, "gds") for index in sinks] + [probe(f"s{index}", PFET, "gds") for index in sources]
    names += [f"i(vt{index})" for index in tails] + [f"i(vk{index})" for index in sinks]
    names += [f"i(vs{index})" for index in sources]
    for index in range(len(MF_CURRENTS)):
        names += [f"v(g{index})", probe(f"f{index}", PFET, "gm"), probe(f"f{index}", PFET, "gmbs"),
                  probe(f"f{index}", PFET, "gds")]
    data = {name: float(np.real(value[0])) for name, value in traces(point, names, run).items()}

    entry = {
        "i_tail_a": sum(data[f"i(vt{index})"] for index in tails),
        "i_sink_a": sum(data[f"i(vk{index})"] for index in sinks),
        "i_leg_a": data["i(vg)"],
        "i_std_a": sum(data[f"i(vs{index})"] for index in sources),
        "gm_pair_s": data[probe("p", NFET, "gm")],
        "gds_pair_s": data[probe("p", NFET, "gds")],
        "gds_load_s": data[probe("l", PFET, "gds")],
        "gm_drive_s": data[probe("d", PFET, "gm")],
        "gds_drive_s": data[probe("d", PFET, "gds")],
        "gds_sink_s": sum(data[probe(f"k{index}", NFET, "gds")] for index in sinks),
        "gds_std_s": sum(data[probe(f"s{index}", PFET, "gds")] for index in sources),
        "v_tail_v": data["v(tail)"],
        "v_mirror_v": data["v(mir)"],
        "v_gate_v": data[f"v(g{gate})"],
        "mf_gm_s": [data[probe(f"f{index}", PFET, "gm")] for index in range(len(MF_CURRENTS))],
        "mf_gmb_s": [data[probe(f"f{index}", PFET, "gmbs")] for index in range(len(MF_CURRENTS))],
        "mf_gds_s": [data[probe(f"f{index}", PFET, "gds")] for index in range(len(MF_CURRENTS))],
        "mf_vsg_v": [p["vcol"] - data[f"v(g{index})"] for index in range(len(MF_CURRENTS))],
    }
    # take each role's twin and MF's twin at each current
    kinds = dict(zip(NOISE_ROLES, NOISE_KINDS))
    figures = twin_noise(raw, {**kinds, **{f"mf{index}": PFET for index in range(len(MF_CURRENTS))}}, run)
    small = traces(point, [probe(f"z{role}", kind, parameter) for role, kind in kinds.items()
                           for parameter in ("gm", "cgg")], run)
    entry["noise"] = {role: {"gm_s": abs(float(np.real(small[probe(f"z{role}", kind, "gm")][0]))),
                             "cgg_f": abs(float(np.real(small[probe(f"z{role}", kind, "cgg")][0]))),
                             **dict(zip(("sid_a2_hz", "sfl_a2_hz", "ef"), figures[role]))}
                      for role, kind in kinds.items()}
    for column, key in enumerate(MF_NOISE_KEYS):
        entry[key] = [figures[f"mf{index}"][column] for index in range(len(MF_CURRENTS))]
    for key in CONVEYOR_KEYS:
        if key.startswith(("i_", "g")) and not entry[key] > 0:
            raise SizerError(f"run {run}: conveyor figure {key} = {entry[key]:.4g} is not positive")
    if min(entry["mf_gm_s"]) <= 0:
        raise SizerError(f"run {run}: MF's gm is not positive")
    return entry


def full_scale_bias(vdd, vcol, m2_size, m3_size):
    """Source-drain voltages of M2 and M3 at Vpix = 0 V, splitting Vdd - Vcol as two resistors L / (W Vsg)."""
    drop = vdd - vcol
    m2 = m2_size[1] / (m2_size[0] * vdd)
    m3 = m3_size[1] / (m3_size[0] * vcol)
    vsd3 = drop * m3 / (m2 + m3)
    return drop - vsd3, vsd3


def mismatch_deck(corner, library, m2_size, m3_size, bias):
    """Independent instances of M2, M3 and an nfet under the mismatch section, one drain source each.

    The gate sweep runs with every drain 50 mV from its source, for the thresholds. The operating point
    after it moves M2's and M3's drains to their full-scale bias through sw, with the gate at 0 V, so
    each instance gives its own threshold and its own full-scale current in one run.
    """
    vdd = corner.vdd
    vsd2, vsd3 = bias
    lines = deck_lines(f"threshold mismatch at {corner.name}", library, f"{corner.process}_mm", corner.temp_c)

    # fix the seed so the table is repeatable
    lines.append(f".options seed={AVT_SEED}")
    lines += ["vg g 0 0", f"vdd vdd 0 {vdd:g}", "vsw sw 0 dc 1"]

    # set M2 and M3 drains
    lines += [f"vs3 a 0 {vdd - vsd2:g}",
              f"vm2 vdd m2x {VDS_TRIODE:g}", f"em2 m2x dm2 sw 0 {vsd2 - VDS_TRIODE:g}",
              f"vm3 a m3x {VDS_TRIODE:g}", f"em3 m3x dm3 sw 0 {vsd3 - VDS_TRIODE:g}"]
    for index in range(AVT_SAMPLES):
        lines.append(f"vpd{index} dm2 pd{index} 0")
        lines.append(fet_line(f"p{index}", f"pd{index}", "g", "vdd", "vdd", PFET, *m2_size))
        lines.append(f"vqd{index} dm3 qd{index} 0")
        lines.append(fet_line(f"q{index}", f"qd{index}", "g", "a", "vdd", PFET, *m3_size))
        lines.append(f"vnd{index} nd{index} 0 {VDS_TRIODE:g}")
        lines.append(fet_line(f"n{index}", f"nd{index}", "g", "0", "0", NFET, *NFET_AVT_SIZE))
    lines += save_lines([f"v{kind}d{index}" for kind in "pqn" for index in range(AVT_SAMPLES)])
    lines += [f".dc vg 0 {vdd:g} {GATE_STEP:g} vsw 0 0 1", ".op", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(small, sources, run):
    """Capacitance of each source's load from the imaginary part of its current at the AC point."""
    currents = traces(small, [f"i({source})" for source in sources], run)
    omega = 2 * math.pi * AC_FREQUENCY
    return {source: abs(float(np.imag(currents[f"i({source})"][0]))) / omega for source in sources}


def analyse_sweeps(raw, corner, m2_size, mr_size, run):
    vdd = corner.vdd
    sweep = plot_of(raw, "dc", run)
    small = plot_of(raw, "ac", run)
    dc = traces(sweep, ["v(g)"] + [f"i(vpd{index})" for index in range(len(PFET_VSD) + 1)]
                + [f"i(vnbd{index})" for index in range(len(VSB))] + [f"i(vnd{index})" for index in range(len(NFET_VDS))],
                run)
    capacitance = capacitances(small, [f"vc{kind}{index}" for kind in "pn" for index in range(len(COX_GATE))], run)
    gate = dc["v(g)"]
    cox_area = COX_SIZE[0] * COX_SIZE[1] * 1e-12

    # fit the pfet at the pixel's Vsg and Vsd
    vsg = vdd - gate
    vtp = threshold(vsg, dc["i(vpd0)"], VDS_TRIODE, run)
    cox_p = oxide_capacitance([capacitance[f"vcp{index}"] for index in range(len(COX_GATE))], cox_area, run)
    points = fit_columns(vsg, [dc[f"i(vpd{index + 1})"] for index in range(len(PFET_VSD))], PFET_VSD, vdd - VPIX_MAX, vdd)
    mu_p, theta_p, rms_p = fit_mobility(*points, vtp, *m2_size, cox_p, run)

    # extract nfet threshold against Vsb
    vt_vsb = [threshold(gate, dc[f"i(vnbd{index})"], VDS_TRIODE, run) for index in range(len(VSB))]
    cox_n = oxide_capacitance([capacitance[f"vcn{index}"] for index in range(len(COX_GATE))], cox_area, run)
    points = fit_columns(gate, [dc[f"i(vnd{index})"] for index in range(len(NFET_VDS))], NFET_VDS, *NFET_VGS)
    mu_n, theta_n, rms_n = fit_mobility(*points, vt_vsb[0], *NFET_SIZE, cox_n, run)

    reset = reset_figures(raw, mr_size, 0, run)
    return {
        "process": corner.process,
        "temp_c": corner.temp_c,
        PFET: {"vt_v": vtp, "cox_f_m2": cox_p, "mu0_m2_v_s": mu_p, "theta_1_v": theta_p,
               "fit_w_um": m2_size[0], "fit_l_um": m2_size[1], "fit_rms_pct": rms_p},
        NFET: {"vt_v": vt_vsb[0], "vt_vsb_v": vt_vsb, "cox_f_m2": cox_n, "mu0_m2_v_s": mu_n, "theta_1_v": theta_n,
               "fit_w_um": NFET_SIZE[0], "fit_l_um": NFET_SIZE[1], "fit_rms_pct": rms_n, **reset[NFET]},
        DIODE: reset[DIODE],
    }


def reset_figures(raw, mr_size, position, run):
    """MR's overlap and leak and the photodiode's dark current and capacitance at one bias of the sweeps deck."""
    tag = bias_tag(position)
    dc = traces(plot_of(raw, "dc", run), ["v(g)", f"i(vls{tag})"] + [f"i(vk{tag}{index})" for index in range(len(DIODE_SHAPES))],
                run)
    capacitance = capacitances(plot_of(raw, "ac", run), [f"v{name}{tag}{index}" for name in "kz" for index in range(len(DIODE_SHAPES))]
                               + [f"vod{tag}{index}" for index in range(len(OVERLAP_GATE))], run)

    # read MR's overlap and leak
    overlap = [capacitance[f"vod{tag}{index}"] / mr_size[0] for index in range(len(OVERLAP_GATE))]
    if min(overlap) <= 0:
        raise SizerError(f"run {run}: MR's gate-drain capacitance is not positive")
    if abs(dc["v(g)"][0]) > 1e-9:
        raise SizerError(f"run {run}: the gate sweep does not start at 0 V, so MR's leak is not read off")
    leak = float(dc[f"i(vls{tag})"][0])

    # split diode leakage and capacitance
    area = np.array([width * length for width, length in DIODE_SHAPES])
    perimeter = np.array([2 * (width + length) for width, length in DIODE_SHAPES])
    leakage = np.array([-dc[f"i(vk{tag}{index})"][0] for index in range(len(DIODE_SHAPES))])
    junction = np.array([capacitance[f"vk{tag}{index}"] for index in range(len(DIODE_SHAPES))])
    unbiased = np.array([capacitance[f"vz{tag}{index}"] for index in range(len(DIODE_SHAPES))])

    # Solve with a constant column for the gmin leak, because it does not scale with the diode.
    dark_area, dark_perimeter, _ = np.linalg.solve(np.column_stack([area, perimeter, np.ones(len(area))]), leakage)
    (cj_area, cj_perimeter), *_ = np.linalg.lstsq(np.column_stack([area, perimeter]), junction, rcond=None)
    (cj0_area, cj0_perimeter), *_ = np.linalg.lstsq(np.column_stack([area, perimeter]), unbiased, rcond=None)
    if min(dark_area, dark_perimeter, cj_area, cj_perimeter, cj0_area, cj0_perimeter) <= 0:
        raise SizerError(f"run {run}: diode leakage or capacitance per area or perimeter is not positive")

    return {
        NFET: {"cgd_f_um": overlap, "i_off_a": leak},
        DIODE: {"dark_a_um2": float(dark_area), "dark_a_um": float(dark_perimeter),
                "cj_f_um2": float(cj_area), "cjsw_f_um": float(cj_perimeter),
                "cj0_f_um2": float(cj0_area), "cjsw0_f_um": float(cj0_perimeter)},
    }


def analyse_mismatch(raw, corner, sizes, bias, run):
    sweep = plot_of(raw, "dc", run)
    point = plot_of(raw, "operating", run)
    names = [f"i(v{kind}d{index})" for kind in "pqn" for index in range(AVT_SAMPLES)]
    data = traces(sweep, ["v(g)"] + names, run)
    full = traces(point, [name for name in names if not name.startswith("i(vnd")], run)
    gate = data["v(g)"]
    vdd = corner.vdd
    vsd2, vsd3 = bias
    result = {}
    roles = (
        ("m2", PFET, "p", vdd - gate, (vdd, vsd2, 0.0)),
        ("m3", PFET, "q", vdd - vsd2 - gate, (vdd - vsd2, vsd3, vsd2)),
        ("nfet", NFET, "n", gate, None),
    )
    for role, kind, prefix, vgs, operating in roles:
        width, length = sizes[role]
        spread = np.array([threshold(vgs, data[f"i(v{prefix}d{index})"], VDS_TRIODE, run) for index in range(AVT_SAMPLES)])
        entry = {"model": f"{PREFIX}{kind}", "w_um": width, "l_um": length, "vt_v": float(np.mean(spread)),
                 "avt_v_um": float(np.std(spread, ddof=1) * math.sqrt(width * length))}
        if operating is not None:
            # regress current on threshold
            current = np.abs([float(full[f"i(v{prefix}d{index})"][0]) for index in range(AVT_SAMPLES)])
            slope, _ = np.polyfit(spread, current, 1)
            vsg, vsd, vsb = operating
            entry.update({"vsg_v": vsg, "vsd_v": vsd, "vsb_v": vsb, "i_a": float(np.mean(current)),
                          "di_dvt_a_v": float(slope)})
        result[role] = entry
    return result


# table assembly

def extract(corners="all", output=TABLE, work=Path("build/devices"), params=PARAMS, jobs=2):
    """Run every sweep of the corners named and write the device table."""
    output, selected, reference, vdd, library = extraction(corners, output, jobs)
    values = read_params(params, required=PIXEL_PARAMS + CONVEYOR_PARAMS)
    reset = values["vreset"]
    sizes = {"m2": (values["m2_w"], values["m2_l"]), "m3": (values["m3_w"], values["m3_l"]), "nfet": NFET_AVT_SIZE}
    mr_size = (values["mr_w"], values["mr_l"])
    bias = full_scale_bias(vdd, values["vcol"], sizes["m2"], sizes["m3"])
    work = Path(work).resolve()

    # read model limits, narrowest over sections
    limits = narrowest_limits(library, {corner.process for corner in selected} | {"tt_mm"})

    def sweeps(corner):
        raw = run(sweeps_deck(corner, library, sizes["m2"], mr_size, ((reset, reset),)), work / corner.name, "sweeps")
        entry = analyse_sweeps(raw, corner, sizes["m2"], mr_size, f"{corner.name}/sweeps")
        raw = run(conveyor_deck(corner, library, values), work / corner.name, "conveyor")
        entry["conveyor"] = analyse_conveyor(raw, corner, values, f"{corner.name}/conveyor")
        entry["mim"] = mim_model(library, corner.cap)
        return entry

    def mismatch():
        raw = run(mismatch_deck(reference, library, sizes["m2"], sizes["m3"], bias), work / reference.name, "mismatch")
        return analyse_mismatch(raw, reference, sizes, bias, f"{reference.name}/mismatch")

    # start the longest run first
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        spread = pool.submit(mismatch)
        tables = {corner.name: pool.submit(sweeps, corner) for corner in selected}
        first_failure([spread, *tables.values()], "device extraction")

    table = {
        "generator": GENERATOR,
        "command": COMMAND,
        "library": spice.KIT_LIBRARY,
        "conditions": {
            "vds_triode_v": VDS_TRIODE,
            "vsb_v": list(VSB),
            "fit_vsg_v": [round(vdd - VPIX_MAX, 6), vdd],
            "fit_vsd_v": [PFET_VSD[0], PFET_VSD[-1]],
            "diode_reverse_v": reset,
            "gmin_s": GMIN,
            "reset_bias_v": reset,
            "overlap_gate_v": list(OVERLAP_GATE),
            "mr_w_um": mr_size[0],
            "mr_l_um": mr_size[1],
            "mf_i_a": list(MF_CURRENTS),
            "noise_hz": list(NOISE_HZ),
            "pixel": {name: values[name] for name in PIXEL_PARAMS},
            "conveyor": {name: values[name] for name in CONVEYOR_PARAMS},
        },
        "devices": {kind: {"model": f"{PREFIX}{kind}", **limits[kind]} for kind in (PFET, NFET)},
        "mismatch": {"section": f"{reference.process}_mm", "seed": AVT_SEED, "samples": AVT_SAMPLES, **spread.result()},
        "corners": {name: future.result() for name, future in tables.items()},
    }
    table = rounded(table)
    check(table, output)

    # write through a temporary file
    write_through(json.dumps(table, indent=2) + "\n", output)
    return table


# loader

def check(table, source):
    """Check a device table against the schema and raise SizerError naming the first bad field."""
    for key in ("generator", "command", "library"):
        if not isinstance(field(table, key, "", source), str):
            raise SizerError(f"{source}: field {key} is not text")

    conditions = field(table, "conditions", "", source)
    for key in CONDITION_KEYS:
        value = field(conditions, key, "conditions", source)
        if isinstance(value, list):
            for index, item in enumerate(value):
                number(item, f"conditions.{key}[{index}]", source)
        else:
            number(value, f"conditions.{key}", source)

    for group, keys in (("pixel", PIXEL_PARAMS), ("conveyor", CONVEYOR_PARAMS)):
        sizes = field(conditions, group, "conditions", source)
        for key in keys:
            number(field(sizes, key, f"conditions.{group}", source), f"conditions.{group}.{key}", source)

    devices = field(table, "devices", "", source)
    for kind in (PFET, NFET):
        check_entry(field(devices, kind, "devices", source), DEVICE_KEYS, f"devices.{kind}", source)

    mismatch = field(table, "mismatch", "", source)
    if not isinstance(field(mismatch, "section", "mismatch", source), str):
        raise SizerError(f"{source}: field mismatch.section is not text")
    for key in ("seed", "samples"):
        number(field(mismatch, key, "mismatch", source), f"mismatch.{key}", source, int)
    for role in MISMATCH_ROLES:
        keys = ROLE_KEYS + (BIAS_KEYS if role != "nfet" else ())
        check_entry(field(mismatch, role, "mismatch", source), keys, f"mismatch.{role}", source)

    corners = field(table, "corners", "", source)
    if not isinstance(corners, dict) or not corners:
        raise SizerError(f"{source}: field corners holds no corner")
    # check lists against their conditions
    lengths = {"vt_vsb_v": "vsb_v", "cgd_f_um": "overlap_gate_v"}
    for name, entry in corners.items():
        prefix = f"corners.{name}"
        if not isinstance(field(entry, "process", prefix, source), str):
            raise SizerError(f"{source}: field {prefix}.process is not text")
        number(field(entry, "temp_c", prefix, source), f"{prefix}.temp_c", source)
        for kind, keys in ((PFET, FET_KEYS), (NFET, FET_KEYS + NFET_KEYS), (DIODE, DIODE_KEYS)):
            device_entry = field(entry, kind, prefix, source)
            for key in keys:
                value = field(device_entry, key, f"{prefix}.{kind}", source)
                if key in lengths:
                    points = conditions[lengths[key]]
                    if not isinstance(value, list) or not isinstance(points, list) or len(value) != len(points):
                        raise SizerError(f"{source}: field {prefix}.{kind}.{key} needs one value for each "
                                         f"conditions.{lengths[key]}")
                    for index, item in enumerate(value):
                        number(item, f"{prefix}.{kind}.{key}[{index}]", source)
                else:
                    number(value, f"{prefix}.{kind}.{key}", source)
        conveyor = field(entry, "conveyor", prefix, source)
        check_entry(conveyor, CONVEYOR_KEYS, f"{prefix}.conveyor", source)
        noise = field(conveyor, "noise", f"{prefix}.conveyor", source)
        for role in NOISE_ROLES:
            check_entry(field(noise, role, f"{prefix}.conveyor.noise", source), NOISE_KEYS,
                        f"{prefix}.conveyor.noise.{role}", source)
        for key in MF_KEYS + MF_NOISE_KEYS:
            value = field(conveyor, key, f"{prefix}.conveyor", source)
            if not isinstance(value, list) or len(value) != len(conditions["mf_i_a"]):
                raise SizerError(f"{source}: field {prefix}.conveyor.{key} needs one value for each conditions.mf_i_a")
            for index, item in enumerate(value):
                number(item, f"{prefix}.conveyor.{key}[{index}]", source)
        mim = field(entry, "mim", prefix, source)
        if not isinstance(field(mim, "cap", f"{prefix}.mim", source), str):
            raise SizerError(f"{source}: field {prefix}.mim.cap is not text")
        check_entry(mim, MIM_KEYS, f"{prefix}.mim", source)
    return table


def load(path):
    """Read and check a device table."""
    path = Path(path)
    return check(read_json(path, "device table", "pixel-sizer extract"), path)


def device(table, corner_name, kind):
    """The entry of one device at one corner."""
    if kind not in KINDS:
        raise SizerError(f"unknown device {kind}; the table holds {', '.join(KINDS)}")
    corners = table["corners"]
    if corner_name not in corners:
        raise SizerError(f"unknown corner {corner_name}; the device table holds {', '.join(corners)}")
    return corners[corner_name][kind]
