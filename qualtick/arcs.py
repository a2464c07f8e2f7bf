# Deck rendering
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice

DECKS = Path(__file__).parent / "decks"
CELLS = Path(__file__).parent / "cells"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    dvth: float

    @property
    def speed(self):
        """Rough slow-down against tt at 0.7 V, used only to size idle time in decks."""
        factor = (0.7 - 0.25) / max(self.vdd - 0.25 - self.dvth, 0.05)
        return max(1.0, factor ** 1.5) * (1.0 if self.temp > -10 else 1.3)


def load_corners(path="signoff/qualtick.limits.toml"):
    data = tomllib.loads(Path(path).read_text())
    kit.check_kit(data.get("kit", ""))
    corners = {}
    for entry in data["corner"]:
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                        float(entry["temp"]), float(entry.get("params", {}).get("dvth", 0.0)))
    return corners


def load_cell(name, folder=CELLS):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise kit.KitError(f"no cell description {path}")
    cell = tomllib.loads(path.read_text())
    cell["name"] = name
    return cell


def ps(value):
    return f"{value:.6g}p"


class Wave:
    """Piecewise-linear pin drive that follows the kit's normalised driver waveform."""

    def __init__(self, header, vdd):
        self.times = header.waveform_time
        self.shares = header.waveform_voltage
        self.vdd = vdd
        self.half = self.time_at(0.5)

    def time_at(self, share):
        for (t0, v0), (t1, v1) in zip(zip(self.times, self.shares), zip(self.times[1:], self.shares[1:])):
            if v0 <= share <= v1:
                return t0 + (share - v0) / (v1 - v0) * (t1 - t0)
        raise ValueError(f"share {share} outside the driver waveform")

    def source(self, name, node, initial, edges):
        """edges: (50 % time, new level 0 or 1, slew) as deck expressions, in time order."""
        points = [("0", f"{initial * self.vdd:.6g}")]
        level = initial
        for t50, new, slew in edges:
            if new == level:
                raise ValueError(f"{name}: edge at {t50} does not change the level")
            for t, share in zip(self.times, self.shares):
                value = share if new else 1.0 - share
                points.append((f"{{{t50}+({t - self.half:.6g})*{slew}}}", f"{value * self.vdd:.6g}"))
            level = new
        body = "\n+ ".join(f"{t} {v}" for t, v in points)
        return f"{name} {node} 0 PWL(\n+ {body})"

    def start(self, slew):
        return self.half * slew


def render(template, **values):
    text = (DECKS / template).read_text()
    return string.Template(text).substitute(values)


def common(cell, corner, netlist, default_tolerance=False):
    return dict(
        cell=cell["name"],
        corner=corner.name,
        vdd=f"{corner.vdd:g}",
        dvth=f"{corner.dvth:g}",
        temp=f"{corner.temp:g}",
        models=str(kit.model_path(corner.process)),
        netlist=str(Path(netlist).resolve()),
        ports=" ".join(cell["ports"]),
        kit_name=cell["kit_name"],
        options="" if default_tolerance else ".options abstol=1e-11",
    )


def deck(name, text, corner, netlist):
    return spice.Deck(name=name, text=text, netlist=Path(netlist), process=corner.process)


def control(points):
    """One ngspice session over every index point: alterparam, reset, tran, meas, echo."""
    lines = []
    for values, steps in points:
        for key, value in values.items():
            lines.append(f"alterparam {key} = {value}")
        lines.append("reset")
        lines.extend(steps)
    return "\n".join(lines)


