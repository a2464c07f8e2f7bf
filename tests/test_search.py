# Constraint search on the ideal flop, whose setup follows from its formula
import pytest

from qualtick import search, spice
from qualtick.decks import common, constraint, start

NETLIST = "tests/cases/ideal_flop.sp"
S0, A, D0 = 10.0, 2.0, 50.0
# the ideal flop has no nets of its own, so its settled state pins nothing
EMPTY = start.State((), 0, (), "no nets to settle")


def hand_setup(tt, pushout=0.10, a=A, s0=S0, reference=None):
    """Skew at which d0*(1 + a/(s - s0)) reaches (1 + p) times the far-skew delay, or the given
    reference delay."""
    far = constraint.far_skew(tt, 40, 40)
    reference = reference or D0 * (1 + a / (far - s0))
    return s0 + a / ((1 + pushout) * reference / D0 - 1)


def hand_answer(tt, pushout=0.10, **moved):
    """The least passing skew on the 0.25 ps grid."""
    grid = search.STOP_PS
    value = hand_setup(tt, pushout, **moved)
    return grid * -(-value // grid)


def references(ideal, tt, header, netlist=NETLIST, slews=(40,)):
    deck = constraint.reference_deck(ideal, tt, header, netlist, EMPTY, ideal["constraint"][0], "rise_constraint",
                                     list(slews), 40)
    return constraint.read_references(spice.run(deck, use_cache=False))


def run(ideal, tt, header, netlist=NETLIST, shared=None, d_slew=40, **options):
    shared = shared or references(ideal, tt, header, netlist)
    deck = constraint.deck(ideal, tt, header, netlist, EMPTY, ideal["constraint"][0], "rise_constraint", d_slew,
                           [40], shared, **options)
    return spice.run(deck, use_cache=False)[0]


def test_unseeded_search_finds_the_hand_value(ideal, tt, header):
    row = run(ideal, tt, header)
    print(f"hand {hand_setup(tt):.3f} ps, found {row['value']} ps in {row['trials']:g} trials")
    assert 0 <= row["value"] - hand_setup(tt) <= search.STOP_PS
    assert row["value"] - row["lo"] <= search.STOP_PS


def test_exact_prediction_ends_in_four_trials(ideal, tt, header):
    row = run(ideal, tt, header, predictions=[hand_answer(tt)])
    print(f"predicted {hand_answer(tt)} ps: found {row['value']} ps in {row['trials']:g} trials")
    assert row["value"] == hand_answer(tt)
    assert row["trials"] <= 4 and row["fallback"] == 0


@pytest.mark.parametrize("miss", [10.0, -10.0, 0.5, -0.5])
def test_wrong_prediction_agrees_with_bisection(ideal, tt, header, miss):
    unseeded = run(ideal, tt, header)
    row = run(ideal, tt, header, predictions=[hand_setup(tt) + miss])
    print(f"prediction {miss:+g} ps off: {row['value']} ps in {row['trials']:g} trials "
          f"(fallback {row['fallback']:g}); bisection {unseeded['value']} ps in {unseeded['trials']:g}")
    assert abs(row["value"] - unseeded["value"]) <= search.STOP_PS
    assert row["value"] - row["lo"] <= search.STOP_PS
    if abs(miss) > 1:
        assert row["fallback"] == 1


def test_prediction_where_nothing_is_captured_recovers(ideal, tt, header):
    # below s0 the output never moves, so both predicted trials fail with u = 1
    row = run(ideal, tt, header, predictions=[S0 - 5.0])
    print(f"prediction {S0 - 5.0} ps: {row['value']} ps in {row['trials']:g} trials")
    assert row["value"] == hand_answer(tt) and row["fallback"] == 1


def test_seeded_inside_pushout_agrees_with_unseeded(ideal, tt, header):
    # a seed 1 ps above the answer puts the first safe end in the pushed-out region
    unseeded = run(ideal, tt, header)["value"]
    seeded = run(ideal, tt, header, seed=hand_setup(tt) + 1.0, width=4.0)["value"]
    assert abs(seeded - unseeded) <= search.STOP_PS


@pytest.mark.parametrize("options", [{}, {"predictions": [30.0]}])
def test_trial_limit_reached_fails(ideal, tt, header, options):
    used = int(run(ideal, tt, header, **options)["trials"])
    print(f"{options or 'bisection'}: {used} trials")
    assert run(ideal, tt, header, limit=used, **options)["status"] == "ok"
    with pytest.raises(spice.DeckError, match="code 5"):
        run(ideal, tt, header, limit=used - 1, **options)


def test_trial_limit_formula():
    assert search.trial_limit(64) == 2 + 4 + 12
    assert search.trial_limit(8) == 2 + 4 + 9
    assert search.trial_limit(8, predicted=True) == 4 + 2 + 4 + 9
    assert search.grid_width(8.1) == 8.5 and search.grid_width(8.0) == 8.0


def test_safe_end_that_keeps_failing_fails(ideal, tt, header):
    with pytest.raises(spice.DeckError, match="code 3"):
        run(ideal, tt, header, seed=-100.0, width=2.0)


def test_unsafe_end_that_keeps_passing_fails(ideal, tt, header):
    with pytest.raises(spice.DeckError, match="code 4"):
        run(ideal, tt, header, seed=150.0, width=2.0)


def test_failed_measure_is_a_failing_trial(ideal, tt, header):
    # below s0 the output never moves, so the delay measure fails; the search still ends
    row = run(ideal, tt, header, seed=S0 - 5.0, width=4.0)
    assert row["status"] == "ok"
    assert row["lo"] < hand_setup(tt) <= row["value"]


@pytest.mark.parametrize("options", [{}, {"predictions": [39.75]}])
def test_runt_pulse_fails_the_capture_rule(ideal, tt, header, tmp_path, options):
    # between s0 and srunt the output crosses half the supply and turns back
    text = open(NETLIST).read().replace("srunt=10p", "srunt=40p")
    runt = tmp_path / "runt_flop.sp"
    runt.write_text(text)
    row = run(ideal, tt, header, netlist=runt, **options)
    print(f"runt window ends at 40 ps, search found {row['value']} ps in {row['trials']:g} trials")
    assert 40.0 <= row["value"] <= 40.0 + search.STOP_PS


@pytest.mark.parametrize("a, agrees", [(3.9, True), (4.2, False)])
def test_shared_reference_just_inside_and_past_one_percent(ideal, tt, header, tmp_path, a, agrees):
    # a larger a spreads the delays at the far skew and at twice it: 0.98 % at 3.9 ps, 1.05 % at 4.2 ps
    far = constraint.far_skew(tt, 40, 40)
    spread = 1 - (1 + a / (2 * far - S0)) / (1 + a / (far - S0))
    print(f"a = {a} ps: reference spread {spread * 100:.3f} %")
    netlist = tmp_path / "spread_flop.sp"
    netlist.write_text(open(NETLIST).read().replace("a=2p", f"a={a}p"))
    shared = references(ideal, tt, header, netlist)
    # every search that takes the reference, at two constrained-pin slews and from a prediction
    for options in ({"d_slew": 5}, {"d_slew": 320}, {"d_slew": 40, "predictions": [30.0]}):
        if agrees:
            assert run(ideal, tt, header, netlist=netlist, shared=shared, **options)["status"] == "ok"
        else:
            with pytest.raises(spice.DeckError, match="code 2"):
                run(ideal, tt, header, netlist=netlist, shared=shared, **options)


def test_missing_or_garbled_reference_fails(ideal, tt, header):
    with pytest.raises(spice.DeckError, match="no shared reference at 40 ps on CLK"):
        run(ideal, tt, header, shared={80.0: search.Reference(50.5, 50.3, 5.0)})
    with pytest.raises(spice.DeckError, match="code 1"):
        run(ideal, tt, header, shared={40.0: search.Reference(-1.0, 50.3, 5.0)})
    with pytest.raises(spice.DeckError, match="reference row without 'ref2'"):
        constraint.read_references([{"sc": 40.0, "ref": 50.5, "settle": 5.0}])


def test_reference_is_shared_across_constrained_pin_slews(ideal, tt, header):
    shared = references(ideal, tt, header)
    rows = [run(ideal, tt, header, shared=shared, d_slew=d_slew) for d_slew in (5, 320)]
    assert rows[0]["ref"] == rows[1]["ref"] == shared[40].delay


def test_pushout_argument_moves_the_value_as_the_formula_says(ideal, tt, header):
    row = run(ideal, tt, header, pushout=0.20)
    print(f"pushout 20 %: hand {hand_setup(tt, 0.20):.3f} ps, found {row['value']} ps")
    assert 0 <= row["value"] - hand_setup(tt, 0.20) <= search.STOP_PS


def test_trials_reported_are_the_transients_ngspice_ran(ideal, tt, header):
    # the cost figures count trials from the RESULT lines; ngspice's log counts every transient
    shared_deck = constraint.reference_deck(ideal, tt, header, NETLIST, EMPTY, ideal["constraint"][0],
                                            "rise_constraint", [10, 40], 40)
    shared = constraint.read_references(spice.run(shared_deck, use_cache=False))
    deck = constraint.deck(ideal, tt, header, NETLIST, EMPTY, ideal["constraint"][0], "rise_constraint", 40,
                           [10, 40], shared)
    rows = spice.run(deck, use_cache=False)
    for ran, counted in ((shared_deck, 2 * len(shared)), (deck, sum(r["trials"] for r in rows))):
        log = spice.run_folder(spice.cache_key(ran)) / "ngspice.log"
        transients = log.read_text().count("Initial Transient Solution")
        print(f"{ran.name}: {transients} transients in the log, {counted:g} counted")
        assert transients == counted


@pytest.mark.parametrize("answers, expected", [
    ((0.0, 1.0, 2.5), 1.5), ((0.0, 1.0, 3.0), 2.0), ((0.0, 1.0, 3.5), 2.0), ((0.0, 1.0, 1.5), 1.0),
    ((0.0, 1.0, 0.5), 1.0), ((0.0, -1.0, -2.5), 1.5), ((0.0, 0.25, 1.0), 1.5), ((0.0, 0.5, 1.4), 1.8),
])
def test_first_row_growth(tmp_path, answers, expected, dff_netlist):
    # the ratio of the last two steps, 1.5 after a step of at most 0.25 ps, kept between 1 and 2
    lines = [f"set a{k} = {value:g}" for k, value in enumerate(answers)] + constraint.growth("$a0", "$a1", "$a2")
    text = "\n".join(["* growth of the first row", "V1 a 0 1", "R1 a 0 1k", ".control", "op", *lines,
                      'echo "RESULT kind growth value $&growth"', ".endc", ".end", ""])
    row = spice.run(spice.Deck("growth", text, dff_netlist, "tt"), use_cache=False)[0]
    print(f"answers {answers}: growth {row['value']:g}")
    assert row["value"] == pytest.approx(expected)


# Glitch bound on the ideal gate, whose pulse height falls linearly with the skew

GATE_S0, GATE_K = 12.1, 20.0


@pytest.fixture(scope="module")
def gate():
    return common.load_cell("ideal_gate", "tests/cases")


def gate_search(gate, tt, header, **options):
    deck = constraint.deck(gate, tt, header, "tests/cases/ideal_gate.sp", EMPTY, gate["constraint"][0],
                           "fall_constraint", 40.0, [40.0], None, **options)
    return spice.run(deck, use_cache=False)[0]


@pytest.mark.parametrize("options", [{}, {"predictions": [20.0]}, {"predictions": [10.25]}])
def test_glitch_bound_finds_the_hand_value(gate, tt, header, options):
    # the pulse reaches 10 % of the supply at s0 - 0.1 k = 10.1 ps, so 10.25 ps is the least passing skew
    row = gate_search(gate, tt, header, **options)
    print(f"glitch bound {options or 'by bisection'}: {row['value']} ps (lo {row['lo']}) in {row['trials']:g} trials")
    assert row["value"] == 10.25 and row["lo"] == 10.0


def test_glitch_search_has_no_reference(gate, tt, header):
    with pytest.raises(spice.DeckError, match="no reference"):
        constraint.reference_deck(gate, tt, header, "tests/cases/ideal_gate.sp", EMPTY, gate["constraint"][0],
                                  "fall_constraint", [40.0], 40.0)


def test_event_that_does_not_fit_the_logic_fails(gate, tt, header):
    # a falling D that leaves Q low cannot be decided on a clock-to-Q edge, nor a rising one on the bound
    wrong = dict(gate["constraint"][0], event={"rise_constraint": "glitch", "fall_constraint": "clock_to_output"})
    for table in ("rise_constraint", "fall_constraint"):
        with pytest.raises(spice.DeckError, match="does not fit the event"):
            constraint.deck(gate, tt, header, "tests/cases/ideal_gate.sp", EMPTY, wrong, table, 40.0, [40.0],
                            {40.0: search.Reference(50.0, 50.0, 5.0)})


@pytest.mark.parametrize("offset", [1.0, 0.0, -1.0, -6.0])
def test_one_trial_at_the_first_start_value(ideal, tt, header, offset):
    # the first start's value above this start's answer, tied with it, and below it (near and far):
    # a pass is a bound after one trial, a failure is searched upward to the bisection's answer
    answer = hand_answer(tt)
    first = answer + offset
    row = run(ideal, tt, header, checks={0: first})
    print(f"first start at {first} ps, this start's answer {answer} ps: value {row['value']} ps, "
          f"bound {row['bound']:g}, {row['trials']:g} trials")
    if offset >= 0:
        assert row["bound"] == 1 and row["value"] == first and row["trials"] == 1
    else:
        assert row["bound"] == 0 and row["value"] == answer and row["value"] - row["lo"] <= search.STOP_PS
        assert row["value"] > first


# Widening steps at the ends of the deck's skew range, -far to 2 far

# above the far skew the flop captures nothing there, so a crossing near the high end takes a hand
# reference of d0
HAND_REFERENCE = search.Reference(D0, D0, 5.0)


def skew_range(tt):
    far = constraint.far_skew(tt, 40, 40)
    return -far, 2 * far


def moved_search(ideal, tt, header, tmp_path, s0, **options):
    """Search the ideal flop with its crossing moved by s0 and no runt window; the hand answer and
    the row."""
    netlist = tmp_path / "moved_flop.sp"
    netlist.write_text(open(NETLIST).read().replace("s0=10p", f"s0={s0:g}p").replace("srunt=10p", f"srunt={s0:g}p"))
    reference = HAND_REFERENCE.delay if s0 > constraint.far_skew(tt, 40, 40) else None
    shared = {40.0: HAND_REFERENCE} if reference else None
    low, high = skew_range(tt)
    print(f"s0 {s0:g} ps: crossing at {hand_setup(tt, s0=s0, reference=reference):.3f} ps, "
          f"skew range {low:g} to {high:g} ps, {options}")
    answer = hand_answer(tt, s0=s0, reference=reference)
    return answer, run(ideal, tt, header, netlist=netlist, shared=shared, **options)


@pytest.mark.parametrize("s0, options", [
    (-228.0, {"seed": -207.0, "width": 8.0}),            # down from -203 ps to -211 ps
    (397.9, {"seed": 410.0, "width": 8.0}),              # up from 414 ps to 430 ps
    (397.9, {"seed": 440.0, "width": 8.0}),              # safe end at 444 ps
    (-228.8, {"predictions": [-204.0], "width": 6.0}),   # secant step below -210 ps
    (-228.0, {"predictions": [-195.0]}),                 # third step after the fallback, to -211.75 ps
])
def test_step_past_the_skew_range_stops_at_its_end(ideal, tt, header, tmp_path, s0, options):
    answer, row = moved_search(ideal, tt, header, tmp_path, s0, **options)
    low, high = skew_range(tt)
    print(f"hand {answer} ps, found {row['value']} ps (lo {row['lo']}) in {row['trials']:g} trials")
    assert row["value"] == answer and row["value"] - row["lo"] == search.STOP_PS
    assert low <= row["lo"] and row["value"] <= high


@pytest.mark.parametrize("s0, options", [
    (-230.0, {"seed": -207.0, "width": 8.0}),
    (-230.0, {"predictions": [-195.0]}),
    (-229.4, {"seed": -207.0, "width": 8.0}),            # -210 ps passes, and -210.25 ps is outside
    (401.0, {"seed": 410.0, "width": 8.0}),
])
def test_crossing_outside_the_skew_range_fails(ideal, tt, header, tmp_path, s0, options):
    with pytest.raises(spice.DeckError, match="code 6"):
        moved_search(ideal, tt, header, tmp_path, s0, **options)


@pytest.mark.parametrize("s0, options", [
    (-228.0, {"seed": -206.0, "width": 8.0}),            # down from -202 ps to -210 ps
    (397.9, {"seed": 400.0, "width": 8.0}),              # up from 404 ps to 420 ps
])
def test_step_that_ends_at_the_range_end(ideal, tt, header, tmp_path, s0, options):
    answer, row = moved_search(ideal, tt, header, tmp_path, s0, **options)
    print(f"hand {answer} ps, found {row['value']} ps (lo {row['lo']}) in {row['trials']:g} trials")
    assert row["value"] == answer and row["value"] - row["lo"] == search.STOP_PS
