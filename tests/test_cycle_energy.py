# Energy over clock cycles against the library's internal_power entries
import itertools
import random

import pytest

from qualtick import cycleenergy, kit, liberty, spice
from qualtick.cycleenergy import CycleError, Result
from qualtick.decks import common

CORNER = "tt_0p70v_25c"

CELLS = ("DFFHQNx1", "DFFHQx4", "DHLx1", "ICGx2", "SDFHx2", "DFFASRHQNx1")

CYCLES = [(name, cycle["name"]) for name in CELLS for cycle in common.load_cell(name)["cycle"]]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    return liberty.write_corner(CORNER, CELLS, folder=folder)


# The fault of the issue "Internal energy of an input edge that moves the output is counted twice":
# DFFHQNx1 drew 5.79 fJ over its cycle at 5 ps and 0.72 fF against 6.65 fJ summed from the library,
# whose CLK rise_power was charged on the two clock rises that move QN as well as the CLK-to-QN arc
# energy, which holds the clock pin's share
# The fault of the issue "SDFHx2's energy in scan shift sums 18 % short": SDFHx2's scan-shift cycle drew
# 4.688 fJ at 5 ps and 1.44 fF against 3.825 fJ summed from the library written before SE, D and SI were
# measured per state; its cycle with D moving with the clock high drew 5.987 fJ against 5.055 fJ summed
# before CLK was measured per state as well
@pytest.mark.parametrize("name, cycle", CYCLES)
def test_cycle_against_the_library(name, cycle, written):
    result = cycleenergy.measure(name, CORNER, written, points=((5.0, 0.72),), cycle_names=[cycle])[0]
    print(f"{name} {cycle} {CORNER} {result.slew:g} ps {result.load:g} fF: {result.simulated:.4g} fJ simulated, "
          f"{result.summed:.4g} fJ from the library ({result.error_pct:+.1f} %)")
    for entry, value in result.parts:
        print(f"  {entry}: {value:.4g} fJ")
    assert cycleenergy.within(result)


# Every state before an edge of an input finds exactly one of the pin's internal_power groups, and
# its energy is 0 exactly where the edge moves the output
@pytest.mark.parametrize("name", CELLS)
def test_pin_energy_is_zero_exactly_where_the_edge_moves_the_output(name, written):
    cell = common.load_cell(name)
    power = cycleenergy.cell_power(cycleenergy.parse_liberty(written.read_text()), cell["kit_name"])
    output = common.output_pin(cell)["name"]
    inputs = list(common.rest_levels(cell))
    checked = 0
    for pin in inputs:
        for values in itertools.product((0, 1), repeat=len(inputs)):
            for stored in (0, 1):
                levels = dict(zip(inputs, values))
                if not common.holds(cell, stored, levels.items()):
                    continue
                edge = "fall" if levels[pin] else "rise"
                state = dict(levels, **{output: common.output_level(cell, stored, levels.items())})
                after = common.after_edge(cell, stored, levels.items(), pin, 1 - levels[pin])
                moves = common.output_level(cell, after, {**levels, pin: 1 - levels[pin]}.items()) != state[output]
                applies = [group for group in power[pin]
                           if not group.when or common.evaluate(group.when, state)]
                assert len(applies) == 1, (pin, edge, state)
                energy = applies[0].tables[edge].at(5.0, 0.0)
                assert (energy == 0.0) == moves, (pin, edge, state, energy)
                checked += 1
    print(f"{name}: {checked} pin edges from settled states checked")


# The simulated figure against a hand calculation: a load 45.36 fF larger is charged once from VDD over
# the cycle (QN rises once), so the energy grows by C·VDD² = 22.2 fJ at 0.7 V, plus the change in the
# cell's own energy with load, which the library puts at under 1.5 fJ here
def test_larger_load_adds_its_charge_once(header, tt, dff_netlist):
    cell = common.load_cell("DFFHQNx1")
    cycle = cell["cycle"][0]
    state = cycleenergy.settled_start(cell, tt, header, dff_netlist, cycle)
    light, heavy = (cycleenergy.simulate(cell, tt, header, dff_netlist, 5.0, load, state, cycle)
                    for load in (0.72, 46.08))
    added = heavy - light
    charged = (46.08 - 0.72) * tt.vdd ** 2
    print(f"DFFHQNx1 cycle at 0.72 and 46.08 fF: {light:.4g} and {heavy:.4g} fJ, {added:.4g} fJ added against "
          f"C·VDD² = {charged:.4g} fJ")
    assert abs(added - charged) < 0.1 * charged


