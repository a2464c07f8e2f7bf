# Leakage by one method per state: the continuation of the long idle and its checks
import pytest

from qualtick import leakage
from qualtick.decks import leakage as decks

COLD = "tt_0p50v_m40c_dvth50_direct"
END = decks.CONTINUATION_PS * 1e-12


def row(first, second, points=(100, 100), end=END):
    return {"current1": -first, "current2": -second, "points1": points[0], "points2": points[1], "end": end}


@pytest.mark.parametrize("first, second, accepted", [
    (100.0, 100.4, True), (100.4, 100.0, True), (100.0, 100.6, False), (100.6, 100.0, False),
])
def test_windows_just_inside_and_past_half_a_percent(first, second, accepted):
    if accepted:
        assert decks.continuation_current(row(first, second)) == pytest.approx((first + second) / 2)
    else:
        with pytest.raises(ValueError, match="more than 0.5% apart"):
            decks.continuation_current(row(first, second))


@pytest.mark.parametrize("points, accepted", [((50, 50), True), ((49, 120), False), ((120, 49), False)])
def test_window_of_49_points_is_refused(points, accepted):
    if accepted:
        assert decks.continuation_current(row(1.0, 1.0, points)) == 1.0
    else:
        with pytest.raises(ValueError, match="holds 49 time points, fewer than 50"):
            decks.continuation_current(row(1.0, 1.0, points))


def test_stopped_continuation_is_refused():
    with pytest.raises(ValueError, match="stopped at .* after 20000 time points"):
        decks.continuation_current(row(1.0, 1.0, end=0.5 * END))


def test_missing_window_figure_fails():
    garbled = row(1.0, 1.0)
    del garbled["points2"]
    with pytest.raises(KeyError):
        decks.continuation_current(garbled)


@pytest.mark.parametrize("found, reason", [
    (None, "was not compared"),
    ({"continuation": 100.0, "dc": 101.01, "difference": -0.0101}, "misses Newton DC"),
    ({"continuation": 100.0, "dc": 98.98, "difference": 0.0103}, "misses Newton DC"),
    ({"continuation": 100.0, "dc": "", "difference": "none"}, "no Newton DC point"),
    ({"continuation": "failed", "dc": "", "difference": "failed"}, "continuation failed"),
])
def test_state_whose_check_missed_is_not_labelled(found, reason):
    assert reason in leakage.check_verdict(found)


@pytest.mark.parametrize("difference", [0.0099, -0.0099])
def test_state_whose_check_agreed_is_labelled(difference):
    assert leakage.check_verdict({"continuation": 100.0, "dc": 100.0, "difference": difference}) is None


def test_coldest_corner_is_the_lowest_supply_then_the_coldest():
    assert leakage.coldest() == COLD


def test_continuation_against_newton_dc_at_tt():
    # one state of the three cells' comparison, CLK and D high with 0 stored
    rows = {label: found for label, *found in leakage.compare("DFFHQNx1", "tt_0p70v_25c")}
    continuation, dc, method, share = rows["110"]
    print(f"DFFHQNx1 110 at tt: continuation {continuation:.5g} pA, Newton DC {dc:.5g} pA ({method}), {share:+.3%}")
    assert method.startswith("newton") and abs(share) <= leakage.AGREEMENT


# The second simulation of cold leakage is a point of the cold replay (qualtick/coldreplay.py, a CI step):
# DFFHQNx1 with CLK and D high and 0 stored, continued from two 10 ms idles whose slow nets start at
# opposite rails, against its label within 5 %.


def test_walk_state_by_label_and_an_unknown_label_fails():
    from qualtick.decks import common
    cell = common.load_cell("DFFHQNx1")
    assert leakage.walk_state(cell, "110") == ((("CLK", 1), ("D", 1)), 0)
    with pytest.raises(leakage.LeakageError, match="no leakage state 119"):
        leakage.walk_state(cell, "119")
