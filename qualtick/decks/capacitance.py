# Capacitance deck: charge over swing and supply energy of input edges that leave the output still
from .. import spice
from . import common

IDLE_PS = 20.0


def start_levels(cell, stored=0):
    """Every input at rest, and the stored value."""
    rest = common.rest_levels(cell)
    return tuple((pin, rest[pin]) for pin in common.input_pins(cell)), stored


def _still(cell, stored, pin):
    """Whether the output stays put while pin leaves rest and returns, the others at rest."""
    levels = dict(start_levels(cell, stored)[0])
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


def deck_name(cell, stored=0):
    return f"{cell['name']} capacitance" + (f" with {stored} stored" if stored else "")


def deck(cell, corner, header, netlist, state, slews, default_tolerance=False, idle=IDLE_PS, stored=0, pins=None):
    """Each input of pins in turn leaves its rest level and returns, the clock last, with the others at rest."""
    wave = common.Wave(header, corner.vdd)
    all_levels, stored = start_levels(cell, stored)
    pins = pins or [pin for pin, _ in all_levels]
    levels = [(pin, rest) for pin, rest in all_levels if pin in pins]
    sources, events = [], []
    for k, (pin, rest) in enumerate(levels):
        away, back = ("rise", "fall") if rest == 0 else ("fall", "rise")
        sources.append(wave.source(f"V{pin.lower()}", pin, rest,
                                   [(f"c0+{2 * k}*tq", 1 - rest, "slew"), (f"c0+{2 * k + 1}*tq", rest, "slew")]))
        events += [(pin, away, 2 * k), (pin, back, 2 * k + 1)]
    sources += [f"V{pin.lower()} {pin} 0 {rest * corner.vdd:g}" for pin, rest in all_levels if pin not in pins]
    output = common.output_pin(cell)["name"]
    last = 2 * len(levels) - 1
    points = []
    for slew in slews:
        tq = corner.speed * (150 + 2 * slew)
        c0 = idle + 0.3 * tq + wave.start(slew)
        steps = [f"tran 5p {common.ps(c0 + last * tq - wave.start(slew) + 0.8 * tq + 1)}"]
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
        fields.append(f"window {0.8 * tq:g}")
        steps.append('echo "RESULT kind capacitance ' + " ".join(fields) + '"')
        points.append(({"slew": common.ps(slew), "tq": common.ps(tq), "c0": common.ps(c0)}, steps))
    values = common.template_values(cell, corner, netlist, default_tolerance)
    text = common.render("capacitance.sp", **values, slew=common.ps(slews[0]), tq=common.ps(100),
                         sources="\n".join(sources), loads=f"Cload {output} 0 0.72f",
                         start=state.initial_conditions(), loop=common.control(points))
    found = common.make_deck(f"{deck_name(cell, stored)} {corner.name}", text, corner, netlist)
    found.pins = [pin for pin, _ in levels]
    return found


def probe(cell, corner, header, netlist, slew, use_cache=True, stored=0, pins=None):
    """First result of the deck: the first input's charge over swing on leaving rest, in fF."""
    levels, _ = start_levels(cell, stored)
    pin, rest = next((pin, rest) for pin, rest in levels if pins is None or pin in pins)
    name = f"{pin.lower()}_{'rise' if rest == 0 else 'fall'}"

    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, [slew], stored=stored, pins=pins), use_cache,
                        expected=1)[0]
        return abs(row[f"q_{name}"]) / corner.vdd * 1e15, "fF"
    return first
