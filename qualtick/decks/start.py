# Settled start of the timing, capacitance and energy decks
import sys
import threading
from dataclasses import dataclass

from .. import search, spice
from . import common, leakage

# guess of the DC start, a short settling transient per unit of corner speed
BASE_LENGTH_PS = 20000.0
# long idle: 10 ms, read at 100 ns and every factor of ten after it
IDLE_PS = 1e10
IDLE_TIMES_PS = (1e5, 1e6, 1e7, 1e8, 1e9, 1e10)
# settle rule: the deck's first entry from the 1 ms and the 10 ms states, searched to 0.02 ps
SETTLE_EARLY_PS = 1e9
SETTLE_BOUND_PS = 0.25
SETTLE_SHARE = 0.001
SHUNT = ".options rshunt=1e9"
# time points a long idle may take; DFFHQNx1's slowest state took 818 at 0.50 V, -40 C, and one
# state of ICGx2 there ran for 40 minutes of one core without ending
IDLE_POINTS = 20000
# slew of every pin but the clock in a conditioning cycle
CONDITIONING_SLEW_PS = 40.0


def time_text(time_ps):
    """A state's time as ngspice users write it, such as 100 ns or 10 ms."""
    for unit, size in (("ms", 1e9), ("us", 1e6), ("ns", 1e3)):
        if time_ps >= size:
            return f"{time_ps / size:g} {unit}"
    return f"{time_ps:g} ps"


@dataclass(frozen=True)
class State:
    """Node voltages that every transient of a deck starts from, pinned as initial conditions."""
    levels: tuple
    stored: int
    nodes: tuple
    method: str
    time_ps: float = None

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


def idle_deck(cell, corner, netlist, levels, stored, initial, length_ps=IDLE_PS, times=IDLE_TIMES_PS):
    """Long idle with the inputs held, started from initial node voltages at abstol=1e-11 with its
    step free to grow to a fiftieth of the run, read at each of times, with the supply current
    averaged over the last half of the run on the last line."""
    nodes = common.cell_nodes(cell, netlist)
    output = common.output_pin(cell)["name"]
    steps = [f"stop after {IDLE_POINTS}",
             f"tran {common.ps(length_ps / 1e5)} {common.ps(length_ps)} 0 {common.ps(length_ps / 50)}",
             "let idle_end = time[length(time) - 1]",
             f"if idle_end lt {length_ps * 0.999e-12:.6g}",
             f'  echo "RESULT kind idle end $&idle_end code {search.WALK_LIMIT} status fail"',
             "end",
             f"meas tran current avg i(Vdd) from={common.ps(length_ps / 2)} to={common.ps(length_ps)}"]
    for at in times:
        steps.append(f"meas tran output find v({output}) at={common.ps(at)}")
        fields = [f"at {at:.10g}", "output $&output"] + (["current $&current"] if at == times[-1] else [])
        for number, node in enumerate(nodes):
            steps.append(f"meas tran n{number} find v(x1.{node}) at={common.ps(at)}")
            fields.append(f"n{number} $&n{number}")
        steps.append('echo "RESULT kind idle ' + " ".join(fields) + '"')
    text = _render(cell, corner, netlist, _sources(corner, levels), initial, "", steps)
    # retitle the start template here, so the settled decks' texts and cache keys stay as they were
    text = text.replace("settled start", "long idle", 1)
    state = common.state_label(levels, stored)
    name = f"{cell['name']} idle {state} {time_text(length_ps)} {corner.name}"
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


