# Energy over clock cycles against the sum a power tool takes from the library
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, dataset, kit, spice, table
from .decks import clock_to_output, common, start
from .lateedge import LateError, edge, pwl

BOUND_PCT = 5.0
# input slew (ps) and load (fF, times the cell's load scale) of each point
POINTS = ((5.0, 0.72), (40.0, 5.76), (320.0, 46.08))
# share of the half period that each energy label integrates after its input edge starts
EVENT_SHARE = 0.9
LEAKAGE_SHARE = 0.3
SLEW_AXES = ("input_transition_time", "input_net_transition")
LOAD_AXES = ("total_output_net_capacitance",)


class CycleError(Exception):
    pass


# Liberty reading

TOKEN = re.compile(r'(?P<space>[ \t\r\n]+|\\[ \t]*\r?\n|/\*.*?\*/)|"(?P<text>[^"]*)"|(?P<word>[^\s(){}:;,"\\]+)'
                   r'|(?P<mark>[(){}:;,])', re.S)


@dataclass
class Group:
    name: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, name):
        return [group for group in self.groups if group.name == name]


def tokens(text):
    """(kind, text, line) of every word, quoted text and mark; anything else fails."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CycleError(f"Liberty line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            found.append((kind, match.group(kind), line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


def parse_liberty(text):
    """The library group of a Liberty file, with its attributes and nested groups."""
    items = tokens(text)
    top = Group("", [])
    end = _body(items, 0, top, closed=False)
    if end != len(items) or len(top.groups) != 1 or top.groups[0].name != "library" or top.attributes:
        raise CycleError("a Liberty file holds one library group and nothing else")
    return top.groups[0]


def _body(items, k, group, closed=True):
    while k < len(items):
        kind, word, line = items[k]
        if kind == "mark" and word == "}" and closed:
            return k + 1
        if kind != "word" or k + 1 >= len(items):
            raise CycleError(f"Liberty line {line}: an attribute or group name is due, not {word!r}")
        mark = items[k + 1][1]
        if mark == ":":
            if k + 3 >= len(items) or items[k + 2][0] == "mark" or items[k + 3][1] != ";":
                raise CycleError(f"Liberty line {line}: {word} has no value ended by ;")
            group.attributes[word] = items[k + 2][1]
            k += 4
        elif mark == "(":
            args, k = _arguments(items, k + 2, line)
            if k < len(items) and items[k][1] == "{":
                inner = Group(word, args)
                k = _body(items, k + 1, inner)
                group.groups.append(inner)
            else:
                group.attributes[word] = args
                if k < len(items) and items[k][1] == ";":
                    k += 1
        else:
            raise CycleError(f"Liberty line {line}: {word} is followed by {mark!r}")
    if closed:
        raise CycleError(f"Liberty group {group.name} ({', '.join(group.args)}) is not closed")
    return k


def _arguments(items, k, line):
    args = []
    while k < len(items) and items[k][1] != ")":
        kind, word, _ = items[k]
        if kind == "mark" and word != ",":
            raise CycleError(f"Liberty line {line}: {word!r} inside an argument list")
        if word != ",":
            args.append(word)
        k += 1
    if k >= len(items):
        raise CycleError(f"Liberty line {line}: an argument list is not closed")
    return args, k + 1


@dataclass
class PowerTable:
    axes: tuple
    index_1: list
    index_2: list
    values: list

    def at(self, slew, load):
        """Energy at an input slew (ps) and output load (fF), as a tool interpolates it."""
        if not self.axes:
            return self.values[0][0]
        point = []
        for axis in self.axes:
            if axis in SLEW_AXES:
                point.append(slew)
            elif axis in LOAD_AXES:
                point.append(load)
            else:
                raise CycleError(f"power table axis {axis} is neither an input slew nor an output load")
        if len(point) == 1:
            return table.linear(self.index_1, self.values[0], point[0])
        return table.bilinear(self.index_1, self.index_2, self.values, *point)


@dataclass
class PowerGroup:
    related_pin: str
    when: str
    tables: dict


def _numbers(args, what):
    try:
        return [float(x) for text in args for x in text.split(",")]
    except ValueError:
        raise CycleError(f"{what} holds a value that is not a number: {args}")


def _table(group, templates):
    template = group.args[0] if group.args else ""
    rows = group.attributes.get("values")
    if not rows:
        raise CycleError(f"{group.name} ({template}) has no values")
    values = [_numbers([row], f"{group.name} values") for row in rows]
    if template == "scalar":
        if len(values) != 1 or len(values[0]) != 1:
            raise CycleError(f"scalar {group.name} holds more than one value")
        return PowerTable((), [], [], values)
    if template not in templates:
        raise CycleError(f"{group.name} names the template {template!r}, which the library does not define")
    axes, indices = templates[template]
    index = [_numbers(group.attributes[f"index_{k + 1}"], f"{group.name} index_{k + 1}")
             if f"index_{k + 1}" in group.attributes else indices[k] for k in range(len(axes))]
    if any(item is None for item in index):
        raise CycleError(f"{group.name} ({template}) has no index")
    if len(axes) == 1 and len(values) != 1:
        raise CycleError(f"{group.name} ({template}) has one axis and {len(values)} rows")
    return PowerTable(axes, index[0], index[1] if len(index) > 1 else [], values)


def _templates(library):
    found = {}
    for group in library.all("power_lut_template"):
        axes = tuple(group.attributes[f"variable_{k}"] for k in (1, 2, 3) if f"variable_{k}" in group.attributes)
        indices = [_numbers(group.attributes[f"index_{k}"], f"template index_{k}")
                   if f"index_{k}" in group.attributes else None for k in range(1, len(axes) + 1)]
        found[group.args[0]] = (axes, indices)
    return found


def check_units(library):
    """Times in ps, loads in fF and volts in V, so energies come out in fJ."""
    time_unit = library.attributes.get("time_unit")
    load_unit = library.attributes.get("capacitive_load_unit")
    voltage_unit = library.attributes.get("voltage_unit")
    if time_unit != "1ps" or [x.lower() for x in load_unit or []] != ["1", "ff"] or voltage_unit != "1V":
        raise CycleError(f"library units {time_unit}, {load_unit}, {voltage_unit}: 1ps, (1,ff) and 1V are read")


def cell_power(library, kit_name):
    """{pin: [PowerGroup]} of one cell, the VDD groups only."""
    templates = _templates(library)
    cells = [group for group in library.all("cell") if group.args == [kit_name]]
    if len(cells) != 1:
        raise CycleError(f"the library holds {len(cells)} cells named {kit_name}")
    found = {}
    for pin in cells[0].all("pin"):
        groups = []
        for group in pin.all("internal_power"):
            if group.attributes.get("related_pg_pin", "VDD") != "VDD":
                continue
            tables = {}
            for name in ("rise_power", "fall_power"):
                inner = group.all(name)
                if len(inner) > 1:
                    raise CycleError(f"{kit_name} {pin.args[0]}: an internal_power group with two {name}")
                if inner:
                    tables[name.split("_")[0]] = _table(inner[0], templates)
            groups.append(PowerGroup(group.attributes.get("related_pin", ""), group.attributes.get("when", ""),
                                     tables))
        found[pin.args[0]] = groups
    return found


# Events

@dataclass
class Event:
    pin: str
    edge: str
    levels: dict
    output_before: int
    output_after: int


def parse_edge(cell, text):
    match = re.fullmatch(r"(\w+)=([01])", text)
    if not match or match.group(1) not in common.rest_levels(cell):
        raise CycleError(f"{cell['name']}: {text!r} is not INPUT=0 or INPUT=1")
    return match.group(1), int(match.group(2))


def walk(cell, edges, levels, stored):
    """Events of the edges from these input levels and stored value, and the stored value after them."""
    levels = dict(levels)
    found = []
    for text in edges:
        pin, level = parse_edge(cell, text)
        if levels[pin] == level:
            raise CycleError(f"{cell['name']}: {text} does not move {pin}")
        before = common.output_level(cell, stored, levels.items())
        stored = common.after_edge(cell, stored, levels.items(), pin, level)
        found.append(Event(pin, "rise" if level else "fall", dict(levels), before, 0))
        levels[pin] = level
        found[-1].output_after = common.output_level(cell, stored, levels.items())
    return found, stored


def cycles(cell):
    """The cell's [[cycle]] entries, each named once and with edges."""
    found = cell.get("cycle")
    if not isinstance(found, list) or not found:
        raise CycleError(f"{cell['name']} has no [[cycle]] entries")
    names = [cycle.get("name") for cycle in found]
    if not all(isinstance(name, str) and name for name in names) or len(set(names)) != len(names):
        raise CycleError(f"{cell['name']}: every [[cycle]] needs a name of its own, not {names}")
    return found


