"""Predicted figures at each corner"""
import csv
import io
import math
import os
from functools import partial
from pathlib import Path

import numpy as np

from . import SizerError, conveyor, devices, lookup, noise, pixel, stages as stage_models
from .arguments import output_folder
from .corners import select
from .devices import DIODE, NFET, PFET
from .params import DIGEST_NOTE, LAYOUT, PARAMS, design_digest, read_layout, read_params

PREDICTED = Path("design/predicted.csv")
PARAMS_NEEDED = ("vdd", "vreset", "vcol", "mr_w", "mr_l", "m2_w", "m2_l", "m3_w", "m3_l", "d1_area", "d1_perim",
                 "cv_cc_w", "cv_cc_l", "cv_cc_n") + devices.CONVEYOR_PARAMS
LAYOUT_NEEDED = ("c_rst_wire", "c_cc_wire_unit")
INTEGRATION_TIME_S = 33e-3
NOISE_C_COL = 1e-12
NOISE_STEP_V = 0.01
WINDOW_POINTS = 41
STEP_LOADS = (("10f", 10e-15), ("1p", 1e-12))
NOTES = (
    "fpn_pct counts threshold mismatch of M2 and M3 only, the one mismatch the kit models for these devices",
    "range_v and reset_loss_mv include the RST wire of the tile (c_rst_wire); the schematic pixel has none",
    "dark_reset_v is the diode's dark signal from the reset level and dark_fs_v MR's leak into a pixel at 0 V, "
    "both over the integration time",
    "iq_ua, rcol_ohm and rin_ratio come from the conveyor's stages biased apart in the device table, with MF at "
    "the pixel current at the reset level plus the standing current",
    "i_fs_ua, gpix_ua_v and linearity_pct hold the column line at vcol plus the pixel current times r_col",
    "vn_in_mv and vn_reset_mv are M2 and M3 by eqs. (14) to (17) and the conveyor's own noise: MF with the second "
    "stage and the sinks on its gate, the op-amp's pair and load, the standing current's sources, leg and diode "
    "into X, and the bias diode on both paths in one sum, each device's thermal and flicker noise, gm and gate "
    "capacitance from the device table at its own bias, carried to Z over 10 Hz to 10 MHz with 1 pF on X, over "
    "|G_pix| from a 10 mV step, plus kT/C of cpix_ff; MR's own noise is left out, because kT/C counts it",
    "dr_db is range_v less dark_reset_v and dark_fs_v over kT/C, the dark current's shot noise and the readout "
    "noise at the reset level, all over the integration time; 0 dB once the dark signal fills the range",
    "overshoot_*_pct take the op-amp as gm_pair/Cc with its Miller zero, and X loaded by MF's source, the "
    "selected pixel and ccol; Cc is the kit's MIM model at the corner's capacitor corner plus the wiring "
    "across it in the conveyor's layout (c_cc_wire_unit for each MIM unit)",
    "settle_us is the same loop, small-signal at the full-scale current with the pixel at 0 V loading X and "
    "1 pF on it, stepped from the reset-level current to full scale without slewing, to 0.5 % of the full-scale "
    "current",
    "column_fpn takes the op-amp's input offset from Avt of the pair and of the mirror load at their own sizes "
    "(held at the mismatch grid's edge beyond it), the load's share carried to the input by gm_load/gm_pair from "
    "the look-up table, times the full-scale current's relative slope against the column voltage, and adds the "
    "pixel's own mismatch (fpn_pct) as an independent part",
)
SETTLE_LOAD = 1e-12
SETTLE_BAND = 0.005


def pfet_beta(device, w_um, l_um, vov):
    return pixel.beta(device["mu0_m2_v_s"], device["theta_1_v"], device["cox_f_m2"], w_um, l_um, vov)


