"""Look-up table checks"""
import json
import math
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from pixel_sizer import SizerError, cli, devices, kit, lookup, pixel, predict, spice
from pixel_sizer.kit import DIODE, NFET, PFET
from pixel_sizer.sweeps import deck_lines, fet_line, probe

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "data" / "lookup.json"
DEVICES = ROOT / "data" / "devices.json"


@pytest.fixture(scope="module")
def committed():
    print(f"test_lookup: reading {TABLE.relative_to(ROOT)}")
    return lookup.load(TABLE)


@pytest.fixture(scope="module")
def device_table():
    return devices.load(DEVICES)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lookup")
    output = folder / "lookup.json"
    print(f"test_lookup: extracting at tt into {folder}")
    start = time.monotonic()
    status = cli.main(["lookup", "--corners", "tt", "--output", str(output), "--work", str(folder / "work"), "--jobs", "2"])
    print(f"test_lookup: pixel-sizer lookup --corners tt --jobs 2 took {time.monotonic() - start:.1f} s")
    assert status == 0, "pixel-sizer lookup --corners tt failed"
    return lookup.load(output)


def triode_current(entry, w_um, l_um, vsg, vsd):
    overdrive = vsg - entry["vt_v"]
    beta = pixel.beta(entry["mu0_m2_v_s"], entry["theta_1_v"], entry["cox_f_m2"], w_um, l_um, overdrive)
    return beta * (overdrive * vsd - vsd**2 / 2)


def operating_point(folder, name, devices_lines, saves):
    """One operating point of the given devices at tt, with the given traces read back."""
    deck = deck_lines(name, spice.kit_library(), "tt", 27.0) + devices_lines + [".save " + " ".join(saves), ".op", ".end"]
    raw, _ = spice.run("\n".join(deck) + "\n", folder, name)
    plot = raw.plots[0]
    return {trace: float(np.real(plot.get_wave(trace)[0])) for trace in saves}


def deviation(new, old, relative=True):
    new, old = np.asarray(new, dtype=float), np.asarray(old, dtype=float)
    return float(np.max(np.abs(new / old - 1.0) if relative else np.abs(new - old)))


# tt extraction against the committed table

def test_tt_lookup_matches_committed_table(fresh, committed):
    assert list(fresh["corners"]) == ["tt"], "a tt-only run must write only tt"
    assert fresh["conditions"] == committed["conditions"]
    assert fresh["devices"] == committed["devices"]
    for key in ("section", "seed", "samples", "temp_c"):
        assert fresh["mismatch"][key] == committed["mismatch"][key], f"mismatch {key}"
    new, old = fresh["corners"]["tt"], committed["corners"]["tt"]

    # compare the gm/ID arrays to 1 %
    for kind in lookup.KINDS:
        for quantity in lookup.GMID_NAMES:
            worst = deviation(new[kind]["gmid"][quantity], old[kind]["gmid"][quantity])
            print(f"test_lookup: {kind} {quantity} differs by at most {worst * 100:.3f} %")
            assert worst <= 0.01, f"{kind} gmid {quantity}"

    # compare the triode fits
    fit, then = new[PFET]["triode"], old[PFET]["triode"]
    worst_vt = deviation(fit["vt_v"], then["vt_v"], relative=False)
    print(f"test_lookup: triode VtP differs by at most {worst_vt * 1e3:.3f} mV, mu0 by "
          f"{deviation(fit['mu0_m2_v_s'], then['mu0_m2_v_s']) * 100:.3f} %")
    assert worst_vt <= 2e-3
    assert fit["cox_f_m2"] == pytest.approx(then["cox_f_m2"], rel=0.01)
    assert deviation(fit["mu0_m2_v_s"], then["mu0_m2_v_s"]) <= 0.01
    assert deviation(fit["theta_1_v"], then["theta_1_v"]) <= 0.05

    # compare the pixel figures
    assert deviation(new[NFET]["vt_vsb_v"], old[NFET]["vt_vsb_v"], relative=False) <= 2e-3
    assert new[NFET]["cox_f_m2"] == pytest.approx(old[NFET]["cox_f_m2"], rel=0.01)
    assert deviation(new[NFET]["cgd_f_um"], old[NFET]["cgd_f_um"]) <= 0.01
    print(f"test_lookup: MR leak {np.array(new[NFET]['i_off_a']) * 1e12} pA, committed "
          f"{np.array(old[NFET]['i_off_a']) * 1e12} pA")
    assert deviation(new[NFET]["i_off_a"], old[NFET]["i_off_a"]) <= 0.02
    for key in lookup.DIODE_KEYS + lookup.DIODE_UNBIASED:
        assert deviation(new[DIODE][key], old[DIODE][key]) <= 0.01, f"diode {key}"

    # compare the mismatch draws
    for kind in lookup.KINDS:
        now, then = fresh["mismatch"][kind], committed["mismatch"][kind]
        assert now["seeds"] == then["seeds"]
        print(f"test_lookup: {kind} Avt differs by at most {deviation(now['avt_v_um'], then['avt_v_um']) * 100:.2f} %, "
              f"mean Vt by {deviation(now['vt_v'], then['vt_v'], relative=False) * 1e3:.3f} mV")
        assert deviation(now["vt_v"], then["vt_v"], relative=False) <= 2e-3
        assert deviation(now["avt_v_um"], then["avt_v_um"]) <= 0.10
    now, then = fresh["mismatch"][PFET], committed["mismatch"][PFET]
    assert deviation(now["i_a"], then["i_a"]) <= 0.01
    assert deviation(now["di_dvt_a_v"], then["di_dvt_a_v"]) <= 0.05


