"""Sizes from targets"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import SizerError, column, lookup, noise, pixel, predict
from .corners import LIMITS, select
from .devices import NFET, PFET
from .worst import read_limits, read_values

LOOKUP = Path("data/lookup.json")

# Each row is sized to its limit less this margin, in % of the limit (of the reset loss for
# integration_range): the largest departure of the look-up table's prediction from the measurement
# at any corner, plus EXTRA_POINTS. measured_departures() renews the first figure from a sign-off run.
EXTRA_POINTS = 5.0


@dataclass(frozen=True)
class Margin:
    pct: float
    run: str


FIRST_CUT_RUN = "sign-off of commit 4f94662 at the first-cut sizes (tests/fixtures/sizing)"
MARGINS = {
    "fullscale_current": Margin(6.93, f"{FIRST_CUT_RUN}: 1.93 % at ss_cold"),
    "integration_range": Margin(12.33, f"{FIRST_CUT_RUN}: 7.33 % of the reset loss at sf_hot"),
    "fpn": Margin(18.59, f"{FIRST_CUT_RUN}: 13.59 % at tt, sigma of 40 samples"),
    "linearity": Margin(33.81, f"{FIRST_CUT_RUN}: 28.81 % at ss_cold"),
    "conveyor_iq": Margin(7.25, f"{FIRST_CUT_RUN}: 2.25 % at ff_hot"),
    "rin_ratio": Margin(5.57, f"{FIRST_CUT_RUN}: 0.57 % at sf_hot"),
    "stability": Margin(40.43, f"{FIRST_CUT_RUN}: 35.43 % at fs_hot with 1 pF"),
    "settling": Margin(39.17, "sign-off spec of commit 4446da4 at its committed design (tests/fixtures/settling): "
                              "34.17 % at ff_cold"),
    "column_fpn": Margin(20.17, "sign-off spec of commit 4446da4 at its committed design (tests/fixtures/settling): "
                                "15.17 % at tt, sigma/mean of 40 samples (8.54 % on the first cut)"),
}

# The conveyor's part of the parameter file: each section's title and the values it holds.
SECTIONS = (
    ("conveyor bias: nfet_g5v0d10v5 units mirrored from IBIAS",
     ("cv_ibias", "cv_bias_w", "cv_bias_l", "cv_tail_n", "cv_sink_n")),
    ("conveyor input pair, nfet_g5v0d10v5", ("cv_pair_w", "cv_pair_l")),
    ("conveyor mirror load, pfet_g5v0d10v5", ("cv_load_w", "cv_load_l")),
    ("conveyor second stage, pfet_g5v0d10v5", ("cv_drive_w", "cv_drive_l")),
    ("feedback transistor MF, pfet_g5v0d10v5", ("cv_mf_w", "cv_mf_l")),
    ("standing current into X: pfet_g5v0d10v5 units on a diode fed by one bias unit",
     ("cv_std_w", "cv_std_l", "cv_std_n")),
    ("Miller capacitor, cap_mim_m3_1 units in parallel; cv_cc_w fits the array to the 15 um column pitch",
     ("cv_cc_w", "cv_cc_l", "cv_cc_n")),
)

# Where steps 6 to 8 start, the hand calculation of Conveyor design; the steps replace every value but
# the MIM unit's size, which the column pitch sets.
START = {
    "cv_ibias": 0.25, "cv_bias_w": 1.0, "cv_bias_l": 2.0, "cv_tail_n": 2, "cv_sink_n": 4,
    "cv_pair_w": 1.0, "cv_pair_l": 4.0, "cv_load_w": 1.0, "cv_load_l": 2.0, "cv_drive_w": 2.0, "cv_drive_l": 1.0,
    "cv_mf_w": 10.0, "cv_mf_l": 0.5, "cv_std_w": 3.0, "cv_std_l": 2.0, "cv_std_n": 4,
    "cv_cc_w": 11.94, "cv_cc_l": 27.5, "cv_cc_n": 3,
}

SIZE_GRID = 0.01
DIODE_GRID = 0.005
RESET_GRID = 0.001
RESET_WINDOW_S = 1e-6
RESET_TOP_V = 2.1
PASSES = 6
ROWS = ("fullscale_current", "integration_range", "fpn", "linearity")
CONVEYOR_ROWS = ("conveyor_iq", "rin_ratio", "stability", "settling", "column_fpn")

# a departure is taken against at least this share of the limit, so an overshoot of 0 % has a floor
FLOOR_SHARE = 0.1

# the column load of step 9's step run; a larger target load gets a step run of its own
STEP_LOAD = "1p"


@dataclass
class Design:
    """The sizes and biases that steps 1 to 5 choose."""
    vdd: float
    vcol: float
    vreset: float
    mr_w: float
    mr_l: float
    m2_w: float
    m2_l: float
    m3_l: float
    d1_w: float
    d1_l: float
    c_rst_wire: float

    def params(self):
        return {
            "vdd": self.vdd, "vreset": self.vreset, "vcol": self.vcol,
            "mr_w": self.mr_w, "mr_l": self.mr_l, "mr_nf": 1,
            "m2_w": self.m2_w, "m2_l": self.m2_l, "m2_nf": 1,
            "m3_w": self.m2_w, "m3_l": self.m3_l, "m3_nf": 1,
            "d1_w": self.d1_w, "d1_l": self.d1_l, "d1_area": self.d1_w * self.d1_l,
            "d1_perim": 2.0 * (self.d1_w + self.d1_l), "c_rst_wire": self.c_rst_wire,
        }


def snap(value, grid, up=False, down=False):
    steps = value / grid
    steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9) if down else round(steps)
    return round(steps * grid, 6)


# pixel figures from the look-up table

def full_scale_bias(p, pfet):
    """Source-drain voltages of M2 and M3 at Vpix = 0 V from the exact transfer."""
    vdd, vcol, vtp = p["vdd"], p["vcol"], pfet["vt_v"]
    beta2 = predict.pfet_beta(pfet, p["m2_w"], p["m2_l"], vdd - vtp)
    beta3 = predict.pfet_beta(pfet, p["m3_w"], p["m3_l"], vcol - vtp)
    vsd2 = float(pixel.vsd2_exact(0.0, vdd, vcol, vtp, beta2, beta3))
    return vsd2, vdd - vcol - vsd2


def mismatch_at(table, w_um, l_um, vsd):
    """Avt and sensitivity ratio of a pfet, with two points held at the table's edge: M3 carries about 20 mV
    at full scale, which can sit under the least drain bias, and the mismatch grid stops at 20 um, short of
    the model's longest 20.2 um, where Avt no longer moves with length."""
    grid = table["conditions"]["mismatch"]
    return lookup.mismatch_role(table, PFET, w_um, min(l_um, max(grid[PFET]["l_um"])), max(vsd, min(grid["vsd_v"])))


