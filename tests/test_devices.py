"""Device table checks"""
import importlib.util
import json
import math
import subprocess
from pathlib import Path

import pytest

from pixel_sizer import SizerError, cli, devices, spice

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "data" / "devices.json"
EPSILON_0 = 8.8541878128e-12


@pytest.fixture(scope="module")
def committed():
    print(f"test_devices: reading {TABLE.relative_to(ROOT)}")
    return devices.load(TABLE)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    output = folder / "devices.json"
    print(f"test_devices: extracting at tt into {folder}")
    status = cli.main(["extract", "--corners", "tt", "--output", str(output), "--work", str(folder / "work"), "--jobs", "2"])
    assert status == 0, "pixel-sizer extract --corners tt failed"
    return devices.load(output)


def test_tt_extraction_matches_committed_table(fresh, committed):
    assert list(fresh["corners"]) == ["tt"], "a tt-only run must write only tt"
    assert fresh["conditions"] == committed["conditions"]
    new = fresh["corners"]["tt"]
    old = committed["corners"]["tt"]

    # compare thresholds to 2 mV
    for kind in (devices.PFET, devices.NFET):
        print(f"test_devices: {kind} vt {new[kind]['vt_v']:.4f} V, committed {old[kind]['vt_v']:.4f} V")
        assert new[kind]["vt_v"] == pytest.approx(old[kind]["vt_v"], abs=2e-3)
    for vsb, now, then in zip(fresh["conditions"]["vsb_v"], new[devices.NFET]["vt_vsb_v"], old[devices.NFET]["vt_vsb_v"]):
        assert now == pytest.approx(then, abs=2e-3), f"nfet vt at vsb {vsb} V"

    # compare Cox, mobility and degradation
    for kind in (devices.PFET, devices.NFET):
        for key, tolerance in (("cox_f_m2", 0.01), ("mu0_m2_v_s", 0.01), ("theta_1_v", 0.05)):
            print(f"test_devices: {kind} {key} {new[kind][key]:.4g}, committed {old[kind][key]:.4g}")
            assert new[kind][key] == pytest.approx(old[kind][key], rel=tolerance), f"{kind} {key}"
        assert (new[kind]["fit_w_um"], new[kind]["fit_l_um"]) == (old[kind]["fit_w_um"], old[kind]["fit_l_um"])

    # compare the photodiode
    for key, value in new[devices.DIODE].items():
        assert value == pytest.approx(old[devices.DIODE][key], rel=0.01), f"diode {key}"

    # compare Avt and model limits
    for kind in (devices.PFET, devices.NFET):
        now, then = fresh["devices"][kind], committed["devices"][kind]
        print(f"test_devices: {kind} Avt {now['avt_v_um'] * 1e3:.2f} mV um, committed {then['avt_v_um'] * 1e3:.2f} mV um")
        assert now["avt_v_um"] == pytest.approx(then["avt_v_um"], rel=0.10)
        for key in ("w_min_um", "w_max_um", "l_min_um", "l_max_um", "model", "avt_samples", "avt_w_um", "avt_l_um"):
            assert now[key] == then[key], f"{kind} {key}"


def test_cox_against_oxide_thickness(committed):
    library = spice.kit_library()
    for kind in (devices.PFET, devices.NFET):
        cards = devices.model_bins(library, "tt", kind)
        thickness = {card["toxe"] for card in cards}
        permittivity = {card["epsrox"] for card in cards}
        assert len(thickness) == 1 and len(permittivity) == 1, f"{kind} bins disagree on toxe or epsrox"

        # hand calculation of eps_ox / toxe
        expected = permittivity.pop() * EPSILON_0 / thickness.pop()
        measured = devices.device(committed, "tt", kind)["cox_f_m2"]
        print(f"test_devices: {kind} Cox {measured * 1e3:.3f} fF/um2 from AC, {expected * 1e3:.3f} fF/um2 from toxe")
        assert measured == pytest.approx(expected, rel=0.10)


def test_vtp_against_handcalc(committed, tmp_path):
    spec = importlib.util.spec_from_file_location("handcalc", ROOT / "scripts" / "handcalc.py")
    handcalc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(handcalc)

    # run the older M2 sweep deck at tt
    params = handcalc.read_params(ROOT / "design" / "params.tcl")
    print("test_devices: running the handcalc M2 threshold deck at tt")
    data = handcalc.run_deck("vtp", "tt", 27, params, tmp_path)
    expected = handcalc.threshold(data, params["vdd"])
    measured = devices.device(committed, "tt", devices.PFET)["vt_v"]
    print(f"test_devices: VtP {measured:.4f} V in the table, {expected:.4f} V from handcalc")
    assert measured == pytest.approx(expected, abs=0.030)


