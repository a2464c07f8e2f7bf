# Pin energy measured per state of the pins that decide it, and its `when` groups in the library
import itertools
from types import SimpleNamespace

import pytest

from qualtick import characterise, cycleenergy, dataset, kit, liberty, spice
from qualtick.__main__ import main as qualtick_main
from qualtick.decks import capacitance, common

CORNER = "tt_0p70v_25c"


def scan_flop(**changes):
    cell = common.load_cell("SDFHx2")
    for pin in cell["pin"]:
        if pin["name"] in changes and changes[pin["name"]] is None:
            del pin["energy_over"]
        elif pin["name"] in changes:
            pin["energy_over"] = changes[pin["name"]]
    return cell


def test_every_state_of_the_scan_mux_pins_is_measured():
    found = capacitance.energy_states(scan_flop())
    assert len(found) == 40
    for pin, over in (("SE", ["CLK", "D", "SI"]), ("D", ["CLK", "SE", "SI"]), ("SI", ["CLK", "SE", "D"]),
                      ("CLK", ["SE", "D", "SI", "QN"])):
        states = [one.held for one in found if one.pin == pin]
        assert [list(held) for held in states] == [over] * 2 ** len(over)
        assert sorted(tuple(held.values()) for held in states) == list(itertools.product((0, 1), repeat=len(over)))
    cell = common.load_cell("SDFHx2")
    for one in found:
        # each preamble, from a state with the clock low, leaves QN still and ends in the state named
        levels, stored = dict(one.start), one.stored
        assert levels["CLK"] == 0 and common.holds(cell, stored, levels.items())
        output = common.output_level(cell, stored, levels.items())
        for pin, level in one.preamble:
            stored = common.after_edge(cell, stored, levels.items(), pin, level)
            levels[pin] = level
            assert common.output_level(cell, stored, levels.items()) == output, one
        assert all(levels[pin] == level for pin, level in one.held.items() if pin != "QN"), one
        if "QN" in one.held:
            assert output == one.held["QN"], one
        # the measured edges leave QN still too
        for pin, edge in one.edges:
            stored = common.after_edge(cell, stored, levels.items(), pin, int(edge == "rise"))
            levels[pin] = int(edge == "rise")
            assert common.output_level(cell, stored, levels.items()) == output, one


def test_clock_is_measured_falling_alone_where_its_rise_moves_qn():
    found = {one.when: one for one in capacitance.energy_states(scan_flop()) if one.pin == "CLK"}
    # D low and QN low: 1 stored, which a clock rise with D low would change; the clock rises with D
    # high, D falls with the clock high, and the clock's fall, which moves the master to 0, is measured
    one = found["(!D * !QN * !SE * !SI)"]
    assert dict(one.start) == {"SE": 0, "D": 1, "SI": 0, "CLK": 0} and one.stored == 1
    assert one.preamble == (("CLK", 1), ("D", 0)) and one.edges == (("CLK", "fall"),)
    # D low and QN high: 0 stored, which the clock's rise keeps; both edges from rest
    one = found["(!D * QN * !SE * !SI)"]
    assert one.preamble == () and one.edges == (("CLK", "rise"), ("CLK", "fall")) and one.stored == 0
    assert sum(1 for one in found.values() if one.edges == (("CLK", "fall"),)) == 8


@pytest.mark.parametrize("over", [["D"], ["nokit"], [], ["CLK", "CLK"]])
def test_energy_over_must_name_other_inputs_or_the_output_once(over):
    with pytest.raises(common.LogicError, match="energy_over"):
        capacitance.energy_states(scan_flop(D=over))


def test_state_in_which_both_edges_move_the_output_fails():
    # with the latch open, a D edge moves Q whatever is stored, both ways
    latch = common.load_cell("DHLx1")
    next(pin for pin in latch["pin"] if pin["name"] == "D")["energy_over"] = ["CLK"]
    with pytest.raises(spice.DeckError, match="D moves when CLK"):
        capacitance.energy_states(latch)