def estimate(p, table, corner):
    """Every pixel figure at one corner, from the look-up table at the sizes of p."""
    pfet = lookup.triode(table, corner.name, PFET, p["m2_w"], p["m2_l"])
    nfet = lookup.nfet_pixel(table, corner.name, p["vreset"])
    diode = lookup.diode(table, corner.name, p["vreset"])
    vsd2, vsd3 = full_scale_bias(p, pfet)
    m2 = mismatch_at(table, p["m2_w"], p["m2_l"], vsd2)
    m3 = mismatch_at(table, p["m3_w"], p["m3_l"], vsd3)
    conditions = table["conditions"]
    leak = nfet["i_off_a"] * (p["mr_w"] / p["mr_l"]) / (conditions["mr_w_um"] / conditions["mr_l_um"])
    return predict.pixel_figures(p, pfet, nfet, diode, conditions, m2, m3, corner.temp_c, leak)


def fpn_at(p, table, corner):
    """The FPN in % at one corner, as estimate() gives it, without the rest of the pixel's figures."""
    pfet = lookup.triode(table, corner.name, PFET, p["m2_w"], p["m2_l"])
    vsd2, vsd3 = full_scale_bias(p, pfet)
    m2 = mismatch_at(table, p["m2_w"], p["m2_l"], vsd2)
    m3 = mismatch_at(table, p["m3_w"], p["m3_l"], vsd3)
    vdd, vcol, vtp = p["vdd"], p["vcol"], pfet["vt_v"]
    return pixel.fpn_prediction(
        predict.pfet_beta(pfet, p["m2_w"], p["m2_l"], vdd - vtp), vdd, vcol, vtp, p["m2_w"], p["m2_l"], m2["avt_v_um"],
        beta3=predict.pfet_beta(pfet, p["m3_w"], p["m3_l"], vcol - vtp), w3_um=p["m3_w"], l3_um=p["m3_l"],
        avt3_v_um=m3["avt_v_um"], ratio2=m2["ratio"], ratio3=m3["ratio"]).pct


