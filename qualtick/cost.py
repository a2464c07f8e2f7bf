# Cost of one deck of each kind, and of one feature point
import argparse
import resource
import sys
import time

from . import characterise, kit, spice
from .decks import capacitance, clock_to_output, common, constraint, leakage, start


def measure(cell_name, corner_name):
    """Seconds of one ngspice process per deck kind, run one at a time and without the cache."""
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    slews = common.indices(cell, header)["delay"]
    loads = common.indices(cell, header)["load"]
    rows = []

    # time the settled starts first, since every other deck needs one
    starts = start.Starts(cell, corner, header, netlist, use_cache=False)
    started = time.perf_counter()
    walk, nodes = starts.walk()
    rows.append(("leakage walk", walk.seconds, 1, 1))
    levels, stored = clock_to_output.start_levels(cell)
    state = starts.state(levels, stored, clock_to_output.probe(cell, corner, header, netlist, slews[-1], loads[0],
                                                                False))
    rows.append((f"settled start, clock low, data low ({state.method})", time.perf_counter() - started - walk.seconds,
                 1, 2))

    deck = clock_to_output.deck(cell, corner, header, netlist, state, [slews[-1]], loads)
    spice.run(deck, use_cache=False)
    rows.append(("clock_to_output, 7 loads at 320 ps", deck.seconds, len(loads), len(loads)))
    references = constraint.References(cell, corner, header, netlist, starts, slews, slews[-1], use_cache=False)
    for arc in cell["constraint"]:
        shared = references.get(arc, "rise_constraint")
        deck = references.decks[references.key(arc, "rise_constraint")]
        rows.append((f"shared reference of {arc['timing_type']} rise_constraint, 7 clock slews", deck.seconds,
                     len(deck.results), 2 * len(deck.results)))
        levels, stored = constraint.start_levels(cell, arc, "rise_constraint")
        probe = constraint.probe(cell, corner, header, netlist, arc, "rise_constraint", slews[-1], slews[0], shared,
                                 False)
        arc_state = starts.state(levels, stored, probe)
        deck = constraint.deck(cell, corner, header, netlist, arc_state, arc, "rise_constraint", slews[-1], slews,
                               shared)
        spice.run(deck, use_cache=False)
        trials = sum(r["trials"] for r in deck.results)
        rows.append((f"{arc['timing_type']} rise_constraint, 7 points at 320 ps on {arc['pin']}, "
                     "predicted along the row", deck.seconds, len(deck.results), trials))
    deck = capacitance.deck(cell, corner, header, netlist, state, slews, pins=capacitance.groups(cell)[0][1])
    spice.run(deck, use_cache=False)
    rows.append(("capacitance and passive power, 7 slews", deck.seconds, len(slews), len(slews)))
    total, failed = 0.0, 0
    for snapshot in walk.results:
        point = leakage.state(cell, corner, netlist, snapshot, nodes)
        # a state without a DC solution still costs its run, so it is timed and counted
        try:
            spice.run(point, use_cache=False)
        except spice.DeckError:
            failed += 1
        total += point.seconds
    rows.append((f"leakage DC points, plain Newton start, {failed} without a solution", total,
                 len(walk.results), len(walk.results)))
    return rows


def feature_point(cell_name, corner_name):
    """Whole characterisation of one cell on the kit's written 7 x 7 index, as every feature point is
    labelled, without the cache; core seconds are those of this process and its ngspice runs."""
    before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    started = time.perf_counter()
    header = kit.read_header()
    index = common.indices(common.load_cell(cell_name), header)
    _, info = characterise.characterise(cell_name, corner_name, use_cache=False, slews=index["delay"],
                                        loads=index["load"], keep_going=True,
                                        constraint_slews=header.indices()["constraint"],
                                        capacitance_slews=index["delay"])
    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    core = sum(a.ru_utime + a.ru_stime - b.ru_utime - b.ru_stime for a, b in zip(after, before))
    return info, core, time.perf_counter() - started