def test_committed_table_layout(committed):
    size = TABLE.stat().st_size
    print(f"test_lookup: {TABLE.relative_to(ROOT)} is {size / 1e6:.2f} MB with corners {', '.join(committed['corners'])}")
    assert list(committed)[:7] == ["generator", "command", "library", "conditions", "devices", "corners", "mismatch"]
    assert committed["generator"] == lookup.GENERATOR and committed["command"] == lookup.COMMAND
    assert committed["library"] == spice.KIT_LIBRARY
    assert size < 2e6
    gmid = committed["conditions"]["gmid"]
    assert np.shape(committed["corners"]["tt"][PFET]["gmid"]["ID"]) == (len(gmid["L"]), len(gmid["VGS"]), len(gmid["VDS"]))


# second simulations

TRIODE_POINTS = ((0.42, 7.0), (0.6, 2.5))
TRIODE_BIAS = (3.3, 0.28)
GMID_POINT = (2.0, 1.25, 1.2)


@pytest.fixture(scope="module")
def second_simulation(committed, tmp_path_factory):
    """One operating point at tt of the off-grid pfets in triode and an nfet in saturation, so the kit loads once."""
    vsg, vsd = TRIODE_BIAS
    lines = [f"vdd vdd 0 {vsg:g}", "vg g 0 0", f"vd d 0 {vsg - vsd:g}"]
    saves = []
    for index, (w_um, l_um) in enumerate(TRIODE_POINTS):
        lines += [f"vm{index} d dm{index} 0", fet_line(f"m{index}", f"dm{index}", "g", "vdd", "vdd", PFET, w_um, l_um)]
        saves.append(f"i(vm{index})")
    length, vgs, vds = GMID_POINT
    width = committed["conditions"]["gmid"]["W"]
    lines += [f"vng ng 0 {vgs:g}", f"vnd nd 0 {vds:g}", fet_line("n", "nd", "ng", "0", "0", NFET, width, length)]
    saves += ["i(vnd)", probe("n", NFET, "gm")]
    return operating_point(tmp_path_factory.mktemp("second"), "second", lines, saves)


