#!/usr/bin/env python3
"""Sizer against a grid search"""
import argparse
import itertools
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pixel_sizer import SizerError, candidate, lookup, spice, transfer  # noqa: E402
from pixel_sizer.corners import LIMITS, select  # noqa: E402
from pixel_sizer.params import read_layout, read_params  # noqa: E402
from pixel_sizer.sizing import Sizer  # noqa: E402
from pixel_sizer.targets import read_targets  # noqa: E402
from pixel_sizer.worst import read_limits  # noqa: E402

WORK = Path("build/race")


def steps(first, last, step):
    count = int(round((last - first) / step)) + 1
    return tuple(round(first + number * step, 6) for number in range(count))


# The grid runs in two stages, as the sizer does: the pixel with the conveyor at the sizer's starting
# counts, then the conveyor on the best pixel. d1_w and d1_l follow M2's width and the pitch, cv_tail_n
# follows the bias unit at a 0.5 uA tail, the drive's length the load's, the units' widths their
# length by step 7's gm/ID rule, and MF's length is 0.5 um, as in the sizer.
PIXEL_AXES = (
    ("vreset", steps(1.600, 1.660, 0.006)),
    ("m2_w", (0.42, 0.50, 0.63, 0.79, 1.00)),
    ("m2_l", steps(7.00, 10.00, 0.01)),
    ("m3_l", (0.5, 1.0, 1.5, 2.0)),
)
# step 7's trial widths and the look-up table's lengths that the column's floorplan can hold
WIDTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 24.0, 32.0)
CONVEYOR_AXES = (
    ("cv_ibias", (0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5)),
    ("cv_sink_n", steps(1, 8, 1)),
    ("cv_std_n", steps(1, 8, 1)),
    ("cv_cc_n", steps(1, 6, 1)),
    ("cv_bias_l", (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)),
    ("cv_std_l", (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)),
    ("cv_pair_w", WIDTHS),
    ("cv_pair_l", (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)),
    ("cv_load_w", WIDTHS),
    ("cv_load_l", (0.5, 0.75, 1.0, 1.5, 2.0)),
    ("cv_drive_w", WIDTHS),
    ("cv_mf_w", WIDTHS[:9]),
)
CONVEYOR_START = {"cv_sink_n": 4, "cv_std_n": 4, "cv_cc_n": 3, "cv_ibias": 0.25}

# The part that runs here: the slice through the sizer's own choice of the default targets.
PIXEL_PART = {"vreset": (1.618,), "m2_w": (0.42,), "m2_l": (8.19, 8.28, 8.37), "m3_l": (0.5,)}
CONVEYOR_PART = {"cv_ibias": (0.25,), "cv_sink_n": (6,), "cv_std_n": (3,), "cv_cc_n": (2, 3), "cv_bias_l": (1.5,),
                 "cv_std_l": (1.5,), "cv_pair_w": (16.0,), "cv_pair_l": (2.0,), "cv_load_w": (32.0,),
                 "cv_load_l": (1.0,), "cv_drive_w": (8.0,), "cv_mf_w": (10.0,)}

TAIL_UA = 0.5
PITCH_GAP_X = "pixel_gap_x"
FULL_SCALE_TOLERANCE = 0.01

# bench, its figures and the rows they judge, at every corner
PIXEL_BENCHES = (
    ("transfer", "", (("linearity", "linearity_pct"), ("fullscale_current", "i_fs_ua"))),
    ("reset", "", (("integration_range", "range_v"),)),
)
CONVEYOR_BENCHES = (
    ("quiescent", "", (("conveyor_iq", "iq_ua"),)),
    ("rin", "", (("rin_ratio", "ratio"),)),
    ("step", "10f", (("stability", "overshoot_pct"),)),
    ("step", "1p", (("stability", "overshoot_pct"),)),
    ("settle", "", (("settling", "t_settle_us"),)),
)


# grid arithmetic

def count(axes):
    return math.prod(len(values) for _, values in axes)


def points(axes):
    names = [name for name, _ in axes]
    for values in itertools.product(*(values for _, values in axes)):
        yield dict(zip(names, values))


