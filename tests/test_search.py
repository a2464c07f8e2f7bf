# Constraint search on the ideal flop, whose setup follows from its formula
import pytest

from qualtick import search, spice
from qualtick.decks import constraint, start

NETLIST = "tests/cases/ideal_flop.sp"
S0, A, D0 = 10.0, 2.0, 50.0
# the ideal flop has no nets of its own, so its settled state pins nothing
EMPTY = start.State((), 0, (), "no nets to settle")


def hand_setup(tt, pushout=0.10):
    """Skew at which d0*(1 + a/(s - s0)) reaches (1 + p) times the far-skew delay."""
    far = constraint.far_skew(tt, 40, 40)
    reference = D0 * (1 + A / (far - S0))
    return S0 + A / ((1 + pushout) * reference / D0 - 1)


def run(ideal, tt, header, netlist=NETLIST, **options):
    deck = constraint.deck(ideal, tt, header, netlist, EMPTY, ideal["constraint"][0], "rise_constraint", 40, [40],
                           **options)
    return spice.run(deck, use_cache=False)[0]


def test_unseeded_search_finds_the_hand_value(ideal, tt, header):
    row = run(ideal, tt, header)
    print(f"hand {hand_setup(tt):.3f} ps, found {row['value']} ps in {row['trials']:g} trials")
    assert 0 <= row["value"] - hand_setup(tt) <= search.STOP_PS
    assert row["value"] - row["lo"] <= search.STOP_PS


def test_seeded_inside_pushout_agrees_with_unseeded(ideal, tt, header):
    # a seed 1 ps above the answer puts the first safe end in the pushed-out region
    unseeded = run(ideal, tt, header)["value"]
    seeded = run(ideal, tt, header, seed=hand_setup(tt) + 1.0, width=4.0)["value"]
    assert abs(seeded - unseeded) <= search.STOP_PS


def test_trial_limit_reached_fails(ideal, tt, header):
    used = int(run(ideal, tt, header)["trials"])
    assert run(ideal, tt, header, limit=used)["status"] == "ok"
    with pytest.raises(spice.DeckError, match="code 5"):
        run(ideal, tt, header, limit=used - 1)


def test_trial_limit_formula():
    assert search.trial_limit(64) == 2 + 4 + 12
    assert search.trial_limit(8) == 2 + 4 + 9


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


def test_runt_pulse_fails_the_capture_rule(ideal, tt, header, tmp_path):
    # between s0 and srunt the output crosses half the supply and turns back
    text = open(NETLIST).read().replace("srunt=10p", "srunt=40p")
    runt = tmp_path / "runt_flop.sp"
    runt.write_text(text)
    row = run(ideal, tt, header, netlist=runt)
    print(f"runt window ends at 40 ps, search found {row['value']} ps")
    assert 40.0 <= row["value"] <= 40.0 + search.STOP_PS


@pytest.mark.parametrize("a, agrees", [(3.9, True), (4.2, False)])
def test_reference_just_inside_and_past_one_percent(ideal, tt, header, tmp_path, a, agrees):
    # a larger a spreads the delays at the far skew and at twice it: 0.98 % at 3.9 ps, 1.05 % at 4.2 ps
    far = constraint.far_skew(tt, 40, 40)
    spread = 1 - (1 + a / (2 * far - S0)) / (1 + a / (far - S0))
    print(f"a = {a} ps: reference spread {spread * 100:.3f} %")
    netlist = tmp_path / "spread_flop.sp"
    netlist.write_text(open(NETLIST).read().replace("a=2p", f"a={a}p"))
    if agrees:
        assert run(ideal, tt, header, netlist=netlist)["status"] == "ok"
    else:
        with pytest.raises(spice.DeckError, match="code 2"):
            run(ideal, tt, header, netlist=netlist)


def test_pushout_argument_moves_the_value_as_the_formula_says(ideal, tt, header):
    row = run(ideal, tt, header, pushout=0.20)
    print(f"pushout 20 %: hand {hand_setup(tt, 0.20):.3f} ps, found {row['value']} ps")
    assert 0 <= row["value"] - hand_setup(tt, 0.20) <= search.STOP_PS
