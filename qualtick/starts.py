# Which start holds the written value of each constraint entry, and which starts are bounds
import argparse
import sys
from pathlib import Path

from . import dataset, kit
from .decks import common


def tally(rows):
    """Per constraint table, keyed (pin, related_pin, timing_type, table, when): the starts in the
    file's order, the entries, and per start how many entries it holds (the written value) and how
    many it bounds (a bare <=). A garbled entry fails as the dataset refuses it."""
    found = {}
    for key, values in dataset.constraint_entries(rows).items():
        table = found.setdefault(key[1:6], {"starts": tuple(how for how in dataset.KNOWN_STARTS if how in values),
                                            "entries": 0, "holds": {}, "bounds": {}})
        if table["starts"] != tuple(how for how in dataset.KNOWN_STARTS if how in values):
            raise dataset.DatasetError(f"{' '.join(key[1:6])} mixes the starts "
                                       f"{', '.join(table['starts'])} and {', '.join(values)}")
        table["entries"] += 1
        holder = dataset.holder(values)
        table["holds"][holder] = table["holds"].get(holder, 0) + 1
        for how, value in values.items():
            if value is None:
                table["bounds"][how] = table["bounds"].get(how, 0) + 1
    return found


def changes(before, after):
    """Per constraint table of two label files of one cell, keyed (pin, related_pin, timing_type,
    table, when): the entries, the written value after less before at the entry of largest magnitude
    (the first in index order on a tie) as (index_1, index_2, change), and the mean change, in ps.
    A table or entry that one file lacks fails."""
    old = {row[1:8]: row[8] for row in dataset.larger_of_starts(before) if row[0] == "constraint"}
    new = {row[1:8]: row[8] for row in dataset.larger_of_starts(after) if row[0] == "constraint"}
    if set(old) != set(new):
        missing = sorted(set(old) ^ set(new))[0]
        raise dataset.DatasetError(f"the two files do not hold the same entries ({' '.join(map(str, missing))})")
    found = {}
    for key in sorted(old, key=lambda k: (k[:5], k[5], k[6])):
        table = found.setdefault(key[:5], {"entries": 0, "worst": None, "sum": 0.0})
        change = new[key] - old[key]
        table["entries"] += 1
        table["sum"] += change
        if table["worst"] is None or abs(change) > abs(table["worst"][2]):
            table["worst"] = (key[5], key[6], change)
    return {key: {"entries": t["entries"], "worst": t["worst"], "mean": t["sum"] / t["entries"]}
            for key, t in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.starts",
                                     description="per constraint table, how often each start holds the written "
                                                 "value and how many entries each start bounds")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--data", default="data/direct")
    parser.add_argument("--before", help="a label file of the one cell named, whose written constraint values "
                                         "are compared with the stored ones table by table")
    args = parser.parse_args(argv)
    try:
        common.corner(args.corner)
        header = kit.read_header()
        tables = []
        for name in args.cells:
            cell = common.load_cell(name)
            rows, _ = dataset.read(Path(args.data) / args.corner / f"{name}.csv", common.indices(cell, header),
                                   name, args.corner)
            tables += [(name, key, found) for key, found in tally(rows).items()]
            if args.before:
                if len(args.cells) != 1:
                    raise dataset.DatasetError("--before compares one cell's files; name one cell")
                earlier, _ = dataset.read(args.before, common.indices(cell, header), name, args.corner)
                moved = changes(earlier, rows)
    except (kit.KitError, dataset.DatasetError) as error:
        print(f"starts: {error}", file=sys.stderr)
        return 1
    if args.before:
        print(f"| cell | table | entries | mean change (ps) | largest change (ps) at constrained/related slew |")
        print("|---|---|---|---|---|")
        for key, found in moved.items():
            pin, related, timing_type, table, when = key
            first, second, change = found["worst"]
            print(f"| {args.cells[0]} | {pin} {timing_type} {table}{' when ' + when if when else ''} | "
                  f"{found['entries']} | {found['mean']:+.2f} | {change:+.2f} at {first:g}/{second:g} |")
        return 0
    print("| cell | table | entries | holds the written value | bounds (<=) |")
    print("|---|---|---|---|---|")
    for name, key, found in tables:
        pin, related, timing_type, table, when = key
        holds = ", ".join(f"{how} {found['holds'].get(how, 0)}" for how in found["starts"])
        bounds = ", ".join(f"{how} {found['bounds'].get(how, 0)}" for how in found["starts"])
        print(f"| {name} | {pin} {timing_type} {table}{' when ' + when if when else ''} | {found['entries']} | "
              f"{holds} | {bounds} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
