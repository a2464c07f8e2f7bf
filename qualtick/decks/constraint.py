# Constraint deck: one setup or hold search per index point along a row
import math
import threading

from .. import dataset, search, spice
from . import common

IDLE_PS = 20.0
# bracket of the searches that settle a long idle
SETTLE_BRACKET_PS = 0.02
# the earlier conditioning cycle: clock high and low for one half period each, per unit of corner speed
HALF_PERIOD_PS = 550.0
CONDITIONING_SLEW_PS = 40.0
# starts of an entry in the order of the one-trial rule, and the long start's last phase in H
STARTS = dataset.STARTS
LATE = dataset.LATE
LONG_SHARE = 4.0
STEP_PS = 0.25
# first bracket width of a predicted search per unit of corner speed; plain bisection takes 64
PREDICTED_WIDTH_PS = 2.0


def captured_value(cell, arc, table, side=None):
    """The value a passing trial captures: with the constrained pin at its new level for setup and at
    its old level for hold. A flop's next_state gives it, so a scan enable captures SI or D."""
    new = 1 if table == "rise_constraint" else 0
    level = new if arc["timing_type"].startswith("setup") else 1 - new
    if cell.get("storage") != "ff":
        return level
    levels = dict(side_levels(cell, arc, side))
    levels[arc["pin"]] = level
    return common.next_value(cell, level, levels.items())


def event_kind(arc, table):
    """clock_to_output, data_to_output (latch setup) or glitch (no output edge)."""
    event = arc["event"]
    return event[table] if isinstance(event, dict) else event


def closing_edge_falls(arc):
    return arc["timing_type"].endswith("_falling")


def side_levels(cell, arc, side=None):
    """Every input other than the related and constrained pins: the side state, else at rest."""
    levels = common.rest_levels(cell)
    levels.update(side or {})
    return [(pin, level) for pin, level in levels.items() if pin not in (arc["pin"], arc["related_pin"])]


def start_levels(cell, arc, table, side=None):
    """The constrained pin at its old value and the related pin before its edge. A latch that is open
    at these levels stores what it passes; otherwise setup starts from the old value stored and hold
    from the new one, so a passing trial of a flop is always a visible output edge."""
    new = 1 if table == "rise_constraint" else 0
    clock_level = 1 if closing_edge_falls(arc) else 0
    levels = ((arc["related_pin"], clock_level), (arc["pin"], 1 - new)) + tuple(side_levels(cell, arc, side))
    stored = common.transparent_value(cell, levels)
    if stored is None:
        stored = 1 - captured_value(cell, arc, table, side)
    return levels, stored


def late_levels(cell, arc, table, side=None):
    """Start levels and stored value of the late start's deck: the constrained pin still at its new
    level, which its previous edge leaves late in the deck; a latch open at these levels stores it."""
    levels, stored = start_levels(cell, arc, table, side)
    new = 1 if table == "rise_constraint" else 0
    moved = tuple((name, new if name == arc["pin"] else level) for name, level in levels)
    passed = common.transparent_value(cell, moved)
    return moved, stored if passed is None else passed


def table_starts(arc):
    """The starts of every entry of an arc's tables, in the order of the one-trial rule."""
    return dataset.starts_of(arc["timing_type"])


def check_late(cell, arc, table):
    """The late start is a hold's, at a rising related edge: a trial's previous edge then lies in
    the clock-low phase, where the output holds still."""
    if not arc["timing_type"].startswith("hold") or closing_edge_falls(arc):
        raise spice.DeckError(f"{cell['name']} {arc['pin']} {arc['timing_type']} {table}: the late start is "
                              "built for a hold at a rising clock edge only")


def deck_levels(cell, arc, table, side=None, how="settled"):
    """Start levels and stored value of a deck from the start how."""
    if how == LATE:
        check_late(cell, arc, table)
        return late_levels(cell, arc, table, side)
    return start_levels(cell, arc, table, side)


