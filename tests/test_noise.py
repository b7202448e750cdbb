"""Noise equations against the paper's checks and hand calculations"""
import json
import math
from pathlib import Path

import numpy as np
import pytest
from bench import run_bench
from scipy.integrate import quad

from pixel_sizer import SizerError, noise, predict
from pixel_sizer.constants import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/devices_tt.json"
CPIX = 150e-15

# every relative tolerance against ngspice stays below 1/3, so a factor of 2 either way fails
TOLERANCE = 0.30


def brute_force_readout(device, gds2, gds3, r_col, c_col, temp_k, f_low, f_high):
    """Solve the nodes A and X of Fig. 4 at each frequency and integrate |I_col|^2 numerically."""
    def density(frequency):
        s = 2j * math.pi * frequency
        admittance = np.array([[gds2 + gds3, -gds3], [-gds3, gds3 + 1 / r_col + s * c_col]])
        # M2's source drives node A, M3's source pulls A and drives X
        source = np.array([1.0, 0.0]) if device == "M2" else np.array([-1.0, 1.0])
        vx = np.linalg.solve(admittance, source)[1]
        g = gds2 if device == "M2" else gds3
        return 4 * BOLTZMANN * temp_k * g * abs(vx / r_col) ** 2

    # integrate over ln f, piece by piece, so quad sees each decade
    edges = np.geomspace(max(f_low, 1e-3), f_high, 40)
    return sum(quad(lambda u: density(math.exp(u)) * math.exp(u), math.log(a), math.log(b), limit=200)[0]
               for a, b in zip(edges[:-1], edges[1:]))


def test_reset_noise_hand():
    # 1.380649e-23 * 300 / 150e-15 = 4.141947e-21 / 1.5e-13 = 2.76130e-8 V2, 166.17 uV rms
    value = noise.reset_noise_v2(CPIX, 300.0)
    print(f"test_noise: kT/C = {math.sqrt(value) * 1e6:.2f} uV rms, hand 166.17")
    assert value == pytest.approx(2.76130e-8, rel=1e-5)


def test_shot_noise_hand_and_direction():
    # 1.602177e-19 * 10.5e-12 * 0.033 / (150e-15)^2 = 5.55154e-32 / 2.25e-26 = 2.46735e-6 V2
    value = noise.shot_noise_v2(10e-12, 0.5e-12, CPIX, 33e-3)
    print(f"test_noise: shot = {value:.5e} V2, hand 2.46735e-6")
    assert value == pytest.approx(2.46735e-6, rel=1e-5)

    # a dark current against the photocurrent adds shot noise, it does not cancel it
    assert noise.shot_noise_v2(10e-12, -0.5e-12, CPIX, 33e-3) == pytest.approx(value)

    # eq. (10): 1.602177e-19 * 1.0 / 150e-15 = 1.068118e-6 V2 for 1 V integrated
    assert noise.shot_noise_bound_v2(1.0, CPIX) == pytest.approx(1.068118e-6, rel=1e-6)


def test_shot_exceeds_reset_at_kt_over_q():
    # kT/q at 300 K = 4.141947e-21 / 1.602177e-19 = 25.852 mV
    assert noise.shot_exceeds_reset(0.0259, 300.0)
    assert not noise.shot_exceeds_reset(0.0258, 300.0)
    print("test_noise: eq. (11) flips between 25.8 and 25.9 mV at 300 K")

    # the same from eq. (10) against eq. (8) directly, at two capacitances
    for cpix in (41e-15, 150e-15):
        assert noise.shot_noise_bound_v2(0.0259, cpix) > noise.reset_noise_v2(cpix, 300.0)
        assert noise.shot_noise_bound_v2(0.0258, cpix) < noise.reset_noise_v2(cpix, 300.0)


def test_integration_time_bound():
    # paper's 0.35 um pixel: 41e-15 * 4.141947e-21 / (1.602177e-19 * 4e-15) = 0.26498 s
    value = noise.integration_time_bound(41e-15, 300.0, 4e-15)
    print(f"test_noise: eq. (12) at 41 fF and 4 fA = {value:.5f} s, hand 0.26498")
    assert value == pytest.approx(0.26498, rel=1e-4)

    # the 0.18 um pixel's -80 fA flows against the photocurrent and counts by its size:
    # 80e-15 * kT / (q * 80e-15) = kT/q = 0.025852 s
    assert noise.integration_time_bound(80e-15, 300.0, -80e-15) == pytest.approx(0.025852, rel=1e-4)
    assert noise.integration_time_bound(80e-15, 300.0, 80e-15) == pytest.approx(0.025852, rel=1e-4)
    assert noise.integration_time_bound(80e-15, 300.0, 0.0) == math.inf


