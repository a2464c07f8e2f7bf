# Cost of one deck of each kind
import sys

from . import arcs, kit, spice


def measure(cell_name, corner_name):
    """Seconds of one ngspice process per deck kind, run one at a time and without the cache."""
    cell = arcs.load_cell(cell_name)
    corner = arcs.load_corners()[corner_name]
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name)
    slews = header.templates["delay_template_7x7"]["index_1"]
    loads = header.templates["delay_template_7x7"]["index_2"]
    rows = []
    deck = arcs.clock_to_output(cell, corner, header, netlist, [slews[-1]], loads)
    spice.run(deck, use_cache=False)
    rows.append(("clock_to_output, 7 loads at 320 ps", deck.seconds, len(loads), len(loads)))
    for arc in cell["constraint"]:
        deck = arcs.constraint(cell, corner, header, netlist, arc, "rise_constraint", slews[-1], slews)
        spice.run(deck, use_cache=False)
        trials = sum(r["trials"] for r in deck.results) + 2 * len(deck.results)
        rows.append((f"{arc['timing_type']} rise_constraint, 7 points at 320 ps on {arc['pin']}",
                     deck.seconds, len(deck.results), trials))
    deck = arcs.capacitance(cell, corner, header, netlist, slews)
    spice.run(deck, use_cache=False)
    rows.append(("capacitance and passive power, 7 slews", deck.seconds, len(slews), len(slews)))
    walk, nodes = arcs.leakage_walk(cell, corner, header, netlist)
    spice.run(walk, use_cache=False)
    rows.append(("leakage walk", walk.seconds, 1, 1))
    total, failed = 0.0, 0
    for snapshot in walk.results:
        state = arcs.leakage_state(cell, corner, netlist, snapshot, nodes)
        # a state without a DC solution still costs its run, so it is timed and counted
        try:
            spice.run(state, use_cache=False)
        except spice.DeckError:
            failed += 1
        total += state.seconds
    rows.append((f"leakage DC points, plain Newton start, {failed} without a solution", total,
                 len(walk.results), len(walk.results)))
    return rows


def main(cell_name, corner_name):
    print(f"| deck | seconds | points | transients | seconds per transient |")
    print(f"|---|---|---|---|---|")
    for name, seconds, points, runs in measure(cell_name, corner_name):
        print(f"| {name} | {seconds:.1f} | {points} | {runs:g} | {seconds / runs:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
