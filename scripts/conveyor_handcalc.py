#!/usr/bin/env python3
"""Conveyor hand calculation"""
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pixel_sizer import SizerError, conveyor, devices, predict
from pixel_sizer.constants import thermal_voltage
from pixel_sizer.corners import select
from pixel_sizer.params import read_params

VREF_HIGH = 3.1
I_MIN_REVIEW = 0.14e-6
C_COL = (10e-15, 1e-12)


def corner_row(p, table, corner, row, cc):
    stages = table["corners"][corner.name]["conveyor"]
    pfet = table["corners"][corner.name][devices.PFET]
    nfet = table["corners"][corner.name][devices.NFET]
    vsb = table["conditions"]["vsb_v"]
    currents = table["conditions"]["mf_i_a"]
    ut = thermal_voltage(corner.temp_c + 273.15)
    vtp = pfet["vt_v"]

    # take the pair's and the mirror's overdrive from the stages at vcol
    vtn_pair = conveyor.vtn_at(stages["v_tail_v"], vsb, nfet["vt_vsb_v"])
    vov_n = p["vcol"] - stages["v_tail_v"] - vtn_pair
    vov_p = corner.vdd - stages["v_mirror_v"] - vtp
    headroom = conveyor.input_headroom(VREF_HIGH, corner.vdd, vtp, (vsb, nfet["vt_vsb_v"]), vov_n=vov_n, vov_p=vov_p)

    # put MF at the reset level, at the review's least current and at full scale
    i_std = stages["i_std_a"]
    i_reset = row["i_reset_ua"] * 1e-6 + i_std
    i_least = I_MIN_REVIEW + i_std
    i_full = row["i_fs_ua"] * 1e-6 + i_std
    figures = {"corner": f"{corner.process} {corner.temp_c:g} C", "headroom_mv": headroom * 1e3, "vov_n_mv": vov_n * 1e3}
    for name, current in (("reset", i_reset), ("least", i_least), ("full", i_full)):
        vsg = float(np.interp(math.log(current), np.log(currents), stages["mf_vsg_v"]))
        gm = conveyor.at_current(current, currents, stages["mf_gm_s"])
        figures[f"i_{name}_ua"] = current * 1e6
        figures[f"vov_f_{name}_mv"] = (vsg - vtp) * 1e3
        figures[f"n_{name}"] = current / (gm * ut)
        figures[f"gm_f_{name}_us"] = gm * 1e6

    # judge the loop at the least current
    n = figures["n_least"]
    i_tail = stages["i_tail_a"]
    for c_col in C_COL:
        label = f"{c_col * 1e15:g}f" if c_col < 1e-12 else f"{c_col * 1e12:g}p"
        figures[f"x_pole_{label}_mhz"] = conveyor.x_pole_hz(figures["gm_f_least_us"] * 1e-6, c_col) * 1e-6
        figures[f"overshoot_{label}_pct"] = conveyor.overshoot_estimate(i_tail, c_col, n, cc, i_least) * 100
    figures["crossover_mhz"] = stages["gm_pair_s"] / (2 * math.pi * cc) * 1e-6
    figures["iq_ua"] = row["iq_ua"]
    return figures


def main():
    try:
        p = read_params(ROOT / "design/params.tcl", required=predict.PARAMS_NEEDED)
        table = devices.load(ROOT / "data/devices.json")
        rows = {row["corner"]: row for row in predict.predict(params=p, table=table)}
    except SizerError as error:
        sys.exit(f"conveyor_handcalc: {error}")
    # take the typical MIM model, without the layout's wiring
    cc = predict.miller_capacitance(dict(p, c_cc_wire_unit=0.0), table["corners"]["tt"]["mim"])
    print(f"conveyor_handcalc: Miller capacitor {cc * 1e12:.3f} pF from {p['cv_cc_n']:g} units of "
          f"{p['cv_cc_w']:g} x {p['cv_cc_l']:g} um, typical MIM model")

    columns = (("corner", "Corner"), ("headroom_mv", "Pair margin, VREF 3.1 V (mV)"),
               ("i_least_ua", "MF current, least (uA)"), ("vov_f_least_mv", "MF overdrive, least (mV)"),
               ("n_least", "MF I / (gm Ut), least"), ("i_full_ua", "MF current, full scale (uA)"),
               ("vov_f_full_mv", "MF overdrive, full scale (mV)"), ("x_pole_10f_mhz", "X pole, 10 fF (MHz)"),
               ("x_pole_1p_mhz", "X pole, 1 pF (MHz)"), ("crossover_mhz", "Crossover (MHz)"),
               ("overshoot_10f_pct", "Overshoot estimate, 10 fF (%)"),
               ("overshoot_1p_pct", "Overshoot estimate, 1 pF (%)"),
               ("iq_ua", "Iq (uA)"))
    print("| " + " | ".join(header for _, header in columns) + " |")
    print("|" + "---|" * len(columns))
    for corner in select("all"):
        figures = corner_row(p, table, corner, rows[corner.name], cc)
        cells = [figures[name] if isinstance(figures[name], str) else f"{figures[name]:.3g}" for name, _ in columns]
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
