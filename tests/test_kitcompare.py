# Constraint median against the kit's TT tables
import pytest

from qualtick import dataset, kit, kitcompare

KIT = kit.header_path()


def test_stored_constraints_within_the_bound():
    pairs = kitcompare.pairs_for("DFFHQNx1", "tt_0p70v_25c", KIT.read_text())
    median = kitcompare.median_error(pairs)
    print(f"DFFHQNx1 at tt_0p70v_25c: median error {median:.1f} % over {len(pairs)} entries")
    assert len(pairs) == 4 * 49
    assert median <= kitcompare.BOUND_PCT


def test_just_past_the_bound_fails():
    # three entries at 20, 25.1 and 30 %: the median is just past 25 %
    pairs = [(12.0, 10.0), (12.51, 10.0), (13.0, 10.0)]
    assert kitcompare.median_error(pairs) == pytest.approx(25.1)
    assert kitcompare.median_error(pairs) > kitcompare.BOUND_PCT
    assert kitcompare.median_error([(12.0, 10.0), (12.5, 10.0), (13.0, 10.0)]) <= kitcompare.BOUND_PCT


def test_near_zero_uses_two_picoseconds():
    assert kitcompare.entry_error_pct(1.5, 0.5) == pytest.approx(50.0)
    assert kitcompare.entry_error_pct(0.5, 1.5) == pytest.approx(50.0)
    assert kitcompare.entry_error_pct(-4.0, -5.0) == pytest.approx(20.0)


def test_missing_kit_table_fails():
    text = KIT.read_text().replace("timing_type : setup_rising", "timing_type : nothing_rising")
    with pytest.raises(dataset.DatasetError, match="no rise_constraint"):
        kitcompare.pairs_for("DFFHQNx1", "tt_0p70v_25c", text)


def test_missing_cell_fails():
    with pytest.raises(dataset.DatasetError, match="no cell"):
        kitcompare.kit_tables("library (x) {\n}\n", "DFFHQNx1_ASAP7_75t_R")


def test_nothing_to_compare_fails():
    with pytest.raises(dataset.DatasetError, match="no constraint entry"):
        kitcompare.median_error([])


def test_labels_on_another_index_fail():
    text = kit.header_path().read_text()
    constraint = text.index("lu_table_template (constraint_template_7x7)")
    moved = text[:constraint] + text[constraint:].replace('"5, 10, 20, 40, 80, 160, 320"', '"5, 10, 20, 40, 80, 160, 330"', 1)
    with pytest.raises(dataset.DatasetError, match="index constraint differs"):
        kitcompare.pairs_for("DFFHQNx1", "tt_0p70v_25c", moved)
