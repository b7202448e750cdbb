"""Transfer sweep reduction"""
import numpy as np
import pytest

from pixel_sizer import SizerError, transfer

RESET_LEVEL = 1.8
POINTS = 1801
I_FS = 1.0e-6
SLOPE = -0.5e-6


def sweep(curvature=0.0, points=POINTS):
    """A falling sweep with a parabola of the given curvature centred on the linearity window."""
    vpix = np.linspace(RESET_LEVEL, 0.0, points)
    centre = 0.75 * RESET_LEVEL
    ipix = I_FS + SLOPE * vpix + curvature * ((vpix - centre) ** 2 - centre**2)
    return vpix, ipix


def curvature_for(linearity_pct):
    # A parabola c x^2 on [-h, h] leaves 2/3 c h^2 at the window's ends after its least-squares line.
    half = RESET_LEVEL / 4.0
    return linearity_pct / 100.0 * I_FS / (2.0 / 3.0 * half**2)


def write(path, vpix, ipix, header="v-sweep vpix ipix"):
    rows = "\n".join(f" {v:.8e} {v:.8e} {i:.8e}" for v, i in zip(vpix, ipix))
    path.write_text(f" {header}\n{rows}\n")
    return path


def test_straight_line():
    print("test_transfer: a straight line has no deviation and keeps its slope and full-scale current")
    figures = transfer.reduce(*sweep())
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gpix_ua_per_v"] == pytest.approx(SLOPE * 1e6, rel=1e-9)
    assert figures["i_fs_ua"] == pytest.approx(I_FS * 1e6, rel=1e-9)


@pytest.mark.parametrize("target", [2.97, 3.03])
def test_parabola_against_hand_calculation(target):
    print(f"test_transfer: a parabola that leaves {target} % of full scale after the fit")
    figures = transfer.reduce(*sweep(curvature_for(target)))
    assert figures["linearity_pct"] == pytest.approx(target, rel=2e-3)
    assert (figures["linearity_pct"] > 3.0) == (target > 3.0)


def test_bend_below_the_window_is_left_out():
    print("test_transfer: a bend below half the reset level does not count")
    vpix, ipix = sweep()
    ipix = ipix + np.where(vpix < RESET_LEVEL / 2.0 - 0.05, 0.2 * I_FS, 0.0)
    assert transfer.reduce(vpix, ipix)["linearity_pct"] == pytest.approx(0.0, abs=1e-9)


def test_wrdata_file(tmp_path):
    print("test_transfer: a wrdata file with a header line is read and reduced")
    vpix, ipix = sweep(curvature_for(1.0), points=181)
    figures = transfer.reduce(*transfer.read_sweep(write(tmp_path / "transfer.txt", vpix, ipix)))
    assert figures["linearity_pct"] == pytest.approx(1.0, rel=0.02)
    assert figures["i_fs_ua"] == pytest.approx(I_FS * 1e6, rel=1e-6)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("test_transfer: the post script reads transfer.txt from SIGNOFF_DIR")
    write(tmp_path / "transfer.txt", *sweep(points=181))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main([]) == 0
    out = capsys.readouterr().out
    for name in ("linearity_pct", "i_fs_ua", "gpix_ua_per_v"):
        assert f"{name} = " in out


@pytest.mark.parametrize("case, text, message", [
    ("empty", "", "is empty"),
    ("no columns", " v-sweep vout\n 1 1\n", "names no vpix and ipix"),
    ("garbled", " v-sweep vpix ipix\n 1.8 1.8 2e-7\n 1.7 oops 3e-7\n", "line 3 is not numbers"),
    ("short line", " v-sweep vpix ipix\n 1.8 1.8\n", "line 2 has 2 values"),
])
def test_bad_file_fails(tmp_path, case, text, message):
    print(f"test_transfer: {case} sweep file stops the reduction")
    path = tmp_path / "transfer.txt"
    path.write_text(text)
    with pytest.raises(SizerError, match=message):
        transfer.read_sweep(path)


def test_missing_file_fails(tmp_path, capsys):
    print("test_transfer: a missing sweep file fails with a message")
    with pytest.raises(SizerError, match="cannot read the transfer sweep"):
        transfer.read_sweep(tmp_path / "transfer.txt")
    assert transfer.main([str(tmp_path / "transfer.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_file_named_fails(monkeypatch):
    print("test_transfer: no file and no SIGNOFF_DIR is an error")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert transfer.main([]) == 2


@pytest.mark.parametrize("case, vpix, message", [
    ("too few points", np.linspace(RESET_LEVEL, 0.0, 11), "11 points"),
    ("not down to 0 V", np.linspace(RESET_LEVEL, 0.1, 181), "ends at 0.1"),
    ("rising", np.linspace(0.0, RESET_LEVEL, 181), "does not fall"),
])
def test_bad_sweep_fails(tmp_path, case, vpix, message):
    print(f"test_transfer: a sweep that is {case} stops the reduction")
    path = write(tmp_path / "transfer.txt", vpix, I_FS + SLOPE * vpix)
    with pytest.raises(SizerError, match=message):
        transfer.read_sweep(path)


def test_no_current_at_full_scale_fails():
    print("test_transfer: a pixel that carries nothing at 0 V is an error")
    vpix, _ = sweep()
    with pytest.raises(SizerError, match="positive full-scale current"):
        transfer.reduce(vpix, np.zeros_like(vpix))
