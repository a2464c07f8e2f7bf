# Table lookup
import math

import pytest

from qualtick import table

# corners of every interval differ
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 3.0, 4.0],
          [2.0, 7.0, 9.0],
          [5.0, 6.0, 12.0]]


@pytest.mark.parametrize("x, y, hand, case", [
    (1.5, 15.0, 3.25, "first interval, both halfway: (1 + 3 + 2 + 7) / 4"),
    (3.5, 25.0, 7.5, "last interval at 3/4, 1/4: 7*3/16 + 9*1/16 + 6*9/16 + 12*3/16"),
    (2.0, 20.0, 7.0, "on a grid point"),
    (4.0, 40.0, 12.0, "on the last grid point"),
    (5.0, 50.0, 17.5, "past both ends at 3/2: 7/4 - 9*3/4 - 6*3/4 + 12*9/4"),
    (0.5, 5.0, 0.25, "before both starts at -1/2: 1*9/4 - 3*3/4 - 2*3/4 + 7/4"),
])
def test_bilinear_against_hand(x, y, hand, case):
    found = table.bilinear(INDEX_1, INDEX_2, VALUES, x, y)
    print(f"bilinear at ({x:g}, {y:g}), {case}: {found:g}, expected {hand:g}")
    assert found == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("x, hand, case", [
    (1.5, 4.0, "first interval"),
    (3.0, 8.0, "last interval"),
    (2.0, 5.0, "on a grid point"),
    (6.0, 17.0, "past the end"),
    (0.0, 1.0, "before the start"),
])
def test_linear_against_hand(x, hand, case):
    found = table.linear(INDEX_1, [3.0, 5.0, 11.0], x)
    print(f"linear at {x:g}, {case}: {found:g}, expected {hand:g}")
    assert found == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([1.0, 1.0, 4.0], INDEX_2, VALUES, "not strictly increasing"),
    ([4.0, 2.0, 1.0], INDEX_2, VALUES, "not strictly increasing"),
    ([1.0], [10.0], [[1.0]], "at least 2"),
    (INDEX_1, INDEX_2, VALUES[:2], "rows"),
    (INDEX_1, INDEX_2, [[1.0, 3.0], [2.0, 7.0], [5.0, 6.0]], "entries"),
    (INDEX_1, INDEX_2, [[1.0, 3.0, 4.0], [2.0, math.nan, 9.0], [5.0, 6.0, 12.0]], "not a finite number"),
    (INDEX_1, [10.0, 20.0, math.inf], VALUES, "not a finite number"),
])
def test_garbled_table_fails(index_1, index_2, values, message):
    print(f"garbled table: {message}")
    with pytest.raises(ValueError, match=message):
        table.bilinear(index_1, index_2, values, 1.5, 15.0)


@pytest.mark.parametrize("index, values, message", [
    ([1.0, 2.0, 2.0], [1.0, 2.0, 3.0], "not strictly increasing"),
    ([1.0], [1.0], "at least 2"),
    ([1.0, 2.0], [1.0, 2.0, 3.0], "entries"),
    ([1.0, 2.0], [1.0, math.inf], "not a finite number"),
])
def test_garbled_1d_table_fails(index, values, message):
    print(f"garbled 1-D table: {message}")
    with pytest.raises(ValueError, match=message):
        table.linear(index, values, 1.5)