def part_of(axes, part):
    """The named part as axes, each of its values on the full grid."""
    chosen = []
    for name, values in axes:
        if name not in part:
            raise SizerError(f"the part names no values of {name}")
        missing = [value for value in part[name] if not any(math.isclose(value, grid) for grid in values)]
        if missing:
            raise SizerError(f"{name} = {', '.join(f'{value:g}' for value in missing)} is off the grid")
        chosen.append((name, tuple(part[name])))
    return tuple(chosen)


def extrapolate(seconds, done, total):
    """The time of the whole grid from a part of it, by count."""
    if done < 1 or not seconds > 0.0:
        raise SizerError(f"cannot extrapolate from {done} candidates in {seconds} s")
    return seconds / done * total


def ratio(grid_s, sizer_s):
    if not sizer_s > 0.0:
        raise SizerError(f"the sizer's time {sizer_s} s is not positive")
    return grid_s / sizer_s


def misses(figures, rows):
    """Every figure past its row's limit, as (row, corner, value)."""
    found = []
    for (row, corner), value in sorted(figures.items()):
        if row not in rows:
            raise SizerError(f"the specification has no row {row}")
        limit = rows[row]
        if not math.isfinite(value):
            found.append((row, corner, value))
        elif limit.least is not None and value < limit.least:
            found.append((row, corner, value))
        elif limit.greatest is not None and value > limit.greatest:
            found.append((row, corner, value))
    return found


def nearest(passing, target):
    """The passing candidate whose figure lies nearest the target, as (name, figure)."""
    if not passing:
        return None
    return min(passing.items(), key=lambda pair: (abs(pair[1] - target), pair[0]))


def least(passing):
    if not passing:
        return None
    return min(passing.items(), key=lambda pair: (pair[1], pair[0]))


# candidates in ngspice

def write_params(base, values, path):
    """The base parameter file with the candidate's values set."""
    text = base.read_text()
    for name, value in values.items():
        text, found = re.subn(rf"^set {name} \S+$", f"set {name} {value!r}", text, flags=re.M)
        if found != 1:
            raise SizerError(f"{base}: {found} lines set {name}, one expected")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("# Generated by pixel-sizer size", "# Generated by scripts/race.py from a file of pixel-sizer size", 1))