def test_gds_hand():
    # M2 at full scale, Va = 3.02 V: 3e-6 * ((3.3 - 0 - 0.93) - 0.28) = 3e-6 * 2.09 = 6.27e-6 S
    value = noise.gds2(3e-6, 3.3, 0.0, 0.93, 3.02)
    print(f"test_noise: gds2 = {value * 1e6:.3f} uS, hand 6.270 (the printed eq. (17) would give 5.430)")
    assert value == pytest.approx(6.27e-6, rel=1e-9)

    # numeric slope of eq. (2) in Vsd2, a second calculation
    def current(vsd):
        return 3e-6 * (2.37 * vsd - vsd**2 / 2)
    assert value == pytest.approx((current(0.281) - current(0.279)) / 0.002, rel=1e-6)

    # M3: 30e-6 * (3.0 - 0 - 0.93) = 6.21e-5 S
    assert noise.gds3(30e-6, 3.0, 0.93) == pytest.approx(6.21e-5, rel=1e-9)

    with pytest.raises(SizerError, match="not in triode"):
        noise.gds2(3e-6, 3.3, 2.2, 0.93, 3.0)


def test_readout_noise_hand():
    # gds2 6.27 uS, gds3 62.1 uS, r_col 10 Ohm, C_col 1 pF, 300 K, gamma 1
    # g2 + g3 + r g2 g3 = 6.837e-5 + 3.894e-9 = 6.83739e-5 S
    # M2 gain g3 / 6.83739e-5 = 0.908241, squared 0.824902; pole 15.9 GHz, so the band is flat
    # M2: 4 * 4.141947e-21 * 6.27e-6 * 0.824902 * (1e7 - 10) = 8.5691e-19 A2
    # M3: 4 * 4.141947e-21 * 6.21e-5 * 0.0917017^2 * (1e7 - 10) = 8.6519e-20 A2
    m2 = noise.m2_noise_a2(6.27e-6, 6.21e-5, 10.0, 1e-12, 300.0)
    m3 = noise.m3_noise_a2(6.27e-6, 6.21e-5, 10.0, 1e-12, 300.0)
    print(f"test_noise: M2 {math.sqrt(m2) * 1e9:.4f} nA rms, M3 {math.sqrt(m3) * 1e9:.4f} nA rms over 10 Hz to 10 MHz")
    assert m2 == pytest.approx(8.5691e-19, rel=1e-4)
    assert m3 == pytest.approx(8.6519e-20, rel=1e-4)

    # all frequencies: kT g2 g3^2 / (r C (g2 + g3)(g2 + g3 + r g2 g3))
    # = 4.141947e-21 * 6.27e-6 * 3.85641e-9 / (1e-11 * 6.837e-5 * 6.83739e-5) = 2.14239e-15 A2
    total = noise.m2_noise_a2(6.27e-6, 6.21e-5, 10.0, 1e-12, 300.0, f_low=0.0, f_high=math.inf)
    assert total == pytest.approx(2.14239e-15, rel=1e-4)


@pytest.mark.parametrize("r_col", [10.0, 50e3])
def test_readout_noise_against_brute_force(r_col):
    # 50 kOhm puts the pole near 4 MHz, inside the band
    for device, function in (("M2", noise.m2_noise_a2), ("M3", noise.m3_noise_a2)):
        band = function(6.27e-6, 6.21e-5, r_col, 1e-12, 300.0)
        numeric = brute_force_readout(device, 6.27e-6, 6.21e-5, r_col, 1e-12, 300.0, 10.0, 10e6)
        print(f"test_noise: {device} at r_col {r_col:g} Ohm: closed form {band:.5e}, numeric {numeric:.5e} A2")
        assert band == pytest.approx(numeric, rel=1e-5)

    total = noise.m2_noise_a2(6.27e-6, 6.21e-5, 50e3, 1e-12, 300.0, f_low=0.0, f_high=math.inf)
    numeric = brute_force_readout("M2", 6.27e-6, 6.21e-5, 50e3, 1e-12, 300.0, 1e-3, 1e15)
    assert total == pytest.approx(numeric, rel=1e-5)


