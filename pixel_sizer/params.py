"""Parameter file reader"""
import hashlib
import os
import re
import subprocess
import sys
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


# design digest in a deck and in a prediction table
DIGEST_PARAM = "design_digest"
DIGEST_NOTE = "design digest"
DIGEST_LINE = re.compile(rf"^\.param\s+{DIGEST_PARAM}\s*=\s*(\d+)\s*$", re.M)


def design_digest(path=PARAMS):
    """The first 12 hex digits of the SHA-256 of every figure the parameter file sets, one 'name value' line each."""
    figures = read_params(path)
    text = "".join(f"{name} {figures[name]!r}\n" for name in sorted(figures))
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def digest_line(digest):
    """The .param line that carries a design digest into a testbench deck.

    SPICE reads a .param value as a number, so the line holds the digest's 48 bits in decimal.
    """
    return f".param {DIGEST_PARAM}={int(digest, 16)}"


def deck_digests(text):
    """The design digests that a deck's .param lines carry, in hex."""
    return [f"{int(value):012x}" for value in DIGEST_LINE.findall(text)]


def main(argv):
    """Print the digest line of a parameter file, for scripts/netlist.sh."""
    if len(argv) != 1:
        print("usage: python3 -m pixel_sizer.params PARAMS.tcl", file=sys.stderr)
        return 2
    try:
        print(digest_line(design_digest(argv[0])))
    except SizerError as error:
        print(f"pixel_sizer.params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
