# Side-state rule of constraint tables
import pytest

from qualtick import arcs


def test_both_orders_give_the_same_table():
    first = [[10.0, 20.0], [30.0, 40.0]]
    second = [[10.4, 19.5], [30.9, 40.3]]
    forward = arcs.merge_side_states({"!SE": first, "SE": second})
    backward = arcs.merge_side_states({"SE": second, "!SE": first})
    print(f"forward {forward}, backward {backward}")
    assert forward == backward == [("", [[10.4, 20.0], [30.9, 40.3]])]


def test_crossing_states_give_the_larger_at_both_points():
    merged = arcs.merge_side_states({"!SE": [[10.0, 21.0]], "SE": [[11.0, 20.0]]})
    print(f"crossing states: {merged}")
    assert merged == [("", [[11.0, 21.0]])]


@pytest.mark.parametrize("other, split, case", [
    (105.3, True, "5.3 ps apart, bound 5.265 ps"),
    (105.2, False, "5.2 ps apart, bound 5.26 ps"),
    (12.01, True, "2.01 ps apart, bound 2 ps"),
    (11.99, False, "1.99 ps apart, bound 2 ps"),
])
def test_bound_between_states(other, split, case):
    base = 100.0 if other > 50 else 10.0
    tables = {"!SE": [[base, 1.0]], "SE": [[other, 1.0]]}
    merged = arcs.merge_side_states(tables)
    print(f"{case}: {merged}")
    if split:
        assert merged == [("!SE", [[base, 1.0]]), ("SE", [[other, 1.0]])]
    else:
        assert merged == [("", [[other, 1.0]])]


def test_negative_values():
    merged = arcs.merge_side_states({"!SE": [[-5.0, -3.0]], "SE": [[-4.0, -4.5]]})
    print(f"negative entries: {merged}")
    assert merged == [("", [[-4.0, -3.0]])]
    # 5 ps apart at a larger magnitude of 100 ps lies on the bound
    assert arcs.merge_side_states({"a": [[-100.0]], "b": [[-95.0]]}) == [("", [[-95.0]])]
    assert arcs.merge_side_states({"a": [[-100.0]], "b": [[-94.9]]}) == [("a", [[-100.0]]), ("b", [[-94.9]])]


def test_one_state_gives_its_table():
    merged = arcs.merge_side_states({"!SE": [[1.0, 2.0]]})
    print(f"one state: {merged}")
    assert merged == [("", [[1.0, 2.0]])]


@pytest.mark.parametrize("tables, message", [
    ({"!SE": [[1.0, 2.0]], "SE": [[1.0, 2.0, 3.0]]}, "another shape"),
    ({"!SE": [[1.0], [2.0]], "SE": [[1.0]]}, "another shape"),
    ({}, "no side state"),
])
def test_garbled_states_fail(tables, message):
    print(f"fails: {message}")
    with pytest.raises(ValueError, match=message):
        arcs.merge_side_states(tables)