def test_state_no_preamble_reaches_is_none():
    cell = scan_flop()
    levels = {"SE": 0, "D": 0, "SI": 0, "CLK": 0}
    assert capacitance.reach(cell, levels, 1) == (tuple(levels.items()), 1, ())
    # a set-reset flop held in reset cannot store 1
    flop = common.load_cell("DFFASRHQNx1")
    assert capacitance.reach(flop, {"D": 0, "RESETN": 0, "SETN": 1, "CLK": 0}, 1) is None


def test_preamble_is_the_same_in_both_orders_of_search():
    cell = scan_flop()
    first = capacitance.reach(cell, {"SE": 0, "D": 0, "SI": 0, "CLK": 1}, 1)
    assert first == ((("SE", 0), ("D", 1), ("SI", 0), ("CLK", 0)), 1, (("CLK", 1), ("D", 0)))
    assert capacitance.reach(cell, {"CLK": 1, "SI": 0, "D": 0, "SE": 0}, 1) == first


def test_cells_that_name_no_states_have_none():
    for name in ("DFFHQNx1", "DFFHQx4", "DHLx1", "ICGx2", "DFFASRHQNx1"):
        assert capacitance.energy_states(common.load_cell(name)) == []


class NoStart:
    def initial_conditions(self):
        return ""


def state_of(pin, when):
    return next(one for one in capacitance.energy_states(scan_flop()) if one.pin == pin and one.when == when)


# The deck of SI in scan shift with the clock low: SE held high, D and CLK held low, SI driven
def test_deck_holds_the_other_pins_at_the_state(header, tt):
    netlist = kit.write_netlist("SDFHx2")
    one = state_of("SI", "(!CLK * !D * SE)")
    deck = capacitance.deck(scan_flop(), tt, header, netlist, NoStart(), [5.0], energy_state=one)
    lines = deck.text.splitlines()
    assert "Vse SE 0 0.7" in lines and "Vd D 0 0" in lines and "Vclk CLK 0 0" in lines
    assert any(line.startswith("Vsi SI 0 PWL") for line in lines)
    assert deck.pins == ["SI"] and deck.when == "(!CLK * !D * SE)"
    assert deck.edges == [("SI", "rise"), ("SI", "fall")]
    assert deck.name == "SDFHx2 SI energy when (!CLK * !D * SE) tt_0p70v_25c"
    assert "meas tran e_si_rise" in deck.text and "meas tran e_si_fall" in deck.text


def test_classes_of_the_scan_data_pin():
    found = liberty.pin_energy_classes(scan_flop(), "SI")
    assert len(found) == 8
    assert ("(!CLK * SE * !D)", {"rise": False, "fall": False}, "(!CLK * !D * SE)") in found
    # each group's `when` holds exactly in the states of its measured state
    for when, _, measured in found:
        for levels in itertools.product((0, 1), repeat=5):
            state = dict(zip(("CLK", "SE", "D", "SI", "QN"), levels))
            assert common.evaluate(when, state) == common.evaluate(measured, state), (when, state)


def test_classes_of_the_scan_flop_clock():
    found = liberty.pin_energy_classes(scan_flop(), "CLK")
    assert len(found) == 16
    # each group's `when` holds exactly in the states of its measured state, and its rise is the arc's
    # exactly where QN is not the inverse of the value the mux passes
    for when, moves, measured in found:
        for levels in itertools.product((0, 1), repeat=4):
            state = dict(zip(("SE", "D", "SI", "QN"), levels))
            assert common.evaluate(when, state) == common.evaluate(measured, state), (when, state)
            if common.evaluate(measured, state):
                passed = state["SI"] if state["SE"] else state["D"]
                assert moves == {"rise": state["QN"] == passed, "fall": False}, (measured, moves)


def test_energy_over_a_pin_that_is_no_other_input_fails_in_the_writer():
    with pytest.raises(common.LogicError, match="energy_over"):
        liberty.pin_energy_classes(scan_flop(D=["nokit"]), "D")


