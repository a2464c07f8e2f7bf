# Characterisation of one cell at one corner
import os
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial

from . import dataset, features, kit, leakage, search, spice
from .decks import capacitance, clock_to_output, common, constraint, start
from .decks import leakage as leakage_decks

TABLES = ("rise_constraint", "fall_constraint")


def energy_fj(charge, current, window_ps, vdd):
    """Supply energy of an event less the leakage over its window, in fJ."""
    return (-vdd * charge - (-vdd * current) * window_ps * 1e-12) * 1e15


@dataclass
class Job:
    """One deck to be built from the settled state of its input levels and stored value."""
    name: str
    kind: str
    levels: tuple
    stored: int
    build: object
    probe: object
    arc: dict = None
    side: dict = None


def jobs(cell, corner, header, netlist, slews, loads, default_tolerance=False, use_cache=True,
         capacitance_slews=None):
    """Delay and capacitance decks, each independent of the others."""
    capacitance_slews = capacitance_slews or slews
    found = []
    for arc in cell["delay"]:
        for side in side_states(arc):
            side = side or None
            levels, stored = clock_to_output.start_levels(cell, arc, side)
            label = clock_to_output.deck_label(arc, side)
            for slew in slews:
                found.append(Job(
                    f"{cell['name']} {label} {slew:g} ps", "c2q", levels, stored,
                    partial(clock_to_output.deck, cell, corner, header, netlist, slews=[slew], loads=loads,
                            default_tolerance=default_tolerance, arc=arc, side=side),
                    clock_to_output.probe(cell, corner, header, netlist, slew, loads[0], use_cache, arc, side),
                    arc, side))
    for stored, pins in capacitance.groups(cell):
        levels, _ = capacitance.start_levels(cell, stored)
        found.append(Job(capacitance.deck_name(cell, stored), "capacitance", levels, stored,
                         partial(capacitance.deck, cell, corner, header, netlist, slews=capacitance_slews,
                                 default_tolerance=default_tolerance, stored=stored, pins=pins),
                         capacitance.probe(cell, corner, header, netlist, capacitance_slews[0], use_cache,
                                           stored, pins)))
    return found + energy_jobs(cell, corner, header, netlist, capacitance_slews, default_tolerance, use_cache)


def energy_jobs(cell, corner, header, netlist, slews, default_tolerance=False, use_cache=True):
    """One deck for each pin whose energy is measured per state, and each of those states."""
    found = []
    for state in capacitance.energy_states(cell):
        found.append(Job(capacitance.deck_name(cell, state.stored, state), "pin_energy", state.start, state.stored,
                         partial(capacitance.deck, cell, corner, header, netlist, slews=slews,
                                 default_tolerance=default_tolerance, energy_state=state),
                         capacitance.probe(cell, corner, header, netlist, slews[0], use_cache, energy_state=state),
                         side=state.held))
    return found


def run_job(starts, job, use_cache=True):
    state = starts.state(job.levels, job.stored, job.probe, job.name)
    deck = job.build(state=state)
    spice.run(deck, use_cache)
    deck.arc = job.arc
    deck.when = constraint.side_when(job.side)
    print(f"  {job.name} finished", file=sys.stderr, flush=True)
    return deck, state.method


def side_states(arc):
    return arc.get("sides") or [{}]


def row_name(cell, corner, arc, table, side, d_slew, how, checks=None):
    name = constraint.deck_name(cell, corner, arc, table, side, d_slew, "search", how)
    return name + " checked" if checks is not None else name


