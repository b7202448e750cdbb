"""Conveyor sizing"""
import math
from functools import lru_cache

from . import SizerError, lookup, opamp, predict, spice, stages
from .devices import PFET
from .kit import mim_model
from .opamp import LEAST_PIXEL_CURRENT

X_POLE_RATIO = 5.0
ZERO_RATIO = 4.0

# the first stage keeps the first cut's 0.5 uA tail until settling sizes the crossover
TAIL_CURRENT = 0.5e-6
IBIAS_GRID_UA = (0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5)
PASSES = 8
COUNTS = ("cv_tail_n", "cv_sink_n", "cv_std_n", "cv_cc_n")


@lru_cache(maxsize=None)
def mim_at(cap):
    return mim_model(spice.kit_library(), cap)


def load_label(c_col_pf):
    return f"{c_col_pf:g}p"


def step_loads(c_col_pf):
    """The specification's 10 fF and 1 pF, and the targets' column load when it is another."""
    loads = list(predict.STEP_LOADS)
    if not any(math.isclose(c_col_pf * 1e-12, value) for _, value in loads):
        loads.append((load_label(c_col_pf), c_col_pf * 1e-12))
    return tuple(loads)


def figures(p, table, corner, i_reset, loads=predict.STEP_LOADS, i_fs=None):
    """The conveyor's stages and predicted figures at one corner from the look-up table, with the settling
    time at 1 pF when the full-scale current is given."""
    stage = stages.estimate(p, table, corner.name)
    pfet = lookup.triode(table, corner.name, PFET, p["m2_w"], p["m2_l"])
    currents, mim = list(stages.MF_CURRENTS), mim_at(corner.cap)
    results = predict.conveyor_figures(p, stage, currents, mim, pfet, i_reset, loads)
    if i_fs is not None:
        results["settle_us"] = predict.settling_figure(p, stage, currents, mim, pfet, i_reset, i_fs)
    return stage, results


def pole_and_zero(p, stage, cap, c_col):
    """MF's X pole with c_col at the least pixel current, and the Miller zero, each over the crossover."""
    gm_f, _ = predict.mf_conductances(stage, list(stages.MF_CURRENTS), LEAST_PIXEL_CURRENT)
    cc = predict.miller_capacitance(p, mim_at(cap))
    crossover = stage["gm_pair_s"] / cc
    return gm_f / c_col / crossover, stage["gm_drive_s"] / cc / crossover


