# History sweep: one entry of every constraint table of a cell searched to 0.05 ps at clocks of
# half period H to 64H and from the settled start, and the check of the written values against it
import argparse
import csv
import io
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dataset, kit, pending, spice
from .decks import common, constraint, start

MULTIPLES = (1, 2, 4, 8, 16, 32, 64)
HISTORIES = tuple(f"{k}H" for k in MULTIPLES) + ("settled",)
# bracket of the sweep's searches
STOP_PS = 0.05
BRACKET_PS = STOP_PS
# a written value may lie below the largest crossing of its entry by this much: one search step
MARGIN_PS = 0.25
# the entry swept in every table, constrained pin and related pin slews in ps
ENTRY = (80.0, 160.0)
# the cells and corners whose sweeps are committed and checked in CI
SWEPT_CELLS = ("DFFHQNx1", "DHLx1", "ICGx2")
SWEPT_CORNERS = ("tt_0p70v_25c", "tt_0p50v_125c_dvth50_direct")
FOLDER = Path("data/history")
COLUMNS = ["pin", "related_pin", "timing_type", "table", "when", "index_1", "index_2", "history",
           "half_period_ps", "passing", "failing"]


class HistoryError(Exception):
    pass


def how_of(history):
    """The start of a history named 4H or settled."""
    if history == "settled":
        return "settled"
    if history.endswith("H") and history[:-1].isdigit() and int(history[:-1]) in MULTIPLES:
        return ("clock", int(history[:-1]))
    raise HistoryError(f"no history named {history!r}; the sweep has {', '.join(HISTORIES)}")


def tables(cell):
    """Every constraint table of a cell as (arc, table, side)."""
    return [(arc, table, side or None) for arc in cell.get("constraint", []) for side in (arc.get("sides") or [{}])
            for table in ("rise_constraint", "fall_constraint")]


def search_entry(starts, cell, header, arc, table, side, history, d_slew, clock_slew, seed, use_cache=True,
                 width=None):
    """The entry searched to 0.05 ps from one history, with a reference of its own from the same
    start; (passing end, failing end) in ps."""
    corner = starts.corner
    how = how_of(history)
    name = constraint.deck_name(cell, corner, arc, table, side, d_slew, "sweep", how)
    state = constraint.start_states(starts, cell, arc, table, side, how, d_slew, [clock_slew], header, name,
                                    probe=entry_probe(starts, cell, header, arc, table, side, d_slew, clock_slew,
                                                      how, use_cache))
    row, _ = constraint.measure_point(cell, corner, header, starts.netlist, state, arc, table, d_slew, clock_slew,
                                      use_cache, side=side, how=how, seed=seed, stop=STOP_PS,
                                      width=width or 4 * corner.speed)
    return row["value"], row["lo"]


def entry_probe(starts, cell, header, arc, table, side, d_slew, clock_slew, how, use_cache=True):
    """The entry searched to 0.02 ps with a reference of its own, by which a long idle is settled
    where a state has no DC point."""
    def first(state):
        row, _ = constraint.measure_point(cell, starts.corner, header, starts.netlist, state, arc, table, d_slew,
                                          clock_slew, use_cache, side=side, how=how,
                                          stop=constraint.SETTLE_BRACKET_PS)
        return row["value"], "ps"
    first.d_slew, first.clock_slew = d_slew, clock_slew
    first.key = constraint.deck_name(cell, starts.corner, arc, table, side, d_slew,
                                     f"sweep entry at {clock_slew:g} ps", how)
    return first


def _setup(cell_name, corner_name, use_cache, labels):
    """Cell, corner, kit header, netlist, written constraint values by entry and fresh starts."""
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    rows, _ = dataset.read(Path(labels) / corner_name / f"{cell_name}.csv", common.indices(cell, header),
                           cell_name, corner_name)
    written = {row[:8]: row[8] for row in dataset.larger_of_starts(rows) if row[0] == "constraint"}
    return cell, corner, header, netlist, written, start.Starts(cell, corner, header, netlist, use_cache)


def sweep(cell_name, corner_name, use_cache=True, labels="data/direct", entry=ENTRY, histories=HISTORIES):
    """Rows of the sweep of one cell at one corner, seeded at the written value of each entry."""
    cell, corner, header, netlist, written, starts = _setup(cell_name, corner_name, use_cache, labels)
    half = constraint.history_half(corner, header)
    d_slew, clock_slew = entry
    jobs = []
    for arc, table, side in tables(cell):
        key = ("constraint", arc["pin"], arc["related_pin"], arc["timing_type"], table, constraint.side_when(side),
               d_slew, clock_slew)
        if key not in written:
            raise HistoryError(f"{cell_name} at {corner_name} has no written value at {' '.join(map(str, key[1:6]))} "
                               f"{d_slew:g}/{clock_slew:g}")
        for history in histories:
            jobs.append((arc, table, side, history, written[key]))
    found = []
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(search_entry, starts, cell, header, arc, table, side, history, d_slew, clock_slew,
                               seed, use_cache) for arc, table, side, history, seed in jobs]
        for (arc, table, side, history, _), future in zip(jobs, futures):
            passing, failing = future.result()
            k = 0.0 if history == "settled" else int(history[:-1]) * half
            found.append((arc["pin"], arc["related_pin"], arc["timing_type"], table, constraint.side_when(side),
                          d_slew, clock_slew, history, k, passing, failing))
            print(f"  {cell_name} {arc['pin']} {arc['timing_type']} {table} {history}: {passing:g} ps",
                  file=sys.stderr, flush=True)
    return found, half


