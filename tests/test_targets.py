"""Targets file checks"""
import pytest

from pixel_sizer import SizerError
from pixel_sizer.corners import read_corners, select
from pixel_sizer.targets import GOALS, RANGES, read_targets

GOOD = {
    "fullscale_current_ua": 1.0,
    "vcol": 3.0,
    "integration_range_v": 1.6,
    "c_col_pf": 1.0,
    "pitch_um": 15.0,
}


def write(folder, values, goals=None):
    path = folder / "targets.toml"
    text = "".join(f"{key} = {value!r}\n" for key, value in values.items())
    if goals is not None:
        text += "[goals]\n" + "".join(f"{key} = {value!r}\n" for key, value in goals.items())
    path.write_text(text)
    return path


def test_good_targets_read(tmp_path):
    assert read_targets(write(tmp_path, GOOD)) == dict(GOOD, goals={})
    assert read_targets(write(tmp_path, GOOD, {"fpn_pct": 0.5}))["goals"] == {"fpn_pct": 0.5}


@pytest.mark.parametrize("field", sorted(RANGES))
def test_each_field_just_past_its_limits(tmp_path, field):
    least, greatest = RANGES[field]
    for value in (least * 0.995, greatest * 1.005):
        print(f"test_targets: {field} = {value}")
        with pytest.raises(SizerError, match=field):
            read_targets(write(tmp_path, dict(GOOD, **{field: value})))


@pytest.mark.parametrize("field", sorted(RANGES))
def test_each_field_at_its_limits(tmp_path, field):
    for value in RANGES[field]:
        assert read_targets(write(tmp_path, dict(GOOD, **{field: value})))[field] == value


@pytest.mark.parametrize("goal", sorted(GOALS))
def test_goal_only_tightens_its_row(tmp_path, goal):
    row, greatest = GOALS[goal]
    assert read_targets(write(tmp_path, GOOD, {goal: greatest}))["goals"][goal] == greatest
    for value in (greatest * 1.005, 0.0):
        print(f"test_targets: goal {goal} = {value} against the {row} row's {greatest}")
        with pytest.raises(SizerError, match=f"goal {goal}"):
            read_targets(write(tmp_path, GOOD, {goal: value}))


def test_unknown_or_garbled_goal(tmp_path):
    with pytest.raises(SizerError, match="unknown goal settle_us"):
        read_targets(write(tmp_path, GOOD, {"settle_us": 1.0}))
    with pytest.raises(SizerError, match="goals.fpn_pct is not a number"):
        read_targets(write(tmp_path, GOOD, {"fpn_pct": "0.5"}))
    with pytest.raises(SizerError, match=r"\[goals\] is not a table"):
        read_targets(write(tmp_path, dict(GOOD, goals=0.5)))


def test_reset_level_is_the_sizer_s(tmp_path):
    # the sizer chooses the reset level, so a targets file that sets it is refused
    with pytest.raises(SizerError, match="unknown field vreset"):
        read_targets(write(tmp_path, dict(GOOD, vreset=1.8)))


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
