"""Monte Carlo of the fpn testbench over fixed seeds

`run` simulates the fpn testbench once for each seed of a range, with the
kit's tt_mm section, which switches mismatch on.  Each seed is one ngspice
run on one thread; each worker has its own run folder; each sample's
figures go to a file of their own, named by its seed.  A shard is one call
of `run` over its own seed range, and the sample of a seed does not depend
on which shard or worker ran it, so shards may run on other machines and
their samples folders be copied together.

`summarize` reads the samples of a seed range, and writes the table of
every sample, the summary and two histograms.  A missing or garbled
sample stops it with the sample named; it never summarizes fewer.
"""
import csv
import hashlib
import json
import math
import queue
import re
import shutil
import threading
from pathlib import Path

import numpy as np
from scipy import stats

from . import SizerError, spice
from .params import read_params
from .worst import read_limits

SECTION = "tt_mm"
TEMP_C = 27.0
FIGURES = ("ia_ua", "ib_ua", "pair_pct")
ROWS = {"pair": "fpn", "column": "column_fpn"}
CONFIDENCE = 0.95
SIGNOFF_SAMPLES = 40
HEADER = re.compile(r"^\* fpn sample, seed (\d+), design ([0-9a-f]{16}), (extracted|schematic) cells$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")


def seed_range(text):
    """The seeds FIRST to LAST of a range written FIRST-LAST, both counted from 1."""
    match = re.fullmatch(r"\s*(\d+)\s*-\s*(\d+)\s*", str(text))
    if not match:
        raise SizerError(f"seed range {text!r} is not FIRST-LAST, such as 1-300")
    first, last = int(match.group(1)), int(match.group(2))
    if first < 1 or last < first:
        raise SizerError(f"seed range {text!r} must run upwards from 1 or more")
    return range(first, last + 1)


def sample_path(folder, seed):
    return Path(folder) / "samples" / f"seed_{seed:06d}.txt"


def design_digest(bench, params, extracted):
    """A short digest of the testbench, the sizes and the cells, the same on every machine."""
    digest = hashlib.sha256(Path(bench).read_bytes())
    for name, value in sorted(params.items()):
        digest.update(f"{name}={value!r}\n".encode())
    if extracted is not None:
        for netlist in sorted(Path(extracted).glob("*.spice")):
            digest.update(netlist.name.encode() + netlist.read_bytes())
    return digest.hexdigest()[:16]


