"""Monte Carlo of the fpn testbench: summary, sample files and shards"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pixel_sizer import SizerError, mc

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/mc"
LIMITS = ROOT / "signoff/column.limits.toml"
DESIGN = "0123456789abcdef"

# the five-sample case by hand: pair_pct 0.1, -0.2, 0.3, 0.0, -0.2 has mean 0 and squares summing to 0.18,
# so sigma = sqrt(0.18 / 4) = 0.212132 %; ia_ua 1.00, 1.02, 0.97, 1.01, 1.00 has mean 1.00 and squares of its
# departures summing to 0.0014, so sigma/mean = sqrt(0.0014 / 4) / 1.00 = 0.0187083
HAND_PAIR_SIGMA = 0.212132
HAND_COLUMN_SPREAD = 0.0187083
# chi-square quantiles of 4 degrees of freedom from a printed table: 11.1433 at 0.975 and 0.484419 at 0.025,
# so the 95 % interval of a sigma of five samples runs from sqrt(4 / 11.1433) to sqrt(4 / 0.484419) times it
HAND_INTERVAL = (0.599135, 2.873519)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "mc"
    shutil.copytree(CASE / "samples", folder / "samples")
    return folder


def summarize(folder, values=CASE / "values.csv"):
    return mc.summarize(folder, mc.seed_range("1-5"), values, LIMITS, report=lambda line: None)


def test_summary_against_the_hand_calculation(case):
    summary = summarize(case)
    print(f"test_mc: pair sigma {summary['pair']['value']:.6g} % against {HAND_PAIR_SIGMA} by hand, "
          f"sigma/mean {summary['column']['value']:.6g} against {HAND_COLUMN_SPREAD}")
    assert summary["pair"]["value"] == pytest.approx(HAND_PAIR_SIGMA, rel=1e-5)
    assert summary["column"]["value"] == pytest.approx(HAND_COLUMN_SPREAD, rel=1e-5)
    for key, hand in (("pair", HAND_PAIR_SIGMA), ("column", HAND_COLUMN_SPREAD)):
        low, high = summary[key]["interval"]
        assert low == pytest.approx(hand * HAND_INTERVAL[0], rel=1e-4)
        assert high == pytest.approx(hand * HAND_INTERVAL[1], rel=1e-4)
    assert (summary["pair"]["worst_seed"], summary["pair"]["worst_value"]) == (3, 0.3)
    assert (summary["column"]["worst_seed"], summary["column"]["worst_value"]) == (3, 0.97)
    assert summary["signoff"] == {"pair": 0.3043, "column": 0.009674}
    assert summary["limits"]["pair"]["met"] and not summary["limits"]["column"]["met"]

    # every sample in the table, and two pictures
    lines = (case / "samples.csv").read_text().splitlines()
    assert lines[0] == "seed,ia_ua,ib_ua,pair_pct" and len(lines) == 6
    assert lines[3].split(",")[0] == "3" and float(lines[3].split(",")[3]) == 0.3
    for name in ("fpn_hist.png", "column_fpn_hist.png"):
        assert (case / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = (case / "summary.md").read_text()
    assert "0.2121 %" in text and "1.871 %" in text and "(missed)" in text


def table(pair, current):
    count = len(pair)
    return {"seed": np.arange(1, count + 1), "pair_pct": np.asarray(pair, dtype=float),
            "ia_ua": np.asarray(current, dtype=float), "ib_ua": np.asarray(current, dtype=float)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(order):
    # the worst is the last seed in one order and the first in the other
    found = mc.statistics(table([0.2, 0.5, -0.7][::order], [1.0, 0.95, 1.08][::order]))
    assert (found["pair"]["worst_seed"], found["pair"]["worst_value"]) == ((3, -0.7) if order == 1 else (1, -0.7))
    assert (found["column"]["worst_seed"], found["column"]["worst_value"]) == ((3, 1.08) if order == 1 else (1, 1.08))
    # the departure is taken from the mean (1.0933 uA), where 1.05 lies farthest, not from 1 uA
    shifted = mc.statistics(table([0.1, 0.2, 0.3], [1.05, 1.10, 1.13][::order]))
    assert shifted["column"]["worst_value"] == 1.05
    assert shifted["column"]["worst_departure"] == pytest.approx(1.0 - 1.05 / (3.28 / 3), rel=1e-9)


@pytest.mark.parametrize("key, limit", [("pair", 1.5), ("column", 0.015)])
@pytest.mark.parametrize("factor, met", [(1.001, False), (0.999, True)])
def test_limits_just_past_and_just_inside(key, limit, factor, met):
    from pixel_sizer.worst import read_limits

    base = np.array([1.0, -1.0, 1.0, -1.0])
    sigma = float(np.std(base, ddof=1))
    if key == "pair":
        found = mc.statistics(table(base / sigma * limit * factor, [1.0, 1.0, 1.0, 1.0]))
    else:
        found = mc.statistics(table(base, 1.0 + base / sigma * limit * factor))
    verdict = mc.judged(found, read_limits(LIMITS)[1])
    assert found[key]["value"] == pytest.approx(limit * factor, rel=1e-9)
    assert verdict[key]["met"] is met


def test_missing_sample_names_its_seed(case):
    (case / "samples/seed_000004.txt").unlink()
    with pytest.raises(SizerError, match=r"the sample of seed 4 is missing"):
        summarize(case)
    assert not (case / "summary.md").exists()


@pytest.mark.parametrize("old, new", [
    ("pair_pct = 0.3", "pair_pct = abc"),
    ("pair_pct = 0.3", "pair_pct = nan"),
    ("pair_pct = 0.3\n", ""),
    ("pair_pct = 0.3\n", "pair_pct = 0.3\npair_pct = 0.3\n"),
    ("pair_pct = 0.3\n", "pair_pct = 0.3\nstray line\n"),
    ("seed 3,", "seed 4,"),
    ("* fpn sample", "fpn sample"),
])
def test_garbled_sample_names_its_file(case, old, new):
    path = case / "samples/seed_000003.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(SizerError, match=r"seed_000003\.txt"):
        summarize(case)


def test_samples_of_two_designs_stop(case):
    path = case / "samples/seed_000002.txt"
    path.write_text(path.read_text().replace(DESIGN, "fedcba9876543210"))
    with pytest.raises(SizerError, match=r"2 designs"):
        summarize(case)


@pytest.mark.parametrize("text, message", [
    (None, "sign-off values are missing"),
    ("row,where,value,unit,netlist\nfpn,\"tt, sigma of 40 samples\",0.3,%,layout\n", "0 values of row column_fpn"),
    ("row,where,value,unit,netlist\nfpn,\"tt, sigma of 3 samples\",0.3,%,layout\n"
     "column_fpn,\"tt, sigma/mean of 3 samples\",0.01,,layout\n", "not over 40 samples"),
    ("row,where,value,unit,netlist\nfpn,\"tt, sigma of 40 samples\",x,%,layout\n"
     "column_fpn,\"tt, sigma/mean of 40 samples\",0.01,,layout\n", "row fpn has no number"),
])
def test_signoff_values_missing_or_garbled(case, tmp_path, text, message):
    values = tmp_path / "values.csv"
    if text is not None:
        values.write_text(text)
    with pytest.raises(SizerError, match=message):
        summarize(case, values)


@pytest.mark.parametrize("text", ["300", "0-5", "5-1", "a-b", "1-"])
def test_bad_seed_range_stops(text):
    with pytest.raises(SizerError, match="seed range"):
        mc.seed_range(text)


def test_seed_range():
    assert list(mc.seed_range("3-5")) == [3, 4, 5] and len(mc.seed_range("1-300")) == 300


def test_a_seed_draws_the_same_sample_in_any_shard(tmp_path):
    # seeds 1 and 2 on two workers, then seed 2 alone on one: the same sample file
    bench = ROOT / "benches/fpn.spice"
    print("test_mc: running the fpn testbench on the schematic netlists at seeds 1 and 2, then 2 again")
    mc.run(bench, mc.seed_range("1-2"), tmp_path / "a", jobs=2, report=lambda line: None)
    mc.run(bench, mc.seed_range("2-2"), tmp_path / "b", jobs=1, report=lambda line: None)
    first = mc.sample_path(tmp_path / "a", 2).read_text()
    assert first == mc.sample_path(tmp_path / "b", 2).read_text()
    assert "schematic cells" in first.splitlines()[0]
    values = [mc.read_sample(mc.sample_path(tmp_path / "a", seed), seed)[0]["pair_pct"] for seed in (1, 2)]
    assert len(set(values)) == 2, "two seeds should draw two different pairs"
    for seed in (1, 2):
        found = mc.read_sample(mc.sample_path(tmp_path / "a", seed), seed)[0]
        mean = (found["ia_ua"] + found["ib_ua"]) / 2
        assert found["pair_pct"] == pytest.approx((found["ia_ua"] - found["ib_ua"]) / (math.sqrt(2) * mean) * 100,
                                                  rel=1e-3, abs=1e-4)


def test_a_run_that_prints_no_pair_fails_naming_its_seed(tmp_path):
    # a sample of seed 7 from an earlier run must not survive this run's failure
    stale = mc.sample_path(tmp_path, 7)
    stale.parent.mkdir(parents=True)
    stale.write_text((CASE / "samples/seed_000001.txt").read_text().replace("seed 1,", "seed 7,"))
    with pytest.raises(SizerError, match=r"seed 7: seed 7: no ib_ua, pair_pct printed"):
        mc.run(CASE / "no_pair.spice", mc.seed_range("7-7"), tmp_path, jobs=1, report=lambda line: None)
    assert not mc.sample_path(tmp_path, 7).exists()
