"""Step 9: the sizer's ngspice checks and what a miss does"""
import hashlib
from pathlib import Path

import pytest

from pixel_sizer import SizerError, candidate, cli, loop, sizing, spice
from pixel_sizer.params import read_params

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "design/params.tcl"


def digest():
    return hashlib.sha256(PARAMS.read_bytes()).hexdigest()


def size_command(capsys, *arguments):
    before = digest()
    status = cli.main(["size", "--jobs", "2", *map(str, arguments)])
    assert digest() == before, "a refused sizing changed design/params.tcl"
    printed = capsys.readouterr()
    print(printed.out[-2000:], printed.err)
    return status, printed


def planted(values):
    """A stand-in for the ngspice checks that returns the committed design's figures with some replaced."""
    calls = []

    def measure(params_path, out_dir, step_corner, jobs=4, report=print, limits=None, settle_corner=None,
                column_load=None):
        calls.append(Path(params_path))
        figures = {"linearity": 0.67, "fullscale_current": 0.98, "stability": 5.8, "conveyor_iq": 3.05,
                   "rin_ratio": 2.05e-4, "settling": 1.1}
        figures.update(values(len(calls)))
        corners = {"stability": step_corner, "settling": settle_corner}
        return {row: candidate.Measurement(row, value, corners.get(row) or "tt",
                                           "ccol=1p" if row == "stability" else "", Path(out_dir))
                for row, value in figures.items()}

    return measure, calls


def test_ngspice_failure_leaves_the_parameter_file(capsys, monkeypatch):
    def failing(deck, folder, *arguments, **options):
        raise SizerError(f"ngspice run of {deck} failed (planted failure)")

    monkeypatch.setattr(spice, "run_deck", failing)
    status, printed = size_command(capsys)
    assert status == 1
    assert "planted failure" in printed.err


def test_second_miss_stops_with_row_corner_and_best_figure(capsys, monkeypatch):
    # the first candidate's rin_ratio is 0.4, the second's 0.3, both past the 0.25 limit
    measure, calls = planted(lambda attempt: {"rin_ratio": 0.4 if attempt == 1 else 0.3})
    monkeypatch.setattr(candidate, "measure", measure)
    status, printed = size_command(capsys)
    assert status == 1
    assert len(calls) == 2 and calls[0].parent.name == "candidate1" and calls[1].parent.name == "candidate2"
    assert "rin_ratio misses again at tt" in printed.err
    assert "best figure 0.3 against 0.25" in printed.err


def test_settling_miss_is_judged_at_the_worst_predicted_corner(capsys, monkeypatch):
    # the settle run measures 2.3 us and then 2.2 us, both past the 2 us limit
    measure, calls = planted(lambda attempt: {"settling": 2.3 if attempt == 1 else 2.2})
    monkeypatch.setattr(candidate, "measure", measure)
    status, printed = size_command(capsys)
    assert status == 1
    assert len(calls) == 2
    first, second = (line.split("settling ")[1].split(" at ")[1].split(" with")[0]
                     for line in last_step_8_lines(printed.out))
    print(f"test_loop: step 8 predicts the worst settling at {first}, then at {second}")
    assert f"settling misses at {first} (2.3)" in printed.out
    assert f"settling misses again at {second}" in printed.err
    assert "best figure 2.2 against 2" in printed.err


def last_step_8_lines(out):
    """The last step-8 line before each candidate of step 9."""
    found, last = [], None
    for line in out.splitlines():
        if "step 8:" in line:
            last = line
        elif "step 9: candidate" in line:
            found.append(last)
    return found


def overshoot_of(line):
    return float(line.split("overshoot ")[1].split(" %")[0])