def row_deck(cell, corner, header, netlist, starts, references, arc, table, grid, d_slew, how, positions, checks=None,
             pushout=0.10, use_cache=True, default_tolerance=False, side=None, neighbours=None):
    """One row's search deck from the start how at the given places of the row, run, with the
    start's state of each column; checks gives the one trial of a start that is not an entry's
    first. grid holds the table's constrained-pin and related-pin slews."""
    d_slews, slews = grid
    name = row_name(cell, corner, arc, table, side, d_slew, how, checks)
    columns = [slews[j] for j in positions]
    shared = references.get(arc, table, side, d_slew, slews, how)
    # where no DC point holds a state, its long idle is judged by the table's first entry
    first_shared = references.get(arc, table, side, d_slews[0], slews, how)
    probe = constraint.probe(cell, corner, header, netlist, arc, table, d_slews[0], slews[0], first_shared,
                             use_cache, pushout=pushout, default_tolerance=default_tolerance, side=side, how=how)
    state = constraint.start_states(starts, cell, arc, table, side, how, d_slew, columns, header, name, probe=probe)
    deck = constraint.deck(cell, corner, header, netlist, state, arc, table, d_slew, columns, shared,
                           pushout=pushout, neighbours=neighbours, default_tolerance=default_tolerance, side=side,
                           how=how, positions=positions, checks=checks)
    spice.run(deck, use_cache, expected=len(columns))
    print(f"  {name}: {sum(r['trials'] for r in deck.results):g} trials", file=sys.stderr, flush=True)
    deck.arc, deck.table, deck.when, deck.start, deck.d_slew = arc, table, constraint.side_when(side), how, d_slew
    return deck, state


def search_rows(cell, corner, header, netlist, starts, references, arc, table, grid, pushout=0.10,
                use_cache=True, keep_going=False, default_tolerance=False, side=None):
    """The rows of one constraint table in order of constrained-pin slew, each entry from the short,
    the long and the settled start, and a hold at a rising clock edge also from the late one.

    Only the first start of an entry is searched in full: the one that held the written value at
    the same entry of the previous row, and the short start in the first row. Its searches are
    predicted from the written values of the last three rows. Every other start then gets one trial
    at the first start's passing value, a bound where it passes, and is searched upward where it
    fails. A row with a failed deck is reported, its entries are left out, and its values are kept
    out of the predictions.
    grid holds the constrained-pin slews (rows) and the related-pin slews (columns)."""
    d_slews, slews = grid
    hows = constraint.table_starts(arc)
    decks, methods, failures = [], {}, {}
    written_rows = []
    first_of = [hows[0]] * len(slews)

    def one(d_slew, how, positions, checks=None):
        try:
            deck, state = row_deck(cell, corner, header, netlist, starts, references, arc, table, grid, d_slew, how,
                                   positions, checks, pushout, use_cache, default_tolerance, side, written_rows[:3])
        except spice.DeckError as error:
            if not keep_going:
                raise
            failures[row_name(cell, corner, arc, table, side, d_slew, how, checks)] = str(error)
            return None
        decks.append(deck)
        methods[row_name(cell, corner, arc, table, side, d_slew, how, checks)] = state[0].method
        return deck

    with ThreadPoolExecutor(max_workers=len(hows)) as pool:
        for d_slew in d_slews:
            firsts = {how: [j for j, first in enumerate(first_of) if first == how] for how in hows}
            searched = {how: pool.submit(one, d_slew, how, positions)
                        for how, positions in firsts.items() if positions}
            found = {}
            for how, future in searched.items():
                deck = future.result()
                for j, r in zip(firsts[how], deck.results if deck else []):
                    found[j, how] = r
            checked = {}
            for how in hows:
                checks = {j: found[j, first_of[j]]["value"] for j in range(len(slews))
                          if first_of[j] != how and (j, first_of[j]) in found}
                if checks:
                    checked[how] = (sorted(checks), pool.submit(one, d_slew, how, sorted(checks), checks))
            for how, (positions, future) in checked.items():
                deck = future.result()
                for j, r in zip(positions, deck.results if deck else []):
                    found[j, how] = r
            complete = [j for j in range(len(slews)) if all((j, how) in found for how in hows)]
            for deck in decks:
                if deck.d_slew == d_slew:
                    deck.results = [r for r in deck.results if slews.index(r["sc"]) in complete]
            if len(complete) < len(slews):
                continue
            values = [{how: None if found[j, how].get("bound") == 1 else found[j, how]["value"]
                       for how in hows} for j in range(len(slews))]
            first_of = [dataset.holder(entry) for entry in values]
            written_rows.insert(0, [max(v for v in entry.values() if v is not None) for entry in values])
    decks.sort(key=lambda deck: (d_slews.index(deck.d_slew), hows.index(deck.start)))
    return decks, methods, failures


