# Constraint deck: one setup or hold search per index point along a row
from .. import search, spice
from . import common

IDLE_PS = 20.0


def start_levels(cell, arc, table):
    """The constrained pin at its old value with the clock low; setup starts from the old value
    stored and hold from the new one, so a passing trial is always a visible output edge."""
    new = 1 if table == "rise_constraint" else 0
    setup = arc["timing_type"].startswith("setup")
    stored = 1 - new if setup else new
    return ((arc["related_pin"], 0), (arc["pin"], 1 - new)), stored


def far_skew(corner, sd, sc):
    """Skew of the reference delay, which no seed moves, in ps."""
    return 30 + 0.75 * (sd + sc) + 120 * corner.speed


def timeline(corner, wave, sd, sc, idle=IDLE_PS):
    """Far skew, clock-high time and the measured clock edge for one index point, in ps."""
    ref_estimate = 60 * corner.speed
    far = far_skew(corner, sd, sc)
    high = 1.4 * sc + 100 + 4 * ref_estimate
    t0 = idle + max(2 * far + wave.start(sd), wave.start(sc))
    return far, high, t0


def deck(cell, corner, header, netlist, state, arc, table, d_slew, clock_slews, pushout=0.10,
         seed=None, width=None, limit=None, default_tolerance=False, load=None, idle=IDLE_PS):
    """One search per index point along a row of constrained-pin slew d_slew, from a settled state."""
    wave = common.Wave(header, corner.vdd)
    pin, clock, output = arc["pin"], arc["related_pin"], arc["output"]
    new = 1 if table == "rise_constraint" else 0
    setup = arc["timing_type"].startswith("setup")
    captured = new if setup else 1 - new
    _, stored = start_levels(cell, arc, table)
    clock_source = wave.source("Vclk", clock, 0, [("t0", 1, "sc"), ("t0+high", 0, "sc")])
    skewed = "t0-skew" if setup else "t0+skew"
    data_source = wave.source("Vdata", pin, 1 - new, [(skewed, new, "sd")])
    load = header.templates["delay_template_7x7"]["index_2"][0] if load is None else load
    points = []
    for number, sc in enumerate(clock_slews):
        far, high, t0 = timeline(corner, wave, d_slew, sc, idle)
        window_end = t0 + high - wave.start(sc)
        event = search.Event(clock=clock, clock_edge="rise", clock_number=1,
                             start=t0 - wave.start(sc), middle=t0, output=output,
                             output_edge="rise" if common.output_level(cell, captured) else "fall",
                             window_end=window_end, vdd=corner.vdd, tstop=window_end + 10)
        steps = []
        search.reference(event, far, pushout, steps)
        steps += common.start_check(output, common.output_level(cell, stored), corner.vdd)
        fields = f"table {table} sd {d_slew:g} sc {sc:g}"
        if number == 0 or seed is not None:
            start = 0.0 if seed is None else seed
            span = width or 64 * corner.speed
        else:
            start, span = "$prev", width or 8 * corner.speed
        steps += search.bisection(event, start, span, limit or search.trial_limit(span), (-far, 2 * far), fields)
        steps.append('set prev = "$hi"')
        points.append(({"sd": common.ps(d_slew), "sc": common.ps(sc), "t0": common.ps(t0),
                        "high": common.ps(high)}, steps))
    values = common.template_values(cell, corner, netlist, default_tolerance)
    text = common.render("constraint.sp", **values, pin=pin, timing_type=arc["timing_type"], cload=f"{load:g}f",
                         sources=clock_source + "\n" + data_source, output=output,
                         start=state.initial_conditions(), loop=common.control(points))
    name = f"{cell['name']} {pin} {arc['timing_type']} {table} sd={d_slew:g} {corner.name} search"
    return common.make_deck(name, text, corner, netlist)


def probe(cell, corner, header, netlist, arc, table, d_slew, clock_slew, use_cache=True, **options):
    """First result of a search deck: the constraint at its first index point, in ps.

    The reference delay alone is not enough here: at 0.50 V and -40 C it held within 0.01 ps from
    87 ns to 2.8 us of settling while the setup it decides moved by 1.2 ps.
    """
    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, arc, table, d_slew, [clock_slew], **options),
                        use_cache, expected=1)[0]
        return row["value"], "ps"
    return first