def clock_to_output(cell, corner, header, netlist, slews, loads, default_tolerance=False):
    """Both output edges of every delay arc of the cell, on slews (ps) x loads (fF)."""
    arc = cell["delay"][0]
    output = arc["pin"]
    stored_one = next(p for p in cell["pin"] if p["name"] == output)["stored_one"]
    wave = Wave(header, corner.vdd)
    clock, data = arc["related_pin"], arc["data_pin"]
    sources = [
        wave.source("Vclk", clock, 0, [(f"c0+{k}*tq", 1 - k % 2, "slew") for k in range(6)]),
        wave.source("Vdata", data, 0, [("c0+0.5*tq", 1, "dslew"), ("c0+2.5*tq", 0, "dslew")]),
    ]
    half = corner.vdd / 2
    lo, hi = 0.1 * corner.vdd, 0.9 * corner.vdd
    # edge 2 stores 1 and edge 3 stores 0 on the data pin
    one_edge = "rise" if stored_one else "fall"
    zero_edge = "fall" if stored_one else "rise"
    points = []
    for slew in slews:
        for load in loads:
            tq = corner.speed * (200 + 2 * slew + 16 * load)
            c0 = 50 + 1.5 * slew
            # a 5 ps step lengthened a 19 ps output edge by 4 %, so the step follows the edge
            step = min(5.0, max(0.5, (10 + 6 * load) / 25))
            steps = ["tran {} {} uic".format(ps(step), ps(c0 + 5.5 * tq))]
            fields = [f"slew {slew:g} cload {load:g}"]
            for number, edge in ((2, one_edge), (3, zero_edge)):
                start = c0 + (number * 2 - 2) * tq - wave.start(slew)
                first, last = (lo, hi) if edge == "rise" else (hi, lo)
                steps += [
                    f"meas tran d_{edge} trig v({clock}) val={half:g} rise={number} "
                    f"targ v({output}) val={half:g} {edge}=1 td={ps(start)}",
                    f"meas tran t_{edge} trig v({output}) val={first:g} {edge}=1 td={ps(start)} "
                    f"targ v({output}) val={last:g} {edge}=1 td={ps(start)}",
                    f"meas tran q_{edge} integ i(Vdd) from={ps(start)} to={ps(start + 0.9 * tq)}",
                    f"meas tran i_{edge} avg i(Vdd) from={ps(start - 0.3 * tq)} to={ps(start)}",
                ]
                fields.append(" ".join(f"{m}_{edge} $&{m}_{edge}" for m in "dtqi"))
                fields.append(f"w_{edge} {0.9 * tq:g}")
            steps.append('echo "RESULT kind c2q ' + " ".join(fields) + '"')
            points.append(({"slew": ps(slew), "cload": f"{load:g}f", "tq": ps(tq), "c0": ps(c0)}, steps))
    values = common(cell, corner, netlist, default_tolerance)
    text = render("clock_to_output.sp", **values, dslew=ps(20), tq=ps(100), sources="\n".join(sources),
                  output=output, loop=control(points))
    return deck(f"{cell['name']} clock_to_output {corner.name}", text, corner, netlist)


def output_edge(cell, output, captured):
    level = next(p for p in cell["pin"] if p["name"] == output)["stored_one"]
    level = level if captured else 1 - level
    return "rise" if level else "fall"


def constraint_timeline(corner, sd, sc):
    """Far skew, clock half period and first clock edge for one index point, in ps."""
    ref_estimate = 60 * corner.speed
    far = 30 + 0.75 * (sd + sc) + 2 * ref_estimate
    tq = far + 1.4 * (sd + sc) + 100 + 4 * ref_estimate
    c0 = 50 + 1.5 * sc
    return far, tq, c0, ref_estimate


def constraint(cell, corner, header, netlist, arc, table, d_slew, clock_slews, pushout=0.10,
               seed=None, width=None, limit=None, default_tolerance=False, load=None):
    """One search per index point along a row of constrained-pin slew d_slew."""
    from . import search
    wave = Wave(header, corner.vdd)
    pin, clock, output = arc["pin"], arc["related_pin"], arc["output"]
    new = 1 if table == "rise_constraint" else 0
    setup = arc["timing_type"].startswith("setup")
    captured = new if setup else 1 - new
    clock_source = wave.source("Vclk", clock, 0, [(f"c0+{k}*tq", 1 - k % 2, "sc") for k in range(4)])
    if setup:
        data_source = wave.source("Vdata", pin, 1 - new, [("c0+2*tq-skew", new, "sd")])
    else:
        data_source = wave.source("Vdata", pin, new, [("c0+0.5*tq", 1 - new, "sd"), ("c0+2*tq+skew", new, "sd")])
    load = header.templates["delay_template_7x7"]["index_2"][0] if load is None else load
    points = []
    for number, sc in enumerate(clock_slews):
        far, tq, c0, ref_estimate = constraint_timeline(corner, d_slew, sc)
        measured = c0 + 2 * tq
        event = search.Event(clock=clock, clock_edge="rise", clock_number=2,
                             start=measured - wave.start(sc), middle=measured, output=output,
                             output_edge=output_edge(cell, output, captured),
                             window_end=c0 + 3 * tq - wave.start(sc), vdd=corner.vdd,
                             tstop=c0 + 3 * tq - wave.start(sc) + 10)
        steps = []
        search.reference(event, far, pushout, steps)
        if number == 0 or seed is not None:
            start = 0.0 if seed is None else seed
            span = width or 64 * corner.speed
        else:
            start, span = "$prev", width or 8 * corner.speed
        fields = f"table {table} sd {d_slew:g} sc {sc:g}"
        steps += search.bisection(event, start, span, limit or search.trial_limit(span),
                                  (-far, 2 * far), fields)
        steps.append('set prev = "$hi"')
        points.append(({"sd": ps(d_slew), "sc": ps(sc), "tq": ps(tq), "c0": ps(c0)}, steps))
    values = common(cell, corner, netlist, default_tolerance)
    text = render("constraint.sp", **values, pin=pin, timing_type=arc["timing_type"], cload=f"{load:g}f",
                  sources=clock_source + "\n" + data_source, output=output, loop=control(points))
    name = f"{cell['name']} {pin} {arc['timing_type']} {table} sd={d_slew:g} {corner.name}"
    return deck(name, text, corner, netlist)


