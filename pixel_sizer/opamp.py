"""Step 7: the op-amp's and MF's device sizes by gm/ID"""
import math

import numpy as np

from . import SizerError, lookup, predict, stages
from .kit import NFET, PFET

# widths that step 7 tries, in um
WIDTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 24.0, 32.0)

# R1: the conveyor holds vcol up to VDD less this, in V
VCOL_HEADROOM = 0.2

# a saturated device keeps its Vds this far above 2 / (gm/ID), in V
SATURATION_MARGIN = 0.1

# a tail or sink unit's current may move by this share between its diode's Vds and its own, because they set
# the crossover and the Miller zero
UNIT_ERROR = 0.05

# the standing units' output conductance may be this share of MF's gm at the least pixel current, so that MF
# sets X's pole; their current reaches steps 6 and 8 with its own error, and at vcol 3.05 V and above the
# units sit so near saturation that a current bound of 10 % holds at no length
STANDING_SHARE = 0.10

# the units are never narrower than this, in um: the look-up table holds every device at W = 4 um, and at the
# kit's least width, 0.42 um, the narrow-width effect moved a unit's current 6.0 % off the device table's
UNIT_LEAST_W = 1.0

# MF keeps this share of its gm/ID at the least pixel current up to the greatest full-scale current
MF_GMID_SHARE = 0.9

# R24: the least pixel current, 0.14 uA at sf -20 C in the kit's other model set; step 6 places the X pole there
LEAST_PIXEL_CURRENT = 0.14e-6

# the values that step 7 writes
SIZED = ("cv_bias_w", "cv_bias_l", "cv_std_w", "cv_std_l", "cv_pair_w", "cv_pair_l", "cv_load_w", "cv_load_l",
         "cv_drive_w", "cv_drive_l", "cv_mf_w", "cv_mf_l")

PAIR_AND_LOAD = ("cv_pair_w", "cv_pair_l", "cv_load_w", "cv_load_l")

# the widest trial widths of the pair and of the load that are judged when none meets the target
FALLBACK_TRIALS = 3


def gm_id(device, vgs, vds):
    return device.at("GM", vgs, vds) / device.at("ID", vgs, vds)


def width_for_gm_id(device, current, target, vds):
    """Width in um at which a device carries current at the given gm/ID, from the table's gm/ID against Vgs."""
    ratios = np.array([gm_id(device, vgs, vds) for vgs in device.vgs])
    # take the falling side, from weak into strong inversion
    top = int(np.argmax(ratios))
    falling = ratios[top:]
    if not falling[-1] <= target <= falling[0]:
        raise SizerError(f"{device.name}: gm/ID of {target:g} S/A lies outside the table's {falling[-1]:.1f} to "
                         f"{falling[0]:.1f} S/A at Vds = {vds:.2f} V")
    vgs = float(np.interp(-target, -falling, device.vgs[top:]))
    return current / device.at("ID", vgs, vds)


def span(length, fingers, sd):
    """Diffusion width across a device of given gate length and fingers, as the kit's generator draws it."""
    return fingers * length + (fingers + 1) * sd