def figures_of(text, where):
    """The three figures one run printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise SizerError(f"{where}: {name} is not a number ({match.group(2)!r})") from None
        if not math.isfinite(value):
            raise SizerError(f"{where}: {name} = {value!r} is not finite")
        if name in found:
            raise SizerError(f"{where}: {name} is printed twice")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SizerError(f"{where}: no {', '.join(missing)} printed")
    return found


def run(bench, seeds, out, jobs=2, params=None, extracted=None, report=print):
    """Simulate the testbench once for each seed, jobs runs at once, and write one sample file a seed."""
    seeds = list(seeds)
    if jobs < 1:
        raise SizerError(f"jobs = {jobs}: at least one worker is needed")
    if not Path(bench).is_file():
        raise SizerError(f"{bench}: the fpn testbench is missing")
    values = read_params() if params is None else read_params(params)
    if extracted is not None:
        for cell in ("pixel_tile", "conveyor"):
            if not (Path(extracted) / f"{cell}.spice").is_file():
                raise SizerError(f"{Path(extracted) / f'{cell}.spice'}: no extracted netlist of {cell}")
    cells = "extracted" if extracted is not None else "schematic"
    design = design_digest(bench, values, extracted)
    out = Path(out)
    (out / "samples").mkdir(parents=True, exist_ok=True)

    todo = queue.Queue()
    for seed in seeds:
        todo.put(seed)
    done, failed = [], []
    lock = threading.Lock()
    step = max(1, len(seeds) // 20)

    def worker(index):
        folder = out / "work" / f"worker_{index}"
        while True:
            try:
                seed = todo.get_nowait()
            except queue.Empty:
                return
            # a seed's sample of an earlier run never stands in for this one
            sample_path(out, seed).unlink(missing_ok=True)
            try:
                printed = spice.run_deck(bench, folder, SECTION, TEMP_C, params=values, extracted=extracted, seed=seed)
                found = figures_of(printed, f"seed {seed}")
                lines = [f"* fpn sample, seed {seed}, design {design}, {cells} cells"]
                lines += [f"{name} = {found[name]!r}" for name in FIGURES]
                path = sample_path(out, seed)
                path.with_suffix(".part").write_text("\n".join(lines) + "\n")
                path.with_suffix(".part").replace(path)
            except Exception as error:  # any failure of a run, not only the tool's own, fails its seed
                kept = out / "work" / f"failed_seed_{seed}.out"
                if (folder / "ngspice.out").is_file():
                    shutil.copy(folder / "ngspice.out", kept)
                with lock:
                    failed.append(f"seed {seed}: {error} (log {kept})")
                continue
            with lock:
                done.append(seed)
                if len(done) % step == 0 or len(done) == len(seeds):
                    report(f"mc: {len(done)} of {len(seeds)} samples done, seeds {seeds[0]} to {seeds[-1]}, "
                           f"{jobs} workers")

    threads = [threading.Thread(target=worker, args=(index,)) for index in range(min(jobs, len(seeds)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failed:
        raise SizerError(f"{len(failed)} of {len(seeds)} samples failed: " + "; ".join(sorted(failed)))
    return design


def read_sample(path, seed):
    """One sample's figures, with its design and cells, or stop naming the file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SizerError(f"the sample of seed {seed} is missing ({path})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizerError(f"{path}: the sample of seed {seed} is unreadable ({error})") from None
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise SizerError(f"{path}: line 1 is not a sample header ({(lines or [''])[0]!r})")
    if int(header.group(1)) != seed:
        raise SizerError(f"{path}: the header names seed {header.group(1)}, not {seed}")
    for number, line in enumerate(lines[1:], start=2):
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            raise SizerError(f"{path}: line {number} is not one of {', '.join(FIGURES)} ({line!r})")
    found = figures_of("\n".join(lines[1:]), f"{path}")
    if len(lines) != 1 + len(FIGURES):
        raise SizerError(f"{path}: {len(lines) - 1} figure lines, {len(FIGURES)} expected")
    return found, header.group(2), header.group(3)


def read_samples(folder, seeds):
    """Every sample of the seeds as arrays, all of one design and one kind of cells."""
    table = {name: [] for name in ("seed",) + FIGURES}
    designs = set()
    for seed in seeds:
        found, design, cells = read_sample(sample_path(folder, seed), seed)
        designs.add((design, cells))
        table["seed"].append(seed)
        for name in FIGURES:
            table[name].append(found[name])
    if len(designs) > 1:
        raise SizerError(f"{folder}: the samples come from {len(designs)} designs or kinds of cells "
                         f"({', '.join(sorted(f'{d} {c}' for d, c in designs))}); run every shard on one design")
    if not table["seed"]:
        raise SizerError(f"{folder}: no seeds to summarize")
    (design, cells), = designs
    return {name: np.asarray(values) for name, values in table.items()}, design, cells


def sigma_interval(count, level=CONFIDENCE):
    """Factors on a sample sigma that give its confidence interval, from the chi-square law."""
    if count < 2:
        raise SizerError(f"{count} sample: a sigma needs two or more")
    tail = (1.0 - level) / 2.0
    return (math.sqrt((count - 1) / stats.chi2.ppf(1.0 - tail, count - 1)),
            math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1)))