def cycle_named(cell, name):
    found = [cycle for cycle in cycles(cell) if cycle["name"] == name]
    if not found:
        raise CycleError(f"{cell['name']} has no cycle named {name!r}")
    return found[0]


def sequence(cell, cycle):
    """Preamble and counted events of one of the cell's cycles; the preamble must store one value
    from either."""
    if not cycle.get("edges"):
        raise CycleError(f"{cell['name']}: the cycle {cycle.get('name')!r} has no edges")
    rest = common.rest_levels(cell)
    ends = {walk(cell, cycle.get("preamble", []), rest, stored)[1] for stored in (0, 1)}
    if len(ends) != 1:
        raise CycleError(f"{cell['name']}: the preamble of the cycle {cycle.get('name')!r} does not set the "
                         "stored value")
    preamble, stored = walk(cell, cycle.get("preamble", []), rest, 0)
    levels = dict(rest)
    for event in preamble:
        levels[event.pin] = 1 if event.edge == "rise" else 0
    counted, _ = walk(cell, cycle["edges"], levels, stored)
    return preamble, counted


def tool_sum(cell, power, events, slew, load, vdd):
    """(entry, fJ) that a tool charges for the events: for each input edge the pin's internal_power
    whose `when` holds before it, for each output edge the arc's from that input, and C·VDD² for each
    rising output. None applying, or two, fails."""
    output = common.output_pin(cell)["name"]
    if output not in power:
        raise CycleError(f"{cell['name']}: the library has no pin {output}")
    parts = []
    for event in events:
        state = dict(event.levels)
        state[output] = event.output_before
        if event.pin not in power:
            raise CycleError(f"{cell['name']}: the library has no pin {event.pin}")
        applies = [group for group in power[event.pin] if not group.related_pin and event.edge in group.tables
                   and (not group.when or common.evaluate(group.when, state))]
        if len(applies) != 1:
            raise CycleError(f"{cell['name']} {event.pin} {event.edge}: {len(applies)} internal_power groups of the "
                             f"pin apply at {common.when_text(sorted(state.items()))}")
        parts.append((f"{event.pin} {event.edge}_power", applies[0].tables[event.edge].at(slew, 0.0)))
        if event.output_after == event.output_before:
            continue
        output_edge = "rise" if event.output_after else "fall"
        arcs = [group for group in power[output] if group.related_pin == event.pin and output_edge in group.tables
                and (not group.when or common.evaluate(group.when, state))]
        if len(arcs) != 1:
            raise CycleError(f"{cell['name']} {event.pin} to {output} {output_edge}: {len(arcs)} internal_power "
                             f"groups apply at {common.when_text(sorted(state.items()))}")
        parts.append((f"{event.pin} to {output} {output_edge}_power", arcs[0].tables[output_edge].at(slew, load)))
        if output_edge == "rise":
            parts.append((f"{output} load", load * vdd ** 2))
    return parts


