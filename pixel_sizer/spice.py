"""ngspice runs through spicelib"""
import os
import re
import subprocess
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import SizerError
from .corners import LIMITS, Corner, read_corners
from .kit import corner_lines, section_names
from .params import read_params

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_SETS = {"combined": KIT_LIBRARY, "ngspice": "sky130A/libs.tech/ngspice/sky130.lib.spice"}
PROBLEM = re.compile(r"^.*(error|could not|cannot|aborted|singular matrix|timestep too small).*$", re.I | re.M)


def kit_library(models="combined"):
    if models not in MODEL_SETS:
        raise SizerError(f"unknown model set {models}; the kit has {', '.join(MODEL_SETS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizerError("PDK_ROOT is not set, so the kit's sky130.lib.spice cannot be found")
    library = Path(root) / MODEL_SETS[models]
    if not library.is_file():
        raise SizerError(f"{library}: the kit library is missing")
    return library


def hand_corner(name, temp_c=None, models="combined", limits=LIMITS):
    """The corner of a hand run: a section of the kit's library at temp_c (27 C unless given), or a corner of
    the specification with its own process, temperature, supply, res and cap.

    tt is both, and the two mean the same at 27 C.
    """
    sections = section_names(kit_library(models))
    if name.lower() in sections:
        return Corner(name, name, 27.0 if temp_c is None else float(temp_c), None)
    corners = {corner.name: corner for corner in read_corners(limits)}
    if name not in corners:
        raise SizerError(f"{name} is neither a section of the kit's {models} library ({', '.join(sorted(sections))}) "
                         f"nor a corner of {limits} ({', '.join(corners)})")
    corner = corners[name]
    if temp_c is not None and float(temp_c) != corner.temp_c:
        raise SizerError(f"--temp {temp_c:g}: corner {name} is at {corner.temp_c:g} C; give a section of the kit's "
                         f"library, such as {corner.process}, for another temperature")
    return corner


class Simulator(NGspiceSimulator):
    # the kit's models want HSPICE compatibility
    _compatibility_mode = "hsa"


def run(deck, folder, name):
    """Run one deck in its own folder on one thread and return its raw data and log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(deck)

    # ngspice ignores num_threads given with -D, so set it where it starts
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for stale in (netlist.with_suffix(".raw"), netlist.with_suffix(".log")):
        stale.unlink(missing_ok=True)

    try:
        status = Simulator.run(netlist, cwd=folder, exe_log=True)
    except Exception as error:
        raise SizerError(f"ngspice run {name} in {folder}: {error}") from None

    log_path = netlist.with_suffix(".log")
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    problem = PROBLEM.search(log)
    if status != 0 or problem or not netlist.with_suffix(".raw").exists():
        detail = problem.group(0).strip() if problem else f"exit status {status}"
        raise SizerError(f"ngspice run {name} failed ({detail}); see {log_path}")
    try:
        raw = RawRead(str(netlist.with_suffix(".raw")), verbose=False)
    except Exception as error:
        raise SizerError(f"ngspice run {name}: unreadable raw file ({error})") from None
    return raw, log


EXTRACTED = Path("build/extracted")
INNER_NET = re.compile(r"\b(x\w+)\.(x\w+)\.(\w+)\b")


def on_extracted(lines, path, extracted=EXTRACTED):
    """A testbench's top level with its xschem cells swapped for the extracted ones.

    An extracted cell is flat, so an inner net xtile.xr0c0.A becomes xtile.xr0c0_a there.
    """
    if "**.ends" not in lines:
        raise SizerError(f"{path}: no **.ends line, so this is not an xschem testbench with cells to swap")
    top = lines[:lines.index("**.ends")]
    cells = [line.split()[1] for line in lines[lines.index("**.ends"):] if line.lower().startswith(".subckt ")]
    used = [cell for cell in cells if any(line.split() and line.split()[-1] == cell for line in top)]
    if not used:
        raise SizerError(f"{path}: the testbench instantiates none of its cells")
    includes = []
    for cell in used:
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise SizerError(f"{netlist}: no extracted netlist of {cell}; run signoff extract signoff/column.toml {cell}")
        includes.append(f".include {netlist.resolve()}")
    top = [INNER_NET.sub(lambda match: f"{match.group(1)}.{match.group(2)}_{match.group(3).lower()}", line) for line in top]
    return top + includes + [".end"]


def deck_text(deck, section, temp_c, params, models="combined", extracted=None, seed=None, res="nom", cap="nom"):
    """A project deck with the kit at one section and res and cap corner, the temperature, the seed and every
    size as .param lines."""
    path = Path(deck)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizerError(f"{path}: cannot read the deck ({error.strerror})") from None
    if extracted is not None:
        lines = on_extracted(lines, path, extracted)
    if not lines or not lines[0].startswith("*"):
        raise SizerError(f"{path}: a deck starts with a title line beginning with *")
    header = [lines[0], *corner_lines(kit_library(models), section, res, cap), f".temp {temp_c:g}"]
    if seed is not None:
        header.append(f".options seed={int(seed)}")
    header += [f".param {name}={value!r}" for name, value in sorted(params.items())]

    # resolve includes and compiled models from the current folder
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", "pre_osdi") and not Path(words[1]).is_absolute():
            line = f"{words[0]} {Path(words[1]).resolve()}"
        body.append(line)
    return "\n".join(header + body) + "\n"


def run_deck(deck, folder, section="tt", temp_c=27.0, params=None, models="combined", extracted=None, seed=None,
             res="nom", cap="nom"):
    """Run a project deck on one thread in its own folder and return what ngspice printed."""
    values = read_params() if params is None else params
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck_text(deck, section, temp_c, values, models, extracted, seed, res, cap))

    # Take ngspice's HSPICE mode, as signoff and the kit's models do; without it the step bench at ff_cold
    # read 7.077 % of overshoot against signoff's 7.063 %.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SizerError("ngspice is not on the PATH") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    problem = PROBLEM.search(result.stdout + result.stderr)
    if result.returncode != 0 or problem:
        detail = problem.group(0).strip() if problem else f"exit status {result.returncode}"
        raise SizerError(f"ngspice run of {deck} failed ({detail}); see {folder / 'ngspice.out'}")
    return result.stdout


def printed_figures(text):
    """Every figure printed as name = value, in the order printed."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures
