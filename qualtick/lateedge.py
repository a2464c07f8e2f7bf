# Setup and hold against a late previous edge of the constrained pin, by plain transients
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dataset, kit, spice
from .decks import common, constraint

PUSHOUT = 0.10
STEP_PS = 0.25
# skews per ngspice run of the bisection: one instance of the cell each, beside the far-skew one
PER_RUN = 3
# a bisection that has not closed to STEP_PS after this many runs is undecided, and fails
RUN_LIMIT = 12


class LateError(Exception):
    pass


def edge(header, t50, slew, rising, vdd):
    """(time, volts) points of one edge that follows the kit's driver waveform, 50 % at t50, in ps."""
    points = header.waveform(slew)
    half = next(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
                for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 <= 0.5 <= v1)
    return [(t50 + t - half, vdd * (share if rising else 1 - share)) for t, share in points]


def pwl(start_level, edges, vdd):
    points = [(0.0, start_level * vdd)]
    for found in edges:
        points += found
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise LateError("two edges of one source overlap")
    return "PWL(" + " ".join(f"{t:.4f}p {v:.6g}" for t, v in points) + ")"


def data_edges(header, corner, arc, table, d_slew, first, half_period, measured, previous_ps, skew):
    """Edges of the constrained pin, and its level before them. The cycle's first clock rise captures
    the value opposite to the one the measured edge must leave stored; the pin is at its new level
    from the middle of that clock-high phase at the latest, moves back to its old level previous_ps
    before the measured clock edge, then to its new level at the skew (before the clock edge for
    setup, after it for hold). Where the measured edge comes before the clock edge, the previous
    edge lies at least one full ramp before it, so the two never overlap."""
    vdd = corner.vdd
    new = 1 if table == "rise_constraint" else 0
    old = 1 - new
    wave = common.Wave(header, vdd)
    ramp = wave.start(d_slew) + wave.end(d_slew) + 1.0
    setup = arc["timing_type"].startswith("setup")
    previous_ps = max(previous_ps, (skew if setup else -skew) + ramp)
    if setup:
        # the cycle captures the old value, and the pin moves to the new one with CLK high
        return old, [edge(header, first + 0.5 * half_period, d_slew, bool(new), vdd),
                     edge(header, measured - previous_ps, d_slew, bool(old), vdd),
                     edge(header, measured - skew, d_slew, bool(new), vdd)]
    return new, [edge(header, measured - previous_ps, d_slew, bool(old), vdd),
                 edge(header, measured + skew, d_slew, bool(new), vdd)]


def measured_edge(corner, header, clock_slew):
    """50 % time of the plain transient's measured clock rise, in ps: 100 ps and the clock's ramp
    to the cycle's first rise, then two half periods H."""
    return 100.0 + common.Wave(header, corner.vdd).start(clock_slew) + 2 * constraint.history_half(corner, header)


