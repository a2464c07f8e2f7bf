# Capacitance deck: charge over swing and supply energy of input edges that leave the output still
import itertools

from .. import spice
from . import common

IDLE_PS = 20.0
RETRY_STEPS_PS = (1.25, 0.2)


def start_levels(cell, stored=0, held=None):
    """Every input at rest, or at its level in held, and the stored value."""
    rest = dict(common.rest_levels(cell), **(held or {}))
    return tuple((pin, rest[pin]) for pin in common.input_pins(cell)), stored


def _still(cell, stored, pin, held=None):
    """Whether the output stays put while pin leaves its level and returns, the others at rest or
    at their levels in held."""
    levels = dict(start_levels(cell, stored, held)[0])
    before = common.output_level(cell, stored, levels.items())
    for level in (1 - levels[pin], levels[pin]):
        stored = common.after_edge(cell, stored, levels.items(), pin, level)
        levels[pin] = level
        if common.output_level(cell, stored, levels.items()) != before:
            return False
    return True


def groups(cell):
    """Inputs by the stored value under which their edges leave the output still, 0 first: a flop's
    set pin moves the output with 0 stored and its reset pin with 1."""
    found = {}
    for pin in common.input_pins(cell):
        stored = next((value for value in (0, 1) if _still(cell, value, pin)), None)
        if stored is None:
            raise spice.DeckError(f"{cell['name']}: no stored value leaves the output still while {pin} moves")
        found.setdefault(stored, []).append(pin)
    return sorted(found.items())


def energy_when(held):
    """The label `when` of a state in which a pin's energy is measured, its pins in name order as a
    side state's."""
    return common.when_text(sorted(held.items()))


def reach(cell, held):
    """How a deck reaches a state: its start, held with the clock at rest, which the walk gives a
    settled state, and the clock edge that then brings the clock to its level in held (none where
    held leaves the clock at rest)."""
    held = dict(held or {})
    clock = common.clock_pin(cell)
    rest = common.rest_levels(cell)[clock]
    if held.get(clock, rest) == rest:
        return held, ()
    return dict(held, **{clock: rest}), ((clock, held[clock]),)


def energy_states(cell):
    """(pin, held, stored) of every input whose `energy_over` names the pins that decide its energy:
    one for each state of those pins, the others at rest. stored is the first value held at the
    state's start (reach) under which the clock edge to the state leaves the output still and the
    pin's edges then leave it still too."""
    inputs = common.input_pins(cell)
    found = []
    for pin in (p for p in cell["pin"] if p["direction"] == "input" and "energy_over" in p):
        over = pin["energy_over"]
        if not over or len(set(over)) != len(over) or pin["name"] in over or not set(over) <= set(inputs):
            raise common.LogicError(f"{cell['name']} {pin['name']}: energy_over {over} must name other inputs, "
                                    "each once")
        for values in itertools.product((0, 1), repeat=len(over)):
            held = dict(zip(over, values))
            start, lead = reach(cell, held)
            stored = next((value for value in (0, 1) if _reaches_still(cell, value, start, lead, pin["name"])), None)
            if stored is None:
                raise spice.DeckError(f"{cell['name']}: no stored value leaves the output still while "
                                      f"{pin['name']} moves when {energy_when(held)}")
            found.append((pin["name"], held, stored))
    return found


def _reaches_still(cell, stored, start, lead, pin):
    """Whether the cell rests at start with stored, the lead edges leave the output still, and pin's
    edges then leave it still too."""
    levels = dict(start_levels(cell, stored, start)[0])
    if not common.holds(cell, stored, levels.items()):
        return False
    before = common.output_level(cell, stored, levels.items())
    for name, level in lead:
        stored = common.after_edge(cell, stored, levels.items(), name, level)
        levels[name] = level
        if common.output_level(cell, stored, levels.items()) != before:
            return False
    return _still(cell, stored, pin, levels)


def deck_name(cell, stored=0, pin=None, held=None):
    if held:
        return f"{cell['name']} {pin} energy when {energy_when(held)}" + (f" with {stored} stored" if stored else "")
    return f"{cell['name']} capacitance" + (f" with {stored} stored" if stored else "")


