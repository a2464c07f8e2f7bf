# Clock-to-output deck: delay, transition and internal energy of both output edges
from .. import spice
from . import common

IDLE_PS = 20.0
DATA_SLEW_PS = 20.0


def start_levels(cell):
    """Clock low, data low, 0 stored: the data pin then rises ahead of the first capturing edge."""
    return ((common.clock_pin(cell), 0), (common.data_pin(cell), 0)), 0


def timeline(corner, wave, slew, load, idle=IDLE_PS):
    """Half period and first clock edge, in ps."""
    tq = corner.speed * (200 + 2 * slew + 16 * load)
    c0 = idle + tq + wave.start(DATA_SLEW_PS)
    return tq, c0


def deck(cell, corner, header, netlist, state, slews, loads, default_tolerance=False, idle=IDLE_PS):
    """Both output edges of the cell's delay arc, on slews (ps) x loads (fF), from a settled state."""
    arc = cell["delay"][0]
    output = arc["pin"]
    stored_one = next(p for p in cell["pin"] if p["name"] == output)["stored_one"]
    wave = common.Wave(header, corner.vdd)
    clock, data = arc["related_pin"], arc["data_pin"]
    # the clock captures 1 at c0 and 0 at c0+3tq; data moves a whole half period away from each
    sources = [
        wave.source("Vclk", clock, 0, [("c0", 1, "slew"), ("c0+tq", 0, "slew"), ("c0+3*tq", 1, "slew")]),
        wave.source("Vdata", data, 0, [("c0-tq", 1, "dslew"), ("c0+2*tq", 0, "dslew")]),
    ]
    half = corner.vdd / 2
    lo, hi = 0.1 * corner.vdd, 0.9 * corner.vdd
    one_edge = "rise" if stored_one else "fall"
    zero_edge = "fall" if stored_one else "rise"
    points = []
    for slew in slews:
        for load in loads:
            tq, c0 = timeline(corner, wave, slew, load, idle)
            # a 5 ps step lengthened a 19 ps output edge by 4 %, so the step follows the edge
            step = min(5.0, max(0.5, (10 + 6 * load) / 25))
            last = c0 + 3 * tq - wave.start(slew)
            steps = ["tran {} {}".format(common.ps(step), common.ps(last + 0.9 * tq + 1))]
            steps += common.start_check(output, common.output_level(cell, 0), corner.vdd)
            fields = [f"slew {slew:g} cload {load:g}"]
            for number, edge, start in ((1, one_edge, c0 - wave.start(slew)), (2, zero_edge, last)):
                first, final = (lo, hi) if edge == "rise" else (hi, lo)
                steps += [
                    f"meas tran d_{edge} trig v({clock}) val={half:g} rise={number} "
                    f"targ v({output}) val={half:g} {edge}=1 td={common.ps(start)}",
                    f"meas tran t_{edge} trig v({output}) val={first:g} {edge}=1 td={common.ps(start)} "
                    f"targ v({output}) val={final:g} {edge}=1 td={common.ps(start)}",
                    f"meas tran q_{edge} integ i(Vdd) from={common.ps(start)} to={common.ps(start + 0.9 * tq)}",
                    f"meas tran i_{edge} avg i(Vdd) from={common.ps(start - 0.3 * tq)} to={common.ps(start)}",
                ]
                fields.append(" ".join(f"{m}_{edge} $&{m}_{edge}" for m in "dtqi"))
                fields.append(f"w_{edge} {0.9 * tq:g}")
            steps.append('echo "RESULT kind c2q ' + " ".join(fields) + '"')
            points.append(({"slew": common.ps(slew), "cload": f"{load:g}f", "tq": common.ps(tq),
                            "c0": common.ps(c0)}, steps))
    values = common.template_values(cell, corner, netlist, default_tolerance)
    text = common.render("clock_to_output.sp", **values, dslew=common.ps(DATA_SLEW_PS), tq=common.ps(100),
                         sources="\n".join(sources), output=output, start=state.initial_conditions(),
                         loop=common.control(points))
    return common.make_deck(f"{cell['name']} clock_to_output {corner.name}", text, corner, netlist)


def probe(cell, corner, header, netlist, slew, load, use_cache=True):
    """First result of a deck at one slew and load: the delay of the edge that stores 1, in ps."""
    edge = "rise" if common.output_pin(cell)["stored_one"] else "fall"

    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, [slew], [load]), use_cache, expected=1)[0]
        return row[f"d_{edge}"] * 1e12, "ps"
    return first
