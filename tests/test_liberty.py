# Liberty writer: units and the written cell
import copy

import pytest

from qualtick import liberty
from qualtick.decks import common


def rows_with_setup(value):
    rows = []
    for table in ("rise_constraint", "fall_constraint"):
        for timing_type in ("setup_rising", "hold_rising"):
            for a in (5.0, 320.0):
                for b in (5.0, 320.0):
                    rows.append(("constraint", "D", "CLK", timing_type, table, "", a, b, value))
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        for a in (5.0, 320.0):
            for b in (0.72, 46.08):
                rows.append(("timing", "QN", "CLK", "rising_edge", table, "", a, b, 50.0))
    for table in ("rise_power", "fall_power"):
        for a in (5.0, 320.0):
            for b in (0.72, 46.08):
                rows.append(("internal_power", "QN", "CLK", "", table, "", a, b, 0.5))
    for pin in ("CLK", "D"):
        for edge in ("rise", "fall"):
            rows.append(("capacitance", pin, "", "", f"{edge}_capacitance", "", 40.0, 0.0, 0.5))
    rows.append(("leakage", "", "", "", "leakage_power", "(CLK * D * !QN)", 0.0, 0.0, 150.0))
    return rows


def setup_values(text):
    block = text[text.index("timing_type : setup_rising"):]
    block = block[block.index("values"):]
    return [float(x) for x in block[block.index('"') + 1:block.index('"', block.index('"') + 1)].split(",")]


def test_setup_in_ps_under_a_ps_header(header):
    text = liberty.cell_group(common.load_cell("DFFHQNx1"), rows_with_setup(12.5), header, 0.2916)
    assert setup_values(text) == [12.5, 12.5]


def test_setup_scaled_under_an_ns_header(header):
    ns_header = copy.copy(header)
    ns_header.time_unit_ps = 1000.0
    text = liberty.cell_group(common.load_cell("DFFHQNx1"), rows_with_setup(12.5), ns_header, 0.2916)
    assert setup_values(text) == [0.0125, 0.0125]


def test_missing_table_fails(header):
    rows = [r for r in rows_with_setup(12.5) if r[3] != "hold_rising"]
    with pytest.raises(Exception, match="hold_rising"):
        liberty.cell_group(common.load_cell("DFFHQNx1"), rows, header, 0.2916)


def test_header_takes_the_corner(header):
    corner = common.corner("ss_0p63v_100c")
    text = liberty.header_for(header, corner, "qualtick_ss")
    assert "nom_voltage : 0.63;" in text and "nom_temperature : 100;" in text
    assert "voltage_map (VDD, 0.63);" in text and "temperature : 100;" in text
    assert "library (qualtick_ss)" in text and "0.7;" not in text


@pytest.mark.parametrize("rise, fall", [(0.6, 0.5), (0.5, 0.6)])
def test_pin_capacitance_takes_the_greater_edge(header, rise, fall):
    rows = [r for r in rows_with_setup(12.5) if r[0] != "capacitance"]
    for pin in ("CLK", "D"):
        rows.append(("capacitance", pin, "", "", "rise_capacitance", "", 40.0, 0.0, rise))
        rows.append(("capacitance", pin, "", "", "fall_capacitance", "", 40.0, 0.0, fall))
    text = liberty.cell_group(common.load_cell("DFFHQNx1"), rows, header, 0.2916)
    assert "      capacitance : 0.6;" in text
    assert f"      rise_capacitance : {rise:g};" in text and f"      fall_capacitance : {fall:g};" in text


def preset_rows(by_state):
    """RESETN->QN preset tables, one per side state, on a 2 x 2 grid of slew and load."""
    rows = []
    for when, values in by_state.items():
        for i, slew in enumerate((5.0, 320.0)):
            for j, load in enumerate((0.72, 46.08)):
                for table in ("cell_rise", "rise_transition"):
                    rows.append(("timing", "QN", "RESETN", "preset", table, when, slew, load, values[i][j]))
    return rows


@pytest.mark.parametrize("order", [("(!CLK * SETN)", "(CLK * SETN)"), ("(CLK * SETN)", "(!CLK * SETN)")])
def test_delay_side_states_merge_to_the_larger_entry(order):
    # the two states cross over: each is the larger at one point, all within 5 % or 2 ps
    tables = {"(!CLK * SETN)": [[50.0, 101.0], [240.0, 300.0]], "(CLK * SETN)": [[51.5, 100.0], [241.0, 298.0]]}
    rows = preset_rows({when: tables[when] for when in order})
    groups, index = liberty.side_groups(rows, "timing", "QN", "RESETN", "preset", ("cell_rise", "rise_transition"))
    print(f"states in the order {order}: {groups}")
    assert index == ([5.0, 320.0], [0.72, 46.08])
    assert groups == [("", {"cell_rise": [[51.5, 101.0], [241.0, 300.0]],
                            "rise_transition": [[51.5, 101.0], [241.0, 300.0]]})]


