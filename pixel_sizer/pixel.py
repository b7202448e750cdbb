"""Pixel equations"""
import math
from dataclasses import dataclass

import numpy as np

from . import SizerError
from .arguments import checked, plain
from .constants import ELECTRON

FPN_NOTE = (
    "threshold mismatch only: the kit models no beta mismatch for pfet_g5v0d10v5, "
    "so the gain term of eq. (21) is not in this figure or in the Monte Carlo"
)


def beta(mu0, theta, cox, w_um, l_um, vov):
    mu0 = checked("mu0", mu0, positive=True)
    theta = checked("theta", theta)
    cox = checked("cox", cox, positive=True)
    w_um = checked("w_um", w_um, positive=True)
    l_um = checked("l_um", l_um, positive=True)
    vov = checked("vov", vov)

    degradation = 1.0 + theta * vov
    if not np.all(degradation > 0.0):
        raise SizerError(f"theta = {theta} with vov = {vov} gives a non-positive mobility degradation 1 + theta*vov")
    return plain(mu0 * cox * (w_um / l_um) / degradation)


def reset_margin(vreset, vdd, vtp):
    vreset = checked("vreset", vreset)
    vdd = checked("vdd", vdd, positive=True)
    vtp = checked("vtp", vtp, positive=True)
    return plain(vdd - vtp - vreset)


def reset_holds(vreset, vdd, vtp, vsd2=0.0):
    """Eq. (1), and with vsd2 > 0 also M2 in triode at the reset level."""
    vsd2 = checked("vsd2", vsd2, nonnegative=True)
    return bool(np.all(reset_margin(vreset, vdd, vtp) > vsd2))


def triode_current(vpix, vdd, vtp, vsd2, beta2):
    vpix = checked("vpix", vpix)
    vdd = checked("vdd", vdd, positive=True)
    vtp = checked("vtp", vtp, positive=True)
    vsd2 = checked("vsd2", vsd2, nonnegative=True)
    beta2 = checked("beta2", beta2, positive=True)
    return plain(beta2 * ((vdd - vpix - vtp) * vsd2 - vsd2**2 / 2.0))


def column_voltage_at_a(vcol, vsd3):
    vcol = checked("vcol", vcol)
    vsd3 = checked("vsd3", vsd3, nonnegative=True)
    return plain(vcol + vsd3)


def gpix(beta2, vdd, vcol):
    beta2 = checked("beta2", beta2, positive=True)
    vdd = checked("vdd", vdd, positive=True)
    vcol = checked("vcol", vcol)
    return -beta2 * (vdd - vcol)


def conversion_gain(beta2, vdd, vcol, cpix):
    cpix = checked("cpix", cpix, positive=True)
    return plain(-gpix(beta2, vdd, vcol) * ELECTRON / cpix)


def _select_inputs(vpix, vdd, vcol, vtp, beta2, beta3, vsel, vtp3):
    vpix = checked("vpix", vpix)
    vdd = checked("vdd", vdd, positive=True)
    vcol = checked("vcol", vcol)
    vtp = checked("vtp", vtp, positive=True)
    beta2 = checked("beta2", beta2, positive=True)
    beta3 = checked("beta3", beta3, positive=True)
    vsel = checked("vsel", vsel)
    vtp3 = vtp if vtp3 is None else checked("vtp3", vtp3, positive=True)
    if vcol > vdd:
        raise SizerError(f"vcol = {vcol} V is above vdd = {vdd} V")

    # stop when M3 leaves triode, which needs Vcol above its gate plus |VtP3|
    if not np.all(vcol > vsel + vtp3):
        raise SizerError(f"vcol = {vcol} V is not above vsel + |VtP3| = {vsel + vtp3} V, so M3 is not in triode")
    return vpix, vdd, vcol, vtp, beta2, beta3, vsel, vtp3


def vsd2_exact(vpix, vdd, vcol, vtp, beta2, beta3, vsel=0.0, vtp3=None):
    """Source-drain voltage of M2 with M2 and M3 both solved with their quadratic terms."""
    vpix, vdd, vcol, vtp, beta2, beta3, vsel, vtp3 = _select_inputs(vpix, vdd, vcol, vtp, beta2, beta3, vsel, vtp3)
    overdrive = np.asarray(vdd - vpix - vtp, dtype=float)
    drop = vdd - vcol
    select = vdd - vsel - vtp3

    # solve with both in triode: (b2 + b3)/2 s^2 - (b2 a2 + b3 c) s + b3 V (c - V/2) = 0
    both = beta2 * overdrive + beta3 * select
    root = both**2 - 2.0 * (beta2 + beta3) * beta3 * drop * (select - drop / 2.0)
    triode = (both - np.sqrt(np.maximum(root, 0.0))) / (beta2 + beta3)

    # solve with M2 saturated: b3 (s^2/2 - c s + V (c - V/2)) = b2 a2^2 / 2
    saturated = select - np.sqrt((select - drop) ** 2 + beta2 * overdrive**2 / beta3)

    in_triode = (root >= 0.0) & (triode < overdrive)
    vsd2 = np.where(in_triode, triode, saturated)
    return plain(np.where(overdrive > 0.0, vsd2, 0.0))


