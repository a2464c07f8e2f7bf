# Settled start: DC point, settling transient and the stored value at the start
import pytest

from qualtick import spice
from qualtick.decks import clock_to_output, common, constraint, start

DRIFT = "tests/cases/drifting_node.sp"


@pytest.fixture(scope="module")
def dff():
    return common.load_cell("DFFHQNx1")


def test_settling_transient_is_accepted_and_agrees_with_the_dc_start(dff, tt, header, dff_netlist):
    arc = dff["constraint"][0]
    levels, stored = constraint.start_levels(dff, arc, "rise_constraint")
    results, methods = {}, []
    # the reference deck and the search each start the same way
    for method in ("auto", "transient"):
        starts = start.Starts(dff, tt, header, dff_netlist, method=method)
        shared = constraint.References(dff, tt, header, dff_netlist, starts, [40.0], 80.0).get(arc, "rise_constraint")
        probe = constraint.probe(dff, tt, header, dff_netlist, arc, "rise_constraint", 80.0, 40.0, shared)
        state = starts.state(levels, stored, probe)
        deck = constraint.deck(dff, tt, header, dff_netlist, state, arc, "rise_constraint", 80.0, [40.0], shared)
        results[state.method] = spice.run(deck)[0]
        methods.append(state)
    dc, settled = methods
    print(", ".join(f"{method}: setup {row['value']} ps, reference {row['ref']:.3f} ps"
                    for method, row in results.items()))
    assert dc.method.startswith("dc") and settled.method.startswith("transient")
    first, second = results.values()
    assert abs(first["value"] - second["value"]) <= 0.25
    assert first["ref"] == pytest.approx(second["ref"], abs=0.25)


def test_netlist_that_keeps_moving_fails(dff, tt, header, dff_netlist, tmp_path):
    text = dff_netlist.read_text()
    end = text.index(".ends", text.index(".subckt DFFHQNx1_ASAP7_75t_R "))
    drifting = tmp_path / "DFFHQNx1_drifting.sp"
    drifting.write_text(text[:end] + open(DRIFT).read() + text[end:])
    levels, stored = clock_to_output.start_levels(dff)
    probe = clock_to_output.probe(dff, tt, header, drifting, 40.0, 0.72)
    starts = start.Starts(dff, tt, header, drifting, method="transient")
    with pytest.raises(start.StartError, match="drifting clock to output: start did not settle by 10 ms") as failure:
        starts.state(levels, stored, probe, "drifting clock to output")
    print(failure.value)


def test_start_in_the_other_stored_value_fails(dff, tt, header, dff_netlist, monkeypatch):
    chosen = start.walk_snapshot

    def other(walk, cell, levels, stored):
        return chosen(walk, cell, levels, 1 - stored)

    monkeypatch.setattr(start, "walk_snapshot", other)
    starts = start.Starts(dff, tt, header, dff_netlist)
    with pytest.raises(start.StartError, match="holds the other stored value"):
        starts.state(*clock_to_output.start_levels(dff))


def test_deck_started_in_the_other_stored_value_fails(dff, tt, header, dff_netlist):
    levels, stored = clock_to_output.start_levels(dff)
    wrong = start.Starts(dff, tt, header, dff_netlist).state(levels, 1 - stored)
    deck = clock_to_output.deck(dff, tt, header, dff_netlist, wrong, [40.0], [5.76])
    with pytest.raises(spice.DeckError, match="code 7, output did not start"):
        spice.run(deck, use_cache=False)


class Scripted(start.Starts):
    """Starts with no DC point, whose long idle gives the probe one figure from the 1 ms state and one
    from the 10 ms state."""

    def __init__(self, early, late, unit, corner, cell):
        super().__init__(cell, corner, None, None, method="auto")
        self.figures = {start.SETTLE_EARLY_PS: early, start.IDLE_PS: late}
        self.unit = unit
        self.probed = []

    def dc(self, levels, stored):
        self.reasons[tuple(levels), stored] = ["no DC point in this test"]
        return None

    def idle(self, levels, stored):
        return {at: start.State(levels, stored, (), f"transient {start.time_text(at)}", at)
                for at in start.IDLE_TIMES_PS}, 1e-11

    def probe(self, state):
        self.probed.append(state.time_ps)
        return self.figures[state.time_ps], self.unit


@pytest.mark.parametrize("early, late, unit, settled", [
    (60.0, 60.24, "ps", True), (60.24, 60.0, "ps", True),
    (60.0, 60.26, "ps", False), (60.26, 60.0, "ps", False),
    (300.0, 300.26, "ps", False),
    (1.0, 1.0009, "fF", True), (1.0009, 1.0, "fF", True),
    (1.0, 1.0011, "fF", False), (1.0011, 1.0, "fF", False),
])
def test_settle_rule_just_inside_and_past(dff, tt, early, late, unit, settled):
    starts = Scripted(early, late, unit, tt, dff)
    if settled:
        state = starts.state((), 0, starts.probe, "scripted deck")
        assert state.method == "transient 10 ms" and state.time_ps == start.IDLE_PS
    else:
        with pytest.raises(start.StartError, match="scripted deck: start did not settle by 10 ms"):
            starts.state((), 0, starts.probe, "scripted deck")
    assert starts.probed == [start.SETTLE_EARLY_PS, start.IDLE_PS]
    print(starts.records())


