# Capacitance deck: charge over swing and supply energy of input edges that leave the output still
import itertools
from dataclasses import dataclass

from .. import spice
from . import common

IDLE_PS = 20.0
RETRY_STEPS_PS = (1.25, 0.2)


def start_levels(cell, stored=0, held=None):
    """Every input at rest, or at its level in held, and the stored value."""
    rest = dict(common.rest_levels(cell), **(held or {}))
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


def energy_when(held):
    """The label `when` of a state in which a pin's energy is measured, its pins in name order as a
    side state's."""
    return common.when_text(sorted(held.items()))


@dataclass
class EnergyState:
    """How one pin's energy is measured in one state: the deck starts at start (levels of every
    input) holding stored, moves the preamble edges (pin, level) with the output still, then the
    pin's measured edges (pin, edge)."""
    pin: str
    held: dict
    start: tuple
    stored: int
    preamble: tuple
    edges: tuple

    @property
    def when(self):
        return energy_when(self.held)


def _moves(cell, levels, stored, pin, level):
    """(stored value after pin goes to level, whether the output moves)."""
    after = common.after_edge(cell, stored, levels.items(), pin, level)
    moved = dict(levels, **{pin: level})
    return after, common.output_level(cell, after, moved.items()) != common.output_level(cell, stored, levels.items())


def reach(cell, levels, stored):
    """The shortest preamble of edges, each leaving the output still, from a state with the clock at
    rest, which the walk gives a settled state, to these levels and stored value: (start levels,
    start stored, preamble), or None where no preamble reaches it. Starts and pins are tried in a
    fixed order, so the preamble is the same on every run."""
    inputs = common.input_pins(cell)
    clock = common.clock_pin(cell)
    rest = common.rest_levels(cell)[clock]
    target = (tuple(levels[pin] for pin in inputs), stored)
    parents, queue = {}, []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        for value in (0, 1):
            state = dict(zip(inputs, values))
            if state[clock] == rest and common.holds(cell, value, state.items()):
                parents[values, value] = None
                queue.append((values, value))
    for node in queue:
        if node == target:
            break
        values, value = node
        state = dict(zip(inputs, values))
        for pin in inputs:
            after, moved = _moves(cell, state, value, pin, 1 - state[pin])
            following = (tuple(1 - v if name == pin else v for name, v in zip(inputs, values)), after)
            if not moved and following not in parents:
                parents[following] = (node, (pin, 1 - state[pin]))
                queue.append(following)
    if target not in parents:
        return None
    preamble, node = [], target
    while parents[node] is not None:
        node, edge = parents[node]
        preamble.insert(0, edge)
    return tuple(zip(inputs, node[0])), node[1], tuple(preamble)


def energy_states(cell):
    """The EnergyState of every state in which an input whose `energy_over` names the pins that
    decide its energy is measured: each state of those pins, the others at rest, and where the
    output is named, the stored value that gives its level. The pin leaves its rest level and
    returns where neither edge moves the output; where the edge from rest moves it (the arc's
    energy), the pin's other edge is measured alone, from the state with the pin away from rest.
    Where the output is not named, the stored value is the one reached by the shorter preamble, the
    lower on a tie."""
    inputs = common.input_pins(cell)
    output = common.output_pin(cell)["name"]
    found = []
    for pin in (p for p in cell["pin"] if p["direction"] == "input" and "energy_over" in p):
        name, over = pin["name"], pin["energy_over"]
        if not over or len(set(over)) != len(over) or name in over or not set(over) <= set(inputs) | {output}:
            raise common.LogicError(f"{cell['name']} {name}: energy_over {over} must name other inputs or the "
                                    "output, each once")
        for values in itertools.product((0, 1), repeat=len(over)):
            held = dict(zip(over, values))
            levels = dict(start_levels(cell, 0, {k: v for k, v in held.items() if k != output})[0])
            options = []
            for stored in (0, 1):
                if output in held and common.output_level(cell, stored, levels.items()) != held[output]:
                    continue
                energy_state = _energy_state(cell, name, held, levels, stored)
                if energy_state is not None:
                    options.append((len(energy_state.preamble), stored, energy_state))
            if not options:
                raise spice.DeckError(f"{cell['name']}: no preamble with the output still reaches a state in which "
                                      f"{name} moves when {energy_when(held)}")
            found.append(min(options, key=lambda option: option[:2])[2])
    return found


def _energy_state(cell, pin, held, levels, stored):
    """The EnergyState of pin in the state of levels and stored, or None where the cell cannot be
    brought there with the output still, or where no edge of pin can be measured with the output
    still."""
    rest = levels[pin]
    if not common.holds(cell, stored, levels.items()):
        return None
    away = "rise" if rest == 0 else "fall"
    back = "fall" if rest == 0 else "rise"
    after, moved = _moves(cell, levels, stored, pin, 1 - rest)
    if not moved:
        _, moved_back = _moves(cell, dict(levels, **{pin: 1 - rest}), after, pin, rest)
        if moved_back:
            return None
        path = reach(cell, levels, stored)
        edges = ((pin, away), (pin, back))
    else:
        # the arc takes the edge from rest; the other edge is measured from the state beyond it
        levels = dict(levels, **{pin: 1 - rest})
        if not common.holds(cell, stored, levels.items()) or _moves(cell, levels, stored, pin, rest)[1]:
            return None
        path = reach(cell, levels, stored)
        edges = ((pin, back),)
    if path is None:
        return None
    start, start_stored, preamble = path
    return EnergyState(pin, held, start, start_stored, preamble, edges)


