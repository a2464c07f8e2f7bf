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
    with pytest.raises(start.StartError, match="did not settle after 4 doublings") as failure:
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
    """Starts whose settling transients are replaced by a list of first results."""

    def __init__(self, values, unit, corner):
        self.values, self.unit = list(values), unit
        self.method, self.base_ps = "transient", start.BASE_LENGTH_PS * corner.speed
        self.lengths = []

    def settled(self, levels, stored, length_ps):
        self.lengths.append(length_ps)
        return start.State(levels, stored, (), f"transient {length_ps:g} ps")

    def probe(self, state):
        return self.values[len(self.lengths) - 1], self.unit


@pytest.mark.parametrize("values, unit, settles_at", [
    ([60.0, 60.24], "ps", 2), ([60.24, 60.0], "ps", 2),
    ([60.0, 60.26, 60.52, 60.78, 61.04], "ps", None), ([61.04, 60.78, 60.52, 60.26, 60.0], "ps", None),
    ([60.0, 60.26, 60.5], "ps", 3),
    ([1.0, 1.0009], "fF", 2), ([1.0009, 1.0], "fF", 2),
    ([1.0, 1.0011, 1.0022, 1.0033, 1.0044], "fF", None),
])
def test_settling_limit_just_inside_and_past(tt, values, unit, settles_at):
    starts = Scripted(values, unit, tt)
    if settles_at is None:
        with pytest.raises(start.StartError, match="did not settle"):
            starts.state((), 0, starts.probe)
        assert len(starts.lengths) == start.MAX_DOUBLINGS + 1
    else:
        state = starts.state((), 0, starts.probe)
        assert len(starts.lengths) == settles_at
        assert state.method == f"transient {starts.lengths[-1]:g} ps"
        assert starts.lengths[-1] == starts.base_ps * 2 ** (settles_at - 1)


def test_unknown_start_method_fails(dff, tt, header, dff_netlist):
    with pytest.raises(ValueError, match="unknown start method"):
        start.Starts(dff, tt, header, dff_netlist, method="uic")


@pytest.mark.parametrize("value, text", [(20000.0, "20000p"), (1404000.0, "1404000p"), (175500.5, "175500p"),
                                         (0.5, "0.5p"), (1e-5, "0p")])
def test_times_are_written_without_an_exponent(value, text):
    assert common.ps(value) == text


def test_settling_table_at_tt():
    from qualtick import settling
    rows = {(table, how, length): value[0] for table, how, length, value in
            settling.measure("DFFHQNx1", "tt_0p70v_25c", doublings=1)}
    for table in ("rise_constraint", "fall_constraint"):
        found = {how: value for (name, how, _), value in rows.items() if name == table}
        print(table, {key: value for key, value in rows.items() if key[0] == table})
        assert found["dc"] is not None and abs(found["late"] - found["dc"]) < 0.25
        lengths = sorted(length for (name, how, length) in rows if name == table and how == "transient")
        assert len(lengths) == 2 and lengths[1] == 2 * lengths[0]
        assert abs(rows[table, "transient", lengths[1]] - found["dc"]) <= 0.5


def test_settling_command_with_an_unknown_corner_fails(capsys):
    from qualtick import settling
    assert settling.main(["DFFHQNx1", "tt_9v"]) == 1
    assert "unknown corner 'tt_9v'" in capsys.readouterr().err


def test_state_the_walk_never_visits_fails(dff):
    walk = spice.Deck("walk", "", "x", "tt", results=[{"CLK": 0.0, "D": 0.0, "stored": 0.0}])
    assert start.walk_snapshot(walk, dff, (("CLK", 0), ("D", 0)), 0) is walk.results[0]
    with pytest.raises(start.StartError, match="never visits CLK=0 D=1 with 0 stored"):
        start.walk_snapshot(walk, dff, (("CLK", 0), ("D", 1)), 0)
