"""Testbench runs for the tests"""
import re
import subprocess

from pixel_sizer.spice import kit_library


def run_at_tt(bench, folder, extra=()):
    """Run a testbench deck at tt 27 C and return the figures it echoes, by name."""
    deck = bench.read_text().splitlines()
    header = [deck[0], f".lib {kit_library()} tt", ".temp 27", *extra]
    (folder / "deck.spice").write_text("\n".join(header + deck[1:]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures
