# The project's own replay at the cold corner (architecture, Cold operating point)
"""No signoff key passed at the cold corner (reports/keytrial.md), so its library is not handed to
signoff and this replay stands in. It reaches each long-idle state by its own route: a fresh
power-up walk at the walk's small step with no .ic from the decks, then two separate 10 ms idles from
the walk's end. The first starts every net where the walk left it; the nets that still moved by
more than 5 mV between its 1 ms and 10 ms states are the slow nets, and the second idle starts each
of them at the rail opposite the one that the first idle left it nearer. Every cold point of the
fixed sample is measured from both 10 ms states, without the cache; both values must agree with each
other and with the stored label within the replay bound (1 % or 0.5 ps). At one index point off the
written grid per delay and transition table, the value from the first idle's state must lie within
5 % or 2 ps of the library's bilinear lookup of the stored labels."""
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dataset, kit, replay, spice, table
from . import leakage as leakage_labels
from .decks import clock_to_output, common, leakage, start

SLOW_VOLTS = 0.005
# a leakage point: both idles' continuations within the class bound of leakage, 5 %
LEAKAGE_SHARE = 0.05
POINT_KEYS = ("cell", "corner", "group", "pin", "related_pin", "timing_type", "table", "index_1", "index_2")
RUNS = ("walk", "other rail")
# the off-grid point: the middle of the third interval of each index
OFF_GRID_INTERVAL = 2


def is_cold(corner):
    """A corner whose library no signoff key serves, replayed by this route: below 0 C."""
    return corner.temp < 0


def slow_nets(early, late, volts=SLOW_VOLTS):
    """Nets that moved by more than volts between two states of one idle."""
    before = dict(early.nodes)
    return tuple(node for node, value in late.nodes if abs(value - before[node]) > volts)


def opposite_initial(walk_initial, late, slow, vdd):
    """The walk's .ic lines with every slow net at the rail opposite the one that late holds it
    nearer; a slow net that the walk does not pin gets a line of its own."""
    ends = dict(late.nodes)
    missing = set(slow) - set(ends)
    if missing:
        raise start.StartError(f"slow nets {sorted(missing)} are not nets of the idle's state")

    def other(node):
        return f".ic v(x1.{node})={0.0 if ends[node] > vdd / 2 else vdd:.6g}"
    lines, pinned = [], set()
    for line in walk_initial.splitlines():
        node = line.split("v(x1.", 1)[1].split(")", 1)[0]
        pinned.add(node)
        lines.append(other(node) if node in slow else line)
    lines += [other(node) for node in slow if node not in pinned]
    return "\n".join(lines)


class Idles:
    """The two 10 ms idles of every state of one cell, each run once, without the cache."""

    def __init__(self, cell, corner, header, netlist):
        self.walker = start.Starts(cell, corner, header, netlist, use_cache=False, method="transient")
        self.cell, self.corner, self.netlist = cell, corner, netlist
        self._found = {}
        self._lock = threading.Lock()
        self._locks = {}

    def pair(self, levels, stored):
        """The first idle's and the second idle's 10 ms states, and the slow nets."""
        levels = tuple(sorted(levels))
        key = (levels, stored)
        with self._lock:
            lock = self._locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self._found:
                self._found[key] = self._run(levels, stored)
            return self._found[key]

    def _run(self, levels, stored):
        states, first_current = self.walker.idle(levels, stored)
        first = states[start.IDLE_PS]
        slow = slow_nets(states[start.SETTLE_EARLY_PS], first)
        initial = opposite_initial(self.walker._walk_initial(levels, stored), first, slow, self.corner.vdd)
        deck, nodes = start.idle_deck(self.cell, self.corner, self.netlist, levels, stored, initial,
                                      start.IDLE_PS, (start.IDLE_PS,))
        deck = spice.Deck(name=deck.name + " slow nets at the other rail", text=deck.text, netlist=deck.netlist,
                          process=deck.process)
        row = spice.run(deck, use_cache=False, expected=1)[0]
        start._check_output(self.cell, self.corner, row, levels, stored, "long idle with the slow nets at the other "
                            "rail")
        second = start.State(levels, stored, start._read_nodes(row, nodes), "transient 10 ms, slow nets at the "
                             "other rail", start.IDLE_PS)
        first = start.State(levels, stored, first.nodes, "transient 10 ms from the walk", start.IDLE_PS)
        return first, second, slow, (first_current, row["current"])


