"""Pixel equations against hand calculations"""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from pixel_sizer import SizerError, pixel

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/devices_tt.json"

# full-scale point used throughout: Vdd 3.3 V, Vcol 3.0 V, |VtP| 0.93 V, Vpix 0 V
VDD, VCOL, VTP = 3.3, 3.0, 0.93
BETA2, BETA3 = 3e-6, 30e-6


def appendix_exact(vpix, vdd, vcol, vtp, beta2, beta3):
    """The appendix's closed form with V_out read as V_col and the root's 2|VtP|(|VtP| + Vpix) restored."""
    root = math.sqrt(
        beta3**2 * (vcol - vtp) ** 2
        + beta2**2 * (vpix - vdd + vtp) ** 2
        + beta2 * beta3 * (vcol**2 + vdd**2 - 2 * (vcol * vtp + vdd * (vpix + vtp)) + 2 * vtp * (vtp + vpix))
    )
    bracket = (
        beta3 * (vdd**2 - vcol**2 + 2 * vcol * vtp + 2 * vpix * vtp - 2 * vdd * (vpix + vtp))
        + beta2 * (vdd**2 - vcol**2 + 2 * vcol * vtp + 2 * vpix * (vpix + vtp) - 2 * vdd * (vpix + vtp))
        + 2 * vpix * root
    )
    return beta2 * beta3 / (2 * (beta2 + beta3) ** 2) * bracket


def appendix_linear(vpix, vdd, vcol, vtp, beta2, beta3):
    """The appendix's linear-triode form as printed, with (Vcol - VtP)^2 inside the root."""
    ratio = beta2 / beta3
    p = vpix - vdd + vtp
    k = vcol - 2 * vdd + vtp
    return beta2 / 2 * p * (k + ratio * p + math.sqrt(ratio**2 * p**2 + 2 * ratio * p * k + (vcol - vtp) ** 2))


def test_table_is_a_fixed_tt_case():
    table = json.loads(TABLE.read_text())
    print(f"test_pixel_model: {TABLE.name} generator: {table['generator']}")
    assert "test case" in table["generator"]
    pfet = table["corners"]["tt"]["pfet_g5v0d10v5"]

    # beta2 of a 0.42/8 um pfet at Vsg = 2.5 V
    value = pixel.beta(pfet["mu0_m2_v_s"], pfet["theta_1_v"], pfet["cox_f_m2"], 0.42, 8.0, 2.5 - pfet["vt_v"])
    print(f"test_pixel_model: table beta2 at Vsg 2.5 V = {value * 1e6:.3f} uA/V2")
    assert 3e-6 <= value <= 4e-6


def test_beta_hand():
    # 0.024 * 2.98e-3 = 7.152e-5 A/V2, * 0.42/8 = 3.7548e-6, / (1 + 0.1 * 1.57) = 3.2453e-6 A/V2
    value = pixel.beta(0.024, 0.1, 2.98e-3, 0.42, 8.0, 1.57)
    print(f"test_pixel_model: beta = {value:.5e} A/V2, hand 3.2453e-6")
    assert value == pytest.approx(3.2453e-6, rel=1e-4)

    # no degradation at theta = 0
    assert pixel.beta(0.024, 0.0, 2.98e-3, 0.42, 8.0, 1.57) == pytest.approx(3.7548e-6, rel=1e-4)


def test_reset_margin_just_inside_and_past():
    # 3.3 - 0.93 - 1.8 = 0.57 V
    assert pixel.reset_margin(1.8, VDD, VTP) == pytest.approx(0.57, abs=1e-12)
    print("test_pixel_model: reset margin at 1.8 V = 0.57 V")
    assert pixel.reset_holds(2.369, VDD, VTP)
    assert not pixel.reset_holds(2.371, VDD, VTP)

    # with M2's drop the limit moves down by Vsd2 = 0.3 V
    assert pixel.reset_holds(2.069, VDD, VTP, vsd2=0.3)
    assert not pixel.reset_holds(2.071, VDD, VTP, vsd2=0.3)