class ConveyorSizer:
    """Steps 6 to 8: the bias unit and unit counts, the devices, then the Miller capacitor, at every corner."""

    def __init__(self, sizer, values, resets, full_scales=None, pixel_fpn=None):
        self.sizer = sizer
        self.values = dict(values)
        self.resets = resets
        self.full_scales = sizer.full_scales if full_scales is None else full_scales
        self.pixel_fpn = sizer.pixel_fpn if pixel_fpn is None else pixel_fpn
        self.offset = None
        self.sized = False
        self.pairs = {}
        self.std_floor = 1
        self.maxima = {name: int(sizer.layout[name.replace("_n", "_max")]) for name in COUNTS}
        self.loads = step_loads(sizer.targets["c_col_pf"])

    def params(self, design, **changes):
        return {**self.sizer.layout, **design.params(), **self.values, **changes}

    def at_corners(self, p):
        return {corner.name: figures(p, self.sizer.table, corner, self.resets[corner.name], self.loads,
                                     self.full_scales.get(corner.name))[1]
                for corner in self.sizer.corners}

    def least_ratio(self, p, index):
        c_col = max(1e-12, self.sizer.targets["c_col_pf"] * 1e-12)
        return min(pole_and_zero(p, stages.estimate(p, self.sizer.table, corner.name), corner.cap, c_col)[index]
                   for corner in self.sizer.corners)

    def least_count(self, name, design, fits, least=1, **changes):
        """The fewest units of one bank, from least up, for which fits(p) holds, or None."""
        for count in range(least, self.maxima[name] + 1):
            if fits(self.params(design, **changes, **{name: count})):
                return count
        return None

    # step 6
    def bias(self, design):
        budget = self.sizer.target("conveyor_iq", None)
        best = None
        for ibias in IBIAS_GRID_UA:
            choice = {"cv_ibias": ibias, "cv_tail_n": math.ceil(TAIL_CURRENT / (ibias * 1e-6) - 1e-9)}
            if choice["cv_tail_n"] > self.maxima["cv_tail_n"]:
                continue
            for name, index, ratio in (("cv_sink_n", 1, ZERO_RATIO), ("cv_std_n", 0, X_POLE_RATIO)):
                least = self.std_floor if name == "cv_std_n" else 1
                count = self.least_count(name, design, lambda p: self.least_ratio(p, index) >= ratio, least, **choice)
                if count is None:
                    break
                choice[name] = count
            else:
                results = self.at_corners(self.params(design, **choice))
                corner = max(results, key=lambda name: results[name]["iq_ua"])
                iq = results[corner]["iq_ua"]
                if iq <= budget and (best is None or iq < best[0] - 1e-9):
                    best = (iq, corner, choice)
        if best is None:
            raise SizerError(f"no bias unit of {', '.join(f'{value:g}' for value in IBIAS_GRID_UA)} uA meets the "
                             f"conveyor_iq target of {budget:.3f} uA with the X pole {X_POLE_RATIO:g} times and the "
                             f"Miller zero {ZERO_RATIO:g} times above the crossover at every corner")
        iq, corner, choice = best
        self.values.update(choice)
        self.sizer.report(f"pixel-sizer: step 6: IBIAS unit {choice['cv_ibias']:g} uA, {choice['cv_tail_n']} tail, "
                          f"{choice['cv_sink_n']} sink and {choice['cv_std_n']} standing units: Iq {iq:.3f} uA at "
                          f"{corner} against {budget:.3f} uA")

    # step 8
    def miller(self, design):
        """The fewest MIM units that hold the overshoot and the settling time at 1 pF, or the fewest that hold the
        overshoot when none holds both; keeps the settling figure and whether it is held in self.settling, and
        returns the corners of the worst predicted overshoot and settling time."""
        target = self.sizer.target("stability", None)
        settle_target = self.sizer.target("settling", None)
        keys = [f"overshoot_{label}_pct" for label, _ in self.loads]
        held = None
        for count in range(1, self.maxima["cv_cc_n"] + 1):
            results = self.at_corners(self.params(design, cv_cc_n=count))
            overshoot, corner, key = max((results[name][key], name, key) for name in results for key in keys)
            settle_corner = max(results, key=lambda name: results[name]["settle_us"])
            settle = results[settle_corner]["settle_us"]
            if overshoot > target:
                continue
            if held is None:
                held = (count, overshoot, corner, key, settle, settle_corner, results)
            if settle <= settle_target:
                held = (count, overshoot, corner, key, settle, settle_corner, results)
                break
        if held is None:
            raise SizerError(f"the overshoot target of {target:.2f} % is missed with the most MIM units "
                             f"({self.maxima['cv_cc_n']}): {overshoot:.2f} % at {corner}")
        count, overshoot, corner, key, settle, settle_corner, results = held
        met = settle <= settle_target
        self.values["cv_cc_n"] = count

        # keep the worst corner of each column load for step 9's step runs
        self.step_corners = {label: max(results, key=lambda name: results[name][f"overshoot_{label}_pct"])
                             for label, _ in self.loads}
        self.sizer.report(f"pixel-sizer: step 8: Miller capacitor of {count} MIM units: overshoot {overshoot:.2f} % "
                          f"at {corner} with {key[10:-5]} {key[-5]}F against {target:.2f} %; settling "
                          f"{settle:.3f} us at {settle_corner} with 1 pF against {settle_target:.3f} us"
                          f"{'' if met else ', missed'}")
        self.settling = (settle, settle_corner, settle_target, met)
        return corner, settle_corner

    # step 7
    def devices(self, design):
        """The units' lengths and widths, the pair and load for the column offset, the drive and MF."""
        step = opamp.OpampSizer(self)
        p = self.params(design)
        units, (corner, unit), error = step.units(p)
        p.update(units)
        # the pair and load move only with the first stage's bias and the standing diode's length
        key = tuple(p[name] for name in ("cv_ibias", "cv_bias_w", "cv_bias_l", "cv_tail_n", "cv_std_l"))
        if key not in self.pairs:
            chosen, offset = step.pair_and_load(p)
            self.pairs[key] = ({name: chosen[name] for name in opamp.PAIR_AND_LOAD}, offset)
        sizes, self.offset = self.pairs[key]
        p.update(sizes)
        # the drive and MF never narrow within one sizing, because the sink count and the drive's width, and the
        # standing count and MF's width, move each other
        least = self.values["cv_drive_w"] if self.values["cv_drive_l"] == p["cv_load_l"] and self.sized else 0.0
        p, share = step.feedback(step.drive(p, least), self.values["cv_mf_w"] if self.sized else 0.0)
        self.sized = True
        self.values.update({name: p[name] for name in opamp.SIZED})
        fpn, fpn_corner, area, target, met = self.offset
        report = self.sizer.report
        report(f"pixel-sizer: step 7: units {p['cv_bias_w']:g} x {p['cv_bias_l']:g} um (nfet) and {p['cv_std_w']:g} x "
               f"{p['cv_std_l']:g} um (pfet), nearest their bounds at {unit} {error * 100:.1f} % at {corner} "
               f"(tail and sink current error within {opamp.UNIT_ERROR * 100:g} %, standing gds within "
               f"{opamp.STANDING_SHARE * 100:g} % of MF's gm)")
        report(f"pixel-sizer: step 7: pair {p['cv_pair_w']:g} x {p['cv_pair_l']:g} um, load {p['cv_load_w']:g} x "
               f"{p['cv_load_l']:g} um ({area:.0f} um2 of gate): column FPN {fpn:.4f} at {fpn_corner} against "
               f"{target:.4f}{'' if met else ', missed: the least that the trials reach'}")
        margin, corner = step.headroom(p)
        report(f"pixel-sizer: step 7: drive {p['cv_drive_w']:g} x {p['cv_drive_l']:g} um, MF {p['cv_mf_w']:g} x "
               f"{p['cv_mf_l']:g} um, {share * 100:.0f} % of its gm/ID kept at full scale against "
               f"{opamp.MF_GMID_SHARE * 100:g} %: the pair's headroom at vcol = {step.top:.2f} V is {margin * 1e3:.0f} mV over "
               f"its need at {corner}")

    def size(self, design):
        """Steps 6, 7 and 8 until the sizes settle, because the currents, the devices and the Miller capacitor
        move one another; while step 8 misses the settling time, step 6 starts the standing units one higher,
        because a higher X pole lets the loop settle faster, until the quiescent budget or the bank stops it.

        Returns the corners of the worst predicted overshoot and settling time. The worst corner of each
        column load's overshoot is kept in self.step_corners.
        """
        best = None
        while True:
            try:
                corners = self.settle(design)
            except SizerError as error:
                if best is None:
                    raise
                self.sizer.report(f"pixel-sizer: steps 6 to 8 with {self.std_floor} standing units or more: {error}")
                break
            if best is None or self.settling[0] < best[2][0]:
                best = (dict(self.values), self.offset, self.settling, corners, dict(self.step_corners))
            if self.settling[3] or self.std_floor >= self.maxima["cv_std_n"]:
                break
            self.std_floor = max(self.std_floor, int(self.values["cv_std_n"])) + 1
        self.values, self.offset, self.settling, corners, self.step_corners = best
        if not self.settling[3]:
            settle, corner, target, _ = self.settling
            self.sizer.report(f"pixel-sizer: the settling time is not held: {settle:.3f} us at {corner} against "
                              f"{target:.3f} us, the least that the standing units reach")
        return corners

    def settle(self, design):
        for _ in range(PASSES):
            before = dict(self.values)
            self.bias(design)
            self.devices(design)
            corners = self.miller(design)
            if self.values == before:
                return corners
        raise SizerError(f"the conveyor's sizes did not settle in {PASSES} passes of steps 6 to 8")
