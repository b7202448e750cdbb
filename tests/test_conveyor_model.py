"""Conveyor equations against hand calculations"""
import json
import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from pixel_sizer import SizerError, conveyor

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/devices_tt.json"
VSB = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5]

# sf -20 C like: the largest |VtP| with a small VtN at Vsb = 0
SF_COLD_VTP = 1.081
SF_COLD_VTN = [0.74, 0.88, 1.00, 1.11, 1.21, 1.30]


def test_r_col_hand():
    # eq. (7): 1 / (5e-6 * 1e4) = 20 Ohm
    value = conveyor.r_col(5e-6, 1e4)
    print(f"test_conveyor_model: r_col = {value:.3f} Ohm, hand 20")
    assert value == pytest.approx(20.0, rel=1e-12)


def test_f_3db_hand():
    # eq. (13): 1 / (2 pi * 20 * 1e-12) = 7.9577e9 Hz
    value = conveyor.f_3db(20.0, 1e-12)
    print(f"test_conveyor_model: f_3dB = {value / 1e9:.4f} GHz, hand 7.9577")
    assert value == pytest.approx(7.9577e9, rel=1e-4)


def test_x_pole_hand():
    # 5e-6 / (2 pi * 1e-12) = 795.77 kHz
    value = conveyor.x_pole_hz(5e-6, 1e-12)
    print(f"test_conveyor_model: X pole = {value / 1e3:.2f} kHz, hand 795.77")
    assert value == pytest.approx(795.77e3, rel=1e-5)


def test_gm_weak_hand():
    # Ut at 300 K = 25.852 mV; 0.2e-6 / (1.3 * 0.025852) = 5.9510e-6 S
    value = conveyor.gm_weak(0.2e-6, 1.3, 300.0)
    print(f"test_conveyor_model: gm weak = {value * 1e6:.4f} uS, hand 5.9510")
    assert value == pytest.approx(5.9510e-6, rel=1e-4)


def test_headroom_at_sf_cold_needs_body_effect():
    # source S = 3.1 - VtN(S) - 0.15; between 1.5 and 2.0 V, VtN = 1.11 + 0.2 (S - 1.5)
    # so 1.2 S = 3.1 - 0.15 - 1.11 + 0.3 = 2.14, S = 1.78333 V, VtN = 1.16667 V
    # pair margin = 3.3 - 1.081 - 0.2 + 1.16667 - 3.1 = 0.08567 V; tail 1.78333 - 0.2 = 1.58333 V
    biased = conveyor.input_headroom(3.1, 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN))
    source = conveyor.tail_voltage(3.1, (VSB, SF_COLD_VTN), 0.15)

    # zero-Vsb VtN: 3.3 - 1.081 - 0.2 + 0.74 - 3.1 = -0.341 V, which would reject a working pair
    unbiased = conveyor.input_headroom(3.1, 3.3, SF_COLD_VTP, SF_COLD_VTN[0])
    print(f"test_conveyor_model: VREF 3.1 V at sf -20 C: margin {biased:.4f} V with VtN(Vsb), "
          f"{unbiased:.4f} V with VtN at Vsb = 0 (source {source:.4f} V)")
    assert source == pytest.approx(1.78333, abs=1e-5)
    assert biased == pytest.approx(0.08567, abs=1e-5)
    assert unbiased == pytest.approx(-0.341, abs=1e-9)
    assert biased > 0.0 > unbiased


def test_headroom_just_past_the_limit():
    # VREF lifts the gate by 1 V and VtN by 0.2 / 1.2 V, so the margin falls 5/6 V per V of VREF:
    # zero at VREF = 3.1 + 0.08567 * 1.2 = 3.2028 V
    assert conveyor.input_headroom(3.200, 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN)) > 0.0
    assert conveyor.input_headroom(3.206, 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN)) < 0.0
    print("test_conveyor_model: pair margin crosses zero near VREF = 3.203 V")


def test_headroom_takes_the_least_of_pair_and_tail():
    # pair binds: pair 0.08567 V against tail 1.58333 V
    pair_first = conveyor.input_headroom(3.1, 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN), vov_tail=0.2)
    assert pair_first == pytest.approx(0.08567, abs=1e-5)

    # tail binds: a 1.7 V tail saturation voltage leaves 1.78333 - 1.7 = 0.08333 V
    tail_first = conveyor.input_headroom(3.1, 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN), vov_tail=1.7)
    assert tail_first == pytest.approx(0.08333, abs=1e-5)

    # tail binds harder: 1.8 V leaves -0.01667 V, while the pair still has 0.08567 V
    assert conveyor.input_headroom(3.1, 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN), vov_tail=1.8) == pytest.approx(-0.01667, abs=1e-5)
    print("test_conveyor_model: headroom is the least of pair and tail in both orders")


def test_headroom_with_the_tt_table():
    corner = json.loads(TABLE.read_text())["corners"]["tt"]
    table = (VSB, corner["nfet_g5v0d10v5"]["vt_vsb_v"])
    value = conveyor.input_headroom(3.1, 3.3, corner["pfet_g5v0d10v5"]["vt_v"], table)
    print(f"test_conveyor_model: tt margin at VREF 3.1 V = {value:.4f} V")
    assert value > 0.0


def test_vtn_interpolation_hand():
    # halfway between 1.5 V (1.11) and 2.0 V (1.21)
    assert conveyor.vtn_at(1.75, VSB, SF_COLD_VTN) == pytest.approx(1.16)
    with pytest.raises(SizerError, match="outside the body-effect table"):
        conveyor.vtn_at(2.6, VSB, SF_COLD_VTN)
    with pytest.raises(SizerError, match="not strictly rising"):
        conveyor.vtn_at(1.0, [0.0, 1.0, 0.5, 1.5, 2.0, 2.5], SF_COLD_VTN)


@pytest.mark.parametrize("call, name", [
    (lambda: conveyor.f_3db(20.0, -1e-12), "c_col"),
    (lambda: conveyor.x_pole_hz(0.0, 1e-12), "gm_f"),
    (lambda: conveyor.r_col(5e-6, float("nan")), "a0"),
    (lambda: conveyor.input_headroom(float("nan"), 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN)), "vcol"),
    (lambda: conveyor.input_headroom(3.1, 3.3, SF_COLD_VTP, (VSB, SF_COLD_VTN[:-1])), "same length"),
    (lambda: conveyor.gm_weak(0.2e-6, 1.3, -1.0), "temp_k"),
])
def test_bad_input_names_the_argument(call, name):
    with pytest.raises(SizerError, match=name):
        call()
    print(f"test_conveyor_model: bad {name} stops")


def test_open_loop_gain_hand():
    # 3e-6 / (1e-8 + 2e-8) = 100 and 12e-6 / (8e-8 + 4e-8) = 100, so 1e4 (80 dB)
    value = conveyor.open_loop_gain(3e-6, 1e-8, 2e-8, 12e-6, 8e-8, 4e-8)
    print(f"test_conveyor_model: A0 = {value:.1f}, hand 10000")
    assert value == pytest.approx(1e4, rel=1e-12)


def test_open_loop_gain_order_of_stages():
    # a weak first stage and a strong second give the same product as the other way round
    first = conveyor.open_loop_gain(1e-6, 1e-8, 1e-8, 40e-6, 1e-7, 1e-7)
    second = conveyor.open_loop_gain(4e-6, 1e-8, 1e-8, 10e-6, 1e-7, 1e-7)
    assert first == pytest.approx(second, rel=1e-12) == pytest.approx(1e4, rel=1e-12)


def test_input_resistance_hand():
    # 1 / (20e-6 * 10001 + 1e-6) = 1 / 0.200021 = 4.99948 Ohm
    value = conveyor.input_resistance(20e-6, 1e4, 1e-6)
    print(f"test_conveyor_model: r_col = {value:.5f} Ohm, hand 4.99948")
    assert value == pytest.approx(4.99948, rel=1e-5)

    # MF's gm alone: 1 / 20e-6 = 50 kOhm when the loop has no gain left
    assert conveyor.input_resistance(20e-6, 1e-12) == pytest.approx(5e4, rel=1e-6)


