# Asynchronous clear and preset arcs
import copy
from pathlib import Path

import pytest

from qualtick import characterise, kit, spice
from qualtick.decks import capacitance, clock_to_output, common, leakage, start

CELL = "DFFASRHQNx1"
SLEW, LOAD = 40.0, 5.76


@pytest.fixture(scope="module")
def cell():
    return common.load_cell(CELL)


@pytest.fixture(scope="module")
def netlist():
    return kit.write_netlist(CELL)


@pytest.fixture(scope="module")
def starts(cell, tt, header, netlist):
    return start.Starts(cell, tt, header, netlist)


def arc_of(cell, related_pin, timing_type):
    return next(a for a in cell["delay"] if a["related_pin"] == related_pin and a["timing_type"] == timing_type)


def test_clear_and_preset_logic(cell):
    # levels of RESETN and SETN, and QN for stored 0 and 1
    cases = [
        ({"RESETN": 0, "SETN": 1}, (1, 1)),
        ({"RESETN": 1, "SETN": 0}, (0, 0)),
        ({"RESETN": 0, "SETN": 0}, (0, 0)),
        ({"RESETN": 1, "SETN": 1}, (1, 0)),
    ]
    for levels, expected in cases:
        found = tuple(common.output_level(cell, stored, tuple(levels.items())) for stored in (0, 1))
        print(f"{levels}: QN {found} for stored 0 and 1, expected {expected}")
        assert found == expected
    for missing in (["clear_preset_var1"], ["clear_preset_var2"], ["clear_preset_var1", "clear_preset_var2"]):
        copied = copy.deepcopy(cell)
        for key in missing:
            del copied["ff"][key]
        with pytest.raises(common.LogicError, match="clear_preset_var1 and var2") as failure:
            common.forced_state(copied, (("RESETN", 0), ("SETN", 0)))
        print(f"without {' and '.join(missing)}: {failure.value}")


def test_walk_matches_clear_and_preset_senses(cell, tt, starts):
    walk, _ = starts.walk()
    seen = set()
    for snapshot in walk.results:
        levels, stored = leakage.snapshot_levels(cell, snapshot)
        expected = common.output_level(cell, stored, levels) * tt.vdd
        print(f"{dict(levels)} stored {stored}: QN {snapshot['output']:.4f} V, expected {expected:g} V")
        assert abs(snapshot["output"] - expected) <= 0.1 * tt.vdd
        seen.add((dict(levels)["RESETN"], dict(levels)["SETN"]))
    print(f"RESETN and SETN levels visited: {sorted(seen)}, expected (0, 0), (0, 1) and (1, 0) among them")
    assert {(0, 1), (1, 0), (0, 0)} <= seen


def test_asynchronous_start(cell):
    cases = [
        (("RESETN", "preset"), {"CLK": 0, "D": 0, "SETN": 1},
         ((("RESETN", 1), ("CLK", 0), ("D", 0), ("SETN", 1)), 1, 1)),
        (("SETN", "clear"), {"CLK": 0, "D": 1, "RESETN": 1},
         ((("SETN", 1), ("CLK", 0), ("D", 1), ("RESETN", 1)), 0, 1)),
        (("SETN", "preset"), {"CLK": 1, "D": 1, "RESETN": 0},
         ((("SETN", 1), ("CLK", 1), ("D", 1), ("RESETN", 0)), 0, 2)),
    ]
    for names, side, expected in cases:
        found = clock_to_output.asynchronous_start(cell, arc_of(cell, *names), side)
        print(f"{' '.join(names)} with {side}: {found}, expected {expected}")
        assert found == expected
    # side states that leave QN where it is
    for names, side in ((("SETN", "preset"), {"CLK": 0, "D": 0, "RESETN": 1}),
                        (("RESETN", "preset"), {"CLK": 0, "D": 0, "SETN": 0})):
        with pytest.raises(spice.DeckError, match="does not move QN") as failure:
            clock_to_output.asynchronous_start(cell, arc_of(cell, *names), side)
        print(failure.value)
    arc = dict(arc_of(cell, "RESETN", "preset"), timing_type="rising_edge")
    with pytest.raises(spice.DeckError, match="a preset or a clear") as failure:
        clock_to_output.asynchronous_start(cell, arc, {"CLK": 0, "D": 0, "SETN": 1})
    print(failure.value)