def test_noise_source_conductance():
    # eq. (16) counts M2's noise at Va = Vdd: 3e-6 * 2.37 = 7.11e-6 S against gds2 6.27e-6 S
    own = noise.m2_noise_a2(6.27e-6, 6.21e-5, 10.0, 1e-12, 300.0)
    paper = noise.m2_noise_a2(6.27e-6, 6.21e-5, 10.0, 1e-12, 300.0, g_noise=7.11e-6)
    assert paper / own == pytest.approx(7.11 / 6.27, rel=1e-9)
    assert noise.m2_noise_a2(6.27e-6, 6.21e-5, 10.0, 1e-12, 300.0, gamma=2 / 3) == pytest.approx(own * 2 / 3)


def conveyor_parts(gm_f, r_col, c_col, opamp_vn2_per_hz, loop_bandwidth_hz, temp_k=300.0, gamma=2.0 / 3.0):
    """MF's channel noise at 4kT gamma gm_F and a white op-amp input noise, each at Z in A^2."""
    frequency, channel, _, opamp_input = noise.conveyor_transfers(gm_f, r_col, c_col, loop_bandwidth_hz)
    mf = noise.band_power(frequency, 4.0 * BOLTZMANN * temp_k * gamma * gm_f, channel)
    return mf, noise.band_power(frequency, opamp_vn2_per_hz, opamp_input)


def test_conveyor_noise_hand():
    # gm_F 5 uS, C_col 1 pF, op-amp unity gain 100 kHz, A0 1e4 (r_col = 1 / (5e-6 * 1e4) = 20 Ohm)
    # above the op-amp pole MF's transfer is s^2 / (s^2 + a s + b), a = gm/C = 5e6, b = gm wu / C = 3.14159e12
    # its shortfall from 1 integrates to (a - b/a) / 4 = (5e6 - 6.28319e5) / 4 = 1.09292e6 Hz,
    # and the part above 10 MHz adds back (a^2 - 2b) / (2 pi * 2 pi * 1e7) = 1.87168e13 / 3.94784e8 = 4.7411e4 Hz
    # MF: 4 * 4.141947e-21 * (2/3) * 5e-6 * (1e7 - 1.09292e6 + 4.7411e4) = 5.52260e-26 * 8.95449e6 = 4.94520e-19 A2
    mf, opamp = conveyor_parts(5e-6, 20.0, 1e-12, 4e-16, 100e3)
    print(f"test_noise: conveyor MF {math.sqrt(mf) * 1e9:.4f} nA rms, op-amp {math.sqrt(opamp) * 1e12:.2f} pA rms")
    assert mf == pytest.approx(4.94520e-19, rel=1e-3)

    # op-amp (20 nV/rtHz): band-pass C b s / (s^2 + a s + b), total S gm wu^2 C / 4
    # = 4e-16 * 5e-6 * 3.94784e11 * 1e-12 / 4 = 1.97392e-22, less 4e-16 * (gm wu)^2 / (2 pi * 2 pi 1e7) = 1.0e-23
    # = 1.8739e-22 A2
    assert opamp == pytest.approx(1.8739e-22, rel=1e-3)


def test_conveyor_noise_follows_the_column_capacitance():
    # MF's noise reaches Z through C_col, so a small column hides it
    small, _ = conveyor_parts(5e-6, 20.0, 10e-15, 0.0, 100e3)
    large, _ = conveyor_parts(5e-6, 20.0, 1e-12, 0.0, 100e3)
    print(f"test_noise: MF at Z with 10 fF {math.sqrt(small) * 1e9:.4f} nA, with 1 pF {math.sqrt(large) * 1e9:.4f} nA")
    assert small < 0.1 * large