# Liberty reading

LIBRARY = """library (nokit) {
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  /* two templates */
  power_lut_template (p1) {
    variable_1 : input_transition_time;
    index_1 ("10, 20");
  }
  power_lut_template (p2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 3");
  }
  cell (TOY) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "!Q";
        related_pg_pin : VDD;
        rise_power (p1) { values ("0.4, 0.6"); }
        fall_power (p1) { values ("0.2, 0.4"); }
      }
      internal_power () {
        when : "Q";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (p1) { values ("0.2, 0.4"); }
      }
      internal_power () {
        related_pg_pin : VSS;
        rise_power (p1) { values ("9, 9"); }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        rise_power (p1) { index_1 ("0, 40"); values ("0.1, 0.5"); }
        fall_power (p1) { values ("0.3, 0.3"); }
      }
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (p2) { values ("1, 2", "3, 5"); }
        fall_power (p2) { values ("2, 2", "2, 4"); }
      }
    }
  }
}
"""

TOY = {"name": "TOY", "storage": "ff", "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"},
       "pin": [{"name": "CLK", "direction": "input", "clock": True}, {"name": "D", "direction": "input"},
               {"name": "Q", "direction": "output", "function": "IQ"}],
       "cycle": [{"name": "toy", "preamble": ["CLK=1", "CLK=0"], "edges": ["D=1", "CLK=1", "CLK=0", "D=0", "CLK=1"]}]}
TOY_CYCLE = TOY["cycle"][0]


def toy_power():
    library = cycleenergy.parse_liberty(LIBRARY)
    cycleenergy.check_units(library)
    return cycleenergy.cell_power(library, "TOY")


def test_library_is_read_into_pin_and_arc_groups():
    power = toy_power()
    assert [(g.related_pin, g.when) for g in power["CLK"]] == [("", "!Q"), ("", "Q")]
    assert [(g.related_pin, g.when) for g in power["Q"]] == [("CLK", "")]
    assert power["D"][0].tables["rise"].index_1 == [0.0, 40.0]
    assert power["Q"][0].tables["rise"].at(15.0, 2.0) == pytest.approx((1 + 2 + 3 + 5) / 4)


# Hand sum of the toy's events at 15 ps and 2 fF, 1 V: D rise 0.1 + 0.4 * 15 / 40 = 0.25; CLK rise with
# Q low 0.5 and the arc's rise 2.75 and the load 2; CLK fall 0.3; D fall 0.3; CLK rise with Q high 0 and
# the arc's fall 2.5
def test_tool_sum_by_hand():
    _, counted = cycleenergy.sequence(TOY, TOY_CYCLE)
    parts = cycleenergy.tool_sum(TOY, toy_power(), counted, 15.0, 2.0, 1.0)
    assert [entry for entry, _ in parts] == ["D rise_power", "CLK rise_power", "CLK to Q rise_power", "Q load",
                                             "CLK fall_power", "D fall_power", "CLK rise_power",
                                             "CLK to Q fall_power"]
    assert [value for _, value in parts] == pytest.approx([0.25, 0.5, 2.75, 2.0, 0.3, 0.3, 0.0, 2.5])


def test_pin_group_that_no_when_covers_fails():
    power = toy_power()
    power["CLK"] = power["CLK"][:1]
    _, counted = cycleenergy.sequence(TOY, TOY_CYCLE)
    with pytest.raises(CycleError, match="0 internal_power groups of the pin"):
        cycleenergy.tool_sum(TOY, power, counted, 15.0, 2.0, 1.0)


def test_two_pin_groups_that_apply_fail():
    power = toy_power()
    power["CLK"][1].when = ""
    _, counted = cycleenergy.sequence(TOY, TOY_CYCLE)
    with pytest.raises(CycleError, match="2 internal_power groups of the pin"):
        cycleenergy.tool_sum(TOY, power, counted, 15.0, 2.0, 1.0)


