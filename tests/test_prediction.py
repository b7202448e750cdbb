"""Tool predictions against ngspice"""
import csv
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from bench import run_bench

from pixel_sizer import SizerError, conveyor, devices, predict, transfer
from pixel_sizer.constants import thermal_voltage
from pixel_sizer.params import read_layout, read_params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# every relative tolerance stays below 1/3, so a factor of 2 either way fails
TOLERANCE = 0.30


@pytest.fixture(scope="module")
def params():
    return read_params(ROOT / "design/params.tcl", required=predict.PARAMS_NEEDED)


@pytest.fixture(scope="module")
def layout():
    return read_layout(ROOT / "design/layout.tcl", required=predict.LAYOUT_NEEDED)


@pytest.fixture(scope="module")
def measured(tmp_path_factory, params):
    folder = tmp_path_factory.mktemp("predict")
    print("test_prediction: running the pixel testbench at tt on the schematic netlist")
    figures = {name: values[0] for name, values in run_bench(CASES / "pixel_predict.spice", folder).items()}
    for name in ("range_v", "cpix"):
        assert name in figures, f"the prediction testbench printed no {name}"
    return figures


@pytest.fixture(scope="module")
def column(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transfer")
    print("test_prediction: running the transfer testbench through the conveyor at tt on the schematic netlists")
    run_bench(ROOT / "benches/transfer.spice", folder)
    return transfer.reduce(*transfer.read_sweep(folder / "transfer.txt"))


@pytest.fixture(scope="module")
def predicted():
    print("test_prediction: predicting at tt from design/params.tcl and data/devices.json")
    (row,) = predict.predict(corners="tt")
    return row


def report(name, tool, spice):
    print(f"test_prediction: {name}: tool {tool:.4g}, ngspice {spice:.4g}, ratio {tool / spice:.3f}")


def test_gpix_sign_and_size(column, predicted):
    report("G_pix through the conveyor (uA/V)", predicted["gpix_ua_v"], column["gpix_ua_per_v"])
    assert column["gpix_ua_per_v"] < 0, "the pixel current should fall as Vpix rises"
    assert np.sign(predicted["gpix_ua_v"]) == np.sign(column["gpix_ua_per_v"])
    assert predicted["gpix_ua_v"] == pytest.approx(column["gpix_ua_per_v"], rel=TOLERANCE)


def test_full_scale_current(column, predicted):
    report("I_fs through the conveyor (uA)", predicted["i_fs_ua"], column["i_fs_ua"])
    assert predicted["i_fs_ua"] == pytest.approx(column["i_fs_ua"], rel=0.25)


def test_pixel_capacitance(measured, predicted):
    report("C_pix (fF)", predicted["cpix_ff"], measured["cpix"] * 1e15)
    assert predicted["cpix_ff"] == pytest.approx(measured["cpix"] * 1e15, rel=0.25)


def test_reset_loss(measured, predicted, params):
    # the schematic pixel has no RST wire, so its loss is MR's channel and overlap alone
    tool = predicted["loss_channel_mv"] + predicted["loss_overlap_mv"]
    spice = (params["vreset"] - measured["range_v"]) * 1e3
    report("reset loss (mV)", tool, spice)
    assert spice > 0, "the reset should pull Vpix below the reset level"
    assert tool == pytest.approx(spice, rel=TOLERANCE)


def test_linearity(column, predicted):
    report("linearity through the conveyor (%)", predicted["linearity_pct"], column["linearity_pct"])
    assert predicted["linearity_pct"] == pytest.approx(column["linearity_pct"], rel=TOLERANCE)


def coupling(netlist, first, second):
    """Capacitance in F between two nets of an extracted netlist, or None."""
    for one, other in ((first, second), (second, first)):
        match = re.search(rf"^C\S+ {re.escape(one)} {re.escape(other)} (\S+)$", netlist, re.M)
        if match:
            return float(match.group(1))
    return None


@pytest.fixture(scope="module")
def extracted_tile():
    print("test_prediction: extracting the tile with signoff extract")
    done = subprocess.run(["signoff", "extract", "signoff/column.toml", "pixel_tile"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return ROOT / "build/extracted/pixel_tile.spice"


def test_rst_wire_matches_the_extracted_tile(layout, extracted_tile):
    netlist = extracted_tile.read_text()

    # take each row line's coupling to the pixels of its own row
    couplings = [coupling(netlist, f"RST[{row}]", f"xr{row}c{column}_pix") for row in range(4) for column in range(4)]
    assert None not in couplings, "a pixel of the tile has no RST to PIX coupling"
    extracted = max(couplings) * 1e15
    print(f"test_prediction: RST to PIX {extracted:.4f} fF extracted, {layout['c_rst_wire']} fF a pixel in "
          "design/layout.tcl")
    assert layout["c_rst_wire"] == pytest.approx(extracted, rel=0.05)


def test_reset_loss_on_the_extracted_tile(params, extracted_tile, predicted, tmp_path):
    print("test_prediction: running the reset testbench at tt on the extracted tile")
    figures = run_bench(ROOT / "benches/reset.spice", tmp_path / "run", extracted=extracted_tile.parent)
    assert len(figures.get("range_v", [])) == 4, "the reset testbench printed no range_v for each corner pixel"
    spice = (params["vreset"] - min(figures["range_v"])) * 1e3
    report("reset loss on the tile (mV)", predicted["reset_loss_mv"], spice)
    assert predicted["reset_loss_mv"] == pytest.approx(spice, rel=TOLERANCE)


def test_mr_leak_at_ff_hot(tmp_path):
    print("test_prediction: running MR's leak into a pixel at 0 V at ff 85 C")
    figures = run_bench(CASES / "mr_leak.spice", tmp_path, "ff", 85.0)
    assert len(figures.get("i_leak_pa", [])) == 1, "the leak testbench printed no i_leak_pa"
    (row,) = predict.predict(corners="ff_hot")
    report("MR leak at ff 85 C (pA)", row["i_mr_leak_pa"], figures["i_leak_pa"][0])
    assert figures["i_leak_pa"][0] > 0, "MR should leak from the reset level into the pixel"
    assert row["i_mr_leak_pa"] == pytest.approx(figures["i_leak_pa"][0], rel=TOLERANCE)


FPN_VALUES = ROOT / "build/signoff/column.sim.fpn/spec/values.csv"


@pytest.fixture(scope="module")
def fpn_rows():
    print("test_prediction: running the fpn testbench's 40 samples at tt on the schematic netlists with signoff sim")
    done = subprocess.run(["signoff", "sim", "signoff/column.toml", "fpn", "--schematic"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    with FPN_VALUES.open(newline="") as handle:
        return list(csv.DictReader(handle))


def one_value(rows, name, where):
    values = [float(row["value"]) for row in rows if row["row"] == name and row["where"] == where]
    assert len(values) == 1, f"{FPN_VALUES} holds {len(values)} values of the {name} row at {where}, 1 expected"
    return values[0]


def test_fpn_against_the_column_monte_carlo(fpn_rows, predicted):
    sigma = one_value(fpn_rows, "fpn", "tt, sigma of 40 samples")
    report("FPN through the conveyor (%)", predicted["fpn_pct"], sigma)
    assert predicted["fpn_pct"] == pytest.approx(sigma, rel=TOLERANCE)


def test_column_fpn_against_the_column_monte_carlo(fpn_rows, predicted):
    measured = one_value(fpn_rows, "column_fpn", "tt, sigma/mean of 40 samples")
    report("column FPN of ia_ua, sigma/mean", predicted["column_fpn"], measured)
    assert measured > 0, "the 40 samples should spread the pixel current"
    assert predicted["column_fpn"] == pytest.approx(measured, rel=TOLERANCE)


@pytest.fixture(scope="module")
def conveyor_measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conveyor")
    print("test_prediction: running the quiescent and rin testbenches at tt on the schematic netlists")
    figures = run_bench(ROOT / "benches/quiescent.spice", folder / "quiescent")
    figures.update(run_bench(ROOT / "benches/rin.spice", folder / "rin"))
    for name in ("iq_ua", "rcol_ohm", "ron3_ohm", "ratio"):
        assert len(figures.get(name, [])) == 1, f"the conveyor testbenches printed no single {name}"
    return {name: values[0] for name, values in figures.items()}


def test_quiescent_current(conveyor_measured, predicted):
    report("conveyor quiescent current (uA)", predicted["iq_ua"], conveyor_measured["iq_ua"])
    assert predicted["iq_ua"] == pytest.approx(conveyor_measured["iq_ua"], rel=TOLERANCE)


def test_input_resistance(conveyor_measured, predicted):
    report("r_col at the reset level (Ohm)", predicted["rcol_ohm"], conveyor_measured["rcol_ohm"])
    report("M3 on-resistance (kOhm)", predicted["ron3_kohm"], conveyor_measured["ron3_ohm"] * 1e-3)
    report("input-resistance ratio", predicted["rin_ratio"], conveyor_measured["ratio"])
    assert predicted["rcol_ohm"] == pytest.approx(conveyor_measured["rcol_ohm"], rel=TOLERANCE)
    assert predicted["ron3_kohm"] == pytest.approx(conveyor_measured["ron3_ohm"] * 1e-3, rel=TOLERANCE)
    assert predicted["rin_ratio"] == pytest.approx(conveyor_measured["ratio"], rel=TOLERANCE)


@pytest.mark.parametrize("name", devices.PIXEL_PARAMS + devices.CONVEYOR_PARAMS)
def test_stale_table_stops(params, name):
    # one size or bias that differs from the one the table was extracted at
    changed = dict(params, **{name: params[name] * 0.999})
    with pytest.raises(SizerError, match=rf"other sizes or biases \({name} \S+ against \S+\); run make devices"):
        predict.predict(params=changed, corners="tt")
    print(f"test_prediction: {name} 0.1 % off the device table's stops the prediction")


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    deck = (ROOT / "benches/step.spice").read_text()
    assert "ccol=1p" in deck, "the step testbench no longer sets ccol=1p by default"
    figures = {}
    for label in ("1p", "10f"):
        print(f"test_prediction: running the step testbench at tt on the schematic netlists with {label} on X")
        bench = folder / f"step_{label}.spice"
        bench.write_text(deck.replace("ccol=1p", f"ccol={label}"))
        printed = run_bench(bench, folder / label)
        assert len(printed.get("overshoot_pct", [])) == 1, f"the step testbench printed no overshoot with {label}"
        figures[label] = printed["overshoot_pct"][0]
    return figures


@pytest.fixture(scope="module")
def predicted_schematic(params):
    # the schematic conveyor has no wiring across its Miller capacitor
    (row,) = predict.predict(params=dict(params, c_cc_wire_unit=0.0), corners="tt")
    return row


def test_overshoot_at_1p(step, predicted_schematic):
    report("overshoot with 1 pF (%)", predicted_schematic["overshoot_1p_pct"], step["1p"])
    assert step["1p"] > 0.5, "a 1 pF column should leave a visible overshoot"
    assert predicted_schematic["overshoot_1p_pct"] == pytest.approx(step["1p"], rel=TOLERANCE)


def test_overshoot_at_10f(step, predicted_schematic):
    # both sit at the 0 % floor, so compare their distance from it in points of percent
    print(f"test_prediction: overshoot with 10 fF: tool {predicted_schematic['overshoot_10f_pct']:.4g} %, "
          f"ngspice {step['10f']:.4g} %")
    assert predicted_schematic["overshoot_10f_pct"] == pytest.approx(step["10f"], abs=0.3)


def test_cc_wire_matches_the_extracted_conveyor(params, layout):
    print("test_prediction: extracting the conveyor with signoff extract")
    done = subprocess.run(["signoff", "extract", "signoff/column.toml", "conveyor"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    extracted = coupling((ROOT / "build/extracted/conveyor.spice").read_text(), "gate", "out1")
    assert extracted is not None, "the extracted conveyor has no wiring capacitance from GATE to OUT1"
    wiring = layout["c_cc_wire_unit"] * params["cv_cc_n"]
    print(f"test_prediction: GATE to OUT1 {extracted * 1e15:.2f} fF extracted, {wiring:.2f} fF from "
          f"{layout['c_cc_wire_unit']} fF a unit in design/layout.tcl times cv_cc_n = {params['cv_cc_n']:g}")
    assert wiring == pytest.approx(extracted * 1e15, rel=0.05)


def test_cc_wire_per_unit_holds_at_another_count(tmp_path, params, layout):
    # one MIM unit less, netlisted, drawn and extracted in a folder of its own
    count = int(params["cv_cc_n"]) - 1
    lines = (ROOT / "design/params.tcl").read_text().splitlines()
    candidate = tmp_path / "params.tcl"
    candidate.write_text("".join(f"set cv_cc_n {count}\n" if line.startswith("set cv_cc_n ") else f"{line}\n"
                                 for line in lines))
    print(f"test_prediction: drawing and extracting the conveyor with cv_cc_n = {count} in {tmp_path}")
    built = subprocess.run(["make", f"PARAMS={candidate}", f"OUT={tmp_path}", f"{tmp_path}/netlist/conveyor.spice",
                            f"{tmp_path}/mag/conveyor.mag"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    done = subprocess.run(["signoff", "extract", "signoff/column.toml", "conveyor", "-D", f"layouts={tmp_path}",
                           "-D", f"netlists={tmp_path}/netlist", "--to", str(tmp_path / "extracted"),
                           "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    extracted = coupling((tmp_path / "extracted/conveyor.spice").read_text(), "gate", "out1")
    assert extracted is not None, "the extracted candidate has no wiring capacitance from GATE to OUT1"
    wiring = layout["c_cc_wire_unit"] * count
    print(f"test_prediction: GATE to OUT1 {extracted * 1e15:.2f} fF extracted with {count} units, {wiring:.2f} fF "
          "from design/layout.tcl")
    assert wiring == pytest.approx(extracted * 1e15, rel=0.05)


@pytest.mark.xfail(strict=True, reason="tests:overshoot_review_estimate in signoff/pending: the estimate's one slope "
                                       "factor does not hold at step 7's sizes")
def test_overshoot_against_the_review_estimate(step, params):
    # I_tail C_col / (2 n^2 Cc I_F), with n = I_F / (gm_f Ut) of MF at the least current
    table = devices.load(ROOT / "data/devices.json")
    stages = table["corners"]["tt"]["conveyor"]
    (row,) = predict.predict(corners="tt")
    i_f = row["i_reset_ua"] * 1e-6 + stages["i_std_a"]
    gm_f = conveyor.at_current(i_f, table["conditions"]["mf_i_a"], stages["mf_gm_s"])
    n = i_f / (gm_f * thermal_voltage(300.15))
    cc = predict.miller_capacitance(dict(params, c_cc_wire_unit=0.0), table["corners"]["tt"]["mim"])
    estimate = conveyor.overshoot_estimate(stages["i_tail_a"], 1e-12, n, cc, i_f) * 100.0
    report("overshoot with 1 pF, review estimate (%)", estimate, step["1p"])
    assert estimate == pytest.approx(step["1p"], rel=TOLERANCE)


def test_pixel_conductance(tmp_path, predicted):
    print("test_prediction: stepping the column line of the schematic tile at tt for the pixel's conductance")
    figures = run_bench(ROOT / "design/handcalc/pixel_conductance.spice", tmp_path)
    assert len(figures.get("g_pixel_us", [])) == 1, "the conductance deck printed no g_pixel_us"
    report("pixel conductance at the reset level (uS)", predicted["g_pixel_us"], figures["g_pixel_us"][0])
    assert figures["g_pixel_us"][0] > 0, "the pixel current should fall as the column line rises"
    assert predicted["g_pixel_us"] == pytest.approx(figures["g_pixel_us"][0], rel=TOLERANCE)


@pytest.fixture(scope="module")
def settle(tmp_path_factory):
    deck = ROOT / "benches/settle.spice"
    assert "ccol=1p" in deck.read_text(), "the settle testbench no longer sets ccol=1p by default"
    print("test_prediction: running the settle testbench at tt on the schematic netlists with 1 pF on X")
    printed = run_bench(deck, tmp_path_factory.mktemp("settle"))
    assert len(printed.get("t_settle_us", [])) == 1, "the settle testbench printed no single t_settle_us"
    return printed["t_settle_us"][0]


@pytest.mark.xfail(strict=True, reason="tests:settling_at_1p in signoff/pending: the settling prediction reads about "
                                       "1.9 times the schematic's at step 7's sizes")
def test_settling_at_1p(settle, predicted_schematic):
    report("settling to 0.5 % with 1 pF (us)", predicted_schematic["settle_us"], settle)
    assert predicted_schematic["settle_us"] == pytest.approx(settle, rel=TOLERANCE)


@pytest.mark.parametrize("i_reset, i_fs", [(1.0e-6, 0.3e-6), (0.3e-6, 0.3e-6), (-0.1e-6, 1.0e-6)])
def test_settling_needs_a_rising_step(params, i_reset, i_fs):
    table = devices.load(ROOT / "data/devices.json")
    corner = table["corners"]["tt"]
    print(f"test_prediction: a step from {i_reset * 1e6:g} to {i_fs * 1e6:g} uA has no settling prediction")
    with pytest.raises(SizerError, match="must exceed the reset-level current"):
        predict.settling_figure(dict(params, **read_layout(ROOT / "design/layout.tcl", required=predict.LAYOUT_NEEDED)),
                                corner["conveyor"], table["conditions"]["mf_i_a"], corner["mim"],
                                devices.device(table, "tt", devices.PFET), i_reset, i_fs)