def write(path, rows, cell, corner, run):
    out = io.StringIO()
    out.write(f"# qualtick history sweep, cell {cell}, corner {corner}, generated by python -m qualtick.history "
              "sweep (qualtick/history.py); do not edit\n")
    out.write(f"# run {run}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow(list(row[:5]) + [f"{row[5]:g}", f"{row[6]:g}", row[7], f"{row[8]:g}", f"{row[9]:.6g}",
                                         f"{row[10]:.6g}"])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(out.getvalue())


def read(path, cell=None, corner=None):
    """Rows of a committed sweep file; a missing, garbled or incomplete file fails."""
    path = Path(path)
    if not path.is_file():
        raise HistoryError(f"no history sweep {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# qualtick history sweep, cell "):
        raise HistoryError(f"{path}: the title line is not a history sweep's")
    title = lines[0].split(",")
    if cell is not None and title[1].strip() != f"cell {cell}":
        raise HistoryError(f"{path}: the sweep is not of cell {cell}")
    if corner is not None and title[2].strip() != f"corner {corner}":
        raise HistoryError(f"{path}: the sweep is not at corner {corner}")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.reader(body)
    if next(reader, None) != COLUMNS:
        raise HistoryError(f"{path}: columns are not {COLUMNS}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise HistoryError(f"{path}: row {number} has {len(fields)} fields")
        how_of(fields[7])
        try:
            numbers = [float(x) for x in fields[5:7] + fields[8:11]]
        except ValueError:
            raise HistoryError(f"{path}: row {number} has a value that does not parse")
        if not all(math.isfinite(x) for x in numbers):
            raise HistoryError(f"{path}: row {number} has a value that is not a finite number")
        passing, failing = numbers[3], numbers[4]
        if not 0 < abs(passing - failing) <= BRACKET_PS + 1e-9:
            raise HistoryError(f"{path}: row {number} brackets {failing:g} to {passing:g} ps, not within {BRACKET_PS:g} ps")
        rows.append(tuple(fields[:5]) + (numbers[0], numbers[1], fields[7], numbers[2], passing, failing))
    entries = {}
    for row in rows:
        entries.setdefault(row[:7], set()).add(row[7])
    if not entries:
        raise HistoryError(f"{path}: no crossing")
    for key, found in entries.items():
        if found != set(HISTORIES):
            raise HistoryError(f"{path}: {' '.join(map(str, key[:5]))} lacks the histories "
                               + ", ".join(sorted(set(HISTORIES) - found)))
    return rows


def pending_name(cell, corner, key):
    pin, related, timing_type, table, when, d_slew, clock_slew = key
    return (f"plan:history/{cell}/{corner}/{pin}.{timing_type}.{table}{'.' + when if when else ''}"
            f".{d_slew:g}.{clock_slew:g}")


def compare(sweep_rows, label_rows, cell, corner, pending_rows):
    """Per swept entry: (key, written, largest crossing, its history, verdict). An entry whose written
    value lies below its largest crossing by more than 0.25 ps passes only as a listed miss: a
    pending row by its name whose reason gives both figures to 0.01 ps."""
    written = {row[1:8]: row[8] for row in dataset.larger_of_starts(label_rows) if row[0] == "constraint"}
    reasons = dict(pending_rows)
    largest = {}
    for row in sweep_rows:
        key = row[:7]
        if key not in largest or row[9] > largest[key][0]:
            largest[key] = (row[9], row[7])
    found = []
    for key, (crossing, history) in largest.items():
        if key not in written:
            raise HistoryError(f"{cell} at {corner}: no written value for the swept entry {' '.join(map(str, key))}")
        value = written[key]
        if value >= crossing - MARGIN_PS - 1e-9:
            verdict = "covered"
        else:
            reason = reasons.get(pending_name(cell, corner, key), "")
            listed = f"{value:.2f}" in reason and f"{crossing:.2f}" in reason
            verdict = "listed miss" if listed else "MISS"
        found.append((key, value, crossing, history, verdict))
    return found


def check(folder=FOLDER, labels="data/direct", pending_path="signoff/pending", cells=SWEPT_CELLS,
          corners=SWEPT_CORNERS):
    """Every committed sweep against the written values; 1 where an unlisted miss or a missing or
    garbled file is found."""
    header = kit.read_header()
    rows_pending = pending.read(pending_path)
    failed = 0
    print("| cell | corner | entry | " + " | ".join(HISTORIES) + " | written | verdict |")
    print("|---" * (len(HISTORIES) + 5) + "|")
    for corner in corners:
        for cell_name in cells:
            cell = common.load_cell(cell_name)
            sweep_rows = read(Path(folder) / corner / f"{cell_name}.csv", cell_name, corner)
            label_rows, _ = dataset.read(Path(labels) / corner / f"{cell_name}.csv", common.indices(cell, header),
                                         cell_name, corner)
            for key, value, crossing, history, verdict in compare(sweep_rows, label_rows, cell_name, corner,
                                                                  rows_pending):
                failed += verdict == "MISS"
                pin, _, timing_type, table, when, d_slew, clock_slew = key
                crossings = {row[7]: row[9] for row in sweep_rows if row[:7] == key}
                print(f"| {cell_name} | {corner} | {pin} {timing_type} {table}{' when ' + when if when else ''} "
                      f"{d_slew:g}/{clock_slew:g} | " + " | ".join(f"{crossings[name]:g}" for name in HISTORIES)
                      + f" | {value:g} | {verdict} (largest at {history}) |")
    print(f"history: {failed} unlisted misses")
    return 1 if failed else 0


def entries(cell_name, corner_name, entry=ENTRY, use_cache=True, labels="data/direct"):
    """One entry of every constraint table of a cell searched with the starts of the labelling and the one-trial
    rule, as the labelling does but with each start's reference taken at the entry's own constrained-
    pin slew rather than the table's largest, against the written value of the cell's label file. Rows of (pin,
    related_pin, timing_type, table, when, written, new, holder of the new value)."""
    from . import characterise

    cell, corner, header, netlist, written, starts = _setup(cell_name, corner_name, use_cache, labels)
    d_slew, clock_slew = entry
    references = constraint.References(cell, corner, header, netlist, starts, [clock_slew], d_slew, use_cache)
    jobs = tables(cell)
    found = []
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(characterise.search_rows, cell, corner, header, netlist, starts, references, arc,
                               table, ([d_slew], [clock_slew]), 0.10, use_cache, False, False, side)
                   for arc, table, side in jobs]
        for (arc, table, side), future in zip(jobs, futures):
            decks, _, _ = future.result()
            values = {deck.start: None if r.get("bound") == 1 else r["value"] for deck in decks for r in deck.results}
            holder = dataset.holder(values)
            key = ("constraint", arc["pin"], arc["related_pin"], arc["timing_type"], table, constraint.side_when(side),
                   d_slew, clock_slew)
            found.append(key[1:6] + (written[key], values[holder], holder))
    return found