def deck_result(pin, when, slews, energies):
    """A finished per-state deck: for each slew the supply charge of the rise and the fall, with no
    leakage."""
    name = pin.lower()
    results = [{"slew": slew, "window": 100.0, f"e_{name}_rise": -rise * 1e-15 / 0.7, f"l_{name}_rise": 0.0,
                f"e_{name}_fall": -fall * 1e-15 / 0.7, f"l_{name}_fall": 0.0, f"q_{name}_rise": -1e-16,
                f"q_{name}_fall": 1e-16}
               for slew, (rise, fall) in zip(slews, energies)]
    return SimpleNamespace(pins=[pin], when=when, results=results, edges=[(pin, "rise"), (pin, "fall")])


# 10 fC drawn at 0.5 V is 5 fJ, less 1 nA over 1000 ps at 0.5 V, 0.0005 fJ
def test_energy_rows_by_hand():
    deck = SimpleNamespace(pins=["SI"], when="(!CLK * !D * SE)", edges=[("SI", "rise"), ("SI", "fall")], results=[
        {"slew": 5.0, "window": 1000.0, "e_si_rise": -10e-15, "l_si_rise": -1e-9, "e_si_fall": -4e-15,
         "l_si_fall": 0.0}])
    rows = characterise.energy_rows(SimpleNamespace(vdd=0.5), [deck])
    assert rows == [("passive_power", "SI", "", "", "rise_power", "(!CLK * !D * SE)", 5.0, 0.0,
                     pytest.approx(5.0 - 0.0005), "settled"),
                    ("passive_power", "SI", "", "", "fall_power", "(!CLK * !D * SE)", 5.0, 0.0,
                     pytest.approx(2.0), "settled")]


def test_capacitance_deck_gives_no_energy_of_a_pin_measured_per_state():
    # the clock measured at rest alone, the other three per state
    cell = scan_flop(CLK=None)
    row = {"slew": 5.0, "window": 100.0}
    for pin in ("se", "d", "si", "clk"):
        for edge in ("rise", "fall"):
            row.update({f"q_{pin}_{edge}": -1e-16, f"e_{pin}_{edge}": -1e-16, f"l_{pin}_{edge}": 0.0})
    decks = {"c2q": [], "search": [], "pin_energy": [deck_result("SI", "(!CLK * !D * SE)", [5.0], [(0.3, 0.6)])],
             "capacitance": [SimpleNamespace(pins=["SE", "D", "SI", "CLK"], results=[row])]}
    rows = characterise.labels_from(cell, SimpleNamespace(vdd=0.7), decks, {})
    assert {r[1] for r in rows if r[0] == "capacitance"} == {"SE", "D", "SI", "CLK"}
    assert [(r[1], r[4], r[5], r[8]) for r in rows if r[0] == "passive_power"] == [
        ("CLK", "rise_power", "", pytest.approx(0.07)), ("CLK", "fall_power", "", pytest.approx(0.07)),
        ("SI", "rise_power", "(!CLK * !D * SE)", pytest.approx(0.3)),
        ("SI", "fall_power", "(!CLK * !D * SE)", pytest.approx(0.6))]


@pytest.fixture(scope="module")
def labels(header):
    cell = common.load_cell("SDFHx2")
    rows, _ = dataset.read(f"data/direct/{CORNER}/SDFHx2.csv", common.indices(cell, header), "SDFHx2", CORNER)
    return rows


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return liberty.write_corner(CORNER, ["SDFHx2"], folder=tmp_path_factory.mktemp("lib"))


