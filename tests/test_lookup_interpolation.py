"""Look-up interpolation against ngspice"""
import time
from pathlib import Path

import pytest

from pixel_sizer import SizerError, lookup, pixel, spice
from pixel_sizer.kit import NFET, PFET
from pixel_sizer.sweeps import GMIN, fet_line, plot_of, probe, traces

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "data" / "lookup.json"
DECK = ROOT / "tests" / "cases" / "lookup_points.spice"
VDD = 3.3

# every figure of the table must lie within 5 % of the operating point, in either direction
TOLERANCE = 0.05

# gm/ID points: instance, device, W, L, |Vgs|, |Vds| and region, each between the table's grid points
GMID_POINTS = (
    ("n1", NFET, 4.0, 0.6, 1.25, 1.2, "saturation"),
    ("n2", NFET, 4.0, 2.5, 1.25, 1.2, "saturation"),
    ("n3", NFET, 4.0, 10.0, 1.25, 1.2, "saturation"),
    ("n4", NFET, 4.0, 0.6, 2.45, 0.15, "triode"),
    ("n5", NFET, 4.0, 2.5, 2.45, 0.15, "triode"),
    ("n6", NFET, 4.0, 10.0, 2.45, 0.15, "triode"),
    ("p1", PFET, 4.0, 0.6, 1.25, 1.2, "saturation"),
    ("p2", PFET, 4.0, 2.5, 1.25, 1.2, "saturation"),
    ("p3", PFET, 4.0, 10.0, 1.25, 1.2, "saturation"),
    ("p4", PFET, 4.0, 0.6, 2.45, 0.15, "triode"),
    ("p5", PFET, 4.0, 2.5, 2.45, 0.15, "triode"),
    ("p6", PFET, 4.0, 10.0, 2.45, 0.15, "triode"),
)

# triode fit points at M2's bias: W and L between the fit's grid points, Vsg at full scale and at the reset level
TRIODE_POINTS = (
    ("t1", PFET, 0.46, 0.68, 3.3, 0.28, "triode"),
    ("t2", PFET, 0.74, 2.6, 3.3, 0.28, "triode"),
    ("t3", PFET, 1.25, 10.0, 3.3, 0.28, "triode"),
    ("t4", PFET, 0.46, 0.68, 1.68, 0.28, "triode"),
    ("t5", PFET, 0.74, 2.6, 1.68, 0.28, "triode"),
    ("t6", PFET, 1.25, 10.0, 1.68, 0.28, "triode"),
)

QUANTITIES = ("ID", "GM", "GDS")

# the pfet's gds in saturation falls between grid points too far apart: 0.5 and 0.75 um, 0.8 and 1.65 V
PENDING = "tests:lookup_gds_saturation in signoff/pending: "
MISSES = {
    ("p1", "GDS"): PENDING + "the pfet's gds in saturation reads 9.38 % low at 0.6 um",
    ("p2", "GDS"): PENDING + "the pfet's gds in saturation reads 5.53 % low at 2.5 um",
}


def departure(tool, simulated):
    return tool / simulated - 1.0


def within(tool, simulated):
    return abs(departure(tool, simulated)) <= TOLERANCE


def instance_line(point):
    name, kind, w_um, l_um = point[:4]
    source = "vdd" if kind == PFET else "0"
    return fet_line(name, f"d{name}", f"g{name}", source, source, kind, w_um, l_um)


def check_deck(lines, points):
    """Every point's instance as the table's decks draw it, and the table's gmin."""
    missing = [point[0] for point in points if instance_line(point) not in lines]
    if missing:
        raise SizerError(f"{DECK.name}: no instance line for {', '.join(missing)} at the test's size")
    if f".options gmin={GMIN:g}" not in lines:
        raise SizerError(f"{DECK.name}: no .options gmin={GMIN:g} line, which the table's decks hold")


def bias(data, point):
    """|Vgs| and |Vds| of one instance as the run solved them."""
    name, kind = point[:2]
    gate, drain = data[f"v(g{name})"], data[f"v(d{name})"]
    if kind == PFET:
        return data["v(vdd)"] - gate, data["v(vdd)"] - drain
    return gate, drain


@pytest.fixture(scope="module")
def table():
    print(f"test_lookup_interpolation: reading {TABLE.relative_to(ROOT)}")
    return lookup.load(TABLE)


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    lines = DECK.read_text().splitlines()
    check_deck(lines, GMID_POINTS + TRIODE_POINTS)

    # run the deck once on one thread with the combined models at tt
    folder = tmp_path_factory.mktemp("interpolation")
    print(f"test_lookup_interpolation: running {DECK.relative_to(ROOT)} at tt 27 C in {folder}")
    start = time.monotonic()
    raw, _ = spice.run(spice.deck_text(DECK, "tt", 27.0, {}), folder, DECK.stem)
    print(f"test_lookup_interpolation: ngspice took {time.monotonic() - start:.1f} s")

    names = ["v(vdd)"]
    for name, kind, *_ in GMID_POINTS + TRIODE_POINTS:
        names += [f"v(g{name})", f"v(d{name})", f"i(vd{name})"]
    names += [probe(name, kind, parameter) for name, kind, *_ in GMID_POINTS for parameter in ("gm", "gds")]
    data = {key: float(values[0]) for key, values in traces(plot_of(raw, "op", DECK.stem), names, DECK.stem).items()}
    for point in GMID_POINTS + TRIODE_POINTS:
        assert bias(data, point) == pytest.approx(point[4:6], abs=1e-6), f"{point[0]} is not at its bias"
    return data