def test_at_current_hand():
    # gm in proportion to current gives a straight line on log scales: 15 uS at 1.5 uA
    currents, gms = [1e-6, 2e-6, 4e-6], [10e-6, 20e-6, 40e-6]
    assert conveyor.at_current(1.5e-6, currents, gms) == pytest.approx(15e-6, rel=1e-12)
    assert conveyor.at_current(4e-6, currents, gms) == pytest.approx(40e-6, rel=1e-12)
    with pytest.raises(SizerError, match="outside the table"):
        conveyor.at_current(4.001e-6, currents, gms)
    with pytest.raises(SizerError, match="outside the table"):
        conveyor.at_current(0.999e-6, currents, gms)
    with pytest.raises(SizerError, match="not strictly rising"):
        conveyor.at_current(1.5e-6, [2e-6, 1e-6, 4e-6], gms)
    print("test_conveyor_model: MF table read inside its range only")


@pytest.mark.parametrize("call, name", [
    (lambda: conveyor.open_loop_gain(3e-6, 0.0, 2e-8, 12e-6, 8e-8, 4e-8), "gds_pair"),
    (lambda: conveyor.open_loop_gain(3e-6, 1e-8, 2e-8, "12 uS", 8e-8, 4e-8), "gm_drive"),
    (lambda: conveyor.input_resistance(20e-6, 1e4, -1e-6), "g_x"),
    (lambda: conveyor.input_resistance(float("inf"), 1e4), "gm_f"),
    (lambda: conveyor.at_current(1e-6, [1e-6, 2e-6], [1e-6]), "same length"),
    (lambda: conveyor.at_current(1e-6, [1e-6, 2e-6], [1e-6, -2e-6]), "values"),
])
def test_bad_loop_input_names_the_argument(call, name):
    with pytest.raises(SizerError, match=name):
        call()
    print(f"test_conveyor_model: bad {name} stops")


def test_miller_capacitor_against_hand_calculation():
    # 3 x 2.0 fF/um2 x 12.09 um x 27.65 um
    print("test_conveyor_model: three 11.94 x 27.5 um MIM units at 2.0 fF/um2 with 0.15 um of edge growth")
    assert conveyor.mim_capacitance(11.94, 27.5, 3, 2.0e-15, 0.15) == pytest.approx(2.00574e-12, rel=1e-5)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_of_a_second_order_loop(zeta):
    print(f"test_conveyor_model: a second-order step with damping {zeta} against exp(-pi zeta / sqrt(1 - zeta^2))")
    omega = 2e6
    expected = 100.0 * math.exp(-math.pi * zeta / math.sqrt(1.0 - zeta**2))
    assert conveyor.overshoot([0.0, omega**2], [1.0, 2.0 * zeta * omega, omega**2]) == pytest.approx(expected, rel=1e-4)


def test_overdamped_loop_has_no_overshoot():
    print("test_conveyor_model: an overdamped loop without a zero settles from below")
    assert conveyor.overshoot([0.0, 1e12], [1.0, 3e6, 1e12]) == 0.0


def test_doublet_overshoot_against_its_residue():
    # a slow pole just faster than a zero leaves a tail of gm_f wu C / g_s^2 of the step, while that is small
    print("test_conveyor_model: the X pole far above the loop's crossover leaves a doublet tail")
    gm_f, g_source, c_col, gm_pair, cc = 20e-6, 100e-6, 1e-12, 3e-6, 2e-12
    response = conveyor.step_response(gm_f, g_source, 0.0, c_col, gm_pair, 1.0, cc)
    tail = gm_f * (gm_pair / cc) * c_col / g_source**2 * 100.0
    assert conveyor.overshoot(*response) == pytest.approx(tail, rel=0.05)


