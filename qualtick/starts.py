# Difference between the settled and conditioned starts per constraint table
import argparse
import statistics
import sys
from pathlib import Path

from . import dataset, kit
from .decks import common


def differences(rows):
    """Per constraint table, keyed (pin, related_pin, timing_type, table, when), the entries as
    (index_1, index_2, conditioned less settled) in ps; an entry with one start fails."""
    found = {}
    for key, values in dataset.constraint_entries(rows).items():
        found.setdefault(key[1:6], []).append((key[6], key[7], values["conditioned"] - values["settled"]))
    return {key: sorted(entries) for key, entries in found.items()}


def summary(entries):
    """Counts of entries where each start is larger, the median difference and the entry of the
    largest difference by magnitude (the first in index order on a tie)."""
    deltas = [delta for _, _, delta in entries]
    worst = entries[0]
    for entry in entries[1:]:
        if abs(entry[2]) > abs(worst[2]):
            worst = entry
    return {
        "entries": len(entries),
        "conditioned_larger": sum(delta > 0 for delta in deltas),
        "settled_larger": sum(delta < 0 for delta in deltas),
        "median": statistics.median(deltas),
        "worst": worst,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.starts",
                                     description="conditioned less settled constraint values per table")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--data", default="data/direct")
    args = parser.parse_args(argv)
    try:
        common.corner(args.corner)
        header = kit.read_header()
        tables = []
        for name in args.cells:
            cell = common.load_cell(name)
            rows, _ = dataset.read(Path(args.data) / args.corner / f"{name}.csv", common.indices(cell, header),
                                   name, args.corner)
            tables += [(name, key, summary(entries)) for key, entries in differences(rows).items()]
    except (kit.KitError, dataset.DatasetError) as error:
        print(f"starts: {error}", file=sys.stderr)
        return 1
    print(f"| cell | table | conditioned larger | settled larger | median (ps) | largest (ps) at D/CLK slew |")
    print("|---|---|---|---|---|---|")
    for name, key, found in tables:
        pin, related, timing_type, table, when = key
        first, second, delta = found["worst"]
        print(f"| {name} | {pin} {timing_type} {table}{' when ' + when if when else ''} | "
              f"{found['conditioned_larger']} of {found['entries']} | {found['settled_larger']} | "
              f"{found['median']:+.2f} | {delta:+.2f} at {first:g}/{second:g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
