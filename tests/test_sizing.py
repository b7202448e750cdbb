"""Sizing from targets"""
import csv
import hashlib
import re
from pathlib import Path

import pytest

from pixel_sizer import cli, lookup, predict, sizing
from pixel_sizer.corners import select
from pixel_sizer.params import read_layout, read_params
from pixel_sizer.targets import RANGES, read_targets

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "design/params.tcl"
TARGETS = ROOT / "design/targets.toml"
FIXTURES = ROOT / "tests/fixtures/sizing"
SETS = ROOT / "tests/cases/sizing"


def digest(path=PARAMS):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_targets(folder, base=TARGETS, **changes):
    lines = []
    for line in base.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            line = f"{name} = {changes.pop(name)}"
        lines.append(line)
    goals = changes.pop("goals", None)
    assert not changes, f"{base.name} has no line for {', '.join(changes)}"
    if goals:
        lines += [f"{name} = {value}" for name, value in goals.items()]
    path = folder / "targets.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def table():
    return lookup.load(ROOT / "data/lookup.json")


@pytest.fixture(scope="module")
def layout():
    return read_layout(ROOT / "design/layout.tcl")


def sizer_for(table, layout, folder=None, report=print, **changes):
    path = write_targets(folder, **changes) if folder is not None else TARGETS
    return sizing.Sizer(read_targets(path), table, layout, ROOT / "signoff/column.limits.toml", report=report)


@pytest.fixture(scope="module")
def sized(table, layout):
    sizer = sizer_for(table, layout)
    return sizer, sizer.size()


def test_committed_params_equal_a_fresh_sizing(capsys):
    output = ROOT / "build/size"
    output.mkdir(parents=True, exist_ok=True)
    (output / "params.tcl").unlink(missing_ok=True)
    status = cli.main(["size", "--output", str(output.relative_to(ROOT))])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    for step in (1, 2, 3, 4, 5, 6, 8, 9):
        assert f"step {step}:" in printed, f"pixel-sizer size printed no step {step}"
    assert (output / "params.tcl").read_text() == PARAMS.read_text(), \
        "design/params.tcl differs from a fresh pixel-sizer size; run make size and commit it"


def test_sized_pixel_meets_its_targets(sized, table):
    sizer, design = sized
    p = design.params()
    tt = sizing.full_scale_at_tt(p, table) * 1e6
    print(f"test_sizing: full scale {tt:.4f} uA at tt for the {sizer.targets['fullscale_current_ua']} uA target")
    assert tt == pytest.approx(sizer.targets["fullscale_current_ua"], rel=0.01)

    # the integration range, its margin included, at every corner
    margin = sizer.margin("integration_range")
    for corner in sizer.corners:
        figures = sizing.estimate(p, table, corner)
        loss = figures["reset_loss_mv"] * 1e-3
        assert design.vreset - loss * (1.0 + margin) >= sizer.targets["integration_range_v"] - 1e-9, corner.name
    assert design.m2_w == design.params()["m3_w"]
    assert design.m2_l + design.m3_l <= sizer.budget(design) + 1e-9


def test_reset_level_is_the_least_that_holds(sized, table):
    # one millivolt lower misses the range with its margin at the worst corner
    sizer, design = sized
    margin = sizer.margin("integration_range")
    lower = dict(design.params(), vreset=design.vreset - 0.001)
    left = min(lower["vreset"] - sizing.estimate(lower, table, corner)["reset_loss_mv"] * 1e-3 * (1.0 + margin)
               for corner in sizer.corners)
    print(f"test_sizing: vreset {design.vreset:.3f} V; 1 mV lower leaves {left:.4f} V with the margin")
    assert left < sizer.targets["integration_range_v"]


def test_fpn_goal_widens_the_readout_to_the_least_area(table, layout, tmp_path):
    sizer = sizer_for(table, layout, tmp_path, goals={"fpn_pct": 0.4})
    design = sizer.size()
    target = sizer.target("fpn", "fpn_pct")
    p = design.params()
    corner, fpn = sizing.worst_of(p, table, sizer.corners, "fpn_pct")
    print(f"test_sizing: goal 0.4 %: M2 = {design.m2_w} x {design.m2_l} um, FPN {fpn:.3f} % at {corner}, "
          f"target {target:.3f} %")
    assert design.m2_w > 0.42
    assert fpn <= target

    # one grid step narrower misses the goal
    narrower = design.m2_w - sizing.SIZE_GRID
    length = sizer.m2_length(design, narrower)
    _, missed = sizing.worst_of(dict(p, m2_w=narrower, m3_w=narrower, m2_l=length), table, sizer.corners, "fpn_pct")
    assert missed > target


