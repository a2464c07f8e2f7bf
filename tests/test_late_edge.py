# Written hold against a plain transient whose data moved late in the clock-low phase
import re
from pathlib import Path

import pytest

from qualtick import characterise, dataset, kit, lateedge, spice
from qualtick.decks import common, constraint, start

CORNER = "tt_0p50v_125c_dvth50_direct"


# The fault of the issue "SDFHx2 hold at 0.50 V, 125 C is 3.5 to 7 ps short of what the cell needs":
# D of SDFHx2 (SE and SI low) back at 1 in the middle of the clock-low phase, 1138 ps before the
# measured edge at this corner, needs 64.25 ps of fall hold at 320/320 ps in this transient; the
# label from the earlier settled and conditioned starts was 57 ps and failed here (delay 393.46 ps
# against a limit of 335.60 ps). The late start's label passes, and 2 ps below it the same transient
# fails, so the check can tell them apart.
@pytest.mark.parametrize("name, pin, when, table, d_slew, clock_slew", [
    ("SDFHx2", "D", "(!SE * !SI)", "fall_constraint", 320.0, 320.0),
])
def test_written_hold_holds_with_the_previous_edge_in_the_clock_low_phase(name, pin, when, table, d_slew,
                                                                          clock_slew, header):
    corner = common.corner(CORNER)
    cell = common.load_cell(name)
    arc = next(a for a in cell["constraint"] if a["pin"] == pin and a["timing_type"] == "hold_rising")
    side = next(s for s in arc.get("sides") or [{}] if constraint.side_when(s) == when) or None
    rows, _ = dataset.read(f"data/direct/{CORNER}/{name}.csv", common.indices(cell, header), name, CORNER)
    first, second, values = dataset.table(dataset.larger_of_starts(rows), "constraint", pin, "CLK", "hold_rising",
                                          table, when)
    written = values[first.index(d_slew)][second.index(clock_slew)]
    half_period = constraint.history_half(corner, header)
    far = constraint.far_skew(corner, d_slew, clock_slew)
    netlist = kit.write_netlist(name)
    rows, after = lateedge.plain_rows(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew,
                                      0.5 * half_period, [written, written - 2.0], use_cache=False)
    reference, found = lateedge.verdicts(rows, after, corner.vdd)
    for skew, (delay, passes) in zip((written, written - 2.0), found):
        print(f"{name} {pin} hold {table} when {when} at {d_slew:g}/{clock_slew:g} ps, previous edge "
              f"{0.5 * half_period:g} ps before the measured edge: reference {reference:.2f} ps at {far:g} ps, "
              f"{delay:.2f} ps at {skew:g} ps (written {written:g} ps, limit "
              f"{(1 + lateedge.PUSHOUT) * reference:.2f} ps): {'passes' if passes else 'fails'}")
    assert [passes for _, passes in found] == [True, False]


# The late start's cycle and deck

def arc_of(cell, timing_type, pin="D"):
    return next(a for a in cell["constraint"] if a["timing_type"] == timing_type and a["pin"] == pin)


@pytest.mark.parametrize("name, pin, table, side, before, stored, edges", [
    # a flop's hold: the cycle captures the new value and leaves the pin there, with no edge back
    ("DFFHQNx1", "D", "rise_constraint", None, (("CLK", 0), ("D", 1)), 0, ((0, "CLK", 1), (1, "CLK", 0))),
    ("DFFHQNx1", "D", "fall_constraint", None, (("CLK", 0), ("D", 0)), 1, ((0, "CLK", 1), (1, "CLK", 0))),
    # the clock gate's latch is open with CLK low, so it passes the new level before the deck starts
    ("ICGx2", "ENA", "rise_constraint", {"SE": 0}, (("CLK", 0), ("ENA", 1), ("SE", 0)), 1,
     ((0, "CLK", 1), (1, "CLK", 0))),
])
def test_late_cycle_leaves_the_pin_at_its_new_level(name, pin, table, side, before, stored, edges):
    cell = common.load_cell(name)
    arc = arc_of(cell, "hold_rising", pin)
    found = constraint.conditioning(cell, arc, table, side, late=True)
    levels, late_stored = constraint.late_levels(cell, arc, table, side)
    print(f"{name} {pin} hold {table}: cycle {found}, deck starts at {levels} holding {late_stored}")
    assert found == (before, stored, edges, 2)
    new = 1 if table == "rise_constraint" else 0
    assert dict(levels)[pin] == new
    # the short start's cycle of the same table moves the pin back in the clock-high phase
    short = constraint.conditioning(cell, arc, table, side)
    assert (0.5, pin, 1 - new) in short[2]


