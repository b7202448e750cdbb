"""Worst-corner report"""
import shutil
from pathlib import Path

import pandas as pd
import pytest

from pixel_sizer import SizerError, cli
from pixel_sizer.params import design_digest, digest_line
from pixel_sizer.worst import report, worst_rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/worst"
VALUES = CASES / "values.csv"
PREDICTED = CASES / "predicted.csv"
LIMITS = CASES / "limits.toml"
DECK = Path("step/tt_ccol_1p/run.sp")
DESIGN = "0123456789ab"


def with_deck(folder, digest=DESIGN, deck=DECK):
    """Leave a signoff run's deck carrying a design digest beside a values file in folder."""
    path = folder / deck
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* run at tt, 3.3 V, 27 C\n{digest_line(digest)}\n.end\n")
    return folder


def with_row(folder, name, points):
    """Write the values file with the lines of one row replaced by (where, value) pairs."""
    units = {"integration_range": "V", "fullscale_current": "uA", "conveyor_iq": "uA", "fpn": "%", "stability": "%"}
    lines = [line for line in VALUES.read_text().splitlines() if not line.startswith(f"{name},")]
    lines += [f'{name},"{where}",{value},{units[name]},layout' for where, value in points]
    path = with_deck(folder) / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def without_lines(folder, source, *starts):
    lines = [line for line in source.read_text().splitlines() if not line.startswith(starts)]
    path = with_deck(folder) / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def judged(values=VALUES, predicted=PREDICTED, limits=LIMITS):
    results, unmeasured = worst_rows(values, predicted, limits)
    return {result.row: result for result in results}, unmeasured


def test_every_row_met():
    print("test_worst: the hand-written case, every row met")
    results, unmeasured = judged()
    assert {name: result.status for name, result in results.items()} == dict.fromkeys(results, "met")
    assert unmeasured == ["settling"]
    assert results["pitch_x"].column is None
    assert results["fullscale_current"].where == "ss_cold"


# compare unequal sets of corners
def test_measured_lacks_a_corner(tmp_path):
    print("test_worst: conveyor_iq predicted at ff_hot and not measured there")
    values = without_lines(tmp_path, VALUES, "conveyor_iq,ff_hot")
    results, _ = judged(values)
    assert results["conveyor_iq"].status == "missing: not measured at ff_hot"
    assert results["integration_range"].status == "met"


def test_predicted_lacks_a_corner(tmp_path):
    print("test_worst: every corner measured, ff_hot not predicted")
    predicted = without_lines(tmp_path, PREDICTED, "ff_hot,")
    results, _ = judged(predicted=predicted)
    for name in ("integration_range", "fullscale_current", "conveyor_iq"):
        assert results[name].status == "missing: not predicted at ff_hot", name
    assert results["stability"].status == "missing: not predicted at ff_hot"
    assert results["fpn"].status == "met"


def test_missed_and_missing_together(tmp_path):
    print("test_worst: a missed row that also lacks a corner says both")
    values = with_row(tmp_path, "conveyor_iq", [("tt", 5.5), ("ss_cold", 3.0)])
    results, _ = judged(values)
    assert results["conveyor_iq"].status == "missed; missing: not measured at ff_hot"


# pick the worst whichever comes first
WORST_CASES = [
    ("integration_range", [("tt", 1.70), ("tt", 1.65), ("ss_cold", 1.75), ("ff_hot", 1.72)], ("tt", 1.65)),
    ("conveyor_iq", [("tt", 3.0), ("ss_cold", 4.0), ("ff_hot", 3.5)], ("ss_cold", 4.0)),
    ("fullscale_current", [("tt", 1.2), ("ss_cold", 0.6), ("ff_hot", 1.0)], ("ss_cold", 0.6)),
    ("fullscale_current", [("tt", 1.2), ("ss_cold", 1.0), ("ff_hot", 1.9)], ("ff_hot", 1.9)),
]


@pytest.mark.parametrize("name, points, worst", WORST_CASES)
@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_worst_in_either_order(tmp_path, name, points, worst, order):
    print(f"test_worst: {name} {points}, {order}")
    values = with_row(tmp_path, name, points if order == "as listed" else points[::-1])
    result = judged(values)[0][name]
    assert (result.where, result.measured) == worst
    assert result.status == "met"


# try values either side of each limit
EDGE_CASES = [
    ("integration_range", "ff_hot", 1.5999, "missed"),
    ("integration_range", "ff_hot", 1.6001, "met"),
    ("conveyor_iq", "ff_hot", 5.0001, "missed"),
    ("conveyor_iq", "ff_hot", 4.9999, "met"),
    ("fullscale_current", "ss_cold", 0.4999, "missed"),
    ("fullscale_current", "ss_cold", 0.5001, "met"),
    ("fullscale_current", "ss_cold", 2.0001, "missed"),
    ("fullscale_current", "ss_cold", 1.9999, "met"),
]


