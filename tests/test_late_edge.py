# Written hold against a plain transient whose data moved late in the clock-low phase
from pathlib import Path

import pytest

from qualtick import dataset, kit, spice
from qualtick.decks import common, constraint

CORNER = "tt_0p50v_125c_dvth50_direct"
PUSHOUT = 0.10


def edge(header, t50, slew, rising, vdd):
    points = header.waveform(slew)
    half = next(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
                for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 <= 0.5 <= v1)
    return [(t50 + t - half, vdd * (share if rising else 1 - share)) for t, share in points]


def pwl(start_level, edges, vdd):
    points = [(0.0, start_level * vdd)]
    for found in edges:
        points += found
    return "PWL(" + " ".join(f"{t:.4f}p {v:.6g}" for t, v in points) + ")"


def plain_hold_deck(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew, previous_ps, skews):
    """One instance of the cell per skew, from a DC point with no node set: a clock cycle of half
    period H whose first rise captures the constrained pin's new value, the pin back at its old
    value previous_ps before the measured clock edge (CLK low), then the measured rise and the pin
    moving to its new value at the skew after it. Every edge follows the kit's driver waveform at
    the index slews; the output carries the constraint decks' load; the step is at most 1 ps."""
    half_period = constraint.history_half(corner, header)
    wave = common.Wave(header, corner.vdd)
    _, high, _ = constraint.timeline(corner, wave, d_slew, clock_slew)
    first = 100.0
    measured = first + 2 * half_period
    vdd = corner.vdd
    new = 1 if table == "rise_constraint" else 0
    old = 1 - new
    clock = pwl(0, [edge(header, first, clock_slew, True, vdd),
                    edge(header, first + half_period, clock_slew, False, vdd),
                    edge(header, measured, clock_slew, True, vdd),
                    edge(header, measured + high, clock_slew, False, vdd)], vdd)
    pins = dict(constraint.side_levels(cell, arc, side))
    lines = [f"* {cell['name']} {arc['pin']} {arc['timing_type']} {table}, plain transient, previous edge "
             f"{previous_ps:g} ps before the measured edge",
             f".param dvth={corner.dvth:g}", f".include {kit.model_path(corner.process)}",
             f".include {Path(netlist).resolve()}", f".temp {corner.temp:g}", ".options abstol=1e-11",
             f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0", f"V{arc['related_pin']} {arc['related_pin']} 0 {clock}"]
    lines += [f"V{name} {name} 0 {level * vdd:g}" for name, level in pins.items()]
    load = header.templates["delay_template_7x7"]["index_2"][0]
    output = arc["output"]
    after = common.output_level(cell, constraint.captured_value(cell, arc, table, side),
                                constraint.window_levels(arc, constraint.start_levels(cell, arc, table, side)[0]))
    direction = "rise" if after else "fall"
    window_end = measured + high - 0.5 * clock_slew
    for number, skew in enumerate(skews):
        data = pwl(new, [edge(header, measured - previous_ps, d_slew, bool(old), vdd),
                         edge(header, measured + skew, d_slew, bool(new), vdd)], vdd)
        ports = {**{name: f"{name}{number}" if name in (arc["pin"], output) else name for name in cell["ports"]}}
        lines.append(f"V{arc['pin']}{number} {arc['pin']}{number} 0 {data}")
        lines.append(f"X{number} {' '.join(ports[name] for name in cell['ports'])} {cell['kit_name']}")
        lines.append(f"C{number} {output}{number} 0 {load:g}f")
    stop = window_end + 20
    control = [".control", f"tran 1p {stop:.1f}p 0 1p"]
    rail = 0.9 * vdd if after else 0.1 * vdd
    extreme = "min" if after else "max"
    for number in range(len(skews)):
        out = f"{output}{number}"
        control += [
            f"let d{number} = -1", f"let s{number} = -1",
            f"meas tran d{number} trig v({arc['related_pin']}) val={vdd / 2:g} rise=2 "
            f"targ v({out}) val={vdd / 2:g} {direction}=1 td={measured - 50:.1f}p",
            f"meas tran s{number} trig v({out}) val={vdd / 2:g} {direction}=1 td={measured - 50:.1f}p "
            f"targ v({out}) val={rail:g} {direction}=1 td={measured - 50:.1f}p",
            f"meas tran b{number} find v({out}) at={measured - 50:.1f}p",
        ]
    # past the latest passing crossing (the limit) and twice the reference's settling, each output
    # must stay at its new level to the window's end
    control += [f"let since = {measured:.4f}e-12 + {1 + PUSHOUT:g} * d0 + 2 * s0", 'set since = "$&since"']
    for number in range(len(skews)):
        out = f"{output}{number}"
        control += [
            f"meas tran e{number} {extreme} v({out}) from=$since to={window_end:.1f}p",
            f'echo "RESULT kind plain number {number} delay $&d{number} settle $&s{number} before $&b{number} '
            f'extreme $&e{number}"',
        ]
    deck = spice.Deck(f"{cell['name']} plain late edge {arc['timing_type']} {table} {previous_ps:g}",
                      "\n".join(lines + control + [".endc", ".end", ""]), Path(netlist), corner.process)
    return deck, after


def verdicts(rows, after, vdd):
    """Per trial after the first (the far skew, the reference): the delay, and whether the trial
    passes: the output crosses half the supply within 1.1 times the reference delay and stays past
    the rail share from then on to the window's end."""
    found = {int(r["number"]): r for r in rows}
    reference = found[0]["delay"] * 1e12
    if reference <= 0:
        raise AssertionError("no output edge at the far skew")
    out = []
    for number in sorted(found)[1:]:
        row = found[number]
        delay = row["delay"] * 1e12
        held = row["extreme"] > 0.9 * vdd if after else row["extreme"] < 0.1 * vdd
        out.append((delay, 0 < delay <= (1 + PUSHOUT) * reference and held))
    return reference, out


# The fault of the issue "SDFHx2 hold at 0.50 V, 125 C is 3.5 to 7 ps short of what the cell needs":
# D of SDFHx2 (SE and SI low) back at 1 in the middle of the clock-low phase, 1138 ps before the
# measured edge at this corner, needs 63.75 ps of fall hold at 320/320 ps; the label was 57.5 ps.
LATE_MISS = pytest.mark.xfail(reason="listed miss: the written hold does not cover D's previous edge in the "
                                     "clock-low phase (signoff/pending, plan:late/SDFHx2)", strict=True)


@pytest.mark.parametrize("name, pin, when, table, d_slew, clock_slew", [
    pytest.param("SDFHx2", "D", "(!SE * !SI)", "fall_constraint", 320.0, 320.0, marks=LATE_MISS),
])
def test_written_hold_holds_with_the_previous_edge_in_the_clock_low_phase(name, pin, when, table, d_slew,
                                                                          clock_slew, header):
    corner = common.corner(CORNER)
    cell = common.load_cell(name)
    arc = next(a for a in cell["constraint"] if a["pin"] == pin and a["timing_type"] == "hold_rising")
    side = next(s for s in arc.get("sides") or [{}] if constraint.side_when(s) == when) or None
    rows, _ = dataset.read(f"data/direct/{CORNER}/{name}.csv", common.indices(cell, header), name, CORNER)
    first, second, values = dataset.table(dataset.larger_of_starts(rows), "constraint", pin, "CLK", "hold_rising",
                                          table, when)
    written = values[first.index(d_slew)][second.index(clock_slew)]
    half_period = constraint.history_half(corner, header)
    far = constraint.far_skew(corner, d_slew, clock_slew)
    netlist = kit.write_netlist(name)
    deck, after = plain_hold_deck(cell, corner, header, netlist, arc, table, side, d_slew, clock_slew,
                                  0.5 * half_period, [far, written])
    rows = spice.run(deck, use_cache=False, expected=2)
    reference, [(delay, passes)] = verdicts(rows, after, corner.vdd)
    print(f"{name} {pin} hold {table} when {when} at {d_slew:g}/{clock_slew:g} ps, previous edge "
          f"{0.5 * half_period:g} ps before the measured edge: reference {reference:.2f} ps at {far:g} ps, "
          f"{delay:.2f} ps at the written {written:g} ps (limit {(1 + PUSHOUT) * reference:.2f} ps): "
          f"{'passes' if passes else 'fails'}")
    assert passes