@pytest.mark.parametrize("name, timing_type, pin", [("DFFHQNx1", "setup_rising", "D"),
                                                    ("DHLx1", "hold_falling", "D"),
                                                    ("ICGx2", "setup_rising", "ENA")])
def test_late_start_of_a_setup_or_a_falling_clock_edge_is_refused(name, timing_type, pin):
    cell = common.load_cell(name)
    arc = arc_of(cell, timing_type, pin)
    with pytest.raises(spice.DeckError, match="late start is built for a hold at a rising clock edge only"):
        constraint.conditioning(cell, arc, "rise_constraint", None, late=True)
    assert constraint.LATE not in constraint.table_starts(arc)


def test_late_start_is_a_start_of_every_hold_at_a_rising_edge():
    for name in ("DFFHQNx1", "DFFHQx4", "SDFHx2", "DFFASRHQNx1", "ICGx2", "DHLx1"):
        cell = common.load_cell(name)
        for arc in cell["constraint"]:
            assert (constraint.LATE in constraint.table_starts(arc)) == (arc["timing_type"] == "hold_rising")


@pytest.mark.parametrize("corner_name, d_slew, clock_slew, longer", [
    # at tt the far skew at 320 ps on D and 5 ps on CLK (393.75 ps) is shorter than D's full ramp
    ("tt_0p70v_25c", 320.0, 5.0, "ramp"),
    ("tt_0p70v_25c", 320.0, 320.0, "far"),
    ("tt_0p50v_125c_dvth50_direct", 320.0, 5.0, "far"),
])
def test_late_gap_takes_the_longer_of_far_skew_and_ramp(header, corner_name, d_slew, clock_slew, longer):
    corner = common.corner(corner_name)
    wave = common.Wave(header, corner.vdd)
    far = constraint.far_skew(corner, d_slew, clock_slew)
    ramp = wave.start(d_slew) + wave.end(d_slew) + 1.0
    gap = constraint.late_gap(corner, wave, d_slew, clock_slew)
    _, _, t0 = constraint.timeline(corner, wave, d_slew, clock_slew)
    _, _, late_t0 = constraint.timeline(corner, wave, d_slew, clock_slew, how=constraint.LATE)
    print(f"{corner_name} {d_slew:g}/{clock_slew:g}: far {far:g}, ramp {ramp:.3f}, gap {gap:.3f}, t0 {t0:.3f}, "
          f"late t0 {late_t0:.3f}")
    assert gap == (ramp if longer == "ramp" else far) and gap == max(far, ramp)
    # the late deck starts earlier only by what the ramp needs beyond the far skew
    assert late_t0 - t0 == pytest.approx(gap - far)


def evaluate(expression, values):
    """A deck's brace expression in seconds, with its parameters in ps."""
    text = re.sub(r"(\d)p\b", r"\1e-12", expression)
    for name, value in values.items():
        text = re.sub(rf"\b{name}\b", f"({value}e-12)", text)
    return eval(text, {"max": max, "min": min})