def test_output_edge_with_no_arc_energy_fails():
    power = toy_power()
    del power["Q"][0].tables["fall"]
    _, counted = cycleenergy.sequence(TOY, TOY_CYCLE)
    with pytest.raises(CycleError, match="CLK to Q fall: 0 internal_power"):
        cycleenergy.tool_sum(TOY, power, counted, 15.0, 2.0, 1.0)


@pytest.mark.parametrize("text, message", [
    (LIBRARY.replace('values ("0.1, 0.5");', 'values ("0.1, x");'), "not a number"),
    (LIBRARY.replace("  }\n}\n", "\n}\n"), "not closed"),
    (LIBRARY.replace("direction : input;", "direction input;", 1), "is followed by"),
    (LIBRARY + "cell (X) { }\n", "one library group"),
    (LIBRARY.replace("rise_power (p1) { index_1", "rise_power (p9) { index_1"), "p9"),
    (LIBRARY.replace('"0.2, 0.4"); }\n      }\n      internal_power () {\n        when : "Q"',
                     '"0.2, 0.4"); }\n        fall_power (p1) { values ("1, 1"); }\n      }\n'
                     '      internal_power () {\n        when : "Q"', 1), "two fall_power"),
    ("library (nokit) { a : b ; } \\ x", "cannot read"),
])
def test_garbled_library_fails(text, message):
    with pytest.raises(CycleError, match=message):
        cycleenergy.cell_power(cycleenergy.parse_liberty(text), "TOY")


@pytest.mark.parametrize("old, new", [('time_unit : "1ps"', 'time_unit : "1ns"'), ("(1,ff)", "(1,pf)"),
                                      ('voltage_unit : "1V"', 'voltage_unit : "1mV"')])
def test_other_units_fail(old, new):
    with pytest.raises(CycleError, match="units"):
        cycleenergy.check_units(cycleenergy.parse_liberty(LIBRARY.replace(old, new)))


def test_missing_cell_fails():
    with pytest.raises(CycleError, match="0 cells named nokit"):
        cycleenergy.cell_power(cycleenergy.parse_liberty(LIBRARY), "nokit")


# Events and verdicts

def test_preamble_must_set_the_stored_value():
    with pytest.raises(CycleError, match="does not set the stored value"):
        cycleenergy.sequence(TOY, {"name": "toy", "preamble": ["D=1"], "edges": ["CLK=1"]})


@pytest.mark.parametrize("edges, message", [(["D=0"], "does not move D"), (["E=1"], "not INPUT=0"),
                                            (["D=2"], "not INPUT=0"), ([], "has no edges")])
def test_garbled_cycle_fails(edges, message):
    with pytest.raises(CycleError, match=message):
        cycleenergy.sequence(TOY, {"name": "toy", "preamble": ["CLK=1", "CLK=0"], "edges": edges})


@pytest.mark.parametrize("entries, message", [(None, "no \\[\\[cycle\\]\\] entries"), ([], "no \\[\\[cycle"),
                                              ([{"edges": ["CLK=1"]}], "a name of its own"),
                                              ([TOY_CYCLE, TOY_CYCLE], "a name of its own")])
def test_cycles_without_names_of_their_own_fail(entries, message):
    cell = {key: value for key, value in TOY.items() if key != "cycle"}
    if entries is not None:
        cell["cycle"] = entries
    with pytest.raises(CycleError, match=message):
        cycleenergy.cycles(cell)


def test_cycle_of_another_name_fails():
    assert cycleenergy.cycle_named(TOY, "toy") is TOY_CYCLE
    with pytest.raises(CycleError, match="no cycle named 'nokit'"):
        cycleenergy.cycle_named(TOY, "nokit")


def test_every_cell_has_a_cycle_that_moves_its_output_both_ways():
    for name in ("DFFHQNx1", "DFFHQx4", "DHLx1", "ICGx2", "SDFHx2", "DFFASRHQNx1"):
        cell = common.load_cell(name)
        counted = [event for cycle in cycleenergy.cycles(cell) for event in cycleenergy.sequence(cell, cycle)[1]]
        moves = {(e.pin, e.output_after) for e in counted if e.output_after != e.output_before}
        assert {level for _, level in moves} == {0, 1}, name
        assert {e.pin for e in counted} == set(common.rest_levels(cell)), name
        for cycle in cycleenergy.cycles(cell):
            _, events = cycleenergy.sequence(cell, cycle)
            assert any(e.output_after != e.output_before for e in events), (name, cycle["name"])


