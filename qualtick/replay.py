# Replay of stored labels in ngspice
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dataset, kit, spice
from .decks import clock_to_output, common, constraint, start

RELATIVE = 0.01
ABSOLUTE_PS = 0.5


def agrees(stored, fresh):
    return abs(fresh - stored) <= max(RELATIVE * abs(stored), ABSOLUTE_PS)


def within_bound(bound, fresh):
    """A start stored as a bound must come out at most its bound plus the replay tolerance."""
    return fresh <= bound + max(RELATIVE * abs(bound), ABSOLUTE_PS)


def entry_jobs(values):
    """What the replay measures at a constraint entry {start: value, a bound as None}: the start
    that holds the written value, against it in both directions, and every bounded start, against
    the entry's smallest searched value from above. A searched start that holds no written value is
    not measured."""
    holder = dataset.holder(values)
    jobs = [(holder, values[holder], "value")]
    searched = [value for value in values.values() if value is not None]
    jobs += [(how, min(searched), "bound") for how, value in values.items() if value is None]
    return jobs


def point_jobs(number, point, rows, what="sample point"):
    """What the replay measures at a timing or constraint point of a label file, as (number, point,
    start, stored value, "value" or "bound"); a point off the stored grid fails."""
    if point["group"] == "constraint":
        key = ("constraint", point["pin"], point["related_pin"], point["timing_type"], point["table"],
               point.get("when", ""), point["index_1"], point["index_2"])
        entries = dataset.constraint_entries(rows)
        if key not in entries:
            raise dataset.DatasetError(f"{what} {number} is not on the stored grid")
        return [(number, point, how, stored, kind) for how, stored, kind in entry_jobs(entries[key])]
    first, second, values = dataset.table(rows, point["group"], point["pin"], point["related_pin"],
                                          point["timing_type"], point["table"], point.get("when", ""))
    if point["index_1"] not in first or point["index_2"] not in second:
        raise dataset.DatasetError(f"{what} {number} is not on the stored grid")
    return [(number, point, None, values[first.index(point["index_1"])][second.index(point["index_2"])], "value")]


def side_of(arc, when):
    """The side state of an arc whose `when` is given."""
    for side in arc.get("sides") or [{}]:
        if constraint.side_when(side) == when:
            return side or None
    raise dataset.DatasetError(f"{arc['related_pin']} to {arc['pin']} {arc['timing_type']} has no side state "
                               f"'{when}'")


def arc_of(arcs, point, keys):
    """The arc of the cell that a sample point names."""
    for arc in arcs:
        if all(arc[key] == point[key] for key in keys):
            return arc
    raise dataset.DatasetError(f"{point['cell']} has no arc " + " ".join(str(point[key]) for key in keys))


def simulate(point, header, corners, starts=None, how=None):
    """The label of one sample point, measured afresh without the cache, settled start included;
    a constraint from the start how. starts, when given, holds the cell's fresh walk, settled states
    and conditioning cycles, shared by its points."""
    cell = common.load_cell(point["cell"])
    corner = corners[point["corner"]]
    starts = starts or start.Starts(cell, corner, header, kit.write_netlist(point["cell"]), use_cache=False)
    netlist = starts.netlist
    if point["group"] == "timing":
        arc = arc_of(cell["delay"], point, ("pin", "related_pin", "timing_type"))
        side = side_of(arc, point.get("when", ""))
        slew, load = point["index_1"], point["index_2"]
        levels, stored = clock_to_output.start_levels(cell, arc, side)
        state = starts.state(levels, stored,
                             clock_to_output.probe(cell, corner, header, netlist, slew, load, False, arc, side))
        deck = clock_to_output.deck(cell, corner, header, netlist, state, [slew], [load], arc=arc, side=side)
        row = spice.run(deck, use_cache=False, expected=1)[0]
        edge = "rise" if "rise" in point["table"] else "fall"
        key = "d_" if point["table"].startswith("cell_") else "t_"
        return row[key + edge] * 1e12
    if point["group"] == "constraint":
        arc = arc_of(cell["constraint"], point, ("pin", "related_pin", "timing_type"))
        side = side_of(arc, point.get("when", ""))
        d_slew, clock_slew = point["index_1"], point["index_2"]
        # a reference of its own at this clock slew, and a search from plain bisection
        references = constraint.References(cell, corner, header, netlist, starts, [clock_slew],
                                           max(header.indices()["constraint"]), use_cache=False)
        shared = references.get(arc, point["table"], side, d_slew, how=how)
        probe = constraint.probe(cell, corner, header, netlist, arc, point["table"], d_slew, clock_slew, shared,
                                 False, side=side, how=how)
        state = constraint.start_states(starts, cell, arc, point["table"], side, how, d_slew, [clock_slew], header,
                                        probe=probe)
        deck = constraint.deck(cell, corner, header, netlist, state, arc, point["table"], d_slew, [clock_slew],
                               shared, side=side, how=how)
        return spice.run(deck, use_cache=False, expected=1)[0]["value"]
    raise dataset.DatasetError(f"replay has no rule for group {point['group']}")


