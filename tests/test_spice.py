# Runner: RESULT parsing and the cache key
import os

import pytest

from qualtick import spice


def test_results_parse():
    rows = spice.parse_results("junk\nRESULT kind c2q slew 40 d_rise 8.7E-11\n")
    assert rows == [{"kind": "c2q", "slew": 40.0, "d_rise": 8.7e-11}]


@pytest.mark.parametrize("output, message", [
    ("nothing here\n", "no RESULT"),
    ("RESULT kind c2q d_rise \n", "missing value"),
    ("RESULT kind c2q d_rise nan-ish\n", "does not parse"),
    ("Error: measure  d_rise  trig(TARG) : out of interval\nRESULT kind c2q d_rise 1e-11\n", "ngspice error"),
    ("doAnalyses: TRAN:  Timestep too small; time = 8e-09\nRESULT kind c2q d_rise 1e-11\n", "ngspice error"),
    ("RESULT kind search code 5 status fail\n", "code 5, trial limit"),
    ("bogus: no such command available in ngspice\nRESULT kind c2q d_rise 1e-11\n", "ngspice error"),
])
def test_bad_output_fails(output, message):
    with pytest.raises(spice.DeckError, match=message):
        spice.parse_results(output)


def test_failed_trial_measure_is_not_a_deck_error():
    output = ("Error: measure  try_d  trig(TARG) : out of interval\n"
              " meas tran try_d trig v(CLK) val=0.35 rise=2 targ v(QN) val=0.35 fall=1 td=1e-10 failed!\n"
              "RESULT kind search value 12.5 status ok\n")
    assert spice.parse_results(output)[0]["value"] == 12.5


def test_cache_key_follows_the_deck(dff_netlist):
    deck = spice.Deck("a", "* title\nR1 a 0 1k\n.end\n", dff_netlist, "tt")
    other = spice.Deck("a", "* title\nR1 a 0 2k\n.end\n", dff_netlist, "tt")
    assert spice.cache_key(deck) == spice.cache_key(spice.Deck("b", deck.text, dff_netlist, "tt"))
    assert spice.cache_key(deck) != spice.cache_key(other)
    assert spice.cache_key(deck) != spice.cache_key(spice.Deck("a", deck.text, dff_netlist, "ss"))


def test_failed_run_is_not_cached(tmp_path, monkeypatch, dff_netlist):
    monkeypatch.setattr(spice, "BUILD", tmp_path)
    deck = spice.Deck("broken", "* broken deck\nR1 a 0 1k\n.control\necho nothing\n.endc\n.end\n", dff_netlist, "tt")
    with pytest.raises(spice.DeckError):
        spice.run(deck)
    assert not (tmp_path / "cache").exists() or not list((tmp_path / "cache").iterdir())


STOP = ('doAnalyses: TRAN:  Timestep too small; time = 7.26371e-10, timestep = 6.25e-24: trouble with node "x1.n"\n'
        "tran simulation(s) aborted\n")


@pytest.mark.parametrize("aborts, stops, passes", [(1, 1, True), (2, 2, True), (0, 1, False), (1, 2, False),
                                                   (2, 1, False), (1, 0, False)])
def test_stopped_transients_must_all_be_run_again(aborts, stops, passes):
    output = f"RESULT kind search value 12.5 trials 9 aborts {aborts} status ok\n" + STOP * stops
    print(f"{stops} stopped, {aborts} run again: {'accepted' if passes else 'refused'}")
    if passes:
        assert spice.parse_results(output)[0]["value"] == 12.5
    else:
        with pytest.raises(spice.DeckError, match="stopped"):
            spice.parse_results(output)


def test_stop_without_its_second_line_fails():
    output = "RESULT kind search value 12.5 trials 9 aborts 1 status ok\n" + STOP.splitlines()[0] + "\n"
    with pytest.raises(spice.DeckError):
        spice.parse_results(output)


def test_trial_stopped_twice_fails():
    output = "RESULT kind trial skew 94 code 8 status fail\n" + STOP * 2
    with pytest.raises(spice.DeckError, match="code 8"):
        spice.parse_results(output)


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_garbled_slot_count_fails(monkeypatch, text):
    monkeypatch.setenv("QUALTICK_SPICE_SLOTS", text)
    with pytest.raises(ValueError, match="QUALTICK_SPICE_SLOTS"):
        spice.slot_count()


def test_slot_count_from_the_environment_or_the_cores(monkeypatch):
    monkeypatch.setenv("QUALTICK_SPICE_SLOTS", "3")
    assert spice.slot_count() == 3
    monkeypatch.delenv("QUALTICK_SPICE_SLOTS")
    assert spice.slot_count() == len(os.sched_getaffinity(0))


def test_each_process_runs_a_deck_in_a_folder_of_its_own():
    assert spice.run_folder("0123456789abcdef0123").name == f"0123456789abcdef.{os.getpid()}"
