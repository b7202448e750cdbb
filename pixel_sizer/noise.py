"""Noise equations"""
import math

import numpy as np

from . import SizerError
from .arguments import checked, plain
from .constants import BOLTZMANN, ELECTRON

POINTS_PER_DECADE = 400


def reset_noise_v2(cpix, temp_k):
    cpix = checked("cpix", cpix, positive=True)
    temp_k = checked("temp_k", temp_k, positive=True)
    return plain(BOLTZMANN * temp_k / cpix)


def shot_noise_v2(i_ph, i_dark, cpix, t_int):
    """Eq. (9) with magnitudes, so a dark current of either direction adds shot noise."""
    i_ph = checked("i_ph", i_ph)
    i_dark = checked("i_dark", i_dark)
    cpix = checked("cpix", cpix, positive=True)
    t_int = checked("t_int", t_int, nonnegative=True)
    return plain(ELECTRON * (np.abs(i_ph) + np.abs(i_dark)) * t_int / cpix**2)


def shot_noise_bound_v2(vreset_minus_vpix, cpix):
    swing = checked("vreset_minus_vpix", vreset_minus_vpix, nonnegative=True)
    cpix = checked("cpix", cpix, positive=True)
    return plain(ELECTRON * swing / cpix)


def shot_exceeds_reset(v_int, temp_k):
    """Eq. (11): the shot-noise bound passes kT/C once the integrated voltage passes kT/q."""
    v_int = checked("v_int", v_int, nonnegative=True)
    temp_k = checked("temp_k", temp_k, positive=True)
    return bool(v_int > BOLTZMANN * temp_k / ELECTRON)


def integration_time_bound(cpix, temp_k, i_dark):
    """Eq. (12), in s; a dark current of either direction counts by its magnitude."""
    cpix = checked("cpix", cpix, positive=True)
    temp_k = checked("temp_k", temp_k, positive=True)
    i_dark = checked("i_dark", i_dark)
    if i_dark == 0.0:
        return math.inf
    return cpix * BOLTZMANN * temp_k / (ELECTRON * abs(i_dark))


def gds2(beta2, vdd, vpix, vtp, va):
    """Drain conductance of M2 in triode, the derivative of eq. (2) in Vsd2."""
    beta2 = checked("beta2", beta2, positive=True)
    vdd = checked("vdd", vdd, positive=True)
    vpix = checked("vpix", vpix)
    vtp = checked("vtp", vtp, positive=True)
    va = checked("va", va)
    overdrive = vdd - vpix - vtp
    vsd2 = vdd - va
    if not np.all((vsd2 >= 0.0) & (vsd2 < overdrive)):
        raise SizerError(f"M2 is not in triode: Vsd2 = {vsd2} V against an overdrive of {overdrive} V")
    return plain(beta2 * (overdrive - vsd2))


def gds3(beta3, vcol, vtp3, vsel=0.0):
    """Drain conductance of M3 in triode, which does not depend on Va."""
    beta3 = checked("beta3", beta3, positive=True)
    vcol = checked("vcol", vcol)
    vtp3 = checked("vtp3", vtp3, positive=True)
    vsel = checked("vsel", vsel)
    if not vcol > vsel + vtp3:
        raise SizerError(f"vcol = {vcol} V is not above vsel + |VtP3| = {vsel + vtp3} V, so M3 is not in triode")
    return beta3 * (vcol - vsel - vtp3)