# In every state before an edge of SE, D, SI or CLK, the one pin group whose `when` holds carries, at
# every slew, the label of the state measured with the pins of its energy_over at those levels, or 0
# where the edge moves QN
def test_library_charges_each_state_its_own_measurement(labels, written):
    cell = common.load_cell("SDFHx2")
    power = cycleenergy.cell_power(cycleenergy.parse_liberty(written.read_text()), cell["kit_name"])
    inputs = list(common.rest_levels(cell))
    checked = 0
    for pin in (p for p in cell["pin"] if "energy_over" in p):
        for values in itertools.product((0, 1), repeat=len(inputs)):
            for stored in (0, 1):
                levels = dict(zip(inputs, values))
                state = dict(levels, QN=common.output_level(cell, stored, levels.items()))
                applies = [group for group in power[pin["name"]] if common.evaluate(group.when, state)]
                assert len(applies) == 1, (pin["name"], state)
                edge = "fall" if levels[pin["name"]] else "rise"
                after = common.after_edge(cell, stored, levels.items(), pin["name"], 1 - levels[pin["name"]])
                moved = dict(levels, **{pin["name"]: 1 - levels[pin["name"]]})
                table = applies[0].tables[edge]
                if common.output_level(cell, after, moved.items()) != state["QN"]:
                    assert table.at(5.0, 0.0) == 0.0
                    continue
                measured = capacitance.energy_when({name: state[name] for name in pin["energy_over"]})
                wanted = sorted((r[6], r[8]) for r in labels
                                if r[:6] == ("passive_power", pin["name"], "", "", f"{edge}_power", measured))
                assert len(wanted) == 7, (pin["name"], measured, edge)
                assert [(slew, table.at(slew, 0.0)) for slew, _ in wanted] == \
                    [(slew, pytest.approx(value, rel=1e-5, abs=1e-9)) for slew, value in wanted]
                checked += 1
    print(f"SDFHx2: {checked} pin edges of SE, D, SI and CLK checked against their state's labels")


def test_library_fails_where_a_measured_state_has_no_labels(labels, tmp_path, header):
    cell = common.load_cell("SDFHx2")
    rows = [r for r in labels if not (r[0] == "passive_power" and r[5] == "(CLK * D * SE)")]
    with pytest.raises(dataset.DatasetError, match="measured when \\(CLK \\* D \\* SE\\)"):
        liberty.cell_group(cell, dataset.larger_of_starts(rows), header, kit.cell_area("SDFHx2"))


def test_energy_run_line_is_kept(tmp_path):
    path = tmp_path / "labels.csv"
    rows = [("capacitance", "D", "", "", "rise_capacitance", "", 5.0, 0.0, 0.5, "settled")]
    dataset.write(path, rows, "SDFHx2", CORNER, {"delay": [5.0]}, "first run", "leakage run", "late run",
                  "energy run")
    found, header = dataset.read(path, {"delay": [5.0]}, "SDFHx2", CORNER)
    assert found == rows
    assert (header["run"], header["leakage_run"], header["late_run"], header["energy_run"]) == \
        ("first run", "leakage run", "late run", "energy run")


def test_energy_command_refuses_a_cell_with_no_states_and_wrong_names(capsys, tmp_path):
    assert qualtick_main(["energy", "--cell", "nokit", "--corner", CORNER, "--data", str(tmp_path)]) == 1
    assert "unknown cell" in capsys.readouterr().err
    assert qualtick_main(["energy", "--cell", "SDFHx2", "--corner", "nokit", "--data", str(tmp_path)]) == 1
    assert "unknown corner" in capsys.readouterr().err
    assert qualtick_main(["energy", "--cell", "SDFHx2", "--corner", CORNER, "--data", str(tmp_path)]) == 1
    assert "no label file" in capsys.readouterr().err
    with pytest.raises(dataset.DatasetError, match="no pin of the cell names"):
        characterise.add_energy("DFFHQNx1", CORNER, [])


