"""Pixel capacitance against the hand calculation"""
import importlib.util
from pathlib import Path

import pytest
from bench import run_bench

ROOT = Path(__file__).resolve().parent.parent


def load_handcalc():
    spec = importlib.util.spec_from_file_location("handcalc", ROOT / "scripts/handcalc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    print("test_cpix: running the reset testbench at tt on the schematic netlist")
    return run_bench(ROOT / "benches/reset.spice", tmp_path_factory.mktemp("reset"))


def test_cpix_matches_hand_calculation(figures):
    handcalc = load_handcalc()
    params = handcalc.read_params(ROOT / "design/params.tcl")
    expected = handcalc.pixel_capacitance_ff(params)
    assert "cpix_ff" in figures, "the reset testbench printed no cpix_ff"
    measured = figures["cpix_ff"][0]
    print(f"test_cpix: measured {measured:.1f} fF, hand calculation {expected:.1f} fF")
    # 25 % holds the sidewall and overlap terms and still catches a factor of 2
    assert measured == pytest.approx(expected, rel=0.25)


def test_range_below_reset_level(figures):
    params = load_handcalc().read_params(ROOT / "design/params.tcl")
    assert figures.get("range_v"), "the reset testbench printed no range_v"
    for value in figures["range_v"]:
        # charge injection pulls Vpix down, never up, and by tens of millivolts
        assert params["vreset"] - 0.15 < value < params["vreset"]


def test_hand_calculation_scales_with_area():
    handcalc = load_handcalc()
    params = {"vreset": 1.8, "d1_w": 10.0, "d1_l": 10.0, "m2_w": 0.42, "m2_l": 8.0}
    small = handcalc.pixel_capacitance_ff(params)
    large = handcalc.pixel_capacitance_ff(dict(params, d1_w=20.0))
    assert 1.7 < large / small < 2.0
    # a deeper reverse bias gives less junction capacitance
    assert handcalc.pixel_capacitance_ff(params, vpix=2.1) < small


def test_parameter_missing_from_file_fails(tmp_path):
    partial = tmp_path / "params.tcl"
    partial.write_text("set vreset 1.8\nset d1_w 7.0\n")
    params = load_handcalc().read_params(partial)
    with pytest.raises(KeyError):
        load_handcalc().pixel_capacitance_ff(params)
