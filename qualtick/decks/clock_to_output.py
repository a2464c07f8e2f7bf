# Delay decks: delay, transition and internal energy of both output edges of one arc
from .. import spice
from . import common

IDLE_PS = 20.0
DATA_SLEW_PS = 20.0


def held_levels(cell, arc, driven, side=None):
    """Every input not driven by the deck, at its side level or else at rest."""
    levels = common.rest_levels(cell)
    levels.update(arc.get("side", {}))
    levels.update(side or {})
    return [(pin, level) for pin, level in levels.items() if pin not in driven]


def kind(arc):
    return arc.get("deck", "clock_to_output")


def asynchronous_edges(cell, arc):
    """Rest level of an asynchronous arc's pin, the output edge of the arc and the pin edge that
    makes it."""
    rest = common.rest_levels(cell)[arc["related_pin"]]
    final = {"preset": 1, "clear": 0}.get(arc["timing_type"])
    if final is None:
        raise spice.DeckError(f"{cell['name']} {arc['related_pin']}: an asynchronous arc is a preset or a clear, "
                              f"not {arc['timing_type']}")
    output_edge = "rise" if final else "fall"
    opposite = "fall" if output_edge == "rise" else "rise"
    return rest, output_edge, output_edge if arc["timing_sense"] == "positive_unate" else opposite


def asynchronous_start(cell, arc, side=None):
    """Start levels and stored value of an asynchronous arc, and which edge of its related pin moves
    the output (1 on leaving rest, 2 on returning). The related pin starts at rest; the stored value
    is the one an asserted clear or preset of the side state forces, else the one the first edge
    moves."""
    related = arc["related_pin"]
    rest, output_edge, related_edge = asynchronous_edges(cell, arc)
    final = 1 if output_edge == "rise" else 0
    levels = ((related, rest),) + tuple(held_levels(cell, arc, [related], side))
    asserted = dict(levels)
    asserted[related] = 1 - rest
    asserted = tuple(asserted.items())
    number = 1 if related_edge == ("rise" if rest == 0 else "fall") else 2
    forced = common.forced_state(cell, levels)
    for stored in ([forced[0]] if forced is not None else [0, 1]):
        before = common.output_level(cell, stored, levels)
        held = common.stored_value(cell, stored, asserted)
        during = common.output_level(cell, held, asserted)
        after = common.output_level(cell, common.stored_value(cell, held, levels), levels)
        moves = (before != final and during == final) if number == 1 else (during != final and after == final)
        if moves:
            return levels, stored, number
    raise spice.DeckError(f"{cell['name']} {related} {arc['timing_type']}: the side state {side} does not "
                          f"move {arc['pin']} as a {arc['timing_sense']} arc")


def start_levels(cell, arc=None, side=None):
    """Edge-triggered arcs start with the clock low, data low and 0 stored, so the data pin rises ahead
    of the first capturing edge; combinational arcs start with the related pin low at the arc's side
    levels and stored value; asynchronous arcs as asynchronous_start."""
    arc = arc or cell["delay"][0]
    if kind(arc) == "asynchronous":
        levels, stored, _ = asynchronous_start(cell, arc, side)
        return levels, stored
    if kind(arc) == "combinational":
        levels = [(arc["related_pin"], 0)] + held_levels(cell, arc, [arc["related_pin"]])
        return tuple(levels), arc["stored"]
    driven = [arc["related_pin"], arc["data_pin"]]
    return tuple([(pin, 0) for pin in driven] + held_levels(cell, arc, driven)), 0


def timeline(corner, wave, slew, load, idle=IDLE_PS):
    """Half period and first clock edge, in ps."""
    tq = corner.speed * (200 + 2 * slew + 16 * load)
    c0 = idle + tq + wave.start(DATA_SLEW_PS)
    return tq, c0


def _edge_measures(arc, output, number, edge, start, tq, vdd, trigger_edge="rise"):
    half = vdd / 2
    lo, hi = 0.1 * vdd, 0.9 * vdd
    first, final = (lo, hi) if edge == "rise" else (hi, lo)
    steps = [
        f"meas tran d_{edge} trig v({arc['related_pin']}) val={half:g} {trigger_edge}={number} "
        f"targ v({output}) val={half:g} {edge}=1 td={common.ps(start)}",
        f"meas tran t_{edge} trig v({output}) val={first:g} {edge}=1 td={common.ps(start)} "
        f"targ v({output}) val={final:g} {edge}=1 td={common.ps(start)}",
        f"meas tran q_{edge} integ i(Vdd) from={common.ps(start)} to={common.ps(start + 0.9 * tq)}",
        f"meas tran i_{edge} avg i(Vdd) from={common.ps(start - 0.3 * tq)} to={common.ps(start)}",
    ]
    fields = [" ".join(f"{m}_{edge} $&{m}_{edge}" for m in "dtqi"), f"w_{edge} {0.9 * tq:g}"]
    return steps, fields


def step_ps(load):
    # a 5 ps step lengthened a 19 ps output edge by 4 %, so the step follows the edge
    return min(5.0, max(0.5, (10 + 6 * load) / 25))


def _point(cell, corner, arc, slew, load, tq, c0, stop, start_level, edges):
    """Control steps of one slew and load: the transient, the start check and the measures of each
    output edge, given as (crossing of the related pin, its edge, output edge, start time)."""
    output = arc["pin"]
    steps = ["tran {} {}".format(common.ps(step_ps(load)), common.ps(stop))]
    steps += common.start_check(output, start_level, corner.vdd)
    fields = [f"slew {slew:g} cload {load:g}"]
    for number, trigger_edge, edge, start in edges:
        more, more_fields = _edge_measures(arc, output, number, edge, start, tq, corner.vdd, trigger_edge)
        steps += more
        fields += more_fields
    steps.append('echo "RESULT kind c2q ' + " ".join(fields) + '"')
    return {"slew": common.ps(slew), "cload": f"{load:g}f", "tq": common.ps(tq), "c0": common.ps(c0)}, steps


def _render(cell, corner, netlist, state, arc, sources, points, default_tolerance, side=None):
    values = common.template_values(cell, corner, netlist, default_tolerance)
    text = common.render("clock_to_output.sp", **values, dslew=common.ps(DATA_SLEW_PS), tq=common.ps(100),
                         sources="\n".join(sources), output=arc["pin"], start=state.initial_conditions(),
                         loop=common.control(points))
    return common.make_deck(f"{cell['name']} {deck_label(arc, side)} {corner.name}", text, corner, netlist)


def deck(cell, corner, header, netlist, state, slews, loads, default_tolerance=False, idle=IDLE_PS, arc=None,
         side=None):
    """Both output edges of an edge-triggered arc, on slews (ps) x loads (fF), from a settled state."""
    arc = arc or cell["delay"][0]
    if kind(arc) == "combinational":
        return combinational(cell, corner, header, netlist, state, slews, loads, arc, default_tolerance, idle)
    if kind(arc) == "asynchronous":
        return asynchronous(cell, corner, header, netlist, state, slews, loads, arc, side, default_tolerance, idle)
    wave = common.Wave(header, corner.vdd)
    clock, data = arc["related_pin"], arc["data_pin"]
    levels, _ = start_levels(cell, arc)
    held = held_levels(cell, arc, [clock, data])
    # the clock captures 1 at c0 and 0 at c0+3tq; data moves a whole half period away from each
    sources = [
        wave.source("Vclk", clock, 0, [("c0", 1, "slew"), ("c0+tq", 0, "slew"), ("c0+3*tq", 1, "slew")]),
        wave.source("Vdata", data, 0, [("c0-tq", 1, "dslew"), ("c0+2*tq", 0, "dslew")]),
    ] + [f"V{pin.lower()} {pin} 0 {level * corner.vdd:g}" for pin, level in held]
    one_edge = "rise" if common.output_level(cell, 1, levels) else "fall"
    zero_edge = "fall" if one_edge == "rise" else "rise"
    points = []
    for slew in slews:
        for load in loads:
            tq, c0 = timeline(corner, wave, slew, load, idle)
            last = c0 + 3 * tq - wave.start(slew)
            edges = ((1, "rise", one_edge, c0 - wave.start(slew)), (2, "rise", zero_edge, last))
            points.append(_point(cell, corner, arc, slew, load, tq, c0, last + 0.9 * tq + 1,
                                 common.output_level(cell, 0, levels), edges))
    return _render(cell, corner, netlist, state, arc, sources, points, default_tolerance)