def data_edges_of(deck_text):
    """50 % times of the Vdata source's edges, as brace expressions in deck order."""
    source = deck_text[deck_text.index("Vdata "):].split("\nV", 1)[0].split("\nX", 1)[0]
    halves = []
    for t50, offset in re.findall(r"\{(.+?)\+\(([-+0-9.e]+)\)\*sd\}", source):
        if t50 not in halves:
            halves.append(t50)
    return halves


@pytest.mark.parametrize("corner_name, table, d_slew, clock_slew, skew", [
    ("tt_0p70v_25c", "fall_constraint", 80.0, 40.0, 12.0),
    ("tt_0p70v_25c", "rise_constraint", 80.0, 40.0, -9.0),
    ("tt_0p70v_25c", "fall_constraint", 320.0, 5.0, 15.0),
    ("tt_0p50v_125c_dvth50_direct", "fall_constraint", 320.0, 320.0, 57.0),
])
def test_late_deck_moves_the_pin_back_the_gap_before_the_clock_edge(header, corner_name, table, d_slew,
                                                                    clock_slew, skew):
    # read from the rendered search deck: the pin starts at its new level, moves back to its old level
    # late_gap before the measured clock edge (or before its own measured edge where a negative skew
    # puts that first), then to the new level at the skew
    corner = common.corner(corner_name)
    cell = common.load_cell("DFFHQNx1")
    arc = arc_of(cell, "hold_rising")
    netlist = kit.write_netlist("DFFHQNx1")
    wave = common.Wave(header, corner.vdd)
    levels, stored = constraint.late_levels(cell, arc, table)
    nodes = common.cell_nodes(cell, netlist)
    state = start.State(levels, stored, tuple((node, 0.0) for node in nodes), "test")
    deck = constraint.deck(cell, corner, header, netlist, state, arc, table, d_slew, [clock_slew],
                           {clock_slew: constraint.search.Reference(50.0, 50.0, 5.0)}, how=constraint.LATE)
    t0 = float(re.search(r"alterparam t0 = ([-+0-9.e]+)p", deck.text).group(1))
    new = 1 if table == "rise_constraint" else 0
    first = re.search(r"Vdata D 0 PWL\(\n\+ 0 ([-0-9.e]+)", deck.text).group(1)
    assert float(first) == pytest.approx(new * corner.vdd)
    back, measured = data_edges_of(deck.text)
    values = {"t0": t0, "sd": d_slew, "sc": clock_slew, "skew": skew}
    gap = constraint.late_gap(corner, wave, d_slew, clock_slew)
    back_at, measured_at = evaluate(back, values) * 1e12, evaluate(measured, values) * 1e12
    print(f"{corner_name} {table} {d_slew:g}/{clock_slew:g} skew {skew:g}: t0 {t0:.2f} ps, back at {back_at:.2f} ps, "
          f"measured edge at {measured_at:.2f} ps, gap {gap:.2f} ps")
    assert back_at == pytest.approx(t0 - gap + min(skew, 0.0), abs=1e-6)
    assert measured_at == pytest.approx(t0 + skew, abs=1e-6)
    # the back edge's ramp starts after the deck's start and ends before the measured edge's begins
    assert back_at - wave.start(d_slew) >= 0 and back_at + wave.end(d_slew) < measured_at - wave.start(d_slew)


def test_late_deck_back_edge_inside_the_deck_at_the_lowest_skew(header):
    # at the bottom of the search's skew range, minus the far skew, the back edge is earliest
    corner = common.corner("tt_0p70v_25c")
    wave = common.Wave(header, corner.vdd)
    for d_slew, clock_slew in ((320.0, 5.0), (5.0, 320.0), (320.0, 320.0)):
        far, _, t0 = constraint.timeline(corner, wave, d_slew, clock_slew, how=constraint.LATE)
        earliest = t0 - constraint.late_gap(corner, wave, d_slew, clock_slew) - far
        assert earliest - wave.start(d_slew) >= constraint.IDLE_PS - 1e-9


# Label files with the late start

