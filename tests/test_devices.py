"""Device table checks"""
import importlib.util
import json
import math
import re
from pathlib import Path

import pytest
from bench import run_bench

from pixel_sizer import SizerError, cli, devices, kit, spice, sweeps
from pixel_sizer.constants import EPSILON_0

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "data" / "devices.json"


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

    # compare MR's overlap and leak
    assert new[devices.NFET]["cgd_f_um"] == pytest.approx(old[devices.NFET]["cgd_f_um"], rel=0.01)
    print(f"test_devices: MR leak {new[devices.NFET]['i_off_a'] * 1e12:.4f} pA, "
          f"committed {old[devices.NFET]['i_off_a'] * 1e12:.4f} pA")
    assert new[devices.NFET]["i_off_a"] == pytest.approx(old[devices.NFET]["i_off_a"], rel=0.02)

    # compare model limits
    for kind in (devices.PFET, devices.NFET):
        for key in ("w_min_um", "w_max_um", "l_min_um", "l_max_um", "model"):
            assert fresh["devices"][kind][key] == committed["devices"][kind][key], f"{kind} {key}"

    # compare Avt and the full-scale sensitivity of each size
    assert fresh["mismatch"]["seed"] == committed["mismatch"]["seed"]
    for role in devices.MISMATCH_ROLES:
        now, then = fresh["mismatch"][role], committed["mismatch"][role]
        print(f"test_devices: {role} Avt {now['avt_v_um'] * 1e3:.2f} mV um, committed {then['avt_v_um'] * 1e3:.2f} mV um")
        assert now["avt_v_um"] == pytest.approx(then["avt_v_um"], rel=0.10)
        assert now["vt_v"] == pytest.approx(then["vt_v"], abs=2e-3)
        for key in ("w_um", "l_um", "model"):
            assert now[key] == then[key], f"{role} {key}"
        if role != "nfet":
            assert now["di_dvt_a_v"] == pytest.approx(then["di_dvt_a_v"], rel=0.05), f"{role} dI/dVt"
            assert now["i_a"] == pytest.approx(then["i_a"], rel=0.01), f"{role} current"

    # compare the conveyor's stages and each role's noise
    for key in devices.CONVEYOR_KEYS + devices.MF_KEYS + devices.MF_NOISE_KEYS:
        assert new["conveyor"][key] == pytest.approx(old["conveyor"][key], rel=0.01), f"conveyor {key}"
    for role in devices.NOISE_ROLES:
        now, then = new["conveyor"]["noise"][role], old["conveyor"]["noise"][role]
        for key in devices.NOISE_KEYS:
            assert now[key] == pytest.approx(then[key], rel=0.01), f"conveyor noise {role} {key}"
    print(f"test_devices: conveyor standing current {new['conveyor']['i_std_a'] * 1e6:.4f} uA, "
          f"committed {old['conveyor']['i_std_a'] * 1e6:.4f} uA")
    assert new["mim"] == old["mim"]


def test_cox_against_oxide_thickness(committed):
    library = spice.kit_library()
    for kind in (devices.PFET, devices.NFET):
        cards = kit.model_bins(library, "tt", kind)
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
    assert devices.NFET_SIZE == (1.0, 1.0) and devices.VDS_TRIODE == 0.05, "tests/cases/nfet_vth.spice lags the sweep"
    print(f"test_devices: running the model's own vth at Vsb = {vsb} V")
    figures = run_bench(ROOT / "tests/cases/nfet_vth.spice", tmp_path)
    assert len(figures.get("vth", [])) == 1, "the deck printed no vth"
    expected = figures["vth"][0]
    measured = devices.device(committed, "tt", devices.NFET)["vt_vsb_v"][index]
    print(f"test_devices: VtN at Vsb = {vsb} V {measured:.4f} V in the table, model vth {expected:.4f} V")
    assert measured == pytest.approx(expected, abs=0.030)


