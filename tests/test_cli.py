"""Command line from the project's root"""
import subprocess
from pathlib import Path

import pytest

from pixel_sizer import SizerError, cli, devices, kit, spice
from pixel_sizer.arguments import ROOT_ENTRIES, project_root
from pixel_sizer.params import read_params

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "design/params.tcl"


def root_copy(folder, *leave_out):
    """A folder that holds the project root's entries but those left out, each empty."""
    for entry in ROOT_ENTRIES:
        if entry in leave_out:
            continue
        path = folder / entry.rstrip("/")
        if entry.endswith("/"):
            path.mkdir(parents=True)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return folder


# find the project's root
def test_root_holds_every_entry(tmp_path):
    assert project_root(ROOT) == ROOT
    assert project_root(root_copy(tmp_path)) == tmp_path


@pytest.mark.parametrize("entry", ROOT_ENTRIES)
def test_root_lacking_one_entry_is_refused(tmp_path, entry):
    print(f"test_cli: a folder without {entry} is not the root")
    with pytest.raises(SizerError, match=rf"{tmp_path} is not the project's root, since it has no {entry}; run "
                                         r"pixel-sizer from the project's root"):
        project_root(root_copy(tmp_path, entry))


def test_root_with_a_folder_for_a_file_is_refused(tmp_path):
    root_copy(tmp_path, "Makefile")
    (tmp_path / "Makefile").mkdir()
    with pytest.raises(SizerError, match="it has no Makefile"):
        project_root(tmp_path)


@pytest.mark.parametrize("where", ["design", "outside"])
@pytest.mark.parametrize("command", [["size"], ["predict"], ["worst"], ["run", "benches/step.spice"]])
def test_command_away_from_the_root_names_the_folder(tmp_path, monkeypatch, capsys, where, command):
    folder = ROOT / "design" if where == "design" else tmp_path
    before = sorted(path.name for path in folder.iterdir())
    monkeypatch.chdir(folder)
    print(f"test_cli: pixel-sizer {' '.join(command)} from {folder}")
    status = cli.main(command)
    error = capsys.readouterr().err
    assert status == 1
    assert f"{folder} is not the project's root" in error, error
    assert sorted(path.name for path in folder.iterdir()) == before


# refuse a file in place of an output folder
@pytest.mark.parametrize("output", ["blocker", "blocker/deeper"])
def test_size_output_through_a_file_is_refused(tmp_path, capsys, output):
    (tmp_path / "blocker").write_text("a file\n")
    before = PARAMS.read_text()
    status = cli.main(["size", "--no-checks", "--output", str(tmp_path / output)])
    error = capsys.readouterr().err
    print(f"test_cli: {error.strip()}")
    assert status == 1
    assert f"{tmp_path / 'blocker'} is a file, not a folder, so nothing was written" in error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocker"]
    assert PARAMS.read_text() == before


def test_output_that_is_a_folder_is_refused(tmp_path, capsys):
    status = cli.main(["predict", "--corners", "tt", "--output", str(tmp_path)])
    assert status == 1
    assert f"{tmp_path} is a folder, and a file must be written there" in capsys.readouterr().err


# refuse a job count below 1 before any work
@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5", ""])
@pytest.mark.parametrize("command", [["size"], ["extract"], ["lookup"], ["mc", "run", "--seeds", "1-2"]])
def test_bad_job_count_is_refused(monkeypatch, capsys, command, jobs):
    monkeypatch.setattr(cli, {"size": "size", "extract": "extract", "lookup": "lookup", "mc": "mc_run"}[command[0]],
                        lambda arguments: pytest.fail("the command started with a bad job count"))
    with pytest.raises(SystemExit) as stop:
        cli.main([*command, "--jobs", jobs])
    assert stop.value.code == 2
    assert f"argument --jobs: {jobs!r} is not a whole number of at least 1" in capsys.readouterr().err


def test_one_job_is_taken(monkeypatch):
    taken = []
    monkeypatch.setattr(cli, "size", lambda arguments: taken.append(arguments.jobs))
    assert cli.main(["size", "--jobs", "1"]) == 0
    assert taken == [1]


# name the right command for a stale device table
def candidate_params(folder):
    path = folder / "params.tcl"
    path.write_text(PARAMS.read_text().replace(f"set m2_l {read_params(PARAMS)['m2_l']:g}\n", "set m2_l 9.5\n"))
    assert read_params(path)["m2_l"] == 9.5
    return path


def test_stale_table_of_a_candidate_names_its_own_extraction(tmp_path, capsys):
    params = candidate_params(tmp_path)
    status = cli.main(["predict", "--corners", "tt", "--params", str(params), "--output", str(tmp_path / "p.csv")])
    error = capsys.readouterr().err
    print(f"test_cli: {error.strip()}")
    assert status == 1
    assert (f"run pixel-sizer extract --params {params} --output {tmp_path / 'devices.json'} and predict with "
            f"--devices {tmp_path / 'devices.json'}") in error
    assert "make devices" not in error
    assert not (tmp_path / "p.csv").exists()