def test_window_against_a_hand_calculation(table, layout, capsys):
    # The committed predictions give the corner spread at M2 = 0.42 x 8 um and vcol = 3.0 V. In triode
    # the current goes as W / L at a fixed bias, so the strip's longest M2 (budget less M3) carries
    # I_tt(8 um) x 8 / L. The corner edges are the row's limits, with the margin, over the spread.
    rows = list(csv.DictReader(line for line in (ROOT / "design/predicted.csv").read_text().splitlines()
                               if not line.startswith("#")))
    currents = {row["corner"]: float(row["i_fs_ua"]) for row in rows}
    params = read_params(PARAMS)
    assert params["vcol"] == 3.0 and params["m2_w"] == 0.42
    margin = sizing.MARGINS["fullscale_current"].pct / 100.0
    high = 2.0 * (1.0 - margin) / (max(currents.values()) / currents["tt"])
    sizer = sizer_for(table, layout)
    design = sizer.first_design()
    strip = sizer.budget(design) - design.m3_l
    low = currents["tt"] * params["m2_l"] / strip
    print(f"test_sizing: hand window {low:.3f} to {high:.3f} uA (strip {strip:.2f} um)")

    status = cli.main(["size", "--window"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    found = re.search(r"window at vcol = 3.0 V: (\S+) to (\S+) uA", printed)
    assert found, "pixel-sizer size --window printed no window"
    assert float(found.group(1)) == pytest.approx(low, rel=0.05)
    assert float(found.group(2)) == pytest.approx(high, rel=0.05)
    assert "strip" in printed.split("low edge:")[1].splitlines()[0]
    assert "ff_cold" in printed.split("high edge:")[1].splitlines()[0]


def size_command(*arguments):
    before = digest()
    status = cli.main(["size", *map(str, arguments)])
    assert digest() == before, "a refused sizing changed design/params.tcl"
    return status


BAD_TARGETS = [(field, value) for field, (least, greatest) in RANGES.items()
               for value in (round(least * 0.995, 6), round(greatest * 1.005, 6))]


@pytest.mark.parametrize("field, value", BAD_TARGETS, ids=[f"{field}={value}" for field, value in BAD_TARGETS])
def test_target_just_past_its_limit(tmp_path, capsys, field, value):
    status = size_command("--targets", write_targets(tmp_path, **{field: value}))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert field in error


@pytest.fixture(scope="module")
def window_at_3v1(table, layout, tmp_path_factory):
    # at vcol = 3.1 V the strip holds a long enough M2, so both edges are corner edges
    sizer = sizer_for(table, layout, tmp_path_factory.mktemp("window"), vcol=3.1)
    found = sizing.window(sizer)
    print(f"test_sizing: window at vcol = 3.1 V: {found.least_ua:.4f} to {found.greatest_ua:.4f} uA; "
          f"low edge: {found.low_reason}; high edge: {found.high_reason}")
    return found


@pytest.mark.parametrize("side", ["low", "high"])
def test_full_scale_target_just_inside_and_past_the_window(table, layout, tmp_path, capsys, window_at_3v1, side):
    edge = window_at_3v1.least_ua if side == "low" else window_at_3v1.greatest_ua
    reason = window_at_3v1.low_reason if side == "low" else window_at_3v1.high_reason
    corner = reason.split()[0]
    assert corner in [corner.name for corner in select("all", ROOT / "signoff/column.limits.toml")], reason
    inside, outside = (edge * 1.01, edge * 0.99) if side == "low" else (edge * 0.99, edge * 1.01)

    # 1 % inside the edge sizes; 1 % past it stops and names the corner
    sizer_for(table, layout, tmp_path, report=lambda line: None, vcol=3.1,
              fullscale_current_ua=round(inside, 4)).size()
    status = size_command("--targets", write_targets(tmp_path, vcol=3.1, fullscale_current_ua=round(outside, 4)))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"at {corner}" in error


def test_set_b_just_past_the_high_edge(table, layout, tmp_path, capsys):
    targets = read_targets(SETS / "set_b.toml")
    sizer = sizing.Sizer(targets, table, layout, ROOT / "signoff/column.limits.toml", report=lambda line: None)
    found = sizing.window(sizer)
    corner = found.high_reason.split()[0]
    print(f"test_sizing: set B window at vcol = {targets['vcol']} V: {found.least_ua:.4f} to "
          f"{found.greatest_ua:.4f} uA; high edge: {found.high_reason}")
    assert corner in [corner.name for corner in sizer.corners], found.high_reason
    assert found.least_ua < targets["fullscale_current_ua"] < found.greatest_ua

    # ask for 1 % above the high edge, which must stop and name the corner
    outside = round(found.greatest_ua * 1.01, 4)
    status = size_command("--targets", write_targets(tmp_path, SETS / "set_b.toml", fullscale_current_ua=outside))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"fullscale_current_ua = {outside} gives" in error and f"at {corner}," in error


@pytest.mark.parametrize("changes", [{"fullscale_current_ua": 0.75}, {"pitch_um": 10.0}], ids=["target", "pitch"])
def test_m2_past_the_strip(tmp_path, capsys, changes):
    status = size_command("--targets", write_targets(tmp_path, **changes))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "strip's length budget" in error
    assert "pitch_um" in error


def test_fpn_goal_past_the_widest_m2_the_strip_holds(tmp_path, capsys):
    status = size_command("--targets", write_targets(tmp_path, goals={"fpn_pct": 0.3}))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "missed by the widest M2 that the strip's length budget" in error and "pitch_um = 15.0" in error


def test_range_needs_a_reset_level_that_mr_cannot_pass(tmp_path, capsys):
    status = size_command("--targets", write_targets(tmp_path, integration_range_v=2.0))
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "which MR cannot pass at" in error


@pytest.mark.parametrize("option, text, message", [
    ("--targets", None, "targets file is missing"),
    ("--targets", "fullscale_current_ua = = 1\n", "unreadable"),
    ("--lookup", None, "lookup.json"),
    ("--lookup", '{"generator": ', "lookup.json"),
], ids=["targets_missing", "targets_garbled", "lookup_missing", "lookup_garbled"])
def test_missing_or_garbled_input(tmp_path, capsys, option, text, message):
    path = tmp_path / ("targets.toml" if option == "--targets" else "lookup.json")
    if text is not None:
        path.write_text(text)
    status = size_command(option, path)
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert message in error


def test_unknown_corner(tmp_path, capsys):
    limits = tmp_path / "column.limits.toml"
    limits.write_text((ROOT / "signoff/column.limits.toml").read_text()
                      + '\n[[corner]]\nname = "xx_cold"\nprocess = "xx"\nvdd = 3.3\ntemp = -20\n')
    status = size_command("--limits", limits)
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "xx_cold" in error


def test_output_folder_that_is_a_file(tmp_path, capsys):
    (tmp_path / "taken").write_text("a file\n")
    status = size_command("--output", tmp_path / "taken")
    assert status == 1
    assert f"{tmp_path / 'taken'} is a file, not a folder, so nothing was written" in capsys.readouterr().err
    assert (tmp_path / "taken").read_text() == "a file\n"


def departures_of(folder, params_name, table, rows):
    params = read_params(folder / params_name)
    params.update({name: value for name, value in read_layout(ROOT / "design/layout.tcl").items()
                   if name not in params})
    return sizing.measured_departures(folder / "values.csv", params, table, ROOT / "signoff/column.limits.toml",
                                      rows)


@pytest.mark.xfail(strict=True, reason="tests:margins_renewal in signoff/pending: the margins were measured before the "
                                       "pair's gm took its slope factor, which moved the recomputed departures")
def test_margins_cover_the_measured_departures(table):
    # the first-cut sign-off for every row but settling, which the first cut did not measure, and column_fpn,
    # which departs further on the sign-off of the settling fixture
    later = ("settling", "column_fpn")
    first_cut = [row for row in sizing.ROWS + sizing.CONVEYOR_ROWS if row not in later]
    departures = departures_of(FIXTURES, "first_cut_params.tcl", table, first_cut)
    departures.update(departures_of(ROOT / "tests/fixtures/settling", "params.tcl", table, later))
    earlier = departures_of(FIXTURES, "first_cut_params.tcl", table, ("column_fpn",))["column_fpn"][0]
    assert earlier < departures["column_fpn"][0]
    assert set(departures) == set(sizing.MARGINS)
    for row, (departure, where) in departures.items():
        margin = sizing.MARGINS[row]
        print(f"test_sizing: {row}: look-up prediction {departure:.2f} % from the measurement at {where}; "
              f"margin {margin.pct} % ({margin.run})")
        assert margin.pct == pytest.approx(departure + sizing.EXTRA_POINTS, abs=0.1)


# the look-up table's estimate against the device table extracted at the sized design

COMPARED = (
    # figure, relative tolerance, absolute floor
    ("i_fs_ua", 0.05, 0.0),
    ("i_reset_ua", 0.05, 0.0),
    ("gpix_ua_v", 0.05, 0.0),
    ("cpix_ff", 0.05, 0.0),
    ("cpix_fs_ff", 0.05, 0.0),
    ("vtp_v", 0.05, 0.0),
    ("reset_loss_mv", 0.05, 0.0),
    ("i_dark_fa", 0.05, 0.0),
    ("i_mr_leak_pa", 0.05, 0.0),
    ("fpn_pct", 0.17, 0.0),
    # the linearity error is a small difference of two curves; 0.05 % of full scale is its floor
    ("linearity_pct", 0.05, 0.05),
)


@pytest.mark.parametrize("figure, relative, floor", COMPARED, ids=[row[0] for row in COMPARED])
def test_lookup_estimate_against_the_device_table_at_tt(table, figure, relative, floor):
    params = {**read_layout(ROOT / "design/layout.tcl"), **read_params(PARAMS)}
    (tt,) = select("tt", ROOT / "signoff/column.limits.toml")
    estimated = sizing.estimate(params, table, tt)[figure]
    (predicted,) = predict.predict(params=params, corners="tt")
    print(f"test_sizing: {figure} at tt: {estimated:.5g} from the look-up table, {predicted[figure]:.5g} from "
          f"data/devices.json at the sized design")
    assert abs(estimated - predicted[figure]) <= max(relative * abs(predicted[figure]), floor)