def transfer_exact(vpix, vdd, vcol, vtp, beta2, beta3, vsel=0.0, vtp3=None):
    vsd2 = np.asarray(vsd2_exact(vpix, vdd, vcol, vtp, beta2, beta3, vsel, vtp3))
    overdrive = np.asarray(vdd - checked("vpix", vpix) - vtp, dtype=float)
    current = np.where(
        vsd2 < overdrive,
        beta2 * (overdrive * vsd2 - vsd2**2 / 2.0),
        beta2 * overdrive**2 / 2.0,
    )
    return plain(np.where(overdrive > 0.0, current, 0.0))


def transfer_linear(vpix, vdd, vcol, vtp, beta2, beta3, vsel=0.0, vtp3=None):
    """The appendix's simplification: both devices as linear resistors, I = beta Vov Vsd."""
    vpix, vdd, vcol, vtp, beta2, beta3, vsel, vtp3 = _select_inputs(vpix, vdd, vcol, vtp, beta2, beta3, vsel, vtp3)
    overdrive = np.maximum(np.asarray(vdd - vpix - vtp, dtype=float), 0.0)
    ratio = beta2 / beta3
    gate = vsel + vtp3

    # take the upper root of b2/b3 a2 (Vdd - Va) = (Va - Vsel - |VtP3|)(Va - Vcol)
    middle = gate + vcol - ratio * overdrive
    va = (middle + np.sqrt(middle**2 - 4.0 * (gate * vcol - ratio * overdrive * vdd))) / 2.0
    return plain(beta2 * overdrive * (vdd - va))


def offset_sensitivity(beta2, vdd, vcol):
    """Eq. (20), dI/dVtp2 in A/V for the signed threshold."""
    return plain(-gpix(beta2, vdd, vcol))


def gain_sensitivity(vpix, vdd, vtp, vsd2):
    """Eq. (21), dI/dbeta2 in V^2."""
    vpix = checked("vpix", vpix)
    vdd = checked("vdd", vdd, positive=True)
    vtp = checked("vtp", vtp, positive=True)
    vsd2 = checked("vsd2", vsd2, nonnegative=True)
    return plain(vsd2 * (vdd - vtp - vpix) - vsd2**2 / 2.0)


def conversion_gain_v(cpix):
    """Volts on the pixel node per electron, q / C_pix."""
    cpix = checked("cpix", cpix, positive=True)
    return plain(ELECTRON / cpix)


def saturation_charge(integration_range_v, cpix):
    """Electrons that discharge the pixel over the whole integration range."""
    integration_range_v = checked("integration_range_v", integration_range_v, positive=True)
    cpix = checked("cpix", cpix, positive=True)
    return plain(cpix * integration_range_v / ELECTRON)


@dataclass(frozen=True)
class ResetLoss:
    channel_v: float
    overlap_v: float
    wire_v: float
    gate_off_v: float

    @property
    def total_v(self):
        return self.channel_v + self.overlap_v + self.wire_v


def reset_loss(cpix, vdd, vreset, vtn, cox, w_um, l_um, overlap_gate_v, overlap_f_um, c_wire=0.0):
    """Drop of Vpix when RST falls from vdd to 0 V: MR's channel charge, its overlap and the RST wire.

    MR stays on until RST falls to vreset + VtN at its own Vsb. Half of the channel charge held above
    that point lands on the pixel, and every coupling from RST to PIX carries the rest of the fall.
    The overlap is MR's gate-drain capacitance per um while off, integrated over the gate voltage.
    """
    cpix = checked("cpix", cpix, positive=True)
    vdd = checked("vdd", vdd, positive=True)
    vreset = checked("vreset", vreset, nonnegative=True)
    vtn = checked("vtn", vtn, positive=True)
    cox = checked("cox", cox, positive=True)
    w_um = checked("w_um", w_um, positive=True)
    l_um = checked("l_um", l_um, positive=True)
    c_wire = checked("c_wire", c_wire, nonnegative=True)
    grid = np.asarray(checked("overlap_gate_v", overlap_gate_v, nonnegative=True), dtype=float)
    overlap = np.asarray(checked("overlap_f_um", overlap_f_um, positive=True), dtype=float)
    if grid.ndim != 1 or grid.shape != overlap.shape or len(grid) < 2 or not np.all(np.diff(grid) > 0.0):
        raise SizerError("overlap_gate_v must rise strictly and match overlap_f_um point for point")

    gate_off = min(vreset + vtn, vdd)
    channel = 0.5 * cox * w_um * l_um * 1e-12 * (vdd - gate_off)

    # integrate the overlap to turn-off
    points = np.union1d(grid[grid < gate_off], [0.0, gate_off])
    overlap_charge = w_um * np.trapezoid(np.interp(points, grid, overlap), points)
    return ResetLoss(channel / cpix, overlap_charge / cpix, c_wire * gate_off / cpix, gate_off)


