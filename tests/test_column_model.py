"""The Verilog-A column model against the extracted tile and conveyor at tt"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pixel_sizer import SizerError, devices, transfer, veriloga
from pixel_sizer.params import read_params
from tests.bench import run_bench
from pixel_sizer.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
PRE_OSDI = re.compile(r"^pre_osdi \S+$", re.M)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """veriloga/column.va compiled by OpenVAF, and a fresh parameter card, in a folder of the test's own."""
    folder = tmp_path_factory.mktemp("model")
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH, so the column model cannot be compiled")
    print("test_column_model: compiling veriloga/column.va with OpenVAF")
    done = subprocess.run(["openvaf", str(ROOT / "veriloga/column.va"), "-o", str(folder / "column.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0 and (folder / "column.osdi").is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    veriloga.write(output=folder / "column_tt.spice")
    return folder


def model_bench(name, model):
    """A model testbench that loads the test's own compiled model and parameter card."""
    text = (ROOT / f"benches/{name}.spice").read_text()
    assert len(PRE_OSDI.findall(text)) == 1 and text.count(".include veriloga/column_tt.spice") == 1
    text = PRE_OSDI.sub(f"pre_osdi {model / 'column.osdi'}", text)
    text = text.replace(".include veriloga/column_tt.spice", f".include {model / 'column_tt.spice'}")
    bench = model / f"{name}.spice"
    bench.write_text(text)
    return bench


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    print("test_column_model: extracting the tile and the conveyor with signoff extract")
    done = subprocess.run(["signoff", "extract", "signoff/column.toml", "pixel_tile", "conveyor", "--out",
                           str(folder / "signoff"), "--to", str(folder / "cells")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "cells"


def test_committed_card_equals_a_fresh_one(model):
    assert (ROOT / veriloga.OUTPUT).read_text() == (model / "column_tt.spice").read_text(), \
        "veriloga/column_tt.spice is stale; run pixel-sizer veriloga"


def test_transfer_against_the_extracted_cells(model, extracted, tmp_path):
    print("test_column_model: the transfer testbench on the extracted cells and on the model at tt")
    run_deck(ROOT / "benches/transfer.spice", tmp_path / "cells", extracted=extracted)
    run_deck(model_bench("model_transfer", model), tmp_path / "model")
    departure, where = veriloga.transfer_departure(*transfer.read_sweep(tmp_path / "cells/transfer.txt"),
                                                   *transfer.read_sweep(tmp_path / "model/transfer.txt"))
    print(f"test_column_model: largest departure {departure * 100:.3f} % of full scale at Vpix = {where:.3f} V")
    assert departure <= veriloga.TRANSFER_TOLERANCE


def test_step_against_the_extracted_cells(model, extracted, tmp_path):
    print("test_column_model: the step testbench with 1 pF on the extracted cells and on the model at tt")
    cells = run_bench(ROOT / "benches/step.spice", tmp_path / "cells", extracted=extracted)
    printed = run_bench(model_bench("model_step", model), tmp_path / "model")
    final, overshoot = veriloga.step_departures(cells, printed)
    print(f"test_column_model: final Z current {printed['z_final_ua'][0]:.5g} against {cells['z_final_ua'][0]:.5g} uA "
          f"({final * 100:.3f} %), overshoot {printed['overshoot_pct'][0]:.3g} against "
          f"{cells['overshoot_pct'][0]:.3g} % ({overshoot:.3f} of it)")
    assert final <= veriloga.FINAL_TOLERANCE
    assert overshoot <= veriloga.OVERSHOOT_TOLERANCE


# the comparison itself

VPIX = np.linspace(1.6, 0.0, 9)
CELLS = 0.3e-6 + (1.6 - VPIX) / 1.6 * 0.7e-6


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("fraction, inside", [(0.0201, False), (0.0199, True)])
def test_transfer_departure_just_past_and_inside(sign, fraction, inside):
    model = CELLS.copy()
    model[3] += sign * fraction * CELLS[-1]
    departure, where = veriloga.transfer_departure(VPIX, CELLS, VPIX, model)
    assert departure == pytest.approx(fraction, rel=1e-9) and where == VPIX[3]
    assert (departure <= veriloga.TRANSFER_TOLERANCE) is inside


def test_transfer_departure_takes_the_largest_in_both_orders():
    model = CELLS.copy()
    model[2] += 0.01e-6
    model[6] -= 0.015e-6
    for order in (slice(None), slice(None, None, -1)):
        departure, where = veriloga.transfer_departure(VPIX[order], CELLS[order], VPIX[order], model[order])
        assert where == VPIX[6] and departure == pytest.approx(0.015e-6 / CELLS[-1], rel=1e-9)


@pytest.mark.parametrize("cells_vpix, model_current, message", [
    (VPIX[:-1], CELLS, "other Vpix points"),
    (VPIX, np.where(VPIX > 1.0, np.nan, CELLS), "non-finite"),
])
def test_transfer_departure_refuses_garbled_sweeps(cells_vpix, model_current, message):
    with pytest.raises(SizerError, match=message):
        veriloga.transfer_departure(cells_vpix, CELLS[:len(cells_vpix)], VPIX, model_current)


@pytest.mark.parametrize("model, final_in, overshoot_in", [
    ({"z_final_ua": [1.0101], "overshoot_pct": [6.0]}, False, True),
    ({"z_final_ua": [0.9901], "overshoot_pct": [6.0]}, True, True),
    ({"z_final_ua": [1.0], "overshoot_pct": [7.81]}, True, False),
    ({"z_final_ua": [1.0], "overshoot_pct": [4.19]}, True, False),
    ({"z_final_ua": [1.0], "overshoot_pct": [4.21]}, True, True),
])
def test_step_departures_just_past_and_inside(model, final_in, overshoot_in):
    final, overshoot = veriloga.step_departures({"z_final_ua": [1.0], "overshoot_pct": [6.0]}, model)
    assert (final <= veriloga.FINAL_TOLERANCE) is final_in
    assert (overshoot <= veriloga.OVERSHOOT_TOLERANCE) is overshoot_in


@pytest.mark.parametrize("cells", [{"overshoot_pct": [6.0]}, {"z_final_ua": [1.0, 1.1], "overshoot_pct": [6.0]},
                                   {"z_final_ua": [1.0], "overshoot_pct": [0.0]}])
def test_step_departures_refuse_missing_figures(cells):
    with pytest.raises(SizerError):
        veriloga.step_departures(cells, {"z_final_ua": [1.0], "overshoot_pct": [6.0]})


def test_stale_device_table_stops_the_card():
    params = read_params()
    changed = dict(params, m2_l=params["m2_l"] * 0.999)
    with pytest.raises(SizerError, match="run make devices"):
        veriloga.parameters(changed, devices.load(devices.TABLE))


def test_card_parameters_against_the_prediction():
    # the model's operating point is the predicted reset-level current, and its DC loop gives the predicted r_col
    from pixel_sizer import predict
    params = read_params()
    values = veriloga.parameters({**params, **_layout()}, devices.load(devices.TABLE))
    row = next(row for row in predict.predict(corners="tt"))
    assert values["i_f0"] - values["i_std"] == pytest.approx(row["i_reset_ua"] * 1e-6, rel=1e-6)
    conductance = (values["g_source"] + values["g_std"] + values["gm_f"] * values["a0"]
                   - values["gm_f"] * values["gm_pair"] / values["gm_drive"])
    print(f"test_column_model: the model's DC r_col {1 / conductance:.4g} Ohm against {row['rcol_ohm']:.4g} predicted")
    assert 1.0 / conductance == pytest.approx(row["rcol_ohm"], rel=0.01)


def _layout():
    from pixel_sizer.params import read_layout
    return read_layout(required=("c_rst_wire", "c_cc_wire_unit"))