def test_pixel_load_and_miller_zero_move_the_overshoot_in_opposite_senses():
    print("test_conveyor_model: a pixel conductance damps the step and the Miller zero rings it")
    base = dict(gm_f=20e-6, g_source=25e-6, g_load=0.0, c_col=1e-12, gm_pair=3e-6, gm_drive=12e-6, cc=2e-12)
    plain = conveyor.overshoot(*conveyor.step_response(**base))
    loaded = conveyor.overshoot(*conveyor.step_response(**dict(base, g_load=0.5e-6)))
    no_zero = conveyor.overshoot(*conveyor.step_response(**dict(base, gm_drive=1.0)))
    assert loaded < plain
    assert no_zero < plain


def test_unstable_loop_reads_infinite():
    print("test_conveyor_model: a loop with a right-half-plane pole has no finite overshoot")
    assert conveyor.overshoot([1.0, 1e12], [1.0, -1e6, 1e12]) == math.inf


@pytest.mark.parametrize("numerator, denominator, message", [
    ([1.0, 2.0], [1.0, 1.0, 1.0], "settle to 1"),
    ([1.0], [1.0, 1.0, 1.0], "second-order denominator"),
    ([1.0, 1.0], [0.0, 1.0, 1.0], "second-order denominator"),
])
def test_bad_step_response_fails(numerator, denominator, message):
    print(f"test_conveyor_model: step response {numerator} / {denominator} is refused")
    with pytest.raises(SizerError, match=message):
        conveyor.overshoot(numerator, denominator)


def test_step_response_refuses_a_negative_conductance():
    print("test_conveyor_model: a negative pixel conductance is refused")
    with pytest.raises(SizerError, match="g_load"):
        conveyor.step_response(20e-6, 25e-6, -1e-6, 1e-12, 3e-6, 12e-6, 2e-12)


def test_settling_of_two_real_poles_against_their_sum():
    # 1 - (b exp(-a t) - a exp(-b t)) / (b - a), solved for the exit from the band
    slow, fast, band = 2e6, 3e7, 0.005
    print("test_conveyor_model: two real poles settle where their exact response leaves the 0.5 % band")
    exact = brentq(lambda t: (fast * math.exp(-slow * t) - slow * math.exp(-fast * t)) / (fast - slow) - band,
                   1e-9, 1e-5)
    settled = conveyor.settling_time([0.0, slow * fast], [1.0, slow + fast, slow * fast], band)
    assert settled == pytest.approx(exact, rel=1e-4)


def test_settling_band_just_past_the_overshoot():
    # a loop with damping 0.5 peaks 16.3 % over at pi / omega_d
    omega, zeta = 2e6, 0.5
    peak = math.exp(-math.pi * zeta / math.sqrt(1.0 - zeta**2))
    response = ([0.0, omega**2], [1.0, 2.0 * zeta * omega, omega**2])
    peak_time = math.pi / (omega * math.sqrt(1.0 - zeta**2))
    above = conveyor.settling_time(*response, peak * 1.01)
    below = conveyor.settling_time(*response, peak * 0.99)
    print(f"test_conveyor_model: band 1 % above the overshoot settles at {above * 1e6:.3f} us, "
          f"1 % below at {below * 1e6:.3f} us, peak at {peak_time * 1e6:.3f} us")
    assert above < peak_time < below


def test_wider_band_settles_sooner():
    response = ([0.0, 6e13], [1.0, 3.2e7, 6e13])
    narrow, wide = (conveyor.settling_time(*response, band) for band in (0.004, 0.006))
    print(f"test_conveyor_model: 0.4 % band {narrow * 1e6:.3f} us, 0.6 % band {wide * 1e6:.3f} us")
    assert wide < narrow


def test_unstable_loop_never_settles():
    print("test_conveyor_model: a loop with a right-half-plane pole never settles")
    assert conveyor.settling_time([1.0, 1e12], [1.0, -1e6, 1e12], 0.005) == math.inf


@pytest.mark.parametrize("band", [0.0, -0.005, float("nan"), "wide"])
def test_bad_settling_band_fails(band):
    print(f"test_conveyor_model: settling band {band!r} is refused")
    with pytest.raises(SizerError, match="band"):
        conveyor.settling_time([0.0, 1e12], [1.0, 3e6, 1e12], band)