def outside(written, new):
    """A written value below the new one by more than 5 % or 2 ps, whichever is larger."""
    return new - written > max(0.05 * abs(new), 2.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.history")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="search one entry of every constraint table at H to 64H and settled")
    run.add_argument("--cell", required=True)
    run.add_argument("--corner", required=True)
    run.add_argument("--no-cache", action="store_true")
    run.add_argument("--out", help="sweep file (default data/history/CORNER/CELL.csv)")
    commands.add_parser("check", help="compare the committed sweeps with the written values")
    again = commands.add_parser("entries", help="search one entry of every constraint table with the three "
                                                "starts and compare it with the written value")
    again.add_argument("--cell", required=True)
    again.add_argument("--corner", required=True)
    again.add_argument("--no-cache", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            path = args.out or FOLDER / args.corner / f"{args.cell}.csv"
            dataset.check_writable(path)
            code = dataset.commit()
            rows, half = sweep(args.cell, args.corner, use_cache=not args.no_cache)
            run_text = (f"python -m qualtick.history sweep --cell {args.cell} --corner {args.corner}"
                        f"{' --no-cache' if args.no_cache else ''}, commit {code}, ngspice {spice.ngspice_version()}, "
                        f"H {half:g} ps, entry {ENTRY[0]:g}/{ENTRY[1]:g} ps, bracket {STOP_PS:g} ps")
            write(path, rows, args.cell, args.corner, run_text)
            print(f"wrote {path}: {len(rows)} crossings")
            return 0
        if args.command == "entries":
            found = entries(args.cell, args.corner, use_cache=not args.no_cache)
            print(f"{args.cell} at {args.corner}, entry {ENTRY[0]:g}/{ENTRY[1]:g} ps, commit {dataset.commit()}")
            print("| table | written (ps) | three starts (ps) | held by | new less written (ps) | verdict |")
            print("|---|---|---|---|---|---|")
            for pin, related, timing_type, table, when, old, new, holder in found:
                verdict = "below by more than 5 % or 2 ps" if outside(old, new) else "within 5 % or 2 ps"
                print(f"| {pin} {timing_type} {table}{' when ' + when if when else ''} | {old:g} | {new:g} | {holder} | "
                      f"{new - old:+.2f} | {verdict} |")
            return 0
        return check()
    except (HistoryError, kit.KitError, spice.DeckError, dataset.DatasetError, pending.PendingError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
