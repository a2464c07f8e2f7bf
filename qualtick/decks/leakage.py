# Leakage decks: one walk through every state, then a DC point per state
import re
from pathlib import Path

from . import common
from .. import search

# time points a walk may take; SDFHx2 takes 4807 at tt
WALK_POINTS = 10000

class WalkError(ValueError):
    pass


def walk_steps(cell):
    """The cell's leakage walk as (input levels, stored value, measured) per step."""
    walk = cell.get("walk")
    if not walk:
        raise WalkError(f"{cell['name']} has no leakage walk")
    inputs = walk["inputs"]
    steps = []
    for text in walk["steps"]:
        match = re.fullmatch(r"([01]+) ([01])(\*?)", text)
        if not match or len(match.group(1)) != len(inputs):
            raise WalkError(f"{cell['name']}: walk step '{text}' is not {len(inputs)} levels, a stored value and an optional *")
        levels = tuple(zip(inputs, (int(c) for c in match.group(1))))
        steps.append((levels, int(match.group(2)), bool(match.group(3))))
    return steps


def internal_nodes(cell, netlist):
    """Nets of the cell's own devices, which a DC solution of a stored state is pinned by."""
    nodes, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == cell["kit_name"]
        elif inside and fields and fields[0][0] in "Nn":
            nodes.update(f for f in fields[1:5] if f not in cell["ports"])
    return sorted(nodes)


def walk(cell, corner, header, netlist, hold_ps=400.0, step="5p", default_tolerance=True):
    """One transient through the cell's states from a power-up with every input at rest; prints the
    supply current and the nets of each measured state."""
    wave = common.Wave(header, corner.vdd)
    nodes = internal_nodes(cell, netlist)
    steps_in = walk_steps(cell)
    inputs = [pin for pin, _ in steps_in[0][0]]
    rest = {pin: common.rest_levels(cell)[pin] for pin in inputs}
    edges = {pin: [] for pin in inputs}
    tq = hold_ps * corner.speed
    c0 = 100.0
    stop_ps = c0 + len(steps_in) * tq
    # bound the walk by its count of time points, because at 125 C and low supply a floating node
    # of SDFHx2 holds the default tolerances at femtosecond steps for as long as it is let run
    steps = [f"stop after {WALK_POINTS}", f"tran {step} {common.ps(stop_ps)} uic",
             "let walk_end = time[length(time) - 1]",
             f"if walk_end lt {stop_ps * 0.999e-12:.6g}",
             f'  echo "RESULT kind walk end $&walk_end code {search.WALK_LIMIT} status fail"',
             "end"]
    levels_now = dict(rest)
    for k, (levels, stored, measured) in enumerate(steps_in):
        for pin, level in levels:
            if level != levels_now[pin]:
                edges[pin].append((f"c0+{k}*tq", level, "slew"))
                levels_now[pin] = level
        if not measured:
            continue
        at = common.ps(c0 + (k + 0.95) * tq)
        steps.append(f"meas tran iavg avg i(Vdd) from={common.ps(c0 + (k + 0.5) * tq)} to={at}")
        steps.append(f"meas tran vout find v({common.output_pin(cell)['name']}) at={at}")
        fields = ["current $&iavg output $&vout"]
        for number, node in enumerate(nodes):
            steps.append(f"meas tran n{number} find v(x1.{node}) at={at}")
            fields.append(f"n{number} $&n{number}")
        state = " ".join(f"{pin} {level}" for pin, level in levels)
        steps.append(f'echo "RESULT kind snapshot {state} stored {stored} ' + " ".join(fields) + '"')
    sources = []
    for pin in inputs:
        if edges[pin]:
            sources.append(wave.source(f"V{pin.lower()}", pin, rest[pin], edges[pin]))
        else:
            sources.append(f"V{pin.lower()} {pin} 0 {rest[pin] * corner.vdd:g}")
    values = common.template_values(cell, corner, netlist, default_tolerance)
    output = common.output_pin(cell)["name"]
    text = common.render("leakage.sp", **values, tq=common.ps(tq), supply="Vdd VDD 0 PWL(0 0 20p {vdd})",
                         sources="\n".join(sources), loads=f"Cload {output} 0 0.72f",
                         loop=common.control([({"slew": common.ps(20), "c0": common.ps(c0)}, steps)]))
    tolerance = "" if default_tolerance else " abstol=1e-11"
    return common.make_deck(f"{cell['name']} leakage walk{tolerance} {corner.name}", text, corner, netlist), nodes


def snapshot_levels(cell, snapshot):
    """Input levels and stored value of a walk snapshot."""
    inputs = cell["walk"]["inputs"]
    return tuple((pin, int(snapshot[pin])) for pin in inputs), int(snapshot["stored"])


def state(cell, corner, netlist, snapshot, nodes, method="newton"):
    """DC operating point of one state, started from the walk's nets, and its supply current."""
    levels, stored = snapshot_levels(cell, snapshot)
    nets = [(node, snapshot[f"n{k}"]) for k, node in enumerate(nodes)]
    state_text = " ".join(f"{pin} {level}" for pin, level in levels)
    name = f"{cell['name']} leakage {common.state_label(levels, stored)} {corner.name}"
    return _dc_deck(cell, corner, netlist, levels, nets, method, f"{state_text} stored {stored} ", name)


