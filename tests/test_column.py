"""Conveyor sizing, steps 6 and 8"""
import math
import re
from pathlib import Path

import pytest

from pixel_sizer import SizerError, column, devices, lookup, sizing, stages
from pixel_sizer.params import read_layout, read_params
from pixel_sizer.targets import read_targets

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/column.limits.toml"

# tolerances at tt against the device table extracted at the committed design, as factors either way:
# currents and voltages hold closely, gm within the width scaling of one 4 um table, and gds, which the
# table's four drain voltages only roughly follow, within a factor that still catches a factor of 2
FACTORS = {"i_": 1.05, "v_": 1.06, "gm_": 1.12, "gds_": 1.7, "mf_gm": 1.12, "mf_gmb": 1.12, "mf_gds": 1.12,
           "mf_vsg": 1.2}


@pytest.fixture(scope="module")
def table():
    return lookup.load(ROOT / "data/lookup.json")


@pytest.fixture(scope="module")
def sized(table):
    sizer = sizing.Sizer(read_targets(ROOT / "design/targets.toml"), table, read_layout(ROOT / "design/layout.tcl"),
                         LIMITS, report=print)
    design = sizer.size()
    return sizer, design


def factor_for(key):
    return next(value for prefix, value in sorted(FACTORS.items(), key=lambda item: -len(item[0]))
                if key.startswith(prefix))


@pytest.fixture(scope="module")
def stage_factors(table):
    """The factor by which each stage figure of the look-up estimate departs from the device table at tt."""
    params = read_params(ROOT / "design/params.tcl")
    estimated = stages.estimate(params, table, "tt")
    extracted = devices.load(ROOT / "data/devices.json")["corners"]["tt"]["conveyor"]

    # compare MF at the device table's currents
    shared = [stages.MF_CURRENTS.index(current) for current in devices.MF_CURRENTS]
    for key in devices.MF_KEYS:
        estimated[key] = [estimated[key][index] for index in shared]
    factors = {}
    for key, value in estimated.items():
        pairs = list(zip(value, extracted[key])) if isinstance(value, list) else [(value, extracted[key])]
        factors[key] = math.exp(max(abs(math.log(new / old)) for new, old in pairs))
        print(f"test_column: {key}: look-up against device table differs by a factor of {factors[key]:.3f}")
    return factors


# listed misses, each a row of signoff/pending
MISSES = {"gds_pair_s": "tests:stages_gds_pair in signoff/pending: the pair's gds at step 7's sizes"}


@pytest.mark.parametrize("key", [
    pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=MISSES[key])) if key in MISSES else key
    for key in devices.CONVEYOR_KEYS + devices.MF_KEYS])
def test_stages_against_the_device_table_at_tt(stage_factors, key):
    assert stage_factors[key] <= factor_for(key), key


def test_step_6_takes_the_fewest_units(sized, table):
    sizer, design = sized
    c_col = sizer.targets["c_col_pf"] * 1e-12
    p = {**sizer.layout, **design.params(), **sizer.conveyor}
    for name, index, ratio in (("cv_sink_n", 1, column.ZERO_RATIO), ("cv_std_n", 0, column.X_POLE_RATIO)):
        def least(params):
            return min(column.pole_and_zero(params, stages.estimate(params, table, corner.name), corner.cap,
                                            c_col)[index] for corner in sizer.corners)

        chosen, fewer = least(p), least(dict(p, **{name: p[name] - 1}))
        # step 8 may have started the standing units higher for the settling time
        floor = sizer.conveyor_sizer.std_floor if name == "cv_std_n" else 1
        print(f"test_column: {name} = {p[name]}: least ratio {chosen:.2f}, one unit fewer {fewer:.2f}, "
              f"against {ratio}; floor {floor}")
        assert chosen >= ratio
        assert fewer < ratio or p[name] == floor


def test_step_8_takes_the_fewest_mim_units(sized):
    sizer, design = sized
    conveyor = column.ConveyorSizer(sizer, sizer.conveyor, sizer.resets)
    target = sizer.target("stability", None)
    keys = [f"overshoot_{label}_pct" for label, _ in conveyor.loads]
    worst = {}
    for count in (sizer.conveyor["cv_cc_n"], sizer.conveyor["cv_cc_n"] - 1):
        results = conveyor.at_corners(conveyor.params(design, cv_cc_n=count))
        worst[count] = max(results[name][key] for name in results for key in keys)
        print(f"test_column: {count} MIM units: worst overshoot {worst[count]:.2f} % against {target:.2f} %")
    assert worst[sizer.conveyor["cv_cc_n"]] <= target < worst[sizer.conveyor["cv_cc_n"] - 1]


