"""Argument and path checks"""
import argparse
import math
import tomllib
from pathlib import Path

import numpy as np

from . import SizerError


def checked(name, value, positive=False, nonnegative=False):
    """Return value as a float or an array, or stop on NaN, infinity or a bad sign."""
    if isinstance(value, (float, int)) and not isinstance(value, bool):
        # take the common scalar case without numpy, which the sizer's searches call often
        if not math.isfinite(value):
            raise SizerError(f"{name} = {value!r} is not a finite number")
        if positive and not value > 0.0:
            raise SizerError(f"{name} = {value!r} must be positive")
        if nonnegative and not value >= 0.0:
            raise SizerError(f"{name} = {value!r} must not be negative")
        return float(value)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise SizerError(f"{name} = {value!r} is not a number") from None
    if not np.all(np.isfinite(array)):
        raise SizerError(f"{name} = {value!r} is not a finite number")
    if positive and not np.all(array > 0.0):
        raise SizerError(f"{name} = {value!r} must be positive")
    if nonnegative and not np.all(array >= 0.0):
        raise SizerError(f"{name} = {value!r} must not be negative")
    return float(array) if array.ndim == 0 else array


def plain(value):
    return float(value) if np.ndim(value) == 0 else np.asarray(value, dtype=float)


# what the project's root holds
ROOT_ENTRIES = ("Makefile", "pixel_sizer/", "design/", "signoff/column.toml")


def project_root(folder=None):
    """The working directory, or stop when it is not the project's root."""
    folder = Path.cwd() if folder is None else Path(folder)
    lacking = [entry for entry in ROOT_ENTRIES
               if not ((folder / entry).is_dir() if entry.endswith("/") else (folder / entry).is_file())]
    if lacking:
        raise SizerError(f"{folder} is not the project's root, since it has no {' and no '.join(lacking)}; run "
                         "pixel-sizer from the project's root, the folder that holds the Makefile, pixel_sizer/, "
                         "design/ and signoff/column.toml")
    return folder


def output_folder(path):
    """Create the folder of an output file, or stop before any work when a file stands where a folder must be."""
    path = Path(path)
    folder = path.parent
    for part in (folder, *folder.parents):
        if part.exists() and not part.is_dir():
            raise SizerError(f"{path}: {part} is a file, not a folder, so nothing was written")
    if path.is_dir():
        raise SizerError(f"{path} is a folder, and a file must be written there, so nothing was written")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SizerError(f"{path}: the folder {folder} cannot be created ({error.strerror})") from None


def job_count(text):
    """A --jobs value: a whole number of at least 1."""
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return count


def read_toml(path, what):
    """Read a TOML file, or stop naming the file when it is missing or garbled."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizerError(f"{path}: the {what} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: unreadable ({error})") from None