# Deck

def deck(cell, corner, header, netlist, slew, load, state, cycle):
    """One cycle's preamble edges, then after a quiet half period the counted ones, each a half period tq
    apart at the kit's driver waveform, from the settled state given. Measures the supply charge
    from the first counted edge's start to EVENT_SHARE tq after the last's, the supply current over
    LEAKAGE_SHARE tq before, and the output at the end of each event."""
    preamble, counted = sequence(cell, cycle)
    wave = common.Wave(header, corner.vdd)
    tq, _ = clock_to_output.timeline(corner, wave, slew, load)
    first = 100.0 + wave.start(slew) + LEAKAGE_SHARE * tq
    times = [first + k * tq for k in range(len(preamble))]
    start = first + (len(preamble) + 1) * tq
    times += [start + k * tq for k in range(len(counted))]
    edges = {}
    for event, t50 in zip(preamble + counted, times):
        edges.setdefault(event.pin, []).append(edge(header, t50, slew, event.edge == "rise", corner.vdd))
    rest = common.rest_levels(cell)
    sources = []
    for pin, level in rest.items():
        try:
            drive = pwl(level, edges[pin], corner.vdd) if pin in edges else f"{level * corner.vdd:g}"
        except LateError as error:
            raise CycleError(f"{cell['name']} {pin}: {error}")
        sources.append(f"V{pin.lower()} {pin} 0 {drive}")
    output = common.output_pin(cell)["name"]
    begin = start - wave.start(slew)
    ends = [t50 - wave.start(slew) + EVENT_SHARE * tq for t50 in times[len(preamble):]]
    stop = ends[-1] + 1.0
    # the measures are named apart from the nodes, as a vector named q hides v(Q) from later measures
    control = [f"tran {common.ps(clock_to_output.step_ps(load))} {common.ps(stop)}",
               f"meas tran v_start find v({output}) at={common.ps(begin)}",
               f"meas tran charge integ i(Vdd) from={common.ps(begin)} to={common.ps(ends[-1])}",
               f"meas tran quiet avg i(Vdd) from={common.ps(begin - LEAKAGE_SHARE * tq)} to={common.ps(begin)}"]
    control += [f"meas tran v_{k} find v({output}) at={common.ps(end)}" for k, end in enumerate(ends)]
    fields = ["charge $&charge quiet $&quiet", f"window {ends[-1] - begin:.6g}", "v_start $&v_start"]
    fields += [f"v_{k} $&v_{k}" for k in range(len(ends))]
    control.append('echo "RESULT kind cycle ' + " ".join(fields) + '"')
    values = common.template_values(cell, corner, netlist)
    text = common.render("cycle.sp", **values, sources="\n".join(sources), output=output, load=f"{load:g}f",
                         start=state.initial_conditions(), control="\n".join(control))
    return common.make_deck(f"{cell['name']} cycle energy {cycle['name']} {slew:g} ps {load:g} fF {corner.name}",
                            text, corner, netlist)


