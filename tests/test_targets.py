"""Targets file checks"""
import pytest

from pixel_sizer import SizerError
from pixel_sizer.corners import read_corners, select
from pixel_sizer.targets import RANGES, read_targets

GOOD = {
    "fullscale_current_ua": 1.0,
    "vcol": 3.0,
    "vreset": 1.8,
    "integration_range_v": 1.6,
    "c_col_pf": 1.0,
}


def write(folder, values):
    path = folder / "targets.toml"
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in values.items()))
    return path


def test_good_targets_read(tmp_path):
    assert read_targets(write(tmp_path, GOOD)) == GOOD


@pytest.mark.parametrize("field", sorted(RANGES))
def test_each_field_just_past_its_limits(tmp_path, field):
    least, greatest = RANGES[field]
    for value in (least * 0.995, greatest * 1.005):
        values = dict(GOOD, **{field: value})
        if field == "integration_range_v":
            values["vreset"] = 2.1
        print(f"test_targets: {field} = {value}")
        with pytest.raises(SizerError, match=field):
            read_targets(write(tmp_path, values))


@pytest.mark.parametrize("field", sorted(RANGES))
def test_each_field_at_its_limits(tmp_path, field):
    for value in RANGES[field]:
        values = dict(GOOD, **{field: value})
        if field == "integration_range_v":
            values["vreset"] = 2.1
        values["integration_range_v"] = min(values["integration_range_v"], values["vreset"])
        assert read_targets(write(tmp_path, values))[field] == value


def test_reset_level_just_above_2v1(tmp_path):
    with pytest.raises(SizerError, match="vreset = 2.11"):
        read_targets(write(tmp_path, dict(GOOD, vreset=2.11)))


def test_range_above_reset_level(tmp_path):
    with pytest.raises(SizerError, match="integration_range_v"):
        read_targets(write(tmp_path, dict(GOOD, vreset=1.7, integration_range_v=1.75)))


def test_missing_file(tmp_path):
    with pytest.raises(SizerError, match="missing"):
        read_targets(tmp_path / "targets.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("fullscale_current_ua = = 1.0\n")
    with pytest.raises(SizerError, match="unreadable"):
        read_targets(path)


def test_missing_field(tmp_path):
    values = dict(GOOD)
    del values["c_col_pf"]
    with pytest.raises(SizerError, match="c_col_pf is missing"):
        read_targets(write(tmp_path, values))


def test_unknown_field(tmp_path):
    with pytest.raises(SizerError, match="unknown field m2_speed"):
        read_targets(write(tmp_path, dict(GOOD, m2_speed=1.0)))


def test_text_in_place_of_a_number(tmp_path):
    with pytest.raises(SizerError, match="vcol is not a number"):
        read_targets(write(tmp_path, dict(GOOD, vcol="3.0")))


def test_unknown_corner():
    with pytest.raises(SizerError, match="unknown corner xx_cold"):
        select("tt,xx_cold")


def test_corners_in_the_order_asked():
    assert [corner.name for corner in select("sf_cold,tt")] == ["sf_cold", "tt"]
    assert [corner.name for corner in select("tt,sf_cold")] == ["tt", "sf_cold"]
    assert len(select("all")) == 11


def test_missing_or_garbled_specification(tmp_path):
    with pytest.raises(SizerError, match="specification file is missing"):
        read_corners(tmp_path / "column.limits.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(SizerError, match="unreadable"):
        read_corners(garbled)


def test_capacitor_corner_of_each_corner(tmp_path):
    print("test_targets: the capacitor corner follows cap, nominal where it is not given")
    assert {corner.name: corner.cap for corner in select("tt,ss_cold,ff_hot")} == {
        "tt": "nom", "ss_cold": "high", "ff_hot": "low"}
    odd = tmp_path / "odd.toml"
    odd.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\ncap = "mid"\n')
    with pytest.raises(SizerError, match="mid"):
        read_corners(odd)
