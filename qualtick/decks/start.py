# Settled start of the timing, capacitance and energy decks
import sys
import threading
from dataclasses import dataclass

from .. import search, spice
from . import common, leakage

MAX_DOUBLINGS = 4
SETTLED_SHARE = 0.001
SETTLED_PS = 0.25
BASE_LENGTH_PS = 20000.0
# slew of every pin but the clock in a conditioning cycle
CONDITIONING_SLEW_PS = 40.0


@dataclass(frozen=True)
class State:
    """Node voltages that every transient of a deck starts from, pinned as initial conditions."""
    levels: tuple
    stored: int
    nodes: tuple
    method: str

    def initial_conditions(self):
        return "\n".join(f".ic v(x1.{node})={volts:.6g}" for node, volts in self.nodes)


class StartError(spice.DeckError):
    pass


def _render(cell, corner, netlist, sources, initial, method, steps):
    values = common.template_values(cell, corner, netlist)
    return common.render("start.sp", **values, method=method, sources="\n".join(sources),
                         initial=initial, loop="\n".join(steps))


def _sources(corner, levels):
    return [f"V{pin.lower()} {pin} 0 {level * corner.vdd:g}" for pin, level in levels]


def _read_nodes(row, nodes):
    return tuple((node, row[f"n{number}"]) for number, node in enumerate(nodes))


def _check_output(cell, corner, row, levels, stored, what):
    level = common.output_level(cell, stored, levels)
    output = common.output_pin(cell)["name"]
    if abs(row["output"] - level * corner.vdd) > search.RAIL_SHARE * corner.vdd:
        raise StartError(f"{what} holds the other stored value ({output} at {row['output']:.3g} V, "
                         f"wanted {level * corner.vdd:g} V)")


def settle_deck(cell, corner, netlist, levels, stored, initial, length_ps):
    """Transient with the inputs held, started from initial node voltages, read at its end."""
    nodes = common.cell_nodes(cell, netlist)
    output = common.output_pin(cell)["name"]
    at = common.ps(0.999 * length_ps)
    steps = [f"tran {common.ps(length_ps / 400)} {common.ps(length_ps)}",
             f"meas tran output find v({output}) at={at}"]
    fields = ["output $&output"]
    for number, node in enumerate(nodes):
        steps.append(f"meas tran n{number} find v(x1.{node}) at={at}")
        fields.append(f"n{number} $&n{number}")
    steps.append('echo "RESULT kind settle ' + " ".join(fields) + '"')
    text = _render(cell, corner, netlist, _sources(corner, levels), initial, "", steps)
    state = common.state_label(levels, stored)
    name = f"{cell['name']} settle {state} {length_ps:g}ps {corner.name}"
    return common.make_deck(name, text, corner, netlist), nodes


def condition_deck(cell, corner, header, netlist, cycle, before_state, half_ps, last_ps, clock_slew_ps, aheads,
                   step_ps=2.0):
    """Transient of a conditioning cycle from the settled state before it, read at each pin point.

    cycle is (levels before, stored before, edges, length), each edge (time in half periods after
    the first clock edge, pin, new level) and the length in half periods after that edge, the last
    of which is the phase that ends at the measured edge. Every phase lasts half_ps but the last,
    which lasts last_ps. The clock moves at clock_slew_ps and the other pins at 40 ps. aheads are the
    times before the measured edge at which the nets are read, one RESULT line each in that order.
    """
    before, _, edges, length = cycle
    clock = next(name for _, name, _ in edges)
    wave = common.Wave(header, corner.vdd)
    first = 20.0 + wave.start(max(clock_slew_ps, CONDITIONING_SLEW_PS))
    sources = []
    for pin, level in before:
        slew = clock_slew_ps if pin == clock else CONDITIONING_SLEW_PS
        moves = [(common.ps(first + at * half_ps), new, common.ps(slew)) for at, name, new in edges if name == pin]
        if moves:
            sources.append(wave.source(f"V{pin.lower()}", pin, level, moves))
        else:
            sources.append(f"V{pin.lower()} {pin} 0 {level * corner.vdd:g}")
    measured = first + (length - 1) * half_ps + last_ps
    nodes = common.cell_nodes(cell, netlist)
    output = common.output_pin(cell)["name"]
    late = max(measured - ahead for ahead in aheads)
    # a cycle that ngspice stops (timestep too small, seen on DHLx1's clock of half period 2H at tt
    # with a 2 ps step) runs again at two finer steps, each stop counted for the runner
    tstop = common.ps(late + 10.0)
    steps = ["set ab = 0", f"tran {common.ps(step_ps)} {tstop} 0 {common.ps(step_ps)}"]
    for retry in (max(step_ps / 4, 0.5), 0.2):
        steps += ["let tend = time[length(time) - 1]", f"if tend lt {(late + 10.0) * 0.999e-12:.6g}",
                  "  let abv = $ab + 1", '  set ab = "$&abv"', f"  tran {common.ps(retry)} {tstop} 0 {common.ps(retry)}",
                  "end"]
    for point, ahead in enumerate(aheads):
        at = common.ps(measured - ahead)
        steps.append(f"meas tran output find v({output}) at={at}")
        fields = [f"ahead {ahead:.10g}", "output $&output"] + (["aborts $ab"] if point == 0 else [])
        for number, node in enumerate(nodes):
            steps.append(f"meas tran n{number} find v(x1.{node}) at={at}")
            fields.append(f"n{number} $&n{number}")
        steps.append('echo "RESULT kind condition ' + " ".join(fields) + '"')
    values = common.template_values(cell, corner, netlist)
    text = common.render("start.sp", **values, method="", sources="\n".join(sources),
                         initial=before_state.initial_conditions(), loop="\n".join(steps))
    # retitle the start template here, so the settled decks' texts and cache keys stay as they were
    text = text.replace("settled start", "conditioning cycle", 1)
    moves = " ".join(f"{name}={new}@{at:g}" for at, name, new in edges)
    name = (f"{cell['name']} conditioning {common.state_label(before, cycle[1])} {moves} "
            f"half {half_ps:g}ps last {last_ps:g}ps clock {clock_slew_ps:g}ps {corner.name}")
    return common.make_deck(name, text, corner, netlist), nodes