def test_settle_check_runs_once_per_deck_kind(dff, tt):
    starts = Scripted(60.0, 60.1, "ps", tt, dff)
    starts.probe.__func__.key = "first entry"
    for _ in range(3):
        starts.state((), 0, starts.probe, "scripted deck")
    assert len(starts.probed) == 2
    methods, checks = starts.records()
    assert methods == {"0": "transient 10 ms"}
    assert checks[0]["early"] == 60.0 and checks[0]["late"] == 60.1 and checks[0]["settled"]


def test_failed_continuation_is_not_run_again(dff, tt, monkeypatch):
    starts = start.Starts(dff, tt, None, None)
    runs = []
    monkeypatch.setattr(starts, "settled", lambda levels, stored, length: start.State(levels, stored, (), "guess"))

    def no_point(levels, stored, guess, method, options, reasons):
        runs.append(options or method)
        reasons.append(f"{options or method}: failed in this test")
        return None
    monkeypatch.setattr(starts, "_dc_point", no_point)
    for _ in range(2):
        assert starts.dc((("CLK", 0), ("D", 1)), 0) is None
    print(runs)
    assert starts.continuation_runs == 1
    assert runs == ["newton", "gmin", start.SHUNT]


def test_continuation_holds_a_state_without_a_dc_point(dff, tt, monkeypatch):
    starts = start.Starts(dff, tt, None, None)
    monkeypatch.setattr(starts, "settled", lambda levels, stored, length: start.State(levels, stored, (), "guess"))
    seen = []

    def shunt_only(levels, stored, guess, method, options, reasons):
        seen.append((options, guess))
        if options == start.SHUNT:
            return (("a", 0.3),)
        if guess == (("a", 0.3),):
            return (("a", 0.31),)
        return None
    monkeypatch.setattr(starts, "_dc_point", shunt_only)
    state = starts.dc((("CLK", 0), ("D", 1)), 0)
    assert state.method == "continuation" and state.nodes == (("a", 0.31),)
    assert seen[-1] == (None, (("a", 0.3),))


def test_unknown_start_method_fails(dff, tt, header, dff_netlist):
    with pytest.raises(ValueError, match="unknown start method"):
        start.Starts(dff, tt, header, dff_netlist, method="uic")


@pytest.mark.parametrize("value, text", [(20000.0, "20000p"), (1404000.0, "1404000p"), (175500.5, "175500p"),
                                         (0.5, "0.5p"), (1e-5, "0p")])
def test_times_are_written_without_an_exponent(value, text):
    assert common.ps(value) == text


def test_settling_table_at_tt():
    from qualtick import settling
    times = (start.SETTLE_EARLY_PS, start.IDLE_PS)
    rows = {(table, how, at): value[0] for table, how, at, value in
            settling.measure("DFFHQNx1", "tt_0p70v_25c", times=times)}
    for table in ("rise_constraint", "fall_constraint"):
        found = {how: value for (name, how, _), value in rows.items() if name == table}
        print(table, {key: value for key, value in rows.items() if key[0] == table})
        assert found["dc"] is not None and abs(found["late"] - found["dc"]) < 0.25
        assert abs(rows[table, "idle", start.IDLE_PS] - found["dc"]) <= 0.5
        assert abs(rows[table, "idle", start.IDLE_PS] - rows[table, "idle", start.SETTLE_EARLY_PS]) <= 0.25


def test_settling_command_with_an_unknown_corner_fails(capsys):
    from qualtick import settling
    assert settling.main(["DFFHQNx1", "tt_9v"]) == 1
    assert "unknown corner 'tt_9v'" in capsys.readouterr().err


def test_state_the_walk_never_visits_fails(dff):
    walk = spice.Deck("walk", "", "x", "tt", results=[{"CLK": 0.0, "D": 0.0, "stored": 0.0}])
    assert start.walk_snapshot(walk, dff, (("CLK", 0), ("D", 0)), 0) is walk.results[0]
    with pytest.raises(start.StartError, match="never visits CLK=0 D=1 with 0 stored"):
        start.walk_snapshot(walk, dff, (("CLK", 0), ("D", 1)), 0)


def test_long_idle_that_uses_up_its_time_points_fails(dff, tt, header, dff_netlist, monkeypatch):
    monkeypatch.setattr(start, "IDLE_POINTS", 50)
    starts = start.Starts(dff, tt, header, dff_netlist, use_cache=False)
    with pytest.raises(spice.DeckError, match="idle failed with code 9, transient reached its count of time points"):
        starts.idle((("CLK", 0), ("D", 1)), 0)


def test_failed_long_idle_is_not_run_again(dff, tt, header, dff_netlist, monkeypatch):
    monkeypatch.setattr(start, "IDLE_POINTS", 50)
    starts = start.Starts(dff, tt, header, dff_netlist, use_cache=False)
    runs = []
    original = spice.run

    def counted(deck, *args, **kwargs):
        runs.append(deck.name)
        return original(deck, *args, **kwargs)
    monkeypatch.setattr(spice, "run", counted)
    with pytest.raises(spice.DeckError, match="code 9"):
        starts.idle((("CLK", 0), ("D", 1)), 0)
    with pytest.raises(start.StartError, match="failed before in this run"):
        starts.idle((("D", 1), ("CLK", 0)), 0)
    assert sum("idle" in name for name in runs) == 1
