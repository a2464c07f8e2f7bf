# Settled and conditioned starts of the constraint decks
from pathlib import Path

import pytest

from qualtick import dataset, kit, spice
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

def search(cell, starts, tt, header, timing_type, table, d_slew, clock_slew, how, scale=1.0):
    """One bisection from the named start with a reference of its own; the RESULT row."""
    arc = arc_of(cell, timing_type)
    side = first_side(arc)
    state = constraint.start_state(starts, cell, arc, table, side, how, scale=scale)
    shared = None
    if constraint.event_kind(arc, table) != "glitch":
        reference = constraint.reference_deck(cell, tt, header, starts.netlist, state, arc, table, [clock_slew],
                                              d_slew, side=side)
        shared = constraint.read_references(spice.run(reference, expected=1))
    deck = constraint.deck(cell, tt, header, starts.netlist, state, arc, table, d_slew, [clock_slew], shared,
                           side=side, seed=0.0)
    row = spice.run(deck, expected=1)[0]
    print(f"{cell['name']} {timing_type} {table} at {d_slew:g}/{clock_slew:g} ps from the {how} start"
          f"{f' (half period x{scale:g})' if scale != 1 else ''}: {row['value']:g} ps in {row['trials']:g} trials"
          f"{', reference ' + format(row['ref'], '.3f') + ' ps' if 'ref' in row else ''}")
    return row


def test_doubled_half_period_moves_setup_by_less_than_a_quarter_ps(dff, starts_of, tt, header):
    starts = starts_of(dff)
    normal = search(dff, starts, tt, header, "setup_rising", "fall_constraint", 80.0, 20.0, "conditioned")
    doubled = search(dff, starts, tt, header, "setup_rising", "fall_constraint", 80.0, 20.0, "conditioned", 2.0)
    assert abs(doubled["value"] - normal["value"]) < 0.25


# At 0.50 V, 125 C the doubled half period moved the conditioned value by one search step, 27.5 to
# 27.75 ps, so that corner stays as a listed miss (signoff/pending); strict, so that a pass fails CI
# until the pending row is removed
HOT_MISS = pytest.mark.xfail(reason="listed miss: at 0.50 V the doubled half period moved the value by 0.25 ps",
                             strict=True)


@pytest.mark.parametrize("corner_name", ["tt_0p55v_125c_dvth40_direct",
                                         pytest.param("tt_0p50v_125c_dvth50_direct", marks=HOT_MISS)])
def test_doubled_half_period_at_the_hot_corners(dff, header, corner_name):
    hot = common.corner(corner_name)
    starts = start.Starts(dff, hot, header, kit.write_netlist("DFFHQNx1"))
    normal = search(dff, starts, hot, header, "setup_rising", "fall_constraint", 80.0, 20.0, "conditioned")
    doubled = search(dff, starts, hot, header, "setup_rising", "fall_constraint", 80.0, 20.0, "conditioned", 2.0)
    assert abs(doubled["value"] - normal["value"]) < 0.25


@pytest.mark.parametrize("name, timing_type, table", [
    ("DFFHQNx1", "hold_rising", "rise_constraint"),
    ("DFFHQNx1", "hold_rising", "fall_constraint"),
    ("DHLx1", "setup_falling", "rise_constraint"),
    ("DHLx1", "setup_falling", "fall_constraint"),
    ("DHLx1", "hold_falling", "rise_constraint"),
    ("DHLx1", "hold_falling", "fall_constraint"),
])
def test_conditioned_safe_end_has_its_event(name, timing_type, table, starts_of, tt, header):
    # the bisection checks the safe end first; a reference needs the output edge at the far skew
    cell = common.load_cell(name)
    row = search(cell, starts_of(cell), tt, header, timing_type, table, 40.0, 40.0, "conditioned")
    assert row["status"] == "ok"
    if "ref" in row:
        assert row["ref"] > 0 and abs(row["ref2"] - row["ref"]) <= 0.01 * row["ref"]


def test_conditioned_start_holding_the_other_value_fails(dff, starts_of):
    # a cycle that captures the new value leaves the flop holding what the measured edge delivers
    arc = arc_of(dff, "setup_rising")
    before, stored, edges, length = constraint.conditioning(dff, arc, "rise_constraint")
    wrong = (tuple((pin, 1 if pin == "D" else level) for pin, level in before), stored, edges, length)
    levels, wanted = constraint.start_levels(dff, arc, "rise_constraint")
    starts = starts_of(dff)
    with pytest.raises(start.StartError, match="conditioning cycle holds the other stored value"):
        starts.conditioned(levels, wanted, wrong, constraint.half_period(starts.corner), 40.0, name="wrong cycle")


# Plain transient with a conditioning cycle

def edge(header, t50, slew, rising, vdd):
    points = header.waveform(slew)
    half = next(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
                for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 <= 0.5 <= v1)
    return [(t50 + t - half, vdd * (share if rising else 1 - share)) for t, share in points]


def pwl(start_level, edges, vdd):
    points = [(0.0, start_level * vdd)]
    for found in edges:
        points += found
    return "PWL(" + " ".join(f"{t:.4f}p {v:.6g}" for t, v in points) + ")"


def plain_deck(cell, header, netlist, vdd, table, timing_type, d_slew, clock_slew, skews):
    """DFFHQNx1 from a DC point with no node set: one clock cycle that stores the value opposite to
    the one measured, then D moves at the skew and CLK rises; QN, loaded as in the constraint decks,
    rises in every passing trial."""
    half_period = 550.0
    first, measured, high = 100.0, 100.0 + 2 * half_period + 600.0, 400.0
    setup = timing_type.startswith("setup")
    new = 1 if table == "rise_constraint" else 0
    old = 1 - new
    clock = pwl(0, [edge(header, first, 40.0, True, vdd), edge(header, first + half_period, 40.0, False, vdd),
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


# At 80/20 ps the plain transient's reference is 54.641 ps at a 0.5 ps step, 0.155 ps below the
# deck's, and the written 12.5 ps gives 60.122 ps against its limit of 60.105 ps, so the case fails
# by 0.017 ps of delay. At the decks' 5 ps step the same transient gives 54.708 and 60.071 ps and
# passes. It stays as a listed miss (reports/engine.md, Two starts, and signoff/pending).
MISS = pytest.mark.xfail(reason="listed miss: D fall setup at 80/20 ps fails by 0.017 ps of delay at a 0.5 ps step",
                         strict=True)


@pytest.mark.parametrize("timing_type, table, d_slew, clock_slew", [
    pytest.param("setup_rising", "fall_constraint", 80.0, 20.0, marks=MISS),
    ("setup_rising", "fall_constraint", 20.0, 40.0),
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
              f"{'passes' if passes else 'fails'} (written {written:g} ps, settled start {settled:g} ps)")
    assert verdicts == [True, False]
