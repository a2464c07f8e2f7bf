# Constraint median against the kit's TT tables
import pytest

from qualtick import dataset, kit, kitcompare
from qualtick.decks import constraint

KIT = kit.header_path()


def test_stored_constraints_within_the_bound():
    text = KIT.read_text()
    pairs = []
    for name in kitcompare.CELLS:
        found = kitcompare.pairs_for(name, "tt_0p70v_25c", text)
        print(f"{name} at tt_0p70v_25c: median error {kitcompare.median_error(found):.1f} % over {len(found)} entries")
        assert len(found) >= 4 * 49
        pairs += found
    median = kitcompare.median_error(pairs)
    print(f"six cells: median error {median:.1f} % over {len(pairs)} entries, bound {kitcompare.BOUND_PCT:g} %")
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
    with pytest.raises(dataset.DatasetError, match="index constraint is .* not the written index"):
        kitcompare.pairs_for("DFFHQNx1", "tt_0p70v_25c", moved)


def test_missing_kit_table_of_a_side_state_fails(tmp_path):
    # D's two side states lie 5 ps apart, so each keeps a table with `when`, compared with the kit's
    # table of that state; SE and SI merge and meet the kit's tables without `when`
    text = KIT.read_text()
    cell = kitcompare.common.load_cell("SDFHx2")
    index = kitcompare.common.indices(cell, kit.parse_header(text))
    rows = []
    for arc in cell["constraint"]:
        for side in arc["sides"]:
            when = constraint.side_when(side)
            apart = 5.0 if when == "(!SE * SI)" else 0.0
            # the conditioned start 1 ps above the settled one, so the larger is taken
            rows += [("constraint", arc["pin"], "CLK", arc["timing_type"], table, when, a, b, 10.0 + apart + shift, how)
                     for table in ("rise_constraint", "fall_constraint")
                     for a in index["constraint"] for b in index["constraint"]
                     for shift, how in ((0.0, "settled"), (1.0, "conditioned"))]
    dataset.write(tmp_path / "tt_0p70v_25c" / "SDFHx2.csv", rows, "SDFHx2", "tt_0p70v_25c", index, "test")
    pairs = kitcompare.pairs_for("SDFHx2", "tt_0p70v_25c", text, data=tmp_path)
    print(f"SDFHx2 test labels: {len(pairs)} entries compared, expected {16 * 49}")
    assert len(pairs) == 16 * 49 and {ours for ours, _ in pairs} == {11.0, 16.0}
    moved = text.replace('when : "(!SE * SI)";', 'when : "(!SE * SI * CLK)";')
    with pytest.raises(dataset.DatasetError, match=r"no rise_constraint for SDFHx2 D setup_rising when \(!SE \* SI\)"):
        kitcompare.pairs_for("SDFHx2", "tt_0p70v_25c", moved, data=tmp_path)
