# Short, long and settled starts of the constraint decks
import re
from pathlib import Path

import pytest

from qualtick import dataset, kit, lateedge, spice
from qualtick.decks import common, constraint, start

CORNER = "tt_0p70v_25c"


@pytest.fixture(scope="module")
def dff():
    return common.load_cell("DFFHQNx1")


@pytest.fixture(scope="module")
def starts_of(tt, header):
    found = {}

    def get(cell):
        if cell["name"] not in found:
            found[cell["name"]] = start.Starts(cell, tt, header, kit.write_netlist(cell["name"]))
        return found[cell["name"]]
    return get


def arc_of(cell, timing_type, pin="D"):
    return next(a for a in cell["constraint"] if a["timing_type"] == timing_type and a["pin"] == pin)


def first_side(arc):
    return (arc.get("sides") or [None])[0] or None


# Cycle logic

@pytest.mark.parametrize("name, timing_type, table, before, stored, edges, length", [
    # flop setup: the cycle captures the old value over the other one
    ("DFFHQNx1", "setup_rising", "rise_constraint", (("CLK", 0), ("D", 0)), 1,
     ((0, "CLK", 1), (1, "CLK", 0)), 2),
    ("DFFHQNx1", "setup_rising", "fall_constraint", (("CLK", 0), ("D", 1)), 0,
     ((0, "CLK", 1), (1, "CLK", 0)), 2),
    # flop hold: the cycle captures the new value, and D returns to the old one with CLK high
    ("DFFHQNx1", "hold_rising", "rise_constraint", (("CLK", 0), ("D", 1)), 0,
     ((0, "CLK", 1), (0.5, "D", 0), (1, "CLK", 0)), 2),
    # latch: closed on the other value, opened and closed on the captured one, opened again
    ("DHLx1", "setup_falling", "rise_constraint", (("CLK", 0), ("D", 0)), 1,
     ((0, "CLK", 1), (1, "CLK", 0), (2, "CLK", 1)), 3),
    ("DHLx1", "hold_falling", "fall_constraint", (("CLK", 0), ("D", 0)), 1,
     ((0, "CLK", 1), (1, "CLK", 0), (1.5, "D", 1), (2, "CLK", 1)), 3),
])
def test_conditioning_cycle(name, timing_type, table, before, stored, edges, length):
    cell = common.load_cell(name)
    found = constraint.conditioning(cell, arc_of(cell, timing_type), table)
    print(f"{name} {timing_type} {table}: {found}")
    assert found == (before, stored, edges, length)


def test_clock_gate_cycle_makes_the_opposite_pulse():
    cell = common.load_cell("ICGx2")
    arc = arc_of(cell, "hold_rising", "ENA")
    # ENA rising hold keeps GCLK low, so the cycle makes one pulse with ENA high, then drops ENA
    found = constraint.conditioning(cell, arc, "rise_constraint", {"SE": 0})
    print(found)
    assert found == ((("CLK", 0), ("ENA", 1), ("SE", 0)), 1, ((0, "CLK", 1), (0.5, "ENA", 0), (1, "CLK", 0)), 2)
    arc = arc_of(cell, "setup_rising", "ENA")
    found = constraint.conditioning(cell, arc, "rise_constraint", {"SE": 0})
    assert found[0] == (("CLK", 0), ("ENA", 0), ("SE", 0)) and found[2] == ((0, "CLK", 1), (1, "CLK", 0))


def test_cycle_that_leaves_the_wrong_value_fails():
    # D of the scan flop with SE high does not reach the state, so no cycle can set it through D
    cell = common.load_cell("SDFHx2")
    arc = arc_of(cell, "setup_rising", "D")
    with pytest.raises(spice.DeckError, match="conditioning cycle leaves 0 stored where the deck starts from 1"):
        constraint.conditioning(cell, arc, "rise_constraint", {"SE": 1, "SI": 0})


# Measured starts