def plain_deck(header, netlist, vdd, edge, back):
    """RESETN falls at edge (50 %) with the kit's driver shape after a 1 is clocked in, returns at back."""
    points = header.waveform(SLEW)
    half = next(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
                for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 <= 0.5 <= v1)
    fall = " ".join(f"{edge + t - half:.4f}p {vdd * (1 - share):.6g}" for t, share in points)
    lines = [
        "* RESETN to QN, plain transient", ".param dvth=0",
        f".include {kit.model_path('tt')}", f".include {Path(netlist).resolve()}", ".temp 25",
        f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0",
        # clock in D high, then drop D with CLK high
        f"Vclk CLK 0 PWL(0 0 50p 0 90p {vdd:g})",
        f"Vd D 0 PWL(0 {vdd:g} 150p {vdd:g} 190p 0)",
        f"Vsetn SETN 0 {vdd:g}",
        f"Vresetn RESETN 0 PWL(0 {vdd:g} {fall} {back - 20:g}p 0 {back + 20:g}p {vdd:g})",
        "X1 VSS VDD CLK D RESETN SETN QN DFFASRHQNx1_ASAP7_75t_R",
        f"Cload QN 0 {LOAD:g}f",
        ".control", f"tran 0.5p {back + 200:g}p",
        f"meas tran before find v(QN) at={edge - 60:g}p",
        f"meas tran delay trig v(RESETN) val={vdd / 2:g} fall=1 targ v(QN) val={vdd / 2:g} rise=1 td={edge - 60:g}p",
        f"meas tran rise trig v(QN) val={0.1 * vdd:g} rise=1 td={edge - 60:g}p "
        f"targ v(QN) val={0.9 * vdd:g} rise=1 td={edge - 60:g}p",
        f"meas tran lowest min v(QN) from={edge + 250:g}p to={back + 200:g}p",
        f"meas tran wrong trig v(RESETN) val={vdd / 2:g} rise=1 targ v(QN) val={vdd / 2:g} rise=1 td={edge - 60:g}p",
        f"meas tran charge integ i(Vdd) from={edge - 60:g}p to={edge + 240:g}p",
        f"meas tran idle avg i(Vdd) from={edge - 160:g}p to={edge - 60:g}p",
        'echo "RESULT kind plain before $&before delay $&delay rise $&rise lowest $&lowest wrong $&wrong '
        'charge $&charge idle $&idle"',
        ".endc", ".end", ""]
    return spice.Deck("RESETN to QN, plain transient", "\n".join(lines), Path(netlist), "tt")


def deck_row(cell, tt, header, netlist, starts, related_pin, side):
    """The project's preset arc of related_pin at SLEW and LOAD, from its settled start, without the cache."""
    arc = arc_of(cell, related_pin, "preset")
    levels, stored = clock_to_output.start_levels(cell, arc, side)
    probe = clock_to_output.probe(cell, tt, header, netlist, SLEW, LOAD, True, arc, side)
    state = starts.state(levels, stored, probe, f"{related_pin} to QN preset")
    deck = clock_to_output.deck(cell, tt, header, netlist, state, [SLEW], [LOAD], arc=arc, side=side)
    return spice.run(deck, use_cache=False)[0]


def test_reset_delay_against_a_plain_transient(cell, tt, header, netlist, starts):
    project = deck_row(cell, tt, header, netlist, starts, "RESETN", {"CLK": 1, "D": 0, "SETN": 1})
    # the DC start is where the clocked-in state drifts to; 1.3 ns after D falls the delay is still 0.6 ps short
    plain = spice.run(plain_deck(header, netlist, tt.vdd, 1500.0, 1800.0), use_cache=False)[0]
    delay, transition = project["d_rise"] * 1e12, project["t_rise"] * 1e12
    print(f"RESETN fall to QN rise at {SLEW:g} ps, {LOAD:g} fF: delay {delay:.3f} ps, expected "
          f"{plain['delay'] * 1e12:.3f} ps from the plain transient; transition {transition:.3f} ps, expected {plain['rise'] * 1e12:.3f} ps")
    print(f"plain transient: QN {plain['before']:.3g} V before, lowest {plain['lowest']:.4f} V after the rise, "
          f"RESETN rise to QN rise {plain['wrong'] * 1e12:.1f} ps")
    assert plain["before"] < 0.1 * tt.vdd
    assert abs(delay - plain["delay"] * 1e12) <= max(0.02 * delay, 1.0)
    assert abs(transition - plain["rise"] * 1e12) <= max(0.02 * transition, 1.0)
    # show that a swapped edge would not pass
    assert plain["lowest"] > 0.9 * tt.vdd
    assert abs(delay - plain["wrong"] * 1e12) > max(0.02 * delay, 1.0)

    # compare the internal energy: supply energy over 300 ps less leakage and the load's CV2
    energy = characterise.energy_fj(project["q_rise"], project["i_rise"], project["w_rise"], tt.vdd) \
        - LOAD * tt.vdd ** 2
    plain_energy = characterise.energy_fj(plain["charge"], plain["idle"], 300.0, tt.vdd) - LOAD * tt.vdd ** 2
    print(f"RESETN to QN internal energy: {energy:.4f} fJ, expected {plain_energy:.4f} fJ from the plain transient "
          f"(load CV2 {LOAD * tt.vdd ** 2:.4f} fJ)")
    assert abs(energy - plain_energy) <= max(0.05 * abs(plain_energy), 0.02)
    assert abs(energy - 2 * plain_energy) > max(0.05 * abs(plain_energy), 0.02)