def dc_deck(cell, corner, netlist, levels, stored, guess, method, options=None):
    """DC operating point with every net of the cell set near a settled guess; options, where given,
    stand in place of the method's own (the shunt of the continuation)."""
    nodes = common.cell_nodes(cell, netlist)
    output = common.output_pin(cell)["name"]
    nodeset = "\n".join(f".nodeset v(x1.{node})={volts:.6g}" for node, volts in guess)
    steps = ["op", f"let output = v({output})"]
    fields = ["output $&output"]
    for number, node in enumerate(nodes):
        steps.append(f"let n{number} = v(x1.{node})")
        fields.append(f"n{number} $&n{number}")
    steps.append('echo "RESULT kind dc ' + " ".join(fields) + '"')
    text = _render(cell, corner, netlist, _sources(corner, levels), nodeset,
                   common.DC_METHODS[method] if options is None else options, steps)
    state = common.state_label(levels, stored)
    name = f"{cell['name']} dc start {state} {method if options is None else options} {corner.name}"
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
    """Settled states of one cell at one corner, each computed once and shared by its decks.

    Each state is tried in order, and the first that converges with the output at the stored value
    is used: a DC point (Newton, gmin stepping), the continuation of a DC point with a
    shunt on every node, then the long idle. A failure is kept as a failure for the rest of the run,
    so no state runs its DC attempts twice."""

    def __init__(self, cell, corner, header, netlist, use_cache=True, method="auto"):
        if method not in ("auto", "dc", "transient"):
            raise ValueError(f"unknown start method {method}")
        self.cell, self.corner, self.header, self.netlist = cell, corner, header, netlist
        self.use_cache, self.method = use_cache, method
        self.base_ps = BASE_LENGTH_PS * corner.speed
        self._walk = None
        self.walk_tolerance = None
        self._dc = {}
        self._idle = {}
        self._settle = {}
        self._cycles = {}
        self.reasons = {}
        self.continuation_runs = 0
        self._lock = threading.Lock()
        self._state_locks = {}

    def _key_lock(self, key):
        with self._lock:
            return self._state_locks.setdefault(key, threading.Lock())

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

    def _walk_initial(self, levels, stored):
        walk, walk_nodes = self.walk()
        snapshot = walk_snapshot(walk, self.cell, levels, stored)
        return "\n".join(f".ic v(x1.{node})={snapshot[f'n{k}']:.6g}" for k, node in enumerate(walk_nodes))

    def settled(self, levels, stored, length_ps):
        """Nets at the end of a settling transient of the given length from the walk's nets."""
        initial = self._walk_initial(levels, stored)
        deck, nodes = settle_deck(self.cell, self.corner, self.netlist, levels, stored, initial, length_ps)
        row = spice.run(deck, self.use_cache, expected=1)[0]
        _check_output(self.cell, self.corner, row, levels, stored, f"settling transient of {length_ps:g} ps")
        return State(levels, stored, _read_nodes(row, nodes), f"transient {length_ps:g} ps", length_ps)

    def idle(self, levels, stored):
        """The long idle of a state, run once: its states by time, and its supply current in A over
        the last half of the run."""
        # one run per state, whatever order a deck gives its pins in
        levels = tuple(sorted(levels))
        key = (levels, stored)
        with self._key_lock(("idle",) + key):
            if key not in self._idle:
                initial = self._walk_initial(levels, stored)
                deck, nodes = idle_deck(self.cell, self.corner, self.netlist, levels, stored, initial)
                try:
                    rows = spice.run(deck, self.use_cache, expected=len(IDLE_TIMES_PS))
                except spice.DeckError as error:
                    # keep the failure, so that no other deck of the run repeats a long idle that failed
                    self._idle[key] = error
                    raise
                found = {}
                for at, row in zip(IDLE_TIMES_PS, rows):
                    if abs(row["at"] - at) > 1e-6 * at:
                        raise StartError(f"{deck.name}: state at {row['at']:g} ps where {at:g} ps was due")
                    _check_output(self.cell, self.corner, row, levels, stored, f"long idle at {time_text(at)}")
                    found[at] = State(levels, stored, _read_nodes(row, nodes), f"transient {time_text(at)}", at)
                self._idle[key] = found, rows[-1]["current"]
            if isinstance(self._idle[key], spice.DeckError):
                raise StartError(f"{self.cell['name']} long idle {common.state_label(levels, stored)} failed before "
                                 f"in this run: {str(self._idle[key]).splitlines()[0][:200]}")
            return self._idle[key]

    def dc(self, levels, stored):
        """DC operating point near the settled nets, else the shunt continuation, or None where
        neither holds the stored value; a failure is kept for the rest of the run."""
        levels = tuple(levels)
        key = (levels, stored)
        with self._key_lock(key):
            if key not in self._dc:
                guess = self.settled(levels, stored, self.base_ps)
                self._dc[key] = None
                reasons = []
                for method in common.DC_METHODS:
                    found = self._dc_point(levels, stored, guess.nodes, method, None, reasons)
                    if found is not None:
                        self._dc[key] = State(levels, stored, found, f"dc {method}")
                        break
                else:
                    found = self._continuation(levels, stored, guess.nodes, reasons)
                    if found is not None:
                        self._dc[key] = State(levels, stored, found, "continuation")
                self.reasons[key] = reasons
            return self._dc[key]

    def _dc_point(self, levels, stored, guess, method, options, reasons):
        deck, nodes = dc_deck(self.cell, self.corner, self.netlist, levels, stored, guess, method, options)
        what = f"DC point ({method if options is None else options})"
        try:
            row = spice.run(deck, self.use_cache, expected=1)[0]
            _check_output(self.cell, self.corner, row, levels, stored, what)
        except spice.DeckError as error:
            reasons.append(f"{what}: {str(error).splitlines()[0][:160]}")
            return None
        return _read_nodes(row, nodes)

    def _continuation(self, levels, stored, guess, reasons):
        """The DC point with a shunt on every node, whose nets are the node set of a DC point
        without it."""
        self.continuation_runs += 1
        shunted = self._dc_point(levels, stored, guess, "newton", SHUNT, reasons)
        if shunted is None:
            return None
        return self._dc_point(levels, stored, shunted, "newton", None, reasons)

    def state(self, levels, stored, probe=None, name="deck"):
        """The settled state of one deck: a DC point or its continuation, else the long idle at
        10 ms, accepted when the deck's first entry from the 1 ms and the 10 ms states differs by
        less than 0.25 ps (0.1 % for a figure not in ps)."""
        levels = tuple(levels)
        if self.method != "transient":
            found = self.dc(levels, stored)
            if found is not None:
                return found
            if self.method == "dc":
                raise StartError(f"{name}: no DC point holds the stored value ({'; '.join(self.reasons[levels, stored])})")
        if probe is None:
            raise StartError(f"{name}: no DC point, and no first result to settle a transient by")
        states, _ = self.idle(levels, stored)
        early, late = states[SETTLE_EARLY_PS], states[IDLE_PS]
        key = (levels, stored, getattr(probe, "key", name))
        with self._key_lock(("settle",) + key):
            if key not in self._settle:
                first, unit = probe(early)
                second, _ = probe(late)
                allowed = SETTLE_BOUND_PS if unit == "ps" else SETTLE_SHARE * abs(second)
                self._settle[key] = (name, common.state_label(levels, stored), first, second, unit,
                                     abs(second - first) < allowed)
        _, _, first, second, unit, settled = self._settle[key]
        if not settled:
            raise StartError(f"{name}: start did not settle by {time_text(IDLE_PS)} ({first:.6g} {unit} from the "
                             f"{time_text(SETTLE_EARLY_PS)} state, {second:.6g} {unit} from the "
                             f"{time_text(IDLE_PS)} state)")
        print(f"  {name}: settled by {time_text(IDLE_PS)} ({first:.6g} then {second:.6g} {unit})",
              file=sys.stderr, flush=True)
        return late

    def records(self):
        """The method of every state used so far by its label, with its time for a transient, and
        the settle checks as (deck, state, figure from 1 ms, figure from 10 ms, unit)."""
        found = {}
        for (levels, stored), state in self._dc.items():
            if state is not None:
                found[common.state_label(levels, stored)] = state.method
        for (name, label, first, second, unit, settled) in self._settle.values():
            if settled:
                found.setdefault(label, f"transient {time_text(IDLE_PS)}")
        checks = [dict(deck=name, state=label, early=round(first, 4), late=round(second, 4), unit=unit,
                       settled=settled) for name, label, first, second, unit, settled in self._settle.values()]
        return dict(sorted(found.items())), sorted(checks, key=lambda check: check["deck"])

    def conditioned_count(self):
        """Conditioning cycles run so far, one per table, side state, start and clock slew."""
        return len(self._cycles)

    def conditioned(self, levels, stored, cycle, half_ps, last_ps, clock_slew_ps, aheads, name="deck", step_ps=2.0,
                    probe=None):
        """The states of one conditioning cycle, run once from the settled state before it, at each
        time ahead of the measured edge in aheads, as a dict by that time. probe settles a long idle
        before the cycle where that state has no DC point."""
        before_state = self.state(cycle[0], cycle[1], probe, f"{name} before conditioning")
        return self.cycle(levels, stored, cycle, before_state, half_ps, last_ps, clock_slew_ps, aheads, name,
                          step_ps)

    def cycle(self, levels, stored, cycle, before_state, half_ps, last_ps, clock_slew_ps, aheads, name="deck",
              step_ps=2.0):
        """One conditioning cycle from a given state before it."""
        levels = tuple(levels)
        aheads = tuple(sorted(set(round(a, 6) for a in aheads)))
        key = (levels, stored, cycle, before_state.method, half_ps, last_ps, clock_slew_ps, aheads, step_ps)
        with self._key_lock(("cycle",) + key):
            if key not in self._cycles:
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
                self._cycles[key] = found
            return self._cycles[key]