def search(cell, starts, tt, header, timing_type, table, d_slew, clock_slew, how):
    """One bisection from the named start with a reference of its own; the RESULT row."""
    arc = arc_of(cell, timing_type)
    side = first_side(arc)
    state = constraint.start_states(starts, cell, arc, table, side, how, d_slew, [clock_slew], header)
    row, _ = constraint.measure_point(cell, tt, header, starts.netlist, state, arc, table, d_slew, clock_slew,
                                      side=side, seed=0.0, how=how)
    print(f"{cell['name']} {timing_type} {table} at {d_slew:g}/{clock_slew:g} ps from the {how} start: "
          f"{row['value']:g} ps in {row['trials']:g} trials"
          f"{', reference ' + format(row['ref'], '.3f') + ' ps' if 'ref' in row else ''}")
    return row


@pytest.mark.parametrize("name, timing_type, table", [
    ("DFFHQNx1", "hold_rising", "rise_constraint"),
    ("DFFHQNx1", "hold_rising", "fall_constraint"),
    ("DHLx1", "setup_falling", "rise_constraint"),
    ("DHLx1", "setup_falling", "fall_constraint"),
    ("DHLx1", "hold_falling", "rise_constraint"),
    ("DHLx1", "hold_falling", "fall_constraint"),
])
def test_short_start_safe_end_has_its_event(name, timing_type, table, starts_of, tt, header):
    # the bisection checks the safe end first; a reference needs the output edge at the far skew
    cell = common.load_cell(name)
    row = search(cell, starts_of(cell), tt, header, timing_type, table, 40.0, 40.0, "short")
    assert row["status"] == "ok"
    if "ref" in row:
        assert row["ref"] > 0 and abs(row["ref2"] - row["ref"]) <= 0.01 * row["ref"]


def test_conditioned_start_holding_the_other_value_fails(dff, starts_of, header):
    # a cycle that captures the new value leaves the flop holding what the measured edge delivers
    arc = arc_of(dff, "setup_rising")
    before, stored, edges, length = constraint.conditioning(dff, arc, "rise_constraint")
    wrong = (tuple((pin, 1 if pin == "D" else level) for pin, level in before), stored, edges, length)
    levels, wanted = constraint.start_levels(dff, arc, "rise_constraint")
    starts = starts_of(dff)
    big = constraint.history_half(starts.corner, header)
    with pytest.raises(start.StartError, match="conditioning cycle .* holds the other stored value"):
        starts.conditioned(levels, wanted, wrong, big, big, 40.0, [1500.0], name="wrong cycle")


# The history H of a corner and the deck timeline

def last_clock_edge(deck_text, clock, vdd):
    """50 % time of the clock's last edge in a conditioning cycle deck, read from its PWL source."""
    source = next(block for block in deck_text.split("\nV") if block.startswith(f"{clock.lower()} {clock} "))
    points = re.findall(r"\{([-+0-9.e]+)p?\+\(([-+0-9.e]+)\)\*([-+0-9.e]+)p?\}\s+([-+0-9.e]+)", source)
    # each edge is one run of points from one 50 % time; the last such time is the last edge
    assert points, f"no PWL edge of {clock} in the cycle deck"
    return max(float(t50) for t50, _, _, _ in points)


def pin_times(deck_text):
    return sorted({float(t) for t in re.findall(r"meas tran n0 find v\(x1\.\S+\) at=([-+0-9.e]+)p", deck_text)})


@pytest.mark.parametrize("name, timing_type, table", [("DFFHQNx1", "setup_rising", "fall_constraint"),
                                                      ("DFFHQNx1", "hold_rising", "rise_constraint"),
                                                      ("DHLx1", "setup_falling", "rise_constraint")])
