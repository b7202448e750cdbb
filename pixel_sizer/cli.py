"""Command line of pixel-sizer"""
import argparse
import sys
from pathlib import Path

from . import SizerError
from .arguments import job_count, project_root


def extract(arguments):
    from . import devices

    devices.extract(
        corners=arguments.corners,
        output=Path(arguments.output),
        work=Path(arguments.work),
        params=Path(arguments.params),
        jobs=arguments.jobs,
    )
    print(f"pixel-sizer: wrote {arguments.output}")


def lookup(arguments):
    from . import lookup as table

    table.extract(corners=arguments.corners, output=Path(arguments.output), work=Path(arguments.work),
                  jobs=arguments.jobs, report=lambda line: print(f"pixel-sizer: {line}", flush=True))
    print(f"pixel-sizer: wrote {arguments.output}")


def predict(arguments):
    from . import devices, predict as prediction
    from .arguments import output_folder
    from .params import read_params

    output = Path(arguments.output)
    output_folder(output)
    params = read_params(arguments.params, required=prediction.PARAMS_NEEDED)
    table = devices.load(Path(arguments.devices))
    rows = prediction.predict(params, table, arguments.corners, params_path=arguments.params,
                              devices_path=arguments.devices)
    prediction.write_csv(rows, output, params_path=arguments.params)
    for row in rows:
        print(f"pixel-sizer: {row['corner']}: I_fs {row['i_fs_ua']:.3f} uA, G_pix {row['gpix_ua_v']:.3f} uA/V, "
              f"Cpix {row['cpix_ff']:.1f} fF, range {row['range_v']:.4f} V, FPN {row['fpn_pct']:.3f} %")
    print(f"pixel-sizer: wrote {output}")


def size(arguments):
    from . import lookup, loop, paramfile, sizing
    from .arguments import output_folder
    from .params import read_layout
    from .targets import read_targets

    if not arguments.window:
        output_folder(Path(arguments.output) / paramfile.NAME)
    targets = read_targets(Path(arguments.targets))
    table = lookup.load(Path(arguments.lookup))
    layout = read_layout(Path(arguments.layout))
    sizer = sizing.Sizer(targets, table, layout, Path(arguments.limits))

    # print the full-scale window and stop
    if arguments.window:
        found = sizing.window(sizer)
        print(f"pixel-sizer: full-scale window at vcol = {targets['vcol']} V: {found.least_ua:.3f} to "
              f"{found.greatest_ua:.3f} uA at tt")
        print(f"pixel-sizer: low edge: {found.low_reason}")
        print(f"pixel-sizer: high edge: {found.high_reason}")
        return

    inputs = (arguments.targets, arguments.lookup, arguments.layout, arguments.limits)
    text = loop.size(targets, table, layout, Path(arguments.limits), inputs, jobs=arguments.jobs,
                     checks=not arguments.no_checks, report=lambda line: print(line, flush=True))
    path, changed = paramfile.write(text, Path(arguments.output))
    print(f"pixel-sizer: {'wrote' if changed else 'kept, unchanged,'} {path}")


def run(arguments):
    from . import spice
    from .params import read_params

    corner = spice.hand_corner(arguments.section, arguments.temp, arguments.models)
    params = read_params()
    if corner.vdd is not None:
        params["vdd"] = corner.vdd
    name = Path(arguments.deck).stem
    cells = "extracted" if arguments.extracted else "schematic"
    folder = Path(arguments.folder or f"build/run/{name}_{cells}_{arguments.models}_{corner.name}_{corner.temp_c:g}")
    extracted = spice.EXTRACTED if arguments.extracted else None
    print(spice.run_deck(arguments.deck, folder, corner.process, corner.temp_c, params, models=arguments.models,
                         extracted=extracted, res=corner.res, cap=corner.cap), end="")
    where = (f"section {corner.name}" if corner.vdd is None else
             f"corner {corner.name} (section {corner.process}, res {corner.res}, cap {corner.cap})")
    print(f"pixel-sizer: ran {arguments.deck} on the {cells} cells with the {arguments.models} model set at "
          f"{where}, {corner.temp_c:g} C in {folder}")