def main(sample_path, workers=None):
    if not Path(sample_path).is_file():
        raise dataset.DatasetError(f"no replay sample {sample_path}")
    try:
        sample = tomllib.loads(Path(sample_path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise dataset.DatasetError(f"{sample_path} does not parse: {error}")
    points = sample.get("point", [])
    if not points:
        raise dataset.DatasetError(f"{sample_path} lists no point")
    header = kit.read_header()
    corners = common.load_corners()
    for number, point in enumerate(points, 1):
        if point.get("corner") not in corners:
            raise dataset.DatasetError(f"{sample_path}: point {number} names the unknown corner "
                                       f"'{point.get('corner')}'; the specification has {', '.join(corners)}")
    # a cold corner's points go by the cold replay's own route (qualtick/coldreplay.py)
    from . import coldreplay
    cold = [point for point in points if coldreplay.is_cold(corners[point["corner"]])]
    points = [point for point in points if not coldreplay.is_cold(corners[point["corner"]])]
    jobs = []
    for number, point in enumerate(points, 1):
        for key in ("cell", "corner", "group", "pin", "related_pin", "timing_type", "table", "index_1", "index_2"):
            if key not in point:
                raise dataset.DatasetError(f"{sample_path}: point {number} has no {key}")
        if "start" in point:
            raise dataset.DatasetError(f"{sample_path}: point {number} names a start; a replay point names an entry, "
                                       "and the replay measures the starts that its labels name")
        if point["corner"] not in corners:
            raise dataset.DatasetError(f"{sample_path}: point {number} names the unknown corner "
                                       f"'{point['corner']}'; the specification has {', '.join(corners)}")
        path = Path("data/direct") / point["corner"] / f"{point['cell']}.csv"
        rows, _ = dataset.read(path, common.indices(common.load_cell(point["cell"]), header), point["cell"],
                               point["corner"])
        jobs += point_jobs(number, point, rows)

    # one fresh walk and set of settled states per cell and corner, shared by its points
    shared = {}
    for point in points:
        key = (point["cell"], point["corner"])
        if key not in shared:
            cell = common.load_cell(point["cell"])
            shared[key] = start.Starts(cell, corners[point["corner"]], header, kit.write_netlist(point["cell"]),
                                       use_cache=False)
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, point, header, corners, shared[point["cell"], point["corner"]], how)
                   for _, point, how, _, _ in jobs]
        misses = 0
        for (number, point, how, stored, kind), future in zip(jobs, futures):
            fresh = future.result()
            if kind == "bound":
                verdict = "within its bound" if within_bound(stored, fresh) else "MISS"
                what = f"bound <= {stored:.5g} ps"
            else:
                verdict = "agrees" if agrees(stored, fresh) else "MISS"
                what = f"stored {stored:.5g} ps"
            misses += verdict == "MISS"
            print(f"replay {number}/{len(points)} {point['cell']} {point['corner']} {point['pin']} {point['table']}"
                  f"{' ' + how if how else ''} {point['index_1']:g}/{point['index_2']:g}: {what}, fresh {fresh:.5g} ps, "
                  f"{verdict}", flush=True)
    print(f"replay: {len(jobs) - misses} of {len(jobs)} measurements at {len(points)} points agree")
    cold_misses = coldreplay.measure(cold, header, corners) if cold else 0
    return 1 if misses or cold_misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "tests/cases/replay_sample.toml"))
    except (kit.KitError, spice.DeckError, dataset.DatasetError) as error:
        print(f"replay: {error}", file=sys.stderr)
        sys.exit(1)