def dc_deck(cell, corner, netlist, levels, stored, guess, method):
    """DC operating point with every net of the cell set near a settled guess."""
    nodes = common.cell_nodes(cell, netlist)
    output = common.output_pin(cell)["name"]
    nodeset = "\n".join(f".nodeset v(x1.{node})={volts:.6g}" for node, volts in guess)
    steps = ["op", f"let output = v({output})"]
    fields = ["output $&output"]
    for number, node in enumerate(nodes):
        steps.append(f"let n{number} = v(x1.{node})")
        fields.append(f"n{number} $&n{number}")
    steps.append('echo "RESULT kind dc ' + " ".join(fields) + '"')
    text = _render(cell, corner, netlist, _sources(corner, levels), nodeset, common.DC_METHODS[method], steps)
    state = common.state_label(levels, stored)
    name = f"{cell['name']} dc start {state} {method} {corner.name}"
    return common.make_deck(name, text, corner, netlist), nodes


def walk_snapshot(walk, cell, levels, stored):
    """The walk's nets in the state with these input levels and this stored value."""
    wanted = dict(levels)
    for row in walk.results:
        have, have_stored = leakage.snapshot_levels(cell, row)
        if dict(have) == wanted and have_stored == stored:
            return row
    state = " ".join(f"{pin}={level}" for pin, level in levels)
    raise StartError(f"the leakage walk of {cell['name']} never visits {state} with {stored} stored")


