# Table lookup, expansion and expansion error
import math
from pathlib import Path

import numpy
import pytest

from qualtick import dataset, table

# corners of every interval differ
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 3.0, 4.0],
          [2.0, 7.0, 9.0],
          [5.0, 6.0, 12.0]]

DIRECT = Path(__file__).parent.parent / "data" / "direct" / "tt_0p70v_25c" / "DFFHQNx1.csv"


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


def biquadratic(slew, load):
    log = math.log(slew)
    return (3.0 + 2.0 * log - 0.5 * log * log) * (1.0 + 0.4 * load - 0.01 * load * load)


def test_expansion_reproduces_a_biquadratic():
    labels = [[biquadratic(s, c) for c in dataset.LABEL_LOADS] for s in dataset.LABEL_SLEWS]
    expanded = table.expand(dataset.LABEL_SLEWS, dataset.LABEL_LOADS, labels, table.KIT_SLEWS, table.KIT_LOADS)
    worst = 0.0
    for i, s in enumerate(table.KIT_SLEWS):
        for j, c in enumerate(table.KIT_LOADS):
            assert expanded[i][j] == pytest.approx(biquadratic(s, c), rel=1e-10)
            worst = max(worst, abs(expanded[i][j] - biquadratic(s, c)))
    print(f"quadratic in log-slew x quadratic in load: worst difference {worst:.2g} over 49 written points")


def test_tensor_product_equals_the_biquadratic_through_the_nine_points():
    # labels that no biquadratic fits exactly
    labels = [[math.sqrt(s) * math.exp(-c / 30.0) + s / (c + 1.0) for c in dataset.LABEL_LOADS]
              for s in dataset.LABEL_SLEWS]
    terms = lambda s, c: [math.log(s) ** a * c ** b for a in range(3) for b in range(3)]
    system = [terms(s, c) for s in dataset.LABEL_SLEWS for c in dataset.LABEL_LOADS]
    coefficients = numpy.linalg.solve(system, [v for row in labels for v in row])
    expanded = table.expand(dataset.LABEL_SLEWS, dataset.LABEL_LOADS, labels, table.KIT_SLEWS, table.KIT_LOADS)
    for i, s in enumerate(table.KIT_SLEWS):
        for j, c in enumerate(table.KIT_LOADS):
            assert expanded[i][j] == pytest.approx(float(numpy.dot(coefficients, terms(s, c))), rel=1e-9)
    print("row-then-column expansion equals the biquadratic through the 9 label points at 49 written points")


def test_1d_expansion_reproduces_a_quadratic_in_log_slew():
    curve = lambda s: 0.4 - 0.03 * math.log(s) + 0.002 * math.log(s) ** 2
    expanded = table.expand_1d(dataset.LABEL_SLEWS, [curve(s) for s in dataset.LABEL_SLEWS], table.KIT_SLEWS)
    for s, value in zip(table.KIT_SLEWS, expanded):
        assert value == pytest.approx(curve(s), rel=1e-12)
    print(f"1-D quadratic in log-slew reproduced at {len(expanded)} written slews")


def test_four_label_points_use_the_nearest_three_around_each_point():
    label = [5.0, 10.0, 80.0, 320.0]
    values = [math.sqrt(s) for s in label]
    expanded = dict(zip(table.KIT_SLEWS, table.expand_1d(label, values, table.KIT_SLEWS)))
    lower = dict(zip(table.KIT_SLEWS, table.expand_1d(label[:3], values[:3], table.KIT_SLEWS)))
    upper = dict(zip(table.KIT_SLEWS, table.expand_1d(label[1:], values[1:], table.KIT_SLEWS)))
    # 20 ps lies nearer 5 than 320 in log-slew; 40 ps lies evenly and takes the lower three
    for slew, expected in ((20.0, lower), (40.0, lower), (160.0, upper)):
        print(f"{slew:g} ps from four label points: {expanded[slew]:.6g}, expected {expected[slew]:.6g}")
        assert expanded[slew] == pytest.approx(expected[slew], rel=1e-12)
    for slew, value in zip(label, values):
        assert expanded[slew] == pytest.approx(value, rel=1e-12)


def off_grid_record(measure, base, direct_here, slew=10.0, load=1.44):
    """Record at one off-grid point of a table whose labels all lie on base(slew, load)."""
    direct = [[base(s, c) for c in table.KIT_LOADS] for s in table.KIT_SLEWS]
    direct[table.KIT_SLEWS.index(slew)][table.KIT_LOADS.index(load)] = direct_here
    records = table.expansion_error(list(table.KIT_SLEWS), list(table.KIT_LOADS), direct, list(dataset.LABEL_SLEWS),
                                    list(dataset.LABEL_LOADS), ("log", "linear"), measure)
    assert len(records) == 40
    return next(r for r in records if (r.index_1, r.index_2) == (slew, load))