def conditioning(cell, arc, table, side=None, late=False):
    """The clock cycle ahead of the measured edge, as (levels before it, stored value before it,
    edges, length), which leaves the cell at the deck's start levels holding the value opposite to
    the one that the measured edge must deliver. Each edge is (time in half periods after the
    first clock edge, pin, new level), and the length counts half periods from that edge.

    The constrained pin stands at the level that the cycle captures: its old level for setup, its
    new level for hold, moved back to the old level while the cell is closed. The cell starts
    holding the other value, so the cycle moves the output, as it does in a clocked design. The
    late start's cycle leaves the pin at its new level instead, and the deck moves it back late.
    """
    levels, stored = deck_levels(cell, arc, table, side, LATE if late else "settled")
    clock, pin = arc["related_pin"], arc["pin"]
    old = 1 - (1 if table == "rise_constraint" else 0)
    captured = old if arc["timing_type"].startswith("setup") else 1 - old
    opened = closing_edge_falls(arc)
    before = tuple((name, 0 if name == clock else captured if name == pin else level) for name, level in levels)
    ending = dict(levels)[pin]
    back = [] if captured == ending else [(1.5 if opened else 0.5, pin, ending)]
    if opened:
        # a latch closed on the other value, opened and closed on the captured one, then opened for
        # the measured high phase
        stored_before = 1 - captured
        edges = ((0, clock, 1), (1, clock, 0), *back, (2, clock, 1))
        length = 3
    else:
        passed = common.transparent_value(cell, before)
        stored_before = passed if passed is not None else 1 - common.next_value(cell, 0, before)
        edges = ((0, clock, 1), *back, (1, clock, 0))
        length = 2

    # check the value that the cycle leaves
    left = common.transparent_value(cell, levels)
    if left is None:
        left = common.next_value(cell, stored_before, before)
    if left != stored:
        name = f"{cell['name']} {pin} {arc['timing_type']} {table}{' when ' + side_when(side) if side else ''}"
        raise spice.DeckError(f"{name}: the conditioning cycle leaves {left} stored where the deck starts "
                              f"from {stored}")
    return before, stored_before, edges, length


def half_period(corner, scale=1.0):
    """Half period of the earlier conditioned start, 550 ps per unit of corner speed."""
    return HALF_PERIOD_PS * corner.speed * scale


def history_room(corner, header):
    """Room that the corner's largest entry needs in the last phase of a conditioning cycle, in ps:
    from the last clock edge's 50 % point to the end of its ramp, then the deck's own timeline up to
    the measured edge, whose earliest edge is the constrained pin's ramp at twice the far skew."""
    wave = common.Wave(header, corner.vdd)
    largest = max(header.indices()["constraint"])
    _, _, t0 = timeline(corner, wave, largest, largest)
    return t0 + wave.end(largest)


def history_half(corner, header):
    """H, the shortest clock half period that the corner's constraints cover: the larger of 550 ps
    per unit of corner speed and the room that the corner's largest entry needs, rounded up to
    0.25 ps."""
    need = max(half_period(corner), history_room(corner, header))
    return STEP_PS * math.ceil(need / STEP_PS - 1e-9)


def cycle_timing(corner, header, how):
    """(half period of the cycle's phases, length of its last phase) of a start, in ps: H and H for
    the short start, H and 4H for the long one, and k H for both where how is ("clock", k), a clock
    of half period k H as the history sweep runs it."""
    big = history_half(corner, header)
    if how in ("short", LATE):
        return big, big
    if how == "long":
        return big, LONG_SHARE * big
    if isinstance(how, tuple) and how[0] == "clock" and how[1] >= 1:
        return how[1] * big, how[1] * big
    raise spice.DeckError(f"no conditioning cycle for the start {how!r}")


def how_text(how):
    return f"clock {how[1]:g}H" if isinstance(how, tuple) else how