def reset_current(p, table, corner):
    """The pixel current at the reset level in A, with the column line at vcol."""
    pfet = lookup.triode(table, corner.name, PFET, p["m2_w"], p["m2_l"])
    return float(predict.full_scale_current(p, pfet, p["vreset"])[0])


def reset_figures(p, table, corner):
    """The reset loss in V, the pixel capacitance in F and the dark current in A at one corner, as estimate()
    gives them, without the rest of the pixel's figures."""
    pfet = lookup.triode(table, corner.name, PFET, p["m2_w"], p["m2_l"])
    nfet = lookup.nfet_pixel(table, corner.name, p["vreset"])
    diode = lookup.diode(table, corner.name, p["vreset"])
    conditions = table["conditions"]
    cpix = predict.pixel_capacitance(p, pfet, diode)
    vtn = float(np.interp(p["vreset"], conditions["vsb_v"], nfet["vt_vsb_v"]))
    loss = pixel.reset_loss(cpix, p["vdd"], p["vreset"], vtn, nfet["cox_f_m2"], p["mr_w"], p["mr_l"],
                            conditions["overlap_gate_v"], nfet["cgd_f_um"], p["c_rst_wire"] * 1e-15)
    return loss.total_v, cpix, noise.dark_current(p["d1_area"], p["d1_perim"], diode["dark_a_um2"], diode["dark_a_um"])


def full_scale_at(p, table, corner="tt"):
    """Pixel current at Vpix = 0 V with the column line at vcol, in A."""
    pfet = lookup.triode(table, corner, PFET, p["m2_w"], p["m2_l"])
    return float(predict.full_scale_current(p, pfet, 0.0)[0])


def full_scale_at_tt(p, table):
    return full_scale_at(p, table, "tt")


def worst_of(p, table, corners, figure, pick=max):
    if figure == "fpn_pct":
        values = {corner.name: fpn_at(p, table, corner) for corner in corners}
    else:
        values = {corner.name: estimate(p, table, corner)[figure] for corner in corners}
    name = pick(values, key=values.get)
    return name, values[name]


# sizing steps