def test_triode_current_hand():
    # 3e-6 * (2.37 * 0.28 - 0.28^2 / 2) = 3e-6 * (0.6636 - 0.0392) = 1.8732e-6 A
    value = pixel.triode_current(0.0, VDD, VTP, 0.28, BETA2)
    print(f"test_pixel_model: eq. (2) = {value * 1e6:.4f} uA, hand 1.8732")
    assert value == pytest.approx(1.8732e-6, rel=1e-6)


def test_column_voltage_at_a():
    assert pixel.column_voltage_at_a(3.0, 0.02) == pytest.approx(3.02)


def test_gpix_sign_and_size():
    # -3e-6 * (3.3 - 3.0) = -0.9e-6 A/V; Vcol in place of Vdd - Vcol would give -9e-6
    value = pixel.gpix(BETA2, VDD, VCOL)
    print(f"test_pixel_model: G_pix = {value * 1e6:.4f} uA/V, hand -0.9")
    assert value < 0.0
    assert value == pytest.approx(-0.9e-6, rel=1e-9)

    # slope of eq. (2) in Vpix at Vsd2 = Vdd - Vcol, a second calculation
    step = 1e-3
    slope = (pixel.triode_current(0.5 + step, VDD, VTP, 0.3, BETA2) - pixel.triode_current(0.5 - step, VDD, VTP, 0.3, BETA2)) / (2 * step)
    assert value == pytest.approx(slope, rel=1e-6)


def test_conversion_gain_hand():
    # 3e-6 * 0.3 * 1.602177e-19 / 150e-15 = 9e-7 * 1.068118e-6 = 9.6131e-13 A per electron
    value = pixel.conversion_gain(BETA2, VDD, VCOL, 150e-15)
    print(f"test_pixel_model: conversion gain = {value:.5e} A/e, hand 9.6131e-13")
    assert value == pytest.approx(9.6131e-13, rel=1e-4)


def test_exact_transfer_hand():
    # s = Vsd2 solves 16.5 s^2 - 78.21 s + 19.98 = 0 (in uA/V2 units):
    # (3 + 30)/2 = 16.5, 3 * 2.37 + 30 * 2.37 = 78.21, 30 * 0.3 * (2.37 - 0.15) = 19.98
    # s = (78.21 - sqrt(6116.8041 - 1318.68)) / 33 = (78.21 - 69.26849) / 33 = 0.270955 V
    # I = 3e-6 * (2.37 * 0.270955 - 0.270955^2 / 2) = 3e-6 * (0.642163 - 0.036708) = 1.81636e-6 A
    current = pixel.transfer_exact(0.0, VDD, VCOL, VTP, BETA2, BETA3)
    vsd2 = pixel.vsd2_exact(0.0, VDD, VCOL, VTP, BETA2, BETA3)
    print(f"test_pixel_model: exact transfer {current * 1e6:.5f} uA at Vsd2 {vsd2:.6f} V, hand 1.81636 at 0.270955")
    assert vsd2 == pytest.approx(0.270955, abs=2e-6)
    assert current == pytest.approx(1.81636e-6, rel=1e-5)

    # M3 carries the same current: 30e-6 * (2.099045 * 0.029045 - 0.029045^2 / 2) = 1.8164e-6 A
    vsd3 = (VDD - VCOL) - vsd2
    m3 = BETA3 * ((VDD - vsd2 - VTP) * vsd3 - vsd3**2 / 2)
    assert m3 == pytest.approx(current, rel=1e-9)


def test_exact_transfer_against_appendix():
    for vpix in (0.0, 0.5, 1.0, 1.8):
        mine = pixel.transfer_exact(vpix, VDD, VCOL, VTP, BETA2, BETA3)
        paper = appendix_exact(vpix, VDD, VCOL, VTP, BETA2, BETA3)
        print(f"test_pixel_model: Vpix {vpix} V: exact {mine * 1e6:.6f} uA, appendix {paper * 1e6:.6f} uA")
        assert mine == pytest.approx(paper, rel=1e-9)


