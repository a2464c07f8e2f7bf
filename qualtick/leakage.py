# Leakage per state by one method
import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dataset, kit, spice
from .decks import common, leakage, start

METHODS_FILE = Path("data/leakage_methods.toml")
CHECK_FILE = Path("data/leakage_check.toml")
CHECK_CORNER = "tt_0p70v_25c"
METHODS = ("dc", "continuation")
# Newton DC and the continuation at tt must agree within 1 %
AGREEMENT = 0.01


class LeakageError(spice.DeckError):
    pass


def coldest(path=common.LIMITS):
    """The corner of the lowest supply, then lowest temperature and largest shift, at which the
    method of each state is decided."""
    corners = common.load_corners(path).values()
    return min(corners, key=lambda corner: (corner.vdd, corner.temp, -corner.dvth)).name


def load_methods(path=None):
    """Leakage method of every state by cell and state label."""
    path = Path(path or METHODS_FILE)
    if not path.is_file():
        raise LeakageError(f"no leakage methods file {path}; python -m qualtick.leakage decide writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{path} does not parse: {error}")
    for cell, states in data.items():
        for label, method in states.items():
            if method not in METHODS:
                raise LeakageError(f"{path}: {cell} state {label} has the method {method!r}, not one of {METHODS}")
    return data


def dc_state(cell, corner, netlist, snapshot, nodes, use_cache=True):
    """Leakage current in A of a state by a DC point at default tolerances from the walk's nets,
    Newton first and then gmin stepping; None where neither holds the stored value."""
    levels, stored = leakage.snapshot_levels(cell, snapshot)
    level = common.output_level(cell, stored, levels)
    reasons = []
    for method in ("newton", "gmin"):
        try:
            row = spice.run(leakage.state(cell, corner, netlist, snapshot, nodes, method), use_cache)[0]
        except spice.DeckError as error:
            reasons.append(f"{method}: {str(error).splitlines()[0][:120]}")
            continue
        if abs(row["output"] - level * corner.vdd) > 0.1 * corner.vdd:
            reasons.append(f"{method}: the DC point holds the other stored value")
            continue
        return row["current"], method, reasons
    return None, None, reasons


def continuation_state(starts, levels, stored, use_cache=True):
    """Leakage current in A of a state from the continuation of its long idle."""
    states, current = starts.idle(levels, stored)
    settled = states[start.IDLE_PS]
    deck = leakage.continuation(starts.cell, starts.corner, starts.netlist, settled, current)
    row = spice.run(deck, use_cache, expected=1)[0]
    level = common.output_level(starts.cell, stored, levels)
    if abs(row["output"] - level * starts.corner.vdd) > 0.1 * starts.corner.vdd:
        raise LeakageError(f"{deck.name}: the output left the stored value ({row['output']:.3g} V)")
    try:
        return leakage.continuation_current(row, deck.name), settled
    except ValueError as error:
        raise LeakageError(str(error))


def load_check(path=None):
    """The continuation against Newton DC at tt by cell and state label, as a dict with the two
    figures in pA and their difference."""
    path = Path(path or CHECK_FILE)
    if not path.is_file():
        raise LeakageError(f"no leakage check file {path}; python -m qualtick.leakage compare --write writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{path} does not parse: {error}")
    for cell, states in data.items():
        for label, found in states.items():
            if not isinstance(found, dict) or not {"continuation", "dc", "difference"} <= set(found):
                raise LeakageError(f"{path}: {cell} state {label} lacks continuation, dc or difference")
    return data


def check_verdict(found):
    """Why a state's continuation may not label it, or None where it agreed with Newton DC at tt."""
    if found is None:
        return f"the continuation was not compared with Newton DC at {CHECK_CORNER}"
    if found["difference"] == "none":
        return f"no Newton DC point at {CHECK_CORNER} to compare the continuation with ({found['continuation']} pA)"
    if found["difference"] == "failed":
        return f"the continuation failed at {CHECK_CORNER}"
    if abs(found["difference"]) > AGREEMENT:
        return (f"the continuation ({found['continuation']:.5g} pA) misses Newton DC ({found['dc']:.5g} pA) at "
                f"{CHECK_CORNER} by {found['difference']:+.2%}, past {AGREEMENT:.0%}")
    return None