def full_scale_current(p, device, vpix, vcol=None):
    """Pixel current with M3's drop, for one or more Vpix, with the column line at vcol unless given."""
    vtp = device["vt_v"]
    vpix = np.atleast_1d(np.asarray(vpix, dtype=float))
    columns = np.broadcast_to(np.asarray(p["vcol"] if vcol is None else vcol, dtype=float), vpix.shape)
    currents = []
    for value, column in zip(vpix, columns):
        beta2 = pfet_beta(device, p["m2_w"], p["m2_l"], p["vdd"] - value - vtp)
        beta3 = pfet_beta(device, p["m3_w"], p["m3_l"], column - vtp)
        currents.append(pixel.transfer_exact(value, p["vdd"], column, vtp, beta2, beta3))
    return np.asarray(currents, dtype=float).ravel()


def loop_gain(stages):
    return conveyor.open_loop_gain(stages["gm_pair_s"], stages["gds_pair_s"], stages["gds_load_s"],
                                   stages["gm_drive_s"], stages["gds_drive_s"], stages["gds_sink_s"])


def mf_conductances(stages, currents, i_pix):
    """MF's gm and the rest of X's conductance (MF's body and output, the standing source) at one pixel current."""
    i_f = i_pix + stages["i_std_a"]
    gm_f = conveyor.at_current(i_f, currents, stages["mf_gm_s"])
    g_x = (conveyor.at_current(i_f, currents, stages["mf_gmb_s"]) + conveyor.at_current(i_f, currents, stages["mf_gds_s"])
           + stages["gds_std_s"])
    return gm_f, g_x


def input_resistance_at(stages, currents, i_pix):
    """r_col at one pixel current, the loop closed around MF."""
    gm_f, g_x = mf_conductances(stages, currents, i_pix)
    return conveyor.input_resistance(gm_f, loop_gain(stages), g_x)


def column_current(p, device, stages, currents, vpix):
    """Pixel current read through the conveyor, the column line raised by the current times r_col."""
    return full_scale_current(p, device, vpix, vcol=column_voltage(p, device, stages, currents, vpix))


def column_voltage(p, device, stages, currents, vpix):
    """X at each Vpix: vcol plus the pixel current times r_col at that current."""
    drops = [value * input_resistance_at(stages, currents, value) for value in full_scale_current(p, device, vpix)]
    return p["vcol"] + np.asarray(drops)


def pixel_conductance(p, device, vpix):
    """Conductance of the selected pixel seen from the column line, from the exact transfer."""
    delta = 1e-3
    higher, lower = (full_scale_current(p, device, vpix, vcol=p["vcol"] + sign * delta)[0] for sign in (1.0, -1.0))
    return (lower - higher) / (2.0 * delta)


def pixel_capacitance(p, pfet, diode, unbiased=False):
    """Photodiode junction plus M2's gate, at the reset level or with the diode at 0 V."""
    area, perimeter = ("cj0_f_um2", "cjsw0_f_um") if unbiased else ("cj_f_um2", "cjsw_f_um")
    gate = pfet["cox_f_m2"] * p["m2_w"] * p["m2_l"] * 1e-12
    return diode[area] * p["d1_area"] + diode[perimeter] * p["d1_perim"] + gate


def mismatch_ratio(table, role):
    entry = table["mismatch"][role]
    return pixel.sensitivity_ratio(entry["i_a"], entry["di_dvt_a_v"], entry["vsg_v"], entry["vt_v"], entry["vsd_v"])


def mr_leak(p, table, nfet):
    """MR's leak from the reset level into a pixel at 0 V, scaled from the size the table was taken at."""
    conditions = table["conditions"]
    return nfet["i_off_a"] * (p["mr_w"] / p["mr_l"]) / (conditions["mr_w_um"] / conditions["mr_l_um"])