def test_stale_table_given_names_that_table(tmp_path, capsys):
    params = candidate_params(tmp_path)
    table = tmp_path / "tables" / "mine.json"
    table.parent.mkdir()
    table.write_text(devices.TABLE.read_text())
    status = cli.main(["predict", "--corners", "tt", "--params", str(params), "--devices", str(table),
                       "--output", str(tmp_path / "p.csv")])
    assert status == 1
    assert f"run pixel-sizer extract --params {params} --output {table} and" in capsys.readouterr().err


# run a deck by hand at a corner of the specification
def test_corner_takes_its_process_temperature_res_and_cap():
    corner = spice.hand_corner("ff_cold")
    assert (corner.process, corner.temp_c, corner.vdd, corner.res, corner.cap) == ("ff", -20.0, 3.3, "low", "low")
    assert spice.hand_corner("ss_hot", 85).cap == "high"
    assert spice.hand_corner("ff").cap == "nom" and spice.hand_corner("ff").temp_c == 27.0
    assert spice.hand_corner("tt", 85).temp_c == 85.0
    assert spice.hand_corner("TT_MM", -20).process == "TT_MM"


@pytest.mark.parametrize("name, temp, message", [
    ("ff_cold", -19.9, r"--temp -19.9: corner ff_cold is at -20 C; give a section of the kit's library, such as ff"),
    ("ff_cold", 27, "corner ff_cold is at -20 C"),
    ("ff_warm", None, "ff_warm is neither a section of the kit's combined library .* nor a corner of"),
])
def test_corner_refusals(name, temp, message):
    with pytest.raises(SizerError, match=message):
        spice.hand_corner(name, temp)


def test_corner_lines_swap_the_nominal_files():
    library = spice.kit_library()
    nominal = kit.corner_lines(library, "ff")
    low = kit.corner_lines(library, "ff", "low", "low")
    changed = [(old, new) for old, new in zip(nominal, low) if old != new]
    print(f"test_cli: {len(changed)} lines of section ff change at res low and cap low")
    assert len(nominal) == len(low)
    assert [new.rsplit("/", 1)[1] for _, new in changed] == [
        "parameters_res_low.spice", "parameters_cap_low.spice", "res_low__cap_low.spice", "res_low__cap_low__lin.spice"]
    high = kit.corner_lines(spice.kit_library("ngspice"), "ss", "high", "high")
    assert any(line.endswith("r+c/res_high__cap_high.spice") for line in high)


def test_corner_lines_stop_where_the_kit_lacks_a_file(tmp_path):
    folder = tmp_path / "kit"
    (folder / "continuous").mkdir(parents=True)
    for name in ("parameters_res_nom.spice", "parameters_cap_nom.spice", "parameters_res_low.spice"):
        (folder / "continuous" / name).write_text("* parameters\n")
    library = folder / "sky130.lib.spice"
    library.write_text(".lib ff\n.include continuous/parameters_res_nom.spice\n"
                       ".include continuous/parameters_cap_nom.spice\n.endl ff\n")
    with pytest.raises(SizerError, match="parameters_cap_low.spice: the kit has no file for res low and cap low"):
        kit.corner_lines(library, "ff", "low", "low")
    (folder / "continuous" / "parameters_cap_low.spice").write_text("* parameters\n")
    with pytest.raises(SizerError, match="no res_typical__cap_typical line to set res low and cap low on"):
        kit.corner_lines(library, "ff", "low", "low")


def test_step_at_ff_cold_equals_signoff(tmp_path, capsys):
    print("test_cli: the step bench at ff_cold with 1 pF, by pixel-sizer run and by signoff sim")
    assert cli.main(["run", "benches/step.spice", "--section", "ff_cold", "--folder", str(tmp_path / "run")]) == 0
    printed = spice.printed_figures(capsys.readouterr().out)
    done = subprocess.run(["signoff", "sim", "signoff/column.toml", "step", "--corner", "ff_cold", "--schematic",
                           "--at", "ccol=1p", "-j", "1", "--out", str(tmp_path / "signoff")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    (log,) = (tmp_path / "signoff/spec/step").glob("ff_cold*1p/run.log")
    measured = spice.printed_figures(log.read_text())
    hand, signed = printed["overshoot_pct"][0], measured["overshoot_pct"][0]
    print(f"test_cli: overshoot {hand} % by pixel-sizer run, {signed} % by signoff sim")
    assert abs(hand - signed) <= 1e-3


# report from the last sign-off run
def test_make_report_runs_no_signoff():
    done = subprocess.run(["make", "-n", "-o", "build/python.stamp", "report"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    print(f"test_cli: make -n report prints {done.stdout.strip()}")
    assert "signoff" not in done.stdout.replace("build/signoff", "")
    assert "pixel_sizer.cli worst" in done.stdout
