"""Transfer sweep reduction"""
import os
import sys
from pathlib import Path

import numpy as np

from . import SizerError

SWEEP_FILE = "transfer.txt"
LEAST_POINTS = 21
ZERO_TOLERANCE_V = 1e-3


def read_sweep(path):
    """Vpix and the pixel current from the testbench's wrdata file, Vpix falling from the reset level to 0 V."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizerError(f"{path}: cannot read the transfer sweep ({error.strerror})") from None
    if not lines:
        raise SizerError(f"{path}: the transfer sweep is empty")

    # find the two columns by name
    names = lines[0].split()
    if "vpix" not in names or "ipix" not in names:
        raise SizerError(f"{path}: line 1 names no vpix and ipix columns ({lines[0].strip()!r})")
    columns = (names.index("vpix"), names.index("ipix"))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SizerError(f"{path}: line {number} is not numbers ({line.strip()!r})") from None
        if len(values) != len(names) or not all(np.isfinite(values)):
            raise SizerError(f"{path}: line {number} has {len(values)} values or a non-finite one, "
                             f"{len(names)} finite values expected")
        rows.append([values[column] for column in columns])

    if len(rows) < LEAST_POINTS:
        raise SizerError(f"{path}: {len(rows)} points, at least {LEAST_POINTS} expected")
    vpix, ipix = np.asarray(rows, dtype=float).T
    if not np.all(np.diff(vpix) < 0.0):
        raise SizerError(f"{path}: vpix does not fall strictly from the reset level to 0 V")
    if abs(vpix[-1]) > ZERO_TOLERANCE_V:
        raise SizerError(f"{path}: the sweep ends at {vpix[-1]:.4g} V, not at 0 V")
    return vpix, ipix


def reduce(vpix, ipix):
    """Linearity over the upper half of the sweep, full-scale current and G_pix, in %, uA and uA/V."""
    vpix = np.asarray(vpix, dtype=float)
    ipix = np.asarray(ipix, dtype=float)
    i_fs = float(ipix[np.argmin(np.abs(vpix))])
    if i_fs <= 0.0:
        raise SizerError(f"the pixel current at 0 V is {i_fs:.4g} A; a positive full-scale current is expected")

    # fit a line from the reset level down to half of it
    reset_level = float(vpix.max())
    window = vpix >= reset_level / 2.0 - 1e-9
    if np.count_nonzero(window) < LEAST_POINTS // 2:
        raise SizerError(f"only {np.count_nonzero(window)} points lie in the linearity window")
    slope, offset = np.polyfit(vpix[window], ipix[window], 1)
    deviation = np.max(np.abs(ipix[window] - (slope * vpix[window] + offset)))
    return {
        "linearity_pct": float(deviation / i_fs * 100.0),
        "i_fs_ua": i_fs * 1e6,
        "gpix_ua_per_v": float(slope) * 1e6,
    }


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / SWEEP_FILE
    else:
        print("transfer: give the sweep file, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        figures = reduce(*read_sweep(path))
    except SizerError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
