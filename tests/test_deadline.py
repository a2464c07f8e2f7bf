# Settling deadline of a constraint trial
import pytest

from qualtick import search, spice
from qualtick.decks import constraint, start

NETLIST = "tests/cases/slow_tail_flop.sp"
EMPTY = start.State((), 0, (), "no nets to settle")
SLEW_PS = 40.0
PUSHOUT = 0.10
# the capture edge of the slow-tail flop, whose output stays high up to a skew of 10.1 ps
CAPTURE_PS = 10.25
# Vtick in the test circuit places a time point every 0.5 ps around the output edge, so a 2 ps
# margin holds several points between the deadline and the band; at the trial's own 5 ps step
# a point inside the margin would be a matter of luck
MARGIN_PS = 2.0


@pytest.fixture(scope="module")
def measured(ideal, tt, header):
    deck = constraint.reference_deck(ideal, tt, header, NETLIST, EMPTY, ideal["constraint"][0], "rise_constraint",
                                     [SLEW_PS], SLEW_PS)
    found = constraint.read_references(spice.run(deck, use_cache=False))[SLEW_PS]
    print(f"slow-tail flop: QN at 50 % {found.delay:.3f} ps after the clock edge, "
          f"within 10 % of its rail {found.settle:.3f} ps later")
    return found


def search_row(ideal, tt, header, measured, settle):
    """Search from 31 ps down to the capture edge, against the measured delay and a hand settling time."""
    shared = {SLEW_PS: search.Reference(measured.delay, measured.confirmation, settle)}
    deck = constraint.deck(ideal, tt, header, NETLIST, EMPTY, ideal["constraint"][0], "rise_constraint", SLEW_PS,
                           [SLEW_PS], shared, pushout=PUSHOUT, seed=30.0, width=2.0)
    return spice.run(deck, use_cache=False)[0]


def test_slow_tail_is_measured_as_built(measured):
    # the circuit crosses 50 % at 50 ps and reaches the 10 % band 23 ps later at every skew above 10.1 ps
    assert measured.delay == pytest.approx(50.0, abs=0.05)
    assert measured.settle == pytest.approx(23.0, abs=0.05)
    assert measured.confirmation == pytest.approx(measured.delay, abs=0.05)


@pytest.mark.parametrize("margin, passes", [(-MARGIN_PS, False), (MARGIN_PS, True)])
def test_verdict_follows_the_settling_deadline(ideal, tt, header, measured, margin, passes):
    # hand settling times of 8 and 10 ps move the deadline by 16 and 20 ps, so a deadline that takes
    # the settling time once or not at all fails the passing case, and one that takes it four times
    # passes the failing case
    limit = (1 + PUSHOUT) * measured.delay
    band = measured.delay + measured.settle
    settle = (band + margin - limit) / 2
    deadline = limit + 2 * settle
    print(f"limit {limit:.3f} ps, band at {band:.3f} ps, settle {settle:.3f} ps puts the deadline at "
          f"{deadline:.3f} ps ({margin:+g} ps from the band)")
    assert measured.delay < limit < band and settle > MARGIN_PS

    if passes:
        row = search_row(ideal, tt, header, measured, settle)
        print(f"every trial above the capture edge passes: found {row['value']} ps in {row['trials']:g} trials")
        assert row["value"] == CAPTURE_PS
    else:
        with pytest.raises(spice.DeckError, match="code 3") as failed:
            search_row(ideal, tt, header, measured, settle)
        print(f"every trial fails: {failed.value}")



def test_deadline_past_the_window_fails(ideal, tt, header, measured):
    # a settling time of 200 ps puts the deadline past the window's end, where nothing can be judged
    with pytest.raises(spice.DeckError, match="code 3") as failed:
        search_row(ideal, tt, header, measured, 200.0)
    print(f"a deadline past the window fails every trial: {failed.value}")