def test_energy_rows_replace_only_the_pins_measured_per_state():
    rows = [("capacitance", "D", "", "", "rise_capacitance", "", 5.0, 0.0, 0.5, "settled"),
            ("passive_power", "CLK", "", "", "rise_power", "", 5.0, 0.0, 0.9, "settled"),
            ("passive_power", "D", "", "", "rise_power", "", 5.0, 0.0, 0.3, "settled"),
            ("passive_power", "SI", "", "", "rise_power", "", 5.0, 0.0, 0.1, "settled")]
    fresh = [("passive_power", "D", "", "", "rise_power", "(!CLK * !SE * !SI)", 5.0, 0.0, 0.4, "settled")]
    assert characterise.replace_energy(rows, fresh, {"D", "SI"}) == rows[:2] + fresh
    with pytest.raises(dataset.DatasetError, match="no pin energy of SE"):
        characterise.replace_energy(rows, fresh, {"SE"})


def test_clock_high_state_is_reached_by_a_clock_rise_that_leaves_the_output_still():
    # SI in the clock-high phase with D high and SE low: the rise captures D, so 1 is stored before it
    found = {(one.pin, one.when): one for one in capacitance.energy_states(scan_flop())}
    assert found["SI", "(CLK * D * !SE)"].stored == 1 and found["SI", "(CLK * D * !SE)"].preamble == (("CLK", 1),)
    assert found["SI", "(CLK * !D * !SE)"].stored == 0
    assert found["SI", "(!CLK * D * !SE)"].preamble == ()


def test_deck_of_a_clock_high_state_raises_the_clock_a_half_period_before_the_pin(header, tt):
    netlist = kit.write_netlist("SDFHx2")
    deck = capacitance.deck(scan_flop(), tt, header, netlist, NoStart(), [5.0],
                            energy_state=state_of("SI", "(CLK * D * !SE)"))
    lines = deck.text.splitlines()
    clock = lines.index("Vclk CLK 0 PWL(")
    assert lines[clock + 1] == "+ 0 0" and lines[clock + 2].startswith("+ {c0+0*tq+")
    si = lines.index("Vsi SI 0 PWL(")
    assert lines[si + 2].startswith("+ {c0+1*tq+") and "Vd D 0 0.7" in lines and "Vse SE 0 0" in lines
    # the output starts at QN = 0 for 1 stored, and the energies are measured from the pin's edges on
    assert "meas tran start_v find v(QN) at=0.5p" in deck.text and "abs(start_v - 0)" in deck.text
    assert deck.name == "SDFHx2 SI energy when (CLK * D * !SE) with 1 stored tt_0p70v_25c"


# The clock's fall that moves the master: D high at the start, the clock rises, D falls a half period
# later, and only the clock's fall after it is measured
def test_deck_of_the_clock_fall_that_moves_the_master(header, tt):
    netlist = kit.write_netlist("SDFHx2")
    deck = capacitance.deck(scan_flop(), tt, header, netlist, NoStart(), [5.0],
                            energy_state=state_of("CLK", "(!D * !QN * !SE * !SI)"))
    lines = deck.text.splitlines()
    clock = lines.index("Vclk CLK 0 PWL(")
    assert lines[clock + 2].startswith("+ {c0+0*tq+") and any(line.startswith("+ {c0+2*tq+")
                                                             for line in lines[clock:])
    data = lines.index("Vd D 0 PWL(")
    assert lines[data + 1] == "+ 0 0.7" and lines[data + 2].startswith("+ {c0+1*tq+")
    assert deck.edges == [("CLK", "fall")] and "e_clk_rise" not in deck.text
    assert "abs(start_v - 0)" in deck.text


def test_energy_command_refuses_a_garbled_energy_over(monkeypatch, capsys, tmp_path):
    (tmp_path / CORNER).mkdir()
    (tmp_path / CORNER / "SDFHx2.csv").write_text(open(f"data/direct/{CORNER}/SDFHx2.csv").read())
    garbled = scan_flop(D=["D"])
    monkeypatch.setattr(common, "load_cell", lambda name, *args: garbled)
    assert qualtick_main(["energy", "--cell", "SDFHx2", "--corner", CORNER, "--data", str(tmp_path)]) == 1
    assert "energy_over ['D'] must name other inputs" in capsys.readouterr().err
