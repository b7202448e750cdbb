"""Datasheet from the measured results

Reads a signoff run's folder (spec/values.csv, report.json and the run
folders of the transfer, step, reset and noise testbenches), design/predicted.csv,
the make mc summary, signoff/pending, the symbols and the LEF files, and writes
doc/datasheet.md with its plots in doc/datasheet/.
"""
import json
import math
import re
from pathlib import Path

import jinja2
import numpy as np

from . import SizerError, mc, transfer, worst
from .constants import ELECTRON
from .params import read_params

SIGNOFF = Path("build/signoff/column")
MC = Path("build/mc")
OUTPUT = Path("doc/datasheet.md")
PLOTS = Path("doc/datasheet")
PENDING = Path("signoff/pending")
LEFS = {"pixel_tile": Path("lef/pixel_tile.lef"), "conveyor": Path("lef/conveyor.lef")}
SYMBOLS = {"pixel_tile": Path("xschem/pixel_tile.sym"), "conveyor": Path("xschem/conveyor.sym")}
TYPICAL = "tt"
SUPPLY_V = 3.3
DARK_TIME_S = 33e-3
INTEGRATION_TIMES_S = np.geomspace(1e-4, 0.1, 31)
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)$")
# eleven corners, eleven colours
CORNER_COLOURS = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f",
                  "#bcbd22", "#17becf", "#000000")
SYMBOL_PIN = re.compile(r"^B 5 .*\{name=(\S+) dir=\w+\}$")


def printed(path):
    """The figures a run printed as name = value, by name, or stop naming the log."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise SizerError(f"{path}: the run's log is missing") from None
    figures = {}
    for line in lines:
        match = PRINTED.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def one(figures, name, path):
    values = figures.get(name, [])
    if not values or not all(math.isfinite(value) for value in values):
        raise SizerError(f"{path}: no finite {name} printed")
    return values


def corner_folders(signoff, bench):
    folder = Path(signoff) / "spec" / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir())
    if not found:
        raise SizerError(f"{folder}: no run folders of the {bench} testbench")
    return found


def dynamic_range_db(noise, time_s):
    """The noise testbench's dynamic range at another integration time, from the figures it printed at one
    corner: the integration range less the dark signal over the dark noise floor (kT/C, dark shot noise and
    the readout noise at the reset level), as the testbench computes it for 33 ms."""
    range_v, dark_v = noise["range_v"], noise["dark_mv"] * 1e-3 * time_s / DARK_TIME_S
    cpix, idark = noise["cpix_ff"] * 1e-15, abs(noise["idark_fa"]) * 1e-15
    floor = math.sqrt((noise["ktc_mv"] * 1e-3) ** 2 + ELECTRON * idark * time_s / cpix ** 2
                      + (noise["vn_reset_mv"] * 1e-3) ** 2)
    swing = range_v - dark_v
    return 20.0 * math.log10(swing / floor) if swing > floor else 0.0


def noise_figures(signoff):
    """The noise testbench's figures at each corner."""
    names = ("range_v", "dark_mv", "cpix_ff", "idark_fa", "ktc_mv", "vn_reset_mv", "dr_db")
    corners = {}
    for folder in corner_folders(signoff, "noise"):
        figures = printed(folder / "run.log")
        corners[folder.name] = {name: one(figures, name, folder / "run.log")[0] for name in names}
    return corners