def _dc_deck(cell, corner, netlist, levels, nets, method, fields, name):
    output = common.output_pin(cell)["name"]
    sources = [f"V{pin.lower()} {pin} 0 {level * corner.vdd:g}" for pin, level in levels]
    nodeset = [f".nodeset v(x1.{node})={volts:.6g}" for node, volts in nets]
    steps = ["op", "let ileak = -i(Vdd)", f"let vq = v({output})",
             f'echo "RESULT kind leakage {fields}current $&ileak output $&vq"']
    values = common.template_values(cell, corner, netlist, True)
    # the plain Newton start fails on some clock-low states at 25 C, and gmin stepping can land in
    # the other stored state, so the caller checks the output level of every solution
    supply = "\n".join(filter(None, ["Vdd VDD 0 {vdd}", common.DC_METHODS[method]]))
    text = common.render("leakage.sp", **values, tq=common.ps(100), supply=supply,
                         sources="\n".join(sources + nodeset), loads=f"Cload {output} 0 0.72f",
                         loop="\n".join(steps))
    return common.make_deck(name, text, corner, netlist)


# continuation of a long idle: its length, the share of its current taken as abstol, and the two
# windows at its end, each of at least 50 time points, whose averages must agree within 0.5 %
CONTINUATION_PS = 2e9
ABSTOL_SHARE = 0.01
WINDOW_POINTS = 50
WINDOW_SHARE = 0.005
# largest step a four-hundredth of the run, so each window holds about 100 points; a run that takes
# more time points than CONTINUATION_POINTS is stopped and fails
STEP_SHARE = 1 / 400
CONTINUATION_POINTS = 20000


def continuation(cell, corner, netlist, state, current, length_ps=CONTINUATION_PS):
    """Transient from the nets of a state's long idle with the inputs held, at abstol 1 % of the
    idle's own current, whose supply current is averaged over two windows at its end."""
    levels, stored = state.levels, state.stored
    output = common.output_pin(cell)["name"]
    sources = [f"V{pin.lower()} {pin} 0 {level * corner.vdd:g}" for pin, level in levels]
    initial = state.initial_conditions()
    windows = [(length_ps / 2, 3 * length_ps / 4), (3 * length_ps / 4, length_ps)]
    steps = [f"stop after {CONTINUATION_POINTS}",
             f"tran {common.ps(length_ps / 1e5)} {common.ps(length_ps)} 0 {common.ps(length_ps * STEP_SHARE)}",
             "let tend = time[length(time) - 1]", f"let vq = v({output})[length(time) - 1]"]
    fields = ["end $&tend", "output $&vq"]
    for number, (begin, end) in enumerate(windows, 1):
        steps += [f"meas tran current{number} avg i(Vdd) from={common.ps(begin)} to={common.ps(end)}",
                  f"let inside = (time ge {begin * 1e-12:.6g}) * (time le {end * 1e-12:.6g})",
                  f"let points{number} = mean(inside) * length(inside)"]
        fields += [f"current{number} $&current{number}", f"points{number} $&points{number}"]
    steps.append('echo "RESULT kind continuation ' + " ".join(fields) + '"')
    values = common.template_values(cell, corner, netlist, True)
    values["options"] = f".options abstol={ABSTOL_SHARE * abs(current):.3g}"
    # tie VSS to ground: Newton stopped on the Vss source's branch current (DFFHQNx1, CLK and D low,
    # at tt) at this abstol, and that current is not measured
    values["ports"] = " ".join("0" if port == "VSS" else port for port in cell["ports"])
    text = common.render("leakage.sp", **values, tq=common.ps(100), supply="Vdd VDD 0 {vdd}",
                         sources="\n".join(sources + [initial]), loads=f"Cload {output} 0 0.72f",
                         loop="\n".join(steps))
    text = text.replace("\nVss VSS 0 0\n", "\n", 1)
    label = common.state_label(levels, stored)
    return common.make_deck(f"{cell['name']} leakage continuation {label} {corner.name}", text, corner, netlist)


def continuation_current(row, name="continuation"):
    """Supply current of a continuation in A, from its two windows, or a ValueError."""
    if row["end"] < 0.999 * CONTINUATION_PS * 1e-12:
        raise ValueError(f"{name}: stopped at {row['end'] * 1e12:.6g} ps after {CONTINUATION_POINTS} time points")
    first, second = -row["current1"], -row["current2"]
    for number in (1, 2):
        if row[f"points{number}"] < WINDOW_POINTS:
            raise ValueError(f"{name}: window {number} holds {row[f'points{number}']:g} time points, "
                             f"fewer than {WINDOW_POINTS}")
    mean = (first + second) / 2
    if abs(first - second) > WINDOW_SHARE * abs(mean):
        raise ValueError(f"{name}: the two windows average {first:.6g} and {second:.6g} A, "
                         f"more than {WINDOW_SHARE:.1%} apart")
    return mean


def dc_from(cell, corner, netlist, state, method="newton"):
    """DC operating point of a state at default tolerances with its nets as node sets."""
    name = (f"{cell['name']} leakage {common.state_label(state.levels, state.stored)} {method} from settled nets "
            f"{corner.name}")
    return _dc_deck(cell, corner, netlist, state.levels, state.nodes, method, "", name)