def measure(starts, methods, use_cache=True, workers=4, checked=None):
    """Leakage power in pW per state (levels, stored) by the method of each, the states that
    failed with their reasons, and the method used by state label. A state of the continuation is
    labelled only where its continuation agreed with Newton DC at tt (checked, the check file by
    default)."""
    cell, corner = starts.cell, starts.corner
    walk, nodes = starts.walk()
    wanted = methods.get(cell["name"])
    if wanted is None:
        raise LeakageError(f"{cell['name']}: no leakage method decided in {METHODS_FILE}")
    if checked is None and "continuation" in wanted.values():
        checked = load_check()
    checked = (checked or {}).get(cell["name"], {})

    def one(snapshot):
        levels, stored = leakage.snapshot_levels(cell, snapshot)
        label = common.state_label(levels, stored)
        method = wanted.get(label)
        if method is None:
            return label, None, f"no leakage method decided for state {label}"
        if method == "continuation" and check_verdict(checked.get(label)):
            return label, None, check_verdict(checked.get(label))
        if method == "dc":
            current, _, reasons = dc_state(cell, corner, starts.netlist, snapshot, nodes, use_cache)
            return label, current, "; ".join(reasons)
        try:
            current, _ = continuation_state(starts, levels, stored, use_cache)
        except spice.DeckError as error:
            return label, None, str(error).splitlines()[0][:200]
        return label, current, ""

    found, missing, used = {}, [], {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for snapshot, (label, current, reason) in zip(walk.results, pool.map(one, walk.results)):
            key = leakage.snapshot_levels(cell, snapshot)
            if current is None:
                missing.append((snapshot, reason))
                continue
            found[key] = current * corner.vdd * 1e12
            used[label] = wanted[label]
    extra = sorted(set(wanted) - {common.state_label(*leakage.snapshot_levels(cell, s)) for s in walk.results})
    if extra:
        raise LeakageError(f"{cell['name']}: {METHODS_FILE} names states the walk never measures: {', '.join(extra)}")
    return found, missing, used


def decide(cells, corner_name=None, use_cache=True):
    """Method of every state: dc where a DC point at default tolerances holds it at the coldest
    corner, the continuation otherwise."""
    corner_name = corner_name or coldest()
    corner = common.corner(corner_name)
    header = kit.read_header()
    decided = {}
    for name in cells:
        cell = common.load_cell(name)
        netlist = kit.write_netlist(name)
        starts = start.Starts(cell, corner, header, netlist, use_cache)
        walk, nodes = starts.walk()

        def one(snapshot):
            current, method, _ = dc_state(cell, corner, netlist, snapshot, nodes, use_cache)
            label = common.state_label(*leakage.snapshot_levels(cell, snapshot))
            print(f"  {name} {label}: {'dc (' + method + f') {current * 1e12:.4g} pA' if current else 'no DC point'}",
                  file=sys.stderr, flush=True)
            return label, "dc" if current is not None else "continuation"

        with ThreadPoolExecutor(max_workers=4) as pool:
            decided[name] = dict(sorted(pool.map(one, walk.results)))
    return corner_name, decided


def write_methods(corner_name, decided, path=METHODS_FILE, command="python -m qualtick.leakage decide"):
    lines = [f"# Leakage method of every state, generated by `{command}` (qualtick/leakage.py) at",
             f"# {corner_name}: dc where a DC point at default tolerances holds the state there, the",
             "# continuation of the state's long idle otherwise. The method is used at every corner.", ""]
    for cell, states in decided.items():
        lines.append(f"[{cell}]")
        lines += [f'"{label}" = "{method}"' for label, method in states.items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def write_check(corner_name, figures, path=None):
    path = Path(path or CHECK_FILE)
    lines = [f"# Continuation of the long idle against Newton DC from the same nets at {corner_name}, in pA,",
             "# generated by `python -m qualtick.leakage compare --write` (qualtick/leakage.py). A state of",
             f"# the continuation is labelled only where the two agree within {AGREEMENT:.0%}.", ""]
    for cell, states in figures.items():
        lines.append(f"[{cell}]")
        for label, found in sorted(states.items()):
            fields = ", ".join(f"{key} = {json.dumps(value)}" for key, value in found.items())
            lines.append(f'"{label}" = {{ {fields} }}')
        lines.append("")
    path.write_text("\n".join(lines))


def compare(cell_name, corner_name, use_cache=True):
    """The continuation of every state against Newton DC started from the same nets, as rows of
    (state, continuation pA, DC pA or None, DC method, relative difference)."""
    corner = common.corner(corner_name)
    cell = common.load_cell(cell_name)
    netlist = kit.write_netlist(cell_name)
    starts = start.Starts(cell, corner, kit.read_header(), netlist, use_cache)
    walk, _ = starts.walk()

    def one(snapshot):
        levels, stored = leakage.snapshot_levels(cell, snapshot)
        label = common.state_label(levels, stored)
        try:
            current, settled = continuation_state(starts, levels, stored, use_cache)
        except spice.DeckError as error:
            print(f"  {cell_name} {label}: {str(error).splitlines()[0][:200]}", file=sys.stderr, flush=True)
            return label, None, None, None
        level = common.output_level(cell, stored, levels)
        for method in ("newton", "gmin"):
            try:
                row = spice.run(leakage.dc_from(cell, corner, netlist, settled, method), use_cache)[0]
            except spice.DeckError:
                continue
            if abs(row["output"] - level * corner.vdd) <= 0.1 * corner.vdd:
                return label, current * 1e12, row["current"] * 1e12, f"{method} from the idle's nets"
        # a DC point from the idle's nets can land in the other stored value; the walk's nets hold it
        current_dc, method, _ = dc_state(cell, corner, netlist, snapshot, starts.walk()[1], use_cache)
        if current_dc is not None:
            return label, current * 1e12, current_dc * 1e12, f"{method} from the walk's nets"
        return label, current * 1e12, None, None

    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(one, walk.results))
    return [(label, cont, dc, method, None if dc is None or cont is None else (cont - dc) / dc)
            for label, cont, dc, method in rows]


def relabel(cell_name, corner_name, path=None, use_cache=True):
    """Leakage rows of a stored label file measured again by each state's method, with the run
    that made them as the file's leakage run line."""
    path = Path(path or f"data/direct/{corner_name}/{cell_name}.csv")
    cell = common.load_cell(cell_name)
    header = kit.read_header()
    indices = common.indices(cell, header)
    rows, file_header = dataset.read(path, indices, cell_name, corner_name, check_leakage=False)
    corner = common.corner(corner_name)
    netlist = kit.write_netlist(cell_name)
    starts = start.Starts(cell, corner, header, netlist, use_cache)
    code = dataset.commit()
    states, missing, used = measure(starts, load_methods(), use_cache)
    kept = [row for row in rows if row[0] != "leakage"]
    fresh = leakage_rows(cell, states, used)
    info = {"leakage_methods": used, "missing_leakage": [common.state_label(*leakage.snapshot_levels(cell, s))
                                                         for s, _ in missing],
            "walk_tolerance": starts.walk_tolerance}
    run = (f"python -m qualtick.leakage label --cell {cell_name} --corner {corner_name}, commit {code}, "
           f"ngspice {spice.ngspice_version()}, {json.dumps(info)}")
    dataset.write(path, kept + fresh, cell_name, corner_name, indices, file_header["run"], leakage_run=run,
                  late_run=file_header.get("late_run"), energy_run=file_header.get("energy_run"))
    return fresh, missing


def leakage_rows(cell, states, used):
    """Label rows of the leakage states, each with its method in the start column."""
    output = common.output_pin(cell)["name"]
    rows = []
    for (levels, stored), power in sorted(states.items()):
        level = common.output_level(cell, stored, levels)
        when = common.when_text(list(levels) + [(output, level)])
        rows.append(("leakage", "", "", "", "leakage_power", when, 0.0, 0.0, power,
                     used[common.state_label(levels, stored)]))
    return rows


def walk_state(cell, label):
    """Input levels and stored value of the leakage state with the given label, from the walk."""
    for levels, stored, measured in leakage.walk_steps(cell):
        if measured and common.state_label(levels, stored) == label:
            return tuple(levels), stored
    raise LeakageError(f"{cell['name']} has no leakage state {label}")


def state_whens(cell_name):
    """The `when` of every leakage state of a cell by its state label."""
    cell = common.load_cell(cell_name)
    output = common.output_pin(cell)["name"]
    found = {}
    for levels, stored, measured in leakage.walk_steps(cell):
        if measured:
            level = common.output_level(cell, stored, levels)
            found[common.state_label(levels, stored)] = common.when_text(list(levels) + [(output, level)])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.leakage")
    commands = parser.add_subparsers(dest="command", required=True)
    chosen = commands.add_parser("decide", help="decide the method of every state at the coldest corner")
    chosen.add_argument("--cells", nargs="+", required=True)
    chosen.add_argument("--out", default=str(METHODS_FILE))
    against = commands.add_parser("compare", help="continuation against Newton DC from the same nets")
    against.add_argument("--corner", default=CHECK_CORNER)
    against.add_argument("--cells", nargs="+", required=True)
    against.add_argument("--write", action="store_true", help=f"write the figures to {CHECK_FILE}")
    again = commands.add_parser("label", help="measure the leakage rows of a stored label file again")
    again.add_argument("--cell", required=True)
    again.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "decide":
            dataset.check_writable(args.out)
            corner_name, decided = decide(args.cells)
            write_methods(corner_name, decided, args.out)
            print(f"wrote {args.out}: " + ", ".join(f"{cell} {sum(m == 'dc' for m in states.values())} dc, "
                                                  f"{sum(m != 'dc' for m in states.values())} continuation"
                                                  for cell, states in decided.items()))
        elif args.command == "compare":
            if args.write:
                dataset.check_writable(CHECK_FILE)
            worst = 0.0
            figures = {}
            print("| cell | state | continuation (pA) | DC from the same nets (pA) | method | difference |")
            print("|---|---|---|---|---|---|")
            failed = False
            for cell in args.cells:
                figures[cell] = {}
                for label, cont, dc, method, share in compare(cell, args.corner):
                    if cont is None:
                        failed = True
                        figures[cell][label] = {"continuation": "failed", "dc": "", "difference": "failed"}
                        print(f"| {cell} | {label} | failed | | | |")
                        continue
                    if share is None:
                        failed = True
                        figures[cell][label] = {"continuation": round(cont, 4), "dc": "", "difference": "none"}
                        print(f"| {cell} | {label} | {cont:.5g} | no DC point | | |")
                        continue
                    worst = max(worst, abs(share))
                    figures[cell][label] = {"continuation": round(cont, 4), "dc": round(dc, 4),
                                            "difference": round(share, 6), "dc_method": method}
                    print(f"| {cell} | {label} | {cont:.5g} | {dc:.5g} | {method} | {share:+.3%} |")
            print(f"largest difference {worst:.3%}, allowed {AGREEMENT:.0%}")
            if args.write:
                write_check(args.corner, figures)
                print(f"wrote {CHECK_FILE}")
            return 1 if failed or worst > AGREEMENT else 0
        else:
            path = f"data/direct/{args.corner}/{args.cell}.csv"
            dataset.check_writable(path)
            fresh, missing = relabel(args.cell, args.corner, path)
            print(f"wrote {path}: {len(fresh)} leakage states")
            for snapshot, reason in missing:
                print(f"leakage: state left out: {reason}", file=sys.stderr)
            return 1 if missing else 0
    except (kit.KitError, spice.DeckError, dataset.DatasetError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