def capacitance(cell, corner, header, netlist, slews):
    """Charge over swing and the supply energy of every input edge that leaves the output still."""
    wave = Wave(header, corner.vdd)
    clock = next(p["name"] for p in cell["pin"] if p.get("clock"))
    data = next(p["name"] for p in cell["pin"] if p["direction"] == "input" and not p.get("clock"))
    # clock stores 0, data toggles with the clock low, then the clock toggles with data at 0
    sources = [
        wave.source("Vclk", clock, 0, [("c0", 1, "slew"), ("c0+tq", 0, "slew"),
                                       ("c0+4*tq", 1, "slew"), ("c0+5*tq", 0, "slew")]),
        wave.source("Vdata", data, 0, [("c0+2*tq", 1, "slew"), ("c0+3*tq", 0, "slew")]),
    ]
    events = [(data, "rise", 2), (data, "fall", 3), (clock, "rise", 4), (clock, "fall", 5)]
    sources_by_pin = {clock: "Vclk", data: "Vdata"}
    points = []
    for slew in slews:
        tq = corner.speed * (150 + 2 * slew)
        c0 = 50 + 1.5 * slew
        steps = [f"tran 5p {ps(c0 + 6 * tq)} uic"]
        fields = [f"slew {slew:g}"]
        for pin, edge, k in events:
            start = c0 + k * tq - wave.start(slew)
            name = f"{pin.lower()}_{edge}"
            steps += [
                f"meas tran q_{name} integ i({sources_by_pin[pin]}) from={ps(start)} to={ps(start + 0.8 * tq)}",
                f"meas tran e_{name} integ i(Vdd) from={ps(start)} to={ps(start + 0.8 * tq)}",
                f"meas tran l_{name} avg i(Vdd) from={ps(start - 0.3 * tq)} to={ps(start)}",
            ]
            fields.append(f"q_{name} $&q_{name} e_{name} $&e_{name} l_{name} $&l_{name}")
        fields.append(f"window {0.8 * tq:g}")
        steps.append('echo "RESULT kind capacitance ' + " ".join(fields) + '"')
        points.append(({"slew": ps(slew), "tq": ps(tq), "c0": ps(c0)}, steps))
    values = common(cell, corner, netlist, default_tolerance=True)
    output = next(p["name"] for p in cell["pin"] if p["direction"] == "output")
    text = render("capacitance.sp", **values, slew=ps(slews[0]), tq=ps(100), sources="\n".join(sources),
                  loads=f"Cload {output} 0 0.72f", loop=control(points))
    return deck(f"{cell['name']} capacitance {corner.name}", text, corner, netlist)


# leakage states in the order one transient visits them: (clock, data, stored), measured or not
LEAKAGE_WALK = [
    ("clock", 1, (1, 0, 0), False),
    ("clock", 0, (0, 0, 0), False),
    ("clock", 1, (1, 0, 0), True),
    ("data", 1, (1, 1, 0), True),
    ("clock", 0, (0, 1, 0), True),
    ("data", 0, (0, 0, 0), True),
    ("data", 1, (0, 1, 0), False),
    ("clock", 1, (1, 1, 1), True),
    ("data", 0, (1, 0, 1), True),
    ("clock", 0, (0, 0, 1), True),
    ("data", 1, (0, 1, 1), True),
]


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