def hold_row(value, how, sd=5.0, sc=5.0, table="rise_constraint"):
    return ("constraint", "D", "CLK", "hold_rising", table, "", sd, sc, value, how)


def setup_row(value, how, sd=5.0, sc=5.0):
    return ("constraint", "D", "CLK", "setup_rising", "rise_constraint", "", sd, sc, value, how)


def three(values, row):
    return [row(value, how) for value, how in zip(values, dataset.STARTS)]


def test_file_with_the_late_start_at_every_hold_reads():
    rows = three((10.0, 9.0, 8.0), setup_row) + three((5.0, None, 4.0), hold_row) + [hold_row(7.5, "late")]
    entries = dataset.constraint_entries(rows)
    assert dataset.has_late(rows)
    merged = dataset.larger_of_starts(rows)
    assert [row[8] for row in merged] == [10.0, 7.5]


def test_file_without_the_late_start_reads_as_labelled_before_it():
    rows = three((10.0, 9.0, 8.0), setup_row) + three((5.0, None, 4.0), hold_row)
    assert not dataset.has_late(rows)
    assert [row[8] for row in dataset.larger_of_starts(rows)] == [10.0, 5.0]


def test_hold_without_the_late_start_in_a_file_that_has_it_fails():
    rows = (three((5.0, None, 4.0), hold_row) + [hold_row(7.5, "late")]
            + three((6.0, None, 4.0), lambda v, h: hold_row(v, h, sd=10.0)))
    with pytest.raises(dataset.DatasetError, match="at 10/5 has no late value"):
        dataset.constraint_entries(rows)


def test_late_start_at_a_setup_fails():
    rows = three((10.0, 9.0, 8.0), setup_row) + [setup_row(11.0, "late")]
    with pytest.raises(dataset.DatasetError, match="has no start of short, long, settled"):
        dataset.constraint_entries(rows)


@pytest.mark.parametrize("late, short, holder", [(7.5, 5.0, "late"), (5.0, 7.5, "short"), (5.0, 5.0, "short")])
def test_late_holds_the_written_value_only_when_larger(late, short, holder):
    values = {"short": short, "long": None, "settled": 4.0, "late": late}
    assert dataset.holder(values) == holder


def test_late_run_round_trip(tmp_path):
    indices = {"constraint": [5.0, 10.0]}
    rows = [row for sd in (5.0, 10.0) for sc in (5.0, 10.0)
            for row in [hold_row(5.0, "short", sd, sc), hold_row(None, "long", sd, sc),
                        hold_row(4.0, "settled", sd, sc), hold_row(None, "late", sd, sc)]]
    path = tmp_path / "cell.csv"
    dataset.write(path, rows, "DFFHQNx1", "tt", indices, "first run", late_run="late run of the test")
    back, found = dataset.read(path, indices, "DFFHQNx1", "tt")
    assert found["late_run"] == "late run of the test" and found["run"] == "first run"
    assert back == rows


# Adding the late start to a file labelled before it