def release_deck(header, netlist, vdd, fall, rise):
    """SETN low at fall and back at rise (50 %) with RESETN held low: QN falls, then rises at SETN's release."""
    points = header.waveform(SLEW)
    half = next(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
                for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 <= 0.5 <= v1)
    down = " ".join(f"{fall + t - half:.4f}p {vdd * (1 - share):.6g}" for t, share in points)
    up = " ".join(f"{rise + t - half:.4f}p {vdd * share:.6g}" for t, share in points)
    lines = [
        "* SETN release to QN, plain transient", ".param dvth=0",
        f".include {kit.model_path('tt')}", f".include {Path(netlist).resolve()}", ".temp 25",
        f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0",
        f"Vclk CLK 0 {vdd:g}", "Vd D 0 0", "Vresetn RESETN 0 PWL(0 0 1p 0)",
        f"Vsetn SETN 0 PWL(0 {vdd:g} {down} {up})",
        "X1 VSS VDD CLK D RESETN SETN QN DFFASRHQNx1_ASAP7_75t_R",
        f"Cload QN 0 {LOAD:g}f",
        ".control", f"tran 0.5p {rise + 400:g}p",
        f"meas tran low find v(QN) at={rise - 60:g}p",
        f"meas tran delay trig v(SETN) val={vdd / 2:g} rise=1 targ v(QN) val={vdd / 2:g} rise=1 td={rise - 60:g}p",
        f"meas tran wrong trig v(SETN) val={vdd / 2:g} fall=1 targ v(QN) val={vdd / 2:g} rise=1 td={rise - 60:g}p",
        'echo "RESULT kind plain low $&low delay $&delay wrong $&wrong"',
        ".endc", ".end", ""]
    return spice.Deck("SETN release to QN, plain transient", "\n".join(lines), Path(netlist), "tt")


def test_set_release_with_reset_held_against_a_plain_transient(cell, tt, header, netlist, starts):
    # signoff does not simulate SETN with RESETN low, so this arc has its own second simulation
    delay = deck_row(cell, tt, header, netlist, starts, "SETN", {"CLK": 1, "D": 0, "RESETN": 0})["d_rise"] * 1e12
    plain = spice.run(release_deck(header, netlist, tt.vdd, 1500.0, 1900.0), use_cache=False)[0]
    print(f"SETN rise to QN rise with RESETN low at {SLEW:g} ps, {LOAD:g} fF: {delay:.3f} ps, expected "
          f"{plain['delay'] * 1e12:.3f} ps from the plain transient; QN {plain['low']:.3g} V while SETN is low; "
          f"from SETN's fall {plain['wrong'] * 1e12:.1f} ps")
    assert plain["low"] < 0.1 * tt.vdd
    assert abs(delay - plain["delay"] * 1e12) <= max(0.02 * delay, 1.0)
    assert abs(delay - plain["wrong"] * 1e12) > max(0.02 * delay, 1.0)


def test_capacitance_groups():
    found = capacitance.groups(common.load_cell(CELL))
    expected = [(0, ["D", "RESETN", "CLK"]), (1, ["SETN"])]
    print(f"{CELL}: {found}, expected {expected}")
    assert found == expected
    for path in sorted(common.CELLS.glob("*.toml")):
        if path.stem == CELL:
            continue
        cell = common.load_cell(path.stem)
        found = capacitance.groups(cell)
        print(f"{path.stem}: {found}, expected one group with 0 stored")
        assert len(found) == 1 and found[0][0] == 0
        assert sorted(found[0][1]) == sorted(common.input_pins(cell))