def start_states(starts, cell, arc, table, side, how, d_slew, clock_slews, header, name="deck", rows=None,
                 probe=None):
    """The start of each index point of a row at constrained-pin slew d_slew, one state per clock
    slew. The settled start and the earlier conditioned start are one state for the whole row
    (start_state, with the probe that settles a transient start). A cycle start runs one cycle per
    clock slew, shared by every row (rows, the written index by default), and pins each point's
    state so that the measured edge falls exactly the cycle's last phase after its last clock edge."""
    if how in ("settled", "conditioned"):
        return [start_state(starts, cell, arc, table, side, how, probe, name)] * len(clock_slews)
    levels, stored = deck_levels(cell, arc, table, side, how)
    cycle = conditioning(cell, arc, table, side, late=how == LATE)
    half, last = cycle_timing(starts.corner, header, how)
    wave = common.Wave(header, starts.corner.vdd)
    rows = sorted(set(list(rows or header.indices()["constraint"]) + [d_slew]))
    # a long cycle keeps a 2 ps step over its edges and lets it grow with its length elsewhere
    step = 2.0 * max(1.0, (half + last) / (5 * history_half(starts.corner, header)))
    found = []
    for sc in clock_slews:
        aheads = {sd: round(timeline(starts.corner, wave, sd, sc, how=how)[2], 6) for sd in rows}
        if max(aheads.values()) + wave.end(sc) > last + 1e-6:
            raise spice.DeckError(f"{name}: the deck's edges need {max(aheads.values()) + wave.end(sc):g} ps "
                                  f"after the last clock edge, and the cycle's last phase lasts {last:g} ps")
        states = starts.conditioned(levels, stored, cycle, half, last, sc, list(aheads.values()), name, step,
                                    probe=cycle_probe(starts, cycle, levels, stored, half, last, step, wave, probe,
                                                      name, how))
        found.append(states[aheads[d_slew]])
    return found


def cycle_probe(starts, cycle, levels, stored, half, last, step, wave, probe, name, how=None):
    """The probe of the state before a cycle: the deck's first entry from the cycle run from that state."""
    if probe is None:
        return None
    ahead = round(timeline(starts.corner, wave, probe.d_slew, probe.clock_slew, how=how)[2], 6)

    def first(before):
        states = starts.cycle(levels, stored, cycle, before, half, last, probe.clock_slew, [ahead], name, step)
        return probe(states[ahead])
    first.key = (probe.key, "before the cycle", half, last)
    return first


def start_state(starts, cell, arc, table, side, how, probe=None, name="deck", scale=1.0):
    """The settled or the earlier conditioned start of a constraint deck, one state for every point."""
    levels, stored = start_levels(cell, arc, table, side)
    if how == "settled":
        return starts.state(levels, stored, probe, name)
    if how != "conditioned":
        raise spice.DeckError(f"{name}: no single state for the start {how}")
    half = half_period(starts.corner, scale)
    return starts.conditioned(levels, stored, conditioning(cell, arc, table, side), half, half,
                              CONDITIONING_SLEW_PS, [0.0], name)[0.0]


def window_levels(arc, levels):
    """Input levels after the related edge, with the constrained pin at its new value."""
    after = dict(levels)
    after[arc["related_pin"]] = 1 - after[arc["related_pin"]]
    after[arc["pin"]] = 1 - after[arc["pin"]]
    return tuple(after.items())


FAR_BASE_PS = 30.0
FAR_SLEW_SHARE = 0.75
FAR_SPEED_PS = 120.0


def far_skew(corner, sd, sc):
    """Skew of the reference delay, which no seed moves, in ps."""
    return FAR_BASE_PS + FAR_SLEW_SHARE * (sd + sc) + FAR_SPEED_PS * corner.speed


def late_gap(corner, wave, sd, sc):
    """How far ahead of the measured clock edge the late start's previous edge lies, in ps: the far
    skew, or the constrained pin's full ramp and 1 ps where that is longer, so that two edges of the
    pin never overlap."""
    return max(far_skew(corner, sd, sc), wave.start(sd) + wave.end(sd) + 1.0)


def late_expression(corner, wave):
    """Deck expression of the 50 % time of the late start's previous edge: late_gap before the
    measured clock edge, or before the measured edge of the constrained pin where a hold's skew
    puts that first."""
    far = (f"{FAR_BASE_PS:g}p+{FAR_SLEW_SHARE:g}*(sd+sc)+{FAR_SPEED_PS * corner.speed:.6g}p")
    ramp = f"{wave.start(1.0) + wave.end(1.0):.6g}*sd+1p"
    return f"t0-max({far},{ramp})+min(skew,0)"


def timeline(corner, wave, sd, sc, idle=IDLE_PS, how=None):
    """Far skew, clock-high time and the measured clock edge for one index point, in ps. The late
    start's previous edge needs late_gap ahead of the earliest measured edge of the constrained pin,
    at the far skew before the clock edge."""
    ref_estimate = 60 * corner.speed
    far = far_skew(corner, sd, sc)
    high = 1.4 * sc + 100 + 4 * ref_estimate
    ahead = far + late_gap(corner, wave, sd, sc) if how == LATE else 2 * far
    t0 = idle + max(ahead + wave.start(sd), wave.start(sc))
    return far, high, t0