@pytest.mark.parametrize("name, corner, value, status", EDGE_CASES)
def test_value_at_the_edge(tmp_path, name, corner, value, status):
    print(f"test_worst: {name} = {value} at {corner} reads {status}")
    typical = {"integration_range": 1.78, "conveyor_iq": 3.0, "fullscale_current": 1.2}[name]
    points = [(where, value if where == corner else typical) for where in ("tt", "ss_cold", "ff_hot")]
    result = judged(with_row(tmp_path, name, points))[0][name]
    assert (result.where, result.measured, result.status) == (corner, value, status)
    assert (result.margin_pct < 0) == (status == "missed")


# map the at-points and judge Monte Carlo at tt
def test_at_points_use_their_own_columns(tmp_path):
    print("test_worst: stability at ccol=1p and at ccol=10f")
    results, _ = judged()
    assert (results["stability"].where, results["stability"].predicted) == ("ss_cold ccol=1p", 7.5)
    points = [("tt ccol=10f", 2.1), ("tt ccol=1p", 6.5), ("ss_cold ccol=10f", 1.8), ("ss_cold ccol=1p", 7.9),
              ("ff_hot ccol=10f", 9.0), ("ff_hot ccol=1p", 7.2)]
    result = judged(with_row(tmp_path, "stability", points))[0]["stability"]
    assert (result.where, result.predicted, result.column) == ("ff_hot ccol=10f", 2.4, "overshoot_10f_pct")


def test_at_point_not_measured(tmp_path):
    print("test_worst: stability lacks one point at ss_cold and both at ff_hot")
    values = without_lines(tmp_path, VALUES, "stability,ss_cold ccol=10f", "stability,ff_hot")
    result = judged(values)[0]["stability"]
    assert result.status == "missing: not measured at ss_cold ccol=10f, ff_hot"


def test_overshoot_column_absent(tmp_path):
    print("test_worst: the predictions have no overshoot_1p_pct")
    frame = pd.read_csv(PREDICTED, comment="#").drop(columns="overshoot_1p_pct")
    predicted = tmp_path / "predicted.csv"
    predicted.write_text(f"# design digest {DESIGN}\n" + frame.to_csv(index=False))
    result = judged(predicted=predicted)[0]["stability"]
    assert result.status == "missing: not predicted (the predictions have no column overshoot_1p_pct)"
    assert "| stability | ss_cold ccol=1p | 7.9 | missing |" in report(VALUES, predicted, LIMITS)


def test_monte_carlo_row_at_tt_only(tmp_path):
    print("test_worst: fpn is judged at tt, though predicted at every corner")
    result = judged()[0]["fpn"]
    assert (result.where, result.predicted, result.status) == ("tt, sigma of 40 samples", 0.389, "met")
    values = with_row(tmp_path, "fpn", [("tt, sigma of 40 samples", 0.41), ("ff_hot, sigma of 40 samples", 0.5)])
    with pytest.raises(SizerError, match="row fpn is judged at tt only, and this line is at ff_hot"):
        judged(values)


# feed bad input
def garbled(folder, name, text):
    path = with_deck(folder) / name
    path.write_text(text)
    return path


BAD_FILES = [
    ("values", None, "the values file is missing, so no sign-off run has left its figures there; run make signoff"),
    ("values", "", "the values file is empty"),
    ("values", "row,where,value,unit,netlist\n", "has a header and no lines"),
    ("values", "row,where,value,unit,netlist\nconveyor_iq,tt,3.0,uA,layout,extra\n", "garbled.*line 2"),
    ("values", "conveyor_iq tt 3.0\n", "line 1 lacks the column row, where, value, unit"),
    ("predicted", None, "the prediction table is missing"),
    ("predicted", "# only a comment\n", "the prediction table is empty"),
    ("predicted", "# note\ncorner,iq_ua\ntt,3.0\nss_cold,3.1,9\n", "garbled.*line 4"),
    ("predicted", "# note\nwhere,iq_ua\ntt,3.0\n", "line 2 lacks the column corner"),
    ("limits", None, "the specification file is missing"),
    ("limits", "", "no \\[\\[corner\\]\\] entries"),
    ("limits", "[[corner]]\nname = = 'tt'\n", "unreadable"),
]


@pytest.mark.parametrize("which, text, message", BAD_FILES)
def test_bad_file(tmp_path, which, text, message):
    print(f"test_worst: bad {which} file, expecting '{message}'")
    files = {"values": VALUES, "predicted": PREDICTED, "limits": LIMITS}
    name = files[which].name
    files[which] = tmp_path / name if text is None else garbled(tmp_path, name, text)
    with pytest.raises(SizerError, match=message) as error:
        worst_rows(files["values"], files["predicted"], files["limits"])
    assert name in str(error.value)


