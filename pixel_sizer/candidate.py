"""Candidate checks in ngspice"""
import math
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import SizerError, spice, transfer
from .arguments import project_root, read_toml
from .corners import LIMITS, Corner, select
from .params import read_params
from .sweeps import first_failure

STEP = "step corner"
SETTLE = "settle corner"
CCOL = "1p"

# bench, corner and the specification rows each run measures
CHECKS = (
    ("transfer", "tt", ("linearity", "fullscale_current")),
    ("step", STEP, ("stability",)),
    ("settle", SETTLE, ("settling",)),
    ("quiescent", "tt", ("conveyor_iq",)),
    ("rin", "tt", ("rin_ratio",)),
)

# settings of an at table that a run fixes, by bench
SETTINGS = {"step": {"ccol": CCOL}}

TARGET = re.compile(r"\*\*\* \[[^\]]*?(\S+\.spice)\] Error")


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    corner: Corner
    figures: tuple
    point: str
    folder: Path
    settings: tuple = ()
    key: str = ""


@dataclass(frozen=True)
class Measurement:
    row: str
    value: float
    corner: str
    point: str
    folder: Path

    @property
    def where(self):
        return f"{self.corner} {self.point}".strip()


@dataclass(frozen=True)
class Miss:
    row: str
    where: str
    value: float
    bound: float
    past_pct: float


def schematic_of(target):
    target = Path(target)
    if target.parent.name == "benches":
        return f"xschem/tb_{target.stem}.sch"
    return f"xschem/{target.stem}.sch"