class Sizer:
    def __init__(self, targets, table, layout, limits=LIMITS, margins=None, report=print):
        self.targets = targets
        self.table = table
        self.layout = layout
        self.report = report
        self.margins = MARGINS if margins is None else margins
        corners = select("all", limits)
        self.corners = corners
        self.tt = next(corner for corner in corners if corner.name == "tt")
        _, self.rows = read_limits(limits)
        for name in ROWS + CONVEYOR_ROWS:
            if name not in self.rows:
                raise SizerError(f"{limits}: the specification has no row {name}, which the sizer sizes to")
        self.pfet_limits = lookup.limits(table, PFET)
        self.nfet_limits = lookup.limits(table, NFET)
        for name in ("pixel_gap_x", "pixel_gap_y", "strip_overhead_y", "strip_equal_width", "c_rst_wire"):
            if name not in layout:
                raise SizerError(f"the layout figures lack {name}")
        if layout["strip_equal_width"] != 1:
            raise SizerError("the sizer needs the strip's equal-width rule (strip_equal_width = 1)")

    def margin(self, row):
        if row not in self.margins:
            raise SizerError(f"the margins table has no row {row}")
        return self.margins[row].pct / 100.0

    def target(self, row, goal):
        """The row's limit, tightened by a goal, less its margin."""
        limit = self.rows[row].greatest
        goal_value = self.targets["goals"].get(goal)
        chosen = limit if goal_value is None else min(limit, goal_value)
        return chosen * (1.0 - self.margin(row))

    # step 1
    def reset_switch(self):
        return self.nfet_limits["w_min_um"], self.nfet_limits["l_min_um"]

    # step 5, also needed before the others for the pixel capacitance
    def photodiode(self, m2_w, mr_w):
        pitch = self.targets["pitch_um"]
        d1_w = snap(pitch - m2_w - self.layout["pixel_gap_x"], DIODE_GRID, down=True)
        d1_l = snap(pitch - mr_w / 2.0 - self.layout["pixel_gap_y"], DIODE_GRID, down=True)
        if min(d1_w, d1_l) < 1.0:
            raise SizerError(f"pitch_um = {pitch} leaves a photodiode of {d1_w:.3f} x {d1_l:.3f} um beside the strip; "
                             "the pitch is too small")
        return d1_w, d1_l

    def budget(self, design):
        """Length of M2 and M3 together that the strip holds at the pixel's height."""
        height = design.d1_l + design.mr_w / 2.0 + self.layout["pixel_gap_y"]
        return height - self.layout["strip_overhead_y"]

    # step 2
    def reset_level(self, design):
        target = self.targets["integration_range_v"]
        margin = self.margin("integration_range")
        level = design.vreset

        # iterate, because the loss moves with the level through MR's turn-off and the junction
        for _ in range(30):
            departures = {}
            for corner in self.corners:
                loss, cpix, i_dark = reset_figures(dict(design.params(), vreset=level), self.table, corner)
                departures[corner.name] = loss + i_dark * RESET_WINDOW_S / cpix
            worst = max(departures, key=departures.get)
            wanted = target + departures[worst] * (1.0 + margin)
            if abs(wanted - level) < 1e-6:
                break
            level = wanted
        else:
            raise SizerError("the reset level did not settle in 30 iterations")
        level = snap(level, RESET_GRID, up=True)

        if level > RESET_TOP_V:
            raise SizerError(f"integration_range_v = {target} needs a reset level of {level:.3f} V, above the "
                             f"{RESET_TOP_V} V that a 1 us reset reaches at the cold corners")
        for corner in self.corners:
            nfet = lookup.nfet_pixel(self.table, corner.name, level)
            vtn = float(np.interp(level, self.table["conditions"]["vsb_v"], nfet["vt_vsb_v"]))
            top = design.vdd - vtn
            if not top > level:
                raise SizerError(f"integration_range_v = {target} needs a reset level of {level:.3f} V, which MR "
                                 f"cannot pass at {corner.name}: RST at {design.vdd} V less VtN at Vsb = {level:.3f} V "
                                 f"({vtn:.3f} V) reaches only {top:.3f} V")
        self.report(f"pixel-sizer: step 2: vreset = {level:.3f} V: the {target} V range plus the reset loss and 1 us "
                    f"of dark signal, {departures[worst] * 1e3:.2f} mV at {worst}, with a {margin * 100:.1f} % margin")
        return level

    # step 3
    def m2_length(self, design, width):
        target = self.targets["fullscale_current_ua"] * 1e-6
        shortest, longest = self.pfet_limits["l_min_um"], self.pfet_limits["l_max_um"]

        def excess(length):
            p = dict(design.params(), m2_w=width, m3_w=width, m2_l=length)
            return full_scale_at_tt(p, self.table) - target

        if excess(shortest) < 0.0:
            raise SizerError(f"fullscale_current_ua = {self.targets['fullscale_current_ua']} at vcol = "
                             f"{design.vcol} needs an M2 shorter than the model's {shortest} um at W = {width} um")
        if excess(longest) > 0.0:
            raise SizerError(f"fullscale_current_ua = {self.targets['fullscale_current_ua']} at vcol = "
                             f"{design.vcol} needs an M2 longer than the model's {longest} um at W = {width} um")
        return brentq(excess, shortest, longest, xtol=1e-5)

    def fits(self, design, width, length):
        return length + design.m3_l <= self.budget(design) + 1e-9

    def strip_refusal(self, design, width, length, reason):
        return SizerError(
            f"{reason} needs M2 = {width:.2f} x {length:.2f} um, and with M3's {design.m3_l} um the strip's length "
            f"budget of {self.budget(design):.2f} um at pitch_um = {self.targets['pitch_um']} is exceeded")

    def readout(self, design):
        fpn_target = self.target("fpn", "fpn_pct")
        target_text = f"fullscale_current_ua = {self.targets['fullscale_current_ua']} at vcol = {design.vcol}"

        def worst_fpn(width):
            length = self.m2_length(design, width)
            p = dict(design.params(), m2_w=width, m3_w=width, m2_l=length)
            return length, worst_of(p, self.table, self.corners, "fpn_pct")

        # widen M2 and M3 only when the least width misses the FPN target
        width = self.pfet_limits["w_min_um"]
        length, (corner, fpn) = worst_fpn(width)
        if not self.fits(design, width, length):
            raise self.strip_refusal(design, width, length, target_text)
        if fpn > fpn_target:
            low, high = width, width
            while True:
                high = min(high * 1.5, self.pfet_limits["w_max_um"])
                length, (corner, fpn) = worst_fpn(high)
                if not self.fits(design, high, length):
                    # M2 lengthens as it widens; take the widest one that the strip holds
                    high = brentq(lambda value: self.m2_length(design, value) + design.m3_l - self.budget(design),
                                  low, high, xtol=1e-4)
                    length, (corner, fpn) = worst_fpn(high)
                    if fpn > fpn_target:
                        raise SizerError(
                            f"the FPN target of {fpn_target:.3f} % with {target_text} is missed by the widest M2 that "
                            f"the strip's length budget of {self.budget(design):.3f} um at pitch_um = "
                            f"{self.targets['pitch_um']} holds: {high:.3f} x {length:.2f} um gives {fpn:.3f} % at {corner}")
                    break
                if fpn <= fpn_target:
                    break
                if high >= self.pfet_limits["w_max_um"]:
                    raise SizerError(f"the FPN target of {fpn_target:.3f} % needs M2 wider than the model allows")
                low = high
            width = brentq(lambda value: worst_fpn(value)[1][1] - fpn_target, low, high, xtol=1e-4)
            width = snap(width, SIZE_GRID, up=True)
        length = snap(self.m2_length(design, width), SIZE_GRID)
        if not self.fits(design, width, length):
            raise self.strip_refusal(design, width, length, target_text)
        p = dict(design.params(), m2_w=width, m3_w=width, m2_l=length)
        corner, fpn = worst_of(p, self.table, self.corners, "fpn_pct")
        self.report(f"pixel-sizer: step 3: M2 and M3 W = {width:.2f} um, M2 L = {length:.2f} um: "
                    f"{full_scale_at_tt(p, self.table) * 1e6:.3f} uA at tt for the {self.targets['fullscale_current_ua']} "
                    f"uA target; FPN {fpn:.3f} % at {corner} against {fpn_target:.3f} %; strip "
                    f"{length + design.m3_l:.2f} of {self.budget(design):.3f} um")
        return width, length

    def check_full_scale(self, p):
        row = self.rows["fullscale_current"]
        margin = self.margin("fullscale_current")
        least, greatest = row.least * (1.0 + margin), row.greatest * (1.0 - margin)
        for corner in self.corners:
            current = full_scale_at(p, self.table, corner.name) * 1e6
            if not least <= current <= greatest:
                raise SizerError(
                    f"fullscale_current_ua = {self.targets['fullscale_current_ua']} gives {current:.3f} uA at "
                    f"{corner.name}, outside {row.least:g} to {row.greatest:g} uA less the {margin * 100:.1f} % "
                    f"margin ({least:.3f} to {greatest:.3f} uA); pixel-sizer size --window gives the targets that fit")

    # step 4
    def select_length(self, design):
        target = self.target("linearity", "linearity_pct")
        length = self.pfet_limits["l_min_um"]
        corner, linearity = worst_of(dict(design.params(), m3_l=length), self.table, self.corners, "linearity_pct")

        # a longer M3 only adds drop, so the shortest one is the only candidate
        if linearity > target:
            raise SizerError(f"the predicted linearity is {linearity:.3f} % at {corner} with the shortest M3 "
                             f"({length} um), above the target of {target:.3f} %")
        self.report(f"pixel-sizer: step 4: M3 L = {length:.2f} um, the shortest: linearity {linearity:.3f} % at "
                    f"{corner} against {target:.3f} %")
        return length

    def check_triode(self, p):
        """M2 stays in triode at the reset level at every corner."""
        for corner in self.corners:
            pfet = lookup.triode(self.table, corner.name, PFET, p["m2_w"], p["m2_l"])
            vtp = pfet["vt_v"]
            beta2 = predict.pfet_beta(pfet, p["m2_w"], p["m2_l"], p["vdd"] - p["vreset"] - vtp)
            beta3 = predict.pfet_beta(pfet, p["m3_w"], p["m3_l"], p["vcol"] - vtp)
            vsd2 = float(pixel.vsd2_exact(p["vreset"], p["vdd"], p["vcol"], vtp, beta2, beta3))
            if not pixel.reset_holds(p["vreset"], p["vdd"], vtp, vsd2):
                raise SizerError(f"the reset level {p['vreset']:.3f} V leaves M2 out of triode at {corner.name}: "
                                 f"Vdd - |VtP| - vreset = {pixel.reset_margin(p['vreset'], p['vdd'], vtp):.3f} V "
                                 f"against Vsd2 = {vsd2:.3f} V")

    def first_design(self):
        """MR from step 1, M2 and M3 at the least width, and the photodiode that leaves."""
        mr_w, mr_l = self.reset_switch()
        width = self.pfet_limits["w_min_um"]
        d1_w, d1_l = self.photodiode(width, mr_w)
        return Design(self.tt.vdd, self.targets["vcol"], self.targets["integration_range_v"] + 0.02, mr_w, mr_l,
                      width, 8.0, self.pfet_limits["l_min_um"], d1_w, d1_l, self.layout["c_rst_wire"])

    def size(self):
        design = self.first_design()
        self.report(f"pixel-sizer: step 1: MR = {design.mr_w} x {design.mr_l} um, the kit minimum")

        # repeat steps 2 to 5 until the sizes settle, because the pixel capacitance ties them together
        for number in range(1, PASSES + 1):
            self.report(f"pixel-sizer: pass {number}")
            before = (design.vreset, design.m2_w, design.m2_l, design.m3_l, design.d1_w, design.d1_l)
            design.vreset = self.reset_level(design)
            design.m2_w, design.m2_l = self.readout(design)
            design.m3_l = self.select_length(design)
            design.d1_w, design.d1_l = self.photodiode(design.m2_w, design.mr_w)
            self.report_photodiode(design)
            if (design.vreset, design.m2_w, design.m2_l, design.m3_l, design.d1_w, design.d1_l) == before:
                break
        else:
            raise SizerError(f"the sizes did not settle in {PASSES} passes of steps 2 to 5")

        p = design.params()
        self.check_full_scale(p)
        self.check_triode(p)

        # steps 6 and 8 on the sized pixel
        self.resets = {corner.name: reset_current(p, self.table, corner) for corner in self.corners}
        self.full_scales = {corner.name: full_scale_at(p, self.table, corner.name) for corner in self.corners}
        self.pixel_fpn = {corner.name: fpn_at(p, self.table, corner) for corner in self.corners}
        conveyor = column.ConveyorSizer(self, START, self.resets, self.full_scales, self.pixel_fpn)
        _, self.settle_corner = conveyor.size(design)
        self.step_corner = conveyor.step_corners[STEP_LOAD]
        self.column_load = None
        if self.targets["c_col_pf"] > 1.0 + 1e-9:
            label = column.load_label(self.targets["c_col_pf"])
            self.column_load = (label, conveyor.step_corners[label])
        self.conveyor = conveyor.values
        self.conveyor_sizer = conveyor
        return design

    def values(self, design):
        """Every value of the parameter file for a sized design, with the layout's figures."""
        return {**self.layout, **design.params(), **conveyor_values(self.sections())}

    def sections(self):
        """The conveyor's part of the parameter file with the sized values."""
        return [(title, [(name, self.conveyor[name]) for name in names]) for title, names in SECTIONS]

    def report_photodiode(self, design):
        figures = estimate(design.params(), self.table, self.tt)
        hot = [estimate(design.params(), self.table, corner) for corner in self.corners if corner.temp_c > 27]
        saturation = min(row["t_sat_ms"] for row in hot) if hot else math.inf
        kt_c = math.sqrt(1.380649e-23 * (self.tt.temp_c + 273.15) / (figures["cpix_ff"] * 1e-15)) * 1e6
        self.report(f"pixel-sizer: step 5: D1 = {design.d1_w:.3f} x {design.d1_l:.3f} um: C_pix {figures['cpix_ff']:.1f} fF, "
                    f"{figures['conversion_gain_uv']:.3f} uV per electron, saturation {figures['saturation_charge_ke']:.0f} ke, "
                    f"kT/C {kt_c:.0f} uV rms, dark current {figures['i_dark_fa']:.1f} fA at tt, dark saturation "
                    f"{saturation:.2f} ms at the hot corners")