def _readout_noise(device, gds2, gds3, r_col, c_col, temp_k, gamma, g_noise, f_low, f_high):
    gds2 = checked("gds2", gds2, positive=True)
    gds3 = checked("gds3", gds3, positive=True)
    r_col = checked("r_col", r_col, positive=True)
    c_col = checked("c_col", c_col, positive=True)
    temp_k = checked("temp_k", temp_k, positive=True)
    gamma = checked("gamma", gamma, positive=True)
    f_low, f_high = _band(f_low, f_high, allow_infinite=True)
    own, other = (gds2, gds3) if device == "M2" else (gds3, gds2)
    g_noise = own if g_noise is None else checked("g_noise", g_noise, positive=True)

    # integrate one pole at (1/r_col + gds2 gds3/(gds2 + gds3)) / C_col
    series = gds2 + gds3
    conductance = series + r_col * gds2 * gds3
    dc_gain = other / conductance
    pole_hz = conductance / (2.0 * math.pi * r_col * c_col * series)
    bandwidth = pole_hz * (math.atan(f_high / pole_hz) - math.atan(f_low / pole_hz))
    return 4.0 * BOLTZMANN * temp_k * gamma * g_noise * dc_gain**2 * bandwidth


def _band(f_low, f_high, allow_infinite=False):
    f_low = checked("f_low", f_low, nonnegative=True)
    if allow_infinite and f_high == math.inf:
        return f_low, math.inf
    f_high = checked("f_high", f_high, positive=True)
    if not f_high > f_low:
        raise SizerError(f"f_high = {f_high} Hz is not above f_low = {f_low} Hz")
    return f_low, f_high


def m2_noise_a2(gds2, gds3, r_col, c_col, temp_k, gamma=1.0, g_noise=None, f_low=10.0, f_high=10e6):
    """M2's channel noise in I_col, in A^2 over f_low to f_high (f_low = 0, f_high = inf for the total)."""
    return _readout_noise("M2", gds2, gds3, r_col, c_col, temp_k, gamma, g_noise, f_low, f_high)


def m3_noise_a2(gds2, gds3, r_col, c_col, temp_k, gamma=1.0, g_noise=None, f_low=10.0, f_high=10e6):
    """M3's channel noise in I_col, in A^2 over f_low to f_high (f_low = 0, f_high = inf for the total)."""
    return _readout_noise("M3", gds2, gds3, r_col, c_col, temp_k, gamma, g_noise, f_low, f_high)


def loop_response(gm_f, r_col, c_col, loop_bandwidth_hz, f_low, f_high, g_pixel, g_x=0.0):
    """A log frequency grid over the band, X's load and the op-amp's gain on it, for the noise transfers to Z."""
    f_low, f_high = _band(f_low, f_high)
    if f_low == 0.0:
        raise SizerError("f_low = 0 Hz: the conveyor noise integral needs a positive lower edge")

    # take A0 from eq. (7) with the exact 1 + A0 and g_x beside it, so the model's input resistance is r_col
    gain = (1.0 / r_col - g_x) / gm_f - 1.0
    if not gain > 0.0:
        raise SizerError(f"r_col = {r_col} Ohm is not below 1/(gm_f + g_x) = {1.0 / (gm_f + g_x):.4g} Ohm, "
                         "so the op-amp has no gain")
    decades = math.log10(f_high / f_low)
    frequency = np.geomspace(f_low, f_high, max(int(decades * POINTS_PER_DECADE), 2) + 1)
    s = 2j * math.pi * frequency
    return frequency, g_pixel + s * c_col, gain / (1.0 + s * gain / (2.0 * math.pi * loop_bandwidth_hz))


def conveyor_transfers(gm_f, r_col, c_col, loop_bandwidth_hz, f_low=10.0, f_high=10e6, g_pixel=0.0, g_x=0.0):
    """Transfers to Z over a log grid of the band, as (frequency, channel, into_x, opamp_input).

    channel carries a current in MF's channel and into_x a current into X, both in A/A, and opamp_input the
    op-amp's input noise voltage in A/V. g_x is what else loads X through MF and the standing source (MF's body
    and output conductance and the source's output conductance), and it sits beside gm_F (1 + A).
    """
    gm_f = checked("gm_f", gm_f, positive=True)
    r_col = checked("r_col", r_col, positive=True)
    c_col = checked("c_col", c_col, positive=True)
    loop_bandwidth_hz = checked("loop_bandwidth_hz", loop_bandwidth_hz, positive=True)
    g_pixel = checked("g_pixel", g_pixel, nonnegative=True)
    g_x = checked("g_x", g_x, nonnegative=True)
    frequency, load, opamp = loop_response(gm_f, r_col, c_col, loop_bandwidth_hz, f_low, f_high, g_pixel, g_x)
    channel = load / (load + gm_f * (1.0 + opamp) + g_x)
    return frequency, channel, 1.0 - channel, gm_f * opamp * channel