BAD_LINES = [
    ("conveyor_iq,tt,3.0x,uA,layout", "line 2: the value of row conveyor_iq '3.0x' is not a number"),
    ("gain,tt,3.0,uA,layout", "line 2: unknown row 'gain'"),
    ("conveyor_iq,tx_hot,3.0,uA,layout", "line 2: where 'tx_hot' names no corner"),
    ("conveyor_iq,tt,3.0,mA,layout", "line 2: row conveyor_iq is in 'mA'"),
    ("stability,tt ccol=5p,3.0,%,layout", "line 2: where 'tt ccol=5p' is not a point of row stability"),
]


@pytest.mark.parametrize("line, message", BAD_LINES)
def test_bad_line(tmp_path, line, message):
    print(f"test_worst: values line '{line}'")
    values = garbled(tmp_path, "values.csv", f"row,where,value,unit,netlist\n{line}\n")
    with pytest.raises(SizerError, match=message):
        worst_rows(values, PREDICTED, LIMITS)


def test_row_with_no_value(tmp_path):
    print("test_worst: conveyor_iq has lines and no number")
    values = with_row(tmp_path, "conveyor_iq", [("tt", ""), ("ss_cold", "nan"), ("ff_hot", "")])
    with pytest.raises(SizerError, match="row conveyor_iq has no numeric value at any where"):
        worst_rows(values, PREDICTED, LIMITS)


def test_unparsed_prediction(tmp_path):
    print("test_worst: a prediction that is not a number")
    text = PREDICTED.read_text().replace("3.0317", "3.03x")
    predicted = garbled(tmp_path, "predicted.csv", text)
    with pytest.raises(SizerError, match="predicted.csv line 5: column iq_ua '3.03x' is not a number"):
        worst_rows(VALUES, predicted, LIMITS)


# match the values and the predictions to one design
OTHER = "ba9876543210"


def copied(folder, source, old=None, new=None):
    path = folder / source.name
    text = source.read_text()
    path.write_text(text if old is None else text.replace(old, new))
    return path


@pytest.mark.parametrize("measured, predicted", [(DESIGN, OTHER), (OTHER, DESIGN)])
def test_two_designs_are_refused(tmp_path, measured, predicted):
    print(f"test_worst: values of design {measured} against predictions of design {predicted}")
    values = copied(with_deck(tmp_path, measured), VALUES)
    table = copied(tmp_path, PREDICTED, f"design digest {DESIGN}", f"design digest {predicted}")
    with pytest.raises(SizerError, match=f"{values} measured design {measured} and {table} predicts design "
                                         f"{predicted}"):
        worst_rows(values, table, LIMITS)


def test_one_design_in_another_folder(tmp_path):
    values = copied(with_deck(tmp_path, OTHER, "transfer/tt/run.sp"), VALUES)
    table = copied(tmp_path, PREDICTED, f"design digest {DESIGN}", f"design digest {OTHER}")
    assert judged(values, table)[0]["conveyor_iq"].status == "met"


@pytest.mark.parametrize("line", ["", f"# design digest {DESIGN[:10]}, ten digits\n",
                                  f"# design digest {DESIGN.upper()}\n"], ids=["missing", "short", "upper_case"])
def test_predictions_without_a_digest_are_refused(tmp_path, line):
    table = copied(tmp_path, PREDICTED, f"# design digest {DESIGN}, of the hand-written design of these tests\n",
                   line)
    with pytest.raises(SizerError, match="no '# design digest' line names the design it was predicted from"):
        worst_rows(VALUES, table, LIMITS)


def test_predictions_naming_two_designs_are_refused(tmp_path):
    table = copied(tmp_path, PREDICTED, "# design digest", f"# design digest {OTHER}\n# design digest")
    with pytest.raises(SizerError, match=f"names 2 designs \\({DESIGN}, {OTHER}\\)"):
        worst_rows(VALUES, table, LIMITS)


@pytest.mark.parametrize("decks, message", [
    ({}, "holds no deck"),
    ({"step/tt/run.sp": "* run at tt\n.end\n"}, "step/tt/run.sp: no design digest lines, one expected"),
    ({"step/tt/run.sp": "* run at tt\n.param design_digest=x12\n.end\n"}, "no design digest lines"),
    ({"step/tt/run.sp": f"* run at tt\n{digest_line(DESIGN)}\n{digest_line(DESIGN)}\n.end\n"},
     "2 design digest lines, one expected"),
    ({"step/tt/run.sp": f"* run at tt\n{digest_line(DESIGN)}\n.end\n",
      "step/ff_hot/run.sp": f"* run at ff_hot\n{digest_line(OTHER)}\n.end\n"}, "measured 2 designs"),
], ids=["no_deck", "no_digest", "garbled_digest", "two_digests", "two_designs"])
def test_run_of_unknown_or_mixed_design_is_refused(tmp_path, decks, message):
    for name, text in decks.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    values = copied(tmp_path, VALUES)
    with pytest.raises(SizerError, match=message):
        worst_rows(values, PREDICTED, LIMITS)