@pytest.mark.parametrize("direct_here, miss, case", [
    (95.22, True, "5 % branch: 4.78 ps off 95.22 ps, bound 4.761 ps"),
    (95.26, False, "5 % branch: 4.74 ps off 95.26 ps, bound 4.763 ps"),
])
def test_time_bound_relative(direct_here, miss, case):
    record = off_grid_record("time", lambda s, c: 100.0, direct_here)
    print(f"time, {case}: error {record.error:+.4g} ps, bound {record.bound:.4g} ps, miss {record.miss}")
    assert record.expanded == pytest.approx(100.0)
    assert record.miss is miss


@pytest.mark.parametrize("direct_here, miss, case", [
    (7.99, True, "2 ps branch: 2.01 ps off 7.99 ps"),
    (8.01, False, "2 ps branch: 1.99 ps off 8.01 ps"),
])
def test_time_bound_absolute(direct_here, miss, case):
    record = off_grid_record("time", lambda s, c: 10.0, direct_here)
    print(f"time, {case}: error {record.error:+.4g} ps, bound {record.bound:.4g} ps, miss {record.miss}")
    assert record.bound == table.TIME_BOUND_PS
    assert record.miss is miss


@pytest.mark.parametrize("direct_here, miss, case", [
    (1.0527, True, "entry is the table's largest: 0.0527 off 1.0527, bound 0.052635"),
    (1.0525, False, "entry is the table's largest: 0.0525 off 1.0525, bound 0.052625"),
])
def test_energy_bound_at_the_largest_entry(direct_here, miss, case):
    record = off_grid_record("energy", lambda s, c: 1.0, direct_here)
    print(f"energy, {case}: error {record.error:+.4g}, bound {record.bound:.5g}, miss {record.miss}")
    assert record.bound == pytest.approx(0.05 * direct_here)
    assert record.miss is miss


@pytest.mark.parametrize("delta, miss, case", [
    (2.31, True, "small entry against 5 % of 46.08: 2.31 off, bound 2.304"),
    (2.30, False, "small entry against 5 % of 46.08: 2.30 off, bound 2.304"),
])
def test_energy_bound_from_the_table_largest(delta, miss, case):
    # energy linear in load, exact under expansion, largest magnitude 46.08 at the largest load
    record = off_grid_record("energy", lambda s, c: c, 1.44 + delta)
    print(f"energy, {case}: error {record.error:+.4g}, bound {record.bound:.4g}, miss {record.miss}")
    assert record.bound == pytest.approx(0.05 * 46.08)
    assert record.miss is miss


def test_label_points_off_the_written_index_fail():
    direct = [[1.0] * 7 for _ in range(7)]
    with pytest.raises(ValueError, match="not on the written index"):
        table.expansion_error(list(table.KIT_SLEWS), list(table.KIT_LOADS), direct, [5.0, 30.0, 320.0],
                              list(dataset.LABEL_LOADS), ("log", "linear"), "time")
    print("a label point off the written index fails")


def test_committed_labels_give_a_record_per_off_grid_point():
    rows, _ = dataset.read(DIRECT, table.KIT_INDICES)
    found = table.cell_tables(rows)
    expected = {"delay", "transition", "setup", "hold", "internal energy", "passive energy", "capacitance"}
    assert set(found) == expected
    for name, tables in found.items():
        kind = table.KINDS[name]
        for key, values in tables:
            records = table.table_records(kind, values)
            if len(kind.axes) == 1:
                wanted = [(s, None) for s in kind.written[0] if s not in kind.label[0]]
            else:
                wanted = [(a, b) for a in kind.written[0] for b in kind.written[1]
                          if not (a in kind.label[0] and b in kind.label[1])]
            assert [(r.index_1, r.index_2) for r in records] == wanted
            assert all(math.isfinite(r.error) for r in records)
        print(f"DFFHQNx1 {name}: {len(tables)} tables, {len(wanted)} off-grid points each")


# Gate on the committed direct labels

TT_LABELS = Path("data/direct/tt_0p70v_25c")


@pytest.mark.parametrize("cell", sorted(path.stem for path in TT_LABELS.glob("*.csv")))
def test_expansion_on_the_label_grid_in_use_stays_within_the_bound(cell):
    tables = table.direct_tables("tt_0p70v_25c", cell)
    points = sum(len(table.table_records(table.KINDS[name], values, table.in_use(table.KINDS[name])))
                 for name, found in tables.items() for _, values in found)
    misses = table.misses_in_use(tables)
    print(f"{cell}: {points} off-grid points, {len(misses)} beyond 5 % or 2 ps")
    for name, key, point in misses:
        print(f"  {name} {' '.join(k for k in key if k)} at {point.index_1:g}/{point.index_2}: "
              f"direct {point.direct:.4g}, expanded {point.expanded:.4g}")
    assert points > 0 and not misses


def test_expansion_of_a_missing_label_file_fails():
    with pytest.raises(dataset.DatasetError):
        table.direct_tables("tt_0p70v_25c", "DFFHQNx1", folder="tests/cases/nowhere")


def test_growth_with_no_table_to_judge_fails():
    with pytest.raises(ValueError, match="no point off the label grid"):
        table.worst_normalised(table.KINDS["setup"], [], table.KINDS["setup"].label)