def test_vtn_body_effect_against_model_vth(committed, tmp_path):
    vsb = 2.0
    index = committed["conditions"]["vsb_v"].index(vsb)
    width, length = devices.NFET_SIZE
    deck = "\n".join([
        "* nfet threshold from the model's operating point",
        f".lib {spice.kit_library()} tt",
        ".temp 27",
        "vg g 0 2",
        f"vb b 0 {-vsb}",
        f"vd d 0 {devices.VDS_TRIODE}",
        f"xn d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}",
        ".control",
        "set num_threads=1",
        "op",
        "let vth = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]",
        "print vth",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "vth.spice").write_text(deck)
    print(f"test_devices: running the model's own vth at Vsb = {vsb} V")
    result = subprocess.run(["ngspice", "-D", "ngbehavior=hsa", "-b", "vth.spice"], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("vth = ")]
    assert result.returncode == 0 and lines, result.stdout[-2000:] + result.stderr[-2000:]
    expected = float(lines[0].split("=")[1])
    measured = devices.device(committed, "tt", devices.NFET)["vt_vsb_v"][index]
    print(f"test_devices: VtN at Vsb = {vsb} V {measured:.4f} V in the table, model vth {expected:.4f} V")
    assert measured == pytest.approx(expected, abs=0.030)


def test_pfet_length_limit(committed):
    limit = committed["devices"][devices.PFET]["l_max_um"]
    print(f"test_devices: pfet_g5v0d10v5 L limit {limit} um")
    assert 20.0 <= limit < 25.0
    assert devices.size_limits(spice.kit_library(), "tt", devices.PFET) == pytest.approx(
        {key: committed["devices"][devices.PFET][key] for key in ("w_min_um", "w_max_um", "l_min_um", "l_max_um")})


def write(path, table):
    path.write_text(json.dumps(table))
    return path


def test_loader_missing_file(tmp_path):
    print("test_devices: loading a missing table")
    with pytest.raises(SizerError, match="missing"):
        devices.load(tmp_path / "absent.json")


def test_loader_garbled_json(tmp_path):
    print("test_devices: loading a garbled table")
    path = tmp_path / "garbled.json"
    path.write_text('{"generator": "pixel_sizer.devices", "corners": {')
    with pytest.raises(SizerError, match="garbled"):
        devices.load(path)


def test_loader_missing_field(tmp_path, committed):
    print("test_devices: loading a table without corners.tt.pfet_g5v0d10v5.mu0_m2_v_s")
    table = json.loads(json.dumps(committed))
    del table["corners"]["tt"][devices.PFET]["mu0_m2_v_s"]
    with pytest.raises(SizerError, match=r"corners\.tt\.pfet_g5v0d10v5\.mu0_m2_v_s"):
        devices.load(write(tmp_path / "short.json", table))


def test_loader_non_finite_number(tmp_path, committed):
    print("test_devices: loading a table with a NaN theta")
    table = json.loads(json.dumps(committed))
    table["corners"]["tt"][devices.NFET]["theta_1_v"] = math.nan
    with pytest.raises(SizerError, match=r"corners\.tt\.nfet_g5v0d10v5\.theta_1_v"):
        devices.load(write(tmp_path / "nan.json", table))


def test_unknown_corner(committed):
    print("test_devices: asking for corner nocorner")
    with pytest.raises(SizerError, match="nocorner"):
        devices.device(committed, "nocorner", devices.PFET)
    with pytest.raises(SizerError, match="nocorner"):
        devices.extract(corners="nocorner", output=Path("unused.json"), work=Path("unused"))


def test_wrong_kit_writes_nothing(tmp_path, monkeypatch):
    print("test_devices: extracting with PDK_ROOT at nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    output = tmp_path / "devices.json"
    with pytest.raises(SizerError, match="nokit"):
        devices.extract(corners="tt", output=output, work=tmp_path / "work")
    assert not output.exists()


def test_failed_run_keeps_old_table(tmp_path, monkeypatch):
    print("test_devices: failing every ngspice run of a tt extraction")
    output = tmp_path / "devices.json"
    output.write_text("previous table\n")

    # the mismatch run starts first, so it is the one named
    def failing(deck, folder, name):
        raise SizerError(f"ngspice run {name} failed (planted failure)")

    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(SizerError, match="tt: ngspice run mismatch failed"):
        devices.extract(corners="tt", output=output, work=tmp_path / "work", jobs=1)
    assert output.read_text() == "previous table\n"
    assert [path.name for path in tmp_path.iterdir() if path.suffix == ".tmp"] == []


def test_oxide_capacitance_needs_a_flat_top():
    area = 100e-12
    print("test_devices: Cox from the top of a gate-capacitance sweep")
    assert devices.oxide_capacitance([1e-13, 2.9e-13, 2.95e-13], area, "cox") == pytest.approx(2.95e-3)
    # just inside and just past the 2 % flatness limit
    devices.oxide_capacitance([1e-13, 0.981 * 3e-13, 3e-13], area, "cox")
    with pytest.raises(SizerError, match="run cox: the gate capacitance is still changing"):
        devices.oxide_capacitance([1e-13, 0.979 * 3e-13, 3e-13], area, "cox")
    with pytest.raises(SizerError, match="still changing"):
        devices.oxide_capacitance([1e-13, 3e-13, 0.979 * 3e-13], area, "cox")