def test_conductance_beside_mf_on_x():
    # gm_F 20 uS, g_x 6 uS, A0 1000: r_col = 1 / (20e-6 * 1001 + 6e-6) = 49.9351 Ohm, op-amp unity gain 10 kHz
    # at f = 26 uS / (2 pi 1 pF) = 4.13803 MHz, A = 1000 / (1 + j 413803) = -j 0.0024166, gm_F A = -j 0.048332 uS,
    # so MF's channel reaches Z by 26 / |26 + 6 + j (26 - 0.048332)| = 26 / 36.7354 = 0.70776 with g_x
    # and by 26 / |20 + j 25.951668| = 26 / 32.7640 = 0.79355 without it
    target = 26e-6 / (2.0 * math.pi * 1e-12)
    for g_x, hand in ((6e-6, 0.70776), (0.0, 0.79355)):
        r_col = 1.0 / (20e-6 * 1001 + g_x)
        frequency, channel, into_x, _ = noise.conveyor_transfers(20e-6, r_col, 1e-12, 10e3, f_high=target, g_x=g_x)
        print(f"test_noise: MF's channel at Z at {frequency[-1] / 1e6:.5f} MHz with g_x = {g_x * 1e6:g} uS: "
              f"{abs(channel[-1]):.5f}, hand {hand}")
        assert abs(channel[-1]) == pytest.approx(hand, rel=1e-3)

        # below the loop's bandwidth the current into X leaves at Z whole
        assert abs(into_x[0]) == pytest.approx(1.0, abs=1e-4)

    # g_x that leaves the op-amp a gain of -0.01 stops, one that leaves it +0.01 does not
    with pytest.raises(SizerError, match="no gain"):
        noise.conveyor_transfers(20e-6, r_col, 1e-12, 10e3, g_x=1.0 / r_col - 20e-6 * 0.99)
    noise.conveyor_transfers(20e-6, r_col, 1e-12, 10e3, g_x=1.0 / r_col - 20e-6 * 1.01)


def test_band_power_takes_a_spectrum():
    # 1/f over 10 Hz to 10 MHz through a unit transfer: 1e-20 * ln(1e6) = 1.38155e-19 A2
    frequency = np.geomspace(10.0, 10e6, 2401)
    value = noise.band_power(frequency, 1e-20 / frequency, np.ones_like(frequency))
    print(f"test_noise: 1/f band power {value:.5e} A2, hand 1.38155e-19")
    assert value == pytest.approx(1.38155e-19, rel=1e-5)
    assert noise.band_power(frequency, 1e-24, 1.0) == pytest.approx(1e-24 * (10e6 - 10.0), rel=1e-4)

    # a density that is negative or not finite stops
    for density in (-1e-24, math.nan):
        with pytest.raises(SizerError, match="negative or not finite"):
            noise.band_power(frequency, density, 1.0)


def test_input_referred_noise_counts_kt_over_c_once():
    # 4.9e-19 / (0.9e-6)^2 + 2.76130e-8 = 6.04938e-7 + 2.76130e-8 = 6.32551e-7 V2, 0.79533 mV
    value = noise.input_referred_noise_v(4.9e-19, 0.9e-6, CPIX, 300.0)
    print(f"test_noise: input-referred {value * 1e3:.4f} mV, hand 0.79533")
    assert value == pytest.approx(0.79533e-3, rel=1e-4)
    assert noise.input_referred_noise_v(0.0, 0.9e-6, CPIX, 300.0) == pytest.approx(math.sqrt(2.76130e-8), rel=1e-5)


def test_dark_current_from_the_table():
    diode = json.loads(TABLE.read_text())["corners"]["tt"]["diode_pw2nd_05v5"]
    # 171.5 um2 * 2e-14 + 52.4 um * 5e-16 = 3.43e-12 + 2.62e-14 = 3.4562e-12 A
    value = noise.dark_current(171.5, 52.4, diode["dark_a_um2"], diode["dark_a_um"])
    print(f"test_noise: dark current {value * 1e12:.4f} pA, hand 3.4562")
    assert value == pytest.approx(3.4562e-12, rel=1e-9)
    assert value > 0.0


def test_dynamic_range_hand():
    # dark signal 3.4562e-12 * 0.033 / 150e-15 = 0.760364 V, swing 1.78 - 0.760364 = 1.019636 V
    # kT/C 2.76130e-8, shot 1.602177e-19 * 3.4562e-12 * 0.033 / 2.25e-26 = 8.12158e-7, readout (0.1 mV)^2 = 1e-8
    # floor sqrt(8.49771e-7) = 0.921831 mV, DR = 20 log10(1.019636 / 9.21831e-4) = 60.876 dB
    value = noise.dynamic_range_db(1.78, CPIX, 300.0, 3.4562e-12, 33e-3, 0.1e-3)
    print(f"test_noise: DR {value:.3f} dB, hand 60.876")
    assert value == pytest.approx(60.876, abs=2e-3)
    assert noise.dark_signal_v(3.4562e-12, 33e-3, CPIX) == pytest.approx(0.760364, rel=1e-5)

    # a reversed dark current of the same size gives the same swing and floor
    assert noise.dynamic_range_db(1.78, CPIX, 300.0, -3.4562e-12, 33e-3, 0.1e-3) == pytest.approx(value)
    assert noise.snr_db(1.0, 1e-3) == pytest.approx(60.0)