class IdleStarts(start.Starts):
    """Starts whose every state is one of the two idles' 10 ms states, never a DC point."""

    def __init__(self, idles, run, header):
        super().__init__(idles.cell, idles.corner, header, idles.netlist, use_cache=False, method="transient")
        self.idles, self.run = idles, run

    def walk(self):
        return self.idles.walker.walk()

    def state(self, levels, stored, probe=None, name="deck"):
        return self.idles.pair(levels, stored)[self.run]


def leakage_agrees(stored, fresh):
    return abs(fresh - stored) <= LEAKAGE_SHARE * abs(stored)


def judge(stored, fresh, agrees=replay.agrees, kind="value"):
    """Verdict of one point: both fresh values agree with the stored label (a start stored as a
    bound: come out at most the bound plus the replay tolerance) and with each other."""
    if len(fresh) != len(RUNS) or any(value is None for value in fresh):
        return False, "a run gave no value"
    if kind == "bound":
        misses = [f"{run} {value:.5g} past the bound" for run, value in zip(RUNS, fresh)
                  if not replay.within_bound(stored, value)]
    else:
        misses = [f"{run} {value:.5g}" for run, value in zip(RUNS, fresh) if not agrees(stored, value)]
    if not agrees(fresh[0], fresh[1]):
        misses.append(f"the two idles differ by {abs(fresh[0] - fresh[1]):.3g}")
    return not misses, "; ".join(misses)


def leakage_state(cell, when):
    """Input levels (sorted by pin) and stored value of the leakage state whose `when` is given."""
    labels = {text: label for label, text in leakage_labels.state_whens(cell["name"]).items()}
    if when not in labels:
        raise dataset.DatasetError(f"{cell['name']} has no leakage state when {when}")
    levels, stored = leakage_labels.walk_state(cell, labels[when])
    return tuple(sorted(levels)), stored


def simulate_leakage(point, idles, run, method):
    """Leakage in pW of a state from one idle's 10 ms nets, by the state's labelled method."""
    cell, corner = idles.cell, idles.corner
    levels, stored = leakage_state(cell, point["when"])
    found = idles.pair(levels, stored)
    state, current = found[run], found[3][run]
    if method == "dc":
        deck = leakage.dc_from(cell, corner, idles.netlist, state)
    elif method == "continuation":
        deck = leakage.continuation(cell, corner, idles.netlist, state, current)
    else:
        raise dataset.DatasetError(f"{cell['name']} leakage when {point['when']}: no method '{method}'")
    row = spice.run(deck, use_cache=False, expected=1)[0]
    level = common.output_level(cell, stored, levels)
    if abs(row["output"] - level * corner.vdd) > 0.1 * corner.vdd:
        raise spice.DeckError(f"{deck.name}: the output left the stored value ({row['output']:.3g} V)")
    if method == "dc":
        return row["current"] * corner.vdd * 1e12
    try:
        return leakage.continuation_current(row, deck.name) * corner.vdd * 1e12
    except ValueError as error:
        raise spice.DeckError(str(error))


def off_grid(index):
    """The middle of the index's third interval."""
    return round((index[OFF_GRID_INTERVAL] + index[OFF_GRID_INTERVAL + 1]) / 2, 6)


def lookup_verdict(library_ps, fresh_ps):
    return abs(fresh_ps - library_ps) <= max(table.RELATIVE_BOUND * abs(library_ps), table.TIME_BOUND_PS)


def timing_tables(rows):
    """(pin, related pin, timing type, when) of every delay arc in a label file, in row order."""
    found = []
    for row in rows:
        if row[0] == "timing" and row[4] in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc = (row[1], row[2], row[3], row[5])
            if arc not in found:
                found.append(arc)
    return found