def _event(cell, corner, wave, arc, table, side, d_slew, sc, idle, how=None):
    far, high, t0 = timeline(corner, wave, d_slew, sc, idle, how)
    levels, stored = start_levels(cell, arc, table, side)
    before = common.output_level(cell, stored, levels)
    after = common.output_level(cell, captured_value(cell, arc, table, side), window_levels(arc, levels))
    kind = event_kind(arc, table)
    name = f"{cell['name']} {arc['pin']} {arc['timing_type']} {table}"
    if (kind == "glitch") != (before == after):
        raise spice.DeckError(f"{name}: a passing trial {'moves' if before != after else 'leaves'} "
                              f"{arc['output']}, which does not fit the event {kind}")
    settle_time = 4 * 60 * corner.speed
    common_fields = dict(output=arc["output"], vdd=corner.vdd, output_edge="rise" if after else "fall")
    if kind == "clock_to_output" and not closing_edge_falls(arc):
        window_end = t0 + high - wave.start(sc)
        event = search.Event(clock=arc["related_pin"], clock_edge="rise", clock_number=1,
                             start=t0 - wave.start(sc), middle=t0, window_end=window_end,
                             tstop=window_end + 10, **common_fields)
    elif kind == "data_to_output" and closing_edge_falls(arc):
        window_end = t0 + wave.end(sc) + settle_time
        event = search.Event(clock=arc["pin"], clock_edge="rise" if after else "fall", clock_number=1,
                             start=1.0, middle=t0, window_end=window_end, tstop=window_end + 10,
                             skew_sign=-1, **common_fields)
    elif kind == "glitch" and not closing_edge_falls(arc):
        # the output stays still over the whole clock-high phase that follows
        window_end = t0 + high + wave.end(sc)
        event = search.Event(clock=arc["related_pin"], clock_edge="rise", clock_number=1,
                             start=t0 - wave.start(sc), middle=t0, window_end=window_end,
                             tstop=window_end + 10, glitch=True, hold_level=before,
                             window_start=t0 - wave.start(sc), **common_fields)
    elif kind == "glitch":
        # the latch holds its old value from the start until well after both the closing edge and
        # the data edge, which moves with the skew
        window_end = t0 + wave.end(d_slew) + settle_time
        floor = t0 + wave.end(sc) + settle_time
        event = search.Event(clock=arc["related_pin"], clock_edge="fall", clock_number=1,
                             start=1.0, middle=t0, window_end=window_end, tstop=max(window_end, floor) + 2 * far + 10,
                             glitch=True, hold_level=before, window_start=1.0, end_shift=1, window_floor=floor,
                             **common_fields)
    else:
        raise spice.DeckError(f"{name}: no deck for the event {kind} on a "
                              f"{'falling' if closing_edge_falls(arc) else 'rising'} related edge")
    values = {"sd": common.ps(d_slew), "sc": common.ps(sc), "t0": common.ps(t0), "high": common.ps(high)}
    return far, event, values


def _start_check(cell, corner, arc, table, side):
    levels, stored = start_levels(cell, arc, table, side)
    return common.start_check(arc["output"], common.output_level(cell, stored, levels), corner.vdd)


def _render(cell, corner, netlist, state, arc, table, side, points, default_tolerance, load, header, how=None):
    wave = common.Wave(header, corner.vdd)
    pin, clock = arc["pin"], arc["related_pin"]
    new = 1 if table == "rise_constraint" else 0
    skewed = "t0-skew" if arc["timing_type"].startswith("setup") else "t0+skew"
    if closing_edge_falls(arc):
        clock_source = wave.source("Vclk", clock, 1, [("t0", 0, "sc")])
    else:
        clock_source = wave.source("Vclk", clock, 0, [("t0", 1, "sc"), ("t0+high", 0, "sc")])
    if how == LATE:
        # the pin left at its new level by the late start's cycle moves back to its old level late
        check_late(cell, arc, table)
        data_source = wave.source("Vdata", pin, new, [(late_expression(corner, wave), 1 - new, "sd"),
                                                      (skewed, new, "sd")])
    else:
        data_source = wave.source("Vdata", pin, 1 - new, [(skewed, new, "sd")])
    held = [f"V{name.lower()} {name} 0 {level * corner.vdd:g}" for name, level in side_levels(cell, arc, side)]
    load = header.templates["delay_template_7x7"]["index_2"][0] if load is None else load
    values = common.template_values(cell, corner, netlist, default_tolerance)
    start, points = pinned(state, points)
    return common.render("constraint.sp", **values, pin=pin, timing_type=arc["timing_type"], cload=f"{load:g}f",
                         sources="\n".join([clock_source, data_source] + held), output=arc["output"],
                         start=start, loop=common.control(points))