def _core_seconds(deck, use_cache=False):
    """ngspice core-seconds of one deck run on its own."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, use_cache=use_cache)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def survey(cell_name, corner_name):
    """Core-seconds of one clock-to-output run at the largest slew and load, and of one search of each
    constraint arc at the largest slews, by bisection and again predicted from the bisection's answer;
    every deck without the cache and one after another."""
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    index = common.indices(cell, header)
    slew, load = index["delay"][-1], index["load"][-1]
    rows = []
    starts = start.Starts(cell, corner, header, netlist, use_cache=False)

    # time the clock-to-output point after its settled start
    arc = cell["delay"][0]
    levels, stored = clock_to_output.start_levels(cell, arc)
    state = starts.state(levels, stored, clock_to_output.probe(cell, corner, header, netlist, slew, load, False, arc))
    deck = clock_to_output.deck(cell, corner, header, netlist, state, [slew], [load], arc=arc)
    rows.append((f"{arc['related_pin']} to {arc['pin']} {arc['timing_type']}, {slew:g} ps, {load:g} fF",
                 _core_seconds(deck), 1, ""))

    # time one search per constraint arc at the largest slews, rise_constraint, first side state
    largest = index["constraint"][-1]
    for arc in cell.get("constraint", []):
        side = (arc.get("sides") or [None])[0]
        table = "rise_constraint"
        kind = constraint.event_kind(arc, table)
        levels, stored = constraint.start_levels(cell, arc, table, side)
        state = starts.state(levels, stored)
        shared, reference_seconds = None, 0.0
        if kind != "glitch":
            reference = constraint.reference_deck(cell, corner, header, netlist, state, arc, table, [largest],
                                                  largest, side=side)
            reference_seconds = _core_seconds(reference)
            shared = constraint.read_references(reference.results)
        name = f"{arc['pin']} {arc['timing_type']} {table} ({kind.replace('_', ' ')})"
        if side:
            name += f" when {constraint.side_when(side)}"
        bisection = constraint.deck(cell, corner, header, netlist, state, arc, table, largest, [largest], shared,
                                    side=side)
        seconds = _core_seconds(bisection)
        row = bisection.results[0]
        rows.append((f"{name}, bisection", seconds + reference_seconds, row["trials"] + (2 if shared else 0),
                     f"{row['value']:g}"))
        predicted = constraint.deck(cell, corner, header, netlist, state, arc, table, largest, [largest], shared,
                                    side=side, predictions=[row["value"]])
        seconds = _core_seconds(predicted)
        again = predicted.results[0]
        rows.append((f"{name}, predicted at that value", seconds + reference_seconds,
                     again["trials"] + (2 if shared else 0), f"{again['value']:g}"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.cost")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--feature-point", action="store_true",
                        help="characterise the cell on the written 7 x 7 index and report the cost of that point")
    parser.add_argument("--survey", action="store_true",
                        help="one clock-to-output point and one search per constraint arc at the largest slews")
    args = parser.parse_args(argv)
    try:
        return report(args)
    except (kit.KitError, spice.DeckError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1


def report(args):
    # refuse an unknown cell or corner before the first table line
    common.load_cell(args.cell)
    common.corner(args.corner)

    if args.survey:
        print(f"{args.cell} at {args.corner}")
        print("| run | core-seconds | transients | value (ps) |")
        print("|---|---|---|---|")
        for name, seconds, runs, value in survey(args.cell, args.corner):
            print(f"| {name} | {seconds:.1f} | {runs:g} | {value} |", flush=True)
        return 0
    if args.feature_point:
        info, core, wall = feature_point(args.cell, args.corner)
        searches = max(info["searches"], 1)
        print(f"{args.cell} at {args.corner}, feature point on the written 7 x 7 index: {core / 60:.2f} "
              f"core-minutes, {wall:.0f} s on the clock")
        print(f"  {info['searches']} searches, {info['transients'] / searches:.2f} transients and "
              f"{info['trials'] / searches:.2f} trials per value, "
              f"{info['search_seconds'] / max(info['transients'], 1):.3f} s per search transient, "
              f"{info['fallbacks']} fallbacks, failed decks: {info['failed_decks'] or 'none'}")
        return 1 if info["failed_decks"] else 0
    print("| deck | seconds | points | transients | seconds per transient |")
    print("|---|---|---|---|---|")
    for name, seconds, points, runs in measure(args.cell, args.corner):
        print(f"| {name} | {seconds:.1f} | {points} | {runs:g} | {seconds / runs:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
