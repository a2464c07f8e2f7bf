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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.starts",
                                     description="per constraint table, how often each start holds the written "
                                                 "value and how many entries each start bounds")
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
            tables += [(name, key, found) for key, found in tally(rows).items()]
    except (kit.KitError, dataset.DatasetError) as error:
        print(f"starts: {error}", file=sys.stderr)
        return 1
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
