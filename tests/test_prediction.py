"""Tool predictions against ngspice at tt"""
from pathlib import Path

import numpy as np
import pytest
from bench import run_at_tt

from pixel_sizer import predict
from pixel_sizer.params import read_params

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/pixel_predict.spice"


def run_bench(folder, params):
    extra = [
        f".param vdd={params['vdd']} vreset={params['vreset']} vref={params['vref']}",
        f".include {ROOT / 'netlist/pixel.spice'}",
    ]
    figures = {name: values[0] for name, values in run_at_tt(BENCH, folder, extra).items()}
    for name in ("i_fullscale", "range_v", "cpix"):
        assert name in figures, f"the prediction testbench printed no {name}"
    transfer = np.loadtxt(folder / "transfer.txt")
    assert transfer.ndim == 2 and len(transfer) > 100, "the transfer sweep wrote too few points"
    return figures, transfer


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    params = read_params(ROOT / "design/params.tcl", required=predict.PARAMS_NEEDED)
    print("test_prediction: running the pixel testbench at tt on the schematic netlist")
    figures, transfer = run_bench(tmp_path_factory.mktemp("predict"), params)

    # G_pix from a straight line over the linearity window
    vpix, current = transfer[:, 0], transfer[:, 1]
    inside = (vpix >= params["vreset"] / 2.0 - 1e-9) & (vpix <= params["vreset"] + 1e-9)
    slope, offset = np.polyfit(vpix[inside], current[inside], 1)
    figures["gpix_ua_v"] = slope * 1e6

    # largest deviation from that line, in % of the full-scale current
    deviation = np.max(np.abs(current[inside] - (slope * vpix[inside] + offset)))
    figures["linearity_pct"] = deviation / figures["i_fullscale"] * 100.0
    return figures


@pytest.fixture(scope="module")
def predicted():
    print("test_prediction: predicting at tt from design/params.tcl and data/devices.json")
    (row,) = predict.predict(corners="tt")
    return row


def report(name, tool, spice):
    print(f"test_prediction: {name}: tool {tool:.4g}, ngspice {spice:.4g}, ratio {tool / spice:.3f}")


def test_gpix_sign_and_size(measured, predicted):
    report("G_pix (uA/V)", predicted["gpix_ua_v"], measured["gpix_ua_v"])
    assert measured["gpix_ua_v"] < 0, "the pixel current should fall as Vpix rises"
    assert np.sign(predicted["gpix_ua_v"]) == np.sign(measured["gpix_ua_v"])
    # eq. (5) leaves out M3's drop and the Vsd^2 term, so allow 35 %, well inside a factor of 2
    assert predicted["gpix_ua_v"] == pytest.approx(measured["gpix_ua_v"], rel=0.35)


def test_full_scale_current(measured, predicted):
    report("I_fs (uA)", predicted["i_fs_ua"], measured["i_fullscale"] * 1e6)
    assert predicted["i_fs_ua"] == pytest.approx(measured["i_fullscale"] * 1e6, rel=0.25)


def test_pixel_capacitance(measured, predicted):
    report("C_pix (fF)", predicted["cpix_ff"], measured["cpix"] * 1e15)
    assert predicted["cpix_ff"] == pytest.approx(measured["cpix"] * 1e15, rel=0.25)


def test_integration_range(measured, predicted):
    report("range (V)", predicted["range_v"], measured["range_v"])
    assert predicted["range_v"] == pytest.approx(measured["range_v"], rel=0.05)


def test_linearity(measured, predicted):
    report("linearity (%)", predicted["linearity_pct"], measured["linearity_pct"])
    # the deviation is a small difference of large currents, so allow 40 %, still inside a factor of 2
    assert predicted["linearity_pct"] == pytest.approx(measured["linearity_pct"], rel=0.40)
