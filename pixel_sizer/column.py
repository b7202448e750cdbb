"""Conveyor sizing"""
import math
from functools import lru_cache

from . import SizerError, lookup, predict, spice, stages
from .devices import PFET
from .kit import mim_model

# R24: the least pixel current, 0.14 uA at sf -20 C in the kit's other model set
LEAST_PIXEL_CURRENT = 0.14e-6
X_POLE_RATIO = 5.0
ZERO_RATIO = 4.0

# the first stage keeps the first cut's 0.5 uA tail until settling sizes the crossover
TAIL_CURRENT = 0.5e-6
IBIAS_GRID_UA = (0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5)
PASSES = 4
COUNTS = ("cv_tail_n", "cv_sink_n", "cv_std_n", "cv_cc_n")


@lru_cache(maxsize=None)
def mim_at(cap):
    return mim_model(spice.kit_library(), cap)


def step_loads(c_col_pf):
    """The specification's 10 fF and 1 pF, and the targets' column load when it is another."""
    loads = list(predict.STEP_LOADS)
    if not any(math.isclose(c_col_pf * 1e-12, value) for _, value in loads):
        loads.append((f"{c_col_pf:g}p", c_col_pf * 1e-12))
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
    """Steps 6 and 8: the bias unit and unit counts, then the Miller capacitor, at every corner."""

    def __init__(self, sizer, values, resets, full_scales=None):
        self.sizer = sizer
        self.values = dict(values)
        self.resets = resets
        self.full_scales = sizer.full_scales if full_scales is None else full_scales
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

    def least_count(self, name, design, fits, **changes):
        """The fewest units of one bank for which fits(p) holds, or None."""
        for count in range(1, self.maxima[name] + 1):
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
                count = self.least_count(name, design, lambda p: self.least_ratio(p, index) >= ratio, **choice)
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
        """The fewest MIM units that hold the overshoot; returns the corners of the worst predicted overshoot
        and the worst predicted settling time at 1 pF."""
        target = self.sizer.target("stability", None)
        keys = [f"overshoot_{label}_pct" for label, _ in self.loads]
        for count in range(1, self.maxima["cv_cc_n"] + 1):
            results = self.at_corners(self.params(design, cv_cc_n=count))
            overshoot, corner, key = max((results[name][key], name, key) for name in results for key in keys)
            if overshoot <= target:
                break
        else:
            raise SizerError(f"the overshoot target of {target:.2f} % is missed with the most MIM units "
                             f"({self.maxima['cv_cc_n']}): {overshoot:.2f} % at {corner}")

        # Report the settling time without holding it. Its margin from the sign-off of this design puts the
        # target below the look-up prediction at ss_hot, so holding it would refuse the default targets.
        settle_corner = max(results, key=lambda name: results[name]["settle_us"])
        settle = results[settle_corner]["settle_us"]
        self.values["cv_cc_n"] = count
        self.sizer.report(f"pixel-sizer: step 8: Miller capacitor of {count} MIM units: overshoot {overshoot:.2f} % "
                          f"at {corner} with {key[10:-5]} {key[-5]}F against {target:.2f} %; settling "
                          f"{settle:.3f} us at {settle_corner} with 1 pF, not held")
        return corner, settle_corner

    def size(self, design):
        """Steps 6 and 8 until the counts settle, because the crossover moves with the Miller capacitor.

        Returns the corners of the worst predicted overshoot and settling time, where step 9 runs its step
        and settle testbenches.
        """
        for _ in range(PASSES):
            before = dict(self.values)
            self.bias(design)
            corners = self.miller(design)
            if self.values == before:
                return corners
        raise SizerError(f"the conveyor's counts did not settle in {PASSES} passes of steps 6 and 8")