def leakage_walk(cell, corner, header, netlist, hold_ps=400.0, step="5p"):
    """One transient through every state of clock, data and stored value; prints each state's nets."""
    wave = Wave(header, corner.vdd)
    clock = next(p["name"] for p in cell["pin"] if p.get("clock"))
    data = next(p["name"] for p in cell["pin"] if p["direction"] == "input" and not p.get("clock"))
    nodes = internal_nodes(cell, netlist)
    edges = {"clock": [], "data": []}
    tq = hold_ps * corner.speed
    c0 = 100.0
    steps = [f"tran {step} {ps(c0 + len(LEAKAGE_WALK) * tq)} uic"]
    for k, (pin, level, state, measured) in enumerate(LEAKAGE_WALK):
        edges[pin].append((f"c0+{k}*tq", level, "slew"))
        if not measured:
            continue
        at = ps(c0 + (k + 0.95) * tq)
        steps.append(f"meas tran iavg avg i(Vdd) from={ps(c0 + (k + 0.5) * tq)} to={at}")
        fields = ["current $&iavg"]
        for number, node in enumerate(nodes):
            steps.append(f"meas tran n{number} find v(x1.{node}) at={at}")
            fields.append(f"n{number} $&n{number}")
        steps.append('echo "RESULT kind snapshot clock {} data {} stored {} '.format(*state) + " ".join(fields) + '"')
    sources = [wave.source("Vclk", clock, 0, edges["clock"]), wave.source("Vdata", data, 0, edges["data"])]
    values = common(cell, corner, netlist, True)
    output = next(p["name"] for p in cell["pin"] if p["direction"] == "output")
    text = render("leakage.sp", **values, tq=ps(tq), supply="Vdd VDD 0 PWL(0 0 20p {vdd})",
                  sources="\n".join(sources), loads=f"Cload {output} 0 0.72f",
                  loop=control([({"slew": ps(20), "c0": ps(c0)}, steps)]))
    return deck(f"{cell['name']} leakage walk {corner.name}", text, corner, netlist), nodes


LEAKAGE_METHODS = {
    "newton": "",
    "gmin": "\n.options noopiter",
    # reltol 1e-2 moved the current by 0.9 % on a state where the default converges (tests/test_decks.py)
    "relaxed": "\n.options reltol=1e-2",
}


def leakage_state(cell, corner, netlist, snapshot, nodes, method="newton"):
    """DC operating point of one state, started from the walk's nets, and its supply current."""
    clock = next(p["name"] for p in cell["pin"] if p.get("clock"))
    data = next(p["name"] for p in cell["pin"] if p["direction"] == "input" and not p.get("clock"))
    sources = [f"Vclk {clock} 0 {snapshot['clock'] * corner.vdd:g}", f"Vdata {data} 0 {snapshot['data'] * corner.vdd:g}"]
    nodeset = [f".nodeset v(x1.{node})={snapshot[f'n{k}']:.6g}" for k, node in enumerate(nodes)]
    steps = ["op", "let ileak = -i(Vdd)", "let vq = v({})".format(
        next(p["name"] for p in cell["pin"] if p["direction"] == "output")),
        'echo "RESULT kind leakage clock {} data {} stored {} current $&ileak output $&vq"'.format(
            int(snapshot["clock"]), int(snapshot["data"]), int(snapshot["stored"]))]
    values = common(cell, corner, netlist, True)
    output = next(p["name"] for p in cell["pin"] if p["direction"] == "output")
    # the plain Newton start fails on some clock-low states at 25 C, and gmin stepping can land in
    # the other stored state, so the caller checks the output level of every solution
    text = render("leakage.sp", **values, tq=ps(100), supply="Vdd VDD 0 {vdd}" + LEAKAGE_METHODS[method],
                  sources="\n".join(sources + nodeset), loads=f"Cload {output} 0 0.72f", loop="\n".join(steps))
    state = "{}{}{}".format(int(snapshot["clock"]), int(snapshot["data"]), int(snapshot["stored"]))
    return deck(f"{cell['name']} leakage {state} {corner.name}", text, corner, netlist)

