"""Command line of pixel-sizer"""
import argparse
import sys
from pathlib import Path

from . import SizerError
from .corners import ROOT


def extract(arguments):
    from . import devices

    devices.extract(
        corners=arguments.corners,
        output=Path(arguments.output),
        work=Path(arguments.work),
        params=Path(arguments.params),
        jobs=arguments.jobs,
    )


def predict(arguments):
    from . import devices, predict as prediction, sizing
    from .params import read_params
    from .targets import read_targets

    params = read_params(arguments.params, required=prediction.PARAMS_NEEDED)
    table = devices.load(Path(arguments.devices))
    if arguments.targets:
        targets = read_targets(Path(arguments.targets))
        length = sizing.m2_length_for(params, table, targets)
        print(f"pixel-sizer: the targets need M2 = {params['m2_w']} x {length:.2f} um at tt")
        params = dict(params, vref=targets["vcol_v"], vreset=targets["vreset_v"])
    rows = prediction.predict(params, table, arguments.corners)
    prediction.write_csv(rows, Path(arguments.output))
    for row in rows:
        print(f"pixel-sizer: {row['corner']}: I_fs {row['i_fs_ua']:.3f} uA, G_pix {row['gpix_ua_v']:.3f} uA/V, "
              f"Cpix {row['cpix_ff']:.1f} fF, range {row['range_v']:.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pixel-sizer", description="Size the linear current-mode pixel and its column conveyor.")
    commands = parser.add_subparsers(dest="command", required=True)

    # device extraction
    command = commands.add_parser("extract", help="extract the device table from the kit's models")
    command.add_argument("--corners", default="all", help="comma-separated corner names of the specification, or all")
    command.add_argument("--output", default=str(ROOT / "data" / "devices.json"))
    command.add_argument("--work", default=str(ROOT / "build" / "devices"), help="run folders, one for each ngspice run")
    command.add_argument("--params", default=str(ROOT / "design" / "params.tcl"))
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, each on one thread")
    command.set_defaults(action=extract)

    # predictions on the parameter file
    command = commands.add_parser("predict", help="predict every figure at each corner from the parameter file")
    command.add_argument("--corners", default="all")
    command.add_argument("--params", default=str(ROOT / "design" / "params.tcl"))
    command.add_argument("--devices", default=str(ROOT / "data" / "devices.json"))
    command.add_argument("--targets", help="a targets file; its bias replaces the parameter file's")
    command.add_argument("--output", default=str(ROOT / "design" / "predicted.csv"))
    command.set_defaults(action=predict)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except SizerError as error:
        print(f"pixel-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