def test_exact_transfer_tends_to_eq2_with_a_wide_select():
    vpix = np.array([0.0, 0.4, 0.9, 1.4, 1.8])
    exact = pixel.transfer_exact(vpix, VDD, VCOL, VTP, BETA2, 1e4 * BETA2)
    simple = pixel.triode_current(vpix, VDD, VTP, VDD - VCOL, BETA2)
    print(f"test_pixel_model: beta3 = 1e4 beta2, worst ratio to eq. (2) {np.max(np.abs(exact / simple - 1)):.2e}")
    assert np.allclose(exact, simple, rtol=1e-3)

    # a narrow select takes a share of Vdd - Vcol, most at full scale
    narrow = pixel.transfer_exact(vpix, VDD, VCOL, VTP, BETA2, 3 * BETA2)
    assert np.all(narrow < simple)
    assert narrow[0] < 0.8 * simple[0]


def test_exact_transfer_saturation_and_cutoff():
    # overdrive 3.3 - 2.2 - 0.93 = 0.17 V < Vdd - Vcol: M2 saturates at 3e-6 * 0.17^2 / 2 = 4.335e-8 A
    assert pixel.transfer_exact(2.2, VDD, VCOL, VTP, BETA2, BETA3) == pytest.approx(4.335e-8, rel=1e-9)
    assert pixel.transfer_exact(2.5, VDD, VCOL, VTP, BETA2, BETA3) == 0.0

    # continuous and falling through the triode-saturation edge
    vpix = np.linspace(1.5, 2.5, 2001)
    current = pixel.transfer_exact(vpix, VDD, VCOL, VTP, BETA2, BETA3)
    assert np.all(np.diff(current) <= 1e-15)
    assert np.max(np.abs(np.diff(current))) < 2e-9
    print("test_pixel_model: exact transfer falls smoothly through saturation and cutoff")


def test_linear_transfer_against_appendix():
    for vpix in (0.0, 0.9, 1.8):
        mine = pixel.transfer_linear(vpix, VDD, VCOL, VTP, BETA2, BETA3)
        paper = appendix_linear(vpix, VDD, VCOL, VTP, BETA2, BETA3)
        print(f"test_pixel_model: Vpix {vpix} V: linear {mine * 1e6:.6f} uA, appendix {paper * 1e6:.6f} uA")
        assert mine == pytest.approx(paper, rel=1e-9)

    # the linear model drops the Vsd^2/2 term, so it reads high at full scale:
    # with beta3 >> beta2 it is 3e-6 * 2.37 * 0.3 = 2.133e-6 A against 1.998e-6 A
    assert pixel.transfer_linear(0.0, VDD, VCOL, VTP, BETA2, 1e4 * BETA2) == pytest.approx(2.133e-6, rel=1e-3)


def test_select_out_of_triode_stops():
    with pytest.raises(SizerError, match="M3 is not in triode"):
        pixel.transfer_exact(0.0, VDD, 0.9, VTP, BETA2, BETA3)


def test_offset_sensitivity_hand():
    # eq. (20): 3e-6 * 0.3 = 9e-7 A/V
    value = pixel.offset_sensitivity(BETA2, VDD, VCOL)
    print(f"test_pixel_model: eq. (20) = {value * 1e6:.4f} uA/V, hand 0.9")
    assert value == pytest.approx(9e-7, rel=1e-9)

    # a larger |VtP| lowers eq. (2) by the same slope
    step = 1e-3
    slope = (pixel.triode_current(0.0, VDD, VTP - step, 0.3, BETA2) - pixel.triode_current(0.0, VDD, VTP + step, 0.3, BETA2)) / (2 * step)
    assert value == pytest.approx(slope, rel=1e-6)