def energy_fj(row, vdd):
    """Supply energy of the counted events less the leakage over their window, in fJ."""
    return characterise.energy_fj(row["charge"], row["quiet"], row["window"], vdd)


def check_levels(cell, row, counted, vdd):
    """The output must start at the preamble's level and end each event at the level the logic gives."""
    share = 0.1 * vdd
    wanted = [("start", counted[0].output_before)] + [(str(k), event.output_after) for k, event in enumerate(counted)]
    for name, level in wanted:
        key = f"v_{name}"
        if key not in row:
            raise CycleError(f"{cell['name']}: the cycle deck printed no {key}")
        if abs(row[key] - level * vdd) > share:
            raise CycleError(f"{cell['name']}: the output is at {row[key]:.4g} V at {key}, where {level} is due")


@dataclass
class Result:
    cell: str
    cycle: str
    corner: str
    slew: float
    load: float
    simulated: float
    parts: list

    @property
    def summed(self):
        return sum(value for _, value in self.parts)

    @property
    def error_pct(self):
        if self.simulated <= 0:
            raise CycleError(f"{self.cell} {self.corner}: the cycle drew {self.simulated:g} fJ")
        return (self.summed - self.simulated) / self.simulated * 100.0


def within(result, bound=BOUND_PCT):
    return abs(result.error_pct) <= bound


def worst(results):
    """The result furthest from its simulation; the earlier one on a tie."""
    if not results:
        raise CycleError("no cycle result to rank")
    return max(results, key=lambda result: (abs(result.error_pct), -results.index(result)))


def settled_start(cell, corner, header, netlist, cycle, use_cache=True):
    """The cell at rest holding the value that the preamble stores, after a settling transient from
    its power-up walk. A DC point is not taken, as DFFHQNx1 has none at 0.50 V, -40 C; the preamble
    sets the stored value again before anything is counted."""
    _, stored = walk(cell, cycle.get("preamble", []), common.rest_levels(cell), 0)
    levels = tuple(common.rest_levels(cell).items())
    if not common.holds(cell, stored, levels):
        raise CycleError(f"{cell['name']}: the cell cannot rest with {stored} stored")
    starts = start.Starts(cell, corner, header, netlist, use_cache)
    return starts.settled(levels, stored, starts.base_ps)