def floorplan(values, layout, pitch):
    """Why the conveyor's rows cannot hold these lengths, or None when they fit (layout/conveyor.tcl)."""
    sd, gap, nx0, px0 = (layout[name] for name in ("cv_sd", "cv_dev_gap", "cv_nx0", "cv_px0"))
    drive = span(values["cv_drive_l"], 1, sd)
    load = span(values["cv_load_l"], 2, sd)
    source = span(values["cv_std_l"], 1, sd)
    row = drive + load + source + 2.0 * gap
    if row > pitch - 2.0 * px0 + 1e-9:
        return (f"the n-well row needs {row:.2f} um for the drive, the load and the standing diode, and a "
                f"{pitch:g} um column holds {pitch - 2.0 * px0:.2f} um")
    # MF lies turned above the n-well row, from the GATE trunk on the drive's left contact to the right
    reach = px0 + sd / 2.0 + layout["cv_mf_reach"] + values["cv_mf_w"]
    if reach > pitch - px0 + 1e-9:
        return f"MF ({values['cv_mf_w']:g} um wide) reaches x = {reach:.2f} um, past the n-well's {pitch - px0:.2f} um"

    trunk = layout["cv_trunk_pitch"]
    mirror = px0 + drive + gap + load - sd / 2.0
    left = mirror - trunk - (2.0 * sd + 1.5 * values["cv_pair_l"])
    pair = span(values["cv_pair_l"], 2, sd)
    if left < nx0 - 1e-9 or left + pair > pitch - nx0 + 1e-9:
        return f"the input pair ({pair:.2f} um) does not fit under the mirror at x = {left:.2f} um"

    # the OUT1 trunk, one left of the pair's VREF gate, clears the GATE trunk on the drive's left contact
    out1 = left + sd + values["cv_pair_l"] / 2.0 - trunk
    if out1 - (px0 + sd / 2.0) < trunk - 1e-9:
        return f"the OUT1 trunk at x = {out1:.2f} um comes within a trunk pitch of the GATE trunk"

    # the PBIAS trunk on the standing diode's gate clears the IBIAS trunk on the bias diode's gate
    pbias = pitch - px0 - sd - values["cv_std_l"] / 2.0
    ibias = pitch - nx0 - sd - values["cv_bias_l"] / 2.0
    if abs(pbias - ibias) < trunk - 1e-9:
        return f"the PBIAS trunk at x = {pbias:.2f} um comes within a trunk pitch of the IBIAS trunk"
    return None