def test_add_late_checks_each_entry_at_its_written_value(monkeypatch):
    rows = []
    for sd in (5.0, 10.0):
        for sc in (5.0, 10.0):
            rows += [setup_row(20.0, how, sd, sc) for how in dataset.STARTS]
            rows += [hold_row(3.0, "short", sd, sc), hold_row(None, "long", sd, sc), hold_row(4.0, "settled", sd, sc)]
    rows = [row for row in rows if not (row[3] == "hold_rising" and row[4] == "fall_constraint")]
    seen = []

    class Deck:
        seconds = 0.0

    def fake_rows(cell, corner, header, netlist, starts, references, arc, table, grid, written, *args, **kwargs):
        seen.append((arc["timing_type"], table, dict(written)))
        deck = Deck()
        deck.arc, deck.table, deck.when, deck.start = arc, table, "", constraint.LATE
        # above the written value at 10/5 ps, a bound elsewhere
        deck.results = [dict(sd=sd, sc=sc, value=6.0 if (sd, sc) == (10.0, 5.0) else value,
                             bound=0 if (sd, sc) == (10.0, 5.0) else 1, trials=1)
                        for (sd, sc), value in written.items()]
        return [deck]

    class FakeStarts:
        def __init__(self, *args):
            pass

        def walk(self):
            return None, None

        def conditioned_count(self):
            return 0

    monkeypatch.setattr(characterise, "late_rows", fake_rows)
    monkeypatch.setattr(characterise.start, "Starts", FakeStarts)
    out, info = characterise.add_late("DFFHQNx1", "tt_0p70v_25c", rows)
    # only the hold table that the file holds is checked, at the written value of each entry
    assert seen == [("hold_rising", "rise_constraint", {(5.0, 5.0): 4.0, (5.0, 10.0): 4.0, (10.0, 5.0): 4.0,
                                                         (10.0, 10.0): 4.0})]
    late = [row for row in out if row[9] == "late"]
    assert [(row[6], row[7], row[8]) for row in late] == [(5.0, 5.0, None), (5.0, 10.0, None), (10.0, 5.0, 6.0),
                                                         (10.0, 10.0, None)]
    # each late row follows its entry's other starts
    where = out.index(late[2])
    assert out[where - 1] == hold_row(4.0, "settled", 10.0, 5.0)
    assert info["above_written"] == 1 and info["bounds"] == 3
    assert [row[8] for row in dataset.larger_of_starts(out) if row[3] == "hold_rising"] == [4.0, 4.0, 6.0, 4.0]
    with pytest.raises(dataset.DatasetError, match="already hold the late start"):
        characterise.add_late("DFFHQNx1", "tt_0p70v_25c", out)


# The plain-transient check

def test_bisection_closes_on_the_grid():
    calls = []

    def passes(skews):
        calls.append(list(skews))
        return [skew >= 12.75 for skew in skews]
    assert lateedge.bisect(passes, -100.0, 100.0) == 12.75
    assert all(abs(skew / 0.25 - round(skew / 0.25)) < 1e-9 for call in calls for skew in call)


@pytest.mark.parametrize("low, high, match", [(13.0, 100.0, "low end 13 ps already passes"),
                                              (-100.0, 12.5, "high end 12.5 ps still fails"),
                                              (5.0, 5.0, "is empty")])
def test_bisection_with_an_end_on_the_wrong_side_fails(low, high, match):
    with pytest.raises(lateedge.LateError, match=match):
        lateedge.bisect(lambda skews: [skew >= 12.75 for skew in skews], low, high)


def test_bisection_run_limit_just_past_fails():
    # 800 grid cells close in 1 + 5 runs of three trials (each cuts the bracket to a quarter or less)
    def passes(skews):
        return [skew >= 12.75 for skew in skews]
    runs = []

    def counted(skews):
        runs.append(skews)
        return passes(skews)
    lateedge.bisect(counted, -100.0, 100.0)
    needed_runs = len(runs)
    assert lateedge.bisect(passes, -100.0, 100.0, limit=needed_runs) == 12.75
    with pytest.raises(lateedge.LateError, match="not closed within"):
        lateedge.bisect(passes, -100.0, 100.0, limit=needed_runs - 1)


def plain_rows(*trials, reference=(100e-12, 10e-12)):
    rows = [dict(number=0, delay=reference[0], settle=reference[1], before=0.0, extreme=0.7)]
    for number, (delay, extreme) in enumerate(trials, 1):
        rows.append(dict(number=number, delay=delay, settle=10e-12, before=0.0, extreme=extreme))
    return rows