def statistics(table):
    """Sigma of the pair figure and sigma/mean of ia_ua, each with its interval, and the worst samples."""
    seeds = table["seed"]
    pair, current = table["pair_pct"], table["ia_ua"]
    count = len(seeds)
    low, high = sigma_interval(count)
    pair_sigma = float(np.std(pair, ddof=1))
    mean = float(np.mean(current))
    if not mean > 0.0:
        raise SizerError(f"the mean of ia_ua is {mean:g}; a pixel current is positive")
    spread = float(np.std(current, ddof=1)) / mean
    worst_pair = int(np.argmax(np.abs(pair)))
    departure = np.abs(current / mean - 1.0)
    worst_column = int(np.argmax(departure))
    return {
        "samples": count,
        "seeds": [int(seeds[0]), int(seeds[-1])],
        "pair": {"value": pair_sigma, "interval": [pair_sigma * low, pair_sigma * high], "mean": float(np.mean(pair)),
                 "worst_seed": int(seeds[worst_pair]), "worst_value": float(pair[worst_pair])},
        "column": {"value": spread, "interval": [spread * low, spread * high], "mean_ua": mean,
                   "worst_seed": int(seeds[worst_column]), "worst_value": float(current[worst_column]),
                   "worst_departure": float(departure[worst_column])},
    }


def signoff_figures(path):
    """The 40-sample figures of the fpn and column_fpn rows from a signoff sim's values.csv."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            entries = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise SizerError(f"{path}: the sign-off values are missing; run signoff sim on the fpn testbench") from None
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise SizerError(f"{path}: unreadable ({error})") from None
    figures = {}
    for key, row in ROWS.items():
        found = [entry for entry in entries if entry.get("row") == row]
        if len(found) != 1:
            raise SizerError(f"{path}: {len(found)} values of row {row}, one expected")
        where = found[0].get("where") or ""
        if f"of {SIGNOFF_SAMPLES} samples" not in where:
            raise SizerError(f"{path}: row {row} was measured at {where!r}, not over {SIGNOFF_SAMPLES} samples")
        try:
            value = float(found[0]["value"])
        except (TypeError, ValueError):
            raise SizerError(f"{path}: row {row} has no number ({found[0].get('value')!r})") from None
        if not math.isfinite(value):
            raise SizerError(f"{path}: row {row} = {value!r} is not finite")
        figures[key] = value
    return figures


def judged(summary, limits):
    """Each figure and the upper end of its interval against the row's limit."""
    verdicts = {}
    for key, row in ROWS.items():
        if row not in limits or limits[row].greatest is None:
            raise SizerError(f"the specification has no upper limit for row {row}")
        limit = limits[row].greatest
        verdicts[key] = {"limit": limit, "met": summary[key]["value"] <= limit,
                         "interval_met": summary[key]["interval"][1] <= limit}
    return verdicts


def histogram(values, center, marks, label, title, path):
    """A histogram of the samples with its marks drawn as pairs of lines about the center."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    counts, _, _ = axes.hist(values, bins=max(8, int(round(math.sqrt(len(values))))), color="0.6", edgecolor="0.3")
    # leave room above the bars for the legend
    axes.set_ylim(0, max(counts) * 1.7)
    styles = ("--", "-", ":")
    for (name, half_width, color), style in zip(marks, styles):
        for sign in (-1.0, 1.0):
            axes.axvline(center + sign * half_width, color=color, linestyle=style,
                         label=name if sign > 0 else None)
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "generated by pixel-sizer mc summary"})
    pyplot.close(figure)


def histograms(table, summary, pair_path, column_path):
    """The two histograms of a summary's samples, with the sign-off figure and the limit marked."""
    count, cells, sign, verdict = summary["samples"], summary["cells"], summary["signoff"], summary["limits"]
    pair, column = summary["pair"], summary["column"]
    histogram(table["pair_pct"], 0.0,
              [(f"sign-off sigma, {SIGNOFF_SAMPLES} samples ({sign['pair']:.3g} %)", sign["pair"], "tab:blue"),
               (f"limit ({verdict['pair']['limit']:g} %)", verdict["pair"]["limit"], "tab:red"),
               (f"sigma of {count} samples ({pair['value']:.3g} %)", pair["value"], "black")],
              "pair figure (Ia - Ib) / (sqrt(2) mean) (%)",
              f"fpn testbench, {count} samples at tt, {cells} cells", pair_path)
    histogram((table["ia_ua"] / column["mean_ua"] - 1.0) * 100.0, 0.0,
              [(f"sign-off sigma/mean, {SIGNOFF_SAMPLES} samples ({sign['column'] * 100:.3g} %)",
                sign["column"] * 100.0, "tab:blue"),
               (f"limit ({verdict['column']['limit'] * 100:g} %)", verdict["column"]["limit"] * 100.0, "tab:red"),
               (f"sigma/mean of {count} samples ({column['value'] * 100:.3g} %)", column["value"] * 100.0, "black")],
              f"ia_ua / mean - 1 (%), mean {column['mean_ua']:.4g} uA",
              f"fpn testbench, {count} samples at tt, {cells} cells", column_path)


