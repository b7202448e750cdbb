"""Sizes from targets"""
from . import SizerError, devices
from .devices import PFET
from .predict import full_scale_current


def m2_length_for(params, table, targets, corner="tt"):
    """M2 length that gives the full-scale target at Vcol, with M2's width kept."""
    p = dict(params, vref=targets["vcol_v"], vreset=targets["vreset_v"])
    pfet = devices.device(table, corner, PFET)
    current = float(full_scale_current(p, pfet, 0.0)[0])
    if not current > 0.0:
        raise SizerError(f"the full-scale current at {corner} is {current:.3g} A, so no M2 length reaches the target")

    # the triode current scales as W/L, so the length scales with the current ratio
    length = p["m2_l"] * current / (targets["fullscale_current_ua"] * 1e-6)
    limits = table["devices"][PFET]
    if not limits["l_min_um"] <= length <= limits["l_max_um"]:
        raise SizerError(
            f"target fullscale_current_ua = {targets['fullscale_current_ua']} at vcol_v = {targets['vcol_v']} needs "
            f"an M2 length of {length:.2f} um, outside the model's {limits['l_min_um']} to {limits['l_max_um']} um"
        )
    return length
