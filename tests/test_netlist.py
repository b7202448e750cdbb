# Netlist freshness
import difflib
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist.sh"


def committed_netlist(schematic):
    name = schematic.stem
    if name.startswith("tb_"):
        return ROOT / "benches" / f"{name[3:]}.spice"
    return ROOT / "netlist" / f"{name}.spice"


SCHEMATICS = sorted((ROOT / "xschem").glob("*.sch"))


def netlist(schematic, output, home):
    # run with an empty HOME, as on a fresh machine
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run(["sh", str(SCRIPT), str(schematic), str(output)], cwd=ROOT, env=environment,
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