def simulate(cell, corner, header, netlist, slew, load, state, cycle, use_cache=True):
    """Energy of one cycle's counted events at one slew and load, in fJ, once the output has followed them."""
    _, counted = sequence(cell, cycle)
    row = spice.run(deck(cell, corner, header, netlist, slew, load, state, cycle), use_cache, expected=1)[0]
    check_levels(cell, row, counted, corner.vdd)
    return energy_fj(row, corner.vdd)


def measure(cell_name, corner_name, library_path, points=POINTS, netlist_folder="build/netlists", use_cache=True,
            cycle_names=None):
    """One Result per cycle (those named, or all of the cell's) and point, each load times the cell's
    load scale."""
    cell = common.load_cell(cell_name)
    corner = common.corner(corner_name)
    picked = [cycle_named(cell, name) for name in cycle_names] if cycle_names else cycles(cell)
    header = kit.read_header()
    netlist = kit.write_netlist(cell_name, netlist_folder)
    library = parse_liberty(Path(library_path).read_text())
    check_units(library)
    power = cell_power(library, cell["kit_name"])
    found = []
    for cycle in picked:
        _, counted = sequence(cell, cycle)
        state = settled_start(cell, corner, header, netlist, cycle, use_cache)
        for slew, load in points:
            load = round(load * cell.get("load_scale", 1), 6)
            simulated = simulate(cell, corner, header, netlist, slew, load, state, cycle, use_cache)
            found.append(Result(cell_name, cycle["name"], corner_name, slew, load, simulated,
                                tool_sum(cell, power, counted, slew, load, corner.vdd)))
    return found


def report(results, run):
    lines = [f"Run: `{run}`.", "", "| cell | cycle | corner | slew, ps | load, fF | simulated, fJ | library sum, fJ | "
             "error | within 5 % |", "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.cell} | {result.cycle} | {result.corner} | {result.slew:g} | {result.load:g} | "
                     f"{result.simulated:.4g} | {result.summed:.4g} | {result.error_pct:+.1f} % | "
                     f"{'yes' if within(result) else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.cycleenergy",
                                     description="supply energy of each cell's cycle of edges in a transient "
                                                 "against the sum of the library's internal_power entries for its "
                                                 "edges and the load's C·VDD²")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", help="the library, by default build/lib/CORNER.lib")
    parser.add_argument("--report", help="also write the table to this file")
    parser.add_argument("--append", action="store_true", help="add the table to the report instead of starting it")
    args = parser.parse_args(argv)
    try:
        library = args.lib or f"build/lib/{args.corner}.lib"
        results = [result for name in args.cells for result in measure(name, args.corner, library)]
        misses = sum(1 for result in results if not within(result))
    except (OSError, ValueError, kit.KitError, dataset.DatasetError, spice.DeckError, CycleError,
            common.LogicError) as error:
        print(f"cycleenergy: {error}", file=sys.stderr)
        return 1
    run = (f"python -m qualtick.cycleenergy {args.corner} {' '.join(args.cells)}, commit {dataset.commit()}, "
           f"ngspice {spice.ngspice_version()}")
    text = f"## {args.corner}\n\n" + report(results, run)
    print(text)
    if args.report:
        dataset.write_report(
            args.report, "Energy over clock cycles",
            "Generated by `python -m qualtick.cycleenergy` (the run line of each section); do not edit. Each cell "
            "is driven through the edges of each of its `[[cycle]]` entries in `qualtick/cells` at the kit's "
            "driver waveform, a half period apart, after a preamble that sets its stored value, with one capacitor "
            "on its output. The "
            "simulated figure is the energy drawn from VDD from the first counted edge's start to 0.9 half period "
            "after the last's, less the leakage over that window. The library sum is what a power tool charges "
            "for the same edges from the written library: each input edge's pin `internal_power` whose `when` "
            "holds before it, each output edge's arc `internal_power` from that input, and C·VDD² for each "
            "rising output. The error is the sum's, against the simulation.",
            text, args.append)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