def run_everything(cell, corner, header, netlist, starts, references, found, grids, pushout=0.10,
                   use_cache=True, keep_going=False, default_tolerance=False, workers=None):
    """Constraint tables, one row after another and longest first, and the other decks on one pool."""
    decks = {"c2q": [], "search": [], "capacitance": [], "pin_energy": []}
    methods, failures = {}, {}
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        tables = [pool.submit(search_rows, cell, corner, header, netlist, starts, references, arc, table,
                              grids[kind_of(arc)], pushout, use_cache, keep_going, default_tolerance, side)
                  for arc in cell.get("constraint", []) for side in side_states(arc) for table in TABLES]
        others = [(job, pool.submit(run_job, starts, job, use_cache)) for job in found]
        try:
            for future in tables:
                table_decks, table_methods, table_failures = future.result()
                decks["search"] += table_decks
                methods.update(table_methods)
                failures.update(table_failures)
            for job, future in others:
                try:
                    deck, method = future.result()
                except spice.DeckError as error:
                    if not keep_going:
                        raise
                    failures[job.name] = str(error)
                    continue
                decks[job.kind].append(deck)
                methods[job.name] = method
        except spice.DeckError:
            # decks already running finish; none that waits is started
            pool.shutdown(cancel_futures=True)
            raise
    return decks, methods, failures


def labels_from(cell, corner, decks, states, methods=None):
    """Label rows: (group, pin, related_pin, timing_type, table, when, index_1, index_2, value, start),
    a leakage row with its state's method in place of the start."""
    rows = []
    for deck in decks["c2q"]:
        arc, when = deck.arc, deck.when
        output, related = arc["pin"], arc["related_pin"]
        # a clear or preset arc keeps its timing type on its energy, as two share a related pin
        energy_type = arc["timing_type"] if clock_to_output.kind(arc) == "asynchronous" else ""
        for r in deck.results:
            slew, load = r["slew"], r["cload"]
            for edge in (e for e in ("rise", "fall") if f"d_{e}" in r):
                rows.append(("timing", output, related, arc["timing_type"], f"cell_{edge}", when, slew, load,
                             r[f"d_{edge}"] * 1e12, "settled"))
                rows.append(("timing", output, related, arc["timing_type"], f"{edge}_transition", when, slew,
                             load, r[f"t_{edge}"] * 1e12, "settled"))
                load_energy = load * corner.vdd ** 2 if edge == "rise" else 0.0
                energy = energy_fj(r[f"q_{edge}"], r[f"i_{edge}"], r[f"w_{edge}"], corner.vdd) - load_energy
                rows.append(("internal_power", output, related, energy_type, f"{edge}_power", when, slew, load,
                             energy, "settled"))
    for deck in decks["search"]:
        arc = deck.arc
        for r in deck.results:
            # a start that passed its one trial at the first start's value is a bound, written <=
            value = None if r.get("bound") == 1 else r["value"]
            rows.append(("constraint", arc["pin"], arc["related_pin"], arc["timing_type"], deck.table, deck.when,
                         r["sd"], r["sc"], value, deck.start))
    per_state = {state.pin for state in capacitance.energy_states(cell)}
    for deck, r in ((deck, r) for deck in decks["capacitance"] for r in deck.results):
        for pin in deck.pins:
            for edge in ("rise", "fall"):
                name = f"{pin.lower()}_{edge}"
                charge = abs(r[f"q_{name}"]) / corner.vdd * 1e15
                rows.append(("capacitance", pin, "", "", f"{edge}_capacitance", "", r["slew"], 0.0, charge, "settled"))
                # a pin measured per state takes its energy from those decks alone
                if pin not in per_state:
                    energy = energy_fj(r[f"e_{name}"], r[f"l_{name}"], r["window"], corner.vdd)
                    rows.append(("passive_power", pin, "", "", f"{edge}_power", "", r["slew"], 0.0, energy, "settled"))
    rows += energy_rows(corner, decks.get("pin_energy", []))
    return rows + leakage.leakage_rows(cell, states, methods or {})