def plain_deck(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps, skews,
               deadline_ps=None):
    """One instance of the cell per skew, from a DC point with no node set: a clock cycle of half
    period H, the constrained pin's previous edge previous_ps before the measured clock rise, then
    the measured rise and the pin's measured edge at the skew. Every edge follows the kit's driver
    waveform at the index slews; the output carries the constraint decks' load; the step is at most
    1 ps. The output must hold its new rail from deadline_ps to the window's end; where none is
    given, the deadline is the first instance's own (the far skew's, as in plain_rows). Returns the
    deck and the output's level after a passing trial. At tt the DC point of three DFFHQNx1 in one
    deck failed (Newton, gmin and source stepping, and the transient op) where that of one
    converged, so the check runs one skew per deck (plain_rows)."""
    if constraint.closing_edge_falls(arc):
        raise LateError(f"{cell['name']} {arc['pin']} {arc['timing_type']}: no plain transient for a "
                        "falling closing edge")
    if constraint.event_kind(arc, table) != "clock_to_output":
        raise LateError(f"{cell['name']} {arc['pin']} {arc['timing_type']} {table}: no plain transient for "
                        f"the event {constraint.event_kind(arc, table)}")
    half_period = constraint.history_half(corner, header)
    wave = common.Wave(header, corner.vdd)
    _, high, _ = constraint.timeline(corner, wave, d_slew, clock_slew)
    measured = measured_edge(corner, header, clock_slew)
    first = measured - 2 * half_period
    vdd = corner.vdd
    clock = pwl(0, [edge(header, first, clock_slew, True, vdd),
                    edge(header, first + half_period, clock_slew, False, vdd),
                    edge(header, measured, clock_slew, True, vdd),
                    edge(header, measured + high, clock_slew, False, vdd)], vdd)
    lines = [f"* {cell['name']} {arc['pin']} {arc['timing_type']} {table}, plain transient, previous edge "
             f"{previous_ps:g} ps before the measured edge, {corner.name}",
             f".param dvth={corner.dvth:g}", f".include {kit.model_path(corner.process)}",
             f".include {Path(netlist).resolve()}", f".temp {corner.temp:g}", ".options abstol=1e-11",
             f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0", f"V{arc['related_pin']} {arc['related_pin']} 0 {clock}"]
    lines += [f"V{name} {name} 0 {level * vdd:g}" for name, level in constraint.side_levels(cell, arc, side)]
    load = header.templates["delay_template_7x7"]["index_2"][0]
    output = arc["output"]
    levels, _ = constraint.start_levels(cell, arc, table, side)
    after = common.output_level(cell, constraint.captured_value(cell, arc, table, side),
                                constraint.window_levels(arc, levels))
    direction = "rise" if after else "fall"
    window_end = measured + high - 0.5 * clock_slew
    for number, skew in enumerate(skews):
        start_level, edges = data_edges(header, corner, arc, table, d_slew, first, half_period, measured,
                                        previous_ps, skew)
        ports = {name: f"{name}{number}" if name in (arc["pin"], output) else name for name in cell["ports"]}
        lines.append(f"V{arc['pin']}{number} {arc['pin']}{number} 0 {pwl(start_level, edges, vdd)}")
        lines.append(f"X{number} {' '.join(ports[name] for name in cell['ports'])} {cell['kit_name']}")
        lines.append(f"C{number} {output}{number} 0 {load:g}f")
    stop = window_end + 20
    rail = 0.9 * vdd if after else 0.1 * vdd
    # a transient that ngspice stops (timestep too small, seen at tt on SDFHx2 with a 1 ps step) runs
    # again at two finer steps; the runner matches the stops against the count in the RESULT line
    control = [".control", "set ab = 0", f"tran 1p {stop:.1f}p 0 1p"]
    for retry in ("0.5p", "0.2p"):
        control += ["let tend = time[length(time) - 1]", f"if tend lt {stop * 0.999e-12:.6g}",
                    "  let abv = $ab + 1", '  set ab = "$&abv"', f"  tran {retry} {stop:.1f}p 0 {retry}", "end"]
    for number in range(len(skews)):
        out = f"{output}{number}"
        control += [
            f"let try_d{number} = -1", f"let try_s{number} = -1",
            f"meas tran try_d{number} trig v({arc['related_pin']}) val={vdd / 2:g} rise=2 "
            f"targ v({out}) val={vdd / 2:g} {direction}=1 td={measured - 50:.1f}p",
            f"meas tran try_s{number} trig v({out}) val={vdd / 2:g} {direction}=1 td={measured - 50:.1f}p "
            f"targ v({out}) val={rail:g} {direction}=1 td={measured - 50:.1f}p",
            f"meas tran b{number} find v({out}) at={measured - 50:.1f}p",
        ]
    # past the latest passing crossing (the limit) and twice the reference's settling, each output
    # must stay at its new level to the window's end
    extreme = "min" if after else "max"
    if deadline_ps is None:
        control += [f"let since = {measured:.4f}e-12 + {1 + PUSHOUT:g} * try_d0 + 2 * try_s0", 'set since = "$&since"']
    else:
        control += [f"set since = {deadline_ps * 1e-12:.8g}"]
    for number in range(len(skews)):
        out = f"{output}{number}"
        control += [f"meas tran try_e{number} {extreme} v({out}) from=$since to={window_end:.1f}p",
                    f'echo "RESULT kind plain number {number} delay $&try_d{number} settle $&try_s{number} '
                    f'before $&b{number} extreme $&try_e{number}{" aborts $ab" if number == 0 else ""}"']
    name = (f"{cell['name']} plain late edge {arc['pin']} {arc['timing_type']} {table}"
            f"{' when ' + constraint.side_when(side) if side else ''} {d_slew:g}/{clock_slew:g} "
            f"previous {previous_ps:g} {corner.name}")
    deck = spice.Deck(name, "\n".join(lines + control + [".endc", ".end", ""]), Path(netlist), corner.process)
    return deck, after


def verdicts(rows, after, vdd):
    """The reference delay (the first instance, at the far skew) and, per later instance, (delay,
    passes): a trial passes when the output starts at its old level (the other one than after), crosses half the supply within
    1.1 times the reference delay and stays past the rail share from then to the window's end. A
    missing or garbled row fails."""
    found = {}
    for row in rows:
        try:
            found[int(row["number"])] = {key: float(row[key]) for key in ("delay", "settle", "before", "extreme")}
        except (KeyError, TypeError, ValueError) as error:
            raise LateError(f"a plain transient row does not parse ({error}): {row}")
    if sorted(found) != list(range(len(found))) or len(found) < 2:
        raise LateError(f"plain transient rows {sorted(found)}: the far skew and at least one trial are due")
    reference = found[0]["delay"] * 1e12
    if reference <= 0 or found[0]["settle"] <= 0:
        raise LateError("no output edge at the far skew")
    out = []
    for number in range(1, len(found)):
        row = found[number]
        started = abs(row["before"] - (1 - after) * vdd) < 0.1 * vdd
        if not started:
            raise LateError(f"trial {number}: the output was not at its old level before the measured edge")
        delay = row["delay"] * 1e12
        held = row["extreme"] > 0.9 * vdd if after else row["extreme"] < 0.1 * vdd
        out.append((delay, 0 < delay <= (1 + PUSHOUT) * reference and held))
    return reference, out


def plain_rows(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps, skews,
               use_cache=True):
    """The rows of plain transients at the far skew and then at each skew, one deck each, numbered
    in that order, and the output's level after a passing trial. The far skew's deck runs first, and
    its delay and settling set every trial's deadline, as the constraint decks' reference does."""
    far = constraint.far_skew(corner, d_slew, clock_slew)
    reference, after = plain_deck(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps,
                                  [far])
    first = spice.run(reference, use_cache, expected=1)[0]
    try:
        deadline = (measured_edge(corner, header, clock_slew) + 1e12 * ((1 + PUSHOUT) * float(first["delay"])
                                                                       + 2 * float(first["settle"])))
    except (KeyError, TypeError, ValueError) as error:
        raise LateError(f"the far skew's row does not parse ({error}): {first}")
    decks = [plain_deck(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps, [skew],
                        deadline)[0] for skew in skews]
    with ThreadPoolExecutor(max_workers=max(1, len(decks))) as pool:
        found = list(pool.map(lambda deck: spice.run(deck, use_cache, expected=1)[0], decks))
    rows = [dict(row, number=number) for number, row in enumerate([first] + found)]
    return rows, after


def trial_verdicts(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps, skews):
    """(reference delay, [(delay, passes)] per skew) from plain transients."""
    rows, after = plain_rows(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps, skews)
    return verdicts(rows, after, corner.vdd)


def bisect(passes, low, high, step=STEP_PS, per_run=PER_RUN, limit=RUN_LIMIT):
    """The least skew on the step's grid at which a trial passes, between low (fails) and high
    (passes), where passes(skews) gives one verdict per skew; each call is one run. The ends are
    checked first; an end on the wrong side, or a bracket not closed within limit runs, fails."""
    low, high = step * round(low / step), step * round(high / step)
    if high <= low:
        raise LateError(f"bracket {low:g} to {high:g} ps is empty")
    ends = passes([low, high])
    if ends[0]:
        raise LateError(f"the low end {low:g} ps already passes")
    if not ends[1]:
        raise LateError(f"the high end {high:g} ps still fails")
    runs = 1
    while high - low > step + 1e-9:
        if runs >= limit:
            raise LateError(f"bracket {low:g} to {high:g} ps not closed within {limit} runs")
        cells = round((high - low) / step)
        skews = sorted({low + step * max(1, min(cells - 1, round(cells * k / (per_run + 1))))
                        for k in range(1, per_run + 1)})
        found = passes(skews)
        runs += 1
        for skew, ok in zip(skews, found):
            if ok:
                high = min(high, skew)
        low = max([low] + [skew for skew, ok in zip(skews, found) if not ok and skew < high])
    return high


def needed(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps, low, high):
    """Least passing skew (ps, on the 0.25 ps grid) with the previous edge previous_ps before the
    measured clock edge."""
    def passes(skews):
        _, found = trial_verdicts(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps,
                                  skews)
        return [ok for _, ok in found]
    return bisect(passes, low, high)


def bound(value):
    """The specification's error bound of a figure: 5 % of it or 2 ps, whichever is larger."""
    return max(0.05 * abs(value), 2.0)


def positions(corner, header, d_slew, clock_slew):
    """Previous-edge positions of the check, in ps before the measured clock edge, by name: the late
    start's (the far skew, or a full ramp where that is longer), the middle of the clock-low phase,
    and the earliest in that phase, where the pin's ramp starts as the previous clock edge's ends
    (an edge at the clock's own 50 % point stopped ngspice at tt with a timestep too small)."""
    wave = common.Wave(header, corner.vdd)
    half_period = constraint.history_half(corner, header)
    return {"late": constraint.late_gap(corner, wave, d_slew, clock_slew), "0.5H": 0.5 * half_period,
            "after the clock fall": half_period - wave.end(clock_slew) - wave.start(d_slew)}


def tables(cell):
    """(arc, table, side) of every setup and hold table at a rising clock edge whose passing trial
    moves the output, first side state of each arc only."""
    found = []
    for arc in cell.get("constraint", []):
        if constraint.closing_edge_falls(arc):
            continue
        side = (arc.get("sides") or [{}])[0] or None
        for table in ("rise_constraint", "fall_constraint"):
            if constraint.event_kind(arc, table) == "clock_to_output":
                found.append((arc, table, side))
    return found


def sweep(cell_name, corner_name, d_slew, clock_slew, workers=None):
    """Least passing skew of each table of the cell at one entry, per previous-edge position, as
    rows (pin, timing_type, table, when, position, previous ps, needed ps). Each bisection runs from
    half the far skew below zero to half the far skew above it."""
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    far = constraint.far_skew(corner, d_slew, clock_slew)
    jobs = [(arc, table, side, name, previous) for arc, table, side in tables(cell)
            for name, previous in positions(corner, header, d_slew, clock_slew).items()]

    def one(job):
        arc, table, side, name, previous = job
        value = needed(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous,
                       -0.5 * far, 0.5 * far)
        return (arc["pin"], arc["timing_type"], table, constraint.side_when(side), name, round(previous, 2), value)
    with ThreadPoolExecutor(max_workers=workers or spice.slot_count()) as pool:
        return list(pool.map(one, jobs))


def compare(rows, labels, d_slew, clock_slew):
    """Per sweep row: (row, written, shortfall, covers), where the shortfall is needed less written
    and the written value covers the position when the shortfall is within the specification's
    bound of the needed value. An entry that the labels lack fails."""
    merged = dataset.larger_of_starts(labels)
    written = {row[1:8]: row[8] for row in merged if row[0] == "constraint"}
    out = []
    for row in rows:
        pin, timing_type, table, when, _, _, value = row
        key = (pin, "CLK", timing_type, table, when, d_slew, clock_slew)
        if key not in written:
            raise LateError(f"the labels hold no {pin} {timing_type} {table} {when} at {d_slew:g}/{clock_slew:g}")
        shortfall = value - written[key]
        out.append((row, written[key], shortfall, shortfall <= bound(value)))
    return out


def report(found, corner_name, entry, run):
    """Markdown of one corner's check, cell by cell; found maps a cell to its compare rows."""
    lines = [f"## {corner_name}, entry {entry[0]:g}/{entry[1]:g} ps", "",
             f"Run: {run}", "",
             "| cell | table | previous edge | ps before the clock edge | needed (ps) | written (ps) | short by (ps) "
             "| within 5 % or 2 ps |", "|---|---|---|---|---|---|---|---|"]
    for cell, rows in found.items():
        for (pin, timing_type, table, when, name, previous, value), written, shortfall, covers in rows:
            lines.append(f"| {cell} | {pin} {timing_type} {table}{' when ' + when if when else ''} | {name} | "
                         f"{previous:g} | {value:g} | {written:g} | {max(shortfall, 0):g} | "
                         f"{'yes' if covers else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.lateedge",
                                     description="least passing setup and hold by plain transients with the "
                                                 "constrained pin's previous edge late, in the middle of the "
                                                 "clock-low phase and just after the previous clock fall, against the "
                                                 "written values")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--entry", default="320/320", help="constrained-pin and clock slews, ps")
    parser.add_argument("--data", default="data/direct")
    parser.add_argument("--report", help="also write the table to this file, with a title that names its generator")
    parser.add_argument("--append", action="store_true", help="add the table to the report instead of starting it")
    args = parser.parse_args(argv)
    try:
        try:
            d_slew, clock_slew = (float(x) for x in args.entry.split("/"))
        except ValueError:
            raise LateError(f"--entry {args.entry!r} is not CONSTRAINED/CLOCK in ps")
        header = kit.read_header()
        found, misses = {}, 0
        for name in args.cells:
            cell = common.load_cell(name)
            labels, _ = dataset.read(Path(args.data) / args.corner / f"{name}.csv", common.indices(cell, header),
                                     name, args.corner)
            found[name] = compare(sweep(name, args.corner, d_slew, clock_slew), labels, d_slew, clock_slew)
            misses += sum(1 for *_, covers in found[name] if not covers)
    except (ValueError, kit.KitError, dataset.DatasetError, spice.DeckError, LateError) as error:
        print(f"lateedge: {error}", file=sys.stderr)
        return 1
    run = (f"python -m qualtick.lateedge {args.corner} {' '.join(args.cells)} --entry {args.entry}, "
           f"commit {dataset.commit()}, ngspice {spice.ngspice_version()}")
    text = report(found, args.corner, (d_slew, clock_slew), run)
    print(text)
    if args.report:
        dataset.write_report(
            args.report, "Setup and hold against a late previous edge",
            "Generated by `python -m qualtick.lateedge` (the run line of each section); do not edit. Each figure "
            "is the least passing skew, on the 0.25 ps grid, of plain transients from a DC point with no node "
            "set, one instance of the cell per deck: a clock cycle of half period H whose first rise captures "
            "the value opposite to the measured one, the constrained pin back at its old level the given time "
            "before the measured clock edge (for a setup, no later than one full ramp before its own measured "
            "edge), 1 ps steps, the pushout of 10 % and the output held at its new rail from the far skew's "
            "settling deadline to the window's end. "
            "The positions are the late start's (the far skew, or the pin's full ramp where longer), the middle "
            "of the clock-low phase (0.5H), and the earliest in that phase, where the pin's ramp starts as the "
            "previous clock fall's ends. Only tables whose passing trial moves the output are searched, in the "
            "first side state of each arc. The written value is the library's (the largest of the entry's "
            "starts); it covers a position where it is short by no more than 5 % of the need or 2 ps.",
            text, args.append)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