@pytest.mark.parametrize("how, share", [("short", 1.0), ("long", 4.0)])
def test_measured_edge_lies_h_or_4h_after_the_last_clock_edge(name, timing_type, table, how, share, tt, header):
    # read from the rendered cycle and search decks: pin point in the cycle, then the deck's own t0
    cell = common.load_cell(name)
    arc = arc_of(cell, timing_type)
    netlist = kit.write_netlist(name)
    big = constraint.history_half(tt, header)
    half, last = constraint.cycle_timing(tt, header, how)
    assert (half, last) == (big, share * big)
    cycle = constraint.conditioning(cell, arc, table)
    wave = common.Wave(header, tt.vdd)
    nodes = common.cell_nodes(cell, netlist)
    dummy = start.State(cycle[0], cycle[1], tuple((node, 0.0) for node in nodes), "test")
    for d_slew, clock_slew in ((80.0, 160.0), (320.0, 320.0), (5.0, 5.0)):
        _, _, t0 = constraint.timeline(tt, wave, d_slew, clock_slew)
        deck, _ = start.condition_deck(cell, tt, header, netlist, cycle, dummy, half, last, clock_slew, [t0])
        edge = last_clock_edge(deck.text, arc["related_pin"], tt.vdd)
        pinned = pin_times(deck.text)
        states = [start.State(cycle[0], cycle[1], tuple((node, 0.0) for node in nodes), "test")]
        search_deck = constraint.deck(cell, tt, header, netlist, states, arc, table, d_slew, [clock_slew], None
                                      if constraint.event_kind(arc, table) == "glitch" else
                                      {clock_slew: constraint.search.Reference(50.0, 50.0, 5.0)}, how=how)
        deck_t0 = float(re.search(r"alterparam t0 = ([-+0-9.e]+)p", search_deck.text).group(1))
        gap = pinned[0] - edge + deck_t0
        print(f"{name} {timing_type} {table} {how} at {d_slew:g}/{clock_slew:g} ps: last clock edge {edge:.2f} ps, "
              f"pinned at {pinned[0]:.2f} ps, deck t0 {deck_t0:.2f} ps: {gap:.2f} ps to the measured edge "
              f"(H {big:g} ps)")
        assert abs(gap - share * big) <= 1.0
        # the deck's edges all come after the last clock edge's ramp
        assert pinned[0] >= edge + wave.end(clock_slew) - 0.01


def test_h_of_each_corner(header):
    found = {name: constraint.history_half(common.corner(name), header)
             for name in ("tt_0p70v_25c", "tt_0p55v_125c_dvth40_direct", "tt_0p50v_125c_dvth50_direct")}
    print(found)
    for name, big in found.items():
        corner = common.corner(name)
        assert big >= 550 * corner.speed and big >= constraint.history_room(corner, header)
        assert big - max(550 * corner.speed, constraint.history_room(corner, header)) < 0.25


@pytest.mark.parametrize("past, larger", [(-1.0, "room"), (1.0, "speed")])
def test_h_takes_the_larger_just_past_the_limit(header, past, larger):
    # room grows by 240 ps per unit of speed and 550 ps times the speed by 550, so they meet at one
    # speed; just below it the room sets H, just above it 550 ps times the speed
    tt = common.corner("tt_0p70v_25c")

    class Corner:
        vdd, name = tt.vdd, "made-up corner"
        speed = 1.0

    room_at_one = constraint.history_room(Corner, header)
    meet = (room_at_one - 240.0) / (550.0 - 240.0)
    Corner.speed = meet + past * 0.01
    room = constraint.history_room(Corner, header)
    big = constraint.history_half(Corner, header)
    print(f"speed {Corner.speed:.4f}: room {room:.2f} ps, 550 ps x speed {550 * Corner.speed:.2f} ps, H {big:g} ps")
    wanted = room if larger == "room" else 550 * Corner.speed
    assert wanted == max(room, 550 * Corner.speed) and 0 <= big - wanted < 0.25


# Plain transient with a conditioning cycle

edge, pwl = lateedge.edge, lateedge.pwl


