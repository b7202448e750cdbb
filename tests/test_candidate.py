"""Candidate checks in ngspice"""
import shutil
import tempfile
import time
from pathlib import Path

import numpy as np
import pytest

from pixel_sizer import SizerError, candidate, spice
from pixel_sizer.kit import mim_model
from pixel_sizer.params import read_params
from pixel_sizer.worst import read_limits, read_predicted, read_values

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/column.limits.toml"
PARAMS = ROOT / "design/params.tcl"
FIXTURES = ROOT / "tests/fixtures/candidate"
BENCHES = ("transfer", "step", "settle", "quiescent", "rin")

# Signoff measured the extracted cells, which carry the wiring parasitics that the schematic lacks. On
# commit ea66f11 the schematic read the full-scale current 1.1 % low, the linearity 4.3 % and the
# overshoot at sf_cold 3.9 % high, rin_ratio 7.8 % low and the quiescent current the same. Each
# tolerance is two to three times what was seen and at least 1 %, and all lie well inside the 50 %
# by which a factor of 2 moves a figure.
TOLERANCES = {
    "linearity": 0.10,
    "fullscale_current": 0.03,
    "stability": 0.10,
    "conveyor_iq": 0.01,
    "rin_ratio": 0.15,
}


def worst_predicted_corner(figure):
    corners, _ = read_limits(LIMITS)
    table = read_predicted(ROOT / "design/predicted.csv", corners)
    return str(table[figure].idxmax())


@pytest.fixture(scope="module")
def committed():
    # the fixture's sign-off figures belong to one design only
    assert read_params(PARAMS) == read_params(FIXTURES / "params.tcl"), (
        "design/params.tcl no longer holds the sizes that tests/fixtures/candidate was signed off at; "
        "renew params.tcl and values.csv there from a new sign-off run")

    (ROOT / "build").mkdir(exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="test_candidate.", dir=ROOT / "build"))
    corner = worst_predicted_corner("overshoot_1p_pct")
    settle_corner = worst_predicted_corner("settle_us")
    started = time.monotonic()
    print(f"test_candidate: netlisting design/params.tcl into {folder}")
    candidate.netlist(PARAMS, folder)
    print(f"test_candidate: measuring with step at {corner} and settle at {settle_corner}, the worst predicted corners")
    measured = candidate.measure(PARAMS, folder, corner, jobs=2, limits=LIMITS, settle_corner=settle_corner)
    print(f"test_candidate: netlist and five runs took {time.monotonic() - started:.1f} s")
    yield folder, (corner, settle_corner), measured
    shutil.rmtree(folder, ignore_errors=True)


def signoff_value(row, where):
    corners, rows = read_limits(LIMITS)
    values = read_values(FIXTURES / "values.csv", corners, rows)
    found = values[(values["row"] == row) & (values["where"] == where)]
    assert len(found) == 1, f"the sign-off fixture has {len(found)} values of {row} at {where}"
    return float(found["value"].iloc[0])


@pytest.mark.parametrize("row", list(TOLERANCES))
def test_committed_design_against_signoff(committed, row):
    folder, (corner, _), measured = committed
    result = measured[row]
    expected = signoff_value(row, result.where)
    print(f"test_candidate: {row} at {result.where}: {result.value:.6g} on the schematic, {expected:.6g} "
          f"signed off, {(result.value / expected - 1) * 100:+.2f} %")
    assert result.corner == (corner if row == "stability" else "tt")
    assert result.point == ("ccol=1p" if row == "stability" else "")
    assert result.folder.parent == folder / "check"
    assert result.value > 0.0
    assert result.value == pytest.approx(expected, rel=TOLERANCES[row])


def test_committed_design_misses_no_row(committed):
    # step 9 keeps a design whose checks miss nothing, so the committed one must pass them as they stand
    _, _, measured = committed
    _, rows = read_limits(LIMITS)
    found = candidate.misses(measured, rows)
    print(f"test_candidate: step 9 on design/params.tcl: {found or 'no row misses'}")
    assert not found


