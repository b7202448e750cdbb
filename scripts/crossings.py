#!/usr/bin/env python3
"""Corner crossings of the extracted tile and conveyor, run once outside CI

Every run is a signoff sim on the extracted cells, or a pixel-sizer run for
the kit's other model set, in its own folder under build/cross/.  The
tables printed at the end hold each row's worst value at each crossing
against its limit, and the figures without a row that the benches print.
"""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/cross")
CONFIG = Path("signoff/column.toml")
LIMITS = Path("signoff/column.limits.toml")

HOT = "ff_hot,fs_hot"
COLD = "sf_cold,ss_cold"
SUPPLIES = "vdd=3.0,3.6"
CONVEYOR = ("quiescent", "rin", "transfer", "step", "settle")

# passives against transistors: ss devices with low R and C, ff devices with high
PASSIVE_CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold_low_rc"
process = "ss"
vdd = 3.3
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_high_rc"
process = "ff"
vdd = 3.3
temp = 85
res = "high"
cap = "high"
"""

# (run name, configuration, benches, corners, signoff sim options)
RUNS = (
    ("tile_supply", CONFIG, ("reset",), "tt," + COLD + "," + HOT, ("--at", SUPPLIES)),
    ("tile_supply_plan_drop", CONFIG, ("reset",), "tt," + COLD + "," + HOT,
     ("--at", SUPPLIES, "--at", "vreset_drop=1.5")),
    ("tile_fixed_vreset_3v0", CONFIG, ("reset",), "tt," + COLD + "," + HOT,
     ("--at", "vdd=3.0", "--at", "vreset_drop=1.382")),
    ("tile_fixed_vreset_3v6", CONFIG, ("reset",), "tt," + COLD + "," + HOT,
     ("--at", "vdd=3.6", "--at", "vreset_drop=1.982")),
    ("conveyor_supply", CONFIG, CONVEYOR, COLD + "," + HOT, ("--at", SUPPLIES)),
    ("conveyor_fixed_vreset_3v0", CONFIG, CONVEYOR, COLD + "," + HOT, ("--at", "vdd=3.0", "--at", "vreset_drop=1.382")),
    ("conveyor_fixed_vreset_3v6", CONFIG, CONVEYOR, COLD + "," + HOT, ("--at", "vdd=3.6", "--at", "vreset_drop=1.982")),
    ("transfer_ff_cold_3v6", CONFIG, ("transfer",), "ff_cold", ("--at", "vdd=3.6")),
    ("fpn_supply", CONFIG, ("fpn",), "sf_cold,ff_hot", ("--at", SUPPLIES, "--samples", "40")),
    ("passives", WORK / "passives.toml", ("reset",) + CONVEYOR, "ss_cold_low_rc,ff_hot_high_rc", ()),
)

# the kit's other model set at sf -20 C, through pixel-sizer run
OTHER_SET = ("reset", "quiescent", "rin", "transfer", "step", "settle")

# figures without a row, printed beside the rows
EXTRAS = {"reset": ("cpix_ff",), "rin": ("rcol_ohm", "ron3_ohm")}
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def passive_config():
    """A scratch configuration whose corners set ss devices with low R and C and ff devices with high."""
    text = LIMITS.read_text()
    first = text.index("[[corner]]")
    rows = text.index("[[spec]]")
    (WORK / "passives.limits.toml").write_text(text[:first] + PASSIVE_CORNERS.lstrip() + "\n" + text[rows:])
    config = CONFIG.read_text().replace(f'include = "{LIMITS}"', f'include = "{WORK}/passives.limits.toml"')
    if config == CONFIG.read_text():
        raise SystemExit(f"crossings: {CONFIG} does not include {LIMITS}")
    (WORK / "passives.toml").write_text(config)


def run(command, log, values=None):
    """Run one command; signoff sim exits 1 on a missed row, which still wrote every value."""
    print("crossings:", " ".join(str(word) for word in command), file=sys.stderr, flush=True)
    with open(log, "w") as out:
        status = subprocess.run([str(word) for word in command], stdout=out, stderr=subprocess.STDOUT).returncode
    lines = Path(log).read_text(errors="replace").splitlines()
    missed = status == 1 and values is not None and values.is_file() and lines \
        and lines[-1].startswith("Not a sign-off.") and not any("error" in line.lower() for line in lines)
    if status != 0 and not missed:
        raise SystemExit(f"crossings: exit status {status}; see {log}")


def limits():
    with LIMITS.open("rb") as handle:
        table = tomllib.load(handle)
    return {row["name"]: (row.get("min"), row.get("max")) for row in table["spec"]}


def judged(name, value, bounds):
    least, most = bounds[name]
    return (least is None or value >= least) and (most is None or value <= most)


def row_values(path):
    """Every value of each row at each crossing in a values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            values.setdefault((entry["row"], entry["where"]), []).append(float(entry["value"]))
    return values


