# Feature box of the predicted corners
import dataclasses

import pytest

from qualtick import features, kit, liberty
from qualtick.decks import common


def predicted(**changes):
    corner = common.corner("tt_0p55v_125c_dvth40")
    return dataclasses.replace(corner, **changes)


def test_corners_of_the_specification_are_inside():
    for corner in common.load_corners().values():
        print(f"  {corner.name}: {features.library_kind(corner)}")
        assert features.flags(corner) == []


def test_library_kind():
    corners = common.load_corners()
    assert features.library_kind(corners["tt_0p70v_25c"]) == "direct"
    assert features.library_kind(corners["tt_0p50v_125c_dvth50_direct"]) == "direct"
    assert features.library_kind(corners["tt_0p55v_m40c_dvth40"]) == "predicted"


@pytest.mark.parametrize("temp", [-40.0, 125.0, 25.0])
def test_temperature_inside_is_not_flagged(temp):
    assert features.extrapolation(temp) is None
    assert features.flags(predicted(temp=temp)) == []


@pytest.mark.parametrize("temp", [-40.1, 125.1])
def test_temperature_past_a_limit_is_flagged(temp):
    flag = features.extrapolation(temp)
    assert "model extrapolation" in flag and f"{temp:g}" in flag
    assert features.flags(predicted(temp=temp)) == [f"tt_0p55v_125c_dvth40: {flag}"]


@pytest.mark.parametrize("name, value", [("vdd", 0.50), ("vdd", 0.77), ("dvth", 0.0), ("dvth", 0.050)])
def test_supply_and_shift_at_a_limit_are_accepted(name, value):
    features.check_predicted(predicted(**{name: value}))


@pytest.mark.parametrize("name, value", [("vdd", 0.499), ("vdd", 0.771), ("dvth", -0.001), ("dvth", 0.051)])
def test_supply_and_shift_past_a_limit_are_refused(name, value):
    with pytest.raises(features.FeatureError, match=f"{name} {value:g} V lies outside the feature box"):
        features.check_predicted(predicted(**{name: value}))
    with pytest.raises(kit.KitError):
        features.flags(predicted(**{name: value}))


def test_direct_corner_outside_the_box_is_not_refused():
    corner = dataclasses.replace(common.corner("tt_0p50v_125c_dvth50_direct"), vdd=0.45, dvth=0.06)
    features.check_predicted(corner)


def test_library_comment_carries_the_flag(header):
    corner = dataclasses.replace(common.corner("tt_0p70v_25c"), temp=150.0)
    flags = features.flags(corner)
    text = liberty.header_for(header, corner, "qualtick_hot", flags)
    comment = next(line for line in text.splitlines() if line.strip().startswith("comment"))
    print(f"  {comment.strip()}")
    assert "temperature 150 C lies outside -40 to 125 C: model extrapolation" in comment
    plain = liberty.header_for(header, common.corner("tt_0p70v_25c"), "qualtick_tt")
    assert "extrapolation" not in plain


def test_header_without_comment_fails(header):
    bare = dataclasses.replace(header, text=header.text.replace("comment", "remark"))
    with pytest.raises(kit.KitError, match="no comment attribute"):
        liberty.header_for(bare, common.corner("tt_0p70v_25c"), "qualtick_tt")