def test_pfet_length_limit(committed):
    limit = committed["devices"][devices.PFET]["l_max_um"]
    print(f"test_devices: pfet_g5v0d10v5 L limit {limit} um")
    assert 20.0 <= limit < 25.0
    assert kit.size_limits(spice.kit_library(), "tt", devices.PFET) == pytest.approx(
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
    assert sweeps.oxide_capacitance([1e-13, 2.9e-13, 2.95e-13], area, "cox") == pytest.approx(2.95e-3)
    # just inside and just past the 2 % flatness limit
    sweeps.oxide_capacitance([1e-13, 0.981 * 3e-13, 3e-13], area, "cox")
    with pytest.raises(SizerError, match="run cox: the gate capacitance is still changing"):
        sweeps.oxide_capacitance([1e-13, 0.979 * 3e-13, 3e-13], area, "cox")
    with pytest.raises(SizerError, match="still changing"):
        sweeps.oxide_capacitance([1e-13, 3e-13, 0.979 * 3e-13], area, "cox")


def test_junction_against_the_model(committed):
    # the kit's tt card for diode_pw2nd_05v5: cj 1.35 fF/um2, cjsw 0.036 fF/um, pb 0.729 V, mj 0.44
    diode = devices.device(committed, "tt", devices.DIODE)
    reverse = 1.35e-15 * (1 + committed["conditions"]["diode_reverse_v"] / 0.729) ** -0.44
    print(f"test_devices: Cj {diode['cj0_f_um2'] * 1e15:.4f} fF/um2 at 0 V, {diode['cj_f_um2'] * 1e15:.4f} at 1.8 V "
          f"(hand 1.35 and {reverse * 1e15:.4f})")
    assert diode["cj0_f_um2"] == pytest.approx(1.35e-15, rel=0.05)
    assert diode["cjsw0_f_um"] == pytest.approx(0.036e-15, rel=0.05)
    assert diode["cj_f_um2"] == pytest.approx(reverse, rel=0.05)


def test_overlap_against_the_model(committed):
    # the card's cgdo carries a thickness ratio that is 1 at tt, so its leading number is the overlap per metre
    cards = kit.model_bins(spice.kit_library(), "tt", devices.NFET)
    width, length = committed["conditions"]["mr_w_um"], committed["conditions"]["mr_l_um"]
    card = next(card for card in cards
                if card["wmin"] * 1e6 <= width < card["wmax"] * 1e6 and card["lmin"] * 1e6 <= length < card["lmax"] * 1e6)
    cgdo = float(re.match(r"\{?\s*([-+0-9.eE]+)", str(card["cgdo"])).group(1)) * 1e-6
    measured = devices.device(committed, "tt", devices.NFET)["cgd_f_um"][0]
    print(f"test_devices: MR overlap {measured * 1e15:.4f} fF/um off at 0 V gate, card cgdo {cgdo * 1e15:.4f} fF/um")
    assert measured == pytest.approx(cgdo, rel=0.30)


def test_full_scale_bias_hand():
    # 8 / (0.42 * 3.3) = 5.77201, 0.5 / (0.42 * 3.0) = 0.396825; 0.3 * 0.396825 / 6.16883 = 0.0192982 V
    vsd2, vsd3 = devices.full_scale_bias(3.3, 3.0, (0.42, 8.0), (0.42, 0.5))
    print(f"test_devices: full-scale bias Vsd2 {vsd2 * 1e3:.2f} mV, Vsd3 {vsd3 * 1e3:.2f} mV")
    assert vsd3 == pytest.approx(0.0192982, rel=1e-5)
    assert vsd2 + vsd3 == pytest.approx(0.3, rel=1e-12)


def test_loader_short_overlap_list(tmp_path, committed):
    table = json.loads(json.dumps(committed))
    table["corners"]["tt"][devices.NFET]["cgd_f_um"].pop()
    with pytest.raises(SizerError, match="cgd_f_um needs one value for each conditions.overlap_gate_v"):
        devices.load(write(tmp_path / "short.json", table))


def test_loader_missing_mismatch_role(tmp_path, committed):
    table = json.loads(json.dumps(committed))
    del table["mismatch"]["m3"]
    with pytest.raises(SizerError, match=r"missing field mismatch\.m3"):
        devices.load(write(tmp_path / "no_m3.json", table))


def test_conveyor_currents_against_the_mirror_ratios(committed):
    # every stage copies IBIAS by its unit count, so at tt the currents sit within 10 % of
    # 2 x 0.25 = 0.5 uA (tail), 4 x 0.25 = 1.0 uA (sink), 0.25 uA (leg) and 4 x 0.25 = 1.0 uA (standing)
    sizes = committed["conditions"]["conveyor"]
    stages = committed["corners"]["tt"]["conveyor"]
    ibias = sizes["cv_ibias"] * 1e-6
    for key, units in (("i_tail_a", sizes["cv_tail_n"]), ("i_sink_a", sizes["cv_sink_n"]), ("i_leg_a", 1),
                       ("i_std_a", sizes["cv_std_n"])):
        print(f"test_devices: conveyor {key} {stages[key] * 1e6:.4f} uA, mirror ratio {units * ibias * 1e6:.4f} uA")
        assert stages[key] == pytest.approx(units * ibias, rel=0.10), key


def test_mf_gm_against_weak_inversion(committed):
    # gm / I of MF at 1 uA lies between strong inversion (about 2 / (Vsg - |VtP|)) and the weak-inversion
    # ceiling 1 / (n Ut) with n >= 1, that is below 1 / 25.85 mV = 38.7 per V at tt
    stages = committed["corners"]["tt"]["conveyor"]
    index = committed["conditions"]["mf_i_a"].index(1e-6)
    ratio = stages["mf_gm_s"][index] / 1e-6
    overdrive = stages["mf_vsg_v"][index] - committed["corners"]["tt"][devices.PFET]["vt_v"]
    print(f"test_devices: MF gm/I at 1 uA {ratio:.2f} per V, Vsg - |VtP| {overdrive * 1e3:.1f} mV")
    assert 10.0 < ratio < 38.7
    assert abs(overdrive) < 0.15, "MF at 1 uA should sit near its threshold"


DIODES = {"bias": (devices.NFET, "cv_bias", "i_bias"), "diode": (devices.PFET, "cv_std", "i_leg_a")}


@pytest.mark.parametrize("role", DIODES)
def test_diode_noise_against_its_own_node(committed, tmp_path, role):
    # the diode alone on its current, its drain current noise read as the node's noise times (gm + gds)^2
    kind, prefix, current = DIODES[role]
    sizes = committed["conditions"]["conveyor"]
    stages = committed["corners"]["tt"]["conveyor"]
    bias = sizes["cv_ibias"] * 1e-6 if current == "i_bias" else stages[current]
    width, length = sizes[f"{prefix}_w"], sizes[f"{prefix}_l"]
    if kind == devices.NFET:
        lines = [f"ib vdd n {bias:g}", sweeps.fet_line("d", "n", "n", "0", "0", kind, width, length)]
    else:
        lines = [f"ib n 0 {bias:g}", sweeps.fet_line("d", "n", "n", "vdd", "vdd", kind, width, length)]
    deck = sweeps.deck_lines(f"{role} noise on its own node", spice.kit_library(), "tt", 27.0) + [
        "vdd vdd 0 3.3 ac 1", *lines, ".save all",
        f".save {sweeps.probe('d', kind, 'gm')} {sweeps.probe('d', kind, 'gds')}", ".op", ".noise v(n) vdd lin 2 1e3 1e6",
        ".end"]
    raw, _ = spice.run("\n".join(deck) + "\n", tmp_path, "diode")
    point = sweeps.plot_of(raw, "operating", role)
    conductance = sum(abs(float(point.get_wave(sweeps.probe("d", kind, name))[0])) for name in ("gm", "gds"))
    measured = (sweeps.plot_of(raw, "noise spectral", role).get_wave("onoise_spectrum").real * conductance) ** 2

    entry = stages["noise"][role]
    reference = committed["conditions"]["noise_hz"][0]
    table = [entry["sid_a2_hz"] + entry["sfl_a2_hz"] * (reference / frequency) ** entry["ef"]
             for frequency in (1e3, 1e6)]
    print(f"test_devices: {role} drain current noise at 1 kHz and 1 MHz {table[0]:.4e} and {table[1]:.4e} A2/Hz in the "
          f"table, {measured[0]:.4e} and {measured[1]:.4e} from its own node")
    assert table == pytest.approx(list(measured), rel=0.05)


class FakePlot:
    def __init__(self, name, waves):
        self.name, self.waves = name, waves

    def get_plot_name(self):
        return self.name

    def get_trace_names(self):
        return list(self.waves)

    def read_trace_data(self, names):
        pass

    def get_wave(self, name):
        return self.waves[name]


@pytest.mark.parametrize("thermal", [math.nan, 0.0])
def test_twin_noise_stops_on_a_density_that_is_not_positive(thermal):
    # ngspice prints nan where the kit's thermal noise turns negative
    name = f"onoise.m.xzbias.m{kit.PREFIX}{devices.NFET}"
    waves = {f"{name}.id": [thermal, thermal], f"{name}.1overf": [3e-12, 1.4e-13]}
    raw = type("Raw", (), {"plots": [FakePlot("Noise Spectral Density Curves", waves)]})()
    with pytest.raises(SizerError, match="the noise of bias is not positive"):
        devices.twin_noise(raw, {"bias": devices.NFET}, "fake")

    # the same run with a positive density gives the slope of the flicker part
    waves[f"{name}.id"] = [2e-13, 2e-13]
    thermal_density, flicker, slope = devices.twin_noise(raw, {"bias": devices.NFET}, "fake")["bias"]
    print(f"test_devices: twin noise {thermal_density:.3e} and {flicker:.3e} A2/Hz, slope {slope:.4f}")
    assert thermal_density == pytest.approx(4e-26) and flicker == pytest.approx(9e-24)
    # log10((3e-12 / 1.4e-13)^2) / 3 = 2 * 1.33102 / 3 = 0.88735
    assert slope == pytest.approx(0.88735, rel=1e-4)


def test_loader_missing_noise_role(tmp_path, committed):
    table = json.loads(json.dumps(committed))
    del table["corners"]["ss_hot"]["conveyor"]["noise"]["leg"]
    with pytest.raises(SizerError, match=r"missing field corners\.ss_hot\.conveyor\.noise\.leg"):
        devices.load(write(tmp_path / "no_leg.json", table))
    table = json.loads(json.dumps(committed))
    table["corners"]["tt"]["conveyor"]["noise"]["bias"]["sid_a2_hz"] = "7.8e-26"
    with pytest.raises(SizerError, match=r"corners\.tt\.conveyor\.noise\.bias\.sid_a2_hz is not a number"):
        devices.load(write(tmp_path / "text.json", table))


def test_loader_missing_conveyor_entry(tmp_path, committed):
    table = json.loads(json.dumps(committed))
    del table["corners"]["sf_cold"]["conveyor"]["gds_sink_s"]
    with pytest.raises(SizerError, match=r"missing field corners\.sf_cold\.conveyor\.gds_sink_s"):
        devices.load(write(tmp_path / "no_sink.json", table))


def test_loader_short_mf_list(tmp_path, committed):
    table = json.loads(json.dumps(committed))
    table["corners"]["tt"]["conveyor"]["mf_gm_s"].pop()
    with pytest.raises(SizerError, match="mf_gm_s needs one value for each conditions.mf_i_a"):
        devices.load(write(tmp_path / "short_mf.json", table))


def test_loader_missing_conveyor_sizes(tmp_path, committed):
    table = json.loads(json.dumps(committed))
    del table["conditions"]["conveyor"]["cv_mf_w"]
    with pytest.raises(SizerError, match=r"missing field conditions\.conveyor\.cv_mf_w"):
        devices.load(write(tmp_path / "no_mf_w.json", table))


def test_mim_model_follows_the_capacitor_corner(committed):
    # ss corners take the kit's high capacitors and ff the low ones; the others are nominal
    print("test_devices: MIM model at tt, ss -20 C and ff 85 C")
    assert committed["corners"]["tt"]["mim"] == {"cap": "nom", "ca_f_um2": 2.0e-15, "dw_um": 0.15}
    assert committed["corners"]["ss_cold"]["mim"]["cap"] == "high"
    assert committed["corners"]["ff_hot"]["mim"]["cap"] == "low"
    assert committed["corners"]["ss_cold"]["mim"]["ca_f_um2"] > 2.0e-15 > committed["corners"]["ff_hot"]["mim"]["ca_f_um2"]


def kit_copy(tmp_path, text):
    folder = tmp_path / "kit" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_high.spice").write_text(text)
    return tmp_path / "kit" / "sky130.lib.spice"


def test_mim_model_reads_both_parameters(tmp_path):
    print("test_devices: MIM parameters {A+corner_factor*B} read as A + B")
    library = kit_copy(tmp_path, ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + x\n"
                                 ".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + y\n")
    model = kit.mim_model(library, "high")
    assert model["ca_f_um2"] == pytest.approx(2.23e-15, rel=1e-12)
    assert model["dw_um"] == pytest.approx(0.245, rel=1e-12)


def test_mim_model_missing_or_garbled_file_fails(tmp_path):
    print("test_devices: a missing MIM parameter file, or one without sw_cap_mim_dw, stops the extraction")
    with pytest.raises(SizerError, match="cannot read the MIM capacitor parameters"):
        kit.mim_model(tmp_path / "nokit" / "sky130.lib.spice", "high")
    library = kit_copy(tmp_path, ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16}\n.param sw_cap_mim_dw = 0.15\n")
    with pytest.raises(SizerError, match="no sw_cap_mim_dw"):
        kit.mim_model(library, "high")


def test_loader_missing_mim_entry(tmp_path, committed):
    table = json.loads(json.dumps(committed))
    del table["corners"]["ff_hot"]["mim"]["dw_um"]
    with pytest.raises(SizerError, match=r"missing field corners\.ff_hot\.mim\.dw_um"):
        devices.load(write(tmp_path / "no_dw.json", table))