def extras(folder):
    """Figures without a row from each run's log, by its run folder."""
    found = []
    for bench, names in EXTRAS.items():
        for log in sorted((folder / "spec" / bench).glob("*/run.log")):
            for line in log.read_text(errors="replace").splitlines():
                match = PRINTED.match(line.strip())
                if match and match.group(1) in names:
                    found.append((bench, log.parent.name, match.group(1), float(match.group(2))))
    return found


def other_set(jobs_folder):
    """The kit's other model set at sf -20 C on the extracted cells."""
    figures = []
    for bench in OTHER_SET:
        folder = jobs_folder / bench
        jobs_folder.mkdir(parents=True, exist_ok=True)
        run([sys.executable, "-m", "pixel_sizer.cli", "run", f"benches/{bench}.spice", "--extracted",
             "--models", "ngspice", "--section", "sf", "--temp", "-20", "--folder", folder], folder.with_suffix(".log"))
        text = (folder / "ngspice.out").read_text(errors="replace")
        if bench == "transfer":
            reduced = subprocess.run([sys.executable, "-m", "pixel_sizer.transfer", folder / "transfer.txt"],
                                     capture_output=True, text=True)
            if reduced.returncode != 0:
                raise SystemExit(f"crossings: transfer reduction failed: {reduced.stderr.strip()}")
            text += reduced.stdout
        for line in text.splitlines():
            match = PRINTED.match(line.strip())
            if match:
                figures.append((bench, match.group(1), float(match.group(2))))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--only", nargs="*", help="these runs only (other_set for the kit's other model set), "
                        "then the tables of every run")
    arguments = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    passive_config()
    bounds = limits()
    chosen = [entry for entry in RUNS if not arguments.only or entry[0] in arguments.only]
    for name, config, benches, corners, options in chosen:
        run(["signoff", "sim", config, *benches, "--corner", corners, "-j", arguments.jobs,
             "--out", WORK / name, *options], WORK / f"{name}.log", WORK / name / "spec" / "values.csv")
    if not arguments.only or "other_set" in arguments.only:
        run(["signoff", "extract", CONFIG, "pixel_tile", "conveyor", "--out", WORK / "extract"],
            WORK / "extract.log")
        printed = other_set(WORK / "other_set")
    else:
        printed = []

    for name, *_ in RUNS:
        print(f"\n### {name}\n\n| Row | Where | Least | Greatest | Limit | Status |\n|---|---|---|---|---|---|")
        for (row, where), values in row_values(WORK / name / "spec" / "values.csv").items():
            least, most = bounds[row]
            limit = " to ".join(f"{bound:g}" for bound in (least, most) if bound is not None)
            status = "met" if all(judged(row, value, bounds) for value in values) else "missed"
            print(f"| {row} | {where} | {min(values):.6g} | {max(values):.6g} | {limit} | {status} |")
        for bench, where, figure, value in extras(WORK / name):
            print(f"| ({figure}) | {where} | {value:.6g} | {value:.6g} | no row | |")
    if printed:
        lines = ["", "### other model set, sf -20 C, 3.3 V", "", "| Bench | Figure | Value |", "|---|---|---|"]
        lines += [f"| {bench} | {figure} | {value:.6g} |" for bench, figure, value in printed]
        (WORK / "other_set.md").write_text("\n".join(lines) + "\n")
    if (WORK / "other_set.md").is_file():
        print((WORK / "other_set.md").read_text(), end="")

if __name__ == "__main__":
    main()