@pytest.mark.parametrize("index", range(len(TRIODE_POINTS)), ids=[f"{w}x{l}" for w, l in TRIODE_POINTS])
def test_triode_off_grid_against_ngspice(committed, second_simulation, index):
    w_um, l_um = TRIODE_POINTS[index]
    vsg, vsd = TRIODE_BIAS
    simulated = abs(second_simulation[f"i(vm{index})"])
    predicted = triode_current(lookup.triode(committed, "tt", PFET, w_um, l_um), w_um, l_um, vsg, vsd)
    print(f"test_lookup: pfet {w_um} x {l_um} um at Vsg {vsg} V, Vsd {vsd} V: {predicted * 1e6:.4f} uA from the table, "
          f"{simulated * 1e6:.4f} uA from ngspice")
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_triode_at_m2_against_device_table(committed, device_table):
    m2 = device_table["mismatch"]["m2"]
    old = devices.device(device_table, "tt", PFET)
    new = lookup.triode(committed, "tt", PFET, old["fit_w_um"], old["fit_l_um"])
    currents = [triode_current(entry, old["fit_w_um"], old["fit_l_um"], m2["vsg_v"], m2["vsd_v"]) for entry in (new, old)]
    print(f"test_lookup: M2 VtP {new['vt_v']:.4f} V from the table, {old['vt_v']:.4f} V in devices.json; current "
          f"{currents[0] * 1e6:.4f} and {currents[1] * 1e6:.4f} uA")
    assert new["vt_v"] == pytest.approx(old["vt_v"], abs=5e-3)
    assert currents[0] == pytest.approx(currents[1], rel=0.02)
    assert set(old) <= set(new)


def test_mismatch_at_m2_against_device_table(committed, device_table):
    m2 = device_table["mismatch"]["m2"]
    new = lookup.mismatch_role(committed, PFET, m2["w_um"], m2["l_um"], m2["vsd_v"])
    ratio = predict.mismatch_ratio(device_table, "m2")
    print(f"test_lookup: M2 Avt {new['avt_v_um'] * 1e3:.2f} mV um from the table, {m2['avt_v_um'] * 1e3:.2f} in "
          f"devices.json; ratio {new['ratio']:.3f} and {ratio:.3f}")
    assert new["avt_v_um"] == pytest.approx(m2["avt_v_um"], rel=0.17)
    assert new["ratio"] == pytest.approx(ratio, rel=0.10)


def test_gmid_nfet_saturation_against_ngspice(committed, second_simulation):
    length, vgs, vds = GMID_POINT
    simulated = second_simulation[probe("n", NFET, "gm")] / abs(second_simulation["i(vnd)"])
    predicted = (lookup.gmid(committed, "tt", NFET, "GM", length, vgs, vds)
                 / lookup.gmid(committed, "tt", NFET, "ID", length, vgs, vds))
    print(f"test_lookup: nfet gm/ID at L {length} um, VGS {vgs} V, VDS {vds} V: {predicted:.3f} per V from the table, "
          f"{simulated:.3f} from ngspice")
    assert predicted == pytest.approx(simulated, rel=0.05)


def test_pixel_figures_at_the_reset_level_against_device_table(committed, device_table):
    # the device table holds MR and the photodiode at the parameter file's reset level, between grid points
    reset = device_table["conditions"]["reset_bias_v"]
    assert reset == device_table["conditions"]["diode_reverse_v"]
    assert reset not in committed["conditions"]["reset_v"]
    assert committed["conditions"]["vsb_v"] == device_table["conditions"]["vsb_v"]
    assert committed["conditions"]["overlap_gate_v"] == device_table["conditions"]["overlap_gate_v"]
    nfet, old = lookup.nfet_pixel(committed, "tt", reset), devices.device(device_table, "tt", NFET)
    print(f"test_lookup: VtN against Vsb {nfet['vt_vsb_v']} V, devices.json {old['vt_vsb_v']} V")
    print(f"test_lookup: MR leak {nfet['i_off_a'] * 1e12:.4f} pA, devices.json {old['i_off_a'] * 1e12:.4f} pA")
    assert deviation(nfet["vt_vsb_v"], old["vt_vsb_v"]) <= 0.02
    assert deviation(nfet["cgd_f_um"], old["cgd_f_um"]) <= 0.02
    assert nfet["i_off_a"] == pytest.approx(old["i_off_a"], rel=0.02)
    diode, before = lookup.diode(committed, "tt", reset), devices.device(device_table, "tt", DIODE)
    assert set(diode) == set(before)
    for key, value in diode.items():
        print(f"test_lookup: diode {key} {value:.5g}, devices.json {before[key]:.5g}")
        assert value == pytest.approx(before[key], rel=0.02), key