def test_trial_verdicts_at_the_pushout_limit():
    # rising output, reference 100 ps: 110 ps passes, 110.01 ps fails; a lost capture (extreme below 90 %)
    # and no output edge (-1) fail
    reference, found = lateedge.verdicts(plain_rows((110e-12, 0.64), (110.01e-12, 0.64), (105e-12, 0.62),
                                                    (-1, 0.0)), 1, 0.7)
    assert reference == pytest.approx(100.0)
    assert [ok for _, ok in found] == [True, False, False, False]


def test_trial_verdicts_of_a_falling_output():
    reference, found = lateedge.verdicts([dict(number=0, delay=50e-12, settle=5e-12, before=0.7, extreme=0.0),
                                          dict(number=1, delay=54e-12, settle=5e-12, before=0.7, extreme=0.069),
                                          dict(number=2, delay=54e-12, settle=5e-12, before=0.7, extreme=0.071)],
                                         0, 0.7)
    assert [ok for _, ok in found] == [True, False]


@pytest.mark.parametrize("rows, match", [
    ([dict(number=0, delay=100e-12, settle=1e-11, before=0.0, extreme=0.7)], "at least one trial"),
    ([dict(number=0, delay=-1, settle=1e-11, before=0.0, extreme=0.7),
      dict(number=1, delay=1e-10, settle=1e-11, before=0.0, extreme=0.7)], "no output edge at the far skew"),
    ([dict(number=0, delay=1e-10, settle=1e-11, before=0.0, extreme=0.7),
      dict(number=1, delay="garbled", settle=1e-11, before=0.0, extreme=0.7)], "does not parse"),
    ([dict(number=0, delay=1e-10, settle=1e-11, before=0.0, extreme=0.7),
      dict(number=1, delay=1e-10, settle=1e-11, extreme=0.7)], "does not parse"),
    ([dict(number=0, delay=1e-10, settle=1e-11, before=0.0, extreme=0.7),
      dict(number=1, delay=1e-10, settle=1e-11, before=0.7, extreme=0.7)], "not at its old level"),
])
def test_missing_or_garbled_plain_rows_fail(rows, match):
    with pytest.raises(lateedge.LateError, match=match):
        lateedge.verdicts(rows, 1, 0.7)


@pytest.mark.parametrize("value, expected", [(30.0, 2.0), (40.0, 2.0), (41.0, 2.05), (-60.0, 3.0)])
def test_bound_is_the_larger_of_five_percent_and_two_ps(value, expected):
    assert lateedge.bound(value) == pytest.approx(expected)


@pytest.mark.parametrize("written, needed, covers", [
    # 5 % binds: short by 3.15 of 3.1575 ps covers, by 3.2 of 3.16 ps does not
    (60.0, 63.15, True), (60.0, 63.2, False),
    # 2 ps binds: short by 2.0 covers, by 2.01 does not
    (10.0, 12.0, True), (10.0, 12.01, False),
    # a written value above the need covers
    (60.0, 57.0, True),
])
def test_written_value_covers_within_the_bound(written, needed, covers):
    labels = three((written, None, written - 10.0), lambda v, h: hold_row(v, h, sd=320.0, sc=320.0))
    row = ("D", "hold_rising", "rise_constraint", "", "late", 915.0, needed)
    [(_, found_written, shortfall, found)] = lateedge.compare([row], labels, 320.0, 320.0)
    assert found_written == written and shortfall == pytest.approx(needed - written)
    assert found is covers


def test_compare_with_an_entry_the_labels_lack_fails():
    labels = three((60.0, None, 50.0), lambda v, h: hold_row(v, h, sd=320.0, sc=320.0))
    row = ("D", "hold_rising", "fall_constraint", "", "late", 915.0, 50.0)
    with pytest.raises(lateedge.LateError, match="no D hold_rising fall_constraint"):
        lateedge.compare([row], labels, 320.0, 320.0)


def test_overlapping_edges_of_one_source_fail(header):
    edges = [lateedge.edge(header, 100.0, 80.0, True, 0.7), lateedge.edge(header, 150.0, 80.0, False, 0.7)]
    with pytest.raises(lateedge.LateError, match="overlap"):
        lateedge.pwl(0, edges, 0.7)


def test_plain_check_of_a_falling_clock_edge_or_a_glitch_is_refused(header):
    corner = common.corner("tt_0p70v_25c")
    latch = common.load_cell("DHLx1")
    with pytest.raises(lateedge.LateError, match="falling closing edge"):
        lateedge.plain_deck(latch, corner, header, "unused", arc_of(latch, "hold_falling"), "rise_constraint", None,
                            40.0, 40.0, 500.0, [0.0])
    gate = common.load_cell("ICGx2")
    arc = arc_of(gate, "hold_rising", "ENA")
    glitch = next(t for t in ("rise_constraint", "fall_constraint") if constraint.event_kind(arc, t) == "glitch")
    with pytest.raises(lateedge.LateError, match="event glitch"):
        lateedge.plain_deck(gate, corner, header, "unused", arc, glitch, {"SE": 0}, 40.0, 40.0, 500.0, [0.0])


def test_late_label_against_a_plain_transient(header):
    # second simulation of the late start: SDFHx2's D fall hold when !SE * !SI at 320/320 ps at 0.50 V,
    # 125 C, the label's late value against the least passing skew of a plain transient (a DC point
    # with no node set, 1 ps step) with D back at 1 the late gap before the clock
    # edge; the short start's history needs some 5 ps less there, so a late edge misplaced to the short
    # start's shows
    corner = common.corner(CORNER)
    cell = common.load_cell("SDFHx2")
    arc = arc_of(cell, "hold_rising")
    side = {"SE": 0, "SI": 0}
    rows, _ = dataset.read(f"data/direct/{CORNER}/SDFHx2.csv", common.indices(cell, header), "SDFHx2", CORNER)
    values = dataset.constraint_entries(rows)[("constraint", "D", "CLK", "hold_rising", "fall_constraint",
                                               "(!SE * !SI)", 320.0, 320.0)]
    late = values[constraint.LATE]
    assert late is not None and dataset.holder(values) == constraint.LATE
    gap = constraint.late_gap(corner, common.Wave(header, corner.vdd), 320.0, 320.0)
    plain = lateedge.needed(cell, corner, header, kit.write_netlist("SDFHx2"), arc, "fall_constraint", side, 320.0,
                            320.0, gap, late - 10.0, late + 10.0)
    print(f"SDFHx2 D fall hold when !SE * !SI at 320/320 ps, {CORNER}: late start {late:g} ps, plain transient "
          f"{plain:g} ps with D back at 1 {gap:g} ps before the clock edge; other starts {values}")
    assert abs(plain - late) <= 0.5


def test_add_late_to_a_cell_with_no_hold_at_a_rising_edge_fails():
    rows = [("constraint", "D", "CLK", "hold_falling", "rise_constraint", "", 5.0, 5.0, value, how)
            for value, how in zip((3.0, None, 2.0), dataset.STARTS)]
    with pytest.raises(dataset.DatasetError, match="no hold table at a rising clock edge"):
        characterise.add_late("DHLx1", "tt_0p70v_25c", rows)


@pytest.mark.parametrize("corner_name", ["tt_0p70v_25c", "tt_0p50v_125c_dvth50_direct"])
def test_check_positions_lie_in_the_clock_low_phase(header, corner_name):
    # the late start's, the middle of the phase, and the earliest: the pin's ramp starting where the
    # previous clock fall's ramp ends, H before the measured edge
    corner = common.corner(corner_name)
    wave = common.Wave(header, corner.vdd)
    big = constraint.history_half(corner, header)
    for d_slew, clock_slew in ((320.0, 320.0), (5.0, 320.0), (320.0, 5.0)):
        found = lateedge.positions(corner, header, d_slew, clock_slew)
        print(corner_name, d_slew, clock_slew, found)
        assert found["late"] == constraint.late_gap(corner, wave, d_slew, clock_slew)
        assert found["0.5H"] == 0.5 * big
        earliest = found["after the clock fall"]
        assert big - earliest - wave.start(d_slew) == pytest.approx(wave.end(clock_slew))
        assert found["late"] < earliest