def test_dynamic_range_just_below_and_past_saturation():
    # the dark current that fills 1.78 V in 33 ms: 1.78 * 150e-15 / 0.033 = 8.09091e-12 A
    filling = 1.78 * CPIX / 33e-3

    # at 99 %: swing 0.0178 V; shot q * 0.99 * 1.78 / C = 1.602177e-19 * 1.7622 / 150e-15 = 1.88232e-6 V2
    # floor sqrt(1.88232e-6 + 2.76130e-8 + 1e-8) = 1.385532 mV, DR = 20 log10(0.0178 / 1.385532e-3) = 22.176 dB
    below = noise.dynamic_range_db(1.78, CPIX, 300.0, 0.99 * filling, 33e-3, 0.1e-3)
    past = noise.dynamic_range_db(1.78, CPIX, 300.0, 1.01 * filling, 33e-3, 0.1e-3)
    print(f"test_noise: DR at 99 % of saturation {below:.3f} dB (hand 22.176), at 101 % {past} dB")
    assert below == pytest.approx(22.176, abs=2e-3)
    assert past == 0.0


def test_saturation_time_hand():
    # 1.78 * 150e-15 / 3.4562e-12 = 0.0772525 s
    value = noise.saturation_time_s(1.78, CPIX, 3.4562e-12)
    print(f"test_noise: saturation after {value * 1e3:.4f} ms, hand 77.2525")
    assert value == pytest.approx(0.0772525, rel=1e-5)
    assert noise.saturation_time_s(1.78, CPIX, -3.4562e-12) == pytest.approx(value)
    assert noise.saturation_time_s(1.78, CPIX, 0.0) == math.inf

    # the dynamic range crosses 0 dB where the integration time passes the saturation time
    assert noise.dynamic_range_db(1.78, CPIX, 300.0, 3.4562e-12, 0.99 * value, 0.0) > 0.0
    assert noise.dynamic_range_db(1.78, CPIX, 300.0, 3.4562e-12, 1.01 * value, 0.0) == 0.0


@pytest.mark.parametrize("call, name", [
    (lambda: noise.reset_noise_v2(-150e-15, 300.0), "cpix"),
    (lambda: noise.reset_noise_v2(CPIX, float("nan")), "temp_k"),
    (lambda: noise.gds2(0.0, 3.3, 0.0, 0.93, 3.02), "beta2"),
    (lambda: noise.m2_noise_a2(6.27e-6, 0.0, 10.0, 1e-12, 300.0), "gds3"),
    (lambda: noise.m3_noise_a2(6.27e-6, 6.21e-5, 10.0, -1e-12, 300.0), "c_col"),
    (lambda: noise.conveyor_transfers(5e-6, 20.0, float("nan"), 100e3), "c_col"),
    (lambda: noise.conveyor_transfers(5e-6, 1e6, 1e-12, 100e3), "r_col"),
    (lambda: noise.conveyor_transfers(5e-6, 20.0, 1e-12, 100e3, g_x=float("nan")), "g_x"),
    (lambda: noise.dynamic_range_db(1.78, CPIX, 300.0, float("nan"), 33e-3, 0.1e-3), "i_dark"),
    (lambda: noise.input_referred_noise_v(4.9e-19, 0.0, CPIX, 300.0), "gpix_abs"),
    (lambda: noise.saturation_time_s(0.0, CPIX, 3.4562e-12), "integration_range_v"),
    (lambda: noise.dark_signal_v(3.4562e-12, -33e-3, CPIX), "t_int"),
])
def test_bad_input_names_the_argument(call, name):
    with pytest.raises(SizerError, match=name):
        call()
    print(f"test_noise: bad {name} stops")


def test_leak_signal_narrows_the_swing():
    # 1.78 - 0.760364 - 0.5 = 0.519636 V over the same 0.921831 mV floor: 20 log10(563.70) = 55.021 dB
    value = noise.dynamic_range_db(1.78, CPIX, 300.0, 3.4562e-12, 33e-3, 0.1e-3, leak_signal_v=0.5)
    print(f"test_noise: DR with 0.5 V of MR's leak {value:.3f} dB, hand 55.021")
    assert value == pytest.approx(55.021, abs=2e-3)

    # a leak that takes the rest of the swing leaves 0 dB
    assert noise.dynamic_range_db(1.78, CPIX, 300.0, 3.4562e-12, 33e-3, 0.1e-3, leak_signal_v=1.02) == 0.0
    with pytest.raises(SizerError, match="leak_signal_v"):
        noise.dynamic_range_db(1.78, CPIX, 300.0, 3.4562e-12, 33e-3, 0.1e-3, leak_signal_v=-0.1)