# full-scale window

@dataclass(frozen=True)
class Window:
    least_ua: float
    greatest_ua: float
    low_reason: str
    high_reason: str


def window(sizer):
    """The full-scale targets at tt that meet the fullscale_current row at every corner and fit the strip."""
    design = sizer.first_design()
    row = sizer.rows["fullscale_current"]
    margin = sizer.margin("fullscale_current")
    shortest, longest = sizer.pfet_limits["l_min_um"], sizer.pfet_limits["l_max_um"]

    def params(length):
        return dict(design.params(), m2_l=length)

    def spread(length):
        """Least and greatest corner current over the tt current, and where each falls."""
        p = params(length)
        tt = full_scale_at_tt(p, sizer.table)
        currents = {corner.name: full_scale_at(p, sizer.table, corner.name) / tt for corner in sizer.corners}
        low, high = min(currents, key=currents.get), max(currents, key=currents.get)
        return (low, currents[low]), (high, currents[high])

    def length_for(current):
        # a current past the model's bins takes the bin's edge; the model's edges are weighed below
        excess = lambda length: full_scale_at_tt(params(length), sizer.table) - current
        if excess(shortest) <= 0.0:
            return shortest
        if excess(longest) >= 0.0:
            return longest
        return brentq(excess, shortest, longest, xtol=1e-5)

    # iterate each corner edge, because the spread moves a little with M2's length
    edges = {}
    for side, bound, pick in (("low", row.least * (1.0 + margin), 0), ("high", row.greatest * (1.0 - margin), 1)):
        current = bound * 1e-6
        for _ in range(10):
            corner, ratio = spread(length_for(current))[pick]
            current = bound * 1e-6 / ratio
        edges[side] = (current, corner, bound)

    # take the strip's and the model's edges
    strip = min(sizer.budget(design) - design.m3_l, longest)
    strip_current = full_scale_at_tt(params(strip), sizer.table)
    model_current = full_scale_at_tt(params(shortest), sizer.table)
    low_current, low_corner, low_bound = edges["low"]
    high_current, high_corner, high_bound = edges["high"]
    if strip_current > low_current:
        what = "the strip's length budget" if strip < longest else "the model's longest M2"
        low = (strip_current, f"{what}: M2 = {design.m2_w:.2f} x {strip:.2f} um beside M3's {design.m3_l} um "
                              f"at pitch_um = {sizer.targets['pitch_um']}")
    else:
        low = (low_current, f"{low_corner} falls to {low_bound:.3f} uA, the row's {row.least:g} uA plus its "
                            f"{margin * 100:.1f} % margin")
    if model_current < high_current:
        high = (model_current, f"the model's shortest M2, {shortest} um")
    else:
        high = (high_current, f"{high_corner} reaches {high_bound:.3f} uA, the row's {row.greatest:g} uA less its "
                              f"{margin * 100:.1f} % margin")
    return Window(low[0] * 1e6, high[0] * 1e6, low[1], high[1])