def pinned(state, points):
    """Initial conditions of a deck and its points. One state for every point is written as fixed
    .ic lines; a state per point as .ic lines on parameters that each point sets before its reset."""
    states = state if isinstance(state, (list, tuple)) else [state] * len(points)
    if len(states) != len(points):
        raise spice.DeckError(f"{len(states)} start states for {len(points)} index points")
    if all(one is states[0] for one in states):
        return states[0].initial_conditions(), points
    names = [node for node, _ in states[0].nodes]
    if any([node for node, _ in one.nodes] != names for one in states):
        raise spice.DeckError("the start states of one deck pin different nets")
    lines = [".param " + " ".join(f"ic{k}={volts:.6g}" for k, (_, volts) in enumerate(states[0].nodes))]
    lines += [f".ic v(x1.{node})={{ic{k}}}" for k, node in enumerate(names)]
    moved = [(dict(values, **{f"ic{k}": f"{volts:.6g}" for k, (_, volts) in enumerate(one.nodes)}), steps)
             for one, (values, steps) in zip(states, points)]
    return "\n".join(lines), moved


side_when = common.side_when


def deck_name(cell, corner, arc, table, side, d_slew, what, how="settled"):
    when = side_when(side)
    return (f"{cell['name']} {arc['pin']} {arc['timing_type']} {table} sd={d_slew:g}"
            f"{' when ' + when if when else ''} {corner.name} {what}{'' if how == 'settled' else ' ' + how_text(how)}")


def reference_deck(cell, corner, header, netlist, state, arc, table, clock_slews, d_slew,
                   default_tolerance=False, load=None, idle=IDLE_PS, side=None, how="settled"):
    """Far-skew reference of one table, once per clock slew, from the same start as its searches.

    Setup and hold keep references of their own: at tt the D fall hold deck's own reference at
    40 ps on CLK was 59.77 ps where the setup deck that captures the same value gave 60.14 ps,
    and that spread moved the hold by up to 1 ps.
    """
    wave = common.Wave(header, corner.vdd)
    check = _start_check(cell, corner, arc, table, side)
    points = []
    for sc in clock_slews:
        far, event, values = _event(cell, corner, wave, arc, table, side, d_slew, sc, idle, how)
        if event.glitch:
            raise spice.DeckError(f"{deck_name(cell, corner, arc, table, side, d_slew, 'reference', how)}: "
                                  "a search with no output edge has no reference")
        points.append((values, search.reference(event, far, check, f"sc {sc:g}")))
    text = _render(cell, corner, netlist, state, arc, table, side, points, default_tolerance, load, header, how)
    return common.make_deck(deck_name(cell, corner, arc, table, side, d_slew, "reference", how), text,
                            corner, netlist)


def first_trial(j, corner, predictions, neighbours, seed, width, earlier=None):
    """How the search at the j-th point of a row starts: the first trial, the first bracket width,
    and the control lines that the first trial needs. earlier holds the positions of the row that
    this deck searched before j, whose answers are in $a0, $a1, ...

    A given prediction comes first. Otherwise the nearest earlier row's value at this clock slew,
    moved by this row's offset from it at the nearest clock slew searched before it in this deck.
    Where the deck searched none before it, the value is extrapolated down the column, and the
    first row of a table along itself, each from its last step grown by the ratio of its last two
    steps (1.5 where only one is known, and kept between 1 and 2), because both indices double from
    point to point and the constraint grows between linearly in the index and linearly in the slew.
    """
    earlier = list(range(j)) if earlier is None else list(earlier)
    if seed is not None:
        return ("bracket", seed), width or 64 * corner.speed, []
    close = width or PREDICTED_WIDTH_PS * corner.speed
    rows = neighbours or []
    if predictions is not None and predictions[j] is not None:
        return ("predict", f"{predictions[j]:.6g}"), close, []
    if rows and earlier:
        k = earlier[-1]
        return ("predict", f"{rows[0][j]:.6g} + $a{k} - ({rows[0][k]:.6g})"), close, []
    if rows:
        line = [f"{row[j]:.6g}" for row in reversed(rows[:3])]
    else:
        line = [f"$a{k}" for k in earlier[-3:]]
    if len(line) == 3:
        return ("predict", f"{line[2]} + ({line[2]} - ({line[1]})) * growth"), close, growth(*line)
    if len(line) == 2:
        return ("predict", f"{line[1]} + ({line[1]} - ({line[0]})) * 1.5"), close, []
    if len(line) == 1:
        return ("predict", line[0]), close, []
    return ("bracket", 0.0), width or 64 * corner.speed, []


