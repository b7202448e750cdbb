"""Conveyor stages from the look-up table"""
import bisect
import math

import numpy as np

from . import SizerError, lookup
from .devices import MF_GATE_CURRENT
from .kit import NFET, PFET

# a diode settles in a few passes, because its Vds follows its own Vgs
DIODE_PASSES = 8
SETTLED_V = 1e-7
QUANTITIES = ("ID", "GM", "GMB", "GDS")

# MF's currents, wider than the device table's, because the sizer tries standing currents down to 0.1 uA
MF_CURRENTS = (0.05e-6, 0.1e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6)

_SLICES = {}


class Slice:
    """One device's gm/ID arrays at one corner and one length of the table's grid, on log scales."""

    def __init__(self, table, corner, kind, l_um):
        grids = table["conditions"]["gmid"]
        if l_um not in grids["L"]:
            raise SizerError(f"{kind} at L = {l_um:g} um: the conveyor's devices must sit on the look-up table's "
                             f"lengths ({', '.join(f'{value:g}' for value in grids['L'])} um)")
        row = grids["L"].index(l_um)
        entry = lookup.corner_entry(table, corner)[lookup.device_kind(kind)]["gmid"]
        self.name = f"{kind} at L = {l_um:g} um"
        self.vgs = np.asarray(grids["VGS"], dtype=float)
        self.vds = np.asarray(grids["VDS"], dtype=float)
        self.logs = {name: np.log(np.maximum(np.asarray(entry[name][row], dtype=float), 1e-30)) for name in QUANTITIES}
        self.drains = [float(value) for value in self.vds]
        self.columns = {name: [np.ascontiguousarray(values[:, index]) for index in range(len(self.drains))]
                        for name, values in self.logs.items()}
        self.starts = []
        for logs in self.columns["ID"]:
            flat = np.flatnonzero(np.diff(logs) <= 0.0)
            self.starts.append(int(flat[-1]) + 1 if flat.size else 0)

    def place(self, vds):
        """The upper index and weight of one Vds between the grid's drain voltages, held at the grid's ends."""
        vds = min(max(vds, self.drains[0]), self.drains[-1])
        upper = min(max(bisect.bisect_left(self.drains, vds), 1), len(self.drains) - 1)
        return upper, (vds - self.drains[upper - 1]) / (self.drains[upper] - self.drains[upper - 1])

    def column(self, name, vds):
        """One quantity against Vgs at one Vds, linear in Vds between the grid's drain voltages."""
        upper, weight = self.place(vds)
        values = self.columns[name]
        return (1.0 - weight) * values[upper - 1] + weight * values[upper]

    def vgs_for(self, current_per_um, vds):
        """Vgs that carries one current per um at one Vds, on the rising part of the sweep, which starts where
        both neighbouring drain voltages' sweeps have stopped falling."""
        upper, _ = self.place(vds)
        logs = self.column("ID", vds)
        target = math.log(current_per_um)
        start = max(self.starts[upper - 1], self.starts[upper])
        rising = logs[start:]
        if len(rising) < 2 or not rising[0] <= target <= rising[-1]:
            raise SizerError(f"{self.name}: {current_per_um * 1e6:.4g} uA per um lies outside the table's Vgs range "
                             f"at Vds = {vds:.3f} V")
        return float(np.interp(target, rising, self.vgs[start:]))

    def at(self, name, vgs, vds):
        return float(np.exp(np.interp(vgs, self.vgs, self.column(name, vds))))


def slice_of(table, corner, kind, l_um):
    key = (id(table), corner, kind, l_um)
    cached = _SLICES.get(key)
    if cached is None or cached[0] is not table:
        cached = _SLICES[key] = (table, Slice(table, corner, kind, l_um))
    return cached[1]


def point(device, w_um, current, vds):
    """Vgs, gm, gmb and gds of one device at one current and Vds, magnitudes."""
    vgs = device.vgs_for(current / w_um, vds)
    return {"vgs": vgs, **{name.lower(): device.at(name, vgs, vds) * w_um for name in ("GM", "GMB", "GDS")}}


def diode(device, w_um, current):
    """Vgs of a diode-connected device, whose Vds is its Vgs."""
    vgs = 1.0
    for _ in range(DIODE_PASSES):
        before, vgs = vgs, device.vgs_for(current / w_um, vgs)
        if abs(vgs - before) < SETTLED_V:
            break
    return vgs


def mirrored(device, vgs, vds_diode, vds_out):
    """Output over input current of one unit of a simple mirror, from the unit's Vds against its diode's."""
    return device.at("ID", vgs, vds_out) / device.at("ID", vgs, vds_diode)


def body_shift(table, corner, vsb):
    """VtN rise at one source-bulk voltage over its value at 0 V."""
    vsb_v, vt_v = threshold_against_vsb(table, corner)
    return float(np.interp(vsb, vsb_v, vt_v)) - vt_v[0]


def slope_factor_ratio(table, corner, vsb):
    """n at Vsb = 0 over n at one source-bulk voltage, with n = 1 + dVtN/dVsb from the table's VtN against Vsb.

    Below and near threshold gm/ID goes as 1 / n, and the gm/ID table holds every device at Vsb = 0, so the
    pair, whose source sits at the tail, has its gm scaled by this ratio.
    """
    vsb_v, vt_v = threshold_against_vsb(table, corner)
    slopes = np.gradient(vt_v, vsb_v)
    return (1.0 + slopes[0]) / (1.0 + float(np.interp(vsb, vsb_v, slopes)))


_PARTS = {}