def conveyor_figures(p, stages, currents, mim, pfet, i_reset, loads=STEP_LOADS):
    """Quiescent current, loop gain and the input-resistance ratio at the reset level.

    stages holds the conveyor's stages as a device table's conveyor entry does, with MF at each of currents.
    """
    iq = p["cv_ibias"] * 1e-6 + stages["i_tail_a"] + stages["i_sink_a"] + stages["i_leg_a"] + stages["i_std_a"]
    a0 = loop_gain(stages)

    # load X with MF's body and output conductance and the standing source
    gm_f, g_x = mf_conductances(stages, currents, i_reset)
    r_col = conveyor.input_resistance(gm_f, a0, g_x)

    # step 5 % of the least current into X at each column load
    cc = miller_capacitance(p, mim)
    g_pixel = pixel_conductance(p, pfet, p["vreset"])
    g_source = gm_f + g_x - stages["gds_std_s"]
    overshoots = {}
    for label, c_col in loads:
        response = conveyor.step_response(gm_f, g_source, g_pixel + stages["gds_std_s"], c_col, stages["gm_pair_s"],
                                          stages["gm_drive_s"], cc)
        overshoots[f"overshoot_{label}_pct"] = conveyor.overshoot(*response)

    # take M3's drop from the exact transfer at the reset level
    vtp = pfet["vt_v"]
    vreset = p["vreset"]
    beta2 = pfet_beta(pfet, p["m2_w"], p["m2_l"], p["vdd"] - vreset - vtp)
    beta3 = pfet_beta(pfet, p["m3_w"], p["m3_l"], p["vcol"] - vtp)
    vsd2 = float(pixel.vsd2_exact(vreset, p["vdd"], p["vcol"], vtp, beta2, beta3))
    r_on3 = (p["vdd"] - p["vcol"] - vsd2) / i_reset
    return {
        "iq_ua": iq * 1e6,
        "i_std_ua": stages["i_std_a"] * 1e6,
        "a0_db": 20.0 * np.log10(a0),
        "gm_f_us": gm_f * 1e6,
        "rcol_ohm": r_col,
        "ron3_kohm": r_on3 * 1e-3,
        "rin_ratio": r_col / r_on3,
        "cc_pf": cc * 1e12,
        "g_pixel_us": g_pixel * 1e6,
        **overshoots,
    }


def settling_figure(p, stages, currents, mim, pfet, i_reset, i_fs):
    """Time in us for the pixel current to stay within 0.5 % of full scale after the select moves from a pixel
    at the reset level to one at 0 V, with 1 pF on X."""
    if not i_fs > i_reset > 0.0:
        raise SizerError(f"the full-scale current {i_fs * 1e6:.3f} uA must exceed the reset-level current "
                         f"{i_reset * 1e6:.3f} uA, which must be positive")

    # linearize MF and the pixel at the final current
    gm_f, g_x = mf_conductances(stages, currents, i_fs)
    g_source = gm_f + g_x - stages["gds_std_s"]
    g_pixel = pixel_conductance(p, pfet, 0.0)
    response = conveyor.step_response(gm_f, g_source, g_pixel + stages["gds_std_s"], SETTLE_LOAD,
                                      stages["gm_pair_s"], stages["gm_drive_s"], miller_capacitance(p, mim))

    # take the band of the final current as a fraction of the step
    band = SETTLE_BAND * i_fs / (i_fs - i_reset)
    return conveyor.settling_time(*response, band) * 1e6


def miller_capacitance(p, mim):
    """The MIM units at one capacitor corner plus the layout's wiring across them."""
    units = conveyor.mim_capacitance(p["cv_cc_w"], p["cv_cc_l"], p["cv_cc_n"], mim["ca_f_um2"], mim["dw_um"])
    return units + p["c_cc_wire_unit"] * p["cv_cc_n"] * 1e-15


def check_sizes(p, table, params_path=None, devices_path=None):
    """Stop when the device table was extracted at other sizes or biases than p holds."""
    stale = []
    for group, names in (("pixel", devices.PIXEL_PARAMS), ("conveyor", devices.CONVEYOR_PARAMS)):
        recorded = table["conditions"][group]
        stale += [f"{name} {recorded[name]:g} against {p[name]:g}" for name in names
                  if abs(recorded[name] - p[name]) > 1e-9 * max(1.0, abs(p[name]))]
    if stale:
        raise SizerError(f"the device table was extracted at other sizes or biases ({', '.join(stale)}); "
                         + refresh(params_path, devices_path))


