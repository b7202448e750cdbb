"""ngspice runs through spicelib"""
import os
import re
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import SizerError

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizerError("PDK_ROOT is not set, so the kit's sky130.lib.spice cannot be found")
    library = Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise SizerError(f"{library}: the kit library is missing")
    return library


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
    problem = re.search(r"^.*(error|could not|cannot|aborted|singular matrix|timestep too small).*$", log, re.I | re.M)
    if status != 0 or problem or not netlist.with_suffix(".raw").exists():
        detail = problem.group(0).strip() if problem else f"exit status {status}"
        raise SizerError(f"ngspice run {name} failed ({detail}); see {log_path}")
    try:
        raw = RawRead(str(netlist.with_suffix(".raw")), verbose=False)
    except Exception as error:
        raise SizerError(f"ngspice run {name}: unreadable raw file ({error})") from None
    return raw, log