def tool_figure(row, line, params, table, corner):
    """The look-up prediction of one measured line, and the measurement it compares with."""
    if row in ROWS:
        figures = estimate(params, table, corner)
        if row == "integration_range":
            return figures["reset_loss_mv"] * 1e-3, params["vreset"] - line.value
        key = {"fullscale_current": "i_fs_ua", "fpn": "fpn_pct", "linearity": "linearity_pct"}[row]
        return figures[key], line.value
    pixel_figures = estimate(params, table, corner)
    if row == "column_fpn":
        pfet = lookup.triode(table, corner.name, PFET, params["m2_w"], params["m2_l"])
        return predict.column_fpn(params, pfet, table, corner.name, pixel_figures["fpn_pct"]), line.value
    i_reset, i_fs = pixel_figures["i_reset_ua"] * 1e-6, pixel_figures["i_fs_ua"] * 1e-6
    load = line.point.split("=")[-1] if row == "stability" else None
    loads = column.step_loads(float(load[:-1]) * (1e-3 if load.endswith("f") else 1.0)) if load else predict.STEP_LOADS
    _, figures = column.figures(params, table, corner, i_reset, loads, i_fs if row == "settling" else None)
    key = {"conveyor_iq": "iq_ua", "rin_ratio": "rin_ratio", "settling": "settle_us"}.get(row, f"overshoot_{load}_pct")
    return figures[key], line.value


def measured_departures(values, params, table, limits=LIMITS, rows=ROWS + CONVEYOR_ROWS):
    """Largest departure in % of each sized row's look-up prediction from a sign-off run's values.

    Each departure is taken against the measurement, or against FLOOR_SHARE of the limit when the
    measurement lies below that.
    """
    corners, specification = read_limits(limits)
    measured = read_values(values, corners, specification)
    by_name = {corner.name: corner for corner in select("all", limits)}
    departures = {}
    for row in rows:
        lines = measured[(measured["row"] == row) & measured["value"].notna()]
        if lines.empty:
            raise SizerError(f"{values}: no value of row {row}")
        limit = specification[row].greatest if row != "integration_range" else None
        worst = None
        for line in lines.itertuples(index=False):
            tool, spice = tool_figure(row, line, params, table, by_name[line.corner])
            scale = abs(spice) if limit is None else max(abs(spice), FLOOR_SHARE * limit)
            departure = float(abs(tool - spice) / scale * 100.0)
            if worst is None or departure > worst[0]:
                worst = (departure, line.where)
        departures[row] = worst
    return departures


def conveyor_values(sections):
    return {name: value for _, pairs in sections for name, value in pairs}


def sized_params(targets, table, layout, limits=LIMITS, report=print):
    """Every value the sizer would write for these targets, with the layout's figures, sized in-process."""
    sizer = Sizer(targets, table, layout, limits, report=report)
    return sizer.values(sizer.size())