def test_triode_interpolation_is_smooth(committed):
    # interpolating mu0 and theta apart must give the current of the accessor, which interpolates the pair
    grids = committed["conditions"]["triode"]
    vsg, vsd = 3.3, 0.28
    for corner, entry in committed["corners"].items():
        fit = entry[PFET]["triode"]
        worst = 0.0
        for width in (0.42, 0.6, 1.2):
            for length in np.geomspace(grids["l_um"][0], grids["l_um"][-1], 60):
                point = [[math.log(width), math.log(length)]]
                apart = {key: RegularGridInterpolator((np.log(grids["w_um"]), np.log(grids["l_um"])),
                                                      np.asarray(fit[key]))(point)[0] for key in lookup.TRIODE_KEYS}
                apart["cox_f_m2"] = fit["cox_f_m2"]
                paired = lookup.triode(committed, corner, PFET, width, length)
                ratio = triode_current(apart, width, length, vsg, vsd) / triode_current(paired, width, length, vsg, vsd)
                worst = max(worst, abs(ratio - 1.0))
        print(f"test_lookup: {corner}: mu0 and theta apart against the pair differ by at most {worst * 100:.3f} %")
        assert worst < 0.005, corner


def test_narrowest_limits_in_both_orders(monkeypatch):
    wide = {"w_min_um": 0.42, "w_max_um": 100.0, "l_min_um": 0.5, "l_max_um": 20.2}
    narrow = {"w_min_um": 0.5, "w_max_um": 50.0, "l_min_um": 0.6, "l_max_um": 20.0}
    for first, second in ((wide, narrow), (narrow, wide)):
        monkeypatch.setattr(kit, "size_limits", lambda library, section, kind: {"a": first, "b": second}[section])
        assert kit.narrowest_limits("unused", {"a", "b"}, (PFET,))[PFET] == narrow


# bad input

def write(path, table):
    path.write_text(json.dumps(table))
    return path


def test_loader_missing_file(tmp_path):
    print("test_lookup: loading a missing table")
    with pytest.raises(SizerError, match="look-up table is missing; run pixel-sizer lookup"):
        lookup.load(tmp_path / "absent.json")


def test_loader_garbled_json(tmp_path):
    print("test_lookup: loading a garbled table")
    path = tmp_path / "garbled.json"
    path.write_text(TABLE.read_text()[:3000])
    with pytest.raises(SizerError, match="garbled JSON"):
        lookup.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["corners"]["tt"][PFET]["triode"].pop("mu0_m2_v_s"),
     r"missing field corners\.tt\.pfet_g5v0d10v5\.triode\.mu0_m2_v_s"),
    (lambda table: table["corners"]["tt"][NFET]["gmid"]["ID"][3][4].__setitem__(1, math.nan),
     r"corners\.tt\.nfet_g5v0d10v5\.gmid\.ID\[3\]\[4\]\[1\] is not finite"),
    (lambda table: table["mismatch"][PFET]["avt_v_um"][0].__setitem__(2, "12"),
     r"mismatch\.pfet_g5v0d10v5\.avt_v_um\[0\]\[2\] is not a number"),
    (lambda table: table["corners"]["tt"][NFET]["cgd_f_um"].pop(),
     r"corners\.tt\.nfet_g5v0d10v5\.cgd_f_um needs 5 values, one for each conditions\.reset_v"),
    (lambda table: table["conditions"]["gmid"]["L"].reverse(), r"conditions\.gmid\.L does not rise"),
    (lambda table: table["mismatch"].pop("samples"), r"missing field mismatch\.samples"),
])
def test_loader_bad_field(tmp_path, committed, change, message):
    table = json.loads(json.dumps(committed))
    change(table)
    print(f"test_lookup: loading a table that must fail with {message}")
    with pytest.raises(SizerError, match=message):
        lookup.load(write(tmp_path / "bad.json", table))


