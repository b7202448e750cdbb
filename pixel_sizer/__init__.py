"""Sizing tool for the linear current-mode pixel and its column conveyor"""


class SizerError(Exception):
    """A fault in the tool's input or in one of its ngspice runs."""
