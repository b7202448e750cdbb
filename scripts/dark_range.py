#!/usr/bin/env python3
"""Dark-limited dynamic range"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pixel_sizer import SizerError, lookup, noise, pixel, predict, spice
from pixel_sizer.constants import BOLTZMANN, ELECTRON
from pixel_sizer.corners import select
from pixel_sizer.kit import DIODE, NFET, PFET, PREFIX, mim_model
from pixel_sizer.params import read_layout, read_params
from pixel_sizer.sweeps import GMIN, fet_line, plot_of, traces

INTEGRATION_TIME_S = predict.INTEGRATION_TIME_S
RESET_LEVELS = tuple(round(1.6 + 0.05 * step, 2) for step in range(11))
PITCH_UM = 15.0
TEMPERATURES_C = (-20.0, 0.0, 27.0, 50.0, 70.0, 85.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
INTEGRATION_TIMES_MS = (0.1, 0.3, 1.0, 2.0, 3.0, 10.0, 33.0)
MIM_REPORT_SIDES = (0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 13.0)

# diode and MIM rules (diff/tap.1, diff/tap.3, capm.1, capm.3, capm.11)
DIFF_WIDTH_UM = 0.15
DIFF_SPACE_UM = 0.27
MIM_WIDTH_UM = 1.0
MIM_IN_MET3_UM = 0.14
MET3_TO_MIM_UM = 1.34
ROW_WIRE_UM = 0.30

# split shapes of the dark-current deck, as the device table's
SPLIT_SHAPES = ((50.0, 50.0), (1.0, 500.0), (200.0, 200.0))


# photodiode shapes

def diode_region(p):
    """Corners (x0, y0, x1, y1) of today's photodiode in the pixel, from the layout's floorplan."""
    x0 = PITCH_UM - p["hvnw_n"] - p["d1_w"]
    return x0, p["yd0"], x0 + p["d1_w"], p["yd0"] + p["d1_l"]


def array_shape(width, length, columns, rows):
    """Area and perimeter of columns x rows equal rectangles filling width x length at the least spacing."""
    piece_w = (width - (columns - 1) * DIFF_SPACE_UM) / columns
    piece_l = (length - (rows - 1) * DIFF_SPACE_UM) / rows
    if min(piece_w, piece_l) < DIFF_WIDTH_UM:
        raise SizerError(f"{columns} x {rows} pieces in {width:g} x {length:g} um are under the "
                         f"{DIFF_WIDTH_UM} um diffusion width")
    count = columns * rows
    return count * piece_w * piece_l, count * 2.0 * (piece_w + piece_l)


def shapes(p):
    """The photodiode shapes of attempt 2 as (label, area, perimeter, drawable with layout/pixel.tcl)."""
    width, length = p["d1_w"], p["d1_l"]
    found = [(f"full rectangle {width:g} x {length:g} um", width * length, 2.0 * (width + length), True)]
    for strip in (6.0, 3.0, 1.5):
        found.append((f"strip {strip:g} x {length:g} um", strip * length, 2.0 * (strip + length), False))
    for side in (8.0, 4.0, 2.0):
        found.append((f"square {side:g} x {side:g} um", side * side, 4.0 * side, False))
    for count in (2, 3, 4):
        area, perimeter = array_shape(width, length, count, count)
        found.append((f"{count} x {count} rectangles in {width:g} x {length:g} um", area, perimeter, False))
    return found


def mim_budget(p):
    """Corners of the largest MIM that a repeated 15 um pixel holds on met3.

    The met3 plate keeps capm.11 from the neighbours' plates and from the RST and SELB row wires of
    this pixel (top band) and of the pixel below, and the MIM sits capm.3 inside its plate.
    """
    half = MET3_TO_MIM_UM / 2.0 + MIM_IN_MET3_UM
    top = PITCH_UM - p["cy_rst"] - ROW_WIRE_UM / 2.0 - MET3_TO_MIM_UM - MIM_IN_MET3_UM
    bottom = -p["cy_selb"] + ROW_WIRE_UM / 2.0 + MET3_TO_MIM_UM + MIM_IN_MET3_UM
    return half, bottom, PITCH_UM - half, top


def mim_beside(p, side):
    """Area and perimeter of a square photodiode of the given side in the lower right corner of today's
    photodiode, and the MIM rectangles (W, L) that the budget holds beside it.

    The MIM may not cover the photodiode, because it would shade it. It is an L of two abutting
    rectangles, one left of the photodiode over the whole budget height and one above it, and a
    rectangle narrower than capm.1 is dropped.
    """
    if side < DIFF_WIDTH_UM:
        raise SizerError(f"a {side:g} um photodiode is under the {DIFF_WIDTH_UM} um diffusion width")
    x0, y0, x1, y1 = diode_region(p)
    if side > min(x1 - x0, y1 - y0) + 1e-9:
        raise SizerError(f"a {side:g} um photodiode does not fit in {x1 - x0:g} x {y1 - y0:g} um")
    mx0, my0, mx1, my1 = mim_budget(p)
    if y0 + side <= my0 or x1 - side >= mx1:
        return side * side, 4.0 * side, [(mx1 - mx0, my1 - my0)]
    edge = x1 - side
    pieces = [(edge - mx0, my1 - my0), (mx1 - edge, my1 - max(my0, y0 + side))]
    plates = [(width, length) for width, length in pieces if min(width, length) >= MIM_WIDTH_UM]
    return side * side, 4.0 * side, plates


def mim_capacitance(plates, model):
    """The kit's C = ca (W + dw) (L + dw) summed over the plates; the abutting edge counts twice, a few fF."""
    return sum(model["ca_f_um2"] * (width + model["dw_um"]) * (length + model["dw_um"]) for width, length in plates)