def measure(points, header, corners, path_of=lambda point: Path("data/direct") / point["corner"] /
            f"{point['cell']}.csv"):
    """Replay the cold points from both idles and check one off-grid point per delay and transition
    table of each cell; the count of misses."""
    idles, starts = {}, {}
    for point in points:
        key = (point["cell"], point["corner"])
        if key not in idles:
            cell = common.load_cell(point["cell"])
            idles[key] = Idles(cell, corners[point["corner"]], header, kit.write_netlist(point["cell"]))
            starts[key] = [IdleStarts(idles[key], run, header) for run in range(len(RUNS))]

    jobs = []
    for number, point in enumerate(points, 1):
        missing = [key for key in POINT_KEYS if key not in point]
        if missing:
            raise dataset.DatasetError(f"cold point {number} has no {', '.join(missing)}")
        rows, _ = dataset.read(path_of(point), common.indices(common.load_cell(point["cell"]), header), point["cell"],
                               point["corner"])
        if point["group"] == "leakage":
            found = [row for row in rows if row[0] == "leakage" and row[5] == point.get("when")]
            if len(found) != 1:
                raise dataset.DatasetError(f"cold point {number}: {len(found)} leakage rows when {point.get('when')}")
            jobs.append((number, point, found[0][9], found[0][8], "value"))
        else:
            # at a constraint entry the start that holds the written value, and every start stored as a bound
            jobs += replay.point_jobs(number, point, rows, "cold point")

    # one off-grid point per delay arc of each cell at a cold corner: its four tables in one deck
    grid_jobs = []
    for cell_name, corner_name in sorted(idles):
        cell = common.load_cell(cell_name)
        index = common.indices(cell, header)
        rows, _ = dataset.read(Path("data/direct") / corner_name / f"{cell_name}.csv", index, cell_name, corner_name)
        slew, load = off_grid(index["delay"]), off_grid(index["load"])
        for pin, related, timing_type, when in timing_tables(rows):
            grid_jobs.append((cell_name, corner_name, pin, related, timing_type, when, slew, load, rows))

    # a thread for every measurement, since most wait on an idle; ngspice's own slots limit the runs
    with ThreadPoolExecutor(max_workers=len(RUNS) * len(jobs) + len(grid_jobs)) as pool:
        def one(point, how, run):
            key = (point["cell"], point["corner"])
            if point["group"] == "leakage":
                return simulate_leakage(point, idles[key], run, how)
            return replay.simulate(point, header, corners, starts[key][run], how)
        futures = [[pool.submit(one, point, how, run) for run in range(len(RUNS))] for _, point, how, _, _ in jobs]
        grid_futures = [pool.submit(off_grid_delays, job, header, corners, starts[job[0], job[1]][0])
                        for job in grid_jobs]
        misses = 0
        for (number, point, how, stored, kind), pair in zip(jobs, futures):
            fresh = []
            for future in pair:
                try:
                    fresh.append(future.result())
                except spice.DeckError as error:
                    print(f"cold replay {number}: {str(error).splitlines()[0][:300]}", flush=True)
                    fresh.append(None)
            leak = point["group"] == "leakage"
            ok, why = judge(stored, fresh, leakage_agrees if leak else replay.agrees, kind)
            misses += not ok
            shown = ", ".join("none" if value is None else f"{value:.5g}" for value in fresh)
            unit = "pW" if leak else "ps"
            where = (f"leakage when {point['when']} ({how})" if leak else
                     f"{point['pin']} {point['timing_type']} {point['table']}{' ' + how if how else ''} "
                     f"{point['index_1']:g}/{point['index_2']:g}")
            what = f"bound <= {stored:.5g}" if kind == "bound" else f"stored {stored:.5g}"
            verdict = ("within its bound" if kind == "bound" else "agrees") if ok else "MISS: " + why
            print(f"cold replay {number} {point['cell']} {point['corner']} {where}: {what} {unit}, fresh "
                  f"{shown} {unit} from the two idles, {verdict}", flush=True)
        for job, future in zip(grid_jobs, grid_futures):
            cell_name, corner_name, pin, related, timing_type, when, slew, load, rows = job
            try:
                fresh = future.result()
            except spice.DeckError as error:
                print(f"cold off-grid {cell_name} {related}->{pin}: {str(error).splitlines()[0][:300]}", flush=True)
                misses += 4
                continue
            for name, value in fresh.items():
                first, second, values = dataset.table(rows, "timing", pin, related, timing_type, name, when)
                library = table.bilinear(first, second, values, slew, load)
                ok = lookup_verdict(library, value)
                misses += not ok
                print(f"cold off-grid {cell_name} {corner_name} {related}->{pin} {timing_type}"
                      f"{' when ' + when if when else ''} {name} {slew:g}/{load:g}: library {library:.5g} ps, fresh "
                      f"{value:.5g} ps, {'within 5 % or 2 ps' if ok else 'MISS'}", flush=True)
    slow = {key: {common.state_label(levels, stored): len(found[2]) for (levels, stored), found in
                  idle._found.items()} for key, idle in idles.items()}
    print(f"cold replay: slow nets per state {slow}")
    print(f"cold replay: {len(jobs)} measurements at {len(points)} points, each from two idles, and {len(grid_jobs)} "
          f"off-grid arcs, {misses} misses")
    return misses