def test_scan_shift_holds_se_high_and_d_low_and_moves_si_with_the_clock_low():
    cell = common.load_cell("SDFHx2")
    preamble, counted = cycleenergy.sequence(cell, cycleenergy.cycle_named(cell, "scan shift"))
    assert all(e.levels["SE"] == 1 and e.levels["D"] == 0 for e in counted)
    assert [(e.pin, e.edge, e.levels["CLK"]) for e in counted if e.pin == "SI"] == [("SI", "rise", 0),
                                                                                  ("SI", "fall", 0)]
    assert [(e.output_before, e.output_after) for e in counted if e.pin == "CLK" and e.edge == "rise"] == \
        [(1, 0), (0, 1)]


def row_for(levels, vdd=0.7):
    row = {"v_start": levels[0] * vdd}
    row.update({f"v_{k}": level * vdd for k, level in enumerate(levels[1:])})
    return row


def test_output_off_its_level_fails():
    _, counted = cycleenergy.sequence(TOY, TOY_CYCLE)
    wanted = [counted[0].output_before] + [e.output_after for e in counted]
    cycleenergy.check_levels(TOY, row_for(wanted), counted, 0.7)
    row = row_for(wanted)
    row["v_1"] = 0.7 - 0.071
    with pytest.raises(CycleError, match="v_1"):
        cycleenergy.check_levels(TOY, row, counted, 0.7)
    del row["v_1"]
    with pytest.raises(CycleError, match="printed no v_1"):
        cycleenergy.check_levels(TOY, row, counted, 0.7)


def result(simulated, summed):
    return Result("TOY", "toy", CORNER, 5.0, 1.0, simulated, [("all", summed)])


def test_bound_just_inside_and_past():
    assert cycleenergy.within(result(100.0, 105.0))
    assert not cycleenergy.within(result(100.0, 105.01))
    assert cycleenergy.within(result(100.0, 95.0))
    assert not cycleenergy.within(result(100.0, 94.99))


def test_worst_in_both_orders():
    small, large = result(100.0, 102.0), result(100.0, 93.0)
    assert cycleenergy.worst([small, large]) is large
    assert cycleenergy.worst([large, small]) is large
    with pytest.raises(CycleError):
        cycleenergy.worst([])


def test_cycle_that_draws_nothing_fails():
    with pytest.raises(CycleError, match="drew"):
        result(0.0, 1.0).error_pct


def test_energy_from_charge_and_quiet_current():
    # 10 fC drawn at 0.5 V is 5 fJ; 1 nA over 1000 ps at 0.5 V is 0.0005 fJ of leakage
    row = {"charge": -10e-15, "quiet": -1e-9, "window": 1000.0}
    assert cycleenergy.energy_fj(row, 0.5) == pytest.approx(5.0 - 0.0005)


def test_deck_measures_from_the_first_counted_edge(header, tt):
    cell = common.load_cell("DFFHQNx1")
    netlist = kit.write_netlist("DFFHQNx1")
    cycle = cell["cycle"][0]
    deck = cycleenergy.deck(cell, tt, header, netlist, 5.0, 0.72, cycleenergy.settled_start(cell, tt, header, netlist,
                                                                                           cycle), cycle)
    assert "meas tran charge integ i(Vdd)" in deck.text and "Cload QN 0 0.72f" in deck.text
    assert deck.text.count("find v(QN)") == 1 + len(cycle["edges"])
    assert ".ic v(x1." in deck.text and isinstance(deck, spice.Deck)


def test_cli_refuses_a_wrong_corner_and_cell(capsys):
    assert cycleenergy.main(["nokit_corner", "DFFHQNx1"]) == 1
    assert "unknown corner" in capsys.readouterr().err
    assert cycleenergy.main([CORNER, "nokit"]) == 1
    assert "unknown cell" in capsys.readouterr().err


# Pin energy classes of the writer

def test_classes_of_the_latch_data_pin():
    found = liberty.pin_energy_classes(common.load_cell("DHLx1"), "D")
    assert found == [("!CLK", {"rise": False, "fall": False}, ""), ("(CLK * Q)", {"rise": False, "fall": True}, ""),
                     ("(CLK * !Q)", {"rise": True, "fall": False}, "")]


