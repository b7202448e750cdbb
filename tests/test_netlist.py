# Netlist freshness
import difflib
import os
import pathlib
import re
import subprocess

import pytest

from pixel_sizer.params import read_params

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist.sh"


def committed_netlist(schematic):
    name = schematic.stem
    if name.startswith("tb_"):
        return ROOT / "benches" / f"{name[3:]}.spice"
    return ROOT / "netlist" / f"{name}.spice"


SCHEMATICS = sorted((ROOT / "xschem").glob("*.sch"))


def netlist(schematic, output, home, params=None):
    # run with an empty HOME, as on a fresh machine
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    extra = [] if params is None else [str(params)]
    return subprocess.run(["sh", str(SCRIPT), str(schematic), str(output), *extra], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_netlist_is_fresh(schematic, tmp_path, capsys):
    committed = committed_netlist(schematic)
    with capsys.disabled():
        print(f"\nnetlisting {schematic.relative_to(ROOT)}, against {committed.relative_to(ROOT)}", flush=True)
    assert committed.exists(), f"{committed.relative_to(ROOT)} is missing; run make netlist"

    fresh = tmp_path / committed.name
    done = netlist(schematic.relative_to(ROOT), fresh, tmp_path / "home")
    assert done.returncode == 0, done.stderr
    old, new = committed.read_text(), fresh.read_text()
    if old != new:
        diff = "".join(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                            str(committed.relative_to(ROOT)), "regenerated", n=1))
        pytest.fail(f"{committed.relative_to(ROOT)} differs from its schematic; run make netlist\n{diff[:4000]}")
    with capsys.disabled():
        print(f"  {committed.relative_to(ROOT)} matches", flush=True)


def test_missing_schematic_fails(tmp_path, capsys):
    with capsys.disabled():
        print("\nnetlisting a schematic that does not exist", flush=True)
    output = tmp_path / "missing.spice"
    done = netlist(tmp_path / "missing.sch", output, tmp_path / "home")
    assert done.returncode != 0
    assert not output.exists()


UNITS = (("MT", "cv_tail_n", ("TAIL", "IBIAS")), ("MK", "cv_sink_n", ("GATE", "IBIAS")),
         ("MS", "cv_std_n", ("X", "PBIAS")), ("C", "cv_cc_n", ("GATE", "OUT1")))


def unit_problems(text, params):
    """Repeated units of the conveyor's netlist whose count or nodes differ from the parameter file."""
    units = {}
    for line in text.splitlines():
        match = re.match(r"^X(MT|MK|MS|C)(\d+) (\S+) (\S+)", line)
        if match:
            units.setdefault(match.group(1), []).append((match.group(3), match.group(4)))
    problems = []
    for prefix, name, nodes in UNITS:
        found = units.get(prefix, [])
        if len(found) != params[name]:
            problems.append(f"{len(found)} {prefix} units against {name} = {params[name]:g}")
        if any(pair != nodes for pair in found):
            problems.append(f"a {prefix} unit is not on {nodes[0]} and {nodes[1]}")
    return problems


TAIL = "XMT{} TAIL IBIAS GND GND nfet\n"
OTHERS = "XMK1 GATE IBIAS GND GND nfet\nXMS1 X PBIAS VDD VDD pfet\nXC1 GATE OUT1 mim\n"


@pytest.mark.parametrize("text, expected", [
    (TAIL.format(2) + TAIL.format(1) + OTHERS, []),
    (TAIL.format(1) + OTHERS, ["1 MT units against cv_tail_n = 2"]),
    (TAIL.format(3) + TAIL.format(2) + TAIL.format(1) + OTHERS, ["3 MT units against cv_tail_n = 2"]),
    (TAIL.format(2) + TAIL.format(1).replace("TAIL", "MIR") + OTHERS, ["a MT unit is not on TAIL and IBIAS"]),
])
def test_unit_check_on_small_netlists(text, expected):
    params = {"cv_tail_n": 2, "cv_sink_n": 1, "cv_std_n": 1, "cv_cc_n": 1}
    assert unit_problems(text, params) == expected
    print(f"unit check: {expected or 'no problem'}")


def test_conveyor_unit_counts_match_params():
    # each unit is its own instance, dropped by spice_ignore above its count
    params = read_params(ROOT / "design/params.tcl")
    problems = unit_problems((ROOT / "netlist/conveyor.spice").read_text(), params)
    print(f"netlist/conveyor.spice: units against design/params.tcl: {problems or 'all match'}")
    assert not problems, "; ".join(problems)


def params_with(folder, name, value):
    lines = (ROOT / "design/params.tcl").read_text().splitlines()
    changed = [f"set {name} {value}" if line.startswith(f"set {name} ") else line for line in lines]
    assert changed != lines, f"design/params.tcl has no line for {name}, or holds {name} = {value} already"
    path = folder / "params.tcl"
    path.write_text("\n".join(changed) + "\n")
    return path


@pytest.mark.parametrize("name, value", [("cv_cc_n", 1), ("cv_tail_n", 8), ("cv_std_n", 1)])
def test_candidate_parameter_file(tmp_path, capsys, name, value):
    params = params_with(tmp_path, name, value)
    output = tmp_path / "conveyor.spice"
    with capsys.disabled():
        print(f"\nnetlisting xschem/conveyor.sch from a parameter file with {name} = {value}", flush=True)
    done = netlist("xschem/conveyor.sch", output, tmp_path / "home", params)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert text.splitlines()[0].endswith(f"from xschem/conveyor.sch and {params}")
    problems = unit_problems(text, read_params(params))
    print(f"units against the candidate: {problems or 'all match'}")
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("name, value, message", [
    ("cv_cc_n", 7, "cv_cc_n = 7 is not a count from 1 to the 6 units"),
    ("cv_sink_n", 9, "cv_sink_n = 9 is not a count from 1 to the 8 units"),
    ("cv_tail_n", 0, "cv_tail_n = 0 is not a count from 1"),
    ("cv_std_n", 2.5, "cv_std_n = 2.5 is not a count"),
])
def test_count_the_schematic_cannot_hold_stops(tmp_path, name, value, message):
    output = tmp_path / "conveyor.spice"
    done = netlist("xschem/conveyor.sch", output, tmp_path / "home", params_with(tmp_path, name, value))
    print(f"netlist.sh exit {done.returncode}: {done.stderr.strip().splitlines()[-1] if done.stderr else ''}")
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_missing_parameter_file_stops(tmp_path):
    output = tmp_path / "conveyor.spice"
    done = netlist("xschem/conveyor.sch", output, tmp_path / "home", tmp_path / "params.tcl")
    assert done.returncode != 0
    assert "no parameter file" in done.stderr
    assert not output.exists()
