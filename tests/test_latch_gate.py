# Latch and clock-gate searches against plain transients
import pytest

from qualtick import dataset, kit, search, spice
from qualtick.decks import common, constraint, start

CLOCK_SLEW = 40.0


@pytest.fixture(scope="module")
def gate():
    return common.load_cell("ICGx2")


def arc_of(cell, pin, timing_type):
    return next(a for a in cell["constraint"] if a["pin"] == pin and a["timing_type"] == timing_type)


def found_value(cell, tt, header, arc, table, d_slew):
    netlist = kit.write_netlist(cell["name"])
    starts = start.Starts(cell, tt, header, netlist)
    side = (arc.get("sides") or [None])[0]
    state = starts.state(*constraint.start_levels(cell, arc, table, side))
    return constraint.measure_point(cell, tt, header, netlist, state, arc, table, d_slew, CLOCK_SLEW,
                                    use_cache=False, side=side)


def plain(tt, wave, deck, d_slew, skew, measures):
    """One transient from a DC point (not the deck's pinned nets) at a fixed skew, with the given
    measures; None where a measure finds no crossing."""
    far, high, t0 = constraint.timeline(tt, wave, d_slew, CLOCK_SLEW)
    head = deck.text[:deck.text.index(".control")].replace(".ic v(", ".nodeset v(")
    names = " ".join(f"{name} $&{name}" for name, _ in measures)
    control = "\n".join([
        ".control",
        f"alterparam sd = {d_slew:g}p", f"alterparam sc = {CLOCK_SLEW:g}p", f"alterparam t0 = {t0:g}p",
        f"alterparam high = {high:g}p", f"alterparam skew = {skew:g}p", "reset",
        f"tran 1p {t0 + high + 2 * far + 400:g}p",
        *[line for _, line in measures],
        f'echo "RESULT kind plain {names}"', ".endc", ".end", ""])
    try:
        return spice.run(spice.Deck("plain trial", head + control, deck.netlist, "tt"), use_cache=False)[0]
    except spice.DeckError:
        return None


@pytest.mark.parametrize("d_slew", [5.0, 320.0])
def test_latch_setup_against_plain_transients(latch, tt, header, wave, d_slew):
    arc = arc_of(latch, "D", "setup_falling")
    row, deck = found_value(latch, tt, header, arc, "rise_constraint", d_slew)
    far, high, t0 = constraint.timeline(tt, wave, d_slew, CLOCK_SLEW)
    limit = 1.10 * row["ref"]
    # D rises at t0 - skew; Q must follow within the limit and still be high 240 ps after CLK falls
    measures = [("delay", "meas tran delay trig v(D) val=0.35 rise=1 targ v(Q) val=0.35 rise=1"),
                ("late", f"meas tran late find v(Q) at={t0 + wave.end(CLOCK_SLEW) + 240:g}p")]
    at_value = plain(tt, wave, deck, d_slew, row["value"], measures)
    short = plain(tt, wave, deck, d_slew, row["value"] - 1.0, measures)
    print(f"D rise setup at {d_slew:g}/{CLOCK_SLEW:g} ps: {row['value']} ps, reference {row['ref']:.2f} ps; "
          f"at it {at_value}; 1 ps short {short}")
    assert at_value["delay"] * 1e12 <= limit and at_value["late"] > 0.63
    assert short is None or short["delay"] * 1e12 > limit or short["late"] <= 0.63


@pytest.mark.parametrize("d_slew", [5.0, 320.0])
def test_latch_hold_against_plain_transients(latch, tt, header, wave, d_slew):
    arc = arc_of(latch, "D", "hold_falling")
    row, deck = found_value(latch, tt, header, arc, "rise_constraint", d_slew)
    far, high, t0 = constraint.timeline(tt, wave, d_slew, CLOCK_SLEW)
    # D rises at t0 + skew after CLK falls at t0; Q must stay within 10 % of ground throughout
    measures = [("peak", f"meas tran peak max v(Q) from=1p to={t0 + 2 * far + wave.end(d_slew) + 240:g}p")]
    at_value = plain(tt, wave, deck, d_slew, row["value"], measures)
    short = plain(tt, wave, deck, d_slew, row["value"] - 1.0, measures)
    print(f"D rise hold at {d_slew:g}/{CLOCK_SLEW:g} ps: {row['value']} ps; Q peak {at_value['peak']:.3f} V at it, "
          f"{short['peak']:.3f} V 1 ps short")
    assert at_value["peak"] < 0.07
    assert short["peak"] >= 0.07


