# The cold replay's own route: its verdicts, its slow nets, its sample rule and its plumbing
import tomllib
from pathlib import Path

import pytest

from qualtick import coldreplay, dataset, replay
from qualtick.decks import common, start

COLD = "tt_0p50v_m40c_dvth50_direct"
SAMPLE = Path(__file__).parent / "cases" / "replay_sample.toml"
CELLS = ("DFFHQNx1", "DHLx1")


def test_label_as_stored_passes_and_moved_by_0p6_ps_fails():
    # a constraint near 5 ps, where the bound is 0.5 ps
    fresh = [5.0, 5.1]
    assert coldreplay.judge(5.0, fresh)[0]
    assert not coldreplay.judge(5.0 + 0.6, fresh)[0]
    assert not coldreplay.judge(5.0 - 0.6, [5.0, 4.9])[0]


@pytest.mark.parametrize("fresh", [[30.0, 30.6], [30.6, 30.0]])
def test_two_idles_apart_by_more_than_the_bound_fail(fresh):
    # each lies within 0.5 ps of the label, but not of each other
    ok, why = coldreplay.judge(30.3, fresh)
    assert not ok and "two idles differ" in why


@pytest.mark.parametrize("fresh, ok", [([7.9, 7.9], True), ([8.01, 7.9], False), ([7.9, 8.01], False)])
def test_bounded_start_from_either_idle_past_its_bound_fails(fresh, ok):
    # bound 7.5 ps: at most 7.5 + 0.5 ps
    assert coldreplay.judge(7.5, fresh, kind="bound")[0] is ok


def test_a_run_with_no_value_fails():
    assert not coldreplay.judge(5.0, [5.0, None])[0]
    assert not coldreplay.judge(5.0, [5.0])[0]


@pytest.mark.parametrize("library, fresh, ok", [
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 94.99, False),
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 17.99, False),
])
def test_off_grid_lookup_within_5_percent_or_2_ps(library, fresh, ok):
    assert coldreplay.lookup_verdict(library, fresh) is ok


def test_off_grid_point_is_inside_the_third_interval():
    index = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert coldreplay.off_grid(index) == 30.0
    assert coldreplay.off_grid(index) not in index


@pytest.mark.parametrize("early, late, slow", [
    ((("a", 0.100), ("b", 0.3)), (("a", 0.106), ("b", 0.3)), ("a",)),
    ((("a", 0.106), ("b", 0.3)), (("a", 0.100), ("b", 0.3)), ("a",)),
    ((("a", 0.100), ("b", 0.3)), (("a", 0.104), ("b", 0.3)), ()),
])
def test_slow_nets_moved_by_more_than_5_mv_in_either_direction(early, late, slow):
    state = lambda nodes: start.State((), 0, nodes, "transient")
    assert coldreplay.slow_nets(state(early), state(late)) == slow


def test_slow_nets_start_at_the_other_rail():
    walk = ".ic v(x1.a)=0.1\n.ic v(x1.b)=0.45\n.ic v(x1.c)=0.2"
    late = start.State((), 0, (("a", 0.12), ("b", 0.45), ("c", 0.2), ("d", 0.4)), "transient")
    lines = coldreplay.opposite_initial(walk, late, ("a", "b", "d"), 0.5).splitlines()
    assert lines == [".ic v(x1.a)=0.5", ".ic v(x1.b)=0", ".ic v(x1.c)=0.2", ".ic v(x1.d)=0"]
    with pytest.raises(start.StartError):
        coldreplay.opposite_initial(walk, late, ("e",), 0.5)


def test_cold_corner_goes_by_the_cold_route():
    corners = common.load_corners()
    assert coldreplay.is_cold(corners[COLD])
    assert not coldreplay.is_cold(corners["tt_0p70v_25c"])
    assert not coldreplay.is_cold(corners["tt_0p50v_125c_dvth50_direct"])


def rows_of(values):
    """Constraint rows of one table: {(index_1, index_2): {start: value}}."""
    rows = []
    for (i1, i2), starts in values.items():
        for how, value in starts.items():
            rows.append(("constraint", "D", "CLK", "setup_rising", "rise_constraint", "", i1, i2, value, how))
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_first_entry_in_index_order_whatever_the_row_order(order):
    entries = {(10.0, 5.0): {"short": 4.0, "long": None, "settled": None},
               (5.0, 10.0): {"short": 3.0, "long": None, "settled": None},
               (5.0, 20.0): {"short": 1.0, "long": None, "settled": 2.0}}
    rows = rows_of(entries)[::order]
    points = coldreplay.pick(rows, "X", COLD)
    assert [(p["index_1"], p["index_2"]) for p in points] == [(5.0, 10.0), (5.0, 20.0)]