def test_one_miss_rescales_its_margin_and_sizes_again(tmp_path, capsys, monkeypatch):
    # a measured overshoot of 10.5 % misses once; the second candidate measures 6 %
    measure, calls = planted(lambda attempt: {"stability": 10.5 if attempt == 1 else 6.0})
    monkeypatch.setattr(candidate, "measure", measure)
    status, printed = size_command(capsys, "--output", tmp_path)
    assert status == 0
    assert len(calls) == 2
    assert "stability misses at sf_cold ccol=1p (10.5); rescaling the margin" in printed.out

    # the second sizing predicts a lower worst overshoot than the first, from other sizes
    first, second = (overshoot_of(line) for line in last_step_8_lines(printed.out))
    print(f"test_loop: worst predicted overshoot {first} % before the miss, {second} % after")
    assert second < first
    assert read_params(calls[0]) != read_params(calls[1])
    assert (tmp_path / "params.tcl").read_text() == calls[1].read_text()


def test_rescaled_margin_is_the_departure_plus_the_extra_points(monkeypatch):
    margins = dict(sizing.MARGINS)
    found = [candidate.Miss("stability", "sf_cold ccol=1p", 10.5, 10.0, 5.0)]
    measured = {"stability": candidate.Measurement("stability", 10.5, "sf_cold", "ccol=1p", Path("unused"))}
    monkeypatch.setattr(loop, "departure", lambda measurement, params, table, corner: 61.0)
    new = loop.rescaled(margins, found, measured, {}, None, {"sf_cold": None}, 1)
    assert new["stability"].pct == pytest.approx(61.0 + sizing.EXTRA_POINTS)
    assert "candidate 1: 61.00 % at sf_cold ccol=1p" in new["stability"].run
    assert new["fpn"] == margins["fpn"]

    # a departure below the old margin leaves it
    monkeypatch.setattr(loop, "departure", lambda measurement, params, table, corner: 1.0)
    assert loop.rescaled(margins, found, measured, {}, None, {"sf_cold": None}, 1)["stability"] == margins["stability"]


def test_miss_at_the_target_load_rescales_from_its_own_run(monkeypatch):
    # two stability runs, at 1 pF and at the targets' 2 pF; only the 2 pF run misses
    margins = dict(sizing.MARGINS)
    measured = {"stability": candidate.Measurement("stability", 6.0, "sf_cold", "ccol=1p", Path("a")),
                "stability ccol=2p": candidate.Measurement("stability", 10.5, "ss_cold", "ccol=2p", Path("b"))}
    found = [candidate.Miss("stability", "ss_cold ccol=2p", 10.5, 10.0, 5.0)]
    seen = []

    def departure(measurement, params, table, corner):
        seen.append(measurement)
        return 50.0

    monkeypatch.setattr(loop, "departure", departure)
    new = loop.rescaled(margins, found, measured, {}, None, {"sf_cold": None, "ss_cold": None}, 1)
    assert [line.folder for line in seen] == [Path("b")]
    assert "50.00 % at ss_cold ccol=2p" in new["stability"].run


def test_sizer_names_the_target_load_only_above_1p(monkeypatch):
    from pixel_sizer import lookup
    from pixel_sizer.params import read_layout
    from pixel_sizer.targets import read_targets

    table = lookup.load(ROOT / "data/lookup.json")
    layout = read_layout(ROOT / "design/layout.tcl")
    for name, expected in (("set_b.toml", "2p"), ("set_c.toml", None)):
        targets = read_targets(ROOT / "tests/cases/sizing" / name)
        sizer = sizing.Sizer(targets, table, layout, ROOT / "signoff/column.limits.toml", report=lambda line: None)
        sizer.size()
        load = sizer.column_load
        print(f"test_loop: {name} at {targets['c_col_pf']} pF: step at {sizer.step_corner} with 1 pF, "
              f"target load run {load}")
        assert (load[0] if load else None) == expected
        if load:
            assert load[1] in {corner.name for corner in sizer.corners}


@pytest.mark.parametrize("first, second, best", [(0.4, 0.3, 0.3), (0.3, 0.4, 0.3)])
def test_best_figure_in_both_orders(first, second, best):
    from pixel_sizer.worst import read_limits

    _, rows = read_limits(ROOT / "signoff/column.limits.toml")
    assert loop.better(rows["rin_ratio"], first, second) == best
    assert loop.better(rows["integration_range"], 1.5, 1.55) == 1.55
    assert loop.better(rows["fullscale_current"], 2.2, 0.45) == 0.45
