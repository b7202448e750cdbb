"""Planted faults on other sized designs"""
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from pixel_sizer import lookup, loop
from pixel_sizer.params import read_layout
from pixel_sizer.targets import read_targets

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests/faults"
SETS = ROOT / "tests/cases/sizing"
LIMITS = ROOT / "signoff/column.limits.toml"
PARAMS = "design/params.tcl"
TARGET = re.compile(r"^\+\+\+ b/(\S+)", re.M)


def patches():
    found = sorted(FAULTS.glob("*.patch"))
    assert found, f"no patch in {FAULTS}"
    return found


def touched(patch):
    """The project files that a patch changes, from its +++ lines."""
    files = TARGET.findall(patch.read_text())
    if not files:
        raise ValueError(f"{patch.name} names no file to patch")
    return files


def dry_run(patch, folder):
    """Apply a patch with patch -p1 --dry-run in a folder; returns patch's exit status and its output."""
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(folder), "-i", str(patch)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return done.returncode, (done.stdout + done.stderr).strip()


def project_copy(folder, params_text):
    """The files that every patch touches, copied from the project, with a parameter file of its own."""
    for patch in patches():
        for name in touched(patch):
            source = ROOT / name
            assert source.is_file(), f"{patch.name} patches {name}, which the project does not hold"
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, folder / name)
    (folder / PARAMS).parent.mkdir(parents=True, exist_ok=True)
    (folder / PARAMS).write_text(params_text)
    return folder


def sized_text(name):
    """The parameter file that pixel-sizer size --no-checks writes for a target set, sized in-process."""
    targets = SETS / f"{name}.toml"
    inputs = (targets.relative_to(ROOT), "data/lookup.json", "design/layout.tcl", LIMITS.relative_to(ROOT))
    return loop.size(read_targets(targets), lookup.load(ROOT / "data/lookup.json"),
                     read_layout(ROOT / "design/layout.tcl"), LIMITS, inputs, checks=False, report=lambda line: None)


@pytest.mark.parametrize("design", ["committed", "set_a", "set_b"])
def test_every_fault_applies(design, tmp_path):
    if design == "committed":
        text = (ROOT / PARAMS).read_text()
    else:
        print(f"test_fault_patches: sizing {design} in-process without step 9")
        text = sized_text(design)
    m2_length = re.search(r"^set m2_l (\S+)$", text, re.M)
    assert m2_length, f"the parameter file of {design} sets no m2_l"
    print(f"test_fault_patches: {design}: m2_l {m2_length.group(1)} um")
    folder = project_copy(tmp_path, text)

    # dry-run each patch on the same copy
    refused = []
    for patch in patches():
        status, output = dry_run(patch, folder)
        print(f"test_fault_patches: {design}: {patch.name}: {'applies' if status == 0 else 'does not apply'}")
        if status != 0:
            refused.append(f"{patch.name}: {output}")
    assert not refused, f"on {design}: " + "; ".join(refused)


def test_every_fault_says_it_is_a_test_bug():
    for patch in patches():
        first = patch.read_text().splitlines()[0]
        print(f"test_fault_patches: {patch.name}: {first[:60]}")
        assert first.startswith("deliberate test bug: "), f"{patch.name} does not begin 'deliberate test bug: '"


def test_every_listed_fault_has_its_patch():
    faults = tomllib.loads((ROOT / "signoff/column.toml").read_text()).get("fault", [])
    assert faults, "signoff/column.toml lists no fault"
    listed = {Path(fault["patch"]).name for fault in faults if "patch" in fault}
    print(f"test_fault_patches: signoff/column.toml names {len(listed)} patches")
    assert listed == {patch.name for patch in patches()}


GOOD = "--- a/design/params.tcl\n+++ b/design/params.tcl\n@@ -1,1 +1,1 @@\n-set vdd 3.3\n+set vdd 3.0\n"


@pytest.mark.parametrize("case, text", [
    ("a value the file does not hold", GOOD.replace("set vdd 3.3", "set vdd 3.4")),
    ("a file the folder does not hold", GOOD.replace("design/params.tcl", "design/other.tcl")),
    ("no hunk at all", "deliberate test bug: nothing follows\n"),
])
def test_a_patch_that_does_not_apply_is_refused(tmp_path, case, text):
    (tmp_path / "design").mkdir()
    (tmp_path / PARAMS).write_text("set vdd 3.3\n")
    patch = tmp_path / "case.patch"
    patch.write_text(GOOD)
    assert dry_run(patch, tmp_path)[0] == 0, "the well-formed patch should apply"
    patch.write_text(text)
    status, output = dry_run(patch, tmp_path)
    print(f"test_fault_patches: {case}: patch exits {status}")
    assert status != 0, output
    assert (tmp_path / PARAMS).read_text() == "set vdd 3.3\n"


def test_a_patch_without_a_target_stops(tmp_path):
    patch = tmp_path / "case.patch"
    patch.write_text(GOOD.replace("+++ b/design/params.tcl\n", ""))
    with pytest.raises(ValueError, match="names no file"):
        touched(patch)
    print("test_fault_patches: a patch with no +++ line stops the copy")
