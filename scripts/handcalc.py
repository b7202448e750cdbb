#!/usr/bin/env python3
"""Hand-calculation sweeps"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pixel_sizer import SizerError
from pixel_sizer.constants import EPSILON_0
from pixel_sizer.params import read_params
from pixel_sizer.spice import run_deck as run_project_deck

CORNERS = [("tt", 27)] + [(p, t) for p in ("tt", "ss", "ff", "sf", "fs") for t in (-20, 85)]


# tt values of the kit's ndiode and thick-oxide pfet models
DIODE_CJ_FF_UM2 = 1.35
DIODE_MJ = 0.44
DIODE_PB_V = 0.729
DIODE_CJSW_FF_UM = 0.036
THICK_OXIDE_M = 11.6e-9
EPSILON_OX = 3.9 * EPSILON_0


def pixel_capacitance_ff(params, vpix=None):
    """Photodiode junction at Vpix plus the M2 gate in inversion, in fF."""
    vpix = params["vreset"] if vpix is None else vpix
    area = params["d1_w"] * params["d1_l"]
    perimeter = 2.0 * (params["d1_w"] + params["d1_l"])
    junction = area * DIODE_CJ_FF_UM2 * (1.0 + vpix / DIODE_PB_V) ** -DIODE_MJ
    sidewall = perimeter * DIODE_CJSW_FF_UM
    cox_ff_um2 = EPSILON_OX / THICK_OXIDE_M * 1e3
    gate = params["m2_w"] * params["m2_l"] * cox_ff_um2
    return junction + sidewall + gate


def run_deck(name, corner, temp, params, work):
    folder = work / f"{name}_{corner}_{temp}"
    try:
        run_project_deck(ROOT / "design/handcalc" / f"{name}.spice", folder, corner, temp, params)
    except SizerError as error:
        sys.exit(f"handcalc: {error}")
    return np.loadtxt(folder / f"{name}.txt")


def threshold(data, vdd):
    """|VtP| by linear extrapolation at the gm peak, less half of |Vds|."""
    vsg = vdd - data[:, 0]
    isd = np.abs(data[:, 1])
    order = np.argsort(vsg)
    vsg, isd = vsg[order], isd[order]
    gm = np.gradient(isd, vsg)
    peak = int(np.argmax(gm))
    return vsg[peak] - isd[peak] / gm[peak] - 0.025


def main():
    params = read_params(ROOT / "design/params.tcl")
    print(f"hand cpix at the reset level: {pixel_capacitance_ff(params):.1f} fF")
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/handcalc"
    print(f"{'corner':<8}{'temp':>6}{'vtp_v':>8}{'i_fs_ua':>9}{'i_min_ua':>10}{'vsd2_fs_mv':>12}{'vsd2_rst_mv':>13}{'margin_v':>10}")

    # run every corner, one ngspice thread a worker
    def evaluate(corner_temp):
        corner, temp = corner_temp
        vtp = threshold(run_deck("vtp", corner, temp, params, work), params["vdd"])
        return vtp, run_deck("fullscale", corner, temp, params, work)

    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(evaluate, CORNERS))

    for (corner, temp), (vtp, sweep) in zip(CORNERS, results):
        vpix, current, node_a = sweep[:, 0], sweep[:, 1], sweep[:, 3]
        reset = int(np.argmin(np.abs(vpix - params["vreset"])))
        vsd2_fs = params["vdd"] - node_a[0]
        vsd2_rst = params["vdd"] - node_a[reset]

        # triode margin of M2 at the reset level
        margin = params["vdd"] - params["vreset"] - vtp - vsd2_rst
        print(f"{corner:<8}{temp:>6}{vtp:>8.3f}{current[0]*1e6:>9.3f}{current[reset]*1e6:>10.3f}"
              f"{vsd2_fs*1e3:>12.1f}{vsd2_rst*1e3:>13.1f}{margin:>10.3f}")

if __name__ == "__main__":
    main()
