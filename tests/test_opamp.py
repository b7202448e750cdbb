"""Step 7: the op-amp's and MF's sizes, and the floorplan that the conveyor's layout imposes"""
from pathlib import Path
from types import SimpleNamespace

import pytest

from pixel_sizer import SizerError, lookup, opamp, predict, stages
from pixel_sizer.kit import NFET, PFET
from pixel_sizer.params import read_layout, read_params

ROOT = Path(__file__).resolve().parent.parent
PITCH = 15.0


@pytest.fixture(scope="module")
def table():
    return lookup.load(ROOT / "data/lookup.json")


@pytest.fixture(scope="module")
def layout():
    return read_layout(ROOT / "design/layout.tcl")


@pytest.fixture(scope="module")
def params(layout):
    return {**layout, **read_params(ROOT / "design/params.tcl")}


def test_span_against_the_layout_generator():
    # layout/conveyor.tcl refused a 4 um mirror load with "MD, ML and MP need 14.03 um" beside a 1 um drive and
    # a 2 um standing diode, and a 6 um pair with "the input pair (12.87 um)"
    assert opamp.span(1.0, 1, 0.29) + opamp.span(4.0, 2, 0.29) + opamp.span(2.0, 1, 0.29) + 2 * 0.5 == pytest.approx(14.03)
    assert opamp.span(6.0, 2, 0.29) == pytest.approx(12.87)


def test_the_committed_sizes_fit(params, layout):
    assert opamp.floorplan(params, layout, PITCH) is None


def row_room(layout):
    return PITCH - 2.0 * layout["cv_px0"]


@pytest.mark.parametrize("step, fits", [(-0.005, True), (0.005, False)])
def test_the_n_well_row_just_inside_and_past(params, layout, step, fits):
    sd, gap = layout["cv_sd"], layout["cv_dev_gap"]
    others = opamp.span(params["cv_drive_l"], 1, sd) + opamp.span(params["cv_std_l"], 1, sd) + 2.0 * gap
    load_l = (row_room(layout) - others - 3.0 * sd) / 2.0 + step / 2.0
    # keep the pair short, so only the row can refuse
    reason = opamp.floorplan(dict(params, cv_load_l=load_l, cv_pair_l=0.5), layout, PITCH)
    assert (reason is None) == fits
    if not fits:
        assert "n-well row" in reason


@pytest.mark.parametrize("step, fits", [(-0.005, True), (0.005, False)])
def test_mf_just_inside_and_past_the_n_well(params, layout, step, fits):
    most = PITCH - 2.0 * layout["cv_px0"] - layout["cv_sd"] / 2.0 - layout["cv_mf_reach"]
    reason = opamp.floorplan(dict(params, cv_mf_w=most + step), layout, PITCH)
    assert (reason is None) == fits
    if not fits:
        assert "MF" in reason


def test_the_pair_past_its_room(params, layout):
    reason = opamp.floorplan(dict(params, cv_pair_l=6.0), layout, PITCH)
    assert reason is not None and ("input pair" in reason or "OUT1" in reason)


@pytest.mark.parametrize("step, fits", [(0.02, True), (-0.02, False)])
def test_the_bias_trunks_just_apart_and_too_close(params, layout, step, fits):
    # PBIAS - IBIAS = (px0 - nx0) + (L_std - L_bias) / 2 must stay a trunk pitch or more either way
    gap = layout["cv_px0"] - layout["cv_nx0"]
    bias_l = 2.0 * (gap - layout["cv_trunk_pitch"] - step) + params["cv_std_l"]
    reason = opamp.floorplan(dict(params, cv_bias_l=bias_l), layout, PITCH)
    assert (reason is None) == fits
    if not fits:
        assert "PBIAS" in reason


def test_a_missing_floorplan_figure_stops_the_sizer(layout):
    short = {name: value for name, value in layout.items() if name != "cv_mf_reach"}
    conveyor = SimpleNamespace(sizer=SimpleNamespace(table={"conditions": {"gmid": {"L": [0.5]}}},
                                                     tt=SimpleNamespace(vdd=3.3), layout=short))
    with pytest.raises(SizerError, match="cv_mf_reach"):
        opamp.OpampSizer(conveyor)