def summarize(folder, seeds, values_csv, limits_path, report=print):
    """Write samples.csv, summary.json, summary.md and the two histograms into the folder."""
    folder = Path(folder)
    seeds = list(seeds)
    table, design, cells = read_samples(folder, seeds)
    summary = statistics(table)
    sign = signoff_figures(values_csv)
    _, limits = read_limits(limits_path)
    verdict = judged(summary, limits)
    summary.update({"design": design, "cells": cells, "signoff": sign, "limits": verdict,
                    "confidence": CONFIDENCE, "signoff_values": str(values_csv)})

    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("seed",) + FIGURES)
        for index, seed in enumerate(table["seed"]):
            writer.writerow([int(seed)] + [repr(float(table[name][index])) for name in FIGURES])
    (folder / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")

    count = summary["samples"]
    pair, column = summary["pair"], summary["column"]
    histograms(table, summary, folder / "fpn_hist.png", folder / "column_fpn_hist.png")

    def row(name, key, scale, unit):
        entry = summary[key]
        low, high = entry["interval"]
        worst = (f"seed {entry['worst_seed']}: {entry['worst_value']:.4g} %" if key == "pair" else
                 f"seed {entry['worst_seed']}: {entry['worst_value']:.5g} uA, {entry['worst_departure'] * 100:.3g} % "
                 "from the mean")
        state = "met" if verdict[key]["met"] else "missed"
        return (f"| {name} | {entry['value'] * scale:.4g}{unit} | {low * scale:.4g} to {high * scale:.4g}{unit} | "
                f"{sign[key] * scale:.4g}{unit} | at most {verdict[key]['limit'] * scale:g}{unit} ({state}) | {worst} |")

    text = [
        "# Monte Carlo of the fpn testbench",
        "",
        f"Generated by `pixel-sizer mc summary` (make mc) from {count} samples, seeds {seeds[0]} to {seeds[-1]}, "
        f"on the {cells} cells of design {design}, at tt 27 C with mismatch (the kit's {SECTION} section). "
        f"The sign-off figures are the {SIGNOFF_SAMPLES}-sample rows of {values_csv}. "
        f"Intervals are {CONFIDENCE * 100:g} % from the chi-square law on the sample sigma; the interval of "
        f"sigma/mean leaves out the mean's own relative spread, sigma/mean/sqrt(N) = "
        f"{column['value'] / math.sqrt(count) * 100:.3g} % of the mean.",
        "",
        f"| Figure | {count} samples | {CONFIDENCE * 100:g} % interval | Sign-off, {SIGNOFF_SAMPLES} samples | Limit | "
        "Worst sample |",
        "|---|---|---|---|---|---|",
        row("fpn: sigma of pair_pct", "pair", 1.0, " %"),
        row("column_fpn: sigma/mean of ia_ua", "column", 100.0, " %"),
        "",
        f"The mean of pair_pct is {pair['mean']:.4g} % and the mean of ia_ua {column['mean_ua']:.5g} uA. "
        "Histograms: fpn_hist.png and column_fpn_hist.png; every sample: samples.csv.",
        "",
    ]
    (folder / "summary.md").write_text("\n".join(text))
    report(f"mc: pair sigma {pair['value']:.4g} % ({pair['interval'][0]:.4g} to {pair['interval'][1]:.4g}), "
           f"column sigma/mean {column['value']:.4g} ({column['interval'][0]:.4g} to {column['interval'][1]:.4g}) "
           f"over {count} samples; wrote {folder / 'summary.md'}")
    return summary