def test_each_run_has_its_own_folder(committed):
    folder, (corner, settle_corner), measured = committed
    print("test_candidate: five runs in five folders, each on one thread")
    runs = sorted({result.folder.name for result in measured.values()})
    assert runs == sorted(["transfer_tt", f"step_{corner}", f"settle_{settle_corner}", "quiescent_tt", "rin_tt"])
    for name in runs:
        assert (folder / "check" / name / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"
    assert set(measured) == set(TOLERANCES) | {"settling"}


@pytest.mark.xfail(strict=True, reason="tests:settling_schematic_gap in signoff/pending: step 9 now runs ngspice in "
                                       "HSPICE mode as signoff does and reads 0.388568 us at ss_hot, equal to signoff "
                                       "sim --schematic, 11.0 % under the extracted cells' 0.436496 us")
def test_committed_settling_against_signoff(committed):
    # the committed design's sign-off holds the settle bench too
    _, (_, settle_corner), measured = committed
    result = measured["settling"]
    fixture = FIXTURES
    assert read_params(PARAMS) == read_params(fixture / "params.tcl")
    corners, rows = read_limits(LIMITS)
    values = read_values(fixture / "values.csv", corners, rows)
    expected = float(values[(values["row"] == "settling") & (values["where"] == settle_corner)]["value"].iloc[0])
    print(f"test_candidate: settling at {settle_corner}: {result.value:.4g} us on the schematic, {expected:.4g} us "
          f"signed off")
    assert result.corner == settle_corner and result.point == ""
    assert result.value == pytest.approx(expected, rel=0.10)


# fake runs

def sweep_text():
    vpix = np.linspace(1.618, 0.0, 181)
    ipix = 1.0e-6 - 0.5e-6 * vpix
    return " v-sweep vpix ipix\n" + "".join(f" {v:.8e} {v:.8e} {i:.8e}\n" for v, i in zip(vpix, ipix))


PRINTED = {
    "step": "overshoot_pct = 3.1\nstep_na = 2.5\n",
    "quiescent": "iq_ua = 3.03\n",
    "rin": "ratio = 0.00016\nrcol_ohm = 0.1\nron3_ohm = 600\n",
    "settle": "t_settle_us = 0.91\n",
}


def fake_runner(outputs, delays=None):
    """A stand-in for spice.run_deck that prints the given text, writes the transfer sweep or raises."""
    def run_deck(deck, folder, section="tt", temp_c=27.0, params=None, **_):
        bench = Path(folder).name.split("_")[0]
        time.sleep((delays or {}).get(bench, 0.0))
        output = outputs.get(bench, PRINTED.get(bench, ""))
        if isinstance(output, Exception):
            raise output
        if bench == "transfer" and output is not None:
            (Path(folder) / "transfer.txt").write_text(sweep_text())
        return output or ""
    return run_deck


@pytest.fixture
def candidate_folder(tmp_path):
    (tmp_path / "benches").mkdir()
    for bench in BENCHES:
        shutil.copy(ROOT / "benches" / f"{bench}.spice", tmp_path / "benches")
    return tmp_path


def test_fake_runs_give_every_row(candidate_folder, monkeypatch):
    print("test_candidate: fake runs give each row its printed figure")
    monkeypatch.setattr(spice, "run_deck", fake_runner({}))
    measured = candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=2, limits=LIMITS, settle_corner="ss_hot")
    # the straight sweep is written to 9 digits, so its linearity is near 0 rather than exactly 0
    assert measured["linearity"].value == pytest.approx(0.0, abs=1e-5)
    assert {row: result.value for row, result in measured.items() if row != "linearity"} == pytest.approx(
        {"fullscale_current": 1.0, "stability": 3.1, "conveyor_iq": 3.03, "rin_ratio": 0.00016, "settling": 0.91},
        rel=1e-9)
    assert measured["stability"].where == "sf_cold ccol=1p"
    assert measured["settling"].where == "ss_hot"
    assert measured["settling"].folder == candidate_folder / "check" / "settle_ss_hot"