def test_delay_side_states_apart_keep_their_when():
    # 64.7 against 50.5 ps: each state keeps its own table with `when`
    rows = preset_rows({"(!CLK * SETN)": [[50.5, 100.0], [240.0, 300.0]],
                        "(CLK * SETN)": [[64.7, 100.0], [256.3, 300.0]]})
    groups, _ = liberty.side_groups(rows, "timing", "QN", "RESETN", "preset", ("cell_rise", "rise_transition"))
    print(f"states apart: {[when for when, _ in groups]}")
    assert [when for when, _ in groups] == ["(!CLK * SETN)", "(CLK * SETN)"]
    assert groups[1][1]["cell_rise"][0][0] == 64.7


def test_clear_and_preset_arcs_have_one_output_edge():
    assert liberty.delay_tables({"timing_type": "preset"}) == ("cell_rise", "rise_transition")
    assert liberty.delay_tables({"timing_type": "clear"}) == ("cell_fall", "fall_transition")
    assert liberty.delay_tables({"timing_type": "rising_edge"}) == ("cell_rise", "rise_transition", "cell_fall",
                                                                    "fall_transition")


def test_missing_side_state_table_fails():
    rows = [r for r in preset_rows({"(!CLK * SETN)": [[50.5, 100.0], [240.0, 300.0]],
                                    "(CLK * SETN)": [[64.7, 100.0], [256.3, 300.0]]})
            if not (r[5] == "(CLK * SETN)" and r[4] == "rise_transition")]
    with pytest.raises(Exception, match="rise_transition"):
        liberty.side_groups(rows, "timing", "QN", "RESETN", "preset", ("cell_rise", "rise_transition"))


def test_table_with_a_missing_entry_is_left_out_and_named(header):
    rows = [r for r in rows_with_setup(12.5) if not (r[3] == "setup_rising" and r[4] == "fall_constraint"
                                                     and r[6:8] == (320.0, 5.0))]
    left_out = []
    text = liberty.cell_group(common.load_cell("DFFHQNx1"), rows, header, 0.2916, left_out,
                              {("D", "setup_rising", "fall_constraint")})
    block = text[text.index("timing_type : setup_rising"):]
    block = block[:block.index("timing_type : hold_rising")]
    print(left_out)
    assert "rise_constraint" in block and "fall_constraint" not in block
    assert left_out == ["DFFHQNx1 D setup_rising fall_constraint (1 entries, first at 320/5 ps)"]
    assert text.count("fall_constraint") == 1


def test_arc_whose_decks_all_failed_is_left_out(header):
    rows = [r for r in rows_with_setup(12.5) if r[3] != "hold_rising"]
    left_out = []
    failed = {("D", "hold_rising", "rise_constraint"), ("D", "hold_rising", "fall_constraint")}
    text = liberty.cell_group(common.load_cell("DFFHQNx1"), rows, header, 0.2916, left_out, failed)
    assert "hold_rising" not in text and "setup_rising" in text
    assert left_out == ["DFFHQNx1 D hold_rising fall_constraint (every entry)",
                        "DFFHQNx1 D hold_rising rise_constraint (every entry)"]


def test_gap_that_no_failed_deck_accounts_for_fails(header):
    rows = [r for r in rows_with_setup(12.5) if not (r[3] == "setup_rising" and r[4] == "fall_constraint"
                                                     and r[6:8] == (320.0, 5.0))]
    with pytest.raises(Exception, match="setup_rising is not a full grid, and no failed deck"):
        liberty.cell_group(common.load_cell("DFFHQNx1"), rows, header, 0.2916, [],
                           {("D", "hold_rising", "fall_constraint")})


def test_failed_tables_from_a_run_line():
    run = ('python -m qualtick characterise, commit x, ngspice 45, {"failed_decks": ['
           '"DHLx1 D hold_falling fall_constraint sd=10 tt_0p50v_m40c_dvth50_direct search short", '
           '"ICGx2 SE hold_rising rise_constraint sd=5 when !ENA tt_0p50v_m40c_dvth50_direct reference", '
           '"DHLx1 clock_to_output 40 ps"]}')
    assert liberty.failed_tables(run) == {("D", "hold_falling", "fall_constraint"),
                                          ("SE", "hold_rising", "rise_constraint")}
    assert liberty.failed_tables("a run line with no figures") == set()
