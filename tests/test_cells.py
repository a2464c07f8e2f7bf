# Cell descriptions: logic, walks and start states
import pytest

from qualtick import characterise, replay
from qualtick.decks import capacitance, clock_to_output, common, constraint, leakage

CELLS = ["DFFHQNx1", "DFFHQx4", "DHLx1", "ICGx2", "SDFHx2", "DFFASRHQNx1"]


@pytest.mark.parametrize("text, values, level", [
    ("IQN", {"IQN": 0}, 0),
    ("CLK & IQ", {"CLK": 1, "IQ": 1}, 1),
    ("CLK & IQ", {"CLK": 0, "IQ": 1}, 0),
    ("(SE * SI) + (!SE * D)", {"SE": 0, "SI": 1, "D": 0}, 0),
    ("(SE * SI) + (!SE * D)", {"SE": 1, "SI": 1, "D": 0}, 1),
    ("ENA | SE", {"ENA": 0, "SE": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A'", {"A": 1}, 0),
    ("!(A + B)", {"A": 0, "B": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
])
def test_function_strings(text, values, level):
    print(f"{text} at {values}: {common.evaluate(text, values)}")
    assert common.evaluate(text, values) == level


@pytest.mark.parametrize("text", ["(A", "A +", "A B)", "X", "A & & B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(common.LogicError):
        common.evaluate(text, {"A": 1, "B": 0})


@pytest.mark.parametrize("steps", [["10 0", "0 0"], ["10 2"], ["10 0 *"], ["1x 0"]])
def test_garbled_walk_fails(steps):
    cell = {"name": "nokit", "walk": {"inputs": ["CLK", "D"], "steps": steps}}
    with pytest.raises(leakage.WalkError):
        leakage.walk_steps(cell)


def test_when_text():
    assert common.when_text([("SE", 0)]) == "!SE"
    assert common.when_text([("CLK", 1), ("D", 0), ("QN", 1)]) == "(CLK * !D * QN)"
    assert common.when_text([]) == ""


def start_states(cell):
    """Every (levels, stored) a deck of the cell starts from."""
    found = [capacitance.start_levels(cell, stored) for stored, _ in capacitance.groups(cell)]
    found += [clock_to_output.start_levels(cell, arc, side or None) for arc in cell["delay"]
              for side in characterise.side_states(arc)]
    for arc in cell.get("constraint", []):
        for side in characterise.side_states(arc):
            for table in ("rise_constraint", "fall_constraint"):
                found.append(constraint.start_levels(cell, arc, table, side or None))
    return found


@pytest.mark.parametrize("name", CELLS)
def test_walk_visits_every_start_and_fits_the_logic(name):
    cell = common.load_cell(name)
    measured = set()
    for levels, stored, is_measured in leakage.walk_steps(cell):
        transparent = common.transparent_value(cell, levels)
        # an open latch stores what it passes
        assert transparent is None or transparent == stored, f"{name}: step {levels} {stored}"
        if is_measured:
            measured.add((tuple(sorted(levels)), stored))
    for levels, stored in start_states(cell):
        print(f"{name}: start {dict(levels)} with {stored} stored")
        assert (tuple(sorted(levels)), stored) in measured, \
            f"{name}: the walk never measures {dict(levels)} with {stored} stored"


def test_latch_and_gate_start_states():
    latch, gate = common.load_cell("DHLx1"), common.load_cell("ICGx2")
    setup = next(a for a in latch["constraint"] if a["timing_type"] == "setup_falling")
    # the open latch starts at its old D, which it stores
    assert constraint.start_levels(latch, setup, "rise_constraint") == ((("CLK", 1), ("D", 0)), 0)
    assert constraint.start_levels(latch, setup, "fall_constraint") == ((("CLK", 1), ("D", 1)), 1)
    hold = next(a for a in gate["constraint"] if a["pin"] == "ENA" and a["timing_type"] == "hold_rising")
    # with CLK low the gate's latch stores ENA | SE, whatever the flop rule would say
    assert constraint.start_levels(gate, hold, "rise_constraint", {"SE": 0}) == \
        ((("CLK", 0), ("ENA", 0), ("SE", 0)), 0)
    assert common.output_level(gate, 1, [("CLK", 0)]) == 0
    assert common.output_level(gate, 1, [("CLK", 1)]) == 1


def test_replay_side_state_by_when():
    gate = common.load_cell("ICGx2")
    arc = next(a for a in gate["constraint"] if a["pin"] == "SE")
    assert replay.side_of(arc, "!ENA") == {"ENA": 0}
    with pytest.raises(replay.dataset.DatasetError):
        replay.side_of(arc, "ENA")