# pixel figures in the dark

def dark_figures(p, table, corner, c_extra=0.0, t_int=INTEGRATION_TIME_S):
    """Range, capacitance, dark current, saturation time and dynamic range at one corner from the look-up table.

    The dynamic range is predict's (readout noise left out); dr_leak_db also takes MR's leak into a
    discharged pixel off the swing.
    """
    pfet = lookup.triode(table, corner.name, PFET, p["m2_w"], p["m2_l"])
    nfet = lookup.nfet_pixel(table, corner.name, p["vreset"])
    diode = lookup.diode(table, corner.name, p["vreset"])
    conditions = table["conditions"]
    temp_k = corner.temp_c + 273.15

    # add the MIM to the photodiode and M2's gate
    cpix = predict.pixel_capacitance(p, pfet, diode) + c_extra
    cpix_fs = predict.pixel_capacitance(p, pfet, diode, unbiased=True) + c_extra
    vtn = float(np.interp(p["vreset"], conditions["vsb_v"], nfet["vt_vsb_v"]))
    loss = pixel.reset_loss(cpix, p["vdd"], p["vreset"], vtn, nfet["cox_f_m2"], p["mr_w"], p["mr_l"],
                            conditions["overlap_gate_v"], nfet["cgd_f_um"], p["c_rst_wire"] * 1e-15)
    span = p["vreset"] - loss.total_v

    i_dark = noise.dark_current(p["d1_area"], p["d1_perim"], diode["dark_a_um2"], diode["dark_a_um"])
    leak = nfet["i_off_a"] * (p["mr_w"] / p["mr_l"]) / (conditions["mr_w_um"] / conditions["mr_l_um"])
    dr = noise.dynamic_range_db(span, cpix, temp_k, i_dark, t_int, 0.0)
    return {"range_v": span, "cpix_ff": cpix * 1e15, "i_dark_pa": i_dark * 1e12, "i_leak_pa": leak * 1e12,
            "t_sat_ms": noise.saturation_time_s(span, cpix, i_dark) * 1e3, "dr_db": dr,
            "dr_leak_db": leak_range_db(span, cpix, cpix_fs, temp_k, i_dark, leak, t_int)}