def energy_rows(corner, decks):
    """passive_power rows of the decks that measure one pin's energy in one state, under that state's
    `when`."""
    rows = []
    for deck, r in ((deck, r) for deck in decks for r in deck.results):
        for pin, edge in deck.edges:
            name = f"{pin.lower()}_{edge}"
            energy = energy_fj(r[f"e_{name}"], r[f"l_{name}"], r["window"], corner.vdd)
            rows.append(("passive_power", pin, "", "", f"{edge}_power", deck.when, r["slew"], 0.0, energy, "settled"))
    return rows


def replace_energy(rows, fresh, pins):
    """Rows with every passive_power row of pins taken out and the fresh rows in place of the first;
    a pin none of whose rows is there fails."""
    out, placed = [], False
    for row in rows:
        if row[0] == "passive_power" and row[1] in pins:
            if not placed:
                out += fresh
                placed = True
            continue
        out.append(row)
    missing = pins - {row[1] for row in rows if row[0] == "passive_power"}
    if missing:
        raise dataset.DatasetError(f"the labels hold no pin energy of {', '.join(sorted(missing))} to measure again")
    return out


def kind_of(arc):
    """setup, hold, recovery or removal."""
    return arc["timing_type"].split("_")[0]


def characterise(cell_name, corner_name, netlist_folder="build/netlists", use_cache=True, slews=None, loads=None,
                 pushout=0.10, with_leakage=True, keep_going=False, constraint_slews=None, capacitance_slews=None,
                 constraint_grids=None):
    """Every deck of a cell at a corner. Delay decks run on slews x loads, the capacitance deck on
    capacitance_slews, and each kind of constraint on its grid in constraint_grids (constrained-pin
    slews, related-pin slews); each defaults to the written index."""
    search.check_pushout(pushout)
    started = time.time()
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    flag = features.extrapolation(corner.temp)
    if flag:
        print(f"{corner_name}: {flag}", file=sys.stderr, flush=True)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name, netlist_folder)
    slews = slews or common.indices(cell, header)["delay"]
    loads = loads or common.indices(cell, header)["load"]
    constraint_slews = constraint_slews or header.indices()["constraint"]
    grids = {kind_of(arc): (constraint_slews, constraint_slews) for arc in cell.get("constraint", [])}
    grids.update(constraint_grids or {})
    clock_slews = sorted({slew for _, columns in grids.values() for slew in columns})
    d_slew = max((slew for rows, _ in grids.values() for slew in rows), default=max(constraint_slews))
    starts = start.Starts(cell, corner, header, netlist, use_cache)
    walk, nodes = starts.walk()
    references = constraint.References(cell, corner, header, netlist, starts, clock_slews, d_slew, use_cache)
    found = jobs(cell, corner, header, netlist, slews, loads, use_cache=use_cache,
                 capacitance_slews=capacitance_slews)
    tables = sum(2 * len(side_states(arc)) for arc in cell.get("constraint", []))
    print(f"{cell_name} at {corner_name}: {len(found)} decks and {tables} constraint tables",
          file=sys.stderr, flush=True)
    decks, start_methods, failures = run_everything(cell, corner, header, netlist, starts, references, found,
                                                    grids, pushout, use_cache, keep_going)
    everything = [d for group in decks.values() for d in group] + list(references.decks.values())
    states, missing, methods = {}, [], {}
    if with_leakage:
        states, missing, methods = leakage.measure(starts, leakage.load_methods(), use_cache)
    for snapshot, reason in missing:
        print(f"{cell_name} at {corner_name}: leakage state "
              f"{common.state_label(*leakage_decks.snapshot_levels(cell, snapshot))} left out: {reason}",
              file=sys.stderr, flush=True)
    rows = labels_from(cell, corner, decks, states, methods)
    state_methods, settle_checks = starts.records()
    trials = [r["trials"] for d in decks["search"] for r in d.results]
    reference_points = sum(len(d.results) for d in references.decks.values())
    # seconds of the ngspice runs themselves; a deck read from the cache counts none
    search_seconds = sum(d.seconds for d in decks["search"]) + sum(d.seconds for d in references.decks.values())
    per_start = {how: [r["trials"] for d in decks["search"] if d.start == how for r in d.results]
                 for how in constraint.STARTS + (constraint.LATE,)}
    info = {
        "decks": len(everything),
        "searches": len(trials),
        "trials": sum(trials),
        "trials_by_start": {how: sum(found) for how, found in per_start.items()},
        "searches_by_start": {how: len(found) for how, found in per_start.items()},
        "bounds_by_start": {how: sum(int(r.get("bound", 0)) for d in decks["search"] if d.start == how
                                     for r in d.results) for how in constraint.STARTS + (constraint.LATE,)},
        "half_period_ps": constraint.history_half(corner, header),
        "reference_points": reference_points,
        "transients": sum(trials) + 2 * reference_points,
        "fallbacks": sum(int(r.get("fallback", 0)) for d in decks["search"] for r in d.results),
        "search_seconds": round(search_seconds, 1),
        "conditioning_cycles": starts.conditioned_count(),
        "walk_tolerance": starts.walk_tolerance,
        "wall_s": round(time.time() - started, 1),
        "start_methods": dict(Counter(start_methods.values())),
        "state_methods": state_methods,
        "settle_checks": settle_checks,
        "continuation_runs": starts.continuation_runs,
        "leakage_methods": methods if with_leakage else "not measured",
        "missing_leakage": [common.state_label(*leakage_decks.snapshot_levels(cell, s)) for s, _ in missing],
        "failed_decks": sorted(failures),
    }
    for name, reason in sorted(failures.items()):
        print(f"{cell_name} at {corner_name}: {name} left out: {reason}", file=sys.stderr, flush=True)
    return rows, info


