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

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except SizerError as error:
        print(f"pixel-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
