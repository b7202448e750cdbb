# Guard ring check
import pathlib
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_ring.py"
CONVEYOR = ROOT / "build" / "gds" / "conveyor.gds"

TAP, DIFF, NWELL, POLY = (65, 44), (65, 20), (64, 20), (66, 20)
PSDM, NSDM, CAPM, RPM = (94, 20), (93, 44), (89, 44), (86, 20)
GAP = "the p+ ring has a gap"
OUTSIDE = "device outside the p+ ring at"
MISSING = "no p+ ring"


class Sketch:
    def __init__(self, name="conveyor"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def ring(self, x1, y1, x2, y2, width=0.5, gap=0.0, right=True):
        # Cut the gap into the middle of the right side
        middle = (y1 + y2) / 2
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2)]
        if gap:
            sides += [(x2 - width, y1, x2, middle - gap / 2), (x2 - width, middle + gap / 2, x2, y2)]
        elif right:
            sides.append((x2 - width, y1, x2, y2))
        for side in sides:
            self.rect(TAP, *side)
            self.rect(PSDM, *side)

    def nfet(self, x, y):
        self.rect(DIFF, x, y, x + 1.0, y + 0.5)
        self.rect(NSDM, x - 0.125, y - 0.125, x + 1.125, y + 0.625)
        self.rect(POLY, x + 0.4, y - 0.2, x + 0.6, y + 0.7)

    def well(self, x, y):
        # Place a pfet and the n-tap of its well
        self.rect(NWELL, x, y, x + 2.5, y + 2.5)
        self.rect(DIFF, x + 0.6, y + 0.6, x + 1.6, y + 1.1)
        self.rect(PSDM, x + 0.475, y + 0.475, x + 1.725, y + 1.225)
        self.rect(POLY, x + 1.0, y + 0.4, x + 1.2, y + 1.3)
        self.rect(TAP, x + 0.6, y + 1.6, x + 1.6, y + 1.9)
        self.rect(NSDM, x + 0.475, y + 1.475, x + 1.725, y + 2.025)

    def resistor(self, x, y):
        self.rect(POLY, x, y, x + 0.35, y + 2.0)
        self.rect(RPM, x - 0.2, y + 0.3, x + 0.55, y + 1.7)

    def capacitor(self, x, y):
        self.rect(CAPM, x, y, x + 1.5, y + 1.5)

    def write(self, path):
        self.layout.write(str(path))
        return path


def devices(sketch):
    sketch.nfet(1.5, 1.5)
    sketch.well(5.0, 1.5)
    return sketch


def good(sketch):
    sketch.ring(0, 0, 10, 6)
    return devices(sketch)