def sensitivity_ratio(current, di_dvt, vsg, vt, vsd):
    """Threshold sensitivity of a device's current in the kit, over what eq. (2) gives at the same bias.

    Eq. (2) moves the current by 1 / (Vsg - Vt - Vsd/2) per volt of Vt. In the kit a threshold shift also
    changes the mobility, so the current moves further.
    """
    current = checked("current", current, positive=True)
    di_dvt = checked("di_dvt", di_dvt)
    vsg = checked("vsg", vsg, positive=True)
    vt = checked("vt", vt, positive=True)
    vsd = checked("vsd", vsd, positive=True)
    overdrive = vsg - vt - vsd / 2.0
    if not overdrive > 0.0:
        raise SizerError(f"vsg = {vsg} V leaves no triode overdrive over vt = {vt} V at vsd = {vsd} V")
    return abs(di_dvt) / current * overdrive


@dataclass(frozen=True)
class FpnPrediction:
    pct: float
    m2_pct: float
    m3_pct: float
    i_fs: float
    sigma_vt2: float
    sigma_vt3: float
    note: str = FPN_NOTE


def fpn_prediction(beta2, vdd, vcol, vtp, w2_um, l2_um, avt2_v_um, beta3=None, w3_um=None, l3_um=None,
                   avt3_v_um=None, vsel=0.0, ratio2=1.0, ratio3=1.0):
    """Per-pixel FPN at full scale (Vpix = 0 V) from threshold mismatch, in % of the full-scale current.

    ratio2 and ratio3 scale each device's share by its sensitivity_ratio, 1 for eq. (2) as printed.
    """
    avt2_v_um = checked("avt2_v_um", avt2_v_um, nonnegative=True)
    w2_um = checked("w2_um", w2_um, positive=True)
    l2_um = checked("l2_um", l2_um, positive=True)
    ratio2 = checked("ratio2", ratio2, positive=True)
    ratio3 = checked("ratio3", ratio3, positive=True)
    sigma2 = avt2_v_um / math.sqrt(w2_um * l2_um)

    # use eqs. (2) and (20) with Va at Vcol
    if beta3 is None:
        i_fs = triode_current(0.0, vdd, vtp, vdd - vcol, beta2)
        if not i_fs > 0.0:
            raise SizerError(f"the full-scale current is {i_fs:.3g} A, so FPN is undefined")
        m2 = 100.0 * ratio2 * offset_sensitivity(beta2, vdd, vcol) * sigma2 / i_fs
        return FpnPrediction(m2, m2, 0.0, i_fs, sigma2, 0.0)

    # differentiate the exact transfer, one threshold at a time
    w3_um = checked("w3_um", w3_um, positive=True)
    l3_um = checked("l3_um", l3_um, positive=True)
    avt3_v_um = avt2_v_um if avt3_v_um is None else checked("avt3_v_um", avt3_v_um, nonnegative=True)
    sigma3 = avt3_v_um / math.sqrt(w3_um * l3_um)
    step = 1e-3
    i_fs = transfer_exact(0.0, vdd, vcol, vtp, beta2, beta3, vsel)
    if not i_fs > 0.0:
        raise SizerError(f"the full-scale current is {i_fs:.3g} A, so FPN is undefined")
    slope2 = (transfer_exact(0.0, vdd, vcol, vtp - step, beta2, beta3, vsel, vtp)
              - transfer_exact(0.0, vdd, vcol, vtp + step, beta2, beta3, vsel, vtp)) / (2.0 * step)
    slope3 = (transfer_exact(0.0, vdd, vcol, vtp, beta2, beta3, vsel, vtp - step)
              - transfer_exact(0.0, vdd, vcol, vtp, beta2, beta3, vsel, vtp + step)) / (2.0 * step)
    m2 = 100.0 * ratio2 * abs(slope2) * sigma2 / i_fs
    m3 = 100.0 * ratio3 * abs(slope3) * sigma3 / i_fs
    return FpnPrediction(math.hypot(m2, m3), m2, m3, i_fs, sigma2, sigma3)
