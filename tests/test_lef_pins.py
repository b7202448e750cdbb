# LEF pin declarations: each pin's DIRECTION from the symbol, USE POWER on VDD and USE GROUND on GND
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "lef_pins.py"
VIEWS = ["conveyor", "pixel_tile"]


def run(lef, *options):
    return subprocess.run([sys.executable, str(CHECK), str(lef), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def copy(tmp_path, cell, edit):
    # A copy of the committed view with one edit made to its text
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    changed = edit(text)
    assert changed != text, "the edit changed nothing"
    path = tmp_path / f"{cell}.lef"
    path.write_text(changed)
    return path


def pin_block(text, name):
    start = text.index(f"  PIN {name}\n")
    end = text.index(f"  END {name}\n", start)
    return start, end


def drop_line(text, name, word):
    # Remove the line starting with word from pin name's block
    start, end = pin_block(text, name)
    block = text[start:end]
    lines = block.split("\n")
    kept = [line for line in lines if not line.strip().startswith(word + " ")]
    assert len(kept) == len(lines) - 1, f"pin {name} has no single {word} line"
    return text[:start] + "\n".join(kept) + text[end:]


def set_line(text, name, word, value):
    start, end = pin_block(text, name)
    block = text[start:end]
    lines = [f"    {word} {value} ;" if line.strip().startswith(word + " ") else line for line in block.split("\n")]
    return text[:start] + "\n".join(lines) + text[end:]


@pytest.mark.parametrize("cell", VIEWS)
def test_committed_views(cell):
    result = run(ROOT / "lef" / f"{cell}.lef")
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    for name, use in (("VDD", "POWER"), ("GND", "GROUND")):
        start, end = pin_block(text, name)
        assert f"USE {use} ;" in text[start:end]
        assert "DIRECTION INOUT ;" in text[start:end]


@pytest.mark.parametrize("cell", VIEWS)
@pytest.mark.parametrize("name", ["VDD", "GND"])
def test_supply_use_left_out(tmp_path, cell, name):
    result = run(copy(tmp_path, cell, lambda text: drop_line(text, name, "USE")))
    assert result.returncode == 1
    assert f"pin {name} has no USE" in result.stdout


@pytest.mark.parametrize("cell", VIEWS)
def test_supplies_swapped(tmp_path, cell):
    def swap(text):
        return set_line(set_line(text, "VDD", "USE", "GROUND"), "GND", "USE", "POWER")
    result = run(copy(tmp_path, cell, swap))
    assert result.returncode == 1
    assert "pin VDD has USE GROUND (expected POWER)" in result.stdout
    assert "pin GND has USE POWER (expected GROUND)" in result.stdout


def test_supply_as_signal(tmp_path):
    result = run(copy(tmp_path, "conveyor", lambda text: set_line(text, "VDD", "USE", "SIGNAL")))
    assert result.returncode == 1
    assert "pin VDD has USE SIGNAL (expected POWER)" in result.stdout


@pytest.mark.parametrize("cell, name", [("conveyor", "Z"), ("conveyor", "X"), ("pixel_tile", "COL[2]")])
def test_direction_left_out(tmp_path, cell, name):
    result = run(copy(tmp_path, cell, lambda text: drop_line(text, name, "DIRECTION")))
    assert result.returncode == 1
    assert f"pin {name} has no DIRECTION" in result.stdout


def test_direction_reversed(tmp_path):
    # the conveyor's output declared an input, and its input an output
    def reverse(text):
        return set_line(set_line(text, "Z", "DIRECTION", "INPUT"), "X", "DIRECTION", "OUTPUT")
    result = run(copy(tmp_path, "conveyor", reverse))
    assert result.returncode == 1
    assert "pin Z has DIRECTION INPUT (symbol: OUTPUT)" in result.stdout
    assert "pin X has DIRECTION OUTPUT (symbol: INPUT)" in result.stdout


def test_pin_missing(tmp_path):
    def remove(text):
        start, end = pin_block(text, "SELB[3]")
        return text[:start] + text[end + len("  END SELB[3]\n"):]
    result = run(copy(tmp_path, "pixel_tile", remove))
    assert result.returncode == 1
    assert "port SELB[3] has no pin" in result.stdout


def test_other_symbol(tmp_path):
    # the conveyor's view read against the pixel tile's symbol
    result = run(ROOT / "lef" / "conveyor.lef", "--symbol", "xschem/pixel_tile.sym")
    assert result.returncode == 1
    assert "pin IBIAS is not a port of the symbol" in result.stdout


@pytest.mark.parametrize("edit, says", [
    (lambda text: text[:text.index("  END Z\n")], "is not ended"),
    (lambda text: text.replace("MACRO conveyor", "MACRO other"), "no macro conveyor"),
    (lambda text: set_line(text, "Z", "DIRECTION", "SIDEWAYS"), "unknown direction SIDEWAYS"),
    (lambda text: set_line(text, "VDD", "USE", "SUPPLY"), "unknown use SUPPLY"),
    (lambda text: text.replace("  END Z\n", "    WIBBLE 3 ;\n  END Z\n"), "line not understood in pin Z"),
    (lambda text: text.replace("  END Z\n", "    ;\n  END Z\n"), "line not understood: ;"),
])
def test_garbled(tmp_path, edit, says):
    result = run(copy(tmp_path, "conveyor", edit))
    assert result.returncode == 2
    assert says in result.stderr


def test_missing_files(tmp_path):
    result = run(tmp_path / "conveyor.lef")
    assert result.returncode == 2
    assert "file is missing" in result.stderr
    result = run(ROOT / "lef" / "conveyor.lef", "--symbol", str(tmp_path / "none.sym"))
    assert result.returncode == 2
    assert "file is missing" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "conveyor.lef"
    path.write_text("")
    result = run(path)
    assert result.returncode == 2