# The library writer and the late start

def test_failed_tables_from_a_late_run_line():
    from qualtick import liberty
    late = ('python -m qualtick late --cell SDFHx2, commit x, ngspice 45, {"failed_tables": '
            '["D CLK hold_rising fall_constraint when (!SE * !SI)", "SE CLK hold_rising rise_constraint"]}')
    assert liberty.failed_tables("no figures", late) == {("D", "hold_rising", "fall_constraint"),
                                                         ("SE", "hold_rising", "rise_constraint")}


def test_cell_whose_holds_lack_the_late_start_leaves_the_library(tmp_path, header):
    # DFFHQNx1's committed tt labels with the late rows taken out stand for a file labelled before the
    # late start; DHLx1 (holds at a falling edge) needs none, and its latch holds are named
    from qualtick import liberty
    folder = tmp_path / "data" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    for name in ("DFFHQNx1", "DHLx1"):
        cell = common.load_cell(name)
        rows, found = dataset.read(f"data/direct/tt_0p70v_25c/{name}.csv", common.indices(cell, header), name,
                                   "tt_0p70v_25c")
        if name == "DFFHQNx1":
            assert dataset.has_late(rows)
        rows = [row for row in rows if row[9] != constraint.LATE]
        dataset.write(folder / f"{name}.csv", rows, name, "tt_0p70v_25c", common.indices(cell, header), found["run"],
                      found.get("leakage_run"))
    path = liberty.write_corner("tt_0p70v_25c", ["DFFHQNx1", "DHLx1"], folder=tmp_path / "lib",
                                data=tmp_path / "data")
    text = path.read_text()
    comment = re.search(r'comment : "([^"]*)"', text).group(1)
    print(comment)
    assert "cell (DFFHQNx1_ASAP7_75t_R)" not in text and "cell (DHLx1_ASAP7_75t_R)" in text
    assert "left out, holds not checked against a late previous edge: DFFHQNx1" in comment
    assert "DHLx1: holds at a falling clock edge with the constrained pin's previous edge 1.5 H" in comment
    # the committed file, with the late start, is written
    path = liberty.write_corner("tt_0p70v_25c", ["DFFHQNx1"], folder=tmp_path / "lib2")
    assert "cell (DFFHQNx1_ASAP7_75t_R)" in path.read_text()


def test_trials_take_their_deadline_from_the_far_skew(monkeypatch, header):
    # the far skew's deck runs first; its delay (300 ps) and settling (20 ps) set the trials' deadline
    # at the measured edge plus 1.1 x 300 + 2 x 20 = 370 ps
    corner = common.corner(CORNER)
    cell = common.load_cell("SDFHx2")
    arc = arc_of(cell, "hold_rising")
    texts = []

    def fake_run(deck, use_cache=True, expected=None):
        texts.append(deck.text)
        return [dict(number=0, delay=300e-12, settle=20e-12, before=0.5, extreme=0.0)]
    monkeypatch.setattr(spice, "run", fake_run)
    rows, after = lateedge.plain_rows(cell, corner, header, "unused.sp", arc, "fall_constraint",
                                      {"SE": 0, "SI": 0}, 320.0, 320.0, 1138.0, [60.0, 70.0])
    measured = lateedge.measured_edge(corner, header, 320.0)
    assert "* try_d0 + 2 * try_s0" in texts[0]
    for text in texts[1:]:
        deadline = float(re.search(r"set since = ([-+0-9.e]+)", text).group(1)) * 1e12
        assert deadline == pytest.approx(measured + 370.0)
    assert [row["number"] for row in rows] == [0, 1, 2] and after == 0