def tightened(tmp_path, row, value):
    text = LIMITS.read_text()
    block = re.search(rf'name = "{row}"\n(.*?)\n\n', text, re.S)
    assert block, row
    changed = re.sub(r"max = \S+", f"max = {value:.6g}", block.group(0), count=1)
    path = tmp_path / "column.limits.toml"
    path.write_text(text.replace(block.group(0), changed))
    return path


def test_quiescent_budget_just_past_the_least_bias(sized, tmp_path):
    sizer, design = sized
    margin = sizer.margin("conveyor_iq")
    conveyor = column.ConveyorSizer(sizer, sizer.conveyor, sizer.resets)
    iq = max(row["iq_ua"] for row in conveyor.at_corners(conveyor.params(design)).values())

    # at the sized devices and the same standing floor, a budget 1 % below the chosen bias's worst Iq leaves
    # step 6 no bias unit
    limits = tightened(tmp_path, "conveyor_iq", iq / (1.0 - margin) * 0.99)
    other = sizing.Sizer(sizer.targets, sizer.table, sizer.layout, limits, report=lambda line: None)
    step = column.ConveyorSizer(other, sizer.conveyor, sizer.resets, sizer.full_scales, sizer.pixel_fpn)
    step.std_floor = sizer.conveyor_sizer.std_floor
    with pytest.raises(SizerError, match="meets the conveyor_iq target"):
        step.bias(design)
    # and 1 % above it, step 6 keeps the chosen bias
    step.values = dict(sizer.conveyor)
    step.sizer = sizing.Sizer(sizer.targets, sizer.table, sizer.layout,
                              tightened(tmp_path, "conveyor_iq", iq / (1.0 - margin) * 1.01), report=lambda line: None)
    step.bias(design)
    assert {name: step.values[name] for name in ("cv_ibias", "cv_tail_n", "cv_sink_n", "cv_std_n")} == \
        {name: sizer.conveyor[name] for name in ("cv_ibias", "cv_tail_n", "cv_sink_n", "cv_std_n")}
    print(f"test_column: worst Iq {iq:.3f} uA; a budget 1 % below it stops step 6")


def test_overshoot_target_just_below_the_chosen_units_takes_one_more(sized, tmp_path):
    sizer, design = sized
    conveyor = column.ConveyorSizer(sizer, sizer.conveyor, sizer.resets)
    keys = [f"overshoot_{label}_pct" for label, _ in conveyor.loads]
    results = conveyor.at_corners(conveyor.params(design))
    worst = max(results[name][key] for name in results for key in keys)

    # at the sized devices and counts, a stability limit whose target sits 1 % below the chosen count's worst
    # overshoot takes step 8 to more MIM units
    limits = tightened(tmp_path, "stability", worst / (1.0 - sizer.margin("stability")) * 0.99)
    other = sizing.Sizer(sizer.targets, sizer.table, sizer.layout, limits, report=lambda line: None)
    step = column.ConveyorSizer(other, sizer.conveyor, sizer.resets, sizer.full_scales, sizer.pixel_fpn)
    step.miller(design)
    print(f"test_column: worst overshoot {worst:.3f} % with {sizer.conveyor['cv_cc_n']} units; a target 1 % below "
          f"it takes {step.values['cv_cc_n']}")
    assert step.values["cv_cc_n"] > sizer.conveyor["cv_cc_n"]


def test_overshoot_target_past_the_most_mim_units_the_layout_holds(sized):
    sizer, _ = sized
    layout = dict(sizer.layout, cv_cc_max=1)
    other = sizing.Sizer(sizer.targets, sizer.table, layout, LIMITS, report=lambda line: None)
    with pytest.raises(SizerError, match=r"missed with the most MIM units \(1\)"):
        other.size()


def test_a_column_load_beyond_1_pf_is_checked_too():
    loads = column.step_loads(2.0)
    assert [label for label, _ in loads] == ["10f", "1p", "2p"]
    assert column.step_loads(1.0) == column.step_loads(0.01)


def test_step_8_names_the_corner_of_the_worst_settling(sized):
    sizer, design = sized
    conveyor = column.ConveyorSizer(sizer, sizer.conveyor, sizer.resets)
    results = conveyor.at_corners(conveyor.params(design))
    settling = {name: row["settle_us"] for name, row in results.items()}
    print(f"test_column: predicted settling {settling[sizer.settle_corner]:.3f} us at {sizer.settle_corner}; "
          f"least {min(settling.values()):.3f} us")
    assert settling[sizer.settle_corner] == max(settling.values())
    assert all(0.0 < value < 5.0 for value in settling.values())