def growth(first, second, third):
    """Control lines that set the vector growth from three answers along a row or column."""
    return [
        f"let step = {third} - ({second})",
        f"let before = {second} - ({first})",
        "let small = abs(before) le 0.25",
        "let growth = (1 - small) * step / (before + small) + small * 1.5",
        "let growth = growth * (growth ge 1) + (growth lt 1)",
        "let growth = growth * (growth le 2) + 2 * (growth gt 2)",
    ]


def deck(cell, corner, header, netlist, state, arc, table, d_slew, clock_slews, references, pushout=0.10,
         predictions=None, neighbours=None, seed=None, width=None, limit=None, default_tolerance=False,
         load=None, idle=IDLE_PS, side=None, how="settled", positions=None, checks=None, stop=search.STOP_PS):
    """One search per index point along a row of constrained-pin slew d_slew.

    state is one start state for every point or a list with one per clock slew. references holds
    the shared far-skew reference per clock slew (None for a search with no output edge).
    positions are the places of clock_slews in the whole row (all of it by default), by which
    predictions (per place in the row) and the answers of earlier rows, nearest first, start each
    search near its value; seed starts plain bisection. checks, by place in the row, gives the one
    trial of a start that is not the entry's first: the value passes as a bound, or the search goes
    on upward from it. stop is the bracket that ends a search, on whose grid every trial lies.
    """
    wave = common.Wave(header, corner.vdd)
    check = _start_check(cell, corner, arc, table, side)
    name = deck_name(cell, corner, arc, table, side, d_slew, "search", how)
    positions = list(range(len(clock_slews))) if positions is None else list(positions)
    points = []
    for number, (j, sc) in enumerate(zip(positions, clock_slews)):
        far, event, values = _event(cell, corner, wave, arc, table, side, d_slew, sc, idle, how)
        if event.glitch:
            shared = None
        elif references is None or sc not in references:
            raise spice.DeckError(f"{name}: no shared reference at {sc:g} ps on {arc['related_pin']}")
        else:
            shared = references[sc]
        if checks is not None and j in checks:
            first, span, before = ("check", f"{checks[j]:.6g}"), width or PREDICTED_WIDTH_PS * corner.speed, []
        else:
            first, span, before = first_trial(j, corner, predictions, neighbours, seed, width, positions[:number])
        steps = search.use_reference(shared, pushout) + before
        fields = f"table {table} sd {d_slew:g} sc {sc:g}"
        trials = limit or search.trial_limit(search.grid_width(span, stop), first[0] == "predict",
                                             first[0] == "check", stop)
        steps += search.search(event, check, first, span, trials, (-far, 2 * far), fields, stop)
        steps.append(f'set a{j} = "$hi"')
        points.append((values, steps))
    text = _render(cell, corner, netlist, state, arc, table, side, points, default_tolerance, load, header, how)
    return common.make_deck(name, text, corner, netlist)


def measure_point(cell, corner, header, netlist, state, arc, table, d_slew, clock_slew, use_cache=True,
                  side=None, **options):
    """One constraint value by bisection, with a reference of its own from the same start; the
    search row and its deck."""
    shared = None
    if event_kind(arc, table) != "glitch":
        shared_options = {key: options[key] for key in ("default_tolerance", "idle", "how") if key in options}
        reference = reference_deck(cell, corner, header, netlist, state, arc, table, [clock_slew], d_slew,
                                   side=side, **shared_options)
        shared = read_references(spice.run(reference, use_cache, expected=1))
    found = deck(cell, corner, header, netlist, state, arc, table, d_slew, [clock_slew], shared, side=side,
                 **options)
    return spice.run(found, use_cache, expected=1)[0], found


