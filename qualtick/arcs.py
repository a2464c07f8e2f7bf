# Side states of constraint tables
from .table import RELATIVE_BOUND, TIME_BOUND_PS


def _shape(values):
    return len(values), tuple(len(row) for row in values)


def _apart(a, b):
    return abs(a - b) > max(RELATIVE_BOUND * max(abs(a), abs(b)), TIME_BOUND_PS)


def merge_side_states(tables):
    """One table without `when` from the largest entries over the side states, unless two states differ.

    tables maps a `when` string to values[i][j] on one grid. States differ when some entry of two of them
    lies apart by more than 5 % of the larger magnitude or 2 ps; each state then keeps its own table.
    """
    if not tables:
        raise ValueError("no side state to merge")
    states = list(tables.items())
    shape = _shape(states[0][1])
    for when, values in states[1:]:
        if _shape(values) != shape:
            raise ValueError(f"table of side state {when!r} has another shape than that of {states[0][0]!r}")
    # compare every pair of states entry by entry
    for n, (_, first) in enumerate(states):
        for _, second in states[n + 1:]:
            if any(_apart(a, b) for row_a, row_b in zip(first, second) for a, b in zip(row_a, row_b)):
                return [(when, values) for when, values in states]
    # take the most positive entry over the states
    tables_in_order = [values for _, values in states]
    largest = [[max(entries) for entries in zip(*rows)] for rows in zip(*tables_in_order)]
    return [("", largest)]