@pytest.mark.parametrize("numerator, denominator, message", [
    ([1.0, 2.0], [1.0, 1.0, 1.0], "settle to 1"),
    ([1.0], [1.0, 1.0, 1.0], "second-order denominator"),
])
def test_bad_step_response_fails_to_settle(numerator, denominator, message):
    print(f"test_conveyor_model: step response {numerator} / {denominator} has no settling time")
    with pytest.raises(SizerError, match=message):
        conveyor.settling_time(numerator, denominator, 0.005)


def test_input_offset_hand():
    # pair: sqrt(2) * 8 mV um / sqrt(1 * 4) um = 5.657 mV; load: sqrt(2) * 12 mV um / sqrt(1 * 2) um * 0.75 = 9 mV
    value = conveyor.input_offset_sigma(8e-3, 1.0, 4.0, 12e-3, 1.0, 2.0, 4e-6, 3e-6)
    print(f"test_conveyor_model: input offset sigma = {value * 1e3:.4f} mV, hand 10.630")
    assert value == pytest.approx(math.hypot(5.6569e-3, 9e-3), rel=1e-4)


def test_input_offset_of_known_threshold_differences():
    # 2 mV on the pair and 3 mV on a load at 0.75 of the pair's gm: 2 + 2.25 mV, and 3 + 1.5 mV swapped
    first = conveyor.input_offset(2e-3, 3e-3, 4e-6, 3e-6)
    swapped = conveyor.input_offset(3e-3, 2e-3, 4e-6, 3e-6)
    cancelled = conveyor.input_offset(-2.25e-3, 3e-3, 4e-6, 3e-6)
    print(f"test_conveyor_model: input offset {first * 1e3:.4f} mV, hand 4.25; swapped {swapped * 1e3:.4f} mV, "
          f"hand 4.5; opposed {cancelled * 1e3:.4f} mV, hand 0")
    assert first == pytest.approx(4.25e-3, rel=1e-12)
    assert swapped == pytest.approx(4.5e-3, rel=1e-12)
    assert cancelled == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("position, name, bad", [(0, "pair_dvt", float("nan")), (1, "load_dvt", "wide"),
                                                 (2, "gm_pair", 0.0), (3, "gm_load", -1.0)])
def test_bad_threshold_difference_names_the_argument(position, name, bad):
    values = [2e-3, 3e-3, 4e-6, 3e-6]
    values[position] = bad
    with pytest.raises(SizerError, match=name):
        conveyor.input_offset(*values)
    print(f"test_conveyor_model: {name} = {bad!r} stops the input offset")


def test_input_offset_load_follows_its_gm():
    # a load with twice the pair's gm weighs four times as much in the variance as one with the same gm
    even = conveyor.input_offset_sigma(10e-3, 1.0, 1.0, 10e-3, 1.0, 1.0, 4e-6, 4e-6)
    heavy = conveyor.input_offset_sigma(10e-3, 1.0, 1.0, 10e-3, 1.0, 1.0, 4e-6, 8e-6)
    light = conveyor.input_offset_sigma(10e-3, 1.0, 1.0, 10e-3, 1.0, 1.0, 8e-6, 4e-6)
    print(f"test_conveyor_model: offset {light * 1e3:.3f}, {even * 1e3:.3f}, {heavy * 1e3:.3f} mV as gm_load/gm_pair "
          "rises from 0.5 to 2")
    assert even == pytest.approx(20e-3, rel=1e-12)
    assert heavy**2 - 2e-4 == pytest.approx(4.0 * (even**2 - 2e-4), rel=1e-12)
    assert light < even < heavy


@pytest.mark.parametrize("position, name", [(0, "pair_avt"), (2, "pair_l"), (4, "load_w"), (7, "gm_load")])
@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), "wide"])
def test_bad_offset_input_names_the_argument(position, name, bad):
    values = [8e-3, 1.0, 4.0, 12e-3, 1.0, 2.0, 4e-6, 3e-6]
    values[position] = bad
    with pytest.raises(SizerError, match=name):
        conveyor.input_offset_sigma(*values)
    print(f"test_conveyor_model: {name} = {bad!r} stops the offset")