def run(capsys, title, path, *options):
    with capsys.disabled():
        print(f"\nguard ring on {title}", flush=True)
    done = subprocess.run([sys.executable, str(CHECK), str(path), *options], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with capsys.disabled():
        print("  " + output.strip().replace("\n", "\n  ") + f" (exit {done.returncode})", flush=True)
    return done.returncode, output


# Closed rings

def test_good_ring_passes(tmp_path, capsys):
    status, output = run(capsys, "a closed ring", good(Sketch()).write(tmp_path / "conveyor.gds"))
    assert status == 0, output
    assert "10.000 x 6.000 um outside, 9.000 x 5.000 um inside, 3 device shapes enclosed" in output


def test_resistor_and_capacitor_inside_pass(tmp_path, capsys):
    sketch = good(Sketch())
    sketch.resistor(3.5, 3.2)
    sketch.capacitor(7.8, 0.8)
    status, output = run(capsys, "a ring around a resistor and a MIM capacitor", sketch.write(tmp_path / "conveyor.gds"))
    assert status == 0, output
    assert "5 device shapes enclosed" in output


def test_device_touching_inner_edge_passes(tmp_path, capsys):
    sketch = good(Sketch())
    sketch.rect(DIFF, 0.5, 4.0, 1.5, 4.5)
    status, output = run(capsys, "a device that touches the inner edge", sketch.write(tmp_path / "conveyor.gds"))
    assert status == 0, output


@pytest.mark.parametrize("small_first", [True, False], ids=["small_first", "big_first"])
def test_nested_rings_pass(small_first, tmp_path, capsys):
    sketch = Sketch()
    rings = [lambda: sketch.ring(0.9, 0.9, 3.1, 2.8, width=0.3), lambda: sketch.ring(0, 0, 10, 6)]
    for draw in rings if small_first else reversed(rings):
        draw()
    devices(sketch)
    first = "small" if small_first else "big"
    status, output = run(capsys, f"a small ring inside a big one, {first} ring drawn first",
                         sketch.write(tmp_path / "conveyor.gds"))
    assert status == 0, output
    assert "10.000 x 6.000 um outside" in output


# Open or missing rings

def test_gap_of_one_tap_fails(tmp_path, capsys):
    sketch = devices(Sketch())
    sketch.ring(0, 0, 10, 6, gap=0.29)
    status, output = run(capsys, "a ring with a 0.29 um gap", sketch.write(tmp_path / "conveyor.gds"))
    assert status == 1, output
    assert f"{GAP} on the right side, from (9.500, 2.855) to (10.000, 3.145) um" in output


def test_open_side_fails(tmp_path, capsys):
    sketch = devices(Sketch())
    sketch.ring(0, 0, 10, 6, right=False)
    status, output = run(capsys, "a ring without its right side", sketch.write(tmp_path / "conveyor.gds"))
    assert status == 1, output
    assert f"{GAP} on the right side" in output


def test_gap_beside_small_ring_fails(tmp_path, capsys):
    sketch = devices(Sketch())
    sketch.ring(0.9, 0.9, 3.1, 2.8, width=0.3)
    sketch.ring(0, 0, 10, 6, gap=0.29)
    status, output = run(capsys, "a closed small ring inside an open big one", sketch.write(tmp_path / "conveyor.gds"))
    assert status == 1, output
    assert GAP in output


def test_no_ring_fails(tmp_path, capsys):
    status, output = run(capsys, "devices without a ring", devices(Sketch()).write(tmp_path / "conveyor.gds"))
    assert status == 1, output
    assert MISSING in output


def test_ring_elsewhere_fails(tmp_path, capsys):
    sketch = devices(Sketch())
    sketch.ring(20, 0, 25, 6)
    status, output = run(capsys, "a ring away from the devices", sketch.write(tmp_path / "conveyor.gds"))
    assert status == 1, output
    assert MISSING in output


# Devices outside the ring

OUTLIERS = {
    "overlapping_inner_edge": (lambda sketch: sketch.rect(DIFF, 0.495, 4.0, 1.505, 4.5),
                               "a device that overlaps the inner edge by one grid step", "(1.000, 4.250) um (diffusion)"),
    "beyond_ring": (lambda sketch: sketch.rect(DIFF, 11.0, 2.0, 12.0, 2.5),
                    "a device beyond the ring", "(11.500, 2.250) um (diffusion)"),
    "resistor_beyond_ring": (lambda sketch: sketch.resistor(11.0, 2.0),
                             "a resistor beyond the ring", "(11.175, 3.000) um (poly resistor)"),
}


@pytest.mark.parametrize("case", OUTLIERS)
def test_device_outside_fails(case, tmp_path, capsys):
    draw, title, where = OUTLIERS[case]
    sketch = good(Sketch())
    draw(sketch)
    status, output = run(capsys, title, sketch.write(tmp_path / "conveyor.gds"))
    assert status == 1, output
    assert f"{OUTSIDE} {where}" in output


@pytest.mark.parametrize("left_first", [True, False], ids=["left_first", "right_first"])
def test_separate_rings_fail(left_first, tmp_path, capsys):
    sketch = devices(Sketch())
    rings = [lambda: sketch.ring(0, 0, 4, 6), lambda: sketch.ring(4.5, 0, 10, 6)]
    for draw in rings if left_first else reversed(rings):
        draw()
    first = "left" if left_first else "right"
    status, output = run(capsys, f"two rings that each hold part of the devices, {first} ring drawn first",
                         sketch.write(tmp_path / "conveyor.gds"))
    assert status == 1, output
    assert OUTSIDE in output


# Files that cannot be checked

def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def empty(path):
    path.write_bytes(b"")
    return path


def cellless(path):
    db.Layout().write(str(path))
    return path


def shapeless(path):
    return Sketch().write(path)


def ambiguous(path):
    sketch = good(Sketch("left"))
    sketch.layout.create_cell("right")
    return sketch.write(path)


UNUSABLE = {
    "missing": (lambda path: path, "a missing file", "file is missing"),
    "zero_bytes": (empty, "a file of zero bytes", "file is empty (zero bytes)"),
    "garbled": (garbled, "a file of random bytes", "file is unreadable"),
    "no_cells": (cellless, "a file without cells", "file is empty (no cells)"),
    "no_shapes": (shapeless, "a cell without shapes", "file is empty (cell conveyor has no shapes)"),
    "two_top_cells": (ambiguous, "a file with two top cells", "top cell is ambiguous (left, right)"),
}


@pytest.mark.parametrize("case", UNUSABLE)
def test_unusable_file_fails(case, tmp_path, capsys):
    make, title, cause = UNUSABLE[case]
    path = make(tmp_path / "conveyor.gds")
    status, output = run(capsys, title, path)
    assert status == 2, output
    assert f"{path}: {cause}" in output


def test_named_cell_is_checked(tmp_path, capsys):
    path = ambiguous(tmp_path / "conveyor.gds")
    status, output = run(capsys, "the cell given by --cell", path, "--cell", "left")
    assert status == 0, output
    assert "cell left" in output


# Conveyor layout

def test_conveyor_ring(capsys):
    assert CONVEYOR.exists(), f"{CONVEYOR.relative_to(ROOT)} is missing; run make layout"
    status, output = run(capsys, str(CONVEYOR.relative_to(ROOT)), CONVEYOR)
    assert status == 0, output
