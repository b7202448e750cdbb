"""Sizes from targets"""
from scipy.optimize import brentq

from . import SizerError, devices
from .devices import PFET
from .predict import full_scale_current


def m2_length_for(params, table, targets, corner="tt"):
    """M2 length that gives the full-scale target at the target Vcol, with M2's width kept."""
    p = dict(params, vcol=targets["vcol"], vreset=targets["vreset"])
    pfet = devices.device(table, corner, PFET)
    limits = table["devices"][PFET]
    target = targets["fullscale_current_ua"] * 1e-6

    def excess(length):
        return float(full_scale_current(dict(p, m2_l=length), pfet, 0.0)[0]) - target

    # bracket the length by the model's bins
    shortest, longest = excess(limits["l_min_um"]), excess(limits["l_max_um"])
    if shortest < 0.0 or longest > 0.0:
        reached = "below" if shortest < 0.0 else "above"
        raise SizerError(
            f"target fullscale_current_ua = {targets['fullscale_current_ua']} at vcol = {targets['vcol']} needs "
            f"an M2 length {reached} the model's {limits['l_min_um']} to {limits['l_max_um']} um"
        )
    return brentq(excess, limits["l_min_um"], limits["l_max_um"], xtol=1e-6)