def cached(function):
    """Keep each part of the estimate per table and arguments, because the sizer asks for the same parts often."""
    def wrapper(table, *arguments):
        key = (function.__name__, id(table), arguments)
        hit = _PARTS.get(key)
        if hit is None or hit[0] is not table:
            hit = _PARTS[key] = (table, function(table, *arguments))
        return hit[1]
    wrapper.__name__ = function.__name__
    return wrapper


@cached
def threshold_against_vsb(table, corner):
    nfet = lookup.nfet_pixel(table, corner, table["conditions"]["reset_v"][0])
    return np.asarray(nfet["vsb_v"], dtype=float), np.asarray(nfet["vt_vsb_v"], dtype=float)


@cached
def bias_unit(table, corner, ibias, w_um, l_um):
    """The bias diode's Vgs, and the current of one mirrored unit against its Vds."""
    device = slice_of(table, corner, NFET, l_um)
    return device, diode(device, w_um, ibias)


def unit_current(table, corner, ibias, unit, vds_out):
    device, vgs = bias_unit(table, corner, ibias, *unit)
    return ibias * mirrored(device, vgs, vgs, vds_out)


@cached
def first_stage(table, corner, vdd, vcol, ibias, unit, tail_n, pair_size, load_size):
    """The pair and its mirror load, iterated because the tail's Vds is the pair's source."""
    pair = slice_of(table, corner, NFET, pair_size[1])
    load = slice_of(table, corner, PFET, load_size[1])
    tail = vcol - 1.0
    for _ in range(DIODE_PASSES):
        i_tail = tail_n * unit_current(table, corner, ibias, unit, tail)
        vsg_load = diode(load, load_size[0], i_tail / 2.0)
        mirror = vdd - vsg_load
        first = point(pair, pair_size[0], i_tail / 2.0, mirror - tail)
        before, tail = tail, vcol - first["vgs"] - body_shift(table, corner, tail)
        if abs(tail - before) < SETTLED_V:
            break
    first = dict(first, gm=first["gm"] * slope_factor_ratio(table, corner, tail))
    return i_tail, tail, mirror, first, point(load, load_size[0], i_tail / 2.0, vsg_load)


@cached
def feedback_transistor(table, corner, vcol, size):
    """MF at each tabulated current, diode-connected from X, and its gate at MF_GATE_CURRENT."""
    device = slice_of(table, corner, PFET, size[1])
    mf = [point(device, size[0], current, diode(device, size[0], current)) for current in MF_CURRENTS]
    return mf, vcol - mf[MF_CURRENTS.index(MF_GATE_CURRENT)]["vgs"]


@cached
def second_stage(table, corner, vdd, gate, ibias, unit, sink_n, drive_size):
    """The second stage and its sink, the sink's Vds at MF's gate."""
    i_sink = sink_n * unit_current(table, corner, ibias, unit, gate)
    drive = point(slice_of(table, corner, PFET, drive_size[1]), drive_size[0], i_sink, vdd - gate)
    sink = point(slice_of(table, corner, NFET, unit[1]), unit[0], i_sink / sink_n, gate)
    return i_sink, drive, sink


@cached
def standing_source(table, corner, vdd, vcol, ibias, unit, std_n, size):
    """One bias unit into a pfet diode, mirrored into X at vdd - vcol."""
    device = slice_of(table, corner, PFET, size[1])
    i_leg = ibias
    for _ in range(DIODE_PASSES):
        vsg = diode(device, size[0], i_leg)
        i_leg = unit_current(table, corner, ibias, unit, vdd - vsg)
    i_std = std_n * i_leg * mirrored(device, vsg, vsg, vdd - vcol)
    return i_leg, i_std, point(device, size[0], i_std / std_n, vdd - vcol)


def estimate(p, table, corner):
    """The conveyor's stages at one corner, in the form of a device table's conveyor entry.

    The look-up table holds every device at W = 4 um and Vsb = 0, so each device is scaled by its width,
    the pair's body effect is added to its Vgs from VtN against Vsb and its gm scaled by its slope factor
    there (slope_factor_ratio), and MF's figures are taken at its
    current density without its 0.3 V source-bulk bias.
    """
    vdd, vcol = p["vdd"], p["vcol"]
    ibias = p["cv_ibias"] * 1e-6
    unit = (p["cv_bias_w"], p["cv_bias_l"])

    def size(prefix):
        return p[f"{prefix}_w"], p[f"{prefix}_l"]

    i_tail, tail, mirror, first, load = first_stage(table, corner, vdd, vcol, ibias, unit, int(p["cv_tail_n"]),
                                                    size("cv_pair"), size("cv_load"))
    mf, gate = feedback_transistor(table, corner, vcol, size("cv_mf"))
    i_sink, drive, sink = second_stage(table, corner, vdd, gate, ibias, unit, int(p["cv_sink_n"]), size("cv_drive"))
    i_leg, i_std, source = standing_source(table, corner, vdd, vcol, ibias, unit, int(p["cv_std_n"]), size("cv_std"))
    return {
        "i_tail_a": i_tail,
        "i_sink_a": i_sink,
        "i_leg_a": i_leg,
        "i_std_a": i_std,
        "gm_pair_s": first["gm"],
        "gds_pair_s": first["gds"],
        "gds_load_s": load["gds"],
        "gm_drive_s": drive["gm"],
        "gds_drive_s": drive["gds"],
        "gds_sink_s": sink["gds"] * p["cv_sink_n"],
        "gds_std_s": source["gds"] * p["cv_std_n"],
        "v_tail_v": tail,
        "v_mirror_v": mirror,
        "v_gate_v": gate,
        "mf_gm_s": [entry["gm"] for entry in mf],
        "mf_gmb_s": [entry["gmb"] for entry in mf],
        "mf_gds_s": [entry["gds"] for entry in mf],
        "mf_vsg_v": [entry["vgs"] for entry in mf],
    }
