# Setup against the length of the settling transient
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from . import kit, spice
from .decks import common, constraint, start


def measure(cell_name, corner_name, d_slew=80.0, clock_slew=40.0, late_ps=2000.0, times=start.IDLE_TIMES_PS):
    """Setup and reference delay of both tables from the DC start, with the measured edge moved later,
    and from the long idle's states at the given times; None where a start has no solution."""
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    arc = next(a for a in cell["constraint"] if a["timing_type"].startswith("setup"))
    starts = start.Starts(cell, corner, header, netlist)

    def search(table, state, idle=constraint.IDLE_PS):
        row, _ = constraint.measure_point(cell, corner, header, netlist, state, arc, table, d_slew, clock_slew,
                                          idle=idle)
        return row["value"], row["ref"]

    def one(job):
        table, how, at = job
        levels, stored = constraint.start_levels(cell, arc, table)
        if how == "idle":
            return search(table, starts.idle(levels, stored)[0][at])
        state = starts.dc(tuple(levels), stored)
        if state is None:
            return None
        return search(table, state, constraint.IDLE_PS + (late_ps if how == "late" else 0.0))

    jobs = []
    for table in ("rise_constraint", "fall_constraint"):
        jobs += [(table, "dc", 0.0), (table, "late", 0.0)]
        jobs += [(table, "idle", at) for at in times]
    with ThreadPoolExecutor(max_workers=min(len(jobs), 4)) as pool:
        values = list(pool.map(one, jobs))
    return [(table, how, at, value) for (table, how, at), value in zip(jobs, values)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.settling")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--d-slew", type=float, default=80.0)
    parser.add_argument("--clock-slew", type=float, default=40.0)
    args = parser.parse_args(argv)
    try:
        rows = measure(args.cell, args.corner, args.d_slew, args.clock_slew)
    except (kit.KitError, spice.DeckError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"| table | start | setup at {args.d_slew:g} ps on D, {args.clock_slew:g} ps on CLK | reference delay |")
    print("|---|---|---|---|")
    names = {"dc": "DC point", "late": "DC point, measured edge 2 ns later"}
    for table, how, at, value in rows:
        start_name = names.get(how, f"long idle at {start.time_text(at)}")
        if value is None:
            print(f"| {table} | {start_name} | no DC point or continuation | |")
        else:
            print(f"| {table} | {start_name} | {value[0]:.2f} ps | {value[1]:.3f} ps |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