def mc_run(arguments):
    from . import mc

    seeds = mc.seed_range(arguments.seeds)
    extracted = Path(arguments.extracted) if arguments.extracted else None
    design = mc.run(Path(arguments.bench), seeds, Path(arguments.out), jobs=arguments.jobs, params=Path(arguments.params),
                    extracted=extracted, report=lambda line: print(f"pixel-sizer: {line}", flush=True))
    print(f"pixel-sizer: wrote {len(seeds)} samples of design {design} in {Path(arguments.out) / 'samples'}")


def mc_summary(arguments):
    from . import mc

    mc.summarize(Path(arguments.out), mc.seed_range(arguments.seeds), Path(arguments.signoff), Path(arguments.limits),
                 report=lambda line: print(f"pixel-sizer: {line}", flush=True))


def veriloga(arguments):
    from . import devices, veriloga as model
    from .params import read_params

    table = devices.load(Path(arguments.devices))
    path = model.write(read_params(arguments.params), table, Path(arguments.output), arguments.corner)
    print(f"pixel-sizer: wrote {path}")


def datasheet(arguments):
    import datetime
    import subprocess

    from . import datasheet as sheet

    source = arguments.source
    if source is None:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
        if done.returncode != 0 or not done.stdout.strip():
            raise SizerError("git names no commit here; give --source")
        source = f"commit {done.stdout.strip()}"

    def made(path):
        if not Path(path).is_file():
            raise SizerError(f"{path} is missing")
        stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
        return stamp.strftime("%Y-%m-%d")

    signoff, mc_folder = Path(arguments.signoff), Path(arguments.mc)
    run = {"signoff": f"the signoff run of {source} on {made(signoff / 'report.json')} ({signoff})",
           "mc": f"make mc of {source} on {made(mc_folder / 'summary.json')} ({mc_folder})"}
    sheet.build(signoff, mc_folder, output=Path(arguments.output), plots=Path(arguments.plots), run=run,
                command="make datasheet")
    print(f"pixel-sizer: wrote {arguments.output} and its plots in {arguments.plots}")