class OpampSizer:
    """Step 7 for one conveyor sizer: each rule at every corner, from the look-up table."""

    def __init__(self, conveyor):
        self.conveyor = conveyor
        self.sizer = conveyor.sizer
        self.table = self.sizer.table
        self.lengths = self.table["conditions"]["gmid"]["L"]
        self.top = self.sizer.tt.vdd - VCOL_HEADROOM
        self.slopes = None
        for name in ("cv_sd", "cv_dev_gap", "cv_nx0", "cv_px0", "cv_trunk_pitch", "cv_mf_reach"):
            if name not in self.sizer.layout:
                raise SizerError(f"the layout figures lack {name}")

    def triode(self, corner, p):
        return lookup.triode(self.table, corner, PFET, p["m2_w"], p["m2_l"])

    def slice(self, corner, kind, length):
        return stages.slice_of(self.table, corner, kind, length)

    # the units' lengths and widths
    def unit_errors(self, p, corner):
        """Each bank's figure against its bound: the tail and sink units' current error between their diode's
        Vds and their own, and the standing units' output conductance over MF's gm at the least pixel current."""
        stage = stages.estimate(p, self.table, corner)
        device, vgs = stages.bias_unit(self.table, corner, p["cv_ibias"] * 1e-6, p["cv_bias_w"], p["cv_bias_l"])
        tail = stages.mirrored(device, vgs, vgs, stage["v_tail_v"]) - 1.0
        sink = stages.mirrored(device, vgs, vgs, stage["v_gate_v"]) - 1.0
        gm_f, _ = predict.mf_conductances(stage, list(stages.MF_CURRENTS), LEAST_PIXEL_CURRENT)
        return {"tail": tail, "sink": sink, "standing": stage["gds_std_s"] / gm_f}

    def unit_widths(self, p):
        """The bias and standing units' widths at gm/ID = 2 / (VCOL_HEADROOM - 0.05 V) at tt: the standing units
        keep their Vsd of VDD - vcol saturated with vcol at its top, and the bias units share their inversion."""
        target = 2.0 / (VCOL_HEADROOM - 0.05)
        ibias = p["cv_ibias"] * 1e-6
        bias = self.slice("tt", NFET, p["cv_bias_l"])
        std = self.slice("tt", PFET, p["cv_std_l"])
        widths = {"cv_bias_w": width_for_gm_id(bias, ibias, target, 1.0),
                  "cv_std_w": width_for_gm_id(std, ibias, target, VCOL_HEADROOM)}
        return {name: max(UNIT_LEAST_W, snap_width(value)) for name, value in widths.items()}

    def units(self, p):
        """For the nfet units (tail and sink) and for the standing units each, the shortest length of the table
        at which the bank's figure of unit_errors stays within its bound at every corner, and the widths at
        those lengths; the standing diode is never shorter than the bias units, whose gate trunks sit side by
        side. Returns the sizes, and the figure nearest its bound with its bank and corner."""
        chosen, worst = {}, None
        for prefix, names, bound in (("cv_bias", ("tail", "sink"), UNIT_ERROR), ("cv_std", ("standing",), STANDING_SHARE)):
            for length in self.lengths:
                if prefix == "cv_std" and length < chosen["cv_bias_l"]:
                    continue
                q = dict(p, **chosen, **{f"{prefix}_l": length})
                q.update(self.unit_widths(q))
                errors = {(corner.name, name): value for corner in self.sizer.corners
                          for name, value in self.unit_errors(q, corner.name).items() if name in names}
                key = max(errors, key=lambda item: abs(errors[item]))
                if abs(errors[key]) <= bound:
                    chosen.update({f"{prefix}_w": q[f"{prefix}_w"], f"{prefix}_l": length})
                    if worst is None or abs(errors[key]) / bound > abs(worst[1]) / worst[2]:
                        worst = (key, errors[key], bound)
                    break
            else:
                raise SizerError(f"no length of the table holds the {' and '.join(names)} units within "
                                 f"{bound * 100:g} % at every corner; the worst is {key[1]} at {key[0]}, "
                                 f"{errors[key] * 100:.1f} %")
        (corner, name), error, _ = worst
        return chosen, (corner, name), error

    # the input pair and its load
    def headroom(self, p, sides=("mirror", "out1")):
        """The least margin over the corners of the pair's Vds above 2 / (gm/ID) + SATURATION_MARGIN, on the
        mirror's side and on the drive's (OUT1) side, with vcol at its top, and the corner where it falls."""
        least = None
        for corner in self.sizer.corners:
            q = dict(p, vcol=self.top)
            i_tail, tail, mirror, first, _ = stages.first_stage(
                self.table, corner.name, q["vdd"], q["vcol"], q["cv_ibias"] * 1e-6, (q["cv_bias_w"], q["cv_bias_l"]),
                int(q["cv_tail_n"]), (q["cv_pair_w"], q["cv_pair_l"]), (q["cv_load_w"], q["cv_load_l"]))
            need = 2.0 * (i_tail / 2.0) / first["gm"] + SATURATION_MARGIN
            drains = []
            if "mirror" in sides:
                drains.append(mirror)
            if "out1" in sides:
                stage = stages.estimate(q, self.table, corner.name)
                drive = self.slice(corner.name, PFET, q["cv_drive_l"])
                drains.append(q["vdd"] - drive.vgs_for(stage["i_sink_a"] / q["cv_drive_w"], q["vdd"] - stage["v_gate_v"]))
            margin = min(drains) - tail - need
            if least is None or margin < least[0]:
                least = (margin, corner.name)
        return least

    def column_fpn(self, p, corners=None):
        """The worst predicted column FPN over the corners, and its corner; the pixel's slope and FPN do not
        move with the conveyor's sizes, so they are taken once."""
        if self.slopes is None:
            self.slopes = {corner.name: predict.offset_slope(p, self.triode(corner.name, p)) for corner in self.sizer.corners}
        values = {}
        for corner in corners or [corner.name for corner in self.sizer.corners]:
            values[corner] = predict.column_fpn(p, None, self.table, corner, self.conveyor.pixel_fpn[corner],
                                                self.slopes[corner])
        worst = max(values, key=values.get)
        return values[worst], worst

    def pair_and_load(self, p):
        """The least gate area of the pair and load whose worst predicted column FPN meets its target, with the
        pair's headroom at every corner and the rows' fit; the least FPN that fits when none meets it."""
        target = self.sizer.target("column_fpn", "column_fpn")
        pitch = self.sizer.targets["pitch_um"]
        combos = []
        for pair_l in self.lengths:
            for load_l in self.lengths:
                fit = dict(p, cv_pair_l=pair_l, cv_load_l=load_l, cv_drive_l=load_l)
                if floorplan(fit, self.sizer.layout, pitch) is None:
                    combos.append((pair_l, load_l))
        if not combos:
            raise SizerError(f"no length of the table fits the conveyor's rows in a {pitch:g} um column")

        def trial(pair_w, pair_l, load_w, load_l):
            return dict(p, cv_pair_w=pair_w, cv_pair_l=pair_l, cv_load_w=load_w, cv_load_l=load_l)

        def meets_at_tt(q):
            return self.column_fpn(q, ["tt"])[0] <= target

        # The FPN falls as either width grows, so for each pair of lengths the least load width that meets the
        # target at tt falls as the pair widens; a staircase walk finds it with few look-ups. The worst corner
        # is never below tt, so only these and wider loads can meet the target at every corner.
        candidates = []
        for pair_l, load_l in combos:
            index = len(WIDTHS) - 1
            for pair_w in WIDTHS:
                while index >= 0 and meets_at_tt(trial(pair_w, pair_l, WIDTHS[index], load_l)):
                    index -= 1
                candidates += [(2.0 * (pair_w * pair_l + load_w * load_l), pair_w, pair_l, load_w, load_l)
                               for load_w in WIDTHS[index + 1:]]

        # take them by area, each judged for the pair's headroom and at every corner
        for area, *sizes in sorted(candidates):
            q = trial(*sizes)
            if self.headroom(q, ("mirror",))[0] < 0.0:
                continue
            worst, corner = self.column_fpn(q)
            if worst <= target:
                return q, (worst, corner, area, target, True)

        # none meets the target: keep the least worst-corner FPN of the widest trials of each pair of lengths
        best = None
        for pair_l, load_l in combos:
            for pair_w in WIDTHS[-FALLBACK_TRIALS:]:
                for load_w in WIDTHS[-FALLBACK_TRIALS:]:
                    q = trial(pair_w, pair_l, load_w, load_l)
                    if self.headroom(q, ("mirror",))[0] < 0.0:
                        continue
                    worst, corner = self.column_fpn(q)
                    if best is None or worst < best[0]:
                        best = (worst, corner, 2.0 * (pair_w * pair_l + load_w * load_l), q)
        if best is None:
            raise SizerError(f"no input pair and load of the trial widths keeps the pair's headroom at vcol = "
                             f"{self.top:.2f} V at every corner")
        worst, corner, area, q = best
        return q, (worst, corner, area, target, False)

    # the second stage and MF
    def drive(self, p, least=0.0):
        """The drive at the load's length, the least trial width, from least up, that keeps the pair's headroom on
        its OUT1 side."""
        for width in WIDTHS:
            if width < least:
                continue
            q = dict(p, cv_drive_w=width, cv_drive_l=p["cv_load_l"])
            if self.headroom(q, ("out1",))[0] >= 0.0:
                return q
        raise SizerError(f"no drive width of the trial widths keeps the pair's headroom at vcol = {self.top:.2f} V")

    def feedback(self, p, least=0.0):
        """MF at the table's shortest length, the least trial width whose gm/ID at the greatest full-scale
        current keeps MF_GMID_SHARE of its value at the least pixel current at every corner, from least up; the
        widest that the column holds when none does. Returns the sizes and the least share over the corners."""
        length = self.lengths[0]
        greatest = max(self.conveyor.full_scales.values())
        pitch = self.sizer.targets["pitch_um"]
        best = None
        for width in WIDTHS:
            q = dict(p, cv_mf_w=width, cv_mf_l=length)
            if width < max(least, self.sizer.pfet_limits["w_min_um"]) or floorplan(q, self.sizer.layout, pitch) is not None:
                continue
            share = min(self.mf_share(q, corner.name, greatest) for corner in self.sizer.corners)
            best = (q, share)
            if share >= MF_GMID_SHARE:
                break
        if best is None:
            raise SizerError(f"no MF width of the trial widths fits a {pitch:g} um column")
        return best

    def mf_share(self, p, corner, greatest):
        """MF's gm/ID at the greatest full-scale current over its gm/ID at the least pixel current."""
        device = self.slice(corner, PFET, p["cv_mf_l"])
        i_std = stages.estimate(p, self.table, corner)["i_std_a"]
        ratios = []
        for current in (LEAST_PIXEL_CURRENT, greatest):
            vsg = stages.diode(device, p["cv_mf_w"], current + i_std)
            ratios.append(gm_id(device, vsg, vsg))
        return ratios[1] / ratios[0]


def snap_width(value):
    return math.ceil(value / 0.01 - 1e-9) * 0.01
