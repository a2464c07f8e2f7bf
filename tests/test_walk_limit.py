# Leakage walk bounded by its count of time points
import pytest

from qualtick import kit, search, spice
from qualtick.decks import leakage, start


@pytest.fixture(scope="module")
def latch_netlist():
    return kit.write_netlist("DHLx1")


def points_taken(latch, tt, header, latch_netlist, default_tolerance):
    """Time points of the whole walk, counted by the walk's own deck with a line added."""
    deck, _ = leakage.walk(latch, tt, header, latch_netlist, default_tolerance=default_tolerance)
    count = 'let walk_points = length(time)\necho "RESULT kind points count $&walk_points"'
    deck.text = deck.text.replace("\nend\n", f"\nend\n{count}\n", 1)
    rows = spice.run(deck, use_cache=False)
    return int(next(row["count"] for row in rows if row["kind"] == "points"))


@pytest.fixture(scope="module")
def counts(latch, tt, header, latch_netlist):
    found = {tolerance: points_taken(latch, tt, header, latch_netlist, tolerance) for tolerance in (True, False)}
    print(f"  DHLx1 walk at tt: {found[True]} time points at the default tolerance, "
          f"{found[False]} at abstol=1e-11")
    return found


def walk_with_limit(monkeypatch, limit, latch, tt, header, latch_netlist):
    monkeypatch.setattr(leakage, "WALK_POINTS", limit)
    starts = start.Starts(latch, tt, header, latch_netlist, use_cache=False)
    starts.walk()
    return starts


def test_walk_at_its_count_ends(monkeypatch, counts, latch, tt, header, latch_netlist):
    starts = walk_with_limit(monkeypatch, counts[True], latch, tt, header, latch_netlist)
    assert starts.walk_tolerance == "default"


def test_walk_one_point_short_runs_again(monkeypatch, counts, latch, tt, header, latch_netlist):
    if counts[False] >= counts[True]:
        pytest.fail(f"abstol=1e-11 takes {counts[False]} points, not fewer than the default's {counts[True]}")
    starts = walk_with_limit(monkeypatch, counts[True] - 1, latch, tt, header, latch_netlist)
    assert starts.walk_tolerance == "abstol=1e-11"


def test_walk_short_at_both_tolerances_fails(monkeypatch, counts, latch, tt, header, latch_netlist):
    limit = min(counts.values()) - 1
    with pytest.raises(spice.DeckError, match=f"code {search.WALK_LIMIT}, transient reached its count"):
        walk_with_limit(monkeypatch, limit, latch, tt, header, latch_netlist)


def test_other_walk_failure_is_not_run_again(monkeypatch, latch, tt, header, latch_netlist):
    original = leakage.walk
    calls = []

    def broken(*args, **kwargs):
        deck, nodes = original(*args, **kwargs)
        deck.text = deck.text.replace("\nend\n", "\nend\necho \"RESULT kind walk code 1 status fail\"\n", 1)
        calls.append(kwargs.get("default_tolerance", True))
        return deck, nodes

    monkeypatch.setattr(leakage, "walk", broken)
    with pytest.raises(spice.DeckError):
        start.Starts(latch, tt, header, latch_netlist, use_cache=False).walk()
    assert calls == [True]
