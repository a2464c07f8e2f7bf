# Command line
import argparse
import json
import sys

from . import characterise, dataset, kit, search, spice
from .decks import common


def main(argv=None):
    parser = argparse.ArgumentParser(prog="qualtick")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="measure a cell at a corner and store its labels")
    run.add_argument("--cell", required=True)
    run.add_argument("--corner", required=True)
    run.add_argument("--no-cache", action="store_true")
    low, high = search.PUSHOUT_RANGE
    run.add_argument("--pushout", type=float, default=0.10,
                     help=f"clock-to-output pushout that ends a constraint, {low:.2f} to {high:.2f}")
    run.add_argument("--without-leakage", action="store_true", help="leave the leakage states out")
    run.add_argument("--out", help="label file (default data/direct/CORNER/CELL.csv)")
    run.add_argument("--keep-going", action="store_true",
                     help="write the labels of the decks that finished, name the others and exit 1")
    late = commands.add_parser("late", help="add the late start to the holds of a file labelled before it")
    late.add_argument("--cell", required=True)
    late.add_argument("--corner", required=True)
    late.add_argument("--pushout", type=float, default=0.10,
                      help=f"clock-to-output pushout that ends a constraint, {low:.2f} to {high:.2f}")
    late.add_argument("--data", default="data/direct", help="folder of the label files")
    late.add_argument("--keep-going", action="store_true",
                      help="leave out the tables whose late decks fail, name them and exit 1")
    energy = commands.add_parser("energy", help="measure again, in each state of the pins that decide it, the "
                                                "energy of every pin whose energy_over the cell names")
    energy.add_argument("--cell", required=True)
    energy.add_argument("--corner", required=True)
    energy.add_argument("--data", default="data/direct", help="folder of the label files")
    lib = commands.add_parser("liberty", help="write a corner's library from stored labels")
    lib.add_argument("--corner", required=True)
    lib.add_argument("--cells", nargs="+", required=True)
    netlist = commands.add_parser("netlist", help="write the ngspice-ready netlists of kit cells")
    netlist.add_argument("--cells", nargs="+", required=True)
    replay = commands.add_parser("replay", help="simulate the fixed sample of stored labels again")
    replay.add_argument("--sample", default="tests/cases/replay_sample.toml")
    shift = commands.add_parser("dvth", help="check the threshold shift of the device knob by Id-Vg sweeps")
    shift.add_argument("--plot", help="write the Id-Vg curves at 25 C to this PNG file")
    args = parser.parse_args(argv)

    # refuse a bad pushout or output path before any deck runs or any file is written
    if args.command in ("characterise", "late", "energy"):
        path = (args.out if args.command == "characterise" else None) or \
            f"{getattr(args, 'data', 'data/direct')}/{args.corner}/{args.cell}.csv"
        try:
            if args.command != "energy":
                search.check_pushout(args.pushout)
            dataset.check_writable(path)
        except (ValueError, dataset.DatasetError) as error:
            print(f"qualtick: {error}", file=sys.stderr)
            return 1

    try:
        if args.command == "characterise":
            # the code that makes the labels is the code at the start of the run
            code = dataset.commit()
            rows, info = characterise.characterise(args.cell, args.corner, use_cache=not args.no_cache,
                                                   pushout=args.pushout, with_leakage=not args.without_leakage,
                                                   keep_going=args.keep_going)
            indices = common.indices(common.load_cell(args.cell), kit.read_header())
            run_text = (f"python -m qualtick characterise --cell {args.cell} --corner {args.corner} "
                        f"--pushout {args.pushout:g}{' --without-leakage' if args.without_leakage else ''}"
                        f"{' --keep-going' if args.keep_going else ''}, "
                        f"commit {code}, ngspice {spice.ngspice_version()}, {json.dumps(info)}")
            dataset.write(path, rows, args.cell, args.corner, indices, run_text)
            print(f"wrote {path}: {len(rows)} labels, {json.dumps(info)}")
            if info["failed_decks"]:
                print(f"qualtick: {len(info['failed_decks'])} decks failed and their labels are left out: "
                      + ", ".join(info["failed_decks"]), file=sys.stderr)
                return 1
        elif args.command == "late":
            code = dataset.commit()
            cell = common.load_cell(args.cell)
            indices = common.indices(cell, kit.read_header())
            rows, found = dataset.read(path, indices, args.cell, args.corner)
            rows, info = characterise.add_late(args.cell, args.corner, rows, pushout=args.pushout,
                                               keep_going=args.keep_going)
            late_text = (f"python -m qualtick late --cell {args.cell} --corner {args.corner} --pushout "
                         f"{args.pushout:g}{' --keep-going' if args.keep_going else ''}, commit {code}, "
                         f"ngspice {spice.ngspice_version()}, {json.dumps(info)}")
            dataset.write(path, rows, args.cell, args.corner, indices, found["run"], found.get("leakage_run"),
                          late_text, found.get("energy_run"))
            print(f"wrote {path}: {len(rows)} labels, {json.dumps(info)}")
            if info["failed_tables"]:
                print(f"qualtick: {len(info['failed_tables'])} tables failed and are left out: "
                      + ", ".join(info["failed_tables"]), file=sys.stderr)
                return 1
        elif args.command == "energy":
            code = dataset.commit()
            common.corner(args.corner)
            indices = common.indices(common.load_cell(args.cell), kit.read_header())
            rows, found = dataset.read(path, indices, args.cell, args.corner)
            rows, info = characterise.add_energy(args.cell, args.corner, rows)
            energy_text = (f"python -m qualtick energy --cell {args.cell} --corner {args.corner}, commit {code}, "
                           f"ngspice {spice.ngspice_version()}, {json.dumps(info)}")
            dataset.write(path, rows, args.cell, args.corner, indices, found["run"], found.get("leakage_run"),
                          found.get("late_run"), energy_text)
            print(f"wrote {path}: {len(rows)} labels, {json.dumps(info)}")
        elif args.command == "liberty":
            from . import liberty

            # check the corner and every cell before the first label file is read
            common.corner(args.corner)
            for cell in args.cells:
                common.load_cell(cell)
            path = liberty.write_corner(args.corner, args.cells)
            print(f"wrote {path}")
        elif args.command == "netlist":
            # check every name before the first netlist is written
            text = kit.netlist_path().read_text()
            for cell in args.cells:
                kit.subckt_ports(cell, text)
            for cell in args.cells:
                print(f"wrote {kit.write_netlist(cell)}")
        elif args.command == "replay":
            from . import replay
            return replay.main(args.sample)
        elif args.command == "dvth":
            from . import dvth
            return dvth.main(args.plot)
    except (kit.KitError, spice.DeckError, dataset.DatasetError, common.LogicError) as error:
        print(f"qualtick: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