def band_power(frequency, density, transfer):
    """Integral of density |transfer|^2 over the grid, density a number or one value for each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
    if not np.all(np.isfinite(density)) or np.any(density < 0.0):
        raise SizerError("a noise density is negative or not finite")

    # integrate over ln f, so each point weighs f
    return float(np.trapezoid(density * np.abs(transfer) ** 2 * frequency, np.log(frequency)))


def input_referred_noise_v(total_output_a2, gpix_abs, cpix, temp_k):
    """Readout noise over |G_pix| plus kT/C, which already holds MR's own noise."""
    total_output_a2 = checked("total_output_a2", total_output_a2, nonnegative=True)
    gpix_abs = checked("gpix_abs", gpix_abs, positive=True)
    return math.sqrt(total_output_a2 / gpix_abs**2 + reset_noise_v2(cpix, temp_k))


def dark_current(area_um2, perim_um, dark_a_um2, dark_a_um):
    """Diode leakage in A, positive in the photocurrent's direction (PIX to GND)."""
    area_um2 = checked("area_um2", area_um2, nonnegative=True)
    perim_um = checked("perim_um", perim_um, nonnegative=True)
    dark_a_um2 = checked("dark_a_um2", dark_a_um2)
    dark_a_um = checked("dark_a_um", dark_a_um)
    return plain(area_um2 * dark_a_um2 + perim_um * dark_a_um)


def dark_signal_v(i_dark, t_int, cpix):
    """Voltage that the dark current moves the pixel in t_int; a leak of either direction counts by its size."""
    i_dark = checked("i_dark", i_dark)
    t_int = checked("t_int", t_int, nonnegative=True)
    cpix = checked("cpix", cpix, positive=True)
    return abs(i_dark) * t_int / cpix


def saturation_time_s(integration_range_v, cpix, i_dark):
    """Time in which the dark current alone uses up the integration range, infinite without dark current."""
    integration_range_v = checked("integration_range_v", integration_range_v, positive=True)
    cpix = checked("cpix", cpix, positive=True)
    i_dark = checked("i_dark", i_dark)
    if i_dark == 0.0:
        return math.inf
    return integration_range_v * cpix / abs(i_dark)


def noise_floor_v(cpix, temp_k, i_dark, t_int, readout_noise_reset_v):
    readout_noise_reset_v = checked("readout_noise_reset_v", readout_noise_reset_v, nonnegative=True)
    return math.sqrt(reset_noise_v2(cpix, temp_k) + shot_noise_v2(0.0, i_dark, cpix, t_int) + readout_noise_reset_v**2)


def dynamic_range_db(integration_range_v, cpix, temp_k, i_dark, t_int, readout_noise_reset_v, leak_signal_v=0.0):
    """Swing left after t_int in the dark over the dark noise floor; 0 dB once the dark signal fills the range.

    leak_signal_v is what MR's leak adds to a pixel near full scale in t_int, which the swing loses as well.
    """
    integration_range_v = checked("integration_range_v", integration_range_v, positive=True)
    leak_signal_v = checked("leak_signal_v", leak_signal_v, nonnegative=True)
    swing = integration_range_v - dark_signal_v(i_dark, t_int, cpix) - leak_signal_v
    floor = noise_floor_v(cpix, temp_k, i_dark, t_int, readout_noise_reset_v)

    # stop at 0 dB, because a swing under the floor resolves nothing
    if swing <= floor:
        return 0.0
    return 20.0 * math.log10(swing / floor)


def snr_db(signal_v, noise_v):
    signal_v = checked("signal_v", signal_v, positive=True)
    noise_v = checked("noise_v", noise_v, positive=True)
    return 20.0 * math.log10(signal_v / noise_v)
