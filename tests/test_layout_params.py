"""Layout generators on bad sizes"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"


def run_layout(folder, params_text, cell):
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "design").mkdir()
    (folder / "design/params.tcl").write_text(params_text)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"layout/{cell}.tcl"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    print(f"magic exit {result.returncode} on {cell}")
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
    ("conveyor", "cv_pair_l", 0.49, "cv_pair_l = 0.49 um is below the kit's 0.5"),
    ("conveyor", "cv_mf_w", 0.41, "cv_mf_w = 0.41 um is below the kit's 0.42"),
    ("conveyor", "cv_cc_w", 30.01, "cv_cc_w = 30.01 um is outside the kit's"),
    ("conveyor", "cv_sink_n", 2.5, "cv_sink_n = 2.5 is not a whole count"),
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
