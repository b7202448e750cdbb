"""Argument and path checks"""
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


def output_folder(path):
    """Stop before any work when the folder of an output file does not exist."""
    folder = Path(path).parent
    if not folder.is_dir():
        raise SizerError(f"{path}: the folder {folder} does not exist, so nothing was written")


def read_toml(path, what):
    """Read a TOML file, or stop naming the file when it is missing or garbled."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizerError(f"{path}: the {what} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: unreadable ({error})") from None
