# Constraints against the kit's own tables
import argparse
import re
import statistics
import sys
from pathlib import Path

from . import dataset, kit, liberty
from .decks import common

BOUND_PCT = 25.0
NEAR_ZERO_PS = 2.0


def kit_tables(text, kit_name):
    """Constraint tables of one cell in a kit Liberty: {(pin, timing_type, table, when): rows}."""
    start = text.find(f"cell ({kit_name})")
    if start < 0:
        raise dataset.DatasetError(f"the kit Liberty has no cell {kit_name}")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    tables = {}
    for pin_match in re.finditer(r"\n    pin \((\w+)\) \{", body):
        pin_end = body.find("\n    pin (", pin_match.end())
        pin_body = body[pin_match.end():pin_end if pin_end > 0 else len(body)]
        for timing in re.finditer(r"timing \(\) \{(.*?)\n      \}", pin_body, re.S):
            block = timing.group(1)
            kind = re.search(r"timing_type : (\w+);", block)
            if not kind or not kind.group(1).startswith(("setup", "hold")):
                continue
            when = re.search(r'\bwhen : "([^"]*)";', block)
            for table in ("rise_constraint", "fall_constraint"):
                found = re.search(table + r" \(\w+\) \{.*?values \((.*?)\);", block, re.S)
                if found:
                    rows = [[float(x) for x in line.split(",")] for line in re.findall(r'"([^"]+)"', found.group(1))]
                    tables[(pin_match.group(1), kind.group(1), table, when.group(1) if when else "")] = rows
    return tables


def entry_error_pct(ours, theirs):
    """Relative error; kit values within 2 ps of zero are judged against 2 ps."""
    return abs(ours - theirs) / max(abs(theirs), NEAR_ZERO_PS) * 100.0


def median_error(pairs):
    if not pairs:
        raise dataset.DatasetError("no constraint entry to compare")
    return statistics.median(entry_error_pct(ours, theirs) for ours, theirs in pairs)


def pairs_for(cell_name, corner_name, kit_text, data="data/direct", start="larger"):
    """Entry pairs (ours, kit's) on the kit's index, which the label file must share. Each table as
    written is compared with the kit's table of the same `when`, a merged one with the kit's table
    without `when`. start picks one start's values alone in place of the larger, where it holds no bound."""
    cell = common.load_cell(cell_name)
    rows, _ = dataset.read(Path(data) / corner_name / f"{cell_name}.csv",
                           common.indices(cell, kit.parse_header(kit_text)), cell_name, corner_name)
    if start == "larger":
        rows = dataset.larger_of_starts(rows)
    elif start in dataset.KNOWN_STARTS:
        rows = [r for r in rows if r[0] != "constraint" or r[9] == start]
        bounds = sum(1 for r in rows if r[0] == "constraint" and r[8] is None)
        if bounds:
            raise dataset.DatasetError(f"the {start} start of {cell_name} is a bound at {bounds} entries, "
                                       "so its values alone make no table")
        if not any(r[0] == "constraint" for r in rows):
            raise dataset.DatasetError(f"{cell_name} has no {start} start")
    else:
        raise dataset.DatasetError(f"no start named {start}")
    theirs = kit_tables(kit_text, cell["kit_name"])
    pairs = []
    for arc in cell["constraint"]:
        groups, _ = liberty.constraint_groups(rows, arc)
        for when, tables in groups:
            for table in ("rise_constraint", "fall_constraint"):
                key = (arc["pin"], arc["timing_type"], table, when)
                if key not in theirs:
                    raise dataset.DatasetError(f"the kit has no {table} for {cell_name} {arc['pin']} "
                                               f"{arc['timing_type']}{' when ' + when if when else ''}")
                ours = tables[table]
                if len(ours) != len(theirs[key]) or len(ours[0]) != len(theirs[key][0]):
                    raise dataset.DatasetError(f"{cell_name} {key}: table shapes differ from the kit's")
                for row_ours, row_theirs in zip(ours, theirs[key]):
                    pairs.extend(zip(row_ours, row_theirs))
    return pairs


CELLS = ("DFFHQNx1", "DFFHQx4", "DHLx1", "ICGx2", "SDFHx2", "DFFASRHQNx1")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.kitcompare")
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c", help="corner of the stored labels")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to compare (default all six)")
    parser.add_argument("--start", choices=("larger",) + dataset.KNOWN_STARTS, default="larger",
                        help="compare one start's values alone instead of the larger of the two, as written")
    args = parser.parse_args(argv)
    try:
        # refuse an unknown corner or cell before the first line is printed
        corner = common.corner(args.corner)
        for name in args.cells:
            common.load_cell(name)

        # the header's own library holds the kit's TT tables, the only process compared so far
        if corner.process != "tt":
            raise dataset.DatasetError(f"no kit tables are compared at {args.corner}")
        text = kit.header_path().read_text()
        pairs = []
        for name in args.cells:
            cell_pairs = pairs_for(name, args.corner, text, start=args.start)
            print(f"  {name}: {len(cell_pairs)} entries, median error {median_error(cell_pairs):.1f} %")
            pairs.extend(cell_pairs)
        median = median_error(pairs)
    except (kit.KitError, dataset.DatasetError) as error:
        print(f"kitcompare: {error}", file=sys.stderr)
        return 1
    print(f"kit median error of constraints at {args.corner}, {args.start} start: {median:.1f} % "
          f"(bound {BOUND_PCT:g} %)")
    return 0 if median <= BOUND_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