def off_grid_delays(job, header, corners, starts):
    """Delay and transition of both output edges of one arc at an off-grid point, in ps."""
    cell_name, corner_name, pin, related, timing_type, when, slew, load, _ = job
    cell = common.load_cell(cell_name)
    corner = corners[corner_name]
    arc = replay.arc_of(cell["delay"], {"cell": cell_name, "pin": pin, "related_pin": related,
                                        "timing_type": timing_type}, ("pin", "related_pin", "timing_type"))
    side = replay.side_of(arc, when)
    levels, stored = clock_to_output.start_levels(cell, arc, side)
    state = starts.state(levels, stored)
    deck = clock_to_output.deck(cell, corner, header, starts.netlist, state, [slew], [load], arc=arc, side=side)
    row = spice.run(deck, use_cache=False, expected=1)[0]
    names = {"cell_rise": "d_rise", "cell_fall": "d_fall", "rise_transition": "t_rise", "fall_transition": "t_fall"}
    return {name: row[key] * 1e12 for name, key in names.items() if key in row}


KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition"}


def kind_of(row):
    """Table kind of a label row: delay, transition, setup, hold or another constraint type."""
    if row[0] == "timing":
        return KINDS.get(row[4])
    if row[0] == "constraint":
        return row[3].split("_")[0]
    return None


def pick(rows, cell_name, corner_name, leakage_first=False):
    """The cold sample of one cell: per timing and constraint table kind, the first entry in index
    order of the kind's first table in the file; with leakage_first, the file's first leakage state
    (the second simulation of cold leakage, taken on the first cell); then the first entry, in the
    file's order, that the settled start holds."""
    points, tables = [], {}
    for row in rows:
        kind = kind_of(row)
        if kind and kind not in tables:
            tables[kind] = row[:6]
    entries = dataset.constraint_entries(rows)
    for kind, key in tables.items():
        on_table = [row for row in rows if row[:6] == key]
        if key[0] == "constraint":
            on_table = [row for row in on_table if row[:8] in entries]
        first = min(on_table, key=lambda row: (row[6], row[7]))
        points.append(first[:8])
    if leakage_first:
        leaks = [row for row in rows if row[0] == "leakage"]
        if leaks:
            points.append(leaks[0][:8])
    settled = [entry for entry, values in entries.items() if "settled" in values and
               dataset.holder(values) == "settled"]
    if settled and settled[0] not in points:
        points.append(settled[0])
    return [dict(cell=cell_name, corner=corner_name, group=entry[0], pin=entry[1], related_pin=entry[2],
                 timing_type=entry[3], table=entry[4], **({"when": entry[5]} if entry[5] else {}),
                 index_1=float(entry[6]), index_2=float(entry[7])) for entry in points]


def sample_text(points):
    lines = []
    for point in points:
        lines.append("[[point]]")
        for key in ("cell", "corner", "group", "pin", "related_pin", "timing_type", "table", "when"):
            if key in point:
                lines.append(f'{key} = "{point[key]}"')
        lines += [f"index_1 = {float(point['index_1'])!r}", f"index_2 = {float(point['index_2'])!r}", ""]
    return "\n".join(lines)


def main(argv=None):
    """python -m qualtick.coldreplay pick CORNER CELL ...: the cold sample's points as TOML."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] != "pick":
        print("usage: python -m qualtick.coldreplay pick CORNER CELL ...", file=sys.stderr)
        return 2
    header = kit.read_header()
    corner = argv[1]
    points = []
    for number, cell_name in enumerate(argv[2:]):
        rows, _ = dataset.read(Path("data/direct") / corner / f"{cell_name}.csv",
                               common.indices(common.load_cell(cell_name), header), cell_name, corner)
        points += pick(rows, cell_name, corner, leakage_first=number == 0)
    print(sample_text(points))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.KitError, spice.DeckError, dataset.DatasetError) as error:
        print(f"coldreplay: {error}", file=sys.stderr)
        sys.exit(1)