def test_classes_of_the_clock_gate_clock():
    found = liberty.pin_energy_classes(common.load_cell("ICGx2"), "CLK")
    assert found == [("(!ENA * !SE * !GCLK)", {"rise": False, "fall": False}, ""),
                     ("GCLK", {"rise": False, "fall": True}, ""),
                     ("(ENA * !GCLK) + (SE * !GCLK)", {"rise": True, "fall": False}, "")]


def test_pin_that_never_moves_the_output_has_one_class():
    assert liberty.pin_energy_classes(common.load_cell("DFFHQNx1"), "D") == [("", {"rise": False, "fall": False},
                                                                               "")]


def test_output_that_hides_whether_an_edge_moves_it_fails():
    # with EN low the output is low whatever is stored, and EN's rise shows the stored value
    cell = {"name": "nokit", "storage": "ff",
            "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"},
            "pin": [{"name": "CLK", "direction": "input", "clock": True}, {"name": "D", "direction": "input"},
                    {"name": "EN", "direction": "input"}, {"name": "Z", "direction": "output",
                                                           "function": "IQ * EN"}]}
    with pytest.raises(common.LogicError, match="do not tell whether"):
        liberty.pin_energy_classes(cell, "EN")


@pytest.mark.parametrize("cell, stored, levels, pin, level, after", [
    # a flop captures the data before its clock rises, and not on the fall
    (TOY, 0, {"CLK": 0, "D": 1}, "CLK", 1, 1),
    (TOY, 0, {"CLK": 1, "D": 1}, "CLK", 0, 0),
    # an asserted clear wins over the clock
    ("DFFASRHQNx1", 1, {"CLK": 0, "D": 1, "RESETN": 1, "SETN": 1}, "RESETN", 0, 0),
    ("DFFASRHQNx1", 1, {"CLK": 0, "D": 1, "RESETN": 0, "SETN": 1}, "CLK", 1, 0),
    # an open latch takes its data, a closed one keeps its value
    ("DHLx1", 0, {"CLK": 1, "D": 0}, "D", 1, 1),
    ("DHLx1", 0, {"CLK": 0, "D": 0}, "D", 1, 0),
])
def test_after_edge(cell, stored, levels, pin, level, after):
    cell = common.load_cell(cell) if isinstance(cell, str) else cell
    assert common.after_edge(cell, stored, levels.items(), pin, level) == after


def test_holds():
    latch = common.load_cell("DHLx1")
    assert common.holds(latch, 1, {"CLK": 1, "D": 1}.items())
    assert not common.holds(latch, 0, {"CLK": 1, "D": 1}.items())
    assert common.holds(latch, 0, {"CLK": 0, "D": 1}.items())
    flop = common.load_cell("DFFASRHQNx1")
    assert not common.holds(flop, 1, {"CLK": 0, "D": 0, "RESETN": 0, "SETN": 1}.items())


@pytest.mark.parametrize("seed", range(20))
def test_sum_of_products_is_true_exactly_on_its_states(seed):
    generator = random.Random(seed)
    names = ["A", "B", "C", "D"]
    states = list(itertools.product((0, 1), repeat=4))
    generator.shuffle(states)
    ones, ignored = set(states[:6]), set(states[6:9])
    text = common.sum_of_products(names, ones, ignored)
    for state in states:
        if state not in ignored:
            assert common.evaluate(text, dict(zip(names, state))) == (state in ones), (text, state)
    # the same states in another order give the same expression
    assert common.sum_of_products(names, set(sorted(ones, reverse=True)), set(sorted(ignored))) == text


def test_sum_of_products_merges_and_takes_the_terms_that_alone_cover_a_state():
    names = ["SE", "D", "SI", "QN"]
    ones = {s for s in itertools.product((0, 1), repeat=4) if (s[2] if s[0] else s[1]) == s[3]}
    assert common.sum_of_products(names, ones) == ("(!SE * !D * !QN) + (!SE * D * QN) + (SE * !SI * !QN) + "
                                                   "(SE * SI * QN)")
    assert common.sum_of_products(["A", "B"], {(1, 0), (1, 1)}) == "A"


def test_cli_refuses_a_missing_library(tmp_path, capsys):
    assert cycleenergy.main([CORNER, "DFFHQNx1", "--lib", str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err