def test_settle_run_defaults_to_the_step_corner(candidate_folder, monkeypatch):
    print("test_candidate: without a settle corner the settle run goes at the step corner")
    monkeypatch.setattr(spice, "run_deck", fake_runner({}))
    measured = candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=2, report=lambda line: None, limits=LIMITS)
    assert measured["settling"].where == "sf_cold"


def test_ngspice_failure_names_the_run(candidate_folder, monkeypatch):
    print("test_candidate: an ngspice failure in rin stops the check and names the run and its folder")
    failure = SizerError("ngspice run of bench.spice failed (exit status 1)")
    monkeypatch.setattr(spice, "run_deck", fake_runner({"rin": failure}))
    lines = []
    with pytest.raises(SizerError, match="rin_tt") as caught:
        candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=2, report=lines.append, limits=LIMITS)
    assert str(candidate_folder / "check" / "rin_tt") in str(caught.value)
    assert "exit status 1" in str(caught.value)
    assert "pixel-sizer: check: rin_tt failed" in lines


@pytest.mark.parametrize("late", ["step", "rin"])
def test_first_failure_in_run_order(candidate_folder, monkeypatch, late):
    print(f"test_candidate: step and rin both fail, {late} last; the step run is named")
    failures = {bench: SizerError(f"{bench} broke") for bench in ("step", "rin")}
    monkeypatch.setattr(spice, "run_deck", fake_runner(failures, {late: 0.3}))
    with pytest.raises(SizerError, match="check run step_sf_cold"):
        candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=4, report=lambda line: None, limits=LIMITS)


@pytest.mark.parametrize("bench, output, message", [
    ("quiescent", "", "quiescent_tt printed no iq_ua"),
    ("step", "step_na = 2.5\n", "step_sf_cold printed no overshoot_pct"),
    ("transfer", None, "cannot read the transfer sweep"),
    ("rin", "ratio = nan\n", r"printed ratio = 'nan', not a finite number"),
    ("rin", "ratio = 1.6e-4x\n", r"printed ratio = '1.6e-4x', not a finite number"),
    ("quiescent", "iq_ua = 3.0\niq_ua = 3.1\n", "printed iq_ua 2 times"),
    ("settle", "", "settle_sf_cold printed no t_settle_us"),
])
def test_missing_or_garbled_figure_fails(candidate_folder, monkeypatch, bench, output, message):
    shown = "no sweep file" if output is None else repr(output)
    print(f"test_candidate: {bench} with {shown} stops the check")
    monkeypatch.setattr(spice, "run_deck", fake_runner({bench: output}))
    with pytest.raises(SizerError, match=message):
        candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=2, report=lambda line: None, limits=LIMITS)


def test_stale_sweep_is_not_read(candidate_folder, monkeypatch):
    print("test_candidate: a transfer sweep left by an earlier run is cleared before the run")
    folder = candidate_folder / "check" / "transfer_tt"
    folder.mkdir(parents=True)
    (folder / "transfer.txt").write_text(sweep_text())
    monkeypatch.setattr(spice, "run_deck", fake_runner({"transfer": None}))
    with pytest.raises(SizerError, match="cannot read the transfer sweep"):
        candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=2, report=lambda line: None, limits=LIMITS)


def test_unknown_corner_fails_before_any_run(candidate_folder, monkeypatch):
    print("test_candidate: step at xx_cold stops before any run")
    monkeypatch.setattr(spice, "run_deck", fake_runner({bench: AssertionError("ran") for bench in BENCHES}))
    with pytest.raises(SizerError, match="unknown corner xx_cold"):
        candidate.measure(PARAMS, candidate_folder, "xx_cold", limits=LIMITS)
    assert not (candidate_folder / "check").exists()