def test_current_into_x_reaches_z():
    # below the op-amp's bandwidth the loop passes current into X on to Z, so the band is white
    frequency, channel, into_x, _ = noise.conveyor_transfers(20e-6, 5.0, 1e-12, 100e3, f_high=1e3)
    value = noise.band_power(frequency, 1e-24, into_x)
    print(f"test_noise: 1e-24 A2/Hz into X gives {value:.5e} A2 at Z over 10 Hz to 1 kHz, hand 9.9e-22")
    assert noise.band_power(frequency, 0.0, channel) == 0.0
    assert value == pytest.approx(1e-24 * (1e3 - 10.0), rel=1e-3)

    # above the loop C_col takes part of each source, so neither reaches the white total
    frequency, channel, into_x, _ = noise.conveyor_transfers(20e-6, 5.0, 1e-12, 100e3)
    for transfer in (channel, into_x):
        assert 0.0 < noise.band_power(frequency, 1e-24, transfer) < 1e-24 * 1e7


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    print("test_noise: running the noise testbench at tt on the schematic netlists")
    figures = run_bench(ROOT / "benches/noise.spice", folder)
    names = ("vn_in_mv", "vn_reset_mv", "ktc_mv", "idark_fa", "cpix_ff", "dr_db")
    for name in names:
        assert len(figures.get(name, [])) == 1, f"the noise testbench printed no single {name}"
    return {name: values[0] for name, values in figures.items()}


@pytest.fixture(scope="module")
def predicted():
    print("test_noise: predicting at tt from design/params.tcl, data/devices.json and data/lookup.json")
    (row,) = predict.predict(corners="tt")
    return row


def report(name, tool, spice):
    print(f"test_noise: {name}: tool {tool:.4g}, ngspice {spice:.4g}, ratio {tool / spice:.3f}")


def test_noise_at_full_scale(measured, predicted):
    report("input-referred noise at full scale (mV)", predicted["vn_in_mv"], measured["vn_in_mv"])
    report("noise at Z at full scale (nA)", predicted["zn_fs_na"], measured["zn_fs_na"])
    report("|G_pix| at full scale (uA/V)", predicted["gpix_fs_ua_v"], measured["gpix_fs_ua_v"])
    assert predicted["vn_in_mv"] == pytest.approx(measured["vn_in_mv"], rel=TOLERANCE)


def test_noise_at_the_reset_level(measured, predicted):
    report("input-referred noise at the reset level (mV)", predicted["vn_reset_mv"], measured["vn_reset_mv"])
    report("noise at Z at the reset level (nA)", predicted["zn_reset_na"], measured["zn_reset_na"])
    assert predicted["vn_reset_mv"] == pytest.approx(measured["vn_reset_mv"], rel=TOLERANCE)


def test_reset_noise_against_the_measured_capacitance(measured, predicted):
    report("kT/C (mV)", predicted["ktc_mv"], measured["ktc_mv"])
    report("C_pix from the dark transient (fF)", predicted["cpix_ff"], measured["cpix_ff"])
    assert predicted["ktc_mv"] == pytest.approx(measured["ktc_mv"], rel=TOLERANCE)


def test_dark_current(measured, predicted):
    report("dark current at the reset level (fA)", predicted["i_dark_fa"], measured["idark_fa"])
    assert measured["idark_fa"] > 0, "the released pixel should fall in the dark"
    assert predicted["i_dark_fa"] == pytest.approx(measured["idark_fa"], rel=TOLERANCE)


def test_dynamic_range(measured, predicted):
    # compare the swing over the floor in dB, 3 dB being a factor of about 1.4
    print(f"test_noise: dynamic range at tt: tool {predicted['dr_db']:.2f} dB, ngspice {measured['dr_db']:.2f} dB")
    assert measured["dr_db"] > 0, "the pixel should not saturate in the dark at 27 C"
    assert predicted["dr_db"] == pytest.approx(measured["dr_db"], abs=3.0)