def refresh(params_path=None, devices_path=None):
    """What to run for a device table at the parameter file's sizes."""
    params_path = Path(params_path or PARAMS)
    devices_path = Path(devices_path or devices.TABLE)
    committed = devices_path.resolve() == devices.TABLE.resolve()
    if params_path.resolve() == PARAMS.resolve() and committed:
        return "run make devices"

    # keep a candidate's table beside its parameter file, because make devices and the tests own the committed one
    if committed:
        devices_path = params_path.parent / devices.TABLE.name
    return (f"run pixel-sizer extract --params {params_path} --output {devices_path} and predict with "
            f"--devices {devices_path}")


def constant_column(p):
    """Column line held at vcol, whatever the pixel current."""
    return lambda vpix: np.full(np.shape(np.atleast_1d(vpix)), p["vcol"], dtype=float)


def pixel_figures(p, pfet, nfet, diode, conditions, m2, m3, temp_c, i_leak, column=None):
    """The pixel's figures at one corner from one set of device entries.

    m2 and m3 hold each device's Avt and its threshold-sensitivity ratio. column gives the column
    line's voltage at each Vpix, vcol unless given.
    """
    temp_k = temp_c + 273.15
    vdd, vreset, vcol = p["vdd"], p["vreset"], p["vcol"]
    vtp = pfet["vt_v"]
    column = column or constant_column(p)

    # sweep the linearity window
    window = np.linspace(vreset, vreset / 2.0, WINDOW_POINTS)
    current = full_scale_current(p, pfet, window, vcol=column(window))
    i_fs = float(full_scale_current(p, pfet, 0.0, vcol=column(0.0))[0])
    slope, offset = np.polyfit(window, current, 1)
    linearity = float(np.max(np.abs(current - (slope * window + offset))) / i_fs * 100.0)

    # take G_pix mid-window, at the column voltage there
    middle = 0.75 * vreset
    beta2 = pfet_beta(pfet, p["m2_w"], p["m2_l"], vdd - middle - vtp)
    gpix = pixel.gpix(beta2, vdd, float(column(middle)[0]))

    # add up the pixel capacitance
    cpix = pixel_capacitance(p, pfet, diode)
    cpix_fs = pixel_capacitance(p, pfet, diode, unbiased=True)

    # take VtN at MR's own Vsb
    vtn = float(np.interp(vreset, conditions["vsb_v"], nfet["vt_vsb_v"]))
    loss = pixel.reset_loss(cpix, vdd, vreset, vtn, nfet["cox_f_m2"], p["mr_w"], p["mr_l"],
                            conditions["overlap_gate_v"], nfet["cgd_f_um"], p["c_rst_wire"] * 1e-15)
    integration_range = vreset - loss.total_v

    # add dark current
    i_dark = noise.dark_current(p["d1_area"], p["d1_perim"], diode["dark_a_um2"], diode["dark_a_um"])

    # predict FPN from threshold mismatch
    fpn = pixel.fpn_prediction(
        pfet_beta(pfet, p["m2_w"], p["m2_l"], vdd - vtp), vdd, vcol, vtp, p["m2_w"], p["m2_l"], m2["avt_v_um"],
        beta3=pfet_beta(pfet, p["m3_w"], p["m3_l"], vcol - vtp), w3_um=p["m3_w"], l3_um=p["m3_l"],
        avt3_v_um=m3["avt_v_um"], ratio2=m2["ratio"], ratio3=m3["ratio"],
    )

    return {
        "vtp_v": vtp,
        "reset_margin_v": pixel.reset_margin(vreset, vdd, vtp),
        "i_fs_ua": i_fs * 1e6,
        "i_reset_ua": float(current[0]) * 1e6,
        "gpix_ua_v": gpix * 1e6,
        "linearity_pct": linearity,
        "cpix_ff": cpix * 1e15,
        "cpix_fs_ff": cpix_fs * 1e15,
        "loss_channel_mv": loss.channel_v * 1e3,
        "loss_overlap_mv": loss.overlap_v * 1e3,
        "loss_wire_mv": loss.wire_v * 1e3,
        "reset_loss_mv": loss.total_v * 1e3,
        "range_v": integration_range,
        "conversion_gain_pa": pixel.conversion_gain(beta2, vdd, vcol, cpix) * 1e12,
        "conversion_gain_uv": pixel.conversion_gain_v(cpix) * 1e6,
        "saturation_charge_ke": pixel.saturation_charge(integration_range, cpix) * 1e-3,
        "fpn_pct": fpn.pct,
        "i_dark_fa": i_dark * 1e15,
        "dark_reset_v": noise.dark_signal_v(i_dark, INTEGRATION_TIME_S, cpix),
        "t_sat_ms": noise.saturation_time_s(integration_range, cpix, i_dark) * 1e3,
        "i_mr_leak_pa": i_leak * 1e12,
        "dark_fs_v": noise.dark_signal_v(i_leak, INTEGRATION_TIME_S, cpix_fs),
        "t_int_bound_s": noise.integration_time_bound(cpix, temp_k, i_dark),
    }