def test_gate_setup_with_a_disabled_result(gate, tt, header, wave):
    # ENA falls before CLK rises: GCLK must stay low over the whole clock-high phase
    arc = arc_of(gate, "ENA", "setup_rising")
    row, deck = found_value(gate, tt, header, arc, "fall_constraint", 80.0)
    far, high, t0 = constraint.timeline(tt, wave, 80.0, CLOCK_SLEW)
    window = f"from={t0 - wave.start(CLOCK_SLEW):g}p to={t0 + high + wave.end(CLOCK_SLEW):g}p"
    measures = [("peak", f"meas tran peak max v(GCLK) {window}")]
    at_value = plain(tt, wave, deck, 80.0, row["value"], measures)
    short = plain(tt, wave, deck, 80.0, row["value"] - 1.0, measures)
    print(f"ENA fall setup at 80/{CLOCK_SLEW:g} ps: {row['value']} ps; GCLK peak {at_value['peak']:.3f} V at it, "
          f"{short['peak']:.3f} V 1 ps short")
    assert at_value["peak"] < 0.07
    assert short["peak"] >= 0.07


def test_gate_hold_with_an_enabled_result(gate, tt, header, wave):
    # ENA falls after CLK rises: the pulse must be full, with its delay within the pushout
    arc = arc_of(gate, "ENA", "hold_rising")
    row, deck = found_value(gate, tt, header, arc, "fall_constraint", 80.0)
    far, high, t0 = constraint.timeline(tt, wave, 80.0, CLOCK_SLEW)
    limit = 1.10 * row["ref"]
    measures = [("delay", f"meas tran delay trig v(CLK) val=0.35 rise=1 targ v(GCLK) val=0.35 rise=1 "
                          f"td={t0 - wave.start(CLOCK_SLEW):g}p"),
                ("low", f"meas tran low min v(GCLK) from={t0 + limit + 40:g}p "
                        f"to={t0 + high - wave.start(CLOCK_SLEW):g}p")]
    at_value = plain(tt, wave, deck, 80.0, row["value"], measures)
    short = plain(tt, wave, deck, 80.0, row["value"] - 1.0, measures)
    print(f"ENA fall hold at 80/{CLOCK_SLEW:g} ps: {row['value']} ps, reference {row['ref']:.2f} ps; "
          f"at it {at_value}; 1 ps short {short}")
    assert at_value["delay"] * 1e12 <= limit and at_value["low"] > 0.63
    assert short is None or short["delay"] * 1e12 > limit or short["low"] <= 0.63


def trial_at(cell, tt, header, wave, arc, table, skew, shared):
    """The deck's own trial, run once at a fixed skew: its verdict and excursion or delay."""
    netlist = kit.write_netlist(cell["name"])
    side = (arc.get("sides") or [None])[0]
    state = start.Starts(cell, tt, header, netlist).state(*constraint.start_levels(cell, arc, table, side))
    far, event, values = constraint._event(cell, tt, wave, arc, table, side, 80.0, CLOCK_SLEW, constraint.IDLE_PS)
    check = constraint._start_check(cell, tt, arc, table, side)
    lines = search.use_reference(shared, 0.10) + ["set n = 0", f"set s = {skew:g}"]
    search._trial(event, check, lines, indent="")
    lines.append('echo "RESULT kind trial pass $pass u $u"')
    text = constraint._render(cell, tt, netlist, state, arc, table, side, [(values, lines)], False, None, header)
    return spice.run(common.make_deck("one trial", text, tt, netlist), use_cache=False)[0]