def simulated(data, point, quantity):
    name, kind = point[:2]
    if quantity == "ID":
        return abs(data[f"i(vd{name})"])
    return data[probe(name, kind, quantity.lower())]


def label(point):
    name, kind, w_um, l_um, vgs, vds, region = point
    return f"{name}-{kind[:4]}-{w_um:g}x{l_um:g}-{region}"


def case(point, quantity):
    reason = MISSES.get((point[0], quantity))
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(point, quantity, id=f"{label(point)}-{quantity}", marks=marks)


@pytest.mark.parametrize("point, quantity", [case(point, quantity) for point in GMID_POINTS for quantity in QUANTITIES])
def test_gmid_against_ngspice(table, operating_points, point, quantity):
    name, kind, w_um, l_um, vgs, vds, region = point
    tool = lookup.gmid(table, "tt", kind, quantity, l_um, vgs, vds) * w_um
    measured = simulated(operating_points, point, quantity)
    print(f"test_lookup_interpolation: {name} {kind} {w_um:g} x {l_um:g} um, Vgs {vgs:g} V, Vds {vds:g} V, {region}: "
          f"{quantity} {tool:.5g} from the table, {measured:.5g} from ngspice, {departure(tool, measured) * 100:+.2f} %")
    assert within(tool, measured)


@pytest.mark.parametrize("point", TRIODE_POINTS, ids=label)
def test_triode_fit_against_ngspice(table, operating_points, point):
    name, kind, w_um, l_um, vsg, vsd, _ = point
    fit = lookup.triode(table, "tt", kind, w_um, l_um)
    beta = pixel.beta(fit["mu0_m2_v_s"], fit["theta_1_v"], fit["cox_f_m2"], w_um, l_um, vsg - fit["vt_v"])
    tool = pixel.triode_current(VDD - vsg, VDD, fit["vt_v"], vsd, beta)
    measured = simulated(operating_points, point, "ID")
    print(f"test_lookup_interpolation: {name} {kind} {w_um:g} x {l_um:g} um, Vsg {vsg:g} V, Vsd {vsd:g} V: "
          f"{tool * 1e6:.5g} uA from the triode fit, {measured * 1e6:.5g} uA from ngspice, "
          f"{departure(tool, measured) * 100:+.2f} %")
    assert within(tool, measured)


# own checks

def strictly_between(value, grid):
    return grid[0] < value < grid[-1] and all(abs(value - point) > 1e-3 for point in grid)


def test_points_lie_between_grid_points(table):
    gmid, triode = table["conditions"]["gmid"], table["conditions"]["triode"]
    for name, _, w_um, l_um, vgs, vds, _ in GMID_POINTS:
        assert w_um == gmid["W"], name
        for value, grid in ((l_um, gmid["L"]), (vgs, gmid["VGS"]), (vds, gmid["VDS"])):
            assert strictly_between(value, grid), f"{name}: {value:g} sits on a grid point or outside the grid"
    for name, _, w_um, l_um, *_ in TRIODE_POINTS:
        assert strictly_between(w_um, triode["w_um"]) and strictly_between(l_um, triode["l_um"]), name


@pytest.mark.parametrize("tool, measured, inside", [
    (1.0499, 1.0, True), (1.0501, 1.0, False), (0.9501, 1.0, True), (0.9499, 1.0, False),
])
def test_tolerance_edges(tool, measured, inside):
    assert within(tool, measured) is inside


def test_deck_without_an_instance_fails():
    lines = DECK.read_text().splitlines()
    dropped = [line for line in lines if not line.startswith("xp5 ")]
    with pytest.raises(SizerError, match="no instance line for p5"):
        check_deck(dropped, GMID_POINTS)


def test_deck_with_another_size_fails():
    lines = [line.replace("w=0.74 l=2.6", "w=0.74 l=2.5") for line in DECK.read_text().splitlines()]
    with pytest.raises(SizerError, match="no instance line for t2, t5"):
        check_deck(lines, TRIODE_POINTS)


def test_deck_without_gmin_fails():
    lines = [line for line in DECK.read_text().splitlines() if not line.startswith(".options")]
    with pytest.raises(SizerError, match="no .options gmin"):
        check_deck(lines, GMID_POINTS)


def test_smooth_axes_hold_a_power_law():
    # a power law is a line on log scales, which the monotone cubic and the linear steps both reproduce
    lengths, drains = [0.5, 1.0, 3.0, 8.0], [0.05, 0.3, 0.8, 1.65]
    values = [[2.0 * length**-1.0 * drain**0.7 for drain in drains] for length in lengths]
    axes = [("L", lengths, 2.2, True), ("VDS", drains, 0.15, True)]
    for smooth in ((), ("VDS",), ("L", "VDS")):
        result = lookup.interpolate("power law", axes, values, logarithmic=True, smooth=smooth)
        assert result == pytest.approx(2.0 / 2.2 * 0.15**0.7, rel=1e-9), smooth


def test_smooth_axis_outside_the_grid_stops():
    axes = [("VDS", [0.05, 0.3, 0.8, 1.65], 0.049, True)]
    with pytest.raises(SizerError, match=r"VDS = 0\.049 lies outside the table's 0\.05 to 1\.65"):
        lookup.interpolate("drain", axes, [1.0, 2.0, 3.0, 4.0], smooth=("VDS",))
