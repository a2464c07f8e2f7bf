# Capacitance deck: charge over swing and supply energy of input edges that leave the output still
from .. import spice
from . import common

IDLE_PS = 20.0


def start_levels(cell):
    return ((common.clock_pin(cell), 0), (common.data_pin(cell), 0)), 0


def deck(cell, corner, header, netlist, state, slews, default_tolerance=False, idle=IDLE_PS):
    """Data toggles with the clock low and 0 stored, then the clock toggles with data at 0."""
    wave = common.Wave(header, corner.vdd)
    clock, data = common.clock_pin(cell), common.data_pin(cell)
    sources = [
        wave.source("Vclk", clock, 0, [("c0+2*tq", 1, "slew"), ("c0+3*tq", 0, "slew")]),
        wave.source("Vdata", data, 0, [("c0", 1, "slew"), ("c0+tq", 0, "slew")]),
    ]
    events = [(data, "rise", 0), (data, "fall", 1), (clock, "rise", 2), (clock, "fall", 3)]
    sources_by_pin = {clock: "Vclk", data: "Vdata"}
    output = common.output_pin(cell)["name"]
    points = []
    for slew in slews:
        tq = corner.speed * (150 + 2 * slew)
        c0 = idle + 0.3 * tq + wave.start(slew)
        steps = [f"tran 5p {common.ps(c0 + 3 * tq - wave.start(slew) + 0.8 * tq + 1)}"]
        steps += common.start_check(output, common.output_level(cell, 0), corner.vdd)
        fields = [f"slew {slew:g}"]
        for pin, edge, k in events:
            start = c0 + k * tq - wave.start(slew)
            name = f"{pin.lower()}_{edge}"
            steps += [
                f"meas tran q_{name} integ i({sources_by_pin[pin]}) from={common.ps(start)} "
                f"to={common.ps(start + 0.8 * tq)}",
                f"meas tran e_{name} integ i(Vdd) from={common.ps(start)} to={common.ps(start + 0.8 * tq)}",
                f"meas tran l_{name} avg i(Vdd) from={common.ps(start - 0.3 * tq)} to={common.ps(start)}",
            ]
            fields.append(f"q_{name} $&q_{name} e_{name} $&e_{name} l_{name} $&l_{name}")
        fields.append(f"window {0.8 * tq:g}")
        steps.append('echo "RESULT kind capacitance ' + " ".join(fields) + '"')
        points.append(({"slew": common.ps(slew), "tq": common.ps(tq), "c0": common.ps(c0)}, steps))
    values = common.template_values(cell, corner, netlist, default_tolerance)
    text = common.render("capacitance.sp", **values, slew=common.ps(slews[0]), tq=common.ps(100),
                         sources="\n".join(sources), loads=f"Cload {output} 0 0.72f",
                         start=state.initial_conditions(), loop=common.control(points))
    return common.make_deck(f"{cell['name']} capacitance {corner.name}", text, corner, netlist)


def probe(cell, corner, header, netlist, slew, use_cache=True):
    """First result of the deck: the data pin's rising charge over swing, in fF."""
    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, [slew]), use_cache, expected=1)[0]
        return abs(row[f"q_{common.data_pin(cell).lower()}_rise"]) / corner.vdd * 1e15, "fF"
    return first
