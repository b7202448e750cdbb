"""Layout generators on bad sizes"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pixel_sizer.params import read_layout, read_params

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
LAYOUT = read_layout(ROOT / "design/layout.tcl")


def magic(cell, folder, **environment):
    variables = {name: value for name, value in os.environ.items() if name not in ("PARAMS", "OUT")}
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"layout/{cell}.tcl"],
        cwd=folder, env=dict(variables, **environment), stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    print(f"magic exit {result.returncode} on {cell}")
    return result


def run_layout(folder, params_text, cell):
    # draw from a parameter file in folder into folder/build, as make does for a candidate
    params = folder / "params.tcl"
    if not params.exists():
        params.write_text(params_text)
    result = magic(cell, ROOT, PARAMS=str(params), OUT=str(folder / "build"))
    return result, (folder / f"build/mag/{cell}.mag").exists()


def run_in_copy(folder, layout_text, cell, symbol_text=""):
    # draw the committed sizes in a copy of the project whose design/layout.tcl is replaced;
    # symbol_text replaces the cell's xschem symbol, and None leaves the symbols out
    shutil.copytree(ROOT / "layout", folder / "layout")
    if symbol_text is not None:
        shutil.copytree(ROOT / "xschem", folder / "xschem", ignore=shutil.ignore_patterns("*.sch"))
        if symbol_text:
            (folder / f"xschem/{cell}.sym").write_text(symbol_text)
    (folder / "design").mkdir()
    shutil.copy(ROOT / "design/params.tcl", folder / "design/params.tcl")
    if layout_text is not None:
        (folder / "design/layout.tcl").write_text(layout_text)
    result = magic(cell, folder)
    return result, (folder / f"build/mag/{cell}.mag").exists()


def run_pixel(folder, params_text):
    return run_layout(folder, params_text, "pixel")


def committed_with(name, value):
    lines = (ROOT / "design/params.tcl").read_text().splitlines()
    changed = [f"set {name} {value}" if line.startswith(f"set {name} ") else line for line in lines]
    assert changed != lines, f"design/params.tcl has no line for {name}"
    return "\n".join(changed) + "\n"


def test_committed_sizes_build(tmp_path):
    result, written = run_pixel(tmp_path, (ROOT / "design/params.tcl").read_text())
    assert result.returncode == 0, result.stderr
    assert written


@pytest.mark.parametrize("cell, name, value, message", [
    ("pixel", "mr_w", 0.41, "mr_w = 0.41 um is below the kit's 0.42"),
    ("pixel", "m2_l", 0.49, "m2_l = 0.49 um is below the kit's 0.5"),
    ("pixel", "m3_w", 0.41, "m3_w = 0.41 um is below the kit's 0.42"),
    ("pixel", "m2_nf", 2, "m2_nf = 2"),
    ("pixel", "m3_w", 0.5, "M2 and M3 share one diffusion column"),
    ("pixel", "d1_l", 8.0, "does not fit below the band"),
    ("pixel", "m2_l", 8.005, "m2_l = 8.005 um is off the 0.01 um grid"),
    ("pixel", "mr_w", 0.425, "mr_w = 0.425 um is off the 0.01 um grid"),
    ("conveyor", "cv_pair_l", 0.49, "cv_pair_l = 0.49 um is below the kit's 0.5"),
    ("conveyor", "cv_mf_w", 0.41, "cv_mf_w = 0.41 um is below the kit's 0.42"),
    ("conveyor", "cv_cc_w", 30.01, "cv_cc_w = 30.01 um is outside the kit's"),
    ("conveyor", "cv_sink_n", 2.5, "cv_sink_n = 2.5 is not a whole count"),
    ("conveyor", "cv_mf_l", 0.505, "cv_mf_l = 0.505 um is off the 0.01 um grid"),
])
def test_size_past_a_limit_stops(tmp_path, cell, name, value, message):
    result, written = run_layout(tmp_path, committed_with(name, value), cell)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not written


def test_missing_size_stops(tmp_path):
    text = "".join(line for line in (ROOT / "design/params.tcl").read_text().splitlines(True)
                   if not line.startswith("set d1_w "))
    text = text.replace("$d1_w", "13.06")
    result, written = run_pixel(tmp_path, text)
    assert result.returncode != 0
    assert "does not set d1_w" in result.stdout + result.stderr
    assert not written


def test_garbled_params_stop(tmp_path):
    result, written = run_pixel(tmp_path, "set vdd 3.3\nset mr_w {0.42\n")
    assert result.returncode != 0
    assert not written


def test_conveyor_missing_size_stops(tmp_path):
    text = "".join(line for line in (ROOT / "design/params.tcl").read_text().splitlines(True)
                   if not line.startswith("set cv_std_n "))
    result, written = run_layout(tmp_path, text, "conveyor")
    assert result.returncode != 0
    assert "does not set cv_std_n" in result.stdout + result.stderr
    assert not written


def cell_size(result, cell):
    match = re.search(rf"^{cell}: cell (\S+) x (\S+) um", result.stdout, re.M)
    assert match, f"{cell}.tcl printed no cell size"
    return float(match.group(1)), float(match.group(2))


def strip_budget(params):
    height = params["d1_l"] + params["mr_w"] / 2.0 + LAYOUT["pixel_gap_y"]
    return height, height - LAYOUT["strip_overhead_y"]


def on_grid_budget():
    """Parameter text whose strip budget lies on the generator's grid, with the budget and pixel height."""
    params = read_params(ROOT / "design/params.tcl")
    grid = LAYOUT["gate_grid"]
    budget = strip_budget(params)[1]
    d1_l = round(params["d1_l"] + math.ceil(budget / grid - 1e-6) * grid - budget, 3)
    height, budget = strip_budget(dict(params, d1_l=d1_l))
    return committed_with("d1_l", d1_l), params, height, round(budget, 3)


