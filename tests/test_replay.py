# Replay bound: 1 % or 0.5 ps, whichever is larger
import pytest

from qualtick import dataset, replay


@pytest.mark.parametrize("stored, fresh, agrees", [
    (100.0, 101.0, True), (100.0, 101.01, False), (101.01, 100.0, True), (100.0, 98.99, False),
    (10.0, 10.5, True), (10.0, 10.51, False), (10.51, 10.0, False),
    (-3.0, -3.5, True), (-3.0, -2.49, False),
])
def test_bound_just_past_each_limit(stored, fresh, agrees):
    assert replay.agrees(stored, fresh) is agrees


def test_empty_sample_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text("# nothing\n")
    with pytest.raises(dataset.DatasetError, match="lists no point"):
        replay.main(path)


def test_point_off_the_stored_grid_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text('[[point]]\ncell = "DFFHQNx1"\ncorner = "tt_0p70v_25c"\ngroup = "timing"\n'
                    'pin = "QN"\nrelated_pin = "CLK"\ntiming_type = "rising_edge"\ntable = "cell_rise"\nindex_1 = 41.0\nindex_2 = 5.76\n')
    with pytest.raises(dataset.DatasetError, match="not on the stored grid"):
        replay.main(path)


def test_point_without_its_pin_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text('[[point]]\ncell = "DFFHQNx1"\ncorner = "tt_0p70v_25c"\ngroup = "timing"\n'
                    'timing_type = "rising_edge"\ntable = "cell_rise"\nindex_1 = 40.0\nindex_2 = 5.76\n')
    with pytest.raises(dataset.DatasetError, match="point 1 has no pin"):
        replay.main(path)


def test_point_naming_no_arc_of_the_cell_fails():
    point = {"cell": "DHLx1", "pin": "Q", "related_pin": "SE", "timing_type": "combinational"}
    arcs = replay.common.load_cell("DHLx1")["delay"]
    assert replay.arc_of(arcs, dict(point, related_pin="D"), ("pin", "related_pin", "timing_type"))["deck"] == \
        "combinational"
    with pytest.raises(dataset.DatasetError, match="has no arc Q SE combinational"):
        replay.arc_of(arcs, point, ("pin", "related_pin", "timing_type"))


def test_asynchronous_point_takes_its_side_state_by_when():
    cell = replay.common.load_cell("DFFASRHQNx1")
    arc = replay.arc_of(cell["delay"], {"cell": "DFFASRHQNx1", "pin": "QN", "related_pin": "RESETN",
                                        "timing_type": "preset"}, ("pin", "related_pin", "timing_type"))
    side = replay.side_of(arc, "(CLK * !D * SETN)")
    print(f"RESETN to QN preset when (CLK * !D * SETN): side {side}")
    assert side == {"CLK": 1, "D": 0, "SETN": 1}
    # the kit's merged state names no D level, and the project keeps one table per state
    with pytest.raises(dataset.DatasetError, match="RESETN to QN preset has no side state"):
        replay.side_of(arc, "(CLK * SETN)")


def test_constraint_point_naming_a_start_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text('[[point]]\ncell = "DFFHQNx1"\ncorner = "tt_0p70v_25c"\ngroup = "constraint"\npin = "D"\n'
                    'related_pin = "CLK"\ntiming_type = "setup_rising"\ntable = "rise_constraint"\n'
                    'start = "settled"\nindex_1 = 40.0\nindex_2 = 40.0\n')
    with pytest.raises(dataset.DatasetError, match="point 1 names a start"):
        replay.main(path)


@pytest.mark.parametrize("bound, fresh, within", [
    (10.0, 10.5, True), (10.0, 10.51, False), (10.0, 2.0, True),
    (100.0, 101.0, True), (100.0, 101.01, False),
    (-40.0, -39.6, True), (-40.0, -39.49, False),
])
def test_bounded_start_just_past_its_bound_plus_tolerance(bound, fresh, within):
    assert replay.within_bound(bound, fresh) is within


@pytest.mark.parametrize("values, jobs", [
    ({"short": 10.25, "long": None, "settled": None},
     [("short", 10.25, "value"), ("long", 10.25, "bound"), ("settled", 10.25, "bound")]),
    # a later start searched above the first holds the value; the bound is the first start's value
    ({"short": -38.0, "long": -37.5, "settled": None},
     [("long", -37.5, "value"), ("settled", -38.0, "bound")]),
    ({"settled": 3.0, "conditioned": 4.0}, [("conditioned", 4.0, "value")]),
])
def test_entry_replays_its_holder_and_its_bounds(values, jobs):
    assert replay.entry_jobs(values) == jobs