def late_rows(cell, corner, header, netlist, starts, references, arc, table, grid, written, pushout=0.10,
              use_cache=True, default_tolerance=False, side=None):
    """The late start at every entry of one hold table labelled before it: one trial at the entry's
    written value, a bound where it passes, searched upward where it fails, as the one-trial rule
    checks a start that is not an entry's first. written maps (constrained-pin slew, clock slew) to
    the written value; rows are run in order of constrained-pin slew. Returns the decks."""
    d_slews, slews = grid
    decks = []
    for d_slew in d_slews:
        positions = [j for j, sc in enumerate(slews) if (d_slew, sc) in written]
        if positions:
            checks = {j: written[d_slew, slews[j]] for j in positions}
            decks.append(row_deck(cell, corner, header, netlist, starts, references, arc, table, grid, d_slew,
                                  constraint.LATE, positions, checks, pushout, use_cache, default_tolerance, side)[0])
    return decks


def add_late(cell_name, corner_name, rows, use_cache=True, pushout=0.10, keep_going=False, workers=None):
    """Label rows of a file labelled before the late start, with the late start added at every
    entry of each hold at a rising clock edge (late_rows). A table whose late decks fail is left
    out of the rows where keep_going is set, and named with its reason. Returns (rows, info)."""
    search.check_pushout(pushout)
    if dataset.has_late(rows):
        raise dataset.DatasetError(f"{cell_name} at {corner_name}: the labels already hold the late start")
    started = time.time()
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    merged = dataset.larger_of_starts(rows)
    jobs = []
    for arc in cell.get("constraint", []):
        if constraint.LATE not in constraint.table_starts(arc):
            continue
        for side in side_states(arc):
            side = side or None
            when = constraint.side_when(side)
            for table in TABLES:
                written = {(row[6], row[7]): row[8] for row in merged
                           if row[0] == "constraint" and row[1:6] == (arc["pin"], arc["related_pin"],
                                                                      arc["timing_type"], table, when)}
                if written:
                    jobs.append((arc, side, table, written))
    if not jobs:
        raise dataset.DatasetError(f"{cell_name} at {corner_name}: the labels have no hold table at a rising "
                                   "clock edge")
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    constraint_slews = header.indices()["constraint"]
    starts = start.Starts(cell, corner, header, netlist, use_cache)
    starts.walk()
    references = constraint.References(cell, corner, header, netlist, starts, constraint_slews,
                                       max(constraint_slews), use_cache)
    failures, decks = {}, []
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(late_rows, cell, corner, header, netlist, starts, references, job[0], job[2],
                                     (constraint_slews, constraint_slews), job[3], pushout, use_cache, False, job[1]))
                   for job in jobs]
        for (arc, side, table, _), future in futures:
            try:
                decks += future.result()
            except spice.DeckError as error:
                if not keep_going:
                    pool.shutdown(cancel_futures=True)
                    raise
                failures[(arc["pin"], arc["related_pin"], arc["timing_type"], table, constraint.side_when(side))] = \
                    str(error)
    late = {}
    for deck in decks:
        arc = deck.arc
        for r in deck.results:
            late[("constraint", arc["pin"], arc["related_pin"], arc["timing_type"], deck.table, deck.when, r["sd"],
                  r["sc"])] = None if r.get("bound") == 1 else r["value"]
    out = []
    entries = dataset.constraint_entries(rows)
    for row in rows:
        if row[0] == "constraint" and row[1:6] in failures:
            continue
        out.append(row)
        key = row[:8]
        if row[0] == "constraint" and key in late and row[9] == list(entries[key])[-1]:
            out.append(key + (late[key], constraint.LATE))
    trials = [r["trials"] for d in decks for r in d.results]
    info = {
        "searches": len(trials),
        "trials": sum(trials),
        "bounds": sum(int(r.get("bound", 0)) for d in decks for r in d.results),
        "above_written": sum(1 for value in late.values() if value is not None),
        "search_seconds": round(sum(d.seconds for d in decks) + sum(d.seconds for key, d in references.decks.items()
                                                                    if key[-1] == constraint.LATE), 1),
        "conditioning_cycles": starts.conditioned_count(),
        "wall_s": round(time.time() - started, 1),
        "failed_tables": sorted(" ".join(key[:4]) + (f" when {key[4]}" if key[4] else "") for key in failures),
    }
    for key, reason in sorted(failures.items()):
        print(f"{cell_name} at {corner_name}: {' '.join(key[:4])} {key[4]} left out: {reason}", file=sys.stderr,
              flush=True)
    return out, info