def symbol_pins(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SizerError(f"{path}: the symbol is missing") from None
    pins = [match.group(1) for match in map(SYMBOL_PIN.match, lines) if match]
    if not pins:
        raise SizerError(f"{path}: the symbol has no pins")
    return pins


def lef_pins(path):
    """Each pin of a LEF with the layers of its port, the n-well left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SizerError(f"{path}: the LEF is missing") from None
    pins, name, size = {}, None, None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = []
        elif words[:1] == ["END"] and name and words[1:2] == [name]:
            name = None
        elif name and words[:1] == ["LAYER"] and words[1] != "nwell" and words[1] not in pins[name]:
            pins[name].append(words[1])
        elif words[:1] == ["SIZE"]:
            size = f"{words[1]} x {words[3]} um"
    if not pins or size is None:
        raise SizerError(f"{path}: the LEF has no PIN or no SIZE")
    return pins, size


def pending_rows(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SizerError(f"{path}: the pending list is missing") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise SizerError(f"{path} line {number}: {key} has no reason")
        rows.append({"key": key, "reason": reason.strip().replace("|", r"\|")})
    return rows


def spec_rows(values, predicted, limits):
    """Every row of the specification: its worst point, or 'not measured'."""
    results, unmeasured = worst.worst_rows(values, predicted, limits)
    _, rows = worst.read_limits(limits)
    stretch = {entry["name"] for entry in _spec_entries(limits) if entry.get("stretch")}
    by_name = {result.row: result for result in results}
    table = []
    for name, row in rows.items():
        kind = "stretch" if name in stretch else "binding"
        if name in unmeasured:
            table.append({"name": name, "kind": kind, "limit": row.limit, "where": "", "measured": "not measured",
                          "margin": "", "predicted": "", "status": "not measured"})
            continue
        result = by_name[name]
        unit = f" {row.unit}" if row.unit else ""
        guess = "not predicted" if result.column is None else (
            "missing" if math.isnan(result.predicted) else f"{result.predicted:.4g}{unit}")
        table.append({"name": name, "kind": kind, "limit": row.limit, "where": result.where,
                      "measured": f"{result.measured:.4g}{unit}", "margin": f"{result.margin_pct:+.1f}",
                      "predicted": guess, "status": result.status})
    return table


def _spec_entries(limits):
    from .arguments import read_toml
    return read_toml(limits, "specification file").get("spec", [])


def typical_value(values, row, where=TYPICAL):
    """The least of a row's values at one corner's where, from values.csv."""
    frame = worst.read_table(values, "values file", worst.VALUE_COLUMNS)
    found = [worst.number(values, line.line, f"the value of row {row}", line.value)
             for line in frame.itertuples(index=False)
             if line.row == row and line.where.split(",")[0].split()[:1] == [where]]
    found = [value for value in found if not math.isnan(value)]
    if not found:
        raise SizerError(f"{values}: row {row} has no value at {where}")
    return min(found)


def plot_transfer(signoff, path):
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6.0, 3.8), dpi=90)
    axes.set_prop_cycle(color=CORNER_COLOURS)
    curves = {}
    for folder in corner_folders(signoff, "transfer"):
        vpix, ipix = transfer.read_sweep(folder / "transfer.txt")
        curves[folder.name] = (vpix, ipix)
        axes.plot(vpix, ipix * 1e6, linewidth=1.8 if folder.name == TYPICAL else 0.9, label=folder.name)
    axes.set_xlabel("Vpix (V)")
    axes.set_ylabel("pixel current at Z (uA)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    _save(figure, path)
    return curves


def read_step(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SizerError(f"{path}: the step waveform is missing") from None
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SizerError(f"{path} line {number}: not numbers ({line.strip()!r})") from None
    if len(rows) < 10 or any(len(row) != 2 for row in rows):
        raise SizerError(f"{path}: fewer than 10 points, or not two columns")
    return np.asarray(rows).T


def plot_step(signoff, path):
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(1, 2, figsize=(7.0, 3.2), dpi=90, sharey=True)
    for axis, load in zip(axes, ("10f", "1p")):
        axis.set_prop_cycle(color=CORNER_COLOURS)
        for folder in corner_folders(signoff, "step"):
            if not folder.name.endswith(f"_ccol_{load}"):
                continue
            time, current = read_step(folder / "step.txt")
            before = current[(time >= 1.5e-6) & (time <= 2e-6)].mean()
            after = current[(time >= 9.5e-6) & (time <= 10e-6)].mean()
            corner = folder.name[:-len(f"_ccol_{load}")]
            axis.plot((time - 2e-6) * 1e6, (current - before) / (after - before),
                      linewidth=1.8 if corner == TYPICAL else 0.8, label=corner)
        axis.set_xlim(-0.2, 3.0)
        axis.set_title(f"{load.replace('f', ' fF').replace('p', ' pF')} on X", fontsize=9)
        axis.set_xlabel("time after the step (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Z current step, normalized")
    axes[1].legend(fontsize=6, ncol=2)
    _save(figure, path)


def plot_dynamic_range(noise, path):
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(1, 2, figsize=(7.0, 3.2), dpi=90)
    temperatures = {"cold": -20.0, "hot": 85.0}
    for process in ("tt", "ss", "ff", "sf", "fs"):
        points = sorted((temperatures.get(name.partition("_")[2], 27.0), figures["dr_db"])
                        for name, figures in noise.items() if name.partition("_")[0] == process)
        if points:
            axes[0].plot(*zip(*points), "o-", label=process)
    axes[0].set_xlabel("temperature (C), 33 ms")
    axes[0].set_ylabel("dynamic range (dB)")
    axes[0].legend(fontsize=7)
    for name in sorted(noise):
        if name.partition("_")[0] != "tt":
            continue
        axes[1].semilogx(INTEGRATION_TIMES_S * 1e3, [dynamic_range_db(noise[name], time)
                                                      for time in INTEGRATION_TIMES_S], label=name)
    axes[1].set_xlabel("integration time (ms), tt")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.axhline(60.0, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    _save(figure, path)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "generated by pixel-sizer datasheet"})
    from matplotlib import pyplot
    pyplot.close(figure)


def build(signoff=SIGNOFF, mc_folder=MC, predicted=worst.PREDICTED, limits=worst.LIMITS, pending=PENDING,
          params=None, output=OUTPUT, plots=PLOTS, run=None, symbols=SYMBOLS, lefs=LEFS, command="pixel-sizer datasheet"):
    """Write the datasheet and its plots; run names the signoff run and the mc run (commit and date of each)."""
    import matplotlib
    matplotlib.use("Agg")
    signoff, mc_folder, output, plots = Path(signoff), Path(mc_folder), Path(output), Path(plots)
    run = run or {}
    values = signoff / "spec" / "values.csv"
    try:
        report = json.loads((signoff / "report.json").read_text())
    except FileNotFoundError:
        raise SizerError(f"{signoff / 'report.json'}: the signoff report is missing") from None
    except json.JSONDecodeError as error:
        raise SizerError(f"{signoff / 'report.json'}: unreadable ({error})") from None
    rows = spec_rows(values, predicted, limits)
    p = read_params() if params is None else params
    figures = report.get("figures", {})
    for name in ("pixel.area_um2", "conveyor.area_um2", "pixel_tile.area_um2"):
        if not isinstance(figures.get(name), (int, float)):
            raise SizerError(f"{signoff / 'report.json'}: no figure {name}")

    # measured pixel figures at tt
    reset_log = signoff / "spec" / "reset" / TYPICAL / "run.log"
    reset = printed(reset_log)
    cpix = one(reset, "cpix_ff", reset_log)[0] * 1e-15
    swing = min(one(reset, "range_v", reset_log))
    iq = typical_value(values, "conveyor_iq")
    i_fs = typical_value(values, "fullscale_current")
    noise = noise_figures(signoff)

    # plots
    plots.mkdir(parents=True, exist_ok=True)
    summary_path = mc_folder / "summary.json"
    try:
        summary = json.loads(summary_path.read_text())
    except FileNotFoundError:
        raise SizerError(f"{summary_path}: the make mc summary is missing") from None
    except json.JSONDecodeError as error:
        raise SizerError(f"{summary_path}: unreadable ({error})") from None
    table, _, _ = mc.read_samples(mc_folder, mc.seed_range(f"{summary['seeds'][0]}-{summary['seeds'][1]}"))
    curves = plot_transfer(signoff, plots / "transfer.png")
    plot_step(signoff, plots / "step.png")
    signoff_name = run.get("signoff", f"the signoff run in {signoff}")
    mc_name = run.get("mc", f"the make mc run in {mc_folder}")
    pair, column = summary["pair"], summary["column"]
    mc.histograms(table, summary, plots / "fpn_hist.png", plots / "column_fpn_hist.png")
    plot_dynamic_range(noise, plots / "dynamic_range.png")
    folder = plots.name
    plot_list = [
        {"title": "transfer curve", "path": f"{folder}/transfer.png",
         "caption": f"Pixel current at Z against Vpix at every corner, the transfer testbench on the extracted cells "
                    f"({signoff_name})."},
        {"title": "step", "path": f"{folder}/step.png",
         "caption": f"Z current after a step of 5 % of the least pixel current into X, with 10 fF and with 1 pF on "
                    f"X, normalized to the step, at every corner ({signoff_name})."},
        {"title": "FPN histogram", "path": f"{folder}/fpn_hist.png",
         "caption": f"Pair figure over {summary['samples']} mismatch samples at tt on the {summary['cells']} cells "
                    f"({mc_name}); sigma {pair['value']:.3g} %, 95 % interval {pair['interval'][0]:.3g} to "
                    f"{pair['interval'][1]:.3g} %."},
        {"title": "column FPN histogram", "path": f"{folder}/column_fpn_hist.png",
         "caption": f"One pixel's full-scale current through its own conveyor over the same samples ({mc_name}); "
                    f"sigma/mean {column['value']:.4g}, 95 % interval {column['interval'][0]:.4g} to "
                    f"{column['interval'][1]:.4g}."},
        {"title": "dynamic range", "path": f"{folder}/dynamic_range.png",
         "caption": f"Dynamic range from the noise testbench at each corner for 33 ms (left), and at the tt corners "
                    f"against the integration time (right), from the figures the testbench printed there: the "
                    f"integration range less the dark signal over kT/C, dark shot noise and the readout noise at the "
                    f"reset level ({signoff_name}); the dashed line is the 60 dB stretch limit."},
    ]

    # figures of merit
    merits = [
        {"name": "conveyor power at 3.3 V, no pixel selected", "value": f"{iq * SUPPLY_V:.2f} uW",
         "source": f"conveyor_iq at tt, {iq:.4g} uA"},
        {"name": "column power at 3.3 V, one pixel at full scale", "value": f"{(iq + i_fs) * SUPPLY_V:.2f} uW",
         "source": f"conveyor_iq and fullscale_current at tt, {i_fs:.4g} uA"},
        {"name": "pixel area", "value": f"{figures['pixel.area_um2']:.1f} um2", "source": "signoff, pixel.area_um2"},
        {"name": "tile area (4x4)", "value": f"{figures['pixel_tile.area_um2']:.1f} um2",
         "source": "signoff, pixel_tile.area_um2"},
        {"name": "conveyor area", "value": f"{figures['conveyor.area_um2']:.1f} um2",
         "source": "signoff, conveyor.area_um2"},
        {"name": "fill factor", "value": f"{p['d1_area'] / figures['pixel.area_um2'] * 100:.1f} %",
         "source": f"photodiode {p['d1_area']:.2f} um2 of design/params.tcl over the pixel area"},
        {"name": "conversion gain", "value": f"{ELECTRON / cpix * 1e6:.3f} uV per electron",
         "source": f"q / Cpix, Cpix = {cpix * 1e15:.1f} fF from the reset testbench at tt"},
        {"name": "saturation charge", "value": f"{cpix * swing / ELECTRON:.3g} electrons",
         "source": f"Cpix times the integration range at tt, {swing:.4f} V"},
    ]

    cells = []
    for name in ("pixel_tile", "conveyor"):
        pins, size = lef_pins(lefs[name])
        cells.append({"name": name, "symbol": ", ".join(symbol_pins(symbols[name])),
                      "lef": ", ".join(f"{pin} ({' '.join(layers)})" for pin, layers in pins.items()), "size": size})

    template = jinja2.Environment(loader=jinja2.PackageLoader("pixel_sizer", "templates"),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = template.get_template("datasheet.md.j2").render(
        command=command, signoff_run=signoff_name, mc_run=mc_name, verdict=report.get("verdict", "not given"),
        cells=cells, rows=rows, merits=merits, plots=plot_list, pending=pending_rows(pending))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return {"curves": curves, "rows": rows, "merits": merits, "noise": noise}