class Starts:
    """Settled states of one cell at one corner, each computed once and shared by its decks."""

    def __init__(self, cell, corner, header, netlist, use_cache=True, method="auto"):
        if method not in ("auto", "dc", "transient"):
            raise ValueError(f"unknown start method {method}")
        self.cell, self.corner, self.header, self.netlist = cell, corner, header, netlist
        self.use_cache, self.method = use_cache, method
        self.base_ps = BASE_LENGTH_PS * corner.speed
        self._walk = None
        self.walk_tolerance = None
        self._dc = {}
        self._conditioned = {}
        self.reasons = {}
        self._lock = threading.Lock()
        self._state_locks = {}

    def walk(self):
        with self._lock:
            if self._walk is None:
                self._walk = self._run_walk()
        return self._walk

    def _run_walk(self):
        # run a walk that used up its time points again at the timing decks' current tolerance
        deck, nodes = leakage.walk(self.cell, self.corner, self.header, self.netlist)
        try:
            spice.run(deck, self.use_cache)
            self.walk_tolerance = "default"
        except spice.DeckError as error:
            if f"code {search.WALK_LIMIT}," not in str(error):
                raise
            print(f"  {self.cell['name']} leakage walk {self.corner.name}: {leakage.WALK_POINTS} time points "
                  "before its end, run again at abstol=1e-11", file=sys.stderr)
            deck, nodes = leakage.walk(self.cell, self.corner, self.header, self.netlist, default_tolerance=False)
            spice.run(deck, self.use_cache)
            self.walk_tolerance = "abstol=1e-11"
        return deck, nodes

    def settled(self, levels, stored, length_ps):
        """Nets at the end of a settling transient of the given length."""
        walk, walk_nodes = self.walk()
        snapshot = walk_snapshot(walk, self.cell, levels, stored)
        initial = "\n".join(f".ic v(x1.{node})={snapshot[f'n{k}']:.6g}" for k, node in enumerate(walk_nodes))
        deck, nodes = settle_deck(self.cell, self.corner, self.netlist, levels, stored, initial, length_ps)
        row = spice.run(deck, self.use_cache, expected=1)[0]
        _check_output(self.cell, self.corner, row, levels, stored, f"settling transient of {length_ps:g} ps")
        return State(levels, stored, _read_nodes(row, nodes), f"transient {length_ps:g} ps")

    def dc(self, levels, stored):
        """DC operating point near the settled nets, or None where no method holds the stored value."""
        key = (levels, stored)
        with self._lock:
            lock = self._state_locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self._dc:
                guess = self.settled(levels, stored, self.base_ps)
                self._dc[key] = None
                reasons = []
                for method in common.DC_METHODS:
                    deck, nodes = dc_deck(self.cell, self.corner, self.netlist, levels, stored, guess.nodes, method)
                    try:
                        row = spice.run(deck, self.use_cache, expected=1)[0]
                        _check_output(self.cell, self.corner, row, levels, stored, f"DC point ({method})")
                    except spice.DeckError as error:
                        reasons.append(f"{method}: {str(error).splitlines()[0][:160]}")
                        continue
                    self._dc[key] = State(levels, stored, _read_nodes(row, nodes), f"dc {method}")
                    break
                self.reasons[key] = reasons
            return self._dc[key]

    def state(self, levels, stored, probe=None, name="deck"):
        """The settled state of one deck: a DC point, else a settling transient lengthened until the
        deck's first result holds within 0.1 % or 0.25 ps between two lengths."""
        levels = tuple(levels)
        if self.method != "transient":
            found = self.dc(levels, stored)
            if found is not None:
                return found
            if self.method == "dc":
                raise StartError(f"{name}: no DC point holds the stored value ({'; '.join(self.reasons[levels, stored])})")
        if probe is None:
            raise StartError(f"{name}: no DC point, and no first result to settle a transient by")
        history = []
        length = self.base_ps
        for _ in range(MAX_DOUBLINGS + 1):
            state = self.settled(levels, stored, length)
            value, unit = probe(state)
            history.append((length, value))
            if len(history) > 1:
                last = history[-2][1]
                allowed = max(SETTLED_SHARE * abs(value), SETTLED_PS if unit == "ps" else 0.0)
                if abs(value - last) < allowed:
                    print(f"  {name}: settled after {length:g} ps ({last:.6g} then {value:.6g} {unit})",
                          file=sys.stderr, flush=True)
                    return state
            length *= 2
        moves = ", ".join(f"{value:.6g} {unit} at {length:g} ps" for length, value in history)
        raise StartError(f"{name}: start did not settle after {MAX_DOUBLINGS} doublings ({moves})")

    def conditioned_count(self):
        """Conditioning cycles run so far, one per table, side state, start and clock slew."""
        return len(self._conditioned)

    def conditioned(self, levels, stored, cycle, half_ps, last_ps, clock_slew_ps, aheads, name="deck", step_ps=2.0):
        """The states of one conditioning cycle, run once from the settled state before it, at each
        time ahead of the measured edge in aheads, as a dict by that time. The settled state before
        the cycle must be a DC point."""
        levels = tuple(levels)
        aheads = tuple(sorted(set(round(a, 6) for a in aheads)))
        key = (levels, stored, cycle, half_ps, last_ps, clock_slew_ps, aheads, step_ps)
        with self._lock:
            lock = self._state_locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self._conditioned:
                before_state = self.state(cycle[0], cycle[1], None, f"{name} before conditioning")
                deck, nodes = condition_deck(self.cell, self.corner, self.header, self.netlist, cycle,
                                             before_state, half_ps, last_ps, clock_slew_ps, aheads, step_ps)
                rows = spice.run(deck, self.use_cache, expected=len(aheads))
                found = {}
                for ahead, row in zip(aheads, rows):
                    if abs(row["ahead"] - ahead) > 1e-3:
                        raise StartError(f"{deck.name}: pin point {row['ahead']:g} ps where {ahead:g} ps was due")
                    _check_output(self.cell, self.corner, row, levels, stored,
                                  f"{name}: conditioning cycle {ahead:g} ps before the measured edge")
                    found[ahead] = State(levels, stored, _read_nodes(row, nodes),
                                         f"cycle {half_ps:g}/{last_ps:g} ps from {before_state.method}")
                self._conditioned[key] = found
            return self._conditioned[key]