@pytest.mark.parametrize("d1_w, d1_l", [(None, None), (10.0, 11.0)])
def test_pixel_size_from_the_layout_figures(tmp_path, d1_w, d1_l):
    text = (ROOT / "design/params.tcl").read_text()
    if d1_w is not None:
        text = committed_with("d1_w", d1_w).replace(f"set d1_l 13.13", f"set d1_l {d1_l}")
    (tmp_path / "params.tcl").write_text(text)
    params = read_params(tmp_path / "params.tcl")
    result, written = run_pixel(tmp_path, text)
    assert result.returncode == 0, result.stderr
    width, height = cell_size(result, "pixel")
    expected = (params["d1_w"] + params["m2_w"] + LAYOUT["pixel_gap_x"], strip_budget(params)[0])
    print(f"pixel {width} x {height} um, design/layout.tcl gives {expected[0]:.3f} x {expected[1]:.3f} um")
    assert width == pytest.approx(expected[0], abs=0.003)
    assert height == pytest.approx(expected[1], abs=0.003)


def test_strip_at_its_length_budget_builds(tmp_path):
    text, params, height, budget = on_grid_budget()
    m2_l = round(budget - params["m3_l"], 3)
    print(f"M2 {m2_l} um and M3 {params['m3_l']} um fill the {budget:.3f} um budget of a {height:.3f} um pixel")
    result, written = run_pixel(tmp_path, text.replace(f"set m2_l {params['m2_l']}\n", f"set m2_l {m2_l}\n"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert written
    assert "pixel: Magic DRC (full) finds 0 errors" in result.stdout


def test_strip_past_its_length_budget_stops(tmp_path):
    text, params, height, budget = on_grid_budget()
    m2_l = round(budget - params["m3_l"] + 0.01, 3)
    result, written = run_pixel(tmp_path, text.replace(f"set m2_l {params['m2_l']}\n", f"set m2_l {m2_l}\n"))
    assert result.returncode != 0
    assert f"over the length budget of {budget:.3f} um in a pixel {height:.3f} um high" in result.stderr
    assert not written


@pytest.mark.parametrize("bank", ["tail", "sink", "std", "cc"])
def test_count_above_its_maximum_stops(tmp_path, bank):
    most = int(LAYOUT[f"cv_{bank}_max"])
    result, written = run_layout(tmp_path, committed_with(f"cv_{bank}_n", most + 1), "conveyor")
    assert result.returncode != 0
    assert f"cv_{bank}_n = {most + 1} is above the {most} units that xschem/conveyor.sch holds" in result.stderr
    assert not written


def test_conveyor_holds_the_most_units(tmp_path):
    text = (ROOT / "design/params.tcl").read_text()
    for bank in ("tail", "sink", "std", "cc"):
        text = re.sub(rf"^set cv_{bank}_n .*$", f"set cv_{bank}_n {int(LAYOUT[f'cv_{bank}_max'])}", text, flags=re.M)
    result, written = run_layout(tmp_path, text, "conveyor")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert written
    assert "conveyor: Magic DRC (full) finds 0 errors" in result.stdout


def test_candidate_goes_to_its_own_folder(tmp_path):
    committed = ROOT / "build"
    before = {path: path.stat().st_mtime_ns for path in committed.rglob("*") if path.is_file()} if committed.exists() else {}
    result, written = run_pixel(tmp_path, committed_with("d1_w", 12.0))
    assert result.returncode == 0, result.stderr
    assert written and (tmp_path / "build/gds/pixel.gds").exists()
    tile = magic("pixel_tile", ROOT, PARAMS=str(tmp_path / "params.tcl"), OUT=str(tmp_path / "build"))
    assert tile.returncode == 0, tile.stderr
    assert (tmp_path / "build/mag/pixel_tile.mag").exists()

    # the tile takes its pitch from the candidate's pixel, 1.06 um narrower than the committed one
    assert "on a 13.940 x 15.000 um pitch" in tile.stdout
    assert "problems occurred" not in tile.stdout
    after = {path: path.stat().st_mtime_ns for path in committed.rglob("*") if path.is_file()} if committed.exists() else {}
    print(f"build/ holds {len(after)} files before and after")
    assert after == before


def test_tile_without_its_pixel_stops(tmp_path):
    tile = magic("pixel_tile", ROOT, OUT=str(tmp_path / "build"))
    assert tile.returncode != 0
    assert "no pixel in" in tile.stderr
    assert not (tmp_path / "build/mag/pixel_tile.mag").exists()


def test_missing_parameter_file_stops(tmp_path):
    result = magic("pixel", ROOT, PARAMS=str(tmp_path / "params.tcl"), OUT=str(tmp_path / "build"))
    assert result.returncode != 0
    assert "no parameter file" in result.stderr
    assert not (tmp_path / "build/mag/pixel.mag").exists()


@pytest.mark.parametrize("cell, text, message", [
    ("pixel", None, "no layout figures design/layout.tcl"),
    ("pixel", "set nw_mv {0.33\n", "missing close-brace"),
    ("conveyor", (ROOT / "design/layout.tcl").read_text().replace("set cv_cc_max 6\n", ""),
     "design/layout.tcl does not set cv_cc_max"),
], ids=["missing", "garbled", "lacking"])
def test_bad_layout_figures_stop(tmp_path, cell, text, message):
    result, written = run_in_copy(tmp_path, text, cell)
    assert result.returncode != 0
    assert message in result.stderr
    assert not written


def test_missing_symbol_stops(tmp_path):
    # the ports' directions come from the cell's xschem symbol
    result, written = run_in_copy(tmp_path, (ROOT / "design/layout.tcl").read_text(), "conveyor", symbol_text=None)
    assert result.returncode != 0
    assert "no symbol xschem/conveyor.sym" in result.stderr
    assert not written


def test_garbled_symbol_stops(tmp_path):
    text = (ROOT / "xschem/pixel.sym").read_text()
    garbled = text.replace("{name=SELB dir=in}", "{name=SELB dir=sideways}")
    assert garbled != text
    result, written = run_in_copy(tmp_path, (ROOT / "design/layout.tcl").read_text(), "pixel", symbol_text=garbled)
    assert result.returncode != 0
    assert "pixel.sym: pin line not understood" in result.stderr
    assert not written