def test_column_fpn_beside_its_prediction(tmp_path):
    values = with_deck(tmp_path, design_digest(ROOT / "design/params.tcl")) / "values.csv"
    values.write_text((CASES / "column_values.csv").read_text()
                      + 'column_fpn,"tt, sigma/mean of 40 samples",0.0097,,layout\n')
    results, _ = worst_rows(values, ROOT / "design/predicted.csv", ROOT / "signoff/column.limits.toml")
    result = next(result for result in results if result.row == "column_fpn")
    predicted = pd.read_csv(ROOT / "design/predicted.csv", comment="#").set_index("corner")
    print(f"test_worst: column_fpn {result.measured} measured, {result.predicted} predicted at {result.where}")
    assert (result.column, result.predicted) == ("column_fpn", predicted.loc["tt", "column_fpn"])
    assert result.status == "met"


# run the command line
def test_command_writes_the_report(tmp_path, capsys):
    output = tmp_path / "report" / "worst.md"
    print(f"test_worst: pixel-sizer worst --output {output}")
    status = cli.main(["worst", "--values", str(VALUES), "--predicted", str(PREDICTED), "--limits", str(LIMITS),
                       "--output", str(output)])
    printed = capsys.readouterr().out
    assert status == 0
    assert "| Row | Where | Measured | Predicted | Limit | Margin % | Error % | Status |" in printed
    text = output.read_text()
    assert text.splitlines()[0] == f"Generated by `pixel-sizer worst` from {VALUES}."
    assert text.split("\n", 2)[2] in printed


def test_command_fails_without_writing(tmp_path, capsys):
    output = tmp_path / "report" / "worst.md"
    values = garbled(tmp_path, "values.csv", "row,where,value,unit,netlist\nconveyor_iq,tt,abc,uA,layout\n")
    print("test_worst: pixel-sizer worst on a values file with a bad number")
    capsys.readouterr()
    status = cli.main(["worst", "--values", str(values), "--predicted", str(PREDICTED), "--limits", str(LIMITS),
                       "--output", str(output)])
    streams = capsys.readouterr()
    assert status == 1
    assert "values.csv line 2" in streams.err
    assert streams.out == ""
    assert not output.parent.exists()


# run on the project's own predictions and specification
def test_committed_predictions_and_limits(tmp_path):
    print("test_worst: design/predicted.csv and signoff/column.limits.toml with a few measured rows")
    values = with_deck(tmp_path, design_digest(ROOT / "design/params.tcl")) / "values.csv"
    shutil.copy(CASES / "column_values.csv", values)
    results, unmeasured = worst_rows(values, ROOT / "design/predicted.csv", ROOT / "signoff/column.limits.toml")
    results = {result.row: result for result in results}
    predicted = pd.read_csv(ROOT / "design/predicted.csv", comment="#").set_index("corner")
    assert (results["conveyor_iq"].where, results["conveyor_iq"].measured) == ("ff_hot", 3.064)
    assert results["conveyor_iq"].predicted == predicted.loc["ff_hot", "iq_ua"]
    assert results["rin_ratio"].status == "met"
    assert results["pitch_x"].column is None
    assert {"linearity", "stability", "settling"} <= set(unmeasured)


# check the percentages against hand calculations
MARGIN_CASES = [
    # (5 - 4) / 5 = 20 %, and (2.9956 - 4) / 4 = -25.11 %
    ("conveyor_iq", [("tt", 3.0), ("ss_cold", 4.0), ("ff_hot", 3.5)], 20.0, -25.11),
    # (1.65 - 1.6) / 1.6 = 3.125 %, and (1.7872 - 1.65) / 1.65 = 8.315 %
    ("integration_range", [("tt", 1.65), ("ss_cold", 1.75), ("ff_hot", 1.72)], 3.125, 8.315),
    # (2 - 1.9) / 2 = 5 %, and (0.9647 - 1.9) / 1.9 = -49.23 %
    ("fullscale_current", [("tt", 1.2), ("ss_cold", 1.0), ("ff_hot", 1.9)], 5.0, -49.23),
]


@pytest.mark.parametrize("name, points, margin, error", MARGIN_CASES)
def test_margin_and_error_against_hand_calculation(tmp_path, name, points, margin, error):
    print(f"test_worst: {name} margin {margin} % and prediction error {error} % at its worst point")
    result = judged(with_row(tmp_path, name, points))[0][name]
    assert result.margin_pct == pytest.approx(margin, abs=0.01)
    assert result.error_pct == pytest.approx(error, abs=0.01)