def test_gain_sensitivity_hand():
    # eq. (21): 0.28 * (3.3 - 0.93 - 0) - 0.28^2 / 2 = 0.6636 - 0.0392 = 0.6244 V2
    value = pixel.gain_sensitivity(0.0, VDD, VTP, 0.28)
    print(f"test_pixel_model: eq. (21) = {value:.4f} V2, hand 0.6244")
    assert value == pytest.approx(0.6244, rel=1e-9)
    assert pixel.gain_sensitivity(1.0, VDD, VTP, 0.28) < value


def test_fpn_prediction_hand():
    # sigma = 0.012 / sqrt(0.42 * 8) = 0.012 / 1.83303 = 6.5465e-3 V
    # I_fs = 3e-6 * (2.37 * 0.3 - 0.045) = 1.998e-6 A, slope 9e-7 A/V
    # FPN = 100 * 9e-7 * 6.5465e-3 / 1.998e-6 = 0.29489 %
    result = pixel.fpn_prediction(BETA2, VDD, VCOL, VTP, 0.42, 8.0, 0.012)
    print(f"test_pixel_model: FPN {result.pct:.4f} %, hand 0.29489; note: {result.note}")
    assert result.pct == pytest.approx(0.29489, rel=1e-4)
    assert result.sigma_vt2 == pytest.approx(6.5465e-3, rel=1e-4)
    assert "threshold mismatch" in result.note and "(21)" in result.note

    # with M3 through the exact transfer: M2's share stays close, M3 adds a little
    full = pixel.fpn_prediction(BETA2, VDD, VCOL, VTP, 0.42, 8.0, 0.012, beta3=BETA3, w3_um=0.42, l3_um=0.5)
    print(f"test_pixel_model: FPN with M3 {full.pct:.4f} % (M2 {full.m2_pct:.4f}, M3 {full.m3_pct:.4f})")
    assert full.m2_pct == pytest.approx(result.pct, rel=0.15)
    assert 0.0 < full.m3_pct < full.m2_pct
    assert full.pct == pytest.approx(math.hypot(full.m2_pct, full.m3_pct))


def test_conversion_gain_in_volts_and_saturation_charge_hand():
    # q / C = 1.602177e-19 / 150e-15 = 1.068118e-6 V per electron
    gain = pixel.conversion_gain_v(150e-15)
    # C range / q = 150e-15 * 1.78 / 1.602177e-19 = 1.666482e6 electrons
    charge = pixel.saturation_charge(1.78, 150e-15)
    print(f"test_pixel_model: {gain * 1e6:.4f} uV per electron (hand 1.0681), {charge:.6g} electrons (hand 1.66648e6)")
    assert gain == pytest.approx(1.068118e-6, rel=1e-5)
    assert charge == pytest.approx(1.666482e6, rel=1e-5)

    # the range in volts is the charge times the gain
    assert charge * gain == pytest.approx(1.78, rel=1e-12)


def test_reset_loss_hand():
    # MR turns off at 1.8 + 1.3 = 3.1 V
    # channel: 0.5 * 3e-3 * 0.5e-6 * 0.5e-6 * (3.3 - 3.1) = 7.5e-17 C, on 100 fF 0.75 mV
    # overlap: 0.3 * 2 + (0.3 + 0.5) / 2 * 1 + 0.5 * 0.1 = 1.05 fF V per um, * 0.5 um = 0.525 fC, 5.25 mV
    # wire: 0.4 fF * 3.1 V = 1.24 fC, 12.4 mV
    loss = pixel.reset_loss(100e-15, 3.3, 1.8, 1.3, 3e-3, 0.5, 0.5, [0.0, 2.0, 3.0], [0.3e-15, 0.3e-15, 0.5e-15], 0.4e-15)
    print(f"test_pixel_model: reset loss {loss.total_v * 1e3:.4f} mV (channel {loss.channel_v * 1e3:.4f}, "
          f"overlap {loss.overlap_v * 1e3:.4f}, wire {loss.wire_v * 1e3:.4f}), hand 18.4")
    assert loss.gate_off_v == pytest.approx(3.1)
    assert loss.channel_v == pytest.approx(0.75e-3, rel=1e-9)
    assert loss.overlap_v == pytest.approx(5.25e-3, rel=1e-9)
    assert loss.wire_v == pytest.approx(12.4e-3, rel=1e-9)
    assert loss.total_v == pytest.approx(18.4e-3, rel=1e-9)

    # a switch that stays on to the top of the fall leaves no channel charge
    on = pixel.reset_loss(100e-15, 3.3, 2.1, 1.3, 3e-3, 0.5, 0.5, [0.0, 2.0, 3.0], [0.3e-15, 0.3e-15, 0.5e-15])
    assert on.gate_off_v == pytest.approx(3.3)
    assert on.channel_v == 0.0 and on.wire_v == 0.0