def corner_figures(p, table, corner, lookup_table):
    pfet = devices.device(table, corner.name, PFET)
    nfet = devices.device(table, corner.name, NFET)
    diode = devices.device(table, corner.name, DIODE)
    conditions = table["conditions"]
    stages = table["corners"][corner.name]["conveyor"]
    currents = conditions["mf_i_a"]

    # read the pixel through the conveyor
    roles = {role: {"avt_v_um": table["mismatch"][role]["avt_v_um"], "ratio": mismatch_ratio(table, role)}
             for role in ("m2", "m3")}
    figures = pixel_figures(p, pfet, nfet, diode, conditions, roles["m2"], roles["m3"], corner.temp_c,
                            mr_leak(p, table, nfet),
                            column=lambda vpix: column_voltage(p, pfet, stages, currents, vpix))
    mim = table["corners"][corner.name]["mim"]
    i_reset, i_fs = figures["i_reset_ua"] * 1e-6, figures["i_fs_ua"] * 1e-6
    convey = conveyor_figures(p, stages, currents, mim, pfet, i_reset)
    conveyor_noise = partial(conveyor_noise_a2, p, stages, conditions, convey["cc_pf"] * 1e-12)
    return {"corner": corner.name, **figures, **convey,
            "settle_us": settling_figure(p, stages, currents, mim, pfet, i_reset, i_fs),
            "column_fpn": column_fpn(p, pfet, lookup_table, corner.name, figures["fpn_pct"]),
            **noise_figures(p, pfet, stages, currents, conveyor_noise, figures, corner.temp_c)}


def predict(params=None, table=None, corners="all", layout=LAYOUT, lookup_table=None, params_path=None,
            devices_path=None):
    """One row of predicted figures for each corner, with the wiring from the layout file unless params holds it.

    The column FPN takes the op-amp's pair and load from the look-up table (data/lookup.json unless given).
    params_path and devices_path name the files behind params and table in the message of a stale table.
    """
    p = params if params is not None else read_params(required=PARAMS_NEEDED)
    if any(name not in p for name in LAYOUT_NEEDED):
        p = {**read_layout(layout, required=LAYOUT_NEEDED), **p}
    missing = [name for name in PARAMS_NEEDED + LAYOUT_NEEDED if name not in p]
    if missing:
        raise SizerError(f"parameters lack {', '.join(missing)}")
    table = table if table is not None else devices.load(devices.TABLE)
    check_sizes(p, table, params_path, devices_path)
    lookup_table = lookup_table if lookup_table is not None else lookup.load(lookup.TABLE)
    return [corner_figures(p, table, corner, lookup_table) for corner in select(corners)]