def worst(arguments):
    from . import worst as reporter

    text = reporter.report(Path(arguments.values), Path(arguments.predicted), Path(arguments.limits))
    if arguments.output:
        reporter.write_report(text, Path(arguments.output), arguments.values)
    print(text, end="")
    if arguments.output:
        print(f"pixel-sizer: wrote {arguments.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pixel-sizer", description="Size the linear current-mode pixel and its column conveyor.")
    commands = parser.add_subparsers(dest="command", required=True)

    # device extraction
    command = commands.add_parser("extract", help="extract the device table from the kit's models")
    command.add_argument("--corners", default="all", help="comma-separated corner names of the specification, or all")
    command.add_argument("--output", default="data/devices.json")
    command.add_argument("--work", default="build/devices", help="run folders, one for each ngspice run")
    command.add_argument("--params", default="design/params.tcl")
    command.add_argument("--jobs", type=job_count, default=2, help="ngspice runs at once, each on one thread")
    command.set_defaults(action=extract)

    # size-independent look-up table
    command = commands.add_parser("lookup", help="extract the size-independent look-up table that the sizer interpolates")
    command.add_argument("--corners", default="all", help="comma-separated corner names of the specification, or all")
    command.add_argument("--output", default="data/lookup.json")
    command.add_argument("--work", default="build/lookup", help="run folders, one for each ngspice run")
    command.add_argument("--jobs", type=job_count, default=2, help="ngspice runs at once, each on one thread")
    command.set_defaults(action=lookup)

    # predictions on the parameter file
    command = commands.add_parser("predict", help="predict every figure at each corner from the parameter file")
    command.add_argument("--corners", default="all")
    command.add_argument("--params", default="design/params.tcl")
    command.add_argument("--devices", default="data/devices.json")
    command.add_argument("--output", default="design/predicted.csv")
    command.set_defaults(action=predict)

    # sizes from the targets
    command = commands.add_parser("size", help="size the pixel from the targets and write the parameter file")
    command.add_argument("--targets", default="design/targets.toml")
    command.add_argument("--lookup", default="data/lookup.json")
    command.add_argument("--layout", default="design/layout.tcl", help="the layout's rule and wiring figures")
    command.add_argument("--limits", default="signoff/column.limits.toml")
    command.add_argument("--output", default="design", help="folder of the parameter file params.tcl")
    command.add_argument("--no-checks", action="store_true",
                         help="write the sizes of steps 1 to 8 without step 9's ngspice checks of the candidate")
    command.add_argument("--jobs", type=job_count, default=4, help="step 9's ngspice runs at once, each on one thread")
    command.add_argument("--window", action="store_true",
                         help="print the full-scale targets that fit at the targets' vcol, and write nothing")
    command.set_defaults(action=size)

    # one deck by hand
    command = commands.add_parser("run", help="run a deck of the project with the kit, a corner and the parameter file")
    command.add_argument("deck")
    command.add_argument("--section", default="tt",
                         help="section of the kit's sky130.lib.spice, such as tt or tt_mm, or a corner of the "
                         "specification, such as ff_cold, with its temperature, supply, res and cap")
    command.add_argument("--temp", type=float, help="temperature in C for a kit section, 27 unless given")
    command.add_argument("--models", choices=("combined", "ngspice"), default="combined",
                         help="the kit's model set; the project signs off on combined and runs ngspice only as a crossing")
    command.add_argument("--extracted", action="store_true",
                         help="swap an xschem testbench's cells for build/extracted/CELL.spice from signoff extract")
    command.add_argument("--folder", help="run folder, build/run/DECK_CELLS_MODELS_SECTION_TEMP unless given")
    command.set_defaults(action=run)

    # Monte Carlo of the fpn testbench, by shards of seeds
    command = commands.add_parser("mc", help="Monte Carlo of the fpn testbench over fixed seeds")
    steps = command.add_subparsers(dest="step", required=True)
    step = steps.add_parser("run", help="simulate one shard of seeds, one sample file a seed")
    step.add_argument("--bench", default="benches/fpn.spice")
    step.add_argument("--params", default="design/params.tcl")
    step.add_argument("--extracted", help="folder of the extracted pixel_tile.spice and conveyor.spice; "
                      "the testbench's schematic cells unless given")
    step.add_argument("--seeds", required=True, help="FIRST-LAST, such as 1-300")
    step.add_argument("--jobs", type=job_count, default=2, help="workers, each running one ngspice run on one thread")
    step.add_argument("--out", default="build/mc", help="folder of samples/ and of the workers' run folders")
    step.set_defaults(action=mc_run)
    step = steps.add_parser("summary", help="table, summary and histograms of the samples of a seed range")
    step.add_argument("--seeds", required=True, help="FIRST-LAST, such as 1-300")
    step.add_argument("--out", default="build/mc", help="folder that holds samples/ and takes the outputs")
    step.add_argument("--signoff", default="build/mc/signoff/spec/values.csv",
                      help="values.csv of a signoff sim of the fpn testbench, for the 40-sample figures")
    step.add_argument("--limits", default="signoff/column.limits.toml")
    step.set_defaults(action=mc_summary)

    # parameters of the Verilog-A column model
    command = commands.add_parser("veriloga", help="write the Verilog-A column model's parameters from the device table")
    command.add_argument("--params", default="design/params.tcl")
    command.add_argument("--devices", default="data/devices.json")
    command.add_argument("--corner", default="tt")
    command.add_argument("--output", default="veriloga/column_tt.spice")
    command.set_defaults(action=veriloga)

    # datasheet from the measured results
    command = commands.add_parser("datasheet", help="write doc/datasheet.md and its plots from the measured results")
    command.add_argument("--signoff", default="build/signoff/column", help="folder of a signoff run")
    command.add_argument("--mc", default="build/mc", help="folder of a make mc run")
    command.add_argument("--source", help="what the runs were made on, such as 'commit 1234abc'; the commit that "
                         "git describe names unless given")
    command.add_argument("--output", default="doc/datasheet.md")
    command.add_argument("--plots", default="doc/datasheet")
    command.set_defaults(action=datasheet)

    # worst point of each row against its prediction
    command = commands.add_parser("worst", help="report each measured row's worst point beside its prediction")
    command.add_argument("--values", default="build/signoff/column/spec/values.csv", help="signoff's measured values")
    command.add_argument("--predicted", default="design/predicted.csv")
    command.add_argument("--limits", default="signoff/column.limits.toml")
    command.add_argument("--output", help="also write the report to this file, creating its folder")
    command.set_defaults(action=worst)

    arguments = parser.parse_args(argv)
    try:
        # every default path is relative to the project's root
        project_root()
        arguments.action(arguments)
    except SizerError as error:
        print(f"pixel-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