def test_missing_bench_fails(candidate_folder):
    print("test_candidate: a candidate without its rin testbench stops before any run")
    (candidate_folder / "benches" / "rin.spice").unlink()
    with pytest.raises(SizerError, match="no testbench rin; netlist the candidate first"):
        candidate.measure(PARAMS, candidate_folder, "sf_cold", limits=LIMITS)


@pytest.mark.parametrize("case, old, new, message", [
    ("stability without 1 pF", 'at = {ccol = ["10f", "1p"]}', 'at = {ccol = ["10f"]}',
     "row stability is not measured at ccol=1p"),
    ("rin_ratio from another bench", 'figure = "rin.ratio"', 'figure = "step.ratio"',
     "row rin_ratio is measured by bench step, and the check runs rin"),
    ("no linearity row", 'name = "linearity"', 'name = "bend"', "no row linearity with a figure"),
])
def test_specification_that_does_not_fit_fails(candidate_folder, tmp_path, case, old, new, message):
    print(f"test_candidate: a specification with {case} stops before any run")
    text = LIMITS.read_text()
    assert old in text
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(old, new))
    with pytest.raises(SizerError, match=message):
        candidate.measure(PARAMS, candidate_folder, "sf_cold", limits=limits)
    assert not (candidate_folder / "check").exists()


@pytest.mark.parametrize("jobs", [0, 1.5, True])
def test_bad_job_count_fails(candidate_folder, jobs):
    print(f"test_candidate: jobs = {jobs!r} is refused")
    with pytest.raises(SizerError, match="jobs must be a whole number"):
        candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=jobs, limits=LIMITS)


def test_step_run_takes_1p_and_the_corner_capacitor(candidate_folder, monkeypatch):
    print("test_candidate: the step run at ss_cold overrides the bench's 10f and loads the high MIM parameters")
    shutil.copy(ROOT / "tests/cases/candidate_step.spice", candidate_folder / "benches" / "step.spice")
    real = spice.run_deck
    outputs = {}

    # run only the step deck in ngspice
    def run_deck(deck, folder, *arguments, **keywords):
        if Path(folder).name.startswith("step_"):
            outputs["step"] = real(deck, folder, *arguments, **keywords)
            return outputs["step"]
        return fake_runner({})(deck, folder, *arguments, **keywords)

    monkeypatch.setattr(spice, "run_deck", run_deck)
    measured = candidate.measure(PARAMS, candidate_folder, "ss_cold", jobs=2, limits=LIMITS)
    assert measured["stability"].value == pytest.approx(1.0, rel=1e-6)
    high = mim_model(spice.kit_library(), "high")["ca_f_um2"] * 1e15
    nominal = mim_model(spice.kit_library(), "nom")["ca_f_um2"] * 1e15
    seen = spice.printed_figures(outputs["step"])["mim_ca_ff_um2"][0]
    print(f"test_candidate: MIM area capacitance {seen:.4g} fF/um2, kit high {high:.4g}, nominal {nominal:.4g}")
    assert high != pytest.approx(nominal, rel=0.01)
    assert seen == pytest.approx(high, rel=1e-6)


def test_target_column_load_gets_a_step_run_of_its_own(candidate_folder, monkeypatch):
    print("test_candidate: a 2 pF target load adds a step run at its own corner with ccol=2p placed last")
    seen = {}
    fake = fake_runner({})

    def run_deck(deck, folder, *arguments, **keywords):
        seen[Path(folder).name] = Path(deck).read_text()
        return fake(deck, folder, *arguments, **keywords)

    monkeypatch.setattr(spice, "run_deck", run_deck)
    measured = candidate.measure(PARAMS, candidate_folder, "sf_cold", jobs=2, report=lambda line: None,
                                 limits=LIMITS, column_load=("2p", "fs_hot"))
    extra = measured["stability ccol=2p"]
    assert (extra.row, extra.where, extra.value) == ("stability", "fs_hot ccol=2p", pytest.approx(3.1))
    assert extra.folder == candidate_folder / "check" / "step_fs_hot_2p"
    assert measured["stability"].where == "sf_cold ccol=1p"
    lines = seen["step_fs_hot_2p"].splitlines()
    assert lines[lines.index(".end") - 1] == ".param ccol=2p"
    assert ".param ccol=1p" in seen["step_sf_cold"]
    assert len(seen) == 6