def test_runt_gclk_pulse_fails_the_trial(gate, tt, header, wave):
    # ENA rises before CLK: between the skew with no pulse and the one with a full pulse GCLK makes
    # runts; a bisection of the skew finds one whose peak lies between 20 % and 80 % of the supply
    arc = arc_of(gate, "ENA", "setup_rising")
    row, deck = found_value(gate, tt, header, arc, "rise_constraint", 80.0)
    far, high, t0 = constraint.timeline(tt, wave, 80.0, CLOCK_SLEW)
    window = f"from={t0 - wave.start(CLOCK_SLEW):g}p to={t0 + high + wave.end(CLOCK_SLEW):g}p"
    runt, none, full = None, None, row["value"]
    for skew in (row["value"] - 10 * step for step in range(1, 9)):
        found = plain(tt, wave, deck, 80.0, skew, [("peak", f"meas tran peak max v(GCLK) {window}")])
        print(f"ENA rise {skew:g} ps before CLK: GCLK peak {found['peak']:.3f} V")
        if found["peak"] < 0.07:
            none = skew
            break
        full = skew
    # the latch regenerates, so the runts lie in a window well under 1 ps wide
    while none is not None and full - none > 1e-4 and runt is None:
        skew = (full + none) / 2
        found = plain(tt, wave, deck, 80.0, skew, [("peak", f"meas tran peak max v(GCLK) {window}")])
        print(f"ENA rise {skew:.4f} ps before CLK: GCLK peak {found['peak']:.3f} V")
        if 0.14 < found["peak"] < 0.56:
            runt = skew
        elif found["peak"] >= 0.56:
            full = skew
        else:
            none = skew
    assert runt is not None, "no runt GCLK pulse between no pulse and a full one"
    netlist = kit.write_netlist(gate["name"])
    side = arc["sides"][0]
    state = start.Starts(gate, tt, header, netlist).state(*constraint.start_levels(gate, arc, "rise_constraint", side))
    reference_deck = constraint.reference_deck(gate, tt, header, netlist, state, arc, "rise_constraint",
                                               [CLOCK_SLEW], 80.0, side=side)
    reference = constraint.read_references(spice.run(reference_deck, use_cache=False))[CLOCK_SLEW]
    runt_trial = trial_at(gate, tt, header, wave, arc, "rise_constraint", runt, reference)
    full_trial = trial_at(gate, tt, header, wave, arc, "rise_constraint", row["value"], reference)
    print(f"trial at the runt ({runt:g} ps): {runt_trial}; at the setup ({row['value']} ps): {full_trial}")
    assert runt_trial["pass"] == 0 and full_trial["pass"] == 1


def test_stopped_trial_is_run_again(gate, tt, header):
    # on the columns 5, 20, 40, 80 and 320 ps ngspice stops the trial at 94 ps of SE rise setup (5 ps
    # on SE, 320 ps on CLK) near the balance point of the gate's latch; run again at a finer step it
    # gives the value of the 7 x 7 labels
    arc = arc_of(gate, "SE", "setup_rising")
    netlist = kit.write_netlist(gate["name"])
    side = arc["sides"][0]
    columns = [5.0, 20.0, 40.0, 80.0, 320.0]
    starts = start.Starts(gate, tt, header, netlist)
    state = starts.state(*constraint.start_levels(gate, arc, "rise_constraint", side))
    shared = constraint.References(gate, tt, header, netlist, starts, columns, 320.0, use_cache=False).get(
        arc, "rise_constraint", side, 5.0, columns)
    deck = constraint.deck(gate, tt, header, netlist, state, arc, "rise_constraint", 5.0, columns, shared,
                           side=side)
    rows = spice.run(deck, use_cache=False)
    labels, _ = dataset.read("data/direct/tt_0p70v_25c/ICGx2.csv", common.indices(gate, header), "ICGx2",
                             "tt_0p70v_25c")
    entries = dataset.constraint_entries(labels)
    for row in rows:
        values = entries[("constraint", "SE", "CLK", "setup_rising", "rise_constraint", "!ENA", 5.0, row["sc"])]
        stored = values["settled"]
        # the settled start is searched, or a bound at most the entry's smallest searched value
        bound = min(value for value in values.values() if value is not None)
        print(f"SE rise setup at 5/{row['sc']:g} ps: {row['value']} ps with {row['aborts']:g} transients run again; "
              f"7 x 7 labels {'<= ' + format(bound, 'g') if stored is None else stored} ps from the settled start")
        if stored is None:
            assert row["value"] <= bound + search.STOP_PS
        else:
            assert abs(row["value"] - stored) <= search.STOP_PS
