"""Conveyor input resistance against the sizer"""
from pathlib import Path

import pytest
from bench import run_bench

from pixel_sizer import devices, lookup, predict, sizing, spice
from pixel_sizer.corners import select
from pixel_sizer.params import read_layout
from pixel_sizer.targets import read_targets

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LIMITS = ROOT / "signoff/column.limits.toml"

# below 1/3, so a factor of 2 either way fails
TOLERANCE = 0.30

# pixel level, the sizer's current there, and the deck that measures r_col there
LEVELS = (
    ("the reset level", "i_reset_ua", ROOT / "benches/rin.spice"),
    ("full scale", "i_fs_ua", CASES / "rin_full_scale.spice"),
)


@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    # Size from design/targets.toml, never from design/params.tcl, so that a size patched
    # into the parameter file moves the measurement and leaves the prediction where it was.
    print("test_rcol: sizing the column in-process from design/targets.toml")
    table = lookup.load(ROOT / "data/lookup.json")
    p = sizing.sized_params(read_targets(ROOT / "design/targets.toml"), table, read_layout(ROOT / "design/layout.tcl"),
                            LIMITS, report=print)
    (tt,) = select("tt", LIMITS)
    pixel = sizing.estimate(p, table, tt)

    # extract the conveyor's stages at the sized values
    print("test_rcol: running the conveyor's stages at tt at the sized values")
    folder = tmp_path_factory.mktemp("stages")
    raw, _ = spice.run(devices.conveyor_deck(tt, spice.kit_library(), p), folder, "conveyor_tt")
    stages = devices.analyse_conveyor(raw, tt, p, "conveyor_tt")

    return {level: (pixel[current], predict.input_resistance_at(stages, devices.MF_CURRENTS, pixel[current] * 1e-6))
            for level, current, _ in LEVELS}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rcol")
    figures = {}
    for level, current, deck in LEVELS:
        print(f"test_rcol: running {deck.relative_to(ROOT)} at tt on the schematic netlists, pixel at {level}")
        printed = run_bench(deck, folder / current)
        assert len(printed.get("rcol_ohm", [])) == 1, f"{deck.name} printed no single rcol_ohm"
        figures[level] = printed["rcol_ohm"][0]
    return figures


def test_rcol_against_the_sizer(predicted, measured):
    for level, _, _ in LEVELS:
        current, tool = predicted[level]
        spice_value = measured[level]
        print(f"test_rcol: r_col at {level} ({current:.3f} uA): sizer {tool:.4g} Ohm, netlist {spice_value:.4g} Ohm, "
              f"ratio {tool / spice_value:.3f}")
    for level, _, _ in LEVELS:
        assert predicted[level][1] == pytest.approx(measured[level], rel=TOLERANCE), \
            f"r_col at {level} on the netlists departs from the one sized from design/targets.toml"