def test_width_for_gm_id_against_the_table(table):
    device = stages.slice_of(table, "tt", NFET, 2.0)
    width = opamp.width_for_gm_id(device, 0.25e-6, 14.0, 1.0)
    # at that width the current density gives the asked gm/ID back
    vgs = device.vgs_for(0.25e-6 / width, 1.0)
    assert opamp.gm_id(device, vgs, 1.0) == pytest.approx(14.0, rel=0.02)
    # a gm/ID above weak inversion's ceiling cannot be had
    with pytest.raises(SizerError, match="gm/ID"):
        opamp.width_for_gm_id(device, 0.25e-6, 80.0, 1.0)


def test_column_offset_by_hand(params, table):
    # the offset of the sized pair and load at tt, by hand from the table's Avt and gm
    pair, load = predict.input_stage(params, table, "tt")
    pair_avt = lookup.avt(table, NFET, params["cv_pair_w"], params["cv_pair_l"])
    load_avt = lookup.avt(table, PFET, params["cv_load_w"], params["cv_load_l"])
    pair_sigma = 2.0 ** 0.5 * pair_avt / (params["cv_pair_w"] * params["cv_pair_l"]) ** 0.5
    load_sigma = 2.0 ** 0.5 * load_avt / (params["cv_load_w"] * params["cv_load_l"]) ** 0.5 * load["gm"] / pair["gm"]
    hand = (pair_sigma ** 2 + load_sigma ** 2) ** 0.5
    assert predict.input_offset(params, table, "tt") == pytest.approx(hand, rel=1e-9)
    # the load's share is a real part of it, so dropping it would move the total
    assert load_sigma / hand > 0.3


def test_avt_beyond_the_grid_takes_its_edge(table):
    grid = table["conditions"]["mismatch"][PFET]
    edge = lookup.avt(table, PFET, max(grid["w_um"]), 2.0)
    assert lookup.avt(table, PFET, 24.0, 2.0) == edge
    assert lookup.avt(table, PFET, 24.0, 40.0) == lookup.avt(table, PFET, max(grid["w_um"]), max(grid["l_um"]))


class Stub(opamp.OpampSizer):
    """Step 7 with the look-up figures replaced by given values, for the picking rules."""

    def __init__(self, corners):
        self.sizer = SimpleNamespace(corners=[SimpleNamespace(name=name) for name in corners])
        self.conveyor = SimpleNamespace(pixel_fpn={name: 0.0 for name in corners})
        self.slopes = {name: 1.0 for name in corners}
        self.table = None


@pytest.mark.parametrize("values", [(0.010, 0.013), (0.013, 0.010)])
def test_the_worst_corner_in_both_orders(monkeypatch, values):
    offsets = dict(zip(("tt", "ss_hot"), values))
    monkeypatch.setattr(predict, "input_offset", lambda p, table, corner: offsets[corner])
    worst, corner = Stub(("tt", "ss_hot")).column_fpn({})
    assert worst == pytest.approx(0.013)
    assert corner == ("ss_hot" if values[1] > values[0] else "tt")


@pytest.mark.parametrize("errors, length", [((0.051, 0.049), 1.0), ((0.049, 0.051), 0.5)])
def test_units_take_the_shortest_length_within_the_bound(monkeypatch, errors, length):
    # the nfet units' error at 0.5 um, then at 1 um and longer
    stub = Stub(("tt", "ss_hot"))
    stub.lengths = [0.5, 1.0, 2.0]
    monkeypatch.setattr(stub, "unit_widths", lambda q: {"cv_bias_w": 1.0, "cv_std_w": 1.0})

    def unit_errors(q, corner):
        first = errors[0] if q["cv_bias_l"] == 0.5 else errors[1]
        return {"tail": first if corner == "tt" else -first, "sink": 0.0, "standing": 0.01}

    monkeypatch.setattr(stub, "unit_errors", unit_errors)
    chosen, _, error = stub.units({})
    assert chosen["cv_bias_l"] == length
    assert chosen["cv_std_l"] >= chosen["cv_bias_l"]
    assert abs(error) <= opamp.UNIT_ERROR


def test_units_past_every_length_stop_the_sizer(monkeypatch):
    stub = Stub(("tt",))
    stub.lengths = [0.5, 1.0]
    monkeypatch.setattr(stub, "unit_widths", lambda q: {"cv_bias_w": 1.0, "cv_std_w": 1.0})
    monkeypatch.setattr(stub, "unit_errors", lambda q, corner: {"tail": 0.06, "sink": 0.0, "standing": 0.0})
    with pytest.raises(SizerError, match="tail"):
        stub.units({})