def netlist(params_path, out_dir):
    """Netlist the schematics and testbenches of a parameter file into out_dir/netlist and out_dir/benches."""
    params_path, out_dir = Path(params_path).resolve(), Path(out_dir).resolve()
    if not params_path.is_file():
        raise SizerError(f"{params_path}: the parameter file is missing")
    root = project_root()
    try:
        result = subprocess.run(["make", "netlist", f"PARAMS={params_path}", f"OUT={out_dir}"], cwd=root,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SizerError("make is not on the PATH") from None
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        failed = TARGET.findall(result.stderr)
        what = f"netlisting {schematic_of(failed[-1])}" if failed else "make netlist"
        raise SizerError(f"{what} from {params_path} failed (make exit {result.returncode}): "
                         + " | ".join(lines[-4:]))


def spec_figures(limits):
    """The bench and figure of each specification row, and the settings of its at table."""
    entries = read_toml(limits, "specification file").get("spec", [])
    figures = {}
    for entry in entries:
        if isinstance(entry, dict) and isinstance(entry.get("figure"), str):
            bench, _, figure = entry["figure"].partition(".")
            figures[entry.get("name")] = (bench, figure, entry.get("at", {}))
    return figures


def plan(benches, folder, step_corner, limits, settle_corner=None, column_load=None):
    """One run for each bench, with the figures of its rows from the specification, and with column_load
    given as (label, corner) one more step run at the targets' own column load."""
    (step,) = select([step_corner], limits)
    (settle,) = select([settle_corner or step_corner], limits)
    (typical,) = select(["tt"], limits)
    figures = spec_figures(limits)
    runs = []
    for bench, corner_name, rows in CHECKS:
        corner = {STEP: step, SETTLE: settle}.get(corner_name, typical)
        names = []
        for row in rows:
            if row not in figures:
                raise SizerError(f"{limits}: the specification has no row {row} with a figure")
            row_bench, figure, _ = figures[row]
            if row_bench != bench:
                raise SizerError(f"{limits}: row {row} is measured by bench {row_bench}, and the check runs {bench}")
            names.append((row, figure))

        # take the at-point that the run fixes, which must be one of the row's
        settings = SETTINGS.get(bench, {})
        for row in rows:
            at = figures[row][2]
            for key, value in settings.items():
                allowed = at.get(key, []) if isinstance(at.get(key), list) else [at.get(key)]
                if value not in allowed:
                    raise SizerError(f"{limits}: row {row} is not measured at {key}={value}")
        point = " ".join(f"{key}={value}" for key, value in sorted(settings.items()))

        deck = Path(benches) / f"{bench}.spice"
        if not deck.is_file():
            raise SizerError(f"{deck}: no testbench {bench}; netlist the candidate first")
        name = f"{bench}_{corner.name}"
        runs.append(Run(name, bench, corner, tuple(names), point, Path(folder) / name,
                        tuple(sorted(settings.items()))))

    # The targets' column load is no point of the stability row, so its run is judged against the
    # row's limit without the at-point check.
    if column_load is not None:
        label, corner_name = column_load
        if not re.fullmatch(r"\d+(\.\d+)?[fp]", label):
            raise SizerError(f"column load {label!r} is not a capacitance such as 1.5p")
        (corner,) = select([corner_name], limits)
        step = next(run for run in runs if run.bench == "step")
        name = f"step_{corner.name}_{label}"
        runs.append(Run(name, "step", corner, step.figures, f"ccol={label}", Path(folder) / name,
                        (("ccol", label),), f"stability ccol={label}"))
    return runs


def corner_deck(bench, run):
    """The bench with the run's settings placed last, where they win."""
    lines = Path(bench).read_text().splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SizerError(f"{bench}: no .end line")
    lines[ends[-1]:ends[-1]] = [f".param {key}={value}" for key, value in run.settings]
    return "\n".join(lines) + "\n"


def printed(text, name, run):
    """The one value printed as name = number, or stop."""
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not found:
        raise SizerError(f"run {run.name} printed no {name}; see {run.folder / 'ngspice.out'}")
    if len(found) > 1:
        raise SizerError(f"run {run.name} printed {name} {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SizerError(f"run {run.name} printed {name} = {found[0]!r}, not a finite number")
    return value


def execute(run, bench, params, report):
    report(f"pixel-sizer: check: {run.name} started in {run.folder}")
    started = time.monotonic()
    try:
        # clear the folder, so a sweep file left by an earlier run is never read
        shutil.rmtree(run.folder, ignore_errors=True)
        run.folder.mkdir(parents=True)
        deck = run.folder / "bench.spice"
        deck.write_text(corner_deck(bench, run))
        text = spice.run_deck(deck, run.folder, run.corner.process, run.corner.temp_c, params, res=run.corner.res,
                              cap=run.corner.cap)

        if run.bench == "transfer":
            figures = transfer.reduce(*transfer.read_sweep(run.folder / transfer.SWEEP_FILE))
            missing = [name for _, name in run.figures if name not in figures]
            if missing:
                raise SizerError(f"the transfer reduction gives no {', '.join(missing)}")
        else:
            figures = {name: printed(text, name, run) for _, name in run.figures}
    except SizerError as error:
        report(f"pixel-sizer: check: {run.name} failed")
        raise SizerError(f"check run {run.name} in {run.folder}: {error}") from None
    report(f"pixel-sizer: check: {run.name} done in {time.monotonic() - started:.1f} s")
    return figures


def measure(params_path, out_dir, step_corner, jobs=4, report=print, limits=LIMITS, settle_corner=None,
            column_load=None):
    """Run the candidate's own testbenches on one thread each and return the measured figure of each row.

    transfer, quiescent and rin run at tt, step at step_corner with ccol = 1p and settle at settle_corner
    (step_corner unless given) with the bench's own 1 pF, each in its own folder out_dir/check/BENCH_CORNER.
    With column_load as (label, corner), step also runs at that corner with ccol = label. The result maps
    each row to a Measurement, and the extra step run to 'stability ccol=LABEL'.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SizerError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    out_dir = Path(out_dir)
    runs = plan(out_dir / "benches", out_dir / "check", step_corner, limits, settle_corner, column_load)
    params = read_params(params_path)

    # keep each progress line whole, since the runs report from their own threads
    lock = threading.Lock()

    def locked(line):
        with lock:
            report(line)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(execute, run, out_dir / "benches" / f"{run.bench}.spice", params, locked)
                   for run in runs]
        first_failure(futures, "check runs")
        results = [future.result() for future in futures]

    measured = {}
    for run, values in zip(runs, results):
        for row, figure in run.figures:
            measured[run.key or row] = Measurement(row, values[figure], run.corner.name, run.point, run.folder)
    return measured


def misses(measured, rows, margins=None):
    """The measurements past their row's limit, the limit first tightened by the row's margin in %."""
    margins = margins or {}
    found = []
    for measurement in measured.values():
        if measurement.row not in rows:
            raise SizerError(f"the specification has no row {measurement.row}")
        row = rows[measurement.row]
        share = margins.get(row.name, 0.0) / 100.0
        bounds = []
        if row.least is not None:
            bound = row.least * (1.0 + share)
            bounds.append((bound, (bound - measurement.value) / abs(bound) * 100.0))
        if row.greatest is not None:
            bound = row.greatest * (1.0 - share)
            bounds.append((bound, (measurement.value - bound) / abs(bound) * 100.0))
        bound, past = max(bounds, key=lambda pair: pair[1])
        if past > 0.0:
            found.append(Miss(row.name, measurement.where, measurement.value, bound, past))
    return found