def deck_name(cell, stored=0, energy_state=None):
    if energy_state:
        return (f"{cell['name']} {energy_state.pin} energy when {energy_state.when}"
                + (f" with {stored} stored" if stored else ""))
    return f"{cell['name']} capacitance" + (f" with {stored} stored" if stored else "")


def deck(cell, corner, header, netlist, state, slews, default_tolerance=False, idle=IDLE_PS, stored=0, pins=None,
         energy_state=None):
    """Each input of pins in turn leaves its rest level and returns, the clock last, with the others
    at rest; or, for an energy state, its preamble edges and then its measured edges, each a half
    period apart, from its start."""
    wave = common.Wave(header, corner.vdd)
    if energy_state:
        all_levels, stored = energy_state.start, energy_state.stored
        preamble = energy_state.preamble
        events = [(pin, edge, len(preamble) + k) for k, (pin, edge) in enumerate(energy_state.edges)]
    else:
        all_levels, stored = start_levels(cell, stored)
        chosen = [(pin, rest) for pin, rest in all_levels if pin in (pins or [p for p, _ in all_levels])]
        preamble, events = (), []
        for k, (pin, rest) in enumerate(chosen):
            events += [(pin, "rise" if rest == 0 else "fall", 2 * k), (pin, "fall" if rest == 0 else "rise", 2 * k + 1)]
    moves = {}
    for k, (pin, level) in enumerate(preamble):
        moves.setdefault(pin, []).append((f"c0+{k}*tq", level, "slew"))
    for pin, edge, k in events:
        moves.setdefault(pin, []).append((f"c0+{k}*tq", 1 if edge == "rise" else 0, "slew"))
    start = dict(all_levels)
    sources = [wave.source(f"V{pin.lower()}", pin, start[pin], edges) for pin, edges in moves.items()]
    sources += [f"V{pin.lower()} {pin} 0 {rest * corner.vdd:g}" for pin, rest in all_levels if pin not in moves]
    output = common.output_pin(cell)["name"]
    last = max(k for _, _, k in events)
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
            begin = c0 + k * tq - wave.start(slew)
            name = f"{pin.lower()}_{edge}"
            steps += [
                f"meas tran q_{name} integ i(V{pin.lower()}) from={common.ps(begin)} "
                f"to={common.ps(begin + 0.8 * tq)}",
                f"meas tran e_{name} integ i(Vdd) from={common.ps(begin)} to={common.ps(begin + 0.8 * tq)}",
                f"meas tran l_{name} avg i(Vdd) from={common.ps(begin - 0.3 * tq)} to={common.ps(begin)}",
            ]
            fields.append(f"q_{name} $&q_{name} e_{name} $&e_{name} l_{name} $&l_{name}")
        fields += [f"window {0.8 * tq:g}", "aborts $ab"]
        steps.append('echo "RESULT kind capacitance ' + " ".join(fields) + '"')
        points.append(({"slew": common.ps(slew), "tq": common.ps(tq), "c0": common.ps(c0)}, steps))
    values = common.template_values(cell, corner, netlist, default_tolerance)
    text = common.render("capacitance.sp", **values, slew=common.ps(slews[0]), tq=common.ps(100),
                         sources="\n".join(sources), loads=f"Cload {output} 0 0.72f",
                         start=state.initial_conditions(), loop=common.control(points))
    found = common.make_deck(f"{deck_name(cell, stored, energy_state)} {corner.name}", text, corner, netlist)
    found.pins = list(dict.fromkeys(pin for pin, _, _ in events))
    found.edges = [(pin, edge) for pin, edge, _ in events]
    found.when = energy_state.when if energy_state else ""
    return found


def probe(cell, corner, header, netlist, slew, use_cache=True, stored=0, pins=None, energy_state=None):
    """First result of the deck: the charge over swing of its first measured edge, in fF."""
    if energy_state:
        pin, edge = energy_state.edges[0]
    else:
        levels, _ = start_levels(cell, stored)
        pin, rest = next((pin, rest) for pin, rest in levels if pins is None or pin in pins)
        edge = "rise" if rest == 0 else "fall"
    name = f"{pin.lower()}_{edge}"

    def first(state):
        row = spice.run(deck(cell, corner, header, netlist, state, [slew], stored=stored, pins=pins,
                             energy_state=energy_state), use_cache, expected=1)[0]
        return abs(row[f"q_{name}"]) / corner.vdd * 1e15, "fF"
    return first