@pytest.mark.parametrize("call, message", [
    (lambda table: lookup.triode(table, "tt", PFET, 0.42, 0.49), r"triode fit: L = 0\.49 lies outside the table's 0\.5"),
    (lambda table: lookup.triode(table, "tt", PFET, 0.42, 20.3), r"triode fit: L = 20\.3 lies outside .* to 20\.2"),
    (lambda table: lookup.triode(table, "tt", PFET, 0.41, 8.0), r"triode fit: W = 0\.41 lies outside the table's 0\.42"),
    (lambda table: lookup.gmid(table, "tt", NFET, "GM", 0.49, 1.2, 1.65), r"nfet_g5v0d10v5 GM: L = 0\.49"),
    (lambda table: lookup.gmid(table, "tt", PFET, "ID", 20.3, 1.2, 1.65), r"pfet_g5v0d10v5 ID: L = 20\.3"),
    (lambda table: lookup.gmid(table, "tt", NFET, "GDS", 2.0, 1.2, 1.7), r"GDS: VDS = 1\.7"),
    (lambda table: lookup.nfet_pixel(table, "tt", 2.21), r"MR overlap capacitance: reset level = 2\.21"),
    (lambda table: lookup.nfet_pixel(table, "tt", 1.39), r"reset level = 1\.39 lies outside the table's 1\.4 to 2\.2"),
    (lambda table: lookup.diode(table, "tt", 2.3), r"photodiode dark_a_um2: reset level = 2\.3"),
    (lambda table: lookup.mismatch_role(table, PFET, 0.41, 8.0), r"threshold: W = 0\.41"),
    (lambda table: lookup.mismatch_role(table, PFET, 0.42, 20.1), r"threshold: L = 20\.1 lies outside .* to 20"),
    (lambda table: lookup.mismatch_role(table, PFET, 0.42, 8.0, 0.45), r"sensitivity ratio: Vsd = 0\.45"),
    (lambda table: lookup.mismatch_role(table, NFET, 1.0, 1.0, 0.1), r"slope against the threshold for pfet"),
    (lambda table: lookup.triode(table, "tt", NFET, 1.0, 1.0), r"triode fit for pfet_g5v0d10v5 only"),
    (lambda table: lookup.gmid(table, "tt", NFET, "VT", 2.0, 1.2, 1.65), r"unknown gm/ID quantity VT"),
])
def test_accessor_outside_the_grid(committed, call, message):
    print(f"test_lookup: an accessor that must stop with {message}")
    with pytest.raises(SizerError, match=message):
        call(committed)


@pytest.mark.parametrize("call", [
    lambda table: lookup.triode(table, "nocorner", PFET, 0.42, 8.0),
    lambda table: lookup.nfet_pixel(table, "nocorner", 1.8),
    lambda table: lookup.diode(table, "nocorner", 1.8),
    lambda table: lookup.gmid(table, "nocorner", NFET, "ID", 2.0, 1.2, 1.65),
])
def test_unknown_corner(committed, call):
    with pytest.raises(SizerError, match="unknown corner nocorner"):
        call(committed)


@pytest.mark.parametrize("call", [
    lambda table: lookup.limits(table, "nokit"),
    lambda table: lookup.triode(table, "tt", "nokit", 0.42, 8.0),
    lambda table: lookup.mismatch_role(table, "nokit", 1.0, 1.0),
    lambda table: lookup.gmid(table, "tt", "nokit", "ID", 2.0, 1.2, 1.65),
])
def test_unknown_device(committed, call):
    with pytest.raises(SizerError, match="unknown device"):
        call(committed)


def test_unknown_corner_writes_nothing(tmp_path):
    output = tmp_path / "lookup.json"
    with pytest.raises(SizerError, match="unknown corner nocorner"):
        lookup.extract(corners="nocorner", output=output, work=tmp_path / "work")
    assert not output.exists()


def test_wrong_kit_writes_nothing(tmp_path, monkeypatch):
    print("test_lookup: extracting with PDK_ROOT at nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    output = tmp_path / "lookup.json"
    with pytest.raises(SizerError, match="nokit"):
        lookup.extract(corners="tt", output=output, work=tmp_path / "work")
    assert not output.exists()


def test_failed_run_keeps_old_table(tmp_path, monkeypatch):
    print("test_lookup: failing every ngspice run of a tt look-up extraction")
    output = tmp_path / "lookup.json"
    output.write_text("previous table\n")

    # the triode sweep is the longest run, so it starts first and is the one named
    def failing(deck, folder, name):
        raise SizerError(f"ngspice run {name} failed (planted failure)")

    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(SizerError, match="tt/triode: ngspice run triode failed"):
        lookup.extract(corners="tt", output=output, work=tmp_path / "work", jobs=1, report=lambda line: None)
    assert output.read_text() == "previous table\n"
    assert [path.name for path in tmp_path.iterdir() if path.suffix == ".tmp"] == []
