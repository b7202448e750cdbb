"""Parameter file reader"""
import os
import subprocess
from pathlib import Path

from . import SizerError

PARAMS = Path("design/params.tcl")
LAYOUT = Path("design/layout.tcl")

SCRIPT = """
if {[catch {source $env(PARAMS_FILE)} tcl_message]} {
    puts stderr $tcl_message
    exit 1
}
foreach name [lsort [info globals]] {
    if {[string match tcl* $name] || $name in {env argv argv0 argc auto_path errorCode errorInfo}} continue
    if {[array exists $name]} continue
    puts "$name [set $name]"
}
"""


def source_figures(path, kind, required=()):
    """Source a Tcl file of figures in tclsh and return its numeric variables."""
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"{path}: the {kind} is missing")
    environment = dict(os.environ, PARAMS_FILE=str(path))
    result = subprocess.run(["tclsh"], input=SCRIPT, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise SizerError(f"{path}: {result.stderr.strip() or 'tclsh failed'}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" ")
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in required if name not in figures]
    if missing:
        raise SizerError(f"{path}: no value for {', '.join(missing)}")
    return figures


def read_params(path=PARAMS, required=()):
    """Source the parameter file in tclsh and return its numeric variables."""
    return source_figures(path, "parameter file", required)


def read_layout(path=LAYOUT, required=()):
    """Source design/layout.tcl in tclsh and return its numeric figures."""
    return source_figures(path, "layout file", required)