def leak_range_db(span, cpix, cpix_fs, temp_k, i_dark, leak, t_int):
    """Predict's dynamic range with MR's leak at full scale also taken off the swing."""
    swing = span - noise.dark_signal_v(i_dark, t_int, cpix) - noise.dark_signal_v(leak, t_int, cpix_fs)
    floor = noise.noise_floor_v(cpix, temp_k, i_dark, t_int, 0.0)
    return 0.0 if swing <= floor else 20.0 * math.log10(swing / floor)


def triode_ceiling(p, table, corners):
    """The highest reset level of RESET_LEVELS that keeps M2 in triode at every corner."""
    passing = []
    for level in RESET_LEVELS:
        holds = True
        for corner in corners:
            pfet = lookup.triode(table, corner.name, PFET, p["m2_w"], p["m2_l"])
            vtp = pfet["vt_v"]
            beta2 = predict.pfet_beta(pfet, p["m2_w"], p["m2_l"], p["vdd"] - level - vtp)
            beta3 = predict.pfet_beta(pfet, p["m3_w"], p["m3_l"], p["vcol"] - vtp)
            vsd2 = float(pixel.vsd2_exact(level, p["vdd"], p["vcol"], vtp, beta2, beta3))
            holds = holds and pixel.reset_holds(level, p["vdd"], vtp, vsd2)
        if holds:
            passing.append(level)
    return max(passing) if passing else None


def worst_hot(p, table, hot, c_extra_of=None):
    """Figures at the hot corner with the least dynamic range, then the shortest saturation time."""
    rows = []
    for corner in hot:
        extra = c_extra_of(corner) if c_extra_of else 0.0
        rows.append((corner.name, dark_figures(p, table, corner, extra)))
    return min(rows, key=lambda row: (row[1]["dr_db"], row[1]["t_sat_ms"]))


# attempt 2

def attempt_reset_and_shape(p, table, hot, say):
    say("dark_range: attempt 2, reset level and photodiode shape at the 85 C corners")
    results = []
    for label, area, perimeter, drawable in shapes(p):
        for level in RESET_LEVELS:
            trial = dict(p, vreset=level, d1_area=area, d1_perim=perimeter)
            name, figures = worst_hot(p=trial, table=table, hot=hot)
            results.append((label, drawable, level, name, figures, area))
        best = max((row for row in results if row[0] == label), key=lambda row: (row[4]["dr_db"], row[4]["t_sat_ms"]))
        say(f"dark_range:   {label}: {area:.1f} um2, best at vreset {best[2]:.2f} V: t_sat {best[4]['t_sat_ms']:.2f} ms, "
            f"{best[4]['dr_db']:.1f} dB at {best[3]}")
    return results


# attempt 3

def attempt_mim(p, table, hot, library, say):
    say("dark_range: attempt 3, a MIM on PIX beside a square photodiode at the 85 C corners")
    models = {corner.name: mim_model(library, corner.cap) for corner in hot}
    results = []
    for side in np.round(np.arange(0.5, 13.01, 0.25), 3):
        if side > min(p["d1_w"], p["d1_l"]):
            break
        area, perimeter, plates = mim_beside(p, float(side))
        mim_area = sum(width * length for width, length in plates)
        for level in RESET_LEVELS:
            trial = dict(p, vreset=level, d1_area=area, d1_perim=perimeter)
            name, figures = worst_hot(trial, table, hot, lambda corner: mim_capacitance(plates, models[corner.name]))
            results.append((float(side), level, name, figures, mim_area))
    return results


# temperature runs

def temperature_deck(library, process, temp_c, reset_v, mr_size):
    lines = [f"* photodiode dark current and MR leak at {process} {temp_c:g} C", f".lib {library} {process}",
             f".temp {temp_c:g}", f".options gmin={GMIN:g}"]
    for index, (width, length) in enumerate(SPLIT_SHAPES):
        lines.append(f"vk{index} k{index} 0 dc {reset_v:g} ac 1")
        lines.append(f"xd{index} 0 k{index} {PREFIX}{DIODE} area={width * length:g} perim={2 * (width + length):g}")
    lines += [f"vlk lk 0 {reset_v:g}", "vls ls 0 0", "vg g 0 0", fet_line("lk", "lk", "g", "ls", "0", NFET, *mr_size)]
    lines += [".op", ".ac lin 1 1e6 1e6", ".end"]
    return "\n".join(lines) + "\n"


def temperature_run(library, process, temp_c, reset_v, mr_size, work):
    """Dark current per area and perimeter, junction capacitance at the reset level and MR's leak at 0 V."""
    label = f"{process}_{temp_c:g}"
    raw, _ = spice.run(temperature_deck(library, process, temp_c, reset_v, mr_size), work / label, "dark")
    names = [f"i(vk{index})" for index in range(len(SPLIT_SHAPES))]
    op = traces(plot_of(raw, "operating", label), names + ["i(vls)"], label)
    ac = traces(plot_of(raw, "ac", label), names, label)
    area = np.array([width * length for width, length in SPLIT_SHAPES])
    perimeter = np.array([2 * (width + length) for width, length in SPLIT_SHAPES])
    leakage = np.array([-op[name][0] for name in names])
    junction = np.array([abs(float(np.imag(ac[name][0]))) / (2 * math.pi * 1e6) for name in names])
    dark_area, dark_perimeter, _ = np.linalg.solve(np.column_stack([area, perimeter, np.ones(3)]), leakage)
    (cj_area, cj_perimeter), *_ = np.linalg.lstsq(np.column_stack([area, perimeter]), junction, rcond=None)
    if min(dark_area, dark_perimeter, cj_area, cj_perimeter) <= 0:
        raise SizerError(f"run {label}: diode leakage or capacitance per area or perimeter is not positive")
    return {"dark_a_um2": dark_area, "dark_a_um": dark_perimeter, "cj_f_um2": cj_area, "cjsw_f_um": cj_perimeter,
            "i_leak_a": float(op["i(vls)"][0])}


def temperature_table(p, table, library, work, say):
    """Saturation time and dynamic range at 33 ms against temperature for each process, with the diode and MR
    run at each temperature; the range and M2's gate come from the look-up table, the range taken linearly
    in temperature between the table's corners of the same process."""
    say("dark_range: dark current against temperature, one ngspice run for each process and temperature")
    corners = [corner for corner in select("all") if corner.process in PROCESSES]
    rows = []
    for process in PROCESSES:
        own = sorted((corner for corner in corners if corner.process == process), key=lambda corner: corner.temp_c)
        spans = [dark_figures(p, table, corner)["range_v"] for corner in own]
        gate = lookup.triode(table, own[0].name, PFET, p["m2_w"], p["m2_l"])["cox_f_m2"] * p["m2_w"] * p["m2_l"] * 1e-12
        for temp_c in TEMPERATURES_C:
            run = temperature_run(library, process, temp_c, p["vreset"], (p["mr_w"], p["mr_l"]), work)
            span = float(np.interp(temp_c, [corner.temp_c for corner in own], spans))
            cpix = run["cj_f_um2"] * p["d1_area"] + run["cjsw_f_um"] * p["d1_perim"] + gate
            i_dark = noise.dark_current(p["d1_area"], p["d1_perim"], run["dark_a_um2"], run["dark_a_um"])
            row = {"process": process, "temp_c": temp_c, "i_dark_pa": i_dark * 1e12, "cpix_ff": cpix * 1e15,
                   "t_sat_ms": noise.saturation_time_s(span, cpix, i_dark) * 1e3, "i_leak_pa": run["i_leak_a"] * 1e12,
                   "dr_db": noise.dynamic_range_db(span, cpix, temp_c + 273.15, i_dark, INTEGRATION_TIME_S, 0.0)}
            rows.append(row)
            say(f"dark_range:   {process} {temp_c:g} C: {row['i_dark_pa']:.4g} pA, {row['cpix_ff']:.1f} fF, "
                f"t_sat {row['t_sat_ms']:.4g} ms, MR leak {row['i_leak_pa']:.3g} pA, {row['dr_db']:.1f} dB at 33 ms")
    return rows