def write_csv(rows, path=PREDICTED, command="pixel-sizer predict", params_path=PARAMS):
    """Write the predictions with a line naming the digest of the parameter file they were made from."""
    if not rows:
        raise SizerError("no corner to predict")
    path = Path(path)
    output_folder(path)
    text = io.StringIO()
    text.write(f"# generated by {command} (pixel_sizer.predict); do not edit\n")
    text.write(f"# {DIGEST_NOTE} {design_digest(params_path)}, of the sizes and biases of {params_path}\n")
    for note in NOTES:
        text.write(f"# {note}\n")
    writer = csv.DictWriter(text, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    partial = path.with_suffix(".partial")
    partial.write_text(text.getvalue())
    os.replace(partial, path)


def input_stage(p, table, corner):
    """The pair's and the load's operating points from the look-up table at one corner."""
    unit = (p["cv_bias_w"], p["cv_bias_l"])
    *_, pair, load = stage_models.first_stage(table, corner, p["vdd"], p["vcol"], p["cv_ibias"] * 1e-6, unit,
                                              int(p["cv_tail_n"]), (p["cv_pair_w"], p["cv_pair_l"]),
                                              (p["cv_load_w"], p["cv_load_l"]))
    return pair, load


def input_offset(p, table, corner):
    """Sigma in V of the op-amp's input offset from Avt of the pair and of the mirror load at their own sizes."""
    pair, load = input_stage(p, table, corner)
    pair_avt = lookup.avt(table, NFET, p["cv_pair_w"], p["cv_pair_l"])
    load_avt = lookup.avt(table, PFET, p["cv_load_w"], p["cv_load_l"])
    return conveyor.input_offset_sigma(pair_avt, p["cv_pair_w"], p["cv_pair_l"], load_avt, p["cv_load_w"],
                                       p["cv_load_l"], pair["gm"], load["gm"])


def offset_slope(p, pfet):
    """The full-scale current's relative slope against the column voltage, per V, from the exact transfer."""
    return pixel_conductance(p, pfet, 0.0) / float(full_scale_current(p, pfet, 0.0)[0])


def column_fpn(p, pfet, table, corner, pixel_fpn_pct, slope=None):
    """Sigma over mean of one pixel's full-scale current read through its own conveyor: the conveyor's input
    offset and the pixel's own mismatch (its FPN in %), independent, together.

    The offset moves X, so the pixel's current moves by its slope against the column voltage.
    """
    slope = offset_slope(p, pfet) if slope is None else slope
    return math.hypot(input_offset(p, table, corner) * slope, pixel_fpn_pct / 100.0)


def conveyor_noise_a2(p, stages, conditions, cc, i_pix, g_pixel):
    """The conveyor's own noise at Z over 10 Hz to 10 MHz in A^2, with the pixel at one current and conductance.

    Each device's drain current noise (thermal and flicker), gm and gate capacitance come from the device table
    at its own bias, one device of each role.
    """
    tails, sinks, sources = (int(p[name]) for name in ("cv_tail_n", "cv_sink_n", "cv_std_n"))
    currents, reference = conditions["mf_i_a"], conditions["noise_hz"][0]
    roles = stages["noise"]

    # take the loop at this pixel current
    gm_f, g_x = mf_conductances(stages, currents, i_pix)
    r_col = input_resistance_at(stages, currents, i_pix)
    bandwidth = stages["gm_pair_s"] / (2.0 * math.pi * cc)
    frequency, channel, into_x, opamp_input = noise.conveyor_transfers(gm_f, r_col, NOISE_C_COL, bandwidth,
                                                                       g_pixel=g_pixel, g_x=g_x)
    s = 2j * math.pi * frequency

    def spectrum(thermal, flicker, slope):
        return thermal + flicker * (reference / frequency) ** slope

    def own(role):
        return spectrum(*(roles[role][key] for key in ("sid_a2_hz", "sfl_a2_hz", "ef")))

    # add the op-amp's pair and load halves at its input
    total = noise.band_power(frequency, 2.0 * (own("pair") + own("load")) / stages["gm_pair_s"] ** 2, opamp_input)

    # add MF's channel, with the second stage and the sinks on its gate through 1/gm of the drive
    i_f = i_pix + stages["i_std_a"]
    mf = spectrum(*(conveyor.at_current(i_f, currents, stages[key]) for key in devices.MF_NOISE_KEYS))
    gate = (own("drive") + sinks * own("sink")) * (gm_f / stages["gm_drive_s"]) ** 2
    total += noise.band_power(frequency, mf + gate, channel)

    # add the standing sources, and the leg and diode through the mirror and PBIAS's gate capacitance
    pbias = roles["diode"]["cgg_f"] + sources * roles["source"]["cgg_f"]
    mirror = sources * roles["source"]["gm_s"] / (roles["diode"]["gm_s"] + s * pbias)
    total += noise.band_power(frequency, sources * own("source") + np.abs(mirror) ** 2 * (own("diode") + own("leg")),
                              into_x)

    # add the bias diode, whose noise reaches MF's gate through the sinks and X through the leg, in one sum
    gates = sum(units * roles[role]["cgg_f"] for role, units in (("bias", 1), ("tail", tails), ("sink", sinks),
                                                                   ("leg", 1)))
    paths = (sinks * roles["sink"]["gm_s"] * gm_f / stages["gm_drive_s"] * channel
             + roles["leg"]["gm_s"] * mirror * into_x) / (roles["bias"]["gm_s"] + s * gates)
    return total + noise.band_power(frequency, own("bias"), paths)


def readout_noise_a2(p, pfet, stages, currents, conveyor_noise, vpix, temp_k):
    """Noise at Z over 10 Hz to 10 MHz in A^2 and |G_pix| in A/V, with the pixel at one Vpix."""
    vdd, vtp = p["vdd"], pfet["vt_v"]

    # take |G_pix| from a step of 10 mV, as the testbench does
    low, high = column_current(p, pfet, stages, currents, [vpix, vpix + NOISE_STEP_V])
    gpix = abs(low - high) / NOISE_STEP_V
    r_col = input_resistance_at(stages, currents, low)

    # add M2 and M3, eqs. (14) to (17)
    column = float(column_voltage(p, pfet, stages, currents, [vpix])[0])
    beta2 = pfet_beta(pfet, p["m2_w"], p["m2_l"], vdd - vpix - vtp)
    beta3 = pfet_beta(pfet, p["m3_w"], p["m3_l"], column - vtp)
    vsd2 = float(pixel.vsd2_exact(vpix, vdd, column, vtp, beta2, beta3))
    gds2 = noise.gds2(beta2, vdd, vpix, vtp, vdd - vsd2)
    gds3 = noise.gds3(beta3, column, vtp)
    readout = (noise.m2_noise_a2(gds2, gds3, r_col, NOISE_C_COL, temp_k)
               + noise.m3_noise_a2(gds2, gds3, r_col, NOISE_C_COL, temp_k))

    # add the conveyor's own noise at Z
    return readout + conveyor_noise(low, pixel_conductance(p, pfet, vpix)), gpix


def noise_figures(p, pfet, stages, currents, conveyor_noise, figures, temp_c):
    """Input-referred noise at full scale and at the reset level, and the dynamic range."""
    temp_k = temp_c + 273.15
    cpix = figures["cpix_ff"] * 1e-15
    result = {}
    for label, vpix in (("fs", 0.0), ("reset", p["vreset"])):
        readout, gpix = readout_noise_a2(p, pfet, stages, currents, conveyor_noise, vpix, temp_k)
        result[f"zn_{label}_na"] = math.sqrt(readout) * 1e9
        result[f"gpix_{label}_ua_v"] = gpix * 1e6
        result[f"vn_{label}_mv"] = noise.input_referred_noise_v(readout, gpix, cpix, temp_k) * 1e3
    readout_reset = result["zn_reset_na"] * 1e-9 / (result["gpix_reset_ua_v"] * 1e-6)
    result["ktc_mv"] = math.sqrt(noise.reset_noise_v2(cpix, temp_k)) * 1e3
    result["vn_in_mv"] = result.pop("vn_fs_mv")
    result["dr_db"] = noise.dynamic_range_db(figures["range_v"], cpix, temp_k, figures["i_dark_fa"] * 1e-15,
                                             INTEGRATION_TIME_S, readout_reset, leak_signal_v=figures["dark_fs_v"])
    return result