def deck_label(arc, side=None):
    if kind(arc) == "combinational":
        return f"{arc['related_pin']}_to_{arc['pin']}"
    if kind(arc) == "asynchronous":
        when = common.side_when(side)
        return f"{arc['related_pin']}_to_{arc['pin']} {arc['timing_type']}" + (f" when {when}" if when else "")
    return "clock_to_output"


def asynchronous(cell, corner, header, netlist, state, slews, loads, arc, side=None, default_tolerance=False,
                 idle=IDLE_PS):
    """A clear or preset arc: the related pin leaves rest at c0 and returns at c0+tq with the side levels
    held, and the output edge of the arc follows one of the two."""
    levels, stored, number = asynchronous_start(cell, arc, side)
    rest, output_edge, related_edge = asynchronous_edges(cell, arc)

    def edges(c0, tq, lead):
        start = c0 - lead if number == 1 else c0 + tq - lead
        return ((1, related_edge, output_edge, start),)
    return _pulse(cell, corner, header, netlist, state, arc, side, rest, levels, stored, slews, loads, edges,
                  default_tolerance, idle)


def combinational(cell, corner, header, netlist, state, slews, loads, arc, default_tolerance=False, idle=IDLE_PS):
    """A positive-unate arc: the related pin rises at c0 and falls at c0+tq with the side levels held."""
    if arc["timing_sense"] != "positive_unate":
        raise spice.DeckError(f"{cell['name']}: the combinational deck measures positive-unate arcs only")
    levels, stored = start_levels(cell, arc)

    def edges(c0, tq, lead):
        return ((1, "rise", "rise", c0 - lead), (1, "fall", "fall", c0 + tq - lead))
    return _pulse(cell, corner, header, netlist, state, arc, None, 0, levels, stored, slews, loads, edges,
                  default_tolerance, idle)


def _pulse(cell, corner, header, netlist, state, arc, side, rest, levels, stored, slews, loads, edges,
           default_tolerance, idle):
    """The related pin leaves rest at c0 and returns at c0+tq, the other inputs held; edges(c0, tq, lead)
    gives the measured output edges, and the transient ends 0.9 tq after the last one starts."""
    related = arc["related_pin"]
    wave = common.Wave(header, corner.vdd)
    held = held_levels(cell, arc, [related], side)
    sources = [wave.source("Vrel", related, rest, [("c0", 1 - rest, "slew"), ("c0+tq", rest, "slew")])]
    sources += [f"V{pin.lower()} {pin} 0 {level * corner.vdd:g}" for pin, level in held]
    points = []
    for slew in slews:
        for load in loads:
            tq = corner.speed * (200 + 2 * slew + 16 * load)
            c0 = idle + 0.3 * tq + wave.start(slew)
            measured = edges(c0, tq, wave.start(slew))
            points.append(_point(cell, corner, arc, slew, load, tq, c0, measured[-1][3] + 0.9 * tq + 1,
                                 common.output_level(cell, stored, levels), measured))
    return _render(cell, corner, netlist, state, arc, sources, points, default_tolerance, side)


def probe(cell, corner, header, netlist, slew, load, use_cache=True, arc=None, side=None):
    """First result of a deck at one slew and load: the delay of the edge that stores 1 (or the rising
    edge of a combinational arc, or the one edge of an asynchronous arc), in ps."""
    arc = arc or cell["delay"][0]
    levels, _ = start_levels(cell, arc, side)
    if kind(arc) == "combinational":
        edge = "rise"
    elif kind(arc) == "asynchronous":
        edge = asynchronous_edges(cell, arc)[1]
    else:
        edge = "rise" if common.output_level(cell, 1, levels) else "fall"

    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, [slew], [load], arc=arc, side=side), use_cache,
                        expected=1)[0]
        return row[f"d_{edge}"] * 1e12, "ps"
    return first
