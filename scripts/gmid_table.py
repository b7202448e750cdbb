#!/usr/bin/env python3
"""gm/ID table of the conveyor's devices"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pixel_sizer import lookup, stages  # noqa: E402
from pixel_sizer.kit import NFET, PFET  # noqa: E402
from pixel_sizer.params import read_layout, read_params  # noqa: E402


def rows(p, table, corner, i_pixel):
    """One row for each device of the conveyor, from the look-up table at its own size and bias; i_pixel is the
    pixel current in A at which MF is taken."""
    vdd, vcol = p["vdd"], p["vcol"]
    ibias = p["cv_ibias"] * 1e-6
    unit = (p["cv_bias_w"], p["cv_bias_l"])
    stage = stages.estimate(p, table, corner)
    i_tail, tail, mirror, first, load = stages.first_stage(
        table, corner, vdd, vcol, ibias, unit, int(p["cv_tail_n"]), (p["cv_pair_w"], p["cv_pair_l"]),
        (p["cv_load_w"], p["cv_load_l"]))
    gate = stage["v_gate_v"]
    i_sink, drive, sink = stages.second_stage(table, corner, vdd, gate, ibias, unit, int(p["cv_sink_n"]),
                                              (p["cv_drive_w"], p["cv_drive_l"]))
    bias_device, bias_vgs = stages.bias_unit(table, corner, ibias, *unit)
    std_device = stages.slice_of(table, corner, PFET, p["cv_std_l"])
    i_leg, i_std = stage["i_leg_a"], stage["i_std_a"]
    std_vsg = stages.diode(std_device, p["cv_std_w"], i_leg)
    mf_device = stages.slice_of(table, corner, PFET, p["cv_mf_l"])
    i_mf = i_pixel + i_std
    mf_vsg = stages.diode(mf_device, p["cv_mf_w"], i_mf)
    tail_unit = i_tail / int(p["cv_tail_n"])
    std_unit = i_std / int(p["cv_std_n"])
    return [
        ("MB, bias diode", NFET, unit, 1, ibias, stages.point(bias_device, unit[0], ibias, bias_vgs)),
        ("MT, tail unit", NFET, unit, int(p["cv_tail_n"]), tail_unit,
         stages.point(bias_device, unit[0], tail_unit, tail)),
        ("MK, sink unit", NFET, unit, int(p["cv_sink_n"]), i_sink / int(p["cv_sink_n"]), dict(sink)),
        ("input pair, each", NFET, (p["cv_pair_w"], p["cv_pair_l"]), 2, i_tail / 2.0, dict(first)),
        ("ML, mirror load, each", PFET, (p["cv_load_w"], p["cv_load_l"]), 2, i_tail / 2.0, dict(load)),
        ("MD, second stage", PFET, (p["cv_drive_w"], p["cv_drive_l"]), 1, i_sink, dict(drive)),
        (f"MF at {i_pixel * 1e6:.3g} uA of pixel current", PFET, (p["cv_mf_w"], p["cv_mf_l"]), 1, i_mf,
         stages.point(mf_device, p["cv_mf_w"], i_mf, mf_vsg)),
        ("MG, leg into the standing diode", NFET, unit, 1, i_leg,
         stages.point(bias_device, unit[0], i_leg, vdd - std_vsg)),
        ("MP, standing diode", PFET, (p["cv_std_w"], p["cv_std_l"]), 1, i_leg,
         stages.point(std_device, p["cv_std_w"], i_leg, std_vsg)),
        ("MS, standing unit", PFET, (p["cv_std_w"], p["cv_std_l"]), int(p["cv_std_n"]), std_unit,
         stages.point(std_device, p["cv_std_w"], std_unit, vdd - vcol)),
    ]


def table_text(p, table, corner, pixel_currents):
    lines = ["| Device | Type | W (um) | L (um) | Units | Id (uA) | gm/ID (S/A) | gm (uS) | gds (nS) | Vgs (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    entries = rows(p, table, corner, pixel_currents[0])
    entries += [row for row in rows(p, table, corner, pixel_currents[1]) if row[0].startswith("MF")]
    for name, kind, (w, l), units, current, point in entries:
        lines.append(f"| {name} | {kind[:4]} | {w:g} | {l:g} | {units} | {current * 1e6:.3f} | "
                     f"{point['gm'] / current:.1f} | {point['gm'] * 1e6:.2f} | {point['gds'] * 1e9:.2f} | "
                     f"{point['vgs']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the gm/ID table of the conveyor's devices in Markdown.")
    parser.add_argument("--params", default=ROOT / "design/params.tcl", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pixel-ua", default=(0.14, 1.0), type=float, nargs=2,
                        help="the two pixel currents at which MF is taken, uA")
    arguments = parser.parse_args(argv)
    p = {**read_layout(ROOT / "design/layout.tcl"), **read_params(arguments.params)}
    table = lookup.load(ROOT / "data/lookup.json")
    print(table_text(p, table, arguments.corner, [value * 1e-6 for value in arguments.pixel_ua]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