@pytest.mark.parametrize("load", ["2", "2pF", "-1p", ""])
def test_garbled_column_load_fails_before_any_run(candidate_folder, monkeypatch, load):
    print(f"test_candidate: a column load of {load!r} stops before any run")
    monkeypatch.setattr(spice, "run_deck", fake_runner({bench: AssertionError("ran") for bench in BENCHES}))
    with pytest.raises(SizerError, match="is not a capacitance"):
        candidate.measure(PARAMS, candidate_folder, "sf_cold", limits=LIMITS, column_load=(load, "tt"))
    assert not (candidate_folder / "check").exists()


@pytest.mark.parametrize("value, missed", [(9.9, False), (10.1, True)])
def test_target_load_overshoot_just_past_the_limit(value, missed):
    print(f"test_candidate: {value} % at the target's 2 pF {'misses' if missed else 'meets'} the stability limit")
    _, rows = read_limits(LIMITS)
    measured = {"stability": candidate.Measurement("stability", 5.0, "sf_cold", "ccol=1p", Path("x")),
                "stability ccol=2p": candidate.Measurement("stability", value, "sf_cold", "ccol=2p", Path("y"))}
    found = candidate.misses(measured, rows)
    assert [miss.where for miss in found] == (["sf_cold ccol=2p"] if missed else [])


def test_netlist_failure_names_the_schematic(tmp_path):
    print("test_candidate: a parameter file with 99 Miller units stops the netlist at the first schematic")
    params = tmp_path / "params.tcl"
    params.write_text(PARAMS.read_text() + "set cv_cc_n 99\n")
    with pytest.raises(SizerError, match=r"netlisting xschem/pixel\.sch from .* failed .*cv_cc_n = 99"):
        candidate.netlist(params, tmp_path / "out")


def test_netlist_of_missing_file_fails(tmp_path):
    print("test_candidate: a missing parameter file is named")
    with pytest.raises(SizerError, match="the parameter file is missing"):
        candidate.netlist(tmp_path / "params.tcl", tmp_path / "out")


# misses

def measurement(row, value):
    return {row: candidate.Measurement(row, value, "tt", "", Path("build/size/check/x"))}


@pytest.mark.parametrize("row, value, missed", [
    ("linearity", 2.97, False), ("linearity", 3.03, True),
    ("settling", 1.98, False), ("settling", 2.02, True),
    ("fullscale_current", 0.505, False), ("fullscale_current", 0.495, True),
    ("fullscale_current", 1.98, False), ("fullscale_current", 2.02, True),
])
def test_misses_just_past_each_limit(row, value, missed):
    print(f"test_candidate: {row} = {value} {'misses' if missed else 'meets'} its limit")
    _, rows = read_limits(LIMITS)
    found = candidate.misses(measurement(row, value), rows)
    assert bool(found) == missed
    if missed:
        assert found[0].past_pct == pytest.approx(1.0, rel=1e-6)


def test_margin_tightens_the_limit():
    print("test_candidate: 2.97 % meets the linearity limit and misses it less a 5 % margin")
    _, rows = read_limits(LIMITS)
    (miss,) = candidate.misses(measurement("linearity", 2.97), rows, {"linearity": 5.0})
    assert miss.bound == pytest.approx(2.85)
    assert miss.past_pct == pytest.approx((2.97 - 2.85) / 2.85 * 100.0)
    assert not candidate.misses(measurement("linearity", 2.97), rows, {"fullscale_current": 5.0})


def test_miss_of_unknown_row_fails():
    print("test_candidate: a measurement of a row the specification lacks stops")
    _, rows = read_limits(LIMITS)
    with pytest.raises(SizerError, match="no row gain"):
        candidate.misses(measurement("gain", 1.0), rows)