def deck(cell, corner, header, netlist, state, slews, default_tolerance=False, idle=IDLE_PS, stored=0, pins=None,
         held=None):
    """Each input of pins in turn leaves its level and returns, the clock last, with the others at rest
    or at their levels in held; where held has the clock away from rest, the deck starts with the
    clock at rest, holding stored, and moves it to its level a half period before the first edge."""
    wave = common.Wave(header, corner.vdd)
    begin, lead = reach(cell, held)
    all_levels, stored = start_levels(cell, stored, begin)
    pins = pins or [pin for pin, _ in all_levels]
    levels = [(pin, rest) for pin, rest in all_levels if pin in pins]
    sources, events = [], []
    for k, (pin, level) in enumerate(lead):
        sources.append(wave.source(f"V{pin.lower()}", pin, dict(all_levels)[pin], [(f"c0+{k}*tq", level, "slew")]))
    first = len(lead)
    for k, (pin, rest) in enumerate(levels):
        away, back = ("rise", "fall") if rest == 0 else ("fall", "rise")
        sources.append(wave.source(f"V{pin.lower()}", pin, rest, [(f"c0+{first + 2 * k}*tq", 1 - rest, "slew"),
                                                                   (f"c0+{first + 2 * k + 1}*tq", rest, "slew")]))
        events += [(pin, away, first + 2 * k), (pin, back, first + 2 * k + 1)]
    moved = pins + [pin for pin, _ in lead]
    sources += [f"V{pin.lower()} {pin} 0 {rest * corner.vdd:g}" for pin, rest in all_levels if pin not in moved]
    output = common.output_pin(cell)["name"]
    last = first + 2 * len(levels) - 1
    points = []
    for slew in slews:
        tq = corner.speed * (150 + 2 * slew)
        c0 = idle + 0.3 * tq + wave.start(slew)
        stop = c0 + last * tq - wave.start(slew) + 0.8 * tq + 1
        # a transient that ngspice stops (timestep too small, seen on SDFHx2's SE fall at 5 ps with D
        # high and SI low) runs again at finer steps, each stop counted for the runner
        steps = ["set ab = 0", f"tran 5p {common.ps(stop)}"]
        for retry in RETRY_STEPS_PS:
            steps += ["let tend = time[length(time) - 1]", f"if tend lt {stop * 0.999e-12:.6g}",
                      "  let abv = $ab + 1", '  set ab = "$&abv"',
                      f"  tran {common.ps(retry)} {common.ps(stop)} 0 {common.ps(retry)}", "end"]
        steps += common.start_check(output, common.output_level(cell, stored, all_levels), corner.vdd)
        fields = [f"slew {slew:g}"]
        for pin, edge, k in events:
            start = c0 + k * tq - wave.start(slew)
            name = f"{pin.lower()}_{edge}"
            steps += [
                f"meas tran q_{name} integ i(V{pin.lower()}) from={common.ps(start)} "
                f"to={common.ps(start + 0.8 * tq)}",
                f"meas tran e_{name} integ i(Vdd) from={common.ps(start)} to={common.ps(start + 0.8 * tq)}",
                f"meas tran l_{name} avg i(Vdd) from={common.ps(start - 0.3 * tq)} to={common.ps(start)}",
            ]
            fields.append(f"q_{name} $&q_{name} e_{name} $&e_{name} l_{name} $&l_{name}")
        fields += [f"window {0.8 * tq:g}", "aborts $ab"]
        steps.append('echo "RESULT kind capacitance ' + " ".join(fields) + '"')
        points.append(({"slew": common.ps(slew), "tq": common.ps(tq), "c0": common.ps(c0)}, steps))
    values = common.template_values(cell, corner, netlist, default_tolerance)
    text = common.render("capacitance.sp", **values, slew=common.ps(slews[0]), tq=common.ps(100),
                         sources="\n".join(sources), loads=f"Cload {output} 0 0.72f",
                         start=state.initial_conditions(), loop=common.control(points))
    found = common.make_deck(f"{deck_name(cell, stored, pins[0], held)} {corner.name}", text, corner, netlist)
    found.pins = [pin for pin, _ in levels]
    found.when = energy_when(held) if held else ""
    return found


def probe(cell, corner, header, netlist, slew, use_cache=True, stored=0, pins=None, held=None):
    """First result of the deck: the first input's charge over swing on leaving its level, in fF."""
    levels, _ = start_levels(cell, stored, reach(cell, held)[0])
    pin, rest = next((pin, rest) for pin, rest in levels if pins is None or pin in pins)
    name = f"{pin.lower()}_{'rise' if rest == 0 else 'fall'}"

    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, [slew], stored=stored, pins=pins, held=held),
                        use_cache, expected=1)[0]
        return abs(row[f"q_{name}"]) / corner.vdd * 1e15, "fF"
    return first