def add_energy(cell_name, corner_name, rows, use_cache=True, workers=None):
    """Label rows with the pin energies of every pin whose `energy_over` the cell names measured in
    each of those states (energy_jobs), in place of that pin's earlier passive_power rows, which may
    come from the capacitance deck's one state. A deck that fails fails the whole. Returns (rows, info)."""
    started = time.time()
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    slews = common.indices(cell, header)["delay"]
    found = energy_jobs(cell, corner, header, netlist, slews, use_cache=use_cache)
    if not found:
        raise dataset.DatasetError(f"{cell_name}: no pin of the cell names the states of its energy (energy_over)")
    starts = start.Starts(cell, corner, header, netlist, use_cache)
    starts.walk()
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, starts, job, use_cache) for job in found]
        try:
            done = [future.result() for future in futures]
        except spice.DeckError:
            pool.shutdown(cancel_futures=True)
            raise
    pins = {state.pin for state in capacitance.energy_states(cell)}
    fresh = energy_rows(corner, [deck for deck, _ in done])
    out = replace_energy(rows, fresh, pins)
    info = {"decks": len(done), "rows": len(fresh),
            "start_methods": dict(Counter(method for _, method in done)),
            "walk_tolerance": starts.walk_tolerance, "wall_s": round(time.time() - started, 1)}
    return out, info