def plain_deck(cell, header, netlist, vdd, table, timing_type, d_slew, clock_slew, skews):
    """DFFHQNx1 from a DC point with no node set: one clock cycle of the short start's half period H
    that stores the value opposite to the one measured, then D moves at the skew and CLK rises H
    after the cycle's last edge; QN, loaded as in the constraint decks, rises in every passing trial."""
    half_period = constraint.history_half(common.corner(CORNER), header)
    first, measured, high = 100.0, 100.0 + 2 * half_period, 400.0
    setup = timing_type.startswith("setup")
    new = 1 if table == "rise_constraint" else 0
    old = 1 - new
    clock = pwl(0, [edge(header, first, clock_slew, True, vdd),
                    edge(header, first + half_period, clock_slew, False, vdd),
                    edge(header, measured, clock_slew, True, vdd),
                    edge(header, measured + high, clock_slew, False, vdd)], vdd)
    # the timing decks' tolerance: at ngspice's default this transient ran past 5 minutes, against 24 s
    lines = [f"* {cell['name']} {timing_type} {table}, plain transient with a conditioning cycle",
             ".param dvth=0", f".include {kit.model_path('tt')}", f".include {Path(netlist).resolve()}",
             ".temp 25", ".options abstol=1e-11", f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0", f"Vclk CLK 0 {clock}"]
    load = header.templates["delay_template_7x7"]["index_2"][0]
    window_end = measured + high - 0.5 * clock_slew
    body = []
    for number, skew in enumerate(skews):
        if setup:
            data = pwl(old, [edge(header, measured - skew, d_slew, bool(new), vdd)], vdd)
        else:
            # the cycle captures the new value, and D returns to the old one while CLK is high
            data = pwl(new, [edge(header, first + 0.5 * half_period, 40.0, bool(old), vdd),
                             edge(header, measured + skew, d_slew, bool(new), vdd)], vdd)
        body.append(f"Vd{number} D{number} 0 {data}")
        body.append(f"X{number} VSS VDD CLK D{number} QN{number} {cell['kit_name']}")
        body.append(f"C{number} QN{number} 0 {load:g}f")
    # a transient that ngspice stops (timestep too small, seen at 0.5 ps near the hold's measured
    # edge) is run again at 0.4 ps, and the stop is counted for the runner
    stop = window_end + 20
    control = [".control", "set ab = 0", f"tran 0.5p {stop:.1f}p", "let tend = time[length(time) - 1]",
               f"if tend lt {stop * 0.999e-12:.6g}", "  set ab = 1", f"  tran 0.4p {stop:.1f}p", "end"]
    for number in range(len(skews)):
        control += [
            # a trial that captures the wrong value has no QN edge, and its measures may fail
            f"let try_d{number} = -1", f"let try_s{number} = -1",
            f"meas tran try_d{number} trig v(CLK) val={vdd / 2:g} rise=2 targ v(QN{number}) val={vdd / 2:g} rise=1 "
            f"td={measured - 50:.1f}p",
            f"meas tran try_s{number} trig v(QN{number}) val={vdd / 2:g} rise=1 td={measured - 50:.1f}p "
            f"targ v(QN{number}) val={0.9 * vdd:g} rise=1 td={measured - 50:.1f}p",
            f"meas tran before{number} find v(QN{number}) at={measured - 50:.1f}p",
            f'echo "RESULT kind plain number {number} delay $&try_d{number} settle $&try_s{number} before $&before{number} '
            f'aborts {"$ab" if number == 0 else 0}"',
        ]
    return spice.Deck(f"{cell['name']} plain conditioned {timing_type} {table}",
                      "\n".join(lines + body + control + [".endc", ".end", ""]), Path(netlist), "tt"), measured, \
        window_end


def lowest_after(cell, header, netlist, vdd, table, timing_type, d_slew, clock_slew, skew, since):
    """Least QN from a given time after the measured edge to the window's end, by a second run."""
    deck, measured, window_end = plain_deck(cell, header, netlist, vdd, table, timing_type, d_slew, clock_slew,
                                            [skew])
    text = deck.text.replace('echo "RESULT', f"meas tran low0 min v(QN0) from={measured + since:.2f}p "
                                             f"to={window_end:.1f}p\necho \"RESULT low $&low0", 1)
    return spice.run(spice.Deck(deck.name + " low", text, deck.netlist, "tt"), use_cache=False)[0]["low"]


# With the short start's history (half period H, 1706 ps at tt) the plain transient at a 0.5 ps step
# fails DFFHQNx1's D fall setup at the written value at 80/20 ps (60.259 ps against its limit of
# 60.103 ps) and at 20/40 ps (66.751 against 66.691 ps), where the decks' 5 ps step passes it; the
# delay falls by 1.28 and 1.65 ps per ps of skew there, so the plain transient's crossing lies
# about 0.12 and 0.04 ps above the written value, inside the search's 0.25 ps grid. Both stay as
# listed misses (reports/engine.md, Three starts, and signoff/pending); strict, so that a pass
# fails CI until the pending row is changed.
MISS = pytest.mark.xfail(reason="listed miss: D fall setup at 80/20 and 20/40 ps fails by 0.156 and 0.060 ps of "
                                "delay at a 0.5 ps step", strict=True)


@pytest.mark.parametrize("timing_type, table, d_slew, clock_slew", [
    pytest.param("setup_rising", "fall_constraint", 80.0, 20.0, marks=MISS),
    pytest.param("setup_rising", "fall_constraint", 20.0, 40.0, marks=MISS),
    ("hold_rising", "rise_constraint", 20.0, 40.0),
])
def test_written_value_against_a_plain_transient_with_a_conditioning_cycle(dff, header, tt, timing_type, table,
                                                                            d_slew, clock_slew):
    rows, _ = dataset.read(f"data/direct/{CORNER}/DFFHQNx1.csv", common.indices(dff, header), "DFFHQNx1", CORNER)
    first, second, values = dataset.table(dataset.larger_of_starts(rows), "constraint", "D", "CLK", timing_type,
                                          table)
    written = values[first.index(d_slew)][second.index(clock_slew)]
    settled = dataset.table(rows, "constraint", "D", "CLK", timing_type, table, start="settled")[2]
    settled = settled[first.index(d_slew)][second.index(clock_slew)]
    settled = "a bound <=" if settled is None else f"{settled:g} ps"
    netlist = kit.write_netlist("DFFHQNx1")
    far = 300.0
    skews = [far, written, written - 1.0]
    deck, _, _ = plain_deck(dff, header, netlist, tt.vdd, table, timing_type, d_slew, clock_slew, skews)
    found = {int(r["number"]): r for r in spice.run(deck, use_cache=False)}
    reference, settle = found[0]["delay"] * 1e12, found[0]["settle"] * 1e12
    limit = 1.1 * reference
    verdicts = []
    for number, skew in enumerate(skews[1:], 1):
        row = found[number]
        assert row["before"] < 0.1 * tt.vdd, "the conditioning cycle did not leave QN low"
        delay = row["delay"] * 1e12
        low = lowest_after(dff, header, netlist, tt.vdd, table, timing_type, d_slew, clock_slew, skew,
                           limit + 2 * settle) if delay > 0 else 0.0
        passes = 0 < delay <= limit and low > 0.9 * tt.vdd
        verdicts.append(passes)
        print(f"{timing_type} {table} at {d_slew:g}/{clock_slew:g} ps, skew {skew:g} ps: delay {delay:.3f} ps "
              f"against the limit {limit:.3f} ps, QN at least {low:.3f} V after the deadline, "
              f"{'passes' if passes else 'fails'} (written {written:g} ps, settled start {settled})")
    assert verdicts == [True, False]