def integration_table(p, table, hot, say):
    say("dark_range: dynamic range against integration time at the 85 C corners, committed design")
    rows = []
    for t_ms in INTEGRATION_TIMES_MS:
        figures = {corner.name: dark_figures(p, table, corner, t_int=t_ms * 1e-3) for corner in hot}
        rows.append((t_ms, figures))
        say(f"dark_range:   {t_ms:g} ms: " + ", ".join(f"{name} {entry['dr_db']:.1f} dB"
                                                       for name, entry in figures.items()))
    return rows


# report

def costs(cpix, temp_k):
    """Conversion gain in uV per electron and kT/C in uV and electrons."""
    ktc_v = math.sqrt(BOLTZMANN * temp_k / cpix)
    return ELECTRON / cpix * 1e6, ktc_v * 1e6, ktc_v * cpix / ELECTRON


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dark-limited dynamic range of the pixel at 85 C")
    parser.add_argument("--work", default="build/dark_range", help="run folder of the ngspice decks")
    parser.add_argument("--skip-temperature", action="store_true", help="leave out the ngspice temperature runs")
    arguments = parser.parse_args(argv)

    p = {**read_layout(), **read_params()}
    table = lookup.load()
    library = spice.kit_library()
    corners = select("all")
    hot = [corner for corner in corners if corner.temp_c == 85.0]
    say = lambda line: print(line, flush=True)

    # start from the committed design
    name, base = worst_hot(p, table, hot)
    say(f"dark_range: committed design, vreset {p['vreset']:.3f} V: worst {name}, t_sat {base['t_sat_ms']:.2f} ms, "
        f"{base['dr_db']:.1f} dB")
    ceiling = triode_ceiling(p, table, corners)
    say(f"dark_range: M2 stays in triode at every corner up to vreset {ceiling} V of the levels swept")

    # attempt 2
    second = attempt_reset_and_shape(p, table, hot, say)
    for label, rows in (("best", second), ("best drawable", [row for row in second if row[1]]),
                        ("best in triode", [row for row in second if ceiling and row[2] <= ceiling + 1e-9]),
                        ("best drawable in triode", [row for row in second if row[1] and ceiling and row[2] <= ceiling + 1e-9])):
        best = max(rows, key=lambda row: (row[4]["dr_db"], row[4]["t_sat_ms"]))
        say(f"dark_range: attempt 2 {label}: {best[0]} at vreset {best[2]:.2f} V, worst {best[3]}: "
            f"t_sat {best[4]['t_sat_ms']:.2f} ms, {best[4]['dr_db']:.1f} dB")

    # attempt 3
    mx0, my0, mx1, my1 = mim_budget(p)
    say(f"dark_range: MIM budget {mx1 - mx0:.2f} x {my1 - my0:.2f} um")
    third = attempt_mim(p, table, hot, library, say)
    for side in MIM_REPORT_SIDES:
        rows = [row for row in third if row[0] == side and ceiling and row[1] <= ceiling + 1e-9]
        if rows:
            row = max(rows, key=lambda row: (row[3]["dr_db"], row[3]["t_sat_ms"]))
            say(f"dark_range:   {side:g} um square, {row[4]:.1f} um2 MIM, vreset {row[1]:.2f} V, worst {row[2]}: "
                f"cpix {row[3]['cpix_ff']:.1f} fF, dark {row[3]['i_dark_pa']:.2f} pA, t_sat {row[3]['t_sat_ms']:.1f} ms, "
                f"{row[3]['dr_db']:.1f} dB, with MR's leak {row[3]['dr_leak_db']:.1f} dB")
    third = [row for row in third if ceiling and row[1] <= ceiling + 1e-9]
    best3 = max(third, key=lambda row: (row[3]["dr_db"], row[3]["t_sat_ms"]))
    say(f"dark_range: attempt 3 best in triode: {best3[0]:g} um square photodiode, {best3[4]:.1f} um2 MIM, vreset "
        f"{best3[1]:.2f} V, worst {best3[2]}: cpix {best3[3]['cpix_ff']:.1f} fF, t_sat {best3[3]['t_sat_ms']:.1f} ms, "
        f"{best3[3]['dr_db']:.1f} dB, with MR's leak {best3[3]['dr_leak_db']:.1f} dB")
    reaching = [row for row in third if row[3]["t_sat_ms"] >= INTEGRATION_TIME_S * 1e3]
    if reaching:
        largest = max(reaching, key=lambda row: (row[0], row[1]))
        gain, ktc_uv, ktc_e = costs(largest[3]["cpix_ff"] * 1e-15, 358.15)
        say(f"dark_range: attempt 3 largest photodiode reaching 33 ms: {largest[0]:g} um square "
            f"({100 * largest[0] ** 2 / PITCH_UM ** 2:.1f} % fill), vreset {largest[1]:.2f} V, worst {largest[2]}: "
            f"cpix {largest[3]['cpix_ff']:.1f} fF, t_sat {largest[3]['t_sat_ms']:.1f} ms, {largest[3]['dr_db']:.1f} dB, "
            f"with MR's leak {largest[3]['dr_leak_db']:.1f} dB; {gain:.3f} uV/e, kT/C {ktc_uv:.1f} uV ({ktc_e:.1f} e)")
    else:
        say("dark_range: attempt 3: no photodiode with the MIM reaches 33 ms")
    meeting = [row for row in third if row[3]["dr_db"] >= 60.0]
    if meeting:
        largest = max(meeting, key=lambda row: (row[0], row[1]))
        say(f"dark_range: attempt 3 largest photodiode at 60 dB or more: {largest[0]:g} um square "
            f"({100 * largest[0] ** 2 / PITCH_UM ** 2:.1f} % fill), vreset {largest[1]:.2f} V, worst {largest[2]}: "
            f"t_sat {largest[3]['t_sat_ms']:.1f} ms, {largest[3]['dr_db']:.1f} dB")
        trial = dict(p, vreset=largest[1], d1_area=largest[0] ** 2, d1_perim=4.0 * largest[0])
        for corner in hot:
            model = mim_model(library, corner.cap)
            figures = dark_figures(trial, table, corner, mim_capacitance(mim_beside(p, largest[0])[2], model))
            say(f"dark_range:   {corner.name}: cpix {figures['cpix_ff']:.1f} fF, MR leak {figures['i_leak_pa']:.3g} pA, "
                f"{figures['dr_db']:.1f} dB, with MR's leak {figures['dr_leak_db']:.1f} dB")
    gain, ktc_uv, ktc_e = costs(base["cpix_ff"] * 1e-15, 358.15)
    say(f"dark_range: committed pixel at {name}: cpix {base['cpix_ff']:.1f} fF, {gain:.3f} uV/e, kT/C "
        f"{ktc_uv:.1f} uV ({ktc_e:.1f} e)")

    # range against integration time and temperature
    integration_table(p, table, hot, say)
    if not arguments.skip_temperature:
        temperature_table(p, table, library, (ROOT / arguments.work).resolve(), say)


if __name__ == "__main__":
    try:
        main()
    except SizerError as error:
        sys.exit(f"dark_range: {error}")
