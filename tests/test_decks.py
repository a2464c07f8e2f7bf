# Decks against ngspice's default tolerances, a plain transient and second simulations
import math

import pytest

from qualtick import spice
from qualtick.decks import capacitance, clock_to_output, common, constraint, start

SLEW, LOAD = 40.0, 5.76


@pytest.fixture(scope="module")
def dff():
    return common.load_cell("DFFHQNx1")


@pytest.fixture(scope="module")
def starts(dff, tt, header, dff_netlist):
    return start.Starts(dff, tt, header, dff_netlist)


def test_clock_to_output_at_default_tolerances(dff, tt, header, dff_netlist, starts):
    state = starts.state(*clock_to_output.start_levels(dff))
    fast = spice.run(clock_to_output.deck(dff, tt, header, dff_netlist, state, [SLEW], [LOAD]), use_cache=False)[0]
    plain = spice.run(clock_to_output.deck(dff, tt, header, dff_netlist, state, [SLEW], [LOAD],
                                           default_tolerance=True), use_cache=False)[0]
    for key in ("d_rise", "d_fall", "t_rise", "t_fall", "q_rise", "q_fall"):
        print(f"{key}: abstol 1e-11 {fast[key]:.5g}, default {plain[key]:.5g}")
        assert fast[key] == pytest.approx(plain[key], rel=0.005)


def test_capacitance_at_default_tolerances(dff, tt, header, dff_netlist, starts):
    state = starts.state(*capacitance.start_levels(dff))
    fast = spice.run(capacitance.deck(dff, tt, header, dff_netlist, state, [SLEW]), use_cache=False)[0]
    plain = spice.run(capacitance.deck(dff, tt, header, dff_netlist, state, [SLEW], default_tolerance=True),
                      use_cache=False)[0]
    for key in ("q_d_rise", "q_d_fall", "q_clk_rise", "q_clk_fall", "e_clk_rise", "e_clk_fall"):
        print(f"{key}: abstol 1e-11 {fast[key]:.5g}, default {plain[key]:.5g}")
        assert fast[key] == pytest.approx(plain[key], rel=0.005)


def search(dff, tt, header, netlist, starts, table="rise_constraint", d_slew=80.0, **options):
    """One search from plain bisection, with its reference measured the same way."""
    arc = dff["constraint"][0]
    state = starts.state(*constraint.start_levels(dff, arc, table))
    return constraint.measure_point(dff, tt, header, netlist, state, arc, table, d_slew, SLEW, use_cache=False,
                                    **options)


def test_search_at_default_tolerances(dff, tt, header, dff_netlist, starts):
    fast, _ = search(dff, tt, header, dff_netlist, starts)
    plain, _ = search(dff, tt, header, dff_netlist, starts, default_tolerance=True)
    print(f"reference {fast['ref']:.4g} / {plain['ref']:.4g} ps, setup {fast['value']} / {plain['value']} ps")
    assert fast["ref"] == pytest.approx(plain["ref"], rel=0.005)
    # the bisection stops at a 0.25 ps bracket, which is the finest the value can agree to
    assert abs(fast["value"] - plain["value"]) <= 0.25


def test_setup_does_not_depend_on_idle_time(dff, tt, header, dff_netlist, starts, wave):
    # the measured clock edge moves from t0 to 2 t0 after the start
    t0 = constraint.timeline(tt, wave, 80.0, SLEW)[2]
    first, _ = search(dff, tt, header, dff_netlist, starts)
    doubled, _ = search(dff, tt, header, dff_netlist, starts, idle=constraint.IDLE_PS + t0)
    print(f"D rise setup at (80, 40) ps: {first['value']} ps with the edge at {t0:.1f} ps, "
          f"{doubled['value']} ps with it at {2 * t0:.1f} ps")
    assert abs(doubled["value"] - first["value"]) < 0.25