def read_references(rows):
    """References by clock slew from the RESULT rows of a reference deck."""
    found = {}
    for row in rows:
        try:
            found[row["sc"]] = search.Reference(row["ref"], row["ref2"], row["settle"])
        except KeyError as missing:
            raise spice.DeckError(f"reference row without {missing}: {row}")
    return found


class References:
    """Shared far-skew references of one cell at one corner, each run once and reused by every row
    of its table: per clock slew for a clock-to-output event, taken at the largest constrained-pin
    slew, and per constrained-pin slew for a latch's data-to-output event, whose delay grows with
    that slew."""

    def __init__(self, cell, corner, header, netlist, starts, clock_slews, d_slew, use_cache=True,
                 default_tolerance=False):
        self.cell, self.corner, self.header, self.netlist = cell, corner, header, netlist
        self.starts, self.clock_slews, self.d_slew = starts, list(clock_slews), d_slew
        self.use_cache, self.default_tolerance = use_cache, default_tolerance
        self.decks = {}
        self._found = {}
        self._lock = threading.Lock()
        self._key_locks = {}

    @staticmethod
    def key(arc, table, side=None, d_slew=None, how="settled"):
        per_row = d_slew if event_kind(arc, table) == "data_to_output" else None
        return arc["pin"], arc["related_pin"], arc["timing_type"], table, side_when(side), per_row, how

    def get(self, arc, table, side=None, d_slew=None, clock_slews=None, how="settled"):
        """References by clock slew for the row at d_slew from the given start, or None where the
        search needs none; clock_slews are the table's own columns where they are fewer than the
        corner's. A cycle start measures each clock slew's reference from that clock slew's cycle."""
        kind = event_kind(arc, table)
        if kind == "glitch":
            return None
        per_row = kind == "data_to_output"
        if per_row and d_slew is None:
            raise spice.DeckError(f"{self.cell['name']} {arc['pin']} {table}: a data-to-output reference "
                                  "needs the row's constrained-pin slew")
        key = self.key(arc, table, side, d_slew, how)
        ref_slew = d_slew if per_row else self.d_slew
        columns = list(clock_slews or self.clock_slews)
        slews = columns[:1] if per_row else columns
        with self._lock:
            lock = self._key_locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self._found:
                def build(state, clock_slews):
                    return reference_deck(self.cell, self.corner, self.header, self.netlist, state, arc, table,
                                          clock_slews, ref_slew, self.default_tolerance, side=side, how=how)

                def probe(state):
                    return spice.run(build(state, slews[:1]), self.use_cache, expected=1)[0]["ref"], "ps"
                probe.d_slew, probe.clock_slew = ref_slew, slews[0]
                probe.key = deck_name(self.cell, self.corner, arc, table, side, ref_slew, "reference", how)

                name = deck_name(self.cell, self.corner, arc, table, side, ref_slew, "reference", how)
                state = start_states(self.starts, self.cell, arc, table, side, how, ref_slew, slews, self.header,
                                     name, probe=probe)
                deck = build(state, slews)
                spice.run(deck, self.use_cache, expected=len(slews))
                self.decks[key] = deck
                found = read_references(deck.results)
                if per_row:
                    found = {sc: found[slews[0]] for sc in columns}
                self._found[key] = found
            return self._found[key]


def probe(cell, corner, header, netlist, arc, table, d_slew, clock_slew, references, use_cache=True, side=None,
          **options):
    """First entry of a table searched to a 0.02 ps bracket, in ps, by which a long idle is settled.

    The reference delay alone is not enough here: at 0.50 V and -40 C it held within 0.01 ps from
    87 ns to 2.8 us of settling while the setup it decides moved by 1.2 ps.
    """
    options.setdefault("stop", SETTLE_BRACKET_PS)

    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, arc, table, d_slew, [clock_slew], references,
                             side=side, **options), use_cache, expected=1)[0]
        return row["value"], "ps"
    first.d_slew, first.clock_slew = d_slew, clock_slew
    first.key = deck_name(cell, corner, arc, table, side, d_slew, f"first entry at {clock_slew:g} ps",
                          options.get("how", "settled"))
    return first