def test_sensitivity_ratio_hand():
    # eq. (2) at Vsg 3.3 V, Vt 0.93 V, Vsd 0.28 V: 1 / (3.3 - 0.93 - 0.14) = 1 / 2.23 per volt
    # a current of 1 uA moving 0.6 uA per volt is 0.6 * 2.23 = 1.338 times that
    value = pixel.sensitivity_ratio(1e-6, -0.6e-6, 3.3, 0.93, 0.28)
    print(f"test_pixel_model: sensitivity ratio {value:.4f}, hand 1.338")
    assert value == pytest.approx(1.338, rel=1e-9)
    assert pixel.sensitivity_ratio(1e-6, 0.6e-6, 3.3, 0.93, 0.28) == pytest.approx(value)

    # the ratio scales the share of its own device only
    plain = pixel.fpn_prediction(BETA2, VDD, VCOL, VTP, 0.42, 8.0, 0.012)
    scaled = pixel.fpn_prediction(BETA2, VDD, VCOL, VTP, 0.42, 8.0, 0.012, ratio2=value)
    assert scaled.pct == pytest.approx(plain.pct * 1.338, rel=1e-9)
    both = pixel.fpn_prediction(BETA2, VDD, VCOL, VTP, 0.42, 8.0, 0.012, beta3=BETA3, w3_um=0.42, l3_um=0.5,
                                avt3_v_um=0.024, ratio3=2.0)
    base = pixel.fpn_prediction(BETA2, VDD, VCOL, VTP, 0.42, 8.0, 0.012, beta3=BETA3, w3_um=0.42, l3_um=0.5)
    assert both.m2_pct == pytest.approx(base.m2_pct, rel=1e-12)
    assert both.m3_pct == pytest.approx(4.0 * base.m3_pct, rel=1e-9)


@pytest.mark.parametrize("call, name", [
    (lambda: pixel.conversion_gain(BETA2, VDD, VCOL, -150e-15), "cpix"),
    (lambda: pixel.gpix(0.0, VDD, VCOL), "beta2"),
    (lambda: pixel.triode_current(float("nan"), VDD, VTP, 0.3, BETA2), "vpix"),
    (lambda: pixel.transfer_exact(0.0, VDD, VCOL, VTP, BETA2, 0.0), "beta3"),
    (lambda: pixel.beta(0.024, 0.1, 2.98e-3, 0.42, float("nan"), 1.57), "l_um"),
    (lambda: pixel.fpn_prediction(BETA2, VDD, VCOL, VTP, 0.42, -8.0, 0.012), "l2_um"),
    (lambda: pixel.reset_loss(100e-15, 3.3, 1.8, 1.3, 3e-3, 0.5, 0.5, [0.0, 3.0], [0.3e-15]), "overlap_gate_v"),
    (lambda: pixel.reset_loss(100e-15, 3.3, 1.8, 1.3, 3e-3, 0.5, 0.5, [0.0, 3.0], [0.3e-15] * 2, -1e-15), "c_wire"),
    (lambda: pixel.sensitivity_ratio(1e-6, -0.6e-6, 1.0, 0.93, 0.28), "no triode overdrive"),
    (lambda: pixel.saturation_charge(1.78, 0.0), "cpix"),
])
def test_bad_input_names_the_argument(call, name):
    with pytest.raises(SizerError, match=name):
        call()
    print(f"test_pixel_model: bad {name} stops")
