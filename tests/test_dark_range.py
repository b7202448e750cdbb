"""Dark-range script against hand calculations"""
import importlib.util
import math
from pathlib import Path

import pytest

from pixel_sizer import SizerError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dark_range", ROOT / "scripts" / "dark_range.py")
dark_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dark_range)

# committed floorplan figures from design/layout.tcl and design/params.tcl
PIXEL = {"hvnw_n": 0.43, "yd0": 0.13, "cy_rst": 1.13, "cy_selb": 0.35, "d1_w": 13.06, "d1_l": 13.13}
NOMINAL_MIM = {"ca_f_um2": 2e-15, "dw_um": 0.15}


def test_mim_budget_hand():
    # x: 0.67 + 0.14 = 0.81 to 14.19; y: -0.35 + 0.15 + 1.34 + 0.14 = 1.28 to 15 - 1.13 - 0.15 - 1.34 - 0.14 = 12.24
    x0, y0, x1, y1 = dark_range.mim_budget(PIXEL)
    print(f"test_dark_range: MIM budget {x1 - x0:.2f} x {y1 - y0:.2f} um, hand 13.38 x 10.96")
    assert (x0, y0, x1, y1) == pytest.approx((0.81, 1.28, 14.19, 12.24), abs=1e-9)


def test_mim_beside_hand():
    # photodiode 11.57 to 14.57 by 0.13 to 3.13; plates 10.76 x 10.96 and 2.62 x 9.11, 141.80 um2
    area, perimeter, plates = dark_range.mim_beside(PIXEL, 3.0)
    assert (area, perimeter) == pytest.approx((9.0, 12.0))
    assert [value for plate in plates for value in plate] == pytest.approx([10.76, 10.96, 2.62, 9.11], abs=1e-9)

    # 2 fF/um2 x (10.91 x 11.11 + 2.77 x 9.26) = 293.71 fF
    capacitance = dark_range.mim_capacitance(plates, NOMINAL_MIM)
    print(f"test_dark_range: MIM beside a 3 um photodiode {capacitance * 1e15:.2f} fF, hand 293.71")
    assert capacitance == pytest.approx(293.7124e-15, rel=1e-6)


def test_mim_whole_below_small_photodiode():
    # a 1 um photodiode tops out at 1.13 um, under the budget's 1.28 um
    (plate,) = dark_range.mim_beside(PIXEL, 1.0)[2]
    assert plate == pytest.approx((13.38, 10.96))


def test_mim_plate_under_rule_dropped():
    # left of a 13 um photodiode 0.76 um is left, under capm.1's 1 um
    assert dark_range.mim_beside(PIXEL, 13.0)[2] == []
    assert dark_range.mim_capacitance([], NOMINAL_MIM) == 0.0


def test_photodiode_limits():
    with pytest.raises(SizerError, match="diffusion width"):
        dark_range.mim_beside(PIXEL, 0.14)
    dark_range.mim_beside(PIXEL, 0.15)
    with pytest.raises(SizerError, match="does not fit"):
        dark_range.mim_beside(PIXEL, 13.07)


def test_array_shape_hand():
    # pieces (13.06 - 0.27) / 2 = 6.395 by (13.13 - 0.27) / 2 = 6.43
    area, perimeter = dark_range.array_shape(13.06, 13.13, 2, 2)
    assert area == pytest.approx(4 * 6.395 * 6.43)
    assert perimeter == pytest.approx(8 * (6.395 + 6.43))


def test_array_shape_too_fine():
    # 0.15 um pieces fit 0.15 n + 0.27 (n - 1) um exactly; 1 nm less does not
    dark_range.array_shape(0.15 * 3 + 0.27 * 2, 1.0, 3, 1)
    with pytest.raises(SizerError, match="diffusion width"):
        dark_range.array_shape(0.15 * 3 + 0.27 * 2 - 0.001, 1.0, 3, 1)


def test_leak_range_hand():
    # dark 1 pA x 33 ms / 300 fF = 0.110 V, leak 2 pA x 33 ms / 400 fF = 0.165 V, swing 1.325 V;
    # floor sqrt(kT/C 1.64826e-8 + shot 5.87465e-8 V2) = 274.28 uV, so 73.68 dB
    value = dark_range.leak_range_db(1.6, 300e-15, 400e-15, 358.15, 1e-12, 2e-12, 33e-3)
    print(f"test_dark_range: range with MR's leak {value:.2f} dB, hand 73.68")
    assert value == pytest.approx(20 * math.log10(1.325 / 274.28e-6), abs=0.01)


def test_leak_range_saturated():
    # a leak that lifts the pixel past its range leaves 0 dB
    assert dark_range.leak_range_db(1.6, 300e-15, 400e-15, 358.15, 1e-12, 20e-12, 33e-3) == 0.0


def test_costs_hand():
    # q / 150 fF = 1.0681 uV; sqrt(k 358.15 / 150 fF) = 181.57 uV, 169.99 electrons
    gain, noise_uv, electrons = dark_range.costs(150e-15, 358.15)
    assert (gain, noise_uv, electrons) == pytest.approx((1.06812, 181.57, 169.99), rel=1e-4)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_hot_picks_least(monkeypatch, order):
    figures = {"a": {"dr_db": order[0], "t_sat_ms": 5.0}, "b": {"dr_db": order[1], "t_sat_ms": 5.0}}
    monkeypatch.setattr(dark_range, "dark_figures", lambda p, table, corner, extra: figures[corner.name])
    corners = [type("Corner", (), {"name": name})() for name in "ab"]
    name, _ = dark_range.worst_hot({}, None, corners)
    assert name == ("a" if order[0] < order[1] else "b")