def test_committed_cold_points_are_the_rules_pick(header):
    sample = tomllib.loads(SAMPLE.read_text())["point"]
    committed = [point for point in sample if point["corner"] == COLD]
    picked = []
    for number, cell in enumerate(CELLS):
        rows, _ = dataset.read(Path("data/direct") / COLD / f"{cell}.csv", common.indices(common.load_cell(cell), header),
                               cell, COLD)
        picked += coldreplay.pick(rows, cell, COLD, leakage_first=number == 0)
    assert committed == picked


def test_cold_replay_reads_the_label_and_fails_a_label_moved_by_0p6_ps(tmp_path, header, monkeypatch):
    # the simulation is replaced by the values that it gave; the label file is a copy with one value moved
    point = dict(cell="DFFHQNx1", corner=COLD, group="constraint", pin="D", related_pin="CLK",
                 timing_type="setup_rising", table="rise_constraint", index_1=5.0, index_2=5.0)
    source = Path("data/direct") / COLD / "DFFHQNx1.csv"
    rows, _ = dataset.read(source, common.indices(common.load_cell("DFFHQNx1"), header), "DFFHQNx1", COLD)
    values = dataset.constraint_entries(rows)[("constraint", "D", "CLK", "setup_rising", "rise_constraint", "", 5.0,
                                               5.0)]
    holder = dataset.holder(values)
    stored = values[holder]
    calls = []

    searched = [value for value in values.values() if value is not None]

    def simulated(point, header, corners, starts, how):
        # each start gives its own stored value, a bounded one the smallest searched value
        calls.append(how)
        return values[how] if values[how] is not None else min(searched)

    monkeypatch.setattr(replay, "simulate", simulated)
    monkeypatch.setattr(coldreplay, "off_grid_delays", lambda *args: {})
    corners = common.load_corners()
    assert coldreplay.measure([point], header, corners) == 0
    bounded = [how for how, value in values.items() if value is None]
    assert calls == [holder, holder] + [how for how in bounded for _ in range(2)]

    moved = tmp_path / "DFFHQNx1.csv"
    text = source.read_text().splitlines()
    prefix = "constraint,D,CLK,setup_rising,rise_constraint,,5,5,"
    hits = [k for k, line in enumerate(text) if line.startswith(prefix) and line.endswith("," + holder)]
    assert len(hits) == 1
    fields = text[hits[0]].split(",")
    fields[8] = f"{stored + 0.6:.5g}"
    text[hits[0]] = ",".join(fields)
    moved.write_text("\n".join(text) + "\n")
    assert coldreplay.measure([point], header, corners, path_of=lambda p: moved) == 1


@pytest.mark.parametrize("stored, fresh, ok", [
    (10.0, [10.49, 10.3], True), (10.0, [10.51, 10.3], False), (10.0, [9.49, 9.6], False),
])
def test_leakage_point_within_5_percent(stored, fresh, ok):
    assert coldreplay.judge(stored, fresh, coldreplay.leakage_agrees)[0] is ok


def test_garbled_cold_point_fails(header):
    point = dict(cell="DFFHQNx1", corner=COLD, group="timing", pin="QN", related_pin="CLK", table="cell_rise",
                 index_1=5.0, index_2=0.72)
    with pytest.raises(dataset.DatasetError, match="has no timing_type"):
        coldreplay.measure([point], header, common.load_corners())


def test_cold_replay_fails_a_point_off_the_stored_grid(header):
    point = dict(cell="DFFHQNx1", corner=COLD, group="timing", pin="QN", related_pin="CLK", timing_type="rising_edge",
                 table="cell_rise", index_1=7.0, index_2=0.72)
    with pytest.raises(dataset.DatasetError, match="not on the stored grid"):
        coldreplay.measure([point], header, common.load_corners())


def test_leakage_state_by_its_when():
    cell = common.load_cell("DFFHQNx1")
    assert coldreplay.leakage_state(cell, "(CLK * D * QN)") == ((("CLK", 1), ("D", 1)), 0)
    with pytest.raises(dataset.DatasetError, match="no leakage state when"):
        coldreplay.leakage_state(cell, "(CLK * !D * QN * X)")
