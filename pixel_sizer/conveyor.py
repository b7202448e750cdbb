"""Conveyor equations"""
import math

import numpy as np
from scipy.optimize import brentq

from . import SizerError
from .arguments import checked
from .constants import thermal_voltage


def r_col(gm1, a0):
    gm1 = checked("gm1", gm1, positive=True)
    a0 = checked("a0", a0, positive=True)
    return 1.0 / (gm1 * a0)


def f_3db(r_col, c_col):
    r_col = checked("r_col", r_col, positive=True)
    c_col = checked("c_col", c_col, positive=True)
    return 1.0 / (2.0 * math.pi * r_col * c_col)


def x_pole_hz(gm_f, c_col):
    gm_f = checked("gm_f", gm_f, positive=True)
    c_col = checked("c_col", c_col, positive=True)
    return gm_f / (2.0 * math.pi * c_col)


def gm_weak(i, n, temp_k):
    i = checked("i", i, positive=True)
    n = checked("n", n, positive=True)
    temp_k = checked("temp_k", temp_k, positive=True)
    return i / (n * thermal_voltage(temp_k))


def table_points(x_name, xs, y_name, ys, positive_x=False):
    """Two lists of one table, checked: same length, at least 2 points, x strictly rising."""
    xs = np.asarray(checked(x_name, xs, positive=positive_x), dtype=float)
    ys = np.asarray(checked(y_name, ys, positive=True), dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 2:
        raise SizerError(f"{x_name} and {y_name} must be two lists of the same length, at least 2 points")
    if not np.all(np.diff(xs) > 0.0):
        raise SizerError(f"{x_name} = {xs.tolist()} is not strictly rising")
    return xs, ys


def vtn_at(vsb, vsb_v, vt_v):
    """VtN at one source-bulk voltage, linear between the table's points."""
    vsb = checked("vsb", vsb)
    vsb_v, vt_v = table_points("vsb_v", vsb_v, "vt_v", vt_v)
    if not vsb_v[0] <= vsb <= vsb_v[-1]:
        raise SizerError(f"vsb = {vsb:.3f} V is outside the body-effect table, {vsb_v[0]} to {vsb_v[-1]} V")
    return float(np.interp(vsb, vsb_v, vt_v))


def tail_voltage(vcol, vtn_at_vsb, vov_n):
    """Common source of the input pair, which is also its Vsb because the bulk is at GND."""
    if isinstance(vtn_at_vsb, (int, float, np.number)):
        return vcol - checked("vtn_at_vsb", vtn_at_vsb, positive=True) - vov_n
    try:
        vsb_v, vt_v = vtn_at_vsb
    except (TypeError, ValueError):
        raise SizerError("vtn_at_vsb must be a number or a pair (vsb_v, vt_v)") from None

    # solve S = Vcol - VtN(S) - Vov_n, which rises monotonically in S
    def excess(node):
        return node + vtn_at(node, vsb_v, vt_v) + vov_n - vcol

    low, high = float(vsb_v[0]), float(vsb_v[-1])
    if excess(low) > 0.0:
        raise SizerError(f"the input pair's source would sit below {low} V, outside the body-effect table")
    if excess(high) < 0.0:
        raise SizerError(f"the input pair's source would sit above {high} V, outside the body-effect table")
    return brentq(excess, low, high, xtol=1e-9)


def input_headroom(vcol, vdd, vtp, vtn_at_vsb, vov_n=0.15, vov_p=0.2, vov_tail=0.2):
    """Least margin in V of the nfet input pair and its tail with VREF at vcol, positive when both stay saturated."""
    vcol = checked("vcol", vcol, positive=True)
    vdd = checked("vdd", vdd, positive=True)
    vtp = checked("vtp", vtp, positive=True)
    vov_n = checked("vov_n", vov_n, nonnegative=True)
    vov_p = checked("vov_p", vov_p, nonnegative=True)
    vov_tail = checked("vov_tail", vov_tail, nonnegative=True)

    source = tail_voltage(vcol, vtn_at_vsb, vov_n)
    vtn = vcol - vov_n - source
    mirror = vdd - vtp - vov_p

    # keep the pair's drain above its gate less VtN(Vsb), and the tail above its own Vov
    pair = mirror - (vcol - vtn)
    tail = source - vov_tail
    return min(pair, tail)


def open_loop_gain(gm_pair, gds_pair, gds_load, gm_drive, gds_drive, gds_sink):
    """DC gain of the two-stage op-amp, first stage into its mirror, second into its sink."""
    values = [checked(name, value, positive=True) for name, value in
              (("gm_pair", gm_pair), ("gds_pair", gds_pair), ("gds_load", gds_load), ("gm_drive", gm_drive),
               ("gds_drive", gds_drive), ("gds_sink", gds_sink))]
    gm_pair, gds_pair, gds_load, gm_drive, gds_drive, gds_sink = values
    return gm_pair / (gds_pair + gds_load) * gm_drive / (gds_drive + gds_sink)


def input_offset(pair_dvt, load_dvt, gm_pair, gm_load):
    """The op-amp's input offset V(X) - V(VREF) in V from a threshold difference of each matched pair.

    pair_dvt is Vt of the X-side input device less Vt of the VREF-side one, and load_dvt is |Vt| of the
    output-side load device less |Vt| of the diode-connected one, both in V. The load's difference is carried
    to the input by gm_load / gm_pair.
    """
    pair_dvt = checked("pair_dvt", pair_dvt)
    load_dvt = checked("load_dvt", load_dvt)
    gm_pair = checked("gm_pair", gm_pair, positive=True)
    gm_load = checked("gm_load", gm_load, positive=True)
    return pair_dvt + load_dvt * gm_load / gm_pair


def input_offset_sigma(pair_avt, pair_w, pair_l, load_avt, load_w, load_l, gm_pair, gm_load):
    """Sigma of the op-amp's input offset in V, from each device's Avt (V um) at its own W x L (um).

    Each matched pair's threshold difference has sqrt(2) times one device's sigma, and the two pairs are
    independent.
    """
    names = ("pair_avt", "pair_w", "pair_l", "load_avt", "load_w", "load_l", "gm_pair", "gm_load")
    values = (pair_avt, pair_w, pair_l, load_avt, load_w, load_l, gm_pair, gm_load)
    pair_avt, pair_w, pair_l, load_avt, load_w, load_l, gm_pair, gm_load = (
        checked(name, value, positive=True) for name, value in zip(names, values))

    pair = math.sqrt(2.0) * pair_avt / math.sqrt(pair_w * pair_l)
    load = math.sqrt(2.0) * load_avt / math.sqrt(load_w * load_l)
    return math.hypot(input_offset(pair, 0.0, gm_pair, gm_load), input_offset(0.0, load, gm_pair, gm_load))


def input_resistance(gm_f, a0, g_x=0.0):
    """Resistance at X with the loop closed: MF's gm times the loop gain, plus what else loads X."""
    gm_f = checked("gm_f", gm_f, positive=True)
    a0 = checked("a0", a0, positive=True)
    g_x = checked("g_x", g_x, nonnegative=True)
    return 1.0 / (gm_f * (1.0 + a0) + g_x)


def at_current(current, currents, values):
    """A figure tabulated against MF's current, interpolated on log scales."""
    current = checked("current", current, positive=True)
    currents, values = table_points("currents", currents, "values", values, positive_x=True)
    if not currents[0] <= current <= currents[-1]:
        raise SizerError(f"MF's current {current * 1e6:.3f} uA is outside the table, "
                         f"{currents[0] * 1e6:g} to {currents[-1] * 1e6:g} uA")
    return float(np.exp(np.interp(np.log(current), np.log(currents), np.log(values))))


def mim_capacitance(w_um, l_um, units, ca_f_um2, dw_um):
    """The kit's cap_mim_m3_1 model, ca (W + dw) (L + dw), for units in parallel."""
    w_um = checked("w_um", w_um, positive=True)
    l_um = checked("l_um", l_um, positive=True)
    units = checked("units", units, positive=True)
    ca_f_um2 = checked("ca_f_um2", ca_f_um2, positive=True)
    dw_um = checked("dw_um", dw_um)
    return units * ca_f_um2 * (w_um + dw_um) * (l_um + dw_um)


def overshoot_estimate(i_tail, c_col, n, cc, i_f):
    """Design-review estimate of the step overshoot, a fraction: both stages in weak inversion, one slope factor."""
    values = [checked(name, value, positive=True) for name, value in
              (("i_tail", i_tail), ("c_col", c_col), ("n", n), ("cc", cc), ("i_f", i_f))]
    i_tail, c_col, n, cc, i_f = values
    return i_tail * c_col / (2.0 * n * n * cc * i_f)


def step_response(gm_f, g_source, g_load, c_col, gm_pair, gm_drive, cc):
    """Numerator and denominator in s of the Z current over a current step into X, loop closed.

    The op-amp is taken as the integrator gm_pair/Cc with the Miller zero at +gm_drive/Cc, which the
    conveyor has because it carries no nulling resistor. X sees MF's source conductance, the load's
    conductance (the selected pixel's) and c_col.
    """
    values = [checked(name, value, positive=True) for name, value in
              (("gm_f", gm_f), ("g_source", g_source), ("c_col", c_col), ("gm_pair", gm_pair),
               ("gm_drive", gm_drive), ("cc", cc))]
    gm_f, g_source, c_col, gm_pair, gm_drive, cc = values
    g_load = checked("g_load", g_load, nonnegative=True)
    unity = gm_pair / cc
    zero_term = gm_f * gm_pair / gm_drive
    return [g_source - zero_term, gm_f * unity], [c_col, g_source + g_load - zero_term, gm_f * unity]


def stable_poles(numerator, denominator):
    """Poles of a second-order N(s)/D(s) with N(0) = D(0), None when one is not in the left half-plane."""
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if numerator.shape != (2,) or denominator.shape != (3,) or denominator[0] <= 0.0:
        raise SizerError("the step response needs a first-order numerator and a second-order denominator")
    if not np.isclose(numerator[-1], denominator[-1], rtol=1e-9):
        raise SizerError("the step response must settle to 1, so N(0) must equal D(0)")
    poles = np.roots(denominator)
    if np.any(poles.real >= 0.0):
        return None

    # split a double pole, whose residues the formula below cannot take
    if abs(poles[0] - poles[1]) < 1e-9 * abs(poles[0]):
        poles = poles * np.array([1.0 + 1e-6, 1.0 - 1e-6])
    return poles


def unit_step(numerator, denominator, poles, times):
    """Step response at each time, from the residues of N(s) / (s D(s))."""
    derivative = np.polyval(np.polyder(denominator), poles)
    residues = np.polyval(numerator, poles) / (poles * derivative)
    return 1.0 + np.real(np.exp(np.outer(times, poles)) @ residues)


def overshoot(numerator, denominator, points=20001):
    """Overshoot in % of the step response of a second-order N(s)/D(s) with N(0) = D(0), inf when unstable."""
    poles = stable_poles(numerator, denominator)
    if poles is None:
        return math.inf

    # sample a log grid from the fast pole to the slow one
    fast, slow = np.max(np.abs(poles.real)), np.min(np.abs(poles.real))
    times = np.geomspace(1e-3 / fast, 60.0 / slow, points)
    response = unit_step(numerator, denominator, poles, times)
    return max(0.0, float(response.max() - 1.0) * 100.0)


def settling_time(numerator, denominator, band, points=20001):
    """Time in s after which the step response of N(s)/D(s) stays within band of 1, inf when unstable.

    band is a fraction of the step. The grid is linear, because the last exit from the band can fall
    late on a slow tail or early between fast rings.
    """
    band = checked("band", band, positive=True)
    poles = stable_poles(numerator, denominator)
    if poles is None:
        return math.inf

    # sample out to where the slowest pole has decayed far below any band
    slow = np.min(np.abs(poles.real))
    times = np.linspace(0.0, 60.0 / slow, points)
    error = np.abs(unit_step(numerator, denominator, poles, times) - 1.0)
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise SizerError(f"the step response is still outside {band:g} of its final value at the end of its grid")

    # interpolate the exit between the two samples around it
    before, after = error[last], error[last + 1]
    return float(times[last] + (times[last + 1] - times[last]) * (before - band) / (before - after))