def test_reference_holds_across_data_slews(dff, tt, header, dff_netlist, starts):
    # one reference serves a whole table, so it must not depend on the D slew; 0.1 % of 60 ps moves
    # the 10 % pushout limit by 0.07 ps, under a third of the 0.25 ps grid
    found = {}
    for arc in dff["constraint"]:
        for table in ("rise_constraint", "fall_constraint"):
            state = starts.state(*constraint.start_levels(dff, arc, table))
            for d_slew in (5.0, 320.0):
                deck = constraint.reference_deck(dff, tt, header, dff_netlist, state, arc, table, [SLEW], d_slew)
                found[arc["timing_type"], table, d_slew] = constraint.read_references(spice.run(deck))[SLEW].delay
            first, last = found[arc["timing_type"], table, 5.0], found[arc["timing_type"], table, 320.0]
            print(f"{arc['timing_type']} {table} reference at {SLEW:g} ps on CLK: {first:.3f} ps at 5 ps on D, "
                  f"{last:.3f} ps at 320 ps")
            assert abs(first - last) <= 0.001 * first
    # setup and hold that capture the same value start from different histories of D
    print(f"QN fall: setup {found['setup_rising', 'rise_constraint', 320.0]:.3f} ps, "
          f"hold {found['hold_rising', 'fall_constraint', 320.0]:.3f} ps; QN rise: setup "
          f"{found['setup_rising', 'fall_constraint', 320.0]:.3f} ps, hold {found['hold_rising', 'rise_constraint', 320.0]:.3f} ps")


def plain_trial(tt, wave, skew, deck):
    """One transient from the deck's own DC point at a fixed skew, judged here by the capture rule."""
    far, high, t0 = constraint.timeline(tt, wave, 80.0, SLEW)
    head = deck.text[:deck.text.index(".control")].replace(".ic v(", ".nodeset v(")
    edge = t0 - wave.start(SLEW)
    control = "\n".join([
        ".control",
        "alterparam sd = 80p", f"alterparam sc = {SLEW:g}p", f"alterparam t0 = {t0:g}p",
        f"alterparam high = {high:g}p", f"alterparam skew = {skew:g}p", "reset",
        "op", "let qn0 = v(QN)", 'set qn0 = "$&qn0"',
        f"tran 1p {t0 + high:g}p",
        f"meas tran delay trig v(CLK) val=0.35 rise=1 targ v(QN) val=0.35 fall=1 td={edge:g}p",
        f"meas tran late find v(QN) at={t0 + high - wave.start(SLEW) - 1:g}p",
        'echo "RESULT kind plain delay $&delay late $&late start $qn0"', ".endc", ".end", ""])
    try:
        return spice.run(spice.Deck("plain trial", head + control, deck.netlist, "tt"), use_cache=False)[0]
    except spice.DeckError:
        return None


def test_setup_confirmed_by_plain_transients(dff, tt, header, dff_netlist, starts, wave):
    found, deck = search(dff, tt, header, dff_netlist, starts)
    at_value = plain_trial(tt, wave, found["value"], deck)
    short = plain_trial(tt, wave, found["value"] - 1.0, deck)
    limit = 1.10 * found["ref"]
    print(f"setup {found['value']} ps: delay {at_value['delay'] * 1e12:.2f} ps at it, limit {limit:.2f} ps; "
          f"1 ps short: {short}")
    assert at_value["start"] > 0.63
    assert at_value["delay"] * 1e12 <= limit and at_value["late"] < 0.07
    assert short is None or short["delay"] * 1e12 > limit or short["late"] >= 0.07


def test_capacitance_against_rc_charging(dff, tt, header, dff_netlist, starts):
    state = starts.state(*capacitance.start_levels(dff))
    rows = spice.run(capacitance.deck(dff, tt, header, dff_netlist, state, [SLEW]), use_cache=False)
    charge_over_swing = abs(rows[0]["q_d_rise"]) / tt.vdd * 1e15
    # a 20 kOhm source charges the pin; with a near-linear load t50 = R C ln 2
    text = "\n".join([
        "* D pin charged through a resistor",
        f".include {common.kit.model_path('tt')}", f".include {dff_netlist.resolve()}",
        ".param dvth=0", ".temp 25", "Vdd VDD 0 PWL(0 0 20p 0.7)", "Vss VSS 0 0", "Vclk CLK 0 0",
        "Vstep S 0 PWL(0 0 300p 0 301p 0.7)", "Rs S D 20k",
        "X1 VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R", "Cload QN 0 0.72f",
        ".control", "tran 0.1p 500p uic", "meas tran t50 when v(D)=0.35 rise=1",
        'echo "RESULT kind rc t50 $&t50"', ".endc", ".end", ""])
    t50 = spice.run(spice.Deck("rc", text, dff_netlist, "tt"), use_cache=False)[0]["t50"] - 300.5e-12
    rc = t50 / (20e3 * math.log(2)) * 1e15
    print(f"D rise capacitance: charge over swing {charge_over_swing:.4f} fF, RC charging {rc:.4f} fF")
    assert rc == pytest.approx(charge_over_swing, rel=0.25)