def bench_run(folder, bench, load, corner, params):
    """One bench at one corner on one thread, and what it printed."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    run = candidate.Run(folder.name, bench, corner, (), "", folder)
    text = candidate.corner_deck(folder.parent / "benches" / f"{bench}.spice", run)
    if load:
        text = text.replace(".param ccol=1p", f".param ccol={load}")
    deck = folder / "bench.spice"
    deck.write_text(text)
    return spice.run_deck(deck, folder, corner.process, corner.temp_c, params, res=corner.res, cap=corner.cap)


def bench_figures(folder, bench, printed, names):
    if bench == "transfer":
        found = transfer.reduce(*transfer.read_sweep(folder / transfer.SWEEP_FILE))
        return {name: found[name] for name in names}
    values = spice.printed_figures(printed)
    result = {}
    for name in names:
        if name not in values:
            raise SizerError(f"{folder}: the {bench} bench printed no {name}")

        # reset prints range_v for each of four pixels; the least one counts
        result[name] = min(values[name])
    return result


def judge(name, values, base, benches, corners, rows, pool, report):
    """Netlist one candidate, run its benches at every corner and return its figures by (row, corner)."""
    folder = (WORK / "grid" / name).resolve()
    path = folder / "params.tcl"
    write_params(base, values, path)
    candidate.netlist(path, folder)
    params = read_params(path)

    def one(bench, load, corner, pairs):
        where = folder / f"{bench}{'_' + load if load else ''}_{corner.name}"
        printed = bench_run(where, bench, load, corner, params)
        found = bench_figures(where, bench, printed, [figure for _, figure in pairs])
        return {(row, corner.name + (f" ccol={load}" if load else "")): found[figure] for row, figure in pairs}

    futures = [pool.submit(one, bench, load, corner, pairs)
               for bench, load, pairs in benches for corner in corners]
    figures = {}
    for future in futures:
        figures.update(future.result())
    found = misses(figures, rows)
    report(f"race: grid: {name}: {len(futures)} runs, {len(found)} misses"
           + (f", first {found[0][0]} {found[0][2]:.4g} at {found[0][1]}" if found else ""))
    return figures, found


def describe(axes):
    return "; ".join(f"{name} {values[0]:g} to {values[-1]:g} ({len(values)} points)" if len(values) > 6
                     else f"{name} {', '.join(f'{value:g}' for value in values)}" for name, values in axes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the sizer against an ngspice grid search of the same sizes.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, each on one thread")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        raise SizerError(f"--jobs must be at least 1, not {arguments.jobs}")

    corners = select("all", LIMITS)
    _, rows = read_limits(LIMITS)
    report = lambda line: print(line, flush=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # print the grid
    pixel_part, conveyor_part = part_of(PIXEL_AXES, PIXEL_PART), part_of(CONVEYOR_AXES, CONVEYOR_PART)
    report(f"race: corners: {', '.join(corner.name for corner in corners)} ({len(corners)})")
    report(f"race: pixel grid: {describe(PIXEL_AXES)}: {count(PIXEL_AXES)} candidates")
    report(f"race: pixel benches: transfer and reset at every corner ({2 * len(corners)} runs a candidate), "
           f"conveyor at {CONVEYOR_START}")
    report(f"race: conveyor grid: {describe(CONVEYOR_AXES)}: {count(CONVEYOR_AXES)} candidates, cv_tail_n = "
           f"ceil({TAIL_UA} uA / cv_ibias)")
    report(f"race: conveyor benches: quiescent, rin, step at 10 fF and 1 pF and settle at every corner "
           f"({len(CONVEYOR_BENCHES) * len(corners)} runs a candidate)")
    report(f"race: whole grid: {count(PIXEL_AXES) + count(CONVEYOR_AXES)} candidates; left out: the 40-sample fpn "
           "bench of the fpn and column_fpn rows, which the grid does not run, and the product of the two stages")
    report(f"race: part run here: pixel {describe(pixel_part)} ({count(pixel_part)}); conveyor "
           f"{describe(conveyor_part)} ({count(conveyor_part)})")

    # time the sizer's search
    targets = read_targets(ROOT / "design/targets.toml")
    table = lookup.load(ROOT / "data/lookup.json")
    layout = read_layout(ROOT / "design/layout.tcl")
    started = time.monotonic()
    sizer = Sizer(targets, table, layout, LIMITS, report=lambda line: None)
    design = sizer.size()
    search_s = time.monotonic() - started
    chosen = {**design.params(), **sizer.conveyor}
    report(f"race: sizer search (steps 1 to 8): {search_s:.2f} s; vreset {chosen['vreset']:.3f}, M2 "
           f"{chosen['m2_w']:.2f} x {chosen['m2_l']:.2f} um, M3 L {chosen['m3_l']:.2f} um, IBIAS unit "
           f"{chosen['cv_ibias']:g} uA, tail {chosen['cv_tail_n']}, sink {chosen['cv_sink_n']}, standing "
           f"{chosen['cv_std_n']}, MIM {chosen['cv_cc_n']}")

    # time the whole sizing with step 9
    output = WORK / "size"
    output.mkdir(parents=True)
    started = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "pixel_sizer.cli", "size", "--output", str(output),
                             "--jobs", str(arguments.jobs)], cwd=ROOT, capture_output=True, text=True)
    whole_s = time.monotonic() - started
    (WORK / "size.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizerError(f"pixel-sizer size failed (exit {result.returncode}); see {WORK / 'size.log'}")
    report(f"race: whole sizing (steps 1 to 9, netlisting and writing): {whole_s:.2f} s; log in {WORK / 'size.log'}")
    base = output / "params.tcl"

    # lock the progress lines, since runs finish in their own threads
    lock = threading.Lock()

    def locked(line):
        with lock:
            report(line)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        # pixel stage
        started = time.monotonic()
        passing = {}
        for number, values in enumerate(points(pixel_part), 1):
            values = dict(values, m3_w=values["m2_w"], **{name: value for name, value in CONVEYOR_START.items()})
            values["cv_tail_n"] = math.ceil(TAIL_UA / values["cv_ibias"] - 1e-9)
            values["d1_w"] = math.floor((targets["pitch_um"] - values["m2_w"] - layout[PITCH_GAP_X]) / 0.005 + 1e-9) * 0.005
            values["d1_w"] = round(values["d1_w"], 3)
            name = f"pixel{number}"
            locked(f"race: grid: {name}: " + ", ".join(f"{key} {value:g}" for key, value in values.items()))
            figures, found = judge(name, values, base, PIXEL_BENCHES, corners, rows, pool, locked)
            if not found:
                passing[name] = (figures[("fullscale_current", "tt")], values)
        pixel_s = time.monotonic() - started
        pick = nearest({name: value[0] for name, value in passing.items()}, targets["fullscale_current_ua"])
        on_target = bool(pick) and abs(pick[1] / targets["fullscale_current_ua"] - 1.0) <= FULL_SCALE_TOLERANCE
        report(f"race: pixel stage: {count(pixel_part)} candidates in {pixel_s:.1f} s, {len(passing)} meet every row"
               + (f"; {pick[0]} is nearest the full-scale target at {pick[1]:.4f} uA at tt, "
                  f"{'within' if on_target else 'outside'} {FULL_SCALE_TOLERANCE * 100:g} %" if pick else ""))

        # conveyor stage on the chosen pixel
        started = time.monotonic()
        pixel = passing[pick[0]][1] if pick else None
        done = {}
        for number, values in enumerate(points(conveyor_part), 1):
            values = dict(pixel or {}, **values)
            values["cv_tail_n"] = math.ceil(TAIL_UA / values["cv_ibias"] - 1e-9)
            name = f"conveyor{number}"
            locked(f"race: grid: {name}: " + ", ".join(f"{key} {values[key]:g}" for key, _ in CONVEYOR_AXES))
            if pixel is None:
                continue
            figures, found = judge(name, values, base, CONVEYOR_BENCHES, corners, rows, pool, locked)
            if not found:
                worst = max(value for (row, _), value in figures.items() if row == "conveyor_iq")
                done[name] = (worst, values)
        conveyor_s = time.monotonic() - started
        best = least({name: value[0] for name, value in done.items()})
        report(f"race: conveyor stage: {count(conveyor_part)} candidates in {conveyor_s:.1f} s, {len(done)} meet every row"
               + (f"; {best[0]} has the least Iq, {best[1]:.3f} uA" if best else ""))

    # extrapolate by count
    grid_s = extrapolate(pixel_s, count(pixel_part), count(PIXEL_AXES))
    if pixel is not None:
        grid_s += extrapolate(conveyor_s, count(conveyor_part), count(CONVEYOR_AXES))
    else:
        raise SizerError("no pixel candidate of the part met every row, so the conveyor stage was not timed")
    report(f"race: grid search: {grid_s:.0f} s ({grid_s / 3600:.1f} h), extrapolated by count from the part's "
           f"{pixel_s:.1f} s for {count(pixel_part)} pixel and {conveyor_s:.1f} s for {count(conveyor_part)} "
           f"conveyor candidates on {arguments.jobs} jobs")
    report(f"race: ratio, search alone: {ratio(grid_s, search_s):.3g} ({grid_s:.0f} s against {search_s:.2f} s)")
    report(f"race: ratio, whole sizing: {ratio(grid_s, whole_s):.3g} ({grid_s:.0f} s against {whole_s:.2f} s)")
    if best and on_target:
        values = done[best[0]][1]
        report("race: the grid found a design meeting every row it runs: " + ", ".join(
            f"{key} {values[key]:g}" for key in ("vreset", "m2_w", "m2_l", "m3_l", "cv_ibias", "cv_tail_n",
                                                 "cv_sink_n", "cv_std_n", "cv_cc_n")))
    else:
        report("race: the grid's part found no design meeting every row it runs and the full-scale target")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizerError as error:
        print(f"race: {error}", file=sys.stderr)
        sys.exit(1)
